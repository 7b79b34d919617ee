# ---------------------------------------------------------------------
# spice.py    one ngspice run in a folder of its own
# ---------------------------------------------------------------------
"""run(folder, deck, text) writes the deck and the kit's start-up file into
folder, runs ngspice in batch mode there and keeps its log beside the deck
(DECK.log); SpiceError when it fails. bench(name, header, ip, ...) is a
deck of benches/ as a script runs it. The kit's paths, the locked corners,
header(corner) (the corner's model sections) and spiceinit(folder) live
here, the lowest layer: the search and every runner import them.

At ss_hot the operating point starts singular at vb1 and converges by
dynamic gmin stepping (design notes, ss_hot operating point), so that
warning alone is not a failure; a stepping that fails is.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = "ihp-sg13g2"

# locked corners
CORNERS = {
    "tt": {"process": "tt", "hbt": "typ", "res": "typ", "cap": "typ", "vdd": 1.20, "temp": 27},
    "ss_hot": {"process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 1.15, "temp": 70},
    "ss_cold": {"process": "ss", "hbt": "wcs", "res": "wcs", "cap": "wcs", "vdd": 1.15, "temp": 0},
    "ff_cold": {"process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "vdd": 1.25, "temp": 0},
}
TT = CORNERS["tt"]


FAILED = r"(?im)^error|timestep too small|stepping failed|no convergence"


class SpiceError(RuntimeError):
    """An ngspice run that failed, with the reason."""


def header(corner=TT):
    models = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/models"
    lines = [f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
             f".lib {models}/cornerRES.lib res_{corner['res']}",
             f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
             f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {models}/cornerDIO.lib dio_{corner['process']}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for the kit's compiled models, one thread."""
    osdi = Path(os.environ["PDK_ROOT"]) / PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{p}'" for p in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench(name: str, header: str, ip: str, **params) -> str:
    """benches/NAME.sp with the corner's header after its title line, ip in
    place of ../ip/jonvel.sp, its own .param vdd dropped (the header sets
    vdd), and each given .param set: numbers as %.6g, strings as they are.
    A parameter the deck does not set exactly once is a SpiceError."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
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
    spiceinit(folder)
    (folder / deck).write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=PDK)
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
