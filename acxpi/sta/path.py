from __future__ import annotations

import math
import re
import time
from pathlib import Path
from typing import Callable

from acxpi import kit as kitmod
from acxpi.driver.measure import arc_names
from acxpi.spice import SpiceError, render, run_deck
from acxpi.verify import pairdeck
from acxpi.verify.pairdeck import Input, Run

from .run import EDGES, StaError

LIMIT = 0.10             # share of the ngspice arrival
START = 20e-12           # s, victim input ramp start
POST_VERSION = "path-1"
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


def judge_path(label: str, sta_ps, spice_ps) -> float:
    error = path_error(sta_ps, spice_ps)
    if abs(error) > LIMIT:
        raise StaError(f"{label}: OpenSTA {sta_ps:.1f} ps against ngspice {spice_ps:.1f} ps, "
                       f"{100 * error:+.1f} % is past {100 * LIMIT:g} %")
    return error


def point(edge: str) -> str:
    return f"input_{edge}"


def path_deck(kit, cell, corner, net: kitmod.Net, rc: str, slew: float) -> tuple[str, list[str]]:
    """The pair deck with the aggressor held low and the victim input ramped both ways,
    each run also measuring to the victim receiver's output."""
    c, cn = kitmod.cell(cell), kitmod.corner(corner)
    _, _, up, down = arc_names(c)
    items = [Run(point("rise"), Input(up, slew, START), Input(None, held="low")),
             Run(point("fall"), Input(down, slew, START), Input(None, held="low"))]
    deck, names = pairdeck.pair_deck(kit, cell, corner, net, rc, items)

    # The pair deck calls the receiver's output vry and measures up to its input only, so
    # the path's measurement goes in before each run's closing echo.
    segments = pairdeck.segments_for(net)
    if not re.search(rf"^Xvr v{segments} .* vry \S+$", deck, re.M):
        raise SpiceError(f"pair deck: no victim receiver from v{segments} to vry")
    for edge in EDGES:
        name = point(edge)
        close = f'echo "ACXPI end {name}"\n'
        if deck.count(close) != 1:
            raise SpiceError(f"pair deck: run {name} does not close once")
        measure = render("pair_path.sp", input="vin", output="vry", half=cn.vdd / 2,
                         start=f"{START:.6e}", point=name, arc=f"victim:{c.switching}_{edge}")
        deck = deck.replace(close, measure + close)
    return deck, names


def spice_path(kit, cell, corner, net: kitmod.Net, rc: str, slew: float,
               root: Path | str, log: Callable = print) -> dict:
    """ngspice arrival in ps per victim input edge, and the deck's wall time in s."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    deck, names = path_deck(k, c, corner, net, rc, slew)
    label = f"{pairdeck.deck_label(k, c, corner, net, rc)}-path"
    begin = time.perf_counter()

    def post(result):
        value = {}
        for edge in EDGES:
            try:
                value[edge] = result.values[point(edge)]["path"] / PICO
            except KeyError:
                raise SpiceError(f"{label}: run {point(edge)} has no path delay") from None
        value["wall_s"] = round(time.perf_counter() - begin, 2)
        return value

    return run_deck(deck, label, names, post=post, post_version=POST_VERSION, root=root,
                    log=log)
