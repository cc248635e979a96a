"""The Vmin stage's gates (bounds: tolerances.toml [gates.snm]): each returns one message per
failure, naming cell, pin, corner, temperature and supply."""
from __future__ import annotations

import numpy as np
import pandas as pd

from .stage import CellSNM


def square_v(lobe_v):
    """A lobe's square side: a lobe that does not exist (the pair not bistable there) has none, 0.
    Below zero each method reads its own measure of how far the curves overlap (gbw_and4_1 at fs,
    0.35 V: (a) -337 mV, (b) -20 mV), not a square: no figure to compare."""
    return np.maximum(lobe_v, 0.0)


def ab_failures(rows: pd.DataFrame, tol_v: float, what: str) -> list[str]:
    """Method (a) against (b), each lobe's square (square_v), at every supply simulated:
    |a - b| must stay below tol_v."""
    fails = []
    for r in rows.itertuples():
        for lobe in ("low", "high"):
            a, b = square_v(getattr(r, f"{lobe}_a_v")), square_v(getattr(r, f"{lobe}_b_v"))
            if not abs(a - b) < tol_v:
                fails.append(f"{what} at {r.vdd_v:.6g} V ({r.kind}): lobe {lobe}_u (a) {a * 1e3:.4f} mV vs (b) "
                             f"{b * 1e3:.4f} mV, |a - b| = {abs(a - b) * 1e3:.4f} mV, not below {tol_v * 1e3:g} mV")
    return fails


def gmin_failures(r: CellSNM, tol_v: float) -> list[str]:
    """SNM at Vmin + 10 mV with gmin one decade lower: it must move by less than tol_v."""
    return [f"{r.cell} pin {pin} {r.corner} {r.temp_c:g} C: SNM at Vmin + 10 mV moves {p.gmin_delta_v() * 1e3:+.4f} mV "
            f"with gmin {r.gmin:g} -> {r.gmin / 10:g}, not below {tol_v * 1e3:g} mV: gmin is not converged"
            for pin, p in r.pins.items() if not abs(p.gmin_delta_v()) < tol_v]


def unseen_supplies(r: CellSNM, n: int, seed: int) -> list[float]:
    """n supplies between the cell's Vmin and the scan's top, fixed seed, each more than 1 mV from
    every supply the stage simulated (rounded to 0.1 mV)."""
    seen = np.concatenate([p.rows["vdd_v"].to_numpy() for p in r.pins.values()])
    top = float(max(p.rows["vdd_v"].max() for p in r.pins.values()))
    rng = np.random.default_rng(seed)
    out: list[float] = []
    for _ in range(100 * n):          # by count: draws, not time
        v = round(float(rng.uniform(r.vmin_v, top)), 4)
        if np.abs(seen - v).min() > 1e-3 and all(abs(v - u) > 1e-3 for u in out):
            out.append(v)
        if len(out) == n:
            return sorted(out)
    raise ValueError(f"{r.cell} {r.corner} {r.temp_c:g} C: no {n} unseen supplies in {r.vmin_v:g}..{top:g} V")


def unseen_failures(r: CellSNM, fresh: CellSNM, tol_v: float, what: str) -> list[str]:
    """Per pin, the stage's SNM interpolated at each supply of `fresh` (a direct run of the bench
    there) against fresh's own: |difference| must stay below tol_v."""
    fails = []
    for pin, p in r.pins.items():
        for row in fresh.pins[pin].rows.itertuples():
            got, want = p.snm_at(row.vdd_v), row.snm_b_v
            if not abs(got - want) < tol_v:
                fails.append(f"{what} pin {pin} at {row.vdd_v:.6g} V: interpolated SNM {got * 1e3:.3f} mV vs a "
                             f"direct run {want * 1e3:.3f} mV, off by {(got - want) * 1e3:+.3f} mV, not below "
                             f"{tol_v * 1e3:g} mV")
    return fails
