# Measurement scripts

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tools meas errors.tcl]
source [file join $root tools meas share.tcl]

proc errors_of {name inverse} {
    checkerboard_errors [readlog [file join $::cases $name]] 16 16 $inverse 1.2
}

test errors-clean {a clean readback has no error} -body {
    errors_of meas_checkerboard_clean.log 0
} -result 0

test errors-inverse {the same readback against the inverse pattern is wrong in every bit} -body {
    errors_of meas_checkerboard_clean.log 1
} -result 256

test errors-three {three flipped bits are three errors} -body {
    errors_of meas_checkerboard_three_wrong.log 0
} -result 3

test errors-missing {bits never compared, or failed, count as errors} -body {
    errors_of meas_checkerboard_five_missing.log 1
} -result 6

test errors-threshold {a level of 0.7 V reads as a one at 1.2 V and as a zero at 1.5 V} -body {
    list [errors_of meas_checkerboard_clean.log 0] \
        [checkerboard_errors [readlog [file join $cases meas_checkerboard_clean.log]] 16 16 0 1.5]
} -result {0 128}

test errors-garbled {a garbled level fails} -body {
    errors_of meas_checkerboard_garbled.log 0
} -returnCodes error -match glob -result {*not a number*}

test errors-no-log {a missing log fails} -body {
    errors_of meas_no_such.log 0
} -returnCodes error -match glob -result {no run log*}

test errors-bad-inverse {an inverse other than 0 or 1 fails} -body {
    errors_of meas_checkerboard_clean.log 2
} -returnCodes error -match glob -result {inverse must be*}

test errors-real-inverse {an inverse given as a real, as the sign-off passes it, counts as the integer} -body {
    list [errors_of meas_checkerboard_clean.log 0.0] [errors_of meas_checkerboard_clean.log 1.0]
} -result {0 256}

test errors-garbled-inverse {an inverse that is not a number fails} -body {
    errors_of meas_checkerboard_clean.log zero
} -returnCodes error -match glob -result {inverse must be*}

proc share_of {name} {
    join [share_figures [readlog [file join $::cases $name]] {offset_share_fast:fast:fast} 1.2] \n
}

test share-one-worse {the offset over the worse '1' signal} -body {
    share_of meas_share_clean.log
} -result {offset_share_fast = 0.0625}

test share-zero-worse {the worse '0' signal takes the offset with its sign turned} -body {
    share_of meas_share_zero_worse.log
} -result {offset_share_fast = -0.0625}

test share-negative {a lost bit with a negative signal prints no number} -body {
    share_of meas_share_negative.log
} -match glob -result {offset_share_fast: no number*}

test share-wrong-latch {a read that resolved wrong prints no number} -body {
    share_of meas_share_wrong_latch.log
} -match glob -result {offset_share_fast: no number*}

test share-weak-one {a weak '1' cell under six offset sigmas prints no number, whatever its own offset} -body {
    share_of meas_share_weak_one.log
} -match glob -result {offset_share_fast: no number*}

test share-weak-zero {a weak '0' cell under six offset sigmas prints no number} -body {
    share_of meas_share_weak_zero.log
} -match glob -result {offset_share_fast: no number*}

test share-six-sigma {a worse signal just over six sigmas gives its share} -body {
    share_of meas_share_six_sigma.log
} -result {offset_share_fast = 0.2}

test share-not-ended {a read pulse that RTBL did not end prints no number, even with a good signal} -body {
    share_of meas_share_not_ended.log
} -match glob -result {offset_share_fast: no number, RTBL*}

test share-no-rtbl {a missing RTBL flag fails} -body {
    share_of meas_share_no_rtbl.log
} -returnCodes error -match glob -result {*rtbl1_fast is missing*}

test share-no-sigma {a missing offset sigma fails} -body {
    share_of meas_share_no_sigma.log
} -returnCodes error -result {figure sigma_fast is missing}

test share-missing {a missing offset fails} -body {
    share_of meas_share_missing.log
} -returnCodes error -match glob -result {figure os_fast is missing}

test share-garbled {a garbled signal fails} -body {
    share_of meas_share_garbled.log
} -returnCodes error -match glob -result {*not a number*}

test share-bad-spec {a figure spec without its tags fails} -body {
    share_figures [readlog [file join $cases meas_share_clean.log]] {offset_share_fast} 1.2
} -returnCodes error -match glob -result {bad figure spec*}

test readlog-long-name {a name that runs into its equals sign is read, and prose with an equals sign is not} -body {
    set figures [readlog [file join $cases meas_readlog_long.log]]
    list [figure $figures pulse_start_hold_fast] [figure $figures vbn_idle_end] [dict exists $figures doing]
} -result {2.12111e-05 4.225912e-01 0}
