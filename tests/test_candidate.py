# ---------------------------------------------------------------------
# test_candidate.py    the search's netlist writer and constraints
# ---------------------------------------------------------------------
import re

import numpy as np
import pytest

from conftest import write_s2p
from jonvel import candidate, search, stability

POINT = dict(k1=10, k2=10, i1=3.286e-3, i2=5.594e-3, cin=0.4959e-12, cc=1.012e-12,
             cout=0.1792e-12, rst=24.32, lb=(61, 2), le=(34, 5), lc1=(51, 11), le2=(16, 12), lc2=(55, 9))


def cmim(side_um):
    """cap_cmim of a square side (um) by the kit's model: area and edge terms."""
    return 1.5e-15 * side_um ** 2 + 40e-18 * 4 * side_um


@pytest.mark.parametrize("c", [0.1e-12, 0.5e-12, 2e-12])
def test_cmim_side_gives_its_capacitance(c):
    side = candidate.cmim_side(c) * 1e6
    assert cmim(side) == pytest.approx(c, rel=1e-6)
    # a factor of 10 in the side's unit would be a factor of 100 in C
    assert 5 < side < 40


def test_rb_for_more_current_is_less_resistance():
    lo, hi = candidate.rb_for(3e-3, 10), candidate.rb_for(5e-3, 10)
    assert hi < lo
    # the drop across Rf + Rb is the reference's less Vt ln(density ratio)
    drop = (lo + candidate.RF_ISO) * 3e-3 / candidate.beta(3e-4)
    assert drop == pytest.approx(candidate.drop_ref() - candidate.VT * np.log(0.3 / 0.5), rel=1e-9)


def test_rb_for_refuses_a_current_beyond_the_reference():
    with pytest.raises(ValueError):
        candidate.rb_for(50e-3, 2)


def test_netlist_has_each_unit_as_its_own_instance():
    text = candidate.netlist(dict(POINT, k1=7, k2=12))
    assert len(re.findall(r"(?m)^xq1_\d+ c1 b1 e1 vss npn13G2 Nx=1$", text)) == 7
    assert len(re.findall(r"(?m)^xq2_\d+ c2 b2 e2 vss npn13G2 Nx=1$", text)) == 12
    for name in candidate.COILS:
        assert re.search(rf"(?m)^x{name} .* coil ls=", text)


def test_decode_keeps_each_variable_in_its_range():
    groups = search.groups()
    for x in (np.zeros(len(search.VARIABLES)), np.ones(len(search.VARIABLES)), np.full(len(search.VARIABLES), 0.37)):
        point = search.decode(x, groups)
        for name, lo, hi, kind in search.VARIABLES:
            if kind == "coil":
                i, j = point[name]
                assert lo * 1e9 <= groups[1][i] <= hi * 1e9 and j in groups[0][i]
            else:
                assert lo <= point[name] <= hi * (1 + 1e-12)


def test_netlist_has_no_gnd_node():
    # ngspice ties a node named gnd to node 0 inside every subcircuit
    text = candidate.netlist(POINT, 1e-15)
    assert not re.search(r"\bgnd\b", text)


def test_netlist_ports_and_ground_returns():
    text = candidate.netlist(POINT)
    assert re.search(r"(?m)^\.subckt jonvel rfin rfout vcc iref pd lg vssi vss$", text)
    assert re.search(r"(?m)^\.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss$", text)
    assert re.search(r"(?m)^x5 vcc vss lna_decap$", text)
    assert not re.search(r"(?m)^\.subckt lna_decap", text)
    # the gain step, a fixed block, last in the core
    core = text[text.index(".subckt jonvel_core"):text.index(".ends jonvel_core")]
    assert re.findall(r"(?m)^x\d+ .*$", core)[-1] == "x6 c1 lg pdg vss lna_gainstep"
    assert not re.search(r"(?m)^\.subckt lna_gainstep", text)
    sub = {m[0]: m[1:] for m in re.findall(r"(?m)^x(lb|le|lc1|le2|lc2) (\S+) (\S+) (\S+) coil", text)}
    assert sub["lb"] == ("rfin", "pin", "vssi")
    assert sub["le"] == ("le1", "vssi", "vssi")
    assert sub["lc1"] == ("vcc", "lc1", "vss") and sub["lc2"] == ("vcc", "lc2", "vss")
    assert sub["le2"] == ("le2", "vss", "vss")
    # the drawn paths between the core's ports and the coils, as in ip/jonvel.sp
    wires = {m[2]: m[:2] for m in re.findall(r"(?m)^xw\w+ (\S+) (\S+) wire_(\w+)$", text)}
    assert wires == {"in": ("pin", "in"), "e1": ("e1", "le1"), "c1": ("c1", "lc1"),
                     "e2": ("e2", "le2"), "c2": ("c2", "lc2"), "out": ("out", "rfout")}


def test_includes_are_the_fixed_blocks_of_ip():
    assert "ip/lna_decap.sp" in candidate.INCLUDES and "ip/lna_gainstep.sp" in candidate.INCLUDES
    for name in candidate.INCLUDES:
        assert (search.ROOT / name).is_file()


def test_cbc_only_when_asked_and_across_each_array():
    assert "cbc" not in candidate.netlist(POINT)
    text = candidate.netlist(POINT, 1e-15)
    stage1 = text[text.index(".subckt lna_stage1"):text.index(".ends lna_stage1")]
    stage2 = text[text.index(".subckt lna_stage2"):text.index(".ends lna_stage2")]
    assert re.findall(r"(?m)^cbc\S* (\S+) (\S+) (\S+)$", stage1) == [("c1", "b1", "1e-15")]
    assert re.findall(r"(?m)^cbc\S* (\S+) (\S+) (\S+)$", stage2) == [("c2", "b2", "1e-15")]
    # the nodes are the arrays' own collector and base
    assert re.search(r"(?m)^xq1_1 c1 b1 ", stage1) and re.search(r"(?m)^xq2_1 c2 b2 ", stage2)


def test_bench_deck_sets_lgnd_and_keeps_the_ground_pins():
    deck = search.bench_deck("sp", "cand.sp", lgnd=7e-12)
    assert re.search(r"(?m)^\.param lgnd=7e-12$", deck)
    assert re.search(r"(?m)^xdut\s+rfin\s+rfout\s+vcc\s+iref\s+pd\s+lg\s+gin\s+0\s+jonvel$", deck)
    assert ".include cand.sp" in deck and "../ip/jonvel.sp" not in deck
    assert re.search(r"(?m)^\.param lgnd=20p$", search.bench_deck("sp", "cand.sp"))
    assert re.search(r"(?m)^\.param lg=0\s", deck)
    assert re.search(r"(?m)^\.param lg=1\s", search.bench_deck("sp", "cand.sp", lg=1))


def test_two_tone_deck_has_two_grounds():
    deck = search.two_tone_deck(pin=-30)
    assert re.search(r"(?m)^xdut\s+rfin\s+rfout\s+vcc\s+iref\s+pd\s+lg\s+gin\s+0\s+jonvel$", deck)
    assert re.search(r"(?m)^lgnd\s+gin\s+0\s+\{lgnd\}$", deck) and re.search(r"(?m)^\.param lgnd=2e-11$", deck)
    assert re.search(r"(?m)^v2\s+mid\s+gin\s", deck)
    assert re.search(r"(?m)^\.param vemf=0.02\s", deck) and re.search(r"(?m)^\.param reltol=0.0001$", deck)
    assert ".include cand.sp" in deck


def _amplifier(tmp_path, peak_ghz):
    """A 2-port whose |S21| is a 1 GHz-wide-ish bump at peak_ghz."""
    f = np.round(np.linspace(1e9, 60e9, 591), -6)
    g = 10 ** ((20 - 0.05 * (f / 1e9 - peak_ghz) ** 2) / 20)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 1, 0] = g
    s[:, 0, 1] = 0.01
    write_s2p(tmp_path / "jonvel.s2p", f, s)
    return tmp_path


@pytest.mark.parametrize("peak, slope", [(28.0, 0.05 * 1.5 ** 2), (20.0, 0.05 * (9.5 ** 2 - 6.5 ** 2))])
def test_shape_reads_peak_and_slope(tmp_path, peak, slope):
    shape = search._shape(_amplifier(tmp_path, peak))
    assert shape["f_peak_ghz"] == pytest.approx(peak)
    assert shape["s21_slope_db"] == pytest.approx(slope, rel=1e-6)


FIGS = dict(s21_min_db=18, f_peak_ghz=28, s21_slope_db=0.5, s11_guard_db=-12, s22_guard_db=-12,
            k_min=1.5, delta_max=0.98, nf_max_db=2.5, pdc_mw=12)


def test_band_constraints_bind():
    assert search.violation(FIGS) == 0
    assert search.misses(dict(FIGS, f_peak_ghz=20.0))["f_peak"] == pytest.approx(6.5)
    assert search.misses(dict(FIGS, f_peak_ghz=31.0))["f_peak"] == pytest.approx(1.5)
    assert search.violation(dict(FIGS, s21_slope_db=1.3)) == pytest.approx(0.3)


def test_feasible_needs_the_margin_run_and_iip3():
    assert not search.feasible(FIGS)
    assert not search.feasible(dict(FIGS, iip3_est_dbm=-5.0))
    assert not search.feasible(dict(FIGS, iip3_est_dbm=-5.0, k_min_ff_cbc=1.1))
    assert search.feasible(dict(FIGS, iip3_est_dbm=-5.0, k_min_ff_cbc=1.25))


@pytest.mark.parametrize("stage, nodes", [("lna_stage1", ("c1", "b1")), ("lna_stage2", ("c2", "b2"))])
def test_add_cbc_lands_across_the_built_array(stage, nodes):
    text = (search.ROOT / "ip" / f"{stage}.sp").read_text()
    added = stability.add_cbc(text, stage, 1e-15)
    new = [line for line in added.splitlines() if line not in text.splitlines()]
    assert new == [f"cbc_added_{nodes[0]} {nodes[0]} {nodes[1]} 1e-15"]
    body = added[added.index(f".subckt {stage}"):added.index(f".ends {stage}")]
    assert new[0] in body


def test_add_cbc_refuses_an_array_without_common_nodes():
    text = ".subckt s c b e vss\nxq1 c b e vss npn13G2 Nx=1\nxq2 c b2 e vss npn13G2 Nx=1\n.ends s\n"
    with pytest.raises(RuntimeError):
        stability.add_cbc(text, "s", 1e-15)
    with pytest.raises(RuntimeError):
        stability.add_cbc(text, "other", 1e-15)


EXTRACTED = """* test core
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss
X1 c1 x1_b1 e1 vss npn13g2 nx=1
X2 c2 x2_b2 e2 vss npn13g2 nx=1
X3 c1 x2_b2a cap_cmim l=5u w=5u
Cw0 c1 e1 4e-15
Cw1 e1 x1_b1 3e-15
Cw2 c1 x2_b2a 1.5e-15
Cw3 x1_b1 x2_b2a 1e-16
Cw4 vcc x5_dmp 3e-14
Cw5 e2 x2_b2 2e-15
Cw6 c1 x6_gd 2.5e-15
.ends jonvel_core
"""


def test_read_wiring_places_each_capacitor_with_its_nets(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    placed, dropped = candidate.read_wiring(path)
    assert placed["jonvel_core"] == [("c1", "e1", 4e-15)]
    assert placed["lna_stage1"] == [("e1", "b1", 3e-15)]
    assert placed["lna_stage2"] == [("c1", "b2a", 1.5e-15), ("e2", "b2", 2e-15)]
    assert dropped == pytest.approx(1e-16 + 3e-14 + 2.5e-15)
    text = candidate.netlist(POINT, wiring=placed)
    stage1 = text[text.index(".subckt lna_stage1"):text.index(".ends lna_stage1")]
    assert re.search(r"(?m)^cw0 e1 b1 3e-15$", stage1)


def test_read_wiring_refuses_other_names(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED.replace("x1_b1", "b1_net"))
    with pytest.raises(ValueError):
        candidate.read_wiring(path)
