import math
from functools import cache

import numpy as np
import pytest

from acxpi.coupled import noise
from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.integrate import Inputs, rest
from acxpi.coupled.model import SETTLE, START, Lane, Outcome
from test_integrate import model, wire

FAST, SLOW = 10e-12, 500e-12
SCALED = 6.0
EDGE = {"low": "rise", "high": "fall"}      # the aggressor edge that pushes each held victim off
PAST = {"high": "rise", "low": "fall"}      # and the one that pushes it past its own rail
OTHER = {"low": "high", "high": "low"}
# Model against BDF2, share of VDD. The model's 2 ps step samples the local net's sharp
# 10 ps peak up to 0.0004 VDD below its own value at 0.25 ps.
BOUND = 0.0005


def drawn(name):
    w = wire(name)
    return w.cc / w.cg


# SECOND SIMULATION: BDF2 ON EVERY NODE, FAR-END EXTREMES


def extremes(networks, surface, victim, aggressor, stop, step):
    """Fixed-step BDF2 of the whole nodal system of each lane's network (all of one size),
    Newton on every node, the surface at each near end as in the tables' form. Returns per
    lane the victim far end's rest level, highest and lowest value (V), their times (s),
    and the victim near end at the far end's highest and lowest."""
    G = np.array([network.matrices[0] for network in networks])
    C = np.array([network.matrices[1] for network in networks])
    network = networks[0]
    n, lanes = network.nodes, len(victim.start)
    ports = [network.node(0, "near"), network.node(1, "near")]
    far = network.node(0, "far")
    fixed = np.array([network.near for network in networks])
    before = np.c_[victim.before, aggressor.before]
    delta = np.c_[victim.after, aggressor.after] - before
    start = np.c_[victim.start, aggressor.start]
    length = np.maximum(np.c_[victim.length, aggressor.length], 1e-30)

    def vin(t):
        return before + delta * np.clip((t - start) / length, 0, 1)

    x = np.repeat(rest(surface, vin(0.0)), network.sections + 1, axis=1)
    x_old = x.copy()
    level = x[:, far].copy()
    high, low = level.copy(), level.copy()
    high_at, low_at = np.zeros(lanes), np.zeros(lanes)
    near_high, near_low = x[:, ports[0]].copy(), x[:, ports[0]].copy()
    for k in range(1, int(round(stop / step)) + 1):
        t = k * step
        v_now, slope = vin(t), (vin(t) - vin(t - step)) / step
        a = 1.0 if k == 1 else 1.5                      # backward Euler for the first step
        history = x if k == 1 else 2 * x - 0.5 * x_old
        guess = x.copy() if k == 1 else 2 * x - x_old
        for _ in range(30):
            xdot = (a * guess - history) / step
            z, zdot = guess[:, ports], xdot[:, ports]
            i, cs_, cm = surface.terms(v_now, z)
            i2 = surface.terms(v_now, z + 1e-6)[0]
            u = i + cm * slope - (cs_ + cm - fixed) * zdot
            residual = np.einsum("ln,lnm->lm", xdot, C) + np.einsum("ln,lnm->lm", guess, G)
            residual[:, ports] -= u
            jac = a / step * C + G
            for col, node in enumerate(ports):
                jac[:, node, node] += -(i2[:, col] - i[:, col]) / 1e-6 \
                    + (cs_[:, col] + cm[:, col] - fixed[:, col]) * a / step
            move = np.linalg.solve(jac, residual[..., None])[..., 0]
            guess = guess - move
            if np.abs(move).max() < 1e-9:
                break
        else:
            raise AssertionError(f"BDF2: Newton did not settle at {t * 1e12:.1f} ps")
        up, down = guess[:, far] > high, guess[:, far] < low
        high = np.where(up, guess[:, far], high)
        high_at = np.where(up, t, high_at)
        near_high = np.where(up, guess[:, ports[0]], near_high)
        low = np.where(down, guess[:, far], low)
        low_at = np.where(down, t, low_at)
        near_low = np.where(down, guess[:, ports[0]], near_low)
        x_old, x = x, guess
    return level, high, low, high_at, low_at, near_high, near_low


def quiet_lanes(m, cases):
    """Noise lanes of (held level, aggressor edge, slew, ratio) cases as the tables run
    them, and their BDF2 inputs."""
    settle = m.settle_times({(edge, slew, held, ratio) for held, edge, slew, ratio in cases})
    lanes = [Lane(None, aggressor=edge, aggressor_slew=slew, victim_held=held, ratio=ratio,
                  stop=slew / 0.6 + SETTLE * settle[(edge, slew, held, ratio)], settle=False)
             for held, edge, slew, ratio in cases]
    held = np.array([m.levels(None, lane.victim_held)[0] for lane in lanes])
    victim = Inputs(held, held, np.full(len(lanes), START), np.zeros(len(lanes)))
    aggressor = Inputs(*(np.array(v) for v in zip(*[
        (*m.levels(lane.aggressor), START, lane.aggressor_slew / 0.6) for lane in lanes])))
    return lanes, victim, aggressor, settle


def cases(name):
    """Every noise case of a net: both states at both slews, drawn and scaled, and on
    the global net the two pushed past their rails."""
    found = [(held, EDGE[held], slew, ratio) for ratio in (drawn(name), SCALED)
             for held in EDGE for slew in (FAST, SLOW)]
    if name == "global":
        found += [(held, PAST[held], FAST, SCALED) for held in PAST]
    return found


@cache
def second(name):
    """{case: BDF2 figures} of every case of a net, in one batch at a quarter of the
    model's step."""
    m = model(name)
    lanes, victim, aggressor, settle = quiet_lanes(m, cases(name))
    networks = [m.network(None, lane.aggressor, lane.ratio) for lane in lanes]
    stop = START + max(slew / 0.6 + settle[(edge, slew, held, ratio)]
                       for held, edge, slew, ratio in cases(name))
    found = extremes(networks, m.driver.surface, victim, aggressor, stop, m.step / 4)
    return {case: [part[k] for part in found] + [stop] for k, case in enumerate(cases(name))}


def excursion(held, level, high, low, vdd):
    """The far end's excursion off its rest level away from the held rail, share of VDD."""
    return (high - level if held == "low" else level - low) / vdd


def past(held, level, high, low, vdd):
    """The far end's excursion off its rest level past the held rail, share of VDD."""
    return excursion(OTHER[held], level, high, low, vdd)


# MODEL PEAKS AGAINST BDF2
@pytest.mark.parametrize("name", ["local", "global"])
@pytest.mark.parametrize("scaled", [False, True])
def test_model_peaks_against_bdf2(name, scaled):
    m = model(name)
    ratio = SCALED if scaled else drawn(name)
    items = [(held, slew, ratio) for held in EDGE for slew in (FAST, SLOW)]
    modal = np.array(noise.model_peaks(m, items))
    reference = []
    for held, slew, _ in items:
        level, high, low, high_at, low_at, _, _, stop = second(name)[(held, EDGE[held], slew, ratio)]
        # the BDF2 run is shorter than the model's, so its peak must lie well inside it
        assert (high_at if held == "low" else low_at) < 0.9 * stop
        reference.append(excursion(held, level, high, low, m.vdd))
    assert np.all(np.abs(modal - reference) < BOUND), (modal, modal - reference)


def test_a_swapped_state_or_edge_misses_bdf2():
    m = model("global")
    figures = second("global")
    for held, value in zip(EDGE, noise.model_peaks(m, [(held, FAST, SCALED) for held in EDGE])):
        state = excursion(OTHER[held], *figures[(OTHER[held], EDGE[OTHER[held]], FAST, SCALED)][:3],
                          m.vdd)
        edge = excursion(held, *figures[(held, PAST[held], FAST, SCALED)][:3], m.vdd)
        assert abs(value - state) > BOUND and abs(value - edge) > BOUND, (held, value, state, edge)


# PAST THE RAIL
def run_past_rail(m, held):
    lanes, _, _, _ = quiet_lanes(m, [(held, PAST[held], FAST, SCALED)])
    return m.run(lanes)[0]


@pytest.mark.parametrize("held", ["high", "low"])
def test_far_end_passes_the_rail_as_in_bdf2(held):
    m = model("global")
    found = run_past_rail(m, held)
    rail = {"high": m.vdd, "low": 0.0}[held]
    beyond = found.high - rail if held == "high" else rail - found.low
    assert beyond > 0.1, (found.high, found.low)

    level, high, low, *_ = second("global")[(held, PAST[held], FAST, SCALED)]
    modal = past(held, found.rest, found.high, found.low, m.vdd)
    reference = past(held, level, high, low, m.vdd)
    assert abs(modal - reference) < BOUND, (modal, reference)


@pytest.mark.parametrize("held", ["high", "low"])
def test_surface_restores_past_the_rail(held):
    m = model("global")
    *_, near_high, near_low, _ = second("global")[(held, PAST[held], FAST, SCALED)]
    vin = np.array([m.levels(None, held)[0]])
    rail, sense = {"high": (m.vdd, 1.0), "low": (0.0, -1.0)}[held]
    near = near_high if held == "high" else near_low
    distance = (near - rail) * sense
    assert distance > 0.1, near

    beyond = float(m.driver.surface.current(vin, np.array([near]))[0])
    inside = float(m.driver.surface.current(vin, np.array([rail - sense * distance]))[0])
    # past the rail the current flows back toward it, and the exchanged channel's gate
    # drive makes it stronger than the current the same distance inside
    assert beyond * sense < 0 < inside * sense, (beyond, inside)
    assert abs(beyond) > abs(inside), (beyond, inside)


@pytest.mark.parametrize("held", ["high", "low"])
def test_surface_clamped_past_the_rail_misses_bdf2(monkeypatch, held):
    m = model("global")
    surface = m.driver.surface
    true_terms = surface.terms
    rail, sense = {"high": (m.vdd, 1.0), "low": (0.0, -1.0)}[held]

    # The clamp acts past the victim's rail alone and 1 mV beyond it, because the rising or
    # falling aggressor first dips past its other rail by its Miller charge, and the rest
    # level's Newton steps just past the rail.
    def clamped(vi, vo):
        current, cs, cm = true_terms(vi, vo)
        return np.where((np.asarray(vo) - rail) * sense > 1e-3, 0.0, current), cs, cm

    level, high, low, *_ = second("global")[(held, PAST[held], FAST, SCALED)]
    reference = past(held, level, high, low, m.vdd)
    monkeypatch.setattr(surface, "terms", clamped)
    found = run_past_rail(m, held)
    modal = past(held, found.rest, found.high, found.low, m.vdd)
    assert abs(modal - reference) > BOUND, (modal, reference)


# RATIO AXIS
@pytest.mark.parametrize("value, axis", [
    (0.5, [0.1, 0.3, 0.5, 1.0, 2.0, 3.0, 6.0]),
    (2.0, [0.1, 0.3, 1.0, 2.0, 3.0, 6.0]),
    (5.999999, [0.1, 0.3, 1.0, 2.0, 3.0, 5.999999, 6.0]),
    (6.0, [0.1, 0.3, 1.0, 2.0, 3.0, 6.0, 9.0]),
    (8.0, [0.1, 0.3, 1.0, 2.0, 3.0, 6.0, 8.0, 12.0]),
    (0.05, [0.05, 0.1, 0.3, 1.0, 2.0, 3.0, 6.0]),
])
def test_ratio_axis_holds_the_drawn_ratio(value, axis):
    assert noise.ratio_axis(value) == axis


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, None, "4.0"])
def test_ratio_axis_refuses(value):
    with pytest.raises(CoupledError, match="drawn Cc/Cg"):
        noise.ratio_axis(value)


@pytest.mark.parametrize("state", ["low", "high"])
def test_peak_grows_with_the_ratio(state):
    axis = noise.ratio_axis(drawn("global"))
    values = noise.model_peaks(model("global"), [(state, FAST, r) for r in axis])
    assert np.all(np.diff(values) > 0), dict(zip(axis, values))


# PEAK
def test_peak_takes_the_edge_of_its_state():
    assert noise.peak("low", 0.1, 0.5, -0.2, 2.0) == pytest.approx(0.2)
    assert noise.peak("high", 0.1, 0.5, -0.2, 2.0) == pytest.approx(0.15)
    assert noise.peak("low", 1.7, 1.75, 1.3, 2.0) == pytest.approx(0.025)
    assert noise.peak("high", 1.7, 1.75, 1.3, 2.0) == pytest.approx(0.2)


@pytest.mark.parametrize("state", ["rise", "", None, "LOW"])
def test_peak_refuses_a_bad_state(state):
    with pytest.raises(CoupledError, match="victim state"):
        noise.peak(state, 0.0, 0.1, 0.0, 1.8)


@pytest.mark.parametrize("item", [("mid", FAST, 1.0), ("low", 0.0, 1.0), ("high", math.nan, 1.0),
                                  ("low", FAST, -0.5), ("high", FAST, math.nan)])
def test_model_peaks_refuses_a_bad_point(item):
    with pytest.raises(CoupledError, match="refused"):
        noise.model_peaks(model("local"), [item])


def test_model_peaks_refuses_a_run_without_peak(monkeypatch):
    m = model("local")
    monkeypatch.setattr(m, "run", lambda lanes: [Outcome(*[math.nan] * 7) for _ in lanes])
    monkeypatch.setattr(m, "settle_times", lambda keys: {key: 1e-10 for key in keys})
    with pytest.raises(CoupledError, match="no peak"):
        noise.model_peaks(m, [("low", FAST, 1.0)])


@pytest.mark.parametrize("name", ["local", "global"])
def test_the_sections_hold_at_the_ends_of_the_ratio_axis(name):
    # N is chosen at the drawn ratio; doubling it must still move no corner of the axis by
    # the rule's share
    axis = noise.ratio_axis(drawn(name))
    items = [(state, FAST, r) for state in ("low", "high") for r in (axis[0], axis[-1])]
    base = model(name)
    finer = model(name, sections=2 * base.sections)
    for item, a, b in zip(items, noise.model_peaks(base, items), noise.model_peaks(finer, items)):
        assert abs(a - b) < 0.005 * b, (item, a, b)


def test_uncoupled_lines_settle_the_section_rule():
    # the coupling-lumped fault leaves no noise at any N, which must not stall the rule
    from acxpi.coupled import model as cs
    from acxpi.coupled.network import Wire
    w = wire("global")
    count, tried = cs.choose_sections(
        lambda n: cs.Model(model("global").driver, Wire(w.r, w.cg, 0.0, w.parallel),
                           {"rise": 18e-15, "fall": 18e-15}, n, cs.STEP["global"]))
    assert all(abs(f) < cs.STILL for _, figures in tried for f in figures[2:])
    assert count <= 8
    assert cs.close_enough([1.0, 1.0, 0.0, 2e-7], [1.0, 1.0, 0.0, 9e-7])
    assert not cs.close_enough([1.0, 1.0, 0.0, 2e-7], [1.0, 1.0, 0.0, 1.3e-6])
    assert not cs.close_enough([1.0, 1.0, 0.1, 0.1], [1.0, 1.0, 0.1, 0.1006])
