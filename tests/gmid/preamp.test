# Preamp sizing on synthetic tables

namespace import -force tcltest::*

# Spread 0.5 at 1 um gives the widest margin, 1.5 S/A
set target [file join $scratch target]
synthetic_tables $target [spreads 1.0 0.5 1.5 1 0.5]

test preamp-target "the target width passes at the length of widest margin" -body {
    set answer [gmid::preamp $target]
    set result [dict get $answer results [dict get $answer chosen]]
    format "l=%s w=%.2f %s margin %.3f" [dict get $answer chosen] [dict get $result width] \
        [dict get $result rule] [dict get $result margin]
} -result {l=1 w=4.00 target margin 1.500}

test preamp-corners "gm/ID of both modes at every corner" -body {
    set answer [gmid::preamp $target]
    set result [dict get $answer results 1]
    set values {}
    foreach corner {tt slow_cold fast_hot sf_cold fs_hot} {
        lappend values [format "%s %.2f %.2f" $corner \
            [dict get $result fast $corner] [dict get $result lp $corner]]
    }
    join $values ", "
} -result {tt 12.00 18.00, slow_cold 12.50 18.50, fast_hot 11.50 17.50, sf_cold 12.50 18.50, fs_hot 11.50 17.50}

test preamp-worst "worst fast is hot, worst low-power is cold" -body {
    set result [dict get [gmid::preamp $target] results 1]
    list [dict get $result worst_fast] [dict get $result worst_lp]
} -result {{fast_hot 1.5} {slow_cold 1.5}}

test preamp-area "short lengths fail on area" -body {
    set result [dict get [gmid::preamp $target] results 0.13]
    format "%s w=%.2f pass %d" [dict get $result rule] [dict get $result width] [dict get $result pass]
} -result {area w=15.39 pass 0}

test preamp-area-edge "W*L of exactly 2 um2 passes" -body {
    set result [dict get [gmid::preamp $target] results 0.5]
    format "w=%.2f area %.2f pass %d" [dict get $result width] [dict get $result area] [dict get $result pass]
} -result {w=4.00 area 2.00 pass 1}

# A gm/ID target of 13 puts low power above 20 S/A at the cold corners, the
# widest margin is then back at 4 um with 0.5 S/A to both edges
set shifted [file join $scratch shifted]
synthetic_tables $shifted [spreads 1.5]

test preamp-margin "a failing target falls back to the width of widest margin" -body {
    set answer [gmid::preamp $shifted -gmid 13]
    set result [dict get $answer results [dict get $answer chosen]]
    format "l=%s w=%.2f target %.2f %s margin %.3f" [dict get $answer chosen] \
        [dict get $result width] [dict get $result target] [dict get $result rule] [dict get $result margin]
} -result {l=0.5 w=4.00 target 5.04 margin margin 0.500}

set spread [file join $scratch spread]
synthetic_tables $spread [spreads 2.5]

test preamp-none "a corner spread too wide for the band fails clearly" -body {
    gmid::preamp $spread
} -returnCodes error -match glob -result {gmid: no width and length keep both modes between 10 and 20 S/A at every corner*l=1u: best w=4.00u, fast at fast_hot has gm/ID 9.50 S/A; lp at slow_cold has gm/ID 20.50 S/A*}

test preamp-missing "a missing corner table fails" -body {
    file delete [gmid::table_file $spread fs_hot nmos 1]
    gmid::preamp $spread
} -returnCodes error -match glob -result {gmid: table */fs_hot_nmos_l1.txt does not exist*}
