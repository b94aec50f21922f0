# Flow report reading

namespace eval flow_reports {
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# Return a file's text, or fail on a missing file
proc flow_reports::slurp {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Check that a field is a plain number
proc flow_reports::number {value what} {
    variable number
    if {![regexp "^$number\$" $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

# Read the corner timing report into a dictionary
# Keys: period {clock ns}, slack {corner {max {group ns} min {group ns}}}, derate {max ratio min ratio}.
proc flow_reports::read_corner_timing {path} {
    set lines [split [slurp $path] \n]
    set result [dict create period {} slack {} derate {}]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq ""} continue

        # Clock table
        if {[regexp {^Clock\s+Period\s+Waveform$} $line]} {
            incr index
            if {![regexp {^-+$} [string trim [lindex $lines $index]]]} {
                error "clock table in $path has no rule under its heading"
            }
            while {[incr index] < $count} {
                set row [string trim [lindex $lines $index]]
                if {$row eq ""} break
                if {[llength $row] != 4} {
                    error "clock table row in $path not understood: '$row'"
                }
                dict set result period [lindex $row 0] [number [lindex $row 1] "period of [lindex $row 0]"]
            }
            continue
        }

        # Slack table of one corner and side
        if {[regexp {^corner (\S+) (max|min)$} $line -> corner side]} {
            if {[dict exists $result slack $corner $side]} {
                error "corner $corner $side appears twice in $path"
            }
            incr index
            if {![regexp {^Group\s+Slack$} [string trim [lindex $lines $index]]]} {
                error "corner $corner $side in $path has no slack table"
            }
            incr index
            if {![regexp {^-+$} [string trim [lindex $lines $index]]]} {
                error "slack table of corner $corner $side in $path has no rule"
            }
            set groups {}
            while {[incr index] < $count} {
                set row [string trim [lindex $lines $index]]
                if {$row eq ""} break
                if {[llength $row] != 2} {
                    error "slack row of corner $corner $side in $path not understood: '$row'"
                }
                dict set groups [lindex $row 0] [number [lindex $row 1] "slack of group [lindex $row 0] at $corner $side"]
            }
            if {[dict size $groups] == 0} {
                error "slack table of corner $corner $side in $path is empty"
            }
            dict set result slack $corner $side $groups
            continue
        }

        # Measured derate
        if {[regexp {^derate (max|min) (\S+) } $line -> side ratio]} {
            dict set result derate $side [number $ratio "derate $side"]
            continue
        }

        error "line [expr {$index + 1}] of $path not understood: '$line'"
    }
    return $result
}

# Return the clock's period from the timing dictionary
proc flow_reports::period {timing clock} {
    if {![dict exists $timing period $clock]} {
        error "no period for clock $clock"
    }
    return [dict get $timing period $clock]
}

# Return the worst slack of a side over every corner and group
proc flow_reports::worst_slack {timing side corners} {
    set worst {}
    foreach corner $corners {
        if {![dict exists $timing slack $corner $side]} {
            error "no $side slack for corner $corner"
        }
        dict for {group slack} [dict get $timing slack $corner $side] {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# Return the derate in percent, the smaller of the late and early one
proc flow_reports::derate_pct {timing} {
    foreach side {max min} {
        if {![dict exists $timing derate $side]} {
            error "no measured $side derate"
        }
    }
    set late [expr {100.0 * ([dict get $timing derate max] - 1.0)}]
    set early [expr {100.0 * (1.0 - [dict get $timing derate min])}]
    return [expr {min($late, $early)}]
}

# Return the violations left after the last detailed routing pass
proc flow_reports::route_violations {path} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[string match {*DRT-0199*} $line]} {
            if {![regexp {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} [string trim $line] -> found]} {
                error "routing summary in $path not understood: '[string trim $line]'"
            }
        }
    }
    if {$found eq ""} {
        error "no violation count in $path"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} [slurp $path]]} {
        error "detailed routing in $path did not complete"
    }
    return $found
}
