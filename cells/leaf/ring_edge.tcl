# Guard-ring edge piece

proc primitives::ring_edge_defaults {} {
    return {flavour ptap length 2.0 width 0.40}
}

# Tap layers of each ring flavour
proc primitives::ring_layers {flavour} {
    switch $flavour {
        ptap { return {tap hvptap contact hvptapc well {}} }
        ntap { return {tap hvntap contact hvntapc well nwell} }
        default { error "ring: unknown flavour $flavour, use ptap or ntap" }
    }
}

# Draw a horizontal piece from x = 0 to length, tap from y = 0 to width
proc primitives::ring_edge_draw {params} {
    variable rule
    set params [dict merge [ring_edge_defaults] $params]
    dict with params {}
    set layers [ring_layers $flavour]
    set name [cell_name ring_edge_$flavour length $length width $width]
    draw_cell $name {
        rect [dict get $layers tap] 0 0 $length $width

        # Contact strip kept clear of the piece ends, so that abutting strips keep Cnt.b
        set inset [expr {$rule(Cnt.b) / 2.0 + 0.01}]
        set middle [expr {$width / 2.0}]
        set half [expr {$rule(Cnt.a) / 2.0}]
        rect [dict get $layers contact] $inset [expr {$middle - $half}] \
            [expr {$length - $inset}] [expr {$middle + $half}]
        rect m1 0 [expr {$middle - $half - $rule(M1.c1)}] $length [expr {$middle + $half + $rule(M1.c1)}]

        # Well to NW.e1 beyond the tap on both long sides
        if {[dict get $layers well] ne ""} {
            rect nwell 0 [expr {-$rule(NW.e1)}] $length [expr {$width + $rule(NW.e1)}]
        }
    }
    return $name
}
