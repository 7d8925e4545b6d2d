# Ratioed mirror tiler

proc primitives::mirror_defaults {} {
    return {device nmos w 5.0 l 2.0 nf 2 ratio 4 body vss}
}

# Lay out a 1:ratio mirror in one row: the reference unit in the middle, the
# output units split to both sides, and a dummy unit at each end.
proc primitives::mirror_row {ratio} {
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "mirror: ratio must be a whole number of at least 1, got $ratio"
    }
    set left [expr {$ratio / 2}]
    return "D[string repeat O $left]R[string repeat O [expr {$ratio - $left}]]D"
}

# Draw a 1:ratio mirror from MOS units in the cell name. The reference unit
# is diode-connected on the track in, which also carries every gate; the
# output drains share the track out. Ports: in out s and the body.
proc primitives::mirror {name params} {
    set params [dict merge [mirror_defaults] $params]
    dict set params rows [list [mirror_row [dict get $params ratio]]]
    return [unit_rows $name $params {R {in in} O {in out}} {in out}]
}
