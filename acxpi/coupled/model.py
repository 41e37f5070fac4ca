"""The tables' form: both lines' fitted driver surfaces on N coupled pi sections."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, replace
from functools import lru_cache, partial

import numpy as np
from scipy.optimize import minimize_scalar

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.integrate import Driven, Inputs, NotConverged, Watch, rest
from acxpi.coupled.network import Network, Wire
from acxpi.coupled.search import MODEL_SWEEP, STEPS, Search, refine

START = 20e-12          # s, the earlier input ramp starts here, as in playback
SETTLE = 3.0            # a delay run ends this many times max(a90, v90) after the last ramp
SETTLED = 0.9           # share of the swing that ends the worst delay's offset range
EDGES = ("rise", "fall")
START_LEVEL = {"rise": "low", "fall": "high"}
RECEIVERS = ("half", "full", "surface", "surface-fit")
SECTION_SHARE = 0.005   # doubling N may move the quiet delay and the noise peak by this share
STILL = 1e-6            # share of VDD: a noise peak this small at N and 2N has settled
MAX_SECTIONS = 64
NOISE_SLEW = 10e-12     # s, the aggressor of the N rule's noise peak
LOCAL_UNDER_UM = 500.0  # a net shorter than this is local, here and in playback
STEP = {"local": 2e-12, "global": 2e-12}    # s, by net class; halving moves no delay by 0.1 ps


@dataclass(frozen=True)
class Lane:
    """One integration: each line's output edge (None when quiet) and input slew, the
    aggressor's input start minus the victim's, and how long it runs."""
    victim: str | None
    victim_slew: float = 0.0
    aggressor: str | None = None
    aggressor_slew: float = 0.0
    offset: float = 0.0
    stop: float | None = None       # s after the later input start; None: until settled
    victim_held: str = "low"        # level of a quiet victim
    aggressor_held: str = "low"     # level of a quiet aggressor
    settle: bool = True             # may end once every moving far end sits past 90 %
    ratio: float | None = None      # Cc/Cg of the network (the noise table's axis); None: drawn
    first_only: bool = False        # ends at the far end's first 50 % crossing, its only value

    def starts(self) -> tuple[float, float]:
        victim = START + max(0.0, -self.offset)
        return victim, victim + self.offset


@dataclass
class Outcome:
    first: float        # s, victim input 50 % to the far end's first 50 % crossing
    last: float
    victim90: float     # s, victim input start to its far end's 90 % pass
    aggressor90: float  # s, aggressor input start to its far end's 90 % pass
    high: float         # V, victim far end extremes
    low: float
    rest: float         # V, victim far end before anything moves
    trace: tuple | None = None  # (s from the victim input's 50 %, near end V, far end V), when asked
    output_first: float = math.nan  # s, victim input 50 % to the victim receiver output's first
    output_last: float = math.nan   # and last 50 % crossing; nan without a receiver surface


class Model:
    """One cell pair on one net: the driver surface at each near end, the receivers at
    the far ends, N sections a line, a fixed step."""

    def __init__(self, driver, wire: Wire, receiver, sections: int, step: float,
                 where: str = ""):
        self.driver, self.wire, self.sections, self.step = driver, wire, sections, step
        # {edge: F}; ("surface", {edge: F} of its ground part), whose lines take the mean of
        # both edges; or a ReceiverFit, whose far ends carry its lower ground level in the
        # network and the step to its upper level beside the receiver's surface
        self.receiver = receiver
        self.where = where
        self.vdd = driver.vdd
        params = driver.surface.params
        self.near = (params["cs"] + params["cm"]) * 1e-15
        self._driven: dict = {}

    # NETWORK PER LANE KIND
    def _load(self, edge: str | None) -> float:
        if isinstance(self.receiver, ReceiverFit):
            return self.receiver.below
        else:
            pins = self.receiver[1] if self._surface_receiver else self.receiver
        return pins[edge] if edge else (pins["rise"] + pins["fall"]) / 2

    @property
    def _surface_receiver(self) -> bool:
        return isinstance(self.receiver, (tuple, ReceiverFit))

    def _receiver_surface(self):
        if isinstance(self.receiver, ReceiverFit):
            return self.receiver.surface
        return self.driver.surface

    def network(self, victim_edge, aggressor_edge, ratio: float | None = None) -> Network:
        """The network of a lane kind; `ratio` sets cc to ratio x cg at the same r and cg."""
        far = (self._load(victim_edge), self._load(aggressor_edge))
        if isinstance(self.receiver, tuple):
            far = (self._load(None), self._load(None))
        wire = self.wire if ratio is None else self.wire.scaled(ratio)
        return Network(wire, self.sections, far, (self.near, self.near))

    def driven(self, *keys) -> Driven:
        """The integrator of one or several (victim edge, aggressor edge[, ratio]) networks."""
        if keys not in self._driven:
            fit = self.receiver if isinstance(self.receiver, ReceiverFit) else None
            self._driven[keys] = Driven([self.network(*key) for key in keys],
                                        self.driver.surface,
                                        self._receiver_surface() if self._surface_receiver else None,
                                        self.step,
                                        None if fit is None else partial(ground_extra, fit))
        return self._driven[keys]

    # INPUT LEVELS
    def levels(self, edge: str | None, held: str = "low") -> tuple[float, float]:
        """Input levels before and after the input edge that makes output `edge`; a quiet
        line's input holds its output at `held`."""
        if edge is None:
            level = self.driver._held(held)[0]
            return level, level
        return (0.0, self.vdd) if self.driver.rising_input[edge] else (self.vdd, 0.0)

    # RUNS
    def run(self, lanes: list[Lane], probe: bool = False) -> list[Outcome]:
        """Every lane in one batch, each on its own network kind. A lane with a stop of
        None runs until each moving far end has passed its 90 % level. With `probe`, each
        outcome holds the victim's near- and far-end waveforms."""
        if not lanes:
            return []
        v = self.vdd
        keys = sorted({(lane.victim, lane.aggressor, lane.ratio) for lane in lanes}, key=str)
        which = np.array([keys.index((lane.victim, lane.aggressor, lane.ratio)) for lane in lanes])
        count = len(lanes)
        starts = np.array([lane.starts() for lane in lanes])
        victim = self._inputs([lane.victim for lane in lanes], [lane.victim_slew for lane in lanes],
                              starts[:, 0], [lane.victim_held for lane in lanes])
        aggressor = self._inputs([lane.aggressor for lane in lanes],
                                 [lane.aggressor_slew for lane in lanes], starts[:, 1],
                                 [lane.aggressor_held for lane in lanes])
        sense = {"rise": 1.0, "fall": -1.0, None: 0.0}
        level = {"rise": 0.9 * v, "fall": 0.1 * v, None: v / 2}
        stops = np.array([np.inf if lane.stop is None else max(s) + lane.stop
                          for lane, s in zip(lanes, starts)])
        watch = Watch(v / 2, np.array([level[lane.victim] for lane in lanes]),
                      np.array([sense[lane.victim] for lane in lanes]),
                      np.array([level[lane.aggressor] for lane in lanes]),
                      np.array([sense[lane.aggressor] for lane in lanes]),
                      np.array([lane.stop is None for lane in lanes]),
                      np.array([lane.settle for lane in lanes]),
                      np.array([lane.first_only for lane in lanes]))
        try:
            result = self.driven(*keys).run(victim, aggressor, stops, watch, which, probe)
        except NotConverged as exc:
            lane = lanes[exc.lanes[0]]
            raise CoupledError(
                f"{self.where}: {exc} at victim {lane.victim} {lane.victim_slew * 1e12:g} ps, "
                f"aggressor {lane.aggressor} {lane.aggressor_slew * 1e12:g} ps, "
                f"offset {lane.offset * 1e12:.3f} ps ({len(exc.lanes)} lanes)") from None
        origin = circuit.time_origin(starts[:, 0], victim.length)
        traces = [None] * count
        if probe:
            times, near, far = result.trace
            traces = [(times - origin[k], near[:, k], far[:, k]) for k in range(count)]
        return [Outcome(result.first[k] - origin[k], result.last[k] - origin[k],
                        result.victim90[k] - starts[k, 0], result.aggressor90[k] - starts[k, 1],
                        result.high[k], result.low[k], result.initial[k], traces[k],
                        result.output_first[k] - origin[k], result.output_last[k] - origin[k])
                for k in range(count)]

    def _inputs(self, edges, slews, starts, held) -> Inputs:
        levels = [self.levels(edge, h) if edge is None else self.levels(edge)
                  for edge, h in zip(edges, held)]
        length = [0.0 if edge is None else slew / 0.6 for edge, slew in zip(edges, slews)]
        return Inputs(np.array([b for b, _ in levels]), np.array([a for _, a in levels]),
                      np.asarray(starts, float), np.array(length))

    def settle_times(self, pairs) -> dict:
        """{(edge, slew, held): far-end 90 % time} of a line moving alone beside the other
        line held at `held`; a key of four holds the network's Cc/Cg last."""
        keys = sorted(set(pairs), key=str)
        lanes = [Lane(edge, slew, aggressor_held=held, ratio=more[0] if more else None)
                 for edge, slew, held, *more in keys]
        found = self.run(lanes)
        times = {}
        for key, outcome in zip(keys, found):
            if not np.isfinite(outcome.victim90):
                raise CoupledError(f"{self.where}: the far end never passes 90 % "
                                   f"({key[0]} {key[1] * 1e12:g} ps beside a line held {key[2]})")
            times[key] = outcome.victim90
        return times


# TABLE POINTS
@dataclass(frozen=True)
class Point:
    edge: str
    kind: str
    alpha: int
    search: str | None      # "max", "min" or None (zero offset)
    which: str              # "first" or "last"
    victim_slew: float
    aggressor_slew: float


def point(edge: str, kind: str, victim_slew: float, aggressor_slew: float) -> Point:
    """A table point of one of the delay kinds."""
    from acxpi.coupled.paper import KINDS
    if kind not in KINDS:
        raise CoupledError(f"table kind {kind!r} is not one of {', '.join(KINDS)}")
    k = KINDS[kind]
    return Point(edge, kind, k.alpha, k.search, k.which, victim_slew, aggressor_slew)


def _ranges(model: Model, points: list[Point]):
    """Per point: (v90, a90), the victim's quiet far-end 90 % time beside the aggressor
    held at its start level, and the aggressor's beside the victim held at its own."""
    needs = []
    for p in points:
        other = circuit.aggressor_edge(p.edge, p.alpha)
        if other is None:
            needs.append((p.edge, p.victim_slew, START_LEVEL[p.edge]))
            continue
        needs.append((p.edge, p.victim_slew, START_LEVEL[other]))
        needs.append((other, p.aggressor_slew, START_LEVEL[p.edge]))
    times = model.settle_times(needs)
    ranges = []
    for p in points:
        other = circuit.aggressor_edge(p.edge, p.alpha)
        if other is None:
            ranges.append((times[(p.edge, p.victim_slew, START_LEVEL[p.edge])], 0.0))
        else:
            ranges.append((times[(p.edge, p.victim_slew, START_LEVEL[other])],
                           times[(other, p.aggressor_slew, START_LEVEL[p.edge])]))
    return ranges


def _lane(p: Point, offset: float, v90: float, a90: float, short: bool = True) -> Lane:
    """The lane of a point at an offset; with `short`, a point that takes the first
    crossing ends there."""
    first_only = short and p.which == "first"
    other = circuit.aggressor_edge(p.edge, p.alpha)
    if other is None:
        return Lane(p.edge, p.victim_slew, stop=p.victim_slew / 0.6 + SETTLE * v90,
                    aggressor_held=START_LEVEL[p.edge], first_only=first_only)
    # the run ends SETTLE x the slower far end's 90 % time after the later ramp ends
    victim_start = START + max(0.0, -offset)
    aggressor_start = victim_start + offset
    later = max(victim_start, aggressor_start)
    ends = max(victim_start + p.victim_slew / 0.6, aggressor_start + p.aggressor_slew / 0.6)
    return Lane(p.edge, p.victim_slew, other, p.aggressor_slew, offset,
                ends - later + SETTLE * max(v90, a90), first_only=first_only)


def _value(p: Point, outcome: Outcome) -> float:
    return outcome.first if p.which == "first" else outcome.last


def _path_value(p: Point, outcome: Outcome) -> float:
    return outcome.output_first if p.which == "first" else outcome.output_last


def _path_lane(p: Point, offset: float, v90: float, a90: float) -> Lane:
    # The settle rule watches the far ends only, and the receiver's output can cross
    # after them, so the lane runs to its stop.
    return replace(_lane(p, offset, v90, a90, short=False), settle=False)


def point_name(p: Point) -> str:
    return (f"{p.edge}/{p.kind} at victim {p.victim_slew * 1e12:g} ps, aggressor "
            f"{p.aggressor_slew * 1e12:g} ps")


def evaluate(model: Model, points: list[Point], count: int = MODEL_SWEEP,
             steps: int = STEPS, path: bool = False) -> list[tuple[float, float]]:
    """(delay, offset) of every point, s: the zero-offset points in one batch with every
    point's sweep, then each golden-section step of every searched point together. With
    `path`, the delay is to the victim receiver's output, its first or last 50 % crossing
    as the point takes the far end's."""
    if path and not model._surface_receiver:
        raise CoupledError(f"{model.where}: a path delay needs the receiver's surface")
    make_lane, value_of = (_path_lane, _path_value) if path else (_lane, _value)
    ranges = _ranges(model, points)
    lanes, owner = [], []
    searches = {}
    for index, (p, (v90, a90)) in enumerate(zip(points, ranges)):
        if p.search is None:
            lanes.append(make_lane(p, 0.0, v90, a90))
            owner.append((index, None))
            continue
        search = Search(-a90, v90, p.search, count, steps, f"{model.where}: {point_name(p)}")
        searches[index] = search
        for offset in search.sweep():
            lanes.append(make_lane(p, offset, v90, a90))
            owner.append((index, offset))
    found = model.run(lanes)

    values = {}
    sweeps: dict = {}
    for (index, offset), outcome in zip(owner, found):
        value = value_of(points[index], outcome)
        if not np.isfinite(value):
            raise CoupledError(f"{model.where}: no 50 % crossing at {point_name(points[index])}, "
                               f"offset {(offset or 0.0) * 1e12:.3f} ps")
        if offset is None:
            values[index] = (value, 0.0)
        else:
            sweeps.setdefault(index, []).append(value)
    for index, search in searches.items():
        search.tell_sweep(sweeps[index])

    def run(_, asked):
        batch, order = [], []
        for index, offsets in asked.items():
            for offset in offsets:
                batch.append(make_lane(points[index], offset, *ranges[index]))
                order.append(index)
        told: dict = {}
        for index, outcome in zip(order, model.run(batch)):
            told.setdefault(index, []).append(value_of(points[index], outcome))
        return told

    refine(searches, run)
    for index, search in searches.items():
        offset, value = search.extreme
        values[index] = (value, offset)
    return [values[index] for index in range(len(points))]


def waves(model: Model, items: list[tuple[Point, float]], path: bool = False) -> list[Outcome]:
    """The outcome of each (point, offset) item with its waveforms: the lane that
    evaluate() runs for the point at that offset (a quiet or zero-offset point takes none),
    with `path` the lane of its path delay."""
    points = [p for p, _ in items]
    ranges = _ranges(model, points)
    lanes = [_path_lane(p, 0.0 if p.search is None else offset, *r) if path
             else _lane(p, 0.0 if p.search is None else offset, *r, short=False)
             for (p, offset), r in zip(items, ranges)]
    return model.run(lanes, probe=True)


# SECTIONS
def quiet_and_noise(model: Model) -> list[float]:
    """The N rule's figures: the quiet delay of both edges at a 10 ps victim, and the
    quiet victim's peak noise held low under a rising aggressor and held high under a
    falling one at a 10 ps aggressor, as a share of VDD."""
    slew, v = NOISE_SLEW, model.vdd
    settle = model.settle_times([(edge, slew, START_LEVEL[edge]) for edge in EDGES]
                                + [("rise", slew, "low"), ("fall", slew, "high")])
    lanes = [Lane(edge, slew, stop=slew / 0.6 + SETTLE * settle[(edge, slew, START_LEVEL[edge])],
                  aggressor_held=START_LEVEL[edge]) for edge in EDGES]
    lanes += [Lane(None, aggressor=edge, aggressor_slew=slew, victim_held=held,
                   stop=slew / 0.6 + SETTLE * settle[(edge, slew, held)], settle=False)
              for held, edge in (("low", "rise"), ("high", "fall"))]
    found = model.run(lanes)
    figures = []
    for lane, outcome in zip(lanes[:2], found[:2]):
        if not np.isfinite(outcome.last):
            raise CoupledError(f"{model.where}: quiet {lane.victim} never crosses 50 %")
        figures.append(outcome.last)
    figures.append((found[2].high - found[2].rest) / v)
    figures.append((found[3].rest - found[3].low) / v)
    return figures


def close_enough(figures, finer) -> bool:
    """Every figure of N within SECTION_SHARE of its value at 2N. Lines that do not couple
    have no noise at any N, so a noise peak moving by under STILL counts as settled."""
    delays = zip(figures[:2], finer[:2])
    noises = zip(figures[2:], finer[2:])
    return (all(abs(b - a) < SECTION_SHARE * abs(b) for a, b in delays)
            and all(abs(b - a) < max(SECTION_SHARE * abs(b), STILL) for a, b in noises))


def choose_sections(make, limit: int = MAX_SECTIONS) -> tuple[int, list]:
    """The smallest power of two N for which doubling N moves every figure of
    quiet_and_noise by under SECTION_SHARE; `make(N)` builds the model. Returns N and the
    figures of each N tried."""
    tried = []
    sections = 1
    figures = quiet_and_noise(make(sections))
    tried.append((sections, figures))
    while sections * 2 <= limit:
        finer = quiet_and_noise(make(2 * sections))
        tried.append((2 * sections, finer))
        if close_enough(figures, finer):
            return sections, tried
        sections, figures = 2 * sections, finer
    raise CoupledError(f"sections: doubling still moves the quiet delay or the noise peak "
                       f"by {SECTION_SHARE:.1%} or more at {sections} sections")


# SETUP
PINCAP_SLEW = 100e-12       # s, the input slew of the drive deck's pin-capacitance run
PINCAP_LOAD = 1e-15         # F, its output load


WHOLE_SPAN = 20.0          # ramp lengths of the pin-capacitance run's integration by the surface
WHOLE_STEPS = 4000


def whole_miller(surface, steps: int = WHOLE_STEPS) -> dict:
    """{edge: F}: the charge the surface's Miller capacitance takes from its input over the
    pin-capacitance run (input ramp of PINCAP_SLEW, output into PINCAP_LOAD), over VDD."""
    charge = _miller_run(surface, [PINCAP_SLEW], WHOLE_SPAN, steps)
    return {edge: float(q) / surface.vdd for edge, q in zip(EDGES, charge)}


def miller_share(surface, rising_input: bool, steps: int = WHOLE_STEPS) -> float:
    """whole_miller() of the edge that a rising or falling input makes."""
    return whole_miller(surface, steps)["rise" if rising_input else "fall"]


MILLER = ("cm", "cmn", "cmp")   # the surface's Miller capacitances, which the fit scales
# Euler steps up to the input's 50 % point, 0.42 ps at 1 ns: at 10 000 steps the fitted
# scale moves by 4e-4 and the ground levels by under 0.003 fF (hd inv_8), and by 0.0026 and
# under 0.02 fF (hdll inv_8; the CI drivers, 2026-12-23)
FIT_STEPS = 2000
SCALE_BOUNDS = (0.0, 2.0)       # of the Miller scale
SCALE_TOL = 1e-4                # of the Miller scale, where the bounded search stops
FIT_SHARE = 0.10                # a fitted pin charge this far from its measurement is refused
STEP_WIDTH = 0.05               # V, of the logistic step between the ground part's two levels


def ground_step(vin, vdd: float):
    """The share of the step from the ground part below VDD/2 to the one above, at vin."""
    x = (np.asarray(vin, float) - vdd / 2) / STEP_WIDTH
    return 0.5 * (1 + np.tanh(x / 2))


def step_charge(vdd: float) -> float:
    """The integral of ground_step from 0 to VDD/2, over VDD/2: the share of the upper
    part that a rising input's first half takes (and the lower part's in a falling
    input's first half)."""
    h = vdd / 2
    return STEP_WIDTH * (math.log(2.0) - math.log1p(math.exp(-h / STEP_WIDTH))) / h


@dataclass(frozen=True)
class ReceiverFit:
    """The receiver cell's own surface at each far end, its Miller capacitances scaled by
    `scale`, beside a ground part whose charge is the input voltage's alone: `below` under
    VDD/2 and `above` over it, joined by a logistic step of STEP_WIDTH. Scale and both
    parts are fitted so that the receiver takes, up to its input's 50 % point, the charge
    the drive deck measures at each of its pin-charge slews (output into PINCAP_LOAD); a
    rising input's first half sees `below` and a falling input's `above`."""
    surface: object               # the scaled surface
    scale: float
    below: float                  # F, ground part with the input under VDD/2
    above: float                  # F, and over it
    slews: tuple                  # s
    measured: dict                # {edge: [F]}, charge to 50 % over VDD/2 per slew
    fitted: dict                  # {edge: [F]}, the same of the fitted receiver
    whole: dict                   # {edge: (measured, fitted)}, F: charge over the whole swing over VDD

    def ground(self, vin):
        """The ground part's capacitance at input voltage(s) vin, F."""
        return self.below + ground_extra(self, vin)


def first_halves(below: float, above: float, vdd: float) -> dict:
    """{edge: F}: the ground part's charge over an input's first half swing, over VDD/2; a
    rising input's first half takes the share step_charge() of the upper level, a falling
    input's the same share of the lower."""
    share = step_charge(vdd)
    return {"rise": below + share * (above - below), "fall": above - share * (above - below)}


def ground_extra(fit: ReceiverFit, vin):
    """What the ground part of a far end at vin holds over the network's lower level, F."""
    return (fit.above - fit.below) * ground_step(vin, fit.surface.vdd)


def scaled_surface(surface, scale: float):
    """The surface with its Miller capacitances multiplied by `scale`."""
    from acxpi.driver.form import Surface
    params = dict(surface.params)
    for name in MILLER:
        params[name] = params[name] * scale
    return Surface(surface.form, surface.vdd, params, surface.spline)


def miller_charges(surface, slews, steps: int | None = None) -> dict:
    """{edge: array over slews}: the charge the surface's Miller capacitance takes from its
    input up to the input's 50 % point, over VDD/2, F, for a straight input ramp of each
    20-80 % slew that makes the input edge, the output into PINCAP_LOAD from its rest
    level. Explicit Euler on all slews and both edges at once, FIT_STEPS steps unless
    given."""
    charge = _miller_run(surface, slews, 0.5, FIT_STEPS if steps is None else steps)
    share = charge / (surface.vdd / 2)
    return {"rise": share[:len(slews)], "fall": share[len(slews):]}


def _miller_run(surface, slews, span: float, steps: int) -> np.ndarray:
    """|charge| the surface's Miller capacitance takes from its input, C, over `span` ramp
    lengths of a straight input ramp of each 20-80 % slew, rising inputs first, then
    falling, the output into PINCAP_LOAD from its rest level; explicit Euler in `steps`
    steps on all runs at once."""
    v = surface.vdd
    ramps = np.asarray(slews, float) / 0.6
    rising = np.repeat([True, False], len(ramps))
    ramps = np.tile(ramps, 2)
    h = ramps * span / steps
    before = np.where(rising, 0.0, v)
    after = np.where(rising, v, 0.0)
    vo = rest(surface, before)
    vi = before.copy()
    slope = (after - before) / ramps
    charge = np.zeros_like(ramps)
    for k in range(1, steps + 1):
        moving = h * k <= ramps
        vi_new = np.where(moving, before + slope * h * k, after)
        rate_in = np.where(moving, slope, (vi_new - vi) / h)
        current, cs, cm = surface.terms(vi_new, vo)
        rate = (current + cm * rate_in) / (PINCAP_LOAD + cs + cm)
        vo_new = vo + h * rate
        charge += cm * ((vi_new - vi) - (vo_new - vo))
        vi, vo = vi_new, vo_new
    return np.abs(charge)


def _measured(record) -> tuple[tuple, dict]:
    pin = record.driver.input
    try:
        found = record.report["pin_charge_F"][pin]
        slews = tuple(float(s) for s in found["slews_s"])
        measured = {edge: [float(q) for q in found[edge]] for edge in EDGES}
    except (KeyError, TypeError, ValueError) as exc:
        raise CoupledError(f"receiver fit: the driver record has no pin charges of {pin} "
                           f"({exc!r})") from None
    values = [q for edge in EDGES for q in measured[edge]] + list(slews)
    if len(slews) < 2 or any(len(measured[edge]) != len(slews) for edge in EDGES) \
            or not all(math.isfinite(q) and q > 0 for q in values) \
            or len(set(slews)) != len(slews):
        raise CoupledError(f"receiver fit: the pin charges of {pin} are not two or more "
                           f"positive values per edge at distinct slews ({found!r})")
    return slews, measured


def _whole(record) -> dict:
    pin = record.driver.input
    try:
        whole = {edge: float(record.report["pincap_F"][pin][edge]) for edge in EDGES}
    except (KeyError, TypeError, ValueError) as exc:
        raise CoupledError(f"receiver fit: the driver record has no pin capacitance of {pin} "
                           f"({exc!r})") from None
    if not all(math.isfinite(q) and q > 0 for q in whole.values()):
        raise CoupledError(f"receiver fit: the pin capacitance of {pin} is not positive ({whole!r})")
    return whole


def receiver_fit(record) -> ReceiverFit:
    """The receiver's Miller scale and the two levels of its ground part, fitted by least
    squares to the drive deck's pin charges at every slew of both edges; for each scale
    the two levels are those whose first halves take the mean of what the Miller charge
    leaves of each edge's measurements. The charge over the whole swing is checked against
    the pin-capacitance run's."""
    slews, measured = _measured(record)
    key = json.dumps([record.driver.surface.to_json(), slews, measured, _whole(record)],
                     sort_keys=True)
    return _fit(key)


@lru_cache(maxsize=16)
def _fit(key: str) -> ReceiverFit:
    from acxpi.driver.form import Surface
    surface_json, slews, measured, whole = json.loads(key)
    surface = Surface.from_json(surface_json)
    slews = tuple(slews)
    y = {edge: np.array(measured[edge]) for edge in EDGES}
    share = step_charge(surface.vdd)

    def parts(scale):
        miller = miller_charges(scaled_surface(surface, scale), slews)
        rise, fall = (float(np.mean(y[edge] - miller[edge])) for edge in EDGES)
        # rise = below + (above - below) share, fall = above - (above - below) share
        gap = (fall - rise) / (1 - 2 * share)
        return miller, rise - share * gap, rise - share * gap + gap

    def cost(scale):
        miller, below, above = parts(scale)
        left = first_halves(below, above, surface.vdd)
        return float(sum(np.sum((y[edge] - miller[edge] - left[edge]) ** 2) for edge in EDGES))

    found = minimize_scalar(cost, bounds=SCALE_BOUNDS, method="bounded",
                            options={"xatol": SCALE_TOL})
    if not found.success:
        raise CoupledError(f"receiver fit: the Miller scale did not settle ({found.message})")
    scale = float(found.x)
    miller, below, above = parts(scale)
    if min(below, above) <= 0:
        raise CoupledError(f"receiver fit: the Miller charge exceeds the pin charge, ground "
                           f"part {below * 1e15:.3f} fF below VDD/2 and {above * 1e15:.3f} fF "
                           f"above at scale {scale:.4f}")
    first = first_halves(below, above, surface.vdd)
    fitted = {edge: [float(m + first[edge]) for m in miller[edge]] for edge in EDGES}
    misses = fit_misses(measured, fitted)
    # over the whole swing the ground part takes its mean level, whichever way it goes
    swing = whole_miller(scaled_surface(surface, scale))
    total = {edge: (whole[edge], swing[edge] + (below + above) / 2) for edge in EDGES}
    misses += [f"{edge} whole swing fitted {f * 1e15:.3f} fF, measured {m * 1e15:.3f} fF"
               for edge, (m, f) in total.items() if abs(f - m) > FIT_SHARE * abs(m)]
    if misses:
        raise CoupledError(f"receiver fit: at scale {scale:.4f} the fitted pin charge misses "
                           f"its measurement by more than {FIT_SHARE:.0%}: {'; '.join(misses)}")
    return ReceiverFit(scaled_surface(surface, scale), scale, below, above, slews,
                       {edge: list(measured[edge]) for edge in EDGES}, fitted, total)


def fit_misses(measured: dict, fitted: dict, share: float = FIT_SHARE) -> list[str]:
    """Each (edge, slew index) whose fitted charge is further than `share` of the measured
    one from it."""
    return [f"{edge} [{k}] fitted {f * 1e15:.3f} fF, measured {m * 1e15:.3f} fF"
            for edge in EDGES for k, (m, f) in enumerate(zip(measured[edge], fitted[edge]))
            if abs(f - m) > share * abs(m)]


def receiver_loads(record, choice: str):
    """The far-end load of each line per edge at the receiver input: the charge up to the
    pin's own 50 % point (half), the whole pin capacitance (full), for the receiver's own
    surface the pin capacitance less the Miller share that the surface carries (surface),
    or the receiver's own surface fitted to the pin charges (surface-fit, receiver_fit)."""
    pin = record.driver.input
    if choice == "half":
        return dict(record.report["pincap_half_F"][pin])
    if choice == "full":
        return dict(record.report["pincap_F"][pin])
    if choice == "surface":
        full = record.report["pincap_F"][pin]
        ground = {edge: full[edge] - miller_share(record.driver.surface, edge == "rise")
                  for edge in EDGES}
        if min(ground.values()) <= 0:
            raise CoupledError(f"receiver surface: the Miller share exceeds the pin capacitance "
                               f"({ground})")
        return ("surface", ground)
    if choice == "surface-fit":
        return receiver_fit(record)
    raise CoupledError(f"receiver: {choice!r} is not one of {', '.join(RECEIVERS)}")


def net_class(net) -> str:
    return "local" if net.length_um < LOCAL_UNDER_UM else "global"


def build_model(record, wire: Wire, net, receiver: str = "full", sections: int | None = None,
                step: float | None = None, where: str = "") -> tuple[Model, list]:
    """The model of one cell pair on one net; with sections None, N by the rule of
    choose_sections. Returns the model and the N rule's figures (empty for a given N)."""
    loads = receiver_loads(record, receiver)
    step = STEP[net_class(net)] if step is None else step

    def make(count):
        return Model(record.driver, wire, loads, count, step, where)

    if sections is not None:
        return make(sections), []
    count, tried = choose_sections(make)
    return make(count), tried
