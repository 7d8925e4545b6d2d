# Antenna protection diode

proc primitives::protection_diode_defaults {} {
    return {kind dantenna w 0.48 l 0.48}
}

# Layers and terminals of each diode kind. The metal terminal is the diffusion,
# the body terminal the substrate or the n-well under it.
proc primitives::protection_diode_layers {kind} {
    switch $kind {
        dantenna { return {diffusion ndiode contact ndiodec well {} metal cathode body anode} }
        dpantenna { return {diffusion pdiode contact pdiodec well nwell metal anode body cathode} }
        default { error "protection diode: unknown kind $kind, use dantenna or dpantenna" }
    }
}

# Draw the diode and return its cell name and geometry. Origin is the lower
# left corner of the diffusion, w runs along x and l along y.
proc primitives::protection_diode_draw {params} {
    variable rule
    set params [dict merge [protection_diode_defaults] $params]
    dict with params {}
    set layers [protection_diode_layers $kind]

    # Check the sizes
    foreach key {w l} minimum [list $rule(${kind}_minW) $rule(${kind}_minL)] {
        set value [set $key]
        if {![string is double -strict $value] || $value < $minimum - 1e-9 || ![on_grid $value]} {
            error "protection diode $kind: $key = $value um must be on the 5 nm grid and at least the kit minimum of $minimum um"
        }
    }

    set name [cell_name $kind w $w l $l]
    variable geometry
    draw_cell $name {
        rect [dict get $layers diffusion] 0 0 $w $l

        # Contact region at Cnt.c inside the diffusion
        set x0 $rule(Cnt.c)
        set y0 $rule(Cnt.c)
        set x1 [expr {$w - $rule(Cnt.c)}]
        set y1 [expr {$l - $rule(Cnt.c)}]
        rect [dict get $layers contact] $x0 $y0 $x1 $y1

        # Metal beyond the contact region. Magic places the outer cuts on the
        # edge of the region, so metal flush with it would break M1.c1.
        set metal [list [expr {$x0 - $rule(M1.c1)}] [expr {$y0 - $rule(M1.c1)}] \
            [expr {$x1 + $rule(M1.c1)}] [expr {$y1 + $rule(M1.c1)}]]
        rect m1 {*}$metal

        # Well to NW.c around the p+ diffusion
        set outer [list 0 0 $w $l]
        if {[dict get $layers well] ne ""} {
            set outer [list [expr {-$rule(NW.c)}] [expr {-$rule(NW.c)}] \
                [expr {$w + $rule(NW.c)}] [expr {$l + $rule(NW.c)}]]
            rect [dict get $layers well] {*}$outer
        }

        set geometry($name) [dict create kind $kind w $w l $l \
            metal $metal outer $outer \
            metal_terminal [dict get $layers metal] body_terminal [dict get $layers body]]
    }
    return [list $name $geometry($name)]
}
