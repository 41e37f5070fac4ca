"""Cell netlists as ngspice SPICE.

The hd kit ships SPICE, used as shipped. The hdll kit ships CDL only: each MOSFET line
  MMIN1 Y A VGND VNB nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 ...
becomes a call of the sky130 model subcircuit
  XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=8 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
CDL w and l are in microns; the sky130 models set `.option scale=1.0u`, so they stay as written.
"""
from __future__ import annotations

import functools
import re
from pathlib import Path

from acxpi.kit import KitError, catalogue

MODEL_PREFIX = "sky130_fd_pr__"
KEEP = ("w", "l", "m", "mult", "sa", "sb", "sd")
DROP = ("topography", "area", "perim")     # CDL-only: layout annotations
PARAM = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def logical_lines(text: str, where: str) -> list[str]:
    """Logical lines: `+` continuations joined to the last line that is not a comment."""
    lines: list[str] = []
    last = None
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if last is None:
                raise KitError(f"{where}: continuation with no line to continue: {raw!r}")
            lines[last] = f"{lines[last]} {line[1:].strip()}"
            continue
        lines.append(line)
        if line and not line.startswith("*"):
            last = len(lines) - 1
    return lines


def device_line(line: str, where: str) -> dict:
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional: list[str] = []
    params: dict[str, str] = {}
    for token in tokens[1:]:
        if "=" not in token and not params:
            positional.append(token)
            continue
        m = PARAM.match(token)
        if not m or m.group(1).lower() in params:
            raise KitError(f"{where}: unparsed device line: {line!r}")
        params[m.group(1).lower()] = m.group(2)
    if len(positional) < 3 or (tokens[0][0] in "Mm" and len(positional) != 5):
        raise KitError(f"{where}: unparsed device line: {line!r}")
    return {"name": tokens[0], "nodes": positional[:-1], "model": positional[-1],
            "params": params}


def devices(subckt: str) -> list[dict]:
    """Device lines of a SPICE or CDL subckt: name, nodes, model, params (keys in lower case)."""
    result = []
    for line in logical_lines(subckt, "netlist"):
        if not line or line.startswith("*"):
            continue
        if line.startswith("."):
            if line.split()[0].lower() in (".subckt", ".ends"):
                continue
            raise KitError(f"netlist: unparsed line: {line!r}")
        result.append(device_line(line, "netlist"))
    return result


def _mosfet(line: str) -> str:
    dev = device_line(line, "CDL")
    if dev["name"][0] not in "Mm" or len(dev["nodes"]) != 4:
        raise KitError(f"CDL: unparsed device line: {line!r}")
    kept = []
    for key, value in dev["params"].items():
        if key in DROP:
            continue
        if key not in KEEP:
            raise KitError(f"CDL device {dev['name']}: unknown key {key!r}")
        if not NUMBER.match(value):
            raise KitError(f"CDL device {dev['name']}: {key}={value!r} is not a plain number")
        kept.append(f"{key}={value}")
    for key in ("w", "l"):
        if key not in dev["params"]:
            raise KitError(f"CDL device {dev['name']}: missing key {key!r}")
    return " ".join(["X" + dev["name"], *dev["nodes"], MODEL_PREFIX + dev["model"], *kept])


def cdl_to_spice(text: str) -> str:
    """CDL subcircuits as ngspice SPICE; anything not understood raises KitError."""
    out = []
    for line in logical_lines(text, "CDL"):
        if not line:
            out.append(line)
        elif line.startswith("*"):
            if not line.upper().startswith("*.PININFO"):
                out.append(line)
        elif line.startswith("."):
            if line.split()[0].upper() not in (".SUBCKT", ".ENDS"):
                raise KitError(f"CDL: unparsed line: {line!r}")
            out.append(line)
        elif line[0] in "Mm":
            out.append(_mosfet(line))
        else:
            raise KitError(f"CDL: unparsed device line: {line!r}")
    return "\n".join(out) + "\n"


@functools.cache
def _subckts(path: Path) -> tuple[dict[str, str], set[str]]:
    """Subckt name (lower case) -> its text from .subckt to .ends as in the file; names
    defined more than once."""
    if not path.is_file():
        raise KitError(f"netlist: file not found: '{path}'")
    lines = path.read_text().splitlines(keepends=True)
    index: dict[str, str] = {}
    twice: set[str] = set()
    name = None
    start = 0
    for i, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in (".subckt", ".ends"):
            continue
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise KitError(f"{path.name}:{i + 1}: unexpected .subckt: {line.strip()!r}")
            name, start = words[1], i
            continue
        if name is None or (len(words) > 1 and words[1].lower() != name.lower()):
            raise KitError(f"{path.name}:{i + 1}: unexpected .ends: {line.strip()!r}")
        if name.lower() in index:
            twice.add(name.lower())
        index[name.lower()] = "".join(lines[start:i + 1])
        name = None
    if name is not None:
        raise KitError(f"{path.name}: subckt {name!r} has no .ends")
    if not index:
        raise KitError(f"{path.name}: no subckt")
    return index, twice


def shipped_subckt_text(kit: str | catalogue.Kit, cell: str | catalogue.Cell) -> str:
    """The .subckt ... .ends text of one cell as ngspice SPICE, every device as shipped."""
    k = catalogue.kit(kit)
    name = catalogue.full_name(k, cell)
    index, twice = _subckts(k.netlist)
    if name.lower() not in index:
        raise KitError(f"{k.name}: no subckt {name!r} in '{k.netlist}'")
    if name.lower() in twice:
        raise KitError(f"{k.name}: subckt {name!r} defined twice in '{k.netlist}'")
    text = index[name.lower()]
    if k.netlist_format == "cdl":
        return cdl_to_spice(text)
    return text
