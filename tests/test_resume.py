"""Interrupt and resume: SIGINT after the first ngspice deck finished, then `run --resume`.

The session job's config (the CI sample of the default, tests/conftest.py) runs as a subprocess; as soon as its first ngspice run folder records "ok",
it gets SIGINT (and a second one, as an impatient user would send). It must exit 130 with no
ngspice left running in its folder, keep the finished folders, and `run --resume` must reuse
every finished folder (not rerun it), rerun what is stale (a tampered LVS report) or was ended by
the interrupt, and write Liberty files byte-identical to the uninterrupted session job's
(tests/conftest.py). The folders never started are seeded from the session job's (same hashes),
so the resume does not run the whole job a second time.

The default job holds 8 cells: the layout runs of the 5 with a kit layout finish
before any ngspice run starts, and the ranging decks run in parallel, so more than one ngspice
folder can be finished when the interrupt lands: each is "reused" on resume.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from conftest import JOB_CONFIG
from guardbandwatch import tools

REPO = Path(__file__).resolve().parent.parent
POLL_S = 0.05          # between looks at the run folders
MAX_POLLS = 4000       # the default job's first deck (a ranging chain) finished in ~7 s of 5 layout + 11 parallel ranging runs


def _env() -> dict:
    return dict(os.environ, PYTHONPATH=str(REPO))


def _records(out: Path) -> dict[str, dict]:
    """folder (below runs/) -> its run.json, for every run folder that has one."""
    recs = {}
    for f in (out / "runs").glob(f"**/{tools.RECORD}"):
        try:
            recs[str(f.parent.relative_to(out / "runs"))] = json.loads(f.read_text())
        except ValueError:        # being written
            pass
    return recs


def _ngspice_under(folder: Path) -> list[str]:
    """ngspice processes whose working folder is inside `folder` (from /proc)."""
    found = []
    for d in Path("/proc").iterdir():
        if not d.name.isdigit():
            continue
        try:
            cmd = (d / "cmdline").read_bytes().split(b"\0")
            cwd = os.readlink(d / "cwd")
        except OSError:
            continue
        if cmd and Path(cmd[0].decode(errors="replace")).name == "ngspice" and cwd.startswith(str(folder)):
            found.append(f"{d.name} {cwd}")
    return found


def test_interrupt_keeps_finished_runs_and_resume_is_byte_identical(job, tmp_path):
    out = tmp_path / "out"
    # the session job's config (tests/conftest.py): its run folders seed this run's below
    cfg_args = ["--config", str(JOB_CONFIG)] if JOB_CONFIG else []
    proc = subprocess.Popen([sys.executable, "-m", "guardbandwatch", "run", *cfg_args, "--out", str(out), "--no-baseline"],
                            cwd=REPO, env=_env(), stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    first = None
    for _ in range(MAX_POLLS):
        done = {k: r for k, r in _records(out).items() if r["tool"] == "ngspice" and r["status"] == "ok"} \
            if out.exists() else {}
        if done:
            first = sorted(done)[0]      # parallel decks: two may have finished within one poll
            break
        assert proc.poll() is None, proc.communicate()
        time.sleep(POLL_S)
    assert first is not None, "no ngspice run finished"
    results = next(p for p in (out / "runs" / first).iterdir() if p.suffix == ".txt" and p.name != "summary.txt")
    results_mtime = results.stat().st_mtime_ns
    proc.send_signal(signal.SIGINT)
    time.sleep(POLL_S)
    if proc.poll() is None:
        proc.send_signal(signal.SIGINT)          # a second Ctrl-C must not orphan anything
    stdout, stderr = proc.communicate(timeout=120)

    assert proc.returncode == 130, (stdout, stderr)
    assert "Traceback" not in stderr
    (line,) = stderr.strip().splitlines()                 # one line: what was kept, how to resume
    assert re.fullmatch(rf"guardbandwatch: interrupted \(SIGINT\): running tools ended; kept \d+ finished run "
                        rf"folder\(s\) in {re.escape(str(out / 'runs'))}; continue with: "
                        rf"python3 -m guardbandwatch run --resume {re.escape(str(out))}", line), line
    assert _ngspice_under(out) == []
    recs = _records(out)
    assert recs[first]["status"] == "ok" and results.stat().st_mtime_ns == results_mtime
    for folder, rec in recs.items():           # every other folder finished, or says it was ended
        assert rec["status"] == "ok" or rec["reason"].startswith("interrupted (SIGINT)"), (folder, rec)
    kept = sum(r["status"] == "ok" for r in recs.values())
    assert f"kept {kept} finished run folder(s)" in line
    assert not (out / "liberty").exists()

    kept_folders = {folder for folder, rec in recs.items() if rec["status"] == "ok"}
    # every layout run finished before the first ngspice run started: 5 cells with a kit layout
    assert {f for f in kept_folders if f.startswith("layout_")} == {
        f"layout_{c}/{step}" for c in ("gbw_inv_1", "gbw_inv_2", "gbw_nand2_1", "gbw_nor2_1", "gbw_and4_1")
        for step in ("extract", "lvs")}

    # A stale folder is rerun: tamper with the LVS report (its hash no longer matches the record).
    (report,) = (out / "runs" / "layout_gbw_inv_1" / "lvs").glob("*.report")
    report.write_text(report.read_text() + "\n")
    # The folders the interrupt ended must be rerun. The ones never started would be run by the
    # resume too, the whole 8-cell job again (~13 min on 2 cores): they are taken finished from the
    # session job instead (same config and code, so their hashes match and the resume reuses them).
    # One never-started ranging deck is left to the resume, so a run that never began is run too.
    ended = {folder for folder, rec in recs.items() if rec["status"] != "ok"}
    never = []
    for d in sorted((job.out_dir / "runs").iterdir()):
        # a run folder, or a layout folder's runs (its params/ is written by the job, not a run)
        for sub in ([d] if (d / tools.RECORD).is_file() else sorted(x for x in d.iterdir() if (x / tools.RECORD).is_file())):
            folder = str(sub.relative_to(job.out_dir / "runs"))
            if folder not in recs:
                never.append(folder)
    left = next((f for f in never if f.startswith("ranging_")), None)
    for folder in never:
        if folder != left:
            shutil.copytree(job.out_dir / "runs" / folder, out / "runs" / folder)
    seeded = set(never) - {left}
    ended |= {left} - {None}

    r = subprocess.run([sys.executable, "-m", "guardbandwatch", "run", "--resume", str(out), "--no-baseline"],
                       cwd=REPO, env=_env(), capture_output=True, text=True,
                       timeout=3600)     # a guard, not a limit
    assert r.returncode == 0, (r.stdout, r.stderr)
    progress = {m[1]: m[2] for m in re.finditer(r"^  \S+ +.+ \[(\S+)\]: [\d.]+ s(?:, \d+ points?)?, (.+)$",
                                                r.stdout, re.M)}
    assert progress[first] == "reused (finished earlier)", r.stdout
    assert results.stat().st_mtime_ns == results_mtime               # reused, not rerun
    assert progress["layout_gbw_inv_1/lvs"] == "ok", r.stdout         # stale: rerun
    assert progress["layout_gbw_inv_1/extract"] == "reused (finished earlier)", r.stdout
    for folder, rec in _records(out).items():
        assert rec["status"] == "ok", (folder, rec)
        if folder == "layout_gbw_inv_1/lvs":
            continue
        # finished before the interrupt, or seeded: reused; ended by the interrupt: run now
        want = "ok" if folder in ended else "reused (finished earlier)"
        assert folder in kept_folders | ended | seeded, folder
        if folder in seeded and folder not in progress:
            continue     # a folder of the session job this config does not use (GBW_TEST_RESUME)
        assert progress[folder] == want, (folder, r.stdout)
    # one progress line per folder the job uses
    assert set(progress) == set(_records(out)) - (seeded - set(progress))
    assert set(progress) >= kept_folders | ended

    # The resumed Liberty files are the uninterrupted run's, byte for byte.
    ours = sorted(p.name for p in (out / "liberty").glob("*.lib"))
    theirs = sorted(p.name for p in (job.out_dir / "liberty").glob("*.lib"))
    assert ours == theirs and ours == sorted(lb.path.name for lb in job.libraries)
    for name in ours:
        assert (out / "liberty" / name).read_bytes() == (job.out_dir / "liberty" / name).read_bytes(), name


def test_params_json_is_plain_and_reproducible(job, tmp_path):
    """params.json holds plain data (no callable repr, no memory address), and the record hashes
    every file the deck reads: the model file, its tt section's includes only, the cell netlist.
    Every cell's netlist-view NLDM run (the 8 cells), and the ranging run of each cell that
    has one at 0.40 V (all 8: fanout-ranged there)."""
    kit = job.kit
    corners = kit.models_lib.parent / "corners"
    checked = 0
    for vcell in job.view_cells["netlist"]:
        name = vcell.name
        # the netlist simulated (ours with its device parameters), named relative to the run folder
        netlist = "../" + Path(vcell.netlist).resolve().relative_to((job.out_dir / "runs").resolve()).as_posix()
        for folder, results in ((f"nldm_netlist_{name}", "nldm.txt"), (f"ranging_gbw__tt_025C_0v40_{name}", "chains.txt")):
            run = job.out_dir / "runs" / folder
            text = (run / "params.json").read_text()
            json.loads(text)
            assert not re.search(r"0x[0-9a-f]{6,}|<function|<bound method|lambda", text), folder
            rec = json.loads((run / tools.RECORD).read_text())
            inputs = rec["hashes"]["inputs"]
            assert inputs["deck.sp"] == tools.file_sha256(run / "deck.sp"), folder
            assert inputs["params.json"] == tools.file_sha256(run / "params.json"), folder
            assert inputs[str(kit.models_lib)] == tools.file_sha256(kit.models_lib), folder
            assert str(corners / "tt.spice") in inputs and str(corners / "ss.spice") not in inputs, folder
            assert inputs[netlist] == tools.file_sha256(job.out_dir / "runs" / netlist[3:]), folder
            assert rec["hashes"]["outputs"] == {results: tools.file_sha256(run / results)}, folder
            checked += 1
    assert checked == 2 * 8


def test_tools_run_in_their_own_session_and_cancel_ends_them(tmp_path):
    """A tool leads its own session (a terminal Ctrl-C reaches only our process, which ends the
    tool itself); cancel() ends it (SIGTERM) and no new tool starts until reset_interrupt()."""
    try:
        proc = tools.start(["sleep", "600"], tmp_path, subprocess.DEVNULL)
        assert os.getsid(proc.pid) == proc.pid != os.getsid(0)
        tools.cancel(signal.SIGINT)
        assert proc.poll() == -signal.SIGTERM
        try:
            tools.run_process(["sleep", "600"], tmp_path, subprocess.DEVNULL)
            started = True
        except tools.Interrupted as e:
            started = False
            assert e.signum == signal.SIGINT
        assert not started
    finally:
        tools.reset_interrupt()
    assert tools.run_process(["true"], tmp_path, subprocess.DEVNULL) == 0
