# Parameter fits of the macro model

# Read a wrdata file written with wr_singlescale and wr_vecnames
# Returns a dict of column name to list of values; the first column is time
# (or the sweep) under the name "scale".
proc wrdata_read {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [llength [lsearch -all -inline -regexp $names {^[-+.0-9]}]] > 0} {
        close $channel
        error "$path: no vector names in its first line"
    }
    set names [lreplace $names 0 0 scale]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} { continue }
        if {[llength $values] != [llength $names]} {
            close $channel
            error "$path:$number: [llength $values] values for [llength $names] vectors"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "$path:$number: not a number: $value"
            }
            dict lappend columns $name $value
        }
    }
    close $channel
    if {[llength [dict get $columns scale]] < 2} {
        error "$path: fewer than two points"
    }
    return $columns
}

proc column {columns name} {
    set key [string tolower $name]
    foreach candidate [dict keys $columns] {
        if {[string tolower $candidate] eq $key} { return [dict get $columns $candidate] }
    }
    error "no vector $name among [dict keys $columns]"
}

# Time at which a waveform first crosses a level in a window
# direction is rise, fall or either; the crossing is linearly interpolated.
proc crossing {times values level direction from to} {
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
                set at [expr {$previous_time + double($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$at >= $from && $at <= $to} { return $at }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction crossing of $level between $from and $to"
}

# Value of a waveform at a time, linearly interpolated
proc value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at is outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} { return $value }
            return [expr {$previous_value + double($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Trapezoidal integral of a waveform over a window
proc integral {times values from to} {
    if {$from >= $to} {
        error "empty integration window $from to $to"
    }
    set sum 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            if {$stop > $start} {
                set slope [expr {double($value - $previous_value) / ($time - $previous_time)}]
                set first [expr {$previous_value + $slope * ($start - $previous_time)}]
                set last [expr {$previous_value + $slope * ($stop - $previous_time)}]
                set sum [expr {$sum + 0.5 * ($first + $last) * ($stop - $start)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

# First-order step response: the final change and the time constant
# The step starts at start; final is the change at settled; tau is the time
# the change takes to reach 1 - 1/e of final.
proc step_fit {times values start settled} {
    set base [value_at $times $values $start]
    set final [expr {[value_at $times $values $settled] - $base}]
    if {$final == 0} {
        error "the step response does not move"
    }
    set level [expr {$base + (1 - exp(-1)) * $final}]
    set direction [expr {$final > 0 ? "rise" : "fall"}]
    set tau [expr {[crossing $times $values $level $direction $start $settled] - $start}]
    return [dict create final $final tau $tau]
}

# Latch regeneration from two sense delays at two preamp outputs
# delay = tau * ln(swing / v) + output, so two points give tau and swing.
proc latch_fit {v1 delay1 v2 delay2 output} {
    if {$v1 <= 0 || $v2 <= 0} {
        error "latch inputs must be positive: $v1 $v2"
    }
    if {$v1 == $v2} {
        error "latch fit needs two different inputs"
    }
    set tau [expr {($delay1 - $delay2) / log($v2 / $v1)}]
    if {$tau <= 0} {
        error "latch delay does not fall as its input grows: $delay1 at $v1, $delay2 at $v2"
    }
    set swing [expr {$v1 * exp(($delay1 - $output) / $tau)}]
    return [dict create tau $tau swing $swing]
}

# Exponential fit of leakage against temperature, least squares on ln(I)
# Returns the current at the reference temperature and the slope per degree.
proc leakage_fit {temperatures currents {reference 27.0}} {
    if {[llength $temperatures] < 3 || [llength $temperatures] != [llength $currents]} {
        error "leakage fit needs three or more temperatures with a current each"
    }
    set count [llength $temperatures]
    set sum_t 0.0; set sum_y 0.0; set sum_tt 0.0; set sum_ty 0.0
    foreach temperature $temperatures current $currents {
        if {$current <= 0} {
            error "leakage current at $temperature C is not positive: $current"
        }
        set y [expr {log($current)}]
        set t [expr {$temperature - $reference}]
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    set denominator [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$denominator == 0} {
        error "leakage fit needs different temperatures"
    }
    set slope [expr {($count * $sum_ty - $sum_t * $sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope * $sum_t) / $count}]
    return [dict create current [expr {exp($intercept)}] slope $slope]
}

# Leakage that moves a node over a swing in the same time as the real one
# The node takes the integral of C dV / I(V); this returns the constant
# current with the same time (the harmonic mean of I over the swing), by the
# trapezoid rule on the sampled levels.
proc effective_current {levels currents} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $currents]} {
        error "effective current needs two or more levels with a current each"
    }
    set sum 0.0
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] \
            ia [lrange $currents 0 end-1] ib [lrange $currents 1 end] {
        if {$ia <= 0 || $ib <= 0} {
            error "leakage current is not positive over the swing"
        }
        set sum [expr {$sum + 0.5 * (1.0 / $ia + 1.0 / $ib) * abs($b - $a)}]
    }
    set span [expr {abs([lindex $levels end] - [lindex $levels 0])}]
    return [expr {$span / $sum}]
}

# Level at which a monotonic curve reaches a target, linearly interpolated
proc level_for {levels values target} {
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {($va - $target) * ($vb - $target) <= 0 && $va != $vb} {
            return [expr {$a + double($target - $va) * ($b - $a) / ($vb - $va)}]
        }
    }
    error "the curve does not reach $target"
}

# Write a parameter file: a header of comment lines, then name value pairs
proc params_write {path comments params} {
    set channel [open $path w]
    foreach line $comments { puts $channel "# $line" }
    dict for {name value} $params {
        if {![string is double -strict $value]} {
            close $channel
            error "parameter $name is not a number: $value"
        }
        puts $channel [format "%s %.6g" $name $value]
    }
    close $channel
}
