# Centroid symmetry tests

# Run the check on one case
proc symmetryCase {name file status lastPattern {outputPattern ""}} {
    testing::expectCheck symmetry:$name centroid_symmetry.tcl [testing::case $file] \
        $status $lastPattern $outputPattern
}

# Check the common-centroid pair
symmetryCase pair_passes symmetry_pair.ext 0 {^centroid_symmetry PASS$} \
    {^device ga sg13_hv_nmos units 4 w=2\.000 l=0\.500 centroid 5\.00250 2\.50250 um$}

# Check one unit moved by grid steps
# A unit of four moved by two grid steps moves its device's centroid by half a
# step, so the check pairs every unit with a unit at its reflection through the
# common centroid. Of eight units, one moved by 5 nm lies 5 - 2*5/8 = 3.75 nm
# from its partner's reflection, and one moved by 10 nm 7.5 nm.
symmetryCase move_5nm_passes symmetry_move_a_5nm.ext 0 {^centroid_symmetry PASS$} \
    {^largest distance of a unit from its partner's reflection 0\.00375 um$}
foreach moved {a b} {
    foreach first {ga gb} {
        symmetryCase move_${moved}_10nm_${first}_first_fails symmetry_move_${moved}_10nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of g[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab] or g[ab] within 0\.005 um of its reflection through their common centroid}
        symmetryCase move_${moved}_40nm_${first}_first_fails symmetry_move_${moved}_40nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of g[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab] or g[ab] within 0\.005 um of its reflection through their common centroid}
    }
}
symmetryCase move_a_20nm_fails symmetry_move_a_20nm.ext 1 {^centroid_symmetry FAIL: a unit of g[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab] or g[ab] within 0\.005 um of its reflection through their common centroid}
symmetryCase move_a_25nm_fails symmetry_move_a_25nm.ext 1 {^centroid_symmetry FAIL: a unit of g[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab] or g[ab] within 0\.005 um of its reflection through their common centroid}

# Check centroid offsets at and past one grid step, every unit of one device moved
symmetryCase offset_5nm_passes symmetry_shift_a_5nm.ext 0 {^centroid_symmetry PASS$} \
    {^largest centroid difference 0\.00500 um between ga and gb$}
foreach moved {a b} {
    foreach first {ga gb} {
        symmetryCase offset_10nm_${moved}_${first}_first_fails symmetry_shift_${moved}_10nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: centroids of g[ab] and g[ab] differ by 0\.01000 um in x and 0\.00000 um in y \(limit 0\.005 um\)$}
    }
}

# Check that dummies are left out
symmetryCase dummies_left_out symmetry_dummies.ext 0 {^centroid_symmetry PASS$} \
    {^left out 4 dummy transistors$}

# Refuse inputs that cannot be checked
symmetryCase unmatched_devices_fail symmetry_unmatched.ext 1 \
    {^centroid_symmetry FAIL: fewer than two matched devices in }
symmetryCase missing_file_fails symmetry_missing.ext 1 {^centroid_symmetry FAIL: cannot read }
symmetryCase garbled_device_line_fails symmetry_garbled.ext 1 \
    {^centroid_symmetry FAIL: .* cannot parse device line \(terminals are not name, length and attributes triples\)}
symmetryCase missing_scale_fails symmetry_no_scale.ext 1 {^centroid_symmetry FAIL: .* has no scale line$}

# Check the common-centroid capacitor pair
symmetryCase cap_pair_passes symmetry_cap_pair.ext 0 {^centroid_symmetry PASS$} \
    {^device ta cap_cmim units 4 w=2\.000 l=2\.000 centroid 7\.00000 3\.00000 um$}

# Check capacitor units moved by four and five grid steps, in both orders
symmetryCase cap_move_20nm_fails symmetry_cap_move_a_20nm.ext 1 {^centroid_symmetry FAIL: a unit of t[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of t[ab] or t[ab] within 0\.005 um of its reflection through their common centroid}
foreach moved {a b} {
    foreach first {ta tb} {
        symmetryCase cap_move_25nm_${moved}_${first}_first_fails symmetry_cap_move_${moved}_25nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of t[ab] at \([-0-9.]+, [-0-9.]+\) um has no unit of t[ab] or t[ab] within 0\.005 um of its reflection through their common centroid}
    }
}

# Check that capacitor dummies are left out
symmetryCase cap_dummies_left_out symmetry_cap_dummies.ext 0 {^centroid_symmetry PASS$} \
    {^left out 4 dummy capacitors$}

# Refuse a garbled capacitor line
symmetryCase cap_garbled_device_line_fails symmetry_cap_garbled.ext 1 \
    {^centroid_symmetry FAIL: .* cannot parse device line \(terminals are not two name, length and attributes triples\)}
