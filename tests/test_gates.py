"""Sign-off gates (checks.kit_median_failures, playback_failures, path_failures) at their bounds.

Each gate gets figures just past its bound (1.01x) that must fail and just inside (0.99x) that
must pass: rise and fall, delay and transition, too high and too low. Bounds are read from
tolerances.toml [gates.*], and one test pins those figures to the specification's.
All figures are built in ps / fF and compared as such: no pytest.approx on SI values.
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from guardbandwatch.checks import kit_median_failures, move_failures, path_failures, playback_failures
from guardbandwatch.kit import TABLE_NAMES
from guardbandwatch.report import median_abs
from guardbandwatch.tolerances import gates

PS, FF = 1e-12, 1e-15
GATES = gates()
PAST, INSIDE = 1.01, 0.99
SIGNS = pytest.mark.parametrize("sign", [+1, -1], ids=["too_high", "too_low"])
TABLES = pytest.mark.parametrize("table", TABLE_NAMES)


def test_gate_bounds_are_the_issues():
    """Issue 2, 6c-6e: kit median 25 % netlist / 10 % extracted; playback 5 % or 2 ps at 8 points;
    path 10 % over 4 stages. Exact figures: a widened bound fails here."""
    g = GATES
    assert g["kit_median"] == {"netlist": 0.25, "extracted": 0.10}
    assert g["playback"]["rel"] == 0.05
    assert g["playback"]["abs_s"] / PS == 2.0
    assert g["playback"]["points"] == 8
    assert g["path"] == {"rel": 0.10, "stages": 4}
    assert g["sdf"] == {"rel": 0.001}                    # SDF round trip
    assert g["hysteresis"] == {"min_frac_vdd": 0.10}     # Schmitt thresholds apart > 10 % VDD
    assert g["move"] == {"rel": 0.01}                    # a move under one change vs independent decks: 1 %


# ---- kit median: median |(ours - kit) / kit| per table, per view

VIEWS = pytest.mark.parametrize("view", ["netlist", "extracted"])


@VIEWS
@TABLES
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_kit_median_gate(view, table, factor, fails):
    bound = GATES["kit_median"][view]
    medians = {t: INSIDE * bound for t in TABLE_NAMES} | {table: factor * bound}
    msgs = kit_median_failures(medians, bound, f"{view} 1.80 V")
    if fails:
        assert len(msgs) == 1, msgs
        assert table in msgs[0] and view in msgs[0]
        assert f"{100 * factor * bound:.2f} %" in msgs[0] and f"{100 * bound:.2f} %" in msgs[0]
    else:
        assert msgs == []


@VIEWS
@TABLES
@SIGNS
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_kit_median_gate_from_signed_errors(view, table, sign, factor, fails):
    """Our tables above (+) or below (-) the kit's by factor x bound at every point: the median
    of the magnitudes (report.median_abs) goes through the gate; a uniform error makes it exact."""
    bound = GATES["kit_median"][view]
    errs = {("A", "Y", t): np.full((7, 7), sign * (factor if t == table else INSIDE) * bound)
            for t in TABLE_NAMES}
    medians = median_abs(errs)
    assert medians[table] * 100 == pytest.approx(100 * factor * bound, rel=1e-12, abs=0)
    msgs = kit_median_failures(medians, bound, view)
    assert (len(msgs) == 1 and table in msgs[0]) if fails else msgs == []


def test_kit_median_gate_fails_on_nan_negative_and_missing_tables():
    bound = GATES["kit_median"]["netlist"]
    ok = {t: 0.5 * bound for t in TABLE_NAMES}
    assert kit_median_failures(ok, bound, "netlist") == []
    assert len(kit_median_failures(ok | {"cell_fall": float("nan")}, bound, "netlist")) == 1
    # a signed median handed over by mistake is judged by its magnitude
    assert len(kit_median_failures(ok | {"cell_fall": -PAST * bound}, bound, "netlist")) == 1
    missing = {t: v for t, v in ok.items() if t != "fall_transition"}
    assert kit_median_failures(missing, bound, "netlist") == ["netlist fall_transition: no median"]
    assert len(kit_median_failures({}, bound, "netlist")) == len(TABLE_NAMES)
    # one table asked for: only it is judged, over or missing
    over = ok | {"cell_fall": PAST * bound}
    assert kit_median_failures(over, bound, "netlist", tables=("cell_rise",)) == []
    assert len(kit_median_failures(over, bound, "netlist", tables=("cell_fall",))) == 1
    assert kit_median_failures(missing, bound, "netlist", tables=("fall_transition",)) == [
        "netlist fall_transition: no median"]


# ---- playback: |sta - spice| <= max(rel x |spice|, abs_s) per point

def _playback_df(table: str, spice_ps: float, err_ps: float) -> pd.DataFrame:
    """One off-grid point (120 ps, 3.5 fF) of one table, plus a point of every other table exact."""
    rows = [dict(arc="A->Y", table=t, slew_s=120 * PS, load_f=3.5 * FF, sta_s=(spice_ps + e) * PS,
                 spice_s=spice_ps * PS, err_s=e * PS, rel_err=e / spice_ps)
            for t, e in [(t, err_ps if t == table else 0.0) for t in TABLE_NAMES]]
    return pd.DataFrame(rows)


@TABLES
@SIGNS
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_playback_gate_relative_branch(table, sign, factor, fails):
    """spice 100 ps: the bound is rel x 100 ps = 5 ps (above 2 ps)."""
    g = GATES["playback"]
    spice_ps = 100.0
    bound_ps = g["rel"] * spice_ps
    assert bound_ps > g["abs_s"] / PS          # this case is the relative branch
    msgs = playback_failures(_playback_df(table, spice_ps, sign * factor * bound_ps), g["rel"], g["abs_s"])
    if fails:
        assert len(msgs) == 1, msgs
        m = msgs[0]
        assert table in m and "120.00 ps" in m and "3.500 fF" in m
        assert f"{sign * factor * bound_ps:+.3f} ps" in m and f"bound {bound_ps:.3f} ps" in m
    else:
        assert msgs == []


@TABLES
@SIGNS
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_playback_gate_absolute_branch(table, sign, factor, fails):
    """spice 10 ps: rel x 10 ps = 0.5 ps, so the bound is abs_s = 2 ps (a 19.8 % error passes)."""
    g = GATES["playback"]
    spice_ps = 10.0
    bound_ps = g["abs_s"] / PS
    assert g["rel"] * spice_ps < bound_ps       # this case is the absolute branch
    msgs = playback_failures(_playback_df(table, spice_ps, sign * factor * bound_ps), g["rel"], g["abs_s"])
    if fails:
        assert len(msgs) == 1 and table in msgs[0] and f"bound {bound_ps:.3f} ps" in msgs[0], msgs
    else:
        assert msgs == []


def test_playback_gate_fails_on_nan_and_no_points():
    g = GATES["playback"]
    df = _playback_df("cell_rise", 100.0, 0.0)
    assert playback_failures(df, g["rel"], g["abs_s"]) == []
    df.loc[df["table"] == "cell_fall", "sta_s"] = float("nan")
    msgs = playback_failures(df, g["rel"], g["abs_s"])
    assert len(msgs) == 1 and "cell_fall" in msgs[0]
    assert playback_failures(df.iloc[:0], g["rel"], g["abs_s"]) == ["playback: no points checked"]


# ---- path: |sta - spice| / spice <= rel per input edge

@pytest.mark.parametrize("edge", ["rise", "fall"])
@SIGNS
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_path_gate(edge, sign, factor, fails):
    rel = GATES["path"]["rel"]
    spice_ps = {"rise": 180.0, "fall": 150.0}
    err = {e: (sign * factor * rel if e == edge else INSIDE * rel) for e in spice_ps}
    result = {e: dict(sta_s=spice_ps[e] * (1 + err[e]) * PS, spice_s=spice_ps[e] * PS, rel_err=err[e])
              for e in spice_ps}
    msgs = path_failures(result, rel)
    if fails:
        assert len(msgs) == 1, msgs
        assert f"input {edge}" in msgs[0] and f"{100 * sign * factor * rel:+.2f} %" in msgs[0]
        assert f"bound {100 * rel:.2f} %" in msgs[0]
    else:
        assert msgs == []


def test_path_gate_fails_on_nan_and_missing_edge():
    rel = GATES["path"]["rel"]
    good = dict(sta_s=100 * PS, spice_s=100 * PS, rel_err=0.0)
    assert path_failures({"rise": good, "fall": good}, rel) == []
    assert path_failures({"rise": good}, rel) == ["path input fall: no result"]
    nan = dict(good, sta_s=float("nan"))
    assert len(path_failures({"rise": good, "fall": nan}, rel)) == 1
    zero = dict(good, spice_s=0.0)
    assert len(path_failures({"rise": zero, "fall": good}, rel)) == 1


# ---- move: the bench's move under one change vs two independent decks' move

@SIGNS
@pytest.mark.parametrize("direction", [+1, -1], ids=["slower", "faster"])
@pytest.mark.parametrize("factor,fails", [(PAST, True), (INSIDE, False)], ids=["past", "inside"])
def test_move_gate(sign, direction, factor, fails):
    """Independent decks: 100 ps -> 100 + 10 x direction ps; the bench's move is the independent
    move plus sign x factor x the bound (of that move), from a base 0.3 ps apart (only the move
    is judged)."""
    rel = GATES["move"]["rel"]
    indep = (100 * PS, (100 + 10 * direction) * PS)
    move = 10 * direction * PS * (1 + sign * factor * rel)
    msgs = move_failures("inv_1 cell_rise", (100.3 * PS, 100.3 * PS + move), indep, rel)
    assert len(msgs) == int(fails), msgs
    if fails:
        assert "inv_1 cell_rise" in msgs[0] and f"{100 * rel:.2f} %" in msgs[0]


@pytest.mark.parametrize("bench_move,why", [(20, "factor 2"), (-10, "sign swapped"), (0, "no move"),
                                            (float("nan"), "not measured")])
def test_move_gate_catches_factor_sign_and_nothing(bench_move, why):
    assert move_failures(why, (100 * PS, (100 + bench_move) * PS), (100 * PS, 110 * PS), GATES["move"]["rel"])


def test_move_gate_fails_where_independent_decks_see_no_move():
    assert move_failures("x", (100 * PS, 100 * PS), (100 * PS, 100 * PS), GATES["move"]["rel"])

