"""FO4 delay from a Liberty's own tables, and the QA check that it grows as the supply falls.

The FO4 delay of an inverter is its delay driving four copies of its own input: load = 4 x the
input pin's capacitance, at the input slew a chain of such stages settles to (the fixed point of
slew -> the transition table at that slew and load). NLDM lookup as an STA tool does it: bilinear
in index_1 (input slew) and index_2 (load), linear beyond the table's ends. A falling supply
slows every stage (less drive, exponentially so below threshold: "Subthreshold MOS for Ultra-Low
Power", section 1.2.1, (1.10)), so FO4 against VDD must rise at every step down: a table that
does not is wrong (a mislabelled supply, a swapped library, a corrupted table).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..kit import Table, read_cell

FANOUT = 4
FIXED_POINT_ITERATIONS = 50      # by count; the slew settles in a handful for any sane table
FIXED_POINT_REL = 1e-9


def lookup(t: Table, slew_s: float, load_f: float) -> float:
    """Bilinear NLDM lookup, linear extrapolation beyond the index ends."""
    def bracket(index: np.ndarray, x: float) -> tuple[int, float]:
        k = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
        return k, (x - index[k]) / (index[k + 1] - index[k])

    i, u = bracket(t.index_1, slew_s)
    j, v = bracket(t.index_2, load_f)
    w = t.values
    return float((1 - u) * (1 - v) * w[i, j] + u * (1 - v) * w[i + 1, j]
                 + (1 - u) * v * w[i, j + 1] + u * v * w[i + 1, j + 1])


def fo4_delay_s(lib: Path, cell: str = "gbw_inv_1", pin: str = "A", out: str = "Y") -> float:
    """The cell's FO4 delay (s) from the Liberty: the mean of cell_rise and cell_fall, each at its
    input edge's own chain slew (an output fall drives the next stage's rise, and back)."""
    timing = read_cell(Path(lib), cell)
    load_f = FANOUT * timing.pin_cap_f[(pin, "")]
    tab = {name: timing.tables[(pin, out, name)] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition")}
    # an inverter chain: stage k's output rise is stage k+1's input rise, whose output falls
    slew_rise = slew_fall = float(np.sqrt(tab["rise_transition"].index_1[0] * tab["rise_transition"].index_1[-1]))
    for _ in range(FIXED_POINT_ITERATIONS):
        new_fall = lookup(tab["fall_transition"], slew_rise, load_f)   # input rises -> output falls
        new_rise = lookup(tab["rise_transition"], slew_fall, load_f)
        done = (abs(new_fall - slew_fall) <= FIXED_POINT_REL * slew_fall
                and abs(new_rise - slew_rise) <= FIXED_POINT_REL * slew_rise)
        slew_rise, slew_fall = new_rise, new_fall
        if done:
            break
    # an output fall follows an input rise (negative unate), at the rising slew of the chain
    fall = lookup(tab["cell_fall"], slew_rise, load_f)
    rise = lookup(tab["cell_rise"], slew_fall, load_f)
    return (rise + fall) / 2


def monotonic_failures(fo4: dict[float, float]) -> list[str]:
    """One message per step down in supply whose FO4 delay does not rise: {vdd_v: delay_s}."""
    vdds = sorted(fo4, reverse=True)
    fails = []
    for hi, lo in zip(vdds, vdds[1:]):
        if not fo4[lo] > fo4[hi]:
            fails.append(f"FO4 delay not rising as the supply falls: {fo4[hi]:.4g} s at {hi:g} V, "
                         f"{fo4[lo]:.4g} s at {lo:g} V")
    return fails
