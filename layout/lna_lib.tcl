# Magic procedures that draw and check the LNA layout on IHP sg13g2. All lengths are um.
# Drawing procedures paint the top cell; tracks record their taps and are painted last.
# Checking procedures only read Magic's database and return what they found.

# painting
proc snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# vias with 0.05 pads
proc via {cut lower upper x y} {
    square $lower $x $y 0.3
    square $upper $x $y 0.3
    square $cut $x $y 0.2
}
proc via12 {x y} { via via1 m1 m2 $x $y }
proc via23 {x y} { via via2 m2 m3 $x $y }
proc via34 {x y} { via via3 m3 m4 $x $y }
proc via45 {x y} { via via4 m4 m5 $x $y }

# Pad the metal between stacked vias to 0.4 x 0.4, since a bare via pad fails M2.d, M3.d and M4.d.
proc middle_pad {layer x y} {
    square $layer $x $y 0.4
}

# via offsets across a width
proc via_offsets {width} {
    set count [expr {max(1, int(floor(($width - 0.3) / $::via_pitch + 1e-6)) + 1)}]
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {($i - ($count - 1) / 2.0) * $::via_pitch}]
    }
    return $offsets
}

# via array over a rectangle
proc via_array {via x y width height} {
    foreach dx [via_offsets $width] {
        foreach dy [via_offsets $height] {
            $via [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

# metal3 and metal4 patch with its via3 array
proc via34_patch {x y width height} {
    foreach layer {m3 m4} {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
    via_array via34 $x $y $width $height
}

# TopVia1 to metal5
proc top_via {x y} {
    square via5 $x $y 0.62
}

# metal3 tracks
proc track_y {track} {
    dict get $::track_y $track
}

proc track_extend {track x} {
    global track_span
    if {[dict exists $track_span $track]} {
        lassign [dict get $track_span $track] x1 x2
        dict set track_span $track [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set track_span $track [list $x $x]
    }
}

proc track_width {track} {
    dict get $::track_widths $track
}

# metal2 to a track across its width
proc track_tap {track x} {
    set y [track_y $track]
    set offsets [via_offsets [track_width $track]]
    vwire m2 $x [expr {$y + [lindex $offsets 0]}] [expr {$y + [lindex $offsets end]}] 0.3
    via_array via23 $x $y 0.3 [track_width $track]
    track_extend $track $x
    dict lappend ::taps $track $x
}

# metal4 columns drawn so far, as boxes, and the drops and metal2 taps on each track
set m4_columns {}
set landings {}
set taps {}

proc m4_reserve {x1 y1 x2 y2} {
    lappend ::m4_columns [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc m4_clear {x1 y1 x2 y2} {
    set space $::metal_space
    foreach column $::m4_columns {
        lassign $column cx1 cy1 cx2 cy2
        if {$x1 < $cx2 + $space && $x2 > $cx1 - $space && $y1 < $cy2 + $space && $y2 > $cy1 - $space} {
            return 0
        }
    }
    return 1
}

# nearest free x for a vertical metal4 wire, stepping out from x on both sides
proc m4_free_x {x width y1 y2} {
    set h [expr {$width / 2.0}]
    for {set i 0} {$i < 4000} {incr i} {
        set candidate [snap [expr {$x + ($i % 2 ? 1 : -1) * (($i + 1) / 2) * 0.05}]]
        if {[m4_clear [expr {$candidate - $h}] $y1 [expr {$candidate + $h}] $y2]} {
            return $candidate
        }
    }
    error "no free metal4 column within 100 um of x = $x"
}

# vertical extent of a metal4 drop with its via patches
proc drop_extent {track y_from width} {
    set y [track_y $track]
    set h [expr {[track_width $track] / 2.0}]
    list [expr {min($y_from - $width / 2.0, $y - $h)}] [expr {max($y_from + $width / 2.0, $y + $h)}]
}

# metal4 drop to a track
proc track_land {track x y_from {width ""}} {
    if {$width eq ""} {
        set width $::wire_width
    }
    set y [track_y $track]
    vwire m4 $x $y_from $y $width
    via34_patch $x $y $width [track_width $track]
    track_extend $track $x
    dict lappend ::landings $track [list $x $width]
    lassign [drop_extent $track $y_from $width] y1 y2
    m4_reserve [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc strap_extent {lower upper} {
    lassign [drop_extent $upper [track_y $lower] 0] y1 y2
    set h [expr {[track_width $lower] / 2.0}]
    list [expr {min($y1, [track_y $lower] - $h)}] [expr {max($y2, [track_y $lower] + $h)}]
}

proc track_strap {lower upper x} {
    track_land $upper $x [track_y $lower] $::strap_width
    via34_patch $x [track_y $lower] $::strap_width [track_width $lower]
    track_extend $lower $x
    lassign [strap_extent $lower $upper] y1 y2
    m4_reserve [expr {$x - $::strap_width / 2.0}] $y1 [expr {$x + $::strap_width / 2.0}] $y2
}

# Metal4 over a rail, its via columns on the grid and kept clear of the drops that land on it and
# of the via2 columns of its taps: Magic keeps one contact type in a place, so a via2 drawn over
# part of a via3 column, like a via3 cut off the grid, leaves a sliver that the GDS writer drops.
proc rail_strap {track} {
    lassign [dict get $::track_span $track] x1 x2
    set y [track_y $track]
    set width [track_width $track]
    hwire m4 $y $x1 $x2 $width
    set count [expr {int(floor(($x2 - $x1) / $::rail_strap_pitch))}]
    set landings [expr {[dict exists $::landings $track] ? [dict get $::landings $track] : {}}]
    set taps [expr {[dict exists $::taps $track] ? [dict get $::taps $track] : {}}]
    for {set i 0} {$i <= $count} {incr i} {
        set x [snap [expr {$x1 + $i * ($x2 - $x1) / max($count, 1)}]]
        set clear 1
        foreach landing $landings {
            lassign $landing landing_x landing_width
            if {abs($x - $landing_x) < $landing_width / 2.0 + $::via_pitch} {
                set clear 0
            }
        }
        foreach tap_x $taps {
            if {abs($x - $tap_x) < 0.4} {
                set clear 0
            }
        }
        if {$clear} {
            via_array via34 $x $y 0.3 $width
        }
    }
}

proc draw_tracks {} {
    global track_span track_widths
    dict for {track span} $track_span {
        lassign $span x1 x2
        set width [dict get $track_widths $track]
        hwire m3 [track_y $track] [expr {$x1 - $::track_end}] [expr {$x2 + $::track_end}] $width
    }
}

# generated cells
proc place_cell {device name params cx cy} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$cx - ($x2 - $x1) / 2.0}]]um [snap [expr {$cy - ($y2 - $y1) / 2.0}]]um
    select clear
}

# MOS unit geometry
proc unit_geometry {params} {
    set w [dict get $params w]
    set pitch [expr {[dict get $params l] + 0.38}]
    dict create pitch $pitch half_x [expr {[dict get $params nf] * $pitch / 2.0 + 0.15}] \
        half_y [expr {$w / 2.0 + 0.37}] bar_y [expr {$w / 2.0 + 0.22}]
}

# size of a row device or of a reference device
proc device_size {name} {
    if {[dict exists $::devices $name]} {
        return [dict get $::devices $name]
    }
    dict get $::reference_devices $name
}

proc unit_params {name} {
    dict merge {m 1 conn_gates 1 viagate 0 guard 0} [device_size $name]
}

proc dummy_params {neighbour} {
    set params [unit_params $neighbour]
    dict set params nf $::dummy_fingers
    return $params
}

# Extend the gate bar 0.6 beyond the end column for its pad, since a pad 0.5 away gave M2.b
# against the end column's via. Widen the unused gate pad of a one-finger unit outwards, since
# below L = 0.18 um it is smaller than the Metal1 minimum area. Below W = 0.44 um the generator's
# 0.21 um Metal1 on each column is under that area too, so it is widened to 0.46 um, which keeps
# the Metal1 space between columns only at L = 0.26 um or more.
proc route_unit {params cx cy side gate_sides drain source gate} {
    set geometry [unit_geometry $params]
    set pitch [dict get $geometry pitch]
    set nf [dict get $params nf]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set track [expr {$k % 2 == 0 ? $drain : $source}]
        if {[dict get $params w] < 0.44} {
            rect m1 [expr {$x - 0.23}] [expr {$cy - 0.105}] [expr {$x + 0.23}] [expr {$cy + 0.105}]
        }
        vwire m2 $x $cy [track_y $track]
        track_tap $track $x
    }

    set bar_y [expr {$cy + $side * [dict get $geometry bar_y]}]
    if {$nf == 1} {
        set far_y [expr {$cy - $side * [dict get $geometry bar_y]}]
        rect m1 [expr {$cx - $pitch / 2.0}] [expr {$far_y + $side * 0.08}] \
            [expr {$cx + $pitch / 2.0}] [expr {$far_y - $side * 0.2}]
    }
    foreach gate_side $gate_sides {
        set end_x [expr {$cx + $gate_side * $nf / 2.0 * $pitch}]
        set pad_x [expr {$end_x + $gate_side * 0.6}]
        rect m1 $end_x [expr {$bar_y - 0.08}] $pad_x [expr {$bar_y + 0.08}]
        via12 $pad_x $bar_y
        vwire m2 $pad_x $bar_y [track_y $gate]
        track_tap $gate $pad_x
    }
}

# units of a group, mirrored about its axis: its devices' a halves outer end first, then the b
# halves
proc group_units {type group} {
    set units {}
    foreach name $group {
        lappend units [list x${type}_${name}_a $name [unit_params $name] -1]
    }
    foreach name [lreverse $group] {
        lappend units [list x${type}_${name}_b $name [unit_params $name] 1]
    }
    return $units
}

# tied-off dummy at a row's end, a or b, sized as its neighbour
proc dummy_unit {type side neighbour} {
    list x${type}_dummy_$side dummy [dummy_params $neighbour] [expr {$side eq "a" ? -1 : 1}]
}

# whole units beyond a row's right end, inner first, with a dummy after the last
proc reference_units {type names} {
    set units {}
    foreach name $names {
        lappend units [list x${type}_$name $name [unit_params $name] 1]
    }
    lappend units [list x${type}_dummy_end dummy [dummy_params [lindex $names end]] 1]
}

proc row_width {units} {
    set width [expr {([llength $units] - 1) * $::unit_gap}]
    foreach unit $units {
        set width [expr {$width + 2 * [dict get [unit_geometry [lindex $unit 2]] half_x]}]
    }
    return $width
}

proc row_half_y {units} {
    set half_y 0.0
    foreach unit $units {
        set half_y [expr {max($half_y, [dict get [unit_geometry [lindex $unit 2]] half_y])}]
    }
    return $half_y
}

# MOS row from its left edge
proc draw_row {type units x0 cy side nets tracks rail} {
    set x $x0
    foreach unit $units {
        lassign $unit instance role params outer_side
        set hx [dict get [unit_geometry $params] half_x]
        set cx [expr {$x + $hx}]
        place_cell sg13_lv_$type $instance $params $cx $cy
        dict set ::unit_spans $instance [list $x [expr {$x + 2 * $hx}]]
        if {$role eq "dummy"} {
            route_unit $params $cx $cy [expr {-$side}] $outer_side $rail $rail $rail
        } else {
            set terminal {}
            foreach {pin net} [dict get $nets $role] {
                dict set terminal $pin [expr {[dict exists $tracks $net] ? [dict get $tracks $net] : $net}]
            }
            route_unit $params $cx $cy $side {-1 1} \
                [dict get $terminal drain] [dict get $terminal source] [dict get $terminal gate]
        }
        set x [expr {$x + 2 * $hx + $::unit_gap}]
    }
    return [list $x0 [expr {$x - $::unit_gap}]]
}

# painted guard ring
proc guard_ring {diff contact x1 y1 x2 y2} {
    set sides [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $diff [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        rect m1 [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
    }
    foreach {a b c d} $sides {
        rect $contact [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# ring to rail tap across the rail
proc ring_tap {track x} {
    set y [track_y $track]
    set width [track_width $track]
    set offsets [via_offsets $width]
    set y1 [expr {$y + [lindex $offsets 0]}]
    set y2 [expr {$y + [lindex $offsets end]}]
    vwire m1 $x $y1 $y2 0.3
    vwire m2 $x [expr {$y1 - 0.05}] [expr {$y2 + 0.05}] 0.4
    via_array via12 $x $y 0.3 $width
    via_array via23 $x $y 0.3 $width
    track_extend $track $x
}

# rppd pad centre
proc pad_offset {length} {
    expr {$length / 2.0 + 0.24}
}

# rppd cell height
proc resistor_height {length} {
    expr {2 * [pad_offset $length] + 0.37}
}

# resistor end to metal4
proc resistor_end {pad_x y x {width 0.3}} {
    middle_pad m2 $pad_x $y
    via23 $pad_x $y
    if {abs($x - $pad_x) < 0.001} {
        square m3 $x $y [expr {max($width, 0.4)}]
    } else {
        hwire m3 $y $pad_x $x $width
    }
    via34_patch $x $y $width $width
}

# metal4 lane for a resistor end
proc free_lane {position row used stubs} {
    foreach offset {0 1 -1 2 -2} {
        set lane [expr {$position + $offset}]
        if {$lane in $used} {
            continue
        }
        set low [expr {min($lane, $position)}]
        set high [expr {max($lane, $position)}]
        set clear 1
        foreach stub $stubs {
            lassign $stub stub_row stub_low stub_high
            if {$stub_row eq $row && $low <= $stub_high + 1 && $high >= $stub_low - 1} {
                set clear 0
            }
        }
        if {$clear} {
            return $lane
        }
    }
    error "no free metal4 lane for a resistor end at slot position $position"
}

# all ways to split a list into tiers
proc partitions {items} {
    if {![llength $items]} {
        return [list {}]
    }
    set first [lindex $items 0]
    set result {}
    foreach rest [partitions [lrange $items 1 end]] {
        lappend result [linsert $rest 0 [list $first]]
        for {set i 0} {$i < [llength $rest]} {incr i} {
            lappend result [lreplace $rest $i $i [linsert [lindex $rest $i] 0 $first]]
        }
    }
    return $result
}

# Draw long resistors as straight segments joined in metal2, since the generator's snake fails
# Rppd, pSD and Sal rules at its bends. Tiers stack downwards from y_top, and every chain end
# gets its own metal4 lane on the half pitch.
proc strip_plan {tiers x0 y_top} {
    global resistors resistor_pitch resistor_width resistor_tier_gap resistor_tracks
    set half_pitch [expr {$resistor_pitch / 2.0}]
    set used {}
    set segments {}
    set joins {}
    set ends {}
    set slots 0
    set y $y_top

    foreach tier $tiers {
        set longest 0.0
        foreach name $tier {
            set longest [expr {max($longest, [dict get $resistors $name length])}]
        }
        set cy [expr {$y - [pad_offset $longest]}]
        set stubs {}
        set slot 0
        foreach name $tier {
            set length [dict get $resistors $name length]
            set count [dict get $resistors $name segments]
            set pad [pad_offset $length]

            # segments and metal2 joins
            for {set i 0} {$i < $count} {incr i} {
                set x [expr {$x0 + ($slot + $i) * $resistor_pitch}]
                lappend segments [list x${name}_$i $length $x $cy]
                if {$i > 0} {
                    lappend joins [list [expr {$i % 2 ? $cy - $pad : $cy + $pad}] \
                        [expr {$x - $resistor_pitch}] $x]
                }
            }

            # chain ends
            set last_row [expr {$count % 2 ? "bottom" : "top"}]
            foreach {index row} [list 0 top [expr {$count - 1}] $last_row] track [dict get $resistor_tracks $name] {
                set position [expr {2 * ($slot + $index)}]
                set lane [free_lane $position $row $used $stubs]
                lappend used $lane
                lappend stubs [list $row [expr {min($lane, $position)}] [expr {max($lane, $position)}]]
                set pad_y [expr {$row eq "top" ? $cy + $pad : $cy - $pad}]
                lappend ends [list $track [expr {$x0 + $lane * $half_pitch}] \
                    [expr {$x0 + ($slot + $index) * $resistor_pitch}] $pad_y]
            }
            set slot [expr {$slot + $count + 1}]
        }
        set slots [expr {max($slots, $slot - 1)}]
        set y [expr {$y - [resistor_height $longest] - $resistor_tier_gap}]
    }

    set lanes [lsort -integer $used]
    dict create segments $segments joins $joins ends $ends \
        left [expr {min($x0 - $resistor_width / 2.0, $x0 + [lindex $lanes 0] * $half_pitch - 0.15)}] \
        right [expr {max($x0 + ($slots - 1) * $resistor_pitch + $resistor_width / 2.0, \
            $x0 + [lindex $lanes end] * $half_pitch + 0.15)}] \
        bottom [expr {$y + $resistor_tier_gap}]
}

# drawn strip, returning the chain ends as metal4 drops
proc draw_strip {plan} {
    global resistor_width
    foreach segment [dict get $plan segments] {
        lassign $segment name length x cy
        place_cell rppd $name [list w $resistor_width l $length bar 0 guard 0 m 1 nx 1] $x $cy
    }
    foreach join [dict get $plan joins] {
        lassign $join y x1 x2
        hwire m2 $y $x1 $x2 0.36
    }
    set drops {}
    foreach end [dict get $plan ends] {
        lassign $end track lane_x pad_x pad_y
        resistor_end $pad_x $pad_y $lane_x
        lappend drops [list $track $lane_x $pad_y]
    }
    return $drops
}

# capacitor unit names
proc capacitor_unit {name row column} {
    return xc${name}_r${row}c$column
}

# cap_cmim unit outline, the MIM with its metal5 enclosure
proc capacitor_cell {} {
    expr {$::capacitor_size + 1.2}
}

# all orders of a list
proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return $result
}

# grid cell of a column snake, down the even columns and up the odd ones
proc snake_cell {position rows} {
    set column [expr {$position / $rows}]
    set index [expr {$position % $rows}]
    list [expr {$column % 2 ? $rows - 1 - $index : $index}] $column
}

# A west exit reaches 2.6 um left of its unit, and each further exit in the same gap moves
# 2 um out. Inside the grid the gap also keeps 1.64 um TopMetal1 space to the plate on its left.
proc capacitor_gap {column exits} {
    set base [expr {$column == 0 ? 0.0 : $::capacitor_pitch - [capacitor_cell]}]
    if {$exits == 0} {
        return $base
    }
    expr {($column == 0 ? 2.6 : 3.2) + 2.0 * ($exits - 1)}
}

# Fill the grid along a column snake, each capacitor in one run, so that its units stay
# together. A capacitor exits north from its leftmost unit in the top row, or else west of the
# top unit in its leftmost column, into the gap beside that column.
proc capacitor_order_plan {order counts rows} {
    set position 0
    set units {}
    set exits {}
    foreach name $order {
        set cells {}
        for {set i 0} {$i < [dict get $counts $name]} {incr i} {
            lappend cells [snake_cell $position $rows]
            lappend units [list $name {*}[lindex $cells end]]
            incr position
        }
        set top [lsort -integer -index 1 [lsearch -all -inline -index 0 -exact $cells 0]]
        if {[llength $top]} {
            dict set exits $name [list north {*}[lindex $top 0] 0]
        } else {
            lassign [lindex [lsort -integer -index 1 [lsort -integer -index 0 $cells]] 0] row column
            dict set exits $name [list west $row $column 0]
        }
    }
    set columns [expr {($position + $rows - 1) / $rows}]

    # west exits of a gap, top first, on lanes moving outwards
    set gaps {}
    for {set column 0} {$column < $columns} {incr column} {
        set west {}
        dict for {name exit} $exits {
            lassign $exit direction row exit_column
            if {$direction eq "west" && $exit_column == $column} {
                lappend west [list $name $row]
            }
        }
        set lane 0
        foreach entry [lsort -integer -index 1 $west] {
            dict set exits [lindex $entry 0] [lreplace [dict get $exits [lindex $entry 0]] 3 3 $lane]
            incr lane
        }
        lappend gaps [capacitor_gap $column [llength $west]]
    }

    # column left edges from the grid's left edge
    set lefts {}
    set x 0.0
    foreach gap $gaps {
        set x [expr {$x + $gap}]
        lappend lefts $x
        set x [expr {$x + [capacitor_cell]}]
    }
    dict create rows $rows units $units exits $exits lefts $lefts width $x \
        height [expr {($rows - 1) * $::capacitor_pitch + [capacitor_cell]}]
}

# narrowest fill over the capacitor orders
proc capacitor_plan {counts rows} {
    set names {}
    dict for {name count} $counts {
        if {$count > 0} {
            lappend names $name
        }
    }
    set best ""
    foreach order [permutations $names] {
        set plan [capacitor_order_plan $order $counts $rows]
        if {$best eq "" || [dict get $plan width] < [dict get $best width] - 0.001} {
            set best $plan
        }
    }
    return $best
}

# same-net bridges
proc capacitor_bridge {layer x1 y1 x2 y2 half} {
    if {abs($y1 - $y2) < 0.001} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# capacitor plate exits
proc capacitor_exits {cx cy half plate direction lane} {
    if {$direction eq "north"} {
        set tab_x [expr {$cx - 6.0}]
        set island_y [expr {$cy + $half + 1.3}]
        rect m6 [expr {$tab_x - 0.9}] [expr {$cy + $plate - 1.0}] [expr {$tab_x + 0.9}] [expr {$island_y + 0.9}]
        top_via $tab_x $island_y
        rect m5 [expr {$tab_x - 0.7}] [expr {$island_y - 0.7}] [expr {$tab_x + 2.6}] [expr {$island_y + 0.7}]
        set top [list [expr {$tab_x + 1.9}] $island_y]
        set bottom_x [expr {$cx + 6.0}]
        rect m5 [expr {$bottom_x - 0.5}] [expr {$cy + $half - 0.5}] [expr {$bottom_x + 0.5}] [expr {$island_y + 0.3}]
        set bottom [list $bottom_x $island_y]
    } else {
        set tab_y [expr {$cy + 6.0}]
        set island_x [expr {$cx - $half - 1.3 - 2.0 * $lane}]
        rect m6 [expr {$island_x - 0.9}] [expr {$tab_y - 0.9}] [expr {$cx - $plate + 1.0}] [expr {$tab_y + 0.9}]
        top_via $island_x $tab_y
        rect m5 [expr {$island_x - 0.7}] [expr {$tab_y - 0.7}] [expr {$island_x + 0.7}] [expr {$tab_y + 2.6}]
        set top [list $island_x [expr {$tab_y + 1.9}]]
        set bottom_y [expr {$cy - 6.0}]
        set bottom_x [expr {$island_x - 1.0}]
        rect m5 [expr {$bottom_x - 0.3}] [expr {$bottom_y - 0.5}] [expr {$cx - $half + 0.5}] [expr {$bottom_y + 0.5}]
        set bottom [list $bottom_x $bottom_y]
    }
    via45 {*}$top
    via45 {*}$bottom
    concat $top $bottom
}

# capacitor grid from its plan, returning the plate exits as metal4 drops
proc draw_capacitors {plan x0 y_top} {
    global capacitor_size capacitor_pitch capacitor_tracks
    set half [expr {[capacitor_cell] / 2.0}]
    set plate [expr {$capacitor_size / 2.0 - 0.2}]
    set params [list w $capacitor_size l $capacitor_size m 1]

    # units
    set centres {}
    foreach unit [dict get $plan units] {
        lassign $unit name row column
        set cx [expr {$x0 + [lindex [dict get $plan lefts] $column] + $half}]
        set cy [expr {$y_top - $half - $row * $capacitor_pitch}]
        place_cell cap_cmim [capacitor_unit $name $row $column] $params $cx $cy
        dict set centres $row,$column [list $name $cx $cy]
    }

    # bridges
    dict for {key unit} $centres {
        lassign [split $key ,] row column
        lassign $unit name cx cy
        foreach neighbour [list $row,[expr {$column + 1}] [expr {$row + 1}],$column] {
            if {![dict exists $centres $neighbour]} {
                continue
            }
            lassign [dict get $centres $neighbour] other ox oy
            lassign [dict get $capacitor_tracks $name] top bottom
            lassign [dict get $capacitor_tracks $other] other_top other_bottom
            if {$top eq $other_top} {
                capacitor_bridge m6 $cx $cy $ox $oy 2.0
            }
            if {$bottom eq $other_bottom} {
                capacitor_bridge m5 $cx $cy $ox $oy 3.0
            }
        }
    }

    # exits
    set drops {}
    dict for {name exit} [dict get $plan exits] {
        lassign $exit direction row column lane
        lassign [dict get $centres $row,$column] unit_name cx cy
        lassign [capacitor_exits $cx $cy $half $plate $direction $lane] top_x top_y bottom_x bottom_y
        lassign [dict get $capacitor_tracks $name] top bottom
        lappend drops [list $top $top_x $top_y] [list $bottom $bottom_x $bottom_y]
    }
    return $drops
}

proc port_label {name x y index} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c m3
    port make $index
}

proc net_label {name x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c m3
}

# checks

# Select the contact type, not the diffusion, since the diffusion's chunk at a side's midpoint
# falls short even on a closed ring. Compare on the drawing grid, as rect snaps the ring to it.
proc side_state {contact x1 y1 x2 y2} {
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    set mx [snap [expr {($x1 + $x2) / 2.0}]]
    set my [snap [expr {($y1 + $y2) / 2.0}]]
    select clear
    box values ${mx}um ${my}um ${mx}um ${my}um
    select chunk $contact
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return none
    }
    lassign [select bbox] fx1 fy1 fx2 fy2
    select clear
    if {$fx1 <= $x1 + 0.001 && $fy1 <= $y1 + 0.001 && $fx2 >= $x2 - 0.001 && $fy2 >= $y2 - 0.001} {
        return whole
    }
    return short
}

# ring state
proc ring_state {contact x1 y1 x2 y2} {
    set states {}
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        lappend states [side_state $contact [expr {$a - 0.08}] [expr {$b - 0.08}] \
            [expr {$c + 0.08}] [expr {$d + 0.08}]]
    }
    if {[lsearch -exact -not $states none] < 0} {
        return missing
    }
    if {[lsearch -exact -not $states whole] >= 0} {
        return open
    }
    return closed
}

# Check the selection with what -list, since select cell only prints a message for a missing instance.
proc instance_box {instance} {
    select clear
    box values 0um 0um 0um 0um
    select cell $instance
    set found 0
    foreach use [lindex [what -list] 2] {
        if {[lindex $use 0] eq $instance} {
            set found 1
        }
    }
    if {!$found} {
        select clear
        error "instance $instance not found"
    }
    set values [box values]
    select clear
    return $values
}

# whether a box lies inside a guard ring, whose diffusion reaches 0.15 in from its line
proc inside_ring {box ring} {
    lassign $box bx1 by1 bx2 by2
    lassign $ring x1 y1 x2 y2
    expr {$bx1 >= $x1 + 0.15 - 0.001 && $by1 >= $y1 + 0.15 - 0.001
        && $bx2 <= $x2 - 0.15 + 0.001 && $by2 <= $y2 - 0.15 + 0.001}
}

proc centroid_x {instances} {
    set sum 0.0
    foreach instance $instances {
        lassign [instance_box $instance] x1 y1 x2 y2
        set sum [expr {$sum + ($x1 + $x2) / 2.0}]
    }
    expr {$sum / [llength $instances]}
}

# instances of the top cell
proc top_instances {} {
    select top cell
    set names [instance list children]
    select clear
    return $names
}

# Two units are neighbours when they face each other across a gap too narrow for another unit.
proc units_adjacent {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set size [expr {$ax2 - $ax1}]
    set gap_x [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set gap_y [expr {max($by1 - $ay2, $ay1 - $by2)}]
    if {abs($ay1 - $by1) < 0.01 && $gap_x >= 0 && $gap_x < $size} {
        return 1
    }
    expr {abs($ax1 - $bx1) < 0.01 && $gap_y >= 0 && $gap_y < $size}
}

# whether placed units form one group of neighbours
proc units_together {instances} {
    set boxes {}
    foreach instance $instances {
        lappend boxes [instance_box $instance]
    }
    set reached [list 0]
    set queue [list 0]
    while {[llength $queue]} {
        set current [lindex $queue 0]
        set queue [lrange $queue 1 end]
        for {set i 0} {$i < [llength $boxes]} {incr i} {
            if {$i ni $reached && [units_adjacent [lindex $boxes $current] [lindex $boxes $i]]} {
                lappend reached $i
                lappend queue $i
            }
        }
    }
    expr {[llength $reached] == [llength $boxes]}
}
