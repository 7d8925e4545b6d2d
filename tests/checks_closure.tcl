# Ring closure tests

# Run the check on some cases and match the exit status, the last line and each output pattern
# Returns the output.
proc closureCase {name files status lastPattern args} {
    set command [list [info nameofexecutable] [file join $testing::root checks ring_closure.tcl]]
    foreach file $files {
        lappend command [testing::case $file]
    }
    lassign [testing::run $command] actual output
    testing::record closure:$name [testing::judge $actual $output $status $lastPattern $args]
    return $output
}

# Check closed and open rings
closureCase closed_ring_passes closure_ring_closed.mag 0 {^ring_closure PASS$} \
    {^ring 1 ptap bbox 0\.000 0\.000 20\.000 20\.000 um closed yes contacts 4 } \
    {^ring_closure: \S*/closure_ring_closed\.mag PASS$}
closureCase ring_without_edge_piece_fails closure_ring_open.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_ring_open\.mag$} \
    {^ring_closure: \S*/closure_ring_open\.mag FAIL: ring 1 .* is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.400 9\.500 20\.000 10\.500 um$} \
    {closed no contacts 5 }
closureCase corner_touch_fails closure_corner_touch.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_corner_touch\.mag$} \
    {^ring_closure: \S*/closure_corner_touch\.mag FAIL: ring 1 .* is open at \(19\.400, 19\.400\) um, where two of its pieces meet only at a corner$}
closureCase concentric_rings_pass closure_double_ring.mag 0 {^ring_closure PASS$} \
    {^ring 2 ptap .* closed yes} {^ring_closure: \S*/closure_double_ring\.mag PASS$}

# Check contact reach around 6 um
closureCase stretch_over_6um_fails closure_gap_over.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_gap_over\.mag$} \
    {^ring_closure: \S*/closure_gap_over\.mag FAIL: ring 1 .* has no contact within 6\.0 um of \(10\.005, 0\.605\) um \(nearest 6\.052 um\)$}
closureCase stretch_under_6um_passes closure_gap_under.mag 0 {^ring_closure PASS$} \
    {farthest from contact 5\.952 um$}

# Check two rings with one open
closureCase open_ring_first_fails closure_two_open_first.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_two_open_first\.mag$} \
    {^ring_closure: \S*/closure_two_open_first\.mag FAIL: ring 2 \(ptap at 0\.000 30\.000 20\.000 50\.000 um\) is open} \
    {^ring 1 ptap .* closed yes}
closureCase open_ring_last_fails closure_two_open_last.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_two_open_last\.mag$} \
    {^ring_closure: \S*/closure_two_open_last\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.000 20\.000 um\) is open} \
    {^ring 2 ptap .* closed yes}

# Check pieces moved outward
set pieceUm 4.0
set output [closureCase piece_moved_out_fails closure_piece_moved_out.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_piece_moved_out\.mag$} \
    {^ring_closure: \S*/closure_piece_moved_out\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.000 20\.000 um\) is open on its right side at y 8\.000\.\.12\.000 um, a gap of 4\.000 um in the box 19\.400 8\.000 20\.000 12\.000 um; ring 2 \(ptap at 20\.400 8\.000 21\.000 12\.000 um\) encloses no area$}]
set problem "no gap box in the output:\n$output"
if {[regexp -line {is open .* a gap of (\S+) um in the box (\S+) (\S+) (\S+) (\S+) um} $output -> gap x1 y1 x2 y2]} {
    set longest [expr {max($gap, $x2 - $x1, $y2 - $y1)}]
    set problem [expr {$longest <= $pieceUm + 1e-9 ? "" : "opening of $longest um, longer than the $pieceUm um piece"}]
}
testing::record closure:moved_piece_gap_within_one_piece $problem
closureCase piece_sticking_out_passes closure_piece_sticking_out.mag 0 {^ring_closure PASS$} \
    {^ring 1 ptap bbox 0\.000 0\.000 20\.300 20\.000 um closed yes contacts 6 }
closureCase sticking_out_ring_gap_measured closure_piece_sticking_out_open.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_piece_sticking_out_open\.mag$} \
    {^ring_closure: \S*/closure_piece_sticking_out_open\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.300 20\.000 um\) is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.400 9\.500 20\.000 10\.500 um$}
closureCase piece_beside_gap_measured closure_piece_beside_gap.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_piece_beside_gap\.mag$} \
    {^ring_closure: \S*/closure_piece_beside_gap\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.300 20\.000 um\) is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.700 9\.500 20\.000 10\.500 um$}
closureCase notch_beside_gap_measured closure_notch_beside_gap.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_notch_beside_gap\.mag$} \
    {^ring_closure: \S*/closure_notch_beside_gap\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.300 20\.000 um\) is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.700 9\.500 20\.300 10\.500 um$}
closureCase corner_cut_measured closure_corner_cut.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_corner_cut\.mag$} \
    {^ring_closure: \S*/closure_corner_cut\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.000 20\.000 um\) is open near its bottom left corner, a gap of 2\.563 um in the box 0\.600 0\.600 3\.000 1\.500 um$}

# Refuse inputs that cannot be checked
closureCase no_tap_fails closure_no_tap.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_no_tap\.mag$} \
    {^ring_closure: \S*/closure_no_tap\.mag FAIL: no tap diffusion in }
closureCase missing_file_fails closure_missing.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_missing\.mag$} \
    {^ring_closure: \S*/closure_missing\.mag FAIL: cannot read }
closureCase garbled_line_fails closure_garbled.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_garbled\.mag$} \
    {^ring_closure: \S*/closure_garbled\.mag FAIL: .*closure_garbled\.mag line 7: cannot parse 'rect 0 0 2000'}
closureCase truncated_file_fails closure_truncated.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_truncated\.mag$} \
    {^ring_closure: \S*/closure_truncated\.mag FAIL: .* \(truncated file\)$}
closureCase hierarchical_file_fails closure_not_flat.mag 1 \
    {^ring_closure FAIL: 1 of 1 files failed: \S*/closure_not_flat\.mag$} \
    {^ring_closure: \S*/closure_not_flat\.mag FAIL: .* layout is not flat }
closureCase no_arguments_fail {} 2 {^ring_closure FAIL: expected one or more layout files$}

# Check several files in one run
closureCase two_open_rings_in_one_run_fail {closure_ring_open.mag closure_ring_closed.mag closure_two_open_last.mag} 1 \
    {^ring_closure FAIL: 2 of 3 files failed: \S*/closure_ring_open\.mag \S*/closure_two_open_last\.mag$} \
    {^ring_closure: \S*/closure_ring_open\.mag FAIL: ring 1 .* is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.400 9\.500 20\.000 10\.500 um$} \
    {^ring_closure: \S*/closure_ring_closed\.mag PASS$} \
    {^ring_closure: \S*/closure_two_open_last\.mag FAIL: ring 1 \(ptap at 0\.000 0\.000 20\.000 20\.000 um\) is open on its right side at y 9\.500\.\.10\.500 um, a gap of 1\.000 um in the box 19\.400 9\.500 20\.000 10\.500 um$}
closureCase unreadable_files_do_not_stop_the_run \
    {closure_missing.mag closure_garbled.mag closure_truncated.mag closure_not_flat.mag closure_no_tap.mag closure_ring_closed.mag} 1 \
    {^ring_closure FAIL: 5 of 6 files failed: \S*/closure_missing\.mag \S*/closure_garbled\.mag \S*/closure_truncated\.mag \S*/closure_not_flat\.mag \S*/closure_no_tap\.mag$} \
    {^ring_closure: \S*/closure_ring_closed\.mag PASS$}
closureCase closed_rings_in_one_run_pass {closure_ring_closed.mag closure_double_ring.mag closure_gap_under.mag} 0 \
    {^ring_closure PASS$} \
    {^ring_closure: \S*/closure_ring_closed\.mag PASS$} \
    {^ring_closure: \S*/closure_double_ring\.mag PASS$} \
    {^ring_closure: \S*/closure_gap_under\.mag PASS$}
