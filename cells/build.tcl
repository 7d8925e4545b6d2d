# Build the primitive test instances

# Stop Magic with status 1 and a message that names the cell
# Magic exits with status 0 at quit and after a Tcl error at the top level of
# its script, so every failure must end in exit 1.
proc buildFailed {name message} {
    puts stderr "build: $name failed: $message"
    exit 1
}

# Run the build inside catch
if {[catch {
    # Read the output folder and the library
    set out [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
    file mkdir $out/mag $out/gds
    source [file join [file dirname [file normalize [info script]]] library.tcl]

    # Draw every test instance
    drc off
    set tops {}
    foreach instance {pair_cc_nmos pair_id_pmos mirror_1to4_nmos protection_diodes res_array_8 cap_array_4x4} {
        puts "build: drawing $instance"
        if {[catch {primitives::$instance} result]} {
            buildFailed $instance $result
        }
        lappend tops $result
    }

    # Remove the earlier files of every cell, so that a file left unwritten is seen
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    foreach cell $cells {
        file delete $out/mag/$cell.mag
    }
    foreach top $tops {
        file delete $out/gds/$top.gds
    }

    # Write the cells
    foreach cell $cells {
        if {[catch {cellname filepath $cell [file normalize $out/mag]} message]} {
            buildFailed $cell $message
        }
    }
    if {[catch {writeall force} message]} {
        buildFailed writeall $message
    }
    foreach cell $cells {
        if {![file exists $out/mag/$cell.mag]} {
            buildFailed $cell "$out/mag/$cell.mag was not written"
        }
    }

    # Write the GDS of every test instance
    foreach top $tops {
        if {[catch {load $top; gds write $out/gds/$top.gds} message]} {
            buildFailed $top $message
        }
        if {![file exists $out/gds/$top.gds] || [file size $out/gds/$top.gds] == 0} {
            buildFailed $top "$out/gds/$top.gds was not written"
        }
        puts "build: wrote $out/mag/$top.mag and $out/gds/$top.gds"
    }
} message]} {
    puts stderr "build: failed: $message"
    exit 1
}
puts "build: done"
quit -noprompt
