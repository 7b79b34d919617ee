# ---------------------------------------------------------------------
# test_gainstep.py    the gain step's sizing case on an extracted core
# ---------------------------------------------------------------------
import re

import pytest

from jonvel import gainstep

# a core extracted before the branch, and one with it drawn
BEFORE = """* test core
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd vss
X1 c1 x1_b1 e1 vss npn13g2 nx=1
X2 c1 x2_b2a cap_cmim l=11.39u w=11.39u
.ends jonvel_core
"""
DRAWN = BEFORE.replace("iref pd vss", "iref pd lg vss").replace(
    ".ends", "X3 c1 x6_gd cap_cmim l=25u w=25u\n.ends")


def core(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_a_core_before_the_branch_gets_the_port_and_the_branch(tmp_path):
    ip = gainstep.case_ip(tmp_path / "case", gainstep.parse("w=60e-6,r=40,cc=0.2e-12"), core(tmp_path, BEFORE))
    text = (ip.parent / "jonvel_core.sp").read_text()
    assert re.search(r"(?m)^\.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss$", text)
    assert re.search(r"(?m)^x6\s+c1\s+lg\s+pdg\s+vss\s+lna_gainstep\n.*\n\.ends jonvel_core", text)
    assert re.search(r"(?m)^X2 c1 x2_b2a cap_cmim l=\S+ w=\S+$", text) and "l=11.39u" not in text
    assert ".include lna_gainstep.sp" in ip.read_text()
    block = (ip.parent / "lna_gainstep.sp").read_text()
    assert re.search(r"(?m)^xmsw .* w=60.00u l=0.13u ng=12 ", block)
    assert re.search(r"(?m)^cwgd\s+gd\s+vss\s", block)


def test_today_on_a_core_before_the_branch_has_no_branch(tmp_path):
    ip = gainstep.case_ip(tmp_path / "case", gainstep.parse("today"), core(tmp_path, BEFORE))
    text = (ip.parent / "jonvel_core.sp").read_text()
    assert " pd lg vss" in text and "lna_gainstep" not in text
    assert ".include lna_gainstep.sp" not in ip.read_text()


def test_a_drawn_branch_keeps_its_sizes(tmp_path):
    path = core(tmp_path, DRAWN)
    assert gainstep.drawn(DRAWN) and not gainstep.drawn(BEFORE)
    ip = gainstep.case_ip(tmp_path / "case", gainstep.parse("cc=0.2e-12"), path)
    assert (ip.parent / "jonvel_core.sp").read_text().count("x6_gd") == 1
    assert ".include lna_gainstep.sp" not in ip.read_text()
    for text in ("w=60e-6", "today"):
        with pytest.raises(RuntimeError, match="drawn branch"):
            gainstep.case_ip(tmp_path / text, gainstep.parse(text), path)
