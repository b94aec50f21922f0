# Figures printed by an ngspice run

# Read every "name = value" line of a log; the last value of a name wins,
# because ngspice prints the measures of a batch run more than once.
# A measure that ngspice reports as failed is kept as the word "failed".
proc readlog {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set figures [dict create]
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        dict set figures [string tolower $name] $value
    }
    close $channel
    return $figures
}

# Return a figure as a number, or fail where it is missing, failed or garbled
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    set value [dict get $figures $name]
    if {$value eq "failed"} {
        error "figure $name failed in the run"
    }
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}
