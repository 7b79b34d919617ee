# ---------------------------------------------------------------------
# candidate.py    one point of the search as the IP's netlist
# ---------------------------------------------------------------------
"""A point fixes what the search varies: the unit counts of Q1 and Q2, the
two stage currents, the three series capacitors, the stabilising base
resistor of stage 2 and each coil's front indices (i, j). The rest is read
from ip/ as it is (INCLUDES). The netlist keeps the subcircuits, ports and
device kinds of ip/, so a chosen point goes into the block files by hand.

Stage currents are set as the block files set them: both stages mirror one
reference array (REF_UNITS units at IREF) through base resistors whose
base-current drop equals the reference's drop across its compensation
resistor,

    Ib_k (Rf_k + Rb_k) = Ib_r Rbr - Vt ln(J_k / J_r)

so Rb_k = (DV_ref - Vt ln(J_k / J_r)) beta(J_k) / I_k - Rf_k, with beta(J)
of the kit's npn13G2 at 27 C (table below, from ngspice .op runs).
"""

import math
import re
from pathlib import Path

import numpy as np

from jonvel.coils import coil_params

FRONT = Path(__file__).resolve().parent.parent / "runs/coil_front.csv"

# Fixed parts, as in ip/lna_bias.sp and ip/jonvel_core.sp.
IREF = 1.0e-3           # A, the reference current into pin iref
REF_UNITS = 2           # unit npn13G2 in the reference array
RBR = 42e3              # ohm, reference base compensation resistor
RF_ISO = 2e3            # ohm, rppd isolation from the reference node to vb1 / vb2
VT = 0.025852           # V, kT/q at 27 C

# beta of one npn13G2 (Nx = 1) against collector current per emitter, 27 C, VCE 1.2 V
BETA_J = np.array([0.082e-3, 0.122e-3, 0.162e-3, 0.237e-3, 0.377e-3, 0.680e-3, 1.16e-3])
BETA_B = np.array([821.0, 816.0, 808.0, 790.0, 755.0, 680.0, 580.0])

# fixed blocks, included from ip/ as they are
INCLUDES = ("ip/coil.sp", "ip/lna_bias.sp", "ip/lna_decap.sp", "ip/lna_gainstep.sp", "ip/straps.sp")

# extracted core's nets inside the sized blocks, and each block's ports
INNER = {"x1_b1": ("lna_stage1", "b1"), "x2_b2a": ("lna_stage2", "b2a"), "x2_b2": ("lna_stage2", "b2")}
PORTS = {"jonvel_core": {"in", "e1", "c1", "e2", "c2", "out", "vcc", "iref", "pd", "lg", "vss", "vb1", "vb2", "pdg"},
         "lna_stage1": {"in", "e1", "c1", "vb1", "vss"},
         "lna_stage2": {"c1", "e2", "c2", "vb2", "pdg", "vss"}}

# stage 2's power-down shunt on b2a, as in ip/lna_stage2.sp
SHUNT = "xmsh b2a pdg vss vss sg13_lv_nmos w=6u l=0.13u ng=2"

# Coils the search sizes, in the order of ip/jonvel.sp.
COILS = ("lb", "le", "lc1", "le2", "lc2")

# cap_cmim: 1.5 fF/um^2 of area and 40 aF/um of edge at typical (kit model cmim_core).
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18

# rppd and rsil as drawn here: one straight bar (b = 0); sheet and head
# resistance from the kit's models (rppd: 260 ohm/sq; rsil: 7 ohm/sq).
RPPD_SQ, RPPD_HEAD = 260.0, 35e-6
RSIL_SQ, RSIL_HEAD = 7.0, 4.5e-6


def beta(j):
    """Current gain of a unit at collector current j (A) per emitter."""
    return float(np.exp(np.interp(np.log(j), np.log(BETA_J), np.log(BETA_B))))


def drop_ref():
    """Base-current drop across the reference's compensation resistor."""
    j_r = IREF / REF_UNITS
    return IREF / beta(j_r) * RBR


def rb_for(current, units):
    """Base resistor (ohm) that sets a stage to `current` with `units` unit devices."""
    j_r, j_k = IREF / REF_UNITS, current / units
    drop = drop_ref() - VT * math.log(j_k / j_r)
    if drop <= 0:
        raise ValueError(f"{current * 1e3:.2f} mA over {units} units is beyond the reference's drop")
    return drop * beta(j_k) / current - RF_ISO


def cmim_side(c):
    """Side (m) of a square cap_cmim of capacitance c (F)."""
    a, b = CMIM_AREA, 4 * CMIM_EDGE     # F per um^2 and per um of side
    side_um = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return side_um * 1e-6


def rppd_length(r, w):
    """Length (m) of a straight rppd bar of width w (m) and resistance r (ohm)."""
    return (r - 2 * RPPD_HEAD / w * 0.5) / RPPD_SQ * w


def rsil_length(r, w):
    """Length (m) of a straight rsil bar of width w (m) and resistance r (ohm)."""
    return max((r - 2 * RSIL_HEAD / w * 0.5) / RSIL_SQ * w, 0.5e-6)


def _um(x):
    return f"{x * 1e6:.3f}u"


def read_wiring(path):
    """Wiring capacitors of the extracted core (its C lines) placed in the
    candidate's blocks: ({block: [(a, b, farad)]}, farad left out). A
    capacitor goes where both its nets are, in the core or inside a stage;
    those on nets of the fixed blocks or between stages are left out."""
    text = Path(path).read_text()
    if not re.search(r"(?m)^\.subckt jonvel_core ", text):
        raise ValueError(f"{path}: no extracted jonvel_core")
    missing = [n for n in INNER if not re.search(rf"\b{n}\b", text)]
    if missing:
        raise ValueError(f"{path}: nets {missing} not found; the extraction's names changed")
    placed, dropped = {block: [] for block in PORTS}, 0.0
    for a, b, value in re.findall(r"(?mi)^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text):
        farad = float(value)
        ends = [INNER.get(n, (None, n)) for n in (a, b)]
        blocks = {block for block, _ in ends if block}
        if len(blocks) > 1:
            dropped += farad
            continue
        block = blocks.pop() if blocks else "jonvel_core"
        nodes = [node for _, node in ends]
        inner = {INNER[n][1] for n in (a, b) if n in INNER}
        if all(node in PORTS[block] or node in inner for node in nodes):
            placed[block].append((nodes[0], nodes[1], farad))
        else:
            dropped += farad
    return placed, dropped


def _wiring_lines(wiring, block):
    return [f"cw{n} {a} {b} {c:.6g}" for n, (a, b, c) in enumerate(wiring.get(block, ()) if wiring else ())]


def coil_line(name, a, b, sub, ij):
    p = coil_params(*ij, front=FRONT)
    keys = ("ls", "rdc", "rsk", "lsk", "cox", "rsub", "csub", "cs")
    return f"x{name} {a} {b} {sub} coil " + " ".join(f"{k}={p[k]:.6g}" for k in keys)


def netlist(point, cbc=0.0, wiring=None):
    """The sized blocks, the core and the IP (`jonvel rfin rfout vcc iref
    pd lg vssi vss`) for one point; the deck reads INCLUDES ahead of it. cbc (F),
    when not zero, adds that base-collector capacitance across each array,
    a drawn-overlap case for this netlist only. wiring: read_wiring's
    capacitors, if any."""
    k1, k2 = int(point["k1"]), int(point["k2"])
    rb1 = rb_for(point["i1"], k1)
    rb2 = rb_for(point["i2"], k2)
    w_rb = 0.5e-6
    w_rst = 2e-6
    side = {name: _um(cmim_side(point[name])) for name in ("cin", "cc", "cout")}
    lines = ["* generated by jonvel/candidate.py for one point of the search"]

    # stage 1
    lines += [".subckt lna_stage1 in e1 c1 vb1 vss",
              f"xcin b1 in cap_cmim w={side['cin']} l={side['cin']}"]
    lines += [f"xq1_{n} c1 b1 e1 vss npn13G2 Nx=1" for n in range(1, k1 + 1)]
    lines += [f"xrb1 vb1 b1 vss rppd w={_um(w_rb)} l={_um(rppd_length(rb1, w_rb))}"]
    lines += [f"cbc1 c1 b1 {cbc:.6g}"] if cbc else []
    lines += _wiring_lines(wiring, "lna_stage1")
    lines += [".ends lna_stage1"]

    # stage 2
    lines += [".subckt lna_stage2 c1 e2 c2 vb2 pdg vss",
              f"xcc c1 b2a cap_cmim w={side['cc']} l={side['cc']}",
              f"xrst b2a b2 vss rsil w={_um(w_rst)} l={_um(rsil_length(point['rst'], w_rst))}",
              f"xrb2 vb2 b2a vss rppd w={_um(w_rb)} l={_um(rppd_length(rb2, w_rb))}"]
    lines += [f"xq2_{n} c2 b2 e2 vss npn13G2 Nx=1" for n in range(1, k2 + 1)]
    lines += [SHUNT]
    lines += [f"cbc2 c2 b2 {cbc:.6g}"] if cbc else []
    lines += _wiring_lines(wiring, "lna_stage2")
    lines += [".ends lna_stage2"]

    # output match
    lines += [".subckt lna_outmatch c2 out vss",
              f"xcout c2 out cap_cmim w={side['cout']} l={side['cout']}",
              ".ends lna_outmatch"]

    # core, in ip/jonvel_core.sp's instance order
    lines += [".subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss",
              "x1 in e1 c1 vb1 vss lna_stage1",
              "x2 c1 e2 c2 vb2 pdg vss lna_stage2",
              "x3 iref vb1 vb2 pd pdg vss lna_bias",
              "x4 c2 out vss lna_outmatch",
              "x5 vcc vss lna_decap",
              "x6 c1 lg pdg vss lna_gainstep",
              *_wiring_lines(wiring, "jonvel_core"),
              ".ends jonvel_core"]

    # IP: Lb and Le return to vssi, the rest to vss
    lines += [".subckt jonvel rfin rfout vcc iref pd lg vssi vss",
              "xcore in e1 c1 e2 c2 out vcc iref pd lg vss jonvel_core",
              "xwin pin in wire_in",
              "xwe1 e1 le1 wire_e1",
              "xwc1 c1 lc1 wire_c1",
              "xwe2 e2 le2 wire_e2",
              "xwc2 c2 lc2 wire_c2",
              "xwout out rfout wire_out",
              coil_line("lb", "rfin", "pin", "vssi", point["lb"]),
              coil_line("le", "le1", "vssi", "vssi", point["le"]),
              coil_line("lc1", "vcc", "lc1", "vss", point["lc1"]),
              coil_line("le2", "le2", "vss", "vss", point["le2"]),
              coil_line("lc2", "vcc", "lc2", "vss", point["lc2"]),
              ".ends jonvel"]
    return "\n".join(lines) + "\n"
