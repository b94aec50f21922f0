# Macro input stimulus for the testbenches

# One operation a clock edge: {time kind row din lp}
#   time   edge time in ns, the clock crossing 50%
#   kind   write, read or nop
#   row    word address (ignored for nop)
#   din    16 DIN levels as SPICE expressions, or {} to keep the last
#   lp     1 for a low-power read
# Every input settles 0.3 ns after the edge before its own, so the deck holds
# it exactly as long as a real controller would, and no longer.
namespace eval stimulus {
    variable hold 0.3
    variable ramp 0.1
    variable source_ohms 200
    # VBN at its typical operating point, the start of every macro deck
    variable vbn 0.356
    # End of the idle after power-up (ns); the first edge comes one period later
    variable idle_end 1200.0
    # Window over which VBN must be flat at the end of the idle (ns)
    variable flat_window 200.0
    # Step cap of the macro runs (ns)
    # The breakpoints of the inputs and the error control set the step through
    # each operation; the cap matters in the idle. Against a 5 ns cap, 50 ns
    # moved no figure of the read bench at tt by more than 0.54% (the
    # wordline charge, 6e-18 C) and took 8% off the run.
    variable tmax 50.0
}

# Type out one input as a PWL source behind its source resistance
# Each input rises with the core supply over the first ns, so every node is at
# zero for the operating point. An input high over an unpowered macro made the
# operating point fail with mismatch, and the initial conditions were lost.
proc stimulus::source {name node initial changes} {
    variable ramp
    variable source_ohms
    set points "0 0 1n {$initial}"
    set level $initial
    foreach {time next} $changes {
        if {$next eq $level} { continue }
        append points [format " %.3fn {%s} %.3fn {%s}" $time $level [expr {$time + $ramp}] $next]
        set level $next
    }
    return [list "V$name ${node}_s 0 pwl($points)" "R$name ${node}_s $node $source_ohms"]
}

# Type out the clock: a 2.5 ns high pulse at every edge, 100 ps transitions
proc stimulus::clock {edges} {
    variable ramp
    variable source_ohms
    set points "0 0"
    foreach time $edges {
        set rise [expr {$time - $ramp / 2}]
        set fall [expr {$time + 2.5 - $ramp / 2}]
        append points [format " %.3fn 0 %.3fn {vdd} %.3fn {vdd} %.3fn 0" \
            $rise [expr {$rise + $ramp}] $fall [expr {$fall + $ramp}]]
    }
    return [list "VCLK clk_s 0 pwl($points)" "RCLK clk_s clk $source_ohms"]
}

# Type out every input of the macro for a list of operations
proc stimulus::inputs {ops} {
    variable hold
    set levels [dict create ren 0 wen 0 lp 0 a0 0 a1 0 a2 0 a3 0]
    for {set col 0} {$col < 16} {incr col} { dict set levels din$col 0 }
    set changes [dict create]
    set initial ""
    set settle 0
    set edges {}
    foreach op $ops {
        lassign $op time kind row din lp
        lappend edges $time
        switch $kind {
            write { dict set levels wen vdd; dict set levels ren 0 }
            read  { dict set levels ren vdd; dict set levels wen 0
                    dict set levels lp [expr {$lp ? "vdd" : "0"}] }
            nop   { dict set levels ren 0; dict set levels wen 0 }
            default { error "unknown operation $kind" }
        }
        if {$kind ne "nop"} {
            for {set bit 0} {$bit < 4} {incr bit} {
                dict set levels a$bit [expr {($row >> $bit) & 1 ? "vdd" : "0"}]
            }
        }
        if {[llength $din] == 16} {
            for {set col 0} {$col < 16} {incr col} { dict set levels din$col [lindex $din $col] }
        } elseif {[llength $din] != 0} {
            error "din needs 16 levels, not [llength $din]"
        }
        if {$initial eq ""} {
            set initial $levels
        } else {
            dict for {node level} $levels { dict lappend changes $node $settle $level }
        }
        set settle [expr {$time + $hold}]
    }
    set lines [clock $edges]
    dict for {node level} $initial {
        set name [string toupper $node]
        set list [expr {[dict exists $changes $node] ? [dict get $changes $node] : {}}]
        lappend lines {*}[source $name $node $level $list]
    }
    return $lines
}

# The macro instance with its DOUT loads
proc stimulus::macro {{name mesogc}} {
    set ports "vdd vdds vpp 0 clk a0 a1 a2 a3 ren wen lp"
    for {set col 0} {$col < 16} {incr col} { append ports " din$col" }
    for {set col 0} {$col < 16} {incr col} { append ports " dout$col" }
    set lines [list "XMAC $ports $name"]
    for {set col 0} {$col < 16} {incr col} { lappend lines "CDOUT$col dout$col 0 20f" }
    return $lines
}

# Ramped supplies, the core first, then the wordline supply
# Each ramp is a straight line written as 20 segments of 0.05 ns, whose
# corners are breakpoints that keep the time step at 0.05 ns or less while
# every node comes up from zero. Runs that let the step grow in the ramp
# stopped there with 'timestep too small' (doc/failures.md).
# The margin benches take the coarse ramps, the core in 10 segments and the
# wordline supply in one, which save 5% of their macro runs. The start levels
# of the floating cells move with them, which matters only where a cell is
# read before it is written, as in the checkerboard's settled check.
proc stimulus::supplies {{coarse 0}} {
    set core [stimulus::ramp 0 1 {vdd} [expr {$coarse ? 10 : 20}]]
    set wordline "0 0 [stimulus::ramp 1 2 {vpp} [expr {$coarse ? 1 : 20}]]"
    return [list \
        "VDD vdd 0 pwl($core)" \
        "VDDS vdds 0 pwl($core)" \
        "VPP vpp 0 pwl($wordline)"]
}

# Points of a straight ramp from 0 at start_ns to level at stop_ns
proc stimulus::ramp {start stop level {segments 20}} {
    set points {}
    for {set index 0} {$index <= $segments} {incr index} {
        set time [expr {$start + ($stop - $start) * $index / double($segments)}]
        lappend points [format %.4gn $time] [format "{%s*%g}" $level [expr {$index / double($segments)}]]
    }
    return [join $points " "]
}

# Start the control idle and the bias reference near its typical operating point
# The reference's own start-up from zero takes a few hundred ns, longer than
# the first read waits, and is judged by the startup bench instead.
proc stimulus::start {} {
    return [list \
        ".ic v(xmac.xctl.busy)=0 v(xmac.xctl.busyb)={vdd}" \
        [stimulus::bias_start xmac.]]
}

# Start the bias reference near its typical operating point, under a prefix
proc stimulus::bias_start {prefix} {
    variable vbn
    return ".ic v(${prefix}vbn)=$vbn v(${prefix}xbias.pgate)=0.757 v(${prefix}xbias.ref)=0.544 v(${prefix}xbias.vgs)=0.283"
}

# Measures of the idle: VBN over its last 200 ns, and the background at the first read
# The run's check (tools/meas/settled.tcl) fails it when VBN moved by a
# millivolt or more, or when a background one has not landed.
proc stimulus::idle_measures {background_row first_read} {
    variable idle_end
    variable flat_window
    set start [expr {$idle_end - $flat_window}]
    return [list \
        ".meas tran vbn_idle_start find v(xmac.vbn) at=${start}n" \
        ".meas tran vbn_idle_end find v(xmac.vbn) at=${idle_end}n" \
        ".meas tran vbn_drift_mv param='1e3*abs(vbn_idle_end-vbn_idle_start)'" \
        ".meas tran background_min min v(xmac.xarr.sn_${background_row}_0) from=${first_read}n to=[expr {$first_read + 1.0}]n" \
        ".meas tran background_low min v(xmac.xarr.sn_${background_row}_15) from=${first_read}n to=[expr {$first_read + 1.0}]n"]
}

# Largest of several measure expressions, as one nested max()
proc stimulus::worst {terms} {
    set expression [lindex $terms 0]
    foreach term [lrange $terms 1 end] { set expression "max($expression,$term)" }
    return $expression
}

# VBN when SE rises in a read window, its bounds in ns
proc stimulus::vbn_at_se {name start stop} {
    return [stimulus::vbn_at_se_within $name ${start}n ${stop}n]
}

# VBN when SE rises in a read window, its bounds as SPICE values
proc stimulus::vbn_at_se_within {name from to} {
    return ".meas tran vbn_$name find v(xmac.vbn) when v(xmac.se)={vdd/2} rise=1 from=$from to=$to"
}

# Largest step of VBN at SE from its level at the end of the idle, in mV
proc stimulus::vbn_step {names} {
    set steps [lmap name $names { string cat "abs($name-vbn_idle_end)" }]
    return ".meas tran vbn_se_mv param='1e3*[stimulus::worst $steps]'"
}

# Access over reads {name row data start stop lp}, worst read of each mode in ns
# A read runs from RWLB at 50% to the later of DOUT0 and DOUT15 at 50%, on
# the edge of the stored data.
proc stimulus::access_measures {reads} {
    set lines {}
    set worst [dict create fast {} lp {}]
    foreach {name row data start stop lp} $reads {
        set edge [expr {$data ? "rise" : "fall"}]
        set window "from=${start}n to=${stop}n"
        lappend lines \
            ".meas tran rwl_$name when v(xmac.rwlb$row)={vdd/2} fall=1 $window" \
            ".meas tran first_$name when v(dout0)={vdd/2} $edge=1 $window" \
            ".meas tran last_$name when v(dout15)={vdd/2} $edge=1 $window"
        dict lappend worst [expr {$lp ? "lp" : "fast"}] "(max(first_$name,last_$name)-rwl_$name)"
    }
    dict for {mode terms} $worst {
        if {[llength $terms] == 0} {
            error "no $mode read to measure the access of"
        }
        lappend lines ".meas tran access_${mode}_ns param='1e9*[stimulus::worst $terms]'"
    }
    return $lines
}

# Read pulse against SE over reads {name row start stop}, worst read in ns
proc stimulus::pulse_past_se {reads} {
    set lines {}
    set past {}
    foreach {name row start stop} $reads {
        set window "from=${start}n to=${stop}n"
        lappend lines ".meas tran rwl_end_$name when v(xmac.rwlb$row)={vdd/2} rise=1 $window"
        lappend lines ".meas tran se_$name when v(xmac.se)={vdd/2} rise=1 $window"
        lappend past "(rwl_end_$name-se_$name)"
    }
    lappend lines ".meas tran pulse_past_se_ns param='1e9*[stimulus::worst $past]'"
    return $lines
}

# Charge of every supply over a read window, and the read's energy in pJ
# The sources deliver negative current, so the figures carry a minus sign.
# integ clips its window to the run without a word, so the find at the
# window's end, which fails past the run, fails the energy and the VDDS charge.
proc stimulus::read_charge {name start stop} {
    set window "from=${start}n to=${stop}n"
    return [list \
        ".meas tran end_$name find v(vdd) at=${stop}n" \
        ".meas tran q_core_$name integ i(vdd) $window" \
        ".meas tran q_sense_$name integ i(vdds) $window" \
        ".meas tran q_wordline_$name integ i(vpp) $window" \
        ".meas tran energy_${name}_pj param='-1e12*(vdd*(q_core_$name+q_sense_$name)+vpp*q_wordline_$name)+0*end_$name'" \
        ".meas tran sense_${name}_pc param='-1e12*q_sense_$name+0*end_$name'"]
}

# Largest energy over the named reads, in pJ
proc stimulus::worst_energy {figure names} {
    if {[llength $names] == 0} {
        error "no read to take the energy of"
    }
    set terms [lmap name $names { string cat energy_${name}_pj }]
    return ".meas tran $figure param='[stimulus::worst $terms]'"
}

# Largest low-power sense current over fast, each averaged over its window, in %
# Each pair is {lp_name lp_ns fast_name fast_ns}, the reads' names and window
# lengths; the VDDS charges come from read_charge.
proc stimulus::sense_share {figure pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 4 != 0} {
        error "sense share needs pairs of a low-power read and a fast read, not {$pairs}"
    }
    set terms {}
    foreach {lp lp_ns fast fast_ns} $pairs {
        lappend terms "(sense_${lp}_pc/$lp_ns)/(sense_${fast}_pc/$fast_ns)"
    }
    return ".meas tran $figure param='100*[stimulus::worst $terms]'"
}

# Opening of a macro deck: title, supplies, inputs, the macro, ones in every
# row but the given ones, and the control and bias started
proc stimulus::deck_head {title script ops skip} {
    variable vbn
    return [list \
        "* $title" \
        "* Generated by $script; edit the script, not this file." \
        ".include ../spice/mesogc.spice" \
        "\n* supplies, each its own meter" {*}[stimulus::supplies] \
        "\n* inputs" {*}[stimulus::inputs $ops] \
        "\n* macro with its output loads" {*}[stimulus::macro] \
        "\n* every other cell holds a one" \
        "* Ramping RWLB lifts each floating storage node by about 0.22 VDD, so the" \
        "* ones start at 0.73 VDD to sit near a written level once the supplies are up." \
        {*}[stimulus::capacitor_nodes [stimulus::ones $skip]] \
        "\n* control idle, bias reference started, with the inner node of its VBN capacitor" \
        {*}[stimulus::start] \
        ".ic v(xmac.xbias.xcvbn.1)=$vbn"]
}

# Store a one in every row but the given ones
# Ramping RWLB lifts each floating storage node by about 0.22 VDD, so the ones
# start at 0.73 VDD to sit near a written level once the supplies are up.
proc stimulus::ones {skip} {
    set lines {}
    for {set row 0} {$row < 16} {incr row} {
        if {$row in $skip} { continue }
        set line ".ic"
        for {set col 0} {$col < 16} {incr col} { append line " v(xmac.xarr.sn_${row}_${col})={0.73*vdd}" }
        lappend lines $line
    }
    return $lines
}

# Add the inner node of each storage capacitor to its initial conditions
# The kit's cap_cmim has a series resistor to an inner node, which uic would
# start at zero and which would then pull the storage node down.
proc stimulus::capacitor_nodes {lines} {
    return [lmap line $lines {
        regsub -all {v\(xmac\.xarr\.sn_([0-9]+)_([0-9]+)\)=(\S+)} $line \
            {v(xmac.xarr.sn_\1_\2)=\3 v(xmac.xarr.xc_\1_\2.1)=\3}
    }]
}
