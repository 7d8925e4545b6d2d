# Centroid symmetry cases

# Run the script inside catch
# Magic exits with status 0 after a Tcl error at the top level of its script.
if {[catch {
    # Work in the cases folder
    set folder [file dirname [file normalize [info script]]]
    cd $folder
    set generator tests/cases/symmetry_generate.tcl

    proc um {value} {
        format %.3fum $value
    }

    proc paintBox {x1 y1 x2 y2 layer} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc labelBox {x1 y1 x2 y2 text} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $text
    }

    # Draw one unit transistor, w 2 um and l 0.5 um
    proc drawUnit {x y gate source drain} {
        paintBox $x $y [expr {$x + 1.5}] [expr {$y + 2.0}] hvndiff
        paintBox [expr {$x + 0.5}] [expr {$y - 0.4}] [expr {$x + 1.0}] [expr {$y + 2.4}] poly
        labelBox [expr {$x + 0.5}] [expr {$y + 2.1}] [expr {$x + 1.0}] [expr {$y + 2.4}] $gate
        labelBox $x [expr {$y + 0.5}] [expr {$x + 0.5}] [expr {$y + 1.5}] $source
        labelBox [expr {$x + 1.0}] [expr {$y + 0.5}] [expr {$x + 1.5}] [expr {$y + 1.5}] $drain
    }

    # Draw one MIM capacitor unit, a 2 um square plate on a Metal5 bottom plate
    proc drawCapUnit {x y top bottom} {
        paintBox [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 2.6}] [expr {$y + 2.6}] m5
        paintBox $x $y [expr {$x + 2.0}] [expr {$y + 2.0}] mimcap
        labelBox [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x + 1.2}] [expr {$y + 1.2}] $top
        labelBox [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x - 0.4}] [expr {$y - 0.4}] $bottom
    }

    # Draw rows of capacitor units, 4 um apart, from a pattern such as {ABBA BAAB}.
    # The plates of A and B are ta and tb, the bottom plates all bot, and the
    # first unit of A or B moves right by shiftA or shiftB um.
    proc drawCapPattern {rows {shiftA 0} {shiftB 0}} {
        set shift(A) $shiftA
        set shift(B) $shiftB
        set y 0
        foreach row $rows {
            set x 0
            foreach letter [split $row ""] {
                drawCapUnit [expr {$x + $shift($letter)}] $y t[string tolower $letter] bot
                set shift($letter) 0
                incr x 4
            }
            incr y 4
        }
    }

    # Draw rows of units from a pattern such as {ABBA BAAB}.
    # The first unit of device A moves right by shiftA um, and the
    # first unit of device B by shiftB um; with every set, all of them.
    proc drawPattern {rows {shiftA 0} {shiftB 0} {every 0}} {
        set shift(A) $shiftA
        set shift(B) $shiftB
        set y 0
        foreach row $rows {
            set x 0
            foreach letter [split $row ""] {
                set name [string tolower $letter]
                drawUnit [expr {$x + $shift($letter)}] $y g$name s d$name
                if {!$every} {
                    set shift($letter) 0
                }
                incr x 3
            }
            incr y 5
        }
    }

    proc writeFile {path lines} {
        puts "symmetry_generate: writing $path"
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }

    proc readLines {path} {
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        return $lines
    }

    # Extract the cell and mark the result with its source
    proc extractCase {name} {
        global generator
        puts "symmetry_generate: extracting $name.ext"
        extract all
        writeFile $name.ext [linsert [readLines $name.ext] 0 "# Extracted by Magic 8.3 from the layout drawn in $generator"]
    }

    # Copy an extraction through an edit of its lines
    proc deriveCase {source target note edit} {
        set lines [readLines $source]
        set origin [string range [lindex $lines 0] 2 end]
        set lines [apply [list lines $edit] [lrange $lines 1 end]]
        writeFile $target [linsert $lines 0 "# $origin, $note"]
    }

    # Order device lines by gate net, first gate first
    proc orderDevices {lines first} {
        set indexes [lsearch -all -regexp $lines {^device }]
        set devices [lmap index $indexes {lindex $lines $index}]
        set leading [lsearch -all -inline -regexp $devices "\"$first\""]
        set trailing [lsearch -all -inline -not -regexp $devices "\"$first\""]
        foreach index $indexes line [concat $leading $trailing] {
            lset lines $index $line
        }
        return $lines
    }

    # Draw the common-centroid pair
    load symmetry_pair
    drawPattern {ABBA BAAB}
    extractCase symmetry_pair

    # Draw pairs with one unit moved
    foreach {name shiftA shiftB} {
        symmetry_move_a_5nm 0.005 0
        symmetry_move_a_10nm 0.010 0
        symmetry_move_b_10nm 0 0.010
        symmetry_move_a_20nm 0.020 0
        symmetry_move_a_25nm 0.025 0
        symmetry_move_a_40nm 0.040 0
        symmetry_move_b_40nm 0 0.040
    } {
        load $name
        drawPattern {ABBA BAAB} $shiftA $shiftB
        extractCase $name
    }

    # Put device lines in both orders
    foreach step {10nm 40nm} {
        foreach moved {a b} {
            set source symmetry_move_${moved}_$step.ext
            foreach first {ga gb} {
                deriveCase $source symmetry_move_${moved}_${step}_${first}_first.ext \
                    "with the device lines of $first first" "orderDevices \$lines $first"
            }
            file delete $source
        }
    }

    # Draw pairs with every unit of one device moved, which moves its centroid alone
    foreach {name shiftA shiftB} {
        symmetry_shift_a_5nm 0.005 0
        symmetry_shift_a_10nm 0.010 0
        symmetry_shift_b_10nm 0 0.010
    } {
        load $name
        drawPattern {ABBA BAAB} $shiftA $shiftB 1
        extractCase $name
    }
    foreach moved {a b} {
        set source symmetry_shift_${moved}_10nm.ext
        foreach first {ga gb} {
            deriveCase $source symmetry_shift_${moved}_10nm_${first}_first.ext \
                "with the device lines of $first first" "orderDevices \$lines $first"
        }
        file delete $source
    }

    # Draw dummies on one side only
    # Left in, the four dummies would form a third device of the same
    # size and count, far off the common centroid.
    load symmetry_dummies
    drawPattern {ABBA BAAB}
    foreach x {-6 -3} {
        foreach y {0 5} {
            drawUnit $x $y vss vss vss
        }
    }
    extractCase symmetry_dummies

    # Draw devices of different unit counts
    load symmetry_unmatched
    drawPattern {ABBA AA}
    extractCase symmetry_unmatched

    # Draw the common-centroid capacitor pair
    load symmetry_cap_pair
    drawCapPattern {ABBA BAAB}
    extractCase symmetry_cap_pair

    # Draw capacitor pairs with one unit moved
    foreach {name shiftA shiftB} {
        symmetry_cap_move_a_20nm 0.020 0
        symmetry_cap_move_a_25nm 0.025 0
        symmetry_cap_move_b_25nm 0 0.025
    } {
        load $name
        drawCapPattern {ABBA BAAB} $shiftA $shiftB
        extractCase $name
    }
    foreach moved {a b} {
        set source symmetry_cap_move_${moved}_25nm.ext
        foreach first {ta tb} {
            deriveCase $source symmetry_cap_move_${moved}_25nm_${first}_first.ext \
                "with the device lines of $first first" "orderDevices \$lines $first"
        }
        file delete $source
    }

    # Draw capacitor dummies on one side only, both plates on bot
    load symmetry_cap_dummies
    drawCapPattern {ABBA BAAB}
    foreach x {-8 -4} {
        foreach y {0 4} {
            drawCapUnit $x $y bot bot
        }
    }
    extractCase symmetry_cap_dummies

    # Write broken copies
    deriveCase symmetry_pair.ext symmetry_garbled.ext "with the last field of its first device line cut off" {
        set index [lsearch -regexp $lines {^device }]
        lset lines $index [join [lrange [split [lindex $lines $index] " "] 0 end-1] " "]
        return $lines
    }
    deriveCase symmetry_cap_pair.ext symmetry_cap_garbled.ext "with the last field of its first device line cut off" {
        set index [lsearch -regexp $lines {^device }]
        lset lines $index [join [lrange [split [lindex $lines $index] " "] 0 end-1] " "]
        return $lines
    }
    deriveCase symmetry_pair.ext symmetry_no_scale.ext "without its scale line" {
        lsearch -all -inline -not -regexp $lines {^scale }
    }
} message]} {
    puts stderr "symmetry_generate: failed: $message"
    exit 1
}
puts "symmetry_generate: done"
quit -noprompt
