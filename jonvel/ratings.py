# ---------------------------------------------------------------------
# ratings.py    largest safe input level and supply ramp
# ---------------------------------------------------------------------
"""python3 -m jonvel.ratings overdrive [--workers 2] [--extracted CORE]
python3 -m jonvel.ratings supply-ramp [--workers 2] [--extracted CORE]

Each runs its bench (benches/overdrive.sp, benches/supply_ramp.sp) on the
IP as built at the four locked corners and prints a record for runs/.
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
from pathlib import Path

import numpy as np

from jonvel import search, stability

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


def deck(bench, corner, params, tran=None, ip=None, names=None):
    """The bench at a corner: the corner's models ahead of it, the IP by
    its full path (ip/jonvel.sp or a snapshot), each .param in `params`
    set, and the probes renamed by `names` (probe_names) if given."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = text.split("\n", 1)
    include = ".include ../ip/jonvel.sp"
    if rest.count(include) != 1:
        raise RuntimeError(f"benches/{bench}.sp does not include ../ip/jonvel.sp once")
    rest = rest.replace(include, f".include {ip or ROOT / 'ip' / 'jonvel.sp'}")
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
    return title + "\n" + search.header(search.CORNERS[corner]) + rest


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


def provenance(target, bench, workers, digest, extracted=None):
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in dirty if line.strip())
    state = f"commit {rev}" + (f", changed since: {' '.join(changed)}" if changed else "")
    core = (f"the core extracted ({extracted}) in place of ip/jonvel_core.sp" if extracted
            else "the schematic core")
    return (f"# generated by make {target} (python3 -m jonvel.ratings {target}): "
            f"benches/{bench}.sp on ip/jonvel.sp with {core} ({state}; the run's ip/ sha256 {digest}), "
            f"ngspice one thread a run, {workers} runs at once")


# ---------------------------------------------------------------------
# overdrive
# ---------------------------------------------------------------------
OVERDRIVE_FIGS = ("vce_max", "vce_idle", "vce_first", "vce_late1", "vce_late2", "vce_all", "pout_dbm")


def overdrive_job(corner, pin, ip=None, names=None):
    return (corner, round(float(pin), 4)), deck("overdrive", corner, {"pin": pin}, ip=ip, names=names), OVERDRIVE_FIGS


def overdrive_ok(figs):
    return figs is not None and figs["vce_all"] <= figs["vce_max"]


def safe_bracket(results, corner):
    """(highest level with every level up to it passing, next level tried)."""
    levels = sorted(pin for c, pin in results if c == corner)
    safe, above = None, None
    for pin in levels:
        if overdrive_ok(results[(corner, pin)][0]):
            safe = pin
        else:
            above = pin
            break
    return safe, above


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


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.ratings")
    ap.add_argument("rating", choices=("overdrive", "supply-ramp"))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--extracted", help="extracted core netlist in place of ip/jonvel_core.sp")
    args = ap.parse_args(argv)
    if args.extracted and not Path(args.extracted).is_file():
        raise SystemExit(f"{args.extracted}: no extracted core")
    if args.rating == "overdrive":
        return overdrive(args.workers, args.extracted)
    return supply_ramp(args.workers, args.extracted)


if __name__ == "__main__":
    sys.exit(main())
