# Flatten and extract a layout

foreach name {LAYOUT OUTDIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flatten: environment variable $name is not set"
        exit 2
    }
}
set layout [file normalize $env(LAYOUT)]
set outdir [file normalize $env(OUTDIR)]
if {![file readable $layout]} {
    puts stderr "flatten: cannot read layout $layout"
    exit 1
}
file mkdir $outdir
set cell [file rootname [file tail $layout]]
set flatcell ${cell}_flat

# Remove stale outputs
file delete $outdir/$flatcell.mag $outdir/$flatcell.ext

# Load with subcells from the layout folder
puts "flatten: loading $layout"
addpath [file dirname $layout]
load $layout

# Write flat copy
puts "flatten: writing $outdir/$flatcell.mag"
flatten $flatcell
load $flatcell
save $outdir/$flatcell

# Extract flat copy
# Magic writes the .ext into the working folder, so work from the output folder.
puts "flatten: extracting $outdir/$flatcell.ext"
cd $outdir
extract all

# Confirm both outputs
foreach suffix {mag ext} {
    if {![file exists $outdir/$flatcell.$suffix]} {
        puts stderr "flatten: $outdir/$flatcell.$suffix was not written"
        exit 1
    }
}
quit -noprompt
