import math

import pytest

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.search import SWEEP, STEPS, Search, extreme


def bump(center, width=40e-12, height=100e-12, floor=200e-12):
    return lambda x: floor + height * math.exp(-((x - center) / width) ** 2)


def test_finds_a_worst_far_from_the_models_offset():
    # the model's own extreme would sit near -300 ps; the curve's lies at +520 ps
    lo, hi = -400e-12, 600e-12
    found = extreme(bump(520e-12), lo, hi, "max")
    offset, value = found.extreme
    assert abs(offset - 520e-12) < 5e-12
    assert value == pytest.approx(300e-12, rel=1e-3)
    assert len(found.seen) == SWEEP + STEPS


def test_finds_a_best_and_an_extreme_at_the_range_end():
    lo, hi = 0.0, 1e-9
    dip = extreme(lambda x: 300e-12 - 50e-12 * math.exp(-((x - 333e-12) / 60e-12) ** 2), lo, hi, "min")
    assert abs(dip.extreme[0] - 333e-12) < 5e-12
    slope = extreme(lambda x: 100e-12 + 0.1 * x, lo, hi, "max")
    assert slope.extreme[0] == hi


@pytest.mark.parametrize("sense, picked", [("max", 1), ("min", 0)])
def test_unequal_sweep_values_in_both_orders(sense, picked):
    for order in ((1.0, 2.0), (2.0, 1.0)):
        s = Search(0.0, 1.0, sense, count=3, steps=0)
        s.tell_sweep([order[0], 1.5, order[1]])
        want = (0.0, order[0]) if (order[0] > order[1]) == (sense == "max") else (1.0, order[1])
        assert s.extreme == want


def test_garbled_values_and_ranges_raise():
    with pytest.raises(CoupledError, match="value"):
        Search(0.0, 1.0, "max").tell_sweep([0.0] * (SWEEP - 1) + [float("nan")])
    with pytest.raises(CoupledError, match="15 sweep offsets"):
        Search(0.0, 1.0, "max").tell_sweep([0.0] * 3)
    with pytest.raises(CoupledError, match="empty offset range"):
        Search(1.0, 1.0, "max")
    with pytest.raises(CoupledError, match="sense"):
        Search(0.0, 1.0, "worst")
    with pytest.raises(CoupledError, match="no values yet"):
        Search(0.0, 1.0, "max").next()
