# Rows of matched MOS units

# Draw one or two rows of MOS units in the cell name, wire them to Metal2
# tracks and ring them. Each string in rows is one row, left to right, one
# letter a unit; the second row is mirrored so that both rows share one source
# bar. The dictionary wiring gives each letter its gate and drain net, and
# tracks lists those nets in track order from the row outwards. The letter D
# is a dummy unit whose gates and drains are tied to the source bar. Every
# riser crosses all tracks, so that every unit sees the same wiring. Ports: the
# track nets, s and the body. Returns the cell name.
proc primitives::unit_rows {name params wiring tracks} {
    variable rule
    dict with params {}

    # Check the floorplan
    if {[llength $rows] < 1 || [llength $rows] > 2} {
        error "$name: rows must hold one or two rows, got {$rows}"
    }
    set count [string length [lindex $rows 0]]
    set letters [concat D [dict keys $wiring]]
    foreach row $rows {
        if {[string length $row] != $count} {
            error "$name: row $row must have $count units"
        }
        foreach letter [split $row ""] {
            if {$letter ni $letters} {
                error "$name: row $row has unit $letter, which is neither D nor one of {[dict keys $wiring]}"
            }
        }
    }
    dict for {letter nets} $wiring {
        foreach net $nets {
            if {$net ni $tracks} {
                error "$name: net $net of unit $letter has no track in {$tracks}"
            }
        }
    }

    # Draw the unit
    switch $device {
        nmos { lassign [hv_nmos_unit_draw [list w $w l $l nf $nf]] unit shape; set flavour ptap }
        pmos { lassign [hv_pmos_unit_draw [list w $w l $l nf $nf]] unit shape; set flavour ntap }
        default { error "$name: device must be nmos or pmos, got $device" }
    }
    dict with shape {}
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "$name: the cell is drawn already"
    }
    load $name -silent

    # Place the rows, the second one mirrored about the source bar
    set bar_centre [expr {($bar_bottom + $bar_top) / 2.0}]
    set row_width [expr {($count - 1) * $pitch + $width}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$i * $pitch}]
            if {$r == 0} {
                place $unit unit_${r}_$i $x 0
            } else {
                place $unit unit_${r}_$i $x [expr {2 * $bar_centre}] v
            }
        }
    }

    # Track levels above the first row
    set track_count [llength $tracks]
    set track_width 0.30
    set track_pitch 0.60
    set first_track [expr {$gate_top + 0.40}]
    set levels {}
    for {set k 0} {$k < $track_count} {incr k} {
        lappend levels [expr {$first_track + $k * $track_pitch}]
    }
    set riser_top [expr {[lindex $levels end] + $track_width / 2.0}]

    # Metal3 strap columns of two rows, a left and a right one for each track
    set straps {}
    for {set k 0} {$k < $track_count} {incr k} {
        lappend straps [list [expr {-0.60 - $k * $track_pitch}] [expr {$row_width + 0.60 + $k * $track_pitch}]]
    }

    # Track ends, with room for the straps of two rows
    if {[llength $rows] == 2} {
        set track_left [expr {[lindex $straps end 0] - 0.25}]
        set track_right [expr {[lindex $straps end 1] + 0.25}]
    } else {
        set track_left 0.0
        set track_right $row_width
    }

    # Column centres of a unit, sources and drains alike
    set columns {}
    for {set k 0} {$k < $nf + 3} {incr k} {
        lappend columns [expr {$column / 2.0 + $k * ($column + $l)}]
    }

    # Route each row
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set sense [expr {$r == 0 ? 1 : -1}]
        set offset [expr {$r == 0 ? 0 : 2 * $bar_centre}]
        set row [lindex $rows $r]

        # Draw the tracks
        foreach level $levels {
            set y [expr {$offset + $sense * $level}]
            rect m2 $track_left [expr {$y - $track_width / 2.0}] $track_right [expr {$y + $track_width / 2.0}]
        }

        for {set i 0} {$i < $count} {incr i} {
            set letter [string index $row $i]
            set x0 [expr {$i * $pitch}]

            # Tie a dummy unit's gate pads and every column to the source bar
            if {$letter eq "D"} {
                set ends [lsort -real [list [expr {$offset + $sense * ($gate_top - $metal)}] \
                    [expr {$offset + $sense * $gate_top}]]]
                rect m1 [expr {$x0 + [lindex $columns 0] - $metal / 2.0}] [lindex $ends 0] \
                    [expr {$x0 + [lindex $columns end] + $metal / 2.0}] [lindex $ends 1]
                foreach centre $columns {
                    set x [expr {$x0 + $centre}]
                    set ends [lsort -real [list [expr {$offset + $sense * $bar_bottom}] \
                        [expr {$offset + $sense * $gate_top}]]]
                    rect m1 [expr {$x - $metal / 2.0}] [lindex $ends 0] [expr {$x + $metal / 2.0}] [lindex $ends 1]
                }
                continue
            }

            # Draw the risers to the outermost track and drop a via on their own
            lassign [dict get $wiring $letter] gate_net drain_net
            foreach net [list $drain_net $gate_net] centres [list $drains $gates] start [list $drain_top $gate_top] {
                set level [lindex $levels [lsearch -exact $tracks $net]]
                foreach centre $centres {
                    set x [expr {$x0 + $centre}]
                    set ends [lsort -real [list [expr {$offset + $sense * ($start - 0.05)}] \
                        [expr {$offset + $sense * $riser_top}]]]
                    rect m1 [expr {$x - $metal / 2.0}] [lindex $ends 0] [expr {$x + $metal / 2.0}] [lindex $ends 1]
                    via via1 $x [expr {$offset + $sense * $level}]
                }
            }
        }
    }

    # Join the tracks of both rows with Metal3 straps at both ends
    if {[llength $rows] == 2} {
        set low [expr {2 * $bar_centre - $riser_top}]
        for {set k 0} {$k < $track_count} {incr k} {
            foreach x [lindex $straps $k] {
                rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $riser_top
                via via2 $x [lindex $levels $k]
                via via2 $x [expr {2 * $bar_centre - [lindex $levels $k]}]
            }
        }
    }

    # Ring around everything drawn so far
    set low_edge [expr {[llength $rows] == 2 ? 2 * $bar_centre - $riser_top : $bottom}]
    set inner [list [snap $track_left] [snap $low_edge] [snap $track_right] [snap $riser_top]]
    set outer [guard_ring ring $flavour $inner 0.50]

    # Label the ports
    for {set k 0} {$k < $track_count} {incr k} {
        set net [lindex $tracks $k]
        set y [lindex $levels $k]
        if {[llength $rows] == 2} {
            set x [lindex $straps $k 0]
            pin $net m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } else {
            pin $net m2 $track_left [expr {$y - 0.15}] [expr {$track_left + 0.30}] [expr {$y + 0.15}]
        }
    }
    pin s m1 0 $bar_bottom 0.26 $bar_top
    lassign $outer rx0 ry0 rx1 ry1
    pin $body m1 $rx0 $ry0 [expr {$rx0 + 0.40}] [expr {$ry0 + 0.40}]
    return $name
}
