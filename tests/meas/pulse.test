# Read pulse and VBN at SE

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench stimulus.tcl]
source [file join $root tools bench run.tcl]
source [file join $root tools meas readlog.tcl]

# Write PWL points from a level and its changes {time level ...} in ns
# Each change is a 100 ps ramp centred on its time, so a line crosses 50% at
# exactly that time.
proc ramps {initial changes} {
    set points "0 $initial"
    set level $initial
    foreach {time next} $changes {
        append points [format " %.3fn %s %.3fn %s" [expr {$time - 0.05}] $level [expr {$time + 0.05}] $next]
        set level $next
    }
    return $points
}

# Run the measures on driven nodes of xmac and return the figures
# The run lets a measure fail, as the macro benches do, so a figure built on
# it reads "failed" and only the figure lookup raises the error.
proc probe {case nodes measures stop} {
    set lines [list "* $case" ".param vdd=1.2" ".subckt probe ref"]
    dict for {node changes} $nodes {
        lappend lines "V$node $node ref pwl([ramps [lindex $changes 0] [lrange $changes 1 end]])"
    }
    lappend lines ".ends" "xmac 0 probe" {*}$measures ".tran 10p ${stop}n" ".end"
    set deck [file join [temporaryDirectory] $case.sp]
    write_deck $deck $lines
    puts "  running ngspice on [file tail $deck]"
    return [ngspice $deck 1]
}

# Drive RWLB of rows 14 and 15 and SE for reads {name row start back se}, 5 ns each
# RWLB falls 0.5 ns into the read and is back at 'back' ns, and SE rises at
# 'se' ns and falls at 4.5 ns. An empty time leaves the line where it was,
# and any other row has no line at all.
proc pulse_nodes {reads} {
    set nodes [dict create rwlb14 1.2 rwlb15 1.2 se 0]
    foreach {name row start back se} $reads {
        if {[dict exists $nodes rwlb$row]} {
            dict lappend nodes rwlb$row [expr {$start + 0.5}] 0
            if {$back ne ""} { dict lappend nodes rwlb$row [expr {$start + $back}] 1.2 }
        }
        if {$se ne ""} { dict lappend nodes se [expr {$start + $se}] 1.2 [expr {$start + 4.5}] 0 }
    }
    return $nodes
}

# Give the read bench's windows of the same reads
proc pulse_windows {reads} {
    set windows {}
    foreach {name row start back se} $reads { lappend windows $name $row $start [expr {$start + 5}] }
    return $windows
}

# Measure the worst read pulse past SE, in ns
proc pulse_of {case reads} {
    set figures [probe $case [pulse_nodes $reads] [stimulus::pulse_past_se [pulse_windows $reads]] 25]
    return [format %.2f [figure $figures pulse_past_se_ns]]
}

test pulse-worst {RWLB back 0.2 ns after SE in one read and 0.4 ns before it in the next gives +0.2 ns} -body {
    pulse_of pulse_worst {r1 15 10 3.0 2.8 r2 14 15 2.0 2.4}
} -result 0.20

test pulse-worst-swapped {the same reads in the other order give +0.2 ns} -body {
    pulse_of pulse_worst_swapped {r1 15 10 2.0 2.4 r2 14 15 3.0 2.8}
} -result 0.20

test pulse-early {pulses that end 0.3 and 0.6 ns before SE give -0.3 ns} -body {
    pulse_of pulse_early {r1 15 10 2.5 2.8 r2 14 15 2.2 2.8}
} -result -0.30

test pulse-no-se {a read whose SE never rises in its window fails} -body {
    pulse_of pulse_no_se {r1 15 10 3.0 2.8 r2 14 15 2.0 {}}
} -returnCodes error -match glob -result {*pulse_past_se_ns failed in the run*}

test pulse-no-end {a pulse that does not end in its window fails} -body {
    pulse_of pulse_no_end {r1 15 10 3.0 2.8 r2 14 15 {} 2.4}
} -returnCodes error -match glob -result {*pulse_past_se_ns failed in the run*}

test pulse-garbled {a read of a row whose RWLB the deck lacks fails} -body {
    pulse_of pulse_garbled {r1 15 10 3.0 2.8 r2 13 15 2.0 2.4}
} -returnCodes error -match glob -result {*pulse_past_se_ns failed in the run*}

# Drive VBN and SE for reads {name start level} after the idle, 5 ns each
# VBN sits at 0.400 V and takes the read's level from 1 to 3 ns into it, and
# SE rises at 1.5 ns. An empty level leaves SE low through the read.
proc vbn_nodes {reads} {
    set nodes [dict create vbn 0.4 se 0]
    foreach {name start level} $reads {
        if {$level eq ""} { continue }
        dict lappend nodes vbn [expr {$start + 1.0}] $level [expr {$start + 3.0}] 0.4
        dict lappend nodes se [expr {$start + 1.5}] 1.2 [expr {$start + 4.5}] 0
    }
    return $nodes
}

# Measure the largest step of VBN at SE over the reads, in mV
proc vbn_of {case reads {names {}}} {
    set measures [lsearch -inline -all -glob [stimulus::idle_measures 0 0] "* vbn_idle_end *"]
    foreach {name start level} $reads {
        lappend measures [stimulus::vbn_at_se $name $start [expr {$start + 5}]]
    }
    if {$names eq ""} { set names [lmap {name start level} $reads { string cat vbn_$name }] }
    lappend measures [stimulus::vbn_step $names]
    set stop [expr {$stimulus::idle_end + 20}]
    return [format %.1f [figure [probe $case [vbn_nodes $reads] $measures $stop] vbn_se_mv]]
}

# Place two reads after the idle
set first [expr {$stimulus::idle_end + 5}]
set second [expr {$stimulus::idle_end + 10}]

test vbn-worst {VBN at 0.405 and 0.392 V against 0.400 V at the idle's end gives 8.0 mV} -body {
    vbn_of vbn_worst [list r1 $first 0.405 r2 $second 0.392]
} -result 8.0

test vbn-worst-swapped {the same reads in the other order give 8.0 mV} -body {
    vbn_of vbn_worst_swapped [list r1 $first 0.392 r2 $second 0.405]
} -result 8.0

test vbn-below {steps below the idle level count by their size, 0.396 and 0.391 V give 9.0 mV} -body {
    vbn_of vbn_below [list r1 $first 0.396 r2 $second 0.391]
} -result 9.0

test vbn-above {a step above the idle level alone gives 3.0 mV} -body {
    vbn_of vbn_above [list r1 $first 0.403 r2 $second 0.400]
} -result 3.0

test vbn-no-se {a read whose SE never rises in its window fails} -body {
    vbn_of vbn_no_se [list r1 $first 0.405 r2 $second {}]
} -returnCodes error -match glob -result {*vbn_se_mv failed in the run*}

test vbn-garbled {a step of a measure the deck lacks fails} -body {
    vbn_of vbn_garbled [list r1 $first 0.405 r2 $second 0.392] {vbn_r1 vbn_r3}
} -returnCodes error -match glob -result {*vbn_se_mv failed in the run*}
