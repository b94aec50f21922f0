# Table reading and interpolation

namespace import -force tcltest::*

set linear [file join $scratch linear.txt]
linear_table $linear

proc garble {name from to} {
    set source [open $::linear r]
    set text [read $source]
    close $source
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test table-read "a good table loads with every column" -body {
    set table [gmid::read_table $linear]
    list [llength [dict get $table vgs]] [lindex [dict get $table gm_id] end]
} -result {101 5.0}

test table-missing "a missing table fails" -body {
    gmid::read_table [file join $scratch nokit_nmos_l1.txt]
} -returnCodes error -match glob -result {gmid: table */nokit_nmos_l1.txt does not exist*}

test table-text "a non-numeric entry fails" -body {
    gmid::read_table [garble text.txt "\n0.50 5.1e-06 " "\n0.50 5.1e-6x "]
} -returnCodes error -match glob -result {*text.txt:53: non-numeric entry '5.1e-6x' in column id_w}

test table-nan "NaN is no number" -body {
    gmid::read_table [garble nan.txt "\n0.50 5.1e-06 17.5 " "\n0.50 5.1e-06 NaN "]
} -returnCodes error -match glob -result {*nan.txt:53: non-numeric entry 'NaN' in column gm_id}

test table-column "a missing column fails" -body {
    gmid::read_table [garble column.txt "gm_gds" "gm_ro"]
} -returnCodes error -match glob -result {*column.txt:2: column gm_gds missing from the header*}

test table-order "VGS out of order fails" -body {
    gmid::read_table [garble order.txt "\n0.41 " "\n0.39 "]
} -returnCodes error -match glob -result {*order.txt:44: VGS out of order (0.39 after 0.4)}

test table-short "a row with a missing entry fails" -body {
    gmid::read_table [garble short.txt " 1e9 20 1e-7\n0.30 " " 1e9 20\n0.30 "]
} -returnCodes error -match glob -result {*short.txt:32: 5 entries, the header names 6 columns}

test table-empty "a header alone fails" -body {
    set path [file join $scratch empty.txt]
    write_rows $path "vgs id_w gm_id ft gm_gds leak_w" {}
    gmid::read_table $path
} -returnCodes error -match glob -result {*empty.txt: 0 data rows*}

test lookup-grid "gm/ID on a grid point" -body {
    set point [gmid::at_gmid [gmid::read_table $linear] 12]
    format "%.6f %.6e" [dict get $point vgs] [dict get $point id_w]
} -result {0.720000 7.300000e-06}

test lookup-between "gm/ID between grid points is exact on a linear table" -body {
    set point [gmid::at_gmid [gmid::read_table $linear] 12.1]
    format "%.9f %.9e" [dict get $point vgs] [dict get $point id_w]
} -result {0.716000000 7.260000000e-06}

test lookup-idw "ID/W back to gm/ID" -body {
    set point [gmid::at_idw [gmid::read_table $linear] 4.35e-6]
    format "%.9f %.9f" [dict get $point vgs] [dict get $point gm_id]
} -result {0.425000000 19.375000000}

test lookup-outside "gm/ID outside the table fails" -body {
    gmid::at_gmid [gmid::read_table $linear] 31
} -returnCodes error -match glob -result {gmid: gm_id = 31 is outside *linear.txt (5.0 to 30.0)}
