# ---------------------------------------------------------------------
# rawio.py    strict readers of ngspice result files
# ---------------------------------------------------------------------
"""A reader returns exactly what the deck wrote or raises ResultError; it
never fills in, skips or guesses.

Touchstone from ngspice 45 `wrs2p` (the deck must `let Rbase = 50` first):
the label line must name S11 S21 S12 S22 in that order, and an amplifier
file must show |S21| > |S12| at 28 GHz, which catches swapped ports.
wrs2p writes ports 1 and 2 only; a deck with more ports writes its
S_i_j vectors by wrdata, column by column (S_1_1 S_2_1 ... S_N_N), and
read_sparam_wrdata reads them as one N-port.

wrdata from ngspice 45: the per-vector layout (scale before every vector)
and the wr_singlescale layout are both read; with wr_vecnames the header
names each vector once per column (`frequency v(rfout) v(rfout)` for a
complex vector). Names compare case-blind, with v(node) equal to node.
`#` lines before the data are comments.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
import skrf

# Grid match tolerance: looser than the print rounding (wrs2p 7 digits,
# wrdata 9), tighter than any sweep step.
FREQ_RTOL = 1e-6

# Column order of one ngspice wrs2p row.
S2P_LABEL = ("freq", "ReS11", "ImS11", "ReS21", "ImS21",
             "ReS12", "ImS12", "ReS22", "ImS22")

F_CENTER = 28e9  # band centre, where the port-order check looks


class ResultError(ValueError):
    """A raw result that cannot be read or does not hold what was asked for."""


# ---------------------------------------------------------------------
# shared helpers
# ---------------------------------------------------------------------

def _read_lines(path) -> list[str]:
    """Lines of a text result; missing, empty or cut-off files raise."""
    p = Path(path)
    try:
        text = p.read_text(encoding="ascii")
    except FileNotFoundError:
        raise ResultError(f"{p}: no such file") from None
    except IsADirectoryError:
        raise ResultError(f"{p}: is a directory, not a result file") from None
    except UnicodeDecodeError:
        raise ResultError(f"{p}: not an ASCII text file") from None
    except OSError as exc:
        raise ResultError(f"{p}: cannot read ({exc.strerror})") from None
    if not text.strip():
        raise ResultError(f"{p}: empty file")
    # no final newline: cut off, perhaps inside a number that still parses
    if not text.endswith("\n"):
        raise ResultError(f"{p}: last line has no newline, file truncated")
    return text.splitlines()


def _number(tok: str, where: str) -> float:
    try:
        val = float(tok)
    except ValueError:
        raise ResultError(f"{where}: {tok!r} is not a number") from None
    if not np.isfinite(val):
        raise ResultError(f"{where}: {tok!r} is not finite")
    return val


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def _check_increasing(x: np.ndarray, where: str, first_line: Sequence[int]) -> None:
    bad = np.flatnonzero(np.diff(x) <= 0)
    if bad.size:
        i = int(bad[0]) + 1
        raise ResultError(
            f"{where}:{first_line[i]}: scale {x[i]:.9g} does not increase "
            f"(previous {x[i - 1]:.9g})")


def check_range(x, lo: float, hi: float, where: str = "result") -> None:
    """Raise unless the grid x spans [lo, hi] (within FREQ_RTOL)."""
    x = np.asarray(x, dtype=float)
    if x.size == 0:
        raise ResultError(f"{where}: no points")
    if x[0] > lo * (1 + FREQ_RTOL) or x[-1] < hi * (1 - FREQ_RTOL):
        raise ResultError(
            f"{where}: grid {x[0]:.6g}-{x[-1]:.6g} Hz does not cover "
            f"{lo:.6g}-{hi:.6g} Hz")


def grid_index(f, f0: float, where: str = "result") -> int:
    """Index of the grid point at f0; raise if f0 is not a point of the grid."""
    f = np.asarray(f, dtype=float)
    if not (np.isfinite(f0) and f0 > 0):
        raise ResultError(f"{where}: asked frequency {f0!r} is not positive")
    idx = np.flatnonzero(np.abs(f - f0) <= FREQ_RTOL * f0)
    if idx.size != 1:
        span = f"{f[0]:.6g}-{f[-1]:.6g} Hz, {f.size} points" if f.size else "no points"
        raise ResultError(
            f"{where}: {f0:.6g} Hz is not a point of the grid ({span})")
    return int(idx[0])


def band_slice(f, lo: float, hi: float, where: str = "result") -> slice:
    """Slice of the grid over [lo, hi], both edges inclusive.

    Both edges must be grid points: a band figure taken on a grid that
    stops short of an edge, or steps over it, would miss the edge value.
    """
    if not lo < hi:
        raise ResultError(f"{where}: band {lo:.6g}-{hi:.6g} Hz is empty")
    i_lo = grid_index(f, lo, where)
    i_hi = grid_index(f, hi, where)
    return slice(i_lo, i_hi + 1)


# ---------------------------------------------------------------------
# Touchstone from wrs2p
# ---------------------------------------------------------------------

def read_s2p(path, *, z0: float = 50.0, amplifier: bool = True,
             f_check: float = F_CENTER) -> skrf.Network:
    """Read an ngspice wrs2p 2-port file through scikit-rf, strictly.

    The text is first parsed here (header, label line, 9 finite numbers a
    row, increasing frequency) and then read by skrf.Network; the two must
    agree. With amplifier=True, |S21| must exceed |S12| at f_check, which
    must be a grid point.
    """
    p = Path(path)
    lines = _read_lines(p)
    option = label = None
    rows: list[list[float]] = []
    row_line: list[int] = []
    for n, line in enumerate(lines, 1):
        where = f"{p}:{n}"
        s = line.strip()
        if not s:
            if rows:
                raise ResultError(f"{where}: blank line inside the data")
            continue
        if s.startswith("!"):
            body = s[1:].split()
            if body and body[0].lower() == "freq":
                if label is not None:
                    raise ResultError(f"{where}: second column label line")
                if option is None or rows:
                    raise ResultError(
                        f"{where}: column label line must follow the # option "
                        "line and precede the data")
                label = body
            elif rows:
                raise ResultError(f"{where}: comment inside the data")
            continue
        if s.startswith("#"):
            if option is not None or rows:
                raise ResultError(f"{where}: misplaced # option line")
            option = s[1:].split()
            continue
        if option is None or label is None:
            raise ResultError(
                f"{where}: data before the # option line and the !freq label line")
        toks = s.split()
        if len(toks) != len(S2P_LABEL):
            raise ResultError(
                f"{where}: {len(toks)} columns, a wrs2p row has {len(S2P_LABEL)}")
        rows.append([_number(t, where) for t in toks])
        row_line.append(n)

    if option is None:
        raise ResultError(f"{p}: no # option line")
    opt = [t.upper() for t in option]
    if len(opt) != 5 or opt[:4] != ["HZ", "S", "RI", "R"] or not _is_number(opt[4]):
        raise ResultError(
            f"{p}: option line '# {' '.join(option)}', expected '# Hz S RI R {z0:g}'")
    if abs(float(opt[4]) - z0) > 1e-9 * z0:
        raise ResultError(f"{p}: reference {opt[4]} ohm, expected {z0:g} ohm")
    if label is None:
        raise ResultError(f"{p}: no !freq column label line")
    if [t.lower() for t in label] != [t.lower() for t in S2P_LABEL]:
        raise ResultError(
            f"{p}: column labels {' '.join(label)}; expected "
            f"{' '.join(S2P_LABEL)} (port order S11 S21 S12 S22)")
    if not rows:
        raise ResultError(f"{p}: no data rows")

    data = np.array(rows)
    f = data[:, 0]
    if f[0] < 0:
        raise ResultError(f"{p}:{row_line[0]}: negative frequency")
    _check_increasing(f, str(p), row_line)
    c = data[:, 1::2] + 1j * data[:, 2::2]          # S11 S21 S12 S22
    s = np.empty((f.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = c.T

    try:
        ntw = skrf.Network(str(p))
    except Exception as exc:  # skrf raises many kinds; all mean "unreadable"
        raise ResultError(f"{p}: scikit-rf cannot read it: {exc}") from None
    if (ntw.nports != 2 or ntw.f.shape != f.shape
            or not np.allclose(ntw.f, f, rtol=1e-12, atol=0)
            or not np.allclose(ntw.s, s, rtol=1e-9, atol=1e-15)
            or not np.allclose(ntw.z0, z0)):
        raise ResultError(f"{p}: scikit-rf and the strict parse disagree")

    if amplifier:
        check_port_order(ntw, f_check, where=str(p))
    return ntw


def check_port_order(ntw: skrf.Network, f_check: float = F_CENTER,
                     where: str = "network") -> None:
    """Raise unless |S21| > |S12| at f_check (an amplifier's forward gain)."""
    i = grid_index(ntw.f, f_check, where)
    s21 = abs(ntw.s[i, 1, 0])
    s12 = abs(ntw.s[i, 0, 1])
    if not s21 > s12:
        raise ResultError(
            f"{where}: |S21| = {s21:.4g} is not above |S12| = {s12:.4g} at "
            f"{f_check:.6g} Hz; ports swapped?")


def read_sparam_wrdata(path, nports: int, *, z0: float = 50.0,
                       x_range: tuple[float, float] | None = None) -> skrf.Network:
    """An N-port from a wrdata file of the .sp vectors S_i_j, column by
    column (S_1_1 S_2_1 ... S_N_1 S_1_2 ... S_N_N), every one complex."""
    p = Path(path)
    if nports < 1:
        raise ResultError(f"{p}: {nports} ports asked for")
    names = [f"S_{i}_{j}" for j in range(1, nports + 1) for i in range(1, nports + 1)]
    d = read_wrdata(p, [(n, "complex") for n in names], x_range=x_range)
    if d.x[0] <= 0:
        raise ResultError(f"{p}: first frequency {d.x[0]:.6g} Hz is not positive")
    s = np.empty((d.x.size, nports, nports), dtype=complex)
    for j in range(nports):
        for i in range(nports):
            s[:, i, j] = d[f"S_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(d.x, unit="hz"), s=s, z0=z0, name=p.name)


# ---------------------------------------------------------------------
# wrdata
# ---------------------------------------------------------------------

_KIND_WIDTH = {"real": 1, "complex": 2}


def _canon(name: str) -> str:
    """Case-blind vector name with v(node) taken as node."""
    s = name.strip().lower()
    m = re.fullmatch(r"v\(([^(),]+)\)", s)
    return m.group(1) if m else s


@dataclass(frozen=True)
class WrData:
    """One wrdata file: its scale and the vectors asked for, by the names asked."""
    path: Path
    x: np.ndarray
    values: dict
    singlescale: bool
    named: bool

    def __getitem__(self, name: str) -> np.ndarray:
        return self.values[name]


def read_wrdata(path, vectors: Sequence[tuple[str, str]], *,
                scale: str = "frequency", require_names: bool = True,
                x_range: tuple[float, float] | None = None) -> WrData:
    """Read an ngspice wrdata file holding exactly the vectors asked for.

    vectors: (name, kind) in file order, kind 'real' or 'complex'.
    scale: the scale name the header must carry (when there is a header).
    require_names: the file must start with a wr_vecnames header line.
    x_range: (lo, hi) the scale must span.
    Both the per-vector and the wr_singlescale layout are read; the column
    count tells them apart (they coincide for one vector).
    """
    p = Path(path)
    if not vectors:
        raise ResultError(f"{p}: no vectors asked for")
    widths = []
    for name, kind in vectors:
        if kind not in _KIND_WIDTH:
            raise ResultError(f"{p}: vector {name!r}: kind {kind!r}, not real/complex")
        widths.append(_KIND_WIDTH[kind])
    n_single = 1 + sum(widths)
    n_multi = sum(1 + w for w in widths)

    lines = _read_lines(p)
    header = None
    rows: list[list[float]] = []
    row_line: list[int] = []
    ncol = None
    for n, line in enumerate(lines, 1):
        where = f"{p}:{n}"
        s = line.strip()
        if not s:
            raise ResultError(f"{where}: blank line (several sweeps in one file?)")
        if s.startswith("#"):
            if header is not None or rows:
                raise ResultError(f"{where}: comment inside the data")
            continue
        toks = s.split()
        if header is None and not rows and not _is_number(toks[0]):
            header = (n, toks)
            continue
        if ncol is None:
            if len(toks) not in (n_single, n_multi):
                raise ResultError(
                    f"{where}: {len(toks)} columns; {len(vectors)} vector(s) "
                    f"{'/'.join(k for _, k in vectors)} take {n_multi}"
                    + (f" or {n_single} (wr_singlescale)" if n_single != n_multi else ""))
            ncol = len(toks)
        elif len(toks) != ncol:
            raise ResultError(f"{where}: {len(toks)} columns, the rows above have {ncol}")
        rows.append([_number(t, where) for t in toks])
        row_line.append(n)

    if not rows:
        raise ResultError(f"{p}: no data rows")
    single = ncol == n_single

    expect = [scale] if single else []
    for (name, _), w in zip(vectors, widths):
        expect += ([] if single else [scale]) + [name] * w
    if header is None:
        if require_names:
            raise ResultError(
                f"{p}: no vector-name header line (the deck must `set wr_vecnames`)")
    else:
        hn, htoks = header
        if [_canon(t) for t in htoks] != [_canon(t) for t in expect]:
            raise ResultError(
                f"{p}:{hn}: header '{' '.join(htoks)}', expected '{' '.join(expect)}'")

    data = np.array(rows)
    x = data[:, 0]
    values = {}
    col = 1
    for (name, _), w in zip(vectors, widths):
        if not single:
            rep = np.flatnonzero(data[:, col - 1] != x)
            if rep.size:
                raise ResultError(
                    f"{p}:{row_line[rep[0]]}: scale column of {name} differs from the first")
        values[name] = (data[:, col] + 1j * data[:, col + 1]) if w == 2 else data[:, col].copy()
        col += w + (0 if single else 1)
    _check_increasing(x, str(p), row_line)
    if x_range is not None:
        check_range(x, x_range[0], x_range[1], str(p))
    return WrData(path=p, x=x, values=values, singlescale=single,
                  named=header is not None)
