# Final timing at each corner

set report_file $::env(REPORTS_DIR)/6_corner_timing.rpt
close [open $report_file w]

# Report the clock and each corner's worst slacks
report_clock_properties >> $report_file
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set report [open $report_file a]
        puts $report "\ncorner $corner $side"
        close $report
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report_file
    }
}

# Measure the derate on the worst register-launched paths
# Each path is timed with the constraints' derate and again without it, so the ratio is what the timer applied.
proc worst_launched {side corner} {
    set ends [find_timing_paths -from [all_registers -clock_pins] -path_delay $side -scenes $corner -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no register-launched $side path at the $corner corner"
    }
    set path_end [lindex $ends 0]
    return [list [get_property $path_end startpoint] [get_property $path_end endpoint]]
}

proc arrival {side corner from to} {
    set ends [find_timing_paths -from $from -to $to -path_delay $side -scenes $corner]
    return [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]
}

set measured {}
foreach {side corner} {max slow min fast} {
    lassign [worst_launched $side $corner] from to
    dict set measured $side [list $corner $from $to [arrival $side $corner $from $to]]
}

# Leave the derate unset from here on, because the session only saves images after this hook
unset_timing_derate
set report [open $report_file a]
puts $report ""
dict for {side entry} $measured {
    lassign $entry corner from to derated
    set plain [arrival $side $corner $from $to]
    puts $report [format "derate %s %.4f corner %s arrival %.4f without %.4f from %s to %s" \
        $side [expr {$derated / $plain}] $corner $derated $plain [get_full_name $from] [get_full_name $to]]
}
close $report
puts "Wrote $report_file"
