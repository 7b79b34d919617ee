# ---------------------------------------------------------------------
# sparam.py    band and stability figures of a 2-port
# ---------------------------------------------------------------------
"""In-band figures over 26.5-29.5 GHz (both edges grid points), stability
over 1-60 GHz; every figure is finite or raises ResultError.

    K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|),  Delta = S11 S22 - S12 S21
    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), for the datasheet's plot
    s21_ac_err_db: S21 from .sp against 2 v(rfout) of an .ac run (1 V EMF, 50 ohm)
    s21_delta_db: |S21 of one 2-port - S21 of another| in dB, largest over the band

Two circuits run side by side in one N-port deck are split by pair();
isolated() first holds that no port of one sees the other.
"""

from __future__ import annotations

import numpy as np
import skrf

from jonvel.rawio import ResultError, band_slice, grid_index

BAND = (26.5e9, 29.5e9)
F_CENTER = 28e9
STAB_BAND = (1e9, 60e9)
PEAK_BAND = (20e9, 36e9)
ISOLATION_MAX = 1e-9         # |S| between two circuits that share no signal


def db20(x) -> np.ndarray:
    """20 log10 |x|; zero magnitude raises (no -inf figures)."""
    mag = np.abs(np.asarray(x))
    if np.any(mag == 0) or not np.all(np.isfinite(mag)):
        raise ResultError("magnitude is zero or not finite, no dB value")
    return 20 * np.log10(mag)


def _finite(name: str, val: float) -> float:
    val = float(val)
    if not np.isfinite(val):
        raise ResultError(f"{name} is not finite ({val})")
    return val


def _sij(ntw: skrf.Network, i: int, j: int, band) -> np.ndarray:
    if ntw.nports != 2:
        raise ResultError(f"{ntw.name}: {ntw.nports}-port network, need 2")
    return ntw.s[band_slice(ntw.f, *band, where=f"{ntw.name}"), i, j]


def s21_min_db(ntw: skrf.Network, band=BAND) -> float:
    return _finite("s21_min_db", db20(_sij(ntw, 1, 0, band)).min())


def s21_max_db(ntw: skrf.Network, band=BAND) -> float:
    return _finite("s21_max_db", db20(_sij(ntw, 1, 0, band)).max())


def s11_max_db(ntw: skrf.Network, band=BAND) -> float:
    return _finite("s11_max_db", db20(_sij(ntw, 0, 0, band)).max())


def s22_max_db(ntw: skrf.Network, band=BAND) -> float:
    return _finite("s22_max_db", db20(_sij(ntw, 1, 1, band)).max())


def s21_db_at(ntw: skrf.Network, f0: float = F_CENTER) -> float:
    """|S21| in dB at f0, which must be a point of the file's grid."""
    i = grid_index(ntw.f, f0, where=f"{ntw.name}")
    return _finite("s21_db", db20(ntw.s[i, 1, 0]))


def s21_peak_ghz(ntw: skrf.Network, band=PEAK_BAND) -> float:
    """Frequency (GHz) of the largest |S21| over 20-36 GHz."""
    s21 = db20(_sij(ntw, 1, 0, band))
    f = ntw.f[band_slice(ntw.f, *band, where=f"{ntw.name}")]
    return _finite("s21_peak_ghz", f[np.argmax(s21)] / 1e9)


def s21_slope_db(ntw: skrf.Network, band=BAND) -> float:
    """Highest less lowest |S21| in dB over the band."""
    s21 = db20(_sij(ntw, 1, 0, band))
    return _finite("s21_slope_db", s21.max() - s21.min())


def rollet(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Rollet K and |Delta| of S matrices shaped (n, 2, 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ResultError("S12 S21 = 0: Rollet K undefined (unilateral)")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def mu_load(s: np.ndarray) -> np.ndarray:
    """Edwards-Sinsky mu of S matrices shaped (n, 2, 2), the load side:
    the distance from the chart's centre to the nearest unstable load;
    mu > 1 alone shows unconditional stability.

        mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)
    """
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    below = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(below == 0):
        raise ResultError("mu undefined: S12 S21 = 0 and S22 = Delta conj(S11)")
    return (1 - np.abs(s11) ** 2) / below


def k_min(ntw: skrf.Network, band=STAB_BAND) -> float:
    k, _ = rollet(ntw.s[band_slice(ntw.f, *band, where=f"{ntw.name}")])
    return _finite("k_min", k.min())


def delta_max(ntw: skrf.Network, band=STAB_BAND) -> float:
    _, d = rollet(ntw.s[band_slice(ntw.f, *band, where=f"{ntw.name}")])
    return _finite("delta_max", d.max())


def s21_ac_err_db(ntw: skrf.Network, f_ac, v_rfout, f0: float = F_CENTER) -> float:
    """|S21 from .sp - S21 from .ac| in dB at f0, S21_ac = 2 v(rfout).

    f_ac, v_rfout: the .ac frequency grid and complex node voltage for a
    1 V EMF behind 50 ohm and a 50 ohm load. f0 must be a point of both grids.
    """
    v = np.asarray(v_rfout)
    if not np.iscomplexobj(v):
        raise ResultError("v(rfout) from .ac must be complex (re, im)")
    s21_ac = 2 * v[grid_index(f_ac, f0, where=".ac result")]
    ac_db = db20(s21_ac)
    return _finite("s21_ac_err_db", abs(s21_db_at(ntw, f0) - ac_db))


def step_flatness_db(hi: skrf.Network, lo: skrf.Network, band=BAND, f0: float = F_CENTER) -> float:
    """Largest departure over the band of S21 high minus S21 low from its
    value at f0 (dB); the two files must share one grid."""
    if hi.f.shape != lo.f.shape or not np.allclose(hi.f, lo.f):
        raise ResultError("the two states' files have different frequency grids")
    step = db20(hi.s[:, 1, 0]) - db20(lo.s[:, 1, 0])
    band_step = step[band_slice(hi.f, *band, where=f"{hi.name}")]
    return _finite("step_flat_db", np.max(np.abs(band_step - step[grid_index(hi.f, f0, where=hi.name)])))


def step_phase_deg(hi: skrf.Network, lo: skrf.Network, f0: float = F_CENTER) -> float:
    """Phase of S21 low against S21 high at f0, degrees in (-180, 180]."""
    k = grid_index(hi.f, f0, where=hi.name)
    if hi.f.shape != lo.f.shape or not np.allclose(hi.f, lo.f):
        raise ResultError("the two states' files have different frequency grids")
    if hi.s[k, 1, 0] == 0 or lo.s[k, 1, 0] == 0:
        raise ResultError("S21 is zero at the centre, no phase")
    d = _finite("step_phase_deg", np.angle(lo.s[k, 1, 0] / hi.s[k, 1, 0], deg=True))
    return 180.0 if d == -180.0 else d


def isolated(ntw: skrf.Network, ports_a, ports_b, limit: float = ISOLATION_MAX) -> float:
    """Largest |S| between the ports of two circuits run side by side;
    above limit they are not independent and ResultError is raised."""
    a, b = list(ports_a), list(ports_b)
    if set(a) & set(b) or not set(a + b) <= set(range(ntw.nports)):
        raise ResultError(f"{ntw.name}: port groups {a} and {b} of a {ntw.nports}-port")
    cross = max(np.abs(ntw.s[:, a][:, :, b]).max(), np.abs(ntw.s[:, b][:, :, a]).max())
    cross = _finite("cross term", cross)
    if cross > limit:
        raise ResultError(f"{ntw.name}: |S| between ports {a} and {b} reaches {cross:.3g}, "
                          f"above {limit:g}: the circuits are coupled")
    return cross


def pair(ntw: skrf.Network, ports, name: str) -> skrf.Network:
    """The 2-port of the N-port's ports (input, output), 0-based."""
    if len(set(ports)) != 2 or len(ports) != 2 or not set(ports) <= set(range(ntw.nports)):
        raise ResultError(f"{ntw.name}: ports {list(ports)} are not two of {ntw.nports}")
    sub = ntw.subnetwork(list(ports))
    sub.name = name
    return sub


def s21_delta_db(ntw: skrf.Network, ref: skrf.Network, band=BAND) -> float:
    """Largest |S21 of ntw - S21 of ref| in dB over the band; one grid."""
    if ntw.f.shape != ref.f.shape or not np.allclose(ntw.f, ref.f):
        raise ResultError(f"{ntw.name} and {ref.name} have different frequency grids")
    delta = db20(_sij(ntw, 1, 0, band)) - db20(_sij(ref, 1, 0, band))
    return _finite("s21_delta_db", np.abs(delta).max())


def band_figures(ntw: skrf.Network) -> dict[str, float]:
    """All figures that need only the .sp network, by their signoff names."""
    return {
        "s21_min_db": s21_min_db(ntw),
        "s11_max_db": s11_max_db(ntw),
        "s22_max_db": s22_max_db(ntw),
        "s21_28g_db": s21_db_at(ntw, F_CENTER),
        "s21_peak_ghz": s21_peak_ghz(ntw),
        "s21_slope_db": s21_slope_db(ntw),
        "k_min": k_min(ntw),
        "delta_max": delta_max(ntw),
    }
