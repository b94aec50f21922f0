# gm/ID tables and sizing

namespace eval gmid {
    variable columns {vgs id_w gm_id ft gm_gds leak_w}

    # Corners: name, process, VDD, temperature
    variable corners {
        tt        tt 1.2  27
        slow_cold ss 1.08 0
        fast_hot  ff 1.32 85
        sf_cold   sf 1.08 0
        fs_hot    fs 1.08 85
    }
    variable devices {nmos pmos}
    variable lengths {0.13 0.25 0.5 0.6 0.65 0.7 0.8 1 2}

    # Pair current at each corner over its tt value, from tools/gmid/direct.tcl
    # The bias sets the tail from VGS over a resistor, so the hot corners draw
    # less than tt. The program would otherwise take the tt current everywhere.
    variable tracking {
        tt        1.0
        slow_cold 0.979
        fast_hot  0.891
        sf_cold   1.041
        fs_hot    0.765
    }
}

proc gmid::corner_names {} {
    variable corners
    set names {}
    foreach {name process vdd temp} $corners {
        lappend names $name
    }
    return $names
}

proc gmid::table_file {dir corner device length} {
    return [file join $dir ${corner}_${device}_l${length}.txt]
}

# Read one table

proc gmid::number {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    # Tcl takes NaN and Inf as doubles, a sweep never writes them
    if {[string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        return 0
    }
    return 1
}

proc gmid::read_table {path} {
    variable columns
    if {![file isfile $path]} {
        error "gmid: table $path does not exist (make gmid builds the tables)"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set table [dict create file $path]
    set count 0
    set lineno 0
    foreach line $lines {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Check the header
        if {$header eq ""} {
            set header [regexp -all -inline {\S+} $line]
            foreach column $columns {
                if {$column ni $header} {
                    error "gmid: $path:$lineno: column $column missing from the header '$line'"
                }
            }
            foreach column $header {
                dict set table $column {}
            }
            continue
        }

        # Check and store one row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "gmid: $path:$lineno: [llength $fields] entries, the header names [llength $header] columns"
        }
        foreach column $header value $fields {
            if {![number $value]} {
                error "gmid: $path:$lineno: non-numeric entry '$value' in column $column"
            }
            dict lappend table $column [expr {double($value)}]
        }
        set vgs [lindex [dict get $table vgs] end]
        if {$count > 0 && $vgs <= $previous} {
            error "gmid: $path:$lineno: VGS out of order ($vgs after $previous)"
        }
        set previous $vgs
        incr count
    }

    if {$header eq ""} {
        error "gmid: $path: no header line"
    }
    if {$count < 2} {
        error "gmid: $path: $count data rows, at least 2 are needed"
    }
    return $table
}

# Interpolate

# Find the first bracketing interval, searching down from the high-VGS end so
# that a flat weak-inversion tail never hides the moderate-inversion crossing
proc gmid::bracket {values target} {
    for {set i [expr {[llength $values] - 2}]} {$i >= 0} {incr i -1} {
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        if {$a == $target} {
            return [list $i 0.0]
        }
        if {$b == $target} {
            return [list $i 1.0]
        }
        if {($a - $target) * ($b - $target) < 0} {
            return [list $i [expr {($target - $a) / ($b - $a)}]]
        }
    }
    return {}
}

proc gmid::point {table column target} {
    set values [dict get $table $column]
    set found [bracket $values $target]
    if {$found eq ""} {
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        error "gmid: $column = $target is outside [dict get $table file] ($low to $high)"
    }
    lassign $found i fraction
    set point [dict create]
    dict for {name values} $table {
        if {$name eq "file"} {
            continue
        }
        set a [lindex $values $i]
        set b [lindex $values [expr {$i + 1}]]
        dict set point $name [expr {$a + $fraction * ($b - $a)}]
    }
    return $point
}

proc gmid::at_gmid {table gmid} {
    return [point $table gm_id $gmid]
}

proc gmid::at_idw {table idw} {
    return [point $table id_w $idw]
}

# Size a device

# gm in S, current in A, width in um because id_w is per um of width
proc gmid::size {table gm current} {
    if {$gm <= 0 || $current <= 0} {
        error "gmid: gm ($gm) and current ($current) must be positive"
    }
    set point [at_gmid $table [expr {double($gm) / $current}]]
    dict set point w [expr {$current / [dict get $point id_w]}]
    return $point
}

# First cut from the load: gm = 2 pi f C for the bandwidth and I = SR C for
# the slew rate, as in "The gm/ID method in practice: obtaining and reading the
# curves, and optimising a circuit with them", section 3.1
proc gmid::estimate {cload bandwidth slew} {
    set pi [expr {acos(-1)}]
    return [dict create \
        gm [expr {2.0 * $pi * $bandwidth * $cload}] \
        current [expr {double($slew) * $cload}]]
}

# Pick the worst point

# values is a dict of name to gm/ID, the worst has the least margin to the band
proc gmid::worst {values low high} {
    set worst {}
    dict for {name value} $values {
        set margin [expr {min($value - $low, $high - $value)}]
        if {$worst eq "" || $margin < $best} {
            set worst $name
            set best $margin
        }
    }
    return [list $worst $best]
}

proc gmid::best_length {margins} {
    set chosen {}
    dict for {length margin} $margins {
        if {$chosen eq "" || $margin > $best} {
            set chosen $length
            set best $margin
        }
    }
    return $chosen
}

# Size the preamp input pair

# Scale both currents to every corner
proc gmid::corner_currents {corners fast lp tracking} {
    set currents [dict create]
    foreach corner $corners {
        if {![dict exists $tracking $corner]} {
            error "gmid: no current tracking for corner $corner"
        }
        set scale [dict get $tracking $corner]
        if {![string is double -strict $scale] || $scale <= 0} {
            error "gmid: current tracking '$scale' of corner $corner is not a positive number"
        }
        dict set currents $corner [dict create fast [expr {$fast * $scale}] lp [expr {$lp * $scale}]]
    }
    return $currents
}

# Look up both modes at every corner, with the worst of each
proc gmid::evaluate {tables width currents low high} {
    set result [dict create width $width]
    foreach mode {fast lp} {
        set values [dict create]
        dict for {corner table} $tables {
            set current [dict get $currents $corner $mode]
            dict set values $corner [dict get [at_idw $table [expr {$current / $width}]] gm_id]
        }
        dict set result $mode $values
        dict set result worst_$mode [worst $values $low $high]
    }
    dict set result margin [expr {min([lindex [dict get $result worst_fast] 1], \
        [lindex [dict get $result worst_lp] 1])}]
    return $result
}

# Keep every lookup inside the tables
proc gmid::width_range {tables currents} {
    set low 0.0
    set high Inf
    dict for {corner table} $tables {
        set values [dict get $table id_w]
        set largest [tcl::mathfunc::max {*}$values]
        set smallest [tcl::mathfunc::min {*}$values]
        foreach current [dict values [dict get $currents $corner]] {
            set low [expr {max($low, $current / $largest)}]
            set high [expr {min($high, $current / $smallest)}]
        }
    }
    return [list $low $high]
}

# Compare the margins to both band edges
proc gmid::balance {tables width currents low high} {
    set result [evaluate $tables $width $currents $low $high]
    set above Inf
    set below Inf
    foreach mode {fast lp} {
        dict for {corner value} [dict get $result $mode] {
            set above [expr {min($above, $value - $low)}]
            set below [expr {min($below, $high - $value)}]
        }
    }
    return [expr {$above - $below}]
}

# Width of largest worst-case margin. gm/ID rises with the width at a fixed
# current, so the balance rises with the width and the best width is its zero.
proc gmid::widest_margin {tables currents low high} {
    lassign [width_range $tables $currents] left right
    set left [expr {$left * (1 + 1e-9)}]
    set right [expr {$right * (1 - 1e-9)}]
    if {$left >= $right} {
        error "gmid: no width keeps both currents inside the tables"
    }
    if {[balance $tables $left $currents $low $high] >= 0} {
        return $left
    }
    if {[balance $tables $right $currents $low $high] <= 0} {
        return $right
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($left * $right)}]
        if {[balance $tables $middle $currents $low $high] < 0} {
            set left $middle
        } else {
            set right $middle
        }
    }
    return [expr {sqrt($left * $right)}]
}

proc gmid::on_grid {value grid direction} {
    set steps [expr {$value / $grid}]
    switch -- $direction {
        down {set steps [expr {floor($steps + 1e-6)}]}
        up {set steps [expr {ceil($steps - 1e-6)}]}
        default {set steps [expr {round($steps)}]}
    }
    return [expr {max(1.0, $steps) * $grid}]
}

# Size one length. The target width is kept when it clears the band by the
# margin at every corner, otherwise the width of largest margin is taken, no
# narrower than the area needs.
proc gmid::size_length {tables nominal length options} {
    dict with options {}
    set result [dict create length $length pass 0 reason {}]
    set currents [corner_currents [dict keys $tables] ${-fast} ${-lp} ${-tracking}]

    # Find the target width at the nominal corner
    set narrowest [on_grid [expr {${-area} / $length}] ${-grid} up]
    set candidates {}
    if {[catch {at_gmid [dict get $tables $nominal] ${-gmid}} point]} {
        dict lappend result reason "target: $point"
    } else {
        set nominal_fast [dict get $currents $nominal fast]
        set target [on_grid [expr {$nominal_fast / [dict get $point id_w]}] ${-grid} nearest]
        dict set result target $target
        if {$target >= $narrowest} {
            lappend candidates [list target $target]
        }
    }

    # Add the width of widest margin and the narrowest the area allows
    if {![catch {widest_margin $tables $currents ${-low} ${-high}} best]} {
        foreach direction {down up} {
            set width [on_grid $best ${-grid} $direction]
            if {$width >= $narrowest} {
                lappend candidates [list margin $width]
            }
        }
    }
    lappend candidates [list area $narrowest]

    # Take the target if it passes, else the widest margin
    set chosen {}
    foreach candidate $candidates {
        lassign $candidate rule width
        if {[catch {evaluate $tables $width $currents ${-low} ${-high}} check]} {
            dict lappend result reason "w=[format %.2f $width]u: $check"
            continue
        }
        dict set check rule $rule
        if {$rule eq "target" && [dict get $check margin] >= ${-margin}} {
            set chosen $check
            break
        }
        if {$chosen eq "" || [dict get $check margin] > [dict get $chosen margin]} {
            set chosen $check
        }
    }
    if {$chosen eq ""} {
        return $result
    }

    set result [dict merge $result $chosen]
    dict set result area [expr {[dict get $chosen width] * $length}]
    if {[dict get $chosen margin] >= ${-margin}} {
        dict set result pass 1
    } else {
        foreach mode {fast lp} {
            lassign [dict get $chosen worst_$mode] corner margin
            if {$margin < ${-margin}} {
                dict lappend result reason [format "%s at %s has gm/ID %.2f S/A" \
                    $mode $corner [dict get $chosen $mode $corner]]
            }
        }
    }
    return $result
}

proc gmid::preamp {dir args} {
    variable lengths
    variable tracking
    set options [dict create \
        -fast 16.5e-6 -lp 4.81e-6 -gmid 12.0 -low 10.0 -high 20.0 -margin 0.5 \
        -area 2.0 -grid 0.01 -nominal tt -device nmos -lengths $lengths \
        -corners [corner_names] -tracking $tracking]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "gmid: unknown option $key"
        }
        dict set options $key $value
    }
    set nominal [dict get $options -nominal]
    if {$nominal ni [dict get $options -corners]} {
        error "gmid: nominal corner $nominal is not among the corners"
    }

    set results [dict create]
    set margins [dict create]
    foreach length [dict get $options -lengths] {
        set tables [dict create]
        foreach corner [dict get $options -corners] {
            dict set tables $corner [read_table \
                [table_file $dir $corner [dict get $options -device] $length]]
        }
        set result [size_length $tables $nominal $length $options]
        dict set results $length $result
        if {[dict get $result pass]} {
            dict set margins $length [dict get $result margin]
        }
    }

    set chosen [best_length $margins]
    if {$chosen eq ""} {
        set message [format "gmid: no width and length keep both modes %g S/A inside %g to %g S/A at every corner with W*L of at least %g um2" \
            [dict get $options -margin] [dict get $options -low] [dict get $options -high] \
            [dict get $options -area]]
        dict for {length result} $results {
            set text [join [dict get $result reason] "; "]
            if {[dict exists $result width]} {
                set text [format "best w=%.2fu, %s" [dict get $result width] $text]
            }
            append message "\n  l=${length}u: $text"
        }
        error $message
    }
    return [dict create chosen $chosen results $results options $options]
}

# Format the netlist sizing line

proc gmid::micro {value} {
    return [format %gu [expr {$value * 1e6}]]
}

proc gmid::netlist_line {options width length} {
    return [format "* gmid preamp: id_fast=%s id_lp=%s gmid_fast=%g -> w=%.2fu l=%su" \
        [micro [dict get $options -fast]] [micro [dict get $options -lp]] \
        [dict get $options -gmid] $width $length]
}
