# Storage capacitor map of the array netlist

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tools bench netlist.tcl]

proc map_of {name} {
    capacitor_map [file join $::cases netlist_$name.spice]
}

set line ".ic v(xmac.xarr.sn_0_0)=0.9 v(xmac.xarr.xc_0_0.1)=0.9 v(xmac.xarr.xc_0_1.1)=0 v(xmac.xbias.xcvbn.1)=0.36"

test netlist-schematic {the schematic's capacitors keep their names} -body {
    map_of schematic
} -result {sn_0_0 xc_0_0 sn_0_1 xc_0_1}

test netlist-extracted {numbered capacitors are found by their node, over a continued line and past another subcircuit} -body {
    map_of extracted
} -result {sn_0_1 x4 sn_0_0 x12}

test netlist-rename-schematic {the schematic leaves a deck's names as they are} -body {
    rename_capacitor_nodes $line [map_of schematic]
} -result $line

test netlist-rename-extracted {each inner node takes its own capacitor, not its neighbour's, and other nodes stay} -body {
    rename_capacitor_nodes $line [map_of extracted]
} -result ".ic v(xmac.xarr.sn_0_0)=0.9 v(xmac.xarr.x12.1)=0.9 v(xmac.xarr.x4.1)=0 v(xmac.xbias.xcvbn.1)=0.36"

test netlist-rename-missing {a storage node the netlist lacks fails} -body {
    rename_capacitor_nodes ".ic v(xmac.xarr.xc_3_5.1)=0.9" [map_of extracted]
} -returnCodes error -match glob -result {*no capacitor on sn_3_5*}

test netlist-twice {a storage node with two capacitors fails} -body {
    map_of twice
} -returnCodes error -match glob -result {*two capacitors*}

test netlist-garbled {a netlist whose capacitors are not cap_cmim fails} -body {
    map_of garbled
} -returnCodes error -match glob -result {*no storage capacitor*}

test netlist-no-file {a missing netlist fails} -body {
    map_of absent
} -returnCodes error -match glob -result {*no netlist*}
