# Thick-oxide NMOS unit

proc primitives::hv_nmos_unit_defaults {} {
    return {w 5.0 l 1.0 nf 2}
}

# Draw the unit and return its cell name and geometry
proc primitives::hv_nmos_unit_draw {params} {
    set params [dict merge [hv_nmos_unit_defaults] $params]
    set name [cell_name hv_nmos_unit w [dict get $params w] l [dict get $params l] nf [dict get $params nf]]
    variable geometry
    draw_cell $name {
        set geometry($name) [mos_fingers $params {diffusion hvndiff contact hvndc}]
    }
    return [list $name $geometry($name)]
}
