import pytest

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.tables import lookup
from acxpi.verify.judge import (VerifyError, bound, growth_breaks, list_faults, multiple,
                                order_breaks, worst)


def test_the_bound_just_past_and_just_inside():
    # 5 % of 100 ps, and the 2 ps floor under 40 ps
    assert multiple("p", 105.01, 100.0) > 1 > multiple("p", 104.99, 100.0)
    assert multiple("p", 94.99, 100.0) > 1 > multiple("p", 95.01, 100.0)
    assert multiple("p", 22.01, 20.0) > 1 > multiple("p", 21.99, 20.0)
    assert bound(20.0) == 2.0 and bound(-100.0) == 5.0


def test_a_factor_of_two_is_far_out():
    assert multiple("p", 200.0, 100.0) == pytest.approx(20.0)


@pytest.mark.parametrize("errors", [[("a", 0.5), ("b", 1.5)], [("b", 1.5), ("a", 0.5)]])
def test_worst_takes_the_largest_in_either_order(errors):
    assert worst(errors) == ("b", 1.5)


@pytest.mark.parametrize("value", [None, float("nan"), "12", True])
def test_a_missing_or_garbled_value_raises_naming_the_point(value):
    with pytest.raises(VerifyError, match="rise/delay_quiet/g0_0"):
        multiple("rise/delay_quiet/g0_0", 10.0, value)
    with pytest.raises(VerifyError, match="rise/delay_quiet/g0_0"):
        multiple("rise/delay_quiet/g0_0", value, 10.0)


def test_playback_values_missing_or_garbled_raise_naming_the_point():
    from acxpi.verify.playback import _get, _list, _num
    with pytest.raises(VerifyError, match="rise.delay_quiet.g0_0"):
        _get({}, "rise.delay_quiet.g0_0")
    with pytest.raises(VerifyError, match="fall.delay_same.b1_1: delay_first"):
        _num({"delay_first": None}, "delay_first", "fall.delay_same.b1_1")
    with pytest.raises(VerifyError, match="3 values"):
        _list({"delay_last": [1.0, 2.0]}, "delay_last", "rise.delay_opposite.g2_2", 3)


def test_order_breaks_just_past_the_tolerance_both_ways():
    assert order_breaks(100.0, 100.0, 100.0, 0.0) == []
    assert order_breaks(97.9, 100.0, 100.0, 2.0) == ["worst 97.90 ps < quiet 100.00 ps"]
    assert order_breaks(98.1, 100.0, 100.0, 2.0) == []
    assert order_breaks(110.0, 100.0, 102.1, 2.0) == ["quiet 100.00 ps < best 102.10 ps"]
    assert order_breaks(110.0, 100.0, 101.9, 2.0) == []


@pytest.mark.parametrize("column", [[(10.0, 100.0), (100.0, 102.1)], [(100.0, 102.1), (10.0, 100.0)]])
def test_the_worst_must_not_grow_with_aggressor_slew(column):
    assert growth_breaks(column, 2.0) == ["worst 102.10 ps at aggressor 100 ps > 100.00 ps at 10 ps"]
    assert growth_breaks([(10.0, 100.0), (100.0, 101.9)], 2.0) == []
    assert growth_breaks([(10.0, 100.0), (100.0, 90.0)], 0.0) == []


def test_the_list_rules_both_ways():
    judged = {"acxpi:table:a", "acxpi:table:b", "acxpi:table:c"}
    # a miss with its row, a pass with no row: nothing to say
    assert list_faults({"acxpi:table:a": "1.2x"}, {"acxpi:table:a"}, judged) == []
    # a miss with no row fails
    assert list_faults({"acxpi:table:b": "1.2x"}, set(), judged) == [
        "acxpi:table:b: 1.2x; no signoff/pending row names it"]
    # a row whose item passes fails; a row on an item not judged here is no business of verify
    assert list_faults({}, {"acxpi:table:c", "acxpi:other:x"}, judged) == [
        "acxpi:table:c: passes, but its signoff/pending row still stands"]


TABLE = {"aggressor_slew": [10.0, 100.0, 1000.0], "victim_slew": [10.0, 400.0],
         "values": [[50.0, 90.0], [55.0, 97.0], [70.0, 130.0]]}


def by_hand(x, y):
    # bilinear on the cell that holds (x, y), written out
    xs, ys, v = TABLE["aggressor_slew"], TABLE["victim_slew"], TABLE["values"]
    i = 0 if x <= xs[1] else 1
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[0]) / (ys[1] - ys[0])
    low = v[i][0] + fx * (v[i + 1][0] - v[i][0])
    high = v[i][1] + fx * (v[i + 1][1] - v[i][1])
    return low + fy * (high - low)


@pytest.mark.parametrize("x, y", [(40.0, 100.0), (750.0, 300.0), (1000.0, 400.0), (10.0, 10.0),
                                  (100.0, 205.0)])
def test_lookup_off_the_grid_and_in_the_last_interval(x, y):
    assert lookup(TABLE, x, y) == pytest.approx(by_hand(x, y), abs=1e-12)


def test_lookup_values_checked_against_numbers_worked_out():
    # (750, 300): rows 100 and 1000 at fx = 650/900, columns at fy = 290/390
    assert lookup(TABLE, 750.0, 300.0) == pytest.approx(106.73077, abs=1e-4)
    assert lookup(TABLE, 40.0, 100.0) == pytest.approx(61.05128, abs=1e-4)


def test_lookup_refuses_outside_and_garbled_tables():
    with pytest.raises(CoupledError, match="outside"):
        lookup(TABLE, 1001.0, 100.0)
    with pytest.raises(CoupledError, match="outside"):
        lookup(TABLE, 100.0, 5.0)
    with pytest.raises(CoupledError, match="garbled"):
        lookup({**TABLE, "values": [[1.0, 2.0]]}, 100.0, 100.0)
    with pytest.raises(CoupledError, match="garbled"):
        lookup({**TABLE, "values": [[1.0, float("nan")], [1.0, 2.0], [3.0, 4.0]]}, 100.0, 100.0)
