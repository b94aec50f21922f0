#!/usr/bin/env tclsh
# Type out the read access, current and energy testbench

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools bench stimulus.tcl]

set period 5.0
set ones 15
set zeros 0
set background 14

# Write both words fresh, then alternate them so DOUT flips on every read:
# fast, fast, low power, low power, fast, each read bounded to its own window
# Rows 15 and 0 differ in every address bit, and each read's cycle also takes
# the next operation's address, so every read flips all four address lines
# twice. r5 is a fast read right after a low-power one.
set ops {}
set measured {}
set time [expr {$stimulus::idle_end + $period}]
foreach {kind row data lp name} [list \
        write $ones 1 0 "" write $zeros 0 0 "" read $zeros 0 0 "" \
        read $ones 1 0 r1 read $zeros 0 0 r2 read $ones 1 1 r3 read $zeros 0 1 r4 \
        read $ones 1 0 r5] {
    set din [expr {$kind eq "write" ? [lrepeat 16 [expr {$data ? "vdd" : "0"}]] : {}}]
    lappend ops [list $time $kind $row $din $lp]
    set cycles [expr {$lp ? 3 : 1}]
    if {$name ne ""} { lappend measured $name $row $data $time [expr {$time + $cycles * $period}] $lp }
    for {set nop 1} {$nop < $cycles} {incr nop} {
        lappend ops [list [expr {$time + $nop * $period}] nop 0 {} 0]
    }
    set time [expr {$time + $cycles * $period}]
}

# A read of the zeros word follows r5, so its inputs arrive inside r5's cycle
# as r2's do in r1's. The run stops just past its edge, because each read's
# energy measure finds its window's end.
lappend ops [list $time read $zeros {} 0]
set stop [expr {$time + 0.1}]

set deck {}
proc emit {line} { lappend ::deck $line }
emit [join [stimulus::deck_head "mesogc read access, current and energy" \
    benches/read.tcl $ops [list $ones $zeros]] \n]

emit "\n* settled start: VBN flat over the end of the idle, background ones in place"
emit [join [stimulus::idle_measures $background [lindex $measured 3]] \n]
foreach {name row data start stop_read lp} $measured {
    emit [stimulus::vbn_at_se $name $start $stop_read]
}

emit "\n* access: read wordline at 50% to DOUT at 50%, both ends of the word"
emit [join [stimulus::access_measures $measured] \n]
set fast_clock {}
set slow_clock {}
foreach {name row data start stop_read lp} $measured {
    set clock "(max(first_$name,last_$name)-${start}e-9)"
    if {$lp} { lappend slow_clock $clock } else { lappend fast_clock $clock }
}
emit "\n* read pulse against SE: RWLB back at 50% less SE at 50%, worst read"
set reads {}
foreach {name row data start stop_read lp} $measured { lappend reads $name $row $start $stop_read }
emit [join [stimulus::pulse_past_se $reads] \n]
emit "\n* CLK at 50% to DOUT at 50%, for the datasheet"
emit ".meas tran clk_to_dout_fast_ns param='1e9*[stimulus::worst $fast_clock]'"
emit ".meas tran clk_to_dout_lp_ns param='1e9*[stimulus::worst $slow_clock]'"

# RREF against a fresh '1' bitline, from the RWLB edge to SE of the first read
lassign [lrange $measured 0 5] name row - start stop_read
set se "when v(xmac.se)={vdd/2} rise=1 from=${start}n to=${stop_read}n"
set edge "when v(xmac.rwlb$row)={vdd/2} fall=1 from=${start}n to=${stop_read}n"
emit "\n* RREF fall over a fresh '1' bitline's fall, first read"
emit ".meas tran rbl_edge find v(xmac.rbl0) $edge"
emit ".meas tran rbl_se find v(xmac.rbl0) $se"
emit ".meas tran rref_edge find v(xmac.rref) $edge"
emit ".meas tran rref_se find v(xmac.rref) $se"
emit ".meas tran rate_ratio param='(rref_edge-rref_se)/(rbl_edge-rbl_se)'"

# Charge and energy of every read, each over its own window
set fast_reads {}
set lp_reads {}
set windows [dict create]
emit "\n* charge of every supply over each read's window, and its energy"
foreach {name row data start stop_read lp} $measured {
    emit [join [stimulus::read_charge $name $start $stop_read] \n]
    if {$lp} { lappend lp_reads $name } else { lappend fast_reads $name }
    dict set windows $name [expr {$stop_read - $start}]
}
emit "\n* fast-mode read energy: the worst fast read"
emit [stimulus::worst_energy energy_fast_pj $fast_reads]
emit "\n* low-power read energy, for the datasheet: the worse low-power read"
emit [stimulus::worst_energy energy_lp_pj $lp_reads]

# r3 follows a fast read and draws less VDDS than r4, a low-power read after
# a low-power read, so the share is judged on both pairs
emit "\n* sense current: VDDS charge over each read's window, low power over fast, worse pair"
set pairs {}
foreach {lp fast} {r3 r1 r4 r2} {
    lappend pairs $lp [dict get $windows $lp] $fast [dict get $windows $fast]
}
emit [stimulus::sense_share lp_current_pct $pairs]

emit "\n* The run skips the operating point: every node starts at zero with the"
emit "* supplies, and the latches, the array and the bias start at their initial"
emit "* conditions. An operating point at slow_cold failed gmin and source"
emit "* stepping, and ngspice's fallback dropped the bias levels (doc/failures.md)."
emit "* The step may grow to $stimulus::tmax ns in the idle, where nothing switches."
emit ".tran 50p ${stop}n 0 ${stimulus::tmax}n uic"
emit ".end"
set out [open [file join $here read.sp] w]
puts $out [join $deck \n]
close $out
puts "read.tcl: wrote benches/read.sp"

# The same deck with a supply source for each block, for the energy split
# A block's charge is its source's over each fast read's window, the windows
# of energy_fast_pj. Zero-volt meters in series with VDD and VDDS stalled the
# supply ramp for minutes, so each block has a ramp of its own.
set blocks {VDD_CONTROL VDD_DECODER VDD_SHIFTER VDD_ARRAY VDDS_PRECHARGE VDDS_SENSE VDD_OUTPUT VDD_WRITE VDDS_BIAS}
set meters {}
set measures {}
foreach block $blocks {
    lappend meters "VM_$block [string tolower $block] 0 pwl([stimulus::ramp 0 1 {vdd}])"
}
foreach {read row data start stop_read lp} $measured {
    if {$lp} { continue }
    set names {}
    foreach block $blocks {
        set name [string tolower $block]
        lappend measures ".meas tran q_${name}_$read integ i(vm_$name) from=${start}n to=${stop_read}n"
        lappend measures ".meas tran ${name}_${read}_pc param='-1e12*q_${name}_$read'"
        lappend names q_${name}_$read
    }
    lappend measures ".meas tran energy_${read}_pj param='-1e12*(vdd*([join $names +])+vpp*q_wordline_$read)+0*end_$read'"
}
lappend measures [stimulus::worst_energy energy_fast_pj $fast_reads]
set out [open [file join $here read_energy.sp] w]
foreach line [split [join $deck \n] \n] {
    if {[string match "* mesogc read access, current and energy" $line]} {
        set line "* mesogc read energy, one supply meter a block"
    } elseif {[string match ".include ../spice/mesogc.spice*" $line]} {
        set line [join [list $line ".include ../spice/mesogc_meter.spice"] \n]
    } elseif {[string match "XMAC *" $line]} {
        regsub { mesogc$} $line " [string tolower $blocks] mesogc_meter" line
        set line [join [concat [list $line] $meters] \n]
    } elseif {[regexp {i\(vdds?\)|^\.meas tran (lp_current_pct|energy_\S+_pj|sense_\S+_pc) } $line]} {
        # VDD and VDDS feed no block here
        continue
    } elseif {[string match ".tran *" $line]} {
        puts $out "\n* charge of each block's supply over each fast read, and the reads' energy"
        puts $out [join $measures \n]
    }
    puts $out $line
}
close $out
puts "read.tcl: wrote benches/read_energy.sp"

# The model bench's deck: the same ops up to the end of the last low-power
# read, with the settled start and the access measures only
# The model bench compares its model with the worst read of each mode, so its
# deck stops before r5. That read repeats r1, a fast read of ones, which was
# 0.1 to 0.17 ns faster than r2's read of zeros at tt and slow_cold.
set model_reads [lrange $measured 0 23]
set model_stop [lindex $model_reads end-1]
set model_ops [lmap op $ops { if {[lindex $op 0] >= $model_stop} continue; set op }]
set lines [stimulus::deck_head "mesogc read access for the model bench" benches/read.tcl \
    $model_ops [list $ones $zeros]]
lappend lines "\n* settled start: VBN flat over the end of the idle, background ones in place" \
    {*}[stimulus::idle_measures $background [lindex $model_reads 3]] \
    "\n* access: read wordline at 50% to DOUT at 50%, both ends of the word" \
    {*}[stimulus::access_measures $model_reads] \
    "\n* The run skips the operating point, as the read deck does." \
    ".tran 50p ${model_stop}n 0 ${stimulus::tmax}n uic" \
    ".end"
set out [open [file join $here read_model.sp] w]
puts $out [join $lines \n]
close $out
puts "read.tcl: wrote benches/read_model.sp"
