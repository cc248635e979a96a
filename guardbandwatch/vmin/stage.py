"""The Vmin stage: gate-pair butterfly SNM against supply, and the lowest supply where it stays positive.

One ngspice session per (corner, temperature, cell) (decks/snm_vmin.sp.j2) loops over the cell's
input pins and, per pin, over the supplies inside .control: a descending scan down to the first
supply whose SNM is not positive, then bisection on that bracket, by count, to VMIN_TOL_V. At every
supply it simulates both the cell's VTC (DC sweeps: method (a), the largest square per lobe in
numpy, snm.py) and the gate-pair bench of "Ultra-low Voltage Digital Circuits and Extreme
Temperature Electronics Design", section 2.3 (method (b), in ngspice). Vmin is taken from (b); (a)
is the cross-check at every supply simulated. A pin sweeps up and down at the first supply; one
without hysteresis sweeps up only after it (the bench's one sweep over -vdd..+vdd gives both
lobes), a Schmitt gate's both ways at every supply (each lobe from the sweep that starts in it).

The simulator's floor: ngspice's default gmin (1e-12 S across every junction) carries more
current than the devices in deep subthreshold (inv_1 pair, tt, 27 C: SNM 0.06 mV at 0.185 V with
it, 36.6 mV with gmin 1e-18), so the stage runs with the low-supply options (config
simulator.low_supply) over its whole scan, and shows them converged: at Vmin + GMIN_CHECK_DV_V
the SNM again with gmin one decade lower.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells import POWER, Cell
from ..kit import Kit, corner_name
from ..measure import arcs_of
from ..provenance.record import NGSPICE_DEFAULTS
from ..runs import UNMEASURED, run_ngspice
from . import snm

TEMPLATE = "snm_vmin.sp.j2"
# The scan, descending: SNM against supply for the reports (every pair at 1.80 V and 0.40 V), and
# the bracket for the bisection (steps of at most 30 mV below 0.30 V: four halvings reach 1 mV).
SCAN_V = (1.80, 1.50, 1.20, 0.90, 0.70, 0.60, 0.50, 0.45, 0.40, 0.35, 0.30, 0.27, 0.25, 0.22, 0.20,
          0.18, 0.16, 0.15, 0.14, 0.13, 0.12, 0.11, 0.10, 0.09, 0.08, 0.07, 0.06, 0.05)
VMIN_TOL_V = 1e-3          # bisection ends when the bracket is this narrow
MAX_BISECT = 12            # ... or after this many halvings (a 4 V bracket reaches 1 mV in 12)
# DC steps: the VTC's vdd/2000 (method (a)) and the bench's u step, twice that over -vdd..+vdd
# (method (b)). A Schmitt gate's VTC jumps between two points and each method places the jump to
# a step: gbw_stbuf_1 at 1.80 V read 0.90 mV apart at these steps, 0.45 mV at half of them. So
# while a pin sweeps both ways (its first supply; every supply of a pin with hysteresis) both steps
# are halved where the VTC's is coarser than VTC_STEP_MAX_V (above 0.90 V). A smooth VTC needs no more: gbw_inv_1's (a) and (b)
# agree to 0.007 mV from 1.80 V to Vmin.
VTC_STEPS = 2000
BENCH_STEPS = 1000
VTC_STEP_MAX_V = 0.45e-3
# SNM resolution: a pair that is not bistable reads |SNM| up to 28 uV in the bench (inv_1, tt,
# 27 C, 0.05-0.10 V: the solver's residue and the u step), so a lobe is "positive" only above
# 0.1 mV. With SNM ~ (vdd - Vmin)^1.5 near Vmin (a saddle-node), this places Vmin about 3 mV above
# where the lobes vanish (inv_1: 0.03 mV at 105.0 mV, 0.13 mV at 105.7 mV).
SNM_RES_V = 1e-4
GMIN_CHECK_DV_V = 0.010    # the gmin check's supply: Vmin + 10 mV
# DC accuracy: a node voltage converges to reltol x |V| + vntol (ngspice: 1e-3, 1e-6 V by default),
# 1.5 mV at 1.50 V: gbw_nor2_1's VTC read 1.2 mV above the rail at one point, a curve that steps
# back in u. Method (a) drops such a point when it steps back by no more than that bound (it is
# the solver's noise, not the cell's). A tighter reltol is no cure: 1e-5 at -55 C sent 220 points
# of one VTC sweep to ngspice's transient fallback (26 s a sweep against 0.1 s at 1e-3).
BUTTERFLY_TEMP_C = 27.0    # the butterflies plotted: the inverter pair at the run's corner, this temperature
KIND = {0: "scan", 1: "bisection", 2: "gmin", 3: "gmin/10"}


class VminError(RuntimeError):
    """The SNM scan gave no Vmin (never positive, positive to the scan's end, a bracket not
    closed): names the cell, pin, corner and temperature."""


@dataclass
class PinSNM:
    """One input pin's pair: every SNM evaluation and its Vmin."""

    pin: str
    out: str
    sense: str
    side: dict
    rows: pd.DataFrame        # kind, vdd_v, low_b_v, high_b_v, snm_b_v, low_a_v, high_a_v, snm_a_v, res_a_v
    vmin_v: float
    bracket_lo_v: float       # the highest supply simulated whose SNM is not positive
    butterflies: dict = field(default_factory=dict, repr=False)   # row index -> snm.Butterfly

    def snm_at(self, vdd_v: float) -> float:
        """The bench's SNM (b) at a supply, linear between the supplies simulated (scan and
        bisection, at the stage's gmin)."""
        r = self.rows[self.rows["kind"].isin(["scan", "bisection"])].sort_values("vdd_v")
        return float(np.interp(vdd_v, r["vdd_v"], r["snm_b_v"]))

    def gmin_delta_v(self) -> float:
        """SNM at Vmin + 10 mV with gmin one decade lower minus at the stage's gmin (b)."""
        g = self.rows.set_index("kind")["snm_b_v"]
        return float(g["gmin/10"] - g["gmin"])


@dataclass
class CellSNM:
    cell: str
    corner: str
    temp_c: float
    options: dict
    pins: dict                # pin -> PinSNM
    run_dir: Path
    netlist: Path | None = None   # the netlist simulated

    @property
    def vmin_v(self) -> float:
        """The cell's Vmin: its worst pin's."""
        return max(p.vmin_v for p in self.pins.values())

    @property
    def worst_pin(self) -> str:
        return max(self.pins, key=lambda n: self.pins[n].vmin_v)

    @property
    def gmin(self) -> float:
        return float(self.options["gmin"])

    def snm_at(self, vdd_v: float) -> float:
        """The cell's SNM (the smallest over its pins) at a supply, interpolated per pin."""
        return min(p.snm_at(vdd_v) for p in self.pins.values())


def condition_name(corner: str, temp_c: float) -> str:
    """tt_027C, tt_n55C: the kit's corner naming without a supply (the stage scans supplies)."""
    return corner_name(corner, temp_c, 0.0).rsplit("_", 1)[0]


def pins_of(cell: Cell) -> list[dict]:
    """One pair per input pin: its first arc state (side inputs at their sensitising values)."""
    out, seen = [], set()
    for arc in arcs_of(cell):
        if arc.related_pin not in seen:
            seen.add(arc.related_pin)
            out.append(dict(k=len(out), pin=arc.related_pin, out=arc.pin, sense=arc.timing_sense,
                            side=dict(arc.side_inputs)))
    return out


def instance_nets(cell: Cell, prefix: str) -> list[str]:
    """The deck nets of one gate instance, in port order: supplies on the rails, input q on
    <prefix>_q (its selector B source), output o on <prefix>_o_o."""
    nets = []
    for port in cell.ports:
        if port in POWER:
            nets.append("vpwr" if port in ("VPWR", "VPB") else "vgnd")
        elif port in cell.inputs:
            nets.append(f"{prefix}_{port}")
        else:
            nets.append(f"{prefix}_o_{port}")
    return nets


def stage_options(options: dict) -> dict:
    """The stage's .options: the given ones, which must set gmin."""
    if "gmin" not in options:
        raise ValueError(f"the Vmin stage needs an explicit gmin in its options "
                         f"(simulator.low_supply.options), got {options}")
    return dict(options)


def dc_tol_v(options: dict, vdd_v: float) -> float:
    """The DC solution's accuracy at a supply: reltol x vdd + vntol."""
    return (float(options.get("reltol", NGSPICE_DEFAULTS["reltol"])) * vdd_v
            + float(options.get("vntol", NGSPICE_DEFAULTS["vntol"])))


def deck_params(cell: Cell, kit: Kit, corner: str, temp_c: float, options: dict, scan_v=SCAN_V,
                max_bisect: int = MAX_BISECT) -> dict:
    """The deck's parameters; scan_v with max_bisect = 0 evaluates those supplies only (a direct
    run at chosen supplies, no Vmin)."""
    options = stage_options(options)
    return dict(kit=kit, corner=corner, cell=cell, temp_c=float(temp_c), options=dict(options),
                pins=pins_of(cell), cell_inputs=list(cell.inputs), cell_outputs=list(cell.outputs),
                vtc_nets=instance_nets(cell, "vtc"), gate1_nets=instance_nets(cell, "g1"),
                gate2_nets=instance_nets(cell, "g2"), scan_v=[float(v) for v in scan_v], res_v=SNM_RES_V, tol_v=VMIN_TOL_V,
                max_bisect=int(max_bisect), gmin_check_dv=GMIN_CHECK_DV_V,
                gmin_lower=float(options["gmin"]) / 10, vtc_steps=VTC_STEPS, bench_steps=BENCH_STEPS,
                vtc_step_max_v=VTC_STEP_MAX_V,
                unmeasured=UNMEASURED)


def run_cell(cell: Cell, kit: Kit, corner: str, temp_c: float, run_dir: Path, options: dict,
             scan_v=SCAN_V, max_bisect: int = MAX_BISECT) -> CellSNM:
    """SNM against supply and Vmin of every input pin's gate pair of one cell (see the module)."""
    params = deck_params(cell, kit, corner, temp_c, options, scan_v, max_bisect)
    what = f"cell {cell.name} SNM/Vmin at corner {corner}, {temp_c:g} C"
    out = run_ngspice(TEMPLATE, params, Path(run_dir), what=what, results="results.txt",
                      points=len(params["pins"]) * len(scan_v))
    df = pd.read_csv(out, sep=r"\s+")
    df = df[df["r_pin"] >= 0]
    pins = {}
    for p in params["pins"]:
        rows = df[df["r_pin"] == p["k"]]
        pins[p["pin"]] = _pin_result(p, rows, Path(run_dir), what, scan_v, max_bisect, params["options"])
    return CellSNM(cell.name, corner, float(temp_c), params["options"], pins, Path(run_dir), cell.netlist)


def _pin_result(p: dict, rows: pd.DataFrame, run_dir: Path, what: str, scan_v, max_bisect: int,
                options: dict) -> PinSNM:
    where = f"{what}, pin {p['pin']} -> {p['out']}"
    table, butterflies = [], {}
    for n, r in zip(rows["point"].astype(int), rows.itertuples()):
        vdd = float(r.r_vdd)
        up = pd.read_csv(run_dir / f"vtc_p{p['k']}_r{n}_up.txt", sep=r"\s+")
        x, y_up, y_down = up.iloc[:, 0].to_numpy(), up.iloc[:, 1].to_numpy(), None
        down_file = run_dir / f"vtc_p{p['k']}_r{n}_down.txt"
        if down_file.is_file():         # swept down too: the first supply, and every one of a hysteretic pin
            down = pd.read_csv(down_file, sep=r"\s+").iloc[::-1]
            y_down = down.iloc[:, 1].to_numpy()
            if len(x) != len(y_down) or not np.allclose(x, down.iloc[:, 0].to_numpy(), atol=1e-9 * max(vdd, 1)):
                raise VminError(f"{where} at {vdd:g} V: the up and down VTC sweeps are not on one grid ({run_dir})")
        elif not table:
            raise VminError(f"{where}: no down sweep at the first supply {vdd:g} V ({run_dir})")
        try:
            tol = dc_tol_v(options, vdd)
            bf = snm.butterfly(vdd, x, y_up, y_down, positive_unate=p["sense"] == "positive_unate", mono_tol_v=tol)
            res = snm.resolution_v(vdd, x, y_up, y_down, positive_unate=p["sense"] == "positive_unate",
                                   mono_tol_v=tol)
        except snm.SNMError as e:
            raise VminError(f"{where} at {vdd:g} V: method (a): {e} ({run_dir})") from None
        butterflies[len(table)] = bf
        table.append(dict(kind=KIND[int(r.r_kind)], vdd_v=vdd, low_b_v=float(r.r_low), high_b_v=float(r.r_high),
                          snm_b_v=min(float(r.r_low), float(r.r_high)), low_a_v=bf.low_u.snm_v,
                          high_a_v=bf.high_u.snm_v, snm_a_v=bf.snm_v, res_a_v=res))
    t = pd.DataFrame(table)
    if max_bisect == 0:       # supplies evaluated directly: no Vmin
        return PinSNM(p["pin"], p["out"], p["sense"], p["side"], t, float("nan"), float("nan"), butterflies)
    scan = t[t["kind"] == "scan"]
    if not len(scan) or scan["snm_b_v"].iloc[0] <= SNM_RES_V:
        top = scan["snm_b_v"].iloc[0] * 1e3 if len(scan) else float("nan")
        raise VminError(f"{where}: SNM at the scan's highest supply {scan_v[0]:g} V is {top:.3f} mV, not above "
                        f"the {SNM_RES_V * 1e3:g} mV resolution: no Vmin at or below it ({run_dir})")
    bad = scan[scan["snm_b_v"] <= SNM_RES_V]
    if not len(bad):
        raise VminError(f"{where}: SNM still positive at the scan's lowest supply {scan_v[-1]:g} V "
                        f"({scan['snm_b_v'].iloc[-1] * 1e3:.3f} mV): Vmin lies below the scan ({run_dir})")
    lo = float(bad["vdd_v"].iloc[0])
    good = t[(t["kind"].isin(["scan", "bisection"])) & (t["vdd_v"] > lo) & (t["snm_b_v"] > SNM_RES_V)]
    below = t[(t["kind"] == "bisection") & (t["snm_b_v"] <= SNM_RES_V)]
    lo = max([lo] + list(below["vdd_v"]))
    hi = float(good["vdd_v"].min())
    if hi - lo > VMIN_TOL_V * (1 + 1e-6):
        raise VminError(f"{where}: the Vmin bracket {lo:.4f}..{hi:.4f} V is still wider than "
                        f"{VMIN_TOL_V * 1e3:g} mV after {max_bisect} halvings ({run_dir})")
    if not {"gmin", "gmin/10"} <= set(t["kind"]):
        raise VminError(f"{where}: the gmin check at Vmin + {GMIN_CHECK_DV_V * 1e3:g} mV did not run ({run_dir})")
    return PinSNM(p["pin"], p["out"], p["sense"], p["side"], t, hi, lo, butterflies)
