"""Playback of written delay tables in pair.sp at fixed points the tables were not built on."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from acxpi.coupled import noise as nz
from acxpi.coupled import tables as tab
from acxpi.coupled.search import SPICE_SWEEP, Search, refine
from acxpi.verify.judge import (NOISE, VerifyError, bound, growth_breaks, multiple, noise_breaks,
                                noise_multiple, order_breaks, worst)
from acxpi.verify.pairdeck import (WALL, WINDOW, Input, Run, Sweep, deck_hash, deck_label, pair_deck,
                                   point_names, run_pair, segments_for)

PS = tab.PS
START = 20e-12          # the first input ramp starts here
LADDER_SHARE = 0.005    # 2N segments may move the ladder point by this share

# two corners and two inside points of the grid (the inside pair shares a victim slew, so
# that the worst delay's trend over the aggressor slew is seen), then the middle of one
# interval and of the last interval of both axes; indices on the table's own axes, counted
# from the end where negative
GRID = ((0, 0), (-1, -1), (2, 2), (4, 2))
BETWEEN = ((1, 1), (-2, -2))
# a noise table's inside pair shares an aggressor slew instead, so that the peak's trend
# over Cc/Cg is seen
NOISE_GRID = ((0, 0), (-1, -1), (2, 2), (2, 4))


@dataclass(frozen=True)
class Unseen:
    name: str
    aggressor_slew: float       # s
    victim_slew: float          # s
    grid: tuple | None          # (row, column) of a grid point


def unseen_points(xs=tab.AGGRESSOR_SLEWS, ys=tab.VICTIM_SLEWS) -> list[Unseen]:
    """The fixed unseen points of a table on axes `xs` (aggressor slews) and `ys` (victim
    slews), s."""
    if len(xs) < 5 or len(ys) < 3:
        raise VerifyError(f"unseen points: axes of {len(xs)} x {len(ys)} are too short")

    def index(k, axis):
        return k % len(axis)

    points = []
    for i, j in GRID:
        i, j = index(i, xs), index(j, ys)
        points.append(Unseen(f"g{i}_{j}", xs[i], ys[j], (i, j)))
    for i, j in BETWEEN:
        i, j = index(i, xs), index(j, ys)
        points.append(Unseen(f"b{i}_{j}", (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2, None))
    return points


@dataclass(frozen=True)
class NoisePoint:
    name: str
    aggressor_slew: float       # s
    ratio: float                # Cc/Cg
    grid: tuple | None


def noise_points(xs, ratios) -> list[NoisePoint]:
    """The fixed unseen points of a noise table on aggressor slews `xs` (s) and `ratios`."""
    if len(xs) < 3 or len(ratios) < 6:
        raise VerifyError(f"noise points: axes of {len(xs)} x {len(ratios)} are too short")
    points = []
    for i, j in NOISE_GRID:
        i, j = i % len(xs), j % len(ratios)
        points.append(NoisePoint(f"g{i}_{j}", xs[i], ratios[j], (i, j)))
    for i, j in BETWEEN:
        i, j = i % len(xs), j % len(ratios)
        points.append(NoisePoint(f"b{i}_{j}", (xs[i] + xs[i + 1]) / 2,
                                 (ratios[j] + ratios[j + 1]) / 2, None))
    return points


def noise_axes(table: dict) -> tuple[list[float], list[float]]:
    """(aggressor slews s, ratios) of a written noise table."""
    return [x / PS for x in table["aggressor_slew"]], list(table["ratio"])


def own_axes(table: dict) -> tuple[list[float], list[float]]:
    """(aggressor slews, victim slews) of one written delay table, s."""
    return [x / PS for x in table["aggressor_slew"]], [y / PS for y in table["victim_slew"]]


def table_axes(written: dict, edge: str, kinds=None) -> tuple[list[float], list[float]]:
    """The axes, s, that the written tables of a victim edge (of `kinds`, default every
    kind) share; tables on axes of their own are refused."""
    found = {(tuple(t["aggressor_slew"]), tuple(t["victim_slew"]))
             for (e, k), t in written.items() if e == edge and (kinds is None or k in kinds)}
    if len(found) != 1:
        raise VerifyError(f"tables of the {edge} edge: {len(found)} sets of axes, not one")
    xs, ys = found.pop()
    return [x / PS for x in xs], [y / PS for y in ys]


def point_tables(points: dict) -> list[tuple[str, str]]:
    """(edge, kind) of every table that `points` holds points of: keyed by (edge, kind), or
    by edge for every kind."""
    return [key for key in points if isinstance(key, tuple)] + \
        [(key, kind) for key in points if isinstance(key, str) for kind in tab.KINDS]


def table_points(points: dict, named: dict | None, edge: str, kind: str) -> list:
    """The points of one table: its own unseen points (`points` keyed by (edge, kind)) or its
    edge's (keyed by edge), then its named points."""
    own = points[(edge, kind)] if (edge, kind) in points else points[edge]
    return list(own) + list((named or {}).get((edge, kind), []))


def _stop(ends, times) -> float:
    # the sweep's own rule (pair_offset.sp), with ngspice's far-end 90 % times
    return max(ends) + WINDOW * max(times)


def offset_run(name: str, victim: Input, aggressor: Input, offset: float, search: Search) -> Run:
    """The run of a searched point at one offset, each input of its edge and slew, stopped
    by the sweep's own rule over the search's range."""
    victim_start = START + max(0.0, -offset)
    ends = (victim_start + victim.slew / 0.6, victim_start + offset + aggressor.slew / 0.6)
    return Run(name, Input(victim.edge, victim.slew, victim_start),
               Input(aggressor.edge, aggressor.slew, victim_start + offset),
               _stop(ends, (search.hi, -search.lo)))


class Playback:
    """All playback runs of one setup: one deck of fixed runs and sweeps, then one deck per
    golden-section step holding every searched point."""

    def __init__(self, setup: tab.Setup, root="build", log=print):
        self.setup, self.root, self.log = setup, Path(root), log
        self.decks = []

    def deck_label(self, tag: str = "") -> str:
        s = self.setup
        base = deck_label(s.kit, s.cell, s.corner, s.net, s.rc)
        return f"{base}-{tag}" if tag else base

    def deck(self, tag: str, items, **kw) -> dict:
        s = self.setup
        label = self.deck_label(tag)
        hit = []

        def log(line):
            hit.append("cache hit" in line)
            self.log(line)

        deck, _ = pair_deck(s.kit, s.cell, s.corner, s.net, s.rc, items, **kw)
        values = run_pair(s.kit, s.cell, s.corner, s.net, s.rc, items, root=self.root, log=log,
                          label=label, **kw)
        self.decks.append({"deck": label, "points": len(point_names(items)),
                           "hash": deck_hash(deck), "wall_s": _num(values, WALL, label),
                           "cached": any(hit)})
        return values

    def run(self, edges=tab.EDGES, kinds=tuple(tab.KINDS), points=None, tag: str = "",
            named=None) -> dict:
        """ngspice values at `points`: a list for every edge, or {edge: list} (verify's
        unseen points on the base axes by default), and at the `named` points of single
        tables, {(edge, kind): list}; `tag` starts the label of every deck, so that a study's
        decks keep run folders of their own."""
        items, searches = self.delay_items(edges, kinds, points, named)
        values = self.deck(f"{tag}fixed", list(items.values()))
        found = self.search(values, searches, tag)
        if points is None:
            points = unseen_points()
        if not isinstance(points, dict):
            points = {edge: list(points) for edge in edges}

        # ngspice value of every table point
        spice = {}
        for edge in edges:
            for kind in kinds:
                k = tab.KINDS[kind]
                for p in table_points(points, named, edge, kind):
                    if k.alpha == 0:
                        name = f"{edge}.quiet.v{p.victim_slew * PS:g}"
                        spice[(edge, kind, p.name)] = (_num(_get(values, name), "delay_last", name) * PS, 0.0)
                    elif k.search is None:
                        name = f"{edge}.{kind}.{p.name}"
                        spice[(edge, kind, p.name)] = (_num(_get(values, name), _measure(k), name) * PS, 0.0)
                    else:
                        offset, value = found[f"{edge}.{kind}.{p.name}"].extreme
                        spice[(edge, kind, p.name)] = (value * PS, offset * PS)
        return spice

    def delay_items(self, edges=tab.EDGES, kinds=tuple(tab.KINDS), points=None, named=None):
        """({name: Run or Sweep} of the fixed deck, {name: search}) of run()."""
        if points is None:
            points = unseen_points()
        if not isinstance(points, dict):
            points = {edge: list(points) for edge in edges}
        items, searches = {}, {}
        for edge in edges:
            for kind in kinds:
                k = tab.KINDS[kind]
                other = tab.aggressor_edge(edge, k.alpha)
                for p in table_points(points, named, edge, kind):
                    if k.alpha == 0:
                        name = f"{edge}.quiet.v{p.victim_slew * PS:g}"
                        items[name] = Run(name, Input(edge, p.victim_slew, START),
                                          Input(None, held=tab.START_LEVEL[edge]))
                    elif k.search is None:
                        name = f"{edge}.{kind}.{p.name}"
                        items[name] = Run(name, Input(edge, p.victim_slew, START),
                                          Input(other, p.aggressor_slew, START))
                    else:
                        name = f"{edge}.{kind}.{p.name}"
                        items[name] = Sweep(name, Input(edge, p.victim_slew),
                                            Input(other, p.aggressor_slew), SPICE_SWEEP)
                        searches[name] = (edge, kind, p, SPICE_SWEEP)
        return items, searches

    def planned_hash(self, items) -> str:
        """The hash of the deck these items make, without running it."""
        s = self.setup
        deck, _ = pair_deck(s.kit, s.cell, s.corner, s.net, s.rc, list(items))
        return deck_hash(deck)

    def search(self, values: dict, searches: dict, tag: str = "") -> dict:
        """{name: Search} of every swept point, refined in ngspice: one deck per
        golden-section step holding every bracket of every point. `searches` holds
        {name: (edge, kind, point, sweep count)}."""
        found = {}
        for name, (edge, kind, p, count) in searches.items():
            k = tab.KINDS[kind]
            sweep = _get(values, name)
            found[name] = Search(_num(sweep, "lo", name), _num(sweep, "hi", name), k.search,
                                 count=count, name=f"playback point {name}")
            found[name].tell_sweep(_list(sweep, _measure(k), name, count))

        def run(step, asked):
            runs = {}
            for name, offsets in asked.items():
                edge, kind, p, _ = searches[name]
                other = tab.aggressor_edge(edge, tab.KINDS[kind].alpha)
                runs[name] = [offset_run(f"{name}.g{step}.{j}", Input(edge, p.victim_slew),
                                         Input(other, p.aggressor_slew), offset, found[name])
                              for j, offset in enumerate(offsets)]
            step_values = self.deck(f"{tag}step{step}", [r for rs in runs.values() for r in rs])
            return {name: [_num(_get(step_values, r.name), _measure(tab.KINDS[searches[name][1]]),
                                r.name) for r in rs] for name, rs in runs.items()}

        return refine(found, run)

    def noise_items(self, points: dict) -> list[Run]:
        """The runs of every noise point: {state: [NoisePoint]}; the ladder's coupling
        scaled to each point's ratio."""
        return [Run(f"{state}.noise.{p.name}", Input(None, held=state),
                    Input(nz.STATES[state], p.aggressor_slew, START), ratio=p.ratio)
                for state in nz.STATES if state in points for p in points[state]]

    def noise(self, points: dict, tag: str = "") -> dict:
        """{(state, point name): peak noise, share of VDD} from one deck of every point."""
        values = self.deck(f"{tag}noise", self.noise_items(points))
        vdd = self.setup.driver.vdd
        found = {}
        for state in points:
            for p in points[state]:
                name = f"{state}.noise.{p.name}"
                v = _get(values, name)
                found[(state, p.name)] = nz.peak(state, _num(v, "vrest", name), _num(v, "vmax", name),
                                                 _num(v, "vmin", name), vdd)
        return found

    def ladder(self, edge="rise") -> dict:
        """One zero-offset opposite point on the ladder of N and of 2N segments."""
        s = self.setup
        n = segments_for(s.net)
        slew = tab.VICTIM_SLEWS[0]
        other = tab.aggressor_edge(edge, -1)
        run = Run("ladder", Input(edge, slew, START), Input(other, slew, START))
        base = _num(_get(self.deck("ladder-n", [run], segments=n), "ladder"), "delay_last", "ladder")
        fine = _num(_get(self.deck("ladder-2n", [run], segments=2 * n), "ladder"), "delay_last", "ladder")
        return {"segments": n, "delay_ps": base * PS, "delay_2n_ps": fine * PS,
                "change": abs(fine - base) / abs(fine)}


def _measure(kind: tab.Kind) -> str:
    return "delay_first" if kind.which == "first" else "delay_last"


def _get(values: dict, name: str) -> dict:
    if name not in values or not isinstance(values[name], dict):
        raise VerifyError(f"playback point {name}: no values")
    return values[name]


def _num(point: dict, key: str, name: str) -> float:
    value = point.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise VerifyError(f"playback point {name}: {key} missing or garbled ({value!r})")
    return float(value)


def _list(point: dict, key: str, name: str, count: int) -> list[float]:
    value = point.get(key)
    if not isinstance(value, list) or len(value) != count:
        raise VerifyError(f"playback point {name}: {key} is not a list of {count} values")
    return [_num({key: v}, key, name) for v in value]


def judge_setup(setup: tab.Setup, written: dict, spice: dict, edges=tab.EDGES,
                kinds=tuple(tab.KINDS), named=None) -> dict:
    """Errors of every table at every unseen point and at its named points, and the delay
    invariants on the tables and on the playback values at the unseen points. `written`
    holds {(edge, kind): table} as lookup() takes it, `named` {(edge, kind): [Unseen]}."""
    points = {(edge, kind): unseen_points(*own_axes(written[(edge, kind)]))
              for edge in edges for kind in kinds}
    result = {"tables": {}, "invariants": {}}
    # the model's own offsets at the between and named points, all in one batch
    between = [(kind, edge, p.victim_slew, p.aggressor_slew) for edge in edges for kind in kinds
               for p in table_points(points, named, edge, kind)
               if p.grid is None and tab.KINDS[kind].search is not None]
    offsets = dict(zip(between, (offset for _, offset in setup.points(between)))) if between else {}
    for edge in edges:
        for kind in kinds:
            table = written[(edge, kind)]
            rows = []
            for p in table_points(points, named, edge, kind):
                # the document keeps its axes to 0.1 fs, so the point is put back in its units
                at = (round(p.aggressor_slew * PS, 6), round(p.victim_slew * PS, 6))
                value = tab.lookup(table, *at)
                ngspice, offset = spice[(edge, kind, p.name)]
                if p.grid is not None:
                    model_offset = table["offsets"][p.grid[0]][p.grid[1]]
                elif tab.KINDS[kind].search is not None:
                    model_offset = offsets[(kind, edge, p.victim_slew, p.aggressor_slew)] * PS
                else:
                    model_offset = 0.0
                paper = {form: tab.lookup({**table, "values": values}, *at)
                         for form, values in table.get("paper", {}).items()}
                rows.append({"point": p.name, "aggressor_slew_ps": p.aggressor_slew * PS,
                             "victim_slew_ps": p.victim_slew * PS, "table_ps": value,
                             "ngspice_ps": ngspice,
                             "multiple": multiple(f"{edge}/{kind}/{p.name}", value, ngspice),
                             "paper_ps": paper,
                             "ngspice_offset_ps": offset, "model_offset_ps": model_offset})
            at, top = worst([(r["point"], r["multiple"]) for r in rows])
            result["tables"][f"{edge}/{kind}"] = {"points": rows, "worst": top, "at": at}

        # invariants on the written tables, then on the playback values; the three tables
        # share their axes and so their unseen points
        order = ("delay_opposite", "delay_quiet", "delay_same")
        have = {k for k in order if (edge, k) in written}
        breaks = []
        if len(have) == 3:
            xs, ys = table_axes({key: written[key] for key in written if key[0] == edge
                                 and key[1] in have}, edge)
            w, q, b = (written[(edge, k)]["values"] for k in order)
            for i, aslew in enumerate(xs):
                for j, vslew in enumerate(ys):
                    for text in order_breaks(w[i][j], q[i][j], b[i][j], bound(q[i][j])):
                        breaks.append(f"a{aslew * PS:g}_v{vslew * PS:g}: {text}")
            for j, vslew in enumerate(ys):
                column = [(aslew * PS, w[i][j]) for i, aslew in enumerate(xs)]
                for text in growth_breaks(column, min(bound(d) for _, d in column)):
                    breaks.append(f"v{vslew * PS:g}: {text}")
        result["invariants"][f"{edge}/table"] = breaks

        breaks = []
        if set(order) <= set(kinds):
            shared = points[(edge, "delay_opposite")]
            for p in shared:
                w, q, b = (spice[(edge, k, p.name)][0] for k in order)
                for text in order_breaks(w, q, b, bound(q)):
                    breaks.append(f"{p.name}: {text}")
            column = {}
            for p in shared:
                if p.grid is not None:
                    column.setdefault(p.victim_slew, []).append(
                        (p.aggressor_slew * PS, spice[(edge, "delay_opposite", p.name)][0]))
            for vslew, pairs in column.items():
                if len(pairs) > 1:
                    for text in growth_breaks(pairs, min(bound(d) for _, d in pairs)):
                        breaks.append(f"v{vslew * PS:g}: {text}")
        result["invariants"][f"{edge}/playback"] = breaks
    return result


def judge_noise(written: dict, spice: dict) -> dict:
    """Errors of every noise table at its unseen points, in VDD and as multiples of the
    bound, and the noise invariant on the tables and on the playback values. `written`
    holds {state: table} as lookup() takes it; `spice` {(state, point name): share}."""
    result = {"tables": {}, "invariants": {}}
    for state, table in written.items():
        points = noise_points(*noise_axes(table))
        rows = []
        for p in points:
            at = (round(p.aggressor_slew * PS, 6), round(p.ratio, 6))
            value = tab.lookup(table, *at)
            ngspice = spice[(state, p.name)]
            paper = {form: tab.lookup({**table, "values": values}, *at)
                     for form, values in table.get("paper", {}).items()}
            rows.append({"point": p.name, "aggressor_slew_ps": at[0], "ratio": at[1],
                         "table_vdd": value, "ngspice_vdd": ngspice,
                         "error_vdd": value - ngspice,
                         "multiple": noise_multiple(f"{state}/{nz.KIND}/{p.name}", value, ngspice),
                         "paper_vdd": paper})
        at, top = worst([(r["point"], r["multiple"]) for r in rows])
        result["tables"][f"{state}/{nz.KIND}"] = {"points": rows, "worst": top, "at": at}

        # the invariant on the written table, row by row, then on the playback values
        xs, ratios = noise_axes(table)
        breaks = []
        for i, x in enumerate(xs):
            for text in noise_breaks(list(zip(ratios, table["values"][i])), NOISE):
                breaks.append(f"a{x * PS:g}: {text}")
        result["invariants"][f"{state}/table"] = breaks
        rows_of = {}
        for p in points:
            if p.grid is not None:
                rows_of.setdefault(p.aggressor_slew, []).append((p.ratio, spice[(state, p.name)]))
        breaks = []
        for x, pairs in rows_of.items():
            if len(pairs) > 1:
                for text in noise_breaks(pairs, NOISE):
                    breaks.append(f"a{x * PS:g}: {text}")
        result["invariants"][f"{state}/playback"] = breaks
    return result
