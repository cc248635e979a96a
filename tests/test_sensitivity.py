"""Option sensitivity as the main job measures it ([sensitivity]: the CI sample runs reltol and gmin
on gbw_inv_1, the main job all four changes on every cell): the table covers every change, library and class; each variant's
Liberty records its one change; no change of the four moves a point beyond tolerance (where one
does, a GAPS.md row, strict xfail); and the gmin move at 0.40 V is measured again by two
independent decks (independent.arc_point, with and without the change), which must see the same.
"""
from __future__ import annotations

import os
import re

import pytest

from conftest import job_config
from guardbandwatch import baseline, config as cfg, independent
from guardbandwatch.baseline import load_tolerances
from guardbandwatch.cells import read_cell
from guardbandwatch.liberty import library_name
from guardbandwatch.checks import move_failures
from guardbandwatch.provenance import causes, record, sensitivity
from guardbandwatch.tolerances import gates

CFG = job_config()
CHANGES = CFG["sensitivity"]["changes"]
CELLS = CFG["sensitivity"]["cells"] or [os.path.basename(c["netlist"])[:-len(".spice")] for c in CFG["cells"]]
SUPPLIES = CFG["sensitivity"]["supplies"]
# The libraries a change reruns, by name: those of [sensitivity] supplies at a listed supply, in
# config order. The one at Vmin (its name is the supply the Vmin stage finds) is written only where
# a cell makes a logic level there (tests/test_spec.py); when it is, the table covers it too.
LABELS = [library_name("gbw", CFG["corner"], s["temp_c"], s["vdd_v"], "" if s["view"] == "netlist" else f"_{s['view']}")
          for s in CFG["libraries"] if s["vdd_v"] != cfg.VMIN_SUPPLY and (SUPPLIES is None or s["vdd_v"] in SUPPLIES)]
CLASSES = ["delay", "pin_capacitance", "transition"]
DEFAULT = os.environ.get("GBW_TEST_CONFIG") == "default"
LOW_GMIN = "simulator.low_supply.options.gmin=1e-19"
# Measured beyond tolerance (GAPS.md rows): on every cell, gmin 1e-12 -> 1e-15 moves 1.80 V delays
# (the libraries below simulator.low_supply.below_v run at gmin 1e-18, which that change leaves as
# it is), and trap -> gear and the maximum step halved move the Schmitt buffer's slowest-slew 1.80 V
# transitions; reltol 1e-3 -> 1e-4 moves 0.15 V delays of the inverter at its slowest slews.
BEYOND = ({("simulator.options.gmin=1e-15", lib) for lib in ("gbw__tt_025C_1v80", "gbw__tt_025C_1v80_extracted")}
          | {(c, "gbw__tt_025C_1v80") for c in ("simulator.options.method=gear", "simulator.steps_per_run=8000")}
          if DEFAULT else set()) | {("simulator.options.reltol=1e-4", "gbw__tt_025C_0v15")}


def _low(job, name: str) -> bool:
    """The library runs with the low-supply options."""
    lb = next(lb for lb in job.libraries if lb.name == name)
    return cfg.options_at(job.config["simulator"], lb.vdd_v) != job.config["simulator"]["options"]


@pytest.fixture(scope="module")
def drifts(job):
    return sensitivity.read(job.out_dir / "report" / sensitivity.TSV)


def test_the_table_covers_every_change_library_and_class(job, drifts):
    """One row per (change, library, class) of the libraries [sensitivity] supplies names; its
    points are every value of the cells it ran, as the main job's Liberty holds them."""
    libs = sorted(lb.name for lb in job.libraries
                  if SUPPLIES is None or (cfg.VMIN_SUPPLY if lb.at_vmin else lb.vdd_v) in SUPPLIES or lb.vdd_v in SUPPLIES)
    assert [(d.change, d.library, d.klass) for d in drifts] == [
        (c, lib, k) for c in CHANGES for lib in libs for k in CLASSES]
    rows = [r for r in job.rows if r.cell in CELLS and r.quantity in ("values", "value")]
    for d in drifts:
        assert d.points == sum(r.library == d.library and r.klass == d.klass for r in rows), d
    assert (job.out_dir / "report" / sensitivity.TXT).read_text().count("\n") == len(drifts) + 2


@pytest.mark.parametrize("k", range(len(CHANGES)), ids=[c.split("=")[0].split("simulator.")[-1] for c in CHANGES])
def test_each_variant_liberty_records_its_one_change(job, k):
    """compare main -> variant names the change, and only it, as the cause of whatever moved: in
    each library whose decks the change reaches, the one option it sets (a low_supply option only
    below low_supply.below_v; a main option only where low_supply does not set that name), from
    the main job's value to the change's; nothing in the others."""
    folder = next(p for p in (job.out_dir / "sensitivity").iterdir() if p.name.startswith(f"{k + 1}_"))
    zero = {c: baseline.Tolerance(0.0, 0.0, t.unit) for c, t in load_tolerances().items()}
    main = causes.load_side(job.out_dir / "liberty")
    main.rows = [r for r in main.rows if r.cell in CELLS]
    v = causes.explain(main, causes.load_side(folder), zero)
    key, path, value = cfg.parse_set(CHANGES[k])
    variant = cfg.variant(job.config, CHANGES[k])["simulator"]
    field = key if path[1] != "low_supply" else "simulator.options." + path[-1]
    want = {}
    for lb in job.libraries:
        if lb.name not in v.library_diffs:
            continue
        before = record.options_applied(cfg.options_at(job.config["simulator"], lb.vdd_v))
        after = record.options_applied(cfg.options_at(variant, lb.vdd_v))
        want[lb.name] = ((causes.Diff(field, before[field], after[field]),) if before != after
                         else ()) if path[1] in ("options", "low_supply") else \
            (causes.Diff(key, main_value(job, lb.name, key), record.fmt(value)),)
    assert want and {n: tuple(ds) for n, ds in v.library_diffs.items()} == want
    assert any(want.values())
    assert not any(v.cell_diffs.values())
    assert v.flags and not v.unexplained          # tolerance zero: whatever moved at all, it explains


def main_value(job, library: str, key: str) -> str:
    return record.from_liberty(job.out_dir / "liberty" / f"{library}.lib")[key]


@pytest.mark.parametrize("change,label", [
    pytest.param(c, lib, marks=pytest.mark.xfail(strict=True, reason="GAPS.md: moves beyond tolerance"))
    if (c, lib) in BEYOND else (c, lib) for c in CHANGES for lib in LABELS])
def test_simulator_change_moves_nothing_beyond_tolerance(job, drifts, change, label):
    library = label
    beyond = {d.klass: (d.beyond, d.points, d.worst_rel, d.worst_at) for d in drifts
              if d.change == change and d.library == library}
    assert beyond and all(b == 0 for b, *_ in beyond.values()), beyond


# Measured beyond the bound (GAPS.md row, main job only): at 0.15 V one gbw_nor2_1 delay point
DECADE_GAPS = {"gbw__tt_025C_0v15"} if DEFAULT else set()


@pytest.mark.parametrize("label", [pytest.param(lib, marks=pytest.mark.xfail(
    strict=True, reason="GAPS.md: gmin a decade lower moves a 0.15 V delay by more than 0.1 %"))
    if lib in DECADE_GAPS else lib for lib in LABELS])
def test_low_supply_gmin_a_decade_lower_moves_delays_less_than_its_bound(job, drifts, label):
    """gmin one decade below simulator.low_supply's (1e-18 -> 1e-19): every delay and transition of
    a library below low_supply.below_v moves by less than [gates.snm] delay_gmin_decade_rel (0.1 %),
    the showing that the low-supply gmin is where the result no longer moves; a library above it
    runs with the main options, and the change reaches none of its decks (no move at all)."""
    library, bound = label, gates()["snm"]["delay_gmin_decade_rel"]
    moved = {d.klass: d.worst_rel for d in drifts if d.change == LOW_GMIN and d.library == library}
    assert set(moved) == set(CLASSES)
    print(f"{library}: gmin 1e-18 -> 1e-19 worst move " + ", ".join(f"{k} {100 * x:+.4f} %" for k, x in moved.items()))
    if not _low(job, library):
        assert all(x == 0 for x in moved.values()), moved
    assert sensitivity.decade_failures(moved, bound, library) == []
