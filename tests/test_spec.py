"""What every Liberty of the main job says, against the run's config and the kit,
and the writer's precision (items 2, 5).

Each Liberty is parsed here with liberty-parser directly, not through guardbandwatch.kit (whose
readers feed the writer), and the kit header is read by this file's own small reader from
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib. Numbers written
from the config (0.4, 25) round-trip exactly through the writer's 7 significant figures, so they
are compared exactly; table values and capacitances to 1e-6 relative (7 figures: <= 5e-7).
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from liberty.parser import parse_liberty

from conftest import job_config
from guardbandwatch import config as config_module
from guardbandwatch.config import library_cells

KIT_LIB_DIR = Path(os.environ.get("PDK_ROOT", "$PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
KIT_HEADER_LIB = KIT_LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"

THRESHOLDS = tuple(f"{k}_{e}" for k in ("input_threshold_pct", "output_threshold_pct",
                                        "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for e in ("rise", "fall"))
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
RAILS_SUPPLY, RAILS_GROUND = ("VPWR", "VPB"), ("VGND", "VNB")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
WRITER_REL = 1e-6       # 7 significant figures written: rounding <= 5e-7 of the value

# The libraries of the job fixture's config (tests/conftest.py), one test id each; the one at Vmin
# (vdd_v = "vmin") is written only where a cell makes a logic level there: test_library_at_vmin_*
CONFIG_LIBS = [s for s in job_config()["libraries"] if s["vdd_v"] != config_module.VMIN_SUPPLY]
VMIN_LIBS = [s for s in job_config()["libraries"] if s["vdd_v"] == config_module.VMIN_SUPPLY]
LIB_IDS = [f"{s.get('view', 'netlist')}-{s['vdd_v']:.2f}V-{s['temp_c']}C" for s in CONFIG_LIBS]
per_library = pytest.mark.parametrize("spec", CONFIG_LIBS, ids=LIB_IDS)


# ---------------------------------------------------------------- independent readers

def _strip(x) -> str:
    return str(x).strip().strip('"')


def _head_text(path: Path) -> str:
    """A Liberty's library-level text: everything before its first cell group, closed."""
    text = []
    with open(path) as f:
        for line in f:
            if re.match(r"\s*cell\s*\(", line):
                break
            text.append(line)
    return "".join(text) + "}\n"


def kit_header():
    return parse_liberty(_head_text(KIT_HEADER_LIB))


def kit_corner_name(corner: str, temp_c: float, vdd_v: float) -> str:
    """The kit's corner naming (ss_n40C_1v60, tt_025C_1v80), as test_kit_corner_naming reads it
    from the kit's own files: n + two digits below 0 C, three digits from 0 C; volts 'v' centivolts."""
    t = round(temp_c)
    cv = round(vdd_v * 100)
    return f"{corner}_{'n%02d' % -t if t < 0 else '%03d' % t}C_{cv // 100}v{cv % 100:02d}"


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def time_scale_s(lib) -> float:
    """Seconds per time unit of a parsed Liberty ("1ns" -> 1e-9)."""
    m = re.fullmatch(r"(\d+(?:\.\d*)?)([fpnum]?)s", _strip(lib["time_unit"]))
    return float(m.group(1)) * _SCALE[m.group(2)]


def cap_scale_f(lib) -> float:
    """Farads per capacitive_load_unit of a parsed Liberty ((1.0, "pf") -> 1e-12)."""
    n, u = lib["capacitive_load_unit"]
    m = re.fullmatch(r"([fpnum]?)f", _strip(u).lower())
    return float(n) * _SCALE[m.group(1)]


def floats(attr) -> np.ndarray:
    """index_1 ("a, b, c") as parsed: a one-string list."""
    s = attr[0] if isinstance(attr, list) else attr
    return np.array([float(x) for x in _strip(s).replace("\\", "").split(",")])


def _job_library(job, spec):
    view = spec.get("view", "netlist")
    [lb] = [lb for lb in job.libraries
            if lb.view == view and lb.vdd_v == spec["vdd_v"] and lb.temp_c == spec["temp_c"] and not lb.at_vmin]
    return lb


def _parsed(lb):
    return parse_liberty(lb.path.read_text())


def _cells(config, spec: dict):
    """Our cells in a library of this spec (config.library_cells: the cells it names; an extracted
    one holds those with a kit layout)."""
    return library_cells(spec, [(Path(c["netlist"]).stem, c["kit_cell"]) for c in config["cells"]])


# ---------------------------------------------------------------- the kit's naming, from the kit

def test_kit_corner_naming():
    """kit_corner_name reproduces every kit Liberty's operating-condition and library name from its
    own nom_temperature and nom_voltage (18 files: -40 / 25 / 100 C, 1.28-1.95 V)."""
    files = sorted(KIT_LIB_DIR.glob("sky130_fd_sc_hd__*.lib"))
    assert len(files) >= 10, KIT_LIB_DIR
    for f in files:
        hdr = parse_liberty(_head_text(f))
        name = _strip(hdr["default_operating_conditions"])
        corner = name.split("_")[0]
        assert name == kit_corner_name(corner, float(hdr["nom_temperature"]), float(hdr["nom_voltage"])), f.name
        assert _strip(hdr.args[0]) == f"sky130_fd_sc_hd__{name}", f.name


# ---------------------------------------------------------------- spec values of each Liberty

@pytest.mark.xfail(os.environ.get("GBW_TEST_CONFIG") == "default", strict=True,
                   reason="GAPS.md: the main job's 0.15 V library without gbw_nand2_1_xt (its ranging chain fails)")
def test_job_wrote_the_configs_libraries(job):
    """Every library of the config at a listed supply, with every cell it names (none excluded for
    its output levels); the one at Vmin besides, when written."""
    want = sorted((s.get("view", "netlist"), s["vdd_v"], s["temp_c"]) for s in CONFIG_LIBS)
    assert sorted((lb.view, lb.vdd_v, lb.temp_c) for lb in job.libraries if not lb.at_vmin) == want
    assert all(lb.path.is_file() for lb in job.libraries)
    assert all(lb.excluded == {} for lb in job.libraries if not lb.at_vmin), \
        [(lb.name, lb.excluded) for lb in job.libraries]


@pytest.mark.parametrize("spec", [pytest.param(s, marks=pytest.mark.xfail(
    strict=True, reason="GAPS.md: the library at Vmin: no cell's static output is a logic level there"))
    for s in VMIN_LIBS], ids=[f"vmin-{s['temp_c']}C" for s in VMIN_LIBS])
def test_library_at_vmin_written_with_every_cell(job, spec):
    """The vdd_v = "vmin" library: at the worst cell's Vmin rounded up to 10 mV, every cell it names
    characterised there (each static output a logic level: measure.LEVEL_FRAC)."""
    notes = "; ".join(job.vmin_notes + [f"{c}: {why}" for _, c, why in job.not_characterised])
    [lb] = [lb for lb in job.libraries if lb.at_vmin and lb.temp_c == spec["temp_c"]] or [None]
    assert lb is not None, f"not written: {notes}"
    assert lb.excluded == {}, f"{lb.name}: {lb.excluded}"


@per_library
def test_library_name_and_operating_conditions(job, spec):
    cfg, lb = job.config, _job_library(job, spec)
    lib, kit = _parsed(lb), kit_header()
    view = spec.get("view", "netlist")
    opcond = kit_corner_name(cfg["corner"], spec["temp_c"], spec["vdd_v"])
    name = f"{cfg['library_prefix']}__{opcond}" + ("" if view == "netlist" else f"_{view}")
    assert _strip(lib.args[0]) == name == lb.name == lb.path.stem
    # nom_*: the library's own point (as every kit corner file has it); nom_process the kit's.
    assert float(lib["nom_voltage"]) == spec["vdd_v"]
    assert float(lib["nom_temperature"]) == spec["temp_c"]
    assert float(lib["nom_process"]) == float(kit["nom_process"])
    [oc] = lib.get_groups("operating_conditions")
    [kit_oc] = kit.get_groups("operating_conditions")
    assert _strip(oc.args[0]) == opcond
    assert _strip(lib["default_operating_conditions"]) == opcond
    assert float(oc["process"]) == float(kit_oc["process"]) == float(kit["nom_process"])
    assert float(oc["temperature"]) == spec["temp_c"]
    assert float(oc["voltage"]) == spec["vdd_v"]


@per_library
def test_voltage_map_of_all_four_rails(job, spec):
    """VPWR and VPB at the library's supply, VGND and VNB at 0; every pg_pin names one of them."""
    lib = _parsed(_job_library(job, spec))
    vmap = {_strip(n): float(v) for n, v in lib.get_attributes("voltage_map")}
    want = {r: spec["vdd_v"] for r in RAILS_SUPPLY} | {r: 0.0 for r in RAILS_GROUND}
    assert vmap == want
    for cell in lib.get_groups("cell"):
        pg = {_strip(p.args[0]): _strip(p["voltage_name"]) for p in cell.get_groups("pg_pin")}
        assert set(pg) == set(want) and all(p == v for p, v in pg.items()), (cell.args, pg)


@per_library
def test_thresholds_derate_units_are_the_kits(job, spec):
    lib, kit = _parsed(_job_library(job, spec)), kit_header()
    for k in (*THRESHOLDS, "slew_derate_from_library"):
        assert float(lib[k]) == float(kit[k]), k
    for k in (*UNITS, "delay_model"):
        assert _strip(lib[k]) == _strip(kit[k]), k
    (n, u), (kn, ku) = lib["capacitive_load_unit"], kit["capacitive_load_unit"]
    assert (float(n), _strip(u)) == (float(kn), _strip(ku))


@per_library
def test_output_max_transition_and_capacitance_are_index_ends(job, spec):
    """max_transition = index_1's last (slew), max_capacitance = index_2's last (load), in the
    Liberty's units; where an output's tables differ, the smallest end (covered by all)."""
    lib = _parsed(_job_library(job, spec))
    outputs = 0
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if _strip(pin["direction"]) != "output":
                continue
            outputs += 1
            tabs = [g for t in pin.get_groups("timing") for name in TABLES for g in t.get_groups(name)]
            assert tabs, (cell.args, pin.args)
            where = (_strip(cell.args[0]), _strip(pin.args[0]))
            assert pin.get("max_transition") is not None, where
            assert pin.get("max_capacitance") is not None, where
            assert float(pin["max_transition"]) == min(floats(g["index_1"])[-1] for g in tabs), where
            assert float(pin["max_capacitance"]) == min(floats(g["index_2"])[-1] for g in tabs), where
    assert outputs == len(_cells(job.config, spec))


# ---------------------------------------------------------------- writer precision

@per_library
def test_writer_round_trip_of_measurements(job, spec):
    """Writer round trip, not a physics check: every table value of each written Liberty equals the
    run's own measurement in runs/nldm_<view>_<cell>[_low_supply]/measured.csv at its (slew, load) to 1e-6
    relative, every measured point is in the table once, and rise_/fall_capacitance equal the
    median |input charge| / vdd of that run's points per edge, capacitance their mean.

    Catches a writer that rounds (3 significant figures), moves one point (one interior x1.3),
    or swaps, copies or drops a value (rise_capacitance written from the fall one: 4e-5 apart).
    """
    lb = _job_library(job, spec)
    lib = _parsed(lb)
    t_s, c_f = time_scale_s(lib), cap_scale_f(lib)
    bad = []

    def check(what, got, want):
        if not abs(got - want) <= WRITER_REL * abs(want):
            bad.append(f"{what}: Liberty {float(got):.9g} vs measured {float(want):.9g} ({(got - want) / want:+.2e})")

    for cname in _cells(job.config, lb.spec):
        # the deck of the library's options: below simulator.low_supply.below_v its own (_low_supply)
        low = config_module.options_at(job.config["simulator"], lb.vdd_v) != job.config["simulator"]["options"]
        m = pd.read_csv(job.out_dir / "runs" / f"nldm_{lb.view}_{cname}{'_low_supply' if low else ''}" / "measured.csv")
        m = m[np.isclose(m["vdd_v"], lb.vdd_v, rtol=1e-9, atol=0) & np.isclose(m["temp_c"], lb.temp_c, rtol=0, atol=1e-9)]
        assert len(m), f"{cname}: no measured point at {lb.vdd_v} V, {lb.temp_c} C"
        [cell] = [c for c in lib.get_groups("cell") if _strip(c.args[0]) == cname]
        n_tables = 0
        for pin in cell.get_groups("pin"):
            pname = _strip(pin.args[0])
            if _strip(pin["direction"]) == "input":
                mp = m[m["related_pin"] == pname]
                assert len(mp), f"{cname} {pname}: no measured arc from it"
                want = {e: float(np.median(np.abs(mp[f"qin_{e}"]) / mp["vdd_v"])) for e in ("rise", "fall")}
                want[""] = 0.5 * (want["rise"] + want["fall"])
                for e, attr in (("rise", "rise_capacitance"), ("fall", "fall_capacitance"), ("", "capacitance")):
                    check(f"{cname} {pname} {attr}", float(pin[attr]) * c_f, want[e])
            for timing in pin.get_groups("timing"):
                arc = f"{_strip(timing['related_pin'])}->{pname}"
                ma = m[m["arc"] == arc]
                for tname in TABLES:
                    for g in timing.get_groups(tname):
                        n_tables += 1
                        i1, i2 = floats(g["index_1"]) * t_s, floats(g["index_2"]) * c_f
                        vals = g.get_array("values") * t_s
                        assert vals.shape == (i1.size, i2.size), (cname, arc, tname)
                        assert len(ma) == vals.size, f"{cname} {arc}: {len(ma)} measured points, table {vals.shape}"
                        seen = set()
                        for r in ma.itertuples(index=False):
                            [i] = np.flatnonzero(np.abs(i1 - r.slew_s) <= WRITER_REL * r.slew_s)
                            [j] = np.flatnonzero(np.abs(i2 - r.load_f) <= WRITER_REL * r.load_f)
                            seen.add((i, j))
                            check(f"{cname} {arc} {tname}[{i},{j}]", vals[i, j], getattr(r, tname))
                        assert len(seen) == vals.size, (cname, arc, tname)
        assert n_tables == len(TABLES) * len(m["arc"].unique()), cname
    assert not bad, f"{len(bad)} value(s) differ:\n" + "\n".join(bad[:20])
