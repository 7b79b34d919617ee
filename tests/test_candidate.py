"""The search's netlist writer: sizes from figures, and one point's netlist."""

import re

import numpy as np
import pytest

from jonvel import candidate, search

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
    assert len(re.findall(r"(?m)^xq1_\d+ c1 b1 e1 gnd npn13G2 Nx=1$", text)) == 7
    assert len(re.findall(r"(?m)^xq2_\d+ c2 b2 e2 gnd npn13G2 Nx=1$", text)) == 12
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
