"""Shared fixtures: the main job, run once per test session on the CI sample of the default.

JOB_CONFIG: tests/cases/config_ci.toml, the embedded default with its extracted library cut to the
two cells the kit gate judges there (the main job, `python -m guardbandwatch run`, runs them all);
GBW_TEST_CONFIG=default runs the tests on the embedded default itself.

With pytest-xdist (`-n 2`, as .ci/run runs the tests) the job still runs once: the first worker
to take the lock runs it into a folder shared by the session; every worker then resumes its own
copy of that folder (flow.run_job, resume=True: each run folder whose hashes match is reused,
Liberty, baseline and report rewritten), so a worker's tests never see another's files.

GBW_TEST_RESUME=DIR (developers only): resume the run folder DIR of an earlier
`python -m guardbandwatch run --out DIR` of the same config and code instead of running the
job afresh (runs whose hashes do not match are run again); under xdist each worker resumes a
copy of it.
"""
from __future__ import annotations

import fcntl
import os
import re
import shutil
import subprocess
import sys
from contextlib import contextmanager
from pathlib import Path

import pytest

from guardbandwatch.flow import load_config, run_job

CASES = Path(__file__).resolve().parent / "cases"
REPO = Path(__file__).resolve().parent.parent
JOB_CONFIG = None if os.environ.get("GBW_TEST_CONFIG") == "default" else CASES / "config_ci.toml"


def job_config() -> dict:
    """The validated config the session job runs (test modules parametrize on its cells)."""
    return load_config(JOB_CONFIG)


@pytest.fixture(scope="session")
def config():
    return job_config()


@contextmanager
def _locked(path: Path):
    with open(path, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


@pytest.fixture(scope="session")
def job(tmp_path_factory, config, worker_id):
    """The main job's result (Liberty files, run folders) in a session temp folder."""
    resume = os.environ.get("GBW_TEST_RESUME")
    if worker_id == "master":                       # no xdist
        res = (run_job(Path(resume), config, resume=True) if resume
               else run_job(tmp_path_factory.mktemp("job") / "out", config))
    else:
        root = tmp_path_factory.getbasetemp().parent   # shared by the session's workers
        shared = Path(resume) if resume else root / "job"
        with _locked(root / "job.lock"):
            if not resume and not (shared / "config.json").is_file():
                try:
                    run_job(shared, config)
                except Exception:   # noqa: BLE001 - each worker's resume below reports it
                    pass
            mine = tmp_path_factory.mktemp("job") / "out"
            shutil.copytree(shared, mine)           # under the lock: no worker copies a folder being written
        res = run_job(mine, config, resume=True)
    res.config = config
    return res


def cli_run(*args: str, cwd: Path = REPO, path: str | None = None, timeout: int = 300) -> subprocess.CompletedProcess:
    """`python -m guardbandwatch ARGS` in a process of its own (PATH replaced if `path` is given)."""
    env = dict(os.environ, PYTHONPATH=str(REPO))
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "guardbandwatch", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=timeout)


def device_line_params(netlist, name: str) -> dict:
    """{parameter: value} of device `name`'s line in a netlist file (w, l, ad, as, sa, ...)."""
    line = next(ln for ln in Path(netlist).read_text().splitlines() if ln.startswith(name + " "))
    return {k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", line)}
