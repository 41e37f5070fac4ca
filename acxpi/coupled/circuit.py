"""The stage-1 coupled pi and the sources that drive it."""
from __future__ import annotations

from dataclasses import dataclass


class CoupledError(ValueError):
    """A refused pi, source or point; the message is one line."""


@dataclass(frozen=True)
class Pi:
    r: float        # line resistance, ohm
    cg: float       # ground capacitance of one line, F
    cc: float       # coupling capacitance over the parallel run, F
    cl: float       # receiver pin at each far end, F

    def __post_init__(self):
        for name in ("r", "cg", "cl"):
            value = getattr(self, name)
            if not value > 0:
                raise CoupledError(f"pi: {name} must be > 0, got {value!r}")
        if not self.cc >= 0:
            raise CoupledError(f"pi: cc must be >= 0, got {self.cc!r}")

    def scaled(self, ratio: float) -> "Pi":
        """The same pi with cc set so that cc/cg is `ratio` (the noise table's axis)."""
        return Pi(self.r, self.cg, ratio * self.cg, self.cl)


@dataclass(frozen=True)
class Ramp:
    """An ideal source: 0 until `start`, a straight ramp of `length` to `swing`, then held."""
    start: float    # s
    length: float   # s, rail to rail (a 20-80 % slew s lasts s/0.6)
    swing: float    # +1 rising, -1 falling, 0 quiet (in units of VDD)

    def __post_init__(self):
        if not self.length >= 0:
            raise CoupledError(f"ramp: length must be >= 0, got {self.length!r}")
        if self.swing not in (-1, 0, 1):
            raise CoupledError(f"ramp: swing must be -1, 0 or 1, got {self.swing!r}")


@dataclass(frozen=True)
class Source:
    """A driver as the paper's Thevenin source: behind `rd` during its own ramp, behind its
    holding resistance before it (`rh_start`) and after it (`rh_end`)."""
    ramp: Ramp
    rd: float
    rh_start: float
    rh_end: float

    def __post_init__(self):
        for name in ("rd", "rh_start", "rh_end"):
            value = getattr(self, name)
            if not value > 0:
                raise CoupledError(f"source: {name} must be > 0, got {value!r}")

    @classmethod
    def quiet(cls, rh: float) -> "Source":
        return cls(Ramp(0.0, 0.0, 0), rh, rh, rh)

    @property
    def end(self) -> float:
        return self.ramp.start + self.ramp.length
