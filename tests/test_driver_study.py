import json
import math

import numpy as np
import pytest

from acxpi.driver import FIT_POINTS
from acxpi.driver.stage import fit_points as stage_points
from acxpi.driver.study import (
    EARLIER_POINTS, SWEEP_KINDS, evaluate, first_within, judge, load_sweep, mapped,
    multiples, points_markdown, sweep_path,
)


def test_judge_picks_worst_in_either_order():
    # 1 ps off a 10 ps value is 0.5 of the 2 ps floor; 3 ps off 100 ps is 0.6 of 5 ps
    a = judge([11.0, 103.0], [10.0, 100.0])
    b = judge([103.0, 11.0], [100.0, 10.0])
    assert a == b
    assert a[0] == pytest.approx(0.6) and a[1] == 0


@pytest.mark.parametrize("pred, meas, over", [
    (105.01, 100.0, True), (104.99, 100.0, False),    # 5 % of 100 ps
    (12.01, 10.0, True), (11.99, 10.0, False),        # 2 ps floor
])
def test_bound_edges(pred, meas, over):
    worst, failing = judge([pred], [meas])
    assert (worst > 1.0) == over
    assert worst == pytest.approx(1.0, abs=0.01)
    assert failing == (1 if over else 0)


def test_nan_prediction_fails():
    assert multiples([math.nan], [10.0])[0] == math.inf
    assert judge([10.0, math.nan], [10.0, 10.0]) == (math.inf, 1)


def test_judge_refuses_nothing_and_unequal_shapes():
    with pytest.raises(ValueError, match="nothing"):
        judge([], [])
    with pytest.raises(ValueError, match="shape"):
        judge([1.0, 2.0], [1.0])


# SWEEP FILES

def sweep_text(n):
    p = {"slew_ps": 10.0, "load_ff": 1.0, "rise_delay_ps": 13.9, "rise_slew_ps": 7.3,
         "fall_delay_ps": 8.8, "fall_slew_ps": 3.1}
    return {"kit": "sky130_fd_sc_hd", "cell": "inv_8", "corner": "tt_025C_1v80",
            "points": [dict(p) for _ in range(n)]}


def write(tmp_path, data):
    path = tmp_path / "sweep.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


@pytest.mark.parametrize("kind, count", [("7x7", 49), ("grid", 508)])
def test_load_sweep_takes_its_own_count(tmp_path, kind, count):
    assert len(load_sweep(write(tmp_path, sweep_text(count)), kind)["points"]) == count


@pytest.mark.parametrize("kind, count", [("7x7", 48), ("7x7", 50), ("7x7", 508),
                                         ("grid", 507), ("grid", 509), ("grid", 49)])
def test_load_sweep_refuses_another_count(tmp_path, kind, count):
    with pytest.raises(ValueError, match=f"expected {SWEEP_KINDS[kind][1]} points"):
        load_sweep(write(tmp_path, sweep_text(count)), kind)


def test_load_sweep_refuses_an_unknown_kind(tmp_path):
    with pytest.raises(ValueError, match="no sweep kind"):
        load_sweep(write(tmp_path, sweep_text(49)), "dense")


def test_load_sweep_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_sweep(tmp_path / "none.json")


def test_load_sweep_not_json(tmp_path):
    with pytest.raises(ValueError, match="not JSON"):
        load_sweep(write(tmp_path, "{points: [}"))


@pytest.mark.parametrize("key", ["kit", "corner", "points"])
def test_load_sweep_without_a_key(tmp_path, key):
    data = sweep_text(49)
    del data[key]
    with pytest.raises(ValueError, match=f"no '{key}'"):
        load_sweep(write(tmp_path, data))


@pytest.mark.parametrize("value", [None, "13.9", math.nan, True])
def test_load_sweep_bad_value(tmp_path, value):
    data = sweep_text(508)
    if value is None:
        del data["points"][5]["rise_delay_ps"]
    else:
        data["points"][5]["rise_delay_ps"] = value
    with pytest.raises(ValueError, match="point 5: rise_delay_ps"):
        load_sweep(write(tmp_path, data), "grid")


@pytest.mark.parametrize("kit", ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"])
@pytest.mark.parametrize("kind", ["7x7", "grid"])
def test_committed_sweeps_load(kit, kind):
    d = load_sweep(sweep_path(kit, kind), kind)
    assert d["kit"] == kit and d["cell"] == "inv_8" and d["corner"] == "tt_025C_1v80"
    assert len(d["points"]) == SWEEP_KINDS[kind][1]
    if kind == "grid":
        slews = sorted({p["slew_ps"] for p in d["points"]})
        loads = sorted({p["load_ff"] for p in d["points"]})
        assert len(slews) == 15 + 14 and len(loads) == 18 + 17
        assert (slews[0], slews[-1], loads[0], loads[-1]) == (10.0, 1500.0, 0.5, 433.0)


# FIT POINTS

@pytest.mark.parametrize("end", [433e-15, 436e-15, 1e-12])
def test_mapped_is_the_stage_mapping_of_the_shipped_set(end):
    assert mapped(FIT_POINTS, end) == stage_points(end)


def test_mapped_earlier_set_keeps_its_lightest_and_reaches_the_end():
    points = mapped(EARLIER_POINTS, 433e-15)
    loads = [p.load for p in points]
    assert min(loads) == 1e-15 and max(loads) == 433e-15
    assert [p.slew for p in points] == [p.slew for p in EARLIER_POINTS]


def test_mapped_takes_an_end_just_above_the_lightest():
    points = mapped(EARLIER_POINTS, 1.001e-15)
    assert max(p.load for p in points) == 1.001e-15


@pytest.mark.parametrize("end", [1e-15, 0.5e-15, math.nan])
def test_mapped_refuses_an_end_not_above_the_lightest(end):
    with pytest.raises(ValueError, match="not above"):
        mapped(EARLIER_POINTS, end)


# EVALUATE WITH A STAND-IN DRIVER

SLEWS_PS = [10, 30, 80, 200, 500, 1000, 1500]
LOADS_FF = [1, 4, 15, 50, 150, 400, 1000]
END = 433e-15
FIT = [(10.0, 0.5), (1500.0, 433.0), (80.0, 5.2)]     # ps, fF; none is a 7 x 7 point


def value(edge, q, slew_ps, load_ff):
    # every value is above 40 ps, so the bound is 5 % of it
    d = 100.0 + 0.1 * slew_ps + load_ff - (10 if edge == "fall" else 0)
    return d if q == "delay" else 2 * d


def square_sweep(extra=()):
    pairs = [(float(s), float(c)) for s in SLEWS_PS for c in LOADS_FF] + list(extra)
    return {"points": [{"slew_ps": s, "load_ff": c,
                        **{f"{e}_{q}_ps": value(e, q, s, c)
                           for e in ("rise", "fall") for q in ("delay", "slew")}}
                       for s, c in pairs]}


def measured(fit=FIT):
    return {"input": "A", "output": "Y", "points": {
        f"f{i}": {"slew": s * 1e-12, "load": c * 1e-15, "edges": {
            f"A->Y {e}": {q: value(e, q, s, c) * 1e-12 for q in ("delay", "slew")}
            for e in ("rise", "fall")}}
        for i, (s, c) in enumerate(fit)}}


class StandIn:
    """The true values, off by a given multiple of the bound at chosen (edge, quantity,
    slew_ps, load_ff) points; nan at the points in `unfinished`."""

    def __init__(self, errors, unfinished=()):
        self.errors, self.unfinished = errors, set(unfinished)

    def predict(self, edge, slews, loads, strict=True):
        assert strict is False
        out = {"delay": [], "slew": []}
        for s, c in zip(slews, loads):
            key = (round(s * 1e12, 6), round(c * 1e15, 6))
            for q in ("delay", "slew"):
                v = value(edge, q, *key)
                v += self.errors.get((edge, q) + key, 0.0) * 0.05 * v
                out[q].append(math.nan if key in self.unfinished else v * 1e-12)
        return np.array(out["delay"]), np.array(out["slew"])


def test_evaluate_judges_only_loads_within_the_axis():
    # a large error in the 1 pF column, past the axis end, is not judged
    errors = {("rise", "delay", 200.0, 1000.0): 5.0, ("rise", "delay", 30.0, 400.0): 0.4}
    r = evaluate(StandIn(errors), square_sweep(), measured(), END)["rise"]
    assert r["unseen"] == 42 and r["seen"] == 0
    assert r["delay"] == pytest.approx(0.4)


@pytest.mark.parametrize("end, unseen", [(400e-15 * (1 + 1e-12), 42), (400e-15 * 0.999, 35)])
def test_evaluate_axis_end_just_at_and_just_under_a_load(end, unseen):
    r = evaluate(StandIn({}), square_sweep(), measured(), end)["fall"]
    assert r["unseen"] == unseen


def test_evaluate_takes_the_worst_unseen_in_either_order():
    a = {("rise", "delay", 30.0, 4.0): 0.6, ("rise", "delay", 200.0, 50.0): 0.9}
    b = {("rise", "delay", 30.0, 4.0): 0.9, ("rise", "delay", 200.0, 50.0): 0.6}
    ra = evaluate(StandIn(a), square_sweep(), measured(), END)["rise"]
    rb = evaluate(StandIn(b), square_sweep(), measured(), END)["rise"]
    assert ra["delay"] == pytest.approx(0.9) and rb["delay"] == pytest.approx(0.9)
    assert ra["delay_at"] == {"slew_ps": 200.0, "load_ff": 50.0}
    assert rb["delay_at"] == {"slew_ps": 30.0, "load_ff": 4.0}
    assert ra["failing"] == rb["failing"] == 0


def test_evaluate_keeps_delay_and_slew_apart_and_the_worst_of_either():
    errors = {("fall", "delay", 500.0, 15.0): 0.7, ("fall", "slew", 80.0, 150.0): 0.8}
    r = evaluate(StandIn(errors), square_sweep(), measured(), END)["fall"]
    assert r["delay"] == pytest.approx(0.7) and r["delay_at"]["slew_ps"] == 500.0
    assert r["slew"] == pytest.approx(0.8) and r["slew_at"]["slew_ps"] == 80.0
    assert r["worst"]["multiple"] == pytest.approx(0.8) and r["worst"]["load_ff"] == 150.0
    swapped = {("fall", "delay", 500.0, 15.0): 0.8, ("fall", "slew", 80.0, 150.0): 0.7}
    r = evaluate(StandIn(swapped), square_sweep(), measured(), END)["fall"]
    assert r["worst"]["multiple"] == pytest.approx(0.8) and r["worst"]["load_ff"] == 15.0


def test_evaluate_leaves_a_sweep_point_that_is_a_fit_point_unjudged():
    # the grid holds some fit points; their error counts among the fit points only
    sweep = square_sweep(extra=[(10.0, 0.5), (1500.0, 433.0)])
    errors = {("fall", "slew", 10.0, 0.5): 3.0, ("fall", "slew", 80.0, 150.0): 0.5}
    r = evaluate(StandIn(errors), sweep, measured(), END)["fall"]
    assert r["seen"] == 2 and r["unseen"] == 42
    assert r["slew"] == pytest.approx(0.5)
    assert r["fit_slew"] == pytest.approx(3.0)
    assert r["failing"] == 0


def test_evaluate_judges_a_sweep_point_just_off_a_fit_point():
    sweep = square_sweep(extra=[(10.0, 0.5 * 1.001)])
    errors = {("rise", "slew", 10.0, 0.5005): 0.7}
    r = evaluate(StandIn(errors), sweep, measured(), END)["rise"]
    assert r["seen"] == 0 and r["unseen"] == 43
    assert r["slew"] == pytest.approx(0.7)


def test_evaluate_fit_points_worst_in_either_order():
    a = {("rise", "delay", 10.0, 0.5): 0.3, ("rise", "delay", 80.0, 5.2): 1.2}
    b = {("rise", "delay", 10.0, 0.5): 1.2, ("rise", "delay", 80.0, 5.2): 0.3}
    for errors in (a, b):
        r = evaluate(StandIn(errors), square_sweep(), measured(), END)["rise"]
        assert r["fit_delay"] == pytest.approx(1.2) and r["fit_slew"] == pytest.approx(0.0)
        assert r["delay"] == pytest.approx(0.0) and r["failing"] == 0


@pytest.mark.parametrize("multiple, failing", [(1.01, 1), (0.99, 0)])
def test_evaluate_counts_a_point_just_past_the_bound(multiple, failing):
    errors = {("rise", "slew", 500.0, 400.0): multiple, ("rise", "delay", 500.0, 400.0): 0.5}
    r = evaluate(StandIn(errors), square_sweep(), measured(), END)["rise"]
    assert r["slew"] == pytest.approx(multiple)
    assert r["failing"] == r["slew_over"] == failing and r["delay_over"] == 0
    assert r["slew_at"] == {"slew_ps": 500.0, "load_ff": 400.0}


def test_evaluate_unfinished_edge_fails():
    r = evaluate(StandIn({}, unfinished=[(10.0, 150.0)]), square_sweep(), measured(), END)
    assert r["rise"]["delay"] == math.inf and r["rise"]["failing"] == 1
    assert r["rise"]["delay_at"] == {"slew_ps": 10.0, "load_ff": 150.0}


def test_evaluate_unfinished_fit_point_fails():
    r = evaluate(StandIn({}, unfinished=[(80.0, 5.2)]), square_sweep(), measured(), END)
    assert r["fall"]["fit_delay"] == math.inf and r["fall"]["failing"] == 0


def test_evaluate_refuses_a_measurement_without_points():
    with pytest.raises(ValueError, match="no point"):
        evaluate(StandIn({}), square_sweep(), {"input": "A", "output": "Y", "points": {}}, END)


def test_evaluate_refuses_a_fit_point_without_its_edge():
    meas = measured()
    del meas["points"]["f1"]["edges"]["A->Y fall"]
    with pytest.raises(ValueError, match="A->Y fall"):
        evaluate(StandIn({}), square_sweep(), meas, END)


def test_evaluate_refuses_a_sweep_with_nothing_unseen():
    with pytest.raises(ValueError, match="no unseen"):
        evaluate(StandIn({}), square_sweep(), measured(), 0.9e-15)


# STOP RULE AND THE FIT-POINT TABLE

def row(kit, form, worst, points="shipped", c_ref_ff=5.0, kind="grid"):
    result = {k: {e: {"delay": 0.5, "slew": 0.5} for e in ("rise", "fall")} for k in SWEEP_KINDS}
    result[kind]["fall"]["slew"] = worst
    return {"kit": kit, "form": form, "points": points, "c_ref_ff": c_ref_ff, "result": result}


KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")


@pytest.mark.parametrize("worst, chosen", [(1.0, "a"), (1.01, "b")])
def test_stop_rule_takes_the_first_form_at_or_under_one(worst, chosen):
    rows = [row(KITS[0], "a", 0.8), row(KITS[1], "a", worst),
            row(KITS[0], "b", 0.9), row(KITS[1], "b", 0.9)]
    assert first_within(rows, ("a", "b")) == chosen
    assert first_within(rows[::-1], ("a", "b")) == chosen


def test_stop_rule_on_one_sweep_only():
    rows = [row(k, "a", 1.2, kind="grid") for k in KITS]
    assert first_within(rows, ("a",)) is None
    assert first_within(rows, ("a",), kinds=("7x7",)) == "a"


def test_stop_rule_ignores_rows_of_other_points_and_weights():
    rows = [row(k, "a", 1.5) for k in KITS]
    rows += [row(k, "a", 0.5, points="earlier") for k in KITS]
    rows += [row(k, "a", 0.5, c_ref_ff=10.0) for k in KITS]
    assert first_within(rows, ("a",)) is None


def test_stop_rule_needs_every_kit():
    rows = [row(KITS[0], "a", 0.5), row(KITS[0], "b", 0.6), row(KITS[1], "b", 0.6)]
    assert first_within(rows, ("a", "b")) == "b"


def test_points_table_names_each_table_and_set():
    def result(delay):
        edge = {"delay": delay, "slew": 0.4, "delay_at": {"slew_ps": 350.0, "load_ff": 0.5},
                "slew_at": {"slew_ps": 10.0, "load_ff": 433.0}, "delay_over": 2,
                "slew_over": 0, "unseen": 504}
        return {"kit": "sky130_fd_sc_hd", "result": {"grid": {"rise": edge, "fall": edge}}}
    lines = points_markdown(result(1.04), result(0.88)).splitlines()
    assert [line.split(" | ")[1] for line in lines] == [
        "cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert lines[2] == ("| hd | cell_fall | 1.04 | 350 ps / 0.5 fF | 2/504 | "
                        "0.88 | 350 ps / 0.5 fF | 2/504 |")

