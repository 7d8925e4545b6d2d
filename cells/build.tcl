# Build the primitive test instances

set out [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
file mkdir $out/mag $out/gds
source [file join [file dirname [file normalize [info script]]] library.tcl]

# Draw every test instance
drc off
set tops {}
foreach instance {pair_cc_nmos pair_id_pmos mirror_1to4_nmos protection_diodes res_array_8 cap_array_4x4} {
    puts "build: drawing $instance"
    if {[catch {primitives::$instance} result]} {
        puts stderr "build: $instance failed: $result"
        quit -noprompt
        exit 1
    }
    lappend tops $result
}

# Write the cells and their GDS
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        cellname filepath $cell [file normalize $out/mag]
    }
}
writeall force
foreach top $tops {
    load $top
    gds write $out/gds/$top.gds
    puts "build: wrote $out/mag/$top.mag and $out/gds/$top.gds"
}
quit -noprompt
