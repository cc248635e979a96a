"""guardbandwatch command line.

    python -m guardbandwatch run [--out results] [--config FILE] [--baseline FILE]
    python -m guardbandwatch compare REF NEW       (baseline or Liberty files)
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import baseline
from .flow import load_config, run_job
from .kit import KitMissing, find_kit
from .report import write_kit_comparison

COMMITTED_BASELINE = Path(__file__).resolve().parent.parent / "baselines" / "default.tsv"


def cmd_run(args) -> int:
    config = load_config(args.config)
    try:
        kit = find_kit()
    except KitMissing as e:
        print(f"guardbandwatch: {e}", file=sys.stderr)
        return 2
    res = run_job(Path(args.out), config)
    out = Path(args.out)
    rows = []
    for lib in res.libraries:
        rows += baseline.summarise(lib.path)
    baseline.write_baseline(rows, out / "baseline.tsv")
    ref_lib = kit.liberty(config["reference_corner"], 25, 1.8)
    items = [(f"{lib.view} {lib.vdd_v:.2f} V", lib.path, c["netlist"].split("/")[-1].removesuffix(".spice"),
              ref_lib, c["kit_cell"])
             for lib in res.libraries if lib.spec["index"] == "kit" for c in config["cells"]]
    medians = write_kit_comparison(items, out / "report")
    lines = [f"guardbandwatch run: {len(res.libraries)} Liberty files, {res.ngspice_runs} ngspice processes, "
             f"wall {res.wall_s:.1f} s"]
    lines += [f"  {lib.path}" for lib in res.libraries]
    lines += [f"  LVS {cell}: {'match' if r.match else 'MISMATCH'} ({r.summary.splitlines()[0]})"
              for cell, r in res.lvs.items()]
    lines += [f"  vs kit, {label}: " + ", ".join(f"{k} {100 * v:.1f} %" for k, v in m.items())
              for label, m in medians.items()]
    ref = Path(args.baseline) if args.baseline else COMMITTED_BASELINE
    if ref.exists():
        flags = baseline.compare(baseline.load_rows(ref), rows, baseline.load_tolerances())
        lines.append(f"  baseline {ref}: {len(flags)} row(s) beyond tolerance")
        lines += [f"    {f}" for f in flags]
    (out / "report" / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="guardbandwatch")
    sub = p.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="characterise the configured cells and write Liberty, baseline, report")
    r.add_argument("--out", default="results")
    r.add_argument("--config", default=None)
    r.add_argument("--baseline", default=None, help="baseline to compare against (default: the committed one)")
    c = sub.add_parser("compare", help="flag every arc that moved beyond its tolerance")
    c.add_argument("ref")
    c.add_argument("new")
    args = p.parse_args(argv)
    if args.cmd == "run":
        return cmd_run(args)
    return baseline.main(["compare", args.ref, args.new])


if __name__ == "__main__":
    sys.exit(main())
