# GAPS: what is not met, and what is not built

One row per figure the specification asks for that the bench does not meet yet: each test still
runs and measures (pytest strict xfail: it fails loudly once met, and the row must go). Then one
row per part of the mission not built yet. No release is cut while this list holds a row.

## Figures not met

| figure | test | measured last |
|---|---|---|
| ABC maps with the extracted Liberty, no warning | `tests/test_signoff.py::test_abc_maps_with_liberty_proven_equivalent[extracted-1.80V]` | No buffer cell has a kit layout (the Schmitt buffer has none), so the extracted Liberty has none: `yosys_abc_map` stops ("the Liberty has no buffer cell"); ABC's amap maps gbw_inv_1, gbw_nand2_1, gbw_nor2_1, gbw_and4_1 but warns "genlib library reader cannot detect the buffer gate" (&nf ends in "ABC failed with status B"). The two netlist Liberty files map to 5 cell types, proven equivalent, no warning. |
| extracted inv_1 vs kit, median \|rel err\| of cell_rise <= 10 % | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_inv_1-cell_rise]` | 25.8 % (plain netlist 19.0 %; cell_fall 3.9 %) |
| extracted inv_1 vs kit, median \|rel err\| of rise_transition <= 10 % | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_inv_1-rise_transition]` | 29.5 % (plain netlist 16.7 %; fall_transition 3.3 %) |
| extracted nand2_1 vs kit, median \|rel err\| of cell_rise <= 10 % | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_nand2_1-cell_rise]` | 17.9 % (plain netlist 10.0 %; cell_fall 5.0 %) |
| extracted nand2_1 vs kit, median \|rel err\| of rise_transition <= 10 % | `tests/test_signoff.py::test_median_error_vs_kit[extracted-gbw_nand2_1-rise_transition]` | 19.7 % (plain netlist 12.1 %; fall_transition 6.8 %) |
| playback <= 5 % or 2 ps at 8 off-grid points, 0.40 V Liberty, gbw_inv_1_xt | `tests/test_signoff.py::test_playback_off_grid[netlist-0.40V-gbw_inv_1_xt]` | fall_transition -5.98 % (-25.33 ns: OpenSTA 398.0 ns, ngspice 423.4 ns) at slew 1.623 us, load 2.776 fF |
| pin capacitance within 3e-4 of the independent rise-only / fall-only DC-to-DC charge, cells with a slow internal node | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_nand2_1]` | 1.80 V, B: fall_capacitance 2.001028 fF vs 1.996984 fF (+2.0e-3), capacitance +1.0e-3. The bench's charge over an edge and its plateau (output settled to 1 %) keeps part of the stack node's slow drift: its per-point values spread 1.985-2.007 fF over the grid. |
| the same, gbw_stbuf_1 | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_stbuf_1]` | 1.80 V, A: fall_capacitance 4.177132 fF vs 4.188068 fF (-2.6e-3), rise_capacitance +1.4e-3; per-point fall values spread 4.002-4.194 fF (the Schmitt's virtual rails, held by the weak feedback devices) |
| the 0.40 V library converged in gmin: gmin 1e-12 -> 1e-15 moves no point beyond tolerance | `tests/test_sensitivity.py::test_simulator_change_moves_nothing_beyond_tolerance[simulator.options.gmin=1e-15-gbw__tt_025C_0v40]` | CI sample (gbw_inv_1): 24 of 338 delay points beyond (worst cell_fall +4.90 %, 1.39 us, at slew 146 us, load 0.70 fF), 59 transition points (-7.61 %); the move is what independent decks measure (0.07 %, 0.2 % apart). Main job, every cell: 1808 of 4914 delay points (worst +46 %, nand2_1_xt), 1517 transition, 18 of 42 pin capacitances (+2.8 %). ngspice's default gmin carries more current than the devices at 0.40 V. |
| the same at 1.80 V (main job only: `GBW_TEST_CONFIG=default`) | the same test, `[...gmin=1e-15-gbw__tt_025C_1v80]` and `[..._1v80_extracted]` | 69 delay points beyond (worst +3.7 ps, nand2_1_xt B cell_fall at the slowest slew), extracted 84 (+5.3 ps); gbw_inv_1 none |
| slow-input edges converged in the integration method and step: trap -> gear and the maximum step halved move no point beyond tolerance (main job only) | the same test, `[simulator.options.method=gear-...]`, `[simulator.steps_per_run=8000-...]`, 0.40 V and 1.80 V netlist | gear: 0.40 V 2 delay and 6 transition points, 1.80 V 9 transition points (stbuf_1 rise_transition +7.1 %, 2.6 ps, slowest slew); step halved: 6 transition points at 0.40 V, 5 at 1.80 V (stbuf_1 fall_transition -5.1 %); gbw_inv_1 none |

## Parts of the mission not built yet

| part | what is missing | where it will be measured |
|---|---|---|
| Vmin | No butterfly SNM of a gate pair and no Vmin search: the bench's SNM is "none yet" (report/devices_snm.tsv carries the analytic SNM0 only); no Liberty below 0.40 V. | a Vmin subpackage, with its gmin shown converged |
| Monte Carlo / LVF | No mismatch samples, no delay sigma: no `ocv_sigma_*` table in any Liberty. | a Monte Carlo subpackage against fresh direct runs |
| temperatures -55 to 150 C | Every Liberty is at 25 C; only the devices stage runs at -55 and 150 C. No Liberty at -55, -40, 85, 125 or 150 C, none saying "extrapolated". | one Liberty per temperature |
| process corners | The main job writes tt only; ss, ff, sf and fs run only as one-change runs (`run --set corner=ss`), not as Liberty sets. | one Liberty per corner |
| leakage per input state | No `leakage_power` group, no `cell_leakage_power`, no leakage over temperature. | a power subpackage |
| SG13G2 | The cells exist on sky130A only; no IHP SG13G2 netlists, decks or Liberty. | a second-kit subpackage |

