# Block testbench runner

set processes {tt ss ff sf fs}
set passives {typ bcs wcs}

proc usage {} {
    return "usage: tclsh tools/bench/block.tcl BENCH CORNER \[options\]
       tclsh tools/bench/block.tcl BENCH -process P -vdd V -temp T -vpp V \[-res R\] \[-cap C\] \[-name N\] \[options\]
options: -limits FILE  -mismatch  -option NAME=VALUE  -write-only  -root DIR"
}

# Read the corner tables of a limits file
# Only the TOML that the corner entries use is understood: strings, numbers
# and one inline table of numbers (params).
proc read_corners {path} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set corners [dict create]
    set key ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} { continue }
        if {$line eq {[[corner]]}} {
            set key @$number
            dict set corners $key [dict create]
            continue
        }
        if {[string index $line 0] eq "\["} {
            set key ""
            continue
        }
        if {$key eq ""} { continue }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> name value]} {
            error "$path:$number: cannot read corner line: $line"
        }
        dict set corners $key $name [parse_value $value "$path:$number"]
    }

    # Key the corners by name
    set named [dict create]
    dict for {key fields} $corners {
        if {![dict exists $fields name]} {
            error "$path: a corner has no name"
        }
        dict set named [dict get $fields name] $fields
    }
    return $named
}

proc parse_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        set table [dict create]
        foreach item [split $body ,] {
            if {[string trim $item] eq ""} { continue }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $item -> name value]} {
                error "$where: cannot read table item: $item"
            }
            dict set table $name [parse_value $value $where]
        }
        return $table
    }
    error "$where: cannot read value: $text"
}

# Check one corner and fill in the typical passives
proc settle_corner {fields label} {
    global processes passives
    foreach field {process vdd temp} {
        if {![dict exists $fields $field]} {
            error "corner $label has no $field"
        }
    }
    if {![dict exists $fields vpp]} {
        if {[dict exists $fields params] && [dict exists [dict get $fields params] vpp]} {
            dict set fields vpp [dict get $fields params vpp]
        } else {
            error "corner $label has no vpp"
        }
    }
    foreach field {res cap} {
        if {![dict exists $fields $field]} {
            dict set fields $field typ
        }
    }
    if {[dict get $fields process] ni $processes} {
        error "corner $label: unknown process '[dict get $fields process]' (one of $processes)"
    }
    foreach field {res cap} {
        if {[dict get $fields $field] ni $passives} {
            error "corner $label: unknown $field corner '[dict get $fields $field]' (one of $passives)"
        }
    }
    foreach field {vdd temp vpp} {
        if {![string is double -strict [dict get $fields $field]]} {
            error "corner $label: $field is not a number: '[dict get $fields $field]'"
        }
    }
    set vdd [dict get $fields vdd]
    set vpp [dict get $fields vpp]
    set temp [dict get $fields temp]
    if {$vdd <= 0.5 || $vdd >= 2.0} {
        error "corner $label: vdd $vdd V lies outside 0.5 to 2 V"
    }
    if {$vpp < $vdd || $vpp >= 5.0} {
        error "corner $label: vpp $vpp V lies outside vdd to 5 V"
    }
    if {$temp < -55 || $temp > 175} {
        error "corner $label: temp $temp C lies outside -55 to 175 C"
    }
    return $fields
}

# Model, temperature and supply lines of a corner
proc corner_lines {fields mismatch} {
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set process [dict get $fields process]
    return [list \
        ".lib cornerMOSlv.lib mos_$process$suffix" \
        ".lib cornerMOShv.lib mos_$process$suffix" \
        ".lib cornerRES.lib res_[dict get $fields res]$suffix" \
        ".lib cornerCAP.lib cap_[dict get $fields cap]" \
        ".temp [dict get $fields temp]" \
        ".param vdd=[dict get $fields vdd] vpp=[dict get $fields vpp]"]
}

# Copy a deck into a run deck with the corner's lines
# The deck's own model, temperature and supply lines are dropped, and its
# relative includes are made absolute because the run folder lies elsewhere.
proc write_run_deck {deck run_deck fields label mismatch extra} {
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set title [lindex $lines 0]
    if {[string index $title 0] ne "*"} {
        error "$deck: the first line is not a title"
    }

    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|temp)\s} $line]} {
            error "$deck: the deck sets its own models or temperature: $line"
        }
        if {[regexp -nocase {^\s*\.param\s+.*\m(vdd|vpp)\s*=} $line]} {
            error "$deck: the deck sets its own supply: $line"
        }
        if {[regexp -nocase {^(\s*\.inc(lude)?\s+)("?)([^"\s]+)("?)(.*)$} $line -> head - open path close tail]} {
            if {[file pathtype $path] eq "relative"} {
                set path [file normalize [file join $folder $path]]
            }
            set line "$head$open$path$close$tail"
        }
        lappend body $line
    }

    set handle [open $run_deck w]
    puts $handle "$title, $label"
    puts $handle ""
    puts $handle [join [corner_lines $fields $mismatch] \n]
    foreach option $extra {
        puts $handle ".option $option"
    }
    puts $handle [join $body \n]
    close $handle
}

# Run ngspice in the run folder on one thread with the kit's models
proc run_deck {folder run_deck} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} {
        error "no kit spiceinit at $kit"
    }
    file copy -force $kit [file join $folder .spiceinit]
    set handle [open [file join $folder .spiceinit] a]
    puts $handle "set num_threads=1"
    close $handle

    set env(PDK) ihp-sg13g2
    set env(SPICE_USERINIT_DIR) $folder
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $run_deck] > $log 2>@1} message]
    cd $here
    return [list $failed $log]
}

proc check_log {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set errors [regexp -all -inline -line -nocase {^.*(?:^error|fatal|timestep too small|singular matrix).*$} $text]
    set figures [regexp -all -inline -line {^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+.*$} $text]
    return [list $errors $figures]
}

proc main {argv} {
    global env
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    if {[llength $argv] < 2} {
        error [usage]
    }
    set bench [lindex $argv 0]
    set arguments [lrange $argv 1 end]

    # Split the arguments
    set corner ""
    if {[string index [lindex $arguments 0] 0] ne "-"} {
        set corner [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
    }
    set options [dict create]
    set mismatch 0
    set write_only 0
    set extra {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -mismatch { set mismatch 1 }
            -write-only { set write_only 1 }
            -option {
                set arguments [lassign $arguments value]
                if {![regexp {^[a-z_]+=[-+0-9.eE]+$} $value]} {
                    error "option -option needs NAME=NUMBER, not '$value'"
                }
                lappend extra $value
            }
            -process - -vdd - -temp - -res - -cap - -vpp - -name - -limits - -root {
                if {[llength $arguments] == 0} {
                    error "option $option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 1 end] $value
            }
            default { error "unknown option $option\n[usage]" }
        }
    }
    if {[dict exists $options root]} {
        set root [file normalize [dict get $options root]]
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $bench]} {
        error "bench name '$bench' is not a deck name"
    }
    set deck [file join $root benches blocks $bench.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }

    # Take the corner from the limits or from the options
    set crossing [expr {[dict size [dict remove $options name limits root]] > 0}]
    if {$corner ne "" && $crossing} {
        error "give either a corner name or the crossing options, not both"
    }
    if {$corner ne ""} {
        set limits [file join $root signoff mesogc.limits.toml]
        if {[dict exists $options limits]} {
            set limits [dict get $options limits]
        }
        set corners [read_corners $limits]
        if {![dict exists $corners $corner]} {
            error "unknown corner '$corner' (the limits give [dict keys $corners])"
        }
        set fields [settle_corner [dict get $corners $corner] $corner]
        set label $corner
    } else {
        if {!$crossing} {
            error "no corner given\n[usage]"
        }
        set fields [settle_corner [dict remove $options name limits root] crossing]
        if {[dict exists $options name]} {
            set label [dict get $options name]
        } else {
            set label [join [list [dict get $fields process] [dict get $fields vdd]v \
                [dict get $fields temp]c res[dict get $fields res] cap[dict get $fields cap] \
                vpp[dict get $fields vpp]] _]
        }
        if {![regexp {^[A-Za-z0-9_.-]+$} $label]} {
            error "crossing name '$label' is not a folder name"
        }
    }

    # Write the run deck
    set folder [file join $root build blocks ${bench}_$label]
    file mkdir $folder
    set run_deck [file join $folder $bench.sp]
    write_run_deck $deck $run_deck $fields $label $mismatch $extra
    puts "block: $bench at $label ([dict get $fields process], [dict get $fields vdd] V,\
        [dict get $fields temp] C, res [dict get $fields res], cap [dict get $fields cap],\
        vpp [dict get $fields vpp] V)"
    puts "block: run deck $run_deck"
    if {$write_only} {
        return 0
    }

    # Run and report
    lassign [run_deck $folder $run_deck] failed log
    lassign [check_log $log] errors figures
    foreach figure $figures {
        puts $figure
    }
    if {$failed || [llength $errors] > 0} {
        foreach line [lrange $errors 0 9] {
            puts stderr "block: $line"
        }
        puts stderr "block: $bench at $label failed, see $log"
        return 1
    }
    puts "block: $bench at $label done, [llength $figures] figures"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} result]} {
        puts stderr "block: $result"
        exit 2
    }
    exit $result
}
