# GAPS: figures not yet met

One row per figure an issue asks for that the bench does not meet yet. Each test still
runs and measures (pytest strict xfail: it fails loudly once met, and the row must go).
No release is cut while this list holds a row.

| figure | test | measured last |
|---|---|---|
| ABC maps with every Liberty (issue 2, 6b) | `tests/test_signoff.py::test_abc_maps_with_liberty` (3 Liberty files) | ABC refuses all three: "Current library is not available.; Library with only 1 cell classes cannot be used." Closes when NAND2 and the buffer join the library. |
| extracted inv_1 vs kit, median \|rel err\| of cell_rise <= 10 % (issue 2, 6c) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-cell_rise]` | 25.8 % (plain netlist 19.0 %; cell_fall 3.9 %) |
| extracted inv_1 vs kit, median \|rel err\| of rise_transition <= 10 % (issue 2, 6c) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-rise_transition]` | 29.5 % (plain netlist 16.7 %; fall_transition 3.3 %) |
| playback <= 5 % or 2 ps at 8 off-grid points, tt 1.80 V netlist Liberty (issue 2, 6d) | `tests/test_signoff.py::test_playback_off_grid[netlist-1.80V]` | cell_fall -5.7 % (-13.6 ps) at slew 1.41 ns / 14.2 fF; -2.5 ps (+18 %) at 0.93 ns / 0.60 fF. NLDM interpolation on the kit's 7x7 index, which issue 2 fixes for the point-by-point compare. |
| playback <= 5 % or 2 ps at 8 off-grid points, tt 1.80 V extracted Liberty (issue 2, 6d) | `tests/test_signoff.py::test_playback_off_grid[extracted-1.80V]` | cell_fall -5.1 % (-12.8 ps) at slew 1.41 ns / 14.2 fF; -3.0 ps (-17.7 %) at 0.93 ns / 0.60 fF; same cause |
