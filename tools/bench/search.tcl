# Trim search of a latch's input offset

# Bisect for the input at which a decision flips from 0 to 1
# decide is a command prefix that takes one input and returns 1 or 0; it must
# give 0 at low and 1 at high, or the offset lies outside the range.
proc bisect {decide low high steps} {
    if {$low >= $high} {
        error "search range is empty: $low to $high"
    }
    set at_low [{*}$decide $low]
    set at_high [{*}$decide $high]
    foreach value [list $at_low $at_high] {
        if {$value ni {0 1}} {
            error "decision is not 0 or 1: $value"
        }
    }
    if {$at_low != 0 || $at_high != 1} {
        error "no flip between $low and $high (decisions $at_low and $at_high)"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set decision [{*}$decide $middle]
        if {$decision ni {0 1}} {
            error "decision is not 0 or 1: $decision"
        }
        if {$decision} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}
