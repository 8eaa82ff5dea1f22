# Threshold kind of the bias reference over the committed layout parameters, whatever their kind,
# with example sizes.
set reference threshold
set reference_devices {
    mb2 {w 3.94 l 0.25 nf 2}
    mr1 {w 2.0 l 1.0 nf 1}
    mr2 {w 4.0 l 0.5 nf 1}
    ms1 {w 1.0 l 0.13 nf 1}
    ms2 {w 2.0 l 1.0 nf 1}
    ms3 {w 0.3 l 10.0 nf 1}
}
if {[lsearch -exact $channel_tracks rx] < 0} {
    set channel_tracks [linsert $channel_tracks [expr {[lsearch -exact $channel_tracks in] + 2}] \
        rx 0.4 st_n 0.4 ry_n 0.4 vb_n 0.4 vss_p 0.4 st_p 0.4 ry_p 0.4]
}
if {[dict exists $resistors rrefv]} {
    dict unset resistors rrefv
}
