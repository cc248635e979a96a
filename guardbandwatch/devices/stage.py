"""The devices stage: every distinct device of the cells, swept, fitted, played back.

    device set (cell netlists) -> one sweep deck per device class -> fits per (device,
    temperature, Vds) -> S_min, n_S, eta -> one playback deck per class -> rows

Run by the main job when the config has a [devices] table (flow._devices); its outputs are
written by devices/report.py. A device, deck or fit that fails is one error naming it; the
rest goes on.
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from ..cells import Cell
from ..kit import Kit
from . import ekv, playback, sweeps as sw
from .fit import FitError, dibl_eta, fit_curve

BASE_TEMP_C = 27.0                 # the chapter's temperature, and the specification's (every device)
MODEL_TEMP_RANGE_C = (-40.0, 125.0)   # sky130 models are characterised here; outside is extrapolation


@dataclass
class DeviceResult:
    kinds: list                                   # DeviceKind, sorted
    temps: dict                                   # kind -> [temp_c]
    vdd_v: float
    corner: str
    measured: dict = field(default_factory=dict)  # model -> DataFrame (long form, sweeps.read_sweeps)
    unseen: dict = field(default_factory=dict)    # model -> DataFrame of the playback deck
    fits: dict = field(default_factory=dict)      # (kind, temp_c, vds_v) -> Fit
    eta: dict = field(default_factory=dict)       # (kind, temp_c) -> (eta, current A)
    played: dict = field(default_factory=dict)    # (kind, temp_c, vds_v) -> playback.errors_of dict
    idvd: dict = field(default_factory=dict)      # (kind, temp_c) -> (vg_v, errors dict)
    errors: list = field(default_factory=list)
    ngspice_runs: int = 0
    wall_s: float = 0.0


def temperatures(kinds: list, spec: dict) -> dict:
    """kind -> sorted temperatures: spec['temps_c'] for every device, and each
    spec['temperatures'] entry's temps_c for the device kind of its (cell, device)."""
    temps = {k: set(spec["temps_c"]) for k in kinds}
    for e in spec.get("temperatures", []):
        k = sw.find_device(kinds, e["cell"], e["device"])
        if k is not None:               # None: its model is unknown, already an error
            temps[k] |= set(e["temps_c"])
    return {k: sorted(float(t) for t in ts) for k, ts in temps.items()}


def classes(kinds: list) -> dict:
    """model -> its device kinds (one deck each)."""
    out: dict = {}
    for k in kinds:
        out.setdefault(k.model, []).append(k)
    return out


def run_devices(cells: list[Cell], spec: dict, kit: Kit, corner: str, vdd_v: float, run_dir: Path,
                options: dict | None, parallel) -> DeviceResult:
    """The stage on the cells' devices (spec: the config's [devices]); `parallel` runs
    [(fn, *args)] on the job's worker threads and returns each result or exception."""
    t0 = time.monotonic()
    kinds, errors = sw.device_set(cells, sw.kit_models(kit.models_lib, corner))
    res = DeviceResult(kinds, temperatures(kinds, spec), float(vdd_v), corner, errors=errors)
    by_class = classes(kinds)
    what = {m: f"devices {sw.short_model(m)} ({len(ks)} devices), corner {corner}" for m, ks in by_class.items()}
    plans = {m: sw.plan(ks, res.temps, vdd_v) for m, ks in by_class.items()}
    done = parallel([(sw.run_sweeps, ks, plans[m], kit, corner, Path(run_dir) / f"devices_{sw.short_model(m)}", options,
                      f"{what[m]} sweeps") for m, ks in by_class.items()])
    res.ngspice_runs += len(done)
    for m, r in zip(by_class, done):
        if isinstance(r, Exception):
            res.errors.append(str(r))
        else:
            res.measured[m] = r
            _fit_class(res, by_class[m], r)
    # playback: per class whose every Id-Vd gate could be placed
    idvd, runs = {}, []
    for m, ks in by_class.items():
        if m not in res.measured:
            continue
        gates = {(k, t): playback.vg_for_idvd(res.fits[(k, t, res.vdd_v)])
                 for k in ks for t in res.temps[k] if (k, t, res.vdd_v) in res.fits}
        idvd.update(gates)
        runs.append((m, sw.plan(ks, res.temps, vdd_v, offset_v=playback.OFFSET_V, idvd=gates)))
    done = parallel([(sw.run_sweeps, by_class[m], p, kit, corner, Path(run_dir) / f"devices_{sw.short_model(m)}_playback",
                      options, f"{what[m]} playback") for m, p in runs])
    res.ngspice_runs += len(done)
    for (m, _), r in zip(runs, done):
        if isinstance(r, Exception):
            res.errors.append(str(r))
            continue
        res.unseen[m] = r
        for k in by_class[m]:
            for t in res.temps[k]:
                _play(res, k, t, r, idvd.get((k, t)))
    res.wall_s = time.monotonic() - t0
    return res


def _fit_class(res: DeviceResult, kinds: list, df: pd.DataFrame) -> None:
    for k in kinds:
        for t in res.temps[k]:
            for vds in sw.vds_list(res.vdd_v):
                what = f"device {k.name} ({', '.join(k.used_by[:2])}{', ...' if len(k.used_by) > 2 else ''}) " \
                       f"at {t:g} C, Vds {vds:g} V"
                c = sw.curve(df, k.name, t, "id_vg", vds)
                try:
                    res.fits[(k, t, vds)] = fit_curve(c["vg_v"], c["id_a"], c["ib_a"], vds, t, what)
                except FitError as e:
                    res.errors.append(str(e))
            low, high = (k, t, sw.VDS_LOW_V), (k, t, sw.VDS_DIBL_V)
            if low in res.fits and high in res.fits:
                try:
                    res.eta[(k, t)] = dibl_eta(*(_curve_of(df, res.fits[key], k, t) for key in (low, high)))
                except FitError as e:
                    res.errors.append(f"device {k.name} at {t:g} C: {e}")


def _curve_of(df: pd.DataFrame, f, k, t: float) -> tuple:
    """(vds, vg, id, ib, fit) of the measured Id-Vg curve behind fit f."""
    c = sw.curve(df, k.name, t, "id_vg", f.vds_v)
    return f.vds_v, c["vg_v"].to_numpy(), c["id_a"].to_numpy(), c["ib_a"].to_numpy(), f


def _play(res: DeviceResult, k, t: float, df: pd.DataFrame, vg_idvd: float | None) -> None:
    for vds in sw.vds_list(res.vdd_v):
        f = res.fits.get((k, t, vds))
        if f is not None:
            c = sw.curve(df, k.name, t, "id_vg", vds)
            res.played[(k, t, vds)] = playback.unseen_id_vg(f, c["vg_v"], c["id_a"], c["ib_a"])
    fits = [res.fits[(k, t, v)] for v in sw.vds_list(res.vdd_v) if (k, t, v) in res.fits]
    if vg_idvd is not None and len(fits) >= 2:
        c = sw.curve(df, k.name, t, "id_vd", vg_idvd)
        res.idvd[(k, t)] = (vg_idvd, playback.unseen_id_vd(fits, vg_idvd, c["vds_v"], c["id_a"], c["ib_a"]))


def extrapolated(temp_c: float) -> bool:
    """Outside the kit models' characterised -40..125 C: the model extrapolates."""
    return not MODEL_TEMP_RANGE_C[0] <= temp_c <= MODEL_TEMP_RANGE_C[1]


def n_s(res: DeviceResult, key: tuple) -> float:
    """n_S = S_min / (2.3 UT) (1.52) of the curve behind fit `key`."""
    return ekv.n_from_slope(res.fits[key].s_min_mv_dec, ekv.ut_v(key[1]))
