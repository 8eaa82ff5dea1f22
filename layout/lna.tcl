# The noise-cancelling LNA, drawn whole from lna_params.tcl into build/lna/lna.gds.
drc off
units microns
set here [file dirname [file normalize [info script]]]
source [file join $here lna_lib.tcl]
source [file join $here lna_params.tcl]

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
}
set nmos_tracks {y y_n out out_n r r_n vdd vdd_n}
set pmos_tracks {y y_p out out_p r r_p}
set capacitor_tracks {c1 {g2 in} c2 {g5 in} c3 {g4 y_n} cb {vb vdd_n}}
set resistor_tracks {rf {y_n in} rb1 {vb g2} rb2 {r_p g5} rb3 {vdd_n g4} rref {vb vss}}

# split tracks, with the devices below and above that their straps serve
set straps {y {m1 m2} out {m3 m5} r {m3r m5r} vdd {m4 rail}}

# drawing
proc draw_nmos_row {centre_x} {
    global nmos_units nmos_y nets nmos_tracks
    draw_row nmos $nmos_units $centre_x $nmos_y 1 $nets $nmos_tracks vss
}

proc draw_pmos_row {centre_x} {
    global pmos_units pmos_y nets pmos_tracks
    draw_row pmos $pmos_units $centre_x $pmos_y -1 $nets $pmos_tracks vdd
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

# RF x beside the PMOS ring's n-well
proc rf_x {} {
    global pring well_margin rf_clearance resistor_width
    expr {[lindex $pring 0] - $well_margin - $rf_clearance - $resistor_width / 2.0}
}

# RF over the channel, moved out from the n-well until both its metal4 drops are free, with its
# end wires narrowed on a short RF to keep them apart
proc draw_rf {} {
    global resistors resistor_width resistor_tracks rf_lane rf_wire_width channel_top track_margin metal_space
    set length [dict get $resistors rf length]
    set y [expr {$channel_top + $track_margin + 0.5 + [pad_offset $length]}]
    set top_y [expr {$y + [pad_offset $length]}]
    set bottom_y [expr {$y - [pad_offset $length]}]
    lassign [dict get $resistor_tracks rf] top bottom
    set width [expr {min($rf_wire_width, $top_y - $bottom_y - $metal_space)}]
    lassign [drop_extent $top $top_y $width] top_y1 top_y2
    lassign [drop_extent $bottom $bottom_y $width] bottom_y1 bottom_y2
    set h [expr {$width / 2.0}]

    set start [snap [rf_x]]
    for {set step 0} {$step <= 1000} {incr step} {
        set x [snap [expr {$start - 0.1 * $step}]]
        if {[m4_clear [expr {$x - $rf_lane - $h}] $top_y1 [expr {$x - $rf_lane + $h}] $top_y2]
                && [m4_clear [expr {$x - $h}] $bottom_y1 [expr {$x + $h}] $bottom_y2]} {
            break
        }
    }
    if {$step > 1000} {
        error "no free metal4 columns for RF within 100 um of the n-well"
    }

    place_cell rppd xrf [list w $resistor_width l $length bar 0 guard 0 m 1 nx 1] $x $y
    set lane [expr {$x - $rf_lane}]
    resistor_end $x $top_y $lane $width
    track_land $top $lane $top_y $width
    resistor_end $x $bottom_y $x $width
    track_land $bottom $x $bottom_y $width
}

# Straps of one half row sit where the two devices' spans overlap, no more than strap_spacing
# apart, or at the upper span's end nearest the lower device when they do not overlap.
proc strap_positions {net side} {
    global straps unit_spans pring strap_spacing
    lassign [dict get $straps $net] lower upper
    lassign [dict get $unit_spans xnmos_${lower}_$side] l1 l2
    if {$upper eq "rail"} {
        set ring_x1 [lindex $pring 0]
        set ring_x2 [lindex $pring 2]
        set middle [expr {($ring_x1 + $ring_x2) / 2.0}]
        set u1 [expr {$side eq "a" ? $ring_x1 + 1.0 : $middle}]
        set u2 [expr {$side eq "a" ? $middle : $ring_x2 - 1.0}]
    } else {
        lassign [dict get $unit_spans xpmos_${upper}_$side] u1 u2
    }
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

proc draw_straps {} {
    global straps strap_width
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
    foreach {name track} {y y_n g2 g2 g4 g4 g5 g5} {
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

# parameters the drawing relies on
proc check_parameters {} {
    global devices nmos_half pmos_half resistors resistor_tracks capacitor_units capacitor_tracks
    set failures {}
    foreach name [concat $nmos_half $pmos_half] {
        if {![dict exists $devices $name]} {
            lappend failures "device $name has no size"
            continue
        }
        set size [dict get $devices $name]
        foreach key {w l nf} {
            if {![dict exists $size $key]} {
                lappend failures "device $name has no $key"
            } elseif {$key eq "nf" ? ![is_count [dict get $size nf] 1] : ![is_length [dict get $size $key]]} {
                lappend failures "device $name: $key [dict get $size $key] is not valid"
            }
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

proc check_lna {} {
    global nring pring devices capacitor_units resistors
    set failures {}
    foreach {name contact ring} [list nmos psc $nring pmos nsc $pring] {
        set state [ring_state $contact {*}$ring]
        if {$state ne "closed"} {
            lappend failures "guard ring $state: $name"
        }
    }

    set pitch [expr {[dict get $devices m3 l] + 0.38}]
    if {[catch {
        set offset [expr {abs([centroid_x {xnmos_m3_a xnmos_m3_b}] - [centroid_x {xpmos_m5_a xpmos_m5_b}])}]
    } message]} {
        lappend failures "M3 and M5 centroids not computed: $message"
    } elseif {$offset > $pitch} {
        lappend failures [format "M3 and M5 centroids differ by %.3f um, more than one finger pitch (%.2f um)" \
            $offset $pitch]
    }

    # drawn passives against the parameters
    set instances [top_instances]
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
    stop_on [check_parameters]
    cellname create lna
    load lna

    # floorplan from the row axis and the NMOS row centre
    set axis 0.0
    set nmos_units [row_units nmos $nmos_half]
    set pmos_units [row_units pmos $pmos_half]
    set nmos_half_y [row_half_y $nmos_units]
    set pmos_half_y [row_half_y $pmos_units]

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
    set nmos_row [draw_nmos_row $axis]
    set pmos_row [draw_pmos_row $axis]
    set nring [list [expr {[lindex $nmos_row 0] - $ring_end_margin}] $nring_bottom \
        [expr {[lindex $nmos_row 1] + $ring_end_margin}] $nring_top]
    set pring [list [expr {[lindex $pmos_row 0] - $ring_end_margin}] $pring_bottom \
        [expr {[lindex $pmos_row 1] + $ring_end_margin}] $pring_top]

    # guard rings
    draw_guard_rings

    # capacitor grid and resistor strip below the NMOS ring from the rows' left edge, sized for
    # the smallest block
    set grid_x0 [expr {min([lindex $nring 0] - 0.15, [rf_x] - $rf_lane - $rf_wire_width)}]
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
