"""The kit-comparison report (kit_compare.txt, kit_compare.png) on hand-made pairs of Liberty cells.

tests/cases/report_kit.lib (the kit side) and report_ours.lib (ours), values in ns, each cell's
construction in its comment there:
- our_inv vs kit_inv (3x3): ours = kit x (1 + ERR_PCT / 100) point by point, so the relative error
  (ours - kit) / kit is ERR_PCT by construction; its median and worst are counted here by hand.
  cell_fall at the slowest slew and smallest load is negative (-200 %), as in the sky130 1.80 V
  netlist sample.
- our_inv_13 (13x13: the kit's 7 points per axis at even positions, geometric midpoints between)
  vs kit_inv_7 (7x7 on the kit inv_1 index): x 2 (cell_rise: the planted factor 2), x 1.1, x 0.95,
  x 1 at the kit's points; 9.99 ns at every other point, which would show as hundreds of % if read.
- our_inv_swapped vs kit_inv_7 (the same 7x7 index): cell_rise and cell_fall swapped; the kit's
  cell_rise is 2 x its cell_fall, so the swap is -50 % / +100 % at every point.
- our_xor3 vs kit_xor3 (2x2): A->X split by the kit into positive_unate and negative_unate groups,
  ours two `when` groups of each sense (their worst is compared); B->X one kit group, ours two
  `when` groups and their unconditional worst; C->X split by the kit, ours one unate group (not
  compared, listed).
Figures are compared in % and ps / fF as strings or with abs tolerances far below a digit shown.
"""
from __future__ import annotations

import os
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pandas as pd
import pytest

from guardbandwatch import SAMPLES
from guardbandwatch.checks import kit_median_failures
from guardbandwatch.kit import TABLE_NAMES, read_cell
from guardbandwatch.report import (compare_cell, compare_tables, kit_comparison_figure,
                                   kit_item, median_abs, relative_errors, write_kit_comparison)
from guardbandwatch.tolerances import gates

CASES = Path(__file__).parent / "cases"
OURS, KIT = CASES / "report_ours.lib", CASES / "report_kit.lib"
LABEL, XLABEL = "netlist 1.80 V", "extracted 1.80 V"
BOUNDS = gates()["kit_median"]
RTOL = 1e-6    # the specification's match of our index values to the kit's (report.KIT_POINT_RTOL)

# (ours - kit) / kit in %, per point, as written into report_ours.lib our_inv (ours = kit x (1 + err / 100)).
ERR_PCT = {
    "cell_rise":       [[10, 20, -10], [5, 30, -5], [15, -15, 25]],
    "cell_fall":       [[-10, -5, -3], [-20, -10, -4], [-200, -30, -8]],
    "rise_transition": [[2, 4, 6], [8, 10, 12], [14, 16, 50]],
    "fall_transition": [[-40, -2, 1], [-1, 0, 3], [-3, 2, 0]],
}
# By hand: sorted |err| of each table, the 5th of 9 is the median; the worst is the largest |err|,
# signed, at (slew, load), with ours and the kit's value there (ps).
EXPECTED = {   # table: (median %, worst %, slew ps, load fF, ours ps, kit ps)
    "cell_rise":       ("15.00", "+30.00", "100", "10", "+104.000", "+80.000"),
    "cell_fall":       ("10.00", "-200.00", "1000", "1", "-30.000", "+30.000"),
    "rise_transition": ("10.00", "+50.00", "1000", "100", "+750.000", "+500.000"),
    "fall_transition": ("2.00", "-40.00", "10", "1", "+4.800", "+8.000"),
}
# our_inv_13 at the kit's points: ours = kit_inv_7 x factor, so every point's error is factor - 1.
FACTOR_13 = {"cell_rise": 2.0, "cell_fall": 1.1, "rise_transition": 0.95, "fall_transition": 1.0}
# our_xor3 A->X, per 2x2 point: our when-groups = kit x (1 + E); the worst (pointwise max of the
# values) of two groups over the same kit value has the larger E at each point.
EA, EB = [[10, -20], [5, 30]], [[-10, 40], [15, -5]]        # positive_unate when !B&!C, when B&C
EC, ED = [[-30, 0], [2, 0]], [[-50, 4], [0, -6]]            # negative_unate when !B&C, when B&!C


def _txt(tmp_path) -> pd.DataFrame:
    return pd.read_csv(tmp_path / "kit_compare.txt", sep="\t", comment="#", dtype=str, keep_default_na=False)


def _report(tmp_path) -> tuple[pd.DataFrame, dict]:
    medians = write_kit_comparison([(LABEL, OURS, "our_inv", KIT, "kit_inv")], tmp_path)
    return _txt(tmp_path), medians


# ---- relative errors, medians, worst points

def test_relative_error_is_over_the_kits_value():
    errs = relative_errors(OURS, "our_inv", KIT, "kit_inv")
    assert sorted(errs) == sorted(("A", "Y", t) for t in TABLE_NAMES)
    for t in TABLE_NAMES:
        np.testing.assert_allclose(100 * errs[("A", "Y", t)], ERR_PCT[t], rtol=0, atol=1e-9)


def test_kit_compare_txt_median_worst_and_points(tmp_path):
    """Catches: worst taken with min instead of max; error divided by ours instead of the kit's."""
    txt, medians = _report(tmp_path)
    assert list(txt["table"]) == list(TABLE_NAMES) and set(txt["note"]) == {""}
    for _, r in txt.iterrows():
        med, worst, slew, load, ours, kit = EXPECTED[r["table"]]
        assert (r["label"], r["cell"], r["kit_cell"], r["arcs"], r["points"]) == (LABEL, "our_inv", "kit_inv", "1", "9")
        assert r["median_abs_rel_err_pct"] == med, r["table"]
        assert (r["worst_rel_err_pct"], r["worst_arc"]) == (worst, "A->Y"), r["table"]
        assert (r["worst_slew_ps"], r["worst_load_ff"]) == (slew, load), r["table"]
        assert (r["worst_ours_ps"], r["worst_kit_ps"]) == (ours, kit), r["table"]
    assert list(medians) == [f"{LABEL} our_inv"]
    for t, (med, *_) in EXPECTED.items():
        assert 100 * medians[f"{LABEL} our_inv"][t] == pytest.approx(float(med), rel=0, abs=1e-9), t
    head = (tmp_path / "kit_compare.txt").read_text()
    assert f"# {LABEL}: report_ours.lib (" in head and "tt 25 C 1.80 V; kit: report_kit.lib" in head


def test_medians_keyed_by_label_and_cell(tmp_path):
    medians = write_kit_comparison([(LABEL, OURS, "our_inv", KIT, "kit_inv"),
                                    (LABEL, OURS, "our_inv_swapped", KIT, "kit_inv_7"),
                                    (XLABEL, OURS, "our_inv", KIT, "kit_inv")], tmp_path)
    assert sorted(medians) == sorted([f"{LABEL} our_inv", f"{LABEL} our_inv_swapped", f"{XLABEL} our_inv"])
    assert 100 * medians[f"{LABEL} our_inv_swapped"]["cell_fall"] == pytest.approx(100, rel=0, abs=1e-9)
    # rows per cell, then view: our_inv's two views together
    txt = _txt(tmp_path)
    assert list(dict.fromkeys(zip(txt["cell"], txt["label"]))) == [
        ("our_inv", LABEL), ("our_inv", XLABEL), ("our_inv_swapped", LABEL)]


def test_planted_factor_2_reads_only_the_kits_points_of_a_13x13_index():
    """our_inv_13's index is the kit's 7 points plus the midpoints; at the midpoints it holds 9.99 ns,
    which read would be errors of hundreds of % (and a factor 2 a median of ~100 %)."""
    ours = read_cell(OURS, "our_inv_13").tables[("A", "Y", "cell_rise")]
    assert ours.values.shape == (13, 13)
    cs = compare_tables(OURS, "our_inv_13", KIT, "kit_inv_7")
    assert len(cs) == len(TABLE_NAMES)
    for c in cs:
        assert c.rel_err.shape == (7, 7) and c.arc == "A->Y"
        kit = read_cell(KIT, "kit_inv_7").tables[("A", "Y", c.table)]
        np.testing.assert_array_equal(c.index_1_s, kit.index_1)
        np.testing.assert_array_equal(c.ours_s, read_cell(OURS, "our_inv_13").tables[("A", "Y", c.table)].values[::2, ::2])
        np.testing.assert_allclose(c.rel_err, FACTOR_13[c.table] - 1, rtol=0, atol=1e-9)
    med = median_abs(relative_errors(OURS, "our_inv_13", KIT, "kit_inv_7"))
    assert {t: round(100 * m, 6) for t, m in med.items()} == {
        "cell_rise": 100.0, "cell_fall": 10.0, "rise_transition": 5.0, "fall_transition": 0.0}
    # the gate sees the factor 2 (and only it) at the netlist bound
    msgs = kit_median_failures(med, BOUNDS["netlist"], LABEL)
    assert len(msgs) == 1 and "cell_rise" in msgs[0] and "100.00 %" in msgs[0]


def test_swapped_rise_and_fall_show():
    """cell_rise holding the kit's cell_fall (half of its cell_rise) and the other way round, on the
    kit's own 7x7 index: -50 % and +100 % at every point; the transitions, the kit's, 0 %."""
    errs = relative_errors(OURS, "our_inv_swapped", KIT, "kit_inv_7")
    np.testing.assert_allclose(errs[("A", "Y", "cell_rise")], -0.5, rtol=0, atol=1e-9)
    np.testing.assert_allclose(errs[("A", "Y", "cell_fall")], 1.0, rtol=0, atol=1e-9)
    med = median_abs(errs)
    assert {t: round(100 * m, 6) for t, m in med.items()} == {
        "cell_rise": 50.0, "cell_fall": 100.0, "rise_transition": 0.0, "fall_transition": 0.0}
    assert len(kit_median_failures(med, BOUNDS["netlist"], LABEL)) == 2


# ---- our index must hold the kit's points (KIT_POINT_RTOL)

def _moved_13(tmp_path, old: str, new: str) -> Path:
    """report_ours.lib with one index value of our_inv_13 (every table of it) replaced."""
    text = OURS.read_text()
    a, b = text.index('cell ("our_inv_13")'), text.index('cell ("our_inv_swapped")')
    assert old in text[a:b]
    out = tmp_path / "moved.lib"
    out.write_text(text[:a] + text[a:b].replace(old, new) + text[b:])
    return out


@pytest.mark.parametrize("rel", [0.9, -0.9, 1.1, -1.1], ids=["inside+", "inside-", "past+", "past-"])
def test_kit_point_match_is_relative_1e6(tmp_path, rel):
    """The kit's 23.0506 ps slew in our index moved by rel x 1e-6: inside it still matches,
    past it the comparison stops, naming the cell, arc, table, index and the kit's value."""
    moved = _moved_13(tmp_path, "0.0230506,", f"{0.0230506 * (1 + rel * RTOL):.12g},")
    if abs(rel) < 1:
        med = median_abs(relative_errors(moved, "our_inv_13", KIT, "kit_inv_7"))
        assert round(100 * med["cell_rise"], 6) == 100.0
    else:
        with pytest.raises(ValueError, match=r"cell our_inv_13 \(kit kit_inv_7\) arc A->Y table cell_rise: "
                                             r"index_1 \(input slew\) has no point at the kit's 23.0506 ps"):
            compare_tables(moved, "our_inv_13", KIT, "kit_inv_7")
        with pytest.raises(ValueError, match="our_inv_13"):
            write_kit_comparison([(LABEL, moved, "our_inv_13", KIT, "kit_inv_7")], tmp_path / "r")


def test_index_or_table_mismatch_is_an_error(tmp_path):
    moved = tmp_path / "moved.lib"
    text = OURS.read_text()
    assert text.count('index_2 ("0.001, 0.01, 0.1");') == 5       # our_inv: the template and its 4 tables
    moved.write_text(text.replace('index_2 ("0.001, 0.01, 0.1");', 'index_2 ("0.001, 0.011, 0.1");'))
    with pytest.raises(ValueError, match=r"cell our_inv .* arc A->Y table cell_rise: index_2 \(output load\) "
                                         r"has no point at the kit's 10 fF"):
        compare_tables(moved, "our_inv", KIT, "kit_inv")
    kit_short = tmp_path / "kit_short.lib"
    kt = KIT.read_text()
    start = kt.index("                fall_transition (")
    kit_short.write_text(kt[:start] + kt[kt.index("}\n", start) + 2:])
    res = compare_cell(OURS, "our_inv", kit_short, "kit_inv")
    assert res.not_compared == ["A->Y fall_transition: the kit's A->Y negative_unate has no fall_transition"]
    assert sorted(c.table for c in res.compares) == sorted(t for t in TABLE_NAMES if t != "fall_transition")
    with pytest.raises(ValueError, match="our_inv vs the kit's kit_inv: not compared: A->Y fall_transition"):
        relative_errors(OURS, "our_inv", kit_short, "kit_inv")


# ---- pin pairs the kit splits by timing_sense; our `when` groups

def test_split_arc_against_the_worst_of_our_when_groups_of_that_sense():
    """Catches: the best (min) instead of the worst (max) of our when-groups; one when-group only;
    the two senses crossed; our non_unate group taken for a kit group."""
    res = compare_cell(OURS, "our_xor3", KIT, "kit_xor3")
    got = {c.key: 100 * c.rel_err for c in res.compares}
    want = {}
    for t in TABLE_NAMES:
        want[("A", "X", t, "positive_unate")] = np.maximum(EA, EB)
        want[("A", "X", t, "negative_unate")] = np.maximum(EC, ED)
        want[("B", "X", t)] = np.full((2, 2), 5.0)
    assert sorted(got) == sorted(want)
    for k in want:
        np.testing.assert_allclose(got[k], want[k], rtol=0, atol=1e-9, err_msg=str(k))
    pos = next(c for c in res.compares if c.key == ("A", "X", "cell_rise", "positive_unate"))
    assert pos.arc == "A->X positive_unate" and pos.ours == "worst of when !B&!C, when B&C"
    # by hand: |err| of the 12 points of each table: 10 40 15 30, 30 4 2 0, 5 5 5 5 -> median 5
    assert {t: round(100 * m, 6) for t, m in median_abs({c.key: c.rel_err for c in res.compares}).items()} \
        == {t: 5.0 for t in TABLE_NAMES}
    # C->X: the kit splits it, ours is one unate group: both kit groups and ours listed, not dropped
    assert res.not_compared == [
        "C->X positive_unate (kit): ours has no `when` group of C->X with timing_sense positive_unate "
        "(ours: C->X positive_unate)",
        "C->X negative_unate (kit): ours has no `when` group of C->X with timing_sense negative_unate "
        "(ours: C->X positive_unate)",
        "C->X positive_unate (ours): the kit splits it by timing_sense and ours has no `when` group of the kit's senses"]
    assert len(res.notes) == 2
    assert res.notes[0].startswith("A->X non_unate (ours, unconditional): not compared: the kit splits A->X")
    assert res.notes[1].startswith("B->X: our 2 `when` groups (A, !A) not compared one by one")
    with pytest.raises(ValueError, match="not compared: C->X positive_unate"):
        relative_errors(OURS, "our_xor3", KIT, "kit_xor3")


def test_report_lists_not_compared_no_counterpart_and_no_layout(tmp_path):
    medians = write_kit_comparison(
        [(LABEL, OURS, "our_xor3", KIT, "kit_xor3"), (LABEL, OURS, "our_inv_13", None, None),
         (XLABEL, OURS, "our_xor3", KIT, "kit_xor3")],
        tmp_path, no_layout=["our_inv_13", ("our_inv_swapped", "no kit layout")])
    assert sorted(medians) == [f"{XLABEL} our_xor3", f"{LABEL} our_xor3"]
    txt = _txt(tmp_path)
    xor = txt[(txt["cell"] == "our_xor3") & (txt["label"] == LABEL)]
    tables = xor[xor["table"] != "-"]
    assert list(tables["table"]) == list(TABLE_NAMES) and set(tables["arcs"]) == {"3"} and set(tables["points"]) == {"12"}
    assert set(tables["median_abs_rel_err_pct"]) == {"5.00"}
    # the worst point: +40 % of A->X positive_unate at slew 10 ps, load 10 fF
    assert set(zip(tables["worst_rel_err_pct"], tables["worst_arc"], tables["worst_slew_ps"], tables["worst_load_ff"])) \
        == {("+40.00", "A->X positive_unate", "10", "10")}
    notes = list(xor[xor["table"] == "-"]["note"])
    assert sum(n.startswith("not compared: C->X") for n in notes) == 3
    assert sum(n.startswith("note: ") for n in notes) == 2
    rows = {(r["label"], r["cell"]): r["note"] for _, r in txt.iterrows() if r["cell"] != "our_xor3"}
    assert rows == {(LABEL, "our_inv_13"): "no kit counterpart", ("extracted", "our_inv_13"): "no layout",
                    ("extracted", "our_inv_swapped"): "no layout: no kit layout"}
    with pytest.raises(KeyError, match="no cell nosuch"):
        write_kit_comparison([(LABEL, OURS, "nosuch", None, None)], tmp_path / "r")


# ---- the figure

def _axes(fig, prefix):
    return {ax.get_label(): ax for ax in fig.axes if ax.get_label().startswith(prefix)}


def _bars(ax, label):
    return [p for p in ax.patches if p.get_gid() == f"hist {label}"]


@pytest.fixture(scope="module")
def fig():
    items = [kit_item(LABEL, OURS, "our_inv", KIT, "kit_inv"), kit_item(XLABEL, OURS, "our_inv", KIT, "kit_inv"),
             kit_item(LABEL, OURS, "our_inv_13", KIT, "kit_inv_7"), kit_item(LABEL, OURS, "our_xor3", None, None)]
    f = kit_comparison_figure(items, no_layout=[("our_xor3", "no kit layout")])
    yield f
    plt.close(f)


def test_figure_one_panel_per_cell_and_table(fig):
    hists = _axes(fig, "hist ")
    assert sorted(hists) == sorted(f"hist {c} {t}" for c in ("our_inv", "our_inv_13") for t in TABLE_NAMES)
    title = fig._suptitle.get_text()
    assert "views overlaid" in title and "tt 25 C 1.80 V" in title
    assert "no kit counterpart: our_xor3" in title and "no layout (extracted view): our_xor3 (no kit layout)" in title


def test_figure_histograms_count_every_point_with_the_views_bounds(fig):
    hists = _axes(fig, "hist ")
    for t in TABLE_NAMES:
        ax = hists[f"hist our_inv {t}"]
        lo, hi = ax.get_xlim()
        for label, view in ((LABEL, "netlist"), (XLABEL, "extracted")):
            bars = _bars(ax, label)
            assert sum(b.get_height() for b in bars) == 9, (t, label)     # every point, outliers in the edge bins
            assert min(b.get_x() for b in bars) == pytest.approx(lo, abs=1e-9)
            lines = sorted(ln.get_xdata()[0] for ln in ax.lines if ln.get_gid() == f"bound {label}")
            assert lines == pytest.approx([-100 * BOUNDS[view], 100 * BOUNDS[view]], abs=1e-9)
            assert lo < lines[0] and lines[1] < hi
        legend = [x.get_text() for x in ax.get_legend().get_texts()]
        assert f"{LABEL}: median |err| {float(EXPECTED[t][0]):.1f} %" in legend, t
        assert f"{XLABEL}: median |err| {float(EXPECTED[t][0]):.1f} %" in legend
        assert "%" in ax.get_xlabel() and "(ours - kit) / kit" in ax.get_xlabel()
    # cell_fall: -200 % is beyond the bulk, in the edge bin and written out
    legend = [x.get_text() for x in hists["hist our_inv cell_fall"].get_legend().get_texts()]
    assert any("below the axis" in x and "worst -200 %" in x for x in legend)
    assert hists["hist our_inv cell_fall"].get_xlim()[0] > -200
    # our_inv_13 cell_rise: all 49 points at +100 %, the axis reaches them
    ax = hists["hist our_inv_13 cell_rise"]
    bars = [b for b in _bars(ax, LABEL) if b.get_height() > 0]
    assert len(bars) == 1 and bars[0].get_height() == 49
    assert bars[0].get_x() <= 100 <= bars[0].get_x() + bars[0].get_width()
    assert "49 points" in ax.get_title()


def test_png_of_the_committed_sample_against_the_kit(tmp_path):
    """The 1.80 V netlist sample (the kit's own 7x7 index) vs the kit's inv_1: cell_fall's worst
    point is the slowest slew at the lightest load, 26.2 ps against the kit's 31.7 ps (-18 %);
    the median 2.2 % (the layout's device parameters in)."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    lib = SAMPLES / "liberty" / "gbw__tt_025C_1v80.lib"
    item = kit_item(LABEL, lib, "gbw_inv_1", kit, "sky130_fd_sc_hd__inv_1")
    s = item.summary["cell_fall"]
    assert (round(100 * s.worst_rel_err), round(s.worst_ours_s / 1e-12, 1), round(s.worst_kit_s / 1e-12, 1)) \
        == (-18, 26.2, 31.7)
    assert s.points == 49 and item.result.not_compared == [] and item.result.notes == []
    f = kit_comparison_figure([item])
    ax = _axes(f, "hist ")["hist gbw_inv_1 cell_fall"]
    assert -100 < ax.get_xlim()[0] < -17.5          # the axis reaches the worst point, and no further than it must
    assert [x.get_text() for x in ax.get_legend().get_texts()] == [f"{LABEL}: median |err| 2.2 %"]
    assert "gbw_inv_1 vs inv_1: cell_fall" in ax.get_title()
    plt.close(f)
    write_kit_comparison([(LABEL, lib, "gbw_inv_1", kit, "sky130_fd_sc_hd__inv_1")], tmp_path)
    png = (tmp_path / "kit_compare.png").read_bytes()
    assert png[:4] == b"\x89PNG" and len(png) > 30_000
