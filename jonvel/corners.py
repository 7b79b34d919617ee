# ---------------------------------------------------------------------
# corners.py    the front and the IP beyond the locked corners
# ---------------------------------------------------------------------
"""python3 -m jonvel.corners plan --extracted CORE [--workers 4]
                                   the IP as built at slow, typical and fast process,
                                   1.15 and 1.25 V, 0 and 70 C (the plan's twelve corners)
python3 -m jonvel.corners crossings [--extracted CORE] [--workers 4]
                                   the IP as built at the crossings that the ranges allow
python3 -m jonvel.corners front [--wiring CORE] [--workers 4]
                                   the search front's feasible rows at the plan's corners

All simulate with the project's sp and noise benches (jonvel.search), one
ngspice thread a run, and print one line a run with the figures that the
specification's rows judge, marked against the rows' limits (S21 >= 12 dB,
NF <= 6 dB, S11 and S22 <= -8 dB over 26.5-29.5 GHz; K > 1 and |Delta| < 1
over 1-60 GHz), S21's peak frequency and its max - min over the band, and
a closing summary of the worst figures. They are design records for runs/,
not sign-off: signoff run judges the locked corners.

"The IP as built" is ip/ copied once for the whole record, with the core
replaced by the extracted netlist when --extracted is given.

Process corners pair the transistor, resistor and capacitor corners as the
locked corners do: slow = ss with hbt, res and cap at wcs; fast = ff with
bcs. The crossings add what no locked corner holds: the fast transistor at
the hot end and low supply, and passives against transistors (slow passives
with the fast HBT, and the other way round), at both temperatures.
"""

from __future__ import annotations

import argparse
import csv
import itertools
import multiprocessing
import shutil
import sys
import tempfile
from pathlib import Path

from jonvel import search, stability

PROCESS = {"slow": dict(process="ss", hbt="wcs", res="wcs", cap="wcs"),
           "typical": dict(process="tt", hbt="typ", res="typ", cap="typ"),
           "fast": dict(process="ff", hbt="bcs", res="bcs", cap="bcs")}

CROSSINGS = {
    "slow_cold_lowv": dict(PROCESS["slow"], vdd=1.15, temp=0),
    "fast_hot_lowv": dict(PROCESS["fast"], vdd=1.15, temp=70),
    "fast_hot_highv": dict(PROCESS["fast"], vdd=1.25, temp=70),
    "slow_hot_highv": dict(PROCESS["slow"], vdd=1.25, temp=70),
    "rc_slow_hbt_fast_cold": dict(process="ff", hbt="bcs", res="wcs", cap="wcs", vdd=1.25, temp=0),
    "rc_slow_hbt_fast_hot": dict(process="ff", hbt="bcs", res="wcs", cap="wcs", vdd=1.15, temp=70),
    "rc_fast_hbt_slow_hot": dict(process="ss", hbt="wcs", res="bcs", cap="bcs", vdd=1.15, temp=70),
    "rc_fast_hbt_slow_cold": dict(process="ss", hbt="wcs", res="bcs", cap="bcs", vdd=1.15, temp=0),
}

# The binding rows, as (figure, bound, sense).
ROWS = (("s21_min_db", 12.0, "min"), ("nf_max_db", 6.0, "max"), ("s11_max_db", -8.0, "max"),
        ("s22_max_db", -8.0, "max"), ("k_min", 1.0, "min"), ("delta_max", 1.0, "max"))


def misses(figs):
    return [name for name, bound, sense in ROWS
            if (figs[name] < bound if sense == "min" else figs[name] > bound)]


def line(label, figs):
    text = " ".join(f"{name}={figs[name]:.3f}" for name, _, _ in ROWS)
    text += f" f_kmin_ghz={figs['f_kmin_ghz']:.1f}"
    text += f" ic1_ma={figs['ic1_ma_sp']:.3f} ic2_ma={figs['ic2_ma_sp']:.3f} pdc_mw={figs['pdc_mw']:.3f}"
    text += f" f_peak_ghz={figs['f_peak_ghz']:.1f} s21_slope_db={figs['s21_slope_db']:.2f}"
    missed = misses(figs)
    return f"{label}: {text} -> " + ("meets every row" if not missed else "MISSES " + ",".join(missed))


def _run(job):
    label, netlist, corner, base = job
    folder = Path(base) / label.replace(" ", "_").replace("/", "_")
    try:
        return label, search.evaluate_netlist(netlist, folder, corner), None
    except Exception as error:
        return label, None, str(error)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def run_all(jobs, workers=4):
    base = tempfile.mkdtemp(prefix="jonvel-corners-")
    try:
        with multiprocessing.Pool(workers) as pool:
            return pool.map(_run, [(*job, base) for job in jobs], chunksize=1)
    finally:
        shutil.rmtree(base, ignore_errors=True)


def report(results):
    failed = 0
    for label, figs, error in results:
        if error:
            print(f"{label}: DID NOT RUN: {error}")
            failed += 1
        else:
            print(line(label, figs))
            failed += bool(misses(figs))
    print(f"{len(results)} runs, {failed} missing a row or not run")
    summary([(label, figs) for label, figs, error in results if not error])
    return failed


def summary(runs):
    """Worst of each row's figure over the runs and where, and the range
    of S21's peak frequency and slope."""
    if not runs:
        return
    for name, bound, sense in ROWS:
        pick = min if sense == "min" else max
        label, figs = pick(runs, key=lambda run: run[1][name])
        where = f" at {figs['f_kmin_ghz']:.1f} GHz" if name == "k_min" else ""
        print(f"worst {name}: {figs[name]:.3f}{where} ({label}), limit {bound:g}")
    for name, unit in (("f_peak_ghz", "GHz"), ("s21_slope_db", "dB")):
        values = [figs[name] for _, figs in runs]
        print(f"{name} range: {min(values):.2f} to {max(values):.2f} {unit}")


def front_jobs(path=search.ROOT / "runs/search_front.csv"):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise SystemExit(f"{path}: not a search front")
    rows = [row for row in csv.DictReader(lines[1:]) if row["feasible"] == "1"]
    if not rows:
        raise SystemExit(f"{path}: no feasible point")
    jobs = []
    for n, row in enumerate(rows):
        point = {}
        for name, lo, hi, kind in search.VARIABLES:
            value = row[name]
            point[name] = (tuple(int(v) for v in value.split(":")) if kind == "coil"
                           else int(value) if kind == "int" else float(value))
        netlist = search.candidate_netlist(point)
        for (pname, proc), vdd, temp in itertools.product(PROCESS.items(), (1.15, 1.25), (0, 70)):
            jobs.append((f"front row {n + 1} {pname} {vdd:.2f} V {temp} C", netlist, dict(proc, vdd=vdd, temp=temp)))
    return jobs


def crossing_jobs(ip):
    netlist = f".include {ip}\n"
    return [(f"ip {name} ({c['process']}, hbt {c['hbt']}, res/cap {c['res']}, {c['vdd']:.2f} V, {c['temp']} C)",
             netlist, c) for name, c in CROSSINGS.items()]


def plan_jobs(ip):
    netlist = f".include {ip}\n"
    return [(f"ip {pname} {vdd:.2f} V {temp} C", netlist, dict(proc, vdd=vdd, temp=temp))
            for (pname, proc), vdd, temp in itertools.product(PROCESS.items(), (1.15, 1.25), (0, 70))]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.corners")
    ap.add_argument("run", choices=("plan", "crossings", "front"))
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--extracted", help="plan, crossings: extracted core netlist in place of ip/jonvel_core.sp")
    ap.add_argument("--wiring", help="front: extracted core netlist whose wiring capacitance the rows carry")
    args = ap.parse_args(argv)
    command = f"python3 -m jonvel.corners {args.run}"
    if args.run == "front":
        if args.wiring:
            search.use_wiring(args.wiring)
            command += f" --wiring {args.wiring}"
        source = f"the search front's feasible rows in runs/search_front.csv, with {search.wiring_note()}"
    elif args.extracted:
        if not Path(args.extracted).is_file():
            raise SystemExit(f"{args.extracted}: no extracted core")
        command += f" --extracted {args.extracted}"
        source = f"the IP as built in ip/ with the core extracted ({args.extracted})"
    else:
        source = "the IP as built in ip/ (schematic core)"
    target = {"plan": "front-corners", "crossings": "crossings"}.get(args.run)
    made = f"`make {target}` ({command}, jonvel/corners.py)" if target else f"`{command}` (jonvel/corners.py)"
    print(f"# generated by {made}: {source}; benches/sp.sp and noise.sp, lgnd {search.LGND * 1e12:g} pH, "
          f"supply 1 nH + 0.5 ohm; S21's peak looked for over {search.PEAK_SPAN[0] / 1e9:g}-"
          f"{search.PEAK_SPAN[1] / 1e9:g} GHz, its slope is max - min over the band", flush=True)

    snapshot = tempfile.mkdtemp(prefix="jonvel-corners-ip-")
    try:
        if args.run == "front":
            jobs = front_jobs()
        else:
            ip = stability.copy_ip(snapshot, 0.0, args.extracted)
            jobs = plan_jobs(ip) if args.run == "plan" else crossing_jobs(ip)
        failed = report(run_all(jobs, args.workers))
    finally:
        shutil.rmtree(snapshot, ignore_errors=True)
    # A miss is recorded, not hidden; the make target keeps the record either way.
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
