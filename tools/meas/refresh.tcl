# Refresh bench figures

# Read the three figures of one testbench log into a dict
# Each figure must appear exactly once with a plain number, so that a log cut
# short or a line run together with another fails rather than reading as zero.
proc refresh_log_figures {text} {
    set names {failures refresh_interval_us unknown_outputs}
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        if {$name eq "refresh_interval_us"} {
            if {![string is double -strict $value] || $value < 0} {
                error "$name is not a number: $value"
            }
        } elseif {![string is integer -strict $value] || $value < 0} {
            error "$name is not a count: $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in the log"
        }
    }
    return $figures
}

# Combine the figures of several runs
# Failed checks add up, and the interval and the unknown outputs take the worst.
proc refresh_worst {runs} {
    if {[llength $runs] == 0} {
        error "no run to combine"
    }
    set worst [lindex $runs 0]
    foreach run [lrange $runs 1 end] {
        dict set worst failures [expr {[dict get $worst failures] + [dict get $run failures]}]
        foreach name {refresh_interval_us unknown_outputs} {
            if {[dict get $run $name] > [dict get $worst $name]} {
                dict set worst $name [dict get $run $name]
            }
        }
    }
    return $worst
}

# Read one log file
proc refresh_log_file {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [refresh_log_figures $text]
}
