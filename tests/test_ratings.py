# ---------------------------------------------------------------------
# test_ratings.py    rating decks and the run reader
# ---------------------------------------------------------------------
import re
import shutil

import pytest

from jonvel import ratings, search


@pytest.mark.parametrize("corner", sorted(search.CORNERS))
def test_overdrive_deck_at_corner(corner):
    key, text, expect = ratings.overdrive_job(corner, -17.5)
    assert key == (corner, -17.5)
    assert text.splitlines()[0].startswith("Jonvel:")
    assert f".temp {search.CORNERS[corner]['temp']}" in text
    assert f".param vdd={search.CORNERS[corner]['vdd']}" in text
    assert re.findall(r"(?m)^\.param pin=.*$", text) == [".param pin=-17.5"]
    assert str(ratings.ROOT / "ip" / "jonvel.sp") in text
    assert "vce_all" in expect


def test_ramp_deck_sets_times():
    _, text, _ = ratings.ramp_job("ff_cold", 10e-9, True)
    assert re.findall(r"(?m)^\.param (tramp|tiref)=(.*)$", text) == [("tramp", "1e-08"), ("tiref", "1.1e-07")]
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 5e-11 2.2e-07 0 5e-11"]


def test_deck_refuses_a_missing_param():
    with pytest.raises(RuntimeError, match="no single .param nothere"):
        ratings.deck("overdrive", "tt", {"nothere": 1.0})


DIVIDER = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_simulate_reads_printed_figures():
    assert ratings.simulate(DIVIDER, ("half",))["half"] == pytest.approx(0.5)


def test_simulate_fails_on_a_missing_figure():
    with pytest.raises(ratings.SimError, match="measures missing: whole"):
        ratings.simulate(DIVIDER, ("half", "whole"))


def test_limits_are_held():
    figs = {"vce_all": 1.6, "vce_max": 1.6}
    assert ratings.overdrive_ok(figs)
    assert not ratings.overdrive_ok({"vce_all": 1.6001, "vce_max": 1.6})
    assert not ratings.overdrive_ok(None)
    ramp = {u: 2.25e-3 for u in ratings.UNITS} | {"ikf": 2.25e-3, "vbe_max": 1.6, "vbe2_max": 1.0}
    assert ratings.ramp_ok(ramp)
    assert not ratings.ramp_ok(ramp | {"ic_q2_7": 2.26e-3})
    assert not ratings.ramp_ok(ramp | {"vbe2_max": 1.61})


def test_safe_bracket_stops_at_the_first_failure():
    ok, over = {"vce_all": 1.5, "vce_max": 1.6}, {"vce_all": 1.7, "vce_max": 1.6}
    results = {("tt", -30.0): (ok, None), ("tt", -28.0): (ok, None),
               ("tt", -26.0): (None, "timestep too small"), ("tt", -24.0): (ok, None),
               ("ss_hot", -30.0): (over, None)}
    assert ratings.safe_bracket(results, "tt") == (-28.0, -26.0)
    assert ratings.safe_bracket(results, "ss_hot") == (None, -30.0)


def test_snapshot_holds_the_ip_for_a_record():
    ip, digest = ratings.snapshot()
    try:
        assert ip.read_text() == (ratings.ROOT / "ip" / "jonvel.sp").read_text()
        assert len(digest) == 12
        _, text, _ = ratings.overdrive_job("tt", -20, ip)
        assert f".include {ip}" in text
    finally:
        shutil.rmtree(ip.parent.parent)


FLAT = """* jonvel_core, extracted
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref vss
X4 c2 x2_b2 e2 vss npn13g2 nx=1
X5 c1 x1_b1 e1 vss npn13g2 nx=1
X6 c2 x2_b2 e2 vss npn13g2 nx=1
X7 iref x3_br vss vss npn13g2 nx=1
X8 c1 x1_b1 e1 vss npn13g2 nx=1
X9 x1_b1 in cap_cmim l=28u w=28u
.ends jonvel_core
"""


def test_probe_names_follow_each_array_by_collector(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    names = ratings.probe_names(tmp_path / "core.spice")
    assert names == {"q.xdut.xcore.x1.xq1_1.qnpn13g2": "q.xdut.xcore.x5.qnpn13g2",
                     "q.xdut.xcore.x1.xq1_2.qnpn13g2": "q.xdut.xcore.x8.qnpn13g2",
                     "q.xdut.xcore.x2.xq2_1.qnpn13g2": "q.xdut.xcore.x4.qnpn13g2",
                     "q.xdut.xcore.x2.xq2_2.qnpn13g2": "q.xdut.xcore.x6.qnpn13g2",
                     "q.xdut.xcore.x3.xqr_1.qnpn13g2": "q.xdut.xcore.x7.qnpn13g2"}


def test_flatten_renames_nets_and_units(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    names = ratings.probe_names(tmp_path / "core.spice")
    text = ("showmod q.xdut.xcore.x2.xq2_1.qnpn13g2 : vce_max\n"
            "let vbe2 = v(xdut.xcore.x2.b2) - v(xdut.e2)\n"
            "meas tran ic_qr_1 max @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic]\n")
    assert ratings.flatten(text, names) == (
        "showmod q.xdut.xcore.x4.qnpn13g2 : vce_max\n"
        "let vbe2 = v(xdut.xcore.x2_b2) - v(xdut.e2)\n"
        "meas tran ic_qr_1 max @q.xdut.xcore.x7.qnpn13g2[ic]\n")
    with pytest.raises(RuntimeError, match="xq1_3.*no such unit"):
        ratings.flatten("save @q.xdut.xcore.x1.xq1_3.qnpn13g2[ic]", names)


def test_ramp_deck_on_the_extracted_core_keeps_no_schematic_probe(tmp_path):
    core = tmp_path / "core.spice"
    text = FLAT
    for n in range(3, 9):
        text = text.replace(".ends", f"Xa{n} c1 x1_b1 e1 vss npn13g2 nx=1\nXb{n} c2 x2_b2 e2 vss npn13g2 nx=1\n.ends")
    core.write_text(text.replace(".ends", "Xr2 iref x3_br vss vss npn13g2 nx=1\n.ends"))
    names = ratings.probe_names(core)
    assert len(names) == len(ratings.UNITS)
    ip, _ = ratings.snapshot(core)
    try:
        assert (ip.parent / "jonvel_core.sp").read_text() == core.read_text()
        _, deck, _ = ratings.ramp_job("tt", 1e-9, False, ip, names)
        assert not re.search(r"xcore\.x\d\.(xq|b\d)", deck)
        assert "v(xdut.xcore.x1_b1)" in deck and "@q.xdut.xcore.xr2.qnpn13g2[ic]" in deck
    finally:
        shutil.rmtree(ip.parent.parent)
