from __future__ import annotations

import json
import math
from pathlib import Path

# Floating-point results differ between processors (vector width, libm, summation order),
# so a rebuild elsewhere is held to the committed numbers within a tolerance, not to their
# bytes: within REL of the committed value or the floor of its unit, whichever is larger.
# Both are far below the playback bounds (2 ps, 0.03 VDD) and the arc bound (5 %, 2 ps).
# Text, booleans, whole counts and the document's shape must agree exactly.
REL = 1e-4
FLOORS = {"ps": 0.01, "ohm": 0.01, "fF": 1e-3, "VDD": 1e-4, "": 1e-4}
LIBERTY_FLOOR = 1e-5        # ns and pF: 0.01 ps, 0.01 fF


class SampleError(ValueError):
    """A sample or rebuild that is missing or cannot be read."""


def agrees(committed: float, rebuilt: float, floor: float) -> bool:
    if not (math.isfinite(committed) and math.isfinite(rebuilt)):
        return False
    return abs(rebuilt - committed) <= max(REL * abs(committed), floor)


def table_unit(path: tuple) -> str:
    """The unit of a number of a table document, from the keys above it."""
    for key in reversed(path):
        if not isinstance(key, str):
            continue
        for suffix, unit in (("_ps", "ps"), ("_ohm", "ohm"), ("_fF", "fF"), ("_vdd", "VDD")):
            if key.endswith(suffix):
                return unit
        if key in ("ratio", "drawn_ratio"):
            return ""
    if path and path[0] == "noise":
        return "VDD"
    if path and path[0] in ("tables", "base_axes"):
        return "ps"
    return ""


def _name(path: tuple) -> str:
    return "/".join(str(key) for key in path) or "(top)"


def compare(committed, rebuilt, path: tuple = (), unit=table_unit) -> list[str]:
    """Differences between two JSON documents, each naming where it lies."""
    where = _name(path)
    if isinstance(committed, dict):
        if not isinstance(rebuilt, dict):
            return [f"{where}: {type(rebuilt).__name__} where a mapping was committed"]
        found = [f"{where}: key {key!r} only in the {side}"
                 for key, side in [(k, "sample") for k in committed if k not in rebuilt]
                 + [(k, "rebuild") for k in rebuilt if k not in committed]]
        for key in committed:
            if key in rebuilt:
                found += compare(committed[key], rebuilt[key], path + (key,), unit)
        return found
    if isinstance(committed, list):
        if not isinstance(rebuilt, list) or len(rebuilt) != len(committed):
            size = len(rebuilt) if isinstance(rebuilt, list) else type(rebuilt).__name__
            return [f"{where}: {size} where {len(committed)} items were committed"]
        found = []
        for index, (a, b) in enumerate(zip(committed, rebuilt)):
            found += compare(a, b, path + (index,), unit)
        return found
    numbers = (int, float)
    if (isinstance(committed, numbers) and not isinstance(committed, bool)
            and isinstance(rebuilt, numbers) and not isinstance(rebuilt, bool)
            and not (isinstance(committed, int) and isinstance(rebuilt, int))):
        floor = FLOORS[unit(path)]
        if not agrees(float(committed), float(rebuilt), floor):
            return [f"{where}: rebuilt {rebuilt!r}, committed {committed!r} "
                    f"(tolerance max({REL:g} relative, {floor:g} {unit(path) or 'absolute'}))"]
        return []
    if type(committed) is not type(rebuilt) or committed != rebuilt:
        return [f"{where}: rebuilt {rebuilt!r}, committed {committed!r}"]
    return []


def read_json(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise SampleError(f"{path}: not JSON ({exc})") from None


def compare_table_files(committed, rebuilt) -> list[str]:
    return compare(read_json(committed), read_json(rebuilt))


# LIBERTY
def _liberty(path):
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: missing")
    try:
        return parse_liberty(path.read_text())
    except Exception as exc:
        raise SampleError(f"{path}: does not parse as Liberty ({exc})") from None


def _words(value) -> list:
    """An attribute's value as a list of strings and numbers; a quoted list of numbers
    such as values ("0.1, 0.2") becomes its numbers."""
    from liberty.types import EscapedString
    items = value if isinstance(value, list) else [value]
    out = []
    for item in items:
        text = item.value if isinstance(item, EscapedString) else str(item)
        for word in text.replace("\\\n", "").split(","):
            word = word.strip()
            try:
                out.append(float(word))
            except ValueError:
                out.append(word)
    return out


def _group_lines(group, path: tuple) -> dict:
    """Every attribute of a Liberty group and its subgroups, keyed by where it lies."""
    out = {}
    seen: dict = {}
    for attribute in group.attributes:
        key = path + (attribute.name,)
        count = seen[key] = seen.get(key, 0) + 1
        out[key + ((count,) if count > 1 else ())] = _words(attribute.value)
    for sub in group.groups:
        key = path + (f"{sub.group_name}({', '.join(str(a) for a in sub.args)})",)
        count = seen[key] = seen.get(key, 0) + 1
        out.update(_group_lines(sub, key + ((count,) if count > 1 else ())))
    return out


def compare_liberty(committed, rebuilt) -> list[str]:
    """Differences between two Liberty files: the same groups and attributes, text alike,
    numbers within max(REL relative, LIBERTY_FLOOR)."""
    a = _group_lines(_liberty(committed), ())
    b = _group_lines(_liberty(rebuilt), ())
    found = [f"{_name(key)}: only in the {side}"
             for key, side in [(k, "sample") for k in a if k not in b]
             + [(k, "rebuild") for k in b if k not in a]]
    for key in a:
        if key not in b:
            continue
        x, y = a[key], b[key]
        if len(x) != len(y):
            found.append(f"{_name(key)}: {len(y)} values where {len(x)} were committed")
            continue
        for index, (u, v) in enumerate(zip(x, y)):
            if isinstance(u, float) and isinstance(v, float):
                ok = agrees(u, v, LIBERTY_FLOOR)
            else:
                ok = u == v
            if not ok:
                found.append(f"{_name(key)}[{index}]: rebuilt {v!r}, committed {u!r}")
    return found
