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
testing::record guard_ring:draws [expr {$status == 0 ? "" : "magic exit status $status:\n$output"}]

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
