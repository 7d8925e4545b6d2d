# Kit's KLayout LVS on the built layouts

namespace eval lvs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [expr {[info exists ::env(BUILD)] && $::env(BUILD) ne "" ? $::env(BUILD) : "build"}]
    variable pdkRoot [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable script [expr {[info exists ::env(LVS_SCRIPT)] && $::env(LVS_SCRIPT) ne "" ? $::env(LVS_SCRIPT)
        : [file join $pdkRoot ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]}]

    # Wall-clock limit of one run, about 60 times the longest run seen
    # The kit's script takes no count limit, so a time-out is the only bound.
    variable seconds [expr {[info exists ::env(LVS_SECONDS)] ? $::env(LVS_SECONDS) : 300}]
}

proc lvs::fail {reason} {
    puts "lvs-klayout FAIL: $reason"
    exit 1
}

# Read the cells of a signoff configuration
# Reads the keys cells, layout and schematic of [library] and name, layout and
# schematic of each [[cell]]. Returns a list of {cell layout schematic}.
proc lvs::configuration {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join arrays that run over several lines
    regsub -all {\[\s*\n} $text {[} text
    regsub -all {,\s*\n\s*} $text {, } text

    set table ""
    set library [dict create]
    set overrides {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {[regexp {^\[\[\s*(\S+)\s*\]\]$} $line -> name] || [regexp {^\[\s*(\S+)\s*\]$} $line -> name]} {
            set table $name
            if {$table eq "cell"} {
                lappend overrides [dict create]
            }
            continue
        }
        if {$table ni {library cell}} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*?)$} $line -> key value]} {
            fail "$path: cannot read '$line' in \[$table\]"
        }
        if {$key ni {cells name layout schematic}} {
            continue
        }
        if {$key eq "cells"} {
            if {![regexp {^\[(.*)\]$} $value -> items]} {
                fail "$path: cells is no array: $value"
            }
            set value {}
            foreach item [split $items ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {![regexp {^"([^"]+)"$} $item -> cell]} {
                    fail "$path: cannot read cell '$item'"
                }
                lappend value $cell
            }
        } elseif {![regexp {^"([^"]*)"$} $value -> value]} {
            fail "$path: $key is no string: $value"
        }
        if {$table eq "library"} {
            dict set library $key $value
        } else {
            lset overrides end [dict merge [lindex $overrides end] [dict create $key $value]]
        }
    }

    # Fill in each cell's paths
    foreach key {cells layout schematic} {
        if {![dict exists $library $key]} {
            fail "$path: \[library\] has no $key"
        }
    }
    if {![llength [dict get $library cells]]} {
        fail "$path: \[library\] lists no cells"
    }
    set names [dict get $library cells]
    foreach override $overrides {
        if {![dict exists $override name]} {
            fail "$path: a \[\[cell\]\] has no name"
        }
        if {[dict get $override name] ni $names} {
            lappend names [dict get $override name]
        }
    }
    set cells {}
    foreach cell $names {
        set paths [dict filter $library key layout schematic]
        foreach override $overrides {
            if {[dict exists $override name] && [dict get $override name] eq $cell} {
                set paths [dict merge $paths [dict filter $override key layout schematic]]
            }
        }
        dict for {key pattern} $paths {
            set value [string map [list \{cell\} $cell] $pattern]
            if {[regexp {[$\{]} $value]} {
                fail "$path: $key of $cell is '$value', with a placeholder that this check does not fill in"
            }
            dict set paths $key $value
        }
        lappend cells [list $cell [dict get $paths layout] [dict get $paths schematic]]
    }
    return $cells
}

# Run the kit's LVS on one cell
# Returns {match N} with the number of devices extracted where the netlists
# match, else {fail reason}.
proc lvs::check {cell layout schematic} {
    variable root
    variable build
    variable script
    variable seconds

    # Take a .mag layout from the GDS that the build writes beside it
    if {$layout eq ""} {
        return [list fail "the configuration gives no layout"]
    }
    if {[file extension $layout] eq ".mag"} {
        set layout [file join $build gds $cell.gds]
    }
    foreach {what path} [list layout $layout schematic $schematic] {
        if {![file isfile $path]} {
            return [list fail "no $what $path"]
        }
    }

    # Write the netlist in an empty run folder
    set folder [file join $build lvs-klayout $cell]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder $cell.cdl]
    if {[catch {exec [info nameofexecutable] [file join $root checks cdl_netlist.tcl] $netlist $schematic 2>@1} message]} {
        return [list fail "no netlist: $message"]
    }

    # Run the script with a time-out and no input
    set log [file join $folder run.log]
    set command [list timeout --kill-after=10 $seconds $::env(PYTHON_EXE) $script \
        --layout=[file normalize $layout] --netlist=[file normalize $netlist] \
        --run_dir=[file normalize $folder] --topcell=$cell --run_mode=flat]
    set status 0
    if {[catch {exec {*}$command < /dev/null >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list fail "cannot run $script: $message"]
        }
        set status [lindex $code 2]
    }
    if {$status == 124 || $status == 137} {
        return [list fail "the run did not finish within $seconds s (see $log)"]
    }
    if {$status != 0} {
        return [list fail "the run ended with exit status $status (see $log)"]
    }

    # Read the verdict from the deck's log and the report
    set report [file join $folder [file rootname [file tail $layout]].log]
    if {![file isfile $report]} {
        return [list fail "no report $report"]
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    set matched [regexp {INFO : Congratulations! Netlists match\.} $text]
    set differs [regexp {ERROR : Netlists don't match} $text]
    if {$matched && $differs} {
        return [list fail "the report $report says both match and no match"]
    }
    if {!$matched && !$differs} {
        return [list fail "the report $report has no verdict"]
    }
    set database [file join $folder [file rootname [file tail $layout]].lvsdb]
    if {![file isfile $database] || [file size $database] == 0} {
        return [list fail "no comparison database $database"]
    }
    if {$differs} {
        return [list fail "netlists do not match (see $report and $database)"]
    }

    # Count the devices that the layout gave
    set extracted [file join $folder [file rootname [file tail $layout]]_extracted.cir]
    if {![file isfile $extracted]} {
        return [list fail "no extracted netlist $extracted"]
    }
    set channel [open $extracted r]
    set text [read $channel]
    close $channel
    return [list match [regexp -all -line {^[MRCDQL]\S*\s} $text]]
}

# Check every cell of the configurations
if {![llength $argv]} {
    puts stderr "usage: tclsh checks/klayout_lvs.tcl CONFIGURATION ?CONFIGURATION ...?"
    exit 2
}
if {![info exists env(PYTHON_EXE)] || [catch {exec $env(PYTHON_EXE) -c "import klayout.db" 2>@1}]} {
    lvs::fail "PYTHON_EXE does not name a Python with the klayout module"
}
if {![file isfile $lvs::script]} {
    lvs::fail "no LVS script $lvs::script"
}
if {[auto_execok timeout] eq ""} {
    lvs::fail "timeout is not on the PATH"
}
set configurations [lmap path $argv {file normalize $path}]
cd $lvs::root
set cells {}
foreach path $configurations {
    set cells [concat $cells [lvs::configuration $path]]
}
set failed 0
foreach entry $cells {
    lassign $entry cell layout schematic
    puts "lvs-klayout: running $cell"
    flush stdout
    lassign [lvs::check $cell $layout $schematic] verdict detail
    if {$verdict eq "match"} {
        puts "lvs-klayout: $cell match, $detail devices extracted"
    } else {
        puts "lvs-klayout: $cell FAIL, $detail"
        incr failed
    }
    flush stdout
}
if {$failed} {
    lvs::fail "$failed of [llength $cells] cells"
}
puts "lvs-klayout PASS: [llength $cells] of [llength $cells] cells match"
