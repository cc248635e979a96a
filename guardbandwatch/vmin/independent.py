"""An independent check of the Vmin stage's SNM: the noise-source definition, by a deck of its own.

"Ultra-low Voltage Digital Circuits and Extreme Temperature Electronics Design", section 2.1.2,
Figure 2: two interlocked gates separated by DC noise sources of opposite polarity in series with
their inputs. The largest noise the pair takes before its state flips equals the side of the
largest square between its butterfly curves (Seevinck's definition), the stage's SNM. The stage
finds that square in a rotated frame (its bench, and numpy on its VTCs); here nothing of it is
used: decks/snm_flip.sp.j2 holds the pair in one state, raises the noise by DC sweep, and the
lobe's SNM is where the latch flips. Shared with the stage: the kit, the cell netlist and
runs.run_ngspice.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..cells import POWER, Cell
from ..kit import Kit
from ..runs import run_ngspice

TEMPLATE = "snm_flip.sp.j2"
FLIP_STEPS = 20000    # noise step vdd/20000 (15 uV at 0.30 V), swept from 0 to vdd/2, the SNM's ceiling
LOBES = ("x_low", "x_high")   # the state each lobe holds at n = 0: x (gate 2's output) low / high


class FlipError(RuntimeError):
    """No SNM from the noise sweep (a lobe never flips or flips at n = 0, a cell it cannot take):
    names the cell, supply, corner, temperature and lobe."""


def _pin_nets(cell: Cell, in_net: str, out_net: str) -> list[str]:
    """One gate's nets in port order: supplies on the rails, its input and output on the nets given."""
    nets = []
    for p in cell.ports:
        if p in POWER:
            nets.append("vpwr" if p in ("VPWR", "VPB") else "vgnd")
        else:
            nets.append(in_net if p in cell.inputs else out_net)
    return nets


def _check_cell(cell: Cell) -> None:
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise FlipError(f"cell {cell.name}: the noise-source SNM takes a gate with one input and one output "
                        f"(inverting), got inputs {cell.inputs}, outputs {cell.outputs}")
    sense = cell.timing_sense(cell.inputs[0], cell.outputs[0])
    if sense != "negative_unate":
        raise FlipError(f"cell {cell.name}: the noise-source SNM takes an inverting gate, "
                        f"{cell.inputs[0]} -> {cell.outputs[0]} is {sense}")


def flip_snm(cell: Cell, kit: Kit, corner: str, temp_c: float, vdd_v: list[float], run_dir: Path,
             options: dict) -> dict[float, tuple[float, float]]:
    """Per supply, the pair's two SNM lobes in V, (x_low, x_high): the largest DC noise n each
    state holds against, from one ngspice session (all supplies and both lobes looped in it).

    Lobe x_low: gate 1 drives y from x + n, gate 2 drives x from y - n, starting at n = 0 with x
    low and y high; lobe x_high: the signs and the starting state swapped. n is swept from 0 to
    vdd/2 in steps of vdd/FLIP_STEPS, each point continuing from the previous solution; the lobe
    is the last n at which x has not crossed vdd/2 (nor y). Resolution: one sweep step, vdd/20000 (15 uV
    at 0.30 V, 7.5 uV at 0.15 V); the value is a lower bound, the flip lies within one step above.

    Only a single-input inverting gate (gbw_inv_1); anything else is refused. options must give
    gmin and abstol (the default gmin of 1e-12 S carries more current than the devices in deep
    subthreshold). A lobe not held at n = 0, flipping within the first step, or never flipping up
    to vdd/2 raises FlipError.
    """
    _check_cell(cell)
    for k in ("gmin", "abstol"):
        if k not in options:
            raise FlipError(f"cell {cell.name}: the noise-source SNM deck needs an explicit {k} in its "
                            f"options, got {options}")
    vdd_v = [float(v) for v in vdd_v]
    if not vdd_v or any(v <= 0 for v in vdd_v):
        raise FlipError(f"cell {cell.name}: supplies must be positive, got {vdd_v}")
    pin, out = cell.inputs[0], cell.outputs[0]
    nets = {lobe: (_pin_nets(cell, f"in1_{lobe}", f"y_{lobe}"), _pin_nets(cell, f"in2_{lobe}", f"x_{lobe}"))
            for lobe in LOBES}
    what = f"cell {cell.name} noise-source SNM at corner {corner}, {temp_c:g} C"
    params = dict(kit=kit, corner=corner, cell=cell, temp_c=float(temp_c), options=dict(options),
                  vdd_v=vdd_v, steps=FLIP_STEPS, pin=pin, out=out, nets=nets)
    run_dir = Path(run_dir)
    res = run_ngspice(TEMPLATE, params, run_dir, what=what, results="supplies.txt", points=2 * len(vdd_v))
    done = pd.read_csv(res, sep=r"\s+")["r_vdd"].to_numpy()[:-1]      # less the padding row
    if len(done) != len(vdd_v) or not np.allclose(done, vdd_v, rtol=1e-8, atol=0):
        raise FlipError(f"{what}: the deck swept supplies {list(done)}, asked {vdd_v} ({run_dir})")
    out_snm = {}
    for k, vdd in enumerate(vdd_v):
        out_snm[vdd] = tuple(_lobe(run_dir / f"flip_{lobe}_{k}.txt", vdd, lobe, f"{what}, {vdd:g} V")
                             for lobe in LOBES)
    return out_snm


def _lobe(path: Path, vdd: float, lobe: str, where: str) -> float:
    """The last n of one sweep at which x is still on its side of vdd/2 (and y on the other)."""
    df = pd.read_csv(path, sep=r"\s+")
    n, x, y = (df[f"v({node}_{lobe})"].to_numpy() for node in ("n", "x", "y"))
    step = vdd / FLIP_STEPS
    if len(n) != FLIP_STEPS // 2 + 1 or not np.allclose(n, step * np.arange(len(n)), rtol=0, atol=1e-3 * step):
        raise FlipError(f"{where}, lobe {lobe}: the noise sweep is not 0..vdd/2 in steps of {step:.4g} V ({path})")
    held = (x < vdd / 2) & (y > vdd / 2) if lobe == "x_low" else (x > vdd / 2) & (y < vdd / 2)
    if not held[0]:
        raise FlipError(f"{where}, lobe {lobe}: not held at n = 0 (x {x[0]:.6g} V, y {y[0]:.6g} V): "
                        f"the pair is not bistable here, SNM <= 0 ({path})")
    k = int(np.argmin(held)) if not held.all() else len(held)
    if k == len(held):
        raise FlipError(f"{where}, lobe {lobe}: never flips up to n = {n[-1]:.6g} V (vdd/2), "
                        f"beyond any SNM: the sweep did not follow the latch ({path})")
    if k == 1:
        raise FlipError(f"{where}, lobe {lobe}: flips at the first step n = {n[1]:.6g} V: SNM below the "
                        f"sweep's resolution ({path})")
    if held[k:].any():
        back = float(n[k + int(np.argmax(held[k:]))])
        raise FlipError(f"{where}, lobe {lobe}: flips at n = {n[k]:.6g} V, then returns to its state at "
                        f"{back:.6g} V: the sweep did not follow the latch ({path})")
    return float(n[k - 1])


def snm_agreement_failures(stage_snm: dict[float, float], flip: dict[float, tuple], tol_v: float) -> list[str]:
    """One message per supply where the stage's SNM (its smaller lobe) differs from the noise-source
    SNM (the smaller of flip's two lobes, in either order) by more than tol_v, or where either side
    has no value; [] when every supply agrees."""
    fails = []
    for vdd in sorted(set(stage_snm) | set(flip)):
        if vdd not in stage_snm or vdd not in flip:
            fails.append(f"{vdd:g} V: SNM on one side only (stage {stage_snm.get(vdd)}, noise source {flip.get(vdd)})")
            continue
        s, f = float(stage_snm[vdd]), float(min(flip[vdd]))
        if not (abs(s - f) <= tol_v):
            fails.append(f"{vdd:g} V: stage SNM {s * 1e3:.4f} mV vs noise-source SNM {f * 1e3:.4f} mV "
                         f"(lobes {', '.join(f'{v * 1e3:.4f}' for v in flip[vdd])} mV): "
                         f"{(s - f) * 1e3:+.4f} mV, beyond {tol_v * 1e3:g} mV")
    return fails
