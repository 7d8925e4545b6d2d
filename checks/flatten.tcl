# Flatten and extract a layout

# Stop Magic with a message and a non-zero status
# Magic exits with status 0 at quit and after a Tcl error at the top level of
# its script, so every failure must end in exit.
proc flattenFailed {message {status 1}} {
    puts stderr "flatten: $message"
    exit $status
}

# Run the script inside catch
if {[catch {
    # Read the layout and output paths
    foreach name {LAYOUT OUTDIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            flattenFailed "environment variable $name is not set" 2
        }
    }
    set layout [file normalize $env(LAYOUT)]
    set outputFolder [file normalize $env(OUTDIR)]
    if {![file readable $layout]} {
        flattenFailed "cannot read layout $layout"
    }
    file mkdir $outputFolder
    set cell [file rootname [file tail $layout]]
    set flatCell ${cell}_flat

    # Remove stale outputs
    file delete $outputFolder/$flatCell.mag $outputFolder/$flatCell.ext

    # Refuse a layout that Magic would read only in part
    # Magic keeps the part that it read before a missing end line and reports
    # the format error on its console alone.
    set channel [open $layout r]
    set last [lindex [split [string trimright [read $channel]] \n] end]
    close $channel
    if {$last ne "<< end >>"} {
        flattenFailed "layout $layout does not end in << end >>"
    }

    # Load with subcells from the layout folder
    # A file that Magic cannot read gives no Tcl error but a new empty cell,
    # which alone has a zero timestamp.
    puts "flatten: loading $layout"
    addpath [file dirname $layout]
    load $layout
    if {[cellname timestamp $cell] == 0} {
        flattenFailed "Magic cannot load layout $layout"
    }

    # Write flat copy
    puts "flatten: writing $outputFolder/$flatCell.mag"
    flatten $flatCell
    load $flatCell
    save $outputFolder/$flatCell

    # Extract flat copy
    # Magic writes the .ext into the working folder, so work from the output folder.
    puts "flatten: extracting $outputFolder/$flatCell.ext"
    cd $outputFolder
    extract all

    # Confirm both outputs
    foreach suffix {mag ext} {
        if {![file exists $outputFolder/$flatCell.$suffix]} {
            flattenFailed "$outputFolder/$flatCell.$suffix was not written"
        }
    }
} message]} {
    flattenFailed "failed: $message"
}
puts "flatten: done"
quit -noprompt
