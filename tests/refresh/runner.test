# Refresh bench runner, without a simulation

package require tcltest
namespace import ::tcltest::*

set runner [file join $root benches refresh run.tcl]

# Run the bench with SIGNOFF_DIR cleared and return its exit code and error text
proc run_bench {args} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {exec tclsh $::runner {*}$args} message]
    array set ::env $saved
    return [list $code [lindex [split $message \n] 0]]
}

test runner-no-folder {without SIGNOFF_DIR or a folder the bench stops} -body {
    run_bench
} -result {1 {run.tcl: no run folder, SIGNOFF_DIR is not set and none was given}}

test runner-no-model {a missing model file stops the bench before it compiles} -body {
    set folder [file join [temporaryDirectory] no_model]
    lindex [run_bench -model [file join $folder none.sv] $folder] 1
} -match glob -result {run.tcl: missing */none.sv}

# Name a readable file as the model, so the parameter file is the one missing
test runner-no-params {a missing parameter file stops the bench} -body {
    set folder [file join [temporaryDirectory] no_params]
    set readable [file join $root benches refresh refresh_tb.sv]
    lindex [run_bench -model $readable -params [file join $folder none.params] $folder] 1
} -match glob -result {run.tcl: missing */none.params}

test runner-bad-option {an unknown option stops the bench} -body {
    lindex [run_bench -corner tt] 0
} -result 1
