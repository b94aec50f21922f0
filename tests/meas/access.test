# Access of the read decks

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

# Drive RWLB of rows 14 and 15 inside xmac and DOUT0 and DOUT15 for reads
# {name row data start first last lp}: RWLB falls 1 ns into the read and is
# back 0.8 ns later, and each DOUT goes to the data at its time after RWLB
proc access_nodes {reads} {
    set nodes [dict create rwlb14 1.2 rwlb15 1.2 dout0 0 dout15 0]
    foreach {name row data start first last lp} $reads {
        set fall [expr {$start + 1.0}]
        dict lappend nodes rwlb$row $fall 0 [expr {$fall + 0.8}] 1.2
        set level [expr {$data ? 1.2 : 0}]
        dict lappend nodes dout0 [expr {$fall + $first}] $level
        dict lappend nodes dout15 [expr {$fall + $last}] $level
    }
    return $nodes
}

# Give the read bench's reads of the same edges, 5 ns fast and 15 ns low power
proc access_windows {reads} {
    set windows {}
    foreach {name row data start first last lp} $reads {
        lappend windows $name $row $data $start [expr {$start + ($lp ? 15 : 5)}] $lp
    }
    return $windows
}

# Run the access measures on the driven lines and give both modes' worst read in ns
# The run lets a measure fail, as the macro benches do, so a figure built on
# it reads "failed" and only the figure lookup raises the error.
proc access_of {case reads {measured {}}} {
    if {$measured eq ""} { set measured [access_windows $reads] }
    set nodes [access_nodes $reads]
    set lines [list "* $case" ".param vdd=1.2" ".subckt probe ref"]
    foreach row {14 15} {
        lappend lines "Vrwlb$row rwlb$row ref pwl([ramps [lindex [dict get $nodes rwlb$row] 0] [lrange [dict get $nodes rwlb$row] 1 end]])"
    }
    lappend lines ".ends" "xmac 0 probe"
    foreach line {dout0 dout15} {
        lappend lines "V$line $line 0 pwl([ramps [lindex [dict get $nodes $line] 0] [lrange [dict get $nodes $line] 1 end]])"
    }
    lappend lines {*}[stimulus::access_measures $measured] ".tran 10p 50n" ".end"
    set deck [file join [temporaryDirectory] $case.sp]
    write_deck $deck $lines
    puts "  running ngspice on [file tail $deck]"
    set figures [ngspice $deck 1]
    return [format "%.2f %.2f" [figure $figures access_fast_ns] [figure $figures access_lp_ns]]
}

# Fast reads of ones and zeros, then low-power reads of ones and zeros
proc reads {r1 r2 r3 r4} {
    list r1 15 1 0 {*}$r1 0 r2 14 0 5 {*}$r2 0 r3 15 1 10 {*}$r3 1 r4 14 0 25 {*}$r4 1
}

test access-worst {fast reads of 0.9 and 1.1 ns and low-power reads of 2.5 and 2.2 ns give 1.10 and 2.50 ns} -body {
    access_of access_worst [reads {0.8 0.9} {1.1 1.0} {2.5 2.4} {2.2 2.2}]
} -result {1.10 2.50}

test access-swapped {the same reads with the slower ones first and last give the same} -body {
    access_of access_swapped [reads {1.1 1.0} {0.8 0.9} {2.2 2.2} {2.5 2.4}]
} -result {1.10 2.50}

test access-later-end {DOUT15 later than DOUT0 sets the read, 1.3 ns} -body {
    lindex [access_of access_later_end [reads {0.8 1.3} {1.0 1.0} {2.5 2.4} {2.2 2.2}]] 0
} -result 1.30

test access-wrong-edge {a read of ones whose DOUT falls fails} -body {
    set reads [reads {0.8 0.9} {1.1 1.0} {2.5 2.4} {2.2 2.2}]
    set measured [access_windows $reads]
    lset measured 2 0
    lset measured 8 1
    access_of access_wrong_edge $reads $measured
} -returnCodes error -match glob -result {*access_fast_ns failed in the run*}

test access-no-low-power {reads without a low-power one fail} -body {
    stimulus::access_measures [lrange [access_windows [reads {0.8 0.9} {1.1 1.0} {2.5 2.4} {2.2 2.2}]] 0 11]
} -returnCodes error -result {no lp read to measure the access of}

