# ---------------------------------------------------------------------
# search.py    step two of the sizing, many-objective search
# ---------------------------------------------------------------------
"""python3 -m jonvel.search [--seed 1] [--population 48] [--generations 30]
                          [--workers 4] [--out runs/search_front.csv]

Each candidate (jonvel/candidate.py) runs the project's sp and noise benches
with its netlist in place of ip/jonvel.sp, at tt (1.20 V, 27 C), in a folder
of its own, ngspice on one thread. Figures are read by jonvel.post, as in
sign-off.

Objectives: S21 at 28 GHz up, NF at 28 GHz down, DC power down, coil area
down. Constraints at tt: S21 at least 17 dB over the band (the locked row
is 12 dB at every corner after extraction); S21's peak over 20-36 GHz inside
26.5-29.5 GHz and its max - min over the band under 1 dB; S11 and S22 at
most -10 dB over 25.0-31.4 GHz; K at least 1.2 and |Delta| at most 0.99
over 1-60 GHz; NF at most 3.5 dB; DC power at most 13.5 mW. A candidate
that meets these gets a second sp run at ff_cold with 1 fF added between
each array's collector and base (drawn overlap), where K must reach 1.2,
then the IIP3 estimate at tt, which must reach -6 dBm: one two-tone
transient at -30 dBm a tone, 27.5 and 28.5 GHz, IIP3 = Pin + (P_fund -
P_IM3) / 2 with the larger IM3 tone (1 GHz spacing reads 2-3 dB lower
than 200 MHz, so the estimate errs low).

NSGA-II (Deb et al., "A fast and elitist multiobjective genetic algorithm:
NSGA-II", IEEE TEC 2002) with constraint domination, simulated binary
crossover and polynomial mutation on a unit cube mapped to VARIABLES;
integers are rounded. Seed, population and generation counts come from the
command line and are written to the result.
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
import time
from pathlib import Path

import numpy as np

from jonvel import candidate, post, spice, twotone
from jonvel.spice import CORNERS, PDK, ROOT, TT, header, spiceinit  # noqa: F401
from jonvel.coils import load_front

# constraints
S21_MIN = 17.0             # dB over the band, tt
PEAK_BAND = (26.5e9, 29.5e9)
PEAK_SPAN = (20e9, 36e9)   # where S21's peak is looked for
SLOPE_MAX = 1.0            # dB, max - min of S21 over the band
K_MIN = 1.2
CBC_ADDED = 1e-15          # F, base-collector overlap case at ff_cold
LGND = 20e-12              # H, between the source's and the load's ground

# name, low, high, kind ("int", "log" or a coil)
# Arrays keep at least six units, so each averages the kit's area
# mismatch. The capacitors, the coils and Rst open below the first
# circuit's ranges, which peaked S21 near 20 GHz.
VARIABLES = [
    ("k1", 6, 12, "int"),
    ("k2", 6, 14, "int"),
    ("i1", 2.5e-3, 5.0e-3, "lin"),
    ("i2", 3.5e-3, 7.0e-3, "lin"),
    ("cin", 0.1e-12, 2.0e-12, "log"),
    ("cc", 0.04e-12, 1.5e-12, "log"),
    ("cout", 0.03e-12, 1.0e-12, "log"),
    ("rst", 1.0, 100.0, "log"),
    ("lb", 0.10e-9, 1.20e-9, "coil"),
    ("le", 0.02e-9, 0.11e-9, "coil"),
    ("lc1", 0.06e-9, 0.60e-9, "coil"),
    ("le2", 0.02e-9, 0.15e-9, "coil"),
    ("lc2", 0.06e-9, 0.60e-9, "coil"),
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


def bench_deck(bench, netlist_file, corner=TT, lgnd=None, lg=None):
    """The project's bench deck with the candidate in place of ip/jonvel.sp,
    the corner's models ahead of it, and lgnd (H) and the lg state (0 or 1)
    if given."""
    params = {name: value for name, value in (("lgnd", lgnd), ("lg", lg)) if value is not None}
    return spice.bench(bench, header(corner), netlist_file, **params)


# wiring capacitors of the extracted core, from use_wiring
WIRING = {"path": None, "placed": None, "dropped": 0.0}


def use_wiring(path):
    """Every candidate carries the drawn core's wiring capacitance (the
    extracted netlist at path), so the search sees what extraction adds."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no extracted core; extract it first (signoff sim with the core's layout)")
    WIRING["placed"], WIRING["dropped"] = candidate.read_wiring(path)
    WIRING["path"] = str(path)


def wiring_note():
    if not WIRING["path"]:
        return "no wiring capacitance"
    placed = sum(c for caps in WIRING["placed"].values() for *_, c in caps)
    return (f"wiring capacitance of {WIRING['path']} ({placed * 1e15:.0f} fF placed, "
            f"{WIRING['dropped'] * 1e15:.0f} fF on fixed blocks' nets left out)")


def candidate_netlist(point, cbc=0.0):
    inc = "".join(f".include {ROOT / p}\n" for p in candidate.INCLUDES)
    return inc + candidate.netlist(point, cbc, WIRING["placed"])


def evaluate(point, folder, corner=TT, timeout=120, with_ip3=False):
    """Figures of one point at tt; the ff_cold margin run and the IIP3
    estimate follow only while every earlier constraint holds."""
    folder = Path(folder)
    figs = evaluate_netlist(candidate_netlist(point), folder / "tt", corner, timeout)
    figs["coil_area_um2"] = sum(_coil_area(point[name]) for name in candidate.COILS)
    if not with_ip3 or violation(figs):
        return figs
    margin = evaluate_netlist(candidate_netlist(point, CBC_ADDED), folder / "ff_cold_cbc",
                              CORNERS["ff_cold"], timeout, benches=("sp",))
    figs["k_min_ff_cbc"] = margin["k_min"]
    if violation(figs):
        return figs
    figs["iip3_est_dbm"] = two_tone(folder / "tt", corner, timeout=timeout)
    return figs


def evaluate_netlist(netlist, folder, corner=TT, timeout=120, benches=("sp", "noise"), lgnd=None, lg=None):
    """Figures of an IP netlist (text defining subcircuit jonvel) from the
    given benches, run in `folder`; lgnd and lg as in bench_deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "cand.sp").write_text(netlist)
    figs = {}
    for bench in benches:
        (folder / f"{bench}.sp").write_text(bench_deck(bench, "cand.sp", corner, lgnd, lg))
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
        figs.update(post.sp_figures(folder, "sp.log") if bench == "sp" else post.noise_figures(folder))
    if "sp" in benches:
        current = figs["ic1_ma_sp"] + figs["ic2_ma_sp"] + candidate.IREF * 1e3
        figs["pdc_mw"] = corner["vdd"] * current
        figs.update(_shape(folder))
    return figs


# the IIP3 estimate: one run of benches/twotone.sp, coarse and short
TONE_STEP = 0.5e-12          # s
TONE_RELTOL = 1e-4
TONE_WINDOW = 2e-9           # s, the 2 ns after the first 2 ns


def two_tone_deck(corner=TT, pin=-30.0):
    """benches/twotone.sp for the estimate, the candidate as cand.sp."""
    from jonvel.ip3 import dbm_to_amplitude
    emf = 2 * dbm_to_amplitude(pin, 50.0)        # available power pin: EMF twice the matched amplitude
    return twotone.deck(header(corner), "cand.sp", (TONE_STEP, TONE_RELTOL), emf,
                        stop=2 * TONE_WINDOW, lgnd=LGND)


def two_tone(folder, corner=TT, pin=-30.0, timeout=120):
    """Input IP3 estimate (dBm) from one two-tone run at `pin` dBm a tone."""
    from jonvel.ip3 import amplitude_to_dbm
    try:
        spice.run(folder, "tones.sp", two_tone_deck(corner, pin), timeout)
    except spice.SpiceError as exc:
        raise RuntimeError(f"ngspice failed on the two tones in {folder}: {exc}") from None
    tones = twotone.read(folder / "tones.txt", starts=(TONE_WINDOW,))["rfout"][0]
    return pin + (amplitude_to_dbm(tones.fund, 50.0) - amplitude_to_dbm(tones.im3, 50.0)) / 2


def _coil_area(ij):
    from jonvel.coils import coil_params
    return coil_params(*ij, front=candidate.FRONT)["area"]


def _shape(folder):
    """S11 and S22 at most over 25.0-31.4 GHz, S21's peak frequency over
    PEAK_SPAN, S21's max - min over the band, and where K is least."""
    from jonvel.rawio import read_s2p
    from jonvel.sparam import BAND, db20, rollet
    ntw = read_s2p(folder / post.S2P_FILE, amplifier=True)
    f = ntw.f

    def inside(lo, hi):
        return (f >= lo - 1) & (f <= hi + 1)

    guard, span, band = inside(25.0e9, 31.4e9), inside(*PEAK_SPAN), inside(*BAND)
    s21 = db20(ntw.s[:, 1, 0])
    k, _ = rollet(ntw.s)
    return {"s11_guard_db": float(db20(ntw.s[guard, 0, 0]).max()),
            "s22_guard_db": float(db20(ntw.s[guard, 1, 1]).max()),
            "f_peak_ghz": float(f[span][np.argmax(s21[span])] / 1e9),
            "s21_slope_db": float(s21[band].max() - s21[band].min()),
            "f_kmin_ghz": float(f[np.argmin(k)] / 1e9)}


def misses(figs):
    """Each constraint's miss by name (positive when missed); the ff_cold
    margin and the IIP3 estimate only once they have run."""
    lo, hi = (x / 1e9 for x in PEAK_BAND)
    out = {
        "s21_min": S21_MIN - figs["s21_min_db"],
        "f_peak": max(lo - figs["f_peak_ghz"], figs["f_peak_ghz"] - hi),
        "slope": figs["s21_slope_db"] - SLOPE_MAX,
        "s11": figs["s11_guard_db"] + 10.0,
        "s22": figs["s22_guard_db"] + 10.0,
        "k": K_MIN - figs["k_min"],
        "delta": figs["delta_max"] - 0.99,
        "nf": figs["nf_max_db"] - 3.5,
        "pdc": figs["pdc_mw"] - 13.5,
    }
    if "k_min_ff_cbc" in figs:
        out["k_ff_cbc"] = K_MIN - figs["k_min_ff_cbc"]
    if "iip3_est_dbm" in figs:
        out["iip3"] = -6.0 - figs["iip3_est_dbm"]
    return out


def violation(figs):
    """Sum of the constraint misses (0 when every constraint holds); the
    peak's miss counts in GHz, the others in dB, mW or plain numbers."""
    return float(sum(max(0.0, m) for m in misses(figs).values()))


def feasible(figs):
    """Every constraint met, the ff_cold margin and IIP3 among them (they run last)."""
    return "k_min_ff_cbc" in figs and "iip3_est_dbm" in figs and violation(figs) == 0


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
    began = time.monotonic()
    with multiprocessing.Pool(workers) as pool:
        def run(batch):
            nonlocal counter
            jobs = [(counter + n, x, coil_groups, base) for n, x in enumerate(batch)]
            counter += len(batch)
            out = pool.map(_job, jobs, chunksize=1)
            return [(x, point, figs, ok) for x, (_, point, figs, ok) in zip(batch, out)]

        pop = run(xs)
        records += pop
        print(f"generation 0: {sum(feasible(f) for _, _, f, ok in pop if ok)} feasible, "
              f"{time.monotonic() - began:.0f} s", flush=True)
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
            live = [f for _, _, f, ok in pop if ok]
            least = min(live, key=violation) if live else None
            missed = " ".join(n for n, m in misses(least).items() if m > 0) if least else "-"
            print(f"generation {generation + 1}/{generations}: {sum(map(feasible, live))} feasible, "
                  f"least violation {violation(least) if least else math.inf:.3f} ({missed or 'none'}), "
                  f"{time.monotonic() - began:.0f} s", flush=True)
    scores = [_objectives(f, ok) for _, _, f, ok in pop]
    front = [pop[p] for p in _sort(scores)[0]]
    return front, records


FIGURES = ("s21_min_db", "s21_28g_db", "f_peak_ghz", "s21_slope_db", "nf_max_db", "nf_28g_db",
           "s11_max_db", "s22_max_db", "s11_guard_db", "s22_guard_db", "k_min", "f_kmin_ghz",
           "delta_max", "k_min_ff_cbc", "pdc_mw", "coil_area_um2", "ic1_ma_sp", "ic2_ma_sp",
           "iip3_est_dbm")


def least_violating(records, count=12):
    """The `count` simulated candidates with the least violation, distinct."""
    out, seen = [], set()
    for record in sorted((r for r in records if r[3]), key=lambda r: violation(r[2])):
        key = repr(sorted(record[1].items()))
        if key not in seen:
            seen.add(key)
            out.append(record)
        if len(out) == count:
            break
    return out


def write_front(path, front, seed, population, generations, evaluated, failed,
                rows_are="the final non-dominated front, feasible ones first"):
    names = [v[0] for v in VARIABLES]
    with open(path, "w", newline="") as out:
        out.write(f"# generated by `python3 -m jonvel.search` (jonvel/search.py): seed {seed}, "
                  f"population {population}, generations {generations}, {evaluated} candidates simulated "
                  f"at tt (1.20 V, 27 C), {failed} of them failed to simulate; {wiring_note()}; k_min_ff_cbc from ff_cold with "
                  f"{CBC_ADDED * 1e15:g} fF added base-collector on each array; lgnd {LGND * 1e12:g} pH; rows are "
                  f"{rows_are}; missed names the constraints missed; "
                  f"coils as group:index of runs/coil_front.csv\n")
        w = csv.writer(out)
        w.writerow(["feasible", "violation", "missed", *names, *FIGURES])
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
            missed = " ".join(name for name, m in misses(figs).items() if m > 0)
            rows.append((bad, v, missed, vals, [f"{figs[k]:.4f}" if k in figs else "" for k in FIGURES]))
        for bad, v, missed, vals, fig in sorted(rows, key=lambda r: (r[0], r[1] if r[0] else -float(r[4][1]))):
            w.writerow([int(not bad), f"{v:.4f}", missed, *vals, *fig])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.search", description=__doc__.split("\n\n")[0])
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--population", type=int, default=48)
    ap.add_argument("--generations", type=int, default=30)
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--out", default="runs/search_front.csv")
    ap.add_argument("--wiring", help="extracted core netlist whose wiring capacitance every candidate carries")
    args = ap.parse_args(argv)
    if args.wiring:
        use_wiring(args.wiring)
    base = Path(tempfile.mkdtemp(prefix="jonvel-search-"))
    try:
        front, records = search(args.seed, args.population, args.generations, args.workers, base)
    finally:
        shutil.rmtree(base, ignore_errors=True)
    failed = sum(not ok for *_, ok in records)
    if any(ok and feasible(figs) for _, _, figs, ok in front):
        write_front(args.out, front, args.seed, args.population, args.generations, len(records), failed)
        print(f"{len(records)} candidates, {failed} failed to simulate; front of {len(front)} in {args.out}")
    else:
        least = least_violating(records)
        write_front(args.out, least, args.seed, args.population, args.generations, len(records), failed,
                    rows_are=f"the {len(least)} least violating of all simulated, none being feasible")
        print(f"{len(records)} candidates, {failed} failed to simulate; none feasible, "
              f"the {len(least)} least violating in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
