"""Diffusion geometry of each transistor of a kit cell, read from the kit GDS with KLayout.

A gate is where poly crosses diffusion. Its channel length runs along the axis on which the
diffusion continues past the poly (the poly's own overhang runs along the width). For BSIM4's
length-of-diffusion (LOD) stress model a device's SA and SB are the distances from each gate
edge to the edge of the diffusion (OD), measured along the channel: the diffusion layer runs on
under a neighbouring gate of the same strip, so a stacked device's far side reaches through its
neighbours to the strip's end. Where the diffusion edge is not straight (and4_1's output NMOS
shares a strip that narrows), the gate is cut into slices of constant distance and the slices
combine as BSIM4 combines them for a non-rectangular OD:

    1 / (SA + L/2) = sum_i (w_i / W) / (sa_i + L/2)       (the same for SB)

SD is the spacing to the next gate on the same diffusion (the shared diffusion between
fingers); BSIM4 reads it only for a multi-finger device (nf > 1), and Magic extracts one device
per finger, so it is recorded with each device but moves no current.

Layers (diff, poly) and the minimum diffusion extension past poly (rule poly.7) are read from
the kit's KLayout DRC deck: one source for both.
"""
from __future__ import annotations

import re
import threading
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb


class GeometryError(ValueError):
    """The layout does not give a device's geometry (no gate at its position, a bad deck)."""


@dataclass(frozen=True)
class Slice:
    """A strip of the gate across its width where both diffusion edges are straight."""

    w_um: float
    sa_um: float
    sb_um: float


@dataclass(frozen=True)
class Gate:
    """One gate of a cell: where it is, its size, and its diffusion on each side."""

    x_um: float          # the gate's centre, cell coordinates
    y_um: float
    w_um: float
    l_um: float
    axis: str            # "x" or "y": the channel length's direction (sa toward -axis, sb toward +axis)
    sa_um: float         # BSIM4 LOD, effective over the slices (module docstring)
    sb_um: float
    sd_um: float         # spacing to the nearest gate on the same diffusion; 0 without one
    slices: tuple        # (Slice, ...) along the width

    def describe(self) -> str:
        cuts = "" if len(self.slices) == 1 else " from " + ", ".join(
            f"{s.w_um:g} um wide at sa {s.sa_um:g} / sb {s.sb_um:g}" for s in self.slices)
        return (f"gate at ({self.x_um:g}, {self.y_um:g}) um, channel along {self.axis}: "
                f"sa {self.sa_um:.4g} um, sb {self.sb_um:.4g} um{cuts}"
                + (f", sd {self.sd_um:g} um" if self.sd_um else ""))


# ---------------------------------------------------------------- the kit's DRC deck

_LAYER = re.compile(r"^\s*(\w+)\s*=\s*(?:input|polygons)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.M)
_POLY7 = re.compile(r"diff\.enclosing\(gate,\s*([0-9.]+)[^\n]*output\(\"poly\.7\"")


def drc_layers(deck: Path) -> dict[str, tuple[int, int]]:
    """{"diff": (layer, datatype), "poly": (...)} as the kit's KLayout DRC deck declares them."""
    found = {m.group(1): (int(m.group(2)), int(m.group(3))) for m in _LAYER.finditer(Path(deck).read_text())}
    missing = [n for n in ("diff", "poly") if n not in found]
    if missing:
        raise GeometryError(f"{deck}: no layer {' or '.join(missing)} declared (name = input(L, D))")
    return {n: found[n] for n in ("diff", "poly")}


def min_diffusion_extension_um(deck: Path) -> float:
    """Rule poly.7 of the kit's DRC deck: the minimum extension of diffusion past a gate (the
    source/drain length), what a cell without a kit layout is given on each side."""
    m = _POLY7.search(Path(deck).read_text())
    if not m:
        raise GeometryError(f"{deck}: no rule poly.7 (diff.enclosing(gate, ...)) to read the minimum "
                            "diffusion extension from")
    return float(m.group(1))


# ---------------------------------------------------------------- the layout

_LOCK = threading.Lock()       # the layout stage runs cells on threads: one KLayout reader at a time


@lru_cache(maxsize=4)
def _layout(gds: str, mtime_ns: int) -> kdb.Layout:
    ly = kdb.Layout()
    ly.read(gds)
    return ly


def _regions(gds: Path, cell: str, layers: dict) -> tuple[kdb.Region, kdb.Region, float]:
    gds = Path(gds)
    ly = _layout(str(gds), gds.stat().st_mtime_ns)
    if not ly.has_cell(cell):
        raise GeometryError(f"{gds.name}: no cell {cell}")
    top = ly.cell(cell)
    diff, poly = (kdb.Region(top.begin_shapes_rec(ly.layer(*layers[n]))) for n in ("diff", "poly"))
    diff.merge()
    poly.merge()
    return diff, poly, ly.dbu


def gates(gds: Path, cell: str, layers: dict) -> list[Gate]:
    """Every gate of a kit cell, in layout order (by x, then y)."""
    with _LOCK:
        return _gates(gds, cell, layers)


def _gates(gds: Path, cell: str, layers: dict) -> list[Gate]:
    diff, poly, dbu = _regions(gds, cell, layers)
    chan = (diff & poly).merged()
    boxes = [p.bbox() for p in chan.each()]
    for p, b in zip(chan.each(), boxes):
        if not p.is_box():
            raise GeometryError(f"{cell}: a gate at {b.center().x * dbu:g}, {b.center().y * dbu:g} um is not "
                                "a rectangle (a bent gate has no single W and L)")
    out = [_measure(b, boxes, diff, poly, dbu, cell) for b in boxes]
    return sorted(out, key=lambda g: (g.x_um, g.y_um))


def gate_at(all_gates: list[Gate], x_um: float, y_um: float, cell: str) -> Gate:
    """The gate that contains the point (Magic's device position)."""
    hit = [g for g in all_gates
           if abs(x_um - g.x_um) <= (g.l_um if g.axis == "x" else g.w_um) / 2 + 1e-6
           and abs(y_um - g.y_um) <= (g.w_um if g.axis == "x" else g.l_um) / 2 + 1e-6]
    if len(hit) != 1:
        raise GeometryError(f"{cell}: {len(hit)} gates contain the device position ({x_um:g}, {y_um:g}) um")
    return hit[0]


def _measure(b: kdb.Box, boxes: list, diff: kdb.Region, poly: kdb.Region, dbu: float, cell: str) -> Gate:
    # the channel runs along the axis on which diffusion (not poly) continues past the gate
    probe = 1
    sides_x = [kdb.Box(b.left - probe, b.bottom, b.left, b.top), kdb.Box(b.right, b.bottom, b.right + probe, b.top)]
    along_x = any(not (diff & kdb.Region(s)).is_empty() for s in sides_x)
    along_y = any(not (diff & kdb.Region(s)).is_empty() for s in
                  (kdb.Box(b.left, b.bottom - probe, b.right, b.bottom), kdb.Box(b.left, b.top, b.right, b.top + probe)))
    if along_x == along_y:
        raise GeometryError(f"{cell}: the gate at {b.center().x * dbu:g}, {b.center().y * dbu:g} um has diffusion "
                            f"past it on {'both axes' if along_x else 'neither axis'}")
    axis = "x" if along_x else "y"
    # work in (along, across) coordinates: along = channel length, across = width
    lo, hi = (b.left, b.right) if axis == "x" else (b.bottom, b.top)
    w_lo, w_hi = (b.bottom, b.top) if axis == "x" else (b.left, b.right)
    cuts = sorted({w_lo, w_hi} | {c for p in diff.each() for pt in p.each_point_hull()
                                  for c in [(pt.y if axis == "x" else pt.x)] if w_lo < c < w_hi})
    slices = []
    for a, c in zip(cuts, cuts[1:]):
        sa = lo - _reach(diff, axis, lo, (a, c), -1)
        sb = _reach(diff, axis, hi, (a, c), +1) - hi
        slices.append(Slice((c - a) * dbu, sa * dbu, sb * dbu))
    w, l = (w_hi - w_lo) * dbu, (hi - lo) * dbu
    sa_eff, sb_eff = (_effective([(s.w_um, getattr(s, k)) for s in slices], w, l) for k in ("sa_um", "sb_um"))
    # the nearest other gate on the same strip, across a shared diffusion
    gaps = []
    for o in boxes:
        if o == b:
            continue
        o_lo, o_hi = (o.left, o.right) if axis == "x" else (o.bottom, o.top)
        ow_lo, ow_hi = (o.bottom, o.top) if axis == "x" else (o.left, o.right)
        if min(ow_hi, w_hi) <= max(ow_lo, w_lo):
            continue
        if o_lo >= hi:            # toward +axis: on the strip if the diffusion reaches it in every slice
            gap, reach = (o_lo - hi) * dbu, [s.sb_um for s in slices]
        elif o_hi <= lo:
            gap, reach = (lo - o_hi) * dbu, [s.sa_um for s in slices]
        else:
            continue
        if min(reach) >= gap:
            gaps.append(gap)
    c = b.center()
    return Gate(round(c.x * dbu, 6), round(c.y * dbu, 6), round(w, 6), round(l, 6), axis,
                round(sa_eff, 6), round(sb_eff, 6), round(min(gaps), 6) if gaps else 0.0,
                tuple(Slice(round(s.w_um, 6), round(s.sa_um, 6), round(s.sb_um, 6)) for s in slices))


def _reach(diff: kdb.Region, axis: str, start: int, strip: tuple[int, int], sign: int) -> int:
    """How far the diffusion runs from `start` along `axis` (direction sign) within the strip
    (across-coordinates a..c, where its cross-section is constant): the coordinate of its edge,
    through neighbouring gates (the diffusion runs on under them)."""
    a, c = strip
    box = (kdb.Box(-10**9, a, 10**9, c) if axis == "x" else kdb.Box(a, -10**9, c, 10**9))
    spans = [(bb.left, bb.right) if axis == "x" else (bb.bottom, bb.top)
             for bb in (p.bbox() for p in (diff & kdb.Region(box)).merged().each())]
    span = [s for s in spans if s[0] <= start <= s[1]]
    if len(span) != 1:
        raise GeometryError(f"no diffusion at the gate edge {start} (strip {a}..{c})")
    return span[0][0] if sign < 0 else span[0][1]


def _effective(slices: list[tuple[float, float]], w_um: float, l_um: float) -> float:
    """SA (or SB) of a gate from its slices, BSIM4's average for a non-rectangular OD."""
    inv = sum(w / w_um / (s + l_um / 2) for w, s in slices)
    return 1 / inv - l_um / 2
