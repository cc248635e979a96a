"""Runs: render a deck template into its own run folder and run one ngspice process on it.

Every run keeps its folder: the rendered deck, the resolved parameters (params.json)
and the simulator log. One thread per ngspice process.
"""
from __future__ import annotations

import dataclasses
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd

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


def run_ngspice(template: str, params: dict, run_dir: Path, what: str, results: str) -> Path:
    """Render `template` with `params` into run_dir/deck.sp, run ngspice, return the results file.

    `what` names the cell and job for error messages; `results` is the file the deck writes.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=False)
    deck = run_dir / "deck.sp"
    log = run_dir / "ngspice.log"
    deck.write_text(render(template, {**params, "results_file": results}))
    (run_dir / "params.json").write_text(json.dumps(_jsonable(params), indent=1))
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    proc = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=run_dir,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, env=env)
    (run_dir / "ngspice.stdout.log").write_bytes(proc.stdout)
    text = (log.read_text(errors="replace") if log.exists() else "") + proc.stdout.decode(errors="replace")
    fatal = [ln.strip() for ln in text.splitlines() if _FATAL.search(ln)]
    out = run_dir / results
    if proc.returncode != 0 or fatal or not out.exists():
        # the log's own reasons first; a failed meas prints errors that are not the cause
        errors = [ln.strip() for ln in text.splitlines()
                  if _ERROR.match(ln) and not _MEAS_NOISE.search(ln) and ln.strip() not in fatal]
        why = "; ".join((errors + fatal)[:3]) or f"exit code {proc.returncode}"
        why += "" if out.exists() else f", no {results}"
        raise SimulationError(f"{what}: ngspice failed: {why} (deck {deck}, log {log})")
    return out


def _jsonable(x):
    """The resolved parameters as JSON: dataclasses, tuple keys, arrays and callables made plain."""
    if dataclasses.is_dataclass(x) and not isinstance(x, type):
        return {f.name: _jsonable(getattr(x, f.name)) for f in dataclasses.fields(x)}
    if isinstance(x, dict):
        return {(k if isinstance(k, str) else "|".join(map(str, k)) if isinstance(k, tuple) else str(k)):
                _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple, np.ndarray)):
        return [_jsonable(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return x.item()
    if isinstance(x, (str, int, float, bool)) or x is None:
        return x
    return str(x)


def read_wrdata(path: Path, npoints: int) -> pd.DataFrame:
    """Read a wrdata table (wr_vecnames, wr_singlescale); drop the decks' padding row."""
    df = pd.read_csv(path, sep=r"\s+")
    df = df.loc[:, ~df.columns.duplicated()]
    if len(df) != npoints + 1:
        raise ValueError(f"{path}: {len(df)} rows, expected {npoints} points + 1 padding row")
    return df[df["point"] < npoints].reset_index(drop=True)


def is_unmeasured(x) -> np.ndarray:
    return np.asarray(x, dtype=float) >= UNMEASURED / 10
