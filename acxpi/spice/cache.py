"""Measurement cache: key = sha256 of the deck text, of the bytes of every file it
includes and of ngspice's version line; value = the measurements as JSON in build/cache/."""
from __future__ import annotations

import hashlib
import json
import os
from pathlib import Path

from .deck import include_files


def cache_key(deck: str, version: str) -> str:
    h = hashlib.sha256()
    h.update(version.encode())
    h.update(b"\0deck\0")
    h.update(deck.encode())
    for path in include_files(deck):
        h.update(b"\0file\0" + str(path).encode() + b"\0")
        h.update(hashlib.sha256(path.read_bytes()).digest())
    return h.hexdigest()


class Cache:
    def __init__(self, root: Path | str = "build/cache"):
        self.root = Path(root)

    def path(self, key: str) -> Path:
        return self.root / f"{key}.json"

    def get(self, key: str):
        p = self.path(key)
        if not p.is_file():
            return None
        return json.loads(p.read_text())

    def put(self, key: str, value) -> None:
        self.root.mkdir(parents=True, exist_ok=True)
        tmp = self.path(key).with_suffix(".tmp")
        tmp.write_text(json.dumps(value, sort_keys=True, separators=(",", ":")))
        os.replace(tmp, self.path(key))
