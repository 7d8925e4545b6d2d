# Flatten and extract a layout

# Read the layout and output paths
foreach name {LAYOUT OUTDIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flatten: environment variable $name is not set"
        exit 2
    }
}
set layout [file normalize $env(LAYOUT)]
set outputFolder [file normalize $env(OUTDIR)]
if {![file readable $layout]} {
    puts stderr "flatten: cannot read layout $layout"
    exit 1
}
file mkdir $outputFolder
set cell [file rootname [file tail $layout]]
set flatCell ${cell}_flat

# Remove stale outputs
file delete $outputFolder/$flatCell.mag $outputFolder/$flatCell.ext

# Load with subcells from the layout folder
puts "flatten: loading $layout"
addpath [file dirname $layout]
load $layout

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
        puts stderr "flatten: $outputFolder/$flatCell.$suffix was not written"
        exit 1
    }
}
quit -noprompt
