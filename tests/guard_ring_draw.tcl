# Guard rings around test boxes

# Run the script inside catch
# Magic exits with status 0 after a Tcl error at the top level of its script.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root cells library.tcl]
    set outputFolder $env(OUTDIR)
    file mkdir $outputFolder
    drc off

    # Draw a ring around each box and save it flat
    foreach {name flavour box} {
        odd_box    ptap {0 0 3.335 2.005}
        tall_box   ntap {0 0 0.5 7.3}
        offset_box ptap {-1.2 3 10 3.5}
    } {
        load $name -silent
        set outer [primitives::guard_ring ring $flavour $box 0.5]
        puts "guard_ring_draw: $name ring outer {$outer}"
        flatten ${name}_flat
        load ${name}_flat -silent
        save [file join $outputFolder ${name}_flat]
    }

    # Try boxes that the pieces cannot tile
    foreach {name box} {
        off_grid {0 0 3.333 2}
        empty    {0 0 0 2}
        inverted {5 5 1 1}
    } {
        load $name -silent
        if {[catch {primitives::guard_ring ring ptap $box 0.5} message]} {
            puts "guard_ring_draw: $name error: $message"
        } else {
            puts "guard_ring_draw: $name drew a ring"
        }
    }
} message]} {
    puts stderr "guard_ring_draw: failed: $message"
    exit 1
}
puts "guard_ring_draw: done"
quit -noprompt
