"""Study files (data/studies/*.toml): which kits, cells, corners, RC corners and nets to run.

A study is checked in full when it is loaded, before anything runs: names against the
catalogue, files on disk, and each net against the technology LEF and the OpenRCX tables
of every RC corner.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from acxpi.kit import KitError, catalogue
from acxpi.kit.merge import subckt_text
from acxpi.kit.lef import macro
from acxpi.kit.process import process_data

RC = ("nom", "min", "max")
STUDY_KEYS = ("kits", "cells", "corners", "rc")
NET_KEYS = ("name", "layer", "width_um", "spacing_um", "length_um", "parallel_um")
NET_NUMBERS = ("width_um", "spacing_um", "length_um", "parallel_um")
TOLERANCE_UM = 1e-6      # rounding allowance, far below the 0.005 um LEF grid


@dataclass(frozen=True)
class Net:
    name: str
    layer: str
    width_um: float
    spacing_um: float
    length_um: float
    parallel_um: float      # length over which the victim runs beside its aggressor


@dataclass(frozen=True)
class Study:
    kits: tuple[str, ...]
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    rc: tuple[str, ...]
    nets: tuple[Net, ...]
    path: Path
    # [verify]: the setups ("kit/cell/net") played back afresh, and the committed full-study
    # report that judges every other table; None plays back every setup
    playback: tuple[str, ...] | None = None
    report: Path | None = None


def _study_path(path: str | Path | None) -> Path:
    if path is None:
        path = "default"
    if isinstance(path, str) and re.fullmatch(r"[A-Za-z0-9_-]+", path):
        found = catalogue.data_path("studies", f"{path}.toml")
        if not found.is_file():
            raise KitError(f"study: unknown study {path!r}")
        return found
    path = Path(path)
    if not path.is_file():
        raise KitError(f"study: file not found: '{path}'")
    return path


def _keys(where: str, entry, required: tuple) -> None:
    if not isinstance(entry, dict):
        raise KitError(f"{where}: must be a table, got {entry!r}")
    for key in required:
        if key not in entry:
            raise KitError(f"{where}: missing key {key!r}")
    for key in entry:
        if key not in required:
            raise KitError(f"{where}: unknown key {key!r}")


def _names(where: str, value) -> tuple[str, ...]:
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise KitError(f"{where}: must be a list of names, got {value!r}")
    if not value:
        raise KitError(f"{where}: empty list {value!r}")
    for v in value:
        if value.count(v) > 1:
            raise KitError(f"{where}: {v!r} listed twice")
    return tuple(value)


def _net(index: int, entry) -> Net:
    where = f"net[{index}]"
    if isinstance(entry, dict) and isinstance(entry.get("name"), str) and entry["name"]:
        where = f"net {entry['name']}"
    _keys(where, entry, NET_KEYS)
    for key in ("name", "layer"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise KitError(f"{where}: {key} must be a name, got {entry[key]!r}")
    for key in NET_NUMBERS:
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{where}: {key} must be a number, got {value!r}")
    net = Net(entry["name"], entry["layer"], *(float(entry[k]) for k in NET_NUMBERS))
    if net.length_um <= 0:
        raise KitError(f"{where}: length_um {net.length_um:g} must be > 0")
    if net.parallel_um <= 0:
        raise KitError(f"{where}: parallel_um {net.parallel_um:g} must be > 0")
    if net.parallel_um > net.length_um + TOLERANCE_UM:
        raise KitError(f"{where}: parallel_um {net.parallel_um:g} > length_um {net.length_um:g}")
    return net


def load_study(path: str | Path | None = None) -> Study:
    """Read and check a study: None is the default study, a bare name such as `ci` is
    data/studies/ci.toml, anything else a path. Any refusal raises KitError."""
    path = _study_path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise KitError(f"{path.name}: {exc}") from None

    _keys(path.name, {k: v for k, v in data.items() if k != "verify"}, ("study", "net"))
    _keys("study", data["study"], STUDY_KEYS)
    study = data["study"]
    kits = _names("study.kits", study["kits"])
    cells = _names("study.cells", study["cells"])
    corners = _names("study.corners", study["corners"])
    rcs = _names("study.rc", study["rc"])
    if not isinstance(data["net"], list) or not data["net"]:
        raise KitError(f"net: must be one or more [[net]] tables, got {data['net']!r}")
    nets = tuple(_net(i, entry) for i, entry in enumerate(data["net"]))
    names = [n.name for n in nets]
    for name in names:
        if names.count(name) > 1:
            raise KitError(f"net {name}: name listed twice")

    for name in kits:
        if name not in catalogue.kits():
            raise KitError(f"study.kits: unknown kit {name!r}")
    for name in cells:
        if name not in catalogue.cells():
            raise KitError(f"study.cells: unknown cell {name!r}")
        catalogue.cell(name)
    for name in corners:
        if name not in catalogue.corners():
            raise KitError(f"study.corners: unknown corner {name!r}")
        catalogue.corner(name)
    for rc in rcs:
        if rc not in RC:
            raise KitError(f"study.rc: unknown rc {rc!r} (one of {', '.join(RC)})")

    for name in kits:
        kit = catalogue.kit(name)
        for key in ("netlist", "lef", "models"):
            if not getattr(kit, key).is_file():
                raise KitError(f"kit.{name}.{key}: file not found: '{getattr(kit, key)}'")
        for rc in rcs:
            techlef = kit.techlef_path(rc)
            if not techlef.is_file():
                raise KitError(f"study.rc: technology LEF of {rc!r} for {name} not found: "
                               f"'{techlef}'")
            for net in nets:
                process_data(net, rc, kit)
        for cell in cells:
            subckt_text(kit, cell)
            macro(kit, cell)

    playback, report = None, None
    if "verify" in data:
        _keys("verify", data["verify"], ("playback", "report"))
        playback = _names("verify.playback", data["verify"]["playback"])
        for entry in playback:
            parts = entry.split("/")
            if (len(parts) != 3 or parts[0] not in kits or parts[1] not in cells
                    or parts[2] not in names):
                raise KitError(f"verify.playback: {entry!r} is not kit/cell/net of this study")
        report = data["verify"]["report"]
        if not isinstance(report, str) or not report:
            raise KitError(f"verify.report: must be a path, got {report!r}")
        report = Path(report)
    return Study(kits, cells, corners, rcs, nets, path, playback, report)
