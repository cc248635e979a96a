"""What moved, and why, without ngspice: provenance records, `--set`, causes and sensitivity tables.

Planted rows and records (SI, ps and fF built by hand): a point just past its class's tolerance
and one just inside, on each term (relative and absolute), with the records the same (the loud
"unexplained" verdict) or differing in a library field or in one cell's netlist (the cause named,
and only on the arcs it explains). The runs behind each attribution are tests/test_whatmoved_runs.py.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from guardbandwatch import baseline, config as cfg
from guardbandwatch.baseline import Row, load_tolerances, write_baseline
from guardbandwatch.config import ConfigError
from guardbandwatch.liberty import render_liberty
from guardbandwatch.provenance import causes, record, sensitivity
from guardbandwatch.tools import ENV

CASES = Path(__file__).resolve().parent / "cases"
PS, FF = 1e-12, 1e-15
TOL = load_tolerances()
LIB = "gbw__tt_025C_1v80"
PAST, INSIDE = 1.01, 0.99


def test_tolerance_figures_are_the_specified_ones():
    """The figures every planted case below sits just past or just inside."""
    assert (TOL["delay"].rel, TOL["delay"].abs / PS) == (0.01, 0.5)
    assert (TOL["transition"].rel, TOL["transition"].abs / PS) == (0.02, 1.0)
    assert (TOL["pin_capacitance"].rel, TOL["pin_capacitance"].abs / FF) == (0.01, 0.01)


# ---------------------------------------------------------------- records

def _record(**fields) -> dict:
    rec = {"view": "netlist", "corner": "tt", "vdd_v": "1.8", "temp_c": "25",
           "models": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "models.sha256": "a" * 64,
           "models.file[$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice]": "b" * 64,
           "ngspice": "ngspice-45", **record.options_applied({}), "simulator.steps_per_run": "4000",
           "kit.header": "sky130_fd_sc_hd__tt_025C_1v80.lib", "kit.header.sha256": "c" * 64,
           "deck[nldm.sp.j2]": "d" * 64, "cell[inv].netlist": "e" * 64, "cell[nand].netlist": "f" * 64}
    rec.update(fields)
    return record.ordered(rec)


def test_record_lines_round_trip_and_refuse_a_bad_line():
    rec = _record()
    assert record.parse(record.lines(rec), "x") == rec
    assert list(rec)[:4] == ["view", "corner", "vdd_v", "temp_c"]            # the reader's order
    with pytest.raises(ValueError, match="x: provenance line 'no separator' is not 'field: value'"):
        record.parse(["no separator"], "x")
    with pytest.raises(ValueError, match="a field is one word"):
        record.lines({"two words": "v"})


def test_options_applied_fill_ngspice_defaults_so_explicit_default_reads_alike():
    """reltol = 1e-3 written out is the same record as ngspice's default: no difference."""
    assert record.options_applied({}) == record.options_applied({"reltol": 1e-3, "METHOD": "trap"})
    got = record.options_applied({"reltol": 1e-4, "gmin": 1e-15})
    assert got["simulator.options.reltol"] == "0.0001" and got["simulator.options.gmin"] == "1e-15"
    assert got["simulator.options.method"] == "trap" and got["simulator.options.abstol"] == "1e-12"


def test_liberty_header_carries_the_record_and_it_reads_back(tmp_path):
    from guardbandwatch.kit import read_header, find_kit
    hdr = read_header(find_kit().header_liberty)
    rec = _record()
    text = render_liberty(name=LIB, hdr=hdr, corner="tt", vdd_v=1.8, temp_c=25, cells=[], comment="c",
                          provenance=rec, notes=["inv: an index note"])
    p = tmp_path / "x.lib"
    p.write_text(text)
    assert record.from_liberty(p) == rec
    assert " * inv: an index note" in text.splitlines()
    kit_lib = find_kit().header_liberty
    assert record.from_liberty(kit_lib) is None                 # the kit records none


def test_baseline_tsv_carries_each_librarys_record(tmp_path):
    rows = _rows({})
    recs = {LIB: _record(), "gbw__tt_025C_0v40": _record(vdd_v="0.4")}
    p = write_baseline(rows, tmp_path / "b.tsv", recs)
    assert record.from_tsv(p) == recs
    def text(rs):
        return [(r.key, f"{r.value:.10g}", f"{r.load_f or 0:.10g}") for r in rs]
    assert text(baseline.read_baseline(p)) == text(sorted(rows, key=lambda r: r.sort_key))


def test_template_hash_covers_the_macros_it_imports():
    """nldm.sp.j2 imports _control.j2: an edit of either changes the deck's record."""
    import hashlib
    h = hashlib.sha256()
    for name in ("nldm.sp.j2", "_control.j2"):
        h.update(f"{name}\n{(Path(ENV.loader.searchpath[0]) / name).read_text()}\n".encode())
    assert record.template_sha256("nldm.sp.j2") == h.hexdigest()
    assert record.template_sha256("nldm.sp.j2") != record.template_sha256("chain.sp.j2")


def test_model_files_follow_a_wrapper_through_pdk_root(tmp_path):
    """A model library that .lib's the kit's through $PDK_ROOT: every file ngspice reads is listed,
    the wrapper's own hash among them, and an edit of the wrapper changes it and the digest."""
    w = tmp_path / "models.lib.spice"
    w.write_text((CASES / "models_vth0.lib.spice").read_text())
    files = record.model_files(w, "tt")
    kit = record.model_files(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"), "tt")
    assert set(files) == set(kit) | {str(w.resolve())}
    assert all(v != "missing" for v in files.values())
    assert "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice" in files
    w.write_text(w.read_text().replace("= 0.0", "= 0.01"))
    edited = record.model_files(w, "tt")
    assert {k for k in files if files[k] != edited[k]} == {str(w.resolve())}
    assert record.digest(files) != record.digest(edited)


# ---------------------------------------------------------------- run --set

def _raw() -> dict:
    import tomllib
    return tomllib.loads(cfg.DEFAULT_CONFIG.read_text())


@pytest.mark.parametrize("assignment,path,value", [
    ("simulator.options.reltol=1e-4", ["simulator", "options", "reltol"], 1e-4),
    ("corner=ss", ["corner"], "ss"),
    ('corner="ss"', ["corner"], "ss"),
    ("simulator.steps_per_run=8000", ["simulator", "steps_per_run"], 8000),
    ("libraries[1].vdd_v=0.45", ["libraries", 1, "vdd_v"], 0.45),
    ("libraries[0].fanout=[1, 8]", ["libraries", 0, "fanout"], [1, 8]),
])
def test_parse_set(assignment, path, value):
    assert cfg.parse_set(assignment)[1:] == (path, value)


def test_set_changes_one_key_and_validates_like_the_file(tmp_path):
    base = cfg.validate(_raw(), cfg.PACKAGE)
    got = cfg.validate(cfg.apply_set(_raw(), "simulator.options.reltol=1e-4", tmp_path), cfg.PACKAGE)
    assert got["simulator"]["options"] == {"reltol": 1e-4}
    assert {k: v for k, v in got.items() if k != "simulator"} == {k: v for k, v in base.items() if k != "simulator"}
    got = cfg.validate(cfg.apply_set(_raw(), "libraries[1].vdd_v=0.45", tmp_path), cfg.PACKAGE)
    want = [lb["vdd_v"] for lb in base["libraries"]]
    want[1] = 0.45
    assert [lb["vdd_v"] for lb in got["libraries"]] == want
    # a file on the command line is taken from the current folder
    (tmp_path / "m.lib.spice").write_text(".lib tt\n.endl tt\n")
    got = cfg.validate(cfg.apply_set(_raw(), "models=m.lib.spice", tmp_path), cfg.PACKAGE)
    assert got["models"] == str((tmp_path / "m.lib.spice").resolve())


@pytest.mark.parametrize("assignment,key,says", [
    ("simulator.options.reltoll=1e-4", "simulator.options.reltoll", "did you mean reltol?"),
    ("coner=ss", "coner", "unknown key"),
    ("libraries[17].vdd_v=1", "--set libraries[17]", "no element 17 (the config has 12)"),
    ("libraries[0].vdd_v=-1", "libraries[0].vdd_v", "V is no supply"),
    ("simulator.steps_per_run=100", "simulator.steps_per_run", "no step count"),
    ("models=nosuch.spice", "models", "no such file"),
    ("reltol", "--set", "is not KEY=VALUE"),
    ("simulator..reltol=1", "--set simulator..reltol", "is not a key name"),
])
def test_bad_set_is_a_config_error_naming_the_key(assignment, key, says, tmp_path):
    with pytest.raises(ConfigError) as e:
        cfg.validate(cfg.apply_set(_raw(), assignment, tmp_path), cfg.PACKAGE)
    assert e.value.key == key and says in str(e.value), str(e.value)


@pytest.mark.parametrize("change,says", [
    ("corner=ss", "not a simulator setting"),
    ("simulator.options.reltoll=1e-4", "not an ngspice option"),
])
def test_sensitivity_changes_are_simulator_settings_validated_like_the_file(change, says):
    raw = _raw()
    raw["sensitivity"] = {"changes": [change]}
    with pytest.raises(ConfigError) as e:
        cfg.validate(raw, cfg.PACKAGE)
    assert e.value.key == "sensitivity.changes[0]" and says in str(e.value), str(e.value)


def test_sensitivity_of_the_default_is_the_specified_changes():
    """reltol 1e-3 -> 1e-4, gmin 1e-12 -> 1e-15, trap -> gear, the measured run's maximum step halved,
    and the low-supply gmin a decade lower (1e-18 -> 1e-19: where the result no longer moves);
    on the libraries at 1.80 V, 0.40 V and the two lowest steps."""
    c = cfg.load()
    assert c["sensitivity"]["changes"] == ["simulator.options.reltol=1e-4", "simulator.options.gmin=1e-15",
                                           "simulator.options.method=gear", "simulator.steps_per_run=8000",
                                           "simulator.low_supply.options.gmin=1e-19"]
    assert c["sensitivity"]["supplies"] == [1.80, 0.40, 0.15, cfg.VMIN_SUPPLY]
    assert c["simulator"]["steps_per_run"] == 8000 // 2
    low = {"below_v": 0.55, "options": {"gmin": 1e-18, "abstol": 1e-18}}
    assert c["simulator"]["low_supply"] == low
    v = [cfg.variant(c, ch)["simulator"] for ch in c["sensitivity"]["changes"]]
    assert [s["options"] for s in v[:3]] == [{"reltol": 1e-4}, {"gmin": 1e-15}, {"method": "gear"}]
    assert v[3] == {"options": {}, "steps_per_run": 8000, "low_supply": low}
    assert v[4]["low_supply"] == {"below_v": 0.55, "options": {"gmin": 1e-19, "abstol": 1e-18}}


# ---------------------------------------------------------------- causes, planted

def _rows(moves: dict, library: str = LIB) -> list[Row]:
    """cell_rise of two cells (inv A->Y, nand A->Y and B->Y) at 3x3 points, 100 ps each (inv 40 ps
    at [0,0]), and one pin capacitance per input (2 fF); moves: (cell, arc, i, j) or (cell, pin) ->
    new value (SI)."""
    rows = []
    for cell, arcs, pins in (("inv", ["A->Y negative_unate"], ["A"]),
                             ("nand", ["A->Y negative_unate", "B->Y negative_unate"], ["A", "B"])):
        for pin in pins:
            rows.append(Row(library, cell, pin, "capacitance", "value", None, None, None, None, "pin_capacitance",
                            moves.get((cell, pin), 2 * FF), "F"))
        for arc in arcs:
            for i, slew in enumerate((10 * PS, 100 * PS, 1000 * PS)):
                for j, load in enumerate((1 * FF, 10 * FF, 100 * FF)):
                    v = 40 * PS if (cell, i, j) == ("inv", 0, 0) else 100 * PS
                    rows.append(Row(library, cell, arc, "cell_rise", "values", i, j, slew, load, "delay",
                                    moves.get((cell, arc, i, j), v), "s"))
    return rows


def _side(rows, recs) -> causes.Side:
    return causes.Side("x", rows, recs)


# Just past / just inside each term of the delay class: at 100 ps the relative term governs (1 % =
# 1 ps, above the 0.5 ps floor); at 40 ps the absolute one does (0.5 ps = 1.25 %).
MOVES = {
    "rel_past": (("inv", "A->Y negative_unate", 1, 1), 100 * PS * (1 + PAST * 0.01), True),
    "rel_inside": (("inv", "A->Y negative_unate", 1, 1), 100 * PS * (1 + INSIDE * 0.01), False),
    "rel_past_down": (("inv", "A->Y negative_unate", 1, 1), 100 * PS * (1 - PAST * 0.01), True),
    "rel_inside_down": (("inv", "A->Y negative_unate", 1, 1), 100 * PS * (1 - INSIDE * 0.01), False),
    "abs_past": (("inv", "A->Y negative_unate", 0, 0), 40 * PS + PAST * 0.5 * PS, True),
    "abs_inside": (("inv", "A->Y negative_unate", 0, 0), 40 * PS + INSIDE * 0.5 * PS, False),
    "cap_past": (("inv", "A"), 2 * FF * (1 + PAST * 0.01), True),
    "cap_inside": (("inv", "A"), 2 * FF * (1 + INSIDE * 0.01), False),
}


@pytest.mark.parametrize("name", MOVES)
def test_same_records_moved_value_is_unexplained_and_inside_is_silent(name, tmp_path, capsys):
    """Records identical on both sides: a point just past its tolerance (either term, either way)
    is 'unexplained: same inputs, different numbers', exit 1; just inside: nothing, exit 0."""
    key, value, flagged = MOVES[name]
    recs = {LIB: _record()}
    v = causes.explain(_side(_rows({}), recs), _side(_rows({key: value}), recs), TOL)
    assert [f.cell for f in v.flags] == (["inv"] if flagged else [])
    assert [f for f in v.unexplained] == v.flags
    ref, new = write_baseline(_rows({}), tmp_path / "r.tsv", recs), write_baseline(_rows({key: value}),
                                                                                   tmp_path / "n.tsv", recs)
    capsys.readouterr()
    assert baseline.main(["compare", str(ref), str(new)]) == (1 if flagged else 0)
    out = capsys.readouterr().out.splitlines()
    if flagged:
        assert out[-2].startswith("UNEXPLAINED: same inputs, different numbers: 1 flag(s)"), out
        assert any(ln.startswith("  unexplained: same inputs, different numbers") for ln in out), out
    else:
        assert out == ["provenance, REF -> NEW:", "  no provenance change",
                       "no provenance change; nothing moved beyond tolerance"]


def test_library_field_explains_every_moved_arc_of_that_library_only():
    """reltol differs in one of two libraries; a point moves in each: the one in the library
    with the difference is its cause, the other is unexplained (one item fails, the rest pass)."""
    other = "gbw__tt_025C_0v40"
    moved = {("nand", "B->Y negative_unate", 2, 2): 103 * PS}
    ref = _side(_rows({}) + _rows({}, other), {LIB: _record(), other: _record(vdd_v="0.4")})
    new = _side(_rows(moved) + _rows(moved, other),
                {LIB: _record(**{"simulator.options.reltol": "0.02"}), other: _record(vdd_v="0.4")})
    v = causes.explain(ref, new, TOL)
    assert len(v.flags) == 2
    (g,) = v.group_of("simulator.options.reltol")
    assert g.cause == (causes.Diff("simulator.options.reltol", "0.001", "0.02"),)
    assert [(f.library, f.cell, f.arc, f.i, f.j) for f in g.flags] == [(LIB, "nand", "B->Y negative_unate", 2, 2)]
    assert [(f.library, f.cell) for f in v.unexplained] == [(other, "nand")]
    assert "  cause: simulator.options.reltol: 0.001 -> 0.02  [gbw__tt_025C_1v80]" in v.lines()


def test_cell_netlist_explains_its_own_cells_arcs_only():
    """inv's netlist hash differs; points move in inv and in nand: inv's flags are attributed to
    its netlist, nand's are unexplained."""
    moved = {("inv", "A->Y negative_unate", 2, 0): 110 * PS, ("nand", "A->Y negative_unate", 2, 0): 110 * PS}
    v = causes.explain(_side(_rows({}), {LIB: _record()}),
                       _side(_rows(moved), {LIB: _record(**{"cell[inv].netlist": "9" * 64})}), TOL)
    (g,) = v.group_of("cell[inv].netlist")
    assert [f.cell for f in g.flags] == ["inv"] and g.cause == (causes.Diff("cell[inv].netlist", "e" * 64, "9" * 64),)
    assert [f.cell for f in v.unexplained] == ["nand"]
    assert v.verdict().startswith("UNEXPLAINED")


def test_change_that_moved_nothing_is_reported_exit_0(tmp_path, capsys):
    recs_a, recs_b = {LIB: _record()}, {LIB: _record(**{"simulator.options.method": "gear"})}
    v = causes.explain(_side(_rows({}), recs_a), _side(_rows({}), recs_b), TOL)
    assert v.flags == [] and v.changed
    assert v.quiet == [((causes.Diff("simulator.options.method", "trap", "gear"),), [LIB])]
    assert v.lines()[-2:] == ["changed, nothing moved: simulator.options.method: trap -> gear  [gbw__tt_025C_1v80]",
                              "provenance changed; nothing moved beyond tolerance (a change that did not matter)"]
    ref, new = write_baseline(_rows({}), tmp_path / "r.tsv", recs_a), write_baseline(_rows({}), tmp_path / "n.tsv",
                                                                                     recs_b)
    capsys.readouterr()
    assert baseline.main(["compare", str(ref), str(new)]) == 0
    assert "    simulator.options.method: trap -> gear" in capsys.readouterr().out.splitlines()


def test_direction_is_per_arc_and_never_min_for_max():
    """Every point of inv up 5 % and every point of nand down 5 %: 'up' and 'down' per arc."""
    moves = {(c, a, i, j): (40 if (c, i, j) == ("inv", 0, 0) else 100) * PS * (1.05 if c == "inv" else 0.95)
             for c, arcs in (("inv", ["A->Y negative_unate"]), ("nand", ["A->Y negative_unate", "B->Y negative_unate"]))
             for a in arcs for i in range(3) for j in range(3)}
    v = causes.explain(_side(_rows({}), {LIB: _record()}),
                       _side(_rows(moves), {LIB: _record(corner="ss")}), TOL)
    lines = [ln for ln in v.lines() if "cell_rise" in ln]
    assert len(lines) == 3
    assert lines[0].endswith(", up") and "inv" in lines[0]
    assert all(ln.endswith(", down") and "nand" in ln for ln in lines[1:])


@pytest.mark.parametrize("ref_name,new_name,paired", [
    ("gbw__tt_025C_1v80", "gbw__ss_025C_1v80", True),
    ("gbw__tt_025C_1v80_extracted", "gbw__ss_025C_1v80_extracted", True),
    ("gbw__tt_025C_1v80", "gbw__tt_025C_1v60", True),
    ("gbw__tt_025C_1v80", "gbw__tt_n40C_1v80", True),
    ("devices__tt", "devices__ss", True),
    ("gbw__tt_025C_1v80", "gbw__ss_100C_1v60", False),          # three things changed
    ("gbw__tt_025C_1v80", "gbw__ss_025C_1v80_extracted", False),  # another view
    ("gbw__tt_025C_1v80", "xyz__ss_025C_1v80", False),          # another prefix
])
def test_one_change_renames_pair_libraries(ref_name, new_name, paired):
    assert causes.pair_renamed({ref_name}, {new_name}) == ({ref_name: new_name} if paired else {})


def test_two_candidates_pair_neither():
    assert causes.pair_renamed({"gbw__tt_025C_1v80"}, {"gbw__ss_025C_1v80", "gbw__ff_025C_1v80"}) == {}


def test_renamed_library_is_compared_and_its_corner_named():
    moves = {("inv", "A->Y negative_unate", 1, 1): 130 * PS}
    v = causes.explain(_side(_rows({}), {LIB: _record()}),
                       _side(_rows(moves, "gbw__ss_025C_1v80"), {"gbw__ss_025C_1v80": _record(corner="ss")}), TOL)
    assert v.renamed == {LIB: "gbw__ss_025C_1v80"}
    assert [(f.library, f.level, f.cell) for f in v.flags] == [(LIB, "point", "inv")]
    assert v.groups[0].cause == (causes.Diff("corner", "tt", "ss"),)
    assert "  library gbw__tt_025C_1v80 compared with gbw__ss_025C_1v80" in v.lines()


def test_files_in_a_cause_are_counted_beyond_three():
    files = tuple(causes.Diff(f"models.file[f{k}]", old, new)
                  for k, (old, new) in enumerate([("a", "b"), ("a", "b"), ("a", None), (None, "b"), (None, "b")]))
    assert causes.describe((causes.Diff("models", "x", "y"),) + files) == \
        "models: x -> y; model files: 2 changed, 1 only in REF, 2 only in NEW"
    assert causes.describe(files[:2]) == "models.file[f0]: a -> b; models.file[f1]: a -> b"


# ---------------------------------------------------------------- sensitivity table

def test_sensitivity_drifts_median_worst_and_beyond():
    """One delay point just past both terms (+1.01 ps on 100 ps), one just inside (+0.99 %), the
    rest unmoved: worst, median and the count beyond tolerance per class."""
    moves = {("nand", "B->Y negative_unate", 2, 2): 100 * PS * (1 + PAST * 0.01),
             ("inv", "A->Y negative_unate", 1, 2): 100 * PS * (1 + INSIDE * 0.01),
             ("nand", "B"): 2 * FF * (1 - PAST * 0.01)}
    ds = {d.klass: d for d in sensitivity.drifts("x=1", _rows({}), _rows(moves), TOL)}
    d = ds["delay"]
    assert (d.points, d.beyond, d.worst_at) == (27, 1, "nand B->Y negative_unate cell_rise values[2,2] "
                                                       "slew_s=1e-09 load_f=1e-13")
    assert d.worst_rel == pytest.approx(0.0101, rel=1e-9, abs=0) and d.median_abs_rel == 0
    assert d.worst_abs / PS == pytest.approx(1.01, rel=1e-9, abs=0)
    c = ds["pin_capacitance"]
    assert (c.points, c.beyond, c.worst_at) == (3, 1, "nand B capacitance value")
    assert c.worst_rel == pytest.approx(-0.0101, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="not the main job's"):
        sensitivity.drifts("x=1", _rows({}), _rows({})[1:], TOL)


def test_sensitivity_tsv_reads_back(tmp_path):
    ds = sensitivity.drifts("x=1", _rows({}), _rows({("inv", "A"): 2.1 * FF}), TOL)
    sensitivity.write(ds, ["inv", "nand"], tmp_path)
    assert sensitivity.read(tmp_path / sensitivity.TSV) == [
        sensitivity.Drift(d.change, d.library, d.klass, d.points, float(f"{d.median_abs_rel:.4g}"),
                          float(f"{d.worst_rel:.4g}"), float(f"{d.worst_abs:.4g}"), d.unit, d.beyond, d.worst_at)
        for d in ds]
