"""The layout factors one at a time against the kit's tables: report/layout_factors.txt.

Each step simulates the cell with one more thing the layout gives it than the step before, at
the kit cell's own points, and is compared with the kit's tables (median |rel err| per table,
report.relative_errors). The effect of a factor is the change of the medians it makes:

    junctions         bare -> junctions               ad/as/pd/ps from Magic's extraction
    sa/sb             junctions -> netlist            diffusion stress from the GDS
    wire C            netlist -> extracted            Magic's parasitic capacitance
    sa/sb, extracted  extracted_magic -> extracted    the same factor on the extracted netlist
    model set         the netlist and extracted views under each model set
"""
from __future__ import annotations

from pathlib import Path

from ..kit import TABLE_NAMES

# (step, view it runs in, what it is)
STEPS = (
    ("bare", "netlist", "our netlist as written: W and L only"),
    ("junctions", "netlist", "+ junction area and perimeter (ad/as/pd/ps, Magic's extraction)"),
    ("netlist", "netlist", "+ diffusion stress sa/sb/sd (the GDS): the netlist view"),
    ("extracted", "extracted", "+ Magic's wire C: the extracted view"),
    ("extracted_magic", "extracted", "the extracted view without sa/sb (Magic's netlist as written)"),
)
EFFECTS = (   # (factor, from step, to step)
    ("junction ad/as/pd/ps", "bare", "junctions"),
    ("sa/sb, netlist", "junctions", "netlist"),
    ("Magic wire C", "netlist", "extracted"),
    ("sa/sb, extracted", "extracted_magic", "extracted"),
)
REPORT = "layout_factors.txt"


def describe(step: str) -> str:
    """The Liberty comment of a layout factor step."""
    return f"layout factor step {step}: " + next(d for s, _, d in STEPS if s == step)


def write(medians: dict, cells: list[str], model_sets: list[str], own_set: str, out_dir: Path) -> list[str]:
    """report/layout_factors.txt from medians {(cell, step, model set): {table: median |rel err|}};
    returns its lines. A step not measured (no such library in the run) is said so."""
    head = "\t".join(TABLE_NAMES)
    lines = ["# Layout factors, one at a time, against the kit's tables at the kit cell's own points",
             "# (median |rel err| per table, %, over every arc; layoutparams/factors.py). Steps:"]
    lines += [f"#   {s} ({v} view): {d}" for s, v, d in STEPS]
    lines += [f"# run's own model set: {own_set}; other sets run the netlist and extracted views only",
              "", f"cell\tstep\tmodel_set\t{head}"]
    for cell in cells:
        for s in model_sets:
            for step, _, _ in STEPS:
                m = medians.get((cell, step, s))
                if m is None and s != own_set:
                    continue
                vals = "\t".join(f"{100 * m[t]:.2f}" for t in TABLE_NAMES) if m else "\t".join("-" * len(TABLE_NAMES))
                lines.append(f"{cell}\t{step}\t{s}\t{vals}" + ("" if m else "\tnot measured"))
    lines += ["", "# effect of each factor: the change of the median (percentage points, + = further from the kit)",
              f"cell\tfactor\tmodel_set\t{head}"]
    for cell in cells:
        rows = [(f, a, b, own_set, own_set) for f, a, b in EFFECTS]
        rows += [(f"model set {own_set} -> {s}, {view}", view, view, own_set, s)
                 for s in model_sets if s != own_set for view in ("netlist", "extracted")]
        for factor, a, b, sa, sb in rows:
            ma, mb = medians.get((cell, a, sa)), medians.get((cell, b, sb))
            if ma is None or mb is None:
                continue
            lines.append(f"{cell}\t{factor}\t{sb}\t" + "\t".join(f"{100 * (mb[t] - ma[t]):+.2f}" for t in TABLE_NAMES))
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    (Path(out_dir) / REPORT).write_text("\n".join(lines) + "\n")
    return lines
