"""Deck templates, the cache and the ngspice runner."""
from .deck import render, template, include_files
from .cache import cache_key, Cache
from .runner import SpiceError, run_deck, ngspice_version

__all__ = ["render", "template", "include_files", "cache_key", "Cache", "SpiceError",
           "run_deck", "ngspice_version"]
