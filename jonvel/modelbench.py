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
branch sits in the interstage run, and every run holds pd low (on).

Stage 1 is driven from the source and read on c1, stage 2 from tones held
on c1 and read at rfout, each at three levels whose IM3 sits 40-70 dB
under the tones, and stage 2 again with small tones at F2 - F1 and 2 F
added on c1 (its mixing of stage 1's second-order products). Each
product per drive goes on a line against the tone power and is taken at
zero power; the cascade adds the terms with their phases (jonvel.model).
Each gain state of STATES runs stage 1 again; stage 2, held on c1, is
the same in every state. Prints `name = value` lines for signoff; exit
status 1 when any run fails or a figure is not settled.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jonvel import blocks, ip3, model, search, spice, stability, twotone
from jonvel.rawio import ResultError

ROOT = search.ROOT
GRID = (20e9, 36e9, 65)            # block runs, 0.25 GHz steps through 28 GHz
# lowest level first tried a state, available power a tone at rfin: in
# low gain c1 sits about 8 dB further under the tones
STAGE1_DBM = {"": -33.0, "_lo": -29.0}
STAGE2_DBV = -33.0                  # lowest level first tried, amplitude a tone held on c1
LEVELS = 3                          # levels a stage, LEVEL_STEP_DB apart
LEVEL_STEP_DB = 3.0
DBC_WINDOW = (40.0, 70.0)           # IM3 under the tones at the stage's output, each level
EDGE_DB = 1.0                       # a moved set's end level, inside the window's edge
MOVES = 2                           # moves of the level set, at most
MIX_DB = -20.0                      # added tones on c1 against the held ones
TIME_SETTLED_DB = 0.1               # IIP3, second window against the first
CHECK_SETTLED_DB = 0.1              # lowest level, check setting against figure
RESIDUAL_MAX = 0.02                 # a level off its line, share of the zero-power value
BEND_MAX_DB = 4.0                   # IM3 per drive^3, highest level against zero power

# gain states: the figures' suffix and the decks' parameters (pin lg)
STATES = {"": {"lg": 0}, "_lo": {"lg": 1}}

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


def bodies(c: dict[str, str], lg: int = 0) -> dict[str, str]:
    """Each block bench's circuit, from the IP's wiring (see wiring), with
    pin lg at lg (1: high, low gain)."""
    pin = f"vlg    lg   0    dc {{{lg}*vdd}}"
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
            "xgs    c1   lg   pdg  0 lna_gainstep_x",
            "vpdg   pdg  0    dc 0",
            pin,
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
            pin,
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


def block_run(work: Path, name: str, header: str, temp: float, ip: Path, body: str, suffix: str = "") -> model.Block:
    folder = work / (name + suffix)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "blocks.spice").write_text((work / "blocks.spice").read_text())
    title = TITLES[name] + (" in low gain" if suffix else "")
    text = BLOCK_DECK.format(name=title, temp=temp, header=header.rstrip(), ip=ip.parent,
                             supply=supply().rstrip(), body=body.replace("{ip}", str(ip.parent)),
                             n=GRID[2], f1=GRID[0], f2=GRID[1])
    ngspice(folder, "block.sp", text)
    return model.read_block(name, folder / "block.txt", temp, passive=name in PASSIVE)


# blocks whose run depends on the gain state
STATED = ("interstage", "ip")


def tone_run(work: Path, tag: str, header: str, ip: Path, setting: str, level: float,
             drive: str, **params) -> dict[str, tuple[twotone.Tones, ...]]:
    text = twotone.deck(header, str(ip), setting, level, drive, **params)
    try:
        return twotone.read(twotone.run(work / tag, text))
    except (twotone.ToneError, ResultError) as exc:
        raise RunError(str(exc)) from None


# ---------------------------------------------------------------------
# each stage in place
# ---------------------------------------------------------------------
@dataclass
class Fit:
    """A stage's products at zero power in each window (twotone.Coefficients
    at its output node, and at rfout for stage 1), its levels and log."""
    name: str
    levels: list[float]
    windows: list[twotone.Coefficients]
    rfout: list[twotone.Coefficients] | None = None
    mix: list[model.Mixing] | None = None
    log: list[str] = field(default_factory=list)


def zero_power(powers, coefs, fields) -> tuple[twotone.Coefficients, dict[str, ip3.Limit]]:
    """The coefficients' small-signal values, each named field on a line
    through the levels; the others zero."""
    values = {"gain0": [c.gain[0] for c in coefs], "gain1": [c.gain[1] for c in coefs],
              "im30": [c.im3[0] for c in coefs], "im31": [c.im3[1] for c in coefs],
              "diff": [c.diff for c in coefs], "harm0": [c.harm[0] for c in coefs],
              "harm1": [c.harm[1] for c in coefs]}
    lines = {name: ip3.limit(powers, values[name]) for name in fields}
    z = {name: lines[name].zero if name in lines else 0j for name in values}
    return twotone.Coefficients((z["gain0"], z["gain1"]), (z["im30"], z["im31"]), z["diff"],
                                (z["harm0"], z["harm1"])), lines


GAIN_IM3 = ("gain0", "gain1", "im30", "im31")
SECOND = ("diff", "harm0", "harm1")


def move_db(dbcs) -> float | None:
    """How far (dB of tone level) to move a level set whose IM3 sits dbcs
    dB under the tones, lowest level first, so that it lies inside
    DBC_WINDOW with its nearer end EDGE_DB inside the edge; 0 inside,
    None when the set spans more than the window. IM3 falls two dB under
    the tones for each dB of level (slopes 3 and 1)."""
    low, high = DBC_WINDOW
    if all(low <= d <= high for d in dbcs):
        return 0.0
    if max(dbcs) - min(dbcs) > high - low - 2 * EDGE_DB:
        return None
    if max(dbcs) > high:
        return (max(dbcs) - (high - EDGE_DB)) / 2
    return -((low + EDGE_DB) - min(dbcs)) / 2


def level_set(pool, work, header, ip, name, node, lowest, drive, params, log, unit):
    """(levels, runs): the figure setting's runs at LEVELS levels
    LEVEL_STEP_DB apart up from lowest, whose IM3 sits inside DBC_WINDOW
    at node at every level. A set outside the window moves by move_db,
    MOVES times at most; each move runs LEVELS new levels. unit: how a
    level is printed."""
    shift = 0.0
    for move in range(MOVES + 1):
        steps = [shift + i * LEVEL_STEP_DB for i in range(LEVELS)]
        levels = [lowest * 10 ** (s / 20) for s in steps]
        jobs = [pool.submit(tone_run, work, f"{drive}{params_tag(params)}_figure_{s:+.2f}db", header, ip,
                            "figure", a, drive, **params) for s, a in zip(steps, levels)]
        got = [job.result() for job in jobs]
        dbcs = [r[node][1].dbc for r in got]
        log.append(f"  {name}: {', '.join(unit(a) for a in levels)}, IM3 {', '.join(f'{d:.1f}' for d in dbcs)} "
                   f"dB under the tones at {node}")
        change = move_db(dbcs)
        if change == 0.0:
            return levels, got
        if change is None:
            break
        shift += round(change, 2)
    raise RunError(f"{name}: IM3 outside {DBC_WINDOW[0]:g}-{DBC_WINDOW[1]:g} dB under the tones at {node} "
                   f"after {MOVES} move(s) of the levels")


def params_tag(params) -> str:
    return "".join(f"_{k}{v:g}" for k, v in sorted(params.items()) if k == "lg")


def fit_stage(name, node, levels, runs, drives, check, check_drive, fields, log, unit, rfout=False) -> Fit:
    """The stage's zero-power coefficients in each window and the checks:
    the lines' residual and bend, and the lowest level's own intercept at
    the check setting against the figure setting."""
    powers = [abs(d[1].f1) ** 2 for d in drives]
    windows, ip_windows = [], []
    for w in (0, 1):
        coefs = [twotone.coefficients(d[w], r[node][w]) for d, r in zip(drives, runs)]
        zero, lines = zero_power(powers, coefs, fields)
        windows.append(zero)
        if rfout:
            ip_windows.append(zero_power(powers, [twotone.coefficients(d[w], r["rfout"][w])
                                                  for d, r in zip(drives, runs)], GAIN_IM3)[0])
    residual = max(lines[f].residual for f in GAIN_IM3)
    bend = max(abs(lines[f].bend_db(max(powers))) for f in ("im30", "im31"))
    own = [20 * np.log10(model.own_intercept(w)) for w in windows]
    own_shown = unit(model.own_intercept(windows[1]))
    low = 20 * np.log10(model.own_intercept(twotone.coefficients(drives[0][1], runs[0][node][1])))
    low_check = 20 * np.log10(model.own_intercept(twotone.coefficients(check_drive[1], check[node][1])))
    log.append(f"  {name}: intercept {own_shown}, {own[1] - own[0]:+.3f} dB against the first "
               f"window; IM3 line residual {residual:.4f}, bend {bend:.2f} dB at the highest level; lowest level "
               f"{low_check - low:+.3f} dB at the check setting")
    if residual > RESIDUAL_MAX:
        raise RunError(f"{name}: the levels' products leave their line by {residual:.3f} of its value "
                       f"(limit {RESIDUAL_MAX:g}): more than the fifth order")
    if bend > BEND_MAX_DB:
        raise RunError(f"{name}: IM3 bends {bend:.2f} dB over the levels (limit {BEND_MAX_DB:g})")
    if abs(low_check - low) > CHECK_SETTLED_DB:
        raise RunError(f"{name}: not settled against step and tolerance ({low_check - low:+.3f} dB)")
    return Fit(name, levels, windows, ip_windows or None, log=log)


def stage_one(pool, work, header, ip, params, log, start) -> Fit:
    """Stage 1 driven from the 50 ohm source, read on c1."""
    name = "stage 1 (EMF to c1)" + (" in low gain" if params.get("lg") else "")
    unit = lambda a: f"{ip3.amplitude_to_dbm(a / 2):+.1f} dBm"  # EMF as available power
    levels, runs = level_set(pool, work, header, ip, name, "c1", 2 * ip3.dbm_to_amplitude(start), "source",
                             params, log, unit)
    check = tone_run(work, f"source{params_tag(params)}_check_0", header, ip, "check", levels[0], "source", **params)
    drives = [(twotone.source_tones(a),) * 2 for a in levels]
    return fit_stage(name, "c1", levels, runs, drives, check, drives[0], GAIN_IM3 + SECOND, log, unit, rfout=True)


def stage_two(pool, work, header, ip, log) -> Fit:
    """Stage 2 from tones held on c1, read at rfout, with its mixing runs."""
    name = "stage 2 (c1 to rfout)"
    unit = lambda a: f"{20 * np.log10(a):+.1f} dBV"
    levels, runs = level_set(pool, work, header, ip, name, "rfout", 10 ** (STAGE2_DBV / 20), "c1", {}, log, unit)
    small = levels[0] * 10 ** (MIX_DB / 20)
    jobs = [pool.submit(tone_run, work, tag, header, ip, setting, levels[0], "c1", **extra)
            for tag, setting, extra in (("c1_check_0", "check", {}), ("c1_diff_0", "figure", {"vdiff": small}),
                                        ("c1_harm_0", "figure", {"vharm": small}))]
    check, diff, harm = (j.result() for j in jobs)
    drives = [(r["c1"][0], r["c1"][1]) for r in runs]
    got = fit_stage(name, "rfout", levels, runs, drives, check, (check["c1"][0], check["c1"][1]), GAIN_IM3, log, unit)
    got.mix = [model.mixing(runs[0]["c1"][w], runs[0]["rfout"][w], diff["c1"][w], diff["rfout"][w],
                            harm["c1"][w], harm["rfout"][w]) for w in (0, 1)]
    return got


def cascade_iip3(one: Fit, two: Fit, t2, w: int = 1):
    """(IIP3 in dBm, the terms per side, the through gain) of window w."""
    terms = model.im3_terms(one.windows[w], two.windows[w], two.mix[w], t2)
    gain = model.through_gain(one.windows[w], two.windows[w])
    worst = max(abs(sum(t.values())) for t in terms.values())
    return model.iip3_dbm(gain, worst), terms, gain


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
    except (RunError, ResultError, blocks.SplitError, twotone.ToneError, spice.SpiceError) as exc:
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

    wired = wiring(ip_text)
    decks = {suffix: bodies(wired, params["lg"]) for suffix, params in STATES.items()}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool, ThreadPoolExecutor(1 + len(STATES)) as stages:
        jobs = {(name, suffix): pool.submit(block_run, work, name, header, temp, ip, decks[suffix][name], suffix)
                for suffix in STATES for name in (*ORDER, "ip") if suffix == "" or name in STATED}
        logs = {suffix: [] for suffix in (*STATES, "stage 2")}
        ones = {suffix: stages.submit(stage_one, pool, work, header, ip, params, logs[suffix], STAGE1_DBM[suffix])
                for suffix, params in STATES.items()}
        two = stages.submit(stage_two, pool, work, header, ip, logs["stage 2"])
        got = {name: job.result() for name, job in jobs.items()}
        try:
            fits = {suffix: job.result() for suffix, job in ones.items()}
            fit_2 = two.result()
        finally:
            print("two tones 27.5 and 28.5 GHz (1 GHz apart), worse IM3 side, smaller tone; each product "
                  "on a line against the tone power, taken at zero power:")
            print("\n".join(line for log in logs.values() for line in log))

    figs = {}
    for suffix in STATES:
        state = {name: got[(name, suffix if name in STATED else "")] for name in (*ORDER, "ip")}
        figs.update(small_signal(work, suffix, state, temp))

    # IIP3: stage 1's and stage 2's IM3 at rfout with their phases, and
    # stage 1's second-order products on c1 mixed by stage 2
    behind = model.cascade([got[("stage2", "")].ntw, got[("output", "")].ntw])
    t2 = (model.transfer(behind, twotone.IM_LO), model.transfer(behind, twotone.IM_HI))
    figs["iip3_stage2_dbv"] = 20 * np.log10(model.own_intercept(fit_2.windows[1]))
    for suffix, one in fits.items():
        figs.update(intercepts(suffix, one, fit_2, t2))
    for suffix in STATES:
        if suffix:
            figs[f"iip3{suffix}_rise_db"] = figs[f"iip3{suffix}_dbm"] - figs["iip3_dbm"]
    return figs


def small_signal(work: Path, suffix: str, got: dict[str, model.Block], temp: float) -> dict[str, float]:
    """S21 and NF of the cascade against the whole IP in one gain state,
    with the budget printed."""
    figs = {}
    chain = model.cascade(got[name].ntw for name in ORDER)
    figs[f"s21{suffix}_db"] = model.s21_db(chain)
    figs[f"s21{suffix}_ip_db"] = model.s21_db(got["ip"].ntw)
    figs[f"s21{suffix}_err_db"] = abs(figs[f"s21{suffix}_db"] - figs[f"s21{suffix}_ip_db"])
    chain.write_touchstone(str(work / f"cascade{suffix}"))
    got["ip"].ntw.write_touchstone(str(work / f"ip{suffix}"))

    # noise: Friis with each block's available gain at its real source
    factor, rows = model.budget([got[name] for name in ORDER])
    k = np.argmin(abs(got["ip"].ntw.f - model.F0))
    figs[f"nf{suffix}_db"] = 10 * np.log10(factor)
    figs[f"nf{suffix}_ip_db"] = 10 * np.log10(got["ip"].nf50[k])
    state = " in low gain" if suffix else ""
    print(f"noise and gain budget at {model.F0 / 1e9:g} GHz, 290 K source, {temp:g} C{state}:")
    print(f"  {'block':<46} {'|Gs|':>5} {'GA dB':>7} {'NF dB':>7} {'share %':>8} {'NF so far dB':>13}")
    so_far = 0.0
    for r in rows:
        so_far += r.term
        share = 100 * (r.term - (1 if r is rows[0] else 0)) / (factor - 1)
        print(f"  {TITLES[r.name]:<46} {abs(r.source):5.2f} {10 * np.log10(r.gain):7.2f} "
              f"{10 * np.log10(r.factor):7.2f} {share:8.1f} {10 * np.log10(so_far):13.2f}")
    return figs


def intercepts(suffix: str, one: Fit, two: Fit, t2) -> dict[str, float]:
    """The state's IIP3 figures, with the terms printed; RunError when the
    cascade's figure moves between the windows."""
    iip3, terms, gain = cascade_iip3(one, two, t2, 1)
    first = cascade_iip3(one, two, t2, 0)[0]
    state = " in low gain" if suffix else ""
    print(f"IIP3{state}: IM3 at rfout per EMF^3 (V^-2), each term and the sum, through gain "
          f"{20 * np.log10(gain):.2f} dB:")
    for side, t in terms.items():
        parts = [f"{name} {abs(v):8.2f} at {np.degrees(np.angle(v)):+7.1f}" for name, v in t.items()]
        total = sum(t.values())
        print(f"  {side}: {'; '.join(parts)}; sum {abs(total):8.2f} at {np.degrees(np.angle(total)):+7.1f}")
    if abs(iip3 - first) > TIME_SETTLED_DB:
        raise RunError(f"IIP3{state}: {iip3 - first:+.3f} dB against the first window")
    in_phase = max(abs(t["stage 1"]) + abs(t["stage 2"]) for t in terms.values())
    whole = one.rfout[1]
    figs = {f"iip3{suffix}_dbm": iip3,
            f"iip3{suffix}_inphase_dbm": model.iip3_dbm(gain, in_phase),
            f"iip3{suffix}_ip_dbm": model.iip3_dbm(min(abs(g) for g in whole.gain), max(abs(k) for k in whole.im3)),
            f"iip3{suffix}_stage1_dbm": ip3.amplitude_to_dbm(model.own_intercept(one.windows[1]) / 2),
            f"g1{suffix}_db": 20 * np.log10(min(abs(g) for g in one.windows[1].gain))}
    print(f"  {first - iip3:+.3f} dB in the first window; the two stages alone in phase "
          f"{figs[f'iip3{suffix}_inphase_dbm']:+.2f} dBm; the whole IP in stage 1's runs "
          f"{figs[f'iip3{suffix}_ip_dbm']:+.2f} dBm")
    return figs


if __name__ == "__main__":
    sys.exit(main())
