"""Magic extraction and netgen LVS of sky130_fd_sc_hd__inv_1 (needs magic, netgen, the kit)."""

import re
from pathlib import Path

import pytest

from guardbandwatch.kit import find_kit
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


def test_lvs_detects_nmos_width_change(extracted, kit, tmp_path):
    text = SCHEMATIC.read_text()
    changed = re.sub(r"(sky130_fd_pr__nfet_01v8\s+w=)0\.65\b", r"\g<1>0.70", text)
    assert changed != text
    wrong = tmp_path / "gbw_inv_1_wide_n.spice"
    wrong.write_text(changed)
    result = lvs(extracted, CELL, wrong, "gbw_inv_1", kit, tmp_path)
    assert not result.match
    assert "Property errors" in result.summary


def test_extract_unknown_cell_raises(kit, tmp_path):
    with pytest.raises(LayoutError) as err:
        extract_cell("sky130_fd_sc_hd__no_such_cell", kit, tmp_path)
    msg = str(err.value)
    assert "sky130_fd_sc_hd__no_such_cell" in msg and "magic extraction" in msg
    assert str(tmp_path) in msg
