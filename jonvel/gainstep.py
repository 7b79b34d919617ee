# ---------------------------------------------------------------------
# gainstep.py    sizing the gain step and the interstage re-tune
# ---------------------------------------------------------------------
"""The schematic case of the gain step, before it is drawn: a core
extracted without the branch, with ip/lna_gainstep.sp added at its c1
port (sizes set per candidate) and an estimate of the branch's drawn
wiring, Lc1 and Cc set per candidate. On a core extracted with the branch
drawn (its lg port), the branch is as drawn and only the coils and the
series capacitors are set. Each candidate runs the sp bench in both
states (the bench's lg: 0 high gain, 1 low gain) at the locked corners and
the noise bench at tt and ss_hot in both, and prints the step, its
flatness and phase, S21, S11, S22, K, abs(Delta) and NF beside today's
high-gain figures.

    python3 -m jonvel.gainstep --extracted build/extracted/jonvel_core.spice \
        [--today CORE] --out runs/gainstep_sizing.txt [--workers 4] CANDIDATE ...

A candidate is NAME=VALUE pairs joined by commas: a coil (lb, le, lc1,
le2, lc2) as I:J (a coil front point), cin, cc and cout (F), rst (ohm), w (switch
width, m), r (branch resistor, ohm), cdc (F);
"today" is the IP without the branch, on the core given by --today
(default --extracted, which must then be one without the branch).
"""

from __future__ import annotations

import argparse
import multiprocessing
import re
import shutil
import sys
import tempfile
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from jonvel import candidate, coils, search, spice
from jonvel.rawio import read_s2p

# estimate of the drawn branch's wiring, to vss: the c1 bus's extension to
# the block and the switch's drain strap (replaced by extraction once drawn)
WIRE_C1 = 4e-15
WIRE_GD = 4e-15

# the series capacitors by their nets in the extracted core
CAPS = {"cin": ("x1_b1", "in"), "cc": ("c1", "x2_b2a"), "cout": ("c2", "out")}

# the branch's sizes, set in the block file where the branch is not drawn
BRANCH_SIZES = ("w", "r", "cdc")

F_CENTER = 28e9
BAND = (26.5e9, 29.5e9)


def parse(text):
    """A candidate's settings from NAME=VALUE,... ('today': no branch)."""
    if text == "today":
        return {"today": True}
    out = {}
    for part in text.split(","):
        key, _, value = part.partition("=")
        if key in coils.NAMES:
            i, j = value.split(":")
            out[key] = (int(i), int(j))
        elif key in ("cin", "cc", "cout", "rst", "w", "r", "cdc"):
            out[key] = float(value)
        else:
            raise SystemExit(f"gainstep: unknown setting {key!r} in {text!r}")
    return out


def drawn(text):
    """True when an extracted core holds the drawn branch (its lg port)."""
    m = re.search(r"(?mi)^\.subckt\s+jonvel_core\s+(.*)$", text)
    return m is not None and "lg" in m.group(1).lower().split()


def case_ip(folder, settings, extracted):
    """ip/ copied into folder/ip with the extracted core and the branch at
    c1; returns the copy's jonvel.sp. The bench's lg sets the state."""
    target = Path(folder) / "ip"
    shutil.copytree(search.ROOT / "ip", target)
    core_text = Path(extracted).read_text()
    as_drawn = drawn(core_text)
    if as_drawn:
        if settings.get("today"):
            raise RuntimeError(f"{extracted} holds the drawn branch: today needs a core extracted without it")
        if any(name in settings for name in BRANCH_SIZES):
            raise RuntimeError(f"{extracted} holds the drawn branch: its sizes are the block file's, redrawn")
    else:
        # a core from before the branch: the lg port, to which the branch is added below
        core_text, n = re.subn(r"(?mi)^(\.subckt\s+jonvel_core\s.*\bpd)(\s+vss\s*)$", r"\1 lg\2", core_text)
        if n != 1:
            raise RuntimeError(f"{extracted}: no jonvel_core header ending in pd vss")
    (target / "jonvel_core.sp").write_text(core_text)
    choices = [(n, *settings.get(n, (i, j))) for n, i, j in coils.read_choice(target / "coil_choice.txt")]
    (target / "coils.sp").write_text(coils.render(choices))
    core = target / "jonvel_core.sp"
    for name, (a, b) in CAPS.items():
        if name not in settings:
            continue
        # the series capacitors are inside the extracted core: their device lines carry l and w
        side = candidate._um(candidate.cmim_side(settings[name]))
        text, n = re.subn(rf"(?mi)^(x\S+\s+{a}\s+{b}\s+cap_cmim\s+)l=\S+\s+w=\S+", rf"\g<1>l={side} w={side}",
                          core.read_text())
        if n != 1:
            raise RuntimeError(f"{name} not found once in the extracted core")
        core.write_text(text)
    if "rst" in settings:
        # Rst, stage 2's series base resistor, inside the extracted core
        length = candidate.rsil_length(settings["rst"], 2e-6)
        text, n = re.subn(r"(?mi)^(x\S+\s+x2_b2a\s+x2_b2\s+vss\s+rsil\s+)l=\S+\s+w=2u",
                          rf"\g<1>l={length * 1e6:.3f}u w=2u", core.read_text())
        if n != 1:
            raise RuntimeError("Rst not found once in the extracted core")
        core.write_text(text)
    if settings.get("today") or as_drawn:
        return target / "jonvel.sp"
    block = target / "lna_gainstep.sp"
    text = block.read_text()
    if "w" in settings:
        w = settings["w"]
        text = re.sub(r"(xmsw .*sg13_lv_nmos) w=\S+ l=(\S+) ng=\d+",
                      rf"\1 w={w * 1e6:.2f}u l=\2 ng={max(2, round(w / 5e-6))}", text)
    if "r" in settings:
        length = candidate.rsil_length(settings["r"], 4e-6)
        text = re.sub(r"(xrsh .*rsil) w=\S+ l=\S+", rf"\1 w=4u l={length * 1e6:.3f}u", text)
    if "cdc" in settings:
        side = candidate._um(candidate.cmim_side(settings["cdc"]))
        text = re.sub(r"(xcdc .*cap_cmim) w=\S+ l=\S+", rf"\1 w={side} l={side}", text)
    text = text.replace(".ends lna_gainstep", f"cwgd   gd  vss  {WIRE_GD:.3g}\n.ends lna_gainstep")
    block.write_text(text)
    text = core.read_text()
    lines = (f"x6     c1   lg   pdg  vss  lna_gainstep\n"
             f"cwgs   c1   vss  {WIRE_C1:.3g}\n")
    text, n = re.subn(r"(?mi)^\.ends\s+jonvel_core\b", lambda m: lines + m.group(0), text)
    if n != 1:
        raise RuntimeError(f"{extracted}: no single .ends jonvel_core")
    core.write_text(text)
    ip = target / "jonvel.sp"
    ip.write_text(ip.read_text().replace(".include jonvel_core.sp\n",
                                         ".include jonvel_core.sp\n.include lna_gainstep.sp\n"))
    return ip


def phase_28(folder):
    ntw = read_s2p(Path(folder) / "jonvel.s2p", amplifier=False)
    k = int(np.argmin(abs(ntw.f - F_CENTER)))
    return float(np.angle(ntw.s[k, 1, 0], deg=True)), ntw


def _job(args):
    label, settings, extracted, corner, lg, base = args
    folder = Path(base) / f"{label}_{corner}_{lg}"
    try:
        ip = case_ip(folder, settings, extracted)
        benches = ("sp", "noise") if corner in ("tt", "ss_hot") else ("sp",)
        figs = search.evaluate_netlist(f".include {ip}\n", folder / "run", search.CORNERS[corner],
                                       benches=benches, lg=lg)
        figs["phase_28"], ntw = phase_28(folder / "run")
        band = (ntw.f >= BAND[0]) & (ntw.f <= BAND[1])
        figs["s21_band"] = 20 * np.log10(abs(ntw.s[band, 1, 0]))
        if corner == IP3_CORNER and lg == 0:
            # the search's coarse two-tone estimate of the whole IP, high gain
            figs["iip3_est_dbm"] = search.two_tone(folder / "run", search.CORNERS[corner], timeout=600)
        return label, corner, lg, figs, None
    except Exception as exc:
        return label, corner, lg, None, str(exc)[:200]
    finally:
        shutil.rmtree(folder, ignore_errors=True)


def table(results, labels):
    """The record's lines: one block a candidate, one line a corner."""
    out = []
    for label in labels:
        out.append(f"\n## {label}")
        out.append("corner   S21min hi  S21@28 hi  lo   step  flat  dphase  S11 hi/lo      S22 hi/lo      "
                   "K hi/lo      |D| hi/lo    NF hi/lo")
        for corner in search.CORNERS:
            hi, lo = results.get((label, corner, 0)), results.get((label, corner, 1))
            if not isinstance(hi, dict) or not isinstance(lo, dict):
                out.append(f"{corner:8s} not run: {hi if not isinstance(hi, dict) else lo}")
                continue
            step = hi["s21_28g_db"] - lo["s21_28g_db"]
            steps = hi["s21_band"] - lo["s21_band"]
            flat = float(max(abs(steps - step)))
            dphase = (lo["phase_28"] - hi["phase_28"] + 180) % 360 - 180
            nf = (f"{hi['nf_max_db']:.2f}/{lo['nf_max_db']:.2f}" if "nf_max_db" in hi else "-")
            if "iip3_est_dbm" in hi:
                nf += f"  IIP3 est. {hi['iip3_est_dbm']:.2f} dBm"
            out.append(f"{corner:8s} {hi['s21_min_db']:9.2f} {hi['s21_28g_db']:9.2f} {lo['s21_28g_db']:6.2f} "
                       f"{step:6.2f} {flat:5.2f} {dphase:7.1f}  {hi['s11_max_db']:6.2f}/{lo['s11_max_db']:6.2f}  "
                       f"{hi['s22_max_db']:6.2f}/{lo['s22_max_db']:6.2f}  {hi['k_min']:5.2f}/{lo['k_min']:5.2f}  "
                       f"{hi['delta_max']:5.3f}/{lo['delta_max']:5.3f}  {nf}")
    return out


def run_batch(settings_list, extracted, workers, base, today=None):
    """{(label, corner, lg): figures or the error} of candidates c0, c1, ...;
    today: the core without the branch for "today" (default extracted)."""
    jobs = [(f"c{n}", st, (today or extracted) if st.get("today") else extracted, corner, lg, base)
            for n, st in enumerate(settings_list)
            for corner in search.CORNERS for lg in ((0,) if st.get("today") else (0, 1))]
    results = {}
    with multiprocessing.Pool(workers) as pool:
        for label, corner, lg, figs, error in pool.imap_unordered(_job, jobs):
            results[(label, corner, lg)] = figs if figs is not None else error
    for n, st in enumerate(settings_list):
        if st.get("today"):
            for corner in search.CORNERS:
                results[(f"c{n}", corner, 1)] = results[(f"c{n}", corner, 0)]
    return results


# the high-gain intercept is held by the search's two-tone estimate at the
# corner where the locked IIP3 row has least margin: the estimate read
# -6.70 dBm there on the core before the branch
IP3_CORNER = "ff_cold"
IP3_EST_MIN = -8.0

# the sizing cases, each a figure and its bound: (name, sense, bound, scale);
# high-gain S21 is held to today's at each corner less HI_S21_LOSS
HI_S21_LOSS = 0.3
CASES = [("hi_s11", 1, -10.0, 1.0), ("hi_s22", 1, -10.0, 1.0), ("hi_k", -1, 1.3, 0.1),
         ("lo_s11", 1, -10.0, 1.0), ("lo_s22", 1, -10.0, 1.0), ("lo_k", -1, 1.3, 0.1),
         ("step_lo", -1, 8.5, 0.5), ("step_hi", 1, 11.5, 0.5), ("flat", 1, 1.5, 0.5),
         ("phase", 1, 30.0, 10.0), ("lo_nf", 1, 6.0, 0.5), ("hi_ip3", -1, IP3_EST_MIN, 0.3)]


def case_figures(results, label, today):
    """{(case, corner): figure} of one candidate, and the high-gain S21 cases."""
    out = {}
    for corner in search.CORNERS:
        hi, lo = results.get((label, corner, 0)), results.get((label, corner, 1))
        if not isinstance(hi, dict) or not isinstance(lo, dict):
            return None
        step = hi["s21_28g_db"] - lo["s21_28g_db"]
        out.update({("hi_s21", corner): today[corner] - HI_S21_LOSS - hi["s21_min_db"],
                    ("hi_s11", corner): hi["s11_max_db"], ("hi_s22", corner): hi["s22_max_db"],
                    ("hi_k", corner): hi["k_min"], ("lo_s11", corner): lo["s11_max_db"],
                    ("lo_s22", corner): lo["s22_max_db"], ("lo_k", corner): lo["k_min"],
                    ("step_lo", corner): step, ("step_hi", corner): step,
                    ("flat", corner): float(max(abs(hi["s21_band"] - lo["s21_band"] - step))),
                    ("phase", corner): abs((lo["phase_28"] - hi["phase_28"] + 180) % 360 - 180)})
        if "nf_max_db" in lo:
            out[("lo_nf", corner)] = lo["nf_max_db"]
        if "iip3_est_dbm" in hi:
            out[("hi_ip3", corner)] = hi["iip3_est_dbm"]
    return out


def cost(figs):
    """Sum of squared misses, each in its own scale (0 when every case holds)."""
    if figs is None:
        return float("inf")
    total = 0.0
    for (case, corner), value in figs.items():
        if case == "hi_s21":
            miss = max(value, 0.0) / 0.1
        else:
            _, sense, bound, scale = next(c for c in CASES if c[0] == case)
            miss = max(sense * (value - bound), 0.0) / scale
        total += miss * miss
    return total


# the search's moves: coils by one group, the rest by a factor
COIL_MOVES = ("lb", "le", "lc1", "lc2")
FACTORS = {"cin": 1.1, "cc": 1.1, "cout": 1.1, "rst": 1.2, "w": 1.15, "r": 1.1, "cdc": 1.25}
LIMITS = {"cin": (0.8e-12, 1.5e-12), "cc": (0.08e-12, 0.3e-12), "cout": (0.08e-12, 0.16e-12),
          "rst": (3.0, 20.0), "w": (30e-6, 120e-6), "r": (8.0, 60.0), "cdc": (0.2e-12, 1.5e-12)}


def neighbours(point):
    out = []
    groups, _ = search.groups()
    for name in COIL_MOVES:
        i, j = point[name]
        out += [dict(point, **{name: (i + d, j if j in groups.get(i + d, ()) else 0)})
                for d in (-1, 1) if i + d in groups]
    for name, f in FACTORS.items():
        if name not in point:
            continue
        lo, hi = LIMITS[name]
        out += [dict(point, **{name: v}) for v in (point[name] / f, point[name] * f) if lo <= v <= hi]
    return out


def shown(point):
    return ",".join(f"{k}={v[0]}:{v[1]}" if isinstance(v, tuple) else f"{k}={v:.4g}" for k, v in point.items())


def pattern_search(start, extracted, workers, base, rounds, log, today_core=None):
    """Best point after `rounds` of trying every neighbour of the best."""
    today = run_batch([{"today": True}], extracted, workers, base, today_core)
    today = {c: today[("c0", c, 0)]["s21_min_db"] for c in search.CORNERS}
    best = dict(start)
    res = run_batch([best], extracted, workers, base)
    best_cost = cost(case_figures(res, "c0", today))
    log(f"start {shown(best)} cost {best_cost:.3f}")
    for n in range(rounds):
        trial = neighbours(best)
        res = run_batch(trial, extracted, workers, base)
        costs = [cost(case_figures(res, f"c{k}", today)) for k in range(len(trial))]
        k = int(np.argmin(costs))
        if costs[k] >= best_cost:
            log(f"round {n + 1}: no neighbour better than {best_cost:.3f}; stop")
            break
        best, best_cost = trial[k], costs[k]
        log(f"round {n + 1}: {shown(best)} cost {best_cost:.3f}")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.gainstep", description=__doc__.split("\n\n")[0])
    ap.add_argument("candidates", nargs="+")
    ap.add_argument("--extracted", required=True)
    ap.add_argument("--today", help="a core extracted without the branch, for today's figures")
    ap.add_argument("--out", required=True)
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--search", type=int, default=0, metavar="ROUNDS",
                    help="pattern search from the first candidate, then print it beside the rest")
    args = ap.parse_args(argv)
    if not Path(args.extracted).is_file():
        raise SystemExit(f"{args.extracted}: no extracted core (make build/extracted/jonvel_core.spice)")
    if args.today and not Path(args.today).is_file():
        raise SystemExit(f"{args.today}: no extracted core")
    settings = {text: parse(text) for text in args.candidates}
    base = Path(tempfile.mkdtemp(prefix="gainstep-", dir=search.ROOT / "build"))
    notes = []
    if args.search:
        def log(line):
            notes.append(f"# search {line}")
            print(notes[-1], flush=True)
        best = pattern_search(settings[args.candidates[0]], args.extracted, args.workers, base, args.search, log,
                              args.today)
        args.candidates.append(shown(best))
        settings[args.candidates[-1]] = best
    results = run_batch([settings[t] for t in args.candidates], args.extracted, args.workers, base, args.today)
    shutil.rmtree(base, ignore_errors=True)
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# generated by `python3 -m jonvel.gainstep` (jonvel/gainstep.py), {stamp}",
             f"# extracted core {args.extracted}, the branch at c1 with {WIRE_C1 * 1e15:.0f} + "
             f"{WIRE_GD * 1e15:.0f} fF of estimated wiring; dB unless stated; NF at tt and ss_hot only",
             "# step = S21(lg low) - S21(lg high) at 28 GHz; flat = largest departure of the step over "
             "26.5-29.5 GHz from it; dphase = phase of S21 at 28 GHz, low minus high (degrees)"]
    lines += notes
    lines += [f"# c{n}: {text}" for n, text in enumerate(args.candidates)]
    lines += table(results, [f"c{n}" for n in range(len(args.candidates))])
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    errors = [k for k, v in results.items() if not isinstance(v, dict)]
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
