#!/usr/bin/env tclsh
# Checkerboard error count

source [file join [file dirname [info script]] readlog.tcl]
source [file join [file dirname [info script]] settled.tcl]

# Count the bits that read back wrong; a bit never compared counts as an error
proc checkerboard_errors {figures rows cols inverse vdd} {
    # The sign-off passes parameters as reals (0.0, 1.0)
    if {![string is double -strict $inverse] || ($inverse != 0 && $inverse != 1)} {
        error "inverse must be 0 or 1, not $inverse"
    }
    set inverse [expr {int($inverse)}]
    set errors 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set expected [expr {($row + $col + $inverse) % 2}]
            if {![dict exists $figures bit_${row}_${col}] ||
                [dict get $figures bit_${row}_${col}] eq "failed"} {
                incr errors
                continue
            }
            set level [figure $figures bit_${row}_${col}]
            set read [expr {$level > $vdd / 2.0}]
            if {$read != $expected} {
                incr errors
            }
        }
    }
    return $errors
}

if {[info exists argv0] && [file tail $argv0] eq "errors.tcl"} {
    if {[catch {
        set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set log [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $dir run.log]}]
        foreach name {SIGNOFF_INVERSE SIGNOFF_VDD} {
            if {![info exists env($name)]} { error "$name is not set" }
        }
        settled_check $log $env(SIGNOFF_VDD)
        set figures [readlog $log]
        set count [checkerboard_errors $figures 16 16 $env(SIGNOFF_INVERSE) $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "errors.tcl: $message"
        exit 1
    }
    puts "errors = $count"
}
