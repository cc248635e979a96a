"""Layout-derived device parameters (guardbandwatch/layoutparams/): the kit GDS read with KLayout,
checked against geometry read by hand from the same GDS; Magic's extraction annotated; our
netlists given the layout's values by device correspondence; and one extracted inv_1 point
re-simulated from a netlist whose parameters are written by hand.

Hand-read geometry (KLayout, sky130_fd_sc_hd.gds, layers diff 65/20 and poly 66/20, microns):
- inv_1: NMOS diffusion x 0.34..1.01, PMOS diffusion x 0.34..1.01, the gate x 0.60..0.75:
  0.26 past each gate edge.
- nand2_1: NMOS diffusion x 0.155..1.245 (y 0.235..0.885); gate B x 0.415..0.565, gate A
  x 0.835..0.985. A (next to Y): 0.835 - 0.155 = 0.68 toward B (through B's gate, the diffusion
  runs on under it), 1.245 - 0.985 = 0.26 on the far side; 0.835 - 0.565 = 0.27 between the gates.
- and4_1 output NMOS: gate x 2.675..2.825, y 0.235..0.885 (W 0.65); toward -x the diffusion runs
  to x 0.135 for y 0.235..0.655 (through the NAND4 stack) and to x 2.21 above it: slices 0.42 um
  wide at 2.54 and 0.23 um wide at 0.465; toward +x to x 3.085 (0.26).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import device_line_params
from guardbandwatch import independent, layout
from guardbandwatch.cells import device_correspondence, read_cell
from guardbandwatch.kit import find_kit, read_cell as read_liberty_cell
from guardbandwatch.layoutparams import geometry
from guardbandwatch.layoutparams.stage import cell_layout

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "guardbandwatch" / "cells"
KIT = find_kit()
LAYERS = geometry.drc_layers(KIT.drc_deck)


def _gates(name):
    return geometry.gates(KIT.sc_gds, f"sky130_fd_sc_hd__{name}", LAYERS)


def test_layers_and_minimum_extension_from_the_kits_drc_deck():
    assert LAYERS == {"diff": (65, 20), "poly": (66, 20)}
    assert geometry.min_diffusion_extension_um(KIT.drc_deck) == 0.25      # rule poly.7


@pytest.mark.parametrize("deck,what", [("drc_no_poly7.lydrc", "poly.7"), ("drc_no_diff.lydrc", "no layer diff")])
def test_a_deck_without_the_rule_or_layer_is_an_error(deck, what):
    with pytest.raises(geometry.GeometryError, match=re.escape(what)):
        geometry.min_diffusion_extension_um(CASES / deck) if what == "poly.7" else geometry.drc_layers(CASES / deck)


def test_inv_1_against_hand_read_geometry():
    gates = _gates("inv_1")
    assert [(g.w_um, g.l_um, g.axis) for g in gates] == [(0.65, 0.15, "x"), (1.0, 0.15, "x")]
    for g in gates:
        assert (g.sa_um, g.sb_um, g.sd_um) == (0.26, 0.26, 0.0)
        assert g.x_um == pytest.approx(0.675, abs=1e-9)


def test_nand2_1_stacked_device_against_hand_measured_values():
    nmos = [g for g in _gates("nand2_1") if g.w_um == 0.65]
    b, a = sorted(nmos, key=lambda g: g.x_um)
    assert (a.x_um, a.sa_um, a.sb_um, a.sd_um) == (0.91, 0.68, 0.26, 0.27)
    assert (b.x_um, b.sa_um, b.sb_um, b.sd_um) == (0.49, 0.26, 0.68, 0.27)


def test_non_rectangular_diffusion_combines_its_slices_as_bsim4_does():
    out = [g for g in _gates("and4_1") if g.w_um == 0.65]
    assert len(out) == 1
    g = out[0]
    assert [(s.w_um, s.sa_um, s.sb_um) for s in g.slices] == [(0.42, 2.54, 0.26), (0.23, 0.465, 0.26)]
    half_l = 0.075
    sa = 1 / ((0.42 / 0.65) / (2.54 + half_l) + (0.23 / 0.65) / (0.465 + half_l)) - half_l   # = 1.0332
    assert g.sa_um == pytest.approx(sa, rel=1e-5) and g.sb_um == 0.26
    assert 0.465 < g.sa_um < 2.54


def test_no_gate_at_a_position_is_an_error():
    with pytest.raises(geometry.GeometryError, match=r"0 gates contain the device position \(5, 5\) um"):
        geometry.gate_at(_gates("inv_1"), 5.0, 5.0, "sky130_fd_sc_hd__inv_1")


@pytest.fixture(scope="module")
def nand2(tmp_path_factory):
    """Magic's extraction of the kit's nand2_1, LVS-matched, annotated (layoutparams.stage)."""
    ours = read_cell(CELLS / "gbw_nand2_1.spice")
    return ours, cell_layout(ours, "sky130_fd_sc_hd__nand2_1", KIT, tmp_path_factory.mktemp("nand2"))


def _params(cell, name):
    return device_line_params(cell.netlist, name)


def test_extracted_netlist_gets_sa_sb_after_lvs(nand2):
    _, lay = nand2
    assert lay.lvs.match
    magic, ext = lay.cells["extracted_magic"], lay.cells["extracted"]
    assert "sa=" not in Path(magic.netlist).read_text()            # what LVS compared
    assert ext.parasitic_caps == magic.parasitic_caps > 0
    for d in ext.devices:
        p = _params(ext, d.name)
        assert {"sa", "sb", "sd", "ad", "as", "pd", "ps"} <= set(p), d.name
        # stacked NMOS and shared-diffusion PMOS: 0.26 on the outer side, 0.68 through the other gate
        assert sorted((p["sa"], p["sb"])) == [0.26, 0.68], d.name
    text = Path(ext.netlist).read_text()
    assert len(re.findall(r"^\* X\d+: kit layout sky130_fd_sc_hd__nand2_1 \(GDS\), gate at", text, re.M)) == 4


def test_plain_netlist_takes_each_junction_on_its_own_net(nand2):
    """Our XMPA (drain Y, source VPWR) is the layout's X0 (drain VPWR, source Y): the small shared
    middle diffusion (Y, 0.135 um2) is our drain's; the stack's inner node is the NMOS's source."""
    _, lay = nand2
    net = lay.cells["netlist"]
    pa, na = _params(net, "XMPA"), _params(net, "XMNA")
    assert (pa["ad"], pa["as"], pa["pd"], pa["ps"]) == (0.135, 0.26, 1.27, 2.52)
    assert (na["ad"], na["as"], na["pd"], na["ps"]) == (0.169, 0.08775, 1.82, 0.92)
    assert (na["sa"], na["sb"], na["sd"]) == (0.68, 0.26, 0.27)
    junctions = _params(lay.cells["junctions"], "XMNA")
    assert "sa" not in junctions and junctions["as"] == 0.08775
    assert "kit layout sky130_fd_sc_hd__nand2_1: ad/as/pd/ps from Magic's extraction, sa/sb/sd" in lay.sources["netlist"]


def test_correspondence_of_different_circuits_is_an_error(nand2):
    _, lay = nand2
    with pytest.raises(ValueError, match="not the same circuit"):
        device_correspondence(read_cell(CELLS / "gbw_nor2_1.spice"), lay.cells["extracted_magic"])


def test_a_cell_without_layout_gets_the_minimum_extension(tmp_path):
    cell = read_cell(CELLS / "gbw_nand2_1_xt.spice")
    lay = cell_layout(cell, None, KIT, tmp_path)
    net = lay.cells["netlist"]
    assert set(lay.cells) == {"netlist"} and "rule poly.7" in lay.sources["netlist"]
    for d in cell.devices:
        p = _params(net, d.name)
        assert (p["sa"], p["sb"]) == (0.25, 0.25)
        assert p["ad"] == pytest.approx(d.w_um * 0.25, rel=1e-6) and p["ps"] == pytest.approx(2 * (d.w_um + 0.25), rel=1e-6)


def test_minimum_on_a_cell_with_a_layout_keeps_its_extracted_view(tmp_path):
    """device_params = minimum on nand2_1: the netlist view at 0.25 um on both sides, its own file;
    the extracted view (still wanted) with the layout's 0.26 / 0.68 um."""
    cell = read_cell(CELLS / "gbw_nand2_1.spice")
    lay = cell_layout(cell, "sky130_fd_sc_hd__nand2_1", KIT, tmp_path, "minimum", extracted=True)
    for d in cell.devices:
        p = _params(lay.cells["netlist"], d.name)
        assert (p["sa"], p["sb"]) == (0.25, 0.25), d.name
    assert lay.sources["netlist"].startswith("device_params = minimum: minimum diffusion extension 0.25 um")
    for d in lay.cells["extracted"].devices:
        assert sorted(_params(lay.cells["extracted"], d.name)[k] for k in ("sa", "sb")) == [0.26, 0.68]
    assert lay.lvs.match


def test_lvs_mismatch_stops_before_any_parameter(tmp_path):
    """Our nor2 against the kit's nand2 layout: LVS fails, named, and nothing is annotated."""
    with pytest.raises(layout.LayoutError, match="gbw_nor2_1: LVS failed"):
        cell_layout(read_cell(CELLS / "gbw_nor2_1.spice"), "sky130_fd_sc_hd__nand2_1", KIT, tmp_path)
    assert not (tmp_path / "params").exists()


# ---- with the session job

def test_every_view_netlist_carries_the_layout_parameters(job):
    """Both views of every cell with a kit layout: every device with sa/sb (and junctions); the
    cells without one at the minimum extension; the Liberty records where they come from."""
    extracted = job.view_cells.get("extracted") or [None] * len(job.view_cells["netlist"])
    for vcell_n, vcell_e in zip(job.view_cells["netlist"], extracted):
        for v in (vcell_n, vcell_e):
            if v is None:
                continue
            for d in v.devices:
                assert {"sa", "sb", "ad", "as"} <= set(_params(v, d.name)), (v.name, d.name)
    lib = next(lb for lb in job.libraries if lb.view == "netlist" and abs(lb.vdd_v - 1.8) < 1e-9)
    text = lib.path.read_text()
    assert " *   cell[gbw_inv_1].device_params: kit layout sky130_fd_sc_hd__inv_1: ad/as/pd/ps" in text
    assert re.search(r" \*   cell\[gbw_stbuf_1\]\.device_params: no kit layout: minimum diffusion extension 0\.25 um", text)


def test_extracted_inv_1_heavy_load_against_a_hand_written_netlist(job, tmp_path):
    """Independent: one extracted inv_1 point at the kit's heaviest load, re-simulated by the
    independent arc deck from a netlist whose device parameters are typed by hand (tests/cases),
    with the parasitic capacitors of Magic's extraction: within 1 % of the extracted Liberty."""
    magic = job.layouts["gbw_inv_1"].cells["extracted_magic"]
    caps = [ln for ln in Path(magic.netlist).read_text().splitlines() if re.match(r"^C\d+\s", ln)]
    assert caps
    hand = tmp_path / "inv_1_by_hand.spice"
    hand.write_text((CASES / "inv_1_extracted_by_hand.spice").read_text() + "\n".join(caps)
                    + "\n.ends sky130_fd_sc_hd__inv_1\n")
    cell = read_cell(hand, "sky130_fd_sc_hd__inv_1")
    lb = next(lb for lb in job.libraries if lb.view == "extracted")
    ct = read_liberty_cell(lb.path, "gbw_inv_1")
    t = ct.tables[("A", "Y", "cell_rise")]
    i, j = 6, len(t.index_2) - 1                   # the kit's middle slew, its heaviest load
    got = independent.arc_point(cell, "A", "Y", job.kit, job.hdr, job.config["corner"], lb.vdd_v, lb.temp_c,
                                float(t.index_1[i]), float(t.index_2[j]), tmp_path / "run")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        ours = ct.tables[("A", "Y", name)].values[i, j]
        print(f"extracted inv_1 {name} at slew {t.index_1[i] * 1e12:.4g} ps, load {t.index_2[j] * 1e15:.4g} fF: "
              f"Liberty {ours * 1e12:.3f} ps, hand-written netlist {got[name] * 1e12:.3f} ps")
        assert ours == pytest.approx(got[name], rel=0.01), name
    # the same deck without sa/sb is far off: the check resolves the parameters it is about
    bare = tmp_path / "inv_1_no_lod.spice"
    bare.write_text(re.sub(r" sa=\S+ sb=\S+", "", hand.read_text()))
    off = independent.arc_point(read_cell(bare, "sky130_fd_sc_hd__inv_1"), "A", "Y", job.kit, job.hdr,
                                job.config["corner"], lb.vdd_v, lb.temp_c, float(t.index_1[i]), float(t.index_2[j]),
                                tmp_path / "run_no_lod")
    assert abs(off["cell_rise"] / ct.tables[("A", "Y", "cell_rise")].values[i, j] - 1) > 0.05


def test_a_model_set_change_is_named_as_the_cause_of_what_it_moves(job):
    """The extracted library at the kit's points under the other model set against the job's own:
    every flag's cause names models.set (and the model files), none is unexplained, and the
    netlists (the same files) are not among the causes."""
    from guardbandwatch.baseline import load_tolerances
    from guardbandwatch.provenance import causes
    other = next(s for s in job.kit_compare)
    lb_new = next(lb for lb in job.kit_compare[other] if lb.view == "extracted")
    lb_ref = next(lb for lb in job.libraries if lb.view == "extracted")
    v = causes.explain(causes.load_side(lb_ref.path), causes.load_side(lb_new.path), load_tolerances())
    assert v.flags and not v.unexplained
    moved = [g for g in v.groups if any(f.table in ("cell_rise", "cell_fall") for f in g.flags)]
    assert moved
    for g in moved:
        d = {x.field: x for x in g.cause}
        assert (d["models.set"].old, d["models.set"].new) == (job.model_set, other)
        assert "models" in d and not any(k.startswith("cell[") for k in d), g.fields
