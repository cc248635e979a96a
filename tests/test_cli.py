"""The command line: bad input refused before anything is created, exit codes, progress, --help.

Every bad input of the config (tests/cases/config_*.toml, each a valid config with one
defect) must give exit 2, ONE line on stderr naming the key and the valid choices, no
traceback, and no output folder. The exit codes 0, 1 and 3 come from real runs of a small
config (one cell, one library, one ngspice deck); 0 and 1 are the same finished run resumed
(every run folder reused) against its own baseline and a copy with one point moved.
"""
from __future__ import annotations

import csv
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from guardbandwatch import COMMITTED_BASELINE, baseline, config as cfg, tools
from guardbandwatch import __main__ as cli
from guardbandwatch.kit import find_kit, read_cell
from conftest import cli_run

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "config_small.toml"
EXIT_CODES = {"0": "ok", "1": "moved", "2": "bad input", "3": "simulation failure", "4": "internal error",
              "130": "interrupted"}


def _one_line(p: subprocess.CompletedProcess) -> str:
    assert "Traceback" not in p.stderr, p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert lines[0].startswith("guardbandwatch: "), lines[0]
    return lines[0]


# ---------------------------------------------------------------- bad config: exit 2, one line

# case file -> (key named, the valid choices that line must list)
BAD_CONFIGS = {
    "config_unknown_key": ("libraries[1].veiw", "valid: cells, fanout, index, temp_c, vdd_v, view"),
    # ranged_like: a top key, for the cells without kit_cell
    "config_unknown_top_key": ("coner", "valid: cells, corner, devices, kit_compare, libraries, library_prefix, models, ranged_like, reference_corner, sensitivity, simulator"),
    "config_wrong_type": ("libraries[0].vdd_v", "valid: a finite number"),
    "config_unknown_index": ("libraries[0].index", "valid: kit, fanout"),
    "config_unknown_view": ("libraries[0].view", "valid: netlist, extracted"),
    "config_fanout_missing": ("libraries[0].fanout", "valid: [lo, hi]"),
    "config_fanout_bad": ("libraries[0].fanout", "valid: [lo, hi]"),
    "config_missing_netlist": ("cells[0].netlist", f"relative to the config file's folder {CASES}"),
    "config_unknown_kit_cell": ("cells[0].kit_cell", "closest kit cells: sky130_fd_sc_hd__inv_8"),
    "config_vdd_zero": ("libraries[0].vdd_v", "valid: a number of volts > 0"),
    "config_vdd_negative": ("libraries[0].vdd_v", "valid: a number of volts > 0"),
    "config_unknown_corner": ("corner", "valid: tt, sf, ff, ss, fs"),
    "config_option_typo": ("simulator.options.reltoll", "(did you mean reltol?); valid: absdv, abstol"),
    "config_not_toml": ("(file)", "not valid TOML"),
    # cells without kit_cell
    "config_ranged_like_missing": ("ranged_like", "missing; valid: cells, corner, devices, kit_compare, libraries, library_prefix, models, ranged_like, reference_corner, sensitivity, simulator"),
    "config_unknown_ranged_like": ("ranged_like", "closest kit cells: sky130_fd_sc_hd__inv_8"),
    "config_no_kit_cell_fanout_missing": ("libraries[0].fanout",
                                          "missing (gbw_stbuf_1.spice has no kit_cell: its index is fanout-ranged); "
                                          "valid: [lo, hi]"),
    "config_area_like_with_kit_cell": ("cells[0].area_like", "given with kit_cell (whose layout gives the area); "
                                       "valid: area_like only for a cell without kit_cell"),
    "config_unknown_area_like": ("cells[0].area_like", "closest kit cells: sky130_fd_sc_hd__buf_8"),
    "config_fanout_with_kit_index": ("libraries[0].fanout", 'given with index = "kit" and every cell has a kit_cell'),
    "config_extracted_no_kit_cell": ("libraries[0].view", "extracted, but no cell has a kit_cell (a kit layout); "
                                     "valid: netlist, or give the cells their kit_cell"),
}


@pytest.mark.parametrize("case", sorted(BAD_CONFIGS))
def test_bad_config_exit_2_one_line_nothing_created(case, tmp_path):
    key, choices = BAD_CONFIGS[case]
    out = tmp_path / "x"
    p = cli_run("run", "--config", str(CASES / f"{case}.toml"), "--out", str(out))
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    line = _one_line(p)
    assert f"{case}.toml: {key}: " in line, line
    assert choices in line, line
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []
    assert p.stdout == ""


def test_kit_cell_line_names_the_kit_files():
    """The unknown kit cell is checked against the kit's own spice netlist and Liberty."""
    with pytest.raises(cfg.ConfigError) as e:
        cfg.check_kit(cfg.load(CASES / "config_unknown_kit_cell.toml"), find_kit())
    assert ("'sky130_fd_sc_hd__inv_l' is not a cell of the kit's sky130_fd_sc_hd spice netlist or Liberty"
            in str(e.value))


@pytest.mark.parametrize("case, key, name", [("config_unknown_ranged_like", "ranged_like", "sky130_fd_sc_hd__inv_l"),
                                             ("config_unknown_area_like", "cells[0].area_like", "sky130_fd_sc_hd__buf_l")])
def test_ranged_like_and_area_like_lines_name_the_kit_files(case, key, name):
    """ranged_like and area_like are kit cells too: checked against the kit's spice netlist and Liberty."""
    with pytest.raises(cfg.ConfigError) as e:
        cfg.check_kit(cfg.load(CASES / f"{case}.toml"), find_kit())
    assert e.value.key == key
    assert f"'{name}' is not a cell of the kit's sky130_fd_sc_hd spice netlist or Liberty" in str(e.value)


def _raw_small() -> dict:
    import tomllib
    with open(SMALL, "rb") as f:
        return tomllib.load(f)


def _lib(**kw) -> dict:
    raw = _raw_small()
    raw["libraries"] = [dict(raw["libraries"][0], **kw)]
    return raw


@pytest.mark.parametrize("vdd_v, ok", [(0.0, False), (-1e-3, False), (1e-3, True), (float("nan"), False)])
def test_vdd_bound_each_side(vdd_v, ok):
    """vdd_v > 0: just inside passes, on and past the limit fails."""
    raw = _lib(vdd_v=vdd_v)
    if ok:
        assert cfg.validate(raw, CASES)["libraries"][0]["vdd_v"] == vdd_v
    else:
        with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.vdd_v: "):
            cfg.validate(raw, CASES)


@pytest.mark.parametrize("fanout, ok", [([1, 2], True), ([1, 1], False), ([0, 2], False), ([2, 1], False),
                                        ([1, 2, 4], False), ([1.0, 2], False), ([True, 2], False)])
def test_fanout_bound_each_side(fanout, ok):
    raw = _lib(index="fanout", fanout=fanout)
    if ok:
        assert cfg.validate(raw, CASES)["libraries"][0]["fanout"] == fanout
    else:
        with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.fanout: "):
            cfg.validate(raw, CASES)


def test_fanout_with_kit_index_is_refused():
    with pytest.raises(cfg.ConfigError, match=r'^libraries\[0\]\.fanout: given with index = "kit"'):
        cfg.validate(_lib(fanout=[1, 16]), CASES)


# ---------------------------------------------------------------- cells without kit_cell

STBUF = "../../guardbandwatch/cells/gbw_stbuf_1.spice"     # no kit counterpart


def _with_cells(cells: list[dict], libraries: list[dict]) -> dict:
    raw = _raw_small()
    raw["cells"], raw["libraries"] = cells, libraries
    return raw


INV_1 = {"netlist": "../../guardbandwatch/cells/gbw_inv_1.spice", "kit_cell": "sky130_fd_sc_hd__inv_1"}
NETLIST_KIT = {"vdd_v": 1.8, "temp_c": 25, "index": "kit"}


def test_ranged_like_is_required():
    raw = _raw_small()
    assert cfg.validate(raw, CASES)["ranged_like"] == "sky130_fd_sc_hd__inv_1"
    del raw["ranged_like"]
    with pytest.raises(cfg.ConfigError, match=r"^ranged_like: missing; valid: .*ranged_like"):
        cfg.validate(raw, CASES)


def test_ranged_like_must_be_a_kit_cell():
    raw = _raw_small()
    cfg.check_kit(cfg.validate(raw, CASES), find_kit())           # inv_1: passes
    raw["ranged_like"] = "sky130_fd_sc_hd__inv_l"
    with pytest.raises(cfg.ConfigError, match=r"^ranged_like: 'sky130_fd_sc_hd__inv_l' is not a cell of the kit"):
        cfg.check_kit(cfg.validate(raw, CASES), find_kit())


@pytest.mark.parametrize("cells", [[{"netlist": STBUF}], [INV_1, {"netlist": STBUF}]], ids=["alone", "beside_a_kit_cell"])
@pytest.mark.parametrize("fanout", [None, [1, 2]], ids=["fanout_missing", "fanout_given"])
def test_cell_without_kit_cell_needs_fanout_on_a_kit_index_library(cells, fanout):
    """A cell without kit_cell is fanout-ranged at every supply: a netlist library with index
    "kit" must then give fanout (just past: missing fails, the smallest range passes)."""
    lib = dict(NETLIST_KIT, **({"fanout": fanout} if fanout else {}))
    raw = _with_cells(cells, [lib])
    if fanout is None:
        with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.fanout: missing \(gbw_stbuf_1\.spice has no kit_cell"):
            cfg.validate(raw, CASES)
    else:
        c = cfg.validate(raw, CASES)
        assert c["libraries"][0]["fanout"] == fanout
        assert [x["kit_cell"] for x in c["cells"]] == [x.get("kit_cell") for x in cells]


def test_area_like_only_without_kit_cell():
    ok = cfg.validate(_with_cells([{"netlist": STBUF, "area_like": "sky130_fd_sc_hd__buf_1"}],
                                  [dict(NETLIST_KIT, fanout=[1, 2])]), CASES)
    assert (ok["cells"][0]["kit_cell"], ok["cells"][0]["area_like"]) == (None, "sky130_fd_sc_hd__buf_1")
    with pytest.raises(cfg.ConfigError, match=r"^cells\[0\]\.area_like: given with kit_cell"):
        cfg.validate(_with_cells([dict(INV_1, area_like="sky130_fd_sc_hd__inv_1")], [NETLIST_KIT]), CASES)


@pytest.mark.parametrize("cells, ok", [([INV_1], False), ([INV_1, {"netlist": STBUF}], True)],
                         ids=["every_cell_has_kit_cell", "one_without"])
def test_fanout_with_kit_index_only_when_a_cell_is_ranged(cells, ok):
    raw = _with_cells(cells, [dict(NETLIST_KIT, fanout=[1, 16])])
    if ok:
        assert cfg.validate(raw, CASES)["libraries"][0]["fanout"] == [1, 16]
    else:
        with pytest.raises(cfg.ConfigError, match=r'^libraries\[0\]\.fanout: given with index = "kit" and every cell'):
            cfg.validate(raw, CASES)


def test_extracted_library_needs_a_cell_with_kit_cell():
    """No cell with a kit layout: refused. One beside the cell without: passes, and the extracted
    kit-index library holds only the kit cell, so it needs no fanout and refuses one."""
    extracted = dict(NETLIST_KIT, view="extracted")
    with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.view: extracted, but no cell has a kit_cell"):
        cfg.validate(_with_cells([{"netlist": STBUF}], [extracted]), CASES)
    c = cfg.validate(_with_cells([INV_1, {"netlist": STBUF}], [dict(NETLIST_KIT, fanout=[1, 16]), extracted]), CASES)
    assert c["libraries"][1] == {"vdd_v": 1.8, "temp_c": 25, "index": "kit", "view": "extracted"}
    with pytest.raises(cfg.ConfigError, match=r'^libraries\[1\]\.fanout: given with index = "kit"'):
        cfg.validate(_with_cells([INV_1, {"netlist": STBUF}], [dict(NETLIST_KIT, fanout=[1, 16]),
                                                                dict(extracted, fanout=[1, 16])]), CASES)


def test_default_config_cells():
    """The default run: 8 cells, 3 without kit_cell (stbuf_1 with area_like), ranged like inv_1."""
    c = cfg.load()
    assert c["ranged_like"] == "sky130_fd_sc_hd__inv_1"
    names = [(Path(x["netlist"]).stem, x["kit_cell"], x["area_like"]) for x in c["cells"]]
    assert [n for n, _, _ in names] == ["gbw_inv_1", "gbw_inv_2", "gbw_nand2_1", "gbw_nor2_1", "gbw_and4_1",
                                        "gbw_stbuf_1", "gbw_inv_1_xt", "gbw_nand2_1_xt"]
    assert [(n, a) for n, k, a in names if k is None] == [("gbw_stbuf_1", "sky130_fd_sc_hd__buf_1"),
                                                          ("gbw_inv_1_xt", None), ("gbw_nand2_1_xt", None)]
    cfg.check_kit(c, find_kit())


@pytest.mark.parametrize("name, value, ok", [("reltol", 1e-4, True), ("RELTOL", 1e-4, True), ("reltoll", 1e-4, False),
                                             ("method", "gear", True), ("method", "gear trap", False),
                                             ("gmin", True, False), ("temp", 27, False), ("abstoll", 1e-12, False)])
def test_simulator_option_names(name, value, ok):
    """Names from the ngspice manual's .options list pass; a misspelt one (which ngspice would
    silently ignore) and temp (set per library by the bench) are refused."""
    raw = _raw_small()
    raw["simulator"] = {"options": {name: value}}
    if ok:
        assert cfg.validate(raw, CASES)["simulator"]["options"] == {name.lower(): value}
    else:
        with pytest.raises(cfg.ConfigError, match=rf"^simulator\.options\.{name}: "):
            cfg.validate(raw, CASES)


def test_two_libraries_one_file_refused():
    raw = _raw_small()
    raw["libraries"] = [raw["libraries"][0], dict(raw["libraries"][0], vdd_v=1.801)]   # both 1v80
    with pytest.raises(cfg.ConfigError, match=r"^libraries\[1\]: same corner, supply, temperature and view"):
        cfg.validate(raw, CASES)


def test_relative_netlist_resolves_against_the_config_folder(tmp_path, monkeypatch):
    """config_small.toml says ../../guardbandwatch/cells/gbw_inv_1.spice: from tests/cases, not the cwd."""
    monkeypatch.chdir(tmp_path)
    c = cfg.load(SMALL)
    assert c["cells"][0]["netlist"] == str(REPO / "guardbandwatch" / "cells" / "gbw_inv_1.spice")
    assert Path(c["cells"][0]["netlist"]).is_file()


def test_missing_config_file_exit_2(tmp_path):
    p = cli_run("run", "--config", str(tmp_path / "nosuch.toml"), "--out", str(tmp_path / "x"))
    assert p.returncode == 2
    assert "--config: no such file" in _one_line(p)
    assert not (tmp_path / "x").exists()


# ---------------------------------------------------------------- tools, baseline, folders: exit 2

def _bin_with(tmp_path: Path, names: list[str]) -> str:
    b = tmp_path / "bin"
    b.mkdir()
    for n in names:
        (b / n).symlink_to(shutil.which(n))
    return str(b)


def test_ngspice_missing_from_path_exit_2(tmp_path):
    path = _bin_with(tmp_path, ["magic", "netgen"])
    p = cli_run("run", "--out", str(tmp_path / "x"), path=path)
    assert p.returncode == 2, p.stderr
    line = _one_line(p)
    assert "not found on PATH: ngspice (needed for every simulation)" in line
    assert "magic" not in line and "netgen" not in line
    assert not (tmp_path / "x").exists()


def test_magic_netgen_missing_for_extracted_view_exit_2(tmp_path):
    path = _bin_with(tmp_path, ["ngspice"])
    p = cli_run("run", "--out", str(tmp_path / "x"), path=path)       # the default has view = "extracted"
    assert p.returncode == 2, p.stderr
    line = _one_line(p)
    assert ('not found on PATH: magic (needed for layout extraction: view = "extracted" and the kit layout\'s '
            "device parameters), netgen (needed for LVS of the kit layout against our netlist)") in line
    assert "ngspice" not in line
    assert not (tmp_path / "x").exists()


def test_tools_needed_by_view(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _bin_with(tmp_path, ["ngspice"]))
    # a cell with a kit_cell: its layout gives both views their device parameters
    assert cfg.missing_tools(cfg.load(SMALL)) == ["magic", "netgen"]
    assert cfg.missing_tools(cfg.load()) == ["magic", "netgen"]
    no_kit = cfg.load(SMALL)
    no_kit["cells"] = [dict(c, kit_cell=None) for c in no_kit["cells"]]
    assert cfg.missing_tools(no_kit) == []                                # the minimum extension: no layout


def test_missing_baseline_exit_2_before_anything_runs(tmp_path):
    out = tmp_path / "x"
    p = cli_run("run", "--config", str(SMALL), "--baseline", str(tmp_path / "nosuch.tsv"), "--out", str(out))
    assert p.returncode == 2, p.stderr
    line = _one_line(p)
    assert str(tmp_path / "nosuch.tsv") in line and "nothing was run or written" in line
    assert not out.exists()


def test_existing_out_exit_2(tmp_path):
    p = cli_run("run", "--config", str(SMALL), "--out", str(tmp_path))
    assert p.returncode == 2
    assert "exists; runs never overwrite one another" in _one_line(p)
    assert list(tmp_path.iterdir()) == []


def test_resume_needs_a_run_folder(tmp_path):
    p = cli_run("run", "--resume", str(tmp_path))
    assert p.returncode == 2
    assert f"{tmp_path} has no config.json" in _one_line(p)
    p = cli_run("run", "--resume", str(tmp_path), "--config", str(SMALL))
    assert p.returncode == 2
    assert "drop --config, --out and --set" in _one_line(p)
    assert list(tmp_path.iterdir()) == []


def test_default_baseline_is_inside_the_package():
    """The default reference is the committed samples folder, read as baseline rows: its sample
    Liberty files (1.80 V, 0.40 V, the two lowest steps where written, the extracted one), its
    device report (report/devices.tsv) and its Vmin report (report/vmin.tsv)."""
    libs = sorted(COMMITTED_BASELINE.glob("liberty/*.lib"))
    names = [p.name for p in libs]
    assert COMMITTED_BASELINE.is_dir() and {"gbw__tt_025C_0v15.lib", "gbw__tt_025C_0v40.lib", "gbw__tt_025C_1v80.lib",
                                            "gbw__tt_025C_1v80_extracted.lib"} <= set(names) and len(names) <= 5
    assert COMMITTED_BASELINE.parent == Path(cli.__file__).resolve().parent
    assert cli._shown(COMMITTED_BASELINE) == "guardbandwatch/samples"
    rows = baseline.load_rows(COMMITTED_BASELINE)
    devices = COMMITTED_BASELINE / "report" / "devices.tsv"
    vmin = COMMITTED_BASELINE / "report" / "vmin.tsv"
    vmin_libs = {r.library for r in baseline.vmin_rows(vmin)}
    assert {"vmin__tt_025C", "vmin__tt_027C", "vmin__fs_027C", "vmin__tt_150C"} <= vmin_libs
    assert {r.library for r in rows} == {p.stem for p in libs} | {"devices__tt"} | vmin_libs
    assert rows == sorted([r for p in libs for r in baseline.summarise(p)] + baseline.device_rows(devices)
                          + baseline.vmin_rows(vmin), key=lambda r: r.sort_key)
    assert {r.klass for r in baseline.device_rows(devices)} == {"device_fit"}
    assert {r.klass for r in baseline.vmin_rows(vmin)} == {"snm"}


def test_baseline_folder_without_liberty_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no Liberty"):
        baseline.load_rows(tmp_path)


def test_package_data_ships_every_file_the_package_reads():
    """A non-editable install gets what pyproject's package-data globs name: the committed
    baseline and samples, deck and tool templates, cell netlists, tolerances and default config.
    Every tracked non-Python file under guardbandwatch/ must match one of those globs."""
    import fnmatch
    import tomllib

    with open(REPO / "pyproject.toml", "rb") as f:
        globs = tomllib.load(f)["tool"]["setuptools"]["package-data"]["guardbandwatch"]
    tracked = subprocess.run(["git", "ls-files", "guardbandwatch"], cwd=REPO, capture_output=True,
                             text=True, check=True).stdout.split()
    data = [Path(p).relative_to("guardbandwatch").as_posix() for p in tracked if not p.endswith(".py")]
    assert any(d.startswith("samples/liberty/") for d in data) and "samples/report/summary.txt" in data
    unshipped = [d for d in data if not any(fnmatch.fnmatchcase(d, g) and d.count("/") == g.count("/")
                                            for g in globs)]
    assert unshipped == []


# ---------------------------------------------------------------- --help, crash

@pytest.mark.parametrize("args", [["--help"], ["run", "--help"], ["compare", "--help"]])
def test_help_lists_exit_codes(args):
    p = cli_run(*args)
    assert p.returncode == 0
    text = p.stdout
    for code in EXIT_CODES:
        assert re.search(rf"^  {code} +\S", text, re.M), (code, text)
    assert "--resume" in text or args != ["run", "--help"]


def test_bad_command_line_exit_2():
    p = cli_run("run", "--no-such-flag")
    assert p.returncode == 2


def test_crash_is_exit_4_with_traceback(monkeypatch, capsys, tmp_path):
    def boom(*a, **k):
        raise RuntimeError("planted internal error")
    monkeypatch.setattr(cli, "run_job", boom)
    rc = cli.main(["run", "--config", str(SMALL), "--out", str(tmp_path / "x"), "--no-baseline"])
    err = capsys.readouterr().err
    assert rc == 4
    assert "Traceback" in err and "RuntimeError: planted internal error" in err
    assert "internal error" in err.splitlines()[-1]


def test_compare_crash_is_exit_4(monkeypatch, capsys):
    def boom(*a, **k):
        raise KeyError("planted")
    monkeypatch.setattr(baseline, "main", boom)
    rc = cli.main(["compare", str(COMMITTED_BASELINE), str(COMMITTED_BASELINE)])
    assert rc == 4
    assert "KeyError: 'planted'" in capsys.readouterr().err


# ---------------------------------------------------------------- real runs: exit 0, 1, 3

PROGRESS = re.compile(r"^  (ngspice|magic  |netgen ) (.+) \[(\S+)\]: (\d+\.\d) s(, (\d+) points?)?, "
                      r"(ok|FAILED|reused \(finished earlier\))(: .*)?$")


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    out = tmp_path_factory.mktemp("small") / "out"
    p = cli_run("run", "--config", str(SMALL), "--out", str(out), "--no-baseline")
    return p, out


def test_small_run_exit_0_progress_and_summary(small):
    p, out = small
    assert p.returncode == 0, p.stderr
    progress = [m for m in map(PROGRESS.match, p.stdout.splitlines()) if m]
    # one line per finished run: one ngspice deck; its points are the kit inv_1 table's grid with
    # the geometric midpoints between neighbouring points on each axis (7x7 -> 13x13)
    kit_tab = read_cell(find_kit().liberty("tt", 25, 1.8), "sky130_fd_sc_hd__inv_1").tables[("A", "Y", "cell_rise")]
    n_points = (2 * kit_tab.index_1.size - 1) * (2 * kit_tab.index_2.size - 1)
    assert n_points == 169
    assert [(m[1], m[2], m[3], int(m[6]), m[7]) for m in progress if m[3].startswith("nldm")] == \
        [("ngspice", "cell gbw_inv_1 NLDM", "nldm_netlist_gbw_inv_1", n_points, "ok")]
    # its layout (Magic extraction, Netgen LVS: the device parameters), and the cell's VTC (DC
    # sweep up and down, report/vtc.txt): one deck, no table points
    assert [(m[1].strip(), m[3], m[7]) for m in progress if not m[3].startswith("nldm")] == \
        [("magic", "layout_gbw_inv_1/extract", "ok"), ("netgen", "layout_gbw_inv_1/lvs", "ok"),
         ("ngspice", "vtc_gbw__tt_025C_1v80_gbw_inv_1", "ok")]
    summary = (out / "report" / "summary.txt").read_text().splitlines()
    assert summary[0].startswith("guardbandwatch run: 1 Liberty files, 2 ngspice processes, wall ")
    assert summary[-1] == "  baseline: not compared (--no-baseline)"
    assert p.stdout.splitlines()[-len(summary):] == summary
    rec = json.loads((out / "runs" / "nldm_netlist_gbw_inv_1" / "run.json").read_text())
    assert rec["status"] == "ok" and rec["points"] == n_points
    assert (out / "runs" / "nldm_netlist_gbw_inv_1" / "summary.txt").read_text() == \
        next(m for m in progress if m[3].startswith("nldm")).group(0).strip() + "\n"
    saved = json.loads((out / "config.json").read_text())
    assert saved == cfg.load(SMALL)


def test_summary_and_liberty_carry_no_machine_path(small):
    p, out = small
    pdk = os.environ["PDK_ROOT"]
    for f in [out / "report" / "summary.txt", *(out / "liberty").glob("*.lib")]:
        text = f.read_text()
        assert str(out) not in text and str(REPO) not in text and pdk + "/" not in text, f
    lib = (out / "liberty" / "gbw__tt_025C_1v80.lib").read_text()
    assert (" *   models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\n *   models.set: combined\n"
            " *   models.sha256: ") in lib
    assert " *   corner: tt\n" in lib


def _rows(path: Path) -> tuple[list[str], list[dict]]:
    """(the #provenance lines, the rows) of a baseline."""
    lines = path.read_text().splitlines()
    return ([ln for ln in lines if ln.startswith("#")],
            list(csv.DictReader([ln for ln in lines if not ln.startswith("#")], delimiter="\t")))


def test_resumed_finished_run_against_its_own_baseline_exit_0(small, tmp_path):
    p, out = small
    ref = tmp_path / "ref.tsv"
    shutil.copy(out / "baseline.tsv", ref)
    deck_results = out / "runs" / "nldm_netlist_gbw_inv_1" / "nldm.txt"
    mtime = deck_results.stat().st_mtime_ns
    q = cli_run("run", "--resume", str(out), "--baseline", str(ref), "--quiet")
    assert q.returncode == 0, q.stderr
    assert not any(PROGRESS.match(ln) for ln in q.stdout.splitlines())        # --quiet
    assert deck_results.stat().st_mtime_ns == mtime                            # reused, not rerun
    summary = (out / "report" / "summary.txt").read_text().splitlines()
    assert ", 4 of 4 run folders reused, " in summary[0]          # Magic, Netgen, NLDM, VTC
    assert summary[-4:] == [f"  baseline {ref}: 0 point(s) beyond tolerance", "    provenance, REF -> NEW:",
                            "      no provenance change", "    no provenance change; nothing moved beyond tolerance"]
    assert (out / "report" / "baseline_flags.tsv").read_text().splitlines()[1:] == []


def test_one_moved_point_exit_1(small, tmp_path):
    p, out = small
    provenance, rows = _rows(out / "baseline.tsv")
    assert provenance                                  # the run's record: unchanged below
    n = next(k for k, r in enumerate(rows) if r["table"] == "cell_fall" and r["quantity"] == "values")
    moved = dict(rows[n], value=f"{float(rows[n]['value']) * 1.5:.7g}")       # +50 %: far past 1 % / 0.5 ps
    ref = tmp_path / "moved.tsv"
    with open(ref, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]), delimiter="\t", lineterminator="\n")
        w.writeheader()
        f.write("".join(f"{ln}\n" for ln in provenance))
        w.writerows(rows[:n] + [moved] + rows[n + 1:])
    q = cli_run("run", "--resume", str(out), "--baseline", str(ref))
    assert q.returncode == 1, q.stderr
    flags = (out / "report" / "baseline_flags.tsv").read_text().splitlines()[1:]
    assert len(flags) == 1 and "\tcell_fall\t" in flags[0] and "\tchanged\t" in flags[0], flags
    summary = (out / "report" / "summary.txt").read_text().splitlines()
    # the same record on both sides: an edited baseline is "unexplained", the loud verdict
    k = summary.index(f"  baseline {ref}: 1 point(s) beyond tolerance")
    assert summary[k + 1:k + 3] == ["    provenance, REF -> NEW:", "      no provenance change"]
    assert summary[k + 4].startswith("      unexplained: same inputs, different numbers")
    assert summary[k + 5].startswith(f"        {rows[n]['library']} gbw_inv_1 ") and " cell_fall: 1/" in summary[k + 5]
    assert summary[-1].startswith("    UNEXPLAINED: same inputs, different numbers: 1 flag(s)")
    assert q.stdout.splitlines()[-(len(summary) - k):] == summary[k:]


def test_simulation_failure_exit_3_and_the_folder_says_why(tmp_path):
    out = tmp_path / "out"
    p = cli_run("run", "--config", str(CASES / "config_nosuch_model.toml"), "--out", str(out), "--no-baseline")
    assert p.returncode == 3, (p.stdout, p.stderr)
    assert "Traceback" not in p.stderr
    assert "sky130_fd_pr__nfet_01v8_nosuch" in p.stderr
    run = out / "runs" / "ranging_gbw__tt_025C_1v80_inv_nosuch_model"      # its first deck: the ranging chains
    rec = json.loads((run / "run.json").read_text())
    assert rec["status"] == "failed" and "sky130_fd_pr__nfet_01v8_nosuch" in rec["reason"]
    (line,) = (run / "summary.txt").read_text().splitlines()
    assert line.startswith("ngspice cell inv_nosuch_model chains [ranging_gbw__tt_025C_1v80_inv_nosuch_model]: ")
    assert ", FAILED: " in line and "sky130_fd_pr__nfet_01v8_nosuch" in line
    assert PROGRESS.match("  " + line)
    assert not (out / "liberty" / "gbw__tt_025C_1v80.lib").exists()


def test_params_refuse_callables():
    from guardbandwatch.runs import _jsonable
    with pytest.raises(TypeError, match="callable"):
        _jsonable({"net": lambda p: p})
    assert _jsonable({("a", 1): (1, 2.5), "p": Path("/x")}) == {"a|1": [1, 2.5], "p": "/x"}
    assert tools.progress_line(dict(tool="ngspice", what="w", folder="f", status="ok", wall_s=1.0, points=1)) == \
        "  ngspice w [f]: 1.0 s, 1 point, ok"


# ---------------------------------------------------------------- libraries[].cells and the CI sample

def _two_cells(**kw) -> dict:
    """A netlist library of gbw_inv_1 and gbw_nand2_1 with libraries[0] updated by kw."""
    raw = _raw_small()
    raw["cells"] = raw["cells"] + [{"netlist": "../../guardbandwatch/cells/gbw_nand2_1.spice",
                                    "kit_cell": "sky130_fd_sc_hd__nand2_1"}]
    raw["libraries"] = [dict(raw["libraries"][0], **kw)]
    return raw


@pytest.mark.parametrize("cells, ok", [
    (["gbw_nand2_1"], True), (["gbw_inv_1", "gbw_nand2_1"], True),
    ([], False), (["gbw_nand2_2"], False), (["gbw_inv_1", "gbw_inv_1"], False), ("gbw_inv_1", False),
    ([1], False)])
def test_library_cells_key(cells, ok):
    """libraries[].cells: a non-empty list of distinct cells of the config; just past each side fails."""
    raw = _two_cells(cells=cells)
    if ok:
        assert cfg.validate(raw, CASES)["libraries"][0]["cells"] == cells
    else:
        with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.cells: "):
            cfg.validate(raw, CASES)


def test_extracted_library_cells_without_layout_refused():
    raw = _two_cells(view="extracted")
    raw["cells"][1] = {"netlist": "../../guardbandwatch/cells/gbw_stbuf_1.spice", "area_like": "sky130_fd_sc_hd__buf_1"}
    raw["libraries"][0]["cells"] = ["gbw_stbuf_1"]
    with pytest.raises(cfg.ConfigError, match=r"^libraries\[0\]\.cells: .*none of them is in this library"):
        cfg.validate(raw, CASES)
    raw["libraries"][0]["cells"] = ["gbw_inv_1", "gbw_stbuf_1"]
    assert cfg.library_cells(cfg.validate(raw, CASES)["libraries"][0],
                             [("gbw_inv_1", "sky130_fd_sc_hd__inv_1"), ("gbw_stbuf_1", None)]) == ["gbw_inv_1"]


def test_ci_sample_is_the_default_but_its_extracted_cells():
    """tests/cases/config_ci.toml (what the tests run) is the embedded default but for its sample:
    of the supply steps 1.80 V, 0.40 V and the two lowest (0.15 V and Vmin, those on the inverter,
    NAND2 and Schmitt buffer), the extracted library's two cells the kit gate judges there; the Vmin
    stage on those three cells at tt and the corner and temperature that set the worst Vmin; the
    option sensitivity on the inverter (the default's reltol, gmin and low-supply gmin changes);
    the other model set's kit comparison on the two kit-gated cells."""
    ci, default = cfg.load(CASES / "config_ci.toml"), cfg.load()
    assert ci["cells"] == default["cells"]
    changes = default["sensitivity"]["changes"]
    assert ci["sensitivity"] == {"changes": [changes[0], changes[1], changes[4]], "cells": ["gbw_inv_1"],
                                 "supplies": default["sensitivity"]["supplies"]}
    assert changes[4] == "simulator.low_supply.options.gmin=1e-19"
    assert default["sensitivity"]["cells"] is None
    assert ci["kit_compare"] == {**default["kit_compare"], "cells": ["gbw_inv_1", "gbw_nand2_1"]}
    assert default["kit_compare"]["cells"] is None
    three = ["gbw_inv_1", "gbw_nand2_1", "gbw_stbuf_1"]
    assert ci["vmin"] == {**default["vmin"], "corners": ["tt", "fs"], "temps_c": [27.0, 150.0], "cells": three}
    assert default["vmin"]["cells"] is None
    skip = ("libraries", "sensitivity", "kit_compare", "vmin")
    assert {k: v for k, v in ci.items() if k not in skip} == {k: v for k, v in default.items() if k not in skip}
    sample = [lb for lb in default["libraries"] if lb["vdd_v"] in (1.80, 0.40, 0.15, "vmin")]
    assert [{k: v for k, v in lb.items() if k != "cells"} for lb in ci["libraries"]] == sample
    assert [lb.get("cells") for lb in ci["libraries"]] == [None, None, three, three, ["gbw_inv_1", "gbw_nand2_1"]]
