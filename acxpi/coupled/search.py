"""The extreme of a victim delay over the aggressor offset: a fixed sweep, then golden section.

The model runs it on its own waveforms and playback runs it on ngspice's, one step of all
points per deck, so both find their own extreme over the same range.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

from acxpi.coupled.circuit import CoupledError

SWEEP = 15          # offsets over the whole range
STEPS = 8           # golden-section steps after the sweep
SHRINK = (3 - math.sqrt(5)) / 2     # 0.382, the golden share of the larger interval


@dataclass
class Search:
    lo: float
    hi: float
    sense: str                  # "max" (worst delay) or "min" (best)
    count: int = SWEEP
    steps: int = STEPS
    seen: list = field(default_factory=list)    # (offset, value) in the order evaluated
    _bracket: tuple | None = None
    _pending: float | None = None

    def __post_init__(self):
        if self.sense not in ("max", "min"):
            raise CoupledError(f"search: sense must be 'max' or 'min', got {self.sense!r}")
        if not self.hi > self.lo:
            raise CoupledError(f"search: empty offset range [{self.lo!r}, {self.hi!r}]")
        if self.count < 3:
            raise CoupledError(f"search: a sweep needs at least 3 offsets, got {self.count}")

    def sweep(self) -> list[float]:
        step = (self.hi - self.lo) / (self.count - 1)
        return [self.lo + k * step for k in range(self.count)]

    def _better(self, a: float, b: float) -> bool:
        return a > b if self.sense == "max" else a < b

    def _check(self, value) -> float:
        value = float(value)
        if not math.isfinite(value):
            raise CoupledError(f"search: value {value!r} at an offset")
        return value

    def tell_sweep(self, values) -> None:
        offsets = self.sweep()
        values = [self._check(v) for v in values]
        if len(values) != len(offsets):
            raise CoupledError(f"search: {len(values)} values for {len(offsets)} sweep offsets")
        self.seen = list(zip(offsets, values))
        k = 0
        for i, v in enumerate(values):
            if self._better(v, values[k]):
                k = i
        # the bracket's middle is the sweep's extreme; at an end of the range it is that end
        a = offsets[max(k - 1, 0)]
        b = offsets[min(k + 1, len(offsets) - 1)]
        self._bracket = (a, (offsets[k], values[k]), b)
        self._pending = None

    def next(self) -> float | None:
        """The next offset to evaluate, or None when the steps are spent."""
        if self._bracket is None:
            raise CoupledError("search: the sweep has no values yet")
        if len(self.seen) >= self.count + self.steps:
            return None
        a, (c, _), b = self._bracket
        if b - c >= c - a:
            self._pending = c + SHRINK * (b - c)
        else:
            self._pending = c - SHRINK * (c - a)
        return self._pending

    def tell(self, value) -> None:
        if self._pending is None:
            raise CoupledError("search: a value with no offset asked for")
        d, value = self._pending, self._check(value)
        self.seen.append((d, value))
        a, (c, fc), b = self._bracket
        if self._better(value, fc):
            self._bracket = (c, (d, value), b) if d > c else (a, (d, value), c)
        else:
            self._bracket = (a, (c, fc), d) if d > c else (d, (c, fc), b)
        self._pending = None

    @property
    def extreme(self) -> tuple[float, float]:
        """(offset, value) of the extreme over every offset evaluated."""
        if not self.seen:
            raise CoupledError("search: nothing evaluated")
        best = self.seen[0]
        for item in self.seen[1:]:
            if self._better(item[1], best[1]):
                best = item
        return best


def extreme(f: Callable[[float], float], lo: float, hi: float, sense: str,
            count: int = SWEEP, steps: int = STEPS) -> Search:
    """Run the whole search on a function of the offset."""
    search = Search(lo, hi, sense, count, steps)
    search.tell_sweep([f(x) for x in search.sweep()])
    while (x := search.next()) is not None:
        search.tell(f(x))
    return search
