# Capacitor unit and array tests

set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcFile [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outputFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] cap_array_test_[pid]]
file delete -force $outputFolder

# Draw the units and the small array in Magic
set ::env(OUTDIR) $outputFolder
lassign [testing::run [list magic -dnull -noconsole -rcfile $rcFile \
    [file join $testing::root tests cap_array_draw.tcl]]] status output
unset ::env(OUTDIR)
testing::record cap_array:draws [expr {$status == 0 && [regexp -line {^cap_array_draw: done$} $output] ? "" : "magic exit status $status, or no done line:\n$output"}]

# Check that units near the kit minimum have no DRC error in Magic
foreach size {{1.14 1.145} {1.5 2.0} {2.05 2.05} {8.2 8.2}} {
    lassign $size w l
    set problem [expr {[regexp -line "^cap_array_draw: unit $w $l drc 0$" $output] ? "" : "no clean unit of $w um by $l um in the output"}]
    testing::record cmim_unit:drc_clean_${w}_by_$l $problem
}
testing::record cmim_unit:largest_drawn \
    [expr {[regexp -line {^cap_array_draw: unit 75 75 drawn as cmim_unit_w75_l75$} $output] ? "" : "no unit of 75 um by 75 um in the output"}]

# Check the small array's DRC, ring and centroids
testing::record cap_array:small_drc_clean \
    [expr {[regexp -line {^cap_array_draw: small array drc 0$} $output] ? "" : "no clean small array in the output"}]
testing::expectCheck cap_array:small_ring_closed ring_closure.tcl \
    [file join $outputFolder cap_array_small_flat.mag] 0 {^ring_closure PASS$}
testing::expectCheck cap_array:small_centroids_shared centroid_symmetry.tcl \
    [file join $outputFolder cap_array_small_flat.ext] 0 {^centroid_symmetry PASS$} \
    {^left out 16 dummy capacitors$} common-centroid

# Remove the work folder
file delete -force $outputFolder

# Check that unit sizes the kit has no cap_cmim for are refused
set library [interp create]
$library eval [list source [file join $testing::root cells library.tcl]]
foreach {name params pattern} {
    narrow   {w 1.135 l 8.2}  {w = 1.135 um is under the kit minimum of 1.14 um (MIM.a)}
    short    {w 8.2 l 1.135}  {l = 1.135 um is under the kit minimum of 1.14 um (MIM.a)}
    small    {w 1.14 l 1.14}  {w * l = 1.2996 um^2 is under the kit minimum of 1.30 um^2 (MIM.f)}
    large    {w 75 l 75.005}  {w * l = 5625.3750 um^2 is over the kit maximum of 5625 um^2 (MIM.g)}
    off_grid {w 8.202 l 8.2}  {w = 8.202 um must be a number on the 5 nm grid}
    garbled  {w eight l 8.2}  {w = eight um must be a number on the 5 nm grid}
} {
    set refused [catch {$library eval [list primitives::cmim_unit_draw $params]} message]
    testing::record cmim_unit:${name}_refused \
        [expr {$refused && [string first $pattern $message] >= 0 ? "" : "$name gave '$message'"}]
}

# Check the core floorplans
foreach {rows expected} {
    {ABBA BAAB ABBA BAAB} {4 4}
    {ABBA BAAB}           {4 2}
} {
    set problem ""
    if {[catch {$library eval [list primitives::cap_array_core test $rows]} result] || $result ne $expected} {
        set problem "rows {$rows} gave '$result', expected {$expected}"
    }
    testing::record cap_array:core_[join $rows _]_accepted $problem
}
foreach {name rows pattern} {
    empty      {}             {hold no units}
    ragged     {ABBA BAA}     {row BAA must have 4 units}
    letter     {ABBA BACB}    {row BACB may hold only the units A and B}
    unequal    {ABBA BABB}    {do not give A and B the same unit count and centroid}
    off_centre {AB AB}        {do not give A and B the same unit count and centroid}
    not_turned {ABBA ABBA}    {do not turn A into B by a half turn}
} {
    set refused [catch {$library eval [list primitives::cap_array_core test $rows]} message]
    testing::record cap_array:${name}_refused \
        [expr {$refused && [string first $pattern $message] >= 0 ? "" : "rows {$rows} gave '$message'"}]
}
interp delete $library
