# Centroid symmetry tests

# Run the check on one case, common-centroid unless told otherwise
proc symmetryCase {name file status lastPattern {outputPattern ""} {arrangement common-centroid}} {
    testing::expectCheck symmetry:$name centroid_symmetry.tcl [testing::case $file] \
        $status $lastPattern $outputPattern $arrangement
}

# Check the common-centroid pair
symmetryCase pair_passes symmetry_pair.ext 0 {^centroid_symmetry PASS$} \
    {^device ga/da,s sg13_hv_nmos units 4 w=2\.000 l=0\.500 centroid 5\.00250 2\.50250 um$}

# Check one unit moved by grid steps
# A unit of four moved by two grid steps moves its device's centroid by half a
# step, so the check pairs every unit with a unit at its reflection through the
# common centroid. Of eight units, one moved by 5 nm lies 5 - 2*5/8 = 3.75 nm
# from its partner's reflection, and one moved by 10 nm 7.5 nm.
symmetryCase move_5nm_passes symmetry_move_a_5nm.ext 0 {^centroid_symmetry PASS$} \
    {^largest distance of a unit from its partner's reflection 0\.00375 um between g[ab]/d[ab],s and g[ab]/d[ab],s$}
foreach moved {a b} {
    foreach first {ga gb} {
        symmetryCase move_${moved}_10nm_${first}_first_fails symmetry_move_${moved}_10nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of g[ab]/d[ab],s at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab]/d[ab],s or g[ab]/d[ab],s within 0\.005 um of its reflection through their common centroid}
        symmetryCase move_${moved}_40nm_${first}_first_fails symmetry_move_${moved}_40nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of g[ab]/d[ab],s at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab]/d[ab],s or g[ab]/d[ab],s within 0\.005 um of its reflection through their common centroid}
    }
}
symmetryCase move_a_20nm_fails symmetry_move_a_20nm.ext 1 {^centroid_symmetry FAIL: a unit of g[ab]/d[ab],s at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab]/d[ab],s or g[ab]/d[ab],s within 0\.005 um of its reflection through their common centroid}
symmetryCase move_a_25nm_fails symmetry_move_a_25nm.ext 1 {^centroid_symmetry FAIL: a unit of g[ab]/d[ab],s at \([-0-9.]+, [-0-9.]+\) um has no unit of g[ab]/d[ab],s or g[ab]/d[ab],s within 0\.005 um of its reflection through their common centroid}

# Check centroid offsets at and past one grid step, every unit of one device moved
symmetryCase offset_5nm_passes symmetry_shift_a_5nm.ext 0 {^centroid_symmetry PASS$} \
    {^largest centroid difference 0\.00500 um between ga/da,s and gb/db,s$}
foreach moved {a b} {
    foreach first {ga gb} {
        symmetryCase offset_10nm_${moved}_${first}_first_fails symmetry_shift_${moved}_10nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: centroids of g[ab]/d[ab],s and g[ab]/d[ab],s differ by 0\.01000 um in x and 0\.00000 um in y \(limit 0\.005 um\)$}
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
    {^device ta/bot cap_cmim units 4 w=2\.000 l=2\.000 centroid 7\.00000 3\.00000 um$}

# Check capacitor units moved by four and five grid steps, in both orders
symmetryCase cap_move_20nm_fails symmetry_cap_move_a_20nm.ext 1 {^centroid_symmetry FAIL: a unit of t[ab]/bot at \([-0-9.]+, [-0-9.]+\) um has no unit of t[ab]/bot or t[ab]/bot within 0\.005 um of its reflection through their common centroid}
foreach moved {a b} {
    foreach first {ta tb} {
        symmetryCase cap_move_25nm_${moved}_${first}_first_fails symmetry_cap_move_${moved}_25nm_${first}_first.ext 1 \
            {^centroid_symmetry FAIL: a unit of t[ab]/bot at \([-0-9.]+, [-0-9.]+\) um has no unit of t[ab]/bot or t[ab]/bot within 0\.005 um of its reflection through their common centroid}
    }
}

# Check that capacitor dummies are left out
symmetryCase cap_dummies_left_out symmetry_cap_dummies.ext 0 {^centroid_symmetry PASS$} \
    {^left out 4 dummy capacitors$}

# Refuse a garbled capacitor line
symmetryCase cap_garbled_device_line_fails symmetry_cap_garbled.ext 1 \
    {^centroid_symmetry FAIL: .* cannot parse device line \(terminals are not two name, length and attributes triples\)}

# Refuse an unknown arrangement and a missing argument
symmetryCase unknown_arrangement_fails symmetry_pair.ext 2 \
    {^centroid_symmetry FAIL: unknown arrangement 'staggered', expected one of: common-centroid, interdigitated, mirror$} \
    "" staggered
testing::expectCheck symmetry:missing_arrangement_fails centroid_symmetry.tcl [testing::case symmetry_pair.ext] 2 \
    {^centroid_symmetry FAIL: expected an arrangement and one extraction file$}

# Pair devices of unequal unit counts only as a mirror
symmetryCase unequal_counts_mirror_compared symmetry_unmatched.ext 1 \
    {^centroid_symmetry FAIL: } {^pair g[ab]/d[ab],s and g[ab]/d[ab],s: centroids } mirror

# Check the translation of the common-centroid pair as interdigitated
# ABBA over BAAB has no one translation from A onto B.
symmetryCase pair_not_interdigitated symmetry_pair.ext 1 \
    {^centroid_symmetry FAIL: no translation carries every unit of g[ab]/d[ab],s onto a unit of g[ab]/d[ab],s within 0\.005 um} \
    "" interdigitated
