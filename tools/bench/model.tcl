#!/usr/bin/env tclsh
# Macro model testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench margin.tcl]
source [file join $root tools model fit.tcl]
source [file join $root tools model icarus.tcl]

set period 5.0

# Sense amplifier trials: mode, line stepped, step (V)
# A '1' steps RBL down and a '0' steps RREF down, so DOUT moves on every
# trial. The steps bracket the signals that the macro has at SE (about 0.1 V
# in fast mode and 0.23 V in low-power mode at tt), and the polarities are
# fitted apart because the output latch falls slower than it rises.
set trials {
    fast rbl 0.1
    fast rref 0.1
    fast rbl 0.25
    fast rref 0.25
    lp rbl 0.1
    lp rref 0.1
    lp rbl 0.25
    lp rref 0.25
}
set trial_start 600.0
set trial_spacing 20.0

# Read a waveform file and add its time in ns
proc waves_ns {path} {
    set data [wrdata_read $path]
    dict set data ns [lmap t [column $data scale] { expr {$t * 1e9} }]
    return $data
}

proc ramped {name node} {
    return "V$name $node 0 pwl([stimulus::ramp 0 1 {vdd}])"
}

proc pwl_source {name node points} {
    return [list "V$name ${node}_s 0 pwl($points)" "R$name ${node}_s $node 200"]
}

# Mode lines of the amplifiers in each mode, as the control block drives them
set default_levels {fast {tailf 1 lpq 0} lp {tailf 0 lpq 1}}

# Sense amplifier and bias: input and control loads, preamp, latch
proc sense_deck {dir {levels ""} {name sense}} {
    if {$levels eq ""} { set levels $::default_levels }
    set vdd $::env(SIGNOFF_VDD)
    set tail {}; set fast {}; set lpq {}; set se {}; set rbl {}; set rref {}
    foreach line {tail fast lpq se} { set $line "0 0" }
    set rbl "0 0 1n $vdd"
    set rref "0 0 1n $vdd"
    set index 0
    foreach {mode line step} $::trials {
        set start [expr {$::trial_start + $index * $::trial_spacing}]
        set on [format %.3fn $start]; set on_end [format %.3fn [expr {$start + 0.1}]]
        set off [format %.3fn [expr {$start + 10.2}]]; set off_end [format %.3fn [expr {$start + 10.3}]]
        append tail " $on 0 $on_end $vdd $off $vdd $off_end 0"
        if {[dict get $levels $mode tailf]} {
            append fast " $on 0 $on_end $vdd $off $vdd $off_end 0"
        }
        if {[dict get $levels $mode lpq]} {
            append lpq " $on 0 $on_end $vdd $off $vdd $off_end 0"
        }
        set fire [expr {$start + 8.0}]
        append se [format " %.3fn 0 %.3fn %s %.3fn %s %.3fn 0" $fire [expr {$fire + 0.1}] $vdd \
            [expr {$fire + 2.0}] $vdd [expr {$fire + 2.1}]]
        set low [expr {$vdd - $step}]
        set points [format " %.3fn %s %.3fn %s %.3fn %s %.3fn %s" [expr {$start + 2.0}] $vdd \
            [expr {$start + 2.02}] $low [expr {$start + 10.2}] $low [expr {$start + 10.3}] $vdd]
        if {$line eq "rbl"} { append rbl $points } else { append rref $points }
        incr index
    }
    set stop [expr {$::trial_start + $index * $::trial_spacing}]
    set lines [header "sense amplifier block run"]
    lappend lines \
        [ramped DD vdd] [ramped DDS vdds] \
        "XBIAS vbn vdds 0 bias" \
        {*}[pwl_source TAILEN tailen $tail] {*}[pwl_source TAILF tailf $fast] \
        {*}[pwl_source LPQ lpq $lpq] {*}[pwl_source SE se $se] \
        {*}[pwl_source RBL rbl $rbl] {*}[pwl_source RREF rref $rref] \
        "XSA rbl rref vbn tailen tailf lpq se dout vdds vdd 0 sense_amp" \
        "CDOUT dout 0 20f" \
        ".ic v(xsa.q)=0 v(xsa.qn)={vdd}" \
        [stimulus::bias_start ""] ".ic v(xbias.xcvbn.1)=$stimulus::vbn" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "tran 10p ${stop}n 0 ${stimulus::tmax}n uic" \
        "wrdata [file join $dir $name.dat] v(vbn) v(xsa.out_bl) v(xsa.out_ref) v(se) v(dout) v(xsa.set) v(xsa.reset) i(vtailen) i(vtailf) i(vlpq) i(vse) i(vrref)" \
        ".endc" ".end"
    set deck [file join $dir $name.sp]
    write_deck $deck $lines
    return $deck
}

# Fit the sense amplifier's loads and its preamp and latch in each mode
proc sense_fit {path vdd} {
    set data [waves_ns $path]
    set time [column $data scale]
    set ns [dict get $data ns]
    vbn_flat $ns [column $data v(vbn)] $::trial_start

    set difference [lmap a [column $data v(xsa.out_bl)] b [column $data v(xsa.out_ref)] { expr {$a - $b} }]
    set dout [column $data v(dout)]
    set set_node [column $data v(xsa.set)]
    set reset_node [column $data v(xsa.reset)]
    set half [expr {$vdd / 2.0}]

    # Loads on the control lines and the inputs
    set first $::trial_start
    set loads [dict create]
    foreach {name vector at} [list tailen i(vtailen) $first tailf i(vtailf) $first \
            lpq i(vlpq) [expr {$first + 4 * $::trial_spacing}] se i(vse) [expr {$first + 8.0}]] {
        set charge [integral $time [column $data $vector] [expr {($at - 0.1) * 1e-9}] [expr {($at + 1.5) * 1e-9}]]
        dict set loads $name [expr {-$charge / $vdd}]
    }
    set step_at [expr {$first + 3 * $::trial_spacing + 2.0}]
    set charge [integral $time [column $data i(vrref)] [expr {($step_at - 0.1) * 1e-9}] [expr {($step_at + 2.0) * 1e-9}]]
    dict set loads input [expr {$charge / [lindex $::trials 11]}]

    # Preamp step response and latch delays of each trial
    set fits [dict create]
    set index 0
    foreach {mode line step} $::trials {
        set start [expr {$::trial_start + $index * $::trial_spacing}]
        set response [step_fit $ns $difference [expr {$start + 2.0}] [expr {$start + 7.95}]]
        set output [expr {abs([dict get $response final])}]
        set gain [expr {$output / $step}]
        set fire [crossing $ns [column $data v(se)] $half rise $start [expr {$start + 10}]]
        set edge [expr {$line eq "rbl" ? "rise" : "fall"}]
        set out_time [crossing $ns $dout $half $edge $fire [expr {$fire + 2.0}]]
        set decided [expr {min([first_rise $ns $set_node $half $fire], [first_rise $ns $reset_node $half $fire])}]
        dict lappend fits $mode,$line [dict create gain $gain tau [dict get $response tau] \
            output $output latch [expr {$decided - $fire}] output_delay [expr {$out_time - $decided}]]
        incr index
    }
    return [dict create loads $loads fits $fits vbn [value_at $ns [column $data v(vbn)] $::trial_start]]
}

proc first_rise {times values level from} {
    if {[catch {crossing $times $values $level rise $from [expr {$from + 2.0}]} at]} {
        return 1e9
    }
    return $at
}

proc vbn_flat {ns vbn settled} {
    set drift [expr {1e3 * abs([value_at $ns $vbn $settled] - [value_at $ns $vbn [expr {$settled - 200.0}]])}]
    if {$drift >= 1.0} {
        error "VBN moved by [format %.3f $drift] mV over the 200 ns before the first trial"
    }
}

# Model parameters of the sense amplifier in each mode
# The preamp's gain and time constant are the mean of its four trials. The
# latch and the output stage come from the polarity that is slower at the
# small step, since the access row takes the worse of both DOUT edges. The
# delay from SE to DOUT is tau ln(swing / v) plus a fixed part, and two steps
# fix only two of the three: the fast latch's swing is taken as VDD, the fixed
# part of fast mode becomes output_delay_ns, and the low-power swing absorbs
# the difference of its own fixed part.
proc sense_params {fit vdd} {
    set params [dict create]
    foreach mode {fast lp} {
        set trials [concat [dict get $fit fits $mode,rbl] [dict get $fit fits $mode,rref]]
        set gain [expr {[tcl::mathop::+ {*}[lmap trial $trials { dict get $trial gain }]] / [llength $trials]}]
        set tau [expr {[tcl::mathop::+ {*}[lmap trial $trials { dict get $trial tau }]] / [llength $trials]}]
        dict set params preamp_gain_$mode $gain
        dict set params preamp_tau_${mode}_ns $tau

        set worst ""
        foreach line {rbl rref} {
            set points [lmap trial [dict get $fit fits $mode,$line] {
                list [dict get $trial output] [expr {[dict get $trial latch] + [dict get $trial output_delay]}]
            }]
            if {$worst eq "" || [lindex $points 0 1] > [lindex $worst 0 1]} {
                set worst $points
            }
        }
        lassign $worst small large
        set latch [latch_fit {*}$small {*}$large 0.0]
        set latch_tau [dict get $latch tau]
        dict set params latch_tau_${mode}_ns $latch_tau
        if {$mode eq "fast"} {
            set fixed 0.0
            foreach point $worst {
                lassign $point output delay
                set fixed [expr {$fixed + ($delay - $latch_tau * log($vdd / $output)) / 2.0}]
            }
            dict set params latch_swing_fast_mv [expr {1e3 * $vdd}]
            dict set params output_delay_ns $fixed
        } else {
            set logs 0.0
            foreach point $worst {
                lassign $point output delay
                set logs [expr {$logs + (log($output) + ($delay - $fixed) / $latch_tau) / 2.0}]
            }
            dict set params latch_swing_lp_mv [expr {1e3 * exp($logs)}]
        }
    }
    return $params
}

# Read path without the sense amplifiers: control, decoder, shifters, write
# drivers, the array and its precharge, with the amplifiers' measured loads
# The top netlist's amplifier and bias instances are left out and RBL0's
# precharge gets a supply of its own, so the restore charge gives RBL0's
# capacitance.
proc path_netlist {path loads} {
    set channel [open [file join $::root spice mesogc.spice] r]
    set text [read $channel]
    close $channel
    set out {}
    set inside 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string toupper [lindex $words 0]]
        if {$first eq ".SUBCKT" && [string tolower [lindex $words 1]] eq "mesogc"} {
            lappend out ".subckt mesogc_path [join [lrange $words 2 end]] VDDS_RBL0"
            set inside 1
            continue
        }
        if {!$inside} { continue }
        if {[string match XSA* $first] || $first eq "XBIAS" || $first eq "XCW_VBN"} { continue }
        if {$first eq "XPRE0"} {
            set line [regsub {\mVDDS\M} $line VDDS_RBL0]
        }
        if {$first eq ".ENDS"} {
            set input [dict get $loads input]
            for {set col 0} {$col < 16} {incr col} {
                lappend out "CSA_RBL$col RBL$col VSS [format %.4g $input]" "RDOUT$col DOUT$col VSS 1e6"
            }
            lappend out "CSA_RREF RREF VSS [format %.4g [expr {16 * $input}]]"
            foreach {net name} {SE se TAILEN tailen TAILF tailf LPQ lpq} {
                lappend out "CSA_$net $net VSS [format %.4g [expr {16 * [dict get $loads $name]}]]"
            }
            lappend out $line
            set inside 0
            continue
        }
        lappend out $line
    }
    if {[llength $out] < 10} {
        error "no mesogc subcircuit in spice/mesogc.spice"
    }
    write_deck $path $out
}

# Operations of the path run: two writes, two fast reads, one low-power read
set path_first 100.0
proc path_ops {} {
    set ones [lrepeat 16 vdd]
    set zeros [lrepeat 16 0]
    set time $::path_first
    set ops {}
    foreach {kind row din lp} [list write 15 $ones 0 write 14 $zeros 0 read 15 {} 0 \
            read 14 {} 0 read 15 {} 1 nop 0 {} 0 nop 0 {} 0] {
        lappend ops [list $time $kind $row $din $lp]
        set time [expr {$time + $::period}]
    }
    return $ops
}

proc path_deck {dir loads} {
    set macro [file join $dir path.spice]
    path_netlist $macro $loads
    set map [capacitor_map $::env(SIGNOFF_NETLIST)]
    set ops [path_ops]
    set stop [expr {[lindex $ops end 0] + $::period}]
    set ports "vdd vdds vpp 0 clk a0 a1 a2 a3 ren wen lp"
    for {set col 0} {$col < 16} {incr col} { append ports " din$col" }
    for {set col 0} {$col < 16} {incr col} { append ports " dout$col" }
    set lines [header "read path block run"]
    lappend lines ".include $macro" \
        {*}[stimulus::supplies] [ramped DDS_RBL0 vdds_rbl0] \
        {*}[stimulus::inputs $ops] \
        "XMAC $ports vdds_rbl0 mesogc_path" \
        ".ic v(xmac.xctl.busy)=0 v(xmac.xctl.busyb)={vdd}"
    foreach line [stimulus::capacitor_nodes [stimulus::ones {14 15}]] {
        lappend lines [rename_capacitor_nodes $line $map]
    }
    lappend lines \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "tran 10p ${stop}n 0 ${stimulus::tmax}n uic" \
        "wrdata [file join $dir path.dat] v(clk) v(xmac.rwlb15) v(xmac.rwlb14) v(xmac.se) v(xmac.rbl0) v(xmac.rref) v(xmac.xarr.sn_15_0) v(xmac.xarr.sn_14_0) i(vdds_rbl0) v(xmac.tailf) v(xmac.lpq) v(xmac.tailen)" \
        ".endc" ".end"
    set deck [file join $dir path.sp]
    write_deck $deck $lines
    return $deck
}

# Storage level and RBL0 over the read pulse of the fast reads of ones and zeros
proc path_pulse_levels {path vdd} {
    set data [waves_ns $path]
    set ns [dict get $data ns]
    set half [expr {$vdd / 2.0}]
    set levels [dict create]
    foreach {state row edge} [list one 15 [expr {$::path_first + 2 * $::period}] zero 14 [expr {$::path_first + 3 * $::period}]] {
        set wordline [column $data v(xmac.rwlb$row)]
        set fall [crossing $ns $wordline $half fall $edge [expr {$edge + $::period}]]
        set rise [crossing $ns $wordline $half rise $fall [expr {$edge + $::period}]]
        foreach {name vector} [list storage v(xmac.xarr.sn_${row}_0) bitline v(xmac.rbl0)] {
            dict set levels ${state}_$name [expr {[integral $ns [column $data $vector] $fall $rise] / ($rise - $fall)}]
        }
    }
    return $levels
}

# Levels of the fast-leg enable and the low-power select at SE in each mode
proc path_levels {path vdd} {
    set data [waves_ns $path]
    set ns [dict get $data ns]
    set half [expr {$vdd / 2.0}]
    set se [column $data v(xmac.se)]
    set levels [dict create]
    foreach {mode edge cycles} [list fast [expr {$::path_first + 2 * $::period}] 1 lp [expr {$::path_first + 4 * $::period}] 3] {
        set fire [crossing $ns $se $half rise $edge [expr {$edge + $cycles * $::period}]]
        foreach line {tailf lpq} {
            dict set levels $mode $line [expr {[value_at $ns [column $data v(xmac.$line)] $fire] > $half}]
        }
    }
    return $levels
}

# Timing, bitline and written levels from the path run
proc path_fit {path vdd} {
    set data [waves_ns $path]
    set ns [dict get $data ns]
    set half [expr {$vdd / 2.0}]
    set wordline [column $data v(xmac.rwlb15)]
    set se [column $data v(xmac.se)]
    set rbl [column $data v(xmac.rbl0)]
    set rref [column $data v(xmac.rref)]

    # Fast read of the ones and low-power read of the ones
    set fast_edge [expr {$::path_first + 2 * $::period}]
    set lp_edge [expr {$::path_first + 4 * $::period}]
    set clock [crossing $ns [column $data v(clk)] $half rise [expr {$fast_edge - 1}] [expr {$fast_edge + 1}]]
    set fall [crossing $ns $wordline $half fall $clock [expr {$clock + $::period}]]
    set rise [crossing $ns $wordline $half rise $fall [expr {$clock + $::period}]]
    set fire [crossing $ns $se $half rise $clock [expr {$clock + $::period}]]
    set lp_clock [crossing $ns [column $data v(clk)] $half rise [expr {$lp_edge - 1}] [expr {$lp_edge + 1}]]
    set lp_fall [crossing $ns $wordline $half fall $lp_clock [expr {$lp_clock + 3 * $::period}]]
    set lp_fire [crossing $ns $se $half rise $lp_clock [expr {$lp_clock + 3 * $::period}]]

    # Bitline slew up to SE or the end of the pulse, and RREF against it
    set develop [expr {min($fire, $rise) - $fall}]
    set rbl_start [value_at $ns $rbl $fall]
    set rbl_drop [expr {$rbl_start - [value_at $ns $rbl [expr {$fall + $develop}]]}]
    set rref_drop [expr {[value_at $ns $rref $fall] - [value_at $ns $rref [expr {$fall + $develop}]]}]
    if {$rbl_drop <= 0} {
        error "RBL0 did not fall in the fast read of a one"
    }

    # Bitline capacitance from the restore charge of RBL0's own precharge
    set window_end [expr {$clock + $::period}]
    set bottom [tcl::mathfunc::min {*}[lmap t $ns v $rbl { expr {$t >= $fall && $t <= $window_end ? $v : 1e9} }]]
    set charge [expr {-[integral [column $data scale] [column $data i(vdds_rbl0)] [expr {$fall * 1e-9}] [expr {$window_end * 1e-9}]]}]
    set capacitance [expr {$charge / ($rbl_start - $bottom)}]
    set slew [expr {$rbl_drop / $develop}]

    return [dict create \
        clk_to_rwl_ns [expr {$fall - $clock}] \
        se_delay_fast_ns [expr {$fire - $fall}] \
        se_delay_lp_ns [expr {$lp_fire - $lp_fall}] \
        pulse_ns [expr {$rise - $fall}] \
        cell_current_ua [expr {$slew * $capacitance * 1e15}] \
        bitline_ff [expr {$capacitance * 1e15}] \
        reference_ratio [expr {$rref_drop / $rbl_drop}] \
        written_one_v [value_at $ns [column $data v(xmac.xarr.sn_15_0)] [expr {$fall - 0.5}]] \
        written_zero_v [value_at $ns [column $data v(xmac.xarr.sn_14_0)] [expr {$fall - 0.5}]]]
}

# Offset sigma of 16 amplifiers with mismatch, each mode
# The sign-off runs this bench without samples, so its header loads the
# corner's MOS sections without mismatch. The offset trials load their
# mismatch sections in its place, with the header's fixed seed, and run the
# trim search of the margin benches at the timing and common mode of the read
# path run, with VBN held where the bias settled in the amplifier run.
proc mismatch_header {path} {
    set channel [open $::env(SIGNOFF_HEADER) r]
    set text [read $channel]
    close $channel
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\.lib\s+\S*cornerMOS(lv|hv)\.lib\s+mos_[a-z]+)\s*$} $line -> head]} {
            set line ${head}_mismatch
            incr count
        }
        lappend lines $line
    }
    if {$count != 2} {
        error "expected the two MOS corner sections in the header, found $count"
    }
    write_deck $path $lines
}

# Tail, line, pulse and SE times of each mode's read of ones, and the common mode at SE
proc path_offset_timing {path vdd vbn} {
    set data [waves_ns $path]
    set ns [dict get $data ns]
    set half [expr {$vdd / 2.0}]
    set result [dict create]
    foreach {mode edge cycles} [list fast [expr {$::path_first + 2 * $::period}] 1 lp [expr {$::path_first + 4 * $::period}] 3] {
        set stop [expr {$edge + $cycles * $::period}]
        set tails [crossing $ns [column $data v(xmac.tailen)] $half rise $edge $stop]
        set lines [crossing $ns [column $data v(xmac.rwlb15)] $half fall $edge $stop]
        set back [crossing $ns [column $data v(xmac.rwlb15)] $half rise $lines $stop]
        set fire [crossing $ns [column $data v(xmac.se)] $half rise $edge $stop]
        set common [expr {([value_at $ns [column $data v(xmac.rbl0)] $fire] + [value_at $ns [column $data v(xmac.rref)] $fire]) / 2.0}]
        set se [expr {$fire - $tails}]
        dict set result timing $mode [dict create lines [expr {$lines - $tails}] se $se pulse [expr {$back - $lines}] \
            vbn [list -0.5 $vbn [expr {$se + 0.3}] $vbn]]
        dict set result vcm_$mode $common
    }
    return $result
}

proc offset_sigma {dir timing} {
    set header [file join $dir mismatch_header.spice]
    mismatch_header $header
    set saved $::env(SIGNOFF_HEADER)
    set ::env(SIGNOFF_HEADER) $header
    set status [catch {offsets $dir [dict get $timing vcm_fast] [dict get $timing vcm_lp] [dict get $timing timing]} found]
    set ::env(SIGNOFF_HEADER) $saved
    if {$status} {
        error $found
    }
    return [expr {max([dict get $found sigma_fast], [dict get $found sigma_lp])}]
}

# One storage cell as extracted
# The devices and capacitors on SN_14_0 come from the array netlist of the
# run, with the nets of its row and column renamed to the cell's ports.
# Coupling capacitors to other lines go to ground.
proc cell_subcircuit {{capacitor cap_cmim}} {
    set rename {sn_14_0 sn wwl14 wwl wbl0 wbl rbl0 rbl rwlb14 rwlb vss vss}
    set out [list ".subckt model_cell sn wwl wbl rbl rwlb vss"]
    set devices 0
    foreach words [array_elements $::env(SIGNOFF_NETLIST)] {
        set lower [string tolower [lindex $words 0]]
        if {[lsearch -exact [string tolower $words] sn_14_0] < 0} { continue }
        set mapped {}
        foreach word $words {
            set key [string tolower $word]
            if {$key eq "cap_cmim"} {
                lappend mapped $capacitor
            } elseif {[string match *=* $word] || $word eq [lindex $words 0] || [regexp {^(sg13_|cap_)} $key] || [string is double -strict $word]} {
                lappend mapped $word
            } elseif {[dict exists $rename $key]} {
                lappend mapped [dict get $rename $key]
            } else {
                lappend mapped vss
            }
        }
        lappend out [join $mapped " "]
        if {[string match x* $lower]} { incr devices }
    }
    if {$devices != 3} {
        error "expected the write device, the read device and the capacitor on sn_14_0, found $devices devices"
    }
    lappend out ".ends model_cell"
    return $out
}

# The MIM capacitor's core without the kit's 55 mOhm series resistor
# A floating storage node keeps its charge through that resistor's 18 S, on
# which a double resolves the current only to 2 fA at 0.5 to 1 V. A cold
# cell leaks about that much, so the hold uses the core alone. The
# resistor's time constant is under a femtosecond.
proc core_capacitor {} {
    list ".subckt model_capacitor plus minus l=7u w=7u" \
        "C1 plus minus cmim_core l='l*1e6' w='w*1e6'" \
        ".ends model_capacitor"
}

# Leakage into a held '0' and out of a held '1', and the read current, against
# the storage level, from 0 to 85 C
# Each leaking cell has a source on every port, and its leakage is the sum of
# the other five ports' currents. The storage source's own current also
# carries the capacitor's series resistor, and with it 1 or 2 fA of rounding.
set temperatures {0 27 45 65 85}
proc cell_dc_deck {dir levels} {
    set lines [header "storage cell leakage and read current"]
    lappend lines {*}[cell_subcircuit] \
        "VHIGH high 0 {vdd}" \
        "XREAD snr 0 0 rblr 0 0 model_cell" "VSNR snr 0 0" "VRBLR rblr 0 {vdd}"
    foreach {state wbl} {zero {vdd} one 0} {
        lappend lines "X$state sn_$state wwl_$state wbl_$state rbl_$state rwlb_$state vss_$state model_cell" \
            "VSN_$state sn_$state 0 0" "VWWL_$state wwl_$state 0 0" "VWBL_$state wbl_$state 0 $wbl" \
            "VRBL_$state rbl_$state 0 {vdd}" "VRWLB_$state rwlb_$state 0 {vdd}" "VVSS_$state vss_$state 0 0"
    }
    foreach {state name wbl} {one ONR 0 zero ZERORD high} {
        set node [string tolower $name]
        lappend lines "X$name sn_$node 0 $wbl rbl_$node 0 0 model_cell" \
            [format "VSN_$name sn_$node 0 %.4f" [dict get $levels ${state}_storage]] \
            [format "VRBL_$name rbl_$node 0 %.4f" [dict get $levels ${state}_bitline]]
    }
    # Keep gmin at 1e-17. Where a sweep's first point fails to converge,
    # ngspice's gmin and source stepping leave a shunt of a few times gmin on
    # every node for the rest of the deck, 3 pA at 1 V under the default, ten
    # times the leakage of a held '1' at 85 C.
    lappend lines \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8 abstol=1e-18 reltol=1e-6 gmin=1e-17" \
        "op" "let read_one_current = i(vsn_onr)" "print read_one_current" \
        "let read_zero_current = i(vsn_zerord)" "print read_zero_current" \
        "dc vsnr -0.1 $::env(SIGNOFF_VDD) 0.01" "wrdata [file join $dir read.dat] i(vrblr)"
    foreach temperature $::temperatures {
        lappend lines "option temp=$temperature"
        foreach {state sign} {zero - one ""} {
            set ports [lmap port {wwl wbl rbl rwlb vss} { format "i(v${port}_$state)" }]
            lappend lines "dc vsn_$state -0.1 $::env(SIGNOFF_VDD) 0.01" \
                "let ${state}_leakage = ${sign}([join $ports +])" \
                "wrdata [file join $dir ${state}_$temperature.dat] ${state}_leakage"
        }
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir cell_dc.sp]
    write_deck $deck $lines
    return $deck
}

# Storage node capacitance, from the charge of a 0.1 V step
proc cell_tran_deck {dir} {
    set lines [header "storage cell capacitance"]
    lappend lines {*}[cell_subcircuit] \
        "VHIGH high 0 {vdd}" \
        "XCAP snc 0 0 high high 0 model_cell" "VSNC snc_s 0 pwl(0 0.5 5n 0.5 6n 0.6)" "RSNC snc_s snc 1k" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "tran 10p 10n 0 0.1n uic" \
        "wrdata [file join $dir capacitance.dat] i(vsnc)" \
        ".endc" ".end"
    set deck [file join $dir cell_tran.sp]
    write_deck $deck $lines
    return $deck
}

# Read disturb: a node's loss while its row is read, above its loss in hold
# The read device's channel tunnels while its row is read, about a hundred
# picoamps, which is microvolts a read on the storage node: under the
# tolerance of a transient on a floating node, and far under the charge that
# the read edges couple in and back out. The cell is therefore held in DC at
# the storage and RBL levels that the read path run has over the pulse, and
# the extra current times the pulse over the capacitance is the loss a read.
proc disturb_per_read {read_loss hold_loss pulse_ns storage_ff} {
    if {$storage_ff <= 0 || $pulse_ns <= 0} {
        error "disturb needs a positive capacitance and pulse: $storage_ff fF, $pulse_ns ns"
    }
    return [expr {1e6 * ($read_loss - $hold_loss) * $pulse_ns * 1e-9 / ($storage_ff * 1e-15)}]
}

# Read current and leakage of the cell against its storage level
proc cell_curves {dir} {
    set read [wrdata_read [file join $dir read.dat]]
    set curves [dict create levels [column $read scale] \
        read [lmap current [column $read i(vrblr)] { expr {-$current} }]]
    foreach temperature $::temperatures {
        set zero [wrdata_read [file join $dir zero_$temperature.dat]]
        set one [wrdata_read [file join $dir one_$temperature.dat]]
        dict set curves zero_$temperature [column $zero zero_leakage]
        dict set curves one_$temperature [column $one one_leakage]
    }
    return $curves
}

proc capacitance_fit {path} {
    set data [wrdata_read $path]
    set capacitance [expr {-[integral [column $data scale] [column $data i(vsnc)] 4.9e-9 8e-9] / 0.1}]
    if {$capacitance <= 0} {
        error "the storage node took no charge in its 0.1 V step"
    }
    return [expr {1e15 * $capacitance}]
}

# Storage levels where the signal at SE falls to six offset sigmas
# A fresh '1' sinks the read current at its written level and RREF falls at
# reference_ratio of its rate. A cell at level V gives a signal of
# (I(V) - ratio I1) t / C for a '1' and (ratio I1 - I(V)) t / C for a '0'.
proc fail_levels {curves params sigma} {
    set levels [dict get $curves levels]
    set read [dict get $curves read]
    set fresh [value_at $levels $read [dict get $params written_one_v]]
    set develop [expr {min([dict get $params se_delay_fast_ns], [dict get $params pulse_ns]) * 1e-9}]
    set margin [expr {6 * $sigma * [dict get $params bitline_ff] * 1e-15 / $develop}]
    set reference [expr {[dict get $params reference_ratio] * $fresh}]
    return [dict create \
        fail_one_v [level_for $levels $read [expr {$reference + $margin}]] \
        fail_zero_v [level_for $levels $read [expr {$reference - $margin}]]]
}

# Leakage of each state over its swing, fitted against temperature
# Gate tunnelling from RWLB and RBL at VDD pushes every storage node up, so a
# stored '1' whose write device leaks less than that never droops to its fail
# level. Such a temperature gives no current, and a state that droops at
# fewer than three of the temperatures is taken as held (no leakage).
proc leakage_params {curves params} {
    set levels [dict get $curves levels]
    set result [dict create]
    foreach {state from to} [list zero [dict get $params written_zero_v] [dict get $params fail_zero_v] \
            one [dict get $params fail_one_v] [dict get $params written_one_v]] {
        set drooping {}
        set currents {}
        foreach temperature $::temperatures {
            set curve [dict get $curves ${state}_$temperature]
            set values [lmap level [swing_levels $from $to] { value_at $levels $curve $level }]
            if {[tcl::mathfunc::min {*}$values] <= 0} { continue }
            lappend drooping $temperature
            lappend currents [effective_current [swing_levels $from $to] $values]
        }
        if {[llength $drooping] < 3} {
            puts stderr "model.tcl: a stored $state moves towards its fail level at [llength $drooping] of [llength $::temperatures] temperatures, taken as held"
            dict set result leak_${state}_floor_pa 0.0
            dict set result leak_${state}_pa 0.0
            dict set result leak_${state}_slope_per_c 0.0
            continue
        }
        set fit [leakage_fit $drooping $currents]
        dict set result leak_${state}_floor_pa [expr {1e12 * [dict get $fit floor]}]
        dict set result leak_${state}_pa [expr {1e12 * [dict get $fit current]}]
        dict set result leak_${state}_slope_per_c [dict get $fit slope]
    }
    return $result
}

proc swing_levels {from to} {
    set levels {}
    for {set index 0} {$index <= 20} {incr index} {
        lappend levels [expr {$from + ($to - $from) * $index / 20.0}]
    }
    return $levels
}

# Hold of one cell in each state with its write bitline at the opposite level
# The nodes start at the written levels by .ic through the operating point.
proc cell_hold_deck {dir params stop_us} {
    set lines [header "storage cell hold"]
    lappend lines {*}[core_capacitor] {*}[cell_subcircuit model_capacitor] \
        "VHIGH high 0 {vdd}" \
        "XONE sn_one 0 0 high high 0 model_cell" \
        "XZERO sn_zero 0 high high high 0 model_cell" \
        [format ".ic v(sn_one)=%.6g v(sn_zero)=%.6g" [dict get $params written_one_v] [dict get $params written_zero_v]] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8 abstol=1e-18 gmin=1e-17" \
        [format "tran %.4gu %.4gu 0 %.4gu" [expr {$stop_us / 1e5}] $stop_us [expr {$stop_us / $::hold_points}]] \
        "wrdata [file join $dir hold.dat] v(sn_one) v(sn_zero)" \
        ".endc" ".end"
    set deck [file join $dir cell_hold.sp]
    write_deck $deck $lines
    return $deck
}

# Time in us at which each held node first reaches its fail level
# A state that stays on its side of the fail level over the whole hold gets
# an empty time.
proc hold_times {path fail_one fail_zero} {
    set data [wrdata_read $path]
    set times [lmap t [column $data scale] { expr {1e6 * $t} }]
    set result [dict create]
    foreach {state vector fail edge} [list one v(sn_one) $fail_one fall zero v(sn_zero) $fail_zero rise] {
        set values [column $data $vector]
        set start [lindex $values 0]
        if {$edge eq "fall" ? $start <= $fail : $start >= $fail} {
            error "$path: the held $state starts at $start V, beyond its fail level $fail V"
        }
        if {[catch {crossing $times $values $fail $edge [lindex $times 0] [lindex $times end]} at]} {
            set at ""
        }
        dict set result $state $at
    }
    return $result
}

# Earlier of the two states' fail times, or empty when both held
proc hold_first {times} {
    set found [lmap state {one zero} {
        set at [dict get $times $state]
        if {$at eq ""} continue
        set at
    }]
    if {[llength $found] == 0} { return "" }
    return [tcl::mathfunc::min {*}$found]
}

# Stop time of the next hold run, or empty when this one resolves the failure
# A hold that no node fails in is run eight times longer. A failure in the
# first twentieth of the hold is run again to four times its time, so that the
# crossing gets fifty of the run's steps.
proc hold_next_stop {stop_us first_us} {
    if {$stop_us <= 0} {
        error "hold stop must be positive: $stop_us us"
    }
    if {$first_us eq ""} { return [expr {8.0 * $stop_us}] }
    if {$first_us < $stop_us / 20.0} { return [expr {4.0 * $first_us}] }
    return ""
}

set hold_points 1000
set hold_start_us 100.0
set hold_runs 9

# Retention of the transistor cell at the corner's temperature
proc cell_retention {dir params} {
    set stop $::hold_start_us
    for {set run 1} {$run <= $::hold_runs} {incr run} {
        ngspice [cell_hold_deck $dir $params $stop]
        set times [hold_times [file join $dir hold.dat] [dict get $params fail_one_v] [dict get $params fail_zero_v]]
        set first [hold_first $times]
        set next [hold_next_stop $stop $first]
        if {$next eq ""} {
            puts stderr "model.tcl: cell hold of [format %.4g $stop] us, run $run: '1' fails at [format_time [dict get $times one]], '0' at [format_time [dict get $times zero]]"
            return [dict merge $times [dict create first $first runs $run]]
        }
        set stop $next
    }
    error "no storage node of the cell reached its fail level in $::hold_runs holds, the last of [format %.4g [expr {$stop / 8.0}]] us"
}

proc format_time {at} {
    if {$at eq ""} { return "no time (held)" }
    return "[format %.4g $at] us"
}

# Parameter names in the order of the file
set parameter_names {
    temperature_c vdd_v clk_to_rwl_ns se_delay_fast_ns se_delay_lp_ns pulse_ns
    cell_current_ua bitline_ff reference_ratio
    preamp_gain_fast preamp_tau_fast_ns preamp_gain_lp preamp_tau_lp_ns
    latch_tau_fast_ns latch_swing_fast_mv latch_tau_lp_ns latch_swing_lp_mv output_delay_ns
    storage_ff written_one_v written_zero_v
    leak_one_floor_pa leak_one_pa leak_one_slope_per_c
    leak_zero_floor_pa leak_zero_pa leak_zero_slope_per_c
    disturb_one_uv disturb_zero_uv fail_one_v fail_zero_v
}

# Run every block, write the parameters and return them with the offset sigma
proc block_runs {dir} {
    set vdd $::env(SIGNOFF_VDD)
    puts stderr "model.tcl: sense amplifier block run"
    ngspice [sense_deck $dir]
    set sense [sense_fit [file join $dir sense.dat] $vdd]
    set vbn [dict get $sense vbn]

    puts stderr "model.tcl: read path block run"
    ngspice [path_deck $dir [dict get $sense loads]]
    set params [dict create temperature_c $::env(SIGNOFF_TEMP) vdd_v $vdd]
    set params [dict merge $params [path_fit [file join $dir path.dat] $vdd]]

    # Rerun the amplifier with the mode lines as the control block drives them
    set levels [path_levels [file join $dir path.dat] $vdd]
    if {$levels ne $::default_levels} {
        puts stderr "model.tcl: the control block drives the mode lines as $levels; amplifier run again with them"
        ngspice [sense_deck $dir $levels sense_modes]
        set sense [sense_fit [file join $dir sense_modes.dat] $vdd]
    }
    set params [dict merge $params [sense_params $sense $vdd]]

    puts stderr "model.tcl: offset trials with mismatch"
    set sigma [offset_sigma $dir [path_offset_timing [file join $dir path.dat] $vdd $vbn]]

    puts stderr "model.tcl: storage cell block runs"
    set temperature $::env(SIGNOFF_TEMP)
    if {$temperature ni $::temperatures} {
        error "the corner's temperature $temperature C is not among the cell's temperatures"
    }
    set figures [ngspice [cell_dc_deck $dir [path_pulse_levels [file join $dir path.dat] $vdd]]]
    set curves [cell_curves $dir]
    ngspice [cell_tran_deck $dir]
    set storage [capacitance_fit [file join $dir capacitance.dat]]
    set levels [dict get $curves levels]
    set pulse [dict get $params pulse_ns]
    dict set params storage_ff $storage
    dict set params disturb_one_uv [disturb_per_read [expr {-[figure $figures read_one_current]}] \
        [value_at $levels [dict get $curves one_$temperature] [dict get $params written_one_v]] $pulse $storage]
    dict set params disturb_zero_uv [disturb_per_read [figure $figures read_zero_current] \
        [value_at $levels [dict get $curves zero_$temperature] [dict get $params written_zero_v]] $pulse $storage]
    set params [dict merge $params [fail_levels $curves $params $sigma]]
    set params [dict merge $params [leakage_params $curves $params]]

    set ordered [dict create]
    foreach name $::parameter_names { dict set ordered $name [dict get $params $name] }
    return [dict create params $ordered sigma $sigma vbn $vbn]
}

# Start the transistor read of the whole macro: the read bench's reads up to
# its last low-power one
# It takes nothing from the block runs, so it runs beside them, and its
# ngspice process is the bench's second.
proc transistor_read_start {dir} {
    file mkdir $dir
    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $dir
    set command [list tclsh [file join $::root tools bench deck.tcl] benches/read_model.sp]
    set status [catch {open "|$command 2>@1" r} channel]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} {
        error "transistor read did not start: $channel"
    }
    return [dict create channel $channel dir $dir]
}

# Wait for the transistor read and return its figures
proc transistor_read_finish {read} {
    set channel [dict get $read channel]
    set output [string trimright [read $channel]]
    if {[catch {close $channel} message]} {
        error "transistor read failed: $output"
    }
    set log [file join [dict get $read dir] figures.log]
    write_deck $log [list $output]
    return [readlog $log]
}

# Stop a transistor read that is still running, and its ngspice, so that
# nothing writes into the run folder after the bench has failed
proc transistor_read_stop {read} {
    foreach process [pid [dict get $read channel]] {
        catch {exec pkill -P $process}
        catch {exec kill $process}
    }
    catch {close [dict get $read channel]}
}

# The parameter files kept in the project, by the corner of their block runs:
# the refresh bench and the model's users read these, not the bench's fresh
# file, so each is judged against the transistors at its corner as well
set kept_params {fast_hot model/fast_hot.params}

# Check that a kept parameter file is for the corner being run: its
# temperature and supply must be the corner's
proc kept_params_check {path temperature vdd} {
    if {![file readable $path]} {
        error "no kept parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "kept parameter file $path: unparsed line '$line'"
        }
        dict set found {*}$line
    }
    foreach {name want} [list temperature_c $temperature vdd_v $vdd] {
        if {![dict exists $found $name]} {
            error "kept parameter file $path has no $name"
        }
        if {abs([dict get $found $name] - $want) > 1e-6 * max(1.0, abs($want))} {
            error "kept parameter file $path has $name [dict get $found $name], the corner $want"
        }
    }
}

# Model access error against the transistors, in percent of the transistors
proc access_error_pct {modelled simulated} {
    if {![string is double -strict $modelled] || ![string is double -strict $simulated] || $simulated <= 0} {
        error "access error: no positive transistor access time ($modelled, $simulated)"
    }
    return [expr {100.0 * abs($modelled - $simulated) / $simulated}]
}

# Print the model's access in each mode and its error against the
# transistors, each name under the prefix
proc print_access_errors {prefix model transistor} {
    foreach mode {fast lp} {
        set modelled [figure $model access_${mode}_ns]
        set simulated [figure $transistor access_${mode}_ns]
        puts "${prefix}model_access_${mode}_ns = [format %.4g $modelled]"
        puts "${prefix}access_error_${mode}_pct = [format %.3g [access_error_pct $modelled $simulated]]"
    }
}

proc main {argv} {
    set dir $::env(SIGNOFF_DIR)
    puts stderr "model.tcl: transistor read, beside the block runs"
    set read [transistor_read_start [file join $dir read]]
    try {
        set blocks [block_runs $dir]
        set params [dict get $blocks params]
        set file [file join $dir model.params]
        params_write $file [list \
            "mesogc model parameters, written by tools/bench/model.tcl from block runs" \
            "corner $::env(SIGNOFF_CORNER), offset sigma [format %.3f [expr {1e3 * [dict get $blocks sigma]}]] mV"] $params
        dict for {name value} $params { puts "param_$name = [format %.6g $value]" }
        puts "offset_sigma_mv = [format %.4g [expr {1e3 * [dict get $blocks sigma]}]]"

        puts stderr "model.tcl: model run in Icarus"
        set model [model_run $file [file join $dir icarus]]
    } on error {message options} {
        transistor_read_stop $read
        return -options $options $message
    }

    puts stderr "model.tcl: waiting for the transistor read"
    set transistor [transistor_read_finish $read]

    foreach mode {fast lp} {
        puts "transistor_access_${mode}_ns = [format %.4g [figure $transistor access_${mode}_ns]]"
    }
    print_access_errors "" $model $transistor

    # The kept parameter file of this corner, run in the model against the
    # same transistor read
    if {[dict exists $::kept_params $::env(SIGNOFF_CORNER)]} {
        set kept [file join $::root [dict get $::kept_params $::env(SIGNOFF_CORNER)]]
        kept_params_check $kept $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)
        puts stderr "model.tcl: model run with the kept parameters"
        print_access_errors kept_ [model_run $kept [file join $dir icarus_kept]] $transistor
    }
    foreach temperature {0 27 85} {
        puts "retention_${temperature}c_us = [format %.4g [figure $model retention_${temperature}c_us]]"
    }

    puts stderr "model.tcl: storage cell hold"
    set cell [dict get [cell_retention $dir $params] first]
    set modelled [figure $model retention_us]
    puts "model_retention_us = [format %.4g $modelled]"
    puts "cell_retention_us = [format %.4g $cell]"
    puts "retention_error_pct = [format %.3g [expr {100.0 * abs($modelled - $cell) / $cell}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
