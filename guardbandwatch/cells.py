"""A cell as its transistor netlist states it: ports, devices, and the logic they compute.

Sizes, pin directions, the Liberty function and each arc's timing_sense are all
read from the netlist (one source of truth); nothing here is typed in by hand.
"""
from __future__ import annotations

import itertools
import re
from collections import Counter
from dataclasses import dataclass, replace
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


# ---------------------------------------------------------------- structural comparison

_ROUND = 6     # W and L compared to 1e-6 um (the kit writes 650000u = 0.65 um exactly)


def _size(d: Device) -> tuple:
    return d.model, round(d.w_um, _ROUND), round(d.l_um, _ROUND)


def _size_text(s: tuple) -> str:
    return f"{s[0]} W={s[1]:g}u L={s[2]:g}u"


def _key(d: Device, m: dict) -> tuple:
    """A device under the net mapping m: model, W, L, gate, {drain, source}, bulk (drain and
    source are interchangeable in a MOSFET)."""
    g = lambda n: m.get(n, n)
    return _size(d) + (g(d.gate), tuple(sorted((g(d.drain), g(d.source)))), g(d.bulk))


def _internal(cell: Cell) -> list:
    nets = {n for d in cell.devices for n in (d.drain, d.gate, d.source, d.bulk)}
    return sorted(nets - set(cell.ports))


def _net_signature(cell: Cell, net: str) -> tuple:
    """What a net touches, independent of names: (size, terminal) of each device terminal on it."""
    sig = []
    for d in cell.devices:
        for term, n in (("g", d.gate), ("sd", d.drain), ("sd", d.source), ("b", d.bulk)):
            if n == net:
                sig.append(_size(d) + (term,))
    return tuple(sorted(sig))


def _fmt(d: Device, m: dict) -> str:
    k = _key(d, m)
    return f"{d.name} ({_size_text(k[:3])}, gate {k[3]}, drain/source {k[4][0]}/{k[4][1]}, bulk {k[5]})"


def _best_mapping(ours: Cell, ref: Cell, io: list, ir: list) -> tuple | None:
    """(unmatched device count, {our internal net: ref's}) of the one-to-one renaming of our
    internal nets onto ref's that leaves the fewest devices unmatched; None if no net of ours
    can map (nets map only onto nets that touch the same device terminals)."""
    sig_r = {n: _net_signature(ref, n) for n in ir}
    cand = {n: [r for r in ir if sig_r[r] == _net_signature(ours, n)] for n in io}
    target = Counter(_key(d, {}) for d in ref.devices)
    best: tuple | None = None      # (unmatched count, mapping)

    def extend(i: int, m: dict):
        nonlocal best
        if best is not None and best[0] == 0:
            return
        if i == len(io):
            got = Counter(_key(d, m) for d in ours.devices)
            miss = sum((got - target).values())
            if best is None or miss < best[0]:
                best = (miss, dict(m))
            return
        for r in cand[io[i]]:
            if r not in m.values():
                m[io[i]] = r
                extend(i + 1, m)
                del m[io[i]]

    extend(0, {})
    return best


def device_correspondence(ours: Cell, ref: Cell) -> dict[str, tuple[str, bool]]:
    """{our device: (ref's device, whether our drain is its source)} for two netlists of the same circuit (ref: an extracted one,
    ports named alike in any order): under the net mapping device_mismatches finds, each of our
    devices pairs with a ref device of the same model, W, L, gate, drain/source pair and bulk;
    parallel twins pair in the order they are written. ValueError if the circuits differ."""
    io, ir = _internal(ours), _internal(ref)
    best = _best_mapping(ours, ref, io, ir) if set(ours.ports) == set(ref.ports) and len(io) == len(ir) else None
    if best is None or best[0] != 0:
        raise ValueError(f"{ours.name} vs {ref.name}: not the same circuit (ports {sorted(ours.ports)} vs "
                         f"{sorted(ref.ports)}; {len(io)} vs {len(ir)} internal nets): no device correspondence")
    free: dict[tuple, list] = {}
    for d in ref.devices:
        free.setdefault(_key(d, {}), []).append(d.name)
    m = best[1]
    names = {d.name: d for d in ref.devices}
    out = {}
    for d in ours.devices:
        r = names[free[_key(d, m)].pop(0)]
        out[d.name] = (r.name, m.get(d.drain, d.drain) != r.drain)
    return out


def device_mismatches(ours: Cell, ref: Cell) -> list[str]:
    """How `ours` differs from `ref` as transistor netlists, connectivity up to device order:
    ports must agree in name and order; devices are matched as a multiset (parallel fingers
    count one by one) on model, W, L, gate net, {drain, source} net pair and bulk net; internal
    nets may be named differently (every one-to-one renaming of ours onto ref's is tried,
    within nets that touch the same device terminals). Empty list: the same netlist."""
    who = f"{ours.name} vs {ref.name}"
    out = []
    if ours.ports != ref.ports:
        out.append(f"{who}: ports {' '.join(ours.ports)} != {' '.join(ref.ports)}")
    so, sr = Counter(map(_size, ours.devices)), Counter(map(_size, ref.devices))
    for s in sorted(set(so) | set(sr)):
        if so[s] != sr[s]:
            out.append(f"{who}: {so[s]} device(s) {_size_text(s)} where {ref.name} has {sr[s]}")
    io, ir = _internal(ours), _internal(ref)
    if len(io) != len(ir):
        out.append(f"{who}: {len(io)} internal net(s) {io} where {ref.name} has {len(ir)} {ir}")
    if out:
        return out
    best = _best_mapping(ours, ref, io, ir)
    if best is None:
        sigs = {_net_signature(ref, r) for r in ir}
        unmapped = [n for n in io if _net_signature(ours, n) not in sigs]
        return [f"{who}: internal net(s) {unmapped or io} of ours touch devices unlike any net of "
                f"{ref.name}'s"]
    if best[0] == 0:
        return []
    m = best[1]
    got, target = Counter(_key(d, m) for d in ours.devices), Counter(_key(d, {}) for d in ref.devices)
    extra, lack = got - target, target - got
    ours_bad = [_fmt(d, {}) for d in ours.devices if extra[_key(d, m)] > 0]
    ref_bad = [_fmt(d, {}) for d in ref.devices if lack[_key(d, {})] > 0]
    return [f"{who}: connectivity differs under the closest net mapping {m}: ours has "
            f"{'; '.join(ours_bad)}, where {ref.name} has {'; '.join(ref_bad)}"]


def nmos_scaled(cell: Cell, factor: float) -> Cell:
    """The cell with every NMOS W and L multiplied by `factor`, PMOS unchanged (the extreme-
    temperature practice of "Ultra-low Voltage Digital Circuits and Extreme Temperature Electronics
    Design", section 3.2, is factor 2)."""
    devs = tuple(replace(d, w_um=d.w_um * factor, l_um=d.l_um * factor) if d.is_nmos else d
                 for d in cell.devices)
    return replace(cell, devices=devs)
