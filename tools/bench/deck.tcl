#!/usr/bin/env tclsh
# Macro deck on the netlist of the run

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench run.tcl]
source [file join $root tools bench netlist.tcl]
source [file join $root tools meas readlog.tcl]
source [file join $root tools meas settled.tcl]
source [file join $root tools meas errors.tcl]

# Write the run's deck: the sign-off's header and cells, the top netlist, and
# the bench with its capacitor nodes named as the cells have them and the
# bench's parameters from the environment
proc run_deck {deck dir params} {
    set channel [open $deck r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set map [capacitor_map $::env(SIGNOFF_NETLIST)]
    set out [header [string range [lindex $lines 0] 2 end]]
    lappend out ".include [file join $::root spice mesogc.spice]"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+\S*mesogc\.spice} $line]} { continue }
        regsub {^\.include\s+\.\./spice/} $line ".include [file join $::root spice]/" line
        if {[regexp -nocase {^\.end\s*$} $line]} { continue }
        lappend out [rename_capacitor_nodes $line $map]
    }
    foreach name $params {
        set variable SIGNOFF_[string toupper $name]
        if {![info exists ::env($variable)]} {
            error "$variable is not set"
        }
        lappend out ".param $name=$::env($variable)"
    }
    lappend out .end
    set path [file join $dir run.sp]
    write_deck $path $out
    return $path
}

proc main {argv} {
    set deck [file join $::root [lindex $argv 0]]
    set params {}
    set post ""
    foreach {option value} [lrange $argv 1 end] {
        switch -- $option {
            -params { set params [split $value ,] }
            -post { set post $value }
            default { error "unknown option $option" }
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set figures [ngspice [run_deck $deck $dir $params] 1]
    set drift [settled_check [file join $dir run.log] $vdd]
    puts stderr "deck.tcl: VBN moved by $drift mV over the end of the idle"
    dict for {name value} $figures {
        if {[string is double -strict $value]} { puts "$name = $value" }
    }
    switch -- $post {
        "" {}
        checkerboard {
            set inverse $::env(SIGNOFF_INVERSE)
            puts "errors = [checkerboard_errors $figures 16 16 $inverse $vdd]"
        }
        default { error "unknown post step $post" }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "deck.tcl: $message"
    exit 1
}
