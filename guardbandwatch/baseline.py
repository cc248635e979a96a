"""Baselines: every table point, index value and pin capacitance of every library, and a comparison.

A row is one number of one library, in SI units: a table value values[i, j] (with that point's
index_1 slew and index_2 load in the row), an index value index_1[i] or index_2[j] of a table,
or a pin capacitance. Its key is (library, cell, arc, table, quantity, i, j); the library name
encodes corner, supply, temperature and view (gbw__tt_025C_0v40, gbw__tt_025C_1v80_extracted)
and nothing else is read for them.

The comparison: a library, cell, arc or table present on one side only is ONE flag naming it; a
point present on one side only inside a table present on both is its own flag (the index shape
changed); a point on both sides is flagged when its relative AND its absolute change both exceed
its class's figures (tolerances.toml [baseline.*], the only place they live). arc_summary()
condenses the flags into one line per (library, cell, arc, table).

    python -m guardbandwatch.baseline compare REF NEW [--tolerances TOML] [--pair-libraries]
    python -m guardbandwatch.baseline write OUT.tsv LIBERTY [LIBERTY ...]

REF, NEW: a baseline .tsv, a Liberty or a folder, whichever each is. `compare` prints what differs
in the two sides' provenance records first, then the flags grouped by the difference that explains
them, or as "unexplained" (provenance/causes.py). A baseline carries each library's record as
#provenance lines after its header. Exit 0: no flags; 1: flags; 2: bad input (one line on stderr
naming the file, and the cell and table where known).
"""
from __future__ import annotations

import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from . import tolerances
from .devices import report as device_report
from .vmin import report as vmin_report
from .provenance import record
from .kit import TABLE_NAMES, _version, cell_names, gc_paused, library_name, read_cell

DEFAULT_TOLERANCES = tolerances.TOLERANCES

KLASS = {"cell_rise": "delay", "cell_fall": "delay",
         "rise_transition": "transition", "fall_transition": "transition"}
PIN_CAP_TABLE = {"": "capacitance", "rise": "rise_capacitance", "fall": "fall_capacitance"}
# An index value compares with the class of what it measures: index_1 is an input slew (transition),
# index_2 an output load (pin_capacitance).
INDEX_KLASS = {"index_1": ("transition", "s"), "index_2": ("pin_capacitance", "F")}
QUANTITIES = ("index_1", "index_2", "values", "value")   # 'value': a pin capacitance or a device fit
UNITS = ("s", "F", "A", "V", "1")                         # A, V, 1: a device fit's IS, VT0, n; V: Vmin, SNM
ABS_UNITS = {"s": "s", "f": "F", "v": "V"}                # tolerances.toml abs_<key> -> unit

COLUMNS = ("library", "cell", "arc", "table", "quantity", "i", "j", "slew_s", "load_f", "klass", "value", "unit")
_TABLE_ORDER = {t: n for n, t in enumerate(TABLE_NAMES + tuple(PIN_CAP_TABLE.values()))}
_PIN_CAPS = frozenset(PIN_CAP_TABLE.values())


class BaselineFormatError(ValueError):
    """A baseline .tsv that cannot be read: the message names the file and line."""


class Row(NamedTuple):
    """One number of one library: a table value, an index value, or a pin capacitance (SI).
    A NamedTuple: a kit Liberty gives 340 000 of them (a frozen dataclass takes twice as long)."""

    library: str
    cell: str
    arc: str               # TimingKey.arc ('A->Y negative_unate') for tables; the pin ('A') for pin capacitances;
    #                        '27 C Vds 0.05 V' for a device fit (library devices__<corner>, cell the device);
    #                        'gate pair' for a Vmin row (library vmin__<corner>_<TTT>C)
    table: str             # cell_rise, ..., fall_transition; capacitance, rise_capacitance, fall_capacitance; IS, VT0, n
    #                        of a device fit; vmin, snm_1v80, snm_0v40 of a Vmin row
    quantity: str          # 'values' | 'index_1' | 'index_2' of a table; 'value' of a pin capacitance
    i: int | None          # position in index_1 (values, index_1 rows)
    j: int | None          # position in index_2 (values, index_2 rows)
    slew_s: float | None   # index_1[i]: this point's input slew
    load_f: float | None   # index_2[j]: this point's output load
    klass: str             # 'delay' | 'transition' | 'pin_capacitance' | 'device_fit' | 'snm': the tolerance class
    value: float           # SI
    unit: str              # 's' | 'F' | 'A' | 'V' | '1'

    @property
    def key(self) -> tuple:
        return (self.library, self.cell, self.arc, self.table, self.quantity, self.i, self.j)

    @property
    def sort_key(self) -> tuple:
        """Library, cell; pin capacitances before arcs; tables in TABLE_NAMES order; index_1, index_2, values."""
        return (self.library, self.cell, 0 if self.quantity == "value" else 1, self.arc,
                _TABLE_ORDER.get(self.table, len(_TABLE_ORDER)), self.table,
                QUANTITIES.index(self.quantity), -1 if self.i is None else self.i, -1 if self.j is None else self.j)


@dataclass(frozen=True)
class Tolerance:
    rel: float
    abs: float          # SI, in `unit`; 0 for a relative-only class
    unit: str | None    # None: a relative-only class (device_fit), any unit


class Flag(NamedTuple):
    """A library, cell, arc or table on one side only (level names which), or one point that is on
    one side only or moved beyond its tolerance (level 'point'). A NamedTuple: two kit corners
    give 330 000 of them."""

    level: str                 # 'library' | 'cell' | 'arc' | 'table' | 'point'
    kind: str                  # 'missing' (REF only) | 'added' (NEW only) | 'changed' (points only)
    library: str
    cell: str | None = None
    arc: str | None = None
    table: str | None = None
    quantity: str | None = None
    i: int | None = None
    j: int | None = None
    slew_s: float | None = None
    load_f: float | None = None
    klass: str | None = None
    unit: str | None = None
    ref: float | None = None   # points: the reference value (None: absent from REF)
    new: float | None = None   # points: the new value (None: absent from NEW)
    rel_change: float | None = None   # (new - ref) / |ref| of a changed point; +-inf if ref == 0
    rows: int = 1              # rows under the flagged library, cell, arc or table on the side that has it
    n_points: int | None = None  # points: how many points of this quantity the table holds (REF side)

    @property
    def point(self) -> str:
        if self.quantity == "values":
            at = [f"slew_s={self.slew_s:.10g}"] if self.slew_s is not None else []
            at += [f"load_f={self.load_f:.10g}"] if self.load_f is not None else []
            return f"values[{self.i},{self.j}]" + "".join(f" {a}" for a in at)
        if self.quantity in ("index_1", "index_2"):
            return f"{self.quantity}[{self.i if self.quantity == 'index_1' else self.j}]"
        return self.quantity or "-"

    def __str__(self) -> str:
        where = "\t".join(x or "-" for x in (self.library, self.cell, self.arc, self.table))
        if self.level != "point":
            return f"{where}\t-\t{self.kind} {self.level} ({self.rows} rows)"
        out = f"{where}\t{self.point}\t{self.kind}\tref={_fmt(self.ref)}\tnew={_fmt(self.new)}"
        return out + (f"\trel={self.rel_change:+.4g}" if self.kind == "changed" else "")


def _fmt(x: float | None) -> str:
    return "-" if x is None else f"{x:.10g}"


# ---------------------------------------------------------------- rows of a Liberty

def summarise(liberty_path: str | Path) -> list[Row]:
    """Every table value, index value and pin capacitance of every cell of a Liberty, in SI."""
    return list(_summary(*_version(Path(liberty_path))))


@lru_cache(maxsize=2)
def _summary(path: Path, mtime_ns: int, size: int) -> tuple[Row, ...]:
    """The rows of one file version (a kit Liberty: 340 000 rows in about 2 s), built once."""
    with gc_paused():
        return tuple(_summarise(path))


def _summarise(path: Path) -> list[Row]:
    lib = library_name(path)
    rows: list[Row] = []
    for cell in cell_names(path):
        ct = read_cell(path, cell)
        for (pin, kind), cap_f in ct.pin_cap_f.items():
            rows.append(Row(lib, cell, pin, PIN_CAP_TABLE[kind], "value", None, None, None, None,
                            "pin_capacitance", float(cap_f), "F"))
        for key, tables in ct.timings.items():
            arc = key.arc
            for tname, t in tables.items():
                i1, i2 = t.index_1.tolist(), t.index_2.tolist()
                rows += [Row(lib, cell, arc, tname, "index_1", i, None, x, None, *_index_klass("index_1", x))
                         for i, x in enumerate(i1)]
                rows += [Row(lib, cell, arc, tname, "index_2", None, j, None, x, *_index_klass("index_2", x))
                         for j, x in enumerate(i2)]
                klass = KLASS[tname]
                for i, vals in enumerate(t.values.tolist()):
                    slew_s = i1[i] if i1 else None
                    rows += [Row(lib, cell, arc, tname, "values", i, j, slew_s, i2[j] if i2 else None, klass, v, "s")
                             for j, v in enumerate(vals)]
    return sorted(rows, key=lambda r: r.sort_key)


def _index_klass(quantity: str, x: float) -> tuple[str, float, str]:
    """(klass, value, unit) of an index value."""
    klass, unit = INDEX_KLASS[quantity]
    return klass, x, unit


# ---------------------------------------------------------------- baseline file

def _cell(x) -> str:
    return "-" if x is None else x if isinstance(x, str) else str(x) if isinstance(x, int) else f"{x:.10g}"


def write_baseline(rows: list[Row], path: str | Path, provenance: dict[str, dict] | None = None) -> Path:
    """TSV: a header line, each library's provenance record (record.tsv_lines, comment lines),
    then one row per number in a deterministic order; SI, 10 significant digits."""
    rows = sorted(rows, key=lambda r: r.sort_key)
    _check_unique(rows, "rows to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["\t".join(COLUMNS)]
    lines += [ln for lib, rec in sorted((provenance or {}).items()) if rec for ln in record.tsv_lines(lib, rec)]
    lines += ["\t".join(_cell(getattr(r, c)) for c in COLUMNS) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _check_unique(rows: list[Row], what: str) -> None:
    seen = set()
    for r in rows:
        if r.key in seen:
            raise ValueError(f"{what}: {' '.join(map(_cell, r.key))} given twice")
        seen.add(r.key)


def is_baseline(path: str | Path) -> bool:
    """A baseline starts with its header line (any version: read_baseline says which is wrong)."""
    with open(path, "rb") as f:
        return f.readline().startswith(b"library\t")


def read_baseline(path: str | Path) -> list[Row]:
    """Rows of a baseline .tsv; any fault is a BaselineFormatError naming the file and line."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split("\t") != list(COLUMNS):
        raise BaselineFormatError(f"{path}:1: not a baseline of this version: its columns must be "
                                  f"{' '.join(COLUMNS)}; found {lines[0].split(chr(9)) if lines else 'an empty file'}")
    rows, seen = [], {}
    for n, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):           # provenance (record.from_tsv reads it)
            continue
        f = line.split("\t")
        if len(f) != len(COLUMNS):
            raise BaselineFormatError(f"{path}:{n}: expected {len(COLUMNS)} tab-separated fields, got {len(f)}")
        d = dict(zip(COLUMNS, f))
        try:
            r = Row(d["library"], d["cell"], d["arc"], d["table"], d["quantity"], _opt(d["i"], int),
                    _opt(d["j"], int), _opt(d["slew_s"], _finite), _opt(d["load_f"], _finite), d["klass"],
                    _finite(d["value"]), d["unit"])
        except ValueError as e:
            raise BaselineFormatError(f"{path}:{n}: {e}") from None
        if r.quantity not in QUANTITIES or r.unit not in UNITS or not all((r.library, r.cell, r.arc, r.table, r.klass)):
            raise BaselineFormatError(f"{path}:{n}: quantity must be one of {QUANTITIES}, unit one of {UNITS}, "
                                      f"and library, cell, arc, table, klass given")
        if r.key in seen:
            raise BaselineFormatError(f"{path}:{n}: the same point as line {seen[r.key]}")
        seen[r.key] = n
        rows.append(r)
    return rows


def _opt(s: str, conv):
    return None if s == "-" else conv(s)


def _finite(s: str) -> float:
    x = float(s)
    if not math.isfinite(x):
        raise ValueError(f"{s!r} is not a finite number")
    return x


def device_rows(path: str | Path) -> list[Row]:
    """The fitted parameters (IS, VT0, n) of a device report (devices.tsv), one row each:
    library devices__<corner>, cell the device, arc '<temp> C Vds <vds> V', class device_fit."""
    rows = []
    for n, r in enumerate(device_report.read_tsv(Path(path)), start=1):
        library, cell, arc = device_report.baseline_key(r)
        for column, table, unit in device_report.FITTED:
            try:
                value = _finite(r[column])
            except ValueError as e:
                raise BaselineFormatError(f"{path}: row {n} ({cell} {arc}) {column}: {e}") from None
            rows.append(Row(library, cell, arc, table, "value", None, None, None, None, "device_fit", value, unit))
    return rows


def vmin_rows(path: str | Path) -> list[Row]:
    """Vmin and the SNM at 1.80 V and 0.40 V of a Vmin report (vmin.tsv), one row each per cell,
    corner and temperature: library vmin__<corner>_<TTT>C, cell the cell, arc 'gate pair', tables
    vmin, snm_1v80, snm_0v40, class snm, in V."""
    rows = []
    for n, r in enumerate(vmin_report.read_tsv(Path(path)), start=1):
        where = f"{path}: row {n} ({r['cell']}, corner {r['corner']}, {r['temp_c']} C)"
        try:
            library = vmin_report.library(r["corner"], _finite(r["temp_c"]))
        except ValueError as e:
            raise BaselineFormatError(f"{where} temp_c: {e}") from None
        for column, table, si in vmin_report.BASELINE:
            try:
                value = _finite(r[column]) * si
            except ValueError as e:
                raise BaselineFormatError(f"{where} {column}: {e}") from None
            rows.append(Row(library, r["cell"], vmin_report.ARC, table, "value", None, None, None, None,
                            vmin_report.KLASS, value, "V"))
    return rows


def _report_rows(path: Path) -> list[Row]:
    """The baseline rows of a stage report: vmin.tsv or devices.tsv."""
    return vmin_rows(path) if vmin_report.is_vmin_tsv(path) else device_rows(path)


def load_rows(path: str | Path) -> list[Row]:
    """A baseline .tsv, a Liberty, a device report (devices.tsv), a Vmin report (vmin.tsv), or a
    folder: a run's or the samples' layout (liberty/*.lib, report/devices.tsv, report/vmin.tsv)
    or a flat folder of Liberty files, whichever `path` is. A missing file is a
    FileNotFoundError naming it; a bad file a LibertyInputError or BaselineFormatError (both
    ValueError); a folder without a .lib a ValueError."""
    path = Path(path)
    if path.is_dir():
        libs, reports = sources(path)
        return sorted([r for lib in libs for r in summarise(lib)] + [r for p in reports for r in _report_rows(p)],
                      key=lambda r: r.sort_key)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such file")
    if is_baseline(path):
        return read_baseline(path)
    if vmin_report.is_vmin_tsv(path):
        return vmin_rows(path)
    return device_rows(path) if device_report.is_devices_tsv(path) else summarise(path)


def sources(folder: Path) -> tuple[list[Path], list[Path]]:
    """(Liberty files, stage reports) of a run's or the samples' folder (liberty/*.lib;
    report/devices.tsv, report/vmin.tsv) or of a flat folder; a ValueError if it holds no
    Liberty."""
    libs = sorted(folder.glob("*.lib")) + sorted(folder.glob("liberty/*.lib"))
    if not libs:
        raise ValueError(f"{folder}: a folder with no Liberty (.lib) file (in it or in its liberty/)")
    reports = [folder / sub / name for name in (device_report.DEVICES_TSV, vmin_report.VMIN_TSV)
               for sub in (".", "report")]
    return libs, [p for p in reports if p.is_file()]


# ---------------------------------------------------------------- comparison

def load_tolerances(path: str | Path = DEFAULT_TOLERANCES) -> dict[str, Tolerance]:
    """klass -> Tolerance, from tolerances.toml [baseline.*] (keys rel and abs_<unit>: abs_s,
    abs_f, abs_v)."""
    data = tolerances.load(path).get("baseline")
    if not isinstance(data, dict) or not data:
        raise ValueError(f"{path}: no [baseline.*] tolerance classes")
    out = {}
    for klass, d in data.items():
        abs_keys = [k for k in d if k.startswith("abs_")]
        if set(d) != {"rel", *abs_keys} or len(abs_keys) > 1 or any(k[4:] not in ABS_UNITS for k in abs_keys):
            raise ValueError(f"{path}: [baseline.{klass}] must hold rel and at most one of "
                             f"{', '.join('abs_' + k for k in ABS_UNITS)}; "
                             f"it holds {sorted(d)}")
        if not abs_keys:            # relative only, whatever the unit (device_fit: A, V and 1)
            out[klass] = Tolerance(rel=float(d["rel"]), abs=0.0, unit=None)
            continue
        out[klass] = Tolerance(rel=float(d["rel"]), abs=float(d[abs_keys[0]]),
                               unit=ABS_UNITS[abs_keys[0][4:]])
    return out


def _tree(rows: list[Row], side: str) -> dict:
    """library -> cell -> arc -> table -> {(quantity, i, j): Row}."""
    t: dict = defaultdict(lambda: defaultdict(lambda: defaultdict(lambda: defaultdict(dict))))
    for r in rows:
        pts = t[r.library][r.cell][r.arc][r.table]
        k = (r.quantity, r.i, r.j)
        if k in pts:
            raise ValueError(f"{side}: {' '.join(map(_cell, r.key))} given twice")
        pts[k] = r
    return t


def _count(node) -> int:
    return len(node) if not isinstance(next(iter(node.values()), None), dict) else sum(_count(v) for v in node.values())


def _table_order(tables) -> list:
    return sorted(tables, key=lambda t: (_TABLE_ORDER.get(t, len(_TABLE_ORDER)), t))


def _point_order(points) -> list:
    """(quantity, i, j) keys: index_1, index_2, values, value; then i, j."""
    return sorted(points, key=lambda k: (QUANTITIES.index(k[0]), -1 if k[1] is None else k[1], -1 if k[2] is None else k[2]))


def compare(reference_rows: list[Row], new_rows: list[Row],
            tolerances: dict[str, Tolerance]) -> list[Flag]:
    """Flags, in a deterministic order: one per library, cell, arc or table on one side only; one per
    point on one side only inside a table on both; one per point whose relative AND absolute change
    exceed its class's figures."""
    with gc_paused():
        return _compare(reference_rows, new_rows, tolerances)


def _compare(reference_rows: list[Row], new_rows: list[Row], tolerances: dict[str, Tolerance]) -> list[Flag]:
    ref, new = _tree(reference_rows, "REF"), _tree(new_rows, "NEW")
    flags: list[Flag] = []

    def one_side(level: str, a, b, where: dict) -> bool:
        if a is not None and b is not None:
            return False
        flags.append(Flag(level, "missing" if b is None else "added", rows=_count(a if b is None else b), **where))
        return True

    for lib in sorted(ref.keys() | new.keys()):
        if one_side("library", ref.get(lib), new.get(lib), dict(library=lib)):
            continue
        for cell in sorted(ref[lib].keys() | new[lib].keys()):
            rc, nc = ref[lib].get(cell), new[lib].get(cell)
            if one_side("cell", rc, nc, dict(library=lib, cell=cell)):
                continue
            # pin capacitances first, as in the baseline file
            for arc in sorted(rc.keys() | nc.keys(), key=lambda a: (not (rc.get(a) or nc[a]).keys() <= _PIN_CAPS, a)):
                ra, na = rc.get(arc), nc.get(arc)
                if one_side("arc", ra, na, dict(library=lib, cell=cell, arc=arc)):
                    continue
                for table in _table_order(ra.keys() | na.keys()):
                    rt, nt = ra.get(table), na.get(table)
                    if one_side("table", rt, nt, dict(library=lib, cell=cell, arc=arc, table=table)):
                        continue
                    n_of = defaultdict(int)
                    for q, _, _ in rt:
                        n_of[q] += 1
                    for pk in _point_order(rt.keys() | nt.keys()):
                        flag = _point_flag(rt.get(pk), nt.get(pk), tolerances, n_of[pk[0]])
                        if flag is not None:
                            flags.append(flag)
    return flags


def _point_flag(a: Row | None, b: Row | None, tolerances: dict[str, Tolerance], n_points: int) -> Flag | None:
    if a is None or b is None:
        return Flag("point", "missing" if b is None else "added", ref=a.value if a else None,
                    new=b.value if b else None, **_where(a or b, n_points))
    tol = tolerances.get(a.klass)
    if tol is None:
        raise ValueError(f"{a.library} {a.cell} {a.arc} {a.table}: no tolerance class {a.klass!r} "
                         f"(tolerances.toml [baseline.*] holds {sorted(tolerances)})")
    if (a.klass, a.unit) != (b.klass, b.unit) or tol.unit not in (None, a.unit):
        raise ValueError(f"{a.library} {a.cell} {a.arc} {a.table} {a.quantity}: class/unit {a.klass}/{a.unit} in REF, "
                         f"{b.klass}/{b.unit} in NEW, tolerance unit {tol.unit}")
    d = b.value - a.value
    rel = d / abs(a.value) if a.value else (0.0 if d == 0 else math.copysign(math.inf, d))
    if abs(d) > tol.abs and abs(rel) > tol.rel:
        return Flag("point", "changed", ref=a.value, new=b.value, rel_change=rel, **_where(a, n_points))
    return None


def _where(r: Row, n_points: int) -> dict:
    return dict(library=r.library, cell=r.cell, arc=r.arc, table=r.table, quantity=r.quantity, i=r.i, j=r.j,
                slew_s=r.slew_s, load_f=r.load_f, klass=r.klass, unit=r.unit, n_points=n_points)


def pair_libraries(reference_rows: list[Row], new_rows: list[Row]) -> list[Row]:
    """NEW's rows under REF's library name, when each side holds exactly one library: to compare two
    corners or two views with each other (without it they are one missing and one added library)."""
    a, _ = the_one_library_each(reference_rows, new_rows)
    return [r._replace(library=a) for r in new_rows]


def the_one_library_each(reference_rows: list[Row], new_rows: list[Row]) -> tuple[str, str]:
    """(REF's library, NEW's library) for --pair-libraries; a ValueError unless each side holds one."""
    a, b = sorted({r.library for r in reference_rows}), sorted({r.library for r in new_rows})
    if len(a) != 1 or len(b) != 1:
        raise ValueError(f"--pair-libraries needs one library on each side; REF holds {a}, NEW holds {b}")
    return a[0], b[0]


def by_arc(flags: list[Flag]) -> dict[tuple[str, str, str], set[str]]:
    """(library, cell, arc) -> names of the tables (or pin capacitances) flagged on it."""
    out: dict[tuple[str, str, str], set[str]] = defaultdict(set)
    for f in flags:
        if f.table is not None:
            out[(f.library, f.cell, f.arc)].add(f.table)
    return dict(out)


# ---------------------------------------------------------------- per-arc summary

_SCALES = {"s": ((1e-12, "ps"), (1e-9, "ns"), (1e-6, "us"), (1e-3, "ms")),
           "F": ((1e-15, "fF"), (1e-12, "pF")),
           "A": ((1e-15, "fA"), (1e-12, "pA"), (1e-9, "nA"), (1e-6, "uA"), (1e-3, "mA")),
           "V": ((1e-3, "mV"), (1.0, "V")),
           "1": ((1.0, ""),)}


def _eng(x: float, unit: str, sign: str = "") -> str:
    """An SI amount in the largest unit of ps/ns/us/ms (or fF/pF) that keeps it >= 1:
    0.40 V delays read as microseconds, 1.80 V ones as picoseconds."""
    scales = _SCALES[unit]
    scale, name = next(((k, n) for k, n in reversed(scales) if abs(x) >= k), scales[0])
    return f"{x / scale:{sign}.4g} {name}".rstrip()


def amount(x: float, unit: str) -> str:
    """A signed SI amount (see _eng)."""
    return _eng(x, unit, "+")


def _segment(label: str, moved: list[Flag]) -> str:
    """'n/N points moved, worst at slew .., load ..: +d (+p %), up' for one quantity of one table."""
    worst = max(moved, key=lambda f: abs(f.rel_change))        # first of equals: flags are in point order
    at = ([f"slew {_eng(worst.slew_s, 's')}"] if worst.slew_s is not None else []) + \
         ([f"load {_eng(worst.load_f, 'F')}"] if worst.load_f is not None else [])
    up = sum(f.new > f.ref for f in moved)
    direction = "up" if up == len(moved) else "down" if up == 0 else f"mixed ({up} up, {len(moved) - up} down)"
    return (f"{label}{len(moved)}/{worst.n_points} {'moved' if label else 'points moved'}"
            + (f", worst at {', '.join(at)}" if at else "")
            + f": {amount(worst.new - worst.ref, worst.unit)} ({worst.rel_change * 100:+.2f} %), {direction}")


def arc_summary(flags: list[Flag]) -> list[str]:
    """One line per (library, cell, arc, table) with flags, in flag order: values points moved /
    points in the table, the worst point (by relative change) with its slew and load, its change in
    ps or fF and in %, and the direction; moved index values and points on one side only likewise.
    A library, cell, arc or table on one side only is one line."""
    items: list = []                                # a line, or the key of a table's point flags
    points: dict[tuple, list[Flag]] = {}
    for f in flags:
        if f.level != "point":
            where = " ".join(x for x in (f.library, f.cell, f.arc, f.table) if x is not None)
            items.append(f"{where}: {f.level} {f.kind} (in {'REF' if f.kind == 'missing' else 'NEW'} only, {f.rows} rows)")
            continue
        key = (f.library, f.cell, f.arc, f.table)
        if key not in points:
            points[key] = []
            items.append(key)
        points[key].append(f)
    out = []
    for item in items:
        if isinstance(item, str):
            out.append(item)
            continue
        fs = points[item]
        segs = []
        for q, label in (("values", ""), ("value", ""), ("index_1", "index_1 "), ("index_2", "index_2 ")):
            moved = [f for f in fs if f.quantity == q and f.kind == "changed"]
            if moved:
                segs.append(_segment(label, moved))
        missing, added = sum(f.kind == "missing" for f in fs), sum(f.kind == "added" for f in fs)
        if missing or added:
            segs.append(f"index shape changed: {missing} point(s) missing, {added} added")
        out.append(f"{' '.join(item)}: " + "; ".join(segs))
    return out


# ---------------------------------------------------------------- CLI

def compare_lines(verdict, ref_label: str, new_label: str) -> list[str]:
    """What `compare` prints: provenance differences, moved arcs by cause, changes that moved
    nothing (causes.Verdict.lines), then every flagged point, then the verdict and the count."""
    body = verdict.lines()
    out = body[:-1]
    if verdict.flags:
        out += ["points beyond tolerance (library, cell, arc, table, point, kind, REF, NEW, relative change):"]
        out += [f"  {f}" for f in verdict.flags]
    out.append(body[-1])
    if verdict.flags:
        out.append(f"{len(verdict.flags)} flag(s): {new_label} against {ref_label}")
    return out


USAGE = ("usage: python -m guardbandwatch.baseline compare REF NEW [--tolerances TOML] [--pair-libraries]\n"
         "       python -m guardbandwatch.baseline write OUT.tsv LIBERTY [LIBERTY ...]\n"
         "exit: 0 no flags, 1 flags, 2 bad input")


def main(argv: list[str] | None = None) -> int:
    args = list(sys.argv[1:] if argv is None else argv)
    tol_path: str | Path = DEFAULT_TOLERANCES
    pair = "--pair-libraries" in args
    if pair:
        args.remove("--pair-libraries")
    if "--tolerances" in args:
        i = args.index("--tolerances")
        if i + 1 >= len(args):
            print(USAGE, file=sys.stderr)
            return 2
        tol_path = args[i + 1]
        del args[i:i + 2]
    try:
        if len(args) == 3 and args[0] == "compare":
            from .provenance import causes          # causes builds on this module
            verdict = causes.explain(causes.load_side(args[1]), causes.load_side(args[2]),
                                     load_tolerances(tol_path), pair_libraries=pair)
            print("\n".join(compare_lines(verdict, args[1], args[2])))
            return 1 if verdict.flags else 0
        if len(args) >= 3 and args[0] == "write" and not pair:
            from .provenance import causes
            sides = [causes.load_side(p) for p in args[2:]]     # every input read before anything is written
            write_baseline([r for s in sides for r in s.rows], args[1],
                           {lib: rec for s in sides for lib, rec in s.provenance.items()})
            return 0
    except (OSError, ValueError) as e:
        print(f"guardbandwatch: {' '.join(str(e).split())}", file=sys.stderr)
        return 2
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
