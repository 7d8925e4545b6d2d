# Ring closure tests

# Run the check on one case
proc closureCase {name file status lastPattern {outputPattern ""}} {
    testing::expectCheck closure:$name ring_closure.tcl [testing::case $file] \
        $status $lastPattern $outputPattern
}

# Check closed and open rings
closureCase closed_ring_passes closure_ring_closed.mag 0 {^ring_closure PASS$} \
    {^ring 1 ptap bbox 0\.000 0\.000 20\.000 20\.000 um closed yes contacts 4 }
closureCase ring_without_edge_piece_fails closure_ring_open.mag 1 \
    {^ring_closure FAIL: ring 1 .* is open on its right side at y 9\.500\.\.10\.500 um$} \
    {closed no contacts 5 }
closureCase corner_touch_fails closure_corner_touch.mag 1 \
    {^ring_closure FAIL: ring 1 .* is open}
closureCase concentric_rings_pass closure_double_ring.mag 0 {^ring_closure PASS$} \
    {^ring 2 ptap .* closed yes}

# Check contact reach around 6 um
closureCase stretch_over_6um_fails closure_gap_over.mag 1 \
    {^ring_closure FAIL: ring 1 .* has no contact within 6\.0 um of \(10\.005, 0\.605\) um \(nearest 6\.052 um\)$}
closureCase stretch_under_6um_passes closure_gap_under.mag 0 {^ring_closure PASS$} \
    {farthest from contact 5\.952 um$}

# Check two rings with one open
closureCase open_ring_first_fails closure_two_open_first.mag 1 \
    {^ring_closure FAIL: ring 2 \(ptap at 0\.000 30\.000 20\.000 50\.000 um\) is open} \
    {^ring 1 ptap .* closed yes}
closureCase open_ring_last_fails closure_two_open_last.mag 1 \
    {^ring_closure FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.000 20\.000 um\) is open} \
    {^ring 2 ptap .* closed yes}

# Refuse inputs that cannot be checked
closureCase no_tap_fails closure_no_tap.mag 1 {^ring_closure FAIL: no tap diffusion in }
closureCase missing_file_fails closure_missing.mag 1 {^ring_closure FAIL: cannot read }
closureCase garbled_line_fails closure_garbled.mag 1 \
    {^ring_closure FAIL: .*closure_garbled\.mag line 7: cannot parse 'rect 0 0 2000'}
closureCase truncated_file_fails closure_truncated.mag 1 {^ring_closure FAIL: .* \(truncated file\)$}
closureCase hierarchical_file_fails closure_not_flat.mag 1 {^ring_closure FAIL: .* layout is not flat }
