# Mirror bench tests

# Compare the bench's figures with the second simulation
# Returns an empty string where they agree, else the reason.
proc mirrorCompare {bench second} {
    foreach key {ratio_error_pct current_ratio} {
        if {![dict exists $bench $key]} {
            return "the bench printed no $key"
        }
    }
    if {![dict exists $second second_i_out]} {
        return "the second simulation printed no second_i_out"
    }
    set ratio [expr {[dict get $second second_i_out] / 10e-6}]
    set error [expr {abs($ratio / 4.0 - 1) * 100}]
    puts [format "mirror bench: ratio %.5f error %.4f %%; second simulation: ratio %.5f error %.4f %%" \
        [dict get $bench current_ratio] [dict get $bench ratio_error_pct] $ratio $error]
    if {abs([dict get $bench current_ratio] / $ratio - 1) > 0.005} {
        return "current ratio [dict get $bench current_ratio] against $ratio"
    }
    if {abs([dict get $bench ratio_error_pct] - $error) > 0.1} {
        return "ratio error [dict get $bench ratio_error_pct] % against $error %"
    }
    return ""
}

set netlist [file join $testing::root cells tilers mirror_1to4_nmos.spice]
set benchText [testing::slurp [file join $testing::root benches mirror.sp]]

# Run the second simulation
lassign [testing::simulate mirror_second [testing::slurp [testing::case mirror_second.sp]] {}] \
    status output second
if {$status != 0} {
    testing::record mirror_bench:second_simulation_runs "ngspice exit status $status:\n$output"
    return
}
testing::record mirror_bench:second_simulation_runs ""

# Check the bench against it at the typical corner
lassign [testing::simulate mirror_bench $benchText [list $netlist]] status output figures
set problem [expr {$status == 0 ? [mirrorCompare $figures $second] : "ngspice exit status $status:\n$output"}]
testing::record mirror_bench:agrees_with_second_simulation $problem

# Check that planted bench bugs are caught
foreach bug {swapped halved} {
    set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mirror_${bug}_[pid].sp]
    lassign [testing::run [list patch -s -o $copy [file join $testing::root benches mirror.sp] \
        [testing::case mirror_$bug.patch]]] status output
    if {$status != 0} {
        testing::record mirror_bench:${bug}_bug_caught "patch failed: $output"
        continue
    }
    set buggy [testing::slurp $copy]
    file delete $copy
    lassign [testing::simulate mirror_$bug $buggy [list $netlist]] status output figures
    set problem [expr {$status == 0 ? [mirrorCompare $figures $second] : ""}]
    testing::record mirror_bench:${bug}_bug_caught \
        [expr {$status != 0 ? "ngspice exit status $status" : ($problem eq "" ? "the comparison passes the planted bug" : "")}]
}

# Refuse a bench output without its figure
testing::record mirror_bench:missing_figure_fails \
    [expr {[mirrorCompare {current_ratio 4.0} $second] ne "" ? "" : "a bench without ratio_error_pct passes"}]
