"""Reports: our tables against the kit's sky130_fd_sc_hd tables, at the kit's own index points.

Relative error = (ours - kit) / kit at each point of the kit's index (the kit is the reference, so
it is the denominator). Our index may be denser than the kit's (at 1.80 V: the kit's 7 points per
axis plus the geometric midpoints, 13 x 13): only our points at the kit's index values are read,
matched by value (KIT_POINT_RTOL); an index of ours without one of the kit's points is an error
naming the cell, arc and table.

Timing groups are matched per pin pair (related_pin, pin):
- the kit writes one unconditional group: compared with our one unconditional group (for a
  non-unate pair of ours, the worst of its `when` groups); our `when` groups are noted, not
  compared one by one (the kit has nothing to compare them with);
- the kit splits the pair into unconditional groups by timing_sense (xor2, mux2 S->X): each is
  compared with the worst (pointwise maximum, the late value) of our `when` groups of that sense;
- a kit `when` group: compared with our group of the same `when` and timing_sense.
Anything left over is listed as "not compared: <reason>", never dropped silently; compare_tables
and relative_errors (the sign-off gate's input) raise if any table of either side is left over.

Writes kit_compare.txt (per cell, view and table: arcs, points, median |rel err|, the worst point
signed with its arc, where it is and both values; "not compared", "no kit counterpart" and
"no layout" lines) and kit_compare.png (a histogram of the signed errors per cell and table, the
views overlaid, with the gate bound of each view).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from .kit import TABLE_NAMES, CellTiming, TimingKey, cell_names, read_cell, read_header  # noqa: E402
from .tolerances import gates  # noqa: E402

PS, FF = 1e-12, 1e-15
# Our index value and the kit's are the same point when within this relative distance: both are
# written with 7 significant digits, so the same number reads back within 5e-7.
KIT_POINT_RTOL = 1e-6
# Bulk of the errors on the histogram axis: Tukey's box-plot fences, Q1 - 1.5 IQR .. Q3 + 1.5 IQR
# (Tukey 1977, EDA ch. 2). Points beyond are counted into the edge bins and written out.
TUKEY_K = 1.5
HIST_BINS = 30


@dataclass
class TableCompare:
    """One table of one arc, ours and the kit's at the kit's index points (SI: s, F)."""

    related_pin: str
    pin: str
    table: str               # cell_rise, ...
    timing_sense: str        # the kit group's sense where the kit splits the pin pair by sense, else ''
    when: str                # the kit group's `when`, else ''
    ours: str                # which group(s) of ours: 'A->Y negative_unate', 'worst of when !B&!C, B&C'
    index_1_s: np.ndarray    # input slew, the kit's
    index_2_f: np.ndarray    # output load, the kit's
    ours_s: np.ndarray
    kit_s: np.ndarray

    @property
    def arc(self) -> str:
        """'A->Y'; 'A->X positive_unate' for one sense of a split pin pair; '... when B'."""
        return (f"{self.related_pin}->{self.pin}" + (f" {self.timing_sense}" if self.timing_sense else "")
                + (f" when {self.when}" if self.when else ""))

    @property
    def key(self) -> tuple:
        """(related_pin, pin, table) for a pin pair with one group on each side; a split pair adds
        the timing_sense, a `when` group the condition: key[2] is the table name in every case."""
        return ((self.related_pin, self.pin, self.table)
                + ((self.timing_sense,) if self.timing_sense else ()) + ((f"when {self.when}",) if self.when else ()))

    @property
    def rel_err(self) -> np.ndarray:
        """(ours - kit) / kit: the kit's value is the reference."""
        return (self.ours_s - self.kit_s) / self.kit_s


@dataclass
class CellCompare:
    """One cell of ours against its kit cell: the tables compared, and what was not.

    not_compared: a table or group of either side that no figure judges (a gap);
    notes: our groups represented by another comparison (our `when` groups under a kit
    unconditional group, our non_unate group of a pin pair the kit splits by sense), and
    differences the figures do not show by themselves (timing_sense)."""

    cell: str
    kit_cell: str
    compares: list = field(default_factory=list)
    not_compared: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def _kit_positions(ours: np.ndarray, kit: np.ndarray, what: str, unit: float, unit_name: str, where: str) -> np.ndarray:
    """Position in our index of each of the kit's index values (match by value, KIT_POINT_RTOL)."""
    if kit.size == 0 and ours.size == 0:
        return np.array([0])                      # a table over the other variable only
    if kit.size == 0 or ours.size == 0:
        raise ValueError(f"{where}: {what} has {ours.size} values, the kit's {kit.size}: not the same variables")
    pos = []
    for x in kit:
        hit = np.nonzero(np.abs(ours - x) <= KIT_POINT_RTOL * abs(x))[0]
        if len(hit) != 1:
            near = ours[np.argmin(np.abs(ours - x))]
            raise ValueError(f"{where}: {what} has {'no point' if not len(hit) else f'{len(hit)} points'} at the kit's "
                             f"{x / unit:.7g} {unit_name} (rtol {KIT_POINT_RTOL:g}; nearest of ours "
                             f"{near / unit:.7g} {unit_name}): our index must hold every point of the kit's")
        pos.append(int(hit[0]))
    return np.array(pos)


def _at_kit_points(tab, kit_tab, where: str) -> np.ndarray:
    """Our table's values at the kit's index points only."""
    i = _kit_positions(tab.index_1, kit_tab.index_1, "index_1 (input slew)", PS, "ps", where)
    j = _kit_positions(tab.index_2, kit_tab.index_2, "index_2 (output load)", FF, "fF", where)
    return tab.values[np.ix_(i, j)]


def _worst_of(ours: CellTiming, keys: list, name: str, where: str):
    """The pointwise maximum (the late value) of table `name` over our groups `keys`; they must
    share one index (they are one deck's states of one pin pair)."""
    tabs = [ours.timings[k][name] for k in keys]
    for k, t in zip(keys[1:], tabs[1:]):
        if not (np.array_equal(t.index_1, tabs[0].index_1) and np.array_equal(t.index_2, tabs[0].index_2)):
            raise ValueError(f"{where}: our {k.arc} has another index than our {keys[0].arc}: no pointwise worst")
    worst = tabs[0].values
    for t in tabs[1:]:
        worst = np.maximum(worst, t.values)
    return type(tabs[0])(tabs[0].index_1, tabs[0].index_2, worst)


def _pair_arc(pair: tuple) -> str:
    return f"{pair[0]}->{pair[1]}"


def compare_cell(ours_lib: Path, cell: str, kit_lib: Path, kit_cell: str) -> CellCompare:
    """Every timing group of our cell and of the kit's cell: compared, or listed as not compared.

    Raises ValueError (naming cell, arc, table) where our index lacks a point of the kit's.
    """
    ours, ref = read_cell(ours_lib, cell), read_cell(kit_lib, kit_cell)
    out = CellCompare(cell, kit_cell)
    head = f"{ours_lib} cell {cell} (kit {kit_cell})"
    pairs = list(dict.fromkeys([(k.related_pin, k.pin) for k in ref.timings]
                               + [(k.related_pin, k.pin) for k in ours.timings]))
    for pair in pairs:
        arc = _pair_arc(pair)
        kg = [k for k in ref.timings if (k.related_pin, k.pin) == pair]
        og = [k for k in ours.timings if (k.related_pin, k.pin) == pair]
        if not og:
            out.not_compared.append(f"{arc}: ours has no timing group for it (the kit's: "
                                    f"{', '.join(k.arc for k in kg)})")
            continue
        if not kg:
            out.not_compared.append(f"{arc}: the kit's {kit_cell} has no timing group for it (ours: "
                                    f"{', '.join(k.arc for k in og)})")
            continue
        used: set = set()
        comb = lambda k: k.timing_type == "combinational"  # noqa: E731
        for k in [k for k in kg if not comb(k)]:
            out.not_compared.append(f"{k.arc} (kit): only combinational groups are compared")
        k_plain = [k for k in kg if comb(k) and not k.when]
        o_plain = [k for k in og if comb(k) and not k.when]
        o_when = [k for k in og if comb(k) and k.when]

        def compare(kkey: TimingKey, okeys: list, sense: str = "", when: str = ""):
            used.update(okeys)
            desc = okeys[0].arc if len(okeys) == 1 else "worst of " + ", ".join(
                f"when {k.when}" for k in okeys)
            ktabs = ref.timings[kkey]
            for name in TABLE_NAMES:
                have = [name in ours.timings[k] for k in okeys]
                if name not in ktabs and not any(have):
                    continue
                label = f"{arc}{' ' + sense if sense else ''}{' when ' + when if when else ''} {name}"
                if name not in ktabs:
                    out.not_compared.append(f"{label}: the kit's {kkey.arc} has no {name}")
                    continue
                if not all(have):
                    out.not_compared.append(f"{label}: our {desc} lacks {name}")
                    continue
                where = f"{head} arc {label.rsplit(' ', 1)[0]} table {name}"
                tab = _worst_of(ours, okeys, name, where) if len(okeys) > 1 else ours.timings[okeys[0]][name]
                kt = ktabs[name]
                out.compares.append(TableCompare(pair[0], pair[1], name, sense, when, desc, kt.index_1,
                                                 kt.index_2, _at_kit_points(tab, kt, where), kt.values))

        if len(k_plain) == 1:
            kk = k_plain[0]
            if len(o_plain) == 1:
                compare(kk, o_plain)
                if o_plain[0].timing_sense != kk.timing_sense:
                    out.notes.append(f"{arc}: timing_sense differs: ours {o_plain[0].timing_sense or '(none)'}, "
                                     f"the kit's {kk.timing_sense or '(none)'} (tables compared as written)")
                alone = [k for k in o_when if k not in ref.timings]     # the kit's own `when` groups: below
                if alone:
                    out.notes.append(f"{arc}: our {len(alone)} `when` groups ("
                                     + ", ".join(k.when for k in alone) + ") not compared one by one: the kit has "
                                     "no such `when` groups; our unconditional group (their worst) is compared")
                    used.update(alone)
            else:
                out.not_compared.append(f"{kk.arc} (kit): ours has {len(o_plain) or 'no'} unconditional "
                                        f"group(s) for {arc}" + (f" ({', '.join(k.arc for k in o_plain)})"
                                                                 if o_plain else ""))
        elif len(k_plain) > 1:                    # the kit splits the pin pair by timing_sense
            for kk in k_plain:
                same = [k for k in o_when if k.timing_sense == kk.timing_sense]
                if same:
                    compare(kk, same, sense=kk.timing_sense)
                elif len(o_plain) > 1 and kk in o_plain:     # ours split by sense as the kit's is
                    compare(kk, [kk], sense=kk.timing_sense)
                else:
                    out.not_compared.append(f"{kk.arc} (kit): ours has no `when` group of {arc} with timing_sense "
                                            f"{kk.timing_sense} (ours: {', '.join(k.arc for k in og)})")
            if used:
                for k in [k for k in o_plain if k not in used]:
                    out.notes.append(f"{k.arc} (ours, unconditional): not compared: the kit splits {arc} by "
                                     "timing_sense; compared per sense against our `when` groups instead")
                    used.add(k)
        for kk in [k for k in kg if comb(k) and k.when]:
            if kk in ours.timings:
                compare(kk, [kk], sense=kk.timing_sense, when=kk.when)
            else:
                out.not_compared.append(f"{kk.arc} (kit): ours has no group with that `when` and timing_sense")
        for k in og:
            if k not in used:
                why = ("the kit splits it by timing_sense and ours has no `when` group of the kit's senses"
                       if len(k_plain) > 1 and not k.when else "no group of the kit's matches it")
                out.not_compared.append(f"{k.arc} (ours): {why}")
    return out


def _strict(c: CellCompare, ours_lib: Path) -> list[TableCompare]:
    if c.not_compared:
        raise ValueError(f"{ours_lib} cell {c.cell} vs the kit's {c.kit_cell}: not compared: "
                         + "; ".join(c.not_compared))
    return c.compares


def compare_tables(ours_lib: Path, cell: str, kit_lib: Path, kit_cell: str) -> list[TableCompare]:
    """Every table of every arc, ours at the kit's index points; ValueError if any table of either
    side is not compared (compare_cell lists them instead)."""
    return _strict(compare_cell(ours_lib, cell, kit_lib, kit_cell), ours_lib)


def relative_errors(ours_lib: Path, cell: str, kit_lib: Path, kit_cell: str) -> dict:
    """{key: (ours - kit) / kit array at the kit's points}; key (related_pin, pin, table) where both
    sides write the pin pair as one group, plus the timing_sense where the kit splits it by sense
    (TableCompare.key). ValueError if any table is not compared."""
    return {c.key: c.rel_err for c in compare_tables(ours_lib, cell, kit_lib, kit_cell)}


def median_abs(errors: dict) -> dict:
    """{table name: median |relative error|} over every point of every arc (key[2] the table name);
    a table with no arc has no median (kit_median_failures says so)."""
    out = {}
    for name in TABLE_NAMES:
        arrs = [np.ravel(e) for k, e in errors.items() if k[2] == name]
        if arrs:
            out[name] = float(np.median(np.abs(np.concatenate(arrs))))
    return out


@dataclass
class TableSummary:
    """Per table name over all arcs: arcs, point count, median |rel err|, the worst point (signed)."""

    table: str
    arcs: int
    points: int
    median_abs_rel_err: float
    worst_rel_err: float     # signed, at the point of largest |rel err|
    worst_arc: str
    worst_slew_s: float
    worst_load_f: float
    worst_ours_s: float
    worst_kit_s: float


def summarise(compares: list[TableCompare]) -> dict[str, TableSummary]:
    """{table name: TableSummary} over the arcs of one cell."""
    out = {}
    for name in TABLE_NAMES:
        cs = [c for c in compares if c.table == name]
        if not cs:
            continue
        flat = [(float(e), c, i, j) for c in cs for (i, j), e in np.ndenumerate(c.rel_err)]
        errs = np.array([f[0] for f in flat])
        e, c, i, j = flat[int(np.argmax(np.abs(errs)))]
        out[name] = TableSummary(name, len(cs), errs.size, float(np.median(np.abs(errs))), e, c.arc,
                                 float(c.index_1_s[i]) if c.index_1_s.size else float("nan"),
                                 float(c.index_2_f[j]) if c.index_2_f.size else float("nan"),
                                 float(c.ours_s[i, j]), float(c.kit_s[i, j]))
    return out


def bulk(values: np.ndarray, k: float = TUKEY_K) -> tuple[float, float]:
    """(lo, hi): the range of the values inside Tukey's fences."""
    v = np.asarray(values, dtype=float)
    q1, q3 = np.percentile(v, [25, 75])
    inside = v[(v >= q1 - k * (q3 - q1)) & (v <= q3 + k * (q3 - q1))]
    return float(inside.min()), float(inside.max())


# ---------------------------------------------------------------- one (view, cell)

@dataclass
class Item:
    """One (library label, cell): our Liberty's cell against its kit cell, or none."""

    label: str               # 'netlist 1.80 V'
    lib: Path
    cell: str
    kit_lib: Path | None
    kit_cell: str | None     # None: no kit counterpart
    result: CellCompare | None
    summary: dict

    @property
    def view(self) -> str:
        return self.label.split()[0] if self.label.split() else ""


def _corner(lib: Path) -> str:
    """'tt 25 C 1.80 V' from our Liberty: its operating condition's process corner, nom_temperature, nom_voltage."""
    hdr = read_header(lib)
    m = re.search(r'default_operating_conditions\s*:\s*"?([A-Za-z0-9]+)_', Path(lib).read_text())
    if not m:
        raise ValueError(f"{lib}: no default_operating_conditions naming the process corner")
    return f"{m.group(1)} {float(hdr.attrs['nom_temperature']):g} C {float(hdr.attrs['nom_voltage']):.2f} V"


def _comment(lib: Path) -> str:
    m = re.search(r'^\s*comment\s*:\s*"([^"]*)"', Path(lib).read_text(), re.M)
    return m.group(1) if m else ""


def kit_item(label: str, lib: Path, cell: str, kit_lib: Path | None, kit_cell: str | None) -> Item:
    """Compare one cell of our Liberty with its kit cell (kit_cell None or '': no kit counterpart)."""
    if not kit_cell:
        if cell not in cell_names(lib):
            raise KeyError(f"{lib}: no cell {cell}")
        return Item(label, Path(lib), cell, None, None, None, {})
    res = compare_cell(lib, cell, kit_lib, kit_cell)
    return Item(label, Path(lib), cell, Path(kit_lib), kit_cell, res, summarise(res.compares))


# ---------------------------------------------------------------- the text report

TXT_COLUMNS = ("label", "cell", "kit_cell", "table", "arcs", "points", "median_abs_rel_err_pct",
               "worst_rel_err_pct", "worst_arc", "worst_slew_ps", "worst_load_ff", "worst_ours_ps",
               "worst_kit_ps", "note")


def _txt_row(it: Item, s: TableSummary) -> str:
    return "\t".join([it.label, it.cell, it.kit_cell, s.table, str(s.arcs), str(s.points),
                      f"{100 * s.median_abs_rel_err:.2f}", f"{100 * s.worst_rel_err:+.2f}", s.worst_arc,
                      f"{s.worst_slew_s / PS:.6g}", f"{s.worst_load_f / FF:.6g}", f"{s.worst_ours_s / PS:+.3f}",
                      f"{s.worst_kit_s / PS:+.3f}", ""])


def _txt_line(label: str, cell: str, kit_cell: str | None, note: str) -> str:
    """A line with no figures: not compared, no kit counterpart, no layout."""
    return "\t".join([label, cell, kit_cell or "-", "-", "0", "0"] + ["-"] * 7 + [note])


def _no_layout(entry) -> tuple[str, str]:
    """no_layout entry: a cell name, or (cell name, reason)."""
    if isinstance(entry, str):
        return entry, ""
    cell, reason = entry
    return str(cell), str(reason)


def kit_compare_text(built: list[Item], no_layout=(), bounds: dict | None = None) -> str:
    bounds = gates()["kit_median"] if bounds is None else bounds
    lines = ["# our tables vs the kit's: relative error (ours - kit) / kit at each point of the kit's own index",
             "# (our points between the kit's are not read); median: of |rel err| over the table's points of",
             "# every compared arc; worst: the point of largest |rel err|, signed, with its arc, input slew,",
             "# output load, and ours and the kit's value there. A split arc ('A->X positive_unate') is the kit's",
             "# group of that timing_sense against the worst of our `when` groups of that sense.",
             "# gate (tolerances.toml [gates.kit_median]): median |rel err| <= "
             + ", ".join(f"{100 * b:g} % {v}" for v, b in bounds.items())]
    seen = {}
    for it in built:
        if it.label not in seen:
            seen[it.label] = it
            kit = f"; kit: {Path(it.kit_lib).name}" if it.kit_lib else ""
            lines.append(f"# {it.label}: {Path(it.lib).name} ({_comment(it.lib)}), {_corner(it.lib)}{kit}")
    lines.append("\t".join(TXT_COLUMNS))
    nl = [_no_layout(e) for e in no_layout]
    cells = list(dict.fromkeys([it.cell for it in built] + [c for c, _ in nl]))
    for cell in cells:
        for it in (x for x in built if x.cell == cell):
            if it.result is None:
                lines.append(_txt_line(it.label, cell, None, "no kit counterpart"))
                continue
            lines += [_txt_row(it, s) for s in it.summary.values()]
            lines += [_txt_line(it.label, cell, it.kit_cell, f"not compared: {r}") for r in it.result.not_compared]
            lines += [_txt_line(it.label, cell, it.kit_cell, f"note: {r}") for r in it.result.notes]
        for c, reason in nl:
            if c == cell:
                lines.append(_txt_line("extracted", cell, None, "no layout" + (f": {reason}" if reason else "")))
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the figure

COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown")


def _short(kit_cell: str) -> str:
    return kit_cell.replace("sky130_fd_sc_hd__", "")


def kit_comparison_figure(built: list[Item], no_layout=(), bounds: dict | None = None):
    """Histograms of the signed relative error, one panel per (cell, table): rows = cells, columns =
    tables, the labels (views) overlaid in one panel, each with dashed lines at +-its view's gate
    bound. The x axis spans the bulk of the panel's errors (Tukey's fences) and the bounds; points
    beyond fall in the edge bins and are written out in the panel.

    Axes carry labels for tests: 'hist <cell> <table>'; each histogram's bars the gid
    'hist <label>' (their heights sum to the label's points, the edge bins holding those beyond the
    axis), each bound line 'bound <label>'.
    """
    bounds = gates()["kit_median"] if bounds is None else bounds
    labels = list(dict.fromkeys(it.label for it in built))
    colour = {lb: COLOURS[i % len(COLOURS)] for i, lb in enumerate(labels)}
    cells = list(dict.fromkeys(it.cell for it in built if it.result is not None and it.result.compares))
    rows = max(len(cells), 1)
    fig, axes = plt.subplots(rows, len(TABLE_NAMES), figsize=(4.3 * len(TABLE_NAMES), 0.9 + 2.9 * rows),
                             layout="constrained", squeeze=False)
    corners = sorted({_corner(it.lib) for it in built})
    nokit = list(dict.fromkeys(it.cell for it in built if it.result is None))
    nl = [f"{c}" + (f" ({r})" if r else "") for c, r in map(_no_layout, no_layout)]
    gate = ", ".join(f"{100 * b:g} % {v}" for v, b in bounds.items())
    title = [f"Our tables vs the kit's at the kit's own index points, {', '.join(corners)}: histogram of "
             "(ours - kit) / kit per cell (row) and table (column), views overlaid",
             f"dashed: the view's gate on median |err| (±{gate}): the gate passes when half the points lie "
             "between its lines"]
    if nokit:
        title.append("no kit counterpart: " + ", ".join(nokit))
    if nl:
        title.append("no layout (extracted view): " + ", ".join(nl))
    fig.suptitle("\n".join(title), fontsize=11)
    if not cells:
        for ax in axes[0]:
            ax.axis("off")
        axes[0][0].text(0, 0.5, "no cell compared", fontsize=12)
    for r, cell in enumerate(cells):
        items = [it for it in built if it.cell == cell and it.result is not None and it.result.compares]
        for k, name in enumerate(TABLE_NAMES):
            ax = axes[r][k]
            ax.set_label(f"hist {cell} {name}")
            errs = {it.label: 100 * np.concatenate([c.rel_err.ravel() for c in it.result.compares
                                                    if c.table == name] or [np.array([])]) for it in items}
            allv = np.concatenate(list(errs.values()))
            blines = [100 * bounds[it.view] for it in items if it.view in bounds]
            b = max(blines, default=0.0)
            lo, hi = bulk(allv) if allv.size else (0.0, 0.0)
            lo, hi = min(lo, -b, 0.0), max(hi, b, 0.0)
            pad = 0.06 * max(hi - lo, 1.0)
            lo, hi = lo - pad, hi + pad
            bins = np.linspace(lo, hi, HIST_BINS + 1)
            handles = []
            for it in items:
                e = errs[it.label]
                if not e.size:
                    continue
                s = it.summary[name]
                _, _, patches = ax.hist(np.clip(e, lo, hi), bins=bins, histtype="bar", rwidth=1.0, alpha=0.3,
                                        color=colour[it.label], lw=0)
                for p in patches:
                    p.set_gid(f"hist {it.label}")
                ax.hist(np.clip(e, lo, hi), bins=bins, histtype="step", color=colour[it.label], lw=1.4)
                handles.append(Line2D([], [], color=colour[it.label], lw=1.4,
                                      label=f"{it.label}: median |err| {100 * s.median_abs_rel_err:.1f} %"))
                if it.view in bounds:
                    for x in (-100 * bounds[it.view], 100 * bounds[it.view]):
                        ax.axvline(x, color=colour[it.label], ls="--", lw=1.1).set_gid(f"bound {it.label}")
                for side, m in (("below", e < lo), ("above", e > hi)):
                    if m.any():
                        w = e[m][np.argmax(np.abs(e[m]))]
                        handles.append(Line2D([], [], ls="none", label=f"  {m.sum()} {side} the axis, in the "
                                              f"edge bin: worst {w:+.0f} %", color=colour[it.label]))
                if it.result.not_compared:
                    handles.append(Line2D([], [], ls="none", label=f"  {len(it.result.not_compared)} not compared "
                                          "(kit_compare.txt)", color="tab:red"))
            ax.axvline(0, color="k", lw=0.6)
            ax.set_xlim(lo, hi)
            kit = ", ".join(dict.fromkeys(_short(it.kit_cell) for it in items))
            pts = "/".join(dict.fromkeys(str(it.summary[name].points) for it in items if name in it.summary))
            arcs = "/".join(dict.fromkeys(str(it.summary[name].arcs) for it in items if name in it.summary))
            ax.set_title(f"{_short(cell)} vs {kit}: {name} ({arcs} arc{'s' if arcs != '1' else ''}, {pts} points)",
                         fontsize=9)
            ax.set_xlabel("(ours - kit) / kit, %", fontsize=8)
            if k == 0:
                ax.set_ylabel("points (kit's index)", fontsize=8)
            ax.tick_params(labelsize=7)
            ax.yaxis.set_major_locator(MaxNLocator(integer=True))
            ax.set_ylim(0, ax.get_ylim()[1] * (1.15 + 0.13 * len(handles)))
            leg = ax.legend(handles=handles, fontsize=6.5, loc="upper left", frameon=True, framealpha=0.85,
                            handlelength=1.5, borderaxespad=0.3)
            for text, h in zip(leg.get_texts(), handles):
                text.set_color(h.get_color())
    return fig


def write_kit_comparison(items: list[tuple], out_dir: Path, no_layout=()) -> dict:
    """items: (label, our Liberty, cell, kit Liberty, kit cell), label '<view> <vdd> V' (view first:
    it selects the gate bound drawn); kit cell None (or '') for a cell without a kit counterpart.
    no_layout: cells without a layout, so not in the extracted view: a name or (name, reason) each.
    Writes kit_compare.txt and kit_compare.png.

    Returns {'<label> <cell>': {table: median |rel err|}} for every item with a kit counterpart.
    """
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    built = [kit_item(*it) for it in items]
    bounds = gates()["kit_median"]
    (out_dir / "kit_compare.txt").write_text(kit_compare_text(built, no_layout, bounds))
    fig = kit_comparison_figure(built, no_layout, bounds)
    fig.savefig(out_dir / "kit_compare.png", dpi=90, metadata={"Software": None})
    plt.close(fig)
    return {f"{it.label} {it.cell}": {name: s.median_abs_rel_err for name, s in it.summary.items()}
            for it in built if it.result is not None}
