# Keep a model parameter file from a run

# Copy the run's parameters under a header that names the run
proc keep_params {source target run} {
    if {![file readable $source]} {
        error "no parameter file at $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set lines [list \
        "# Kept by tools/model/keep_params.tcl (make model-params) from the model" \
        "# bench's block runs at fast_hot: $run." \
        "# Edit nothing here; rerun make model-params."]
    set channel [open $target w]
    puts $channel [join $lines \n]
    puts -nonewline $channel $text
    close $channel
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/model/keep_params.tcl SOURCE TARGET RUN"
    exit 2
}
if {[catch {keep_params {*}$argv} message]} {
    puts stderr "keep_params.tcl: $message"
    exit 1
}
puts "keep_params.tcl: wrote [lindex $argv 1]"
