# Macro model in Icarus

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model]
source [file join $root tools model icarus.tcl]

proc case_file {name} {
    file join $::cases $name.params
}

# Copy the synthetic corner with some values replaced
proc variant {name changes} {
    set handle [open [case_file synthetic]]
    set text [read $handle]
    close $handle
    dict for {parameter value} $changes {
        if {![regsub -line "^$parameter .*\$" $text "$parameter $value" text]} {
            error "variant: no $parameter in the synthetic corner"
        }
    }
    set path [file join [temporaryDirectory] $name.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc figures_of {params_file label args} {
    model_run $params_file [file join [temporaryDirectory] $label] {*}$args
}

# Give 1, or the figure and what it missed
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value, expected $expected within $tolerance"
}

set synthetic [figures_of [case_file synthetic] synthetic]

# Access times of the synthetic corner
# Slew 20 uA / 20 fF = 1 V/ns, ramp 0.25 V/ns because min(0.75, 0.25) = 0.25.
# Fast, SE at 0.5 ns before the pulse ends at 1.0 ns:
#   v = 4 * 0.25 * (0.5 - 0.1 * (1 - exp(-5))) = 0.400674 V
#   latch 0.1 * ln(1 / 0.400674) = 0.091461 ns, access 0.5 + 0.091461 + 0.2 = 0.791461 ns
# Low-power, pulse ends at 1.0 ns before SE at 2.0 ns:
#   v(1.0) = 2 * 0.25 * (1 - 0.5 * (1 - exp(-2))) = 0.283834 V
#   v(2.0) = 0.5 - (0.5 - 0.283834) * exp(-2) = 0.470745 V
#   latch 0.2 * ln(1 / 0.470745) = 0.150688 ns, access 2.0 + 0.150688 + 0.2 = 2.350688 ns
# A sign swapped in the settling gives 0.529255 V and 2.327257 ns.
# Delays are rounded to 1 ps in the simulation.
test model-access-fast {fast read with SE before the pulse ends} -body {
    near [dict get $synthetic access_fast_ns] 0.791461 0.0015
} -result 1

test model-access-lp {low-power read with the pulse ending before SE} -body {
    near [dict get $synthetic access_lp_ns] 2.350688 0.0015
} -result 1

test model-clock-to-data {CLK to DOUT adds the 1.0 ns to the read wordline} -body {
    list [near [dict get $synthetic clk_to_dout_fast_ns] 1.791461 0.0015] \
        [near [dict get $synthetic clk_to_dout_lp_ns] 3.350688 0.0015]
} -result {1 1}

# Half the cell current halves the preamp signal in both modes, so each
# latch takes its own time constant times ln 2 longer: 0.069315 and 0.138629 ns
test model-half-current {half the cell current adds latch_tau * ln 2} -body {
    set half [figures_of [variant half_current {cell_current_ua 10}] half_current]
    list [near [expr {[dict get $half access_fast_ns] - [dict get $synthetic access_fast_ns]}] 0.069315 0.002] \
        [near [expr {[dict get $half access_lp_ns] - [dict get $synthetic access_lp_ns]}] 0.138629 0.002]
} -result {1 1}

# Fast read with the pulse ended at 0.3 ns before SE at 0.5 ns:
#   v(0.3) = 0.3 - 0.1 * (1 - exp(-3)) = 0.204979 V
#   v(0.5) = 0.3 - (0.3 - 0.204979) * exp(-2) = 0.287140 V
#   access 0.5 + 0.1 * ln(1 / 0.287140) + 0.2 = 0.824778 ns
test model-fast-short-pulse {fast read with the pulse ending before SE} -body {
    set short [figures_of [variant short_pulse {pulse_ns 0.3}] short_pulse]
    near [dict get $short access_fast_ns] 0.824778 0.0015
} -result 1

# Low-power read with the pulse ending at 3.0 ns after SE at 2.0 ns:
#   v(2.0) = 0.5 * (2 - 0.5 * (1 - exp(-4))) = 0.754579 V
#   access 2.0 + 0.2 * ln(1 / 0.754579) + 0.2 = 2.256319 ns
test model-lp-long-pulse {low-power read with SE before the pulse ends} -body {
    set long [figures_of [variant long_pulse {pulse_ns 3.0}] long_pulse]
    near [dict get $long access_lp_ns] 2.256319 0.0015
} -result 1

# A 300 mV swing is below the 0.400674 V signal, so the latch takes no time
test model-latch-floor {a signal above the latch swing adds no latch time} -body {
    set small [figures_of [variant small_swing {latch_swing_fast_mv 300}] small_swing]
    near [dict get $small access_fast_ns] 0.7 0.0015
} -result 1

# Retention of the synthetic corner, in us, with 10 fF storage
#   '0': 0.3 V / (1e-3 * 2 pA * exp(0.02 (T - 27)) / 10)
#   '1': 0.5 V / (1e-3 * 1 pA * exp(0.08 (T - 27)) / 10)
#   0 C:  '0' 2574.010, '1' 43355.69, so the '0' limits
#   27 C: '0' 1500.000, '1' 5000.000, so the '0' limits
#   85 C: '0' 470.229,  '1' 48.288, so the '1' limits
test model-retention-zero-limits {retention at 0 and 27 C is the stored zero's} -body {
    list [near [dict get $synthetic retention_0c_us] 2574.010 1.0] \
        [near [dict get $synthetic retention_27c_us] 1500.000 0.5]
} -result {1 1}

test model-retention-one-limits {retention at 85 C is the stored one's} -body {
    near [dict get $synthetic retention_85c_us] 48.288 0.02
} -result 1

# The held word 0FFF has four zeros and twelve ones
test model-held-zero-limits {at 27 C a long hold flips the four zeros only} -body {
    list [dict get $synthetic temperature_c] [dict get $synthetic short_hold_wrong_bits] \
        [dict get $synthetic long_hold_wrong_bits]
} -result {27.000 0 4}

test model-held-one-limits {at 85 C a long hold flips the twelve ones only} -body {
    set hot [figures_of [case_file synthetic] synthetic_hot -temp 85]
    list [dict get $hot temperature_c] [near [dict get $hot retention_us] 48.288 0.02] \
        [dict get $hot short_hold_wrong_bits] [dict get $hot long_hold_wrong_bits]
} -result {85.000 1 0 12}

test model-hold-times {the holds are 0.9 and 1.1 times the retention} -body {
    list [near [dict get $synthetic short_hold_us] 1350.0 0.05] \
        [near [dict get $synthetic long_hold_us] 1650.0 0.05]
} -result {1 1}

# Retention with a leakage floor, in us
#   '0' floor 2 pA: 0.3 V / (1e-3 * (2 + 2 exp(0.02 (T - 27))) pA / 10)
#     0 C 947.719, 27 C 750.000, and at 85 C the '1' still limits at 48.288
#   '1' floor 10 pA: 0.5 V / (1e-3 * (10 + exp(0.08 (T - 27))) pA / 10)
#     0 C 494.299 against the '0' at 2574.010, 27 C 454.545 against 1500
test model-retention-zero-floor {a floor under the stored zero's leakage shortens its retention} -body {
    set floor [figures_of [variant zero_floor {leak_zero_floor_pa 2.0}] zero_floor]
    list [near [dict get $floor retention_0c_us] 947.719 0.5] \
        [near [dict get $floor retention_27c_us] 750.000 0.5] \
        [near [dict get $floor retention_85c_us] 48.288 0.02]
} -result {1 1 1}

test model-retention-one-floor {a floor under the stored one's leakage makes it limit when cold} -body {
    set floor [figures_of [variant one_floor {leak_one_floor_pa 10}] one_floor]
    list [near [dict get $floor retention_0c_us] 494.299 0.5] \
        [near [dict get $floor retention_27c_us] 454.545 0.5] \
        [dict get $floor long_hold_wrong_bits]
} -result {1 1 12}

# A floor of -1 pA under the '1' and 0.01 pA of '0' leakage at 27 C
#   0 C:  the '1' gains charge and is held, the '0' limits at 514802.06
#   27 C: the '1' nets to nothing and is held, the '0' limits at 300000
#   85 C: the '1' loses 102.535 pA and limits at 48.759
test model-retention-held-one {a negative floor holds a cold one and leaves the zero to limit} -body {
    set held [figures_of [variant held_one {leak_one_floor_pa -1.0 leak_zero_pa 0.01}] held_one]
    list [near [dict get $held retention_0c_us] 514802.06 1.0] \
        [near [dict get $held retention_27c_us] 300000.0 1.0] \
        [near [dict get $held retention_85c_us] 48.759 0.02] \
        [dict get $held long_hold_wrong_bits]
} -result {1 1 1 4}

test model-negative-current {a negative leakage current fails} -body {
    figures_of [variant negative_current {leak_zero_pa -0.5}] negative_current
} -returnCodes error -match glob -result {*leakage currents must not be negative*}

test model-no-floor {a parameter file without the leakage floors fails} -body {
    set handle [open [case_file synthetic]]
    set text [read $handle]
    close $handle
    regsub -all -line {^leak_[a-z]+_floor_pa .*\n} $text {} text
    set path [file join [temporaryDirectory] no_floor.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    figures_of $path no_floor
} -cleanup {
    file delete [file join [temporaryDirectory] no_floor.params]
} -returnCodes error -match glob -result {*leak_one_floor_pa missing*}

# Parameter files that must stop the run
test model-missing-file {a missing parameter file fails} -body {
    figures_of [case_file no_such] missing_file
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-garbled {a letter in a value fails} -body {
    figures_of [case_file garbled] garbled
} -returnCodes error -match glob -result {*bitline_ff is not a number: 2O*}

test model-trailing-text {text after a number fails} -body {
    figures_of [case_file trailing_text] trailing_text
} -returnCodes error -match glob -result {*pulse_ns is not a number: 1.0x*}

test model-no-value {a name without a value fails} -body {
    figures_of [case_file no_value] no_value
} -returnCodes error -match glob -result {*expected a name and a value*}

test model-unknown-name {an unknown name fails} -body {
    figures_of [case_file unknown_name] unknown_name
} -returnCodes error -match glob -result {*unknown name bitline_pf*}

test model-missing-name {a missing name fails} -body {
    figures_of [case_file missing_name] missing_name
} -returnCodes error -match glob -result {*output_delay_ns missing*}

test model-repeated-name {a name given twice fails} -body {
    figures_of [case_file repeated_name] repeated_name
} -returnCodes error -match glob -result {*storage_ff given twice*}

test model-garbled-temperature {a temperature that is not a number fails} -body {
    figures_of [case_file synthetic] garbled_temperature -temp 85C
} -returnCodes error -match glob -result {*+mesogc_temp=85C is not a number*}

# Runner
test model-missing-figure {a figure the testbench does not print fails} -body {
    set sources [list [file join $root model mesogc_model.sv] [file join $cases rules_tb.sv]]
    model_simulate $sources [case_file synthetic] [file join [temporaryDirectory] no_figure] \
        {violations access_fast_ns}
} -returnCodes error -match glob -result {*figure access_fast_ns missing*}

test model-garbled-figure {a figure that is not a number fails} -body {
    model_simulate [list [file join $cases garbled_tb.sv]] [case_file synthetic] \
        [file join [temporaryDirectory] garbled_figure] {access_fast_ns}
} -returnCodes error -match glob -result {*figure access_fast_ns is not a number: 0.643ns*}

test model-compile-failure {a source that does not compile fails} -body {
    model_simulate [list [file join $cases no_such_tb.sv]] [case_file synthetic] \
        [file join [temporaryDirectory] no_source] {violations}
} -returnCodes error -match glob -result {*compilation failed*}

test model-bad-option {an unknown runner option fails} -body {
    model_run [case_file synthetic] [file join [temporaryDirectory] bad_option] -corner nokit
} -returnCodes error -match glob -result {*unknown option -corner*}

# Port rules
test model-port-rules {a short setup and enables during a low-power read are counted} -body {
    set sources [list [file join $root model mesogc_model.sv] [file join $cases rules_tb.sv]]
    set rules [model_simulate $sources [case_file synthetic] [file join [temporaryDirectory] rules] \
        {violations both_enables_row unwritten_row_unknown start_unknown}]
    dict get $rules violations
} -result 3

test model-port-reads {both enables read, and DOUT is X at start and from a row never written} -body {
    list [dict get $rules both_enables_row] [dict get $rules unwritten_row_unknown] \
        [dict get $rules start_unknown]
} -result {1 1 1}

# Read disturb with 0.08 V and 0.052 V per read
#   a '0' reads 0.1 + 0.08 n after n reads, at or above 0.4 V from n = 4, so read 5 is wrong
#   a '1' reads 1.2 - 0.052 n, below 0.7 V from n = 10, so read 11 is wrong
test model-read-disturb {reads of its own row flip a zero on read 5 and a one on read 11} -body {
    set sources [list [file join $root model mesogc_model.sv] [file join $cases disturb_tb.sv]]
    set params [variant heavy_disturb {disturb_zero_uv 80000 disturb_one_uv 52000}]
    set disturb [model_simulate $sources $params [file join [temporaryDirectory] disturb] \
        {zero_flip_read one_flip_read other_row_wrong rewritten_wrong}]
    dict values $disturb
} -result {5 11 0 0}

test model-bench-clean {the model testbench breaks no port rule} -body {
    dict get $synthetic violations
} -result 0
