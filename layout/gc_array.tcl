# Gain-cell array layout

set netlist [expr {[info exists env(GC_NETLIST)] ? $env(GC_NETLIST) : "spice/gc_array.spice"}]
set out_dir [expr {[info exists env(GC_LAYOUT_DIR)] ? $env(GC_LAYOUT_DIR) : "build/layout"}]

# Read the device list from the netlist
proc size_of {value} {
    regsub -nocase {u$} $value {} value
    return $value
}

proc read_netlist {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set found [dict create rows 0 cols 0 timing 0]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} { dict set params $key $value }
        }
        if {[regexp {^XW_(\d+)_(\d+)$} $name -> row col]} {
            dict set found rows [expr {max([dict get $found rows], $row + 1)}]
            dict set found cols [expr {max([dict get $found cols], $col + 1)}]
            dict set found write $params
        } elseif {[regexp {^XR_\d+_\d+$} $name]} {
            dict set found read $params
        } elseif {[regexp {^XC_\d+_\d+$} $name]} {
            dict set found cell_cap $params
        } elseif {[regexp {^XREF_\d+$} $name]} {
            dict set found reference $params
        } elseif {$name eq "XCREF"} {
            dict set found reference_cap $params
        } elseif {[regexp {^XTIM_\d+$} $name]} {
            dict incr found timing
            dict set found timing_device $params
        } elseif {$name eq "XCTIM"} {
            dict set found timing_cap $params
        }
    }
    foreach key {write read cell_cap reference reference_cap timing_device timing_cap} {
        if {![dict exists $found $key]} { error "$path has no $key device" }
    }
    return $found
}

set devices [read_netlist $netlist]
set rows [dict get $devices rows]
set cols [dict get $devices cols]
set fingers [dict get $devices reference ng]
puts "gc_array: $rows x $cols cells, $fingers reference fingers a row, [dict get $devices timing] timing devices"

# Pitches and tracks (um)
# The cell pitch is set by TopMetal1: each storage node climbs to its own
# 1.64 um strip, and neighbouring strips stay 1.64 um apart.
set pitch_x 5.2
set pitch_y 3.3
set channel_y 1.6
set write_x 1.2
set read_x 3.4
set node_x 4.65
set node_y 2.2
set cap_x 2.6
set cap_y 1.65
set band_h 1.6
set edge_w 1.5

# Paint and label helpers
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Generate one device cell and find its pins
proc generate {kind params} {
    set scratch scratch_[incr ::scratch_count]
    load $scratch
    box 0 0 0 0
    magic::gencell sg13g2::$kind dev {*}$params
    return [lindex [cellname list children $scratch] 0]
}

proc pin_at {cell name} {
    load $cell
    select top cell
    box -1000um -1000um -1000um -1000um
    findlabel $name
    set where [box values]
    if {[lindex $where 0] == -1000} { error "no pin $name in $cell" }
    return [list [lindex $where 0] [lindex $where 1]]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}

# Centre a transistor between two pins, with its diffusion pins at the channel height
proc place_mos {cell x y {left D} {right S} {level D}} {
    set left [pin_at $cell $left]
    set right [pin_at $cell $right]
    set origin_x [expr {$x - ([lindex $left 0] + [lindex $right 0]) / 2.0}]
    set origin_y [expr {$y - [lindex [pin_at $cell $level] 1]}]
    load $::edit
    place $cell $origin_x $origin_y
    return [list $origin_x $origin_y]
}

# Substrate tie strip along the foot of a row cell
proc tie_strip {width} {
    rect psd 0 0.1 $width 0.4
    rect psc 0.1 0.17 [expr {$width - 0.1}] 0.33
    rect m1 0 0.1 $width 0.4
}

# Via1 cuts need 0.01 um of Metal1 around them, more than the other vias.
proc via1 {x y} {
    cut via1 $x $y 0.105
}

# Contact pad grown away from the gate, for Metal1 area and a via
proc pad_up {x} {
    rect m1 [expr {$x - 0.11}] [expr {$::channel_y - 0.08}] [expr {$x + 0.11}] [expr {$::channel_y + 0.4}]
}

proc pad_down {x {bottom ""}} {
    if {$bottom eq ""} { set bottom [expr {$::channel_y - 0.4}] }
    rect m1 [expr {$x - 0.11}] $bottom [expr {$x + 0.11}] [expr {$::channel_y + 0.08}]
}

# Gate pad above the channel strapped to the Metal1 line of the row cell
proc gate_up {x} {
    rect m1 [expr {$x - 0.22}] [expr {$::channel_y + 0.225}] [expr {$x + 0.22}] [expr {$::line_y + 0.12}]
}

# Via stack from a source pad to the Metal3 row line
proc row_tap {x} {
    via1 $x $::tap_y
    rect m2 [expr {$x - 0.1}] 1.23 [expr {$x + 0.1}] 1.97
    cut via2 $x 1.55
}

# Storage node climb from Metal1 to its TopMetal1 strip
proc node_stack {x} {
    via1 $x $::line_y
    rect m2 [expr {$x - 0.16}] 1.97 [expr {$x + 0.16}] 2.43
    cut via2 $x $::line_y
    rect m3 [expr {$x - 0.16}] 1.97 [expr {$x + 0.16}] 2.43
    cut via3 $x $::line_y
    rect m4 [expr {$x - 0.15}] 1.45 [expr {$x + 0.15}] 2.43
    cut via4 $x $::cap_y
    cut via5 $x $::cap_y 0.31
}

# Generate the devices
# Vias stay out of the generated transistors, whose Metal2 pads would crowd
# the bitlines, and short gate contacts keep Metal1 clear of the diffusion pads.
set scratch_count 0
set mos_options {topc 1 botc 0 polycov 40 viasrc 0 viadrn 0 viagate 0}
proc mos_size {params} {
    return [list w [size_of [dict get $params w]] l [size_of [dict get $params l]]]
}
set write_dev [generate sg13_hv_nmos [concat [mos_size [dict get $devices write]] nf 1 $mos_options topc 0 botc 1]]
set read_dev [generate sg13_lv_nmos [concat [mos_size [dict get $devices read]] nf 1 $mos_options]]
set timing_dev [generate sg13_lv_nmos [concat [mos_size [dict get $devices timing_device]] nf 1 $mos_options]]
set reference [dict get $devices reference]
set finger_w [expr {[size_of [dict get $reference w]] / $fingers}]
set reference_dev [generate sg13_lv_nmos [concat w $finger_w l [size_of [dict get $reference l]] nf $fingers $mos_options]]

# The kit's generator refuses MIM sides under 2 um, while the rules allow 1.14 um.
proc generate_cap {params} {
    set side_w [size_of [dict get $params w]]
    set side_l [size_of [dict get $params l]]
    return [generate cap_cmim [list w $side_w l $side_l wmin 1.14 lmin 1.14]]
}
set cell_cap_dev [generate_cap [dict get $devices cell_cap]]
set timing_cap_dev [generate_cap [dict get $devices timing_cap]]
set reference_cap_dev [generate_cap [dict get $devices reference_cap]]
set reference_side [size_of [dict get $devices reference_cap w]]
set timing_side [size_of [dict get $devices timing_cap w]]

# Take the diffusion pin offsets from the generated devices
proc half_span {cell left right} {
    return [expr {([lindex [pin_at $cell $right] 0] - [lindex [pin_at $cell $left] 0]) / 2.0}]
}
set write_half [half_span $write_dev D S]
set read_half [half_span $read_dev D S]
set finger_pitch [expr {2.0 * [half_span $reference_dev D0 S1]}]
set timing_half [half_span $timing_dev D S]
set write_left [expr {$write_x - $write_half}]
set write_right [expr {$write_x + $write_half}]
set read_left [expr {$read_x - $read_half}]
set read_right [expr {$read_x + $read_half}]
set line_y $node_y
set tap_y [expr {$channel_y - 0.15}]

# Draw the data cell
set edit gc_cell
load gc_cell
set write_origin [place_mos $write_dev $write_x $channel_y]
place_mos $read_dev $read_x $channel_y
place $cell_cap_dev $cap_x $cap_y
tie_strip $pitch_x
set gate_y [expr {[lindex $write_origin 1] + [lindex [pin_at $write_dev G] 1]}]
load gc_cell

# Join the bitlines
pad_up $write_left
via1 $write_left [expr {$channel_y + 0.15}]
rect m2 [expr {$write_left - 0.1}] 0 [expr {$write_left + 0.1}] $pitch_y
pad_down $read_left
via1 $read_left $tap_y
rect m2 [expr {$read_left - 0.1}] 0 [expr {$read_left + 0.1}] $pitch_y

# Tap the write wordline
rect m1 [expr {$write_x - 0.28}] [expr {$gate_y - 0.23}] [expr {$write_x + 0.28}] [expr {$gate_y + 0.08}]
via1 $write_x [expr {$gate_y - 0.08}]
rect m2 [expr {$write_x - 0.15}] 0.8 [expr {$write_x + 0.15}] [expr {$gate_y + 0.11}]
cut via2 $write_x 0.95
rect m3 0 0.85 $pitch_x 1.05

# Tap the read wordline
pad_down $read_right
row_tap $read_right
rect m3 0 1.4 $pitch_x 1.7

# Join the storage node to the read gate and its capacitor
rect m1 [expr {$write_right - 0.11}] [expr {$channel_y - 0.08}] [expr {$write_right + 0.11}] [expr {$line_y + 0.12}]
gate_up $read_x
rect m1 [expr {$write_right - 0.11}] [expr {$line_y - 0.12}] [expr {$node_x + 0.16}] [expr {$line_y + 0.12}]
node_stack $node_x
rect m6 [expr {$cap_x - 0.82}] 0.83 [expr {$node_x + 0.63}] 2.47

# Strap the bottom plates down the column
rect m5 0 0 1.1 $pitch_y

# Draw the dummy cell, the same devices with every terminal on the tie strip
set edit gc_dummy
load gc_dummy
place_mos $write_dev $write_x $channel_y
place_mos $read_dev $read_x $channel_y
place $cell_cap_dev $cap_x $cap_y
tie_strip $pitch_x
rect m1 [expr {$write_left - 0.13}] 0.1 [expr {$write_right + 0.13}] [expr {$channel_y + 0.08}]
rect m1 [expr {$read_left - 0.13}] 0.1 [expr {$read_right + 0.13}] [expr {$channel_y + 0.385}]
rect m5 0 0 1.1 $pitch_y
rect m5 1.1 0.15 $pitch_x 3.15
cut via5 0.55 $cap_y 0.31
rect m6 -0.08 0.83 [expr {$cap_x + 0.82}] 2.47

# Draw the replica cell, one reference device a row
set edit gc_replica
load gc_replica

# Size the column from its fingers
set first_pin 0.66
set last_pin [expr {$first_pin + $finger_pitch * $fingers}]
set vdd_x [expr {$last_pin + 0.76}]
set replica_w [expr {round(100 * ($vdd_x + 0.5)) / 100.0}]
set replica_x [expr {($first_pin + $last_pin) / 2.0}]

# Place the reference device and its pads
place_mos $reference_dev $replica_x $channel_y G0 G[expr {$fingers - 1}] D0
tie_strip $replica_w
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$first_pin + $finger_pitch * $k}]
    pad_down $x
    if {$k % 2 == 0} {
        via1 $x $tap_y
        rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $pitch_y
    } else {
        row_tap $x
    }
}
for {set k 0} {$k < $fingers} {incr k} {
    gate_up [expr {$first_pin + $finger_pitch * ($k + 0.5)}]
}
rect m3 0 1.4 [expr {$last_pin + 0.3}] 1.7
rect m1 [expr {$first_pin + 0.5}] [expr {$line_y - 0.12}] [expr {$vdd_x + 0.16}] [expr {$line_y + 0.12}]
via1 $vdd_x $line_y
rect m2 [expr {$vdd_x - 0.1}] 0 [expr {$vdd_x + 0.1}] $pitch_y

# Draw the timing cell, which tops the replica column
set edit gc_timing
load gc_timing
tie_strip $replica_w
set timing_count [dict get $devices timing]
set rtbl_x 13.9
set rtbl_y 0.75
for {set k 0} {$k < $timing_count} {incr k} {
    set x [expr {3.4 + 4.0 * $k}]
    place_mos $timing_dev $x $channel_y
    pad_down [expr {$x - $timing_half}] [expr {$rtbl_y - 0.1}]
    pad_down [expr {$x + $timing_half}]
    row_tap [expr {$x + $timing_half}]
    gate_up $x
    set last_source [expr {$x + $timing_half}]
}
if {$rtbl_x - 1.0 < $last_source} { error "too many timing devices for the timing cell" }
rect m1 2.57 [expr {$rtbl_y - 0.1}] [expr {$rtbl_x + 0.16}] [expr {$rtbl_y + 0.1}]
via1 $rtbl_x $rtbl_y
rect m2 [expr {$rtbl_x - 0.1}] [expr {$rtbl_y - 0.15}] [expr {$rtbl_x + 0.1}] $pitch_y
rect m3 0 1.4 [expr {$last_source + 0.3}] 1.7
rect m1 3.18 [expr {$line_y - 0.12}] [expr {$vdd_x + 0.16}] [expr {$line_y + 0.12}]
via1 $vdd_x $line_y
rect m2 [expr {$vdd_x - 0.1}] 0 [expr {$vdd_x + 0.1}] $pitch_y

# Add the timing capacitor, its plate joined to the dummy column
set timing_cap_x [expr {$rtbl_x + 0.31 + 0.24 + 0.6 + $timing_side / 2.0}]
place $timing_cap_dev $timing_cap_x $cap_y
rect m5 [expr {$timing_cap_x + $timing_side / 2.0}] [expr {$cap_y - $timing_side / 2.0 - 0.6}] \
    $replica_w [expr {$cap_y + $timing_side / 2.0 + 0.6}]
rect m3 [expr {$rtbl_x - 0.16}] 1.97 [expr {$rtbl_x + 0.16}] 2.43
cut via2 $rtbl_x $line_y
cut via3 $rtbl_x $line_y
rect m4 [expr {$rtbl_x - 0.15}] 1.45 [expr {$rtbl_x + 0.15}] 2.43
cut via4 $rtbl_x $cap_y
cut via5 $rtbl_x $cap_y 0.31
rect m6 [expr {$rtbl_x - 0.63}] 0.83 [expr {$timing_cap_x + 0.82}] 2.47

# Place the array
set edit gc_array
load gc_array
set replica_x0 [expr {$cols * $pitch_x}]
set dummy_x0 [expr {$replica_x0 + $replica_w}]
set top_y [expr {($rows + 1) * $pitch_y}]
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    for {set c 0} {$c < $cols} {incr c} {
        place [expr {$r < $rows ? "gc_cell" : "gc_dummy"}] [expr {$c * $pitch_x}] $y
    }
    place [expr {$r < $rows ? "gc_replica" : "gc_timing"}] $replica_x0 $y
    place gc_dummy $dummy_x0 $y
}

# Bring the row lines out to the left edge
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect m3 -$edge_w [expr {$y + 0.85}] 0 [expr {$y + 1.05}]
    rect m3 -$edge_w [expr {$y + 1.4}] 0 [expr {$y + 1.7}]
    pin WWL$r m3 -$edge_w [expr {$y + 0.85}] [expr {0.2 - $edge_w}] [expr {$y + 1.05}]
    pin RWLB$r m3 -$edge_w [expr {$y + 1.4}] [expr {0.2 - $edge_w}] [expr {$y + 1.7}]
}
set y [expr {$rows * $pitch_y}]
rect m3 -$edge_w [expr {$y + 1.4}] [expr {$replica_x0 + 1}] [expr {$y + 1.7}]
pin RTWLB m3 -$edge_w [expr {$y + 1.4}] [expr {0.2 - $edge_w}] [expr {$y + 1.7}]

# Join the ground: left strap, tie rails and the Metal3 rail under the array
rect m1 -1.3 -0.95 -0.9 $top_y
for {set r 0} {$r <= $rows} {incr r} {
    rect m1 -1.3 [expr {$r * $pitch_y + 0.1}] 0 [expr {$r * $pitch_y + 0.4}]
}
rect m2 -1.3 -0.95 -0.9 -0.45
via1 -1.1 -0.7
cut via2 -1.1 -0.7
rect m3 -1.3 -0.9 [expr {$dummy_x0 + 1.0}] -0.5
set strap_x {}
for {set c 0} {$c < $cols} {incr c} { lappend strap_x [expr {$c * $pitch_x}] }
foreach x0 [concat $strap_x $dummy_x0] {
    rect m5 $x0 -0.95 [expr {$x0 + 1.1}] 0
    rect m4 [expr {$x0 + 0.35}] -0.9 [expr {$x0 + 0.75}] -0.5
    cut via3 [expr {$x0 + 0.55}] -0.7
    cut via4 [expr {$x0 + 0.55}] -0.7
}
pin VSS m1 -1.3 0 -0.9 0.4

# Fill the dummy column's Metal5, so that the reference capacitor's plate
# meets one solid sheet and leaves no slivers between the cell plates
rect m5 $dummy_x0 -0.95 [expr {$dummy_x0 + $pitch_x}] $top_y

# Bring the bitlines out to the bottom edge
for {set c 0} {$c < $cols} {incr c} {
    foreach {name x} [list WBL [expr {$c * $pitch_x + $write_left}] RBL [expr {$c * $pitch_x + $read_left}]] {
        rect m2 [expr {$x - 0.1}] -$band_h [expr {$x + 0.1}] 0
        pin $name$c m2 [expr {$x - 0.1}] -$band_h [expr {$x + 0.1}] [expr {0.2 - $band_h}]
    }
}

# Join the reference line to its capacitor
set cap_plate [expr {$reference_side + 1.2}]
set cap_center_x [expr {$dummy_x0 + $pitch_x + $cap_plate / 2.0}]
set cap_center_y [expr {$cap_plate / 2.0}]
place $reference_cap_dev $cap_center_x $cap_center_y
set island_x [expr {$dummy_x0 + $pitch_x + 3.2}]
for {set k 0} {$k <= $fingers} {incr k 2} {
    set x [expr {$replica_x0 + $first_pin + $finger_pitch * $k}]
    rect m2 [expr {$x - 0.1}] -$band_h [expr {$x + 0.1}] 0
    cut via2 $x -1.35
}
rect m3 [expr {$replica_x0 + $first_pin - 0.1}] -1.5 [expr {$island_x + 0.28}] -1.2
rect m4 [expr {$island_x - 0.2}] -1.5 [expr {$island_x + 0.2}] -0.93
cut via3 $island_x -1.35
cut via4 $island_x -1.19
cut via5 $island_x -1.19 0.31
rect m6 [expr {$island_x - 0.82}] -1.82 [expr {$island_x + 0.82}] 1.5
set x [expr {$replica_x0 + $first_pin}]
pin RREF m2 [expr {$x - 0.1}] -$band_h [expr {$x + 0.1}] [expr {0.2 - $band_h}]

# Label the timing line and supply at the top edge
pin RTBL m2 [expr {$replica_x0 + $rtbl_x - 0.1}] [expr {$top_y - 0.2}] [expr {$replica_x0 + $rtbl_x + 0.1}] $top_y
pin VDD m2 [expr {$replica_x0 + $vdd_x - 0.1}] [expr {$top_y - 0.2}] [expr {$replica_x0 + $vdd_x + 0.1}] $top_y

# Write the layout
file mkdir $out_dir
select top cell
set area [box values]
puts [format "gc_array: %.2f x %.2f um" [expr {[lindex $area 2] - [lindex $area 0]}] [expr {[lindex $area 3] - [lindex $area 1]}]]
gds write [file join $out_dir gc_array.gds]
puts "gc_array: wrote [file join $out_dir gc_array.gds]"
quit -noprompt
