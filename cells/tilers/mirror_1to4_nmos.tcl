# 1:4 NMOS test mirror

proc primitives::mirror_1to4_nmos {} {
    return [mirror mirror_1to4_nmos {device nmos w 5.0 l 2.0 nf 2 ratio 4 body vss}]
}
