# guardbandwatch

A characterisation bench for our own sky130 cells: transistor netlists from sky130_fd_pr
devices, simulated in ngspice from nominal supply down towards threshold, written as NLDM
Liberty in the kit's own units and thresholds, and signed off with OpenSTA, Yosys, Magic
and Netgen. Every number comes from our own ngspice runs; the kit's sky130_fd_sc_hd Liberty
is read only for its header attributes and as the reference we compare against.

## Set-up on a fresh machine

Needs the tools of this machine kind on PATH (ngspice, sta, yosys, magic, netgen) and the
sky130A kit under `$PDK_ROOT`.

Main job on the embedded default (the bundled cell set, kit sky130A from `$PDK_ROOT`):

    python3 -m pip install -e . && python3 -m guardbandwatch run

Tests (what `.ci/run` calls, before printing GAPS.md):

    python3 -m pip install -e '.[test]' && python3 -m pytest -q -rxXf -n 2 --dist loadfile

The main job writes a new folder `results/run-DATE-TIME/` (or `--out DIR`): `liberty/*.lib`,
`baseline.tsv`, `config.json` (the validated config), `report/summary.txt`, `report/whatmoved.txt`
(what moved against the baseline, and why: below), `report/sensitivity.{txt,tsv}` and
`sensitivity/*/` (the option-sensitivity variants' Liberty files),
`report/kit_compare.{txt,png}` (with each model set; `kit_compare/<set>/` the other set's Liberty
files), `report/layout_factors.txt` (the layout factors one at a time, below; `layout_factors/*/`),
`report/vtc.txt` (switching thresholds of every cell, DC sweep up and
down), `report/vmin.tsv` and `vmin_pins.tsv` (Vmin and SNM per cell, corner and temperature),
`report/snm_vs_vdd.png`, `snm_vs_vdd_temps.png`, `butterfly_gbw_inv_1.png` and `fo4_vs_vdd.png`
(the Vmin stage, below), `report/devices.tsv`, `devices_idvd.tsv`, `devices_snm.tsv` and `devices_<class>.png` (the
devices stage, below), `report/baseline_flags.tsv`, and `runs/`, one folder per ngspice,
Magic or Netgen run with its rendered deck or script, `params.json`, log, `run.json` (status, wall
time, points, hashes of the deck and of every file it reads) and a one-line `summary.txt`. It
prints one line per finished run (`--quiet` drops them). It compares its baseline point by point
against the committed sample Liberty files `guardbandwatch/samples/liberty/` (shipped in the
package, so any install has them; `--baseline` a baseline, Liberty or folder of Liberty files for
another, `--no-baseline` to skip) and exits 1 if any table
point, index value or pin capacitance moved beyond its class's tolerance
(`guardbandwatch/tolerances.toml`); the report summarises the moves per arc and table.
`python3 -m guardbandwatch compare REF NEW` does the same for any two baselines or Liberty files,
the kit's own included (`--pair-libraries` compares two differently named libraries, e.g. two
kit corners).

### What moved, and why

Every Liberty header comment, every baseline (`#provenance` lines) and `report/devices.tsv`
carry a provenance record per library, built in one place (`guardbandwatch/provenance/record.py`):
view, corner, supply and temperature; the model library and a sha256 over every model file
ngspice reads for the corner (`.lib`/`.include` followed, `$VARIABLES` expanded as ngspice does;
each file listed with its own sha256); ngspice's version; the simulator options as applied
(ngspice's own defaults filled in for reltol, abstol, vntol, chgtol, gmin, trtol, method,
maxord); the bench's step and settling limits; the kit header's name and sha256; each deck
template's sha256 (with the macros it imports); the model set by name (`models.set`); each
cell's netlist sha256 (as simulated: ours or Magic's extraction with the layout's device
parameters) and where those parameters come from (`device_params`). Each run's `params.json` holds the run's own record.

`compare` (and `run` against its baseline, into `report/whatmoved.txt`) prints first what differs
in provenance (field: REF -> NEW), then the moved arcs grouped by cause: a flag's cause is what
differs in its library's record plus what differs in its own cell's (a netlist edited moves only
its own arcs). Per cause: arc, table, worst point (slew, load), amount in ps and %, direction.
A flag whose records are the same on both sides is its own loud verdict, `UNEXPLAINED: same
inputs, different numbers` (a nondeterminism, or a file edited by hand), exit 1; a difference
under which nothing moved is listed as such ("changed, nothing moved"). A library renamed by one
change of corner, temperature or supply (`gbw__tt_025C_1v80` vs `gbw__ss_025C_1v80`) is compared
with its counterpart. A kit Liberty has no record: its flags say "provenance not recorded".

One-change runs: `python3 -m guardbandwatch run --set KEY=VALUE` runs the default job (or
`--config`'s) with that change, validated as the file is, and compares it with the committed
baseline: `--set simulator.options.reltol=1e-4`, `--set corner=ss`,
`--set models=ngspice` (the kit's other model set), `--set 'models=$PDK_ROOT/...'` (a file), `--set
simulator.steps_per_run=8000` (the measured run's maximum step halved), `--set
libraries[1].vdd_v=0.45`; a file path given here is taken from the current folder.

Option sensitivity: `[sensitivity]` in the config lists simulator changes; the main job runs the
NLDM decks of its cells again at the same points with each one, writes their Liberty under
`sensitivity/`, and `report/sensitivity.txt` gives per change, library (supply, view) and class
(delay, transition, pin capacitance) the median and worst relative move, the worst absolute move,
and how many points the baseline tolerance flags. The default: reltol 1e-3 -> 1e-4, gmin 1e-12 ->
1e-15, trap -> gear, maximum step halved.

The config is validated before anything is created: an unknown key, a wrong type, an unknown
index kind, view, corner, kit cell or simulator option, a missing netlist, vdd_v <= 0, or a tool
missing from PATH (ngspice; magic and netgen for any cell with a kit layout) gives one line naming the
key and the valid choices, exit 2, and no output folder. Relative netlist paths resolve against
the config file. Ctrl-C (SIGINT) or SIGTERM ends the running tools, cancels queued runs and keeps
every finished run folder; `run --resume DIR` reuses each run whose hashes match and reruns the
rest (the resumed Liberty files are byte-identical to an uninterrupted run's).

Exit codes (also in `--help`): 0 ok; 1 arcs moved beyond tolerance; 2 bad input (config,
baseline, malformed Liberty, missing file or tool) or no kit; 3 simulation failure (what did not
depend on it is written; the failures name cell, arc and point); 4 internal error (a crash, with
its traceback; never 1); 130 interrupted.

## The cell set

| cell | what | kit counterpart (sizes, area, layout, reference tables) |
|---|---|---|
| gbw_inv_1, gbw_inv_2 | inverters | sky130_fd_sc_hd__inv_1, __inv_2 |
| gbw_nand2_1, gbw_nor2_1 | NAND2, NOR2 | __nand2_1, __nor2_1 |
| gbw_and4_1 | NAND4 + inverter | __and4_1 |
| gbw_stbuf_1 | Schmitt-trigger buffer: the 6-transistor Schmitt inverter of the dissertation's Figure 12 (section 2.1.4) and an inverter, inv_1 sizes | none: no layout; area estimated from buf_1's per device |
| gbw_inv_1_xt, gbw_nand2_1_xt | inv_1 and nand2_1 with every NMOS doubled in W and L (dissertation section 3.2) | none: no layout, no area, `dont_use` |

Netlists in `guardbandwatch/cells/`; `tests/test_cells.py` checks the kit-sized ones against the
kit's netlists (model, W, L, connectivity up to device order) and the _xt ones against their
parents. Function, arcs, timing_sense and the side-input states that sensitise each arc come from
the netlist by switch-level evaluation; a pin pair with several sensitising states gets a
timing group per state (with `when`) and an unconditional one, the worst of them point by point
(none of our cells needs it; `tests/test_when.py` runs an XOR2 and a MUX2).

## The pipeline, one place per stage

| stage | where |
|---|---|
| cells (transistor netlists; sizes, pins, function, arcs, timing_sense read from them) | `guardbandwatch/cells/*.spice`, `guardbandwatch/cells.py`, `measure.arcs_of` |
| kit: file locations, Liberty header (units, thresholds, slew derate, nom_*), reference tables | `guardbandwatch/kit.py` |
| config: keys, types, choices, kit cells, corners, ngspice option names, tools on PATH | `guardbandwatch/config.py` |
| deck templates (Jinja2, StrictUndefined; the physics in the deck) | `guardbandwatch/decks/nldm.sp.j2`, `chain.sp.j2`, `_control.j2` |
| runs: one ngspice process per deck, one thread, a folder each; interrupt, resume, progress | `guardbandwatch/runs.py`, `guardbandwatch/tools.py` |
| measurements -> tables; a failed point is an error naming cell, arc and point | `guardbandwatch/measure.py` |
| layout: Magic extraction (C parasitics), Netgen LVS | `guardbandwatch/layout.py`, `templates/magic_*.j2`, `templates/netgen_*.j2` |
| layout-derived device parameters: sa/sb/sd from the kit GDS (KLayout), junctions from Magic, on both views; the layout factors against the kit | `guardbandwatch/layoutparams/` (`geometry`, `annotate`, `stage`, `factors`) |
| Liberty writer | `guardbandwatch/liberty.py`, `templates/library.lib.j2` |
| the main job (indexes, parallel runs, outputs) | `guardbandwatch/flow.py`, `default_run.toml` |
| baseline and compare; tolerances and gate bounds, one figure per class | `guardbandwatch/baseline.py`, `tolerances.toml` |
| provenance of every library and run; compare with causes; option sensitivity | `guardbandwatch/provenance/` (`record`, `causes`, `sensitivity`) |
| reports vs the kit (text per cell, view and table: median, signed worst with its arc and point; PNG: error histograms, one panel per cell and table) | `guardbandwatch/report.py` |
| sign-off: OpenSTA (Tcl), Yosys ABC with an equivalence proof; the mixed path (committed Verilog and SDC, SDF written and read back) | `guardbandwatch/signoff.py`, `guardbandwatch/path/`, `templates/sta_*.j2`, `templates/yosys_*.j2` |
| checks against fresh ngspice runs: playback of every arc, the mixed path, timing_sense by re-simulation, and their gates | `guardbandwatch/checks.py` |
| independent simulations for cross-checks (their own decks: pin charge from DC states, one arc point, fanout chain, a path of mixed cells, output edges) | `guardbandwatch/independent.py`, `decks/pin_charge.sp.j2`, `arc_point.sp.j2`, `fanout_chain.sp.j2`, `path_chain.sp.j2`, `output_edges.sp.j2` |
| Schmitt hysteresis: VTC by DC sweep up and down | `guardbandwatch/hysteresis.py`, `decks/vtc_dc.sp.j2` |
| Vmin: gate-pair butterfly SNM against supply two ways (numpy squares on the VTC; the dissertation's bench in ngspice), Vmin by bisection, gmin shown converged; its gates; FO4 against supply; reports; an independent noise-source deck | `guardbandwatch/vmin/` (`stage`, `snm`, `checks`, `fo4`, `report`, `independent`), `decks/snm_vmin.sp.j2`, `decks/snm_flip.sp.j2` |
| devices: the distinct devices of the cells, Id-Vg/Id-Vd sweeps, EKV fits, S_min, eta, playback, analytic SNM, gates | `guardbandwatch/devices/` (`sweeps`, `ekv`, `fit`, `playback`, `stage`, `report`, `checks`), `decks/device_sweeps.sp.j2`; independent: `independent.id_vg`, `decks/device_slope.sp.j2` |

## Method, in short

- Input: a linear ramp whose 0-100 % time is the Liberty slew x `slew_derate_from_library` /
  (upper - lower slew threshold), the Liberty definition of a table slew. Delay from the input at
  `input_threshold_pct_*` to the output at `output_threshold_pct_*`; transition between the
  `slew_*_threshold_pct_*` crossings, divided by the derate. All read from the kit header at run time.
- One NLDM deck per (view, cell): one instance of the cell, each input with its own source; per
  arc state the related pin ramps and the side inputs hold their levels.
- Each point holds the input until the output is within 1 % of vdd of its static level (the DC
  operating point with the input held low, and held high): coarse search runs (500 steps) grow
  the hold x4 until it settles, then the full-resolution run (4000 steps) at that hold is the one
  measured; at most 24 runs (limits by count). A point still unsettled or unmeasured is an error.
  A static level farther than 5 % of vdd from its rail is no logic level: no run, an error naming
  the point (near Vmin one gate's output stops short of the rails: gbw_inv_1 pulls to 2.5 mV at
  0.13 V, 1.9 %).
- Low supplies: ngspice's default gmin (1e-12 S across every junction) carries more current than
  the devices in deep subthreshold, so every deck below `[simulator.low_supply] below_v` (0.55 V)
  runs with its options (gmin = abstol = 1e-18) in a deck of its own; the Vmin stage runs with
  them throughout. Shown converged per run: the Vmin stage's SNM at Vmin + 10 mV with gmin a
  decade lower (report/vmin.tsv, gmin_delta_mv), and the sensitivity change
  `simulator.low_supply.options.gmin=1e-19` on the low-supply libraries (delays < 0.1 %).
- Vmin (`guardbandwatch/vmin/`, "Ultra-low Voltage Digital Circuits and Extreme Temperature
  Electronics Design", sections 2.1.2 and 2.3): per cell and input pin (side inputs at their
  sensitising values) the gate pair's butterfly SNM, one ngspice session per (corner,
  temperature, cell) looping over pins and supplies inside .control. (a) the VTC swept up and down
  (vdd/4000), the largest square per lobe in the 45-degree frame u = x - y, v = x + y (numpy,
  snm.py), each gate on the branch that leaves its input's state (a Schmitt gate's hysteresis);
  (b) the dissertation's bench: two gates through VCVS noise sources in that frame, u swept from
  -vdd (the u < 0 lobe) and from +vdd (the u > 0 lobe) in vdd/2000 steps, side = (v1 - v2)/2; a
  positive-unate gate with gate 1's input and gate 2's output inverted. SNM = the smaller lobe,
  positive only above 0.1 mV (a pair that is not bistable reads up to 28 uV). A descending scan
  (1.80 V to 50 mV), then bisection by count on the first bracket where the SNM stops being
  positive, to 1 mV. A VTC point that steps back in u by no more than the DC accuracy (reltol x
  vdd + vntol) is dropped as the solver's noise (reltol 1e-5 instead sent cold sweeps to ngspice's
  transient fallback, 250x slower). The cell's Vmin is its
  worst pin's; a library's the worst cell's. `[vmin]`: every corner at 27 C, tt at 27, 125 and
  150 C (outside -40..125 C the models extrapolate and the reports say so). Not below 0 C yet:
  there ngspice's DC solution at gmin 1e-18 falls back to its transient operating point at
  hundreds of sweep points and returns curves that step back by up to 73 mV (GAPS.md).
- Supplies from nominal down to Vmin: fanout-ranged libraries at 1.20 ... 0.15 V and one at
  `vdd_v = "vmin"`, the worst cell's Vmin at the library's corner and temperature rounded up to
  10 mV. A library below the Vmin found there is refused. Before any transient, each cell's DC
  VTC at each library's supply: a cell whose static output is no logic level there (farther than
  5 % of vdd from a rail) is not characterised in that library, said in its Liberty and the
  summary (a GAPS.md row); a library left without cells is not written.
- Pin capacitance: input source charge over an edge and its hold, / vdd; median over the grid.
  The charge is integrated by the simulator itself (the source current copied by an F-source
  into a 1 F capacitor): `meas INTEG` over the saved samples lost up to 33 % at sharp edges.
  rise_capacitance and fall_capacitance agree to ~1e-4 (the settling residue): the total charge
  of an edge between two settled states does not depend on the path.
- Indexes. 1.80 V, cells with a kit counterpart: the kit cell's own 7 points plus the geometric
  midpoints between them (13x13): the kit comparison reads the kit's own points, and NLDM
  interpolation spans half the step ratio (the playback that missed 5 % at the kit's 7x7 now
  meets it). Every other (library, cell): from chains of the cell on every arc at fanout 1 and
  16 (input capacitance; transitions of the last stage, driven and loaded by copies of the cell,
  the fanout copies as one copy and a current-controlled source drawing the rest's current),
  half the smallest to twice the largest, as dense as the refined kit index. Output pins carry
  max_transition and max_capacitance at the index ends.
- Extracted view: the kit's layout of each cell that has one, extracted by Magic with C
  parasitics, LVS-matched by Netgen to our netlist (parasitic C ignored in LVS), characterised as
  its own Liberty; the cells without a layout are listed in the report as "no layout".
- Device parameters from the layout (`guardbandwatch/layoutparams/`). sky130's BSIM4 models turn
  on the length-of-diffusion stress effect, which sa = sb = 0 (what Magic's extraction and a bare
  netlist leave) switches off. After LVS, every gate of the kit GDS is measured with KLayout
  (layers and rule poly.7 from the kit's DRC deck): sa and sb, gate edge to diffusion edge along
  the channel on each side, through neighbouring gates of a shared strip; a diffusion edge that is
  not straight is cut into slices combined as BSIM4 does, 1/(SA + L/2) = sum (w_i/W)/(sa_i + L/2);
  sd, the spacing to the next gate on the strip (read by BSIM4 only for nf > 1). Magic's device
  positions (.ext) tie each gate to its netlist line. The extracted view gets sa/sb/sd; our
  netlist (the netlist view) gets each device's junctions (ad/as/pd/ps, each on its own net) and
  sa/sb/sd from the layout device it corresponds to (the net mapping LVS proves). A cell without
  a kit layout gets the kit's minimum diffusion extension (poly.7, 0.25 um) on both sides and
  junctions of that length. A cell whose LVS fails gets neither view: no default. A cell's
  `device_params` in the config overrides the source for the netlist view: "layout" (the default
  with a kit_cell), "netlist" (its own values as written, e.g. a user's extraction) or "minimum".
- Model set: `models = "combined"` (default) or `"ngspice"`, the kit's two ngspice model sets, or
  a file. Combined is the bench's choice for speed (about 7 s per deck to load against 22 s) and
  its one continuous model per device (no size bins), not for how it compares with the kit: the
  kit comparison runs with both sets (`[kit_compare] model_sets`) and the same gates apply to each.
  `report/layout_factors.txt` gives, for inv_1 and nand2_1, the medians vs the kit one factor at a
  time (W/L only; + junctions; + sa/sb; + wire C; the extracted view without sa/sb; each model
  set) and each factor's effect: the evidence behind the comparison.

- Devices (`[devices]` in the config; "Subthreshold MOS for Ultra-Low Power", sections 1.2.1, 1.4.1
  and 1.4.3, equations cited in the code): every distinct
  (model, W, L) of the cells, one deck per device class with every device on its own drain and
  bulk sources, looping over temperatures and sweeps: Id-Vg from 0.2 V beyond off to the kit's
  nom_voltage in 5 mV steps at Vds 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4 and 1.8 V, Id-Vd at nine Vg;
  PMOS with negated voltages, magnitudes reported. abstol 1e-18 unless the config sets it (the
  default 1e-12 A read S_min 81.2 instead of 85.8 mV/dec). Per (device, temperature, Vds) an lmfit
  fit of (1.1) with VP = (VG - VT0)/n (1.8) in ln Id, on the domain from where the bulk current
  (junction, GIDL and ngspice's gmin, which dominates at 27 C) is at most 1 % of Id up to IF <= 1
  by the fit's own parameters, iterated (at most 20 fits). S_min read from Id-Vg, n_S = S_min /
  (2.3 UT) with the chapter's k and q; eta from the shift at one weak-inversion current between
  0.05 and 0.4 V (currents / (1 - exp(-Vds/UT))). Playback: a second run on the 2.5 mV offset points
  of every Id-Vg, and one Id-Vd curve at a gate no sweep used, against (1.1) with the fits'
  parameters interpolated in Vds (the Vds ladder: DIBL is not linear in Vds; below 50 mV the model
  is not defined). Analytic SNM0 (1.74)-(1.76) of the inverters at the supplies <= 0.40 V from the
  fitted n and eta. IS, VT0 and n are in the baseline (class device_fit, 1 % relative).
- Baseline: every table value, every index value and every pin capacitance of every library,
  keyed by library (corner, supply, temperature, view; `devices__<corner>` for the device fits), cell, arc (related_pin->pin and
  timing_sense, plus timing_type and when where a Liberty has them), table and point. A point is
  flagged when both its relative and its absolute change exceed its class's figures; a library,
  cell or arc on one side only is one flag.

Figures not met yet: `GAPS.md`. Committed samples of one default run (Liberty and report): `guardbandwatch/samples/`.

The tests run the main job once and share it between the two pytest workers
(`tests/conftest.py`), on its CI sample `tests/cases/config_ci.toml`: the embedded default but
with the extracted library cut to the two cells the kit gate judges there (inv_1, nand2_1; LVS
still runs on all five laid-out cells), the other model set's kit comparison on those two cells,
the option sensitivity run on gbw_inv_1 for reltol, gmin and the low-supply gmin, the two lowest
supply steps (0.15 V and Vmin) on gbw_inv_1, gbw_nand2_1 and gbw_stbuf_1, and the Vmin stage on
those three cells at tt and at the corner and the temperature that set the worst Vmin. The
one-change runs of the provenance tests use `tests/cases/config_whatmoved.toml` (gbw_inv_1 at
1.80 V). `GBW_TEST_CONFIG=default` runs the tests on the default.

## Packages

numpy, pandas, matplotlib, jinja2, lmfit (the EKV fits) and scipy (lmfit's own dependency; CODATA
constants for the independent slope check), klayout (its Python module reads the kit GDS). Liberty files (header and tables) are read by our own strict
reader, which names file, line, cell and table of a malformed input. For the tests: pytest,
pytest-xdist (two workers), and liberty-parser, with which the spec test reads our Liberty
through a parser that is not ours.
