"""The independent decks (guardbandwatch.independent) checked without the job: on the committed
sample Liberty, tests/cases and guardbandwatch/cells (a file of its own, so the two pytest workers
run it while one of them runs the job):
- path_delay (decks/path_chain.sp.j2) against the sum of arc_point delays of its stages;
- output_edges (decks/output_edges.sp.j2): the edge an output makes, by simulation;
- sense_failures on a Liberty with one timing_sense edited; path_check's swapped-edge refusal;
- playback over every arc state of a cell, one NLDM run for all of them;
- the settle and logic-level limits of the independent decks, just inside and just past.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import config as cfg, SAMPLES, checks, independent, signoff
from guardbandwatch.cells import read_cell as read_netlist
from guardbandwatch.layoutparams.stage import cell_layout
from guardbandwatch.kit import TABLE_NAMES, find_kit, read_cell, read_header
from guardbandwatch.tolerances import gates

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CELLS = REPO / "guardbandwatch" / "cells"
SAMPLE_1V80 = SAMPLES / "liberty" / "gbw__tt_025C_1v80.lib"
SAMPLE_0V40 = SAMPLES / "liberty" / "gbw__tt_025C_0v40.lib"
PS, FF = 1e-12, 1e-15
RUNS = max(1, len(os.sched_getaffinity(0)) // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


# ================================================================ without the job

@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def hdr(kit):
    return read_header(kit.header_liberty)


_LAYOUT: dict = {}


@pytest.fixture(scope="module", autouse=True)
def _layout_dir(tmp_path_factory):
    _LAYOUT["dir"] = tmp_path_factory.mktemp("inv_layout")


def _inv():
    """gbw_inv_1 as the committed samples simulate it: our netlist with its kit layout's device
    parameters (layoutparams.stage; Magic and Netgen run once per module)."""
    if "inv" not in _LAYOUT:
        _LAYOUT["inv"] = cell_layout(read_netlist(CELLS / "gbw_inv_1.spice"), "sky130_fd_sc_hd__inv_1", find_kit(),
                                     _LAYOUT["dir"]).cells["netlist"]
    return _LAYOUT["inv"]


def _set_sense(text: str, cell: str, related_pin: str, old: str, new: str) -> str:
    """Liberty text with the timing_sense of `cell`'s group on related_pin changed old -> new."""
    i = text.index(f'cell ("{cell}")')
    m = re.compile(rf'(related_pin : "{related_pin}";\s*timing_sense : ){old}').search(text, i)
    assert m, (cell, related_pin, old)
    return text[:m.start()] + m.group(1) + new + text[m.end():]


# ---------------------------------------------------------------- path_delay vs its stages

# A short mixed path, built here: gbw_inv_1 A->Y, gbw_nand2_1 (tests/cases/nand2_1.spice) B->Y with
# A tied high, gbw_inv_1 A->Y, 5 fF at the output. Its reference is the sum of independent
# arc_point delays of the three stages, each stage at the previous stage's output transition and
# loaded by the next stage's edge capacitance (pin_capacitance; the last stage by 5 fF): the NLDM
# model of the path, with the real waveforms and input capacitances replaced by linear ramps and
# constant capacitors. Measured path_delay vs that sum: 1.80 V (100 ps input) -2.29 % input rise,
# -0.48 % input fall; 0.40 V (1 us input) +5.03 % rise, +4.52 % fall. PATH_SUM_REL is 3x the worst:
# loose, as the two differ in kind; a path delay x2 (+100 %) or /2 (-50 %), or the other input
# edge's delay (measured -29 %/+37 % at 1.80 V, -38 %/+61 % at 0.40 V) falls outside it, and the
# output edge is compared exactly. (path_delay itself: max step / 100000 instead of / 20000 moves
# the six-cell path's delays by <= 1.0e-4, settling to 0.01 % moves nothing.)
PATH_SUM_REL = 0.15
SHORT_PATH = (("u1", "gbw_inv_1", "A", "Y", ()), ("u2", "gbw_nand2_1", "B", "Y", (("A", 1),)),
              ("u3", "gbw_inv_1", "A", "Y", ()))
PATH_POINTS = {1.8: (100 * PS, 5 * FF), 0.4: (1e-6, 5 * FF)}


def _short_path(vdd_v):
    slew_s, load_f = PATH_POINTS[vdd_v]
    stages = tuple(signoff.PathStage(*st) for st in SHORT_PATH)
    # files unused by path_delay (it reads stages, input_transition_s, load_f): a spec built here
    return signoff.PathSpec(stages, "gbw_in", "gbw_out", slew_s, load_f, 1.0, Path("none.v"), Path("none.sdc"))


def _stage_sum(cells, spec, vdd_v, kit, hdr, run_dir) -> dict:
    """{input edge: (sum of the stages' arc_point delays, last output edge)}, RUNS runs at a time."""
    pool = ThreadPoolExecutor(max_workers=RUNS)
    caps = {(st.cell, st.in_pin): pool.submit(
        independent.pin_capacitance, cells[st.cell], st.in_pin, kit, hdr, "tt", vdd_v, 25.0,
        spec.input_transition_s, spec.load_f, run_dir / f"cap_{st.cell}_{st.in_pin}") for st in spec.stages[1:]}
    caps = {k: f.result() for k, f in caps.items()}
    out = {}
    for in_edge in ("rise", "fall"):
        slew, edge, total = spec.input_transition_s, in_edge, 0.0
        for i, st in enumerate(spec.stages):
            cell, side = cells[st.cell], dict(st.side_inputs)
            after_rise = independent.output_after_rise(cell, st.in_pin, st.out_pin, side)
            out_edge = after_rise if edge == "rise" else {"rise": "fall", "fall": "rise"}[after_rise]
            nxt = spec.stages[i + 1] if i + 1 < len(spec.stages) else None
            load = spec.load_f if nxt is None else caps[(nxt.cell, nxt.in_pin)][f"{out_edge}_capacitance_f"]
            r = independent.arc_point(cell, st.in_pin, st.out_pin, kit, hdr, "tt", vdd_v, 25.0, slew, load,
                                      run_dir / f"arc_{in_edge}_{i}", side=side)
            total += r[f"cell_{out_edge}"]
            slew, edge = r[f"{out_edge}_transition"], out_edge
        out[in_edge] = (total, edge)
    pool.shutdown()
    return out


def _path_sum_errors(path: dict, ref: dict) -> list[str]:
    bad = []
    for e in ("rise", "fall"):
        got_ps, want_ps = path[e]["delay_s"] / PS, ref[e][0] / PS
        if path[e]["out_edge"] != ref[e][1]:
            bad.append(f"input {e}: output {path[e]['out_edge']}, stages say {ref[e][1]}")
        if abs(got_ps - want_ps) > PATH_SUM_REL * abs(want_ps):
            bad.append(f"input {e}: path {got_ps:.3f} ps, stage sum {want_ps:.3f} ps ({got_ps / want_ps - 1:+.2%})")
    return bad


@pytest.mark.parametrize("vdd_v", [1.8, 0.4], ids=["1.80V", "0.40V"])
def test_path_delay_is_the_sum_of_its_stages(kit, hdr, vdd_v, tmp_path):
    inv, nand = _inv(), read_netlist(CASES / "nand2_1.spice")
    cells = {inv.name: inv, nand.name: nand}
    spec = _short_path(vdd_v)
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        fut = pool.submit(independent.path_delay, cells, spec, vdd_v, 25.0, kit, hdr, "tt", tmp_path / "path")
        ref = _stage_sum(cells, spec, vdd_v, kit, hdr, tmp_path)   # its own RUNS at a time after the cap runs
        path = fut.result()
    for e in ("rise", "fall"):
        print(f"{vdd_v:.2f} V input {e}: path {path[e]['delay_s'] / PS:.3f} ps ({path[e]['out_edge']}), "
              f"stage sum {ref[e][0] / PS:.3f} ps ({ref[e][1]}), {path[e]['delay_s'] / ref[e][0] - 1:+.2%}")
    # three inverting stages: the output falls after the input rises
    assert (path["rise"]["out_edge"], path["fall"]["out_edge"]) == ("fall", "rise")
    assert _path_sum_errors(path, ref) == []
    # the figure catches a factor 2 either way and the other edge's delay
    for wrong in ({e: dict(path[e], delay_s=2 * path[e]["delay_s"]) for e in path},
                  {e: dict(path[e], delay_s=0.5 * path[e]["delay_s"]) for e in path},
                  {"rise": dict(path["rise"], delay_s=path["fall"]["delay_s"]),
                   "fall": dict(path["fall"], delay_s=path["rise"]["delay_s"])}):
        assert len(_path_sum_errors(wrong, ref)) == 2
    swapped = {e: dict(path[e], out_edge={"rise": "fall", "fall": "rise"}[path[e]["out_edge"]]) for e in path}
    assert len(_path_sum_errors(swapped, ref)) == 2


def test_path_delay_refuses_a_bad_stage(kit, hdr, tmp_path):
    inv = _inv()
    spec = _short_path(1.8)
    with pytest.raises(independent.IndependentError, match=r"stage 2 \(u2: gbw_nand2_1 B->Y\).*no netlist"):
        independent.path_delay({inv.name: inv}, spec, 1.8, 25.0, kit, hdr, "tt", tmp_path)
    nand = read_netlist(CASES / "nand2_1.spice")
    # the NAND2's side input A not tied
    open_side = signoff.PathSpec(tuple(signoff.PathStage(*st[:4], ()) for st in SHORT_PATH), "gbw_in", "gbw_out",
                                 spec.input_transition_s, spec.load_f, 1.0, Path("none.v"), Path("none.sdc"))
    with pytest.raises(independent.IndependentError, match=r"stage 2 .*side inputs must tie exactly \['A'\]"):
        independent.path_delay({inv.name: inv, nand.name: nand}, open_side, 1.8, 25.0, kit, hdr, "tt", tmp_path)


# ---------------------------------------------------------------- path_check: OpenSTA vs path_delay

# tests/cases/inv3_path.v (three gbw_inv_1) with inv3_path_1v80.sdc on the committed 1.80 V sample
# Liberty: measured OpenSTA vs ngspice +0.41 % (input rise) and +1.39 % (input fall), against the
# specification's 10 % (tolerances.toml [gates.path]).

def _inv3_spec():
    return signoff.read_path(CASES / "inv3_path.v", CASES / "inv3_path_1v80.sdc")


def test_path_check_on_the_sample_library(kit, hdr, tmp_path):
    inv = _inv()
    res = checks.path_check(SAMPLE_1V80, {inv.name: inv}, _inv3_spec(), 1.8, 25.0, "tt", kit, hdr, tmp_path)
    for e, r in res.items():
        print(f"inv3 path input {e}: OpenSTA {r['sta_s'] / PS:.3f} ps, ngspice {r['spice_s'] / PS:.3f} ps, "
              f"{r['rel_err']:+.2%}, output {r['out_edge']}")
    assert (res["rise"]["out_edge"], res["fall"]["out_edge"]) == ("fall", "rise")
    assert checks.path_failures(res, gates()["path"]["rel"]) == []
    assert res["rise"]["sdf_failures"] == [] and res["fall"]["sdf_failures"] == []


def test_path_check_refuses_a_swapped_sense(kit, hdr, tmp_path):
    """inv_1 made positive_unate in a copy of the sample: OpenSTA's output rises after a rising
    input, ngspice's falls; path_check raises instead of comparing the two delays."""
    bad = tmp_path / SAMPLE_1V80.name
    bad.write_text(_set_sense(SAMPLE_1V80.read_text(), "gbw_inv_1", "A", "negative_unate", "positive_unate"))
    inv = _inv()
    with pytest.raises(checks.PathEdgeError, match=r"input rise: OpenSTA's output edge is rise, ngspice's fall"):
        checks.path_check(bad, {inv.name: inv}, _inv3_spec(), 1.8, 25.0, "tt", kit, hdr, tmp_path / "run")


# ---------------------------------------------------------------- output_edges: the edge, by simulation

@pytest.mark.parametrize("vdd_v", [1.8, 0.4], ids=["1.80V", "0.40V"])
def test_output_edges_inverter_and_schmitt_buffer(kit, hdr, vdd_v, tmp_path):
    inv = independent.output_edges(_inv(), "A", "Y", {}, kit, hdr, "tt", vdd_v, 25.0, tmp_path / "inv")
    assert (inv["rise"], inv["fall"], inv["timing_sense"]) == ("fall", "rise", "negative_unate")
    assert inv["out_in_low_v"] > 0.99 * vdd_v and inv["out_in_high_v"] < 0.01 * vdd_v
    buf = independent.output_edges(read_netlist(CELLS / "gbw_stbuf_1.spice"), "A", "X", {}, kit, hdr, "tt",
                                   vdd_v, 25.0, tmp_path / "stbuf")
    assert (buf["rise"], buf["fall"], buf["timing_sense"]) == ("rise", "fall", "positive_unate")


def test_output_edges_of_several_states_in_one_run(kit, tmp_path):
    """NAND2 A->Y with B high switches (negative); with B low Y stays high: no edge."""
    nand = read_netlist(CASES / "nand2_1.spice")
    got = independent.output_edges_of_states(nand, [("A", "Y", {"B": 1}), ("A", "Y", {"B": 0})], kit, "tt",
                                             1.8, 25.0, tmp_path / "run")
    assert [g["timing_sense"] for g in got] == ["negative_unate", ""]
    assert (got[1]["rise"], got[1]["fall"]) == ("none", "none")
    assert len(list(tmp_path.rglob("deck.sp"))) == 1


def test_output_edges_refuses_a_level_that_is_no_logic_level(kit, hdr, tmp_path):
    """tests/cases/inv_stuck.spice: Y fights an always-on PMOS and sits at 0.21 V (12 % of vdd)
    with A high."""
    stuck = read_netlist(CASES / "inv_stuck.spice")
    with pytest.raises(independent.IndependentError, match=rf"cell inv_stuck arc A->Y .*input high is not within {independent.LEVEL_FRAC:.0%}"):
        independent.output_edges(stuck, "A", "Y", {}, kit, hdr, "tt", 1.8, 25.0, tmp_path / "y")
    ok = independent.output_edges(stuck, "A", "Z", {}, kit, hdr, "tt", 1.8, 25.0, tmp_path / "z")
    assert ok["timing_sense"] == "negative_unate"


def test_arc_point_refuses_a_stuck_output_at_once(kit, hdr, tmp_path):
    """The transient decks check the output's DC level at the input's level (their .dc) before
    any settling: a stuck output is refused in the first run, not after MAX_RUNS."""
    stuck = read_netlist(CASES / "inv_stuck.spice")
    with pytest.raises(independent.IndependentError, match=r"A->Y.*output DC level .* input high is not within "
                                                             rf"{independent.LEVEL_FRAC:.0%} of vdd of the low rail"):
        independent.arc_point(stuck, "A", "Y", kit, hdr, "tt", 1.8, 25.0, 100 * PS, 5 * FF, tmp_path / "arc")
    assert [p.name for p in (tmp_path / "arc").iterdir()] == ["run0"]


# ---------------------------------------------------------------- sense_failures

def test_sense_failures_names_the_edited_arc(kit, hdr, tmp_path):
    """The sample's inverter A->Y made positive_unate: exactly that arc; the sample itself: none."""
    inv = _inv()
    args = (1.8, 25.0, "tt", kit, hdr)
    assert checks.sense_failures(SAMPLE_1V80, "gbw_inv_1", inv, *args, tmp_path / "good") == []
    bad = tmp_path / SAMPLE_1V80.name
    bad.write_text(_set_sense(SAMPLE_1V80.read_text(), "gbw_inv_1", "A", "negative_unate", "positive_unate"))
    msgs = checks.sense_failures(bad, "gbw_inv_1", inv, *args, tmp_path / "bad")
    assert len(msgs) == 1, msgs
    assert msgs[0].startswith("cell gbw_inv_1, arc A->Y: Liberty timing_sense positive_unate, "
                              "simulated negative_unate"), msgs


def test_sense_failures_with_when(kit, hdr, tmp_path):
    """tests/cases/signoff_cells.lib writes gbw_and4_1 A->X with when "B&C&D" (hand-made tables;
    only the senses are read here). Unedited: no message over its four groups, all states in
    one run. Its when group made negative_unate: that group only. A when no sensitising state
    meets ("!B": A->X follows A only with B, C, D high): named as such."""
    lib = CASES / "signoff_cells.lib"
    and4 = read_netlist(CELLS / "gbw_and4_1.spice")
    args = (1.8, 25.0, "tt", kit, hdr)
    assert checks.sense_failures(lib, "gbw_and4_1", and4, *args, tmp_path / "good") == []
    assert len(list((tmp_path / "good").rglob("deck.sp"))) == 1
    text = lib.read_text()
    bad = tmp_path / "sense.lib"
    bad.write_text(_set_sense(text, "gbw_and4_1", "A", "positive_unate", "negative_unate"))
    msgs = checks.sense_failures(bad, "gbw_and4_1", and4, *args, tmp_path / "bad")
    assert len(msgs) == 1 and msgs[0].startswith("cell gbw_and4_1, arc A->X when B&C&D: Liberty timing_sense "
                                                 "negative_unate, simulated positive_unate"), msgs
    never = tmp_path / "never.lib"
    never.write_text(text.replace('when : "B&C&D";', 'when : "!B";', 1))
    msgs = checks.sense_failures(never, "gbw_and4_1", and4, *args, tmp_path / "never")
    assert len(msgs) == 1 and "arc A->X when !B" in msgs[0] and "no input state satisfying the when" in msgs[0], msgs


# ---------------------------------------------------------------- playback over every arc

def test_playback_on_the_sample_inverter(kit, hdr, tmp_path):
    """checks.playback on the committed 0.40 V sample (its gate verdict is the job-level test's):
    8 fixed-seed off-grid points x 4 tables of arc A->Y, OpenSTA and ngspice paired right: over
    the points, OpenSTA's values of a table are nearer ngspice's of that table than of the
    opposite edge's (summed: at the slowest slews the two transitions nearly meet; a swapped
    rise/fall or misaligned points fail this)."""
    inv, n = _inv(), gates()["playback"]["points"]
    df = checks.playback(SAMPLE_0V40, "gbw_inv_1", inv, 0.4, 25.0, "tt", kit, hdr, tmp_path, n=n,
                         options=cfg.options_at(cfg.load()["simulator"], 0.4))
    assert len(df) == n * len(TABLE_NAMES) and set(df["arc"]) == {"A->Y"} and set(df["table"]) == set(TABLE_NAMES)
    t = read_cell(SAMPLE_0V40, "gbw_inv_1").tables[("A", "Y", "cell_rise")]
    want = checks.off_grid_points(t.index_1, t.index_2, n)
    got = list(dict.fromkeys(zip(df["slew_s"], df["load_f"])))
    assert got == want
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}
    sta = df.pivot_table(index=["slew_s", "load_f"], columns="table", values="sta_s").loc[want]
    sp = df.pivot_table(index=["slew_s", "load_f"], columns="table", values="spice_s").loc[want]
    for name in TABLE_NAMES:
        own, opposite = (sta[name] - sp[name]).abs().sum(), (sta[name] - sp[other[name]]).abs().sum()
        print(f"{name}: sum |OpenSTA - ngspice| {own / PS:.1f} ps, against the opposite edge {opposite / PS:.1f} ps")
        assert own < 0.5 * opposite, name
        assert (sta[name] - sp[name].to_numpy()[::-1]).abs().sum() > own, name     # points reversed
    assert np.isfinite(df[["sta_s", "spice_s", "err_s", "rel_err"]].to_numpy()).all()


def test_playback_covers_every_arc_with_one_nldm_run(kit, hdr, tmp_path):
    """A two-arc cell (gbw_nand2_1 of guardbandwatch/cells on tests/cases/signoff_cells.lib,
    hand-made tables: only the bookkeeping is checked): every arc state, each with its side
    input held in OpenSTA, 8 points each, one NLDM run for both arcs."""
    nand = read_netlist(CELLS / "gbw_nand2_1.spice")
    lib = CASES / "signoff_cells.lib"
    df = checks.playback(lib, "gbw_nand2_1", nand, 1.8, 25.0, "tt", kit, hdr, tmp_path, n=8)
    assert sorted(set(df["arc"])) == ["A->Y", "B->Y"]
    assert (df.groupby("arc").size() == 8 * len(TABLE_NAMES)).all()
    assert len(list((tmp_path / "spice").rglob("deck.sp"))) == 1
    assert sorted(p.name for p in tmp_path.iterdir() if p.name.startswith("sta_")) == ["sta_0", "sta_1"]
    # the hand tables give B->Y ten times the delays of A->Y (signoff_cells.lib's header): OpenSTA
    # looked up each arc on its own group
    sta = df[df["table"] == "cell_rise"].pivot_table(index=["slew_s", "load_f"], columns="arc", values="sta_s")
    assert (sta["B->Y"] > 5 * sta["A->Y"]).all()


# ---------------------------------------------------------------- limits of the independent decks

@pytest.mark.parametrize("vdd_v", [1.8, 0.4], ids=["1.80V", "0.40V"])
@pytest.mark.parametrize("ref", ["dc_out_in_low", "dc_out_in_high"])
def test_settle_limit_just_inside_and_past(vdd_v, ref):
    """A level is settled within SETTLE_FRAC x vdd of its DC level, above or below it."""
    dc = 0.3 * vdd_v if ref == "dc_out_in_low" else 0.7 * vdd_v
    for sign in (+1, -1):
        for factor, ok in ((0.99, True), (1.01, False)):
            r = {"out": dc + sign * factor * independent.SETTLE_FRAC * vdd_v, ref: dc}
            assert independent._is_settled(r, [("out", ref, None)], vdd_v) is ok, (sign, factor)


@pytest.mark.parametrize("vdd_v", [1.8, 0.4], ids=["1.80V", "0.40V"])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_logic_level_limit_just_inside_and_past(vdd_v, rail):
    """A DC output level must lie within LEVEL_FRAC x vdd of the rail the truth table names:
    just inside passes, just past (into the swing) fails, naming the level; the other rail
    fails; the .dc input must have gone 0 -> vdd."""
    frac = independent.LEVEL_FRAC
    at = 0.0 if rail == "low" else vdd_v
    inward = +1 if rail == "low" else -1
    base = {"dc_vin_low": 0.0, "dc_vin_high": vdd_v, "dc_out_in_low": 0.0}
    settle = [("out", "dc_out_in_high", rail)]
    independent._check_dc(base | {"dc_out_in_high": at + inward * 0.99 * frac * vdd_v}, settle, vdd_v, "case")
    with pytest.raises(independent.IndependentError, match=rf"case: output DC level .* with the input high is not "
                                                           rf"within {frac:.0%} of vdd of the {rail} rail"):
        independent._check_dc(base | {"dc_out_in_high": at + inward * 1.01 * frac * vdd_v}, settle, vdd_v, "case")
    with pytest.raises(independent.IndependentError, match=f"not within {frac:.0%} of vdd"):
        independent._check_dc(base | {"dc_out_in_high": vdd_v - at}, settle, vdd_v, "case")
    # either rail (path_delay: the edge is found, not assumed)
    independent._check_dc(base | {"dc_out_in_high": vdd_v - at}, [("out", "dc_out_in_high", None)], vdd_v, "case")
    with pytest.raises(independent.IndependentError, match="the .dc input went"):
        independent._check_dc(base | {"dc_vin_high": 0.0, "dc_out_in_high": at}, settle, vdd_v, "case")
