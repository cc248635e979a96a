"""Shared fixtures: the main job, run once per test session on the embedded default.

GBW_TEST_RESUME=DIR (developers only): resume the run folder DIR of an earlier
`python -m guardbandwatch run --out DIR` of the same config and code instead of running the
job afresh: every run folder whose hashes match is reused (flow.run_job, resume=True), the
rest is run again, and Liberty, baseline and report are rewritten from them.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from guardbandwatch.flow import load_config, run_job


@pytest.fixture(scope="session")
def config():
    return load_config()


@pytest.fixture(scope="session")
def job(tmp_path_factory, config):
    """The main job's result (Liberty files, run folders) in a session temp folder."""
    resume = os.environ.get("GBW_TEST_RESUME")
    if resume:
        res = run_job(Path(resume), config, resume=True)
    else:
        res = run_job(tmp_path_factory.mktemp("job") / "out", config)
    res.config = config
    return res
