# Unsalicided p+ poly resistor unit

proc primitives::rppd_unit_defaults {} {
    return {w 2.0 l 10.0}
}

# Draw a straight rppd body of width w along x and length l along y, with a
# contact head at each end, and return its cell name and geometry. Origin is
# the lower left corner of the body.
proc primitives::rppd_unit_draw {params} {
    variable rule
    set params [dict merge [rppd_unit_defaults] $params]
    dict with params {}

    # Check the sizes
    foreach key {w l} minimum [list $rule(Rppd.a) $rule(Rppd.e)] {
        set value [set $key]
        if {![string is double -strict $value] || $value < $minimum - 1e-9 || ![on_grid $value]} {
            error "rppd unit: $key = $value um must be on the 5 nm grid and at least the kit minimum of $minimum um"
        }
    }

    set name [cell_name rppd_unit w $w l $l]
    variable geometry
    draw_cell $name {
        rect pres 0 0 $w $l

        # Put the contacts exactly Rppd.c from the body, where the salicide
        # block ends, because the rule is a minimum and a maximum at once.
        set near $rule(Rppd.c)
        set far [expr {$near + $rule(Cnt.a)}]
        set reach [expr {$far + $rule(Cnt.d)}]
        set inset $rule(Cnt.d)
        set heads {}
        foreach {edge sense} [list 0 -1 $l 1] {
            set poly [lsort -real [list $edge [expr {$edge + $sense * $reach}]]]
            rect poly 0 [lindex $poly 0] $w [lindex $poly 1]
            set cut [lsort -real [list [expr {$edge + $sense * $near}] [expr {$edge + $sense * $far}]]]
            rect pc $inset [lindex $cut 0] [expr {$w - $inset}] [lindex $cut 1]

            # Metal beyond the strip by M1.c1, because Magic puts the outer cuts on its edge
            set metal [list [expr {$inset - $rule(M1.c1)}] [expr {[lindex $cut 0] - $rule(M1.c1)}] \
                [expr {$w - $inset + $rule(M1.c1)}] [expr {[lindex $cut 1] + $rule(M1.c1)}]]
            rect m1 {*}$metal
            lappend heads $metal
        }

        set geometry($name) [dict create w $w l $l \
            bottom_head [lindex $heads 0] top_head [lindex $heads 1] \
            outer [list 0 [expr {-$reach}] $w [expr {$l + $reach}]]]
    }
    return [list $name $geometry($name)]
}
