# Parameter fits of the model bench

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root tools bench model.tcl]

proc case_path {name} {
    file join $::cases $name
}

# Give 1, or the value and what it missed
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value, expected $expected within $tolerance"
}

# Round a value for comparison, dropping the sign of a rounded zero
proc round_to {value digits} {
    regsub {^-(0\.0+)$} [format %.${digits}f $value] {\1}
}

# Round every value of a dict for comparison
proc rounded {values {digits 4}} {
    dict map {name value} $values { round_to $value $digits }
}

# Triangle: rises 0 to 1 from 1 to 3, holds to 6, falls to 0 at 8
# The samples are written as reals because wrdata's always are. Integers make
# expr divide them as integers, see fit-value-at-integers.
set triangle_times {0.0 1.0 3.0 6.0 8.0 10.0}
set triangle_values {0.0 0.0 1.0 1.0 0.0 0.0}

# Readers
test fit-read-clean {a clean file gives its columns under their names, time as scale} -body {
    set data [wrdata_read [case_path fit_clean.dat]]
    list [dict keys $data] [column $data scale] [column $data v(vbn)]
} -result {{scale v(vbn) V(XSA.OUT_BL)} {0.00000000e+00 1.00000000e-09 2.00000000e-09} {3.00000000e-01 3.10000000e-01 3.20000000e-01}}

test fit-read-case {a vector is found whatever the case of its name} -body {
    column [wrdata_read [case_path fit_clean.dat]] v(xsa.out_bl)
} -result {1.20000000e+00 1.10000000e+00 1.00000000e+00}

test fit-read-missing-file {a missing file fails} -body {
    wrdata_read [case_path fit_absent.dat]
} -returnCodes error -match glob -result {no waveform file *fit_absent.dat}

test fit-read-garbled {a garbled number fails with its line} -body {
    wrdata_read [case_path fit_garbled.dat]
} -returnCodes error -match glob -result {*fit_garbled.dat:3: not a number: 3.1000e-01e-01}

test fit-read-short-row {a short row fails with its line} -body {
    wrdata_read [case_path fit_short_row.dat]
} -returnCodes error -match glob -result {*fit_short_row.dat:3: 2 values for 3 vectors}

test fit-read-missing-name {a header short of a vector name fails} -body {
    wrdata_read [case_path fit_missing_name.dat]
} -returnCodes error -match glob -result {*fit_missing_name.dat:2: 3 values for 2 vectors}

test fit-read-one-point {a single point fails} -body {
    wrdata_read [case_path fit_one_point.dat]
} -returnCodes error -match glob -result {*fit_one_point.dat: fewer than two points}

# The reader takes a first line of numbers as the vector names, so a file
# written without wr_vecnames loses its first point and is read on.
test fit-read-no-names {a file without its line of vector names fails} -body {
    wrdata_read [case_path fit_no_names.dat]
} -returnCodes error -match glob -result {*}

test fit-column-missing {a missing vector fails} -body {
    column [wrdata_read [case_path fit_clean.dat]] i(vse)
} -returnCodes error -result {no vector i(vse) among scale v(vbn) V(XSA.OUT_BL)}

# Crossings, values and integrals on the triangle
test fit-crossing-rise {a quarter level is crossed rising at 1.5} -body {
    crossing $triangle_times $triangle_values 0.25 rise 0 10
} -result 1.5

test fit-crossing-fall {a quarter level is crossed falling at 7.5} -body {
    crossing $triangle_times $triangle_values 0.25 fall 0 10
} -result 7.5

test fit-crossing-either {either edge takes the first in its window} -body {
    list [crossing $triangle_times $triangle_values 0.25 either 0 10] \
        [crossing $triangle_times $triangle_values 0.25 either 4 10]
} -result {1.5 7.5}

test fit-crossing-window {a rise just before the window is not taken} -body {
    crossing $triangle_times $triangle_values 0.25 rise 1.6 10
} -returnCodes error -result {no rise crossing of 0.25 between 1.6 and 10}

test fit-crossing-none {no rise after the top fails} -body {
    crossing $triangle_times $triangle_values 0.25 rise 4 10
} -returnCodes error -result {no rise crossing of 0.25 between 4 and 10}

test fit-value-at {values on both slopes, the top and the ends} -body {
    lmap at {0 2 3 4.5 7 10} { value_at $triangle_times $triangle_values $at }
} -result {0.0 0.5 1.0 1.0 0.5 0.0}

# Not reachable from the bench, whose samples and levels are all reals, but
# value_at, crossing, integral and level_for truncate on integer samples.
test fit-value-at-integers {integer samples interpolate as reals} -body {
    value_at {0 1 3 6 8 10} {0 0 1 1 0 0} 2
} -result 0.5

test fit-value-at-outside {times before and after the waveform fail} -body {
    list [catch {value_at $triangle_times $triangle_values -1} before] $before \
        [catch {value_at $triangle_times $triangle_values 10.5} after] $after
} -result {1 {time -1 is outside the waveform} 1 {time 10.5 is outside the waveform}}

test fit-integral-whole {the triangle's area is 5} -body {
    integral $triangle_times $triangle_values 0 10
} -result 5.0

test fit-integral-window {a window cutting both slopes gives 4.5} -body {
    integral $triangle_times $triangle_values 2 7
} -result 4.5

test fit-integral-empty {an empty window fails} -body {
    integral $triangle_times $triangle_values 5 5
} -returnCodes error -result {empty integration window 5 to 5}

# Step response from 2 ns with tau 0.5 ns, sampled every 10 ps
proc exponential {base final tau} {
    set times {}; set values {}
    for {set step 0} {$step <= 1000} {incr step} {
        set time [expr {0.01 * $step}]
        lappend times $time
        lappend values [expr {$time < 2.0 ? $base : $base + $final * (1 - exp(-($time - 2.0) / $tau))}]
    }
    list $times $values
}

test fit-step-rise {a rising step gives its final change and tau} -body {
    set fit [step_fit {*}[exponential 0.1 0.3 0.5] 2.0 7.95]
    list [within [dict get $fit final] 0.3 1e-5] [within [dict get $fit tau] 0.5 2e-4]
} -result {1 1}

test fit-step-fall {a falling step gives a negative change and the same tau} -body {
    set fit [step_fit {*}[exponential 0.5 -0.3 0.25] 2.0 7.95]
    list [within [dict get $fit final] -0.3 1e-5] [within [dict get $fit tau] 0.25 2e-4]
} -result {1 1}

test fit-step-flat {a flat response fails} -body {
    step_fit {0 1 2 3} {0.4 0.4 0.4 0.4} 1 3
} -returnCodes error -result {the step response does not move}

# Latch delays of tau ln(swing / v) plus a 50 ps output, tau 0.1 ns, swing 1 V
proc latch_delay {v} {
    expr {0.1 * log(1.0 / $v) + 0.05}
}

test fit-latch-small-first {the small input first gives tau and swing} -body {
    rounded [latch_fit 0.05 [latch_delay 0.05] 0.2 [latch_delay 0.2] 0.05] 6
} -result {tau 0.100000 swing 1.000000}

test fit-latch-large-first {the large input first gives the same} -body {
    rounded [latch_fit 0.2 [latch_delay 0.2] 0.05 [latch_delay 0.05] 0.05] 6
} -result {tau 0.100000 swing 1.000000}

test fit-latch-equal {equal inputs fail} -body {
    latch_fit 0.1 0.3 0.1 0.2 0.0
} -returnCodes error -result {latch fit needs two different inputs}

test fit-latch-zero {a zero or negative input fails} -body {
    list [catch {latch_fit 0 0.3 0.1 0.2 0.0}] [catch {latch_fit 0.1 0.3 -0.1 0.2 0.0}]
} -result {1 1}

test fit-latch-backwards {a delay growing with the input fails} -body {
    latch_fit 0.05 0.1 0.2 0.3 0.0
} -returnCodes error -match glob -result {latch delay does not fall as its input grows*}

# Leakage at 0, 27 and 85 C
test fit-leakage-rising {an exact exponential rising 4% per degree} -body {
    set currents [lmap t {0 27 85} { expr {1e-12 * exp(0.04 * ($t - 27))} }]
    set fit [leakage_fit {0 27 85} $currents]
    list [format %.6f [expr {1e12 * [dict get $fit current]}]] [format %.6f [dict get $fit slope]]
} -result {1.000000 0.040000}

test fit-leakage-falling {a falling exponential gives a negative slope} -body {
    set currents [lmap t {0 27 85} { expr {3e-12 * exp(-0.02 * ($t - 27))} }]
    set fit [leakage_fit {0 27 85} $currents]
    list [format %.6f [expr {1e12 * [dict get $fit current]}]] [format %.6f [dict get $fit slope]]
} -result {3.000000 -0.020000}

test fit-leakage-reference {the current is given at the reference temperature} -body {
    set currents [lmap t {0 27 85} { expr {1e-12 * exp(0.04 * ($t - 27))} }]
    format %.6f [expr {1e12 * [dict get [leakage_fit {0 27 85} $currents 0.0] current]}]
} -result [format %.6f [expr {exp(-1.08)}]]

test fit-leakage-two {two temperatures fail} -body {
    leakage_fit {0 85} {1e-12 2e-12}
} -returnCodes error -result {leakage fit needs three or more temperatures with a current each}

test fit-leakage-count {a missing current fails} -body {
    leakage_fit {0 27 85} {1e-12 2e-12}
} -returnCodes error -result {leakage fit needs three or more temperatures with a current each}

test fit-leakage-negative {a non-positive current fails} -body {
    leakage_fit {0 27 85} {1e-12 0 4e-12}
} -returnCodes error -result {leakage current at 27 C is not positive: 0}

test fit-leakage-same {one temperature three times fails} -body {
    leakage_fit {27 27 27} {1e-12 2e-12 3e-12}
} -returnCodes error -result {leakage fit needs three different temperatures}

test fit-leakage-two-different {three currents at two temperatures fail} -body {
    leakage_fit {0 27 27} {1e-12 2e-12 3e-12}
} -returnCodes error -result {leakage fit needs three different temperatures}

test fit-leakage-garbled {a current that is not a number fails} -body {
    leakage_fit {0 27 85} {1e-12 2e-l2 4e-12}
} -returnCodes error -result {leakage current at 27 C is not positive: 2e-l2}

# A floor of 0.8 pA under 0.5 pA exp(0.08 (T - 27)), as a cold cell's '1':
# the floor is 0.63 of the current at 0 C and 0.01 of it at 85 C.
proc floor_currents {temperatures} {
    lmap t $temperatures { expr {0.8e-12 + 0.5e-12 * exp(0.08 * ($t - 27))} }
}

proc leakage_rounded {fit} {
    list [round_to [expr {1e12 * [dict get $fit floor]}] 6] \
        [round_to [expr {1e12 * [dict get $fit current]}] 6] [round_to [dict get $fit slope] 6]
}

test fit-leakage-floor {a floor under an exponential at five temperatures} -body {
    leakage_rounded [leakage_fit {0 27 45 65 85} [floor_currents {0 27 45 65 85}]]
} -result {0.800000 0.500000 0.080000}

test fit-leakage-floor-order {the temperatures in any order give the same fit} -body {
    leakage_rounded [leakage_fit {85 0 65 27 45} [floor_currents {85 0 65 27 45}]]
} -result {0.800000 0.500000 0.080000}

test fit-leakage-floor-three {three temperatures fix the three values} -body {
    leakage_rounded [leakage_fit {0 45 85} [floor_currents {0 45 85}]]
} -result {0.800000 0.500000 0.080000}

test fit-leakage-no-floor {an exact exponential gets no floor} -body {
    set currents [lmap t {0 27 45 65 85} { expr {2e-12 * exp(0.05 * ($t - 27))} }]
    leakage_rounded [leakage_fit {0 27 45 65 85} $currents]
} -result {0.000000 2.000000 0.050000}

# A current that does not move with temperature is all floor or all
# exponential with no slope; either way it is 3 pA at every temperature.
test fit-leakage-flat {a flat current is met at every temperature} -body {
    set fit [leakage_fit {0 27 85} {3e-12 3e-12 3e-12}]
    lmap t {0 27 85} {
        format %.6f [expr {1e12 * ([dict get $fit floor] + [dict get $fit current] * exp([dict get $fit slope] * ($t - 27)))}]
    }
} -result {3.000000 3.000000 3.000000}

# Tunnelling of 0.2 pA into a '1' against a loss of exp(0.02 (T - 27)) pA
test fit-leakage-negative-floor {a current that falls faster when cold gets a negative floor} -body {
    set currents [lmap t {0 27 45 65 85} { expr {1e-12 * exp(0.02 * ($t - 27)) - 0.2e-12} }]
    leakage_rounded [leakage_fit {0 27 45 65 85} $currents]
} -result {-0.200000 1.000000 0.020000}

# A hump, 4.5 pA at 0 C up to 6.5 pA at 65 C and down again, as a cold '0'
test fit-leakage-floor-bound {a hump's floor stops at minus the smallest current} -body {
    set fit [leakage_fit {0 27 45 65 85} {4.5e-12 5.5e-12 6.1e-12 6.5e-12 5.5e-12}]
    list [format %.6f [expr {1e12 * [dict get $fit floor]}]] [expr {[dict get $fit current] > 0}]
} -result {-4.500000 1}

# A current of 3 / (1 + V) pA halves over 1 V; 1/I is linear, so the
# trapezoid is exact and the harmonic mean is 2 pA, not the 2.25 pA average.
test fit-effective-current {a current halving over the swing gives its harmonic mean} -body {
    format %.6f [expr {1e12 * [effective_current {0 0.5 1.0} {3e-12 2e-12 1.5e-12}]}]
} -result 2.000000

test fit-effective-current-falling {a falling swing gives the same} -body {
    format %.6f [expr {1e12 * [effective_current {1.0 0.5 0} {1.5e-12 2e-12 3e-12}]}]
} -result 2.000000

test fit-effective-current-zero {a zero current fails} -body {
    effective_current {0 0.5 1.0} {3e-12 0 1.5e-12}
} -returnCodes error -result {leakage current is not positive over the swing}

test fit-effective-current-one-level {a single level fails} -body {
    effective_current {0.5} {2e-12}
} -returnCodes error -result {effective current needs two or more levels with a current each}

test fit-level-rising {a rising curve reaches 15 at 1.5} -body {
    level_for {0.0 1.0 2.0} {0.0 10.0 20.0} 15
} -result 1.5

test fit-level-falling {a falling curve reaches 15 at 0.5} -body {
    level_for {0.0 1.0 2.0} {20.0 10.0 0.0} 15
} -result 0.5

test fit-level-beyond {a target beyond the curve fails} -body {
    level_for {0.0 1.0 2.0} {0.0 10.0 20.0} 25
} -returnCodes error -result {the curve does not reach 25}

# Sample sigma is sqrt(32 / 7); the population sigma would be 2
test fit-sigma {the sample sigma of a known set} -body {
    format %.6f [sigma {2 4 4 4 5 5 7 9}]
} -result 2.138090

test fit-sigma-one {one value fails} -body {
    sigma {1.0}
} -returnCodes error -result {a sigma needs two values or more, not 1}

test fit-params-write {comments, then one name and value a line} -body {
    set path [file join [temporaryDirectory] fit_written.params]
    params_write $path {{corner nokit}} {vdd_v 1.2 bitline_ff 5.00000004e-14}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text
} -cleanup {
    file delete $path
} -result "# corner nokit\nvdd_v 1.2\nbitline_ff 5e-14\n"

test fit-params-write-garbled {a parameter that is not a number is refused} -body {
    params_write [file join [temporaryDirectory] fit_refused.params] {} {vdd_v 1.2 pulse_ns 1.0.2}
} -cleanup {
    file delete [file join [temporaryDirectory] fit_refused.params]
} -returnCodes error -result {parameter pulse_ns is not a number: 1.0.2}

test fit-params-write-empty {an empty parameter is refused} -body {
    params_write [file join [temporaryDirectory] fit_refused.params] {} {vdd_v {}}
} -cleanup {
    file delete [file join [temporaryDirectory] fit_refused.params]
} -returnCodes error -result {parameter vdd_v is not a number: }

# Read path: wordline 1.0 ns after CLK for 1.0 ns, SE 0.5 ns after the
# wordline (2.0 ns in low power), RBL0 falling 0.2 V/ns against RREF's
# 0.1 V/ns, and 10 fC restoring RBL0's 0.2 V, so 50 fF and 10 uA
test fit-path {timing, bitline and written levels of the path run} -body {
    rounded [path_fit [case_path fit_path.dat] 1.2]
} -result {clk_to_rwl_ns 1.0000 se_delay_fast_ns 0.5000 se_delay_lp_ns 2.0000 pulse_ns 1.0000 cell_current_ua 10.0000 bitline_ff 50.0000 reference_ratio 0.5000 written_one_v 0.9950 written_zero_v 0.1050}

# SE at 1.5 ns after the wordline, which has ended at 1.0 ns: the slew is
# taken to the end of the pulse and stays 0.2 V/ns.
test fit-path-late-se {the bitline slew ends with the pulse when SE comes later} -body {
    rounded [path_fit [case_path fit_path_late_se.dat] 1.2]
} -result {clk_to_rwl_ns 1.0000 se_delay_fast_ns 1.5000 se_delay_lp_ns 2.0000 pulse_ns 1.0000 cell_current_ua 10.0000 bitline_ff 50.0000 reference_ratio 0.5000 written_one_v 0.9950 written_zero_v 0.1050}

test fit-path-no-restore {a path run without the restore current fails} -body {
    path_fit [case_path fit_path_no_restore.dat] 1.2
} -returnCodes error -match glob -result {no vector i(vdds_rbl0) among *}

# Disturb: 20 mV lost by the '1' and 30 mV gained by the '0' over 200 reads,
# and 0.45 fC for VSNC's 0.1 V step
test fit-capacitance {charge of the 0.1 V step, not the pulses beside it} -body {
    format %.4f [capacitance_fit [case_path fit_capacitance.dat]]
} -result 4.5000

test fit-capacitance-empty {a node that takes no charge fails} -body {
    capacitance_fit [case_path fit_capacitance_empty.dat]
} -returnCodes error -result {the storage node took no charge in its 0.1 V step}

# 150 pA more in read than in hold for 0.6 ns on 9 fF is 10 uV a read
test fit-disturb-per-read {extra current times pulse over capacitance} -body {
    format %.4f [disturb_per_read 160e-12 10e-12 0.6 9.0]
} -result 10.0000

test fit-disturb-per-read-gain {a node that loses less in read than in hold gains} -body {
    format %.4f [disturb_per_read 10e-12 160e-12 0.6 9.0]
} -result -10.0000

test fit-disturb-no-capacitance {a zero capacitance fails} -body {
    disturb_per_read 1e-10 0 0.6 0
} -returnCodes error -match glob -result {disturb needs a positive capacitance*}

# Fast read of ones at 111 to 112 ns: the node falls from 0.99 to 0.98 V and
# RBL0 from 1.2 to 1.0 V; read of zeros at 116 to 117 ns: the node rises from
# 0.16 to 0.17 V with RBL0 at 1.2 V
test fit-pulse-levels {mean levels over each read pulse} -body {
    rounded [path_pulse_levels [case_path fit_path.dat] 1.2]
} -result {one_storage 0.9850 one_bitline 1.1000 zero_storage 0.1650 zero_bitline 1.2000}

test fit-sense-no-vbn {a sense run without VBN fails} -body {
    sense_fit [case_path fit_path.dat] 1.2
} -returnCodes error -match glob -result {no vector v(vbn) among *}

# Sense amplifier trials: gain, tau, preamp output, latch and output delay
proc trial {gain tau output latch output_delay} {
    dict create gain $gain tau $tau output $output latch $latch output_delay $output_delay
}

# Fast mode has its slower latch on RBL (tau 0.1 ns from a swing of VDD,
# 1.2 V, and a fixed 0.3 ns) and low power on RREF (tau 0.2 ns, swing 0.8 V,
# the same fixed part, or 0.05 ns more, which the swing takes as 0.8 e^0.25);
# the other polarity is faster in both.
proc sense_trials {swap {lp_extra 0.0}} {
    set fast_slow [list [trial 2.0 0.1 0.05 [expr {0.1 * log(24)}] 0.3] [trial 4.0 0.2 0.2 [expr {0.1 * log(6)}] 0.3]]
    set fast_quick [list [trial 6.0 0.3 0.05 [expr {0.05 * log(10)}] 0.1] [trial 8.0 0.4 0.2 [expr {0.05 * log(2.5)}] 0.1]]
    set lp_quick [list [trial 1.0 0.4 0.05 [expr {0.1 * log(10)}] 0.1] [trial 2.0 0.6 0.2 [expr {0.1 * log(2.5)}] 0.1]]
    set lp_slow [list [trial 3.0 0.8 0.05 [expr {0.2 * log(16)}] [expr {0.3 + $lp_extra}]] \
        [trial 4.0 1.0 0.2 [expr {0.2 * log(4)}] [expr {0.3 + $lp_extra}]]]
    if {$swap} {
        set fits [dict create fast,rbl $fast_quick fast,rref $fast_slow lp,rbl $lp_slow lp,rref $lp_quick]
    } else {
        set fits [dict create fast,rbl $fast_slow fast,rref $fast_quick lp,rbl $lp_quick lp,rref $lp_slow]
    }
    dict create loads {} fits $fits
}

set sense_expected {preamp_gain_fast 5.0000 preamp_tau_fast_ns 0.2500 latch_tau_fast_ns 0.1000 latch_swing_fast_mv 1200.0000 output_delay_ns 0.3000 preamp_gain_lp 2.5000 preamp_tau_lp_ns 0.7000 latch_tau_lp_ns 0.2000 latch_swing_lp_mv 800.0000}

test fit-sense-params {the slower polarity of each mode gives its latch} -body {
    rounded [sense_params [sense_trials 0] 1.2]
} -result $sense_expected

test fit-sense-params-swapped {the slower polarity is found on either line} -body {
    rounded [sense_params [sense_trials 1] 1.2]
} -result $sense_expected

test fit-sense-params-lp-fixed {a longer fixed part in low power widens its swing} -body {
    dict get [sense_params [sense_trials 0 0.05] 1.2] latch_swing_lp_mv
} -match glob -result [format %.6g* [expr {800 * exp(0.25)}]]

# Cell curves: 20 uA per volt read current, leakage 2 pA and 5 pA at 27 C
test fit-cell-curves {currents come out positive where the cell sinks them} -body {
    set curves [cell_curves [case_path fit_cells]]
    list [format %.3f [lindex [dict get $curves levels] 100]] \
        [format %.3e [lindex [dict get $curves read] 100]] \
        [format %.3e [lindex [dict get $curves zero_27] 10]] \
        [format %.3e [lindex [dict get $curves one_27] 100]]
} -result {1.000 2.000e-05 2.000e-12 5.000e-12}

test fit-cell-curves-source-current {a sweep of the storage source's current is refused} -body {
    set dir [file join [temporaryDirectory] fit_cells_source]
    file delete -force $dir
    file copy [case_path fit_cells] $dir
    file copy -force [case_path fit_cells_source_current.dat] [file join $dir zero_27.dat]
    cell_curves $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {no vector zero_leakage among *}

test fit-cell-curves-missing {a missing temperature fails} -body {
    set dir [file join [temporaryDirectory] fit_cells_short]
    file delete -force $dir
    file copy [case_path fit_cells] $dir
    file delete [file join $dir one_85.dat]
    cell_curves $dir
} -cleanup {
    file delete -force $dir
} -returnCodes error -match glob -result {no waveform file *one_85.dat}

# A fresh '1' at 1.0 V sinks 20 uA and RREF falls at half of it, 10 uA. Six
# sigmas of 2 mV on 50 fF over the 0.5 ns to SE are 1.2 uA, so the '1' fails
# at 11.2 uA (0.56 V) and the '0' at 8.8 uA (0.44 V).
set fail_params {written_one_v 1.0 se_delay_fast_ns 0.5 pulse_ns 1.0 bitline_ff 50 reference_ratio 0.5}

test fit-fail-levels {levels where the signal falls to six sigmas} -body {
    rounded [fail_levels [cell_curves [case_path fit_cells]] $fail_params 0.002]
} -result {fail_one_v 0.5600 fail_zero_v 0.4400}

test fit-fail-levels-pulse-first {the pulse ending before SE sets the time} -body {
    set params [dict replace $fail_params se_delay_fast_ns 1.0 pulse_ns 0.5]
    rounded [fail_levels [cell_curves [case_path fit_cells]] $params 0.002]
} -result {fail_one_v 0.5600 fail_zero_v 0.4400}

test fit-leakage-params {each state's leakage over its own swing} -body {
    set params {written_zero_v 0.1 fail_zero_v 0.44 fail_one_v 0.56 written_one_v 1.0}
    rounded [leakage_params [cell_curves [case_path fit_cells]] $params]
} -result {leak_zero_floor_pa 0.0000 leak_zero_pa 2.0000 leak_zero_slope_per_c 0.0500 leak_one_floor_pa 0.0000 leak_one_pa 5.0000 leak_one_slope_per_c 0.0300}

# Gate tunnelling of 0.8 pA holds the '1' flat below 27 C
test fit-leakage-params-floor {a state's floor comes through to its parameters} -body {
    set levels {0.0 0.5 1.0}
    set curves [dict create levels $levels]
    foreach temperature {0 27 45 65 85} current [floor_currents {0 27 45 65 85}] {
        dict set curves zero_$temperature [lrepeat 3 [expr {1e-12 * exp(0.05 * ($temperature - 27))}]]
        dict set curves one_$temperature [lrepeat 3 $current]
    }
    set params {written_zero_v 0.0 fail_zero_v 0.5 fail_one_v 0.5 written_one_v 1.0}
    rounded [leakage_params $curves $params]
} -result {leak_zero_floor_pa 0.0000 leak_zero_pa 1.0000 leak_zero_slope_per_c 0.0500 leak_one_floor_pa 0.8000 leak_one_pa 0.5000 leak_one_slope_per_c 0.0800}

# A '1' pushed up by tunnelling at three of five temperatures is held
test fit-leakage-held-one {a state that droops at two temperatures only is held} -body {
    set levels {0.0 0.5 1.0}
    set curves [dict create levels $levels]
    foreach temperature {0 27 45 65 85} {
        dict set curves zero_$temperature [lrepeat 3 [expr {1e-12 * exp(0.05 * ($temperature - 27))}]]
        set one [expr {$temperature > 50 ? 3e-12 : -1e-13}]
        dict set curves one_$temperature [lrepeat 3 $one]
    }
    set params {written_zero_v 0.0 fail_zero_v 0.5 fail_one_v 0.5 written_one_v 1.0}
    rounded [leakage_params $curves $params]
} -result {leak_zero_floor_pa 0.0000 leak_zero_pa 1.0000 leak_zero_slope_per_c 0.0500 leak_one_floor_pa 0.0000 leak_one_pa 0.0000 leak_one_slope_per_c 0.0000}
