"""The devices stage's parts on inputs we make: the chapter's equations, the fitter on
curves generated from (1.1), every gate just past and just inside its bound, the device set, bad
input, and the tolerance class device_fit of the baseline.

Synthetic curves: Id from (1.1) with known IS, VT0, n at 5 mV steps, plus a constant bulk
(leakage) floor added to Id and reported as the bulk current, as the sweep deck measures it.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import baseline
from guardbandwatch import config as cfg
from guardbandwatch.cells import read_cell
from guardbandwatch.devices import checks, ekv, playback, report, sweeps as sw
from guardbandwatch.devices.fit import FitError, IF_MAX, LEAK_FRAC, fit_curve, steepest_slope
from guardbandwatch.devices.stage import run_devices
from guardbandwatch.flow import _parallel
from guardbandwatch.kit import find_kit
from guardbandwatch.tolerances import gates

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
CELLS = REPO / "guardbandwatch" / "cells"
G = gates()["devices"]
PAST, INSIDE = 1.01, 0.99
SIGNS = pytest.mark.parametrize("sign", [+1, -1], ids=["too_high", "too_low"])
TEMP_C = 27.0
LEAK_A = 5e-14                  # the floor ngspice's gmin puts on nfet_01v8 at Vds 50 mV (measured)
TRUE = dict(is_a=1.0e-6, vt0_v=0.68, n=1.44)     # near nfet_01v8 w0.65 l0.15 at 50 mV (measured)


def synthetic(vds_v: float = 0.05, step_v: float = 5e-3, offset_v: float = 0.0, **kw) -> tuple:
    """(vg, id, ib): (1.1) plus the leakage floor, gate -0.2 V .. 1.8 V."""
    p = {**TRUE, **kw}
    vg = np.round(np.arange(-0.2 + offset_v, 1.8 + 1e-9, step_v), 9)
    i_d = ekv.drain_current_a(vg, vds_v, p["is_a"], p["vt0_v"], p["n"], ekv.ut_v(TEMP_C)) + LEAK_A
    return vg, i_d, np.full_like(vg, LEAK_A)


def row_of(f, vg_unseen=None, id_unseen=None, ib_unseen=None, vds_v=0.05) -> dict:
    """A devices.tsv row (the columns the gates read) for a fit and its playback."""
    r = dict(device="synthetic", temp_c=TEMP_C, vds_v=vds_v, n=f.n, S_min_mV_dec=f.s_min_mv_dec,
             n_S=ekv.n_from_slope(f.s_min_mv_dec, f.ut_v))
    if vg_unseen is not None:
        r["worst_err_unseen"] = playback.unseen_id_vg(f, vg_unseen, id_unseen, ib_unseen)["worst"]
    return r


# ---------------------------------------------------------------- the chapter's equations

def test_ut_from_the_chapters_constants():
    """UT = kT/q with k = 1.3806504e-23 J/K and q = 1.602e-19 C ("Subthreshold MOS for Ultra-Low Power",
    section 1.2.1)."""
    assert ekv.ut_v(27.0) * 1e3 == pytest.approx(1.3806504e-23 * 300.15 / 1.602e-19 * 1e3, rel=1e-12, abs=0)
    assert 25.86 < ekv.ut_v(27.0) * 1e3 < 25.88
    assert ekv.slope_mv_dec(1.0, ekv.ut_v(27.0)) == pytest.approx(2.3 * 25.8676, rel=1e-4, abs=0)   # (1.52)
    assert ekv.n_from_slope(ekv.slope_mv_dec(1.37, 0.0259), 0.0259) == pytest.approx(1.37, rel=1e-12, abs=0)


def test_ekv_weak_inversion_is_1_10():
    """(1.1) with IF << 1 reduces to (1.10): IS e^(VP/UT) (1 - e^(-VD/UT))."""
    ut, vg = ekv.ut_v(TEMP_C), np.array([0.0, 0.1, 0.2])      # IF < 1e-5: e^(VP/2UT) < 0.003
    weak = TRUE["is_a"] * np.exp((vg - TRUE["vt0_v"]) / (TRUE["n"] * ut)) * (1 - np.exp(-0.05 / ut))
    full = ekv.drain_current_a(vg, 0.05, TRUE["is_a"], TRUE["vt0_v"], TRUE["n"], ut)
    assert np.allclose(full / weak, 1, rtol=3e-3, atol=0)


@pytest.mark.parametrize("vdd_v, n, eta", [(0.40, 1.40, 0.07), (0.30, 1.30, 0.05), (0.20, 1.50, 0.12),
                                           (0.40, 1.44, 0.02)])
def test_snm0_is_the_unity_gain_noise_margin_of_1_69(vdd_v, n, eta):
    """(1.74)-(1.75) against a numerical solution of (1.69) (K = 1, VA -> inf): the unity-gain
    points (1.73) found on a 0.2 uV grid of VO; NML = VIL - VOL and NMH = VOH - VIH."""
    ut = ekv.ut_v(TEMP_C)
    vo = np.linspace(1e-7, vdd_v - 1e-7, 2_000_001)
    vi = ekv.vtc_vi_v(vo, vdd_v, n, eta, ut)
    g = np.gradient(vi, vo)
    idx = np.flatnonzero(np.diff(np.sign(g + 1)))
    assert len(idx) == 2
    (vih, vol), (vil, voh) = sorted(((vi[i], vo[i]) for i in idx), key=lambda p: p[1])
    snm = ekv.snm0_v(vdd_v, n, eta, ut)
    assert abs((vil - vol) - snm) < 2e-5 and abs((voh - vih) - snm) < 2e-5
    assert snm < ekv.snm0_crude_v(vdd_v, eta)                      # (1.76) is the upper, crude bound
    assert ekv.snm0_v(vdd_v, n, eta + 0.05, ut) < snm              # more DIBL, less margin (1.74)


# ---------------------------------------------------------------- the fitter

def test_fit_recovers_the_parameters_of_1_1():
    vg, i_d, ib = synthetic()
    f = fit_curve(vg, i_d, ib, 0.05, TEMP_C, "synthetic")
    assert f.n == pytest.approx(TRUE["n"], rel=2e-3, abs=0)
    assert f.vt0_v == pytest.approx(TRUE["vt0_v"], abs=2e-3)
    assert f.is_a / TRUE["is_a"] == pytest.approx(1, rel=1e-2, abs=0)
    # the domain: from where the floor is <= 1 % of Id, up to IF <= 1 by the fit's parameters
    chan = i_d - LEAK_A
    first = vg[np.flatnonzero(LEAK_A <= LEAK_FRAC * i_d)[0]]
    assert f.vg_lo_v == pytest.approx(first, abs=1e-9)
    i_f, _ = ekv.forward_reverse(vg, 0.05, TRUE["vt0_v"], TRUE["n"], ekv.ut_v(TEMP_C))
    assert f.vg_hi_v == pytest.approx(vg[np.flatnonzero(i_f <= IF_MAX)[-1]], abs=5e-3 + 1e-9)
    assert 0.9 < f.if_top <= IF_MAX
    _, ir_true = ekv.forward_reverse(f.vg_hi_v, 0.05, TRUE["vt0_v"], TRUE["n"], ekv.ut_v(TEMP_C))
    assert f.ir_top == pytest.approx(ir_true, rel=2e-2, abs=0)
    assert abs(f.worst_err_fit) < 0.01
    assert (chan > 0).all()


def test_fit_error_names_the_curve():
    vg, i_d, _ = synthetic()
    with pytest.raises(FitError, match="device X at 27 C, Vds 0.05 V: fewer than 5 points"):
        fit_curve(vg, i_d, i_d, 0.05, TEMP_C, "device X at 27 C, Vds 0.05 V")     # all leakage


def test_steepest_slope_reads_n_back():
    """S_min of a (1.1) curve is the weak-inversion slope ln(10) n UT; n_S uses the chapter's 2.3."""
    vg, i_d, _ = synthetic()
    s_mv, at = steepest_slope(vg, i_d - LEAK_A)
    assert s_mv == pytest.approx(np.log(10) * TRUE["n"] * ekv.ut_v(TEMP_C) * 1e3, rel=1e-3, abs=0)
    assert ekv.n_from_slope(s_mv, ekv.ut_v(TEMP_C)) == pytest.approx(TRUE["n"] * np.log(10) / 2.3, rel=1e-3, abs=0)


# ---------------------------------------------------------------- gates, just past and just inside

def test_gate_figures_are_the_issues():
    """Issue 7: n in [1, 1.5] and |n - n_S| / n_S <= 3 % at 50 mV; playback <= 5 %. A widened bound fails here."""
    assert G == {"n_min": 1.0, "n_max": 1.5, "n_vs_n_S_rel": 0.03, "playback_rel": 0.05, "independent_n_rel": 0.03}
    assert sw.VDS_LOW_V == 0.05 and sw.VDS_DIBL_V == 0.40 and sw.VG_STEP_V == 5e-3
    assert baseline.load_tolerances()["device_fit"] == baseline.Tolerance(0.01, 0.0, None)


@pytest.mark.parametrize("n, ok", [(1.55, False), (1.51, False), (1.49, True), (1.01, True), (0.99, False)])
def test_n_range_gate_on_synthetic_curves(n, ok):
    """Issue 7: a synthetic Id-Vg from (1.1) with n = 1.55 fails the [1, 1.5] check; so does one
    just past either end, and one just inside passes. The fitted n is never clipped."""
    vg, i_d, ib = synthetic(n=n)
    f = fit_curve(vg, i_d, ib, 0.05, TEMP_C, f"synthetic n {n}")
    assert f.n == pytest.approx(n, rel=2e-3, abs=0)
    msgs = checks.n_range_failures([row_of(f)], G["n_min"], G["n_max"])
    assert (msgs == []) == ok, msgs
    if not ok:
        assert msgs == [f"synthetic at 27 C, Vds 0.05 V: fitted n {f.n:.4f} outside [1, 1.5]"]


def test_n_range_gate_judges_only_the_low_vds():
    """At Vds = VDD n is reported and flagged, not asserted."""
    assert checks.n_range_failures([dict(device="d", temp_c=27, vds_v=1.8, n=1.6)], 1.0, 1.5) == []


@SIGNS
@pytest.mark.parametrize("k, ok", [(PAST, False), (INSIDE, True)])
def test_n_vs_n_s_gate(sign, k, ok):
    rel = G["n_vs_n_S_rel"]
    row = dict(device="d", temp_c=27, vds_v=0.05, n_S=1.40, S_min_mV_dec=83.3, n=1.40 * (1 + sign * k * rel))
    assert (checks.n_vs_n_s_failures([row], rel) == []) == ok


@SIGNS
@pytest.mark.parametrize("noise, ok", [(0.06, False), (0.05 * PAST, False), (0.05 * INSIDE, True), (0.04, True)])
def test_playback_gate_on_synthetic_unseen_points(sign, noise, ok):
    """Issue 7: a fit of a clean (1.1) curve, played back against unseen points (2.5 mV offsets)
    with one point inside the domain off by `noise` (6 % must fail; just past 5 % too)."""
    vg, i_d, ib = synthetic()
    f = fit_curve(vg, i_d, ib, 0.05, TEMP_C, "synthetic")
    ux, uy, ub = synthetic(offset_v=playback.OFFSET_V)
    inside = np.flatnonzero((ux > f.vg_lo_v) & (ux < f.vg_hi_v))
    uy = uy.copy()
    uy[inside[len(inside) // 2]] *= 1 / (1 + sign * noise)        # model / measured - 1 = sign x noise
    row = row_of(f, ux, uy, ub)
    assert row["worst_err_unseen"] == pytest.approx(sign * noise, abs=1e-3)
    assert (checks.playback_failures([row], G["playback_rel"]) == []) == ok


def test_playback_gate_fails_a_row_that_checked_nothing():
    assert checks.playback_failures([dict(device="d", temp_c=27, vds_v=0.05, worst_err_unseen=float("nan"))],
                                    0.05) == ["d at 27 C, Vds 0.05 V: no unseen point inside the domain"]


@SIGNS
@pytest.mark.parametrize("k, ok", [(PAST, False), (INSIDE, True)])
def test_idvd_playback_gate(sign, k, ok):
    row = dict(device="d", temp_c=27, vg_v=0.5825, worst_err_unseen=sign * k * G["playback_rel"])
    msgs = checks.playback_failures([row], G["playback_rel"], what=checks.idvd_where)
    assert (msgs == []) == ok
    assert all(m.startswith("d at 27 C, Id-Vd at Vg 0.5825 V: playback") for m in msgs)


@SIGNS
@pytest.mark.parametrize("k, ok", [(PAST, False), (INSIDE, True)])
def test_independent_n_gate(sign, k, ok):
    rel = G["independent_n_rel"]
    assert (checks.independent_n_failures("d", 1.40 * (1 + sign * k * rel), 1.40, rel) == []) == ok
    assert checks.independent_n_failures("d", 2 * 1.40, 1.40, rel) != []


def test_id_vd_model_is_undefined_below_the_lowest_fit():
    vg, i_d, ib = synthetic(vds_v=0.05)
    f = fit_curve(vg, i_d, ib, 0.05, TEMP_C, "synthetic")
    with pytest.raises(ValueError, match="outside the fitted"):
        playback.interpolated([f, f], [0.01])


# ---------------------------------------------------------------- the device set and bad input

def test_device_set_is_read_from_the_netlists():
    """The default cells hold five distinct devices; sizes as the netlists state them, the _xt
    NMOS with W and L doubled (dissertation section 3.2)."""
    cells = [read_cell(p) for p in sorted(CELLS.glob("*.spice"))]
    models = frozenset(d.model for c in cells for d in c.devices)
    kinds, errors = sw.device_set(cells, models)
    assert errors == []
    assert [(k.name, k.w_um, k.l_um) for k in kinds] == [
        ("nfet_01v8_w0.42_l0.15", 0.42, 0.15), ("nfet_01v8_w0.65_l0.15", 0.65, 0.15),
        ("nfet_01v8_w1.3_l0.3", 1.3, 0.30), ("pfet_01v8_hvt_w0.42_l0.15", 0.42, 0.15),
        ("pfet_01v8_hvt_w1_l0.15", 1.0, 0.15)]
    xt = sw.find_device(kinds, "gbw_inv_1_xt", "XMN")
    parent = sw.find_device(kinds, "gbw_inv_1", "XMN")
    assert (xt.w_um, xt.l_um) == (2 * parent.w_um, 2 * parent.l_um)
    assert "gbw_nand2_1.XMNB" in parent.used_by and parent.sign == 1 and kinds[-1].sign == -1


def test_sweep_plan():
    """Id-Vg at every Vds from 0.2 V beyond off to the supply in 5 mV; the playback halfway."""
    k = sw.DeviceKind("sky130_fd_pr__nfet_01v8", 0.65, 0.15, ("c.XMN",))
    plan = sw.plan([k], {k: [27.0, 150.0]}, 1.8)
    vg = [s for s in plan if s.kind == "id_vg"]
    assert sorted({s.bias_v for s in vg}) == [0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.4, 1.8]
    assert {(s.start_v, s.stop_v, s.step_v) for s in vg} == {(-0.2, 1.8, 5e-3)}
    assert {s.temp_c for s in plan} == {27.0, 150.0}
    pb = sw.plan([k], {k: [27.0]}, 1.8, offset_v=playback.OFFSET_V, idvd={(k, 27.0): 0.5825})
    assert {(s.start_v, s.stop_v) for s in pb if s.kind == "id_vg"} == {(-0.1975, 1.7975)}
    assert [(s.bias_v, s.start_v) for s in pb if s.kind == "id_vd"] == [(0.5825, 0.0025)]


def test_unknown_model_names_cell_and_device_and_keeps_the_rest(tmp_path):
    """A device model the kit lacks is one error naming the cell and the device; the other
    cells' devices are still swept and fitted (nothing already computed is lost)."""
    kit = find_kit()
    bad, good = read_cell(CASES / "inv_nosuch_model.spice"), read_cell(CELLS / "gbw_inv_1.spice")
    res = run_devices([bad, good], {"temps_c": [27.0]}, kit, "tt", 1.8, tmp_path, {}, _parallel)
    assert [e for e in res.errors if "nosuch" in e] == [
        "cell inv_nosuch_model device XMN: model sky130_fd_pr__nfet_01v8_nosuch is not in the kit's model "
        "library (no .subckt sky130_fd_pr__nfet_01v8_nosuch in its corner section)"]
    assert res.errors == [e for e in res.errors if "nosuch" in e]
    assert sorted({k.name for k, _, _ in res.fits}) == ["nfet_01v8_w0.65_l0.15", "pfet_01v8_hvt_w1_l0.15"]
    assert len(res.played) == len(res.fits) == 2 * len(sw.vds_list(1.8))


def test_a_short_results_file_names_the_sweep(tmp_path):
    k = sw.DeviceKind("sky130_fd_pr__nfet_01v8", 0.65, 0.15, ("c.XMN",))
    plan = sw.plan([k], {k: [27.0]}, 1.8)
    p = tmp_path / "sweeps.txt"
    p.write_text(" v-sweep i(vd_0) i(vb_0)\n 0 1e-12 1e-14\n")
    with pytest.raises(sw.DeviceError, match="1 sweep tables, expected"):
        sw.read_sweeps(p, [k], plan, "deck X")
    p.write_text("".join(" v-sweep i(vd_0) i(vb_0)\n 0 1e-12 1e-14\n" for _ in plan))
    with pytest.raises(sw.DeviceError, match=r"deck X: .*sweep id_vg at 27 C, bias 0.05 V: table of shape \(1, 3\)"):
        sw.read_sweeps(p, [k], plan, "deck X")


@pytest.mark.parametrize("devices, key", [
    ({"temps_c": []}, "devices.temps_c"),
    ({"temps_c": [27, 27]}, "devices.temps_c"),
    ({"temps_c": [-300]}, "devices.temps_c"),
    ({"temp_c": [27]}, "devices.temp_c"),
    ({"temps_c": [27], "temperatures": [{"cell": "gbw_inv_9", "device": "XMN", "temps_c": [27]}]},
     "devices.temperatures[0].cell"),
    ({"temps_c": [27], "temperatures": [{"cell": "gbw_inv_1", "device": "XMM", "temps_c": [27]}]},
     "devices.temperatures[0].device"),
    ({"temps_c": [27], "temperatures": [{"cell": "gbw_inv_1", "device": "XMN"}]},
     "devices.temperatures[0].temps_c"),
])
def test_bad_devices_config(devices, key):
    raw = {"corner": "tt", "library_prefix": "gbw", "reference_corner": "tt",
           "ranged_like": "sky130_fd_sc_hd__inv_1", "cells": [{"netlist": str(CELLS / "gbw_inv_1.spice"),
                                                               "kit_cell": "sky130_fd_sc_hd__inv_1"}],
           "libraries": [{"vdd_v": 1.8, "temp_c": 25, "index": "kit"}], "devices": devices}
    with pytest.raises(cfg.ConfigError) as e:
        cfg.validate(raw, CASES)
    assert str(e.value).startswith(f"{key}: ")
    if key.endswith(".device"):
        assert str(e.value).endswith("'XMM' is not a device of gbw_inv_1 (did you mean XMP?); valid: XMN, XMP")


# ---------------------------------------------------------------- baseline class device_fit

def _tsv(tmp_path: Path, name: str, n: float = 1.44, is_a: float = 1e-6, vt0: float = 0.68) -> Path:
    row = {c: "0" for c in report.COLUMNS}
    row.update(device="nfet_01v8_w0.65_l0.15", model="sky130_fd_pr__nfet_01v8", corner="tt", temp_c=27.0,
               vds_v=0.05, IS_a=is_a, VT0_v=vt0, n=n, model_temp="in range", used_by="c.XMN")
    return report.write_tsv([row], report.COLUMNS, tmp_path / name, "test")


@pytest.mark.parametrize("k", [1.2, 0.8])
@SIGNS
@pytest.mark.parametrize("table", ["IS", "VT0", "n"])
def test_device_fit_tolerance(tmp_path, table, sign, k):
    """compare flags a fitted IS, VT0 or n moved beyond [baseline.device_fit]'s relative figure,
    up or down, and not one just inside it."""
    tol = baseline.load_tolerances()
    rel = tol["device_fit"].rel
    base = {"n": 1.44, "is_a": 1e-6, "vt0": 0.68}
    arg = {"IS": "is_a", "VT0": "vt0", "n": "n"}[table]
    moved = {**base, arg: base[arg] * (1 + sign * k * rel)}
    ref = baseline.load_rows(_tsv(tmp_path, "ref.tsv", **base))
    new = baseline.load_rows(_tsv(tmp_path, "new.tsv", **moved))
    assert [r.table for r in ref] == ["IS", "VT0", "n"] and {r.klass for r in ref} == {"device_fit"}
    assert [r.unit for r in ref] == ["A", "V", "1"]
    flags = baseline.compare(ref, new, tol)
    assert [(f.library, f.cell, f.arc, f.table) for f in flags] == (
        [("devices__tt", "nfet_01v8_w0.65_l0.15", "27 C Vds 0.05 V", table)] if k > 1 else [])
    if flags:
        assert f"Vds 0.05 V {table}: 1/1 points moved" in "\n".join(baseline.arc_summary(flags))
