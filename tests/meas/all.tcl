# Measurement script tests

package require tcltest 2
tcltest::configure -verbose {start pass error}

# Run every test file in this interpreter so the counters add up
foreach file [lsort [glob -directory [file dirname [file normalize [info script]]] *.test]] {
    puts "== [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
