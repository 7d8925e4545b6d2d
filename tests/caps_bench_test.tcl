# Capacitor bench tests

# Read the kit's cap_cmim area and perimeter values at one corner
# The corner section of cornerCAP.lib sets cap_carea, and the model cmim_core
# in capacitors_mod.lib takes CJ=cap_carea and a fixed CJSW. The kit passes w
# and l to cmim_core in um, so CJ is in F/um^2 and CJSW in F/um. Returns a
# dict with carea and cjsw, or stops with an error naming what is missing.
proc capsKitValues {corner} {
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdkRoot ihp-sg13g2 libs.tech ngspice models]

    # Find the corner's cap_carea
    set text [testing::slurp [file join $models cornerCAP.lib]]
    if {![regexp -nocase "\\n\\.LIB $corner\\s*\\n(.*?)\\n\\.ENDL $corner\\M" $text -> section]} {
        error "no section .LIB $corner in cornerCAP.lib"
    }
    if {![regexp -nocase {\.param\s+cap_carea\s*=\s*([-+0-9.eE*]+)} $section -> product]} {
        error "no cap_carea in the section $corner of cornerCAP.lib"
    }
    set carea 1.0
    foreach factor [split $product *] {
        if {![string is double -strict $factor]} {
            error "cap_carea = $product in the section $corner is not a product of numbers"
        }
        set carea [expr {$carea * $factor}]
    }

    # Find CJSW of the model, and check that CJ is cap_carea
    set text [testing::slurp [file join $models capacitors_mod.lib]]
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+C\s*\((.*)\)} $text -> model]} {
        error "no model cmim_core in capacitors_mod.lib"
    }
    if {![regexp -nocase {\mCJ\s*=\s*cap_carea\M} $model]} {
        error "cmim_core does not take CJ=cap_carea: $model"
    }
    if {![regexp -nocase {\mCJSW\s*=\s*([-+0-9.eE]+)} $model -> cjsw] || ![string is double -strict $cjsw]} {
        error "cmim_core has no number for CJSW: $model"
    }
    dict create carea $carea cjsw $cjsw
}

# Compare the bench's figures with the hand calculation
# Returns an empty string where they agree, else the reason.
proc capsCompare {figures unitFf countA countB} {
    foreach key {ratio_error_pct c_a_ff c_b_ff} {
        if {![dict exists $figures $key]} {
            return "the bench printed no $key"
        }
    }
    dict with figures {}
    set handA [expr {$countA * $unitFf}]
    set handB [expr {$countB * $unitFf}]
    set fromCurrents [expr {abs($c_a_ff / $c_b_ff - 1) * 100}]
    puts [format "caps bench: c_a %.3f fF c_b %.3f fF ratio error %.5f %%; hand: c_a %.3f fF c_b %.3f fF ratio error %.5f %%" \
        $c_a_ff $c_b_ff $ratio_error_pct $handA $handB [expr {abs($handA / $handB - 1) * 100}]]
    foreach name {a b} bench [list $c_a_ff $c_b_ff] hand [list $handA $handB] {
        if {abs($bench / $hand - 1) > 0.01} {
            return "c_${name}_ff = $bench fF against $hand fF by hand"
        }
    }
    if {abs($ratio_error_pct - $fromCurrents) > 0.01} {
        return "ratio_error_pct = $ratio_error_pct % against $fromCurrents % from c_a_ff and c_b_ff"
    }
    return ""
}

# Compute one unit by hand from the drawn size and the kit's values
set library [interp create]
$library eval [list source [file join $testing::root cells library.tcl]]
set drawn [$library eval primitives::cap_array_4x4_params]
interp delete $library
set w [dict get $drawn w]
set l [dict get $drawn l]
set letters [join [dict get $drawn rows] ""]
set kit [capsKitValues cap_typ]
set unitFf [expr {([dict get $kit carea] * $w * $l + [dict get $kit cjsw] * 2 * ($w + $l)) * 1e15}]
puts [format "caps bench: unit of %.3f um by %.3f um, %.4f fF by hand" $w $l $unitFf]

# Netlists with their unit counts of A and B
set netlists [list \
    schematic [file join $testing::root cells tilers cap_array_4x4.spice] \
        [regexp -all A $letters] [regexp -all B $letters] \
    a_larger [testing::case caps_a_larger.spice] 8 7 \
    b_larger [testing::case caps_b_larger.spice] 7 8]
set benchText [testing::slurp [file join $testing::root benches caps.sp]]

# Check the bench against the hand calculation at the typical corner
foreach {name netlist countA countB} $netlists {
    lassign [testing::simulate caps_$name $benchText [list $netlist]] status output figures
    set problem [expr {$status == 0 ? [capsCompare $figures $unitFf $countA $countB] : "ngspice exit status $status:\n$output"}]
    testing::record caps_bench:${name}_agrees_with_hand $problem
}

# Check that planted bench bugs are caught
foreach bug {swapped doubled} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] caps_${bug}_[pid].sp]
    lassign [testing::run [list patch -s -o $copy [file join $testing::root benches caps.sp] \
        [testing::case caps_$bug.patch]]] status output
    if {$status != 0} {
        testing::record caps_bench:${bug}_bug_caught "patch failed: $output"
        continue
    }
    set buggy [testing::slurp $copy]
    file delete $copy
    set problem "the comparison passes the planted bug on every netlist"
    foreach {name netlist countA countB} $netlists {
        lassign [testing::simulate caps_${bug}_$name $buggy [list $netlist]] status output figures
        if {$status != 0} {
            set problem "ngspice exit status $status on $name"
            break
        }
        if {[capsCompare $figures $unitFf $countA $countB] ne ""} {
            set problem ""
        }
    }
    testing::record caps_bench:${bug}_bug_caught $problem
}

# Refuse a bench output without its figure and a corner the kit lacks
testing::record caps_bench:missing_figure_fails \
    [expr {[capsCompare {c_a_ff 817.0 c_b_ff 817.0} $unitFf 8 8] ne "" ? "" : "a bench without ratio_error_pct passes"}]
testing::record caps_bench:nokit_corner_fails \
    [expr {[catch {capsKitValues cap_nokit} message] && [string match "no section .LIB cap_nokit *" $message] ? "" : "the corner cap_nokit gave '$message'"}]
