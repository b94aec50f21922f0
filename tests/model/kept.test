# The model bench's check of a kept parameter file and its access error

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root tools bench model.tcl]

test kept-check-corner {a file at its own corner's temperature and supply passes} -body {
    kept_params_check [file join $cases synthetic.params] 27 1.2
} -result {}

test kept-check-temperature {a file of 27 C run at 85 C fails on its temperature} -body {
    kept_params_check [file join $cases synthetic.params] 85 1.2
} -returnCodes error -match glob -result {*temperature_c 27*85*}

test kept-check-supply {a file of 1.2 V run at 1.32 V fails on its supply} -body {
    kept_params_check [file join $cases synthetic.params] 27 1.32
} -returnCodes error -match glob -result {*vdd_v 1.2*1.32*}

test kept-check-missing-name {a file without its temperature fails} -body {
    kept_params_check [file join $cases no_temperature.params] 27 1.2
} -returnCodes error -match glob -result {*has no temperature_c*}

test kept-check-garbled {a garbled value fails with its line} -body {
    kept_params_check [file join $cases garbled.params] 27 1.2
} -returnCodes error -match glob -result {*unparsed line*}

test kept-check-missing-file {a missing file fails} -body {
    kept_params_check [file join $cases absent.params] 27 1.2
} -returnCodes error -match glob -result {no kept parameter file*}

test kept-error-slow {a model 10% slow gives 10} -body {
    format %.6f [access_error_pct 1.1 1.0]
} -result 10.000000

test kept-error-fast {a model 10% fast gives 10 as well} -body {
    format %.6f [access_error_pct 0.9 1.0]
} -result 10.000000

test kept-error-order {a factor of 2 gives 100 one way and 50 the other} -body {
    list [format %.6f [access_error_pct 2.0 1.0]] [format %.6f [access_error_pct 1.0 2.0]]
} -result {100.000000 50.000000}

test kept-error-garbled {a transistor figure that is not a number fails} -body {
    access_error_pct 1.0 1.O
} -returnCodes error -match glob -result {access error*}

test kept-error-zero {a zero transistor figure fails} -body {
    access_error_pct 1.0 0
} -returnCodes error -match glob -result {access error*}
