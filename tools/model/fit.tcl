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

# Leakage against temperature as a floor and an exponential
# I(T) = floor + current exp(slope (T - reference)), fitted on the relative
# error. For a given slope the floor and the current are linear least
# squares; the slope is taken from a scan and refined by golden section.
# The floor stands for the gate tunnelling, which hardly moves with
# temperature and outweighs the subthreshold and junction leakage of a cold
# cell. It takes either sign, because the tunnelling from RWLB and RBL pushes
# a '1' up against its loss.
set leakage_slopes {-0.2 0.3}

proc leakage_fit {temperatures currents {reference 27.0}} {
    if {[llength $temperatures] < 3 || [llength $temperatures] != [llength $currents]} {
        error "leakage fit needs three or more temperatures with a current each"
    }
    foreach temperature $temperatures current $currents {
        if {![string is double -strict $current] || $current <= 0} {
            error "leakage current at $temperature C is not positive: $current"
        }
    }
    if {[llength [lsort -unique -real $temperatures]] < 3} {
        error "leakage fit needs three different temperatures"
    }

    # Scan the slope
    lassign $::leakage_slopes low high
    set step 0.001
    set best ""
    for {set index 0} {$low + $index * $step <= $high} {incr index} {
        set slope [expr {$low + $index * $step}]
        set fit [leakage_fit_at $temperatures $currents $reference $slope]
        if {$best eq "" || [dict get $fit error] < [dict get $best error]} {
            set best $fit
        }
    }

    # Refine it by golden section
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {[dict get $best slope] - $step}]
    set b [expr {[dict get $best slope] + $step}]
    while {$b - $a > 1e-10} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        set fit_c [leakage_fit_at $temperatures $currents $reference $c]
        set fit_d [leakage_fit_at $temperatures $currents $reference $d]
        if {[dict get $fit_c error] < [dict get $fit_d error]} {
            set b $d
        } else {
            set a $c
        }
    }
    set fit [leakage_fit_at $temperatures $currents $reference [expr {($a + $b) / 2.0}]]
    if {[dict get $fit error] > [dict get $best error]} {
        set fit $best
    }
    return [dict remove $fit error]
}

# Floor and current at one slope, the current not negative, and the squared relative error
proc leakage_fit_at {temperatures currents reference slope} {
    set aa 0.0; set ab 0.0; set bb 0.0; set ay 0.0; set by 0.0
    foreach temperature $temperatures current $currents {
        set a [expr {1.0 / $current}]
        set b [expr {exp($slope * ($temperature - $reference)) / $current}]
        set aa [expr {$aa + $a * $a}]
        set ab [expr {$ab + $a * $b}]
        set bb [expr {$bb + $b * $b}]
        set ay [expr {$ay + $a}]
        set by [expr {$by + $b}]
    }
    set determinant [expr {$aa * $bb - $ab * $ab}]
    set scale -1.0
    if {$determinant > 1e-12 * $aa * $bb} {
        set floor [expr {($ay * $bb - $by * $ab) / $determinant}]
        set scale [expr {($aa * $by - $ab * $ay) / $determinant}]
    }

    # Keep the floor above minus the smallest current
    # A hump that the two terms cannot follow otherwise comes out as two
    # large terms of opposite sign, which cancel to a few femtoamps and lose
    # them in the parameter file's six digits.
    set bound [expr {-[tcl::mathfunc::min {*}$currents]}]
    if {$scale >= 0 && $floor < $bound} {
        set floor $bound
        set scale [expr {($by - $floor * $ab) / $bb}]
    }
    if {$scale < 0} {
        set floor [expr {$ay / $aa}]
        set scale 0.0
    }
    set error 0.0
    foreach temperature $temperatures current $currents {
        set modelled [expr {$floor + $scale * exp($slope * ($temperature - $reference))}]
        set error [expr {$error + ($modelled / $current - 1.0) ** 2}]
    }
    return [dict create floor $floor current $scale slope $slope error $error]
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
