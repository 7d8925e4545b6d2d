# Matched resistor array tiler

proc primitives::res_array_defaults {} {
    return {w 2.0 l 10.0 gap 1.0 body vss}
}

# Interleave the units of the resistors named by letters, units each, in one
# row: the letters in order, then reversed, and so on, with a dummy unit D at
# each end. An even count of units gives every resistor its centroid at the
# middle of the row.
proc primitives::res_array_row {letters units} {
    if {![string is integer -strict $units] || $units < 2 || $units % 2 != 0} {
        error "res_array: units must be an even whole number of at least 2, got $units"
    }
    if {[llength $letters] < 2 || [llength [lsort -unique $letters]] != [llength $letters]} {
        error "res_array: letters must name two or more different resistors, got {$letters}"
    }
    foreach letter $letters {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            error "res_array: resistor $letter must be one capital letter other than D"
        }
    }
    set row D
    for {set i 0} {$i < $units} {incr i} {
        append row [join [expr {$i % 2 == 0 ? $letters : [lreverse $letters]}] ""]
    }
    return ${row}D
}

# Plan the series links of the row. series gives each resistor its units in
# series order, as indices into the row. Links alternate between the top heads
# and the bottom heads, starting at the top, so that both ends of a resistor
# come out at the bottom. Each side's links get Metal2 track levels from the
# heads outwards, the lowest free level first. The resistors must get equal
# link spans and equal level sums on each side, so that every resistor carries
# the same wiring. Returns a dictionary of the links, the ends and the number
# of levels on each side.
proc primitives::res_array_plan {row series} {
    # Check the row
    if {![regexp {^D[A-CE-Z]+D$} $row]} {
        error "res_array: row $row must be capital letters with a dummy unit D at each end and nowhere else"
    }
    set letters [lsort -unique [split [string range $row 1 end-1] ""]]
    if {[llength $letters] < 2} {
        error "res_array: row $row must hold two or more resistors"
    }
    if {[lsort [dict keys $series]] ne $letters} {
        error "res_array: series names {[lsort [dict keys $series]]} but row $row holds {$letters}"
    }

    # Check that each resistor's series holds each of its units once
    set links {}
    set ends {}
    dict for {letter units} $series {
        set expected {}
        for {set i 0} {$i < [string length $row]} {incr i} {
            if {[string index $row $i] eq $letter} {
                lappend expected $i
            }
        }
        if {[lsort -integer $units] ne $expected} {
            error "res_array: series of $letter is {$units}, but row $row has $letter at {$expected}"
        }
        if {[llength $units] % 2 != 0} {
            error "res_array: $letter has [llength $units] units; an even count brings both ends out at the bottom"
        }
        dict set ends $letter [list [lindex $units 0] [lindex $units end]]
        for {set k 0} {$k + 1 < [llength $units]} {incr k} {
            set from [lindex $units $k]
            set to [lindex $units [expr {$k + 1}]]
            lappend links [dict create letter $letter side [expr {$k % 2 == 0 ? "top" : "bottom"}] \
                left [expr {min($from, $to)}] right [expr {max($from, $to)}]]
        }
    }

    # Give each link the lowest level on its side that is free over its span
    set keyed {}
    foreach link $links {
        lappend keyed [list [dict get $link left] [dict get $link right] $link]
    }
    set placed {}
    set levels {top 0 bottom 0}
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $keyed]] {
        set link [lindex $entry 2]
        set side [dict get $link side]
        set level 0
        while 1 {
            set free 1
            foreach other $placed {
                if {[dict get $other side] eq $side && [dict get $other level] == $level
                        && [dict get $other left] <= [dict get $link right]
                        && [dict get $link left] <= [dict get $other right]} {
                    set free 0
                    break
                }
            }
            if {$free} break
            incr level
        }
        dict set link level $level
        dict set link span [expr {[dict get $link right] - [dict get $link left]}]
        lappend placed $link
        dict set levels $side [expr {max([dict get $levels $side], $level + 1)}]
    }

    # Check that every resistor carries the same wiring
    set wiring {}
    foreach letter $letters {
        foreach side {top bottom} {
            set spans {}
            set sum 0
            foreach link $placed {
                if {[dict get $link letter] eq $letter && [dict get $link side] eq $side} {
                    lappend spans [dict get $link span]
                    incr sum [dict get $link level]
                }
            }
            dict set wiring $letter $side "spans {[lsort -integer $spans]} level sum $sum"
        }
    }
    set first [lindex $letters 0]
    foreach letter [lrange $letters 1 end] {
        foreach side {top bottom} {
            if {[dict get $wiring $letter $side] ne [dict get $wiring $first $side]} {
                error "res_array: on the $side side $first has [dict get $wiring $first $side] but $letter has [dict get $wiring $letter $side], so the resistors would carry unequal wiring"
            }
        }
    }
    return [dict create links $placed ends $ends levels $levels]
}

# Draw the resistor array in the cell name: rppd units in one row, joined in
# series as the plan gives, with a Metal1 riser from every head across all
# tracks of its side, and a p+ guard ring. The dummy units' heads are tied to
# the ring. Ports: the two ends of each resistor, named by its letter in lower
# case with 1 for the first unit of its series and 2 for the last, and the
# body. Returns the cell name.
proc primitives::res_array {name params} {
    variable rule
    set params [dict merge [res_array_defaults] $params]
    dict with params {}
    set plan [res_array_plan $row $series]

    # Check the spacing of the units
    set least [expr {2 * $rule(Sal.c) + $rule(Sal.b)}]
    if {![string is double -strict $gap] || $gap < $least - 1e-9 || ![on_grid $gap]} {
        error "res_array $name: gap = $gap um must be on the 5 nm grid and at least [format %g $least] um, so that the salicide blocks of neighbouring units keep Sal.b"
    }

    # Draw the unit
    lassign [rppd_unit_draw [list w $w l $l]] unit shape
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "res_array $name: the cell is drawn already"
    }
    load $name -silent

    # Place the row
    set pitch [expr {$w + $gap}]
    set count [string length $row]
    for {set i 0} {$i < $count} {incr i} {
        place $unit unit_$i [expr {$i * $pitch}] 0
    }

    # Track levels and riser ends on both sides
    set track_width 0.30
    set track_pitch 0.60
    set first_track 1.00
    set riser_width 0.50
    set beyond 0.65
    foreach side {top bottom} sense {1 -1} edge [list $l 0] {
        set levels($side) {}
        for {set k 0} {$k < [dict get $plan levels $side]} {incr k} {
            lappend levels($side) [expr {$edge + $sense * ($first_track + $k * $track_pitch)}]
        }
        set last [expr {max([dict get $plan levels $side] - 1, 0)}]
        set riser_end($side) [expr {$edge + $sense * ($first_track + $last * $track_pitch + $beyond)}]
    }

    # Draw a riser from every head of the resistors across all tracks of its side
    lassign [dict get $shape bottom_head] hx0 hy0 hx1 hy1
    lassign [dict get $shape top_head] tx0 ty0 tx1 ty1
    for {set i 0} {$i < $count} {incr i} {
        if {[string index $row $i] eq "D"} continue
        set x [expr {$i * $pitch + $w / 2.0}]
        rect m1 [expr {$x - $riser_width / 2.0}] $riser_end(bottom) [expr {$x + $riser_width / 2.0}] $hy1
        rect m1 [expr {$x - $riser_width / 2.0}] $ty0 [expr {$x + $riser_width / 2.0}] $riser_end(top)
    }

    # Draw each link as a Metal2 track with a via at both ends
    foreach link [dict get $plan links] {
        set y [lindex $levels([dict get $link side]) [dict get $link level]]
        set x0 [expr {[dict get $link left] * $pitch + $w / 2.0}]
        set x1 [expr {[dict get $link right] * $pitch + $w / 2.0}]
        rect m2 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
        via via1 $x0 $y
        via via1 $x1 $y
    }

    # Ring around everything drawn so far
    set inner [list 0 [snap $riser_end(bottom)] [snap [expr {($count - 1) * $pitch + $w}]] [snap $riser_end(top)]]
    set outer [guard_ring ring ptap $inner 1.00]
    lassign $outer rx0 ry0 rx1 ry1

    # Tie both heads of each dummy unit to the ring
    set right [expr {($count - 1) * $pitch}]
    foreach head [list [list $hy0 $hy1] [list $ty0 $ty1]] {
        lassign $head y0 y1
        rect m1 $rx0 $y0 $hx1 $y1
        rect m1 [expr {$right + $hx0}] $y0 $rx1 $y1
    }

    # Label the ports
    dict for {letter units} [dict get $plan ends] {
        foreach unit $units suffix {1 2} {
            set x [expr {$unit * $pitch + $w / 2.0}]
            pin [string tolower $letter]$suffix m1 [expr {$x - $riser_width / 2.0}] $riser_end(bottom) \
                [expr {$x + $riser_width / 2.0}] [expr {$riser_end(bottom) + 0.40}]
        }
    }
    pin $body m1 $rx0 $ry0 [expr {$rx0 + 0.40}] [expr {$ry0 + 0.40}]
    return $name
}
