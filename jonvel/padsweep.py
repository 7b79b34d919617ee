# ---------------------------------------------------------------------
# padsweep.py    bare IP against shunt capacitance at rfin, rfout
# ---------------------------------------------------------------------
"""python3 -m jonvel.padsweep [--workers 2] [--extracted CORE] [--lg 0|1]

The IP as built (ip/ copied once, its core replaced by the extracted
netlist) through benches/sp.sp and benches/noise.sp at the locked corners,
with a shunt capacitor at one RF port: cpad_in from rfin to vssi (the
benches' gin) or cpad_out from rfout to vss (node 0), over CAPS. The 0 fF
run serves both ports. Runs and logs stay in build/pad_sweep (build/pad_sweep_lg
with lg high).

For each port and corner the record states the largest capacitance at
which, and at every step below which, each locked row is met (LOCKED,
limits from signoff/jonvel.limits.toml), and the same with S11 and S22 at
MATCH_DB or better; the rows missed at the next step bind. With --lg 1
the benches run with lg high (low gain) and the rows are the gain step's
own (LOW, limits from signoff/jonvel.toml), judged on the same figures. A run that gave
no figures is never a pass: where it decides a pick there is none, and
the exit status is 1 whenever a run failed.
"""

from __future__ import annotations

import argparse
import math
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from jonvel import post, ratings, search, spice, stability
from jonvel.ip3sweep import digest_of, run_state, shown
from jonvel.rawio import ResultError

ROOT = search.ROOT
WORK = ROOT / "build" / "pad_sweep"
LOCK = ROOT / "signoff" / "jonvel.limits.toml"
OWN = ROOT / "signoff" / "jonvel.toml"

CAPS = np.arange(0, 121, 10) * 1e-15          # F
PORTS = {"rfin": "cpad_in", "rfout": "cpad_out"}
BENCHES = ("sp", "noise")

# locked rows judged here, in the record's column order; K and |Delta|
# must stay strictly above and below 1
LOCKED = ("s21", "nf", "s11", "s22", "k", "delta")
STRICT = ("k", "delta")
MATCH_DB = -10.0                              # the re-centred matches' aim
MATCH_ROWS = ("s11", "s22")
# low gain (lg high): the gain step's rows, by the sp and noise figures
# they judge (the step bench's lo_ figures are the sp bench's with lg high)
LOW = {"s11": "gs_s11", "s22": "gs_s22", "k": "gs_k", "delta": "gs_delta", "nf": "gs_nf"}


class SimError(RuntimeError):
    """A case that gave no figures, with the reason."""


# ---------------------------------------------------------------------
# limits and corners from the lock
# ---------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    name: str
    figure: str           # the figure's name in jonvel.post's output
    bound: float
    sense: str            # "min" or "max"
    strict: bool = False

    def met(self, value: float) -> bool:
        if self.sense == "min":
            return value > self.bound if self.strict else value >= self.bound
        return value < self.bound if self.strict else value <= self.bound

    def text(self) -> str:
        sign = {("min", False): ">=", ("min", True): ">", ("max", False): "<=", ("max", True): "<"}
        return f"{self.name} {sign[(self.sense, self.strict)]} {self.bound:g}"


def locked_rows(path=LOCK) -> list[Row]:
    """The LOCKED rows as the lock gives them."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    rows = []
    for name in LOCKED:
        spec = specs.get(name)
        if spec is None or ("min" in spec) == ("max" in spec):
            raise SystemExit(f"{path}: no row {name} with one bound")
        bench, figure = spec["figure"].split(".", 1)
        if bench not in BENCHES:
            raise SystemExit(f"{path}: row {name} is judged on bench {bench}, not sp or noise")
        sense = "min" if "min" in spec else "max"
        rows.append(Row(name, figure, float(spec[sense]), sense, name in STRICT))
    return rows


def low_gain_rows(path=OWN) -> list[Row]:
    """The gain step's rows of LOW as signoff/jonvel.toml gives them."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    rows = []
    for name, own in LOW.items():
        spec = specs.get(own)
        if spec is None or ("min" in spec) == ("max" in spec):
            raise SystemExit(f"{path}: no row {own} with one bound")
        figure = spec["figure"].split(".", 1)[1]
        figure = figure[3:] if figure.startswith("lo_") else figure
        sense = "min" if "min" in spec else "max"
        rows.append(Row(name, figure, float(spec[sense]), sense, name in STRICT))
    return rows


def match_rows(rows: list[Row]) -> list[Row]:
    """rows with S11 and S22 tightened to MATCH_DB."""
    return [Row(r.name, r.figure, min(r.bound, MATCH_DB), r.sense, r.strict) if r.name in MATCH_ROWS else r
            for r in rows]


def locked_corners(path=LOCK) -> list[str]:
    """The lock's corner names, each checked against search.CORNERS, which
    writes the models header."""
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    for corner in corners:
        plan = search.CORNERS.get(corner["name"])
        want = {key: corner.get(key, "typ") for key in ("res", "cap", "hbt")}
        want.update(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"])
        if plan is None or any(plan[key] != value for key, value in want.items()):
            raise SystemExit(f"{path}: corner {corner['name']} differs from jonvel.search.CORNERS")
    if not corners:
        raise SystemExit(f"{path}: no corners")
    return [corner["name"] for corner in corners]


# ---------------------------------------------------------------------
# the pick
# ---------------------------------------------------------------------
@dataclass
class Pick:
    """The largest capacitance (F) met at it and at every step below, or
    None; the rows missed at the next step (`binds`, at `next_cap`); or
    the failed run (`failed`, at `next_cap`) that leaves it open."""
    cap: float | None
    next_cap: float | None = None
    binds: tuple[str, ...] = ()
    failed: str | None = None
    recovers: bool = False


def misses(figs: dict | None, rows: list[Row]) -> list[str] | None:
    """Names of the rows missed, or None when a figure is absent or not finite."""
    if figs is None:
        return None
    missed = []
    for row in rows:
        value = figs.get(row.figure)
        if value is None or not math.isfinite(value):
            return None
        if not row.met(value):
            missed.append(row.name)
    return missed


def largest(table: dict, rows: list[Row]) -> Pick:
    """The pick over table {cap: figures or None}, read in rising capacitance."""
    caps = sorted(table)
    if not caps:
        return Pick(None, failed="no runs")
    pick = None
    for k, cap in enumerate(caps):
        missed = misses(table[cap], rows)
        if missed is None:
            return Pick(pick, cap, failed="no figures" if table[cap] is None else "a figure missing")
        if missed:
            later = [misses(table[c], rows) for c in caps[k + 1:]]
            return Pick(pick, cap, tuple(missed), recovers=any(m == [] for m in later))
        pick = cap
    return Pick(pick)


# ---------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------
def case_figures(folder: Path, ip: Path, corner: str, param: str | None, cap: float, lg: int = 0) -> dict:
    """Figures of both benches for one case, each run in a folder of its own."""
    params = ({param: cap} if param else {}) | {"lg": lg}
    for bench in BENCHES:
        run = folder / bench
        shutil.rmtree(run, ignore_errors=True)
        try:
            spice.run(run, f"{bench}.sp", ratings.deck(bench, corner, params, ip=ip))
        except (spice.SpiceError, RuntimeError) as exc:
            raise SimError(f"{bench}: {exc}") from None
    return read_figures(folder)


def read_figures(folder: Path) -> dict:
    """jonvel.post's figures of a case's sp/ and noise/ runs; SimError if
    a result is missing, cut off or short of a band."""
    try:
        return {**post.sp_figures(folder / "sp", "sp.log"), **post.noise_figures(folder / "noise")}
    except ResultError as exc:
        raise SimError(str(exc)) from None


def attempt(*args):
    """(figures, None) or (None, reason)."""
    try:
        return case_figures(*args), None
    except SimError as exc:
        return None, str(exc)


def run_cases(ip: Path, corners: list[str], workers: int, lg: int = 0, work: Path = WORK) -> dict:
    """{(corner, port or None, cap): (figures, error)}; port None is the 0 fF run."""
    cases = [(c, None, 0.0) for c in corners]
    cases += [(c, port, float(cap)) for c in corners for port in PORTS for cap in CAPS if cap > 0]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        for corner, port, cap in cases:
            folder = work / corner / f"{port or 'bare'}_{cap * 1e15:g}fF"
            jobs[(corner, port, cap)] = pool.submit(attempt, folder, ip, corner, PORTS.get(port), cap, lg)
        return {key: job.result() for key, job in jobs.items()}


def port_table(results: dict, corner: str, port: str) -> dict:
    """{cap: figures or None} of one port at one corner, the 0 fF run included."""
    table = {0.0: results[(corner, None, 0.0)][0]}
    table.update({cap: figs for (c, p, cap), (figs, _) in results.items() if c == corner and p == port})
    return table


# ---------------------------------------------------------------------
# the record
# ---------------------------------------------------------------------
def provenance(target, module, argv, workers, extracted, ip_digest, corners) -> list[str]:
    """The record's first lines: command, date, circuit and corners."""
    state, core = run_state(extracted)
    made = f"make {target}, " if os.environ.get("MAKELEVEL") else ""
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# generated by {made}python3 -m {module} {' '.join(argv)} on {date}",
            f"# ip/jonvel.sp with the core extracted ({shown(extracted)}, sha256 {core}) in place of "
            f"ip/jonvel_core.sp ({state}; the run's ip/ sha256 {ip_digest})",
            f"# corners {', '.join(corners)} (signoff/jonvel.limits.toml); ngspice one thread a run, "
            f"{workers} runs at once"]


COLUMNS = (("s21", "s21_min_db", "{:8.3f}"), ("nf", "nf_max_db", "{:7.3f}"), ("s11", "s11_max_db", "{:8.3f}"),
           ("s22", "s22_max_db", "{:8.3f}"), ("k", "k_min", "{:7.3f}"), ("delta", "delta_max", "{:7.4f}"))


def femtofarads(cap: float) -> str:
    return f"{cap * 1e15:.0f} fF"


def case_line(corner, port, cap, figs, error, locked, matched, label: str = "locked row") -> str:
    head = f"{corner:8s} {port:6s} {cap * 1e15:5.0f}"
    if figs is None:
        return f"{head}  DID NOT RUN: {error}"
    missed, tight = misses(figs, locked), misses(figs, matched)
    if missed is None or tight is None:
        return f"{head}  A FIGURE MISSING"
    values = " ".join(form.format(figs[figure]) for _, figure, form in COLUMNS)
    verdict = f"{label}s met" if not missed else "MISSES " + ",".join(missed)
    match = f"{MATCH_DB:g} dB match"
    verdict += f"; {match} met" if not tight else f"; {match} misses " + ",".join(tight)
    return f"{head} {values}  {verdict}"


def pick_text(pick: Pick, table: dict, rows: list[Row]) -> str:
    if pick.failed:
        below = f"at least {femtofarads(pick.cap)}" if pick.cap is not None else "none known"
        return f"NOT FOUND ({below}; the run at {femtofarads(pick.next_cap)} gave {pick.failed})"
    if pick.next_cap is None:
        return f">= {femtofarads(pick.cap)} (every step met)"
    by_name = {row.name: row for row in rows}
    binds = ", ".join(f"{name} {table[pick.next_cap][by_name[name].figure]:.3f} against "
                      f"{by_name[name].text()}" for name in pick.binds)
    text = "none" if pick.cap is None else femtofarads(pick.cap)
    text += f" (at {femtofarads(pick.next_cap)}: {binds})"
    if pick.recovers:
        text += "; a larger step meets every row again"
    return text


def sweep(argv, workers: int, extracted: Path, lg: int = 0) -> int:
    rows = low_gain_rows() if lg else locked_rows()
    tight = match_rows(rows)
    corners = locked_corners()
    work = WORK.with_name(WORK.name + "_lg") if lg else WORK
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    ip = stability.copy_ip(work, 0.0, extracted)
    print("\n".join(provenance("pad-sweep", "jonvel.padsweep", argv, workers, extracted, digest_of(ip.parent),
                               corners)), flush=True)
    print(f"# benches/sp.sp (S21, S11, S22 over 26.5-29.5 GHz, K and |Delta| over 1-60 GHz) and benches/noise.sp "
          f"(NF over the band, 290 K source) with one shunt capacitor: cpad_in from rfin to vssi or cpad_out from "
          f"rfout to vss, {femtofarads(CAPS[0])} to {femtofarads(CAPS[-1])} in {femtofarads(CAPS[1] - CAPS[0])} steps; figures by jonvel.post")
    label = "low-gain row" if lg else "locked row"
    state = "lg high, low gain: the gain step's rows of signoff/jonvel.toml" if lg else "lg low, high gain: the locked rows"
    print(f"# gain state: {state}")
    print(f"# {label}s: {'; '.join(r.text() for r in rows)}; the -10 dB match: the same with "
          f"{' and '.join(r.text() for r in tight if r.name in MATCH_ROWS)}")
    return report(run_cases(ip, corners, workers, lg, work), corners, rows, tight, label)


def report(results: dict, corners: list[str], rows: list[Row], tight: list[Row], label: str = "locked row") -> int:
    """The record's case lines, picks and closing line; 1 when a run failed."""
    print(f"{'corner':8s} {'port':6s} {'c_ff':>5s} {'s21_db':>8s} {'nf_db':>7s} {'s11_db':>8s} {'s22_db':>8s} "
          f"{'k':>7s} {'delta':>7s}  result")
    for corner in corners:
        for port in PORTS:
            for cap in sorted(port_table(results, corner, port)):
                figs, error = results[(corner, None if cap == 0 else port, cap)]
                print(case_line(corner, port, cap, figs, error, rows, tight, label))

    print()
    picks = {}
    for port in PORTS:
        for corner in corners:
            table = port_table(results, corner, port)
            locked, matched = largest(table, rows), largest(table, tight)
            picks.setdefault((port, f"every {label}"), []).append((corner, locked))
            picks.setdefault((port, f"S11 and S22 at {MATCH_DB:g} dB"), []).append((corner, matched))
            print(f"{corner} {port}: every {label} {pick_text(locked, table, rows)}; "
                  f"S11 and S22 at {MATCH_DB:g} dB or better {pick_text(matched, table, tight)}")

    failed = sum(figs is None for figs, _ in results.values())
    print(f"least over the corners: {'; '.join(least_text(port, label, found) for (port, label), found in picks.items())}"
          + (f"; {failed} of {len(results)} runs FAILED" if failed else f"; all {len(results)} runs gave figures"))
    return 1 if failed else 0


def least_text(port: str, label: str, found: list) -> str:
    """The smallest pick of one port over the corners, and where it binds."""
    if any(pick.failed for _, pick in found):
        return f"{port}, {label}: not found"
    key = [-1.0 if pick.cap is None else pick.cap for _, pick in found]
    worst = [(corner, pick) for (corner, pick), k in zip(found, key) if k == min(key)]
    pick = worst[0][1]
    value = "none" if pick.cap is None else femtofarads(pick.cap)
    if all(p.next_cap is None for _, p in worst):
        return f"{port}, {label}: >= {value}"
    where = ", ".join(f"{' and '.join(p.binds)} at {corner}" for corner, p in worst if p.binds)
    return f"{port}, {label}: {value}, bound by {where}"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.padsweep", add_help=False)
    ap.add_argument("--lg", type=int, choices=(0, 1), default=0)
    known, rest = ap.parse_known_args(argv)
    _, workers, extracted = ratings.record_args("python3 -m jonvel.padsweep", rest, 2)
    return sweep(argv, workers, extracted, known.lg)


if __name__ == "__main__":
    sys.exit(main())
