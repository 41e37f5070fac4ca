"""Step and ramp responses of a two-pole form, in closed form per kind of pole pair, and of
a modal sum."""
from __future__ import annotations

import math
from functools import lru_cache
from typing import Callable

import numpy as np

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.transfer import Modal, TwoPole

# a pair whose discriminant is within this share of a1^2 is taken as repeated; the step
# response then moves by about a tenth of this share, far below any bound
REPEATED = 1e-6
# A pole term whose exponent is below this is nil, and is dropped over an array. Past -708
# numpy's exp takes a slow path, and a coefficient times its tiny results is subnormal,
# each some ten times the cost of the term.
EXPONENT_FLOOR = -300.0
FORMS_KEPT = 4096       # forms whose constants are held, with each ramp length


def kind(form: TwoPole) -> str:
    if not (form.a1 > 0 and form.a2 > 0):
        raise CoupledError(f"two-pole form {form}: a1 and a2 must be > 0")
    discriminant = form.a1 * form.a1 - 4 * form.a2
    if abs(discriminant) <= REPEATED * form.a1 * form.a1:
        return "repeated"
    return "real" if discriminant > 0 else "complex"


def _coefficients(form: TwoPole, derivative: int) -> tuple:
    """The kind and constants of the pole terms of rho(t) = L^-1[H(s)/s^2] (derivative 0)
    or of the step response (derivative 1)."""
    n0, n1, a2 = form.n0, form.n1, form.a2
    which = kind(form)
    if which == "repeated":
        # a2 is set to a1^2/4 exactly so that rho(0) = 0 and the ramp stays continuous
        a2 = form.a1 * form.a1 / 4
        p = -form.a1 / (2 * a2)
        k2 = (n0 + n1 * p) / (a2 * p * p)
        k1 = -(2 * n0 + n1 * p) / (a2 * p ** 3)
        if derivative:
            return which, p, k2 + p * k1, p * k2
        return which, p, k1, k2
    p1, p2 = form.poles()
    if which == "real":
        p1, p2 = p1.real, p2.real
        c1 = (n0 + n1 * p1) / (a2 * p1 * p1 * (p1 - p2))
        c2 = (n0 + n1 * p2) / (a2 * p2 * p2 * (p2 - p1))
        if derivative:
            return which, p1, c1 * p1, p2, c2 * p2
        return which, p1, c1, p2, c2
    # complex pair -sigma +- j omega: twice the real part of one term
    sigma, omega = -p1.real, abs(p1.imag)
    p = complex(-sigma, omega)
    c = (n0 + n1 * p) / (a2 * p * p * (p - p.conjugate()))
    if derivative:
        c = c * p
    return which, sigma, omega, c.real, c.imag


# CONSTANTS PER FORM
def _integral_terms(form: TwoPole | Modal) -> tuple[float, float, tuple]:
    """(n0, m1, terms) of rho(t) = n0 t + m1 + terms(t), for t >= 0."""
    if isinstance(form, Modal):
        gain = -sum(r / p for p, r in zip(form.poles, form.residues))
        return gain, form.m1, ("modes", tuple((p, r / (p * p))
                                              for p, r in zip(form.poles, form.residues)))
    return form.n0, form.m1, _coefficients(form, 0)


def _step_terms(form: TwoPole | Modal) -> tuple[float, tuple]:
    """(gain, terms) of the step response gain + terms(t), for t > 0."""
    if isinstance(form, Modal):
        gain = -sum(r / p for p, r in zip(form.poles, form.residues))
        return gain, ("modes", tuple((p, r / p) for p, r in zip(form.poles, form.residues)))
    return form.n0, _coefficients(form, 1)


def _saturated(form: TwoPole | Modal, length: float) -> tuple[float, tuple]:
    """(gain, terms) of (rho(u + T) - rho(u))/T = gain + terms(u), the ramp response a time
    u past the ramp's end. The pole terms' differences are taken in closed form, so the
    two large rho never cancel and one exponential per pole is left."""
    n0, _, (which, *constants) = _integral_terms(form)
    if which == "modes":
        return n0, (which, tuple((p, c * math.expm1(p * length) / length)
                                 for p, c in constants[0]))
    if which == "real":
        p1, c1, p2, c2 = constants
        return n0, (which, p1, c1 * math.expm1(p1 * length) / length,
                    p2, c2 * math.expm1(p2 * length) / length)
    if which == "repeated":
        p, k1, k2 = constants
        change = math.expm1(p * length)
        return n0, (which, p, (k1 * change + k2 * length * math.exp(p * length)) / length,
                    k2 * change / length)
    # exp(p T) - 1 for p = -sigma + j omega, without cancellation at a short ramp
    sigma, omega, re, im = constants
    x, y = -sigma * length, omega * length
    change = complex(math.expm1(x) * math.cos(y) - 2 * math.sin(y / 2) ** 2,
                     math.exp(x) * math.sin(y))
    c = complex(re, im) * change / length
    return n0, (which, sigma, omega, c.real, c.imag)


def _pole_terms(coefficients: tuple, scale: float = 1.0) -> tuple[tuple[float, Callable], ...]:
    """Each pole's term, times `scale`, as (p, factor): factor(u) exp(p u), p the pole's
    real part."""
    which = coefficients[0]
    if which == "modes":
        return tuple((float(p), lambda u, c=float(c * scale): c) for p, c in coefficients[1])
    if which == "repeated":
        _, p, a, b = coefficients
        a, b = a * scale, b * scale
        return ((float(p), lambda u: a + b * u),)
    if which == "real":
        _, p1, c1, p2, c2 = coefficients
        c1, c2 = float(c1 * scale), float(c2 * scale)
        return (float(p1), lambda u: c1), (float(p2), lambda u: c2)
    _, sigma, omega, re, im = coefficients
    re, im = 2 * re * scale, 2 * im * scale
    return ((float(-sigma), lambda u: re * np.cos(omega * u) - im * np.sin(omega * u)),)


@lru_cache(maxsize=FORMS_KEPT)
def _ramp_terms(form: TwoPole | Modal, length: float) -> tuple:
    """(slope, offset, terms) of rho(t')/T in the linear region and (gain, terms) in the
    saturated one, taken once per form and ramp."""
    n0, m1, terms = _integral_terms(form)
    gain, held = _saturated(form, length)
    return ((n0 / length, m1 / length, _pole_terms(terms, 1 / length)),
            (float(gain), _pole_terms(held)))


@lru_cache(maxsize=FORMS_KEPT)
def _step_pole_terms(form: TwoPole | Modal) -> tuple:
    gain, terms = _step_terms(form)
    return float(gain), _pole_terms(terms)


# OVER AN ARRAY
def _parts(t: np.ndarray, edges: list[float]) -> tuple[bool, list]:
    """Whether t is ordered, and where it lies past each of the ascending `edges` up to the
    next one: slices over ordered t, masks otherwise."""
    if t.ndim == 1 and (t[1:] >= t[:-1]).all():
        bounds = [int(k) for k in t.searchsorted(edges, side="right")] + [t.size]
        return True, [slice(a, b) for a, b in zip(bounds, bounds[1:])]
    past = [t > edge for edge in edges]
    return False, [a & ~b for a, b in zip(past, past[1:])] + [past[-1]]


def _add_terms(total: np.ndarray, terms: tuple, u: np.ndarray, ordered: bool) -> np.ndarray:
    """Add the pole terms over u >= 0 into `total`, each left out past EXPONENT_FLOOR:
    over ordered u it stops there, otherwise its exponent is clipped there."""
    for p, factor in terms:
        if ordered:
            end = int(u.searchsorted(EXPONENT_FLOOR / p, side="right"))
            x = p * u[:end]
        else:
            end = None
            x = np.maximum(p * u, np.full_like(u, EXPONENT_FLOOR))
        np.exp(x, out=x)
        x *= factor(u[:end])
        total[:end] += x
    return total


def ramp_integral(form: TwoPole | Modal, t) -> np.ndarray:
    """rho(t), the response to a unit ramp u(t) = t; zero before t = 0."""
    t = np.asarray(t, dtype=float)
    n0, m1, terms = _integral_terms(form)
    value = np.zeros_like(t)
    ordered, (after,) = _parts(t, [0.0])
    u = t[after]
    value[after] = _add_terms(n0 * u + m1, _pole_terms(terms), u, ordered)
    return value


def step(form: TwoPole | Modal, t) -> np.ndarray:
    """Response to a unit step at t = 0."""
    t = np.asarray(t, dtype=float)
    gain, terms = _step_pole_terms(form)
    value = np.zeros_like(t)
    ordered, (after,) = _parts(t, [0.0])
    u = t[after]
    value[after] = _add_terms(np.full_like(u, gain), terms, u, ordered)
    return value


def ramp(form: TwoPole | Modal, t, start: float, length: float) -> np.ndarray:
    """Response to a straight 0 -> 1 ramp from `start` lasting `length`: rho(t')/T in the
    linear region (0 <= t' <= T) and (rho(t') - rho(t' - T))/T in the saturated region."""
    t = np.asarray(t, dtype=float) - start
    if length == 0:
        return step(form, t)
    (slope, offset, terms), (gain, held_terms) = _ramp_terms(form, length)
    value = np.zeros_like(t)
    ordered, (rising, held) = _parts(t, [0.0, length])
    u = t[rising]
    value[rising] = _add_terms(slope * u + offset, terms, u, ordered)
    u = t[held] - length
    value[held] = _add_terms(np.full_like(u, gain), held_terms, u, ordered)
    return value


# ONE TIME AT A TIME
# These take numpy's exp and expm1 on one float rather than math's, which differ in the
# last bit at some arguments. The offset search breaks ties between golden-section
# intervals on the last bit of its range, so a last-bit change in a settled time can move
# a table's offset by picoseconds.
def _evaluate(coefficients: tuple, t: float) -> float:
    """The pole terms at one t >= 0."""
    which = coefficients[0]
    if which == "repeated":
        _, p, a, b = coefficients
        return (a + b * t) * np.exp(p * t)
    if which == "real":
        _, p1, c1, p2, c2 = coefficients
        return c1 * np.exp(p1 * t) + c2 * np.exp(p2 * t)
    _, sigma, omega, re, im = coefficients
    return 2 * np.exp(-sigma * t) * (re * np.cos(omega * t) - im * np.sin(omega * t))


@lru_cache(maxsize=FORMS_KEPT)
def _scalar_rho(form: TwoPole | Modal, derivative: int) -> Callable[[float], float]:
    """rho (derivative 0) or the step response (derivative 1) at one t, zero before t = 0."""
    if isinstance(form, Modal):
        modes = tuple(zip(form.poles, form.residues))

        def value(t: float) -> float:
            if not t > 0:
                return 0.0
            total = 0.0
            for p, r in modes:
                if derivative:
                    total = total + r * np.expm1(p * t) / p
                else:
                    total = total + r * (np.expm1(p * t) - p * t) / (p * p)
            return total
        return value
    coefficients = _coefficients(form, derivative)
    n0, m1 = form.n0, form.m1
    if derivative:
        return lambda t: n0 + _evaluate(coefficients, t) if t > 0 else 0.0
    return lambda t: n0 * t + m1 + _evaluate(coefficients, t) if t > 0 else 0.0


def ramp_function(form: TwoPole | Modal, start: float, length: float) -> Callable[[float], float]:
    """ramp() at one time, on floats with the form's constants taken once, as rho(t') and
    rho(t' - T) apart. Root and peak refinement call it a few times per crossing, where
    numpy's cost per call on one value outweighs the sums themselves."""
    if length == 0:
        unit = _scalar_rho(form, 1)
        return lambda t: unit(t - start)
    rho = _scalar_rho(form, 0)
    return lambda t: (rho(t - start) - rho(t - start - length)) / length
