"""OpenSTA and Yosys on our own Liberty (needs sta and yosys on PATH).

The sample is our writer's output for gbw_inv_1 (guardbandwatch/samples/liberty/gbw__tt_025C_1v80.lib).
Cell and pin names are read from the Liberty, not written here.

The six-cell path, SDF and ABC tests run on tests/cases/signoff_cells.lib:
a hand-made eight-cell Liberty whose delay tables are linear in input transition and load and
whose transition tables are constants, so that a path arrival is a hand sum (COEF below, checked
against the file's tables first).

OpenSTA's values are compared in ps with abs=STA_ABS_PS: at a grid point its lookup returns the
table value up to its float32 arithmetic (24-bit mantissa): one ulp is 0.125 fs at 2.05 ns, the
sample's largest value; measured worst over the sample's 7x7 grid, four tables: 0.12 fs.
"""

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import SAMPLES
from guardbandwatch.flow import load_config
from guardbandwatch.kit import TABLE_NAMES, find_kit, read_cell
from guardbandwatch.signoff import (SDF_ROUND_TRIP_REL, PathError, PathSpec, PathStage, SignoffError,
                                    check_path_on_liberty, eval_function, inverter_pins,
                                    liberty_cell_pins, path_spec,
                                    read_path, sdf_round_trip_failures, sta_arc, sta_chain, sta_path,
                                    sta_read_liberty, sta_read_sdf, yosys_abc_map, yosys_equiv,
                                    yosys_map)

SAMPLE_FULL = SAMPLES / "liberty" / "gbw__tt_025C_1v80.lib"
SAMPLE_CELL = "gbw_inv_1"
PS = 1e-12
STA_ABS_PS = 0.001   # 1 fs = 8 float32 ulps at the largest value; 3e-5 of the smallest delay (37 ps)


def _ps(x_s: float) -> float:
    return x_s / PS


@pytest.fixture(scope="module")
def sample(tmp_path_factory):
    """The committed 1.80 V sample cut to its one inverter, gbw_inv_1 (the header and that cell's
    group as our writer wrote them): these tests edit and time a one-cell library."""
    text = SAMPLE_FULL.read_text()
    starts = [m.start() for m in re.finditer(r'^    cell \("', text, re.M)]
    ends = starts[1:] + [text.rindex("}")]
    keep = [text[a:b] for a, b in zip(starts, ends) if text[a:b].startswith(f'    cell ("{SAMPLE_CELL}")')]
    assert len(keep) == 1
    path = tmp_path_factory.mktemp("sample") / SAMPLE_FULL.name
    path.write_text(text[:starts[0]] + keep[0].rstrip() + "\n" + text[text.rindex("}"):])
    return path


@pytest.fixture(scope="module")
def inv(sample):
    """(cell, input pin, output pin, CellTiming) of the sample's only cell."""
    cells = re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', sample.read_text(), re.M)
    assert len(cells) == 1
    a, y, _ = inverter_pins(sample, cells[0])
    return cells[0], a, y, read_cell(sample, cells[0])


def _nand_from_inv(text: str, cell: str, a: str, y: str) -> tuple[str, str, str]:
    """A two-input cell made from the inverter: pin B copied from A, function !(A&B),
    B->Y tables doubled (so a lookup on the wrong arc shows). Returns (lib, cell, B)."""
    nand, b = cell + "_nand", a + "2"
    text = re.sub(rf'cell\s*\(\s*"{cell}"\s*\)', f'cell ("{nand}")', text)
    pin_a = re.search(rf'^(\s*)pin \("{a}"\) \{{.*?^\1\}}\n', text, re.S | re.M).group(0)
    text = text.replace(pin_a, pin_a + pin_a.replace(f'"{a}"', f'"{b}"'))
    text = re.sub(r'function : "[^"]*"', f'function : "!({a}&{b})"', text)
    timing = re.search(r'^(\s*)timing \(\) \{.*?^\1\}\n', text, re.S | re.M).group(0)
    doubled = re.sub(r"values \((.*?)\);",
                     lambda m: "values (" + re.sub(r"-?\d+\.\d+(?:e-?\d+)?",
                                                   lambda v: repr(2 * float(v.group(0))), m.group(1)) + ");",
                     timing.replace(f'related_pin : "{a}"', f'related_pin : "{b}"'), flags=re.S)
    return text.replace(timing, timing + doubled), nand, b


# ---------------------------------------------------------------- (1) read_liberty

def test_sta_reads_sample_clean(tmp_path, sample):
    assert sta_read_liberty(sample, tmp_path / "sta") == []
    assert (tmp_path / "sta" / "sta_read_liberty.tcl").is_file()
    assert (tmp_path / "sta" / "sta_read_liberty.log").is_file()


def test_sta_reports_broken_liberty(tmp_path, inv, sample):
    text = sample.read_text()
    # One value dropped from the first row of the first values table.
    broken = re.sub(r'(values \(")[^,]+, ', r"\1", text, count=1)
    assert broken != text
    (tmp_path / "short_row.lib").write_text(broken)
    diags = sta_read_liberty(tmp_path / "short_row.lib", tmp_path / "sta1")
    assert diags and any("column" in d for d in diags)
    # A table that names a template the library does not define.
    undefined = re.sub(r'cell_rise \("[^"]+"\)', 'cell_rise ("no_such_template")', text, count=1)
    (tmp_path / "no_template.lib").write_text(undefined)
    diags = sta_read_liberty(tmp_path / "no_template.lib", tmp_path / "sta2")
    assert any("no_such_template" in d for d in diags)


# ---------------------------------------------------------------- (2) arc lookup

def test_sta_arc_grid_points_equal_tables(tmp_path, inv, sample):
    cell, a, y, tm = inv
    # The 1.80 V sample is indexed on the kit cell's own grid and its midpoints (default_run.toml
    # index = "kit"): every table's even points are that kit cell's, read from the kit's Liberty.
    kit_cell = {Path(c["netlist"]).stem: c["kit_cell"] for c in load_config()["cells"]}[cell]
    kit = read_cell(find_kit().liberty("tt", 25, 1.8), kit_cell)
    for name in TABLE_NAMES:
        t, k = tm.tables[(a, y, name)], kit.tables[(a, y, name)]
        assert np.array_equal(t.index_1[0::2], k.index_1) and np.array_equal(t.index_2[0::2], k.index_2), name
    t0 = tm.tables[(a, y, "cell_rise")]
    grid = [(i, j) for i in range(len(t0.index_1)) for j in range(len(t0.index_2))]
    got = sta_arc(sample, cell, a, y, [(t0.index_1[i], t0.index_2[j]) for i, j in grid], tmp_path / "arc")
    assert len(got) == len(grid)
    for (i, j), row in zip(grid, got):
        for name in TABLE_NAMES:
            want = tm.tables[(a, y, name)].values[i, j]
            assert _ps(row[name]) == pytest.approx(_ps(want), rel=0, abs=STA_ABS_PS), (name, i, j)


def test_sta_arc_off_grid_between_neighbours(tmp_path, inv, sample):
    cell, a, y, tm = inv
    t0 = tm.tables[(a, y, "cell_rise")]
    cells = [(1, 2), (3, 4), (5, 5)]
    pts = [(float(np.sqrt(t0.index_1[i] * t0.index_1[i + 1])), float(np.sqrt(t0.index_2[j] * t0.index_2[j + 1])))
           for i, j in cells]
    got = sta_arc(sample, cell, a, y, pts, tmp_path / "arc")
    for (i, j), row in zip(cells, got):
        for name in TABLE_NAMES:
            corners = tm.tables[(a, y, name)].values[i:i + 2, j:j + 2]
            assert corners.min() < row[name] < corners.max(), (name, i, j, row[name], corners)


def test_sta_arc_ties_side_inputs(tmp_path, inv, sample):
    """A two-input cell: the A arc's values with B tied non-controlling are A's tables,
    not B's (whose tables are doubled); a missing or controlling tie is refused."""
    cell, a, y, tm = inv
    text, nand, b = _nand_from_inv(sample.read_text(), cell, a, y)
    lib = tmp_path / "nand.lib"
    lib.write_text(text)
    assert sta_read_liberty(lib, tmp_path / "read") == []
    assert liberty_cell_pins(lib, nand).inputs == (a, b)
    t0 = tm.tables[(a, y, "cell_rise")]
    pt = (t0.index_1[3], t0.index_2[2])
    [row] = sta_arc(lib, nand, a, y, [pt], tmp_path / "arcA", side_inputs={b: 1})
    for name in TABLE_NAMES:
        assert _ps(row[name]) == pytest.approx(_ps(tm.tables[(a, y, name)].values[3, 2]), rel=0, abs=STA_ABS_PS)
    [row_b] = sta_arc(lib, nand, b, y, [pt], tmp_path / "arcB", side_inputs={a: 1})
    for name in TABLE_NAMES:
        assert _ps(row_b[name]) == pytest.approx(_ps(2 * tm.tables[(a, y, name)].values[3, 2]), rel=0, abs=STA_ABS_PS)
    with pytest.raises(ValueError, match=b):
        sta_arc(lib, nand, a, y, [pt], tmp_path / "arcC")
    with pytest.raises(SignoffError, match="no value"):
        sta_arc(lib, nand, a, y, [pt], tmp_path / "arcD", side_inputs={b: 0})


# ---------------------------------------------------------------- (3) chain

def test_sta_chain(tmp_path, inv, sample):
    cell, a, y, tm = inv
    assert tm.timing_sense[(a, y)] == "negative_unate"
    t0 = tm.tables[(a, y, "cell_rise")]
    slew, load = t0.index_1[2], t0.index_2[3]
    one = sta_chain(sample, cell, a, y, 1, slew, load, tmp_path / "c1")
    # Inverting cell: a rising input gives a falling output (cell_fall), and back.
    assert one["in_rise_out_edge"] == "fall" and one["in_fall_out_edge"] == "rise"
    assert _ps(one["in_rise"]) == pytest.approx(_ps(tm.tables[(a, y, "cell_fall")].values[2, 3]), rel=0, abs=STA_ABS_PS)
    assert _ps(one["in_fall"]) == pytest.approx(_ps(tm.tables[(a, y, "cell_rise")].values[2, 3]), rel=0, abs=STA_ABS_PS)
    four = sta_chain(sample, cell, a, y, 4, slew, load, tmp_path / "c4")
    assert four["in_rise_out_edge"] == "rise" and four["in_fall_out_edge"] == "fall"
    assert four["in_rise"] > one["in_rise"] and four["in_fall"] > one["in_fall"]


# ---------------------------------------------------------------- (4), (5) Yosys

def test_yosys_map_inverters(tmp_path, inv, sample):
    cell, a, y, _ = inv
    res = yosys_map(sample, cell, 4, tmp_path / "yosys")
    assert res["liberty_warnings"] == []
    assert res["cells"] == {cell: 4}
    netlist = res["netlist"].read_text()
    assert len(re.findall(rf"^\s*{cell}\s", netlist, re.M)) == 4
    assert "$_NOT_" not in netlist and "$not" not in netlist
    assert f".{a}(A)" in res["techmap"].read_text()


def test_yosys_map_refuses_non_inverter(tmp_path, inv, sample):
    cell, a, y, _ = inv
    text, nand, _ = _nand_from_inv(sample.read_text(), cell, a, y)
    (tmp_path / "nand.lib").write_text(text)
    with pytest.raises(ValueError, match="not a one-input"):
        yosys_map(tmp_path / "nand.lib", nand, 2, tmp_path / "yosys")


def test_yosys_abc_refuses_inv_only_library(tmp_path, sample):
    """ABC refuses a library of one cell class: an error naming the step and ABC's reason."""
    with pytest.raises(SignoffError, match=r"abc -liberty.*only 1 cell classes"):
        yosys_abc_map(sample, tmp_path / "abc")


# ---------------------------------------------------------------- the eight-cell test Liberty

CELLS_LIB = Path(__file__).resolve().parent / "cases" / "signoff_cells.lib"
NS, US, MS, FF = 1e-9, 1e-6, 1e-3, 1e-15

# The A arcs of signoff_cells.lib (hand-made, see its header): pin capacitance (pF), delay
# d0 + a * input transition + k * load (ns, pF) per output edge, constant output transitions (ns).
COEF = {
    "gbw_inv_1":   dict(out="Y", cap=0.002,  rise=(0.020, 0.10, 4.0), fall=(0.015, 0.05, 2.0), tr=0.030, tf=0.020),
    "gbw_nand2_1": dict(out="Y", cap=0.0025, rise=(0.030, 0.10, 5.0), fall=(0.025, 0.06, 3.0), tr=0.040, tf=0.030),
    "gbw_nor2_1":  dict(out="Y", cap=0.003,  rise=(0.045, 0.12, 8.0), fall=(0.020, 0.05, 2.5), tr=0.060, tf=0.025),
    "gbw_and4_1":  dict(out="X", cap=0.0015, rise=(0.080, 0.04, 3.0), fall=(0.090, 0.05, 2.0), tr=0.035, tf=0.028),
    "gbw_stbuf_1": dict(out="X", cap=0.002,  rise=(0.120, 0.02, 3.5), fall=(0.110, 0.03, 3.0), tr=0.032, tf=0.026),
    "gbw_inv_2":   dict(out="Y", cap=0.004,  rise=(0.018, 0.08, 2.0), fall=(0.012, 0.04, 1.0), tr=0.025, tf=0.015),
}
# The committed path: (instance, cell, inverting?) in order, and its side inputs.
PATH_CELLS = [("u1_inv", "gbw_inv_1", True), ("u2_nand2", "gbw_nand2_1", True), ("u3_nor2", "gbw_nor2_1", True),
              ("u4_and4", "gbw_and4_1", False), ("u5_stbuf", "gbw_stbuf_1", False), ("u6_inv", "gbw_inv_2", True)]
SIDE_INPUTS = {"u2_nand2": (("B", 1),), "u3_nor2": (("B", 0),), "u4_and4": (("B", 1), ("C", 1), ("D", 1))}


def _a_arc(lib: Path, cell: str) -> dict:
    """The tables of a cell's one timing group with related_pin A."""
    tm = read_cell(lib, cell)
    [key] = [k for k in tm.timings if k.related_pin == "A"]
    return tm.timings[key]


def _hand_path(in_rf: str, slew_ns: float, load_pf: float) -> tuple[str, float, list[float]]:
    """(output edge, arrival ns, stage delays ns) of the committed path from COEF: each stage's
    input transition is the previous stage's constant output transition, its load the next
    stage's A capacitance (the last: the SDC's load)."""
    edge, s, total, stages = in_rf, slew_ns, 0.0, []
    for i, (_, cell, inverting) in enumerate(PATH_CELLS):
        out = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
        load = COEF[PATH_CELLS[i + 1][1]]["cap"] if i + 1 < len(PATH_CELLS) else load_pf
        d0, a, k = COEF[cell][out]
        stages.append(d0 + a * s + k * load)
        total += stages[-1]
        s, edge = COEF[cell]["tr" if out == "rise" else "tf"], out
    return edge, total, stages


def test_cells_lib_tables_are_coef():
    """The hand computation's premise: each A arc's tables in signoff_cells.lib are COEF's
    planes (and the library reads clean in OpenSTA)."""
    for cell, c in COEF.items():
        tabs = _a_arc(CELLS_LIB, cell)
        t = tabs["cell_rise"]
        s_ns, c_pf = np.meshgrid(t.index_1 / NS, t.index_2 / (1e3 * FF), indexing="ij")
        for name, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            d0, a, k = c[edge]
            np.testing.assert_allclose(tabs[name].values / NS, d0 + a * s_ns + k * c_pf, rtol=1e-12, atol=0)
        np.testing.assert_allclose(tabs["rise_transition"].values / NS, c["tr"], rtol=1e-12)
        np.testing.assert_allclose(tabs["fall_transition"].values / NS, c["tf"], rtol=1e-12)
        assert read_cell(CELLS_LIB, cell).pin_cap_f[("A", "")] == pytest.approx(c["cap"] * 1e3 * FF, rel=1e-12, abs=0)


def test_sta_reads_cells_lib_clean(tmp_path):
    assert sta_read_liberty(CELLS_LIB, tmp_path) == []


# ---------------------------------------------------------------- the committed path

@pytest.mark.parametrize("vdd_v", [1.8, 0.4, 0.15])
def test_read_path_committed(vdd_v):
    spec = path_spec(vdd_v)
    assert isinstance(spec, PathSpec)
    assert [(s.instance, s.cell) for s in spec.stages] == [(i, c) for i, c, _ in PATH_CELLS]
    assert len({s.cell for s in spec.stages}) == 6
    for s in spec.stages:
        assert isinstance(s, PathStage)
        assert (s.in_pin, s.out_pin) == ("A", COEF[s.cell]["out"])
        assert s.side_inputs == SIDE_INPUTS.get(s.instance, ())
    assert (spec.input_port, spec.output_port) == ("gbw_in", "gbw_out")
    assert spec.verilog.name == "mixed_path.v" and spec.sdc.name == f"mixed_path_{vdd_v:.2f}".replace(".", "v") + ".sdc"


def test_path_sdc_values_are_ours():
    """The SDC values (ours: the specification names none): 1.80 V: 10 ns, 0.10 ns, 5 fF;
    0.40 V: 1 ms, 10 us, 5 fF; 0.15 V: 1 s, 3 ms, 5 fF, read back in SI through the SDC's set_units."""
    hi, lo, lowest = path_spec(1.80), path_spec(0.40), path_spec(0.15)
    assert hi.clock_period_s == pytest.approx(10 * NS, rel=1e-12, abs=0)
    assert hi.input_transition_s == pytest.approx(0.10 * NS, rel=1e-12, abs=0)
    assert hi.load_f == pytest.approx(5 * FF, rel=1e-12, abs=0)
    assert lo.clock_period_s == pytest.approx(1 * MS, rel=1e-12, abs=0)
    assert lo.input_transition_s == pytest.approx(10 * US, rel=1e-12, abs=0)
    assert lo.load_f == pytest.approx(5 * FF, rel=1e-12, abs=0)
    assert lowest.clock_period_s == pytest.approx(1.0, rel=1e-12, abs=0)
    assert lowest.input_transition_s == pytest.approx(3 * MS, rel=1e-12, abs=0)
    assert lowest.load_f == pytest.approx(5 * FF, rel=1e-12, abs=0)
    with pytest.raises(ValueError, match="1.2 V"):
        path_spec(1.2)


# (what is changed, in which file, old text, new text, what the error must name)
BAD_PATHS = [
    ("case analysis on a missing port", "sdc", "[get_ports gbw_nor_b]", "[get_ports gbw_nor_x]",
     r"set_case_analysis on port gbw_nor_x, which is not an input port"),
    ("side input without case analysis", "sdc", "set_case_analysis 0 [get_ports gbw_nor_b]\n", "",
     r"one input port without set_case_analysis \(the path input\), found \['gbw_in', 'gbw_nor_b'\]"),
    ("stage input not from the previous stage", "v", ".A(gbw_n2), .B(gbw_nor_b)", ".A(gbw_n1), .B(gbw_nor_b)",
     r"net gbw_n1 \(driven by the output u1_inv/Y\) is read by 2"),
    ("case-analysis value not 0/1", "sdc", "set_case_analysis 0 [get_ports gbw_nor_b]",
     "set_case_analysis 2 [get_ports gbw_nor_b]", r"expected set_case_analysis 0\|1"),
    ("no set_units", "sdc", "set_units -time ns -capacitance pF\n", "", r"no set_units -time"),
    ("clock on a port", "sdc", "create_clock -name vclk -period 10.0",
     "create_clock -name vclk -period 10.0 [get_ports gbw_in]", r"virtual clock"),
    ("input delay not 0", "sdc", "set_input_delay 0.0", "set_input_delay 0.5",
     r"set_input_delay on gbw_in is 0.5, expected 0"),
    ("no set_load", "sdc", "set_load 0.005 [get_ports gbw_out]\n", "", r"no set_load on path port gbw_out"),
    ("load on an input", "sdc", "set_load 0.005 [get_ports gbw_out]", "set_load 0.005 [get_ports gbw_in]",
     r"set_load on port gbw_in, which is not an output port"),
    ("positional connection", "v", "(.A(gbw_n5), .Y(gbw_out))", "(gbw_n5, gbw_out)", r"u6_inv.*named port connections"),
    ("unknown unit", "sdc", "-capacitance pF", "-capacitance pW", r"unit 'pW'"),
]


@pytest.mark.parametrize("what,which,old,new,match", BAD_PATHS, ids=[b[0] for b in BAD_PATHS])
def test_read_path_refuses_disagreeing_files(tmp_path, what, which, old, new, match):
    spec = path_spec(1.8)
    v, sdc = tmp_path / spec.verilog.name, tmp_path / spec.sdc.name
    for src, dst, mine in ((spec.verilog, v, "v"), (spec.sdc, sdc, "sdc")):
        text = src.read_text()
        if mine == which:
            assert old in text, what
            text = text.replace(old, new)
        dst.write_text(text)
    with pytest.raises(PathError, match=match):
        read_path(v, sdc)


def test_path_checked_against_liberty(tmp_path):
    """sta_path refuses, before OpenSTA runs, a stage whose side input holds its output (NOR2 B
    at its controlling 1), a cell the Liberty lacks, and a side input missing from the ties."""
    spec = path_spec(1.8)
    check_path_on_liberty(CELLS_LIB, spec)
    nor = 2
    assert spec.stages[nor].cell == "gbw_nor2_1"
    cases = [(dict(side_inputs=(("B", 1),)), r"u3_nor2 \(gbw_nor2_1 A->Y\).*does not follow A"),
             (dict(cell="gbw_nor3_1"), r"u3_nor2 \(gbw_nor3_1 A->Y\).*no cell gbw_nor3_1"),
             (dict(side_inputs=()), r"u3_nor2 \(gbw_nor2_1 A->Y\).*must tie exactly \['B'\]")]
    for change, match in cases:
        stages = list(spec.stages)
        stages[nor] = dataclasses.replace(stages[nor], **change)
        bad = dataclasses.replace(spec, stages=tuple(stages))
        with pytest.raises(PathError, match=match):
            sta_path(CELLS_LIB, bad, tmp_path)
    assert not (tmp_path / "sta_path.tcl").exists()


@pytest.mark.parametrize("vdd_v", [1.8, 0.4])
def test_sta_path_is_the_hand_sum(tmp_path, vdd_v):
    """OpenSTA's arrivals on signoff_cells.lib equal the hand sum of COEF's planes, per stage and
    in total. 1.80 V: within 1 fs (OpenSTA's float32: one ulp is 0.06 fs at 0.4 ns). 0.40 V: the
    10 us input transition is 10^4 x the table's last index (a linear extrapolation OpenSTA does
    in float32, ~60 fs per ulp at 500 ns): within 1e-6 relative, far below a unit slip (10^3)."""
    spec = path_spec(vdd_v)
    res = sta_path(CELLS_LIB, spec, tmp_path)
    tol = dict(rel=0, abs=1e-6) if vdd_v == 1.8 else dict(rel=1e-6, abs=0)
    for in_rf in ("rise", "fall"):
        edge, total_ns, stages_ns = _hand_path(in_rf, spec.input_transition_s / NS, spec.load_f / (1e3 * FF))
        assert res[f"in_{in_rf}_out_edge"] == edge == in_rf     # four inversions: the input's edge
        assert res[f"in_{in_rf}"] / NS == pytest.approx(total_ns, **tol), in_rf
        got = res["stage_delays"][in_rf]
        assert [g[0] for g in got] == [i for i, _, _ in PATH_CELLS]
        if vdd_v == 1.8:
            for (inst, _, d), want in zip(got, stages_ns):
                assert d / NS == pytest.approx(want, rel=0, abs=1e-6), (in_rf, inst)
    if vdd_v == 0.4:      # the first stage alone: 0.015 + 0.05 * 10^4 ns + ... = 500 ns
        assert res["stage_delays"]["rise"][0][2] == pytest.approx(500.02 * NS, rel=1e-6, abs=0)


def test_sta_path_sdf_round_trip(tmp_path):
    """The SDF written (6 digits in ns) read into a fresh session gives the same arrivals
    within the specification's 0.1 %; every arc is annotated. A planted change (u3_nor2's A->Y delays
    doubled in the SDF) moves the arrival by exactly that stage's delay and fails the bound."""
    spec = path_spec(1.8)
    res = sta_path(CELLS_LIB, spec, tmp_path / "sta")
    assert sdf_round_trip_failures(res) == []
    for in_rf in ("rise", "fall"):
        assert res[f"sdf_in_{in_rf}"] == pytest.approx(res[f"in_{in_rf}"], rel=1e-6, abs=0)
    sdf = res["sdf"].read_text()
    for inst, _, _ in PATH_CELLS:
        assert f"(INSTANCE {inst})" in sdf
    # Planted: the nor2 stage's rise and fall IOPATH values doubled.
    m = re.search(r"\(INSTANCE u3_nor2\).*?\(IOPATH A Y \(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)", sdf, re.S)
    rise_ns, fall_ns = float(m.group(1)), float(m.group(3))
    doubled = sdf[:m.start()] + sdf[m.start():m.end()].replace(
        f"({m.group(1)}::{m.group(2)}) ({m.group(3)}::{m.group(4)})",
        f"({2 * rise_ns:.6f}::{2 * rise_ns:.6f}) ({2 * fall_ns:.6f}::{2 * fall_ns:.6f})") + sdf[m.end():]
    assert doubled != sdf
    (tmp_path / "planted.sdf").write_text(doubled)
    back = sta_read_sdf(CELLS_LIB, spec, tmp_path / "planted.sdf", tmp_path / "planted")
    # Input rise: inv_1 falls, nand2 rises, nor2 falls, so the nor2 fall delay is added; and back.
    assert back["in_rise"] / NS == pytest.approx(res["in_rise"] / NS + fall_ns, rel=0, abs=1e-6)
    assert back["in_fall"] / NS == pytest.approx(res["in_fall"] / NS + rise_ns, rel=0, abs=1e-6)
    planted = dict(res, sdf_in_rise=back["in_rise"], sdf_in_fall=back["in_fall"])
    fails = sdf_round_trip_failures(planted)
    assert len(fails) == 2 and "input rise" in fails[0] and "input fall" in fails[1]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor,ok", [(1 + 0.99 * SDF_ROUND_TRIP_REL, True), (1 - 0.99 * SDF_ROUND_TRIP_REL, True),
                                       (1 + 1.01 * SDF_ROUND_TRIP_REL, False), (1 - 1.01 * SDF_ROUND_TRIP_REL, False),
                                       (2.0, False), (0.5, False)])
def test_sdf_round_trip_bound(edge, factor, ok):
    """The 0.1 % bound just inside and just past on each side, per input edge; a factor 2 fails."""
    assert SDF_ROUND_TRIP_REL == 1e-3
    res = dict(in_rise=0.35 * NS, in_fall=0.38 * NS, sdf_in_rise=0.35 * NS, sdf_in_fall=0.38 * NS)
    res[f"sdf_in_{edge}"] *= factor
    fails = sdf_round_trip_failures(res)
    assert (fails == []) is ok
    if not ok:
        assert len(fails) == 1 and f"input {edge}" in fails[0]


@pytest.mark.parametrize("bad", [0.0, float("nan"), -1e-10])
def test_sdf_round_trip_bound_refuses_non_positive(bad):
    res = dict(in_rise=bad, in_fall=0.38 * NS, sdf_in_rise=bad, sdf_in_fall=0.38 * NS)
    assert len(sdf_round_trip_failures(res)) == 1


def test_sta_path_wrong_sdc_fails_clearly(tmp_path):
    """Case analysis on a port the netlist lacks: read_path names it; and OpenSTA itself, given
    such an SDC (read_path bypassed), only warns (Warning 366), which sta_path refuses."""
    spec = path_spec(1.8)
    bad = tmp_path / "bad.sdc"
    bad.write_text(spec.sdc.read_text().replace("[get_ports gbw_nor_b]", "[get_ports gbw_nor_x]"))
    with pytest.raises(PathError, match="gbw_nor_x"):
        read_path(spec.verilog, bad)
    with pytest.raises(SignoffError, match=r"OpenSTA path timing.*gbw_nor_x' not found"):
        sta_path(CELLS_LIB, dataclasses.replace(spec, sdc=bad), tmp_path / "sta")


def test_sta_path_sdc_units_checked_against_liberty(tmp_path):
    """OpenSTA reads SDC numbers in the Liberty's units; the SDC's set_units (ns, pF) is only
    checked: a Liberty in fF makes OpenSTA warn, and sta_path refuses it."""
    lib = tmp_path / "cells_ff.lib"
    text = CELLS_LIB.read_text()
    assert 'capacitive_load_unit (1.0, "pf");' in text
    lib.write_text(text.replace('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, "ff");'))
    with pytest.raises(SignoffError, match="capacitance scale 1e-12 does not match library scale 1e-15"):
        sta_path(lib, path_spec(1.8), tmp_path / "sta")


# ---------------------------------------------------------------- ABC and equivalence

def _function_class(lib: Path, cell: str) -> str:
    """'NOT', 'BUF', 'NAND2', 'NOR2', 'AND4' by the cell's truth table (Liberty function)."""
    pins = liberty_cell_pins(lib, cell)
    fn = pins.functions[pins.outputs[0]]
    n = len(pins.inputs)
    tt = tuple(eval_function(fn, {p: (v >> i) & 1 for i, p in enumerate(pins.inputs)}) for v in range(2 ** n))
    return {(1, (1, 0)): "NOT", (1, (0, 1)): "BUF", (2, (1, 1, 1, 0)): "NAND2", (2, (1, 0, 0, 0)): "NOR2",
            (4, tuple([0] * 15 + [1])): "AND4"}[(n, tt)]


def test_abc_maps_cells_lib_and_proves_equivalence(tmp_path):
    res = yosys_abc_map(CELLS_LIB, tmp_path / "abc")
    assert res["warnings"] == []
    assert res["equivalent"] is True
    assert len(res["cells"]) >= 4
    assert sorted(_function_class(CELLS_LIB, c) for c in res["cells"]) == ["AND4", "BUF", "NAND2", "NOR2", "NOT"]
    assert res["buffer"] == "gbw_stbuf_1" and res["cells"]["gbw_stbuf_1"] == 1
    # The dont_use cells (no layout, no area) are left out of ABC's library, and nothing else is
    # (abc_notes would name a cell left out, a missing area or a non-number delay).
    assert res["abc_notes"] == []
    assert sorted(res["abc_cells"]) == ["gbw_and4_1", "gbw_inv_1", "gbw_inv_2", "gbw_nand2_1", "gbw_nor2_1",
                                        "gbw_stbuf_1"]
    assert res["abc_cells"]["gbw_inv_1"]["area"] == 3.75 and res["abc_cells"]["gbw_stbuf_1"]["area"] == 7.5


def test_planted_gate_swap_fails_equivalence(tmp_path):
    """The mapped netlist with its NAND2 instance turned into a NOR2 is not equivalent: the error
    names the output; the unchanged netlist passes the same check."""
    res = yosys_abc_map(CELLS_LIB, tmp_path / "abc")
    design = tmp_path / "abc" / "design.v"
    assert yosys_equiv(CELLS_LIB, design, res["netlist"], tmp_path / "ok")["equivalent"] is True
    [nand] = [c for c in res["cells"] if _function_class(CELLS_LIB, c) == "NAND2"]
    text = res["netlist"].read_text()
    assert len(re.findall(rf"^\s*{nand}\s", text, re.M)) == 1
    swapped = tmp_path / "swapped.v"
    swapped.write_text(re.sub(rf"^(\s*){nand}(\s)", r"\1gbw_nor2_1\2", text, flags=re.M))
    with pytest.raises(SignoffError, match=r"equivalence.*swapped.v is not equivalent.*y_nand"):
        yosys_equiv(CELLS_LIB, design, swapped, tmp_path / "bad")


def test_sdf_round_trip_fails_on_default_plus_when_group(tmp_path):
    """A pin pair with an unconditional timing group and a `when` group (gbw_nand2_1 A->Y, the
    `when "B"` group's tables 1.5 x): OpenSTA times the path with the worse (when) arc, but in
    its SDF the unconditional IOPATH follows the conditional one and read_sdf lets it annotate
    every A->Y arc: the round trip misses by several %, and the bound catches it."""
    text = CELLS_LIB.read_text()
    cell_at = text.index('cell ("gbw_nand2_1")')
    a_at = text.index("            timing () {", cell_at)
    b_at = text.index("            timing () {", a_at + 1)          # the B->Y group follows A->Y
    group = text[a_at:b_at]
    assert 'related_pin : "A"' in group and "when" not in group
    scaled = re.sub(r"values \((.*?)\);", lambda m: "values (" + re.sub(
        r"\d+\.\d+", lambda v: repr(round(1.5 * float(v.group(0)), 9)), m.group(1)) + ");", group, flags=re.S)
    scaled = scaled.replace("timing_type : combinational;\n",
                            'timing_type : combinational;\n                when : "B";\n', 1)
    lib = tmp_path / "default_plus_when.lib"
    lib.write_text(text[:b_at] + scaled + text[b_at:])
    assert sta_read_liberty(lib, tmp_path / "read") == []
    res = sta_path(lib, path_spec(1.8), tmp_path / "sta")
    # OpenSTA's own timing takes the when group (1.5 x): input rise -> nand2 output rise.
    d0, a, k = COEF["gbw_nand2_1"]["rise"]
    assert res["stage_delays"]["rise"][1][2] / NS == pytest.approx(
        1.5 * (d0 + a * COEF["gbw_inv_1"]["tf"] + k * COEF["gbw_nor2_1"]["cap"]), rel=0, abs=1e-6)
    fails = sdf_round_trip_failures(res)
    assert len(fails) == 2, fails


def test_abc_skips_cell_without_function_silently(tmp_path):
    """A cell whose output has no `function`: Yosys (read_liberty -lib) and ABC (read_lib) say
    nothing, ABC just leaves it out; yosys_abc_map's abc_notes name it, and a netlist using it
    cannot be proven equivalent."""
    text = CELLS_LIB.read_text()
    at = text.index('cell ("gbw_inv_2")')
    fn = text.index('function : "(!A)";\n', at)
    lib = tmp_path / "inv2_no_function.lib"
    lib.write_text(text[:fn] + text[fn + len('function : "(!A)";\n'):])
    res = yosys_abc_map(lib, tmp_path / "abc")
    assert res["warnings"] == [] and res["equivalent"] is True
    assert "gbw_inv_2" not in res["abc_cells"] and len(res["abc_cells"]) == 5   # 8 - 2 dont_use - inv_2
    assert [n for n in res["abc_notes"] if n.startswith("gbw_inv_2:")] == [
        "gbw_inv_2: not in ABC's library (read_lib skips cells without a function, sequential, "
        "tri-state or multi-output cells)"]
    [inv] = [c for c in res["cells"] if _function_class(CELLS_LIB, c) == "NOT"]
    used = tmp_path / "uses_inv2.v"
    used.write_text(re.sub(rf"^(\s*){inv}(\s)", r"\1gbw_inv_2\2", res["netlist"].read_text(), flags=re.M))
    with pytest.raises(SignoffError, match=r"gbw_inv_2' referenced in module `\\gbw_gate'"):
        yosys_equiv(lib, tmp_path / "abc" / "design.v", used, tmp_path / "bad")
