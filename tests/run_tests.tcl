# Test runner

namespace eval testing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable passed 0
    variable failed 0
    variable missed 0
    variable misses {}
}

# Read the listed misses, one test name a line
set channel [open [file join $testing::root tests misses] r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend testing::misses [lindex $line 0]
    }
}
close $channel

# Record one test result
# A listed miss that fails is counted apart and does not fail the run; one
# that passes fails the run, so that the list is kept up to date.
proc testing::record {name problem} {
    variable passed
    variable failed
    variable missed
    variable misses
    set listed [expr {[lsearch -exact $misses $name] >= 0}]
    if {$problem eq "" && !$listed} {
        incr passed
        puts "ok   $name"
    } elseif {$problem eq ""} {
        incr failed
        puts "FAIL $name: passes but is listed in tests/misses; remove it from the list"
    } elseif {$listed} {
        incr missed
        puts "MISS $name (listed): $problem"
    } else {
        incr failed
        puts "FAIL $name: $problem"
    }
    flush stdout
}

# Run a program and return its exit status and output
proc testing::run {command} {
    set channel [open |[concat $command [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 "$output\n$message"]
        }
        set status [lindex $code 2]
    }
    list $status $output
}

# Run make in a folder with some variables of the environment set
# MAKEFLAGS is cleared first, because a -i or -k of a make that runs the tests
# would reach this make and hide the failures under test.
proc testing::make {folder environment args} {
    set saved {}
    foreach name [concat {MAKEFLAGS MFLAGS MAKELEVEL} [dict keys $environment]] {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        set ::env($name) $value
    }
    set result [run [concat [list make -C $folder] $args]]
    dict for {name value} $environment {
        unset ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
    return $result
}

# Run a check on one case and compare status, last line and output
# Leading arguments go before the case file, and an empty file is left out.
proc testing::expectCheck {name script file status lastPattern {outputPattern ""} {leading {}}} {
    variable root
    set command [concat [list [info nameofexecutable] [file join $root checks $script]] $leading]
    if {$file ne ""} {
        lappend command $file
    }
    lassign [run $command] actual output
    set patterns [expr {$outputPattern eq "" ? {} : [list $outputPattern]}]
    record $name [judge $actual $output $status $lastPattern $patterns]
}

# Compare an exit status, the last line and every output pattern; returns the problem
proc testing::judge {actual output status lastPattern patterns} {
    set last [lindex [split [string trimright $output \n] \n] end]
    if {$actual != $status} {
        return "exit status $actual, expected $status; last line: $last"
    }
    if {![regexp -- $lastPattern $last]} {
        return "last line '$last' does not match '$lastPattern'"
    }
    foreach pattern $patterns {
        if {![regexp -line -- $pattern $output]} {
            return "output does not match '$pattern':\n$output"
        }
    }
    return ""
}

# Run an ngspice deck at the typical corner in its own folder
# The deck's title line is kept and the kit's models, the typical corner and the
# cell netlists follow it, as the sign-off run sets them. Returns the exit status,
# the output and a dictionary of every "name = number" line printed.
proc testing::simulate {name deck netlists} {
    variable root
    set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdkRoot ihp-sg13g2 libs.tech ngspice models]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] simulate_[pid] $name]
    file delete -force $folder
    file mkdir $folder
    if {[auto_execok ngspice] eq ""} {
        return [list -1 "ngspice is not on the PATH" {}]
    }

    # Copy the kit's start-up file with one thread
    set channel [open [file join $pdkRoot ihp-sg13g2 libs.tech ngspice .spiceinit] r]
    set init [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "$init\nset num_threads=1"
    close $channel

    # Put the typical corner under the title line
    set lines [split [string trimright $deck \n] \n]
    set header [list [lindex $lines 0] \
        ".lib $models/cornerMOShv.lib mos_tt" \
        ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".temp 27" ".param vdd=3.3"]
    foreach netlist $netlists {
        lappend header ".include [file normalize $netlist]"
    }
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $header [lrange $lines 1 end]] \n]
    close $channel

    # Run ngspice in batch mode
    set ::env(PDK) ihp-sg13g2
    set ::env(PDK_ROOT) $pdkRoot
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    lassign [run [list ngspice -b run.sp]] status output
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    if {$status == 0 && [regexp -line {^\s*(Error|error)\M} $output]} {
        set status 1
    }
    list $status $output $figures
}

# Read a file into a string
proc testing::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc testing::case {name} {
    variable root
    file join $root tests cases $name
}

# Source the test files
set files [lsort [concat \
    [glob -nocomplain -directory [file join $testing::root tests] checks_*.tcl] \
    [glob -nocomplain -directory [file join $testing::root tests] *_test.tcl]]]
set files [lsort -unique $files]

# Keep the files that the arguments name, where there are any
if {$argc > 0} {
    set chosen {}
    foreach pattern $argv {
        set matched [lmap file $files {
            if {![string match $pattern [file tail $file]]} continue
            set file
        }]
        if {![llength $matched]} {
            testing::record $pattern "no test file matches"
        }
        lappend chosen {*}$matched
    }
    set files [lsort -unique $chosen]
}
foreach file $files {
    puts "run: [file tail $file]"
    flush stdout
    if {[catch {namespace eval :: [list source $file]} message]} {
        testing::record [file tail $file] "error while running: $message"
    }
}

# Remove the simulation folders
file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] simulate_[pid]]

puts "listed misses: $testing::missed"
puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
