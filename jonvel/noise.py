"""Noise figure of the amplifier from an ngspice `.noise` run.

    F  = inoise^2 / (4 k T0 Rs),  T0 = 290 K
    NF = 10 log10 F

inoise is the input-referred noise spectral density ngspice gives as
`inoise_spectrum` (V/sqrt(Hz)): the total output noise divided by the gain
from the EMF of the input source. It equals the EMF noise that would give
the same output, so the source resistor's own noise is part of it and F is
the ratio of total to source-only noise -- provided the source resistor is
at T0 and nothing else outside the amplifier is noisy.

Deck convention (what `python3 -m jonvel.post noise` reads):

    Vsrc emf 0 dc 0 ac 1
    Rs   emf rfin 50 temp=-10.15   ; source resistor, 290.00 K (see below)
    X1   rfin rfout ... jonvel     ; the amplifier, at the corner .temp
    Rl   rfout 0 50 noisy=0        ; load, noiseless: F excludes load noise
    .control
    set num_threads=1
    noise v(rfout) Vsrc lin 31 26.5e9 29.5e9   ; grid holds 26.5, 28, 29.5 GHz
    setplot noise1                  ; spectra; noise2 holds the integrals
    set wr_vecnames                 ; required: the header names the vector
    wrdata noise.txt inoise_spectrum
    .endc

giving `frequency inoise_spectrum` then `f value` rows (wr_singlescale
changes nothing for one real vector). Rs in the deck must match --rs.
The AC magnitude of Vsrc does not enter (measured: ac 1 and ac 2 give the
same inoise_spectrum).

Resistor noise temperature in ngspice 45, measured with a lone 50 ohm
source resistor into a noiseless load (T = inoise^2 / (4 k Rs)):

    no instance temp     T = .temp + 273.15        (300.15 K at 27 C)
    temp=X               T = X + 273.15 + TNOM     whatever .temp is
                         (TNOM of the resistor's model, default the
                         circuit TNOM 27 C: temp=-10.15 -> 290.00 K at
                         .temp 0, 27 and 70; .options tnom=0 -> 263.00 K)
    dtemp=X              T = .temp + X + 273.15    (follows .temp)
    noisy=0              the resistor adds no noise (a noiseless load)

So `temp=-10.15` holds a resistor at 290 K across the corner temperatures
as long as TNOM is left at 27 C; the pad test in tests/ guards this.
"""

from __future__ import annotations

import numpy as np
from scipy.constants import k as K_BOLTZMANN

from jonvel.rawio import ResultError, band_slice, grid_index, read_wrdata

T0 = 290.0          # IEEE reference source temperature, K
BAND = (26.5e9, 29.5e9)
F_CENTER = 28e9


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
