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


# SHARED BY BOTH FORMS
# The closed form and the tables' form take the aggressor's edge, the coupling split and
# the delay's time origin from these three functions only, so a change to one moves both.
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


def aggressor_edge(edge: str, alpha: int) -> str | None:
    """The aggressor's output edge beside a victim moving on `edge`: none for alpha 0, the
    same edge for +1, the opposite edge for -1."""
    if edge not in OTHER_EDGE:
        raise CoupledError(f"edge must be rise or fall, got {edge!r}")
    if isinstance(alpha, bool) or not isinstance(alpha, int):
        raise CoupledError(f"alpha must be 0, +1 or -1, got {alpha!r}")
    if alpha == 0:
        return None
    if alpha == 1:
        return edge
    if alpha == -1:
        return OTHER_EDGE[edge]
    raise CoupledError(f"alpha must be 0, +1 or -1, got {alpha!r}")


def split(cg: float, cc: float, sections: int, parallel: float = 1.0):
    """Ground and coupling capacitance at each of the sections + 1 nodes of one line.
    Each section takes cg / sections, half at each end; the coupling cc lies evenly over
    the first `parallel` share of the length and each section's part of it goes half to
    each end, so one section is the paper's pi (Cg/2 and Cc/2 at each end)."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise CoupledError(f"split: sections must be an integer >= 1, got {sections!r}")
    if not 0 < parallel <= 1:
        raise CoupledError(f"split: parallel share must be in (0, 1], got {parallel!r}")
    ground = [0.0] * (sections + 1)
    coupling = [0.0] * (sections + 1)
    for k in range(sections):
        covered = max(0.0, min((k + 1) / sections, parallel) - k / sections) / parallel
        for node in (k, k + 1):
            ground[node] += cg / sections / 2
            coupling[node] += cc * covered / 2
    return tuple(ground), tuple(coupling)


def time_origin(start: float, length: float) -> float:
    """A delay's time origin: the 50 % point of the victim's input ramp starting at
    `start` and lasting `length` rail to rail."""
    return start + 0.5 * length
