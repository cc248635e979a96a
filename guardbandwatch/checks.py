"""Checks: what OpenSTA computes from our Liberty against fresh ngspice runs of the netlist.

playback: off-grid (slew, load) points of every arc state, NLDM interpolation vs a direct
          transistor-level run (the bench's NLDM deck at those points).
path:     a timing path of mixed cells timed by OpenSTA (signoff.sta_path) vs the same path in
          ngspice (independent.path_delay: a deck of its own).
label:    a Liberty against fresh runs at the condition it is labelled with (its own nom_voltage
          and nom_temperature): playback's off-grid points of each arc at that condition, so a
          table simulated at another temperature or supply than its label says is caught by value.
sense:    each Liberty timing group's timing_sense vs the edge the netlist's output makes after
          its related_pin rises and falls (independent.output_edges: DC levels, by simulation).
move:     a move the bench reports under one change (model library, gmin) vs the same change
          measured by two runs of an independent deck.

Gates (bounds from tolerances.toml [gates.*], passed in by the caller): each returns one
message per figure beyond its bound, naming the table or edge, the point and the figure
against the bound; an empty list is a pass. A figure that is not a finite number (NaN from
a failed measurement) fails: it is never read as within bounds.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from . import independent, signoff
from .cells import Cell
from .kit import TABLE_NAMES, Kit, LibertyHeader, read_cell, read_header
from .measure import Arc, MeasurementError, arcs_of, ramp_point, run_nldm

PLAYBACK_SEED = 20261216


# ---------------------------------------------------------------- gates

def kit_median_failures(medians: dict[str, float], bound: float, label: str,
                        tables: tuple = TABLE_NAMES) -> list[str]:
    """medians: table name -> median |(ours - kit) / kit|; one message per table of `tables`
    (default all four) over `bound`.

    The magnitude is compared, so a signed median passed by mistake is not a pass either;
    a table asked for with no median is a failure.
    """
    out = [f"{label} {t}: no median" for t in tables if t not in medians]
    for table in (t for t in tables if t in medians):
        med = float(medians[table])
        if not np.isfinite(med) or abs(med) > bound:
            out.append(f"{label} {table}: median |rel err| {100 * med:.2f} % > bound {100 * bound:.2f} %")
    return out


def playback_failures(df: pd.DataFrame, rel: float, abs_s: float) -> list[str]:
    """A point fails when |err_s| > max(rel * |spice_s|, abs_s); df as playback() returns.

    err_s is taken as sta_s - spice_s from the two figures, not from the column the caller
    may have filled otherwise; a frame with no points fails (nothing was checked).
    """
    if len(df) == 0:
        return ["playback: no points checked"]
    out = []
    for r in df.itertuples(index=False):
        err_s = r.sta_s - r.spice_s
        bound_s = max(rel * abs(r.spice_s), abs_s)
        if not np.isfinite(err_s) or abs(err_s) > bound_s:
            which = f"{100 * rel:.1f} % of ngspice" if rel * abs(r.spice_s) > abs_s else f"{abs_s * 1e12:.2f} ps"
            out.append(f"playback {r.arc} {r.table} at slew {r.slew_s * 1e12:.2f} ps, load {r.load_f * 1e15:.3f} fF: "
                       f"OpenSTA {r.sta_s * 1e12:.3f} ps vs ngspice {r.spice_s * 1e12:.3f} ps, "
                       f"error {err_s * 1e12:+.3f} ps ({_pct(err_s, r.spice_s)}) "
                       f"> bound {bound_s * 1e12:.3f} ps ({which})")
    return out


def move_failures(what: str, bench: tuple[float, float], indep: tuple[float, float], rel: float) -> list[str]:
    """A move the bench reports under one change, bench = (value before, after), against the same
    change measured by two independent decks, indep = (before, after): it fails when the two moves
    differ by more than rel x |the independent move|. A move the independent decks do not see (0)
    fails: there is nothing to compare a move with."""
    b, i = bench[1] - bench[0], indep[1] - indep[0]
    if not (np.isfinite(b) and np.isfinite(i)) or i == 0 or abs(b - i) > rel * abs(i):
        return [f"{what}: the bench moved {b:+.6g} ({bench[0]:.6g} -> {bench[1]:.6g}), independent decks "
                f"{i:+.6g} ({indep[0]:.6g} -> {indep[1]:.6g}): {_pct(b - i, i)} of the move > bound {100 * rel:.2f} %"]
    return []


def _pct(num: float, den: float) -> str:
    return f"{100 * num / den:+.2f} %" if den else "n/a %"


def path_failures(result: dict, rel: float) -> list[str]:
    """result as path_check() returns; an edge fails when |sta_s - spice_s| / spice_s > rel.

    Both input edges must be there: a missing edge is a failure, not a pass.
    """
    out = []
    for edge in ("rise", "fall"):
        if edge not in result:
            out.append(f"path input {edge}: no result")
            continue
        r = result[edge]
        err = (r["sta_s"] - r["spice_s"]) / r["spice_s"] if r["spice_s"] else float("nan")
        if not np.isfinite(err) or abs(err) > rel:
            out.append(f"path input {edge}: OpenSTA {r['sta_s'] * 1e12:.3f} ps vs ngspice {r['spice_s'] * 1e12:.3f} ps, "
                       f"rel err {100 * err:+.2f} % > bound {100 * rel:.2f} %")
    return out


def off_grid_points(index_1: np.ndarray, index_2: np.ndarray, n: int, seed: int = PLAYBACK_SEED):
    """n (slew, load) points drawn log-uniformly inside the grid, none on a grid line."""
    rng = np.random.default_rng(seed)
    pts = []
    while len(pts) < n:
        s = float(np.exp(rng.uniform(np.log(index_1[0]), np.log(index_1[-1]))))
        c = float(np.exp(rng.uniform(np.log(index_2[0]), np.log(index_2[-1]))))
        if np.min(np.abs(index_1 / s - 1)) > 0.02 and np.min(np.abs(index_2 / c - 1)) > 0.02:
            pts.append((s, c))
    return pts


class PathEdgeError(RuntimeError):
    """OpenSTA and ngspice disagree on which edge a path's output makes after an input edge
    (a swapped timing_sense somewhere on the path): no delay of the two can be compared."""


def _arc_tables(lib: Path, ours, arc: Arc) -> dict:
    """{table name: Table} of the Liberty group of one arc state: its `when` group where the
    state has a `when`; else the pin pair's one unconditional group, or failing that the one
    `when` group that holds under the state's side inputs."""
    rel, pin = arc.pair
    groups = {k: t for k, t in ours.timings.items()
              if (k.related_pin, k.pin) == (rel, pin) and k.timing_type == "combinational"}
    side = dict(arc.side_inputs)
    if arc.when:
        want = arc.when.replace(" ", "")
        found = [t for k, t in groups.items() if k.when.replace(" ", "") == want]
    elif (rel, pin, "cell_rise") in ours.tables:
        found = [{n: ours.tables[(rel, pin, n)] for n in TABLE_NAMES if (rel, pin, n) in ours.tables}]
    else:
        found = [t for k, t in groups.items() if k.when and signoff.eval_function(k.when, side) == 1]
    if len(found) != 1 or any(n not in found[0] for n in TABLE_NAMES):
        raise ValueError(f"{lib}: cell {ours.name} arc {arc.name} (side inputs {side}): {len(found)} timing "
                         f"groups, expected one with all of {', '.join(TABLE_NAMES)}")
    return found[0]


def playback(lib: Path, lib_cell: str, netlist_cell: Cell, vdd_v: float, temp_c: float, corner: str,
             kit: Kit, hdr: LibertyHeader, run_dir: Path, n: int = 8, options: dict | None = None) -> pd.DataFrame:
    """Per arc state (measure.arcs_of), point and table: OpenSTA's value from the Liberty and
    ngspice's, and the error. n fixed-seed off-grid points per arc, inside the index of the
    arc's own table; OpenSTA holds the side inputs of the state (sta_arc). The arcs of a cell
    share one index in our Liberty, so their points are one set: one NLDM run (every arc at
    every point) serves all arcs."""
    ours = read_cell(lib, lib_cell)
    run_dir = Path(run_dir)
    arcs = arcs_of(netlist_cell)
    if not arcs:
        raise ValueError(f"cell {netlist_cell.name}: no combinational arc to play back")
    arc_pts = {}
    for arc in arcs:
        t = _arc_tables(lib, ours, arc)["cell_rise"]
        arc_pts[arc] = off_grid_points(t.index_1, t.index_2, n)
    points = list(dict.fromkeys(p for pts in arc_pts.values() for p in pts))   # in first-seen order
    number = {p: i for i, p in enumerate(points)}
    spice = run_nldm(netlist_cell, [ramp_point(hdr, 0, vdd_v, temp_c, s, c) for s, c in points], kit, hdr,
                     run_dir / "spice", corner, options)
    rows = []
    for a, arc in enumerate(arcs):
        pts = arc_pts[arc]
        sta = signoff.sta_arc(lib, lib_cell, arc.related_pin, arc.pin, pts, run_dir / f"sta_{a}",
                              side_inputs=dict(arc.side_inputs))
        sp = spice[spice["arc"] == arc.name].set_index("point")
        for (s, c), st in zip(pts, sta):
            r = sp.loc[number[(s, c)]]
            # the NLDM table prints 9 significant digits
            if not (np.isclose(r["slew_s"], s, rtol=1e-7, atol=0) and np.isclose(r["load_f"], c, rtol=1e-7, atol=0)):
                raise ValueError(f"cell {netlist_cell.name} arc {arc.name}: NLDM row {number[(s, c)]} is at "
                                 f"slew {r['slew_s']:.6g} s, load {r['load_f']:.6g} F, not {s:.6g} s, {c:.6g} F")
            for name in TABLE_NAMES:
                rows.append(dict(arc=arc.name, related_pin=arc.related_pin, pin=arc.pin, when=arc.when,
                                 table=name, slew_s=s, load_f=c, sta_s=st[name], spice_s=r[name],
                                 err_s=st[name] - r[name], rel_err=(st[name] - r[name]) / r[name]))
    return pd.DataFrame(rows)


def labelled_condition(lib: Path) -> tuple[float, float]:
    """(supply V, temperature C) a Liberty says it was characterised at: nom_voltage, nom_temperature."""
    attrs = read_header(Path(lib)).attrs
    return float(attrs["nom_voltage"]), float(attrs["nom_temperature"])


def label_failures(lib: Path, lib_cell: str, netlist_cell: Cell, corner: str, kit: Kit, hdr: LibertyHeader,
                   run_dir: Path, n: int, rel: float, abs_s: float, options: dict | None = None) -> list[str]:
    """The Liberty against fresh runs at the condition it is labelled with (labelled_condition):
    playback's n off-grid points per arc, run by a deck of their own at that supply and
    temperature, through playback's gate (rel, abs_s). A cell that cannot be measured there (no
    logic level, no settled output) fails as a whole: the label is not what its tables were
    simulated at."""
    vdd_v, temp_c = labelled_condition(lib)
    try:
        df = playback(lib, lib_cell, netlist_cell, vdd_v, temp_c, corner, kit, hdr, run_dir, n=n, options=options)
    except MeasurementError as e:
        return [f"{lib_cell}: not measurable at its labelled {vdd_v:g} V, {temp_c:g} C: "
                f"{str(e).splitlines()[1].strip() if len(str(e).splitlines()) > 1 else e}"]
    return playback_failures(df, rel, abs_s)


def path_check(lib: Path, cells: dict, spec, vdd_v: float, temp_c: float, corner: str, kit: Kit,
               hdr: LibertyHeader, run_dir: Path, options: dict | None = None) -> dict:
    """A timing path (signoff.PathSpec) timed by OpenSTA on `lib` (signoff.sta_path, the spec's
    SDC) against the same transistor-level path in ngspice (independent.path_delay); cells:
    Liberty cell name -> Cell of the view simulated.

    Returns {'rise' | 'fall' (input edge): dict(sta_s, spice_s, rel_err, out_edge, sdf_s,
    sdf_failures)}; sdf_*: OpenSTA's arrival with the SDF it wrote read back into a fresh
    session, and signoff.sdf_round_trip_failures' lines for that edge. Raises PathEdgeError
    if OpenSTA's output edge for an input edge is not the one ngspice's output makes."""
    run_dir = Path(run_dir)
    sta = signoff.sta_path(lib, spec, run_dir / "sta")
    spice = independent.path_delay(cells, spec, vdd_v, temp_c, kit, hdr, corner, run_dir / "spice", options)
    sdf = signoff.sdf_round_trip_failures(sta)
    cells_text = " -> ".join(st.cell for st in spec.stages)
    label = f"path {spec.input_port}->{spec.output_port} ({cells_text}) on {Path(lib).name}"
    out = {}
    for edge in ("rise", "fall"):
        sta_edge, sp_edge = sta[f"in_{edge}_out_edge"], spice[edge]["out_edge"]
        if sta_edge != sp_edge:
            raise PathEdgeError(f"{label}, input {edge}: OpenSTA's output edge is {sta_edge}, ngspice's "
                                f"{sp_edge}: a swapped timing_sense on the path")
        sta_s, spice_s = sta[f"in_{edge}"], spice[edge]["delay_s"]
        out[edge] = dict(sta_s=sta_s, spice_s=spice_s, rel_err=(sta_s - spice_s) / spice_s, out_edge=sp_edge,
                         sdf_s=sta[f"sdf_in_{edge}"],
                         sdf_failures=[m for m in sdf if m.startswith(f"input {edge}:")])
    return out


def _side_text(side: dict) -> str:
    return ", ".join(f"{p}={v}" for p, v in side.items()) or "none"


def sense_failures(lib: Path, lib_cell: str, netlist_cell: Cell, vdd_v: float, temp_c: float, corner: str,
                   kit: Kit, hdr: LibertyHeader, run_dir: Path, options: dict | None = None) -> list[str]:
    """One message per combinational timing group of lib_cell whose timing_sense is not the one
    the netlist's output makes in simulation (independent.output_edges_of_states, every state
    in one ngspice run): a group with `when`, under the sensitising states that satisfy it; an
    unconditional group, under every sensitising state of its pin pair (from the truth table).
    The simulated sense is the states' common sense, else non_unate; a pin pair the Liberty
    splits into several unconditional groups (one per sense) needs each group's sense among the
    states'. A state under which the output does not switch, a group the netlist has no arc for
    and a `when` no sensitising state satisfies are messages too. [] = every sense agrees."""
    ours = read_cell(lib, lib_cell)
    cell = netlist_cell
    msgs, plan, states = [], [], {}
    for key in ours.timings:
        if key.timing_type != "combinational":
            continue
        rel, pin = key.related_pin, key.pin
        label = f"cell {lib_cell}, arc {rel}->{pin}" + (f" when {key.when}" if key.when else "")
        if rel not in cell.inputs or pin not in cell.outputs:
            msgs.append(f"{label}: netlist {cell.name} has no such arc (inputs {', '.join(cell.inputs)}, "
                        f"outputs {', '.join(cell.outputs)})")
            continue
        sides = [side for side, _ in independent.sensitising_states(cell, rel, pin)]
        if key.when:
            try:
                sides = [sd for sd in sides if signoff.eval_function(key.when, sd) == 1]
            except ValueError as e:
                msgs.append(f"{label}: cannot evaluate when over the side inputs: {e}")
                continue
        if not sides:
            msgs.append(f"{label}: Liberty timing_sense {key.timing_sense or '(none)'}, but no input state "
                        f"{'satisfying the when ' if key.when else ''}makes {pin} follow {rel}")
            continue
        plan.append((key, label, sides))
        for sd in sides:
            states.setdefault((rel, pin, tuple(sorted(sd.items()))), None)
    if not plan:
        return msgs
    order = list(states)
    sim = independent.output_edges_of_states(cell, [(r, p, dict(sd)) for r, p, sd in order], kit, corner,
                                             vdd_v, temp_c, run_dir, options)
    sim_of = dict(zip(order, sim))
    for key, label, sides in plan:
        got = [sim_of[(key.related_pin, key.pin, tuple(sorted(sd.items())))] for sd in sides]
        dead = [sd for sd, g in zip(sides, got) if not g["timing_sense"]]
        if dead:
            msgs.append(f"{label}: Liberty timing_sense {key.timing_sense or '(none)'}, but in simulation "
                        f"{key.pin} does not switch under side inputs " + "; ".join(map(_side_text, dead)))
            continue
        senses = {g["timing_sense"] for g in got}
        simulated = senses.pop() if len(senses) == 1 else "non_unate"
        split = not key.when and (key.related_pin, key.pin) in ours.split_arcs
        ok = key.timing_sense in {g["timing_sense"] for g in got} if split else key.timing_sense == simulated
        if not ok:
            msgs.append(f"{label}: Liberty timing_sense {key.timing_sense or '(none)'}, simulated {simulated} "
                        f"(side inputs {'; '.join(map(_side_text, sides))}, at {vdd_v:g} V)")
    return msgs
