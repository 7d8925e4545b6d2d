# Kit's KLayout LVS tests

set lvsFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] klayout_lvs_test_[pid]]
file delete -force $lvsFolder
file mkdir $lvsFolder

# Convert one case and return the exit status, the output and the cards
# The cards leave out blank lines and comments, except the lines that name a
# dummy left out.
proc cdlConvert {name} {
    set netlist [file join $::lvsFolder $name.cdl]
    lassign [testing::run [list [info nameofexecutable] [file join $testing::root checks cdl_netlist.tcl] \
        $netlist [testing::case $name.spice]]] status output
    set cards {}
    if {[file exists $netlist]} {
        foreach line [split [testing::slurp $netlist] \n] {
            if {$line ne "" && (![string match {[*]*} $line] || [regexp {^\* \S+ left out} $line])} {
                lappend cards $line
            }
        }
    }
    list $status $output $cards $netlist
}

# Check the cards of each device kind and of an own subcircuit call
foreach {name expected} {
    mos {
        {.subckt cdl_mos d g s vss vdd}
        {MN d g s vss sg13_hv_nmos w=2u l=0.5u ng=2}
        {MP d g s vdd sg13_hv_pmos w=4u l=0.5u ng=2}
        {ME s s s vss sg13_hv_nmos w=1u l=0.5u ng=2}
        {.ends}
    }
    rppd {
        {.subckt cdl_rppd a b vss}
        {RR a b vss rppd w=0.5u l=2u}
        {* XD left out: all terminals on vss, which the kit's LVS extracts as no device}
        {.ends}
    }
    cmim {
        {.subckt cdl_cmim top bot}
        {CC top bot cap_cmim w=2u l=2u}
        {* XD left out: all terminals on bot, which the kit's LVS extracts as no device}
        {.ends}
    }
    diodes {
        {.subckt cdl_diodes ant vdd vss}
        {DN vss ant dantenna w=0.48u l=0.48u}
        {DP ant vdd dpantenna w=0.48u l=0.48u}
        {.ends}
    }
    own_call {
        {.subckt cdl_own_call x y vss}
        {X1 x mid vss cdl_own_unit}
        {X2 mid y vss cdl_own_unit}
        {.ends}
        {.subckt cdl_own_unit a b vss}
        {RR a b vss rppd w=0.5u l=2u}
        {.ends}
    }
} {
    lassign [cdlConvert cdl_$name] status output cards
    if {$status != 0} {
        set problem "exit status $status:\n$output"
    } elseif {$cards ne [lrange $expected 0 end]} {
        set problem "cards:\n[join $cards \n]"
    } else {
        set problem ""
    }
    testing::record cdl_netlist:${name}_cards $problem
}

# Check that cards it cannot convert, a garbled and a missing schematic fail
foreach {name pattern} {
    nokit           {cdl_nokit.spice line 4: cannot convert XN: nokit_device is neither a kit device}
    mos_three_nodes {cdl_mos_three_nodes.spice line 4: XN gives 3 nodes to sg13_hv_nmos, which has 4$}
    own_m           {cdl_own_m.spice line 4: X1 passes \{m=2\} to the own subcircuit cdl_own_m_unit}
    no_ends         {cdl_no_ends.spice: subcircuit cdl_no_ends has no .ends$}
    missing         {cannot read .*cdl_missing.spice$}
} {
    lassign [cdlConvert cdl_$name] status output cards netlist
    set last [lindex [split [string trimright $output \n] \n] end]
    if {$status != 1} {
        set problem "exit status $status, expected 1:\n$output"
    } elseif {![regexp -- "^cdl_netlist FAIL: .*$pattern" $last]} {
        set problem "last line '$last' does not match '$pattern'"
    } elseif {[file exists $netlist]} {
        set problem "wrote $netlist all the same"
    } else {
        set problem ""
    }
    testing::record cdl_netlist:${name}_fails $problem
}

# Build the layouts into the work folder
set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set buildBefore [expr {[info exists ::env(BUILD)] ? [list $::env(BUILD)] : {}}]
set ::env(BUILD) [file join $lvsFolder build]
lassign [testing::run [list magic -dnull -noconsole -rcfile \
    [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $testing::root cells build.tcl]]] status output
set layout [file join $lvsFolder build gds pair_cc_nmos.gds]
testing::record klayout_lvs:layouts_built \
    [expr {$status == 0 && [regexp -line {^build: done$} $output] && [file exists $layout] ? "" : "magic exit status $status, or no done line or GDS:\n$output"}]

# Run the LVS target's script on one cell with the given environment
# Returns the exit status, the last line and the output.
proc lvsRun {name cell layout schematic {environment {}}} {
    set configuration [file join $::lvsFolder $name.toml]
    set channel [open $configuration w]
    puts $channel "\[library\]\ncells = \[\"$cell\"\]\nlayout = \"$layout\"\nschematic = \"$schematic\""
    close $channel
    dict for {key value} $environment {
        set ::env($key) $value
    }
    lassign [testing::run [list [info nameofexecutable] [file join $testing::root checks klayout_lvs.tcl] \
        $configuration]] status output
    dict for {key value} $environment {
        unset ::env($key)
    }
    puts "klayout_lvs $name: [lindex [split [string trimright $output \n] \n] end]"
    list $status [lindex [split [string trimright $output \n] \n] end] $output
}

# Compare a run's exit status, last line and output with the expected ones
proc lvsExpect {name status lastPattern outputPattern run} {
    lassign $run actual last output
    if {$actual != $status} {
        set problem "exit status $actual, expected $status:\n$output"
    } elseif {![regexp -- $lastPattern $last]} {
        set problem "last line '$last' does not match '$lastPattern'"
    } elseif {![regexp -line -- $outputPattern $output]} {
        set problem "output does not match '$outputPattern':\n$output"
    } else {
        set problem ""
    }
    testing::record klayout_lvs:$name $problem
}

# Check that the drawn pair matches its schematic
set schematic [file join $testing::root cells tilers pair_cc_nmos.spice]
lvsExpect pair_matches 0 {^lvs-klayout PASS: 1 of 1 cells match$} \
    {^lvs-klayout: pair_cc_nmos match, 3 devices extracted$} \
    [lvsRun pair_matches pair_cc_nmos $layout $schematic]

# Check that a planted schematic bug fails
set copy [file join $lvsFolder pair_cc_nmos.spice]
lassign [testing::run [list patch -s -o $copy $schematic [testing::case lvs_pair_wider_unit.patch]]] status output
if {$status != 0} {
    testing::record klayout_lvs:wider_unit_fails "patch failed: $output"
} else {
    lvsExpect wider_unit_fails 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
        {^lvs-klayout: pair_cc_nmos FAIL, netlists do not match} \
        [lvsRun wider_unit_fails pair_cc_nmos $layout $copy]
}

# Check that the resistors fail from Magic's GDS, which lacks EXTBlock
lvsExpect resistors_without_extblock_fail 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
    {^lvs-klayout: res_array_8 FAIL, netlists do not match} \
    [lvsRun resistors_without_extblock_fail res_array_8 [file join $lvsFolder build gds res_array_8.gds] \
        [file join $testing::root cells tilers res_array_8.spice]]

# Check that missing inputs, a report without verdict and a time-out fail
lvsExpect missing_layout_fails 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
    {^lvs-klayout: pair_cc_nmos FAIL, no layout .*lvs_missing.gds$} \
    [lvsRun missing_layout_fails pair_cc_nmos [testing::case lvs_missing.gds] $schematic]
lvsExpect missing_schematic_fails 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
    {^lvs-klayout: pair_cc_nmos FAIL, no schematic .*lvs_missing.spice$} \
    [lvsRun missing_schematic_fails pair_cc_nmos $layout [testing::case lvs_missing.spice]]
lvsExpect no_verdict_fails 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
    {^lvs-klayout: pair_cc_nmos FAIL, the report .*pair_cc_nmos.log has no verdict$} \
    [lvsRun no_verdict_fails pair_cc_nmos $layout $schematic [list LVS_SCRIPT [testing::case lvs_no_verdict.py]]]
lvsExpect time_out_fails 1 {^lvs-klayout FAIL: 1 of 1 cells$} \
    {^lvs-klayout: pair_cc_nmos FAIL, the run did not finish within 1 s} \
    [lvsRun time_out_fails pair_cc_nmos $layout $schematic {LVS_SECONDS 1}]

# Check that a garbled and a missing configuration fail
set configuration [file join $lvsFolder garbled.toml]
set channel [open $configuration w]
puts $channel "\[library\]\ncells = \"pair_cc_nmos\"\nlayout = \"$layout\"\nschematic = \"$schematic\""
close $channel
foreach {name path pattern} [list \
    garbled_configuration_fails $configuration {^lvs-klayout FAIL: .*garbled.toml: cells is no array} \
    missing_configuration_fails [testing::case lvs_missing.toml] {^lvs-klayout FAIL: cannot read .*lvs_missing.toml$}] {
    lassign [testing::run [list [info nameofexecutable] [file join $testing::root checks klayout_lvs.tcl] $path]] \
        status output
    lvsExpect $name 1 $pattern $pattern [list $status [lindex [split [string trimright $output \n] \n] end] $output]
}

# Remove the work folder
if {[llength $buildBefore]} {
    set ::env(BUILD) [lindex $buildBefore 0]
} else {
    unset ::env(BUILD)
}
file delete -force $lvsFolder
