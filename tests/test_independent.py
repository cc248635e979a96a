"""Every library of the main job against independent simulations.

The independent side is guardbandwatch.independent: small plain decks of its own (one .tran
and its meas, thresholds and ramps computed from the header's attributes, outputs settled 10x
tighter than the bench), never the decks or the code the Liberty was built from:
- pin capacitance: rise-only and fall-only charge decks from the DC state (integrator);
- the 0.40 V fanout index: Cin from those decks, FO1/FO16 transitions from chains of the cell
  at each fanout (the last stage: the cell driven by a like cell, loaded by n copies);
- tables: one arc at one (slew, load) point, at the four corners and the centre of each grid.
Every figure below cites what was measured; values are compared in fF and ps.
The independent decks' own checks, without the job: tests/test_independent_decks.py.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from guardbandwatch import config as cfg, independent
from guardbandwatch.kit import TABLE_NAMES, read_cell

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = REPO / "guardbandwatch" / "cells"
PS, FF = 1e-12, 1e-15
# ngspice runs at once in this test process: the cores shared by the xdist workers (one each on
# CI's 2 cores with -n 2); never more runs than cores
RUNS = max(1, len(os.sched_getaffinity(0)) // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))

# Pin capacitance, relative, against the median over the grid corners and centre of the
# rise-only / fall-only decks (the Liberty value is the median over its grid). Convergence study
# of those decks (inv_1): over the five points they spread by 1.6e-4 / 1.3e-4 (1.80 V rise /
# fall), 2.1e-4 / 1.7e-4 (0.40 V), 1.2e-4 / 0.7e-4 (extracted); max step / 100000 instead of
# / 20000 moves a point by up to 7e-5; settling to 0.01 % instead of 0.1 % moves nothing
# (< 1e-7). Measured Liberty vs that median: -3.1e-5 / -2.7e-5 (1.80 V), -1.3e-4 / +8.4e-5
# (0.40 V), +3.4e-5 / -2.3e-5 (extracted). So 3e-4. Rise and fall agree to 0.3e-4..1.2e-4 (path
# independence, to the same numerical residue): a rise_capacitance written from the fall value
# (1e-4) is below what any simulation resolves; tests/test_failures.py catches it by hand values.
CAP_REL = 3e-4

# Tables: |ours - independent| <= GRID_REL x |independent| + GRID_ABS_PS, at the four corners and
# the centre of each grid. Measured (bench deck vs independent deck, 60 values): at most 0.18 %
# (1.80 V rise_transition at 1.5 ns / 0.5 fF, +0.235 ps), 0.14 % extracted, 0.07 % at 0.40 V;
# at most 0.24 ps where the value is small (cell_fall -62.90 vs -62.86 ps). 1 % + 0.5 ps is 5x
# that, and 2x, swapped rise/fall and back-to-front tables miss it at every table of every
# library (test_grid_figure_catches_wrong_tables).
GRID_REL = 0.01
GRID_ABS_PS = 0.5

# 0.40 V fanout index ends, relative. index_2 ends are Cin/2 and 32 Cin: measured +3e-5 against
# the decks' Cin (chain Cin and rise/fall-only Cin agree to 3e-4 at most), so 1e-3 (a ranging
# Cin x2 is +100 %). index_1 ends are half the smallest and twice the largest last-stage output
# transition of the FO1/FO16 chains: the bench's 3-stage chains and the independent 4-stage ones
# agree to 1.3 % (FO1 fall: 2.0907 vs 2.0646 us) and 4e-5 (FO16 rise: 73.111 vs 73.114 us).
INDEX_2_REL = 1e-3
INDEX_1_REL = 0.02


def _lib_id(lb) -> str:
    return f"{lb.view}-{lb.vdd_v:.2f}V"


# Every Liberty entry type is checked on gbw_inv_1 in every library, at the four corners and the
# centre of each grid, and its 0.40 V fanout index against independent chains.
# Each independent point is an ngspice process per settle run (15-85 s of CPU each; a FO16 chain
# of gbw_stbuf_1 at 1.80 V 149 s): of the other cells, a fixed sample in the 1.80 V netlist
# library only, two opposite grid corners per table and the grid centre for pin capacitance:
# gbw_nand2_1 (two arcs, side inputs held, a series stack) and gbw_stbuf_1 (no kit counterpart,
# fanout-ranged; the Schmitt's feedback). Every cell and library is also checked by playback and
# the mixed path (tests/test_signoff.py), every timing_sense by re-simulation.
FULL_GRID_CELLS = ("gbw_inv_1",)
SAMPLE_CELLS = {("netlist", 1.8): ("gbw_nand2_1", "gbw_stbuf_1")}


def _cells(job, lb):
    """(Liberty cell name, cell as simulated in this view) of the sampled cells in the library."""
    names = FULL_GRID_CELLS + SAMPLE_CELLS.get((lb.view, round(lb.vdd_v, 2)), ())
    return [(named.name, sim) for named, sim in zip(job.view_cells["netlist"], job.view_cells[lb.view])
            if sim is not None and named.name in names]


def _ranged(job, lb, name) -> bool:
    """The cell's index in this library is fanout-ranged (a fanout library, or no kit counterpart)."""
    kit_cell = {Path(c["netlist"]).stem: c["kit_cell"] for c in job.config["cells"]}[name]
    return lb.spec["index"] == "fanout" or kit_cell is None


def _grid(t, name: str = FULL_GRID_CELLS[0]) -> list[tuple[int, int]]:
    """Table points checked: the four corners and the centre (FULL_GRID_CELLS), else two
    opposite corners."""
    n1, n2 = len(t.index_1) - 1, len(t.index_2) - 1
    if name not in FULL_GRID_CELLS:
        return [(0, 0), (n1, n2)]
    return [(0, 0), (0, n2), (n1, 0), (n1, n2), (n1 // 2, n2 // 2)]


def _cap_grid(t, name: str) -> list[tuple[int, int]]:
    """Pin capacitance points: as _grid for FULL_GRID_CELLS, else the centre."""
    if name not in FULL_GRID_CELLS:
        return [((len(t.index_1) - 1) // 2, (len(t.index_2) - 1) // 2)]
    return _grid(t, name)


@pytest.fixture(scope="module")
def indep(job, tmp_path_factory):
    """Every independent run the comparisons need, RUNS simulations at a time."""
    base = tmp_path_factory.mktemp("independent")
    corner = job.config["corner"]
    jobs = {}
    for lb in job.libraries:
        options = cfg.options_at(job.config["simulator"], lb.vdd_v)      # the library's own (gmin below 0.55 V)
        for name, cell in _cells(job, lb):
            ct = read_cell(lb.path, name)
            t = next(t for k, t in ct.tables.items() if k[2] == "cell_rise")
            for pin in ct.inputs:
                for i, j in _cap_grid(t, name):
                    jobs[("cap", lb.name, name, pin, i, j)] = (
                        independent.pin_capacitance, cell, pin, job.kit, job.hdr, corner, lb.vdd_v,
                        lb.temp_c, t.index_1[i], t.index_2[j], base / f"cap_{lb.name}_{name}_{pin}_{i}_{j}",
                        options)
            for (rel, pin, tname), tab in ct.tables.items():
                if tname != "cell_rise":
                    continue
                for i, j in _grid(tab, name):
                    jobs[("arc", lb.name, name, rel, pin, i, j)] = (
                        independent.arc_point, cell, rel, pin, job.kit, job.hdr, corner, lb.vdd_v,
                        lb.temp_c, tab.index_1[i], tab.index_2[j],
                        base / f"arc_{lb.name}_{name}_{rel}{pin}_{i}_{j}", options)
            if _ranged(job, lb, name) and name in FULL_GRID_CELLS:
                for fo in lb.spec["fanout"]:
                    jobs[("fanout", lb.name, name, fo)] = (
                        independent.fanout_transitions, cell, job.kit, job.hdr, corner, lb.vdd_v,
                        lb.temp_c, fo, base / f"fo{fo}_{lb.name}_{name}", options)
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        futs = {k: pool.submit(f, *args) for k, (f, *args) in jobs.items()}
        res = {k: f.result() for k, f in futs.items()}
    # pin capacitance: the median over the grid points, the statistic the Liberty value is
    for k in [k for k in res if k[0] == "cap"]:
        cap = ("cap",) + k[1:4]
        pts = [v for kk, v in res.items() if kk[0] == "cap" and kk[:4] == cap and len(kk) == 6]
        res[cap] = {a: float(np.median([p[a] for p in pts]))
                    for a in ("capacitance_f", "rise_capacitance_f", "fall_capacitance_f")}
    return res


# ---------------------------------------------------------------- pin capacitance

# Cells with a node that floats or is held weakly in a settled state (nand2_1's stack node under
# B, stbuf_1's virtual rails): the bench's charge over an edge and its plateau (output settled to
# 1 %) still holds part of that node's slow drift, so its per-point value spreads over the grid
# (1.80 V fall: nand2_1 B 1.999-2.021 fF, 1.1 %; stbuf_1 A 4.111-4.248 fF, 3.3 %) and its median
# is off the independent DC-to-DC charge by 1e-3..3.3e-3: GAPS.md rows, not a wider CAP_REL.
CAP_GAPS = {"gbw_nand2_1", "gbw_stbuf_1"}


@pytest.mark.parametrize("cell", [pytest.param(c, marks=[pytest.mark.xfail(
    strict=True, reason="GAPS.md: pin capacitance of a cell with a slow internal node vs the DC-to-DC charge")]
    if c in CAP_GAPS else []) for c in FULL_GRID_CELLS + tuple(sorted({c for cs in SAMPLE_CELLS.values() for c in cs}))])
def test_pin_capacitance_against_rise_and_fall_only_decks(job, indep, cell):
    bad, checked = [], 0
    for lb in job.libraries:
        for name, _ in _cells(job, lb):
            if name != cell:
                continue
            ct = read_cell(lb.path, name)
            for pin in ct.inputs:
                ref = indep[("cap", lb.name, name, pin)]
                for kind, attr in (("", "capacitance_f"), ("rise", "rise_capacitance_f"),
                                   ("fall", "fall_capacitance_f")):
                    checked += 1
                    ours_ff, ref_ff = ct.pin_cap_f[(pin, kind)] * 1e15, ref[attr] * 1e15
                    if abs(ours_ff - ref_ff) > CAP_REL * ref_ff:
                        bad.append(f"{_lib_id(lb)} {name}.{pin} {attr[:-2]}: {ours_ff:.6f} fF, "
                                   f"independent {ref_ff:.6f} fF ({ours_ff / ref_ff - 1:+.1e})")
    assert checked, cell
    assert not bad, "\n".join(bad)


# ---------------------------------------------------------------- the 0.40 V fanout index

def test_low_supply_index_covers_fanout_runs(job, indep):
    bad = []
    """gbw_inv_1 where its index is fanout-ranged (0.40 V): the index ends against independent
    FO1 / FO16 chains of real copies."""
    checked = 0
    for lb in job.libraries:
        for name, _ in _cells(job, lb):
            ct = read_cell(lb.path, name)
            if not (_ranged(job, lb, name) and name in FULL_GRID_CELLS):
                continue
            checked += 1
            cin_f = indep[("cap", lb.name, name, ct.inputs[0])]["capacitance_f"]
            tr = pd.concat([indep[("fanout", lb.name, name, fo)] for fo in lb.spec["fanout"]])
            want = independent.fanout_index_ends(tr, cin_f, lb.spec["fanout"])
            for key, t in ct.tables.items():
                for axis, rel, unit, scale in (("index_1", INDEX_1_REL, "us", 1e6),
                                               ("index_2", INDEX_2_REL, "fF", 1e15)):
                    got = getattr(t, axis)
                    for end, g, w in (("first", got[0], want[axis][0]), ("last", got[-1], want[axis][1])):
                        if abs(g * scale - w * scale) > rel * w * scale:
                            bad.append(f"{_lib_id(lb)} {name} {key[2]} {axis} {end}: {g * scale:.5g} {unit}, "
                                       f"independent {w * scale:.5g} {unit} ({g / w - 1:+.2%})")
    assert checked >= 1, "gbw_inv_1 at 0.40 V"
    assert not bad, "\n".join(sorted(set(bad)))


# ---------------------------------------------------------------- tables at grid points

def _grid_errors(job, indep, transform=None) -> list[str]:
    """Every (library, cell, arc, table, grid point) whose Liberty value is off the independent
    run by more than GRID_REL x |independent| + GRID_ABS_PS; `transform(tables)` mutates a copy
    of the Liberty tables first (to prove the figure catches a wrong table)."""
    bad = []
    for lb in job.libraries:
        for name, _ in _cells(job, lb):
            tables = {k: t.values.copy() for k, t in read_cell(lb.path, name).tables.items()}
            index = read_cell(lb.path, name).tables
            if transform is not None:
                tables = transform(tables)
            for (rel, pin, tname), vals in tables.items():
                for i, j in _grid(index[(rel, pin, tname)], name):
                    ref = indep[("arc", lb.name, name, rel, pin, i, j)][tname]
                    ours_ps, ref_ps = vals[i, j] * 1e12, ref * 1e12
                    if abs(ours_ps - ref_ps) > GRID_REL * abs(ref_ps) + GRID_ABS_PS:
                        bad.append(f"{_lib_id(lb)} {name} {rel}->{pin} {tname}[{i},{j}]: {ours_ps:.4f} ps, "
                                   f"independent {ref_ps:.4f} ps")
    return bad


def test_tables_at_grid_points(job, indep):
    bad = _grid_errors(job, indep)
    assert not bad, "\n".join(bad)


def _x2(tables):
    return {k: 2 * v for k, v in tables.items()}


def _swap_rise_fall(tables):
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
            "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    return {k: tables[(k[0], k[1], swap[k[2]])] for k in tables}


def _min_for_max(tables):
    """Each table written back to front: the value of the largest slew and load at the smallest."""
    return {k: v[::-1, ::-1] for k, v in tables.items()}


@pytest.mark.parametrize("transform", [_x2, _swap_rise_fall, _min_for_max], ids=["x2", "swapped", "min_for_max"])
def test_grid_figure_catches_wrong_tables(job, indep, transform):
    """The figure is tight enough: every table of every library shows each of these wrongs."""
    bad = _grid_errors(job, indep, transform)
    for lb in job.libraries:
        for name, _ in _cells(job, lb):
            for tname in TABLE_NAMES:
                assert any(b.startswith(f"{_lib_id(lb)} {name} ") and f" {tname}[" in b for b in bad), \
                    (lb.name, name, tname)
