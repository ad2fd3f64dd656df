# Bias core layout generator

set cell bias_core
set netlist_path cells/bias_core.spice
set gds_path build/gds/bias_core.gds

# Placement table
# Rows stack from the south, columns run west to east. Orientation N puts the
# drain on the west side, FN mirrors the device. The mb1 and mb2 units match,
# since mb2 sets the gate of mb1, so they alternate in one row between dummies.
set placement {
    ms3_1                0 0 FN
    ms6_1                0 1 N
    ms3_2                0 2 FN
    ms2_1                0 3 FN
    ms1_1                0 4 FN
    mp1_1                0 5 N
    mp2_1                0 6 N
    mp6_1                0 7 N
    ms4_1                0 8 N
    ms5_1                0 9 N

    dummy_mirror_west    1 0 N
    mb5_1                1 1 N
    mb6_1                1 2 N
    mb7_1                1 3 FN
    mb9_1                1 4 FN
    mb12_1               1 5 FN
    dummy_mirror_east    1 6 FN
    ms9_1                1 7 N
    mp7_1                1 8 N
    ms7_1                1 9 N

    dummy_resistor_west  2 0 N
    mb2_1                2 1 N
    mb1_1                2 2 N
    mb2_2                2 3 N
    mb1_2                2 4 FN
    mb2_3                2 5 FN
    dummy_resistor_east  2 6 FN
    mp4_1                2 7 N
    mp5_1                2 8 N

    dummy_pair_west      3 0 N
    mb4_1                3 1 N
    mb4_2                3 2 N
    mb3_1                3 3 N
    mb4_3                3 4 FN
    mb4_4                3 5 FN
    dummy_pair_east      3 6 FN
    mb8_1                3 7 N
    mp3_1                3 8 N
    ms8_1                3 9 N
}

# Dummies and the device each copies
# A dummy takes that device's size and ties all four terminals to its body
# net, so the pair's dummies sit on ns inside mb4's wells.
set dummy_source {
    dummy_mirror_west    mb5_1
    dummy_mirror_east    mb9_1
    dummy_resistor_west  mb2_1
    dummy_resistor_east  mb2_3
    dummy_pair_west      mb4_1
    dummy_pair_east      mb4_4
}

# Nets labelled for probes
set probe_nets {pg ng ns pr st sk}

# Geometry in um
set manufacturing_grid 0.005
set finger_width_limit 14.0
set device_gap 0.8
set ring_margin 0.7
set group_gap 2.0
set row_gap 2.0
set channel_clearance 0.4
set ring_clearance 0.6
set ring_metal_width 0.3
set ring_contact_width 0.17
set ring_contact_inset 0.3
set track_pitch 0.5
set track_width 0.3
set track_gap 0.3
set stub_width 0.26
set via1_size 0.26
set via2_size 0.28
set via_overhang 0.05
set trunk_pitch 0.8
set trunk_width 0.4
set trunk_offset 1.0
set edge_margin 0.6

proc report {message} {
    puts stdout "bias_core: $message"
    flush stdout
}

proc fail {message} {
    puts stderr "bias_core: $message"
    exit 1
}

# Set the box from um
proc set_box {x1 y1 x2 y2} {
    global scale
    box values [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}] \
        [expr {round($x2 * $scale)}] [expr {round($y2 * $scale)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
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

# Find the bounds of one layer inside a box, in um
proc layer_bounds {layer x1 y1 x2 y2} {
    global scale
    set_box $x1 $y1 $x2 $y2
    select area $layer
    set bounds [lmap value [select bbox] {expr {$value / double($scale)}}]
    select clear
    return $bounds
}

# Find the centre of a box
proc centre {bounds} {
    lassign $bounds left bottom right top
    return [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]
}

# Generate and measure one device cell
# Measure the generated cell rather than trusting the nominal geometry, because
# the generator moves contacts out for narrow or short devices.
proc device_cell {model type width length} {
    global device_cells scale finger_width_limit manufacturing_grid
    set key "$model $width $length"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }

    # Split a wide device into fingers
    # One tall finger would set the height of its whole row. The limit of 14 um
    # keeps every finger at 7 um or more, in the whole device's model bin: the
    # kit bins its models by width, and the 8 um pair devices drawn as 4 um
    # fingers gave the core 6% more current than the netlist.
    set fingers [expr {int(ceil($width / $finger_width_limit - 1e-6))}]
    set finger_width [format %.3f [expr {round($width / $fingers / $manufacturing_grid) * $manufacturing_grid}]]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $finger_width l $length nf $fingers m 1 guard 0 topc 0 botc 1]
    load $name
    select top cell
    lassign [lmap value [box values] {expr {$value / double($scale)}}] x1 y1 x2 y2

    # Locate the first and last diffusion contacts
    # The contacts sit at an even pitch, so the ends give the ones between.
    set contact [expr {$type eq "pfet" ? "pdc" : "ndc"}]
    lassign [layer_bounds $contact $x1 $y1 $x2 $y2] left bottom right top
    set window [expr {($right - $left) / (2.0 * $fingers)}]
    lassign [centre [layer_bounds $contact $left $y1 [expr {$left + $window}] $y2]] west contact_y
    lassign [centre [layer_bounds $contact [expr {$right - $window}] $y1 $right $y2]] east
    set pitch [expr {($east - $west) / $fingers}]
    set contacts {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend contacts [expr {$west + $pitch * $index}]
    }

    # Locate the gate contact of each finger
    # The generator leaves the fingers' gates apart, so each one gets a stub.
    lassign [centre [layer_bounds pc $west $y1 [expr {$west + $pitch}] $y2]] gate_x gate_y
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend gates [expr {$gate_x + $pitch * $index}]
    }

    set measure [dict create name $name left $x1 right $x2 bottom $y1 top $y2 \
        contacts $contacts contact_y $contact_y gates $gates gate_y $gate_y]
    set device_cells($key) $measure
    return $measure
}

# Split a row into rings of one body and set device positions
proc plan_row {names start} {
    global slots device_gap ring_margin group_gap
    set groups {}
    set group {}
    set group_key {}
    foreach name $names {
        set key [list [dict get $slots $name type] [dict get $slots $name body]]
        if {$key ne $group_key && [llength $group] > 0} {
            lappend groups [list $group_key $group]
            set group {}
        }
        set group_key $key
        lappend group $name
    }
    lappend groups [list $group_key $group]

    set x $start
    set rings {}
    foreach item $groups {
        lassign $item key members
        set ring_west $x
        set x [expr {$x + $ring_margin}]
        foreach name $members {
            set measure [dict get $slots $name measure]
            if {[dict get $slots $name orientation] eq "FN"} {
                dict set slots $name origin [expr {$x + [dict get $measure right]}]
                dict set slots $name sign -1
            } else {
                dict set slots $name origin [expr {$x - [dict get $measure left]}]
                dict set slots $name sign 1
            }
            set x [expr {$x + [dict get $measure right] - [dict get $measure left] + $device_gap}]
        }
        set x [expr {$x - $device_gap + $ring_margin}]
        lappend rings [list {*}$key $ring_west $x]
        set x [expr {$x + $group_gap}]
    }
    return $rings
}

# Add a terminal's position to its net's track
proc add_point {row channel net x} {
    global track_points
    set points {}
    if {[dict exists $track_points $row $channel $net]} {
        set points [dict get $track_points $row $channel $net]
    }
    dict set track_points $row $channel $net [linsert $points end $x]
}

# Pack the tracks of one channel into levels
# Nets whose spans do not overlap share a level, so a chain of series units
# costs one level rather than one per inner net.
proc pack_channel {spans} {
    global track_gap
    set level_ends {}
    set levels [dict create]
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net west east
        set level 0
        while {$level < [llength $level_ends] && [lindex $level_ends $level] + $track_gap > $west} {
            incr level
        }
        if {$level == [llength $level_ends]} {
            lappend level_ends $east
        } else {
            lset level_ends $level $east
        }
        dict set levels $net $level
    }
    return [list [llength $level_ends] $levels]
}

# Remove the old GDS
# Magic exits with status 0 after a script error, so a failed run must not
# leave an earlier GDS behind for the checks to pass on.
file delete $gds_path

# Load devices and ports
lassign [read_netlist $netlist_path] devices ports
report "read [dict size $devices] devices and ports {$ports} from $netlist_path"

# Resolve the placement table against the netlist
set slots [dict create]
set rows [dict create]
foreach {name row column orientation} $placement {
    if {[dict exists $devices $name]} {
        set device [dict get $devices $name]
    } elseif {[dict exists $dummy_source $name] && [dict exists $devices [dict get $dummy_source $name]]} {
        set device [dict get $devices [dict get $dummy_source $name]]
        set rail [dict get $device body]
        dict set device drain $rail
        dict set device gate $rail
        dict set device source $rail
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
        fail "$name is in the netlist but not in the placement table"
    }
}

# Start the layout
cellname create $cell
load $cell
units internal
snap internal
set scale [magic::u2i 1]
box values 0 0 0 0

# Generate device cells
foreach name [dict keys $slots] {
    set device [dict get $slots $name]
    dict set slots $name measure [device_cell [dict get $device model] [dict get $device type] \
        [dict get $device w] [dict get $device l]]
}
load $cell
report "generated [array size device_cells] device cells"

# Order each row by column
set row_names [dict create]
set row_widths [dict create]
set widest 0.0
foreach row [lsort -integer [dict keys $rows]] {
    set names {}
    foreach entry [lsort -integer -index 0 [dict get $rows $row]] {
        lappend names [lindex $entry 1]
    }
    dict set row_names $row $names
    dict set row_widths $row [lindex [plan_row $names 0.0] end end]
    set widest [expr {max($widest, [dict get $row_widths $row])}]
}

# Plan rows and collect terminals
# Align rows on the east side, next to the trunks, to keep tracks short.
set row_rings [dict create]
set terminals [dict create]
set track_points [dict create]
dict for {row names} $row_names {
    set rings [plan_row $names [expr {$widest - [dict get $row_widths $row]}]]
    dict set row_rings $row $rings
    set row_terminals {}
    foreach name $names {
        set device [dict get $slots $name]
        set measure [dict get $device measure]
        set origin [dict get $device origin]
        set sign [dict get $device sign]

        # Alternate drain and source along the contacts
        set index 0
        foreach contact_x [dict get $measure contacts] {
            set terminal [expr {$index % 2 == 0 ? "drain" : "source"}]
            set x [expr {$origin + $sign * $contact_x}]
            lappend row_terminals [list drain [dict get $device $terminal] $x [dict get $measure contact_y]]
            incr index
        }

        # Add one gate terminal per finger
        foreach gate_x [dict get $measure gates] {
            set x [expr {$origin + $sign * $gate_x}]
            lappend row_terminals [list gate [dict get $device gate] $x [dict get $measure gate_y]]
        }
    }

    # Collect the points of each track
    dict set terminals $row $row_terminals
    foreach item $row_terminals {
        lassign $item channel net x
        add_point $row $channel $net $x
    }

    # Tie each ring to its net's tracks on its west side
    foreach ring $rings {
        lassign $ring type net ring_west
        add_point $row drain $net $ring_west
        if {[dict exists $track_points $row gate $net]} {
            add_point $row gate $net $ring_west
        }
    }
}

# Choose trunks
# A net needs a trunk if it is a port or spans more than one track.
set track_count [dict create]
dict for {row channels} $track_points {
    dict for {channel nets} $channels {
        foreach net [dict keys $nets] {
            dict incr track_count $net
        }
    }
}
foreach net $ports {
    if {![dict exists $track_count $net]} {
        fail "port $net reaches no device"
    }
}
set trunk_nets {}
foreach net [lsort [dict keys $track_count]] {
    if {[dict get $track_count $net] > 1 && [lsearch -exact $ports $net] < 0} {
        lappend trunk_nets $net
    }
}
lappend trunk_nets {*}$ports
set trunk_x [dict create]
set x [expr {$widest + $trunk_offset}]
foreach net $trunk_nets {
    dict set trunk_x $net $x
    set x [expr {$x + $trunk_pitch}]
}

# Place rows
set reach [expr {$via1_size / 2.0 + $via_overhang}]
set row_bottom 0.0
set track_list {}
set ring_list {}
set stub_list {}
dict for {row names} $row_names {

    # Pack both channels
    set spans [dict create gate {} drain {}]
    set level_counts [dict create]
    set levels [dict create]
    dict for {channel nets} [dict get $track_points $row] {
        set channel_spans {}
        dict for {net points} $nets {
            set west [expr {[tcl::mathfunc::min {*}$points] - $reach}]
            set east [expr {[tcl::mathfunc::max {*}$points] + $reach}]
            if {[dict exists $trunk_x $net]} {
                set east [expr {[dict get $trunk_x $net] + $trunk_width / 2.0}]
            }
            lappend channel_spans [list $net $west $east]
        }
        dict set spans $channel $channel_spans
        lassign [pack_channel $channel_spans] count channel_levels
        dict set level_counts $channel $count
        dict set levels $channel $channel_levels
    }
    set device_top 0.0
    set device_bottom 0.0
    foreach name $names {
        set measure [dict get $slots $name measure]
        set device_top [expr {max($device_top, [dict get $measure top])}]
        set device_bottom [expr {min($device_bottom, [dict get $measure bottom])}]
    }

    # Stack gate tracks, devices and drain tracks
    set gate_count [dict get $level_counts gate]
    set drain_count [dict get $level_counts drain]
    set lowest_gate [expr {$row_bottom + $ring_clearance}]
    set device_y [expr {$lowest_gate + ($gate_count - 1) * $track_pitch + $channel_clearance - $device_bottom}]
    set lowest_drain [expr {$device_y + $device_top + $channel_clearance}]
    set row_top [expr {$lowest_drain + ($drain_count - 1) * $track_pitch + $ring_clearance}]
    set heights [dict create]
    dict for {net level} [dict get $levels gate] {
        dict set heights gate $net [expr {$lowest_gate + ($gate_count - 1 - $level) * $track_pitch}]
    }
    dict for {net level} [dict get $levels drain] {
        dict set heights drain $net [expr {$lowest_drain + $level * $track_pitch}]
    }

    # Place devices
    foreach name $names {
        set device [dict get $slots $name]
        set child [dict get $device measure name]
        set parent_x [expr {round([dict get $device origin] * $scale)}]
        set parent_y [expr {round($device_y * $scale)}]
        if {[dict get $device sign] < 0} {
            getcell $child child 0 0 parent $parent_x $parent_y h
        } else {
            getcell $child child 0 0 parent $parent_x $parent_y
        }
        identify $name
    }

    # Record stubs, ring ties and tracks
    foreach item [dict get $terminals $row] {
        lassign $item channel net x y
        lappend stub_list [list $x [expr {$device_y + $y}] [dict get $heights $channel $net]]
    }
    foreach ring [dict get $row_rings $row] {
        lassign $ring type net ring_west ring_east
        lappend ring_list [list $type $ring_west $row_bottom $ring_east $row_top]
        foreach channel {drain gate} {
            if {[dict exists $heights $channel $net]} {
                lappend stub_list [list $ring_west [dict get $heights $channel $net] {}]
            }
        }
    }
    foreach channel {drain gate} {
        foreach span [dict get $spans $channel] {
            lassign $span net west east
            lappend track_list [list $net $west $east [dict get $heights $channel $net]]
        }
    }
    report "placed row $row: [llength $names] devices in [llength [dict get $row_rings $row]] rings,\
        $drain_count drain and $gate_count gate levels"
    set row_bottom [expr {$row_top + $row_gap}]
}
set cell_top [expr {$row_bottom - $row_gap}]

# Draw tap rings
foreach ring $ring_list {
    lassign $ring type x1 y1 x2 y2
    set_box $x1 $y1 $x2 $y2
    if {$type eq "pfet"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }

    # Cover the ring with metal1
    # Stop the contacts short of the corners, as the kit's guard ring does.
    set half [expr {$ring_metal_width / 2.0}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    paint_box m1 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    paint_box m1 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    set half [expr {$ring_contact_width / 2.0}]
    set inset $ring_contact_inset
    paint_box mcon [expr {$x1 + $inset}] [expr {$y1 - $half}] [expr {$x2 - $inset}] [expr {$y1 + $half}]
    paint_box mcon [expr {$x1 + $inset}] [expr {$y2 - $half}] [expr {$x2 - $inset}] [expr {$y2 + $half}]
    paint_box mcon [expr {$x1 - $half}] [expr {$y1 + $inset}] [expr {$x1 + $half}] [expr {$y2 - $inset}]
    paint_box mcon [expr {$x2 - $half}] [expr {$y1 + $inset}] [expr {$x2 + $half}] [expr {$y2 - $inset}]
}
report "drew [llength $ring_list] tap rings"

# Draw stubs and via1
foreach stub $stub_list {
    lassign $stub x from to
    if {$to eq {}} {
        paint_square via1 $x $from $via1_size
        continue
    }
    set half [expr {$stub_width / 2.0}]
    set end [expr {$to > $from ? $to + $reach : $to - $reach}]
    paint_box m1 [expr {$x - $half}] [expr {min($from, $end)}] [expr {$x + $half}] [expr {max($from, $end)}]
    paint_square via1 $x $to $via1_size
}

# Draw tracks and via2
set half [expr {$track_width / 2.0}]
set probe_shapes [dict create]
foreach track $track_list {
    lassign $track net west east y
    if {[dict exists $trunk_x $net]} {
        paint_square via2 [dict get $trunk_x $net] $y $via2_size
    }
    paint_box m2 $west [expr {$y - $half}] $east [expr {$y + $half}]
    if {![dict exists $probe_shapes $net]} {
        dict set probe_shapes $net [list m2 [expr {($west + $east) / 2.0}] $y]
    }
}
report "drew [llength $track_list] tracks"

# Draw trunks
set bottom_edge [expr {-$edge_margin}]
set top_edge [expr {$cell_top + $edge_margin}]
set half [expr {$trunk_width / 2.0}]
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    if {[lsearch -exact $ports $net] >= 0} {
        set y1 $bottom_edge
        set y2 $top_edge
    } else {
        set levels {}
        foreach track $track_list {
            if {[lindex $track 0] eq $net} {
                lappend levels [lindex $track 3]
            }
        }
        set y1 [expr {[tcl::mathfunc::min {*}$levels] - $via2_size / 2.0 - $via_overhang}]
        set y2 [expr {[tcl::mathfunc::max {*}$levels] + $via2_size / 2.0 + $via_overhang}]
    }
    paint_box m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    dict set probe_shapes $net [list m3 $x [expr {($y1 + $y2) / 2.0}]]
}

# Label ports at the south edge
foreach net $ports {
    set x [dict get $trunk_x $net]
    set_box [expr {$x - $half}] $bottom_edge [expr {$x + $half}] [expr {$bottom_edge + $trunk_width}]
    label $net c m3
    port make
}
report "drew [llength $trunk_nets] trunks with ports {$ports} on metal3"

# Label probe nets
# These are plain labels, not ports, so that the extracted netlist keeps the
# names for testbenches without changing the cell's pins.
foreach net $probe_nets {
    if {![dict exists $probe_shapes $net]} {
        report "no net $net to label"
        continue
    }
    lassign [dict get $probe_shapes $net] layer x y
    set_box $x $y $x $y
    label $net c $layer
    report "labelled $net on $layer"
}

# Write the GDS
file mkdir [file dirname $gds_path]
select top cell
lassign [box values] x1 y1 x2 y2
report [format "cell size %.2f x %.2f um" [expr {($x2 - $x1) / $scale}] [expr {($y2 - $y1) / $scale}]]
gds write $gds_path
report "wrote $gds_path"
quit -noprompt
