# ---------------------------------------------------------------------
# ratings.py    safe input levels, supply ramp, blocker recovery
# ---------------------------------------------------------------------
"""python3 -m jonvel.ratings overdrive [--workers 2] [--extracted CORE]
python3 -m jonvel.ratings supply-ramp [--workers 2] [--extracted CORE]
python3 -m jonvel.ratings input-ratings [--workers 2] [--extracted CORE | --schematic] [--pad]

Each runs its benches (benches/overdrive.sp, benches/supply_ramp.sp;
benches/input_rating.sp and benches/blocker.sp) on the IP as built at the
four locked corners and prints a record for runs/. input-ratings takes
build/extracted/jonvel_core.spice unless given another core or
--schematic, and keeps its blocker runs in build/input_ratings/; with
--pad it rates the padded view, ip/jonvel_pad.sp, at 28 GHz in both gain
states at the bare record's worst corners, with its ESD diodes' currents.
With --extracted the core in the run's copy of ip/ is that extracted
netlist, and the benches' probes into the core are renamed to its flat
nets and devices (probe_names). The exit status is 1 when a rating could
not be found at some corner.
"""

from __future__ import annotations

import argparse
import hashlib
import multiprocessing
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jonvel import ip3, search, spice, stability, wake
from jonvel.rawio import ResultError, read_wrdata

ROOT = search.ROOT
CORNER_ORDER = ("ff_cold", "tt", "ss_hot", "ss_cold")

# overdrive: levels in dBm available from 50 ohm
LEVELS = np.arange(-30.0, 0.5, 2.0)
BISECTIONS = 3                          # 2 dB / 2^3 = 0.25 dB

# supply ramp: ramp times, s; a late iref starts after the supply is up
RAMPS = (1e-9, 10e-9, 100e-9, 1e-6, 10e-6)
IREF_LATE = 100e-9                      # s after the supply ramp ends
SETTLE = 100e-9                         # s after the last ramp ends
UNITS = [f"ic_q1_{k}" for k in range(1, 9)] + [f"ic_q2_{k}" for k in range(1, 9)] \
    + ["ic_qr_1", "ic_qr_2"]

# each array's block instance and unit prefix in the schematic, and its
# collector net in the core
ARRAYS = {("x1", "xq1"): "c1", ("x2", "xq2"): "c2", ("x3", "xqr"): "iref"}


class SimError(RuntimeError):
    """A run that did not simulate, with the reason."""


# ---------------------------------------------------------------------
# decks and runs
# ---------------------------------------------------------------------
def record_args(prog, argv, workers):
    """(argv, workers, extracted core) of a record's command line; a missing
    extracted core stops it."""
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog=prog)
    ap.add_argument("--workers", type=int, default=workers)
    ap.add_argument("--extracted", default="build/extracted/jonvel_core.spice",
                    help="extracted core netlist in place of ip/jonvel_core.sp")
    args = ap.parse_args(argv)
    extracted = Path(args.extracted).resolve()
    if not extracted.is_file():
        raise SystemExit(f"{args.extracted}: no extracted core")
    return argv, max(1, args.workers), extracted


def snapshot(extracted=None):
    """ip/ copied once for a whole record, so that every run of it sees one
    circuit, with the core replaced by the extracted netlist if given;
    returns the copy's jonvel.sp and a digest of the copy."""
    folder = Path(tempfile.mkdtemp(prefix="jonvel-ratings-ip-"))
    ip = stability.copy_ip(folder, 0.0, extracted)
    digest = hashlib.sha256()
    for path in sorted(ip.parent.iterdir()):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return ip, digest.hexdigest()[:12]


def probe_names(extracted):
    """{schematic unit: flat device} for the extracted core, each array's
    units found by collector net and numbered in the netlist's order."""
    units = {}
    for line in Path(extracted).read_text().splitlines():
        m = re.match(r"(?i)^(x\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+npn13g2\b", line)
        if m:
            units.setdefault(m.group(2), []).append(m.group(1).lower())
    names = {}
    for (block, prefix), collector in ARRAYS.items():
        for n, device in enumerate(units.get(collector, ()), start=1):
            names[f"q.xdut.xcore.{block}.{prefix}_{n}.qnpn13g2"] = f"q.xdut.xcore.{device}.qnpn13g2"
    return names


def flatten(text, names):
    """Deck text with its probes into the core made flat: nets x1.n as
    x1_n, as the extraction names them, and units by probe_names;
    RuntimeError for a unit the extracted core does not hold."""
    def device(m):
        if m.group(0).lower() not in names:
            raise RuntimeError(f"{m.group(0)}: no such unit in the extracted core")
        return names[m.group(0).lower()]
    text = re.sub(r"(?i)(?<!q\.)\b(xdut\.xcore\.x\d+)\.(\w+)", r"\1_\2", text)
    return re.sub(r"(?i)q\.xdut\.xcore\.x\d+\.xq\w+\.qnpn13g2", device, text)


def deck(bench, corner, params, tran=None, ip=None, names=None, view="jonvel.sp", pad=False):
    """The bench at a corner: the corner's models ahead of it, the IP's
    view (ip/jonvel.sp, or ip/jonvel_pad.sp) by its full path or a
    snapshot's `ip`, each .param in `params` set, and the probes renamed
    by `names` (probe_names) if given; with `pad`, the padded view in the
    place of the bench's bare xdut (padded)."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = text.split("\n", 1)
    include = f".include ../ip/{view}"
    if rest.count(include) != 1:
        raise RuntimeError(f"benches/{bench}.sp does not include ../ip/{view} once")
    path = Path(ip) if ip else ROOT / "ip" / view
    rest = rest.replace(include, f".include {path.parent / PAD_VIEW if pad else path}")
    rest, count = re.subn(r"(?m)^\.param vdd=.*$", "", rest)
    if count != 1:
        raise RuntimeError(f"benches/{bench}.sp: no single .param vdd line")
    for name, value in params.items():
        rest, count = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={value:.6g}", rest)
        if count != 1:
            raise RuntimeError(f"benches/{bench}.sp: no single .param {name} line")
    if tran is not None:
        rest, count = re.subn(r"(?m)^tran .*$", tran, rest)
        if count != 1:
            raise RuntimeError(f"benches/{bench}.sp: no single tran line")
    if names is not None:
        rest = flatten(rest, names)
    if pad:
        rest = padded(rest, bench)
    return title + "\n" + search.header(search.CORNERS[corner]) + rest


# the padded view's file, and its own instances in it (xip: the bare IP)
PAD_VIEW = "jonvel_pad.sp"
PAD_PARTS = ("xip", "cpadi", "xdpi", "xdni", "xlp1", "cpado", "xdpo", "xdno", "xlp2")


def padded(text, bench="deck"):
    """Deck text with jonvel_pad as xdut in place of jonvel: the one bare
    xdut line's subcircuit renamed and the probes into the IP moved under
    xdut.xip, those into the view's own parts kept; RuntimeError where the
    deck holds no single bare xdut."""
    text, count = re.subn(r"(?im)^(xdut\s.*\s)jonvel\s*$", r"\1jonvel_pad", text)
    if count != 1:
        raise RuntimeError(f"benches/{bench}.sp: no single xdut line of jonvel")
    own = "|".join(PAD_PARTS)
    return re.sub(rf"(?i)\bxdut\.(?!(?:{own})\.)", "xdut.xip.", text)


def simulate(text, expect, timeout=1800):
    """Printed figures of one deck, {name: value}; SimError if it did not run
    or a figure in `expect` is missing."""
    folder = Path(tempfile.mkdtemp(prefix="jonvel-ratings-"))
    try:
        search.spiceinit(folder)
        (folder / "deck.sp").write_text(text)
        try:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError(f"no result in {timeout} s") from None
        log = proc.stdout + proc.stderr
        if re.search(r"(?i)timestep too small", log):
            at = re.search(r"(?i)time = ([0-9.eE+-]+), timestep", log)
            raise SimError("timestep too small" + (f" at {float(at.group(1)) * 1e9:.3f} ns" if at else ""))
        if proc.returncode != 0:
            raise SimError(f"ngspice exit {proc.returncode}")
        figs = {}
        for line in log.splitlines():
            m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if m:
                figs[m.group(1).lower()] = float(m.group(2))
            m = re.match(r"^\s+(ikf|vbe_max|vce_max)\s+([-+0-9.eE]+)\s*$", line)
            if m:
                figs[m.group(1)] = float(m.group(2))
        missing = [name for name in expect if name not in figs or not np.isfinite(figs[name])]
        if missing or re.search(r"(?m)^\s*meas .* failed!", log):
            raise SimError("measures missing: " + ", ".join(missing or ["a meas failed"]))
        return figs
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def _run(job):
    key, text, expect = job
    try:
        return key, simulate(text, expect), None
    except SimError as error:
        return key, None, str(error)


def run_all(jobs, workers):
    with multiprocessing.Pool(workers) as pool:
        return {key: (figs, error) for key, figs, error in pool.imap_unordered(_run, jobs)}


def provenance(target, bench, workers, digest, extracted=None, argv=None, view="jonvel.sp"):
    """A record's first line; bench is one bench's name or several, argv
    the command's arguments where they are more than the target, view the
    IP's view the benches run."""
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in dirty if line.strip())
    state = f"commit {rev}" + (f", changed since: {' '.join(changed)}" if changed else "")
    core = (f"the core extracted ({extracted}) in place of ip/jonvel_core.sp" if extracted
            else "the schematic core")
    benches = " and ".join(f"benches/{b}.sp" for b in ((bench,) if isinstance(bench, str) else bench))
    command = " ".join(["python3 -m jonvel.ratings", *(argv or [target])])
    return (f"# generated by make {target} ({command}): "
            f"{benches} on ip/{view} with {core} ({state}; the run's ip/ sha256 {digest}), "
            f"ngspice one thread a run, {workers} runs at once")


# ---------------------------------------------------------------------
# overdrive
# ---------------------------------------------------------------------
OVERDRIVE_FIGS = ("vce_max", "vce_idle", "vce_first", "vce_late1", "vce_late2", "vce_all", "pout_dbm")


def overdrive_job(corner, pin, ip=None, names=None):
    return (corner, round(float(pin), 4)), deck("overdrive", corner, {"pin": pin}, ip=ip, names=names), OVERDRIVE_FIGS


def overdrive_ok(figs):
    return figs is not None and figs["vce_all"] <= figs["vce_max"]


def bracket(run, ok):
    """(highest level with every level up to it passing `ok`, next level
    tried) of run, {level: figures or None}."""
    safe, above = None, None
    for pin in sorted(run):
        if ok(run[pin]):
            safe = pin
        else:
            above = pin
            break
    return safe, above


def safe_bracket(results, corner):
    """(highest level with every level up to it passing, next level tried)."""
    return bracket({pin: figs for (c, pin), (figs, _) in results.items() if c == corner}, overdrive_ok)


def overdrive(workers, extracted=None):
    ip, digest = snapshot(extracted)
    try:
        return _overdrive(workers, ip, digest, extracted)
    finally:
        shutil.rmtree(ip.parent.parent, ignore_errors=True)


def _overdrive(workers, ip, digest, extracted=None):
    names = probe_names(extracted) if extracted else None
    print(provenance("overdrive", "overdrive", workers, digest, extracted), flush=True)
    print("# Q2's Vce = v(xdut.c2) - v(xdut.e2); limit: vce_max of the kit's npn13G2 card at the corner "
          "(showmod); 28 GHz tone from 0.5 ns on the operating point, 20 ns, step held at 1 ps")
    print("# vce_first: max over the tone's first ns; vce_late: max over 18.5-19.5 and 19.5-20.5 ns; "
          "vce_all: max over the whole tone")
    jobs = [overdrive_job(c, pin, ip, names) for c in CORNER_ORDER for pin in LEVELS]
    results = run_all(jobs, workers)

    # bisection of each corner's bracket, all corners a round
    for _ in range(BISECTIONS):
        round_jobs = []
        for c in CORNER_ORDER:
            safe, above = safe_bracket(results, c)
            if safe is not None and above is not None:
                round_jobs.append(overdrive_job(c, (safe + above) / 2, ip, names))
        if not round_jobs:
            break
        results.update(run_all(round_jobs, workers))

    print(f"{'corner':8s} {'pin_dbm':>8s} {'vce_idle':>9s} {'vce_first':>9s} {'vce_late1':>9s} "
          f"{'vce_late2':>9s} {'vce_all':>8s} {'pout_dbm':>8s}  result")
    for c in CORNER_ORDER:
        for (corner, pin) in sorted(k for k in results if k[0] == c):
            figs, error = results[(corner, pin)]
            if figs is None:
                print(f"{c:8s} {pin:8.2f}  did not simulate: {error}")
                continue
            verdict = "within vce_max" if overdrive_ok(figs) else "OVER vce_max"
            print(f"{c:8s} {pin:8.2f} {figs['vce_idle']:9.4f} {figs['vce_first']:9.4f} "
                  f"{figs['vce_late1']:9.4f} {figs['vce_late2']:9.4f} {figs['vce_all']:8.4f} "
                  f"{figs['pout_dbm']:8.2f}  {verdict}")

    status, safest = 0, {}
    for c in CORNER_ORDER:
        safe, above = safe_bracket(results, c)
        if safe is None:
            print(f"{c}: no level from {LEVELS[0]:g} dBm up keeps Q2's Vce within vce_max")
            status = 1
        elif above is None:
            print(f"{c}: every level up to {safe:g} dBm keeps Q2's Vce within vce_max")
            safest[c] = safe
        else:
            print(f"{c}: largest safe input {safe:.2f} dBm (next level run, {above:.2f} dBm, "
                  "is over vce_max or did not simulate)")
            safest[c] = safe
    if safest and status == 0:
        level = min(safest.values())
        worst = ", ".join(c for c in CORNER_ORDER if safest[c] == level)
        print(f"largest safe input at every corner: {level:.2f} dBm available, set by {worst}")
    return status


# ---------------------------------------------------------------------
# supply ramp
# ---------------------------------------------------------------------
RAMP_FIGS = ("ikf", "vbe_max", "vbe1_max", "vbe2_max") + tuple(UNITS)


def ramp_job(corner, tramp, late, ip=None, names=None):
    tiref = tramp + IREF_LATE if late else 0.0
    tstop = tiref + tramp + SETTLE
    step = min(max(tramp / 200, 5e-12), 1e-9)
    tran = f"tran {step:.3g} {tstop:.4g} 0 {step:.3g}"
    text = deck("supply_ramp", corner, {"tramp": tramp, "tiref": tiref}, tran, ip, names)
    return (corner, tramp, late), text, RAMP_FIGS


def ramp_ok(figs):
    return (figs is not None and figs["vbe2_max"] <= figs["vbe_max"]
            and max(figs[u] for u in UNITS) <= figs["ikf"])


def _time(t):
    return f"{t * 1e9:g} ns" if t < 1e-6 else f"{t * 1e6:g} us"


def supply_ramp(workers, extracted=None):
    ip, digest = snapshot(extracted)
    try:
        return _supply_ramp(workers, ip, digest, extracted)
    finally:
        shutil.rmtree(ip.parent.parent, ignore_errors=True)


def _supply_ramp(workers, ip, digest, extracted=None):
    names = probe_names(extracted) if extracted else None
    print(provenance("supply-ramp", "supply_ramp", workers, digest, extracted), flush=True)
    if names is not None and len(names) != len(UNITS):
        print(f"the extracted core holds {len(names)} units, the bench measures {len(UNITS)}: not run")
        return 1
    print("# supply 0 V to vdd in a linear ramp through 1 nH and 0.5 ohm; iref 0 to 1 mA in the same "
          f"time, with the supply or starting {IREF_LATE * 1e9:g} ns after it is up (late)")
    print("# limits held: Q2's Vbe (b2 - e2) at or below vbe_max, and every unit's collector current "
          f"({len(UNITS)} units) at or below ikf, both from the kit's npn13G2 card at the corner (showmod); "
          "a peak, with no time allowance")
    jobs = [ramp_job(c, t, late, ip, names) for c in CORNER_ORDER for t in RAMPS for late in (False, True)]
    results = run_all(jobs, workers)

    print(f"{'corner':8s} {'ramp':>7s} {'iref':>5s} {'vbe2_max':>9s} {'vbe1_max':>9s} {'ic_q1_ma':>9s} "
          f"{'ic_q2_ma':>9s} {'ic_qr_ma':>9s} {'ikf_ma':>7s}  result")
    for c in CORNER_ORDER:
        for t in RAMPS:
            for late in (False, True):
                figs, error = results[(c, t, late)]
                label = f"{c:8s} {_time(t):>7s} {'late' if late else 'with':>5s}"
                if figs is None:
                    print(f"{label}  did not simulate: {error}")
                    continue
                q1 = max(figs[u] for u in UNITS if u.startswith("ic_q1"))
                q2 = max(figs[u] for u in UNITS if u.startswith("ic_q2"))
                qr = max(figs[u] for u in UNITS if u.startswith("ic_qr"))
                verdict = "within limits" if ramp_ok(figs) else "OVER " + ", ".join(
                    name for name, over in (("vbe_max", figs["vbe2_max"] > figs["vbe_max"]),
                                            ("ikf", max(q1, q2, qr) > figs["ikf"])) if over)
                print(f"{label} {figs['vbe2_max']:9.4f} {figs['vbe1_max']:9.4f} {q1 * 1e3:9.3f} "
                      f"{q2 * 1e3:9.3f} {qr * 1e3:9.3f} {figs['ikf'] * 1e3:7.3f}  {verdict}")

    # the fastest ramp with it and every slower one within limits
    status, fastest = 0, {}
    for c in CORNER_ORDER:
        allowed = None
        for t in sorted(RAMPS, reverse=True):
            if all(ramp_ok(results[(c, t, late)][0]) for late in (False, True)):
                allowed = t
            else:
                break
        if allowed is None:
            print(f"{c}: no ramp up to {_time(max(RAMPS))} stays within the limits")
            status = 1
        else:
            print(f"{c}: fastest ramp within the limits, iref with the supply and late: {_time(allowed)}")
            fastest[c] = allowed
    if status == 0:
        ramp = max(fastest.values())
        worst = ", ".join(c for c in CORNER_ORDER if fastest[c] == ramp)
        if ramp == min(RAMPS):
            print(f"allowed supply ramp at every corner: {_time(ramp)} or slower; {_time(ramp)} is the "
                  "fastest ramp run, so faster ones are not rated")
        else:
            print(f"allowed supply ramp at every corner: {_time(ramp)} or slower, set by {worst}")
    return status


# ---------------------------------------------------------------------
# input ratings, on and powered down, and the blocker recovery
# ---------------------------------------------------------------------
# cases: (label, tone, pd, lg); 5 GHz stands for the out-of-band tones;
# lg high is the low-gain mode
INPUT_CASES = (("28 GHz on", 28e9, 0, 0), ("28 GHz pd high", 28e9, 1, 0),
               ("5 GHz on", 5e9, 0, 0), ("5 GHz pd high", 5e9, 1, 0),
               ("28 GHz low gain", 28e9, 0, 1))
INPUT_LEVELS = tuple(float(p) for p in np.arange(-32.0, 32.5, 8.0))
INPUT_BISECTIONS = 5                    # 8 dB / 2^5 = 0.25 dB
RESOLUTION = 0.25                       # dB
RISING_V = 5e-3                         # largest rise of a held peak, last ns on the one before

# A run that stops with 'timestep too small' runs once more at the retry
# setting. Breakpoints at every step are what stop most strong runs (a
# held grid at a hard-saturated Q2 or a conducting off Q1), so the retry
# holds the step by its cap alone: 0.5 ps, with reltol ten times tighter.
INPUT_SETTINGS = {"first": {"step": 1e-12, "reltol": 1e-4, "thold": 0.4e-9},
                  "retry": {"step": 0.5e-12, "reltol": 1e-5, "thold": 1.0}}

# (key, device, quantity, limit, figure prefix, sign); a stress is sign
# times the figure, held at or below the limit
STRESSES = (("q2_vce", "Q2", "Vce", "vce_max", "vce2", 1),
            ("q1_vce", "Q1", "Vce", "vce_max", "vce1", 1),
            ("q1_vbe_fwd", "Q1", "forward Vbe", "vbe_max", "vbe1", 1),
            ("q1_vbe_rev", "Q1", "reverse Vbe", "vbe_max", "vbe1_lo", -1),
            ("q2_vbe_fwd", "Q2", "forward Vbe", "vbe_max", "vbe2", 1),
            ("q2_vbe_rev", "Q2", "reverse Vbe", "vbe_max", "vbe2_lo", -1))
STRESS = {s[0]: s for s in STRESSES}
WINDOWS = ("first", "late1", "late2", "all")

# Q1's Vce is not among the plan's limits; it is held in a second rating
# because with pd high it crosses vce_max first at 28 GHz.
LIMIT_SETS = {"plan": ("q2_vce", "q1_vbe_fwd", "q1_vbe_rev", "q2_vbe_fwd", "q2_vbe_rev"),
              "with Q1 Vce": ("q2_vce", "q1_vbe_fwd", "q1_vbe_rev", "q2_vbe_fwd", "q2_vbe_rev", "q1_vce")}

INPUT_FIGS = (("vce_max", "vbe_max", "ikf", "pout_dbm")
              + tuple(f"{s[4]}_{w}" for s in STRESSES for w in WINDOWS) + tuple(UNITS))

# padded view (--pad): 28 GHz on and with pd high in both gain states, at
# the bare record's worst corners of those cases (pad_corners)
PAD_CASES = (("28 GHz on", 28e9, 0, 0), ("28 GHz pd high", 28e9, 1, 0),
             ("28 GHz low gain", 28e9, 0, 1), ("28 GHz pd high, low gain", 28e9, 1, 1))
BARE_RECORD = ROOT / "runs" / "input_ratings.txt"
BARE_CASES = ("28 GHz on", "28 GHz pd high", "28 GHz low gain")
# each ESD diode's peak forward current (pad to vcc: diodevdd_2kv; port
# ground to pad: diodevss_2kv), A; the input pad's peaks, V
DIODES = (("id_dpi", "rfin", "diodevdd_2kv"), ("id_dni", "rfin", "diodevss_2kv"),
          ("id_dpo", "rfout", "diodevdd_2kv"), ("id_dno", "rfout", "diodevss_2kv"))
PAD_FIGS = tuple(d[0] for d in DIODES) + ("vpadi_max", "vpadi_min")
# The kit states no current rating of its ESD cells: sg13g2_esd.lib
# (libs.tech/ngspice/models) holds their models alone, whose ikf (10 mA,
# diodevdd_mod; 0.1754 mA, diodevss_mod) is a high-injection knee.
ESD_RATING = ("the kit states no current rating for diodevdd_2kv or diodevss_2kv: "
              "libs.tech/ngspice/models/sg13g2_esd.lib holds their models alone (ikf 10 mA of diodevdd_mod and "
              "0.1754 mA of diodevss_mod, high-injection knees of the models, not ratings), and the cells' "
              "symbols (libs.tech/xschem/sg13g2_pr, libs.tech/qucs-s/symbols) state none; the diodes' peak "
              "forward current is reported, unrated")

# blocker: the small tone throughout, the burst from BURST_START
TONE_DBM = -30.0
BURST_DBM = -10.0
F_TONE = 28e9
F_BURST = 27e9
BURST_START = 10e-9                     # s
BURST_LENGTH = 100e-9                   # s, whole periods of F_BURST
BLOCKER_STOP = 170e-9                   # s
BEFORE_SPAN = 5e-9                      # s of windows ahead of the burst, and at its end
BLOCKER_SETTINGS = {"first": {"step": 1e-12, "reltol": 1e-4},
                    "retry": {"step": 0.5e-12, "reltol": 1e-5}}


def stresses(figs, window="all"):
    """{stress key: value, V} of a run's figures over one window."""
    return {key: sign * figs[f"{prefix}_{window}"] for key, _, _, _, prefix, sign in STRESSES}


def stress_name(key):
    _, device, quantity, limit, _, _ = STRESS[key]
    return f"{device} {quantity} against {limit}"


def input_verdict(figs, keys):
    """("within", []), ("over", keys over their limit, worst first) or
    ("rising", keys whose peak still rises at the run's end)."""
    peak, late1, late2 = stresses(figs), stresses(figs, "late1"), stresses(figs, "late2")
    over = [k for k in keys if peak[k] > figs[STRESS[k][3]]]
    if over:
        return "over", sorted(over, key=lambda k: -peak[k] / figs[STRESS[k][3]])
    rising = [k for k in keys if late2[k] - late1[k] > RISING_V]
    if rising:
        return "rising", rising
    return "within", []


def input_ok(figs, keys):
    return figs is not None and input_verdict(figs, keys)[0] == "within"


def next_level(run, sets=None):
    """The next level a (case, corner) runs, or None once each limit set's
    rating is bracketed to RESOLUTION: the ladder upwards until every set
    has a failing level, then bisection of each set's bracket."""
    sets = LIMIT_SETS.values() if sets is None else sets
    brackets = [bracket(run, lambda figs, keys=keys: input_ok(figs, keys)) for keys in sets]
    if any(above is None for _, above in brackets):
        top = max((p for p in run if p in INPUT_LEVELS), default=-np.inf)
        rest = [p for p in INPUT_LEVELS if p > top]
        if rest:
            return rest[0]
    for safe, above in brackets:
        if safe is not None and above is not None and above - safe > RESOLUTION + 1e-9:
            return round((safe + above) / 2, 4)
    return None


@dataclass
class Rating:
    """The largest level shown within the limits (None if none), the level
    above it, and either the limits that level exceeds or why none is shown."""
    level: float | None
    above: float | None
    binding: list
    why: str = ""

    @property
    def found(self):
        return self.level is not None and bool(self.binding)


def rate(run, keys):
    safe, above = bracket(run, lambda figs: input_ok(figs, keys))
    if safe is None:
        return Rating(None, above, [], f"no level from {min(run, default=INPUT_LEVELS[0]):g} dBm up holds the limits")
    if above is None:
        return Rating(safe, None, [], f"no limit reached up to {safe:g} dBm, the top of the ladder")
    if run[above] is None:
        return Rating(safe, above, [], f"the next level, {above:.2f} dBm, did not run")
    verdict, which = input_verdict(run[above], keys)
    if verdict == "rising":
        return Rating(safe, above, [], f"at {above:.2f} dBm {', '.join(which)} still rise at the run's end")
    return Rating(safe, above, which)


def worst_corner(levels):
    """(lowest level, corners holding it) of {corner: level}; None when a
    corner has no level."""
    if not levels or any(v is None for v in levels.values()):
        return None
    low = min(levels.values())
    return low, [c for c, v in levels.items() if v == low]


def array_peaks(figs):
    """{array: peak collector current of its units, A}."""
    return {"Q1": max(figs[u] for u in UNITS if u.startswith("ic_q1")),
            "Q2": max(figs[u] for u in UNITS if u.startswith("ic_q2")),
            "reference": max(figs[u] for u in UNITS if u.startswith("ic_qr"))}


def input_job(case, corner, pin, setting, ip=None, names=None, pad=False):
    _, f, pd, lg = case
    params = {"pin": pin, "freq": f, "pd": pd, "lg": lg} | INPUT_SETTINGS[setting] | ({"pad": 1} if pad else {})
    return ((case[0], corner, pin, setting), deck("input_rating", corner, params, ip=ip, names=names, pad=pad),
            INPUT_FIGS + (PAD_FIGS if pad else ()))


def record_worst(text, cases=BARE_CASES):
    """{case: corners} of a bare input-ratings record's table of the
    ratings at the worst corner, each case's corners over its limit sets in
    CORNER_ORDER; RuntimeError where a case is missing or not rated."""
    lines = text.splitlines()
    try:
        start = lines.index("# the ratings at the worst corner: dBm available from 50 ohm at rfin")
    except ValueError:
        raise RuntimeError("no table of the ratings at the worst corner") from None
    found = {}
    for line in lines[start + 2:]:
        m = re.match(r"^(.+?)\s+(plan|with Q1 Vce)\s+(\S+)\s+(-?[0-9.]+|-)\s", line)
        if not m:
            break
        label = m.group(1).strip()
        if m.group(4) == "-":
            raise RuntimeError(f"{label} ({m.group(2)}): not rated in the bare record")
        found.setdefault(label, set()).update(m.group(3).split(","))
    missing = [c for c in cases if c not in found]
    if missing:
        raise RuntimeError(f"the bare record rates no {', '.join(missing)}")
    return {c: [k for k in CORNER_ORDER if k in found[c]] for c in cases}


def pad_corners(text):
    """The corners the padded view is rated at: those worst for any of the
    bare record's 28 GHz cases, in CORNER_ORDER."""
    worst = record_worst(text)
    return tuple(c for c in CORNER_ORDER if any(c in v for v in worst.values()))


def gain_db(amplitude):
    return 20 * np.log10(abs(amplitude) / ip3.dbm_to_amplitude(TONE_DBM))


def blocker_figures(t, v):
    """{figure: value} of the small tone in v(rfout): its gain ahead of the
    burst and over the burst's last BEFORE_SPAN, its settled gain and the
    recovery time (ns) from the burst's end; wake.SettleError when the run
    does not show them."""
    end = BURST_START + BURST_LENGTH
    recovery, settled = wake.settle_time(t, v, F_TONE, end)
    _, before = wake.envelope(t, v, F_TONE, BURST_START - BEFORE_SPAN, BURST_START)
    _, burst = wake.envelope(t, v, F_TONE, end - BEFORE_SPAN, end)
    return {"gain_before_db": gain_db(before.mean()), "gain_burst_db": gain_db(burst.mean()),
            "gain_settled_db": gain_db(settled), "recovery_ns": recovery * 1e9}


def blocker_run(corner, folder, ip=None, names=None):
    """(figures or None, the errors met, setting that ran) of the blocker
    test at a corner, retried once where the first run stops."""
    errors = []
    params = {"ptone": TONE_DBM, "pburst": BURST_DBM, "ftone": F_TONE, "fburst": F_BURST,
              "tburst": BURST_START, "tlength": BURST_LENGTH, "stop": BLOCKER_STOP}
    for setting, options in BLOCKER_SETTINGS.items():
        run = Path(folder) / f"{corner}_{setting}"
        shutil.rmtree(run, ignore_errors=True)
        try:
            spice.run(run, "blocker.sp", deck("blocker", corner, params | options, ip=ip, names=names), timeout=7200)
            data = read_wrdata(run / "blocker.txt", [("v(rfout)", "real")], scale="time")
            if data.x[-1] < BLOCKER_STOP - 2 * options["step"]:
                raise ResultError(f"run ends at {data.x[-1] * 1e9:.3f} ns")
            return blocker_figures(data.x, data["v(rfout)"]), errors, setting
        except spice.SpiceError as exc:
            errors.append(f"{setting}: {str(exc).replace(str(run) + '/', '')}")
            if "timestep too small" not in str(exc):
                break
        except (ResultError, wake.SettleError) as exc:
            errors.append(f"{setting}: {exc}")
            break
    return None, errors, None


def input_ratings(workers, extracted=None, argv=None, pad=False):
    ip, digest = snapshot(extracted)
    try:
        return _input_ratings(workers, ip, digest, extracted, argv, pad)
    finally:
        shutil.rmtree(ip.parent.parent, ignore_errors=True)


def _input_ratings(workers, ip, digest, extracted, argv, pad=False):
    """The bare IP's record (cases INPUT_CASES at every corner, and the
    blocker), or with `pad` the padded view's (PAD_CASES at pad_corners,
    with the ESD diodes' currents; no blocker)."""
    names = probe_names(extracted) if extracted else None
    target = "input-ratings PAD=1" if pad else "input-ratings"
    print(provenance(target, "input_rating" if pad else ("input_rating", "blocker"), workers, digest, extracted,
                     argv, PAD_VIEW if pad else "jonvel.sp"), flush=True)
    if names is not None and len(names) != len(UNITS):
        print(f"the extracted core holds {len(names)} units, the benches measure {len(UNITS)}: not run")
        return 1
    cases, corners = INPUT_CASES, CORNER_ORDER
    if pad:
        cases = PAD_CASES
        try:
            corners = pad_corners(BARE_RECORD.read_text())
        except (OSError, RuntimeError) as exc:
            print(f"{BARE_RECORD.relative_to(ROOT)}: {exc}: not run")
            return 1
    width = max(len(c[0]) for c in cases)
    first, retry = INPUT_SETTINGS["first"], INPUT_SETTINGS["retry"]
    if pad:
        print("# view: jonvel_pad (ip/jonvel_pad.sp) as xdut, the bench's probes into the IP under its xip; the "
              "source and load at the pads")
        print(f"# corners: {' '.join(corners)}, the worst of {', '.join(BARE_CASES)} in "
              f"{BARE_RECORD.relative_to(ROOT)} (its table of the ratings at the worst corner)")
    print(f"# ratings: one tone from 0.5 ns on the operating point of the pd and lg states (each through 200 ohm "
          f"from 0 or vdd; lg low but in the low-gain case{'s' if pad else ''}), 20 ns; cases {', '.join(c[0] for c in cases)}, each at "
          + (f"{' '.join(corners)}" if pad else f"every corner ({' '.join(CORNER_ORDER)})"))
    print(f"# levels: dBm available from 50 ohm; a ladder {INPUT_LEVELS[0]:+g} to {INPUT_LEVELS[-1]:+g} dBm in "
          f"{INPUT_LEVELS[1] - INPUT_LEVELS[0]:g} dB steps, each case and corner upwards until every limit set has "
          f"failed at a level, then {INPUT_BISECTIONS} bisections of each set's bracket ({RESOLUTION:g} dB)")
    print(f"# settings: step {first['step'] * 1e12:g} ps held by breakpoints from {first['thold'] * 1e9:g} ns, "
          f"reltol {first['reltol']:g}, gear; a run that stops with 'timestep too small' runs once more with the "
          f"step capped at {retry['step'] * 1e12:g} ps and no breakpoints, reltol {retry['reltol']:g}; one that "
          "stops again is not run")
    print("# limits: vce_max, vbe_max and ikf of the kit's npn13G2 card at the corner (showmod); Vce = c - e, "
          "Vbe = b - e at the arrays' terminals (Q1 b1, e1, c1; Q2 b2, e2, c2); forward Vbe its maximum, "
          "reverse Vbe minus its minimum; peaks over the whole tone, first cycles included; a level fails where "
          f"a held peak still rises by more than {RISING_V * 1e3:g} mV from 18.5-19.5 to 19.5-20.5 ns")
    print("# limit sets: plan = Q2 Vce, Q1 and Q2 Vbe both ways; with Q1 Vce = the plan's and Q1's Vce against "
          "vce_max")
    if pad:
        print("# ESD diodes: each one's peak forward current over the whole tone, @d[id] less @d[capcur] (the "
              "junction's charging current, which id holds), anode to cathode (dpi, dpo: "
              "diodevdd_2kv, pad to vcc; dni, dno: diodevss_2kv, port ground to pad; i at rfin, o at rfout); "
              "vpad: v(rfin)'s peaks")
        print(f"# ESD rating: {ESD_RATING}", flush=True)
    else:
        _blocker_header()

    folder = ROOT / "build" / "input_ratings" / ("extracted" if extracted else "schematic")
    if pad:
        folder = folder.with_name(folder.name + "_pad")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    runs = {(case[0], c): {} for case in cases for c in corners}
    used, errors = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        blockers = {} if pad else {c: pool.submit(blocker_run, c, folder, ip, names) for c in CORNER_ORDER}
        pending = {}

        def submit(case, corner, pin, setting):
            job = input_job(case, corner, pin, setting, ip, names, pad)
            pending[pool.submit(_run, job)] = (case, corner, pin, setting)

        for case in cases:
            for c in corners:
                submit(case, c, next_level({}), "first")
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                case, c, pin, setting = pending.pop(future)
                _, figs, error = future.result()
                if error:
                    errors.setdefault((case[0], c, pin), []).append(f"{setting}: {error}")
                if figs is None and setting == "first" and error.startswith("timestep too small"):
                    submit(case, c, pin, "retry")
                    continue
                runs[(case[0], c)][pin] = figs
                used[(case[0], c, pin)] = setting
                level = next_level(runs[(case[0], c)])
                if level is not None:
                    submit(case, c, level, "first")
        blockers = {c: future.result() for c, future in blockers.items()}
    return _input_record(runs, used, errors, blockers, cases, corners, width, pad)


def _blocker_header():
    print(f"# blocker: on, {TONE_DBM:g} dBm at {F_TONE / 1e9:g} GHz throughout, {BURST_DBM:g} dBm at "
          f"{F_BURST / 1e9:g} GHz from {BURST_START * 1e9:g} to {(BURST_START + BURST_LENGTH) * 1e9:g} ns, run to "
          f"{BLOCKER_STOP * 1e9:g} ns; step capped at {BLOCKER_SETTINGS['first']['step'] * 1e12:g} ps, held by "
          f"breakpoints from the burst's end, reltol {BLOCKER_SETTINGS['first']['reltol']:g}; retry "
          f"{BLOCKER_SETTINGS['retry']['step'] * 1e12:g} ps and reltol {BLOCKER_SETTINGS['retry']['reltol']:g}; "
          "recovery by jonvel.wake.settle_time on v(rfout) linearized (1 ns windows every 0.5 ns, 0.5 dB)")
    print(f"# blocker gains: the small tone's transducer gain over the {BEFORE_SPAN * 1e9:g} ns before the burst, "
          f"the burst's last {BEFORE_SPAN * 1e9:g} ns and settled at the run's end; the first two are read where the "
          "step is capped but not held, which read the tone about 0.15 dB low in a check without the burst "
          "(schematic core, ff_cold)", flush=True)


def _input_record(runs, used, errors, blockers, cases, corners, width, pad):
    """The record's tables and ratings from the runs; the exit status."""
    # every level run
    print()
    print(f"{'case':{width}s} {'corner':8s} {'pin_dbm':>7s} {'setting':7s} {'q2_vce':>7s} {'q1_vce':>7s} "
          f"{'q1_fwd':>7s} {'q1_rev':>7s} {'q2_fwd':>7s} {'q2_rev':>7s} {'pout':>6s}"
          + ("".join(f" {d[0][3:] + '_ua':>9s}" for d in DIODES) + f" {'vpad_hi':>7s} {'vpad_lo':>7s}" if pad else "")
          + "  result (plan; with Q1 Vce)")
    for case in cases:
        for c in corners:
            run = runs[(case[0], c)]
            for pin in sorted(run):
                figs = run[pin]
                label = f"{case[0]:{width}s} {c:8s} {pin:7.2f}"
                if figs is None:
                    print(f"{label} {'-':7s} not run: {'; '.join(errors[(case[0], c, pin)])}")
                    continue
                peak = stresses(figs)
                verdicts = []
                for keys in LIMIT_SETS.values():
                    verdict, which = input_verdict(figs, keys)
                    verdicts.append(verdict if verdict == "within"
                                    else f"{verdict} {', '.join(STRESS[k][1] + ' ' + STRESS[k][2] for k in which)}")
                print(f"{label} {used[(case[0], c, pin)]:7s} "
                      + " ".join(f"{peak[k]:7.4f}" for k in ("q2_vce", "q1_vce", "q1_vbe_fwd", "q1_vbe_rev",
                                                             "q2_vbe_fwd", "q2_vbe_rev"))
                      + f" {figs['pout_dbm']:6.2f}"
                      + ("".join(f" {figs[d[0]] * 1e6:9.4f}" for d in DIODES)
                         + f" {figs['vpadi_max']:7.4f} {figs['vpadi_min']:7.4f}" if pad else "")
                      + f"  {'; '.join(verdicts)}")
    retried = sorted(k for k, v in errors.items() if any(e.startswith("first: timestep") for e in v))
    print(f"# retried after 'timestep too small': {len(retried)} runs, "
          f"{sum(runs[(k[0], k[1])][k[2]] is not None for k in retried)} of them ran at the retry setting")
    not_run = [(k, v) for k, v in sorted(errors.items()) if runs[(k[0], k[1])].get(k[2], 0) is None]
    print(f"# not run: {len(not_run)} levels" + ("" if not_run else ", none"))
    for (label, c, pin), reasons in not_run:
        print(f"#   {label}, {c}, {pin:+.2f} dBm: {'; '.join(reasons)}")

    # ratings at each corner
    print()
    status = 0
    found = {}
    for name, keys in LIMIT_SETS.items():
        for case in cases:
            for c in corners:
                run = runs[(case[0], c)]
                r = rate(run, keys)
                found[(name, case[0], c)] = r
                if r.found:
                    over = run[r.above]
                    peak = stresses(over)
                    text = "; ".join(f"{stress_name(k)} ({peak[k]:.4f} V against {over[STRESS[k][3]]:g} V at "
                                     f"{r.above:.2f} dBm)" for k in r.binding)
                    print(f"{name}: {case[0]}, {c}: largest input {r.level:.2f} dBm, set by {text}")
                else:
                    shown = f"; {r.level:.2f} dBm shown within the limits" if r.level is not None else ""
                    print(f"{name}: {case[0]}, {c}: not rated: {r.why}{shown}")
                    status = 1

    # collector current against ikf at each plan rating
    print()
    print(f"# each array's peak unit collector current at the plan's rating level, against ikf (reported, "
          "not rated)")
    print(f"{'case':{width}s} {'corner':8s} {'pin_dbm':>7s} {'q1_ma':>7s} {'q2_ma':>7s} {'ref_ma':>7s} "
          f"{'ikf_ma':>7s} {'of_ikf':>6s}")
    for case in cases:
        for c in corners:
            r = found[("plan", case[0], c)]
            if r.level is None:
                print(f"{case[0]:{width}s} {c:8s}  no rating level")
                continue
            figs = runs[(case[0], c)][r.level]
            peaks = array_peaks(figs)
            print(f"{case[0]:{width}s} {c:8s} {r.level:7.2f} {peaks['Q1'] * 1e3:7.3f} {peaks['Q2'] * 1e3:7.3f} "
                  f"{peaks['reference'] * 1e3:7.3f} {figs['ikf'] * 1e3:7.3f} {max(peaks.values()) / figs['ikf']:6.2f}")

    if pad:
        print()
        esd_record(runs, found, cases, corners, width)
    else:
        # blocker
        print()
        print(f"{'corner':8s} {'gain_before_db':>14s} {'gain_burst_db':>13s} {'gain_settled_db':>15s} "
              f"{'recovery_ns':>11s}  setting")
        recovery = {}
        for c in corners:
            figs, reasons, setting = blockers[c]
            if figs is None:
                print(f"{c:8s} not run: {'; '.join(reasons)}")
                recovery[c] = None
                status = 1
                continue
            recovery[c] = figs["recovery_ns"]
            print(f"{c:8s} {figs['gain_before_db']:14.2f} {figs['gain_burst_db']:13.2f} {figs['gain_settled_db']:15.2f} "
                  f"{figs['recovery_ns']:11.2f}  {setting}" + (f" ({'; '.join(reasons)})" if reasons else ""))
        slowest = [c for c in corners if recovery[c] is not None]
        if slowest:
            worst = max(slowest, key=lambda c: recovery[c])
            print(f"blocker recovery within 0.5 dB: {recovery[worst]:.2f} ns at {worst}, the slowest of "
                  f"{' '.join(slowest)}")

    worst_table(runs, found, cases, corners, width)
    worst = {}
    for label in ("28 GHz on", "28 GHz low gain"):
        levels = {c: found[("plan", label, c)].level if found[("plan", label, c)].found else None
                  for c in corners}
        worst[label] = worst_corner(levels)
    if None in worst.values():
        print("low gain against high gain (plan): not rated at some corner")
    else:
        print(f"low gain against high gain (plan): the largest 28 GHz input rises by "
              f"{worst['28 GHz low gain'][0] - worst['28 GHz on'][0]:.2f} dB, from {worst['28 GHz on'][0]:.2f} dBm "
              f"({', '.join(worst['28 GHz on'][1])}) to {worst['28 GHz low gain'][0]:.2f} dBm "
              f"({', '.join(worst['28 GHz low gain'][1])})")
    for case in cases:
        if case[1] == 28e9 and case[2] == 1:
            isolation(found, case[0], corners)
    return status


def esd_record(runs, found, cases, corners, width):
    """Each ESD diode's peak forward current at each rating level of the
    padded view, unrated (ESD_RATING)."""
    print(f"# the ESD diodes' peak forward current at each rating level, uA (unrated: the kit states no "
          "current rating; below 0 none conducts forward, the figure its leakage); vpad: v(rfin)'s peaks, V")
    print(f"{'case':{width}s} {'limits':12s} {'corner':8s} {'pin_dbm':>7s}"
          + "".join(f" {d[0][3:] + '_ua':>9s}" for d in DIODES) + f" {'vpad_hi':>7s} {'vpad_lo':>7s}  largest")
    for case in cases:
        for name in LIMIT_SETS:
            for c in corners:
                r = found[(name, case[0], c)]
                if r.level is None:
                    print(f"{case[0]:{width}s} {name:12s} {c:8s}  no rating level")
                    continue
                figs = runs[(case[0], c)][r.level]
                top = max(DIODES, key=lambda d: figs[d[0]])
                most = f"{top[2]} at {top[1]}" if figs[top[0]] > 0 else "none forward"
                print(f"{case[0]:{width}s} {name:12s} {c:8s} {r.level:7.2f}"
                      + "".join(f" {figs[d[0]] * 1e6:9.4f}" for d in DIODES)
                      + f" {figs['vpadi_max']:7.4f} {figs['vpadi_min']:7.4f}  {most}")


def worst_table(runs, found, cases, corners, width):
    """The ratings at the worst corner of each case and limit set."""
    print()
    print("# the ratings at the worst corner: dBm available from 50 ohm at rfin")
    print(f"{'case':{width}s} {'limits':12s} {'corner':16s} {'largest_dbm':>11s}  binding")
    for case in cases:
        for name in LIMIT_SETS:
            levels = {c: found[(name, case[0], c)].level if found[(name, case[0], c)].found else None
                      for c in corners}
            pick = worst_corner(levels)
            if pick is None:
                missing = " ".join(c for c, v in levels.items() if v is None)
                print(f"{case[0]:{width}s} {name:12s} {'-':16s} {'-':>11s}  not rated at {missing}")
                continue
            level, held = pick
            binding = "; ".join(sorted({stress_name(k) for c in held for k in found[(name, case[0], c)].binding}))
            print(f"{case[0]:{width}s} {name:12s} {','.join(held):16s} {level:11.2f}  {binding}")


def isolation(found, label, corners):
    """The T/R isolation in transmit that a pd-high case's ratings ask."""
    for name in LIMIT_SETS:
        levels = {c: found[(name, label, c)].level if found[(name, label, c)].found else None
                  for c in corners}
        pick = worst_corner(levels)
        if pick is None:
            print(f"T/R isolation in transmit ({name}): not rated")
        else:
            print(f"T/R isolation in transmit ({name}): the transmit leakage reaching rfin at "
                  f"{label.replace('GHz ', 'GHz, ', 1)}, "
                  f"must stay at or below {pick[0]:.2f} dBm available ({', '.join(pick[1])}); a transmitter of P dBm "
                  f"needs at least P - ({pick[0]:.2f}) dB of isolation to rfin")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.ratings")
    ap.add_argument("rating", choices=("overdrive", "supply-ramp", "input-ratings"))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--extracted", help="extracted core netlist in place of ip/jonvel_core.sp "
                    "(input-ratings: build/extracted/jonvel_core.spice unless --schematic)")
    ap.add_argument("--schematic", action="store_true", help="the schematic core, ip/ as it is")
    ap.add_argument("--pad", action="store_true", help="input-ratings: the padded view, jonvel_pad")
    args = ap.parse_args(argv)
    if args.pad and args.rating != "input-ratings":
        raise SystemExit("--pad is an option of input-ratings")
    if args.schematic and args.extracted:
        raise SystemExit("--schematic and --extracted exclude each other")
    extracted = args.extracted
    if args.rating == "input-ratings" and not args.schematic and not extracted:
        extracted = str(ROOT / "build" / "extracted" / "jonvel_core.spice")
    if extracted and not Path(extracted).is_file():
        raise SystemExit(f"{extracted}: no extracted core")
    if args.rating == "overdrive":
        return overdrive(args.workers, extracted)
    if args.rating == "supply-ramp":
        return supply_ramp(args.workers, extracted)
    return input_ratings(max(1, args.workers), extracted, argv, args.pad)


if __name__ == "__main__":
    sys.exit(main())
