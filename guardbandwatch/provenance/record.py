"""Provenance records: what a set of numbers was computed from, built here and nowhere else.

A record is a flat mapping of field -> text. One per library goes into its Liberty header
comment, its baseline rows (baseline.tsv) and devices.tsv; one per ngspice run into its
params.json. `compare` reads them back and names, for every arc that moved, the fields that
differ (provenance/causes.py). Fields:

    view, corner, vdd_v, temp_c      what the library is (temp_c: a list for the devices stage)
    models                           the model library ngspice loads (.lib FILE corner), shown path
    models.set                       the kit model set it is (kit.MODEL_SETS), or "file"
    models.sha256                    one sha256 over every file ngspice reads for that corner
    models.file[PATH]                each of those files' own sha256 (.lib/.include followed)
    ngspice                          the simulator's version and build date (ngspice -v)
    simulator.options.NAME           each option as applied: the config's, else ngspice's default
    simulator.steps_per_run          the measured run's maximum time step = run length / this
    measure.NAME                     the bench's settling limits (measure.py)
    kit.header, kit.header.sha256    the kit Liberty whose units, thresholds and derate we carry
    deck[TEMPLATE]                   sha256 of a deck template and the macro files it imports
    cell[NAME].netlist               sha256 of the netlist simulated (ours, or Magic's extraction)
    cell[NAME].device_params         where its devices' junction and diffusion-stress parameters
                                     come from (the kit layout, or the minimum extension)
    cell[NAME].deck[TEMPLATE]        a template only that cell went through (its ranging chain)

A path under $PDK_ROOT is shown as $PDK_ROOT/...: no machine's path in what we commit.
"""
from __future__ import annotations

import hashlib
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

from .. import tools

TITLE = "provenance"          # the Liberty comment line that opens the record
_FIELD_ORDER = ("view", "corner", "vdd_v", "temp_c", "models", "models.set", "models.sha256", "models.file[", "ngspice",
                "simulator.", "measure.", "kit.", "deck[", "cell[")

# ngspice's own values of the options we record when the config leaves them unset: ngspice User's
# Manual, "Simulator Variables (.options)", OP and DC / Transient Analysis Options.
NGSPICE_DEFAULTS = {"abstol": 1e-12, "chgtol": 1e-14, "gmin": 1e-12, "reltol": 1e-3, "vntol": 1e-6,
                    "trtol": 7, "method": "trap", "maxord": 2}


def shown(path: str | Path) -> str:
    """A file as a record names it: $PDK_ROOT/... under the kit root, else its absolute path."""
    p = Path(os.path.expandvars(str(path))).resolve()
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return "$PDK_ROOT/" + str(p.relative_to(Path(root).resolve()))
        except ValueError:
            pass
    return str(p)


def fmt(value) -> str:
    """One value as text: numbers by %g (1e-4 -> 0.0001, 1e-15 -> 1e-15), words as given."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return str(value)
    return f"{value:g}"


# ---------------------------------------------------------------- what a deck reads

# .lib FILE SECTION / .include FILE (quoted or not), as ngspice reads them; a path is relative
# to the file that names it, and ngspice expands $VARIABLES in it (an unset one is its error).
_DIRECTIVE = re.compile(r"""^\s*\.(lib|include|inc)\s+("[^"]+"|'[^']+'|\S+)(?:\s+(\S+))?""", re.I)
_SECTION = re.compile(r"^\s*\.(lib|endl)\b\s*(\S*)\s*$", re.I)


def deck_inputs(deck_text: str, deck_dir: Path) -> list[Path]:
    """Every file a deck reads through .lib/.include, followed recursively (model file,
    its corner section's includes, cell netlists), sorted."""
    seen: dict[tuple, None] = {}
    _follow(deck_text.splitlines(), Path(deck_dir), None, seen)
    return sorted({p for p, _ in seen})


def _follow(lines: list[str], base: Path, section: str | None, seen: dict) -> None:
    inside = section is None
    for ln in lines:
        if section is not None:
            m = _SECTION.match(ln)
            if m and m.group(1).lower() == "lib" and m.group(2).lower() == section.lower():
                inside = True
                continue
            if m and m.group(1).lower() == "endl" and inside:
                inside = False
                continue
        d = _DIRECTIVE.match(ln) if inside else None
        if not d or (d.group(1).lower() == "lib" and d.group(3) is None):   # a section header
            continue
        path = (base / os.path.expandvars(d.group(2).strip("\"'"))).resolve()
        sec = d.group(3) if d.group(1).lower() == "lib" else None
        if (path, sec) in seen:
            continue
        seen[(path, sec)] = None
        if path.is_file():       # a missing one is left to ngspice to report (hashed as "missing")
            _follow(path.read_text(errors="replace").splitlines(), path.parent, sec, seen)


def model_files(models_lib: str | Path, corner: str) -> dict[str, str]:
    """Shown path -> sha256 of every file ngspice reads for `.lib models_lib corner`."""
    models_lib = Path(os.path.expandvars(str(models_lib)))
    files = deck_inputs(f'.lib "{models_lib}" {corner}\n', models_lib.parent)
    return {shown(f): tools.file_sha256(f) if f.is_file() else "missing" for f in files}


def digest(files: dict[str, str]) -> str:
    """One sha256 over a set of files: their shown paths and hashes, in path order."""
    return tools.text_sha256("".join(f"{k} {v}\n" for k, v in sorted(files.items())))


# ---------------------------------------------------------------- the tools and templates

@lru_cache(maxsize=1)
def ngspice_version() -> str:
    """'ngspice-45 (Creation Date: ...)' from `ngspice -v`; 'unknown' where it does not say."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                              stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    name = re.search(r"(ngspice-\S+)", text)
    date = re.search(r"Creation Date:\s*(.+?)\s*$", text, re.M)
    return (name.group(1) if name else "unknown") + (f" (built {date.group(1)})" if date else "")


_IMPORT = re.compile(r"""{%-?\s*(?:import|include|from|extends)\s+['"]([^'"]+)['"]""")


def template_sha256(name: str) -> str:
    """sha256 of a deck (or tool script) template and of every template it imports, in order."""
    h, todo, done = hashlib.sha256(), [name], set()
    while todo:
        t = todo.pop(0)
        if t in done:
            continue
        done.add(t)
        text = tools.ENV.loader.get_source(tools.ENV, t)[0]
        h.update(f"{t}\n{text}\n".encode())
        todo += _IMPORT.findall(text)
    return h.hexdigest()


def options_applied(options: dict | None) -> dict[str, str]:
    """simulator.options.NAME -> value: the config's options, and ngspice's defaults of the
    recorded ones it leaves unset (so 'reltol 1e-3 by default' and 'reltol = 1e-3' read alike)."""
    opts = {**NGSPICE_DEFAULTS, **{k.lower(): v for k, v in (options or {}).items()}}
    return {f"simulator.options.{k}": fmt(v) for k, v in sorted(opts.items())}


# ---------------------------------------------------------------- records

def library(*, view: str, corner: str, vdd_v: float, temp_c, models_lib: Path, options: dict | None,
            settings: dict, header: Path, decks: list[str], netlists: dict[str, Path],
            cell_decks: dict[str, list[str]] | None = None, models_set: str | None = None,
            device_params: dict[str, str] | None = None) -> dict[str, str]:
    """The record of one library: settings = the bench's own limits {field: value} (steps per
    run, settling); decks = the templates every cell went through; netlists = cell name -> the
    netlist simulated; cell_decks = cell name -> the templates only that cell went through (the
    ranging chain of a fanout-indexed cell), so that an edit of one moves only its cells' arcs;
    models_set: the model set's name; device_params: cell name -> where its device parameters
    come from."""
    files = model_files(models_lib, corner)
    rec = {"view": view, "corner": corner, "vdd_v": fmt(vdd_v),
           "temp_c": ", ".join(fmt(t) for t in temp_c) if isinstance(temp_c, (list, tuple)) else fmt(temp_c),
           "models": shown(models_lib), **({"models.set": models_set} if models_set else {}),
           "models.sha256": digest(files),
           **{f"models.file[{k}]": v for k, v in files.items()},
           "ngspice": ngspice_version(), **options_applied(options),
           **{k: fmt(v) for k, v in settings.items()},
           "kit.header": Path(header).name, "kit.header.sha256": tools.file_sha256(header),
           **{f"deck[{d}]": template_sha256(d) for d in sorted(set(decks))},
           **{f"cell[{c}].netlist": tools.file_sha256(p) for c, p in sorted(netlists.items())},
           **{f"cell[{c}].device_params": v for c, v in sorted((device_params or {}).items())},
           **{f"cell[{c}].deck[{d}]": template_sha256(d) for c, ds in sorted((cell_decks or {}).items())
              for d in sorted(set(ds))}}
    return ordered(rec)


def of_run(template: str, params: dict, files: dict[str, str]) -> dict[str, str]:
    """The record of one ngspice run (its params.json): the template, the simulator, the files
    the deck reads (files: shown path -> sha256), and the corner, options, supplies and
    temperatures its parameters name."""
    rec = {"corner": params.get("corner", ""), "ngspice": ngspice_version(),
           **options_applied(params.get("options")), f"deck[{template}]": template_sha256(template),
           **{f"file[{k}]": v for k, v in files.items()}}
    points = [p for p in params.get("points") or [] if isinstance(p, dict)] + [params]
    for key in ("vdd_v", "temp_c"):            # the deck's points', or its own (an independent deck)
        vals = sorted({float(p[key]) for p in points if isinstance(p.get(key), (int, float))})
        if vals:
            rec[key] = ", ".join(fmt(v) for v in vals)
    return ordered(rec)


def ordered(rec: dict[str, str]) -> dict[str, str]:
    """Fields in the order a reader expects them (_FIELD_ORDER), then by name."""
    def rank(k: str) -> tuple:
        return next((i for i, p in enumerate(_FIELD_ORDER) if k == p or (p.endswith(("[", ".")) and k.startswith(p))),
                    len(_FIELD_ORDER)), k
    return {k: rec[k] for k in sorted(rec, key=rank)}


# ---------------------------------------------------------------- as text, and back

def lines(rec: dict[str, str]) -> list[str]:
    """'field: value', one per field."""
    for k, v in rec.items():
        if not k or any(c.isspace() for c in k) or "\n" in str(v):
            raise ValueError(f"provenance field {k!r} = {v!r}: a field is one word, a value one line")
    return [f"{k}: {v}" for k, v in rec.items()]


def parse(text_lines: list[str], where: str) -> dict[str, str]:
    """The record that lines() wrote; ValueError naming `where` for a line that is not one."""
    rec = {}
    for ln in text_lines:
        k, sep, v = ln.partition(": ")
        if not sep or not k or any(c.isspace() for c in k):
            raise ValueError(f"{where}: provenance line {ln!r} is not 'field: value'")
        rec[k] = v
    return rec


def from_liberty(path: str | Path) -> dict[str, str] | None:
    """The record in a Liberty's header comment (liberty.py writes it: a line '* provenance ...',
    then one ' *   field: value' line per field), or None (a kit Liberty has none)."""
    comment: list[str] = []
    with open(path, errors="replace") as fh:          # the header comment only, however long
        for n, ln in enumerate(fh):
            if n == 0 and not ln.lstrip().startswith("/*"):
                return None
            comment.append(ln.rstrip("\n"))
            if "*/" in ln:
                break
    comment[0] = comment[0].lstrip()[2:] if comment else ""
    start = next((i for i, ln in enumerate(comment) if ln.strip().startswith(f"* {TITLE}")), None)
    if start is None:
        return None
    rec_lines = []
    for ln in comment[start + 1:]:
        if not ln.startswith(" *   "):
            break
        rec_lines.append(ln[len(" *   "):].rstrip())
    return parse(rec_lines, str(path))


TSV_TAG = "#provenance"      # a baseline or devices.tsv line: TAG, library, 'field: value'


def tsv_lines(library: str, rec: dict[str, str]) -> list[str]:
    """The record of one library as comment lines of a baseline or devices.tsv."""
    return [f"{TSV_TAG}\t{library}\t{ln}" for ln in lines(rec)]


def from_tsv(path: str | Path) -> dict[str, dict[str, str]]:
    """library -> record, from the comment lines tsv_lines() wrote ({} if there are none)."""
    out: dict[str, list[str]] = {}
    for n, ln in enumerate(Path(path).read_text().splitlines(), start=1):
        if ln.startswith(TSV_TAG + "\t"):
            f = ln.split("\t", 2)
            if len(f) != 3 or not f[1]:
                raise ValueError(f"{path}:{n}: a {TSV_TAG} line is {TSV_TAG}, library, 'field: value'")
            out.setdefault(f[1], []).append(f[2])
    return {lib: parse(ls, str(path)) for lib, ls in out.items()}
