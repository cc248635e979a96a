"""What moved, and why, on real runs: `run --set` one change at a time, each compared with a base run.

tests/cases/config_whatmoved.toml (inv_1, one 1.80 V library on the kit cell's index and its
midpoints) runs once as it is (the base), then once per change through the
command line, `run --set KEY=VALUE --baseline BASE`, as a user asks "what moves if I change X".
Each test asserts the cause named (field, both values) and the arcs it names, not only the exit
code; the model-file move is checked against an independent two-deck run.

The reltol change measured to move an arc beyond tolerance at 1.80 V (inv_1, its netlist with the
kit layout's device parameters): 1e-3 -> 2e-2 moves none; 1e-3 -> 5e-2 (and 1e-1 alike) moves 8
cell_fall points, the worst at the slowest slew and lightest load (+4.64 %, +1.215 ps of 26.2 ps).
"""
from __future__ import annotations

import dataclasses
import hashlib
import os
import re
import shutil
from pathlib import Path

import pytest

from guardbandwatch import baseline, independent
from guardbandwatch.baseline import Tolerance, load_tolerances
from guardbandwatch.cells import read_cell
from guardbandwatch.kit import find_kit, read_header
from guardbandwatch.checks import move_failures
from guardbandwatch.provenance import causes, record
from guardbandwatch.tolerances import gates
from conftest import cli_run

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "config_whatmoved.toml"
LIB = "gbw__tt_025C_1v80"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE_MODELS = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
RELTOL_MOVES = "simulator.options.reltol=0.05"   # moves 8 cell_fall points of the inverter (0.02 none)
ZERO = {k: Tolerance(0.0, 0.0, t.unit) for k, t in load_tolerances().items()}


class Runs:
    """Runs of CONFIG in one folder, each made once (by name) through the command line."""

    def __init__(self, root: Path):
        self.root, self.done = root, {}

    def get(self, name: str, *args: str, expect: int | None = None) -> Path:
        if name not in self.done:
            out = self.root / name
            p = cli_run("run", "--config", str(CONFIG), "--out", str(out), "--quiet", *args, timeout=1200)
            assert p.returncode in (0, 1), (name, p.returncode, p.stdout[-3000:], p.stderr[-3000:])
            self.done[name] = (out, p)
        out, p = self.done[name]
        if expect is not None:
            assert p.returncode == expect, (name, p.stdout[-3000:])
        return out

    def base(self) -> Path:
        return self.get("base", "--no-baseline", expect=0)

    def changed(self, name: str, change: str, expect: int) -> Path:
        return self.get(name, "--baseline", str(self.base()), "--set", change, expect=expect)


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> Runs:
    return Runs(tmp_path_factory.mktemp("whatmoved"))


def _verdict(ref: Path, new: Path, tolerances=None) -> causes.Verdict:
    return causes.explain(causes.load_side(ref), causes.load_side(new), tolerances or load_tolerances())


def _whatmoved(out: Path) -> list[str]:
    return (out / "report" / "whatmoved.txt").read_text().splitlines()


def _arcs(flags) -> set:
    return {(f.cell, f.arc, f.table) for f in flags}


def test_same_inputs_twice_no_flags_and_no_provenance_change(runs):
    again = runs.get("again", "--baseline", str(runs.base()), expect=0)
    lines = _whatmoved(again)
    assert lines[:2] == ["provenance, REF -> NEW:", "  no provenance change"], lines
    assert lines[-1] == "no provenance change; nothing moved beyond tolerance"
    assert (again / "report" / "baseline_flags.tsv").read_text().count("\n") == 1        # its header only
    # bit-identical: the same inputs give the same Liberty, provenance included
    assert (again / "liberty" / f"{LIB}.lib").read_bytes() == (runs.base() / "liberty" / f"{LIB}.lib").read_bytes()


def test_record_names_what_the_run_read(runs):
    """The base run's record: view, corner, supply, temperature, the kit's combined models with
    every file they read hashed, ngspice, the options as applied, the kit header, the decks and
    each cell's netlist; each run's params.json holds its own."""
    rec = record.from_liberty(runs.base() / "liberty" / f"{LIB}.lib")
    assert {k: rec[k] for k in ("view", "corner", "vdd_v", "temp_c", "models", "models.set")} == {
        "view": "netlist", "corner": "tt", "vdd_v": "1.8", "temp_c": "25", "models": COMBINED, "models.set": "combined"}
    files = {k[len("models.file["):-1]: v for k, v in rec.items() if k.startswith("models.file[")}
    kit = Path(os.path.expandvars(COMBINED))
    assert files[COMBINED] == hashlib.sha256(kit.read_bytes()).hexdigest()
    fet = "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
    assert files[fet] == hashlib.sha256(Path(os.path.expandvars(fet)).read_bytes()).hexdigest()
    assert rec["models.sha256"] == record.digest(files)
    assert rec["ngspice"].startswith("ngspice-45")
    assert rec["simulator.options.reltol"] == "0.001" and rec["simulator.options.method"] == "trap"
    assert rec["simulator.steps_per_run"] == "4000"
    hdr = find_kit().header_liberty
    assert (rec["kit.header"], rec["kit.header.sha256"]) == (hdr.name, hashlib.sha256(hdr.read_bytes()).hexdigest())
    assert rec["deck[nldm.sp.j2]"] == record.template_sha256("nldm.sp.j2")
    for cell in ("gbw_inv_1",):     # the netlist simulated: ours with its kit layout's device parameters
        netlist = runs.base() / "runs" / f"layout_{cell}" / "params" / f"{cell}.spice"
        assert rec[f"cell[{cell}].netlist"] == hashlib.sha256(netlist.read_bytes()).hexdigest()
        assert rec[f"cell[{cell}].device_params"].startswith("kit layout sky130_fd_sc_hd__inv_1: ")
    import json
    run = json.loads((runs.base() / "runs" / "nldm_netlist_gbw_inv_1" / "params.json").read_text())["provenance"]
    assert run["deck[nldm.sp.j2]"] == rec["deck[nldm.sp.j2]"] and run["corner"] == "tt"
    assert run[f"file[{COMBINED}]"] == files[COMBINED] and run["vdd_v"] == "1.8"


def test_reltol_moves_are_attributed_to_it_with_both_values(runs):
    new = runs.changed("reltol", RELTOL_MOVES, expect=1)
    v = _verdict(runs.base(), new)
    assert [g.cause for g in v.groups] == [(causes.Diff("simulator.options.reltol", "0.001", "0.05"),)]
    assert _arcs(v.flags) == {("gbw_inv_1", "A->Y negative_unate", "cell_fall")}
    lines = _whatmoved(new)
    assert "  cause: simulator.options.reltol: 0.001 -> 0.05  [gbw__tt_025C_1v80]" in lines
    assert sum("cell_fall: 8/169 points moved, worst at slew 1.5 ns, load 0.5 fF" in ln for ln in lines) == 1


def test_gear_is_named_and_whatever_moved_listed(runs):
    """trap -> gear moves nothing beyond tolerance at 1.80 V: said so, exit 0; every point it
    moved at all (tolerance zero) is attributed to the method, none unexplained."""
    new = runs.changed("gear", "simulator.options.method=gear", expect=0)
    assert "changed, nothing moved: simulator.options.method: trap -> gear  [gbw__tt_025C_1v80]" in _whatmoved(new)
    v = _verdict(runs.base(), new, ZERO)
    assert len(v.flags) > 100 and not v.unexplained
    assert [g.cause for g in v.groups] == [(causes.Diff("simulator.options.method", "trap", "gear"),)]
    assert {t for _, _, t in _arcs(v.flags)} >= {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


def test_corner_ss_slows_every_delay_arc_attributed_to_the_corner(runs):
    new = runs.changed("ss", "corner=ss", expect=1)
    v = _verdict(runs.base(), new)
    assert v.renamed == {LIB: "gbw__ss_025C_1v80"}
    (g,) = v.groups
    assert causes.Diff("corner", "tt", "ss") in g.cause and "models.sha256" in g.fields
    delay_arcs = {(r.cell, r.arc, r.table) for r in baseline.load_rows(runs.base()) if r.klass == "delay"}
    assert len(delay_arcs) == 2
    assert {a for a in _arcs(v.flags) if a[2] in ("cell_rise", "cell_fall")} == delay_arcs
    # slower on every arc, at every point: never a min for a max, never a sign slip
    ref = {r.key: r.value for r in baseline.load_rows(runs.base()) if r.klass == "delay"}
    ss = {r.key[1:]: r.value for r in baseline.load_rows(new) if r.klass == "delay"}
    assert len(ss) == len(ref) == 2 * 169 and all(ss[k[1:]] > x for k, x in ref.items())
    summary = [ln for ln in _whatmoved(new) if re.search(r"cell_(rise|fall): 169/169 points moved", ln)]
    assert len(summary) == 2 and all(ln.endswith(", up") for ln in summary)


def test_model_file_change_named_with_both_hashes_and_measured_independently(runs, tmp_path):
    """combined -> libs.tech/ngspice: the cause is the model library, with both digests; the
    inverter's cell_rise at the kit's largest load and slew moves by what two independent decks
    (independent.arc_point, one per model library) measure, within 1 %."""
    new = runs.changed("ngspice_models", f"models={NGSPICE_MODELS}", expect=1)
    v = _verdict(runs.base(), new)
    (g,) = v.groups
    a, b = record.from_liberty(runs.base() / "liberty" / f"{LIB}.lib"), record.from_liberty(new / "liberty" / f"{LIB}.lib")
    assert causes.Diff("models", COMBINED, NGSPICE_MODELS) in g.cause
    assert causes.Diff("models.sha256", a["models.sha256"], b["models.sha256"]) in g.cause
    assert re.fullmatch(r"[0-9a-f]{64}", a["models.sha256"]) and a["models.sha256"] != b["models.sha256"]
    assert ("gbw_inv_1", "A->Y negative_unate", "cell_rise") in _arcs(v.flags)
    key = lambda rows: {r.key: r for r in rows if r.cell == "gbw_inv_1" and r.table == "cell_rise"
                        and r.quantity == "values" and r.i == r.j == 12}
    (k, r0), = key(baseline.load_rows(runs.base())).items()
    r1 = key(baseline.load_rows(new))[k]
    kit, hdr = find_kit(), read_header(find_kit().header_liberty)
    cell = read_cell(runs.base() / "runs" / "layout_gbw_inv_1" / "params" / "gbw_inv_1.spice")   # as simulated
    ng = dataclasses.replace(kit, models_lib=Path(os.path.expandvars(NGSPICE_MODELS)))
    x = independent.arc_point(cell, "A", "Y", kit, hdr, "tt", 1.8, 25, r0.slew_s, r0.load_f, tmp_path / "combined")
    y = independent.arc_point(cell, "A", "Y", ng, hdr, "tt", 1.8, 25, r0.slew_s, r0.load_f, tmp_path / "ngspice")
    assert abs(y["cell_rise"] - x["cell_rise"]) > 50e-12           # a move worth measuring (-120 ps)
    assert move_failures("inv_1 cell_rise, combined -> ngspice models", (r0.value, r1.value),
                         (x["cell_rise"], y["cell_rise"]), gates()["move"]["rel"]) == []


def test_model_file_edited_under_the_same_name_is_caught_by_its_hash(runs, tmp_path):
    w = runs.root / "models_vth0.lib.spice"
    shutil.copy(CASES / "models_vth0.lib.spice", w)
    before = runs.get("models_before", "--no-baseline", "--set", f"models={w}", expect=0)
    sha0 = hashlib.sha256(w.read_bytes()).hexdigest()
    w.write_text(w.read_text().replace("sw_vth0_sky130_fd_pr__nfet_01v8 = 0.0", "sw_vth0_sky130_fd_pr__nfet_01v8 = 0.02"))
    sha1 = hashlib.sha256(w.read_bytes()).hexdigest()
    after = runs.get("models_after", "--baseline", str(before), "--set", f"models={w}", expect=1)
    v = _verdict(before, after)
    (g,) = v.groups
    assert g.fields == {f"models.file[{w.resolve()}]", "models.sha256"}       # the same name: not `models`
    assert causes.Diff(f"models.file[{w.resolve()}]", sha0, sha1) in g.cause
    # a 20 mV higher NMOS threshold: every falling output (pulled down by the NMOS) is slower
    assert ("gbw_inv_1", "A->Y negative_unate", "cell_fall") in _arcs(v.flags)
    assert all(f.new > f.ref for f in v.flags if f.table == "cell_fall")


def test_hand_edited_liberty_value_is_unexplained_exit_1(runs, tmp_path):
    """One cell_rise value of the base Liberty x1.05 with its provenance untouched: the loud verdict."""
    src = runs.base() / "liberty" / f"{LIB}.lib"
    text = src.read_text()
    c0 = text.index('cell ("gbw_inv_1")')
    v0 = text.index("values (", text.index("cell_rise (", c0))
    row = re.compile(r'"([^"]*)"').search(text, v0)
    nums = row[1].split(", ")
    nums[3] = f"{float(nums[3]) * 1.05:.7g}"
    edited = tmp_path / f"{LIB}.lib"
    edited.write_text(text[:row.start(1)] + ", ".join(nums) + text[row.end(1):])
    p = cli_run("compare", str(src), str(edited))
    assert p.returncode == 1, p.stdout
    lines = p.stdout.splitlines()
    assert lines[-2] == ("UNEXPLAINED: same inputs, different numbers: 1 flag(s) with no provenance difference "
                         "(a nondeterminism, or a file edited by hand)")
    assert "  no provenance change" in lines
    v = _verdict(src, edited)
    assert [(f.cell, f.table, f.i, f.j) for f in v.unexplained] == [("gbw_inv_1", "cell_rise", 0, 3)]
