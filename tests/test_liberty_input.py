"""Liberty input: malformed files and the kit's own sky130_fd_sc_hd Liberty files
as real-world input to `compare`.

Malformed cases: tests/cases/malformed_*.lib, hand-cut from the 0.40 V sample (one cell, 2x3
tables), each with one defect; the same defects are also cut into the full committed sample here.
Kit figures are read by hand from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/*.lib.
"""

import re
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from guardbandwatch import SAMPLES
from guardbandwatch.baseline import (compare, load_rows, load_tolerances, main, read_baseline, summarise,
                                     write_baseline)
from guardbandwatch.kit import TABLE_NAMES, LibertyInputError, TimingKey, cell_names, find_kit, read_cell

CASES = Path(__file__).parent / "cases"
SAMPLE = SAMPLES / "liberty" / "gbw__tt_025C_0v40.lib"
KIT_LIBS = sorted(find_kit().sc_lib_dir.glob("*.lib"))
KIT_TT = find_kit().sc_lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_SS = find_kit().sc_lib_dir / "sky130_fd_sc_hd__ss_100C_1v60.lib"
KIT_CELLS = 428


def _cli(capsys, *args) -> tuple[int, str, str]:
    capsys.readouterr()
    code = main(list(map(str, args)))
    out, err = capsys.readouterr()
    return code, out, err


# ---------------------------------------------------------------- malformed Liberty (item 9)

# case -> (what the one stderr line must name, a repair that makes the case a valid Liberty or None)
MALFORMED = {
    "malformed_empty.lib": (["empty file"], None),
    "malformed_truncated_values.lib": (["line 37", "string not closed", "cell gbw_inv_1", "table cell_fall"], None),
    "malformed_inner_brace.lib": (["line 32", "cell gbw_inv_1", "table cell_rise", "cell_fall", "'}' is missing"],
                                  lambda t: t.replace('                cell_fall (', '                }\n                cell_fall (')),
    "malformed_final_brace.lib": (["not closed", "library gbw_case", "cell gbw_inv_1", "table fall_transition"],
                                  lambda t: t + "}\n"),
    "malformed_short_row.lib": (["line 39", "cell gbw_inv_1", "table rise_transition",
                                 "values row 2 has 2 numbers, index_2 has 3"],
                                lambda t: t.replace('"3026.66, 4352.08"', '"3026.66, 4352.08, 7002.61"')),
}


@pytest.mark.parametrize("case", MALFORMED)
def test_malformed_case_is_exit_2_naming_file_cell_and_table(case, capsys):
    path = CASES / case
    names, _ = MALFORMED[case]
    with pytest.raises(LibertyInputError):
        load_rows(path)
    for args in (("compare", SAMPLE, path), ("compare", path, SAMPLE), ("write", "/nonexistent/never.tsv", path)):
        code, out, err = _cli(capsys, *args)
        assert code == 2 and out == ""
        assert len(err.strip().splitlines()) == 1 and "Traceback" not in err
        assert case in err and all(n in err for n in names), err


@pytest.mark.parametrize("case", [c for c, (_, fix) in MALFORMED.items() if fix])
def test_malformed_case_is_one_defect_away_from_valid(case, tmp_path):
    """Each case, with its one defect repaired, reads as the 47 rows of a one-cell 2x3 library."""
    fixed = tmp_path / "fixed.lib"
    fixed.write_text(MALFORMED[case][1]((CASES / case).read_text()))
    rows = summarise(fixed)
    assert len(rows) == 4 * (2 * 3 + 2 + 3) + 3


def _cut_values(t: str) -> str:                 # truncated inside the values of cell_fall
    m = re.search(r'cell_fall\s*\([^)]*\)\s*\{[^}]*?values\s*\("[0-9.]+, ', t)
    return t[:m.end()]


def _drop_close_of(t: str, table: str) -> str:  # the '}' closing `table` deleted
    m = re.search(rf"{table}\s*\([^)]*\)\s*\{{[^}}]*\}}", t)
    return t[:m.end() - 1] + t[m.end():]


def _short_row(t: str) -> str:                  # row 3 of rise_transition one number short
    m = re.search(r"rise_transition\s*\([^)]*\)\s*\{[^}]*?values\s*\(", t)
    row = list(re.finditer(r'"([^"]*)"', t[m.end():]))[2]
    a, b = m.end() + row.start(1), m.end() + row.end(1)
    return t[:a] + t[a:b].rsplit(",", 1)[0] + t[b:]


SAMPLE_DEFECTS = {
    "empty": (lambda t: "", ["empty file"]),
    "truncated": (_cut_values, ["string not closed", "cell gbw_inv_1", "table cell_fall"]),
    "inner_brace": (lambda t: _drop_close_of(t, "cell_rise"), ["cell gbw_inv_1", "table cell_rise", "cell_fall"]),
    # the library's own closing brace: the last group closed is the last cell's last table (the
    # sample holds the 8 cells of the default run; gbw_nand2_1_xt is written last)
    "final_brace": (lambda t: t[:t.rstrip().rindex("}")], ["not closed", "cell gbw_nand2_1_xt", "table fall_transition"]),
    # the first rise_transition is gbw_inv_1's, 13x13 (fanout-ranged at the kit's density with midpoints)
    "short_row": (_short_row, ["cell gbw_inv_1", "table rise_transition", "values row 3 has 12 numbers, index_2 has 13"]),
}


@pytest.mark.parametrize("defect", SAMPLE_DEFECTS)
def test_same_defects_in_the_full_sample_are_exit_2(defect, tmp_path, capsys):
    cut, names = SAMPLE_DEFECTS[defect]
    bad = tmp_path / f"{defect}.lib"
    bad.write_text(cut(SAMPLE.read_text()))
    assert bad.read_text() != SAMPLE.read_text()
    code, out, err = _cli(capsys, "compare", SAMPLE, bad)
    assert code == 2 and out == "" and len(err.strip().splitlines()) == 1 and "Traceback" not in err
    assert bad.name in err and all(n in err for n in names), err


def test_braces_and_semicolons_in_comments_and_strings_do_not_count(tmp_path):
    text = SAMPLE.read_text()
    odd = text.replace('pin ("A") {', 'pin ("A") {\n            /* } { ; a comment with braces */\n'
                                      '            comment : "a } string { with ; braces";', 1)
    assert odd != text
    p = tmp_path / "odd.lib"
    p.write_text(odd)
    assert compare(summarise(SAMPLE), summarise(p), load_tolerances()) == []


@pytest.mark.parametrize("edit, names", [
    (lambda t: t.replace('"3026.66, 4352.08, 7002.61"', '"3026.66, 4352.08, x7002.61"'),
     ["table rise_transition", "values row 2", "not a number"]),
    (lambda t: t.replace('cell_fall ("gbw_del_2x3")', 'cell_fall ("no_such_template")'),
     ["table cell_fall", "template no_such_template is not defined"]),
    (lambda t: t.replace("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;"),
     ["table cell_rise", "related_pin_transition"]),
    (lambda t: t.replace('related_pin : "A";', ""), ["no related_pin", "cell gbw_inv_1", "pin Y"]),
    (lambda t: t + 'library ("second") {\n}\n', ["a second library group"]),
    (lambda t: t.replace("direction : input;", "direction : input"), ["expected ';'", "pin A"]),
    (lambda t: t.replace('"3026.66, 4352.08, 7002.61");', '"3026.66, 4352.08, 7002.61);'),
     ["line 43", "string not closed", "table rise_transition"]),
], ids=["not-a-number", "undefined-template", "not-nldm-variable", "no-related-pin", "two-libraries",
        "missing-semicolon", "unclosed-string"])
def test_other_bad_liberty_is_exit_2_naming_cell_and_table(tmp_path, capsys, edit, names):
    good = MALFORMED["malformed_final_brace.lib"][1]((CASES / "malformed_final_brace.lib").read_text())
    bad = tmp_path / "bad.lib"
    bad.write_text(edit(good))
    assert bad.read_text() != good
    code, out, err = _cli(capsys, "compare", bad, bad)
    assert code == 2 and len(err.strip().splitlines()) == 1 and "Traceback" not in err
    assert "bad.lib" in err and all(n in err for n in names), err


def test_binary_file_and_folder_are_exit_2(tmp_path, capsys):
    blob = tmp_path / "blob.lib"
    blob.write_bytes(b"library (\xff\xfe\x00)")
    for path in (blob, tmp_path):
        code, out, err = _cli(capsys, "compare", SAMPLE, path)
        assert code == 2 and len(err.strip().splitlines()) == 1 and str(path) in err and "Traceback" not in err


# ---------------------------------------------------------------- table shapes the reader accepts

def _swap_axes(text: str) -> str:
    """The 1.80 V sample written with variable_1 = load, variable_2 = slew: indexes swapped, values transposed."""
    def table(m):
        body = m["body"]
        i1 = re.search(r'index_1\s*\("([^"]*)"', body)[1]
        i2 = re.search(r'index_2\s*\("([^"]*)"', body)[1]
        rows = [r.split(", ") for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S)[1])]
        cols = [", ".join(c) for c in zip(*rows)]
        body = body.replace(f'index_1 ("{i1}")', f'index_1 ("{i2}")').replace(f'index_2 ("{i2}")', f'index_2 ("{i1}")')
        body = re.sub(r"values\s*\(.*?\)\s*;", lambda _: "values (" + ", \\\n".join(f'"{c}"' for c in cols) + ");",
                      body, flags=re.S)
        return m[0].replace(m["body"], body)
    text = re.sub(r'(cell_rise|cell_fall|rise_transition|fall_transition)\s*\("[^"]*"\)\s*\{(?P<body>[^{}]*)\}', table, text)
    text = text.replace("variable_1 : input_net_transition;", "variable_1 : @;").replace(
        "variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;").replace(
        "variable_1 : @;", "variable_1 : total_output_net_capacitance;")
    return re.sub(r'(lu_table_template[^{]*\{[^}]*?index_1 \(")([^"]*)("\);\s*index_2 \(")([^"]*)', r"\1\4\3\2", text)


def test_template_with_swapped_variables_reads_as_the_same_tables(tmp_path):
    """Every cell and timing group of the 1.80 V sample (8 cells, 14 arcs)."""
    lib = SAMPLES / "liberty" / "gbw__tt_025C_1v80.lib"
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(_swap_axes(lib.read_text()))
    assert "variable_1 : total_output_net_capacitance;" in swapped.read_text()
    assert cell_names(swapped) == cell_names(lib) and len(cell_names(lib)) == 8
    n_arcs = 0
    for cell in cell_names(lib):
        a, b = read_cell(lib, cell).timings, read_cell(swapped, cell).timings
        assert a.keys() == b.keys() and a, cell
        n_arcs += len(a)
        for key in a:
            assert a[key].keys() == set(TABLE_NAMES), (cell, key)
            for t in a[key]:
                x, y = a[key][t], b[key][t]
                assert x.values.shape == (x.index_1.size, x.index_2.size) == (13, 13), (cell, key, t)   # kit points + midpoints
                assert np.array_equal(x.index_1, y.index_1) and np.array_equal(x.index_2, y.index_2), (cell, key, t)
                assert np.array_equal(x.values, y.values), (cell, key, t)
    assert n_arcs == 14          # inv_1, inv_2, stbuf_1, inv_1_xt 1 each; nand2_1, nor2_1, nand2_1_xt 2; and4_1 4
    assert compare(summarise(lib), summarise(swapped), load_tolerances()) == []


def test_one_variable_table_reads_along_its_variable(tmp_path):
    """cell_rise over load only: index_2 (load) holds 3 values, index_1 none, values 1 x 3."""
    good = MALFORMED["malformed_final_brace.lib"][1]((CASES / "malformed_final_brace.lib").read_text())
    one = good.replace('lu_table_template ("gbw_del_2x3") {', 'lu_table_template ("load_3") {\n'
                       '        variable_1 : total_output_net_capacitance;\n        index_1 ("1, 2, 3");\n    }\n'
                       '    lu_table_template ("gbw_del_2x3") {')
    one = re.sub(r'cell_rise \("gbw_del_2x3"\) \{.*?\}', 'cell_rise ("load_3") {\n'
                 '                    index_1 ("0.0004662318, 0.0009324636, 0.001864927");\n'
                 '                    values ("3039.127, 3985.612, 5838.31");\n                }', one, flags=re.S)
    p = tmp_path / "one.lib"
    p.write_text(one)
    t = read_cell(p, "gbw_inv_1").tables[("A", "Y", "cell_rise")]
    assert t.index_1.size == 0 and t.values.shape == (1, 3)
    assert list(t.index_2 / 1e-15) == pytest.approx([0.4662318, 0.9324636, 1.864927], rel=1e-12, abs=0)
    assert list(t.values[0] / 1e-9) == pytest.approx([3039.127, 3985.612, 5838.31], rel=1e-12, abs=0)
    rows = [r for r in summarise(p) if r.table == "cell_rise" and r.quantity == "values"]
    assert [(r.i, r.j, r.slew_s) for r in rows] == [(0, 0, None), (0, 1, None), (0, 2, None)]


# ---------------------------------------------------------------- the kit's own Liberty files (item 9)

@pytest.fixture(scope="module")
def kit_tt_rows():
    return summarise(KIT_TT)


def test_kit_cells_read_for_current_callers():
    """Hand-read from the kit tt_025C_1v80 file: inv_1 A->Y cell_rise values[0][0] = 0.0203433 ns
    (line 77019); dfrtp_1's CLK->Q is a rising_edge non_unate group; xor2_1 splits A->X into a
    positive_unate and a negative_unate group; einvn_1's three_state_disable transitions are scalar."""
    inv = read_cell(KIT_TT, "sky130_fd_sc_hd__inv_1")
    assert inv.tables[("A", "Y", "cell_rise")].values[0, 0] / 1e-12 == pytest.approx(20.3433, rel=1e-12, abs=0)
    assert inv.timings[TimingKey("A", "Y", "combinational", "", "negative_unate")]["cell_rise"] is \
        inv.tables[("A", "Y", "cell_rise")]
    dff = read_cell(KIT_TT, "sky130_fd_sc_hd__dfrtp_1")
    clk_q = dff.timings[TimingKey("CLK", "Q", "rising_edge", "", "non_unate")]
    assert set(clk_q) == set(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    assert not dff.tables                       # no combinational arc: current callers see none
    xor = read_cell(KIT_TT, "sky130_fd_sc_hd__xor2_1")
    assert {k.timing_sense for k in xor.timings if k[:3] == ("A", "X", "combinational")} == {"positive_unate", "negative_unate"}
    # two unconditional groups for one pin pair: no single table or sense for it (a caller picking
    # the first group would compare a non-unate arc with half of it); both are in split_arcs
    assert ("A", "X") not in xor.timing_sense
    assert not any(k[:2] == ("A", "X") for k in xor.tables)
    assert [(k.timing_sense, k.when) for k in xor.split_arcs[("A", "X")]] == [("positive_unate", ""), ("negative_unate", "")]
    assert set(xor.split_arcs) == {("A", "X"), ("B", "X")}
    ein = read_cell(KIT_TT, "sky130_fd_sc_hd__einvn_1")
    off = ein.timings[TimingKey("TE_B", "Z", "three_state_disable", "", "positive_unate")]["rise_transition"]
    assert off.index_1.size == 0 and off.index_2.size == 0 and off.values.tolist() == [[0.0]]


def test_kit_against_itself_is_exit_0(kit_tt_rows, tmp_path, capsys):
    code, out, err = _cli(capsys, "compare", KIT_TT, KIT_TT)
    assert (code, err) == (0, "")
    assert out.splitlines() == ["provenance, REF -> NEW:", "  not recorded on either side: sky130_fd_sc_hd__tt_025C_1v80",
                                "provenance not recorded on either side; nothing moved beyond tolerance"]
    # through a baseline file: 10 significant digits keep every kit value (7 to 10 digits written)
    tsv = write_baseline(kit_tt_rows, tmp_path / "kit.tsv")
    assert compare(read_baseline(tsv), kit_tt_rows, load_tolerances()) == []
    assert {r.cell for r in kit_tt_rows} == set(cell_names(KIT_TT)) - {
        c for c in cell_names(KIT_TT) if not read_cell(KIT_TT, c).pin_cap_f and not read_cell(KIT_TT, c).timings}


def _span(text: str, start: int) -> int:
    """End (exclusive) of the brace-balanced group opening at or after start."""
    depth, k = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return k


def test_kit_with_one_value_changed_5pct_is_exactly_that_flag(kit_tt_rows, tmp_path, capsys):
    """dfrtp_1, pin Q, the CLK rising_edge group: cell_rise values row 4, column 5 x1.05."""
    text = KIT_TT.read_text()
    c0 = text.index('cell ("sky130_fd_sc_hd__dfrtp_1")')
    q0 = text.index('pin ("Q")', c0, _span(text, c0))
    q1 = _span(text, q0)
    t0 = next(m.start() for m in re.finditer(r"timing \(\)", text[:q1]) if m.start() > q0
              and 'timing_type : "rising_edge"' in text[m.start():_span(text, m.start())])
    sense = re.search(r'timing_sense : "(\w+)"', text[t0:_span(text, t0)])[1]
    r0 = text.index("cell_rise", t0)
    offset = text.index("values", r0)
    row = list(re.finditer(r'"([^"]*)"', text[offset:_span(text, r0)]))[3]
    nums = row[1].split(", ")
    x = float(nums[4])
    nums[4] = f"{x * 1.05:.10f}"
    changed = text[:offset + row.start(1)] + ", ".join(nums) + text[offset + row.end(1):]
    p = tmp_path / "kit_one.lib"
    p.write_text(changed)
    flags = compare(kit_tt_rows, summarise(p), load_tolerances())
    assert [(f.library, f.cell, f.arc, f.table, f.quantity, f.i, f.j) for f in flags] == [
        ("sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__dfrtp_1", f"CLK->Q {sense} rising_edge", "cell_rise",
         "values", 3, 4)]
    assert flags[0].ref / 1e-12 == pytest.approx(x * 1e3, rel=1e-12, abs=0)
    assert flags[0].rel_change == pytest.approx(0.05, rel=1e-8, abs=0)
    code, out, _ = _cli(capsys, "compare", KIT_TT, p)
    lines = out.splitlines()
    assert code == 1 and f"  {flags[0]}" in lines
    # a kit Liberty records no provenance: the flag's cause is that, never "unexplained"
    assert "  cause: provenance: not recorded -> not recorded  [sky130_fd_sc_hd__tt_025C_1v80]" in lines
    assert lines[-2:] == ["1 flag(s) in 1 group(s) by cause, none unexplained", f"1 flag(s): {p} against {KIT_TT}"]


def test_kit_tt_against_ss_corner(kit_tt_rows, capsys):
    """Two corners are two libraries (2 flags); paired with --pair-libraries, every value moves."""
    code, out, _ = _cli(capsys, "compare", KIT_TT, KIT_SS)
    assert code == 1
    # corner, temperature and supply all differ: not one change, so not paired by name
    assert [ln for ln in out.splitlines() if ln.startswith("  sky130") and "\t" in ln] == [
        "  sky130_fd_sc_hd__ss_100C_1v60\t-\t-\t-\t-\tadded library (340518 rows)",
        "  sky130_fd_sc_hd__tt_025C_1v80\t-\t-\t-\t-\tmissing library (340518 rows)"]
    code, out, _ = _cli(capsys, "compare", KIT_TT, KIT_SS, "--pair-libraries")
    assert code == 1
    n_flags = int(out.splitlines()[-1].split()[0])
    changed = sum("\tchanged\t" in ln for ln in out.splitlines())
    assert n_flags == changed > 200_000 and "missing" not in out and "added" not in out


@pytest.mark.parametrize("lib", KIT_LIBS, ids=[p.name for p in KIT_LIBS])
def test_every_cell_of_every_kit_corner_file_is_summarised(lib):
    """All 428 cells; every cell_rise/cell_fall/*_transition group of the file (counted here by a
    regex on its text) is one table in the rows; every pin capacitance attribute is a row."""
    names = cell_names(lib)
    assert len(names) == len(set(names)) == KIT_CELLS
    rows = summarise(lib)
    # one pass over the text: table groups, pin capacitance attributes, wire_load groups (each of
    # which holds a capacitance attribute too)
    seen = Counter(m[1] or m[2] for m in re.finditer(
        r"^[ \t]*(?:(cell_rise|cell_fall|rise_transition|fall_transition|wire_load)[ \t]*\(|"
        r"(capacitance|rise_capacitance|fall_capacitance)[ \t]*:)", lib.read_text(), re.M))
    seen["capacitance"] -= seen.pop("wire_load", 0)
    got = Counter(r.table for r in rows if r.quantity in ("values", "value") and (r.quantity == "value" or r.i == r.j == 0))
    assert got == seen
