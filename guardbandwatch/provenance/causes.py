"""What moved, and why: a baseline comparison whose every flag carries its cause.

    explain(REF, NEW, tolerances) -> Verdict

The points are compared as baseline.compare does (the one rule: relative AND absolute change
beyond the class's figures). Each side's libraries carry their provenance records
(provenance/record.py); the cause of a flag is what differs between the two records of its
library (view, corner, models and every model file's hash, ngspice, simulator options, bench
settings, kit header, deck templates) together with what differs in its own cell's record (its
netlist's hash). A flag whose records are the same on both sides is "unexplained: same inputs,
different numbers" (a nondeterminism, or a file edited by hand), its own loud verdict. A
provenance difference under which nothing moved is reported too: a change that did not matter.

Libraries pair by name; a library whose name differs from one on the other side in exactly one
of corner, temperature or supply (gbw__tt_025C_1v80 vs gbw__ss_025C_1v80, devices__tt vs
devices__ss), and no other library's, is compared with it: one-change runs rename libraries.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import baseline
from ..baseline import Flag, Row, Tolerance
from ..devices import report as device_report
from ..vmin import report as vmin_report
from ..kit import library_name
from . import record

UNEXPLAINED = "unexplained: same inputs, different numbers"
_FILE_FIELDS = ("models.file[", "file[")


@dataclass
class Side:
    """One side of a comparison: its rows, and the provenance record of each library that has one."""

    label: str
    rows: list[Row]
    provenance: dict[str, dict[str, str]]


def load_side(path: str | Path) -> Side:
    """Rows (baseline.load_rows: a baseline, Liberty, devices.tsv, vmin.tsv or folder) and the
    records of a path: a Liberty's header comment, a baseline's, devices.tsv's or vmin.tsv's
    #provenance lines."""
    p = Path(path)
    rows = baseline.load_rows(p)
    libs, tsvs = baseline.sources(p) if p.is_dir() else \
        ([], [p]) if baseline.is_baseline(p) or device_report.is_devices_tsv(p) or vmin_report.is_vmin_tsv(p) \
        else ([p], [])
    prov = {library_name(lib): rec for lib in libs if (rec := record.from_liberty(lib)) is not None}
    for tsv in tsvs:
        prov.update(record.from_tsv(tsv))
    return Side(str(path), rows, prov)


@dataclass(frozen=True)
class Diff:
    """One provenance field that differs: its REF and NEW values (None: absent on that side)."""

    field: str
    old: str | None
    new: str | None

    def __str__(self) -> str:
        return f"{self.field}: {_v(self.old)} -> {_v(self.new)}"


def _v(x: str | None) -> str:
    return "(none)" if x is None else x


def describe(cause: tuple[Diff, ...]) -> str:
    """A cause on one line (see summary)."""
    return "; ".join(summary(cause)) if cause else UNEXPLAINED


def summary(cause: tuple[Diff, ...]) -> list[str]:
    """The differences of a cause, one text each; more than three file hashes are counted, not
    listed (the provenance section of report/whatmoved.txt lists each)."""
    files = [d for d in cause if d.field.startswith(_FILE_FIELDS)]
    parts = [str(d) for d in cause if d not in files]
    if len(files) <= 3:
        return parts + [str(d) for d in files]
    changed = sum(d.old is not None and d.new is not None for d in files)
    return parts + [f"model files: {changed} changed, {sum(d.new is None for d in files)} only in REF, "
                    f"{sum(d.old is None for d in files)} only in NEW"]


@dataclass
class Group:
    """The flags of one cause (empty cause: unexplained), and the libraries they lie in."""

    cause: tuple[Diff, ...]
    libraries: list[str] = field(default_factory=list)
    flags: list[Flag] = field(default_factory=list)

    @property
    def fields(self) -> set[str]:
        return {d.field for d in self.cause}


@dataclass
class Verdict:
    flags: list[Flag]
    renamed: dict[str, str]                     # REF library -> the NEW library compared with it
    library_diffs: dict[str, tuple]             # REF library -> its library-level Diffs
    cell_diffs: dict[tuple, tuple]              # (REF library, cell) -> that cell's Diffs
    groups: list[Group]                         # moved flags by cause, in flag order
    quiet: list[tuple]                          # (cause, [where]) that moved nothing

    @property
    def unexplained(self) -> list[Flag]:
        return [f for g in self.groups if not g.cause for f in g.flags]

    @property
    def changed(self) -> bool:
        """Any provenance difference at all (a library on one side only counts; a record missing
        on both sides does not)."""
        return any(d.old != d.new for ds in (*self.library_diffs.values(), *self.cell_diffs.values()) for d in ds)

    def group_of(self, field_name: str) -> list[Group]:
        """The groups whose cause names `field_name`."""
        return [g for g in self.groups if field_name in g.fields]

    @property
    def unrecorded(self) -> list[str]:
        """Libraries whose record is missing on both sides (a kit Liberty): no cause can be named."""
        return [lib for lib, ds in self.library_diffs.items() if _unrecorded(ds)]

    def verdict(self) -> str:
        if self.unexplained:
            return (f"UNEXPLAINED: same inputs, different numbers: {len(self.unexplained)} flag(s) with no provenance "
                    f"difference (a nondeterminism, or a file edited by hand)")
        if self.flags:
            return f"{len(self.flags)} flag(s) in {len(self.groups)} group(s) by cause, none unexplained"
        if self.changed:
            return "provenance changed; nothing moved beyond tolerance (a change that did not matter)"
        if self.unrecorded:
            return "provenance not recorded on either side; nothing moved beyond tolerance"
        return "no provenance change; nothing moved beyond tolerance"

    def lines(self, every_file: bool = True) -> list[str]:
        """Provenance differences first (field, REF -> NEW), then the moved arcs by cause, then the
        changes under which nothing moved, then the verdict. every_file False: model files that
        differ are counted, not listed (a run's summary; report/whatmoved.txt lists them)."""
        out = ["provenance, REF -> NEW:"]
        out += [f"  library {a} compared with {b}" for a, b in sorted(self.renamed.items())]
        if self.unrecorded:
            out.append(f"  not recorded on either side: {', '.join(self.unrecorded)}")
        by_diff: dict[tuple, list[str]] = {}
        for lib, diffs in self.library_diffs.items():
            if diffs and not _unrecorded(diffs):
                by_diff.setdefault(diffs, []).append(lib)
        for (lib, cell), diffs in self.cell_diffs.items():
            if diffs:
                by_diff.setdefault(diffs, []).append(f"{lib} {cell}")
        for diffs, where in by_diff.items():
            out.append(f"  {', '.join(where)}:")
            out += [f"    {x}" for x in (map(str, diffs) if every_file else summary(diffs))]
        if not by_diff and not self.unrecorded:
            out.append("  no provenance change")
        if self.groups:
            out.append("moved beyond tolerance, by cause:")
        for g in self.groups:
            head = (f"{UNEXPLAINED} (a nondeterminism, or a file edited by hand)" if not g.cause
                    else f"cause: {describe(g.cause)}")
            out.append(f"  {head}  [{', '.join(g.libraries)}]")
            out += [f"    {ln}" for ln in baseline.arc_summary(g.flags)]
        for cause, where in self.quiet:
            out.append(f"changed, nothing moved: {describe(cause)}  [{', '.join(where)}]")
        out.append(self.verdict())
        return out


# ---------------------------------------------------------------- pairing libraries

_NAME = re.compile(r"^(?P<prefix>.+?)__(?P<corner>[A-Za-z0-9_]+?)_(?P<temp>n?\d+)C_(?P<vdd>\d+v\d+)"
                   r"(?P<suffix>(?:_[A-Za-z]\w*)?)$")
_DEVICES = re.compile(r"^(?P<prefix>devices)__(?P<corner>\w+)$")


def _parts(name: str) -> tuple | None:
    """(prefix, corner, temperature, supply, view suffix) of a library name, or None."""
    m = _NAME.match(name)
    if m:
        return m["prefix"], m["corner"], m["temp"], m["vdd"], m["suffix"]
    m = _DEVICES.match(name)
    return (m["prefix"], m["corner"], "", "", "") if m else None


def pair_renamed(ref_names: set[str], new_names: set[str]) -> dict[str, str]:
    """REF library -> NEW library, for the libraries on one side only whose names differ in
    exactly one of corner, temperature, supply (index 1..3 of _parts), each the only such."""
    a, b = sorted(ref_names - new_names), sorted(new_names - ref_names)

    def one_apart(x: str, y: str) -> bool:
        px, py = _parts(x), _parts(y)
        if px is None or py is None or (px[0], px[4]) != (py[0], py[4]):
            return False
        return sum(u != v for u, v in zip(px[1:4], py[1:4])) == 1

    cand_a = {x: [y for y in b if one_apart(x, y)] for x in a}
    cand_b = {y: [x for x in a if one_apart(x, y)] for y in b}
    return {x: ys[0] for x, ys in cand_a.items() if len(ys) == 1 and cand_b[ys[0]] == [x]}


# ---------------------------------------------------------------- differences and causes

_NOT_RECORDED = (Diff("provenance", "not recorded", "not recorded"),)


def _diffs(old: dict | None, new: dict | None, keep) -> tuple[Diff, ...]:
    if old is None and new is None:
        return _NOT_RECORDED
    if old is None or new is None:
        return (Diff("provenance", _v(None) if old is None else "recorded", _v(None) if new is None else "recorded"),)
    keys = [k for k in record.ordered({**old, **new}) if keep(k)]
    return tuple(Diff(k, old.get(k), new.get(k)) for k in keys if old.get(k) != new.get(k))


def _unrecorded(diffs: tuple) -> bool:
    return diffs == _NOT_RECORDED


def _cell_fields(cell: str):
    return lambda k: k.startswith(f"cell[{cell}]")


def _library_fields(k: str) -> bool:
    return not k.startswith("cell[")


def explain(ref: Side, new: Side, tolerances: dict[str, Tolerance], pair_libraries: bool = False) -> Verdict:
    """Compare NEW against REF point by point and give every flag its cause (see the module's
    docstring). pair_libraries: one library on each side, compared whatever their names."""
    ref_libs, new_libs = {r.library for r in ref.rows}, {r.library for r in new.rows}
    if pair_libraries:
        a, b = baseline.the_one_library_each(ref.rows, new.rows)
        renamed = {} if a == b else {a: b}
    else:
        renamed = pair_renamed(ref_libs, new_libs)
    to_ref = {b: a for a, b in renamed.items()}
    new_rows = [r._replace(library=to_ref[r.library]) if r.library in to_ref else r for r in new.rows]
    flags = baseline.compare(ref.rows, new_rows, tolerances)

    both = sorted(ref_libs & {to_ref.get(x, x) for x in new_libs})
    lib_diffs: dict[str, tuple] = {}
    cell_diffs: dict[tuple, tuple] = {}
    for lib in both:
        a, b = ref.provenance.get(lib), new.provenance.get(renamed.get(lib, lib))
        lib_diffs[lib] = _diffs(a, b, _library_fields)
        cells = {r.cell for r in ref.rows if r.library == lib} | {r.cell for r in new_rows if r.library == lib}
        if a is not None and b is not None:
            for cell in sorted(cells):
                cell_diffs[(lib, cell)] = _diffs(a, b, _cell_fields(cell))
    for lib in sorted(ref_libs - set(both)):
        lib_diffs[lib] = (Diff("library", lib, None),)
    for lib in sorted({to_ref.get(x, x) for x in new_libs} - set(both)):
        lib_diffs[lib] = (Diff("library", None, lib),)

    groups: dict[tuple, Group] = {}
    for f in flags:
        cause = lib_diffs.get(f.library, ()) + (cell_diffs.get((f.library, f.cell), ()) if f.cell else ())
        g = groups.setdefault(cause, Group(cause))
        if f.library not in g.libraries:
            g.libraries.append(f.library)
        g.flags.append(f)
    moved_libs = {f.library for f in flags}
    moved_cells = {(f.library, f.cell) for f in flags}
    quiet: dict[tuple, list[str]] = {}
    for lib, diffs in lib_diffs.items():
        if diffs and lib not in moved_libs and not _unrecorded(diffs):
            quiet.setdefault(diffs, []).append(lib)
    for (lib, cell), diffs in cell_diffs.items():
        if diffs and (lib, cell) not in moved_cells:
            quiet.setdefault(diffs, []).append(f"{lib} {cell}")
    return Verdict(flags, renamed, lib_diffs, cell_diffs, list(groups.values()), list(quiet.items()))
