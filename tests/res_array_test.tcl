# Resistor array tests

set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcFile [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set outputFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] res_array_test_[pid]]
file delete -force $outputFolder

# Draw the smallest unit and array in Magic
set ::env(OUTDIR) $outputFolder
lassign [testing::run [list magic -dnull -noconsole -rcfile $rcFile \
    [file join $testing::root tests res_array_draw.tcl]]] status output
unset ::env(OUTDIR)
testing::record res_array:draws [expr {$status == 0 && [regexp -line {^res_array_draw: done$} $output] ? "" : "magic exit status $status, or no done line:\n$output"}]

# Check that the kit minimum of 0.5 um by 0.5 um extracts as one rppd of that size
testing::record rppd_unit:kit_minimum_extracts \
    [expr {[regexp -line {device: X\S* \S+ \S+ \S+ rppd l=0\.5u w=0\.5u$} $output] ? "" : "no rppd of l=0.5u w=0.5u:\n$output"}]

# Check that the array at the smallest gap has all ten units and a closed ring
testing::record res_array:smallest_gap_draws \
    [expr {[regexp -line {array_min devices: 10$} $output] ? "" : "not ten rppd devices:\n$output"}]
testing::expectCheck res_array:smallest_gap_ring_closed ring_closure.tcl \
    [file join $outputFolder array_min_flat.mag] 0 {^ring_closure PASS$}
file delete -force $outputFolder

# Check the floorplans without Magic
set library [interp create]
$library eval [list source [file join $testing::root cells library.tcl]]
foreach {letters units expected} {
    {A B}   4 DABBAABBAD
    {A B}   2 DABBAD
    {A B C} 2 DABCCBAD
} {
    set row [$library eval [list primitives::res_array_row $letters $units]]
    testing::record res_array:row_[join $letters ""]_$units \
        [expr {$row eq $expected ? "" : "row $row, expected $expected"}]
}
foreach {name letters units pattern} {
    odd_units       {A B}  3    {units must be an even whole number}
    no_units        {A B}  0    {units must be an even whole number}
    garbled_units   {A B}  four {units must be an even whole number}
    one_resistor    {A}    4    {two or more different resistors}
    same_twice      {A A}  4    {two or more different resistors}
    dummy_letter    {A D}  4    {one capital letter other than D}
} {
    set refused [catch {$library eval [list primitives::res_array_row $letters $units]} message]
    testing::record res_array:row_${name}_refused \
        [expr {$refused && [regexp -- $pattern $message] ? "" : "$name gave '$message'"}]
}

# Check the test instance's plan: equal spans, and track levels that sum alike
set plan [$library eval {primitives::res_array_plan DABBAABBAD {A {1 5 4 8} B {2 6 7 3}}}]
set found {}
foreach link [dict get $plan links] {
    lappend found [list [dict get $link letter] [dict get $link side] [dict get $link left] \
        [dict get $link right] [dict get $link level]]
}
set expected {{A top 1 5 0} {B top 2 6 1} {B top 3 7 2} {A top 4 8 3} {A bottom 4 5 0} {B bottom 6 7 0}}
testing::record res_array:plan_links \
    [expr {[lsort $found] eq [lsort $expected] ? "" : "links {$found}, expected {$expected}"}]
testing::record res_array:plan_ends \
    [expr {[dict get $plan ends] eq {A {1 8} B {2 3}} ? "" : "ends {[dict get $plan ends]}"}]
testing::record res_array:plan_levels \
    [expr {[dict get $plan levels] eq {top 4 bottom 1} ? "" : "levels {[dict get $plan levels]}"}]

# Check that unequal wiring is refused whichever resistor has more of it
foreach {name row series pattern} {
    a_longer_links   DABBAABBAD {A {1 4 5 8} B {2 6 7 3}} {on the top side A has spans \{3 3\} .* but B has spans \{4 4\}}
    b_longer_links   DABBAABBAD {A {1 5 4 8} B {2 3 7 6}} {on the top side A has spans \{4 4\} .* but B has spans \{1 1\}}
    a_higher_level   DBABAD     {A {2 4} B {1 3}}         {on the top side A has spans \{2\} level sum 1 but B has spans \{2\} level sum 0}
    b_higher_level   DABABD     {A {1 3} B {2 4}}         {on the top side A has spans \{2\} level sum 0 but B has spans \{2\} level sum 1}
} {
    set refused [catch {$library eval [list primitives::res_array_plan $row $series]} message]
    testing::record res_array:plan_${name}_refused \
        [expr {$refused && [regexp -- $pattern $message] ? "" : "$name gave '$message'"}]
}

# Check that floorplans that do not fit their series are refused
foreach {name row series pattern} {
    no_dummies      ABBAABBA   {A {0 4 3 7} B {1 5 6 2}} {dummy unit D at each end}
    inner_dummy     DABDBAD    {A {1 5} B {2 4}}         {dummy unit D at each end}
    one_resistor    DAAD       {A {1 2}}                 {two or more resistors}
    unit_missing    DABBAABBAD {A {1 5 4} B {2 6 7 3}}   {series of A is \{1 5 4\}, but row .* has A at \{1 4 5 8\}}
    unit_twice      DABBAABBAD {A {1 5 5 8} B {2 6 7 3}} {series of A is \{1 5 5 8\}}
    unknown_letter  DABBAABBAD {A {1 5 4 8} C {2 6 7 3}} {series names \{A C\} but row .* holds \{A B\}}
    odd_units       DABBAABD   {A {1 4 5} B {2 3 6}}     {A has 3 units; an even count}
} {
    set refused [catch {$library eval [list primitives::res_array_plan $row $series]} message]
    testing::record res_array:plan_${name}_refused \
        [expr {$refused && [regexp -- $pattern $message] ? "" : "$name gave '$message'"}]
}

# Check that unit sizes and gaps under the kit minimum are refused
foreach {name params pattern} {
    narrow    {w 0.495 l 10.0}  {w = 0.495 um must be on the 5 nm grid and at least the kit minimum of 0.50 um}
    short     {w 2.0 l 0.495}   {l = 0.495 um must be on the 5 nm grid and at least the kit minimum of 0.50 um}
    off_grid  {w 2.002 l 10.0}  {w = 2.002 um must be on the 5 nm grid}
    garbled   {w two l 10.0}    {w = two um must be}
} {
    set refused [catch {$library eval [list primitives::rppd_unit_draw $params]} message]
    testing::record rppd_unit:${name}_refused \
        [expr {$refused && [string first $pattern $message] >= 0 ? "" : "$name gave '$message'"}]
}
foreach {name gap} {gap_under 0.815 gap_off_grid 0.822} {
    set params [list w 2.0 l 10.0 gap $gap row DABBAABBAD series {A {1 5 4 8} B {2 6 7 3}}]
    set refused [catch {$library eval [list primitives::res_array array $params]} message]
    testing::record res_array:${name}_refused \
        [expr {$refused && [string match "*gap = $gap um must be on the 5 nm grid and at least 0.82 um*" $message] ? "" : "$name gave '$message'"}]
}
interp delete $library
