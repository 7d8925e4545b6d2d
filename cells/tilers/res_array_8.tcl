# Matched rppd test pair

# Two resistors of four units each, interleaved ABBAABBA between two dummy
# units. The series orders give both resistors two top links of four pitches
# and one bottom link of one pitch.
proc primitives::res_array_8 {} {
    return [res_array res_array_8 [list w 2.0 l 10.0 gap 1.0 body vss \
        row [res_array_row {A B} 4] series {A {1 5 4 8} B {2 6 7 3}}]]
}
