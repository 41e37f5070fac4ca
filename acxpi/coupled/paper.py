"""The paper's closed form at a table point: each driver as its Thevenin source on the net's pi."""
from __future__ import annotations

from dataclasses import dataclass
from typing import NamedTuple

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.pair import Pair, crossing, settled
from acxpi.coupled.search import SPICE_SWEEP, extreme
from acxpi.coupled.thevenin import Thevenin, neighbour_peak, prepare, thevenin
from acxpi.coupled.transfer import FORMS

PS = 1e12
EDGES = ("rise", "fall")
START_LEVEL = {"rise": "low", "fall": "high"}
END_LEVEL = {"rise": "high", "fall": "low"}
SETTLED = 0.9           # the worst offset range ends as the victim's quiet far end passes this
HOLD_ROUNDS = 10        # count limit of the held line's chord iteration
HOLD_TOLERANCE = 1e-3   # share of the resistance it may still move in the last round
STILL = 1e-6            # share of VDD under which the held line counts as never pushed


@dataclass(frozen=True)
class Kind:
    alpha: int
    search: str | None      # "max" or "min" over the offset, None at zero offset
    which: str              # the 50 % crossing a delay takes: "first" or "last"


KINDS = {
    "delay_quiet": Kind(0, None, "last"),
    "delay_same": Kind(1, "min", "first"),
    "delay_opposite": Kind(-1, "max", "last"),
    "delay_same_zero_offset": Kind(1, None, "first"),
    "delay_opposite_zero_offset": Kind(-1, None, "last"),
}


class ZeroRamp(NamedTuple):
    """A Thevenin source whose ramp was clamped to a step."""
    edge: str
    slew_ps: float      # input 20-80 %
    asked_ps: float     # the driver's own output 20-80 % into Ceff
    step_ps: float      # 20-80 % of the step behind rd Ceff, which the source takes instead


class Paper:
    """One cell pair on one net by the closed form: `driver` the fitted driver, `wire` the
    net's pi, `receiver` the far-end load per edge at the receiver input."""

    def __init__(self, driver, wire: Pi, receiver: dict, net: str, form: str = "matched",
                 sources: dict | None = None, holds: dict | None = None):
        if form not in FORMS:
            raise CoupledError(f"form: unknown two-pole form {form!r} (one of {', '.join(FORMS)})")
        missing = [edge for edge in EDGES if edge not in receiver]
        if missing:
            raise CoupledError(f"net {net}: no receiver load for {', '.join(missing)}")
        self.driver, self.wire, self.receiver, self.net, self.form = driver, wire, dict(receiver), net, form
        self._sources = {} if sources is None else sources
        self._holds = {} if holds is None else holds

    def with_form(self, form: str) -> "Paper":
        """The same model under another form, sharing its Thevenin sources."""
        return Paper(self.driver, self.wire, self.receiver, self.net, form, self._sources,
                     self._holds)

    def prepare(self, slews) -> None:
        """One driver simulation per edge over every slew the model will ask for."""
        for edge in EDGES:
            prepare(self.driver, edge, sorted(slews))

    def pi(self, edge: str) -> Pi:
        """The net's pi with the receivers' load for a line moving on `edge`."""
        return Pi(self.wire.r, self.wire.cg, self.wire.cc, self.receiver[edge])

    # SOURCES
    def thevenin(self, edge: str, slew: float) -> Thevenin:
        key = (edge, slew)
        if key not in self._sources:
            self._sources[key] = self._settle_hold(edge, slew)
        return self._sources[key][0]

    def zero_ramps(self, slews) -> list[ZeroRamp]:
        """The sources of both edges at these input slews (s) whose ramp is a step, in edge
        and slew order."""
        slews = sorted({float(s) for s in slews})
        if not slews:
            raise CoupledError(f"net {self.net}: zero ramps asked over no slews")
        found = []
        for edge in EDGES:
            for slew in slews:
                th = self.thevenin(edge, slew)
                if th.clamped:
                    found.append(ZeroRamp(edge, slew * PS, th.slew * PS, th.step * PS))
        return found

    def held(self, edge: str, slew: float) -> float:
        """Resistance of the quiet line beside a driver moving on `edge`: held at the level
        this edge leaves, at the chord of its own bounce."""
        self.thevenin(edge, slew)
        return self._sources[(edge, slew)][1]

    def _settle_hold(self, edge: str, slew: float):
        # The held line is pushed a good share of the swing off its rail on a long net,
        # where its small-signal resistance is too stiff, so the chord of the fitted
        # current at the bounce's peak is found together with the source.
        level, pi, v = START_LEVEL[edge], self.pi(edge), self.driver.vdd
        hold = self.driver.hold(level)
        for _ in range(HOLD_ROUNDS):
            th = thevenin(self.driver, edge, slew, pi, net=self.net, neighbour=hold)
            peak = neighbour_peak(th.ramp, th.rd, pi, hold) * v
            # Without coupling the held line stays on its rail, where the chord is the
            # small-signal hold() and cannot be taken at zero excursion.
            moved = self.driver.chord(level, peak) if peak > STILL * v else self.driver.hold(level)
            if abs(moved - hold) <= HOLD_TOLERANCE * hold:
                return thevenin(self.driver, edge, slew, pi, net=self.net, neighbour=moved), moved
            hold = moved
        raise CoupledError(f"{self.driver.kit} {self.driver.cell} {edge} slew {slew * PS:g} ps "
                           f"net {self.net}: the held line's resistance did not settle in "
                           f"{HOLD_ROUNDS} rounds (last {hold:.1f} ohm)")

    def hold(self, level: str) -> float:
        if level not in self._holds:
            self._holds[level] = self.driver.hold(level)
        return self._holds[level]

    def source(self, edge: str, slew: float, start: float) -> Source:
        """The driver's output edge for an input ramp starting at `start`."""
        th = self.thevenin(edge, slew)
        swing = 1 if edge == "rise" else -1
        begin = start + 0.5 * slew / 0.6 + th.t0
        return Source(Ramp(begin, th.ramp, swing), th.rd, self.hold(START_LEVEL[edge]),
                      self.hold(END_LEVEL[edge]))

    def quiet(self, level: str) -> Source:
        return Source.quiet(self.hold(level))

    # DELAY
    def pair(self, edge, victim_slew, alpha, aggressor_slew=0.0, offset=0.0) -> Pair:
        """The victim's input starts at 0 and the aggressor's at `offset`."""
        victim = self.source(edge, victim_slew, 0.0)
        other = circuit.aggressor_edge(edge, alpha)
        if other is None:
            aggressor = Source.quiet(self.held(edge, victim_slew))
        else:
            aggressor = self.source(other, aggressor_slew, offset)
        return Pair(self.pi(edge), victim, aggressor, self.form)

    def delay(self, edge, victim_slew, alpha, aggressor_slew=0.0, offset=0.0, which="last") -> float:
        """Victim input 50 % to the victim's far end at 50 %, s."""
        pair = self.pair(edge, victim_slew, alpha, aggressor_slew, offset)
        return crossing(pair, which) - circuit.time_origin(0.0, victim_slew / 0.6)

    def offset_range(self, edge, victim_slew, alpha, aggressor_slew) -> tuple[float, float]:
        """From the aggressor's far-end edge over (90 %) as the victim input starts, to the
        aggressor starting as the victim's quiet far end passes 90 %."""
        other = circuit.aggressor_edge(edge, alpha)
        if other is None:
            raise CoupledError(f"offset range: alpha {alpha} has no aggressor edge")
        alone = Pair(self.pi(other), self.source(other, aggressor_slew, 0.0),
                     self.quiet(START_LEVEL[edge]), self.form)
        lo = -settled(alone, SETTLED)
        hi = settled(self.pair(edge, victim_slew, alpha, aggressor_slew, 0.0), SETTLED)
        return lo, hi

    def point(self, kind: str, edge: str, victim_slew: float, aggressor_slew: float) -> tuple[float, float]:
        """(delay, offset) of one table point, s."""
        if kind not in KINDS:
            raise CoupledError(f"table kind {kind!r} is not one of {', '.join(KINDS)}")
        k = KINDS[kind]
        if k.search is None:
            return self.delay(edge, victim_slew, k.alpha, aggressor_slew, 0.0, k.which), 0.0
        lo, hi = self.offset_range(edge, victim_slew, k.alpha, aggressor_slew)
        # The closed form scans as many offsets as ngspice does: each of its delays is a
        # scalar root search, so the model's 64 would double the column's cost.
        found = extreme(lambda x: self.delay(edge, victim_slew, k.alpha, aggressor_slew, x, k.which),
                        lo, hi, k.search, count=SPICE_SWEEP,
                        name=f"paper {kind} {edge} victim {victim_slew * PS:g} ps, aggressor "
                             f"{aggressor_slew * PS:g} ps")
        offset, value = found.extreme
        return value, offset
