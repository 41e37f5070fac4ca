"""Transfer functions of the coupled pi to the victim's far end, and their two-pole forms."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from acxpi.coupled.circuit import CoupledError, Pi

MOMENTS = 4
FORMS = ("matched", "truncated")


@dataclass(frozen=True)
class TwoPole:
    """(n0 + n1 s) / (1 + a1 s + a2 s^2), with a2 > 0 and a1 > 0."""
    n0: float
    n1: float
    a1: float
    a2: float
    origin: str = "matched"     # matched, exact-poles or truncated

    @property
    def m1(self) -> float:
        return self.n1 - self.a1 * self.n0

    def poles(self) -> tuple[complex, complex]:
        root = np.sqrt(complex(self.a1 * self.a1 - 4 * self.a2))
        return (-self.a1 + root) / (2 * self.a2), (-self.a1 - root) / (2 * self.a2)

    def __call__(self, s: complex) -> complex:
        return (self.n0 + self.n1 * s) / (1 + self.a1 * s + self.a2 * s * s)


# MOMENTS IN CLOSED FORM
def _step(pi: Pi, rv: float, ra: float, p1, p2, q1, q2, scaled: bool):
    """One moment step x' = -G^-1 C x of the pi: p the victim's near and far node, q the
    aggressor's. With `scaled`, p holds the victim's values divided by Cc, which keeps the
    aggressor-driven victim finite at Cc = 0."""
    k = pi.cc / 2
    c1 = pi.cg / 2 + k
    c2 = c1 + pi.cl
    if scaled:
        vic1, vic2 = c1 * p1 - q1 / 2, c2 * p2 - q2 / 2
        agg1, agg2 = c1 * q1 - k * pi.cc * p1, c2 * q2 - k * pi.cc * p2
    else:
        vic1, vic2 = c1 * p1 - k * q1, c2 * p2 - k * q2
        agg1, agg2 = c1 * q1 - k * p1, c2 * q2 - k * p2
    p1n = -rv * (vic1 + vic2)
    q1n = -ra * (agg1 + agg2)
    return p1n, p1n - pi.r * vic2, q1n, q1n - pi.r * agg2


def victim_moments(pi: Pi, rv: float, ra: float, count: int = MOMENTS) -> list[float]:
    """m0..m(count-1) of H_vv, the victim source to the victim's far end."""
    state = (1.0, 1.0, 0.0, 0.0)
    result = [state[1]]
    for _ in range(count - 1):
        state = _step(pi, rv, ra, *state, scaled=False)
        result.append(state[1])
    return result


def coupling_moments(pi: Pi, rv: float, ra: float, count: int = MOMENTS) -> list[float]:
    """g0..g(count-1) of G, where H_va = Cc s G(s) is the aggressor source to the victim's
    far end. H_va's moments are m0 = 0 and m(j+1) = Cc g(j)."""
    # first step written out: the victim's nodes take Cc (rv, rv + r/2), divided by Cc
    k = pi.cc / 2
    c1 = pi.cg / 2 + k
    c2 = c1 + pi.cl
    q1 = -ra * (c1 + c2)
    state = (rv, rv + pi.r / 2, q1, q1 - pi.r * c2)
    result = [state[1]]
    for _ in range(count - 1):
        state = _step(pi, rv, ra, *state, scaled=True)
        result.append(state[1])
    return result


# EXACT CIRCUIT
def matrices(pi: Pi, rv: float, ra: float) -> tuple[np.ndarray, np.ndarray]:
    """G and C of the nodes (victim near, victim far, aggressor near, aggressor far)."""
    g = 1 / pi.r
    G = np.array([[1 / rv + g, -g, 0, 0], [-g, g, 0, 0],
                  [0, 0, 1 / ra + g, -g], [0, 0, -g, g]])
    k = pi.cc / 2
    c1 = pi.cg / 2 + k
    c2 = c1 + pi.cl
    C = np.array([[c1, 0, -k, 0], [0, c2, 0, -k], [-k, 0, c1, 0], [0, -k, 0, c2]])
    return G, C


def exact_poles(pi: Pi, rv: float, ra: float, source: str) -> list[tuple[complex, complex]]:
    """(pole, residue) of the exact pi's transfer function from `source` (victim or
    aggressor) to the victim's far end, slowest pole first."""
    G, C = matrices(pi, rv, ra)
    A = -np.linalg.solve(C, G)
    values, vectors = np.linalg.eig(A)
    drive = np.zeros(4)
    drive[0 if source == "victim" else 2] = 1 / (rv if source == "victim" else ra)
    right = np.linalg.solve(vectors, np.linalg.solve(C, drive))
    residues = vectors[1, :] * right
    order = np.argsort(np.abs(values))
    return [(complex(values[i]), complex(residues[i])) for i in order]


def exact_response(pi: Pi, rv: float, ra: float, source: str, s: complex) -> complex:
    G, C = matrices(pi, rv, ra)
    drive = np.zeros(4)
    drive[0 if source == "victim" else 2] = 1 / (rv if source == "victim" else ra)
    return complex(np.linalg.solve(G + s * C, drive)[1])


def _denominator(pi: Pi, rv: float, ra: float) -> tuple[float, float]:
    """d1, d2 of det(G + sC) / det(G) = 1 + d1 s + d2 s^2 + ..., from M = G^-1 C."""
    G, C = matrices(pi, rv, ra)
    M = np.linalg.solve(G, C)
    trace = float(np.trace(M))
    return trace, 0.5 * (trace * trace - float(np.trace(M @ M)))


# TWO-POLE FORMS
def _stable(a1: float, a2: float) -> bool:
    return bool(np.isfinite(a1) and np.isfinite(a2) and a1 > 0 and a2 > 0)


def _dominant(pi: Pi, rv: float, ra: float, source: str) -> tuple[float, float]:
    """a1, a2 of the two dominant exact poles: those with the largest residue terms |r/p|.
    The slowest poles are not always the ones to keep, because at small Cc the aggressor
    line's own poles sit in H_vv with almost no weight."""
    pairs = exact_poles(pi, rv, ra, source)
    ranked = sorted(pairs, key=lambda pair: -abs(pair[1] / pair[0]))
    kept = sorted((p for p, _ in ranked[:2]), key=abs)
    p1, p2 = kept
    if (p1.imag or p2.imag) and abs(p2 - p1.conjugate()) > 1e-9 * abs(p1):
        raise CoupledError(f"pi {pi}: {source} dominant poles {p1}, {p2} are not a pair")
    a1 = float(-(1 / p1 + 1 / p2).real)
    a2 = float((1 / (p1 * p2)).real)
    return a1, a2


def victim_form(pi: Pi, rv: float, ra: float, form: str = "matched") -> TwoPole:
    """H_vv as a two-pole form. `matched` holds m0..m3, or, where that is unstable, the two
    dominant exact poles with m0 and m1; `truncated` is the paper's own reduction."""
    m0, m1, m2, m3 = victim_moments(pi, rv, ra)
    if form == "truncated":
        d1, d2 = _denominator(pi, rv, ra)
        return TwoPole(m0, m1 + d1 * m0, d1, d2, "truncated")
    if form != "matched":
        raise CoupledError(f"form: unknown two-pole form {form!r} (one of {', '.join(FORMS)})")
    det = m1 * m1 - m0 * m2
    a1 = (m0 * m3 - m1 * m2) / det if det else np.nan
    a2 = (m2 * m2 - m1 * m3) / det if det else np.nan
    if _stable(a1, a2):
        return TwoPole(m0, m1 + a1 * m0, a1, a2, "matched")
    a1, a2 = _dominant(pi, rv, ra, "victim")
    return TwoPole(m0, m1 + a1 * m0, a1, a2, "exact-poles")


def coupling_form(pi: Pi, rv: float, ra: float, form: str = "matched") -> TwoPole:
    """H_va = Cc s G(s) as a two-pole form with n0 = 0. `matched` holds H_va's m0..m3
    (G's g0..g2), or the two dominant exact poles with m0 and m1; `truncated` is the paper's."""
    g0, g1, g2, _ = coupling_moments(pi, rv, ra)
    if form == "truncated":
        d1, d2 = _denominator(pi, rv, ra)
        return TwoPole(0.0, pi.cc * g0, d1, d2, "truncated")
    if form != "matched":
        raise CoupledError(f"form: unknown two-pole form {form!r} (one of {', '.join(FORMS)})")
    a1 = -g1 / g0
    a2 = -(g2 + a1 * g1) / g0
    if _stable(a1, a2):
        return TwoPole(0.0, pi.cc * g0, a1, a2, "matched")
    a1, a2 = _dominant(pi, rv, ra, "aggressor")
    return TwoPole(0.0, pi.cc * g0, a1, a2, "exact-poles")
