"""Shared fixtures: the main job, run once per test session on the embedded default."""
from __future__ import annotations

import pytest

from guardbandwatch.flow import load_config, run_job


@pytest.fixture(scope="session")
def config():
    return load_config()


@pytest.fixture(scope="session")
def job(tmp_path_factory, config):
    """The main job's result (Liberty files, run folders) in a session temp folder."""
    res = run_job(tmp_path_factory.mktemp("job") / "out", config)
    res.config = config
    return res
