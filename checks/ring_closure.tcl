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

proc ring::fail {reason} {
    puts "ring_closure FAIL: $reason"
    exit 1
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

# Returns {} when the piece encloses area, else its openings as
# {side axis from to} runs of outside cells along the bounding box, or
# {none} when no run meets the box.
proc ring::openings {rects} {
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
    set columns [expr {[llength $xEdges] - 1}]
    set rows [expr {[llength $yEdges] - 1}]
    set grid [lrepeat [expr {$columns * $rows}] 0]

    # Paint piece cells
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [lsearch -sorted -integer $xEdges $x1]
        set right [lsearch -sorted -integer $xEdges $x2]
        set bottom [lsearch -sorted -integer $yEdges $y1]
        set top [lsearch -sorted -integer $yEdges $y2]
        for {set row $bottom} {$row < $top} {incr row} {
            for {set column $left} {$column < $right} {incr column} {
                lset grid [expr {$row * $columns + $column}] 1
            }
        }
    }

    # Flood outside from border cells
    # Free space moves diagonally too, so a ring pinched to a single
    # corner point counts as open, as Magic does not connect corners.
    set queue {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend queue $column [expr {($rows - 1) * $columns + $column}]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend queue [expr {$row * $columns}] [expr {$row * $columns + $columns - 1}]
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        if {[lindex $grid $cell] != 0} {
            continue
        }
        lset grid $cell 2
        set column [expr {$cell % $columns}]
        set row [expr {$cell / $columns}]
        foreach {stepColumn stepRow} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set nextColumn [expr {$column + $stepColumn}]
            set nextRow [expr {$row + $stepRow}]
            if {$nextColumn >= 0 && $nextColumn < $columns && $nextRow >= 0 && $nextRow < $rows} {
                set next [expr {$nextRow * $columns + $nextColumn}]
                if {[lindex $grid $next] == 0} {
                    lappend queue $next
                }
            }
        }
    }
    if {[lsearch -exact $grid 0] >= 0} {
        return {}
    }

    # Collect free runs along each side
    set runs {}
    set sides [list bottom 0 x top [expr {$rows - 1}] x left 0 y right [expr {$columns - 1}] y]
    foreach {side fixed axis} $sides {
        set start ""
        set length [expr {$axis eq "x" ? $columns : $rows}]
        set edges [expr {$axis eq "x" ? $xEdges : $yEdges}]
        for {set k 0} {$k <= $length} {incr k} {
            set free 0
            if {$k < $length} {
                set cell [expr {$axis eq "x" ? $fixed * $columns + $k : $k * $columns + $fixed}]
                set free [expr {[lindex $grid $cell] == 2}]
            }
            if {$free && $start eq ""} {
                set start $k
            } elseif {!$free && $start ne ""} {
                lappend runs [list $side $axis [lindex $edges $start] [lindex $edges $k]]
                set start ""
            }
        }
    }
    if {![llength $runs]} {
        lappend runs {none}
    }
    return $runs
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

# Check each piece

proc ring::main {path} {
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
        set runs [openings $piece]
        set closed [expr {[llength $runs] ? "no" : "yes"}]
        foreach run $runs {
            lassign $run side axis from to
            if {$side eq "none"} {
                lappend problems "$name encloses no area"
            } else {
                lappend problems "$name is open on its $side side at $axis [um $from $unitUm]..[um $to $unitUm] um"
            }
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

    if {[llength $problems]} {
        fail [join $problems "; "]
    }
    puts "ring_closure PASS"
}

# Check one file
if {$argc != 1} {
    puts stderr "usage: tclsh ring_closure.tcl FLAT.mag"
    puts "ring_closure FAIL: expected one layout file"
    exit 2
}
ring::main [lindex $argv 0]
