"""Transfer functions of the coupled pi to the victim's far end, and their two-pole forms."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.linalg import eigh

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError, Pi

MOMENTS = 4
FORMS = ("matched", "truncated", "exact")
# poles closer than this share of their size are one pole of the modal sum
COINCIDENT = 1e-9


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


@dataclass(frozen=True)
class Modal:
    """sum r_i / (s - p_i) over simple, real, negative poles."""
    poles: tuple[float, ...]
    residues: tuple[float, ...]

    def __post_init__(self):
        poles, residues = np.asarray(self.poles), np.asarray(self.residues)
        if poles.ndim != 1 or poles.size == 0 or poles.shape != residues.shape:
            raise CoupledError(f"modal form: {poles.size} poles against {residues.size} residues")
        if np.iscomplexobj(poles) and np.any(poles.imag != 0):
            raise CoupledError(f"modal form: complex pole among {self.poles}")
        if np.iscomplexobj(residues) and np.any(residues.imag != 0):
            raise CoupledError(f"modal form: complex residue among {self.residues}")
        poles, residues = poles.real.astype(float), residues.real.astype(float)
        if not (np.all(np.isfinite(poles)) and np.all(np.isfinite(residues)) and np.all(poles < 0)):
            raise CoupledError(f"modal form: poles must be finite and < 0, got {self.poles}")
        ordered = np.sort(poles)
        if np.any(np.diff(ordered) <= COINCIDENT * np.abs(ordered[1:])):
            raise CoupledError(f"modal form: repeated pole among {self.poles}")
        object.__setattr__(self, "poles", tuple(float(p) for p in poles))
        object.__setattr__(self, "residues", tuple(float(r) for r in residues))

    @property
    def m1(self) -> float:
        return -sum(r / (p * p) for p, r in zip(self.poles, self.residues))

    def __call__(self, s: complex) -> complex:
        return sum(r / (s - p) for p, r in zip(self.poles, self.residues))


# MOMENTS IN CLOSED FORM
def capacitances(pi: Pi) -> tuple[float, float, float, float]:
    """(c1, c2, k1, k2): self capacitance of a line's near and far node (ground, coupling
    and, at the far end, the receiver) and the coupling there."""
    ground, coupling = circuit.split(pi.cg, pi.cc, 1)
    k1, k2 = coupling
    return ground[0] + k1, ground[1] + k2 + pi.cl, k1, k2


def _shares(k1: float, k2: float) -> tuple[float, float]:
    """Each end's part of the coupling. Without coupling H_va = Cc s G(s) is zero whatever
    the shares, so the pi's own half at each end keeps G finite."""
    total = k1 + k2
    return (k1 / total, k2 / total) if total > 0 else (0.5, 0.5)


def _step(pi: Pi, rv: float, ra: float, p1, p2, q1, q2, scaled: bool):
    """One moment step x' = -G^-1 C x of the pi: p the victim's near and far node, q the
    aggressor's. With `scaled`, p holds the victim's values divided by Cc, which keeps the
    aggressor-driven victim finite at Cc = 0."""
    c1, c2, k1, k2 = capacitances(pi)
    if scaled:
        w1, w2 = _shares(k1, k2)
        total = k1 + k2
        vic1, vic2 = c1 * p1 - w1 * q1, c2 * p2 - w2 * q2
        agg1, agg2 = c1 * q1 - k1 * total * p1, c2 * q2 - k2 * total * p2
    else:
        vic1, vic2 = c1 * p1 - k1 * q1, c2 * p2 - k2 * q2
        agg1, agg2 = c1 * q1 - k1 * p1, c2 * q2 - k2 * p2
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


def coupling(pi: Pi) -> float:
    """Cc of H_va = Cc s G(s): the coupling capacitance over both ends."""
    _, _, k1, k2 = capacitances(pi)
    return k1 + k2


def coupling_moments(pi: Pi, rv: float, ra: float, count: int = MOMENTS) -> list[float]:
    """g0..g(count-1) of G, where H_va = Cc s G(s) is the aggressor source to the victim's
    far end. H_va's moments are m0 = 0 and m(j+1) = Cc g(j)."""
    # first step written out: the victim's nodes take (rv, rv + r w2) times Cc, w2 the far
    # end's share of it, divided by Cc
    c1, c2, k1, k2 = capacitances(pi)
    _, w2 = _shares(k1, k2)
    q1 = -ra * (c1 + c2)
    state = (rv, rv + pi.r * w2, q1, q1 - pi.r * c2)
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
    c1, c2, k1, k2 = capacitances(pi)
    C = np.array([[c1, 0, -k1, 0], [0, c2, 0, -k2], [-k1, 0, c1, 0], [0, -k2, 0, c2]])
    return G, C


def _drive(rv: float, ra: float, source: str) -> np.ndarray:
    if source not in ("victim", "aggressor"):
        raise CoupledError(f"source must be victim or aggressor, got {source!r}")
    drive = np.zeros(4)
    drive[0 if source == "victim" else 2] = 1 / (rv if source == "victim" else ra)
    return drive


def modal_form(pi: Pi, rv: float, ra: float, source: str) -> Modal:
    """The exact pi's transfer function from `source` to the victim's far end as a sum over
    all its poles. G and C are symmetric and C positive definite, so the pencil's poles are
    real and its modes C-orthonormal: residue r_i = v_i[far] v_i[source node] / R."""
    G, C = matrices(pi, rv, ra)
    values, vectors = eigh(G, C)
    weights = vectors[1, :] * (vectors.T @ _drive(rv, ra, source))
    # Equal poles (the two lines alike without coupling) are one pole of the sum; their
    # modes mix freely, so only the summed residue is defined.
    poles, residues = [], []
    for value, weight in sorted(zip(-values, weights), reverse=True):
        if poles and abs(value - poles[-1]) <= COINCIDENT * abs(value):
            residues[-1] += weight
        else:
            poles.append(value)
            residues.append(weight)
    return Modal(tuple(poles), tuple(residues))


def exact_poles(pi: Pi, rv: float, ra: float, source: str) -> list[tuple[complex, complex]]:
    """(pole, residue) of the exact pi's transfer function from `source` (victim or
    aggressor) to the victim's far end, slowest pole first."""
    G, C = matrices(pi, rv, ra)
    A = -np.linalg.solve(C, G)
    values, vectors = np.linalg.eig(A)
    right = np.linalg.solve(vectors, np.linalg.solve(C, _drive(rv, ra, source)))
    residues = vectors[1, :] * right
    order = np.argsort(np.abs(values))
    return [(complex(values[i]), complex(residues[i])) for i in order]


def exact_response(pi: Pi, rv: float, ra: float, source: str, s: complex) -> complex:
    G, C = matrices(pi, rv, ra)
    return complex(np.linalg.solve(G + s * C, _drive(rv, ra, source))[1])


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


def victim_form(pi: Pi, rv: float, ra: float, form: str = "matched") -> TwoPole | Modal:
    """H_vv as a two-pole form. `matched` holds m0..m3, or, where that is unstable, the two
    dominant exact poles with m0 and m1; `truncated` is the paper's own reduction; `exact`
    keeps every pole."""
    if form == "exact":
        return modal_form(pi, rv, ra, "victim")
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


def coupling_form(pi: Pi, rv: float, ra: float, form: str = "matched") -> TwoPole | Modal:
    """H_va = Cc s G(s) as a two-pole form with n0 = 0. `matched` holds H_va's m0..m3
    (G's g0..g2), or the two dominant exact poles with m0 and m1; `truncated` is the
    paper's; `exact` keeps every pole."""
    if form == "exact":
        return modal_form(pi, rv, ra, "aggressor")
    cc = coupling(pi)
    g0, g1, g2, _ = coupling_moments(pi, rv, ra)
    if form == "truncated":
        d1, d2 = _denominator(pi, rv, ra)
        return TwoPole(0.0, cc * g0, d1, d2, "truncated")
    if form != "matched":
        raise CoupledError(f"form: unknown two-pole form {form!r} (one of {', '.join(FORMS)})")
    a1 = -g1 / g0
    a2 = -(g2 + a1 * g1) / g0
    if _stable(a1, a2):
        return TwoPole(0.0, cc * g0, a1, a2, "matched")
    a1, a2 = _dominant(pi, rv, ra, "aggressor")
    return TwoPole(0.0, cc * g0, a1, a2, "exact-poles")
