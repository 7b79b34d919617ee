# ---------------------------------------------------------------------
# ip3.py    input third-order intercept, single and cascaded
# ---------------------------------------------------------------------
"""Amplitudes are input voltage amplitudes, all in one domain.

    cubic y = a1 x + a3 x^3:  A_IIP3 = sqrt((4/3) |a1 / a3|),  P = A^2 / (2 R)
    cascade, IM3 in phase:    1 / A^2 = 1 / A_1^2 + g_1^2 / A_2^2 + (g_1 g_2)^2 / A_3^2 + ...
    tone levels:              straight-line fits, accepted only on the small-signal
                              slopes (1 +- 0.1 and 3 +- 0.3 dB/dB)
    small-signal limit:       q(P) = q0 + q1 P through three or more levels, q0 at P -> 0
                              (a cubic's IM3 per drive^3 with the fifth order fitted out)
"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Sequence

import numpy as np

from jonvel.rawio import ResultError

SLOPE_FUND = (1.0, 0.1)   # dB/dB nominal, tolerance
SLOPE_IM3 = (3.0, 0.3)


def _real(name: str, v) -> float:
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise ResultError(f"{name} = {v!r} is not a number") from None
    if not np.isfinite(v):
        raise ResultError(f"{name} = {v} is not finite")
    return v


def amplitude_to_dbm(a: float, r: float = 50.0) -> float:
    """Power in dBm of a sine of amplitude a (V) across r (ohm): a^2 / (2 r)."""
    a, r = _real("amplitude", a), _real("resistance", r)
    if a <= 0 or r <= 0:
        raise ResultError("amplitude and resistance must be positive")
    return 10 * np.log10(a * a / (2 * r) / 1e-3)


def dbm_to_amplitude(p_dbm: float, r: float = 50.0) -> float:
    """Amplitude (V) of a sine of p_dbm across r (ohm)."""
    p, r = _real("power", p_dbm), _real("resistance", r)
    if r <= 0:
        raise ResultError("resistance must be positive")
    return float(np.sqrt(2 * r * 1e-3 * 10 ** (p / 10)))


def iip3_amplitude(a1: float, a3: float) -> float:
    """Input intercept amplitude (V) of y = a1 x + a3 x^3."""
    a1, a3 = _real("a1", a1), _real("a3", a3)
    if a1 == 0 or a3 == 0:
        raise ResultError("a1 and a3 must be non-zero for an intercept")
    return float(np.sqrt(4 / 3 * abs(a1 / a3)))


def iip3_dbm_from_cubic(a1: float, a3: float, r: float = 50.0) -> float:
    """Input intercept in dBm into r (ohm) of y = a1 x + a3 x^3."""
    return amplitude_to_dbm(iip3_amplitude(a1, a3), r)


def _fit(pin: np.ndarray, pout: np.ndarray, name: str,
         slope: tuple[float, float]) -> tuple[float, float]:
    m, b = np.polyfit(pin, pout, 1)
    if not abs(m - slope[0]) <= slope[1]:
        raise ResultError(
            f"{name} slope {m:.3f} dB/dB outside {slope[0]:g} +- {slope[1]:g}: "
            "levels not in the small-signal region")
    return float(m), float(b)


def iip3_dbm_from_tones(pin_dbm: Sequence[float], pfund_dbm: Sequence[float],
                        pim3_dbm: Sequence[float]) -> float:
    """IIP3 (dBm) where the fitted fundamental and IM3 lines meet.

    pin_dbm: input power per tone at three or more distinct levels;
    pfund_dbm, pim3_dbm: fundamental and IM3 output power at those levels.
    """
    try:
        arrs = [np.asarray(v, dtype=float) for v in (pin_dbm, pfund_dbm, pim3_dbm)]
    except (TypeError, ValueError):
        raise ResultError("tone levels must be numbers") from None
    pin, pf, pi = arrs
    if not (pin.ndim == pf.ndim == pi.ndim == 1 and pin.size == pf.size == pi.size):
        raise ResultError("input, fundamental and IM3 levels must be 1-D and equal in length")
    if pin.size < 3:
        raise ResultError(f"{pin.size} tone levels, need three or more")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise ResultError("tone levels must be finite")
    if np.unique(pin).size != pin.size:
        raise ResultError("input levels must be distinct")
    m1, b1 = _fit(pin, pf, "fundamental", SLOPE_FUND)
    m3, b3 = _fit(pin, pi, "IM3", SLOPE_IM3)
    return (b1 - b3) / (m3 - m1)


def cascade_iip3_amplitude(gains: Sequence[float], amplitudes: Sequence[float]) -> float:
    """Input intercept amplitude (V) of cascaded cubic stages.

    gains: small-signal voltage gain a1 of each stage, input to input of the
    next (the last one is not used); amplitudes: each stage's own input
    intercept amplitude (V). Same length, one stage or more.
    """
    g = [_real("gain", v) for v in gains]
    a = [_real("amplitude", v) for v in amplitudes]
    if not a or len(g) != len(a):
        raise ResultError("one gain and one intercept amplitude per stage")
    if any(v <= 0 for v in a):
        raise ResultError("intercept amplitudes must be positive")
    inv2, ahead = 0.0, 1.0   # ahead: voltage gain from the input to stage i
    for gi, ai in zip(g, a):
        inv2 += ahead ** 2 / ai ** 2
        ahead *= gi
    return float(1 / np.sqrt(inv2))


# ---------------------------------------------------------------------
# small-signal limit
# ---------------------------------------------------------------------
@dataclass(frozen=True)
class Limit:
    """A straight line q0 + q1 P through complex values at three or more
    powers: q0, q1 and the largest residual as a share of |q0|."""
    zero: complex
    slope: complex
    residual: float

    def bend_db(self, power: float) -> float:
        """How far the line has moved from q0 at this power (dB)."""
        return float(20 * np.log10(abs(1 + self.slope * power / self.zero)))


def limit(powers: Sequence[float], values: Sequence[complex]) -> Limit:
    """The straight line of complex values against power by least squares.

    A two-tone product normalized by its drive (IM3 per drive^3, gain per
    drive) changes with the tone power as the next odd order grows, to
    first order in power; its value at zero power is the small-signal one.
    """
    try:
        p = np.asarray(powers, dtype=float)
        q = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise ResultError("powers and values must be numbers") from None
    if p.ndim != 1 or p.shape != q.shape:
        raise ResultError("one value per power, 1-D")
    if p.size < 3:
        raise ResultError(f"{p.size} levels, need three or more for a line and its residual")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(q))):
        raise ResultError("powers and values must be finite")
    if np.any(p <= 0) or np.unique(p).size != p.size:
        raise ResultError("powers must be positive and distinct")
    a = np.vstack([np.ones_like(p), p]).T
    (zero, slope), *_ = np.linalg.lstsq(a.astype(complex), q, rcond=None)
    if zero == 0:
        raise ResultError("the line passes through zero at zero power")
    residual = float(np.max(np.abs(q - (zero + slope * p))) / abs(zero))
    return Limit(complex(zero), complex(slope), residual)


def intercept_amplitude(gain: float, im3: float) -> float:
    """Input intercept amplitude of a stage whose output is gain x at each
    tone and im3 x^3 at IM3 (magnitudes): where the two meet."""
    gain, im3 = _real("gain", gain), _real("IM3 coefficient", im3)
    if gain <= 0 or im3 <= 0:
        raise ResultError("gain and IM3 coefficient must be positive for an intercept")
    return float(np.sqrt(gain / im3))
