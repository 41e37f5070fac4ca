"""The cell catalogue (data/catalogue.toml): kits, corners and cells.

The file is read once. Kit paths hold $PDK_ROOT, expanded from the environment when a kit
is asked for, so corners and cells can be read without the PDK.
"""
from __future__ import annotations

import functools
import os
import re
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from acxpi.kit import KitError

KIT_KEYS = ("prefix", "netlist", "netlist_format", "lef", "models", "techlef", "rcx_rules",
            "magic_tech", "signoff_name")
CORNER_KEYS = ("process", "vdd", "temp")
CELL_KEYS = ("pins", "function", "switching", "side", "arcs")
CELL_OPTIONAL = ("three_state",)
NETLIST_FORMATS = ("spice", "cdl")
DIRECTIONS = ("input", "output", "inout")
SENSES = ("positive_unate", "negative_unate", "non_unate")
ARC_TYPES = ("three_state_enable", "three_state_disable")

# Liberty corner names: process, temperature (n = negative) and supply, e.g. ss_n40C_1v44
CORNER_NAME = re.compile(r"^([a-z]{2})_(n?)(\d+)C_(\d+)v(\d+)$")


@dataclass(frozen=True)
class Kit:
    name: str
    prefix: str
    netlist: Path
    netlist_format: str
    lef: Path
    models: Path
    techlef: str            # path pattern holding {rc}
    rcx_rules: str          # path pattern holding {rc}
    magic_tech: Path
    signoff_name: str

    def techlef_path(self, rc: str) -> Path:
        return Path(self.techlef.format(rc=rc))

    def rcx_rules_path(self, rc: str) -> Path:
        return Path(self.rcx_rules.format(rc=rc))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict           # pin -> input | output | inout
    function: dict       # output -> Liberty function
    three_state: dict    # output -> Liberty three_state condition
    switching: str
    side: dict           # other input -> 0 | 1 while the switching input moves
    arcs: list           # {related, pin, sense | type}


def data_path(*parts: str) -> Path:
    """A file of the package's data folder (acxpi/data)."""
    # reached from acxpi.kit, a regular package: acxpi itself is a namespace package
    return Path(str(resources.files("acxpi.kit"))).parent.joinpath("data", *parts)


@functools.cache
def _data() -> dict:
    text = data_path("catalogue.toml").read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise KitError(f"catalogue.toml: {exc}") from None
    for key in data:
        if key not in ("kit", "corner", "cell"):
            raise KitError(f"catalogue: unknown table {key!r}")
    return data


def _keys(where: str, entry: dict, required: tuple, optional: tuple = ()) -> None:
    for key in required:
        if key not in entry:
            raise KitError(f"{where}: missing key {key!r}")
    for key in entry:
        if key not in required and key not in optional:
            raise KitError(f"{where}: unknown key {key!r}")


def _expand(value: str, where: str) -> Path:
    if "$PDK_ROOT" in value or "${PDK_ROOT}" in value:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"PDK_ROOT: not set in the environment, needed by {where} = {value!r}")
        value = value.replace("${PDK_ROOT}", root).replace("$PDK_ROOT", root)
    if "$" in value:
        raise KitError(f"{where}: unknown variable in {value!r}")
    return Path(value)


def _number(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{where}: not a number: {value!r}")
    return float(value)


def kits() -> list[str]:
    return list(_data().get("kit", {}))


def corners() -> list[str]:
    return list(_data().get("corner", {}))


def cells() -> list[str]:
    return list(_data().get("cell", {}))


def kit(name: str | Kit) -> Kit:
    # built on every call: $PDK_ROOT is read from the environment as it is now
    if isinstance(name, Kit):
        return name
    entries = _data().get("kit", {})
    if name not in entries:
        raise KitError(f"unknown kit: {name!r}")
    entry = entries[name]
    where = f"kit.{name}"
    _keys(where, entry, KIT_KEYS)
    if entry["prefix"] != name + "__":
        raise KitError(f"{where}.prefix: {entry['prefix']!r} is not {name + '__'!r}")
    if entry["netlist_format"] not in NETLIST_FORMATS:
        raise KitError(f"{where}.netlist_format: unknown format {entry['netlist_format']!r}")
    for key in ("techlef", "rcx_rules"):
        if "{rc}" not in entry[key]:
            raise KitError(f"{where}.{key}: no {{rc}} in {entry[key]!r}")
    return Kit(
        name=name,
        prefix=entry["prefix"],
        netlist=_expand(entry["netlist"], f"{where}.netlist"),
        netlist_format=entry["netlist_format"],
        lef=_expand(entry["lef"], f"{where}.lef"),
        models=_expand(entry["models"], f"{where}.models"),
        techlef=str(_expand(entry["techlef"], f"{where}.techlef")),
        rcx_rules=str(_expand(entry["rcx_rules"], f"{where}.rcx_rules")),
        magic_tech=_expand(entry["magic_tech"], f"{where}.magic_tech"),
        signoff_name=entry["signoff_name"],
    )


@functools.cache
def _corner(name: str) -> Corner:
    entries = _data().get("corner", {})
    if name not in entries:
        raise KitError(f"unknown corner: {name!r}")
    entry = entries[name]
    where = f"corner.{name}"
    _keys(where, entry, CORNER_KEYS)
    result = Corner(name, entry["process"], _number(f"{where}.vdd", entry["vdd"]),
                    _number(f"{where}.temp", entry["temp"]))
    # the name states process, temperature and supply: all three must agree with the entry
    m = CORNER_NAME.match(name)
    if not m:
        raise KitError(f"{where}: name not of the form tt_025C_1v80: {name!r}")
    process, minus, temp, volts, hundredths = m.groups()
    if process != result.process:
        raise KitError(f"{where}.process: {result.process!r} disagrees with the name")
    if (-1 if minus else 1) * int(temp) != result.temp:
        raise KitError(f"{where}.temp: {result.temp:g} disagrees with the name")
    if abs(float(f"{volts}.{hundredths}") - result.vdd) > 1e-9:
        raise KitError(f"{where}.vdd: {result.vdd:g} disagrees with the name")
    return result


def corner(name: str | Corner) -> Corner:
    return name if isinstance(name, Corner) else _corner(name)


@functools.cache
def _cell(name: str) -> Cell:
    entries = _data().get("cell", {})
    if name not in entries:
        raise KitError(f"unknown cell: {name!r}")
    entry = entries[name]
    where = f"cell.{name}"
    _keys(where, entry, CELL_KEYS, CELL_OPTIONAL)
    pins = entry["pins"]
    for pin, direction in pins.items():
        if direction not in DIRECTIONS:
            raise KitError(f"{where}.pins.{pin}: unknown direction {direction!r}")
    inputs = [p for p, d in pins.items() if d == "input"]
    outputs = [p for p, d in pins.items() if d in ("output", "inout")]
    for pin in entry["function"]:
        if pin not in outputs:
            raise KitError(f"{where}.function: {pin!r} is not an output pin")
    three_state = entry.get("three_state", {})
    for pin in three_state:
        if pin not in entry["function"]:
            raise KitError(f"{where}.three_state: {pin!r} has no function")
    if entry["switching"] not in inputs:
        raise KitError(f"{where}.switching: {entry['switching']!r} is not an input pin")
    for pin, value in entry["side"].items():
        if pin not in inputs or pin == entry["switching"]:
            raise KitError(f"{where}.side: {pin!r} is not another input pin")
        if isinstance(value, bool) or value not in (0, 1):
            raise KitError(f"{where}.side.{pin}: {value!r} is not 0 or 1")
    for arc in entry["arcs"]:
        if arc.get("related") not in inputs:
            raise KitError(f"{where}.arcs: related {arc.get('related')!r} is not an input pin")
        if arc.get("pin") not in entry["function"]:
            raise KitError(f"{where}.arcs: pin {arc.get('pin')!r} has no function")
        kind = [k for k in ("sense", "type") if k in arc]
        if len(kind) != 1:
            raise KitError(f"{where}.arcs: {arc!r} needs one of sense or type")
        allowed = SENSES if kind[0] == "sense" else ARC_TYPES
        if arc[kind[0]] not in allowed:
            raise KitError(f"{where}.arcs: unknown {kind[0]} {arc[kind[0]]!r}")
        for key in arc:
            if key not in ("related", "pin", "sense", "type"):
                raise KitError(f"{where}.arcs: unknown key {key!r}")
    return Cell(name, dict(pins), dict(entry["function"]), dict(three_state),
                entry["switching"], dict(entry["side"]), [dict(a) for a in entry["arcs"]])


def cell(name: str | Cell) -> Cell:
    return name if isinstance(name, Cell) else _cell(name)


def full_name(kit_: str | Kit, cell_: str | Cell) -> str:
    """Kit prefix and cell name, e.g. sky130_fd_sc_hdll__inv_8."""
    return kit(kit_).prefix + (cell_.name if isinstance(cell_, Cell) else cell_)
