"""The main job: cells -> decks -> runs -> measurements -> tables -> Liberty, baseline, report.

    python -m guardbandwatch run [--out DIR] [--config FILE] [--resume DIR]

The config and the kit are checked before anything is created: with a bad config or no
kit, nothing is written. The validated config is saved as OUT/config.json at the start;
`run --resume OUT` re-reads it and reuses every finished run folder whose hashes match.
Simulations run in parallel, one ngspice thread each, never more runs than cores; on an
interrupt the running ones are ended, the queued ones cancelled (see tools).
"""
from __future__ import annotations

import dataclasses
import json
import math
import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import baseline, config as cfg, hysteresis, tools
from .vmin import report as vmin_report, stage as vmin_stage
from .vmin.fo4 import fo4_delay_s, monotonic_failures

FO4_CELL = "gbw_inv_1"        # the inverter whose FO4 delay against supply the report plots
from .cells import Cell, read_cell as read_netlist
from .devices import report as device_report
from .devices.stage import DeviceResult, run_devices
from .devices.sweeps import deck_options as device_options
from .kit import Kit, LibertyHeader, find_kit, lef_area_um2, read_cell, read_header
from .layoutparams import factors
from .layoutparams.stage import cell_layout
from .liberty import LibCell, library_name, write_liberty
from .measure import LEVEL_FRAC, Chain, Condition, arcs_of, cell_timing, points_of, ramp_point, run_chains, run_nldm
from .measure import settings as measure_settings
from .provenance import record, sensitivity
from .report import median_abs, relative_errors, write_kit_comparison

PACKAGE = Path(__file__).parent
DEFAULT_CONFIG = cfg.DEFAULT_CONFIG
CONFIG_SAVED = "config.json"      # the validated config, in the output folder: what --resume reads
RANGING_STAGES = 3


@dataclass
class Library:
    """One Liberty to write: a (corner, supply, temperature, view) and its table indexes."""

    spec: dict
    vdd_v: float
    temp_c: float
    view: str
    name: str
    path: Path
    conditions: dict = field(default_factory=dict)   # cell name -> Condition
    provenance: dict = field(default_factory=dict)   # its record, as written into its header
    at_vmin: bool = False     # the vdd_v = "vmin" library: its supply is the Vmin found, rounded up
    excluded: dict = field(default_factory=dict)     # cell name -> why it is not characterised here


@dataclass
class JobResult:
    out_dir: Path
    libraries: list
    ngspice_runs: int
    wall_s: float
    lvs: dict
    view_cells: dict      # view -> [Cell] as simulated (netlist, extracted)
    kit: Kit
    hdr: LibertyHeader
    rows: list = field(default_factory=list)      # baseline rows of the written libraries
    summary: list = field(default_factory=list)   # report/summary.txt lines
    counts: dict = field(default_factory=dict)    # run folders: ok, failed, reused
    vtc: dict = field(default_factory=dict)       # (library name, cell) -> switching thresholds (V)
    devices: DeviceResult | None = None           # the devices stage ([devices] in the config)
    provenance: dict = field(default_factory=dict)   # library name -> its provenance record
    sensitivity: list = field(default_factory=list)  # [(change, [Library written])] of [sensitivity]
    layouts: dict = field(default_factory=dict)      # cell name -> layoutparams.stage.CellLayout
    kit_compare: dict = field(default_factory=dict)  # model set -> [Library written] (kit-index libraries)
    factors: dict = field(default_factory=dict)      # layout factor step -> [Library written]
    model_set: str = ""                              # the run's own model set (config `models`)
    vmin: dict = field(default_factory=dict)         # (corner, temp_c) -> {cell: vmin.stage.CellSNM}
    vmin_notes: list = field(default_factory=list)   # how each vdd_v = "vmin" library was set
    config_corner: str = ""                          # the run's corner (config `corner`)
    not_characterised: list = field(default_factory=list)   # (library name, cell, why): no logic level there


@dataclass
class Pass:
    """One set of NLDM runs: the main job's, or one that reruns its points with one thing changed
    (a simulator setting, the model set, a layout factor). Its run folders are named prefix + the
    main job's; its Liberty files go to `folder` (None: the main job's liberty/)."""

    ctx: dict
    prefix: str
    libraries: list              # [Library], their conditions set
    view_cells: dict             # view -> [Cell | None], aligned with the job's cells
    sources: dict                # cell name -> where its device parameters come from (per view)
    only: set | None = None      # cell names it runs (None: every cell of its libraries)
    folder: Path | None = None
    comment: dict = field(default_factory=dict)   # view -> the Liberty comment, if not the view's own


def load_config(path: Path | None = None, sets: list[str] | tuple = ()) -> dict:
    """The validated config (default: the embedded default_run.toml) with each `run --set`
    KEY=VALUE of `sets` applied; ConfigError if bad."""
    return cfg.load(path, sets)


def load_saved_config(out_dir: Path) -> dict:
    """The validated config a run saved in its output folder (for --resume)."""
    path = Path(out_dir) / CONFIG_SAVED
    if not path.is_file():
        raise cfg.ConfigError("--resume", f"{out_dir} has no {CONFIG_SAVED}: not a run folder of this bench")
    try:
        saved = json.loads(path.read_text())
    except ValueError as e:
        raise cfg.ConfigError("--resume", f"{path} is not JSON: {e}") from None
    return cfg.validate(saved, Path(out_dir))


def cores() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def midpoint_index(kit_index: np.ndarray) -> np.ndarray:
    """The kit's points with the geometric midpoint inserted between each neighbouring pair
    (7 -> 13): our tables still hold the kit's own points (the point-by-point compare reads
    them) and NLDM interpolation spans half the step ratio."""
    x = np.asarray(kit_index, float)
    out = np.empty(2 * len(x) - 1)
    out[0::2] = x
    out[1::2] = np.sqrt(x[:-1] * x[1:])
    return out


def geometric_index(lo: float, hi: float, like: np.ndarray) -> np.ndarray:
    """Equal-ratio points from lo to hi, no sparser than the index `like`.

    As many points as `like` has, or more where the span needs them to keep the step
    ratio at or below `like`'s largest: NLDM interpolation error grows with the step.
    """
    ratio = float(np.max(like[1:] / like[:-1]))
    n = max(len(like), int(np.ceil(np.log(hi / lo) / np.log(ratio))) + 1)
    return np.geomspace(lo, hi, n)


def fanout_index(cell: Cell, kit: Kit, hdr: LibertyHeader, corner: str, vdd_v: float,
                 temp_c: float, fanout: list[int], like: tuple, run_dir: Path, options: dict,
                 steps_per_run: int):
    """Indexes that cover the cell driving fanout[0]..fanout[-1] copies of itself, on every arc.

    Per arc state, chains of RANGING_STAGES stages at the lowest and highest fanout (one deck)
    give the related pin's input capacitance (charge / vdd) and the range of transitions of
    the last stage, which is driven and loaded by copies of the cell; the index spans half the
    smallest to twice the largest transition over all arcs, and half the smallest to twice the
    largest load (Cin x fanout); `like` = (index_1, index_2) sets the density.
    """
    lo, hi = min(fanout), max(fanout)
    arcs = arcs_of(cell)
    chains = [Chain(f"a{a}_fo{n}", RANGING_STAGES, n, arc=arc) for a, arc in enumerate(arcs) for n in (lo, hi)]
    pts = [ramp_point(hdr, 0, vdd_v, temp_c, 1e-9)]   # a sharp edge; stages 1-2 shape it
    m = run_chains(cell, chains, pts, kit, hdr, run_dir, corner, options, steps_per_run)
    # Cin of each arc's related pin: the charge into its chains' first stage (one cell input)
    cin = {arc.name: float(np.mean(np.abs(m[m["arc"] == arc.name]["qin_c"]))) / vdd_v for arc in arcs}
    # The last stage's transitions only: stage 1 is driven by the sharp edge, not by a copy of
    # the cell (its FO1 fall at 0.40 V is 0.66 us against 2.09 us in the chain's steady state).
    tr = m[m["stage"] == RANGING_STAGES]["transition_s"].to_numpy()
    return (geometric_index(tr.min() / 2, tr.max() * 2, like[0]),
            geometric_index(min(cin.values()) * lo / 2, max(cin.values()) * hi * 2, like[1]), cin)


def run_job(out_dir: Path, config: dict | None = None, pdk_root: str | None = None, *,
            resume: bool = False, progress=None) -> JobResult:
    """Views -> table indexes -> NLDM runs -> Liberty -> baseline and reports.

    The config is validated (config.validate, config.check_kit) before anything is created.
    A failure is collected, not raised at once: whatever does not depend on it is written
    first, then JobError names every failure. resume: out_dir is an earlier run's folder;
    its finished run folders are reused where their hashes match. progress: called with one
    line per finished run.
    """
    t0 = time.monotonic()
    config = cfg.validate(config if config is not None else load_config(), PACKAGE)
    kit = find_kit(pdk_root)                      # raises KitMissing before anything is written
    cfg.check_kit(config, kit)
    kit = cfg.kit_for(config, kit)                # the config's model library, if it names one
    hdr = read_header(kit.header_liberty)
    ctx = dict(kit=kit, hdr=hdr, corner=config["corner"], options=config["simulator"]["options"],
               simulator=config["simulator"], steps_per_run=config["simulator"]["steps_per_run"], ranged_like=config["ranged_like"],
               model_set=cfg.model_set_name(config))
    ref_lib = kit.liberty(config["reference_corner"], 25, 1.8)
    cells = [(read_netlist(c["netlist"]), c["kit_cell"]) for c in config["cells"]]
    ctx["areas"] = {cell.name: cell_area(cell, c, kit) for (cell, _), c in zip(cells, config["cells"])}
    out_dir = Path(out_dir)
    runs = out_dir / "runs"
    if resume:
        for stale in ("liberty", "report"):            # rewritten from the runs below
            shutil.rmtree(out_dir / stale, ignore_errors=True)
        (out_dir / "baseline.tsv").unlink(missing_ok=True)
        runs.mkdir(parents=True, exist_ok=True)
    else:
        runs.mkdir(parents=True, exist_ok=False)
        (out_dir / CONFIG_SAVED).write_text(json.dumps(config, indent=1) + "\n")
    tools.reset_interrupt()

    errors: list[str] = []
    with tools.session(resume, progress) as sess:
        views = sorted({spec["view"] for spec in config["libraries"]})
        view_cells, lvs, layouts, sources = _views(cells, views, [c["device_params"] for c in config["cells"]],
                                                   kit, runs, errors)
        vmin = _vmin_stage(config, cells, view_cells, ctx, runs, errors)
        libraries, vmin_notes = _libraries(config, ctx, cells, vmin, out_dir, errors)
        # the DC check before any transient: a cell whose static output is no logic level at a
        # library's supply is not characterised there (said in the Liberty and the report)
        vtc = _vtc(libraries, cells, view_cells, ctx, runs, errors)
        libraries, not_characterised = _logic_levels(libraries, cells, vtc)
        n_runs = _plan_indexes(libraries, cells, view_cells, ref_lib, ctx, runs, errors)
        main = Pass(ctx, "", libraries, view_cells, sources)
        variants = _sensitivity(config, ctx, out_dir)
        only = set(config["sensitivity"]["cells"] or ()) or None if variants else None   # None: every cell
        chosen = (config.get("sensitivity") or {}).get("supplies")
        sens_libs = [lb for lb in libraries if chosen is None or (cfg.VMIN_SUPPLY if lb.at_vmin else lb.vdd_v) in chosen
                     or lb.vdd_v in chosen]
        passes = [main] + [Pass(vctx, prefix, sens_libs, view_cells, sources, only, folder)
                           for _, vctx, prefix, folder in variants]
        set_passes = _model_set_passes(config, main, cells, ref_lib, out_dir)
        factor_passes = _factor_passes(config, main, cells, layouts, ref_lib, out_dir)
        timings, n = _characterise(passes + list(set_passes.values()) + list(factor_passes.values()),
                                   cells, runs, errors)
        devices = _devices(config, cells, ctx, runs, errors)
    written = _write_libraries(main, cells, timings[0], errors)
    res = JobResult(out_dir, written, n_runs + n + len(vtc) + (devices.ngspice_runs if devices else 0)
                    + sum(len(by_cell) for by_cell in vmin.values()),
                    time.monotonic() - t0, lvs, view_cells, kit, hdr)
    res.vtc = vtc
    res.vmin = vmin
    res.vmin_notes = vmin_notes
    res.not_characterised = not_characterised
    res.config_corner = config["corner"]
    res.devices = devices
    res.layouts = layouts
    res.model_set = cfg.model_set_name(config)
    res.provenance = {lb.name: lb.provenance for lb in written}
    if devices is not None:
        res.provenance[device_report.library(devices.corner)] = devices_record(devices, ctx)
    for (corner, temp), by_cell in vmin.items():
        res.provenance[vmin_report.library(corner, temp)] = vmin_record(corner, temp, by_cell, ctx)
    k = len(passes)
    for (change, _, _, _), p, vtimings in zip(variants, passes[1:], timings[1:k]):
        res.sensitivity.append((change, _write_libraries(p, cells, vtimings, errors)))
    for (name, p), ptimings in zip(set_passes.items(), timings[k:k + len(set_passes)]):
        res.kit_compare[name] = _write_libraries(p, cells, ptimings, errors)
    k += len(set_passes)
    for (name, p), ptimings in zip(factor_passes.items(), timings[k:]):
        res.factors[name] = _write_libraries(p, cells, ptimings, errors)
    res.counts = dict(sess.counts)
    write_reports(res, config, ref_lib, cells)
    if errors:      # a cell failed in one deck is named once, not once per pass that reads it
        raise JobError(res, list(dict.fromkeys(errors)))
    return res


def _parallel(calls: list[tuple]) -> list:
    """Run fn(*args) for each (fn, *args) on at most cores() threads; return each result or the
    Exception it raised, in order. On an interrupt, running tools are ended, queued calls
    cancelled, and the interrupt re-raised once every thread has stopped."""
    pool = ThreadPoolExecutor(max_workers=cores())
    try:
        futs = [pool.submit(*c) for c in calls]
        out = []
        for f in futs:
            try:
                out.append(f.result())
            except Exception as e:  # noqa: BLE001 - reported with the rest by the caller
                out.append(e)
    except BaseException as e:
        tools.cancel(getattr(e, "signum", 2))
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return out


def _vmin_stage(config: dict, cells, view_cells, ctx: dict, runs: Path, errors: list) -> dict:
    """The Vmin stage (vmin/stage.py) at each (corner, temperature) of config.vmin_conditions, on
    [vmin] cells (all by default; every cell of a vdd_v = "vmin" library), as simulated in the
    netlist view, with the low-supply options at every supply of its scan. Returns
    {(corner, temp_c): {cell name: CellSNM}}; a failure is named in errors."""
    conditions = cfg.vmin_conditions(config)
    if not conditions:
        return {}
    chosen = set((config.get("vmin") or {}).get("cells") or [c.name for c, _ in cells])
    for lib in config["libraries"]:
        if lib["vdd_v"] == cfg.VMIN_SUPPLY:
            chosen |= {c.name for c, _ in members(lib, cells)}
    options = cfg.low_supply_options(config["simulator"])
    jobs = [(corner, temp, cell, vcell) for corner, temp in conditions
            for (cell, _), vcell in zip(cells, view_cells["netlist"]) if cell.name in chosen and vcell is not None]
    results = _parallel([(vmin_stage.run_cell, vcell, ctx["kit"], corner, temp,
                          runs / f"vmin_{vmin_stage.condition_name(corner, temp)}_{cell.name}", options)
                         for corner, temp, cell, vcell in jobs])
    out: dict = {}
    for r, (corner, temp, cell, _) in zip(results, jobs):
        if isinstance(r, Exception):
            errors.append(str(r))
        else:
            out.setdefault((corner, temp), {})[cell.name] = r
    return out


def library_vmin(vmin: dict, corner: str, temp_c: float, names) -> tuple[float, str] | None:
    """(Vmin, the cell that sets it) of a library of cells `names` at (corner, temp_c): the worst
    cell's; None if a cell of it has no Vmin there."""
    got = vmin.get((corner, float(temp_c)), {})
    if any(n not in got for n in names):
        return None
    worst = max(names, key=lambda n: got[n].vmin_v)
    return got[worst].vmin_v, worst


def _libraries(config: dict, ctx: dict, cells, vmin: dict, out_dir: Path, errors: list) -> tuple[list, list]:
    """The libraries to write, in config order: a vdd_v = "vmin" library at the Vmin of its cells
    at its corner and temperature, rounded up to config.VMIN_STEP_V (one that lands on a listed
    supply is that library); a library below the Vmin found at its corner and temperature is not
    run and is an error naming it (no library below Vmin). Returns (libraries, notes)."""
    specs, notes = [], []
    for spec in config["libraries"]:
        names = [c.name for c, _ in members(spec, cells)]
        found = library_vmin(vmin, ctx["corner"], spec["temp_c"], names)
        if spec["vdd_v"] == cfg.VMIN_SUPPLY:
            if found is None:
                errors.append(f"library at Vmin, {ctx['corner']} {spec['temp_c']:g} C: not written, the Vmin stage "
                              "failed for a cell of it (above)")
                continue
            v = math.ceil(round(found[0] / cfg.VMIN_STEP_V, 6)) * cfg.VMIN_STEP_V
            v = round(v, 6)
            same = [s for s in specs if s["vdd_v"] == v and s["temp_c"] == spec["temp_c"] and s["view"] == spec["view"]]
            notes.append(f"{ctx['corner']} {spec['temp_c']:g} C: Vmin {found[0] * 1e3:.1f} mV ({found[1]}), "
                         f"lowest library at {v:.2f} V" + (" (a listed supply)" if same else ""))
            if same:
                same[0]["at_vmin"] = True
                continue
            spec = {**spec, "vdd_v": v, "at_vmin": True}
        elif found is not None and spec["vdd_v"] < found[0]:
            errors.append(f"library {spec['vdd_v']:g} V, {ctx['corner']} {spec['temp_c']:g} C: not run, below the "
                          f"Vmin {found[0] * 1e3:.1f} mV of {found[1]} there (the gate pair has no positive SNM)")
            continue
        specs.append(dict(spec))
    libraries = []
    for spec in specs:
        view = spec["view"]
        name = library_name(config["library_prefix"], ctx["corner"], spec["temp_c"], spec["vdd_v"],
                            "" if view == "netlist" else f"_{view}")
        at_vmin = spec.pop("at_vmin", False)
        libraries.append(Library(spec, spec["vdd_v"], spec["temp_c"], view, name, out_dir / "liberty" / f"{name}.lib",
                                 at_vmin=at_vmin))
    return libraries, notes


def _views(cells, views, device_params: list, kit: Kit, runs: Path, errors: list) -> tuple[dict, dict, dict, dict]:
    """Cells as simulated per view (layoutparams.stage): the netlist with its layout's device
    parameters, and the kit layout extracted after LVS passes, with them too. A cell without a
    kit counterpart has no layout: the minimum diffusion extension in the netlist view, None in
    the extracted one, not an error (the report lists it as "no layout"). Returns view_cells,
    LVS results, {cell: CellLayout} and {cell: {view: where its device parameters come from}}."""
    results = _parallel([(cell_layout, cell, kit_cell, kit, runs / f"layout_{cell.name}", params, "extracted" in views)
                         for (cell, kit_cell), params in zip(cells, device_params)])
    view_cells: dict[str, list] = {v: [] for v in ["netlist"] + [v for v in views if v != "netlist"]}
    lvs, layouts, sources = {}, {}, {}
    for (cell, kit_cell), r in zip(cells, results):
        if isinstance(r, Exception):
            errors.append(str(r))
            for v in view_cells:
                view_cells[v].append(None)
            continue
        layouts[cell.name] = r
        if r.lvs is not None:
            lvs[cell.name] = r.lvs
        sources[cell.name] = r.sources
        for v in view_cells:
            view_cells[v].append(r.cells.get(v))
    return view_cells, lvs, layouts, sources


def cell_area(cell: Cell, spec: dict, kit: Kit) -> tuple[float | None, str]:
    """(area um2, how it was had): the kit cell's LEF area; or, for a cell without a kit
    counterpart, area_like's LEF area per device x our device count (an estimate, said so in the
    Liberty); or none (the Liberty writes such a cell dont_use)."""
    if spec["kit_cell"]:
        return lef_area_um2(kit.sc_lef, spec["kit_cell"]), ""
    like = spec.get("area_like")
    if not like:
        return None, ""
    n_like = len(read_netlist(kit.sc_spice, like).devices)
    area = lef_area_um2(kit.sc_lef, like) * len(cell.devices) / n_like
    return area, f"estimated: {like} area x {len(cell.devices)}/{n_like} devices (no layout)"


def members(spec: dict, cells) -> list:
    """(cell, kit_cell) of a library: the cells its spec names (all by default); an extracted
    one holds those with a kit layout (config.library_cells)."""
    names = set(cfg.library_cells(spec, [(cell.name, kit) for cell, kit in cells]))
    return [(cell, kit) for cell, kit in cells if cell.name in names]


def no_layout(cells) -> list[str]:
    """Our cells with no kit layout: not in an extracted library, and said so in the report."""
    return [cell.name for cell, kit_cell in cells if kit_cell is None]


def _kit_index(ref_lib: Path, kit_cell: str) -> tuple[np.ndarray, np.ndarray]:
    """index_1, index_2 of the kit cell's tables (every table of a kit cell shares them)."""
    tab = next(iter(next(iter(read_cell(ref_lib, kit_cell).timings.values())).values()))
    return tab.index_1, tab.index_2


def _plan_indexes(libraries, cells, view_cells, ref_lib: Path, ctx: dict, runs: Path, errors: list) -> int:
    """Set each library's Condition per cell: the kit cell's points plus midpoints (index "kit",
    cells with a kit counterpart), else a fanout-ranged index as dense as the kit's refined one
    (the cell's own kit cell, or the config's ranged_like for cells without one)."""
    ranging = []
    for lib in libraries:
        names = {cell.name for cell, _ in members(lib.spec, cells)}
        for (cell, kit_cell), vcell in zip(cells, view_cells[lib.view]):
            if vcell is None or cell.name not in names:
                continue
            k1, k2 = _kit_index(ref_lib, kit_cell or ctx["ranged_like"])
            like = (midpoint_index(k1), midpoint_index(k2))
            if lib.spec["index"] == "kit" and kit_cell is not None:
                lib.conditions[cell.name] = Condition(ctx["corner"], lib.vdd_v, lib.temp_c, *like,
                                                      label=f"{kit_cell} index and its midpoints")
            else:
                ranging.append((lib, cell, vcell, like, kit_cell or ctx["ranged_like"]))
    results = _parallel([(fanout_index, vcell, ctx["kit"], ctx["hdr"], ctx["corner"], lib.vdd_v, lib.temp_c,
                          lib.spec["fanout"], like, runs / f"ranging_{lib.name}_{cell.name}",
                          cfg.options_at(ctx["simulator"], lib.vdd_v), ctx["steps_per_run"])
                         for lib, cell, vcell, like, _ in ranging])
    for r, (lib, cell, _, _, like_cell) in zip(results, ranging):
        if isinstance(r, Exception):
            errors.append(str(r))
            continue
        i1, i2, cin = r
        cins = ", ".join(f"{a} {c * 1e15:.3f} fF" for a, c in cin.items())
        lib.conditions[cell.name] = Condition(ctx["corner"], lib.vdd_v, lib.temp_c, i1, i2,
                                              label=f"fanout {lib.spec['fanout']} (Cin {cins}), "
                                                    f"density of {like_cell} index and its midpoints")
    return len(ranging)


def _characterise(passes: list, cells, runs: Path, errors: list) -> tuple[list[dict], int]:
    """One NLDM deck per (pass, view, cell, set of .options), looping over every supply and
    temperature of that view's libraries in the pass with those options. Every deck of every pass runs in one pool (longest jobs do not
    wait for a stage to drain); every run folder sits directly in `runs`, beside the layout folders
    whose netlists it reads (run folders stay relocatable). Returns per pass {(library name, cell
    name): timing}."""
    jobs = []
    for n, p in enumerate(passes):
        for view, vcells in p.view_cells.items():
            for (cell, _), vcell in zip(cells, vcells):
                libs = [lb for lb in p.libraries if lb.view == view and cell.name in lb.conditions]
                if vcell is None or not libs or (p.only is not None and cell.name not in p.only):
                    continue
                # one deck per set of .options: the libraries below simulator.low_supply.below_v
                # run in their own (gmin where the result no longer moves)
                groups: dict = {}
                for lb in libs:
                    opts = cfg.options_at(p.ctx["simulator"], lb.vdd_v)
                    groups.setdefault(tuple(sorted(opts.items())), (opts, []))[1].append(lb)
                for opts, group in groups.values():
                    suffix = "" if opts == p.ctx["simulator"]["options"] else "_low_supply"
                    jobs.append((n, p, view, cell, vcell, group, opts, suffix))
    timings: list[dict] = [{} for _ in passes]
    # a deck whose libraries another job already runs with the same cell, models, options and step
    # (a sensitivity change that leaves a library's options as they are) is not run: its libraries
    # are read from that job's results
    def base(job):
        _, p, view, _, vcell, _, opts, _ = job
        return (view, vcell.netlist, str(p.ctx["kit"].models_lib), p.ctx["corner"], tuple(sorted(opts.items())),
                p.ctx["steps_per_run"])

    def libs_of(job):
        cell = job[3]
        return [(lb.vdd_v, lb.temp_c, id(lb.conditions[cell.name])) for lb in job[5]]

    source = {}           # job index -> (the job it reads, index of each of its libraries there)
    for k, job in enumerate(jobs):
        for m in range(k):
            if m in source or base(jobs[m]) != base(job):
                continue
            have = libs_of(jobs[m])
            if all(x in have for x in libs_of(job)):
                source[k] = (m, [have.index(x) for x in libs_of(job)])
                break
    unique = [k for k in range(len(jobs)) if k not in source]
    ran = _parallel([(run_nldm, vcell, points_of([lb.conditions[cell.name] for lb in libs], p.ctx["hdr"]),
                      p.ctx["kit"], p.ctx["hdr"], runs / f"{p.prefix}nldm_{view}_{cell.name}{suffix}",
                      p.ctx["corner"], opts, p.ctx["steps_per_run"])
                     for _, p, view, cell, vcell, libs, opts, suffix in (jobs[k] for k in unique)])
    by_job = dict(zip(unique, ran))
    results = [(by_job[source[k][0]], source[k][1]) if k in source else (by_job[k], range(len(jobs[k][5])))
               for k in range(len(jobs))]
    for (measured, at), (n, _, view, cell, vcell, libs, _, _) in zip(results, jobs):
        if isinstance(measured, Exception):
            errors.append(str(measured))
            continue
        for i, lb in zip(at, libs):
            # the extracted view keeps our cell's name
            timings[n][(lb.name, cell.name)] = cell_timing(vcell, measured, i, cell.name)
    return timings, len(unique)


def kit_points(libraries, cells, ref_lib: Path, ctx: dict, names=None) -> list:
    """Copies of the kit-index libraries whose conditions are the kit cell's own points only (the
    points the kit comparison reads), for the cells with a kit counterpart (of `names`, if given)."""
    out = []
    for lb in libraries:
        if lb.spec["index"] != "kit":
            continue
        conds = {cell.name: Condition(ctx["corner"], lb.vdd_v, lb.temp_c, *_kit_index(ref_lib, kit_cell),
                                      label=f"{kit_cell} index (the kit's own points)")
                 for cell, kit_cell in members(lb.spec, cells)
                 if kit_cell is not None and (names is None or cell.name in names) and cell.name in lb.conditions}
        if conds:      # its members: these cells (a failed one is then named, not dropped)
            out.append(dataclasses.replace(lb, conditions=conds, spec={**lb.spec, "cells": sorted(conds)}))
    return out


def _model_set_passes(config: dict, main: Pass, cells, ref_lib: Path, out_dir: Path) -> dict:
    """{model set: Pass} of [kit_compare]: the kit-index libraries at the kit's own points with
    each model set other than the run's own (the run's own compares from its libraries)."""
    kc = config.get("kit_compare")
    own = cfg.model_set_name(config)
    out = {}
    for name in (kc or {}).get("model_sets", []):
        if name == own:
            continue
        ctx = {**main.ctx, "kit": dataclasses.replace(main.ctx["kit"], models_lib=main.ctx["kit"].model_set(name)),
               "model_set": name}
        libs = kit_points(main.libraries, cells, ref_lib, main.ctx, kc.get("cells"))
        if libs:
            out[name] = Pass(ctx, f"kit_compare_{name}_", libs, main.view_cells, main.sources,
                             folder=out_dir / "kit_compare" / name)
    return out


def _factor_passes(config: dict, main: Pass, cells, layouts: dict, ref_lib: Path, out_dir: Path) -> dict:
    """{step: Pass} of the layout factors ([kit_compare] factor_cells): each netlist of
    factors.STEPS that no main-job library already is, at the kit's own points."""
    names = (config.get("kit_compare") or {}).get("factor_cells")
    out = {}
    for step, view, _ in factors.STEPS:
        if step == view or not names:       # the netlist and extracted views: the main job's own
            continue
        libs = [lb for lb in kit_points(main.libraries, cells, ref_lib, main.ctx, names) if lb.view == view]
        if not libs:
            continue
        vcells = [layouts[c.name].cells.get(step) if c.name in layouts and c.name in names else None for c, _ in cells]
        sources = {c: {view: lay.sources.get(step, "")} for c, lay in layouts.items()}
        out[step] = Pass(main.ctx, f"layout_factors_{step}_", libs, {view: vcells}, sources,
                         folder=out_dir / "layout_factors" / step, comment={view: factors.describe(step)})
    return out


def _logic_levels(libraries, cells, vtc: dict) -> tuple[list, list]:
    """Each netlist library without the cells whose static output, by their DC VTC at its supply
    and temperature (input at 0 and at vdd), lies farther than measure.LEVEL_FRAC x vdd from the
    rail its truth table says: near Vmin a gate pair keeps a positive SNM while one gate's output
    stops short of the rails, and NLDM tables of such an output would assume an edge it never
    makes. Returns (libraries with at least one cell left, [(library, cell, why)])."""
    kept, dropped = [], []
    for lb in libraries:
        if lb.view != "netlist":
            kept.append(lb)
            continue
        names = [c.name for c, _ in members(lb.spec, cells)]
        for name in names:
            th = vtc.get((lb.name, name))
            if th is None:
                continue
            # out_up_start: input at 0 V; out_up_end: input at vdd; whichever rail each should be
            lo, hi = sorted((th["out_up_start_v"], th["out_up_end_v"]))
            off = max(lo, lb.vdd_v - hi) / lb.vdd_v
            if off > LEVEL_FRAC:
                why = (f"not characterised at {lb.vdd_v:g} V: its static output (DC VTC, input at 0 and at vdd) is "
                       f"{1e3 * lo:.2f} mV and {1e3 * hi:.2f} mV, {100 * off:.2f} % of vdd from a rail (a logic level "
                       f"is within {100 * LEVEL_FRAC:g} %)")
                lb.excluded[name] = why
                dropped.append((lb.name, name, why))
        left = [n for n in names if n not in lb.excluded]
        if left:
            if lb.excluded:
                lb.spec = {**lb.spec, "cells": left}
            kept.append(lb)
    return kept, dropped


def _vtc(libraries, cells, view_cells, ctx: dict, runs: Path, errors: list) -> dict:
    """Switching thresholds of every cell at each netlist library's supply and temperature: its
    VTC swept up and down by DC sweep (hysteresis.switching_thresholds); a Schmitt trigger's
    two thresholds differ (dissertation section 2.1.4), a static gate's do not."""
    simulated = {cell.name: v for (cell, _), v in zip(cells, view_cells["netlist"])}
    jobs = [(lb, simulated[cell.name]) for lb in libraries if lb.view == "netlist"
            for cell, _ in members(lb.spec, cells) if simulated[cell.name] is not None]
    results = _parallel([(hysteresis.switching_thresholds, cell, ctx["kit"], ctx["corner"], lb.vdd_v, lb.temp_c,
                          runs / f"vtc_{lb.name}_{cell.name}", cfg.options_at(ctx["simulator"], lb.vdd_v))
                         for lb, cell in jobs])
    out = {}
    for r, (lb, cell) in zip(results, jobs):
        if isinstance(r, Exception):
            errors.append(str(r))
        else:
            out[(lb.name, cell.name)] = r
    return out


def _devices(config: dict, cells, ctx: dict, runs: Path, errors: list) -> DeviceResult | None:
    """The devices stage (devices/stage.py) on every distinct device of the cells, swept at the
    kit's nominal supply (its Liberty header's nom_voltage); None without [devices]."""
    if "devices" not in config:
        return None
    res = run_devices([cell for cell, _ in cells], config["devices"], ctx["kit"], ctx["corner"],
                      float(ctx["hdr"].attrs["nom_voltage"]), runs, ctx["options"], _parallel)
    errors.extend(res.errors)
    return res


def _write_libraries(p: Pass, cells, timings: dict, errors: list) -> list:
    """One Liberty per library of the pass with the cells that were measured (of p.only, if given;
    a cell that failed is left out and named in errors, a library with none is not written);
    returns those written. An extracted library holds the cells with a kit layout. A pass with a
    folder writes there (cleared first: a resumed run writes it again from the runs)."""
    if p.folder is not None and p.folder.exists():
        shutil.rmtree(p.folder)
    written = []
    for lb in p.libraries:
        cells_of = [(c, k) for c, k in members(lb.spec, cells) if p.only is None or c.name in p.only]
        if not cells_of:
            continue
        failed = [cell.name for cell, _ in cells_of if (lb.name, cell.name) not in timings]
        if len(failed) == len(cells_of):
            errors.append(f"{lb.name}: not written, every cell of it failed above")
            continue
        if failed:          # what was measured is kept: the library without them, and they are named
            errors.append(f"{lb.name}: written without {', '.join(failed)}, which failed above")
            cells_of = [(c, k) for c, k in cells_of if c.name not in failed]
            lb = dataclasses.replace(lb, excluded={**lb.excluded, **{n: "not characterised here: its runs failed "
                                                                     "(the run's errors name them)" for n in failed}})
        lb = dataclasses.replace(lb, path=p.folder / lb.path.name if p.folder is not None else lb.path,
                                 provenance=library_record(lb, cells_of, cells, p))
        written.append(lb)
        comment = p.comment.get(lb.view) or (
            "extracted: kit layout, Magic C parasitics, LVS-matched to our netlist, sa/sb from its GDS"
            if lb.view == "extracted" else "transistor netlist, no parasitics; each cell's device parameters: its "
            "cell[...].device_params below")
        write_liberty(lb.path, name=lb.name, hdr=p.ctx["hdr"], corner=p.ctx["corner"], vdd_v=lb.vdd_v,
                      temp_c=lb.temp_c, comment=comment,
                      cells=[LibCell(cell, timings[(lb.name, cell.name)], *p.ctx["areas"][cell.name])
                             for cell, kit_cell in cells_of],
                      provenance=lb.provenance,
                      notes=[f"{c.name}: {lb.conditions[c.name].label}" for c, _ in cells_of]
                      + [f"{name}: {why}" for name, why in lb.excluded.items()])
    return written


def library_record(lb: Library, cells_of, cells, p: Pass) -> dict:
    """The provenance record of one library (provenance/record.py): its corner, supply,
    temperature and view, the models, simulator, bench settings, kit header, the deck templates
    its cells went through, and each cell's netlist as simulated and where its device
    parameters come from."""
    ctx = p.ctx
    simulated = {cell.name: vcell for (cell, _), vcell in zip(cells, p.view_cells[lb.view])}
    return record.library(view=lb.view, corner=ctx["corner"], vdd_v=lb.vdd_v, temp_c=lb.temp_c,
                          models_lib=ctx["kit"].models_lib, models_set=ctx["model_set"],
                          options=cfg.options_at(ctx["simulator"], lb.vdd_v),
                          settings=measure_settings(ctx["steps_per_run"]), header=ctx["kit"].header_liberty,
                          decks=["nldm.sp.j2"], netlists={c.name: simulated[c.name].netlist for c, _ in cells_of},
                          cell_decks={c.name: ["chain.sp.j2"] for c, kit_cell in cells_of   # fanout-ranged
                                      if lb.spec["index"] == "fanout" or kit_cell is None},
                          device_params={c.name: p.sources.get(c.name, {}).get(lb.view, "") for c, _ in cells_of})


def devices_record(devices: DeviceResult, ctx: dict) -> dict:
    """The provenance record of the devices stage (library devices__<corner>)."""
    return record.library(view="devices", corner=ctx["corner"], vdd_v=devices.vdd_v,
                          temp_c=sorted({t for ts in devices.temps.values() for t in ts}),
                          models_lib=ctx["kit"].models_lib, options=device_options(ctx["options"]),
                          settings={}, header=ctx["kit"].header_liberty, decks=["device_sweeps.sp.j2"],
                          netlists={})


def vmin_record(corner: str, temp_c: float, by_cell: dict, ctx: dict) -> dict:
    """The provenance record of the Vmin stage at one (corner, temperature) (library
    vmin__<corner>_<temp>): its options (gmin), its scan and bisection limits, the deck."""
    options = next(iter(by_cell.values())).options
    return record.library(view="vmin", corner=corner, vdd_v=f"scan {max(vmin_stage.SCAN_V):g}..{min(vmin_stage.SCAN_V):g}",
                          temp_c=temp_c, models_lib=ctx["kit"].models_lib, models_set=ctx["model_set"], options=options,
                          settings={"vmin.tol_v": vmin_stage.VMIN_TOL_V, "vmin.max_bisect": vmin_stage.MAX_BISECT,
                                    "vmin.snm_res_v": vmin_stage.SNM_RES_V, "vmin.vtc_steps": vmin_stage.VTC_STEPS,
                                    "vmin.bench_steps": vmin_stage.BENCH_STEPS,
                                    "vmin.vtc_step_max_v": vmin_stage.VTC_STEP_MAX_V},
                          header=ctx["kit"].header_liberty, decks=[vmin_stage.TEMPLATE],
                          netlists={c: r.netlist for c, r in by_cell.items()})


def _vmin_reports(res: JobResult, report_dir: Path) -> list[str]:
    """report/vmin.tsv (its rows join the baseline), vmin_pins.tsv, the SNM and butterfly PNGs,
    and the FO4 delay against supply from the netlist libraries (with the QA check that it
    rises at every step down); the summary's lines."""
    results = [r for by_cell in res.vmin.values() for r in by_cell.values()]
    lines = []
    if results:
        path = vmin_report.write_tsv(results, report_dir, {k: v for k, v in res.provenance.items()
                                                           if k.startswith("vmin__")})
        res.rows += vmin_report.baseline_rows(path)
        vmin_report.plot_snm_vs_vdd(results, report_dir)
        inv = res.vmin.get((res.config_corner, vmin_stage.BUTTERFLY_TEMP_C), {}).get("gbw_inv_1")
        if inv is not None:
            vmin_report.plot_butterflies(inv, report_dir)
        lines += vmin_report.summary_lines(results)
    lines += [f"  vmin library: {n}" for n in res.vmin_notes]
    lines += [f"  {lib} {cell}: {why}" for lib, cell, why in res.not_characterised]
    fo4 = {lb.vdd_v: fo4_delay_s(lb.path) for lb in res.libraries
           if lb.view == "netlist" and FO4_CELL in lb.conditions}
    if len(fo4) > 1:
        vmin_report.plot_fo4(fo4, report_dir)
        bad = monotonic_failures(fo4)
        lines += [f"  FO4 ({FO4_CELL}): " + ", ".join(f"{v:g} V {d:.4g} s" for v, d in sorted(fo4.items(), reverse=True))]
        lines += [f"  QA: {b}" for b in bad]
    return lines


def _sensitivity(config: dict, ctx: dict, out_dir: Path) -> list[tuple]:
    """[(change, variant ctx, its run folders' prefix, folder of its Liberty files)] of the config's
    [sensitivity]: each change is one variant of the simulator settings, run on its cells at the
    main job's points."""
    out = []
    for k, change in enumerate(config.get("sensitivity", {}).get("changes", []), start=1):
        sim = cfg.variant(config, change)["simulator"]
        slug = f"{k}_" + re.sub(r"[^A-Za-z0-9.+-]+", "_", change.split("simulator.", 1)[-1])
        out.append((change, {**ctx, "options": sim["options"], "simulator": sim, "steps_per_run": sim["steps_per_run"]},
                    f"sensitivity_{slug}_", out_dir / "sensitivity" / slug))
    return out


class JobError(RuntimeError):
    """Some runs failed; everything that did not depend on them was written (result.libraries)."""

    def __init__(self, result: JobResult, errors: list[str]):
        super().__init__(f"{len(errors)} failure(s); written: "
                         f"{[str(lb.path) for lb in result.libraries]}\n" + "\n".join(errors))
        self.result = result
        self.errors = errors


def kit_label(lib: Library, model_set: str) -> str:
    """A library's label in the kit comparison: '<view> <vdd> V, <model set> models' (the view
    first: it selects the gate bound)."""
    return f"{lib.view} {lib.vdd_v:.2f} V, {model_set} models"


def _layout_factors(res: JobResult, config: dict, ref_lib: Path, cells: list, medians: dict) -> list[str]:
    """report/layout_factors.txt (layoutparams/factors.py) for [kit_compare] factor_cells; the
    summary's lines (the effects at 1.80 V, or none)."""
    names = (config.get("kit_compare") or {}).get("factor_cells")
    if not names:
        return []
    kit_cells = dict((c.name, k) for c, k in cells)
    got = {}
    # the netlist and extracted steps: the main job's libraries and the other model sets' reruns
    compared = [(lib, res.model_set) for lib in res.libraries if lib.spec["index"] == "kit"]
    compared += [(lib, s) for s, libs in res.kit_compare.items() for lib in libs]
    for lib, s in compared:
        for name in names:
            m = medians.get(f"{kit_label(lib, s)} {name}")
            if m is not None:
                got[(name, lib.view, s)] = m
    for step, libs in res.factors.items():
        for lib in libs:
            for name in names:
                if name in lib.conditions:
                    got[(name, step, res.model_set)] = median_abs(relative_errors(lib.path, name, ref_lib,
                                                                                  kit_cells[name]))
    sets = [res.model_set] + [s for s in res.kit_compare if s != res.model_set]
    lines = factors.write(got, names, sets, res.model_set, res.out_dir / "report")
    return [f"layout factors: report/{factors.REPORT} ({', '.join(names)}; {len(got)} of "
            f"{len(names) * (len(factors.STEPS) + 2 * (len(sets) - 1))} steps measured)"]


def write_reports(res: JobResult, config: dict, ref_lib: Path, cells: list) -> None:
    """baseline.tsv (every table point, index value and pin capacitance), kit comparison (text + PNG),
    report/summary.txt."""
    out = res.out_dir
    res.rows = [r for lib in res.libraries for r in baseline.load_rows(lib.path)]
    device_lines = []
    if res.devices is not None:
        written = device_report.write_outputs(res.devices, [cell for cell, _ in cells],
                                              sorted({lb.vdd_v for lb in res.libraries}), out / "report",
                                              res.provenance.get(device_report.library(res.devices.corner)),
                                              {(c, corner, temp): r for (corner, temp), by_cell in res.vmin.items()
                                               for c, r in by_cell.items()})
        res.rows += baseline.load_rows(out / "report" / device_report.DEVICES_TSV)
        device_lines = device_report.summary_lines(res.devices, written)
    vmin_lines = _vmin_reports(res, out / "report")
    baseline.write_baseline(res.rows, out / "baseline.tsv", res.provenance)
    sensitivity_lines = []
    if res.sensitivity:
        tol = baseline.load_tolerances()
        drifts = [d for change, libs in res.sensitivity
                  for d in sensitivity.drifts(change, res.rows, [r for lb in libs for r in baseline.load_rows(lb.path)],
                                              tol)]
        sensitivity_lines = sensitivity.write(drifts, config["sensitivity"]["cells"] or [c.name for c, _ in cells],
                                              out / "report")
    # every cell of each kit-index library, under the run's model set and each other one of
    # [kit_compare]; one without a kit counterpart is listed as such
    items = [(kit_label(lib, res.model_set), lib.path, cell.name, ref_lib, kit_cell)
             for lib in res.libraries if lib.spec["index"] == "kit" for cell, kit_cell in members(lib.spec, cells)]
    items += [(kit_label(lib, name), lib.path, cell.name, ref_lib, kit_cell)
              for name, libs in res.kit_compare.items() for lib in libs
              for cell, kit_cell in members(lib.spec, cells) if cell.name in lib.conditions]
    medians = write_kit_comparison(items, out / "report", no_layout=no_layout(cells)) if items else {}
    factor_lines = _layout_factors(res, config, ref_lib, cells, medians)
    (out / "report").mkdir(parents=True, exist_ok=True)
    vtc_lines = ["# VTC switching thresholds: the input swept up (0 -> vdd) and down (vdd -> 0) by DC sweep,"
                 " output at vdd/2 (hysteresis.py)",
                 "library\tcell\tvdd_v\tup_v\tdown_v\thysteresis_v\thysteresis_pct_vdd"]
    vtc_lines += [f"{lib}\t{cell}\t{lb.vdd_v:g}\t{r['up_v']:.6f}\t{r['down_v']:.6f}\t{r['hysteresis_v']:.6f}\t"
                  f"{100 * r['hysteresis_v'] / lb.vdd_v:.2f}"
                  for lb in res.libraries for (lib, cell), r in res.vtc.items() if lib == lb.name]
    (out / "report" / "vtc.txt").write_text("\n".join(vtc_lines) + "\n")
    reused, folders = res.counts.get("reused", 0), sum(res.counts.values())
    lines = [f"guardbandwatch run: {len(res.libraries)} Liberty files, {res.ngspice_runs} ngspice processes"
             + (f", {reused} of {folders} run folders reused" if reused else "") + f", wall {res.wall_s:.1f} s"]
    lines += [f"  {lib.path.relative_to(out)}" for lib in res.libraries]
    lines += [f"  LVS {cell}: {r.describe()}" for cell, r in res.lvs.items()]
    if any(lib.view == "extracted" for lib in res.libraries):
        lines += [f"  {cell}: no layout (no kit counterpart): not in the extracted library" for cell in no_layout(cells)]
    lines += [f"  vs kit, {label}: " + ", ".join(f"{k} {100 * v:.1f} %" for k, v in m.items())
              for label, m in medians.items()]
    lines += [f"  VTC {lib} {cell}: up {1e3 * r['up_v']:.1f} mV, down {1e3 * r['down_v']:.1f} mV, hysteresis "
              f"{1e3 * r['hysteresis_v']:.1f} mV" for (lib, cell), r in res.vtc.items()
              if abs(r["hysteresis_v"]) > 1e-3]
    lines += [f"  {ln}" for ln in factor_lines]
    lines += vmin_lines
    lines += device_lines if res.devices is not None else ["  devices: not run (no [devices] in the config)"]
    lines += [f"  {ln}" for ln in sensitivity_lines]
    res.summary = lines
    (out / "report" / "summary.txt").write_text("\n".join(lines) + "\n")
