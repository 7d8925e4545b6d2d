# Common-centroid NMOS test pair

proc primitives::pair_cc_nmos {} {
    return [pair pair_cc_nmos {device nmos w 5.0 l 1.0 nf 2 rows {ABBA BAAB} body vss}]
}
