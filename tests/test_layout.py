"""Magic extraction and netgen LVS of sky130_fd_sc_hd__inv_1 (needs magic, netgen, the kit)."""

import json
import re
from pathlib import Path

import pytest

from guardbandwatch.kit import find_kit
from guardbandwatch import tools
from guardbandwatch.layout import LayoutError, extract_cell, lvs

CELL = "sky130_fd_sc_hd__inv_1"
SCHEMATIC = Path(__file__).resolve().parent.parent / "guardbandwatch/cells/gbw_inv_1.spice"


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory) -> Path:
    return extract_cell(CELL, kit, tmp_path_factory.mktemp("extract"))


def _params(line: str) -> dict[str, float]:
    return {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def test_extract_inv_1(extracted):
    rec = json.loads((extracted.parent / "run.json").read_text())
    assert (rec["tool"], rec["status"], rec["points"]) == ("magic", "ok", None)
    assert rec["hashes"]["outputs"] == {extracted.name: tools.file_sha256(extracted)}
    lines = extracted.read_text().splitlines()
    header = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    assert len(header) == 1 and header[0][1] == CELL
    # Magic's pin order differs from the kit's; only the set is fixed.
    assert set(header[0][2:]) == {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}

    fets = [ln for ln in lines if ln[:1].upper() == "X"]
    assert len(fets) == 2
    by_model = {ln.split()[5]: _params(ln) for ln in fets}
    assert set(by_model) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
    n, p = by_model["sky130_fd_pr__nfet_01v8"], by_model["sky130_fd_pr__pfet_01v8_hvt"]
    assert (n["w"], n["l"]) == pytest.approx((0.65, 0.15))
    assert (p["w"], p["l"]) == pytest.approx((1.0, 0.15))
    assert any(ln[:1].upper() == "C" for ln in lines)


def test_lvs_matches_gbw_inv_1(extracted, kit, tmp_path):
    result = lvs(extracted, CELL, SCHEMATIC, "gbw_inv_1", kit, tmp_path)
    assert result.match, result.summary
    assert "Circuits match uniquely" in result.summary
    assert result.report.is_file() and result.report.parent == tmp_path
    assert result.property_errors == []
    assert result.describe() == "match (Final result: Circuits match uniquely.)"
    rec = json.loads((tmp_path / "run.json").read_text())
    assert rec["tool"] == "netgen" and rec["status"] == "ok" and rec["reason"] == ""


def _w_um(netlist: Path, model: str) -> float:
    """W of the one `model` device of a netlist, read from its text (not from netgen)."""
    (line,) = [ln for ln in netlist.read_text().splitlines() if f" {model} " in f" {ln} "]
    return _params(line)["w"]


def test_lvs_detects_nmos_width_change(extracted, kit, tmp_path):
    text = SCHEMATIC.read_text()
    changed = re.sub(r"(sky130_fd_pr__nfet_01v8\s+w=)0\.65\b", r"\g<1>0.70", text)
    assert changed != text
    wrong = tmp_path / "gbw_inv_1_wide_n.spice"
    wrong.write_text(changed)
    result = lvs(extracted, CELL, wrong, "gbw_inv_1", kit, tmp_path)
    assert not result.match
    assert "Property errors" in result.summary
    # netgen's final result alone reads "Circuits match uniquely."; the line must say what differs
    assert result.summary.splitlines()[0] == "Final result: Circuits match uniquely."
    (pe,) = result.property_errors
    assert (pe.device, pe.property) == ("sky130_fd_pr__nfet_01v8", "w")
    # netgen names the subckt instance XMN of the schematic without its X
    assert re.search(rf"^X{pe.schematic_instance}\s.*sky130_fd_pr__nfet_01v8", changed, re.M)
    assert float(pe.layout) == _w_um(extracted, "sky130_fd_pr__nfet_01v8") == 0.65
    assert float(pe.schematic) == _w_um(wrong, "sky130_fd_pr__nfet_01v8") == 0.70
    line = result.describe()
    assert line.startswith("MISMATCH, sky130_fd_pr__nfet_01v8 w: layout 0.65, schematic 0.7 "), line
    assert line.endswith("(Final result: Circuits match uniquely.; Property errors were found.; "
                         "The following cells had property errors:; sky130_fd_sc_hd__inv_1)"), line
    # the run folder says it failed and why, in its record and its one-line summary
    rec = json.loads((tmp_path / "run.json").read_text())
    assert rec["status"] == "failed" and "sky130_fd_pr__nfet_01v8 w: layout 0.65, schematic 0.7" in rec["reason"]
    (summary,) = (tmp_path / "summary.txt").read_text().splitlines()
    assert summary.startswith("netgen  LVS sky130_fd_sc_hd__inv_1 vs gbw_inv_1 [")
    assert ", FAILED: LVS MISMATCH" in summary


def test_lvs_property_error_of_the_wide_case(extracted, kit, tmp_path):
    """tests/cases/gbw_inv_1_wide.spice (NMOS 0.70 um): the flow's LVS line names device, W and both values."""
    wide = Path(__file__).resolve().parent / "cases" / "gbw_inv_1_wide.spice"
    result = lvs(extracted, CELL, wide, "gbw_inv_1_wide", kit, tmp_path)
    assert not result.match
    assert [(p.device, p.property, float(p.layout), float(p.schematic)) for p in result.property_errors] == \
        [("sky130_fd_pr__nfet_01v8", "w", _w_um(extracted, "sky130_fd_pr__nfet_01v8"),
          _w_um(wide, "sky130_fd_pr__nfet_01v8"))]
    assert result.describe().startswith("MISMATCH, sky130_fd_pr__nfet_01v8 w: layout 0.65, schematic 0.7 ")


def test_extract_unknown_cell_raises(kit, tmp_path):
    with pytest.raises(LayoutError) as err:
        extract_cell("sky130_fd_sc_hd__no_such_cell", kit, tmp_path)
    msg = str(err.value)
    assert "sky130_fd_sc_hd__no_such_cell" in msg and "magic extraction" in msg
    assert str(tmp_path) in msg


def test_extracted_capacitors_in_one_order():
    """Magic writes parasitic C in hash order (two extractions of and4_1 differed in 44 of 45 C
    lines): the bench's copy is canonical, so one layout gives one deck; a changed value or node
    still shows."""
    from guardbandwatch.layout import canonical_capacitors
    head = "* x\n.subckt c A Y VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    caps = ["C0 A Y 0.1f", "C1 VGND Y 0.2f", "C2 A VGND 0.05f"]
    one = head + "\n".join(caps) + "\n.ends\n"
    other = head + "\n".join(["C0 Y VGND 0.2f", "C1 VGND A 0.05f", "C2 Y A 0.1f"]) + "\n.ends\n"
    assert one != other and canonical_capacitors(one) == canonical_capacitors(other)
    assert canonical_capacitors(one).splitlines()[3:6] == ["C0 A VGND 0.05f", "C1 A Y 0.1f", "C2 VGND Y 0.2f"]
    assert canonical_capacitors(one.replace("0.2f", "0.3f")) != canonical_capacitors(other)
    assert canonical_capacitors(one.replace("C1 VGND Y", "C1 VGND A")) != canonical_capacitors(other)
