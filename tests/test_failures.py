"""Bad input gets a clear error naming cell, arc and point, and loses nothing already computed.

Cases (our own broken netlists) are in tests/cases. Every simulation here runs one point
(one slew, one load) so the file stays fast; the kit must be at $PDK_ROOT except for the
`nokit` test, which runs the command line without it.
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from guardbandwatch import measure
from guardbandwatch.cells import read_cell
from guardbandwatch.kit import find_kit, read_header
from guardbandwatch.measure import QUANTITIES, Condition, MeasurementError, arcs_of, points_of, run_nldm
from guardbandwatch.runs import UNMEASURED, SimulationError

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INV = REPO / "guardbandwatch" / "cells" / "gbw_inv_1.spice"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

SLEW_S = 50e-12
LOAD_F = 5e-15


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: these tests need the sky130A kit")
    return find_kit()


@pytest.fixture(scope="module")
def hdr(kit):
    return read_header(kit.header_liberty)


def one_point() -> list[dict]:
    hdr = read_header(find_kit().header_liberty)
    return points_of([Condition("tt", 1.8, 25.0, np.array([SLEW_S]), np.array([LOAD_F]), label="test")], hdr)


def test_point_failure_names_cell_arc_point(kit, hdr, tmp_path):
    cell = read_cell(CASES / "inv_stuck.spice")
    # The fault is invisible at switch level: A is an input, Y and Z inverting outputs.
    assert cell.inputs == ("A",)
    assert cell.outputs == ("Y", "Z")
    assert cell.function("Y") == "(!A)" and cell.function("Z") == "(!A)"
    assert [a.name for a in arcs_of(cell)] == ["A->Y", "A->Z"]

    run = tmp_path / "run"
    with pytest.raises(MeasurementError) as ei:
        run_nldm(cell, one_point(), kit, hdr, run, "tt")
    msg = str(ei.value)
    lines = [ln.strip() for ln in msg.splitlines()[1:]]
    # Every quantity of arc A->Y failed, each on its own line naming cell, arc, table and point.
    assert len(lines) == len(QUANTITIES) - 1, msg
    fall = [ln for ln in lines if " cell_fall " in ln]
    assert len(fall) == 1, msg
    assert "cell inv_stuck" in fall[0]
    assert "arc A->Y" in fall[0]
    assert "point 0" in fall[0]
    assert "slew 50 ps" in fall[0] and "load 5 fF" in fall[0], fall[0]
    assert "vdd 1.8 V" in fall[0] and "25 C" in fall[0]
    assert "static level" in fall[0] and "no logic level" in fall[0], fall[0]
    assert all("arc A->Y" in ln for ln in lines), msg
    assert "A->Z" not in msg

    # What was measured is kept: in the run folder and in the exception, the good arc as numbers.
    csv = run / "measured.csv"
    assert csv.is_file() and str(csv) in msg
    for m in (ei.value.measured, pd.read_csv(csv)):
        assert m is not None and len(m) == 2
        good = m[m["arc"] == "A->Z"].iloc[0]
        bad = m[m["arc"] == "A->Y"].iloc[0]
        for q in TABLES + ("qin_rise", "qin_fall"):
            assert np.isfinite(good[q]), q
            assert np.isnan(bad[q]), q          # never a default, never the marker
        assert 1e-12 < good["cell_fall"] < 1e-9
        assert 1e-12 < good["cell_rise"] < 1e-9
        # settled at once: one coarse search run, then the full-resolution run that is measured
        assert good["settle_tries"] == 2
        # no run at all: its static level (0.21 V with A high) is no logic level
        assert bad["settle_tries"] == -1


def test_missing_model_is_simulation_error(kit, hdr, tmp_path):
    cell = read_cell(CASES / "inv_nosuch_model.spice")
    run = tmp_path / "run"
    with pytest.raises(SimulationError) as ei:
        run_nldm(cell, one_point(), kit, hdr, run, "tt")
    msg = str(ei.value)
    assert "cell inv_nosuch_model" in msg
    assert str(run / "deck.sp") in msg and str(run / "ngspice.log") in msg
    assert "sky130_fd_pr__nfet_01v8_nosuch" in msg          # the cause, not just "it failed"
    assert (run / "deck.sp").is_file() and (run / "ngspice.log").is_file()
    assert not (run / "nldm.txt").exists()
    assert not (run / "measured.csv").exists()


@pytest.mark.parametrize("case", ["inv_broken_syntax", "inv_bad_line"])
def test_broken_deck_syntax(kit, hdr, tmp_path, case):
    """inv_broken_syntax: .subckt without .ends; inv_bad_line: a device line with too few nodes."""
    cell = read_cell(CASES / f"{case}.spice")
    run = tmp_path / "run"
    with pytest.raises(SimulationError) as ei:
        run_nldm(cell, one_point(), kit, hdr, run, "tt")
    msg = str(ei.value)
    assert f"cell {case}" in msg
    assert str(run / "ngspice.log") in msg
    assert not (run / "measured.csv").exists()


def _run_cli(out: Path, pdk_root: str | None) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    env["PYTHONPATH"] = str(REPO)
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "guardbandwatch", "run", "--out", str(out)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("unset", [False, True], ids=["empty_pdk_root", "pdk_root_unset"])
def test_nokit_writes_nothing(tmp_path, unset):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "out"
    before = sorted(p.name for p in tmp_path.iterdir())
    p = _run_cli(out, None if unset else str(empty))
    assert p.returncode != 0, p.stdout
    assert "PDK_ROOT" in p.stderr, p.stderr
    assert "sky130A" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
    if not unset:
        assert str(empty) in p.stderr
    assert not out.exists()
    assert sorted(p.name for p in tmp_path.iterdir()) == before
    assert list(empty.iterdir()) == []


def _fake_ngspice(rows_of):
    """A stand-in for runs.run_ngspice that writes a wrdata table (no simulator)."""
    def fake(template, params, run_dir, what, results):
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=False)
        pts = params["points"]
        names = ["point", "cond", "vdd_v", "temp_c", "slew_s", "load_f"]
        names += [f"a{a}_{q}" for a in range(len(params["arcs"])) for q in params["quantities"]]
        lines = [" ".join(names)]
        for k, p in enumerate(pts + [None]):       # + the decks' padding row
            if p is None:
                base = [len(pts), 0, 0, 0, 0, 0]
                vals = {n: 0.0 for n in names[6:]}
            else:
                base = [k, p["cond"], p["vdd_v"], p["temp_c"], p["slew_s"], p["load_f"]]
                vals = rows_of(k)
            lines.append(" ".join(f"{v:e}" for v in base + [vals[n] for n in names[6:]]))
        out = run_dir / results
        out.write_text("\n".join(lines) + "\n")
        return out
    return fake


GOOD = {"a0_cell_rise": 30e-12, "a0_cell_fall": 20e-12, "a0_rise_transition": 40e-12,
        "a0_fall_transition": 25e-12, "a0_qin_rise": -3e-15, "a0_qin_fall": 3e-15,
        "a0_settle_tries": 2.0}       # a point that settles at once: one coarse, one full-resolution run


def test_unmeasured_marker_never_reaches_tables(kit, hdr, tmp_path, monkeypatch):
    """The Python check on the deck's output alone: a marked value is an error, never a number."""
    cell = read_cell(INV)
    conds = points_of([Condition("tt", 1.8, 25.0, np.array([SLEW_S]), np.array([LOAD_F, 2 * LOAD_F]))], hdr)

    # Control: an all-good table passes through unchanged.
    monkeypatch.setattr(measure, "run_ngspice", _fake_ngspice(lambda k: dict(GOOD)))
    ok = run_nldm(cell, conds, kit, hdr, tmp_path / "good", "tt")
    assert len(ok) == 2 and ok["cell_fall"].tolist() == [20e-12, 20e-12]

    # Point 1's cell_fall still carries the marker (as wrdata prints it, rounded).
    def rows(k):
        r = dict(GOOD)
        if k == 1:
            r["a0_cell_fall"] = float(f"{UNMEASURED:e}")
        return r
    monkeypatch.setattr(measure, "run_ngspice", _fake_ngspice(rows))
    run = tmp_path / "bad"
    with pytest.raises(MeasurementError) as ei:
        run_nldm(cell, conds, kit, hdr, run, "tt")
    msg = str(ei.value)
    assert msg.startswith("1 measurement(s) failed"), msg
    assert "cell gbw_inv_1, arc A->Y, cell_fall at point 1" in msg
    assert "load 10 fF" in msg and "slew 50 ps" in msg
    m = ei.value.measured
    assert np.isnan(m.loc[1, "cell_fall"])
    assert m.loc[0, "cell_fall"] == 20e-12
    assert m.loc[1, "cell_rise"] == 30e-12
    num = m.select_dtypes("number").to_numpy()
    assert not (num[np.isfinite(num)] >= UNMEASURED / 10).any()
    saved = pd.read_csv(run / "measured.csv")
    assert np.isnan(saved.loc[1, "cell_fall"]) and saved.loc[0, "cell_fall"] == 20e-12


@pytest.mark.parametrize("netlist, bad_arc", [
    (REPO / "guardbandwatch" / "cells" / "gbw_nand2_1.spice", "B->Y"),
    (CASES / "xor2_1.spice", "A->X when B"),          # a pin pair with two sensitising states
], ids=["nand2_second_arc", "xor2_when_state"])
def test_unmeasured_marker_names_the_arc_state(kit, hdr, tmp_path, monkeypatch, netlist, bad_arc):
    """Every arc state of a multi-input cell is checked on its own: a marker left in one state's
    cell_rise at point 1 is an error naming the cell, that state (with its `when`) and the point;
    the other states and points keep their numbers."""
    cell = read_cell(netlist)
    arcs = arcs_of(cell)
    assert len(arcs) >= 2 and bad_arc in [a.name for a in arcs]
    bad = [a.name for a in arcs].index(bad_arc)
    conds = points_of([Condition("tt", 1.8, 25.0, np.array([SLEW_S]), np.array([LOAD_F, 2 * LOAD_F]))], hdr)
    good = {f"a{a}_{q[3:]}": v for a in range(len(arcs)) for q, v in GOOD.items()}

    def rows(k):
        r = dict(good)
        if k == 1:
            r[f"a{bad}_cell_rise"] = float(f"{UNMEASURED:e}")
        return r
    monkeypatch.setattr(measure, "run_ngspice", _fake_ngspice(rows))
    with pytest.raises(MeasurementError) as ei:
        run_nldm(cell, conds, kit, hdr, tmp_path / "bad", "tt")
    msg = str(ei.value)
    assert msg.startswith("1 measurement(s) failed"), msg
    assert f"cell {cell.name}, arc {bad_arc}, cell_rise at point 1 (vdd 1.8 V, 25 C, slew 50 ps, load 10 fF)" in msg
    m = ei.value.measured
    assert len(m) == 2 * len(arcs)
    failed = m[m["cell_rise"].isna()]
    assert [(r["arc"], r["point"]) for _, r in failed.iterrows()] == [(bad_arc, 1)]
    assert (m.dropna()["cell_rise"] == 30e-12).all() and len(m.dropna()) == 2 * len(arcs) - 1


def test_failed_view_keeps_what_was_computed(tmp_path):
    """A cell whose layout fails LVS fails both its Liberty files (its netlist view takes its device
    parameters from that layout, and no failed step gets a default); the devices stage's report,
    which does not depend on it, is written."""
    from guardbandwatch.flow import JobError, load_config, run_job

    config = load_config()
    wide = Path(__file__).resolve().parent / "cases" / "gbw_inv_1_wide.spice"
    config["cells"] = [dict(config["cells"][0], netlist=str(wide))]
    config["libraries"] = [dict(vdd_v=1.8, temp_c=25, index="fanout", fanout=[1, 2]),
                           dict(vdd_v=1.8, temp_c=25, index="fanout", fanout=[1, 2], view="extracted")]
    config["devices"]["temperatures"] = []          # they name gbw_inv_1, not in this config
    del config["sensitivity"], config["kit_compare"], config["vmin"]     # not what this test is about
    with pytest.raises(JobError) as exc:
        run_job(tmp_path / "out", config)
    res, msg = exc.value.result, str(exc.value)
    assert "gbw_inv_1_wide: LVS failed" in msg and "gbw__tt_025C_1v80_extracted: not written" in msg
    assert "gbw__tt_025C_1v80: not written" in msg
    assert res.libraries == []
    assert not (tmp_path / "out" / "liberty").exists()
    assert res.devices.errors == [] and len(res.devices.fits) == 2 * 8      # 2 devices, 27 C, 8 Vds
    assert (tmp_path / "out" / "report" / "devices.tsv").is_file()
    assert (tmp_path / "out" / "baseline.tsv").read_text().count("\ndevices__tt\t") == 3 * 2 * 8   # rows, not #provenance


def test_pin_capacitance_per_edge_written_from_its_own_charge(kit, hdr, tmp_path, monkeypatch):
    """Hand values through cell_timing, the Liberty writer and reader: the fake deck says
    |qin_rise| = 3.6 fC x 1e-3 (2.0 fF at 1.8 V) and |qin_fall| = 3.78 fC x 1e-3 (2.1 fF).
    Real rise and fall charges agree to ~1e-4 (path independence), below what any simulation
    here resolves, so a rise_capacitance written from the fall value is caught here."""
    from guardbandwatch.liberty import LibCell, write_liberty
    from guardbandwatch.kit import read_cell as read_lib_cell
    from guardbandwatch.measure import cell_timing

    cell = read_cell(INV)
    rows = dict(GOOD, a0_qin_rise=-3.6e-15, a0_qin_fall=3.78e-15)
    monkeypatch.setattr(measure, "run_ngspice", _fake_ngspice(lambda k: dict(rows)))
    m = run_nldm(cell, one_point(), kit, hdr, tmp_path / "run", "tt")
    ct = cell_timing(cell, m, 0, cell.name)
    lib = write_liberty(tmp_path / "x.lib", name="x", hdr=hdr, corner="tt", vdd_v=1.8, temp_c=25.0,
                        comment="test", cells=[LibCell(cell, ct, 1.0)], provenance={})
    caps_ff = {k: round(v * 1e15, 9) for k, v in read_lib_cell(lib, cell.name).pin_cap_f.items()}
    assert caps_ff == {("A", "rise"): 2.0, ("A", "fall"): 2.1, ("A", ""): 2.05}
