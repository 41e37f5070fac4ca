"""Deck templates: SPICE text with {name} fields, filled by str.format."""
from __future__ import annotations

import re
from importlib import resources
from pathlib import Path

# `.include FILE` and `.lib FILE SECTION`; a `.lib SECTION` line alone opens a section
_INCLUDE = re.compile(r"""^[ \t]*\.(?:include|inc)[ \t]+["']?([^"'\s]+)["']?|"""
                      r"""^[ \t]*\.lib[ \t]+["']?([^"'\s]+)["']?[ \t]+\w+""", re.I | re.M)


def template(name: str) -> str:
    """The text of templates/<name>."""
    return resources.files("acxpi.spice").joinpath("templates", name).read_text()


def render(name: str, **fields) -> str:
    """Template <name> with its {fields} filled; a missing field raises KeyError."""
    return template(name).format(**fields)


def include_files(deck: str, base: Path | None = None) -> list[Path]:
    """Every file the deck reads through .include or .lib, followed through the included
    files themselves (all sections of a .lib file, which is the safe side for a cache key).
    A file that does not exist raises FileNotFoundError."""
    seen: list[Path] = []
    todo = [(deck, base or Path.cwd())]
    while todo:
        text, here = todo.pop()
        for a, b in _INCLUDE.findall(text):
            path = Path(a or b)
            if not path.is_absolute():
                path = here / path
            path = path.resolve()
            if path in seen:
                continue
            if not path.is_file():
                raise FileNotFoundError(f"deck includes a missing file: {path}")
            seen.append(path)
            todo.append((path.read_text(errors="replace"), path.parent))
    return sorted(seen)
