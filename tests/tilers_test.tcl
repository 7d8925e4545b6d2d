# Tiler tests

set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcFile [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outputFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tilers_test_[pid]]
file delete -force $outputFolder

# Draw the rings in Magic
set ::env(OUTDIR) $outputFolder
lassign [testing::run [list magic -dnull -noconsole -rcfile $rcFile \
    [file join $testing::root tests guard_ring_draw.tcl]]] status output
unset ::env(OUTDIR)
testing::record guard_ring:draws [expr {$status == 0 && [regexp -line {^guard_ring_draw: done$} $output] ? "" : "magic exit status $status, or no done line:\n$output"}]

# Check that every ring around an arbitrary box is closed
foreach name {odd_box tall_box offset_box} {
    testing::expectCheck guard_ring:${name}_closed ring_closure.tcl \
        [file join $outputFolder ${name}_flat.mag] 0 {^ring_closure PASS$}
}

# Check that boxes the pieces cannot tile stop with an error naming the box
foreach {name pattern} {
    off_grid {off_grid error: guard_ring ring: box \{0 0 3\.333 2\} .* not on the 5 nm grid}
    empty    {empty error: guard_ring ring: box \{0 0 0 2\} .* is empty}
    inverted {inverted error: guard_ring ring: box \{5 5 1 1\} .* is empty}
} {
    testing::record guard_ring:${name}_refused \
        [expr {[regexp -line -- $pattern $output] ? "" : "no error naming the box for $name"}]
}

# Remove the work folder
file delete -force $outputFolder

# Check the mirror floorplan without Magic
set library [interp create]
$library eval [list source [file join $testing::root cells library.tcl]]
foreach {ratio expected} {4 DOOROOD 3 DOROOD 1 DROD} {
    set row [$library eval [list primitives::mirror_row $ratio]]
    testing::record mirror:row_for_ratio_$ratio \
        [expr {$row eq $expected ? "" : "row $row, expected $expected"}]
}
foreach ratio {0 2.5 four} {
    set refused [catch {$library eval [list primitives::mirror_row $ratio]} message]
    testing::record mirror:ratio_${ratio}_refused \
        [expr {$refused && [string match "*ratio must be a whole number*" $message] ? "" : "ratio $ratio gave '$message'"}]
}

# Check that diode sizes and kinds that the kit has no device for are refused
foreach {name params pattern} {
    narrow   {kind dantenna w 0.475 l 0.48}   {w = 0.475 um must be on the 5 nm grid and at least the kit minimum of 0.48 um}
    short    {kind dpantenna w 0.48 l 0.475}  {l = 0.475 um must be on the 5 nm grid and at least the kit minimum of 0.48 um}
    off_grid {kind dantenna w 0.502 l 0.48}   {w = 0.502 um must be on the 5 nm grid}
    nokit    {kind nokit w 0.48 l 0.48}       {unknown kind nokit}
} {
    set refused [catch {$library eval [list primitives::protection_diode_draw $params]} message]
    testing::record protection_diode:${name}_refused \
        [expr {$refused && [string first $pattern $message] >= 0 ? "" : "$name gave '$message'"}]
}
interp delete $library
