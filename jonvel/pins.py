# ---------------------------------------------------------------------
# pins.py    the iref pin's voltage at the locked corners
# ---------------------------------------------------------------------
"""python3 -m jonvel.pins iref [--workers 3] [--extracted CORE]

Runs benches/op.sp on the IP as built at the four locked corners and
prints a record for runs/: the iref pin's voltage at 1 mA, the room it
leaves the platform's current source below the supply, and the bench's
currents. With --extracted the core in the run's copy of ip/ is that
netlist. The exit status is 1 when a corner did not simulate.
"""

from __future__ import annotations

import argparse
import shutil
import sys

from jonvel import ratings, search

FIGS = ("v_iref", "iref_headroom", "v_vcc", "icc_ma", "ic1_ma", "ic2_ma")


def iref(workers, extracted=None):
    ip, digest = ratings.snapshot(extracted)
    names = ratings.probe_names(extracted) if extracted else None
    try:
        jobs = [(corner, ratings.deck("op", corner, {}, ip=ip, names=names), FIGS)
                for corner in ratings.CORNER_ORDER]
        results = ratings.run_all(jobs, workers)
    finally:
        shutil.rmtree(ip.parent.parent, ignore_errors=True)
    print(ratings.provenance("iref-pin", "op", workers, digest, extracted)
          .replace("python3 -m jonvel.ratings iref-pin", "python3 -m jonvel.pins iref"))
    print("# op at each corner; iref 1 mA from the supply (vdd before 1 nH + 0.5 ohm), "
          "20 pH between vssi and vss, 50 ohm at rfin and rfout; icc includes iref")
    print("corner      vdd_v  temp_c   v_iref  headroom    v_vcc   icc_ma  ic1_ma  ic2_ma")
    ran = []
    for corner in ratings.CORNER_ORDER:
        figs, error = results[corner]
        plan = search.CORNERS[corner]
        if figs is None:
            print(f"{corner:<9} {plan['vdd']:7.2f} {plan['temp']:7.0f}  did not simulate: {error}")
            continue
        ran.append(figs)
        print(f"{corner:<9} {plan['vdd']:7.2f} {plan['temp']:7.0f} {figs['v_iref']:8.4f} "
              f"{figs['iref_headroom']:9.4f} {figs['v_vcc']:8.4f} {figs['icc_ma']:8.3f} "
              f"{figs['ic1_ma']:7.3f} {figs['ic2_ma']:7.3f}")
    if len(ran) != len(ratings.CORNER_ORDER):
        print("not every corner simulated: no range given")
        return 1
    volts = [figs["v_iref"] for figs in ran]
    print(f"iref pin at 1 mA: {min(volts):.4f} to {max(volts):.4f} V over the corners; "
          f"least room below the supply {min(figs['iref_headroom'] for figs in ran):.4f} V")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.pins")
    ap.add_argument("record", choices=("iref",))
    ap.add_argument("--workers", type=int, default=3)
    ap.add_argument("--extracted", default=None, help="extracted core netlist in place of ip/jonvel_core.sp")
    args = ap.parse_args(argv)
    return iref(args.workers, args.extracted)


if __name__ == "__main__":
    sys.exit(main())
