# ---------------------------------------------------------------------
# twotone.py    whole-cycle two-tone runs of the IP and their phasors
# ---------------------------------------------------------------------
"""Tones at 27.5 and 28.5 GHz, 1 GHz apart about 28 GHz; IM3 at 26.5 and
29.5 GHz. Their common period is 2 ns, so each window is exactly 2 ns of
a uniform grid and every tone sits on an FFT bin. A run holds its step at
the maximum (SETTINGS) and reads two windows after SETTLE; a figure is
taken from the later window of the "figure" setting, and the caller
holds it against the earlier window (settled in time) and against a run
at half the step and a tenth of the tolerance ("check").

The decks are benches/twotone.sp (both tones from the 50 ohm source at
rfin, EMF amplitude each) and benches/twotone_c1.sp (rfin terminated, c1
held at the tones through 1 F, so its DC stays at the operating point).
Both read rfout and stage 1's collector c1 inside the IP (xdut.c1).
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jonvel import spice
from jonvel.rawio import read_wrdata

F1, F2 = 27.5e9, 28.5e9
IM_LO, IM_HI = 2 * F1 - F2, 2 * F2 - F1
DIFF, HARM1, HARM2 = F2 - F1, 2 * F1, 2 * F2    # second-order products
PERIOD = 2e-9                 # s, common period of F1 and F2
# Bins beside the tones that no product below order 56 reaches: what
# they hold is the solver's error and what is left of the start.
EMPTY = (26e9, 27e9, 28e9, 29e9, 30e9)
SETTLE = 2e-9                 # s before the first window
STOP = SETTLE + 2 * PERIOD

# (maximum step, reltol, trtol). IM3 at c1 sits near 1e-5 V on a 1.2 V
# node, so reltol sets its floor (at 1e-4 it moved by 3 dB with the step).
# Where the truncation-error control cut steps (0.125 ps at 1e-7 cut up
# to half of them), the uneven steps moved stage 1's intercept by up to
# 0.87 dB, so trtol=1000 holds the step at its maximum. Held, 0.25 ps at
# 1e-7 read within 0.07 dB of 0.03125 ps at 1e-8 from 40 to 78 dB under
# the tones at tt.
SETTINGS = {"figure": (0.25e-12, 1e-7, 1000.0), "check": (0.125e-12, 1e-8, 1000.0)}

# drive: (bench, its level parameter)
BENCHES = {"source": ("twotone", "vemf"), "c1": ("twotone_c1", "vheld")}
NODES = {"rfout": "v(rfout)", "c1": "v(xdut.c1)"}


class ToneError(RuntimeError):
    """A two-tone run that did not give a settled figure."""


def check_ip(ip_text: str) -> None:
    """ToneError unless ip/jonvel.sp's subcircuit jonvel has the core's c1
    (its third port) as a node of its own, which the decks read as xdut.c1."""
    m = re.search(r"(?ms)^\.subckt jonvel rfin rfout vcc iref pd lg vssi vss\s*\n(.*?)^\.ends jonvel\b", ip_text)
    if not m:
        raise ToneError("ip/jonvel.sp: no subcircuit jonvel rfin rfout vcc iref pd lg vssi vss")
    if not re.search(r"(?m)^x\S+\s+in\s+e1\s+c1\s", m.group(1)):
        raise ToneError("ip/jonvel.sp: the core's c1 is not on its third port")


def deck(header: str, ip: str, setting: str | tuple, level: float,
         drive: str = "source", tighten: float = 1.0, stop: float = STOP, **params) -> str:
    """The drive's bench at one level: the EMF amplitude of each tone at
    rfin (V), or the amplitude of each tone held on c1 (V). setting: a key
    of SETTINGS or (maximum step, reltol[, trtol]), ngspice's trtol of 7
    where none is given; tighten: reltol divided by it; params: the
    bench's other parameters (lgnd, vdiff, vharm, lg)."""
    step, reltol, *rest = SETTINGS[setting] if isinstance(setting, str) else setting
    trtol = rest[0] if rest else 7.0
    name, knob = BENCHES[drive]
    return spice.bench(name, header, ip, **{knob: level}, f1=F1, f2=F2, step=step, stop=stop,
                       reltol=f"{reltol / tighten:.3g}", trtol=trtol, **params)


def run(folder: Path, text: str, timeout: float = 900) -> Path:
    """ngspice on the deck in its own folder; the wrdata file's path."""
    try:
        spice.run(folder, "tones.sp", text, timeout)
    except spice.SpiceError as exc:
        raise ToneError(str(exc)) from None
    return folder / "tones.txt"


def extra_points(log: str, step: float, stop: float) -> int:
    """Time points of a run beyond its grid of stop / step (the deck prints
    them before linearize): the steps that ngspice cut below the maximum."""
    found = re.findall(r"(?m)^points\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise ToneError("the run's log does not print its time points once")
    try:
        points = float(found[0])
    except ValueError:
        raise ToneError(f"time points {found[0]!r} is not a number") from None
    return int(round(points)) - (int(round(stop / step)) + 1)


# ---------------------------------------------------------------------
# phasors
# ---------------------------------------------------------------------
@dataclass(frozen=True)
class Tones:
    """Complex amplitudes (V) at F1, F2, IM_LO and IM_HI in one window, the
    largest amplitude (V) on the EMPTY bins, and the second-order products
    at DIFF, HARM1 and HARM2."""
    f1: complex
    f2: complex
    lo: complex
    hi: complex
    floor: float = 0.0
    diff: complex = 0j
    h1: complex = 0j
    h2: complex = 0j

    @property
    def fund(self) -> float:
        """The smaller tone."""
        return min(abs(self.f1), abs(self.f2))

    @property
    def im3(self) -> float:
        """The worse IM3 side."""
        return max(abs(self.lo), abs(self.hi))

    @property
    def dbc(self) -> float:
        """The worse IM3 side under the smaller tone (dB)."""
        return float(20 * np.log10(self.fund / self.im3))


def source_tones(emf: float) -> Tones:
    """Phasors of benches/twotone.sp's two sine sources of EMF amplitude
    emf (V): sin is cos 90 degrees late."""
    return Tones(-1j * emf, -1j * emf, 0j, 0j)


@dataclass(frozen=True)
class Coefficients:
    """A run's products at one node per its drive's phasors e1, e2 (at F1,
    F2): gain at F1 and F2; IM3 per e1^2 e2* (lower) and e2^2 e1* (upper);
    the F2 - F1 product per e2 e1*; the 2 F1 and 2 F2 products per e1^2
    and e2^2."""
    gain: tuple[complex, complex]
    im3: tuple[complex, complex]
    diff: complex
    harm: tuple[complex, complex]


def coefficients(drive: Tones, out: Tones) -> Coefficients:
    e1, e2 = drive.f1, drive.f2
    return Coefficients((out.f1 / e1, out.f2 / e2),
                        (out.lo / (e1 * e1 * e2.conjugate()), out.hi / (e2 * e2 * e1.conjugate())),
                        out.diff / (e2 * e1.conjugate()),
                        (out.h1 / (e1 * e1), out.h2 / (e2 * e2)))


def amplitude(t: np.ndarray, v: np.ndarray, start: float, length: float, f: float) -> complex:
    """Complex amplitude (V) of f in v over [start, start + length) of a
    uniform grid; the window must hold whole periods of f."""
    step = t[1] - t[0]
    # wrdata prints nine digits, so a 15.625 fs grid reads 0.02 % uneven at 6 ns
    if not np.allclose(np.diff(t), step, rtol=0, atol=1e-3 * step):
        raise ToneError("time grid is not uniform (linearize the run)")
    n = int(round(length / step))
    i0 = int(round((start - t[0]) / step))
    if abs(n * step - length) > 1e-3 * step or i0 < 0 or i0 + n > len(t):
        raise ToneError(f"window {start * 1e9:g}-{(start + length) * 1e9:g} ns not inside the run")
    k = f * length
    if abs(k - round(k)) > 1e-6:
        raise ToneError(f"{f / 1e9:g} GHz is not on a bin of the {length * 1e9:g} ns window")
    return complex(np.fft.rfft(v[i0:i0 + n])[int(round(k))] * 2 / n)


def phasors(t: np.ndarray, v: np.ndarray, start: float) -> Tones:
    """Tones of v over [start, start + PERIOD) of a uniform grid."""
    floor = max(abs(amplitude(t, v, start, PERIOD, f)) for f in EMPTY)
    tones = (amplitude(t, v, start, PERIOD, f) for f in (F1, F2, IM_LO, IM_HI))
    second = (amplitude(t, v, start, PERIOD, f) for f in (DIFF, HARM1, HARM2))
    return Tones(*tones, floor, *second)


def read(path: Path, starts=(SETTLE, SETTLE + PERIOD)) -> dict[str, tuple[Tones, ...]]:
    """{node: (Tones of each window)} for rfout and c1, a window of PERIOD
    from each start."""
    data = read_wrdata(path, [(column, "real") for column in NODES.values()], scale="time")
    end = max(starts) + PERIOD
    if data.x[-1] < end - 1e-15:
        raise ToneError(f"{path}: run ends at {data.x[-1] * 1e9:.3f} ns, before {end * 1e9:g} ns")
    return {node: tuple(phasors(data.x, data[column], start) for start in starts)
            for node, column in NODES.items()}
