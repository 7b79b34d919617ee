# ---------------------------------------------------------------------
# model.py    Friis-cascade model: S21, noise budget, input IP3
# ---------------------------------------------------------------------
"""Blocks in signal order, each a two-port from a `.sp` run with donoise,
its noise parameters referred to 290 K:

    S21     S = S_1 ** S_2 ** ... ** S_n                      (scikit-rf)
    source  G_1 = 0 (50 ohm), G_k+1 = Gout of blocks 1..k
    Gout    Gout = S22 + S12 S21 G / (1 - S11 G)
    noise   F_k = Fmin + 4 (Rn / Z0) |G_k - Gopt|^2 / ((1 - |G_k|^2) |1 + Gopt|^2)
            a passive block at T:  F_k = 1 + x (T / 290) (1 / GA_k - 1), x from its NF at 50 ohm
    gain    GA_k = |S21|^2 (1 - |G_k|^2) / (|1 - S11 G_k|^2 (1 - |Gout_k|^2))
    Friis   F = F_1 + (F_2 - 1) / GA_1 + (F_3 - 1) / (GA_1 GA_2) + ...

    IIP3    tones e1, e2 (EMF phasors at F1, F2); lower side shown, the upper one mirrors it
            stage 1 in place:  c1(F) = G1(F) e,  c1(F2 - F1) = D1 e2 e1*,  c1(2 F1) = H1 e1^2,
                               c1(2 F1 - F2) = K1 e1^2 e2*
            stage 2 from c1:   out(F) = G2(F) v(F),  out(2 F1 - F2) = T2 v(2 F1 - F2)
                               + K2 v1^2 v2* + M_D v1 vd* + M_H v(2 F1) v2*
            cascade:  K = T2 K1 + K2 G1(F1)^2 G1(F2)* + M_D G1(F1) D1* + M_H H1 G1(F2)*
            A^2 = |G1 G2| / |K|, smaller tone and worse side;  P = (A / 2)^2 / (2 Z0), available
            T2 = v(out) / v(c1) of stage 2 and the output match at 2 F1 - F2 (S21 / (1 + S11)).
            The last two terms are stage 1's second-order products on c1 mixed by stage 2.

A shunt element's optimum source is a short, where the Fmin form divides
by zero, so passive blocks take the second noise line. A conducting
switch (the gain step in low gain) makes a little more noise than kT
(x = 1.0075 at tt), so x is ngspice's NF at 50 ohm against the passive
form's, within EXCESS_MAX of 1. Every block's figure at a 50 ohm source
must match ngspice's own NF there (NF_CHECK_DB).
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
EXCESS_MAX = 0.02         # a passive block's noise over kT's, share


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
    excess: np.ndarray | None = None

    def factor(self, k: int, gs: complex) -> float:
        """Noise factor at 290 K at grid point k, source reflection gs."""
        s = self.ntw.s[k]
        if self.passive:
            x = 1.0 if self.excess is None else float(self.excess[k])
            return 1 + x * (passive_factor(available_gain(s, gs), self.temp_c) - 1)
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
    if passive:
        thermal = np.array([passive_factor(available_gain(ntw.s[k], 0j), temp_c) for k in range(d.x.size)])
        block.excess = (nf50 - 1) / (thermal - 1)
        worst = int(np.argmax(abs(block.excess - 1)))
        if abs(block.excess[worst] - 1) > EXCESS_MAX:
            miss = 10 * np.log10(thermal[worst] / nf50[worst])
            raise ResultError(f"{path}: NF at 50 ohm of a passive block at {temp_c:g} C is {miss:+.3f} dB off "
                              f"ngspice's at {d.x[worst] / 1e9:g} GHz ({block.excess[worst]:.4f} times kT's noise)")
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


# ---------------------------------------------------------------------
# input IP3 of the two stages
# ---------------------------------------------------------------------
SIDES = ("lower", "upper")
TERMS = ("stage 1", "stage 2", "difference", "harmonic")


@dataclass(frozen=True)
class Mixing:
    """Stage 2's output at IM3 from a second-order product on c1 and a
    tone, per side (lower, upper): per v1 vd* and v2 vd (difference), per
    v(2 F1) v2* and v(2 F2) v1* (harmonic)."""
    diff: tuple[complex, complex]
    harm: tuple[complex, complex]


def transfer(ntw: skrf.Network, f: float) -> complex:
    """v(port 2) / v(port 1) of a two-port loaded by Z0 at f."""
    s = ntw.s[grid_index(ntw.f, f, ntw.name or "network")]
    return complex(s[1, 0] / (1 + s[0, 0]))


def mixing(held: "twotone.Tones", held_out: "twotone.Tones", diff: "twotone.Tones",
           diff_out: "twotone.Tones", harm: "twotone.Tones", harm_out: "twotone.Tones") -> Mixing:
    """Stage 2's mixing coefficients from three runs at one tone level:
    tones alone, with a small tone at F2 - F1 added on c1, and with small
    tones at 2 F1 and 2 F2: (c1, rfout) of each. The added output at IM3
    over the run with the tones alone, per the products on c1."""
    return Mixing(
        ((diff_out.lo - held_out.lo) / (diff.f1 * diff.diff.conjugate()),
         (diff_out.hi - held_out.hi) / (diff.f2 * diff.diff)),
        ((harm_out.lo - held_out.lo) / (harm.h1 * harm.f2.conjugate()),
         (harm_out.hi - held_out.hi) / (harm.h2 * harm.f1.conjugate())))


def im3_terms(stage1: "twotone.Coefficients", stage2: "twotone.Coefficients", mix: Mixing,
              t2: tuple[complex, complex]) -> dict[str, dict[str, complex]]:
    """The cascade's IM3 per e^3 at rfout, term by term, on each side;
    t2: stage 2's transfer at IM_LO and IM_HI."""
    g1a, g1b = stage1.gain
    c = np.conjugate
    return {
        "lower": {"stage 1": t2[0] * stage1.im3[0],
                  "stage 2": stage2.im3[0] * g1a ** 2 * c(g1b),
                  "difference": mix.diff[0] * g1a * c(stage1.diff),
                  "harmonic": mix.harm[0] * stage1.harm[0] * c(g1b)},
        "upper": {"stage 1": t2[1] * stage1.im3[1],
                  "stage 2": stage2.im3[1] * g1b ** 2 * c(g1a),
                  "difference": mix.diff[1] * g1b * stage1.diff,
                  "harmonic": mix.harm[1] * stage1.harm[1] * c(g1a)},
    }


def through_gain(stage1: "twotone.Coefficients", stage2: "twotone.Coefficients") -> float:
    """|G1 G2| of the smaller tone, EMF to rfout."""
    return float(min(abs(stage1.gain[0] * stage2.gain[0]), abs(stage1.gain[1] * stage2.gain[1])))


def iip3_dbm(gain: float, im3: float) -> float:
    """Input IP3 (dBm available from Z0) of a gain and an IM3 per EMF^3."""
    return ip3.amplitude_to_dbm(ip3.intercept_amplitude(gain, im3) / 2, Z0)


def own_intercept(c: "twotone.Coefficients") -> float:
    """A stage's own intercept amplitude at its drive: smaller gain, worse side."""
    return ip3.intercept_amplitude(min(abs(g) for g in c.gain), max(abs(k) for k in c.im3))
