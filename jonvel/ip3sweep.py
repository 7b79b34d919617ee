# ---------------------------------------------------------------------
# ip3sweep.py    two-tone IIP3 and P1dB of the whole extracted IP
# ---------------------------------------------------------------------
"""python3 -m jonvel.ip3sweep [--workers 3] [--extracted CORE] [--lg 0|1]

The whole IP (rfin to rfout) with the extracted core, between 50 ohm,
on the supply, reference and 20 pH ground of benches/sp.sp, at every
locked corner, in the gain state that --lg drives (0: high gain, the
decks' own). Levels are dBm available from 50 ohm (a tone each for two
tones). Prints the record for runs/ip3_sweep.txt (runs/ip3_sweep_lg.txt
with lg high); runs and logs stay in build/ip3_sweep (build/ip3_sweep_lg).
The exit status is 1 when a figure could not be found or did not settle;
the record is printed whole either way.
"""

from __future__ import annotations

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import Sequence

import numpy as np

from jonvel import ip3, search, spice, stability, twotone
from jonvel.rawio import ResultError, read_wrdata

ROOT = search.ROOT
WORK = ROOT / "build" / "ip3_sweep"
CORNERS = tuple(spice.CORNERS)        # every locked corner

# two tones: one ladder of levels for every corner, each level at two
# settings. The fit takes the longest run of neighbouring levels, each
# passing its checks, where IM3 sits DBC_WINDOW under the tones: further
# down the settings drift apart (0.09-0.25 dB at tt 76-95 dB under the
# tones), further up the seventh and higher orders bend IM3; a level whose
# steps were cut is left out.
# In the window the fifth order still bends it (local slopes 3.02-3.17),
# so a straight-line fit of the levels would read low; each product per
# drive^3 is instead put on a line against the tone power and taken at
# zero power (ip3.limit), which the model does too. Every run holds its
# step (trtol 1000): where ngspice's truncation-error control cut steps,
# the uneven steps read IM3 up to 1.5 dB high at 82 dB under the tones.
# Held, 0.125 ps at 1e-7 read within 0.03 dB of 0.03125 ps at 1e-8 from
# 45 to 70 dB under the tones at tt.
TONE_DBM = tuple(float(p) for p in np.arange(-42.0, -20.0, 3.0))
DBC_WINDOW = (40.0, 70.0)            # IM3 under the tones at a fitted level
FIT_LEVELS = 4                       # fitted levels, at least
TONE_SETTLE = 4e-9                   # s before the first window
TONE_STARTS = (TONE_SETTLE, TONE_SETTLE + twotone.PERIOD)
TONE_STOP = TONE_SETTLE + 2 * twotone.PERIOD
TONE_SETTINGS = {"coarse": (0.25e-12, 1e-7, 1000.0), "fine": (0.125e-12, 1e-8, 1000.0)}
FINER = (0.0625e-12, 1e-8, 1000.0)   # s, reltol, trtol; at the fit's lowest level
CUT_SHARE = 1e-3                     # cut steps a run may hold, share of its grid
FLOOR_DB = 20.0                      # IM3 over the empty bins, at least
LEVEL_DB = 0.05                      # a fitted level's iip3_lvl, fine against coarse
RESIDUAL_MAX = 0.02                  # a level off the line, share of its zero-power value
SETTLED_DB = 0.1                     # the figure's stated tolerance, at most

# one tone: gain from whole-cycle windows after the bias has settled.
# A strong tone shifts the bias for several ns (at -12 dBm, tt, the gain
# fell 0.2 dB from 1-2 ns to 9-10 ns and still falls 0.005 dB/ns at
# 11 ns), so the settle is long.
F0 = 28e9
P1_DBM = np.arange(-30.0, -4.5, 1.0)
P1_SETTLE = 10e-9                    # s
P1_WINDOW = 1e-9                     # s, 28 periods of F0
P1_STOP = P1_SETTLE + 2 * P1_WINDOW
P1_SETTINGS = {"coarse": (0.125e-12, 3e-7), "fine": (0.0625e-12, 1e-7)}
P1_SETTING = "coarse"                # fine reruns the bracket
COMPRESSION_DB = 1.0
GAIN_SETTLED_DB = 0.02               # gain, second window against the first
P1_STEP_DB = 0.2                     # P1dB, fine against coarse
MISSES = 3                           # levels in a row that did not run end the ladder

class SimError(RuntimeError):
    """A run that did not simulate, with the reason."""


class CompressionError(ValueError):
    """A level sweep that does not bracket the 1 dB compression point."""


# ---------------------------------------------------------------------
# spectra and figures
# ---------------------------------------------------------------------
def level_iip3(pin_dbm: float, tones: twotone.Tones) -> float:
    """IIP3 (dBm) at one level with slopes 1 and 3: Pin + (Pfund - Pim3) / 2."""
    return pin_dbm + (ip3.amplitude_to_dbm(tones.fund) - ip3.amplitude_to_dbm(tones.im3)) / 2


@dataclass
class Fit:
    """Straight-line fits of a level set: slopes (dB/dB) and the intercept
    (dBm), or the reason there is none."""
    slope_fund: float
    slope_im3: float
    iip3_dbm: float | None
    reason: str | None = None


def fit(levels_dbm: Sequence[float], tones: Sequence[twotone.Tones]) -> Fit:
    """IIP3 of one setting and window: the smaller tone and the worse IM3
    side at rfout (50 ohm) against the available level of each tone."""
    pin = np.asarray(levels_dbm, dtype=float)
    fund = np.array([ip3.amplitude_to_dbm(t.fund) for t in tones])
    im3 = np.array([ip3.amplitude_to_dbm(t.im3) for t in tones])
    m1, m3 = np.polyfit(pin, fund, 1)[0], np.polyfit(pin, im3, 1)[0]
    try:
        return Fit(float(m1), float(m3), ip3.iip3_dbm_from_tones(pin, fund, im3))
    except ResultError as exc:
        return Fit(float(m1), float(m3), None, str(exc))


def level_faults(pin: float, runs: dict) -> list[str]:
    """What keeps one level out of a fit: a run of either setting that did
    not simulate or had steps cut, IM3 within FLOOR_DB of the empty bins,
    or the settings' iip3_lvl further apart than LEVEL_DB. runs: {(setting,
    pin): Run or None}."""
    faults, got = [], {}
    for setting in TONE_SETTINGS:
        run = runs.get((setting, pin))
        if run is None:
            faults.append(f"{setting} did not simulate")
            continue
        if run.cut > CUT_SHARE * run.grid:
            faults.append(f"{setting} had {run.cut} steps cut")
        tones = run.windows[1]
        over = dbm(tones.im3) - dbm(max(tones.floor, 1e-30))
        if over < FLOOR_DB:
            faults.append(f"{setting} IM3 {over:.1f} dB over the empty bins")
        got[setting] = level_iip3(pin, tones)
    if len(got) == len(TONE_SETTINGS):
        apart = got["fine"] - got["coarse"]
        if abs(apart) > LEVEL_DB:
            faults.append(f"fine {apart:+.3f} dB against coarse")
    return faults


def choose(levels: Sequence[float], runs: dict) -> tuple[list[float] | None, list[str]]:
    """(the longest run of neighbouring levels, FIT_LEVELS or more, among
    those whose fine run, second window, holds IM3 DBC_WINDOW under the
    tones, each passing level_faults, else None; a line for each level
    left out and for each reason there is none). A fine run that did not
    simulate inside the window's span is a fault of that level. Of two
    runs as long, the lower one is taken: less of the higher orders."""
    levels = sorted(float(p) for p in levels)
    inside = [p for p in levels if runs.get(("fine", p)) is not None
              and DBC_WINDOW[0] <= runs[("fine", p)].windows[1].dbc <= DBC_WINDOW[1]]
    if not inside:
        return None, [f"no level holds IM3 {DBC_WINDOW[0]:g}-{DBC_WINDOW[1]:g} dB under the tones"]
    span = [p for p in levels if inside[0] <= p <= inside[-1]]
    faults = {p: level_faults(p, runs) for p in span}
    reasons = [f"{p:g} dBm {f}" for p in span for f in faults[p]]
    best, run = [], []
    for p in span:
        run = [] if faults[p] else run + [p]
        if len(run) > len(best):
            best = run
    if len(best) < FIT_LEVELS:
        reasons.append(f"{len(best)} neighbouring levels {DBC_WINDOW[0]:g}-{DBC_WINDOW[1]:g} dB under the tones "
                       f"pass the checks, need {FIT_LEVELS}")
        return None, reasons
    return best, [f"{line}; left out of the fit" for line in reasons]


@dataclass
class Limit:
    """The zero-power IIP3 of a level set (dBm), its lines' largest
    residual and IM3's bend at the highest level (dB)."""
    iip3_dbm: float
    residual: float
    bend_db: float


def small_signal(levels_dbm: Sequence[float], tones: Sequence[twotone.Tones]) -> Limit:
    """IIP3 of one setting and window: each tone's gain and each IM3 side
    per EMF^3 on a line against the tone power (ip3.limit), at zero power;
    the smaller gain and the worse side."""
    emfs = [2 * ip3.dbm_to_amplitude(p) for p in levels_dbm]
    coefs = [twotone.coefficients(twotone.source_tones(e), t) for e, t in zip(emfs, tones)]
    powers = [e * e for e in emfs]
    lines = {"gain": [ip3.limit(powers, [c.gain[k] for c in coefs]) for k in (0, 1)],
             "im3": [ip3.limit(powers, [c.im3[k] for c in coefs]) for k in (0, 1)]}
    gain = min(abs(line.zero) for line in lines["gain"])
    im3 = max(abs(line.zero) for line in lines["im3"])
    residual = max(line.residual for group in lines.values() for line in group)
    bend = max(abs(line.bend_db(max(powers))) for line in lines["im3"])
    return Limit(ip3.amplitude_to_dbm(ip3.intercept_amplitude(gain, im3) / 2), residual, bend)


def p1db(levels_dbm: Sequence[float], gains_db: Sequence[float | None]) -> tuple[float, int]:
    """(input 1 dB compression point in dBm, index of the first level
    past it), interpolated linearly between two neighbouring levels.

    gains_db: transducer gain at each level, None for a level that did not
    run; the first level gives the small-signal gain. Every level up to
    the one past the point must have run, else CompressionError.
    """
    levels = [float(x) for x in levels_dbm]
    if len(levels) != len(gains_db) or len(levels) < 2:
        raise CompressionError("one gain per level, two levels or more")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise CompressionError("levels must rise")
    if gains_db[0] is None:
        raise CompressionError(f"the lowest level, {levels[0]:g} dBm, did not run: no small-signal gain")
    drops = []
    for level, gain in zip(levels, gains_db):
        if gain is None:
            raise CompressionError(f"{level:g} dBm did not run before the gain had fallen "
                                   f"{COMPRESSION_DB:g} dB: not bracketed")
        drops.append(gains_db[0] - gain)
        if drops[-1] > COMPRESSION_DB:
            break
    else:
        raise CompressionError(f"the gain fell {max(drops):.2f} dB at most up to {levels[-1]:g} dBm: "
                               "not bracketed")
    k = len(drops) - 1
    d0, d1 = drops[k - 1], drops[k]
    return levels[k - 1] + (COMPRESSION_DB - d0) / (d1 - d0) * (levels[k] - levels[k - 1]), k


PENDING = object()


def ladder_done(gains: Sequence) -> bool:
    """Whether a rising level sweep can stop: its gains so far (PENDING,
    None for not run, or dB) hold the point, or the lowest level or MISSES
    levels in a row did not run."""
    if not gains or gains[0] is PENDING:
        return False
    if gains[0] is None:
        return True
    misses = 0
    for gain in gains:
        if gain is PENDING:
            return False
        if gain is None:
            misses += 1
            if misses >= MISSES:
                return True
            continue
        misses = 0
        if gains[0] - gain > COMPRESSION_DB:
            return True
    return True


def figures(text: str) -> dict[str, float]:
    """`name = value` lines of a run's output."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text)}


# ---------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------
def ngspice(folder: Path, deck: str, text: str, timeout: float = 1800) -> None:
    try:
        spice.run(folder, deck, text, timeout)
    except spice.SpiceError as exc:
        raise SimError(str(exc)) from None


@dataclass
class Run:
    """One two-tone run: rfout's tones in the first and second window, and
    the steps ngspice cut below the maximum, against the grid's count."""
    windows: tuple[twotone.Tones, twotone.Tones]
    cut: int
    grid: int


def two_tone(folder: Path, header: str, ip: Path, setting: str, pin: float, params: dict) -> Run:
    """One two-tone run; setting is a key of TONE_SETTINGS or "finer"."""
    step, reltol, trtol = FINER if setting == "finer" else TONE_SETTINGS[setting]
    text = twotone.deck(header, str(ip), (step, reltol, trtol), 2 * ip3.dbm_to_amplitude(pin), stop=TONE_STOP,
                        **params)
    ngspice(folder, "tones.sp", text)
    try:
        cut = twotone.extra_points((folder / "tones.log").read_text(), step, TONE_STOP)
        return Run(twotone.read(folder / "tones.txt", TONE_STARTS)["rfout"], cut, int(round(TONE_STOP / step)))
    except (twotone.ToneError, ResultError, OSError) as exc:
        raise SimError(str(exc)) from None


def one_tone(folder: Path, header: str, ip: Path, setting: str, pin: float, params: dict) -> tuple[float, float]:
    """Transducer gain (dB) at F0 in the two windows after P1_SETTLE."""
    step, reltol = P1_SETTINGS[setting]
    text = spice.bench("onetone", header, str(ip), vemf=2 * ip3.dbm_to_amplitude(pin), f0=F0, step=step,
                       stop=P1_STOP, reltol=f"{reltol:.3g}", **params)
    ngspice(folder, "tone.sp", text)
    try:
        data = read_wrdata(folder / "tone.txt", [("v(rfout)", "real")], scale="time")
        if data.x[-1] < P1_STOP - 1e-15:
            raise ResultError(f"run ends at {data.x[-1] * 1e9:.3f} ns")
        out = [abs(twotone.amplitude(data.x, data["v(rfout)"], P1_SETTLE + k * P1_WINDOW, P1_WINDOW, F0))
               for k in (0, 1)]
        return tuple(ip3.amplitude_to_dbm(a) - pin for a in out)
    except (ResultError, twotone.ToneError) as exc:
        raise SimError(str(exc)) from None


def attempt(function, *args):
    """(result, None) or (None, reason)."""
    try:
        return function(*args), None
    except SimError as exc:
        return None, str(exc)


def digest_of(folder: Path) -> str:
    digest = hashlib.sha256()
    for path in sorted(folder.iterdir()):
        if path.is_file():
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def shown(path: Path) -> str:
    """path relative to the checkout where it lies inside it."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_state(extracted: Path) -> tuple[str, str]:
    """(the checkout's commit and the circuit files changed since, the
    extracted core's digest) for a record's first lines"""
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "benches", "jonvel"], cwd=ROOT,
                           capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in dirty if line.strip())
    state = f"commit {rev}" + (f", changed since: {' '.join(changed)}" if changed else "")
    return state, hashlib.sha256(Path(extracted).read_bytes()).hexdigest()[:12]


def provenance(argv, workers, extracted, ip_digest) -> list[str]:
    state, core = run_state(extracted)
    made = "make ip3-sweep, " if os.environ.get("MAKELEVEL") else ""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# generated by {made}python3 -m jonvel.ip3sweep {' '.join(argv)} on {date}",
            f"# ip/jonvel.sp with the core extracted ({shown(extracted)}, sha256 {core}) in place of "
            f"ip/jonvel_core.sp ({state}; the run's ip/ sha256 {ip_digest})",
            f"# ngspice one thread a run, {workers} runs at once; rfin from 50 ohm, rfout into 50 ohm; "
            "supply (1 nH, 0.5 ohm), iref 1 mA and 20 pH between the grounds as in benches/sp.sp"]


# ---------------------------------------------------------------------
# the record
# ---------------------------------------------------------------------
def dbm(a: float) -> float:
    return ip3.amplitude_to_dbm(abs(a))


def two_tone_record(corner, levels, runs, finer, out) -> float | None:
    """Table, window and checks of one corner's two-tone ladder; the
    settled IIP3 or None. runs: {(setting, pin): (Run or None, error)};
    finer: (pin, (Run or None, error)) at the fit's lowest level, or None."""
    rows = [(s, p, runs[(s, p)]) for s in TONE_SETTINGS for p in levels]
    if finer is not None:
        rows.append(("finer", finer[0], finer[1]))
    for setting, pin, (got, error) in rows:
        if got is None:
            out.append(f"{corner:8s} {setting:7s} {pin:8.2f}  did not simulate: {error}")
            continue
        t = got.windows[1]
        out.append(f"{corner:8s} {setting:7s} {pin:8.2f} {dbm(t.f1):9.3f} {dbm(t.f2):9.3f} {dbm(t.lo):9.3f} "
                   f"{dbm(t.hi):9.3f} {dbm(max(t.floor, 1e-30)):9.2f} {dbm(t.fund) - dbm(t.im3):8.2f} "
                   f"{level_iip3(pin, t):8.3f} {got.cut:5d}")

    ran = {key: got for key, (got, _) in runs.items()}
    fine = [(p, ran[("fine", p)]) for p in levels if ran.get(("fine", p)) is not None]
    slopes = [f"{(dbm(b.windows[1].im3) - dbm(a.windows[1].im3)) / (q - p):.3f}"
              for (p, a), (q, b) in zip(fine, fine[1:])]
    out.append(f"{corner}: IM3 slopes between neighbouring levels (fine): {' '.join(slopes)}")
    window, passed = choose(levels, ran)
    out.extend(f"{corner}: {line}" for line in passed)
    if window is None:
        out.append(f"{corner}: no IIP3, the levels {DBC_WINDOW[0]:g}-{DBC_WINDOW[1]:g} dB under the tones "
                   "do not pass the checks")
        return None

    limits = {(s, w): small_signal(window, [ran[(s, p)].windows[w] for p in window])
              for s in TONE_SETTINGS for w in (0, 1)}
    for (setting, w), got in limits.items():
        if setting == "coarse" and w == 0:
            continue
        where = f"{corner} {setting}, {'first' if w == 0 else 'second'} window:"
        out.append(f"{where:32s} IIP3 {got.iip3_dbm:+.3f} dBm at zero power; lines' residual {got.residual:.4f}, "
                   f"IM3 bent {got.bend_db:.2f} dB at {window[-1]:g} dBm")
    straight = fit(window, [ran[("fine", p)].windows[1] for p in window])
    if straight.iip3_dbm is not None:
        out.append(f"{corner}: for comparison, straight lines through the same levels: slopes "
                   f"{straight.slope_fund:.3f} and {straight.slope_im3:.3f} dB/dB, IIP3 {straight.iip3_dbm:+.2f} dBm")
    figure, first, coarse = limits[("fine", 1)], limits[("fine", 0)], limits[("coarse", 1)]
    lowest = window[0]
    if finer is None or finer[0] != lowest or finer[1][0] is None:
        out.append(f"{corner}: no IIP3, no finer run at {lowest:g} dBm")
        return None
    held = finer[1][0]
    in_finer = level_iip3(lowest, held.windows[1]) - level_iip3(lowest, ran[("fine", lowest)].windows[1])
    in_time, in_step = figure.iip3_dbm - first.iip3_dbm, figure.iip3_dbm - coarse.iip3_dbm
    tolerance = max(abs(in_time), abs(in_step), abs(in_finer))
    each = [level_iip3(p, ran[("fine", p)].windows[1]) for p in window]
    dbcs = [ran[("fine", p)].windows[1].dbc for p in window]
    apart = [level_iip3(p, ran[("fine", p)].windows[1]) - level_iip3(p, ran[("coarse", p)].windows[1])
             for p in window]
    out.append(f"{corner}: IIP3 {figure.iip3_dbm:+.2f} dBm +- {tolerance:.2f} dB (fine, second window, "
               f"{window[0]:g} to {window[-1]:g} dBm, IM3 {min(dbcs):.1f} to {max(dbcs):.1f} dB under the tones); "
               f"{in_time:+.3f} dB against the first window, {in_step:+.3f} dB against coarse, at {lowest:g} dBm "
               f"finer against fine {in_finer:+.3f} dB ({held.cut} steps cut); the tolerance is the largest of "
               f"the three (limit {SETTLED_DB:g})")
    out.append(f"{corner}: iip3_lvl (fine) {max(each):+.2f} to {min(each):+.2f} dBm; fine against coarse at "
               f"the fitted levels {min(apart):+.3f} to {max(apart):+.3f} dB (limit {LEVEL_DB:g})")
    failed = []
    if tolerance > SETTLED_DB:
        failed.append(f"tolerance {tolerance:.3f} dB")
    if figure.residual > RESIDUAL_MAX:
        failed.append(f"levels off their line by {figure.residual:.3f} (limit {RESIDUAL_MAX:g})")
    if held.cut > CUT_SHARE * held.grid:
        failed.append("finer run's steps cut")
    if failed:
        out.append(f"{corner}: IIP3 not settled ({', '.join(failed)})")
        return None
    return figure.iip3_dbm


def p1db_record(corner, ladder, check, out) -> float | None:
    """Table and bracket of one corner's one-tone ladder; P1dB or None."""
    levels = sorted(ladder)
    gains = [ladder[p][0][1] if ladder[p][0] is not None else None for p in levels]
    small = gains[0] if gains else None
    for pin, gain in zip(levels, gains):
        got, error = ladder[pin]
        if got is None:
            out.append(f"{corner:8s} {pin:8.2f}  did not simulate: {error}")
            continue
        drop = small - gain if small is not None else float("nan")
        out.append(f"{corner:8s} {pin:8.2f} {pin + gain:9.3f} {gain:8.3f} {drop:8.3f} {got[1] - got[0]:+9.4f}")
    above = [p for p in P1_DBM if p not in ladder]
    if above:
        out.append(f"{corner}: levels {above[0]:g} to {above[-1]:g} dBm not run, the ladder had stopped")

    try:
        point, k = p1db(levels, gains)
    except CompressionError as exc:
        out.append(f"{corner}: no P1dB, {exc}")
        return None
    bracket = tuple(sorted({levels[0], levels[k - 1], levels[k]}))
    drift = max(abs(ladder[p][0][1] - ladder[p][0][0]) for p in bracket)
    out.append(f"{corner}: P1dB {point:+.2f} dBm between {levels[k - 1]:g} and {levels[k]:g} dBm "
               f"({P1_SETTING}), output {point + small - COMPRESSION_DB:+.2f} dBm; small-signal gain "
               f"{small:.3f} dB at {levels[0]:g} dBm; largest window drift at these levels {drift:.4f} dB "
               f"(limit {GAIN_SETTLED_DB:g})")
    fine = [check.get(p, (None, "not run"))[0] for p in bracket]
    if None in fine:
        reasons = [f"{p:g} dBm: {check.get(p, (None, 'not run'))[1]}" for p, g in zip(bracket, fine) if g is None]
        out.append(f"{corner}: no fine check of P1dB ({'; '.join(reasons)})")
        return None
    try:
        again, _ = p1db(bracket, [g[1] for g in fine])
    except CompressionError as exc:
        out.append(f"{corner}: fine setting does not hold the bracket ({exc})")
        return None
    out.append(f"{corner}: fine setting at {', '.join(f'{p:g}' for p in bracket)} dBm: gains "
               f"{', '.join(f'{g[1]:.3f}' for g in fine)} dB, P1dB {again:+.2f} dBm, "
               f"{point - again:+.3f} dB against fine (limit {P1_STEP_DB:g})")
    failed = []
    if drift > GAIN_SETTLED_DB:
        failed.append("time")
    if abs(point - again) > P1_STEP_DB:
        failed.append("step and tolerance")
    if failed:
        out.append(f"{corner}: P1dB not settled ({', '.join(failed)})")
        return None
    return point


def model_run(work, corner, extracted, workers):
    """(figures, exit status, its output) of the model at one corner."""
    folder = work / f"model_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    command = [sys.executable, "-m", "jonvel.modelbench", "--corner", corner, "--netlist", shown(extracted),
               "--out", str(folder.relative_to(ROOT)), "--workers", str(workers)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        return {}, None, "no result in 3600 s"
    text = done.stdout + done.stderr
    work.mkdir(parents=True, exist_ok=True)
    (work / f"model_{corner}.log").write_text(text)
    return figures(done.stdout), done.returncode, text


def sweep(argv, workers, extracted, lg: int = 0) -> int:
    work = WORK.with_name(WORK.name + ("_lg" if lg else ""))
    params = {"lg": lg}
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    ip = stability.copy_ip(work, 0.0, extracted)
    ip_digest = digest_of(ip.parent)
    twotone.check_ip(ip.read_text())
    print("\n".join(provenance(argv, workers, extracted, ip_digest)), flush=True)
    print(f"# gain state: lg {'high, low gain' if lg else 'low, high gain'}", flush=True)
    headers = {c: search.header(search.CORNERS[c]) for c in CORNERS}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        # two tones: both settings at every level of the ladder
        def tones_job(c, setting, pin):
            return pool.submit(attempt, two_tone, work / c / f"tones_{setting}_{pin:g}", headers[c], ip,
                               setting, pin, params)
        tones = {(c, s, p): tones_job(c, s, p) for c in CORNERS for s in TONE_SETTINGS for p in TONE_DBM}

        # one tone: rising ladders, both corners in step, each stopped once it holds the point
        def tone_job(c, setting, pin):
            return pool.submit(attempt, one_tone, work / c / f"tone_{setting}_{pin:g}", headers[c], ip,
                               setting, float(pin), params)
        ladder = {(c, float(p)): tone_job(c, P1_SETTING, p) for p in P1_DBM for c in CORNERS}
        check = {(c, float(P1_DBM[0])): tone_job(c, "fine", P1_DBM[0]) for c in CORNERS}
        open_corners = set(CORNERS)
        while open_corners:
            for c in sorted(open_corners):
                states = [ladder[(c, float(p))] for p in P1_DBM]
                gains = [PENDING if not j.done() else (None if j.cancelled() or j.result()[0] is None
                                                       else j.result()[0][1]) for j in states]
                if ladder_done(gains):
                    for p in P1_DBM:
                        ladder[(c, float(p))].cancel()
                    open_corners.discard(c)
            if open_corners:
                wait([j for (c, _), j in ladder.items() if c in open_corners and not j.done()],
                     return_when=FIRST_COMPLETED)
        ladder = {k: j.result() for k, j in ladder.items() if not j.cancelled()}

        # fine reruns of each bracket
        for c in CORNERS:
            levels = sorted(p for cc, p in ladder if cc == c)
            try:
                _, k = p1db(levels, [ladder[(c, p)][0][1] if ladder[(c, p)][0] else None for p in levels])
            except CompressionError:
                continue
            for p in levels[k - 1:k + 1]:
                if (c, p) not in check:
                    check[(c, p)] = tone_job(c, "fine", p)
        tones = {k: j.result() for k, j in tones.items()}

        # finer at the lowest level of each corner's fit
        finer = {}
        for c in CORNERS:
            window, _ = choose(TONE_DBM, {(s, p): got for (cc, s, p), (got, _) in tones.items() if cc == c})
            if window is not None:
                finer[c] = (window[0], tones_job(c, "finer", window[0]))
        check = {k: j.result() for k, j in check.items()}
        finer = {c: (p, j.result()) for c, (p, j) in finer.items()}

    out, found = [], {}
    out.append("")
    out.append(f"# two tones {twotone.F1 / 1e9:g} and {twotone.F2 / 1e9:g} GHz (1 GHz apart), each at pin_dbm; "
               f"IM3 at {twotone.IM_LO / 1e9:g} and {twotone.IM_HI / 1e9:g} GHz; output dBm into 50 ohm at rfout "
               f"from the 2 ns window after {TONE_STARTS[1] * 1e9:g} ns (the one after "
               f"{TONE_STARTS[0] * 1e9:g} ns for the time check); floor_dbm: the largest of the empty bins "
               f"({', '.join(f'{f / 1e9:g}' for f in twotone.EMPTY)} GHz); cut: time steps ngspice cut below the "
               f"maximum (a run may hold {CUT_SHARE:.1%} of its grid)")
    out.append("# settings, each with its step held (trtol 1000): "
               + ", ".join(f"{s} {v[0] * 1e12:g} ps reltol {v[1]:g}" for s, v in TONE_SETTINGS.items())
               + f", finer {FINER[0] * 1e12:g} ps reltol {FINER[1]:g} at the fit's lowest level; the fit takes "
               f"the longest run of neighbouring levels where IM3 sits {DBC_WINDOW[0]:g}-{DBC_WINDOW[1]:g} dB "
               f"under the tones (fine, second window), {FIT_LEVELS} or more, each with IM3 {FLOOR_DB:g} dB over the empty bins and its iip3_lvl "
               f"within {LEVEL_DB:g} dB between the settings; each tone's gain and each IM3 side per EMF^3 go on a "
               f"line against the tone power, and the IIP3 is theirs at zero power (smaller tone, worse side); "
               f"iip3_lvl is Pin + dBc / 2")
    out.append(f"{'corner':8s} {'setting':7s} {'pin_dbm':>8s} {'p27.5':>9s} {'p28.5':>9s} {'p26.5':>9s} "
               f"{'p29.5':>9s} {'floor_dbm':>9s} {'im3_dbc':>8s} {'iip3_lvl':>8s} {'cut':>5s}")
    for c in CORNERS:
        runs = {(s, p): v for (cc, s, p), v in tones.items() if cc == c}
        found[(c, "sweep")] = two_tone_record(c, TONE_DBM, runs, finer.get(c), out)

    out.append("")
    suffix = "_lo" if lg else ""
    out.append(f"# the model: python3 -m jonvel.modelbench --corner C --netlist {shown(extracted)} "
               f"--out {(work / 'model_C').relative_to(ROOT)} --workers {workers}, after the runs above; "
               f"its figures of this state (iip3{suffix}_dbm and beside it)")
    models = {}
    for c in CORNERS:
        figs, status, text = model_run(work, c, extracted, workers)
        models[c] = figs
        quoted = ", ".join(f"{name} {figs[name]:+.2f}" for name in
                           (f"iip3{suffix}_dbm", f"iip3{suffix}_inphase_dbm", f"iip3{suffix}_ip_dbm",
                            f"iip3{suffix}_stage1_dbm", "iip3_stage2_dbv", f"g1{suffix}_db")
                           if name in figs)
        out.append(f"{c}: exit {status}; {quoted or 'no figures'}")
        lines = text.splitlines()
        out.extend(f"  {ln.strip()}" for ln in lines if model_line(ln, bool(lg)))
        if status != 0:
            out.extend(f"  {ln}" for ln in lines if ln.startswith("model:"))
        found[(c, "model")] = figs.get(f"iip3{suffix}_dbm") if status == 0 else None

    out.append("")
    out.append(f"# one tone at {F0 / 1e9:g} GHz, pin_dbm available; gain_db: the {F0 / 1e9:g} GHz bin at rfout "
               f"(50 ohm) against pin, window {P1_SETTLE * 1e9:g}-{(P1_SETTLE + P1_WINDOW) * 1e9:g} ns against "
               f"{(P1_SETTLE + P1_WINDOW) * 1e9:g}-{P1_STOP * 1e9:g} ns ({F0 * P1_WINDOW:g} periods each); "
               f"{P1_SETTING} setting; drop_db from the gain at the lowest level; drift_db: second window less "
               f"first; the ladder rises in 1 dB steps and stops once the gain has fallen more than "
               f"{COMPRESSION_DB:g} dB")
    out.append(f"{'corner':8s} {'pin_dbm':>8s} {'pout_dbm':>9s} {'gain_db':>8s} {'drop_db':>8s} {'drift_db':>9s}")
    for c in CORNERS:
        runs = {p: v for (cc, p), v in ladder.items() if cc == c}
        found[(c, "p1db")] = p1db_record(c, runs, {p: v for (cc, p), v in check.items() if cc == c}, out)

    out.append("")
    for c in CORNERS:
        sweep_, model_, point = found[(c, "sweep")], found[(c, "model")], found[(c, "p1db")]
        ip_ = models[c].get(f"iip3{suffix}_ip_dbm")
        line = f"{c + ':':9s}" + (f"IIP3 sweep {sweep_:+.2f} dBm" if sweep_ is not None else "IIP3 sweep not found")
        line += f", IIP3 model {model_:+.2f} dBm" if model_ is not None else ", IIP3 model not found"
        notes = []
        if sweep_ is not None and model_ is not None:
            notes.append(f"model less sweep {model_ - sweep_:+.2f} dB")
        if sweep_ is not None and ip_ is not None:
            notes.append(f"the model's whole-IP figure {ip_:+.2f} dBm, {ip_ - sweep_:+.2f} dB")
        line += f" ({'; '.join(notes)})" if notes else ""
        line += f"; P1dB {point:+.2f} dBm" if point is not None else "; P1dB not found"
        out.append(line)
    print("\n".join(out))
    return 1 if any(v is None for v in found.values()) else 0


def model_line(line: str, low: bool) -> bool:
    """Whether a line of the model's output belongs in the record: its
    level sets, fits and IIP3 terms of the state."""
    if "dB under the tones" in line or "intercept" in line:
        return ("low gain" in line) == low or "stage 2" in line
    return False


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.ip3sweep")
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--extracted", default="build/extracted/jonvel_core.spice",
                    help="extracted core netlist in place of ip/jonvel_core.sp")
    ap.add_argument("--lg", type=int, choices=(0, 1), default=0, help="gain-step pin: 0 high gain, 1 low gain")
    args = ap.parse_args(argv)
    extracted = Path(args.extracted).resolve()
    if not extracted.is_file():
        raise SystemExit(f"{args.extracted}: no extracted core")
    return sweep(argv, max(1, args.workers), extracted, args.lg)


if __name__ == "__main__":
    sys.exit(main())
