"""The Vmin stage's gates and bench rules on inputs we make (no simulation): each just inside and
just past its limit, on each side and each kind it guards.

- (a) vs (b) within [gates.snm] ab_v: each lobe, (a) above and below (b);
- gmin a decade lower moves SNM by less than gmin_decade_v: up and down; one pin of several;
- interpolated vs direct SNM within unseen_v: above and below; one supply of several;
- the delay/transition move with gmin a decade lower below delay_gmin_decade_rel: each class, each sign;
- FO4 rising at every step down (the QA check), a planted flat and a planted inverted step;
- the logic-level exclusion (measure.LEVEL_FRAC) at each rail, one cell of two;
- the library at Vmin: rounded up to 10 mV, a listed supply below Vmin refused.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from guardbandwatch import config as cfg
from guardbandwatch.flow import Library, _libraries, _logic_levels, library_vmin
from guardbandwatch.measure import LEVEL_FRAC
from guardbandwatch.provenance.sensitivity import decade_failures
from guardbandwatch.tolerances import gates
from guardbandwatch.vmin import checks as vchecks
from guardbandwatch.vmin.fo4 import monotonic_failures
from guardbandwatch.vmin.stage import CellSNM, PinSNM

G = gates()["snm"]
MV = 1e-3


def _rows(kind_vdd_b: list[tuple], da_low: float = 0.0, da_high: float = 0.0) -> pd.DataFrame:
    """Rows (kind, vdd_v, snm (b) of both lobes) with (a) = (b) + da per lobe."""
    out = []
    for kind, vdd, b in kind_vdd_b:
        out.append(dict(kind=kind, vdd_v=vdd, low_b_v=b, high_b_v=b, snm_b_v=b, low_a_v=b + da_low,
                        high_a_v=b + da_high, snm_a_v=min(b + da_low, b + da_high), res_a_v=0.0))
    return pd.DataFrame(out)


def _cell(pins: dict, name="gbw_x", gmin=1e-18) -> CellSNM:
    return CellSNM(name, "tt", 27.0, {"gmin": gmin}, pins, Path("."))


def _pin(rows: pd.DataFrame, vmin=0.1) -> PinSNM:
    return PinSNM("A", "Y", "negative_unate", {}, rows, vmin, vmin - 0.0005)


SCAN = [("scan", 1.8, 0.70), ("scan", 0.4, 0.15), ("scan", 0.2, 0.05), ("scan", 0.1, 0.0), ("bisection", 0.105, 0.002)]


@pytest.mark.parametrize("lobe", ["low", "high"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["a_above", "a_below"])
def test_ab_just_inside_and_past(lobe, sign):
    tol = G["ab_v"]
    inside = _rows(SCAN, **{f"da_{lobe}": sign * 0.99 * tol})
    past = _rows(SCAN[:2], **{f"da_{lobe}": sign * 1.01 * tol})
    assert vchecks.ab_failures(inside, tol, "case") == []
    fails = vchecks.ab_failures(past, tol, "case")
    assert len(fails) == 2 and all(f"lobe {lobe}_u" in f for f in fails), fails


def test_ab_lobes_that_do_not_exist_compare_as_no_square():
    """Below Vmin a lobe is not a square: each method's negative reading is its own (gbw_and4_1 at
    fs, 0.35 V: (a) -337 mV, (b) -20 mV) and compares as 0; a lobe one method opens by just past
    the bound while the other reads none fails."""
    rows = _rows([("scan", 0.35, -0.020)], da_low=-0.317)
    assert vchecks.ab_failures(rows, G["ab_v"], "case") == []
    rows = _rows([("scan", 0.35, -0.020)], da_low=0.020 + 1.01 * G["ab_v"])
    fails = vchecks.ab_failures(rows, G["ab_v"], "case")
    assert len(fails) == 1 and "lobe low_u" in fails[0]


def test_ab_one_supply_of_several():
    rows = _rows(SCAN)
    rows.loc[2, "high_a_v"] += 1.01 * G["ab_v"]
    fails = vchecks.ab_failures(rows, G["ab_v"], "case")
    assert len(fails) == 1 and "at 0.2 V" in fails[0] and "lobe high_u" in fails[0]


def _gmin_pin(delta: float, vmin=0.1) -> PinSNM:
    rows = _rows(SCAN + [("gmin", vmin + 0.01, 3 * MV), ("gmin/10", vmin + 0.01, 3 * MV + delta)])
    return _pin(rows, vmin)


@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
def test_gmin_decade_just_inside_and_past_one_pin_of_two(sign):
    tol = G["gmin_decade_v"]
    ok = _cell({"A": _gmin_pin(sign * 0.99 * tol), "B": _gmin_pin(0.0)})
    bad = _cell({"A": _gmin_pin(0.0), "B": _gmin_pin(sign * 1.01 * tol)})
    assert vchecks.gmin_failures(ok, tol) == []
    fails = vchecks.gmin_failures(bad, tol)
    assert len(fails) == 1 and "pin B" in fails[0] and "not converged" in fails[0]


@pytest.mark.parametrize("sign", [+1, -1], ids=["interpolated_high", "interpolated_low"])
def test_unseen_just_inside_and_past_one_supply_of_several(sign):
    """The stage's SNM, linear between its supplies, against a direct run at three others; one
    of them off by just inside / just past the bound."""
    tol = G["unseen_v"]
    stage = _cell({"A": _pin(_rows(SCAN))})
    at = [0.3, 0.15, 1.0]
    exact = [stage.pins["A"].snm_at(v) for v in at]
    for factor, n_fail in ((0.99, 0), (1.01, 1)):
        direct = [e - (sign * factor * tol if k == 1 else 0.0) for k, e in enumerate(exact)]
        fresh = _cell({"A": _pin(_rows([("scan", v, d) for v, d in zip(at, direct)]))})
        fails = vchecks.unseen_failures(stage, fresh, tol, "case")
        assert len(fails) == n_fail, (factor, fails)
        if n_fail:
            assert "at 0.15 V" in fails[0]


def test_unseen_supplies_are_unseen_and_fixed():
    r = _cell({"A": _pin(_rows(SCAN))})
    a, b = vchecks.unseen_supplies(r, 5, seed=3), vchecks.unseen_supplies(r, 5, seed=3)
    assert a == b and len(a) == 5 and a == sorted(a)
    seen = r.pins["A"].rows["vdd_v"].to_numpy()
    assert all(np.abs(seen - v).min() > 1e-3 and r.vmin_v <= v <= 1.8 for v in a)


@pytest.mark.parametrize("klass", ["delay", "transition"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_delay_gmin_decade_just_inside_and_past(klass, sign):
    bound = G["delay_gmin_decade_rel"]
    other = "transition" if klass == "delay" else "delay"
    assert decade_failures({klass: sign * 0.99 * bound, other: 0.0, "pin_capacitance": 0.5}, bound, "L") == []
    fails = decade_failures({klass: sign * 1.01 * bound, other: 0.0}, bound, "L")
    assert len(fails) == 1 and klass in fails[0]


def test_fo4_monotonic_and_planted_steps():
    good = {1.8: 78e-12, 0.4: 6.3e-6, 0.15: 2.9e-3}
    assert monotonic_failures(good) == []
    flat = {**good, 0.15: good[0.4]}                       # a step down that does not slow it
    inverted = {**good, 0.4: good[1.8] * 0.99}              # 0.40 V just faster than 1.80 V
    for planted, where in ((flat, "0.15 V"), (inverted, "0.4 V")):
        fails = monotonic_failures(planted)
        assert len(fails) == 1 and where in fails[0], fails


def _lib(vdd, cells=None) -> Library:
    spec = {"vdd_v": vdd, "temp_c": 25, "index": "fanout", "view": "netlist", "fanout": [1, 16]}
    if cells:
        spec["cells"] = cells
    return Library(spec, vdd, 25, "netlist", f"L{vdd}", Path(f"L{vdd}.lib"))


class _C:
    def __init__(self, name):
        self.name = name


@pytest.mark.parametrize("rail", ["low", "high"])
def test_logic_level_just_inside_and_past_one_cell_of_two(rail):
    """A cell is dropped from a library when its static output is farther than LEVEL_FRAC x vdd
    from a rail (the low level, or the high one); the other stays; a library left empty goes."""
    vdd = 0.1
    cells = [(_C("a"), None), (_C("b"), None)]

    def th(off):
        lo, hi = (off * vdd, vdd) if rail == "low" else (0.0, vdd - off * vdd)
        return {"out_up_start_v": hi, "out_up_end_v": lo}

    for factor, dropped in ((0.99, []), (1.01, ["b"])):
        lb = _lib(vdd)
        vtc = {(lb.name, "a"): th(0.5 * LEVEL_FRAC), (lb.name, "b"): th(factor * LEVEL_FRAC)}
        kept, out = _logic_levels([lb], cells, vtc)
        assert [c for _, c, _ in out] == dropped
        assert kept == [lb]
        assert lb.spec.get("cells", ["a", "b"]) == [n for n in ("a", "b") if n not in dropped]
        if dropped:
            assert "a logic level is within 5 %" in out[0][2] and f"{100 * 1.01 * LEVEL_FRAC:.2f} %" in out[0][2]
    lb = _lib(vdd)
    kept, out = _logic_levels([lb], cells, {(lb.name, n): th(1.01 * LEVEL_FRAC) for n in ("a", "b")})
    assert kept == [] and len(out) == 2


def _vmin_results(vmins: dict) -> dict:
    return {("tt", 25.0): {n: _cell({"A": _pin(_rows(SCAN), v)}, n) for n, v in vmins.items()}}


@pytest.mark.parametrize("vmin_v,step", [(0.0707, 0.08), (0.08, 0.08), (0.08001, 0.09), (0.1231, 0.13)])
def test_library_at_vmin_rounds_up_to_10_mv(vmin_v, step):
    cells = [(_C("a"), None), (_C("b"), None)]
    config = {"libraries": [{"vdd_v": cfg.VMIN_SUPPLY, "temp_c": 25, "index": "fanout", "view": "netlist",
                             "fanout": [1, 16]}], "library_prefix": "gbw"}
    errors = []
    libs, notes = _libraries(config, {"corner": "tt"}, cells, _vmin_results({"a": vmin_v - 0.01, "b": vmin_v}),
                             Path("."), errors)
    assert errors == [] and [lb.vdd_v for lb in libs] == [step] and libs[0].at_vmin
    assert "(b)" in notes[0] and f"{step:.2f} V" in notes[0]
    assert library_vmin(_vmin_results({"a": 0.05, "b": vmin_v}), "tt", 25, ["a", "b"]) == (vmin_v, "b")


def test_a_listed_supply_below_vmin_is_refused_the_rest_kept():
    cells = [(_C("a"), None)]
    lib = {"temp_c": 25, "index": "fanout", "view": "netlist", "fanout": [1, 16]}
    config = {"libraries": [{**lib, "vdd_v": 0.15}, {**lib, "vdd_v": 0.0699}, {**lib, "vdd_v": cfg.VMIN_SUPPLY}],
              "library_prefix": "gbw"}
    errors = []
    libs, _ = _libraries(config, {"corner": "tt"}, cells, _vmin_results({"a": 0.0700}), Path("."), errors)
    assert [lb.vdd_v for lb in libs] == [0.15, 0.07]
    assert len(errors) == 1 and "0.0699 V" in errors[0] and "below the Vmin 70.0 mV of a" in errors[0]
