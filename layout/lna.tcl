# The noise-cancelling LNA, drawn whole from lna_params.tcl into build/lna/lna.gds.
# An NMOS row and a PMOS row, each mirrored about one axis inside its guard ring, share a channel
# of metal3 tracks; the capacitor grid and the resistor strip sit below and reach the tracks in metal4.
# The script checks the rings and the M3/M5 common centroid in Magic's database before it writes the
# GDS, and exits 1 without a GDS when a check fails.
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

proc draw_rf {x y} {
    global resistors resistor_width resistor_tracks rf_lane rf_wire_width
    set length [dict get $resistors rf length]
    place_cell rppd xrf [list w $resistor_width l $length bar 0 guard 0 m 1 nx 1] $x $y
    lassign [dict get $resistor_tracks rf] top bottom
    set top_y [expr {$y + [pad_offset $length]}]
    set bottom_y [expr {$y - [pad_offset $length]}]
    set lane [expr {$x - $rf_lane}]
    resistor_end $x $top_y $lane $rf_wire_width
    track_land $top $lane $top_y $rf_wire_width
    resistor_end $x $bottom_y $x $rf_wire_width
    track_land $bottom $x $bottom_y $rf_wire_width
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
proc check_lna {} {
    global nring pring devices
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
    return $failures
}

# Catch the whole run and exit 1, since Magic carries on after a Tcl error and then exits 0.
if {[catch {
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

    # rows
    set nmos_row [draw_nmos_row $axis]
    set pmos_row [draw_pmos_row $axis]
    set nring [list [expr {[lindex $nmos_row 0] - $ring_end_margin}] $nring_bottom \
        [expr {[lindex $nmos_row 1] + $ring_end_margin}] $nring_top]
    set pring [list [expr {[lindex $pmos_row 0] - $ring_end_margin}] $pring_bottom \
        [expr {[lindex $pmos_row 1] + $ring_end_margin}] $pring_top]

    # guard rings
    draw_guard_rings

    # capacitor grid below the NMOS ring
    set grid_x0 [expr {[lindex $nring 0] - 0.15 + 2.6}]
    set grid_top [expr {$nring_bottom - 0.15 - $block_gap}]
    foreach exit [draw_capacitors $capacitor_grid $grid_x0 $grid_top] {
        track_land {*}$exit
    }

    # resistor strip beside the grid
    set grid_x1 [expr {$grid_x0 + ([llength [lindex $capacitor_grid 0]] - 1) * $capacitor_pitch \
        + $capacitor_size + 1.2}]
    set strip_x0 [expr {$grid_x1 + $strip_gap + $resistor_width}]
    foreach end [draw_strip $resistor_tiers $strip_x0 [expr {$grid_top - 0.5}]] {
        track_land {*}$end
    }

    # RF beside the PMOS ring, over the channel
    draw_rf [expr {([lindex $nring 0] + [lindex $pring 0]) / 2.0}] \
        [expr {$channel_top + $track_margin + 0.5 + [pad_offset [dict get $resistors rf length]]}]

    # straps between split tracks
    foreach {net positions} $straps {
        set upper [expr {$net eq "vdd" ? "vdd" : "${net}_p"}]
        foreach x $positions {
            foreach side {-1 1} {
                track_strap ${net}_n $upper [expr {$axis + $side * $x}]
            }
        }
    }

    # tracks, vdd rail strap and labels
    draw_tracks
    rail_strap vdd
    draw_labels

    # checks before the GDS
    set failures [check_lna]
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr "lna layout check failed: $failure"
        }
        exit 1
    }

    select top cell
    puts "lna bounding box (um): [box values]"
    file mkdir build/lna
    gds write build/lna/lna.gds
} message]} {
    puts stderr "lna layout failed: $message"
    exit 1
}
quit -noprompt
