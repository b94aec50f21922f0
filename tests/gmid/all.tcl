# gm/ID unit tests

package require tcltest 2

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join $root build run gmid tests]
file delete -force $scratch
file mkdir $scratch

source [file join $root tools gmid gmid.tcl]
source [file join $root tests gmid synthetic.tcl]

tcltest::configure -verbose {body pass skip error} -tmpdir $scratch

# Run every test file in this interpreter so the counters add up
foreach file [lsort [glob -directory [file join $root tests gmid] *.test]] {
    puts "== [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
