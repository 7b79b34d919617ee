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
