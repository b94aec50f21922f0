#!/usr/bin/env tclsh
# Type out the mesogc top netlist

set here [file dirname [info script]]
set rows 16
set cols 16

# Take the RREF precharge count from the array netlist
set array [open [file join $here gc_array.spice] r]
set header [read $array 2000]
close $array
if {![regexp {(\d+) precharge blocks on RREF at least} $header -> ref_precharge]} {
    puts stderr "mesogc.tcl: gc_array.spice does not give the RREF precharge count"
    exit 1
}
# spice/precharge_ref.spice is sized for 40 blocks
if {$ref_precharge > 40} {
    puts stderr "mesogc.tcl: gc_array.spice asks for $ref_precharge RREF precharge blocks; precharge_ref has 40"
    exit 1
}

# Stand-in of the margin benches' write driver: WCLK's load, DIN's hold delay,
# SB's delay from WCLK and its RC
array set write_standin {load 1.79f hold 0.4n clock 80p r 2k c 20f}

# Estimated wire loads (fF), 0.2 fF/um over the routed length
# The array's own nets (RBL, WBL, RWLB, WWL, RREF, RTBL, RTWLB) take their wire
# from the extracted layout of gc_array, so they get no estimate here.
array set wire {
    RP 10 WP 10 AQ 10 PREB 24 PREBF 24 TAILEN 20 TAILF 20 LPQ 20 SE 24 WCLK 24
    VBN 24 WSELB 4
}

proc bus {name count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} { lappend names $name$index }
    return $names
}

proc wrap {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {[string length $line] + [string length $word] > 76} {
            lappend lines $line
            set line "+"
        }
        if {$line ne ""} { append line " " }
        append line $word
    }
    lappend lines $line
    return [join $lines \n]
}

# Read the body of a leaf block's subcircuit from its file under spice/
proc subckt_body {cell} {
    global here
    set channel [open [file join $here $cell.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp "\\.subckt $cell .*?\\.ends" $text body]} {
        error "$cell.spice has no $cell"
    }
    return $body
}

# Count the transistors of the level shifter
proc shifter_transistors {} {
    return [regexp -all -line {^X\S*(\s+\S+){4}\s+sg13_} [subckt_body wl_shifter]]
}

# Split the write driver into its register transistors and its bitline buffer
# The buffer is the transistors named XB, which must come last, so that the
# draws of the register's transistors come first in the stand-in too.
proc write_driver_parts {} {
    set body [subckt_body write_driver]
    set register 0
    set buffer {}
    foreach line [regexp -all -inline -line {^X\S*(?:\s+\S+){4}\s+sg13_.*$} $body] {
        if {[string match XB* $line]} {
            lappend buffer [string trimright [regsub {\s*;.*$} $line ""]]
        } elseif {[llength $buffer] > 0} {
            error "write_driver.spice has a register transistor after its buffer"
        } else {
            incr register
        }
    }
    if {$register == 0 || [llength $buffer] == 0} {
        error "write_driver.spice has no register or no buffer"
    }
    return [list $register $buffer]
}

# Type out the write driver of the margin benches
# Its data register is an ideal master-slave pair on WCLK, which takes DIN at
# the rise of WCLK as the register does, and the bitline buffer is the write
# driver's own. DIN reaches the master through an ideal delay in place of the
# register's hold delay, because WCLK rises after the next DIN may change.
# WCLK keeps the register's input load, 1.79 fF at tt and within 6% of it at
# fast_hot and slow_cold (benches/blocks/write_clock_load.sp). The
# delay and RC on SB give WBL the register's delay from WCLK at tt, and WBL
# comes 81 ps early at slow_cold and 34 ps late at fast_hot
# (benches/blocks/write_standin.sp).
proc write_driver_margin {out} {
    lassign [write_driver_parts] register buffer
    puts $out "* write driver of the margin benches, its data register ideal"
    puts $out ".subckt write_driver_margin DIN WCLK WBL VDD VSS"
    for {set index 1} {$index <= $register} {incr index} {
        puts $out "XD$index VSS mos_draws"
    }
    puts $out "CWCLK WCLK VSS $::write_standin(load)"
    puts $out "EDIN DINB VSS DIN VSS 1"
    puts $out "TDIN DINB VSS DIND VSS z0=1k td=$::write_standin(hold)"
    puts $out "RDIN DIND VSS 1k"
    puts $out "BMA MA VSS I={1m*(0.5-0.5*tanh((v(WCLK)-0.5*v(VDD))/0.03))*(v(MA)-v(DIND))}"
    puts $out "CMA MA VSS 10f"
    puts $out "BSA SA VSS I={1m*(0.5+0.5*tanh((v(WCLK)-0.5*v(VDD))/0.03))*(v(SA)-v(MA))}"
    puts $out "CSA SA VSS 10f"
    puts $out "ESB SBI VSS SA VSS 1"
    puts $out "TSB SBI VSS SBD VSS z0=1k td=$::write_standin(clock)"
    puts $out "RSBD SBD VSS 1k"
    puts $out "ESBD SBE VSS SBD VSS 1"
    puts $out "RSB SBE SB $::write_standin(r)"
    puts $out "CSB SB VSS $::write_standin(c)"
    foreach line $buffer { puts $out $line }
    puts $out ".ends write_driver_margin\n"
}

# Type out a top netlist whose decoder drives the given rows
# The other rows keep their cells, with RWLB tied to VDD and WWL to VSS, the
# levels at which their drivers and level shifters hold them when idle. Their
# level shifters leave only their mismatch draws (mos_draws in
# row_decoder_margin.spice), so that every device kept draws as in the whole
# macro at the same seed.
proc top {path title name decoder_cell driven {metered 0}} {
    global rows cols wire ref_precharge
    # Each block's supply, or its own supply port where the netlist is metered
    set supply [dict create control VDD decoder VDD shifter VDD array VDD \
        precharge VDDS sense VDDS output VDD write VDD bias VDDS]
    set meters {}
    if {$metered} {
        dict for {block net} $supply {
            dict set supply $block ${net}_[string toupper $block]
            lappend meters ${net}_[string toupper $block]
        }
    }
    dict with supply {}
    set writer [expr {[llength $driven] < $rows ? "write_driver_margin" : "write_driver"}]
    set out [open $path w]
    puts $out "* $title"
    puts $out "* Generated by spice/mesogc.tcl; edit the script, not this file."
    puts $out ""
    if {[llength $driven] < $rows} {
        puts $out "* level shifter of a row without drivers"
        puts $out ".subckt wl_shifter_idle VSS"
        for {set index 1} {$index <= [shifter_transistors]} {incr index} {
            puts $out "XD$index VSS mos_draws"
        }
        puts $out ".ends wl_shifter_idle\n"
        write_driver_margin $out
    }
    puts $out [wrap [concat .subckt $name VDD VDDS VPP VSS CLK [bus A 4] REN WEN LP [bus DIN $cols] [bus DOUT $cols] $meters]]

    puts $out "\n* control and row decoder"
    puts $out [wrap [concat XCTL CLK REN WEN LP [bus A 4] RTBL RTWLB [bus AQ 4] RP WP TAILEN TAILF LPQ PREB PREBF SE WCLK $control VSS control]]
    set rwlb [lmap row $driven { string cat RWLB $row }]
    set wselb [lmap row $driven { string cat WSELB $row }]
    puts $out [wrap [concat XDEC [bus AQ 4] RP WP $rwlb $wselb RTWLB $decoder VSS $decoder_cell]]

    puts $out "\n* write wordline level shifters"
    for {set row 0} {$row < $rows} {incr row} {
        if {$row in $driven} {
            puts $out "XWL$row WSELB$row WWL$row $shifter VPP VSS wl_shifter"
        } else {
            puts $out "XWL$row VSS wl_shifter_idle"
        }
    }

    # Tie the rows without drivers to their idle levels
    set rwlb {}
    set wwl {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend rwlb [expr {$row in $driven ? "RWLB$row" : $decoder}]
        lappend wwl [expr {$row in $driven ? "WWL$row" : "VSS"}]
    }
    puts $out "\n* array with its replica column"
    puts $out [wrap [concat XARR $rwlb $wwl [bus RBL $cols] [bus WBL $cols] RREF RTBL RTWLB $array VSS gc_array]]

    puts $out "\n* bitline precharge"
    for {set col 0} {$col < $cols} {incr col} {
        puts $out "XPRE$col RBL$col PREB PREBF $precharge precharge"
    }
    puts $out "\n* RREF needs $ref_precharge precharge blocks' legs to restore as fast as a bitline, and gets 40"
    puts $out "XPRR RREF PREB PREBF $precharge precharge_ref"
    puts $out "XPRT RTBL PREB PREBF $precharge precharge"

    puts $out "\n* sense amplifiers and write drivers"
    for {set col 0} {$col < $cols} {incr col} {
        puts $out "XSA$col RBL$col RREF VBN TAILEN TAILF LPQ SE DOUT$col $sense $output VSS sense_amp"
    }
    for {set col 0} {$col < $cols} {incr col} {
        puts $out "XWD$col DIN$col WCLK WBL$col $write VSS $writer"
    }

    puts $out "\n* tail bias"
    puts $out "XBIAS VBN $bias VSS bias"

    puts $out "\n* estimated wire loads"
    foreach net [concat $wselb [bus AQ 4]] {
        regexp {^[A-Z]+} $net line
        puts $out "XCW_$net $net VSS cparasitic c=$wire($line)f"
    }
    foreach net {RP WP PREB PREBF TAILEN TAILF LPQ SE WCLK VBN} {
        puts $out "XCW_$net $net VSS cparasitic c=$wire($net)f"
    }
    puts $out ".ends $name"
    close $out
}

# Type out the whole macro
set all {}
for {set row 0} {$row < $rows} {incr row} { lappend all $row }
top [file join $here mesogc.spice] "mesogc, 16 words of 16 bits" mesogc row_decoder $all
puts "mesogc.tcl: wrote spice/mesogc.spice; RREF needs $ref_precharge precharge blocks and has 40"

# Type out the whole macro with a supply port for each block, for the energy split
top [file join $here mesogc_meter.spice] "mesogc with a supply port a block" mesogc_meter row_decoder $all 1
puts "mesogc.tcl: wrote spice/mesogc_meter.spice"

# Take the driven rows of the margin benches from their decoder's ports
set decoder [open [file join $here row_decoder_margin.spice] r]
set text [read $decoder]
close $decoder
if {![regexp -line {^\.subckt row_decoder_margin (.*)$} $text -> ports]} {
    puts stderr "mesogc.tcl: row_decoder_margin.spice has no row_decoder_margin"
    exit 1
}
set margin_rows [lmap port [lsearch -all -inline -regexp $ports {^RWLB\d+$}] { string range $port 4 end }]

# Type out the macro of the margin benches
top [file join $here mesogc_margin.spice] "mesogc of the margin benches, rows $margin_rows driven" \
    mesogc_margin row_decoder_margin $margin_rows
puts "mesogc.tcl: wrote spice/mesogc_margin.spice; rows $margin_rows driven"
