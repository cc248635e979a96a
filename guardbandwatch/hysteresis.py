"""Switching thresholds and hysteresis of a cell's voltage transfer characteristic (VTC).

The input of one arc is swept up (0 -> vdd) and down (vdd -> 0) in one ngspice session
(decks/vtc_dc.sp.j2); per direction the switching threshold is the input voltage where the
output crosses vdd/2, and hysteresis_v = up_v - down_v. A Schmitt-trigger gate ("Ultra-low Voltage
Digital Circuits and Extreme Temperature Electronics Design", section 2.1.4, Figure 12) keeps its
state by positive output feedback, so its up threshold lies above its down threshold; a static
CMOS gate has one threshold (hysteresis ~0).

analysis="dc" (the figure): two DC sweeps; each point starts from the previous solution, so
the bistable cell follows its branch (measured: gbw_stbuf_1 keeps its state this way, no .ic or
.nodeset needed). analysis="tran" (a cross-check by a separate run): a slow triangular input
ramp from the DC state at 0 V. It is quasi-static only if the ramp is far slower than the cell
near its thresholds: gbw_stbuf_1 at 0.40 V (tt, 25 C) gives up/down 308.6/39.8 mV with a 1 ms
ramp, 231.6/113.8 (10 ms), 192.8/146.4 (0.1 s), 181.7/155.6 (1 s), 178.9/157.9 (10 s),
178.25/158.49 (100 s) against the DC sweep's 178.10/158.70; at 1.80 V a 1 ms ramp is within
0.45 mV of the DC sweep. So the ramp is the caller's to choose.
"""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .cells import Cell
from .kit import Kit
from .measure import Arc, arcs_of, port_nets
from .runs import UNMEASURED, is_unmeasured, run_ngspice

DC_STEPS = 2000        # DC sweep step vdd/2000: 0.9 mV at 1.80 V, 0.2 mV at 0.40 V. The output
                       # jumps between two points at a Schmitt threshold, so a threshold is good to
                       # a step: vdd/20000 moves gbw_stbuf_1's by 0.14 / 0.41 mV (1.80 V up / down),
                       # 0.03 / 0.05 mV (0.40 V)
TRAN_STEPS = 20000     # transient cross-check: maximum time step = ramp / this

_NAMES = ("up_v", "up_v2", "out_up_start", "out_up_end",
          "down_v", "down_v2", "out_down_start", "out_down_end")


class HysteresisError(RuntimeError):
    """A VTC run did not give one threshold per direction; names the cell, arc and point."""


def sweep_arc(cell: Cell, related_pin: str | None = None, pin: str | None = None) -> tuple:
    """(related_pin, pin, side inputs {pin: 0|1}): the swept input (default the first), the
    output (default the first that follows it) and the first arc state of measure.arcs_of (the
    bench's own, from the switch-level truth table) on that pin pair."""
    related_pin = related_pin or cell.inputs[0]
    if related_pin not in cell.inputs:
        raise HysteresisError(f"cell {cell.name}: {related_pin} is not an input {cell.inputs}")
    if pin is not None and pin not in cell.outputs:
        raise HysteresisError(f"cell {cell.name}: {pin} is not an output {cell.outputs}")
    for arc in arcs_of(cell):
        if arc.related_pin == related_pin and pin in (None, arc.pin):
            return related_pin, arc.pin, dict(arc.side_inputs)
    raise HysteresisError(f"cell {cell.name}: no output follows {related_pin}")


def switching_thresholds(cell: Cell, kit: Kit, corner: str, vdd_v: float, temp_c: float,
                         run_dir: Path, options: dict | None = None, related_pin: str | None = None,
                         pin: str | None = None, analysis: str = "dc",
                         ramp_s: float | None = None) -> dict:
    """Switching thresholds (V) of the arc related_pin -> pin, input swept up and down:
    dict(up_v, down_v, hysteresis_v = up_v - down_v, out_* = the output at each sweep's ends).
    The output must cross vdd/2 exactly once per direction; otherwise HysteresisError.
    analysis "tran" needs ramp_s, the 0 -> vdd (and vdd -> 0) ramp time (see the module notes)."""
    if analysis not in ("dc", "tran"):
        raise ValueError(f"cell {cell.name}: analysis {analysis!r}: 'dc' or 'tran'")
    if analysis == "tran" and not (ramp_s and ramp_s > 0):
        raise ValueError(f"cell {cell.name}: a tran VTC needs a ramp time ramp_s > 0, not {ramp_s!r}")
    related_pin, pin, side = sweep_arc(cell, related_pin, pin)
    what = (f"cell {cell.name} VTC {related_pin}->{pin} ({analysis}) at {vdd_v:g} V, "
            f"{temp_c:g} C, corner {corner}")
    params = dict(kit=kit, corner=corner, cell=cell, options=options or {}, vdd_v=float(vdd_v),
                  temp_c=float(temp_c), related_pin=related_pin, pin=pin, side=side,
                  nets=port_nets(cell, Arc(related_pin, pin, "", tuple(side.items())), "in", "out", "nc"),
                  analysis=analysis,
                  steps=DC_STEPS if analysis == "dc" else TRAN_STEPS,
                  ramp_s=float(ramp_s) if ramp_s else 0.0,
                  unmeasured=UNMEASURED)
    out = run_ngspice("vtc_dc.sp.j2", params, Path(run_dir), what=what, results="results.txt")
    df = pd.read_csv(out, sep=r"\s+")
    df = df.loc[:, ~df.columns.duplicated()]
    if len(df) != 2:
        raise HysteresisError(f"{what}: {out}: {len(df)} rows, expected 1 + 1 padding row")
    return thresholds_from({n: float(df[f"r_{n}"].iloc[0]) for n in _NAMES}, what, vdd_v, run_dir)


def thresholds_from(r: dict, what: str, vdd_v: float, run_dir) -> dict:
    """The deck's results (meas names -> value or the unmeasured marker) as thresholds; one
    crossing of vdd/2 per direction, else HysteresisError naming `what` (cell, arc, point)."""
    for d in ("up", "down"):
        if is_unmeasured(r[f"{d}_v"]):
            raise HysteresisError(f"{what}: the output never crosses vdd/2 = {vdd_v / 2:g} V on the "
                                  f"{d} sweep (output {r[f'out_{d}_start']:.4g} -> "
                                  f"{r[f'out_{d}_end']:.4g} V; run {run_dir})")
        if not is_unmeasured(r[f"{d}_v2"]):
            raise HysteresisError(f"{what}: the output crosses vdd/2 twice on the {d} sweep "
                                  f"(at {r[f'{d}_v']:.4g} and {r[f'{d}_v2']:.4g} V; run {run_dir})")
    return dict(up_v=r["up_v"], down_v=r["down_v"], hysteresis_v=r["up_v"] - r["down_v"],
                out_up_start_v=r["out_up_start"], out_up_end_v=r["out_up_end"],
                out_down_start_v=r["out_down_start"], out_down_end_v=r["out_down_end"])


def hysteresis_failures(th: dict, vdd_v: float, min_frac: float | None = None,
                        max_frac: float | None = None, what: str = "") -> list[str]:
    """The gate on a VTC: with min_frac (a Schmitt trigger), up_v must exceed down_v by more
    than min_frac x vdd (so a swapped order fails too); with max_frac (a static gate),
    |up_v - down_v| must stay below max_frac x vdd. One message per failure, naming `what`."""
    h = th["up_v"] - th["down_v"]
    fails = []
    if min_frac is not None and not h > min_frac * vdd_v:
        fails.append(f"{what}: hysteresis up_v - down_v = {th['up_v']:.4g} - {th['down_v']:.4g} = "
                     f"{h * 1e3:.2f} mV, not above {min_frac:.0%} of vdd {vdd_v:g} V "
                     f"({min_frac * vdd_v * 1e3:.1f} mV)")
    if max_frac is not None and not abs(h) < max_frac * vdd_v:
        fails.append(f"{what}: |up_v - down_v| = {abs(h) * 1e3:.2f} mV, not below {max_frac:.0%} "
                     f"of vdd {vdd_v:g} V ({max_frac * vdd_v * 1e3:.1f} mV)")
    return fails
