# Word signal, output level and column fill of the margin benches

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench margin.tcl]

# Build the figures of one read: RREF and each column's RBL and DOUT
proc read_figures {name rref rbls douts} {
    set figures [dict create rref_$name $rref]
    for {set col 0} {$col < 16} {incr col} {
        dict set figures rbl_${name}_$col [lindex $rbls $col]
        dict set figures dout_${name}_$col [lindex $douts $col]
    }
    return $figures
}

# A word whose columns all sit at one level, with some columns changed
proc word_with {level changes} {
    set word [lrepeat 16 $level]
    foreach {col value} $changes { lset word $col $value }
    return $word
}

test margin-signal-one {a stored '1' takes RREF minus RBL, worst column 30 mV} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {3 0.97 12 0.95}] [word_with 1.2 {}]]
    format %.4f [word_signal $figures r 1]
} -result 0.0300

test margin-signal-one-swapped {the same columns in the other order give the same worst} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {3 0.95 12 0.97}] [word_with 1.2 {}]]
    format %.4f [word_signal $figures r 1]
} -result 0.0300

test margin-signal-zero {a stored '0' takes RBL minus RREF, worst column 20 mV} -body {
    set figures [read_figures r 1.0 [word_with 1.07 {0 1.02 15 1.05}] [word_with 0.0 {}]]
    format %.4f [word_signal $figures r 0]
} -result 0.0200

test margin-signal-zero-swapped {the same columns in the other order give the same worst} -body {
    set figures [read_figures r 1.0 [word_with 1.07 {0 1.05 15 1.02}] [word_with 0.0 {}]]
    format %.4f [word_signal $figures r 0]
} -result 0.0200

test margin-signal-negative {a '0' column below RREF gives a negative signal} -body {
    set figures [read_figures r 1.0 [word_with 1.07 {7 0.99}] [word_with 0.0 {}]]
    format %.4f [word_signal $figures r 0]
} -result -0.0100

test margin-signal-missing {a missing column fails} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {}] [word_with 1.2 {}]]
    dict unset figures rbl_r_9
    word_signal $figures r 1
} -returnCodes error -result {figure rbl_r_9 is missing}

test margin-signal-garbled {a garbled RREF fails} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {}] [word_with 1.2 {}]]
    dict set figures rref_r 1.0.2
    word_signal $figures r 1
} -returnCodes error -match glob -result {figure rref_r is not a number*}

test margin-dout-one {a stored '1' takes the lowest DOUT} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {}] [word_with 1.2 {2 0.9 9 1.1}]]
    word_dout $figures r 1
} -result 0.9

test margin-dout-one-swapped {the lowest DOUT in the other order} -body {
    set figures [read_figures r 1.0 [word_with 0.92 {}] [word_with 1.2 {2 1.1 9 0.9}]]
    word_dout $figures r 1
} -result 0.9

test margin-dout-zero {a stored '0' takes the highest DOUT} -body {
    set figures [read_figures r 1.0 [word_with 1.07 {}] [word_with 0.0 {4 0.3 11 0.1}]]
    word_dout $figures r 0
} -result 0.3

test margin-dout-zero-swapped {the highest DOUT in the other order} -body {
    set figures [read_figures r 1.0 [word_with 1.07 {}] [word_with 0.0 {4 0.1 11 0.3}]]
    word_dout $figures r 0
} -result 0.3

test margin-fill {every row the plan does not write is filled with ones} -body {
    set plan {{5 write 15 1 0 ""} {5 write 14 0 0 ""} {5 read 15 1 0 fast}}
    set lines [column_fill $plan]
    list [llength $lines] [regexp {sn_1[45]_} [join $lines]] \
        [llength [regexp -all -inline {v\(xmac\.xarr\.sn_3_[0-9]+\)=\{0\.73\*vdd\}} [join $lines]]]
} -result {14 0 16}


test margin-step-short {a run without holds caps the step at the macro runs' 50 ns} -body {
    step_control 1249.0 0
} -result {{.tran 50p 1249.0n 0 50.0n uic}}

test margin-step-long {a run with holds lets the step grow to 2 us} -body {
    step_control 201280.0 1
} -result {{.tran 50p 201280.0n 0 2u uic}}

test margin-step-fine {a run with holds run again takes trtol=1 and a 200 ns cap} -body {
    step_control 201280.0 1 1
} -result {{.option trtol=1} {.tran 50p 201280.0n 0 200n uic}}

test margin-step-fine-short {a run without holds has no finer control; it keeps the 50 ns cap} -body {
    step_control 1249.0 0 1
} -result {{.tran 50p 1249.0n 0 50.0n uic}}

test margin-timestep-failure {a log with the abort line is a timestep failure, one without is not} -body {
    set cases [file join $root tests cases]
    list [timestep_failure [file join $cases meas_timestep_stopped.log]] \
        [timestep_failure [file join $cases meas_timestep_clean.log]]
} -result {1 0}

test margin-timestep-failure-missing {a missing log fails} -body {
    timestep_failure /nonexistent/macro.log
} -returnCodes error -match glob -result {no run log*}

test margin-ramp {a supply ramp is 21 points from zero at its start to the level at its end} -body {
    set points [stimulus::ramp 1 2 {vpp}]
    list [llength $points] [lrange $points 0 1] [lrange $points end-1 end] [lrange $points 20 21]
} -result {42 {1n vpp*0} {2n vpp*1} {1.5n vpp*0.5}}

test margin-ramp-coarse {the margin benches' core ramp is 11 points and their wordline ramp one segment after 1 ns} -body {
    lassign [stimulus::supplies 1] core cores wordline
    list [regexp -all {\d+(\.\d+)?n } $core] [lindex [regexp -inline {pwl\(.*\)} $wordline] 0]
} -result {11 {pwl(0 0 1n {vpp*0} 2n {vpp*1})}}

test margin-ramp-fine {the other benches' core ramp is 21 points} -body {
    lassign [stimulus::supplies] core
    regexp -all {\d+(\.\d+)?n } $core
} -result 21

test margin-plan-end {the last edge of a plan is the sum of its holds after the idle, 20 us in} -body {
    plan_end {{5.0 write 15 1 0 ""} {20000.0 read 15 1 0 hold} {5.0 nop 0 0 0 ""}}
} -result 21210.0

test margin-capacitor-nodes {each storage node's capacitor inner node gets the same level} -body {
    stimulus::capacitor_nodes [list {.ic v(xmac.xarr.sn_3_12)={0.73*vdd} v(xmac.xarr.sn_4_0)=0.5} {.ic v(xmac.vbn)=0.4}]
} -result {{.ic v(xmac.xarr.sn_3_12)={0.73*vdd} v(xmac.xarr.xc_3_12.1)={0.73*vdd} v(xmac.xarr.sn_4_0)=0.5 v(xmac.xarr.xc_4_0.1)=0.5} {.ic v(xmac.vbn)=0.4}}

test margin-macro-name {the macro instance takes the cut's name, and mesogc by default} -body {
    list [lindex [stimulus::macro] 0 end] [lindex [stimulus::macro mesogc_margin] 0 end]
} -result {mesogc mesogc_margin}

# The ports of a top netlist, over its continued .subckt line
proc subckt_line {name} {
    set channel [open [file join $::root spice $name.spice] r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    regexp -line "^\\.subckt $name (.*)\$" $text -> ports
    return [regexp -all -inline {\S+} $ports]
}

test margin-cut-ports {the cut macro has the ports of mesogc in the same order} -body {
    expr {[subckt_line mesogc_margin] eq [subckt_line mesogc]}
} -result 1

test margin-cut-row {a plan on a row the cut does not drive fails before any run} -body {
    macro_run /nonexistent {{5.0 write 15 1 0 ""} {5.0 read 3 1 0 fast}} 1220.0
} -returnCodes error -result {row 3 has no driver in mesogc_margin.spice}

# VBN samples of one read: 0.300 V at the edge, rising 1 mV every 0.1 ns
proc vbn_samples {name} {
    set figures [dict create]
    for {set step 0} {$step < 80} {incr step} {
        dict set figures vbn_${name}_at$step [expr {0.300 + 0.001 * $step}]
    }
    return $figures
}

test margin-vbn-wave {VBN runs from 0.5 ns before the tails to 0.3 ns past SE, in ns after the tails} -body {
    set wave [vbn_wave [vbn_samples r] r 1.0 0.6]
    list [expr {[llength $wave] / 2}] [format %.3f [lindex $wave 0]] [format %.3f [lindex $wave 1]] \
        [format %.3f [lindex $wave end-1]] [format %.3f [lindex $wave end]]
} -result {15 -0.500 0.305 0.900 0.319}

test margin-vbn-wave-missing {a missing VBN sample fails} -body {
    vbn_wave [dict remove [vbn_samples r] vbn_r_at12] r 1.0 0.6
} -returnCodes error -match glob -result {*vbn_r_at12 is missing*}

test margin-vbn-wave-garbled {a garbled VBN sample fails} -body {
    vbn_wave [dict replace [vbn_samples r] vbn_r_at12 0.3x] r 1.0 0.6
} -returnCodes error -match glob -result {*not a number*}

test margin-average-wave {two reads average point by point, in either order} -body {
    set a {-0.5 0.30 -0.4 0.32 -0.3 0.34}
    set b {-0.5 0.40 -0.4 0.42}
    list [average_wave [list $a $b]] [average_wave [list $b $a]]
} -result {{-0.5 0.35 -0.4 0.37} {-0.5 0.35 -0.4 0.37}}

test margin-vbn-points {the replayed VBN starts at its first level and drops points at or before 0.05 ns} -body {
    vbn_points {-0.5 0.30 -0.2 0.31 0.0 0.32 0.5 0.33}
} -result {0 0.3 0.25e-9 0.32 0.75e-9 0.33}

test margin-vbn-points-line {a straight VBN keeps its two ends only} -body {
    vbn_points {-0.2 0.300 -0.1 0.3015 0.0 0.3025 0.1 0.3035 0.2 0.3045 0.3 0.3055}
} -result {0 0.3 0.55e-9 0.3055}

test margin-simplify-kink {a bend of 1 mV is kept and one of 0.05 mV is dropped} -body {
    list [simplify_wave {0 0.30 1 0.30 2 0.301 3 0.30 4 0.30} 1e-4] \
        [simplify_wave {0 0.30 1 0.30 2 0.30005 3 0.30 4 0.30} 1e-4]
} -result {{0 0.30 1 0.30 2 0.301 3 0.30 4 0.30} {0 0.30 4 0.30}}

test margin-simplify-worst {the larger of two bends is kept first, in either order} -body {
    list [simplify_wave {0 0 1 0.002 2 0 3 0.0005 4 0} 1e-3] \
        [simplify_wave {0 0 1 0.0005 2 0 3 0.002 4 0} 1e-3]
} -result {{0 0 1 0.002 2 0 4 0} {0 0 2 0 3 0.002 4 0}}

test margin-simplify-short {a wave of two points comes back as it is} -body {
    simplify_wave {0 0.3 1 0.4} 1e-4
} -result {0 0.3 1 0.4}

test margin-pulse-rtbl {a trip before the pulse ends counts as ended by RTBL, one after it does not} -body {
    list [pulse_figures {pulse_ns_r 0.6 trip_ns_r -0.2} r] [pulse_figures {pulse_ns_r 0.9 trip_ns_r 0.1} r]
} -result {{0.6 1} {0.9 0}}

test margin-pulse-missing {a read without its trip time fails} -body {
    pulse_figures {pulse_ns_r 0.6} r
} -returnCodes error -match glob -result {*trip_ns_r is missing*}
