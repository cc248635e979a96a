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
from guardbandwatch.kit import find_kit, read_header
from guardbandwatch.checks import move_failures
from guardbandwatch.provenance import causes, record, sensitivity
from guardbandwatch.tolerances import gates

CFG = job_config()
CHANGES = CFG["sensitivity"]["changes"]
CELLS = CFG["sensitivity"]["cells"] or [os.path.basename(c["netlist"])[:-len(".spice")] for c in CFG["cells"]]
LIBRARIES = ["gbw__tt_025C_0v40", "gbw__tt_025C_1v80", "gbw__tt_025C_1v80_extracted"]
CLASSES = ["delay", "pin_capacitance", "transition"]
DEFAULT = os.environ.get("GBW_TEST_CONFIG") == "default"
# Measured beyond tolerance (GAPS.md rows): gmin 1e-12 -> 1e-15 moves the 0.40 V tables (the default
# gmin carries more current than the devices there); on every cell, it moves 1.80 V delays too, and
# trap -> gear and the maximum step halved move the Schmitt buffer's slowest-slew 1.80 V transitions.
BEYOND = {("simulator.options.gmin=1e-15", "gbw__tt_025C_0v40")} | (
    {("simulator.options.gmin=1e-15", lib) for lib in LIBRARIES}
    | {(c, "gbw__tt_025C_1v80") for c in ("simulator.options.method=gear", "simulator.steps_per_run=8000")}
    if DEFAULT else set())


@pytest.fixture(scope="module")
def drifts(job):
    return sensitivity.read(job.out_dir / "report" / sensitivity.TSV)


def test_the_table_covers_every_change_library_and_class(job, drifts):
    """One row per (change, library, class); its points are every value of the cells it ran, as
    the main job's Liberty holds them."""
    assert [(d.change, d.library, d.klass) for d in drifts] == [
        (c, lib, k) for c in CHANGES for lib in LIBRARIES for k in CLASSES]
    rows = [r for r in job.rows if r.cell in CELLS and r.quantity in ("values", "value")]
    for d in drifts:
        assert d.points == sum(r.library == d.library and r.klass == d.klass for r in rows), d
    assert (job.out_dir / "report" / sensitivity.TXT).read_text().count("\n") == len(drifts) + 2


@pytest.mark.parametrize("k", range(len(CHANGES)), ids=[c.split("=")[0].split(".")[-1] for c in CHANGES])
def test_each_variant_liberty_records_its_one_change(job, k):
    """compare main -> variant names the change, and only it, as the cause of whatever moved."""
    folder = next(p for p in (job.out_dir / "sensitivity").iterdir() if p.name.startswith(f"{k + 1}_"))
    zero = {c: baseline.Tolerance(0.0, 0.0, t.unit) for c, t in load_tolerances().items()}
    main = causes.load_side(job.out_dir / "liberty")
    main.rows = [r for r in main.rows if r.cell in CELLS]
    v = causes.explain(main, causes.load_side(folder), zero)
    key, _, value = cfg.parse_set(CHANGES[k])
    # every library: the one field, from the main job's value to the change's; nothing else
    assert {ds for ds in v.library_diffs.values()} == {(causes.Diff(key, main_value(job, key), record.fmt(value)),)}
    assert not any(v.cell_diffs.values())
    assert v.flags and not v.unexplained          # tolerance zero: whatever moved at all, it explains


def main_value(job, key: str) -> str:
    return record.from_liberty(job.out_dir / "liberty" / f"{LIBRARIES[1]}.lib")[key]


@pytest.mark.parametrize("change,library", [
    pytest.param(c, lib, marks=pytest.mark.xfail(strict=True, reason="GAPS.md: moves beyond tolerance"))
    if (c, lib) in BEYOND else (c, lib) for c in CHANGES for lib in LIBRARIES])
def test_simulator_change_moves_nothing_beyond_tolerance(drifts, change, library):
    beyond = {d.klass: (d.beyond, d.points, d.worst_rel, d.worst_at) for d in drifts
              if d.change == change and d.library == library}
    assert all(b == 0 for b, *_ in beyond.values()), beyond


def test_gmin_move_at_0v40_is_what_independent_decks_measure(job, tmp_path, drifts):
    """The worst point of each class (delay, transition) that gmin 1e-12 -> 1e-15 moves beyond
    tolerance at 0.40 V (the finding of its GAPS row): the bench's move against two runs of
    independent.arc_point (default gmin, then 1e-15) at the same slew and load, within [gates.move]
    of the move. The CI sample (the inverter) moves transitions beyond tolerance, not delays (worst
    +0.97 %); the main job both."""
    kit, hdr = find_kit(), read_header(find_kit().header_liberty)
    lib = "gbw__tt_025C_0v40"
    main = {r.key: r for r in job.rows if r.library == lib}
    folder = next(p for p in (job.out_dir / "sensitivity").iterdir() if "gmin" in p.name)
    var = {r.key: r for r in baseline.load_rows(folder / f"{lib}.lib")}
    found = [x for x in drifts if (x.change, x.library) == ("simulator.options.gmin=1e-15", lib)
             and x.klass in ("delay", "transition") and x.beyond > 0]
    assert found, "gmin moves nothing beyond tolerance at 0.40 V: its GAPS row is to go"
    for d in found:
        klass = d.klass
        m = re.fullmatch(r"(\S+) (\S+->\S+ \w+) (\w+) values\[(\d+),(\d+)\] .*", d.worst_at)
        cell, arc, table, i, j = m.groups()
        key = (lib, cell, arc, table, "values", int(i), int(j))
        r0, r1 = main[key], var[key]
        assert (r1.value - r0.value) / abs(r0.value) == pytest.approx(d.worst_rel, rel=1e-3, abs=0)
        c = next(v for v in job.view_cells["netlist"] if v.name == cell)     # as simulated: layout parameters in
        rel, pin = arc.split(" ")[0].split("->")
        x = independent.arc_point(c, rel, pin, kit, hdr, "tt", 0.4, 25, r0.slew_s, r0.load_f, tmp_path / f"{klass}_a")
        y = independent.arc_point(c, rel, pin, kit, hdr, "tt", 0.4, 25, r0.slew_s, r0.load_f, tmp_path / f"{klass}_b",
                                  options={"gmin": 1e-15})
        assert abs(y[table] - x[table]) > 0.01 * abs(x[table]), table          # a move worth measuring
        assert move_failures(f"{cell} {arc} {table} gmin 1e-15 at 0.40 V", (r0.value, r1.value),
                             (x[table], y[table]), gates()["move"]["rel"]) == []
