# Cell hold of the model bench

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root tools bench model.tcl]

proc hold_case {name} {
    file join $::cases hold_$name.dat
}

# Round each state's time to 0.01 us, and keep an empty time empty
proc rounded_times {times} {
    dict map {state at} $times {
        if {$at eq ""} { set at } else { format %.2f $at }
    }
}

# Fail levels of the cases: 0.85 V for a '1' and 0.6 V for a '0'
test hold-one-first {a '1' falling at 1 mV/us fails at 150 us, the '0' at 2,600 us} -body {
    set times [hold_times [hold_case one_first] 0.85 0.6]
    list [rounded_times $times] [format %.2f [hold_first $times]]
} -result {{one 150.00 zero 2600.00} 150.00}

test hold-zero-first {a '0' rising at 2 mV/us fails at 325 us, before the '1' at 1,500 us} -body {
    set times [hold_times [hold_case zero_first] 0.85 0.6]
    list [rounded_times $times] [format %.2f [hold_first $times]]
} -result {{one 1500.00 zero 325.00} 325.00}

# A fail level 0.1 V closer to the written '1' moves its time by exactly 100 us
test hold-fail-level {the '1' fails at 0.95 V at 50 us} -body {
    format %.2f [dict get [hold_times [hold_case one_first] 0.95 0.6] one]
} -result 50.00

test hold-one-held {a '1' that levels out above its fail level has no time} -body {
    set times [hold_times [hold_case one_held] 0.85 0.6]
    list [rounded_times $times] [format %.2f [hold_first $times]]
} -result {{one {} zero 2600.00} 2600.00}

test hold-both-held {a hold in which neither node fails gives no first time} -body {
    set times [hold_times [hold_case both_held] 0.85 0.6]
    list $times [hold_first $times]
} -result {{one {} zero {}} {}}

test hold-first-orders {the earlier state is taken in either order} -body {
    list [hold_first {one 150.0 zero 2600.0}] [hold_first {one 2600.0 zero 150.0}] \
        [hold_first {one {} zero 40.0}] [hold_first {one 40.0 zero {}}]
} -result {150.0 150.0 40.0 40.0}

# A '1' written below its fail level would otherwise read as held
test hold-start-beyond {a node that starts beyond its fail level fails} -body {
    hold_times [hold_case one_first] 1.05 0.6
} -returnCodes error -match glob -result {*the held one starts at 1.00000000e+00 V, beyond its fail level 1.05 V}

test hold-start-beyond-zero {a '0' that starts above its fail level fails} -body {
    hold_times [hold_case one_first] 0.85 -0.1
} -returnCodes error -match glob -result {*the held zero starts at -5.00000000e-02 V, beyond its fail level -0.1 V}

test hold-missing-file {a missing hold file fails} -body {
    hold_times [hold_case absent] 0.85 0.6
} -returnCodes error -match glob -result {no waveform file *hold_absent.dat}

test hold-garbled {a garbled time fails with its line} -body {
    hold_times [hold_case garbled] 0.85 0.6
} -returnCodes error -match glob -result {*hold_garbled.dat:12: not a number: 1.00000000e-O4}

test hold-no-zero {a hold file without the '0' node fails} -body {
    hold_times [hold_case no_zero] 0.85 0.6
} -returnCodes error -result {no vector v(sn_zero) among scale v(sn_one)}

# Run lengths
test hold-next-held {a hold that no node fails in runs eight times longer} -body {
    hold_next_stop 100.0 ""
} -result 800.0

test hold-next-early {a failure in the first twentieth runs again to four times its time} -body {
    hold_next_stop 6400.0 200.0
} -result 800.0

test hold-next-resolved {a failure past the first twentieth ends the holds} -body {
    list [hold_next_stop 6400.0 3005.0] [hold_next_stop 6400.0 320.0]
} -result {{} {}}

test hold-next-zero {a hold of no length fails} -body {
    hold_next_stop 0 ""
} -returnCodes error -result {hold stop must be positive: 0 us}
