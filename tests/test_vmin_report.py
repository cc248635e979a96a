"""Outputs of the Vmin stage (guardbandwatch.vmin.report) on hand-built results, no ngspice.

Each result is a CellSNM of PinSNMs whose rows follow a made-up SNM(vdd) = slope * (vdd - v0)
(the bench, method (b)), method (a) 20 uV above it at the lowest supply, and whose butterflies
come from a tanh inverter VTC (snm.butterfly): the tables, baseline rows, comparison classes and
plots are checked against those numbers.
"""
from __future__ import annotations

import math
import shutil
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from guardbandwatch import baseline
from guardbandwatch.baseline import BaselineFormatError, Row, compare, load_rows, load_tolerances
from guardbandwatch.devices.report import read_tsv
from guardbandwatch.provenance import causes, record
from guardbandwatch.vmin import report, snm
from guardbandwatch.vmin.stage import SCAN_V, CellSNM, PinSNM

SAMPLE_LIB = Path(report.__file__).resolve().parent.parent / "samples" / "liberty" / "gbw__tt_025C_0v40.lib"
MV = 1e-3
AB_OFFSET_V = 20e-6           # method (a) minus (b) at the lowest supply; less elsewhere
GMIN_DELTA_V = {"A": 0.04e-3, "B": -0.07e-3}


def _vtc(vdd: float, steps: int = 100):
    """A tanh inverter: trip point vdd / 2, its gain falling with the supply."""
    x = np.linspace(0.0, vdd, steps + 1)
    w = 0.08 * vdd + 0.02
    return x, vdd / 2 * (1 - np.tanh((x - vdd / 2) / w))


def make_pin(pin: str, v0: float, slope: float, sense: str = "negative_unate") -> PinSNM:
    """Scan supplies down to the first one not above v0, bisection rows at v0 + 1.25 mV and at
    v0 + 0.625 mV (its Vmin), the gmin check at Vmin + 10 mV."""
    scan = [v for v in SCAN_V if v > v0] + [max(v for v in SCAN_V if v <= v0)]
    lo = scan[-1]
    vmin = round(v0 + 0.625e-3, 7)
    supplies = [("scan", v) for v in scan] + [("bisection", vmin + 0.625e-3), ("bisection", vmin),
                                              ("gmin", vmin + 0.010), ("gmin/10", vmin + 0.010)]
    rows, bfs = [], {}
    for k, (kind, v) in enumerate(supplies):
        b = slope * (v - v0) + (GMIN_DELTA_V[pin] if kind == "gmin/10" else 0.0)
        a = b + AB_OFFSET_V * lo / v
        bf = snm.butterfly(v, *_vtc(v), positive_unate=sense == "positive_unate")
        bfs[k] = bf
        rows.append(dict(kind=kind, vdd_v=v, low_b_v=b, high_b_v=b + 1e-6, snm_b_v=b, low_a_v=a, high_a_v=a,
                         snm_a_v=a, res_a_v=1e-7))
    return PinSNM(pin, "Y", sense, {}, pd.DataFrame(rows), vmin, lo, bfs)


def make_cell(cell: str = "gbw_inv_1", corner: str = "tt", temp_c: float = 27.0, v0: float = 0.105,
              slope: float = 0.4, pins=("A",)) -> CellSNM:
    """One pin per name; pin B 5 mV worse than A."""
    ps = {p: make_pin(p, v0 + 0.005 * n, slope * (1 - 0.1 * n)) for n, p in enumerate(pins)}
    return CellSNM(cell, corner, float(temp_c), {"gmin": 1e-18, "abstol": 1e-18}, ps, Path("unused"))


RESULTS = [make_cell(), make_cell("gbw_nand2_1", v0=0.140, pins=("A", "B")),
           make_cell("gbw_inv_1", "ss", 27.0, v0=0.120),
           make_cell("gbw_nand2_1", "ss", 27.0, v0=0.160, pins=("A", "B")),
           make_cell("gbw_inv_1", "tt", -55.0, v0=0.150), make_cell("gbw_inv_1", "tt", 150.0, v0=0.090)]
PROVENANCE = {report.library("tt", 27.0): {"stage": "vmin", "options": "gmin=1e-18 abstol=1e-18"},
              report.library("tt", -55.0): {"stage": "vmin", "temp_c": "-55"}}


@pytest.fixture
def written(tmp_path) -> Path:
    return report.write_tsv(RESULTS, tmp_path / "report", PROVENANCE)


def _snm_mv(c: CellSNM, vdd: float) -> float:
    """Independent of snm_at: the smallest over pins of slope * (vdd - v0), from each pin's own rows."""
    out = []
    for p in c.pins.values():
        r = p.rows[p.rows["kind"] == "scan"]
        (s1, s2), (v1, v2) = r["snm_b_v"].iloc[:2], r["vdd_v"].iloc[:2]
        slope = (s1 - s2) / (v1 - v2)
        out.append(slope * (vdd - (v1 - s1 / slope)))
    return 1e3 * min(out)


# ---------------------------------------------------------------- the tables

def test_library_names_follow_the_kit_convention():
    assert report.library("tt", 27.0) == "vmin__tt_027C"
    assert report.library("tt", -55.0) == "vmin__tt_n55C"
    assert report.library("ff", 150) == "vmin__ff_150C"
    assert report.library("ss", -40.0) == "vmin__ss_n40C"


def test_tsv_round_trip_as_baseline_rows(written):
    assert written.name == report.VMIN_TSV and report.is_vmin_tsv(written)
    assert not report.is_vmin_tsv(written.parent / report.PINS_TSV)
    rows = report.read_tsv(written)
    assert len(rows) == len(RESULTS)
    by = {(r["cell"], r["corner"], float(r["temp_c"])): r for r in rows}
    for c in RESULTS:
        r = by[(c.cell, c.corner, c.temp_c)]
        assert float(r["vmin_v"]) == c.vmin_v and r["worst_pin"] == c.worst_pin
        assert float(r["gmin"]) == 1e-18
        assert float(r["snm_1v80_mv"]) == pytest.approx(_snm_mv(c, 1.80), rel=1e-9)
        assert float(r["snm_0v40_mv"]) == pytest.approx(_snm_mv(c, 0.40), rel=1e-9)
        assert float(r["gmin_delta_mv"]) == pytest.approx(1e3 * max(abs(GMIN_DELTA_V[p]) for p in c.pins), rel=1e-9)
        # the worst square difference (a lobe that does not exist, below zero on both sides at the
        # last scan supply, compares as no square)
        rows_ = pd.concat([p.rows for p in c.pins.values()])
        sq = lambda col: np.maximum(rows_[col].to_numpy(), 0.0)     # noqa: E731
        want = max(np.abs(sq("low_a_v") - sq("low_b_v")).max(), np.abs(sq("high_a_v") - sq("high_b_v")).max())
        assert 0 < want <= AB_OFFSET_V * (1 + 1e-9)
        assert float(r["ab_worst_mv"]) == pytest.approx(1e3 * want, rel=1e-9)
    nand = RESULTS[1]
    assert nand.worst_pin == "B" and nand.vmin_v == nand.pins["B"].vmin_v > nand.pins["A"].vmin_v

    got = baseline.load_rows(written)
    assert got == report.baseline_rows(written) == baseline.vmin_rows(written)
    assert len(got) == 3 * len(RESULTS)
    assert {(r.klass, r.unit, r.quantity, r.arc) for r in got} == {("snm", "V", "value", report.ARC)}
    assert {r.library for r in got} == {"vmin__tt_027C", "vmin__ss_027C", "vmin__tt_n55C", "vmin__tt_150C"}
    val = {(r.library, r.cell, r.table): r.value for r in got}
    assert set(val) == {(report.library(c.corner, c.temp_c), c.cell, t) for c in RESULTS
                        for t in ("vmin", "snm_1v80", "snm_0v40")}
    for c in RESULTS:
        lib = report.library(c.corner, c.temp_c)
        assert val[(lib, c.cell, "vmin")] == c.vmin_v
        assert val[(lib, c.cell, "snm_1v80")] == pytest.approx(_snm_mv(c, 1.80) * MV, rel=1e-9)
        assert val[(lib, c.cell, "snm_0v40")] == pytest.approx(_snm_mv(c, 0.40) * MV, rel=1e-9)
    # the provenance records given, as #provenance lines; the header names the resolution
    assert record.from_tsv(written) == PROVENANCE
    text = written.read_text()
    assert "SNM resolution: a lobe counts as open above 0.1 mV" in text
    # a baseline written from these rows reads back the same (every key field given)
    back = baseline.read_baseline(baseline.write_baseline(got, written.parent / "b.tsv"))
    want = sorted(got, key=lambda r: r.sort_key)
    assert [r._replace(value=0) for r in back] == [r._replace(value=0) for r in want]
    assert [r.value for r in back] == pytest.approx([r.value for r in want], rel=1e-9)


def test_pin_table(written):
    rows = read_tsv(written.parent / report.PINS_TSV, report.PIN_COLUMNS)
    assert len(rows) == sum(len(c.pins) for c in RESULTS)
    b = next(r for r in rows if (r["cell"], r["corner"], r["temp_c"], r["pin"]) == ("gbw_nand2_1", "tt", "27", "B"))
    p = RESULTS[1].pins["B"]
    assert (float(b["vmin_v"]), float(b["bracket_lo_v"])) == (p.vmin_v, p.bracket_lo_v)
    assert float(b["gmin_delta_mv"]) == pytest.approx(1e3 * GMIN_DELTA_V["B"], rel=1e-9)


def test_a_folder_with_a_liberty_picks_up_report_vmin_tsv(tmp_path):
    folder = tmp_path / "run"
    (folder / "liberty").mkdir(parents=True)
    shutil.copy(SAMPLE_LIB, folder / "liberty")
    report.write_tsv(RESULTS, folder / "report", PROVENANCE)
    libs, reports = baseline.sources(folder)
    assert reports == [folder / "report" / report.VMIN_TSV]
    rows = load_rows(folder)
    assert [r for r in rows if r.klass == "snm"] == sorted(baseline.vmin_rows(reports[0]), key=lambda r: r.sort_key)
    assert {r.library for r in rows if r.klass != "snm"} == {"gbw__tt_025C_0v40"}
    side = causes.load_side(folder)
    assert side.provenance[report.library("tt", 27.0)] == PROVENANCE[report.library("tt", 27.0)]


@pytest.mark.parametrize("column", ["vmin_v", "snm_1v80_mv", "snm_0v40_mv"])
@pytest.mark.parametrize("bad", ["nan", "inf", "-"])
def test_a_non_finite_value_names_file_row_cell_and_column(written, column, bad):
    lines = written.read_text().splitlines()
    head = next(n for n, ln in enumerate(lines) if ln.startswith("cell\t"))
    k = next(n for n, ln in enumerate(lines) if ln.startswith("gbw_nand2_1\tss\t"))
    f = lines[k].split("\t")
    f[report.COLUMNS.index(column)] = bad
    lines[k] = "\t".join(f)
    written.write_text("\n".join(lines) + "\n")
    with pytest.raises(BaselineFormatError) as e:
        load_rows(written)
    msg = str(e.value)
    assert str(written) in msg and "gbw_nand2_1" in msg and column in msg and f"row {k - head}" in msg


def test_a_supply_outside_the_scan_is_no_snm(tmp_path):
    """snm_at holds the end value outside the supplies simulated; the table writes '-' there, and
    the baseline refuses it."""
    c = make_cell()
    p = c.pins["A"]
    p.rows = p.rows[p.rows["vdd_v"] < 1.5].reset_index(drop=True)
    path = report.write_tsv([c], tmp_path, {})
    assert report.read_tsv(path)[0]["snm_1v80_mv"] == "-"
    with pytest.raises(BaselineFormatError, match="snm_1v80_mv"):
        report.baseline_rows(path)


def test_a_result_given_twice_is_refused(tmp_path):
    with pytest.raises(ValueError, match="gbw_inv_1 at corner tt, 27 C given twice"):
        report.write_tsv([make_cell(), make_cell()], tmp_path, {})


@pytest.mark.parametrize("temp_c,label", [(-55.0, "extrapolated"), (-40.5, "extrapolated"), (-40.0, ""),
                                          (125.0, ""), (125.5, "extrapolated"), (150.0, "extrapolated"),
                                          (27.0, "")])
def test_extrapolated_outside_the_models_temperatures(tmp_path, temp_c, label):
    path = report.write_tsv([make_cell(temp_c=temp_c)], tmp_path, {})
    (row,) = report.read_tsv(path)
    assert row["extrapolated"] == label
    line = report.summary_lines([make_cell(temp_c=temp_c)])[1]
    assert ("(extrapolated)" in line) == bool(label), line


# ---------------------------------------------------------------- comparison class

TOL = load_tolerances()


def _rows(vmin_v=0.1056, snm_1v80_v=0.7266, snm_0v40_v=0.1413) -> list[Row]:
    lib = report.library("tt", 27.0)
    return [Row(lib, "gbw_inv_1", report.ARC, t, "value", None, None, None, None, report.KLASS, v, "V")
            for t, v in (("vmin", vmin_v), ("snm_1v80", snm_1v80_v), ("snm_0v40", snm_0v40_v))]


def test_snm_class_is_in_volts():
    t = TOL["snm"]
    assert t.unit == "V"
    # the figures the flags below rest on: 1 mV of SNM at 1.80 V (a square's side is at most the
    # supply) and 2 mV of Vmin pass both the relative and the absolute figure
    assert t.abs < 1 * MV and 1 * MV / 1.8 > t.rel and 2 * MV / 1.8 > t.rel


@pytest.mark.parametrize("table,move_v", [("vmin", 2 * MV), ("vmin", -2 * MV), ("vmin", 5 * MV),
                                          ("snm_1v80", 1 * MV), ("snm_1v80", -1 * MV), ("snm_0v40", 1 * MV),
                                          ("snm_0v40", -3 * MV)])
def test_compare_flags_a_move_at_the_class_figures(table, move_v):
    ref = _rows()
    new = [r._replace(value=r.value + move_v) if r.table == table else r for r in ref]
    flags = compare(ref, new, TOL)
    assert [(f.table, f.kind, f.klass) for f in flags] == [(table, "changed", "snm")]
    assert flags[0].new - flags[0].ref == pytest.approx(move_v, abs=1e-12)


@pytest.mark.parametrize("table", ["vmin", "snm_1v80", "snm_0v40"])
@pytest.mark.parametrize("frac", [0.9, -0.9, 0.5])
def test_compare_passes_a_move_below_the_class_figures(table, frac):
    ref = _rows()
    t, value = TOL["snm"], next(r.value for r in ref if r.table == table)
    for move in (frac * t.abs, frac * t.rel * value):      # below the absolute, then the relative figure
        new = [r._replace(value=r.value + move) if r.table == table else r for r in ref]
        assert compare(ref, new, TOL) == []
    # past both figures it is flagged (the comparison sees this row)
    move = math.copysign(1.2 * max(t.abs, t.rel * value), frac)
    new = [r._replace(value=r.value + move) if r.table == table else r for r in ref]
    assert [f.table for f in compare(ref, new, TOL)] == [table]


def test_compare_passes_the_measured_reltol_drift():
    """reltol 1e-3 -> 1e-4 (gbw_inv_1, tt, 27 C, gmin 1e-18): Vmin unmoved, the SNM -6.6 uV at
    1.80 V and +0.003 uV at 0.40 V: not flagged; 1 mV on the largest SNM measured (gbw_stbuf_1 at
    1.80 V, hysteresis) is. A Vmin move of one final bisection bracket (0.625 mV) is not flagged."""
    ref = _rows(vmin_v=0.105625, snm_1v80_v=0.726574028, snm_0v40_v=0.141277071)
    new = [r._replace(value=r.value + {"vmin": 0.0, "snm_1v80": -6.617e-6, "snm_0v40": 3e-9}[r.table]) for r in ref]
    assert compare(ref, new, TOL) == []
    # a stbuf-like SNM at 1.80 V (1139.4 mV, hysteresis): 1 mV is flagged
    ref, new = _rows(snm_1v80_v=1.1394), _rows(snm_1v80_v=1.1404)
    assert [f.table for f in compare(ref, new, TOL)] == ["snm_1v80"]
    assert compare(_rows(vmin_v=0.105), _rows(vmin_v=0.105625), TOL) == []


def test_load_tolerances_reads_abs_v(tmp_path):
    p = tmp_path / "t.toml"
    p.write_text("[baseline.snm]\nrel = 0.002\nabs_v = 3e-4\n[baseline.delay]\nrel = 0.01\nabs_s = 1e-12\n")
    t = load_tolerances(p)
    assert (t["snm"].rel, t["snm"].abs, t["snm"].unit) == (0.002, 3e-4, "V")
    assert t["delay"].unit == "s"
    p.write_text("[baseline.snm]\nrel = 0.002\nabs_x = 3e-4\n")
    with pytest.raises(ValueError, match="abs_s, abs_f, abs_v"):
        load_tolerances(p)


def test_snm_gates_are_the_specified_figures():
    from guardbandwatch.tolerances import gates
    assert gates()["snm"] == {"ab_v": 1e-3, "unseen_v": 5e-3, "unseen_points": 5, "gmin_decade_v": 1e-4,
                              "delay_gmin_decade_rel": 1e-3}


# ---------------------------------------------------------------- plots and summary

def _png(path: Path) -> None:
    assert path.is_file(), path
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and 5_000 < len(data) < 150_000, (path, len(data))


def test_snm_vs_vdd_png_per_group(tmp_path):
    paths = report.plot_snm_vs_vdd(RESULTS, tmp_path)
    assert [p.name for p in paths] == ["snm_vs_vdd.png", "snm_vs_vdd_temps.png"]
    for p in paths:
        _png(p)
    groups = report.plot_groups(RESULTS)
    assert {(r.corner, r.temp_c) for r in groups["snm_vs_vdd.png"][1]} == {("tt", 27.0), ("ss", 27.0)}
    assert {(r.corner, r.temp_c) for r in groups["snm_vs_vdd_temps.png"][1]} == {("tt", 27.0), ("tt", -55.0),
                                                                               ("tt", 150.0)}
    # one corner at one temperature: the one PNG
    only = report.plot_snm_vs_vdd(RESULTS[:2], tmp_path / "one")
    assert [p.name for p in only] == ["snm_vs_vdd.png"]
    _png(only[0])


def test_snm_curve_is_the_smallest_over_pins():
    v, s = report.snm_curve(RESULTS[1])
    assert v[0] == pytest.approx(0.140) and v[-1] == 1.80
    assert s[-1] == pytest.approx(_snm_mv(RESULTS[1], 1.80) * MV, rel=1e-9)
    assert np.all(np.diff(s) > 0)


def test_butterfly_png(tmp_path):
    c = make_cell("gbw_nand2_1", pins=("A", "B"))
    rows = c.pins["B"].rows
    at_vmin = np.flatnonzero((rows["vdd_v"] == c.pins["B"].vmin_v) & (rows["kind"] == "bisection"))
    assert report._row_near(c.pins["B"], "vmin") == at_vmin[0]
    assert rows.loc[report._row_near(c.pins["B"], 0.30), "vdd_v"] == 0.30
    assert rows.loc[report._row_near(c.pins["B"], 1.79), "vdd_v"] == 1.80
    path = report.plot_butterflies(c, tmp_path)
    assert path.name == "butterfly_gbw_nand2_1.png"
    _png(path)


def test_fo4_png(tmp_path):
    path = report.plot_fo4({1.8: 25e-12, 0.4: 8e-9, 0.2: 4e-7, 0.3: 3e-8}, tmp_path)
    assert path.name == "fo4_vs_vdd.png"
    _png(path)
    with pytest.raises(ValueError, match="finite and positive"):
        report.plot_fo4({1.8: 25e-12, 0.4: math.nan}, tmp_path)


def test_summary_names_the_worst_cell_per_set_and_overall():
    lines = report.summary_lines(RESULTS)
    assert lines[0].startswith("  vmin: 2 cells at 4 corner/temperature sets")
    tt27 = next(ln for ln in lines if ln.startswith("    tt 27 C:"))
    assert "gbw_inv_1 105.6 mV" in tt27 and "gbw_nand2_1 145.6 mV" in tt27
    assert tt27.endswith("worst gbw_nand2_1 (pin B)")
    assert lines[-1] == "    worst overall: gbw_nand2_1 165.6 mV (pin B) at corner ss, 27 C"
    assert any(ln.startswith("    tt 150 C (extrapolated):") for ln in lines)
