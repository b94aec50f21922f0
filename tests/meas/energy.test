# Read energy and sense share

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench stimulus.tcl]
source [file join $root tools bench run.tcl]
source [file join $root tools meas readlog.tcl]

# Draw charge from the three supplies and return the figures of the measures
# Each draw is {supply start_ns pc}: a 1 mA pulse of pc ns from that supply,
# with 10 ps edges, so it takes pc picocoulombs.
proc supplies_probe {case draws measures stop} {
    set lines [list "* $case" ".param vdd=1.2 vpp=3.3" \
        "VDD vdd 0 {vdd}" "VDDS vdds 0 {vdd}" "VPP vpp 0 {vpp}"]
    set index 0
    foreach {supply start pc} $draws {
        set end [expr {$start + $pc}]
        lappend lines [format "I%d %s 0 pwl(0 0 %.3fn 0 %.3fn 1m %.3fn 1m %.3fn 0)" \
            [incr index] $supply [expr {$start - 0.005}] [expr {$start + 0.005}] \
            [expr {$end - 0.005}] [expr {$end + 0.005}]]
    }
    lappend lines {*}$measures ".tran 10p ${stop}n" ".end"
    set deck [file join [temporaryDirectory] $case.sp]
    write_deck $deck $lines
    puts "  running ngspice on [file tail $deck]"
    return [ngspice $deck 1]
}

# Measure reads r1 (0 to 5 ns) and r2 (5 to 10 ns) and give the worst energy in pJ
proc energy_of {case draws} {
    set measures [concat [stimulus::read_charge r1 0 5] [stimulus::read_charge r2 5 10] \
        [list [stimulus::worst_energy energy_fast_pj {r1 r2}]]]
    set figures [supplies_probe $case $draws $measures 12]
    return [format %.2f [figure $figures energy_fast_pj]]
}

test energy-worst {1 pC in r1 and 2 pC in r2 from VDD give 2.40 pJ} -body {
    energy_of energy_worst {vdd 1 1.0 vdd 6 2.0}
} -result 2.40

test energy-worst-swapped {2 pC in r1 and 1 pC in r2 give the same 2.40 pJ} -body {
    energy_of energy_worst_swapped {vdd 1 2.0 vdd 6 1.0}
} -result 2.40

test energy-supplies {1 pC of VDD, 0.5 pC of VDDS and 0.1 pC of VPP give 2.13 pJ} -body {
    energy_of energy_supplies {vdd 1 1.0 vdds 2 0.5 vpp 3 0.1}
} -result 2.13

test energy-window {charge drawn after r2's window counts in neither read} -body {
    energy_of energy_window {vdd 1 1.0 vdd 10.5 1.5}
} -result 1.20

test energy-past-run {a read window past the end of the run fails} -body {
    set measures [concat [stimulus::read_charge r1 0 5] [stimulus::read_charge r2 20 25] \
        [list [stimulus::worst_energy energy_fast_pj {r1 r2}]]]
    figure [supplies_probe energy_past_run {vdd 1 1.0} $measures 12] energy_fast_pj
} -returnCodes error -match glob -result {*energy_fast_pj failed in the run*}

test energy-no-reads {a worst energy over no reads fails} -body {
    stimulus::worst_energy energy_fast_pj {}
} -returnCodes error -result {no read to take the energy of}

# Give the sense share of r3 over r1 and of r4 over r2 in %
# r1 and r2 are fast reads of 5 ns, r3 and r4 low-power reads of 15 ns.
proc share_of {case draws} {
    set measures [concat [stimulus::read_charge r1 0 5] [stimulus::read_charge r2 5 10] \
        [stimulus::read_charge r3 10 25] [stimulus::read_charge r4 25 40] \
        [list [stimulus::sense_share lp_current_pct {r3 15 r1 5 r4 15 r2 5}]]]
    set figures [supplies_probe $case $draws $measures 42]
    return [format %.1f [figure $figures lp_current_pct]]
}

test share-worst {0.9 pC over 1 pC and 0.45 pC over 1 pC from VDDS give 30.0%} -body {
    share_of share_worst {vdds 1 1.0 vdds 6 1.0 vdds 11 0.9 vdds 26 0.45}
} -result 30.0

test share-worst-swapped {the larger share in the second pair gives 30.0% too} -body {
    share_of share_worst_swapped {vdds 1 1.0 vdds 6 1.0 vdds 11 0.45 vdds 26 0.9}
} -result 30.0

test share-sense-only {VDD charge moves no share} -body {
    share_of share_sense_only {vdds 1 1.0 vdds 6 2.0 vdds 11 0.6 vdds 26 0.6 vdd 12 2.0}
} -result 20.0

test share-odd-pairs {a pair without its fast read fails} -body {
    stimulus::sense_share lp_current_pct {r3 15 r1 5 r4 15}
} -returnCodes error -match glob -result {sense share needs pairs*}
