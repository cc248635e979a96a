"""The gates on the devices stage (tolerances.toml [gates.devices]): each returns one message per
failure, naming device, temperature and Vds; [] when the rows pass.

Rows are report/devices.tsv's (devices/report.py, values as numbers or as the file's text)."""
from __future__ import annotations

import math

from .sweeps import VDS_LOW_V


def _f(x) -> float:
    return float(x)


def _where(r: dict) -> str:
    return f"{r['device']} at {_f(r['temp_c']):g} C, Vds {_f(r['vds_v']):g} V"


def _low_vds(rows: list[dict]) -> list[dict]:
    return [r for r in rows if math.isclose(_f(r["vds_v"]), VDS_LOW_V, abs_tol=1e-12)]


def n_range_failures(rows: list[dict], n_min: float, n_max: float) -> list[str]:
    """n at Vds = 50 mV within [n_min, n_max] ("Subthreshold MOS for Ultra-Low Power", section 1.2.1,
    below (1.1)); never clipped."""
    return [f"{_where(r)}: fitted n {_f(r['n']):.4f} outside [{n_min:g}, {n_max:g}]"
            for r in _low_vds(rows) if not n_min <= _f(r["n"]) <= n_max]


def n_vs_n_s_failures(rows: list[dict], rel: float) -> list[str]:
    """|n - n_S| / n_S <= rel at Vds = 50 mV, n_S = S_min / (2.3 UT) (1.52)."""
    out = []
    for r in _low_vds(rows):
        n, ns = _f(r["n"]), _f(r["n_S"])
        if not abs(n - ns) <= rel * ns:
            out.append(f"{_where(r)}: fitted n {n:.4f} vs n_S {ns:.4f} from S_min {_f(r['S_min_mV_dec']):.2f} "
                       f"mV/dec: {100 * (n - ns) / ns:+.2f} %, beyond {100 * rel:g} %")
    return out


def playback_failures(rows: list[dict], rel: float, column: str = "worst_err_unseen", what=_where) -> list[str]:
    """worst |model / fresh run - 1| <= rel at the unseen points inside the domain; a row with no
    unseen point fails too (nothing was checked)."""
    out = []
    for r in rows:
        e = _f(r[column])
        if math.isnan(e):
            out.append(f"{what(r)}: no unseen point inside the domain")
        elif not abs(e) <= rel:
            out.append(f"{what(r)}: playback {100 * e:+.2f} % at an unseen point, beyond {100 * rel:g} %")
    return out


def idvd_where(r: dict) -> str:
    return f"{r['device']} at {_f(r['temp_c']):g} C, Id-Vd at Vg {_f(r['vg_v']):g} V"


def independent_n_failures(device: str, n_fit: float, n_independent: float, rel: float) -> list[str]:
    """The fitted n against the slope of a separate deck: |n_fit - n_ind| <= rel x n_ind."""
    if abs(n_fit - n_independent) <= rel * n_independent:
        return []
    return [f"{device}: fitted n {n_fit:.4f} vs {n_independent:.4f} from the independent slope deck: "
            f"{100 * (n_fit - n_independent) / n_independent:+.2f} %, beyond {100 * rel:g} %"]
