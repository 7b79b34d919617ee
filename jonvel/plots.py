# ---------------------------------------------------------------------
# plots.py    the datasheet's main curves at tt
# ---------------------------------------------------------------------
"""python3 -m jonvel.plots tt [OUT.png]

Reads the sp and noise runs that `make tt` leaves under build/signoff and
writes doc/s21_nf_tt.png unless OUT.png is given. A missing or garbled run
stops it with exit status 1.
"""

from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jonvel import noise, sparam  # noqa: E402
from jonvel.rawio import ResultError, read_s2p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
USAGE = "    python3 -m jonvel.plots tt [OUT.png]"
SP_RUN = ROOT / "build/signoff/jonvel.sim.sp/spec/sp/tt"
NOISE_RUN = ROOT / "build/signoff/jonvel.sim.noise/spec/noise/tt"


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


def main(argv):
    if not argv or argv[0] != "tt" or len(argv) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        tt(Path(argv[1]) if len(argv) == 2 else ROOT / "doc/s21_nf_tt.png")
    except (ResultError, OSError) as error:
        print(f"jonvel.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
