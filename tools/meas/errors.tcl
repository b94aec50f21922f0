# Checkerboard error count

source [file join [file dirname [info script]] readlog.tcl]

# Count the bits that read back wrong; a bit never compared counts as an error
proc checkerboard_errors {figures rows cols inverse vdd} {
    # The sign-off passes parameters as reals (0.0, 1.0)
    if {![string is double -strict $inverse] || ($inverse != 0 && $inverse != 1)} {
        error "inverse must be 0 or 1, not $inverse"
    }
    set inverse [expr {int($inverse)}]
    set errors 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set expected [expr {($row + $col + $inverse) % 2}]
            if {![dict exists $figures bit_${row}_${col}] ||
                [dict get $figures bit_${row}_${col}] eq "failed"} {
                incr errors
                continue
            }
            set level [figure $figures bit_${row}_${col}]
            set read [expr {$level > $vdd / 2.0}]
            if {$read != $expected} {
                incr errors
            }
        }
    }
    return $errors
}
