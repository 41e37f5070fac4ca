"""signoff/pending, the list of what is not built or not met: the build reads it, never writes it."""
from __future__ import annotations

from pathlib import Path

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def pending_keys(prefix: str = "", path: str | Path = PENDING) -> set[str]:
    """The keys of the list's rows; with a prefix, the keys under `prefix/` with it cut off.
    A missing list raises, since an empty one would leave nothing out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"pending list not found: '{path}'")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not prefix:
            keys.add(words[0])
        elif words[0].startswith(prefix + "/"):
            keys.add(words[0][len(prefix) + 1:])
    return keys
