# Refresh bench figures

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases refresh]
source [file join $root tools meas refresh.tcl]

proc figures_of {name} {
    refresh_log_file [file join $::cases $name]
}

test figures-clean {a passing log gives its three figures} -body {
    figures_of clean.log
} -result {failures 0 refresh_interval_us 19.665 unknown_outputs 0}

test figures-late {a failing log gives its own figures} -body {
    figures_of late.log
} -result {failures 3 refresh_interval_us 20.150 unknown_outputs 16}

test figures-missing {a log without unknown_outputs fails} -body {
    figures_of missing.log
} -returnCodes error -result {no unknown_outputs in the log}

test figures-garbled {a garbled interval fails} -body {
    figures_of garbled.log
} -returnCodes error -result {refresh_interval_us is not a number: 19.6.65}

test figures-garbled-count {a garbled count fails} -body {
    figures_of count_garbled.log
} -returnCodes error -result {failures is not a count: 0x}

test figures-twice {a figure printed twice fails} -body {
    figures_of twice.log
} -returnCodes error -result {failures printed twice}

test figures-no-file {a missing log fails} -body {
    figures_of no_such.log
} -returnCodes error -match glob -result {no log at *}

test worst-forward {the worse run wins when it comes second} -body {
    refresh_worst [list [figures_of clean.log] [figures_of late.log]]
} -result {failures 3 refresh_interval_us 20.150 unknown_outputs 16}

test worst-backward {the worse run wins when it comes first} -body {
    refresh_worst [list [figures_of late.log] [figures_of clean.log]]
} -result {failures 3 refresh_interval_us 20.150 unknown_outputs 16}

test worst-add {failed checks of two runs add up} -body {
    dict get [refresh_worst [list [figures_of late.log] [figures_of late.log]]] failures
} -result 6

test worst-none {no run at all fails} -body {
    refresh_worst {}
} -returnCodes error -result {no run to combine}
