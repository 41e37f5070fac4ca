"""The tables' receiver: the receiver cell's own surface, its Miller capacitances scaled and
a ground part per input edge fitted to the drive deck's pin charges at several slews."""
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


def record(measured, slews=SLEWS, drv=None, pin="A"):
    drv = drv or case_driver()
    return SimpleNamespace(driver=drv, report={"pin_charge_F": {pin: {"slews_s": list(slews), **measured}}})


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


# THE FIT
@pytest.mark.parametrize("scale, ground", [(0.6, {"rise": 11e-15, "fall": 9e-15}),
                                           (0.3, {"rise": 8e-15, "fall": 12e-15})])
def test_the_fit_recovers_a_known_scale_and_ground_part(scale, ground):
    drv = case_driver()
    miller = cs.miller_charges(cs.scaled_surface(drv.surface, scale), SLEWS)
    measured = {e: [float(m + ground[e]) for m in miller[e]] for e in ("rise", "fall")}
    fit = cs.receiver_fit(record(measured, drv=drv))
    assert fit.scale == pytest.approx(scale, abs=2e-3)
    for e in ("rise", "fall"):
        assert fit.ground[e] == pytest.approx(ground[e], rel=2e-3)
        assert fit.fitted[e] == pytest.approx(measured[e], rel=2e-3)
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
    miller = cs.miller_charges(cs.scaled_surface(drv.surface, 0.5), SLEWS)
    ground = {"rise": 11e-15, "fall": 9e-15}
    measured = {e: [float(m + ground[e]) for m in miller[e]] for e in ("rise", "fall")}
    loads = cs.receiver_loads(record(measured, drv=drv), "surface-fit")
    assert isinstance(loads, cs.ReceiverFit)
    model = cs.Model(drv, Wire(100.0, 10e-15, 5e-15, 1.0), loads, 1, 1e-12)
    # each far end takes the ground part of its own line's edge, a quiet line the mean,
    # and the far ends' receiver is the scaled surface
    assert model.network("rise", "fall").far == pytest.approx((loads.ground["rise"], loads.ground["fall"]))
    assert model.network("fall", None).far == pytest.approx(
        (loads.ground["fall"], (loads.ground["rise"] + loads.ground["fall"]) / 2))
    assert model._receiver_surface() is loads.surface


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
