"""Sign-off tools on our own Liberty: OpenSTA (read, arc lookup, chain timing, the committed
six-cell path with its SDC and SDF round trip) and Yosys (mapping, ABC, equivalence proof).

Each call renders its script (and netlist) from ``templates/`` into a caller-given run
folder and runs one tool process there; script, netlist and log stay in that folder.
A tool that fails, or prints no value where one is expected, raises SignoffError
naming the cell, the step and the log: no value is ever defaulted.

Units. OpenSTA scripts set ``set_cmd_units -time fs -capacitance fF``: every value the
scripts give (set_input_transition, set_load) or print (get_property) is in fs / fF,
whatever the Liberty's own units; the scripts print OpenSTA's unit scales and Python
converts with them. Python-side arguments and results are SI (s, F).

The committed path (path/mixed_path.v, path/mixed_path_{1v80,0v40}.sdc): OpenSTA reads an SDC's
numbers in its command units, which are the first Liberty's (our writer: 1ns, 1pF); the SDC's
set_units converts nothing, it is only checked against the Liberty (Warning 345 on a mismatch,
which sta_path refuses). read_path converts the SDC's values to SI with its set_units.
"""
from __future__ import annotations

import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


from .kit import TABLE_NAMES, cell_attribute, cell_names, read_cell
from .tolerances import gates
from .tools import ToolError, prepare_run_dir, render, require, run_tool

STA_CMD = ["sta", "-no_init", "-no_splash", "-exit"]
STA_TIME_UNIT_S = 1e-15     # set_cmd_units -time fs
STA_CAP_UNIT_F = 1e-15      # set_cmd_units -capacitance fF
STA_SLEW_MAX_S = 1e3

# OpenSTA diagnostics: "Warning 1259: file line 82, ...", "Error: ...".
_STA_DIAG = re.compile(r"^\s*(Warning|Error)\b")
# Yosys diagnostics in its log.
_YOSYS_DIAG = re.compile(r"^\s*(Warning|ERROR)\b")
# ABC's refusal of a library (as opposed to a crash): "Current library is not available",
# "Library with only 1 cell classes cannot be used."
_ABC_LIB_REFUSAL = re.compile(r"(Current library is not available|Library with only .* cannot be used)")

_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SignoffError(ToolError):
    """A sign-off tool failed or did not give the values asked of it."""


# ---------------------------------------------------------------- rendering, running

def _plain_path(path: Path) -> str:
    """A path a Yosys script can carry unquoted."""
    text = str(path)
    if re.search(r"[\s\"';#{}\\]", text):
        raise ValueError(f"path unusable in a Yosys script: {text!r}")
    return text


def _num(x: float, what: str) -> str:
    """A finite, non-negative number as Tcl text (full float64 precision)."""
    v = float(x)
    if not math.isfinite(v) or v < 0:
        raise ValueError(f"{what} must be finite and >= 0, got {x!r}")
    return repr(v)


def _ident(name: str, what: str) -> str:
    if not _IDENT.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a plain Verilog/Tcl identifier")
    return name


def _run(cmd: list[str], cwd: Path, log: Path, cell: str, step: str,
         env: dict | None = None) -> tuple[int, str]:
    return run_tool(cmd, cwd, log, cell, step, SignoffError, env)


def _run_sta(script: Path, run_dir: Path, log: Path, cell: str, step: str,
             allow_diagnostics: bool = False) -> str:
    """Run OpenSTA on script; it must end with GBW_STA_DONE (and, unless allowed, print no
    Warning/Error line: a Liberty OpenSTA complains about gives no trustworthy value)."""
    rc, text = _run([*STA_CMD, script.name], run_dir, log, cell, step)
    err = [ln.strip() for ln in text.splitlines() if ln.startswith("GBW_STA_ERROR")]
    if rc != 0 or err or "GBW_STA_DONE" not in text:
        why = "; ".join(err) or f"sta exited with {rc}" + ("" if "GBW_STA_DONE" in text else ", no GBW_STA_DONE")
        raise SignoffError(cell, step, log, why)
    diags = [ln.strip() for ln in text.splitlines() if _STA_DIAG.match(ln)]
    if diags and not allow_diagnostics:
        raise SignoffError(cell, step, log, "OpenSTA complained: " + "; ".join(diags[:3]))
    return text


def _sta_units(text: str, cell: str, step: str, log: Path) -> tuple[float, float]:
    """OpenSTA's command unit scales (s per time unit, F per cap unit), checked to be fs, fF."""
    m = re.search(rf"^GBW_UNITS ({_FLOAT}) ({_FLOAT})\s*$", text, re.M)
    if not m:
        raise SignoffError(cell, step, log, "no GBW_UNITS line")
    t, c = float(m.group(1)), float(m.group(2))
    if not (math.isclose(t, STA_TIME_UNIT_S, rel_tol=1e-6) and math.isclose(c, STA_CAP_UNIT_F, rel_tol=1e-6)):
        raise SignoffError(cell, step, log, f"command units are {t} s, {c} F, expected fs and fF")
    return t, c


# ---------------------------------------------------------------- Liberty cell facts

@dataclass(frozen=True)
class LibCellPins:
    """Signal pins of one Liberty cell and its output functions (as the Liberty writes them)."""

    name: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: dict  # output pin -> function string


def liberty_cell_pins(lib: Path, cell: str) -> LibCellPins:
    """A cell's signal pins (pg_pins excluded) and output functions, from the Liberty."""
    ct = read_cell(lib, cell)
    return LibCellPins(cell, ct.inputs, ct.outputs, dict(ct.functions))


def eval_function(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty boolean function (! ' & * | + ^, juxtaposition = AND, 0/1)."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]\.]*|[01]|[!'&*|+^()]", expr)
    if "".join(tokens) != re.sub(r"\s+", "", expr):
        raise ValueError(f"cannot parse Liberty function {expr!r}")
    pos = 0

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def primary() -> int:
        t = take() if peek() is not None else None
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = or_()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {expr!r}")
        elif t in ("0", "1"):
            v = int(t)
        elif t is not None and _IDENT.match(t):
            if t not in values:
                raise ValueError(f"function {expr!r} uses {t}, not among {sorted(values)}")
            v = int(values[t])
        else:
            raise ValueError(f"unexpected {t!r} in Liberty function {expr!r}")
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def and_() -> int:
        v = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xor_() -> int:
        v = and_()
        while peek() == "^":
            take()
            v ^= and_()
        return v

    def or_() -> int:
        v = xor_()
        while peek() in ("|", "+"):
            take()
            v |= xor_()
        return v

    result = or_()
    if pos != len(tokens):
        raise ValueError(f"trailing tokens in Liberty function {expr!r}")
    return result


def inverter_pins(lib: Path, cell: str) -> tuple[str, str, str]:
    """(input pin, output pin, function) of a cell whose one output is the negation of its
    single input, judged by evaluating the Liberty function; ValueError otherwise."""
    pins = liberty_cell_pins(lib, cell)
    if len(pins.inputs) != 1 or len(pins.outputs) != 1 or pins.outputs[0] not in pins.functions:
        raise ValueError(f"{lib}: {cell} is not a one-input one-output cell with a function "
                         f"(inputs {pins.inputs}, outputs {pins.outputs})")
    a, y = pins.inputs[0], pins.outputs[0]
    fn = pins.functions[y]
    if [eval_function(fn, {a: v}) for v in (0, 1)] != [1, 0]:
        raise ValueError(f"{lib}: {cell} {y} = {fn!r} is not the negation of {a}")
    return a, y, fn


def _check_side_inputs(lib: Path, cell: str, related_pin: str, pin: str,
                       side_inputs: dict | None) -> list[tuple[str, int]]:
    pins = liberty_cell_pins(lib, cell)
    if related_pin not in pins.inputs:
        raise ValueError(f"{lib}: {cell} has no input {related_pin} (inputs {pins.inputs})")
    if pin not in pins.outputs:
        raise ValueError(f"{lib}: {cell} has no output {pin} (outputs {pins.outputs})")
    side = dict(side_inputs or {})
    others = set(pins.inputs) - {related_pin}
    if set(side) != others:
        raise ValueError(f"{cell}: side_inputs must tie exactly {sorted(others)}, got {sorted(side)}")
    if any(v not in (0, 1) for v in side.values()):
        raise ValueError(f"{cell}: side input values must be 0 or 1, got {side}")
    for name in (cell, related_pin, pin, *side):
        _ident(name, "name")
    return sorted(side.items())


# ---------------------------------------------------------------- OpenSTA

def sta_read_liberty(lib: Path, run_dir: Path) -> list[str]:
    """OpenSTA reads the Liberty; return every Warning/Error line it prints ([] = clean)."""
    lib = require(lib, "Liberty")
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "sta_read_liberty.log"
    script = render("sta_read_liberty.tcl.j2", run_dir / "sta_read_liberty.tcl", lib=lib)
    rc, text = _run([*STA_CMD, script.name], run_dir, log, lib.name, "OpenSTA read_liberty")
    lines = text.splitlines()
    diags = [ln.strip() for ln in lines if _STA_DIAG.match(ln) or ln.startswith("GBW_STA_ERROR")]
    if rc != 0 and not diags:
        raise SignoffError(lib.name, "OpenSTA read_liberty", log, f"sta exited with {rc}")
    if rc == 0 and "GBW_STA_DONE" not in text:
        raise SignoffError(lib.name, "OpenSTA read_liberty", log, "no GBW_STA_DONE")
    return diags


def sta_arc(lib: Path, cell: str, related_pin: str, pin: str,
            points: list[tuple[float, float]], run_dir: Path,
            side_inputs: dict[str, int] | None = None) -> list[dict]:
    """OpenSTA's values for the arc related_pin -> pin of cell at (input slew s, load F) points.

    Netlist: input port -> one instance -> output port; other inputs are ports held by
    set_case_analysis, their arcs to `pin` disabled (else OpenSTA's output slew is the
    worst over all arcs into the pin). One sta process for all points. Per point a dict with slew_s,
    load_f and cell_rise, cell_fall, rise_transition, fall_transition in seconds
    (cell_rise = delay to the rising output edge, from the path arrival at the output,
    cross-checked against the timing edge's delay property).
    """
    lib = require(lib, "Liberty")
    side = _check_side_inputs(lib, cell, related_pin, pin, side_inputs)
    if not points:
        raise ValueError("sta_arc: no points")
    step = f"OpenSTA arc {related_pin}->{pin}"
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "sta_arc.log"
    netlist = render("sta_netlist.v.j2", run_dir / "sta_arc.v", cell=cell, in_pin=related_pin,
                      out_pin=pin, stages=1, side_pins=[p for p, _ in side])
    pts = [dict(slew_fs=_num(s / STA_TIME_UNIT_S, "slew"), load_ff=_num(c / STA_CAP_UNIT_F, "load"))
           for s, c in points]
    script = render("sta_arc.tcl.j2", run_dir / "sta_arc.tcl", lib=lib, netlist=netlist, cell=cell,
                     related_pin=related_pin, pin=pin, side_inputs=side, points=pts)
    text = _run_sta(script, run_dir, log, cell, step)
    t_s, _ = _sta_units(text, cell, step, log)
    found: dict[tuple[int, str], tuple[float, float]] = {}
    for m in re.finditer(rf"^GBW_ARC (\d+) (rise|fall) ({_FLOAT}) ({_FLOAT}) ({_FLOAT})\s*$", text, re.M):
        i, rf = int(m.group(1)), m.group(2)
        arrival, edge_delay, slew = (float(m.group(k)) for k in (3, 4, 5))
        if not math.isclose(arrival, edge_delay, rel_tol=1e-5, abs_tol=1e-3):
            raise SignoffError(cell, step, log, f"point {i} {rf}: path arrival {arrival} fs "
                                                f"!= edge delay {edge_delay} fs")
        # a slew past 1000 s (near Vmin they are milliseconds) is no value a sane table gives
        if not (math.isfinite(slew) and 0 <= slew < STA_SLEW_MAX_S / STA_TIME_UNIT_S):
            raise SignoffError(cell, step, log, f"point {i} {rf}: output slew {slew} fs")
        found[(i, rf)] = (arrival * t_s, slew * t_s)
    out = []
    for i, (s, c) in enumerate(points):
        missing = [rf for rf in ("rise", "fall") if (i, rf) not in found]
        if missing:
            raise SignoffError(cell, step, log, f"point {i} (slew {s:g} s, load {c:g} F): "
                                                f"no value for output {', '.join(missing)}")
        out.append(dict(slew_s=float(s), load_f=float(c),
                        cell_rise=found[(i, "rise")][0], cell_fall=found[(i, "fall")][0],
                        rise_transition=found[(i, "rise")][1], fall_transition=found[(i, "fall")][1]))
    return out


def sta_chain(lib: Path, cell: str, in_pin: str, out_pin: str, stages: int,
              input_slew_s: float, load_f: float, run_dir: Path,
              side_inputs: dict[str, int] | None = None) -> dict:
    """Arrival at the end of a chain of `stages` cells (out_pin of i into in_pin of i+1).

    Returns {'in_rise': s, 'in_rise_out_edge': 'rise'|'fall', 'in_fall': s,
    'in_fall_out_edge': ..., 'stages': n}: the output arrival for a rising / falling
    edge at the chain input (input arrival 0), and which output edge that is. If both
    output edges follow one input edge (non-unate cell), the later one is given.
    Side inputs are tied on every stage as in sta_arc.
    """
    if stages < 1:
        raise ValueError(f"stages must be >= 1, got {stages}")
    lib = require(lib, "Liberty")
    side = _check_side_inputs(lib, cell, in_pin, out_pin, side_inputs)
    step = f"OpenSTA {stages}-stage chain {in_pin}->{out_pin}"
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "sta_chain.log"
    netlist = render("sta_netlist.v.j2", run_dir / "sta_chain.v", cell=cell, in_pin=in_pin,
                      out_pin=out_pin, stages=stages, side_pins=[p for p, _ in side])
    script = render("sta_chain.tcl.j2", run_dir / "sta_chain.tcl", lib=lib, netlist=netlist,
                     cell=cell, in_pin=in_pin, out_pin=out_pin, stages=stages, side_inputs=side,
                     slew_fs=_num(input_slew_s / STA_TIME_UNIT_S, "input slew"),
                     load_ff=_num(load_f / STA_CAP_UNIT_F, "load"))
    text = _run_sta(script, run_dir, log, cell, step)
    t_s, _ = _sta_units(text, cell, step, log)
    result: dict = {"stages": stages}
    for in_rf in ("rise", "fall"):
        arr = {m.group(1): float(m.group(2)) * t_s for m in
               re.finditer(rf"^GBW_CHAIN {in_rf} (rise|fall) ({_FLOAT})\s*$", text, re.M)}
        if not arr:
            raise SignoffError(cell, step, log, f"no path from a {in_rf} input edge to the output")
        edge = max(arr, key=arr.get)
        result[f"in_{in_rf}"] = arr[edge]
        result[f"in_{in_rf}_out_edge"] = edge
    return result


# ---------------------------------------------------------------- a committed timing path

PATH_DIR = Path(__file__).parent / "path"
PATH_VERILOG = "mixed_path.v"
PATH_SDC = {1.80: "mixed_path_1v80.sdc", 0.40: "mixed_path_0v40.sdc", 0.15: "mixed_path_0v15.sdc"}   # by supply, V

# SDC unit prefixes (set_units -time ns, -capacitance pF): SI scale of the unit.
_SI_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class PathStage:
    """One cell on the path: the arc in_pin -> out_pin of instance, side inputs tied."""

    instance: str
    cell: str
    in_pin: str
    out_pin: str
    side_inputs: tuple  # ((pin, 0|1), ...), from the SDC's set_case_analysis, sorted by pin


@dataclass(frozen=True)
class PathSpec:
    """A timing path: its netlist stages in order and its SDC's values (SI units)."""

    stages: tuple           # (PathStage, ...) from input_port to output_port
    input_port: str
    output_port: str
    input_transition_s: float
    load_f: float
    clock_period_s: float
    verilog: Path
    sdc: Path


class PathError(ValueError):
    """A path's netlist or SDC is malformed, or the two disagree."""


@dataclass(frozen=True)
class _Module:
    name: str
    inputs: tuple
    outputs: tuple
    wires: tuple
    instances: tuple   # ((instance, cell, ((pin, net), ...)), ...)


def _read_structural_verilog(verilog: Path) -> _Module:
    """The one module of a flat structural Verilog file: ports, wires, instances with named
    port connections (scalar nets only). PathError names the file and what is wrong."""
    text = verilog.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(mods) != 1:
        raise PathError(f"{verilog}: expected one module, found {len(mods)}")
    name, header, body = mods[0]
    if "[" in body or "[" in header:
        raise PathError(f"{verilog}: buses are not supported (scalar nets only)")
    header_ports = [p.strip() for p in header.split(",") if p.strip()]
    decl: dict[str, list[str]] = {"input": [], "output": [], "wire": []}
    instances = []
    for stmt in (s.strip() for s in body.split(";")):
        if not stmt:
            continue
        m = re.fullmatch(r"(input|output|wire)\s+(.+)", stmt, re.S)
        if m:
            decl[m.group(1)] += [n.strip() for n in m.group(2).split(",")]
            continue
        m = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", stmt, re.S)
        if not m:
            raise PathError(f"{verilog}: module {name}: cannot read statement {stmt!r}")
        cell, inst, conns_text = m.groups()
        conns = re.findall(r"\.\s*(\w+)\s*\(\s*(\w*)\s*\)", conns_text)
        rest = re.sub(r"\.\s*\w+\s*\(\s*\w*\s*\)", "", conns_text).replace(",", "").strip()
        if rest or not conns:
            raise PathError(f"{verilog}: instance {inst} ({cell}): only named port connections "
                            f".PIN(net) are supported, got {conns_text.strip()!r}")
        pins = [p for p, _ in conns]
        if len(set(pins)) != len(pins):
            raise PathError(f"{verilog}: instance {inst} ({cell}) connects a pin twice: {pins}")
        if any(not n for _, n in conns):
            raise PathError(f"{verilog}: instance {inst} ({cell}) leaves a pin unconnected: {conns_text.strip()!r}")
        instances.append((inst, cell, tuple(conns)))
    for kind, names in decl.items():
        for n in names:
            if not _IDENT.fullmatch(n):
                raise PathError(f"{verilog}: {kind} {n!r} is not a plain identifier")
    ports = decl["input"] + decl["output"]
    if sorted(ports) != sorted(header_ports):
        raise PathError(f"{verilog}: module {name} header ports {header_ports} differ from the "
                        f"declared inputs/outputs {ports}")
    names = [i for i, _, _ in instances]
    if len(set(names)) != len(names):
        raise PathError(f"{verilog}: instance names repeat: {names}")
    known = set(ports) | set(decl["wire"])
    for inst, cell, conns in instances:
        for pin, net in conns:
            if net not in known:
                raise PathError(f"{verilog}: instance {inst} ({cell}) pin {pin}: net {net} is not declared")
    return _Module(name, tuple(decl["input"]), tuple(decl["output"]), tuple(decl["wire"]), tuple(instances))


def _sdc_commands(sdc: Path) -> list[tuple[int, list[str]]]:
    """(line number, words) of each SDC command; `[get_ports x]` becomes one word 'port:x'."""
    out = []
    for no, line in enumerate(sdc.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        line = re.sub(r"\[\s*get_ports\s+\{?\s*(\w+)\s*\}?\s*\]", r"port:\1", line)
        if re.search(r"[\[\]{};\\]", line):
            raise PathError(f"{sdc}:{no}: only plain commands with [get_ports name] are supported: {line!r}")
        out.append((no, line.split()))
    return out


def _sdc_float(word: str, where: str) -> float:
    try:
        v = float(word)
    except ValueError:
        raise PathError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(v):
        raise PathError(f"{where}: {word!r} is not finite")
    return v


def _sdc_unit(value: str, suffix: str, where: str) -> float:
    """SI scale of an SDC unit 'ns', '1ns', 'pF' (suffix 's' or 'F')."""
    m = re.fullmatch(rf"1?([munpf]?)(?i:{suffix})", value)     # prefix case-sensitive (m, not M)
    if not m:
        raise PathError(f"{where}: unit {value!r} is not a plain [m|u|n|p|f]{suffix}")
    return _SI_PREFIX[m.group(1)]


def _read_sdc(sdc: Path) -> dict:
    """The values of our path SDC (see mixed_path_1v80.sdc): units, virtual clock, io delays,
    input transition, load, case analysis. Anything else is refused (PathError)."""
    units: dict[str, float] = {}
    clocks: dict[str, float] = {}
    in_delay: dict[str, tuple[float, str]] = {}
    out_delay: dict[str, tuple[float, str]] = {}
    transition: dict[str, float] = {}
    load: dict[str, float] = {}
    case: dict[str, int] = {}
    pending = []     # values converted once units are known: (kind, port, value, where)

    def one_port(words: list[str], where: str) -> str:
        ports = [w[5:] for w in words if w.startswith("port:")]
        if len(ports) != 1 or not words[-1].startswith("port:"):
            raise PathError(f"{where}: expected one [get_ports name] as the last argument")
        return ports[0]

    for no, w in _sdc_commands(sdc):
        cmd, args, where = w[0], w[1:], f"{sdc.name}:{no} {w[0]}"
        if cmd == "set_units":
            if len(args) % 2:
                raise PathError(f"{where}: expected -option value pairs")
            for k, v in zip(args[::2], args[1::2]):
                if k == "-time":
                    units["time"] = _sdc_unit(v, "s", where)
                elif k == "-capacitance":
                    units["capacitance"] = _sdc_unit(v, "F", where)
                else:
                    raise PathError(f"{where}: option {k} not supported (only -time, -capacitance)")
        elif cmd == "create_clock":
            if "-name" not in args or "-period" not in args or any(a.startswith("port:") for a in args):
                raise PathError(f"{where}: expected a virtual clock: create_clock -name NAME -period P (no port)")
            if len(args) != 4:
                raise PathError(f"{where}: only -name and -period are supported, got {args}")
            name = args[args.index("-name") + 1]
            clocks[name] = _sdc_float(args[args.index("-period") + 1], where)
        elif cmd in ("set_input_delay", "set_output_delay"):
            port = one_port(args, where)
            if len(args) != 4 or args[1] != "-clock":
                raise PathError(f"{where}: expected {cmd} VALUE -clock CLOCK [get_ports name]")
            (in_delay if cmd == "set_input_delay" else out_delay)[port] = (_sdc_float(args[0], where), args[2])
        elif cmd == "set_input_transition":
            port = one_port(args, where)
            if len(args) != 2:
                raise PathError(f"{where}: expected set_input_transition VALUE [get_ports name]")
            transition[port] = _sdc_float(args[0], where)
        elif cmd == "set_load":
            port = one_port(args, where)
            vals = [a for a in args if a not in ("-pin_load",) and not a.startswith("port:")]
            if len(vals) != 1:
                raise PathError(f"{where}: expected set_load [-pin_load] VALUE [get_ports name]")
            load[port] = _sdc_float(vals[0], where)
        elif cmd == "set_case_analysis":
            port = one_port(args, where)
            if len(args) != 2 or args[0] not in ("0", "1"):
                raise PathError(f"{where}: expected set_case_analysis 0|1 [get_ports name]")
            if port in case:
                raise PathError(f"{where}: port {port} is given set_case_analysis twice")
            case[port] = int(args[0])
        else:
            raise PathError(f"{where}: command not supported in a path SDC")
    for u in ("time", "capacitance"):
        if u not in units:
            raise PathError(f"{sdc}: no set_units -{u}: the SDC's numbers have no stated unit")
    if len(clocks) != 1:
        raise PathError(f"{sdc}: expected one virtual clock, found {sorted(clocks)}")
    return dict(units=units, clocks=clocks, in_delay=in_delay, out_delay=out_delay,
                transition=transition, load=load, case=case)


def read_path(verilog: Path, sdc: Path) -> PathSpec:
    """A timing path from its structural Verilog and its SDC, checked against each other.

    The path runs from the module's one input port without set_case_analysis to its one output
    port; each instance's stage input is the net the previous stage drives (the first: the
    input port), its other pins are side inputs (ports held by set_case_analysis) and one
    output. Values are converted to SI with the SDC's set_units. PathError names the file and
    what disagrees.
    """
    verilog, sdc = require(verilog, "path Verilog"), require(sdc, "path SDC")
    mod = _read_structural_verilog(verilog)
    c = _read_sdc(sdc)
    t_s, c_f = c["units"]["time"], c["units"]["capacitance"]
    inputs, outputs = set(mod.inputs), set(mod.outputs)
    for kind, ports, allowed in (("set_case_analysis", c["case"], inputs),
                                 ("set_input_transition", c["transition"], inputs),
                                 ("set_input_delay", c["in_delay"], inputs),
                                 ("set_load", c["load"], outputs),
                                 ("set_output_delay", c["out_delay"], outputs)):
        for port in ports:
            if port not in allowed:
                what = "input" if allowed is inputs else "output"
                raise PathError(f"{sdc.name}: {kind} on port {port}, which is not an {what} port of "
                                f"module {mod.name} in {verilog.name} ({what}s: {sorted(allowed)})")
    data_in = sorted(inputs - set(c["case"]))
    if len(data_in) != 1:
        raise PathError(f"{sdc.name}/{verilog.name}: expected one input port without set_case_analysis "
                        f"(the path input), found {data_in}")
    if len(outputs) != 1:
        raise PathError(f"{verilog.name}: expected one output port, found {sorted(outputs)}")
    in_port, out_port = data_in[0], next(iter(outputs))
    [clock] = c["clocks"]
    for kind, table, port in (("set_input_transition", c["transition"], in_port),
                              ("set_load", c["load"], out_port),
                              ("set_input_delay", c["in_delay"], in_port),
                              ("set_output_delay", c["out_delay"], out_port)):
        if port not in table:
            raise PathError(f"{sdc.name}: no {kind} on path port {port}")
    for kind, table, port in (("set_input_delay", c["in_delay"], in_port),
                              ("set_output_delay", c["out_delay"], out_port)):
        value, clk = table[port]
        if clk != clock:
            raise PathError(f"{sdc.name}: {kind} on {port} refers to clock {clk}, not {clock}")
        if value != 0:
            # Arrivals are reported from an input edge at 0.
            raise PathError(f"{sdc.name}: {kind} on {port} is {value}, expected 0")
    extra = set(c["transition"]) - {in_port}
    if extra:
        raise PathError(f"{sdc.name}: set_input_transition on {sorted(extra)}: only the path input {in_port}")

    # Walk the path: the one instance reading the current net is the next stage.
    readers: dict[str, list[tuple[str, str]]] = {}
    for inst, cell, conns in mod.instances:
        for pin, net in conns:
            readers.setdefault(net, []).append((inst, pin))
    by_name = {inst: (cell, dict(conns)) for inst, cell, conns in mod.instances}
    stages, net, seen = [], in_port, set()
    while net != out_port:
        rd = [r for r in readers.get(net, [])
              if not stages or r != (stages[-1].instance, stages[-1].out_pin)]
        prev = f"the output {stages[-1].instance}/{stages[-1].out_pin}" if stages else "the path input"
        if len(rd) != 1:
            raise PathError(f"{verilog.name}: net {net} (driven by {prev}) is read by "
                            f"{len(rd)} instance pins {rd}: a path stage's input must be driven by the "
                            f"previous stage's output and nothing else")
        inst, in_pin = rd[0]
        if inst in seen:
            raise PathError(f"{verilog.name}: instance {inst} is reached twice (a loop)")
        seen.add(inst)
        cell, conns = by_name[inst]
        side, rest = [], []
        for pin, n in conns.items():
            if pin == in_pin:
                continue
            (side if n in c["case"] else rest).append((pin, n))
        if len(rest) != 1:
            raise PathError(f"{verilog.name}: instance {inst} ({cell}): pins {rest} are neither its stage "
                            f"input {in_pin} ({net}), a side input held by set_case_analysis in "
                            f"{sdc.name}, nor its one output")
        out_pin, out_net = rest[0]
        if out_net in inputs:
            raise PathError(f"{verilog.name}: instance {inst} ({cell}) pin {out_pin} is on input port "
                            f"{out_net}, which has no set_case_analysis in {sdc.name}")
        stages.append(PathStage(inst, cell, in_pin, out_pin,
                                tuple(sorted((p, c["case"][n]) for p, n in side))))
        net = out_net
    unused = sorted(set(by_name) - seen)
    if unused:
        raise PathError(f"{verilog.name}: instances {unused} are not on the path {in_port} -> {out_port}")
    held = {n for s in stages for p, _ in s.side_inputs for n in [by_name[s.instance][1][p]]}
    idle = sorted(set(c["case"]) - held)
    if idle:
        raise PathError(f"{sdc.name}: set_case_analysis on ports {idle} that no path stage reads")
    return PathSpec(stages=tuple(stages), input_port=in_port, output_port=out_port,
                    input_transition_s=c["transition"][in_port] * t_s,
                    load_f=c["load"][out_port] * c_f,
                    clock_period_s=c["clocks"][clock] * t_s,
                    verilog=verilog, sdc=sdc)


def path_spec(vdd_v: float) -> PathSpec:
    """The committed six-cell path with the SDC of a supply (1.80, 0.40 or 0.15 V)."""
    for v, name in PATH_SDC.items():
        if math.isclose(float(vdd_v), v, rel_tol=0, abs_tol=1e-9):
            return read_path(PATH_DIR / PATH_VERILOG, PATH_DIR / name)
    raise ValueError(f"no path SDC for a {vdd_v} V supply (have {sorted(PATH_SDC)} V)")


SDF_ROUND_TRIP_REL = gates()["sdf"]["rel"]   # SDF-annotated = Liberty-computed within 0.1 %

# report_annotated_delay's summary rows: "cell arcs   11   11   0" (total, annotated, not annotated)
_ANNOTATED_ROW = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|"
                            r"net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)\s*$", re.M)


def check_path_on_liberty(lib: Path, spec: PathSpec) -> None:
    """Each stage's cell is in lib with its in_pin, out_pin and side-input pins (all its other
    inputs), and with the side inputs at their SDC values the out_pin follows the in_pin
    (Liberty function evaluated): PathError naming the stage otherwise."""
    for s in spec.stages:
        where = f"{Path(spec.verilog).name} {s.instance} ({s.cell} {s.in_pin}->{s.out_pin})"
        try:
            side = dict(_check_side_inputs(lib, s.cell, s.in_pin, s.out_pin, dict(s.side_inputs)))
        except (ValueError, KeyError, LookupError) as e:
            raise PathError(f"{where} on {lib.name}: {e}") from None
        fn = liberty_cell_pins(lib, s.cell).functions.get(s.out_pin)
        if fn is None:
            raise PathError(f"{where} on {lib.name}: {s.out_pin} has no function")
        if eval_function(fn, {**side, s.in_pin: 0}) == eval_function(fn, {**side, s.in_pin: 1}):
            raise PathError(f"{where} on {lib.name}: with side inputs {side} the output does not "
                            f"follow {s.in_pin} ({s.out_pin} = {fn})")


def _path_context(lib: Path, spec: PathSpec) -> tuple[dict, str]:
    mod = _read_structural_verilog(require(spec.verilog, "path Verilog"))
    require(spec.sdc, "path SDC")
    check_path_on_liberty(lib, spec)
    ctx = dict(lib=lib, verilog=Path(spec.verilog).resolve(), sdc=Path(spec.sdc).resolve(),
               top=_ident(mod.name, "module"), in_port=_ident(spec.input_port, "port"),
               out_port=_ident(spec.output_port, "port"),
               disabled=[(_ident(s.instance, "instance"), _ident(p, "pin"), _ident(s.out_pin, "pin"))
                         for s in spec.stages for p, _ in s.side_inputs],
               stages=spec.stages)
    return ctx, f"{mod.name} ({len(spec.stages)} stages)"


def sta_path(lib: Path, spec: PathSpec, run_dir: Path) -> dict:
    """OpenSTA times spec's path on lib with its SDC, writes the path's SDF, and reads it back
    into a fresh session (sta_read_sdf).

    Returns {'in_rise', 'in_fall': arrival (s) at the output port from a rising / falling
    edge at the input (arrival 0), 'in_rise_out_edge', 'in_fall_out_edge': that output edge,
    'sdf': the SDF written, 'sdf_in_rise', 'sdf_in_fall': the same arrivals in the fresh
    session, whose delays are the SDF's only, 'stage_delays': {'rise'|'fall' (input edge):
    [(instance, output edge, delay s), ...]} (differences of OpenSTA's float32 path arrivals)}.
    Side-input arcs are disabled (set_disable_timing) besides the SDC's set_case_analysis:
    OpenSTA otherwise takes a stage's output slew as the worst over all its arcs, the constant
    side input's included. Any Warning/Error in either session raises SignoffError.
    """
    lib = require(lib, "Liberty")
    ctx, label = _path_context(lib, spec)
    run_dir = prepare_run_dir(run_dir)
    sdf = run_dir / "sta_path.sdf"
    sdf.unlink(missing_ok=True)
    step = "OpenSTA path timing and write_sdf"
    script = render("sta_path.tcl.j2", run_dir / "sta_path.tcl", **ctx, sdf=sdf)
    log = run_dir / "sta_path.log"
    text = _run_sta(script, run_dir, log, label, step)
    t_s, _ = _sta_units(text, label, step, log)
    if not sdf.is_file():
        raise SignoffError(label, step, log, f"no SDF written at {sdf}")
    sta = _path_arrivals(text, t_s, spec, label, step, log)
    back = sta_read_sdf(lib, spec, sdf, run_dir)
    out: dict = {"sdf": sdf, "stage_delays": {}}
    for in_rf in ("rise", "fall"):
        edge, arrival, stages = sta[in_rf]
        out[f"in_{in_rf}"], out[f"in_{in_rf}_out_edge"] = arrival, edge
        out["stage_delays"][in_rf] = stages
        if back[f"in_{in_rf}_out_edge"] != edge:
            raise SignoffError(label, "OpenSTA read_sdf (fresh session)", back["log"],
                               f"input {in_rf}: output edge {back[f'in_{in_rf}_out_edge']} after "
                               f"read_sdf, {edge} before")
        out[f"sdf_in_{in_rf}"] = back[f"in_{in_rf}"]
    return out


def sta_read_sdf(lib: Path, spec: PathSpec, sdf: Path, run_dir: Path) -> dict:
    """A fresh OpenSTA session: lib, spec's netlist and SDC, then read_sdf; the path arrivals.

    Returns {'in_rise', 'in_fall' (s), 'in_rise_out_edge', 'in_fall_out_edge', 'stage_delays',
    'annotated': {row: (total, annotated)}, 'log'}. SignoffError on any Warning/Error or on
    an arc the SDF leaves unannotated (report_annotated_delay).
    """
    lib, sdf = require(lib, "Liberty"), require(sdf, "SDF")
    ctx, label = _path_context(lib, spec)
    run_dir = prepare_run_dir(run_dir)
    step = "OpenSTA read_sdf (fresh session)"
    script = render("sta_path_sdf.tcl.j2", run_dir / "sta_path_sdf.tcl", **ctx, sdf=sdf)
    log = run_dir / "sta_path_sdf.log"
    text = _run_sta(script, run_dir, log, label, step)
    t_s, _ = _sta_units(text, label, step, log)
    rows = {m.group(1): (int(m.group(2)), int(m.group(3)), int(m.group(4))) for m in _ANNOTATED_ROW.finditer(text)}
    if "cell arcs" not in rows:
        raise SignoffError(label, step, log, "no report_annotated_delay summary")
    missing = {k: v[2] for k, v in rows.items() if v[2] != 0}
    if missing:
        raise SignoffError(label, step, log, f"{sdf.name} leaves arcs unannotated: {missing}")
    arr = _path_arrivals(text, t_s, spec, label, step, log)
    out: dict = {"annotated": {k: v[:2] for k, v in rows.items()}, "log": log, "stage_delays": {}}
    for in_rf in ("rise", "fall"):
        edge, arrival, stages = arr[in_rf]
        out[f"in_{in_rf}"], out[f"in_{in_rf}_out_edge"] = arrival, edge
        out["stage_delays"][in_rf] = stages
    return out


def sdf_round_trip_failures(result: dict, rel: float = SDF_ROUND_TRIP_REL) -> list[str]:
    """sta_path's SDF-annotated arrivals against its Liberty-computed ones: one line per input
    edge whose |sdf / liberty - 1| exceeds rel ([] = within the bound)."""
    out = []
    for in_rf in ("rise", "fall"):
        ref, got = result[f"in_{in_rf}"], result[f"sdf_in_{in_rf}"]
        if not (math.isfinite(ref) and math.isfinite(got) and ref > 0):
            out.append(f"input {in_rf}: arrivals {ref!r} s (Liberty), {got!r} s (SDF) are not positive numbers")
            continue
        err = got / ref - 1
        if abs(err) > rel:
            out.append(f"input {in_rf}: SDF-annotated arrival {got:.6g} s vs Liberty-computed {ref:.6g} s: "
                       f"{100 * err:+.4f} %, bound {100 * rel:g} %")
    return out


def _path_arrivals(text: str, t_s: float, spec: PathSpec, label: str, step: str, log: Path) -> dict:
    """in edge -> (output edge, arrival s, [(instance, out edge, stage delay s)]) from the
    GBW_PATH / GBW_PIN lines of a path script."""
    res = {}
    for in_rf in ("rise", "fall"):
        arr = {m.group(1): float(m.group(2)) * t_s for m in
               re.finditer(rf"^GBW_PATH {in_rf} (rise|fall) ({_FLOAT})\s*$", text, re.M)}
        if not arr:
            raise SignoffError(label, step, log, f"no path from a {in_rf} edge at {spec.input_port} "
                                                 f"to {spec.output_port}")
        edge = max(arr, key=arr.get)
        pins = [(m.group(1), m.group(2), float(m.group(3)) * t_s) for m in
                re.finditer(rf"^GBW_PIN {in_rf} {edge} (\S+) (rise|fall) ({_FLOAT})\s*$", text, re.M)]
        at = {p: (rf, a) for p, rf, a in pins}
        stages = []
        for s in spec.stages:
            a_in, a_out = at.get(f"{s.instance}/{s.in_pin}"), at.get(f"{s.instance}/{s.out_pin}")
            if a_in is None or a_out is None:
                raise SignoffError(label, step, log, f"input {in_rf}: the reported path does not pass "
                                                     f"{s.instance} {s.in_pin}->{s.out_pin}")
            stages.append((s.instance, a_out[0], a_out[1] - a_in[1]))
        res[in_rf] = (edge, arr[edge], stages)
    return res


# ---------------------------------------------------------------- Yosys

def _yosys_env() -> dict:
    # abc hangs with TERM unset/dumb and with a long TMPDIR.
    term = os.environ.get("TERM", "")
    return {**os.environ, "TMPDIR": "/tmp", "TERM": term if term not in ("", "dumb") else "xterm"}


def _liberty_section_diags(text: str) -> list[str]:
    """Warning/ERROR lines of the Yosys log's 'Executing Liberty frontend' section(s)."""
    out, inside = [], False
    for ln in text.splitlines():
        if re.match(r"^\d+\. Executing ", ln):
            inside = "Liberty frontend" in ln
        elif inside and _YOSYS_DIAG.match(ln):
            out.append(ln.strip())
    return out


def _stat_counts(stat_json: Path, top: str = "gbw_top") -> dict[str, int]:
    data = json.loads(stat_json.read_text())
    mod = data["modules"]["\\" + top]
    return {k.lstrip("\\"): int(v) for k, v in mod.get("num_cells_by_type", {}).items()}


def yosys_map(lib: Path, cell: str, n: int, run_dir: Path) -> dict:
    """Map n parallel inverters onto `cell` with a techmap made from its Liberty function (no abc).

    Returns {'cells': {type: count}, 'liberty_warnings': [...], 'warnings': [...],
    'techmap': Path, 'netlist': Path}. Raises if the mapped design is not exactly n
    instances of the cell, or any $_NOT_/$not remains.
    """
    if n < 1:
        raise ValueError(f"n must be >= 1, got {n}")
    lib = require(lib, "Liberty")
    _ident(cell, "cell")
    a, y, fn = inverter_pins(lib, cell)
    step = f"Yosys techmap of {n} inverters"
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "yosys_map.log"
    techmap = render("yosys_not_techmap.v.j2", run_dir / "not_techmap.v", cell=cell,
                      in_pin=_ident(a, "pin"), out_pin=_ident(y, "pin"), function=fn)
    design = render("yosys_inv_design.v.j2", run_dir / "design.v", n=n)
    stat_json, mapped = run_dir / "stat.json", run_dir / "mapped.v"
    for f in (stat_json, mapped):
        f.unlink(missing_ok=True)
    script = render("yosys_map.ys.j2", run_dir / "yosys_map.ys", n=n, cell=cell,
                     lib=_plain_path(lib), design=design.name, techmap=techmap.name,
                     stat_json=stat_json.name, mapped=mapped.name)
    rc, text = _run(["yosys", "-q", "-l", log.name, "-s", script.name], run_dir,
                    run_dir / "yosys_map.stdout.log", cell, step, env=_yosys_env())
    text = log.read_text(errors="replace") if log.exists() else text
    errors = [ln.strip() for ln in text.splitlines() if ln.startswith("ERROR")]
    if rc != 0 or errors or "GBW_YOSYS_DONE" not in text or not stat_json.is_file():
        raise SignoffError(cell, step, log, "; ".join(errors) or f"yosys exited with {rc}")
    counts = _stat_counts(stat_json)
    if counts != {cell: n}:
        raise SignoffError(cell, step, log, f"mapped netlist has {counts}, expected {{{cell!r}: {n}}}")
    return dict(cells=counts, liberty_warnings=_liberty_section_diags(text),
                warnings=[ln.strip() for ln in text.splitlines() if _YOSYS_DIAG.match(ln)],
                techmap=techmap, netlist=mapped)


# ABC's print_lib line of one cell: "    1   : gbw_inv_1   0   A =    3.75  L = ...  D =  31.0 ps ..."
_ABC_CELL = re.compile(r"^ABC:\s+\d+\s+:\s+(\S+)\s+\d+\s+A =\s*(\S+)\s+L =\s*\S+\s+D =\s*(\S+) ps", re.M)


def _yosys_diags(text: str) -> list[str]:
    """Warning/ERROR lines of a Yosys log, ABC's own ("ABC: Warning: ...") included."""
    return [ln.strip() for ln in text.splitlines()
            if re.match(r"^\s*(?:ABC:\s*)?(Warning|ERROR|Error)\b", ln)]


def _dont_use(lib: Path, cell: str) -> bool:
    return (cell_attribute(lib, cell, "dont_use") or "false").strip('"').lower() == "true"


def _buffer_cell(lib: Path) -> tuple[str, str, str] | None:
    """(cell, input pin, output pin) of the Liberty's first cell whose one output is its one
    input (function evaluated); None if it has none."""
    for cell in cell_names(lib):
        pins = liberty_cell_pins(lib, cell)
        if len(pins.inputs) == 1 and len(pins.outputs) == 1 and pins.outputs[0] in pins.functions:
            a, y = pins.inputs[0], pins.outputs[0]
            try:
                if [eval_function(pins.functions[y], {a: v}) for v in (0, 1)] == [0, 1]:
                    return _ident(cell, "cell"), _ident(a, "pin"), _ident(y, "pin")
            except ValueError:
                continue
    return None


def yosys_abc_map(lib: Path, run_dir: Path) -> dict:
    """Map NOT, NAND2, NOR2, AND4 and a buffered input (templates/yosys_abc_design.v.j2) with
    `abc -liberty lib`, then prove the mapped netlist equivalent to the RTL (yosys_equiv).

    Returns {'cells': {type: count}, 'warnings': [every Warning/ERROR line of the Yosys logs,
    ABC's included], 'equivalent': True, 'netlist': mapped Verilog, 'buffer': the buffer cell,
    'abc_cells': {cell: {'area': ABC's area, 'delay_ps': ABC's delay estimate}} as ABC read
    the library, 'abc_notes': [library facts ABC is silent about: Liberty cells it skipped,
    cells without `area` (ABC takes 1.0), delay estimates that are not numbers]}.
    Raises SignoffError naming the step: ABC refuses the library, Yosys fails, generic cells
    remain, the Liberty has no buffer cell, or the netlists are not equivalent.
    """
    lib = require(lib, "Liberty")
    step = "Yosys abc -liberty"
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "yosys_abc.log"
    buffer = _buffer_cell(lib)
    design = render("yosys_abc_design.v.j2", run_dir / "design.v")
    abc_script = render("yosys_abc_script.abc.j2", run_dir / "abc.script")
    stat_json, mapped = run_dir / "stat.json", run_dir / "mapped.v"
    for f in (stat_json, mapped, log):
        f.unlink(missing_ok=True)
    script = render("yosys_abc_map.ys.j2", run_dir / "yosys_abc.ys", lib=_plain_path(lib),
                     design=design.name, abc_script=abc_script.name, buffer=buffer,
                     stat_json=stat_json.name, mapped=mapped.name)
    rc, out = _run(["yosys", "-q", "-l", log.name, "-s", script.name], run_dir,
                   run_dir / "yosys_abc.stdout.log", lib.name, step, env=_yosys_env())
    text = (log.read_text(errors="replace") if log.exists() else "") + "\n" + out
    if rc != 0 or "GBW_YOSYS_DONE" not in text or not stat_json.is_file():
        refusal = sorted({m.group(0).strip() for m in
                          re.finditer(r"^.*" + _ABC_LIB_REFUSAL.pattern + r".*$", text, re.M)})
        errors = list(dict.fromkeys(ln.strip() for ln in text.splitlines() if ln.startswith("ERROR")))
        why = "; ".join(refusal) if refusal else f"yosys exited with {rc}"
        raise SignoffError(lib.name, step, log, why + "".join(f"; {e}" for e in errors))
    counts = _stat_counts(stat_json)
    if buffer is None:
        raise SignoffError(lib.name, step, log, "the Liberty has no buffer cell (one input, function = "
                                                "that input): the design's buffered output stays a wire")
    if counts.get(buffer[0], 0) < 1:
        raise SignoffError(lib.name, step, log, f"no {buffer[0]} in the mapped netlist {counts}")
    abc_cells = {m.group(1): {"area": float(m.group(2)), "delay_ps": float(m.group(3))}
                 for m in _ABC_CELL.finditer(text)}
    notes = []
    for cell in cell_names(lib):
        if _dont_use(lib, cell):
            if cell in abc_cells:
                notes.append(f"{cell}: dont_use, yet in ABC's library")
            continue
        if cell not in abc_cells:
            notes.append(f"{cell}: not in ABC's library (read_lib skips cells without a function, "
                         f"sequential, tri-state or multi-output cells)")
        elif not math.isfinite(abc_cells[cell]["delay_ps"]):
            notes.append(f"{cell}: ABC's delay estimate is {abc_cells[cell]['delay_ps']}")
        if cell_attribute(lib, cell, "area") is None:
            notes.append(f"{cell}: no area attribute; ABC takes area "
                         f"{abc_cells.get(cell, {}).get('area', '?')}")
    equiv = yosys_equiv(lib, design, mapped, run_dir / "equiv")
    return dict(cells=counts, warnings=_yosys_diags(text) + equiv["warnings"], equivalent=True,
                netlist=mapped, buffer=buffer[0], abc_cells=abc_cells, abc_notes=notes)


def yosys_equiv(lib: Path, gold: Path, gate: Path, run_dir: Path, top: str = "gbw_top") -> dict:
    """Prove the netlist `gate` (instances of lib's cells) equivalent to the RTL `gold`, both
    with module `top`: the Liberty is read without -lib, so each cell is its `function`
    (equiv_make, equiv_simple, equiv_induct, equiv_status -assert).

    Returns {'equivalent': True, 'proven': n $equiv cells, 'warnings': [...]}; SignoffError
    naming the unproven outputs if any output differs (or a cell has no function model).
    """
    lib, gold, gate = require(lib, "Liberty"), require(gold, "RTL"), require(gate, "mapped netlist")
    step = "Yosys equivalence (equiv_make/equiv_simple/equiv_induct)"
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / "yosys_equiv.log"
    log.unlink(missing_ok=True)
    script = render("yosys_equiv.ys.j2", run_dir / "yosys_equiv.ys", lib=_plain_path(lib),
                     gold=_plain_path(gold), gate=_plain_path(gate), top=_ident(top, "module"))
    rc, out = _run(["yosys", "-q", "-l", log.name, "-s", script.name], run_dir,
                   run_dir / "yosys_equiv.stdout.log", lib.name, step, env=_yosys_env())
    text = (log.read_text(errors="replace") if log.exists() else "") + "\n" + out
    unproven = re.findall(r"^\s*Unproven \$equiv \S+ (\S+) (\S+)\s*$", text, re.M)
    m = re.search(r"Of those cells (\d+) are proven and (\d+) are unproven", text)
    if rc != 0 or "GBW_YOSYS_DONE" not in text or not m or int(m.group(2)) != 0:
        errors = list(dict.fromkeys(ln.strip() for ln in text.splitlines() if ln.startswith("ERROR")))
        why = (f"{gate.name} is not equivalent to {gold.name}: unproven " +
               ", ".join(f"{a} vs {b}" for a, b in unproven)) if unproven else f"yosys exited with {rc}"
        raise SignoffError(lib.name, step, log, why + "".join(f"; {e}" for e in errors))
    return dict(equivalent=True, proven=int(m.group(1)), warnings=_yosys_diags(text))
