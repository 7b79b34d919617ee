# ---------------------------------------------------------------------
# test_wiring.py    value sets of the drawn wiring in an IP copy
# ---------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from jonvel import wiring

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def ip(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    return tmp_path / "ip" / "jonvel.sp"


def test_high_values_reach_every_wire(ip):
    before = wiring.WIRE.findall(ip.read_text())
    wiring.high_ip(ip)
    text = ip.read_text()
    assert len(before) == 6
    assert text.count(" high=1") == len(before)
    assert all(f"{line} high=1" in text for line in before)


def test_bare_copy_keeps_the_straps_inductance(ip):
    straps = ip.parent / "straps.sp"
    inductors = [line for line in straps.read_text().splitlines() if line.startswith("l_")]
    wiring.bare_ip(ip)
    text = straps.read_text()
    assert "high ?" not in text
    assert text.count(" 1e-6") == 6
    assert [line for line in text.splitlines() if line.startswith("l_")] == inductors


def test_a_copy_without_wiring_fails(ip):
    ip.write_text(wiring.WIRE.sub("", ip.read_text()))
    with pytest.raises(wiring.WiringError, match="no wire_"):
        wiring.high_ip(ip)
    straps = ip.parent / "straps.sp"
    straps.write_text(wiring.VALUE.sub("0.1", straps.read_text()))
    with pytest.raises(wiring.WiringError, match="no wire resistor"):
        wiring.bare_ip(ip)
