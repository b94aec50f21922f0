# Netlist check on small cases

namespace import -force tcltest::*

set check [file join $root tools gmid check_preamp.tcl]
set cases [file join $root tests cases]
set tables [file join $scratch check]
synthetic_tables $tables [spreads 1.0 1 0.5]

# Run the check and return its exit code with its last line
proc run_check {name} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::check -tables $::tables \
            -tracking [flat_tracking] [file join $::cases $name] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
        "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test check-match "line and both devices agree with the program" -body {
    run_check gmid_match.spice
} -result {0 {check-preamp: pass}}

test check-mismatch "a device differing from the line fails" -body {
    run_check gmid_mismatch.spice
} -result {1 {check-preamp: FAIL: XMINN has w=4.5u, the line has 4u}}

test check-missing "a netlist without the line fails" -body {
    run_check gmid_noline.spice
} -match glob -result {1 {check-preamp: FAIL: no '* gmid preamp:' line in */gmid_noline.spice}}

test check-stale "a line differing from the program fails" -body {
    run_check gmid_stale.spice
} -result {1 {check-preamp: FAIL: line has w=3.5u l=1u, the program gives w=4.00u l=1u}}

test check-no-netlist "a missing netlist fails" -body {
    run_check gmid_nokit.spice
} -match glob -result {1 {check-preamp: FAIL: netlist */gmid_nokit.spice does not exist}}
