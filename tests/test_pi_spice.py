import math

import pytest

from acxpi.coupled import pispice
from acxpi.coupled.circuit import CoupledError, Pi, Ramp
from acxpi.coupled.pispice import PiPoint, run_pi
from acxpi.spice import SpiceError
from acxpi.spice.runner import parse_log

PS = 1e-12
FF = 1e-15
GLOBAL = Pi(313, 51.65 * FF, 216.62 * FF, 16.45 * FF)
QUIET = Ramp(0, 0, 0)


def quiet_log(*_):
    pass


def single_rc(t, ramp, tau):
    """Unit ramp from 0 to ramp.swing behind one RC of time constant tau."""
    x = t - ramp.start
    if x <= 0:
        return 0.0
    if x <= ramp.length:
        v = (x - tau * (1 - math.exp(-x / tau))) / ramp.length
    else:
        v = 1 - tau / ramp.length * math.exp(-x / tau) * (math.exp(ramp.length / tau) - 1)
    return ramp.swing * v


def single_rc_half(ramp, tau):
    low, high = ramp.start, ramp.start + ramp.length + 20 * tau
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(single_rc(middle, ramp, tau)) < 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# one RC: cc = 0, r of 1 mohm, tau = rv (cg + cl) = 1000 x 50 fF
RC_PI = Pi(1e-3, 40 * FF, 0, 10 * FF)
TAU = 1000 * 50 * FF
SAMPLES = (60 * PS, 150 * PS, 400 * PS)


def rc_point(name, victim, aggressor):
    return PiPoint(name, RC_PI, 1000, 500, victim, aggressor, 600 * PS, SAMPLES)


def assert_single_rc(result, victim):
    assert result["first"] == pytest.approx(single_rc_half(victim, TAU), abs=0.1 * PS)
    assert result["last"] == pytest.approx(result["first"], abs=1e-3 * PS)
    for index, t in enumerate(SAMPLES):
        assert result[f"v{index}"] == pytest.approx(single_rc(t, victim, TAU), abs=1e-4)


def test_rising_victim_is_one_rc(tmp_path):
    victim = Ramp(20 * PS, 80 * PS, 1)
    result = run_pi([rc_point("rise", victim, QUIET)], root=tmp_path, log=quiet_log)["rise"]
    assert_single_rc(result, victim)
    assert result["min"] == pytest.approx(0, abs=1e-9)
    assert result["max"] == pytest.approx(single_rc(600 * PS, victim, TAU), abs=1e-4)


def test_falling_victim_after_an_early_aggressor(tmp_path):
    # with cc = 0 the early aggressor only shifts the lead time, so the victim reads as one RC
    victim = Ramp(0, 80 * PS, -1)
    point = rc_point("fall", victim, Ramp(-50 * PS, 10 * PS, 1))
    assert pispice.lead(point) > 50 * PS
    result = run_pi([point], root=tmp_path, log=quiet_log)["fall"]
    assert_single_rc(result, victim)
    assert result["max"] == pytest.approx(0, abs=1e-9)


def test_coupled_point_moves_with_its_sources(tmp_path):
    # the same pair of edges, once with a negative aggressor start and once 100 ps later
    def point(name, shift, aggressor_start):
        return PiPoint(name, GLOBAL, 918, 396, Ramp(shift, 100 * PS, 1),
                       Ramp(shift + aggressor_start, 10 * PS, -1), 1000 * PS + shift,
                       (shift + 150 * PS, shift + 500 * PS))

    points = [point("early", 0, -30 * PS), point("late", 100 * PS, -30 * PS),
              point("bounce", 0, 300 * PS), point("bounce_late", 100 * PS, 300 * PS)]
    result = run_pi(points, root=tmp_path, log=quiet_log)
    for first, second in (("early", "late"), ("bounce", "bounce_late")):
        for label in ("first", "last"):
            assert result[second][label] - result[first][label] == pytest.approx(100 * PS,
                                                                                   abs=0.05 * PS)
        for label in ("max", "min", "v0", "v1"):
            assert result[second][label] == pytest.approx(result[first][label], abs=1e-4)

    # an aggressor before the victim edge pulls the far end below 0, a late one makes it
    # cross half the swing three times
    assert result["early"]["min"] < -0.1
    assert result["early"]["last"] == pytest.approx(result["early"]["first"], abs=1e-3 * PS)
    assert result["bounce"]["min"] == pytest.approx(0, abs=1e-9)
    assert result["bounce"]["last"] > result["bounce"]["first"] + 100 * PS


def test_falling_victim_crosses_three_times(tmp_path):
    point = PiPoint("bounce", GLOBAL, 918, 396, Ramp(0, 100 * PS, -1), Ramp(300 * PS, 10 * PS, 1),
                    1000 * PS)
    result = run_pi([point], root=tmp_path, log=quiet_log)["bounce"]
    assert result["last"] > result["first"] + 100 * PS
    assert result["max"] == pytest.approx(0, abs=1e-9)
    assert result["min"] < -0.5


def test_halved_step_moves_coupled_points_by_little(tmp_path, monkeypatch):
    times = (20 * PS, 50 * PS, 200 * PS, 600 * PS)
    points = [PiPoint("noise", GLOBAL, 918, 396, QUIET, Ramp(0, 10 * PS, 1), 1000 * PS, times),
              PiPoint("delay", GLOBAL, 918, 396, Ramp(0, 100 * PS, 1), Ramp(30 * PS, 10 * PS, -1),
                      1000 * PS, times)]
    coarse = run_pi(points, root=tmp_path, log=quiet_log)
    monkeypatch.setattr(pispice, "RAMP_STEPS", 2 * pispice.RAMP_STEPS)
    monkeypatch.setattr(pispice, "WINDOW_STEPS", 2 * pispice.WINDOW_STEPS)
    fine = run_pi(points, root=tmp_path, log=quiet_log)
    assert coarse["noise"]["max"] > 0.3
    assert set(coarse["delay"]) >= {"first", "last"}
    for name in coarse:
        assert coarse[name].keys() == fine[name].keys()
        for label, value in coarse[name].items():
            limit = 0.05 * PS if label in ("first", "last") else 1e-4
            assert value == pytest.approx(fine[name][label], abs=limit), (name, label)


def test_zero_coupling_among_coupled_points(tmp_path):
    rise = Ramp(20 * PS, 80 * PS, 1)
    coupled = Pi(1e-3, 40 * FF, 30 * FF, 10 * FF)
    points = [PiPoint("coupled", coupled, 1000, 500, QUIET, rise, 600 * PS, SAMPLES),
              PiPoint("apart", RC_PI, 1000, 500, QUIET, rise, 600 * PS, SAMPLES),
              rc_point("victim", rise, Ramp(0, 10 * PS, -1)),
              PiPoint("again", coupled, 1000, 500, QUIET, rise, 600 * PS, SAMPLES)]
    result = run_pi(points, root=tmp_path, log=quiet_log)
    assert result["coupled"]["max"] > 0.05
    assert result["again"] == result["coupled"]
    assert all(value == 0 for value in result["apart"].values())
    assert_single_rc(result["victim"], rise)


def test_missing_crossing_names_the_point(tmp_path):
    # the window ends before the far end reaches half the swing
    short = PiPoint("short", RC_PI, 1000, 500, Ramp(0, 80 * PS, 1), QUIET, 30 * PS)
    with pytest.raises(SpiceError, match="short"):
        run_pi([short], root=tmp_path, log=quiet_log)


def test_zero_length_ramp_is_refused():
    with pytest.raises(CoupledError, match="length 0.*finite"):
        rc_point("step", Ramp(0, 0, 1), QUIET)
    with pytest.raises(CoupledError, match="aggressor ramp has length 0"):
        rc_point("step", QUIET, Ramp(0, 0, -1))
    rc_point("short", Ramp(0, 1e-15, 1), QUIET)
    rc_point("quiet", QUIET, QUIET)


@pytest.mark.parametrize("change, message", [
    (dict(rv=0), "rv must be > 0"),
    (dict(ra=-1), "ra must be > 0"),
    (dict(stop=0), "stop must be > 0"),
    (dict(times=(601 * PS,)), "outside"),
    (dict(times=(-1e-18,)), "outside"),
    (dict(name="two words"), "not one word"),
    (dict(victim=Ramp(math.nan, 10 * PS, 1)), "not finite"),
])
def test_bad_point_is_refused(change, message):
    fields = dict(name="p", pi=RC_PI, rv=1000, ra=500, victim=Ramp(0, 10 * PS, 1),
                  aggressor=QUIET, stop=600 * PS, times=(0, 600 * PS))
    PiPoint(**fields)
    with pytest.raises(CoupledError, match=message):
        PiPoint(**{**fields, **change})


def test_deck_needs_distinct_points():
    point = rc_point("p", Ramp(0, 10 * PS, 1), QUIET)
    with pytest.raises(CoupledError, match="repeat"):
        pispice.pi_deck([point, point])
    with pytest.raises(CoupledError, match="no points"):
        pispice.pi_deck([])


def test_step_takes_the_tighter_count():
    short = rc_point("p", Ramp(0, 10 * PS, 1), Ramp(0, 400 * PS, 1))
    assert pispice.step(short) == pytest.approx(10 * PS / pispice.RAMP_STEPS)
    swapped = rc_point("p", Ramp(0, 400 * PS, 1), Ramp(0, 10 * PS, -1))
    assert pispice.step(swapped) == pytest.approx(10 * PS / pispice.RAMP_STEPS)
    long = rc_point("p", Ramp(0, 400 * PS, 1), Ramp(0, 0, 0))
    assert pispice.step(long) == pytest.approx(600 * PS / pispice.WINDOW_STEPS)


def test_garbled_log_is_refused():
    log = ("ACXPI begin p\nACXPI meas p vf max 0.97\nACXPI meas p vf min 0.0.1\n"
           "ACXPI end p\n")
    with pytest.raises(SpiceError, match="point p.*min"):
        parse_log(log, "pi", ["p"])
    with pytest.raises(SpiceError, match="never ended"):
        parse_log("ACXPI begin p\nACXPI meas p vf max 0.97\n", "pi", ["p"])
