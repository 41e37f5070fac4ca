import json
import math
from pathlib import Path

import pytest

from acxpi.coupled.circuit import CoupledError, Pi
from acxpi.coupled.paper import Paper, ZeroRamp
from acxpi.coupled.thevenin import TheveninError
from acxpi.driver import Driver
from acxpi.reports import coupled_form as cf
from acxpi.verify.judge import VerifyError

CASES = Path(__file__).resolve().parent / "cases" / "drivers"
GLOBAL = Pi(313.0, 51.65e-15, 216.6e-15, 16.45e-15)
PS = 1e12
OPPOSITE = "delay_opposite_zero_offset"


@pytest.fixture(scope="module")
def paper():
    driver = Driver.from_json(json.loads((CASES / "sky130_fd_sc_hd__inv_8.json").read_text()))
    model = Paper(driver, GLOBAL, {"rise": 15.7e-15, "fall": 13.0e-15}, "global")
    model.prepare([10e-12, 50e-12, 100e-12, 400e-12])
    return model


# ZERO-LENGTH RAMPS

def test_zero_ramps_list_the_falling_steps(paper):
    found = paper.zero_ramps([400e-12, 10e-12, 100e-12, 50e-12, 10e-12])
    assert [(z.edge, z.slew_ps) for z in found] == [("fall", 10.0), ("fall", 50.0)]
    for z in found:
        th = paper.thevenin(z.edge, z.slew_ps / PS)
        assert th.ramp == 0 and th.clamped
        assert z == ZeroRamp(z.edge, z.slew_ps, th.slew * PS, th.step * PS)
        assert z.asked_ps < z.step_ps
    for edge, slew in [("fall", 100e-12), ("fall", 400e-12), ("rise", 10e-12)]:
        th = paper.thevenin(edge, slew)
        assert th.ramp > 0 and not th.clamped and th.slew > th.step


def test_zero_ramps_over_no_slews_refused(paper):
    with pytest.raises(CoupledError, match="no slews"):
        paper.zero_ramps([])


@pytest.mark.parametrize("slew", [math.nan, -10e-12, 0.0])
def test_zero_ramps_at_a_garbled_slew_refused(paper, slew):
    with pytest.raises(TheveninError, match="input slew"):
        paper.zero_ramps([10e-12, slew])


# SWITCHES OF THE SCHEDULE

@pytest.mark.parametrize("flags, wanted", [([False, True, True, False], [0, 2]),
                                           ([True, False, False, True], [0, 2]),
                                           ([True, True], []), ([], [])])
def test_flips_either_way(flags, wanted):
    assert cf.flips(flags) == wanted


def _step(jump):
    return {"switch": None if jump is None else {"jump_ps": jump}}


@pytest.mark.parametrize("jumps, wanted", [([-5.0, 3.0, None], -5.0), ([None, 3.0, -5.0], -5.0),
                                           ([5.0, -3.0], 5.0), ([-3.0, 5.0], 5.0)])
def test_largest_jump_either_order(jumps, wanted):
    assert cf.largest([_step(j) for j in jumps])["switch"]["jump_ps"] == wanted


def test_largest_of_no_switch_is_none():
    assert cf.largest([_step(None)]) is None and cf.largest([]) is None


def test_jump_found_in_an_offset_scan(paper):
    # Rising 50 ps victim, falling 10 ps aggressor (a step): the ramps overlap once the
    # offset carries the step past the victim's ramp start, just before zero offset.
    scan = cf.offset_scan(paper, "rise", OPPOSITE, 50e-12, 10e-12, count=41)
    found = cf.switches(paper, "rise", OPPOSITE, 50e-12, 10e-12, scan)
    near = [s for s in found if abs(s["offset_ps"]) < 20]
    assert len(near) == 1
    switch = near[0]
    i = switch["index"]
    assert not scan[i]["overlap"] and scan[i + 1]["overlap"]
    assert scan[i]["offset_ps"] < switch["offset_ps"] < scan[i + 1]["offset_ps"]
    assert switch["jump_ps"] > 50
    # a jump, not a steep slope: 0.01 ps either side moves the delay by the whole of it
    before, after = (cf._at(paper, "rise", OPPOSITE, 50e-12, 10e-12, (switch["offset_ps"] + d) / PS)
                     for d in (-0.01, 0.01))
    assert not before["overlap"] and after["overlap"]
    assert after["delay_ps"] - before["delay_ps"] == pytest.approx(switch["jump_ps"], abs=0.1)
    assert before["aggressor_ohm"] != after["aggressor_ohm"]


def test_halving_without_a_switch_refused(paper):
    with pytest.raises(VerifyError, match="no switch"):
        cf.halve(paper, "rise", OPPOSITE, 50e-12, 10e-12, 0.0, 20e-12)


def test_scan_of_one_offset_refused(paper):
    with pytest.raises(VerifyError, match="1 offsets"):
        cf.offset_scan(paper, "rise", OPPOSITE, 50e-12, 10e-12, count=1)


def test_zero_offset_table_steps_where_the_ramps_stop_overlapping(paper):
    study = cf.schedule_study(paper, edges=("rise",), kinds=(OPPOSITE,))
    steps = {(s["axis"], s["fixed_ps"], tuple(s["slews_ps"])): s for s in study["steps"]}
    step = steps[("victim", 10.0, (50.0, 100.0))]
    assert step["inside"] == [50.0, 10.0]
    assert step["step_ps"] < -50 and step["switch"]["jump_ps"] < -50
    assert [p["overlap"] for p in step["line"]][2:4] == [True, False]

    shown = study["shown"]
    assert abs(shown["step"]["switch"]["jump_ps"]) == max(
        abs(s["switch"]["jump_ps"]) for s in study["steps"] if s["switch"])
    assert shown["switch"]["offset_ps"] == pytest.approx(step["switch"]["offset_ps"], abs=1e-9)
    assert [p["overlap"] for p in shown["rows"]] == [False] * 3 + [True] * 3

    lines = cf.schedule_lines([{"kit": "sky130_fd_sc_hd", "net": "global", "schedule": study}])
    text = "\n".join(lines)
    assert "## Steps in the closed form's zero-offset tables" in text
    assert "| hd | global |" in text and "aggressor 10 ps, victim 50 to 100 ps" in text
    assert "- hd global, fall: input 10, 20, 25, 50 ps" in text


def test_schedule_section_without_setups_refused():
    with pytest.raises(VerifyError, match="no setups"):
        cf.schedule_lines([])
