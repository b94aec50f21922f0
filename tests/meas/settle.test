# Settling-time measurement

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root tools meas settle.tcl]

proc settle_of {name} {
    settle_ns [read_waves [file join $::cases $name]] 1e-6
}

# 3 time constants after the ramp ends, less the 90% point: 700 - 90 ns
test settle-rise {a rising current settles three time constants after the ramp} -body {
    expr {abs([settle_of meas_settle_rise.txt] - 610) < 2}
} -result 1

# From three times its final value, 5% takes ln(40) time constants: 838 - 90 ns
test settle-fall {a current falling from above settles ln 40 time constants after the ramp} -body {
    expr {abs([settle_of meas_settle_fall.txt] - 748) < 2}
} -result 1

test settle-dead {a reference that never starts gives no number} -body {
    settle_of meas_settle_dead.txt
} -result {}

test settle-garbled {a garbled sample fails} -body {
    settle_of meas_settle_garbled.txt
} -returnCodes error -match glob -result {*}

test settle-missing {a missing file fails} -body {
    settle_of meas_no_such.txt
} -returnCodes error -match glob -result {no waveform file*}
