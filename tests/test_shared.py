"""The three functions both forms share, and the closed form moving when one of them does."""
import json
from functools import cache
from pathlib import Path

import pytest

from acxpi.coupled import check, circuit
from acxpi.coupled.circuit import CoupledError, Pi, Source
from acxpi.coupled.pair import Pair, delay, peak_noise
from acxpi.coupled.paper import Paper
from acxpi.driver import Driver

GLOBAL = Pi(313.3, 51.65e-15, 216.62e-15, 16.45e-15)
CASES = Path(__file__).resolve().parent / "cases" / "drivers"


# AGGRESSOR EDGE
@pytest.mark.parametrize("edge, alpha, wanted", [
    ("rise", 0, None), ("fall", 0, None), ("rise", 1, "rise"), ("fall", 1, "fall"),
    ("rise", -1, "fall"), ("fall", -1, "rise")])
def test_aggressor_edge(edge, alpha, wanted):
    assert circuit.aggressor_edge(edge, alpha) == wanted


@pytest.mark.parametrize("edge, alpha", [("rise", 2), ("fall", -2), ("rise", 0.5), ("rise", "1"),
                                         ("fall", None), ("Rise", 1), ("", 0), (None, -1),
                                         ("rise", True), ("fall", 1.0)])
def test_garbled_alpha_or_edge_refused(edge, alpha):
    with pytest.raises(CoupledError):
        circuit.aggressor_edge(edge, alpha)


# COUPLING SPLIT
@pytest.mark.parametrize("sections", [1, 2, 3, 4, 7, 16])
@pytest.mark.parametrize("parallel", [1.0, 0.3, 0.05])
def test_split_totals(sections, parallel):
    ground, coupling = circuit.split(GLOBAL.cg, GLOBAL.cc, sections, parallel)
    assert len(ground) == len(coupling) == sections + 1
    assert sum(ground) == pytest.approx(GLOBAL.cg, rel=1e-12, abs=0)
    assert sum(coupling) == pytest.approx(GLOBAL.cc, rel=1e-12, abs=0)
    assert min(ground) > 0 and min(coupling) >= 0


def test_one_section_is_the_pi():
    ground, coupling = circuit.split(GLOBAL.cg, GLOBAL.cc, 1)
    assert ground == (GLOBAL.cg / 2, GLOBAL.cg / 2)
    assert coupling == (GLOBAL.cc / 2, GLOBAL.cc / 2)


def test_partial_run_couples_the_first_sections_only():
    cg, cc = 4e-15, 8e-15
    ground, coupling = circuit.split(cg, cc, 4, 0.5)
    assert ground == pytest.approx((0.5e-15, 1e-15, 1e-15, 1e-15, 0.5e-15), rel=1e-12, abs=0)
    # cc over two sections of the four, half of each section's part at each of its ends
    assert coupling == pytest.approx((2e-15, 4e-15, 2e-15, 0.0, 0.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("shift", [-1e-6, 1e-6])
def test_parallel_run_just_under_and_over_a_section_boundary(shift):
    cc = 8e-15
    _, coupling = circuit.split(4e-15, cc, 4, 0.5 + shift)
    assert sum(coupling) == pytest.approx(cc, rel=1e-12, abs=0)
    assert coupling[4] == 0
    if shift < 0:
        # the second section is not quite covered, so nothing reaches node 3
        assert coupling[3] == 0 and coupling[1] > coupling[2] > 0
    else:
        # the third section holds a sliver, half of it at node 3
        assert 0 < coupling[3] < 1e-5 * cc


@pytest.mark.parametrize("sections, parallel", [(0, 1.0), (-1, 1.0), (1.5, 1.0), (True, 1.0),
                                                ("2", 1.0), (None, 1.0), (2, 0.0), (2, -0.1),
                                                (2, 1.01)])
def test_bad_section_count_or_share_refused(sections, parallel):
    with pytest.raises(CoupledError, match="split"):
        circuit.split(1e-15, 1e-15, sections, parallel)


# TIME ORIGIN
def test_time_origin_is_the_input_ramps_half_point():
    assert circuit.time_origin(0.0, 100e-12) == pytest.approx(50e-12, rel=1e-15)
    assert circuit.time_origin(30e-12, 400e-12 / 0.6) == pytest.approx(
        30e-12 + 200e-12 / 0.6, rel=1e-15)
    assert circuit.time_origin(-20e-12, 0.0) == -20e-12


# FAULTS MOVE THE CLOSED FORM
# Each replacement is the planted fault's change to one shared function.
original = {name: getattr(circuit, name) for name in ("aggressor_edge", "split", "time_origin")}


def inverted_alpha(edge, alpha):
    return original["aggressor_edge"](edge, -alpha)


def coupling_to_ground(cg, cc, sections, parallel=1.0):
    ground, coupling = original["split"](cg, cc, sections, parallel)
    return tuple(g + k for g, k in zip(ground, coupling)), tuple(0.0 for _ in coupling)


def origin_at_ramp_start(start, length):
    return start


FAULTS = {"aggressor_edge": inverted_alpha, "split": coupling_to_ground,
          "time_origin": origin_at_ramp_start}

# the point each fault is planted to catch: (victim edge, victim slew, alpha, aggressor slew)
POINTS = {"aggressor_edge": ("fall", 10e-12, -1, 10e-12),
          "split": ("fall", 10e-12, -1, 10e-12),
          "time_origin": ("rise", 400e-12, 0, 0.0)}


def check_delay(point, form):
    edge, vslew, alpha, aslew = point
    pair = Pair(GLOBAL, check.edge_source(edge, vslew),
                check.aggressor_source(edge, alpha, aslew), form)
    return delay(pair, "last" if alpha < 0 else "first")


@pytest.mark.parametrize("form", ["matched", "truncated", "exact"])
@pytest.mark.parametrize("name", FAULTS)
def test_each_fault_moves_the_check_pairs_delay(monkeypatch, name, form):
    clean = check_delay(POINTS[name], form)
    monkeypatch.setattr(circuit, name, FAULTS[name])
    faulted = check_delay(POINTS[name], form)
    assert check.error_multiple("delay", faulted, clean) > 2, (clean, faulted)


@pytest.mark.parametrize("form", ["matched", "truncated", "exact"])
def test_coupling_to_ground_removes_the_noise(monkeypatch, form):
    def noise():
        return peak_noise(Pair(GLOBAL, Source.quiet(check.DRIVER["rh"]["high"]),
                               check.edge_source("fall", 10e-12), form))

    clean = noise()
    monkeypatch.setattr(circuit, "split", coupling_to_ground)
    assert clean > 0.3 and noise() == pytest.approx(0.0, abs=1e-9)


@cache
def case_driver():
    return Driver.from_json(json.loads((CASES / "sky130_fd_sc_hd__inv_8.json").read_text()))


def paper_model():
    # a fresh model each time, because its sources and held line depend on the split
    model = Paper(case_driver(), GLOBAL, {"rise": 15.7e-15, "fall": 13.0e-15}, "global")
    model.prepare([10e-12, 400e-12])
    return model


@pytest.mark.parametrize("name", FAULTS)
def test_each_fault_moves_the_paper_models_delay(monkeypatch, name):
    edge, vslew, alpha, aslew = POINTS[name]
    which = "last" if alpha < 0 else "first"
    clean = paper_model().delay(edge, vslew, alpha, aslew, 0.0, which)
    monkeypatch.setattr(circuit, name, FAULTS[name])
    faulted = paper_model().delay(edge, vslew, alpha, aslew, 0.0, which)
    assert check.error_multiple("delay", faulted, clean) > 2, (clean, faulted)


# THE TABLES' FORM MOVES WITH THE SAME FAULTS
def tables_form_delay(point):
    from acxpi.coupled import model as cs
    from acxpi.coupled.network import Wire
    edge, vslew, alpha, aslew = point
    kind = {0: "delay_quiet", 1: "delay_same_zero_offset", -1: "delay_opposite_zero_offset"}[alpha]
    wire = Wire(GLOBAL.r, GLOBAL.cg, GLOBAL.cc)
    m = cs.Model(case_driver(), wire, {"rise": GLOBAL.cl, "fall": GLOBAL.cl}, 4, cs.STEP["global"],
                 "hd inv_8 global")
    return cs.evaluate(m, [cs.point(edge, kind, vslew, aslew)])[0][0]


@pytest.mark.parametrize("name", FAULTS)
def test_each_fault_moves_the_tables_form(monkeypatch, name):
    clean = tables_form_delay(POINTS[name])
    monkeypatch.setattr(circuit, name, FAULTS[name])
    faulted = tables_form_delay(POINTS[name])
    # twice the tables' own bound, max(5 %, 2 ps)
    from acxpi.verify.judge import multiple
    assert multiple(name, faulted * 1e12, clean * 1e12) > 2, (clean, faulted)
