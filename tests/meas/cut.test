# Mismatch draws of the margin benches' macro

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# Draws of each kit cell an instance, as many as its subcircuit's text holds
set kit_draws {sg13_lv_nmos 24 sg13_lv_pmos 24 sg13_hv_nmos 24 sg13_hv_pmos 24 cap_cmim 1 rppd 3}

# Read every subcircuit of spice/ as its instances in netlist order
proc read_cells {} {
    set cells [dict create]
    foreach path [lsort [glob -directory [file join $::root spice] *.spice]] {
        set channel [open $path r]
        set text [string map {"\n+" " "} [read $channel]]
        close $channel
        set name ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [regsub {;.*$} $line ""]]
            switch -glob -- [string tolower [lindex $words 0]] {
                .subckt { set name [lindex $words 1]; dict set cells $name {} }
                .ends { set name "" }
                x* {
                    if {$name eq ""} { continue }
                    set cell [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
                    dict lappend cells $name [list [string tolower [lindex $words 0]] $cell]
                }
            }
        }
    }
    return $cells
}

# Walk a cell in netlist order and give each kit device the draws made before it
proc walk {cells cell path stateName} {
    upvar $stateName state
    foreach entry [dict get $cells $cell] {
        lassign $entry instance child
        if {$child eq "mos_draws"} {
            dict incr state count 24
        } elseif {[dict exists $::kit_draws $child]} {
            dict set state devices $path.$instance [dict get $state count]
            dict incr state count [dict get $::kit_draws $child]
        } elseif {[dict exists $cells $child]} {
            walk $cells $child $path.$instance state
        }
    }
}

proc draws_of {top} {
    set state [dict create count 0 devices {}]
    walk [read_cells] $top xmac state
    return $state
}

test cut-mos-draws {a left-out transistor's stand-in makes the 24 draws of a kit MOS} -body {
    set channel [open [file join $root spice row_decoder_margin.spice] r]
    set text [read $channel]
    close $channel
    regexp {\.subckt mos_draws .*?\.ends} $text body
    regexp -all {agauss\(} $body
} -result 24

test cut-draws {every device of the cut macro draws as in the whole macro, and 736 transistors are gone: 288 of the idle rows and 448 of the write registers} -body {
    set whole [draws_of mesogc]
    set cut [draws_of mesogc_margin]
    set moved 0
    dict for {device before} [dict get $cut devices] {
        if {[dict get $whole devices $device] != $before} { incr moved }
    }
    list [expr {[dict size [dict get $whole devices]] - [dict size [dict get $cut devices]]}] \
        $moved [expr {[dict get $whole count] == [dict get $cut count]}]
} -result {736 0 1}
