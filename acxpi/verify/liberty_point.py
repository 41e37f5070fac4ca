"""Playback of named off-grid Liberty points in the drive deck, each error split into the
part the table grid adds and the part the fitted driver adds."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.driver.measure import Point, arc_names, run_drive
from acxpi.driver import stage
from acxpi.liberty.build import _bilinear, tables_from_driver
from acxpi.liberty.reader import read_tables
from acxpi.spice import SpiceError
from acxpi.verify.judge import VerifyError, bound

PREFIX = "acxpi:liberty:point"
CORNER = "tt_025C_1v80"
TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "slew"), "fall_transition": ("fall", "slew")}
CORNERS = 3                 # grid corners of the enclosing interval played with each point
NS, PF, PS = 1e9, 1e12, 1e12
UNIT_SLACK = 1e-12          # of an axis end

# The driver record must give back the written table at a grid corner, or the Liberty was
# written from another fit and its grid part means nothing. The Liberty keeps 7 digits of
# each value and index, so the model may differ from it by rounding only.
WRITTEN_SHARE = 1e-5        # of the table value
WRITTEN_FLOOR = 1e-3        # ps


@dataclass(frozen=True)
class LibertyPoint:
    kit: str
    cell: str
    table: str
    slew: float                 # s, input_net_transition
    load: float                 # F, total_output_net_capacitance
    corner: str = CORNER

    @property
    def name(self) -> str:
        return (f"{self.kit}/{self.corner}/{self.cell}/{self.table}/"
                f"s{self.slew * NS:g}_l{self.load * 1e15:g}")

    @property
    def key(self) -> str:
        return f"{PREFIX}/{self.name}"

    @classmethod
    def parse(cls, name: str) -> "LibertyPoint":
        """KIT/CORNER/CELL/TABLE/sSLEW_lLOAD, slew in ns and load in fF, as in the list key."""
        words = name.removeprefix(PREFIX + "/").split("/")
        try:
            kit, corner, cell, table, at = words
            slew, load = at.split("_")
            if not (slew.startswith("s") and load.startswith("l")):
                raise ValueError
            return cls(kit, cell, table, float(slew[1:]) / NS, float(load[1:]) * 1e-15, corner)
        except ValueError:
            raise VerifyError(f"{name!r}: not KIT/CORNER/CELL/TABLE/sSLEW_lLOAD "
                              f"(slew in ns, load in fF)") from None


@dataclass(frozen=True)
class Split:
    """One table at one (slew, load): values in ps, multiples of max(5 % of ngspice, 2 ps)."""
    liberty: float
    model: float
    spice: float
    grid: float                 # |liberty - model|
    driver: float               # |model - spice|
    total: float                # |liberty - spice|


@dataclass(frozen=True)
class Place:
    slew: float                 # s
    load: float                 # F
    on_grid: bool
    splits: dict                # table name -> Split


@dataclass(frozen=True)
class Played:
    point: LibertyPoint
    at: Place
    corners: list

    @property
    def named(self) -> Split:
        return self.at.splits[self.point.table]


def _finite(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{name}: no usable value ({value!r})")
    return float(value)


def split(liberty, model, spice, name: str = "point") -> Split:
    """The error of the Liberty value against ngspice, and its two parts, all over the
    bound of the ngspice value; values in ps."""
    liberty = _finite(f"{name} (Liberty)", liberty)
    model = _finite(f"{name} (model)", model)
    spice = _finite(f"{name} (ngspice)", spice)
    b = bound(spice)
    return Split(liberty, model, spice, abs(liberty - model) / b, abs(model - spice) / b,
                 abs(liberty - spice) / b)


def interpolate(table, slew: float, load: float, where: str) -> float:
    """Liberty's bilinear lookup at (slew s, load F), in ps; a point outside the grid is
    refused, since tools differ in how they extrapolate."""
    xs, ys, v = np.array(table.index_1), np.array(table.index_2), np.array(table.values)
    x, y = slew * NS, load * PF
    if not (_inside(x, xs) and _inside(y, ys)):
        raise VerifyError(f"{where}: ({x:g} ns, {y:g} pF) lies outside the table's grid "
                          f"({xs[0]:g}-{xs[-1]:g} ns, {ys[0]:g}-{ys[-1]:g} pF)")
    x, y = np.clip(x, xs[0], xs[-1]), np.clip(y, ys[0], ys[-1])
    return float(_bilinear(x, y, xs, ys, v)) * PS / NS


def _inside(x: float, axis) -> bool:
    # an index value taken to seconds or farads and back may come out an ulp past the end
    slack = UNIT_SLACK * abs(axis[-1])
    return axis[0] - slack <= x <= axis[-1] + slack


def nearest_corners(table, slew: float, load: float, count: int = CORNERS) -> list[tuple[float, float]]:
    """The `count` corners of the grid interval holding (slew s, load F) nearest to it, as
    (slew s, load F); distance in the logarithm of both axes, which are geometric."""
    xs, ys = np.array(table.index_1) / NS, np.array(table.index_2) / PF
    i = int(np.clip(np.searchsorted(xs, slew) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, load) - 1, 0, len(ys) - 2))
    corners = [(float(xs[a]), float(ys[b])) for a in (i, i + 1) for b in (j, j + 1)]
    corners.sort(key=lambda c: math.hypot(math.log(c[0] / slew), math.log(c[1] / load)))
    return corners[:count]


def measured(value: dict, point: str, arc: str, quantity: str) -> float:
    """One delay or slew of a drive-deck result, in ps."""
    try:
        x = value["points"][point]["edges"][arc][quantity]
    except (KeyError, TypeError):
        raise VerifyError(f"drive deck: no {quantity} of {arc} at point {point}") from None
    return _finite(f"drive deck: {quantity} of {arc} at point {point}", x) * PS


def liberty_path(kit, cell, corner, root="build") -> Path:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    return Path(root) / "lib" / k.name / cn.name / f"{c.name}.lib"


def written_tables(kit, cell, corner, root="build") -> dict:
    """{table name: Table} of the cell's switching arc in its written Liberty; every one of
    the four tables must be there."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    path = liberty_path(k, c, corner, root)
    if not path.is_file():
        raise VerifyError(f"{path}: no written Liberty; run `acxpi run` first")
    try:
        found = read_tables(path)
    except ValueError as exc:
        raise VerifyError(str(exc)) from None
    inp, out, _, _ = arc_names(c)
    full = kitmod.full_name(k, c)
    tables = {name: found.get((full, out, inp, name)) for name in TABLES}
    missing = [name for name, t in tables.items() if t is None]
    if missing:
        raise VerifyError(f"{path}: cell {full}, pin {out}, related_pin {inp}: "
                          f"no {', '.join(missing)}")
    return tables


def _models(driver, places) -> dict:
    """The writer's own computation of the table values at each (slew s, load F) of
    `places`, in ps, from one prediction over the grid of their slews and loads."""
    slews = sorted({s for s, _ in places})
    loads = sorted({l for _, l in places})
    tables = tables_from_driver(driver, slews, loads)
    return {(s, l): {name: t.values[slews.index(s)][loads.index(l)] * PS / NS
                     for name, t in tables.items()} for s, l in places}


def _check_written(slew, load, tables, model) -> None:
    for name in TABLES:
        where = f"{name} at ({slew * NS:g} ns, {load * PF:g} pF)"
        liberty = interpolate(tables[name], slew, load, where)
        if abs(model[name] - liberty) > max(WRITTEN_SHARE * abs(liberty), WRITTEN_FLOOR):
            raise VerifyError(f"{where}: the driver record gives {model[name]:.4f} ps where the "
                              f"Liberty holds {liberty:.4f} ps; the Liberty was not written "
                              f"from this driver")


def _place(point_name, slew, load, on_grid, tables, model, value, arcs) -> Place:
    splits = {}
    for name, (edge, quantity) in TABLES.items():
        where = f"{name} at ({slew * NS:g} ns, {load * PF:g} pF)"
        spice = measured(value, point_name, arcs[edge], quantity)
        splits[name] = split(interpolate(tables[name], slew, load, where), model[name], spice, where)
    return Place(slew, load, on_grid, splits)


def play(points: list[LibertyPoint], root="build", runs=None, corners: int = CORNERS,
         log=print) -> list[Played]:
    """Play back each point and `corners` grid corners beside it in the drive deck, one deck
    per kit, cell and corner. The Liberty and the driver record are read from `root`;
    ngspice runs and its cache go under `runs` (default `root`)."""
    runs = root if runs is None else runs
    if not 0 <= corners <= 4:
        raise VerifyError(f"corners: {corners} is not 0 to 4")
    groups = {}
    for p in points:
        if p.table not in TABLES:
            raise VerifyError(f"{p.name}: table {p.table!r} is not one of {', '.join(TABLES)}")
        groups.setdefault((p.kit, p.cell, p.corner), []).append(p)

    played = []
    for (kit, cell, corner), group in groups.items():
        k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
        tables = written_tables(k, c, cn, root)
        for p in group:
            interpolate(tables[p.table], p.slew, p.load, p.name)
        driver = stage.load(k, c, cn, root).driver

        # every point, then its corners, all in one deck
        plan = []
        for n, p in enumerate(group):
            plan.append((f"p{n}", p.slew, p.load, False))
            plan += [(f"p{n}c{m}", s, l, True)
                     for m, (s, l) in enumerate(nearest_corners(tables[p.table], p.slew, p.load, corners))]
        models = _models(driver, [(s, l) for _, s, l, _ in plan])
        for _, s, l, on_grid in plan:
            if on_grid:
                _check_written(s, l, tables, models[(s, l)])

        value = run_drive(k, c, cn, [Point(name, s, l) for name, s, l, _ in plan], waves=False,
                          pincap=False, root=runs, log=log)
        inp, out, _, _ = arc_names(c)
        arcs = {edge: f"{inp}->{out} {edge}" for edge in ("rise", "fall")}
        places = {name: _place(name, s, l, on_grid, tables, models[(s, l)], value, arcs)
                  for name, s, l, on_grid in plan}
        for n, p in enumerate(group):
            played.append(Played(p, places[f"p{n}"],
                                 [v for name, v in places.items() if name.startswith(f"p{n}c")]))
    return played


def _line(label: str, name: str, s: Split) -> str:
    return (f"  {label:<26} {name:<16} ngspice {s.spice:9.3f} ps  Liberty {s.liberty:9.3f} ps  "
            f"model {s.model:9.3f} ps  total {s.total:5.2f}x  grid {s.grid:5.2f}x  "
            f"driver {s.driver:5.2f}x")


def report(played: list[Played]) -> list[str]:
    lines = []
    for item in played:
        s = item.named
        verdict = "misses" if s.total > 1 else "within"
        lines.append(f"{item.point.key} {verdict}: {s.total:.2f}x (ngspice {s.spice:.2f} ps, "
                     f"Liberty {s.liberty:.2f} ps; grid part {s.grid:.2f}x, driver part {s.driver:.2f}x)")
        for place in [item.at] + item.corners:
            label = ("grid" if place.on_grid else "point") + \
                f" {place.slew * NS:.5g} ns {place.load * 1e15:.4g} fF"
            lines += [_line(label, name, sp) for name, sp in place.splits.items()]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m acxpi.verify.liberty_point",
        description="Play back named Liberty points in the drive deck and split each error "
                    "into its grid part and its driver part. Exit 1 when a named table "
                    "misses max(5 %, 2 ps), 2 when a point cannot be played.")
    parser.add_argument("points", nargs="+",
                        help="KIT/CORNER/CELL/TABLE/sSLEW_lLOAD, slew in ns, load in fF")
    parser.add_argument("--root", default="build", help="folder of the written Liberty and driver records")
    parser.add_argument("--runs", help="folder of the ngspice runs and their cache (default: --root)")
    parser.add_argument("--corners", type=int, default=CORNERS, help="grid corners played beside each point")
    args = parser.parse_args(argv)
    try:
        played = play([LibertyPoint.parse(p) for p in args.points], args.root,
                      args.runs, args.corners, log=lambda line: print(line, flush=True))
    except (VerifyError, SpiceError, kitmod.KitError) as exc:
        print(f"acxpi: {exc}", file=sys.stderr)
        return 2
    for line in report(played):
        print(line)
    return 1 if any(item.named.total > 1 for item in played) else 0


if __name__ == "__main__":
    sys.exit(main())
