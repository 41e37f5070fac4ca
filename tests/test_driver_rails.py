import json
import math

import numpy as np
import pytest

from acxpi.driver.form import PHYS_PARAMS, channel, device
from acxpi.driver.measure import SWEEP_PAST, SWEEP_STEP, read_sweep_file, run_output_sweep, sweep_curves
from acxpi.driver.stage import load
from acxpi.spice import SpiceError

KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
CORNER = "tt_025C_1v80"
NEAR = 0.1       # V past the rail where the check starts
# Past the rail the form has no body bias or drain junction; an unexchanged channel is 1.6x low at 0.5 V.
BOUND = 1.5


def unexchanged(surface, vi, vo):
    # the current of the phys forms before the channels exchanged source and drain
    p, v = surface.params, surface.vdd
    return device(v - vi, v - vo, p, "p_") - device(vi, vo, p, "n_")


def worst_ratio(fitted, measured) -> float:
    """The largest of fitted / measured and its inverse over the points; a point of the
    wrong sign or not a number counts as infinite."""
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.asarray(fitted, float) / np.asarray(measured, float)
        multiple = np.maximum(ratio, 1 / ratio)
    if not multiple.size:
        raise ValueError("no points to compare")
    multiple[~(ratio > 0)] = math.inf
    return float(multiple.max())


def past_rail(root, kit, rail, holding=True, current=None):
    """(vout, fitted, measured) past a rail ('low' below ground, 'high' above VDD), the
    input holding the output at that rail, or with holding False at the other level."""
    driver = load(kit, "inv_8", CORNER, root).driver
    curves = run_output_sweep(kit, "inv_8", CORNER, root)
    vin = driver._held(rail)[0]
    if not holding:
        vin = driver.vdd - vin
    vout, measured = curves[vin]
    sel = vout < -NEAR + 1e-6 if rail == "low" else vout > driver.vdd + NEAR - 1e-6
    count = round((SWEEP_PAST - NEAR) / SWEEP_STEP) + 1
    if sel.sum() != count:
        raise ValueError(f"{kit}: {sel.sum()} sweep points past the {rail} rail, not {count}")
    vi = np.full(count, vin)
    fitted = (current or driver.surface.current)(vi, vout[sel])
    return vout[sel], fitted, measured[sel]


def check(root, kit, rail, holding=True, current=None) -> float:
    return worst_ratio(*past_rail(root, kit, rail, holding, current)[1:])


# FITTED SURFACE AGAINST THE OUTPUT SWEEP
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("holding", [True, False])
def test_surface_past_rail(ci_build, kit, rail, holding):
    assert check(ci_build, kit, rail, holding) <= BOUND


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("rail", ["low", "high"])
def test_unexchanged_channel_fails_past_rail(ci_build, kit, rail):
    driver = load(kit, "inv_8", CORNER, ci_build).driver
    old = lambda vi, vo: unexchanged(driver.surface, vi, vo)
    assert check(ci_build, kit, rail, current=old) > BOUND


# CHANNEL
def test_channel_exchanges_source_and_drain_below_zero():
    p = {"n_" + name: start for name, (start, _, _) in PHYS_PARAMS.items()}
    vgs, vds = np.full(5, 1.8), np.array([-0.5, -0.2, 0.0, 0.2, 0.5])
    i = channel(vgs, vds, p, "n_")
    assert i[:2] == pytest.approx(-device(vgs[:2] - vds[:2], -vds[:2], p, "n_"))
    assert i[2:] == pytest.approx(device(vgs[2:], vds[2:], p, "n_"))
    # slope continuous through vds = 0
    h = 1e-5
    left = (channel(1.8, 0.0, p, "n_") - channel(1.8, -h, p, "n_")) / h
    right = (channel(1.8, h, p, "n_") - channel(1.8, 0.0, p, "n_")) / h
    assert left == pytest.approx(right, rel=1e-3)


# WORST RATIO
@pytest.mark.parametrize("fitted, over", [(1.51, True), (1.49, False), (1 / 1.51, True),
                                          (1 / 1.49, False)])
def test_ratio_just_past_bound(fitted, over):
    assert (worst_ratio([1.0, fitted], [1.0, 1.0]) > BOUND) == over


def test_ratio_worst_in_either_order():
    assert worst_ratio([1.2, 0.5], [1.0, 1.0]) == worst_ratio([0.5, 1.2], [1.0, 1.0]) == 2.0


@pytest.mark.parametrize("fitted", [math.nan, -1.0, 0.0])
def test_ratio_nan_or_wrong_sign_fails(fitted):
    assert worst_ratio([1.0, fitted], [1.0, 1.0]) == math.inf


# SWEEP RESULT
def sweep_value(vdd=1.8):
    vout = (np.arange(round((vdd + 2 * SWEEP_PAST) / SWEEP_STEP) + 1) * SWEEP_STEP - SWEEP_PAST)
    level = lambda vin: {"vin": vin, "vout": vout.tolist(), "current": (1e-3 - vout * 1e-3).tolist()}
    return {"vdd": vdd, "levels": {"low": level(0.0), "high": level(vdd)}}


def test_sweep_value_accepted():
    curves = sweep_curves(sweep_value(), "test")
    assert sorted(curves) == [0.0, 1.8]
    assert len(curves[1.8][0]) == 281


@pytest.mark.parametrize("garble", [
    lambda v: v.pop("levels"),
    lambda v: v["levels"].pop("high"),
    lambda v: v["levels"]["low"]["current"].pop(),
    lambda v: v["levels"]["low"]["vout"].__setitem__(-1, 9.0),
    lambda v: v["levels"]["high"]["current"].__setitem__(3, math.nan),
    lambda v: v["levels"]["high"]["current"].__setitem__(3, "x"),
    lambda v: v["levels"]["high"].__setitem__("vin", 0.0),
    lambda v: v.__setitem__("vdd", 1.6),
])
def test_garbled_sweep_value_raises(garble):
    value = sweep_value()
    garble(value)
    with pytest.raises(SpiceError):
        sweep_curves(json.loads(json.dumps(value)), "test")


def test_missing_sweep_file_raises(tmp_path):
    with pytest.raises(SpiceError, match="no sweep file"):
        read_sweep_file(tmp_path / "low.txt", "test")


@pytest.mark.parametrize("text", ["v-sweep i(vm)\n-0.5 1e-3\n-0.49 oops\n",
                                  "v-sweep i(vm)\n-0.5 1e-3 2\n-0.49 1e-3 2\n"])
def test_garbled_sweep_file_raises(tmp_path, text):
    path = tmp_path / "low.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        read_sweep_file(path, "test")
