# Common-centroid MIM capacitor test array

proc primitives::cap_array_4x4_params {} {
    return {w 8.2 l 8.2 rows {ABBA BAAB ABBA BAAB}}
}

proc primitives::cap_array_4x4 {} {
    return [cap_array cap_array_4x4 [cap_array_4x4_params]]
}
