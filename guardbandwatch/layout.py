"""Layout extraction (Magic) and LVS (netgen) for sky130 standard cells.

Each call renders a Tcl script from ``templates/`` into a caller-given run
folder and runs the tool there; script, merged stdout/stderr log and outputs
all stay in that folder.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit
from .tools import ToolError, prepare_run_dir, render, require, run_tool


class LayoutError(ToolError):
    """A layout tool failed or did not produce its output."""


@dataclass
class LvsResult:
    """Outcome of one netgen comparison."""

    match: bool
    summary: str  # netgen "Final result" block, blank and "." lines removed
    report: Path


def _run(cmd: list[str], cwd: Path, log: Path, kit: Kit, cell: str, step: str, sentinel: str) -> None:
    env = dict(os.environ, PDK_ROOT=str(kit.root.parent))  # the magicrc reads $PDK_ROOT
    rc, text = run_tool(cmd, cwd, log, cell, step, LayoutError, env)
    if rc != 0:
        raise LayoutError(cell, step, log, f"{cmd[0]} exited with {rc}")
    if sentinel not in text:
        raise LayoutError(cell, step, log, f"{cmd[0]} stopped before the end of its script")


def extract_cell(cell: str, kit: Kit, run_dir: Path) -> Path:
    """Extract a kit cell from GDS with Magic; return its SPICE netlist.

    The subckt is named ``cell``; its pins are in Magic's order (for inv_1:
    VPB VNB VGND VPWR A Y), not the kit's. Parasitic C is kept (cthresh 0);
    W/L/AS/AD/PS/PD are in microns, as the kit models expect (scale=1u).
    """
    step = "magic extraction"
    gds = require(kit.sc_gds, "kit GDS")
    rc = require(kit.magicrc, "Magic rc file")
    run_dir = prepare_run_dir(run_dir)
    out = run_dir / f"{cell}.spice"
    log = run_dir / f"extract_{cell}.log"
    if out.exists():
        out.unlink()
    script = render("magic_extract.tcl.j2", run_dir / f"extract_{cell}.tcl",
                     cell=cell, gds=gds, spice_out=out)
    _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
         run_dir, log, kit, cell, step, "GBW_MAGIC_DONE")
    if not out.is_file():
        raise LayoutError(cell, step, log, f"netlist {out} was not written")
    text = out.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
        raise LayoutError(cell, step, log, f"netlist {out} has no .subckt {cell}")
    if not re.search(r"^[XM]\S*\s", text, re.M | re.I):
        raise LayoutError(cell, step, log, f"netlist {out} has no transistors")
    return out


def _final_block(report_text: str) -> str | None:
    idx = report_text.rfind("Final result:")
    if idx < 0:
        return None
    lines = [ln.strip() for ln in report_text[idx:].splitlines()]
    return "\n".join(ln for ln in lines if ln and ln != ".")


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str,
        kit: Kit, run_dir: Path) -> LvsResult:
    """Compare an extracted netlist with a schematic netlist using netgen.

    Pins are matched by name, so subckt names and pin order may differ.
    Parasitic capacitors in the layout netlist are ignored. ``match`` is
    True only for "Circuits match" with no property, pin or subcell errors.
    """
    step = f"netgen LVS against {schematic_cell}"
    setup = require(kit.netgen_setup, "netgen setup")
    require(layout_spice, "layout netlist")
    require(schematic_spice, "schematic netlist")
    run_dir = prepare_run_dir(run_dir)
    stem = f"lvs_{layout_cell}_vs_{schematic_cell}"
    report = run_dir / f"{stem}.report"
    log = run_dir / f"{stem}.log"
    if report.exists():
        report.unlink()
    script = render("netgen_lvs.tcl.j2", run_dir / f"{stem}.tcl",
                     layout_spice=layout_spice.resolve(), layout_cell=layout_cell,
                     schematic_spice=schematic_spice.resolve(), schematic_cell=schematic_cell,
                     setup=setup, report=report)
    _run(["netgen", "-batch", "source", str(script)],
         run_dir, log, kit, layout_cell, step, "GBW_NETGEN_DONE")
    if not report.is_file():
        raise LayoutError(layout_cell, step, log, f"report {report} was not written")
    summary = _final_block(report.read_text(errors="replace"))
    if summary is None:
        raise LayoutError(layout_cell, step, log, f"no 'Final result' in {report}")
    bad = ("do not match", "Property errors", "failed")
    match = "Circuits match" in summary and not any(b in summary for b in bad)
    return LvsResult(match=match, summary=summary, report=report)
