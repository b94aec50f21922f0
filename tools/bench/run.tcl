# ngspice runs of the command benches

# Run ngspice on a deck in the run folder; fail on any error
# With measures_may_fail set, a measure that finds no value is left out of the
# figures, as the sign-off leaves it out of a plain deck's, and only other
# errors fail the run.
proc ngspice {deck {measures_may_fail 0}} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on [file tail $deck]: see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {$measures_may_fail && [string match "Error: measure *" $line]} { continue }
        if {[regexp {^(Error|.*fatal|.*[Tt]imestep too small)} $line]} {
            error "ngspice reported '$line' in $log"
        }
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
