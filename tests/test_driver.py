import json
import math
from pathlib import Path

import numpy as np
import pytest

from acxpi.driver import Driver
from acxpi.driver.form import simulate

CASES = Path(__file__).resolve().parent / "cases"
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]


def driver(kit):
    return Driver.from_json(json.loads((CASES / "drivers" / f"{kit}__inv_8.json").read_text()))


def sweep_point(kit, slew_ps, load_ff):
    pts = json.loads((CASES / "sweeps" / f"{kit}__inv_8.json").read_text())["points"]
    return next(p for p in pts if p["slew_ps"] == slew_ps and p["load_ff"] == load_ff)


def hand_rd(kit, edge):
    """Delay difference over load difference between the sweep's 400 fF and 1 pF points
    at a 10 ps input, in ohms."""
    d400 = sweep_point(kit, 10.0, 400.0)[f"{edge}_delay_ps"]
    d1000 = sweep_point(kit, 10.0, 1000.0)[f"{edge}_delay_ps"]
    return (d1000 - d400) * 1e-12 / 600e-15


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rd_matches_hand_calculation(kit, edge):
    rd = driver(kit).rd(edge, slew=10e-12, loads=(400e-15, 1000e-15))
    assert rd == pytest.approx(hand_rd(kit, edge), rel=0.10)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fresh_fit_rd_matches_hand_calculation(ci_build, kit, edge):
    path = ci_build / "drivers" / kit / "tt_025C_1v80" / "inv_8.json"
    report = json.loads(path.read_text())["report"]
    assert report["rd_ohm"][edge] == pytest.approx(hand_rd(kit, edge), rel=0.10)


@pytest.mark.parametrize("kit", KITS)
def test_hold_below_rd_of_edge_toward_rail(kit):
    drv = driver(kit)
    low, high = drv.hold("low"), drv.hold("high")
    assert 0 < low < math.inf and 0 < high < math.inf
    assert low < drv.rd("fall")
    assert high < drv.rd("rise")


@pytest.mark.parametrize("state", ["Low", "mid", ""])
def test_hold_bad_state_raises(state):
    with pytest.raises(ValueError, match="low"):
        driver("sky130_fd_sc_hd").hold(state)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rising_input", [True, False])
def test_simulation_converged_in_steps(kit, rising_input):
    slews = [10e-12, 10e-12, 1.5e-9, 1.5e-9]
    loads = [1e-15, 1e-12, 1e-15, 1e-12]
    surf = driver(kit).surface
    coarse = simulate(surf, rising_input, slews, loads, n_steps=4000)
    fine = simulate(surf, rising_input, slews, loads, n_steps=16000)
    assert np.isfinite(fine).all()
    # multiple of the bound max(0.2 %, 0.1 ps) per point (row) and crossing (column)
    err = np.abs(coarse - fine) / np.maximum(2e-3 * np.abs(fine), 0.1e-12)
    assert err.max() <= 1.0, f"4000 vs 16000 steps, multiples of the bound:\n{err.round(2)}"


def test_predict_fall_faster_than_rise_hd():
    # the sweep: fall 411 ps, rise 937 ps at 10 ps / 1 pF
    p = sweep_point("sky130_fd_sc_hd", 10.0, 1000.0)
    assert p["fall_delay_ps"] < p["rise_delay_ps"]
    drv = driver("sky130_fd_sc_hd")
    fall, _ = drv.predict("fall", [10e-12], [1e-12])
    rise, _ = drv.predict("rise", [10e-12], [1e-12])
    assert fall[0] < rise[0]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_intrinsic_delay_against_sweep_extrapolated_to_zero_load(kit, edge):
    # hand calculation: the sweep's delays at 1 fF and 4 fF (10 ps input), extended as a
    # straight line to zero load
    d1 = sweep_point(kit, 10.0, 1.0)[f"{edge}_delay_ps"]
    d4 = sweep_point(kit, 10.0, 4.0)[f"{edge}_delay_ps"]
    d0 = d1 - (d4 - d1) / 3
    assert driver(kit).intrinsic(edge, slew=10e-12) * 1e12 == pytest.approx(d0, rel=0.10)
