"""The dense check of playback's offset search, run in the full study only."""
from __future__ import annotations

import math

from acxpi.coupled import tables as tab
from acxpi.coupled.search import DENSE_SWEEP
from acxpi.verify.judge import VerifyError
from acxpi.verify.pairdeck import Input, Sweep
from acxpi.verify.playback import Playback, Unseen, unseen_points

PS = tab.PS
SHARE = 0.01        # of |search extreme|
FLOOR = 1.0         # ps
TAG = "dense-"


def searched_kinds() -> list[str]:
    return [kind for kind, k in tab.KINDS.items() if k.search is not None]


def dense_point(xs, ys) -> Unseen:
    """The between point in the last interval of both axes, where the worst delay's cliffs
    show."""
    name = f"b{len(xs) - 2}_{len(ys) - 2}"
    found = [p for p in unseen_points(xs, ys) if p.name == name]
    if len(found) != 1:
        raise VerifyError(f"dense check: no unseen point {name} on axes of {len(xs)} x {len(ys)}")
    return found[0]


def _value(name: str, what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"dense check {name}: {what} missing or garbled ({value!r})")
    return float(value)


def judge(name: str, sense: str, search_ps, dense_ps) -> dict:
    """How far the dense extreme beats the search's in the search's own sense, ps (negative
    when it is worse), the margin, and whether that is a miss."""
    if sense not in ("max", "min"):
        raise VerifyError(f"dense check {name}: sense must be 'max' or 'min', got {sense!r}")
    search = _value(name, "search extreme", search_ps)
    dense = _value(name, "dense extreme", dense_ps)
    gain = dense - search if sense == "max" else search - dense
    margin = max(SHARE * abs(search), FLOOR)
    return {"gain_ps": gain, "margin_ps": margin, "miss": gain > margin}


def dense_check(playback: Playback, axes: dict, spice: dict, edges=tab.EDGES) -> list[dict]:
    """One dense point per victim edge and searched kind of a setup, swept and refined in
    ngspice, and judged against playback's own search there. `axes` holds {(edge, kind):
    (xs, ys)} or {edge: (xs, ys)} in s, as the playback points were made; `spice` holds playback's values,
    {(edge, kind, point): (value ps, offset ps)}."""
    s = playback.setup
    items, searches = [], {}
    for edge in edges:
        for kind in searched_kinds():
            p = dense_point(*(axes[(edge, kind)] if (edge, kind) in axes else axes[edge]))
            name = f"{edge}.{kind}.{p.name}"
            other = tab.aggressor_edge(edge, tab.KINDS[kind].alpha)
            items.append(Sweep(name, Input(edge, p.victim_slew), Input(other, p.aggressor_slew),
                               DENSE_SWEEP))
            searches[name] = (edge, kind, p, DENSE_SWEEP)

    # one deck for every dense sweep of the setup, then one per golden-section step
    values = playback.deck(f"{TAG}sweep", items)
    found = playback.search(values, searches, TAG)

    records = []
    for name, (edge, kind, p, _) in searches.items():
        label = f"{edge}/{kind}/{p.name}"
        regular = spice.get((edge, kind, p.name))
        if not isinstance(regular, tuple) or len(regular) != 2:
            raise VerifyError(f"dense check {label}: no playback search value ({regular!r})")
        search_ps, search_offset_ps = regular
        offset, value = found[name].extreme
        verdict = judge(label, tab.KINDS[kind].search, search_ps, value * PS)
        records.append({"kit": s.kit, "net": s.net.name, "edge": edge, "kind": kind,
                        "point": p.name, "sense": tab.KINDS[kind].search,
                        "search_ps": search_ps,
                        "search_offset_ps": _value(label, "search offset", search_offset_ps),
                        "dense_ps": value * PS, "dense_offset_ps": offset * PS, **verdict})
    return records
