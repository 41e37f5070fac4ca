import json
from functools import cache
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from acxpi.coupled import integrate, model as cs
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.integrate import Driven, Inputs, Watch, rest
from acxpi.coupled.model import Lane, Model
from acxpi.coupled.network import Network, Wire
from acxpi.coupled.pair import Pair, delay
from acxpi.driver import Driver
from acxpi.kit import load_study, process_data

CASES = Path(__file__).resolve().parent / "cases" / "drivers"
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
PIN = 18e-15        # F, about the inv_8 pin


@cache
def driver(kit="sky130_fd_sc_hdll"):
    return Driver.from_json(json.loads((CASES / f"{kit}__inv_8.json").read_text()))


@cache
def wire(name):
    net = next(n for n in load_study("ci").nets if n.name == name)
    r, cg, cc = process_data(net, "nom", "sky130_fd_sc_hd").for_net(net)
    return Wire(r, cg, cc, net.parallel_um / net.length_um)


def model(name="global", kit="sky130_fd_sc_hdll", sections=None, step=None):
    count = sections or {"local": 1, "global": 4}[name]
    return Model(driver(kit), wire(name), {"rise": PIN, "fall": PIN}, count,
                 step or cs.STEP[name], f"{kit} inv_8 net {name}")


# table points of both nets: quiet, an opposite aggressor behind and ahead, a same one
LANES = [Lane("rise", 10e-12, stop=1.5e-9, aggressor_held="low"),
         Lane("fall", 200e-12, "rise", 50e-12, 60e-12, stop=1.5e-9),
         Lane("rise", 50e-12, "fall", 500e-12, -150e-12, stop=2e-9),
         Lane("fall", 25e-12, "fall", 20e-12, 10e-12, stop=1.5e-9)]


# SECOND SIMULATION: BDF2 ON EVERY NODE
def bdf2(network, surface, victim, aggressor, stop, step):
    """Fixed-step BDF2 of the whole nodal system C dx/dt + G x = port currents, Newton on
    every node; the surface at each near end as in the tables' form. Returns the victim
    far end's last 50 % crossing per lane, s."""
    G, C = network.matrices
    n, lanes = network.nodes, len(victim.start)
    ports = [network.node(0, "near"), network.node(1, "near")]
    far = network.node(0, "far")
    fixed = np.array(network.near)
    before = np.c_[victim.before, aggressor.before]
    delta = np.c_[victim.after, aggressor.after] - before
    start = np.c_[victim.start, aggressor.start]
    length = np.maximum(np.c_[victim.length, aggressor.length], 1e-30)

    def vin(t):
        return before + delta * np.clip((t - start) / length, 0, 1)

    x = np.repeat(rest(surface, vin(0.0)), network.sections + 1, axis=1)
    x_old = x.copy()
    last = np.full(lanes, np.nan)
    begin = victim.start
    for k in range(1, int(round(stop / step)) + 1):
        t = k * step
        v_now, slope = vin(t), (vin(t) - vin(t - step)) / step
        a, b = (1.0, 1.0) if k == 1 else (1.5, 0.5)     # backward Euler for the first step
        history = (x if k == 1 else 2 * x - 0.5 * x_old)
        guess = x.copy() if k == 1 else 2 * x - x_old
        for _ in range(30):
            xdot = (a * guess - history) / step
            z, zdot = guess[:, ports], xdot[:, ports]
            i, cs_, cm = surface.terms(v_now, z)
            i2 = surface.terms(v_now, z + 1e-6)[0]
            u = i + cm * slope - (cs_ + cm - fixed) * zdot
            residual = xdot @ C + guess @ G
            residual[:, ports] -= u
            jac = np.broadcast_to(a / step * C + G, (lanes, n, n)).copy()
            for col, node in enumerate(ports):
                jac[:, node, node] += -(i2[:, col] - i[:, col]) / 1e-6 \
                    + (cs_[:, col] + cm[:, col] - fixed[col]) * a / step
            move = np.linalg.solve(jac, residual[..., None])[..., 0]
            guess = guess - move
            if np.abs(move).max() < 1e-9:
                break
        s0, s1 = x[:, far] - surface.vdd / 2, guess[:, far] - surface.vdd / 2
        hit = ((s0 >= 0) != (s1 >= 0)) & (t > begin)
        last[hit] = (t - step + step * s0 / np.where(hit, s0 - s1, 1))[hit]
        x_old, x = x, guess
    return last


@pytest.mark.parametrize("name", ["local", "global"])
def test_modal_integration_against_bdf2(name):
    # Every lane sees the same network, because both receivers load alike on both edges.
    m = model(name)
    modal = np.array([o.last for o in m.run(LANES)])
    starts = np.array([lane.starts() for lane in LANES])
    network = m.network("rise", None)
    victim = Inputs(*(np.array(v) for v in zip(*[
        (*m.levels(lane.victim), lane.starts()[0], lane.victim_slew / 0.6) for lane in LANES])))
    aggressor = Inputs(*(np.array(v) for v in zip(*[
        (*m.levels(lane.aggressor, lane.aggressor_held), lane.starts()[1],
         lane.aggressor_slew / 0.6) for lane in LANES])))
    stop = max(max(lane.starts()) + lane.stop for lane in LANES)
    reference = bdf2(network, m.driver.surface, victim, aggressor, stop, m.step / 4)
    reference -= starts[:, 0] + victim.length / 2
    # within the step rule of the tables' form (0.1 ps)
    assert np.all(np.abs(modal - reference) < 0.1e-12), (modal - reference) * 1e12


@pytest.mark.parametrize("name", ["local", "global"])
def test_halving_the_step_moves_no_delay_by_more_than_a_tenth_ps(name):
    coarse = model(name).run(LANES)
    fine = model(name, step=cs.STEP[name] / 2).run(LANES)
    for lane, a, b in zip(LANES, coarse, fine):
        assert abs(a.first - b.first) < 0.1e-12 and abs(a.last - b.last) < 0.1e-12, lane


# A LINEAR RESISTOR IN PLACE OF EACH SURFACE
class Resistor:
    """An inverting driver as the paper's source: an ideal ramp VDD - vin behind r, no
    capacitance of its own."""

    def __init__(self, r, vdd=1.8):
        self.r, self.vdd, self.params = r, vdd, {"cs": 0.0, "cm": 0.0}

    def terms(self, vin, vout):
        vin, vout = np.broadcast_arrays(vin, vout)
        zero = np.zeros(vout.shape)
        return (self.vdd - vin - vout) / self.r, zero, zero

    def current(self, vin, vout):
        return self.terms(vin, vout)[0]


@pytest.mark.parametrize("alpha", [0, 1, -1])
def test_linear_resistor_matches_the_closed_form(alpha):
    r_drive, load, slew = 500.0, 16e-15, 50e-12
    w = wire("global")
    network = Network(w, 1, (load, load))
    driven = Driven(network, Resistor(r_drive), None, 1e-12)
    ramp = slew / 0.6
    moving = {1: (1.8, 0.0), -1: (0.0, 1.8), 0: (0.0, 0.0)}[alpha]
    victim = Inputs(np.array([1.8]), np.array([0.0]), np.array([20e-12]), np.array([ramp]))
    aggressor = Inputs(np.array([moving[0]]), np.array([moving[1]]), np.array([20e-12]),
                       np.array([ramp if alpha else 0.0]))
    watch = Watch(0.9, np.array([1.62]), np.array([1.0]), np.array([1.62 if alpha >= 0 else 0.18]),
                  np.array([float(alpha)]), np.array([False]), np.array([False]))
    found = driven.run(victim, aggressor, np.array([3e-9]), watch)
    modal = found.last[0] - (20e-12 + ramp / 2)

    pi = Pi(w.r, w.cg, w.cc, load)
    rising = Source(Ramp(0.0, ramp, 1), r_drive, r_drive, r_drive)
    other = {1: Source(Ramp(0.0, ramp, 1), r_drive, r_drive, r_drive),
             -1: Source(Ramp(0.0, ramp, -1), r_drive, r_drive, r_drive),
             0: Source.quiet(r_drive)}[alpha]
    closed = delay(Pair(pi, rising, other, "exact"), "last")
    assert modal == pytest.approx(closed, rel=0.005), (modal, closed)


# LIMITS
def test_newton_count_limit_refuses_the_point(monkeypatch):
    monkeypatch.setattr(integrate, "NEWTON", 1)
    with pytest.raises(CoupledError, match=r"sky130_fd_sc_hdll inv_8 net global: Newton did not "
                                           r"settle in 1 iterations at victim rise 10 ps.*offset"):
        model().run(LANES[:1])


def test_step_count_limit_refuses_the_lanes(monkeypatch):
    monkeypatch.setattr(integrate, "MAX_STEPS", 50)
    with pytest.raises(CoupledError, match="unfinished after 50 steps"):
        model().run(LANES[:1])


def test_mode_weights_series_and_closed_form_meet():
    h = 2e-12
    below = integrate.weights(np.array([0.999 * integrate.SERIES / h]), h)
    above = integrate.weights(np.array([1.001 * integrate.SERIES / h]), h)
    for a, b in zip(below, above):
        assert a[0] == pytest.approx(b[0], rel=1e-6)
    decay, phi1, phi2 = integrate.weights(np.array([0.0, 1e15]), h)
    assert phi1[0] == h and phi2[0] == h / 2
    assert phi1[1] == pytest.approx(1e-15) and phi2[1] == pytest.approx(1e-15 - 1e-30 / h)


# ALPHA
def test_alpha_picks_the_aggressors_edge():
    # On the global net a fast aggressor at zero offset speeds a same-direction victim and
    # slows an opposite one by far more than the bound, so a wrong sign shows.
    m = model()
    points = [cs.point("rise", kind, 50e-12, 10e-12)
              for kind in ("delay_quiet", "delay_same_zero_offset", "delay_opposite_zero_offset")]
    quiet, same, opposite = (value for value, _ in cs.evaluate(m, points))
    assert same < quiet - 20e-12 and opposite > quiet + 20e-12, (same, quiet, opposite)


# SECTIONS
def test_sections_stop_at_one_on_the_local_net():
    count, tried = cs.choose_sections(lambda n: model("local", sections=n))
    assert count == 1 and [n for n, _ in tried] == [1, 2]


def test_sections_double_on_the_global_net():
    count, tried = cs.choose_sections(lambda n: model("global", sections=n))
    assert count > 1
    figures = dict(tried)
    assert all(abs(b - a) < cs.SECTION_SHARE * abs(b) for a, b in zip(figures[count], figures[2 * count]))
    assert any(abs(b - a) >= cs.SECTION_SHARE * abs(b)
               for a, b in zip(figures[count // 2], figures[count]))


def test_sections_limit_refuses():
    with pytest.raises(CoupledError, match="sections: doubling still moves"):
        cs.choose_sections(lambda n: model("global", sections=n), limit=2)


# RECEIVERS
def test_receiver_surface_leaves_a_positive_ground_part():
    record = SimpleNamespace(driver=driver(), report={"pincap_F": {"A": {"rise": PIN, "fall": PIN}}})
    kind, ground = cs.receiver_loads(record, "surface")
    assert kind == "surface" and all(0 < ground[e] < PIN for e in ("rise", "fall"))
    with pytest.raises(CoupledError, match="receiver"):
        cs.receiver_loads(record, "nokind")


def test_rest_level_is_near_the_rail():
    surface = driver().surface
    level = rest(surface, np.array([[0.0, 1.8]]))
    assert level[0, 0] == pytest.approx(1.8, abs=0.01) and level[0, 1] == pytest.approx(0.0, abs=0.01)


# A LANE THAT TAKES THE FIRST CROSSING
@pytest.mark.parametrize("name", ["local", "global"])
def test_a_first_crossing_lane_ends_there_with_the_same_value(name):
    m = model(name)
    # a slow victim passes 90 % well over the 32 steps between two looks after its 50 %
    same = Lane("fall", 400e-12, "fall", 20e-12, 10e-12, stop=2e-9)
    full = m.run([same])[0]
    short = m.run([Lane(**{**same.__dict__, "first_only": True})])[0]
    assert short.first == full.first
    # it stops before the far end passes 90 %, which the full lane waits for
    assert np.isfinite(full.victim90) and not np.isfinite(short.victim90)
