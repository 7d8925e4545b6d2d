# Input protection diode test pair

# Draw a dantenna from ant to vss and a dpantenna from ant to vdd, each in its
# own guard ring: the dantenna in a p+ ring that is its anode, the dpantenna
# in an n+ ring in the n-well that is its cathode. The size applies to both
# diodes and defaults to the kit minimum. Ports: ant vdd vss.
proc primitives::protection_diodes {{size {}}} {
    variable rule
    set name protection_diodes
    set size [dict merge [list w $rule(dantenna_minW) l $rule(dantenna_minL)] $size]
    dict with size {}

    # Draw the diodes
    lassign [protection_diode_draw [list kind dantenna w $w l $l]] to_vss shape
    lassign [protection_diode_draw [list kind dpantenna w $w l $l]] to_vdd
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "protection_diodes: the cell $name is drawn already"
    }
    load $name -silent

    # Keep the thick-oxide marker that Magic grows around each ring off the diode
    set clearance [expr {$rule(TGO.a) + $rule(TGO.b)}]

    # Place the dantenna in its ring
    place $to_vss diode_vss 0 0
    set vss_ring [guard_ring ring_vss ptap [list 0 0 $w $l] $clearance]

    # Place the dpantenna so that the well of its ring keeps NW.f1 from the p+ ring
    lassign $vss_ring rx0 ry0 rx1 ry1
    set offset [snap [expr {$rx1 - $rx0 + $rule(NW.e1) + $rule(NW.f1)}]]
    place $to_vdd diode_vdd $offset 0
    set vdd_ring [guard_ring ring_vdd ntap [list $offset 0 [expr {$offset + $w}] $l] $clearance]

    # Join the metal of both diodes, which share one size, on Metal2 over the rings
    lassign [dict get $shape metal] mx0 my0 mx1 my1
    set x [snap [expr {($mx0 + $mx1) / 2.0}]]
    set y [snap [expr {($my0 + $my1) / 2.0}]]
    via via1 $x $y
    via via1 [expr {$offset + $x}] $y
    set track_width 0.30
    set half [expr {$track_width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$offset + $x + $half}] [expr {$y + $half}]

    # Label the ports
    set middle [snap [expr {($rx1 + [lindex $vdd_ring 0]) / 2.0}]]
    pin ant m2 [expr {$middle - $half}] [expr {$y - $half}] [expr {$middle + $half}] [expr {$y + $half}]
    lassign $vdd_ring hx0 hy0
    pin vdd m1 $hx0 $hy0 [expr {$hx0 + 0.40}] [expr {$hy0 + 0.40}]
    pin vss m1 $rx0 $ry0 [expr {$rx0 + 0.40}] [expr {$ry0 + 0.40}]
    return $name
}
