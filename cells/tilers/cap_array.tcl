# Capacitor array tiler

proc primitives::cap_array_defaults {} {
    return {w 8.2 l 8.2 rows {ABBA BAAB ABBA BAAB}}
}

# Check a core floorplan of two capacitors A and B, rows listed from the
# bottom. Both must share one centroid, and a half turn of the core must turn
# every A unit into a B unit, so that the wiring of one capacitor is the
# wiring of the other turned. Returns the column and row counts.
proc primitives::cap_array_core {name rows} {
    set count [string length [lindex $rows 0]]
    if {[llength $rows] < 1 || $count < 1} {
        error "cap_array $name: rows {$rows} hold no units"
    }
    foreach row $rows {
        if {[string length $row] != $count} {
            error "cap_array $name: row $row must have $count units"
        }
        if {![regexp {^[AB]+$} $row]} {
            error "cap_array $name: row $row may hold only the units A and B"
        }
    }
    set height [llength $rows]

    # Compare the centroids, as sums of unit positions
    foreach letter {A B} {
        set units($letter) 0
        set sum_x($letter) 0
        set sum_y($letter) 0
    }
    for {set j 0} {$j < $height} {incr j} {
        for {set i 0} {$i < $count} {incr i} {
            set letter [string index [lindex $rows $j] $i]
            incr units($letter)
            incr sum_x($letter) $i
            incr sum_y($letter) $j
        }
    }
    if {$units(A) != $units(B) || $sum_x(A) != $sum_x(B) || $sum_y(A) != $sum_y(B)} {
        error "cap_array $name: rows {$rows} do not give A and B the same unit count and centroid"
    }

    # Turn the core by half a turn
    for {set j 0} {$j < $height} {incr j} {
        for {set i 0} {$i < $count} {incr i} {
            set letter [string index [lindex $rows $j] $i]
            set turned [string index [lindex $rows [expr {$height - 1 - $j}]] [expr {$count - 1 - $i}]]
            if {$letter eq $turned} {
                error "cap_array $name: rows {$rows} do not turn A into B by a half turn (unit $letter in row [expr {$j + 1}], column [expr {$i + 1}])"
            }
        }
    }
    return [list $count $height]
}

# Draw two capacitors A and B from cap_cmim units in the cell name, inside a
# ring of dummy units and a p+ guard ring. The bottom plates share one Metal5
# sheet, the net bot. Each A unit's top plate is strapped up to a TopMetal1
# track ta above its row, and each B unit's down to a track tb below it. The
# ta tracks meet in a trunk on the left, the tb tracks in one on the right.
# A dummy's top plate is tied outwards to the sheet, so that LVS drops it.
# Ports: ta tb bot vss. Returns the cell name.
proc primitives::cap_array {name params} {
    variable rule
    set params [dict merge [cap_array_defaults] $params]
    dict with params {}
    lassign [cap_array_core $name $rows] core_columns core_rows

    lassign [cmim_unit_draw [list w $w l $l]] unit shape
    lassign [dict get $shape contact] cx0 cy0 cx1 cy1
    lassign [dict get $shape pad] px0 py0 px1 py1
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cap_array $name: the cell is drawn already"
    }
    load $name -silent

    # Track slots of a row, from the plate origin: one above and one below
    set above0 [expr {max($py1 + $rule(TM1.b), $l + $rule(MIM.e))}]
    set above1 [expr {$above0 + $rule(TM1.a)}]
    set below1 [expr {min($py0 - $rule(TM1.b), -$rule(MIM.e))}]
    set below0 [expr {$below1 - $rule(TM1.a)}]

    # Pitch: pads TM1.b apart across a column gap, two slots in each channel
    set pitch_x [expr {max($w + $rule(MIM.b), $px1 - $px0 + $rule(TM1.b))}]
    set pitch_y [expr {$above1 + $rule(TM1.b) - $below0}]

    # Straps and tabs are TM1.a wide, in the middle of the pad
    set strap_x0 [expr {$px0 + floor(($px1 - $px0 - $rule(TM1.a)) / 2.0 / $rule(grid) + 1e-6) * $rule(grid)}]
    set strap_x1 [expr {$strap_x0 + $rule(TM1.a)}]
    set tab_y0 [expr {$py0 + floor(($py1 - $py0 - $rule(TM1.a)) / 2.0 / $rule(grid) + 1e-6) * $rule(grid)}]
    set tab_y1 [expr {$tab_y0 + $rule(TM1.a)}]

    # A tab holds one TopVia1 at MIM.c + MIM.d + M5.b from the plate contact
    set via [expr {$rule(TV1.a) + 2 * $rule(TV1.c)}]
    set via_space [expr {$rule(MIM.c) + $rule(MIM.d) + $rule(M5.b)}]
    set via_margin [expr {($rule(TM1.a) - $via) / 2.0}]
    set reach_x [expr {max($rule(MIM.c), $via_space + $via + $via_margin - $cx0)}]
    set reach_y [expr {max($rule(MIM.c), $via_space + $via + $via_margin - $cy0)}]

    # Place the units, the core inside a ring of dummies
    set columns [expr {$core_columns + 2}]
    set rows_all [expr {$core_rows + 2}]
    for {set j 0} {$j < $rows_all} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            place $unit unit_${j}_$i [expr {$i * $pitch_x}] [expr {$j * $pitch_y}]
        }
    }
    set right [expr {($columns - 1) * $pitch_x + $w}]
    set top [expr {($rows_all - 1) * $pitch_y + $l}]

    # Draw the bottom plate sheet
    set left_edge [expr {-$reach_x}]
    set right_edge [expr {$right + $reach_x}]
    rect m5 $left_edge [expr {-$reach_y}] $right_edge [expr {$top + $reach_y}]

    # Draw the trunks outside the tabs
    set trunk_a [list [expr {$left_edge - $rule(TM1.b) - $rule(TM1.a)}] [expr {$left_edge - $rule(TM1.b)}]]
    set trunk_b [list [expr {$right_edge + $rule(TM1.b)}] [expr {$right_edge + $rule(TM1.b) + $rule(TM1.a)}]]
    set low_a [expr {$pitch_y + $above0}]
    set high_a [expr {$core_rows * $pitch_y + $above1}]
    set low_b [expr {$pitch_y + $below0}]
    set high_b [expr {$core_rows * $pitch_y + $below1}]
    rect m6 [lindex $trunk_a 0] $low_a [lindex $trunk_a 1] $high_a
    rect m6 [lindex $trunk_b 0] $low_b [lindex $trunk_b 1] $high_b

    # Draw the tracks of each core row
    for {set j 1} {$j <= $core_rows} {incr j} {
        set y [expr {$j * $pitch_y}]
        rect m6 [lindex $trunk_a 0] [expr {$y + $above0}] $right_edge [expr {$y + $above1}]
        rect m6 $left_edge [expr {$y + $below0}] [lindex $trunk_b 1] [expr {$y + $below1}]
    }

    # Wire every unit
    for {set j 0} {$j < $rows_all} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$i * $pitch_x}]
            set y [expr {$j * $pitch_y}]
            set inside [expr {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows_all - 1}]

            # Strap an active unit to its track
            if {$inside} {
                set letter [string index [lindex $rows [expr {$j - 1}]] [expr {$i - 1}]]
                if {$letter eq "A"} {
                    rect m6 [expr {$x + $strap_x0}] [expr {$y + $py1 - $rule(TM1.a)}] \
                        [expr {$x + $strap_x1}] [expr {$y + $above1}]
                } else {
                    rect m6 [expr {$x + $strap_x0}] [expr {$y + $below0}] \
                        [expr {$x + $strap_x1}] [expr {$y + $py0 + $rule(TM1.a)}]
                }
                continue
            }

            # Tie a dummy's top plate outwards to the sheet
            if {$i == 0} {
                set via_x1 [expr {$x + $cx0 - $via_space}]
                set via_x0 [expr {$via_x1 - $via}]
                set via_y0 [expr {$y + $tab_y0 + $via_margin}]
                rect m6 [expr {$via_x0 - $via_margin}] [expr {$y + $tab_y0}] [expr {$x + $px0}] [expr {$y + $tab_y1}]
            } elseif {$i == $columns - 1} {
                set via_x0 [expr {$x + $cx1 + $via_space}]
                set via_y0 [expr {$y + $tab_y0 + $via_margin}]
                rect m6 [expr {$x + $px1}] [expr {$y + $tab_y0}] [expr {$via_x0 + $via + $via_margin}] [expr {$y + $tab_y1}]
            } elseif {$j == 0} {
                set via_x0 [expr {$x + $strap_x0 + $via_margin}]
                set via_y0 [expr {$y + $cy0 - $via_space - $via}]
                rect m6 [expr {$x + $strap_x0}] [expr {$via_y0 - $via_margin}] [expr {$x + $strap_x1}] [expr {$y + $py0}]
            } else {
                set via_x0 [expr {$x + $strap_x0 + $via_margin}]
                set via_y0 [expr {$y + $cy1 + $via_space}]
                rect m6 [expr {$x + $strap_x0}] [expr {$y + $py1}] [expr {$x + $strap_x1}] [expr {$via_y0 + $via + $via_margin}]
            }
            rect via5 $via_x0 $via_y0 [expr {$via_x0 + $via}] [expr {$via_y0 + $via}]
        }
    }

    # Ring around everything drawn so far
    set inner [list [snap [lindex $trunk_a 0]] [snap [expr {-$reach_y}]] \
        [snap [lindex $trunk_b 1]] [snap [expr {$top + $reach_y}]]]
    set outer [guard_ring ring ptap $inner 0.50]

    # Label the ports
    # The pin of bot sits in the middle of the sheet, which the half turn
    # keeps in place, so that both capacitors see one path through the sheet.
    set middle_a [snap [expr {($low_a + $high_a) / 2.0}]]
    set middle_b [snap [expr {($low_b + $high_b) / 2.0}]]
    set half [expr {$rule(TM1.a) / 2.0}]
    pin ta m6 [lindex $trunk_a 0] [expr {$middle_a - $half}] [lindex $trunk_a 1] [expr {$middle_a + $half}]
    pin tb m6 [lindex $trunk_b 0] [expr {$middle_b - $half}] [lindex $trunk_b 1] [expr {$middle_b + $half}]
    set centre_x [snap [expr {$right / 2.0}]]
    set centre_y [snap [expr {$top / 2.0}]]
    pin bot m5 [expr {$centre_x - 0.2}] [expr {$centre_y - 0.2}] [expr {$centre_x + 0.2}] [expr {$centre_y + 0.2}]
    lassign $outer rx0 ry0
    pin vss m1 $rx0 $ry0 [expr {$rx0 + 0.40}] [expr {$ry0 + 0.40}]
    return $name
}
