# ---------------------------------------------------------------------
# modelbench.py    the model's block runs at one corner, and its figures
# ---------------------------------------------------------------------
"""python3 -m jonvel.modelbench                      under signoff (command bench "model")
python3 -m jonvel.modelbench --corner tt --netlist build/extracted/jonvel_core.spice --out DIR

Every block run takes its devices and wiring capacitance from the
extracted core (signoff's $SIGNOFF_NETLIST), split into the blocks by
jonvel.blocks; the IIP3 runs (benches/twotone.sp for stage 1,
benches/twotone_c1.sp for stage 2) and the whole IP run the extracted core
in place between the coil models. Supply, reference and ground are those
of benches/sp.sp, so the model and the whole IP share the bench's 20 pH
between vssi and vss and its 1 nH + 0.5 ohm supply. The gain step's
branch sits in the interstage run, and every run holds pd and lg low (on,
high gain). Prints `name = value` lines for signoff; exit status 1 when
any run fails or a figure is not settled.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jonvel import blocks, ip3, model, search, spice, stability, twotone
from jonvel.rawio import ResultError

ROOT = search.ROOT
GRID = (20e9, 36e9, 65)            # block runs, 0.25 GHz steps through 28 GHz
STAGE1_DBM = (-35.0, -30.0, -25.0, -20.0)  # available power a tone at rfin
STAGE2_DBV = (-30.0, -25.0, -20.0)  # amplitude a tone held on c1
LOWER_DB = (0.0, -5.0, -10.0)       # level sets tried, until the slopes fit
# IM3 falls three times as fast as the level, and reltol sets its floor,
# so a lower level set runs with reltol lower by three times the step.
TIME_SETTLED_DB = 0.2               # IIP3, second window against the first
STEP_SETTLED_DB = 0.5               # IIP3, fine setting against coarse

SUPPLY_LINES = ("vsup", "lsup", "rsup", "iref", "lgnd")


class RunError(RuntimeError):
    """A run that failed or gave no settled figure."""


# ---------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------
def supply() -> str:
    """benches/sp.sp's supply, reference and ground lines, and its lgnd."""
    text = (ROOT / "benches/sp.sp").read_text()
    lines = [ln for ln in text.splitlines() if ln.split() and ln.split()[0] in SUPPLY_LINES]
    lgnd = re.findall(r"(?m)^\.param lgnd=(\S+)", text)
    if len(lines) != len(SUPPLY_LINES) or len(lgnd) != 1:
        raise RunError("benches/sp.sp: supply, iref or lgnd lines not found once each")
    return f".param lgnd={lgnd[0]}\n" + "\n".join(lines) + "\n"


# the IP's nets as the block benches name them
NETS = {"vssi": "gin", "vss": "0"}
COILS = ("lb", "le", "lc1", "le2", "lc2")
WIRES = ("in", "e1", "c1", "e2", "c2", "out")


def wiring(ip_text: str) -> dict[str, str]:
    """The coil and drawn-wiring lines of subcircuit jonvel (ip/jonvel.sp),
    nets renamed for the block benches: {coil: line, "wire_NAME": line}."""
    m = re.search(r"(?ms)^\.subckt jonvel .*?\n(.*?)^\.ends jonvel\b", ip_text)
    if not m:
        raise RunError("ip/jonvel.sp: no subcircuit jonvel")
    found = {}
    for line in m.group(1).splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        nodes = [NETS.get(n, n) for n in tokens[1:5]]
        if len(tokens) > 4 and tokens[4] == "coil" and tokens[0][1:] in COILS:
            found[tokens[0][1:]] = " ".join([tokens[0], *nodes[:3], *tokens[4:]])
        elif len(tokens) >= 4 and tokens[3].startswith("wire_"):
            found[tokens[3]] = " ".join([tokens[0], *nodes[:2], *tokens[3:]])
    missing = [c for c in COILS if c not in found] + [f"wire_{w}" for w in WIRES if f"wire_{w}" not in found]
    if missing:
        raise RunError(f"ip/jonvel.sp: no {', '.join(missing)}")
    return found


BLOCK_DECK = """Jonvel model: {name}, a two-port with noise, {temp} C
{header}
.include {ip}/coil.sp
.include {ip}/coils.sp
.include {ip}/straps.sp
.include blocks.spice
.csparam Rbase=50

* supply, reference and grounds as in benches/sp.sp
{supply}
{body}
.control
set num_threads=1
sp lin {n} {f1:.6g} {f2:.6g} 1
set wr_vecnames
set wr_singlescale
wrdata block.txt s_1_1 s_1_2 s_2_1 s_2_2 nf nfmin rn sopt
.endc
.end
"""

# the bias block, decoupling and emitter paths that every stage run needs for its operating point
ENVIRONMENT = """xbias  iref vb1  vb2  pd   pdg  0 lna_bias_x
vpd    pd   0    dc 0
xdecap vcc  0    lna_decap_x
{wire_e1}
{wire_e2}
{le}
{le2}"""

# bench feeds: 1 H from vcc and 1 F to the port hold a collector at its DC
# level without loading it between 20 and 36 GHz
FEED = """lf{n}    vcc  {node} 1
cb{n}    {node} p{n}  1
vp{n}    p{n}   0    dc 0 ac {ac} portnum {n} z0 50"""


def bodies(c: dict[str, str]) -> dict[str, str]:
    """Each block bench's circuit, from the IP's wiring (see wiring)."""
    env = ENVIRONMENT.format(wire_e1=c["wire_e1"], wire_e2=c["wire_e2"], le=c["le"], le2=c["le2"])
    return {
        "input": "\n".join([
            c["lb"],
            c["wire_in"],
            "vp1    rfin gin  dc 0 ac 1 portnum 1 z0 50",
            "vp2    in   gin  dc 0 ac 0 portnum 2 z0 50"]),
        "stage1": "\n".join([
            "xs1    in   e1   c1   vb1  0 lna_stage1_x",
            "vp1    in   gin  dc 0 ac 1 portnum 1 z0 50",
            FEED.format(n=2, node="c1", ac=0),
            env,
            "* stage 2 for its base current, terminated",
            "xs2    t1   e2   t2   vb2  pdg  0 lna_stage2_x",
            "rt1    t1   0    50 noisy=0",
            "lft2   vcc  t2   1",
            "ct2    t2   t2x  1",
            "rt2    t2x  0    50 noisy=0"]),
        "interstage": "\n".join([
            c["lc1"],
            c["wire_c1"],
            "xdecap vcc  0    lna_decap_x",
            "xgs    c1   lg   0 lna_gainstep_x",
            "vlg    lg   0    dc 0",
            FEED.replace("lf{n}    vcc  {node} 1\n", "").format(n=1, node="c1", ac=1),
            FEED.replace("lf{n}    vcc  {node} 1\n", "").format(n=2, node="c1", ac=0)]),
        "stage2": "\n".join([
            "xs2    c1   e2   c2   vb2  pdg  0 lna_stage2_x",
            FEED.format(n=1, node="c1", ac=1),
            FEED.format(n=2, node="c2", ac=0),
            env,
            "* stage 1 for its base current, terminated",
            "xs1    t0   e1   t1   vb1  0 lna_stage1_x",
            "rt0    t0   gin  50 noisy=0",
            "lft1   vcc  t1   1",
            "ct1    t1   t1x  1",
            "rt1    t1x  0    50 noisy=0"]),
        "output": "\n".join([
            c["lc2"],
            c["wire_c2"],
            "xdecap vcc  0    lna_decap_x",
            "xom    c2   out  0 lna_outmatch_x",
            c["wire_out"],
            FEED.replace("lf{n}    vcc  {node} 1\n", "").format(n=1, node="c2", ac=1),
            "vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50"]),
        "ip": "\n".join([
            ".include {ip}/jonvel.sp",
            "vp1    rfin gin  dc 0 ac 1 portnum 1 z0 50",
            "vp2    rfout 0   dc 0 ac 0 portnum 2 z0 50",
            "vpd    pd   0    dc 0",
            "vlg    lg   0    dc 0",
            "xdut   rfin rfout vcc iref pd lg gin 0 jonvel"]),
    }


PASSIVE = ("input", "interstage", "output")
ORDER = ("input", "stage1", "interstage", "stage2", "output")
TITLES = {"input": "input match (Lb, the in pad)", "stage1": "stage 1 (Cin, Q1, Rb1, emitter path, Le)",
          "interstage": "interstage (Lc1, collector path, gain step)",
          "stage2": "stage 2 (Cc, Rst, Q2, Rb2, emitter path, Le2)",
          "output": "output match (Lc2, collector path, Cout)", "ip": "whole IP"}


# ---------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------
def ngspice(folder: Path, deck: str, text: str, timeout: float = 900) -> None:
    try:
        spice.run(folder, deck, text, timeout)
    except spice.SpiceError as exc:
        raise RunError(str(exc)) from None


def block_run(work: Path, name: str, header: str, temp: float, ip: Path, body: str) -> model.Block:
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocks.spice").write_text((work / "blocks.spice").read_text())
    text = BLOCK_DECK.format(name=TITLES[name], temp=temp, header=header.rstrip(), ip=ip.parent,
                             supply=supply().rstrip(), body=body.replace("{ip}", str(ip.parent)),
                             n=GRID[2], f1=GRID[0], f2=GRID[1])
    ngspice(folder, "block.sp", text)
    return model.read_block(name, folder / "block.txt", temp, passive=name in PASSIVE)


def tone_run(work: Path, tag: str, header: str, ip: Path, setting: str, level: float,
             drive: str, tighten: float = 1.0):
    folder = work / tag
    text = twotone.deck(header, str(ip), setting, level, drive, tighten)
    try:
        return twotone.read(twotone.run(folder, text))
    except (twotone.ToneError, ResultError) as exc:
        raise RunError(str(exc)) from None


# ---------------------------------------------------------------------
# intercepts
# ---------------------------------------------------------------------
def intercept(levels, runs, node, window):
    """Input intercept amplitude (V) at `node` from one window of each level."""
    tones = [r[node][window] for r in runs]
    return model.intercept_v(levels, [t.fund for t in tones], [t.im3 for t in tones])


def slopes(levels, runs, node):
    """Fitted fundamental and IM3 slopes (dB/dB), later window."""
    x = 20 * np.log10(levels)
    tones = [r[node][1] for r in runs]
    return (np.polyfit(x, 20 * np.log10([t.fund for t in tones]), 1)[0],
            np.polyfit(x, 20 * np.log10([t.im3 for t in tones]), 1)[0])


def small_signal(name, node, levels, fine, log):
    """The log line of the fine runs' slopes at these levels, or None
    (logged) when they do not fit."""
    m1, m3 = slopes(levels, fine, node)
    fits = all(abs(m - nominal) <= tol for m, (nominal, tol) in
               ((m1, ip3.SLOPE_FUND), (m3, ip3.SLOPE_IM3)))
    line = (f"  {name} at {node}, " + ", ".join(f"{20 * np.log10(v):.0f}" for v in levels)
            + f" dBV in: slopes {m1:.2f} and {m3:.2f} dB/dB")
    if not fits:
        log.append(line + ", not small-signal")
        return None
    return line


def settled(name, node, levels, fine, coarse, line, log):
    """The fine setting's intercept (V) at `node` after both checks; the
    line of small_signal, completed, to log."""
    windows = [intercept(levels, fine, node, w) for w in (0, 1)]
    drift = 20 * np.log10(windows[1] / windows[0])
    step = 20 * np.log10(windows[1] / intercept(levels, coarse, node, 1))
    log.append(line + f", intercept {20 * np.log10(windows[1]):+.2f} dBV, {drift:+.3f} dB against "
               f"the first window, {step:+.3f} dB against the coarse step")
    if abs(drift) > TIME_SETTLED_DB:
        raise RunError(f"{name} at {node}: not settled in time ({drift:+.3f} dB)")
    if abs(step) > STEP_SETTLED_DB:
        raise RunError(f"{name} at {node}: not settled against step and tolerance ({step:+.3f} dB)")
    return windows[1]


def stage(pool, work, header, ip, name, node, amplitudes, drive, log):
    """(intercept at node, levels used, fine runs): each level set of
    LOWER_DB in turn until the slopes fit. The coarse runs, which only
    check a fit, run once the fine runs' slopes fit."""
    for shift in LOWER_DB:
        levels = [a * 10 ** (shift / 20) for a in amplitudes]
        tighten = 10 ** (-3 * shift / 20)

        def runs(setting):
            jobs = [pool.submit(tone_run, work, f"{drive}_{setting}_{k}" + (f"_less{-shift:g}db" if shift else ""),
                                header, ip, setting, a, "source" if drive == "stage1" else "c1", tighten)
                    for k, a in enumerate(levels)]
            return [j.result() for j in jobs]

        fine = runs("fine")
        line = small_signal(name, node, levels, fine, log)
        if line is not None:
            return settled(name, node, levels, fine, runs("coarse"), line, log), levels, fine
    raise RunError(f"{name} at {node}: no level set in the small-signal region")


# ---------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.modelbench")
    ap.add_argument("--corner", help="a locked corner, when not run by signoff")
    ap.add_argument("--netlist", help="the extracted core, when not run by signoff")
    ap.add_argument("--out", help="work folder, when not run by signoff")
    ap.add_argument("--workers", type=int, default=int(os.environ.get("JONVEL_WORKERS", "4")))
    args = ap.parse_args(argv)

    if args.corner:
        corner = search.CORNERS[args.corner]
        header, temp = search.header(corner), float(corner["temp"])
        netlist, work = Path(args.netlist), Path(args.out)
    else:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            temp = float(os.environ["SIGNOFF_TEMP"])
            netlist, work = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
        except (KeyError, OSError, ValueError) as exc:
            print(f"model: no signoff corner ({exc}); give --corner, --netlist and --out", file=sys.stderr)
            return 1
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figs = run(work, header, temp, netlist, args.workers)
    except (RunError, ResultError, blocks.SplitError, twotone.ToneError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.4f}")
    return 0


def run(work: Path, header: str, temp: float, netlist: Path, workers: int) -> dict[str, float]:
    text = netlist.read_text()
    split = blocks.split(text, (ROOT / "ip/jonvel_core.sp").read_text())
    (work / "blocks.spice").write_text(split.netlist(str(netlist)))
    shutil.rmtree(work / "copy", ignore_errors=True)
    ip = stability.copy_ip(work / "copy", 0.0, netlist)
    ip_text = ip.read_text()
    twotone.check_ip(ip_text)

    print(f"model data: {netlist} (extracted core), split into its blocks:")
    for line in split.summary():
        print(f"  {line}")
    print("  IIP3 runs: the extracted core in place between the coil models")

    decks = bodies(wiring(ip_text))
    e1 = [2 * ip3.dbm_to_amplitude(p) for p in STAGE1_DBM]
    e2 = [10 ** (v / 20) for v in STAGE2_DBV]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool, ThreadPoolExecutor(2) as stages:
        jobs = {name: pool.submit(block_run, work, name, header, temp, ip, decks[name])
                for name in (*ORDER, "ip")}
        logs = ([], [])
        one = stages.submit(stage, pool, work, header, ip, "stage 1 (EMF to c1)", "c1", e1, "stage1", logs[0])
        two = stages.submit(stage, pool, work, header, ip, "stage 2 (c1 to rfout)", "rfout", e2, "stage2",
                            logs[1])
        got = {name: job.result() for name, job in jobs.items()}
        try:
            (a_1, levels_1, runs_1), (a_2, _, _) = one.result(), two.result()
        finally:
            print("two tones 27.5 and 28.5 GHz (1 GHz apart), worse IM3 side, smaller tone:")
            print("\n".join(logs[0] + logs[1]))

    figs = {}

    # S21: the cascade against the whole IP
    chain = model.cascade(got[name].ntw for name in ORDER)
    figs["s21_db"] = model.s21_db(chain)
    figs["s21_ip_db"] = model.s21_db(got["ip"].ntw)
    figs["s21_err_db"] = abs(figs["s21_db"] - figs["s21_ip_db"])
    chain.write_touchstone(str(work / "cascade"))
    got["ip"].ntw.write_touchstone(str(work / "ip"))

    # noise: Friis with each block's available gain at its real source
    factor, rows = model.budget([got[name] for name in ORDER])
    k = np.argmin(abs(got["ip"].ntw.f - model.F0))
    ip_factor = got["ip"].nf50[k]
    figs["nf_db"] = 10 * np.log10(factor)
    figs["nf_ip_db"] = 10 * np.log10(ip_factor)
    print(f"noise and gain budget at {model.F0 / 1e9:g} GHz, 290 K source, {temp:g} C:")
    print(f"  {'block':<40} {'|Gs|':>5} {'GA dB':>7} {'NF dB':>7} {'share %':>8} {'NF so far dB':>13}")
    so_far = 0.0
    for r in rows:
        so_far += r.term
        share = 100 * (r.term - (1 if r is rows[0] else 0)) / (factor - 1)
        print(f"  {TITLES[r.name]:<40} {abs(r.source):5.2f} {10 * np.log10(r.gain):7.2f} "
              f"{10 * np.log10(r.factor):7.2f} {share:8.1f} {10 * np.log10(so_far):13.2f}")

    # IIP3: each stage in place, then the cubic cascade in node voltages
    low = runs_1[0]["c1"][1]
    g_1 = max(abs(low.f1), abs(low.f2)) / levels_1[0]
    figs["iip3_dbm"] = model.iip3_dbm(a_1, a_2, g_1)
    figs["iip3_stage1_dbm"] = ip3.amplitude_to_dbm(a_1 / 2)
    figs["iip3_stage2_dbv"] = 20 * np.log10(a_2)
    figs["g1_db"] = 20 * np.log10(g_1)

    # the whole IP in the same runs, as a cross-check
    m1, m3 = slopes(levels_1, runs_1, "rfout")
    if abs(m3 - 3) <= ip3.SLOPE_IM3[1] and abs(m1 - 1) <= ip3.SLOPE_FUND[1]:
        figs["iip3_ip_dbm"] = ip3.amplitude_to_dbm(intercept(levels_1, runs_1, "rfout", 1) / 2)
    else:
        print(f"  whole IP at rfout: slopes {m1:.2f} and {m3:.2f} dB/dB, no figure")
    return figs


if __name__ == "__main__":
    sys.exit(main())
