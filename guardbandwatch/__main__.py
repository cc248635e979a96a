"""guardbandwatch command line.

    python -m guardbandwatch run [--out DIR] [--config FILE] [--set KEY=VALUE ...]
                                 [--baseline FILE | --no-baseline] [--quiet]
    python -m guardbandwatch run --resume DIR [--baseline FILE | --no-baseline] [--quiet]
    python -m guardbandwatch compare REF NEW       (baselines, Liberty files or folders)

`run --set simulator.options.reltol=1e-4` runs the job with that one change (any config key,
validated as in the file) and compares it with the committed baseline: what moved, and why.

Everything `run` is given (config, kit, tools on PATH, baseline file, output folder) is
checked before anything is created; see EXIT_CODES.
"""
from __future__ import annotations

import argparse
import json
import signal
import sys
import time
import traceback
from pathlib import Path

from . import COMMITTED_BASELINE, PACKAGE, baseline, tools
from .config import ConfigError, check_kit, missing_tools
from .flow import CONFIG_SAVED, JobError, load_config, load_saved_config, run_job
from .kit import KitMissing, find_kit
from .provenance import causes

EXIT_OK, EXIT_MOVED, EXIT_INPUT, EXIT_SIMULATION, EXIT_INTERNAL, EXIT_INTERRUPTED = 0, 1, 2, 3, 4, 130
EXIT_CODES = """exit codes:
  0    ok: no table point moved beyond its tolerance (or --no-baseline)
  1    table points moved beyond tolerance against the baseline (report/baseline_flags.tsv;
       report/whatmoved.txt names the provenance difference behind each, or "unexplained")
  2    bad input: config, baseline file, output folder, a tool missing from PATH, or no kit
  3    simulation failure: what did not depend on it is written; the failures are named
  4    internal error: a crash, with its traceback
  130  interrupted (SIGINT/SIGTERM): running tools ended, finished run folders kept;
       continue with: run --resume DIR
"""

TOOL_USE = {"ngspice": "every simulation",
            "magic": 'layout extraction: view = "extracted" and the kit layout\'s device parameters',
            "netgen": "LVS of the kit layout against our netlist"}


def _err(msg: str) -> None:
    print(f"guardbandwatch: {msg}", file=sys.stderr)


def _shown(path: Path) -> str:
    """A path as we write it into reports: inside the package relative to its parent folder
    (guardbandwatch/samples/liberty), else as the user typed it."""
    try:
        return str(Path(path).resolve().relative_to(PACKAGE.parent))
    except ValueError:
        return str(path)


def _kept(out: Path) -> int:
    """Run folders under out/runs whose record says ok."""
    n = 0
    for rec in (out / "runs").glob(f"**/{tools.RECORD}"):
        try:
            n += json.loads(rec.read_text()).get("status") == "ok"
        except ValueError:
            pass
    return n


def _default_signals() -> None:
    signal.signal(signal.SIGINT, signal.default_int_handler)
    signal.signal(signal.SIGTERM, signal.SIG_DFL)


def _run_job(out: Path, config: dict, resume: bool, progress):
    """The JobResult, or the JobError (simulation failures) as a value."""
    try:
        return run_job(out, config, resume=resume, progress=progress)
    except JobError as e:
        return e


def cmd_run(args) -> int:
    say = None if args.quiet else (lambda line: print(line, flush=True))
    # 1. the config (or the one saved in the folder to resume), before anything is created
    resume = args.resume is not None
    try:
        if resume:
            where = "run --resume"
            if args.config or args.out or args.set:
                raise ConfigError("--config/--out/--set", "not with --resume: DIR holds the config and the "
                                  "outputs; drop --config, --out and --set")
            out = Path(args.resume)
            where = str(out / CONFIG_SAVED)
            config = load_saved_config(out)
        else:
            where = args.config or "default_run.toml"
            config = load_config(args.config, args.set or ())
            out = Path(args.out or time.strftime("results/run-%Y%m%d-%H%M%S"))
        # 2. the kit, and what the config names in it
        kit = find_kit()
        check_kit(config, kit)
    except ConfigError as e:
        _err(f"{where}: {e}")
        return EXIT_INPUT
    except KitMissing as e:
        _err(str(e))
        return EXIT_INPUT
    # 3. tools on PATH
    missing = missing_tools(config)
    if missing:
        _err("not found on PATH: " + ", ".join(f"{t} (needed for {TOOL_USE[t]})" for t in missing)
             + "; nothing was run or written")
        return EXIT_INPUT
    # 4. the output folder
    if not resume and out.exists():
        _err(f"{out} exists; runs never overwrite one another (continue one with --resume {out})")
        return EXIT_INPUT
    # 5. the baseline to compare against
    ref, ref_side = None, None
    if not args.no_baseline:
        ref = Path(args.baseline) if args.baseline else COMMITTED_BASELINE
        try:
            ref_side = causes.load_side(ref)
        except (OSError, ValueError) as e:
            _err(f"--baseline {args.baseline or _shown(ref)}: {e}; nothing was run or written")
            return EXIT_INPUT

    tools.install_signal_handlers()
    try:
        res = _run_job(out, config, resume, say)
    except KeyboardInterrupt as e:           # tools.Interrupted: SIGINT or SIGTERM
        # further signals stay ignored from here to the exit: they cannot cut the clean-up short
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        signum = getattr(e, "signum", signal.SIGINT)
        tools.cancel(signum)
        if (out / CONFIG_SAVED).is_file():
            _err(f"interrupted ({signal.Signals(signum).name}): running tools ended; kept {_kept(out)} "
                 f"finished run folder(s) in {out / 'runs'}; continue with: "
                 f"python3 -m guardbandwatch run --resume {out}")
        else:
            _err(f"interrupted ({signal.Signals(signum).name}) before anything was written")
        return EXIT_INTERRUPTED
    except BaseException:
        _default_signals()
        raise
    _default_signals()

    if isinstance(res, JobError):
        print("\n".join(res.result.summary), file=sys.stderr)
        _err(str(res))
        return EXIT_SIMULATION
    lines = list(res.summary)
    flags = []
    if ref is None:
        lines.append("  baseline: not compared (--no-baseline)")
    else:
        shown = args.baseline or _shown(ref)
        verdict = causes.explain(ref_side, causes.Side(str(out), res.rows, res.provenance),
                                 baseline.load_tolerances())
        flags = verdict.flags
        (out / "report" / "baseline_flags.tsv").write_text(
            f"# table points beyond tolerance against {shown}, one per line\n"
            + "".join(f"{f}\n" for f in flags))
        (out / "report" / "whatmoved.txt").write_text(
            "\n".join(baseline.compare_lines(verdict, shown, str(out))) + "\n")
        lines.append(f"  baseline {shown}: {len(flags)} point(s) beyond tolerance")
        lines += [f"    {ln}" for ln in verdict.lines(every_file=False)]
    (out / "report" / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return EXIT_MOVED if flags else EXIT_OK


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="guardbandwatch", epilog=EXIT_CODES,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="characterise the configured cells and write Liberty, baseline, report",
                       epilog=EXIT_CODES, formatter_class=argparse.RawDescriptionHelpFormatter)
    r.add_argument("--out", default=None, help="new folder (default results/run-DATE-TIME)")
    r.add_argument("--config", default=None, help="run config TOML (default: the embedded default_run.toml)")
    r.add_argument("--resume", default=None, metavar="DIR",
                   help="continue an interrupted run in DIR with its saved config: finished run "
                        "folders whose hashes match are reused, the rest run again")
    b = r.add_mutually_exclusive_group()
    b.add_argument("--baseline", default=None,
                   help=f"baseline, Liberty, or folder of Liberty files to compare against "
                        f"(default: {_shown(COMMITTED_BASELINE)}, the committed samples)")
    b.add_argument("--no-baseline", action="store_true", help="do not compare (said so in the summary)")
    r.add_argument("--set", action="append", metavar="KEY=VALUE",
                   help="one change to the config (repeatable), e.g. simulator.options.reltol=1e-4, corner=ss, "
                        "models=FILE, libraries[0].vdd_v=1.6: validated as in the file; the run is compared "
                        "with the baseline and every moved arc named with its cause")
    r.add_argument("--quiet", action="store_true", help="no line per finished run (CI); the summary is still printed")
    c = sub.add_parser("compare", help="flag every table point that moved beyond its tolerance, with its cause "
                                       "(the provenance difference behind it, or 'unexplained')",
                       epilog=EXIT_CODES, formatter_class=argparse.RawDescriptionHelpFormatter)
    c.add_argument("ref", help="reference: a baseline .tsv, a Liberty file, or a run's or samples' folder")
    c.add_argument("new", help="new side: a baseline .tsv, a Liberty file, or a run's or samples' folder")
    c.add_argument("--pair-libraries", action="store_true",
                   help="compare one library against one library of another name (e.g. two kit corners)")
    c.add_argument("--tolerances", default=None, help="tolerance file (default: guardbandwatch/tolerances.toml)")
    return p


def main(argv=None) -> int:
    args = parser().parse_args(argv)        # a bad command line: argparse exits 2
    try:
        if args.cmd == "run":
            return cmd_run(args)
        return baseline.main(["compare", args.ref, args.new]
                             + (["--pair-libraries"] if args.pair_libraries else [])
                             + (["--tolerances", args.tolerances] if args.tolerances else []))
    except KeyboardInterrupt:
        _err("interrupted")
        return EXIT_INTERRUPTED
    except Exception:  # noqa: BLE001 - a crash is exit 4 with its traceback, never 1
        traceback.print_exc()
        _err("internal error (a bug: the traceback above says where)")
        return EXIT_INTERNAL


if __name__ == "__main__":
    sys.exit(main())
