#!/usr/bin/env tclsh
# Sense offset over read-bitline signal

source [file join [file dirname [info script]] readlog.tcl]

# Offset over the worse signal, both in the direction of the stored data
# The offset is the RREF-minus-RBL input at which the latch flips, so it works
# against a stored '1' as it is and against a stored '0' with its sign turned.
# A read that resolved wrong, a signal that is not positive, or a worse signal
# under six offset sigmas gives no share. The last catches a weak cell whose
# own latch happens to have little offset.
proc share {offset sigma signal1 signal0 dout1 dout0 vdd} {
    if {$dout1 <= $vdd / 2.0 || $dout0 >= $vdd / 2.0} {
        return ""
    }
    if {$signal1 <= 0 || $signal0 <= 0} {
        return ""
    }
    if {min($signal1, $signal0) < 6.0 * $sigma} {
        return ""
    }
    if {$signal1 <= $signal0} {
        return [expr {$offset / $signal1}]
    }
    return [expr {-$offset / $signal0}]
}

# Figures named as FIGURE:OFFSET_TAG:SIGNAL_TAG
# rtbl1_TAG and rtbl0_TAG say whether RTBL ended the read pulse of each read.
# A pulse that ran past it was ended by nothing the design relies on, so its
# signal gives no share.
proc share_figures {figures specs vdd} {
    set lines {}
    foreach spec $specs {
        set parts [split $spec :]
        if {[llength $parts] != 3} {
            error "bad figure spec $spec, want FIGURE:OFFSET_TAG:SIGNAL_TAG"
        }
        lassign $parts name offset_tag signal_tag
        set value [share [figure $figures os_$offset_tag] [figure $figures sigma_$offset_tag] \
            [figure $figures sig1_$signal_tag] [figure $figures sig0_$signal_tag] \
            [figure $figures dout1_$signal_tag] [figure $figures dout0_$signal_tag] $vdd]
        set ended {}
        foreach data {1 0} {
            set flag [figure $figures rtbl${data}_$signal_tag]
            if {$flag ni {0 1 0.0 1.0}} {
                error "rtbl${data}_$signal_tag is not 0 or 1: $flag"
            }
            lappend ended [expr {$flag == 1}]
        }
        if {0 in $ended} {
            lappend lines "$name: no number, RTBL did not end the read pulse"
        } elseif {$value eq ""} {
            lappend lines "$name: no number, the read resolved wrong or its signal is under six offset sigmas"
        } else {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "share.tcl"} {
    if {[catch {
        if {[llength $argv] == 0} { error "usage: share.tcl FIGURE:OFFSET_TAG:SIGNAL_TAG ..." }
        if {![info exists env(SIGNOFF_VDD)]} { error "SIGNOFF_VDD is not set" }
        set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set log [expr {[info exists env(SHARE_LOG)] ? $env(SHARE_LOG) : [file join $dir run.log]}]
        set lines [share_figures [readlog $log] $argv $env(SIGNOFF_VDD)]
    } message]} {
        puts stderr "share.tcl: $message"
        exit 1
    }
    puts [join $lines \n]
}
