"""The tables' receiver: the receiver cell's own surface, its Miller capacitances scaled, and
a ground part of two levels, under and over VDD/2, fitted to the drive deck's pin charges at
several slews and checked against its pin capacitance over the whole swing."""
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from acxpi.coupled import model as cs
from acxpi.coupled.circuit import CoupledError
from acxpi.driver import Driver
from acxpi.driver.form import Surface

CASES = Path(__file__).resolve().parent / "cases" / "drivers"
SLEWS = (25e-12, 100e-12, 400e-12, 1000e-12)


@pytest.fixture(autouse=True)
def fresh_fits():
    cs._fit.cache_clear()
    yield
    cs._fit.cache_clear()


def case_driver(kit="sky130_fd_sc_hdll"):
    return Driver.from_json(json.loads((CASES / f"{kit}__inv_8.json").read_text()))


def record(measured, slews=SLEWS, drv=None, pin="A", whole=None):
    """A driver record with pin charges and the whole-swing pin capacitance, 16 fF a edge
    unless given."""
    drv = drv or case_driver()
    whole = whole or {"rise": 16e-15, "fall": 16e-15}
    return SimpleNamespace(driver=drv, report={
        "pin_charge_F": {pin: {"slews_s": list(slews), **measured}},
        "pincap_F": {pin: dict(whole)}})


def halves(drv, scale, below, above, slews=SLEWS):
    """Half charges and whole-swing charges of a receiver of known scale and ground levels."""
    surface = cs.scaled_surface(drv.surface, scale)
    miller = cs.miller_charges(surface, slews)
    first = cs.first_halves(below, above, drv.vdd)
    swing = cs.whole_miller(surface)
    return ({e: [float(m + first[e]) for m in miller[e]] for e in ("rise", "fall")},
            {e: swing[e] + (below + above) / 2 for e in ("rise", "fall")})


# HAND CALCULATION
def test_miller_charge_of_a_constant_capacitance_against_a_hand_calculation():
    # no current worth counting and a constant Miller capacitance C with no self part: the
    # output follows the input by C / (L + C), so the input gives C (1 - C / (L + C)) dV,
    # and over VDD/2 that is C L / (L + C): 0.75 fF for C = 3 fF and L = 1 fF
    params = dict(case_driver().surface.params)
    params.update(n_k=1e-12, p_k=1e-12, cm=3.0, cmn=0.0, cmp=0.0, cs=0.0, csn=0.0, csp=0.0)
    surface = Surface("phys-caps-timed", 1.8, params)
    found = cs.miller_charges(surface, SLEWS)
    expected = 3e-15 * cs.PINCAP_LOAD / (cs.PINCAP_LOAD + 3e-15)
    for edge in ("rise", "fall"):
        assert np.allclose(found[edge], expected, rtol=2e-3), (edge, found[edge], expected)


def test_first_halves_against_a_hand_calculation():
    # 10 fF under VDD/2 and 12 fF over it: a rising input's first half takes 10 fF plus the
    # step's share of the 2 fF gap, a falling input's 12 fF less it
    share = cs.step_charge(1.8)
    first = cs.first_halves(10e-15, 12e-15, 1.8)
    assert first["rise"] == pytest.approx(10e-15 + 2e-15 * share, rel=1e-12)
    assert first["fall"] == pytest.approx(12e-15 - 2e-15 * share, rel=1e-12)
    assert first["rise"] + first["fall"] == pytest.approx(22e-15, rel=1e-12)


def test_the_step_of_the_ground_part_against_a_numerical_integral():
    vdd = 1.8
    assert cs.ground_step(vdd / 2, vdd) == pytest.approx(0.5)
    assert cs.ground_step(0.0, vdd) < 1e-7 and cs.ground_step(vdd, vdd) > 1 - 1e-7
    v = np.linspace(0.0, vdd / 2, 200_001)
    f = cs.ground_step(v, vdd)
    integral = float(np.sum((f[1:] + f[:-1]) / 2 * np.diff(v))) / (vdd / 2)
    assert cs.step_charge(vdd) == pytest.approx(integral, rel=1e-6)
    # a step of 50 mV leaves about ln 2 x 50 mV of the upper level below VDD/2
    assert cs.step_charge(vdd) == pytest.approx(math.log(2) * cs.STEP_WIDTH / (vdd / 2), rel=1e-6)


# THE FIT
@pytest.mark.parametrize("scale, below, above", [(0.6, 11e-15, 9e-15), (0.3, 8e-15, 12e-15)])
def test_the_fit_recovers_a_known_scale_and_ground_part(scale, below, above):
    drv = case_driver()
    measured, whole = halves(drv, scale, below, above)
    fit = cs.receiver_fit(record(measured, drv=drv, whole=whole))
    assert fit.scale == pytest.approx(scale, abs=2e-3)
    assert fit.below == pytest.approx(below, rel=2e-3)
    assert fit.above == pytest.approx(above, rel=2e-3)
    for e in ("rise", "fall"):
        assert fit.fitted[e] == pytest.approx(measured[e], rel=2e-3)
    # the ground part's charge over a whole swing is its mean level, either way
    for e in ("rise", "fall"):
        assert fit.whole[e][1] == pytest.approx(whole[e], rel=2e-3)
    assert fit.ground(0.0) == pytest.approx(below, rel=1e-6)
    assert fit.ground(1.8) == pytest.approx(above, rel=1e-6)
    # the scaled surface carries the scale on every Miller capacitance and nothing else
    for name, value in drv.surface.params.items():
        want = value * fit.scale if name in cs.MILLER else value
        assert fit.surface.params[name] == pytest.approx(want)


@pytest.mark.parametrize("share, misses", [(0.0999, 1), (0.1001, 0)])
def test_fit_misses_at_the_share(share, misses):
    measured = {"rise": [10e-15, 10e-15], "fall": [10e-15, 10e-15]}
    fitted = {"rise": [10e-15, 10e-15 * (1 + 0.1)], "fall": [10e-15, 10e-15]}
    assert len(cs.fit_misses(measured, fitted, share)) == misses
    fitted = {"rise": [10e-15, 10e-15], "fall": [10e-15 * (1 - 0.1), 10e-15]}
    assert len(cs.fit_misses(measured, fitted, share)) == misses


@pytest.mark.parametrize("off, refused", [(1.1001, True), (1.0999, False),
                                          (0.8999, True), (0.9001, False)])
def test_a_whole_swing_charge_past_the_share_is_refused(off, refused):
    # the measured whole-swing charge set so that the fitted one is off by just over or
    # just under 10 %, above and below, on the falling edge alone
    drv = case_driver()
    measured, fitted = halves(drv, 0.6, 11e-15, 9e-15)
    whole = {"rise": fitted["rise"], "fall": fitted["fall"] / off}
    if refused:
        with pytest.raises(CoupledError, match="whole swing"):
            cs.receiver_fit(record(measured, drv=drv, whole=whole))
    else:
        assert cs.receiver_fit(record(measured, drv=drv, whole=whole)).whole["fall"][0] == whole["fall"]


@pytest.mark.parametrize("whole", [None, {"rise": 1e-14}, {"rise": 1e-14, "fall": -1e-14},
                                   {"rise": 1e-14, "fall": math.inf}, "garbled"])
def test_a_missing_or_garbled_pin_capacitance_is_refused(whole):
    drv = case_driver()
    measured, fitted = halves(drv, 0.6, 11e-15, 9e-15)
    rec = record(measured, drv=drv, whole=fitted)
    if whole is None:
        del rec.report["pincap_F"]
    else:
        rec.report["pincap_F"] = {"A": whole}
    with pytest.raises(CoupledError, match="receiver fit"):
        cs.receiver_fit(rec)


def test_a_fit_that_cannot_follow_its_measurements_is_refused():
    # a charge that falls by half from one slew to the next: no Miller scale follows it
    measured = {"rise": [20e-15, 10e-15, 20e-15, 10e-15], "fall": [12e-15] * 4}
    with pytest.raises(CoupledError, match="receiver fit"):
        cs.receiver_fit(record(measured))


@pytest.mark.parametrize("report", [
    {},                                                                   # no pin charges
    {"pin_charge_F": {"B": {"slews_s": list(SLEWS), "rise": [1e-14] * 4, "fall": [1e-14] * 4}}},
    {"pin_charge_F": {"A": {"slews_s": list(SLEWS), "rise": [1e-14] * 3, "fall": [1e-14] * 4}}},
    {"pin_charge_F": {"A": {"slews_s": list(SLEWS), "rise": [1e-14, -1e-14, 1e-14, 1e-14],
                            "fall": [1e-14] * 4}}},
    {"pin_charge_F": {"A": {"slews_s": list(SLEWS), "rise": [1e-14, math.nan, 1e-14, 1e-14],
                            "fall": [1e-14] * 4}}},
    {"pin_charge_F": {"A": {"slews_s": [1e-10, 1e-10], "rise": [1e-14] * 2, "fall": [1e-14] * 2}}},
    {"pin_charge_F": {"A": {"slews_s": [1e-10], "rise": [1e-14], "fall": [1e-14]}}},
    {"pin_charge_F": {"A": {"slews_s": list(SLEWS), "rise": "garbled", "fall": [1e-14] * 4}}},
])
def test_missing_or_garbled_pin_charges_are_refused(report):
    with pytest.raises(CoupledError, match="receiver fit"):
        cs.receiver_fit(SimpleNamespace(driver=case_driver(), report=report))


def test_the_tables_take_the_fitted_receiver():
    from acxpi.coupled import tables
    from acxpi.coupled.network import Wire
    assert tables.RECEIVER == "surface-fit"
    drv = case_driver()
    measured, whole = halves(drv, 0.5, 11e-15, 9e-15)
    loads = cs.receiver_loads(record(measured, drv=drv, whole=whole), "surface-fit")
    assert isinstance(loads, cs.ReceiverFit)
    model = cs.Model(drv, Wire(100.0, 10e-15, 5e-15, 1.0), loads, 1, 1e-12)
    # every far end holds the lower level in the network, whatever its line's edge, and
    # the far ends' receiver is the scaled surface with the step to the upper level
    for edges in (("rise", "fall"), ("fall", None), (None, "rise")):
        assert model.network(*edges).far == pytest.approx((loads.below, loads.below))
    assert model._receiver_surface() is loads.surface
    driven = model.driven(("rise", "fall", None))
    assert driven.ground(np.array([0.0, 1.8])) == pytest.approx([0.0, loads.above - loads.below],
                                                              abs=1e-22)


def test_the_ground_step_against_the_same_capacitance_in_the_network(monkeypatch):
    # a second integration: a step that holds its upper level everywhere must give what
    # the network gives with that level as its far-end capacitor
    from acxpi.coupled.network import Wire
    drv = case_driver()
    measured, whole = halves(drv, 0.5, 11e-15, 9e-15)
    fit = cs.receiver_loads(record(measured, drv=drv, whole=whole), "surface-fit")
    wire = Wire(2000.0, 200e-15, 150e-15, 1.0)
    lanes = [cs.Lane("rise", 100e-12, "rise", 30e-12, 10e-12, 600e-12),
             cs.Lane("fall", 50e-12, "rise", 200e-12, -40e-12, 600e-12)]
    level = cs.replace(fit, below=fit.above)
    fixed = cs.Model(drv, wire, level, 2, 1e-12).run(lanes)
    monkeypatch.setattr(cs, "ground_step", lambda vin, vdd: np.ones_like(np.asarray(vin, float)))
    stepped = cs.Model(drv, wire, fit, 2, 1e-12).run(lanes)
    for a, b in zip(fixed, stepped):
        assert a.first == pytest.approx(b.first, abs=1e-15)
        assert a.last == pytest.approx(b.last, abs=1e-15)
        assert a.output_first == pytest.approx(b.output_first, abs=1e-15)
    # and the step does move them: the far ends' lower level under VDD/2 is 2 fF more
    monkeypatch.undo()
    moved = cs.Model(drv, wire, fit, 2, 1e-12).run(lanes)
    assert all(abs(a.first - b.first) > 1e-14 for a, b in zip(fixed, moved))


# THE CI BUILD'S RECORDS
@pytest.mark.parametrize("kit", ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"])
def test_pin_charge_at_100_ps_against_the_pin_capacitance_run(ci_build, kit):
    # a second instance of the cell in the same deck, with its own source and window,
    # measures the charge up to 50 % at the pin-capacitance run's 100 ps: both must agree
    from acxpi import kit as kitmod
    from acxpi.driver.stage import load
    record = load(kitmod.kit(kit), kitmod.cell("inv_8"), kitmod.corner("tt_025C_1v80"), ci_build)
    pin = record.driver.input
    charges, half = record.report["pin_charge_F"][pin], record.report["pincap_half_F"][pin]
    at = charges["slews_s"].index(100e-12)
    for edge in ("rise", "fall"):
        assert charges[edge][at] == pytest.approx(half[edge], rel=1e-3)
    # a slower input lets the output switch earlier, so a rising input's charge grows
    assert charges["rise"] == sorted(charges["rise"]) and charges["rise"][-1] > 1.1 * charges["rise"][0]
    fit = cs.receiver_fit(record)
    assert 0 < fit.scale < cs.SCALE_BOUNDS[1] and not cs.fit_misses(fit.measured, fit.fitted)
