# ---------------------------------------------------------------------
# test_irefsource.py    the mirror deck, printed figures, a failed run
# ---------------------------------------------------------------------
import re

import pytest

from conftest import CASES
from jonvel import irefsource, ratings


@pytest.mark.parametrize("source", ["ideal", "mirror"])
def test_deck_sets_the_source(source):
    text = ratings.deck("iref_source", "ss_hot", {"mirror": irefsource.SOURCES[source]})
    assert re.findall(r"(?m)^\.param mirror=.*$", text) == [f".param mirror={irefsource.SOURCES[source]}"]
    assert ".param vdd=1.15" in text and ".temp 70" in text
    sides = re.findall(r"(?m)^x\S+\s+(\S+)\s+(\S+)\s+vsup\s+vsup\s+sg13_lv_pmos w=200u l=1u\b", text)
    assert sides == [("gate", "gate"), ("pin", "gate")]


def test_printed_takes_the_last_value():
    log = "iref_ma = 9.0e-01\nv_iref = 9.1e-01\niref_ma = 8.5e-01\n"
    assert irefsource.printed(log, ("iref_ma", "v_iref")) == {"iref_ma": 0.85, "v_iref": 0.91}


def test_printed_refuses_a_missing_figure():
    with pytest.raises(irefsource.SimError, match="ic2_ma not printed"):
        irefsource.printed("ic1_ma = 3.0\n", ("ic1_ma", "ic2_ma"))


def test_compare():
    ideal = dict(iref_ma=1.0, ic1_ma=4.0, ic2_ma=5.0, s21_28g_db=15.0, s21_min_db=14.0)
    mirror = dict(iref_ma=0.85, ic1_ma=3.4, ic2_ma=4.5, s21_28g_db=14.75, s21_min_db=13.8)
    cost = irefsource.compare(ideal, mirror)
    assert cost == pytest.approx(dict(iref_ma_pct=-15.0, ic1_ma_pct=-15.0, ic2_ma_pct=-10.0,
                                      s21_28g_db_delta=-0.25, s21_min_db_delta=-0.2))


def fake_attempt(failed):
    def attempt(folder, ip, corner, source):
        if (corner, source) == failed:
            return None, "ngspice failed"
        current = 0.9 if source == "mirror" else 1.0
        return dict(iref_ma=current, v_iref=0.9, source_room=0.3, ic1_ma=3.6 * current, ic2_ma=5.0 * current,
                    s21_28g_db=15.0 + current, s21_min_db=14.0 + current), None
    return attempt


@pytest.mark.parametrize("failed", [None, ("ss_cold", "mirror"), ("tt", "sp")])
def test_record_exits_1_on_a_failed_run(tmp_path, monkeypatch, capsys, failed):
    monkeypatch.setattr(irefsource, "WORK", tmp_path / "work")
    monkeypatch.setattr(irefsource, "attempt", fake_attempt(failed))
    status = irefsource.record([], 1, CASES / "core_split.spice")
    out = capsys.readouterr().out
    if failed is None:
        assert status == 0
        assert "least current 0.900 mA at tt (-10.0 %)" in out
        return
    assert status == 1
    assert "DID NOT RUN: ngspice failed" in out
    assert "least current" not in out
    assert out.strip().endswith("no figures over the corners")
