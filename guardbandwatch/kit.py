"""The process kit: where its files lie, and what its sky130_fd_sc_hd Liberty says.

The kit's Liberty is read for two things only: the header attributes our own
Liberty must carry (units, thresholds, slew derate, nom_*), and the reference
tables we compare against. No table of it is ever written into our output.
"""
from __future__ import annotations

import gc
import os
import re
from contextlib import contextmanager
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

import numpy as np


# The kit's two ngspice model sets, by the name a run config gives them (`models`): the combined
# models (one continuous model per device, mismatch corners; ngspice loads them in about 7 s) and
# the discrete ones under libs.tech/ngspice (a model per size bin; about 22 s to load).
MODEL_SETS = {"combined": Path("libs.tech") / "combined" / "sky130.lib.spice",
              "ngspice": Path("libs.tech") / "ngspice" / "sky130.lib.spice"}
DEFAULT_MODEL_SET = "combined"


class KitMissing(RuntimeError):
    """The kit, or one of the files the bench needs from it, is not on this machine."""


@dataclass(frozen=True)
class Kit:
    """File locations of one process kit (sky130A) under $PDK_ROOT."""

    name: str
    root: Path
    models_lib: Path          # ngspice .lib with corners tt, ss, ..., tt_mm, ...
    sc_lib_dir: Path          # sky130_fd_sc_hd Liberty folder
    sc_spice: Path            # kit's cell netlists
    sc_lef: Path
    sc_gds: Path
    magicrc: Path
    netgen_setup: Path
    drc_deck: Path            # KLayout DRC deck: layer numbers and design rules (poly.7)

    def model_set(self, name: str) -> Path:
        """The model library of a named model set (MODEL_SETS)."""
        return self.root / MODEL_SETS[name]

    def liberty(self, corner: str, temp_c: float, vdd_v: float) -> Path:
        """Path of the kit's sky130_fd_sc_hd Liberty for a corner (e.g. tt_025C_1v80)."""
        return self.sc_lib_dir / f"sky130_fd_sc_hd__{corner_name(corner, temp_c, vdd_v)}.lib"

    @property
    def header_liberty(self) -> Path:
        """The Liberty whose header attributes we carry: the kit's nominal one."""
        return self.sc_lib_dir / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def corner_name(corner: str, temp_c: float, vdd_v: float) -> str:
    """The kit's corner naming: tt_025C_1v80, ss_n40C_1v60."""
    t = f"n{abs(round(temp_c)):02d}" if temp_c < 0 else f"{round(temp_c):03d}"
    v = f"{vdd_v:.2f}".replace(".", "v")
    return f"{corner}_{t}C_{v}"


def find_kit(pdk_root: str | Path | None = None, pdk: str = "sky130A") -> Kit:
    """Locate the kit, or raise KitMissing naming the first file that is absent."""
    root_s = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root_s:
        raise KitMissing("PDK_ROOT is not set: the bench needs the sky130A kit under $PDK_ROOT")
    root = Path(root_s) / pdk
    sc = root / "libs.ref" / "sky130_fd_sc_hd"
    kit = Kit(
        name=pdk,
        root=root,
        models_lib=root / MODEL_SETS[DEFAULT_MODEL_SET],
        sc_lib_dir=sc / "lib",
        sc_spice=sc / "spice" / "sky130_fd_sc_hd.spice",
        sc_lef=sc / "lef" / "sky130_fd_sc_hd.lef",
        sc_gds=sc / "gds" / "sky130_fd_sc_hd.gds",
        magicrc=root / "libs.tech" / "magic" / f"{pdk}.magicrc",
        netgen_setup=root / "libs.tech" / "netgen" / f"{pdk}_setup.tcl",
        drc_deck=root / "libs.tech" / "klayout" / "drc" / f"{pdk}.lydrc",
    )
    if not root.is_dir():
        raise KitMissing(f"no kit {pdk} at {root} (PDK_ROOT={root_s}): nothing was run or written")
    for f in (kit.models_lib, kit.header_liberty, kit.sc_spice, kit.sc_lef, kit.sc_gds,
              kit.magicrc, kit.netgen_setup, kit.drc_deck):
        if not f.is_file():
            raise KitMissing(f"kit {pdk} at {root} lacks {f}: nothing was run or written")
    return kit


# ---------------------------------------------------------------- Liberty reading

class LibertyInputError(ValueError):
    """A Liberty file that cannot be read: the message names the file, and the cell and table where known."""


def _version(path: Path) -> tuple:
    """(path, mtime, size): a cache key that changes when the file does."""
    st = Path(path).stat()
    return Path(path).resolve(), st.st_mtime_ns, st.st_size


def _liberty_text(path: Path) -> str:
    """File text, read once per file version (the kit Liberty is 13 MB)."""
    return _cached_text(*_version(path))


@lru_cache(maxsize=8)
def _cached_text(path: Path, mtime_ns: int, size: int) -> str:
    return path.read_text()


# Liberty syntax: groups `name (args) { ... }`, simple attributes `name : value ;`, complex
# attributes `name (args) ;`; /* */ comments; "strings" (a backslash escapes the next character,
# so backslash-newline continues a string); a backslash-newline outside strings continues a line.
# One token per match; blanks and comments before it are skipped; a string may not hold a bare
# newline, so a file truncated inside a string is caught where it stops.
_TOKEN = re.compile(r"""
    (?:\s+|\\\r?\n|/\*.*?\*/)*
    (?: (?P<s>"(?:[^"\\\n]|\\.)*")
      | (?P<p>[{}();:,])
      | (?P<bad>/\*|["\\])
      | (?P<w>[^\s{}();:,"\\]+)
      | (?P<end>\Z) )""", re.S | re.X)


class _Group:
    """One Liberty group: name, args (tokens as written), attributes, child groups, position."""

    __slots__ = ("name", "args", "attrs", "groups", "pos", "parent", "keep")

    def __init__(self, name: str, args: list, pos: int, parent: "_Group | None", keep: bool = True):
        self.name, self.args, self.pos, self.parent, self.keep = name, args, pos, parent, keep
        self.attrs: dict[str, list] = {}      # name -> [(value, pos)]: str (simple) or list (complex)
        self.groups: list[_Group] = []

    def arg(self) -> str:
        return _unquote(self.args[0]) if self.args else ""

    def get(self, name: str, default=None):
        v = self.attrs.get(name)
        return v[0][0] if v else default

    def children(self, name: str) -> list:
        return [g for g in self.groups if g.name == name]


def _unquote(s: str) -> str:
    s = s.strip()
    if len(s) >= 2 and s[0] == s[-1] == '"':
        s = s[1:-1]
    return re.sub(r"\\\r?\n", "", s)


# Where each group may open (a missing '}' shows as a group opening in the wrong place), and
# the table groups that hold only attributes.
_PARENTS = {"library": ("",), "cell": ("library",), "pin": ("cell", "bus", "bundle", "test_cell"),
            "bus": ("cell",), "bundle": ("cell",), "timing": ("pin", "bus", "bundle")}
_LEAF_GROUPS = frozenset(("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                          "rise_constraint", "fall_constraint", "rise_power", "fall_power", "power",
                          "lu_table_template", "power_lut_template"))
# The groups whose contents are kept once checked; the rest (power, CCS noise, test_cell, ...) is
# parsed for its syntax and structure only: a kit *_ccsnoise.lib is 70 MB, mostly such groups.
_KEEP = frozenset(("library", "cell", "pin", "bus", "bundle", "timing", "lu_table_template",
                   "cell_rise", "cell_fall", "rise_transition", "fall_transition"))


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _where(g: "_Group | None", text: str) -> str:
    """'cell X, pin Y, timing (line n), table cell_rise' for the open group g and its parents."""
    parts = []
    while g is not None and g.name:
        if g.name in ("cell", "pin", "bus", "bundle", "library"):
            parts.append(f"{g.name} {g.arg()}")
        elif g.name == "timing":
            rel = g.get("related_pin")
            parts.append(f"timing (related_pin {_unquote(rel)})" if rel else f"timing (line {_line(text, g.pos)})")
        elif g.name in _LEAF_GROUPS:
            parts.append(f"table {g.name}")
        else:
            parts.append(g.name)
        g = g.parent
    return ", ".join(reversed([p for p in parts if not p.startswith("library ")]))


def _parse(text: str, path) -> _Group:
    """The library group of a Liberty text; any syntax or structure fault is a LibertyInputError
    naming the file, the line, and the cell and table where it lies. Braces are counted here,
    outside strings and comments, once per file version (the parse is cached)."""
    root = _Group("", [], 0, None)
    g = root
    last = {"cell": None, "table": None}       # the last cell and table closed: named if the file ends early

    def fail(msg: str, pos: int, where: "_Group | None" = None):
        w = _where(where if where is not None else g, text)
        raise LibertyInputError(f"{path}: line {_line(text, pos)}: {msg}" + (f" (in {w})" if w else ""))

    toks = _TOKEN.finditer(text)

    def nxt():
        m = next(toks)
        k = m.lastgroup
        if k == "bad":
            what = {"/*": "comment not closed", '"': "string not closed before the end of its line",
                    "\\": "stray backslash"}[m.group(k)]
            fail(what, m.start(k))
        return k, m.group(k), m.start(k)

    while True:
        k, v, at = nxt()
        if k == "end":
            if g is not root:
                open_ = []
                h = g
                while h is not root:
                    open_.append(f"{h.name} {h.arg()}".strip() + f" (line {_line(text, h.pos)})")
                    h = h.parent
                after = ", ".join(f"{n} {last[n]}" for n in ("cell", "table") if last[n])
                raise LibertyInputError(
                    f"{path}: line {_line(text, at)}: end of file with {len(open_)} group(s) not closed: "
                    f"{', '.join(open_)}" + (f"; last closed: {after}" if after else ""))
            break
        if v == "}":
            if g is root:
                after = ", ".join(f"{n} {last[n]}" for n in ("cell", "table") if last[n])
                fail("'}' closes no group" + (f" (after {after})" if after else ""), at)
            if g.name == "cell":
                last["cell"] = g.arg()
            elif g.name in _LEAF_GROUPS:
                last["table"] = g.name
            g = g.parent
            continue
        if k != "w":
            fail(f"expected a name, found {v!r}", at)
        name, name_at = v, at
        k, v, at = nxt()
        if v == ":":                           # simple attribute
            parts = []
            while True:
                k, v, at = nxt()
                if v == ";":
                    break
                if k in ("s", "w"):
                    parts.append(v)
                    continue
                fail(f"attribute {name}: expected ';' before {'end of file' if k == 'end' else repr(v)}", at)
            if not parts:
                fail(f"attribute {name} has no value", at)
            if g.keep:
                g.attrs.setdefault(name, []).append((" ".join(parts), name_at))
            continue
        if v != "(":
            fail(f"{name}: expected ':' or '(' after it, found {'end of file' if k == 'end' else repr(v)}", at)
        args = []
        while True:                            # args: value (',' value)* ')'
            k, v, at = nxt()
            if v == ")" and not args:
                break
            if k not in ("s", "w"):
                fail(f"{name}(...): expected a value, found {'end of file' if k == 'end' else repr(v)}", at)
            args.append(v)
            k, v, at = nxt()
            if v == ")":
                break
            if v != ",":
                fail(f"{name}(...): expected ',' or ')', found {'end of file' if k == 'end' else repr(v)}", at)
        k, v, at = nxt()
        if v == ";":                           # complex attribute
            if g.keep or name == "values":     # values: marks a table group (no group may open inside)
                g.attrs.setdefault(name, []).append((args if g.keep else None, name_at))
            continue
        if v != "{":
            fail(f"{name}(...) at line {_line(text, name_at)} is followed by "
                 f"{'end of file' if k == 'end' else repr(v)}, not ';' or '{{'", at)
        allowed = _PARENTS.get(name)
        if g.name in _LEAF_GROUPS or "values" in g.attrs or (allowed is not None and g.name not in allowed):
            fail(f"group {name}({', '.join(args)}) opens inside {g.name or 'nothing'}"
                 f" (line {_line(text, g.pos)}): a '}}' is missing before line {_line(text, name_at)}", name_at)
        child = _Group(name, args, name_at, g, g.keep and name in _KEEP)
        if child.keep:
            g.groups.append(child)
        g = child
    libs = root.children("library")
    if not libs:
        raise LibertyInputError(f"{path}: no library group" + (" (empty file)" if not text.strip() else ""))
    if len(libs) > 1:
        raise LibertyInputError(f"{path}: line {_line(text, libs[1].pos)}: a second library group")
    extra = [a for a in root.attrs]
    if extra:
        raise LibertyInputError(f"{path}: attribute {extra[0]} outside the library group")
    lib = libs[0]
    seen = set()
    for c in lib.children("cell"):
        if c.arg() in seen:
            raise LibertyInputError(f"{path}: line {_line(text, c.pos)}: cell {c.arg()} defined twice")
        seen.add(c.arg())
    return lib


def _library(liberty_path) -> _Group:
    """The parsed library group of a Liberty, once per file version."""
    return _parsed(*_version(liberty_path))


@contextmanager
def gc_paused():
    """Python's cycle collector off while building many small objects (a kit Liberty's parse tree,
    its 340 000 baseline rows): it rescans the growing heap over and over (2x the time)."""
    was = gc.isenabled()
    gc.disable()
    try:
        yield
    finally:
        if was:
            gc.enable()


@lru_cache(maxsize=2)      # a kit Liberty's tree is ~150 MB
def _parsed(path: Path, mtime_ns: int, size: int) -> _Group:
    try:
        text = _cached_text(path, mtime_ns, size)
    except UnicodeDecodeError as e:
        raise LibertyInputError(f"{path}: not a text file ({e.reason} at byte {e.start})") from None
    with gc_paused():
        return _parse(text, path)


def library_name(liberty_path: Path) -> str:
    return _library(liberty_path).arg()


def cell_names(liberty_path: Path) -> list[str]:
    """Cell names in file order."""
    return [c.arg() for c in _library(liberty_path).children("cell")]


# Header attributes carried into our Liberty, by name, as the kit writes them.
HEADER_SIMPLE = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
)

_UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit_scale(text: str, base: str) -> float:
    """'1ns' -> 1e-9 for base 's'; '1kohm' -> 1e3 for base 'ohm'."""
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?){base}\s*", text.strip('"'), re.I)
    if not m:
        raise ValueError(f"unit {text!r} is not a multiple of {base}")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


@dataclass(frozen=True)
class LibertyHeader:
    """Header attributes of the kit's Liberty: units, thresholds (percent), derate, nom_*."""

    attrs: dict                 # name -> value exactly as the kit gives it (str or float)
    capacitive_load_unit: tuple  # (1.0, "pf")

    def pct(self, name: str) -> float:
        return float(self.attrs[name])

    @property
    def time_s(self) -> float:
        """Seconds per Liberty time unit."""
        return _unit_scale(str(self.attrs["time_unit"]), "s")

    @property
    def cap_f(self) -> float:
        """Farads per Liberty capacitance unit."""
        n, u = self.capacitive_load_unit
        return float(n) * _unit_scale("1" + u, "f")

    @property
    def slew_derate(self) -> float:
        return float(self.attrs["slew_derate_from_library"])

    def full_swing_s(self, slew_lib_s: float, edge: str) -> float:
        """Full 0-100 % ramp time of a linear input whose Liberty slew is slew_lib_s.

        Liberty: tool slew between the slew thresholds = table value x slew_derate_from_library.
        """
        span = (self.pct(f"slew_upper_threshold_pct_{edge}") - self.pct(f"slew_lower_threshold_pct_{edge}")) / 100
        return slew_lib_s * self.slew_derate / span


def read_header(liberty_path: Path) -> LibertyHeader:
    """The library-level attributes (everything before the first cell group), parsed once per file version."""
    return _read_header(*_version(liberty_path))


@lru_cache(maxsize=16)
def _read_header(liberty_path: Path, mtime_ns: int, size: int) -> LibertyHeader:
    lib = _parsed(liberty_path, mtime_ns, size)          # the whole file checked, parsed once
    attrs = {}
    for name in HEADER_SIMPLE:
        v = lib.get(name)
        if v is None or isinstance(v, list):
            raise KitMissing(f"{liberty_path}: header attribute {name} is missing")
        attrs[name] = _header_value(v)
    clu = lib.get("capacitive_load_unit")
    if not isinstance(clu, list) or len(clu) != 2:
        raise KitMissing(f"{liberty_path}: header attribute capacitive_load_unit is missing")
    try:
        return LibertyHeader(attrs=attrs, capacitive_load_unit=(float(clu[0]), _unquote(clu[1])))
    except ValueError as e:
        raise LibertyInputError(f"{liberty_path}: capacitive_load_unit unreadable ({e})") from None


def _header_value(token: str):
    """A header attribute as written: a number as int or float (25 -> 25, 50.0000000000 -> 50.0),
    else the text without its quotes ("1ns" -> 1ns, table_lookup)."""
    if token.startswith('"'):
        return _unquote(token)
    for number in (int, float):
        try:
            return number(token)
        except ValueError:
            pass
    return token


@dataclass
class Table:
    """One NLDM table in SI units: index_1 input slew (s), index_2 load (F), values (s).

    values[i, j] is at (index_1[i], index_2[j]); a table over one variable has the other index
    empty and that axis of length 1; a scalar table has both indexes empty and values 1 x 1.
    """

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray


@dataclass
class CellTiming:
    """What a Liberty says of one cell's timing: pin caps (F) and arc tables (SI)."""

    name: str
    inputs: tuple = ()                                  # signal pins, in Liberty order
    outputs: tuple = ()
    functions: dict = field(default_factory=dict)      # output pin -> Liberty function
    pin_cap_f: dict = field(default_factory=dict)      # (pin, 'rise'|'fall'|'') -> F
    tables: dict = field(default_factory=dict)         # (related_pin, pin, table_name) -> Table of the one
    #                                                    combinational group without `when` of a pin pair
    timing_sense: dict = field(default_factory=dict)   # (related_pin, pin) -> str, of that same group
    timings: dict = field(default_factory=dict)        # TimingKey -> {table_name: Table}, every timing group
    split_arcs: dict = field(default_factory=dict)     # (related_pin, pin) -> (TimingKey, ...): pin pairs with
    #                                                    several unconditional groups (not in `tables`)


class TimingKey(NamedTuple):
    """What tells one timing group of a pin from another. timing_sense is part of it: the kit splits
    a non-unate arc (xor2, mux2, fa, ha) into a positive_unate and a negative_unate group."""

    related_pin: str
    pin: str
    timing_type: str      # 'combinational' where the group gives none (the Liberty default)
    when: str             # '' where the group gives none
    timing_sense: str     # '' where the group gives none (edges, checks)

    @property
    def arc(self) -> str:
        """'A->Y negative_unate', 'CLK->Q rising_edge', 'A->X positive_unate when !B'."""
        extra = (self.timing_sense, "" if self.timing_type == "combinational" else self.timing_type,
                 f"when {self.when}" if self.when else "")
        return f"{self.related_pin}->{self.pin}" + "".join(f" {x}" for x in extra if x)


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# NLDM delay-table variables, and the Table axis each one is read into
_SLEW, _LOAD = "input_net_transition", "total_output_net_capacitance"


def _floats(s) -> np.ndarray:
    return np.array([float(x) for x in _unquote(str(s)).split(",")])


def read_cell(liberty_path: Path, cell: str) -> CellTiming:
    """One cell of a Liberty in SI units: pins, functions, pin capacitances, every timing group's tables.

    Parsed once per file version; the result is shared, so treat it as read-only. A table whose
    values do not match its indexes, or any value that is not a number, is a LibertyInputError
    naming the file, cell, pin, timing group and table.
    """
    return _read_cell(*_version(liberty_path), cell)


def _units(lib: _Group, path) -> tuple[float, float]:
    """(seconds per time unit, farads per capacitance unit) from the library's own header."""
    tu, clu = lib.get("time_unit"), lib.get("capacitive_load_unit")
    if tu is None or clu is None:
        raise LibertyInputError(f"{path}: library {lib.arg()} lacks {'time_unit' if tu is None else 'capacitive_load_unit'}")
    try:
        return _unit_scale(_unquote(tu), "s"), float(clu[0]) * _unit_scale("1" + _unquote(clu[1]), "f")
    except (ValueError, IndexError) as e:
        raise LibertyInputError(f"{path}: library {lib.arg()}: unreadable unit ({e})") from None


def _templates(lib: _Group) -> dict:
    """Template name -> (variables, {index_k: raw args}) of the lu_table_templates."""
    out = {}
    for t in lib.children("lu_table_template"):
        variables = [_unquote(t.get(f"variable_{k}")) for k in (1, 2, 3) if t.get(f"variable_{k}") is not None]
        out[t.arg()] = (variables, {k: t.get(k) for k in ("index_1", "index_2", "index_3") if t.get(k) is not None})
    return out


def _nldm_table(g: _Group, templates: dict, time_s: float, cap_f: float, fail) -> Table:
    """One NLDM table group -> Table (SI); its values' shape checked against its indexes."""
    name = g.arg()

    def numbers(args, what: str) -> np.ndarray:
        if not isinstance(args, list) or len(args) != 1:
            fail(f"{what} must be one quoted list of numbers")
        try:
            xs = _floats(args[0])
        except ValueError:
            fail(f"{what} holds something that is not a number: {_unquote(args[0])[:60]!r}")
        if not np.all(np.isfinite(xs)):
            fail(f"{what} holds a value that is not finite")
        return xs

    values = g.get("values")
    if values is None:
        fail("no values")
    if name == "scalar":
        variables, tidx = [], {}
    elif name in templates:
        variables, tidx = templates[name]
    else:
        fail(f"template {name} is not defined in the library")
    if any(g.get(f"index_{k}") is None and f"index_{k}" not in tidx for k in range(1, len(variables) + 1)):
        fail(f"no index for a variable of template {name}")
    idx = [numbers(g.get(f"index_{k}", tidx.get(f"index_{k}")), f"index_{k}") for k in range(1, len(variables) + 1)]
    rows = [numbers([r], f"values row {n + 1}") for n, r in enumerate(values)] if isinstance(values, list) else []
    if not rows:
        fail("values must be a list of quoted rows")
    if len(variables) > 2 or any(v not in (_SLEW, _LOAD) for v in variables) or len(set(variables)) != len(variables):
        fail(f"template {name} has variables {variables}: an NLDM table is over {_SLEW} and/or {_LOAD}")
    # shape: 2-D -> one row per index_1 value, each as long as index_2; 1-D -> one row as long as index_1
    if len(variables) == 2:
        if len(rows) != len(idx[0]):
            fail(f"values has {len(rows)} rows, index_1 has {len(idx[0])} values")
        for n, r in enumerate(rows):
            if len(r) != len(idx[1]):
                fail(f"values row {n + 1} has {len(r)} numbers, index_2 has {len(idx[1])}")
        v = np.array(rows)
    else:
        want = len(idx[0]) if variables else 1
        if len(rows) != 1 or len(rows[0]) != want:
            fail(f"values has {len(rows)} row(s) of {[len(r) for r in rows]} numbers; "
                 f"{'index_1 has ' + str(want) + ' values' if variables else 'a scalar table holds one number'}")
        v = rows[0].reshape(1, -1)
    axis = {var: (i, x) for i, (var, x) in enumerate(zip(variables, idx))}
    if len(variables) == 2 and variables[0] == _LOAD:
        v = v.T                                  # stored slew-major
    elif variables == [_SLEW]:
        v = v.reshape(-1, 1)
    empty = np.array([])
    return Table(index_1=axis[_SLEW][1] * time_s if _SLEW in axis else empty,
                 index_2=axis[_LOAD][1] * cap_f if _LOAD in axis else empty,
                 values=v * time_s)


@lru_cache(maxsize=1024)
def _read_cell(liberty_path: Path, mtime_ns: int, size: int, cell: str) -> CellTiming:
    lib = _parsed(liberty_path, mtime_ns, size)
    text = _cached_text(liberty_path, mtime_ns, size)
    grp = next((c for c in lib.children("cell") if c.arg() == cell), None)
    if grp is None:
        raise KeyError(f"{liberty_path}: no cell {cell}")
    time_s, cap_f = _units(lib, liberty_path)
    templates = _templates(lib)

    def failer(g: _Group):
        def fail(msg: str):
            raise LibertyInputError(f"{liberty_path}: line {_line(text, g.pos)}: {_where(g, text)}: {msg}")
        return fail

    out = CellTiming(name=cell)
    pins = [(p, n) for p in grp.children("pin") for n in p.args]
    pins += [(p, n) for b in grp.groups if b.name in ("bus", "bundle") for p in b.children("pin") for n in p.args]
    seen = set()
    for pin, pname in pins:
        pname = _unquote(pname)
        fail = failer(pin)
        if pname in seen:
            fail(f"pin {pname} defined twice")
        seen.add(pname)
        direction = _unquote(pin.get("direction", ""))
        if direction == "input":
            out.inputs += (pname,)
        elif direction == "output":
            out.outputs += (pname,)
            if pin.get("function") is not None:
                out.functions[pname] = _unquote(pin.get("function"))
        for kind, attr in (("", "capacitance"), ("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            if pin.get(attr) is not None:
                try:
                    out.pin_cap_f[(pname, kind)] = float(_unquote(pin.get(attr))) * cap_f
                except ValueError:
                    fail(f"{attr} {pin.get(attr)!r} is not a number")
        for t in pin.children("timing"):
            fail = failer(t)
            rel = t.get("related_pin")
            if rel is None:
                fail("no related_pin")
            key = TimingKey(_unquote(rel), pname, _unquote(t.get("timing_type", "combinational")),
                            _unquote(t.get("when", "")), _unquote(t.get("timing_sense", "")))
            if key in out.timings:
                fail(f"a second timing group {key.arc}")
            tabs = {}
            for g in t.groups:
                if g.name in TABLE_NAMES:
                    if g.name in tabs:
                        failer(g)("given twice in one timing group")
                    tabs[g.name] = _nldm_table(g, templates, time_s, cap_f, failer(g))
            out.timings[key] = tabs
    # (related_pin, pin) -> its one unconditional combinational group. A pin pair with two such
    # groups (the kit's xor2/mux2 write a non-unate arc as a positive_unate and a negative_unate
    # group) has no single table: it is left out here, and read by TimingKey from `timings`.
    plain: dict = {}
    for key in out.timings:
        if key.timing_type == "combinational" and not key.when:
            plain.setdefault((key.related_pin, key.pin), []).append(key)
    for (rel, pname), keys in plain.items():
        if len(keys) == 1:
            out.timing_sense[(rel, pname)] = keys[0].timing_sense
            out.tables.update({(rel, pname, n): tab for n, tab in out.timings[keys[0]].items()})
        else:
            out.split_arcs[(rel, pname)] = tuple(keys)
    return out


def cell_attribute(liberty_path: Path, cell: str, name: str) -> str | None:
    """A simple attribute of a cell group as written (area, dont_use, ...); None if absent."""
    for g in _library(liberty_path).children("cell"):
        if g.arg() == cell:
            return g.get(name)
    raise KeyError(f"{liberty_path}: no cell {cell}")


def lef_area_um2(lef: Path, macro: str) -> float:
    """Cell area from the kit LEF's SIZE line of a macro."""
    text = _liberty_text(Path(lef))
    m = re.search(rf"MACRO {re.escape(macro)}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise KeyError(f"{lef}: no MACRO {macro}")
    return float(m.group(1)) * float(m.group(2))
