#!/usr/bin/env tclsh
# Refresh controller bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools meas refresh.tcl]

set seeds {20261226 7}
set usage "usage: run.tcl ?-model FILE? ?-params FILE? ?FOLDER?"

# Read the options and the run folder
set model [file join $root model mesogc_model.sv]
set params [file join $root model fast_hot.params]
set folder ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -model - -params {
            incr index
            if {$index >= [llength $argv]} {
                puts stderr $usage
                exit 2
            }
            set [string range $argument 1 end] [file normalize [lindex $argv $index]]
        }
        default {
            if {$folder ne "" || [string match -* $argument]} {
                puts stderr $usage
                exit 2
            }
            set folder $argument
        }
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
}
if {$folder eq ""} {
    puts stderr "run.tcl: no run folder, SIGNOFF_DIR is not set and none was given"
    exit 2
}
file mkdir $folder
set folder [file normalize $folder]

# Check the sources and tools
set sources [list [file join $root benches refresh refresh_tb.sv] $model \
    [file join $root rtl refresh_controller.sv]]
foreach path [concat $sources [list $params]] {
    if {![file readable $path]} {
        puts stderr "run.tcl: missing $path"
        exit 1
    }
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "run.tcl: $tool is not installed"
        exit 1
    }
}

# Compile the testbench, the model and the controller
puts "refresh: compiling in $folder"
set image [file join $folder refresh_tb.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts stderr "run.tcl: iverilog failed\n$message"
    exit 1
}

# Run each seed and read its figures
set runs {}
foreach seed $seeds {
    set log [file join $folder refresh_$seed.log]
    puts "refresh: seed $seed, log $log"
    set start [clock milliseconds]

    # Keep the whole log and echo the testbench's progress as it runs
    set pipe [open |[list vvp -n $image +mesogc_params=$params +refresh_seed=$seed 2>@1] r]
    set channel [open $log w]
    set rules 0
    while {[gets $pipe line] >= 0} {
        puts $channel $line
        if {[string match "refresh_tb: *" $line]} {
            puts "  $line"
            flush stdout
        } elseif {[string match "mesogc_model: port rule:*" $line]} {
            incr rules
        }
    }
    close $channel
    set failed [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "refresh: seed %s ran in %.1f s, %d port-rule lines from the model" $seed $seconds $rules]
    if {$failed} {
        puts stderr "run.tcl: vvp failed for seed $seed: $message"
        exit 1
    }
    if {[catch {refresh_log_file $log} figures]} {
        puts stderr "run.tcl: seed $seed: $figures"
        exit 1
    }
    lappend runs $figures
}

# Print the worst over the seeds
set worst [refresh_worst $runs]
puts "failures = [dict get $worst failures]"
puts "refresh_interval_us = [dict get $worst refresh_interval_us]"
puts "unknown_outputs = [dict get $worst unknown_outputs]"
