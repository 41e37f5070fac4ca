from __future__ import annotations

import math
import re
import time
from pathlib import Path
from typing import Callable

from acxpi import kit as kitmod
from acxpi.driver.measure import arc_names
from acxpi.spice import SpiceError, render, run_deck
from acxpi.coupled.model import START_LEVEL
from acxpi.coupled.search import SPICE_SWEEP, Search, refine
from acxpi.coupled.tables import OTHER
from acxpi.verify import pairdeck
from acxpi.verify.pairdeck import WALL, Input, Run, Sweep
from acxpi.verify.playback import offset_run

from .run import EDGES, StaError

LIMIT = 0.10             # share of the ngspice arrival
START = 20e-12           # s, victim input ramp start
POST_VERSION = "path-2"
SEARCH_VERSION = "path-search-1"
PICO = 1e-12
WORST = "worst"          # the searched points of an edge are worst_EDGE.*
# The sweep builds its offsets from deck variables of six digits, so they stand off the
# search's own by a few fs.
OFFSET_SPREAD = 0.1e-12  # s


def path_error(sta_ps, spice_ps) -> float:
    """(OpenSTA - ngspice) / ngspice, signed."""
    for name, value in (("OpenSTA", sta_ps), ("ngspice", spice_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StaError(f"{name} arrival is not a number: {value!r}")
    if not spice_ps > 0:
        raise StaError(f"ngspice arrival must be > 0, got {spice_ps!r}")
    return (sta_ps - spice_ps) / spice_ps


MEASURES = ("near_first", "near_last", "path_first", "path_last", "delay_first", "delay_last")


def run_name(run: str, edge: str) -> str:
    return f"{run}_{edge}"


def path_items(cell, slew: float, offsets: dict) -> list[Run]:
    """The pair deck's runs of the victim path per input edge: the aggressor held quiet at
    the victim's start level (as the quiet table holds it) and at its end level, switching
    with the victim (best) or against it (worst) at `offsets[(input edge, "best" or
    "worst")]` s when given, and held with every coupling capacitor grounded."""
    lines = line_edges(cell)
    items = []
    for edge in EDGES:
        line = lines[edge]
        held = START_LEVEL[line]
        items.append(Run(run_name("quiet", edge), Input(line, slew, START),
                         Input(None, held=held)))
        items.append(Run(run_name("quiet_end", edge), Input(line, slew, START),
                         Input(None, held=START_LEVEL[OTHER[line]])))
        for run, aggressor in (("best", line), ("worst", OTHER[line])):
            if (edge, run) not in offsets:
                continue
            offset = offsets[(edge, run)]
            victim_start = START + max(0.0, -offset)
            items.append(Run(run_name(run, edge), Input(line, slew, victim_start),
                             Input(aggressor, slew, victim_start + offset)))
        items.append(Run(run_name("grounded", edge), Input(line, slew, START),
                         Input(None, held=held), grounded=True))
    return items


def measure_points(items) -> list[tuple[str, str, str]]:
    """(point, victim start as the deck writes it, victim line edge) of every timed point
    of the items: each run and each offset block of a sweep."""
    points = []
    for item in items:
        if isinstance(item, Sweep):
            points += [(f"{item.name}.{index}", "$vstart", item.victim.edge)
                       for index in range(item.count)]
        elif item.victim.edge is None:
            raise SpiceError(f"path deck: run {item.name} has a quiet victim")
        else:
            points.append((item.name, f"{item.victim.start:.6e}", item.victim.edge))
    return points


def path_measures(deck: str, cell, corner, net: kitmod.Net, points) -> str:
    """The pair deck with the path's measurements before the closing echo of each of
    `points`, as measure_points gives them."""
    c, cn = kitmod.cell(cell), kitmod.corner(corner)
    inp, out, _, _ = arc_names(c)

    # The pair deck calls the receiver's output vry and measures up to its input only, so
    # the path's measurements go in before each point's closing echo.
    segments = pairdeck.segments_for(net)
    if not re.search(rf"^Xvr v{segments} .* vry \S+$", deck, re.M):
        raise SpiceError(f"pair deck: no victim receiver from v{segments} to vry")
    for point, start, edge in points:
        close = f'echo "ACXPI end {point}"\n'
        if deck.count(close) != 1:
            raise SpiceError(f"pair deck: point {point} does not close once")
        measure = render("pair_path.sp", input="vin", near="v0", output="vry",
                         half=cn.vdd / 2, start=start, point=point,
                         arc=f"victim:{inp}->{out}_{edge}")
        deck = deck.replace(close, measure + close)
    return deck


def measured_deck(kit, cell, corner, net: kitmod.Net, rc: str, items) -> tuple[str, list[str]]:
    """The pair deck of the items, each timed point also measuring to the driver output and
    to the victim receiver's output."""
    items = list(items)
    deck, names = pairdeck.pair_deck(kit, cell, corner, net, rc, items)
    return path_measures(deck, cell, corner, net, measure_points(items)), names


def path_deck(kit, cell, corner, net: kitmod.Net, rc: str, slew: float,
              offsets: dict) -> tuple[str, list[str], list[Run]]:
    """The pair deck of the victim path's runs, each also measuring to the driver output
    and to the victim receiver's output."""
    items = path_items(kitmod.cell(cell), slew, offsets)
    deck, names = measured_deck(kit, cell, corner, net, rc, items)
    return deck, names, items


def spice_path(kit, cell, corner, net: kitmod.Net, rc: str, slew: float, offsets: dict,
               root: Path | str, log: Callable = print) -> dict:
    """{run name: {measure: ps}} of every path run, and the deck's wall time in s."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    deck, names, items = path_deck(k, c, corner, net, rc, slew, offsets)
    label = f"{pairdeck.deck_label(k, c, corner, net, rc)}-path"
    begin = time.perf_counter()

    def post(result):
        value = {}
        for item in items:
            found = result.values.get(item.name, {})
            missing = [m for m in MEASURES if m not in found]
            if missing:
                raise SpiceError(f"{label}: run {item.name} has no {', '.join(missing)}")
            value[item.name] = {m: found[m] / PICO for m in MEASURES}
        value["wall_s"] = round(time.perf_counter() - begin, 2)
        return value

    return run_deck(deck, label, names, post=post, post_version=POST_VERSION, root=root,
                    log=log)


# WORST PATH OVER THE OFFSET
def line_edges(cell) -> dict[str, str]:
    """The victim line edge of each victim input edge."""
    _, _, up, down = arc_names(kitmod.cell(cell))
    return {edge: up if edge == "rise" else down for edge in EDGES}


def sweep_items(cell, slew: float) -> list[Sweep]:
    """One offset sweep per input edge, the aggressor switching against the victim line."""
    lines = line_edges(cell)
    return [Sweep(run_name(WORST, edge), Input(lines[edge], slew),
                  Input(OTHER[lines[edge]], slew), SPICE_SWEEP) for edge in EDGES]


def step_items(cell, slew: float, step: int, asked: dict, searches: dict) -> dict:
    """{edge: runs} of one golden-section step at the {edge: offsets} asked by {edge:
    Search}."""
    lines = line_edges(cell)
    return {edge: [offset_run(f"{run_name(WORST, edge)}.g{step}.{j}", Input(lines[edge], slew),
                              Input(OTHER[lines[edge]], slew), offset, searches[edge])
                   for j, offset in enumerate(offsets)]
            for edge, offsets in asked.items()}


def number(values: dict, point: str, name: str, label: str) -> float:
    """One measurement of one point; missing or not a finite number raises."""
    found = values.get(point)
    value = found.get(name) if isinstance(found, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpiceError(f"{label}: point {point}: measurement {name} missing or garbled "
                         f"({value!r})")
    return float(value)


def path_results(items, values: dict, label: str) -> dict:
    """{point: {measure: s}} of every run and sweep offset of the items, and the far-end
    times and offset range of each sweep."""
    out = {}
    for item in items:
        if isinstance(item, Run):
            out[item.name] = {name: number(values, item.name, name, label) for name in MEASURES}
            continue
        out[item.name] = {name: number(values, item.name, name, label)
                          for name in ("a90", "v90", "lo", "hi")}
        for index in range(item.count):
            point = f"{item.name}.{index}"
            out[point] = {name: number(values, point, name, label)
                          for name in MEASURES + ("offset", "stop")}
    return out


def sweep_search(edge: str, values: dict, item: Sweep, label: str) -> Search:
    """The search of one edge told its sweep's path_last; the offsets that ngspice ran must
    be the search's own."""
    lo, hi = (number(values, item.name, name, label) for name in ("lo", "hi"))
    search = Search(lo, hi, "max", count=item.count, name=f"{label}: {edge} path_last")
    points = [f"{item.name}.{index}" for index in range(item.count)]
    for point, offset in zip(points, search.sweep()):
        ran = number(values, point, "offset", label)
        if abs(ran - offset) > OFFSET_SPREAD:
            raise SpiceError(f"{label}: point {point} ran at offset {ran / PICO:.3f} ps, "
                             f"the search's is {offset / PICO:.3f} ps")
    search.tell_sweep([number(values, point, "path_last", label) for point in points])
    return search


def worst_paths(kit, cell, corner, net: kitmod.Net, rc: str, slew: float, root: Path | str,
                log: Callable = print) -> dict:
    """ngspice's greatest path_last over the aggressor offset, the aggressor switching
    against the victim line: per input edge path_last, offset, lo, hi and seen in ps;
    "decks" and their summed "wall_s". `root` holds the decks' cache and run folders."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    base = f"{pairdeck.deck_label(k, c, cn, net, rc)}-path"
    decks = []

    def deck(tag: str, items: list) -> dict:
        label = f"{base}-{tag}"
        text, names = measured_deck(k, c, cn, net, rc, items)
        hit = []

        def note(line):
            hit.append("cache hit" in line)
            log(line)

        begin = time.perf_counter()

        def post(result):
            # the deck's own wall time stays with its values, so a cache hit still reports it
            value = path_results(items, result.values, label)
            value[WALL] = round(time.perf_counter() - begin, 2)
            return value

        values = run_deck(text, label, names, post=post, post_version=SEARCH_VERSION,
                          root=root, log=note)
        wall = values.get(WALL)
        if isinstance(wall, bool) or not isinstance(wall, (int, float)) or not wall >= 0:
            raise SpiceError(f"{label}: no wall time ({wall!r})")
        decks.append({"deck": label, "points": len(names), "wall_s": wall,
                      "cached": any(hit)})
        return values

    sweeps = sweep_items(c, slew)
    values = deck("sweep", sweeps)
    searches = {edge: sweep_search(edge, values, item, decks[-1]["deck"])
                for edge, item in zip(EDGES, sweeps)}

    def run(step, asked):
        runs = step_items(c, slew, step, asked, searches)
        found = deck(f"step{step}", [item for edge in runs for item in runs[edge]])
        label = decks[-1]["deck"]
        return {edge: [number(found, item.name, "path_last", label) for item in items]
                for edge, items in runs.items()}

    refine(searches, run)
    result = {}
    for edge, search in searches.items():
        offset, value = search.extreme
        result[edge] = {"path_last": value / PICO, "offset": offset / PICO,
                        "lo": search.lo / PICO, "hi": search.hi / PICO,
                        "seen": [[x / PICO, v / PICO] for x, v in search.seen]}
    result["decks"] = decks
    result["wall_s"] = round(sum(d["wall_s"] for d in decks), 2)
    return result
