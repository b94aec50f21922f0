# Trim search of a latch's input offset

# Bisect each of count latches for the input at which its decision flips from 0 to 1
# decide is a command prefix that takes a list of count inputs and returns a
# list of count decisions, 1 or 0. Each latch must give 0 at low and 1 at high,
# or its offset lies outside the range. Returns the list of offsets.
proc bisect_all {decide count low high steps} {
    if {$low >= $high} {
        error "search range is empty: $low to $high"
    }
    if {$count < 1} {
        error "nothing to search: $count latches"
    }
    set lows [lrepeat $count $low]
    set highs [lrepeat $count $high]
    for {set step 0} {$step < $steps} {incr step} {
        set middles [lmap a $lows b $highs { expr {($a + $b) / 2.0} }]
        set results [decisions $decide $middles]
        for {set latch 0} {$latch < $count} {incr latch} {
            if {[lindex $results $latch]} {
                lset highs $latch [lindex $middles $latch]
            } else {
                lset lows $latch [lindex $middles $latch]
            }
        }
    }
    # A latch whose interval still touches an end of the range may not flip
    # inside it, so that end is tried once for all latches. A latch inside
    # the range needs no trial at the ends, which saves two runs a search.
    foreach {end bounds want} [list $low $lows 0 $high $highs 1] {
        if {$end ni $bounds} { continue }
        set at_end [decisions $decide [lrepeat $count $end]]
        for {set latch 0} {$latch < $count} {incr latch} {
            if {[lindex $bounds $latch] == $end && [lindex $at_end $latch] != $want} {
                error "no flip between $low and $high for latch $latch (decision [lindex $at_end $latch] at $end)"
            }
        }
    }
    return [lmap a $lows b $highs { expr {($a + $b) / 2.0} }]
}

# Ask for one decision a latch and check each
proc decisions {decide inputs} {
    set results [{*}$decide $inputs]
    if {[llength $results] != [llength $inputs]} {
        error "[llength $results] decisions for [llength $inputs] latches"
    }
    foreach value $results {
        if {$value ni {0 1}} {
            error "decision is not 0 or 1: $value"
        }
    }
    return $results
}

# Bisect one latch; decide takes one input and returns one decision
proc bisect {decide low high steps} {
    return [lindex [bisect_all [list one_decision $decide] 1 $low $high $steps] 0]
}

proc one_decision {decide inputs} {
    return [list [{*}$decide [lindex $inputs 0]]]
}

# Sample standard deviation of a list
proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($count - 1))}]
}
