# Layout of the cascoded symmetric OTA, sized from the xschem netlist

proc fail {message} {
    puts stderr "sym_cascode_ota.tcl: $message"
    exit 1
}

# Topology: name, type, drain, gate, source, body
set topology {
    M1   n d1    INP   tail VSS
    M2   n d2    INN   tail VSS
    MR   n ref   IBIAS VSS  VSS
    MRC  n IBIAS vcn   ref  VSS
    MT   n tc    IBIAS VSS  VSS
    MTC  n tail  vcn   tc   VSS
    MN4  n n4    d4    VSS  VSS
    MN4C n d4    vcn   n4   VSS
    MN5  n n5    d4    VSS  VSS
    MN5C n OUT   vcn   n5   VSS
    MB1  n vcp   IBIAS VSS  VSS
    MBNA n vcn   vcn   xbn  VSS
    MBNB n xbn   vcn   VSS  VSS
    MP1  p s1    d1    VDD  VDD
    MP1C p d1    vcp   s1   VDD
    MP2  p s2    d2    VDD  VDD
    MP2C p d2    vcp   s2   VDD
    MP3  p s3    d1    VDD  VDD
    MP3C p OUT   vcp   s3   VDD
    MP4  p s4    d2    VDD  VDD
    MP4C p d4    vcp   s4   VDD
    MBPA p xbp   vcp   VDD  VDD
    MBPB p vcp   vcp   xbp  VDD
    MBQA p xbq   vcp   VDD  VDD
    MBQB p vcn   vcp   xbq  VDD
}
set ports {VDD VSS INP INN OUT IBIAS}
set rail_of {n VSS p VDD}

# Placement, bottom row first in each ring. A segment lists fingers left to
# right: "all X" is every finger of X, "mix X Y" interleaves two devices
# symmetrically, "centroid X Y k" is row k of a two-row common centroid.
# Nets of each row leave up or down to the channel on that side; local nets
# stay inside one shared diffusion.
set groups {
    main {kind n rows {
        {segments {{{dummy MN4} {mix MN4 MN5} {dummy MN4}}}
         up {n4 n5} down {VSS d4}}
        {segments {{{dummy MN4C} {all MN4C} {all MN5C} {dummy MN4C}}}
         up {d4 OUT} down {n4 n5 vcn VSS}}
        {segments {{{dummy MRC} {all MRC} {all MTC} {dummy MRC}}}
         up {IBIAS tail ref tc} down {vcn VSS}}
        {segments {{{dummy MR} {mix MR MT} {dummy MR}} {{all MB1}}}
         up {VSS IBIAS vcp} down {ref tc}}
        {segments {{{all MBNB} {all MBNA}}}
         up {VSS} down {vcn} local {xbn}}
    }}
    pair {kind n rows {
        {segments {{{dummy M1} {centroid M1 M2 0} {dummy M1}}}
         up {tail} down {VSS d1 d2 INP INN}}
        {segments {{{dummy M1} {centroid M1 M2 1} {dummy M1}}}
         up {VSS d1 d2 INP INN} down {tail}}
    }}
    pmos {kind p rows {
        {segments {{{all MBPA} {all MBPB}}}
         up {vcp} down {VDD} local {xbp}}
        {segments {{{all MBQA} {all MBQB}}}
         up {vcn} down {VDD vcp} local {xbq}}
        {segments {{{dummy MP1C} {all MP3C} {all MP1C} {all MP2C} {all MP4C} {dummy MP1C}}}
         up {s1 s2 s3 s4} down {vcp d1 d2 OUT d4 VDD}}
        {segments {{{dummy MP1} {mix MP1 MP3} {dummy MP1}}}
         up {d1 VDD} down {s1 s3}}
        {segments {{{dummy MP2} {mix MP2 MP4} {dummy MP2}}}
         up {d2 VDD} down {s2 s4}}
    }}
}

# Geometry in um. The first group repeats where the kit's generator puts
# contacts and pads; every placed cell's width is checked against it.
set grid 0.005
set gate_spacing 0.29
set gate_to_contact 0.145
set diffusion_end 0.29
set poly_contact_offset {n 0.275 p 0.32}
set cell_half_height {n 0.44 p 0.5}
set cell_side_margin {n 0 p 0.18}

set island_gap 0.5

# Magic lists a finger's right terminal as its drain. Every finger keeps its
# drain on that side, so the extraction lists each device in the schematic's
# orientation; a reversed device made every Newton iteration of the RC
# netlist fall back to gmin stepping. Fingers then share a diffusion only
# along a series stack.
set drain_side 1

set segment_gap 1.0
set stub_width 0.26
set via_size 0.26
set track_width 0.32
set track_pitch 0.5
set track_clearance 0.45
set empty_channel 0.6
set stub_clearance 0.42
set inner_pitch 0.7
set inner_width 0.3
set trunk_pitch 0.8
set trunk_width 0.4
set ring_width 0.41
set ring_margin 0.6
set bar_clearance 0.45
set latchup_reach 14.0
set well_margin 0.2
set well_gap 1.2
set rail_width 1.2

proc snap_um {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    paint $layer
}

# Magic's internal unit is 5 nm with this kit's scaling
proc box_um {} {
    return [lmap value [box values] {expr {$value * 0.005}}]
}

proc via1_at {x y} {
    global via_size
    set half [expr {$via_size / 2.0}]
    paint_box via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Netlist
proc read_netlist {path} {
    if {$path eq ""} {fail "NETLIST is not set"}
    if {![file readable $path]} {fail "netlist $path is missing"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    foreach line [split $text \n] {
        set pattern {^[xX](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+(.*)$}
        if {![regexp $pattern [string trim $line] -> name drain gate source body type rest]} continue
        set values [dict create]
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} $rest] {
            dict set values [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
                fail "device $name has no numeric [string toupper $key]"
            }
        }
        set fingers 1
        if {[dict exists $values m]} {set fingers [dict get $values m]}
        if {[dict exists $values mult] && [dict get $values mult] != $fingers} {
            fail "device $name has mult=[dict get $values mult] but m=$fingers"
        }
        if {[dict exists $values nf] && [dict get $values nf] != 1} {
            fail "device $name has nf=[dict get $values nf]; draw fingers with mult instead"
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail "device $name has finger count $fingers"
        }
        dict set devices $name [dict create type $type drain $drain gate $gate source $source \
            body $body w [dict get $values w] l [dict get $values l] fingers $fingers]
    }
    return $devices
}

proc check_devices {} {
    global devices topology grid
    foreach {name type drain gate source body} $topology {
        if {![dict exists $devices $name]} {fail "netlist has no device $name"}
        set device [dict get $devices $name]
        if {[dict get $device type] ne $type} {fail "device $name is not a ${type}fet"}
        foreach key {drain gate source body} {
            if {[dict get $device $key] ne [set $key]} {
                fail "device $name has $key on [dict get $device $key], layout expects [set $key]"
            }
        }
        set w [dict get $device w]
        set l [dict get $device l]
        # The gate via sits between the two diffusion stubs, which needs L of 0.52 um or more.
        if {$w < 0.42 || $l < 0.52} {fail "device $name W=$w L=$l is below what this layout draws"}
        foreach size [list $w $l] {
            if {abs($size / $grid - round($size / $grid)) > 1e-6} {fail "device $name size $size is off the grid"}
        }
    }
    foreach name [dict keys $devices] {
        if {[lsearch -exact $topology $name] < 0} {fail "netlist device $name has no place in the layout"}
    }
}

# Finger sequences
proc finger_of {name} {
    global devices
    set device [dict get $devices $name]
    return [dict create device $name dummy 0 type [dict get $device type] \
        w [dict get $device w] l [dict get $device l] drain [dict get $device drain] \
        gate [dict get $device gate] source [dict get $device source]]
}

proc dummy_of {name} {
    global devices rail_of
    set device [dict get $devices $name]
    set rail [dict get $rail_of [dict get $device type]]
    return [dict create device dummy dummy 1 type [dict get $device type] \
        w [dict get $device w] l [dict get $device l] drain $rail gate $rail source $rail]
}

proc finger_count {name} {
    global devices
    return [dict get $devices $name fingers]
}

# Outermost slots first, alternating devices, so the sequence is mirror symmetric
proc interleave {first first_count second second_count} {
    set total [expr {$first_count + $second_count}]
    set slots [lrepeat $total {}]
    set remaining [dict create $first $first_count $second $second_count]
    set order [list $first $second]
    set left 0
    set right [expr {$total - 1}]
    set turn 0
    while {$left < $right} {
        set pick {}
        foreach index [list $turn [expr {1 - $turn}]] {
            set name [lindex $order $index]
            if {[dict get $remaining $name] >= 2} {set pick $name; break}
        }
        if {$pick eq ""} break
        lset slots $left $pick
        lset slots $right $pick
        dict incr remaining $pick -2
        incr left
        incr right -1
        set turn [expr {1 - $turn}]
    }
    foreach name $order {
        while {[dict get $remaining $name] > 0} {
            lset slots $left $name
            dict incr remaining $name -1
            incr left
        }
    }
    return $slots
}

proc expand_segment {tokens} {
    set fingers {}
    foreach token $tokens {
        lassign $token kind first second row
        switch $kind {
            dummy {lappend fingers [dummy_of $first]}
            all {
                for {set index 0} {$index < [finger_count $first]} {incr index} {
                    lappend fingers [finger_of $first]
                }
            }
            mix {
                foreach name [interleave $first [finger_count $first] $second [finger_count $second]] {
                    lappend fingers [finger_of $name]
                }
            }
            centroid {
                foreach name [list $first $second] {
                    if {[finger_count $name] % 2} {fail "$name needs an even finger count for its two rows"}
                }
                set half_first [expr {[finger_count $first] / 2}]
                set half_second [expr {[finger_count $second] / 2}]
                if {$row == 0} {
                    set names [interleave $first $half_first $second $half_second]
                } else {
                    set names [interleave $second $half_second $first $half_first]
                }
                foreach name $names {lappend fingers [finger_of $name]}
            }
            default {fail "unknown placement token $token"}
        }
    }
    return $fingers
}

# Diffusion sharing
proc side_nets {finger orientation} {
    if {$orientation == 0} {
        return [list [dict get $finger drain] [dict get $finger source]]
    }
    return [list [dict get $finger source] [dict get $finger drain]]
}

proc drain_penalty {finger net} {
    if {[dict get $finger dummy]} {return 0}
    if {$net eq [dict get $finger drain] && $net ne [dict get $finger source]} {return 1}
    return 0
}

proc same_size {first second} {
    foreach key {type w l} {
        if {[dict get $first $key] != [dict get $second $key]} {return 0}
    }
    return 1
}

# Neighbouring fingers share a diffusion where their nets and the drain side
# allow. A break costs far more than a drain at an island end. Ties go to
# breaks further out, which keeps symmetric rows symmetric, and then to a
# dummy sharing its diffusion with the device beside it.
proc split_islands {fingers} {
    global drain_side
    set count [llength $fingers]
    set cost {}
    set back {}
    for {set index 0} {$index < $count} {incr index} {
        set finger [lindex $fingers $index]
        set row_cost {}
        set row_back {}
        foreach orientation {0 1} {
            lassign [side_nets $finger $orientation] left right
            if {$index == 0} {
                set best [drain_penalty $finger $left]
                set from -1
            } else {
                set previous [lindex $fingers [expr {$index - 1}]]
                set best {}
                foreach before {0 1} {
                    set previous_right [lindex [side_nets $previous $before] 1]
                    set total [lindex $cost end $before]
                    if {$previous_right ne $left || ![same_size $previous $finger]} {
                        set total [expr {$total + 100 + [drain_penalty $previous $previous_right] \
                            + [drain_penalty $finger $left] - 0.01 * abs($index - $count / 2.0)}]
                    } elseif {[dict get $previous dummy] != [dict get $finger dummy]} {
                        set total [expr {$total - 0.001}]
                    }
                    if {$best eq "" || $total < $best} {set best $total; set from $before}
                }
            }
            if {$index == $count - 1} {set best [expr {$best + [drain_penalty $finger $right]}]}
            if {![dict get $finger dummy] && $orientation != $drain_side} {set best 1e9}
            lappend row_cost $best
            lappend row_back $from
        }
        lappend cost $row_cost
        lappend back $row_back
    }

    set orientation [expr {[lindex $cost end 0] <= [lindex $cost end 1] ? 0 : 1}]
    set orientations {}
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set orientations [linsert $orientations 0 $orientation]
        set orientation [lindex $back $index $orientation]
    }

    set islands {}
    set current {}
    foreach finger $fingers orientation $orientations {
        lassign [side_nets $finger $orientation] left right
        if {[llength $current] > 0} {
            set previous [lindex [dict get $current fingers] end]
            if {[lindex [dict get $current nets] end] eq $left && [same_size $previous $finger]} {
                dict lappend current fingers $finger
                dict lappend current nets $right
                dict lappend current gates [dict get $finger gate]
                continue
            }
            lappend islands $current
        }
        set current [dict create type [dict get $finger type] w [dict get $finger w] \
            l [dict get $finger l] fingers [list $finger] nets [list $left $right] \
            gates [list [dict get $finger gate]]]
    }
    lappend islands $current
    return $islands
}

# Device cells
proc island_width {island} {
    global gate_spacing diffusion_end
    set count [llength [dict get $island fingers]]
    set l [dict get $island l]
    return [expr {($count - 1) * ($l + $gate_spacing) + $l + 2 * $diffusion_end}]
}

proc island_cell {island} {
    global cells
    set type [dict get $island type]
    set key [list $type [dict get $island w] [dict get $island l] [llength [dict get $island fingers]]]
    if {![dict exists $cells $key]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w [dict get $island w] l [dict get $island l] nf [llength [dict get $island fingers]] m 1 \
            guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 diffcov 100 polycov 100]
        dict set cells $key $name
    }
    return [dict get $cells $key]
}

# Rows: fingers, islands and terminals in x
proc build_row {group_kind spec} {
    global island_gap segment_gap gate_spacing gate_to_contact diffusion_end
    set islands {}
    set x 0.0
    set first_segment 1
    foreach segment [dict get $spec segments] {
        if {!$first_segment} {set x [expr {$x + $segment_gap - $island_gap}]}
        set first_segment 0
        foreach island [split_islands [expand_segment $segment]] {
            if {[dict get $island type] ne $group_kind} {fail "a [dict get $island type]fet is placed in a ${group_kind}fet ring"}
            set width [island_width $island]
            dict set island x [expr {$x + $width / 2.0}]
            lappend islands $island
            set x [expr {$x + $width + $island_gap}]
        }
    }
    set width [expr {$x - $island_gap}]
    set shifted {}
    foreach island $islands {
        dict set island x [expr {[dict get $island x] - $width / 2.0}]
        lappend shifted $island
    }
    dict set spec islands $shifted
    dict set spec width $width

    # Terminals: diffusion contacts and gate pads
    set up [expr {[dict exists $spec up] ? [dict get $spec up] : {}}]
    set down [expr {[dict exists $spec down] ? [dict get $spec down] : {}}]
    set local [expr {[dict exists $spec local] ? [dict get $spec local] : {}}]
    set terminals {}
    set local_seen {}
    foreach island $shifted {
        set l [dict get $island l]
        set left_edge [expr {[dict get $island x] - [island_width $island] / 2.0}]
        set pitch [expr {$l + $gate_spacing}]
        set index 0
        foreach net [dict get $island nets] {
            set x [expr {$left_edge + $diffusion_end - $gate_to_contact + $index * $pitch}]
            lappend terminals [dict create net $net x $x kind diffusion w [dict get $island w]]
            incr index
        }
        set index 0
        foreach net [dict get $island gates] {
            set x [expr {$left_edge + $diffusion_end + $l / 2.0 + $index * $pitch}]
            lappend terminals [dict create net $net x $x kind gate w [dict get $island w]]
            incr index
        }
    }
    set kept {}
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {[lsearch -exact $local $net] >= 0} {
            if {[dict get $terminal kind] ne "diffusion"} {fail "local net $net reaches a gate"}
            lappend local_seen $net
            continue
        }
        set is_up [expr {[lsearch -exact $up $net] >= 0}]
        set is_down [expr {[lsearch -exact $down $net] >= 0}]
        if {$is_up == $is_down} {fail "net $net of a row must leave either up or down"}
        dict set terminal direction [expr {$is_up ? "up" : "down"}]
        lappend kept $terminal
    }
    foreach net $local {
        if {[llength [lsearch -all -exact $local_seen $net]] != 1} {
            fail "local net $net is not a single shared diffusion"
        }
    }
    dict set spec terminals $kept
    return $spec
}

# Channel tracks. Stubs from the row below end in the lower tracks and stubs
# from the row above in the upper ones. A net met from both sides takes one
# track in between when no stub of one net would cross a stub of another,
# else one track on each side joined by a connector.
proc crossing {below_stubs above_stubs} {
    global stub_clearance
    foreach first $below_stubs {
        foreach second $above_stubs {
            if {abs($first - $second) < $stub_clearance} {return 1}
        }
    }
    return 0
}

proc permutations {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {lappend result [concat [list $item] $tail]}
    }
    return $result
}

proc subsets_by_size {items} {
    set result {}
    set count [llength $items]
    for {set size $count} {$size >= 0} {incr size -1} {
        for {set mask 0} {$mask < (1 << $count)} {incr mask} {
            set chosen {}
            for {set bit 0} {$bit < $count} {incr bit} {
                if {$mask & (1 << $bit)} {lappend chosen [lindex $items $bit]}
            }
            if {[llength $chosen] == $size} {lappend result $chosen}
        }
    }
    return $result
}

proc merge_order {shared below above} {
    foreach subset [subsets_by_size $shared] {
        foreach order [permutations $subset] {
            set clear 1
            for {set low 0} {$low < [llength $order] && $clear} {incr low} {
                for {set high [expr {$low + 1}]} {$high < [llength $order]} {incr high} {
                    set lower_net [lindex $order $low]
                    set upper_net [lindex $order $high]
                    if {[crossing [dict get $below $upper_net] [dict get $above $lower_net]]} {
                        set clear 0
                        break
                    }
                }
            }
            if {$clear} {return $order}
        }
    }
    return {}
}

proc plan_channel {below_terminals above_terminals rail} {
    set below [dict create]
    set above [dict create]
    foreach terminal $below_terminals {dict lappend below [dict get $terminal net] [dict get $terminal x]}
    foreach terminal $above_terminals {dict lappend above [dict get $terminal net] [dict get $terminal x]}
    set shared {}
    set below_only {}
    set above_only {}
    foreach net [lsort [dict keys $below]] {
        if {[dict exists $above $net]} {lappend shared $net} else {lappend below_only $net}
    }
    foreach net [lsort [dict keys $above]] {
        if {![dict exists $below $net]} {lappend above_only $net}
    }
    # Rail tracks sit outermost so signal stubs stay short
    foreach list_name {below_only above_only} {
        set index [lsearch -exact [set $list_name] $rail]
        if {$index >= 0} {
            set $list_name [lreplace [set $list_name] $index $index]
            if {$list_name eq "below_only"} {
                set below_only [linsert $below_only 0 $rail]
            } else {
                lappend above_only $rail
            }
        }
    }
    set merged [merge_order $shared $below $above]
    set split {}
    foreach net $shared {
        if {[lsearch -exact $merged $net] < 0} {lappend split $net}
    }
    set tracks {}
    foreach net $below_only {lappend tracks [dict create net $net below [dict get $below $net] above {}]}
    foreach net $split {lappend tracks [dict create net $net below [dict get $below $net] above {}]}
    foreach net $merged {lappend tracks [dict create net $net below [dict get $below $net] above [dict get $above $net]]}
    foreach net $split {lappend tracks [dict create net $net below {} above [dict get $above $net]]}
    foreach net $above_only {lappend tracks [dict create net $net below {} above [dict get $above $net]]}
    return $tracks
}

proc channel_height {track_count} {
    global track_clearance track_pitch empty_channel
    if {$track_count == 0} {return $empty_channel}
    return [expr {2 * $track_clearance + ($track_count - 1) * $track_pitch}]
}

# Rows and channels upwards from the ring's bottom edge at zero, with a tap
# bar at the top of each channel listed in bars
proc stack_group {plan bars} {
    global ring_width track_clearance track_pitch cell_half_height bar_clearance
    set kind [dict get $plan kind]
    set y $ring_width
    set rows {}
    set channels {}
    set bar_centres {}
    set taps [list [expr {$ring_width / 2.0}]]
    set index 0
    foreach channel [dict get $plan channels] {
        set track_y [expr {$y + $track_clearance}]
        set placed_tracks {}
        foreach track $channel {
            dict set track y $track_y
            lappend placed_tracks $track
            set track_y [expr {$track_y + $track_pitch}]
        }
        lappend channels $placed_tracks
        set y [expr {$y + [channel_height [llength $channel]]}]
        if {[lsearch -exact $bars $index] >= 0} {
            lappend bar_centres [expr {$y + $ring_width / 2.0}]
            lappend taps [expr {$y + $ring_width / 2.0}]
            set y [expr {$y + $ring_width + $bar_clearance}]
        }
        if {$index < [llength [dict get $plan rows]]} {
            set row [lindex [dict get $plan rows] $index]
            set half 0
            foreach island [dict get $row islands] {
                set island_half [expr {[dict get $island w] / 2.0 + [dict get $cell_half_height $kind]}]
                if {$island_half > $half} {set half $island_half}
            }
            dict set row y [expr {$y + $half}]
            lappend rows $row
            set y [expr {$y + 2 * $half}]
        }
        incr index
    }
    set top [expr {$y + $ring_width}]
    lappend taps [expr {$top - $ring_width / 2.0}]
    return [dict create rows $rows channels $channels top $top taps $taps bars $bar_centres]
}

# First row with diffusion beyond the latch-up distance from the taps above
# and below it, or -1
proc latchup_row {rows taps} {
    global latchup_reach
    set index 0
    foreach row $rows {
        set half 0
        foreach island [dict get $row islands] {
            if {[dict get $island w] / 2.0 > $half} {set half [expr {[dict get $island w] / 2.0}]}
        }
        set low [expr {[dict get $row y] - $half}]
        set high [expr {[dict get $row y] + $half}]
        set below [lindex [lsort -real [lmap tap $taps {expr {$tap < $low ? $tap : [continue]}}]] end]
        set above [lindex [lsort -real [lmap tap $taps {expr {$tap > $high ? $tap : [continue]}}]] 0]
        set middle [expr {min(max(($below + $above) / 2.0, $low), $high)}]
        if {min($middle - $below, $above - $middle) > $latchup_reach} {return $index}
        incr index
    }
    return -1
}

proc main {} {
    global env devices topology groups cells ports rail_of
    global poly_contact_offset cell_half_height cell_side_margin stub_width via_size
    global track_width track_pitch track_clearance inner_pitch inner_width
    global trunk_pitch trunk_width ring_width ring_margin well_margin well_gap rail_width stub_clearance

    set devices [read_netlist [expr {[info exists env(NETLIST)] ? $env(NETLIST) : ""}]]
    check_devices
    if {![info exists env(GDS_OUT)] || $env(GDS_OUT) eq ""} {fail "GDS_OUT is not set"}
    set cells [dict create]

    # Rows and channel plans
    set plans [dict create]
    set placed [dict create]
    foreach {group_name group} $groups {
        set kind [dict get $group kind]
        set rail [dict get $rail_of $kind]
        set rows {}
        foreach spec [dict get $group rows] {
            set row [build_row $kind $spec]
            foreach island [dict get $row islands] {
                foreach finger [dict get $island fingers] {
                    if {![dict get $finger dummy]} {dict incr placed [dict get $finger device]}
                }
            }
            lappend rows $row
            set names {}
            foreach island [dict get $row islands] {
                set fingers [lmap finger [dict get $island fingers] {dict get $finger device}]
                lappend names "\[[join $fingers { }]\]"
            }
            puts "$group_name row [llength $rows]: [join $names { }]"
        }
        set row_count [llength $rows]
        set channels {}
        for {set index 0} {$index <= $row_count} {incr index} {
            set below_terminals {}
            set above_terminals {}
            if {$index > 0} {
                foreach terminal [dict get [lindex $rows [expr {$index - 1}]] terminals] {
                    if {[dict get $terminal direction] ne "up"} continue
                    if {$index == $row_count && [dict get $terminal net] eq $rail} continue
                    lappend below_terminals $terminal
                }
            }
            if {$index < $row_count} {
                foreach terminal [dict get [lindex $rows $index] terminals] {
                    if {[dict get $terminal direction] ne "down"} continue
                    if {$index == 0 && [dict get $terminal net] eq $rail} continue
                    lappend above_terminals $terminal
                }
            }
            set channel [plan_channel $below_terminals $above_terminals $rail]
            puts "$group_name channel $index: [lmap track $channel {dict get $track net}]"
            lappend channels $channel
        }
        dict set plans $group_name [dict create kind $kind rail $rail rows $rows channels $channels]
    }
    foreach {name type drain gate source body} $topology {
        set count [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
        if {$count != [dict get $devices $name fingers]} {
            fail "device $name has [dict get $devices $name fingers] fingers in the netlist, $count placed"
        }
    }

    # Connectors: inside a ring for local nets, outside all rings for the rest
    set net_groups [dict create]
    set net_tracks [dict create]
    set net_stubs [dict create]
    dict for {group_name plan} $plans {
        foreach channel [dict get $plan channels] {
            foreach track $channel {
                set net [dict get $track net]
                if {$net eq [dict get $plan rail]} continue
                dict lappend net_tracks $net $group_name
                if {![dict exists $net_groups $net] || [lsearch -exact [dict get $net_groups $net] $group_name] < 0} {
                    dict lappend net_groups $net $group_name
                }
                foreach x [concat [dict get $track below] [dict get $track above]] {dict lappend net_stubs $net $x}
            }
        }
    }
    set outer_nets {}
    set inner_nets [dict create]
    foreach net [lsort [dict keys $net_tracks]] {
        if {[llength [dict get $net_groups $net]] > 1 || [lsearch -exact $ports $net] >= 0} {
            lappend outer_nets $net
        } elseif {[llength [dict get $net_tracks $net]] > 1} {
            dict lappend inner_nets [lindex [dict get $net_groups $net] 0] $net
        }
    }

    # Ring extents in x
    dict for {group_name plan} $plans {
        set width 0
        foreach row [dict get $plan rows] {
            if {[dict get $row width] > $width} {set width [dict get $row width]}
        }
        set margin $ring_margin
        set inner_x [dict create]
        if {[dict exists $inner_nets $group_name]} {
            set index 0
            foreach net [dict get $inner_nets $group_name] {
                dict set inner_x $net [expr {-$width / 2.0 - $ring_margin - $index * $inner_pitch}]
                incr index
            }
            set margin [expr {$ring_margin + $index * $inner_pitch}]
        }
        set left [expr {-$width / 2.0 - $margin - $ring_width}]
        set right [expr {$width / 2.0 + $ring_margin + $ring_width}]
        dict set plans $group_name left $left
        dict set plans $group_name right $right
        dict set plans $group_name inner_x $inner_x
    }

    # Tap bars where a row would sit too far from the ring's own taps
    dict for {group_name plan} $plans {
        set bars {}
        set channel_count [llength [dict get $plan channels]]
        while 1 {
            set stack [stack_group $plan $bars]
            set row_index [latchup_row [dict get $stack rows] [dict get $stack taps]]
            if {$row_index < 0} break
            set choice {}
            foreach channel_index [list $row_index [expr {$row_index + 1}]] {
                if {$channel_index >= 1 && $channel_index < $channel_count - 1 && [lsearch -exact $bars $channel_index] < 0} {
                    set choice $channel_index
                    break
                }
            }
            if {$choice eq ""} {fail "row [expr {$row_index + 1}] of $group_name is too far from any tap"}
            lappend bars $choice
        }
        dict set plans $group_name stack $stack
    }

    # Vertical stack: main ring, input pair ring sharing its top bar, pmos ring in its well
    set y 0.0
    dict for {group_name plan} $plans {
        if {$group_name eq "pmos"} {
            set y [expr {$y + $well_gap + $well_margin}]
        } elseif {$group_name eq "pair"} {
            set y [expr {$y - $ring_width}]
        }
        set stack [dict get $plan stack]
        set rows {}
        foreach row [dict get $stack rows] {
            dict set row y [expr {[dict get $row y] + $y}]
            lappend rows $row
        }
        set channels {}
        foreach channel [dict get $stack channels] {
            set tracks {}
            foreach track $channel {
                dict set track y [expr {[dict get $track y] + $y}]
                lappend tracks $track
            }
            lappend channels $tracks
        }
        dict set plans $group_name bottom $y
        dict set plans $group_name top [expr {[dict get $stack top] + $y}]
        dict set plans $group_name rows $rows
        dict set plans $group_name channels $channels
        dict set plans $group_name bars [lmap bar [dict get $stack bars] {expr {$bar + $y}}]
        set y [dict get $plans $group_name top]
        if {$group_name eq "pmos"} {set y [expr {$y + $well_margin}]}
    }

    # Outer trunks
    set outer_left 0
    set outer_right 0
    dict for {group_name plan} $plans {
        set margin [expr {[dict get $plan kind] eq "p" ? $well_margin : 0}]
        set outer_left [expr {min($outer_left, [dict get $plan left] - $margin)}]
        set outer_right [expr {max($outer_right, [dict get $plan right] + $margin)}]
    }
    set trunk_x [dict create]
    set left_count 0
    set right_count 0
    foreach net $outer_nets {
        set sum 0.0
        set stubs [dict get $net_stubs $net]
        foreach x $stubs {set sum [expr {$sum + $x}]}
        if {$sum / [llength $stubs] < 0} {
            dict set trunk_x $net [expr {$outer_left - $trunk_pitch - $left_count * $trunk_pitch}]
            incr left_count
        } else {
            dict set trunk_x $net [expr {$outer_right + $trunk_pitch + $right_count * $trunk_pitch}]
            incr right_count
        }
    }
    set chip_left [expr {$outer_left - ($left_count + 0.5) * $trunk_pitch - $trunk_width}]
    set chip_right [expr {$outer_right + ($right_count + 0.5) * $trunk_pitch + $trunk_width}]

    # Drawing
    cellname create sym_cascode_ota
    load sym_cascode_ota
    drc off
    box values 0 0 0 0

    set half_stub [expr {$stub_width / 2.0}]
    set via_reach [expr {$via_size / 2.0 + 0.03}]
    set trunk_span [dict create]
    dict for {group_name plan} $plans {
        set kind [dict get $plan kind]
        set rail [dict get $plan rail]
        set left [dict get $plan left]
        set right [dict get $plan right]
        set bottom [dict get $plan bottom]
        set top [dict get $plan top]
        set rows [dict get $plan rows]
        set channels [dict get $plan channels]

        # Devices
        foreach row $rows {
            foreach island [dict get $row islands] {
                set cell [island_cell $island]
                select clear
                getcell $cell child 0 0 parent [snap_um [dict get $island x]]um [snap_um [dict get $row y]]um
                set bounds [box_um]
                set expected_half [expr {[island_width $island] / 2.0 + [dict get $cell_side_margin $kind]}]
                if {abs(([lindex $bounds 2] - [lindex $bounds 0]) / 2.0 - $expected_half) > 0.01} {
                    fail "generated cell $cell is [expr {[lindex $bounds 2] - [lindex $bounds 0]}] um wide, expected [expr {2 * $expected_half}]"
                }
            }
        }
        select clear

        # Track heights by channel and net
        set track_at [dict create]
        set index 0
        foreach channel $channels {
            foreach track $channel {
                set key [list $index [dict get $track net]]
                if {[llength [dict get $track below]]} {dict set track_at below $key [dict get $track y]}
                if {[llength [dict get $track above]]} {dict set track_at above $key [dict get $track y]}
            }
            incr index
        }

        # Stubs from terminals to tracks or straight onto the ring
        set row_index 0
        foreach row $rows {
            set row_y [dict get $row y]
            foreach terminal [dict get $row terminals] {
                set net [dict get $terminal net]
                set x [dict get $terminal x]
                set w [dict get $terminal w]
                set sign [expr {[dict get $terminal direction] eq "up" ? 1 : -1}]
                if {[dict get $terminal kind] eq "gate"} {
                    set pad_y [expr {$row_y + $sign * ($w / 2.0 + [dict get $poly_contact_offset $kind])}]
                    paint_box mcon [expr {$x - 0.085}] [expr {$pad_y - 0.085}] [expr {$x + 0.085}] [expr {$pad_y + 0.085}]
                    set start [expr {$pad_y - $sign * 0.145}]
                } else {
                    set start [expr {$row_y - $sign * $w / 2.0}]
                }
                if {$sign > 0} {
                    set channel_index [expr {$row_index + 1}]
                    set side below
                } else {
                    set channel_index $row_index
                    set side above
                }
                set key [list $channel_index $net]
                if {$net eq $rail && $sign > 0 && $channel_index == [llength $rows]} {
                    set end [expr {$top - $ring_width / 2.0}]
                } elseif {$net eq $rail && $sign < 0 && $channel_index == 0} {
                    set end [expr {$bottom + $ring_width / 2.0}]
                } else {
                    if {![dict exists $track_at $side $key]} {fail "no track for $net in channel $channel_index of $group_name"}
                    set track_y [dict get $track_at $side $key]
                    set end [expr {$track_y + $sign * $via_reach}]
                    via1_at $x $track_y
                }
                paint_box metal1 [expr {$x - $half_stub}] $start [expr {$x + $half_stub}] $end
            }
            incr row_index
        }

        # Tracks
        set half_track [expr {$track_width / 2.0}]
        foreach channel $channels {
            foreach track $channel {
                set net [dict get $track net]
                set track_y [dict get $track y]
                set xs [concat [dict get $track below] [dict get $track above]]
                if {$net eq $rail} {
                    set ends [list [expr {$left + $ring_width / 2.0}] [expr {$right - $ring_width / 2.0}]]
                    foreach x $ends {via1_at $x $track_y}
                    lappend xs {*}$ends
                } elseif {[dict exists $trunk_x $net]} {
                    set x [dict get $trunk_x $net]
                    lappend xs $x
                    via1_at $x $track_y
                    dict lappend trunk_span $net $track_y
                } elseif {[dict exists [dict get $plan inner_x] $net]} {
                    set x [dict get [dict get $plan inner_x] $net]
                    lappend xs $x
                    via1_at $x $track_y
                    dict lappend trunk_span [list $group_name $net] $track_y
                }
                # Stubs of one net from both rows that nearly meet are bridged, as a gap
                # between them would be under the metal1 spacing.
                foreach below_x [dict get $track below] {
                    foreach above_x [dict get $track above] {
                        if {abs($below_x - $above_x) > 0 && abs($below_x - $above_x) < $stub_clearance} {
                            paint_box metal1 [expr {min($below_x, $above_x) - $half_stub}] [expr {$track_y - $via_reach}] \
                                [expr {max($below_x, $above_x) + $half_stub}] [expr {$track_y + $via_reach}]
                        }
                    }
                }
                set xs [lsort -real $xs]
                paint_box metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$track_y - $half_track}] \
                    [expr {[lindex $xs end] + 0.2}] [expr {$track_y + $half_track}]
            }
        }

        # Inner connectors
        dict for {net x} [dict get $plan inner_x] {
            set heights [lsort -real [dict get $trunk_span [list $group_name $net]]]
            paint_box metal1 [expr {$x - $inner_width / 2.0}] [expr {[lindex $heights 0] - 0.2}] \
                [expr {$x + $inner_width / 2.0}] [expr {[lindex $heights end] + 0.2}]
        }

        # Guard ring
        if {$kind eq "n"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        set sides [list \
            [list $left $bottom $right [expr {$bottom + $ring_width}]] \
            [list $left [expr {$top - $ring_width}] $right $top] \
            [list $left $bottom [expr {$left + $ring_width}] $top] \
            [list [expr {$right - $ring_width}] $bottom $right $top]]
        foreach side $sides {
            foreach layer [list $diffusion locali metal1] {paint_box $layer {*}$side}
        }
        # Contact strips stop short of the corners so the cut arrays of two sides never meet
        set inset [expr {($ring_width - 0.17) / 2.0}]
        set corner [expr {$ring_width + 0.2}]
        foreach side [lrange $sides 0 1] {
            lassign $side x1 y1 x2 y2
            foreach layer [list $contact mcon] {
                paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
            }
        }
        foreach side [lrange $sides 2 3] {
            lassign $side x1 y1 x2 y2
            foreach layer [list $contact mcon] {
                paint_box $layer [expr {$x1 + $inset}] [expr {$y1 + $corner}] [expr {$x2 - $inset}] [expr {$y2 - $corner}]
            }
        }
        # Tap bars carry no metal, so stubs cross them on metal1
        foreach centre [dict get $plan bars] {
            set y1 [expr {$centre - $ring_width / 2.0}]
            set y2 [expr {$centre + $ring_width / 2.0}]
            foreach layer [list $diffusion locali] {paint_box $layer $left $y1 $right $y2}
            paint_box $contact [expr {$left + $corner}] [expr {$y1 + $inset}] [expr {$right - $corner}] [expr {$y2 - $inset}]
        }
        if {$kind eq "p"} {
            paint_box nwell [expr {$left - $well_margin}] [expr {$bottom - $well_margin}] \
                [expr {$right + $well_margin}] [expr {$top + $well_margin}]
        }
    }

    # Outer trunks
    dict for {net x} $trunk_x {
        set heights [lsort -real [dict get $trunk_span $net]]
        paint_box metal1 [expr {$x - $trunk_width / 2.0}] [expr {[lindex $heights 0] - 0.2}] \
            [expr {$x + $trunk_width / 2.0}] [expr {[lindex $heights end] + 0.2}]
    }

    # Rails
    set main_bottom [dict get $plans main bottom]
    set pmos_top [dict get $plans pmos top]
    set rail_box(VSS) [list $chip_left [expr {$main_bottom - $rail_width}] $chip_right [expr {$main_bottom + $ring_width}]]
    set rail_box(VDD) [list $chip_left [expr {$pmos_top - $ring_width}] $chip_right [expr {$pmos_top + $rail_width}]]
    foreach rail {VSS VDD} {paint_box metal1 {*}$rail_box($rail)}

    # Pins
    foreach port $ports {
        if {[info exists rail_box($port)]} {
            lassign $rail_box($port) x1 y1 x2 y2
            if {$port eq "VSS"} {set y2 $main_bottom} else {set y1 $pmos_top}
            set x2 [expr {$x1 + 2.0}]
        } else {
            if {![dict exists $trunk_x $port]} {fail "port $port has no trunk"}
            set x [dict get $trunk_x $port]
            set top [lindex [lsort -real [dict get $trunk_span $port]] end]
            set x1 [expr {$x - $trunk_width / 2.0}]
            set x2 [expr {$x + $trunk_width / 2.0}]
            set y1 [expr {$top - 0.3}]
            set y2 [expr {$top + 0.2}]
        }
        box values [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
        label $port c metal1
        port make
    }

    select top cell
    set bounds [box_um]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    puts [format "sym_cascode_ota: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

    gds write $env(GDS_OUT)
}

if {[catch main message]} {
    puts stderr "sym_cascode_ota.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
