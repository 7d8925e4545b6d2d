# Finger row of a thick-oxide MOS unit

# The unit is a row of nf gates with one dummy gate at each end, all on one
# diffusion strip. Its outer diffusion, both dummies and every source share the
# net s, so nf must be even. Origin is the lower left corner of the diffusion.
#
#   E | dummy | S | g | D | g | S | dummy | E
#
# Returns a dictionary of the drawn geometry for the tilers: the unit width
# and pitch, the x centre of every drain and gate column, the top of the drain
# columns and gate pads, and the source bar.
proc primitives::mos_fingers {params layers} {
    variable rule
    set w  [dict get $params w]
    set l  [dict get $params l]
    set nf [dict get $params nf]
    set diffusion [dict get $layers diffusion]
    set contact   [dict get $layers contact]

    # Check the sizes
    if {$nf < 2 || $nf % 2} {
        error "mos unit: nf must be even and at least 2, got $nf"
    }
    if {$l < 0.5 || ![on_grid $l]} {
        error "mos unit: l = $l um must be on grid and at least 0.5 um, so that the gate pads clear the drain column"
    }
    set finger [snap [expr {double($w) / $nf}]]
    if {abs($finger * $nf - $w) > 1e-9 || $finger < 0.3} {
        error "mos unit: w = $w um does not split into $nf fingers of at least 0.3 um on grid"
    }

    # Column width: one contact with Cnt.f plus 10 nm to the gate on each side
    set column [expr {$rule(Cnt.a) + 2 * ($rule(Cnt.f) + 0.01)}]
    set metal [expr {$rule(Cnt.a) + 2 * $rule(M1.c1)}]
    set gates [expr {$nf + 2}]
    set width [expr {($nf + 3) * $column + $gates * $l}]

    # Diffusion strip
    rect $diffusion 0 0 $width $finger

    # Vertical levels of the heads
    set contact_bottom $rule(Cnt.c)
    set contact_top [expr {$finger - $rule(Cnt.c)}]
    set column_bottom [expr {$contact_bottom - $rule(M1.c1)}]
    set column_top [expr {$contact_top + $rule(M1.c1)}]
    set gate_contact_bottom [expr {$finger + $rule(Cnt.e)}]
    set gate_contact_top [expr {$gate_contact_bottom + $rule(Cnt.a)}]
    set dummy_contact_top [expr {-0.28}]
    set dummy_contact_bottom [expr {$dummy_contact_top - $rule(Cnt.a)}]
    set bar_bottom [expr {$dummy_contact_bottom - $rule(M1.c1)}]
    set bar_top [expr {$dummy_contact_top + $rule(M1.c1)}]

    # Columns and gates from left to right
    set drains {}
    set gate_centres {}
    set x 0.0
    for {set region 0} {$region < $nf + 3} {incr region} {
        set centre [expr {$x + $column / 2.0}]
        rect $contact [expr {$centre - $rule(Cnt.a) / 2.0}] $contact_bottom \
            [expr {$centre + $rule(Cnt.a) / 2.0}] $contact_top
        set left [expr {$centre - $metal / 2.0}]
        set right [expr {$centre + $metal / 2.0}]

        # Odd regions inside the fingers are drains, the rest join the source bar
        set inner [expr {$region - 1}]
        if {$inner >= 1 && $inner < $nf && $inner % 2 == 1} {
            rect m1 $left $column_bottom $right $column_top
            lappend drains $centre
        } else {
            rect m1 $left $bar_bottom $right $column_top
        }
        set x [expr {$x + $column}]
        if {$region == $nf + 2} {
            break
        }

        # Gate after this column
        set gate_left $x
        set gate_right [expr {$x + $l}]
        set gate_centre [expr {$x + $l / 2.0}]
        if {$region == 0 || $region == $nf + 1} {
            rect poly $gate_left [expr {$dummy_contact_bottom - $rule(Cnt.d)}] \
                $gate_right [expr {$finger + $rule(Gat.c)}]
            rect pc [expr {$gate_centre - $rule(Cnt.a) / 2.0}] $dummy_contact_bottom \
                [expr {$gate_centre + $rule(Cnt.a) / 2.0}] $dummy_contact_top
        } else {
            rect poly $gate_left [expr {-$rule(Gat.c)}] \
                $gate_right [expr {$gate_contact_top + $rule(Cnt.d)}]
            rect pc [expr {$gate_centre - $rule(Cnt.a) / 2.0}] $gate_contact_bottom \
                [expr {$gate_centre + $rule(Cnt.a) / 2.0}] $gate_contact_top
            rect m1 [expr {$gate_centre - $metal / 2.0}] [expr {$gate_contact_bottom - $rule(M1.c1)}] \
                [expr {$gate_centre + $metal / 2.0}] [expr {$gate_contact_top + $rule(M1.c1)}]
            lappend gate_centres $gate_centre
        }
        set x [expr {$x + $l}]
    }

    # Source bar under the row
    rect m1 0 $bar_bottom $width $bar_top

    return [dict create width $width pitch [expr {$width - $column}] \
        column $column metal $metal finger $finger \
        drains $drains gates $gate_centres \
        drain_top $column_top gate_top [expr {$gate_contact_top + $rule(M1.c1)}] \
        bar_bottom $bar_bottom bar_top $bar_top \
        bottom [expr {$dummy_contact_bottom - $rule(Cnt.d)}]]
}
