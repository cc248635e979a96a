"""The Vmin stage's SNM against an independent deck and method (guardbandwatch.vmin.independent).

The stage's butterfly SNM of the gbw_inv_1 pair (its gate-pair bench, method (b)) against the
noise-source SNM of decks/snm_flip.sp.j2 ("Ultra-low Voltage Digital Circuits and Extreme
Temperature Electronics Design", section 2.1.2, Figure 2), at tt, 27 C, gmin = abstol = 1e-18, at
0.30 V and at Vmin + 50 mV (Vmin from a stage run: 0.105625 V, so 0.155625 V). Measured:

    supply      stage lobes (b)       noise source (both lobes)   sweep step
    0.30 V      92.9280 / 92.9280 mV  92.9250 mV                  15.0 uV
    0.1556 V    22.0205 / 22.0205 mV  22.0132 mV                   7.8 uV

Each stage lobe lies within one sweep step above the noise-source value (the last n held: a lower
bound, the flip lies within the next step), so the two methods agree to the sweep's resolution.
The gate is [gates.snm] ab_v of tolerances.toml, 1 mV (67 steps at 0.30 V, 129 at 0.1556 V): an
SNM off by a factor of 2 (11 mV at Vmin + 50 mV) misses it tenfold. The inverter pair is
symmetric (equal lobes), so a swap of lobes or the larger taken for the smaller cannot show on it:
the check's unit tests below show it takes the smaller lobe in either order and fails the larger.

Planted case: the stage with ngspice's default gmin (1e-12 S) reads 72.660 mV at 0.30 V and
-0.029 mV at 0.1556 V (not bistable): the check must report both supplies. The noise-source deck
at that gmin reads the same floor (72.645 mV, not bistable at 0.1556 V): the check catches the
simulator's floor because the independent deck runs at the converged gmin, not by its method.

Run times (one core per ngspice, two at a time; in brackets on a loaded machine): the stage's
Vmin run 18 s (84 s), a direct stage run at the two supplies 8 s (26 s), the noise-source deck at
both supplies (4 sweeps of 10001 points) 9 s (26 s), the module 35 s.
The analytic SNM estimate of "Subthreshold MOS for Ultra-Low Power", section 1.4.3 is reported by
the devices stage and is not asserted here.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch.cells import read_cell
from guardbandwatch.kit import find_kit
from guardbandwatch.tolerances import gates
from guardbandwatch.vmin import stage
from guardbandwatch.vmin.independent import FLIP_STEPS, FlipError, flip_snm, snm_agreement_failures

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "guardbandwatch" / "cells"
INV = CELLS / "gbw_inv_1.spice"

CORNER, TEMP_C = "tt", 27.0
OPTIONS = {"gmin": 1e-18, "abstol": 1e-18}         # where the deep-subthreshold SNM has converged
DEFAULT_GMIN = {"gmin": 1e-12, "abstol": 1e-12}    # ngspice's default gmin: the planted case
TOP_V = 0.30
ABOVE_VMIN_V = 0.050
BELOW_VMIN_BY_V = 0.010   # 10 mV below Vmin no pair is bistable: the noise-source deck must refuse a number
# The agreement gate, [gates.snm] ab_v (1 mV): measured agreement within one sweep step (3.0 uV at
# 0.30 V, 7.4 uV at Vmin + 50 mV), far below a factor of 2 of the smallest SNM compared (22 mV).
SNM_AB_V = gates()["snm"]["ab_v"]
RUNS = 2                   # ngspice processes at once


@pytest.fixture(scope="module")
def kit(job):
    return job.kit


@pytest.fixture(scope="module")
def inv(job):
    """gbw_inv_1 as the job simulates it (its layout's device parameters)."""
    return next(c for c in job.view_cells["netlist"] if c.name == "gbw_inv_1")


@pytest.fixture(scope="module")
def vmin_v(job):
    """The job's Vmin of the pair at tt, 27 C."""
    return job.vmin[(CORNER, TEMP_C)]["gbw_inv_1"].vmin_v


@pytest.fixture(scope="module")
def supplies(vmin_v):
    return (TOP_V, round(vmin_v + ABOVE_VMIN_V, 4))


@pytest.fixture(scope="module")
def runs(kit, inv, supplies, tmp_path_factory):
    """The stage at both supplies (the converged and the default gmin), the noise-source deck at
    both, and the noise-source deck below Vmin (its exception), RUNS ngspice at a time."""
    base = tmp_path_factory.mktemp("snm")

    def direct(options, name):
        return stage.run_cell(inv, kit, CORNER, TEMP_C, base / name, options, scan_v=supplies, max_bisect=0)

    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        jobs = {"stage": pool.submit(direct, OPTIONS, "stage"),
                "stage_default_gmin": pool.submit(direct, DEFAULT_GMIN, "stage_default_gmin"),
                "flip": pool.submit(flip_snm, inv, kit, CORNER, TEMP_C, list(supplies), base / "flip", OPTIONS),
                "flip_below": pool.submit(flip_snm, inv, kit, CORNER, TEMP_C, [below_v(supplies)],
                                          base / "flip_below", OPTIONS)}
        out = {k: f.result() for k, f in jobs.items() if k != "flip_below"}
        out["flip_below"] = jobs["flip_below"].exception()
    return out


def stage_rows(res, supplies) -> dict:
    """Supply -> (low lobe, high lobe, SNM) of the stage's bench (b), at the supplies scanned."""
    rows = res.pins["A"].rows
    rows = rows[rows["kind"] == "scan"]
    out = {}
    for v in supplies:
        r = rows[np.isclose(rows["vdd_v"], v, rtol=0, atol=1e-9)]
        assert len(r) == 1, f"stage: {len(r)} rows at {v:g} V"
        out[v] = (float(r["low_b_v"].iloc[0]), float(r["high_b_v"].iloc[0]), float(r["snm_b_v"].iloc[0]))
    return out


def stage_snm(res, supplies) -> dict:
    return {v: t[2] for v, t in stage_rows(res, supplies).items()}


# ---------------------------------------------------------------- against ngspice

def test_stage_snm_agrees_with_the_noise_source_snm(runs, supplies):
    st, fl = stage_rows(runs["stage"], supplies), runs["flip"]
    for v in supplies:
        print(f"{v:.6g} V: stage lobes {st[v][0] * 1e3:.4f} / {st[v][1] * 1e3:.4f} mV, noise source "
              f"{fl[v][0] * 1e3:.4f} / {fl[v][1] * 1e3:.4f} mV (step {v / FLIP_STEPS * 1e6:.2f} uV)")
    assert snm_agreement_failures(stage_snm(runs["stage"], supplies), fl, SNM_AB_V) == []


def test_lobes_agree_to_the_sweep_step(runs, supplies):
    """Lobe by lobe, both ways round: the stage's low-u lobe (x low, y high) is the noise source's
    x_low lobe; the inverter pair is symmetric, so the lobes of each method are equal too and a
    swapped pairing agrees as well. Two sweep steps: the flip lies within one step above the
    value reported, the stage's bench samples u at vdd/1000."""
    st, fl = stage_rows(runs["stage"], supplies), runs["flip"]
    for v in supplies:
        step = v / FLIP_STEPS
        for s in st[v][:2]:
            for f in fl[v]:
                assert abs(s - f) <= 2 * step, f"{v:g} V: stage lobe {s * 1e3:.4f} vs {f * 1e3:.4f} mV"


def test_default_gmin_fails_the_check(runs, supplies):
    """The planted case: ngspice's default gmin under the stage, the same comparison."""
    st = stage_snm(runs["stage_default_gmin"], supplies)
    print({f"{v:.6g} V": f"{s * 1e3:.4f} mV" for v, s in st.items()})
    fails = snm_agreement_failures(st, runs["flip"], SNM_AB_V)
    assert len(fails) == len(supplies), fails
    for v in supplies:
        assert any(m.startswith(f"{v:g} V: stage SNM") for m in fails), (v, fails)


def below_v(supplies) -> float:
    return round(supplies[1] - ABOVE_VMIN_V - BELOW_VMIN_BY_V, 4)


def test_no_bistable_pair_is_an_error_not_a_number(runs, supplies):
    e = runs["flip_below"]
    assert isinstance(e, FlipError), e
    for part in ("gbw_inv_1", f"{below_v(supplies):g} V", "corner tt", "27 C", "lobe x_low", "not held at n = 0"):
        assert part in str(e), str(e)


# ---------------------------------------------------------------- the check, on hand-made numbers

FLIP = {0.30: (0.090, 0.092), 0.15: (0.020, 0.020)}     # lobes in V; the pair's SNM is the smaller


def test_check_passes_just_inside():
    tol = SNM_AB_V
    assert snm_agreement_failures({0.30: 0.090 + 0.999 * tol, 0.15: 0.020 - 0.999 * tol}, FLIP, tol) == []


@pytest.mark.parametrize("sign,word", [(1, "too high"), (-1, "too low")])
def test_check_fails_just_past(sign, word):
    tol = SNM_AB_V
    fails = snm_agreement_failures({0.30: 0.090 + sign * 1.001 * tol, 0.15: 0.020}, FLIP, tol)
    assert len(fails) == 1, word
    assert fails[0].startswith("0.3 V: stage SNM") and f"{(0.090 + sign * 1.001 * tol) * 1e3:.4f} mV" in fails[0]
    assert "90.0000 mV" in fails[0] and f"beyond {tol * 1e3:g} mV" in fails[0]


def test_check_takes_the_smaller_lobe_in_either_order():
    swapped = {v: t[::-1] for v, t in FLIP.items()}
    good = {0.30: 0.090, 0.15: 0.020}
    assert snm_agreement_failures(good, swapped, SNM_AB_V) == []
    # a stage that reported its larger lobe (max for min) where the lobes differ by 2 mV
    fails = snm_agreement_failures({0.30: 0.092, 0.15: 0.020}, swapped, SNM_AB_V)
    assert len(fails) == 1 and fails[0].startswith("0.3 V")


def test_check_catches_a_factor_of_two_and_a_missing_supply():
    assert len(snm_agreement_failures({0.30: 0.180, 0.15: 0.010}, FLIP, SNM_AB_V)) == 2
    fails = snm_agreement_failures({0.30: 0.090}, FLIP, SNM_AB_V)
    assert len(fails) == 1 and fails[0].startswith("0.15 V: SNM on one side only")


# ---------------------------------------------------------------- what the deck refuses

@pytest.mark.parametrize("name,why", [("gbw_nand2_1", "one input and one output"),
                                      ("gbw_stbuf_1", "is positive_unate")])
def test_refuses_other_cells(kit, tmp_path, name, why):
    with pytest.raises(FlipError, match=why):
        flip_snm(read_cell(CELLS / f"{name}.spice"), kit, CORNER, TEMP_C, [TOP_V], tmp_path / "x", OPTIONS)
    assert not (tmp_path / "x").exists()


def test_refuses_options_without_gmin(kit, inv, tmp_path):
    with pytest.raises(FlipError, match="explicit gmin"):
        flip_snm(inv, kit, CORNER, TEMP_C, [TOP_V], tmp_path / "x", {"abstol": 1e-18})
