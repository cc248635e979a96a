"""The layout stage as the main job runs it: per cell, the netlists the bench simulates.

A cell with a kit layout: Magic extracts it, Netgen matches it against our netlist (LVS on
Magic's netlist as written: LVS ignores sa/sb), then the layout's device parameters are written
onto both views (annotate.py). A cell without one gets the kit's minimum diffusion extension. The
config's device_params chooses otherwise: "netlist" simulates our netlist as written (its own
values, e.g. a user's extraction), "minimum" the minimum extension even where a layout exists.

Netlists per cell (NETLISTS), each a file in the cell's layout run folder:
    netlist           ours + junctions (Magic) + sa/sb/sd (GDS)     the netlist view (CELL.spice;
                      CELL.minimum.spice at the minimum extension)
    extracted         Magic's, with parasitic C, + sa/sb/sd (GDS)    the extracted view
    bare              ours as written: W and L only                 (layout factors)
    junctions         ours + junctions, no sa/sb                    (layout factors)
    extracted_magic   Magic's as written: sa = sb = 0               (layout factors)
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import layout
from ..cells import Cell, read_cell
from ..kit import Kit
from . import annotate, geometry

NETLISTS = ("netlist", "extracted", "bare", "junctions", "extracted_magic")
POLY7 = "rule poly.7"          # the kit DRC deck's name for the minimum diffusion extension


@dataclass
class CellLayout:
    """What the layout stage gives one cell."""

    cells: dict = field(default_factory=dict)     # NETLISTS name -> Cell (only "netlist" without a layout)
    sources: dict = field(default_factory=dict)   # NETLISTS name -> where its device parameters come from
    lvs: layout.LvsResult | None = None
    devices: list = field(default_factory=list)   # [annotate.LayoutDevice] of the kit layout


def _write(path: Path, text: str) -> Path:
    """Write only when the text changed: an unchanged file keeps its time, and the runs that
    read it stay reusable on --resume."""
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def cell_layout(cell: Cell, kit_cell: str | None, kit: Kit, run_dir: Path, device_params: str | None = None,
                extracted: bool = True) -> CellLayout:
    """The netlists of one cell (module docstring) in run_dir (its layout run folder).
    device_params: "layout" (default with a kit_cell), "netlist" or "minimum" (default without);
    extracted: whether the extracted view is wanted (the layout is then extracted whatever
    device_params says). Raises LayoutError when extraction or LVS fails, AnnotateError or
    GeometryError when a device cannot be given its parameters: each names the cell."""
    run_dir = Path(run_dir)
    device_params = device_params or ("layout" if kit_cell else "minimum")
    out = CellLayout()
    if kit_cell is not None and (device_params == "layout" or extracted):
        _from_layout(out, cell, kit_cell, kit, run_dir)
    if device_params == "minimum":
        ext_um = geometry.min_diffusion_extension_um(kit.drc_deck)
        why = "no kit layout" if kit_cell is None else "device_params = minimum"
        path = _write(run_dir / "params" / f"{cell.name}.minimum.spice",
                      annotate.minimum(cell, ext_um, f"{why}: {POLY7}"))
        out.cells["netlist"] = read_cell(path, cell.name)
        out.sources["netlist"] = (f"{why}: minimum diffusion extension {ext_um:g} um ({POLY7} of "
                                  f"{kit.drc_deck.name}) on both sides, junctions of that length")
    elif device_params == "netlist":
        out.cells["netlist"] = cell
        out.sources["netlist"] = "as written in the netlist (device_params = netlist)"
    return out


def _from_layout(out: CellLayout, cell: Cell, kit_cell: str, kit: Kit, run_dir: Path) -> None:
    """Extract, LVS, measure, annotate: every netlist of NETLISTS, into out."""
    params = run_dir / "params"
    spice = layout.extract_cell(kit_cell, kit, run_dir / "extract")
    res = layout.lvs(spice, kit_cell, cell.netlist, cell.name, kit, run_dir / "lvs")
    out.lvs = res
    if not res.match:
        raise layout.LayoutError(cell.name, "LVS", res.report, res.describe())
    try:
        devices = annotate.layout_devices(spice, spice.with_suffix(".ext"), kit.sc_gds, kit_cell,
                                          geometry.drc_layers(kit.drc_deck))
    except (annotate.AnnotateError, geometry.GeometryError) as e:
        raise annotate.AnnotateError(f"{cell.name}: layout parameters from {kit_cell}: {e}") from None
    out.devices = devices
    source = f"kit layout {kit_cell}"
    extracted = _write(params / f"{kit_cell}.spice", annotate.extracted(spice, devices, f"{source} (GDS)"))
    magic = read_cell(spice, kit_cell)
    full = _write(params / f"{cell.name}.spice", annotate.plain(cell, magic, devices, source))
    junctions = _write(params / f"{cell.name}.junctions.spice",
                       annotate.plain(cell, magic, devices, source, keys=annotate.LAYOUT_KEYS))
    lod = "sa/sb/sd measured on its GDS"
    out.cells = {"netlist": read_cell(full, cell.name), "extracted": read_cell(extracted, kit_cell),
                 "bare": cell, "junctions": read_cell(junctions, cell.name), "extracted_magic": magic}
    out.sources = {"netlist": f"{source}: ad/as/pd/ps from Magic's extraction, {lod}",
                   "extracted": f"{source}: Magic's extraction, {lod}",
                   "bare": "W and L only", "junctions": f"{source}: ad/as/pd/ps from Magic's extraction, no sa/sb",
                   "extracted_magic": f"{source}: Magic's extraction as written (sa = sb = 0)"}
