from __future__ import annotations

import math
import re
from dataclasses import dataclass
from importlib import metadata

import numpy as np

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.coupled import model as cs
from acxpi.coupled import tables as tab
from acxpi.driver.measure import arc_names
from acxpi.liberty.build import _bilinear
from acxpi.samples import SampleError, read_json

from .run import StaError

SENSES = ("min", "typ", "max")
KIND = {"min": "delay_same", "typ": "delay_quiet", "max": "delay_opposite"}
PATH_SENSE = "max"      # timed at the path's own worst offset, not the table's
LINE_EDGES = ("rise", "fall")
LOWER, UPPER = 0.2, 0.8          # the written Liberty's slew thresholds
RECEIVER_LOAD = 0.0              # F, the pair deck leaves the receiver output open
# The model rerun at a written offset must give back the written value; the table keeps
# 0.001 ps of the offset and of the value.
REWRITE_PS = 0.05
PS, NS, PF = 1e12, 1e9, 1e12


@dataclass(frozen=True)
class Delay:
    """One sense of one line edge at the path's slews, in ps."""
    table: float        # victim input 50 % to far end 50 %, the written value
    offset: float       # aggressor input start minus victim input start
    driver: float       # victim input 50 % to the driver output's 50 %
    far_slew: float     # far end 20-80 % through the crossing that the path takes
    receiver: float     # receiver input 50 % to its output 50 %
    far: float | None = None    # the far end's crossing that the path takes, where not the table's

    @property
    def at_far(self) -> float:
        return self.table if self.far is None else self.far

    @property
    def wire(self) -> float:
        return self.at_far - self.driver

    @property
    def total(self) -> float:
        return self.at_far + self.receiver


# WAVEFORMS
def _finite_part(times, wave):
    times, wave = np.asarray(times, float), np.asarray(wave, float)
    if times.shape != wave.shape or times.ndim != 1 or len(times) < 2:
        raise StaError(f"waveform: {times.shape} times against {wave.shape} values")
    over = np.flatnonzero(~np.isfinite(wave))
    end = over[0] if len(over) else len(wave)
    if end < 2:
        raise StaError("waveform: fewer than two finite samples")
    return times[:end], wave[:end]


def crossings(times, wave, level: float, direction: int = 0) -> np.ndarray:
    """Times at which the wave passes `level`, linear between samples; `direction` +1
    counts rising passes only, -1 falling ones, 0 both."""
    t, v = _finite_part(times, wave)
    s0, s1 = v[:-1] - level, v[1:] - level
    hit = (s0 < 0) != (s1 < 0)
    if direction > 0:
        hit &= s1 >= 0
    elif direction < 0:
        hit &= s1 < 0
    k = np.flatnonzero(hit)
    return t[k] + (t[k + 1] - t[k]) * s0[k] / (s0[k] - s1[k])


def crossing(times, wave, level: float, which: str, after: float) -> float:
    """The first or last pass of `level` after time `after`, either way."""
    if which not in ("first", "last"):
        raise StaError(f"crossing: {which!r} is neither first nor last")
    found = crossings(times, wave, level)
    found = found[found > after]
    if not len(found):
        raise StaError(f"waveform: no pass of {level:.4g} V after {after * PS:.3f} ps")
    return float(found[0] if which == "first" else found[-1])


def followed(times, wave, output50: float, edge: str, vdd: float) -> float:
    """The far end's 50 % pass in its own edge's direction nearest the receiver output's
    50 % crossing: the one that the receiver follows."""
    if edge not in LINE_EDGES:
        raise StaError(f"edge {edge!r} is neither rise nor fall")
    found = crossings(times, wave, vdd / 2, 1 if edge == "rise" else -1)
    if not len(found) or not math.isfinite(output50):
        raise StaError(f"waveform: no {edge} pass of {vdd / 2:.4g} V near the receiver output's "
                       f"crossing at {output50 * PS:.3f} ps")
    return float(found[np.argmin(np.abs(found - output50))])


def edge_slew(times, wave, t50: float, edge: str, vdd: float) -> float:
    """20-80 % time of the edge that passes 50 % at t50: from the last pass of its start
    threshold before t50 to the first pass of its end threshold after it."""
    if edge not in LINE_EDGES:
        raise StaError(f"edge {edge!r} is neither rise nor fall")
    direction = 1 if edge == "rise" else -1
    begin, end = (LOWER, UPPER) if edge == "rise" else (UPPER, LOWER)
    before = crossings(times, wave, begin * vdd, direction)
    before = before[before <= t50]
    after = crossings(times, wave, end * vdd, direction)
    after = after[after >= t50]
    if not len(before) or not len(after):
        raise StaError(f"waveform: the {edge} edge through {t50 * PS:.3f} ps does not pass "
                       f"both {100 * LOWER:g} % and {100 * UPPER:g} %")
    return float(after[0] - before[-1])


# LIBERTY
def receiver_delay(table, slew: float, load: float = RECEIVER_LOAD, where: str = "") -> float:
    """Liberty's bilinear lookup at (slew s, load F), in ps. A load below the first index
    is extrapolated from the first interval, as OpenSTA does; any other point outside the
    grid is refused."""
    xs, ys, v = np.array(table.index_1), np.array(table.index_2), np.array(table.values)
    x, y = slew * NS, load * PF
    if not (xs[0] <= x <= xs[-1]):
        raise StaError(f"{where}: slew {x:g} ns lies outside the table ({xs[0]:g}-{xs[-1]:g} ns)")
    if not (0 <= y <= ys[-1]):
        raise StaError(f"{where}: load {y:g} pF lies outside 0-{ys[-1]:g} pF")
    return float(_bilinear(x, y, xs, ys, v)) * PS / NS


def receiver_table(tables: dict, cell, line_edge: str):
    """The receiver's delay table for an edge of its input line."""
    _, _, up, down = arc_names(cell)
    name = f"cell_{up if line_edge == 'rise' else down}"
    if name not in tables:
        raise StaError(f"receiver: no {name} table")
    return tables[name]


# TABLE POINTS
def grid_point(table: dict, slew_ps: float, where: str) -> tuple[int, int]:
    """Row and column of the path's slew on both axes; a slew between grid lines is
    refused, because the written offset belongs to a grid point."""
    found = []
    for axis in ("aggressor_slew", "victim_slew"):
        hits = [k for k, x in enumerate(table[axis]) if abs(x - slew_ps) <= 1e-6 * slew_ps]
        if len(hits) != 1:
            raise StaError(f"{where}: {slew_ps:g} ps is not on the {axis} axis {table[axis]}")
        found.append(hits[0])
    return found[0], found[1]


def written_point(doc: dict, edge: str, kind: str, slew_ps: float, where: str) -> tuple[float, float]:
    """(value, offset) in ps of a written table at the path's slews."""
    table = doc["tables"][edge][kind]
    i, j = grid_point(table, slew_ps, where)
    value, offset = table["values"][i][j], table["offsets"][i][j]
    for name, number in (("value", value), ("offset", offset)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) \
                or not math.isfinite(number):
            raise StaError(f"{where}: written {name} {number!r}")
    looked = tab.lookup(table, slew_ps, slew_ps)
    if abs(looked - value) > 1e-9 * max(1.0, abs(value)):
        raise StaError(f"{where}: lookup {looked} ps against the grid value {value} ps")
    return value, offset


def delays(setup, doc: dict, liberty: dict, slew: float) -> tuple[dict, dict]:
    """({line edge: {sense: Delay}}, {(line edge, sense): reason}) at input slew `slew` s
    of both lines; a table that the document lacks leaves its sense out with the reason."""
    where = f"{setup.kit} {setup.cell} {setup.net.name}"
    cell = kitmod.cell(setup.cell)
    slew_ps = slew * PS
    found, left, items = {}, {}, []
    for edge in LINE_EDGES:
        for sense in SENSES:
            kind = KIND[sense]
            if kind not in doc.get("tables", {}).get(edge, {}):
                key = tab.table_key(setup.kit, setup.corner, setup.rc, setup.cell,
                                    setup.net.name, edge, kind)
                left[(edge, sense)] = f"the table {edge}/{kind} is not written ({tab.LIST_PREFIX}:{key})"
                continue
            value, offset = written_point(doc, edge, kind, slew_ps, f"{where} {edge}/{kind}")
            items.append((edge, sense, value, offset))
    if not items:
        return found, left

    # The max sense takes the path's own worst offset: a far-end dip late in the edge that
    # the receiver does not follow moves the table's worst but not the path.
    worst = [k for k, item in enumerate(items) if item[1] == PATH_SENSE]
    plain = [k for k in range(len(items)) if k not in worst]
    searched = cs.evaluate(setup.model, [cs.point(items[k][0], KIND[PATH_SENSE], slew, slew)
                                         for k in worst], path=True) if worst else []
    paths = {k: (found * PS, at * PS) for k, (found, at) in zip(worst, searched)}
    offsets = [paths[k][1] if k in paths else items[k][3] for k in range(len(items))]

    points = [(cs.point(edge, KIND[sense], slew, slew), offsets[k] / PS)
              for k, (edge, sense, _, _) in enumerate(items)]
    outcomes = dict(zip(plain, cs.waves(setup.model, [points[k] for k in plain])))
    outcomes.update(zip(worst, cs.waves(setup.model, [points[k] for k in worst], path=True)))
    vdd = setup.model.vdd
    for k, ((edge, sense, value, _), (p, _)) in enumerate(zip(items, points)):
        outcome, offset = outcomes[k], offsets[k]
        path = paths[k][0] if k in paths else None
        label = f"{where} {edge}/{KIND[sense]}"
        times, near, far = outcome.trace
        start = -slew / 0.6 / 2
        driver = crossing(times, near, vdd / 2, p.which, start)
        if path is None:
            far50 = outcome.first if p.which == "first" else outcome.last
            if not math.isfinite(far50) or abs(far50 * PS - value) > REWRITE_PS:
                raise StaError(f"{label}: the model at the written offset {offset:.3f} ps "
                               f"gives {far50 * PS:.3f} ps, the table {value:.3f} ps")
        else:
            out50 = outcome.output_last if p.which == "last" else outcome.output_first
            if not math.isfinite(out50) or abs(out50 * PS - path) > REWRITE_PS:
                raise StaError(f"{label}: the model's path at offset {offset:.3f} ps gives "
                               f"{out50 * PS:.3f} ps, its search {path:.3f} ps")
            far50 = followed(times, far, out50, edge, vdd)
        slope = edge_slew(times, far, far50, edge, vdd)
        if path is not None and len(crossings(times, far, vdd / 2)) > 1:
            # Liberty knows a clean edge only; a far end through 50 % more than once
            # takes the receiver as the model integrates it
            receiver = (out50 - far50) * PS
        else:
            receiver = receiver_delay(receiver_table(liberty, cell, edge), slope,
                                      where=f"{label} receiver")
        found.setdefault(edge, {})[sense] = Delay(
            value, float(offset), driver * PS, slope * PS, float(receiver),
            None if path is None else far50 * PS)
    return found, left


# SDF
def _number(value: float | None) -> str:
    return "" if value is None else f"{value:.3f}"


def triple(values: dict) -> str:
    """An SDF triple of {sense: ps}; a missing sense leaves its place empty."""
    return "(" + ":".join(_number(values.get(sense)) for sense in SENSES) + ")"


def _edge_triples(found: dict, part: str, edge_of) -> str:
    out = []
    for transition in ("rise", "fall"):
        line_edge = edge_of(transition)
        out.append(triple({sense: getattr(d, part)
                           for sense, d in found.get(line_edge, {}).items()}))
    return " ".join(out)


def sdf_text(kit, cell, net: kitmod.Net, found: dict, left: dict, slew: float,
             comments: tuple[str, ...] = ()) -> str:
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    name = kitmod.full_name(k, c)
    inp, out, up, down = arc_names(c)
    receiver_edge = {up: "rise", down: "fall"}     # receiver output edge -> its input line's edge
    lines = [f"// {text}" for text in comments] + [
        f"// {name} ({k.name}) on net {net.name}, inputs at {slew * PS:g} ps: min is the",
        "// delay_same table (aggressor switching with the victim at its best offset), typ",
        "// delay_quiet, max the model's greatest delay to the receiver output over the",
        "// offset with the aggressor switching against the victim. Both lines carry the",
        "// same values, because the pair is one cell on two equal lines.",
    ]
    lines += [f"// {sense} of the line's {edge} edge left out: {reason}"
              for (edge, sense), reason in sorted(left.items())]
    lines += ["(DELAYFILE", ' (SDFVERSION "3.0")', f' (DESIGN "{spef.DESIGN}")',
              ' (VENDOR "acxpi")', ' (PROGRAM "acxpi.sta.crosstalk")',
              f' (VERSION "{metadata.version("acxpi")}")', " (DIVIDER /)", " (TIMESCALE 1ps)",
              " (CELL", f'  (CELLTYPE "{spef.DESIGN}")', "  (INSTANCE)", "  (DELAY",
              "   (ABSOLUTE"]
    zero = triple({sense: 0.0 for sense in SENSES})
    for line in spef.LINES:
        driver, receiver = spef.instance(line, "driver"), spef.instance(line, "receiver")
        lines += [f"    (INTERCONNECT {spef.port(line, 'in')} {driver}/{inp} {zero})",
                  f"    (INTERCONNECT {driver}/{out} {receiver}/{inp} "
                  f"{_edge_triples(found, 'wire', lambda t: t)})",
                  f"    (INTERCONNECT {receiver}/{out} {spef.port(line, 'out')} {zero})"]
    lines += ["   )", "  )", " )"]
    for line in spef.LINES:
        for role, part, edge_of in (("driver", "driver", lambda t: t),
                                    ("receiver", "receiver", lambda t: receiver_edge[t])):
            lines += [" (CELL", f'  (CELLTYPE "{name}")',
                      f"  (INSTANCE {spef.instance(line, role)})", "  (DELAY", "   (ABSOLUTE",
                      f"    (IOPATH {inp} {out} {_edge_triples(found, part, edge_of)})",
                      "   )", "  )", " )"]
    lines.append(")")
    return "\n".join(lines) + "\n"


_TRIPLE = re.compile(r"\((-?[\d.]*):(-?[\d.]*):(-?[\d.]*)\)")


def typ_copy(text: str) -> str:
    """The SDF with each triple's typ value in all three places. OpenSTA 3.1.0 takes the
    min value for min paths and the max value for max paths and reads no typ value."""
    head = "// the typ values of the crosstalk SDF in all three places of every triple\n"
    copied, count = _TRIPLE.subn(lambda m: f"({m.group(2)}:{m.group(2)}:{m.group(2)})", text)
    if not count:
        raise StaError("crosstalk SDF: no triple to copy")
    return head + copied


def read_document(root, kit, corner, rc, cell, net_name) -> dict:
    path = tab.table_path(root, kit, corner, rc, cell, net_name)
    if not path.is_file():
        raise StaError(f"{path}: no written tables; `acxpi run` writes them")
    try:
        return read_json(path)
    except SampleError as error:
        raise StaError(str(error)) from None

