# Refresh controller flow bench

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

# Pick the work folder
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize [file join $env(SIGNOFF_DIR) orfs]]
} else {
    puts stderr "usage: tclsh flow/bench.tcl \[WORK_FOLDER\] (or set SIGNOFF_DIR)"
    exit 2
}

# Run the flow
puts "bench: running flow/run.sh in $work"
if {[catch {exec sh [file join $root flow run.sh] $work >@ stdout 2>@ stderr} message]} {
    puts stderr "bench: flow failed: $message"
    exit 1
}

# Read the figures
set base [file join $work reports ihp-sg13g2 refresh_controller base]
set logs [file join $work logs ihp-sg13g2 refresh_controller base]
if {[catch {
    set timing [flow_reports::read_corner_timing [file join $base 6_corner_timing.rpt]]
    set figures [list \
        setup_slack_ns [flow_reports::worst_slack $timing max {slow fast}] \
        hold_slack_ns [flow_reports::worst_slack $timing min {slow fast}] \
        derate_pct [format %.2f [flow_reports::derate_pct $timing]] \
        period_ns [flow_reports::period $timing clk] \
        route_violations [flow_reports::route_violations [file join $logs 5_2_route.log]]]
} message]} {
    puts stderr "bench: reports not read: $message"
    exit 1
}

# Print the figures
foreach {name value} $figures {
    puts "$name = $value"
}
