"""Parallel MOSFETs of a cell netlist merged into one device with `m`."""
from __future__ import annotations

import re

from acxpi.kit import KitError, catalogue
from acxpi.kit.cdl import device_line, logical_lines, shipped_subckt_text

FET_MODEL = re.compile(r"^(sky130_fd_pr__)?(special_)?[np]fet_", re.I)
SIDED = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"), ("sa", "sb"))   # drain side, source side
COUNT = re.compile(r"^[1-9]\d*$")


def _group(device: dict) -> tuple:
    drain, gate, source, bulk = (node.lower() for node in device["nodes"])
    params = device["params"]
    # Drain and source form an unordered pair only when every sided parameter is the same
    # on both sides. Otherwise a device turned end for end is a different device.
    if all(params.get(d) == params.get(s) for d, s in SIDED):
        ends = frozenset((drain, source))
    else:
        ends = (drain, source)
    rest = tuple(sorted((key, value.lower()) for key, value in params.items() if key != "m"))
    return device["name"][0].lower(), device["model"].lower(), ends, gate, bulk, rest


def _count(device: dict, line: str) -> int:
    value = device["params"].get("m", "1")
    if not COUNT.match(value):
        raise KitError(f"netlist: m={value!r} is not a whole count: {line!r}")
    return int(value)


def _with_count(line: str, count: int) -> str:
    words = line.split()
    for index, word in enumerate(words[1:], 1):
        if word.lower().startswith("m="):
            words[index] = f"m={count}"
            return " ".join(words)
    return " ".join([*words, f"m={count}"])


def merge_parallel(subckt: str) -> str:
    """The subckt with parallel MOSFETs merged: same model, gate, bulk and instance
    parameters, drain and source as a pair, their counts added in `m`. The first device of
    a group keeps its place, name and orientation. A subckt with nothing to merge is
    returned as given."""
    lines = logical_lines(subckt, "netlist")
    heads: dict[tuple, int] = {}
    count: dict[int, int] = {}      # head line -> m of its group added up
    size: dict[int, int] = {}       # head line -> devices in its group
    merged_away: set[int] = set()
    for index, line in enumerate(lines):
        if not line or line[0] in "*.":
            continue
        device = device_line(line, "netlist")
        if device["name"][0] not in "Mm" and not FET_MODEL.match(device["model"]):
            continue
        if len(device["nodes"]) != 4:
            raise KitError(f"netlist: MOSFET without drain, gate, source and bulk: {line!r}")
        head = heads.setdefault(_group(device), index)
        count[head] = count.get(head, 0) + _count(device, line)
        size[head] = size.get(head, 0) + 1
        if head != index:
            merged_away.add(index)

    if not merged_away:
        return subckt
    out = []
    for index, line in enumerate(lines):
        if index in merged_away:
            continue
        out.append(_with_count(line, count[index]) if size.get(index, 1) > 1 else line)
    return "\n".join(out) + "\n"


def subckt_text(kit: str | catalogue.Kit, cell: str | catalogue.Cell) -> str:
    """The .subckt ... .ends text of one cell as ngspice SPICE, parallel devices merged."""
    return merge_parallel(shipped_subckt_text(kit, cell))
