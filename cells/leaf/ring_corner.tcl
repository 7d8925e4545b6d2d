# Guard-ring corner piece

proc primitives::ring_corner_defaults {} {
    return {flavour ptap width 0.40}
}

# Draw a square of tap from 0 to width with one contact
proc primitives::ring_corner_draw {params} {
    variable rule
    set params [dict merge [ring_corner_defaults] $params]
    dict with params {}
    set layers [ring_layers $flavour]
    set name [cell_name ring_corner_$flavour width $width]
    draw_cell $name {
        rect [dict get $layers tap] 0 0 $width $width
        set middle [expr {$width / 2.0}]
        set half [expr {$rule(Cnt.a) / 2.0}]
        rect [dict get $layers contact] [expr {$middle - $half}] [expr {$middle - $half}] \
            [expr {$middle + $half}] [expr {$middle + $half}]

        # Metal over the whole square, so that it joins the edge strips
        rect m1 0 0 $width $width
        if {[dict get $layers well] ne ""} {
            rect nwell [expr {-$rule(NW.e1)}] [expr {-$rule(NW.e1)}] \
                [expr {$width + $rule(NW.e1)}] [expr {$width + $rule(NW.e1)}]
        }
    }
    return $name
}
