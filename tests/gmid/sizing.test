# Sizing, first-cut estimate and worst-point picks

namespace import -force tcltest::*

set linear [file join $scratch linear.txt]
linear_table $linear

test size-grid "gm and current give gm/ID and width" -body {
    set point [gmid::size [gmid::read_table $linear] 240e-6 20e-6]
    format "%.6f %.6f" [dict get $point gm_id] [dict get $point w]
} -result {12.000000 2.739726}

test size-between "width between grid points is exact on a linear table" -body {
    set point [gmid::size [gmid::read_table $linear] 242e-6 20e-6]
    format "%.9f %.9f" [dict get $point vgs] [dict get $point w]
} -result {0.716000000 2.754820937}

test size-negative "a zero current fails" -body {
    gmid::size [gmid::read_table $linear] 240e-6 0
} -returnCodes error -match glob -result {gmid: gm (240e-6) and current (0) must be positive}

test estimate-worked "200 fF, 50 MHz and 20 V/us give 62.8 uA/V and 4 uA" -body {
    set first [gmid::estimate 200e-15 50e6 20e6]
    format "%.1f %.3f" [expr {[dict get $first gm] * 1e6}] [expr {[dict get $first current] * 1e6}]
} -result {62.8 4.000}

test worst-low-first "worst point near the low edge, listed first" -body {
    gmid::worst {a 10.5 b 12.0 c 18.0} 10 20
} -result {a 0.5}

test worst-low-last "worst point near the low edge, listed last" -body {
    gmid::worst {c 18.0 b 12.0 a 10.5} 10 20
} -result {a 0.5}

test worst-high-first "worst point near the high edge, listed first" -body {
    gmid::worst {a 19.7 b 12.0 c 10.9} 10 20
} -result [list a [expr {20 - 19.7}]]

test worst-high-last "worst point near the high edge, listed last" -body {
    gmid::worst {c 10.9 b 12.0 a 19.7} 10 20
} -result [list a [expr {20 - 19.7}]]

test worst-outside "a point outside the band is worst" -body {
    gmid::worst {a 11.0 b 20.4} 10 20
} -result [list b [expr {20 - 20.4}]]

test best-length-first "largest margin wins, listed first" -body {
    gmid::best_length {1 1.5 0.5 0.2 2 0.7}
} -result 1

test best-length-last "largest margin wins, listed last" -body {
    gmid::best_length {0.5 0.2 2 0.7 1 1.5}
} -result 1

test best-length-none "no passing length gives nothing" -body {
    gmid::best_length {}
} -result {}

test netlist-line "sizing line in the netlist form" -body {
    gmid::netlist_line {-fast 20e-6 -lp 5e-6 -gmid 12.0} 3.6600000000000001 0.6
} -result {* gmid preamp: id_fast=20u id_lp=5u gmid_fast=12 -> w=3.66u l=0.6u}
