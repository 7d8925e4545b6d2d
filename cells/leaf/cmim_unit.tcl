# MIM capacitor unit

proc primitives::cmim_unit_defaults {} {
    return {w 8.2 l 8.2}
}

# Draw one cap_cmim of w by l um and return its cell name and geometry. The
# top plate (MIM) connects through its contact to a TopMetal1 pad, the bottom
# plate is the Metal5 under it. Origin is the lower left corner of the plate,
# w runs along x and l along y.
proc primitives::cmim_unit_draw {params} {
    variable rule
    set params [dict merge [cmim_unit_defaults] $params]
    dict with params {}

    # Check the sizes against the kit's cap_cmim
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value] || ![on_grid $value]} {
            error "cmim unit: $key = $value um must be a number on the 5 nm grid"
        }
        if {$value < $rule(MIM.a) - 1e-9} {
            error "cmim unit: $key = $value um is under the kit minimum of $rule(MIM.a) um (MIM.a)"
        }
    }
    set area [expr {$w * $l}]
    if {$area < $rule(MIM.f) - 1e-9} {
        error "cmim unit: w * l = [format %.4f $area] um^2 is under the kit minimum of $rule(MIM.f) um^2 (MIM.f)"
    }
    if {$area > $rule(MIM.g) + 1e-9} {
        error "cmim unit: w * l = [format %.4f $area] um^2 is over the kit maximum of $rule(MIM.g) um^2 (MIM.g)"
    }

    # Let the contact fill the plate, so that TopMetal1 leaves it only at the
    # plate edge: Magic's MIM.e check takes TopMetal1 over plate outside the
    # contact for unrelated metal. Magic writes the Vmim cuts MIM.d inside the
    # contact, so they keep MIM.d from the plate edge.
    set contact [list 0 0 $w $l]

    # Widen the pad beyond the plate to TM1.a where the plate is narrower
    set pad $contact
    foreach axis {0 1} size [list $w $l] {
        if {$size < $rule(TM1.a) - 1e-9} {
            set low [snap [expr {($size - $rule(TM1.a)) / 2.0}]]
            lset pad $axis $low
            lset pad [expr {$axis + 2}] [snap [expr {$low + $rule(TM1.a)}]]
        }
    }
    set bottom [list [expr {-$rule(MIM.c)}] [expr {-$rule(MIM.c)}] \
        [snap [expr {$w + $rule(MIM.c)}]] [snap [expr {$l + $rule(MIM.c)}]]]

    set name [cell_name cmim_unit w $w l $l]
    variable geometry
    draw_cell $name {
        # Draw the bottom plate, the top plate, its contact and the pad
        rect m5 {*}$bottom
        rect mimcap 0 0 $w $l
        rect mimcc {*}$contact
        rect m6 {*}$pad

        set geometry($name) [dict create w $w l $l \
            plate [list 0 0 $w $l] contact $contact pad $pad bottom $bottom]
    }
    return [list $name $geometry($name)]
}
