# Test cells of the primitive library, at the ends and the middle of each range

proc primitive_cells {} {
    set cells {}
    foreach type {n p} {
        lassign [elan::size_range $type w] w_min w_max
        lassign [elan::size_range $type l] l_min l_max
        lappend cells \
            tc_mirror_${type}_min mirror [list type $type w $w_min l $l_min ratio 1:1 dummies 0] \
            tc_mirror_${type}_mid mirror [list type $type w 2.0 l 1.0 ratio 1:4 dummies 1] \
            tc_mirror_${type}_max mirror [list type $type w $w_max l $l_max ratio 1:8 dummies 2] \
            tc_mirror_${type}_down mirror [list type $type w 1.0 l 0.5 ratio 8:1 dummies 1] \
            tc_diode_${type}_min diode [list type $type w $w_min l $l_min fingers 1] \
            tc_diode_${type}_mid diode [list type $type w 2.0 l 1.0 fingers 8] \
            tc_diode_${type}_max diode [list type $type w $w_max l $l_max fingers 16]
    }
    # each ring holds the smallest diode that its kind can tie, and the
    # largest ring keeps it within the kits' latch-up distance of a tap
    foreach kind {substrate well} {
        lappend cells \
            tc_ring_${kind}_min guard_ring [list kind $kind box {0 0 2.5 2.5}] \
            tc_ring_${kind}_mid guard_ring [list kind $kind box {0 0 14 8}] \
            tc_ring_${kind}_max guard_ring [list kind $kind box {0 0 25 25}]
    }
    return $cells
}
