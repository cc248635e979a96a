"""Option sensitivity: how far each class of table values moves under one simulator change.

For each change of the config's [sensitivity] (reltol, gmin, method, the measured run's maximum
step, ...), the main job runs the NLDM decks of the chosen cells again at its own points with
that one change (flow._characterise) and writes the variant's Liberty files. Here the variant's
rows are set against the main job's, per (change, library, class): how many points, the median
|relative change|, the worst relative change (signed, with its cell, arc, table and point), the
worst absolute change, and how many points the baseline comparison flags (both its relative and
its absolute figure exceeded: baseline.compare, the one rule). tolerances.toml cites these.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import baseline
from ..baseline import Row, Tolerance

TSV = "sensitivity.tsv"
TXT = "sensitivity.txt"
COLUMNS = ("change", "library", "klass", "points", "median_abs_rel", "worst_rel", "worst_abs", "unit",
           "beyond_tolerance", "worst_at")


@dataclass(frozen=True)
class Drift:
    """How far one class of one library's values moved under one change."""

    change: str
    library: str
    klass: str
    points: int
    median_abs_rel: float
    worst_rel: float          # signed: (variant - main) / |main| at the point of largest |rel|
    worst_abs: float          # signed, SI, at the point of largest |variant - main|
    unit: str
    beyond: int               # points baseline.compare flags (rel AND abs beyond the class's figures)
    worst_at: str             # cell, arc, table and point of worst_rel


def drifts(change: str, main_rows: list[Row], variant_rows: list[Row],
           tolerances: dict[str, Tolerance]) -> list[Drift]:
    """One Drift per (library, class) of the variant's table values and pin capacitances (index
    values are the main job's own: the variant runs at its points). A point of the variant that
    the main job lacks, or the other way round, is a ValueError: the variant ran elsewhere."""
    main = {r.key: r for r in main_rows if r.quantity in ("values", "value")}
    var = {r.key: r for r in variant_rows if r.quantity in ("values", "value")}
    # the (library, cell) pairs both sides wrote: a cell whose runs failed on one side is named in
    # that run's errors, not compared here
    pairs = {(r.library, r.cell) for r in var.values()} & {(r.library, r.cell) for r in main.values()}
    main = {k: r for k, r in main.items() if (r.library, r.cell) in pairs}
    var = {k: r for k, r in var.items() if (r.library, r.cell) in pairs}
    libs = {lib for lib, _ in pairs}
    if main.keys() != var.keys():
        odd = sorted(main.keys() ^ var.keys(), key=str)[:3]
        raise ValueError(f"sensitivity {change}: the variant's points are not the main job's ({odd} ...)")
    flagged: dict[tuple, int] = {}
    for f in baseline.compare(list(main.values()), list(var.values()), tolerances):
        flagged[(f.library, f.klass)] = flagged.get((f.library, f.klass), 0) + 1
    out = []
    for lib in sorted(libs):
        for klass in sorted({r.klass for r in main.values() if r.library == lib}):
            keys = [k for k, r in main.items() if r.library == lib and r.klass == klass]
            a = np.array([main[k].value for k in keys])
            b = np.array([var[k].value for k in keys])
            d = b - a
            rel = np.divide(d, np.abs(a), out=np.zeros_like(d), where=a != 0)
            i, j = int(np.argmax(np.abs(rel))), int(np.argmax(np.abs(d)))
            w = main[keys[i]]
            flag = baseline.Flag("point", "changed", w.library, w.cell, w.arc, w.table, w.quantity, w.i, w.j,
                                 w.slew_s, w.load_f)
            out.append(Drift(change, lib, klass, len(keys), float(np.median(np.abs(rel))), float(rel[i]),
                             float(d[j]), w.unit, flagged.get((lib, klass), 0),
                             f"{w.cell} {w.arc} {w.table} {flag.point}"))
    return out


def decade_failures(worst_rel: dict[str, float], bound: float, library: str) -> list[str]:
    """The gate on a gmin one decade lower (tolerances.toml [gates.snm] delay_gmin_decade_rel):
    {class: worst relative move} of one library; a delay or transition that moves by bound or more
    fails (gmin is not where the result no longer moves)."""
    return [f"{library}: gmin a decade lower moves a {klass} point by {100 * x:+.4f} %, not below "
            f"{100 * bound:g} %" for klass, x in sorted(worst_rel.items())
            if klass in ("delay", "transition") and not abs(x) < bound]


def write(all_drifts: list[Drift], cells: list[str], report_dir: Path) -> list[str]:
    """report/sensitivity.tsv (SI) and sensitivity.txt (%, ps/fF); returns the text lines."""
    report_dir.mkdir(parents=True, exist_ok=True)
    head = (f"option sensitivity: the NLDM decks of {', '.join(cells)} run again at the main job's points, "
            f"one simulator change each; relative change = (variant - main) / |main|")
    tsv = [f"# {head}", "\t".join(COLUMNS)]
    tsv += ["\t".join([d.change, d.library, d.klass, str(d.points), f"{d.median_abs_rel:.4g}", f"{d.worst_rel:.4g}",
                       f"{d.worst_abs:.4g}", d.unit, str(d.beyond), d.worst_at]) for d in all_drifts]
    (report_dir / TSV).write_text("\n".join(tsv) + "\n")
    txt = [f"# {head}",
           f"{'change':<34} {'library':<28} {'class':<16} {'points':>6} {'median':>9} {'worst':>9} "
           f"{'worst abs':>11} {'beyond tol':>10}  worst at"]
    txt += [f"{d.change:<34} {d.library:<28} {d.klass:<16} {d.points:>6} {100 * d.median_abs_rel:>8.3f}% "
            f"{100 * d.worst_rel:>+8.3f}% {baseline.amount(d.worst_abs, d.unit):>11} {d.beyond:>10}  {d.worst_at}"
            for d in all_drifts]
    (report_dir / TXT).write_text("\n".join(txt) + "\n")
    return txt


def read(path: Path) -> list[Drift]:
    """The Drift rows of a sensitivity.tsv."""
    lines = [ln for ln in Path(path).read_text().splitlines() if not ln.startswith("#")]
    if not lines or tuple(lines[0].split("\t")) != COLUMNS:
        raise ValueError(f"{path}: not a {TSV}: its columns must be {' '.join(COLUMNS)}")
    out = []
    for n, ln in enumerate(lines[1:], start=2):
        f = ln.split("\t")
        if len(f) != len(COLUMNS):
            raise ValueError(f"{path}: row {n}: expected {len(COLUMNS)} fields, got {len(f)}")
        d = dict(zip(COLUMNS, f))
        out.append(Drift(d["change"], d["library"], d["klass"], int(d["points"]), float(d["median_abs_rel"]),
                         float(d["worst_rel"]), float(d["worst_abs"]), d["unit"], int(d["beyond_tolerance"]),
                         d["worst_at"]))
    return out
