# Interdigitated PMOS test pair

proc primitives::pair_id_pmos {} {
    return [pair pair_id_pmos {device pmos w 5.0 l 1.0 nf 2 rows {DABABABABD} body vdd}]
}
