"""Running the sign-off tools (Magic, Netgen, OpenSTA, Yosys): one place for how a script is
rendered into a run folder, a tool process started there, and a failure reported.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"   # tool scripts, Liberty
DECKS = Path(__file__).parent / "decks"           # SPICE deck templates


class ToolError(RuntimeError):
    """A tool failed or did not give what was asked of it; names cell, step and log."""

    def __init__(self, cell: str, step: str, log: Path, detail: str) -> None:
        super().__init__(f"{cell}: {step} failed: {detail} (log: {log})")
        self.cell = cell
        self.step = step
        self.log = log


def tcl_quote(value: object) -> str:
    """Brace-quote a value for Tcl; reject what braces cannot carry."""
    text = str(value)
    if any(ch in text for ch in "{}\\\n\r"):
        raise ValueError(f"cannot quote for Tcl: {text!r}")
    return "{" + text + "}"


ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader([str(DECKS), str(TEMPLATES)]),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
    autoescape=False,
)
ENV.filters["tcl"] = tcl_quote


def render(template: str, dest: Path, **values: object) -> Path:
    dest.write_text(ENV.get_template(template).render(**values))
    return dest


def prepare_run_dir(run_dir: Path) -> Path:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return run_dir


def require(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(f"{what} not found: {path}")
    return path


def run_tool(cmd: list[str], cwd: Path, log: Path, cell: str, step: str, error=ToolError,
             env: dict | None = None) -> tuple[int, str]:
    """Run one tool process, stdout+stderr into log; return (exit code, log text)."""
    exe = shutil.which(cmd[0])
    if exe is None:
        raise error(cell, step, log, f"{cmd[0]} not found on PATH")
    with log.open("w") as fh:
        fh.write("$ " + " ".join(cmd) + "\n")
        fh.flush()
        proc = subprocess.run([exe, *cmd[1:]], cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                              stdout=fh, stderr=subprocess.STDOUT)
    return proc.returncode, log.read_text(errors="replace")
