# ---------------------------------------------------------------------
# noise.py    noise figure from .noise and .sp noise runs
# ---------------------------------------------------------------------
"""Noise figure from ngspice results.

`.noise` (read_noise): the deck writes `inoise_spectrum` from plot noise1
with `set wr_vecnames`, over a grid holding 26.5, 28 and 29.5 GHz, with a
source resistor held at 290 K (instance `temp=-10.15` with TNOM left at
27 C) and a noiseless load. F = inoise^2 / (4 k T0 Rs).

`.sp` with donoise (read_sp_noise): ngspice refers NF, NFmin and Rn to the
circuit temperature, not to 290 K; convert them with nf_to_290_db and
rn_to_290 before use.
"""

from __future__ import annotations

import numpy as np
from scipy.constants import k as K_BOLTZMANN, zero_Celsius

from jonvel.rawio import ResultError, band_slice, grid_index, read_wrdata

T0 = 290.0                     # reference source temperature, K
BAND = (26.5e9, 29.5e9)
F_CENTER = 28e9

# circuit temperatures accepted by the conversions, C
TEMP_RANGE_C = (-60.0, 175.0)


# ---------------------------------------------------------------------
# .noise: input-referred density
# ---------------------------------------------------------------------
def nf_db(inoise, rs: float = 50.0) -> np.ndarray:
    """NF in dB from input-referred noise density (V/sqrt(Hz)) and Rs (ohm)."""
    rs = float(rs)
    if not (np.isfinite(rs) and rs > 0):
        raise ResultError(f"source resistance {rs!r} ohm is not positive")
    v = np.asarray(inoise, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ResultError("input noise density must be finite and positive")
    return 10 * np.log10(v ** 2 / (4 * K_BOLTZMANN * T0 * rs))


def nf_max_db(f, inoise, rs: float = 50.0, band=BAND) -> float:
    sl = band_slice(f, *band, where="noise result")
    return float(nf_db(np.asarray(inoise)[sl], rs).max())


def nf_at_db(f, inoise, rs: float = 50.0, f0: float = F_CENTER) -> float:
    i = grid_index(f, f0, where="noise result")
    return float(nf_db(np.asarray(inoise)[i], rs))


def nf_delta_db(f, inoise, f_ref, inoise_ref, rs: float = 50.0, band=BAND) -> float:
    """Largest |NF - NF of the reference| in dB over the band; one grid."""
    f, f_ref = np.asarray(f, dtype=float), np.asarray(f_ref, dtype=float)
    if f.shape != f_ref.shape or not np.allclose(f, f_ref):
        raise ResultError("the two noise results have different frequency grids")
    sl = band_slice(f, *band, where="noise result")
    delta = nf_db(np.asarray(inoise)[sl], rs) - nf_db(np.asarray(inoise_ref)[sl], rs)
    return float(np.abs(delta).max())

def read_noise(path, band=BAND) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and inoise_spectrum from the deck's wrdata file."""
    d = read_wrdata(path, [("inoise_spectrum", "real")], x_range=band)
    return d.x, d["inoise_spectrum"]


def noise_figures(f, inoise, rs: float = 50.0) -> dict[str, float]:
    """The noise figures by their signoff names."""
    return {
        "nf_max_db": nf_max_db(f, inoise, rs),
        "nf_28g_db": nf_at_db(f, inoise, rs),
    }


# ---------------------------------------------------------------------
# .sp with donoise: circuit temperature to 290 K
# ---------------------------------------------------------------------
def _kelvin(temp_c) -> float:
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise ResultError(f"circuit temperature {temp_c!r} is not a number") from None
    lo, hi = TEMP_RANGE_C
    if not (np.isfinite(t) and lo <= t <= hi):
        raise ResultError(f"circuit temperature {t!r} C is outside {lo:g} to {hi:g} C")
    return t + zero_Celsius


def _values(x, name: str) -> np.ndarray:
    try:
        v = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ResultError(f"{name} {x!r} is not a number") from None
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ResultError(f"{name} must be finite")
    return v


def factor_to_290(factor, temp_c):
    """Noise factor referred to the circuit temperature, referred to 290 K.

    F290 = 1 + (F - 1) T / 290, T the circuit temperature in kelvin.
    """
    f = _values(factor, "noise factor")
    if np.any(f < 1):
        raise ResultError("noise factor below 1")
    out = 1 + (f - 1) * _kelvin(temp_c) / T0
    return float(out) if out.ndim == 0 else out


def nf_to_290_db(nf_db_t, temp_c):
    """NF or NFmin in dB from `.sp` donoise at temp_c (C), referred to 290 K."""
    nf = _values(nf_db_t, "noise figure")
    if np.any(nf < 0):
        raise ResultError("noise figure below 0 dB")
    out = 10 * np.log10(factor_to_290(10 ** (nf / 10), temp_c))
    return float(out) if np.ndim(out) == 0 else out


def rn_to_290(rn_t, temp_c):
    """Noise resistance from `.sp` donoise at temp_c (C), referred to 290 K.

    ngspice gives Rn = en^2 / (4 k T), T the circuit temperature.
    """
    rn = _values(rn_t, "noise resistance")
    if np.any(rn < 0):
        raise ResultError("noise resistance below 0 ohm")
    out = rn * _kelvin(temp_c) / T0
    return float(out) if out.ndim == 0 else out


def read_sp_noise(path, temp_c, band=BAND) -> dict[str, np.ndarray]:
    """f, nf_db, nfmin_db and rn_ohm, referred to 290 K, from a `.sp` run.

    The deck writes `wrdata FILE nf nfmin rn` after `sp ... 1`, with
    `set wr_vecnames`; temp_c is the deck's `.temp`.
    """
    names = ("nf", "nfmin", "rn")
    d = read_wrdata(path, [(n, "complex") for n in names], x_range=band)
    raw = {}
    for n in names:
        v = d[n]
        if np.any(v.imag != 0):
            raise ResultError(f"{path}: {n} has an imaginary part")
        raw[n] = v.real
    return {"f": d.x,
            "nf_db": nf_to_290_db(raw["nf"], temp_c),
            "nfmin_db": nf_to_290_db(raw["nfmin"], temp_c),
            "rn_ohm": rn_to_290(raw["rn"], temp_c)}
