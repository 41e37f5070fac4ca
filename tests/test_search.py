import math

import pytest

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.search import (BAND_FLOOR, EXTREMES, MODEL_SWEEP, SPICE_SWEEP, STEPS, Search,
                                  band, extreme)

PS = 1e-12
LO, HI = 0.0, 1000 * PS


def cliff_and_bump(x):
    # a delay that grows with the offset until a late aggressor stops pulling it back
    # (the cliff at 452.3 ps, between scan offsets), and a smooth bump at 750 ps that the
    # scan sees higher than the cliff's last offset but that is lower than the cliff itself
    if 300 * PS <= x < 452.3 * PS:
        return 200 * PS + 0.3 * (x - 300 * PS)
    return 150 * PS + 94 * PS * math.exp(-((x - 750 * PS) / (60 * PS)) ** 2)


TRUE_CLIFF = 200 + 0.3 * 152.3      # ps
TRUE_BUMP = 244.0


def mirrored(f):
    return lambda x: f(HI - x)


def scan_best(search):
    return max(search.seen[:search.count], key=lambda item: item[1])[1]


@pytest.mark.parametrize("order", ["cliff first", "bump first"])
def test_cliff_and_bump_of_nearly_equal_height_find_the_higher(order):
    f = cliff_and_bump if order == "cliff first" else mirrored(cliff_and_bump)
    found = extreme(f, LO, HI, "max", name="rise.delay_opposite.b5_4")

    # the scan alone ranks the bump first, so one refinement would stop there
    assert scan_best(found) == pytest.approx(f(750 * PS if order == "cliff first" else 250 * PS),
                                             abs=0.5 * PS)
    assert scan_best(found) < TRUE_CLIFF * PS - 2 * PS
    offset, value = found.extreme
    assert value == pytest.approx(TRUE_CLIFF * PS, abs=1 * PS)
    assert value > TRUE_BUMP * PS
    cliff = 452.3 * PS if order == "cliff first" else HI - 452.3 * PS
    assert abs(offset - cliff) < 2 * PS
    assert len(found.brackets) == EXTREMES
    assert len(found.seen) == MODEL_SWEEP + EXTREMES * STEPS


def dips(x):
    # best delays near zero: a broad dip whose scan value is -1.40 ps and a narrow one that
    # the scan sees at -0.5 ps but that reaches -2.0 ps between its offsets
    broad = -1.4 * PS * math.exp(-((x - 300 * PS) / (120 * PS)) ** 2)
    narrow = -2.0 * PS * max(0.0, 1 - abs(x - 707 * PS) / (9 * PS))
    return broad + narrow


@pytest.mark.parametrize("order", ["broad first", "narrow first"])
def test_a_negative_best_refines_a_second_extreme_within_the_floor(order):
    f = dips if order == "broad first" else mirrored(dips)
    found = extreme(f, LO, HI, "min", name="fall.delay_same.b5_4")
    scanned = min(value for _, value in found.seen[:found.count])
    assert scanned == pytest.approx(-1.4 * PS, abs=0.01 * PS)
    # five per cent of the best would be a 0.07 ps band, which holds no second extreme
    assert band(scanned) == BAND_FLOOR
    assert len(found.brackets) == 2
    assert found.extreme[1] == pytest.approx(-2.0 * PS, abs=0.2 * PS)


def test_an_extreme_just_past_the_band_is_not_refined():
    s = Search(LO, HI, "max", count=5, steps=2)
    # best 100 ps: band 5 ps; a second extreme 5.01 ps below stays out, 4.99 ps below comes in
    s.tell_sweep([0.0, 100 * PS, 0.0, 94.99 * PS, 0.0])
    assert [b.c for b in s.brackets] == pytest.approx([250 * PS])
    s.tell_sweep([0.0, 100 * PS, 0.0, 95.01 * PS, 0.0])
    assert [b.c for b in s.brackets] == pytest.approx([250 * PS, 750 * PS])


def test_at_most_two_extremes_are_refined_the_best_first():
    s = Search(LO, HI, "max", count=7, steps=1)
    s.tell_sweep([1 * PS, 0.0, 3 * PS, 0.0, 2 * PS, 0.0, 2.5 * PS])
    assert [round(b.fc / PS, 3) for b in s.brackets] == [3.0, 2.5]


@pytest.mark.parametrize("sense, end", [("max", HI), ("min", LO)])
def test_an_extreme_at_the_range_end(sense, end):
    found = extreme(lambda x: 100 * PS + 0.1 * x, LO, HI, sense, count=SPICE_SWEEP)
    assert found.extreme[0] == end
    assert found.extreme[1] == pytest.approx(100 * PS + 0.1 * end)
    # the only bracket is the last interval, refined inward
    assert len(found.brackets) == 1
    assert all(LO <= x <= HI for x, _ in found.seen)


@pytest.mark.parametrize("sense", ["max", "min"])
def test_unequal_values_in_both_orders(sense):
    for first, last in ((1.0, 2.0), (2.0, 1.0)):
        s = Search(0.0, 1.0, sense, count=3, steps=0)
        s.tell_sweep([first, 1.5, last])
        higher = first > last
        want = (0.0, first) if higher == (sense == "max") else (1.0, last)
        assert s.extreme == want


def test_garbled_or_missing_values_are_refused_naming_the_point():
    name = "rise.delay_same.g2_2"
    with pytest.raises(CoupledError, match=rf"{name}: value nan at offset 1000\.000 ps"):
        Search(LO, HI, "max", count=5, name=name).tell_sweep([0.0] * 4 + [float("nan")])
    with pytest.raises(CoupledError, match=rf"{name}: value None"):
        Search(LO, HI, "max", count=5, name=name).tell_sweep([0.0, None, 0.0, 0.0, 0.0])
    with pytest.raises(CoupledError, match=rf"{name}: value '3'"):
        Search(LO, HI, "max", count=5, name=name).tell_sweep([0.0, "3", 0.0, 0.0, 0.0])
    with pytest.raises(CoupledError, match=rf"{name}: 4 values for 5 sweep offsets"):
        Search(LO, HI, "max", count=5, name=name).tell_sweep([0.0] * 4)
    with pytest.raises(CoupledError, match=rf"{name}: no values for 5 sweep offsets"):
        Search(LO, HI, "max", count=5, name=name).tell_sweep(None)

    s = Search(LO, HI, "max", count=5, name=name)
    s.tell_sweep([0.0, 100 * PS, 0.0, 99 * PS, 0.0])
    asked = s.asks()
    assert len(asked) == 2
    with pytest.raises(CoupledError, match=rf"{name}: 1 values for 2 offsets asked"):
        s.tell([1.0])
    with pytest.raises(CoupledError, match=rf"{name}: value inf"):
        s.tell([1.0, float("inf")])


def test_misuse_is_refused():
    with pytest.raises(CoupledError, match="empty offset range"):
        Search(1.0, 1.0, "max")
    with pytest.raises(CoupledError, match="sense"):
        Search(0.0, 1.0, "worst")
    with pytest.raises(CoupledError, match="no values yet"):
        Search(0.0, 1.0, "max").asks()
    s = Search(0.0, 1.0, "max", count=3)
    s.tell_sweep([0.0, 1.0, 0.0])
    with pytest.raises(CoupledError, match="no offsets asked"):
        s.tell([1.0])
    s.asks()
    with pytest.raises(CoupledError, match="asked twice"):
        s.asks()


def test_golden_section_narrows_each_bracket():
    found = extreme(lambda x: -((x - 0.3337) ** 2), 0.0, 1.0, "max", count=11)
    # eight steps shrink the two-interval bracket to 0.618^8 of 0.2
    assert found.extreme[0] == pytest.approx(0.3337, abs=0.2 * 0.618 ** 8)
