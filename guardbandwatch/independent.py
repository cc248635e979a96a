"""Independent simulations, to cross-check what the bench writes into its Liberty files.

Each is a small plain deck of its own (decks/pin_charge.sp.j2, arc_point.sp.j2,
fanout_chain.sp.j2, path_chain.sp.j2, output_edges.sp.j2, device_slope.sp.j2, macros in
decks/_independent.j2):
one analysis (a transient deck adds a .dc of its input source: the output's DC levels) and
its meas, no loop in the deck, every time and threshold voltage a number computed here from
the Liberty header's attributes. The output is settled by a loop here (hold x4 per run, at
most MAX_RUNS runs), to within 0.1 % of vdd of its DC level, 10x tighter than the bench.
Nothing of measure.py, nldm.sp.j2, chain.sp.j2, _control.j2 or
kit.LibertyHeader.full_swing_s is used, so a fault there cannot hide on both sides of a
comparison. Shared with the bench: the kit, the cell netlist and its switch-level logic
(cells.py), and runs.run_ngspice.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np
import pandas as pd

from .cells import POWER, Cell
from .kit import Kit, LibertyHeader
from .runs import UNMEASURED, is_unmeasured, run_ngspice
from .measure import LEVEL_FRAC

SETTLE_FRAC = 1e-3   # output within 0.1 % of vdd of its DC operating point at the input's level:
#                      10x tighter than the bench's 1 % of its rail
# A DC output level must lie within LEVEL_FRAC x vdd of the rail the truth table says (the bench's
# own figure: measure.LEVEL_FRAC)
#                      (a logic level): measured at most 0.19 % (nor2_1 output high at 0.40 V; every
#                      other cell of guardbandwatch/cells 0.11 % or less at 0.40 V, 1e-6 at 1.80 V)
DC_NAMES = ("dc_vin_low", "dc_vin_high", "dc_out_in_low", "dc_out_in_high")   # decks' dc_levels
MAX_RUNS = 16        # hold x4 per unsettled run
RUN_STEPS = 20000    # maximum time step = run length / this (the bench: / 4000)
SEARCH_STEPS = 1000  # ... while searching for a hold that settles


class IndependentError(RuntimeError):
    """An independent run did not settle or a meas failed; names cell, deck and point."""


# ---------------------------------------------------------------- Liberty definitions, by hand

def _pct(hdr: LibertyHeader, name: str) -> float:
    return float(hdr.attrs[name]) / 100


def derate(hdr: LibertyHeader) -> float:
    return float(hdr.attrs["slew_derate_from_library"])


def ramp_s(hdr: LibertyHeader, slew_s: float, edge: str) -> float:
    """0-100 % time of a linear input ramp whose Liberty slew is slew_s: the tool's slew
    between the slew thresholds is slew_s x slew_derate_from_library (Liberty definition)."""
    span = _pct(hdr, f"slew_upper_threshold_pct_{edge}") - _pct(hdr, f"slew_lower_threshold_pct_{edge}")
    return slew_s * derate(hdr) / span


def threshold_volts(hdr: LibertyHeader, vdd_v: float) -> dict:
    """Threshold voltages: in_*/out_* delay thresholds; first_*/second_* the slew thresholds in
    the order an output edge crosses them (a rising edge crosses the lower one first)."""
    v = {}
    for e in ("rise", "fall"):
        v[f"in_{e}"] = vdd_v * _pct(hdr, f"input_threshold_pct_{e}")
        v[f"out_{e}"] = vdd_v * _pct(hdr, f"output_threshold_pct_{e}")
        lo = vdd_v * _pct(hdr, f"slew_lower_threshold_pct_{e}")
        hi = vdd_v * _pct(hdr, f"slew_upper_threshold_pct_{e}")
        v[f"first_{e}"], v[f"second_{e}"] = (lo, hi) if e == "rise" else (hi, lo)
    return v


# ---------------------------------------------------------------- the cell on its arc

def sensitising(cell: Cell, related_pin: str, pin: str) -> dict:
    """Side-input values (pin -> 0|1) under which `pin` follows `related_pin`: the first such
    assignment in counting order, found here from the truth table."""
    states = sensitising_states(cell, related_pin, pin)
    if not states:
        raise IndependentError(f"cell {cell.name}: {pin} never follows {related_pin}")
    return states[0][0]


def sensitising_states(cell: Cell, related_pin: str, pin: str) -> list[tuple[dict, str]]:
    """Every side-input assignment (pin -> 0|1) under which `pin` follows `related_pin`, in
    counting order, each with the output edge after related_pin rises ('rise' | 'fall'), from
    the switch-level truth table; [] if `pin` never follows `related_pin`."""
    if related_pin not in cell.inputs or pin not in cell.outputs:
        raise IndependentError(f"cell {cell.name}: no arc {related_pin}->{pin} (inputs {cell.inputs}, "
                               f"outputs {cell.outputs})")
    others = [p for p in cell.inputs if p != related_pin]
    tt = cell.truth_table(pin)
    out = []
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        lo = tuple(0 if p == related_pin else side[p] for p in cell.inputs)
        hi = tuple(1 if p == related_pin else side[p] for p in cell.inputs)
        if tt[lo] != tt[hi]:
            out.append((side, "rise" if tt[hi] == 1 else "fall"))
    return out


def output_after_rise(cell: Cell, related_pin: str, pin: str, side: dict) -> str:
    """'rise' or 'fall': how `pin` moves when `related_pin` rises under `side`."""
    tt = cell.truth_table(pin)
    hi = tuple(1 if p == related_pin else side[p] for p in cell.inputs)
    return "rise" if tt[hi] == 1 else "fall"


def instance_nets(cell: Cell, related_pin: str, pin: str, side: dict, in_net: str, out_net: str,
                  prefix: str) -> dict:
    """Port -> net of one instance: supplies and bias on the rails, side inputs tied to the rail
    of their value, related_pin on in_net, pin on out_net, any other port left open."""
    nets = {}
    for p in cell.ports:
        if p in POWER:
            nets[p] = "vpwr" if p in ("VPWR", "VPB") else "vgnd"
        elif p == related_pin:
            nets[p] = in_net
        elif p == pin:
            nets[p] = out_net
        elif p in side:
            nets[p] = "vpwr" if side[p] == 1 else "vgnd"
        else:
            nets[p] = f"{prefix}_{p}"
    return nets


# ---------------------------------------------------------------- running and settling

def _read(out: Path, names) -> dict:
    df = pd.read_csv(out, sep=r"\s+")
    df = df.loc[:, ~df.columns.duplicated()]
    if len(df) != 2:
        raise IndependentError(f"{out}: {len(df)} rows, expected 1 + 1 padding row")
    return {n: float(df[f"r_{n}"].iloc[0]) for n in names}


def _at_rail(v: float, level: str | None, vdd_v: float, frac: float) -> bool:
    """v within frac x vdd of the rail `level` names ('low', 'high'; None: of either)."""
    rails = {"low": (0.0,), "high": (vdd_v,), None: (0.0, vdd_v)}[level]
    return any(abs(v - r) <= frac * vdd_v for r in rails)


def _settled(template: str, params_of, hold_s: float, run_dir: Path, what: str, names,
             settle: list, vdd_v: float, search_first: bool = False, optional=()) -> dict:
    """Run `template` with params_of(hold_s, run_steps) until the output has settled, at most
    MAX_RUNS runs, one folder each. settle: (result name, DC level name, rail) triples: the
    level must be within SETTLE_FRAC x vdd of the output's DC operating point at the input level
    it was taken at (dc_out_in_low / dc_out_in_high, from the deck's .dc: see _independent.j2
    dc_levels), and that DC level within LEVEL_FRAC x vdd of `rail` ('low' | 'high'; None: of
    either, for an output whose edge the simulation is to find), else an error at once (the cell
    does not make the logic level its truth table says). Every meas in `names` must have
    measured; those in `optional` are read too and may be left unmeasured (the caller judges
    them). An unsettled run grows the hold x4 and searches on at SEARCH_STEPS; the result is
    always a run at RUN_STEPS (a run costs ~its step count, not its length, so the search is
    cheap). search_first: start searching at once (a deck whose first hold is known to be short)."""
    run_dir = Path(run_dir)
    names = tuple(names) + DC_NAMES
    steps = SEARCH_STEPS if search_first else RUN_STEPS
    missing: list = []
    for k in range(MAX_RUNS):
        params = {**params_of(hold_s, steps), "names": names + tuple(optional)}
        out = run_ngspice(template, params, run_dir / f"run{k}", what=what, results="results.txt")
        r = _read(out, names + tuple(optional))
        missing = [n for n in names if is_unmeasured(r[n])]
        if not missing:
            _check_dc(r, settle, vdd_v, f"{what} ({out})")
        ok = not missing and _is_settled(r, settle, vdd_v)
        if ok and steps == RUN_STEPS:
            r["runs"] = k + 1
            r["hold_s"] = hold_s
            return r
        if ok:
            steps = RUN_STEPS       # settled in the search: the same hold, at full resolution
        else:
            steps = SEARCH_STEPS
            hold_s *= 4
    why = f"meas failed: {missing}" if missing else (
        f"output not within {SETTLE_FRAC:.1%} of vdd of its DC level after {MAX_RUNS} runs")
    raise IndependentError(f"{what}: {why} (runs in {run_dir})")


def _is_settled(r: dict, settle: list, vdd_v: float) -> bool:
    """Every (level, DC level, rail) of `settle`: |level - DC level| <= SETTLE_FRAC x vdd."""
    return all(abs(r[n] - r[ref]) <= SETTLE_FRAC * vdd_v for n, ref, _ in settle)


def _check_dc(r: dict, settle: list, vdd_v: float, what: str) -> None:
    """The deck's .dc swept its input from 0 V to vdd, and each DC output level a settle triple
    names is a logic level on its rail."""
    tol = 1e-9 * max(1.0, vdd_v)
    if abs(r["dc_vin_low"]) > tol or abs(r["dc_vin_high"] - vdd_v) > tol:
        raise IndependentError(f"{what}: the .dc input went {r['dc_vin_low']:.6g} -> {r['dc_vin_high']:.6g} V, "
                               f"expected 0 -> {vdd_v:g} V")
    for _, ref, rail in settle:
        if not _at_rail(r[ref], rail, vdd_v, LEVEL_FRAC):
            at = "low" if ref == "dc_out_in_low" else "high"
            want = f"within {LEVEL_FRAC:.0%} of vdd of " + (f"the {rail} rail" if rail else "a rail")
            raise IndependentError(f"{what}: output DC level {r[ref]:.6g} V with the input {at} is not {want}")


def _common(cell: Cell, kit: Kit, corner: str, vdd_v: float, temp_c: float, options: dict | None) -> dict:
    return dict(kit=kit, corner=corner, cell=cell, options=options or {}, vdd_v=float(vdd_v),
                temp_c=float(temp_c), unmeasured=UNMEASURED)


# ---------------------------------------------------------------- (a) pin charge, one edge at a time

def pin_capacitance(cell: Cell, pin: str, kit: Kit, hdr: LibertyHeader, corner: str, vdd_v: float,
                    temp_c: float, slew_s: float, load_f: float, run_dir: Path,
                    options: dict | None = None) -> dict:
    """rise_capacitance / fall_capacitance (F) of input `pin`: separate rise-only and fall-only
    decks, each from the DC state through one ramp to a settled output; |charge| / vdd."""
    out_pin = next(o for o in cell.outputs
                   if any(a != b for a, b in _follows(cell, pin, o)))
    side = sensitising(cell, pin, out_pin)
    after_rise = output_after_rise(cell, pin, out_pin, side)
    nets = instance_nets(cell, pin, out_pin, side, "in", "out", "nc")
    res = {}
    for edge, (v0, v1) in (("rise", (0.0, vdd_v)), ("fall", (vdd_v, 0.0))):
        ramp = ramp_s(hdr, slew_s, edge)
        out_low = (after_rise == "fall") == (edge == "rise")

        def params(hold, steps, ramp=ramp, v0=v0, v1=v1, edge=edge):
            t0 = ramp
            t1 = t0 + ramp
            t_end = t1 + hold
            tstop = t_end * (1 + 2 / steps)
            return dict(**_common(cell, kit, corner, vdd_v, temp_c, options), pin=pin, edge=edge,
                        v_start=v0, v_end=v1, t0=t0, t1=t1, t_end=t_end, tstop=tstop,
                        tmax=tstop / steps, nets=nets, load_f=float(load_f))

        r = _settled("pin_charge.sp.j2", params, 4 * ramp, Path(run_dir) / edge,
                     f"cell {cell.name} pin {pin} {edge}-only charge at {vdd_v:g} V",
                     ("q_start", "q_end", "out_end"),
                     [("out_end", "dc_out_in_high" if edge == "rise" else "dc_out_in_low",
                       "low" if out_low else "high")], vdd_v)
        res[f"{edge}_capacitance_f"] = abs(r["q_end"] - r["q_start"]) / vdd_v
        res[f"{edge}_runs"] = r["runs"]
    res["capacitance_f"] = 0.5 * (res["rise_capacitance_f"] + res["fall_capacitance_f"])
    return res


def _follows(cell: Cell, related_pin: str, pin: str):
    """(out with related_pin 0, out with it 1) over every other-input assignment."""
    tt = cell.truth_table(pin)
    i = cell.inputs.index(related_pin)
    for v, y in tt.items():
        if v[i] == 0:
            yield y, tt[v[:i] + (1,) + v[i + 1:]]


# ---------------------------------------------------------------- (b) one arc at one point

def arc_point(cell: Cell, related_pin: str, pin: str, kit: Kit, hdr: LibertyHeader, corner: str,
              vdd_v: float, temp_c: float, slew_s: float, load_f: float, run_dir: Path,
              options: dict | None = None, side: dict | None = None) -> dict:
    """cell_rise, cell_fall, rise_transition, fall_transition (s) of one arc at one (Liberty
    slew, load): input up from the DC state, held until settled, down, held. side: the side
    inputs (pin -> 0|1) of the arc state; default the first sensitising one."""
    if side is None:
        side = sensitising(cell, related_pin, pin)
    elif dict(side) not in [s for s, _ in sensitising_states(cell, related_pin, pin)]:
        raise IndependentError(f"cell {cell.name} arc {related_pin}->{pin}: side inputs {dict(side)} "
                               f"do not sensitise it")
    side = dict(side)
    after_rise = output_after_rise(cell, related_pin, pin, side)
    after_fall = "fall" if after_rise == "rise" else "rise"
    volts = threshold_volts(hdr, vdd_v)
    r_rise, r_fall = ramp_s(hdr, slew_s, "rise"), ramp_s(hdr, slew_s, "fall")
    nets = instance_nets(cell, related_pin, pin, side, "in", "out", "nc")

    def params(hold, steps):
        t_rise = r_rise
        t_fall = t_rise + r_rise + hold
        t_end = t_fall + r_fall + hold
        tstop = t_end * (1 + 2 / steps)
        return dict(**_common(cell, kit, corner, vdd_v, temp_c, options),
                    related_pin=related_pin, pin=pin, side=side, nets=nets,
                    timing_sense="negative_unate" if after_rise == "fall" else "positive_unate",
                    after_rise=after_rise, after_fall=after_fall, volts=volts,
                    slew_s=float(slew_s), load_f=float(load_f), ramp_rise_s=r_rise, ramp_fall_s=r_fall,
                    t_rise=t_rise, t_fall=t_fall, t_end=t_end, tstop=tstop, tmax=tstop / steps)

    names = ("d_in_rise", "t_in_rise", "out_after_rise", "d_in_fall", "t_in_fall", "out_after_fall")
    r = _settled("arc_point.sp.j2", params, 4 * (r_rise + r_fall), run_dir,
                 f"cell {cell.name} arc {related_pin}->{pin} at {vdd_v:g} V, slew {slew_s:.4g} s, "
                 f"load {load_f:.4g} F", names,
                 [("out_after_rise", "dc_out_in_high", "low" if after_rise == "fall" else "high"),
                  ("out_after_fall", "dc_out_in_low", "high" if after_rise == "fall" else "low")], vdd_v)
    return {f"cell_{after_rise}": r["d_in_rise"], f"{after_rise}_transition": r["t_in_rise"] / derate(hdr),
            f"cell_{after_fall}": r["d_in_fall"], f"{after_fall}_transition": r["t_in_fall"] / derate(hdr),
            "runs": r["runs"]}


# ---------------------------------------------------------------- (c) fanout transitions

def fanout_transitions(cell: Cell, kit: Kit, hdr: LibertyHeader, corner: str, vdd_v: float,
                       temp_c: float, fanout: int, run_dir: Path, options: dict | None = None,
                       stages: int = 4, input_slew_s: float = 1e-9) -> pd.DataFrame:
    """Output transitions (s, / derate) of every stage of a chain of the cell on its first
    arc, each stage loaded by `fanout` inputs of the cell: one row per (stage, output edge).
    The last stages are the cell driven by a like cell at that fanout."""
    related_pin, pin = cell.inputs[0], next(o for o in cell.outputs
                                            if any(a != b for a, b in _follows(cell, cell.inputs[0], o)))
    side = sensitising(cell, related_pin, pin)
    inverting = output_after_rise(cell, related_pin, pin, side) == "fall"
    instances = []
    for s in range(1, stages + 1):
        instances.append(dict(name=f"s{s}", nets=instance_nets(cell, related_pin, pin, side,
                                                               f"n{s - 1}", f"n{s}", f"s{s}")))
        for d in range(fanout if s == stages else fanout - 1):
            instances.append(dict(name=f"d{s}_{d}", nets=instance_nets(
                cell, related_pin, pin, side, f"n{s}", f"nd{s}_{d}", f"d{s}_{d}")))
    out_edge = {}
    for s in range(1, stages + 1):
        flips = inverting and s % 2 == 1
        out_edge[s] = {"rise": "fall" if flips else "rise", "fall": "rise" if flips else "fall"}
    volts = threshold_volts(hdr, vdd_v)
    ramp = ramp_s(hdr, input_slew_s, "rise")

    def params(hold, steps):
        t_rise = ramp
        t_fall = t_rise + ramp + hold
        t_end = t_fall + ramp + hold
        tstop = t_end * (1 + 2 / steps)
        return dict(**_common(cell, kit, corner, vdd_v, temp_c, options), related_pin=related_pin,
                    pin=pin, fanout=int(fanout), stages=stages, instances=instances, out_edge=out_edge,
                    volts=volts, ramp_s=ramp, t_rise=t_rise, t_fall=t_fall, t_end=t_end, tstop=tstop,
                    tmax=tstop / steps)

    names = [f"t{s}_{e}" for s in range(1, stages + 1) for e in ("rise", "fall")]
    last_low = out_edge[stages]["rise"] == "fall"
    r = _settled("fanout_chain.sp.j2", params, 8 * ramp, run_dir,
                 f"cell {cell.name} fanout-{fanout} chain at {vdd_v:g} V",
                 names + ["out_after_rise", "out_after_fall"],
                 [("out_after_rise", "dc_out_in_high", "low" if last_low else "high"),
                  ("out_after_fall", "dc_out_in_low", "high" if last_low else "low")], vdd_v, search_first=True)
    return pd.DataFrame([dict(fanout=fanout, stage=s, in_edge=e, out_edge=out_edge[s][e],
                              transition_s=r[f"t{s}_{e}"] / derate(hdr))
                         for s in range(1, stages + 1) for e in ("rise", "fall")])


def fanout_index_ends(transitions: pd.DataFrame, cin_f: float, fanout: list[int]) -> dict:
    """What a fanout index must span: index_1 from half the smallest to twice the largest
    steady-state (last-stage) output transition over the fanouts; index_2 from Cin x fanout
    min / 2 to Cin x fanout max x 2."""
    last = transitions[transitions["stage"] == transitions["stage"].max()]
    tr = last["transition_s"].to_numpy()
    return dict(index_1=(float(np.min(tr)) / 2, float(np.max(tr)) * 2),
                index_2=(cin_f * min(fanout) / 2, cin_f * max(fanout) * 2))


# ---------------------------------------------------------------- (d) a timing path of mixed cells

def path_delay(cells: dict, spec, vdd_v: float, temp_c: float, kit: Kit, hdr: LibertyHeader,
               corner: str, run_dir: Path, options: dict | None = None) -> dict:
    """ngspice delay of a timing path (signoff.PathSpec: stages in series, input_transition_s,
    load_f) for a rising and a falling input: {'rise': dict(delay_s, out_edge, runs), 'fall':
    ...}. cells: Liberty cell name -> Cell (the netlist each stage's `cell` names).

    Every stage instance in series (stage i: in_pin on n{i-1}, out_pin on n{i}, side inputs on
    the rails of stage.side_inputs, any other output open); the input a linear ramp whose
    Liberty slew is spec.input_transition_s (ramp_s), the output loaded by spec.load_f. Delay:
    input at input_threshold_pct_* to output at output_threshold_pct_*; which way the output
    goes is read from its settled levels before and after each input edge, not assumed."""
    stages = list(spec.stages)
    label = f"path {spec.input_port}->{spec.output_port}"
    if not stages:
        raise IndependentError(f"{label}: no stages")
    instances, netlists = [], []
    for i, st in enumerate(stages, 1):
        where = f"{label} stage {i} ({st.instance}: {st.cell} {st.in_pin}->{st.out_pin})"
        cell = cells.get(st.cell)
        if cell is None:
            raise IndependentError(f"{where}: no netlist for cell {st.cell} (have {sorted(cells)})")
        if st.in_pin not in cell.inputs or st.out_pin not in cell.outputs:
            raise IndependentError(f"{where}: cell {cell.name} has inputs {cell.inputs}, outputs {cell.outputs}")
        side = dict(st.side_inputs)
        others = set(cell.inputs) - {st.in_pin}
        if set(side) != others or any(v not in (0, 1) for v in side.values()):
            raise IndependentError(f"{where}: side inputs must tie exactly {sorted(others)} to 0 or 1, "
                                   f"got {side}")
        nets = instance_nets(cell, st.in_pin, st.out_pin, side, f"n{i - 1}", f"n{i}", f"x{i}")
        instances.append(dict(name=f"s{i}_{st.instance}", cell=cell.name, in_pin=st.in_pin,
                              out_pin=st.out_pin, side=side, nets=[nets[p] for p in cell.ports]))
        if cell.netlist not in netlists:
            netlists.append(cell.netlist)
    out_net = f"n{len(stages)}"
    volts = threshold_volts(hdr, vdd_v)
    slew_s = float(spec.input_transition_s)
    r_rise, r_fall = ramp_s(hdr, slew_s, "rise"), ramp_s(hdr, slew_s, "fall")
    required = ("t_in_rise", "t_in_fall", "out_before_rise", "out_after_rise", "out_after_fall")
    crossings = tuple(f"t_out_{o}_in_{i}" for i in ("rise", "fall") for o in ("rise", "fall"))
    timing = {}

    def params(hold, steps):
        t_rise = r_rise
        t_fall = t_rise + r_rise + hold
        t_end = t_fall + r_fall + hold
        tstop = t_end * (1 + 2 / steps)
        timing.update(t_rise=t_rise, t_fall=t_fall, t_end=t_end)
        return dict(kit=kit, corner=corner, netlists=netlists, options=options or {}, vdd_v=float(vdd_v),
                    temp_c=float(temp_c), unmeasured=UNMEASURED, instances=instances, out_net=out_net,
                    input_port=spec.input_port, output_port=spec.output_port, volts=volts, slew_s=slew_s,
                    load_f=float(spec.load_f), ramp_rise_s=r_rise, ramp_fall_s=r_fall, t_rise=t_rise,
                    t_fall=t_fall, t_end=t_end, tstop=tstop, tmax=tstop / steps)

    what = f"{label} ({len(stages)} stages) at {vdd_v:g} V, input slew {slew_s:.4g} s, load {float(spec.load_f):.4g} F"
    r = _settled("path_chain.sp.j2", params, 8 * (r_rise + r_fall), run_dir, what, required,
                 [("out_before_rise", "dc_out_in_low", None), ("out_after_rise", "dc_out_in_high", None),
                  ("out_after_fall", "dc_out_in_low", None)],
                 vdd_v, search_first=True, optional=crossings)
    params(r["hold_s"], RUN_STEPS)       # the times of the run returned
    high = {k: r[k] > vdd_v / 2 for k in ("out_before_rise", "out_after_rise", "out_after_fall")}
    out = {}
    for in_edge, before, after, t_next in (("rise", "out_before_rise", "out_after_rise", timing["t_fall"]),
                                          ("fall", "out_after_rise", "out_after_fall", timing["t_end"])):
        if high[before] == high[after]:
            raise IndependentError(f"{what}: the output stays {'high' if high[after] else 'low'} "
                                   f"({r[after]:.4g} V) when the input {in_edge}s: the path is not sensitised")
        out_edge = "rise" if high[after] else "fall"
        t_out = r[f"t_out_{out_edge}_in_{in_edge}"]
        if is_unmeasured(t_out) or not t_out < t_next:
            raise IndependentError(f"{what}: input {in_edge}: no output {out_edge} crossing of "
                                   f"{volts['out_' + out_edge]:.4g} V before the next input edge")
        out[in_edge] = dict(delay_s=t_out - r[f"t_in_{in_edge}"], out_edge=out_edge, runs=r["runs"])
    return out


# ---------------------------------------------------------------- (e) which edge an arc's output makes

def output_edges(cell: Cell, related_pin: str, pin: str, side: dict, kit: Kit, hdr: LibertyHeader,
                 corner: str, vdd_v: float, temp_c: float, run_dir: Path,
                 options: dict | None = None) -> dict:
    """Which edge `pin` makes after related_pin rises and after it falls under the side inputs
    `side` (pin -> 0|1), by simulation: the output's DC level with related_pin at 0 V and at
    vdd (output_edges.sp.j2), not the truth table. Returns dict(rise='rise'|'fall'|'none',
    fall=..., timing_sense='positive_unate'|'negative_unate'|'' (not sensitised),
    out_in_low_v, out_in_high_v). hdr: unused (a DC level needs no threshold), kept so that
    every independent run takes the same arguments."""
    return output_edges_of_states(cell, [(related_pin, pin, side)], kit, corner, vdd_v, temp_c,
                                  run_dir, options)[0]


def output_edges_of_states(cell: Cell, states: list, kit: Kit, corner: str, vdd_v: float,
                           temp_c: float, run_dir: Path, options: dict | None = None) -> list[dict]:
    """output_edges for several arc states (related_pin, pin, side) of one cell in one ngspice
    run: one instance per state, all related_pins on the one swept input."""
    if not states:
        raise IndependentError(f"cell {cell.name}: no arc states to simulate")
    instances = []
    for k, (rel, pin, side) in enumerate(states):
        side = dict(side)
        others = set(cell.inputs) - {rel}
        if rel not in cell.inputs or pin not in cell.outputs:
            raise IndependentError(f"cell {cell.name}: no arc {rel}->{pin} (inputs {cell.inputs}, "
                                   f"outputs {cell.outputs})")
        if set(side) != others or any(v not in (0, 1) for v in side.values()):
            raise IndependentError(f"cell {cell.name} arc {rel}->{pin}: side inputs must tie exactly "
                                   f"{sorted(others)} to 0 or 1, got {side}")
        instances.append(dict(related_pin=rel, pin=pin, side=side,
                              nets=instance_nets(cell, rel, pin, side, "in", f"out{k}", f"nc{k}")))
    what = f"cell {cell.name} output levels of {len(states)} arc state(s) at {vdd_v:g} V"
    params = dict(_common(cell, kit, corner, vdd_v, temp_c, options), instances=instances)
    out = run_ngspice("output_edges.sp.j2", params, run_dir, what=what, results="levels.txt")
    df = pd.read_csv(out, sep=r"\s+")
    df = df.loc[:, ~df.columns.duplicated()]
    v_in = df["v(in)"].to_numpy() if "v(in)" in df else np.array([])
    if len(df) != 2 or not (abs(v_in[0]) <= 1e-9 and abs(v_in[1] - vdd_v) <= 1e-9 * max(1.0, vdd_v)):
        raise IndependentError(f"{what}: expected the input at 0 V and {vdd_v:g} V, got {list(v_in)} ({out})")
    res = []
    for k, (rel, pin, side) in enumerate(states):
        lo, hi = (float(x) for x in df[f"v(out{k})"])
        where = f"cell {cell.name} arc {rel}->{pin} side inputs {dict(side)} at {vdd_v:g} V"
        for name, v in (("low", lo), ("high", hi)):
            if not _at_rail(v, None, vdd_v, LEVEL_FRAC):
                raise IndependentError(f"{where}: output {v:.6g} V with the input {name} is not within "
                                       f"{LEVEL_FRAC:.0%} of vdd of a rail: no logic level ({out})")
        up_lo, up_hi = lo > vdd_v / 2, hi > vdd_v / 2
        if up_lo == up_hi:
            res.append(dict(rise="none", fall="none", timing_sense="", out_in_low_v=lo, out_in_high_v=hi))
        else:
            res.append(dict(rise="rise" if up_hi else "fall", fall="fall" if up_hi else "rise",
                            timing_sense="positive_unate" if up_hi else "negative_unate",
                            out_in_low_v=lo, out_in_high_v=hi))
    return res



SLOPE_WINDOW_V = 10e-3     # subthreshold_n: the slope of a least-squares line over 10 mV (11 points)


def id_vg(model: str, w_um: float, l_um: float, kit: Kit, corner: str, temp_c: float, vds_v: float,
          run_dir: Path, vg_from_v: float = -0.2, vg_to_v: float = 0.8) -> tuple[np.ndarray, np.ndarray]:
    """(|VG|, |Id|) of one device from a deck of its own (decks/device_slope.sp.j2): the gate
    swept in 1 mV steps at |Vds| = vds_v, bulk at source; a PMOS with negated voltages."""
    sign = 1 if "nfet" in model else -1
    what = f"independent Id-Vg deck {model} w={w_um} l={l_um} at {temp_c:g} C, |Vds| {vds_v:g} V"
    out = run_ngspice("device_slope.sp.j2", dict(kit=kit, corner=corner, model=model, w_um=w_um, l_um=l_um,
                                                 sign=sign, temp_c=float(temp_c), vds_v=float(vds_v),
                                                 vg_from_v=float(vg_from_v), vg_to_v=float(vg_to_v)),
                      Path(run_dir), what=what, results="id_vg.txt")
    df = pd.read_csv(out, sep=r"\s+")
    return sign * df.iloc[:, 0].to_numpy(), sign * df.iloc[:, 1].to_numpy()


def _ut_codata(temp_c: float) -> float:
    from scipy.constants import e as q_c, k as k_j
    return k_j * (temp_c + 273.15) / q_c


def subthreshold_n(vg_v, id_a, temp_c: float) -> float:
    """The slope factor n from an Id-Vg curve (id_vg): in weak inversion ln Id rises as
    VG / (n UT) ((1.10)), so n = 1 / (UT x the steepest d ln Id / dVG), the slope of a line
    fitted over SLOPE_WINDOW_V where Id is at least 100x its gate-off floor (the first point).
    UT from CODATA's k and e (scipy.constants), not the chapter's rounded ones."""
    vg, i_d = np.asarray(vg_v, float), np.asarray(id_a, float)
    step = float(np.median(np.diff(vg)))
    m = round(SLOPE_WINDOW_V / step) + 1
    best = 0.0
    for a in range(len(vg) - m + 1):
        y = i_d[a:a + m]
        if (y > 100 * i_d[0]).all():
            best = max(best, float(np.polyfit(vg[a:a + m], np.log(y), 1)[0]))
    if best <= 0:
        raise IndependentError(f"Id never rises 100x above its gate-off floor {i_d[0]:.3g} A")
    return 1.0 / (_ut_codata(temp_c) * best)


def dibl_eta(low: tuple, high: tuple, current_a: float, temp_c: float) -> float:
    """DIBL coefficient from two Id-Vg curves low/high = (vds, vg, id): the gate-voltage shift
    at one current, each current first divided by (1 - exp(-Vds/UT)), per volt of Vds."""
    vgs = []
    for vds, vg, i_d in (low, high):
        y = np.log(np.asarray(i_d, float) / (1 - np.exp(-vds / _ut_codata(temp_c))))
        k = int(np.flatnonzero(y >= np.log(current_a))[0])
        vgs.append(vg[k - 1] + (np.log(current_a) - y[k - 1]) * (vg[k] - vg[k - 1]) / (y[k] - y[k - 1]))
    return float((vgs[0] - vgs[1]) / (high[0] - low[0]))
