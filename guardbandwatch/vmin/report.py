"""Outputs of the Vmin stage: report/vmin.tsv (a row per cell, corner and temperature, with the
stage's provenance), report/vmin_pins.tsv (a row per input pin), PNGs (SNM against supply, the
butterflies of a cell, FO4 delay against supply), summary lines, and Vmin and the SNM at 1.80 V
and 0.40 V as baseline rows (tolerance class snm)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from ..devices import report as device_report
from ..devices.stage import MODEL_TEMP_RANGE_C, extrapolated
from ..provenance import record
from . import stage
from .stage import CellSNM, PinSNM

VMIN_TSV = "vmin.tsv"
PINS_TSV = "vmin_pins.tsv"
COLUMNS = ("cell", "corner", "temp_c", "gmin", "vmin_v", "worst_pin", "snm_1v80_mv", "snm_0v40_mv",
           "gmin_delta_mv", "ab_worst_mv", "extrapolated")
PIN_COLUMNS = ("cell", "corner", "temp_c", "pin", "vmin_v", "bracket_lo_v", "gmin_delta_mv")
SNM_SUPPLIES_V = {"snm_1v80_mv": 1.80, "snm_0v40_mv": 0.40}   # column -> supply of the reported SNM
EXTRAPOLATED = "extrapolated"
# baseline rows: (column, table name, factor to SI volts); all class KLASS, unit V
BASELINE = (("vmin_v", "vmin", 1.0), ("snm_1v80_mv", "snm_1v80", 1e-3), ("snm_0v40_mv", "snm_0v40", 1e-3))
KLASS = "snm"
# The baseline row's arc: a baseline row needs one (read_baseline refuses an empty field); the
# numbers are the cell's gate pair's, its worst pin's for Vmin, the smallest over pins for the SNM.
ARC = "gate pair"
BENCH_KINDS = ("scan", "bisection")     # the rows at the stage's gmin that the curves and snm_at use
FIG_DPI = 90
LINE_STYLES = ("-", "--", ":", "-.")        # SNM plot: the corner or temperature of a curve
MARKERS = ("", "s", "^", "v")               # ... past four of them


def library(corner: str, temp_c: float) -> str:
    """The stage's name as a library of the baseline, the kit's temperature convention
    (kit.corner_name, stage.condition_name): vmin__tt_027C, vmin__tt_n55C."""
    return "vmin__" + stage.condition_name(corner, float(temp_c))


def _num(x, fmt: str = ".10g") -> str:
    return "-" if x is None or (isinstance(x, float) and not math.isfinite(x)) else format(x, fmt)


def _snm_mv(r: CellSNM, vdd_v: float) -> float:
    """The cell's bench SNM (b) at a supply in mV; NaN outside the supplies every pin simulated
    (snm_at would hold the end value)."""
    for p in r.pins.values():
        v = p.rows.loc[p.rows["kind"].isin(BENCH_KINDS), "vdd_v"]
        if not len(v) or not v.min() - 1e-9 <= vdd_v <= v.max() + 1e-9:
            return float("nan")
    return 1e3 * r.snm_at(vdd_v)


def ab_worst_v(p: PinSNM) -> float:
    """The largest |(a) - (b)| of a lobe's square (checks.square_v: a lobe that does not exist has
    none) over every supply the pin simulated (scan, bisection and the gmin check)."""
    from .checks import square_v
    a, b = square_v(p.rows[["low_a_v", "high_a_v"]].to_numpy()), square_v(p.rows[["low_b_v", "high_b_v"]].to_numpy())
    return float(np.max(np.abs(a - b)))


def cell_row(r: CellSNM) -> dict:
    """One vmin.tsv row. gmin_delta_mv: the largest |gmin_delta_v| over the pins (the worst pin's
    for a one-input cell; each pin's in vmin_pins.tsv)."""
    return dict(cell=r.cell, corner=r.corner, temp_c=r.temp_c, gmin=r.gmin, vmin_v=r.vmin_v, worst_pin=r.worst_pin,
                **{c: _snm_mv(r, v) for c, v in SNM_SUPPLIES_V.items()},
                gmin_delta_mv=1e3 * max(abs(p.gmin_delta_v()) for p in r.pins.values()),
                ab_worst_mv=1e3 * max(ab_worst_v(p) for p in r.pins.values()),
                extrapolated=EXTRAPOLATED if extrapolated(r.temp_c) else "")


def pin_rows(r: CellSNM) -> list[dict]:
    return [dict(cell=r.cell, corner=r.corner, temp_c=r.temp_c, pin=name, vmin_v=p.vmin_v,
                 bracket_lo_v=p.bracket_lo_v, gmin_delta_mv=1e3 * p.gmin_delta_v()) for name, p in r.pins.items()]


def _ordered(results: list[CellSNM]) -> list[CellSNM]:
    """By corner, temperature, cell; a (cell, corner, temperature) given twice is a ValueError."""
    seen = set()
    for r in results:
        key = (r.cell, r.corner, float(r.temp_c))
        if key in seen:
            raise ValueError(f"Vmin results: cell {r.cell} at corner {r.corner}, {r.temp_c:g} C given twice")
        seen.add(key)
    return sorted(results, key=lambda r: (r.corner, r.temp_c, r.cell))


def _lines(rows: list[dict], columns: tuple) -> list[str]:
    return ["\t".join(v if isinstance(v, str) else _num(v) for v in (r[c] for c in columns)) for r in rows]


def _method_lines() -> list[str]:
    """The comment lines after each table's title: the method, the resolution, the columns."""
    lo, hi = MODEL_TEMP_RANGE_C
    return ["# method: per input pin, two copies of the cell, each driving the other (side inputs at their "
            "sensitising values), butterfly SNM (\"Ultra-low Voltage Digital Circuits and Extreme Temperature "
            "Electronics Design\", sections 2.1.2 and 2.3); (b) the ngspice gate-pair bench, u swept -vdd..+vdd, "
            "(a) the largest square per lobe from the VTC in numpy; Vmin from (b): a descending supply scan, then "
            f"bisection to {stage.VMIN_TOL_V * 1e3:g} mV; the cell's Vmin is its worst pin's, its SNM the smallest "
            "over pins, linear between the supplies simulated",
            f"# SNM resolution: a lobe counts as open above {stage.SNM_RES_V * 1e3:g} mV (stage.SNM_RES_V)",
            f"# gmin_delta_mv: SNM (b) at Vmin + {stage.GMIN_CHECK_DV_V * 1e3:g} mV with gmin one decade lower minus "
            f"at the stage's gmin; extrapolated: temperature outside the kit models' {lo:g}..{hi:g} C"]


def write_tsv(results: list[CellSNM], out_dir: Path, provenance: dict[str, dict] | None = None) -> Path:
    """out_dir (the run's report folder)/vmin.tsv, one row per (cell, corner, temperature), with a
    #provenance block per library record given (keyed by library(corner, temp_c)); and
    vmin_pins.tsv beside it, one row per input pin. Returns the vmin.tsv path."""
    results = _ordered(results)
    out_dir = Path(out_dir)
    comments = _method_lines() + [ln for lib, rec in sorted((provenance or {}).items()) if rec
                                  for ln in record.tsv_lines(lib, rec)]
    path = out_dir / VMIN_TSV
    _write(path, "Vmin and butterfly SNM per cell, corner and temperature (guardbandwatch.vmin); SNM in mV from "
           "the bench (b) at 1.80 V and 0.40 V; gmin_delta_mv: the largest |.| over pins; ab_worst_mv: the largest "
           "|(a) - (b)| over every supply of every pin simulated",
           comments, COLUMNS, [cell_row(r) for r in results])
    _write(out_dir / PINS_TSV, f"Vmin per input pin (guardbandwatch.vmin, with {VMIN_TSV}); bracket_lo_v: the "
           "highest supply simulated whose SNM is not open; gmin_delta_mv signed", _method_lines(), PIN_COLUMNS,
           [row for r in results for row in pin_rows(r)])
    return path


def _write(path: Path, header: str, comments: list[str], columns: tuple, rows: list[dict]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"# {header}", *comments, "\t".join(columns), *_lines(rows, columns)]) + "\n")


def read_tsv(path: Path) -> list[dict]:
    """The rows of a vmin.tsv as text by column; a ValueError naming the file and line for a header
    that is not COLUMNS or a row with the wrong field count."""
    return device_report.read_tsv(Path(path), COLUMNS)


def is_vmin_tsv(path: Path) -> bool:
    """Its first line that is not a comment starts with vmin.tsv's first columns (any version:
    read_tsv says which is wrong)."""
    try:
        with open(path) as fh:
            for ln in fh:
                if not ln.startswith("#"):
                    return ln.startswith("\t".join(COLUMNS[:5]) + "\t")
    except (OSError, UnicodeDecodeError):
        return False
    return False


def baseline_rows(path: Path) -> list:
    """baseline.vmin_rows: Vmin and the SNM at 1.80 V and 0.40 V of each row, class snm, in V."""
    from .. import baseline             # baseline reads this module's tables
    return baseline.vmin_rows(path)


# ---------------------------------------------------------------- plots

def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _temp_label(temp_c: float) -> str:
    return f"{temp_c:g} C" + (f" ({EXTRAPOLATED})" if extrapolated(temp_c) else "")


def snm_curve(r: CellSNM) -> tuple[np.ndarray, np.ndarray]:
    """(supplies, SNM in V): the bench's SNM (b), the smallest over pins, at every supply of the
    scan and bisection of any pin (each pin linear between its own supplies)."""
    v = np.unique(np.concatenate([p.rows.loc[p.rows["kind"].isin(BENCH_KINDS), "vdd_v"].to_numpy()
                                  for p in r.pins.values()]))
    return v, np.array([r.snm_at(x) for x in v])


def plot_groups(results: list[CellSNM]) -> dict[str, tuple[str, list[CellSNM]]]:
    """PNG name -> (title, results): snm_vs_vdd.png the corners at the corners' temperature (the
    one most corners share; ties to the lowest), snm_vs_vdd_temps.png the tt corner (else the corner
    with the most temperatures) over its temperatures, when it has more than one."""
    results = _ordered(results)
    if not results:
        return {}
    corners_at: dict[float, set] = {}
    temps_of: dict[str, set] = {}
    for r in results:
        corners_at.setdefault(r.temp_c, set()).add(r.corner)
        temps_of.setdefault(r.corner, set()).add(r.temp_c)
    t0 = min(corners_at, key=lambda t: (-len(corners_at[t]), t))
    out = {"snm_vs_vdd.png": (f"corners at {_temp_label(t0)}", [r for r in results if r.temp_c == t0])}
    c0 = "tt" if "tt" in temps_of else max(sorted(temps_of), key=lambda c: len(temps_of[c]))
    if len(temps_of[c0]) > 1:
        out["snm_vs_vdd_temps.png"] = (f"corner {c0} over temperature", [r for r in results if r.corner == c0])
    return out


def plot_snm_vs_vdd(results: list[CellSNM], out_dir: Path) -> list[Path]:
    """The bench's SNM (mV) against supply per cell, Vmin marked, 0..1.8 V: snm_vs_vdd.png (the
    corners at one temperature) and snm_vs_vdd_temps.png (tt over temperature; plot_groups)."""
    plt = _plt()
    paths = []
    for name, (title, group) in plot_groups(results).items():
        by_temp = name == "snm_vs_vdd_temps.png"
        series = sorted({r.temp_c for r in group}) if by_temp else sorted({r.corner for r in group})
        cells = sorted({r.cell for r in group})
        colours = plt.get_cmap("tab10" if len(cells) <= 10 else "tab20")
        fig, ax = plt.subplots(figsize=(7.5, 4.8))
        for r in group:
            k = series.index(r.temp_c if by_temp else r.corner)
            v, s = snm_curve(r)
            style = dict(color=colours(cells.index(r.cell) % colours.N), ls=LINE_STYLES[k % len(LINE_STYLES)],
                         marker=MARKERS[k // len(LINE_STYLES) % len(MARKERS)], markevery=4, ms=3)
            ax.plot(v, 1e3 * s, lw=1.0, label=f"{r.cell}, {_temp_label(r.temp_c) if by_temp else r.corner}: "
                    f"Vmin {1e3 * r.vmin_v:.1f} mV", **style)
            ax.plot([r.vmin_v], [1e3 * r.snm_at(r.vmin_v)], "o", ms=6, mfc="none", color=style["color"])
        ax.set_xlim(0.0, 1.8)
        ax.set_ylim(bottom=min(0.0, ax.get_ylim()[0]))
        ax.axhline(0.0, color="k", lw=0.5)
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel("SNM, bench (b), smallest over pins (mV)")
        ax.set_title(f"Butterfly SNM against supply, {title}\n(circles: Vmin, SNM open above "
                     f"{stage.SNM_RES_V * 1e3:g} mV)", fontsize=9)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, loc="upper left", ncol=1 + len(group) // 12)
        fig.tight_layout()
        paths.append(_save(fig, Path(out_dir) / name))
    return paths


def _row_near(p: PinSNM, supply) -> int:
    """The index of the pin's scan or bisection row nearest a supply ('vmin': at its Vmin)."""
    rows = p.rows[p.rows["kind"].isin(BENCH_KINDS)]
    target = p.vmin_v if supply == "vmin" else float(supply)
    return int((rows["vdd_v"] - target).abs().idxmin())


def plot_butterflies(cell_snm: CellSNM, out_dir: Path, supplies=(1.80, 0.30, "vmin")) -> Path:
    """out_dir/butterfly_<cell>.png: per supply a panel with the worst pin's butterfly (curves A
    and B of both lobes, method (a), from the row nearest that supply; 'vmin': the row at the
    pin's Vmin) and each open lobe's largest square; SNM (a) and (b) in the title."""
    plt = _plt()
    from matplotlib.patches import Rectangle
    pin = cell_snm.worst_pin
    p = cell_snm.pins[pin]
    fig, axes = plt.subplots(1, len(supplies), figsize=(4.0 * len(supplies), 4.3), squeeze=False)
    for ax, supply in zip(axes[0], supplies):
        k = _row_near(p, supply)
        bf, row = p.butterflies[k], p.rows.loc[k]
        for lobe, colour in (("low_u", "tab:blue"), ("high_u", "tab:red")):
            for which, ls in (("A", "-"), ("B", "--")):
                x, y = bf.curves[f"{which}_{lobe}"]
                ax.plot(x, y, ls, lw=0.9, color=colour, label=f"{which}, lobe {lobe}")
            lo = getattr(bf, lobe)
            if lo.snm_v > 0:
                (x0, y0), (x1, y1) = lo.corner_lo, lo.corner_hi
                ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, color=colour, lw=1.2))
        ax.set_xlim(0, bf.vdd_v)
        ax.set_ylim(0, bf.vdd_v)
        ax.set_aspect("equal")
        ax.set_xlabel("x (V)" + (", flipped: vdd - x" if bf.positive_unate else ""))
        ax.set_ylabel("y (V)")
        what = "Vmin " if supply == "vmin" else ""
        ax.set_title(f"{what}{bf.vdd_v:.4g} V: SNM (a) {1e3 * bf.snm_v:.3g} mV, (b) {1e3 * row['snm_b_v']:.3g} mV",
                     fontsize=8)
        ax.grid(True, alpha=0.3)
    axes[0, 0].legend(fontsize=6, loc="upper right")
    fig.suptitle(f"{cell_snm.cell} pin {pin} -> {p.out} ({p.sense}) gate pair, corner {cell_snm.corner}, "
                 f"{_temp_label(cell_snm.temp_c)}, gmin {cell_snm.gmin:g}: butterfly (A: gate 1, B: gate 2 "
                 "mirrored) and the largest squares", fontsize=8)
    fig.tight_layout()
    return _save(fig, Path(out_dir) / f"butterfly_{cell_snm.cell}.png")


def plot_fo4(fo4: dict[float, float], out_dir: Path) -> Path:
    """out_dir/fo4_vs_vdd.png: FO4 delay (s) against supply {vdd_v: delay_s}, log y axis."""
    if not fo4:
        raise ValueError("FO4 plot: no (supply, delay) given")
    plt = _plt()
    v = sorted(fo4)
    d = [fo4[x] for x in v]
    if not all(math.isfinite(x) and x > 0 for x in d):
        raise ValueError(f"FO4 plot: delays must be finite and positive, got {dict(zip(v, d))}")
    fig, ax = plt.subplots(figsize=(6.0, 4.2))
    ax.semilogy(v, d, "o-", ms=3, lw=1.0)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("FO4 delay (s)")
    ax.set_title("FO4 inverter delay against supply", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    return _save(fig, Path(out_dir) / "fo4_vs_vdd.png")


def _save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=FIG_DPI)
    import matplotlib.pyplot as plt
    plt.close(fig)
    return path


# ---------------------------------------------------------------- summary

def summary_lines(results: list[CellSNM]) -> list[str]:
    """report/summary.txt lines: per (corner, temperature) each cell's Vmin and the worst cell; the
    worst overall."""
    results = _ordered(results)
    if not results:
        return ["  vmin: no results"]
    sets = sorted({(r.corner, r.temp_c) for r in results})
    lines = [f"  vmin: {len({r.cell for r in results})} cells at {len(sets)} corner/temperature sets, "
             f"butterfly SNM (bench), Vmin bisected to {stage.VMIN_TOL_V * 1e3:g} mV, SNM open above "
             f"{stage.SNM_RES_V * 1e3:g} mV"]
    for corner, t in sets:
        group = [r for r in results if (r.corner, r.temp_c) == (corner, t)]
        worst = max(group, key=lambda r: r.vmin_v)
        lines.append(f"    {corner} {_temp_label(t)}: Vmin " + ", ".join(f"{r.cell} {1e3 * r.vmin_v:.1f} mV"
                                                                  for r in group)
                     + f"; worst {worst.cell} (pin {worst.worst_pin})")
    worst = max(results, key=lambda r: r.vmin_v)
    lines.append(f"    worst overall: {worst.cell} {1e3 * worst.vmin_v:.1f} mV (pin {worst.worst_pin}) at corner "
                 f"{worst.corner}, {_temp_label(worst.temp_c)}")
    return lines
