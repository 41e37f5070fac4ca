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
from acxpi.coupled.tables import OTHER
from acxpi.verify import pairdeck
from acxpi.verify.pairdeck import Input, Run

from .run import EDGES, StaError

LIMIT = 0.10             # share of the ngspice arrival
START = 20e-12           # s, victim input ramp start
POST_VERSION = "path-2"
PICO = 1e-12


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
    c = kitmod.cell(cell)
    _, _, up, down = arc_names(c)
    items = []
    for edge in EDGES:
        line = up if edge == "rise" else down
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


def path_deck(kit, cell, corner, net: kitmod.Net, rc: str, slew: float,
              offsets: dict) -> tuple[str, list[str], list[Run]]:
    """The pair deck of the victim path's runs, each also measuring to the driver output
    and to the victim receiver's output."""
    c, cn = kitmod.cell(cell), kitmod.corner(corner)
    items = path_items(c, slew, offsets)
    deck, names = pairdeck.pair_deck(kit, cell, corner, net, rc, items)

    # The pair deck calls the receiver's output vry and measures up to its input only, so
    # the path's measurements go in before each run's closing echo.
    segments = pairdeck.segments_for(net)
    if not re.search(rf"^Xvr v{segments} .* vry \S+$", deck, re.M):
        raise SpiceError(f"pair deck: no victim receiver from v{segments} to vry")
    for item in items:
        close = f'echo "ACXPI end {item.name}"\n'
        if deck.count(close) != 1:
            raise SpiceError(f"pair deck: run {item.name} does not close once")
        measure = render("pair_path.sp", input="vin", near="v0", output="vry",
                         half=cn.vdd / 2, start=f"{item.victim.start:.6e}", point=item.name,
                         arc=f"victim:{c.switching}_{item.victim.edge}")
        deck = deck.replace(close, measure + close)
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
