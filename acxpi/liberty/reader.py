"""Read the timing tables of a Liberty file back into Table objects."""

from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from .model import Table
from .writer import TABLE_NAMES


def _text(v) -> str:
    return v.value if isinstance(v, EscapedString) else str(v)


def _floats(v, where: str) -> list[list[float]]:
    """Rows of numbers of a complex attribute such as values ("1, 2", "3, 4")."""
    if not isinstance(v, list) or not v:
        raise ValueError(f"{where}: expected a list of quoted number strings, got {v!r}")
    rows = []
    for s in v:
        text = _text(s).replace("\\\n", "")
        try:
            rows.append([float(x) for x in text.split(",")])
        except ValueError as e:
            raise ValueError(f"{where}: garbled numbers {text!r}") from e
    return rows


def _index(group: Group, template: Group | None, name: str, where: str) -> list[float]:
    """index_1 or index_2 of a table, taken from its template when the table has none."""
    for g in (group, template):
        if g is not None and name in g:
            rows = _floats(g[name], f"{where}, {name}")
            if len(rows) != 1:
                raise ValueError(f"{where}: {name} has {len(rows)} rows")
            return rows[0]
    raise ValueError(f"{where}: no {name} in the table nor in its template")


def read_tables(path) -> dict[tuple[str, str, str, str], Table]:
    """Map (cell, pin, related_pin, table_name) to each cell_rise, cell_fall,
    rise_transition and fall_transition table of the Liberty file at path.
    Raises if the file does not parse, a table is garbled or a key repeats."""
    path = Path(path)
    text = path.read_text()
    try:
        lib = parse_liberty(text)
    except Exception as e:
        raise ValueError(f"{path}: does not parse as Liberty: {e}") from e
    if lib.group_name != "library":
        raise ValueError(f"{path}: top group is {lib.group_name!r}, not library")
    templates = {_text(g.args[0]): g for g in lib.get_groups("lu_table_template") if g.args}
    tables: dict[tuple[str, str, str, str], Table] = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                key_base = (_text(cell.args[0]), _text(pin.args[0]))
                if "related_pin" not in timing:
                    raise ValueError(f"{path}: cell {key_base[0]}, pin {key_base[1]}: timing without related_pin")
                related = _text(timing["related_pin"])
                for name in TABLE_NAMES:
                    for t in timing.get_groups(name):
                        key = (*key_base, related, name)
                        where = f"{path}: cell {key[0]}, pin {key[1]}, related_pin {related}, {name}"
                        if key in tables:
                            raise ValueError(f"{where}: more than one such table")
                        template = templates.get(_text(t.args[0])) if t.args else None
                        index_1 = _index(t, template, "index_1", where)
                        index_2 = _index(t, template, "index_2", where)
                        values = _floats(t["values"], f"{where}, values")
                        if len(values) != len(index_1) or any(len(r) != len(index_2) for r in values):
                            raise ValueError(f"{where}: values do not match indices of shape "
                                             f"{(len(index_1), len(index_2))}")
                        tables[key] = Table(index_1, index_2, values)
    return tables
