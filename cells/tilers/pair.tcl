# Matched pair tiler

proc primitives::pair_defaults {} {
    return {device nmos w 5.0 l 1.0 nf 2 rows {ABBA BAAB} body vss}
}

# Draw a matched pair from MOS units in the cell name. Each string in rows is
# one row of units, left to right, lettered by device; the second row is
# mirrored so that both rows share one source bar. {ABBA BAAB} gives a
# common-centroid pair, {ABAB} an interdigitated one. Every device gets a gate
# and a drain track beside each row (above the first, below the mirrored
# second), and every riser crosses all four tracks, so that both devices see
# the same wiring. Ports: da db ga gb s and the body.
proc primitives::pair {name params} {
    variable rule
    set params [dict merge [pair_defaults] $params]
    dict with params {}

    # Check the floorplan
    if {[llength $rows] < 1 || [llength $rows] > 2} {
        error "pair $name: rows must hold one or two rows, got {$rows}"
    }
    set count [string length [lindex $rows 0]]
    foreach row $rows {
        if {[string length $row] != $count || ![regexp {^[AB]+$} $row]} {
            error "pair $name: row $row must have $count units lettered A or B"
        }
    }
    set letters [join $rows ""]
    if {[regexp -all A $letters] != [regexp -all B $letters]} {
        error "pair $name: rows {$rows} give the two devices unequal unit counts"
    }

    # Draw the unit
    switch $device {
        nmos { lassign [hv_nmos_unit_draw [list w $w l $l nf $nf]] unit shape; set flavour ptap }
        pmos { lassign [hv_pmos_unit_draw [list w $w l $l nf $nf]] unit shape; set flavour ntap }
        default { error "pair $name: device must be nmos or pmos, got $device" }
    }
    dict with shape {}
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "pair $name: the cell is drawn already"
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

    # Track levels above the first row, in the order ga gb da db
    set nets {ga gb da db}
    set track_width 0.30
    set track_pitch 0.60
    set first_track [expr {$gate_top + 0.40}]
    set tracks {}
    for {set k 0} {$k < 4} {incr k} {
        lappend tracks [expr {$first_track + $k * $track_pitch}]
    }
    set riser_top [expr {[lindex $tracks end] + $track_width / 2.0}]

    # Metal3 strap columns of two rows, a left and a right one for each track
    set straps {}
    for {set k 0} {$k < 4} {incr k} {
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

    # Route each row to its tracks
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set sense [expr {$r == 0 ? 1 : -1}]
        set offset [expr {$r == 0 ? 0 : 2 * $bar_centre}]
        set row [lindex $rows $r]

        # Draw the tracks
        foreach level $tracks {
            set y [expr {$offset + $sense * $level}]
            rect m2 $track_left [expr {$y - $track_width / 2.0}] $track_right [expr {$y + $track_width / 2.0}]
        }

        # Draw the risers to the outermost track and drop a via on their own
        for {set i 0} {$i < $count} {incr i} {
            set letter [string tolower [string index $row $i]]
            set x0 [expr {$i * $pitch}]
            foreach kind {d g} centres [list $drains $gates] start [list $drain_top $gate_top] {
                set level [lindex $tracks [lsearch -exact $nets $kind$letter]]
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
        for {set k 0} {$k < 4} {incr k} {
            foreach x [lindex $straps $k] {
                rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $riser_top
                via via2 $x [lindex $tracks $k]
                via via2 $x [expr {2 * $bar_centre - [lindex $tracks $k]}]
            }
        }
    }

    # Ring around everything drawn so far
    set low_edge [expr {[llength $rows] == 2 ? 2 * $bar_centre - $riser_top : $bottom}]
    set inner [list [snap $track_left] [snap $low_edge] [snap $track_right] [snap $riser_top]]
    set outer [guard_ring ring $flavour $inner 0.50]

    # Label the ports
    foreach net {da db ga gb} {
        set k [lsearch -exact $nets $net]
        set y [lindex $tracks $k]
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
