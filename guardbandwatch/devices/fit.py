"""Fits of the EKV interpolation (1.1) to Id-Vg, and what is read from Id-Vg directly.

Per (device, temperature, Vds) one fit of IS, VT0 and n, with VP = (VG - VT0)/n (1.8), on the
fit domain: from where the channel current dominates (the bulk current, i.e. junction/GIDL
leakage, at most LEAK_FRAC of Id) up to IF <= IF_MAX by the fit's own parameters. The domain
and the fit are iterated until the domain no longer changes (at most MAX_DOMAIN_ITERATIONS).
Measured on this machine: one parameter set across Vds misses by 50-600 % (DIBL), and
IF up to 3 already misses 5 % for some devices, so each Vds gets its own fit, and strong
inversion stays out. The fit minimises ln(I_model / I_measured): relative errors, every decade
alike.
"""
from __future__ import annotations

from dataclasses import dataclass

import lmfit
import numpy as np

from . import ekv

LEAK_FRAC = 0.01               # drop points whose bulk (junction/GIDL) current exceeds 1 % of Id
IF_MAX = 1.0                   # the domain's top: IF <= 1 (weak and moderate inversion)
IF_WEAK = 0.1                  # IF < 0.1: weak inversion; 0.1..1: moderate (reported apart)
MAX_DOMAIN_ITERATIONS = 20     # fit -> domain -> fit ... (a limit by count)


class FitError(RuntimeError):
    """A fit could not be made; names the device, temperature and Vds."""


@dataclass(frozen=True)
class Fit:
    is_a: float
    vt0_v: float
    n: float
    vds_v: float
    ut_v: float
    vg_lo_v: float             # the domain
    vg_hi_v: float
    points: int
    if_top: float              # IF and IR at the domain's top
    ir_top: float
    worst_err_fit: float       # signed relative error (model/measured - 1) of largest magnitude
    iterations: int
    s_min_mv_dec: float        # S_min read directly from the curve (steepest_slope), and its Vg
    vg_s_min_v: float

    def current_a(self, vg_v, vds_v=None):
        """(1.1) with these parameters at (VG, VDS) (VDS default: the fit's own)."""
        return ekv.drain_current_a(vg_v, self.vds_v if vds_v is None else vds_v, self.is_a, self.vt0_v,
                                   self.n, self.ut_v)

    def forward_reverse(self, vg_v, vds_v=None):
        return ekv.forward_reverse(vg_v, self.vds_v if vds_v is None else vds_v, self.vt0_v, self.n, self.ut_v)

    def inside(self, vg_v, id_a, ib_a) -> np.ndarray:
        """Points of an Id-Vg curve at this fit's Vds inside its domain: the fitted Vg range,
        bulk current <= LEAK_FRAC of Id, IF <= IF_MAX (the fit's own points, or unseen ones)."""
        vg = np.asarray(vg_v, float)
        i_f, _ = self.forward_reverse(vg)
        return (leak_ok(id_a, ib_a) & (vg >= self.vg_lo_v - 1e-9) & (vg <= self.vg_hi_v + 1e-9)
                & (i_f <= IF_MAX))


def leak_ok(id_a, ib_a) -> np.ndarray:
    """Points where the channel current dominates: bulk current <= LEAK_FRAC x Id."""
    id_a, ib_a = np.asarray(id_a, float), np.asarray(ib_a, float)
    return (id_a > 0) & (ib_a <= LEAK_FRAC * id_a)


def longest_run(mask) -> np.ndarray:
    """The longest contiguous run of True in mask (the first of equals), as a mask."""
    mask = np.asarray(mask, bool)
    best, start, out = (0, 0), None, np.zeros_like(mask)
    for i, m in enumerate(np.append(mask, False)):
        if m and start is None:
            start = i
        elif not m and start is not None:
            if i - start > best[1] - best[0]:
                best = (start, i)
            start = None
    out[best[0]:best[1]] = True
    return out


def steepest_slope(vg_v, id_a) -> tuple[float, float]:
    """(S_min in mV/decade, the Vg where it is): the steepest subthreshold slope read directly
    from Id-Vg, dVg / dlog10(Id) between neighbouring points (at their midpoint)."""
    vg, lg = np.asarray(vg_v, float), np.log10(np.maximum(np.asarray(id_a, float), 1e-300))
    with np.errstate(divide="ignore", invalid="ignore"):
        s = np.diff(vg) / np.diff(lg)
    s = np.where(np.isfinite(s) & (s > 0), s, np.inf)
    k = int(np.argmin(s))
    if not np.isfinite(s[k]):
        raise FitError("Id does not rise with Vg anywhere")
    return 1e3 * float(s[k]), float((vg[k] + vg[k + 1]) / 2)


def fit_curve(vg_v, id_a, ib_a, vds_v: float, temp_c: float, what: str) -> Fit:
    """Fit (1.1) to one Id-Vg curve (magnitudes) on its domain; FitError naming `what`."""
    vg, i_d = np.asarray(vg_v, float), np.asarray(id_a, float)
    ut = ekv.ut_v(temp_c)
    ok = leak_ok(i_d, ib_a)
    if ok.sum() < 5:
        raise FitError(f"{what}: fewer than 5 points where the channel current dominates "
                       f"(bulk current <= {LEAK_FRAC:.0%} of Id)")
    s_min = steepest_slope(vg, i_d)                 # S_min as reported: the whole curve
    s_mv, vg_s = steepest_slope(vg[ok], i_d[ok])    # the start: where the channel dominates
    n0 = s_mv * 1e-3 / (np.log(10) * ut)
    # start: n from the steepest slope, VT0 4 n UT above the steepest point (IF 0.016 there, weak
    # inversion), IS from the current there by (1.10); the first domain ends at that VT0
    i_s = float(np.interp(vg_s, vg, i_d))
    vt0 = vg_s + 4 * n0 * ut
    is0 = i_s / max(1e-300, float(np.exp((vg_s - vt0) / (n0 * ut)) * (1 - np.exp(-vds_v / ut))))
    params = lmfit.Parameters()
    params.add("ln_is", value=np.log(is0))
    params.add("vt0", value=vt0)
    params.add("n", value=n0, min=0.3, max=5.0)     # wide: a device outside [1, 1.5] is reported, never clipped
    domain = longest_run(ok & (vg <= vt0))
    for it in range(1, MAX_DOMAIN_ITERATIONS + 1):
        if domain.sum() < 5:
            raise FitError(f"{what}: the fit domain shrank to {int(domain.sum())} points (iteration {it})")
        x, y = vg[domain], np.log(i_d[domain])

        def residual(p, x=x, y=y):
            m = ekv.drain_current_a(x, vds_v, np.exp(p["ln_is"].value), p["vt0"].value, p["n"].value, ut)
            return np.log(np.maximum(m, 1e-300)) - y

        res = lmfit.minimize(residual, params, method="leastsq")
        if not res.success:
            raise FitError(f"{what}: lmfit did not converge: {res.message}")
        params = res.params
        i_f, _ = ekv.forward_reverse(vg, vds_v, params["vt0"].value, params["n"].value, ut)
        new = longest_run(ok & (i_f <= IF_MAX))
        if np.array_equal(new, domain):
            break
        domain = new
    else:
        raise FitError(f"{what}: the fit domain still moved after {MAX_DOMAIN_ITERATIONS} fits")
    is_a, vt0_v, n = float(np.exp(params["ln_is"].value)), float(params["vt0"].value), float(params["n"].value)
    x = vg[domain]
    err = ekv.drain_current_a(x, vds_v, is_a, vt0_v, n, ut) / i_d[domain] - 1
    i_f, i_r = ekv.forward_reverse(x[-1], vds_v, vt0_v, n, ut)
    return Fit(is_a, vt0_v, n, float(vds_v), ut, float(x[0]), float(x[-1]), int(domain.sum()), float(i_f),
               float(i_r), float(err[np.argmax(np.abs(err))]), it, *s_min)


def vg_at_current(vg_v, i_norm_a, target_a: float) -> float:
    """Vg where a rising normalised current reaches target_a (log-linear between points)."""
    vg, lg = np.asarray(vg_v, float), np.log(np.asarray(i_norm_a, float))
    k = np.flatnonzero((lg[:-1] <= np.log(target_a)) & (lg[1:] > np.log(target_a)))
    if not len(k):
        raise FitError(f"the current {target_a:.3g} A is not crossed")
    k = k[0]
    return float(vg[k] + (np.log(target_a) - lg[k]) * (vg[k + 1] - vg[k]) / (lg[k + 1] - lg[k]))


def dibl_eta(low: tuple, high: tuple) -> tuple[float, float]:
    """(eta, the current it is read at): the Id-Vg shift at fixed current between two Vds,
    eta = (Vg_low - Vg_high) / (Vds_high - Vds_low), each current first divided by
    (1 - exp(-Vds/UT)) (the IR term of (1.10)). low/high = (vds, vg, id, ib, fit) of each curve. The
    current: the geometric middle of the normalised currents that both domains hold in weak
    inversion (below IF = IF_WEAK on the low-Vds fit)."""
    fit_low = low[4]
    ut = fit_low.ut_v
    curves = []
    for vds, vg, i_d, ib, f in (low, high):
        dom = f.inside(vg, i_d, ib)
        vg, i_d = np.asarray(vg, float)[dom], np.asarray(i_d, float)[dom]
        curves.append((vds, vg, i_d / (1 - np.exp(-vds / ut))))
    lo = max(c[2][0] for c in curves)
    hi = min(min(c[2][-1] for c in curves), fit_low.is_a * IF_WEAK)
    if not lo < hi:
        raise FitError(f"eta: the Vds = {low[0]:g} and {high[0]:g} V domains share no weak-inversion current "
                       f"({lo:.3g} .. {hi:.3g} A)")
    target = float(np.sqrt(lo * hi))
    vgs = [vg_at_current(vg, inorm, target) for _, vg, inorm in curves]
    return (vgs[0] - vgs[1]) / (high[0] - low[0]), target
