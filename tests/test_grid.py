import math

import pytest

from acxpi.coupled import tables as tab
from acxpi.coupled.circuit import CoupledError
from acxpi.verify.playback import unseen_points

PS = 1e-12
XS, YS = tab.AGGRESSOR_SLEWS, tab.VICTIM_SLEWS


class Values:
    """The model as a function of (edge, kind, aggressor slew, victim slew), in s."""

    def __init__(self, f):
        self.f, self.found, self.batches = f, {}, []

    def need(self, items):
        todo = {tab._Values.key(*item) for item in items} - set(self.found)
        self.batches.append(len(todo))
        for key in todo:
            edge, kind, x, y = key
            self.found[key] = (self.f(edge, kind, x, y), 0.0)

    def __call__(self, edge, kind, x, y):
        return self.found[tab._Values.key(edge, kind, x, y)]


def refine(f, limit=4, kinds=("delay_same",)):
    return tab.refine_axes(Values(f), ["rise"], kinds, XS, YS, limit=limit)["rise"]


def cliff(edge, kind, x, y):
    # a late aggressor stops pulling the far end back: 300 ps more past 300 ps of slew
    return 100 * PS + (300 * PS if x > 300 * PS else 0.0) + 0.1 * y


def test_a_plane_gains_nothing():
    xs, ys, record = refine(lambda e, k, x, y: 50 * PS + 0.2 * x - 0.1 * y + 1e8 * x * y)
    assert (xs, ys) == (list(XS), list(YS))
    assert record["rows_added"] == [] and record["columns_added"] == []


def test_a_gentle_curve_under_the_share_gains_nothing():
    # curvature that leaves each midpoint 0.19 of the 2 ps floor off its chord at most
    xs, ys, record = refine(lambda e, k, x, y: 20 * PS + 0.38 * PS * math.sin(x / 1e-9))
    assert record["rows_added"] == []


def test_a_cliff_gains_rows_up_to_the_count_and_no_column():
    xs, ys, record = refine(cliff)
    added = sorted(r["slew_ps"] for r in record["rows_added"])
    assert added == [275.0, 293.75, 312.5, 350.0]
    assert ys == list(YS) and record["columns_added"] == []
    assert record["count_spent"] == ["row"]
    assert all(r["table"] == "delay_same" and r["ratio"] > tab.REFINE_SHARE
               for r in record["rows_added"])


@pytest.mark.parametrize("limit", [1, 2])
def test_the_rule_stops_at_its_count(limit):
    xs, ys, record = refine(cliff, limit=limit)
    assert len(record["rows_added"]) == limit == len(xs) - len(XS)
    assert record["count_spent"] == ["row"]


def test_just_past_the_share_adds_and_just_under_does_not():
    # one bump in the middle of the 200-500 ps interval, its midpoint off the chord by
    # 0.2 of the 2 ps floor and a hair more or less
    def bump(height):
        return lambda e, k, x, y: 30 * PS + (height if abs(x - 350 * PS) < 1 * PS else 0.0)

    under = refine(bump(0.399 * PS), limit=1)[2]
    over = refine(bump(0.401 * PS), limit=1)[2]
    assert under["rows_added"] == []
    assert [r["slew_ps"] for r in over["rows_added"]] == [350.0]


@pytest.mark.parametrize("first", ["low", "high"])
def test_the_worse_interval_is_taken_first_in_either_order(first):
    big, small = 3.0 * PS, 1.0 * PS
    heights = {150 * PS: big if first == "low" else small, 350 * PS: small if first == "low" else big}

    def two_bumps(e, k, x, y):
        return 30 * PS + sum(h for at, h in heights.items() if abs(x - at) < 1 * PS)

    record = refine(two_bumps, limit=1)[2]
    want, other = (150.0, 350.0) if first == "low" else (350.0, 150.0)
    assert [r["slew_ps"] for r in record["rows_added"]] == [want]
    # the other bump, and the spike's own new intervals, stay on the record as over the
    # share once the count is spent
    left = {(r["way"], r["slew_ps"]) for r in record["left_over_share"]}
    assert left == {("row", other), ("row", want - 25.0 if want == 150.0 else 275.0),
                    ("row", want + 25.0 if want == 150.0 else 425.0)}


def test_the_quiet_table_gains_no_row():
    xs, ys, record = refine(lambda e, k, x, y: 40 * PS + (0.0 if k == "delay_quiet" else 0.0)
                            + 1e-3 * y * y / PS, kinds=("delay_quiet",))
    assert xs == list(XS) and record["rows_added"] == []
    assert record["columns_added"]


def test_a_garbled_model_value_is_refused_naming_the_point():
    def broken(e, k, x, y):
        return float("nan") if abs(x - 350 * PS) < 1e-3 * PS else 30 * PS

    with pytest.raises(CoupledError, match=r"grid: rise/delay_same at aggressor 350 ps"):
        refine(broken)


def test_every_edge_of_a_round_is_one_batch():
    values = Values(cliff)
    out = tab.refine_axes(values, ["rise", "fall"], ["delay_same"], XS, YS, limit=1)
    assert set(out) == {"rise", "fall"}
    # the grid with every first-round midpoint, one more round that adds nothing, then the
    # spent rows' intervals of the final axes
    assert len(values.batches) == 3


def test_unseen_points_follow_the_refined_axes():
    xs, ys, _ = refine(cliff)
    points = {p.name: p for p in unseen_points(xs, ys)}
    last_x, last_y = len(xs) - 1, len(ys) - 1
    assert set(points) == {"g0_0", f"g{last_x}_{last_y}", "g2_2", "g4_2", "b1_1",
                           f"b{last_x - 1}_{last_y - 1}"}
    assert points["g4_2"].aggressor_slew == xs[4] and points["g4_2"].victim_slew == ys[2]
    b = points[f"b{last_x - 1}_{last_y - 1}"]
    assert b.aggressor_slew == (xs[-2] + xs[-1]) / 2 and b.victim_slew == (ys[-2] + ys[-1]) / 2
    assert b.grid is None


def test_a_grid_that_converges_leaves_nothing_over():
    # a parabola under 40 ps: the 500-1000 ps interval's middle is 1.25 ps off its chord,
    # half of it 0.31 ps, under 0.2 of the 2 ps floor
    xs, ys, record = refine(lambda e, k, x, y: 20 * PS + 2e7 * x * x, limit=40)
    assert record["count_spent"] == [] and record["left_over_share"] == []
    assert any(math.isclose(x, 750 * PS) for x in xs) and ys == list(YS)


def test_a_spent_count_names_each_table_left_over_with_its_worst_line():
    # the cliff sits in delay_same only; delay_opposite is a plane
    def two(e, k, x, y):
        return cliff(e, k, x, y) if k == "delay_same" else 50 * PS + 0.1 * x

    xs, ys, record = refine(two, limit=2, kinds=("delay_same", "delay_opposite"))
    left = record["left_over_share"]
    assert left and {e["table"] for e in left} == {"delay_same"}
    assert all(e["way"] == "row" and e["ratio"] > tab.REFINE_SHARE for e in left)
    assert tab.left_over({"rise": {"over_offset": record}}, "rise", "delay_same") == left
    assert tab.left_over({"rise": {"over_offset": record}}, "rise", "delay_opposite") == []
    # the interval that holds the cliff, between the last two rows added around 300 ps
    (entry,) = left
    below = max(x for x in xs if x < entry["slew_ps"] * PS)
    above = min(x for x in xs if x > entry["slew_ps"] * PS)
    assert below < 300 * PS < above


def test_a_table_without_its_grid_record_is_refused():
    with pytest.raises(CoupledError, match="no grid record"):
        tab.left_over({"rise": {}}, "rise", "delay_same")
    with pytest.raises(CoupledError, match="no grid record"):
        tab.left_over(None, "rise", "delay_same")


def test_every_kind_has_one_group():
    assert sorted(k for kinds in tab.GROUPS.values() for k in kinds) == sorted(tab.KINDS)
    assert tab.group_of("delay_quiet") == tab.group_of("delay_opposite") == "over_offset"
    assert tab.group_of("delay_same_zero_offset") == "zero_offset"


ROW = {"way": "row", "slew_ps": 350.0, "at_ps": 25.0, "ratio": 0.9, "table": "delay_same",
       "model_ps": 31.8, "bilinear_ps": 30.0}
COLUMN = {"way": "column", "slew_ps": 150.0, "at_ps": 1000.0, "ratio": 3.2, "table": "delay_same",
          "model_ps": 36.4, "bilinear_ps": 30.0}


@pytest.mark.parametrize("left", [[ROW, COLUMN], [COLUMN, ROW]])
def test_the_grid_miss_names_the_worst_interval_in_either_order(left):
    from acxpi.verify.run import grid_line
    line = grid_line(left)
    assert line.startswith("grid: 2 middles over 0.2 of the bound")
    # a column's middle is a victim slew, found on an aggressor's grid line
    assert "worst 3.20 at aggressor 1000 ps, victim 150 ps (model 36.40 ps" in line
