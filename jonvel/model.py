# ---------------------------------------------------------------------
# model.py    Friis-cascade model: S21, noise budget, input IP3
# ---------------------------------------------------------------------
"""Blocks in signal order, each a two-port from a `.sp` run with donoise,
its noise parameters referred to 290 K:

    S21     S = S_1 ** S_2 ** ... ** S_n                      (scikit-rf)
    source  G_1 = 0 (50 ohm), G_k+1 = Gout of blocks 1..k
    Gout    Gout = S22 + S12 S21 G / (1 - S11 G)
    noise   F_k = Fmin + 4 (Rn / Z0) |G_k - Gopt|^2 / ((1 - |G_k|^2) |1 + Gopt|^2)
            a passive block at T:  F_k = 1 + (T / 290) (1 / GA_k - 1)
    gain    GA_k = |S21|^2 (1 - |G_k|^2) / (|1 - S11 G_k|^2 (1 - |Gout_k|^2))
    Friis   F = F_1 + (F_2 - 1) / GA_1 + (F_3 - 1) / (GA_1 GA_2) + ...

    IIP3    1 / A^2 = 1 / A_1^2 + |g_1|^2 / A_2^2, in node voltages, IM3 in phase
            A_1: stage 1's intercept as the source's EMF, g_1 = v(c1) / EMF
            A_2: stage 2's intercept at c1;  P = (A / 2)^2 / (2 Z0), available

A shunt element's optimum source is a short, where the Fmin form divides
by zero, so passive blocks take the second noise line. Every block's
figure at a 50 ohm source must match ngspice's own NF there (NF_CHECK_DB).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import skrf

from jonvel import ip3, noise
from jonvel.rawio import ResultError, grid_index, read_wrdata

Z0 = 50.0
F0 = 28e9

# wrdata columns of a block run (wr_singlescale)
VECTORS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2", "nf", "nfmin", "rn", "sopt")
NF_CHECK_DB = 0.01


@dataclass
class Block:
    """A two-port on the grid of ntw at temp_c, with ngspice's noise figures
    referred to 290 K: nf50 (50 ohm source) and nfmin as factors, rn in
    ohm, gopt the optimum source reflection (used unless passive)."""
    name: str
    ntw: skrf.Network
    temp_c: float
    passive: bool
    nf50: np.ndarray
    nfmin: np.ndarray
    rn: np.ndarray
    gopt: np.ndarray

    def factor(self, k: int, gs: complex) -> float:
        """Noise factor at 290 K at grid point k, source reflection gs."""
        s = self.ntw.s[k]
        if self.passive:
            return passive_factor(available_gain(s, gs), self.temp_c)
        return noise_factor(self.nfmin[k], self.rn[k], self.gopt[k], gs)


def read_block(name: str, path, temp_c: float, passive: bool = False) -> Block:
    """A block from `wrdata FILE s_1_1 s_1_2 s_2_1 s_2_2 nf nfmin rn sopt`
    after `sp ... 1`, with the deck at temp_c (C)."""
    d = read_wrdata(path, [(v, "complex") for v in VECTORS])
    for v in ("nf", "nfmin", "rn"):
        if np.any(d[v].imag != 0):
            raise ResultError(f"{path}: {v} has an imaginary part")
    s = np.empty((d.x.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = d["s_1_1"], d["s_1_2"], d["s_2_1"], d["s_2_2"]
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(d.x, unit="hz"), s=s, z0=Z0, name=name)
    nf50 = np.atleast_1d(noise.factor_to_290(10 ** (d["nf"].real / 10), temp_c))
    nfmin = np.atleast_1d(noise.factor_to_290(10 ** (d["nfmin"].real / 10), temp_c))
    rn = np.atleast_1d(noise.rn_to_290(d["rn"].real, temp_c))
    if not passive and np.any(abs(d["sopt"]) >= 1):
        raise ResultError(f"{path}: optimum source reflection on or outside the unit circle")
    block = Block(name, ntw, float(temp_c), passive, nf50, nfmin, rn, d["sopt"])
    for k in range(d.x.size):
        miss = 10 * np.log10(block.factor(k, 0j) / nf50[k])
        if abs(miss) > NF_CHECK_DB:
            raise ResultError(f"{path}: NF at 50 ohm from the noise data is {miss:+.3f} dB off "
                              f"ngspice's at {d.x[k] / 1e9:g} GHz")
    return block


# ---------------------------------------------------------------------
# two-ports
# ---------------------------------------------------------------------
def cascade(networks) -> skrf.Network:
    networks = list(networks)
    if not networks:
        raise ResultError("no blocks to cascade")
    total = networks[0]
    for ntw in networks[1:]:
        total = total ** ntw
    return total


def gamma_out(s: np.ndarray, gs: complex) -> complex:
    return s[1, 1] + s[0, 1] * s[1, 0] * gs / (1 - s[0, 0] * gs)


def available_gain(s: np.ndarray, gs: complex) -> float:
    go = gamma_out(s, gs)
    return float(abs(s[1, 0]) ** 2 * (1 - abs(gs) ** 2)
                 / (abs(1 - s[0, 0] * gs) ** 2 * (1 - abs(go) ** 2)))


def noise_factor(fmin: float, rn: float, gopt: complex, gs: complex) -> float:
    return float(fmin + 4 * rn / Z0 * abs(gs - gopt) ** 2
                 / ((1 - abs(gs) ** 2) * abs(1 + gopt) ** 2))


def passive_factor(gain: float, temp_c: float) -> float:
    """A passive two-port at temp_c (C) with available gain `gain`."""
    return float(noise.factor_to_290(1 / gain, temp_c))


def friis(factors, gains) -> tuple[float, list[float]]:
    """Total noise factor and each stage's term; gains are available gains
    (the last one is not used)."""
    terms, ahead = [], 1.0
    for f, g in zip(factors, gains):
        terms.append((f - 1) / ahead if terms else f)
        ahead *= g
    return float(sum(terms)), terms


# ---------------------------------------------------------------------
# the cascade at one frequency
# ---------------------------------------------------------------------
@dataclass
class Row:
    name: str
    source: complex       # reflection the block sees
    gain: float           # available gain at that source
    factor: float         # its noise factor at that source
    term: float           # its term of the Friis sum


def budget(blocks, f0: float = F0) -> tuple[float, list[Row]]:
    """Noise factor of the cascade at f0 and each block's row."""
    rows, gs = [], 0j
    for b in blocks:
        k = grid_index(b.ntw.f, f0, b.name)
        s = b.ntw.s[k]
        rows.append(Row(b.name, gs, available_gain(s, gs), b.factor(k, gs), 0.0))
        gs = gamma_out(s, gs)
    total, terms = friis([r.factor for r in rows], [r.gain for r in rows])
    for r, t in zip(rows, terms):
        r.term = t
    return total, rows


def s21_db(ntw: skrf.Network, f0: float = F0) -> float:
    return float(20 * np.log10(abs(ntw.s[grid_index(ntw.f, f0, ntw.name or "network"), 1, 0])))


def iip3_dbm(a_1: float, a_2: float, g_1: float) -> float:
    """Input IP3 (dBm available from Z0) of stage 1 (intercept a_1 as EMF, V)
    ahead of stage 2 (intercept a_2 at c1, V), g_1 = |v(c1) / EMF|."""
    emf = ip3.cascade_iip3_amplitude([g_1, 1.0], [a_1, a_2])
    return ip3.amplitude_to_dbm(emf / 2, Z0)


def intercept_v(levels_v, fund_v, im3_v) -> float:
    """Input intercept amplitude (V) from three or more two-tone levels:
    input amplitude, smaller fundamental and worse IM3 at the output."""
    db = [20 * np.log10(np.asarray(x, dtype=float)) for x in (levels_v, fund_v, im3_v)]
    return float(10 ** (ip3.iip3_dbm_from_tones(*db) / 20))

