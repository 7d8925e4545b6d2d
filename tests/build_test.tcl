# Layout build tests

set buildFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] build_test_[pid]]
file delete -force $buildFolder

# Copy the Makefile and cells into a fresh folder
proc buildCopy {name} {
    set folder [file join $::buildFolder $name]
    file mkdir $folder
    file copy [file join $testing::root Makefile] [file join $testing::root cells] $folder
    return $folder
}

# Apply a planted bug from tests/cases to a copy
proc buildPatch {folder patch} {
    lassign [testing::run [list patch -p1 -s -d $folder -i [testing::case $patch]]] status output
    if {$status != 0} {
        return "patch $patch failed: $output"
    }
    return ""
}

# Run make in a copy and return the exit status and output
proc buildMake {folder args} {
    puts "build_test: make $args in [file tail $folder]"
    flush stdout
    testing::make $folder {} {*}$args
}

# List the layouts and the stamp left in a copy's build folder
proc buildLeft {folder} {
    set build [file join $folder build]
    concat [glob -nocomplain -directory [file join $build mag] *.mag] \
        [glob -nocomplain -directory [file join $build gds] *.gds] \
        [glob -nocomplain -directory $build layout.stamp]
}

# Judge a make run that must fail and name its reason
proc buildRefused {folder status output pattern} {
    if {$status <= 0} {
        return "exit status $status, expected a failure:\n$output"
    }
    if {![regexp -line -- $pattern $output]} {
        return "output does not match '$pattern':\n$output"
    }
    set left [buildLeft $folder]
    if {[llength $left]} {
        return "left behind: [join $left {, }]"
    }
    return ""
}

# Check the tools that the build needs
set missing {}
foreach tool {make magic klayout patch} {
    if {[auto_execok $tool] eq ""} {
        lappend missing $tool
    }
}
set refusal {^build: cap_array_4x4 failed: .*do not give A and B the same unit count and centroid}
if {[llength $missing]} {
    foreach name {off_centre_rows_fail good_layout_builds rebuild_off_centre_rows_fail
            quit_before_done_fails extblock_without_resistor_fails} {
        testing::record build:$name "not on the PATH: [join $missing {, }]"
    }
} else {
    # Build a floorplan that the tiler refuses into an empty build folder
    set folder [buildCopy off_centre]
    set problem [buildPatch $folder build_cap_rows_off_centre.patch]
    if {$problem eq ""} {
        lassign [buildMake $folder layout] status output
        set problem [buildRefused $folder $status $output $refusal]
    }
    testing::record build:off_centre_rows_fail $problem

    # Build the good layouts
    set folder [buildCopy rebuild]
    lassign [buildMake $folder layout] status output
    set stamp [file join $folder build layout.stamp]
    set resistors {^extblock: build/gds/res_array_8.gds has 10 EXTBlock shapes over 10 resistors$}
    if {$status != 0} {
        set problem "exit status $status:\n$output"
    } elseif {![regexp -line {^build: done$} $output] || ![regexp -line -- $resistors $output]} {
        set problem "no line build: done or no EXTBlock over res_array_8:\n$output"
    } elseif {![file exists $stamp]} {
        set problem "no $stamp"
    } else {
        set problem ""
    }
    testing::record build:good_layout_builds $problem

    # Give EXTBlock a GDS without a resistor
    set plain [file join $buildFolder protection_diodes.gds]
    set built [file join $folder build gds protection_diodes.gds]
    if {![file exists $built]} {
        testing::record build:extblock_without_resistor_fails "no $built from the good build"
    } else {
        file copy -force $built $plain
        lassign [testing::run [list klayout -b -r [file join $testing::root cells extblock.py] -rd gds=$plain]] \
            status output
        if {$status <= 0} {
            set problem "exit status $status, expected a failure:\n$output"
        } elseif {![regexp -line {^extblock: .*protection_diodes.gds has no poly resistor$} $output]} {
            set problem "no line naming the file without a resistor:\n$output"
        } else {
            set problem ""
        }
        testing::record build:extblock_without_resistor_fails $problem
    }

    # Rebuild over the good layouts with the refused floorplan
    set problem [buildPatch $folder build_cap_rows_off_centre.patch]
    if {$problem eq ""} {
        lassign [buildMake $folder -B layout] status output
        set problem [buildRefused $folder $status $output $refusal]
    }
    testing::record build:rebuild_off_centre_rows_fail $problem

    # Build with a script that quits before it writes anything
    set folder [buildCopy quits_early]
    set problem [buildPatch $folder build_quits_early.patch]
    if {$problem eq ""} {
        lassign [buildMake $folder layout] status output
        set problem [buildRefused $folder $status $output {^layout: the build stopped before build: done$}]
    }
    testing::record build:quit_before_done_fails $problem
}

# Remove the work folder
file delete -force $buildFolder
