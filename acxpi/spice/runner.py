"""ngspice runs through spicelib, one run folder each, results through the cache.

A deck prints its measurements as lines
    ACXPI begin POINT
    ACXPI meas POINT ARC NAME VALUE
    ACXPI end POINT
An ngspice error, a failed .meas (an empty or non-numeric VALUE) or a point that never
ends raises SpiceError naming the deck, the point and the arc. Nothing failed is cached.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .cache import Cache, cache_key

_ERROR = re.compile(r"(^|\s)(error|fatal)\b|\bfailed\b|\bno such vector\b|timestep too small",
                    re.I)


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    """What one deck gave: per point, per arc, per name a float; the run folder."""
    deck: str
    values: dict = field(default_factory=dict)   # point -> {name: value}
    arcs: dict = field(default_factory=dict)     # (point, name) -> arc
    folder: Path | None = None


_version = None


def ngspice_version() -> str:
    global _version
    if _version is None:
        exe = shutil.which("ngspice")
        if exe is None:
            raise SpiceError("ngspice is not on PATH")
        out = subprocess.run([exe, "--version"], capture_output=True, text=True).stdout
        lines = [l.strip("* ").strip() for l in out.splitlines() if "ngspice" in l.lower()]
        if not lines:
            raise SpiceError(f"ngspice --version printed no version: {out!r}")
        _version = lines[0]
    return _version


def parse_log(text: str, deck: str, points: list[str]) -> Result:
    """Read a deck's log; raise on any error line or missing, empty or garbled value.
    ngspice prints a failed .meas's error before the ACXPI line of that measurement, so an
    error inside a point is held until the point's next failed measurement names its arc,
    or until the point ends."""
    res = Result(deck)
    current = None
    ended = set()
    held = None        # an error line seen inside the current point
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("ACXPI "):
            parts = s.split()
            if parts[1] == "begin" and len(parts) == 3:
                current = parts[2]
                res.values.setdefault(current, {})
            elif parts[1] == "end" and len(parts) == 3:
                if parts[2] != current:
                    raise SpiceError(f"{deck}: point {parts[2]}: end without begin")
                if held:
                    raise SpiceError(f"{deck}: point {current}: ngspice says {held!r}")
                ended.add(current)
                current = None
            elif parts[1] == "meas" and len(parts) in (5, 6):
                point, arc, name = parts[2], parts[3], parts[4]
                value = parts[5] if len(parts) == 6 else ""
                try:
                    v = float(value)
                except ValueError:
                    v = math.nan
                if not math.isfinite(v):
                    why = f" ({held})" if held else ""
                    raise SpiceError(f"{deck}: point {point}, arc {arc}: measurement {name} "
                                     f"failed (value {value!r}){why}")
                res.values.setdefault(point, {})[name] = v
                res.arcs[(point, name)] = arc
            else:
                raise SpiceError(f"{deck}: unparsed line {s!r}")
        elif _ERROR.search(s) and not s.lower().startswith(("note:", "warning:")):
            if current is None:
                raise SpiceError(f"{deck}: outside any point: ngspice says {s!r}")
            held = held or s
    if held:
        raise SpiceError(f"{deck}: point {current}: ngspice says {held!r}")
    for p in points:
        if p not in ended:
            raise SpiceError(f"{deck}: point {p} never ended (ngspice stopped early)")
    return res


def run_deck(deck: str, name: str, points: list[str], post: Callable | None = None,
             post_version: str = "", root: Path | str = "build", log: Callable = print):
    """Run one deck (or take it from the cache). post(result) turns the parsed result and
    the files in result.folder into the JSON value that is cached and returned; without
    post the value is {point: {name: value}}."""
    root = Path(root)
    cache = Cache(root / "cache")
    key = cache_key(deck + "\0post:" + post_version, ngspice_version())
    hit = cache.get(key)
    if hit is not None:
        log(f"{name}: {len(points)} points, cache hit")
        return hit
    log(f"{name}: {len(points)} points, running ngspice")
    folder = root / "runs" / f"{name}-{key[:12]}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / "deck.sp"
    netlist.write_text(deck)
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator
    NGspiceSimulator.set_compatibility_mode(None)
    with open(folder / "stdout.txt", "w") as out:
        rc = NGspiceSimulator.run(netlist.resolve(), ["-n"], cwd=folder.resolve(),
                                  stdout=out, stderr=subprocess.STDOUT)
    logfile = netlist.with_suffix(".log")
    if not logfile.is_file():
        raise SpiceError(f"{name}: ngspice wrote no log (exit {rc})")
    text = logfile.read_text(errors="replace") + "\n" + (folder / "stdout.txt").read_text(errors="replace")
    if rc != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SpiceError(f"{name}: ngspice exit {rc}: {tail}")
    res = parse_log(text, name, points)
    res.folder = folder
    value = post(res) if post else res.values
    cache.put(key, value)
    return value


def workers() -> int:
    n = os.environ.get("ACXPI_WORKERS")
    if n:
        return max(1, int(n))
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1))
