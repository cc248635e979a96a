"""The EKV interpolation and what the reference chapter, "Subthreshold MOS for Ultra-Low Power",
derives from it.

Constants k and q as the chapter states them (section 1.2.1, below (1.1)): UT = kT/q. Every
voltage is referred to the source, which sits at the bulk (VS = 0): a PMOS is described by the
magnitudes of its voltages and current.
"""
from __future__ import annotations

import numpy as np

K_BOLTZMANN_J_K = 1.3806504e-23     # "Subthreshold MOS for Ultra-Low Power", section 1.2.1
Q_ELECTRON_C = 1.602e-19            # "Subthreshold MOS for Ultra-Low Power", section 1.2.1
ZERO_C_K = 273.15
S_FACTOR = 2.3                      # (1.52): S = 2.3 n UT (2.3 for ln 10 = 2.3026, as the chapter writes it)


def ut_v(temp_c: float) -> float:
    """Thermal voltage UT = kT/q ("Subthreshold MOS for Ultra-Low Power", section 1.2.1)."""
    return K_BOLTZMANN_J_K * (temp_c + ZERO_C_K) / Q_ELECTRON_C


def pinch_off_v(vg_v, vt0_v: float, n: float):
    """(1.8): VP = (VG - VT0) / n."""
    return (np.asarray(vg_v, float) - vt0_v) / n


def _ln2(x):
    """ln^2(1 + e^x), overflow-safe (x up to hundreds in strong inversion)."""
    return np.logaddexp(0.0, x) ** 2


def forward_reverse(vg_v, vds_v, vt0_v: float, n: float, ut: float) -> tuple:
    """(1.1): IF = ln^2(1 + e^((VP - VS)/2UT)), IR = ln^2(1 + e^((VP - VD)/2UT)), VS = 0."""
    vp = pinch_off_v(vg_v, vt0_v, n)
    return _ln2(vp / (2 * ut)), _ln2((vp - np.asarray(vds_v, float)) / (2 * ut))


def drain_current_a(vg_v, vds_v, is_a: float, vt0_v: float, n: float, ut: float):
    """(1.1): ID = IS (IF - IR), IS the specific current 2 n mu Cox UT^2 W/L."""
    i_f, i_r = forward_reverse(vg_v, vds_v, vt0_v, n, ut)
    return is_a * (i_f - i_r)


def slope_mv_dec(n: float, ut: float) -> float:
    """(1.52): the subthreshold slope S = 2.3 n UT, in mV/decade."""
    return 1e3 * S_FACTOR * n * ut


def n_from_slope(s_mv_dec: float, ut: float) -> float:
    """(1.52) solved for n: n_S = S / (2.3 UT)."""
    return s_mv_dec * 1e-3 / (S_FACTOR * ut)


def snm_d(n: float, eta: float) -> float:
    """(1.75): D = n / (n + 2 (1 - eta)), eta the DIBL coefficient."""
    return n / (n + 2 * (1 - eta))


def snm0_v(vdd_v: float, n: float, eta: float, ut: float) -> float:
    """(1.74): static noise margin of a subthreshold inverter, no mismatch (K = 1, (1.70)).

    The chapter's text extraction lost the symbols of (1.74); this is its derivation written
    out: the VTC (1.69) with I0,N = I0,P (1.67) and VA -> infinity gives
    VI(VO) = VDD (1 + eta)/2 - eta VO + (n UT/2) ln[(1 - e^(-(VDD-VO)/UT)) / (1 - e^(-VO/UT))];
    the unity-gain points (1.73) sit at VO = -UT ln(1 - D) and its mirror, with D of (1.75), and
    the noise margin VIL - VOL is
        SNM0 = (1 - eta) VDD/2 + (n UT/2) ln D + (1 - eta) UT ln(1 - D).
    tests/test_devices.py checks it against a numerical solution of (1.69).
    """
    d = snm_d(n, eta)
    return (1 - eta) * vdd_v / 2 + n * ut / 2 * np.log(d) + (1 - eta) * ut * np.log(1 - d)


def snm0_crude_v(vdd_v: float, eta: float) -> float:
    """(1.76): the crude approximation SNM0 ~ VDD/2 (1 - eta)."""
    return vdd_v / 2 * (1 - eta)


def vtc_vi_v(vo_v, vdd_v: float, n: float, eta: float, ut: float):
    """(1.69) with K = 1 and VA -> infinity, solved for the input: VI as a function of VO."""
    vo = np.asarray(vo_v, float)
    return (vdd_v * (1 + eta) / 2 - eta * vo
            + n * ut / 2 * (np.log1p(-np.exp(-(vdd_v - vo) / ut)) - np.log1p(-np.exp(-vo / ut))))
