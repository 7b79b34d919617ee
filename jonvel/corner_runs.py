# ---------------------------------------------------------------------
# corner_runs.py    signoff sim at the locked corners, extracted core
# ---------------------------------------------------------------------
"""The plots and the deliverables read benches that `signoff sim` runs at
the four locked corners with no mismatch samples. run() starts them in a
fresh folder; run_folder() returns one corner's run folder after checking
that its core was the extracted netlist. Both raise RunError.
"""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jonvel.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
JOBS = 3
EXTRACTED_MARK = "extracted by Magic"


class RunError(RuntimeError):
    """A signoff sim that failed, or a run folder that is not what it should be."""


def command(benches, out) -> list[str]:
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS),
            "--samples", "0", "--out", str(out), "-j", str(JOBS)]


def command_text(benches, out) -> str:
    return " ".join(command(benches, out))


def run(benches, out, misses_ok: bool = False) -> None:
    """signoff sim of the benches at the four corners into out, emptied
    first. With misses_ok, an exit of 1 stands when every row it prints was
    measured (met or missed): the caller reads the runs, not the rows."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    proc = subprocess.run(command(benches, out), cwd=ROOT, capture_output=True, text=True)
    rows = [line for line in proc.stdout.splitlines() if line.startswith("row ")]
    measured = rows and all(re.match(r"row \S+, (met|missed): ", line) for line in rows)
    if proc.returncode != 0 and not (misses_ok and proc.returncode == 1 and measured):
        tail = "\n".join((proc.stdout + proc.stderr).strip().splitlines()[-5:])
        raise RunError(f"{command_text(benches, out)} exited {proc.returncode}:\n{tail}")


def run_folder(out, bench: str, corner: str) -> Path:
    """DIR/spec/BENCH/CORNER, whose cells.spice must hold the extracted core."""
    folder = Path(out) / "spec" / bench / corner
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: no such file (bench {bench} not run at {corner}?)")
    if EXTRACTED_MARK not in cells.read_text():
        raise RunError(f"{cells}: the core is not the extracted netlist")
    return folder
