# Settled-start check

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tools meas settled.tcl]

proc settled_of {name {vdd 1.2}} {
    settled_check [file join $::cases meas_settled_$name.log] $vdd
}

test settled-clean {a flat VBN and stored ones pass with the drift returned} -body {
    settled_of clean
} -result 3.00000e-01

test settled-drift {VBN moving 1.5 mV fails} -body {
    settled_of drift
} -returnCodes error -match glob -result {*moved by 1.5*}

test settled-edge {VBN moving exactly 1 mV fails} -body {
    settled_of edge
} -returnCodes error -match glob -result {*moved by 1.0*}

test settled-ignored {an ignored initial condition fails} -body {
    settled_of ignored
} -returnCodes error -match glob -result {*initial condition was ignored*}

test settled-low-first {a background one below half the supply fails, listed first} -body {
    settled_of low_first
} -returnCodes error -match glob -result {*background_min is 4.0*}

test settled-low-last {a background one below half the supply fails, listed last} -body {
    settled_of low_last
} -returnCodes error -match glob -result {*background_low is 4.0*}

test settled-supply {0.89 V is a one at 1.2 V and not at 1.8 V} -body {
    list [catch {settled_of clean 1.2}] [catch {settled_of clean 1.8}]
} -result {0 1}

test settled-missing {a run without the drift figure fails} -body {
    settled_of missing
} -returnCodes error -match glob -result {*vbn_drift_mv is missing*}

test settled-garbled {a garbled drift fails} -body {
    settled_of garbled
} -returnCodes error -match glob -result {*not a number*}

test settled-no-background {a run without a background level fails} -body {
    settled_of no_background
} -returnCodes error -match glob -result {*no background level*}

test settled-no-log {a missing log fails} -body {
    settled_of absent
} -returnCodes error -match glob -result {*no run log*}
