# ---------------------------------------------------------------------
# stability.py    K margin and ground inductance of the IP as built
# ---------------------------------------------------------------------
"""python3 -m jonvel.stability k-margin [--workers 4] [--extracted CORE]
python3 -m jonvel.stability ground-sweep [--workers 4] [--extracted CORE]

Both run the IP as built (ip/, read, never edited; with --extracted the
core is that extracted netlist) through the project's sp bench at the four
locked corners, one ngspice thread a run, and print one line a corner and
a closing line. k-margin: K's minimum over 1-60 GHz and
where, with lgnd 20 pH, as built and with CBC_ADDED between each array's
collector and base (a copy of ip/ per run). ground-sweep: the largest lgnd
at which K stays above 1 over 1-60 GHz, from a scan over SCAN and a
bisection of the first failing step.
"""

from __future__ import annotations

import argparse
import multiprocessing
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from jonvel import search

CBC_ADDED = search.CBC_ADDED            # F, on each array
LGND = search.LGND                      # H, the stated ground inductance
K_MARGIN = search.K_MIN
SCAN = np.arange(0, 201, 10) * 1e-12    # H, 0-200 pH in 10 pH steps
BISECTIONS = 4                          # 10 pH / 2^4 = 0.6 pH
STAGES = ("lna_stage1", "lna_stage2")


def add_cbc(text, subckt, cbc, collector=None):
    """Netlist text with cbc between the common collector and base of the
    npn13G2 array inside `subckt` (the one on `collector`, if given)."""
    match = re.search(rf"(?msi)^\.subckt {subckt} .*?^\.ends {subckt}\b", text)
    if not match:
        raise RuntimeError(f"no subcircuit {subckt}")
    body = match.group(0)
    nodes = set(re.findall(r"(?mi)^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+npn13G2\b", body))
    if collector:
        nodes = {pair for pair in nodes if pair[0] == collector}
    if len(nodes) != 1:
        raise RuntimeError(f"{subckt}: npn13G2 array without one common collector and base ({nodes})")
    collector, base = nodes.pop()
    line = f"cbc_added_{collector} {collector} {base} {cbc:.6g}\n"
    at = match.start() + body.lower().rindex(f".ends {subckt}".lower())
    return text[:at] + line + text[at:]


def copy_ip(folder, cbc=0.0, extracted=None):
    """ip/ copied into folder/ip, the core replaced by the extracted netlist
    if given, with cbc added across both arrays if not zero; returns the
    copy's jonvel.sp."""
    target = Path(folder) / "ip"
    shutil.copytree(search.ROOT / "ip", target)
    if extracted:
        core = target / "jonvel_core.sp"
        text = Path(extracted).read_text()
        if cbc:
            for collector in ("c1", "c2"):
                text = add_cbc(text, "jonvel_core", cbc, collector)
        core.write_text(text)
    elif cbc:
        for stage in STAGES:
            path = target / f"{stage}.sp"
            path.write_text(add_cbc(path.read_text(), stage, cbc))
    return target / "jonvel.sp"


def k_at(folder, corner, lgnd, cbc=0.0, extracted=None):
    """(K min, its frequency in GHz) of the IP at one corner and lgnd."""
    folder = Path(folder)
    ip = folder / "ip" / "jonvel.sp"
    if not ip.exists():
        ip = copy_ip(folder, cbc, extracted)
    figs = search.evaluate_netlist(f".include {ip}\n", folder / "run", corner, benches=("sp",), lgnd=lgnd)
    return figs["k_min"], figs["f_kmin_ghz"]


def _margin_job(job):
    name, cbc, extracted, base = job
    folder = Path(base) / f"{name}_{cbc * 1e15:g}fF"
    try:
        return name, cbc, k_at(folder, search.CORNERS[name], LGND, cbc, extracted), None
    except Exception as error:
        return name, cbc, None, str(error)[:300]
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def largest_lgnd(folder, corner, extracted=None):
    """Largest lgnd (H) with K above 1, K at each scan step, and whether
    the scan saw K recover after a failing step (bisection then unsound)."""
    ks = [k_at(folder, corner, lgnd, 0.0, extracted)[0] for lgnd in SCAN]
    ok = [k > 1 for k in ks]
    if not ok[0]:
        return 0.0, ks, False
    if all(ok):
        return float(SCAN[-1]), ks, False
    first = ok.index(False)
    recovers = any(ok[first:])
    lo, hi = SCAN[first - 1], SCAN[first]
    for _ in range(BISECTIONS):
        mid = 0.5 * (lo + hi)
        if k_at(folder, corner, mid, 0.0, extracted)[0] > 1:
            lo = mid
        else:
            hi = mid
    return float(lo), ks, recovers


def _sweep_job(job):
    name, extracted, base = job
    folder = Path(base) / name
    try:
        return name, largest_lgnd(folder, search.CORNERS[name], extracted), None
    except Exception as error:
        return name, None, str(error)[:300]
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def _pool(function, jobs, workers):
    base = tempfile.mkdtemp(prefix="jonvel-stability-")
    try:
        with multiprocessing.Pool(workers) as pool:
            return pool.map(function, [(*job, base) for job in jobs], chunksize=1)
    finally:
        shutil.rmtree(base, ignore_errors=True)


def _source(extracted):
    if not extracted:
        return "the IP as built in ip/ (schematic core)"
    if not Path(extracted).is_file():
        raise SystemExit(f"{extracted}: no extracted core")
    return f"the IP as built in ip/ with the core extracted ({extracted})"


def k_margin(workers, extracted=None):
    source = _source(extracted)
    jobs = [(name, cbc, extracted) for name in search.CORNERS for cbc in (0.0, CBC_ADDED)]
    results = _pool(_margin_job, jobs, workers)
    print(f"# generated by `make k-margin` (python3 -m jonvel.stability k-margin, jonvel/stability.py): "
          f"{source} through benches/sp.sp, lgnd {LGND * 1e12:g} pH, supply 1 nH + 0.5 ohm; "
          f"K min over 1-60 GHz as built and with {CBC_ADDED * 1e15:g} fF added base-collector across "
          f"each of the Q1 and Q2 arrays")
    table = {(name, cbc): (k, error) for name, cbc, k, error in results}
    failed, least = 0, None
    for name in search.CORNERS:
        parts = []
        for cbc in (0.0, CBC_ADDED):
            k, error = table[(name, cbc)]
            label = "as built" if not cbc else f"+{cbc * 1e15:g} fF"
            if error:
                parts.append(f"{label}: DID NOT RUN ({error})")
                failed += 1
                continue
            parts.append(f"{label}: K min {k[0]:.3f} at {k[1]:.1f} GHz")
            least = k[0] if least is None else min(least, k[0])
        worst = [table[(name, cbc)][0] for cbc in (0.0, CBC_ADDED)]
        holds = all(w is not None and w[0] >= K_MARGIN for w in worst)
        print(f"{name}: " + "; ".join(parts) + f" -> K >= {K_MARGIN:g} " + ("holds" if holds else "DOES NOT HOLD"))
    holds = not failed and least >= K_MARGIN
    print(f"least K over the corners, with and without the added capacitance: "
          f"{'none, runs failed' if least is None else f'{least:.3f}'} -> K >= {K_MARGIN:g} "
          + ("holds at every corner" if holds else "DOES NOT HOLD" if not failed else "NOT CHECKED, runs failed"))
    return 0 if holds else 1


def ground_sweep(workers, extracted=None):
    source = _source(extracted)
    results = _pool(_sweep_job, [(name, extracted) for name in search.CORNERS], workers)
    print(f"# generated by `make ground-sweep` (python3 -m jonvel.stability ground-sweep, jonvel/stability.py): "
          f"{source} through benches/sp.sp, supply 1 nH + 0.5 ohm; largest lgnd (between the "
          f"source's and the load's ground) with K > 1 over 1-60 GHz, from a scan of 0-{SCAN[-1] * 1e12:.0f} pH "
          f"in {(SCAN[1] - SCAN[0]) * 1e12:.0f} pH steps and {BISECTIONS} bisections of the first failing step")
    failed, limits = 0, []
    at = {round(x * 1e12): n for n, x in enumerate(SCAN)}
    for name, found, error in results:
        if error:
            print(f"{name}: DID NOT RUN ({error})")
            failed += 1
            continue
        limit, ks, recovers = found
        limits.append(limit)
        text = f">= {limit * 1e12:.0f} pH (no failure in the scan)" if limit >= SCAN[-1] else f"{limit * 1e12:.1f} pH"
        note = "; K recovers above 1 at a larger lgnd in the scan" if recovers else ""
        print(f"{name}: largest lgnd with K > 1: {text}; K min at 0 pH {ks[at[0]]:.3f}, "
              f"10 pH {ks[at[10]]:.3f}, 20 pH {ks[at[20]]:.3f}{note}")
    if failed:
        print(f"least over the corners: NOT CHECKED, {failed} corners did not run")
        return 1
    least = min(limits)
    holds = least >= LGND
    text = f">= {least * 1e12:.0f} pH" if least >= SCAN[-1] else f"{least * 1e12:.1f} pH"
    print(f"least over the corners: {text} -> K > 1 at the stated {LGND * 1e12:g} pH "
          + ("holds" if holds else "DOES NOT HOLD"))
    return 0 if holds else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.stability")
    ap.add_argument("run", choices=("k-margin", "ground-sweep"))
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--extracted", help="extracted core netlist in place of ip/jonvel_core.sp")
    args = ap.parse_args(argv)
    run = k_margin if args.run == "k-margin" else ground_sweep
    return run(args.workers, args.extracted)


if __name__ == "__main__":
    sys.exit(main())
