# Netlist for the kit's KLayout LVS

namespace eval cdl {
    # Kit devices by model: card letter and node count
    # The kit's LVS reader (rule_decks/custom_reader.lvs) builds its devices
    # from these letters only; it reads an X card of a kit device as a call of
    # an empty subcircuit.
    variable devices {
        sg13_hv_nmos {M 4}
        sg13_hv_pmos {M 4}
        rppd         {R 3}
        cap_cmim     {C 2}
        dantenna     {D 2}
        dpantenna    {D 2}
    }
}

proc cdl::fail {reason} {
    puts stderr "cdl_netlist FAIL: $reason"
    exit 1
}

# Read the cards of one schematic
# Joins continuation lines and returns a list of {line text} pairs, comments
# and blank lines included.
proc cdl::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set cards {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line]} {
            if {![llength $cards] || [string match {[*]*} [lindex $cards end 1]]} {
                fail "$path line $number: continuation line without a card before it"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# Collect the subcircuits of all schematics with their port counts
proc cdl::subcircuits {schematics} {
    set ports [dict create]
    foreach path $schematics {
        foreach card [cards $path] {
            lassign $card number line
            if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
                set name [string tolower $name]
                if {[string first = $rest] >= 0} {
                    fail "$path line $number: subcircuit $name takes parameters, which the converter does not handle"
                }
                if {[dict exists $ports $name]} {
                    fail "$path line $number: subcircuit $name is defined twice"
                }
                dict set ports $name [llength $rest]
            }
        }
    }
    return $ports
}

# Convert one instance card
# Returns the converted line, or a comment line for a dummy that is left out.
proc cdl::instance {where line ports} {
    variable devices

    # Split into name, nodes, model and parameters
    regsub -all {\s*=\s*} $line = line
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    set positional {}
    set parameters {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            if {![regexp {^[A-Za-z_]\w*=\S+$} $field]} {
                fail "$where: cannot read parameter '$field' of $name"
            }
            lappend parameters $field
        } elseif {[llength $parameters]} {
            fail "$where: '$field' of $name follows its parameters"
        } else {
            lappend positional $field
        }
    }
    if {[llength $positional] < 2} {
        fail "$where: $name has no nodes and model"
    }
    set model [string tolower [lindex $positional end]]
    set nodes [lrange $positional 0 end-1]

    # Keep a call of an own subcircuit
    # KLayout's reader takes parameters on a call into the subcircuit's name,
    # so that a call with m=2 calls an empty subcircuit of another name.
    if {[dict exists $ports $model]} {
        if {[llength $nodes] != [dict get $ports $model]} {
            fail "$where: $name gives [llength $nodes] nodes to $model, which has [dict get $ports $model] ports"
        }
        if {[llength $parameters]} {
            fail "$where: $name passes {$parameters} to the own subcircuit $model; repeat the instance instead"
        }
        return $line
    }

    # Convert a kit device
    if {![dict exists $devices $model]} {
        fail "$where: cannot convert $name: $model is neither a kit device of the converter ([join [dict keys $devices] {, }]) nor a subcircuit of the schematics"
    }
    lassign [dict get $devices $model] letter count
    if {[llength $nodes] != $count} {
        fail "$where: $name gives [llength $nodes] nodes to $model, which has $count"
    }
    foreach key {w l} {
        if {[lsearch -nocase -glob $parameters $key=*] < 0} {
            fail "$where: $name has no $key=, which the kit's LVS would read as zero"
        }
    }

    # Leave out a dummy with all terminals on one net
    # The kit's LVS extracts no device from such a layout dummy, so the
    # netlist leaves it out too; a MOS dummy with its body apart stays.
    if {[llength [lsort -unique -nocase $nodes]] == 1} {
        return "* $name left out: all terminals on [lindex $nodes 0], which the kit's LVS extracts as no device"
    }
    return [join [concat $letter[string range $name 1 end] $nodes [list $model] $parameters]]
}

# Convert the schematics in order
proc cdl::convert {schematics} {
    set ports [subcircuits $schematics]
    set output [list "* Netlist for the kit's KLayout LVS, from [join $schematics {, }] by checks/cdl_netlist.tcl"]
    set tally [dict create devices 0 calls 0 dummies 0]
    foreach path $schematics {
        set inside ""
        foreach card [cards $path] {
            lassign $card number line
            set where "$path line $number"
            if {$line eq "" || [string match {[*]*} $line]} {
                lappend output $line
            } elseif {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
                if {$inside ne ""} {
                    fail "$where: .subckt $name inside $inside"
                }
                set inside $name
                lappend output $line
            } elseif {[regexp -nocase {^\.ends\M} $line]} {
                if {$inside eq ""} {
                    fail "$where: .ends without .subckt"
                }
                set inside ""
                lappend output $line
            } elseif {[regexp -nocase {^\.end$} $line]} {
                lappend output $line
            } elseif {[regexp -nocase {^x} $line]} {
                if {$inside eq ""} {
                    fail "$where: instance outside a subcircuit"
                }
                set converted [instance $where $line $ports]
                lappend output $converted
                if {[string match {[*]*} $converted]} {
                    dict incr tally dummies
                } elseif {[regexp -nocase {^x} $converted]} {
                    dict incr tally calls
                } else {
                    dict incr tally devices
                }
            } else {
                fail "$where: cannot convert '$line'; only X cards of kit devices and own subcircuits are converted"
            }
        }
        if {$inside ne ""} {
            fail "$path: subcircuit $inside has no .ends"
        }
    }
    list [join $output \n]\n $tally
}

# Write the netlist
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh checks/cdl_netlist.tcl OUTPUT SCHEMATIC ?SCHEMATIC ...?"
    exit 2
}
set schematics [lrange $argv 1 end]
lassign [cdl::convert $schematics] text tally
set output [lindex $argv 0]
set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
dict with tally {
    puts "cdl_netlist: wrote $output (kit devices $devices, own subcircuit calls $calls, shorted dummies left out $dummies)"
}
