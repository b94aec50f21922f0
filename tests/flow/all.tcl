# Flow report tests

package require tcltest 2

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [file join $root build run flow tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {start pass error} -tmpdir $scratch

# Run every test file in this interpreter so the counters add up
foreach file [lsort [glob -directory [file join $root tests flow] *.test]] {
    puts "== [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
