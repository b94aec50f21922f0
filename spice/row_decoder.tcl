#!/usr/bin/env tclsh
# Type out the row decoder netlist

set here [file dirname [info script]]
set gates {
* static gates
.subckt dec_inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dec_inv

* predecoder NOR
* The PMOS stack holds a selected line high while RP switches the row gates
* on it. With 0.6 um pull-ups the line sagged enough to shorten the read pulse
* by 13 ps at slow_cold.
.subckt dec_nor2 A B Y VDD VSS
XPA M A VDD VDD sg13_lv_pmos w=1u l=0.13u
XPB Y B M VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends dec_nor2

* write select NAND
* The address changes only while WP is low, so the A and B pull-ups are minimum.
.subckt dec_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=0.6u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=0.6u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends dec_nand3

* row select NAND of the read driver
* RP (input C) ends the pulse by pulling N1 up, so its PMOS is the strong one.
* RP drives sixteen of these and the replica's, so its input is kept small.
* The address changes only while RP is low and that PMOS holds N1 high, so the
* A and B pull-ups are minimum.
.subckt dec_rwl_nand A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends dec_rwl_nand

* read wordline driver
* The last NMOS sinks the read current of a whole row, sixteen cells and the
* row's reference devices, with about 0.1 V on RWLB.
.subckt dec_rwl A B C RWLB VDD VSS
X1 A B C N1 VDD VSS dec_rwl_nand
XP2 N2 N1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=3u l=0.13u
* The pull-up ends the read pulse
XP3 RWLB N2 VDD VDD sg13_lv_pmos w=8u l=0.13u
XN3 RWLB N2 VSS VSS sg13_lv_nmos w=16u l=0.13u
.ends dec_rwl

* select NAND of the replica driver
* The replica keeps 0.6 um pull-ups on A and B, where the rows have minimum
* ones, because its N1 load sets the read pulse. Its C input is the rows'.
.subckt dec_rwl_replica_nand A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPC Y C VDD VDD sg13_lv_pmos w=1u l=0.13u
XNA Y A M1 VSS sg13_lv_nmos w=1.2u l=0.13u
XNB M1 B M2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends dec_rwl_replica_nand

* replica read wordline driver
* RTWLB carries only the timing devices and its wire, so the driver is about
* a quarter of a row's. Its fall stays ahead of a data row's, and its return
* about level with it, so SE, which follows the return, fires once RWLB is back.
.subckt dec_rwl_replica C RWLB VDD VSS
X1 VDD VDD C N1 VDD VSS dec_rwl_replica_nand
XP2 N2 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 N2 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XP3 RWLB N2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XN3 RWLB N2 VSS VSS sg13_lv_nmos w=4u l=0.13u
.ends dec_rwl_replica
}

# Count the transistors of a gate, through the gates it instances
proc transistors {name} {
    global gates
    if {![regexp "\\.subckt $name .*?\\.ends $name" $gates body]} {
        error "no gate $name"
    }
    set count 0
    foreach line [lrange [split $body \n] 1 end-1] {
        if {[string index $line 0] ne "X"} { continue }
        set cell [lindex [lsearch -all -inline -not -glob $line *=*] end]
        incr count [expr {[string match sg13_* $cell] ? 1 : [transistors $cell]}]
    }
    return $count
}

# Type out one gate a row on the predecoded selects and an enable
# A row outside driven gets the gate's stand-in, which has no output.
proc row_gates {out prefix enable output cell driven} {
    for {set row 0} {$row < 16} {incr row} {
        set selects "PL[expr {$row % 4}] PH[expr {$row / 4}] $enable"
        if {$row in $driven} {
            puts $out "$prefix$row $selects $output$row VDD VSS $cell"
        } else {
            puts $out "$prefix$row $selects VSS ${cell}_idle"
        }
    }
}

# Type out a decoder that drives the given rows
# The gates of every other row become stand-ins that keep their input load
# and their mismatch draws, and the row has no outputs.
proc decoder {out name driven} {
    # Port list
    set ports "A0 A1 A2 A3 RP WP"
    foreach row $driven { append ports " RWLB$row" }
    foreach row $driven { append ports " WSELB$row" }
    append ports " RTWLB VDD VSS"
    puts $out ".subckt $name $ports"

    # Complement the address
    puts $out "\n* address complements"
    for {set bit 0} {$bit < 4} {incr bit} {
        puts $out "XAB$bit A$bit AB$bit VDD VSS dec_inv"
    }

    # Predecode each pair of address bits
    puts $out "\n* 2-to-4 predecoders"
    foreach {group hi lo} {L 1 0 H 3 2} {
        for {set code 0} {$code < 4} {incr code} {
            set high [expr {($code & 2) ? "AB$hi" : "A$hi"}]
            set low [expr {($code & 1) ? "AB$lo" : "A$lo"}]

            # Put a true bit on the supply side of the PMOS stack
            # Where a true bit falls one gate ahead of the other bit's
            # complement rising, the output glitches high. The glitch is about
            # a third as high when the stack's middle node starts low.
            set pins [list $high $low]
            if {[string match AB* $high] && ![string match AB* $low]} {
                set pins [list $low $high]
            }
            puts $out "XP$group$code $pins P$group$code VDD VSS dec_nor2"
        }
    }

    # Read and write row gates
    puts $out "\n* read wordline drivers"
    row_gates $out XRW RP RWLB dec_rwl $driven
    puts $out "\n* replica read wordline"
    puts $out "XRWT RP RTWLB VDD VSS dec_rwl_replica"
    puts $out "\n* write selects to the level shifters"
    row_gates $out XWS WP WSELB dec_nand3 $driven
    puts $out ".ends $name"
}

# Type out the whole decoder
set out [open [file join $here row_decoder.spice] w]
puts $out "* mesogc row decoder"
puts $out "* Generated by spice/row_decoder.tcl; edit the script, not this file."
puts $out $gates
set rows {}
for {set row 0} {$row < 16} {incr row} { lappend rows $row }
decoder $out row_decoder $rows
close $out
puts "row_decoder.tcl: wrote spice/row_decoder.spice"

# Type out the decoder of the margin benches, which address rows 12 to 15 only
set margin_rows {12 13 14 15}
set out [open [file join $here row_decoder_margin.spice] w]
puts $out "* mesogc row decoder of the margin benches, driving rows $margin_rows only"
puts $out "* Generated by spice/row_decoder.tcl; edit the script, not this file."
puts $out {
* mismatch draws of one transistor left out
* An instance of a kit MOS subcircuit moves the draws of every later device
* by 24 agauss calls, as many as its text holds over all its .if branches. A
* transistor left out draws here instead, so that each device kept gets the
* draw it has in the whole macro at the same seed.}
puts $out ".subckt mos_draws VSS"
puts $out "RDRAW VSS VSS r='1e12+[join [lrepeat 24 agauss(0,1,1)] +]'"
puts $out ".ends mos_draws"

puts $out {
* stand-ins for the gates of the rows without drivers
* Each keeps the input load of its NAND with B low and the output high,
* the charge of a pin over a full swing at tt from
* benches/blocks/decoder_load.sp, which lies within 7% of it at fast_hot and
* slow_cold.}
puts $out ".subckt dec_nand3_idle A B C VSS"
puts $out "CA A VSS 0.78f"
puts $out "CB B VSS 0.80f"
puts $out "CC C VSS 1.84f"
for {set index 1} {$index <= [transistors dec_nand3]} {incr index} {
    puts $out "XD$index VSS mos_draws"
}
puts $out ".ends dec_nand3_idle"
puts $out "\n.subckt dec_rwl_nand_idle A B C VSS"
puts $out "CA A VSS 1.35f"
puts $out "CB B VSS 1.28f"
puts $out "CC C VSS 2.42f"
for {set index 1} {$index <= [transistors dec_rwl_nand]} {incr index} {
    puts $out "XD$index VSS mos_draws"
}
puts $out ".ends dec_rwl_nand_idle"
puts $out "\n.subckt dec_rwl_idle A B C VSS"
puts $out "X1 A B C VSS dec_rwl_nand_idle"
for {set index 1} {$index <= [transistors dec_rwl] - [transistors dec_rwl_nand]} {incr index} {
    puts $out "XD$index VSS mos_draws"
}
puts $out ".ends dec_rwl_idle\n"
decoder $out row_decoder_margin $margin_rows
close $out
puts "row_decoder.tcl: wrote spice/row_decoder_margin.spice"
