"""Step two of the sizing: a many-objective search at typical.

    python3 -m jonvel.search [--seed 1] [--population 48] [--generations 30]
                             [--workers 8] [--out runs/search_front.csv]

Each candidate (jonvel/candidate.py) is simulated by the project's own sp
and noise benches (benches/sp.sp, benches/noise.sp), with the candidate's
netlist in place of ip/jonvel.sp, at the typical corner (tt, 1.20 V, 27 C),
in a folder of its own, ngspice on one thread, WORKERS candidates at once.
The figures are read by the product code (jonvel.post), as in sign-off.

Objectives (the plan, "Sizing"): S21 at 28 GHz up, NF at 28 GHz down, DC
power down, coil area down. Constraints, from the locked rows at tt with
margins: S21 over the band at least 17 dB (the plan's budget asked 18; with
18 the search found no candidate that also met the IIP3 estimate below, see
the design notes; the locked row asks 12 dB at every corner after
extraction); S11 and S22 at most
-10 dB over 25.0-31.4 GHz (B5's guard band); K at least 1.2 and |Delta|
at most 0.99 over 1-60 GHz; NF over the band at most 3.5 dB; DC power at
most 13.5 mW; and an input IP3 estimate of at least -6 dBm, so that the
worst corner (ff_cold, 2-3 dB more gain) keeps the -10 dBm row. The IIP3
estimate is one two-tone transient at -30 dBm a tone, 27.5 and 28.5 GHz
(whole cycles: 1 ns windows), IIP3 = Pin + (P_fund - P_IM3) / 2 with the
larger of the two IM3 tones; it runs only for candidates that meet every
other constraint. (Tones 1 GHz apart read 2-3 dB lower here than tones
200 MHz apart, so the estimate errs low.)

The search is NSGA-II (Deb et al., "A fast and elitist multiobjective
genetic algorithm: NSGA-II", IEEE TEC 2002) with constraint domination,
simulated binary crossover and polynomial mutation on a unit cube that
maps to the variables below; integers (unit counts, coil indices) are
rounded. The seed, population and generation counts are fixed by the
command line and written to the result.
"""

from __future__ import annotations

import argparse
import csv
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from jonvel import candidate, post
from jonvel.coils import load_front

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"
TT = {"process": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "vdd": 1.20, "temp": 27}

# name, low, high, kind ("int", "log" or a coil)
VARIABLES = [
    ("k1", 6, 12, "int"),
    ("k2", 7, 14, "int"),
    ("i1", 3.0e-3, 5.0e-3, "lin"),
    ("i2", 4.0e-3, 7.0e-3, "lin"),
    ("cin", 0.2e-12, 2.0e-12, "log"),
    ("cc", 0.15e-12, 1.5e-12, "log"),
    ("cout", 0.08e-12, 1.0e-12, "log"),
    ("rst", 3.0, 60.0, "log"),
    ("lb", 0.20e-9, 0.70e-9, "coil"),
    ("le", 0.025e-9, 0.11e-9, "coil"),
    ("lc1", 0.12e-9, 0.60e-9, "coil"),
    ("le2", 0.020e-9, 0.15e-9, "coil"),
    ("lc2", 0.12e-9, 0.60e-9, "coil"),
]

OBJECTIVES = ("s21_28g_db", "nf_28g_db", "pdc_mw", "coil_area_um2")
SENSE = (-1, 1, 1, 1)          # maximise S21, minimise the rest


def groups():
    """{i: [j ...]} of the coil front, and each group's inductance (nH)."""
    front = load_front(ROOT / "runs/coil_front.csv")
    out, l_of = {}, {}
    for (i, j), row in sorted(front.items()):
        out.setdefault(i, []).append(j)
        l_of.setdefault(i, row["L_target_nH"])
    return out, l_of


def decode(x, coil_groups):
    """A point of the unit cube as a design point."""
    groups_, l_of = coil_groups
    point = {}
    for xi, (name, lo, hi, kind) in zip(x, VARIABLES):
        xi = float(min(max(xi, 0.0), 1.0))
        if kind == "int":
            point[name] = int(round(lo + xi * (hi - lo)))
        elif kind == "lin":
            point[name] = lo + xi * (hi - lo)
        elif kind == "log":
            point[name] = lo * (hi / lo) ** xi
        else:
            # coil: x picks a group i by inductance (log scale), and the
            # fraction left over picks j within the group (j = 0 best Q)
            ls = [i for i in sorted(groups_) if lo * 1e9 <= l_of[i] <= hi * 1e9]
            pos = xi * (len(ls) - 1e-9)
            i = ls[int(pos)]
            js = groups_[i]
            point[name] = (i, js[int((pos - int(pos)) * len(js))])
    return point


def header(corner=TT):
    models = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
             f".lib {models}/cornerRES.lib res_{corner['res']}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for the kit's compiled models, one thread."""
    osdi = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{p}'" for p in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_deck(bench, netlist_file, corner=TT):
    """The project's bench deck with the candidate in place of ip/jonvel.sp,
    and the corner's models and parameters ahead of it."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, rest = text.split("\n", 1)
    if ".include ../ip/jonvel.sp" not in rest:
        raise RuntimeError(f"benches/{bench}.sp does not include ../ip/jonvel.sp")
    rest = rest.replace(".include ../ip/jonvel.sp", f".include {netlist_file}")
    rest = re.sub(r"(?m)^\.param vdd=.*$", "", rest)
    return title + "\n" + header(corner) + rest


def candidate_netlist(point):
    inc = "".join(f".include {ROOT / p}\n" for p in candidate.INCLUDES)
    return inc + candidate.netlist(point)


def evaluate(point, folder, corner=TT, timeout=120, with_ip3=False):
    """Figures of one point: runs the sp and noise benches in `folder`."""
    figs = evaluate_netlist(candidate_netlist(point), folder, corner, timeout, with_ip3)
    figs["coil_area_um2"] = sum(_coil_area(point[name]) for name in candidate.COILS)
    return figs


def evaluate_netlist(netlist, folder, corner=TT, timeout=120, with_ip3=False):
    """Figures of an IP netlist (text defining subcircuit jonvel): the sp and
    noise benches, and the two-tone estimate if asked, in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "cand.sp").write_text(netlist)
    figs = {}
    for bench in ("sp", "noise"):
        (folder / f"{bench}.sp").write_text(bench_deck(bench, "cand.sp", corner))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=PDK)
        run = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=timeout)
        (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
            raise RuntimeError(f"ngspice failed on {bench} in {folder}")
        for name in ("ic1_ma", "ic2_ma"):
            found = re.findall(rf"(?m)^{name} = (\S+)", run.stdout)
            if not found:
                raise RuntimeError(f"{bench}: {name} not printed")
            figs[f"{name}_{bench}"] = float(found[-1])
        figs.update(post.sp_figures(folder) if bench == "sp" else post.noise_figures(folder))
    current = figs["ic1_ma_sp"] + figs["ic2_ma_sp"] + candidate.IREF * 1e3
    figs["pdc_mw"] = corner["vdd"] * current
    figs["s11_guard_db"], figs["s22_guard_db"] = _guard(folder)
    if with_ip3 and violation(figs) == 0:        # the last constraint, and the slowest
        figs["iip3_est_dbm"] = two_tone(folder, corner, timeout=timeout)
    return figs


TWO_TONE = """Jonvel: two tones at 27.5 and 28.5 GHz, {pin} dBm each, for an IIP3 estimate
{header}.include cand.sp
.options method=gear reltol=1e-4
vsup vsup 0 dc {vdd}
lsup vsup vsl 1n
rsup vsl vcc 0.5
iref vsup iref dc 1m
v1 emf mid dc 0 sin(0 {emf:.6g} 27.5e9)
v2 mid 0 dc 0 sin(0 {emf:.6g} 28.5e9)
rs emf rfin 50
rl rfout 0 50
xdut rfin rfout vcc iref 0 jonvel
.control
set num_threads=1
tran 0.5p 4n 2n 0.5p
linearize v(rfout)
set wr_vecnames
wrdata tones.txt v(rfout)
.endc
.end
"""


def two_tone(folder, corner=TT, pin=-30.0, timeout=120):
    """Input IP3 estimate (dBm) from one two-tone run at `pin` dBm a tone."""
    from jonvel.ip3 import amplitude_to_dbm, dbm_to_amplitude
    from jonvel.rawio import read_wrdata
    emf = 2 * dbm_to_amplitude(pin, 50.0)        # available power pin: EMF twice the matched amplitude
    (folder / "tones.sp").write_text(TWO_TONE.format(pin=pin, header=header(corner), vdd=corner["vdd"], emf=emf))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=PDK)
    run = subprocess.run(["ngspice", "-b", "tones.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    if run.returncode != 0 or re.search(r"(?im)^error", run.stdout + run.stderr):
        raise RuntimeError(f"ngspice failed on the two tones in {folder}")
    data = read_wrdata(folder / "tones.txt", [("v(rfout)", "real")], scale="time")
    t, v = data.x, data["v(rfout)"]
    keep = t >= 2e-9 - 1e-16
    t, v = t[keep][:-1], v[keep][:-1]         # 2 ns: two whole cycles of the 1 GHz beat
    spectrum = np.fft.rfft(v) / len(v) * 2
    freq = np.fft.rfftfreq(len(v), t[1] - t[0])

    def level(f0):
        return amplitude_to_dbm(abs(spectrum[np.argmin(abs(freq - f0))]), 50.0)

    fund = min(level(27.5e9), level(28.5e9))
    im3 = max(level(26.5e9), level(29.5e9))
    return pin + (fund - im3) / 2


def _coil_area(ij):
    from jonvel.coils import coil_params
    return coil_params(*ij, front=candidate.FRONT)["area"]


def _guard(folder):
    """S11 and S22 at most over the guard band 25.0-31.4 GHz (plan, B5)."""
    from jonvel.rawio import read_s2p
    from jonvel.sparam import db20
    ntw = read_s2p(folder / post.S2P_FILE, amplifier=True)
    f = ntw.f
    band = (f >= 25.0e9 - 1) & (f <= 31.4e9 + 1)
    return float(db20(ntw.s[band, 0, 0]).max()), float(db20(ntw.s[band, 1, 1]).max())


def violation(figs):
    """Sum of the constraint misses (0 when every constraint holds)."""
    misses = [
        17.0 - figs["s21_min_db"],
        figs["s11_guard_db"] + 10.0,
        figs["s22_guard_db"] + 10.0,
        1.2 - figs["k_min"],
        figs["delta_max"] - 0.99,
        figs["nf_max_db"] - 3.5,
        figs["pdc_mw"] - 13.5,
    ]
    if "iip3_est_dbm" in figs:
        misses.append(-6.0 - figs["iip3_est_dbm"])
    return float(sum(max(0.0, m) for m in misses))


def feasible(figs):
    """Every constraint met, the IIP3 estimate among them (it runs last)."""
    return "iip3_est_dbm" in figs and violation(figs) == 0


def _job(args):
    index, x, coil_groups, base = args
    point = decode(x, coil_groups)
    folder = Path(base) / f"c{index:05d}"
    try:
        figs = evaluate(point, folder, with_ip3=True)
        ok = True
    except Exception as error:      # a failed candidate is infeasible, and recorded
        figs, ok = {"error": str(error)[:200]}, False
    shutil.rmtree(folder, ignore_errors=True)
    return index, point, figs, ok


def _objectives(figs, ok):
    if not ok:
        return np.full(len(OBJECTIVES), np.inf), np.inf
    # a candidate whose IIP3 was not estimated has missed another constraint,
    # or met them all but for rounding: either way it is not feasible
    v = violation(figs) + (0.0 if feasible(figs) or violation(figs) > 0 else 1e-6)
    return np.array([s * figs[n] for n, s in zip(OBJECTIVES, SENSE)]), v


def _dominates(a, b):
    (fa, va), (fb, vb) = a, b
    if va > 0 or vb > 0:
        return va < vb
    return bool(np.all(fa <= fb) and np.any(fa < fb))


def _sort(scores):
    """Non-dominated fronts (lists of indices)."""
    n = len(scores)
    dominated = [[] for _ in range(n)]
    count = [0] * n
    for p in range(n):
        for q in range(n):
            if p != q and _dominates(scores[p], scores[q]):
                dominated[p].append(q)
            elif p != q and _dominates(scores[q], scores[p]):
                count[p] += 1
    fronts, current = [], [p for p in range(n) if count[p] == 0]
    while current:
        fronts.append(current)
        nxt = []
        for p in current:
            for q in dominated[p]:
                count[q] -= 1
                if count[q] == 0:
                    nxt.append(q)
        current = nxt
    return fronts


def _crowding(front, scores):
    dist = {p: 0.0 for p in front}
    if len(front) <= 2:
        return {p: math.inf for p in front}
    f = np.array([scores[p][0] for p in front])
    for m in range(f.shape[1]):
        order = np.argsort(f[:, m])
        span = f[order[-1], m] - f[order[0], m]
        dist[front[order[0]]] = dist[front[order[-1]]] = math.inf
        if span <= 0 or not np.isfinite(span):
            continue
        for k in range(1, len(front) - 1):
            dist[front[order[k]]] += (f[order[k + 1], m] - f[order[k - 1], m]) / span
    return dist


def _select(scores, size):
    chosen = []
    for front in _sort(scores):
        if len(chosen) + len(front) <= size:
            chosen += front
        else:
            crowd = _crowding(front, scores)
            chosen += sorted(front, key=lambda p: -crowd[p])[: size - len(chosen)]
            break
    return chosen


def _offspring(rng, parents, rank, crowd, size, eta_c=15.0, eta_m=20.0):
    dim = parents.shape[1]

    def tournament():
        a, b = rng.integers(len(parents), size=2)
        if rank[a] != rank[b]:
            return a if rank[a] < rank[b] else b
        return a if crowd[a] >= crowd[b] else b

    kids = []
    while len(kids) < size:
        p1, p2 = parents[tournament()], parents[tournament()]
        c1, c2 = p1.copy(), p2.copy()
        for d in range(dim):
            if rng.random() < 0.5:
                u = rng.random()
                beta = (2 * u) ** (1 / (eta_c + 1)) if u <= 0.5 else (1 / (2 * (1 - u))) ** (1 / (eta_c + 1))
                c1[d] = 0.5 * ((1 + beta) * p1[d] + (1 - beta) * p2[d])
                c2[d] = 0.5 * ((1 - beta) * p1[d] + (1 + beta) * p2[d])
        for c in (c1, c2):
            for d in range(dim):
                if rng.random() < 1.0 / dim:
                    u = rng.random()
                    delta = (2 * u) ** (1 / (eta_m + 1)) - 1 if u < 0.5 else 1 - (2 * (1 - u)) ** (1 / (eta_m + 1))
                    c[d] += delta
            kids.append(np.clip(c, 0.0, 1.0))
    return np.array(kids[:size])


def search(seed, population, generations, workers, base, start=None):
    rng = np.random.default_rng(seed)
    coil_groups = groups()
    dim = len(VARIABLES)
    xs = rng.random((population, dim))
    if start is not None:
        xs[0] = start
    records, counter = [], 0
    with multiprocessing.Pool(workers) as pool:
        def run(batch):
            nonlocal counter
            jobs = [(counter + n, x, coil_groups, base) for n, x in enumerate(batch)]
            counter += len(batch)
            out = pool.map(_job, jobs, chunksize=1)
            return [(x, point, figs, ok) for x, (_, point, figs, ok) in zip(batch, out)]

        pop = run(xs)
        records += pop
        for generation in range(generations):
            scores = [_objectives(f, ok) for _, _, f, ok in pop]
            fronts = _sort(scores)
            rank = np.zeros(len(pop), int)
            crowd = np.zeros(len(pop))
            for r, front in enumerate(fronts):
                c = _crowding(front, scores)
                for p in front:
                    rank[p], crowd[p] = r, c[p]
            kids = run(_offspring(rng, np.array([x for x, *_ in pop]), rank, crowd, population))
            records += kids
            both = pop + kids
            pop = [both[p] for p in _select([_objectives(f, ok) for _, _, f, ok in both], population)]
            best = min(violation(f) if ok else math.inf for _, _, f, ok in pop)
            print(f"generation {generation + 1}/{generations}: least violation {best:.3f}", flush=True)
    scores = [_objectives(f, ok) for _, _, f, ok in pop]
    front = [pop[p] for p in _sort(scores)[0]]
    return front, records


FIGURES = ("s21_min_db", "s21_28g_db", "nf_max_db", "nf_28g_db", "s11_max_db", "s22_max_db",
           "s11_guard_db", "s22_guard_db", "k_min", "delta_max", "pdc_mw", "coil_area_um2",
           "ic1_ma_sp", "ic2_ma_sp", "iip3_est_dbm")


def write_front(path, front, seed, population, generations, evaluated):
    names = [v[0] for v in VARIABLES]
    with open(path, "w", newline="") as out:
        out.write(f"# generated by `python3 -m jonvel.search` (jonvel/search.py): seed {seed}, "
                  f"population {population}, generations {generations}, {evaluated} candidates simulated "
                  f"at tt (1.20 V, 27 C); rows are the final non-dominated front, feasible ones first; "
                  f"coils as group:index of runs/coil_front.csv\n")
        w = csv.writer(out)
        w.writerow(["feasible", "violation", *names, *FIGURES])
        rows, seen = [], set()
        for _, point, figs, ok in front:
            key = tuple(str(point[n]) for n in names)
            if not ok or key in seen:
                continue
            seen.add(key)
            v = violation(figs)
            bad = not feasible(figs)
            vals = [f"{point[n][0]}:{point[n][1]}" if isinstance(point[n], tuple) else
                    (point[n] if isinstance(point[n], int) else f"{point[n]:.4g}") for n in names]
            rows.append((bad, v, vals, [f"{figs[k]:.4f}" if k in figs else "" for k in FIGURES]))
        for bad, v, vals, fig in sorted(rows, key=lambda r: (r[0], -float(r[3][1]))):
            w.writerow([int(not bad), f"{v:.4f}", *vals, *fig])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.search", description=__doc__.split("\n\n")[0])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--population", type=int, default=48)
    ap.add_argument("--generations", type=int, default=30)
    ap.add_argument("--workers", type=int, default=8)
    ap.add_argument("--out", default="runs/search_front.csv")
    args = ap.parse_args(argv)
    base = Path(tempfile.mkdtemp(prefix="jonvel-search-"))
    try:
        front, records = search(args.seed, args.population, args.generations, args.workers, base)
    finally:
        shutil.rmtree(base, ignore_errors=True)
    write_front(args.out, front, args.seed, args.population, args.generations, len(records))
    failed = sum(not ok for *_, ok in records)
    print(f"{len(records)} candidates, {failed} failed to simulate; front of {len(front)} in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
