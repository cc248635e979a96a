"""Baseline: every table point, index value and pin capacitance of every library, and the
compare's flags, against faults planted in the committed sample Liberty files.

The samples hold the whole default cell set: 8 cells at 1.80 V and 0.40 V, the 5 with a
kit layout in the extracted library, one timing group per arc of each. What each sample holds
(cells, pins, timing groups, table shapes) is read here by a test-side scanner (a regex over the
Liberty text, brace-balanced, independent of guardbandwatch.kit), and every expected row, flag and
count is built from that. The hand-read numbers below are from guardbandwatch/samples/liberty/*.lib
(ns, pF) and tolerances.toml; the planted faults are written into copies of those files by the
same test-side editor.
"""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from guardbandwatch import COMMITTED_BASELINE, SAMPLES
from guardbandwatch.baseline import (vmin_rows, COLUMNS, BaselineFormatError, arc_summary, by_arc, compare, device_rows,
                                     load_rows, load_tolerances, main, read_baseline, summarise,
                                     write_baseline)
from guardbandwatch.cells import read_cell as read_netlist
from guardbandwatch.config import load as load_config
from guardbandwatch.kit import TABLE_NAMES
from guardbandwatch.provenance import record

LIBS = {v: SAMPLES / "liberty" / f"gbw__tt_025C_{v}.lib" for v in ("0v40", "1v80", "1v80_extracted")}
NAME = {v: f"gbw__tt_025C_{v}" for v in LIBS}
# the point the gate tests and hand-read figures use: the inverter's one arc (related_pin->pin timing_sense)
CELL, ARC, PIN = "gbw_inv_1", "A->Y negative_unate", "A"
PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")
KLASS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
         "fall_transition": "transition", **{c: "pin_capacitance" for c in PIN_CAPS}}
NS, PF = 1e-9, 1e-12          # the samples' time_unit and capacitive_load_unit


# ---------------------------------------------------------------- Liberty text scanner and editor (test-side)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_GROUP = re.compile(r'(\w+)\s*\(([^()]*)\)\s*\{|\}')
_TEMPLATE = re.compile(r'lu_table_template\s*\("[^"]*"\)\s*\{(?P<body>[^{}]*)\}')


def _nums(s: str) -> list[float]:
    return [float(x) for x in re.findall(_NUM, s)]


def _row(xs) -> str:
    return ", ".join(f"{x:.10g}" for x in xs)


def _parse_table(body: str):
    i1 = _nums(re.search(r'index_1\s*\("([^"]*)"', body)[1])
    i2 = _nums(re.search(r'index_2\s*\("([^"]*)"', body)[1])
    vals = [_nums(r) for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", body, re.S)[1])]
    return i1, i2, vals


def _attr(body: str, name: str) -> str | None:
    m = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return m[1].strip() if m else None


@dataclass(frozen=True)
class Group:
    path: tuple       # ((group name, argument), ...) from the library down to this group
    start: int        # its header's first character
    end: int          # just past its closing brace

    @property
    def name(self) -> str:
        return self.path[-1][0]

    @property
    def cell(self) -> str | None:
        return next((a for n, a in self.path if n == "cell"), None)


@dataclass(frozen=True)
class Tab:
    """One table group of a timing group, as written."""
    cell: str
    arc: str          # 'A->Y negative_unate' ('... when !B' with a when), as baseline rows name it
    name: str         # cell_rise, ..., fall_transition
    start: int
    end: int
    shape: tuple      # (len(index_1), len(index_2))


@dataclass(frozen=True)
class Scan:
    cells: tuple      # cell names in file order
    cell_spans: dict  # cell -> (start, end)
    pins: dict        # (cell, pin) -> (direction, start, end)
    caps: tuple       # (cell, pin, attribute) of every pin capacitance attribute
    arcs: dict        # (cell, arc) -> (start, end) of its timing group
    tables: tuple     # Tab of every table


def groups(text: str) -> list[Group]:
    """Every brace-balanced group of a Liberty text (comments blanked, offsets kept)."""
    blank = re.sub(r"/\*.*?\*/", lambda m: " " * len(m[0]), text, flags=re.S)
    stack, out = [], []
    for m in _GROUP.finditer(blank):
        if m[0] == "}":
            path, start = stack.pop()
            out.append(Group(path, start, m.end()))
        else:
            parent = stack[-1][0] if stack else ()
            stack.append((parent + ((m[1], m[2].strip().strip('"')),), m.start()))
    assert not stack, "unbalanced"
    return out


def _own_body(text: str, g: Group) -> str:
    """A group's text without its subgroups: its own attributes."""
    body = text[text.index("{", g.start) + 1:g.end - 1]
    while True:
        new = re.sub(r"\w+\s*\([^()]*\)\s*\{[^{}]*\}", "", body)
        if new == body:
            return body
        body = new


def scan(text: str) -> Scan:
    gs = groups(text)
    cells = tuple(g.path[-1][1] for g in sorted(gs, key=lambda g: g.start) if g.name == "cell")
    cell_spans = {g.path[-1][1]: (g.start, g.end) for g in gs if g.name == "cell"}
    pins, caps, arcs, tables = {}, [], {}, []
    for g in sorted(gs, key=lambda g: g.start):
        if g.name == "pin":
            own = _own_body(text, g)
            pins[(g.cell, g.path[-1][1])] = (_attr(own, "direction"), g.start, g.end)
            caps += [(g.cell, g.path[-1][1], a) for a in PIN_CAPS if _attr(own, a) is not None]
        elif g.name == "timing":
            own = _own_body(text, g)
            assert _attr(own, "timing_type") in (None, "combinational"), own
            when = _attr(own, "when")
            arc = (f"{_attr(own, 'related_pin')}->{g.path[-2][1]} {_attr(own, 'timing_sense')}"
                   + (f" when {when}" if when else ""))
            assert (g.cell, arc) not in arcs, (g.cell, arc)
            arcs[(g.cell, arc)] = (g.start, g.end)
    for g in gs:
        if g.name in TABLE_NAMES:
            i1, i2, vals = _parse_table(text[g.start:g.end])
            assert len(vals) == len(i1) and all(len(r) == len(i2) for r in vals)
            # its timing group: the one whose span holds it (timing groups have no name to tell them by)
            (arc,) = [a for (c, a), (t0, t1) in arcs.items() if c == g.cell and t0 < g.start < t1]
            tables.append(Tab(g.cell, arc, g.name, g.start, g.end, (len(i1), len(i2))))
    return Scan(cells, cell_spans, pins, tuple(caps), arcs, tuple(sorted(tables, key=lambda t: t.start)))


def edit_tables(text: str, fn, names=TABLE_NAMES, where=lambda tab: True) -> str:
    """Rewrite each table named in `names` (of the cells and arcs `where(tab)` picks):
    fn(tab, index_1, index_2, values) -> (index_1, index_2, values) in the file's units; every
    number is written with 10 significant digits."""
    for tab in reversed(scan(text).tables):
        if tab.name not in names or not where(tab):
            continue
        group = text[tab.start:tab.end]
        i1, i2, vals = fn(tab, *_parse_table(group))
        group = _set_index(_set_index(group, "index_1", i1), "index_2", i2)
        group = re.sub(r"values\s*\(.*?\)\s*;",
                       lambda _: "values (" + ", \\\n".join(f'"{_row(r)}"' for r in vals) + ");", group, flags=re.S)
        text = text[:tab.start] + group + text[tab.end:]
    return text


def _set_index(body: str, which: str, xs) -> str:
    return re.sub(rf'({which}\s*\(")[^"]*', lambda m: m[1] + _row(xs), body)


def at(cell: str, arc: str | None = None):
    """where= for edit_tables: one cell (and one arc of it)."""
    return lambda tab: tab.cell == cell and (arc is None or tab.arc == arc)


def scale_point(i: int, j: int, factor: float):
    def fn(tab, i1, i2, vals):
        vals[i][j] *= factor
        return i1, i2, vals
    return fn


def set_point(i: int, j: int, value: float):
    def fn(tab, i1, i2, vals):
        vals[i][j] = value
        return i1, i2, vals
    return fn


def set_pin_cap(text: str, cell: str, pin: str, attr: str, fn) -> str:
    """Replace the value of `attr : x;` (capacitance, rise_capacitance, fall_capacitance) of one
    cell's pin by fn(x), in pF."""
    _, a, b = scan(text).pins[(cell, pin)]
    out, n = re.subn(rf"(\b{attr}\s*:\s*)({_NUM})(\s*;)", lambda m: f"{m[1]}{fn(float(m[2])):.10g}{m[3]}", text[a:b])
    assert n == 1, (cell, pin, attr, n)
    return text[:a] + out + text[b:]


def drop(text: str, span: tuple) -> str:
    return text[:span[0]] + text[span[1]:]


def _lib(tmp_path: Path, name: str, text: str) -> Path:
    p = tmp_path / name
    p.write_text(text)
    return p


def text_of(v: str) -> str:
    return LIBS[v].read_text()


SCAN = {v: scan(text_of(v)) for v in LIBS}


def table(v: str, cell: str, arc: str, name: str) -> Tab:
    (t,) = [t for t in SCAN[v].tables if (t.cell, t.arc, t.name) == (cell, arc, name)]
    return t


def parsed(v: str, tab: Tab):
    """(index_1, index_2, values) of a table of a sample, in the file's units."""
    return _parse_table(text_of(v)[tab.start:tab.end])


_serial = itertools.count()


def rows_with(tmp_path, **texts) -> list:
    """Rows of the three sample libraries, each replaced by texts[v] (a Liberty text) or dropped (None).
    Each text goes to a new file: the reader caches by (path, mtime, size), and two writes of one
    path within a clock tick can share both."""
    rows = []
    for v, path in LIBS.items():
        if v in texts:
            if texts[v] is None:
                continue
            path = _lib(tmp_path, f"{v}_{next(_serial)}.lib", texts[v])
        rows += summarise(path)
    return rows


def point(f) -> tuple:
    return (f.library, f.cell, f.arc, f.table, f.quantity, f.i, f.j)


def table_points(v: str, tab: Tab, quantities=("values", "index_1", "index_2")) -> set:
    """Keys of a table's values points and index values (those named in `quantities`)."""
    n1, n2 = tab.shape
    k = (NAME[v], tab.cell, tab.arc, tab.name)
    out = set()
    if "values" in quantities:
        out |= {(*k, "values", i, j) for i in range(n1) for j in range(n2)}
    if "index_1" in quantities:
        out |= {(*k, "index_1", i, None) for i in range(n1)}
    if "index_2" in quantities:
        out |= {(*k, "index_2", None, j) for j in range(n2)}
    return out


def values_points(v: str, tables=TABLE_NAMES) -> set:
    """Every values point of every table named in `tables`, of every cell and arc of library v."""
    return {p for t in SCAN[v].tables if t.name in tables for p in table_points(v, t, ("values",))}


# 1.80 V cell_fall points within the delay class's absolute figure (0.5 ps) of zero: at the
# largest slews and smallest loads the output can cross 50 % about when the input does. Scaling
# such a value moves it less than 0.5 ps: not a flag (the gate needs both figures exceeded), so the
# "every point" tests below leave exactly these out. The samples hold none (the nearest, read by
# _near_zero, is further from zero): the test below asserts that it is so.
NEAR_ZERO_1V80: set = set()


def _near_zero(v: str, factor: float, tol) -> set:
    """values points of library v that moving by `factor` x their value leaves within the absolute figure."""
    return {r.key for r in summarise(LIBS[v]) if r.quantity == "values" and abs(factor * r.value) <= tol[r.klass].abs}


def row_keys(v: str) -> set:
    """Every row key library v must give: each table's values and indexes, each pin capacitance."""
    keys = {p for t in SCAN[v].tables for p in table_points(v, t)}
    return keys | {(NAME[v], cell, pin, attr, "value", None, None) for cell, pin, attr in SCAN[v].caps}


def _n_rows(tab: Tab) -> int:
    n1, n2 = tab.shape
    return n1 * n2 + n1 + n2


@pytest.fixture(scope="module")
def tol():
    return load_tolerances()


@pytest.fixture(scope="module")
def ref3():
    """The three-library reference: every row of the three committed sample Liberty files."""
    return [r for p in LIBS.values() for r in summarise(p)]


# ---------------------------------------------------------------- the samples hold the whole cell set

def _default_cells() -> tuple[list[str], list[str]]:
    """Cell names of the default run, all and those with a kit_cell (a kit layout)."""
    cfg = load_config()
    names = [(read_netlist(c["netlist"]).name, c["kit_cell"]) for c in cfg["cells"]]
    return [n for n, _ in names], [n for n, k in names if k]


def test_samples_hold_every_default_cell_and_arc():
    """1.80 V and 0.40 V hold all 8 cells of the default run, the extracted library the 5
    with a kit layout; every cell has a timing group per (input, output) pin pair (none of the
    default cells has a pin pair with several sensitising states, so none carries `when`)."""
    every, with_layout = _default_cells()
    assert len(every) == 8 and len(with_layout) == 5
    assert list(SCAN["1v80"].cells) == list(SCAN["0v40"].cells) == every
    assert list(SCAN["1v80_extracted"].cells) == with_layout
    for v, s in SCAN.items():
        for cell in s.cells:
            ins = [p for (c, p), (d, *_) in s.pins.items() if c == cell and d == "input"]
            outs = [p for (c, p), (d, *_) in s.pins.items() if c == cell and d == "output"]
            assert ins and outs, (v, cell)
            pairs = sorted(a.split()[0] for c, a in s.arcs if c == cell)
            assert pairs == sorted(f"{i}->{o}" for i in ins for o in outs), (v, cell, pairs)
            assert {t.name for t in s.tables if t.cell == cell} == set(TABLE_NAMES)
            assert {(p, a) for c, p, a in s.caps if c == cell} == {(p, a) for p in ins for a in PIN_CAPS}
    # 1.80 V kit-index tables: the kit's 7 points and their 6 midpoints on each axis; 0.40 V
    # fanout-ranged ones at least that dense
    assert {t.shape for v in ("1v80", "1v80_extracted") for t in SCAN[v].tables} == {(13, 13)}
    assert all(n1 >= 13 and n2 >= 13 for n1, n2 in {t.shape for t in SCAN["0v40"].tables})


# ---------------------------------------------------------------- rows

@pytest.mark.parametrize("v", LIBS)
def test_rows_cover_every_point_index_and_pin_cap(v):
    rows = summarise(LIBS[v])
    want = row_keys(v)
    assert len(rows) == len(want) == sum(_n_rows(t) for t in SCAN[v].tables) + len(SCAN[v].caps)
    assert {r.key for r in rows} == want
    assert {r.library for r in rows} == {NAME[v]} and {r.cell for r in rows} == set(SCAN[v].cells)
    for r in rows:
        if r.quantity == "value":
            assert (r.klass, r.unit) == ("pin_capacitance", "F"), r
        else:
            assert (r.klass, r.unit) == {"values": (KLASS[r.table], "s"), "index_1": ("transition", "s"),
                                         "index_2": ("pin_capacitance", "F")}[r.quantity], r


def test_rows_carry_the_points_slew_and_load_in_si():
    """Read by hand from the 0.40 V sample: gbw_inv_1 cell_rise values row 9, column 7 is
    9793.718 ns at index_1[8] = 12482.09 ns and index_2[6] = 0.00556711 pF; cell_fall index_2[12]
    = 0.04453688 pF; capacitance 0.0013919 pF. gbw_nand2_1 B->Y cell_fall values row 7, column 7
    is 17373.59 ns at index_1[6] = 10526.38 ns, index_2[6] = 0.005452241 pF; B capacitance
    0.001336418 pF."""
    rows = summarise(LIBS["0v40"])

    def one(cell, arc, tab, q, i, j):
        (r,) = [r for r in rows if (r.cell, r.arc, r.table, r.quantity, r.i, r.j) == (cell, arc, tab, q, i, j)]
        return r
    r = one(CELL, ARC, "cell_rise", "values", 8, 6)
    assert r.value / NS == pytest.approx(9793.718, rel=1e-12, abs=0)
    assert r.slew_s / NS == pytest.approx(12482.09, rel=1e-12, abs=0)
    assert r.load_f / 1e-15 == pytest.approx(5.56711, rel=1e-12, abs=0)
    x = one(CELL, ARC, "cell_fall", "index_2", None, 12)
    assert x.value / 1e-15 == pytest.approx(44.53688, rel=1e-12, abs=0) and x.load_f == x.value
    c = one(CELL, PIN, "capacitance", "value", None, None)
    assert c.value / 1e-15 == pytest.approx(1.3919, rel=1e-12, abs=0) and c.unit == "F"
    r = one("gbw_nand2_1", "B->Y negative_unate", "cell_fall", "values", 6, 6)
    assert r.value / NS == pytest.approx(17373.59, rel=1e-12, abs=0)
    assert r.slew_s / NS == pytest.approx(10526.38, rel=1e-12, abs=0)
    assert r.load_f / 1e-15 == pytest.approx(5.452241, rel=1e-12, abs=0)
    c = one("gbw_nand2_1", "B", "capacitance", "value", None, None)
    assert c.value / 1e-15 == pytest.approx(1.336418, rel=1e-12, abs=0)


def test_baseline_file_is_si_with_10_significant_digits_and_deterministic(ref3, tmp_path):
    a = write_baseline(ref3, tmp_path / "a.tsv")
    b = write_baseline(list(reversed(ref3)), tmp_path / "b.tsv")
    text = a.read_text()
    assert text == b.read_text()
    lines = text.splitlines()
    assert lines[0].split("\t") == list(COLUMNS) and len(lines) == 1 + sum(len(row_keys(v)) for v in LIBS)
    assert ("gbw__tt_025C_0v40\tgbw_inv_1\tA->Y negative_unate\tcell_rise\tvalues\t8\t6\t1.248209e-05\t5.56711e-15\tdelay\t"
            "9.793718e-06\ts") in lines
    assert "gbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tvalue\t-\t-\t-\t-\tpin_capacitance\t2.084611e-15\tF" in lines
    # library-major order: all rows of a library together, libraries sorted by name
    libs = [ln.split("\t")[0] for ln in lines[1:]]
    assert libs == sorted(libs)
    back = read_baseline(a)
    assert [r.key for r in back] == [r.key for r in sorted(ref3, key=lambda r: r.sort_key)]
    by_key = {r.key: r for r in ref3}
    assert all(abs(r.value - by_key[r.key].value) <= 5e-10 * abs(by_key[r.key].value) for r in back)
    # a value keeps every digit the Liberty wrote
    (r,) = [r for r in back if r.library == NAME["0v40"] and (r.cell, r.table, r.quantity, r.i, r.j) ==
            (CELL, "cell_fall", "values", 0, 0)]
    assert f"{r.value:.10g}" == "1.945671e-06"


def test_committed_baseline_is_the_samples_rows(ref3, tmp_path):
    """The committed reference is the samples folder: its rows, written as a baseline, are the
    sample libraries' rows (the three here, and the two lowest steps), the sample device report's
    fitted parameters and the Vmin report's rows, byte for byte."""
    devices = device_rows(SAMPLES / "report" / "devices.tsv")
    assert devices and {r.library for r in devices} == {"devices__tt"}
    vmin = vmin_rows(SAMPLES / "report" / "vmin.tsv")
    assert vmin and all(r.library.startswith("vmin__") for r in vmin)
    low = [r for p in sorted((SAMPLES / "liberty").glob("*.lib")) if p.stem.split("_")[-1] in ("0v15", "0v11")
           for r in summarise(p)]
    assert {r.library for r in low} == {"gbw__tt_025C_0v15", "gbw__tt_025C_0v11"}
    assert write_baseline(load_rows(COMMITTED_BASELINE), tmp_path / "a.tsv").read_text() == \
        write_baseline(ref3 + low + devices + vmin, tmp_path / "b.tsv").read_text()


def test_write_cli_writes_every_library_given(ref3, tmp_path):
    out = tmp_path / "b.tsv"
    assert main(["write", str(out), *map(str, LIBS.values())]) == 0
    # each library's provenance record from its Liberty header, as #provenance lines
    records = {NAME[v]: record.from_liberty(p) for v, p in LIBS.items()}
    assert all(records.values())
    assert out.read_text() == write_baseline(ref3, tmp_path / "direct.tsv", records).read_text()
    assert record.from_tsv(out) == records
    assert main(["compare", str(out), str(out)]) == 0
    assert main(["write", str(out)]) == 2          # no Liberty given


# ---------------------------------------------------------------- no change, no flag

def test_identical_libraries_have_no_flags(ref3, tol, tmp_path, capsys):
    same = rows_with(tmp_path, **{v: text_of(v) for v in LIBS})
    assert compare(ref3, same, tol) == []
    # the test-side editor rewrites numbers without moving them
    rewritten = rows_with(tmp_path, **{v: edit_tables(text_of(v), lambda tab, *t: t) for v in LIBS})
    assert compare(ref3, rewritten, tol) == []
    ref_tsv = write_baseline(ref3, tmp_path / "ref.tsv")
    assert compare(read_baseline(ref_tsv), ref3, tol) == []
    new_tsv = write_baseline(same, tmp_path / "new.tsv")
    capsys.readouterr()
    assert main(["compare", str(ref_tsv), str(new_tsv)]) == 0
    out = capsys.readouterr().out.splitlines()
    # a baseline written from bare Liberty rows carries no provenance: nothing moved, no cause named
    assert out[-1] == "provenance not recorded on either side; nothing moved beyond tolerance", out
    assert not any("flag" in ln or "moved beyond tolerance, by cause" in ln for ln in out), out


# ---------------------------------------------------------------- keyed by library

@pytest.mark.parametrize("v", ["0v40", "1v80"])
def test_doubling_every_value_of_one_library_is_flagged(ref3, tol, tmp_path, v):
    doubled = edit_tables(text_of(v), lambda tab, i1, i2, vals: (i1, i2, [[2 * x for x in r] for r in vals]))
    new = rows_with(tmp_path, **{v: doubled})
    flags = compare(ref3, new, tol)
    # every point of every cell and arc, but for the two 1.80 V delays within 0.5 ps of zero
    assert _near_zero(v, 1.0, tol) == (NEAR_ZERO_1V80 if v == "1v80" else set())
    assert {point(f) for f in flags} == values_points(v) - _near_zero(v, 1.0, tol)
    # rel_change is (new - ref) / |ref|: doubling a negative delay (1.80 V cell_fall) moves it down
    assert all(f.kind == "changed" and f.level == "point"
               and f.rel_change == pytest.approx(1.0 if f.ref > 0 else -1.0, rel=1e-9, abs=0) for f in flags)
    ref_tsv, new_tsv = write_baseline(ref3, tmp_path / "ref.tsv"), write_baseline(new, tmp_path / "new.tsv")
    assert main(["compare", str(ref_tsv), str(new_tsv)]) == 1


@pytest.mark.parametrize("v", list(LIBS))
def test_deleting_a_library_is_one_missing_flag(ref3, tol, tmp_path, v):
    new = rows_with(tmp_path, **{v: None})
    flags = compare(ref3, new, tol)
    assert [(f.level, f.kind, f.library, f.cell) for f in flags] == [("library", "missing", NAME[v], None)]
    assert flags[0].rows == len(row_keys(v))
    (back,) = compare(new, ref3, tol)
    assert (back.level, back.kind, back.library) == ("library", "added", NAME[v])


def test_one_library_against_three_gives_missing_libraries_only(ref3, tol, tmp_path, capsys):
    flags = compare(ref3, summarise(LIBS["1v80"]), tol)
    assert sorted((f.level, f.kind, f.library) for f in flags) == [
        ("library", "missing", NAME["0v40"]), ("library", "missing", NAME["1v80_extracted"])]
    ref_tsv = write_baseline(ref3, tmp_path / "ref.tsv")
    capsys.readouterr()
    assert main(["compare", str(ref_tsv), str(LIBS["1v80"])]) == 1
    out = capsys.readouterr().out
    assert "\tchanged\t" not in out and NAME["0v40"] in out and NAME["1v80_extracted"] in out
    assert f"{NAME['0v40']}: library missing (in REF only" in out


# ---------------------------------------------------------------- per point

def test_one_interior_point_x1p3_in_every_table_is_flagged_exactly(ref3, tol, tmp_path):
    """Every table of every cell and arc of the three libraries: its interior point values[n1 // 2,
    n2 // 2] x1.3 is flagged, and nothing else."""
    def mid(tab):
        return tab.shape[0] // 2, tab.shape[1] // 2
    texts = {v: edit_tables(text_of(v), lambda tab, i1, i2, vals: scale_point(*mid(tab), 1.3)(tab, i1, i2, vals))
             for v in LIBS}
    want = {(NAME[v], t.cell, t.arc, t.name, "values", *mid(t)) for v in LIBS for t in SCAN[v].tables}
    flags = compare(ref3, rows_with(tmp_path, **texts), tol)
    assert {point(f) for f in flags} == want and len(flags) == sum(len(SCAN[v].tables) for v in LIBS)
    assert {(f.library, f.cell) for f in flags} == {(NAME[v], c) for v in LIBS for c in SCAN[v].cells}
    assert all(f.rel_change == pytest.approx(0.3, rel=1e-9, abs=0) for f in flags)
    # each flag carries its point's slew and load, read from the Liberty's own index
    for f in flags:
        v = f.library[len("gbw__tt_025C_"):]
        i1, i2, _ = parsed(v, table(v, f.cell, f.arc, f.table))
        assert (f.slew_s, f.load_f) == (pytest.approx(i1[f.i] * NS, rel=1e-12, abs=0),
                                        pytest.approx(i2[f.j] * PF, rel=1e-12, abs=0))
    lines = arc_summary(flags)
    assert len(lines) == len(flags)
    for f, ln in zip(flags, lines):
        t = table(f.library[len("gbw__tt_025C_"):], f.cell, f.arc, f.table)
        assert ln.startswith(f"{f.library} {f.cell} {f.arc} {f.table}: 1/{t.shape[0] * t.shape[1]} points moved")
        assert "(+30.00 %)" in ln and ln.endswith(", up")


def test_arc_summary_names_worst_point_in_ps_and_percent(ref3, tol, tmp_path):
    """0.40 V gbw_inv_1 cell_rise values[8,6] = 9793.718 ns at slew 12482.09 ns, load 0.00556711 pF;
    x1.3 -> +2938.115 ns = +2.938 us; values[2,2] = 1501.464 ns x0.9 -> -150.1 ns (-10 %)."""
    def fn(tab, i1, i2, vals):
        vals[8][6] *= 1.3
        vals[2][2] *= 0.9
        return i1, i2, vals
    flags = compare(ref3, rows_with(tmp_path, **{"0v40": edit_tables(text_of("0v40"), fn, ["cell_rise"], at(CELL))}),
                    tol)
    assert arc_summary(flags) == [
        "gbw__tt_025C_0v40 gbw_inv_1 A->Y negative_unate cell_rise: 2/169 points moved, worst at slew 12.48 us, "
        "load 5.567 fF: +2.938 us (+30.00 %), mixed (1 up, 1 down)"]
    caps = compare(ref3, rows_with(tmp_path, **{"1v80": set_pin_cap(text_of("1v80"), CELL, PIN, "fall_capacitance",
                                                                          lambda x: x * 0.95)}), tol)
    # 0.002084507 pF x 0.95: -0.1042 fF
    assert arc_summary(caps) == ["gbw__tt_025C_1v80 gbw_inv_1 A fall_capacitance: 1/1 points moved: "
                                 "-0.1042 fF (-5.00 %), down"]


def test_cell_fall_x1p04_at_0v40_only_is_flagged(ref3, tol, tmp_path):
    text = edit_tables(text_of("0v40"), lambda tab, i1, i2, vals: (i1, i2, [[1.04 * x for x in r] for r in vals]),
                       ["cell_fall"])
    flags = compare(ref3, rows_with(tmp_path, **{"0v40": text}), tol)
    assert {point(f) for f in flags} == values_points("0v40", ["cell_fall"])
    assert all(f.rel_change == pytest.approx(0.04, rel=1e-9, abs=0) for f in flags)
    # one line per cell and arc, each with every point of its table
    tabs = [t for t in SCAN["0v40"].tables if t.name == "cell_fall"]
    lines = arc_summary(flags)
    assert len(lines) == len(tabs)
    for t in tabs:
        n = t.shape[0] * t.shape[1]
        (ln,) = [ln for ln in lines if ln.startswith(f"gbw__tt_025C_0v40 {t.cell} {t.arc} cell_fall: ")]
        assert ln.startswith(f"gbw__tt_025C_0v40 {t.cell} {t.arc} cell_fall: {n}/{n} points moved") and ln.endswith(", up")


def test_index_2_x2_of_0v40_is_flagged(ref3, tol, tmp_path):
    text = edit_tables(text_of("0v40"), lambda tab, i1, i2, vals: (i1, [2 * x for x in i2], vals))
    text = _TEMPLATE.sub(lambda m: m[0].replace(m["body"], _set_index(
        m["body"], "index_2", [2 * x for x in _nums(re.search(r'index_2\s*\("([^"]*)"', m["body"])[1])])), text)
    flags = compare(ref3, rows_with(tmp_path, **{"0v40": text}), tol)
    assert {point(f) for f in flags} == {p for t in SCAN["0v40"].tables for p in table_points("0v40", t, ("index_2",))}
    assert all(f.klass == "pin_capacitance" and f.kind == "changed" and f.rel_change == pytest.approx(1.0, rel=1e-9, abs=0)
               for f in flags)
    lines = arc_summary(flags)
    assert len(lines) == len(SCAN["0v40"].tables)
    for t in SCAN["0v40"].tables:
        (ln,) = [ln for ln in lines if ln.startswith(f"gbw__tt_025C_0v40 {t.cell} {t.arc} {t.name}: ")]
        assert f"index_2 {t.shape[1]}/{t.shape[1]} moved" in ln


def test_time_unit_ps_moves_every_value_and_slew(ref3, tol, tmp_path):
    text = text_of("1v80").replace('time_unit : "1ns";', 'time_unit : "1ps";')
    flags = compare(ref3, rows_with(tmp_path, **{"1v80": text}), tol)
    # every value and slew of every cell and arc, but for the two delays within 0.5 ps of zero
    assert _near_zero("1v80", 0.999, tol) == NEAR_ZERO_1V80
    assert {point(f) for f in flags} == {p for t in SCAN["1v80"].tables
                                         for p in table_points("1v80", t, ("values", "index_1"))} - NEAR_ZERO_1V80
    assert by_arc(flags) == {(NAME["1v80"], cell, arc): set(TABLE_NAMES) for cell, arc in SCAN["1v80"].arcs}
    assert all(f.rel_change == pytest.approx(-0.999 if f.ref > 0 else 0.999, rel=1e-9, abs=0) for f in flags)


def test_rise_fall_swapped_flags_only_the_delays(ref3, tol, tmp_path):
    """cell_rise and cell_fall swapped in every timing group of the 1.80 V library: every arc of
    every cell is flagged on its two delay tables, never on a transition."""
    tabs = {(t.cell, t.arc, t.name): parsed("1v80", t)[2] for t in SCAN["1v80"].tables}
    swapped = edit_tables(text_of("1v80"), lambda tab, i1, i2, vals: (
        i1, i2, tabs[(tab.cell, tab.arc, "cell_fall" if tab.name == "cell_rise" else "cell_rise")]),
        ["cell_rise", "cell_fall"])
    flags = compare(ref3, rows_with(tmp_path, **{"1v80": swapped}), tol)
    assert by_arc(flags) == {(NAME["1v80"], cell, arc): {"cell_rise", "cell_fall"} for cell, arc in SCAN["1v80"].arcs}
    assert all(f.kind == "changed" for f in flags)


# ---------------------------------------------------------------- one side only: one flag per thing

@pytest.mark.parametrize("cell, arc", list(SCAN["1v80"].arcs), ids=[f"{c} {a}" for c, a in SCAN["1v80"].arcs])
def test_missing_arc_is_one_flag(ref3, tol, tmp_path, cell, arc):
    new = rows_with(tmp_path, **{"1v80": drop(text_of("1v80"), SCAN["1v80"].arcs[(cell, arc)])})
    (f,) = compare(ref3, new, tol)
    assert (f.level, f.kind, f.library, f.cell, f.arc, f.table) == ("arc", "missing", NAME["1v80"], cell, arc, None)
    assert f.rows == 4 * (13 * 13 + 13 + 13)          # four 13x13 tables, each with its two indexes
    (g,) = compare(new, ref3, tol)
    assert (g.level, g.kind, g.arc) == ("arc", "added", arc)


@pytest.mark.parametrize("cell", SCAN["0v40"].cells)
def test_missing_table_is_one_flag(ref3, tol, tmp_path, cell):
    """The last arc's rise_transition of each cell at 0.40 V."""
    tab = [t for t in SCAN["0v40"].tables if t.cell == cell and t.name == "rise_transition"][-1]
    new = rows_with(tmp_path, **{"0v40": drop(text_of("0v40"), (tab.start, tab.end))})
    (f,) = compare(ref3, new, tol)
    assert (f.level, f.kind, f.library, f.cell, f.arc, f.table) == (
        "table", "missing", NAME["0v40"], cell, tab.arc, "rise_transition")
    assert f.rows == _n_rows(tab)        # values, index_1, index_2 of that table


@pytest.mark.parametrize("cell, pin", [(c, p) for (c, p), (d, *_) in SCAN["0v40"].pins.items() if d == "input"])
def test_missing_pin_capacitance_is_one_flag(ref3, tol, tmp_path, cell, pin):
    text = text_of("0v40")
    _, a, b = SCAN["0v40"].pins[(cell, pin)]
    text = text[:a] + re.sub(r"\n\s*rise_capacitance\s*:[^;]*;", "", text[a:b]) + text[b:]
    (f,) = compare(ref3, rows_with(tmp_path, **{"0v40": text}), tol)
    assert (f.level, f.kind, f.cell, f.arc, f.table) == ("table", "missing", cell, pin, "rise_capacitance")


@pytest.mark.parametrize("cell", SCAN["1v80"].cells)
def test_missing_cell_is_one_flag(ref3, tol, tmp_path, cell):
    new = rows_with(tmp_path, **{"1v80": drop(text_of("1v80"), SCAN["1v80"].cell_spans[cell])})
    flags = compare(ref3, new, tol)
    assert [(f.level, f.kind, f.library, f.cell, f.arc) for f in flags] == [("cell", "missing", NAME["1v80"], cell, None)]
    assert flags[0].rows == len({k for k in row_keys("1v80") if k[1] == cell})
    assert [(f.level, f.kind, f.cell) for f in compare(new, ref3, tol)] == [("cell", "added", cell)]


def test_point_on_one_side_only_inside_a_table_is_its_own_flag(ref3, tol, tmp_path):
    """Index shape changed: gbw_inv_1's 1.80 V cell_rise loses its last load column."""
    text = edit_tables(text_of("1v80"), lambda tab, i1, i2, vals: (i1, i2[:-1], [r[:-1] for r in vals]),
                       ["cell_rise"], at(CELL, ARC))
    flags = compare(ref3, rows_with(tmp_path, **{"1v80": text}), tol)
    n1, n2 = table("1v80", CELL, ARC, "cell_rise").shape
    want = {(NAME["1v80"], CELL, ARC, "cell_rise", "values", i, n2 - 1) for i in range(n1)} | {
        (NAME["1v80"], CELL, ARC, "cell_rise", "index_2", None, n2 - 1)}
    assert {point(f) for f in flags} == want
    assert all((f.level, f.kind) == ("point", "missing") for f in flags)
    assert {(f.level, f.kind) for f in compare(rows_with(tmp_path, **{"1v80": text}), ref3, tol)} == {("point", "added")}
    assert any("index shape changed" in ln for ln in arc_summary(flags))


# ---------------------------------------------------------------- gates

def test_tolerance_figures_are_the_specified_ones(tol):
    assert {k: (t.rel, t.abs, t.unit) for k, t in tol.items()} == {
        "delay": (0.01, 0.5e-12, "s"), "transition": (0.02, 1e-12, "s"), "pin_capacitance": (0.01, 0.01e-15, "F"),
        "device_fit": (0.01, 0.0, None),       # relative only (IS in A, VT0 in V, n)
        "snm": (5e-4, 0.9e-3, "V")}            # Vmin and SNM (report/vmin.tsv)


# The gates are per tolerance class, not per cell: planted in gbw_inv_1 (A->Y, pin A) of the
# 1.80 V sample. Planted values (Liberty units: ns, pF): where the relative limit binds (the
# absolute change at 0.8x the relative figure is still >= 10x the absolute figure) and where the
# absolute limit binds (the relative change at 0.8x the absolute figure is still >= 5x the
# relative figure)
REL_POINT = {"delay": 1.0, "transition": 1.0, "pin_capacitance": 0.05}       # 1 ns, 1 ns, 50 fF
ABS_POINT = {"delay": 0.005, "transition": 0.005, "pin_capacitance": 0.0001}  # 5 ps, 5 ps, 0.1 fF
EDGES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition") + PIN_CAPS
GATE_IJ = (2, 3)


def _planted(text: str, edge: str, value: float) -> str:
    if edge in PIN_CAPS:
        return set_pin_cap(text, CELL, PIN, edge, lambda _: value)
    return edit_tables(text, set_point(*GATE_IJ, value), [edge], at(CELL, ARC))


def _gate_flags(tol, tmp_path, edge, ref_value, new_value):
    ref = summarise(_lib(tmp_path, "ref.lib", _planted(text_of("1v80"), edge, ref_value)))
    new = summarise(_lib(tmp_path, "new.lib", _planted(text_of("1v80"), edge, new_value)))
    return compare(ref, new, tol)


def _want(edge):
    if edge in PIN_CAPS:
        return [(NAME["1v80"], CELL, PIN, edge, "value", None, None)]
    return [(NAME["1v80"], CELL, ARC, edge, "values", *GATE_IJ)]


@pytest.mark.parametrize("k", [1.2, 0.8])
@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("edge", EDGES)
def test_gate_relative_limit(tol, tmp_path, edge, sign, k):
    t = tol[KLASS[edge]]
    unit = PF if edge in PIN_CAPS else NS
    v = REL_POINT[KLASS[edge]]
    assert 0.8 * t.rel * v * unit >= 10 * t.abs          # the absolute figure does not bind here
    flags = _gate_flags(tol, tmp_path, edge, v, v * (1 + sign * k * t.rel))
    assert [point(f) for f in flags] == (_want(edge) if k > 1 else [])


@pytest.mark.parametrize("k", [1.2, 0.8])
@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("edge", EDGES)
def test_gate_absolute_limit(tol, tmp_path, edge, sign, k):
    t = tol[KLASS[edge]]
    unit = PF if edge in PIN_CAPS else NS
    v = ABS_POINT[KLASS[edge]]
    assert 0.8 * t.abs / (v * unit) >= 5 * t.rel         # the relative figure does not bind here
    flags = _gate_flags(tol, tmp_path, edge, v, v + sign * k * t.abs / unit)
    assert [point(f) for f in flags] == (_want(edge) if k > 1 else [])


INDEX_REL_POINT = -1                                           # 1.5 ns, 181.284 fF: the kit's last points
INDEX_ABS_POINT = {"index_1": 0.005, "index_2": 0.0001}        # planted at position 0: 5 ps, 0.1 fF


@pytest.mark.parametrize("k", [1.2, 0.8])
@pytest.mark.parametrize("sign", [+1, -1], ids=["up", "down"])
@pytest.mark.parametrize("limit", ["rel", "abs"])
@pytest.mark.parametrize("which", ["index_1", "index_2"])
def test_gate_index_points(tol, tmp_path, which, limit, sign, k):
    """A moved index_1 value compares with the transition class, index_2 with pin_capacitance:
    its relative limit at the last value, its absolute limit at a small first value."""
    t = tol["transition" if which == "index_1" else "pin_capacitance"]
    unit = NS if which == "index_1" else PF
    tab = table("1v80", CELL, ARC, "cell_fall")

    def planted(delta: float):
        def fn(_, i1, i2, vals):
            xs = i1 if which == "index_1" else i2
            if limit == "rel":
                xs[INDEX_REL_POINT] *= 1 + delta
            else:
                xs[0] = INDEX_ABS_POINT[which] + delta
            return i1, i2, vals
        return fn
    edit = dict(names=["cell_fall"], where=at(CELL, ARC))
    if limit == "rel":
        i1, i2, _ = parsed("1v80", tab)
        v = (i1 if which == "index_1" else i2)[INDEX_REL_POINT]
        assert v * unit == pytest.approx(1.5e-9 if which == "index_1" else 181.284e-15, rel=1e-9, abs=0)
        assert 0.8 * t.rel * v * unit >= 10 * t.abs
        ref_text, new_text = text_of("1v80"), edit_tables(text_of("1v80"), planted(sign * k * t.rel), **edit)
    else:
        assert 0.8 * t.abs / (INDEX_ABS_POINT[which] * unit) >= 5 * t.rel
        ref_text = edit_tables(text_of("1v80"), planted(0.0), **edit)
        new_text = edit_tables(text_of("1v80"), planted(sign * k * t.abs / unit), **edit)
    flags = compare(summarise(_lib(tmp_path, "ref.lib", ref_text)), summarise(_lib(tmp_path, "new.lib", new_text)), tol)
    n = tab.shape[0 if which == "index_1" else 1]
    pos = (n - 1 if limit == "rel" else 0)
    at_ = (pos, None) if which == "index_1" else (None, pos)
    assert [point(f) for f in flags] == ([(NAME["1v80"], CELL, ARC, "cell_fall", which, *at_)] if k > 1 else [])


# ---------------------------------------------------------------- bad baseline input

@pytest.mark.parametrize("body, what", [
    ("library\tcell\tarc\ttable\tklass\tstat\tvalue\tunit\n"
     "gbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tpin_capacitance\tvalue\t2.056158e-15\tF\n", "columns"),
    ("\t".join(COLUMNS) + "\ngbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tvalue\t-\t-\t-\t-\tpin_capacitance\tabc\tF\n",
     ":2:"),
    ("\t".join(COLUMNS) + "\ngbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tvalue\t-\t-\t-\tpin_capacitance\t1e-15\tF\n",
     ":2:"),
    ("\t".join(COLUMNS) + "\ngbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tvalue\t-\t-\t-\t-\tpin_capacitance\t1e-15\tpF\n",
     ":2:"),
    ("\t".join(COLUMNS) + ("\ngbw__tt_025C_1v80\tgbw_inv_1\tA\tcapacitance\tvalue\t-\t-\t-\t-\tpin_capacitance\t1e-15\tF") * 2
     + "\n", ":3:"),
], ids=["old-format", "not-a-number", "short-line", "bad-unit", "duplicate"])
def test_bad_baseline_is_exit_2_naming_file_and_line(tmp_path, capsys, body, what):
    bad = _lib(tmp_path, "bad.tsv", body)
    with pytest.raises(BaselineFormatError):
        load_rows(bad)
    capsys.readouterr()
    assert main(["compare", str(bad), str(LIBS["1v80"])]) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and str(bad) in err and what in err and "Traceback" not in err


def test_missing_file_is_exit_2_naming_it(tmp_path, capsys):
    gone = tmp_path / "nowhere.tsv"
    with pytest.raises(FileNotFoundError, match="nowhere.tsv"):
        load_rows(gone)
    for args in (["compare", str(gone), str(LIBS["1v80"])], ["compare", str(LIBS["1v80"]), str(gone)],
                 ["write", str(tmp_path / "out.tsv"), str(gone)]):
        capsys.readouterr()
        assert main(args) == 2
        err = capsys.readouterr().err
        assert len(err.strip().splitlines()) == 1 and str(gone) in err and "Traceback" not in err
    assert not (tmp_path / "out.tsv").exists()
