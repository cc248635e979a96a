"""Measurements: run the NLDM deck over a cell's arcs and points, check every point, build tables.

A point whose measurement failed is an error naming cell, arc and point: it is never
filled in, and the other points of the run are kept (in the run folder and in the error).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from .cells import POWER, Cell
from .kit import CellTiming, Kit, LibertyHeader, Table, TABLE_NAMES, TimingKey
from .runs import UNMEASURED, is_unmeasured, read_wrdata, run_ngspice

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "qin_rise", "qin_fall", "settle_tries")

# Settling and resolution of the transient (limits by count, never by seconds).
SETTLE_FRAC = 0.01        # output within 1 % of vdd of its static level (DC, input held) before the input turns
LEVEL_FRAC = 0.05         # ... and that level within 5 % of vdd of its rail, or it is no logic level: near
#                           Vmin a static output stays short of the rail (gbw_inv_1 pulls to 2.5 mV, 1.9 % of
#                           0.13 V); 5 % is still far outside the 20/80 % slew thresholds
MAX_SETTLE_TRIES = 24     # runs per point: coarse search runs (plateau x4 each: 4^15 ~ 1e9 x the
#                           first guess) and full-resolution runs (one, or more if one is not settled)
STEPS_PER_RUN = 4000      # maximum time step = run length / this, in the run that is measured (the
#                           default of the config's simulator.steps_per_run)
SEARCH_STEPS = 500        # ... in the coarse runs that search for a settling plateau


class MeasurementError(RuntimeError):
    """One or more points were not measured; names cell, arc and point of each."""

    def __init__(self, message: str, measured: pd.DataFrame | None = None):
        super().__init__(message)
        self.measured = measured


@dataclass(frozen=True)
class Arc:
    """One sensitised state of a timing arc: related_pin switches, the side inputs hold
    `side_inputs`, and `pin` follows with `timing_sense` (a single state is always unate).
    `when` is the Liberty condition of that state where the pin pair has more than one
    sensitising state ("!B", "!S&A1"), else ""."""

    related_pin: str
    pin: str
    timing_sense: str
    side_inputs: tuple = ()   # ((pin, 0|1), ...) in cell input order
    when: str = ""

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}" + (f" when {self.when}" if self.when else "")

    @property
    def pair(self) -> tuple:
        return self.related_pin, self.pin


@dataclass
class Condition:
    """One (process corner, supply, temperature) and the table indexes to measure at."""

    corner: str
    vdd_v: float
    temp_c: float
    index_1_s: np.ndarray          # input_net_transition (Liberty slew), s
    index_2_f: np.ndarray          # total_output_net_capacitance, F
    label: str = ""
    extra: dict = field(default_factory=dict)


def arcs_of(cell: Cell) -> list[Arc]:
    """Every sensitised state of every combinational arc, from the switch-level truth table:
    for each output and related_pin, each side-input vector under which the output follows the
    related_pin, with the sense of that state. A pin pair with several such vectors gets one
    Arc per vector, each with its `when`; the unconditional group is their worst (liberty.py)."""
    arcs = []
    for out in cell.outputs:
        tt = cell.truth_table(out)
        for i, rel in enumerate(cell.inputs):
            states = []
            for vals in itertools.product((0, 1), repeat=len(cell.inputs)):
                if vals[i] != 0:
                    continue
                y0, y1 = tt[vals], tt[vals[:i] + (1,) + vals[i + 1:]]
                if y0 != y1:
                    side = tuple((p, v) for j, (p, v) in enumerate(zip(cell.inputs, vals)) if j != i)
                    states.append((side, "positive_unate" if y1 > y0 else "negative_unate"))
            for side, sense in states:
                when = "&".join(p if v else f"!{p}" for p, v in side) if len(states) > 1 else ""
                arcs.append(Arc(rel, out, sense, side, when))
    return arcs


def pin_pairs(arcs: list[Arc]) -> dict:
    """(related_pin, pin) -> [Arc, ...] in arc order: the states of each timing arc."""
    out: dict = {}
    for a in arcs:
        out.setdefault(a.pair, []).append(a)
    return out


def combined_sense(states: list[Arc]) -> str:
    """timing_sense of the unconditional group over a pin pair's states."""
    senses = {a.timing_sense for a in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def port_nets(cell: Cell, arc: Arc, in_net: str, out_net: str, nc_prefix: str) -> dict:
    """Deck net of each cell port of one instance on `arc`: related_pin on in_net, pin on
    out_net, supplies and side inputs on the rails (a side input at 1 on vpwr), any other
    port on its own unconnected net."""
    side = dict(arc.side_inputs)
    nets = {}
    for p in cell.ports:
        if p in POWER:
            nets[p] = "vpwr" if p in ("VPWR", "VPB") else "vgnd"
        elif p == arc.related_pin:
            nets[p] = in_net
        elif p == arc.pin:
            nets[p] = out_net
        elif p in side:
            nets[p] = "vpwr" if side[p] else "vgnd"
        else:
            nets[p] = f"{nc_prefix}_{p}"
    return nets


def settings(steps_per_run: int = STEPS_PER_RUN) -> dict:
    """The bench's own step and settling limits, as a provenance record names them."""
    return {"simulator.steps_per_run": steps_per_run, "measure.search_steps": SEARCH_STEPS,
            "measure.settle_frac": SETTLE_FRAC, "measure.max_settle_tries": MAX_SETTLE_TRIES,
            "measure.level_frac": LEVEL_FRAC}


def _transient_params(hdr: LibertyHeader, steps_per_run: int = STEPS_PER_RUN) -> dict:
    """What every transient deck needs: the kit header's thresholds and derate, settling limits."""
    return dict(
        pct={k: hdr.pct(k) for k in hdr.attrs if k.endswith("_pct_rise") or k.endswith("_pct_fall")},
        derate=hdr.slew_derate, unmeasured=UNMEASURED, settle_frac=SETTLE_FRAC,
        max_settle_tries=MAX_SETTLE_TRIES, steps_per_run=steps_per_run, search_steps=SEARCH_STEPS,
        level_frac=LEVEL_FRAC)


def ramp_point(hdr: LibertyHeader, cond: int, vdd_v: float, temp_c: float, slew_s: float,
               load_f: float | None = None) -> dict:
    """One deck point: the input ramps (0-100 %) that a Liberty slew of slew_s implies."""
    p = dict(cond=cond, vdd_v=vdd_v, temp_c=temp_c, slew_s=float(slew_s),
             trise_full_s=hdr.full_swing_s(float(slew_s), "rise"),
             tfall_full_s=hdr.full_swing_s(float(slew_s), "fall"))
    if load_f is not None:
        p["load_f"] = float(load_f)
    return p


def points_of(conditions: list[Condition], hdr: LibertyHeader) -> list[dict]:
    """Flat point list: condition x slew (index_1) x load (index_2)."""
    return [ramp_point(hdr, i, c.vdd_v, c.temp_c, s, ld)
            for i, c in enumerate(conditions) for s in c.index_1_s for ld in c.index_2_f]


def dut_nets(cell: Cell) -> dict:
    """Deck net of each port of the one instance in nldm.sp.j2: input p on in_p (its own
    source), output p on out_p (its own load), supplies and wells on the rails."""
    nets = {}
    for p in cell.ports:
        if p in POWER:
            nets[p] = "vpwr" if p in ("VPWR", "VPB") else "vgnd"
        elif p in cell.inputs:
            nets[p] = f"in_{p}"
        elif p in cell.outputs:
            nets[p] = f"out_{p}"
        else:
            raise ValueError(f"cell {cell.name}: port {p} is neither supply, input nor output")
    return nets


def nldm_params(cell: Cell, points: list[dict], kit: Kit, hdr: LibertyHeader, corner: str,
                options: dict | None = None, steps_per_run: int = STEPS_PER_RUN) -> dict:
    """Everything nldm.sp.j2 is rendered from, as plain data (params.json)."""
    return dict(
        kit=kit, corner=corner, cell=cell, arcs=arcs_of(cell), options=options or {},
        nets=dut_nets(cell), points=points, quantities=QUANTITIES, **_transient_params(hdr, steps_per_run),
    )


def run_nldm(cell: Cell, points: list[dict], kit: Kit, hdr: LibertyHeader,
             run_dir: Path, corner: str, options: dict | None = None,
             steps_per_run: int = STEPS_PER_RUN) -> pd.DataFrame:
    """One ngspice process over every arc and point (see points_of, ramp_point);
    returns the checked measurements (SI)."""
    params = nldm_params(cell, points, kit, hdr, corner, options, steps_per_run)
    arcs = params["arcs"]
    out = run_ngspice("nldm.sp.j2", params, run_dir, what=f"cell {cell.name} NLDM", results="nldm.txt")
    df = read_wrdata(out, len(points))
    rows = []
    failed = []
    for a, arc in enumerate(arcs):
        for _, r in df.iterrows():
            where = (f"point {int(r['point'])} (vdd {r['vdd_v']:g} V, {r['temp_c']:g} C, "
                     f"slew {r['slew_s'] * 1e12:.4g} ps, load {r['load_f'] * 1e15:.4g} fF)")
            rec = dict(arc=arc.name, related_pin=arc.related_pin, pin=arc.pin, when=arc.when,
                       timing_sense=arc.timing_sense,
                       **{k: r[k] for k in ("point", "cond", "vdd_v", "temp_c", "slew_s", "load_f")})
            tries = r[f"a{a}_settle_tries"]
            for q in QUANTITIES:
                v = r[f"a{a}_{q}"]
                if q != "settle_tries" and is_unmeasured(v):
                    why = (f"output did not settle within {SETTLE_FRAC:.0%} of vdd of its static level in "
                           f"{MAX_SETTLE_TRIES} runs" if tries >= MAX_SETTLE_TRIES else
                           f"the output's static level (DC, input held) is not within {LEVEL_FRAC:.0%} of vdd of "
                           "the rail its edge makes: no logic level" if tries < 0 else "meas failed")
                    failed.append(f"cell {cell.name}, arc {arc.name}, {q} at {where}: {why}")
                    v = np.nan
                rec[q] = v
            rows.append(rec)
    measured = pd.DataFrame(rows)
    measured.to_csv(Path(run_dir) / "measured.csv", index=False)
    if failed:
        raise MeasurementError(
            f"{len(failed)} measurement(s) failed (kept: {Path(run_dir) / 'measured.csv'}):\n  "
            + "\n  ".join(failed), measured)
    return measured


def _tables(rows: pd.DataFrame) -> dict:
    """{table name: Table} of one arc state's rows (one condition)."""
    out = {}
    for t in TABLE_NAMES:
        v = rows.pivot_table(index="slew_s", columns="load_f", values=t, aggfunc="first")
        out[t] = Table(index_1=np.array(v.index, float), index_2=np.array(v.columns, float), values=v.to_numpy())
    return out


def cell_timing(cell: Cell, measured: pd.DataFrame, cond_index: int, name: str) -> CellTiming:
    """Tables (SI) and pin capacitances of one condition from checked measurements.

    A pin pair with one sensitising state is one unconditional timing group. A pin pair with
    several gets a group per state (with its `when`) and an unconditional group that is the
    worst (slowest) of them point by point, timing_sense their common sense or non_unate.
    Pin capacitance = |input charge over an edge| / vdd, median over the condition's grid and
    every state in which the pin switches.
    """
    m = measured[measured["cond"] == cond_index]
    ct = CellTiming(name=name, inputs=cell.inputs, outputs=cell.outputs,
                    functions={o: cell.function(o) for o in cell.outputs})
    for (rel, pin), states in pin_pairs(arcs_of(cell)).items():
        per_state = [_tables(m[m["arc"] == a.name]) for a in states]
        if len(states) > 1:
            for a, tabs in zip(states, per_state):
                ct.timings[TimingKey(rel, pin, "combinational", a.when, a.timing_sense)] = tabs
        worst = {t: Table(per_state[0][t].index_1, per_state[0][t].index_2,
                          np.max([s[t].values for s in per_state], axis=0)) for t in TABLE_NAMES}
        sense = combined_sense(states)
        ct.timings[TimingKey(rel, pin, "combinational", "", sense)] = worst
        ct.timing_sense[(rel, pin)] = sense
        ct.tables.update({(rel, pin, t): tab for t, tab in worst.items()})
    for pin in cell.inputs:
        mp = m[m["related_pin"] == pin]
        for edge in ("rise", "fall"):
            ct.pin_cap_f[(pin, edge)] = float(np.median(np.abs(mp[f"qin_{edge}"]) / mp["vdd_v"]))
        ct.pin_cap_f[(pin, "")] = 0.5 * (ct.pin_cap_f[(pin, "rise")] + ct.pin_cap_f[(pin, "fall")])
    return ct


@dataclass(frozen=True)
class Chain:
    """`stages` copies of a cell in series on one arc state, each stage with `fanout` loads
    (copies of the cell on the same arc state); arc None = the cell's first arc state."""

    name: str
    stages: int
    fanout: int
    load_f: float = 0.0
    arc: Arc | None = None


def chain_nets(cell: Cell, chains: list[Chain]) -> list[list[dict]]:
    """Per chain c, per stage s: the port -> net maps of the stage cell ('stage', input
    n{c}_{s-1}, output n{c}_{s}) and of its fanout load ('load': one copy whose related pin sits
    on ld{c}_{s} behind a 0 V sense source from n{c}_{s}, output on its own net; 'copies': how
    many copies it stands for - fanout - 1 beside stage s + 1, fanout after the last stage)."""
    nets = []
    for c, ch in enumerate(chains):
        arc = ch.arc or arcs_of(cell)[0]
        stages = []
        for s in range(1, ch.stages + 1):
            stages.append(dict(
                stage=port_nets(cell, arc, f"n{c}_{s - 1}", f"n{c}_{s}", f"s{c}_{s}"),
                load=port_nets(cell, arc, f"ld{c}_{s}", f"nd{c}_{s}", f"d{c}_{s}"),
                copies=ch.fanout if s == ch.stages else ch.fanout - 1))
        nets.append(stages)
    return nets


def chain_params(cell: Cell, chains: list[Chain], points: list[dict], kit: Kit, hdr: LibertyHeader,
                 corner: str, options: dict | None = None, steps_per_run: int = STEPS_PER_RUN) -> dict:
    """Everything chain.sp.j2 is rendered from, as plain data (params.json)."""
    out_edge, settle_nodes, quantities, arcs = {}, [], [], []
    for c, ch in enumerate(chains):
        arc = ch.arc or arcs_of(cell)[0]
        arcs.append(arc)
        inverting = arc.timing_sense == "negative_unate"
        quantities += [f"c{c}_qin_rise", f"c{c}_qin_fall"]
        for s in range(1, ch.stages + 1):
            flips = inverting and s % 2 == 1
            out_edge[(ch.name, s, "rise")] = "fall" if flips else "rise"
            out_edge[(ch.name, s, "fall")] = "rise" if flips else "fall"
            for e in ("rise", "fall"):
                quantities += [f"c{c}_s{s}_delay_in_{e}", f"c{c}_s{s}_transition_in_{e}"]
        settle_nodes.append((f"n{c}_{ch.stages}",
                             "low" if out_edge[(ch.name, ch.stages, "rise")] == "fall" else "high"))
    if len({ch.name for ch in chains}) != len(chains):
        raise ValueError(f"cell {cell.name}: chain names repeat: {[ch.name for ch in chains]}")
    return dict(
        kit=kit, corner=corner, cell=cell, arcs=arcs, chains=chains,
        stage_nets=chain_nets(cell, chains), options=options or {},
        points=points, quantities=quantities, out_edge=out_edge, settle_nodes=settle_nodes,
        **_transient_params(hdr, steps_per_run),
    )


def run_chains(cell: Cell, chains: list[Chain], points: list[dict], kit: Kit, hdr: LibertyHeader,
               run_dir: Path, corner: str, options: dict | None = None,
               steps_per_run: int = STEPS_PER_RUN) -> pd.DataFrame:
    """One ngspice process: every chain at every point (cond, vdd_v, temp_c, trise/tfall_full_s).

    Returns one row per (point, chain, stage, input edge) with delay_s (from the chain input),
    transition_s (stage output) and the input charge of the chain, all checked.
    """
    params = chain_params(cell, chains, points, kit, hdr, corner, options, steps_per_run)
    out_edge = params["out_edge"]
    out = run_ngspice("chain.sp.j2", params, run_dir, what=f"cell {cell.name} chains", results="chains.txt")
    df = read_wrdata(out, len(points))
    rows, failed = [], []
    for _, r in df.iterrows():
        where = f"point {int(r['point'])} (vdd {r['vdd_v']:g} V, {r['temp_c']:g} C)"
        for c, ch in enumerate(chains):
            for s in range(1, ch.stages + 1):
                for e in ("rise", "fall"):
                    rec = dict(point=int(r["point"]), cond=r["cond"], vdd_v=r["vdd_v"], temp_c=r["temp_c"],
                               chain=ch.name, arc=params["arcs"][c].name, stage=s, in_edge=e, out_edge=out_edge[(ch.name, s, e)],
                               delay_s=r[f"c{c}_s{s}_delay_in_{e}"],
                               transition_s=r[f"c{c}_s{s}_transition_in_{e}"],
                               qin_c=r[f"c{c}_qin_{e}"])
                    for q in ("delay_s", "transition_s", "qin_c"):
                        if is_unmeasured(rec[q]):
                            failed.append(f"cell {cell.name}, chain {ch.name} stage {s} input {e}, {q} at {where}")
                            rec[q] = np.nan
                    rows.append(rec)
    measured = pd.DataFrame(rows)
    measured.to_csv(Path(run_dir) / "measured.csv", index=False)
    if failed:
        raise MeasurementError(f"{len(failed)} chain measurement(s) failed (kept: "
                               f"{Path(run_dir) / 'measured.csv'}):\n  " + "\n  ".join(failed), measured)
    return measured
