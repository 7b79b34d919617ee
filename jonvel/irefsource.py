# ---------------------------------------------------------------------
# irefsource.py    the IP fed by a PMOS mirror against the ideal iref
# ---------------------------------------------------------------------
"""python3 -m jonvel.irefsource [--workers 2] [--extracted CORE]

benches/iref_source.sp on the IP as built (ip/ copied once, its core
replaced by the extracted netlist) at the locked corners, with iref from
the kit's PMOS 1:1 mirror on the supply fed by 1 mA (mirror=1) and from
the ideal 1 mA source (mirror=0); benches/sp.sp beside them checks that
the ideal case is sign-off's. Prints the record for runs/iref_source.txt;
runs and logs stay in build/iref_source. The exit status is 1 when a run
failed or the ideal case is not sp.sp's.
"""

from __future__ import annotations

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jonvel import padsweep, post, ratings, search, spice, sparam, stability
from jonvel.rawio import ResultError, read_s2p

ROOT = search.ROOT
WORK = ROOT / "build" / "iref_source"
SOURCES = {"ideal": 0, "mirror": 1}
PRINTED = ("iref_ma", "v_iref", "source_room", "ic1_ma", "ic2_ma")
SAME_DB = 1e-3                # dB, the ideal case against sp.sp
SAME_MA = 5e-4                # mA, the same


class SimError(RuntimeError):
    """A run that gave no figures, with the reason."""


def printed(log: str, names) -> dict:
    """The last `name = value` of each name in an ngspice log; SimError if one is missing."""
    figs = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", log)
        if not found:
            raise SimError(f"{name} not printed")
        figs[name] = float(found[-1])
    return figs


def run_case(folder: Path, ip: Path, corner: str, source: str) -> dict:
    """Printed figures and S21 (28 GHz, lowest in band) of one case; source
    "sp" is benches/sp.sp itself."""
    shutil.rmtree(folder, ignore_errors=True)
    try:
        if source == "sp":
            log = spice.run(folder, "sp.sp", ratings.deck("sp", corner, {}, ip=ip))
            figs = printed(log, ("ic1_ma", "ic2_ma"))
            figs.update(post.sp_figures(folder, "sp.log"))
            return figs
        text = ratings.deck("iref_source", corner, {"mirror": SOURCES[source]}, ip=ip)
        log = spice.run(folder, "iref_source.sp", text)
        figs = printed(log, PRINTED)
        network = read_s2p(folder / post.S2P_FILE, amplifier=True)
        figs.update(s21_28g_db=sparam.s21_db_at(network), s21_min_db=sparam.s21_min_db(network))
        return figs
    except (spice.SpiceError, ResultError, RuntimeError) as exc:
        raise SimError(str(exc)) from None


def attempt(*args):
    try:
        return run_case(*args), None
    except SimError as exc:
        return None, str(exc)


def compare(ideal: dict, mirror: dict) -> dict:
    """The mirror against the ideal source: currents in %, S21 in dB."""
    out = {f"{name}_pct": 100 * (mirror[name] / ideal[name] - 1) for name in ("iref_ma", "ic1_ma", "ic2_ma")}
    out.update({f"{name}_delta": mirror[name] - ideal[name] for name in ("s21_28g_db", "s21_min_db")})
    return out


def record(argv, workers: int, extracted: Path) -> int:
    corners = padsweep.locked_corners()
    s21_row = next(row for row in padsweep.locked_rows() if row.name == "s21")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    ip = stability.copy_ip(WORK, 0.0, extracted)
    print("\n".join(padsweep.provenance("iref-source", "jonvel.irefsource", argv, workers, extracted,
                                        padsweep.digest_of(ip.parent), corners)), flush=True)
    print("# benches/iref_source.sp: iref from the kit's sg13_lv_pmos 1:1 mirror (200 um / 1 um each side, "
          "sources on the supply ahead of 1 nH + 0.5 ohm, its input side fed by an ideal 1 mA), or from the ideal "
          "1 mA source; op, then .sp 1-60 GHz between 50 ohm ports; 20 pH between the grounds")
    print("# iref_ma: current into the pin; source_room: supply less the pin's voltage; S21 at 28 GHz and lowest "
          "over 26.5-29.5 GHz; the ideal case is checked against benches/sp.sp")

    cases = [(c, s) for c in corners for s in (*SOURCES, "sp")]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {(c, s): pool.submit(attempt, WORK / c / s, ip, c, s) for c, s in cases}
        results = {key: job.result() for key, job in jobs.items()}

    print(f"{'corner':8s} {'iref':6s} {'iref_ma':>8s} {'v_iref':>7s} {'room_v':>7s} {'ic1_ma':>7s} {'ic2_ma':>7s} "
          f"{'s21_28g':>8s} {'s21_min':>8s}")
    status, costs, apart_most = 0, [], 0.0
    for corner in corners:
        for source in SOURCES:
            figs, error = results[(corner, source)]
            if figs is None:
                print(f"{corner:8s} {source:6s}  DID NOT RUN: {error}")
                status = 1
                continue
            print(f"{corner:8s} {source:6s} {figs['iref_ma']:8.4f} {figs['v_iref']:7.4f} {figs['source_room']:7.4f} "
                  f"{figs['ic1_ma']:7.3f} {figs['ic2_ma']:7.3f} {figs['s21_28g_db']:8.3f} {figs['s21_min_db']:8.3f}")
        ideal, mirror = results[(corner, "ideal")][0], results[(corner, "mirror")][0]
        reference, error = results[(corner, "sp")]
        if reference is None:
            print(f"{corner}: benches/sp.sp DID NOT RUN: {error}")
            status = 1
        elif ideal is not None:
            apart = max(abs(ideal[name] - reference[name]) for name in ("s21_28g_db", "s21_min_db"))
            same = apart <= SAME_DB and all(abs(ideal[n] - reference[n]) <= SAME_MA for n in ("ic1_ma", "ic2_ma"))
            apart_most = max(apart_most, apart)
            if not same:
                print(f"{corner}: the ideal case is NOT benches/sp.sp's (S21 {apart:.4f} dB apart, ic1 "
                      f"{reference['ic1_ma']:.3f} mA, ic2 {reference['ic2_ma']:.3f} mA in sp.sp)")
                status = 1
        if ideal is None or mirror is None:
            continue
        cost = compare(ideal, mirror)
        costs.append((corner, mirror, cost))
        print(f"{corner}: the mirror delivers {mirror['iref_ma']:.3f} mA ({cost['iref_ma_pct']:+.1f} %); "
              f"ic1 {cost['ic1_ma_pct']:+.1f} %, ic2 {cost['ic2_ma_pct']:+.1f} %; S21 {cost['s21_28g_db_delta']:+.3f} dB "
              f"at 28 GHz, {cost['s21_min_db_delta']:+.3f} dB lowest in band")

    if status or len(costs) != len(corners):
        print("not every corner ran, or the ideal case is not benches/sp.sp's: no figures over the corners")
        return 1
    print(f"the ideal case against benches/sp.sp: S21 {apart_most:.2g} dB apart at most, ic1 and ic2 within "
          f"{SAME_MA * 1e3:g} uA")
    low = min(costs, key=lambda c: c[1]["iref_ma"])
    worst = min(costs, key=lambda c: c[2]["s21_min_db_delta"])
    least = min(costs, key=lambda c: c[1]["s21_min_db"])
    print(f"least current {low[1]['iref_ma']:.3f} mA at {low[0]} ({low[2]['iref_ma_pct']:+.1f} %); "
          f"largest S21 cost {worst[2]['s21_min_db_delta']:+.3f} dB lowest in band at {worst[0]}; with the mirror S21 "
          f"stays at {least[1]['s21_min_db']:.3f} dB or more ({least[0]}), "
          f"{'meeting' if s21_row.met(least[1]['s21_min_db']) else 'MISSING'} {s21_row.text()} dB")
    return 0


def main(argv=None) -> int:
    argv, workers, extracted = ratings.record_args("python3 -m jonvel.irefsource", argv, 2)
    return record(argv, workers, extracted)


if __name__ == "__main__":
    sys.exit(main())
