# Common-centroid symmetry check

namespace eval centroid {
    # Manufacturing grid step
    variable gridUm 0.005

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

# Read transistors and capacitors from a flat .ext file

proc centroid::parse {path} {
    variable minimumTokens
    variable deviceClasses
    variable transistorClasses
    variable transistorModels
    variable capacitorClasses
    variable capacitorModels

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
    set aliases {}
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
            device {
                set class [lindex $words 1]
                if {$class ni $deviceClasses} {
                    fail "$where: unknown device class '$class'"
                }
                foreach value [lrange $words 3 6] {
                    if {![string is integer -strict $value]} {
                        fail "$where: device box is not four integers in '$line'"
                    }
                }
                if {$class in $transistorClasses && [regexp $transistorModels [lindex $words 2]]} {
                    if {[catch {transistor $words} transistor]} {
                        fail "$where: cannot parse device line ($transistor): '$line'"
                    }
                    lappend transistors $transistor
                }
                if {$class in $capacitorClasses && [regexp $capacitorModels [lindex $words 2]]} {
                    if {[catch {capacitor $words} capacitor]} {
                        fail "$where: cannot parse device line ($capacitor): '$line'"
                    }
                    lappend capacitors $capacitor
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
    list $lengthUm $transistors $capacitors $aliases
}

# Returns a dict with model, x, y, w, l, gate and diffusion nets.
# Positions are the centre of the box Magic writes at the gate, which
# sits at the same place in every unit of one shape.
# Class mosfet writes l, w and substrate before any parameters; class
# msubckt writes parameters, among them l= and w=, before the substrate.
proc centroid::transistor {words} {
    lassign $words - class model x1 y1 x2 y2
    set rest [lrange $words 7 end]
    set parameters {}
    if {$class ne "msubckt"} {
        lassign $rest length width
        dict set parameters l $length
        dict set parameters w $width
        set rest [lrange $rest 3 end]
    }
    while {[llength $rest] && [regexp {^([^=]+)=(.*)$} [lindex $rest 0] -> key value]} {
        dict set parameters $key $value
        set rest [lrange $rest 1 end]
    }
    if {$class eq "msubckt"} {
        set rest [lrange $rest 1 end]
    }
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "no number for $key"
        }
    }
    if {[llength $rest] < 6 || [llength $rest] % 3 != 0} {
        error "terminals are not name, length and attributes triples"
    }
    foreach {name length attributes} $rest {
        if {$name eq "" || ![string is integer -strict $length]} {
            error "bad terminal '$name $length $attributes'"
        }
    }
    set diffusions {}
    foreach {name length attributes} [lrange $rest 3 end] {
        lappend diffusions $name
    }
    dict create model $model \
        x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
        w [dict get $parameters w] l [dict get $parameters l] \
        gate [lindex $rest 0] diffusions $diffusions
}

# Returns a dict with model, x, y, w, l, top and bottom nets.
# Magic writes a cap_cmim's box as one square at the lower left corner of its
# plate, so the position is that corner plus half the plate. The parameters
# w= and l= and the substrate come before the terminals, the top plate first.
proc centroid::capacitor {words} {
    lassign $words - class model x1 y1
    set rest [lrange $words 7 end]
    set parameters {}
    while {[llength $rest] && [regexp {^([^=]+)=(.*)$} [lindex $rest 0] -> key value]} {
        dict set parameters $key $value
        set rest [lrange $rest 1 end]
    }
    set rest [lrange $rest 1 end]
    foreach key {w l} {
        if {![dict exists $parameters $key] || ![string is double -strict [dict get $parameters $key]]} {
            error "no number for $key"
        }
    }
    if {[llength $rest] != 6} {
        error "terminals are not two name, length and attributes triples"
    }
    foreach {name length attributes} $rest {
        if {$name eq "" || ![string is integer -strict $length]} {
            error "bad terminal '$name $length $attributes'"
        }
    }
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    dict create model $model \
        x [expr {$x1 + $w / 2.0}] y [expr {$y1 + $l / 2.0}] \
        w $w l $l top [lindex $rest 0] bottom [lindex $rest 3]
}

# Pair units through the common centroid

# Each unit of two matched devices must have a unit of either device within one
# grid step of its reflection through their common centroid. A single unit
# moved by two steps then fails, although it moves its own device's centroid
# by a fraction of a step. Returns the largest distance found and adds a
# problem for every unit without a partner.
proc centroid::partners {netA pointsA netB pointsB problemsName} {
    variable gridUm
    upvar 1 $problemsName problems
    set units {}
    foreach net [list $netA $netB] points [list $pointsA $pointsB] {
        foreach point $points {
            lappend units [concat $net $point]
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
    foreach unit $units {
        lassign $unit net x y
        set xMirror [expr {2 * $xCentre - $x}]
        set yMirror [expr {2 * $yCentre - $y}]
        set nearest Inf
        foreach other $units {
            set distance [expr {max(abs([lindex $other 1] - $xMirror), abs([lindex $other 2] - $yMirror))}]
            set nearest [expr {min($nearest, $distance)}]
        }
        set worst [expr {max($worst, $nearest)}]
        if {$nearest > $gridUm + 1e-9} {
            lappend problems [format "a unit of %s at (%.5f, %.5f) um has no unit of %s or %s within %.3f um of its reflection through their common centroid (nearest %.5f um off)" \
                $net $x $y $netA $netB $gridUm $nearest]
        }
    }
    return $worst
}

# Resolve net aliases

proc centroid::canonical {aliasMapName name} {
    upvar 1 $aliasMapName aliasMap
    while {[dict exists $aliasMap $name]} {
        set name [dict get $aliasMap $name]
    }
    return $name
}

proc centroid::main {path} {
    variable gridUm
    lassign [parse $path] lengthUm transistors capacitors aliases

    # Merge equivalent names
    set aliasMap [dict create]
    foreach pair $aliases {
        set first [canonical aliasMap [lindex $pair 0]]
        set second [canonical aliasMap [lindex $pair 1]]
        if {$first ne $second} {
            dict set aliasMap $second $first
        }
    }

    # Group active transistor units by their gate
    set devices [dict create]
    set dummies 0
    foreach transistor $transistors {
        set gate [canonical aliasMap [dict get $transistor gate]]
        set diffusions [lmap name [dict get $transistor diffusions] {canonical aliasMap $name}]
        if {$gate in $diffusions} {
            incr dummies
            continue
        }
        dict lappend devices [list [dict get $transistor model] $gate] $transistor
    }
    puts "left out $dummies dummy transistors"

    # Group active capacitor units by their top plate
    # A unit with both plates on one net is a dummy, which LVS drops.
    set dummies 0
    foreach capacitor $capacitors {
        set top [canonical aliasMap [dict get $capacitor top]]
        if {$top eq [canonical aliasMap [dict get $capacitor bottom]]} {
            incr dummies
            continue
        }
        dict lappend devices [list [dict get $capacitor model] $top] $capacitor
    }
    if {[llength $capacitors]} {
        puts "left out $dummies dummy capacitors"
    }

    # Compute centroids
    set summaries {}
    dict for {key units} $devices {
        lassign $key model net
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
            $net $model [llength $units] $sizeText $x $y]
        set signature [list $model [llength $units] $sizes]
        set points [lmap unit $units {
            list [expr {[dict get $unit x] * $lengthUm}] [expr {[dict get $unit y] * $lengthUm}]
        }]
        lappend summaries [list $net $signature $x $y $points]
    }

    # Compare matched devices
    set matched {}
    set largest 0.0
    set largestPair ""
    set problems {}
    set count [llength $summaries]
    set worstPartner 0.0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $summaries $i] netA signatureA xA yA pointsA
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $summaries $j] netB signatureB xB yB pointsB
            if {$signatureA ne $signatureB} {
                continue
            }
            lappend matched $i $j

            # Pair every unit with a unit at its reflection through the common centroid
            set worstPartner [expr {max($worstPartner, [partners $netA $pointsA $netB $pointsB problems])}]
            set dx [expr {abs($xA - $xB)}]
            set dy [expr {abs($yA - $yB)}]
            set difference [expr {max($dx, $dy)}]
            if {$difference >= $largest} {
                set largest $difference
                set largestPair "$netA and $netB"
            }
            if {$difference > $gridUm + 1e-9} {
                lappend problems [format "centroids of %s and %s differ by %.5f um in x and %.5f um in y (limit %.3f um)" \
                    $netA $netB $dx $dy $gridUm]
            }
        }
    }
    set matched [lsort -unique $matched]
    if {[llength $matched] < 2} {
        fail "fewer than two matched devices in $path"
    }
    puts [format "largest centroid difference %.5f um between %s" $largest $largestPair]
    puts [format "largest distance of a unit from its partner's reflection %.5f um" $worstPartner]

    if {[llength $problems]} {
        fail [join $problems "; "]
    }
    puts "centroid_symmetry PASS"
}

# Check one file
if {$argc != 1} {
    puts stderr "usage: tclsh centroid_symmetry.tcl FLAT.ext"
    puts "centroid_symmetry FAIL: expected one extraction file"
    exit 2
}
centroid::main [lindex $argv 0]
