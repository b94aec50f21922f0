#!/usr/bin/env tclsh
# Type out the read-disturb testbench

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools bench stimulus.tcl]

set period 5.0
set read_row 15
set quiet_row 13
set reads 40

# Alternate ones and zeros along the word, so each row holds both values
set word {}
for {set col 0} {$col < 16} {incr col} { lappend word [expr {$col % 2 ? "0" : "vdd"}] }

# Write both rows, then read one of them on every cycle
set time [expr {$stimulus::idle_end + $period}]
set ops [list [list $time write $read_row $word 0]]
set time [expr {$time + $period}]
lappend ops [list $time write $quiet_row {} 0]
set first [expr {$time + $period}]
for {set read 0} {$read < $reads} {incr read} {
    set time [expr {$time + $period}]
    lappend ops [list $time read $read_row {} 0]
}
set last [expr {$time + $period}]
set stop [expr {$last + 0.5}]

set out [open [file join $here read_disturb.sp] w]
puts $out [join [stimulus::deck_head "mesogc read disturb" \
    benches/read_disturb.tcl $ops [list $read_row $quiet_row]] \n]

puts $out "\n* settled start: VBN flat over the end of the idle, background ones in place"
puts $out [join [stimulus::idle_measures 0 $first] \n]

# The quiet row holds the same word unread, so its drift is the leakage alone
puts $out "\n* drift of a stored one (column 0) and zero (column 1) over the reads, less the quiet row's"
foreach {name col} {one 0 zero 1} {
    foreach row [list $read_row $quiet_row] tag {read quiet} {
        puts $out ".meas tran ${tag}_${name}_start find v(xmac.xarr.sn_${row}_$col) at=${first}n"
        puts $out ".meas tran ${tag}_${name}_end find v(xmac.xarr.sn_${row}_$col) at=${last}n"
    }
    puts $out ".meas tran disturb_${name}_uv param='1e6*((read_${name}_end-read_${name}_start)-(quiet_${name}_end-quiet_${name}_start))/$reads'"
    puts $out ".meas tran leak_${name}_uv param='1e6*(quiet_${name}_end-quiet_${name}_start)/$reads'"
}

puts $out "\n* the last read's data, ones in even columns"
puts $out ".meas tran last_even find v(dout0) at=[expr {$last - 0.2}]n"
puts $out ".meas tran last_odd find v(dout1) at=[expr {$last - 0.2}]n"

puts $out "\n* The step may grow to $stimulus::tmax ns in the idle."
puts $out ".tran 50p ${stop}n 0 ${stimulus::tmax}n uic"
puts $out ".end"
close $out
puts "read_disturb.tcl: wrote benches/read_disturb.sp"
