#!/usr/bin/env tclsh
# Bias start-up settling time

# Read time, supply and current columns from an ngspice wrdata file
# wrdata writes a time column before every vector, so the supply is column 2
# and the current column 4.
proc read_waves {path} {
    if {![file readable $path]} {
        error "no waveform file at $path"
    }
    set channel [open $path r]
    set samples {}
    set previous -1e99
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            close $channel
            error "short line in $path: $line"
        }
        lassign $fields time supply - current
        foreach value [list $time $supply $current] {
            if {![string is double -strict $value]} {
                close $channel
                error "not a number in $path: $value"
            }
        }
        if {$time < $previous} {
            close $channel
            error "time runs backwards in $path at $time"
        }
        set previous $time
        lappend samples [list $time $supply [expr {abs($current)}]]
    }
    close $channel
    if {[llength $samples] < 10} {
        error "too few samples in $path"
    }
    return $samples
}

# From the supply at 90% of its final value to the current within 5% of its own
# A current that ends near zero has not started, so it gives no time at all.
proc settle_ns {samples minimum} {
    set final_supply [lindex $samples end 1]
    set final_current [lindex $samples end 2]
    if {$final_current < $minimum} {
        return ""
    }
    set t90 ""
    foreach sample $samples {
        lassign $sample time supply current
        if {$t90 eq "" && $supply >= 0.9 * $final_supply} {
            set t90 $time
        }
    }
    # Find the last sample outside 5%, then interpolate to where it comes in
    set limit [expr {0.05 * $final_current}]
    set settled $t90
    set outside 0
    foreach sample $samples {
        lassign $sample time supply current
        if {$time < $t90} { continue }
        set error [expr {abs($current - $final_current)}]
        if {$error > $limit} {
            set outside 1
            set bad_time $time
            set bad_error $error
        } elseif {$outside} {
            set outside 0
            set settled [expr {$bad_time + ($time - $bad_time) * ($bad_error - $limit) / ($bad_error - $error)}]
        }
    }
    return [expr {($settled - $t90) * 1e9}]
}

if {[info exists argv0] && [file tail $argv0] eq "settle.tcl"} {
    if {[catch {
        set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $dir startup.txt]}]
        set samples [read_waves $path]
        set value [settle_ns $samples 1e-6]
    } message]} {
        puts stderr "settle.tcl: $message"
        exit 1
    }
    if {$value eq ""} {
        puts "settle_ns: no number, the tail current never started"
    } else {
        puts [format "settle_ns = %.4g" $value]
        puts [format "tail_ua = %.4g" [expr {[lindex $samples end 2] * 1e6}]]
    }
}
