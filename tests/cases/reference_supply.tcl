# Supply kind of the bias reference over the committed layout parameters, whatever their kind.
set reference supply
set reference_devices {}
foreach track {rx st_n ry_n vb_n vss_p st_p ry_p} {
    set index [lsearch -exact $channel_tracks $track]
    if {$index >= 0} {
        set channel_tracks [lreplace $channel_tracks $index [expr {$index + 1}]]
    }
}
if {[dict exists $resistors rrefv]} {
    dict unset resistors rrefv
}
