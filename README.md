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

    python3 -m pip install -e '.[test]' && python3 -m pytest -q -rxXf

The main job writes a new folder `results/run-DATE-TIME/` (or `--out DIR`): `liberty/*.lib`,
`baseline.tsv`, `report/summary.txt`, `report/kit_compare.{txt,png}`, and `runs/`, one folder
per ngspice, Magic or Netgen run with its rendered deck or script, `params.json` and log. It
compares its baseline against the committed `samples/baseline.tsv` and exits 1 if any arc
moved beyond its tolerance (`guardbandwatch/tolerances.toml`). `python3 -m guardbandwatch
compare REF NEW` does the same for any two baselines or Liberty files.

## The pipeline, one place per stage

| stage | where |
|---|---|
| cells (transistor netlists; sizes, pins, function, timing_sense read from them) | `guardbandwatch/cells/*.spice`, `guardbandwatch/cells.py` |
| kit: file locations, Liberty header (units, thresholds, slew derate, nom_*), reference tables | `guardbandwatch/kit.py` |
| deck templates (Jinja2, StrictUndefined; the physics in the deck) | `guardbandwatch/decks/nldm.sp.j2`, `chain.sp.j2`, `_control.j2` |
| runs: one ngspice process per deck, one thread, a folder each | `guardbandwatch/runs.py` |
| measurements -> tables; a failed point is an error naming cell, arc and point | `guardbandwatch/measure.py` |
| layout: Magic extraction (C parasitics), Netgen LVS | `guardbandwatch/layout.py`, `templates/magic_*.j2`, `templates/netgen_*.j2` |
| Liberty writer | `guardbandwatch/liberty.py`, `templates/library.lib.j2` |
| the main job (indexes, parallel runs, outputs) | `guardbandwatch/flow.py`, `default_run.toml` |
| baseline and compare; tolerances, one figure per class of arcs | `guardbandwatch/baseline.py`, `tolerances.toml` |
| reports vs the kit | `guardbandwatch/report.py` |
| sign-off: OpenSTA (Tcl), Yosys; playback and path checks | `guardbandwatch/signoff.py`, `templates/sta_*.j2`, `templates/yosys_*.j2`, `guardbandwatch/checks.py` |

## Method, in short

- Input: a linear ramp whose 0-100 % time is the Liberty slew x `slew_derate_from_library` /
  (upper - lower slew threshold), the Liberty definition of a table slew. Delay from the input at
  `input_threshold_pct_*` to the output at `output_threshold_pct_*`; transition between the
  `slew_*_threshold_pct_*` crossings, divided by the derate. All read from the kit header at run time.
- Each point holds the input until the output is within 1 % of its rail; the hold grows x4 per
  rerun, at most 16 runs (limits by count). A point still unsettled or unmeasured is an error.
- Pin capacitance: input source charge over an edge and its hold, / vdd; median over the grid.
- 1.80 V Liberty files use the kit inv_1's index_1/index_2. The 0.40 V one is indexed from chains
  of the cell at fanout 1 and 16 (input capacitance, transitions), half the smallest to twice the
  largest, at least as dense as the kit's index.
- Extracted view: the kit's layout of the cell, extracted by Magic with C parasitics, LVS-matched
  by Netgen to our netlist (parasitic C ignored in LVS), characterised as its own Liberty.

Figures not met yet: `GAPS.md`. Committed samples of one default run: `samples/`.

## Packages

numpy, pandas, matplotlib, jinja2, liberty-parser; pytest for the tests. scipy and lmfit join
with the EKV device fits, when the package first imports them.
