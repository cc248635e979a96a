"""The process kit: where its files lie, and what its sky130_fd_sc_hd Liberty says.

The kit's Liberty is read for two things only: the header attributes our own
Liberty must carry (units, thresholds, slew derate, nom_*), and the reference
tables we compare against. No table of it is ever written into our output.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty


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
        models_lib=root / "libs.tech" / "combined" / "sky130.lib.spice",
        sc_lib_dir=sc / "lib",
        sc_spice=sc / "spice" / "sky130_fd_sc_hd.spice",
        sc_lef=sc / "lef" / "sky130_fd_sc_hd.lef",
        sc_gds=sc / "gds" / "sky130_fd_sc_hd.gds",
        magicrc=root / "libs.tech" / "magic" / f"{pdk}.magicrc",
        netgen_setup=root / "libs.tech" / "netgen" / f"{pdk}_setup.tcl",
    )
    if not root.is_dir():
        raise KitMissing(f"no kit {pdk} at {root} (PDK_ROOT={root_s}): nothing was run or written")
    for f in (kit.models_lib, kit.header_liberty, kit.sc_spice, kit.sc_lef, kit.sc_gds,
              kit.magicrc, kit.netgen_setup):
        if not f.is_file():
            raise KitMissing(f"kit {pdk} at {root} lacks {f}: nothing was run or written")
    return kit


# ---------------------------------------------------------------- Liberty reading

def _group_text(text: str, start: int) -> str:
    """The text of the brace-balanced group that opens at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[start:j + 1]
    raise ValueError("unbalanced braces")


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


_NAME = r'\s*\(\s*"?([^")\s]+)"?\s*\)'


def library_name(liberty_path: Path) -> str:
    m = re.search(rf"^\s*library{_NAME}", _liberty_text(liberty_path), re.M)
    if not m:
        raise ValueError(f"{liberty_path}: no library group")
    return m.group(1)


def cell_names(liberty_path: Path) -> list[str]:
    return re.findall(rf"^\s*cell{_NAME}", _liberty_text(liberty_path), re.M)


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
    text = _liberty_text(liberty_path)
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:first_cell.start()] + "}\n" if first_cell else text
    lib = parse_liberty(head)
    attrs = {}
    for name in HEADER_SIMPLE:
        v = lib.get(name)
        if v is None:
            raise KitMissing(f"{liberty_path}: header attribute {name} is missing")
        attrs[name] = v
    clu = lib.get("capacitive_load_unit")
    return LibertyHeader(attrs=attrs, capacitive_load_unit=(float(clu[0]), str(clu[1]).strip('"')))


@dataclass
class Table:
    """One NLDM table in SI units: index_1 input slew (s), index_2 load (F), values (s)."""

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
    tables: dict = field(default_factory=dict)         # (related_pin, pin, table_name) -> Table
    timing_sense: dict = field(default_factory=dict)   # (related_pin, pin) -> str


TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _floats(s) -> np.ndarray:
    return np.array([float(x) for x in str(s).strip('"').replace("\\", "").split(",")])


def read_cell(liberty_path: Path, cell: str) -> CellTiming:
    """One cell of a Liberty in SI units: pins, functions, pin capacitances, arc tables.

    Parsed once per file version; the result is shared, so treat it as read-only.
    """
    return _read_cell(*_version(liberty_path), cell)


@lru_cache(maxsize=64)
def _read_cell(liberty_path: Path, mtime_ns: int, size: int, cell: str) -> CellTiming:
    text = _liberty_text(liberty_path)
    hdr = read_header(liberty_path)
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    if not m:
        raise KeyError(f"{liberty_path}: no cell {cell}")
    grp = parse_liberty(_group_text(text, m.start()))
    out = CellTiming(name=cell)
    for pin in grp.get_groups("pin"):
        pname = str(pin.args[0]).strip('"')
        direction = str(pin.get("direction")).strip('"')
        if direction == "input":
            out.inputs += (pname,)
        elif direction == "output":
            out.outputs += (pname,)
            if pin.get("function") is not None:
                out.functions[pname] = str(pin["function"]).strip('"')
        for kind, attr in (("", "capacitance"), ("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            if pin.get(attr) is not None:
                out.pin_cap_f[(pname, kind)] = float(pin[attr]) * hdr.cap_f
        for t in pin.get_groups("timing"):
            rel = str(t["related_pin"]).strip('"')
            out.timing_sense[(rel, pname)] = str(t["timing_sense"]).strip('"')
            for tname in TABLE_NAMES:
                for g in t.get_groups(tname):
                    out.tables[(rel, pname, tname)] = Table(
                        index_1=_floats(g["index_1"][0] if isinstance(g["index_1"], list) else g["index_1"]) * hdr.time_s,
                        index_2=_floats(g["index_2"][0] if isinstance(g["index_2"], list) else g["index_2"]) * hdr.cap_f,
                        values=np.array([_floats(r) for r in g["values"]]) * hdr.time_s,
                    )
    return out


def lef_area_um2(lef: Path, macro: str) -> float:
    """Cell area from the kit LEF's SIZE line of a macro."""
    text = _liberty_text(Path(lef))
    m = re.search(rf"MACRO {re.escape(macro)}\s.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    if not m:
        raise KeyError(f"{lef}: no MACRO {macro}")
    return float(m.group(1)) * float(m.group(2))
