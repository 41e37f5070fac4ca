"""Cell LEF (macro size, pin use and direction) and technology LEF (routing layer minimum
width and spacing).

Dimensions are in microns, as LEF writes them. Each file is parsed once per path.
"""
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from acxpi.kit import KitError, catalogue


@dataclass(frozen=True)
class Macro:
    area_um2: float
    width_um: float
    height_um: float
    pins: dict           # pin -> USE (SIGNAL, POWER, GROUND, ...)
    directions: dict     # pin -> DIRECTION (INPUT, OUTPUT, OUTPUT TRISTATE, INOUT) or None


# LEF pin direction -> catalogue direction
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "OUTPUT TRISTATE": "output", "INOUT": "inout"}
SIGNAL_USES = ("SIGNAL", "CLOCK")
SUPPLY_USES = ("POWER", "GROUND")


def _words(line: str) -> list[str]:
    return line.split("#", 1)[0].replace(";", " ; ").split()


def _value(words: list[str]) -> str | None:
    """The words of a statement after its keyword, up to the semicolon."""
    end = words.index(";") if ";" in words else len(words)
    return " ".join(words[1:end]) or None


def _float(value: str, where: str) -> float:
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{where}: not a number: {value!r}") from None


@functools.cache
def _macros(path: Path) -> dict[str, dict]:
    """Macro name -> {size, pins, errors} as read from a cell LEF."""
    if not path.is_file():
        raise KitError(f"LEF: file not found: '{path}'")
    macros: dict[str, dict] = {}
    current = pin = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = _words(line)
        if not words:
            continue
        where = f"{path.name}:{number}"
        if words[0] == "MACRO" and len(words) == 2:
            if current is not None:
                raise KitError(f"{where}: MACRO {words[1]} inside MACRO {current['name']}")
            current = {"name": words[1], "size": None, "pins": {}, "directions": {},
                       "errors": []}
            if words[1] in macros:
                macros[words[1]]["errors"].append(f"MACRO {words[1]!r} defined twice")
                current["errors"] = macros[words[1]]["errors"]
        elif current is None:
            continue
        elif words[0] == "SIZE":
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise KitError(f"{where}: unparsed SIZE: {line.strip()!r}")
            current["size"] = (_float(words[1], where), _float(words[3], where))
        elif words[0] == "PIN" and len(words) == 2 and pin is None:
            pin = words[1]
            if pin in current["pins"]:
                current["errors"].append(f"PIN {pin} defined twice")
            current["pins"][pin] = None
            current["directions"][pin] = None
        elif words[0] == "USE" and pin is not None:
            current["pins"][pin] = _value(words)
        elif words[0] == "DIRECTION" and pin is not None:
            current["directions"][pin] = _value(words)
        elif words[0] == "END" and len(words) == 2:
            if pin is not None and words[1] == pin:
                if current["pins"][pin] is None:
                    current["errors"].append(f"PIN {pin} has no USE")
                pin = None
            elif pin is None and words[1] == current["name"]:
                if current["size"] is None:
                    current["errors"].append("no SIZE")
                macros[current["name"]] = current
                current = None
    if current is not None:
        raise KitError(f"{path.name}: MACRO {current['name']} has no END")
    if not macros:
        raise KitError(f"{path.name}: no MACRO")
    return macros


def macro(kit: str | catalogue.Kit, cell: str | catalogue.Cell) -> Macro:
    """Size and pins of one cell from the kit's cell LEF."""
    k = catalogue.kit(kit)
    name = catalogue.full_name(k, cell)
    entry = _macros(k.lef).get(name)
    if entry is None:
        raise KitError(f"{k.name}: no MACRO {name!r} in '{k.lef}'")
    if entry["errors"]:
        raise KitError(f"{k.lef.name}: MACRO {name}: {entry['errors'][0]}")
    width, height = entry["size"]
    return Macro(width * height, width, height, dict(entry["pins"]), dict(entry["directions"]))


def check_pins(kit: str | catalogue.Kit, cell: str | catalogue.Cell) -> Macro:
    """Refuse a catalogue cell whose signal pins or directions differ from the kit's cell LEF.

    A catalogue inout pin must be INOUT in the LEF and the reverse; OUTPUT TRISTATE is an
    output. CLOCK pins count as signal pins.
    """
    k, c = catalogue.kit(kit), catalogue.cell(cell)
    found = macro(k, c)
    problems = []

    # pin use and direction in the LEF
    signals = {}
    for pin, use in found.pins.items():
        if use in SUPPLY_USES:
            continue
        if use not in SIGNAL_USES:
            problems.append(f"pin {pin} has USE {use} in the LEF")
            continue
        direction = found.directions[pin]
        if direction is None:
            problems.append(f"pin {pin} has no DIRECTION in the LEF")
        elif direction not in DIRECTIONS:
            problems.append(f"pin {pin} has unknown DIRECTION {direction!r} in the LEF")
        else:
            signals[pin] = direction

    # pin names and directions against the catalogue
    for pin in c.pins:
        if pin not in found.pins or found.pins[pin] in SUPPLY_USES:
            problems.append(f"pin {pin} is in the catalogue, not a signal pin in the LEF")
    for pin in found.pins:
        if found.pins[pin] not in SUPPLY_USES and pin not in c.pins:
            problems.append(f"pin {pin} is a signal pin in the LEF, not in the catalogue")
    for pin, direction in signals.items():
        if pin in c.pins and DIRECTIONS[direction] != c.pins[pin]:
            problems.append(f"pin {pin} is {c.pins[pin]} in the catalogue, {direction} in the LEF")

    if problems:
        raise KitError(f"{k.name} {c.name}: {'; '.join(problems)} ({k.lef.name})")
    return found


@functools.cache
def _techlef_layers(path: Path) -> dict[str, tuple[float, float, str | None]]:
    if not path.is_file():
        raise KitError(f"techlef: file not found: '{path}'")
    # comments and quoted strings (LEF58 properties) hold no statement of interest
    lines = [re.sub(r'"[^"]*"', '""', line.split("#", 1)[0])
             for line in path.read_text().splitlines()]
    layers: dict[str, tuple[float, float, str | None]] = {}
    name = None
    body: list[str] = []
    for line in lines:
        words = line.split()
        if name is None:
            if len(words) == 2 and words[0] == "LAYER":
                name, body = words[1], []
            continue
        if words == ["END", name]:
            result = _routing_layer(name, " ".join(body), path.name)
            if result is not None:
                if name in layers:
                    raise KitError(f"{path.name}: LAYER {name} defined twice")
                layers[name] = result
            name = None
            continue
        body.append(line)
    if name is not None:
        raise KitError(f"{path.name}: LAYER {name} has no END")
    if not layers:
        raise KitError(f"{path.name}: no routing layer")
    return layers


def _routing_layer(name: str, body: str,
                   filename: str) -> tuple[float, float, str | None] | None:
    """(minimum width, minimum spacing, RPERSQ as written) of a TYPE ROUTING layer, None for
    any other layer."""
    where = f"{filename}: LAYER {name}"
    statements = [s.split() for s in body.split(";") if s.strip()]
    if ["TYPE", "ROUTING"] not in statements:
        return None
    width = minwidth = spacing = table = rpersq = None
    for s in statements:
        if s[0] == "WIDTH" and len(s) == 2 and width is None:
            width = _float(s[1], where)
        elif s[0] == "MINWIDTH" and len(s) == 2:
            minwidth = _float(s[1], where)
        elif s[0] == "SPACING" and len(s) == 2 and spacing is None:
            spacing = _float(s[1], where)
        elif s[:2] == ["RESISTANCE", "RPERSQ"] and rpersq is None:
            rpersq = " ".join(s[2:])
        elif s[0] == "SPACINGTABLE" and table is None:
            # PARALLELRUNLENGTH l0 l1 ... WIDTH 0 s00 s01 ...: s00 is the minimum spacing
            if len(s) < 5 or s[1] != "PARALLELRUNLENGTH" or "WIDTH" not in s:
                raise KitError(f"{where}: unparsed SPACINGTABLE: {' '.join(s)!r}")
            first = s.index("WIDTH")
            if first + 2 >= len(s):
                raise KitError(f"{where}: unparsed SPACINGTABLE: {' '.join(s)!r}")
            table = _float(s[first + 2], where)
    if minwidth is not None:
        width = minwidth
    if spacing is None:
        spacing = table
    if width is None or spacing is None:
        raise KitError(f"{where}: no {'WIDTH' if width is None else 'SPACING'}")
    return width, spacing, rpersq


def techlef_layers(path: str | Path) -> dict[str, tuple[float, float]]:
    """Routing layers of a technology LEF: name -> (minimum width, minimum spacing) in um.

    The minimum spacing is the layer's first plain `SPACING s ;`; a layer with none (sky130
    comments them out) takes the first entry of its SPACINGTABLE, the width-0 spacing.
    """
    return {name: values[:2] for name, values in _techlef_layers(Path(path)).items()}


def techlef_rpersq(path: str | Path, layer: str) -> float:
    """Sheet resistance (ohm per square) of a routing layer of a technology LEF."""
    path = Path(path)
    layers = _techlef_layers(path)
    if layer not in layers:
        raise KitError(f"{path.name}: no routing layer {layer!r}")
    text = layers[layer][2]
    if text is None:
        raise KitError(f"{path.name}: LAYER {layer} has no RESISTANCE RPERSQ")
    value = _float(text, f"{path.name}: LAYER {layer}: RPERSQ")
    if not math.isfinite(value) or value <= 0:
        raise KitError(f"{path.name}: LAYER {layer}: RPERSQ {value:g} not positive")
    return value
