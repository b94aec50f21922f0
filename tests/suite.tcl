# Test suite runner

package require tcltest 2

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/suite.tcl SUITE (a folder under tests/)"
    exit 2
}
set suite [lindex $argv 0]
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root tests $suite]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts stderr "suite.tcl: no tests in $folder"
    exit 1
}

set scratch [file join $root build run $suite tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -verbose {start pass error} -tmpdir $scratch

# Run every test file in this interpreter so the counters add up
foreach file $files {
    puts "== [file tail $file]"
    source $file
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$suite: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
