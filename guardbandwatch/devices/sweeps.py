"""Devices of the cells, and the DC sweeps that measure them.

The device set is read from the cell netlists: one entry per distinct (model, W, L), whatever
cells and instances share it. One ngspice deck per (corner, device class = model) holds every
device of the class on its own drain and bulk sources (decks/device_sweeps.sp.j2) and runs the
sweeps in one session: per temperature, Id-Vg at each Vds (gate from below the off state to the
supply in 5 mV steps) and Id-Vd at several Vg. A PMOS is driven with negated voltages; every
voltage and current here is a magnitude.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
import pandas as pd

from ..cells import Cell
from ..kit import Kit
from ..provenance.record import deck_inputs
from ..runs import run_ngspice

VG_START_V = -0.2          # Id-Vg starts with the gate 0.2 V beyond off: the floor is leakage only
VG_STEP_V = 5e-3           # 5 mV
VDS_LOW_V = 0.05           # the chapter's low-Vds definition of n
VDS_DIBL_V = 0.40          # eta from the shift between VDS_LOW_V and this
# Further Vds of Id-Vg fits, so that the model over Vds (each fit's parameters, interpolated in
# Vds: devices/playback.py) follows DIBL, which is not linear in Vds above 0.4 V: with fits at
# 0.05, 0.4 and 1.8 V only, the Id-Vd playback of nfet_01v8 w0.65 l0.15 missed by -14 % at 1.0 V.
VDS_LADDER_V = (0.1, 0.2, 0.7, 1.0, 1.4)
VG_IDVD_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.9, 1.2, 1.5, 1.8)   # Id-Vd curves, up to the supply
VD_STEP_V = 5e-3
# Precision of the device decks, unless the config's simulator options set the same name: with
# ngspice's default abstol of 1e-12 A, Newton stops up to 0.4 % off at 1e-10 A, which read the
# steepest slope of nfet_01v8 w0.65 l0.15 as 81.2 mV/dec instead of 85.8 (n_S 1.364 vs 1.443).
DEVICE_OPTIONS = {"abstol": 1e-18}


def deck_options(options: dict | None) -> dict:
    """The simulator options the device decks run with: DEVICE_OPTIONS, then the config's."""
    return {**DEVICE_OPTIONS, **(options or {})}


class DeviceError(RuntimeError):
    """A device, its deck or its fit failed: names the cell and device, or the device and sweep."""


@dataclass(frozen=True)
class DeviceKind:
    """One distinct device (model, W, L) and the cell instances that use it."""

    model: str
    w_um: float
    l_um: float
    used_by: tuple          # ("gbw_inv_1.XMN", ...)

    @property
    def is_nmos(self) -> bool:
        return "nfet" in self.model

    @property
    def sign(self) -> int:
        """+1 NMOS, -1 PMOS: the deck's voltages are sign x the magnitudes."""
        return 1 if self.is_nmos else -1

    @property
    def name(self) -> str:
        """nfet_01v8_w0.65_l0.15: the model without the kit prefix, W and L in um."""
        return f"{short_model(self.model)}_w{self.w_um:g}_l{self.l_um:g}"


@dataclass(frozen=True)
class Sweep:
    """One DC sweep of a deck: kind 'id_vg' (Vg swept at Vds = bias_v) or 'id_vd' (Vd swept at
    Vg = bias_v), magnitudes; `devices` are positions in the deck's device list."""

    kind: str
    temp_c: float
    bias_v: float
    start_v: float
    stop_v: float
    step_v: float
    devices: tuple

    @property
    def points(self) -> int:
        return round((self.stop_v - self.start_v) / self.step_v) + 1


@lru_cache(maxsize=4)
def short_model(model: str) -> str:
    """The model without the kit prefix: sky130_fd_pr__nfet_01v8 -> nfet_01v8 (names files and rows)."""
    return model.split("__", 1)[-1]


def kit_models(models_lib: Path, corner: str) -> frozenset:
    """Names of the subcircuits (the sky130_fd_pr devices) that the corner section of the kit's
    model library defines, through every file it includes."""
    files = deck_inputs(f".lib {models_lib} {corner}\n", Path(models_lib).parent)
    sub = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)
    return frozenset(m for f in files if f.is_file() for m in sub.findall(f.read_text(errors="replace")))


def device_set(cells: list[Cell], models: frozenset) -> tuple[list[DeviceKind], list[str]]:
    """(the distinct devices of the cells, sorted by model, L, W; one error per instance whose
    model the kit lacks, naming cell and device)."""
    found: dict[tuple, list[str]] = {}
    errors = []
    for cell in cells:
        for d in cell.devices:
            if d.model not in models:
                errors.append(f"cell {cell.name} device {d.name}: model {d.model} is not in the kit's "
                              f"model library (no .subckt {d.model} in its corner section)")
                continue
            found.setdefault((d.model, d.w_um, d.l_um), []).append(f"{cell.name}.{d.name}")
    kinds = [DeviceKind(m, w, l, tuple(u)) for (m, w, l), u in found.items()]
    return sorted(kinds, key=lambda k: (k.model, k.l_um, k.w_um)), errors


def find_device(kinds: list[DeviceKind], cell: str, device: str) -> DeviceKind | None:
    """The device kind of instance `device` of cell `cell`."""
    return next((k for k in kinds if f"{cell}.{device}" in k.used_by), None)


def vds_list(vdd_v: float) -> tuple:
    """The Vds of the Id-Vg sweeps: the chapter's low Vds, the DIBL point, the supply, and the
    ladder between them (those below the supply)."""
    return tuple(sorted({VDS_LOW_V, VDS_DIBL_V, float(vdd_v), *(v for v in VDS_LADDER_V if v < vdd_v)}))


def plan(kinds: list[DeviceKind], temps: dict, vdd_v: float, offset_v: float = 0.0,
         idvd: dict | None = None) -> list[Sweep]:
    """The sweeps of one deck, devices `kinds` (one class), temps {kind: [temp_c]}.

    offset_v = 0: the measured sweeps, Id-Vg from VG_START_V to vdd at each Vds and Id-Vd at
    VG_IDVD_V. offset_v = 2.5 mV (playback): Id-Vg on the points halfway between, and Id-Vd per
    device at its own Vg, idvd {(kind, temp): vg}, on the Vds points halfway between.
    """
    sweeps = []
    for t in sorted({t for k in kinds for t in temps[k]}):
        at = tuple(i for i, k in enumerate(kinds) if t in temps[k])
        for vds in vds_list(vdd_v):
            sweeps.append(Sweep("id_vg", t, vds, VG_START_V + offset_v, vdd_v - offset_v, VG_STEP_V, at))
        if idvd is None:
            sweeps += [Sweep("id_vd", t, vg, 0.0, vdd_v, VD_STEP_V, at) for vg in VG_IDVD_V if vg <= vdd_v + 1e-9]
        else:
            sweeps += [Sweep("id_vd", t, idvd[(kinds[i], t)], offset_v, vdd_v - offset_v, VD_STEP_V, (i,))
                       for i in at if (kinds[i], t) in idvd]
    return sweeps


def run_sweeps(kinds: list[DeviceKind], sweeps: list[Sweep], kit: Kit, corner: str, run_dir: Path,
               options: dict | None, what: str) -> pd.DataFrame:
    """Run one deck (one device class) and return its currents in long form: one row per
    (device, sweep point) with columns device, temp_c, kind, bias_v, v (the swept magnitude),
    vg_v, vds_v, id_a and ib_a (magnitudes)."""
    sign = kinds[0].sign
    if any(k.sign != sign or k.model != kinds[0].model for k in kinds):
        raise ValueError(f"{what}: one deck per device class; got {sorted({k.model for k in kinds})}")
    params = dict(kit=kit, corner=corner, model=kinds[0].model, sign=sign, devices=kinds, sweeps=sweeps,
                  options=deck_options(options))
    points = sum(len(s.devices) * s.points for s in sweeps)
    out = run_ngspice("device_sweeps.sp.j2", params, Path(run_dir), what=what, results="sweeps.txt", points=points)
    return read_sweeps(out, kinds, sweeps, what)


def read_sweeps(path: Path, kinds: list[DeviceKind], sweeps: list[Sweep], what: str) -> pd.DataFrame:
    """The deck's appended wrdata tables, one per sweep in order, as long-form rows."""
    blocks, cur = [], None
    for ln in Path(path).read_text().splitlines():
        tok = ln.split()
        if not tok:
            continue
        if not _is_number(tok[0]):
            cur = []
            blocks.append(cur)
            continue
        if cur is None:
            raise DeviceError(f"{what}: {path}: numbers before the first column header")
        cur.append([float(x) for x in tok])
    if len(blocks) != len(sweeps):
        raise DeviceError(f"{what}: {path}: {len(blocks)} sweep tables, expected {len(sweeps)}")
    frames = []
    for s, rows in zip(sweeps, blocks):
        a = np.asarray(rows, float)
        n = s.points
        if a.shape != (n, 1 + 2 * len(s.devices)):
            raise DeviceError(f"{what}: {path}: sweep {s.kind} at {s.temp_c:g} C, bias {s.bias_v:g} V: "
                              f"table of shape {a.shape}, expected ({n}, {1 + 2 * len(s.devices)})")
        for c, k in enumerate(s.devices):
            sign = kinds[k].sign
            v = np.round(sign * a[:, 0], 9)
            frames.append(pd.DataFrame({
                "device": kinds[k].name, "temp_c": s.temp_c, "kind": s.kind, "bias_v": s.bias_v, "v": v,
                "vg_v": v if s.kind == "id_vg" else s.bias_v, "vds_v": s.bias_v if s.kind == "id_vg" else v,
                "id_a": sign * a[:, 1 + 2 * c], "ib_a": np.abs(a[:, 2 + 2 * c])}))
    return pd.concat(frames, ignore_index=True)


def curve(df: pd.DataFrame, device: str, temp_c: float, kind: str, bias_v: float) -> pd.DataFrame:
    """One sweep of one device from a deck's long-form rows."""
    g = df[(df["device"] == device) & (df["temp_c"] == temp_c) & (df["kind"] == kind)
           & np.isclose(df["bias_v"], bias_v, rtol=0, atol=1e-9)]
    return g.sort_values("v")


def _is_number(s: str) -> bool:
    try:
        float(s)
        return True
    except ValueError:
        return False
