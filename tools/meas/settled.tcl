# Settled-start check of a macro run

source [file join [file dirname [file normalize [info script]]] readlog.tcl]

# Fail a run whose bias was still moving or whose initial conditions missed
# ngspice only warns about an initial condition on a node it does not have,
# and goes on with that node at zero, so the warning fails the run here.
# VBN must have moved by less than limit_mv over the end of the idle, and
# every background_* figure, a stored one at the first read, must lie above
# half the supply.
proc settled_check {log vdd {limit_mv 1.0}} {
    set figures [readlog $log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*IC on non-existent node.*$} $text line]} {
        error "an initial condition was ignored: [string trim $line]"
    }
    set drift [figure $figures vbn_drift_mv]
    if {$drift < 0} {
        error "vbn_drift_mv is negative: $drift"
    }
    if {$drift >= $limit_mv} {
        error "VBN moved by $drift mV over the end of the idle, $limit_mv mV allowed"
    }
    set background [lsearch -all -inline -glob [dict keys $figures] background_*]
    if {[llength $background] == 0} {
        error "no background level was measured"
    }
    foreach name $background {
        set level [figure $figures $name]
        if {$level <= $vdd / 2.0} {
            error "$name is $level V, a stored one below half of $vdd V"
        }
    }
    return $drift
}
