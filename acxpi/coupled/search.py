"""The extreme of a victim delay over the aggressor offset: a scan of the whole overlap, then
golden section around up to two of the scan's local extremes.

The model runs it on its own waveforms and playback on ngspice's, one step of every point
per batch or deck, so both choose the offsets to refine by this code.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from acxpi.coupled.circuit import CoupledError

MODEL_SWEEP = 64    # offsets over the whole range in the model
SPICE_SWEEP = 31    # in ngspice
DENSE_SWEEP = 121   # the full study's check of the search in ngspice
STEPS = 8           # golden-section steps around each refined extreme
EXTREMES = 2        # local extremes refined at most
BAND_SHARE = 0.05   # an extreme within max(BAND_SHARE of |best|, BAND_FLOOR) of the best is refined
BAND_FLOOR = 2e-12  # s
SHRINK = (3 - math.sqrt(5)) / 2     # 0.382, the golden share of the larger interval


def band(best: float) -> float:
    """The judge's own bound around a best value, s."""
    return max(BAND_SHARE * abs(best), BAND_FLOOR)


@dataclass
class _Bracket:
    a: float
    c: float
    fc: float
    b: float
    steps: int = 0
    pending: float | None = None


@dataclass
class Search:
    lo: float
    hi: float
    sense: str                  # "max" (worst delay) or "min" (best)
    count: int = MODEL_SWEEP
    steps: int = STEPS
    name: str = "search"        # the table point, for errors
    extremes: int = EXTREMES
    seen: list = field(default_factory=list)    # (offset, value) in the order evaluated
    brackets: list = field(default_factory=list)

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise CoupledError(f"{self.name}: sense must be 'max' or 'min', got {self.sense!r}")
        if not (math.isfinite(self.lo) and math.isfinite(self.hi) and self.hi > self.lo):
            raise CoupledError(f"{self.name}: empty offset range [{self.lo!r}, {self.hi!r}]")
        if self.count < 3:
            raise CoupledError(f"{self.name}: a sweep needs at least 3 offsets, got {self.count}")
        self._told = False

    def sweep(self) -> list[float]:
        step = (self.hi - self.lo) / (self.count - 1)
        return [self.lo + k * step for k in range(self.count)]

    def _better(self, a: float, b: float) -> bool:
        return a > b if self.sense == "max" else a < b

    def _check(self, value, offset: float) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CoupledError(f"{self.name}: value {value!r} at offset {offset * 1e12:.3f} ps")
        return float(value)

    # SCAN
    def local_extremes(self, values: list[float]) -> list[int]:
        """Indices of the scan's local extremes, best first; a flat run counts once, at
        its first index."""
        found = []
        last = len(values) - 1
        for k, v in enumerate(values):
            left = k == 0 or self._better(v, values[k - 1])
            right = k == last or not self._better(values[k + 1], v)
            if left and right:
                found.append(k)
        found.sort(key=lambda k: (-values[k] if self.sense == "max" else values[k], k))
        return found

    def tell_sweep(self, values) -> None:
        offsets = self.sweep()
        if values is None or len(values) != len(offsets):
            have = "no" if values is None else len(values)
            raise CoupledError(f"{self.name}: {have} values for {len(offsets)} sweep offsets")
        values = [self._check(v, x) for v, x in zip(values, offsets)]
        self.seen = list(zip(offsets, values))
        chosen = self.local_extremes(values)
        best = values[chosen[0]]
        chosen = [k for k in chosen if abs(values[k] - best) <= band(best)][:self.extremes]

        # each bracket spans the neighbouring scan offsets; at an end of the range it is that end
        self.brackets = [_Bracket(offsets[max(k - 1, 0)], offsets[k], values[k],
                                  offsets[min(k + 1, len(offsets) - 1)]) for k in chosen]
        self._told = True

    # REFINEMENT
    def asks(self) -> list[float]:
        """The offsets of the next golden-section step, one per bracket with steps left;
        empty when every bracket is spent."""
        if not self._told:
            raise CoupledError(f"{self.name}: the sweep has no values yet")
        offsets = []
        for bracket in self.brackets:
            if bracket.pending is not None:
                raise CoupledError(f"{self.name}: offsets asked twice without values")
            if bracket.steps >= self.steps:
                continue
            a, c, b = bracket.a, bracket.c, bracket.b
            bracket.pending = c + SHRINK * (b - c) if b - c >= c - a else c - SHRINK * (c - a)
            offsets.append(bracket.pending)
        return offsets

    def tell(self, values) -> None:
        waiting = [bracket for bracket in self.brackets if bracket.pending is not None]
        if not waiting:
            raise CoupledError(f"{self.name}: values with no offsets asked for")
        if values is None or len(values) != len(waiting):
            have = "no" if values is None else len(values)
            raise CoupledError(f"{self.name}: {have} values for {len(waiting)} offsets asked")
        for bracket, value in zip(waiting, values):
            d, value = bracket.pending, self._check(value, bracket.pending)
            self.seen.append((d, value))
            a, c, b = bracket.a, bracket.c, bracket.b
            if self._better(value, bracket.fc):
                bracket.a, bracket.b = (c, b) if d > c else (a, c)
                bracket.c, bracket.fc = d, value
            elif d > c:
                bracket.b = d
            else:
                bracket.a = d
            bracket.steps += 1
            bracket.pending = None

    @property
    def extreme(self) -> tuple[float, float]:
        """(offset, value) of the extreme over every offset evaluated."""
        if not self.seen:
            raise CoupledError(f"{self.name}: nothing evaluated")
        best = self.seen[0]
        for item in self.seen[1:]:
            if self._better(item[1], best[1]):
                best = item
        return best


def refine(searches: dict, run: Callable) -> dict:
    """Golden-section steps on {key: Search} told their sweeps, every search's step in one
    call: run(step, {key: offsets}) gives {key: values at those offsets}."""
    for step in range(max((search.steps for search in searches.values()), default=0)):
        asked = {key: offsets for key, search in searches.items() if (offsets := search.asks())}
        if not asked:
            break
        told = run(step, asked)
        for key in asked:
            if key not in told:
                raise CoupledError(f"search step {step}: no values for {key}")
            searches[key].tell(told[key])
    return searches


def extreme(f: Callable[[float], float], lo: float, hi: float, sense: str,
            count: int = MODEL_SWEEP, steps: int = STEPS, name: str = "search") -> Search:
    """Run the whole search on a function of the offset."""
    search = Search(lo, hi, sense, count, steps, name)
    search.tell_sweep([f(x) for x in search.sweep()])
    while offsets := search.asks():
        search.tell([f(x) for x in offsets])
    return search
