# ---------------------------------------------------------------------
# test_padsweep.py    the pad sweep's pick, binding row and failures
# ---------------------------------------------------------------------
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from jonvel import padsweep

ROWS = [padsweep.Row("s21", "s21_min_db", 12.0, "min"),
        padsweep.Row("nf", "nf_max_db", 6.0, "max"),
        padsweep.Row("s11", "s11_max_db", -8.0, "max"),
        padsweep.Row("s22", "s22_max_db", -8.0, "max"),
        padsweep.Row("k", "k_min", 1.0, "min", strict=True),
        padsweep.Row("delta", "delta_max", 1.0, "max", strict=True)]
TIGHT = padsweep.match_rows(ROWS)
FF = 1e-15


def figs(s11, s22, s21=15.0, nf=3.0, k=2.0, delta=0.97):
    return {"s21_min_db": s21, "nf_max_db": nf, "s11_max_db": s11, "s22_max_db": s22,
            "k_min": k, "delta_max": delta}


# S11 first improves, then worsens; S22 worsens throughout; steps unequal
TABLE = {0 * FF: figs(-9.0, -12.0), 5 * FF: figs(-10.5, -11.0), 20 * FF: figs(-9.6, -10.2),
         35 * FF: figs(-8.4, -9.1), 60 * FF: figs(-7.9, -7.95), 100 * FF: figs(-6.0, -7.0)}


# ---------------------------------------------------------------------
# the pick
# ---------------------------------------------------------------------
@pytest.mark.parametrize("order", [sorted, lambda caps: sorted(caps, reverse=True)])
def test_pick_in_either_order(order):
    table = {cap: TABLE[cap] for cap in order(TABLE)}
    locked = padsweep.largest(table, ROWS)
    assert (locked.cap, locked.next_cap, locked.binds) == (35 * FF, 60 * FF, ("s11", "s22"))
    assert not locked.failed and not locked.recovers
    matched = padsweep.largest(table, TIGHT)
    assert (matched.cap, matched.next_cap, matched.binds) == (None, 0.0, ("s11",))


def test_row_that_binds_first():
    table = {c * FF: figs(-9.0 - (60 - c) / 20, -9.0 - (50 - c) / 20) for c in range(0, 121, 10)}
    pick = padsweep.largest(table, ROWS)
    assert (pick.cap, pick.next_cap, pick.binds) == (70 * FF, 80 * FF, ("s22",))
    table[30 * FF] = figs(-12.0, -12.0, nf=6.5)
    assert padsweep.largest(table, ROWS).binds == ("nf",)


def test_every_step_met():
    table = {c * FF: figs(-12.0, -12.0) for c in range(0, 121, 10)}
    pick = padsweep.largest(table, ROWS)
    assert (pick.cap, pick.next_cap, pick.binds, pick.failed) == (120 * FF, None, (), None)


def test_k_and_delta_bounds_are_strict():
    table = {0.0: figs(-12.0, -12.0), 10 * FF: figs(-12.0, -12.0, k=1.0)}
    assert padsweep.largest(table, ROWS).binds == ("k",)
    table[10 * FF] = figs(-12.0, -12.0, delta=1.0)
    assert padsweep.largest(table, ROWS).binds == ("delta",)


def test_recovery_after_a_miss_is_noted():
    table = {0.0: figs(-9.0, -9.0), 10 * FF: figs(-7.9, -9.0), 20 * FF: figs(-8.5, -9.0)}
    pick = padsweep.largest(table, ROWS)
    assert (pick.cap, pick.recovers) == (0.0, True)


# ---------------------------------------------------------------------
# failed and cut-off results
# ---------------------------------------------------------------------
def test_failed_run_below_the_first_miss_leaves_no_pick():
    table = dict(TABLE)
    table[20 * FF] = None
    pick = padsweep.largest(table, ROWS)
    assert (pick.cap, pick.next_cap, pick.failed) == (5 * FF, 20 * FF, "no figures")


def test_failed_first_run_is_not_a_zero():
    table = dict(TABLE)
    table[0.0] = None
    pick = padsweep.largest(table, ROWS)
    assert pick.cap is None and pick.failed


def test_missing_figure_fails():
    table = dict(TABLE)
    table[5 * FF] = {k: v for k, v in TABLE[5 * FF].items() if k != "nf_max_db"}
    pick = padsweep.largest(table, ROWS)
    assert (pick.cap, pick.failed) == (0.0, "a figure missing")
    table[5 * FF] = dict(TABLE[5 * FF], nf_max_db=float("nan"))
    assert padsweep.largest(table, ROWS).failed == "a figure missing"


def test_failed_run_above_the_first_miss_keeps_the_pick():
    table = dict(TABLE)
    table[100 * FF] = None
    assert padsweep.largest(table, ROWS).cap == 35 * FF


def case_folder(tmp_path, s2p_text=None, noise=True):
    (tmp_path / "sp").mkdir()
    (tmp_path / "noise").mkdir()
    shutil.copy(CASES / "gain2p_ac.txt", tmp_path / "sp" / "ac.txt")
    (tmp_path / "sp" / "jonvel.s2p").write_text(s2p_text or (CASES / "gain2p.s2p").read_text())
    (tmp_path / "sp" / "sp.log").write_text("pd_high = 0.000000e+00\n")
    if noise:
        f = np.arange(200, 361) * 1e8
        write_wrdata(tmp_path / "noise" / "noise.txt", f, np.full(f.size, 1.2e-9), "inoise_spectrum")
    return tmp_path


def test_whole_results_give_figures(tmp_path):
    got = padsweep.read_figures(case_folder(tmp_path))
    assert padsweep.misses(got, ROWS) is not None


def test_cut_off_touchstone_fails(tmp_path):
    lines = (CASES / "gain2p.s2p").read_text().splitlines(keepends=True)
    short = "".join(line for line in lines if not re.match(r"^\s*[3-6]\.\d+e\+10", line))
    with pytest.raises(padsweep.SimError, match="not a point of the grid"):
        padsweep.read_figures(case_folder(tmp_path, short))


def test_touchstone_cut_mid_line_fails(tmp_path):
    text = (CASES / "gain2p.s2p").read_text()
    with pytest.raises(padsweep.SimError, match="truncated"):
        padsweep.read_figures(case_folder(tmp_path, text[:-40]))


def test_missing_noise_result_fails(tmp_path):
    with pytest.raises(padsweep.SimError, match="noise.txt: no such file"):
        padsweep.read_figures(case_folder(tmp_path, noise=False))


# ---------------------------------------------------------------------
# the record
# ---------------------------------------------------------------------
def results_of(table, failed=()):
    out = {}
    for corner in ("tt", "ff_cold"):
        out[(corner, None, 0.0)] = (table[0.0], None)
        for port in padsweep.PORTS:
            for cap, figures in table.items():
                if cap > 0:
                    bad = (corner, port, cap) in failed
                    out[(corner, port, cap)] = (None, "ngspice failed") if bad else (figures, None)
    return out


def test_record_closes_with_the_least_pick(capsys):
    status = padsweep.report(results_of(TABLE), ["tt", "ff_cold"], ROWS, TIGHT)
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert status == 0
    assert "rfin, every locked row: 35 fF, bound by s11 and s22 at tt, s11 and s22 at ff_cold" in last
    assert last.endswith("all 22 runs gave figures")


def test_record_with_a_failed_run_exits_1(capsys):
    status = padsweep.report(results_of(TABLE, {("ff_cold", "rfout", 20 * FF)}), ["tt", "ff_cold"], ROWS, TIGHT)
    out = capsys.readouterr().out
    assert status == 1
    assert "ff_cold  rfout     20  DID NOT RUN: ngspice failed" in out
    assert "ff_cold rfout: every locked row NOT FOUND (at least 5 fF; the run at 20 fF gave no figures)" in out
    assert "rfout, every locked row: not found" in out
    assert out.strip().endswith("1 of 22 runs FAILED")


LOCK = """
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.25
temp = 0
"""
SPECS = [("s21", "sp.s21_min_db", "min", 12), ("nf", "noise.nf_max_db", "max", 6),
         ("s11", "sp.s11_max_db", "max", -8), ("s22", "sp.s22_max_db", "max", -8),
         ("k", "sp.k_min", "min", 1), ("delta", "sp.delta_max", "max", 1),
         ("pdc", "tran.pdc_mw", "max", 15)]


def lock_file(tmp_path, specs=SPECS, extra=""):
    text = LOCK + extra + "".join(f'\n[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{sense} = {bound}\n'
                                  for name, figure, sense, bound in specs)
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_lock_gives_the_six_rows_and_the_corners(tmp_path):
    path = lock_file(tmp_path)
    rows = padsweep.locked_rows(path)
    assert [(r.name, r.figure, r.bound, r.sense, r.strict) for r in rows] == \
        [(r.name, r.figure, r.bound, r.sense, r.strict) for r in ROWS]
    assert padsweep.locked_corners(path) == ["tt", "ff_cold"]


def test_lock_without_a_row_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no row nf"):
        padsweep.locked_rows(lock_file(tmp_path, [s for s in SPECS if s[0] != "nf"]))


def test_lock_corner_unlike_the_header_is_refused(tmp_path):
    path = lock_file(tmp_path, extra='\n[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.15\ntemp = 70\n')
    with pytest.raises(SystemExit, match="corner ss_hot differs"):
        padsweep.locked_corners(path)


def test_case_line_with_a_figure_missing():
    figures = {k: v for k, v in TABLE[0.0].items() if k != "k_min"}
    line = padsweep.case_line("tt", "rfin", 0.0, figures, None, ROWS, TIGHT)
    assert line.endswith("A FIGURE MISSING")


def test_low_gain_rows_are_the_gain_steps_own_on_the_sp_and_noise_figures():
    rows = {r.name: r for r in padsweep.low_gain_rows()}
    assert set(rows) == {"s11", "s22", "k", "delta", "nf"}
    assert (rows["s11"].figure, rows["s11"].bound, rows["s11"].sense) == ("s11_max_db", -10.0, "max")
    assert (rows["nf"].figure, rows["nf"].bound) == ("nf_max_db", 6.0)
    assert rows["k"].strict and rows["k"].figure == "k_min"
