"""Butterfly SNM of a gate pair (guardbandwatch.vmin.snm) on synthetic VTCs, no ngspice.

Reference values come from closed forms or from an independent brute force: the lower-left corner
of the square walks along the curve it rests on and, per corner, the side is bisected until the
upper-right corner meets the other curve, on the analytic transfer functions (no sampling, no
rotated frame). Conventions: "Ultra-low Voltage Digital Circuits and Extreme Temperature
Electronics Design", sections 2.1.2 and 2.3.
"""
from __future__ import annotations

import numpy as np
import pytest

from guardbandwatch.vmin.snm import Butterfly, Lobe, SNMError, butterfly, resolution_v


def inv_tanh(vdd, m, w):
    """Inverter VTC: vdd at 0, 0 at vdd, trip point m, small-signal gain vdd / (2 w)."""
    return lambda x: vdd / 2 * (1 - np.tanh((np.asarray(x, dtype=float) - m) / w))


def buf_tanh(vdd, m, w):
    f = inv_tanh(vdd, m, w)
    return lambda x: vdd - f(x)


def grid(vdd, steps):
    return np.linspace(0.0, vdd, steps + 1)


def brute(a, b, lobe, vdd, n=2001, rounds=5):
    """Largest square between curve A (y = a(x)) and curve B (x = b(y)), both falling.

    low_u: lower-left corner (b(t), t) on B, upper-right at or under A (y <= a(x));
    high_u: lower-left corner (r, a(r)) on A, upper-right at or left of B (x <= b(y)).
    The side is found by bisection (the overshoot grows with the side since a and b fall); the
    corner by a grid search over the curve, zoomed in around the best corner.
    """
    def sides(p):
        if lobe == "low_u":
            x0, y0 = b(p), p
            def over(s): return y0 + s - a(x0 + s)
            inside = x0 - y0 < 0
        else:
            x0, y0 = p, a(p)
            def over(s): return x0 + s - b(y0 + s)
            inside = x0 - y0 > 0
        lo, hi = np.zeros_like(p), np.full_like(p, 2 * vdd)
        for _ in range(60):
            mid = (lo + hi) / 2
            ok = over(mid) <= 0
            lo, hi = np.where(ok, mid, lo), np.where(ok, hi, mid)
        return np.where(inside & (over(np.zeros_like(p)) <= 0), lo, -np.inf)

    p = np.linspace(0.0, vdd, n)
    for _ in range(rounds):
        s = sides(p)
        k = int(np.argmax(s))
        dp = p[1] - p[0]
        p = np.linspace(max(0.0, p[k] - dp), min(vdd, p[k] + dp), n)
    return float(s[k])


def brute_inv(f_lo_u, f_hi_u, vdd):
    """(low_u, high_u) brute force of an inverting pair; f_lo_u = (gate 1, gate 2) branches."""
    return (brute(f_lo_u[0], f_lo_u[1], "low_u", vdd), brute(f_hi_u[0], f_hi_u[1], "high_u", vdd))


def brute_buf(g_lo_u, g_hi_u, vdd):
    """The same for a positive-unate pair, flipped: A is y = g(vdd - x), B is x = vdd - g(y)."""
    def flip(g1, g2):
        return (lambda x: g1(vdd - x)), (lambda y: vdd - g2(y))
    return (brute(*flip(*g_lo_u), "low_u", vdd), brute(*flip(*g_hi_u), "high_u", vdd))


# 1, 5 -- ideal step: each lobe is the square (0, vdd/2)-(vdd/2, vdd); its side, not its diagonal

def test_step_inverter_is_half_vdd_and_a_side_not_a_diagonal():
    vdd, steps = 1.8, 20000
    x = grid(vdd, steps)
    h = vdd / steps
    bf = butterfly(vdd, x, np.where(x < vdd / 2, vdd, 0.0))
    assert isinstance(bf, Butterfly) and isinstance(bf.low_u, Lobe)
    for lobe in (bf.low_u, bf.high_u):
        assert abs(lobe.snm_v - vdd / 2) <= h                  # x2, x sqrt 2, / sqrt 2 all far off
        dx, dy = np.subtract(lobe.corner_hi, lobe.corner_lo)
        assert dx == pytest.approx(lobe.snm_v, abs=1e-12) and dy == pytest.approx(lobe.snm_v, abs=1e-12)
    assert bf.low_u.snm_v == pytest.approx(bf.high_u.snm_v, abs=1e-12)
    assert bf.snm_v == min(bf.low_u.snm_v, bf.high_u.snm_v)
    assert np.allclose(bf.low_u.corner_lo, (0, vdd / 2), atol=2 * h)     # upper-left lobe
    assert np.allclose(bf.low_u.corner_hi, (vdd / 2, vdd), atol=2 * h)
    assert np.allclose(bf.high_u.corner_lo, (vdd / 2, 0), atol=2 * h)    # lower-right lobe
    assert np.allclose(bf.high_u.corner_hi, (vdd, vdd / 2), atol=2 * h)
    assert bf.low_u.u_v < 0 < bf.high_u.u_v


# 2 -- piecewise-linear inverter, closed form
#
# f = vdd for x < a, 0 for x > b, between them f = k (b - x), k = vdd / (b - a) > 1.
# Lobe low_u, lower-left corner on B (x = f(y)), upper-right on A (y = f(x)) at slope k:
#   corner (0, y0) on B's wall, y0 >= b: y0 + s = k (b - s)  ->  s = (k b - y0) / (1 + k);
#   corner (k (b - y0), y0) on B's slope, a <= y0 <= b: y0 + s = k (b - k (b - y0) - s)
#     ->  s = (k - 1) (y0 - k b / (k + 1));
#   both peak at y0 = b: s* = b (k - 1) / (k + 1), corner (0, b) to (s*, b + s*), valid while
#   a <= s* <= b. An upper-right corner on A's top (y = vdd, x <= a) gives s <= a <= s*.
# By the mirror y <-> x, lobe high_u is the same square from (b, 0) to (b + s*, s*).

def test_piecewise_linear_inverter_closed_form():
    vdd, a, b = 0.8, 0.24, 0.40                      # on the grid below
    x = grid(vdd, 20000)
    k = vdd / (b - a)
    s = b * (k - 1) / (k + 1)
    assert a <= s <= b and abs(s - 0.8 / 3) < 1e-12
    bf = butterfly(vdd, x, vdd * np.clip((b - x) / (b - a), 0.0, 1.0))
    assert bf.low_u.snm_v == pytest.approx(s, abs=1e-6)
    assert bf.high_u.snm_v == pytest.approx(s, abs=1e-6)
    assert np.allclose(bf.low_u.corner_lo, (0, b), atol=1e-6)
    assert np.allclose(bf.low_u.corner_hi, (s, b + s), atol=1e-6)
    assert np.allclose(bf.high_u.corner_lo, (b, 0), atol=1e-6)
    assert np.allclose(bf.high_u.corner_hi, (b + s, s), atol=1e-6)


@pytest.mark.parametrize("vdd, m, w", [(1.0, 0.5, 0.05), (0.4, 0.2, 0.03)])
def test_tanh_inverter_matches_brute_force(vdd, m, w):
    f = inv_tanh(vdd, m, w)
    x = grid(vdd, 20000)
    bf = butterfly(vdd, x, f(x))
    lo, hi = brute_inv((f, f), (f, f), vdd)
    assert 0.2 * vdd < lo < 0.5 * vdd
    assert bf.low_u.snm_v == pytest.approx(lo, abs=1e-4)
    assert bf.high_u.snm_v == pytest.approx(hi, abs=1e-4)


# 3 -- gain below 1: one crossing, no lobe

def test_gain_below_one_is_not_bistable():
    vdd, steps = 1.0, 2000
    x = grid(vdd, steps)
    bf = butterfly(vdd, x, vdd / 2 - 0.5 * (x - vdd / 2))
    for lobe in (bf.low_u, bf.high_u):
        assert -vdd / steps < lobe.snm_v <= 0
    assert bf.snm_v <= 0


# 4 -- trip point off centre

def test_asymmetric_inverter_lobes_are_mirror_images():
    # an inverter pair is symmetric about y = x: both lobes equal, smaller than a centred trip's
    vdd = 1.0
    f = inv_tanh(vdd, 0.35 * vdd, 0.04)
    x = grid(vdd, 20000)
    bf = butterfly(vdd, x, f(x))
    lo, hi = brute_inv((f, f), (f, f), vdd)
    assert bf.low_u.snm_v == pytest.approx(lo, abs=1e-4)
    assert bf.high_u.snm_v == pytest.approx(hi, abs=1e-4)
    assert bf.low_u.snm_v == pytest.approx(bf.high_u.snm_v, abs=1e-9)
    centred = butterfly(vdd, x, inv_tanh(vdd, 0.5 * vdd, 0.04)(x))
    assert bf.snm_v < centred.snm_v - 0.05


def test_asymmetric_buffer_lobes_differ_and_are_not_swapped():
    # a buffer pair's two states differ: trip at 0.35 vdd leaves ~0.65 vdd to the state with
    # both nodes high (low_u after the flip), ~0.35 vdd to the state with both low (high_u)
    vdd = 1.0
    g = buf_tanh(vdd, 0.35 * vdd, 0.04)
    x = grid(vdd, 20000)
    bf = butterfly(vdd, x, g(x), positive_unate=True)
    lo, hi = brute_buf((g, g), (g, g), vdd)
    assert lo > hi + 0.2
    assert bf.low_u.snm_v == pytest.approx(lo, abs=1e-4)
    assert bf.high_u.snm_v == pytest.approx(hi, abs=1e-4)
    assert bf.snm_v == pytest.approx(hi, abs=1e-4)


# 6 -- positive unate: the flip

def test_buffer_flipped_equals_its_inverter():
    vdd = 0.6
    f = inv_tanh(vdd, vdd / 2, 0.03)
    x = grid(vdd, 4000)
    inv = butterfly(vdd, x, f(x))
    buf = butterfly(vdd, x, vdd - f(x), positive_unate=True)
    assert inv.snm_v > 0.2
    assert buf.low_u.snm_v == pytest.approx(inv.low_u.snm_v, abs=1e-9)
    assert buf.high_u.snm_v == pytest.approx(inv.high_u.snm_v, abs=1e-9)
    try:                                                 # not flipped: no margin, or refused
        unflipped = butterfly(vdd, x, vdd - f(x), positive_unate=False)
    except SNMError as e:
        assert "positive_unate=False" in str(e)
    else:
        assert unflipped.snm_v <= 0


# 7 -- hysteresis: the branch each gate takes per lobe

def test_schmitt_inverter_branch_choice():
    vdd = 1.0
    up, down = inv_tanh(vdd, 0.6 * vdd, 0.02), inv_tanh(vdd, 0.4 * vdd, 0.02)
    x = grid(vdd, 20000)
    bf = butterfly(vdd, x, up(x), down(x))
    # low_u: gate 1's input x low -> up, gate 2's input y high -> down; high_u the reverse
    lo, hi = brute_inv((up, down), (down, up), vdd)
    assert bf.low_u.snm_v == pytest.approx(lo, abs=1e-4)
    assert bf.high_u.snm_v == pytest.approx(hi, abs=1e-4)
    static = butterfly(vdd, x, inv_tanh(vdd, 0.5 * vdd, 0.02)(x))
    assert bf.snm_v > static.snm_v + 0.05                # hysteresis widens both lobes
    both_up = butterfly(vdd, x, up(x), up(x))
    swapped = butterfly(vdd, x, down(x), up(x))
    for wrong in (both_up, swapped):
        assert min(wrong.low_u.snm_v - bf.low_u.snm_v, wrong.high_u.snm_v - bf.high_u.snm_v) < -0.1
    assert set(bf.curves) == {"A_low_u", "B_low_u", "A_high_u", "B_high_u"}
    assert np.array_equal(bf.curve_a("low_u")[1], up(x))                 # gate 1 on the up branch
    assert np.array_equal(bf.curve_b("low_u")[0], down(x))               # gate 2 on the down branch


def test_schmitt_buffer_branch_choice():
    vdd = 1.0
    up, down = buf_tanh(vdd, 0.6 * vdd, 0.02), buf_tanh(vdd, 0.4 * vdd, 0.02)
    x = grid(vdd, 20000)
    bf = butterfly(vdd, x, up(x), down(x), positive_unate=True)
    # flipped, low_u: gate 1's input vdd - x high, gate 2's input y high -> both down; high_u both up
    lo, hi = brute_buf((down, down), (up, up), vdd)
    assert bf.low_u.snm_v == pytest.approx(lo, abs=1e-4)
    assert bf.high_u.snm_v == pytest.approx(hi, abs=1e-4)
    assert bf.snm_v > 0.5
    for wrong in (butterfly(vdd, x, up(x), up(x), positive_unate=True),
                  butterfly(vdd, x, down(x), up(x), positive_unate=True)):
        assert min(wrong.low_u.snm_v - bf.low_u.snm_v, wrong.high_u.snm_v - bf.high_u.snm_v) < -0.1


# 8 -- inputs the method refuses

def test_bad_inputs():
    vdd = 1.0
    x = grid(vdd, 2000)
    f = inv_tanh(vdd, 0.5, 0.05)(x)
    dip = f - 0.3 * np.exp(-(((x - 0.2) / 0.02) ** 2))  # output rises again at slope > 1
    with pytest.raises(SNMError, match=r"lobe low_u: curve A .*not single-valued in u.*near input 0\.2"):
        butterfly(vdd, x, dip)
    nan = f.copy()
    nan[7] = np.nan
    with pytest.raises(SNMError, match="y_up_v has 1 non-finite"):
        butterfly(vdd, x, nan)
    with pytest.raises(SNMError, match="y_down_v has 1 non-finite"):
        butterfly(vdd, x, f, nan)
    with pytest.raises(SNMError, match="unequal length"):
        butterfly(vdd, x, f[:-1])
    with pytest.raises(SNMError, match="span 0..vdd"):
        butterfly(vdd, x * 0.99, f)
    with pytest.raises(SNMError, match="span 0..vdd"):
        butterfly(vdd, x + 0.01, f)
    with pytest.raises(SNMError, match="ascending"):
        butterfly(vdd, x[::-1], f[::-1])
    assert issubclass(SNMError, ValueError)


# 9 -- resolution estimate

@pytest.mark.parametrize("m", [0.5, 0.45])     # centred: both curves sampled at the same u
def test_resolution_estimate_scales_as_step_squared(m):
    vdd = 1.0
    f = inv_tanh(vdd, m, 0.05)
    lo, hi = brute_inv((f, f), (f, f), vdd)
    res, lobes = {}, {}
    for steps in (200, 2000):
        x = grid(vdd, steps)
        res[steps] = resolution_v(vdd, x, f(x), f(x), False)
        bf = butterfly(vdd, x, f(x))
        lobes[steps] = (bf.low_u.snm_v, bf.high_u.snm_v)
    assert res[200] > 20 * res[2000] > 0
    for steps in (200, 2000):
        assert abs(lobes[steps][0] - lo) <= res[200] and abs(lobes[steps][1] - hi) <= res[200]
    print(f"m={m}: resolution_v {res[200]:.3g} V (N=200), {res[2000]:.3g} V (N=2000); error "
          f"{lobes[200][0] - lo:.3g} / {lobes[2000][0] - lo:.3g} V")


@pytest.mark.parametrize("factor,accepted", [(0.99, True), (1.01, False)])
def test_a_glitch_within_the_dc_accuracy_is_dropped_beyond_it_refused(factor, accepted):
    """A VTC point read above the rail (the solver's noise: gbw_nor2_1 once read 1.2 mV over
    1.50 V) makes u step back by its excess over the neighbouring slope. Within mono_tol_v (the
    caller's DC accuracy) the point is dropped and the lobes are the clean curve's; just past it
    the curve is refused, naming where."""
    vdd, tol = 1.5, 1.5e-3
    x = grid(vdd, 2000)
    y = inv_tanh(vdd, 0.7, 0.05)(x)
    clean = butterfly(vdd, x, y)
    bad = y.copy()
    back = factor * tol
    bad[1] = y[0] + back + (x[1] - x[0])       # u = x - y at point 1 lies `back` below point 0's
    if accepted:
        got = butterfly(vdd, x, bad, mono_tol_v=tol)
        assert got.low_u.snm_v == pytest.approx(clean.low_u.snm_v, rel=0, abs=1e-9)
        assert got.high_u.snm_v == pytest.approx(clean.high_u.snm_v, rel=0, abs=1e-9)
    else:
        with pytest.raises(SNMError, match="steps back by up to 0.00151"):
            butterfly(vdd, x, bad, mono_tol_v=tol)
    with pytest.raises(SNMError, match="not single-valued"):
        butterfly(vdd, x, bad)                  # the default tolerance: numerical noise only
