from __future__ import annotations

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from acxpi import kit as kitmod
from acxpi.driver.measure import (C_SELF_PER_UM, Point, _nodes, arc_names, output_stage,
                                  predicted_t80)
from acxpi.coupled.model import LOCAL_UNDER_UM
from acxpi.spice import SpiceError, cache_key, ngspice_version, render, run_deck

LOCAL = (20, 2e-12)          # segments, max step
GLOBAL = (50, 20e-12)
WINDOW = 10.0                # stop = last ramp end + WINDOW x max(a90, v90), or x far80 in a Run
FIRST_START = 20e-12         # earliest input start of a sweep
POST_VERSION = "pair-post-2"
WALL = "_wall_s"             # key of the deck's wall time in the results
EDGES = ("rise", "fall")
LEVELS = ("low", "high")
_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.+-]*")


class PairError(ValueError):
    pass


@dataclass(frozen=True)
class Input:
    edge: str | None          # output edge of the driver, None when quiet
    slew: float = 0.0         # s, 20-80 % of the input
    start: float = 0.0        # s, input ramp start
    held: str = "low"         # output level of a quiet driver

    @property
    def ramp(self) -> float:
        return self.slew / 0.6


@dataclass(frozen=True)
class Run:
    name: str
    victim: Input
    aggressor: Input
    stop: float | None = None     # None: last input ramp end + WINDOW x the far-end 80 % rule
    ratio: float | None = None    # Cc/Cg of the ladder for this run (coupling scaled); None: drawn
    grounded: bool = False        # every coupling capacitor moved to ground at both its ends


@dataclass(frozen=True)
class Sweep:
    name: str
    victim: Input
    aggressor: Input
    count: int = 15


@dataclass(frozen=True)
class Ladder:
    r: float                          # ohm per segment
    ground: tuple[float, ...]         # F, node k = 0..N
    coupling: tuple[float, ...]       # F, victim node k to aggressor node k

    @property
    def segments(self) -> int:
        return len(self.ground) - 1


def ladder(data: kitmod.ProcessData, net: kitmod.Net, segments: int) -> Ladder:
    """Pi segments: node k sits at k L/N and takes the wire within half a segment of it."""
    r_total, cg_total, _ = data.for_net(net)
    length, parallel = net.length_um, net.parallel_um
    pitch = length / segments
    ground, coupling = [], []
    for k in range(segments + 1):
        low, high = max(0.0, (k - 0.5) * pitch), min(length, (k + 0.5) * pitch)
        ground.append(cg_total * (high - low) / length)
        coupling.append(data.cc_per_um * max(0.0, min(high, parallel) - low))
    return Ladder(r_total / segments, tuple(ground), tuple(coupling))


def _ladder_text(rungs: Ladder) -> str:
    n = rungs.segments
    lines = []
    for line in ("v", "a"):
        lines += [f"R{line}{k} {line}{k - 1} {line}{k} {rungs.r:.9e}" for k in range(1, n + 1)]
        lines += [f"C{line}{k} {line}{k} 0 {c:.9e}" for k, c in enumerate(rungs.ground)]
    lines += [f"Cc{k} v{k} a{k} {c:.9e}" for k, c in enumerate(rungs.coupling) if c > 0]
    return "\n".join(lines)


def net_class(net: kitmod.Net) -> tuple[int, float]:
    """(segments, max step) of a local or global net."""
    return LOCAL if net.length_um < LOCAL_UNDER_UM else GLOBAL


def segments_for(net: kitmod.Net) -> int:
    return net_class(net)[0]


# INPUT CHECKS
def _check_input(where: str, role: str, value, timed: bool) -> None:
    if not isinstance(value, Input):
        raise PairError(f"{where}: {role} is not an Input: {value!r}")
    if value.edge is None:
        if value.held not in LEVELS:
            raise PairError(f"{where}: {role} held {value.held!r} is not low or high")
        return
    if value.edge not in EDGES:
        raise PairError(f"{where}: {role} edge {value.edge!r} is not rise, fall or None")
    for label in ("slew", "start") if timed else ("slew",):
        number = getattr(value, label)
        if isinstance(number, bool) or not isinstance(number, (int, float)) \
                or not math.isfinite(number) or number <= 0:
            raise PairError(f"{where}: {role} {label} must be > 0, got {number!r}")


def _check_item(item) -> None:
    if not isinstance(item, (Run, Sweep)):
        raise PairError(f"pair item is neither Run nor Sweep: {item!r}")
    if not isinstance(item.name, str) or not _NAME.fullmatch(item.name):
        raise PairError(f"pair item: name {item.name!r} is not one word")
    where = f"point {item.name}"
    timed = isinstance(item, Run)
    _check_input(where, "victim", item.victim, timed)
    _check_input(where, "aggressor", item.aggressor, timed)
    moving = [x for x in (item.victim, item.aggressor) if x.edge]
    if isinstance(item, Sweep):
        if len(moving) < 2:
            raise PairError(f"{where}: a sweep needs a moving victim and aggressor")
        if isinstance(item.count, bool) or not isinstance(item.count, int) or item.count < 2:
            raise PairError(f"{where}: count must be an integer >= 2, got {item.count!r}")
        return
    if not moving:
        raise PairError(f"{where}: victim and aggressor are both quiet")
    if not isinstance(item.grounded, bool):
        raise PairError(f"{where}: grounded must be True or False, got {item.grounded!r}")
    if item.grounded and item.ratio is not None:
        raise PairError(f"{where}: a grounded run has no Cc/Cg to scale")
    ratio = item.ratio
    if ratio is not None and (isinstance(ratio, bool) or not isinstance(ratio, (int, float))
                              or not math.isfinite(ratio) or ratio <= 0):
        raise PairError(f"{where}: ratio must be > 0 or None, got {ratio!r}")
    last = max(x.start + x.ramp for x in moving)
    stop = item.stop
    if stop is None:
        return
    if isinstance(stop, bool) or not isinstance(stop, (int, float)) or not math.isfinite(stop) \
            or stop <= last:
        raise PairError(f"{where}: stop {stop!r} must be past the last input ramp end {last:.6e}")


# SOURCES AND MEASUREMENTS
@dataclass(frozen=True)
class _Cell:
    inp: str
    out: str
    up: str            # output edge while the input rises
    vdd: float
    far: int           # far-end node number

    def levels(self, edge: str) -> tuple[float, float]:
        """Input levels before and after the input edge that gives this output edge."""
        return (0.0, self.vdd) if edge == self.up else (self.vdd, 0.0)

    def held(self, level: str) -> float:
        return self.levels("fall" if level == "low" else "rise")[1]

    def pwl(self, value: Input) -> str:
        if value.edge is None:
            v = self.held(value.held)
            return f"0 {v:g} 1e-12 {v:g} 2e-12 {v:g}"
        v0, v1 = self.levels(value.edge)
        return f"0 {v0:g} {value.start:.6e} {v0:g} {value.start + value.ramp:.6e} {v1:g}"

    def quiet_pwl(self, value: Input) -> str:
        v0 = self.levels(value.edge)[0]
        return f"0 {v0:g} 1e-12 {v0:g} 2e-12 {v0:g}"

    def arc(self, role: str, edge: str) -> str:
        return f"{role}:{self.inp}->{self.out}_{edge}"

    def far90(self, point: str, role: str, value: Input, name: str, start: str) -> str:
        line = role[0]
        level = 0.9 * self.vdd if value.edge == "rise" else 0.1 * self.vdd
        return render("pair_far90.sp", tag=line, far=f"{line}{self.far}", level=level,
                      edge=value.edge, start=start, point=point,
                      arc=self.arc(role, value.edge), measurement=name)

    def delay(self, point: str, value: Input, start: str) -> str:
        return render("pair_meas.sp", input="vin", far=f"v{self.far}", half=self.vdd / 2,
                      start=start, point=point, arc=self.arc("victim", value.edge))


def _couplings(rungs: Ladder, scale: float) -> str:
    """alter lines that set every coupling capacitor of the ladder to `scale` times its
    drawn value (a run of a deck whose runs scale the coupling)."""
    return "".join(f"alter @cc{k}[capacitance] = {c * scale:.9e}\n"
                   for k, c in enumerate(rungs.coupling) if c > 0)


def _grounding(rungs: Ladder, grounded: bool) -> str:
    """alter lines that move every coupling capacitor to ground at both its ends (each
    line's ground capacitor at the node gains it), or put the drawn ladder back."""
    lines = []
    for k, (cg, cc) in enumerate(zip(rungs.ground, rungs.coupling)):
        if cc > 0:
            lines += [f"alter @cc{k}[capacitance] = {0.0 if grounded else cc:.9e}",
                      f"alter @cv{k}[capacitance] = {cg + cc if grounded else cg:.9e}",
                      f"alter @ca{k}[capacitance] = {cg + cc if grounded else cg:.9e}"]
    return "".join(f"{line}\n" for line in lines)


def scale_of(rungs: Ladder, ground_total: float, ratio: float | None) -> float:
    """The factor on the drawn coupling that makes the ladder's Cc/Cg equal `ratio`."""
    if ratio is None:
        return 1.0
    drawn = sum(rungs.coupling)
    if not drawn > 0:
        raise PairError("pair deck: a ratio asked of a ladder without coupling")
    return ratio * ground_total / drawn


def _run_block(cell: _Cell, item: Run, step: float, far80: Callable, couplings: str = "") -> str:
    stop = item.stop
    if stop is None:
        moving = [x for x in (item.victim, item.aggressor) if x.edge]
        stop = (max(x.start + x.ramp for x in moving)
                + WINDOW * far80(max(x.slew for x in moving)))
    if item.victim.edge:
        start = f"{item.victim.start:.6e}"
        measures = (cell.delay(item.name, item.victim, start)
                    + cell.far90(item.name, "victim", item.victim, "far90", start))
    else:
        measures = (render("pair_noise.sp", far=f"v{cell.far}", point=item.name,
                           arc=f"victim:{cell.out}_{item.victim.held}",
                           start=f"{item.aggressor.start:.6e}")
                    + cell.far90(item.name, "aggressor", item.aggressor, "aggressor_far90",
                                 f"{item.aggressor.start:.6e}"))
    return render("pair_run.sp", point=item.name, victim_pwl=cell.pwl(item.victim),
                  aggressor_pwl=cell.pwl(item.aggressor), couplings=couplings, step=step,
                  stop=stop, measures=measures)


def _sweep_blocks(cell: _Cell, item: Sweep, step: float, far80: Callable) -> list[str]:
    victim = Input(item.victim.edge, item.victim.slew, FIRST_START)
    aggressor = Input(item.aggressor.edge, item.aggressor.slew, FIRST_START)
    start = f"{FIRST_START:.6e}"
    arc = cell.arc("victim", victim.edge)
    blocks = [render(
        "pair_sweep.sp", point=item.name, arc=arc, step=step,
        victim_held=cell.quiet_pwl(victim), aggressor_pwl=cell.pwl(aggressor),
        aggressor_stop=FIRST_START + aggressor.ramp + WINDOW * far80(aggressor.slew),
        aggressor_far90=cell.far90(item.name, "aggressor", aggressor, "a90", start),
        victim_pwl=cell.pwl(victim), aggressor_held=cell.quiet_pwl(aggressor),
        victim_stop=FIRST_START + victim.ramp + WINDOW * far80(victim.slew),
        victim_far90=cell.far90(item.name, "victim", victim, "v90", start))]
    v0, v1 = cell.levels(victim.edge)
    a0, a1 = cell.levels(aggressor.edge)
    for index in range(item.count):
        point = f"{item.name}.{index}"
        blocks.append(render(
            "pair_offset.sp", sweep=item.name, point=point, index=index,
            steps=item.count - 1, first=FIRST_START, arc=arc, step=step, window=WINDOW,
            victim_ramp=victim.ramp, aggressor_ramp=aggressor.ramp,
            victim_from=v0, victim_to=v1, aggressor_from=a0, aggressor_to=a1,
            measures=cell.delay(point, victim, "$vstart")))
    return blocks


def _far80(sub: str, out: str, vdd: float, rungs: Ladder) -> Callable[[float], float]:
    # A calibration run's window comes from the drive deck's pessimistic 80 % rule with the
    # whole line as load. The coupling counts twice and the receiver is taken as large as
    # the output stage, to keep the window on the long side.
    squares, width = output_stage(sub, out)
    receiver = C_SELF_PER_UM * width
    line = sum(rungs.ground) + 2 * sum(rungs.coupling)
    wire = rungs.r * rungs.segments * (line / 2 + receiver)
    return lambda slew: predicted_t80(Point("far", slew, line + receiver), squares, width,
                                      vdd) + wire


def point_names(items) -> list[str]:
    names = []
    for item in items:
        names.append(item.name)
        if isinstance(item, Sweep):
            names += [f"{item.name}.{index}" for index in range(item.count)]
    return names


def pair_deck(kit, cell, corner, net: kitmod.Net, rc: str, items, segments: int | None = None,
              step: float | None = None) -> tuple[str, list[str]]:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    items = list(items)
    if not items:
        raise PairError("pair deck: no points")
    for item in items:
        _check_item(item)
    names = point_names(items)
    if len(set(names)) != len(names):
        raise PairError(f"pair deck: point names repeat: {names}")
    default_segments, default_step = net_class(net)
    segments = default_segments if segments is None else segments
    step = default_step if step is None else step
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise PairError(f"pair deck: segments must be an integer >= 1, got {segments!r}")
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not math.isfinite(step) \
            or step <= 0:
        raise PairError(f"pair deck: step must be > 0, got {step!r}")

    sub = kitmod.subckt_text(k, c)
    name = kitmod.full_name(k, c)
    inp, out, up, _ = arc_names(c)
    data = kitmod.process_data(net, rc, k)
    rungs = ladder(data, net, segments)
    pins = _Cell(inp, out, up, cn.vdd, segments)
    far80 = _far80(sub, out, cn.vdd, rungs)

    # alter keeps a capacitor's value for the runs after it, so once one run scales or
    # grounds the coupling every run sets all of them, and no sweep shares the deck
    scaled = any(isinstance(item, Run) and item.ratio is not None for item in items)
    if scaled and any(isinstance(item, Sweep) for item in items):
        raise PairError("pair deck: runs with a scaled coupling and offset sweeps in one deck")
    grounded = any(isinstance(item, Run) and item.grounded for item in items)
    if grounded and (scaled or any(isinstance(item, Sweep) for item in items)):
        raise PairError("pair deck: grounded runs share a deck only with runs of the drawn ladder")
    ground_total = data.for_net(net)[1]
    blocks = []
    for item in items:
        if isinstance(item, Run):
            if grounded:
                # the drawn ladder's window, the longer of the two
                blocks.append(_run_block(pins, item, step, far80,
                                         _grounding(rungs, item.grounded)))
            elif scaled:
                scale = scale_of(rungs, ground_total, item.ratio)
                moved = Ladder(rungs.r, rungs.ground, tuple(c * scale for c in rungs.coupling))
                blocks.append(_run_block(pins, item, step, _far80(sub, out, cn.vdd, moved),
                                         _couplings(rungs, scale)))
            else:
                blocks.append(_run_block(pins, item, step, far80))
        else:
            blocks += _sweep_blocks(pins, item, step, far80)

    deck = render("pair.sp", cell=name, kit=k.name, corner=cn.name, rc=rc, net=net.name,
                  segments=segments, step_ps=step * 1e12, models=k.models,
                  process=cn.process, netlist=sub.strip(), temp=cn.temp, vdd=cn.vdd,
                  victim_driver=_nodes(c, sub, "vin", "v0"),
                  aggressor_driver=_nodes(c, sub, "ain", "a0"),
                  victim_receiver=_nodes(c, sub, f"v{segments}", "vry"),
                  aggressor_receiver=_nodes(c, sub, f"a{segments}", "ary"),
                  subckt=name, ladder=_ladder_text(rungs), points="\n".join(blocks))
    return deck, names


def deck_hash(deck_text: str) -> str:
    """The deck's cache key in build/cache, as run_pair files it."""
    return cache_key(deck_text + "\0post:" + POST_VERSION, ngspice_version())


# RESULTS
def results(items, values: dict, label: str) -> dict:
    """Per item, the measurements of its points in seconds and volts."""
    def value(point, name):
        try:
            return values[point][name]
        except KeyError:
            raise SpiceError(f"{label}: point {point}: no measurement {name}") from None

    out = {}
    for item in items:
        if isinstance(item, Run):
            names = (("delay_first", "delay_last", "far90") if item.victim.edge
                     else ("vmax", "vmin", "vrest", "aggressor_far90"))
            out[item.name] = {n: value(item.name, n) for n in names}
            continue
        points = [f"{item.name}.{index}" for index in range(item.count)]
        result = {"a90": value(item.name, "a90"), "v90": value(item.name, "v90"),
                  "lo": value(item.name, "lo"), "hi": value(item.name, "hi")}
        for many, name in (("offsets", "offset"), ("stops", "stop"),
                           ("delay_first", "delay_first"), ("delay_last", "delay_last")):
            result[many] = [value(point, name) for point in points]
        out[item.name] = result
    return out


def deck_label(kit, cell, corner, net: kitmod.Net, rc: str) -> str:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    return f"{k.signoff_name}-{c.name}-{cn.name}-{rc}-{net.name}-pair"


def run_pair(kit, cell, corner, net: kitmod.Net, rc: str, items, root: Path | str = "build",
             log: Callable = print, segments: int | None = None,
             step: float | None = None, label: str | None = None) -> dict:
    """Run (or read from the cache) one pair deck; {item name: results}. The label names
    the deck in logs, errors and its run folder."""
    items = list(items)
    deck, names = pair_deck(kit, cell, corner, net, rc, items, segments, step)
    label = label or deck_label(kit, cell, corner, net, rc)
    begin = time.perf_counter()

    def post(res):
        # the deck's own wall time stays with its values, so a cache hit still reports it
        value = results(items, res.values, label)
        value[WALL] = round(time.perf_counter() - begin, 2)
        return value

    return run_deck(deck, label, names, post=post, post_version=POST_VERSION, root=root, log=log)
