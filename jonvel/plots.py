# ---------------------------------------------------------------------
# plots.py    the datasheet's main curves
# ---------------------------------------------------------------------
"""python3 -m jonvel.plots tt [OUT.png]
python3 -m jonvel.plots corners [--runs DIR] [--out FOLDER]
python3 -m jonvel.plots sparams [--runs DIR] [--out PNG]
python3 -m jonvel.plots stability [--runs DIR] [--out PNG]
python3 -m jonvel.plots budget [--runs DIR] [--out PNG]
python3 -m jonvel.plots step RUNS [--out PNG]

tt reads the sp and noise runs that `make tt` leaves under build/signoff
and writes doc/s21_nf_tt.png unless OUT.png is given.

sparams (S21, S11, S22 and NF over 20-36 GHz) and stability (Rollet K and
the load-side mu over 1-60 GHz) plot the four locked corners on the
extracted core; corners writes both from one run. Without --runs each
first runs signoff sim into build/plots (jonvel.corner_runs); with it,
each reads DIR/spec as signoff sim left it. Defaults:
doc/sparams_nf_corners.png, doc/k_mu_corners.png.

budget draws the model's noise budget at 28 GHz (each block's share of
F - 1 at the four corners) from the model bench's printed table; without
--runs it first runs signoff sim of bench model into build/model_sim.
Default: doc/noise_budget.png.

step reads the step bench's two files at each locked corner from RUNS (a
signoff sim --out folder of bench step), prints each state's S21 peak and
slope and the step and its phase over the band, and draws S21 in both
states and the step over 20-36 GHz. Default: doc/gain_step_corners.png.

A missing or garbled run, or a failed simulation, stops it with exit
status 1.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jonvel import corner_runs, noise, sparam  # noqa: E402
from jonvel.rawio import ResultError, read_s2p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SP_RUN = ROOT / "build/signoff/jonvel.sim.sp/spec/sp/tt"
NOISE_RUN = ROOT / "build/signoff/jonvel.sim.noise/spec/noise/tt"

# corner plots: size, folder and look
RUNS = Path("build/plots")
SIZE = (8.0, 5.0)                       # inches at DPI: 800 x 500 pixels
DPI = 100
COLOURS = {"tt": "C0", "ss_hot": "C3", "ss_cold": "C2", "ff_cold": "C1"}
ABOUT = {"tt": "tt 1.20 V 27 C", "ss_hot": "ss_hot 1.15 V 70 C",
         "ss_cold": "ss_cold 1.15 V 0 C", "ff_cold": "ff_cold 1.25 V 0 C"}
SPAN = (20e9, 36e9)
PNG = {"sparams": "sparams_nf_corners.png", "stability": "k_mu_corners.png"}
STEP_AT = (26.5e9, 28e9, 29.5e9)


def tt(out):
    ntw = read_s2p(SP_RUN / "jonvel.s2p", amplifier=True)
    f_n, vn = noise.read_noise(NOISE_RUN / "noise.txt")
    figs = sparam.band_figures(ntw) | noise.noise_figures(f_n, vn, 50.0)
    keep = (ntw.f >= 10e9 - 1) & (ntw.f <= 45e9 + 1)
    f = ntw.f[keep] / 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=False)
    for (i, j), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        top.plot(f, sparam.db20(ntw.s[keep, i, j]), label=name)
    top.axvspan(26.5, 29.5, color="0.9")
    top.axhline(12, color="k", lw=0.6, ls="--")
    top.axhline(-8, color="k", lw=0.6, ls=":")
    top.set_ylabel("dB")
    top.set_xlabel("GHz")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    top.set_title("Jonvel at tt (1.20 V, 27 C), extracted core, 20 pH between grounds\n"
                  "runs: signoff sim signoff/jonvel.toml sp, noise --corner tt", fontsize=9)
    bottom.plot(f_n / 1e9, noise.nf_db(vn, 50.0), color="C3", label="NF, 290 K source")
    bottom.axhline(6, color="k", lw=0.6, ls="--")
    bottom.set_ylim(0, 7)
    bottom.set_xlabel("GHz")
    bottom.set_ylabel("NF (dB)")
    bottom.legend(loc="upper right")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    for name, value in figs.items():
        print(f"{name} = {value:.4f}")
    print(f"wrote {out}")


# ---------------------------------------------------------------------
# the four locked corners, extracted core
# ---------------------------------------------------------------------
def corner_data(runs, benches, by):
    """{corner: (network, noise f, noise density or None)} and the run's
    name for a title; runs signoff sim first when runs is None."""
    if runs is None:
        runs = ROOT / RUNS
        corner_runs.run(benches, runs)
        made = f"{by}: {corner_runs.command_text(benches, RUNS)}"
    else:
        made = f"{by}, reading {runs} as left by {corner_runs.command_text(benches, runs)}"
    data = {}
    for corner in corner_runs.CORNERS:
        ntw = read_s2p(corner_runs.run_folder(runs, "sp", corner) / "jonvel.s2p", amplifier=True)
        f_n = vn = None
        if "noise" in benches:
            f_n, vn = noise.read_noise(corner_runs.run_folder(runs, "noise", corner) / "noise.txt",
                                       band=SPAN)
        data[corner] = (ntw, f_n, vn)
    return data, made


def _span(f, lo, hi):
    return (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))


def _band(axis):
    axis.axvspan(26.5, 29.5, color="0.92", zorder=0)
    axis.grid(alpha=0.3)


def sparams(data, made, out):
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    panels = (((1, 0), "S21 (dB)", 12, axes[0, 0]), ((0, 0), "S11 (dB)", -8, axes[0, 1]),
              ((1, 1), "S22 (dB)", -8, axes[1, 1]))
    for corner, (ntw, f_n, vn) in data.items():
        keep = _span(ntw.f, *SPAN)
        f = ntw.f[keep] / 1e9
        for (i, j), _, _, axis in panels:
            axis.plot(f, sparam.db20(ntw.s[keep, i, j]), color=COLOURS[corner], lw=1.2,
                      label=ABOUT[corner])
        axes[1, 0].plot(f_n / 1e9, noise.nf_db(vn, 50.0), color=COLOURS[corner], lw=1.2)
        print(f"{corner}: s21_min_db = {sparam.s21_min_db(ntw):.3f}, "
              f"s11_max_db = {sparam.s11_max_db(ntw):.3f}, s22_max_db = {sparam.s22_max_db(ntw):.3f}, "
              f"nf_max_db = {noise.nf_max_db(f_n, vn):.3f}")
    for _, label, limit, axis in panels:
        axis.axhline(limit, color="k", lw=0.6, ls="--")
        axis.set_ylabel(label)
        _band(axis)
    axes[1, 0].axhline(6, color="k", lw=0.6, ls="--")
    axes[1, 0].set_ylabel("NF, 290 K source (dB)")
    axes[1, 0].set_ylim(0, 8)
    _band(axes[1, 0])
    for axis in axes[1]:
        axis.set_xlabel("GHz")
    axes[0, 0].set_xlim(SPAN[0] / 1e9, SPAN[1] / 1e9)
    axes[0, 0].legend(fontsize=7, loc="lower center")
    _save(fig, out, "Jonvel at the locked corners, extracted core, 20 pH between grounds", made)


def stability(data, made, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharex=True)
    for corner, (ntw, _, _) in data.items():
        keep = _span(ntw.f, *sparam.STAB_BAND)
        f = ntw.f[keep] / 1e9
        k, _ = sparam.rollet(ntw.s[keep])
        mu = sparam.mu_load(ntw.s[keep])
        left.plot(f, k, color=COLOURS[corner], lw=1.2, label=ABOUT[corner])
        right.plot(f, mu, color=COLOURS[corner], lw=1.2)
        print(f"{corner}: k_min = {k.min():.4f} at {f[np.argmin(k)]:.1f} GHz, "
              f"mu_min = {mu.min():.5f} at {f[np.argmin(mu)]:.1f} GHz")
    left.set_yscale("log")
    left.set_ylabel("Rollet K")
    right.set_ylabel("mu, load side")
    for axis in (left, right):
        axis.axhline(1, color="k", lw=0.6, ls="--")
        axis.set_xlabel("GHz")
        _band(axis)
    left.set_xlim(0, 60)
    left.legend(fontsize=7, loc="upper right")
    _save(fig, out, "Jonvel stability at the locked corners, extracted core, 20 pH between grounds", made)


BUDGET_ROW = re.compile(r"^  (\S.*?\))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def budget_rows(log: Path) -> list[tuple[str, float, float]]:
    """(block, share of F - 1 in %, NF so far in dB) from the model bench's log."""
    lines = log.read_text().splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.startswith("noise and gain budget"))
    except StopIteration:
        raise ResultError(f"{log}: no noise budget") from None
    rows = []
    for line in lines[start + 2:start + 7]:
        m = BUDGET_ROW.match(line)
        if not m:
            raise ResultError(f"{log}: budget line not read: {line!r}")
        rows.append((m.group(1), float(m.group(5)), float(m.group(6))))
    return rows


def budget(runs: Path, made: str, out: Path) -> None:
    fig, axis = plt.subplots(figsize=(8, 5))
    corners = list(corner_runs.CORNERS)
    bottom = np.zeros(len(corners))
    table = {c: budget_rows(corner_runs.run_folder(runs, "model", c) / "command.log") for c in corners}
    names = [name for name, _, _ in table[corners[0]]]
    for k, name in enumerate(names):
        share = np.array([table[c][k][1] for c in corners])
        axis.bar(corners, share, bottom=bottom, label=name)
        bottom += share
    for x, c in enumerate(corners):
        axis.text(x, 101, f"NF {table[c][-1][2]:.2f} dB", ha="center", fontsize=8)
    axis.set_ylabel("share of F - 1 (%)")
    axis.set_ylim(0, 110)
    axis.legend(fontsize=7, loc="lower right")
    _save(fig, out, "Noise budget at 28 GHz, 290 K source (cascade model, extracted core)", made)


def step(runs, out):
    """The gain step at the locked corners: a table on stdout and a plot."""
    corners = list(COLOURS)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    print(f"{'corner':8s} {'state':5s} {'peak_ghz':>8s} {'slope_db':>8s} {'s21_min':>8s}   "
          + "  ".join(f"step@{f / 1e9:g}" for f in STEP_AT) + "  phase@28_deg")
    for c in corners:
        folder = corner_runs.run_folder(runs, "step", c)
        hi = read_s2p(folder / "hi.s2p", amplifier=True)
        lo = read_s2p(folder / "lo.s2p", amplifier=True)
        span = (hi.f >= SPAN[0]) & (hi.f <= SPAN[1])
        steps = [sparam.s21_db_at(hi, f) - sparam.s21_db_at(lo, f) for f in STEP_AT]
        for name, ntw in (("high", hi), ("low", lo)):
            line = (f"{c:8s} {name:5s} {sparam.s21_peak_ghz(ntw):8.2f} {sparam.s21_slope_db(ntw):8.2f} "
                    f"{sparam.s21_min_db(ntw):8.2f}")
            if name == "high":
                line += "   " + "  ".join(f"{v:9.2f}" for v in steps)
                line += f"  {sparam.step_phase_deg(hi, lo):11.1f}"
            print(line)
            top.plot(ntw.f[span] / 1e9, sparam.db20(ntw.s[span, 1, 0]), color=COLOURS[c],
                     ls="-" if name == "high" else "--", label=f"{ABOUT[c]}, {name} gain")
        bottom.plot(hi.f[span] / 1e9, sparam.db20(hi.s[span, 1, 0]) - sparam.db20(lo.s[span, 1, 0]),
                    color=COLOURS[c], label=ABOUT[c])
    for axis in (top, bottom):
        axis.axvspan(26.5, 29.5, color="0.9")
        axis.grid(True, lw=0.3)
    top.set_ylabel("S21 (dB)")
    top.legend(fontsize=6, ncol=2)
    bottom.axhspan(8.5, 11.5, color="C2", alpha=0.1)
    bottom.set_ylabel("step, S21 high - low (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.legend(fontsize=7)
    _save(fig, out, "Gain step: S21 with lg low (solid) and high (dashed), and the step (extracted core)",
          f"signoff sim signoff/jonvel.toml step, {runs}")


def _save(fig, out, title, made):
    fig.suptitle(f"{title}\nrun: {made}", fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    print(f"wrote {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m jonvel.plots",
                                 description="The datasheet's curves.")
    sub = ap.add_subparsers(dest="plot", required=True)
    one = sub.add_parser("tt", help="S-parameters and NF at tt, from make tt's runs")
    one.add_argument("out", nargs="?", type=Path, default=ROOT / "doc/s21_nf_tt.png")
    stp = sub.add_parser("step", help="the gain step at the four corners, from a step bench's runs")
    stp.add_argument("runs", type=Path)
    stp.add_argument("--out", type=Path, default=ROOT / "doc/gain_step_corners.png")
    cost = sub.add_parser("budget", help="the model's noise budget at the four corners")
    cost.add_argument("--runs", type=Path, default=None)
    cost.add_argument("--out", type=Path, default=ROOT / "doc/noise_budget.png")
    for name in ("corners", "sparams", "stability"):
        cmd = sub.add_parser(name)
        cmd.add_argument("--runs", type=Path, default=None,
                         help="a signoff sim --out folder to read instead of running one")
        if name == "corners":
            cmd.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of both plots")
        else:
            cmd.add_argument("--out", type=Path, default=ROOT / "doc" / PNG[name])
    args = ap.parse_args(argv)
    try:
        if args.plot == "tt":
            tt(args.out)
        elif args.plot == "step":
            step(args.runs, args.out)
        elif args.plot == "budget":
            runs = args.runs
            if runs is None:
                runs = ROOT / "build/model_sim"
                corner_runs.run(("model",), runs)
            budget(runs, corner_runs.command_text(("model",), runs), args.out)
        else:
            benches = ("sp",) if args.plot == "stability" else ("sp", "noise")
            by = ("make plots" if args.plot == "corners" else
                  f"python3 -m jonvel.plots {args.plot}")
            data, made = corner_data(args.runs, benches, by)
            if args.plot in ("corners", "sparams"):
                sparams(data, made, args.out / PNG["sparams"] if args.plot == "corners" else args.out)
            if args.plot in ("corners", "stability"):
                stability(data, made, args.out / PNG["stability"] if args.plot == "corners" else args.out)
    except (ResultError, corner_runs.RunError, OSError) as error:
        print(f"jonvel.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
