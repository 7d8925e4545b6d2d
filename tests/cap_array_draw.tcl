# MIM units and a small capacitor array

# Run the script inside catch
# Magic exits with status 0 after a Tcl error at the top level of its script.
if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root cells library.tcl]
    set outputFolder $env(OUTDIR)
    file mkdir $outputFolder
    drc style drc(full)

    # Draw units near the kit minimum and count Magic's DRC errors
    foreach size {{1.14 1.145} {1.5 2.0} {2.05 2.05} {8.2 8.2}} {
        lassign $size w l
        lassign [primitives::cmim_unit_draw [list w $w l $l]] unit
        load $unit -silent
        select top cell
        drc check
        drc catchup
        puts "cap_array_draw: unit $w $l drc [drc list count total]"
    }

    # Draw the largest unit without a DRC count
    # Magic's full rules ask for slits in TopMetal1 wider than 30 um (Slt.c),
    # which the kit's deck does not ask for over a MIM.
    lassign [primitives::cmim_unit_draw {w 75 l 75}] unit
    puts "cap_array_draw: unit 75 75 drawn as $unit"

    # Draw a small array and count Magic's DRC errors
    primitives::cap_array cap_array_small {w 2.05 l 2.05 rows {ABBA BAAB}}
    load cap_array_small -silent
    select top cell
    drc check
    drc catchup
    puts "cap_array_draw: small array drc [drc list count total]"

    # Save and extract the small array flat
    drc off
    flatten cap_array_small_flat
    load cap_array_small_flat -silent
    save [file join $outputFolder cap_array_small_flat]
    cd $outputFolder
    extract all
    puts "cap_array_draw: small array drawn"
} message]} {
    puts stderr "cap_array_draw: failed: $message"
    exit 1
}
puts "cap_array_draw: done"
quit -noprompt
