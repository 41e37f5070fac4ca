"""The coupled pi with ideal ramps in ngspice, the second simulation of the closed form."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from acxpi.spice import render, run_deck

from .circuit import CoupledError, Pi, Ramp

# The largest step is the shorter of the shortest swinging ramp over RAMP_STEPS and the window
# over WINDOW_STEPS. Halving it must move no crossing by 0.05 ps and no value by 1e-4 VDD.
RAMP_STEPS = 40
WINDOW_STEPS = 1000
_NAME = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.+-]*")


@dataclass(frozen=True)
class PiPoint:
    name: str
    pi: Pi
    rv: float                       # victim source resistance, ohm
    ra: float                       # aggressor source resistance, ohm
    victim: Ramp
    aggressor: Ramp
    stop: float                     # s, end of the window
    times: tuple[float, ...] = ()   # s, samples of v(vf)

    def __post_init__(self):
        if not isinstance(self.name, str) or not _NAME.fullmatch(self.name):
            raise CoupledError(f"pi point: name {self.name!r} is not one word")
        where = f"pi point {self.name}"
        for label in ("rv", "ra"):
            value = getattr(self, label)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise CoupledError(f"{where}: {label} must be > 0, got {value!r}")
        if not (isinstance(self.stop, (int, float)) and math.isfinite(self.stop)
                and self.stop > 0):
            raise CoupledError(f"{where}: stop must be > 0, got {self.stop!r}")
        for label in ("victim", "aggressor"):
            ramp = getattr(self, label)
            if not math.isfinite(ramp.start) or not math.isfinite(ramp.length):
                raise CoupledError(f"{where}: {label} ramp is not finite: {ramp!r}")
            if ramp.swing and ramp.length <= 0:
                raise CoupledError(f"{where}: {label} ramp has length 0, and pi.sp needs a "
                                   "ramp of finite length for its PWL source")
        for t in self.times:
            if not (isinstance(t, (int, float)) and 0 <= t <= self.stop):
                raise CoupledError(f"{where}: sample time {t!r} is outside [0, {self.stop!r}]")

    def ramps(self) -> list[Ramp]:
        """The swinging sources."""
        return [ramp for ramp in (self.victim, self.aggressor) if ramp.swing]


def step(point: PiPoint) -> float:
    lengths = [ramp.length for ramp in point.ramps()]
    limit = point.stop / WINDOW_STEPS
    if lengths:
        limit = min(limit, min(lengths) / RAMP_STEPS)
    return limit


def lead(point: PiPoint) -> float:
    """Simulator time of the model's t = 0. Every swinging ramp then starts at least one step
    after the simulator's t = 0, because a PWL source needs strictly increasing times."""
    starts = [ramp.start for ramp in point.ramps()]
    return step(point) - min([0.0] + starts)


def _source(ramp: Ramp, shift: float, pad: float) -> tuple[float, float, float]:
    # a quiet source is flat whatever its times, so it gets fixed ones
    if not ramp.swing:
        return pad, 2 * pad, 0
    begin = ramp.start + shift
    return begin, begin + ramp.length, ramp.swing


def _block(point: PiPoint) -> str:
    # the run goes one step past the window, so a sample at its end stays inside
    dt = step(point)
    shift = lead(point)
    end = shift + point.stop
    vstart, vend, vswing = _source(point.victim, shift, dt)
    astart, aend, aswing = _source(point.aggressor, shift, dt)
    lines = []

    # echo prints six digits, so a crossing goes out as whole ps and the rest
    if vswing:
        level = 0.5 * vswing
        for label, which in (("first", "1"), ("last", "last")):
            lines += [f"meas tran t{label} when v(vf)={level:g} cross={which} "
                      f"from={shift:.12e} to={end:.12e}",
                      f"let {label}ps = (t{label} - {shift:.12e}) * 1e12",
                      f"let {label}whole = floor({label}ps)",
                      f"let {label}part = {label}ps - {label}whole",
                      f'echo "ACXPI meas {point.name} vf {label}_whole $&{label}whole"',
                      f'echo "ACXPI meas {point.name} vf {label}_part $&{label}part"']

    # samples
    for index, t in enumerate(point.times):
        lines += [f"meas tran sample{index} find v(vf) at={shift + t:.12e}",
                  f'echo "ACXPI meas {point.name} vf v{index} $&sample{index}"']

    return render("pi_point.sp", point=point.name, lead_ps=shift * 1e12, step_ps=dt * 1e12,
                  r=point.pi.r, cg=point.pi.cg, cc=point.pi.cc, cl=point.pi.cl,
                  rv=point.rv, ra=point.ra, vstart=vstart, vend=vend, vswing=vswing,
                  astart=astart, aend=aend, aswing=aswing, step=dt, end=end, lead=shift,
                  tran_end=end + dt,
                  measures="".join(line + "\n" for line in lines))


def pi_deck(points: list[PiPoint]) -> str:
    if not points:
        raise CoupledError("pi deck: no points")
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise CoupledError(f"pi deck: point names repeat: {names}")
    return render("pi.sp", npoints=len(points),
                  points="\n".join(_block(point) for point in points))


def run_pi(points: list[PiPoint], root: Path | str = "build",
           log: Callable = print) -> dict[str, dict]:
    """Per point: first and last crossing of half the victim's swing (s, model time; only for
    a swinging victim), max and min of v(vf), and v0, v1, ... at the sample times."""
    points = list(points)
    deck = pi_deck(points)
    raw = run_deck(deck, "pi", [point.name for point in points], root=root, log=log)
    out = {}
    for point in points:
        values = raw[point.name]
        result = {"max": values["max"], "min": values["min"]}
        if point.victim.swing:
            for label in ("first", "last"):
                result[label] = (values[f"{label}_whole"] + values[f"{label}_part"]) * 1e-12
        for index in range(len(point.times)):
            result[f"v{index}"] = values[f"v{index}"]
        out[point.name] = result
    return out
