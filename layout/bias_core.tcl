# Bias core layout generator

set cell bias_core
set netlist_path cells/bias_core.spice
set gds_path build/gds/bias_core.gds

# Placement table
# Rows stack from the bottom, columns run west to east. Orientation N puts
# the drain on the west side, FN mirrors the device.
set placement {
    ms4_1                0 0 N
    mp2_1                0 1 N
    mp6_1                0 2 N

    dummy_mirror_west    1 0 N
    mb5_1                1 1 N
    mb6_1                1 2 N
    mb7_1                1 3 FN
    mb9_1                1 4 FN
    dummy_mirror_east    1 5 FN

    mb8_1                2 0 N
    ms1_1                2 1 N
    ms2_1                2 2 N
    ms3_1                2 3 N
    mp1_1                2 4 N
    mp3_1                2 5 N
    mp4_1                2 6 N
    mp5_1                2 7 N

    dummy_resistor_west  3 0 N
    mb2_1                3 1 N
    mb1_1                3 2 N
    mb2_2                3 3 FN
    dummy_resistor_east  3 4 FN

    dummy_pair_west      4 0 N
    mb4_1                4 1 N
    mb3_1                4 2 N
    mb4_2                4 3 FN
    dummy_pair_east      4 4 FN
}

# Dummies and the device each copies
set dummy_source {
    dummy_mirror_west    mb5_1
    dummy_mirror_east    mb9_1
    dummy_resistor_west  mb2_1
    dummy_resistor_east  mb2_2
    dummy_pair_west      mb4_1
    dummy_pair_east      mb4_2
}

# Spacing in um
set device_gap 0.8
set ring_margin 0.7
set group_gap 2.0
set row_gap 2.0
set channel_clearance 0.4
set ring_clearance 0.6
set track_pitch 0.5
set track_width 0.3
set stub_width 0.26
set via1_size 0.26
set via2_size 0.28
set trunk_pitch 0.8
set trunk_width 0.4
set trunk_offset 1.0
set edge_margin 0.6

proc report {message} {
    puts stdout "bias_core: $message"
    flush stdout
}

# Paint one rectangle given in um
proc paint_box {layer x1 y1 x2 y2} {
    set scale [magic::u2i 1]
    box values [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}] \
        [expr {round($x2 * $scale)}] [expr {round($y2 * $scale)}]
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read the netlist
proc read_netlist {path} {
    set devices [dict create]
    set ports {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string index $first 0] eq "x"} {
            lassign $words name drain gate source body model
            set device [dict create drain $drain gate $gate source $source body $body]
            dict set device type [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
            dict set device model [string map {sky130_fd_pr__ {}} $model]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key value
                dict set device [string tolower $key] $value
            }
            dict set devices [string range $name 1 end] $device
        }
    }
    close $file
    return [list $devices $ports]
}

# Generate and measure one device cell
# Measure the generated cell rather than trusting the nominal geometry, because
# the generator moves contacts out for narrow or short devices.
proc device_cell {model type width length} {
    global device_cells
    set key "$model $width $length"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $width l $length nf 1 m 1 guard 0 topc 0 botc 1]
    load $name
    set scale [magic::u2i 1]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set contact [expr {$type eq "pfet" ? "pdc" : "ndc"}]

    box values $x1 $y1 $middle $y2
    select area $contact
    lassign [select bbox] wx1 wy1 wx2 wy2
    box values $middle $y1 $x2 $y2
    select area $contact
    lassign [select bbox] ex1 ey1 ex2 ey2
    box values $x1 $y1 $x2 $y2
    select area pc
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear

    set measure [dict create name $name \
        left [expr {$x1 / $scale}] right [expr {$x2 / $scale}] \
        bottom [expr {$y1 / $scale}] top [expr {$y2 / $scale}] \
        west [expr {($wx1 + $wx2) / 2.0 / $scale}] \
        east [expr {($ex1 + $ex2) / 2.0 / $scale}] \
        diffusion_y [expr {($wy1 + $wy2) / 2.0 / $scale}] \
        gate_x [expr {($gx1 + $gx2) / 2.0 / $scale}] \
        gate_y [expr {($gy1 + $gy2) / 2.0 / $scale}]]
    set device_cells($key) $measure
    return $measure
}

# Add a net to a channel once
proc add_track {channel_name net} {
    upvar $channel_name channel
    if {[lsearch -exact $channel $net] < 0} {
        lappend channel $net
    }
}

lassign [read_netlist $netlist_path] devices ports
report "read [dict size $devices] devices and ports {$ports} from $netlist_path"

# Resolve dummies against the netlist
set slots [dict create]
foreach {name row column orientation} $placement {
    if {[dict exists $devices $name]} {
        set device [dict get $devices $name]
        dict set device dummy 0
    } elseif {[dict exists $dummy_source $name] && [dict exists $devices [dict get $dummy_source $name]]} {
        set device [dict get $devices [dict get $dummy_source $name]]
        set rail [dict get $device body]
        dict set device drain $rail
        dict set device gate $rail
        dict set device source $rail
        dict set device dummy 1
    } else {
        report "skipped $name, which the netlist does not hold"
        continue
    }
    dict set device orientation $orientation
    dict set slots $name $device
    dict lappend rows $row [list $column $name]
}
foreach name [dict keys $devices] {
    if {![dict exists $slots $name]} {
        error "bias_core: $name is in the netlist but not in the placement table"
    }
}

# Start the layout
cellname create $cell
load $cell
snap internal
box values 0 0 0 0

# Generate device cells
foreach name [dict keys $slots] {
    set device [dict get $slots $name]
    set measure [device_cell [dict get $device model] [dict get $device type] \
        [dict get $device w] [dict get $device l]]
    dict set slots $name measure $measure
}
load $cell
report "generated [array size device_cells] device cells"

# Place rows
set row_bottom 0.0
set track_list {}
set ring_list {}
set stub_list {}
set east_edge 0.0
foreach row [lsort -integer [dict keys $rows]] {
    set names {}
    foreach entry [lsort -integer -index 0 [dict get $rows $row]] {
        lappend names [lindex $entry 1]
    }

    # Group neighbours that share a body into rings
    set groups {}
    set group {}
    set group_key {}
    foreach name $names {
        set device [dict get $slots $name]
        set key [list [dict get $device type] [dict get $device body]]
        if {$key ne $group_key && [llength $group] > 0} {
            lappend groups [list $group_key $group]
            set group {}
        }
        set group_key $key
        lappend group $name
    }
    lappend groups [list $group_key $group]

    # Set device x positions and ring sides
    set x 0.0
    set device_top 0.0
    set device_bottom 0.0
    set rings {}
    foreach item $groups {
        lassign $item key members
        set ring_west $x
        set x [expr {$x + $ring_margin}]
        foreach name $members {
            set measure [dict get $slots $name measure]
            set width [expr {[dict get $measure right] - [dict get $measure left]}]
            if {[dict get $slots $name orientation] eq "FN"} {
                set origin [expr {$x + [dict get $measure right]}]
                set sign -1
            } else {
                set origin [expr {$x - [dict get $measure left]}]
                set sign 1
            }
            dict set slots $name origin $origin
            dict set slots $name sign $sign
            set device_top [expr {max($device_top, [dict get $measure top])}]
            set device_bottom [expr {min($device_bottom, [dict get $measure bottom])}]
            set x [expr {$x + $width + $device_gap}]
        }
        set x [expr {$x - $device_gap + $ring_margin}]
        lappend rings [list {*}$key $ring_west $x]
        set east_edge [expr {max($east_edge, $x)}]
        set x [expr {$x + $group_gap}]
    }

    # Collect the nets of each channel
    set drain_channel {}
    set gate_channel {}
    foreach ring $rings {
        add_track drain_channel [lindex $ring 1]
    }
    foreach name $names {
        set device [dict get $slots $name]
        add_track drain_channel [dict get $device drain]
        add_track drain_channel [dict get $device source]
        add_track gate_channel [dict get $device gate]
    }

    # Stack the row
    set gate_count [llength $gate_channel]
    set drain_count [llength $drain_channel]
    set lowest_gate [expr {$row_bottom + $ring_clearance}]
    set device_y [expr {$lowest_gate + ($gate_count - 1) * $track_pitch + $channel_clearance - $device_bottom}]
    set lowest_drain [expr {$device_y + $device_top + $channel_clearance}]
    set row_top [expr {$lowest_drain + ($drain_count - 1) * $track_pitch + $ring_clearance}]

    # Assign track heights
    set heights [dict create]
    set index 0
    foreach net $gate_channel {
        set y [expr {$lowest_gate + ($gate_count - 1 - $index) * $track_pitch}]
        dict set heights gate $net $y
        incr index
    }
    set index 0
    foreach net $drain_channel {
        set y [expr {$lowest_drain + $index * $track_pitch}]
        dict set heights drain $net $y
        incr index
    }

    # Place devices and record their stubs
    foreach name $names {
        set device [dict get $slots $name]
        set measure [dict get $device measure]
        set origin [dict get $device origin]
        set sign [dict get $device sign]
        set scale [magic::u2i 1]
        box values 0 0 0 0
        set parent_x [expr {round($origin * $scale)}]
        set parent_y [expr {round($device_y * $scale)}]
        if {$sign < 0} {
            getcell [dict get $measure name] child 0 0 parent $parent_x $parent_y h
        } else {
            getcell [dict get $measure name] child 0 0 parent $parent_x $parent_y
        }
        identify $name

        set contact_y [expr {$device_y + [dict get $measure diffusion_y]}]
        set gate_x [expr {$origin + $sign * [dict get $measure gate_x]}]
        set gate_y [expr {$device_y + [dict get $measure gate_y]}]
        set drain_x [expr {$origin + $sign * [dict get $measure west]}]
        set source_x [expr {$origin + $sign * [dict get $measure east]}]
        foreach {terminal terminal_x terminal_y channel} [list \
                drain $drain_x $contact_y drain \
                source $source_x $contact_y drain \
                gate $gate_x $gate_y gate] {
            set net [dict get $device $terminal]
            set track_y [dict get $heights $channel $net]
            lappend stub_list [list $terminal_x $terminal_y $track_y]
            dict lappend track_points $row,$channel,$net $terminal_x
        }
    }

    # Draw rings and tie each to its track
    foreach ring $rings {
        lassign $ring type net ring_west ring_east
        lappend ring_list [list $type $ring_west $row_bottom $ring_east $row_top]
        foreach channel {drain gate} {
            if {[dict exists $heights $channel $net]} {
                lappend stub_list [list $ring_west [dict get $heights $channel $net] {}]
                dict lappend track_points $row,$channel,$net $ring_west
            }
        }
    }

    foreach channel {drain gate} {
        dict for {net y} [dict get $heights $channel] {
            lappend track_list [list $row $channel $net $y]
        }
    }
    report "placed row $row: [llength $names] devices in [llength $rings] rings, [llength $drain_channel] drain and [llength $gate_channel] gate tracks"
    set row_bottom [expr {$row_top + $row_gap}]
}
set cell_top [expr {$row_bottom - $row_gap}]

# Choose trunks
# A net needs a trunk if it is a port or spans more than one track.
set track_count [dict create]
foreach track $track_list {
    dict incr track_count [lindex $track 2]
}
set trunk_nets {}
foreach net [lsort [dict keys $track_count]] {
    if {[dict get $track_count $net] > 1 && [lsearch -exact $ports $net] < 0} {
        lappend trunk_nets $net
    }
}
lappend trunk_nets {*}$ports
set trunk_x [dict create]
set x [expr {$east_edge + $trunk_offset}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_pitch}]
}
set east_edge [expr {$x - $trunk_pitch + $trunk_width / 2.0}]

# Draw rings
foreach ring $ring_list {
    lassign $ring type x1 y1 x2 y2
    set scale [magic::u2i 1]
    box values [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}] \
        [expr {round($x2 * $scale)}] [expr {round($y2 * $scale)}]
    if {$type eq "pfet"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }

    # Cover the tap ring with metal1
    set half [expr {$track_width / 2.0}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    paint_box m1 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
    paint_box mcon [expr {$x1 + 0.3}] [expr {$y2 - 0.085}] [expr {$x2 - 0.3}] [expr {$y2 + 0.085}]
    paint_box mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    paint_box mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.3}] [expr {$x2 + 0.085}] [expr {$y2 - 0.3}]
}
report "drew [llength $ring_list] tap rings"

# Draw stubs from terminals to tracks
foreach stub $stub_list {
    lassign $stub x from to
    set half [expr {$stub_width / 2.0}]
    if {$to ne {}} {
        set reach [expr {$to > $from ? $via1_size / 2.0 + 0.05 : -$via1_size / 2.0 - 0.05}]
        paint_box m1 [expr {$x - $half}] [expr {min($from, $to + $reach)}] \
            [expr {$x + $half}] [expr {max($from, $to + $reach)}]
        paint_square via1 $x $to $via1_size
    } else {
        paint_square via1 $x $from $via1_size
    }
}

# Draw tracks
set half [expr {$track_width / 2.0}]
set reach [expr {$via1_size / 2.0 + 0.05}]
foreach track $track_list {
    lassign $track row channel net y
    set points [dict get $track_points $row,$channel,$net]
    set x1 [expr {[tcl::mathfunc::min {*}$points] - $reach}]
    set x2 [expr {[tcl::mathfunc::max {*}$points] + $reach}]
    if {[dict exists $trunk_x $net]} {
        set x2 [expr {[dict get $trunk_x $net] + $trunk_width / 2.0}]
        paint_square via2 [dict get $trunk_x $net] $y $via2_size
    }
    paint_box m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
report "drew [llength $track_list] tracks"

# Draw trunks and port pins
set bottom_edge [expr {-$edge_margin}]
set top_edge [expr {$cell_top + $edge_margin}]
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set half [expr {$trunk_width / 2.0}]
    if {[lsearch -exact $ports $net] >= 0} {
        set y1 $bottom_edge
        set y2 $top_edge
    } else {
        set levels {}
        foreach track $track_list {
            if {[lindex $track 2] eq $net} {
                lappend levels [lindex $track 3]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$levels] - $via2_size / 2.0 - 0.05}]
        set y2 [expr {[tcl::mathfunc::max {*}$levels] + $via2_size / 2.0 + 0.05}]
    }
    paint_box m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
foreach net $ports {
    if {![dict exists $trunk_x $net]} {
        error "bias_core: port $net reaches no device"
    }
    set x [dict get $trunk_x $net]
    set half [expr {$trunk_width / 2.0}]
    paint_box m3 [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {$bottom_edge + $trunk_width}]
    label $net c m3
    port make
}
report "drew [llength $trunk_nets] trunks, ports on metal3 at the south edge"

# Write the GDS
file mkdir [file dirname $gds_path]
select top cell
set scale [magic::u2i 1]
lassign [box values] x1 y1 x2 y2
report [format "cell size %.2f x %.2f um" [expr {($x2 - $x1) / $scale}] [expr {($y2 - $y1) / $scale}]]
gds write $gds_path
report "wrote $gds_path"
quit -noprompt
