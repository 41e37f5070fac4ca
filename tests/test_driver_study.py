"""The form study's judge: worst multiple and failing count, the bound max(5 %, 2 ps),
nan as a failure; load_sweep refuses broken files and accepts the committed sweeps."""
import json
import math

import pytest

from acxpi.driver.study import SWEEPS, judge, load_sweep, multiples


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
