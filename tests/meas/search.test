# Offset trim search

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench search.tcl]

proc threshold {limit input} { expr {$input > $limit} }
proc inverted {limit input} { expr {$input < $limit} }
proc garbled {input} { return "x" }

test search-positive {a threshold of +12.3 mV is found within 0.2 mV} -body {
    expr {abs([bisect {threshold 0.0123} -0.06 0.06 10] - 0.0123) < 0.0002}
} -result 1

test search-negative {a threshold of -7.1 mV is found with its sign} -body {
    expr {abs([bisect {threshold -0.0071} -0.06 0.06 10] + 0.0071) < 0.0002}
} -result 1

test search-inverted {a decision with its sense swapped fails} -body {
    bisect {inverted 0.01} -0.06 0.06 10
} -returnCodes error -match glob -result {no flip*}

test search-outside {an offset outside the range fails} -body {
    bisect {threshold 0.08} -0.06 0.06 10
} -returnCodes error -match glob -result {no flip*}

test search-garbled {a decision that is not 0 or 1 fails} -body {
    bisect garbled -0.06 0.06 10
} -returnCodes error -match glob -result {decision is not*}

test search-empty {an empty range fails} -body {
    bisect {threshold 0} 0.06 -0.06 10
} -returnCodes error -match glob -result {search range is empty*}

# Several latches decided in one run, each with its own threshold
proc thresholds {limits inputs} {
    lmap limit $limits input $inputs { expr {$input > $limit} }
}
proc short_by_one {limits inputs} {
    lrange [thresholds $limits $inputs] 1 end
}

test search-all {three latches are each found with their sign, in their order} -body {
    set found [bisect_all {thresholds {0.0123 -0.0071 0.03}} 3 -0.06 0.06 10]
    lmap value $found expected {0.0123 -0.0071 0.03} { expr {abs($value - $expected) < 0.0002} }
} -result {1 1 1}

test search-all-swapped {the same latches in the other order come back in that order} -body {
    set found [bisect_all {thresholds {0.03 -0.0071 0.0123}} 3 -0.06 0.06 10]
    format %.3f [lindex $found 0]
} -result 0.030

test search-all-outside {one latch outside the range fails and is named} -body {
    bisect_all {thresholds {0.01 0.08 0.0}} 3 -0.06 0.06 10
} -returnCodes error -match glob -result {no flip * for latch 1 *}

test search-all-short {a run that returns too few decisions fails} -body {
    bisect_all {short_by_one {0.01 0.02}} 2 -0.06 0.06 10
} -returnCodes error -result {1 decisions for 2 latches}

# Count the runs that a search asks for
proc counted {limits inputs} {
    incr ::runs
    thresholds $limits $inputs
}

test search-runs-inside {latches inside the range take one run a step and none at the ends} -body {
    set ::runs 0
    bisect_all {counted {0.0123 -0.0071}} 2 -0.06 0.06 8
    set ::runs
} -result 8

test search-runs-edge {a latch whose interval touches the high end takes one run more, there} -body {
    set ::runs 0
    bisect_all {counted {0.0123 0.0599}} 2 -0.06 0.06 8
    set ::runs
} -result 9

test search-all-outside-low {one latch below the range fails and is named, in either order} -body {
    list [catch {bisect_all {thresholds {-0.08 0.01}} 2 -0.06 0.06 8} first] \
        [catch {bisect_all {thresholds {0.01 -0.08}} 2 -0.06 0.06 8} second] \
        [string match {no flip * for latch 0 *} $first] [string match {no flip * for latch 1 *} $second]
} -result {1 1 1 1}

test search-sigma {the sample sigma of 1 to 4 is 1.291} -body {
    format %.3f [sigma {1 2 3 4}]
} -result 1.291

test search-sigma-one {a sigma of one value fails} -body {
    sigma {0.005}
} -returnCodes error -match glob -result {a sigma needs*}
