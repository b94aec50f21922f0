#!/usr/bin/env tclsh
# Preamp pair gm/ID in the sense amplifier

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set tables [file join $root build gmid]
set netlist [file join $root spice sense_amp.spice]
set runs [file join $root build run gmid direct]

# Set the read lines below VDDS as at sense enable
set drop 0.15
set columns 16

# Set the band, its margin and the agreement with the program
set low 10.5
set high 19.5
set agreement 0.5
set current_tolerance 0.03

# Take the resistor and capacitor corners of the sign-off corners
set passive {
    tt        {typ typ}
    slow_cold {wcs wcs}
    fast_hot  {bcs bcs}
    sf_cold   {typ typ}
    fs_hot    {typ typ}
}

proc fail {message} {
    puts stderr "direct: FAIL: $message"
    exit 1
}

proc usage {} {
    puts stderr "usage: direct.tcl ?-tables DIR? ?-netlist FILE? ?-drop VOLTS?"
    exit 2
}

# Read the arguments
if {[llength $argv] % 2} {
    usage
}
foreach {key value} $argv {
    switch -- $key {
        -tables {set tables $value}
        -netlist {set netlist $value}
        -drop {set drop $value}
        default usage
    }
}

# Read the sizing line and the pair
if {![file isfile $netlist]} {
    fail "netlist $netlist does not exist"
}
set channel [open $netlist r]
set text [read $channel]
close $channel
set form {\*\s*gmid preamp:\s*id_fast=(\S+)u\s+id_lp=(\S+)u\s+gmid_fast=\S+\s+->\s+w=(\S+)u\s+l=(\S+)u}
if {![regexp -line $form $text -> fast lp width length]} {
    fail "no readable '* gmid preamp:' line in $netlist"
}
if {![regexp -line -nocase {^\s*XMINP\s.*\sw=(\S+)u\s+l=(\S+)u} $text -> pair_width pair_length]} {
    fail "no XMINP with w= and l= in microns in $netlist"
}
if {$pair_width != $width || $pair_length != $length} {
    fail "XMINP has w=${pair_width}u l=${pair_length}u, the sizing line w=${width}u l=${length}u"
}
set fast [expr {$fast * 1e-6}]
set lp [expr {$lp * 1e-6}]
puts "direct: XMINP w=${width}u l=${length}u, lines at VDD - $drop V"

# Write the deck of one corner
# One bias drives the sixteen amplifiers of each mode, as XBIAS does in the macro.
proc write_deck {path corner process vdd temp} {
    global netlist passive drop columns root
    lassign [dict get $passive $corner] res cap
    set lines [list "Preamp pair gm/ID at the settled bias, $corner"]
    lappend lines ".lib cornerMOSlv.lib mos_$process"
    lappend lines ".lib cornerRES.lib res_$res"
    lappend lines ".lib cornerCAP.lib cap_$cap"
    lappend lines ".temp $temp"
    lappend lines ".include [file join $root spice bias.spice]"
    lappend lines ".include $netlist"
    lappend lines ".param vdd=$vdd"
    lappend lines "vsup vdd 0 {vdd}"
    lappend lines "vline line 0 {vdd-$drop}"
    lappend lines "ron vdd on 200"
    lappend lines "roff off 0 200"

    foreach mode {fast lp} tailf {on off} lpq {off on} {
        lappend lines "xbias_$mode vbn_$mode vdd 0 bias"
        lappend lines "xcvbn_$mode vbn_$mode 0 cparasitic c=24f"
        lappend lines "rref_$mode line rref_$mode 150"
        lappend lines "xcref_$mode rref_$mode 0 cap_cmim w=20u l=20u"
        for {set column 0} {$column < $columns} {incr column} {
            set name ${mode}$column
            lappend lines "rbl_$name line rbl_$name 3k"
            lappend lines "xsa_$name rbl_$name rref_$mode vbn_$mode on $tailf $lpq off dout_$name vdd vdd 0 sense_amp"
            lappend lines "xdout_$name dout_$name 0 cparasitic c=20f"
        }
    }

    lappend lines ".option method=gear reltol=1e-4"
    lappend lines ".control"
    lappend lines "op"
    foreach mode {fast lp} {
        set device "@n.xsa_${mode}0.xminp.nsg13_lv_nmos"
        lappend lines "let vbn_$mode = v(vbn_$mode)"
        lappend lines "let id_$mode = $device\[ids\]"
        lappend lines "let gmid_$mode = $device\[gm\]/$device\[ids\]"
        lappend lines "let vds_$mode = $device\[vds\]"
        lappend lines "let vsb_$mode = v(xsa_${mode}0.tail)"
        lappend lines "print vbn_$mode id_$mode gmid_$mode vds_$mode vsb_$mode"
    }
    lappend lines ".endc"
    lappend lines ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Look the same points up in the tables
set currents [gmid::corner_currents [gmid::corner_names] $fast $lp $::gmid::tracking]
set program [dict create]
foreach corner [gmid::corner_names] {
    if {[catch {gmid::read_table [gmid::table_file $tables $corner nmos $length]} table]} {
        fail $table
    }
    foreach mode {fast lp} {
        set idw [expr {[dict get $currents $corner $mode] / $width}]
        if {[catch {gmid::at_idw $table $idw} point]} {
            fail $point
        }
        dict set program $corner $mode [dict get $point gm_id]
    }
}

# Simulate every corner, one ngspice at a time
set simulated [dict create]
foreach {corner process vdd temp} $::gmid::corners {
    set rundir [file join $runs $corner]
    file mkdir $rundir
    set deck [file join $rundir preamp_gmid.sp]
    write_deck $deck $corner $process $vdd $temp
    puts "direct: simulating $corner"
    if {[catch {exec [file join $root tools spicerun] $deck $rundir 2>@1} report]} {
        puts stderr $report
        fail "the $corner run failed, see [file join $rundir run.log]"
    }
    set figures [dict create]
    foreach line [split $report \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {vbn_fast id_fast gmid_fast vsb_fast vbn_lp id_lp gmid_lp vsb_lp} {
        if {![dict exists $figures $name] || ![gmid::number [dict get $figures $name]]} {
            fail "$corner printed no $name"
        }
    }
    dict set simulated $corner $figures
}

# Compare and report
set errors {}
puts "direct: ID per device in uA and gm/ID in S/A, program and simulation"
puts [format "  %-10s %6s | %-27s | %-27s" "" "" fast lp]
puts [format "  %-10s %6s | %6s %6s %6s %6s | %6s %6s %6s %6s" corner vbn_V \
    id_prg id_sim gm_prg gm_sim id_prg id_sim gm_prg gm_sim]
foreach corner [gmid::corner_names] {
    set figures [dict get $simulated $corner]
    set row [list $corner [dict get $figures vbn_fast]]
    foreach mode {fast lp} {
        set table_value [dict get $program $corner $mode]
        set sim_value [dict get $figures gmid_$mode]
        lappend row [expr {[dict get $currents $corner $mode] * 1e6}] \
            [expr {[dict get $figures id_$mode] * 1e6}] $table_value $sim_value
        if {abs($sim_value - $table_value) > $agreement} {
            lappend errors [format "%s %s: simulated gm/ID %.2f S/A, program %.2f S/A" \
                $corner $mode $sim_value $table_value]
        }
        if {$sim_value < $low || $sim_value > $high} {
            lappend errors [format "%s %s: simulated gm/ID %.2f S/A is outside %.1f to %.1f S/A" \
                $corner $mode $sim_value $low $high]
        }
        set drawn [dict get $figures id_$mode]
        set assumed [dict get $currents $corner $mode]
        if {abs($drawn / $assumed - 1) > $current_tolerance} {
            lappend errors [format "%s %s: the pair draws %.2f uA, the program assumes %.2f uA" \
                $corner $mode [expr {$drawn * 1e6}] [expr {$assumed * 1e6}]]
        }
    }
    puts [format "  %-10s %6.3f | %6.2f %6.2f %6.2f %6.2f | %6.2f %6.2f %6.2f %6.2f" {*}$row]
}

# Print the tracking the simulation gives, for gmid::tracking
set tracking {}
set reference [dict get $simulated tt id_fast]
foreach corner [gmid::corner_names] {
    lappend tracking $corner [format %.3f [expr {[dict get $simulated $corner id_fast] / $reference}]]
}
puts "direct: simulated tracking {$tracking}"

if {[llength $errors] > 0} {
    fail [join $errors "; "]
}
puts "direct: pass"
