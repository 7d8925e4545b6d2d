# Resistor units and arrays at their limits

# Run the script inside catch
# Magic exits with status 0 after a Tcl error at the top level of its script.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root cells library.tcl]
    set outputFolder $env(OUTDIR)
    file mkdir $outputFolder
    cd $outputFolder
    drc off

    # Extract the smallest unit
    lassign [primitives::rppd_unit_draw {w 0.5 l 0.5}] unit
    load $unit -silent
    extract all
    ext2spice
    set channel [open $unit.spice r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S* .* rppd } $line]} {
            puts "res_array_draw: $unit device: $line"
        }
    }
    close $channel

    # Draw an array of the smallest units at the smallest gap, and save it flat
    set params [list w 0.5 l 0.5 gap 0.82 body vss \
        row [primitives::res_array_row {A B} 4] series {A {1 5 4 8} B {2 6 7 3}}]
    if {[catch {primitives::res_array array_min $params} message]} {
        puts "res_array_draw: array_min error: $message"
    } else {
        flatten array_min_flat
        load array_min_flat -silent
        save [file join $outputFolder array_min_flat]
        extract all
        set channel [open array_min_flat.ext r]
        set count [regexp -all -line {^device rsubckt rppd } [read $channel]]
        close $channel
        puts "res_array_draw: array_min devices: $count"
    }
} message]} {
    puts stderr "res_array_draw: failed: $message"
    exit 1
}
puts "res_array_draw: done"
quit -noprompt
