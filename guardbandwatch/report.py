"""Reports: our tables against the kit's sky130_fd_sc_hd tables, point by point.

Relative error = (ours - kit) / kit at each grid point of the kit's own index.
Writes a short text report and a PNG of the error histograms.
"""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .kit import TABLE_NAMES, read_cell  # noqa: E402


def relative_errors(ours_lib: Path, cell: str, kit_lib: Path, kit_cell: str) -> dict:
    """{(related_pin, pin, table): relative error array} where both grids are the same."""
    ours, ref = read_cell(ours_lib, cell), read_cell(kit_lib, kit_cell)
    out = {}
    for key, t in ours.tables.items():
        r = ref.tables[key]
        if not (np.allclose(t.index_1, r.index_1, rtol=1e-5) and np.allclose(t.index_2, r.index_2, rtol=1e-5)):
            raise ValueError(f"{ours_lib} {cell} {key}: index differs from the kit's {kit_cell}")
        out[key] = (t.values - r.values) / r.values
    return out


def median_abs(errors: dict) -> dict:
    """{table name: median |relative error|} over all arcs."""
    return {name: float(np.median(np.abs(np.concatenate(
        [e.ravel() for k, e in errors.items() if k[2] == name])))) for name in TABLE_NAMES}


def write_kit_comparison(items: list[tuple[str, Path, str, Path, str]], out_dir: Path) -> dict:
    """items: (label, our Liberty, cell, kit Liberty, kit cell). Writes kit_compare.txt and .png."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    medians, lines = {}, ["# our tables vs the kit's, relative error (ours - kit) / kit at the kit's grid points",
                          "label\tcell\ttable\tmedian_abs_rel_err\tworst_abs_rel_err\tpoints"]
    fig, axes = plt.subplots(len(items), len(TABLE_NAMES), figsize=(4 * len(TABLE_NAMES), 3 * len(items)),
                             squeeze=False)
    for row, (label, lib, cell, kit_lib, kit_cell) in enumerate(items):
        errs = relative_errors(lib, cell, kit_lib, kit_cell)
        medians[label] = median_abs(errs)
        for col, name in enumerate(TABLE_NAMES):
            e = np.concatenate([v.ravel() for k, v in errs.items() if k[2] == name])
            lines.append(f"{label}\t{cell}\t{name}\t{np.median(np.abs(e)):.4f}\t{np.max(np.abs(e)):.4f}\t{e.size}")
            ax = axes[row][col]
            ax.hist(100 * e, bins=20, color="tab:blue" if row == 0 else "tab:orange")
            ax.axvline(0, color="k", lw=0.5)
            ax.set_title(f"{label}: {name}\nmedian |err| {100 * np.median(np.abs(e)):.1f} %", fontsize=9)
            ax.set_xlabel("(ours - kit) / kit, %", fontsize=8)
    fig.tight_layout()
    fig.savefig(out_dir / "kit_compare.png", dpi=80)
    plt.close(fig)
    (out_dir / "kit_compare.txt").write_text("\n".join(lines) + "\n")
    return medians
