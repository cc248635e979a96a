"""Device parameters from the layout, attached to the netlists the bench simulates.

Magic's sky130 extraction writes each device's W, L and junction area and perimeter (ad, as,
pd, ps) but no diffusion stress parameters, so BSIM4's length-of-diffusion effect stays off
(sa = sb = 0) and Netgen's LVS never looks at them. Here:

- extracted(...)   the extracted netlist, after LVS, with each device's sa, sb, sd measured
                   from the GDS (geometry.py); a device is found by its position in Magic's
                   .ext file, matched to its netlist line by model, W, L, gate and terminals;
- plain(...)       our transistor netlist with ad/as/pd/ps and sa/sb/sd of the layout device
                   each of our devices corresponds to (the same net mapping LVS proves);
- minimum(...)     our netlist for a cell with no kit layout: every device given the kit's
                   minimum diffusion extension past the gate (rule poly.7) on both sides, and
                   junctions of that length (as = W x ext, ps = 2 (W + ext), Magic's convention).

Every value is written on the device line and cited in a comment line above it.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..cells import Cell, device_correspondence
from . import geometry

LAYOUT_KEYS = ("ad", "as", "pd", "ps")      # junctions: Magic's extraction
LOD_KEYS = ("sa", "sb", "sd")               # diffusion stress: measured here


class AnnotateError(ValueError):
    """A device of the netlist cannot be given its layout parameters (named)."""


@dataclass(frozen=True)
class LayoutDevice:
    """One device of an extracted netlist with what the layout gives it."""

    name: str              # its netlist instance (X0 ...)
    model: str
    nodes: tuple           # d g s b
    params: dict           # as Magic wrote them: ad, as, pd, ps, w, l (microns)
    gate: geometry.Gate


# Magic .ext: device msubckt MODEL llx lly urx ury l=.. w=.. "sub" "gate" glen gattr "t1" len a,p "t2" len a,p
_EXT_DEVICE = re.compile(r'^device\s+msubckt\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$')
_EXT_TERM = re.compile(r'"([^"]*)"\s+(-?\d+)\s+(\S+)')
_EXT_SCALE = re.compile(r"^scale\s+(\d+)\s+(\d+)\s+(\d+)", re.M)
_PARAM = re.compile(r"(\w+)=(\S+)")


def _ext_devices(ext: Path) -> list[dict]:
    """Devices of Magic's .ext: model, position (um, the centre of Magic's marker), w, l (um),
    gate net and the two diffusion terminals (net, area um2, perimeter um)."""
    text = Path(ext).read_text()
    m = _EXT_SCALE.search(text)
    if not m:
        raise AnnotateError(f"{ext}: no scale line")
    unit_um = int(m.group(3)) * 1e-8          # lscale: 1e-8 um per unit (w=130 -> 0.65 um at 500000)
    out = []
    for ln in text.splitlines():
        d = _EXT_DEVICE.match(ln)
        if not d:
            continue
        model, llx, lly, urx, ury, rest = d.groups()
        params = {k: int(v) * unit_um for k, v in _PARAM.findall(rest.split('"', 1)[0])}
        terms = _EXT_TERM.findall(rest)    # the substrate's name stands alone, then gate, two diffusions
        if len(terms) != 3:
            raise AnnotateError(f"{ext}: device line not understood: {ln}")
        sd = []
        for net, _, attrs in terms[1:]:
            a, p = (int(v) for v in attrs.split(","))
            sd.append((net, round(a * unit_um ** 2, 6), round(p * unit_um, 6)))
        out.append(dict(model=model, x_um=(int(llx) + int(urx)) / 2 * unit_um,
                        y_um=(int(lly) + int(ury)) / 2 * unit_um, w=round(params["w"], 6),
                        l=round(params["l"], 6), gate=terms[0][0], sd=tuple(sorted(sd))))
    return out


def _spice_devices(spice_text: str) -> list[tuple[str, tuple, str, dict]]:
    """(name, (d, g, s, b), model, params) of every X line."""
    out = []
    for ln in spice_text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] in "Xx" and len(tok) >= 6:
            params = {k.lower(): float(v) for k, v in _PARAM.findall(ln)}
            out.append((tok[0], tuple(tok[1:5]), tok[5], params))
    return out


def _same_junctions(a, b) -> bool:
    """The same (net, area, perimeter) pairs; ext2spice writes 5 significant digits."""
    return len(a) == len(b) and all(x[0] == y[0] and abs(x[1] - y[1]) <= 1e-4 * max(abs(x[1]), 1e-9)
                                    and abs(x[2] - y[2]) <= 1e-4 * max(abs(x[2]), 1e-9) for x, y in zip(a, b))


def layout_devices(spice: Path, ext: Path, gds: Path, gds_cell: str, layers: dict) -> list[LayoutDevice]:
    """Every device of Magic's extracted netlist with its gate geometry from the GDS."""
    gates = geometry.gates(gds, gds_cell, layers)
    ext_devs = _ext_devices(ext)
    out = []
    for name, nodes, model, p in _spice_devices(Path(spice).read_text()):
        d, g, s, _ = nodes
        key = (model, round(p["w"], 6), round(p["l"], 6), g)
        sd = sorted(((d, p["ad"], p["pd"]), (s, p["as"], p["ps"])))
        hits = [e for e in ext_devs if (e["model"], e["w"], e["l"], e["gate"]) == key and _same_junctions(e["sd"], sd)]
        if not hits:
            raise AnnotateError(f"{gds_cell}: device {name} ({model} w={p['w']:g} l={p['l']:g}, gate {g}) is "
                                f"not in Magic's {Path(ext).name}")
        # identical devices (same nets, sizes and junctions) are interchangeable; take them in order
        e = hits[0]
        ext_devs.remove(e)
        gate = geometry.gate_at(gates, e["x_um"], e["y_um"], gds_cell)
        if abs(gate.w_um - p["w"]) > 1e-6 or abs(gate.l_um - p["l"]) > 1e-6:
            raise AnnotateError(f"{gds_cell}: device {name} is w={p['w']:g} l={p['l']:g} um in the netlist, "
                                f"the GDS gate at ({gate.x_um:g}, {gate.y_um:g}) um is w={gate.w_um:g} l={gate.l_um:g}")
        out.append(LayoutDevice(name, model, nodes, {k: p[k] for k in ("w", "l", *LAYOUT_KEYS)}, gate))
    return out


def _with(line: str, values: dict) -> str:
    """A device line with these parameters set (replacing any it has)."""
    line = re.sub(r"\s+(" + "|".join(values) + r")=\S+", "", line)
    return line + "".join(f" {k}={v:.6g}" for k, v in values.items())


def _lod(gate: geometry.Gate) -> dict:
    return {"sa": gate.sa_um, "sb": gate.sb_um, "sd": gate.sd_um}


def extracted(spice: Path, devices: list[LayoutDevice], source: str) -> str:
    """Magic's netlist with every device's sa/sb/sd, each cited (source: the GDS and cell)."""
    by_name = {d.name: d for d in devices}
    out = []
    for ln in Path(spice).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0] in by_name:
            d = by_name[tok[0]]
            out.append(f"* {d.name}: {source}, {d.gate.describe()}")
            ln = _with(ln, _lod(d.gate))
        out.append(ln)
    return "\n".join(out) + "\n"


def plain(ours: Cell, extracted_cell: Cell, devices: list[LayoutDevice], source: str,
          keys: tuple = LAYOUT_KEYS + LOD_KEYS) -> str:
    """Our netlist with each device's junctions (Magic's) and sa/sb/sd (the GDS) from the layout
    device it corresponds to; keys: which of them (LAYOUT_KEYS: the junctions only)."""
    corr = device_correspondence(ours, extracted_cell)
    by_name = {d.name: d for d in devices}

    def values(pair):
        d, swapped = pair        # our drain on the layout device's source: its as/ps are our ad/pd
        j = {k: d.params[k] for k in LAYOUT_KEYS}
        if swapped:
            j = {"ad": j["as"], "as": j["ad"], "pd": j["ps"], "ps": j["pd"]}
        return {k: v for k, v in {**j, **_lod(d.gate)}.items() if k in keys}

    def why(lay: str) -> str:
        g = by_name[lay].gate
        return (f"{source}, as layout device {lay}: " + (g.describe() if "sa" in keys else
                f"gate at ({g.x_um:g}, {g.y_um:g}) um, its junctions only"))
    return _rewrite(ours, {name: ((by_name[lay], swapped), why(lay)) for name, (lay, swapped) in corr.items()},
                    values)


def minimum(ours: Cell, ext_um: float, why: str) -> str:
    """Our netlist with every device at the minimum diffusion extension ext_um on both sides
    (why: the reason and the rule, cited on each device)."""
    return _rewrite(ours, {d.name: (d, f"{why} minimum diffusion extension {ext_um:g} um "
                                       f"on both sides") for d in ours.devices},
                    lambda d: {"ad": d.w_um * ext_um, "as": d.w_um * ext_um, "pd": 2 * (d.w_um + ext_um),
                               "ps": 2 * (d.w_um + ext_um), "sa": ext_um, "sb": ext_um, "sd": 0.0})


def _rewrite(ours: Cell, what: dict, values) -> str:
    lines = Path(ours.netlist).read_text().splitlines()
    out, inside = [], False
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == ours.name:
            inside = True
        elif tok and tok[0].lower().startswith(".ends"):
            inside = False
        if inside and tok and tok[0] in what:
            dev, why = what[tok[0]]
            out.append(f"* {tok[0]}: {why}")
            ln = _with(ln, values(dev))
        out.append(ln)
    missing = set(what) - {ln.split()[0] for ln in out if ln.split()}
    if missing:
        raise AnnotateError(f"{ours.name}: device line(s) {sorted(missing)} not found in {ours.netlist} "
                            "(a continued line is not annotated)")
    return "\n".join(out) + "\n"
