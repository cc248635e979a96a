"""The transient decks against hand calculations.

- Header-driven thresholds and derate: tests/cases/header_asym.lib (derate 0.5, slew
  thresholds 30/70 %, input thresholds 45/55 %, output thresholds 65/40 %). The rendered
  decks' threshold voltages and ramp times are compared with hand-computed values, and one
  ngspice point of tests/cases/inv_ideal.spice (V(Y) = V(VPWR) - V(A) exactly) with the
  crossing times of a linear ramp.
- Side inputs: tests/cases/nand2_1.spice, each arc's side input tied high, both arcs measured.
- Input charge: the decks' charge integrator against a separate rise-only charge deck
  (guardbandwatch.independent) where `meas INTEG` was measured wrong.
- The chain deck is rendered from plain data (params.json holds no callable).

Times are compared in ps and charges in fF, relative figures as abs=0 (never an SI approx).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import independent, runs
from guardbandwatch.cells import read_cell
from guardbandwatch.kit import find_kit, read_header
from guardbandwatch.measure import (Chain, Condition, arcs_of, chain_params, nldm_params, points_of,
                                    ramp_point, run_chains, run_nldm)
from guardbandwatch.runs import render

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INV = REPO / "guardbandwatch" / "cells" / "gbw_inv_1.spice"

VDD_V = 1.8
SLEW_S = 100e-12
LOAD_F = 5e-15

# header_asym.lib, by hand: fractions of vdd.
IN_RISE, IN_FALL, OUT_RISE, OUT_FALL, LOWER, UPPER, DERATE = 0.45, 0.55, 0.65, 0.40, 0.30, 0.70, 0.5
# 0-100 % ramp = Liberty slew x derate / (upper - lower) = 100 ps x 0.5 / 0.4 = 125 ps.
RAMP_PS = 125.0


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def hdr_asym():
    return read_header(CASES / "header_asym.lib")


@pytest.fixture(scope="module")
def hdr_kit(kit):
    return read_header(kit.header_liberty)


def _point(hdr, vdd_v=VDD_V, slew_s=SLEW_S, load_f=LOAD_F) -> list[dict]:
    return points_of([Condition("tt", vdd_v, 25.0, np.array([slew_s]), np.array([load_f]))], hdr)


def _deck(template: str, params: dict) -> str:
    return render(template, {**params, "results_file": "out.txt"})


def _threshold_volts(deck: str, vdd_v: float) -> dict:
    """`let v_in_rise = vdd*0.45` -> {'v_in_rise': 0.81} (V at vdd_v)."""
    found = re.findall(r"^\s*let (v_(?:in|out|lo|hi)_(?:rise|fall)) = vdd\*([0-9.eE+-]+)\s*$", deck, re.M)
    assert len(found) == 8, found
    return {k: float(f) * vdd_v for k, f in found}


def _composed(deck: str, name: str) -> np.ndarray:
    m = re.search(rf"^compose {name} values (.*)$", deck, re.M)
    return np.array([float(x) for x in m.group(1).split()])[:-1]     # drop the padding row


HAND_VOLTS = {"v_in_rise": IN_RISE * VDD_V, "v_in_fall": IN_FALL * VDD_V,
              "v_out_rise": OUT_RISE * VDD_V, "v_out_fall": OUT_FALL * VDD_V,
              "v_lo_rise": LOWER * VDD_V, "v_lo_fall": LOWER * VDD_V,
              "v_hi_rise": UPPER * VDD_V, "v_hi_fall": UPPER * VDD_V}


# ---------------------------------------------------------------- header-driven thresholds and derate

def test_header_case_is_asymmetric(hdr_asym, hdr_kit):
    """The case file itself: read as written, the kit's units, no two thresholds alike."""
    a = hdr_asym.attrs
    assert (a["input_threshold_pct_rise"], a["input_threshold_pct_fall"]) == (45.0, 55.0)
    assert (a["output_threshold_pct_rise"], a["output_threshold_pct_fall"]) == (65.0, 40.0)
    assert a["slew_derate_from_library"] == 0.5
    for e in ("rise", "fall"):
        assert (a[f"slew_lower_threshold_pct_{e}"], a[f"slew_upper_threshold_pct_{e}"]) == (30.0, 70.0)
    for k in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert str(a[k]) == str(hdr_kit.attrs[k]), k
    assert hdr_asym.capacitive_load_unit == hdr_kit.capacitive_load_unit


@pytest.mark.parametrize("template", ["nldm", "chain"])
def test_rendered_thresholds_and_ramps(kit, hdr_asym, template):
    """Threshold voltages (mV) and 0-100 % ramp times (ps) of the rendered deck, by hand."""
    cell = read_cell(INV)
    if template == "nldm":
        params = nldm_params(cell, _point(hdr_asym), kit, hdr_asym, "tt")
    else:
        params = chain_params(cell, [Chain("fo1", 2, 1)], [ramp_point(hdr_asym, 0, VDD_V, 25.0, SLEW_S)],
                              kit, hdr_asym, "tt")
    deck = _deck(f"{template}.sp.j2", params)
    volts = _threshold_volts(deck, VDD_V)
    for k, v in HAND_VOLTS.items():
        assert volts[k] * 1e3 == pytest.approx(v * 1e3, rel=1e-9, abs=0), k
    for col in ("trise_full_s", "tfall_full_s"):
        ramp_ps = _composed(deck, col) * 1e12
        assert ramp_ps.tolist() == pytest.approx([RAMP_PS] * len(ramp_ps), rel=1e-8, abs=0), col
    # the transition is the threshold-to-threshold time / derate (x 2 here), never x derate
    assert deck.count(")/0.5\n") == (2 if template == "nldm" else 4)


def test_ideal_inverter_point_by_hand(kit, hdr_asym, tmp_path):
    """One ngspice point of V(Y) = vdd - V(A) with the asymmetric header.

    Ramp T = 125 ps. Input rise crosses 45 % at 0.45 T; Y falls through 40 % when A = 60 %, at
    0.60 T: cell_fall = 0.15 T = 18.75 ps. Input fall crosses 55 % at 0.45 T; Y rises through
    65 % when A = 35 %, at 0.65 T: cell_rise = 0.20 T = 25 ps. Y moves 30 -> 70 % while A moves
    70 -> 30 %: 0.4 T = 50 ps, / derate 0.5 = 100 ps, the input's Liberty slew exactly.
    """
    cell = read_cell(CASES / "inv_ideal.spice")
    m = run_nldm(cell, _point(hdr_asym), kit, hdr_asym, tmp_path / "run", "tt").iloc[0]
    t = RAMP_PS
    # meas prints 7 significant digits of each crossing time: 1e-5 of a 25 ps delay is 0.25 fs
    assert m["cell_fall"] * 1e12 == pytest.approx(0.15 * t, rel=1e-5, abs=0)
    assert m["cell_rise"] * 1e12 == pytest.approx(0.20 * t, rel=1e-5, abs=0)
    assert m["fall_transition"] * 1e12 == pytest.approx(SLEW_S * 1e12, rel=1e-5, abs=0)
    assert m["rise_transition"] * 1e12 == pytest.approx(SLEW_S * 1e12, rel=1e-5, abs=0)
    assert m["settle_tries"] == 2      # one coarse search run, then the full-resolution run measured


def test_independent_arc_point_ideal_inverter_by_hand(kit, hdr_asym, tmp_path):
    """The independent deck's own Liberty definitions, against the same hand values."""
    cell = read_cell(CASES / "inv_ideal.spice")
    r = independent.arc_point(cell, "A", "Y", kit, hdr_asym, "tt", VDD_V, 25.0, SLEW_S, LOAD_F, tmp_path)
    t = RAMP_PS
    assert r["cell_fall"] * 1e12 == pytest.approx(0.15 * t, rel=1e-5, abs=0)
    assert r["cell_rise"] * 1e12 == pytest.approx(0.20 * t, rel=1e-5, abs=0)
    assert r["fall_transition"] * 1e12 == pytest.approx(SLEW_S * 1e12, rel=1e-5, abs=0)
    assert r["rise_transition"] * 1e12 == pytest.approx(SLEW_S * 1e12, rel=1e-5, abs=0)


# ---------------------------------------------------------------- side inputs

def _instances(deck: str, cell) -> list[dict]:
    """port -> net of every instance line of the cell in a rendered deck."""
    out = []
    for ln in deck.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and tok[-1] == cell.name:
            out.append(dict(zip(cell.ports, tok[1:-1]), name=tok[0]))
    return out


def _arc_sections(deck: str) -> dict[int, str]:
    """The control code of each arc state of a rendered nldm deck ('* ---- arc a:' to the next)."""
    parts = re.split(r"^\* ---- arc (\d+):", deck, flags=re.M)
    return {int(a): body for a, body in zip(parts[1::2], parts[2::2])}


def test_nand2_side_inputs_tied_high(kit, hdr_kit):
    """ONE instance of the cell, each input on its own source (in_<pin>), the output on out_<pin>;
    per arc state the related_pin's source ramps and the side input's source holds vdd (the
    level that sensitises a NAND2), set by `alter` before the runs of that state; the related pin
    is held low and high for the output's static levels (DC), and parked at 0 V after the runs."""
    cell = read_cell(CASES / "nand2_1.spice")
    assert [(a.name, a.side_inputs) for a in arcs_of(cell)] == [("A->Y", (("B", 1),)), ("B->Y", (("A", 1),))]
    deck = _deck("nldm.sp.j2", nldm_params(cell, _point(hdr_kit), kit, hdr_kit, "tt"))
    (inst,) = _instances(deck, cell)
    assert inst["name"] == "Xdut"
    assert (inst["A"], inst["B"], inst["Y"]) == ("in_A", "in_B", "out_Y")
    assert (inst["VPWR"], inst["VPB"], inst["VGND"], inst["VNB"]) == ("vpwr", "vpwr", "vgnd", "vgnd")
    for pin in ("A", "B"):
        assert re.search(rf"^Vin_{pin} in_{pin} vgnd PULSE\(", deck, re.M), pin
    sections = _arc_sections(deck)
    assert sorted(sections) == [0, 1]
    for a, (rel, side) in enumerate([("A", "B"), ("B", "A")]):
        body = sections[a]
        held = re.findall(r"^\s*alter @vin_(\w+)\[pulse\] = \[ (\S+ \S+) 1e9 1 1 1 1e10 \]", body, re.M)
        # side held high; rel held low, then high, for the output's static levels; rel parked
        assert held == [(side, "$vdd $vdd"), (rel, "0 0"), (rel, "$vdd $vdd"), (rel, "0 0")], (a, held)
        ramps = re.findall(r"^\s*alter @vin_(\w+)\[pulse\] = \[ 0 \$vdd \$td ", body, re.M)
        assert ramps == [rel], (a, ramps)
        assert body.index(f"alter @vin_{side}[pulse]") < body.index(f"alter @vin_{rel}[pulse] = [ 0 $vdd")
        trig = re.findall(r"TRIG v\((\w+)\) VAL=\S+ (?:RISE|FALL)=1 TARG v\((\w+)\)", body)
        assert trig and set(trig) == {(f"in_{rel}", "out_Y")}, (a, trig)


def test_nand2_one_point_both_arcs(kit, hdr_kit, tmp_path):
    """Both arcs measure at one point (a side input low would leave Y stuck high: unsettled)."""
    cell = read_cell(CASES / "nand2_1.spice")
    m = run_nldm(cell, _point(hdr_kit), kit, hdr_kit, tmp_path / "run", "tt")
    assert sorted(m["arc"]) == ["A->Y", "B->Y"]
    for _, r in m.iterrows():
        for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            # 1 ps .. 1 ns: a 2-input gate at 100 ps slew and 5 fF at 1.80 V
            assert 1.0 < r[q] * 1e12 < 1000.0, (r["arc"], q, r[q])
        assert r["settle_tries"] == 2      # settled at once: one coarse search run, one full-resolution run


# ---------------------------------------------------------------- input charge: the integrator

def test_nldm_input_charge_is_the_rise_only_charge(kit, hdr_kit, tmp_path):
    """At 1.80 V, slew 10 ps, load 181 fF (the kit's corner) `meas INTEG i(vin)` read the rise
    charge 0.59 % high (few, order-1 steps on the sharp edge); the integrator is within
    0.01 % of a separate rise-only deck at all 49 kit points of the 1.80 V grid. Figure: 0.1 %."""
    cell = read_cell(INV)
    slew_s, load_f = 10e-12, 181.284e-15
    m = run_nldm(cell, _point(hdr_kit, slew_s=slew_s, load_f=load_f), kit, hdr_kit, tmp_path / "nldm", "tt")
    ours_ff = abs(m["qin_rise"].iloc[0]) / VDD_V * 1e15
    ind = independent.pin_capacitance(cell, "A", kit, hdr_kit, "tt", VDD_V, 25.0, slew_s, load_f,
                                      tmp_path / "ind")
    assert ours_ff == pytest.approx(ind["rise_capacitance_f"] * 1e15, rel=1e-3, abs=0)


def test_chain_input_charge_at_low_supply(kit, hdr_kit, tmp_path):
    """The 0.40 V ranging chain (1.67 ns edge, max step tstop/4000, hold grown to ~0.9 ms):
    `meas INTEG` gave 0.932 fF, 1.2946 fF with its window corrected, against 1.3913 fF by the
    integrator and by a separate rise/fall-only deck (1.3915 fF). Figure: 0.1 %."""
    cell = read_cell(INV)
    m = run_chains(cell, [Chain("fo1", 3, 1)], [ramp_point(hdr_kit, 0, 0.4, 25.0, 1e-9)], kit, hdr_kit,
                   tmp_path / "chain", "tt")
    ind = independent.pin_capacitance(cell, "A", kit, hdr_kit, "tt", 0.4, 25.0, 1e-9, 1.4e-15,
                                      tmp_path / "ind")
    for edge in ("rise", "fall"):
        q = m[m["in_edge"] == edge]["qin_c"].abs().to_numpy()
        assert np.all(q == q[0])        # one charge per chain and edge
        assert q[0] / 0.4 * 1e15 == pytest.approx(ind[f"{edge}_capacitance_f"] * 1e15, rel=1e-3, abs=0), edge


@pytest.mark.parametrize("vdd_v, fanout", [(1.8, 4), (0.4, 16)])
def test_chain_fanout_load_against_real_copies(kit, hdr_kit, tmp_path, vdd_v, fanout):
    """The chain deck's fanout load (one copy behind a 0 V sense source plus a CCCS drawing
    (fanout - 1) x its current, or fanout - 2 beside the next stage) against a separate deck with
    every copy instantiated (independent.fanout_transitions): gbw_nand2_1 on A->Y (B high), 4
    stages, 1 ns input slew. Measured: within 0.36 % at 1.80 V fanout 4, 0.02 % at 0.40 V fanout
    16 (the ranging case). Figure: 1 %; one copy too many (the CCCS gain off by one) moves the
    transitions by ~1/fanout (+6 % at fanout 16), a CCCS that injects instead of draws far more."""
    cell = read_cell(REPO / "guardbandwatch" / "cells" / "gbw_nand2_1.spice")
    m = run_chains(cell, [Chain(f"fo{fanout}", 4, fanout)], [ramp_point(hdr_kit, 0, vdd_v, 25.0, 1e-9)], kit,
                   hdr_kit, tmp_path / "chain", "tt")
    ind = independent.fanout_transitions(cell, kit, hdr_kit, "tt", vdd_v, 25.0, fanout, tmp_path / "ind",
                                         stages=4, input_slew_s=1e-9)
    assert len(m) == len(ind) == 8
    for s in range(1, 5):
        for e in ("rise", "fall"):
            (ours,) = m[(m["stage"] == s) & (m["in_edge"] == e)]["transition_s"]
            (ref,) = ind[(ind["stage"] == s) & (ind["in_edge"] == e)]["transition_s"]
            assert ours * 1e12 == pytest.approx(ref * 1e12, rel=0.01, abs=0), (s, e)


# ---------------------------------------------------------------- the chain deck from plain data

def test_chain_params_are_plain_data(kit, hdr_kit):
    """Each stage drives the next and its fanout load: ONE copy of the cell whose input sits behind
    a 0 V sense source Vld from the stage output, and a CCCS Fld drawing (copies - 1) x that
    copy's input current from the stage output (copies = fanout - 1 beside the next stage,
    fanout after the last stage; no load at all for fanout 1 before the last stage)."""
    cell = read_cell(INV)
    chains = [Chain("fo1", 3, 1), Chain("fo4", 2, 4)]
    params = chain_params(cell, chains, [ramp_point(hdr_kit, 0, 0.4, 25.0, 1e-9)], kit, hdr_kit, "tt")
    text = json.dumps(runs._jsonable(params))       # refuses a callable
    assert "function" not in text and " at 0x" not in text
    deck = _deck("chain.sp.j2", params)
    inst = {i["name"]: i for i in _instances(deck, cell)}
    copies_seen = []
    for c, ch in enumerate(chains):
        for s in range(1, ch.stages + 1):
            stage = inst[f"Xs{c}_{s}"]
            assert (stage["A"], stage["Y"]) == (f"n{c}_{s - 1}", f"n{c}_{s}")
            copies = ch.fanout if s == ch.stages else ch.fanout - 1
            copies_seen.append(copies)
            assert params["stage_nets"][c][s - 1]["copies"] == copies
            loads = [i for n, i in inst.items() if n.startswith(f"Xd{c}_{s}")]
            sense = re.findall(rf"^Vld{c}_{s} (\S+) (\S+) 0$", deck, re.M)
            cccs = re.findall(rf"^Fld{c}_{s} (\S+) (\S+) (\S+) (\S+)$", deck, re.M)
            if copies == 0:
                assert loads == [] and sense == [] and cccs == [], (c, s)
                continue
            (ld,) = loads                                          # one copy stands for all
            assert ld["name"] == f"Xd{c}_{s}" and ld["A"] == f"ld{c}_{s}" and ld["Y"] not in (stage["Y"], stage["A"])
            assert sense == [(f"n{c}_{s}", f"ld{c}_{s}")]
            if copies == 1:
                assert cccs == [], (c, s)
            else:       # from the stage output to ground: draws (copies - 1) x i(Vld)
                assert cccs == [(f"n{c}_{s}", "0", f"Vld{c}_{s}", str(copies - 1))], (c, s, cccs)
    assert sorted(set(copies_seen)) == [0, 1, 3, 4]     # every case: none, one copy, copy + CCCS
