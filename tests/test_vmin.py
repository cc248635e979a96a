"""The Vmin stage as the main job runs it (vmin/): gate-pair butterfly SNM against supply, two ways,
and Vmin per cell, corner and temperature, with the simulator's floor shown out of the way.

Figures (tolerances.toml [gates.snm], the specification's): method (a) (numpy squares on the VTC)
and (b) (the dissertation's bench in ngspice) within 1 mV at every supply simulated; the SNM
between the supplies simulated (interpolated) within 5 mV of a fresh direct run of (b) at
>= 5 fixed-seed unseen supplies per corner and temperature; gmin one decade lower moves the SNM at
Vmin + 10 mV by < 0.1 mV. Each figure's gate has its just-past cases in tests/test_vmin_gates.py.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from conftest import job_config
from guardbandwatch import baseline, config as cfg
from guardbandwatch.flow import vmin_record
from guardbandwatch.provenance import causes
from guardbandwatch.tolerances import gates
from guardbandwatch.vmin import checks as vchecks, report as vmin_report, stage

CFG = job_config()
CONDITIONS = cfg.vmin_conditions(CFG)
G = gates()["snm"]
UNSEEN_SEED = 16


def _stage_cells() -> list[str]:
    names = [Path(c["netlist"]).stem for c in CFG["cells"]]
    chosen = set((CFG.get("vmin") or {}).get("cells") or names)
    cells = [(Path(c["netlist"]).stem, c["kit_cell"]) for c in CFG["cells"]]
    for lib in CFG["libraries"]:
        if lib["vdd_v"] == cfg.VMIN_SUPPLY:
            chosen |= set(cfg.library_cells(lib, cells))
    return [n for n in names if n in chosen]


CELLS = _stage_cells()
CASES = [(c, t, n) for c, t in CONDITIONS for n in CELLS]
case_params = pytest.mark.parametrize("corner,temp_c,cell", CASES, ids=[f"{c}-{t:g}C-{n}" for c, t, n in CASES])


def _result(job, corner, temp_c, cell) -> stage.CellSNM:
    return job.vmin[(corner, temp_c)][cell]


def test_every_condition_and_cell_has_a_vmin(job):
    assert sorted(job.vmin) == sorted(CONDITIONS)
    for key, by_cell in job.vmin.items():
        assert sorted(by_cell) == sorted(CELLS), key
        for r in by_cell.values():
            assert r.gmin == float(CFG["simulator"]["low_supply"]["options"]["gmin"])
            assert 0.05 < r.vmin_v < 1.8, (key, r.cell, r.vmin_v)


@case_params
def test_vmin_bracket_closed_and_snm_positive_above_it(job, corner, temp_c, cell):
    """Vmin is the lowest supply simulated with SNM above the resolution, every supply above it
    positive too, the highest below it not, at most VMIN_TOL_V apart."""
    for pin, p in _result(job, corner, temp_c, cell).pins.items():
        rows = p.rows[p.rows["kind"].isin(["scan", "bisection"])]
        above, below = rows[rows["vdd_v"] >= p.vmin_v], rows[rows["vdd_v"] < p.vmin_v]
        assert (above["snm_b_v"] > stage.SNM_RES_V).all(), (pin, above)
        assert below["snm_b_v"].iloc[np.argmax(below["vdd_v"].to_numpy())] <= stage.SNM_RES_V
        assert 0 < p.vmin_v - p.bracket_lo_v <= stage.VMIN_TOL_V * (1 + 1e-6)


@case_params
def test_methods_a_and_b_agree_at_every_supply(job, corner, temp_c, cell):
    r = _result(job, corner, temp_c, cell)
    fails = [f for pin, p in r.pins.items()
             for f in vchecks.ab_failures(p.rows, G["ab_v"], f"{cell} pin {pin} {corner} {temp_c:g} C")]
    worst = max(float((p.rows[["low_a_v", "high_a_v"]].to_numpy() - p.rows[["low_b_v", "high_b_v"]].to_numpy())
                      .__abs__().max()) for p in r.pins.values())
    print(f"{cell} {corner} {temp_c:g} C: worst |(a) - (b)| {worst * 1e3:.4f} mV")
    assert fails == [], "\n".join(fails)


@case_params
def test_gmin_one_decade_lower_moves_snm_less_than_its_bound(job, corner, temp_c, cell):
    r = _result(job, corner, temp_c, cell)
    for pin, p in r.pins.items():
        print(f"{cell} pin {pin} {corner} {temp_c:g} C: SNM at Vmin + 10 mV moves "
              f"{p.gmin_delta_v() * 1e3:+.5f} mV with gmin {r.gmin:g} -> {r.gmin / 10:g}")
    fails = vchecks.gmin_failures(r, G["gmin_decade_v"])
    assert fails == [], "\n".join(fails)


@pytest.mark.parametrize("corner,temp_c", CONDITIONS, ids=[f"{c}-{t:g}C" for c, t in CONDITIONS])
def test_snm_between_supplies_against_a_fresh_direct_run(job, corner, temp_c, tmp_path):
    """The bench's SNM at supplies it never simulated (interpolated from its scan and bisection)
    against a fresh run of (b) there: fixed-seed supplies between each cell's Vmin and 1.80 V."""
    fails = []
    for cell in CELLS:
        r = _result(job, corner, temp_c, cell)
        unseen = vchecks.unseen_supplies(r, G["unseen_points"], seed=UNSEEN_SEED)
        vcell = next(c for c in job.view_cells["netlist"] if c.name == cell)
        fresh = stage.run_cell(vcell, job.kit, corner, temp_c, tmp_path / cell, r.options, scan_v=unseen, max_bisect=0)
        got = vchecks.unseen_failures(r, fresh, G["unseen_v"], f"{cell} {corner} {temp_c:g} C")
        worst = max(abs(r.snm_at(v) - fresh.snm_at(v)) for v in unseen)
        print(f"{cell} {corner} {temp_c:g} C: worst interpolated - direct {worst * 1e3:.3f} mV at {len(unseen)} supplies")
        fails += got
    assert fails == [], "\n".join(fails)


def test_compare_flags_a_moved_vmin_and_names_gmin(job, tmp_path):
    """The inverter's Vmin stage again with ngspice's default gmin (1e-12 S): report/vmin.tsv of
    that run against the job's flags the inverter's Vmin and its 0.40 V SNM, and names the gmin
    difference as the cause; nothing is unexplained."""
    corner, temp = "tt", 27.0
    results = dict(job.vmin[(corner, temp)])
    vcell = next(c for c in job.view_cells["netlist"] if c.name == "gbw_inv_1")
    floor = stage.run_cell(vcell, job.kit, corner, temp, tmp_path / "run", {"gmin": 1e-12, "abstol": 1e-12})
    results["gbw_inv_1"] = floor
    ctx = {"kit": job.kit, "model_set": job.model_set}
    lib = vmin_report.library(corner, temp)
    path = vmin_report.write_tsv(list(results.values()), tmp_path / "report",
                                 {lib: vmin_record(corner, temp, {"gbw_inv_1": floor}, ctx)})
    ref = causes.load_side(job.out_dir / "report" / vmin_report.VMIN_TSV)
    ref.rows = [r for r in ref.rows if r.library == lib]
    v = causes.explain(ref, causes.load_side(path), baseline.load_tolerances())
    moved = {(f.cell, f.table) for f in v.flags}
    print(f"gbw_inv_1 Vmin {job.vmin[(corner, temp)]['gbw_inv_1'].vmin_v * 1e3:.1f} mV -> {floor.vmin_v * 1e3:.1f} mV "
          f"with the default gmin; flagged {sorted(moved)}")
    assert ("gbw_inv_1", "vmin") in moved and ("gbw_inv_1", "snm_0v40") in moved
    assert {c for c, _ in moved} == {"gbw_inv_1"}
    assert not v.unexplained
    assert any("simulator.options.gmin" in g.fields for g in v.groups)
