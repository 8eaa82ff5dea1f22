# {{ generator }}
# LNA layout parameters: device units, passives and pitches, all lengths in um

# transistor units per half (w per finger)
set devices {
{%- for name, unit in devices.items() %}
    {{ "%-4s" | format(name) }}{w {{ unit.w }} l {{ unit.l }} nf {{ unit.nf }}}
{%- endfor %}
}
set dummy_fingers 2

# Row groups, left to right. Each group is mirrored about an axis that both rows share, its
# devices listed outer end first: the inverter, then the auxiliary pair with the follower.
set nmos_groups { {m1} {m4 m3 m3r} }
set pmos_groups { {m2 mb} {m5 m5r} }

# bias reference: supply, threshold or mix
set reference {{ reference }}
# reference devices, whole (not split), at the outer ends of the rows: w per finger, nf fingers in all
set reference_devices {
{%- for name, unit in reference_devices.items() %}
    {{ "%-4s" | format(name) }}{w {{ unit.w }} l {{ unit.l }} nf {{ unit.nf }}}
{%- endfor %}
{%- if reference_devices %}
{% endif %}}

# rows and guard rings
set unit_gap 1.6
set rail_width 3.0
set rail_clearance 0.65
set ring_end_margin 1.2
set ring_side_margin 0.9
set ring_rail_margin 0.5
set well_margin 0.55

# channel tracks, bottom up, with their widths
set channel_tracks {
    y_n 1.6  out_n 1.6  g4 0.6  r_n 0.4  vdd_n 1.2  in 1.2
{%- if reference != "supply" %}
    rx 0.4  st_n 0.4  ry_n 0.4  vb_n 0.4  vss_p 0.4  st_p 0.4  ry_p 0.4
{%- endif %}
    g2 0.6  g5 0.4  vb 0.4  r_p 0.4  out_p 1.6  y_p 1.6
}
set track_space 0.5
set track_margin 1.0
set track_end 0.3

# vias on a pitch across wide metal
set via_pitch 0.6

# metal4 straps between split tracks, at most strap_spacing apart along a shared span
set strap_width 0.8
set strap_spacing 10
set wire_width 0.3
set metal_space 0.3

# metal4 over the vdd rail
set rail_strap_pitch 1.2

# rf ends: metal4 width and lane offset, and its space to the n-well
set rf_wire_width 1.0
set rf_lane 1.5
set rf_clearance 1.5

# rppd segments
set resistor_width 0.5
set resistor_pitch 1.4
set resistor_tier_gap 1.5
set resistors {
{%- for name, strip in resistors.items() %}
    {{ "%-6s" | format(name) }}{length {{ strip.length }} segments {{ strip.segments }}
    {%- if strip.width is defined %} width {{ strip.width }}{% endif %}}
{%- endfor %}
}

# cap_cmim units of capacitor_size, on the grid's row pitch
set capacitor_size 30
set capacitor_pitch 32.0
set capacitor_units {{ '{' }}{% for name, units in capacitors.items() %}{{ ' ' if not loop.first }}{{ name }} {{ units }}{% endfor %}{{ '}' }}

# block clearances
set block_gap 2.5
set strip_gap 1.5
