# ---------------------------------------------------------------------
# spiral.py    TopMetal2 spiral coil model and its front
# ---------------------------------------------------------------------
"""A coil is (n, w, s, d): turns, trace width, turn spacing, inner diameter.
Its lumped pi model (ip/coil.sp) is

    a --Ls--Rdc--(Rsk || Lsk)-- b        series branch
    a --------------Cs--------- b        underpass overlap (n > 1)
    a --Cox--+--Rsub--+-- sub            shunt at each end, the same at b
             +--Csub--+

Equations, in the order the model uses them:

    d_out  = d + 2 n w + 2 (n - 1) s                      outer diameter
    d_avg  = (d + d_out) / 2,  rho = (d_out - d) / (d_out + d)
    L      = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)
             (current-sheet expression, Mohan, Hershenson, Boyd, Lee,
              "Simple accurate expressions for planar spiral inductances",
              IEEE JSSC 1999; square: c1 = 1.27, c2 = 2.07, c3 = 0.18, c4 = 0.13)
    l      = 4 n d_avg                                    trace length
    Rdc    = R_sq l / w
    delta  = sqrt(rho_m / (pi f mu0))                     skin depth
    Rac(f) = Rdc t / (delta (1 - exp(-t / delta)))        (effective
             thickness t_eff = delta (1 - exp(-t / delta)) of Yue and Wong,
             "Physical modeling of spiral inductors on silicon", IEEE TED
             2000: the current crowds to one face of the trace)
    Cox    = eps_ox l_ring (1.15 W / h + 2.80 (t / h)^0.222), split half to
             each end (line-over-plane capacitance of Sakurai and Tamaru,
             "Simple formulas for two- and three-dimensional capacitances",
             IEEE TED 1983, for the coil seen as one ring of width
             W = n w + (n - 1) s and length l_ring = 4 d_avg; h is the
             oxide stack under TopMetal2)
    A_eff  = Cox h / eps_ox                               footprint incl. fringe
    Csub   = eps_si A_eff / h_sub,  Rsub = rho_sub h_sub / A_eff   (whole coil;
             each end gets Csub / 2 and 2 Rsub)
    Cs     = n_x w^2 C_a,  n_x = ceil(n) - 1 underpass crossings on TopMetal1

The skin branch Rsk || Lsk is fitted at f0 = 28 GHz so that the series
resistance equals Rac(f0) and has the same log-slope s = d ln Rac / d ln f
as the skin formula there (so R, and Q, rise with f through the band):

    Z_b = Rsk (x^2 + j x) / (1 + x^2),  x = w0 Lsk / Rsk
    Rb  = Rac - Rdc = Rsk x^2 / (1 + x^2),  2 / (1 + x^2) = s Rac / Rb
    Ls  = L - Im(Z_b) / w0          (series inductance at f0 is Mohan's L)

Q at 28 GHz is the one-port Q of the coil with b and sub grounded,
Q = Im(Z) / Re(Z), Z = V(a) / I(a), and L28 = Im(Z) / w0 of the same
one-port. Where that Q is above Q_MAX = 15, the trace resistance R(f) as
a whole (Rdc, Rsk and Lsk, so its shape in f is kept) is scaled by
r_cap > 1 until Q28 = 15: no coil is credited with more.

Known limit: one R-L section cannot follow sqrt(f) at all frequencies; it
holds R and dR/df at 28 GHz and gives an inductance at DC above Mohan's L
by about x L / Q (4-9 % for 10-20-um traces, up to ~45 % for 2-um ones).
Coils whose self-resonance is below ~65 GHz reach their Q peak below
28 GHz (their own capacitance): on the front, those above ~0.35 nH.

`python3 -m jonvel.spiral front [OUT.csv]` writes the Q/area front of each
inductance group, coils resonating above F_SR_MIN only.
"""

import math
import sys
from pathlib import Path

import numpy as np

# ---- physical constants
MU0 = 4e-7 * math.pi  # H/m
EPS0 = 8.8541878128e-12  # F/m

# ---- SG13G2 figures (file each comes from)
# TopMetal2 sheet resistance RSTM2 = 11 mohm/sq (target; 7.5..14.5):
#   libs.doc/doc/SG13G2_os_process_spec.pdf, section 2.13;
#   same as RPSQ=0.011 in libs.tech/parasitics/itf/sg13g2_typ.itf
RS_TM2 = 11e-3  # ohm/sq
# TopMetal2 thickness TTM2 = 3000 nm: process spec section 2.16;
#   THICKNESS=3.0 in libs.tech/parasitics/itf/sg13g2_typ.itf
T_TM2 = 3.0e-6  # m
RHO_TM2 = RS_TM2 * T_TM2  # ohm*m, 3.3e-8
# TopMetal2 min width TM2.a = 2 um, min space TM2.b = 2 um, and
# TM2.bR = 5 um space if a line is wider than 5 um over a parallel run
# above 50 um: libs.tech/klayout/tech/drc/docs/main_rules.md
W_MIN = 2.0e-6
S_MIN = 2.0e-6
S_MIN_WIDE = 5.0e-6
W_WIDE = 5.0e-6
RUN_WIDE = 50e-6
# Oxide under TopMetal2: its bottom is at zstart 11.230 um above the silicon
#   in libs.tech/klayout/tech/d25/sg13g2_beol.lyd25 (the sum of the layer
#   and isolator thicknesses of process spec section 2.16)
H_OX = 11.23e-6  # m
# Oxide permittivity ER=4.1: libs.tech/parasitics/itf/sg13g2_typ.itf
EPS_OX = 4.1
# TopMetal2-TopMetal1 area capacitance CATOPMET2 = 13 aF/um^2 (underpass
#   overlap): process spec section 2.17
C_TM2_TM1 = 13e-18 / 1e-12  # F/m^2
# Substrate resistivity RSBLK = 50 ohm*cm (37.5..62.5): process spec 2.13
RHO_SUB = 0.50  # ohm*m
# Silicon permittivity (material constant, not a kit figure)
EPS_SI = 11.9
# Depth of the substrate return path under the coil. Not a kit figure: an
# assumption for a coil ringed by a substrate-tie guard ring some 20 um away.
H_SUB = 20e-6  # m

# ---- Mohan's current-sheet coefficients, square spiral
C1, C2, C3, C4 = 1.27, 2.07, 0.18, 0.13

# ---- front settings
F0 = 28e9  # Hz, centre of the 26.5-29.5 GHz band
Q_MAX = 15.0  # cap on Q at F0
F_SR_MIN = 1.5 * 29.5e9  # Hz: self-resonance 1.5x above the band top
L_MIN_TARGET = 20e-12  # H, first group target
L_MAX_TARGET = 1.5e-9  # H, last group target (at most)
L_STEP = 1.05  # targets 5 % apart
L_TOL = 0.025  # a group holds coils within +-2.5 % of its target
SIG = 6  # significant digits of every written figure

# ---- sweep grid (um); n in half turns: ports on one side or opposite sides
GRID_N = (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0)
GRID_W = (2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 12.0, 14.0,
          16.0, 18.0, 20.0)
GRID_S = (2.0, 3.0, 5.0)
GRID_D = (tuple(float(x) for x in range(6, 30))
          + tuple(float(x) for x in range(30, 60, 2))
          + tuple(float(x) for x in range(60, 120, 5))
          + tuple(float(x) for x in range(120, 201, 10)))
D_MIN_MULTI = 10.0  # um: room for the TopVia2 landing of the inner end

PARAM_NAMES = ("ls", "rdc", "rsk", "lsk", "cox", "rsub", "csub", "cs")
PARAM_UNITS = ("H", "ohm", "ohm", "H", "F", "ohm", "F", "F")
COLUMNS = ("i", "j", "L_nH", "Q28", "area_um2", "n", "w_um", "s_um", "d_um",
           *PARAM_NAMES, "L_target_nH", "L_mohan_nH", "fsr_GHz", "dout_um", "r_cap")


# ---------------------------------------------------------------- geometry
def outer_diameter(n, w, s, d):
    """d_out = d + 2 n w + 2 (n - 1) s."""
    return d + 2 * n * w + 2 * (n - 1) * s


def trace_length(n, w, s, d):
    """l = 4 n d_avg (centre line of a square spiral of n turns)."""
    return 4 * n * (d + outer_diameter(n, w, s, d)) / 2


def area(n, w, s, d):
    """Footprint d_out^2."""
    return outer_diameter(n, w, s, d) ** 2


# ---------------------------------------------------------------- inductance
def mohan_l(n, w, s, d):
    """Current-sheet inductance of a square spiral (Mohan et al. 1999)."""
    dout = outer_diameter(n, w, s, d)
    davg = (d + dout) / 2
    rho = (dout - d) / (dout + d)
    return MU0 * n**2 * davg * C1 / 2 * (np.log(C2 / rho) + C3 * rho + C4 * rho**2)


# ---------------------------------------------------------------- resistance
def r_dc(n, w, s, d):
    """Rdc = R_sq l / w."""
    return RS_TM2 * trace_length(n, w, s, d) / w


def skin_depth(f):
    """delta = sqrt(rho / (pi f mu0))."""
    return np.sqrt(RHO_TM2 / (math.pi * f * MU0))


def skin_ratio(f):
    """Rac / Rdc = t / (delta (1 - exp(-t / delta))) (Yue-Wong t_eff)."""
    u = T_TM2 / skin_depth(f)
    return u / (1 - np.exp(-u))


def skin_logslope(f):
    """d ln Rac / d ln f of skin_ratio (u = t / delta grows as sqrt(f))."""
    u = T_TM2 / skin_depth(f)
    return 0.5 * (1 - u * np.exp(-u) / (1 - np.exp(-u)))


def fit_skin_branch(rdc, r_t, f0=F0):
    """Rsk || Lsk giving R(f0) = r_t with the skin formula's log-slope at f0."""
    rb = r_t - rdc
    slope = skin_logslope(f0) * r_t / rb  # wanted d ln Rb / d ln f
    x2 = 2 / slope - 1  # the branch's log-slope is 2 / (1 + x^2)
    if np.any(x2 <= 0):
        raise ValueError("skin branch cannot follow the skin formula")
    rsk = rb * (1 + x2) / x2
    lsk = np.sqrt(x2) * rsk / (2 * math.pi * f0)
    return rsk, lsk


def branch_z(rsk, lsk, f):
    """Z of Rsk || Lsk."""
    jwl = 2j * math.pi * f * lsk
    return rsk * jwl / (rsk + jwl)


# ---------------------------------------------------------------- capacitance
def c_ox(n, w, s, d):
    """Whole-coil trace-to-substrate capacitance (Sakurai-Tamaru ring)."""
    dout = outer_diameter(n, w, s, d)
    ring_w = n * w + (n - 1) * s
    ring_l = 4 * (d + dout) / 2
    per_len = EPS0 * EPS_OX * (1.15 * ring_w / H_OX + 2.80 * (T_TM2 / H_OX) ** 0.222)
    return per_len * ring_l


def substrate(cox):
    """(Rsub, Csub) of the whole coil from its effective footprint."""
    a_eff = cox * H_OX / (EPS0 * EPS_OX)
    return RHO_SUB * H_SUB / a_eff, EPS0 * EPS_SI * a_eff / H_SUB


def c_s(n, w):
    """Underpass overlap: ceil(n) - 1 crossings of w x w on TopMetal1."""
    crossings = np.maximum(np.ceil(np.asarray(n) - 1e-9) - 1, 0)
    return crossings * w**2 * C_TM2_TM1


# ---------------------------------------------------------------- one-port
def z_oneport(p, f):
    """Z at a with b and sub grounded, for parameter dict/arrays p."""
    jw = 2j * math.pi * f
    zser = jw * p["ls"] + p["rdc"] + branch_z(p["rsk"], p["lsk"], f)
    yser = 1 / zser + jw * p["cs"]
    zsh = 1 / (jw * p["cox"]) + p["rsub"] / (1 + jw * p["rsub"] * p["csub"])
    return 1 / (yser + 1 / zsh)


def l_q(p, f=F0):
    """(L, Q) of the one-port: L = Im Z / w, Q = Im Z / Re Z."""
    z = z_oneport(p, f)
    return z.imag / (2 * math.pi * f), z.imag / z.real


def self_resonance(p, f_lo=1e9, f_hi=1e12, points=600):
    """First frequency where Im Z of the one-port falls to 0 (inf if none)."""
    fs = np.geomspace(f_lo, f_hi, points)
    im = np.array([np.atleast_1d(z_oneport(p, f).imag) for f in fs])  # (f, coil)
    neg = im <= 0
    first = neg.argmax(axis=0)
    fsr = np.full(im.shape[1], np.inf)
    for c in np.nonzero(neg.any(axis=0) & (first > 0))[0]:
        k = first[c]
        a, b = im[k - 1, c], im[k, c]  # interpolate in ln f
        la, lb = math.log(fs[k - 1]), math.log(fs[k])
        fsr[c] = math.exp(la + (lb - la) * a / (a - b))
    return fsr


# ---------------------------------------------------------------- the model
def _round(x):
    """Round to SIG significant digits, so that the written file is the model."""
    x = np.asarray(x, dtype=float)
    with np.errstate(divide="ignore"):
        mag = np.where(x == 0, 0, np.floor(np.log10(np.abs(np.where(x == 0, 1, x)))))
    scale = 10.0 ** (SIG - 1 - mag)
    return np.round(x * scale) / scale


def _params(lm, rdc, rsk, lsk, cox, rsub, csub, cs, k):
    """Pi-model parameters with the trace resistance scaled by k >= 1."""
    rsk, lsk, rdc = k * rsk, k * lsk, k * rdc
    ls = lm - branch_z(rsk, lsk, F0).imag / (2 * math.pi * F0)
    return {"ls": ls, "rdc": rdc, "rsk": rsk, "lsk": lsk, "cox": cox / 2,
            "rsub": 2 * rsub, "csub": csub / 2, "cs": cs}


def pi_model(n, w, s, d):
    """Pi-model parameters (SI) of coils (n, w, s, d); w, s, d in metres.

    Returns a dict of arrays: the PARAM_NAMES, plus L28, Q28, L_mohan, fsr
    and r_cap (the resistance scale of the Q cap, 1 where it does not bind).
    """
    n, w, s, d = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (n, w, s, d)))
    lm = mohan_l(n, w, s, d)
    rdc = r_dc(n, w, s, d)
    rsk, lsk = fit_skin_branch(rdc, rdc * skin_ratio(F0))
    cox = c_ox(n, w, s, d)
    rsub, csub = substrate(cox)
    cs = c_s(n, w)

    def q_at(k):
        return l_q(_params(lm, rdc, rsk, lsk, cox, rsub, csub, cs, k))[1]

    # Q cap: scale the whole R(f) by k > 1 until Q28 = Q_MAX, so that Q(f)
    # keeps its shape (the branch alone bent Q down at 5-15 GHz).
    # Bisection on ln k, keeping the end below the cap.
    target = Q_MAX * (1 - 1e-4)
    capped = q_at(np.ones_like(lm)) > target
    lo = np.zeros_like(lm)
    hi = np.full_like(lm, math.log(20.0))
    for _ in range(60):
        mid = (lo + hi) / 2
        above = q_at(np.exp(mid)) > target
        lo = np.where(above, mid, lo)
        hi = np.where(above, hi, mid)
    k = np.where(capped, np.exp(hi), 1.0)
    p = _params(lm, rdc, rsk, lsk, cox, rsub, csub, cs, k)
    p = {name: _round(v) for name, v in p.items()}  # the figures written are the model
    l28, q28 = l_q(p)
    p.update(L28=l28, Q28=q28, L_mohan=lm, fsr=self_resonance(p), r_cap=k)
    return p


# ---------------------------------------------------------------- the front
def grid():
    """Legal (n, w, s, d) of the sweep, in um, in a fixed order."""
    pts = []
    for n in GRID_N:
        for w in GRID_W:
            for s in (GRID_S if n > 1 else (S_MIN * 1e6,)):
                if s * 1e-6 < S_MIN or w * 1e-6 < W_MIN or s > 3 * w:
                    continue  # kit minimum; Mohan's fit holds for s <= 3 w
                for d in GRID_D:
                    if n > 1 and d < D_MIN_MULTI:
                        continue
                    dout = float(outer_diameter(n, w, s, d))
                    wide = n > 1 and w * 1e-6 > W_WIDE and (dout - 2 * w) * 1e-6 > RUN_WIDE
                    if wide and s * 1e-6 < S_MIN_WIDE:
                        continue  # TM2.bR
                    pts.append((n, w, s, d))
    return np.array(pts)


def targets():
    """Log-spaced group targets, L_STEP apart, from L_MIN_TARGET."""
    k = int(math.floor(math.log(L_MAX_TARGET / L_MIN_TARGET) / math.log(L_STEP) + 1e-9))
    return L_MIN_TARGET * L_STEP ** np.arange(k + 1)


def pareto(q, a):
    """Indices of the (Q up, area down) front, ordered by Q descending."""
    order = sorted(range(len(q)), key=lambda k: (-q[k], a[k], k))
    keep, best_a = [], math.inf
    for k in order:
        if a[k] < best_a:
            keep.append(k)
            best_a = a[k]
    return keep


def front():
    """Rows (dicts) of the front, ordered by (i, j)."""
    g = grid()
    n, w, s, d = (g[:, k] for k in range(4))
    p = pi_model(n, w * 1e-6, s * 1e-6, d * 1e-6)
    ok = (p["fsr"] > F_SR_MIN) & (p["ls"] > 0) & (p["L28"] > 0)
    rows = []
    for i, lt in enumerate(targets()):
        members = np.nonzero(ok & (np.abs(p["L28"] / lt - 1) <= L_TOL))[0]
        if len(members) == 0:
            raise RuntimeError(f"coil front: no coil within {L_TOL:.1%} of {lt * 1e9:.4g} nH")
        # capped coils all count as Q_MAX, so the smallest of them leads
        q = [Q_MAX if p["r_cap"][m] > 1 else float(p["Q28"][m]) for m in members]
        a = [float(area(n[m], w[m], s[m], d[m])) for m in members]
        for j, k in enumerate(pareto(q, a)):
            m = members[k]
            row = {"i": i, "j": j, "L_nH": p["L28"][m] * 1e9, "Q28": p["Q28"][m],
                   "area_um2": a[k], "n": n[m], "w_um": w[m], "s_um": s[m], "d_um": d[m]}
            row.update({name: p[name][m] for name in PARAM_NAMES})
            row.update(L_target_nH=lt * 1e9, L_mohan_nH=p["L_mohan"][m] * 1e9,
                       fsr_GHz=p["fsr"][m] / 1e9, dout_um=outer_diameter(n[m], w[m], s[m], d[m]),
                       r_cap=p["r_cap"][m])
            rows.append(row)
    if max(r["Q28"] for r in rows) > Q_MAX:
        raise RuntimeError("coil front: a coil has Q28 above the cap")
    return rows


def fmt(v):
    """Fixed formatting of a figure."""
    if isinstance(v, (int, np.integer)):
        return str(int(v))
    return f"{float(v):.{SIG}g}"


def write_front(path, rows):
    """Write the front CSV: a generated-by comment, a header, the rows."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    units = ", ".join(f"{nm} [{u}]" for nm, u in zip(PARAM_NAMES, PARAM_UNITS))
    lines = [
        "# generated by `python3 -m jonvel.spiral front` (jonvel/spiral.py); "
        f"coil pi-model parameters in SI: {units}; Q28, L_nH: one-port at a, b and sub grounded, 28 GHz",
        ",".join(COLUMNS),
    ]
    for r in rows:
        lines.append(",".join(fmt(r[c]) if c not in ("i", "j") else str(r[c]) for c in COLUMNS))
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) < 1 or argv[0] != "front" or len(argv) > 2:
        print("usage: python3 -m jonvel.spiral front [OUT_CSV]", file=sys.stderr)
        return 2
    out = argv[1] if len(argv) == 2 else "runs/coil_front.csv"
    rows = front()
    write_front(out, rows)
    groups = rows[-1]["i"] + 1
    print(f"{out}: {len(rows)} coils in {groups} groups, "
          f"L {rows[0]['L_nH']:.4g}..{rows[-1]['L_nH']:.4g} nH")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
