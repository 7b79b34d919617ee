# ---------------------------------------------------------------------
# spice.py    one ngspice run in a folder of its own
# ---------------------------------------------------------------------
"""run(folder, deck, text) writes the deck and the kit's start-up file into
folder, runs ngspice in batch mode there and keeps its log beside the deck
(DECK.log); SpiceError when it fails. bench(name, header, ip, ...) is a
deck of benches/ as a script runs it.

At ss_hot the operating point starts singular at vb1 and converges by
dynamic gmin stepping (design notes, ss_hot operating point), so that
warning alone is not a failure; a stepping that fails is.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from jonvel import search

FAILED = r"(?im)^error|timestep too small|stepping failed|no convergence"


class SpiceError(RuntimeError):
    """An ngspice run that failed, with the reason."""


def bench(name: str, header: str, ip: str, **params) -> str:
    """benches/NAME.sp with the corner's header after its title line, ip in
    place of ../ip/jonvel.sp, its own .param vdd dropped (the header sets
    vdd), and each given .param set: numbers as %.6g, strings as they are.
    A parameter the deck does not set exactly once is a SpiceError."""
    text = (search.ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = text.split("\n", 1)
    if rest.count(".include ../ip/jonvel.sp") != 1:
        raise SpiceError(f"benches/{name}.sp does not include ../ip/jonvel.sp once")
    rest = rest.replace(".include ../ip/jonvel.sp", f".include {ip}")
    rest = re.sub(r"(?m)^\.param vdd=.*$", "", rest)
    for key, value in params.items():
        shown = value if isinstance(value, str) else f"{value:.6g}"
        rest, count = re.subn(rf"(?m)^\.param {re.escape(key)}=\S+", lambda _: f".param {key}={shown}", rest)
        if count != 1:
            raise SpiceError(f"benches/{name}.sp has no single .param {key} line")
    return title + "\n" + header.rstrip() + "\n" + rest


def run(folder: Path, deck: str, text: str, timeout: float = 900) -> str:
    """The run's log; SpiceError on a time-out, an exit status or a failure line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    search.spiceinit(folder)
    (folder / deck).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=search.PDK)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / deck}: no result in {timeout:.0f} s") from None
    log = done.stdout + done.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    if re.search(r"(?i)timestep too small", log):
        at = re.search(r"(?i)time = ([0-9.eE+-]+), timestep", log)
        raise SpiceError(f"{folder / deck}: timestep too small"
                         + (f" at {float(at.group(1)) * 1e9:.3f} ns" if at else ""))
    if done.returncode != 0 or re.search(FAILED, log):
        raise SpiceError(f"{folder / deck}: ngspice failed, exit {done.returncode} (see its .log)")
    return log
