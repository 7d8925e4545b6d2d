# Guard ring tiler

# Draw a closed ring of edge and corner pieces in the edit cell around the box
# x0 y0 x1 y1, at least clearance from it. The opening is rounded up to whole
# edge pieces and centred on the box. Returns the outer box of the tap.
proc primitives::guard_ring {prefix flavour box clearance {piece 2.0} {width 0.40}} {
    lassign $box x0 y0 x1 y1

    # Refuse boxes that the pieces cannot tile
    foreach value [list $x0 $y0 $x1 $y1 $clearance] {
        if {![string is double -strict $value] || ![on_grid $value]} {
            error "guard_ring $prefix: box {$box} with clearance $clearance is not on the 5 nm grid, so the pieces cannot tile it"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0 || $clearance < 0} {
        error "guard_ring $prefix: box {$box} with clearance $clearance is empty, so the pieces cannot tile it"
    }

    # Count the pieces along each side
    set across [expr {int(ceil(($x1 - $x0 + 2 * $clearance) / $piece - 1e-9))}]
    set along [expr {int(ceil(($y1 - $y0 + 2 * $clearance) / $piece - 1e-9))}]
    set inner_width [expr {$across * $piece}]
    set inner_height [expr {$along * $piece}]
    set left [snap [expr {($x0 + $x1 - $inner_width) / 2.0}]]
    set bottom [snap [expr {($y0 + $y1 - $inner_height) / 2.0}]]
    set right [expr {$left + $inner_width}]
    set top [expr {$bottom + $inner_height}]

    set edge [ring_edge_draw [list flavour $flavour length $piece width $width]]
    set corner [ring_corner_draw [list flavour $flavour width $width]]

    # Place the corners
    place $corner ${prefix}_corner_ll [expr {$left - $width}] [expr {$bottom - $width}]
    place $corner ${prefix}_corner_lr $right [expr {$bottom - $width}]
    place $corner ${prefix}_corner_ul [expr {$left - $width}] $top
    place $corner ${prefix}_corner_ur $right $top

    # Place the bottom and top edges
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$left + $i * $piece}]
        place $edge ${prefix}_bottom_$i $x [expr {$bottom - $width}]
        place $edge ${prefix}_top_$i $x $top
    }

    # Place the side edges, turned so that the piece runs upwards
    for {set i 0} {$i < $along} {incr i} {
        set y [expr {$bottom + $i * $piece}]
        place $edge ${prefix}_left_$i $left $y 270
        place $edge ${prefix}_right_$i [expr {$right + $width}] $y 270
    }

    # Fill the well inside an n+ ring
    if {[dict get [ring_layers $flavour] well] ne ""} {
        rect nwell $left $bottom $right $top
    }
    return [list [expr {$left - $width}] [expr {$bottom - $width}] \
        [expr {$right + $width}] [expr {$top + $width}]]
}
