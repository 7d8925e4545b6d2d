# Thick-oxide PMOS unit

proc primitives::hv_pmos_unit_defaults {} {
    return {w 5.0 l 1.0 nf 2}
}

# Draw the unit in its own n-well and return its cell name and geometry
proc primitives::hv_pmos_unit_draw {params} {
    variable rule
    set params [dict merge [hv_pmos_unit_defaults] $params]
    set name [cell_name hv_pmos_unit w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
    variable geometry
    draw_cell $name {
        set shape [mos_fingers $params {diffusion hvpdiff contact hvpdc}]

        # Well around the diffusion and the heads
        set margin $rule(NW.c1)
        rect nwell [expr {-$margin}] [expr {-$margin}] \
            [expr {[dict get $shape width] + $margin}] [expr {[dict get $shape finger] + $margin}]
        set geometry($name) $shape
    }
    return [list $name $geometry($name)]
}
