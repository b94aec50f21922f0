#!/usr/bin/env tclsh
# gm/ID sweep of the sg13_lv devices

source [file join [file dirname [file normalize [info script]]] gmid.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set output [file join $root build gmid]
set runs [file join $root build run gmid]

# Set the bias of the preamp input pair as the macro has it at tt
# ID/W is taken at 4 um, near the pair's width, because at 1 um the narrow-width
# effect put gm/ID about 0.15 S/A below the pair's own. The PMOS body stays at
# its source.
set vds 0.4
set vsb {nmos 0.6 pmos 0}
set width 4
set vstop 1.32
set vstep 0.005

# Set the gate capacitance cross-check point
set fprobe 1e6
set vprobe 0.6
set tolerance 0.01

proc instance {device length} {
    return [string index $device 0][lsearch $::gmid::lengths $length]
}

proc osdi {device length quantity} {
    return "@n.x[instance $device $length].nsg13_lv_$device\[$quantity\]"
}

# Write the deck for one corner

proc write_deck {path corner process vdd temp} {
    global vds vsb width vstop vstep fprobe vprobe
    set lines [list "gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos, corner $corner"]
    lappend lines ".lib cornerMOSlv.lib mos_$process"
    lappend lines ".temp $temp"
    lappend lines ".param vdd=$vdd"
    lappend lines "vg g 0 dc $vprobe ac 1"
    lappend lines "egp gp 0 g 0 -1"
    lappend lines "vbn bn 0 [expr {-[dict get $vsb nmos]}]"
    lappend lines "vbp bp 0 [dict get $vsb pmos]"

    set vectors {}
    foreach device $::gmid::devices sign {1 -1} gate {g gp} bulk {bn bp} {
        foreach length $::gmid::lengths {
            set name [instance $device $length]
            lappend lines "vd$name d$name 0 [expr {$sign * $vds}]"
            lappend lines "x$name d$name $gate 0 $bulk sg13_lv_$device w=${width}u l=${length}u"
            foreach quantity {ids gm gds cgg cgsol cgdol} {
                lappend vectors [osdi $device $length $quantity]
            }
            lappend vectors "i(vd$name)"
        }
    }

    lappend lines ".control"
    lappend lines "save [join $vectors] i(vg) i(egp)"
    lappend lines "dc vg 0 $vstop $vstep"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata sweep.txt [join $vectors]"

    # Compare cgg plus both overlaps with the AC gate current at one bias
    lappend lines "op"
    foreach device $::gmid::devices {
        set terms {}
        foreach length $::gmid::lengths {
            foreach quantity {cgg cgsol cgdol} {
                lappend terms [osdi $device $length $quantity]
            }
        }
        lappend lines "let cg_op_$device = [join $terms +]"
        lappend lines "print cg_op_$device"
    }
    lappend lines "ac lin 1 $fprobe $fprobe"
    lappend lines "let cg_ac_nmos = -imag(i(vg))/(2*pi*$fprobe)"
    lappend lines "let cg_ac_pmos = imag(i(egp))/(2*pi*$fprobe)"
    lappend lines "print cg_ac_nmos"
    lappend lines "print cg_ac_pmos"
    lappend lines ".endc"
    lappend lines ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the sweep back from wrdata

proc read_sweep {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set data [dict create]
    foreach line [lrange $lines 1 end] {
        foreach name $header value [regexp -all -inline {\S+} $line] {
            dict lappend data $name $value
        }
    }
    return $data
}

# Write one table

proc write_table {path data corner process vdd temp device length} {
    global vds vsb width
    set pi [expr {acos(-1)}]
    set sweep [dict get $data v-sweep]
    set drain [dict get $data i(vd[instance $device $length])]
    set leak [expr {abs([lindex $drain 0]) / $width}]
    if {abs([lindex $sweep 0]) > 1e-9} {
        error "gmid: sweep of $corner does not start at VGS 0"
    }
    foreach quantity {ids gm gds cgg cgsol cgdol} {
        set $quantity [dict get $data [osdi $device $length $quantity]]
    }

    set channel [open $path w]
    puts $channel "# sg13_lv_$device corner $corner process $process vdd $vdd temp $temp"
    puts $channel "# w ${width}u l ${length}u |vds| $vds vsb [dict get $vsb $device]"
    puts $channel "# units V, A/um, S/A, Hz, V/V, A/um"
    puts $channel "# ft uses cgg plus both overlap capacitances, leak_w is the drain current at VGS 0"
    puts $channel [join $::gmid::columns " "]
    # The OSDI cgg leaves out the overlap capacitances, so cgsol and cgdol are
    # added to give the gate capacitance that the AC cross-check measures.
    foreach v $sweep i $ids g $gm o $gds c $cgg s $cgsol d $cgdol {
        set i [expr {abs($i)}]
        if {$i <= 0} {
            close $channel
            error "gmid: zero channel current in $corner $device l=$length at VGS $v"
        }
        puts $channel [format "%.4f %.6e %.6e %.6e %.6e %.6e" \
            [expr {abs($v)}] [expr {$i / $width}] [expr {$g / $i}] \
            [expr {$g / (2.0 * $pi * ($c + $s + $d))}] [expr {$g / $o}] $leak]
    }
    close $channel
}

# Run every corner, one ngspice at a time

file mkdir $output
file delete {*}[glob -nocomplain -directory $output *.txt]
foreach {corner process vdd temp} $::gmid::corners {
    set rundir [file join $runs $corner]
    file mkdir $rundir
    set deck [file join $rundir sweep.sp]
    file delete -force [file join $rundir sweep.txt]
    write_deck $deck $corner $process $vdd $temp
    puts "gmid: sweeping $corner ($process, $temp C)"
    if {[catch {exec bash -c {TIMEFORMAT='cpu_user = %3U'$'\n''cpu_system = %3S'; time "$0" "$@"} \
            [file join $root tools spicerun] $deck $rundir 2>@1} report]} {
        puts stderr $report
        puts stderr "gmid: the $corner sweep failed, see [file join $rundir run.log]"
        exit 1
    }

    # Check the gate capacitance
    set figures [dict create]
    foreach line [split $report \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach device $::gmid::devices {
        set op [dict get $figures cg_op_$device]
        set ac [dict get $figures cg_ac_$device]
        if {abs($op - $ac) > $tolerance * abs($ac)} {
            error "gmid: $corner $device gate capacitance $op F from the operating point, $ac F from AC"
        }
        puts [format "gmid: %s %s gate capacitance %.4g F (op) %.4g F (ac)" $corner $device $op $ac]
    }

    puts [format "gmid: %s CPU time %.2f s" $corner \
        [expr {[dict get $figures cpu_user] + [dict get $figures cpu_system]}]]

    # Write the tables of this corner
    set data [read_sweep [file join $rundir sweep.txt]]
    foreach device $::gmid::devices {
        foreach length $::gmid::lengths {
            write_table [gmid::table_file $output $corner $device $length] \
                $data $corner $process $vdd $temp $device $length
        }
    }
}
puts "gmid: tables written to $output"
