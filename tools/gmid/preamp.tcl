#!/usr/bin/env tclsh
# Preamp input pair sizing

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

proc gmid::usage {} {
    puts stderr "usage: preamp.tcl ?-tables DIR? ?-fast AMPS? ?-lp AMPS? ?-gmid S/A? ?-margin S/A? ?-tracking {CORNER SCALE ...}?"
    exit 2
}

proc gmid::report {answer} {
    set options [dict get $answer options]
    set chosen [dict get $answer chosen]

    # List every length
    puts "gmid: preamp lengths (W rounded to [dict get $options -grid] um)"
    puts [format "  %-6s %-8s %-8s %-7s %-8s %s" l_um target_w w_um rule margin result]
    dict for {length result} [dict get $answer results] {
        if {![dict exists $result width]} {
            puts [format "  %-6s %s" $length [join [dict get $result reason] "; "]]
            continue
        }
        set target -
        if {[dict exists $result target]} {
            set target [format %.2f [dict get $result target]]
        }
        puts [format "  %-6s %-8s %-8.2f %-7s %-8.3f %s" $length $target \
            [dict get $result width] [dict get $result rule] \
            [dict get $result margin] [expr {[dict get $result pass] ? "pass" : "fail"}]]
    }

    # Show the chosen size at every corner
    set result [dict get $answer results $chosen]
    set width [dict get $result width]
    puts [format "gmid: chosen l=%su w=%.2fu (W*L %.2f um2), gm/ID in S/A" \
        $chosen $width [dict get $result area]]
    puts [format "  %-10s %6s %6s" corner fast lp]
    foreach corner [dict get $options -corners] {
        puts [format "  %-10s %6.2f %6.2f" $corner \
            [dict get $result fast $corner] [dict get $result lp $corner]]
    }
    foreach mode {fast lp} {
        lassign [dict get $result worst_$mode] corner margin
        puts [format "gmid: worst %s %s %.2f S/A, %.3f S/A inside the band" \
            $mode $corner [dict get $result $mode $corner] $margin]
    }
    puts [netlist_line $options $width $chosen]
}

# Read the arguments
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tables [file join $root build gmid]
set options {}
foreach {key value} $argv {
    switch -- $key {
        -tables {set tables $value}
        -fast - -lp - -gmid - -margin - -tracking {lappend options $key $value}
        default {gmid::usage}
    }
}
if {[llength $argv] % 2} {
    gmid::usage
}

# Size and report
if {[catch {gmid::preamp $tables {*}$options} answer]} {
    puts stderr $answer
    exit 1
}
gmid::report $answer
