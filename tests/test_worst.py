# ---------------------------------------------------------------------
# test_worst.py    worst-corner pick over corner tables
# ---------------------------------------------------------------------
import math

import numpy as np
import pytest

from jonvel.rawio import ResultError
from jonvel.worst import worst_corner

GAIN = {"tt_27": 20.1, "ss_70": 18.4, "ff_0": 21.3}      # min-limit row
NF = {"tt_27": 3.1, "ss_70": 3.9, "ff_0": 2.7}            # max-limit row


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_values_both_orders(order):
    gain = dict(list(GAIN.items())[::order])
    nf = dict(list(NF.items())[::order])
    assert worst_corner(gain, "min") == ("ss_70", 18.4)
    assert worst_corner(nf, "max") == ("ss_70", 3.9)
    # the other limit sense picks the other end
    assert worst_corner(gain, "max") == ("ff_0", 21.3)
    assert worst_corner(nf, "min") == ("ff_0", 2.7)


def test_worst_first_or_last():
    assert worst_corner({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)
    assert worst_corner({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst_corner({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)
    assert worst_corner({"x": -3.0, "y": -1.0}, "min") == ("x", -3.0)


def test_ties_pick_the_first_name_in_sorted_order():
    assert worst_corner({"ss": 1.0, "ff": 1.0, "tt": 2.0}, "min") == ("ff", 1.0)
    assert worst_corner({"ff": 1.0, "ss": 1.0, "tt": 2.0}, "min") == ("ff", 1.0)
    assert worst_corner({"tt": 0.5, "ss": 1.0, "ff": 1.0}, "max") == ("ff", 1.0)


def test_single_corner_and_numpy_values():
    assert worst_corner({"tt": 4.0}, "max") == ("tt", 4.0)
    assert worst_corner({"tt": np.float64(4.0), "ss": np.float32(5.0)}, "max") == ("ss", 5.0)


@pytest.mark.parametrize("values,limit,match", [
    ({}, "min", "no corners"),
    ({"tt": 1.0, "ss": math.nan}, "min", "finite"),
    ({"tt": 1.0, "ss": math.inf}, "max", "finite"),
    ({"tt": 1.0, "ss": "2.0"}, "max", "finite"),
    ({"tt": 1.0, "ss": None}, "max", "finite"),
    ({"tt": 1.0}, "low", "limit"),
])
def test_bad_input_raises(values, limit, match):
    with pytest.raises(ResultError, match=match):
        worst_corner(values, limit)
