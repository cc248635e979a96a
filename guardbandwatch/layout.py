"""Layout extraction (Magic) and LVS (netgen) for sky130 standard cells.

Each call renders a Tcl script from ``templates/`` into a caller-given run
folder and runs the tool there; script, merged stdout/stderr log and outputs
all stay in that folder, with the run's record (run.json, summary.txt; see
tools.write_record). On `run --resume`, a folder whose record is ok and whose
script, input files and outputs hash the same is reused as it is.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .kit import Kit
from .tools import ENV, ToolError, prepare_run_dir, require, run_tool


class LayoutError(ToolError):
    """A layout tool failed or did not produce its output."""


@dataclass(frozen=True)
class PropertyError:
    """One device property that differs between layout (netgen circuit 1) and schematic (circuit 2)."""

    device: str              # device class, e.g. sky130_fd_pr__nfet_01v8
    layout_instance: str
    schematic_instance: str
    property: str            # e.g. w
    layout: str              # value as netgen prints it
    schematic: str

    def __str__(self) -> str:
        return (f"{self.device} {self.property}: layout {self.layout}, schematic {self.schematic} "
                f"(instances {self.layout_instance} / {self.schematic_instance})")


@dataclass
class LvsResult:
    """Outcome of one netgen comparison."""

    match: bool
    summary: str  # netgen "Final result" block, blank and "." lines removed
    report: Path
    property_errors: list = field(default_factory=list)   # [PropertyError]

    def describe(self) -> str:
        """One line: 'match (...)', or 'MISMATCH' with what differs and netgen's final result."""
        final = "; ".join(self.summary.splitlines())
        if self.match:
            return f"match ({final})"
        what = "; ".join(map(str, self.property_errors))
        return f"MISMATCH, {what} ({final})" if what else f"MISMATCH ({final})"


def _script(template: str, dest: Path, **values) -> tuple[Path, str]:
    return dest, ENV.get_template(template).render(**values)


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
    tools.check_interrupt()
    step = "magic extraction"
    gds = require(kit.sc_gds, "kit GDS")
    rc = require(kit.magicrc, "Magic rc file")
    run_dir = Path(run_dir).resolve()
    out = run_dir / f"{cell}.spice"
    raw = run_dir / f"{cell}.magic.spice"
    # Magic runs in run_dir: the output named relative to it keeps the script (and so the run's
    # hash) free of the output folder's path, so a copied or moved output folder resumes
    script, text = _script("magic_extract.tcl.j2", run_dir / f"extract_{cell}.tcl",
                           cell=cell, gds=gds, spice_out=Path(raw.name))
    inputs = {script.name: tools.text_sha256(text), str(gds): tools.file_sha256(gds),
              str(rc): tools.file_sha256(rc)}
    if tools.reuse_or_clear(run_dir, inputs):
        return out
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / f"extract_{cell}.log"

    def body():
        for f in (out, raw):
            f.unlink(missing_ok=True)
        script.write_text(text)
        _run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
             run_dir, log, kit, cell, step, "GBW_MAGIC_DONE")
        if not raw.is_file():
            raise LayoutError(cell, step, log, f"netlist {raw} was not written")
        spice = canonical_capacitors(raw.read_text())
        out.write_text(spice)
        if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", spice, re.M | re.I):
            raise LayoutError(cell, step, log, f"netlist {out} has no .subckt {cell}")
        if not re.search(r"^[XM]\S*\s", spice, re.M | re.I):
            raise LayoutError(cell, step, log, f"netlist {out} has no transistors")
        return out, {out.name: out}, "ok", ""

    tools.recorded(run_dir, f"extract {cell}", "magic", inputs, body)
    return out


_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def canonical_capacitors(spice: str) -> str:
    """The extracted netlist with its parasitic capacitors in one order: Magic writes them in
    hash order, which differs from run to run (and4_1: C0 "D a_27_47#" in one run is C42 in the
    next), so the same layout gave decks that differ. Each C line's two nodes sorted, the lines
    sorted by (nodes, value) and numbered C0, C1, ... in their original place; the rest as is."""
    lines = spice.splitlines()
    at = [i for i, ln in enumerate(lines) if _CAP.match(ln)]
    caps = sorted((tuple(sorted(m.group(1, 2))), m.group(3)) for m in (_CAP.match(lines[i]) for i in at))
    for n, (i, ((a, b), value)) in enumerate(zip(at, caps)):
        lines[i] = f"C{n} {a} {b} {value}"
    return "\n".join(lines) + "\n"


def _final_block(report_text: str) -> str | None:
    idx = report_text.rfind("Final result:")
    if idx < 0:
        return None
    lines = [ln.strip() for ln in report_text[idx:].splitlines()]
    return "\n".join(ln for ln in lines if ln and ln != ".")


# netgen's property report: "class:inst1 vs. class:inst2:" then one line per differing
# property, "<name> circuit1: <value>   circuit2: <value>   (delta=..., cutoff=...)".
_PROP_DEVICES = re.compile(r"^\s*(\S+):(\S+)\s+vs\.\s+(\S+):(\S+):\s*$")
_PROP_VALUE = re.compile(r"^\s+(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)")


def property_errors(report_text: str) -> list[PropertyError]:
    """Every property error netgen lists in its report (circuit 1 = layout, 2 = schematic)."""
    out, devices = [], None
    for ln in report_text.splitlines():
        m = _PROP_DEVICES.match(ln)
        if m:
            devices = m.groups()
            continue
        v = _PROP_VALUE.match(ln)
        if v and devices:
            out.append(PropertyError(devices[0], devices[1], devices[3], *v.groups()))
        elif ln.strip() and not v:
            devices = None
    return out


def lvs(layout_spice: Path, layout_cell: str, schematic_spice: Path, schematic_cell: str,
        kit: Kit, run_dir: Path) -> LvsResult:
    """Compare an extracted netlist with a schematic netlist using netgen.

    Pins are matched by name, so subckt names and pin order may differ.
    Parasitic capacitors in the layout netlist are ignored. ``match`` is
    True only for "Circuits match" with no property, pin or subcell errors;
    property errors are listed (device, property, both values).
    """
    tools.check_interrupt()
    step = f"netgen LVS against {schematic_cell}"
    setup = require(kit.netgen_setup, "netgen setup")
    layout_spice = require(layout_spice, "layout netlist")
    schematic_spice = require(schematic_spice, "schematic netlist")
    run_dir = Path(run_dir).resolve()
    stem = f"lvs_{layout_cell}_vs_{schematic_cell}"
    report = run_dir / f"{stem}.report"
    script, text = _script("netgen_lvs.tcl.j2", run_dir / f"{stem}.tcl",
                           layout_spice=layout_spice, layout_cell=layout_cell,
                           schematic_spice=schematic_spice, schematic_cell=schematic_cell,
                           setup=setup, report=report)
    inputs = {script.name: tools.text_sha256(text), str(layout_spice): tools.file_sha256(layout_spice),
              str(schematic_spice): tools.file_sha256(schematic_spice), str(setup): tools.file_sha256(setup)}
    if tools.reuse_or_clear(run_dir, inputs):
        return _lvs_result(report, layout_cell, step, run_dir / f"{stem}.log")
    run_dir = prepare_run_dir(run_dir)
    log = run_dir / f"{stem}.log"

    def body():
        if report.exists():
            report.unlink()
        script.write_text(text)
        _run(["netgen", "-batch", "source", str(script)],
             run_dir, log, kit, layout_cell, step, "GBW_NETGEN_DONE")
        res = _lvs_result(report, layout_cell, step, log)
        return (res, {report.name: report}, "ok" if res.match else "failed",
                "" if res.match else f"LVS {res.describe()}")

    return tools.recorded(run_dir, f"LVS {layout_cell} vs {schematic_cell}", "netgen", inputs, body)


def _lvs_result(report: Path, layout_cell: str, step: str, log: Path) -> LvsResult:
    if not report.is_file():
        raise LayoutError(layout_cell, step, log, f"report {report} was not written")
    text = report.read_text(errors="replace")
    summary = _final_block(text)
    if summary is None:
        raise LayoutError(layout_cell, step, log, f"no 'Final result' in {report}")
    bad = ("do not match", "Property errors", "failed")
    match = "Circuits match" in summary and not any(b in summary for b in bad)
    return LvsResult(match=match, summary=summary, report=report, property_errors=property_errors(text))
