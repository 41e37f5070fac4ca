"""Write a Library as Liberty text, and merge libraries of one corner."""

import math
from pathlib import Path

from .model import Arc, Cell, Library, Pin, Table

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
DIRECTIONS = ("input", "output", "inout")

# Library header: units, delay model and measurement thresholds.
HEADER = """\
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;"""


def _num(x: float, where: str) -> str:
    """Format a number with 7 significant digits; refuse NaN and infinity."""
    x = float(x)
    if not math.isfinite(x):
        raise ValueError(f"{where}: non-finite value {x}")
    return f"{x:.7g}"


def _quoted(s: str, where: str) -> str:
    if '"' in s or "\n" in s or "\\" in s:
        raise ValueError(f"{where}: string {s!r} holds a quote, backslash or newline")
    return f'"{s}"'


def _comment(text: str, where: str, indent: str = "") -> list[str]:
    if "*/" in text:
        raise ValueError(f"{where}: comment holds '*/'")
    return [f"{indent}/*"] + [f"{indent} * {line}".rstrip() for line in text.splitlines()] + [f"{indent} */"]


def _numbers(xs: list[float], where: str) -> str:
    return '"' + ", ".join(_num(x, where) for x in xs) + '"'


def check_table(t: Table, where: str, transition: bool) -> None:
    """Refuse a table with bad indices, a values shape that does not match them,
    a non-finite value, or (for a transition table) a negative value."""
    for name, index in (("index_1", t.index_1), ("index_2", t.index_2)):
        if len(index) == 0:
            raise ValueError(f"{where}: {name} is empty")
        if not all(math.isfinite(x) for x in index):
            raise ValueError(f"{where}: {name} holds a non-finite value: {index}")
        if any(x < 0 for x in index):
            raise ValueError(f"{where}: {name} holds a negative value: {index}")
        if any(b <= a for a, b in zip(index, index[1:])):
            raise ValueError(f"{where}: {name} is not strictly increasing: {index}")
    shape = (len(t.index_1), len(t.index_2))
    if len(t.values) != shape[0] or any(len(row) != shape[1] for row in t.values):
        got = [len(row) for row in t.values]
        raise ValueError(f"{where}: values rows of lengths {got} do not match indices of shape {shape}")
    for row in t.values:
        for v in row:
            if not math.isfinite(v):
                raise ValueError(f"{where}: non-finite value {v}")
            if transition and v < 0:
                raise ValueError(f"{where}: negative transition {v}")


def _template_name(t: Table, where: str, templates: dict) -> str:
    """Name of the lu_table_template with the indices of t; add one if new."""
    key = (_numbers(t.index_1, where), _numbers(t.index_2, where))
    if key not in templates:
        templates[key] = f"delay_template_{len(t.index_1)}x{len(t.index_2)}_{len(templates) + 1}"
    return templates[key]


def _table_lines(name: str, t: Table, where: str, templates: dict) -> list[str]:
    template = _template_name(t, where, templates)
    rows = [_numbers(row, where) for row in t.values]
    lines = [
        f'{name} ("{template}") {{',
        f"  index_1 ({_numbers(t.index_1, where)});",
        f"  index_2 ({_numbers(t.index_2, where)});",
    ]
    if len(rows) == 1:
        lines.append(f"  values ({rows[0]});")
    else:
        lines.append(f"  values ({rows[0]}, \\")
        lines += [f"          {row}, \\" for row in rows[1:-1]]
        lines.append(f"          {rows[-1]});")
    lines.append("}")
    return lines


def _arc_lines(cell: Cell, pin: Pin, arc: Arc, templates: dict) -> list[str]:
    where = f"cell {cell.name}, pin {pin.name}, related_pin {arc.related_pin}"
    pin_names = {p.name for p in cell.pins}
    related = arc.related_pin.split()
    if not related or any(r not in pin_names for r in related):
        raise ValueError(f"{where}: related_pin names no pin of the cell")
    if arc.timing_sense is not None and arc.timing_sense not in TIMING_SENSES:
        raise ValueError(f"{where}: unknown timing_sense {arc.timing_sense!r}")
    if arc.timing_type in THREE_STATE_TYPES and pin.three_state is None:
        raise ValueError(f"{where}: {arc.timing_type} arc on a pin without three_state")
    lines = ["timing () {", f"  related_pin : {_quoted(arc.related_pin, where)};"]
    if arc.timing_sense is not None:
        lines.append(f"  timing_sense : {arc.timing_sense};")
    if arc.timing_type is not None:
        lines.append(f"  timing_type : {arc.timing_type};")
    if arc.when is not None:
        lines.append(f"  when : {_quoted(arc.when, where)};")
    n_tables = 0
    for name in TABLE_NAMES:
        t = getattr(arc, name)
        if t is None:
            continue
        check_table(t, f"{where}, {name}", name in TRANSITION_TABLES)
        lines += ["  " + line for line in _table_lines(name, t, f"{where}, {name}", templates)]
        n_tables += 1
    if n_tables == 0:
        raise ValueError(f"{where}: timing arc has no table")
    lines.append("}")
    return lines


def _pin_lines(cell: Cell, pin: Pin, templates: dict) -> list[str]:
    where = f"cell {cell.name}, pin {pin.name}"
    if pin.direction not in DIRECTIONS:
        raise ValueError(f"{where}: unknown direction {pin.direction!r}")
    if pin.direction in ("input", "inout") and pin.capacitance is None:
        raise ValueError(f"{where}: input pin without capacitance")
    lines = [f"pin ({_quoted(pin.name, where)}) {{", f"  direction : {pin.direction};"]
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        c = getattr(pin, attr)
        if c is not None:
            if c < 0:
                raise ValueError(f"{where}: negative {attr} {c}")
            lines.append(f"  {attr} : {_num(c, f'{where}, {attr}')};")
    for attr in ("function", "three_state"):
        s = getattr(pin, attr)
        if s is not None:
            lines.append(f"  {attr} : {_quoted(s, f'{where}, {attr}')};")
    for attr in ("max_capacitance", "max_transition"):
        limit = getattr(pin, attr)
        if limit is not None:
            if not limit > 0:
                raise ValueError(f"{where}: {attr} {limit} is not positive")
            lines.append(f"  {attr} : {_num(limit, f'{where}, {attr}')};")
    for arc in pin.arcs:
        lines += ["  " + line for line in _arc_lines(cell, pin, arc, templates)]
    lines.append("}")
    return lines


def _cell_lines(cell: Cell, templates: dict) -> list[str]:
    where = f"cell {cell.name}"
    names = [p.name for p in cell.pins]
    duplicates = sorted({n for n in names if names.count(n) > 1})
    if duplicates:
        raise ValueError(f"{where}: duplicate pins {duplicates}")
    if cell.area < 0:
        raise ValueError(f"{where}: negative area {cell.area}")
    lines = _comment(cell.comment, where) if cell.comment else []
    lines += [f"cell ({_quoted(cell.name, where)}) {{", f"  area : {_num(cell.area, f'{where}, area')};"]
    for pin in cell.pins:
        lines += ["  " + line for line in _pin_lines(cell, pin, templates)]
    lines.append("}")
    return lines


def library_text(lib: Library) -> str:
    """Liberty text of lib; raises ValueError on a table or pin that cannot be written."""
    where = f"library {lib.name}"
    names = [c.name for c in lib.cells]
    duplicates = sorted({n for n in names if names.count(n) > 1})
    if duplicates:
        raise ValueError(f"{where}: duplicate cells {duplicates}")
    templates: dict = {}
    cell_lines: list[str] = []
    for cell in lib.cells:
        cell_lines += ["  " + line for line in _cell_lines(cell, templates)]
    corner = _quoted(lib.corner, f"{where}, corner")
    process = _num(lib.process, f"{where}, process")
    temp = _num(lib.temp, f"{where}, temp")
    vdd = _num(lib.vdd, f"{where}, vdd")
    lines = _comment(lib.comment, where)
    lines += [f"library ({_quoted(lib.name, where)}) {{", HEADER]
    lines += [
        f"  nom_process : {process};",
        f"  nom_temperature : {temp};",
        f"  nom_voltage : {vdd};",
        f"  operating_conditions ({corner}) {{",
        f"    process : {process};",
        f"    temperature : {temp};",
        f"    voltage : {vdd};",
        "  }",
        f"  default_operating_conditions : {corner};",
    ]
    for (index_1, index_2), name in templates.items():
        lines += [
            f'  lu_table_template ("{name}") {{',
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f"    index_1 ({index_1});",
            f"    index_2 ({index_2});",
            "  }",
        ]
    lines += cell_lines
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(path, lib: Library) -> Path:
    """Write lib as Liberty to path, creating its folder; returns the path."""
    text = library_text(lib)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def merge(libs: list[Library], name: str) -> Library:
    """One library holding the cells of libs, which must share corner, vdd, temp and process."""
    if not libs:
        raise ValueError(f"merge {name}: no library given")
    first = libs[0]
    point = (first.corner, first.vdd, first.temp, first.process)
    cells: list[Cell] = []
    seen: dict[str, str] = {}
    comments: list[str] = []
    for lib in libs:
        other = (lib.corner, lib.vdd, lib.temp, lib.process)
        if other != point:
            raise ValueError(
                f"merge {name}: library {lib.name} at (corner, vdd, temp, process) {other}, "
                f"library {first.name} at {point}"
            )
        for cell in lib.cells:
            if cell.name in seen:
                raise ValueError(f"merge {name}: cell {cell.name} in both {seen[cell.name]} and {lib.name}")
            seen[cell.name] = lib.name
            cells.append(cell)
        if lib.comment not in comments:
            comments.append(lib.comment)
    return Library(
        name, first.corner, first.vdd, first.temp, first.process,
        cells=cells, comment="\n".join(comments),
    )
