#!/usr/bin/env tclsh
# Sense margin and retention testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench stimulus.tcl]
source [file join $root tools bench search.tcl]
source [file join $root tools meas readlog.tcl]
source [file join $root tools meas share.tcl]

set period 5.0
set ones_row 15
set zeros_row 14

# Run ngspice on a deck in the run folder; fail on any error
proc ngspice {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on [file tail $deck]: see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*fatal|.*[Tt]imestep too small).*$} $text line]} {
        error "ngspice reported '$line' in $log"
    }
    return [readlog $log]
}

proc write_deck {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc header {title} {
    return [list "* $title" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
}

# Tail bias node levels, settled in a transient of the bias and its loads
# The macro benches skip their own start-up, so they start the bias here
# instead. An operating point can land in the reference's zero-current state,
# so the bias starts near its typical levels and settles for 2 us.
proc bias_levels {dir} {
    set deck [file join $dir bias_settle.sp]
    set nodes {vbn xbias.pgate xbias.ref xbias.vgs xbias.start}
    set lines [header "bias settling"]
    lappend lines "VDDS vdds 0 {vdd}" "XBIAS vbn vdds 0 bias" \
        ".ic v(vbn)=0.356 v(xbias.pgate)=0.757 v(xbias.ref)=0.544 v(xbias.vgs)=0.283" \
        ".tran 10n 2u"
    foreach node $nodes {
        lappend lines ".meas tran op_[string map {. _} $node] find v($node) at=2u"
    }
    lappend lines ".end"
    write_deck $deck $lines
    set figures [ngspice $deck]
    set levels {}
    foreach node $nodes {
        lappend levels $node [figure $figures op_[string map {. _} $node]]
    }
    return $levels
}

proc word {level} { return [lrepeat 16 $level] }

# Offset trials of the 16 amplifiers, one ngspice process a search
# RBL and RREF leave the precharge level 0.5 ns after the tails turn on and
# settle at the common mode the macro has at SE, each amplifier's trim apart,
# with SE at the macro's delay after the lines start to move. The 16
# amplifiers share the bias and the control lines, as in the macro, and their
# spread gives the offset sigma of this sample. The deck is read once, and each
# trial alters the line sources and runs again: the mismatch stays that of the
# sample, and the model files are not read again for every trial.
proc session_open {dir lp vcm bias} {
    set name offset_[expr {$lp ? "lp" : "fast"}]
    set deck [file join $dir $name.sp]
    # The tails turn on at 0.2 ns, the lines move at 0.7 ns, and SE comes
    # 0.6 ns (fast) or 2.5 ns (low-power) later, as in the macro. Nothing
    # moves before the tails, so the run starts close to them.
    set se [expr {$lp ? 3.2 : 1.3}]
    set lines [header "offset trial"]
    lappend lines \
        "VDDS vdds 0 {vdd}" \
        "XBIAS vbn vdds 0 bias" \
        ".ic [join [lmap {node level} $bias {string cat "v($node)=$level"}]]" \
        "VTAIL tail_s 0 pwl(0 0 0.2n 0 0.3n {vdd})" "RTAIL tail_s tailen 200" \
        "VTAILF tailf_s 0 pwl(0 0 0.2n 0 0.3n {vdd*[expr {1 - $lp}]})" "RTAILF tailf_s tailf 200" \
        "VLPQ lpq_s 0 {vdd*$lp}" "RLPQ lpq_s lpq 200" \
        "VSE se_s 0 pwl(0 0 ${se}n 0 [expr {$se + 0.1}]n {vdd})" "RSE se_s se 200"
    for {set amp 0} {$amp < 16} {incr amp} {
        lappend lines \
            "VRBL$amp rbl_s$amp 0 pwl([line_points $vcm])" \
            "VRREF$amp rref_s$amp 0 pwl([line_points $vcm])" \
            "RRBL$amp rbl_s$amp rbl$amp 200" "CRBL$amp rbl$amp 0 30f" \
            "RRREF$amp rref_s$amp rref$amp 20" "CRREF$amp rref$amp 0 600f" \
            "XSA$amp rbl$amp rref$amp vbn tailen tailf lpq se dout$amp vdds vdds 0 sense_amp" \
            "CDOUT$amp dout$amp 0 20f" \
            ".ic v(xsa$amp.q)=0 v(xsa$amp.qn)={vdd}" \
            ".meas tran decision$amp find v(dout$amp) at=[expr {$se + 0.9}]n"
    }
    lappend lines ".tran 20p [expr {$se + 1.0}]n" ".end"
    write_deck $deck $lines
    set log [file join $dir $name.log]
    set channel [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log $log dir $dir name $name vcm $vcm]
    # Read the start-up output, so that a deck ngspice cannot read fails here
    session_command $session {}
    return $session
}

# Send commands to an open session and return its output up to a marker
# Every line goes to the session's log. An error line, or the end of the
# process, fails the search.
proc session_command {session commands} {
    set channel [dict get $session channel]
    set log [open [dict get $session log] a]
    set marker "@@session-[clock clicks]"
    foreach command $commands { puts $channel $command }
    puts $channel "echo $marker"
    flush $channel
    set output {}
    while {1} {
        if {[gets $channel line] < 0} {
            close $log
            error "ngspice ended during an offset trial: see [dict get $session log]"
        }
        puts $log $line
        if {$line eq $marker} { break }
        lappend output $line
    }
    close $log
    foreach line $output {
        if {[regexp {^(Error|.*fatal|.*[Tt]imestep too small|.*aborted)} $line]} {
            error "ngspice reported '$line' in [dict get $session log]"
        }
    }
    return $output
}

# Points of a line source: at VDD until 0.7 ns, then at level by 1.1 ns
proc line_points {level} {
    set vdd $::env(SIGNOFF_VDD)
    return [format "0 %s 0.7e-9 %s 1.1e-9 %.9g" $vdd $vdd $level]
}

# Run one trial: each amplifier's lines its trim apart about the common mode
# Returns 1 for each latch that reads a stored '1'. The trial's vectors are
# dropped after it, so that memory stays flat over the search.
proc session_trial {session trims} {
    set vdd $::env(SIGNOFF_VDD)
    set vcm [dict get $session vcm]
    set commands {}
    set amp 0
    foreach trim $trims {
        lappend commands \
            "alter @vrbl$amp\[pwl\] = \[ [line_points [expr {$vcm - $trim / 2.0}]] \]" \
            "alter @vrref$amp\[pwl\] = \[ [line_points [expr {$vcm + $trim / 2.0}]] \]"
        incr amp
    }
    lappend commands run "destroy all"
    set output [session_command $session $commands]
    # Keep this trial's figures in a file of its own and read them as a run log
    set path [file join [dict get $session dir] [dict get $session name]_trial.log]
    set channel [open $path w]
    puts $channel [join $output \n]
    close $channel
    set figures [readlog $path]
    set result {}
    for {set amp 0} {$amp < [llength $trims]} {incr amp} {
        lappend result [expr {[figure $figures decision$amp] > $vdd / 2.0}]
    }
    return $result
}

proc session_close {session} {
    set channel [dict get $session channel]
    puts $channel quit
    flush $channel
    catch {read $channel}
    if {[catch {close $channel} message]} {
        error "ngspice failed at the end of an offset search: $message"
    }
}

# Worst signal over the word at SE, in the stored data's direction
proc word_signal {figures read data} {
    set worst ""
    for {set col 0} {$col < 16} {incr col} {
        set rbl [figure $figures rbl_${read}_$col]
        set rref [figure $figures rref_$read]
        set signal [expr {$data ? $rref - $rbl : $rbl - $rref}]
        if {$worst eq "" || $signal < $worst} { set worst $signal }
    }
    return $worst
}

# The DOUT level furthest from the stored data
proc word_dout {figures read data} {
    set worst ""
    for {set col 0} {$col < 16} {incr col} {
        set level [figure $figures dout_${read}_$col]
        if {$worst eq "" || ($data ? $level < $worst : $level > $worst)} { set worst $level }
    }
    return $worst
}

# Fill every row that the plan does not write with ones
# Unselected ones return charge to a falling RBL through their read devices, so
# they shrink the '1' signal.
proc column_fill {plan} {
    set written {}
    foreach step $plan {
        lassign $step hold kind row
        if {$kind eq "write"} { lappend written $row }
    }
    return [stimulus::ones $written]
}

# Measures of one read: lines at SE, DOUT before the next edge
proc read_measures {name start stop} {
    set lines {}
    set when "when v(xmac.se)={vdd/2} rise=1 from=${start}n to=${stop}n"
    lappend lines ".meas tran rref_$name find v(xmac.rref) $when"
    for {set col 0} {$col < 16} {incr col} {
        lappend lines ".meas tran rbl_${name}_$col find v(xmac.rbl$col) $when"
        lappend lines ".meas tran dout_${name}_$col find v(dout$col) at=[expr {$stop - 0.2}]n"
    }
    return $lines
}

# Time step of a macro run of stop ns
# A short run caps the step at 0.05 ns. A run with holds lets the step grow to
# 2 us through them, where the holds alone took 40% of the steps under a cap
# of 200 ns; the signals after the holds moved by less than 0.1 mV. The edges
# set their own breakpoints, and the supply ramps keep the step at 0.05 ns
# while every node comes up (stimulus::supplies).
# A run with holds that still stops there is run again with fine set, under
# the first cut's control: trtol=1 and a 200 ns cap, about 40% dearer.
proc step_control {stop {fine 0}} {
    if {$stop > 1000} {
        if {$fine} {
            return [list ".option trtol=1" ".tran 50p ${stop}n 0 200n uic"]
        }
        return [list ".tran 50p ${stop}n 0 2u uic"]
    }
    return [list ".tran 50p ${stop}n 0 0.05n uic"]
}

# Whether a run log shows ngspice's 'timestep too small'
proc timestep_failure {log} {
    if {![file readable $log]} {
        error "no run log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [regexp {[Tt]imestep too small} $text]
}

# Time of the last clock edge of a plan, in ns
proc plan_end {plan} {
    set time 0.0
    foreach step $plan { set time [expr {$time + [lindex $step 0]}] }
    return $time
}

# Macro run: operations, holds between them, and the reads to measure
# Each entry of plan is {hold_ns kind row data lp name}: the clock edge comes
# hold_ns after the last one, and reads with a name are measured.
proc macro_run {dir bias plan stop} {
    set time 0.0
    set ops {}
    set measures {}
    set reads {}
    foreach step $plan {
        lassign $step hold kind row data lp name
        set time [expr {$time + $hold}]
        set din [expr {$kind eq "write" ? [word [expr {$data ? "vdd" : "0"}]] : {}}]
        lappend ops [list $time $kind $row $din $lp]
        if {$name ne ""} {
            set cycles [expr {$lp ? 3 : 1}]
            set end [expr {min($time + $cycles * $::period, $stop)}]
            lappend measures {*}[read_measures $name $time $end]
            lappend reads $name $data
        }
    }
    set deck [file join $dir macro.sp]
    set lines [header "macro reads"]
    lappend lines ".include [file join $::root spice mesogc.spice]"
    lappend lines {*}[stimulus::supplies] {*}[stimulus::inputs $ops] {*}[stimulus::macro]
    lappend lines ".ic v(xmac.xctl.busy)=0 v(xmac.xctl.busyb)={vdd}"
    lappend lines {*}[stimulus::capacitor_nodes [column_fill $plan]]
    foreach {node level} $bias { lappend lines ".ic v(xmac.$node)=$level" }
    lappend lines ".ic v(xmac.xbias.xcvbn.1)=[dict get $bias vbn]"
    lappend lines {*}$measures
    # The run skips the operating point, which failed at slow_cold with
    # mismatch and then dropped the initial conditions. Every node starts at
    # zero with the supplies, and the charged nodes start at their levels.
    write_deck $deck [concat $lines [step_control $stop] .end]
    if {[catch {ngspice $deck} figures]} {
        if {$stop <= 1000 || ![timestep_failure [file rootname $deck].log]} {
            error $figures
        }
        # The retry is said on stderr, which goes to the run's log, not to its figures
        set fine [file join $dir macro_fine.sp]
        puts stderr "margin.tcl: macro.sp stopped with 'timestep too small'; the figures come from macro_fine.sp, run with trtol=1 and a 200 ns step cap"
        write_deck $fine [concat $lines [step_control $stop 1] .end]
        set figures [ngspice $fine]
    }
    set result {}
    foreach {name data} $reads {
        dict set result sig$data\_$name [word_signal $figures $name $data]
        dict set result dout$data\_$name [word_dout $figures $name $data]
        dict set result vcm_$name [expr {[figure $figures rref_$name] + [dict get $result sig$data\_$name] * ($data ? -0.5 : 0.5)}]
    }
    return $result
}

# Offsets at the macro's common mode in each mode: amplifier 0's, and the sigma of all 16
proc offsets {dir vcm_fast vcm_lp bias} {
    set result {}
    foreach {mode lp vcm} [list fast 0 $vcm_fast lp 1 $vcm_lp] {
        set session [session_open $dir $lp $vcm $bias]
        set found [bisect_all [list session_trial $session] 16 -0.06 0.06 7]
        session_close $session
        dict set result os_$mode [lindex $found 0]
        dict set result sigma_$mode [sigma $found]
    }
    return $result
}

proc figures_lines {values} {
    set lines {}
    dict for {name value} $values { lappend lines [format "%s = %.6g" $name $value] }
    return $lines
}

proc main {kind} {
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set bias [bias_levels $dir]
    set p $::period
    switch $kind {
        sense_margin {
            # Fresh data: write the ones and zeros words, then read each in both modes
            set plan [list \
                [list $p write $::ones_row 1 0 ""] \
                [list $p write $::zeros_row 0 0 ""] \
                [list $p read $::ones_row 1 0 fast] \
                [list $p read $::zeros_row 0 0 fast0] \
                [list $p read $::ones_row 1 1 lp] \
                [list $p nop 0 0 0 ""] [list $p nop 0 0 0 ""] \
                [list $p read $::zeros_row 0 1 lp0]]
            # The run ends once the last read's data is out, 9 ns after its edge
            set reads [macro_run $dir $bias $plan [expr {[plan_end $plan] + 9.0}]]
            foreach {tag zero_tag} {fast fast0 lp lp0} {
                dict set reads sig0_$tag [dict get $reads sig0_$zero_tag]
                dict set reads dout0_$tag [dict get $reads dout0_$zero_tag]
            }
            set specs {offset_share_fast:fast:fast offset_share_lp:lp:lp}
            set vcm_fast [expr {([dict get $reads vcm_fast] + [dict get $reads vcm_fast0]) / 2}]
            set vcm_lp [expr {([dict get $reads vcm_lp] + [dict get $reads vcm_lp0]) / 2}]
        }
        retention {
            # Hold each value against the opposite WBL level, then read
            # The second write of each pair sets WBL to the opposite level for the hold.
            set hold 20000.0
            set long 80000.0
            set plan [list \
                [list $p write $::ones_row 1 0 ""] \
                [list $p write 13 0 0 ""] \
                [list $hold read $::ones_row 1 0 hold_fast] \
                [list $p read $::ones_row 1 1 hold_lp] \
                [list $p nop 0 0 0 ""] [list $p nop 0 0 0 ""] \
                [list $long read $::ones_row 1 0 long_fast] \
                [list $p write $::zeros_row 0 0 ""] \
                [list $p write 12 1 0 ""] \
                [list $hold read $::zeros_row 0 0 zhold_fast] \
                [list $p read $::zeros_row 0 1 zhold_lp] \
                [list $p nop 0 0 0 ""] [list $p nop 0 0 0 ""] \
                [list $long read $::zeros_row 0 0 zlong_fast]]
            # The run ends once the last read's data is out, 9 ns after its edge
            set stop [expr {[plan_end $plan] + 9.0}]
            set reads [macro_run $dir $bias $plan $stop]
            foreach tag {hold_fast hold_lp long_fast} {
                dict set reads sig0_$tag [dict get $reads sig0_z$tag]
                dict set reads dout0_$tag [dict get $reads dout0_z$tag]
            }
            set specs {hold_share_fast:fast:hold_fast hold_share_lp:lp:hold_lp long_hold_share_fast:fast:long_fast}
            set vcm_fast [expr {([dict get $reads vcm_hold_fast] + [dict get $reads vcm_zhold_fast]) / 2}]
            set vcm_lp [expr {([dict get $reads vcm_hold_lp] + [dict get $reads vcm_zhold_lp]) / 2}]
        }
        default { error "unknown bench $kind" }
    }
    set values [dict merge [offsets $dir $vcm_fast $vcm_lp $bias] $reads]
    set lines [figures_lines $values]
    lappend lines {*}[share_figures $values $specs $vdd]
    puts [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "margin.tcl"} {
    if {[catch {main [lindex $argv 0]} message]} {
        puts stderr "margin.tcl: $message"
        exit 1
    }
}
