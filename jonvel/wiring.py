# ---------------------------------------------------------------------
# wiring.py    the drawn wiring at typical and high-end values
# ---------------------------------------------------------------------
"""python3 -m jonvel.wiring [--workers 2] [--extracted CORE]

The IP as built (ip/ copied, its core replaced by the extracted netlist)
through benches/sp.sp and benches/noise.sp at the locked corners, three
times: the drawn paths' resistance (ip/straps.sp) at the kit's typical
values, at its high-end values (every wire_* instance with high=1), and
with none (each of those resistors at 1 uohm, the straps' inductance
kept). Prints the record for runs/wiring.txt; runs and logs stay in
build/wiring. The exit status is 1 when a run gave no figures or a locked
row is missed with the high-end values.
"""

from __future__ import annotations

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jonvel import padsweep, ratings, stability

WORK = padsweep.ROOT / "build" / "wiring"
CASES = ("none", "typical", "high")
# where each value set bites, as the plan names it: (corner, row)
WATCHED = (("ff_cold", "s11"), ("ff_cold", "s22"), ("ss_hot", "s21"), ("tt", "nf"))
WIRE = re.compile(r"(?m)^(x\S+\s+\S+\s+\S+\s+wire_\w+)\s*$")
VALUE = re.compile(r"\{high \? [0-9.eE+-]+ : [0-9.eE+-]+\}")


class WiringError(RuntimeError):
    """An IP copy that does not carry the drawn wiring as expected."""


def high_ip(ip: Path) -> None:
    """Every wire_* instance in the copy's jonvel.sp takes high=1."""
    text = ip.read_text()
    wired, count = WIRE.subn(r"\1 high=1", text)
    if count == 0:
        raise WiringError(f"{ip}: no wire_* instance")
    ip.write_text(wired)


def bare_ip(ip: Path) -> None:
    """Every drawn path's resistor in the copy's straps.sp at 1 uohm."""
    straps = ip.parent / "straps.sp"
    text, count = VALUE.subn("1e-6", straps.read_text())
    if count == 0:
        raise WiringError(f"{straps}: no wire resistor")
    straps.write_text(text)


def copies(extracted: Path) -> dict:
    """{case: jonvel.sp of an ip/ copy}"""
    ips = {}
    for case in CASES:
        folder = WORK / f"ip_{case}"
        folder.mkdir(parents=True)
        ips[case] = stability.copy_ip(folder, 0.0, extracted)
    high_ip(ips["high"])
    bare_ip(ips["none"])
    return ips


def run_cases(ips: dict, corners: list[str], workers: int) -> dict:
    """{(corner, case): (figures, error)}"""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(corner, case): pool.submit(padsweep.attempt, WORK / corner / case, ips[case], corner, None, 0.0)
                for corner in corners for case in CASES}
        return {key: job.result() for key, job in jobs.items()}


def report(results: dict, corners: list[str], rows: list) -> int:
    by_name = {row.name: row for row in rows}
    print(f"{'corner':8s} {'wiring':8s} {'s21_db':>8s} {'nf_db':>7s} {'s11_db':>8s} {'s22_db':>8s} "
          f"{'k':>7s} {'delta':>7s}  result")
    for corner in corners:
        for case in CASES:
            figs, error = results[(corner, case)]
            head = f"{corner:8s} {case:8s}"
            if figs is None:
                print(f"{head} DID NOT RUN: {error}")
                continue
            missed = padsweep.misses(figs, rows)
            values = " ".join(form.format(figs[figure]) for _, figure, form in padsweep.COLUMNS)
            verdict = ("A FIGURE MISSING" if missed is None else
                       "locked rows met" if not missed else "MISSES " + ",".join(missed))
            print(f"{head} {values}  {verdict}")

    print()
    moves = []
    for corner, name in WATCHED:
        figure = by_name[name].figure
        typical, high = results[(corner, "typical")][0], results[(corner, "high")][0]
        none = results[(corner, "none")][0]
        if typical is None or high is None or none is None:
            moves.append(f"{name} at {corner}: not run")
            continue
        moves.append(f"{name} at {corner} {none[figure]:.3f} with none, {typical[figure]:.3f} typical, "
                     f"{high[figure]:.3f} high ({high[figure] - typical[figure]:+.3f} from typical)")
    print("where the wiring bites: " + "; ".join(moves))

    failed = [key for key, (figs, _) in results.items() if figs is None]
    high_misses = [corner for corner in corners
                   if results[(corner, "high")][0] is not None and padsweep.misses(results[(corner, "high")][0], rows)]
    closing = (f"{len(failed)} of {len(results)} runs FAILED" if failed else f"all {len(results)} runs gave figures")
    closing += (f"; with the high-end values a locked row is missed at {', '.join(high_misses)}" if high_misses
                else "; with the high-end values every locked row is met at every corner")
    print(closing)
    return 1 if failed or high_misses else 0


def main(argv=None) -> int:
    argv, workers, extracted = ratings.record_args("python3 -m jonvel.wiring", argv, 2)
    rows, corners = padsweep.locked_rows(), padsweep.locked_corners()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    try:
        ips = copies(extracted)
    except WiringError as exc:
        raise SystemExit(str(exc))
    digest = padsweep.digest_of(ips["typical"].parent)
    print("\n".join(padsweep.provenance("wiring", "jonvel.wiring", argv, workers, extracted, digest,
                                        corners)), flush=True)
    print("# benches/sp.sp (S21, S11, S22 over 26.5-29.5 GHz, K and |Delta| over 1-60 GHz) and benches/noise.sp "
          "(NF over the band, 290 K source); the drawn paths' series resistance of ip/straps.sp at the kit's "
          "typical values, its high-end values (high=1), and none (1 uohm, the straps' inductance kept)")
    print(f"# locked rows: {'; '.join(row.text() for row in rows)}")
    return report(run_cases(ips, corners, workers), corners, rows)


if __name__ == "__main__":
    sys.exit(main())
