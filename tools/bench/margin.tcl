#!/usr/bin/env tclsh
# Sense margin and retention testbench

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tools bench stimulus.tcl]
source [file join $root tools bench search.tcl]
source [file join $root tools bench run.tcl]
source [file join $root tools bench netlist.tcl]
source [file join $root tools meas readlog.tcl]
source [file join $root tools meas share.tcl]
source [file join $root tools meas settled.tcl]

set period 5.0
set ones_row 15
set zeros_row 14

# VBN samples of a read, every 0.1 ns from its edge
set vbn_steps 80

proc word {level} { return [lrepeat 16 $level] }

# Offset trials of the 16 amplifiers, one ngspice process for both modes
# The tails turn on at 0.25 ns, and RBL and RREF leave the precharge level and
# SE rises as long after them as they did in the macro's own reads of this
# sample. The lines ramp through the read pulse to the common mode the macro
# has at SE, each amplifier's trim apart, and hold from the pulse's end to SE,
# as the bitlines do once RWLB is back. VBN replays the macro's own VBN from
# the tails turning on to SE, so the tails carry the current they carry in the
# macro; a bias block of the trials' own would take other mismatch draws and
# sit a few millivolts away.
# The 16 amplifiers share VBN and the control lines, and their spread gives
# the offset sigma of this sample. The deck is read once, since reading the
# kit's models takes about 11 s: each mode alters the control sources, and
# each trial alters the line sources and runs again, so the mismatch stays
# that of the sample in both modes.
proc session_open {dir} {
    set name offset
    set deck [file join $dir $name.sp]
    set vdd $::env(SIGNOFF_VDD)
    set lines [header "offset trial"]
    lappend lines \
        "VDDS vdds 0 {vdd}" \
        "VVBN vbn_s 0 pwl(0 0 1n 0)" "RVBN vbn_s vbn 20" \
        "VTAIL tail_s 0 pwl(0 0 0.2n 0 0.3n {vdd})" "RTAIL tail_s tailen 200" \
        "VTAILF tailf_s 0 pwl(0 0 1n 0)" "RTAILF tailf_s tailf 200" \
        "VLPQ lpq_s 0 0" "RLPQ lpq_s lpq 200" \
        "VSE se_s 0 pwl(0 0 1n 0)" "RSE se_s se 200"
    for {set amp 0} {$amp < 16} {incr amp} {
        lappend lines \
            "VRBL$amp rbl_s$amp 0 pwl(0 $vdd 1n $vdd)" \
            "VRREF$amp rref_s$amp 0 pwl(0 $vdd 1n $vdd)" \
            "RRBL$amp rbl_s$amp rbl$amp 200" "CRBL$amp rbl$amp 0 30f" \
            "RRREF$amp rref_s$amp rref$amp 20" "CRREF$amp rref$amp 0 600f" \
            "XSA$amp rbl$amp rref$amp vbn tailen tailf lpq se dout$amp vdds vdds 0 sense_amp" \
            "CDOUT$amp dout$amp 0 20f" \
            ".ic v(xsa$amp.q)=0 v(xsa$amp.qn)={vdd}"
    }
    lappend lines ".end"
    write_deck $deck $lines
    set log [file join $dir $name.log]
    set channel [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    set session [dict create channel $channel log $log dir $dir name $name]
    # Read the start-up output, so that a deck ngspice cannot read fails here
    session_command $session {}
    return $session
}

# Set the control sources of one mode and return the session with its timing
proc session_mode {session lp vcm timing} {
    set vdd $::env(SIGNOFF_VDD)
    set start [expr {0.25 + [dict get $timing lines]}]
    set se [expr {0.25 + [dict get $timing se]}]
    set stop [expr {min($start + [dict get $timing pulse], $se - 0.05)}]
    set tailf [expr {$vdd * (1 - $lp)}]
    session_command $session [list \
        "alter @vvbn\[pwl\] = \[ [vbn_points [dict get $timing vbn]] \]" \
        "alter @vtailf\[pwl\] = \[ 0 0 0.2e-9 0 0.3e-9 $tailf \]" \
        "alter @vlpq\[dc\] = [expr {$vdd * $lp}]" \
        [format "alter @vse\[pwl\] = \[ 0 0 %.4ge-9 0 %.4ge-9 %s \]" [expr {$se - 0.05}] [expr {$se + 0.05}] $vdd]]
    dict set session mode [expr {$lp ? "lp" : "fast"}]
    dict set session vcm $vcm
    dict set session start $start
    dict set session se $se
    dict set session stop $stop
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

# Points of the VBN source: {ns_after_tails volts ...} moved to tails at 0.25 ns
# Only the samples where VBN bends by more than 0.1 mV from a straight line are
# kept, because every corner of the source is a breakpoint that cuts the step.
# A fast trial at fast_hot took 120 time points where every sample gave 135,
# with the same 16 decisions and VBN at SE 0.02 mV apart.
proc vbn_points {samples} {
    set wave [list 0 [lindex $samples 1]]
    foreach {time level} $samples {
        if {0.25 + $time <= 0.05} { continue }
        lappend wave [expr {0.25 + $time}] $level
    }
    set points {}
    foreach {time level} [simplify_wave $wave 1e-4] {
        if {$time == 0} {
            lappend points 0 [format %.6g $level]
        } else {
            lappend points [format %.4ge-9 $time] [format %.6g $level]
        }
    }
    return [join $points " "]
}

# Drop the points of a wave {time level ...} that lie within tolerance of the
# straight line through the points kept on either side
proc simplify_wave {wave tolerance} {
    set count [expr {[llength $wave] / 2}]
    if {$count <= 2} { return $wave }
    set keep [lrepeat $count 0]
    lset keep 0 1
    lset keep end 1
    set spans [list [list 0 [expr {$count - 1}]]]
    while {[llength $spans] > 0} {
        set spans [lassign $spans span]
        lassign $span first last
        lassign [lrange $wave [expr {2 * $first}] [expr {2 * $first + 1}]] t0 v0
        lassign [lrange $wave [expr {2 * $last}] [expr {2 * $last + 1}]] t1 v1
        set worst 0.0
        set at -1
        for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
            lassign [lrange $wave [expr {2 * $index}] [expr {2 * $index + 1}]] time level
            set line [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            set distance [expr {abs($level - $line)}]
            if {$distance > $worst} {
                set worst $distance
                set at $index
            }
        }
        if {$at >= 0 && $worst > $tolerance} {
            lset keep $at 1
            lappend spans [list $first $at] [list $at $last]
        }
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $keep $index]} {
            lappend result {*}[lrange $wave [expr {2 * $index}] [expr {2 * $index + 1}]]
        }
    }
    return $result
}

# Points of a line source: at VDD until start ns, then a ramp to level at stop ns
proc line_points {level start stop} {
    set vdd $::env(SIGNOFF_VDD)
    return [format "0 %s %.4ge-9 %s %.4ge-9 %.9g" $vdd $start $vdd $stop $level]
}

# Run one trial: each amplifier's lines its trim apart about the common mode
# Returns 1 for each latch that reads a stored '1'. The trial's vectors are
# dropped after it, so that memory stays flat over the search.
proc session_trial {session trims} {
    set vdd $::env(SIGNOFF_VDD)
    set vcm [dict get $session vcm]
    set start [dict get $session start]
    set stop [dict get $session stop]
    set se [dict get $session se]
    set commands {}
    set amp 0
    foreach trim $trims {
        lappend commands \
            "alter @vrbl$amp\[pwl\] = \[ [line_points [expr {$vcm - $trim / 2.0}] $start $stop] \]" \
            "alter @vrref$amp\[pwl\] = \[ [line_points [expr {$vcm + $trim / 2.0}] $start $stop] \]"
        incr amp
    }
    # A 50 ps step against 20 ps took a third off the searches at fast_hot and
    # moved single amplifiers by one bisection step (0.94 mV), amplifier 0 of
    # either sample in neither mode.
    lappend commands [format "tran 50p %.4gn" [expr {$se + 1.0}]]
    for {set amp 0} {$amp < [llength $trims]} {incr amp} {
        lappend commands [format "meas tran decision$amp find v(dout$amp) at=%.4gn" [expr {$se + 0.9}]]
    }
    lappend commands [format "meas tran vbn_se find v(vbn) at=%.4gn" $se] "destroy all"
    set output [session_command $session $commands]
    # Keep this trial's figures in a file of its own and read them as a run log
    set path [file join [dict get $session dir] [dict get $session name]_[dict get $session mode]_trial.log]
    set channel [open $path w]
    puts $channel [join $output \n]
    close $channel
    set figures [readlog $path]
    set ::trial_vbn([dict get $session mode]) [figure $figures vbn_se]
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

# Measures of one read: lines and VBN at SE, DOUT before the next edge, and
# the read pulse with the time RTBL tripped
# ngspice prints a time with six digits, 0.1 ns at 20 us, so every interval
# is a param measure, which keeps full precision.
proc read_measures {name row start stop} {
    set lines {}
    set window "from=${start}n to=${stop}n"
    set when "when v(xmac.se)={vdd/2} rise=1 $window"
    lappend lines ".meas tran rref_$name find v(xmac.rref) $when"
    lappend lines [stimulus::vbn_at_se $name $start $stop]
    for {set col 0} {$col < 16} {incr col} {
        lappend lines ".meas tran rbl_${name}_$col find v(xmac.rbl$col) $when"
        lappend lines ".meas tran dout_${name}_$col find v(dout$col) at=[expr {$stop - 0.2}]n"
    }
    lappend lines \
        ".meas tran pulse_start_$name when v(xmac.rwlb$row)={vdd/2} fall=1 $window" \
        ".meas tran pulse_end_$name when v(xmac.rwlb$row)={vdd/2} rise=1 $window" \
        ".meas tran trip_$name when v(xmac.xctl.trip)={vdd/2} rise=1 $window" \
        ".meas tran tail_on_$name when v(xmac.tailen)={vdd/2} rise=1 $window" \
        ".meas tran se_at_$name when v(xmac.se)={vdd/2} rise=1 $window" \
        ".meas tran pulse_ns_$name param='1e9*(pulse_end_$name-pulse_start_$name)'" \
        ".meas tran trip_ns_$name param='1e9*(trip_$name-pulse_end_$name)'" \
        ".meas tran tail_ns_$name param='1e9*tail_on_$name-$start'" \
        ".meas tran lines_ns_$name param='1e9*(pulse_start_$name-tail_on_$name)'" \
        ".meas tran se_ns_$name param='1e9*(se_at_$name-tail_on_$name)'"
    for {set step 0} {$step < $::vbn_steps} {incr step} {
        lappend lines ".meas tran vbn_${name}_at$step find v(xmac.vbn) at=[expr {$start + 0.1 * $step}]n"
    }
    return $lines
}

# Read-pulse width (ns) and whether RTBL ended it
# The pulse counts as ended by RTBL when the trip latch set before RWLB
# crossed mid-supply on its way back up.
proc pulse_figures {figures name} {
    return [list [figure $figures pulse_ns_$name] [expr {[figure $figures trip_ns_$name] <= 0}]]
}

# Time step of a macro run
# The step may grow to stimulus::tmax in the idle and between edges; a run
# with holds lets it grow to 2 us through them, where the holds alone took 40%
# of the steps under a cap of 200 ns. The edges set their own breakpoints, and
# the supply ramps keep the step at 0.05 ns while every node comes up
# (stimulus::supplies). A run with holds that still stops there is run again
# with fine set, under the first cut's control: trtol=1 and a 200 ns cap,
# about 50% dearer. The two controls differ by a few percent in a signal
# after a hold: one retention sample at fast_hot gave a '0' 3.9 mV (4.3%)
# apart after the 20 us hold.
proc step_control {stop holds {fine 0}} {
    if {$holds} {
        if {$fine} {
            return [list ".option trtol=1" ".tran 50p ${stop}n 0 200n uic"]
        }
        return [list ".tran 50p ${stop}n 0 2u uic"]
    }
    return [list ".tran 50p ${stop}n 0 ${stimulus::tmax}n uic"]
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

# Time of the last clock edge of a plan, in ns from the start of the run
proc plan_end {plan} {
    set time $stimulus::idle_end
    foreach step $plan { set time [expr {$time + [lindex $step 0]}] }
    return $time
}

# Macro run: operations, holds between them, and the reads to measure
# Each entry of plan is {hold_ns kind row data lp name}: the clock edge comes
# hold_ns after the last one, and reads with a name are measured.
proc macro_run {dir plan stop} {
    # Run the macro cut to the rows that its title names as driven
    # Its other rows keep their cells with the wordlines tied idle, so an
    # operation on one of them would silently do nothing.
    set top [file join $::root spice mesogc_margin.spice]
    set channel [open $top r]
    set title [gets $channel]
    close $channel
    if {![regexp {rows ([0-9 ]+) driven} $title -> driven]} {
        error "[file tail $top] does not name its driven rows"
    }

    set time $stimulus::idle_end
    set ops {}
    set measures {}
    set reads {}
    set holds 0
    set first ""
    foreach step $plan {
        lassign $step hold kind row data lp name
        if {$kind ne "nop" && $row ni $driven} {
            error "row $row has no driver in [file tail $top]"
        }
        set time [expr {$time + $hold}]
        if {$hold > 1000} { set holds 1 }
        if {$first eq ""} { set first $time }
        set din [expr {$kind eq "write" ? [word [expr {$data ? "vdd" : "0"}]] : {}}]
        lappend ops [list $time $kind $row $din $lp]
        if {$name ne ""} {
            set cycles [expr {$lp ? 3 : 1}]
            set end [expr {min($time + $cycles * $::period, $stop)}]
            lappend measures {*}[read_measures $name $row $time $end]
            lappend reads $name $data
        }
    }
    set deck [file join $dir macro.sp]
    set lines [header "macro reads"]
    lappend lines ".include [file join $::root spice row_decoder_margin.spice]"
    lappend lines ".include $top"
    lappend lines {*}[stimulus::supplies 1] {*}[stimulus::inputs $ops] {*}[stimulus::macro mesogc_margin]
    set map [capacitor_map $::env(SIGNOFF_NETLIST)]
    foreach line [stimulus::capacitor_nodes [column_fill $plan]] {
        lappend lines [rename_capacitor_nodes $line $map]
    }
    lappend lines {*}[stimulus::start] ".ic v(xmac.xbias.xcvbn.1)=$stimulus::vbn"
    lappend lines {*}[stimulus::idle_measures 0 $first]
    lappend lines {*}$measures
    # The run skips the operating point, which failed at slow_cold with
    # mismatch and then dropped the initial conditions. Every node starts at
    # zero with the supplies, and the charged nodes start at their levels.
    write_deck $deck [concat $lines [step_control $stop $holds] .end]
    set log [file rootname $deck].log
    if {[catch {ngspice $deck} figures]} {
        if {!$holds || ![timestep_failure $log]} {
            error $figures
        }
        # The retry is said on stderr, which goes to the run's log, not to its figures
        set fine [file join $dir macro_fine.sp]
        puts stderr "margin.tcl: macro.sp stopped with 'timestep too small'; the figures come from macro_fine.sp, run with trtol=1 and a 200 ns step cap"
        write_deck $fine [concat $lines [step_control $stop $holds 1] .end]
        set figures [ngspice $fine]
        set log [file rootname $fine].log
    }
    set result [dict create vbn_drift_mv [settled_check $log $::env(SIGNOFF_VDD)]]
    set waves {}
    foreach {name data} $reads {
        dict set result sig$data\_$name [word_signal $figures $name $data]
        dict set result dout$data\_$name [word_dout $figures $name $data]
        dict set result vcm_$name [expr {[figure $figures rref_$name] + [dict get $result sig$data\_$name] * ($data ? -0.5 : 0.5)}]
        dict set result vbn_$name [figure $figures vbn_$name]
        lassign [pulse_figures $figures $name] width ended
        dict set result pulse_ns_$name $width
        dict set result rtbl$data\_$name $ended
        dict set result lines_ns_$name [figure $figures lines_ns_$name]
        dict set result se_ns_$name [figure $figures se_ns_$name]
        dict set waves $name [vbn_wave $figures $name [figure $figures tail_ns_$name] [figure $figures se_ns_$name]]
    }
    dict set result waves $waves
    return $result
}

# Offsets at the macro's common mode in each mode: amplifier 0's, and the sigma of all 16
proc offsets {dir vcm_fast vcm_lp timing} {
    set result {}
    set session [session_open $dir]
    foreach {mode lp vcm} [list fast 0 $vcm_fast lp 1 $vcm_lp] {
        set moded [session_mode $session $lp $vcm [dict get $timing $mode]]
        set found [bisect_all [list session_trial $moded] 16 -0.06 0.06 7]
        dict set result os_$mode [lindex $found 0]
        dict set result sigma_$mode [sigma $found]
        dict set result vbn_trial_$mode $::trial_vbn($mode)
    }
    session_close $session
    return $result
}

# Line, pulse and SE times and VBN after the tails turn on, averaged over each mode's reads
proc read_timing {reads tags} {
    set timing {}
    dict for {mode names} $tags {
        foreach key {lines se pulse} {
            set sum 0.0
            foreach name $names { set sum [expr {$sum + [dict get $reads ${key}_ns_$name]}] }
            dict set timing $mode $key [expr {$sum / [llength $names]}]
        }
        set waves [lmap name $names { dict get $reads waves $name }]
        dict set timing $mode vbn [average_wave $waves]
    }
    return $timing
}

# VBN of one read from 0.5 ns before the tails turn on to 0.3 ns past SE
# The samples start at the read's edge and come every 0.1 ns; tail_ns and se_ns
# are the tails' turn-on after the edge and SE after the tails. Returns
# {ns_after_tails volts ...}; a sample that is missing or failed fails.
proc vbn_wave {figures name tail_ns se_ns} {
    set wave {}
    for {set step 0} {$step < $::vbn_steps} {incr step} {
        set time [expr {0.1 * $step - $tail_ns}]
        if {$time < -0.5 - 1e-6 || $time > $se_ns + 0.3 + 1e-6} { continue }
        lappend wave $time [figure $figures vbn_${name}_at$step]
    }
    if {[llength $wave] < 10} {
        error "too few VBN samples in read $name"
    }
    return $wave
}

# Average waves sampled at the same times after their tails, over their common span
proc average_wave {waves} {
    set count [llength $waves]
    set length [tcl::mathfunc::min {*}[lmap wave $waves { llength $wave }]]
    set result {}
    for {set index 0} {$index < $length} {incr index 2} {
        set time 0.0
        set level 0.0
        foreach wave $waves {
            set time [expr {$time + [lindex $wave $index]}]
            set level [expr {$level + [lindex $wave $index+1]}]
        }
        lappend result [expr {$time / $count}] [expr {$level / $count}]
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
            set reads [macro_run $dir $plan [expr {[plan_end $plan] + 9.0}]]
            foreach {tag zero_tag} {fast fast0 lp lp0} {
                dict set reads sig0_$tag [dict get $reads sig0_$zero_tag]
                dict set reads dout0_$tag [dict get $reads dout0_$zero_tag]
                dict set reads rtbl0_$tag [dict get $reads rtbl0_$zero_tag]
            }
            set specs {offset_share_fast:fast:fast offset_share_lp:lp:lp}
            set tags {fast {fast fast0} lp {lp lp0}}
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
            set reads [macro_run $dir $plan $stop]
            foreach tag {hold_fast hold_lp long_fast} {
                dict set reads sig0_$tag [dict get $reads sig0_z$tag]
                dict set reads dout0_$tag [dict get $reads dout0_z$tag]
                dict set reads rtbl0_$tag [dict get $reads rtbl0_z$tag]
            }
            set specs {hold_share_fast:fast:hold_fast hold_share_lp:lp:hold_lp long_hold_share_fast:fast:long_fast}
            set tags {fast {hold_fast zhold_fast} lp {hold_lp zhold_lp}}
            set vcm_fast [expr {([dict get $reads vcm_hold_fast] + [dict get $reads vcm_zhold_fast]) / 2}]
            set vcm_lp [expr {([dict get $reads vcm_hold_lp] + [dict get $reads vcm_zhold_lp]) / 2}]
        }
        default { error "unknown bench $kind" }
    }
    set values [dict merge [offsets $dir $vcm_fast $vcm_lp [read_timing $reads $tags]] $reads]
    dict unset values waves
    dict for {mode names} $tags {
        set macro [expr {([dict get $values vbn_[lindex $names 0]] + [dict get $values vbn_[lindex $names 1]]) / 2}]
        set error [expr {1e3 * ([dict get $values vbn_trial_$mode] - $macro)}]
        if {abs($error) >= 1.0} {
            error "VBN at SE in the $mode offset trials is $error mV off the macro's"
        }
        dict set values vbn_error_mv_$mode $error
    }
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
