# Corner lines of the block runner

package require tcltest
namespace import ::tcltest::*

set runner [file join $root tools bench block.tcl]
set limits [file join $root signoff mesogc.limits.toml]
set cases [file join $root tests cases]

# Build a project tree with one deck
set tree [file join [temporaryDirectory] tree]
file mkdir [file join $tree benches blocks] [file join $tree spice]
set handle [open [file join $tree benches blocks probe.sp] w]
puts $handle "* Probe deck\n\n.include ../../spice/probe.spice\n\nvsup sup 0 {vdd}\n.end"
close $handle
set handle [open [file join $tree benches blocks own_models.sp] w]
puts $handle "* Deck with its own models\n.lib cornerMOSlv.lib mos_tt\n.end"
close $handle
set handle [open [file join $tree benches blocks own_supply.sp] w]
puts $handle "* Deck with its own supply\n.param c_load=2f vdd=1.2\n.end"
close $handle

# Write a run deck and return its model, temperature and supply lines
proc corner_of {bench args} {
    global runner tree limits
    exec tclsh $runner $bench {*}$args -limits $limits -root $tree -write-only
    set folder [glob -directory [file join $tree build blocks] -type d ${bench}_*]
    set handle [open [file join $folder $bench.sp]]
    set text [read $handle]
    close $handle
    file delete -force $folder
    return [lsearch -all -inline -regexp [split $text \n] {^\.(lib|temp|param|option)|^\* Probe}]
}

test runner-slow-cold {slow_cold writes slow models, worst passives, 0 C, 1.08 V and 3.0 V} -body {
    corner_of probe slow_cold
} -result {{* Probe deck, slow_cold} {.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.temp 0} {.param vdd=1.08 vpp=3.0}}

test runner-fast-hot {fast_hot writes fast models, best passives, 85 C, 1.32 V and 3.6 V} -body {
    corner_of probe fast_hot
} -result {{* Probe deck, fast_hot} {.lib cornerMOSlv.lib mos_ff} {.lib cornerMOShv.lib mos_ff} {.lib cornerRES.lib res_bcs} {.lib cornerCAP.lib cap_bcs} {.temp 85} {.param vdd=1.32 vpp=3.6}}

test runner-skewed {sf_cold has no passive corner and gets the typical ones} -body {
    corner_of probe sf_cold
} -result {{* Probe deck, sf_cold} {.lib cornerMOSlv.lib mos_sf} {.lib cornerMOShv.lib mos_sf} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.temp 0} {.param vdd=1.08 vpp=3.6}}

test runner-crossing {explicit settings write a crossing under its own name} -body {
    corner_of probe -process ss -vdd 1.08 -temp 0 -res bcs -cap bcs -vpp 3.0 -name ss_passives_bcs
} -result {{* Probe deck, ss_passives_bcs} {.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerRES.lib res_bcs} {.lib cornerCAP.lib cap_bcs} {.temp 0} {.param vdd=1.08 vpp=3.0}}

test runner-mismatch {the mismatch option selects the mismatch sections of MOS and resistors} -body {
    lrange [corner_of probe tt -mismatch] 1 4
} -result {{.lib cornerMOSlv.lib mos_tt_mismatch} {.lib cornerMOShv.lib mos_tt_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.lib cornerCAP.lib cap_typ}}

test runner-include {a relative include is made absolute from the deck's folder} -body {
    exec tclsh $runner probe tt -limits $limits -root $tree -write-only
    set handle [open [file join $tree build blocks probe_tt probe.sp]]
    set text [read $handle]
    close $handle
    regexp -line {^\.include (.*)$} $text -> path
    expr {$path eq [file join $tree spice probe.spice]}
} -result 1

test runner-unknown-corner {a corner that the limits do not give fails} -body {
    exec tclsh $runner probe nokit_hot -limits $limits -root $tree -write-only
} -returnCodes error -match glob -result {*unknown corner 'nokit_hot'*}

test runner-garbled-corner {a corner with a word for its supply fails} -body {
    exec tclsh $runner probe garbled -limits [file join $cases blocks_garbled.limits.toml] -root $tree -write-only
} -returnCodes error -match glob -result {*vdd is not a number*}

test runner-bad-process {a corner with an unknown process fails} -body {
    exec tclsh $runner probe wrong_process -limits [file join $cases blocks_garbled.limits.toml] -root $tree -write-only
} -returnCodes error -match glob -result {*unknown process 'nokit'*}

test runner-no-vpp {a corner without vpp fails} -body {
    exec tclsh $runner probe no_vpp -limits [file join $cases blocks_garbled.limits.toml] -root $tree -write-only
} -returnCodes error -match glob -result {*has no vpp*}

test runner-unreadable-line {a line that is not TOML fails} -body {
    exec tclsh $runner probe tt -limits [file join $cases blocks_broken.limits.toml] -root $tree -write-only
} -returnCodes error -match glob -result {*cannot read*}

test runner-missing-limits {a missing limits file fails} -body {
    exec tclsh $runner probe tt -limits [file join $cases nothing_here.toml] -root $tree -write-only
} -returnCodes error -match glob -result {*no limits file*}

test runner-crossing-bad-passive {a crossing with an unknown resistor corner fails} -body {
    exec tclsh $runner probe -process ss -vdd 1.08 -temp 0 -res low -vpp 3.0 -root $tree -write-only
} -returnCodes error -match glob -result {*unknown res corner 'low'*}

test runner-crossing-incomplete {a crossing without a temperature fails} -body {
    exec tclsh $runner probe -process ff -vdd 1.08 -vpp 3.0 -root $tree -write-only
} -returnCodes error -match glob -result {*has no temp*}

test runner-crossing-supply {a crossing with VDD above VPP fails} -body {
    exec tclsh $runner probe -process ff -vdd 1.32 -temp 85 -vpp 1.0 -root $tree -write-only
} -returnCodes error -match glob -result {*vpp 1.0 V lies outside*}

test runner-own-models {a deck that sets its own models fails} -body {
    exec tclsh $runner own_models tt -limits $limits -root $tree -write-only
} -returnCodes error -match glob -result {*sets its own models*}

test runner-own-supply {a deck that sets its own supply fails} -body {
    exec tclsh $runner own_supply tt -limits $limits -root $tree -write-only
} -returnCodes error -match glob -result {*sets its own supply*}

test runner-no-deck {a bench without a deck fails} -body {
    exec tclsh $runner nothing_here tt -limits $limits -root $tree -write-only
} -returnCodes error -match glob -result {*no deck*}


test runner-option {an extra option is written after the corner lines} -body {
    lrange [corner_of probe tt -option rshunt=1e12] end-1 end
} -result {{.param vdd=1.2 vpp=3.3} {.option rshunt=1e12}}

test runner-option-garbled {an extra option that is not NAME=NUMBER fails} -body {
    exec tclsh $runner probe tt -option rshunt -limits $limits -root $tree -write-only
} -returnCodes error -match glob -result {*needs NAME=NUMBER*}
