#!/usr/bin/env tclsh
# Type out the waveforms of the fit tests

set here [file dirname [file normalize [info script]]]

# Piecewise-linear value of a list of time value pairs, flat outside it
proc pwl {points at} {
    set previous_time ""
    foreach {time value} $points {
        if {$at <= $time} {
            if {$previous_time eq ""} { return $value }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $previous_value
}

# Write columns as wrdata does with wr_singlescale and wr_vecnames
proc wrdata {name names rows} {
    set out [open [file join $::here $name] w]
    puts $out [join [lmap vector $names { format %-23s $vector }] " "]
    foreach row $rows {
        puts $out [join [lmap value $row { format " %.8e" $value }] ""]
    }
    close $out
    puts "fit_cases.tcl: wrote $name"
}

# Drop one column by name
proc without {names rows drop} {
    set index [lsearch -exact $names $drop]
    list [lreplace $names $index $index] [lmap row $rows { lreplace $row $index $index }]
}

# Read path from 105 to 130 ns: CLK rises every 5 ns, the row 15 wordline
# falls 1.0 ns after the edges at 110 and 120 ns and rises 1.0 ns later.
# SE fires 0.5 ns after the fast fall and 2.0 ns after the low-power fall.
# RBL0 falls at 0.2 V/ns and RREF at 0.1 V/ns from the fast fall, RBL0 to
# 1.0 V, and its precharge restores it with a 10 fC triangle of current.
set clock {}
for {set edge 95.0} {$edge < 150.0} {set edge [expr {$edge + 5.0}]} {
    lappend clock [expr {$edge - 0.05}] 0 [expr {$edge + 0.05}] 1.2 \
        [expr {$edge + 2.45}] 1.2 [expr {$edge + 2.55}] 0
}
set path_waves [list \
    v(clk) $clock \
    v(xmac.rwlb15) {110.95 1.2 111.05 0 111.95 0 112.05 1.2 120.95 1.2 121.05 0 121.95 0 122.05 1.2} \
    v(xmac.rwlb14) {115.95 1.2 116.05 0 116.95 0 117.05 1.2} \
    v(xmac.se) {111.45 0 111.55 1.2 113.0 1.2 113.1 0 122.95 0 123.05 1.2 124.0 1.2 124.1 0} \
    v(xmac.rbl0) {111.0 1.2 112.0 1.0 113.0 1.2 121.0 1.2 122.0 1.0 123.0 1.2} \
    v(xmac.rref) {111.0 1.2 113.0 1.0 114.0 1.2 121.0 1.2 123.0 1.0 124.0 1.2} \
    v(xmac.xarr.sn_15_0) {100.0 1.10 120.0 0.90} \
    v(xmac.xarr.sn_14_0) {100.0 0.0 120.0 0.2} \
    i(vdds_rbl0) {112.0 0 112.5 -20e-6 113.0 0 122.0 0 122.5 -20e-6 123.0 0}]

# Same path with the pulse ending at 112.0 ns before SE at 112.5 ns
set late_se [dict replace $path_waves v(xmac.se) \
    {112.45 0 112.55 1.2 113.0 1.2 113.1 0 122.95 0 123.05 1.2 124.0 1.2 124.1 0}]

proc path_file {name waves} {
    set rows {}
    for {set step 0} {$step <= 500} {incr step} {
        set ns [expr {105.0 + 0.05 * $step}]
        set row [list [expr {$ns * 1e-9}]]
        dict for {vector points} $waves { lappend row [pwl $points $ns] }
        lappend rows $row
    }
    set names [concat time [dict keys $waves]]
    wrdata $name $names $rows
    return [list $names $rows]
}

lassign [path_file fit_path.dat $path_waves] names rows
path_file fit_path_late_se.dat $late_se
wrdata fit_path_no_restore.dat {*}[without $names $rows i(vdds_rbl0)]

# Storage capacitance: VSNC carries 0.45 fC in its 0.1 V step from 5 to
# 6 ns, with pulses before and after the window to catch a wrong one.
set rows {}
foreach ns {0 2.0 2.5 3.0 5.0 5.1 5.9 6.0 9.0 9.5 10.0} \
        current {0 0 -1e-6 0 0 -0.5e-6 -0.5e-6 0 0 -1e-6 0} {
    lappend rows [list [expr {$ns * 1e-9}] $current]
}
wrdata fit_capacitance.dat {time i(vsnc)} $rows
wrdata fit_capacitance_empty.dat {time i(vsnc)} [lmap row $rows { list [lindex $row 0] 0 }]

# Storage cell curves from 0 to 1.2 V: read current 20 uA per volt, and
# leakage of 2 pA at 27 C for a '0' and 5 pA for a '1', with slopes of 0.05
# and 0.03 per degree. Each leakage is 100 times larger beyond 0.5 V on the
# far side of its swing, so a wrong swing shows. The read source's current
# comes out negative where the cell sinks from it, and each leakage is
# positive in the direction that moves its node towards the fail level.
file mkdir [file join $here fit_cells]
set levels {}
for {set step 0} {$step <= 120} {incr step} { lappend levels [expr {0.01 * $step}] }
wrdata [file join fit_cells read.dat] {v-sweep i(vrblr)} \
    [lmap level $levels { list $level [expr {-20e-6 * $level}] }]
foreach temperature {0 27 45 65 85} {
    set zero [expr {2e-12 * exp(0.05 * ($temperature - 27))}]
    set one [expr {5e-12 * exp(0.03 * ($temperature - 27))}]
    wrdata [file join fit_cells zero_$temperature.dat] {v-sweep zero_leakage} \
        [lmap level $levels { list $level [expr {$zero * [pwl {0.5 1 0.51 100} $level]}] }]
    wrdata [file join fit_cells one_$temperature.dat] {v-sweep one_leakage} \
        [lmap level $levels { list $level [expr {$one * [pwl {0.49 100 0.5 1} $level]}] }]
}

# A '0' sweep as the storage source's current, the vector before the port sums
wrdata fit_cells_source_current.dat {v-sweep i(vsn0)} \
    [lmap level $levels { list $level 2e-12 }]

# Cell holds sampled every 10 us to 4 ms. In the first, a '1' falls from
# 1.0 V at 1 mV/us through 0.85 V at 150 us and a '0' rises from -0.05 V at
# 0.25 mV/us through 0.6 V at 2,600 us. In the second, the '0' rises at
# 2 mV/us through 0.6 V at 325 us and the '1' falls at 0.1 mV/us through
# 0.85 V at 1,500 us. In the third, the '1' levels out at 0.9 V, held by
# tunnelling, and the '0' passes 0.6 V at 2,600 us.
proc hold_rows {one zero} {
    set rows {}
    for {set step 0} {$step <= 400} {incr step} {
        set us [expr {10.0 * $step}]
        lappend rows [list [expr {$us * 1e-6}] [pwl $one $us] [pwl $zero $us]]
    }
    return $rows
}
set hold_names {time v(sn_one) v(sn_zero)}
set rows [hold_rows {0 1.0 1000 0.0} {0 -0.05 4000 0.95}]
wrdata hold_one_first.dat $hold_names $rows
wrdata hold_zero_first.dat $hold_names [hold_rows {0 1.0 4000 0.6} {0 -0.05 500 0.95}]
wrdata hold_one_held.dat $hold_names [hold_rows {0 1.0 100 0.9} {0 -0.05 4000 0.95}]
wrdata hold_both_held.dat $hold_names [hold_rows {0 1.0 100 0.9} {0 -0.05 100 0.3}]
wrdata hold_no_zero.dat {*}[without $hold_names $rows v(sn_zero)]

# The first hold with its time at 100 us garbled
set out [open [file join $here hold_garbled.dat] w]
puts $out [join [lmap vector $hold_names { format %-23s $vector }] " "]
foreach row $rows index [lsearch -all $rows *] {
    set line [join [lmap value $row { format " %.8e" $value }] ""]
    if {$index == 10} { set line [string map {e-04 e-O4} $line] }
    puts $out $line
}
close $out
puts "fit_cases.tcl: wrote hold_garbled.dat"
