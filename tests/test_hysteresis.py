"""The Schmitt-trigger buffer's hysteresis, by DC sweep up and down (decks/vtc_dc.sp.j2).

- Gate [gates.hysteresis] min_frac_vdd (tolerances.toml): gbw_stbuf_1's up threshold exceeds its
  down threshold by more than 10 % of VDD at 1.80 V; the figure is printed at 1.80 V and 0.40 V.
  The gate function is tested just past and just inside its bound, and with the order swapped.
- A plain inverter (gbw_inv_1) through the same deck shows < 1 % of VDD (a deck that made
  hysteresis up, e.g. by sweeping both ways the same direction or offsetting one, fails here).
- Cross-check by a separate run: a slow transient triangle (same template, analysis "tran")
  agrees with the DC sweeps to 0.5 % of VDD per threshold and in the hysteresis. Measured
  (tt, 25 C): 1.80 V, 1 ms ramp: up 1141.2 vs 1140.75 mV, down 588.2 vs 588.15 mV; 0.40 V,
  100 s ramp: up 178.25 vs 178.10 mV, down 158.49 vs 158.70 mV, hysteresis 19.77 vs 19.40 mV
  (0.09 % of VDD). Slower ramps converge on the DC figure (hysteresis.py notes), so the DC sweep
  keeps the Schmitt's state rather than jumping branches early. 0.5 % of VDD is 9 / 2 mV: a
  hysteresis off by x2 (276 / 9.7 mV) or swapped thresholds miss it (tested below).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from guardbandwatch import hysteresis
from guardbandwatch.cells import read_cell
from guardbandwatch.hysteresis import (HysteresisError, hysteresis_failures, switching_thresholds,
                                       thresholds_from)
from guardbandwatch.kit import find_kit
from guardbandwatch.runs import UNMEASURED
from guardbandwatch.tolerances import gates

REPO = Path(__file__).resolve().parent.parent
STBUF = REPO / "guardbandwatch" / "cells" / "gbw_stbuf_1.spice"
INV = REPO / "guardbandwatch" / "cells" / "gbw_inv_1.spice"

CORNER, TEMP_C, OPTIONS = "tt", 25.0, {}     # as guardbandwatch/default_run.toml
SUPPLIES_V = (1.80, 0.40)
MIN_FRAC = gates()["hysteresis"]["min_frac_vdd"]
PLAIN_MAX_FRAC = 0.01      # a static inverter: one threshold (measured 0.0 mV at both supplies)
XCHECK_FRAC = 0.005        # DC sweep vs slow transient, per threshold and hysteresis (see above)
RAMP_S = {1.80: 1e-3, 0.40: 100.0}   # quasi-static ramps (hysteresis.py notes)


@pytest.fixture(scope="module")
def vtc(tmp_path_factory):
    """Every VTC run of this file, two ngspice runs at a time: (cell, vdd, analysis) -> dict."""
    kit, base = find_kit(), tmp_path_factory.mktemp("vtc")
    cells = {"gbw_stbuf_1": read_cell(STBUF), "gbw_inv_1": read_cell(INV)}
    jobs = {(c, v, "dc"): dict() for c in cells for v in SUPPLIES_V}
    jobs.update({("gbw_stbuf_1", v, "tran"): dict(ramp_s=RAMP_S[v]) for v in SUPPLIES_V})
    with ThreadPoolExecutor(max_workers=2) as ex:
        fut = {k: ex.submit(switching_thresholds, cells[k[0]], kit, CORNER, k[1], TEMP_C,
                            base / f"{k[0]}_{k[1]:.2f}_{k[2]}", OPTIONS, analysis=k[2], **kw)
               for k, kw in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


# ---------------------------------------------------------------- the gate function

def _th(up_v, down_v):
    return dict(up_v=up_v, down_v=down_v, hysteresis_v=up_v - down_v)


@pytest.mark.parametrize("vdd_v", SUPPLIES_V)
def test_min_gate_just_inside_and_past(vdd_v):
    bound = MIN_FRAC * vdd_v
    mid = vdd_v / 2
    assert hysteresis_failures(_th(mid + 1.01 * bound / 2, mid - 1.01 * bound / 2), vdd_v, MIN_FRAC) == []
    msgs = hysteresis_failures(_th(mid + 0.99 * bound / 2, mid - 0.99 * bound / 2), vdd_v, MIN_FRAC,
                               what="cell X at p")
    assert len(msgs) == 1 and msgs[0].startswith("cell X at p: hysteresis") and "not above 10%" in msgs[0]
    # the other direction: thresholds swapped (down above up) by more than the bound
    assert len(hysteresis_failures(_th(mid - 1.01 * bound / 2, mid + 1.01 * bound / 2), vdd_v, MIN_FRAC)) == 1


@pytest.mark.parametrize("vdd_v", SUPPLIES_V)
@pytest.mark.parametrize("sign", (1, -1))
def test_max_gate_just_inside_and_past(vdd_v, sign):
    bound = PLAIN_MAX_FRAC * vdd_v
    mid = vdd_v / 2
    assert hysteresis_failures(_th(mid + sign * 0.99 * bound, mid), vdd_v, max_frac=PLAIN_MAX_FRAC) == []
    msgs = hysteresis_failures(_th(mid + sign * 1.01 * bound, mid), vdd_v, max_frac=PLAIN_MAX_FRAC)
    assert len(msgs) == 1 and "not below 1%" in msgs[0]


def test_min_frac_is_the_issues_figure():
    assert MIN_FRAC == 0.10


def _r(**kw):
    r = dict(up_v=1.1, up_v2=UNMEASURED, out_up_start=0.0, out_up_end=1.8,
             down_v=0.6, down_v2=UNMEASURED, out_down_start=1.8, out_down_end=0.0)
    return {**r, **kw}


def test_thresholds_from_deck_results():
    th = thresholds_from(_r(), "cell c", 1.8, "run")
    assert (th["up_v"], th["down_v"]) == (1.1, 0.6) and th["hysteresis_v"] == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(HysteresisError, match=r"cell c: the output never crosses vdd/2 = 0.9 V on the down sweep"):
        thresholds_from(_r(down_v=UNMEASURED), "cell c", 1.8, "run")
    with pytest.raises(HysteresisError, match=r"cell c: the output crosses vdd/2 twice on the up sweep"):
        thresholds_from(_r(up_v2=1.2), "cell c", 1.8, "run")


def test_bad_arguments_name_the_cell():
    c = read_cell(STBUF)
    with pytest.raises(ValueError, match="cell gbw_stbuf_1: a tran VTC needs a ramp time"):
        switching_thresholds(c, None, CORNER, 1.8, TEMP_C, "unused", analysis="tran")
    with pytest.raises(HysteresisError, match=r"cell gbw_stbuf_1: B is not an input"):
        hysteresis.sweep_arc(c, "B")


# ---------------------------------------------------------------- measured

def test_schmitt_hysteresis_gate_at_1v80(vtc):
    th = vtc[("gbw_stbuf_1", 1.80, "dc")]
    assert hysteresis_failures(th, 1.80, MIN_FRAC, what="gbw_stbuf_1 at 1.80 V") == []


def test_schmitt_figures_both_supplies(vtc):
    """The figure at 1.80 V and 0.40 V (printed; -s shows it). Up above down at both."""
    for v in SUPPLIES_V:
        th = vtc[("gbw_stbuf_1", v, "dc")]
        print(f"gbw_stbuf_1 {v:.2f} V: up {th['up_v'] * 1e3:.2f} mV, down {th['down_v'] * 1e3:.2f} mV, "
              f"hysteresis {th['hysteresis_v'] * 1e3:.2f} mV = {th['hysteresis_v'] / v:.1%} of VDD")
        assert th["up_v"] > th["down_v"], v
        assert 0 < th["down_v"] < th["up_v"] < v


@pytest.mark.parametrize("vdd_v", SUPPLIES_V)
def test_schmitt_switches_rail_to_rail(vtc, vdd_v):
    """A buffer: output low at input 0, high at input vdd, on both sweeps, within 1 % of the rail."""
    th = vtc[("gbw_stbuf_1", vdd_v, "dc")]
    tol = 0.01 * vdd_v
    assert th["out_up_start_v"] == pytest.approx(0.0, abs=tol)
    assert th["out_up_end_v"] == pytest.approx(vdd_v, abs=tol)
    assert th["out_down_start_v"] == pytest.approx(vdd_v, abs=tol)
    assert th["out_down_end_v"] == pytest.approx(0.0, abs=tol)


@pytest.mark.parametrize("vdd_v", SUPPLIES_V)
def test_plain_inverter_has_no_hysteresis(vtc, vdd_v):
    th = vtc[("gbw_inv_1", vdd_v, "dc")]
    print(f"gbw_inv_1 {vdd_v:.2f} V: up {th['up_v'] * 1e3:.2f} mV, down {th['down_v'] * 1e3:.2f} mV")
    assert hysteresis_failures(th, vdd_v, max_frac=PLAIN_MAX_FRAC, what=f"gbw_inv_1 at {vdd_v} V") == []
    # an inverter: output high at input 0
    assert th["out_up_start_v"] == pytest.approx(vdd_v, abs=0.01 * vdd_v)
    assert th["out_up_end_v"] == pytest.approx(0.0, abs=0.01 * vdd_v)


def _xcheck(dc: dict, tran: dict, vdd_v: float) -> list[str]:
    tol = XCHECK_FRAC * vdd_v
    return [f"{k}: dc {dc[k] * 1e3:.2f} mV vs tran {tran[k] * 1e3:.2f} mV"
            for k in ("up_v", "down_v", "hysteresis_v") if not abs(dc[k] - tran[k]) <= tol]


@pytest.mark.parametrize("vdd_v", SUPPLIES_V)
def test_dc_sweep_agrees_with_slow_transient(vtc, vdd_v):
    dc, tran = vtc[("gbw_stbuf_1", vdd_v, "dc")], vtc[("gbw_stbuf_1", vdd_v, "tran")]
    assert _xcheck(dc, tran, vdd_v) == []
    # the cross-check's tolerance catches a hysteresis x2 or /2 (about the same centre) and
    # swapped thresholds
    c, h = (dc["up_v"] + dc["down_v"]) / 2, dc["hysteresis_v"]
    for f in (2.0, 0.5):
        assert _xcheck(_th(c + f * h / 2, c - f * h / 2), tran, vdd_v) != [], f
    assert _xcheck(_th(dc["down_v"], dc["up_v"]), tran, vdd_v) != []
