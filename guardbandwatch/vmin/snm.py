"""Butterfly static noise margin (SNM) of a gate pair from one gate's DC transfer curve (VTC).

Two copies of one gate, each driving the other ("Ultra-low Voltage Digital Circuits and Extreme
Temperature Electronics Design", section 2.1.2). In the butterfly plane (x, y), 0..vdd, curve A is
gate 1, y = f(x), and curve B is gate 2 mirrored, x = f(y). A positive-unate gate (buffer, AND) is
flipped first: gate 1's input and gate 2's output inverted (x -> vdd - x), so curve A is
y = f(vdd - x) and curve B is x = vdd - f(y); a mirror keeps square sizes.

Rotated frame: u = x - y, v = x + y. An axis-parallel square with its lower-left corner on one
curve and its upper-right corner on the other has both corners at one u and side dv / 2. Lobe
low_u (u < 0, upper left) is max over u < 0 of (v_A - v_B) / 2, lobe high_u (u > 0, lower right)
is max over u > 0 of (v_B - v_A) / 2; SNM is the smaller lobe (section 2.3: u swept from -vdd to
+vdd, the max of v1 - v2 for negative u and the negated min for positive u). Lobes are signed:
a pair that is not bistable has a lobe <= 0. For an inverter pair the butterfly is symmetric
about y = x and the lobes are equal; a buffer pair's two states can differ.

Hysteresis: in each lobe a gate takes the branch that keeps its input's state there: input low ->
the up branch (swept 0 -> vdd), input high -> the down branch.

Exactness: v_A and v_B are interpolated linearly onto the union of both curves' u samples, so the
result is exact for the polyline through the samples (a segment in (x, y) is a segment in
(u, v)). Against the true VTC sampled at step h = vdd / N the error is that of linear
interpolation: a chord lies within h**2 / 8 * max|f''| of a falling curve vertically, so the side
(half the 45-degree distance) moves by at most that per curve, h**2 / 4 * max|f''| for the pair;
it falls about 4x per halving of h. Where the VTC has a corner between two samples (a Schmitt
jump, a kink) the error is first order, up to about one step. resolution_v measures it.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

SPAN_TOL_V = 1e-9      # x_v must start at 0 and end at vdd within this
MONO_TOL_V = 1e-9      # u may step back by this much (numerical noise) before a curve is non-monotone;
#                        a caller passes its simulator's DC accuracy (reltol x vdd + vntol) instead


class SNMError(ValueError):
    """A VTC the butterfly method cannot take (non-monotone, non-finite, bad grid)."""


@dataclass(frozen=True)
class Lobe:
    snm_v: float          # the square's side, signed (<= 0: the lobe is closed)
    u_v: float            # u where the diagonal is longest
    corner_lo: tuple      # (x, y) lower-left corner of the square (on the curve it rests on)
    corner_hi: tuple      # (x, y) upper-right corner


@dataclass(frozen=True)
class Butterfly:
    vdd_v: float
    low_u: Lobe
    high_u: Lobe
    positive_unate: bool
    # (x, y) points in the butterfly plane, flipped if positive unate, each on the branches its
    # lobe uses: keys "A_low_u", "B_low_u", "A_high_u", "B_high_u"
    curves: dict = field(default_factory=dict, compare=False, repr=False)

    @property
    def snm_v(self) -> float:
        """The pair's SNM: the smaller lobe."""
        return min(self.low_u.snm_v, self.high_u.snm_v)

    def curve_a(self, lobe: str = "low_u") -> tuple[np.ndarray, np.ndarray]:
        """(x, y) of curve A (gate 1) on the branch lobe 'low_u' or 'high_u' uses."""
        return self.curves[f"A_{lobe}"]

    def curve_b(self, lobe: str = "low_u") -> tuple[np.ndarray, np.ndarray]:
        """(x, y) of curve B (gate 2, mirrored) on the branch lobe 'low_u' or 'high_u' uses."""
        return self.curves[f"B_{lobe}"]


# Branches (gate 1 / curve A, gate 2 / curve B) per lobe: input low -> "up", high -> "down".
# Inverting, low_u: x low, y high; high_u the reverse. Positive unate (flipped), low_u: gate 1's
# input vdd - x high, gate 2's input y high; high_u: both low.
_BRANCHES = {False: {"low_u": ("up", "down"), "high_u": ("down", "up")},
             True: {"low_u": ("down", "down"), "high_u": ("up", "up")}}


def _check(vdd_v, x_v, y_up_v, y_down_v):
    vdd = float(vdd_v)
    if not (np.isfinite(vdd) and vdd > 0):
        raise SNMError(f"vdd must be finite and positive, got {vdd_v!r}")
    arrs = [np.asarray(a, dtype=float) for a in (x_v, y_up_v, y_down_v)]
    names = ("x_v", "y_up_v", "y_down_v")
    for name, a in zip(names, arrs):
        if a.ndim != 1:
            raise SNMError(f"{name} must be one-dimensional, got shape {a.shape}")
        if not np.all(np.isfinite(a)):
            raise SNMError(f"{name} has {int(np.sum(~np.isfinite(a)))} non-finite value(s)")
    if len({a.size for a in arrs}) != 1:
        raise SNMError("grids of unequal length: " + ", ".join(f"{n} {a.size}" for n, a in zip(names, arrs)))
    x = arrs[0]
    if x.size < 3:
        raise SNMError(f"need at least 3 samples, got {x.size}")
    if np.any(np.diff(x) <= 0):
        raise SNMError("x_v must be strictly ascending")
    if abs(x[0]) > SPAN_TOL_V or abs(x[-1] - vdd) > SPAN_TOL_V:
        raise SNMError(f"x_v must span 0..vdd = {vdd:g} V, got {x[0]:g}..{x[-1]:g} V")
    return vdd, *arrs


def _curve_uv(vdd, s, out, positive_unate, which, branch, lobe, mono_tol_v=MONO_TOL_V):
    """(x, y) of curve A or B and its (u, v) sorted by u ascending, strictly single-valued."""
    if which == "A":
        x, y = (vdd - s if positive_unate else s), out
    else:
        x, y = (vdd - out if positive_unate else out), s
    u, v = x - y, x + y
    if not (which == "A" and not positive_unate):      # u falls along the sweep: read it backwards
        u, v = u[::-1], v[::-1]
    back = np.maximum.accumulate(u) - u                 # how far u has stepped back
    if back.max() > mono_tol_v:
        k = int(np.argmax(back > mono_tol_v))
        k_in = k if (which == "A" and not positive_unate) else s.size - 1 - k
        raise SNMError(
            f"lobe {lobe}: curve {which} (gate {1 if which == 'A' else 2}, {branch} branch) is not "
            f"single-valued in u = x - y: u steps back by up to {back.max():.3g} V, near input "
            f"{s[k_in]:.4g} V (non-monotone VTC, or positive_unate={positive_unate} wrong)")
    keep = np.concatenate(([True], u[1:] > np.maximum.accumulate(u)[:-1]))
    return (x, y), u[keep], v[keep]


def _lobe(vdd, s, branches, positive_unate, lobe, curves, mono_tol_v=MONO_TOL_V):
    ga, gb = _BRANCHES[positive_unate][lobe]
    ca, ua, va = _curve_uv(vdd, s, branches[ga], positive_unate, "A", ga, lobe, mono_tol_v)
    cb, ub, vb = _curve_uv(vdd, s, branches[gb], positive_unate, "B", gb, lobe, mono_tol_v)
    curves[f"A_{lobe}"], curves[f"B_{lobe}"] = ca, cb
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    ug = np.union1d(ua, ub)
    ug = ug[(ug >= lo) & (ug <= hi) & ((ug < 0) if lobe == "low_u" else (ug > 0))]
    if ug.size == 0:
        raise SNMError(f"lobe {lobe}: curves A and B share no u {'< 0' if lobe == 'low_u' else '> 0'}")
    v_a, v_b = np.interp(ug, ua, va), np.interp(ug, ub, vb)
    d = (v_a - v_b) if lobe == "low_u" else (v_b - v_a)   # upper-right minus lower-left corner
    k = int(np.argmax(d))
    u = float(ug[k])
    v_lo, v_hi = (v_b[k], v_a[k]) if lobe == "low_u" else (v_a[k], v_b[k])
    corner = lambda v: (float((u + v) / 2), float((v - u) / 2))  # noqa: E731
    return Lobe(float(d[k] / 2), u, corner(v_lo), corner(v_hi))


def butterfly(vdd_v, x_v, y_up_v, y_down_v=None, positive_unate=False, mono_tol_v=MONO_TOL_V) -> Butterfly:
    """Both lobes of the pair's butterfly; y_down_v None: a static gate (one branch). A point whose
    u steps back by at most mono_tol_v (the simulator's DC accuracy) is dropped as noise; farther
    is an SNMError."""
    vdd, x, up, down = _check(vdd_v, x_v, y_up_v, y_up_v if y_down_v is None else y_down_v)
    branches = {"up": up, "down": down}
    pu = bool(positive_unate)
    curves: dict = {}
    low = _lobe(vdd, x, branches, pu, "low_u", curves, mono_tol_v)
    high = _lobe(vdd, x, branches, pu, "high_u", curves, mono_tol_v)
    return Butterfly(vdd, low, high, pu, curves)


def resolution_v(vdd_v, x_v, y_up_v, y_down_v=None, positive_unate=False, mono_tol_v=MONO_TOL_V) -> float:
    """Larger change of a lobe when every other sample is dropped (step doubled).

    Both halves are tried (even samples, odd samples plus the two ends): one alone can keep the
    sample the maximum sits on and change by nothing. Returned as is, not scaled: for a smooth
    VTC (error ~ h**2) the full-resolution error is about a third of it (Richardson:
    e(2h) - e(h) = 3 e(h)), so it is a safe bound; where the error is first order (a corner
    between samples) the change is about the error itself.
    """
    vdd, x, up, down = _check(vdd_v, x_v, y_up_v, y_up_v if y_down_v is None else y_down_v)
    full = butterfly(vdd, x, up, down, positive_unate, mono_tol_v)
    n, change = x.size, 0.0
    for half in (np.union1d(np.arange(0, n, 2), [n - 1]), np.union1d(np.arange(1, n, 2), [0, n - 1])):
        coarse = butterfly(vdd, x[half], up[half], down[half], positive_unate, mono_tol_v)
        change = max(change, abs(full.low_u.snm_v - coarse.low_u.snm_v),
                     abs(full.high_u.snm_v - coarse.high_u.snm_v))
    return change
