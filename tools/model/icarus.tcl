# Icarus runs of the macro model

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable bench_figures {
        temperature_c access_fast_ns access_lp_ns clk_to_dout_fast_ns clk_to_dout_lp_ns
        retention_0c_us retention_27c_us retention_85c_us retention_us
        short_hold_us short_hold_wrong_bits long_hold_us long_hold_wrong_bits violations
    }
}

# Run the model testbench on one parameter file and return its figures
# Options: -temp C overrides the file's temperature, -vcd FILE dumps the run.
proc model_run {params_file dir args} {
    set plusargs {}
    foreach {option value} $args {
        switch -- $option {
            -temp { lappend plusargs +mesogc_temp=$value }
            -vcd { lappend plusargs +vcd=[file normalize $value] }
            default { error "model_run: unknown option $option, expected -temp or -vcd" }
        }
    }
    if {[llength $args] % 2} {
        error "model_run: option [lindex $args end] has no value"
    }
    set sources [list \
        [file join $::model::root model mesogc_model.sv] \
        [file join $::model::root model model_tb.sv]]
    return [model_simulate $sources $params_file $dir $::model::bench_figures $plusargs]
}

# Compile the sources into dir, run them with the parameter file and read
# every "name = value" line, failing when a listed figure is missing
proc model_simulate {sources params_file dir figures {plusargs {}}} {
    file mkdir $dir
    set image [file join $dir model.vvp]
    set log [file join $dir model.log]
    file delete -force $image $log

    # Compile
    puts "model: compiling [llength $sources] sources into $dir"
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        error "model: compilation failed: $output"
    }

    # Run and keep the log
    puts "model: running with [file tail $params_file] $plusargs"
    set status [catch {
        exec vvp -n $image +mesogc_params=[file normalize $params_file] {*}$plusargs 2>@1
    } output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        set reason [lsearch -inline -regexp [split $output \n] {FATAL|error}]
        if {$reason eq ""} {
            set reason [lindex [split [string trim $output] \n] end]
        }
        error "model: run failed, see $log: $reason"
    }

    # Figures
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {[dict exists $result $name]} {
            error "model: figure $name printed twice, see $log"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "model: figure $name is not a number: $value"
        }
        dict set result $name $value
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "model: figure $name missing, see $log"
        }
    }
    puts "model: [dict size $result] figures"
    return $result
}
