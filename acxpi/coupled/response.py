"""Step and ramp responses of a two-pole form, in closed form per kind of pole pair, and of
a modal sum."""
from __future__ import annotations

import numpy as np

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.transfer import Modal, TwoPole

# a pair whose discriminant is within this share of a1^2 is taken as repeated; the step
# response then moves by about a tenth of this share, far below any bound
REPEATED = 1e-6


def kind(form: TwoPole) -> str:
    if not (form.a1 > 0 and form.a2 > 0):
        raise CoupledError(f"two-pole form {form}: a1 and a2 must be > 0")
    discriminant = form.a1 * form.a1 - 4 * form.a2
    if abs(discriminant) <= REPEATED * form.a1 * form.a1:
        return "repeated"
    return "real" if discriminant > 0 else "complex"


def _terms(form: TwoPole, t: np.ndarray, derivative: int) -> np.ndarray:
    """The pole terms of rho(t) = L^-1[H(s)/s^2] (derivative 0) or of the step response
    (derivative 1), for t >= 0."""
    n0, n1, a2 = form.n0, form.n1, form.a2
    which = kind(form)
    if which == "repeated":
        # a2 is set to a1^2/4 exactly so that rho(0) = 0 and the ramp stays continuous
        a2 = form.a1 * form.a1 / 4
        p = -form.a1 / (2 * a2)
        k2 = (n0 + n1 * p) / (a2 * p * p)
        k1 = -(2 * n0 + n1 * p) / (a2 * p ** 3)
        if derivative:
            return (k2 + p * k1 + p * k2 * t) * np.exp(p * t)
        return (k1 + k2 * t) * np.exp(p * t)
    p1, p2 = form.poles()
    if which == "real":
        p1, p2 = p1.real, p2.real
        c1 = (n0 + n1 * p1) / (a2 * p1 * p1 * (p1 - p2))
        c2 = (n0 + n1 * p2) / (a2 * p2 * p2 * (p2 - p1))
        if derivative:
            return c1 * p1 * np.exp(p1 * t) + c2 * p2 * np.exp(p2 * t)
        return c1 * np.exp(p1 * t) + c2 * np.exp(p2 * t)
    # complex pair -sigma +- j omega: twice the real part of one term
    sigma, omega = -p1.real, abs(p1.imag)
    p = complex(-sigma, omega)
    c = (n0 + n1 * p) / (a2 * p * p * (p - p.conjugate()))
    if derivative:
        c = c * p
    return 2 * np.exp(-sigma * t) * (c.real * np.cos(omega * t) - c.imag * np.sin(omega * t))


def _modal(form: Modal, t: np.ndarray, derivative: int) -> np.ndarray:
    """rho(t) = sum r (exp(p t) - 1 - p t) / p^2 (derivative 0) or the step response
    sum r (exp(p t) - 1) / p (derivative 1), for t >= 0."""
    value = np.zeros_like(t)
    for p, r in zip(form.poles, form.residues):
        if derivative:
            value = value + r * np.expm1(p * t) / p
        else:
            value = value + r * (np.expm1(p * t) - p * t) / (p * p)
    return value


def ramp_integral(form: TwoPole | Modal, t) -> np.ndarray:
    """rho(t), the response to a unit ramp u(t) = t; zero before t = 0."""
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)
    if isinstance(form, Modal):
        value = _modal(form, after, 0)
    else:
        value = form.n0 * after + form.m1 + _terms(form, after, 0)
    return np.where(t > 0, value, 0.0)


def step(form: TwoPole | Modal, t) -> np.ndarray:
    """Response to a unit step at t = 0."""
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)
    if isinstance(form, Modal):
        value = _modal(form, after, 1)
    else:
        value = form.n0 + _terms(form, after, 1)
    return np.where(t > 0, value, 0.0)


def ramp(form: TwoPole | Modal, t, start: float, length: float) -> np.ndarray:
    """Response to a straight 0 -> 1 ramp from `start` lasting `length`: rho(t')/T in the
    linear region (0 <= t' <= T) and (rho(t') - rho(t' - T))/T in the saturated region."""
    t = np.asarray(t, dtype=float) - start
    if length == 0:
        return step(form, t)
    return (ramp_integral(form, t) - ramp_integral(form, t - length)) / length
