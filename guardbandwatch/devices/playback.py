"""Playback: the fitted EKV model against a fresh ngspice run at points the fits never saw.

"A model that neither tool reads is played back in ngspice against the transistor netlist"
per device and temperature, a second run of the sweep deck measures Id-Vg on the
points halfway between the fitted ones (2.5 mV offsets) at every fitted Vds, and one Id-Vd curve
at a gate voltage no sweep used. Each point inside a fit's domain (bulk current <= 1 % of Id,
Vg inside the fitted range, IF <= 1) is compared: relative error model/measured - 1, the worst
reported for weak (IF < 0.1) and moderate (0.1 <= IF <= 1) inversion apart.

Along the Id-Vd curve, Vds runs between the fitted Vds values: the model there is (1.1) with
VT0, n and ln IS interpolated linearly in Vds between neighbouring fits (sweeps.vds_list: a
ladder, since DIBL is not linear in Vds over 0.05..1.8 V). Below the lowest fitted Vds (50 mV)
the model is not defined: those points are outside the domain. (Measured: holding the 50 mV
parameters there misses by up to -25 % at 2.5 mV; carrying VT0 along its first segment, -11 %.)
"""
from __future__ import annotations

import numpy as np

from . import ekv
from .fit import IF_MAX, IF_WEAK, Fit, leak_ok

OFFSET_V = 2.5e-3           # halfway between the 5 mV points of the measured sweeps
IF_IDVD = 0.1               # the Id-Vd curve's gate: where the supply-Vds fit has IF = 0.1, so
#                             that along the whole curve (IF falls as Vds falls) the device stays
#                             in weak and moderate inversion


def errors_of(model_a, measured_a, i_f) -> dict:
    """Worst signed relative errors (overall, weak, moderate) and point counts."""
    err = np.asarray(model_a, float) / np.asarray(measured_a, float) - 1
    i_f = np.asarray(i_f, float)
    out = {"points": int(len(err)), "worst": _worst(err)}
    for name, m in (("weak", i_f < IF_WEAK), ("moderate", (i_f >= IF_WEAK) & (i_f <= IF_MAX))):
        out[name] = _worst(err[m])
        out[f"points_{name}"] = int(m.sum())
    return out


def _worst(err) -> float:
    return float(err[np.argmax(np.abs(err))]) if len(err) else float("nan")


def unseen_id_vg(fit: Fit, vg_v, id_a, ib_a) -> dict:
    """Playback of one fit on an Id-Vg sweep at its Vds, on the offset points inside its domain."""
    vg, i_d = np.asarray(vg_v, float), np.asarray(id_a, float)
    inside = fit.inside(vg, i_d, ib_a)
    return errors_of(fit.current_a(vg[inside]), i_d[inside], fit.forward_reverse(vg[inside])[0])


def vg_for_idvd(fit_vdd: Fit) -> float:
    """The Id-Vd curve's gate voltage: IF = IF_IDVD on the supply-Vds fit, put halfway between
    two 5 mV points (so no Id-Vg sweep point, fitted or played back, shares it)."""
    vp = 2 * fit_vdd.ut_v * np.log(np.expm1(np.sqrt(IF_IDVD)))      # (1.1): IF = ln^2(1 + e^(VP/2UT))
    vg = fit_vdd.vt0_v + fit_vdd.n * vp                               # (1.8)
    return round(round(vg / 5e-3) * 5e-3 + OFFSET_V, 6)


def interpolated(fits: list[Fit], vds_v) -> tuple:
    """(IS, VT0, n) at each Vds inside the fitted Vds range: linear in Vds between neighbouring
    fits (ln IS)."""
    fits = sorted(fits, key=lambda f: f.vds_v)
    x = [f.vds_v for f in fits]
    vds = np.asarray(vds_v, float)
    if (vds < x[0] - 1e-12).any() or (vds > x[-1] + 1e-12).any():
        raise ValueError(f"Vds outside the fitted {x[0]:g}..{x[-1]:g} V")
    return (np.exp(np.interp(vds, x, [np.log(f.is_a) for f in fits])),
            np.interp(vds, x, [f.vt0_v for f in fits]), np.interp(vds, x, [f.n for f in fits]))


def unseen_id_vd(fits: list[Fit], vg_v: float, vds_v, id_a, ib_a) -> dict:
    """Playback of the fits of one device and temperature on an Id-Vd curve at gate vg_v."""
    lo, hi = min(f.vds_v for f in fits), max(f.vds_v for f in fits)
    keep = (np.asarray(vds_v, float) >= lo) & (np.asarray(vds_v, float) <= hi)
    vds, i_d, ib = (np.asarray(x, float)[keep] for x in (vds_v, id_a, ib_a))
    is_a, vt0, n = interpolated(fits, vds)
    ut = fits[0].ut_v
    i_f, _ = ekv.forward_reverse(vg_v, vds, vt0, n, ut)
    inside = leak_ok(i_d, ib) & (i_f <= IF_MAX)
    model = ekv.drain_current_a(vg_v, vds[inside], is_a[inside], vt0[inside], n[inside], ut)
    out = errors_of(model, i_d[inside], i_f[inside])
    out["vds_lo_v"], out["vds_hi_v"] = (float(vds[inside][0]), float(vds[inside][-1])) if inside.any() else (np.nan, np.nan)
    return out
