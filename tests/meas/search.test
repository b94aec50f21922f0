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
