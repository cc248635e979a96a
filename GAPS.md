# GAPS: what is not met, and what is not built

One row per figure the specification asks for that the bench does not meet yet: each test still
runs and measures (pytest strict xfail: it fails loudly once met, and the row must go). Then one
row per part of the mission not built yet. No release is cut while this list holds a row.

## Figures not met

| figure | test | measured last |
|---|---|---|
| ABC maps with the extracted Liberty, no warning | `tests/test_signoff.py::test_abc_maps_with_liberty_proven_equivalent[extracted-1.80V]` | No buffer cell has a kit layout (the Schmitt buffer has none), so the extracted Liberty has none: `yosys_abc_map` stops ("the Liberty has no buffer cell"); ABC's amap maps gbw_inv_1, gbw_nand2_1, gbw_nor2_1, gbw_and4_1 but warns "genlib library reader cannot detect the buffer gate" (&nf ends in "ABC failed with status B"). The two netlist Liberty files map to 5 cell types, proven equivalent, no warning. |
| extracted inv_1 vs kit, median \|rel err\| of rise_transition <= 10 %, combined models | `tests/test_signoff.py::test_median_error_vs_kit[extracted-combined-gbw_inv_1-rise_transition]` | 12.88 % with the layout's sa/sb (29.55 % without: Magic's netlist as written); the ngspice model set on the same netlist 0.89 %; plain netlist 6.54 %. report/layout_factors.txt: Magic's wire C adds 6.3 points over the plain netlist with the same device parameters |
| extracted nand2_1 vs kit, median \|rel err\| of cell_fall <= 10 %, combined models | `tests/test_signoff.py::test_median_error_vs_kit[extracted-combined-gbw_nand2_1-cell_fall]` | 10.36 % (4.99 % without sa/sb: the stress term speeds the NMOS stack, and the wire C adds 4.8 points); ngspice model set 5.21 %; plain netlist 5.52 % |
| extracted nand2_1 vs kit, median \|rel err\| of fall_transition <= 10 %, combined models | `tests/test_signoff.py::test_median_error_vs_kit[extracted-combined-gbw_nand2_1-fall_transition]` | 10.59 % (6.81 % without sa/sb; wire C +6.0 points); ngspice model set 5.71 %; plain netlist 4.60 % |
| pin capacitance within 3e-4 of the independent rise-only / fall-only DC-to-DC charge, cells with a slow internal node | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_nand2_1]` | 1.80 V, B: fall_capacitance 2.015059 fF vs 2.010999 fF (+2.0e-3), capacitance +1.0e-3. The bench's charge over an edge and its plateau (output settled to 1 %) keeps part of the stack node's slow drift: its per-point values spread 1.999-2.021 fF over the grid. |
| the same, gbw_stbuf_1 | `tests/test_independent.py::test_pin_capacitance_against_rise_and_fall_only_decks[gbw_stbuf_1]` | 1.80 V, A: fall_capacitance 4.229889 fF vs 4.244107 fF (-3.3e-3), rise_capacitance +1.4e-3, capacitance -9.9e-4; per-point fall values spread 4.111-4.248 fF (the Schmitt's virtual rails, held by the weak feedback devices) |
| the 0.40 V library converged in gmin: gmin 1e-12 -> 1e-15 moves no point beyond tolerance | `tests/test_sensitivity.py::test_simulator_change_moves_nothing_beyond_tolerance[simulator.options.gmin=1e-15-gbw__tt_025C_0v40]` | CI sample (gbw_inv_1): 13 of 338 transition points beyond (worst rise_transition -2.93 %, -367 ns, at slew 56.2 us, load 0.70 fF); no delay point (worst +0.97 %, 201 ns); the move is what independent decks measure. Main job, every cell: 1359 of 4732 delay points (worst +7.9 %, and4_1 D->X cell_rise), 968 transition (-18.7 %), 14 of 42 pin capacitances (+4.7 %). ngspice's default gmin carries more current than the devices at 0.40 V. |
| the same at 1.80 V (main job only: `GBW_TEST_CONFIG=default`) | the same test, `[...gmin=1e-15-gbw__tt_025C_1v80]` and `[..._1v80_extracted]` | 209 delay points beyond (worst +6.3 ps, +2.7 %, nand2_1_xt B cell_fall at the slowest slew), 1 transition; extracted 89 delay points (+5.4 ps, and4_1 D->X cell_rise); gbw_inv_1 none |
| slow-input edges converged in the integration method and step: trap -> gear and the maximum step halved move no point beyond tolerance (main job only) | the same test, `[simulator.options.method=gear-gbw__tt_025C_1v80]`, `[simulator.steps_per_run=8000-gbw__tt_025C_1v80]` | gear: 6 transition points at 1.80 V (stbuf_1 rise_transition +5.0 %, 2.0 ps, slowest slew), none at 0.40 V or extracted; step halved: 4 transition points at 1.80 V (stbuf_1 rise_transition -4.1 %, 1.6 ps), none at 0.40 V; gbw_inv_1 none |

## Parts of the mission not built yet

| part | what is missing | where it will be measured |
|---|---|---|
| Vmin | No butterfly SNM of a gate pair and no Vmin search: the bench's SNM is "none yet" (report/devices_snm.tsv carries the analytic SNM0 only); no Liberty below 0.40 V. | a Vmin subpackage, with its gmin shown converged |
| Monte Carlo / LVF | No mismatch samples, no delay sigma: no `ocv_sigma_*` table in any Liberty. | a Monte Carlo subpackage against fresh direct runs |
| temperatures -55 to 150 C | Every Liberty is at 25 C; only the devices stage runs at -55 and 150 C. No Liberty at -55, -40, 85, 125 or 150 C, none saying "extrapolated". | one Liberty per temperature |
| process corners | The main job writes tt only; ss, ff, sf and fs run only as one-change runs (`run --set corner=ss`), not as Liberty sets. | one Liberty per corner |
| leakage per input state | No `leakage_power` group, no `cell_leakage_power`, no leakage over temperature. | a power subpackage |
| SG13G2 | The cells exist on sky130A only; no IHP SG13G2 netlists, decks or Liberty. | a second-kit subpackage |

