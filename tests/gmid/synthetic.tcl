# Synthetic tables with known answers

# gm/ID falls by 25 S/A per volt from an offset, and ID/W grows four times per
# 240 mV from 5 uA/um at 0.72 V. At the tt offset of 30, gm/ID is 12 at 0.72 V
# and 18 at 0.48 V, so 20 uA and 5 uA fit exactly a 4 um wide device.
proc synthetic_rows {offset} {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set vgs [expr {$i / 100.0}]
        set gmid [expr {$offset - 25.0 * $i / 100.0}]
        set idw [expr {5e-6 * pow(4.0, ($i - 72) / 24.0)}]
        lappend rows [list [format %.2f $vgs] [format %.10g $idw] [format %.10g $gmid] \
            [format %.10g [expr {1e9 * (1 + $vgs)}]] 20 [format %.10g [expr {5e-6 * pow(4.0, -3)}]]]
    }
    return $rows
}

proc write_rows {path header rows} {
    set channel [open $path w]
    puts $channel "# synthetic table"
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Linear table: gm/ID = 30 - 25 VGS and ID/W = (0.1 + 10 VGS) uA/um, so every
# interpolated point is exact
proc linear_table {path} {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set vgs [expr {$i / 100.0}]
        lappend rows [list [format %.2f $vgs] [format %.10g [expr {1e-6 * (0.1 + 10.0 * $vgs)}]] \
            [format %.10g [expr {30.0 - 25.0 * $vgs}]] 1e9 20 1e-7]
    }
    write_rows $path "vgs id_w gm_id ft gm_gds leak_w" $rows
}

# Corner spread per length: the cold corners sit that far above tt, the hot
# corners that far below
proc synthetic_tables {dir spreads} {
    file delete -force $dir
    file mkdir $dir
    set signs {tt 0 slow_cold 1 fast_hot -1 sf_cold 1 fs_hot -1}
    dict for {length spread} $spreads {
        dict for {corner sign} $signs {
            write_rows [gmid::table_file $dir $corner nmos $length] \
                "vgs id_w gm_id ft gm_gds leak_w" [synthetic_rows [expr {30.0 + $sign * $spread}]]
        }
    }
}

# Give every project length one spread, except the lengths named
proc spreads {spread args} {
    set result [dict create]
    foreach length $::gmid::lengths {
        dict set result $length $spread
    }
    return [dict merge $result $args]
}

# Keep the tt currents at every corner
proc flat_tracking {} {
    set tracking [dict create]
    foreach corner [gmid::corner_names] {
        dict set tracking $corner 1.0
    }
    return $tracking
}

# Take the currents the synthetic tables were built for
proc synthetic_options {} {
    return [list -fast 20e-6 -lp 5e-6 -tracking [flat_tracking]]
}
