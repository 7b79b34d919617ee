# ---------------------------------------------------------------------
# post.py    signoff post step, bench files to figures
# ---------------------------------------------------------------------
"""python3 -m jonvel.post sp             reads $SIGNOFF_DIR/jonvel.s2p and ac.txt
python3 -m jonvel.post noise [--rs R]  reads $SIGNOFF_DIR/noise.txt
python3 -m jonvel.post pd_edges       reads $SIGNOFF_DIR/edges.txt
python3 -m jonvel.post step           reads $SIGNOFF_DIR/hi.s2p and lo.s2p
python3 -m jonvel.post lg_edges       reads $SIGNOFF_DIR/edges.txt and run.log
python3 -m jonvel.post pad_sp         reads $SIGNOFF_DIR/pad_sp.txt and run.log
python3 -m jonvel.post pad_noise      reads $SIGNOFF_DIR/noise_bare.txt and noise_pad.txt

Prints one `name = value` line a figure, all or none: an error goes to
stderr with exit status 1. The sp bench writes jonvel.s2p by wrs2p over a
grid holding 1, 26.5, 28, 29.5 and 60 GHz, and ac.txt by `wrdata ac.txt
v(rfout)` over a grid holding 28 GHz; the noise bench is read as in
jonvel.noise.

The sp bench prints `pd_high = 0 or 1` into run.log from its operating
point. Powered down (1), the IP is no amplifier, so its file is read
without the port-order check and only the band's S21, S11 and S22 are
figures (s21_max_db among them). The pd_edges bench writes the vcc pin's
current, pd and v(rfout) on a 1 ps grid; its times are as in jonvel.wake.
The step bench runs the sp bench's .sp twice in one sample, lg low into
hi.s2p and lg high into lo.s2p, and prints hi_lg, hi_pd, lo_lg and lo_pd
from each operating point: the step is S21 high minus S21 low, its phase
S21 low against S21 high, and the low-gain figures carry the prefix lo_.
The lg_edges bench writes the vcc pin's current, lg and v(rfout) on a 1 ps
grid and prints pd_high: with pd low the tone's settling after each lg
edge, with pd high the vcc pin's largest 1 ns mean through them.

The pad benches run the bare IP and the padded view side by side. pad_sp
writes the 4-port's S_i_j by wrdata (bare on ports 1-2, padded on 3-4),
which must show no coupling between the two, and prints pd_high as the sp
bench does; the padded view's figures carry the prefix pad_, the bare
IP's bare_, and pad_s21_delta_db is the largest |S21 padded - S21 bare|
over the band. pad_noise writes each circuit's inoise_spectrum as the
noise bench does; pad_nf_delta_db is the largest |NF padded - NF bare|.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

from jonvel import noise, sparam, wake
from jonvel.rawio import ResultError, check_port_order, read_s2p, read_sparam_wrdata, read_wrdata

S2P_FILE = "jonvel.s2p"
AC_FILE = "ac.txt"
NOISE_FILE = "noise.txt"
EDGES_FILE = "edges.txt"
STEP_FILES = ("hi.s2p", "lo.s2p")
LG_WINDOW = 1e-9             # s, the window of the vcc pin's mean through lg's edges
LOG_FILE = "run.log"
PAD_SP_FILE = "pad_sp.txt"
PAD_NOISE_FILES = ("noise_bare.txt", "noise_pad.txt")
BARE_PORTS = (0, 1)          # 0-based: ports 1-2 of the pad_sp deck
PAD_PORTS = (2, 3)           # ports 3-4
TONE = 28e9


def pd_high(log: Path) -> bool:
    """The pd state that the run printed, once, into its log."""
    return printed(log, "pd_high") == 1.0


def printed(log: Path, name: str) -> float:
    """A 0/1 state that the run printed once into its log."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise ResultError(f"{log}: no such file") from None
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ResultError(f"{log}: {len(found)} '{name} = ' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ResultError(f"{log}: {name} = {found[0]!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise ResultError(f"{log}: {name} = {found[0]}, not 0 or 1")
    return value


def step_figures(run: Path, log: str = LOG_FILE) -> dict[str, float]:
    """The gain step's figures from the step bench's two files."""
    states = {name: printed(run / log, name) for name in ("hi_lg", "hi_pd", "lo_lg", "lo_pd")}
    if states != {"hi_lg": 0.0, "hi_pd": 0.0, "lo_lg": 1.0, "lo_pd": 0.0}:
        raise ResultError(f"{run / log}: states {states}; the step bench wants lg low then high, pd low")
    hi = read_s2p(run / STEP_FILES[0], amplifier=True)
    lo = read_s2p(run / STEP_FILES[1], amplifier=True)
    figs = {"step_db": sparam.s21_db_at(hi) - sparam.s21_db_at(lo),
            "step_flat_db": sparam.step_flatness_db(hi, lo),
            "step_phase_deg": sparam.step_phase_deg(hi, lo)}
    figs.update({f"lo_{k}": v for k, v in sparam.band_figures(lo).items()
                 if k in ("s21_min_db", "s21_28g_db", "s11_max_db", "s22_max_db", "k_min", "delta_max")})
    return figs


def sp_figures(run: Path, log: str = LOG_FILE) -> dict[str, float]:
    """Figures of an sp run in folder run; log: the file in it where the
    deck printed (signoff's run.log, or DECK.log of jonvel.spice.run)."""
    if pd_high(run / log):
        ntw = read_s2p(run / S2P_FILE, amplifier=False)
        return {"s21_max_db": sparam.s21_max_db(ntw),
                "s11_max_db": sparam.s11_max_db(ntw),
                "s22_max_db": sparam.s22_max_db(ntw),
                "s21_28g_db": sparam.s21_db_at(ntw)}
    ntw = read_s2p(run / S2P_FILE, amplifier=True)
    figs = sparam.band_figures(ntw)
    ac = read_wrdata(run / AC_FILE, [("v(rfout)", "complex")])
    figs["s21_ac_err_db"] = sparam.s21_ac_err_db(ntw, ac.x, ac["v(rfout)"])
    return figs


def noise_figures(run: Path, rs: float = 50.0) -> dict[str, float]:
    f, vn = noise.read_noise(run / NOISE_FILE)
    return noise.noise_figures(f, vn, rs)


def edge_figures(run: Path) -> dict[str, float]:
    data = read_wrdata(run / EDGES_FILE, [("lsup#branch", "real"), ("v(pd)", "real"), ("v(rfout)", "real")],
                       scale="time")
    t, pin, pd, out = data.x, data["lsup#branch"], data["v(pd)"], data["v(rfout)"]
    try:
        rise, fall = wake.edge(t, pd, rising=True), wake.edge(t, pd, rising=False)
        if not rise < fall:
            raise ResultError("pd falls before it rises; the bench turns off first")
        t_off, on = wake.off_time(t[t < fall], pin[t < fall], rise)
        t_wake, settled = wake.settle_time(t, out, TONE, fall)
    except wake.SettleError as exc:
        raise ResultError(f"{run / EDGES_FILE}: {exc}") from None
    return {"t_off_ns": t_off * 1e9, "t_wake_ns": t_wake * 1e9,
            "icc_on_ma": on * 1e3, "tone_out_mv": settled * 1e3}


def lg_edge_figures(run: Path, log: str = LOG_FILE) -> dict[str, float]:
    """lg_edges: with pd low, the tone's settling after each lg edge; with
    pd high, the vcc pin's current through them."""
    data = read_wrdata(run / EDGES_FILE, [("lsup#branch", "real"), ("v(lg)", "real"), ("v(rfout)", "real")],
                       scale="time")
    t, pin, lg, out = data.x, data["lsup#branch"], data["v(lg)"], data["v(rfout)"]
    try:
        rise, fall = wake.edge(t, lg, rising=True), wake.edge(t, lg, rising=False)
        if not rise < fall:
            raise ResultError("lg falls before it rises; the bench wants low gain first")
        if pd_high(run / log):
            return {"icc_lg_off_ua": wake.peak_mean(t, pin, LG_WINDOW) * 1e6}
        t_low, low = wake.settle_time(t[t < fall], out[t < fall], TONE, rise)
        t_high, high = wake.settle_time(t, out, TONE, fall)
    except wake.SettleError as exc:
        raise ResultError(f"{run / EDGES_FILE}: {exc}") from None
    return {"t_lg_low_ns": t_low * 1e9, "t_lg_high_ns": t_high * 1e9,
            "lg_step_tran_db": 20 * math.log10(high / low)}


def pad_sp_figures(run: Path, log: str = LOG_FILE) -> dict[str, float]:
    """The padded view's S-parameter figures beside the bare IP's, from one
    4-port run; pd high gives the band's S21, S11 and S22 only."""
    ntw = read_sparam_wrdata(run / PAD_SP_FILE, 4, x_range=sparam.STAB_BAND)
    sparam.isolated(ntw, BARE_PORTS, PAD_PORTS)
    bare = sparam.pair(ntw, BARE_PORTS, f"{PAD_SP_FILE} bare")
    padded = sparam.pair(ntw, PAD_PORTS, f"{PAD_SP_FILE} padded")
    if pd_high(run / log):
        return {"pad_s21_max_db": sparam.s21_max_db(padded),
                "pad_s11_max_db": sparam.s11_max_db(padded),
                "pad_s22_max_db": sparam.s22_max_db(padded),
                "bare_s21_max_db": sparam.s21_max_db(bare)}
    for ntw2 in (bare, padded):
        check_port_order(ntw2, where=ntw2.name)
    shown = ("s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max")
    figs = {f"pad_{k}": v for k, v in sparam.band_figures(padded).items() if k in shown + ("s21_28g_db",)}
    figs["pad_s21_delta_db"] = sparam.s21_delta_db(padded, bare)
    figs.update({f"bare_{k}": v for k, v in sparam.band_figures(bare).items() if k in shown})
    return figs


def pad_noise_figures(run: Path, rs: float = 50.0) -> dict[str, float]:
    """The padded view's noise figures beside the bare IP's."""
    f_bare, vn_bare = noise.read_noise(run / PAD_NOISE_FILES[0])
    f_pad, vn_pad = noise.read_noise(run / PAD_NOISE_FILES[1])
    figs = {f"pad_{k}": v for k, v in noise.noise_figures(f_pad, vn_pad, rs).items()}
    figs["pad_nf_delta_db"] = noise.nf_delta_db(f_pad, vn_pad, f_bare, vn_bare, rs)
    figs.update({f"bare_{k}": v for k, v in noise.noise_figures(f_bare, vn_bare, rs).items()})
    return figs


def format_figures(figs: dict[str, float]) -> str:
    out = []
    for name, val in figs.items():
        val = float(val)
        if not math.isfinite(val):
            raise ResultError(f"{name} is not finite")
        out.append(f"{name} = {val:.4f}")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.post",
                                 description="Jonvel bench results to figures.")
    ap.add_argument("bench", choices=("sp", "noise", "pd_edges", "step", "lg_edges", "pad_sp", "pad_noise"))
    ap.add_argument("--rs", type=float, default=None,
                    help="source resistance of the noise bench, ohm (default 50)")
    args = ap.parse_args(argv)
    try:
        if args.bench != "noise" and args.rs is not None:
            raise ResultError("--rs belongs to the noise bench")
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            raise ResultError("SIGNOFF_DIR is not set")
        run = Path(run)
        if not run.is_dir():
            raise ResultError(f"SIGNOFF_DIR {run} is not a folder")
        if args.bench == "sp":
            figs = sp_figures(run)
        elif args.bench == "pd_edges":
            figs = edge_figures(run)
        elif args.bench == "step":
            figs = step_figures(run)
        elif args.bench == "lg_edges":
            figs = lg_edge_figures(run)
        elif args.bench == "pad_sp":
            figs = pad_sp_figures(run)
        elif args.bench == "pad_noise":
            figs = pad_noise_figures(run)
        else:
            figs = noise_figures(run, 50.0 if args.rs is None else args.rs)
        text = format_figures(figs)
    except ResultError as exc:
        print(f"jonvel.post {args.bench}: error: {exc}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
