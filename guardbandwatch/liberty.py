"""Liberty: one file per (process corner, supply, temperature), from our own measurements.

Units, thresholds and slew derate are the kit header's (read at run time); values are
converted from SI into those units here and nowhere else. Output pins carry max_transition and
max_capacitance at the ends of their tables' index_1 and index_2: the range characterised.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import POWER, Cell
from .kit import TABLE_NAMES, CellTiming, LibertyHeader, corner_name
from .provenance import record
from .tools import ENV


THRESHOLD_ATTRS = tuple(
    f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                  "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")) + ("slew_derate_from_library",)


@dataclass
class LibCell:
    """A cell as it goes into a Liberty: its netlist, its measured timing, its area (um2)."""

    cell: Cell
    timing: CellTiming
    area_um2: float | None      # None: no layout and no estimate - written dont_use
    area_note: str = ""         # how an area without a layout was estimated


def _fmt(x: float) -> str:
    return f"{x:.7g}"


def _row(xs) -> str:
    return ", ".join(_fmt(x) for x in xs)


def library_name(prefix: str, corner: str, temp_c: float, vdd_v: float, suffix: str = "") -> str:
    return f"{prefix}__{corner_name(corner, temp_c, vdd_v)}{suffix}"


def render_liberty(name: str, hdr: LibertyHeader, corner: str, vdd_v: float, temp_c: float,
                   cells: list[LibCell], comment: str, provenance: dict[str, str],
                   notes: list[str] = ()) -> str:
    """The Liberty text. provenance: the library's record (provenance/record.library), written
    into the header comment where `compare` reads it back; notes: more comment lines (each
    cell's index)."""
    t_unit, c_unit = hdr.time_s, hdr.cap_f
    templates: dict[tuple, str] = {}
    cell_ctx = []
    for lc in cells:
        c, tm = lc.cell, lc.timing
        inputs = [dict(name=p,
                       capacitance=_fmt(tm.pin_cap_f[(p, "")] / c_unit),
                       rise_capacitance=_fmt(tm.pin_cap_f[(p, "rise")] / c_unit),
                       fall_capacitance=_fmt(tm.pin_cap_f[(p, "fall")] / c_unit))
                  for p in c.inputs]
        outputs = []
        for out in c.outputs:
            timings, ends = [], []
            # per pin pair: the unconditional group first, then its `when` groups (measure.cell_timing)
            keys = sorted((k for k in tm.timings if k.pin == out),
                          key=lambda k: (c.inputs.index(k.related_pin), k.when != "", k.when))
            for key in keys:
                tabs = []
                for tname in TABLE_NAMES:
                    t = tm.timings[key][tname]
                    ends.append(t)
                    i1, i2 = _row(t.index_1 / t_unit), _row(t.index_2 / c_unit)
                    if (i1, i2) not in templates:
                        templates[(i1, i2)] = f"gbw_del_{len(templates) + 1}_{len(t.index_1)}x{len(t.index_2)}"
                    tabs.append(dict(name=tname, template=templates[(i1, i2)], index_1=i1, index_2=i2,
                                     rows=[_row(r) for r in np.asarray(t.values) / t_unit]))
                timings.append(dict(related_pin=key.related_pin, timing_sense=key.timing_sense,
                                    when=key.when, tables=tabs))
            # Characterised range of what this pin drives: the slew (index_1) and load (index_2)
            # ends of its tables, the smallest end where its tables differ (covered by every one).
            outputs.append(dict(name=out, function=c.function(out), timings=timings,
                                max_transition=_fmt(min(t.index_1[-1] for t in ends) / t_unit) if ends else None,
                                max_capacitance=_fmt(min(t.index_2[-1] for t in ends) / c_unit) if ends else None))
        cell_ctx.append(dict(name=c.name, area=None if lc.area_um2 is None else _fmt(lc.area_um2),
                             area_note=lc.area_note,
                             pg_pins=[(p, POWER[p]) for p in c.ports if p in POWER],
                             inputs=inputs, outputs=outputs))
    return ENV.get_template("library.lib.j2").render(
        name=name, hdr=hdr, comment=comment, provenance=record.lines(provenance), notes=list(notes),
        provenance_title=record.TITLE,
        q=lambda s: f'"{str(s).strip(chr(34))}"',
        threshold_attrs=THRESHOLD_ATTRS,
        temp_c=_fmt(temp_c), vdd_v=_fmt(vdd_v),
        opcond=corner_name(corner, temp_c, vdd_v),
        templates=[dict(name=v, index_1=k[0], index_2=k[1]) for k, v in templates.items()],
        cells=cell_ctx,
    )


def write_liberty(path: Path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render_liberty(**kw))
    return path
