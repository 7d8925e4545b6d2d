# Matched pair tiler

proc primitives::pair_defaults {} {
    return {device nmos w 5.0 l 1.0 nf 2 rows {ABBA BAAB} body vss}
}

# Draw a matched pair from MOS units in the cell name. {ABBA BAAB} gives a
# common-centroid pair, {ABAB} an interdigitated one, and D marks a dummy
# unit. Every device gets a gate and a drain track beside each row. Ports: da
# db ga gb s and the body.
proc primitives::pair {name params} {
    set params [dict merge [pair_defaults] $params]

    # Check that both devices get the same number of units
    set letters [join [dict get $params rows] ""]
    if {[regexp -all A $letters] != [regexp -all B $letters]} {
        error "pair $name: rows {[dict get $params rows]} give the two devices unequal unit counts"
    }

    return [unit_rows $name $params {A {ga da} B {gb db}} {ga gb da db}]
}
