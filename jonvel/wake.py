# ---------------------------------------------------------------------
# wake.py    settling times after an edge: tone gain, pin current
# ---------------------------------------------------------------------
"""Times read from a transient on a uniform grid (a linearized run).

    edge(t, v, rising)            the one 50 % crossing of a logic pin
    settle_time(t, v, f, after)   from `after` to the end of the last
                                  1 ns window whose tone amplitude lies
                                  more than 0.5 dB from its settled value
    off_time(t, i, after)         from `after` to the last sample at which
                                  the current is 1 % or more of its mean
                                  over the 1.5 ns before `after`
    peak_mean(t, i, window)       the largest mean of |i| over any window

The settled amplitude is the mean of the windows in the run's last 10 ns,
and it must agree with the 10 ns before within 0.05 dB; a run that ends
still moving gives no figure. Every function raises SettleError rather
than return a time it could not show.
"""

from __future__ import annotations

import numpy as np

from jonvel import twotone

WINDOW = 1e-9          # s, whole periods of every tone read here (1 GHz grid)
STEP = 0.5e-9          # s between window starts
TOLERANCE_DB = 0.5
SETTLED = 10e-9        # s at the end of the run that set the settled value
DRIFT_DB = 0.05        # largest change between the last two SETTLED spans
BEFORE = 1.5e-9        # s before the edge that set the current's on value
FRACTION = 0.01


class SettleError(ValueError):
    """A time that the run does not show."""


def _grid(t) -> np.ndarray:
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 3:
        raise SettleError("no time grid")
    step = t[1] - t[0]
    if step <= 0 or not np.allclose(np.diff(t), step, rtol=0, atol=1e-3 * step):
        raise SettleError("time grid is not uniform and rising (linearize the run)")
    return t


def edge(t, v, rising: bool) -> float:
    """Time of the one crossing of v through half its swing in the given
    direction, linearly interpolated."""
    t = _grid(t)
    v = np.asarray(v, dtype=float)
    low, high = v.min(), v.max()
    if high - low <= 0:
        raise SettleError("the pin never moves")
    level = (low + high) / 2
    above = v >= level
    turns = np.flatnonzero(above[1:] != above[:-1])
    found = [k for k in turns if above[k + 1] == rising]
    name = "rising" if rising else "falling"
    if len(found) != 1:
        raise SettleError(f"{len(found)} {name} crossings of the pin, not one")
    k = found[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def envelope(t, v, f: float, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """(window starts, tone amplitude in V) over [start, stop), windows of
    WINDOW every STEP."""
    t = _grid(t)
    starts = np.arange(start, stop - WINDOW + 1e-15, STEP)
    if len(starts) == 0:
        raise SettleError(f"no {WINDOW * 1e9:g} ns window fits in {start * 1e9:g}-{stop * 1e9:g} ns")
    try:
        amps = np.array([abs(twotone.amplitude(t, v, s, WINDOW, f)) for s in starts])
    except twotone.ToneError as exc:
        raise SettleError(str(exc)) from None
    return starts, amps


def settle_time(t, v, f: float, after: float) -> tuple[float, float]:
    """(time from `after` to settled within TOLERANCE_DB, settled amplitude
    in V) of the tone f in v."""
    t = _grid(t)
    end = t[-1] + (t[1] - t[0])
    if end - after < 2 * SETTLED + WINDOW:
        raise SettleError(f"the run ends {(end - after) * 1e9:.1f} ns after the edge, too soon to settle")
    starts, amps = envelope(t, v, f, after, end)
    last = starts >= end - SETTLED - 1e-15
    before = (starts >= end - 2 * SETTLED - 1e-15) & ~last
    settled = amps[last].mean()
    if settled <= 0 or amps[before].mean() <= 0:
        raise SettleError("no tone at the end of the run")
    drift = 20 * np.log10(settled / amps[before].mean())
    if abs(drift) > DRIFT_DB:
        raise SettleError(f"the tone still moves by {drift:.3f} dB over the run's last "
                          f"{SETTLED * 1e9:g} ns; not settled")
    with np.errstate(divide="ignore"):
        off = np.abs(20 * np.log10(np.maximum(amps, 1e-300) / settled)) > TOLERANCE_DB
    if not off.any():
        return 0.0, float(settled)
    k = np.flatnonzero(off)[-1]
    return float(starts[k] + WINDOW - after), float(settled)


def off_time(t, i, after: float) -> tuple[float, float]:
    """(time from `after` to the last sample at or above FRACTION of the
    on value, on value), the on value being the mean over BEFORE ahead of
    `after`."""
    t = _grid(t)
    i = np.asarray(i, dtype=float)
    ahead = (t >= after - BEFORE) & (t < after)
    if ahead.sum() < 2:
        raise SettleError(f"no samples in the {BEFORE * 1e9:g} ns before the edge")
    on = i[ahead].mean()
    if on <= 0:
        raise SettleError(f"the current before the edge is {on:.3g} A, not a current drawn")
    later = t >= after
    high = np.flatnonzero(later & (np.abs(i) >= FRACTION * on))
    if len(high) == 0:
        return 0.0, float(on)
    k = high[-1]
    if k == len(t) - 1:
        raise SettleError(f"the current is still at {i[k] / on:.3g} of its on value at the end of the run")
    return float(t[k] - after), float(on)


def peak_mean(t, i, window: float) -> float:
    """Largest mean of |i| over a window of the given length slid along the run."""
    t = _grid(t)
    n = int(round(window / (t[1] - t[0])))
    if n < 1 or n > len(t):
        raise SettleError(f"a {window * 1e9:g} ns window does not fit the run")
    i = np.abs(np.asarray(i, dtype=float))
    sums = np.convolve(i, np.ones(n), mode="valid")
    return float(sums.max() / n)
