# Corner timing and routing report reading

package require tcltest
namespace import ::tcltest::*

source [file join $root flow reports.tcl]
set cases [file join $root tests cases flow]

# Read one timing case and return its five figures
proc figures {name} {
    global cases
    set timing [flow_reports::read_corner_timing [file join $cases $name]]
    return [list \
        [flow_reports::worst_slack $timing max {slow fast}] \
        [flow_reports::worst_slack $timing min {slow fast}] \
        [format %.2f [flow_reports::derate_pct $timing]] \
        [flow_reports::period $timing clk]]
}

# Known reports
test timing-known {a clean report gives its setup, hold, derate and period} -body {
    figures timing_slow_worse.rpt
} -result {0.3127 0.1753 5.00 5.00}

test timing-groups {every corner and side keeps its groups} -body {
    set timing [flow_reports::read_corner_timing [file join $cases timing_slow_worse.rpt]]
    list [dict keys [dict get $timing slack]] [dict get $timing slack fast min]
} -result {{slow fast} {asynchronous 1.1427 clk 0.1753}}

# Worst of two corners
test worst-slow-setup-fast-hold {setup is worst at slow and hold at fast} -body {
    lrange [figures timing_slow_worse.rpt] 0 1
} -result {0.3127 0.1753}

test worst-fast-setup-slow-hold {setup is worst at fast and hold at slow} -body {
    lrange [figures timing_fast_worse.rpt] 0 1
} -result {0.4460 0.0841}

test worst-one-corner {one corner alone gives its own slack} -body {
    set timing [flow_reports::read_corner_timing [file join $cases timing_fast_worse.rpt]]
    list [flow_reports::worst_slack $timing max slow] [flow_reports::worst_slack $timing min fast]
} -result {0.9102 0.6325}

# Signs and derates
test timing-negative {negative slacks keep their sign} -body {
    lrange [figures timing_negative.rpt] 0 1
} -result {-0.1234 -0.0312}

test derate-smaller {the smaller of the late and early derate is taken} -body {
    lindex [figures timing_early_derate_smaller.rpt] 2
} -result 3.00

# Broken reports
test timing-missing-file {a missing report fails} -body {
    figures no_such_report.rpt
} -returnCodes error -match glob -result {missing report *}

test timing-missing-section {a corner without its hold table fails} -body {
    figures timing_no_fast_min.rpt
} -returnCodes error -result {no min slack for corner fast}

test timing-garbled {a garbled slack fails} -body {
    figures timing_garbled.rpt
} -returnCodes error -result {slack of group clk at fast max is not a number: '0.78.91'}

test timing-infinite {an infinite slack fails} -body {
    figures timing_infinite.rpt
} -returnCodes error -result {slack of group asynchronous at fast min is not a number: 'INF'}

test timing-no-derate {a report without the early derate fails} -body {
    figures timing_no_early_derate.rpt
} -returnCodes error -result {no measured min derate}

test timing-no-clock {a report without the clock table fails} -body {
    figures timing_no_clock.rpt
} -returnCodes error -result {no period for clock clk}

test timing-unknown-corner {a corner the report lacks fails} -body {
    set timing [flow_reports::read_corner_timing [file join $cases timing_slow_worse.rpt]]
    flow_reports::worst_slack $timing max {slow nokit}
} -returnCodes error -result {no max slack for corner nokit}

test timing-stray-line {an unknown line fails} -setup {
    set path [makeFile "[viewFile [file join $cases timing_slow_worse.rpt]]\nworst slack max 0.3127" stray.rpt]
} -body {
    flow_reports::read_corner_timing $path
} -cleanup {
    removeFile stray.rpt
} -returnCodes error -match glob -result {line 31 of * not understood: 'worst slack max 0.3127'}

# Routing logs
test route-clean {the last pass's count is read, not the first} -body {
    flow_reports::route_violations [file join $cases route_clean.log]
} -result 0

test route-left {violations left after the last pass are read} -body {
    flow_reports::route_violations [file join $cases route_left.log]
} -result 3

test route-garbled {a garbled count fails} -body {
    flow_reports::route_violations [file join $cases route_garbled.log]
} -returnCodes error -match glob -result {routing summary in * not understood: *many.'}

test route-unfinished {a log without the end of detailed routing fails} -body {
    flow_reports::route_violations [file join $cases route_unfinished.log]
} -returnCodes error -match glob -result {detailed routing in * did not complete}

test route-missing {a missing log fails} -body {
    flow_reports::route_violations [file join $cases no_such.log]
} -returnCodes error -match glob -result {missing report *}
