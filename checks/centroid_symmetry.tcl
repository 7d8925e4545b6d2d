# Matched-device symmetry check

namespace eval centroid {
    # Manufacturing grid step
    variable gridUm 0.005

    # Arrangements the check knows
    variable arrangements {common-centroid interdigitated mirror}

    # Line keywords and device classes of Magic's reader
    variable minimumTokens {
        abstract 1 adjust 4 attr 8 cap 4 device 11 distance 4 equiv 3 fet 12
        killnode 2 merge 3 node 7 parameters 3 port 8 primitive 1 resist 4
        resistclasses 1 rnode 5 scale 4 subcap 3 substrate 3 tech 2
        timestamp 2 use 9 version 2 style 2
    }
    variable deviceClasses {
        fet mosfet asymmetric bjt devres devcap devcaprev vsource diode
        pdiode ndiode subckt rsubckt msubckt csubckt
    }

    # MOS transistors of the kit
    variable transistorClasses {mosfet asymmetric msubckt}
    variable transistorModels {^sg13_(lv|hv)_(n|p)mos$}

    # MIM capacitors of the kit
    variable capacitorClasses {csubckt devcap devcaprev}
    variable capacitorModels {^cap_cmim$}

    # Poly resistors of the kit
    variable resistorClasses {rsubckt}
    variable resistorModels {^rppd$}
}

proc centroid::fail {reason} {
    puts "centroid_symmetry FAIL: $reason"
    exit 1
}

# Split a line into tokens

# Follows Magic's reader: blanks separate tokens, and double quotes
# group blanks into a token and are dropped.
proc centroid::tokens {line} {
    set result {}
    set token ""
    set started 0
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
            set started 1
        } elseif {!$quoted && [string is space $char]} {
            if {$started} {
                lappend result $token
                set token ""
                set started 0
            }
        } else {
            append token $char
            set started 1
        }
    }
    if {$quoted} {
        return -code error "unbalanced quote"
    }
    if {$started} {
        lappend result $token
    }
    return $result
}

# Read devices, ports and net aliases from a flat .ext file

proc centroid::parse {path} {
    variable minimumTokens
    variable deviceClasses
    variable transistorClasses
    variable transistorModels
    variable capacitorClasses
    variable capacitorModels
    variable resistorClasses
    variable resistorModels

    # Read the file
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }

    # Read the lines
    set lengthUm ""
    set transistors {}
    set capacitors {}
    set resistors {}
    set aliases {}
    set ports {}
    set number 0
    set pending ""
    foreach line [split $text \n] {
        incr number

        # Join continued lines
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1]
            continue
        }
        set line "$pending$line"
        set pending ""
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }

        set where "$path line $number"
        if {[catch {tokens $line} words]} {
            fail "$where: $words"
        }
        set keyword [lindex $words 0]
        if {![dict exists $minimumTokens $keyword]} {
            fail "$where: cannot parse '$line'"
        }
        if {[llength $words] < [dict get $minimumTokens $keyword]} {
            fail "$where: too few fields in '$line'"
        }
        switch -- $keyword {
            use {
                fail "$where: extraction is not flat (use line: $line)"
            }
            fet {
                fail "$where: old-style fet line is not read: '$line'"
            }
            scale {
                set lambda [lindex $words 3]
                if {![string is double -strict $lambda] || $lambda <= 0} {
                    fail "$where: bad scale '$line'"
                }
                set lengthUm [expr {$lambda * 0.01}]
            }
            equiv {
                lappend aliases [lrange $words 1 2]
            }
            port {
                lappend ports [lindex $words 1]
            }
            device {
                set class [lindex $words 1]
                set model [lindex $words 2]
                if {$class ni $deviceClasses} {
                    fail "$where: unknown device class '$class'"
                }
                foreach value [lrange $words 3 6] {
                    if {![string is integer -strict $value]} {
                        fail "$where: device box is not four integers in '$line'"
                    }
                }
                foreach {kind classes models} [list \
                    transistor $transistorClasses $transistorModels \
                    capacitor $capacitorClasses $capacitorModels \
                    resistor $resistorClasses $resistorModels] {
                    if {$class in $classes && [regexp $models $model]} {
                        if {[catch {$kind $words} device]} {
                            fail "$where: cannot parse device line ($device): '$line'"
                        }
                        lappend ${kind}s $device
                    }
                }
            }
        }
    }

    # Require a whole file with a scale line
    if {$pending ne ""} {
        fail "$path ends inside a continued line"
    }
    if {$lengthUm eq ""} {
        fail "$path has no scale line"
    }
    list $lengthUm $transistors $capacitors $resistors $aliases $ports
}

# Read the parameters that lead a device line's fields after its box
proc centroid::parameters {rest dictionaryName} {
    upvar 1 $dictionaryName parameters
    set parameters {}
    while {[llength $rest] && [regexp {^([^=]+)=(.*)$} [lindex $rest 0] -> key value]} {
        dict set parameters $key $value
        set rest [lrange $rest 1 end]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "no number for $key"
        }
    }
    return $rest
}

# Check that the terminals are name, length and attributes triples
proc centroid::terminals {rest count} {
    if {[llength $rest] != 3 * $count} {
        error "terminals are not [lindex {zero one two three} $count] name, length and attributes triples"
    }
    set names {}
    foreach {name length attributes} $rest {
        if {$name eq "" || ![string is integer -strict $length]} {
            error "bad terminal '$name $length $attributes'"
        }
        lappend names $name
    }
    return $names
}

# Returns a dict with model, x, y, w, l, gate and diffusion nets.
# Positions are the centre of the box Magic writes at the gate, which
# sits at the same place in every unit of one shape.
# Class mosfet writes l, w and substrate before any parameters; class
# msubckt writes parameters, among them l= and w=, before the substrate.
proc centroid::transistor {words} {
    lassign $words - class model x1 y1 x2 y2
    set rest [lrange $words 7 end]
    if {$class ne "msubckt"} {
        lassign $rest length width
        set rest [concat [list l=$length w=$width] [lrange $rest 3 end]]
    }
    set rest [parameters $rest parameters]
    if {$class eq "msubckt"} {
        set rest [lrange $rest 1 end]
    }
    if {[llength $rest] < 6 || [llength $rest] % 3 != 0} {
        error "terminals are not name, length and attributes triples"
    }
    set names [terminals $rest [expr {[llength $rest] / 3}]]
    dict create model $model \
        x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
        w [dict get $parameters w] l [dict get $parameters l] \
        gate [lindex $names 0] diffusions [lrange $names 1 end]
}

# Returns a dict with model, x, y, w, l, top and bottom nets.
# Magic writes a cap_cmim's box as one square at the lower left corner of its
# plate, so the position is that corner plus half the plate. The parameters
# w= and l= and the substrate come before the terminals, the top plate first.
proc centroid::capacitor {words} {
    lassign $words - class model x1 y1
    set rest [lrange [parameters [lrange $words 7 end] parameters] 1 end]
    lassign [terminals $rest 2] top bottom
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    dict create model $model \
        x [expr {$x1 + $w / 2.0}] y [expr {$y1 + $l / 2.0}] \
        w $w l $l top $top bottom $bottom
}

# Returns a dict with model, x, y, w, l and the two end nets.
# Magic writes an rppd's parameters and substrate, then the body node and
# the two ends, and its box as one square that sits at the same place in
# every unit of one shape.
proc centroid::resistor {words} {
    lassign $words - class model x1 y1 x2 y2
    set rest [lrange [parameters [lrange $words 7 end] parameters] 1 end]
    lassign [terminals $rest 3] body first second
    dict create model $model \
        x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
        w [dict get $parameters w] l [dict get $parameters l] \
        ends [list $first $second]
}

# Resolve net aliases

proc centroid::canonical {aliasMapName name} {
    upvar 1 $aliasMapName aliasMap
    while {[dict exists $aliasMap $name]} {
        set name [dict get $aliasMap $name]
    }
    return $name
}

# Follow a union-find parent map to its root
proc centroid::root {parentName index} {
    upvar 1 $parentName parent
    while {[dict get $parent $index] != $index} {
        set index [dict get $parent $index]
    }
    return $index
}

# Chain resistor units into resistors

# Two units belong to one resistor where they share a net that is no port
# and that no other terminal touches. Returns a dict from the resistor's name,
# its end nets joined by a slash, to its units.
proc centroid::chains {units ports terminalCounts} {
    set parent [dict create]
    set touching [dict create]
    for {set i 0} {$i < [llength $units]} {incr i} {
        dict set parent $i $i
        foreach net [dict get [lindex $units $i] ends] {
            dict lappend touching $net $i
        }
    }
    dict for {net indexes} $touching {
        if {$net in $ports || [llength $indexes] != 2 || [dict get $terminalCounts $net] != 2} {
            continue
        }
        lassign $indexes first second
        dict set parent [root parent $first] [root parent $second]
    }

    # Name each chain by the nets that only one of its units touches
    set members [dict create]
    for {set i 0} {$i < [llength $units]} {incr i} {
        dict lappend members [root parent $i] $i
    }
    set result [dict create]
    dict for {chainRoot indexes} $members {
        set seen [dict create]
        foreach index $indexes {
            foreach net [dict get [lindex $units $index] ends] {
                dict incr seen $net
            }
        }
        set ends [lsort [dict keys [dict filter $seen value 1]]]
        if {![llength $ends]} {
            set ends [lindex [lsort [dict keys $seen]] 0]
        }
        dict set result [join $ends /] [lmap index $indexes {lindex $units $index}]
    }
    return $result
}

# Compare two devices through their common centroid

# Turns every unit of two devices by half a turn about their common centroid.
# Each unit must land within one grid step of a unit, and either every unit
# lands on a unit of the other device (ABBA over BAAB) or every unit on one of
# its own (ABBAABBA, or a mirror's OOROO). A swap of two neighbouring units
# breaks that, although it leaves a unit at every reflection. Returns the
# largest distance found and the relation, and adds a problem for each fault.
proc centroid::reflections {nameA pointsA nameB pointsB problemsName} {
    variable gridUm
    upvar 1 $problemsName problems
    set units {}
    foreach name [list $nameA $nameB] points [list $pointsA $pointsB] {
        foreach point $points {
            lappend units [concat [list $name] $point]
        }
    }
    set xCentre 0.0
    set yCentre 0.0
    foreach unit $units {
        set xCentre [expr {$xCentre + [lindex $unit 1]}]
        set yCentre [expr {$yCentre + [lindex $unit 2]}]
    }
    set xCentre [expr {$xCentre / [llength $units]}]
    set yCentre [expr {$yCentre / [llength $units]}]

    set worst 0.0
    set own {}
    set other {}
    foreach unit $units {
        lassign $unit name x y
        set xMirror [expr {2 * $xCentre - $x}]
        set yMirror [expr {2 * $yCentre - $y}]
        set nearest Inf
        set landing ""
        foreach candidate $units {
            set distance [expr {max(abs([lindex $candidate 1] - $xMirror), abs([lindex $candidate 2] - $yMirror))}]
            if {$distance < $nearest} {
                set nearest $distance
                set landing [lindex $candidate 0]
            }
        }
        set worst [expr {max($worst, $nearest)}]
        if {$nearest > $gridUm + 1e-9} {
            lappend problems [format "a unit of %s at (%.5f, %.5f) um has no unit of %s or %s within %.3f um of its reflection through their common centroid (nearest %.5f um off)" \
                $name $x $y $nameA $nameB $gridUm $nearest]
        } elseif {$landing eq $name} {
            lappend own $unit
        } else {
            lappend other $unit
        }
    }

    # Require one relation for every unit
    if {[llength $own] && [llength $other]} {
        if {[llength $own] <= [llength $other]} {
            lassign [lindex $own 0] name x y
            set lands "its own device"
        } else {
            lassign [lindex $other 0] name x y
            set lands "the other device"
        }
        lappend problems [format "a half turn about the common centroid of %s and %s carries %d units onto their own device and %d onto the other, where all must go one way; the unit of %s at (%.5f, %.5f) um lands on %s" \
            $nameA $nameB [llength $own] [llength $other] $name $x $y $lands]
        set relation mixed
    } elseif {[llength $own]} {
        set relation "its own device"
    } elseif {[llength $other]} {
        set relation "the other device"
    } else {
        set relation "no unit"
    }
    list $worst $relation
}

# Compare two interdigitated devices

# Finds one translation that carries every unit of A onto a unit of B. Every
# candidate is the step from the leftmost unit of A (the lowest of those that
# share its x) to a unit of B, and the one that leaves the largest distance
# smallest is kept. Units are microns
# apart, so two units of A cannot land within a grid step of one unit of B.
# Returns that distance and the step, and adds a problem where it exceeds one
# grid step.
proc centroid::translation {nameA pointsA nameB pointsB problemsName} {
    variable gridUm
    upvar 1 $problemsName problems
    set sortedA [lsort -real -index 0 [lsort -real -index 1 $pointsA]]
    lassign [lindex $sortedA 0] xFirst yFirst

    set best ""
    foreach target $pointsB {
        set dx [expr {[lindex $target 0] - $xFirst}]
        set dy [expr {[lindex $target 1] - $yFirst}]
        set worst 0.0
        set worstUnit [lindex $sortedA 0]
        foreach point $sortedA {
            set xMoved [expr {[lindex $point 0] + $dx}]
            set yMoved [expr {[lindex $point 1] + $dy}]
            set nearest Inf
            foreach candidate $pointsB {
                set distance [expr {max(abs([lindex $candidate 0] - $xMoved), abs([lindex $candidate 1] - $yMoved))}]
                set nearest [expr {min($nearest, $distance)}]
            }
            if {$nearest > $worst} {
                set worst $nearest
                set worstUnit $point
            }
        }
        if {$best eq "" || $worst < $best} {
            set best $worst
            set bestStep [list $dx $dy]
            set bestUnit $worstUnit
        }
    }
    if {$best > $gridUm + 1e-9} {
        lappend problems [format "no translation carries every unit of %s onto a unit of %s within %.3f um; the best, (%.5f, %.5f) um, leaves the unit of %s at (%.5f, %.5f) um %.5f um from the nearest unit of %s" \
            $nameA $nameB $gridUm {*}$bestStep $nameA {*}$bestUnit $best $nameB]
    }
    concat [list $best] $bestStep
}

proc centroid::main {arrangement path} {
    variable gridUm
    variable arrangements
    if {$arrangement ni $arrangements} {
        puts "centroid_symmetry FAIL: unknown arrangement '$arrangement', expected one of: [join $arrangements {, }]"
        exit 2
    }
    lassign [parse $path] lengthUm transistors capacitors resistors aliases ports
    puts "arrangement $arrangement"

    # Merge equivalent names
    set aliasMap [dict create]
    foreach pair $aliases {
        set first [canonical aliasMap [lindex $pair 0]]
        set second [canonical aliasMap [lindex $pair 1]]
        if {$first ne $second} {
            dict set aliasMap $second $first
        }
    }
    set ports [lsort -unique [lmap name $ports {canonical aliasMap $name}]]

    # Count the terminals on each net
    set terminalCounts [dict create]
    foreach transistor $transistors {
        foreach net [concat [list [dict get $transistor gate]] [dict get $transistor diffusions]] {
            dict incr terminalCounts [canonical aliasMap $net]
        }
    }
    foreach capacitor $capacitors {
        foreach key {top bottom} {
            dict incr terminalCounts [canonical aliasMap [dict get $capacitor $key]]
        }
    }
    foreach resistor $resistors {
        foreach net [dict get $resistor ends] {
            dict incr terminalCounts [canonical aliasMap $net]
        }
    }

    # Group transistor units by gate and diffusions
    # A transistor whose diffusions lie on one net carries no current, so it is
    # a dummy. A diode-connected unit (gate on its drain) is not.
    set devices [dict create]
    set dummies 0
    foreach transistor $transistors {
        set gate [canonical aliasMap [dict get $transistor gate]]
        set diffusions [lsort -unique [lmap name [dict get $transistor diffusions] {canonical aliasMap $name}]]
        if {[llength $diffusions] < 2} {
            incr dummies
            continue
        }
        dict lappend devices [list [dict get $transistor model] $gate/[join $diffusions ,]] $transistor
    }
    puts "left out $dummies dummy transistors"

    # Group capacitor units by their plates
    # A unit with both plates on one net is a dummy, which LVS drops.
    set dummies 0
    foreach capacitor $capacitors {
        set top [canonical aliasMap [dict get $capacitor top]]
        set bottom [canonical aliasMap [dict get $capacitor bottom]]
        if {$top eq $bottom} {
            incr dummies
            continue
        }
        dict lappend devices [list [dict get $capacitor model] $top/$bottom] $capacitor
    }
    if {[llength $capacitors]} {
        puts "left out $dummies dummy capacitors"
    }

    # Chain resistor units into resistors
    # A unit with both ends on one net is a dummy, which LVS drops.
    set dummies 0
    set active [dict create]
    foreach resistor $resistors {
        set ends [lmap name [dict get $resistor ends] {canonical aliasMap $name}]
        if {[lindex $ends 0] eq [lindex $ends 1]} {
            incr dummies
            continue
        }
        dict set resistor ends $ends
        dict lappend active [dict get $resistor model] $resistor
    }
    dict for {model units} $active {
        dict for {name chain} [chains $units $ports $terminalCounts] {
            dict set devices [list $model $name] $chain
        }
    }
    if {[llength $resistors]} {
        puts "left out $dummies dummy resistors"
    }

    # Compute centroids
    set summaries {}
    dict for {key units} $devices {
        lassign $key model name
        set weightSum 0.0
        set xSum 0.0
        set ySum 0.0
        set sizes {}
        foreach unit $units {
            set weight [expr {[dict get $unit w] * [dict get $unit l]}]
            set weightSum [expr {$weightSum + $weight}]
            set xSum [expr {$xSum + $weight * [dict get $unit x]}]
            set ySum [expr {$ySum + $weight * [dict get $unit y]}]
            lappend sizes [list [dict get $unit w] [dict get $unit l]]
        }
        set x [expr {$xSum / $weightSum * $lengthUm}]
        set y [expr {$ySum / $weightSum * $lengthUm}]
        set sizes [lsort -unique $sizes]
        set sizeText [join [lmap size $sizes {
            format "w=%.3f l=%.3f" [expr {[lindex $size 0] * $lengthUm}] [expr {[lindex $size 1] * $lengthUm}]
        }] ", "]
        puts [format "device %s %s units %d %s centroid %.5f %.5f um" \
            $name $model [llength $units] $sizeText $x $y]

        # A mirror pairs devices of one unit size whatever their unit counts
        if {$arrangement eq "mirror"} {
            set signature [list $model $sizes]
        } else {
            set signature [list $model [llength $units] $sizes]
        }
        set points [lmap unit $units {
            list [expr {[dict get $unit x] * $lengthUm}] [expr {[dict get $unit y] * $lengthUm}]
        }]
        lappend summaries [list $name $signature $x $y $points]
    }

    # Compare matched devices
    set matched {}
    set largest 0.0
    set largestPair ""
    set worstDistance 0.0
    set worstPair ""
    set problems {}
    set count [llength $summaries]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $summaries $i] nameA signatureA xA yA pointsA
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $summaries $j] nameB signatureB xB yB pointsB
            if {$signatureA ne $signatureB} {
                continue
            }
            lappend matched $i $j
            set dx [expr {abs($xA - $xB)}]
            set dy [expr {abs($yA - $yB)}]
            set difference [expr {max($dx, $dy)}]

            # Interdigitated devices sit a step apart by design
            if {$arrangement eq "interdigitated"} {
                lassign [translation $nameA $pointsA $nameB $pointsB problems] distance xStep yStep
                puts [format "pair %s and %s: translation (%.5f, %.5f) um, units within %.5f um of it, centroids %.5f um apart" \
                    $nameA $nameB $xStep $yStep $distance $difference]
            } else {
                lassign [reflections $nameA $pointsA $nameB $pointsB problems] distance relation
                puts [format "pair %s and %s: centroids %.5f um apart, reflections within %.5f um, half turn onto %s" \
                    $nameA $nameB $difference $distance $relation]
                if {$difference >= $largest} {
                    set largest $difference
                    set largestPair "$nameA and $nameB"
                }
                if {$difference > $gridUm + 1e-9} {
                    lappend problems [format "centroids of %s and %s differ by %.5f um in x and %.5f um in y (limit %.3f um)" \
                        $nameA $nameB $dx $dy $gridUm]
                }
            }
            if {$distance >= $worstDistance} {
                set worstDistance $distance
                set worstPair "$nameA and $nameB"
            }
        }
    }
    set matched [lsort -unique $matched]
    if {[llength $matched] < 2} {
        fail "fewer than two matched devices in $path"
    }
    if {$arrangement eq "interdigitated"} {
        puts [format "largest distance of a unit from its translated partner %.5f um between %s" $worstDistance $worstPair]
    } else {
        puts [format "largest centroid difference %.5f um between %s" $largest $largestPair]
        puts [format "largest distance of a unit from its partner's reflection %.5f um between %s" $worstDistance $worstPair]
    }

    if {[llength $problems]} {
        fail [join $problems "; "]
    }
    puts "centroid_symmetry PASS"
}

# Check one file
if {$argc != 2} {
    puts stderr "usage: tclsh centroid_symmetry.tcl ARRANGEMENT FLAT.ext"
    puts "centroid_symmetry FAIL: expected an arrangement and one extraction file"
    exit 2
}

# Report a crash as a failure, never as a pass
if {[catch {centroid::main {*}$argv} message]} {
    puts "centroid_symmetry FAIL: the check stopped on an error: $message"
    exit 1
}
