"""Judges of playback: the delay bound, the delay invariants and the list rules."""
from __future__ import annotations

import math

from acxpi.bounds import FLOOR, NOISE, SHARE, bound  # noqa: F401  the judges' bounds
from acxpi.coupled import check

PICO = 1e-12


class VerifyError(RuntimeError):
    """A playback value missing or garbled, or a table that cannot be judged."""


def _value(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{name}: no usable value ({value!r})")
    return float(value)


def multiple(name: str, table, spice) -> float:
    """|table - ngspice| as a multiple of max(5 % of ngspice, 2 ps); values in ps."""
    table, spice = _value(f"{name} (table)", table), _value(f"{name} (ngspice)", spice)
    return abs(table - spice) / bound(spice)


def noise_multiple(name: str, table, spice) -> float:
    """|table - ngspice| as a multiple of 0.03 VDD; values as shares of VDD."""
    table, spice = _value(f"{name} (table)", table), _value(f"{name} (ngspice)", spice)
    return abs(table - spice) / NOISE


def worst(errors: list[tuple[str, float]]) -> tuple[str, float]:
    """The point with the largest multiple; the first of equals."""
    if not errors:
        raise VerifyError("worst: no points")
    found = errors[0]
    for item in errors[1:]:
        if item[1] > found[1]:
            found = item
    return found


def order_breaks(worst_delay, quiet, best, tolerance: float) -> list[str]:
    """worst >= quiet >= best, each allowed `tolerance`; delays in ps."""
    return check.order_breaks(worst_delay * PICO, quiet * PICO, best * PICO, tolerance * PICO)


def growth_breaks(column: list[tuple[float, float]], tolerance: float) -> list[str]:
    """(aggressor slew, worst delay) pairs of one victim slew: the worst delay must not
    grow as the aggressor slows."""
    found = []
    column = sorted(column)
    for (s0, d0), (s1, d1) in zip(column, column[1:]):
        if d1 > d0 + tolerance:
            found.append(f"worst {d1:.2f} ps at aggressor {s1:g} ps > {d0:.2f} ps at {s0:g} ps")
    return found


def noise_breaks(row: list[tuple[float, float]], tolerance: float = NOISE) -> list[str]:
    """(Cc/Cg, peak) pairs of one aggressor slew: the peak noise must not fall as the ratio
    grows, each step allowed `tolerance` (share of VDD)."""
    found = []
    row = sorted(row)
    for (r0, v0), (r1, v1) in zip(row, row[1:]):
        if v1 < v0 - tolerance:
            found.append(f"peak {v1:.4f} VDD at Cc/Cg {r1:g} < {v0:.4f} VDD at {r0:g}")
    return found


def list_faults(misses: dict[str, str], rows: set[str], judged: set[str]) -> list[str]:
    """The list rules: a miss no row names, and a row whose judged item passes."""
    faults = [f"{key}: {why}; no signoff/pending row names it" for key, why in sorted(misses.items())
              if key not in rows]
    faults += [f"{key}: passes, but its signoff/pending row still stands"
               for key in sorted(rows & judged) if key not in misses]
    return faults
