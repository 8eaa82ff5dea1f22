# The noise-cancelling LNA, drawn whole from lna_params.tcl into build/lna/lna.gds.
drc off
units microns
set here [file dirname [file normalize [info script]]]
source [file join $here lna_lib.tcl]

# connections
set nets {
    m1  {drain y   gate in source vss}
    m3  {drain out gate in source vss}
    m3r {drain r   gate in source vss}
    m4  {drain vdd gate g4 source out}
    m2  {drain y   gate g2 source vdd}
    mb  {drain vb  gate vb source vdd}
    m5  {drain out gate g5 source vdd}
    m5r {drain r   gate r  source vdd}
    mb2 {drain ry  gate vb source vdd}
    mr1 {drain ry  gate rx source vss}
    mr2 {drain vb  gate ry source rx}
    ms1 {drain vdd gate st source ry}
    ms2 {drain st  gate rx source vss}
    ms3 {drain st  gate vss source vdd}
}
set nmos_tracks {y y_n out out_n r r_n vdd vdd_n ry ry_n st st_n vb vb_n}
set pmos_tracks {y y_p out out_p r r_p ry ry_p st st_p vss vss_p}
set capacitor_tracks {c1 {g2 in} c2 {g5 in} c3 {g4 y_n} cb {vb vdd_n}}
set resistor_tracks {rf {y_n in} rb1 {vb g2} rb2 {r_p g5} rb3 {vdd_n g4}}

# reference resistors of each kind
set reference_resistors {
    supply    {rref {vb vss}}
    threshold {rref {rx vss}}
    mix       {rref {rx vss} rrefv {vb vss}}
}

# reference devices beyond the rows' right ends, inner first
set reference_rows {nmos {ms2 ms1 mr1 mr2} pmos {ms3 mb2}}

# split tracks, with the devices below and above that their straps serve
set straps {y {m1 m2} out {m3 m5} r {m3r m5r} vdd {m4 rail}}

# reference straps: lower and upper track, and the instances whose spans place them
set reference_straps {
    ry  {ry_n ry_p xnmos_mr1 xpmos_mb2}
    st  {st_n st_p xnmos_ms2 xpmos_ms3}
    vb  {vb_n vb   xnmos_mr2 xpmos_mb2}
    vss {vss vss_p xpmos_ms3 xpmos_ms3}
}

# drawing

# Each group of a row is centred on an axis that both rows share, so that M1 lies under M2 and
# M3, M4 and M5 about one axis. Neighbouring groups sit a unit gap apart in the row where they
# come closest. A dummy closes each end of the core, and the reference devices of both rows
# start together past the longer core, so that MS3 and MB2 lie over the NMOS devices that st and
# ry join them to.
proc group_axes {} {
    global nmos_groups pmos_groups unit_gap
    set axes {}
    foreach nmos $nmos_groups pmos $pmos_groups {
        set widths [list [row_width [group_units nmos $nmos]] [row_width [group_units pmos $pmos]]]
        if {![llength $axes]} {
            lappend axes 0.0
        } else {
            set step 0.0
            foreach width $widths last $last_widths {
                set step [expr {max($step, ($last + $width) / 2.0 + $unit_gap)}]
            }
            lappend axes [expr {[lindex $axes end] + $step}]
        }
        set last_widths $widths
    }
    return $axes
}

# a row's core: each unit with its left edge, dummies included
proc core_plan {type} {
    global group_axis unit_gap
    set groups [set ::${type}_groups]
    set plan {}
    foreach group $groups axis $group_axis {
        set units [group_units $type $group]
        set x [expr {$axis - [row_width $units] / 2.0}]
        foreach unit $units {
            lappend plan $unit $x
            set x [expr {$x + [row_width [list $unit]] + $unit_gap}]
        }
    }
    set first [dummy_unit $type a [lindex $groups 0 0]]
    set last [dummy_unit $type b [lindex $groups end 0]]
    set left [expr {[lindex $plan 1] - $unit_gap - [row_width [list $first]]}]
    set right [expr {[lindex $plan end] + [row_width [list [lindex $plan end-1]]] + $unit_gap}]
    concat [list $first $left] $plan [list $last $right]
}

proc core_right {type} {
    set plan [core_plan $type]
    expr {[lindex $plan end] + [row_width [list [lindex $plan end-1]]]}
}

proc draw_mos_row {type cy side rail} {
    global nets unit_gap
    set tracks [set ::${type}_tracks]
    foreach {unit x0} [core_plan $type] {
        lassign [draw_row $type [list $unit] $x0 $cy $side $nets $tracks $rail] x1 x2
        if {![info exists left]} {
            set left $x1
        }
    }
    set units [set ::${type}_reference]
    if {[llength $units]} {
        set x0 [expr {max([core_right nmos], [core_right pmos]) + $unit_gap}]
        set x2 [lindex [draw_row $type $units $x0 $cy $side $nets $tracks $rail] 1]
    }
    list $left $x2
}

proc draw_nmos_row {} {
    draw_mos_row nmos $::nmos_y 1 vss
}

proc draw_pmos_row {} {
    draw_mos_row pmos $::pmos_y -1 vdd
}

proc draw_guard_rings {} {
    global nring pring well_margin
    guard_ring psd psc {*}$nring
    guard_ring nsd nsc {*}$pring
    lassign $pring x1 y1 x2 y2
    rect nwell [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
        [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]
    foreach {ring rail} [list $nring vss $pring vdd] {
        ring_tap $rail [lindex $ring 0]
        ring_tap $rail [lindex $ring 2]
    }
}

# Choose the grid's row count and the strip's tiers that give the block the smallest bounding box.
proc plan_passives {grid_x0 grid_top block} {
    global capacitor_units resistor_tracks strip_gap resistor_width
    lassign $block left top right
    set total 0
    dict for {name count} $capacitor_units {
        incr total $count
    }
    set strips {}
    foreach tiers [partitions [lsearch -all -inline -not -exact [dict keys $resistor_tracks] rf]] {
        if {![catch {strip_plan $tiers 0.0 [expr {$grid_top - 0.5}]} strip]} {
            lappend strips $tiers $strip
        }
    }

    set best {}
    for {set rows 1} {$rows <= $total} {incr rows} {
        set grid [capacitor_plan $capacitor_units $rows]
        set strip_x0 [expr {$grid_x0 + [dict get $grid width] + $strip_gap + $resistor_width}]
        foreach {tiers strip} $strips {
            set width [expr {max($right, $strip_x0 + [dict get $strip right]) \
                - min($left, $strip_x0 + [dict get $strip left])}]
            set bottom [expr {min($grid_top - [dict get $grid height], [dict get $strip bottom])}]
            set area [expr {$width * ($top - $bottom)}]
            if {![llength $best] || $area < [lindex $best 0] - 0.01} {
                set best [list $area $grid $tiers $strip_x0]
            }
        }
    }
    if {![llength $best]} {
        error "no tiering of the resistor strip gives every chain end a metal4 lane"
    }
    lrange $best 1 end
}

# a resistor's drawn width, resistor_width unless its entry gives one
proc drawn_width {name} {
    global resistors resistor_width
    if {[dict exists $resistors $name width]} {
        return [dict get $resistors $name width]
    }
    return $resistor_width
}

# RF x beside the PMOS ring's n-well
proc rf_x {} {
    global pring well_margin rf_clearance
    expr {[lindex $pring 0] - $well_margin - $rf_clearance - [drawn_width rf] / 2.0}
}

# RF's ends: metal3 wires narrowed on a short RF to keep them apart, metal4 drops across the
# strip's metal2 pads (0.07 in from its sides), and a top lane whose drop clears the bottom one
proc rf_ends {} {
    global resistors rf_wire_width rf_lane metal_space
    set pad [pad_offset [dict get $resistors rf length]]
    set wire [expr {min($rf_wire_width, 2 * $pad - $metal_space)}]
    set drop [expr {max($wire, [drawn_width rf] - 0.14)}]
    dict create wire $wire drop $drop lane [expr {max($rf_lane, $drop + $metal_space)}]
}

# Vias at RF's ends sit 0.45 apart, closer than via_pitch, so that a 1 um strip gets two: each
# via2 and via3 adds about 9 ohm to an RF of 100 to 400 ohm.
proc rf_via_offsets {span} {
    set count [expr {max(1, int(floor(($span - 0.3) / 0.45 + 1e-6)) + 1)}]
    set offsets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend offsets [expr {($i - ($count - 1) / 2.0) * 0.45}]
    }
    return $offsets
}

# RF end: a via2 row across the strip's metal2 pad, metal3 over to x and a via3 patch there
proc rf_end {pad_x y x wire drop} {
    set span [expr {[drawn_width rf] - 0.14}]
    set h [expr {max($span, 0.4) / 2.0}]
    rect m2 [expr {$pad_x - $h}] [expr {$y - 0.2}] [expr {$pad_x + $h}] [expr {$y + 0.2}]
    foreach dx [rf_via_offsets $span] {
        via23 [expr {$pad_x + $dx}] $y
    }
    rect m3 [expr {min($pad_x - $h, $x - $drop / 2.0)}] [expr {$y - $wire / 2.0}] \
        [expr {max($pad_x + $h, $x + $drop / 2.0)}] [expr {$y + $wire / 2.0}]

    rect m4 [expr {$x - $drop / 2.0}] [expr {$y - $wire / 2.0}] \
        [expr {$x + $drop / 2.0}] [expr {$y + $wire / 2.0}]
    foreach dx [rf_via_offsets $drop] {
        foreach dy [rf_via_offsets $wire] {
            via34 [expr {$x + $dx}] [expr {$y + $dy}]
        }
    }
}

# RF over the channel, moved out from the n-well until both its metal4 drops are free
proc draw_rf {} {
    global resistors resistor_tracks channel_top track_margin
    set length [dict get $resistors rf length]
    set y [expr {$channel_top + $track_margin + 0.5 + [pad_offset $length]}]
    set top_y [expr {$y + [pad_offset $length]}]
    set bottom_y [expr {$y - [pad_offset $length]}]
    lassign [dict get $resistor_tracks rf] top bottom
    set ends [rf_ends]
    set wire [dict get $ends wire]
    set drop [dict get $ends drop]
    set offset [dict get $ends lane]
    lassign [drop_extent $top $top_y $drop] top_y1 top_y2
    lassign [drop_extent $bottom $bottom_y $drop] bottom_y1 bottom_y2
    set h [expr {$drop / 2.0}]

    set start [snap [rf_x]]
    for {set step 0} {$step <= 1000} {incr step} {
        set x [snap [expr {$start - 0.1 * $step}]]
        if {[m4_clear [expr {$x - $offset - $h}] $top_y1 [expr {$x - $offset + $h}] $top_y2]
                && [m4_clear [expr {$x - $h}] $bottom_y1 [expr {$x + $h}] $bottom_y2]} {
            break
        }
    }
    if {$step > 1000} {
        error "no free metal4 columns for RF within 100 um of the n-well"
    }

    place_cell rppd xrf [list w [drawn_width rf] l $length bar 0 guard 0 m 1 nx 1] $x $y
    set lane [expr {$x - $offset}]
    rf_end $x $top_y $lane $wire $drop
    track_land $top $lane $top_y $drop
    rf_end $x $bottom_y $x $wire $drop
    track_land $bottom $x $bottom_y $drop
}

# Straps sit where a lower and an upper span overlap, no more than strap_spacing apart, or at
# the upper span's end nearest the lower span when they do not overlap.
proc span_straps {l1 l2 u1 u2} {
    global strap_spacing
    set x1 [expr {max($l1, $u1)}]
    set x2 [expr {min($l2, $u2)}]
    if {$x2 < $x1} {
        return [list [expr {$u2 < $l1 ? $u2 : $u1}]]
    }
    set count [expr {max(1, int(ceil(($x2 - $x1) / $strap_spacing)))}]
    set positions {}
    for {set i 0} {$i < $count} {incr i} {
        lappend positions [expr {$x1 + ($i + 0.5) * ($x2 - $x1) / $count}]
    }
    return $positions
}

# straps of one half of a device, over the PMOS ring's rail for vdd
proc strap_positions {net side} {
    global straps unit_spans pring
    lassign [dict get $straps $net] lower upper
    lassign [dict get $unit_spans xnmos_${lower}_$side] l1 l2
    if {$upper eq "rail"} {
        set u1 [expr {[lindex $pring 0] + 1.0}]
        set u2 [expr {[lindex $pring 2] - 1.0}]
    } else {
        lassign [dict get $unit_spans xpmos_${upper}_$side] u1 u2
    }
    span_straps $l1 $l2 $u1 $u2
}

proc draw_straps {} {
    global straps strap_width reference reference_straps unit_spans
    foreach net [dict keys $straps] {
        set lower ${net}_n
        set upper [expr {$net eq "vdd" ? "vdd" : "${net}_p"}]
        lassign [strap_extent $lower $upper] y1 y2
        foreach side {a b} {
            foreach x [strap_positions $net $side] {
                track_strap $lower $upper [m4_free_x $x $strap_width $y1 $y2]
            }
        }
    }
    if {$reference eq "supply"} {
        return
    }
    dict for {net strap} $reference_straps {
        lassign $strap lower upper lower_instance upper_instance
        lassign [strap_extent $lower $upper] y1 y2
        lassign [dict get $unit_spans $lower_instance] l1 l2
        lassign [dict get $unit_spans $upper_instance] u1 u2
        foreach x [span_straps $l1 $l2 $u1 $u2] {
            track_strap $lower $upper [m4_free_x $x $strap_width $y1 $y2]
        }
    }
}

# middle of a track's span
proc track_middle {track} {
    lassign [dict get $::track_span $track] x1 x2
    expr {($x1 + $x2) / 2.0}
}

proc draw_labels {} {
    set index 1
    foreach {name track} {in in out out_n vdd vdd vss vss} {
        port_label $name [track_middle $track] [track_y $track] $index
        incr index
    }
    set inner {y y_n r r_n g2 g2 g4 g4 g5 g5 vb vb}
    if {$::reference ne "supply"} {
        lappend inner rx rx ry ry_n st st_n
    }
    foreach {name track} $inner {
        net_label $name [track_middle $track] [track_y $track]
    }
}

# checks
proc is_count {value minimum} {
    expr {[string is integer -strict $value] && $value >= $minimum}
}

proc is_length {value} {
    expr {[string is double -strict $value] && $value > 0}
}

proc size_failures {label size} {
    set failures {}
    foreach key {w l nf} {
        if {![dict exists $size $key]} {
            lappend failures "$label has no $key"
        } elseif {$key eq "nf" ? ![is_count [dict get $size nf] 1] : ![is_length [dict get $size $key]]} {
            lappend failures "$label: $key [dict get $size $key] is not valid"
        }
    }
    return $failures
}

# the bias reference's kind and devices
proc check_reference {} {
    global reference reference_devices reference_rows
    if {![info exists reference]} {
        return [list "the parameters name no reference kind"]
    }
    if {$reference ni {supply threshold mix}} {
        return [list "reference kind $reference is not supply, threshold or mix"]
    }
    if {![info exists reference_devices] || [catch {dict size $reference_devices}]} {
        return [list "reference_devices is not a list of names and sizes"]
    }
    if {$reference eq "supply"} {
        if {[dict size $reference_devices]} {
            return [list "reference_devices must be empty for the supply kind"]
        }
        return {}
    }
    set names [concat {*}[dict values $reference_rows]]
    set failures {}
    foreach name [dict keys $reference_devices] {
        if {$name ni $names} {
            lappend failures "reference device $name is not in the circuit"
        }
    }
    foreach name $names {
        if {![dict exists $reference_devices $name]} {
            lappend failures "reference device $name has no size"
        } else {
            set size [dict get $reference_devices $name]
            lappend failures {*}[size_failures "reference device $name" $size]
        }
    }
    return $failures
}

# track that a row reaches for a net
proc net_track {type net} {
    set tracks [set ::${type}_tracks]
    expr {[dict exists $tracks $net] ? [dict get $tracks $net] : $net}
}

# row devices of the kind
proc row_devices {type} {
    global reference reference_rows
    set names [concat {*}[set ::${type}_groups]]
    if {$reference ne "supply"} {
        lappend names {*}[dict get $reference_rows $type]
    }
    return $names
}

# Resistor widths: RF's from the kit's narrowest strip to the widest that the sizer picks, on the
# layout grid; the strip draws every other resistor at resistor_width.
proc check_widths {} {
    global resistors resistor_width
    set failures {}
    dict for {name size} $resistors {
        if {![dict exists $size width]} {
            continue
        }
        set width [dict get $size width]
        if {![is_length $width]} {
            lappend failures "resistor $name: width $width is not valid"
        } elseif {$name ne "rf" && abs($width - $resistor_width) > 0.0001} {
            lappend failures "resistor $name: width $width um, but the strip draws at resistor_width"
        }
    }
    if {[llength $failures]} {
        return $failures
    }
    set width [drawn_width rf]
    if {$width < 0.5 - 0.0001 || $width > 2.0 + 0.0001} {
        lappend failures "resistor rf: width $width um is outside 0.5 to 2.0 um"
    } elseif {abs($width * 200 - round($width * 200)) > 0.0001} {
        lappend failures "resistor rf: width $width um is off the 0.005 um grid"
    }
    return $failures
}

# parameters the drawing relies on
proc check_parameters {} {
    global devices nmos_groups pmos_groups resistors resistor_tracks capacitor_units \
        capacitor_tracks channel_tracks nets
    set failures {}
    if {[llength $nmos_groups] != [llength $pmos_groups]} {
        set counts "[llength $nmos_groups] and [llength $pmos_groups]"
        lappend failures "the rows have $counts groups, which share their axes"
    }
    foreach group [concat $nmos_groups $pmos_groups] {
        if {![llength $group]} {
            lappend failures "a row group is empty"
        }
    }
    set names [concat {*}$nmos_groups {*}$pmos_groups]
    foreach name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {
            lappend failures "device $name is in more than one group"
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $names} {
            lappend failures "device $name is in no group"
        }
    }
    if {[llength $failures]} {
        return $failures
    }
    foreach name $names {
        if {![dict exists $devices $name]} {
            lappend failures "device $name has no size"
        } else {
            lappend failures {*}[size_failures "device $name" [dict get $devices $name]]
        }
    }
    if {[catch {dict size $channel_tracks}]} {
        return [lappend failures "channel_tracks is not a list of tracks and widths"]
    }
    foreach {type rail} {nmos vss pmos vdd} {
        foreach name [row_devices $type] {
            dict for {pin net} [dict get $nets $name] {
                set track [net_track $type $net]
                if {$track ne $rail && ![dict exists $channel_tracks $track]} {
                    lappend failures "track $track of $name's $pin is not in channel_tracks"
                }
            }
        }
    }
    if {[catch {dict size $resistors}]} {
        return [lappend failures "resistors is not a list of names and sizes"]
    }
    foreach name [dict keys $resistors] {
        if {![dict exists $resistor_tracks $name]} {
            lappend failures "resistor $name is not in the circuit"
        }
    }
    foreach name [dict keys $resistor_tracks] {
        foreach key {length segments} {
            if {![dict exists $resistors $name $key]} {
                lappend failures "resistor $name has no $key"
            } elseif {$key eq "segments" ? ![is_count [dict get $resistors $name segments] 1]
                    : ![is_length [dict get $resistors $name length]]} {
                lappend failures "resistor $name: $key [dict get $resistors $name $key] is not valid"
            }
        }
    }
    lappend failures {*}[check_widths]
    if {[catch {dict size $capacitor_units}]} {
        return [lappend failures "capacitor_units is not a list of names and counts"]
    }
    foreach name [dict keys $capacitor_units] {
        if {![dict exists $capacitor_tracks $name]} {
            lappend failures "capacitor $name is not in the circuit"
        }
    }
    foreach name [dict keys $capacitor_tracks] {
        if {![dict exists $capacitor_units $name]} {
            lappend failures "capacitor $name has no unit count"
        } elseif {![is_count [dict get $capacitor_units $name] [expr {$name eq "cb" ? 0 : 1}]]} {
            lappend failures "capacitor $name: [dict get $capacitor_units $name] units is not valid"
        }
    }
    return $failures
}

# row prefix of a split device's instances
proc device_row {name} {
    expr {"xnmos_${name}_a" in [top_instances] ? "xnmos" : "xpmos"}
}

proc centroid_of {name} {
    set row [device_row $name]
    centroid_x [list ${row}_${name}_a ${row}_${name}_b]
}

proc axis_failures {first second device} {
    set pitch [expr {[dict get $::devices $device l] + 0.38}]
    set label "[string toupper $first] and [string toupper $second] centroids"
    if {[catch {
        set offset [expr {abs([centroid_of $first] - [centroid_of $second])}]
    } message]} {
        return [list "$label not computed: $message"]
    }
    if {$offset > $pitch} {
        return [list [format "%s differ by %.3f um, more than one finger pitch (%.2f um)" \
            $label $offset $pitch]]
    }
    return {}
}

# units of the row that lie between a device's halves, other than the allowed devices
proc between_failures {name allowed} {
    set label [string toupper $name]
    if {[catch {
        set row [device_row $name]
        set x1 [lindex [instance_box ${row}_${name}_a] 2]
        set x2 [lindex [instance_box ${row}_${name}_b] 0]
    } message]} {
        return [list "$label's halves not found: $message"]
    }
    set failures {}
    foreach instance [lsearch -all -inline -regexp [top_instances] "^${row}_"] {
        set own [concat $name $allowed]
        if {![regexp "^${row}_(.*)_\[ab\]\$" $instance -> role] || $role in $own} {
            continue
        }
        lassign [instance_box $instance] ix1 iy1 ix2 iy2
        if {$ix2 > $x1 + 0.001 && $ix1 < $x2 - 0.001} {
            lappend failures "$label's halves enclose $instance"
        }
    }
    return $failures
}

proc check_lna {} {
    global nring pring devices capacitor_units resistors reference reference_rows
    set failures {}
    foreach {name contact ring} [list nmos psc $nring pmos nsc $pring] {
        set state [ring_state $contact {*}$ring]
        if {$state ne "closed"} {
            lappend failures "guard ring $state: $name"
        }
    }

    # shared axes, each within one finger pitch of the named device: M3 over M5, M1 under M2, M4
    # with M3 and MB on M2's axis
    foreach {first second device} {m3 m5 m3 m1 m2 m1 m4 m3 m3 mb m2 mb} {
        lappend failures {*}[axis_failures $first $second $device]
    }

    # halves that enclose no other group: nothing between M1's or MB's, only M3 and M3R
    # between M4's
    foreach {name allowed} {m1 {} mb {} m4 {m3 m3r}} {
        lappend failures {*}[between_failures $name $allowed]
    }

    # reference devices of the kind, inside their rows' rings
    set instances [top_instances]
    foreach {type ring} [list nmos $nring pmos $pring] {
        foreach name [dict get $reference_rows $type] {
            set drawn [expr {"x${type}_$name" in $instances}]
            if {$reference eq "supply"} {
                if {$drawn} {
                    lappend failures "reference device $name drawn in the supply kind"
                }
            } elseif {!$drawn} {
                lappend failures "reference device $name missing"
            } elseif {![inside_ring [instance_box x${type}_$name] $ring]} {
                lappend failures "reference device $name outside the $type ring"
            }
        }
    }

    # drawn passives against the parameters
    dict for {name count} $capacitor_units {
        set units [lsearch -all -inline -regexp $instances "^xc${name}_r\[0-9\]+c\[0-9\]+\$"]
        if {[llength $units] != $count} {
            lappend failures "capacitor $name: [llength $units] units drawn, $count in the parameters"
        } elseif {$count > 0 && ![units_together $units]} {
            lappend failures "capacitor $name: units not in one group"
        }
    }
    dict for {name size} $resistors {
        set pattern [expr {$name eq "rf" ? "^xrf\$" : "^x${name}_\[0-9\]+\$"}]
        set drawn [llength [lsearch -all -regexp $instances $pattern]]
        set count [expr {$name eq "rf" ? 1 : [dict get $size segments]}]
        if {$drawn != $count} {
            lappend failures "resistor $name: $drawn segments drawn, $count in the parameters"
        }
    }
    if {"xrf" in $instances} {
        lassign [instance_box xrf] x1 y1 x2 y2
        if {abs($x2 - $x1 - [drawn_width rf]) > 0.001} {
            lappend failures [format "resistor rf: drawn %.3f um wide, %s um in the parameters" \
                [expr {$x2 - $x1}] [drawn_width rf]]
        }
    }
    return $failures
}

proc stop_on {failures} {
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "lna layout check failed: $failure"
        }
        exit 1
    }
}

# Catch the whole run and exit 1, since Magic carries on after a Tcl error and then exits 0.
if {[catch {
    source [file join $here lna_params.tcl]
    stop_on [check_reference]
    set resistor_tracks [dict merge $resistor_tracks [dict get $reference_resistors $reference]]
    stop_on [check_parameters]
    cellname create lna
    load lna

    # floorplan from the group axes and the NMOS row centre, with the reference beyond the right ends
    set group_axis [group_axes]
    set nmos_reference {}
    set pmos_reference {}
    if {$reference ne "supply"} {
        set nmos_reference [reference_units nmos [dict get $reference_rows nmos]]
        set pmos_reference [reference_units pmos [dict get $reference_rows pmos]]
    }
    set nmos_half_y [row_half_y [concat [dict keys [core_plan nmos]] $nmos_reference]]
    set pmos_half_y [row_half_y [concat [dict keys [core_plan pmos]] $pmos_reference]]

    set nmos_y 0.0
    set vss_y [expr {$nmos_y - $nmos_half_y - $rail_clearance - $rail_width / 2.0}]
    set nring_bottom [expr {$vss_y - $rail_width / 2.0 - $ring_rail_margin}]
    set nring_top [expr {$nmos_y + $nmos_half_y + $ring_side_margin}]

    # channel tracks by width
    set track_y [dict create vss $vss_y]
    set track_widths [dict create vss $rail_width]
    set edge [expr {$nring_top + $track_margin}]
    foreach {track width} $channel_tracks {
        dict set track_y $track [expr {$edge + $width / 2.0}]
        dict set track_widths $track $width
        set channel_top [expr {$edge + $width}]
        set edge [expr {$channel_top + $track_space}]
    }

    set pring_bottom [expr {$channel_top + $track_margin}]
    set pmos_y [expr {$pring_bottom + $ring_side_margin + $pmos_half_y}]
    set vdd_y [expr {$pmos_y + $pmos_half_y + $rail_clearance + $rail_width / 2.0}]
    set pring_top [expr {$vdd_y + $rail_width / 2.0 + $ring_rail_margin}]
    dict set track_y vdd $vdd_y
    dict set track_widths vdd $rail_width
    set track_span [dict create]
    set unit_spans [dict create]

    # rows
    set nmos_row [draw_nmos_row]
    set pmos_row [draw_pmos_row]
    puts "lna rows (um): nmos $nmos_row pmos $pmos_row"
    set nring [list [expr {[lindex $nmos_row 0] - $ring_end_margin}] $nring_bottom \
        [expr {[lindex $nmos_row 1] + $ring_end_margin}] $nring_top]
    set pring [list [expr {[lindex $pmos_row 0] - $ring_end_margin}] $pring_bottom \
        [expr {[lindex $pmos_row 1] + $ring_end_margin}] $pring_top]

    # guard rings
    draw_guard_rings

    # capacitor grid and resistor strip below the NMOS ring from the rows' left edge, sized for
    # the smallest block
    set grid_x0 [expr {min([lindex $nring 0] - 0.15,
        [rf_x] - [dict get [rf_ends] lane] - max($rf_wire_width, [dict get [rf_ends] drop]))}]
    set grid_top [expr {$nring_bottom - 0.15 - $block_gap}]
    set rf_top [expr {$channel_top + $track_margin + 1.0 + 2 * [pad_offset [dict get $resistors rf length]]}]
    set block [list $grid_x0 [expr {max($pring_top + $well_margin, $rf_top)}] \
        [expr {max([lindex $nring 2] + 0.15, [lindex $pring 2] + $well_margin)}]]
    lassign [plan_passives $grid_x0 $grid_top $block] grid tiers strip_x0
    foreach drop [draw_capacitors $grid $grid_x0 $grid_top] {
        track_land {*}$drop
    }
    foreach drop [draw_strip [strip_plan $tiers $strip_x0 [expr {$grid_top - 0.5}]]] {
        track_land {*}$drop
    }

    # RF beside the PMOS ring, then the straps clear of every metal4 drop
    draw_rf
    draw_straps

    # tracks, vdd rail strap and labels
    draw_tracks
    rail_strap vdd
    draw_labels

    # checks before the GDS
    stop_on [check_lna]

    select top cell
    puts "lna bounding box (um): [box values]"
    puts "lna capacitor grid: [dict get $grid rows] rows, [llength [dict get $grid lefts]] columns; resistor tiers: $tiers"
    file mkdir build/lna
    gds write build/lna/lna.gds
} message]} {
    puts stderr "lna layout failed: $message"
    exit 1
}
quit -noprompt
