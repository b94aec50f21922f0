#!/usr/bin/env tclsh
# Type out the settling-time test waveforms

set here [file dirname [info script]]

# Supply ramps from 0 to 1.2 V in 100 ns; the current rises as 40 uA times
# (1 - exp(-(t - 100 ns) / 200 ns)) from the end of the ramp, so it is within 5%
# 3 time constants later, at 700 ns, and the supply reached 90% at 90 ns.
proc wave {name shape} {
    set out [open [file join $::here $name] w]
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 5e-9}]
        set supply [expr {$time < 100e-9 ? 1.2 * $time / 100e-9 : 1.2}]
        set age [expr {max(0.0, $time - 100e-9)}]
        switch $shape {
            rise { set current [expr {-40e-6 * (1 - exp(-$age / 200e-9))}] }
            fall { set current [expr {-40e-6 * (1 + 2 * exp(-$age / 200e-9))}] }
            dead { set current [expr {-1e-9 * (1 - exp(-$age / 200e-9))}] }
        }
        puts $out [format "%.6e %.6e %.6e %.6e" $time $supply $time $current]
    }
    close $out
}

wave meas_settle_rise.txt rise
wave meas_settle_fall.txt fall
wave meas_settle_dead.txt dead
puts "meas_settle_cases.tcl: wrote the settling cases"
