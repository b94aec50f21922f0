# Storage capacitors of the array netlist that a run simulates

# Map each storage node of gc_array to the instance of its capacitor
# The schematic names the capacitor of SN_r_c XC_r_c, and the extracted array
# numbers its devices, so a deck finds the instance by its node. Names are
# folded to lower case, as ngspice folds them.
proc capacitor_map {path} {
    set map [dict create]
    foreach words [array_elements $path] {
        set words [string tolower $words]
        if {[string index [lindex $words 0] 0] ne "x"} { continue }
        set model [lindex [lsearch -all -inline -not -glob [lrange $words 1 end] *=*] end]
        set plus [lindex $words 1]
        if {$model ne "cap_cmim" || ![regexp {^sn_\d+_\d+$} $plus]} { continue }
        if {[dict exists $map $plus]} {
            error "storage node $plus has two capacitors in $path"
        }
        dict set map $plus [lindex $words 0]
    }
    if {[dict size $map] == 0} {
        error "no storage capacitor of gc_array in $path"
    }
    return $map
}

# Words of every element line inside the gc_array subcircuit of a netlist,
# with continued lines joined
proc array_elements {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set elements {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} { continue }
        switch -- [string tolower [lindex $words 0]] {
            .subckt { set inside [expr {[string tolower [lindex $words 1]] eq "gc_array"}]; continue }
            .ends { set inside 0; continue }
        }
        if {$inside} { lappend elements $words }
    }
    return $elements
}

# Name each storage capacitor's inner node as the netlist has it
# Decks write the inner node of SN_r_c's capacitor as xmac.xarr.xc_r_c.1.
proc rename_capacitor_nodes {text map} {
    set result ""
    set rest $text
    while {[regexp -indices -nocase {xmac\.xarr\.xc_(\d+)_(\d+)\.1\M} $rest match row col]} {
        set node sn_[string range $rest {*}$row]_[string range $rest {*}$col]
        if {![dict exists $map $node]} {
            error "the netlist has no capacitor on $node"
        }
        append result [string range $rest 0 [expr {[lindex $match 0] - 1}]]
        append result "xmac.xarr.[dict get $map $node].1"
        set rest [string range $rest [expr {[lindex $match 1] + 1}] end]
    }
    return $result$rest
}
