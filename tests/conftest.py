# ---------------------------------------------------------------------
# conftest.py    paths, an ngspice runner and file writers
# ---------------------------------------------------------------------
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # shared machine: one core

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402  (tests/cases/make_cases.py)


@pytest.fixture
def ngspice(tmp_path):
    """run(deck, out, text=None) -> path of `out` written by ngspice in tmp_path.

    One run at a time, batch mode, each in its own folder under tmp_path.
    """
    count = iter(range(1000))

    def run(deck, out, text=None):
        work = tmp_path / f"ng{next(count)}"
        work.mkdir()
        return make_cases.run_deck(deck, out, work, text)

    return run


def s2p_text(f, s, z0=50.0):
    """An ngspice-wrs2p style Touchstone text of S matrices s (n, 2, 2)."""
    lines = ["!2-port S-parameter file", "!Title: * test network",
             f"# Hz S RI R {z0:g}",
             "!freq           ReS11          ImS11          ReS21          ImS21"
             "          ReS12          ImS12          ReS22          ImS22        "]
    for fi, si in zip(f, s):
        vals = [si[0, 0], si[1, 0], si[0, 1], si[1, 1]]
        cols = [f"{fi:e}"] + [f"{x:.9e}" for v in vals for x in (v.real, v.imag)]
        lines.append(" " + "  ".join(cols) + "  ")
    return "\n".join(lines) + "\n"


def write_s2p(path, f, s, z0=50.0):
    path.write_text(s2p_text(f, s, z0))
    return path


def write_wrdata(path, x, vec, name):
    """One vector (real or complex) as `set wr_vecnames` wrdata text."""
    vec = np.asarray(vec)
    cplx = np.iscomplexobj(vec)
    head = ["frequency", name, name] if cplx else ["frequency", name]
    lines = [" " + " ".join(f"{h:<15s}" for h in head)]
    for xi, vi in zip(x, vec):
        cols = [xi, vi.real, vi.imag] if cplx else [xi, vi]
        lines.append(" " + " ".join(f"{c: .8e}" for c in cols) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path
