"""Arcs with more than one sensitising state: derived from the netlist, each state
characterised and written with `when`, plus the unconditional group as the worst of them.

None of our cells needs it; the test cells are tests/cases/xor2_1.spice (A->X positive when !B,
negative when B: non_unate) and mux2_1.spice (A0->X positive when !S, with A1 at 0 or 1: two
states of one sense; S->X non_unate).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from guardbandwatch.cells import read_cell as read_netlist
from guardbandwatch.kit import TABLE_NAMES, TimingKey, find_kit, read_cell, read_header
from guardbandwatch.liberty import LibCell, write_liberty
from guardbandwatch.measure import arcs_of, cell_timing, combined_sense, pin_pairs, ramp_point, run_nldm
from guardbandwatch.signoff import sta_read_liberty

CASES = Path(__file__).resolve().parent / "cases"
PS, FF = 1e-12, 1e-15


def _states(cell):
    return {(a.related_pin, a.pin, a.when): (a.timing_sense, dict(a.side_inputs)) for a in arcs_of(cell)}


def test_xor2_states_from_the_netlist():
    got = _states(read_netlist(CASES / "xor2_1.spice"))
    assert got == {("A", "X", "!B"): ("positive_unate", {"B": 0}), ("A", "X", "B"): ("negative_unate", {"B": 1}),
                   ("B", "X", "!A"): ("positive_unate", {"A": 0}), ("B", "X", "A"): ("negative_unate", {"A": 1})}
    pairs = pin_pairs(arcs_of(read_netlist(CASES / "xor2_1.spice")))
    assert {p: combined_sense(s) for p, s in pairs.items()} == {("A", "X"): "non_unate", ("B", "X"): "non_unate"}


def test_mux2_states_from_the_netlist():
    got = _states(read_netlist(CASES / "mux2_1.spice"))
    assert got == {
        ("A0", "X", "!A1&!S"): ("positive_unate", {"A1": 0, "S": 0}),
        ("A0", "X", "A1&!S"): ("positive_unate", {"A1": 1, "S": 0}),
        ("A1", "X", "!A0&S"): ("positive_unate", {"A0": 0, "S": 1}),
        ("A1", "X", "A0&S"): ("positive_unate", {"A0": 1, "S": 1}),
        ("S", "X", "!A0&A1"): ("positive_unate", {"A0": 0, "A1": 1}),
        ("S", "X", "A0&!A1"): ("negative_unate", {"A0": 1, "A1": 0})}
    pairs = pin_pairs(arcs_of(read_netlist(CASES / "mux2_1.spice")))
    assert {p: combined_sense(s) for p, s in pairs.items()} == {
        ("A0", "X"): "positive_unate", ("A1", "X"): "positive_unate", ("S", "X"): "non_unate"}


def test_single_state_cells_have_no_when():
    for name in ("gbw_inv_1", "gbw_nand2_1", "gbw_nor2_1", "gbw_and4_1", "gbw_stbuf_1"):
        cell = read_netlist(Path(__file__).resolve().parent.parent / "guardbandwatch" / "cells" / f"{name}.spice")
        assert all(a.when == "" for a in arcs_of(cell)), name


@pytest.fixture(scope="module")
def xor2(tmp_path_factory):
    """XOR2 measured at 2 slews x 2 loads, 1.80 V; its Liberty written by our writer."""
    kit = find_kit()
    hdr = read_header(kit.header_liberty)
    cell = read_netlist(CASES / "xor2_1.spice")
    d = tmp_path_factory.mktemp("xor2")
    pts = [ramp_point(hdr, 0, 1.8, 25, s, c) for s in (20 * PS, 400 * PS) for c in (2 * FF, 30 * FF)]
    m = run_nldm(cell, pts, kit, hdr, d / "nldm", "tt")
    ct = cell_timing(cell, m, 0, cell.name)
    lib = write_liberty(d / "xor2.lib", name="gbw_when_test", hdr=hdr, corner="tt", vdd_v=1.8, temp_c=25,
                        comment="when test", cells=[LibCell(cell, ct, 8.76)], provenance={})
    return cell, m, ct, lib, kit, hdr, d


def test_each_state_measured_with_its_own_edge(xor2):
    """Every state measured at every point; the two states of A (B held at 0, B held at 1: a
    different pull-up/pull-down path) give different tables."""
    _, m, ct, *_ = xor2
    assert set(m["arc"]) == {"A->X when !B", "A->X when B", "B->X when !A", "B->X when A"}
    assert not m[list(TABLE_NAMES)].isna().any().any()
    pos = ct.timings[TimingKey("A", "X", "combinational", "!B", "positive_unate")]
    neg = ct.timings[TimingKey("A", "X", "combinational", "B", "negative_unate")]
    for t in TABLE_NAMES:
        assert not np.allclose(pos[t].values, neg[t].values, rtol=0.01, atol=0), t


def test_unconditional_group_is_the_worst_state(xor2):
    _, _, ct, lib, *_ = xor2
    back = read_cell(lib, "gbw_xor2_1")
    for rel in ("A", "B"):
        other = "B" if rel == "A" else "A"
        states = [back.timings[TimingKey(rel, "X", "combinational", w, s)]
                  for w, s in ((f"!{other}", "positive_unate"), (other, "negative_unate"))]
        plain = back.timings[TimingKey(rel, "X", "combinational", "", "non_unate")]
        for t in TABLE_NAMES:
            worst = np.maximum(states[0][t].values, states[1][t].values)
            np.testing.assert_allclose(plain[t].values, worst, rtol=1e-6)
            # the worst is not the best: at least one point takes each state's value or they differ
            assert (plain[t].values >= np.minimum(states[0][t].values, states[1][t].values)).all()
            assert not np.allclose(plain[t].values, np.minimum(states[0][t].values, states[1][t].values), rtol=1e-6, atol=0)
    assert back.timing_sense == {("A", "X"): "non_unate", ("B", "X"): "non_unate"}


def test_when_written_and_read_by_opensta(xor2, tmp_path):
    cell, m, ct, lib, *_ = xor2
    text = lib.read_text()
    for w in ('"!B"', '"B"', '"!A"', '"A"'):
        assert f"when : {w};" in text
    assert sta_read_liberty(lib, tmp_path / "read") == []
