"""Sign-off checks on the main job's Liberty files: the whole cell set.

Bounds are the specification's figures, read from tolerances.toml [gates.*] and applied by the gate
functions of guardbandwatch.checks / signoff (their just-past / just-inside cases:
tests/test_gates.py, tests/test_signoff_tools.py); a figure not met is a strict xfail with its
row in GAPS.md. What each Liberty says of itself (header, units, thresholds, rails,
max_transition): tests/test_spec.py. Cell netlists against the kit's: tests/test_cells.py.
Pin capacitance and the 0.40 V index against independent decks: tests/test_independent.py.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import COMMITTED_BASELINE, SAMPLES, baseline
from guardbandwatch.checks import (kit_median_failures, label_failures, labelled_condition, off_grid_points, path_check,
                                   path_failures, playback, playback_failures, sense_failures)
from guardbandwatch.vmin.fo4 import fo4_delay_s, monotonic_failures
from conftest import device_line_params, job_config
from guardbandwatch import config as cfg
from guardbandwatch.config import library_cells
from guardbandwatch.flow import load_config, members, midpoint_index, run_job
from guardbandwatch.cells import read_cell as read_netlist
from guardbandwatch.kit import TABLE_NAMES, cell_names, read_cell
from guardbandwatch.measure import arcs_of, pin_pairs
from guardbandwatch.report import median_abs, relative_errors
from guardbandwatch.signoff import path_spec, sdf_round_trip_failures, sta_read_liberty, yosys_abc_map
from guardbandwatch.tolerances import gates

CASES = Path(__file__).resolve().parent / "cases"
LIB_SPECS: list = []        # (view, vdd_v) of every library of the job's config but the one at Vmin: below
GATES = gates()   # kit_median, playback, path bounds (tolerances.toml [gates.*])
PS, FF = 1e-12, 1e-15
LAYOUT_CELLS = ("gbw_inv_1", "gbw_inv_2", "gbw_nand2_1", "gbw_nor2_1", "gbw_and4_1")   # the cells with a kit layout
NO_LAYOUT_CELLS = ("gbw_stbuf_1", "gbw_inv_1_xt", "gbw_nand2_1_xt")
KIT_GATED_CELLS = ("gbw_inv_1", "gbw_nand2_1")   # the specification's acceptance cells against the kit
MODEL_SETS = ("combined", "ngspice")             # the kit comparison runs with each; the gates apply to both

# Figures measured and not met: GAPS.md rows (strict xfail: the test still runs and measures).
KIT_MEDIAN_GAPS = {("extracted", "combined", "gbw_inv_1", "rise_transition"),      # (view, model set, cell, table)
                   ("extracted", "combined", "gbw_nand2_1", "cell_fall"),
                   ("extracted", "combined", "gbw_nand2_1", "fall_transition")}
PLAYBACK_GAPS = {("netlist", 0.15, "gbw_inv_1")}   # (view, vdd_v, cell)
ABC_GAPS = {"extracted"}         # views: no buffer cell has a kit layout


def _lib(job, view, vdd_v):
    return next(lb for lb in job.libraries if lb.view == view and abs(lb.vdd_v - vdd_v) < 1e-9)


def _cells(config) -> list[tuple[str, str | None]]:
    return [(Path(c["netlist"]).stem, c["kit_cell"]) for c in config["cells"]]


def _view_cell(job, view, name):
    names = [c.name for c in job.view_cells["netlist"]]
    return job.view_cells[view][names.index(name)]


def _members(job, view, vdd_v=None):
    """(our cell, kit cell) of the job's library of this view (and supply; default its first)
    (flow.members: the cells the config puts in it; an extracted one holds cells with a layout)."""
    lb = _lib(job, view, vdd_v) if vdd_v is not None else next(lb for lb in job.libraries if lb.view == view)
    cells = [(c, k) for c, (_, k) in zip(job.view_cells["netlist"], _cells(job.config))]
    return [(c.name, k) for c, k in members(lb.spec, cells)]


JOB_CONFIG = job_config()
# The library at Vmin is written only where a cell makes a logic level there: tests/test_spec.py
# (every config library written with its cells; a GAPS.md row where it is not)
LIB_SPECS += [(s["view"], s["vdd_v"]) for s in JOB_CONFIG["libraries"] if s["vdd_v"] != cfg.VMIN_SUPPLY]


def _config_members(view: str, vdd_v: float) -> list[str]:
    """Cell names of a library of the session job's config, at collection time."""
    spec = next(s for s in JOB_CONFIG["libraries"] if s["view"] == view and abs(s["vdd_v"] - vdd_v) < 1e-9)
    return library_cells(spec, [(Path(c["netlist"]).stem, c["kit_cell"]) for c in JOB_CONFIG["cells"]])


lib_params = pytest.mark.parametrize("view,vdd_v", LIB_SPECS, ids=[f"{v}-{d:.2f}V" for v, d in LIB_SPECS])


# ---- cells and layout

def test_default_config_is_the_specifications_cell_set(config):
    """The eight cells; the five with a kit counterpart name it; the session job's config
    (the CI sample) has the same cells."""
    assert dict(_cells(config)) == dict(_cells(load_config()))
    assert dict(_cells(load_config())) == {
        "gbw_inv_1": "sky130_fd_sc_hd__inv_1", "gbw_inv_2": "sky130_fd_sc_hd__inv_2",
        "gbw_nand2_1": "sky130_fd_sc_hd__nand2_1", "gbw_nor2_1": "sky130_fd_sc_hd__nor2_1",
        "gbw_and4_1": "sky130_fd_sc_hd__and4_1", "gbw_stbuf_1": None, "gbw_inv_1_xt": None,
        "gbw_nand2_1_xt": None}


def test_lvs_every_cell_with_a_kit_layout(job):
    assert sorted(job.lvs) == sorted(LAYOUT_CELLS)
    for cell, res in job.lvs.items():
        assert res.match, f"{cell}: {res.describe()} ({res.report})"


def test_cells_without_layout_listed_not_skipped(job):
    ext = cell_names(_lib(job, "extracted", 1.8).path)
    assert sorted(ext) == sorted(n for n, _ in _members(job, "extracted"))
    assert set(ext) <= set(LAYOUT_CELLS)
    summary = (job.out_dir / "report" / "summary.txt").read_text()
    report = (job.out_dir / "report" / "kit_compare.txt").read_text()
    for cell in NO_LAYOUT_CELLS:
        assert f"{cell}: no layout" in summary
        assert re.search(rf"{cell}.*no layout", report), cell


# ---- Liberty contents: function, sense, indexes

@lib_params
def test_every_cell_and_arc_written_with_function_and_sense_from_netlist(job, view, vdd_v):
    lb = _lib(job, view, vdd_v)
    assert sorted(cell_names(lb.path)) == sorted(n for n, _ in _members(job, view, vdd_v))
    for name, _ in _members(job, view, vdd_v):
        cell = _view_cell(job, "netlist", name)
        ct = read_cell(lb.path, name)
        assert ct.functions == {o: cell.function(o) for o in cell.outputs}
        want = {pair: "negative_unate" if states[0].timing_sense == "negative_unate" else "positive_unate"
                for pair, states in pin_pairs(arcs_of(cell)).items()}
        assert ct.timing_sense == want, name
        for pair in want:
            for t in TABLE_NAMES:
                assert (*pair, t) in ct.tables
        assert set(ct.pin_cap_f) == {(p, k) for p in cell.inputs for k in ("", "rise", "fall")}


def test_expected_senses_and_functions_by_hand(job):
    """Independent of cells.py: the sense and function each cell must have."""
    lb = _lib(job, "netlist", 1.8)
    sense = {"gbw_inv_1": "negative_unate", "gbw_inv_2": "negative_unate", "gbw_nand2_1": "negative_unate",
             "gbw_nor2_1": "negative_unate", "gbw_and4_1": "positive_unate", "gbw_stbuf_1": "positive_unate",
             "gbw_inv_1_xt": "negative_unate", "gbw_nand2_1_xt": "negative_unate"}
    for name, s in sense.items():
        assert set(read_cell(lb.path, name).timing_sense.values()) == {s}, name
    text = lb.path.read_text()
    stbuf = text[text.index('cell ("gbw_stbuf_1")'):]
    assert re.search(r'function : "\(A\)";', stbuf[:stbuf.index("timing")])


def test_nominal_index_is_the_kits_points_and_midpoints(job):
    """1.80 V, cells with a kit counterpart: 13x13 = the kit's 7 points and the geometric
    midpoints between them; the kit's own points at even positions."""
    for view in ("netlist", "extracted"):
        lb = _lib(job, view, 1.8)
        for name, kit_cell in _members(job, view):
            if kit_cell is None:
                continue
            ours = read_cell(lb.path, name).tables
            ref = read_cell(job.kit.liberty("tt", 25, 1.8), kit_cell).tables
            for k, t in ours.items():
                assert t.index_1.shape == t.index_2.shape == (13,)
                np.testing.assert_allclose(t.index_1[0::2], ref[k].index_1, rtol=1e-6)
                np.testing.assert_allclose(t.index_2[0::2], ref[k].index_2, rtol=1e-6)
                np.testing.assert_allclose(t.index_1, midpoint_index(ref[k].index_1), rtol=1e-6)
                np.testing.assert_allclose(t.index_2, midpoint_index(ref[k].index_2), rtol=1e-6)


def test_cells_without_counterpart_are_fanout_ranged_at_1v80(job):
    lb = _lib(job, "netlist", 1.8)
    text = lb.path.read_text()
    for name in NO_LAYOUT_CELLS:
        assert re.search(rf"\* {name}: fanout \[1, 16\]", text), name
        t = read_cell(lb.path, name).tables
        for tab in t.values():
            assert len(tab.index_1) >= 13 and len(tab.index_2) >= 13


def test_area_and_dont_use(job):
    """Cells with a layout carry the kit LEF area; stbuf an estimate said so; the _xt copies none,
    and dont_use (ABC would take a missing area as 1 and prefer them)."""
    text = _lib(job, "netlist", 1.8).path.read_text()

    def block(name):
        i = text.index(f'cell ("{name}")')
        return text[i:text.index("pin (", i)]
    for name in LAYOUT_CELLS:
        assert re.search(r"area : [0-9.]+;", block(name)) and "dont_use" not in block(name)
    assert "estimated: sky130_fd_sc_hd__buf_1 area x 8/4 devices" in block("gbw_stbuf_1")
    assert re.search(r"area : 7\.5\d*;", block("gbw_stbuf_1"))
    for name in ("gbw_inv_1_xt", "gbw_nand2_1_xt"):
        assert "dont_use : true;" in block(name) and "area :" not in block(name)


# ---- 1, 2. OpenSTA reads every Liberty; ABC maps with each, proven equivalent

@lib_params
def test_opensta_reads_liberty_clean(job, view, vdd_v, tmp_path):
    assert sta_read_liberty(_lib(job, view, vdd_v).path, tmp_path) == []


ABC_CASES = [pytest.param(view, vdd_v, marks=[pytest.mark.xfail(
    strict=True, reason="GAPS.md: ABC on the extracted Liberty: no buffer cell has a kit layout")]
    if view in ABC_GAPS else [], id=f"{view}-{vdd_v:.2f}V") for view, vdd_v in LIB_SPECS]


@pytest.mark.parametrize("view,vdd_v", ABC_CASES)
def test_abc_maps_with_liberty_proven_equivalent(job, view, vdd_v, tmp_path):
    res = yosys_abc_map(_lib(job, view, vdd_v).path, tmp_path)
    print(f"{view} {vdd_v:.2f} V: ABC mapped {res['cells']}")
    assert res["warnings"] == [] and res["abc_notes"] == []
    assert res["equivalent"] is True
    ours = {n for n, _ in _members(job, view, vdd_v)}
    assert set(res["cells"]) <= ours
    assert len(res["cells"]) >= min(4, len(ours)), res["cells"]       # every class it has, four at least


# ---- 3. against the kit's tables

KIT_CASES = [pytest.param(view, mset, cell, t, marks=[pytest.mark.xfail(
    strict=True, reason=f"GAPS.md: {view} {cell} {t} median vs kit <= {GATES['kit_median'][view]:.0%}, {mset} models")]
    if (view, mset, cell, t) in KIT_MEDIAN_GAPS else [], id=f"{view}-{mset}-{cell}-{t}")
    for view in ("netlist", "extracted") for mset in MODEL_SETS for cell in KIT_GATED_CELLS for t in TABLE_NAMES]


def _kit_lib(job, view, model_set):
    """The 1.80 V library of a view as run with a model set: the job's own, or its [kit_compare] rerun."""
    if model_set == job.model_set:
        return _lib(job, view, 1.8)
    return next(lb for lb in job.kit_compare[model_set] if lb.view == view and abs(lb.vdd_v - 1.8) < 1e-9)


def _kit_medians(lib_path, cell, job):
    kit_cell = dict(_cells(job.config))[cell]
    return median_abs(relative_errors(lib_path, cell, job.kit.liberty("tt", 25, 1.8), kit_cell))


@pytest.mark.parametrize("view,model_set,cell,table", KIT_CASES)
def test_median_error_vs_kit(job, view, model_set, cell, table):
    """Each model set is held to the same gate: neither is chosen because it passes."""
    lb = _kit_lib(job, view, model_set)
    assert f"models.set: {model_set}" in lb.path.read_text()[:20000]
    meds = _kit_medians(lb.path, cell, job)
    print(f"{view} {model_set} {cell} {table}: median |rel err| {100 * meds[table]:.2f} %")
    assert kit_median_failures(meds, GATES["kit_median"][view], f"{view} {cell}", tables=(table,)) == []


def test_extracted_without_diffusion_stress_fails_the_kit_gate(job):
    """Just past the limit: the extracted inv_1 as Magic writes it (sa = sb = 0, the stress effect
    off) misses the 10 % gate on cell_rise; with the layout's sa/sb the same netlist meets it."""
    lb = next(lb for lb in job.factors["extracted_magic"] if lb.view == "extracted")
    text = lb.path.read_text()
    assert "layout factor step extracted_magic" in text
    meds = _kit_medians(lb.path, "gbw_inv_1", job)
    bound = GATES["kit_median"]["extracted"]
    print(f"extracted inv_1, sa = sb = 0: cell_rise median {100 * meds['cell_rise']:.2f} % (bound {bound:.0%})")
    assert kit_median_failures(meds, bound, "extracted gbw_inv_1", tables=("cell_rise",)) != []
    with_lod = _kit_medians(_kit_lib(job, "extracted", job.model_set).path, "gbw_inv_1", job)
    assert kit_median_failures(with_lod, bound, "extracted gbw_inv_1", tables=("cell_rise",)) == []


def test_layout_factors_report(job):
    """report/layout_factors.txt: every step of both acceptance cells measured, under the run's
    model set and (netlist and extracted views) the other; each factor's effect the difference
    of the rows it names, from the kit comparison of those very libraries."""
    text = (job.out_dir / "report" / "layout_factors.txt").read_text()
    rows = [ln.split("\t") for ln in text.splitlines() if ln and not ln.startswith("#")]
    steps = {(r[0], r[1], r[2]): [float(v) for v in r[3:7]] for r in rows[1:] if r[0] != "cell" and len(r) >= 7
             and not r[1].startswith(("junction ", "sa/sb", "Magic", "model set"))}
    for cell in KIT_GATED_CELLS:
        for step in ("bare", "junctions", "netlist", "extracted", "extracted_magic"):
            assert (cell, step, "combined") in steps, (cell, step)
        for view in ("netlist", "extracted"):
            assert (cell, view, "ngspice") in steps
            # the row is the kit comparison of that library
            meds = _kit_medians(_kit_lib(job, view, "ngspice").path, cell, job)
            np.testing.assert_allclose(steps[(cell, view, "ngspice")], [100 * meds[t] for t in TABLE_NAMES], atol=0.006)
        effects = {(r[0], r[1]): [float(v) for v in r[3:7]] for r in rows if len(r) >= 7 and r[1] == "sa/sb, netlist"}
        want = np.subtract(steps[(cell, "netlist", "combined")], steps[(cell, "junctions", "combined")])
        np.testing.assert_allclose(effects[(cell, "sa/sb, netlist")], want, atol=0.011)


def test_kit_comparison_of_every_counterpart_cell_reported(job):
    """The other kit-counterpart cells are reported, not gated: every (cell, view, table) has a row."""
    txt = (job.out_dir / "report" / "kit_compare.txt").read_text()
    png = job.out_dir / "report" / "kit_compare.png"
    assert png.stat().st_size > 1000 and png.read_bytes()[:4] == b"\x89PNG"
    for view in ("netlist", "extracted"):
        for name, kit_cell in _members(job, view):
            if kit_cell is None:
                assert re.search(rf"{name}.*no kit counterpart", txt) or view == "extracted", name
                continue
            for t in TABLE_NAMES:
                assert re.search(rf"^{view} 1\.80 V, {job.model_set} models\t{name}\t{kit_cell}\t{t}\t[1-9]", txt,
                                 re.M), (name, view, t)
    for mset, libs in job.kit_compare.items():        # the other model set: the cells it ran
        for lb in libs:
            for name in lb.conditions:
                assert re.search(rf"^{lb.view} 1\.80 V, {mset} models\t{name}\t", txt, re.M), (name, lb.view, mset)


# ---- 4. playback: OpenSTA's value from the Liberty vs a fresh ngspice run, every arc

PLAYBACK_CASES = [pytest.param(view, vdd_v, cell, marks=[pytest.mark.xfail(
    strict=True, reason=f"GAPS.md: playback {view} {vdd_v:.2f} V {cell}")] if (view, vdd_v, cell) in PLAYBACK_GAPS else [],
    id=f"{view}-{vdd_v:.2f}V-{cell}")
    for view, vdd_v in LIB_SPECS for cell in _config_members(view, vdd_v)]


@pytest.mark.parametrize("view,vdd_v,cell", PLAYBACK_CASES)
def test_playback_off_grid(job, view, vdd_v, cell, tmp_path):
    lb, g = _lib(job, view, vdd_v), GATES["playback"]
    vcell = _view_cell(job, view, cell)
    df = playback(lb.path, cell, vcell, lb.vdd_v, lb.temp_c, job.config["corner"], job.kit, job.hdr,
                  tmp_path, n=g["points"], options=cfg.options_at(job.config["simulator"], lb.vdd_v))
    arcs = arcs_of(vcell)
    assert len(df) == g["points"] * len(TABLE_NAMES) * len(arcs)
    assert set(df["arc"]) == {a.name for a in arcs}
    t = read_cell(lb.path, cell).tables[(arcs[0].related_pin, arcs[0].pin, "cell_rise")]
    # off grid: more than 2 % from every grid line (checks.off_grid_points' spacing)
    assert (np.abs(df["slew_s"].to_numpy()[:, None] / t.index_1[None, :] - 1).min(1) > 0.02).all()
    assert (np.abs(df["load_f"].to_numpy()[:, None] / t.index_2[None, :] - 1).min(1) > 0.02).all()
    bound = np.maximum(g["rel"] * df["spice_s"].abs(), g["abs_s"])
    worst = df.assign(excess=df["err_s"].abs() / bound).sort_values("excess").iloc[-1]
    print(f"{lb.name} {cell}: worst playback {worst['arc']} {worst['table']} {100 * worst['rel_err']:+.2f} % "
          f"({worst['err_s'] / PS:+.3f} ps) at slew {worst['slew_s'] / PS:.4g} ps load {worst['load_f'] / FF:.4g} fF")
    failures = playback_failures(df, g["rel"], g["abs_s"])
    assert failures == [], "\n".join(failures)


# ---- 5. a path of six different cells: OpenSTA (committed SDC) vs ngspice; SDF round trip

def _path_supplies() -> list[float]:
    """1.80 V, 0.40 V, and the lowest supply step of the config whose library holds the path's six
    cells (the main job's 0.15 V; the CI sample's lowest steps hold three)."""
    path_cells = {st.cell for st in path_spec(1.8).stages}
    steps = [v for view, v in LIB_SPECS if view == "netlist" and path_cells <= set(_config_members(view, v))]
    return [1.8, 0.4] + ([min(steps)] if steps and min(steps) < 0.4 else [])


@pytest.mark.parametrize("vdd_v", _path_supplies(), ids=lambda v: f"{v:.2f}V")
def test_mixed_path_opensta_vs_ngspice(job, vdd_v, tmp_path):
    lb, spec = _lib(job, "netlist", vdd_v), path_spec(vdd_v)
    cells = {c.name: c for c in job.view_cells["netlist"]}
    assert len({st.cell for st in spec.stages}) >= 6
    res = path_check(lb.path, cells, spec, lb.vdd_v, lb.temp_c, job.config["corner"], job.kit, job.hdr, tmp_path,
                     options=cfg.options_at(job.config["simulator"], lb.vdd_v))
    for edge, r in res.items():
        print(f"{lb.name} mixed path input {edge}: OpenSTA {r['sta_s'] / PS:.2f} ps, ngspice "
              f"{r['spice_s'] / PS:.2f} ps, {100 * r['rel_err']:+.2f} %")
    assert path_failures(res, GATES["path"]["rel"]) == []
    sdf = res["rise"].get("sdf_failures", []) + res["fall"].get("sdf_failures", [])
    assert sdf == []


# ---- 6. planted faults, caught by value on the named arc

def _swap_tables(text: str, cell: str, related_pin: str, a: str, b: str) -> str:
    """The Liberty text with tables a and b of one cell's timing group on related_pin swapped."""
    i = text.index(f'cell ("{cell}")')
    j = text.index("\n    cell (", i) if "\n    cell (" in text[i:] else len(text)
    body = text[i:j]
    g = re.search(rf'timing \(\) \{{\s*related_pin : "{related_pin}";.*?\n            \}}', body, re.S)
    grp = g.group(0)
    ta = re.search(rf"{a} \(.*?\n                \}}", grp, re.S).group(0)
    tb = re.search(rf"{b} \(.*?\n                \}}", grp, re.S).group(0)
    new = grp.replace(ta, "\0A").replace(tb, ta.replace(a, b, 1)).replace("\0A", tb.replace(b, a, 1))
    return text[:i] + body.replace(grp, new) + text[j:]


def test_planted_nor2_rise_fall_swap_caught_on_that_arc(job, tmp_path):
    lb = _lib(job, "netlist", 1.8)
    tol = baseline.load_tolerances()
    t = read_cell(lb.path, "gbw_nor2_1").tables
    rise, fall = t[("A", "Y", "cell_rise")].values, t[("A", "Y", "cell_fall")].values
    # the swap must be visible: rise and fall differ beyond the delay tolerance at every point
    d = tol["delay"]
    assert (np.abs(rise - fall) > np.maximum(d.rel * np.abs(fall), d.abs)).all()
    bad = tmp_path / lb.path.name
    bad.write_text(_swap_tables(lb.path.read_text(), "gbw_nor2_1", "A", "cell_rise", "cell_fall"))
    flags = baseline.compare(baseline.load_rows(lb.path), baseline.load_rows(bad), tol)
    arcs = {(f.cell, f.arc) for f in flags}
    assert arcs == {("gbw_nor2_1", "A->Y negative_unate")}, arcs
    assert {f.table for f in flags} == {"cell_rise", "cell_fall"}


def test_planted_wrong_sense_on_nand2_b_caught_by_resimulation(job, tmp_path):
    lb = _lib(job, "netlist", 1.8)
    text = lb.path.read_text()
    i = text.index('cell ("gbw_nand2_1")')
    m = re.compile(r'(related_pin : "B";\s*timing_sense : )negative_unate').search(text, i)
    bad = tmp_path / lb.path.name
    bad.write_text(text[:m.start()] + m.group(1) + "positive_unate" + text[m.end():])
    cell = _view_cell(job, "netlist", "gbw_nand2_1")
    args = (lb.vdd_v, lb.temp_c, job.config["corner"], job.kit, job.hdr)
    msgs = sense_failures(bad, "gbw_nand2_1", cell, *args, tmp_path / "bad")
    assert len(msgs) == 1 and "B->Y" in msgs[0] and "positive_unate" in msgs[0] and "negative_unate" in msgs[0], msgs
    assert sense_failures(lb.path, "gbw_nand2_1", cell, *args, tmp_path / "good") == []


def test_planted_long_pulldown_refused_by_lvs_against_its_layout(tmp_path):
    """The same fault with the kit layout as the source of its device parameters: LVS names the
    device and the property, and nothing is characterised."""
    from guardbandwatch.flow import JobError
    config = load_config(CASES / "config_nand2_long_pulldown.toml")
    config["cells"][0]["device_params"] = "layout"
    with pytest.raises(JobError) as exc:
        run_job(tmp_path / "out", config)
    assert "gbw_nand2_1: LVS failed: MISMATCH, sky130_fd_pr__nfet_01v8 l: layout 0.15, schematic 0.3" in str(exc.value)
    assert exc.value.result.libraries == []


def test_planted_long_pulldown_caught_as_the_arcs_it_slows(job, tmp_path):
    """gbw_nand2_1 with its bottom pull-down NMOS (gate B) at L 0.30 um instead of 0.15, run
    through the bench: the output falls slower on both arcs (the series stack), so cell_fall and
    fall_transition of A->Y and B->Y are flagged, up, and named with their amount; the rise side
    (the parallel PMOS) is not the fault's to slow."""
    planted = read_netlist(CASES / "gbw_nand2_1_long_pulldown.spice")
    good = _view_cell(job, "netlist", "gbw_nand2_1")
    # the fault is the only difference: every other parameter is the job's own (from the layout)
    for d in good.devices:
        want = device_line_params(good.netlist, d.name)
        got = device_line_params(planted.netlist, d.name)
        assert got == (dict(want, l=0.30) if d.name == "XMNB" else want), d.name
    bad = run_job(tmp_path / "out", load_config(CASES / "config_nand2_long_pulldown.toml"))
    lib = bad.libraries[0].path.name
    ref = [r for r in job.rows if r.library == lib.removesuffix(".lib") and r.cell == "gbw_nand2_1"]
    assert ref
    flags = baseline.compare(ref, bad.rows, baseline.load_tolerances())
    lines = baseline.arc_summary(flags)
    print("\n".join(lines))
    moved = baseline.by_arc(flags)
    for arc in ("A->Y negative_unate", "B->Y negative_unate"):
        tables = moved.get(("gbw__tt_025C_1v80", "gbw_nand2_1", arc), set())
        assert {"cell_fall", "fall_transition"} <= tables, (arc, tables)
        pts = {t: [f for f in flags if f.arc == arc and f.table == t and f.level == "point"] for t in TABLE_NAMES}
        assert all(f.new > f.ref for f in pts["cell_fall"]), "a longer pull-down cannot make the output fall faster"
        # the fault is in the pull-down: the fall delay moves most
        worst = {t: max((abs(f.rel_change) for f in fs), default=0.0) for t, fs in pts.items()}
        assert worst["cell_fall"] > worst["cell_rise"], worst
    for arc in ("A->Y", "B->Y"):
        line = next(ln for ln in lines if f"gbw_nand2_1 {arc} negative_unate cell_fall" in ln)
        assert re.search(r": \+[0-9.]+ ps \(\+[0-9.]+ %\), up$", line), line


def test_every_timing_sense_agrees_with_resimulation(job, tmp_path):
    lb = _lib(job, "netlist", 1.8)
    msgs = []
    for name, _ in _cells(job.config):
        msgs += sense_failures(lb.path, name, _view_cell(job, "netlist", name), lb.vdd_v, lb.temp_c,
                               job.config["corner"], job.kit, job.hdr, tmp_path / name)
    assert msgs == []


# ---- the Schmitt buffer's hysteresis, as the job reports it (independent DC-vs-slow-ramp checks:
# tests/test_hysteresis.py)

def test_vtc_report_schmitt_hysteresis_and_static_cells(job):
    from guardbandwatch.hysteresis import hysteresis_failures
    g = GATES["hysteresis"]
    fails = []
    for lb in (lb for lb in job.libraries if lb.view == "netlist"):
        for name in (c.name for c, _ in members(lb.spec, [(c, k) for c, (_, k) in
                                                          zip(job.view_cells["netlist"], _cells(job.config))])):
            th = job.vtc[(lb.name, name)]
            if name == "gbw_stbuf_1":
                print(f"{lb.name} gbw_stbuf_1: up {th['up_v'] * 1e3:.1f} mV, down {th['down_v'] * 1e3:.1f} mV, "
                      f"hysteresis {th['hysteresis_v'] * 1e3:.1f} mV ({100 * th['hysteresis_v'] / lb.vdd_v:.1f} % of vdd)")
                # the specification: more than 10 % of VDD at 1.80 V; at 0.40 V reported, and its order kept
                fails += hysteresis_failures(th, lb.vdd_v, min_frac=g["min_frac_vdd"] if lb.vdd_v > 1 else 0.0,
                                             what=f"{lb.name} {name}")
            else:       # static CMOS: one threshold (a deck faking hysteresis would show here)
                fails += hysteresis_failures(th, lb.vdd_v, max_frac=0.01, what=f"{lb.name} {name}")
    assert fails == [], "\n".join(fails)
    txt = (job.out_dir / "report" / "vtc.txt").read_text()
    cells = [(c, k) for c, (_, k) in zip(job.view_cells["netlist"], _cells(job.config))]
    assert len([ln for ln in txt.splitlines() if ln.startswith("gbw__")]) == sum(
        len(members(lb.spec, cells)) for lb in job.libraries if lb.view == "netlist")


# ---- the library set from nominal down to Vmin: FO4 against supply; a label the tables do not have

def _fo4(job) -> dict:
    return {lb.vdd_v: fo4_delay_s(lb.path) for lb in job.libraries if lb.view == "netlist" and "gbw_inv_1" in lb.conditions}


def test_fo4_rises_at_every_step_down_and_a_planted_table_is_caught(job, tmp_path):
    """The inverter's FO4 delay from each netlist Liberty (vmin/fo4.py) rises as the supply falls;
    the same check on the set with one library's inverter tables scaled to just below the step
    above's (a table that does not slow at a lower supply) fails, naming that supply."""
    fo4 = _fo4(job)
    assert len(fo4) >= 3 and (job.out_dir / "report" / "fo4_vs_vdd.png").is_file()
    print("FO4 gbw_inv_1: " + ", ".join(f"{v:g} V {d:.4g} s" for v, d in sorted(fo4.items(), reverse=True)))
    assert monotonic_failures(fo4) == []
    vdds = sorted(fo4, reverse=True)
    hi, lo = vdds[1], vdds[2]
    lb = next(lb for lb in job.libraries if lb.view == "netlist" and lb.vdd_v == lo)
    factor = 0.99 * fo4[hi] / fo4[lo]           # every inverter delay of that library x factor
    planted = tmp_path / lb.path.name
    planted.write_text(_scale_cell_delays(lb.path.read_text(), "gbw_inv_1", factor))
    assert fo4_delay_s(planted) == pytest.approx(0.99 * fo4[hi], rel=1e-5)
    fails = monotonic_failures({**fo4, lo: fo4_delay_s(planted)})
    assert len(fails) == 1 and f"at {lo:g} V" in fails[0], fails


def _scale_cell_delays(text: str, cell: str, factor: float) -> str:
    """The Liberty text with one cell's table values and input-slew indexes (index_1) multiplied
    by factor: its delays and transitions scale, and the slews they are read at with them, so its
    FO4 delay (the chain's fixed point) scales by factor exactly."""
    i = text.index(f'cell ("{cell}")')
    j = text.index("\n    cell (", i) if "\n    cell (" in text[i:] else len(text)

    def scale(m):
        nums = re.sub(r"[-+0-9.eE]+", lambda x: f"{float(x.group()) * factor:.9g}", m.group(2))
        return m.group(1) + nums + m.group(3)
    body = re.sub(r"((?:values|index_1) \()(.*?)(\);)", scale, text[i:j], flags=re.S)
    return text[:i] + body + text[j:]


def _lowest_step(job):
    return min((lb for lb in job.libraries if lb.view == "netlist"), key=lambda lb: lb.vdd_v)


def test_planted_125c_label_on_tables_simulated_at_25c_caught_by_value(job, tmp_path):
    """The lowest supply step's Liberty relabelled 125 C (header and operating conditions), its
    tables as simulated at its own temperature: checks.label_failures re-simulates sampled points
    at the labelled condition with a deck of their own and fails it, naming the cell; the library
    as labelled passes."""
    lb, g = _lowest_step(job), GATES["playback"]
    vcell = _view_cell(job, "netlist", "gbw_inv_1")
    options = cfg.options_at(job.config["simulator"], lb.vdd_v)
    assert labelled_condition(lb.path) == (pytest.approx(lb.vdd_v), pytest.approx(lb.temp_c))
    args = (job.config["corner"], job.kit, job.hdr)
    good = label_failures(lb.path, "gbw_inv_1", vcell, *args, tmp_path / "good", LABEL_POINTS, g["rel"], g["abs_s"],
                          options)
    text = lb.path.read_text()
    t = f"{lb.temp_c:g}"
    bad_text = (text.replace(f"nom_temperature : {t};", "nom_temperature : 125;")
                .replace(f"temperature : {t};", "temperature : 125;"))
    bad = tmp_path / lb.path.name.replace("_025C_", "_125C_")
    bad.write_text(bad_text)
    assert labelled_condition(bad) == (pytest.approx(lb.vdd_v), 125.0)
    fails = label_failures(bad, "gbw_inv_1", vcell, *args, tmp_path / "bad", LABEL_POINTS, g["rel"], g["abs_s"], options)
    print(f"{bad.name}: {len(fails)} failure(s): {fails[:2]}")
    assert fails and all("gbw_inv_1" in f or "A->Y" in f for f in fails)
    assert good == [], good


LABEL_POINTS = 3          # sampled off-grid points per arc


# ---- 7. baseline against the committed one

def test_baseline_matches_committed(job):
    """The job's rows against the committed samples' rows of the same (library, cell): the CI
    sample's extracted library holds two of the samples' five cells."""
    ours = {(r.library, r.cell) for r in job.rows}
    ref = [r for r in baseline.load_rows(COMMITTED_BASELINE) if (r.library, r.cell) in ours]
    assert {(r.library, r.cell) for r in ref} == ours
    flags = baseline.compare(ref, job.rows, baseline.load_tolerances())
    assert flags == [], "\n".join(map(str, flags))
