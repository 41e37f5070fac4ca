"""The closed form's quicker paths against the plain ones: one time at a time against the
array path, ordered grids against masks, kept forms against fresh ones."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from acxpi.coupled import transfer
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.pair import Pair, crossing, crossings, settled
from acxpi.coupled.response import ramp, ramp_function, ramp_integral, step
from acxpi.coupled.transfer import Modal, TwoPole

GLOBAL = Pi(313.3, 51.65e-15, 216.62e-15, 16.45e-15)
RISE = 10e-12 / 0.6
FORMS = {
    "real": TwoPole(1.0, 2e-11, 1e-10, 1e-21),
    "repeated": TwoPole(1.0, 2e-11, 1e-10, 2.5e-21),
    "complex": TwoPole(0.0, 1e-11, 1e-10, 5e-21),
    "ringing": TwoPole(1.0, 0.0, 2e-11, 1e-20),
    "modal": transfer.modal_form(GLOBAL, 918, 396, "aggressor"),
}
TIMES = np.linspace(-50e-12, 2e-9, 2001)


def with_forms(pair: Pair, victim, coupling) -> Pair:
    """The pair with its transfer forms given directly."""
    pair.__dict__["victim_transfer"] = victim
    pair.__dict__["coupling_transfer"] = coupling
    return pair


def array_crossings(pair: Pair, level: float) -> list[float]:
    """Every crossing refined on the array path alone."""
    t = np.linspace(*pair.window(), 8001)
    above = pair.far_end(t) >= level
    return [brentq(lambda x: float(pair.far_end(np.array([x]))[0]) - level, t[k], t[k + 1],
                   xtol=1e-16, rtol=1e-12) for k in np.nonzero(above[1:] != above[:-1])[0]]


# ONE TIME AGAINST AN ARRAY
@pytest.mark.parametrize("name", FORMS)
@pytest.mark.parametrize("length", [0.0, 2e-12, 50e-12, 600e-12])
def test_one_time_is_the_array_path(name, length):
    form = FORMS[name]
    at = ramp_function(form, 20e-12, length)
    wanted = ramp(form, TIMES, 20e-12, length)
    assert [at(float(x)) for x in TIMES] == pytest.approx(wanted, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("name", FORMS)
def test_ordered_times_and_shuffled_agree(name):
    form = FORMS[name]
    order = np.random.default_rng(7).permutation(TIMES.size)
    for response in (lambda t: ramp(form, t, 20e-12, 50e-12), lambda t: step(form, t),
                     lambda t: ramp_integral(form, t)):
        ordered = response(TIMES)
        assert np.array_equal(response(TIMES[order]), ordered[order])
        assert float(response(TIMES[700])) == ordered[700]


def test_saturated_ramp_is_rho_apart():
    """Past the ramp's end the closed form takes the pole terms' differences, which must
    equal rho(t') - rho(t' - T) away from the cancellation at a short ramp."""
    for form in FORMS.values():
        length = 80e-12
        t = TIMES[TIMES > length]
        apart = (ramp_integral(form, t) - ramp_integral(form, t - length)) / length
        assert ramp(form, t, 0.0, length) == pytest.approx(apart, rel=1e-9, abs=1e-12)


# CROSSINGS
def test_close_crossings_as_the_array_path():
    """A late opposite edge that only just pulls the victim back through 50 %: the two
    crossings of its dip lie a few grid steps apart, and each is the array path's root."""
    victim = Source(Ramp(0, RISE, 1), 918, 189, 591)

    def pair(start):
        return Pair(GLOBAL, victim, Source(Ramp(start, RISE, -1), 396, 591, 189))

    # the last start, between two that dip through 50 % and not, whose dip the grid sees
    dips, misses = 600e-12, 700e-12
    for _ in range(30):
        middle = 0.5 * (dips + misses)
        if len(crossings(pair(middle), 0.5)) == 3:
            dips = middle
        else:
            misses = middle
    found = crossings(pair(dips), 0.5)
    begin, end = pair(dips).window()
    assert len(found) == 3 and found[2] - found[1] < 10 * (end - begin) / 8000
    assert found == pytest.approx(array_crossings(pair(dips), 0.5), abs=1e-18)


def test_complex_poles_cross_as_the_array_path():
    quiet = Source.quiet(189)
    pair = with_forms(Pair(GLOBAL, Source(Ramp(0, RISE, 1), 918, 189, 591), quiet),
                      FORMS["ringing"], FORMS["ringing"])
    found = crossings(pair, 0.5)
    assert len(found) >= 3
    assert found == pytest.approx(array_crossings(pair, 0.5), abs=1e-18)


def test_exact_pair_crosses_as_the_array_path():
    pair = Pair(GLOBAL, Source(Ramp(0, RISE, 1), 918, 189, 591),
                Source(Ramp(200e-12, RISE, -1), 396, 591, 189), "exact")
    assert crossings(pair, 0.5) == pytest.approx(array_crossings(pair, 0.5), abs=1e-18)


def test_kept_forms_are_the_fresh_ones():
    for form in ("matched", "exact", "truncated"):
        pair = Pair(GLOBAL, Source(Ramp(0, RISE, 1), 918, 189, 591),
                    Source(Ramp(5e-12, RISE, -1), 396, 591, 189), form)
        again = Pair(pair.pi, pair.victim, pair.aggressor, form)
        assert pair.victim_transfer == transfer.victim_form(GLOBAL, 918, 396, form)
        assert pair.coupling_transfer == transfer.coupling_form(GLOBAL, 918, 396, form)
        assert again.victim_transfer is pair.victim_transfer


# GARBLED INPUT
def test_garbled_input_still_fails():
    victim = Source(Ramp(0, RISE, 1), 918, 189, 591)
    pair = Pair(GLOBAL, victim, Source.quiet(189))
    assert crossings(pair, math.nan) == []
    with pytest.raises(CoupledError, match="never passes"):
        settled(pair, math.nan)
    with pytest.raises(CoupledError, match="never reaches"):
        crossing(Pair(GLOBAL, Source(Ramp(math.nan, RISE, 1), 918, 189, 591),
                      Source.quiet(189)), "first")
    bad = TwoPole(1.0, 0.0, -1e-10, 1e-21)
    for response in (lambda: ramp_function(bad, 0.0, 50e-12), lambda: ramp(bad, TIMES, 0.0, 50e-12),
                     lambda: step(bad, TIMES)):
        with pytest.raises(CoupledError, match="must be > 0"):
            response()
    assert math.isnan(ramp_function(TwoPole(math.nan, 0.0, 1e-10, 1e-21), 0.0, 50e-12)(1e-10))
