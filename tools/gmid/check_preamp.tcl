#!/usr/bin/env tclsh
# Preamp size check against the netlist

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

# Widths and lengths agree when they round to the same 0.01 um
set tolerance 0.005

proc fail {message} {
    puts stderr "check-preamp: FAIL: $message"
    exit 1
}

# Convert a SPICE number with its scale suffix
proc spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne ""} {
        set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
        set first [string index $suffix 0]
        if {[dict exists $scales $first]} {
            set scale [dict get $scales $first]
        }
    }
    return [expr {$number * $scale}]
}

proc microns {text} {
    return [expr {[spice_value $text] * 1e6}]
}

# Read the arguments
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tables [file join $root build gmid]
set netlist [file join $root spice sense_amp.spice]
set options {}
set rest $argv
while {[llength $rest] > 0} {
    set rest [lassign $rest key]
    switch -- $key {
        -tables {set rest [lassign $rest tables]}
        -tracking - -margin {
            set rest [lassign $rest value]
            lappend options $key $value
        }
        default {set netlist $key}
    }
}
puts "check-preamp: reading $netlist"
if {![file isfile $netlist]} {
    fail "netlist $netlist does not exist"
}
set channel [open $netlist r]
set text [read $channel]
close $channel

# Join continuation lines
set cards {}
foreach line [split $text \n] {
    if {[string index $line 0] eq "+" && [llength $cards] > 0} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}

# Find the sizing line
set form {^\*\s*gmid preamp:\s*id_fast=(\S+)\s+id_lp=(\S+)\s+gmid_fast=(\S+)\s+->\s+w=(\S+)\s+l=(\S+)\s*$}
set found [lsearch -all -inline -regexp $cards {^\*\s*gmid preamp:}]
if {[llength $found] == 0} {
    fail "no '* gmid preamp:' line in $netlist"
}
if {[llength $found] > 1} {
    fail "[llength $found] '* gmid preamp:' lines in $netlist, one is expected"
}
set line [string trim [lindex $found 0]]
if {![regexp $form $line -> fast lp target width length]} {
    fail "malformed line '$line', expected '* gmid preamp: id_fast=<I>u id_lp=<I>u gmid_fast=<G> -> w=<W>u l=<L>u'"
}
if {[catch {
    set fast [spice_value $fast]
    set lp [spice_value $lp]
    set target [spice_value $target]
    set width [microns $width]
    set length [microns $length]
} message]} {
    fail "$message in '$line'"
}
puts "check-preamp: $line"

# Rerun the sizing for the line's targets
if {[catch {gmid::preamp $tables -fast $fast -lp $lp -gmid $target {*}$options} answer]} {
    fail $answer
}
set chosen [dict get $answer chosen]
set sized [dict get $answer results $chosen width]
puts [format "check-preamp: program gives w=%.2fu l=%su" $sized $chosen]
set errors {}
if {abs($sized - $width) > $tolerance || abs($chosen - $length) > $tolerance} {
    lappend errors [format "line has w=%gu l=%gu, the program gives w=%.2fu l=%su" \
        $width $length $sized $chosen]
}

# Compare both input devices with the line
foreach name {XMINP XMINN} {
    set devices [lsearch -all -inline -regexp -nocase $cards "^\\s*$name\\s"]
    if {[llength $devices] != 1} {
        lappend errors "[llength $devices] instances named $name, one is expected"
        continue
    }
    set card [lindex $devices 0]
    foreach parameter {w l} expected [list $width $length] {
        if {![regexp -nocase "\\s$parameter\\s*=\\s*(\\S+)" $card -> value]} {
            lappend errors "$name has no $parameter="
            continue
        }
        if {[catch {microns $value} actual]} {
            lappend errors "$name $parameter=$value: $actual"
            continue
        }
        if {abs($actual - $expected) > $tolerance} {
            lappend errors [format "%s has %s=%gu, the line has %gu" $name $parameter $actual $expected]
        }
    }
    puts "check-preamp: [string trim $card]"
}

if {[llength $errors] > 0} {
    fail [join $errors "; "]
}
puts "check-preamp: pass"
