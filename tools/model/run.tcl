#!/usr/bin/env tclsh
# Model testbench figures for one parameter file

source [file join [file dirname [info script]] icarus.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/model/run.tcl PARAMS_FILE DIR \[-temp C\] \[-vcd FILE\]"
    exit 2
}
if {[catch {model_run {*}$argv} figures]} {
    puts stderr $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = $value"
}
