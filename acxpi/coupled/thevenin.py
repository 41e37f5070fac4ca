"""A driver on a net as the paper's Thevenin source, from an effective-capacitance iteration."""
from __future__ import annotations

import json
import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, minimize_scalar
from scipy.special import lambertw

from acxpi.coupled import circuit
from acxpi.coupled.transfer import matrices
from acxpi.driver import EDGES, RD_LOADS, TheveninError

ITERATIONS = 20
TOLERANCE = 1e-4       # share of C1 + C2 that Ceff may still move in the last round
LN4 = math.log(4.0)

# One driver simulation costs about as much for fifty loads as for one (seconds), so each
# (edge, slew) is simulated once over this grid and every Ceff is read off cubic splines.
# Between grid loads the splines stayed inside the simulation's own step bound (0.2 % or
# 0.1 ps) on a 60-load sweep of both inv_8 drivers at 10 ps and 400 ps.
LOAD_GRID = np.unique(np.r_[0.0, np.geomspace(0.05e-15, 2e-12, 40), RD_LOADS])
_CURVES: dict = {}


class Thevenin(NamedTuple):
    t0: float           # s, input 50 % to the start of the ramp
    ramp: float         # s, rail to rail
    rd: float           # ohm
    ceff: float         # F
    iterations: int
    slew: float         # s, the driver's own output 20-80 % into Ceff, which the ramp is fitted to
    step: float         # s, 20-80 % of a step behind rd Ceff (rd Ceff ln 4)
    clamped: bool       # the ramp is a step, because even a step is slower than `slew`
    on_clamp: bool = False  # settled where the driver's 20-80 % equals the step's


class _Curve(NamedTuple):
    rd: float
    mid: CubicSpline    # output 50 % time against load
    slew: CubicSpline   # output 20-80 % against load


def _key(driver, edge, slew):
    surface = json.dumps(driver.surface.to_json(), sort_keys=True)
    return surface, bool(driver.rising_input[edge]), float(slew)


def _check(driver, edge, slew):
    if edge not in EDGES:
        raise TheveninError(f"{driver.kit} {driver.cell}: edge must be 'rise' or 'fall', not {edge!r}")
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
        raise TheveninError(f"{driver.kit} {driver.cell} {edge}: input slew must be > 0 s, not {slew!r}")


def prepare(driver, edge: str, slews) -> None:
    """Simulate the driver over LOAD_GRID at every slew not yet held, in one run."""
    slews = [float(s) for s in np.atleast_1d(slews)]
    for s in slews:
        _check(driver, edge, s)
    todo = sorted({s for s in slews if _key(driver, edge, s) not in _CURVES})
    if not todo:
        return
    grid_slews = np.repeat(todo, len(LOAD_GRID))
    grid_loads = np.tile(LOAD_GRID, len(todo))
    try:
        x = driver.crossings(edge, grid_slews, grid_loads)
    except RuntimeError as exc:
        raise TheveninError(f"{driver.kit} {driver.cell} {edge}: driver on the load grid: {exc}") from None
    heavy = np.searchsorted(LOAD_GRID, RD_LOADS)
    for n, s in enumerate(todo):
        rows = x[n * len(LOAD_GRID):(n + 1) * len(LOAD_GRID)]
        mid, slew = rows[:, 4], rows[:, 7] - rows[:, 1]
        rd = (mid[heavy[1]] - mid[heavy[0]]) / (RD_LOADS[1] - RD_LOADS[0])
        _CURVES[_key(driver, edge, s)] = _Curve(float(rd), CubicSpline(LOAD_GRID, mid),
                                                 CubicSpline(LOAD_GRID, slew))


def _curve(driver, edge, slew) -> _Curve:
    prepare(driver, edge, [slew])
    return _CURVES[_key(driver, edge, slew)]


def lumped_time(level: float, ramp: float, tau: float) -> float:
    """Time from the start of a unit ramp of length `ramp` until a lumped RC of time
    constant `tau` behind it reaches `level` (0 < level < 1), s."""
    if ramp == 0:
        return -tau * math.log1p(-level)
    q = ramp / tau
    if level <= (q + math.expm1(-q)) / q:
        # inside the ramp: x - 1 + exp(-x) = level q, one Newton step after Lambert W
        a = level * q
        x = a + 1 + lambertw(-math.exp(-(a + 1))).real
        if x > 0:
            x -= (x + math.expm1(-x) - a) / -math.expm1(-x)
    else:
        x = q + math.log(-math.expm1(-q) / (q * (1 - level)))
    return tau * x


def _lumped_slew(q: float) -> float:
    """20-80 % time of a lumped RC behind a ramp of q time constants, in time constants."""
    return lumped_time(0.8, q, 1.0) - lumped_time(0.2, q, 1.0)


def _stepped(slew: float, tau: float) -> bool:
    """Even a step through tau has a 20-80 % time of at least `slew`."""
    return slew / tau <= LN4


def _longest_step_like() -> float:
    """The longest ramp, in time constants, whose lumped response has a step's 20-80 %:
    its 20 % point falls just at its end."""
    return brentq(lambda q: (q + math.expm1(-q)) / q - 0.2, 1e-6, 2.0, xtol=1e-14, rtol=1e-14)


def _fit_ramp(slew: float, tau: float) -> float:
    """Ramp length whose response through tau has the given 20-80 % time; 0 where even a
    step is slower. Every ramp up to 0.464 tau has exactly a step's 20-80 %, because both
    points fall after its end, so the length jumps from 0 to there at the clamp."""
    if _stepped(slew, tau):
        return 0.0
    target = slew / tau
    hi = target / 0.6 + 4       # the response's 20-80 % time is at least 0.6 of the ramp
    return tau * brentq(lambda q: _lumped_slew(q) - target, 0.0, hi, xtol=1e-12, rtol=1e-12)


def _pi_modes(rd, pi, neighbour=None, node=0):
    """Poles and residues of a node's step response final + sum(k exp(p t)). Without a
    neighbour the coupling capacitance counts to ground; with one, the other line of the
    pair is held behind `neighbour` ohms and moves with the coupling (nodes: 0 near end,
    1 far end, 2 and 3 the other line's)."""
    if neighbour is None:
        ground, coupling = circuit.split(pi.cg, pi.cc, 1)
        c1 = ground[0] + coupling[0]
        c2 = ground[1] + coupling[1] + pi.cl
        gd, g = 1 / rd, 1 / pi.r
        a11, a12, a21, a22 = -(gd + g) / c1, g / c1, g / c2, -g / c2
        root = math.sqrt((a11 - a22) ** 2 + 4 * a12 * a21)
        fast = (a11 + a22 - root) / 2
        slow = gd * g / (c1 * c2) / fast
        k_slow = (gd / c1 + fast) / (slow - fast)
        return (slow, fast), (k_slow, -1 - k_slow)
    G, C = matrices(pi, rd, neighbour)
    drive = np.array([1 / rd, 0.0, 0.0, 0.0])
    final = np.linalg.solve(G, drive)
    poles, vectors = np.linalg.eig(-np.linalg.solve(C, G))
    if np.max(np.abs(poles.imag)) > 1e-9 * np.max(np.abs(poles.real)) or np.max(poles.real) >= 0:
        raise TheveninError(f"coupled pi with the neighbour behind {neighbour:g} ohm: poles {poles}")
    weights = np.linalg.solve(vectors.real, -final)
    order = np.argsort(-poles.real)         # slowest first
    return (tuple(float(poles.real[i]) for i in order),
            tuple(float(weights[i] * vectors.real[node, i]) for i in order))


def _ramp_wave(poles, residues, final, ramp):
    def integral(u):
        if u <= 0:
            return 0.0
        return final * u + sum(k / p * math.expm1(p * u) for p, k in zip(poles, residues))

    def wave(u):
        if ramp == 0:
            return final + sum(k * math.exp(p * u) for p, k in zip(poles, residues)) if u > 0 else 0.0
        return (integral(u) - integral(u - ramp)) / ramp

    return wave


def neighbour_peak(ramp: float, rd: float, pi, neighbour: float) -> float:
    """Largest excursion of the held line's near end while a unit ramp of length `ramp`
    behind `rd` drives the other line, as a share of the swing."""
    poles, residues = _pi_modes(rd, pi, neighbour, node=2)
    wave = _ramp_wave(poles, residues, 0.0, ramp)
    t = np.linspace(0.0, ramp - 12 / poles[0], 4001)
    values = np.array([wave(u) for u in t])
    k = int(np.argmax(values))
    lo, hi = t[max(k - 1, 0)], t[min(k + 1, len(t) - 1)]
    best = minimize_scalar(lambda u: -wave(u), bounds=(lo, hi), method="bounded",
                           options={"xatol": 1e-16})
    return max(float(values[k]), -float(best.fun))


def near_end_time(level: float, ramp: float, rd: float, pi, neighbour=None) -> float:
    """Time from the start of a unit ramp of length `ramp` behind `rd` until the near end
    of the pi (C1 = cg/2 + cc/2, r, C2 = C1 + cl) reaches `level`, s."""
    poles, residues = _pi_modes(rd, pi, neighbour)
    wave = _ramp_wave(poles, residues, 1.0, ramp)
    hi = ramp - 40 / poles[0]
    return brentq(lambda u: wave(u) - level, 0.0, hi, xtol=1e-20, rtol=1e-12)


def _match(time: float, ramp: float, rd: float) -> float:
    """The lumped capacitance that the ramp behind rd charges to 50 % in `time`."""
    step = time / math.log(2)
    if ramp == 0:
        return step / rd
    tau = brentq(lambda t: lumped_time(0.5, ramp, t) - time, step * 1e-9, step,
                 xtol=1e-24, rtol=1e-12)
    return tau / rd


def thevenin(driver, edge: str, slew: float, pi, net: str = "", limit: int = ITERATIONS,
             neighbour: float | None = None) -> Thevenin:
    """Ramp start, ramp length, rd and Ceff of the driver's output edge on the pi, for an
    input of 20-80 % slew `slew`. The coupling capacitance counts to ground, or with
    `neighbour` to the other line held behind that many ohms. Where the driver's own
    output is faster than a step behind rd Ceff, the ramp is a step and `clamped` is set."""
    _check(driver, edge, slew)
    if not (isinstance(limit, int) and limit >= 1):
        raise TheveninError(f"{driver.kit} {driver.cell}: iteration limit must be a count >= 1, not {limit!r}")
    where = f"{driver.kit} {driver.cell} {edge} slew {slew * 1e12:g} ps net {net or '(unnamed)'}"
    ground, coupling = circuit.split(pi.cg, pi.cc, 1)
    total = sum(ground) + sum(coupling) + pi.cl
    if total > LOAD_GRID[-1]:
        raise TheveninError(f"{where}: C1 + C2 = {total * 1e15:.1f} fF is beyond the load grid "
                            f"({LOAD_GRID[-1] * 1e15:.0f} fF)")
    curve = _curve(driver, edge, slew)
    rd = curve.rd
    if not rd > 0:
        raise TheveninError(f"{where}: rd = {rd!r} ohm")

    ceff, last = total, None
    for count in range(1, limit + 1):
        if not 0 < ceff <= LOAD_GRID[-1]:
            raise TheveninError(f"{where}: Ceff {ceff * 1e15:.3f} fF left the load grid")
        mid, out_slew = float(curve.mid(ceff)), float(curve.slew(ceff))
        tau = rd * ceff
        ramp = _fit_ramp(out_slew, tau)
        t0 = mid - lumped_time(0.5, ramp, tau)
        moved = _match(near_end_time(0.5, ramp, rd, pi, neighbour), ramp, rd)
        clamped = _stepped(out_slew, tau)
        if abs(moved - ceff) < TOLERANCE * total:
            return Thevenin(t0, ramp, rd, ceff, count, out_slew, LN4 * tau, clamped)
        if last is not None and last[1] != clamped and abs(moved - last[0]) < TOLERANCE * total:
            # The rounds alternate across the clamp, where the fitted ramp jumps from zero
            # to 0.464 tau, so no Ceff on either side holds. Ceff settles where the driver's
            # 20-80 % equals the step's, and the ramp is the one up to that length, all of
            # which share the step's 20-80 %, whose near end gives back that Ceff.
            return _on_clamp(curve, rd, pi, neighbour, sorted((ceff, last[0])), count, where)
        last = (ceff, clamped)
        ceff = moved
    raise TheveninError(f"{where}: Ceff did not settle in {limit} round{'s' if limit > 1 else ''} "
                        f"(last {ceff * 1e15:.3f} fF of C1 + C2 = {total * 1e15:.3f} fF)")


def _on_clamp(curve: _Curve, rd: float, pi, neighbour, between, count: int, where: str) -> Thevenin:
    try:
        ceff = brentq(lambda c: float(curve.slew(c)) - LN4 * rd * c, *between,
                      xtol=1e-24, rtol=1e-12)
        longest = _longest_step_like() * rd * ceff
        ramp = brentq(lambda r: _match(near_end_time(0.5, r, rd, pi, neighbour), r, rd) - ceff,
                      0.0, longest, xtol=1e-18, rtol=1e-12)
    except ValueError:
        raise TheveninError(f"{where}: Ceff alternates across the clamp between "
                            f"{between[0] * 1e15:.3f} and {between[1] * 1e15:.3f} fF, and no "
                            f"ramp on its edge gives back its own Ceff") from None
    tau = rd * ceff
    out_slew = float(curve.slew(ceff))
    t0 = float(curve.mid(ceff)) - lumped_time(0.5, ramp, tau)
    return Thevenin(t0, ramp, rd, ceff, count, out_slew, LN4 * tau, ramp == 0, True)
