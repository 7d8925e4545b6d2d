# Ring closure cases

# Run the script inside catch
# Magic exits with status 0 after a Tcl error at the top level of its script.
if {[catch {
    # Work in the cases folder
    set folder [file dirname [file normalize [info script]]]
    cd $folder

    proc um {value} {
        format %.3fum $value
    }

    proc paintBox {x1 y1 x2 y2 layer} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    proc eraseBox {x1 y1 x2 y2} {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        erase *
    }

    # Draw a square ring of tap with a contact strip along each side.
    # The bottom strip leaves a gap of width gap centered on the side when
    # gap is non-zero.
    proc drawRing {x0 y0 size tap contact {gap 0}} {
        set band 0.6
        set inset 0.15
        set width 0.3
        set x1 $x0
        set y1 $y0
        set x2 [expr {$x0 + $size}]
        set y2 [expr {$y0 + $size}]

        # Paint the four sides
        paintBox $x1 $y1 $x2 [expr {$y1 + $band}] $tap
        paintBox $x1 [expr {$y2 - $band}] $x2 $y2 $tap
        paintBox $x1 $y1 [expr {$x1 + $band}] $y2 $tap
        paintBox [expr {$x2 - $band}] $y1 $x2 $y2 $tap

        # Paint contact strips, apart at the corners
        set low [expr {$y1 + $inset}]
        set high [expr {$y2 - $inset - $width}]
        set start [expr {$x1 + $inset}]
        set end [expr {$x2 - $inset}]
        if {$gap > 0} {
            set middle [expr {($x1 + $x2) / 2.0}]
            paintBox $start $low [expr {$middle - $gap / 2.0}] [expr {$low + $width}] $contact
            paintBox [expr {$middle + $gap / 2.0}] $low $end [expr {$low + $width}] $contact
        } else {
            paintBox $start $low $end [expr {$low + $width}] $contact
        }
        paintBox $start $high $end [expr {$high + $width}] $contact
        set sideBottom [expr {$y1 + $band + $inset}]
        set sideTop [expr {$y2 - $band - $inset}]
        paintBox [expr {$x1 + $inset}] $sideBottom [expr {$x1 + $inset + $width}] $sideTop $contact
        paintBox [expr {$x2 - $inset - $width}] $sideBottom [expr {$x2 - $inset}] $sideTop $contact
    }

    # Cut a 1 um piece out of the right side
    proc openRing {x0 y0 size} {
        set middle [expr {$y0 + $size / 2.0}]
        eraseBox [expr {$x0 + $size - 1.0}] [expr {$middle - 0.5}] [expr {$x0 + $size + 1.0}] [expr {$middle + 0.5}]
    }

    # Move a piece of the right side outward by shift
    proc movePiece {x0 y0 size bottom length shift} {
        set right [expr {$x0 + $size}]
        box values [um [expr {$right - 1.0}]] [um [expr {$y0 + $bottom}]] [um $right] [um [expr {$y0 + $bottom + $length}]]
        select area
        move e [um $shift]
        select clear
    }

    proc saveCase {name} {
        puts "closure_generate: writing $name.mag"
        save $name
    }

    # Draw closed and open rings
    load closure_ring_closed
    drawRing 0 0 20 hvptap hvptapc
    saveCase closure_ring_closed

    load closure_ring_open
    drawRing 0 0 20 hvptap hvptapc
    openRing 0 0 20
    saveCase closure_ring_open

    # Draw a ring that meets itself only at a corner point
    load closure_corner_touch
    drawRing 0 0 20 hvptap hvptapc
    eraseBox 19.4 19.4 20 20
    saveCase closure_corner_touch

    # Draw contact gaps near the 6 um reach
    # The 5 nm offset puts these on the half grid, so they are saved with magscale 1 2.
    load closure_gap_over
    drawRing 0.005 0.005 20 hvptap hvptapc 12.1
    saveCase closure_gap_over

    load closure_gap_under
    drawRing 0.005 0.005 20 hvptap hvptapc 11.9
    saveCase closure_gap_under

    # Draw two rings, the open one first or last
    # Magic writes tiles of one type from the top down, so the upper ring comes first in the file.
    load closure_two_open_first
    drawRing 0 0 20 hvptap hvptapc
    drawRing 0 30 20 hvptap hvptapc
    openRing 0 30 20
    saveCase closure_two_open_first

    load closure_two_open_last
    drawRing 0 0 20 hvptap hvptapc
    openRing 0 0 20
    drawRing 0 30 20 hvptap hvptapc
    saveCase closure_two_open_last

    # Draw rings with a 4 um piece of the right side moved outward
    # A shift of more than the 0.6 um band cuts the piece off; a smaller one
    # leaves it joined to its neighbours and sticking out past the side.
    load closure_piece_moved_out
    drawRing 0 0 20 hvptap hvptapc
    movePiece 0 0 20 8 4 1.0
    saveCase closure_piece_moved_out

    load closure_piece_sticking_out
    drawRing 0 0 20 hvptap hvptapc
    movePiece 0 0 20 8 4 0.3
    saveCase closure_piece_sticking_out

    load closure_piece_sticking_out_open
    drawRing 0 0 20 hvptap hvptapc
    movePiece 0 0 20 14 4 0.3
    openRing 0 0 20
    saveCase closure_piece_sticking_out_open

    load closure_piece_beside_gap
    drawRing 0 0 20 hvptap hvptapc
    movePiece 0 0 20 10.5 4 0.3
    openRing 0 0 20
    saveCase closure_piece_beside_gap

    # Move both pieces next to the erased piece outward, so that they form a notch
    load closure_notch_beside_gap
    drawRing 0 0 20 hvptap hvptapc
    movePiece 0 0 20 5.5 4 0.3
    movePiece 0 0 20 10.5 4 0.3
    openRing 0 0 20
    saveCase closure_notch_beside_gap

    # Cut the bottom left corner with both sides next to it
    load closure_corner_cut
    drawRing 0 0 20 hvptap hvptapc
    eraseBox 0 0 3 0.6
    eraseBox 0 0 0.6 1.5
    saveCase closure_corner_cut

    # Draw concentric rings of both polarities
    load closure_double_ring
    drawRing 0 0 20 ptap ptapc
    drawRing -2 -2 24 ntap ntapc
    saveCase closure_double_ring

    # Draw a layout without tap
    load closure_no_tap
    paintBox 0 0 1 3 hvndiff
    paintBox 0.4 -0.5 0.6 3.5 poly
    paintBox 0 0 5 1 m1
    saveCase closure_no_tap

    # Draw a layout with a subcell
    load closure_not_flat
    drawRing 0 0 20 hvptap hvptapc
    box values 0 0 0 0
    getcell closure_ring_closed
    saveCase closure_not_flat

    # Write garbled and truncated copies of the closed ring
    proc rewrite {source target edit} {
        set channel [open $source r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set lines [apply [list lines $edit] $lines]
        puts "closure_generate: writing $target"
        set channel [open $target w]
        puts $channel [join $lines \n]
        close $channel
    }

    rewrite closure_ring_closed.mag closure_garbled.mag {
        set index [expr {[lsearch -exact $lines "<< hvptapdiff >>"] + 1}]
        lset lines $index "rect 0 0 2000"
        return $lines
    }
    rewrite closure_ring_closed.mag closure_truncated.mag {
        lrange $lines 0 end-3
    }
} message]} {
    puts stderr "closure_generate: failed: $message"
    exit 1
}
puts "closure_generate: done"
quit -noprompt
