# GAPS: figures not yet met

One row per figure an issue asks for that the bench does not meet yet. Each test still
runs and measures (pytest strict xfail: it fails loudly once met, and the row must go).
No release is cut while this list holds a row.

| figure | test | measured last |
|---|---|---|
| ABC maps with the extracted Liberty, no warning (issue 6, item 2) | `tests/test_signoff.py::test_abc_maps_with_liberty_proven_equivalent[extracted-1.80V]` | No buffer cell has a kit layout (the Schmitt buffer has none), so the extracted Liberty has none: `yosys_abc_map` stops ("the Liberty has no buffer cell"); ABC's amap maps gbw_inv_1, gbw_nand2_1, gbw_nor2_1, gbw_and4_1 but warns "genlib library reader cannot detect the buffer gate" (&nf ends in "ABC failed with status B"). The two netlist Liberty files map to 5 cell types, proven equivalent, no warning. |
| extracted inv_1 vs kit, median \|rel err\| of cell_rise <= 10 % (issue 2, 6c; issue 6, item 3) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_inv_1-cell_rise]` | 25.8 % (plain netlist 19.0 %; cell_fall 3.9 %) |
| extracted inv_1 vs kit, median \|rel err\| of rise_transition <= 10 % (issue 2, 6c; issue 6, item 3) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_inv_1-rise_transition]` | 29.5 % (plain netlist 16.7 %; fall_transition 3.3 %) |
| extracted nand2_1 vs kit, median \|rel err\| of cell_rise <= 10 % (issue 6, item 3) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_nand2_1-cell_rise]` | 17.9 % (plain netlist 10.0 %; cell_fall 5.0 %) |
| extracted nand2_1 vs kit, median \|rel err\| of rise_transition <= 10 % (issue 6, item 3) | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_nand2_1-rise_transition]` | 19.7 % (plain netlist 12.1 %; fall_transition 6.8 %) |
| playback <= 5 % or 2 ps at 8 off-grid points, 0.40 V Liberty, gbw_inv_1_xt (issue 6, item 4) | `tests/test_signoff.py::test_playback_off_grid[netlist-0.40V-gbw_inv_1_xt]` | fall_transition -5.98 % (-25.33 ns: OpenSTA 398.0 ns, ngspice 423.4 ns) at slew 1.623 us, load 2.776 fF |
| pin capacitance within 3e-4 of the independent rise-only / fall-only DC-to-DC charge, cells with a slow internal node (issue 5 figure; issue 6 cells) | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_nand2_1]` | 1.80 V, B: fall_capacitance 2.001028 fF vs 1.996984 fF (+2.0e-3), capacitance +1.0e-3. The bench's charge over an edge and its plateau (output settled to 1 %) keeps part of the stack node's slow drift: its per-point values spread 1.985-2.007 fF over the grid. |
| the same, gbw_stbuf_1 | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_stbuf_1]` | 1.80 V, A: fall_capacitance 4.177132 fF vs 4.188068 fF (-2.6e-3), rise_capacitance +1.4e-3; per-point fall values spread 4.002-4.194 fF (the Schmitt's virtual rails, held by the weak feedback devices) |
