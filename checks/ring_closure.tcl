# Guard ring closure check

namespace eval ring {
    # Tap layers by polarity
    variable tapKinds {
        ptapdiff ptap ptapdiffcont ptap hvptapdiff ptap hvptapdiffcont ptap
        ntapdiff ntap ntapdiffcont ntap hvntapdiff ntap hvntapdiffcont ntap
    }
    variable contactTypes {ptapdiffcont hvptapdiffcont ntapdiffcont hvntapdiffcont}

    # Reach of tie diffusion from a tie contact, latch-up rule LU.d
    variable reachUm 6.0
}

# Stop the check of one file
proc ring::fail {reason} {
    throw {RING FAIL} $reason
}

# Parse a flat .mag file

proc ring::parse {path} {
    variable tapKinds

    # Read the file
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    # Read the lines section by section
    set scaleNumerator 1
    set scaleDenominator 1
    set section ""
    set seenTech 0
    set ended 0
    set rects {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        if {$ended} {
            fail "$where: text after << end >>"
        }
        if {$number == 1} {
            if {$line ne "magic"} {
                fail "$where: not a Magic layout (first line is not 'magic')"
            }
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            if {$name eq "end"} {
                set ended 1
            }
            continue
        }
        if {[regexp {^use } $line]} {
            fail "$where: layout is not flat (use line: $line)"
        }
        if {$section eq ""} {
            if {[regexp {^tech (\S+)$} $line -> tech]} {
                if {$tech ne "ihp-sg13g2"} {
                    fail "$where: technology is $tech, not ihp-sg13g2"
                }
                set seenTech 1
            } elseif {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> scaleNumerator scaleDenominator]} {
                if {$scaleNumerator == 0 || $scaleDenominator == 0} {
                    fail "$where: zero magscale"
                }
            } elseif {![regexp {^timestamp -?[0-9]+$} $line]} {
                fail "$where: cannot parse '$line'"
            }
            continue
        }
        switch -- $section {
            labels {
                set integer {-?[0-9]+}
                set rlabel "^rlabel \\S+ (s )?($integer ){4}\[0-9\]+ \\S.*$"
                set flabel "^flabel \\S+ (s )?($integer ){4}\[0-9\]+ \\S+ ($integer ){4}\\S.*$"
                set port {^port [0-9]+ [nsew]*( [a-z]+)*$}
                if {![regexp $rlabel $line] && ![regexp $flabel $line] && ![regexp $port $line]} {
                    fail "$where: cannot parse label line '$line'"
                }
            }
            properties {
                if {![regexp {^string \S+} $line]} {
                    fail "$where: cannot parse property line '$line'"
                }
            }
            default {
                if {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} $line -> x1 y1 x2 y2]} {
                    if {$x1 >= $x2 || $y1 >= $y2} {
                        fail "$where: empty or inverted rectangle '$line'"
                    }
                    if {[dict exists $tapKinds $section]} {
                        lappend rects [list $x1 $y1 $x2 $y2 $section]
                    }
                } elseif {[regexp {^tri (-?[0-9]+ ){4}(nw|sw|se|ne)$} $line]} {
                    if {[dict exists $tapKinds $section]} {
                        fail "$where: diagonal $section is not supported"
                    }
                } else {
                    fail "$where: cannot parse '$line' in section $section"
                }
            }
        }
    }

    # Require a header and an end line
    if {$number == 0} {
        fail "$path is empty"
    }
    if {!$seenTech} {
        fail "$path has no tech line"
    }
    if {!$ended} {
        fail "$path ends without << end >> (truncated file)"
    }
    set unitUm [expr {0.01 * $scaleNumerator / double($scaleDenominator)}]
    return [list $unitUm $rects]
}

# Geometry helpers

proc ring::touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set xOverlap [expr {$ax1 < $bx2 && $bx1 < $ax2}]
    set yOverlap [expr {$ay1 < $by2 && $by1 < $ay2}]
    set xTouch [expr {$ax1 <= $bx2 && $bx1 <= $ax2}]
    set yTouch [expr {$ay1 <= $by2 && $by1 <= $ay2}]
    expr {($xOverlap && $yTouch) || ($yOverlap && $xTouch)}
}

# Group rectangles that share an edge or overlap; corners alone do not connect.
proc ring::components {rects} {
    # Sort by left edge
    set count [llength $rects]
    set keyed {}
    for {set i 0} {$i < $count} {incr i} {
        lappend keyed [list $i [lindex $rects $i 0]]
    }
    set order [lmap item [lsort -integer -index 1 $keyed] {lindex $item 0}]

    # Join touching rectangles
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set a [lindex $rects $i]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            set b [lindex $rects $j]
            if {[lindex $b 0] > [lindex $a 2]} {
                break
            }
            if {[touching $a $b]} {
                set rootA [root parent $i]
                set rootB [root parent $j]
                if {$rootA != $rootB} {
                    set parent($rootB) $rootA
                }
            }
        }
    }

    # Collect groups
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc ring::root {parentName i} {
    upvar 1 $parentName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

proc ring::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc ring::um {value unitUm} {
    format %.3f [expr {$value * $unitUm}]
}

# Test closure on the compressed grid

# Paint the piece on the grid of its rectangle edges, framed by one unit of
# free space so that the outside is one region.
proc ring::paintGrid {rects} {
    # Collect grid edges
    set xEdges {}
    set yEdges {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xEdges $x1 $x2
        lappend yEdges $y1 $y2
    }
    set xEdges [lsort -integer -unique $xEdges]
    set yEdges [lsort -integer -unique $yEdges]
    set xEdges [list [expr {[lindex $xEdges 0] - 1}] {*}$xEdges [expr {[lindex $xEdges end] + 1}]]
    set yEdges [list [expr {[lindex $yEdges 0] - 1}] {*}$yEdges [expr {[lindex $yEdges end] + 1}]]
    set columns [expr {[llength $xEdges] - 1}]
    set rows [expr {[llength $yEdges] - 1}]
    set cells [lrepeat [expr {$columns * $rows}] 0]

    # Paint piece cells
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [lsearch -sorted -integer $xEdges $x1]
        set right [lsearch -sorted -integer $xEdges $x2]
        set bottom [lsearch -sorted -integer $yEdges $y1]
        set top [lsearch -sorted -integer $yEdges $y2]
        for {set row $bottom} {$row < $top} {incr row} {
            for {set column $left} {$column < $right} {incr column} {
                lset cells [expr {$row * $columns + $column}] 1
            }
        }
    }
    dict create xEdges $xEdges yEdges $yEdges columns $columns rows $rows cells $cells
}

# Block free space in and around boxes of grid lines {column1 row1 column2 row2}
# Returns the blocked moves across vertical lines, across horizontal lines and
# through grid points.
proc ring::walls {grid boxes} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set across [lrepeat [expr {($columns + 1) * $rows}] 0]
    set up [lrepeat [expr {$columns * ($rows + 1)}] 0]
    set points [lrepeat [expr {($columns + 1) * ($rows + 1)}] 0]
    foreach box $boxes {
        lassign $box column1 row1 column2 row2
        for {set line $column1} {$line <= $column2} {incr line} {
            for {set row $row1} {$row < $row2} {incr row} {
                lset across [expr {$line * $rows + $row}] 1
            }
        }
        for {set line $row1} {$line <= $row2} {incr line} {
            for {set column $column1} {$column < $column2} {incr column} {
                lset up [expr {$line * $columns + $column}] 1
            }
            for {set column $column1} {$column <= $column2} {incr column} {
                lset points [expr {$line * ($columns + 1) + $column}] 1
            }
        }
    }
    list $across $up $points
}

# Flood free space from the frame corner; reached cells become 2
# Free space moves diagonally too, so a ring pinched to a single corner
# point counts as open, as Magic does not connect corners.
proc ring::flood {grid walls} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set cells [dict get $grid cells]
    lassign $walls across up points
    set queue {0}
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        if {[lindex $cells $cell] != 0} {
            continue
        }
        lset cells $cell 2
        set column [expr {$cell % $columns}]
        set row [expr {$cell / $columns}]
        foreach {stepColumn stepRow} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set nextColumn [expr {$column + $stepColumn}]
            set nextRow [expr {$row + $stepRow}]
            if {$nextColumn < 0 || $nextColumn >= $columns || $nextRow < 0 || $nextRow >= $rows} {
                continue
            }
            set next [expr {$nextRow * $columns + $nextColumn}]
            if {[lindex $cells $next] != 0} {
                continue
            }
            set line [expr {max($column, $nextColumn)}]
            set level [expr {max($row, $nextRow)}]
            if {$stepRow == 0} {
                set blocked [lindex $across [expr {$line * $rows + $row}]]
            } elseif {$stepColumn == 0} {
                set blocked [lindex $up [expr {$level * $columns + $column}]]
            } else {
                set blocked [lindex $points [expr {$level * ($columns + 1) + $line}]]
            }
            if {!$blocked} {
                lappend queue $next
            }
        }
    }
    return $cells
}

# Sum the area of the free cells left unreached
proc ring::enclosedArea {grid cells} {
    set xEdges [dict get $grid xEdges]
    set yEdges [dict get $grid yEdges]
    set columns [dict get $grid columns]
    set area 0
    set cell 0
    foreach state $cells {
        if {$state == 0} {
            set column [expr {$cell % $columns}]
            set row [expr {$cell / $columns}]
            incr area [expr {([lindex $xEdges $column+1] - [lindex $xEdges $column]) *
                ([lindex $yEdges $row+1] - [lindex $yEdges $row])}]
        }
        incr cell
    }
    return $area
}

# Tells whether the cells on both sides of a grid line are free at a position
# Kind y means a vertical line, crossed by rows; kind x a horizontal one.
proc ring::freeBetween {cells columns kind line position} {
    if {$kind eq "y"} {
        set first [expr {$position * $columns + $line - 1}]
        set second [expr {$first + 1}]
    } else {
        set first [expr {($line - 1) * $columns + $position}]
        set second [expr {$first + $columns}]
    }
    expr {[lindex $cells $first] != 1 && [lindex $cells $second] != 1}
}

# Finds the boxes of free space that would join two parts of the piece, as
# {kind column1 row1 column2 row2 length} in grid lines and database units:
# kind y or x for runs along grid lines with free cells on both sides and the
# piece at both ends (runs with the same ends on neighbouring lines make one
# box, reaching across the facing ends), point for a corner where the piece
# meets itself only diagonally, and corner for a free box between two
# outward corners of the piece.
proc ring::gapBoxes {grid} {
    set xEdges [dict get $grid xEdges]
    set yEdges [dict get $grid yEdges]
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set cells [dict get $grid cells]
    set gaps {}

    # Collect runs along vertical and horizontal lines
    set runs [dict create]
    foreach {kind lineCount length} [list y $columns $rows x $rows $columns] {
        for {set line 1} {$line < $lineCount} {incr line} {
            set start ""
            for {set position 0} {$position <= $length} {incr position} {
                set free [expr {$position < $length && [freeBetween $cells $columns $kind $line $position]}]
                if {$free && $start eq ""} {
                    set start $position
                } elseif {!$free && $start ne ""} {
                    if {$start > 0 && $position < $length} {
                        dict lappend runs [list $kind $start $position] $line
                    }
                    set start ""
                }
            }
        }
    }

    # Join runs with the same ends on neighbouring lines
    dict for {key lines} $runs {
        lassign $key kind from to
        set first [lindex $lines 0]
        set last $first
        foreach line [concat [lrange $lines 1 end] {{}}] {
            if {$line ne "" && $line == $last + 1} {
                set last $line
                continue
            }
            if {$kind eq "y"} {
                lappend gaps [list y $first $from $last $to [expr {[lindex $yEdges $to] - [lindex $yEdges $from]}]]
            } else {
                lappend gaps [list x $from $first $to $last [expr {[lindex $xEdges $to] - [lindex $xEdges $from]}]]
            }
            set first $line
            set last $line
        }
    }

    # Find diagonal meetings and outward corners
    set corners {}
    for {set row 1} {$row < $rows} {incr row} {
        for {set column 1} {$column < $columns} {incr column} {
            set below [expr {($row - 1) * $columns + $column}]
            set above [expr {$row * $columns + $column}]
            set sw [expr {[lindex $cells $below-1] == 1}]
            set se [expr {[lindex $cells $below] == 1}]
            set nw [expr {[lindex $cells $above-1] == 1}]
            set ne [expr {[lindex $cells $above] == 1}]
            set count [expr {$sw + $se + $nw + $ne}]
            if {$count == 2 && (($sw && $ne) || ($se && $nw))} {
                lappend gaps [list point $column $row $column $row 0]
            } elseif {$count == 1} {
                lappend corners [list $column $row [lindex {sw se nw ne} [lsearch [list $sw $se $nw $ne] 1]]]
            }
        }
    }

    # Count painted cells below and left of each grid point
    set sums [lrepeat [expr {($columns + 1) * ($rows + 1)}] 0]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set point [expr {($row + 1) * ($columns + 1) + $column + 1}]
            set left [expr {$point - 1}]
            set down [expr {$point - $columns - 1}]
            lset sums $point [expr {[lindex $sums $left] + [lindex $sums $down] - [lindex $sums $down-1] +
                ([lindex $cells [expr {$row * $columns + $column}]] == 1)}]
        }
    }

    # Pair outward corners across free boxes
    set width [expr {$columns + 1}]
    foreach first $corners {
        lassign $first column1 row1 side1
        foreach second $corners {
            lassign $second column2 row2 side2
            if {$column2 <= $column1 || $row2 == $row1} {
                continue
            }
            if {!(($row2 > $row1 && $side1 eq "sw" && $side2 eq "ne") ||
                  ($row2 < $row1 && $side1 eq "nw" && $side2 eq "se"))} {
                continue
            }
            set low [expr {min($row1, $row2)}]
            set high [expr {max($row1, $row2)}]
            set painted [expr {[lindex $sums [expr {$high * $width + $column2}]] - [lindex $sums [expr {$low * $width + $column2}]] -
                [lindex $sums [expr {$high * $width + $column1}]] + [lindex $sums [expr {$low * $width + $column1}]]}]
            if {$painted == 0} {
                set length [expr {hypot([lindex $xEdges $column2] - [lindex $xEdges $column1],
                    [lindex $yEdges $high] - [lindex $yEdges $low])}]
                lappend gaps [list corner $column1 $low $column2 $high $length]
            }
        }
    }
    return $gaps
}

# Tells whether a cell around the box of grid lines was reached
proc ring::outsideAround {grid reached box} {
    set columns [dict get $grid columns]
    lassign $box column1 row1 column2 row2
    for {set row [expr {$row1 - 1}]} {$row <= $row2} {incr row} {
        set step [expr {$row == $row1 - 1 || $row == $row2 ? 1 : $column2 - $column1 + 1}]
        for {set column [expr {$column1 - 1}]} {$column <= $column2} {incr column $step} {
            if {[lindex $reached [expr {$row * $columns + $column}]] == 2} {
                return 1
            }
        }
    }
    return 0
}

# Returns {} when the piece encloses area, else its opening as
# {kind x1 y1 x2 y2 length} in database units, or {none} when no gap
# closes it. The opening is the gap open to the outside that encloses the
# most area when closed alone; runs across the inside of the ring are shut
# off from the outside by the gap itself and are not candidates.
proc ring::openings {rects} {
    set grid [paintGrid $rects]
    set xEdges [dict get $grid xEdges]
    set yEdges [dict get $grid yEdges]
    if {[lsearch -exact [flood $grid [walls $grid {}]] 0] >= 0} {
        return {}
    }

    # Close every gap at once
    set gaps [gapBoxes $grid]
    set reached [flood $grid [walls $grid [lmap gap $gaps {lrange $gap 1 4}]]]

    # Close each gap next to the outside alone
    set best {none}
    set bestArea 0
    foreach gap $gaps {
        lassign $gap kind column1 row1 column2 row2 length
        if {![outsideAround $grid $reached [lrange $gap 1 4]]} {
            continue
        }
        set area [enclosedArea $grid [flood $grid [walls $grid [list [lrange $gap 1 4]]]]]
        if {$area > $bestArea || ($area == $bestArea && $area > 0 && $length < [lindex $best 5])} {
            set best [list $kind [lindex $xEdges $column1] [lindex $yEdges $row1] \
                [lindex $xEdges $column2] [lindex $yEdges $row2] $length]
            set bestArea $area
        }
    }
    return $best
}

# Measure distance to contacts

proc ring::distanceSquared {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    expr {$dx * $dx + $dy * $dy}
}

proc ring::settled {best} {
    expr {(sqrt([lindex $best 0]) + 0.5) ** 2}
}

proc ring::rectDistanceSquared {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    expr {$dx * $dx + $dy * $dy}
}

# Finds the point of the rectangle farthest from every contact, by
# splitting it until each part is settled. The upper bound for a part is
# its farthest corner from one contact, since distance to a box is convex.
# Parts whose bound is within half a unit of the best found are dropped,
# so the result may fall short of the true distance by half a unit.
proc ring::farthest {rect contacts bestName} {
    upvar 1 $bestName best
    lassign $rect x1 y1 x2 y2
    set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]

    # Bound from above
    set upper Inf
    foreach contact $contacts {
        set far 0
        foreach {x y} $corners {
            set far [expr {max($far, [distanceSquared $x $y $contact])}]
        }
        set upper [expr {min($upper, $far)}]
    }
    if {$upper <= [settled $best]} {
        return
    }
    set near [lmap contact $contacts {
        if {[rectDistanceSquared $rect $contact] > $upper} continue
        set contact
    }]

    # Bound from below at the corners
    foreach {x y} $corners {
        set nearest Inf
        foreach contact $near {
            set nearest [expr {min($nearest, [distanceSquared $x $y $contact])}]
        }
        if {$nearest > [lindex $best 0]} {
            set best [list $nearest $x $y]
        }
    }
    if {$upper <= [settled $best] || ($x2 - $x1 <= 1 && $y2 - $y1 <= 1)} {
        return
    }

    # Split the longer side
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($x1 + $x2) / 2}]
        farthest [list $x1 $y1 $middle $y2] $near best
        farthest [list $middle $y1 $x2 $y2] $near best
    } else {
        set middle [expr {($y1 + $y2) / 2}]
        farthest [list $x1 $y1 $x2 $middle] $near best
        farthest [list $x1 $middle $x2 $y2] $near best
    }
}

# Name the opening of a piece

proc ring::describe {name box opening unitUm} {
    lassign $box x1 y1 x2 y2
    lassign $opening kind gapX1 gapY1 gapX2 gapY2 length
    if {$kind eq "none"} {
        return "$name encloses no area"
    }
    set horizontal [expr {$gapX1 + $gapX2 < $x1 + $x2 ? "left" : "right"}]
    set vertical [expr {$gapY1 + $gapY2 < $y1 + $y2 ? "bottom" : "top"}]
    set gap "a gap of [um $length $unitUm] um in the box [um $gapX1 $unitUm] [um $gapY1 $unitUm] [um $gapX2 $unitUm] [um $gapY2 $unitUm] um"
    switch -- $kind {
        point {
            return "$name is open at ([um $gapX1 $unitUm], [um $gapY1 $unitUm]) um, where two of its pieces meet only at a corner"
        }
        y {
            return "$name is open on its $horizontal side at y [um $gapY1 $unitUm]..[um $gapY2 $unitUm] um, $gap"
        }
        x {
            return "$name is open on its $vertical side at x [um $gapX1 $unitUm]..[um $gapX2 $unitUm] um, $gap"
        }
        corner {
            return "$name is open near its $vertical $horizontal corner, $gap"
        }
    }
}

# Check each piece of one file

# Prints a line for each piece and returns the problems found
proc ring::check {path} {
    variable tapKinds
    variable contactTypes
    variable reachUm
    lassign [parse $path] unitUm rects
    if {![llength $rects]} {
        fail "no tap diffusion in $path"
    }

    # Split by polarity into pieces
    set pieces {}
    foreach kind {ptap ntap} {
        set kindRects [lmap rect $rects {
            if {[dict get $tapKinds [lindex $rect 4]] ne $kind} continue
            set rect
        }]
        foreach piece [components $kindRects] {
            lappend pieces [list [bbox $piece] $kind $piece]
        }
    }
    set pieces [lsort -integer -index {0 0} [lsort -integer -index {0 1} $pieces]]

    set problems {}
    set number 0
    foreach item $pieces {
        lassign $item box kind piece
        incr number
        lassign $box x1 y1 x2 y2
        set name "ring $number ($kind at [um $x1 $unitUm] [um $y1 $unitUm] [um $x2 $unitUm] [um $y2 $unitUm] um)"

        # Test closure
        set opening [openings $piece]
        set closed [expr {[llength $opening] ? "no" : "yes"}]
        if {[llength $opening]} {
            lappend problems [describe $name $box $opening $unitUm]
        }

        # Count contacts
        set contacts [lmap rect $piece {
            if {[lindex $rect 4] ni $contactTypes} continue
            set rect
        }]
        set contactCount [llength [components $contacts]]

        # Find farthest point from a contact
        set reach "none"
        if {$contactCount == 0} {
            lappend problems "$name has no tap contact"
        } else {
            set best {0 0 0}
            foreach rect $piece {
                if {[lindex $rect 4] ni $contactTypes} {
                    farthest $rect $contacts best
                }
            }
            lassign $best distanceSquared x y
            set distanceUm [expr {sqrt($distanceSquared) * $unitUm}]
            set reach [format %.3f $distanceUm]
            if {$distanceUm > $reachUm + 1e-9} {
                lappend problems [format "%s has no contact within %.1f um of (%s, %s) um (nearest %.3f um)" \
                    $name $reachUm [um $x $unitUm] [um $y $unitUm] $distanceUm]
            }
        }
        puts [format "ring %d %s bbox %s %s %s %s um closed %s contacts %d farthest from contact %s um" \
            $number $kind [um $x1 $unitUm] [um $y1 $unitUm] [um $x2 $unitUm] [um $y2 $unitUm] \
            $closed $contactCount $reach]
    }
    return $problems
}

# Check every file
if {$argc == 0} {
    puts stderr "usage: tclsh ring_closure.tcl FLAT.mag ..."
    puts "ring_closure FAIL: expected one or more layout files"
    exit 2
}
set failed {}
foreach path $argv {
    puts "ring_closure: checking $path"
    try {
        set problems [ring::check $path]
    } trap {RING FAIL} {message} {
        set problems [list $message]
    } on error {message} {
        set problems [list "cannot check $path: $message"]
    }
    if {[llength $problems]} {
        puts "ring_closure: $path FAIL: [join $problems {; }]"
        lappend failed $path
    } else {
        puts "ring_closure: $path PASS"
    }
    flush stdout
}

# Report every failed file
if {[llength $failed]} {
    puts "ring_closure FAIL: [llength $failed] of $argc files failed: [join $failed]"
    exit 1
}
puts "ring_closure PASS"
