#!/usr/bin/env tclsh
# Type out the measurement test logs

set here [file dirname [info script]]

proc checkerboard_log {name inverse flips drops extra} {
    set out [open [file join $::here $name] w]
    puts $out "Circuit: * checkerboard case"
    for {set row 0} {$row < 16} {incr row} {
        for {set col 0} {$col < 16} {incr col} {
            if {"$row,$col" in $drops} { continue }
            set bit [expr {($row + $col + $inverse) % 2}]
            if {"$row,$col" in $flips} { set bit [expr {1 - $bit}] }
            # Use 0.7 V for a one, just above half of 1.2 V
            set level [expr {$bit ? 0.7 : 0.05}]
            puts $out [format "bit_%d_%d              =  %.5e" $row $col $level]
        }
    }
    puts $out $extra
    close $out
}

# Write the checkerboard cases
checkerboard_log meas_checkerboard_clean.log 0 {} {} ""
checkerboard_log meas_checkerboard_three_wrong.log 0 {0,0 7,9 15,15} {} ""
checkerboard_log meas_checkerboard_five_missing.log 1 {} {1,1 2,2 3,3 4,4 5,5} "bit_6_6 = failed"
checkerboard_log meas_checkerboard_garbled.log 0 {} {} "bit_0_0 = 0.7x"
puts "meas_cases.tcl: wrote the checkerboard cases"
