import json
from pathlib import Path

import numpy as np
import pytest

from acxpi.coupled import integrate
from acxpi.coupled import model as cs
from acxpi.coupled.model import Lane
from acxpi.driver import form
from acxpi.driver.form import Surface, channel
from acxpi.reports import table_build

from test_integrate import LANES, driver, model

CASES = Path(__file__).resolve().parent / "cases" / "drivers"


# SURFACE
def _separate(surface, vi, vo):
    """The surface's terms with each network in its own call, as before the stacking."""
    p, v = surface.params, surface.vdd
    i_n, on_n, lin_n = channel(vi, vo, p, "n_", True)
    i_p, on_p, lin_p = channel(v - vi, v - vo, p, "p_", True)
    cm = p["cm"] * 1e-15 + 1e-15 * (p["cmn"] * on_n * lin_n + p["cmp"] * on_p * lin_p)
    cs = p["cs"] * 1e-15 + 1e-15 * (p["csn"] * on_n * lin_n + p["csp"] * on_p * lin_p)
    return i_p - i_n, cs, cm


@pytest.mark.parametrize("kit", ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"])
def test_stacked_surface_equals_each_network_alone(kit):
    surface = driver(kit).surface
    rng = np.random.default_rng(7)
    vi = rng.uniform(0.0, 1.8, (3, 5))
    vo = rng.uniform(-0.3, 2.1, (2, 3, 5))          # past both rails as well
    for got, want in zip(surface.terms(vi[None], vo), _separate(surface, vi[None], vo)):
        assert np.allclose(got, want, rtol=1e-12, atol=1e-24)


def test_stacked_surface_with_a_parameter_per_lane():
    surface = driver().surface
    params = dict(surface.params)
    params["n_vt"] = np.array([0.7, 0.8, 0.9])
    params["p_k"] = np.array([1e-3, 2e-3, 3e-3])
    lanes = Surface(surface.form, surface.vdd, params)
    vi, vo = np.array([0.2, 0.9, 1.6]), np.array([1.7, 0.9, 0.1])
    for got, want in zip(lanes.terms(vi, vo), _separate(lanes, vi, vo)):
        assert np.allclose(got, want, rtol=1e-12, atol=1e-24)
    # each lane as a surface of its own
    for k in range(3):
        own = Surface(surface.form, surface.vdd, {name: (value[k] if np.ndim(value) else value)
                                                  for name, value in params.items()})
        assert own.current(vi[k:k + 1], vo[k:k + 1])[0] == pytest.approx(lanes.current(vi, vo)[k],
                                                                         rel=1e-12)


def test_new_parameters_are_not_served_from_the_stack():
    surface = Surface.from_json(driver().surface.to_json())
    vi, vo = np.array([1.8]), np.array([0.9])
    first = surface.current(vi, vo)[0]
    surface.params = {**surface.params, "n_k": 2 * surface.params["n_k"]}
    assert surface.current(vi, vo)[0] != pytest.approx(first, rel=1e-3)


def test_a_parameter_set_in_place_is_not_served_from_the_stack():
    surface = Surface.from_json(driver().surface.to_json())
    surface.params = dict(surface.params)
    vi, vo = np.array([1.8]), np.array([0.9])
    first = surface.current(vi, vo)[0]
    surface.params["n_k"] = 2 * surface.params["n_k"]
    assert surface.current(vi, vo)[0] == pytest.approx(_separate(surface, vi, vo)[0][0], rel=1e-12)
    assert surface.current(vi, vo)[0] != pytest.approx(first, rel=1e-3)


def test_a_zero_drain_voltage_and_an_off_gate_give_zero_current():
    p = {name: value for name, value in driver().surface.params.items() if name.startswith("n_")}
    with np.errstate(divide="raise", invalid="raise"):
        current = form.device(np.array([1.8, -40.0]), np.array([0.0, 0.5]), p, "n_")
    assert current[0] == 0.0
    assert 0.0 <= current[1] < 1e-15


# NEWTON AND THE LANE PRODUCTS
def test_lanes_in_a_large_batch_match_each_lane_alone():
    # more lanes than integrate.FEW, so the batch takes the block products and Newton lets
    # settled lanes go at different iterations
    m = model("global")
    lanes = [Lane(lane.victim, lane.victim_slew, lane.aggressor, lane.aggressor_slew,
                  lane.offset + k * 1e-12, lane.stop, aggressor_held=lane.aggressor_held)
             for k in range(40) for lane in LANES]
    assert len(lanes) > integrate.FEW
    together = m.run(lanes)
    for index in (0, 1, 2, 3, 121, 158):
        alone = m.run([lanes[index]])[0]
        assert alone.last == pytest.approx(together[index].last, abs=1e-16)
        assert alone.high == pytest.approx(together[index].high, abs=1e-7)


def receiver_model(name="global"):
    """The CI model with the receiver cell's surface at each far end."""
    drv = driver()
    loads = cs.ReceiverFit(cs.scaled_surface(drv.surface, 0.6), 0.6, 12e-15, 11e-15, (), {},
                           {}, {})
    plain = model(name)
    return cs.Model(drv, plain.wire, loads, plain.sections, plain.step, plain.where)


def test_receiver_lanes_in_a_large_batch_match_each_lane_alone():
    # each lane leaves the receivers' Newton at its own iteration and keeps its own
    # Jacobian, so no other lane of its batch moves its values
    m = receiver_model()
    lanes = [Lane(lane.victim, lane.victim_slew, lane.aggressor, lane.aggressor_slew,
                  lane.offset + k * 1e-12, lane.stop, aggressor_held=lane.aggressor_held)
             for k in range(40) for lane in LANES]
    together = m.run(lanes)
    for index in (0, 1, 2, 3, 121, 158):
        alone = m.run([lanes[index]])[0]
        assert alone.last == pytest.approx(together[index].last, abs=1e-16)
        assert alone.output_last == pytest.approx(together[index].output_last, abs=1e-16)
        assert alone.high == pytest.approx(together[index].high, abs=1e-9)


def test_receiver_newton_against_a_tight_tolerance(monkeypatch):
    # the settled lanes' currents come from their own equations, not from one more pass
    m = receiver_model()
    found = m.run(LANES)
    monkeypatch.setattr(integrate, "TOLERANCE", 1e-10)
    tight = receiver_model().run(LANES)
    for got, want in zip(found, tight):
        assert got.last == pytest.approx(want.last, abs=2e-15)
        assert got.output_last == pytest.approx(want.output_last, abs=2e-15)


def test_newton_names_the_lane_that_does_not_settle(monkeypatch):
    # the quiet lanes settle at every step and leave the iteration first, so the lane
    # named must be mapped back through that split
    monkeypatch.setattr(integrate, "NEWTON", 1)
    quiet = Lane(None, victim_held="low", aggressor_held="low", stop=0.2e-9, settle=False)
    with pytest.raises(integrate.CoupledError, match=r"at victim rise 10 ps.*\(1 lanes\)"):
        model("global").run([quiet, quiet, quiet, LANES[0]])


# CI COST
def test_one_kit_study_narrows_the_kits_and_cells(tmp_path):
    path = table_build._one_kit_study("sky130_fd_sc_hd", tmp_path)
    text = path.read_text()
    assert 'kits = ["sky130_fd_sc_hd"]' in text and 'cells = ["inv_8"]' in text
    from acxpi import kit
    study = kit.load_study(path)
    assert list(study.kits) == ["sky130_fd_sc_hd"]
    assert list(study.cells) == ["inv_8"]


def test_one_kit_study_refuses_a_study_without_its_lines(tmp_path, monkeypatch):
    root = tmp_path / "tree"
    (root / "acxpi" / "data" / "studies").mkdir(parents=True)
    (root / "acxpi" / "data" / "studies" / "ci.toml").write_text("[study]\nkits = []\n")
    monkeypatch.setattr(table_build, "ROOT", root)
    with pytest.raises(SystemExit, match="no single kits and cells line"):
        table_build._one_kit_study("sky130_fd_sc_hd", tmp_path)


def test_ci_cost_projection_against_its_sums():
    found = {"sky130_fd_sc_hdll": {"drive": 20.0, "liberty": 5.0, "tables": 300.0, "arcs": 40.0,
                                   "verdict": "SIGNOFF PARTIAL"},
             "sky130_fd_sc_hd": {"drive": 30.0, "liberty": 6.0, "tables": 200.0, "arcs": 50.0,
                                 "verdict": "SIGNOFF PARTIAL"}}
    text = "\n".join(table_build.render_ci_cost(found, [0, 1]))
    assert "| hdll | 20 | 5 | 300 | 40 | 365 | SIGNOFF PARTIAL |" in text
    # per timing group: drive and arcs of both kits, 20 + 40 + 30 + 50 = 140 s; fixed: 511 s
    assert "| a21oi_2 | 5 | 1211 |" in text
    assert "| inv_8 | 1 | 651 |" in text
    # buf_2 651, nor2_4 791, a21oi_2 1211, mux2_1 1071, einvp_2 931
    assert "add about 4655 s" in text


def test_moves_group_the_differences_and_keep_the_largest_in_either_order():
    tail = " (tolerance max(0.0001 relative, 0.01 ps))"
    lines = [f"tables/rise/delay_same/values/1/2: rebuilt 10.5, committed 10.0{tail}",
             f"tables/fall/delay_same/values/0/0: rebuilt 3.0, committed 5.0{tail}",
             f"tables/fall/delay_opposite/paper/exact/offsets/3/4: rebuilt -7.0, committed -6.5{tail}",
             "(top): key 'drive_limit' only in the rebuild"]
    for order in (lines, lines[::-1]):
        groups, rest = table_build.moves(order)
        assert groups == {"tables' form, values (ps)": (2, 2.0),
                          "paper, exact, offsets (ps)": (1, 0.5)}
        assert rest == ["(top): key 'drive_limit' only in the rebuild"]


def test_moves_refuse_a_garbled_number():
    with pytest.raises(ValueError):
        table_build.moves(["tables/rise/delay_same/values/1/2: rebuilt 1.2.3, committed 1.0 ("])


# PATH DELAY
def test_the_path_search_takes_the_receiver_outputs_greatest_delay():
    m = receiver_model()
    p = cs.point("rise", "delay_opposite", 100e-12, 100e-12)
    (v90, a90), = cs._ranges(m, [p])
    (value, offset), = cs.evaluate(m, [p], count=9, steps=2, path=True)
    assert -a90 <= offset <= v90
    sweep = [-a90 + k * (v90 + a90) / 8 for k in range(9)]
    found = m.run([cs._path_lane(p, x, v90, a90) for x in sweep])
    assert value >= max(outcome.output_last for outcome in found)
    # every lane sees the receiver's output cross after the victim input's 50 %
    assert all(np.isfinite(outcome.output_last) and outcome.output_last > 0 for outcome in found)


def test_a_path_delay_needs_the_receiver_surface():
    p = cs.point("rise", "delay_opposite", 100e-12, 100e-12)
    with pytest.raises(integrate.CoupledError, match="receiver's surface"):
        cs.evaluate(model("global"), [p], count=5, steps=1, path=True)
