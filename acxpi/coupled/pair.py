"""The victim's far end of a coupled pair in closed form: delay crossings and peak noise."""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property, lru_cache

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError, Pi, Source
from acxpi.coupled.response import ramp, ramp_function
from acxpi.coupled.transfer import Modal, TwoPole, capacitances, coupling_form, victim_form

SAMPLES = 8000          # grid over the window before each crossing or peak is refined
SETTLE = 15             # window ends this many slowest time constants after the last ramp
WEIGHT = 1e-4           # share of the step response below which a pole sets no window
FORMS_KEPT = 4096       # transfer forms held, and the constants of each


@dataclass(frozen=True)
class Pair:
    pi: Pi
    victim: Source
    aggressor: Source
    form: str = "matched"

    @property
    def overlap(self) -> bool:
        v, a = self.victim, self.aggressor
        return bool(v.ramp.swing and a.ramp.swing
                    and a.ramp.start <= v.end and v.ramp.start <= a.end)

    def _other(self, moving: Source, other: Source) -> float:
        """The resistance of `other` while `moving` ramps."""
        if not other.ramp.swing:
            return other.rh_start
        if self.overlap:
            return other.rd
        return other.rh_start if other.ramp.start > moving.end else other.rh_end

    @property
    def victim_resistances(self) -> tuple[float, float]:
        """(victim, aggressor) resistance while the victim ramps."""
        return self.victim.rd, self._other(self.victim, self.aggressor)

    @property
    def coupling_resistances(self) -> tuple[float, float]:
        """(victim, aggressor) resistance while the aggressor ramps."""
        return self._other(self.aggressor, self.victim), self.aggressor.rd

    @cached_property
    def victim_transfer(self) -> TwoPole | Modal:
        return _transfer("victim", self.pi, *self.victim_resistances, self.form)

    @cached_property
    def coupling_transfer(self) -> TwoPole | Modal:
        return _transfer("coupling", self.pi, *self.coupling_resistances, self.form)

    def far_end(self, t) -> np.ndarray:
        """Victim far-end voltage, in VDD, relative to its level before any source moves."""
        v, a = self.victim.ramp, self.aggressor.ramp
        value = np.zeros_like(np.asarray(t, dtype=float))
        if v.swing:
            value = value + v.swing * ramp(self.victim_transfer, t, v.start, v.length)
        if a.swing:
            value = value + a.swing * ramp(self.coupling_transfer, t, a.start, a.length)
        return value

    @cached_property
    def _ramps(self) -> list:
        v, a = self.victim.ramp, self.aggressor.ramp
        parts = []
        if v.swing:
            parts.append((v.swing, ramp_function(self.victim_transfer, v.start, v.length)))
        if a.swing:
            parts.append((a.swing, ramp_function(self.coupling_transfer, a.start, a.length)))
        return parts

    def far_end_at(self, t: float) -> float:
        """far_end() at one time, as a float."""
        value = 0.0
        for swing, part in self._ramps:
            value = value + swing * part(t)
        return float(value)

    def window(self) -> tuple[float, float]:
        moving = [s for s in (self.victim, self.aggressor) if s.ramp.swing]
        if not moving:
            raise CoupledError("pair: neither source moves")
        forms = []
        if self.victim.ramp.swing:
            forms.append(self.victim_transfer)
        if self.aggressor.ramp.swing:
            forms.append(self.coupling_transfer)
        slowest = max(_settling_time(f) for f in forms)
        return (min(s.ramp.start for s in moving),
                max(s.end for s in moving) + SETTLE * slowest)


# An offset search moves only the aggressor's start, so its pairs ask for the same few forms
# again and again, an eigensolve each in the exact form. They are kept by pi, resistances
# and form, and by the pi's node capacitances too: those come through circuit.split, which
# the shared-function checks replace in a running process.
@lru_cache(maxsize=FORMS_KEPT)
def _kept(source: str, pi: Pi, nodes: tuple, rv: float, ra: float, form: str) -> TwoPole | Modal:
    return (victim_form if source == "victim" else coupling_form)(pi, rv, ra, form)


def _transfer(source: str, pi: Pi, rv: float, ra: float, form: str) -> TwoPole | Modal:
    return _kept(source, pi, capacitances(pi), rv, ra, form)


@lru_cache(maxsize=FORMS_KEPT)
def _settling_time(form: TwoPole | Modal) -> float:
    """Time constant of the slowest pole that carries weight in the step response. A pole
    whose zero nearly cancels it would stretch the window, and so the grid, for nothing."""
    if isinstance(form, Modal):
        weights = [abs(r / p) for p, r in zip(form.poles, form.residues)]
        if not sum(weights):
            return max(1 / abs(p) for p in form.poles)
        return max(1 / abs(p) for p, w in zip(form.poles, weights) if w >= WEIGHT * sum(weights))
    p1, p2 = form.poles()
    if abs(p1 - p2) <= 1e-9 * abs(p1):
        return 1 / abs(p1.real)
    weights = [abs((form.n0 + form.n1 * p) / (form.a2 * p * (p - q)))
               for p, q in ((p1, p2), (p2, p1))]
    kept = [p for p, w in zip((p1, p2), weights) if w >= WEIGHT * sum(weights)]
    return max(1 / abs(p.real) for p in kept)


def _grid(pair: Pair) -> tuple[np.ndarray, np.ndarray]:
    begin, end = pair.window()
    t = np.linspace(begin, end, SAMPLES + 1)
    return t, pair.far_end(t)


def crossings(pair: Pair, level: float) -> list[float]:
    """Every time the victim's far end passes `level`, in order."""
    t, value = _grid(pair)
    above = value >= level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        found.append(brentq(lambda x: pair.far_end_at(x) - level, t[k], t[k + 1],
                            xtol=1e-16, rtol=1e-12))
    return found


def crossing(pair: Pair, which: str) -> float:
    """The victim's far end at 50 %: `first` crossing (best delay) or `last` (worst)."""
    swing = pair.victim.ramp.swing
    if not swing:
        raise CoupledError("crossing: the victim is quiet")
    found = crossings(pair, 0.5 * swing)
    if not found:
        raise CoupledError(f"crossing: the victim's far end never reaches 50 % ({pair})")
    if which == "first":
        return found[0]
    if which == "last":
        return found[-1]
    raise CoupledError(f"crossing: which must be 'first' or 'last', got {which!r}")


def delay(pair: Pair, which: str) -> float:
    """Far-end 50 % crossing less the victim ramp's own time to 50 %."""
    v = pair.victim.ramp
    return crossing(pair, which) - circuit.time_origin(v.start, v.length)


def peak_noise(pair: Pair) -> float:
    """Largest excursion of the quiet victim's far end in the aggressor's direction, in VDD."""
    swing = pair.aggressor.ramp.swing
    if pair.victim.ramp.swing or not swing:
        raise CoupledError("peak_noise: the victim must be quiet and the aggressor move")
    t, value = _grid(pair)
    k = int(np.argmax(swing * value))
    lo, hi = t[max(k - 1, 0)], t[min(k + 1, len(t) - 1)]
    best = minimize_scalar(lambda x: -swing * pair.far_end_at(x), bounds=(lo, hi),
                           method="bounded", options={"xatol": 1e-16})
    return max(float(swing * value[k]), -float(best.fun))


def settled(pair: Pair, fraction: float = 0.9) -> float:
    """When the victim's far end, with the aggressor quiet, first passes `fraction` of its
    swing."""
    quiet = Pair(pair.pi, pair.victim, Source.quiet(pair.aggressor.rh_start), pair.form)
    found = crossings(quiet, fraction * pair.victim.ramp.swing)
    if not found:
        raise CoupledError(f"settled: the quiet victim never passes {fraction:g} ({pair})")
    return found[0]
