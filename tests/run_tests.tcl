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

# Run a check on one case and compare status, last line and output
proc testing::expectCheck {name script file status lastPattern {outputPattern ""}} {
    variable root
    set command [list [info nameofexecutable] [file join $root checks $script] $file]
    lassign [run $command] actual output
    set last [lindex [split [string trimright $output \n] \n] end]
    set problem ""
    if {$actual != $status} {
        set problem "exit status $actual, expected $status; last line: $last"
    } elseif {![regexp -- $lastPattern $last]} {
        set problem "last line '$last' does not match '$lastPattern'"
    } elseif {$outputPattern ne "" && ![regexp -line -- $outputPattern $output]} {
        set problem "output does not match '$outputPattern':\n$output"
    }
    record $name $problem
}

proc testing::case {name} {
    variable root
    file join $root tests cases $name
}

# Source the test files
set files [lsort [concat \
    [glob -nocomplain -directory [file join $testing::root tests] checks_*.tcl] \
    [glob -nocomplain -directory [file join $testing::root tests] *_test.tcl]]]
foreach file [lsort -unique $files] {
    puts "run: [file tail $file]"
    flush stdout
    if {[catch {namespace eval :: [list source $file]} message]} {
        testing::record [file tail $file] "error while running: $message"
    }
}

puts "listed misses: $testing::missed"
puts "$testing::passed passed, $testing::failed failed"
exit [expr {$testing::failed > 0}]
