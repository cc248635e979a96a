"""Our cell netlists against the kit's (the cell set).

- Each kit-sized cell (gbw_inv_1, inv_2, nand2_1, nor2_1, and4_1, and the test inputs
  tests/cases/xor2_1.spice, mux2_1.spice) is the kit's sky130_fd_sc_hd cell as a transistor
  netlist: model, W, L and connectivity up to device order (cells.device_mismatches), read from
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice.
- The _xt cells are their parents with every NMOS W and L x2, PMOS unchanged ("Ultra-low Voltage
  Digital Circuits and Extreme Temperature Electronics Design", section 3.2).
- The logic each netlist computes (switch-level, cells.Cell.truth_table) is the kit Liberty's
  function of the counterpart cell, both evaluated as truth tables.
- Planted faults (a swapped gate, one W off, one model off, one L off, a PMOS doubled in an _xt
  cell) must each be reported by the comparison; renamed internal nets, swapped drain/source
  and shuffled devices must not.
"""
from __future__ import annotations

import itertools
from dataclasses import replace
from pathlib import Path

import pytest

from guardbandwatch.cells import Cell, _evaluate, device_mismatches, nmos_scaled, read_cell
from guardbandwatch.kit import find_kit
from guardbandwatch.kit import read_cell as read_liberty_cell
from guardbandwatch.signoff import eval_function

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "guardbandwatch" / "cells"
CASES = Path(__file__).resolve().parent / "cases"

# our netlist -> the kit cell it is sized as
KIT_SIZED = {
    CELLS / "gbw_inv_1.spice": "inv_1",
    CELLS / "gbw_inv_2.spice": "inv_2",
    CELLS / "gbw_nand2_1.spice": "nand2_1",
    CELLS / "gbw_nor2_1.spice": "nor2_1",
    CELLS / "gbw_and4_1.spice": "and4_1",
    CASES / "xor2_1.spice": "xor2_1",
    CASES / "mux2_1.spice": "mux2_1",
}
XT = {"gbw_inv_1_xt": "gbw_inv_1", "gbw_nand2_1_xt": "gbw_nand2_1"}
# our netlist -> the kit cell whose Liberty function it must compute (the Schmitt buffer is a
# buffer like buf_1; the _xt cells compute their parents' functions)
FUNCTION_OF = {**KIT_SIZED, CELLS / "gbw_stbuf_1.spice": "buf_1",
               CELLS / "gbw_inv_1_xt.spice": "inv_1", CELLS / "gbw_nand2_1_xt.spice": "nand2_1"}


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def _kit_cell(kit, short: str) -> Cell:
    return read_cell(kit.sc_spice, f"sky130_fd_sc_hd__{short}")


def _ours(name: str) -> Cell:
    return read_cell(CELLS / f"{name}.spice")


def _id(p: Path) -> str:
    return p.stem


# ---------------------------------------------------------------- parsing, pins, logic

def test_every_cell_netlist_parses():
    """One .subckt per file, named as the file; pins in the kit's order; no parasitics."""
    want = {"gbw_inv_1": ("A", "Y", 2), "gbw_inv_2": ("A", "Y", 4), "gbw_nand2_1": ("AB", "Y", 4),
            "gbw_nor2_1": ("AB", "Y", 4), "gbw_and4_1": ("ABCD", "X", 10),
            "gbw_stbuf_1": ("A", "X", 8), "gbw_inv_1_xt": ("A", "Y", 2),
            "gbw_nand2_1_xt": ("AB", "Y", 4)}
    files = sorted(CELLS.glob("*.spice"))
    assert sorted(f.stem for f in files) == sorted(want)
    for f in files:
        c = read_cell(f)
        ins, out, n = want[f.stem]
        assert c.name == f.stem
        assert f.read_text().lower().count(".subckt") == 1, f
        assert c.inputs == tuple(ins) and c.outputs == (out,), c.name
        assert c.ports == (*ins, "VGND", "VNB", "VPB", "VPWR", out), c.name
        assert len(c.devices) == n and c.parasitic_caps == 0, c.name


@pytest.mark.parametrize("name, expected", [
    ("gbw_inv_2", lambda a: 1 - a["A"]),
    ("gbw_nand2_1", lambda a: 1 - (a["A"] & a["B"])),
    ("gbw_nor2_1", lambda a: 1 - (a["A"] | a["B"])),
    ("gbw_and4_1", lambda a: a["A"] & a["B"] & a["C"] & a["D"]),
    ("gbw_stbuf_1", lambda a: a["A"]),
    ("gbw_inv_1_xt", lambda a: 1 - a["A"]),
    ("gbw_nand2_1_xt", lambda a: 1 - (a["A"] & a["B"])),
])
def test_switch_level_function_by_hand(name, expected):
    """The truth tables against the functions written out by hand (the specification's list)."""
    c = _ours(name)
    out = c.outputs[0]
    for vals, y in c.truth_table(out).items():
        assert y == expected(dict(zip(c.inputs, vals))), (name, vals)


@pytest.mark.parametrize("netlist", list(FUNCTION_OF), ids=_id)
def test_function_matches_kit_liberty(kit, netlist):
    """Switch-level truth table of our netlist == the kit Liberty function of its counterpart,
    at every input combination; and every internal node settles to 0 or 1."""
    short = FUNCTION_OF[netlist]
    ours = read_cell(netlist)
    lib = read_liberty_cell(kit.liberty("tt", 25, 1.8), f"sky130_fd_sc_hd__{short}")
    assert list(lib.functions) == list(ours.outputs)
    for out, func in lib.functions.items():
        for vals, y in ours.truth_table(out).items():
            assert y == eval_function(func, dict(zip(ours.inputs, vals))), (ours.name, out, vals, func)


def test_schmitt_buffer_evaluates_as_buffer():
    """gbw_stbuf_1: X = A, positive_unate; the Schmitt stage output sb = !A, and the virtual
    rails are internal nets, not ports. The feedback devices (MNF from VPWR to vn, MPF from VGND
    to vp) pass the opposite rail, which switch-level evaluation does not propagate (a node is
    1 through on PMOS from VPWR, 0 through on NMOS from VGND): they cannot fight the stacks."""
    c = _ours("gbw_stbuf_1")
    assert c.inputs == ("A",) and c.outputs == ("X",)
    assert {"vp", "vn", "sb"}.isdisjoint(c.ports)
    assert c.function("X") == "(A)"
    assert c.timing_sense("A", "X") == "positive_unate"
    for a in (0, 1):
        v = _evaluate(c, {"A": a})
        assert (v["sb"], v["X"]) == (1 - a, a)
        # the duplicated stack next to the rail drives its virtual rail when on
        assert v.get("vn") == (0 if a else None) and v.get("vp") == (None if a else 1)


def test_and4_internal_node_settles():
    """The NAND4 node and the stack nodes settle in switch-level evaluation for every input."""
    c = _ours("gbw_and4_1")
    for vals in itertools.product((0, 1), repeat=4):
        v = _evaluate(c, dict(zip(c.inputs, vals)))
        assert v["nd"] == 1 - all(vals) and v["X"] == all(vals), vals


# ---------------------------------------------------------------- structure vs the kit

@pytest.mark.parametrize("netlist", list(KIT_SIZED), ids=_id)
def test_kit_sized_cell_matches_kit_netlist(kit, netlist):
    ours, ref = read_cell(netlist), _kit_cell(kit, KIT_SIZED[netlist])
    assert device_mismatches(ours, ref) == []
    # the comparison looked at something: same device count, and the sizes are the kit's
    assert len(ours.devices) == len(ref.devices) > 0


@pytest.mark.parametrize("xt, parent", list(XT.items()))
def test_xt_cell_is_parent_with_nmos_doubled(xt, parent):
    ours, par = _ours(xt), _ours(parent)
    assert device_mismatches(ours, nmos_scaled(par, 2.0)) == []
    # and explicitly: each NMOS W and L is 2x a parent NMOS's, each PMOS is a parent PMOS
    um = lambda x: round(x, 6)       # the netlists write W, L to 0.01 um
    n_ours = sorted((d.model, um(d.w_um), um(d.l_um)) for d in ours.devices if d.is_nmos)
    n_par = sorted((d.model, um(2 * d.w_um), um(2 * d.l_um)) for d in par.devices if d.is_nmos)
    assert n_ours == n_par and len(n_ours) > 0
    p_ours = sorted((d.model, d.w_um, d.l_um) for d in ours.devices if not d.is_nmos)
    p_par = sorted((d.model, d.w_um, d.l_um) for d in par.devices if not d.is_nmos)
    assert p_ours == p_par and len(p_ours) > 0
    # not the parent itself
    assert device_mismatches(ours, par) != []


def test_xt_planted_fault_pmos_doubled_too():
    """An _xt cell whose PMOS were doubled as well must fail the _xt comparison."""
    par = _ours("gbw_inv_1")
    all_doubled = replace(par, devices=tuple(replace(d, w_um=2 * d.w_um, l_um=2 * d.l_um)
                                             for d in par.devices))
    msgs = device_mismatches(all_doubled, nmos_scaled(par, 2.0))
    assert any("pfet_01v8_hvt W=2u L=0.3u" in m for m in msgs), msgs


# ---------------------------------------------------------------- planted faults

def _with(cell: Cell, dev: str, **changes) -> Cell:
    devs = tuple(replace(d, **changes) if d.name == dev else d for d in cell.devices)
    assert devs != cell.devices, f"{cell.name} has no device {dev}"
    return replace(cell, devices=devs)


def test_comparison_ignores_names_order_and_drain_source(kit):
    """Renamed internal nets, drain/source swapped, devices reversed: still the kit's cell."""
    ours = _ours("gbw_and4_1")
    rename = {"nd": "q1", "na": "q2", "nb": "q3", "nc": "q4"}
    r = lambda n: rename.get(n, n)
    devs = tuple(replace(d, drain=r(d.source), source=r(d.drain), gate=r(d.gate))
                 for d in reversed(ours.devices))
    assert device_mismatches(replace(ours, devices=devs), _kit_cell(kit, "and4_1")) == []


@pytest.mark.parametrize("name, kit_name, dev, changes, expect", [
    # the NMOS stack's gates swapped: A next to VGND, B next to Y (the function is the same)
    ("gbw_nand2_1", "nand2_1", None, None, "connectivity differs"),
    ("gbw_nand2_1", "nand2_1", "XMPA", dict(w_um=0.99), "W=0.99u"),
    ("gbw_nand2_1", "nand2_1", "XMPB", dict(model="sky130_fd_pr__pfet_01v8"), "pfet_01v8 W=1u"),
    ("gbw_nand2_1", "nand2_1", "XMNB", dict(l_um=0.30), "L=0.3u"),
    ("gbw_inv_2", "inv_2", "XMN1", dict(w_um=0.64), "W=0.64u"),         # one parallel finger
    ("gbw_and4_1", "and4_1", "XMND", dict(gate="C"), "connectivity differs"),
    ("gbw_and4_1", "and4_1", "XMNX", dict(model="sky130_fd_pr__nfet_01v8_lvt"), "nfet_01v8_lvt"),
    ("gbw_nor2_1", "nor2_1", "XMPA", dict(bulk="VNB"), "connectivity differs"),
])
def test_planted_fault_is_reported(kit, name, kit_name, dev, changes, expect):
    ours = _ours(name)
    if dev is None:
        swap = {"A": "B", "B": "A"}
        ours = replace(ours, devices=tuple(replace(d, gate=swap[d.gate]) if d.is_nmos else d
                                           for d in ours.devices))
    else:
        ours = _with(ours, dev, **changes)
    msgs = device_mismatches(ours, _kit_cell(kit, kit_name))
    assert msgs and any(expect in m for m in msgs), msgs
    assert all(m.startswith(f"{name} vs sky130_fd_sc_hd__{kit_name}") for m in msgs), msgs


def test_planted_fault_ports_out_of_order(kit):
    ours = _ours("gbw_nand2_1")
    ours = replace(ours, ports=("B", "A", *ours.ports[2:]))
    msgs = device_mismatches(ours, _kit_cell(kit, "nand2_1"))
    assert any("ports B A VGND" in m for m in msgs), msgs


def test_long_pulldown_case_differs_from_kit(kit):
    """tests/cases/gbw_nand2_1_long_pulldown.spice (the bench's planted fault) is caught here too:
    one NMOS at L=0.30u where the kit has two at 0.15u."""
    ours = read_cell(CASES / "gbw_nand2_1_long_pulldown.spice")
    assert ours.name == "gbw_nand2_1"
    msgs = device_mismatches(ours, _kit_cell(kit, "nand2_1"))
    assert any("nfet_01v8 W=0.65u L=0.3u where sky130_fd_sc_hd__nand2_1 has 0" in m for m in msgs), msgs
    assert device_mismatches(ours, _ours("gbw_nand2_1")) != []
    # its function is untouched: only the bench's timing can tell
    assert ours.truth_table("Y") == _ours("gbw_nand2_1").truth_table("Y")
