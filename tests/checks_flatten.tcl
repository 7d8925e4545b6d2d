# Flatten script tests

# Run the flatten script on one layout
proc flattenRun {layout outputFolder} {
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set rcFile [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(LAYOUT) $layout
    set ::env(OUTDIR) $outputFolder
    set result [testing::run [list magic -dnull -noconsole -rcfile $rcFile \
        [file join $testing::root checks flatten.tcl]]]
    unset ::env(LAYOUT) ::env(OUTDIR)
    return $result
}

# Work in a fresh folder
set outputFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flatten_test_[pid]]
file delete -force $outputFolder

# Flatten a layout with a subcell
if {[auto_execok magic] eq ""} {
    testing::record flatten:hierarchical_layout "magic is not on the PATH"
} else {
    lassign [flattenRun [testing::case closure_not_flat.mag] $outputFolder] status output
    set flat [file join $outputFolder closure_not_flat_flat.mag]
    set problem ""
    if {$status != 0} {
        set problem "exit status $status:\n$output"
    } elseif {![regexp -line {^flatten: done$} $output]} {
        set problem "no line flatten: done:\n$output"
    } elseif {![file exists $flat] || ![file exists [file rootname $flat].ext]} {
        set problem "no flat layout or extraction in $outputFolder"
    } else {
        set channel [open $flat r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^use } $text]} {
            set problem "flat layout still has use lines"
        }
    }
    testing::record flatten:hierarchical_layout $problem
    if {$problem eq ""} {
        testing::expectCheck flatten:flat_ring_passes ring_closure.tcl $flat 0 {^ring_closure PASS$} \
            {^ring 1 ptap bbox 0\.000 0\.000 20\.000 20\.000 um closed yes contacts 4 }
    }

    # Refuse a missing layout
    lassign [flattenRun [testing::case closure_missing.mag] $outputFolder] status output
    testing::record flatten:missing_layout_fails [expr {$status != 0 ? "" : "exit status 0 for a missing layout"}]

    # Write a file that Magic cannot read although it ends like a layout
    set unreadable [file join $outputFolder unreadable closure_unreadable.mag]
    file mkdir [file dirname $unreadable]
    set channel [open $unreadable w]
    puts $channel "not a layout\n<< end >>"
    close $channel

    # Refuse a truncated and an unreadable layout, and stop at a Tcl error
    # The output folder of the last run lies under a plain file, so that file
    # mkdir raises a Tcl error.
    foreach {name layout folder pattern} [list \
        truncated_layout_fails [testing::case closure_truncated.mag] $outputFolder {does not end in << end >>} \
        unreadable_layout_fails $unreadable $outputFolder {Magic cannot load layout .*closure_unreadable.mag} \
        tcl_error_fails [testing::case closure_ring_closed.mag] [file join $unreadable flat] {^flatten: failed: can't create directory}] {
        lassign [flattenRun $layout $folder] status output
        if {$status == 0} {
            set problem "exit status 0:\n$output"
        } elseif {[regexp -line {^flatten: done$} $output]} {
            set problem "printed flatten: done:\n$output"
        } elseif {![regexp -line -- $pattern $output]} {
            set problem "output does not match '$pattern':\n$output"
        } else {
            set problem ""
        }
        testing::record flatten:$name $problem
    }
}

# Remove the work folder
file delete -force $outputFolder
