"""Signoff `post` step: raw bench results to figures.

    python3 -m jonvel.post sp            reads $SIGNOFF_DIR/jonvel.s2p, ac.txt
    python3 -m jonvel.post noise [--rs R] reads $SIGNOFF_DIR/noise.txt

Run from the repository root with SIGNOFF_DIR set to the folder the deck
wrote into. Each figure is printed as one stdout line `name = value`. All
figures are computed before the first is printed, so an error leaves
stdout empty; it is reported on stderr with a non-zero exit.

sp bench files:
    jonvel.s2p  ngspice `wrs2p` after `sp lin ...` over 1-60 GHz whose grid
                holds 1, 26.5, 28, 29.5 and 60 GHz (e.g. `sp lin 591 1e9
                60e9`, 0.1 GHz steps), port 1 = rfin, port 2 = rfout, z0 50,
                `let Rbase = 50` before wrs2p
    ac.txt      `set wr_vecnames` then `wrdata ac.txt v(rfout)` after an `ac`
                sweep whose grid holds 28 GHz: 1 V EMF (ac 1) behind 50 ohm
                into rfin, 50 ohm load on rfout; header
                `frequency v(rfout) v(rfout)`, rows `f re im`
noise bench file:
    noise.txt   see jonvel.noise: `set wr_vecnames`, `wrdata noise.txt
                inoise_spectrum` from plot noise1, grid holding 26.5, 28 and
                29.5 GHz, source resistor Rs (--rs, default 50 ohm) at 290 K
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

from jonvel import noise, sparam
from jonvel.rawio import ResultError, read_s2p, read_wrdata

S2P_FILE = "jonvel.s2p"
AC_FILE = "ac.txt"
NOISE_FILE = "noise.txt"


def sp_figures(run: Path) -> dict[str, float]:
    ntw = read_s2p(run / S2P_FILE, amplifier=True)
    figs = sparam.band_figures(ntw)
    ac = read_wrdata(run / AC_FILE, [("v(rfout)", "complex")])
    figs["s21_ac_err_db"] = sparam.s21_ac_err_db(ntw, ac.x, ac["v(rfout)"])
    return figs


def noise_figures(run: Path, rs: float = 50.0) -> dict[str, float]:
    f, vn = noise.read_noise(run / NOISE_FILE)
    return noise.noise_figures(f, vn, rs)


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
    ap.add_argument("bench", choices=("sp", "noise"))
    ap.add_argument("--rs", type=float, default=None,
                    help="source resistance of the noise bench, ohm (default 50)")
    args = ap.parse_args(argv)
    try:
        if args.bench == "sp" and args.rs is not None:
            raise ResultError("--rs belongs to the noise bench")
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            raise ResultError("SIGNOFF_DIR is not set")
        run = Path(run)
        if not run.is_dir():
            raise ResultError(f"SIGNOFF_DIR {run} is not a folder")
        if args.bench == "sp":
            figs = sp_figures(run)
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
