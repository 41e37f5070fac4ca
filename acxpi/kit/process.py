from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

from acxpi.kit import KitError, catalogue
from acxpi.kit.lef import techlef_layers, techlef_rpersq

# OpenRCX counts li1 as its first metal
RCX_LAYERS = {"li1": "Metal 1", "met1": "Metal 2", "met2": "Metal 3", "met3": "Metal 4",
              "met4": "Metal 5", "met5": "Metal 6"}
TOLERANCE_UM = 1e-6
PICO = 1e-12             # the rule tables hold pF/um


@dataclass(frozen=True)
class ProcessData:
    layer: str
    width_um: float
    spacing_um: float
    rc: str
    r_per_um: float              # ohm/um
    cc_per_um: float             # F/um, to the neighbour
    cg_per_um: float             # F/um, one neighbour
    cg_drawn_per_um: float       # ground column at the drawn spacing
    cg_open_per_um: float        # ground column at the widest spacing
    techlef: Path
    rules: Path

    @property
    def total_per_um(self) -> float:
        return self.cg_per_um + self.cc_per_um

    def for_net(self, net) -> tuple[float, float, float]:
        """(R, Cg, Cc) of one line in ohm and F; Cc only along the parallel run."""
        drawn = (net.layer, net.width_um, net.spacing_um)
        if (drawn[0] != self.layer or abs(drawn[1] - self.width_um) > TOLERANCE_UM
                or abs(drawn[2] - self.spacing_um) > TOLERANCE_UM):
            raise KitError(f"net {net.name}: {drawn} is not the process data's "
                           f"{(self.layer, self.width_um, self.spacing_um)}")
        return (self.r_per_um * net.length_um, self.cg_per_um * net.length_um,
                self.cc_per_um * net.parallel_um)


@dataclass(frozen=True)
class _Table:
    width_um: float
    rows: tuple[tuple[float, float, float, float], ...]    # spacing, cc, cg, res


# OPENRCX RULE TABLES
def numbers(words: list[str], where: str) -> list[float]:
    try:
        values = [float(w) for w in words]
    except ValueError:
        values = []
    if len(values) != len(words) or not all(math.isfinite(v) for v in values):
        raise KitError(f"{where}: unparsed number in {' '.join(words)!r}")
    return values


@functools.cache
def _rule_tables(path: Path) -> dict[tuple[str, float], _Table]:
    if not path.is_file():
        raise KitError(f"rcx_rules: file not found: '{path}'")
    tables: dict[tuple[str, float], _Table] = {}
    name = None
    table = None          # [width, expected row count, rows, first line]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path.name}:{number}"
        if table is not None:
            if words == ["END", "DIST"]:
                width, count, rows, start = table
                if len(rows) != count:
                    raise KitError(f"{where}: {name} holds {len(rows)} rows, "
                                   f"its DIST line at {start} says {count}")
                if (name, width) in tables:
                    raise KitError(f"{where}: {name} width {width:g} defined twice")
                tables[(name, width)] = _Table(width, tuple(rows))
                table = None
            elif words[:1] in (["Metal"], ["DIST"], ["END"]):
                raise KitError(f"{where}: {name} (from line {table[3]}) has no END DIST")
            elif words:
                row = numbers(words, where)
                if len(row) != 4:
                    raise KitError(f"{where}: {len(row)} numbers in a row of {name}, not 4")
                table[2].append(tuple(row))
        elif words[:1] == ["Metal"]:
            name = " ".join(words)
        elif words[:2] == ["DIST", "count"]:
            if name is None or len(words) != 5 or words[3] != "width":
                raise KitError(f"{where}: unparsed DIST line {line.strip()!r}")
            count, width = numbers([words[2], words[4]], where)
            table = [width, int(count), [], number]
    if table is not None:
        raise KitError(f"{path.name}: {name} (from line {table[3]}) has no END DIST")
    return tables


def _over0(rules: Path, layer: str, width: float, where: str) -> _Table:
    name = f"{RCX_LAYERS[layer]} OVER 0"
    tables = _rule_tables(rules)
    found = [t for (n, _), t in tables.items() if n == name]
    if not found:
        raise KitError(f"{rules.name}: no {name!r} table for {layer}")
    for table in found:
        if abs(table.width_um - width) <= TOLERANCE_UM:
            break
    else:
        held = ", ".join(f"{t.width_um:g}" for t in found)
        raise KitError(f"{where}: width_um {width:g} not in the {name!r} table of {rules.name} "
                       f"(widths {held})")
    spacings = [row[0] for row in table.rows]
    if len(table.rows) < 2 or spacings != sorted(set(spacings)):
        raise KitError(f"{rules.name}: {name} width {width:g}: spacings not rising: {spacings}")
    if table.rows[-1][1] != 0:
        raise KitError(f"{rules.name}: {name} width {width:g}: last row still has coupling")
    return table


def _interpolate(table: _Table, spacing: float, where: str, name: str) -> tuple[float, float]:
    """(cc, cg) of the rows at the spacing, linear between two rows."""
    coupled = table.rows[:-1]
    first, last = coupled[0][0], coupled[-1][0]
    if spacing < first - TOLERANCE_UM:
        raise KitError(f"{where}: spacing_um {spacing:g} under the first row {first:g} of {name}")
    if spacing > last + TOLERANCE_UM:
        raise KitError(f"{where}: spacing_um {spacing:g} past the last coupled row {last:g} "
                       f"of {name}")
    for low, high in zip(coupled, coupled[1:]):
        if abs(spacing - low[0]) <= TOLERANCE_UM:
            return low[1], low[2]
        if spacing < high[0] - TOLERANCE_UM:
            share = (spacing - low[0]) / (high[0] - low[0])
            return (low[1] + share * (high[1] - low[1]), low[2] + share * (high[2] - low[2]))
    return coupled[-1][1], coupled[-1][2]


def process_data(net, rc: str, kit: str | catalogue.Kit = "sky130_fd_sc_hd") -> ProcessData:
    """Wire r, cc and cg per um of a study net at one RC corner, read from the kit's files."""
    k = catalogue.kit(kit)
    where = f"net {net.name}"
    techlef, rules = k.techlef_path(rc), k.rcx_rules_path(rc)

    # layer and minimum rules
    if net.layer not in RCX_LAYERS:
        raise KitError(f"{where}: layer {net.layer!r} has no OpenRCX name")
    layers = techlef_layers(techlef)
    if net.layer not in layers:
        raise KitError(f"{where}: layer {net.layer!r} is not a routing layer of {techlef.name}")
    width, spacing = layers[net.layer]
    if net.width_um < width - TOLERANCE_UM:
        raise KitError(f"{where}: width_um {net.width_um:g} < {net.layer} minimum width "
                       f"{width:g} ({techlef.name})")
    if net.spacing_um < spacing - TOLERANCE_UM:
        raise KitError(f"{where}: spacing_um {net.spacing_um:g} < {net.layer} minimum spacing "
                       f"{spacing:g} ({techlef.name})")

    # resistance from the LEF, capacitance from the OVER 0 table
    r_per_um = techlef_rpersq(techlef, net.layer) / net.width_um
    table = _over0(rules, net.layer, net.width_um, where)
    name = f"{RCX_LAYERS[net.layer]} OVER 0 ({rules.name})"
    cc, cg_drawn = _interpolate(table, net.spacing_um, where, name)
    cg_open = table.rows[-1][2]

    return ProcessData(
        layer=net.layer, width_um=net.width_um, spacing_um=net.spacing_um, rc=rc,
        r_per_um=r_per_um, cc_per_um=cc * PICO, cg_per_um=0.5 * (cg_drawn + cg_open) * PICO,
        cg_drawn_per_um=cg_drawn * PICO, cg_open_per_um=cg_open * PICO,
        techlef=techlef, rules=rules,
    )
