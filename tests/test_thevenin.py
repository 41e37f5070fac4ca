import json
import math
from functools import cache
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

from acxpi.coupled import thevenin as thevenin_module
from acxpi.coupled.circuit import Pi
from acxpi.coupled.thevenin import (LOAD_GRID, TheveninError, near_end_time, neighbour_peak,
                                    prepare, thevenin)
from acxpi.driver import EDGES, Driver
from acxpi.driver.stage import REPORT_KEYS, load
from acxpi.kit import KitError

CASES = Path(__file__).resolve().parent / "cases" / "drivers"
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
SLEWS = (10e-12, 400e-12)
LOADS = (5e-15, 200e-15)
GLOBAL = Pi(313.0, 51.65e-15, 216.6e-15, 16.45e-15)
REPORT = {key: 0 for key in REPORT_KEYS} | {"kit": "sky130_fd_sc_hd", "cell": "inv_8",
                                            "corner": "tt_025C_1v80"}


@cache
def driver(kit):
    drv = Driver.from_json(json.loads((CASES / f"{kit}__inv_8.json").read_text()))
    for edge in EDGES:
        prepare(drv, edge, SLEWS)
    return drv


def wireless(load):
    return Pi(1e-6, 0.2 * load, 0.3 * load, 0.5 * load)


# SOURCE AGAINST THE DRIVER

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edge", EDGES)
def test_wireless_pi_matches_driver(kit, edge):
    drv = driver(kit)
    slews, loads = np.meshgrid(SLEWS, LOADS, indexing="ij")
    delays, _ = drv.predict(edge, slews.ravel(), loads.ravel())
    for slew, load, delay in zip(slews.ravel(), loads.ravel(), delays):
        th = thevenin(drv, edge, slew, wireless(load), net="wireless")
        crossing = th.t0 + near_end_time(0.5, th.ramp, th.rd, wireless(load))
        assert abs(crossing - delay) <= 2e-12, (slew, load, crossing, delay)
        assert th.ceff == pytest.approx(load, rel=1e-3)


def test_rd_is_the_drivers():
    drv = driver("sky130_fd_sc_hd")
    assert thevenin(drv, "rise", 400e-12, GLOBAL).rd == pytest.approx(drv.rd("rise", 400e-12), rel=1e-9)


# From 4da4be0's acxpi/driver/thevenin.py, before the move, with the surface past the
# rails of this commit's form.py: driver(kit).thevenin(edge, slew, GLOBAL, net="global").
BEFORE_MOVE = {     # (kit, edge, slew): (rd ohm, t0 s, ramp s, ceff F)
    ("sky130_fd_sc_hdll", "rise", 10e-12): (860.4412889946028, -2.9215234967351646e-11, 2.155831923274174e-10, 2.6239749443843994e-13),
    ("sky130_fd_sc_hdll", "rise", 400e-12): (862.0392298074152, 1.3894197139144065e-10, 2.450445488152349e-10, 2.620766146091302e-13),
    ("sky130_fd_sc_hdll", "fall", 10e-12): (423.4650303035414, 4.032480753310132e-11, 0.0, 2.309463537872067e-13),
    ("sky130_fd_sc_hdll", "fall", 400e-12): (423.19672116966245, 6.384370198107262e-11, 2.2991490089332326e-10, 2.5139548751389934e-13),
    ("sky130_fd_sc_hd", "rise", 10e-12): (918.1966083828762, -3.683231786092387e-11, 2.388168204635536e-10, 2.64054731243478e-13),
    ("sky130_fd_sc_hd", "rise", 400e-12): (919.7391558464724, 1.2847898966099766e-10, 2.6442828129934433e-10, 2.637800926890245e-13),
    ("sky130_fd_sc_hd", "fall", 10e-12): (395.97724242357253, 3.691763373365492e-11, 0.0, 2.2638190279517766e-13),
    ("sky130_fd_sc_hd", "fall", 400e-12): (396.1640041171326, 4.435105446884598e-11, 2.418434111139936e-10, 2.529358065294156e-13),
}


@pytest.mark.parametrize("key", BEFORE_MOVE, ids=lambda k: f"{k[0]}-{k[1]}-{k[2] * 1e12:g}")
def test_the_moved_source_is_the_one_before_the_move(key):
    kit, edge, slew = key
    th = thevenin(driver(kit), edge, slew, GLOBAL, net="global")
    rd, t0, ramp, ceff = BEFORE_MOVE[key]
    assert (th.rd, th.t0, th.ramp, th.ceff) == pytest.approx((rd, t0, ramp, ceff), rel=1e-6, abs=0)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("edge", EDGES)
def test_global_pi_shields(kit, edge):
    th = thevenin(driver(kit), edge, 10e-12, GLOBAL, net="global")
    c1 = (GLOBAL.cg + GLOBAL.cc) / 2
    total = 2 * c1 + GLOBAL.cl
    assert c1 <= th.ceff <= total
    assert th.ceff < 0.95 * total


# LIMITS

def test_iteration_limit():
    drv = driver("sky130_fd_sc_hd")
    th = thevenin(drv, "fall", 10e-12, GLOBAL, net="global")
    assert th.iterations > 1
    assert thevenin(drv, "fall", 10e-12, GLOBAL, net="global", limit=th.iterations) == th
    with pytest.raises(TheveninError, match=r"inv_8 fall slew 10 ps net global: .* 1 round "):
        thevenin(drv, "fall", 10e-12, GLOBAL, net="global", limit=1)
    with pytest.raises(TheveninError, match=f"settle in {th.iterations - 1} round"):
        thevenin(drv, "fall", 10e-12, GLOBAL, net="global", limit=th.iterations - 1)


def test_load_grid_end():
    drv = driver("sky130_fd_sc_hd")
    thevenin(drv, "rise", 10e-12, wireless(0.999 * LOAD_GRID[-1]))
    with pytest.raises(TheveninError, match="beyond the load grid"):
        thevenin(drv, "rise", 10e-12, wireless(1.001 * LOAD_GRID[-1]))


@pytest.mark.parametrize("edge, slew", [("Rise", 10e-12), ("", 10e-12), ("up", 10e-12),
                                        ("rise", -10e-12), ("rise", 0.0), ("rise", math.nan)])
def test_bad_edge_or_slew_refused(edge, slew):
    with pytest.raises(TheveninError, match="inv_8"):
        thevenin(driver("sky130_fd_sc_hd"), edge, slew, GLOBAL)


# NEAR END AGAINST INTEGRATION

@pytest.mark.parametrize("ramp", [0.0, 150e-12])
def test_near_end_against_integration(ramp):
    rd, pi = 900.0, GLOBAL
    c1 = (pi.cg + pi.cc) / 2
    c2 = c1 + pi.cl

    def source(t):
        return 1.0 if ramp == 0 else min(max(t / ramp, 0.0), 1.0)

    def rates(t, v):
        wire = (v[0] - v[1]) / pi.r
        return [((source(t) - v[0]) / rd - wire) / c1, wire / c2]

    def half(t, v):
        return v[0] - 0.5

    half.terminal = True
    run = solve_ivp(rates, (0, 5e-9), [0.0, 0.0], method="Radau", events=half,
                    rtol=1e-10, atol=1e-13, max_step=0.5e-12)
    assert abs(near_end_time(0.5, ramp, rd, pi) - run.t_events[0][0]) <= 0.1e-12


def held_line_run(ramp, rd, rn, pi, stop, events=None):
    # nodes: victim near, victim far, other near, other far; the other line behind rn
    k = pi.cc / 2
    c1 = pi.cg / 2 + k
    c2 = c1 + pi.cl
    cap = np.array([[c1, 0, -k, 0], [0, c2, 0, -k], [-k, 0, c1, 0], [0, -k, 0, c2]])

    def source(t):
        return 1.0 if ramp == 0 else min(max(t / ramp, 0.0), 1.0)

    def rates(t, v):
        wire_v, wire_a = (v[0] - v[1]) / pi.r, (v[2] - v[3]) / pi.r
        current = [(source(t) - v[0]) / rd - wire_v, wire_v, -v[2] / rn - wire_a, wire_a]
        return np.linalg.solve(cap, current)

    return solve_ivp(rates, (0, stop), [0.0] * 4, method="Radau", events=events,
                     rtol=1e-10, atol=1e-13, max_step=0.5e-12)


@pytest.mark.parametrize("ramp", [0.0, 150e-12])
def test_near_end_with_a_held_neighbour_against_integration(ramp):
    rd, rn, pi = 420.0, 600.0, GLOBAL

    def half(t, v):
        return v[0] - 0.5

    half.terminal = True
    run = held_line_run(ramp, rd, rn, pi, 5e-9, half)
    held = near_end_time(0.5, ramp, rd, pi, neighbour=rn)
    assert abs(held - run.t_events[0][0]) <= 0.1e-12
    # a neighbour that gives way makes the near end faster than a grounded coupling
    assert held < 0.9 * near_end_time(0.5, ramp, rd, pi)


@pytest.mark.parametrize("ramp", [0.0, 150e-12])
def test_held_line_peak_against_integration(ramp):
    rd, rn, pi = 420.0, 600.0, GLOBAL
    run = held_line_run(ramp, rd, rn, pi, 3e-9)
    assert neighbour_peak(ramp, rd, pi, rn) == pytest.approx(run.y[2].max(), abs=2e-4)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("state", ["low", "high"])
def test_chord_hold_by_hand_and_at_small_excursions(kit, state):
    drv = driver(kit)
    v = drv.vdd
    # the input level that holds the output there, and the current read off the surface
    vin = v if (state == "low") == drv.rising_input["fall"] else 0.0
    vout = 0.3 * v if state == "low" else 0.7 * v
    current = drv.surface.current(np.array([vin]), np.array([vout]))[0]
    assert drv.chord(state, 0.3 * v) == pytest.approx(abs(0.3 * v / current), rel=1e-12)
    assert drv.chord(state, 1e-4 * v) == pytest.approx(drv.hold(state), rel=0.02)
    assert drv.chord(state, 0.3 * v) > drv.hold(state)


@pytest.mark.parametrize("state, excursion", [("mid", 0.5), ("low", 0.0), ("high", -0.1),
                                              ("low", 1.8)])
def test_chord_hold_refuses(state, excursion):
    with pytest.raises(TheveninError):
        driver("sky130_fd_sc_hd").chord(state, excursion)


def test_neighbour_lowers_ceff():
    drv = driver("sky130_fd_sc_hd")
    grounded = thevenin(drv, "fall", 10e-12, GLOBAL, net="global")
    held = thevenin(drv, "fall", 10e-12, GLOBAL, net="global", neighbour=drv.hold("high"))
    assert held.ceff < 0.7 * grounded.ceff


# DRIVER RECORDS

def test_missing_record_refused(tmp_path):
    with pytest.raises(KitError, match=r"inv_8\.json: no driver record; run `acxpi run` first"):
        load("sky130_fd_sc_hd", "inv_8", "tt_025C_1v80", root=tmp_path)


@pytest.mark.parametrize("text", ["", "{", '{"report": {}}', '{"report": {}, "driver": {}}'])
def test_garbled_record_refused(tmp_path, text):
    path = tmp_path / "drivers" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "inv_8.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(KitError, match=r"inv_8\.json: .*; run `acxpi run` first"):
        load("sky130_fd_sc_hd", "inv_8", "tt_025C_1v80", root=tmp_path)


@pytest.mark.parametrize("report, message", [
    ({"kit": "sky130_fd_sc_hd", "cell": "inv_8", "corner": "tt_025C_1v80"}, "without deck"),
    ({**REPORT, "cell": "inv_4"}, "record of sky130_fd_sc_hd inv_4 tt_025C_1v80"),
])
def test_record_of_other_content_refused(tmp_path, report, message):
    path = tmp_path / "drivers" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "inv_8.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"report": report, "driver": driver("sky130_fd_sc_hd").to_json()}))
    with pytest.raises(KitError, match=message):
        load("sky130_fd_sc_hd", "inv_8", "tt_025C_1v80", root=tmp_path)
    path.write_text(json.dumps({"report": REPORT, "driver": driver("sky130_fd_sc_hd").to_json()}))
    assert load("sky130_fd_sc_hd", "inv_8", "tt_025C_1v80", root=tmp_path).report == REPORT


@pytest.mark.parametrize("edge", EDGES)
def test_load_splines_off_the_grid_and_in_the_last_interval(edge):
    from acxpi.coupled.thevenin import _curve
    drv = driver("sky130_fd_sc_hdll")
    loads = [7.3e-15, 83e-15, 1.8e-12]
    assert not any(np.isclose(load, LOAD_GRID, rtol=1e-3, atol=0).any() for load in loads)
    assert LOAD_GRID[-2] < loads[-1] < LOAD_GRID[-1]
    for slew in SLEWS:
        curve = _curve(drv, edge, slew)
        delay, out_slew = drv.predict(edge, [slew] * len(loads), loads)
        for load, d, s in zip(loads, delay, out_slew):
            assert abs(curve.mid(load) - d) <= max(0.002 * d, 0.1e-12), (slew, load)
            assert abs(curve.slew(load) - s) <= max(0.002 * s, 0.1e-12), (slew, load)


# RAMP CLAMPED TO A STEP

@pytest.mark.parametrize("key", BEFORE_MOVE, ids=lambda k: f"{k[0]}-{k[1]}-{k[2] * 1e12:g}")
def test_a_step_is_recorded_as_clamped(key):
    kit, edge, slew = key
    th = thevenin(driver(kit), edge, slew, GLOBAL, net="global")
    assert th.clamped == (th.ramp == 0)
    assert th.step == pytest.approx(math.log(4) * th.rd * th.ceff, rel=1e-12)
    assert (th.slew <= th.step) == th.clamped


@pytest.mark.parametrize("share, clamped", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_clamp_just_past_the_steps_own_slew(monkeypatch, share, clamped):
    # a driver whose output 20-80 % into any load is `share` of a step's behind rd C
    rd = 400.0
    curve = thevenin_module._Curve(rd, CubicSpline(LOAD_GRID, 20e-12 + math.log(2) * rd * LOAD_GRID),
                                   CubicSpline(LOAD_GRID, share * math.log(4) * rd * LOAD_GRID))
    monkeypatch.setattr(thevenin_module, "_curve", lambda *_: curve)
    th = thevenin(driver("sky130_fd_sc_hd"), "fall", 10e-12, GLOBAL, net="global")
    assert th.clamped is clamped
    assert th.slew / th.step == pytest.approx(share, rel=1e-9)
    # Every ramp up to 0.4642 rd Ceff has a step's 20-80 %, as both points fall after its
    # end, so just past the clamp the fit jumps from no ramp to that length.
    if clamped:
        assert th.ramp == 0
    else:
        assert 0.4642 <= th.ramp / (rd * th.ceff) <= 0.47


def _moved(ramp, rd, pi, neighbour=None):
    return thevenin_module._match(near_end_time(0.5, ramp, rd, pi, neighbour), ramp, rd)


@pytest.mark.parametrize("neighbour", [None, 700.0])
def test_rounds_alternating_across_the_clamp_settle_on_its_edge(monkeypatch, neighbour):
    # A driver whose 20-80 % falls below the step's as the load grows, crossing it at a
    # Ceff between the two that a step and the longest step-like ramp give back: each side
    # sends the next round to the other.
    rd, longest = 400.0, thevenin_module._longest_step_like()
    step_ceff = _moved(0.0, rd, GLOBAL, neighbour)
    ramp_ceff = _moved(longest * rd * step_ceff, rd, GLOBAL, neighbour)
    assert ramp_ceff > step_ceff
    edge = (step_ceff + ramp_ceff) / 2
    curve = thevenin_module._Curve(
        rd, CubicSpline(LOAD_GRID, 20e-12 + math.log(2) * rd * LOAD_GRID),
        CubicSpline(LOAD_GRID, math.log(4) * rd * LOAD_GRID * (1 - 0.05 * (LOAD_GRID - edge) / edge)))
    monkeypatch.setattr(thevenin_module, "_curve", lambda *_: curve)
    th = thevenin(driver("sky130_fd_sc_hd"), "fall", 10e-12, GLOBAL, net="global",
                  neighbour=neighbour)
    assert th.on_clamp and not th.clamped
    assert th.ceff == pytest.approx(edge, rel=1e-6)
    assert th.slew == pytest.approx(th.step, rel=1e-6)
    assert 0 < th.ramp < longest * rd * th.ceff
    assert _moved(th.ramp, rd, GLOBAL, neighbour) == pytest.approx(th.ceff, rel=1e-9)


def test_a_source_off_the_clamp_is_not_on_its_edge():
    th = thevenin(driver("sky130_fd_sc_hd"), "rise", 400e-12, GLOBAL, net="global")
    assert not th.on_clamp
