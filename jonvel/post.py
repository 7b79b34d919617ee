# ---------------------------------------------------------------------
# post.py    signoff post step, bench files to figures
# ---------------------------------------------------------------------
"""python3 -m jonvel.post sp             reads $SIGNOFF_DIR/jonvel.s2p and ac.txt
python3 -m jonvel.post noise [--rs R]  reads $SIGNOFF_DIR/noise.txt

Prints one `name = value` line a figure, all or none: an error goes to
stderr with exit status 1. The sp bench writes jonvel.s2p by wrs2p over a
grid holding 1, 26.5, 28, 29.5 and 60 GHz, and ac.txt by `wrdata ac.txt
v(rfout)` over a grid holding 28 GHz; the noise bench is read as in
jonvel.noise.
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
