import json
import math

import numpy as np
import pytest

from acxpi.driver.measure import Point
from acxpi.driver.study import SWEEPS, evaluate, judge, load_sweep, multiples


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


def sweep_text(n=49):
    p = {"slew_ps": 10.0, "load_ff": 1.0, "rise_delay_ps": 13.9, "rise_slew_ps": 7.3,
         "fall_delay_ps": 8.8, "fall_slew_ps": 3.1}
    return {"kit": "sky130_fd_sc_hd", "cell": "inv_8", "corner": "tt_025C_1v80",
            "points": [dict(p) for _ in range(n)]}


def write(tmp_path, data):
    path = tmp_path / "sweep.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_load_sweep_base_accepted(tmp_path):
    assert len(load_sweep(write(tmp_path, sweep_text()))["points"]) == 49


def test_load_sweep_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_sweep(tmp_path / "none.json")


def test_load_sweep_not_json(tmp_path):
    with pytest.raises(ValueError, match="not JSON"):
        load_sweep(write(tmp_path, "{points: [}"))


def test_load_sweep_48_points(tmp_path):
    with pytest.raises(ValueError, match="49 points"):
        load_sweep(write(tmp_path, sweep_text(48)))


@pytest.mark.parametrize("value", [None, "13.9", math.nan])
def test_load_sweep_bad_value(tmp_path, value):
    data = sweep_text()
    if value is None:
        del data["points"][5]["rise_delay_ps"]
    else:
        data["points"][5]["rise_delay_ps"] = value
    with pytest.raises(ValueError, match="point 5: rise_delay_ps"):
        load_sweep(write(tmp_path, data))


@pytest.mark.parametrize("kit", ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"])
def test_committed_sweeps_load(kit):
    d = load_sweep(SWEEPS / f"{kit}__inv_8.json")
    assert d["kit"] == kit and len(d["points"]) == 49


# EVALUATE WITH A STAND-IN DRIVER

SLEWS_PS = [10, 30, 80, 200, 500, 1000, 1500]
LOADS_FF = [1, 4, 15, 50, 150, 400, 1000]
FIT = [Point("f0", 10e-12, 1e-15), Point("f1", 1500e-12, 1e-12)]


def grid_sweep():
    # delay 100 ps + 1 ps per fF, slew twice the delay, fall 10 ps faster than rise: every
    # value is above 40 ps, so the bound is 5 % of it
    pts = []
    for s in SLEWS_PS:
        for c in LOADS_FF:
            d = 100.0 + 0.1 * s + c
            pts.append({"slew_ps": float(s), "load_ff": float(c),
                        "rise_delay_ps": d, "rise_slew_ps": 2 * d,
                        "fall_delay_ps": d - 10, "fall_slew_ps": 2 * d - 20})
    return {"points": pts}


class StandIn:
    """Returns the sweep's own values, off by a given multiple of the bound at chosen
    (edge, quantity, slew_ps, load_ff) points; nan where told."""

    def __init__(self, sweep, errors):
        self.sweep, self.errors = sweep, errors

    def predict(self, edge, slews, loads, strict=True):
        assert strict is False
        by_point = {(p["slew_ps"], p["load_ff"]): p for p in self.sweep["points"]}
        out = {"delay": [], "slew": []}
        for s, c in zip(slews, loads):
            key = (round(s * 1e12, 6), round(c * 1e15, 6))
            for q in ("delay", "slew"):
                v = by_point[key][f"{edge}_{q}_ps"]
                v = v + self.errors.get((edge, q) + key, 0.0) * 0.05 * v
                out[q].append(v * 1e-12)
        return np.array(out["delay"]), np.array(out["slew"])


def test_evaluate_takes_the_worst_unseen_in_either_order():
    sweep = grid_sweep()
    a = {("rise", "delay", 30.0, 4.0): 0.6, ("rise", "delay", 200.0, 50.0): 0.9}
    b = {("rise", "delay", 30.0, 4.0): 0.9, ("rise", "delay", 200.0, 50.0): 0.6}
    ra = evaluate(StandIn(sweep, a), sweep, FIT)["rise"]
    rb = evaluate(StandIn(sweep, b), sweep, FIT)["rise"]
    assert ra["delay"] == pytest.approx(0.9) and rb["delay"] == pytest.approx(0.9)
    assert ra["failing"] == rb["failing"] == 0
    assert ra["unseen"] == 47


def test_evaluate_ignores_a_larger_error_on_a_fit_point():
    sweep = grid_sweep()
    errors = {("fall", "slew", 10.0, 1.0): 3.0, ("fall", "slew", 80.0, 150.0): 0.5}
    r = evaluate(StandIn(sweep, errors), sweep, FIT)["fall"]
    assert r["slew"] == pytest.approx(0.5)
    assert r["fit_slew"] == pytest.approx(3.0)
    assert r["failing"] == 0


@pytest.mark.parametrize("multiple, failing", [(1.01, 1), (0.99, 0)])
def test_evaluate_counts_a_point_just_past_the_bound(multiple, failing):
    sweep = grid_sweep()
    errors = {("rise", "slew", 500.0, 400.0): multiple, ("rise", "delay", 500.0, 400.0): 0.5}
    r = evaluate(StandIn(sweep, errors), sweep, FIT)["rise"]
    assert r["slew"] == pytest.approx(multiple)
    assert r["failing"] == failing
    assert r["worst"][0]["slew_ps"] == 500.0 and r["worst"][0]["load_ff"] == 400.0


def test_evaluate_unfinished_edge_fails():
    sweep = grid_sweep()

    class Unfinished(StandIn):
        def predict(self, edge, slews, loads, strict=True):
            d, s = super().predict(edge, slews, loads, strict)
            d[5] = np.nan
            return d, s

    r = evaluate(Unfinished(sweep, {}), sweep, FIT)
    assert r["rise"]["delay"] == math.inf and r["rise"]["failing"] == 1


def test_evaluate_refuses_fit_points_off_the_sweep():
    sweep = grid_sweep()
    with pytest.raises(ValueError, match="fit points"):
        evaluate(StandIn(sweep, {}), sweep, [Point("x", 11e-12, 1e-15)])
