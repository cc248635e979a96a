"""A cell as its transistor netlist states it: ports, devices, and the logic they compute.

Sizes, pin directions, the Liberty function and each arc's timing_sense are all
read from the netlist (one source of truth); nothing here is typed in by hand.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

# Supply/bias port names of sky130_fd_sc_hd cells (the kit Liberty's pg_pin names).
POWER = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float

    @property
    def is_nmos(self) -> bool:
        return "nfet" in self.model


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple          # in .subckt order
    devices: tuple        # Device, ...
    parasitic_caps: int   # number of C elements (extracted netlists)

    @property
    def inputs(self) -> tuple:
        """Ports that reach only gates."""
        sd = {n for d in self.devices for n in (d.drain, d.source)}
        return tuple(p for p in self.ports if p not in POWER and p not in sd)

    @property
    def outputs(self) -> tuple:
        sd = {n for d in self.devices for n in (d.drain, d.source)}
        return tuple(p for p in self.ports if p not in POWER and p in sd)

    def truth_table(self, output: str) -> dict:
        """{input values tuple: output value} by switch-level evaluation of the netlist."""
        return {vals: _evaluate(self, dict(zip(self.inputs, vals)))[output]
                for vals in itertools.product((0, 1), repeat=len(self.inputs))}

    def function(self, output: str) -> str:
        """Liberty function of an output, as a sum of minterms: "(!A)"."""
        ones = [v for v, y in self.truth_table(output).items() if y == 1]
        if not ones:
            return "0"
        terms = ["&".join(p if b else f"!{p}" for p, b in zip(self.inputs, v)) for v in ones]
        return "(" + ") | (".join(terms) + ")"

    def timing_sense(self, related_pin: str, output: str) -> str:
        """positive_unate / negative_unate / non_unate, from the truth table."""
        tt = self.truth_table(output)
        i = self.inputs.index(related_pin)
        ups, downs = False, False
        for v, y in tt.items():
            if v[i] == 0:
                y1 = tt[v[:i] + (1,) + v[i + 1:]]
                ups |= y1 > y
                downs |= y1 < y
        if ups and downs:
            return "non_unate"
        return "negative_unate" if downs else "positive_unate"


def _evaluate(cell: Cell, inputs: dict) -> dict:
    """Switch-level: a node is 1 if it reaches VPWR through on PMOS, 0 if VGND through on NMOS."""
    value = {"VPWR": 1, "VGND": 0, **inputs}
    for _ in range(len(cell.devices) + 1):        # settle internal stages (NAND4 + INV)
        changed = False
        for rail, target in (("VPWR", 1), ("VGND", 0)):
            on = [d for d in cell.devices
                  if value.get(d.gate) is not None and (d.is_nmos == (target == 0))
                  and value[d.gate] == (1 if d.is_nmos else 0)]
            reach, frontier = {rail}, [rail]
            while frontier:
                n = frontier.pop()
                for d in on:
                    for a, b in ((d.drain, d.source), (d.source, d.drain)):
                        if a == n and b not in reach and b not in ("VPWR", "VGND"):
                            reach.add(b)
                            frontier.append(b)
            for n in reach - {rail}:
                if value.get(n) != target:
                    value[n] = target
                    changed = True
        if not changed:
            break
    return value


_PARAM = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def _num_um(s: str) -> float:
    """A W or L as written under `.option scale=1u` (0.65, 650000u, 0.65u -> microns)."""
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", s)
    v, suf = float(m.group(1)), m.group(2).lower()
    return v * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}[suf] if suf else v


def read_cell(netlist: Path, name: str | None = None) -> Cell:
    """Parse one .subckt (the first, or the named one) from a SPICE netlist."""
    lines, cur = [], None
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, caps = None, [], 0
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and (name is None or tok[1] == name) and cur is None:
            cur, ports = tok[1], tuple(t for t in tok[2:] if "=" not in t)
            continue
        if cur is None:
            continue
        if tok[0].lower().startswith(".ends"):
            break
        if tok[0][0] in "XxMm":
            params = dict(_PARAM.findall(ln))
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) >= 5 and "fet" in pos[4]:
                devices.append(Device(tok[0], pos[0], pos[1], pos[2], pos[3], pos[4],
                                      _num_um(params["w"]), _num_um(params["l"])))
        elif tok[0][0] in "Cc":
            caps += 1
    if cur is None:
        raise ValueError(f"{netlist}: no .subckt {name or ''}".strip())
    return Cell(cur, Path(netlist).resolve(), ports, tuple(devices), caps)
