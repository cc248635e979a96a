"""The devices stage as the main job runs it: every distinct device of the cells at
tt, 27 C, the inv_1 NMOS also at -55 and 150 C; its outputs against the config and the gates,
and its n, S_min and eta against a deck of their own (independent.id_vg).

Gates ([gates.devices], tolerances.toml): n in [1, 1.5] and |n - n_S| / n_S <= 3 % at Vds 50 mV
for every device at 27 C; playback <= 5 % per (device, temperature, Vds) at unseen Id-Vg points
and on one unseen Id-Vd curve. At Vds = VDD n is reported and flagged, not asserted.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from conftest import job_config
from guardbandwatch import baseline, independent
from guardbandwatch.cells import read_cell
from guardbandwatch.devices import checks, ekv, report, sweeps as sw
from guardbandwatch.devices.stage import MODEL_TEMP_RANGE_C
from guardbandwatch.kit import find_kit
from guardbandwatch.tolerances import gates

G = gates()["devices"]
VDD_V = 1.8          # the kit header's nom_voltage (checked below)


def _kinds():
    cfg = job_config()
    cells = [read_cell(c["netlist"]) for c in cfg["cells"]]
    kinds, _ = sw.device_set(cells, frozenset(d.model for c in cells for d in c.devices))
    temps = {k: set(cfg["devices"]["temps_c"]) for k in kinds}
    for e in cfg["devices"]["temperatures"]:
        temps[sw.find_device(kinds, e["cell"], e["device"])] |= set(e["temps_c"])
    return cfg, cells, kinds, temps


CFG, CELLS, KINDS, TEMPS = _kinds()
DEVICES = [k.name for k in KINDS]
DEVICE_TEMPS = [(k.name, t) for k in KINDS for t in sorted(TEMPS[k])]


@pytest.fixture(scope="module")
def dev(job):
    rep = job.out_dir / "report"
    rows = [{c: _num(v) for c, v in r.items()} for r in report.read_tsv(rep / report.DEVICES_TSV)]
    idvd = [{c: _num(v) for c, v in r.items()} for r in report.read_tsv(rep / report.IDVD_TSV, report.IDVD_COLUMNS)]
    snm = [{c: _num(v) for c, v in r.items()} for r in report.read_tsv(rep / report.SNM_TSV, report.SNM_COLUMNS)]
    return dict(rows=rows, idvd=idvd, snm=snm, job=job)


def _num(v: str):
    try:
        return float(v)
    except ValueError:
        return v


def _rows(dev, device, temp=None, vds=None):
    return [r for r in dev["rows"] if r["device"] == device and (temp is None or r["temp_c"] == temp)
            and (vds is None or math.isclose(r["vds_v"], vds, abs_tol=1e-12))]


# ---------------------------------------------------------------- what is written

def test_every_device_temperature_and_vds_is_fitted(dev, job):
    """One row per (device, temperature, Vds): the config's temperatures (27 C; -55, 27, 150 C for
    the inv_1 NMOS), the Vds ladder at the kit's nominal supply; W, L and model from the netlists."""
    assert float(job.hdr.attrs["nom_voltage"]) == VDD_V
    assert {(r["device"], r["temp_c"], r["vds_v"]) for r in dev["rows"]} == {
        (k.name, t, v) for k in KINDS for t in TEMPS[k] for v in sw.vds_list(VDD_V)}
    inv_n = sw.find_device(KINDS, "gbw_inv_1", "XMN")
    assert TEMPS[inv_n] == {-55.0, 27.0, 150.0} and all(TEMPS[k] == {27.0} for k in KINDS if k != inv_n)
    sizes = {(d.model, d.w_um, d.l_um) for c in CELLS for d in c.devices}
    assert {(r["model"], r["w_um"], r["l_um"]) for r in dev["rows"]} == sizes
    for r in dev["rows"]:
        assert r["corner"] == CFG["corner"]
        users = set(r["used_by"].split())
        assert users == {f"{c.name}.{d.name}" for c in CELLS for d in c.devices
                         if (d.model, d.w_um, d.l_um) == (r["model"], r["w_um"], r["l_um"])}


def test_temperature_labels(dev):
    """Outside -40..125 C the kit's models extrapolate, and the report says so on that row."""
    assert MODEL_TEMP_RANGE_C == (-40.0, 125.0)
    for r in dev["rows"]:
        assert r["model_temp"] == ("in range" if -40 <= r["temp_c"] <= 125 else "extrapolated"), r
    assert {r["temp_c"] for r in dev["rows"] if r["model_temp"] == "extrapolated"} == {-55.0, 150.0}
    assert any("(extrapolated: outside -40..125 C)" in ln for ln in dev["job"].summary)


def test_domain_reaches_moderate_inversion_and_stops_at_if_1(dev):
    """The domain's top is where IF <= 1 by the fit's own parameters: IF_top just below 1; IR
    reported (at 50 mV it is IF's e^(-Vds/UT) share, at the supply nothing)."""
    for r in dev["rows"]:
        assert 0.8 < r["IF_top"] <= 1.0, r
        lo, hi = (float(x) for x in r["domain_vg_v"].split(".."))
        assert sw.VG_START_V < lo < hi < VDD_V and r["domain_points"] == round((hi - lo) / sw.VG_STEP_V) + 1
        if r["vds_v"] == VDD_V:
            assert r["IR_top"] < 1e-15
    assert all(0.1 < r["IR_top"] < r["IF_top"] for r in dev["rows"] if r["vds_v"] == sw.VDS_LOW_V)


def test_n_flag_is_what_n_says(dev, job):
    """n outside [1, 1.5] is flagged on its row (and in the summary), never clipped."""
    for r in dev["rows"]:
        assert r["n_in_range"] == ("yes" if G["n_min"] <= r["n"] <= G["n_max"] else "NO"), r
    flagged = [r for r in dev["rows"] if r["n_in_range"] == "NO"]
    for r in flagged:
        assert any(ln.strip().startswith(f"{r['device']} {r['temp_c']:g} C Vds {r['vds_v']:g} V: n {r['n']:.4f}")
                   and "n OUTSIDE [1, 1.5]" in ln for ln in job.summary), r


@pytest.mark.parametrize("device", DEVICES)
def test_n_in_range_at_low_vds(dev, device):
    assert checks.n_range_failures(_rows(dev, device, 27.0), G["n_min"], G["n_max"]) == []


@pytest.mark.parametrize("device", DEVICES)
def test_n_agrees_with_the_steepest_slope(dev, device):
    assert checks.n_vs_n_s_failures(_rows(dev, device, 27.0), G["n_vs_n_S_rel"]) == []
    for r in _rows(dev, device):
        assert r["n_S"] == pytest.approx(r["S_min_mV_dec"] * 1e-3 / (2.3 * ekv.ut_v(r["temp_c"])), rel=1e-5, abs=0)


@pytest.mark.parametrize("device, temp_c", DEVICE_TEMPS)
def test_playback_unseen_id_vg(dev, device, temp_c):
    rows = _rows(dev, device, temp_c)
    assert len(rows) == len(sw.vds_list(VDD_V)) and all(r["unseen_points"] >= 20 for r in rows)
    assert checks.playback_failures(rows, G["playback_rel"]) == []


@pytest.mark.parametrize("device, temp_c", DEVICE_TEMPS)
def test_playback_unseen_id_vd(dev, device, temp_c):
    rows = [r for r in dev["idvd"] if r["device"] == device and r["temp_c"] == temp_c]
    assert len(rows) == 1 and rows[0]["points"] >= 300
    # a gate voltage no sweep used: halfway between the 5 mV points
    assert round((rows[0]["vg_v"] - 0.0025) / 0.005, 6) == round((rows[0]["vg_v"] - 0.0025) / 0.005)
    assert checks.playback_failures(rows, G["playback_rel"], what=checks.idvd_where) == []


def test_eta_is_dibl(dev):
    """eta > 0 from the shift at one current; the doubled-L NMOS (_xt) has far less DIBL."""
    eta = {(r["device"], r["temp_c"]): r["eta"] for r in dev["rows"]}
    assert all(0 < e < 0.2 for e in eta.values())
    assert eta[("nfet_01v8_w1.3_l0.3", 27.0)] < 0.5 * eta[("nfet_01v8_w0.65_l0.15", 27.0)]


def test_fitted_parameters_are_in_the_baseline(dev, job):
    rows = [r for r in job.rows if r.klass == "device_fit"]
    assert len(rows) == 3 * len(dev["rows"])
    by_key = {(r.cell, r.arc, r.table): r for r in rows}
    for r in dev["rows"]:
        arc = f"{r['temp_c']:g} C Vds {r['vds_v']:g} V"
        for column, table, unit in report.FITTED:
            b = by_key[(r["device"], arc, table)]
            assert (b.library, b.unit, b.value) == ("devices__tt", unit, r[column])
    written = baseline.read_baseline(job.out_dir / "baseline.tsv")
    assert [r for r in written if r.klass == "device_fit"] == sorted(rows, key=lambda r: r.sort_key)


def test_one_png_per_device_class(job):
    for model in {k.model for k in KINDS}:
        p = job.out_dir / "report" / f"devices_{sw.short_model(model)}.png"
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and p.stat().st_size > 20_000


def test_analytic_snm(dev, job):
    """(1.74)-(1.76) for the inverters at every library supply up to 0.40 V, from the n (50 mV) and
    eta written for their NMOS and PMOS at 27 C; printed in the summary beside the bench's
    gate-pair SNM there (the Vmin stage at tt, 27 C, interpolated) and the difference (reported,
    not a gate: the estimate assumes equal n and eta, no DIBL spread)."""
    inverters = {c.name for c in CELLS if c.function(c.outputs[0]) == f"(!{c.inputs[0]})"}
    assert {r["cell"] for r in dev["snm"]} == inverters == {"gbw_inv_1", "gbw_inv_2", "gbw_inv_1_xt"}
    supplies = sorted({lb.vdd_v for lb in job.libraries if lb.vdd_v <= 0.40 + 1e-9})
    assert 0.40 in supplies
    for cell in inverters:
        assert sorted(r["vdd_v"] for r in dev["snm"] if r["cell"] == cell) == supplies
    bench = job.vmin.get(("tt", 27.0), {})
    for r in dev["snm"]:
        vdd = r["vdd_v"]
        assert r["temp_c"] == 27.0
        nn, pp = _rows(dev, r["nmos"], 27.0, 0.05)[0], _rows(dev, r["pmos"], 27.0, 0.05)[0]
        n, eta = (nn["n"] + pp["n"]) / 2, (nn["eta"] + pp["eta"]) / 2
        assert r["SNM0_v"] == pytest.approx(ekv.snm0_v(vdd, n, eta, ekv.ut_v(27.0)), rel=1e-5, abs=0)
        assert r["SNM0_crude_v"] == pytest.approx(vdd / 2 * (1 - eta), rel=1e-5, abs=0)
        assert 0 < r["SNM0_v"] < r["SNM0_crude_v"] < vdd / 2
        line = next(ln for ln in job.summary if f"SNM0 (1.74) {r['cell']} at {vdd:g} V: {1e3 * r['SNM0_v']:.1f} mV" in ln)
        if r["cell"] in bench:         # the bench's SNM beside it, and the difference
            got = bench[r["cell"]].snm_at(vdd)
            assert r["bench_SNM_v"] == pytest.approx(got, rel=1e-5, abs=0)
            assert f"bench SNM: {1e3 * got:.1f} mV ({1e3 * (got - r['SNM0_v']):+.1f} mV)" in line, line
        else:
            assert "not run" in line, line


# ---------------------------------------------------------------- against a deck of its own

INDEPENDENT = ("nfet_01v8_w0.65_l0.15", "pfet_01v8_hvt_w1_l0.15")


@pytest.fixture(scope="module")
def independent_curves(tmp_path_factory):
    """Id-Vg at 1 mV steps, Vds 50 mV and 0.4 V, of one NMOS and one PMOS, 27 C: decks/device_slope.sp.j2."""
    kit, base = find_kit(), tmp_path_factory.mktemp("slope")
    kinds = {k.name: k for k in KINDS}
    return {(name, vds): independent.id_vg(kinds[name].model, kinds[name].w_um, kinds[name].l_um, kit,
                                           CFG["corner"], 27.0, vds, base / f"{name}_{vds:g}")
            for name in INDEPENDENT for vds in (sw.VDS_LOW_V, sw.VDS_DIBL_V)}


@pytest.mark.parametrize("device", INDEPENDENT)
def test_fitted_n_against_an_independent_slope(dev, independent_curves, device):
    """The fitted n (50 mV) vs the steepest slope of a separate deck, within [gates.devices]
    independent_n_rel (measured: +0.35 % NMOS, -0.67 % PMOS); n_S of the stage's S_min likewise.
    The NMOS and PMOS differ by 6.8 %, so n taken from the other polarity fails, as does n x 2."""
    r = _rows(dev, device, 27.0, sw.VDS_LOW_V)[0]
    n_ind = independent.subthreshold_n(*independent_curves[(device, sw.VDS_LOW_V)], 27.0)
    assert checks.independent_n_failures(device, r["n"], n_ind, G["independent_n_rel"]) == []
    # n_S reads the same slope with the chapter's 2.3 (ln 10 = 2.3026: 0.11 % apart)
    assert r["n_S"] * 2.3 / np.log(10) == pytest.approx(n_ind, rel=0.01, abs=0)
    other = next(d for d in INDEPENDENT if d != device)
    n_other = independent.subthreshold_n(*independent_curves[(other, sw.VDS_LOW_V)], 27.0)
    assert checks.independent_n_failures(device, r["n"], n_other, G["independent_n_rel"]) != []
    assert checks.independent_n_failures(device, 2 * r["n"], n_ind, G["independent_n_rel"]) != []


@pytest.mark.parametrize("device", INDEPENDENT)
def test_eta_against_an_independent_deck(dev, independent_curves, device):
    """eta from the separate deck's two curves at the current the report names: within 5 %
    (measured: 0.01 %); the other device's eta (0.080 vs 0.064) is out of it."""
    r = _rows(dev, device, 27.0, sw.VDS_LOW_V)[0]
    eta = independent.dibl_eta((sw.VDS_LOW_V, *independent_curves[(device, sw.VDS_LOW_V)]),
                               (sw.VDS_DIBL_V, *independent_curves[(device, sw.VDS_DIBL_V)]), r["eta_at_a"], 27.0)
    assert r["eta"] == pytest.approx(eta, rel=0.05, abs=0)
    other = _rows(dev, next(d for d in INDEPENDENT if d != device), 27.0, sw.VDS_LOW_V)[0]["eta"]
    assert other != pytest.approx(eta, rel=0.05, abs=0)


@pytest.mark.parametrize("vds_v", (sw.VDS_LOW_V, sw.VDS_DIBL_V))
@pytest.mark.parametrize("device", INDEPENDENT)
def test_fitted_model_against_an_independent_deck(dev, independent_curves, device, vds_v):
    """IS, VT0 and n together: (1.1) with the written parameters against the separate deck's
    1 mV Id-Vg inside the written domain (IF <= 1), within the playback bound; the other
    polarity's parameters miss it by far more."""
    def worst(r, vg, i_d):
        lo, hi = (float(x) for x in r["domain_vg_v"].split(".."))
        i_f, _ = ekv.forward_reverse(vg, vds_v, r["VT0_v"], r["n"], ekv.ut_v(27.0))
        m = (vg >= lo) & (vg <= hi) & (i_f <= 1.0)
        err = ekv.drain_current_a(vg[m], vds_v, r["IS_a"], r["VT0_v"], r["n"], ekv.ut_v(27.0)) / i_d[m] - 1
        return m.sum(), float(np.abs(err).max())

    vg, i_d = independent_curves[(device, vds_v)]
    points, err = worst(_rows(dev, device, 27.0, vds_v)[0], vg, i_d)
    assert points > 100 and err <= G["playback_rel"], (points, err)
    other = _rows(dev, next(d for d in INDEPENDENT if d != device), 27.0, vds_v)[0]
    assert worst(other, vg, i_d)[1] > 10 * G["playback_rel"]
