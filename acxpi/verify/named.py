"""Named points of the written tables and Liberty, kept in acxpi/data/points.toml and
judged by `acxpi verify` beside the fixed unseen points."""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

from acxpi.coupled import tables as tab
from acxpi.kit import catalogue
from acxpi.verify.judge import VerifyError
from acxpi.verify.liberty_point import TABLES as LIBERTY_TABLES, LibertyPoint
from acxpi.verify.playback import Unseen

PS = tab.PS
POINTS = catalogue.data_path("points.toml")


def _pairs(where: str, value) -> list[tuple[float, float]]:
    if not isinstance(value, list) or not value:
        raise VerifyError(f"{where}: points must be a list of [x, y] pairs, got {value!r}")
    pairs = []
    for pair in value:
        if not (isinstance(pair, list) and len(pair) == 2 and all(
                not isinstance(v, bool) and isinstance(v, (int, float)) and math.isfinite(v)
                and v > 0 for v in pair)):
            raise VerifyError(f"{where}: {pair!r} is not a pair of positive numbers")
        pair = (float(pair[0]), float(pair[1]))
        if pair in pairs:
            raise VerifyError(f"{where}: {pair[0]:g}, {pair[1]:g} named twice")
        pairs.append(pair)
    return pairs


def _entries(data: dict, section: str, path: Path) -> list[dict]:
    entries = data.get(section, [])
    if not isinstance(entries, list):
        raise VerifyError(f"{path}: [[{section}]] must be tables")
    names = []
    for entry in entries:
        if not isinstance(entry, dict) or sorted(entry) != ["name", "points"] \
                or not isinstance(entry["name"], str):
            raise VerifyError(f"{path}: [[{section}]] {entry!r} must hold exactly name and points")
        if entry["name"] in names:
            raise VerifyError(f"{path}: [[{section}]] {entry['name']} listed twice")
        names.append(entry["name"])
    return entries


def read(path: str | Path = POINTS) -> dict:
    """The file's two sections, checked: {"table": [(setup base, edge, kind, [Unseen])],
    "liberty": [LibertyPoint]}. A missing or garbled file, an unknown table or a repeated
    point is refused."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise VerifyError(f"{path}: no readable points file ({exc})") from None
    unknown = sorted(set(data) - {"table", "liberty"})
    if unknown:
        raise VerifyError(f"{path}: unknown sections {', '.join(unknown)}")

    tables = []
    for entry in _entries(data, "table", path):
        name = entry["name"]
        words = name.split("/")
        if len(words) != 7 or words[5] not in tab.EDGES or words[6] not in tab.KINDS:
            raise VerifyError(f"{path}: {name!r} is not kit/corner/rc/cell/net/edge/kind of a "
                              f"delay table")
        points = [Unseen(point_name(x, y), x / PS, y / PS, None)
                  for x, y in _pairs(name, entry["points"])]
        tables.append(("/".join(words[:5]), words[5], words[6], points))

    liberty = []
    for entry in _entries(data, "liberty", path):
        name = entry["name"]
        words = name.split("/")
        if len(words) != 4 or words[3] not in LIBERTY_TABLES:
            raise VerifyError(f"{path}: {name!r} is not kit/corner/cell/table of a Liberty "
                              f"table ({', '.join(LIBERTY_TABLES)})")
        kit, corner, cell, table = words
        liberty += [LibertyPoint(kit, cell, table, slew * 1e-12, load * 1e-15, corner)
                    for slew, load in _pairs(name, entry["points"])]
    return {"table": tables, "liberty": liberty}


def point_name(aggressor_ps: float, victim_ps: float) -> str:
    return f"a{aggressor_ps:g}_v{victim_ps:g}"


def table_points(base: str, axes: dict, path: str | Path = POINTS) -> dict:
    """{(edge, kind): [Unseen]} of one setup, each point inside its table's axes, s. `axes`
    holds {(edge, kind): (xs, ys)} of the written tables."""
    found = {}
    for setup, edge, kind, points in read(path)["table"]:
        if setup != base:
            continue
        xs, ys = axes[(edge, kind)]
        for p in points:
            if not (xs[0] <= p.aggressor_slew <= xs[-1] and ys[0] <= p.victim_slew <= ys[-1]):
                raise VerifyError(f"{base}/{edge}/{kind}: named point {p.name} is not inside "
                                  f"the table's axes ({xs[0] * PS:g}-{xs[-1] * PS:g} ps, "
                                  f"{ys[0] * PS:g}-{ys[-1] * PS:g} ps)")
        found[(edge, kind)] = points
    return found


def liberty_points(kits, cells, corners, path: str | Path = POINTS) -> list[LibertyPoint]:
    """The Liberty points of the given kits, cells and corners."""
    return [p for p in read(path)["liberty"]
            if p.kit in kits and p.cell in cells and p.corner in corners]
