"""guardbandwatch: sky130 cell characterisation bench (ngspice decks -> NLDM Liberty -> sign-off checks)."""
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
# Committed samples of one default run (Liberty, report), shipped with the package so that `run`
# compares against them from any install, editable or not. The reference baseline is the rows of
# the sample Liberty files and device report (baseline.load_rows of the folder: liberty/*.lib,
# report/devices.tsv): one source, and no 3.6 MB table.
SAMPLES = PACKAGE / "samples"
COMMITTED_BASELINE = SAMPLES
