# Resistor bench tests

# Read one number from the text, or stop naming what is missing
proc resistorsParameter {text pattern what} {
    if {![regexp -line -- $pattern $text -> value] || ![string is double -strict $value]} {
        error "no $what in the kit's resistor models"
    }
    return $value
}

# Compute one rppd unit's resistance in ohms from the kit's typical corner
# file and its resistor model file, for w and l in um
proc resistorsUnit {corners models w l} {
    if {![regexp {(?s)\.LIB res_typ\n(.*?)\.ENDL res_typ} $corners -> typical]} {
        error "no res_typ section in the kit's corner file"
    }
    set sheet [resistorsParameter $typical {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)} "rsh_rppd in res_typ"]
    if {![regexp {(?s)\.subckt rppd (.*?)\.ends rppd} $models -> device]} {
        error "no rppd subcircuit in the kit's resistor models"
    }
    set drawn [resistorsParameter $device {^\+weff=w\+(\S+)} "weff of rppd"]
    set offset [resistorsParameter $device {^\+xw=(\S+)} "xw of res_rppd"]
    set head [resistorsParameter $device {^\+rzspec=(\S+)} "rzspec of rppd"]

    # Body of l / weff squares, and a head of rzspec / w at each end
    set width [expr {$w + $drawn * 1e6 + $offset}]
    return [expr {$sheet * $l / $width + 2 * $head / ($w * 1e-6)}]
}

# Compare the bench's figures with the hand values of both resistors
# Returns an empty string where they agree, else the reason.
proc resistorsCompare {bench handA handB} {
    foreach key {ratio_error_pct r_a_ohm r_b_ohm} {
        if {![dict exists $bench $key]} {
            return "the bench printed no $key"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} [dict get $bench $key]]} {
            return "the bench printed $key = [dict get $bench $key], which is no number"
        }
    }
    dict with bench {}
    puts [format "resistor bench: A %.2f ohm, B %.2f ohm, error %.6f %%; hand: A %.2f ohm, B %.2f ohm" \
        $r_a_ohm $r_b_ohm $ratio_error_pct $handA $handB]

    # Each resistor within 2 %, under the 2.6 % that the heads add
    foreach name {A B} measured [list $r_a_ohm $r_b_ohm] expected [list $handA $handB] {
        if {abs($measured / $expected - 1) > 0.02} {
            return "resistor $name is $measured ohm against $expected ohm by hand"
        }
    }

    # The ratio error against both the bench's values and the hand values
    set own [expr {abs($r_a_ohm / $r_b_ohm - 1) * 100}]
    if {abs($ratio_error_pct - $own) > 1e-4} {
        return "ratio error $ratio_error_pct % against $own % from the bench's own values"
    }
    set hand [expr {abs($handA / $handB - 1) * 100}]
    if {abs($ratio_error_pct - $hand) > 0.1} {
        return "ratio error $ratio_error_pct % against $hand % by hand"
    }
    return ""
}

set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set models [file join $pdkRoot ihp-sg13g2 libs.tech ngspice models]
set netlist [file join $testing::root cells tilers res_array_8.spice]
set benchText [testing::slurp [file join $testing::root benches resistors.sp]]

# Work out each resistor by hand: four units of w = 2 um, l = 10 um in series
set corners [testing::slurp [file join $models cornerRES.lib]]
set modelText [testing::slurp [file join $models resistors_mod.lib]]
if {[catch {expr {4 * [resistorsUnit $corners $modelText 2.0 10.0]}} hand]} {
    testing::record resistors_bench:hand_calculation $hand
    return
}
testing::record resistors_bench:hand_calculation ""

# Check the bench against it on the schematic at the typical corner
lassign [testing::simulate resistors_bench $benchText [list $netlist]] status output figures
set problem [expr {$status == 0 ? [resistorsCompare $figures $hand $hand] : "ngspice exit status $status:\n$output"}]
testing::record resistors_bench:agrees_with_hand_calculation $problem

# Check that planted bench bugs are caught
foreach bug {doubled wrong_end} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] resistors_${bug}_[pid].sp]
    lassign [testing::run [list patch -s -o $copy [file join $testing::root benches resistors.sp] \
        [testing::case resistors_$bug.patch]]] status output
    if {$status != 0} {
        testing::record resistors_bench:${bug}_bug_caught "patch failed: $output"
        continue
    }
    set buggy [testing::slurp $copy]
    file delete $copy
    lassign [testing::simulate resistors_$bug $buggy [list $netlist]] status output figures
    set problem [expr {$status == 0 ? [resistorsCompare $figures $hand $hand] : ""}]
    testing::record resistors_bench:${bug}_bug_caught \
        [expr {$status != 0 ? "ngspice exit status $status" : ($problem eq "" ? "the comparison passes the planted bug" : "")}]
}

# Check the comparison just inside and just past its limits: both resistors
# against the hand value, then each one against the other
foreach {name scaleA scaleB expected} {
    both_high_inside  1.019  1.019  pass
    both_high_past    1.021  1.021  fail
    both_low_inside   0.981  0.981  pass
    both_low_past     0.979  0.979  fail
    a_ratio_inside    1.0009 1      pass
    a_ratio_past      1.0011 1      fail
    b_ratio_inside    1      1.0009 pass
    b_ratio_past      1      1.0011 fail
} {
    set r_a [expr {$hand * $scaleA}]
    set r_b [expr {$hand * $scaleB}]
    set bench [dict create r_a_ohm $r_a r_b_ohm $r_b ratio_error_pct [expr {abs($r_a / $r_b - 1) * 100}]]
    set problem [resistorsCompare $bench $hand $hand]
    set outcome [expr {$problem eq "" ? "pass" : "fail"}]
    testing::record resistors_bench:compare_$name \
        [expr {$outcome eq $expected ? "" : "the comparison gives $outcome, expected $expected: $problem"}]
}

# Check the ratio error against the bench's own values just inside and past 1e-4 points
foreach {name offset expected} {own_inside 0.9e-4 pass own_past 1.1e-4 fail} {
    set bench [dict create r_a_ohm $hand r_b_ohm $hand ratio_error_pct $offset]
    set outcome [expr {[resistorsCompare $bench $hand $hand] eq "" ? "pass" : "fail"}]
    testing::record resistors_bench:compare_$name \
        [expr {$outcome eq $expected ? "" : "the comparison gives $outcome, expected $expected"}]
}

# Refuse bench output without a figure or with a garbled one
foreach {name bench} [list \
    missing_figure [dict create r_a_ohm $hand ratio_error_pct 0] \
    garbled_figure [dict create r_a_ohm $hand r_b_ohm nan ratio_error_pct 0] \
] {
    testing::record resistors_bench:${name}_fails \
        [expr {[resistorsCompare $bench $hand $hand] ne "" ? "" : "the comparison passes $name"}]
}

# Refuse model files that lack a parameter of the hand calculation
foreach {name cornerText text pattern} [list \
    no_typical_corner [string map {".LIB res_typ" ".LIB res_nokit"} $corners] $modelText "no res_typ section" \
    no_head_value     $corners [regsub -all -line {^\+rzspec=.*$} $modelText ""] "no rzspec of rppd" \
    missing_files     "" "" "no res_typ section" \
] {
    set refused [catch {resistorsUnit $cornerText $text 2.0 10.0} message]
    testing::record resistors_bench:hand_${name}_fails \
        [expr {$refused && [string first $pattern $message] >= 0 ? "" : "gave '$message'"}]
}
