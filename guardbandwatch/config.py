"""The run's configuration (default_run.toml, or `run --config FILE`), validated before anything
is created: every bad input is one ConfigError naming the key and, where there is a list, the
valid choices. Relative netlist paths resolve against the config file's folder.

    load(path, sets)      -> the validated config (plain data: it is saved as config.json); sets:
                             `run --set KEY=VALUE` changes, each applied before validation
    check_kit(cfg, kit)   -> kit cells, model corner and reference corner exist in the kit
    kit_for(cfg, kit)     -> the kit with the config's model library (`models`: a model set of the
                             kit, kit.MODEL_SETS, default combined; or a model library file)
    missing_tools(cfg)    -> tools this config needs that are not on PATH
"""
from __future__ import annotations

import copy
import dataclasses
import difflib
import math
import os
import re
import shutil
import tomllib
from pathlib import Path

from .cells import read_cell
from .kit import DEFAULT_MODEL_SET, MODEL_SETS, Kit, cell_names, corner_name
from .measure import SEARCH_STEPS, STEPS_PER_RUN

PACKAGE = Path(__file__).parent
DEFAULT_CONFIG = PACKAGE / "default_run.toml"

# index_1/index_2: "kit" = the kit cell's points plus the geometric midpoints between them (cells
# with a kit counterpart; the others are fanout-ranged), or "fanout" = ranged by fanout chains
INDEX_KINDS = ("kit", "fanout")
VIEWS = ("netlist", "extracted")      # our transistor netlist, or the kit layout extracted by Magic

# ngspice option names, from the ngspice User's Manual, "Simulator Variables (.options)"
# (sect. 11.1 of the ngspice-44/45 manual; 15.1 in older ones),
# by subsection. ngspice ignores an unknown .options name without a word (reltoll=1e-4 runs
# at the default reltol), so a name not listed here is refused.
NGSPICE_OPTIONS = frozenset({
    # General Options
    "acct", "noacct", "noinit", "list", "nomod", "nopage", "node", "norefvalue", "opts",
    "seed", "seedinfo", "temp", "tnom", "warn", "maxwarns", "savecurrents",
    # OP and DC Solution Options
    "abstol", "gmin", "itl1", "itl2", "keepopinfo", "noopiter", "pivrel", "pivtol", "reltol",
    "rshunt", "vntol", "klu", "sparse",
    # AC Solution Options
    "noopac",
    # Transient Analysis Options
    "autostop", "chgtol", "convstep", "convabsstep", "gminsteps", "interp", "itl3", "itl4",
    "itl5", "itl6", "maxeviter", "maxopalter", "maxord", "method", "noopalter", "ramptime",
    "srcsteps", "trtol", "xmu",
    # ELEMENT Specific options
    "badmos3", "defad", "defas", "defl", "defw", "scale",
    # Transmission Lines Specific Options
    "trytocompact",
    # ...and those ngspice's own option table also sets (OPTtbl, src/spicelib/analysis/cktsopt.c)
    "gshunt", "gminfactor", "oldlimit", "indverbosity", "defm", "minbreak", "bypass",
    "copynodesets", "nodedamping", "absdv", "reldv", "epsmin", "maxevtiter", "convlimit",
    "autopartial",
})
# Set by the bench itself, per library: a config value would be overridden or conflict.
BENCH_OPTIONS = {"temp": "set per library from libraries[].temp_c"}

_IDENT = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
_OPTION_TEXT = re.compile(r"[A-Za-z0-9_.+-]+")     # one token on the .options line


class ConfigError(ValueError):
    """One bad input of the config: the key, what is wrong, and the valid choices."""

    def __init__(self, key: str, problem: str, choices=None, label: str = "valid") -> None:
        self.key, self.problem = key, problem
        self.choices = [choices] if isinstance(choices, str) else list(choices or [])
        tail = f"; {label}: {', '.join(map(str, self.choices))}" if self.choices else ""
        super().__init__(f"{key}: {problem}{tail}")


def _suggest(name: str, choices) -> str:
    close = difflib.get_close_matches(str(name), [str(c) for c in choices], n=1)
    return f" (did you mean {close[0]}?)" if close else ""


def _keys(table: dict, where: str, allowed: dict, required: tuple) -> None:
    for k in table:
        if k not in allowed:
            raise ConfigError(f"{where}{k}", "unknown key" + _suggest(k, allowed), sorted(allowed))
    for k in required:
        if k not in table:
            raise ConfigError(f"{where}{k}", "missing", sorted(allowed))
    for k, v in table.items():
        kind = allowed[k]
        if kind == "number":
            ok = isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
        else:
            ok = isinstance(v, kind)
        if not ok:
            got = _KIND_NAME.get(type(v), type(v).__name__)
            raise ConfigError(f"{where}{k}", f"{v!r} is {got}", _KIND_NAME[kind])


_KIND_NAME = {"number": "a finite number", str: "a string", dict: "a table", list: "an array",
              int: "an integer", float: "a float", bool: "a boolean"}


TOP = {"corner": str, "library_prefix": str, "reference_corner": str, "simulator": dict,
       "cells": list, "libraries": list, "ranged_like": str, "devices": dict, "models": str,
       "sensitivity": dict, "kit_compare": dict, "vmin": dict}
SIMULATOR = {"options": dict, "steps_per_run": int, "low_supply": dict}
LOW_SUPPLY = {"below_v": "number", "options": dict}
VMIN = {"corners": list, "temps_c": list, "temp_c": "number", "cells": list}
# libraries[].vdd_v = "vmin": the library's supply is the Vmin the stage finds at its corner and
# temperature (the worst cell's), rounded up to VMIN_STEP_V
VMIN_SUPPLY = "vmin"
VMIN_STEP_V = 0.01
SENSITIVITY = {"changes": list, "cells": list, "supplies": list}
KIT_COMPARE = {"model_sets": list, "cells": list, "factor_cells": list}
CELL = {"netlist": str, "kit_cell": str, "area_like": str, "device_params": str}
# Where a cell's devices get their junction and diffusion-stress parameters (layoutparams/): its kit
# layout (the default with a kit_cell), the netlist as written, or the kit's minimum diffusion
# extension (the default without a kit_cell)
DEVICE_PARAMS = ("layout", "netlist", "minimum")
LIBRARY = {"vdd_v": "number", "temp_c": "number", "index": str, "fanout": list, "view": str, "cells": list}
DEVICES = {"temps_c": list, "temperatures": list}
DEVICE_TEMPS = {"cell": str, "device": str, "temps_c": list}


def load(path: str | Path | None = None, sets: list[str] | tuple = ()) -> dict:
    """Read and validate a config file (default: the embedded default_run.toml), with each
    `KEY=VALUE` of `sets` (run --set) applied first."""
    path = Path(path) if path is not None else DEFAULT_CONFIG
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise ConfigError("--config", f"no such file {path}", "a TOML run config") from None
    except IsADirectoryError:
        raise ConfigError("--config", f"{path} is a folder", "a TOML run config") from None
    except tomllib.TOMLDecodeError as e:
        raise ConfigError("(file)", f"not valid TOML: {e}", "TOML (toml.io), keys as in default_run.toml") from None
    for s in sets:
        raw = apply_set(raw, s, Path.cwd())
    return validate(raw, path.resolve().parent)


# ---------------------------------------------------------------- run --set KEY=VALUE

_SEGMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)((?:\[\d+\])*)")
# Keys whose value is a file: given on the command line, a relative one is taken from the
# current folder (in the config file, from the file's folder).
_PATH_KEY = re.compile(r"^(models|cells\[\d+\]\.netlist)$")
SET_FORM = "KEY=VALUE, KEY a config key as dotted names with [i] for an array element (" \
           "simulator.options.reltol=1e-4, corner=ss, models=ngspice, models=FILE, libraries[0].vdd_v=1.6)"


def parse_set(assignment: str) -> tuple[str, list, object]:
    """(key as written, path [name | index, ...], value) of one KEY=VALUE. The value is read as
    a TOML value (1e-4, 8000, [1, 16], "ss"), else taken as the text given (ss, a file)."""
    key, sep, text = assignment.partition("=")
    key = key.strip()
    if not sep or not key:
        raise ConfigError("--set", f"{assignment!r} is not KEY=VALUE", SET_FORM)
    path = []
    for part in key.split("."):
        m = _SEGMENT.fullmatch(part)
        if not m:
            raise ConfigError(f"--set {key}", f"{part!r} is not a key name", SET_FORM)
        path.append(m.group(1))
        path += [int(i) for i in re.findall(r"\d+", m.group(2))]
    try:
        value = tomllib.loads(f"v = {text.strip()}")["v"]
    except tomllib.TOMLDecodeError:
        value = text.strip()
    return key, path, value


def apply_set(raw: dict, assignment: str, cwd: Path) -> dict:
    """A copy of the raw config with one KEY=VALUE set (validate() judges the result: an unknown
    key or a bad value is the ConfigError it would be in the file, named by its key)."""
    key, path, value = parse_set(assignment)
    if _PATH_KEY.match(key) and isinstance(value, str) and value not in MODEL_SETS:
        p = Path(os.path.expandvars(value)).expanduser()
        value = str(p if p.is_absolute() else (cwd / p).resolve())
    out = copy.deepcopy(raw)
    node = out
    for n, (step, nxt) in enumerate(zip(path, path[1:] + [None])):
        where = key if nxt is None else _key_text(path[:n + 1])
        if isinstance(step, int):
            if not isinstance(node, list) or not 0 <= step < len(node):
                size = len(node) if isinstance(node, list) else 0
                raise ConfigError(f"--set {where}", f"no element {step}" + (
                    f" (the config has {size})" if isinstance(node, list) else " (not an array)"),
                    [f"0..{size - 1}"] if size else None)
        elif not isinstance(node, dict):
            raise ConfigError(f"--set {where}", "not a table, so it has no keys")
        if nxt is None:
            node[step] = value
        else:
            if isinstance(node, dict) and step not in node:
                node[step] = [] if isinstance(nxt, int) else {}
            node = node[step]
    return out


def _key_text(path: list) -> str:
    return "".join(f"[{p}]" if isinstance(p, int) else (f".{p}" if i else p) for i, p in enumerate(path))


def validate(raw: dict, base_dir: Path) -> dict:
    """The config with defaults filled in and netlists resolved, or ConfigError (first problem)."""
    raw = {k: v for k, v in raw.items() if v is not None}        # config.json: null = not given
    _keys(raw, "", TOP, ("corner", "library_prefix", "reference_corner", "cells", "libraries", "ranged_like"))
    models = raw.get("models", DEFAULT_MODEL_SET)          # config.json: null = the default set
    if models not in MODEL_SETS:
        models = Path(os.path.expandvars(raw["models"])).expanduser()
        models = (models if models.is_absolute() else base_dir / models).resolve()
        if not models.is_file():
            raise ConfigError("models", f"no such file or model set {raw['models']!r} ({models})",
                              f"a model set of the kit ({', '.join(MODEL_SETS)}; default {DEFAULT_MODEL_SET}), "
                              "or an ngspice model library (.lib sections per corner), absolute, relative to "
                              f"the config file's folder {base_dir}, or with $PDK_ROOT")
        models = str(models)
    if not _IDENT.fullmatch(raw["library_prefix"]):
        raise ConfigError("library_prefix", f"{raw['library_prefix']!r} is not a name (it names Liberty "
                          "libraries and files)", "a letter, then letters, digits or _")
    for k in ("corner", "reference_corner"):
        if not _IDENT.fullmatch(raw[k]):
            raise ConfigError(k, f"{raw[k]!r} is not a corner name", "a letter, then letters, digits or _")
    sim = raw.get("simulator", {"options": {}})
    if isinstance(sim, dict):
        sim = {k: v for k, v in sim.items() if v is not None}      # config.json: null = not given
    _keys(sim, "simulator.", SIMULATOR, ())
    options = _options(sim.get("options", {}), "simulator.options")
    low = _low_supply(sim.get("low_supply"))
    steps = sim.get("steps_per_run", STEPS_PER_RUN)
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < SEARCH_STEPS:   # no coarser than the search
        raise ConfigError("simulator.steps_per_run", f"{steps!r} is no step count",
                          f"an integer >= {SEARCH_STEPS} (maximum time step of a measured run = its "
                          f"length / steps_per_run; default {STEPS_PER_RUN})")

    if not raw["cells"]:
        raise ConfigError("cells", "empty", "one or more [[cells]] tables (netlist, kit_cell)")
    cells, names, cells_by_name = [], {}, {}
    for i, c in enumerate(raw["cells"]):
        where = f"cells[{i}]."
        if not isinstance(c, dict):
            raise ConfigError(f"cells[{i}]", f"{c!r} is not a table", "a [[cells]] table (netlist, kit_cell)")
        c = {k: v for k, v in c.items() if not (k in ("kit_cell", "area_like") and v is None)}   # config.json: null = none
        _keys(c, where, CELL, ("netlist",))
        netlist = Path(c["netlist"]).expanduser()
        netlist = (netlist if netlist.is_absolute() else base_dir / netlist).resolve()
        if not netlist.is_file():
            raise ConfigError(where + "netlist", f"no such file {netlist}",
                              f"a SPICE netlist, absolute or relative to the config file's folder {base_dir}")
        try:
            cell = read_cell(netlist)
        except (ValueError, KeyError, AttributeError, UnicodeDecodeError) as e:
            raise ConfigError(where + "netlist", f"{netlist} is not a cell netlist: {e}",
                              "a SPICE file with a .subckt of sky130_fd_pr transistors") from None
        if not cell.inputs or not cell.outputs:
            raise ConfigError(where + "netlist", f"{netlist}: .subckt {cell.name} has no transistor "
                              f"inputs or outputs (ports {', '.join(cell.ports)})",
                              "a .subckt whose inputs reach gates and whose outputs drains")
        if cell.name in names:
            raise ConfigError(where + "netlist", f".subckt {cell.name} is also cells[{names[cell.name]}]",
                              "one [[cells]] table per cell")
        names[cell.name] = i
        cells_by_name[cell.name] = cell
        if "area_like" in c and "kit_cell" in c:
            raise ConfigError(where + "area_like", "given with kit_cell (whose layout gives the area)",
                              "area_like only for a cell without kit_cell")
        params = c.get("device_params", "layout" if c.get("kit_cell") else "minimum")
        if params not in DEVICE_PARAMS:
            raise ConfigError(where + "device_params", f"unknown {params!r}" + _suggest(params, DEVICE_PARAMS),
                              DEVICE_PARAMS)
        if params == "layout" and not c.get("kit_cell"):
            raise ConfigError(where + "device_params", "layout, but the cell has no kit_cell (no kit layout)",
                              ["netlist", "minimum"])
        cells.append({"netlist": str(netlist), "kit_cell": c.get("kit_cell"), "area_like": c.get("area_like"),
                      "device_params": params})

    if not raw["libraries"]:
        raise ConfigError("libraries", "empty", "one or more [[libraries]] tables (vdd_v, temp_c, index)")
    libraries, seen = [], {}
    for i, lib in enumerate(raw["libraries"]):
        where = f"libraries[{i}]."
        if not isinstance(lib, dict):
            raise ConfigError(f"libraries[{i}]", f"{lib!r} is not a table",
                              "a [[libraries]] table (vdd_v, temp_c, index)")
        lib = dict(lib)
        is_vmin = lib.get("vdd_v") == VMIN_SUPPLY
        if is_vmin:
            lib["vdd_v"] = 1.0          # validated as a number below; the stage sets it
        _keys(lib, where, LIBRARY, ("vdd_v", "temp_c", "index"))
        if not lib["vdd_v"] > 0:
            raise ConfigError(where + "vdd_v", f"{lib['vdd_v']} V is no supply", "a number of volts > 0")
        if not lib["temp_c"] > -273.15:
            raise ConfigError(where + "temp_c", f"{lib['temp_c']} C is below absolute zero",
                              "a number of degrees C > -273.15")
        if lib["index"] not in INDEX_KINDS:
            raise ConfigError(where + "index", f"unknown index kind {lib['index']!r}"
                              + _suggest(lib["index"], INDEX_KINDS), INDEX_KINDS)
        view = lib.get("view", "netlist")
        if view not in VIEWS:
            raise ConfigError(where + "view", f"unknown view {view!r}" + _suggest(view, VIEWS), VIEWS)
        if is_vmin and view != "netlist":
            raise ConfigError(where + "vdd_v", f'"{VMIN_SUPPLY}" with view {view}', "a library of the netlist view")
        out = {"vdd_v": VMIN_SUPPLY if is_vmin else lib["vdd_v"], "temp_c": lib["temp_c"], "index": lib["index"],
               "view": view}
        if "cells" in lib:
            out["cells"] = list(lib["cells"])
        valid = "[lo, hi]: the fewest and most copies of the cell it drives, integers, 1 <= lo < hi"
        subckts = list(cells_by_name)
        if "cells" in lib:
            bad = [n for n in lib["cells"] if not isinstance(n, str) or n not in cells_by_name]
            if bad or not lib["cells"] or len(set(lib["cells"])) != len(lib["cells"]):
                raise ConfigError(where + "cells", f"{lib['cells']!r}: not a list of distinct cells of this "
                                  f"config" + (f" ({bad[0]!r} is none)" if bad else ""), subckts)
        out_cells = list(lib["cells"]) if "cells" in lib else None
        # the cells of this library (an extracted one holds those with a kit layout) that get a
        # fanout-ranged index
        chosen = set(library_cells({"view": view, "cells": out_cells},
                                   [(n, c["kit_cell"]) for n, c in zip(subckts, cells)]))
        members = [c for n, c in zip(subckts, cells) if n in chosen]
        if not members and "cells" in lib:
            raise ConfigError(where + "cells", f"{lib['cells']!r}: none of them is in this library (an "
                              "extracted one holds the cells with a kit_cell)", subckts)
        ranged = [c for c in members if lib["index"] == "fanout" or c["kit_cell"] is None]
        fo = lib.get("fanout")
        if ranged and fo is None:
            why = ('index = "fanout" needs it' if lib["index"] == "fanout" else
                   f'{Path(ranged[0]["netlist"]).name} has no kit_cell: its index is fanout-ranged')
            raise ConfigError(where + "fanout", f"missing ({why})", valid)
        if fo is not None:
            if not ranged:
                raise ConfigError(where + "fanout", f'given with index = "{lib["index"]}" and every cell '
                                  "has a kit_cell: nothing is fanout-ranged",
                                  'fanout with index = "fanout", or for cells without kit_cell')
            if (len(fo) != 2 or any(isinstance(n, bool) or not isinstance(n, int) for n in fo)
                    or not 1 <= fo[0] < fo[1]):
                raise ConfigError(where + "fanout", f"{fo!r} is no fanout range", valid)
            out["fanout"] = list(fo)
        if view == "extracted" and not any(c["kit_cell"] for c in cells):
            raise ConfigError(where + "view", "extracted, but no cell has a kit_cell (a kit layout)",
                              "netlist, or give the cells their kit_cell")
        name = (corner_name(raw["corner"], lib["temp_c"], lib["vdd_v"]) if not is_vmin
                else f"{raw['corner']} {lib['temp_c']} C {VMIN_SUPPLY}", view)
        if name in seen:
            raise ConfigError(f"libraries[{i}]", f"same corner, supply, temperature and view as "
                              f"libraries[{seen[name]}] ({name[0]}, {view}): both would write one file",
                              "one library per (supply, temperature, view)")
        seen[name] = i
        libraries.append(out)
    out = {"corner": raw["corner"], "library_prefix": raw["library_prefix"],
           "reference_corner": raw["reference_corner"], "ranged_like": raw["ranged_like"],
           "models": models,
           "simulator": {"options": options, "steps_per_run": steps, "low_supply": low},
           "cells": cells, "libraries": libraries}
    if raw.get("devices") is not None:        # config.json: null = no devices stage
        out["devices"] = _devices(raw["devices"], cells_by_name)
    if raw.get("sensitivity") is not None:    # config.json: null = none
        out["sensitivity"] = _sensitivity(raw, base_dir, list(cells_by_name))
    if raw.get("kit_compare") is not None:    # config.json: null = none
        out["kit_compare"] = _kit_compare(raw["kit_compare"], cells)
    if raw.get("vmin") is not None:           # config.json: null = no Vmin stage
        out["vmin"] = _vmin(raw["vmin"], list(cells_by_name))
    if (out.get("vmin") or any(lib["vdd_v"] == VMIN_SUPPLY for lib in libraries)) and low is None:
        raise ConfigError("simulator.low_supply", "missing: the Vmin stage needs the options of its low-supply "
                          "decks (gmin where the result no longer moves)", "a table (below_v, options)")
    return out


def _options(table: dict, where: str) -> dict:
    """ngspice .options as the config gives them: known names (lowercased), plain values."""
    if not isinstance(table, dict):
        raise ConfigError(where, f"{table!r} is not a table", "a table of ngspice options")
    options = {}
    for name, value in table.items():
        key = f"{where}.{name}"
        if name.lower() not in NGSPICE_OPTIONS:
            raise ConfigError(key, "not an ngspice option (ngspice would ignore it silently)"
                              + _suggest(name.lower(), NGSPICE_OPTIONS), sorted(NGSPICE_OPTIONS))
        if name.lower() in BENCH_OPTIONS:
            raise ConfigError(key, f"not settable here: {BENCH_OPTIONS[name.lower()]}",
                              sorted(NGSPICE_OPTIONS - set(BENCH_OPTIONS)))
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise ConfigError(key, f"{value!r} is {_KIND_NAME.get(type(value), type(value).__name__)}",
                              "a number, or one word (letters, digits, _ . + -)")
        if isinstance(value, str) and not _OPTION_TEXT.fullmatch(value):
            raise ConfigError(key, f"{value!r} is not one word", "a number, or one word (letters, digits, _ . + -)")
        options[name.lower()] = value
    return options


def _low_supply(low) -> dict | None:
    """[simulator.low_supply]: below_v and the options every deck at a supply below it adds (over
    simulator.options); the Vmin stage runs with them at every supply. None: not given."""
    if low is None:
        return None
    if not isinstance(low, dict):
        raise ConfigError("simulator.low_supply", f"{low!r} is not a table", "a table (below_v, options)")
    _keys(low, "simulator.low_supply.", LOW_SUPPLY, tuple(LOW_SUPPLY))
    if not low["below_v"] > 0:
        raise ConfigError("simulator.low_supply.below_v", f"{low['below_v']} V is no supply", "a number of volts > 0")
    options = _options(low["options"], "simulator.low_supply.options")
    if "gmin" not in options:
        raise ConfigError("simulator.low_supply.options", f"{low['options']!r} sets no gmin (the option the "
                          "low-supply decks exist for)", "a table with gmin (and abstol)")
    return {"below_v": float(low["below_v"]), "options": options}


def options_at(sim: dict, vdd_v: float) -> dict:
    """The .options of a deck at supply vdd_v: simulator.options, with simulator.low_supply's
    over them below its below_v."""
    low = sim.get("low_supply")
    if low and vdd_v < low["below_v"]:
        return {**sim["options"], **low["options"]}
    return dict(sim["options"])


def low_supply_options(sim: dict) -> dict:
    """The options of the Vmin stage's decks (every supply of its scan): simulator.options with
    simulator.low_supply's over them; ConfigError without [simulator.low_supply]."""
    if not sim.get("low_supply"):
        raise ConfigError("simulator.low_supply", "missing: the Vmin stage needs the options of its "
                          "low-supply decks (gmin where the result no longer moves)", "a table (below_v, options)")
    return {**sim["options"], **sim["low_supply"]["options"]}


def _vmin(raw: dict, cells: list[str]) -> dict:
    """[vmin]: the gate-pair SNM and Vmin stage (vmin/) at each of `corners` at temp_c, and at the
    run's corner at each of temps_c; cells: those it runs on (default all)."""
    v = {k: x for k, x in raw.items() if x is not None}
    _keys(v, "vmin.", VMIN, ("corners", "temps_c", "temp_c"))
    if (not v["corners"] or any(not isinstance(c, str) or not _IDENT.fullmatch(c) for c in v["corners"])
            or len(set(v["corners"])) != len(v["corners"])):
        raise ConfigError("vmin.corners", f"{v['corners']!r}: not a list of distinct corner names",
                          "model corners of the kit (checked against it)")
    if not v["temp_c"] > -273.15:
        raise ConfigError("vmin.temp_c", f"{v['temp_c']} C is below absolute zero", "a number of degrees C > -273.15")
    chosen = v.get("cells")
    if chosen is not None and (not chosen or any(c not in cells for c in chosen) or len(set(chosen)) != len(chosen)):
        raise ConfigError("vmin.cells", f"{chosen!r}: not a list of distinct cells of this config", cells)
    return {"corners": list(v["corners"]), "temp_c": float(v["temp_c"]), "temps_c": _temps(v["temps_c"], "vmin.temps_c"),
            "cells": None if chosen is None else list(chosen)}


def vmin_conditions(cfg: dict) -> list[tuple[str, float]]:
    """(corner, temp_c) of the Vmin stage: [vmin]'s corners at its temp_c, the run's corner at its
    temps_c, and each library with vdd_v = "vmin" at its own temperature (its lowest step is
    set by the Vmin found there); in that order, each once."""
    out = []
    v = cfg.get("vmin")
    if v:
        out += [(c, v["temp_c"]) for c in v["corners"]] + [(cfg["corner"], t) for t in v["temps_c"]]
    out += [(cfg["corner"], float(lib["temp_c"])) for lib in cfg["libraries"] if lib["vdd_v"] == VMIN_SUPPLY]
    return list(dict.fromkeys(out))


def _kit_compare(raw: dict, cells: list[dict]) -> dict:
    """[kit_compare]: model_sets, the kit's model sets the comparison with the kit's tables runs
    with (the run's own `models` and each other one named); cells: the cells it runs on with a
    set other than the run's (default every cell with a kit_cell); factor_cells: the cells whose
    layout factors are measured one at a time (report/layout_factors.txt)."""
    kc = {k: v for k, v in raw.items() if v is not None}      # config.json: null = the default
    _keys(kc, "kit_compare.", KIT_COMPARE, ())
    sets = kc.get("model_sets", list(MODEL_SETS))
    if not sets or any(s not in MODEL_SETS for s in sets) or len(set(sets)) != len(sets):
        raise ConfigError("kit_compare.model_sets", f"{sets!r}: not a list of distinct model sets of the kit",
                          list(MODEL_SETS))
    kit_cells = [Path(c["netlist"]).stem for c in cells if c["kit_cell"]]
    names = {}
    for key in ("cells", "factor_cells"):
        chosen = kc.get(key)
        if chosen is not None and (not chosen or any(c not in kit_cells for c in chosen)
                                   or len(set(chosen)) != len(chosen)):
            raise ConfigError(f"kit_compare.{key}", f"{chosen!r}: not a list of distinct cells of this config "
                              "with a kit_cell (the kit's tables and layout)", kit_cells)
        names[key] = None if chosen is None else list(chosen)
    return {"model_sets": list(sets), **names}      # cells None: every cell with a kit_cell


def _sensitivity(raw: dict, base_dir: Path, cells: list[str]) -> dict:
    """[sensitivity]: changes, each a simulator setting as `run --set` takes it (the NLDM decks run
    again at the same points with that one change); cells: the cells it runs on (default all)."""
    sens = {k: v for k, v in raw["sensitivity"].items() if v is not None}      # config.json: null = all
    _keys(sens, "sensitivity.", SENSITIVITY, ("changes",))
    changes = []
    for i, s in enumerate(sens["changes"]):
        where = f"sensitivity.changes[{i}]"
        if not isinstance(s, str):
            raise ConfigError(where, f"{s!r} is not a string", "KEY=VALUE of a simulator.* key")
        key, path, _ = parse_set(s)
        if path[0] != "simulator":
            raise ConfigError(where, f"{key}: not a simulator setting (the table measures the simulator's "
                              "own drift at fixed points)", "simulator.options.NAME=VALUE, simulator.steps_per_run=N")
        try:
            validate(apply_set({**raw, "sensitivity": None}, s, base_dir), base_dir)
        except ConfigError as e:
            raise ConfigError(where, f"{s!r}: {e}") from None
        changes.append(s)
    if not changes or len(set(changes)) != len(changes):
        raise ConfigError("sensitivity.changes", f"{sens['changes']!r}: not a list of distinct changes",
                          "a non-empty list of KEY=VALUE")
    chosen = sens.get("cells")
    if chosen is not None and (not chosen or any(c not in cells for c in chosen) or len(set(chosen)) != len(chosen)):
        raise ConfigError("sensitivity.cells", f"{chosen!r}: not a list of distinct cells of this config", cells)
    supplies = sens.get("supplies")
    listed = [lib["vdd_v"] for lib in raw["libraries"] if isinstance(lib, dict)]
    if supplies is not None and (not supplies or any(v not in listed for v in supplies)
                                 or len(set(map(str, supplies))) != len(supplies)):
        raise ConfigError("sensitivity.supplies", f"{supplies!r}: not a list of distinct supplies of this config's "
                          "libraries", [str(v) for v in dict.fromkeys(listed)])
    return {"changes": changes, "cells": None if chosen is None else list(chosen),   # None: every cell
            "supplies": None if supplies is None else list(supplies)}                # None: every library


def variant(cfg: dict, change: str) -> dict:
    """The validated config `cfg` with one more `run --set` change (a sensitivity variant): its
    simulator settings are what the variant's decks run with."""
    raw = copy.deepcopy({k: v for k, v in cfg.items() if k != "sensitivity"})
    return validate(apply_set(raw, change, Path.cwd()), Path.cwd())


def _temps(v, key: str) -> list[float]:
    valid = "a non-empty list of distinct temperatures in C, each > -273.15"
    if (not isinstance(v, list) or not v or len(set(v)) != len(v)
            or any(isinstance(t, bool) or not isinstance(t, (int, float)) or not math.isfinite(t) or not t > -273.15
                   for t in v)):
        raise ConfigError(key, f"{v!r} is no list of temperatures", valid)
    return [float(t) for t in v]


def _devices(dev: dict, cells: dict) -> dict:
    """[devices]: temps_c for every distinct device of the cells; [[devices.temperatures]]: more
    temperatures for the device of one cell instance (cell, device = the instance name)."""
    _keys(dev, "devices.", DEVICES, ("temps_c",))
    out = {"temps_c": _temps(dev["temps_c"], "devices.temps_c"), "temperatures": []}
    for i, e in enumerate(dev.get("temperatures", [])):
        where = f"devices.temperatures[{i}]."
        if not isinstance(e, dict):
            raise ConfigError(f"devices.temperatures[{i}]", f"{e!r} is not a table",
                              "a [[devices.temperatures]] table (cell, device, temps_c)")
        _keys(e, where, DEVICE_TEMPS, tuple(DEVICE_TEMPS))
        if e["cell"] not in cells:
            raise ConfigError(where + "cell", f"{e['cell']!r} is not a cell of this config"
                              + _suggest(e["cell"], cells), list(cells))
        instances = [d.name for d in cells[e["cell"]].devices]
        if e["device"] not in instances:
            raise ConfigError(where + "device", f"{e['device']!r} is not a device of {e['cell']}"
                              + _suggest(e["device"], instances), instances)
        out["temperatures"].append({"cell": e["cell"], "device": e["device"],
                                    "temps_c": _temps(e["temps_c"], where + "temps_c")})
    return out


def library_cells(spec: dict, cells: list[tuple[str, str | None]]) -> list[str]:
    """Names of the cells, of cells = [(subckt name, kit_cell or None)], in a library of `spec`:
    those spec["cells"] names (all when it names none), and in an extracted library only those
    with a kit_cell (a kit layout)."""
    chosen = spec.get("cells")
    return [name for name, kit_cell in cells
            if (chosen is None or name in chosen) and (spec.get("view", "netlist") == "netlist" or kit_cell)]


def model_corners(kit: Kit) -> list[str]:
    """Section names of the kit's model library (.lib tt ... .endl tt)."""
    text = kit.models_lib.read_text(errors="replace")
    return re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.M | re.I)


def kit_for(cfg: dict, kit: Kit) -> Kit:
    """The kit whose model library is the config's `models` (a model set of the kit, default
    combined, or a file): every deck reads kit.models_lib."""
    models = cfg.get("models") or DEFAULT_MODEL_SET
    return dataclasses.replace(kit, models_lib=kit.model_set(models) if models in MODEL_SETS else Path(models))


def model_set_name(cfg: dict) -> str:
    """The config's model set by name, or "file" for a model library given as a file."""
    models = cfg.get("models") or DEFAULT_MODEL_SET
    return models if models in MODEL_SETS else "file"


def reference_corners(kit: Kit) -> list[str]:
    """Corners with a kit sky130_fd_sc_hd Liberty at 25 C, 1.80 V (what we compare against)."""
    tail = "_" + corner_name("", 25, 1.8)[1:]          # "_025C_1v80"
    return sorted(p.name[len("sky130_fd_sc_hd__"):-len(tail + ".lib")]
                  for p in kit.sc_lib_dir.glob(f"sky130_fd_sc_hd__*{tail}.lib"))


def _kit_spice_cells(kit: Kit) -> set[str]:
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", kit.sc_spice.read_text(errors="replace"), re.M | re.I))


def check_kit(cfg: dict, kit: Kit) -> None:
    """What the config names in the kit exists there: model corner, reference corner, kit cells."""
    models = kit_for(cfg, kit)
    corners = model_corners(models)
    if cfg["corner"] not in corners:
        raise ConfigError("corner", f"{cfg['corner']!r} is not a section of {models.models_lib.name}"
                          + _suggest(cfg["corner"], corners), corners)
    for c in (cfg.get("vmin") or {}).get("corners", []):
        if c not in corners:
            raise ConfigError("vmin.corners", f"{c!r} is not a section of {models.models_lib.name}"
                              + _suggest(c, corners), corners)
    refs = reference_corners(kit)
    if cfg["reference_corner"] not in refs:
        raise ConfigError("reference_corner", f"no kit Liberty {kit.liberty(cfg['reference_corner'], 25, 1.8).name}",
                          refs)
    spice = _kit_spice_cells(kit)
    liberty = set(cell_names(kit.liberty(cfg["reference_corner"], 25, 1.8)))
    named = [(f"cells[{i}].{k}", c[k]) for i, c in enumerate(cfg["cells"]) for k in ("kit_cell", "area_like")
             if c.get(k)]
    for key, kc in [("ranged_like", cfg["ranged_like"])] + named:
        where = (["spice netlist"] if kc not in spice else []) + (["Liberty"] if kc not in liberty else [])
        if where:
            close = difflib.get_close_matches(kc, sorted(spice & liberty), n=5)
            raise ConfigError(key, f"{kc!r} is not a cell of the kit's sky130_fd_sc_hd "
                              f"{' or '.join(where)}", close or f"one of its {len(spice & liberty)} cells",
                              label="closest kit cells" if close else "valid")


def tools_needed(cfg: dict) -> list[str]:
    """ngspice always; Magic and Netgen when a cell's kit layout is extracted and LVS-matched: for
    its device parameters (device_params = "layout") or for an extracted library."""
    extracted = any(lib["view"] == "extracted" for lib in cfg["libraries"])
    layout = any(c["kit_cell"] and (extracted or c.get("device_params", "layout") == "layout") for c in cfg["cells"])
    return ["ngspice"] + (["magic", "netgen"] if layout else [])


def missing_tools(cfg: dict) -> list[str]:
    return [t for t in tools_needed(cfg) if shutil.which(t) is None]
