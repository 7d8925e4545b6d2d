# Symmetry check on built and changed layouts

set pdkRoot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set rcFile [file join $pdkRoot ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set workFolder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] symmetry_layout_test_[pid]]
file delete -force $workFolder

# Problems the check reports, by the words of its messages
set symmetryProblems {
    reflection  {has no unit of \S+ or \S+ within 0\.005 um of its reflection through their common centroid}
    relation    {a half turn about the common centroid of \S+ and \S+ carries \d+ units onto their own device and \d+ onto the other}
    centroid    {centroids of \S+ and \S+ differ by}
    translation {no translation carries every unit of \S+ onto a unit of \S+ within 0\.005 um}
}

# Run a Magic script with some environment variables set
proc symmetryMagic {script settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set result [testing::run [list magic -dnull -noconsole -rcfile $::rcFile $script]]
    foreach {name value} $settings {
        unset ::env($name)
    }
    return $result
}

# Build every test instance of a source tree into a folder
proc symmetryBuild {sourceRoot buildFolder} {
    lassign [symmetryMagic [file join $sourceRoot cells build.tcl] [list BUILD $buildFolder]] status output
    if {$status != 0 || ![regexp -line {^build: done$} $output]} {
        return "build of $sourceRoot ended with status $status:\n$output"
    }
    return ""
}

# Put the device lines that hold a net first, or with !net those that do not
proc symmetryOrder {path first} {
    set lines [split [testing::slurp $path] \n]
    set net [string trimleft $first !]
    set indexes [lsearch -all -regexp $lines {^device }]
    set devices [lmap index $indexes {lindex $lines $index}]
    set holding [lsearch -all -inline -regexp $devices "\"$net\""]
    set others [lsearch -all -inline -not -regexp $devices "\"$net\""]
    set ordered [expr {[string index $first 0] eq "!" ? [concat $others $holding] : [concat $holding $others]}]
    foreach index $indexes line $ordered {
        lset lines $index $line
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Compare a check run with the expected verdict and problems
proc symmetryVerdict {status output expected} {
    set last [lindex [split [string trimright $output \n] \n] end]
    if {$expected eq "pass"} {
        if {$status != 0 || $last ne "centroid_symmetry PASS"} {
            return "expected a pass, got status $status: $last"
        }
        return ""
    }
    if {$status != 1 || ![string match "centroid_symmetry FAIL: *" $last]} {
        return "expected a failure, got status $status: $last"
    }
    set found {}
    foreach {kind pattern} $::symmetryProblems {
        if {[regexp -- $pattern $last]} {
            lappend found $kind
        }
    }
    set wanted [lsort [split $expected ,]]
    if {[lsort $found] ne $wanted} {
        return "expected problems {$wanted}, found {[lsort $found]}: $last"
    }
    return ""
}

# Read the cases
set cases {}
set number 0
foreach line [split [testing::slurp [testing::case symmetry_layouts.txt]] \n] {
    incr number
    if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
        continue
    }
    if {[llength $line] != 6} {
        testing::record symmetry_layout:case_line_$number "symmetry_layouts.txt line $number has [llength $line] fields, expected 6"
        continue
    }
    lappend cases $line
}

# Build the good instances
if {[auto_execok magic] eq ""} {
    testing::record symmetry_layout:build "magic is not on the PATH"
    return
}
set goodBuild [file join $workFolder good]
puts "symmetry_layout: building the test instances"
flush stdout
set problem [symmetryBuild $testing::root $goodBuild]
testing::record symmetry_layout:build $problem
if {$problem ne ""} {
    file delete -force $workFolder
    return
}

foreach case $cases {
    lassign $case name cell arrangement change first expected
    set caseFolder [file join $workFolder cases $name]
    set problem ""

    # Make the changed layout
    if {[catch {
        switch -glob -- $change {
            none {
                set magFolder [file join $goodBuild mag]
            }
            move:* {
                lassign [split $change :] - uses dx dy
                set magFolder [file join $caseFolder mag]
                file mkdir $magFolder
                foreach file [glob -directory [file join $goodBuild mag] *.mag] {
                    file copy $file $magFolder
                }
                lassign [symmetryMagic [file join $testing::root tests symmetry_move.tcl] \
                    [list LAYOUT [file join $magFolder $cell.mag] USES $uses DX $dx DY $dy]] status output
                if {$status != 0 || ![string match "*symmetry_move: done*" $output]} {
                    error "move ended with status $status:\n$output"
                }
            }
            patch:* {
                set source [file join $caseFolder source]
                file mkdir $source
                file copy [file join $testing::root cells] $source
                lassign [testing::run [list patch -p1 -d $source -i [testing::case [string range $change 6 end]]]] status output
                if {$status != 0} {
                    error "patch failed:\n$output"
                }
                set problem [symmetryBuild $source [file join $caseFolder build]]
                if {$problem ne ""} {
                    error $problem
                }
                set magFolder [file join $caseFolder build mag]
            }
            default {
                error "unknown change '$change'"
            }
        }
    } message]} {
        testing::record symmetry_layout:$name $message
        continue
    }

    # Flatten and extract it
    set flatFolder [file join $caseFolder flat]
    lassign [symmetryMagic [file join $testing::root checks flatten.tcl] \
        [list LAYOUT [file join $magFolder $cell.mag] OUTDIR $flatFolder]] status output
    set extraction [file join $flatFolder ${cell}_flat.ext]
    if {$status != 0 || ![regexp -line {^flatten: done$} $output] || ![file exists $extraction]} {
        testing::record symmetry_layout:$name "flatten ended with status $status:\n$output"
        continue
    }
    if {$first ne "-"} {
        symmetryOrder $extraction $first
    }

    # Run the check
    lassign [testing::run [list [info nameofexecutable] [file join $testing::root checks centroid_symmetry.tcl] \
        $arrangement $extraction]] status output
    set problem [symmetryVerdict $status $output $expected]

    # Confirm that the reordered device comes first
    if {$problem eq "" && $first ne "-"} {
        set device [lindex [regexp -inline -line {^device (\S+) } $output] 1]
        set holds [expr {[lsearch -exact [split [string map {/ ,} $device] ,] [string trimleft $first !]] >= 0}]
        if {$holds == ([string index $first 0] eq "!")} {
            set problem "device $device comes first, not one that the order $first puts first"
        }
    }
    testing::record symmetry_layout:$name $problem
}

# Run the check on a good extraction, changed by a script
proc symmetryDerived {name goodCase cell arrangement edit status lastPattern} {
    set source [file join $::workFolder cases $goodCase flat ${cell}_flat.ext]
    if {![file exists $source]} {
        testing::record symmetry_layout:$name "no good extraction of $cell"
        return
    }
    set lines [apply [list lines $edit] [split [testing::slurp $source] \n]]
    set target [file join $::workFolder derived $name.ext]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    testing::expectCheck symmetry_layout:$name centroid_symmetry.tcl $target $status $lastPattern "" $arrangement
}

# Refuse a resistor line cut short
symmetryDerived res_garbled_line_fails res_good res_array_8 common-centroid {
    set index [lsearch -regexp $lines {^device rsubckt rppd }]
    lset lines $index [join [lrange [split [lindex $lines $index] " "] 0 end-1] " "]
    return $lines
} 1 {^centroid_symmetry FAIL: .* cannot parse device line \(terminals are not three name, length and attributes triples\)}

# Refuse a mirror checked as an interdigitated pair
symmetryDerived mirror_as_interdigitated_fails mirror_good mirror_1to4_nmos interdigitated {return $lines} 1 \
    {^centroid_symmetry FAIL: fewer than two matched devices in }

# Remove the work folder
file delete -force $workFolder
