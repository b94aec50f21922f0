# Preamp sizing on synthetic tables

namespace import -force tcltest::*

# Spread 0.5 at 1 um gives the widest margin, 1.5 S/A
set target [file join $scratch target]
synthetic_tables $target [spreads 1.0 0.5 1.5 1 0.5]

test preamp-target "the target width passes at the length of widest margin" -body {
    set answer [gmid::preamp $target {*}[synthetic_options]]
    set result [dict get $answer results [dict get $answer chosen]]
    format "l=%s w=%.2f %s margin %.3f" [dict get $answer chosen] [dict get $result width] \
        [dict get $result rule] [dict get $result margin]
} -result {l=1 w=4.00 target margin 1.500}

test preamp-corners "gm/ID of both modes at every corner" -body {
    set answer [gmid::preamp $target {*}[synthetic_options]]
    set result [dict get $answer results 1]
    set values {}
    foreach corner {tt slow_cold fast_hot sf_cold fs_hot} {
        lappend values [format "%s %.2f %.2f" $corner \
            [dict get $result fast $corner] [dict get $result lp $corner]]
    }
    join $values ", "
} -result {tt 12.00 18.00, slow_cold 12.50 18.50, fast_hot 11.50 17.50, sf_cold 12.50 18.50, fs_hot 11.50 17.50}

test preamp-worst "worst fast is hot, worst low-power is cold" -body {
    set result [dict get [gmid::preamp $target {*}[synthetic_options]] results 1]
    list [dict get $result worst_fast] [dict get $result worst_lp]
} -result {{fast_hot 1.5} {slow_cold 1.5}}

test preamp-area "short lengths fail on area" -body {
    set result [dict get [gmid::preamp $target {*}[synthetic_options]] results 0.13]
    format "%s w=%.2f pass %d" [dict get $result rule] [dict get $result width] [dict get $result pass]
} -result {area w=15.39 pass 0}

test preamp-area-edge "W*L of exactly 2 um2 passes" -body {
    set result [dict get [gmid::preamp $target {*}[synthetic_options]] results 0.5]
    format "w=%.2f area %.2f pass %d" [dict get $result width] [dict get $result area] [dict get $result pass]
} -result {w=4.00 area 2.00 pass 1}

# A gm/ID target of 13 puts low power above 20 S/A at the cold corners, the
# widest margin is then back at 4 um with 0.5 S/A to both edges
set shifted [file join $scratch shifted]
synthetic_tables $shifted [spreads 1.5]

test preamp-margin "a failing target falls back to the width of widest margin" -body {
    set answer [gmid::preamp $shifted {*}[synthetic_options] -gmid 13 -margin 0]
    set result [dict get $answer results [dict get $answer chosen]]
    format "l=%s w=%.2f target %.2f %s margin %.3f" [dict get $answer chosen] \
        [dict get $result width] [dict get $result target] [dict get $result rule] [dict get $result margin]
} -result {l=0.5 w=4.00 target 5.04 margin margin 0.500}

test preamp-required "a margin below the one required fails" -body {
    gmid::preamp $shifted {*}[synthetic_options] -margin 0.6
} -returnCodes error -match glob -result {gmid: no width and length keep both modes 0.6 S/A inside 10 to 20 S/A at every corner*l=1u: best w=4.00u, fast at fast_hot has gm/ID 10.50 S/A; lp at slow_cold has gm/ID 19.50 S/A*}

set spread [file join $scratch spread]
synthetic_tables $spread [spreads 2.5]

test preamp-none "a corner spread too wide for the band fails clearly" -body {
    gmid::preamp $spread {*}[synthetic_options]
} -returnCodes error -match glob -result {gmid: no width and length keep both modes 0.5 S/A inside 10 to 20 S/A at every corner*l=1u: best w=4.00u, fast at fast_hot has gm/ID 9.50 S/A; lp at slow_cold has gm/ID 20.50 S/A*}

test preamp-missing "a missing corner table fails" -body {
    file delete [gmid::table_file $spread fs_hot nmos 1]
    gmid::preamp $spread {*}[synthetic_options]
} -returnCodes error -match glob -result {gmid: table */fs_hot_nmos_l1.txt does not exist*}

# With no corner spread, gm/ID is 12 - 3 log2(ID / 5 uA / W). Half the current
# at fast_hot and twice at fs_hot move gm/ID by 3 S/A either way.
set even [file join $scratch even]
synthetic_tables $even [spreads 0]
set skewed {tt 1.0 slow_cold 1.0 fast_hot 0.5 sf_cold 1.0 fs_hot 2.0}

test tracking-currents "tracking scales both modes" -body {
    set currents [gmid::corner_currents {tt fast_hot} 20e-6 5e-6 {tt 1.0 fast_hot 0.5}]
    format "%.2f %.3f" [expr {[dict get $currents fast_hot fast] * 1e6}] \
        [expr {[dict get $currents fast_hot lp] * 1e6}]
} -result {10.00 2.500}

test tracking-lookup "each corner is looked up at its own current" -body {
    set tables [dict create]
    foreach corner [gmid::corner_names] {
        dict set tables $corner [gmid::read_table [gmid::table_file $even $corner nmos 1]]
    }
    set currents [gmid::corner_currents [gmid::corner_names] 20e-6 5e-6 $skewed]
    set result [gmid::evaluate $tables 4.0 $currents 10 20]
    set values {}
    foreach corner {tt fast_hot fs_hot} {
        lappend values [format "%s %.2f %.2f" $corner \
            [dict get $result fast $corner] [dict get $result lp $corner]]
    }
    join $values ", "
} -result {tt 12.00 18.00, fast_hot 15.00 21.00, fs_hot 9.00 15.00}

# Half the current at fast_hot alone puts its low-power point at 21 S/A for
# 4 um, and the width of widest margin is 2 to the power 1.5, just under 0.5 S/A inside
test tracking-width "tracking moves the width to the widest margin" -body {
    set answer [gmid::preamp $even -fast 20e-6 -lp 5e-6 -lengths {1} -margin 0.4 \
        -tracking {tt 1.0 slow_cold 1.0 fast_hot 0.5 sf_cold 1.0 fs_hot 1.0}]
    set result [dict get $answer results 1]
    format "w=%.2f %s margin %.3f" [dict get $result width] [dict get $result rule] [dict get $result margin]
} -result {w=2.83 margin margin 0.498}

test tracking-missing "a corner without tracking fails" -body {
    gmid::preamp $even -tracking {tt 1.0 slow_cold 1.0}
} -returnCodes error -result {gmid: no current tracking for corner fast_hot}

test tracking-garbled "a tracking entry that is no number fails" -body {
    gmid::preamp $even -tracking {tt 1.0 slow_cold 1.O fast_hot 0.8 sf_cold 1.0 fs_hot 0.7}
} -returnCodes error -result {gmid: current tracking '1.O' of corner slow_cold is not a positive number}
