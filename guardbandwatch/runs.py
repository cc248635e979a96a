"""Runs: render a deck template into its own run folder and run one ngspice process on it.

Every run keeps its folder: the rendered deck, the resolved parameters (params.json),
the simulator log, and when it ends its record (run.json: status, reason, wall time,
points, and the sha256 of the deck, of params.json, of every file the deck reads through
.lib/.include and of its results) with a one-line summary.txt. params.json holds the run's
provenance (provenance/record.of_run: template, simulator, options, every file read). One thread per ngspice
process. On `run --resume`, a folder whose record is ok and whose hashes all match is
reused as it is; any other is removed and run again.
"""
from __future__ import annotations

import dataclasses
import json
import os
import re
from pathlib import Path

import numpy as np
import pandas as pd

from . import tools
from .provenance import record
from .provenance.record import deck_inputs
from .tools import ENV

# Marker for "no successful meas wrote here"; never a value, always an error in Python.
UNMEASURED = 1e99


# Log lines by which ngspice says the circuit itself is broken (as opposed to one meas failing).
_FATAL = re.compile(
    r"(could not find a valid modelname|unknown subckt|no circuit loaded|"
    r"Error on line|Error: .*not found|can't find|fatal|Too many iterations|"
    r"timestep too small|singular matrix)",
    re.I,
)
_ERROR = re.compile(r"^\s*error\b", re.I)
_MEAS_NOISE = re.compile(r"(measure .* out of interval|Error: RHS .* invalid|no such vector)", re.I)


class SimulationError(RuntimeError):
    """ngspice failed as a whole on a deck (broken deck, missing model, no convergence)."""


def render(template: str, params: dict) -> str:
    return ENV.get_template(template).render(**params)


def run_ngspice(template: str, params: dict, run_dir: Path, what: str, results: str,
                points: int | None = None) -> Path:
    """Render `template` with `params` into run_dir/deck.sp, run ngspice, return the results file.

    `what` names the cell and job for error messages; `results` is the file the deck writes;
    `points` what the run record counts (default: len(params["points"])).
    """
    tools.check_interrupt()
    run_dir = Path(run_dir)
    # A file of a sibling run folder (an extracted netlist) is named relative to this one, in the
    # deck, params.json and the record: a copied or moved output folder resumes with every hash
    # matching (tests/conftest.py gives each pytest worker its own copy of the job).
    sibling = str(run_dir.resolve().parent) + os.sep
    deck_text = render(template, {**params, "results_file": results}).replace(sibling, ".." + os.sep)
    read = {str(f).replace(sibling, ".." + os.sep): tools.file_sha256(f) if f.is_file() else "missing"
            for f in deck_inputs(deck_text, run_dir)}
    plain = _jsonable(params)
    plain["provenance"] = record.of_run(template, plain, {
        (k if k.startswith("..") else record.shown(k)): v for k, v in read.items()})
    params_json = json.dumps(plain, indent=1).replace(sibling, ".." + os.sep)
    npoints = points if points is not None else len(params.get("points", ()))
    inputs = {"deck.sp": tools.text_sha256(deck_text), "params.json": tools.text_sha256(params_json), **read}
    out = run_dir / results
    if tools.reuse_or_clear(run_dir, inputs):
        return out
    run_dir.mkdir(parents=True, exist_ok=False)
    deck = run_dir / "deck.sp"
    log = run_dir / "ngspice.log"
    env = {**os.environ, "OMP_NUM_THREADS": "1"}

    def body():
        deck.write_text(deck_text)
        (run_dir / "params.json").write_text(params_json)
        try:
            with open(run_dir / "ngspice.stdout.log", "wb") as fh:
                rc = tools.run_process(["ngspice", "-b", "-o", log.name, deck.name], run_dir, fh, env)
        except OSError as e:         # ngspice not on PATH or not executable
            raise SimulationError(f"{what}: ngspice could not start: {e} (deck {deck})") from e
        stdout = (run_dir / "ngspice.stdout.log").read_text(errors="replace")
        text = (log.read_text(errors="replace") if log.exists() else "") + stdout
        fatal = [ln.strip() for ln in text.splitlines() if _FATAL.search(ln)]
        if rc != 0 or fatal or not out.exists():
            # the log's own reasons first; a failed meas prints errors that are not the cause
            errors = [ln.strip() for ln in text.splitlines()
                      if _ERROR.match(ln) and not _MEAS_NOISE.search(ln) and ln.strip() not in fatal]
            why = "; ".join((errors + fatal)[:3]) or f"exit code {rc}"
            why += "" if out.exists() else f", no {results}"
            raise SimulationError(f"{what}: ngspice failed: {why} (deck {deck}, log {log})")
        return out, {results: out}, "ok", ""

    return tools.recorded(run_dir, what, "ngspice", inputs, body, points=npoints)


def _jsonable(x):
    """The resolved parameters as plain JSON: dataclasses, tuple keys, arrays made plain.

    A callable is refused, never written as its repr (which holds a memory address: no two
    runs would hash alike, and the file would not say what was run).
    """
    if dataclasses.is_dataclass(x) and not isinstance(x, type):
        return {f.name: _jsonable(getattr(x, f.name)) for f in dataclasses.fields(x)}
    if isinstance(x, dict):
        return {(k if isinstance(k, str) else "|".join(map(str, k)) if isinstance(k, tuple) else str(k)):
                _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple, np.ndarray)):
        return [_jsonable(v) for v in x]
    if isinstance(x, (np.floating, np.integer, np.bool_)):
        return x.item()
    if isinstance(x, (str, int, float, bool)) or x is None:
        return x
    if isinstance(x, Path):
        return str(x)
    if callable(x):
        raise TypeError(f"params.json: {x!r} is a callable; deck parameters must be plain data")
    raise TypeError(f"params.json: cannot write {type(x).__name__} {x!r} as plain JSON")


def read_wrdata(path: Path, npoints: int) -> pd.DataFrame:
    """Read a wrdata table (wr_vecnames, wr_singlescale); drop the decks' padding row."""
    df = pd.read_csv(path, sep=r"\s+")
    df = df.loc[:, ~df.columns.duplicated()]
    if len(df) != npoints + 1:
        raise ValueError(f"{path}: {len(df)} rows, expected {npoints} points + 1 padding row")
    return df[df["point"] < npoints].reset_index(drop=True)


def is_unmeasured(x) -> np.ndarray:
    return np.asarray(x, dtype=float) >= UNMEASURED / 10
