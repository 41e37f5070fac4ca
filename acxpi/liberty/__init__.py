"""Liberty (.lib) writer and reader for characterised cells."""

from .model import Arc, Cell, Library, Pin, Table
from .reader import read_tables
from .writer import library_text, merge, write_library

__all__ = [
    "Arc",
    "Cell",
    "Library",
    "Pin",
    "Table",
    "library_text",
    "merge",
    "read_tables",
    "write_library",
]
