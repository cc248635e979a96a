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
| the 1.80 V libraries converged in gmin: gmin 1e-12 -> 1e-15 moves no point beyond tolerance (main job only: `GBW_TEST_CONFIG=default`; below 0.55 V every deck runs at gmin 1e-18, which the change leaves as it is) | `tests/test_sensitivity.py::test_simulator_change_moves_nothing_beyond_tolerance[simulator.options.gmin=1e-15-gbw__tt_025C_1v80]` and `[..._1v80_extracted]` | 209 delay points beyond (worst +6.3 ps, +2.7 %, nand2_1_xt B cell_fall at the slowest slew), 1 transition; extracted 89 delay points (+5.4 ps, and4_1 D->X cell_rise); gbw_inv_1 none |
| slow-input edges converged in the integration method and step: trap -> gear and the maximum step halved move no point beyond tolerance (main job only) | the same test, `[simulator.options.method=gear-gbw__tt_025C_1v80]`, `[simulator.steps_per_run=8000-gbw__tt_025C_1v80]` | gear: 6 transition points at 1.80 V (stbuf_1 rise_transition +5.0 %, 2.0 ps, slowest slew), none at 0.40 V or extracted; step halved: 4 transition points at 1.80 V (stbuf_1 rise_transition -4.1 %, 1.6 ps), none at 0.40 V; gbw_inv_1 none |
| the library at Vmin, every cell characterised there (each static output a logic level, within 5 % of vdd of its rail) | `tests/test_spec.py::test_library_at_vmin_written_with_every_cell[vmin-25C]` | CI sample: Vmin at tt 25 C is 70.7 mV (gbw_stbuf_1; gbw_inv_1 56.3, gbw_nand2_1 64.4 mV), so the step is 0.08 V, where no cell's static output is a logic level (DC VTC, input at 0 and at vdd: gbw_inv_1 8.72 mV / 78.48 mV, 10.90 % of vdd from a rail; gbw_nand2_1 11.04 %; gbw_stbuf_1 15.48 %): not written. A gate pair keeps a positive SNM well below the supply where one gate's output reaches within 5 % of the rails. Main job: Vmin at tt 25 C is 100.7 mV (gbw_and4_1), step 0.11 V: written without gbw_nor2_1 (1.17 / 100.25 mV, 8.87 %) and gbw_and4_1 (5.48 %); six cells characterised there. |
| every library at a listed supply written with every cell it names (main job only: `GBW_TEST_CONFIG=default`) | `tests/test_spec.py::test_job_wrote_the_configs_libraries` | The 0.15 V library is written without gbw_nand2_1_xt: its fanout ranging chain stops at the first edge, 1.27 ps into the run (ngspice: timestep too small, 7.9e-23 s, at the FO16 load's current mirror, gmin 1e-18); the same deck runs with method = gear. The other seven cells are in it. |
| 0.15 V converged in reltol: reltol 1e-3 -> 1e-4 moves no point beyond tolerance | `tests/test_sensitivity.py::test_simulator_change_moves_nothing_beyond_tolerance[simulator.options.reltol=1e-4-gbw__tt_025C_0v15]` | CI sample (gbw_inv_1): 2 of 338 delay points beyond (worst cell_rise -1.26 % at the slowest slew 19.2 ms, load 0.70 fF); transitions and pin capacitances within. Main job: 4 of 4056 delay points (a gbw_nor2_1 B->Y delay near zero at the slowest slew reads -84.9 %, -16.6 us); at 0.11 V 7 of 2704 (-4.7 %, gbw_inv_1_xt). |
| playback at 0.15 V within 5 % or 2 ps, gbw_inv_1 | `tests/test_signoff.py::test_playback_off_grid[netlist-0.15V-gbw_inv_1]` | cell_rise at slew 18.2 ms, load 0.79 fF: OpenSTA 58.4 us vs ngspice 68.0 us (-14.1 %): at slews 300x the delay, the delay is the small difference between where the input crosses the switching threshold and where the output does, and bilinear NLDM misses its curvature; gbw_nand2_1 and gbw_stbuf_1 at 0.15 V meet the bound. |
| the low-supply gmin converged for delays: gmin 1e-18 -> 1e-19 moves every delay and transition by < 0.1 % (main job only) | `tests/test_sensitivity.py::test_low_supply_gmin_a_decade_lower_moves_delays_less_than_its_bound[gbw__tt_025C_0v15]` | Main job: one delay point of 4056 at 0.15 V moves +1.45 % (gbw_nor2_1 B->Y at the slowest slew, -510 ns on a delay near zero); the rest of 0.15 V and all of 0.40 V within 0.003 %; 0.11 V (the library at Vmin) +0.134 %. CI sample (gbw_inv_1): 0.15 V +0.003 %. |

## Parts of the mission not built yet

| part | what is missing | where it will be measured |
|---|---|---|
| Vmin below 0 C | The Vmin stage runs at every corner at 27 C and at tt at 27, 125 and 150 C, not at -55 and -40 C: there ngspice's DC solution at gmin 1e-18 falls back to its transient operating point at hundreds of sweep points (gbw_inv_1 at -55 C: 4439 fallbacks, 409 s for one deck against 10 s at 27 C), a symmetric pair's two lobes read up to 0.5 mV apart (22.95 / 22.46 mV at 0.13 V) and "positive" down to the scan's 50 mV, and at -40 C a VTC steps back by 73 mV at 0.22 V (solver output, not the cell). At gmin 1e-15 the same pair reads no SNM at 0.22 V where 1e-18 reads 66 mV: the floor is still there. | the Vmin stage, once its DC solution converges below 0 C |
| Monte Carlo / LVF | No mismatch samples, no delay sigma: no `ocv_sigma_*` table in any Liberty. | a Monte Carlo subpackage against fresh direct runs |
| temperatures -55 to 150 C | Every Liberty is at 25 C; the devices stage runs at -55 and 150 C and the Vmin stage at 125 and 150 C (report/vmin.tsv says "extrapolated" at 150 C). No Liberty at -55, -40, 85, 125 or 150 C. | one Liberty per temperature |
| process corners | The main job writes tt only (the Vmin stage runs at every corner); ss, ff, sf and fs run only as one-change runs (`run --set corner=ss`), not as Liberty sets. | one Liberty per corner |
| leakage per input state | No `leakage_power` group, no `cell_leakage_power`, no leakage over temperature. | a power subpackage |
| SG13G2 | The cells exist on sky130A only; no IHP SG13G2 netlists, decks or Liberty. | a second-kit subpackage |

