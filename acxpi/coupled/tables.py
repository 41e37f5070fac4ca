"""Victim delay tables of a cell pair on a study net: the fitted drivers on the coupled
network, with the paper's closed form beside every value."""
from __future__ import annotations

import hashlib
import json
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.bounds import bound
from acxpi.coupled import model as cs
from acxpi.coupled import noise as nz
from acxpi.coupled.circuit import CoupledError, Pi
from acxpi.coupled.network import Wire
from acxpi.coupled.paper import EDGES, KINDS, START_LEVEL, Kind, Paper  # noqa: F401  playback's
from acxpi.coupled.search import EXTREMES, MODEL_SWEEP, STEPS
from acxpi.driver.stage import axis_end, load
from acxpi.pending import PENDING, pending_keys
from acxpi.spice.cache import Cache
from acxpi.spice.runner import workers

PS = 1e12
AGGRESSOR_SLEWS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12)    # rows
VICTIM_SLEWS = (10e-12, 25e-12, 50e-12, 100e-12, 200e-12, 400e-12)                 # columns
OTHER = {"rise": "fall", "fall": "rise"}
BUILT = {"inv_8"}       # cells whose pair tables are built in this version
LIST_PREFIX = "acxpi:table"
# far-end load of the tables' form: the receiver's own surface, fitted to its pin charges
RECEIVER = "surface-fit"
PAPER_FORMS = ("matched", "exact")      # the closed form as built, and with the pi's exact poles
# the table cache is keyed by these sources as well as by the driver and the net
MODEL_CODE = ("coupled/circuit.py", "coupled/network.py", "coupled/integrate.py",
              "coupled/model.py", "coupled/search.py", "coupled/paper.py", "coupled/pair.py",
              "coupled/transfer.py", "coupled/response.py", "coupled/thevenin.py",
              "coupled/tables.py", "driver/__init__.py", "driver/form.py", "bounds.py")
CACHE_VERSION = "tables-5"
REFINE_SHARE = 0.2      # of the bound: a midpoint this far from the bilinear value adds a row or column
# Each group of tables takes its own axes per victim edge. The worst, quiet and best delays
# share theirs, so that the order between them is checked point by point. A zero-offset
# point is one lane where a searched one is about a hundred, so its group may add more.
GROUPS = {"over_offset": ("delay_quiet", "delay_same", "delay_opposite"),
          "zero_offset": ("delay_same_zero_offset", "delay_opposite_zero_offset")}
REFINE_LIMIT = {"over_offset": 16, "zero_offset": 32}   # rows and columns added at most, each way


def aggressor_edge(edge: str, alpha: int) -> str | None:
    # Playback's own rule for the aggressor's input in pair.sp. It must not follow a fault
    # planted in circuit.aggressor_edge, or ngspice would move with the model it judges.
    return None if alpha == 0 else (edge if alpha > 0 else OTHER[edge])


def table_key(kit, corner, rc, cell, net, edge, kind) -> str:
    """A table's name on signoff/pending, under acxpi:table."""
    return f"{kit}/{corner}/{rc}/{cell}/{net}/{edge}/{kind}"


@dataclass
class Setup:
    """One cell pair on one net at one kit, corner and RC corner: the tables' form (`model`)
    and the paper's closed form (`paper`) on the same driver record and process data."""
    kit: str
    corner: str
    rc: str
    cell: str
    net: object                 # kit.study.Net
    record: object              # driver.stage.DriverRecord
    wire: Wire
    model: cs.Model
    sections: list              # the N rule's figures per N tried
    paper: Paper
    root: Path

    @property
    def driver(self):
        return self.record.driver

    @property
    def deck(self) -> str:
        return self.record.report["deck"]

    @classmethod
    def build(cls, kit, corner, rc, cell, net, root="build") -> "Setup":
        k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
        record = load(k, c, cn, root)
        wire = Wire.of(net, rc, k)
        where = f"{k.name} {c.name} {cn.name} {rc} net {net.name}"
        key = _key(record, wire, net, "sections")
        tried = _cached(root, key, lambda: [
            [n, figures] for n, figures in
            cs.build_model(record, wire, net, RECEIVER, where=where)[1]])
        count = _chosen(tried)
        model, _ = cs.build_model(record, wire, net, RECEIVER, sections=count, where=where)
        # The paper's form as built: the receiver's charge up to its own 50 % point.
        pin = record.report["pincap_half_F"][record.driver.input]
        paper = Paper(record.driver, Pi(wire.r, wire.cg, wire.cc, (pin["rise"] + pin["fall"]) / 2),
                      dict(pin), net.name)
        return cls(k.name, cn.name, rc, c.name, net, record, wire, model, tried, paper, Path(root))

    def points(self, items) -> list[tuple[float, float]]:
        """(delay, offset) in s of (kind, edge, victim slew, aggressor slew) items by the
        tables' form, all in one batch."""
        return cs.evaluate(self.model, [cs.point(e, k, v, a) for k, e, v, a in items])

    def point(self, kind: str, edge: str, victim_slew: float, aggressor_slew: float) -> tuple[float, float]:
        return self.points([(kind, edge, victim_slew, aggressor_slew)])[0]


class Progress:
    """One line a stage of a setup's build: the stage, its points and the time so far."""

    def __init__(self, label: str, log=None):
        self.label, self.log, self.start = label, log, time.monotonic()

    def __call__(self, stage: str, points: int | None = None) -> None:
        if self.log is None:
            return
        count = "" if points is None else f", {points} points"
        self.log(f"{self.label}: {stage}{count}, {time.monotonic() - self.start:.0f} s")


def _chosen(tried) -> int:
    """N of the rule: the first N whose doubling moved every figure by under the share."""
    for (n, figures), (_, finer) in zip(tried, tried[1:]):
        if cs.close_enough(figures, finer):
            return n
    raise CoupledError(f"sections: no N settled within {tried[-1][0]}")


def _key(record, wire: Wire, net, what: str) -> str:
    h = hashlib.sha256()
    h.update(f"{CACHE_VERSION}\0{what}\0".encode())
    h.update(json.dumps({"driver": record.driver.to_json(), "report": record.report,
                         "wire": [wire.r, wire.cg, wire.cc, wire.parallel],
                         "net": repr(net), "receiver": RECEIVER,
                         "axes": [AGGRESSOR_SLEWS, VICTIM_SLEWS]}, sort_keys=True).encode())
    base = Path(__file__).resolve().parents[1]
    for name in MODEL_CODE:
        h.update(b"\0" + name.encode() + b"\0" + (base / name).read_bytes())
    return f"{what}-{h.hexdigest()}"


def _cached(root, key: str, make, hit=None):
    """A computed value kept in <root>/cache beside the ngspice results, so that a rerun on
    the same driver, net and code gives the same bytes without integrating again; `hit`
    is called when the value came from the cache."""
    cache = Cache(Path(root) / "cache")
    value = cache.get(key)
    if value is None:
        value = make()
        cache.put(key, value)
        value = cache.get(key)
    elif hit is not None:
        hit()
    return value


class _Values:
    """Model (delay, offset) per (edge, kind, aggressor slew, victim slew), s, filled in
    batches; the quiet delay has no aggressor."""

    def __init__(self, setup, progress):
        self.setup, self.found, self.progress, self.rounds = setup, {}, progress, 0

    @staticmethod
    def key(edge, kind, x, y):
        return (edge, kind, None if kind == "delay_quiet" else x, y)

    def need(self, items) -> None:
        todo = sorted({self.key(*item) for item in items} - set(self.found),
                      key=lambda k: (k[0], k[1], k[2] or 0.0, k[3]))
        if todo:
            points = [(kind, edge, y, x or 0.0) for edge, kind, x, y in todo]
            self.found.update(zip(todo, self.setup.points(points)))
            self.rounds += 1
            self.progress(f"delay tables, grid round {self.rounds}", len(points))

    def __call__(self, edge, kind, x, y):
        return self.found[self.key(edge, kind, x, y)]


def _candidates(edge, kinds, xs, ys, rows: bool, columns: bool):
    """Midpoints of every interval on every grid line of the other axis: (way, middle,
    point, low, high), each point (edge, kind, x, y), low and high the interval's ends."""
    out = []
    if rows:
        for a, b in zip(xs, xs[1:]):
            for y in ys:
                out += [("row", (a + b) / 2, (edge, kind, (a + b) / 2, y),
                         (edge, kind, a, y), (edge, kind, b, y))
                        for kind in kinds if kind != "delay_quiet"]
    if columns:
        for a, b in zip(ys, ys[1:]):
            for x in xs:
                out += [("column", (a + b) / 2, (edge, kind, x, (a + b) / 2),
                         (edge, kind, x, a), (edge, kind, x, b)) for kind in kinds]
    return out


def _intervals(values, edge, kinds, xs, ys, rows: bool, columns: bool) -> dict:
    """{(way, middle): {kind: (ratio, point, model ps, bilinear ps)}}: every interval of the
    axes with each table's worst grid line there; `values` must hold the points of
    _candidates()."""
    found: dict = {}
    for way, middle, point, low, high in _candidates(edge, kinds, xs, ys, rows, columns):
        model = values(*point)[0] * PS
        linear = (values(*low)[0] + values(*high)[0]) / 2 * PS
        if not (np.isfinite(model) and np.isfinite(linear)):
            raise CoupledError(f"grid: {point[0]}/{point[1]} at aggressor "
                               f"{point[2] * PS:g} ps, victim {point[3] * PS:g} ps: "
                               f"model {model!r}, bilinear {linear!r}")
        ratio = abs(model - linear) / bound(model)
        tables = found.setdefault((way, middle), {})
        if ratio > tables.get(point[1], (-1.0,))[0]:
            tables[point[1]] = (ratio, point, model, linear)
    return found


def _entry(way, middle, ratio, point, model, linear) -> dict:
    """An interval's record: the middle of a row (aggressor slew) or column (victim slew)
    with the grid line it was found on."""
    return {"way": way, "slew_ps": round(middle * PS, 4), "ratio": round(ratio, 4),
            "table": point[1], "at_ps": round((point[2] if way == "column" else point[3]) * PS, 4),
            "model_ps": round(model, 3), "bilinear_ps": round(linear, 3)}


def refine_axes(values, edges, kinds, xs, ys, limit=REFINE_LIMIT["over_offset"],
                share=REFINE_SHARE):
    """Each victim edge's axes after the grid rule: a row or column is added at the middle
    of an interval where the model there differs from the bilinear value of the edge's
    tables by more than `share` of the bound, the worst first, at most `limit` each way.
    `values` gives (delay, offset) in s per (edge, kind, aggressor slew, victim slew) and
    takes every edge's points of a round in one batch through its need(). Once a count is
    spent, every interval of the final axes is checked again and each table's intervals
    still over the share are recorded. Returns {edge: (xs, ys, record)}."""
    axes = {edge: (list(xs), list(ys)) for edge in edges}
    added = {edge: {"row": [], "column": []} for edge in edges}
    open_edges = list(edges)
    while open_edges:
        candidates, grid, room = {}, [], {}
        for edge in open_edges:
            ex, ey = axes[edge]
            room[edge] = {way: len(added[edge][way]) < limit for way in ("row", "column")}
            candidates[edge] = _candidates(edge, kinds, ex, ey, room[edge]["row"],
                                           room[edge]["column"])
            grid += [(edge, kind, x, y) for kind in kinds for x in ex for y in ey]
        values.need(grid + [c[2] for edge in open_edges for c in candidates[edge]])

        for edge in list(open_edges):
            ex, ey = axes[edge]
            found = _intervals(values, edge, kinds, ex, ey, room[edge]["row"], room[edge]["column"])
            worst = {interval: max(tables.values(), key=lambda item: item[0])
                     for interval, tables in found.items()}
            over = sorted(((r, way, m, point, model, linear)
                           for (way, m), (r, point, model, linear) in worst.items() if r > share),
                          key=lambda item: (-item[0], item[1], item[2]))
            chosen = {"row": [], "column": []}
            for ratio, way, middle, point, model, linear in over:
                if len(added[edge][way]) + len(chosen[way]) < limit:
                    chosen[way].append(middle)
                    added[edge][way].append(_entry(way, middle, ratio, point, model, linear))
            if not chosen["row"] and not chosen["column"]:
                open_edges.remove(edge)
                continue
            axes[edge] = (sorted(ex + chosen["row"]), sorted(ey + chosen["column"]))

    # a spent count left its way's later intervals unchecked: check the final axes once
    spent = {edge: [way for way in ("row", "column") if len(added[edge][way]) >= limit]
             for edge in edges}
    final = {edge: _candidates(edge, kinds, *axes[edge], "row" in spent[edge],
                               "column" in spent[edge]) for edge in edges}
    values.need([c[2] for edge in edges for c in final[edge]])
    left = {}
    for edge in edges:
        found = _intervals(values, edge, kinds, *axes[edge], "row" in spent[edge],
                           "column" in spent[edge]) if spent[edge] else {}
        left[edge] = sorted((_entry(way, middle, *item)
                             for (way, middle), tables in found.items()
                             for item in tables.values() if item[0] > share),
                            key=lambda e: (e["table"], -e["ratio"], e["way"], e["slew_ps"]))
    return {edge: (*axes[edge], {"rows_added": added[edge]["row"],
                                 "columns_added": added[edge]["column"],
                                 "count_spent": spent[edge],
                                 "left_over_share": left[edge]})
            for edge in edges}


def left_over(refinement: dict, edge: str, kind: str) -> list[dict]:
    """The intervals of one table that its group's grid left over the share; `refinement`
    is a document's record of every edge and group."""
    try:
        record = refinement[edge][group_of(kind)]
        return [e for e in record["left_over_share"] if e["table"] == kind]
    except (KeyError, TypeError, StopIteration):
        raise CoupledError(f"table {edge}/{kind}: no grid record in the document") from None


def group_of(kind: str) -> str:
    return next(group for group, kinds in GROUPS.items() if kind in kinds)


def _axis(slews) -> list[float]:
    """Axis values in ps as the tables keep them, to 0.1 fs."""
    return [round(x * PS, 4) for x in slews]


def _table(values, edge, kind, xs, ys):
    return {"aggressor_slew": _axis(xs), "victim_slew": _axis(ys),
            "values": [[values(edge, kind, x, y)[0] * PS for y in ys] for x in xs],
            "offsets": [[values(edge, kind, x, y)[1] * PS for y in ys] for x in xs]}


def noise_axes(setup: Setup) -> tuple[list[float], list[float]]:
    """(aggressor slews s, Cc/Cg ratios) of a setup's noise tables."""
    return list(AGGRESSOR_SLEWS), nz.ratio_axis(setup.wire.cc / setup.wire.cg)


def compute_noise(setup: Setup, progress=None) -> dict:
    """{state: noise table} (coupled.noise.compute) of a setup, kept in the cache; the key
    holds the noise module and the ratio axis beside the tables' own."""
    progress = progress or Progress("")
    slews, ratios = noise_axes(setup)
    h = hashlib.sha256(_key(setup.record, setup.wire, setup.net, "noise").encode())
    h.update(Path(nz.__file__).read_bytes())
    h.update(json.dumps([ratios, nz.PAPER_FORMS]).encode())

    def make():
        found = nz.compute(setup, slews, ratios)
        progress("noise tables and their paper column", len(nz.STATES) * len(slews) * len(ratios))
        return found

    return _cached(setup.root, f"noise-{h.hexdigest()}", make,
                   hit=lambda: progress("noise tables from the cache"))


def compute(setup: Setup, kinds=None, edges=EDGES, progress=None) -> dict:
    """{edge: {kind: {"aggressor_slew", "victim_slew", "values", "offsets", "paper": {form:
    {"values", "offsets"}}}, "refinement": {...}}} in ps: the tables' form on the refined
    axes of each victim edge, and the paper's closed form beside it. Kept in the cache per
    setup."""
    kinds = list(kinds or KINDS)
    edges = list(edges)
    progress = progress or Progress("")
    key = _key(setup.record, setup.wire, setup.net, "tables")
    every = _cached(setup.root, key, lambda: _compute(setup, progress),
                    hit=lambda: progress("delay tables from the cache"))
    return {edge: {**{kind: every[edge][kind] for kind in kinds},
                   "refinement": every[edge]["refinement"]} for edge in edges}


def _compute(setup: Setup, progress) -> dict:
    values = _Values(setup, progress)
    tables = {edge: {"refinement": {}} for edge in EDGES}
    for group, kinds in GROUPS.items():
        refined = refine_axes(values, EDGES, kinds, AGGRESSOR_SLEWS, VICTIM_SLEWS,
                              limit=REFINE_LIMIT[group])
        for edge, (xs, ys, record) in refined.items():
            tables[edge].update({kind: _table(values, edge, kind, xs, ys) for kind in kinds})
            tables[edge]["refinement"][group] = record

    slews = {s / PS for edge in EDGES for t in tables[edge].values()
             if "values" in t for s in (*t["aggressor_slew"], *t["victim_slew"])}
    setup.paper.prepare(slews)
    progress(f"paper column, {len(slews) * len(EDGES)} Thevenin sources")
    for form in PAPER_FORMS:
        paper = setup.paper.with_form(form)
        for edge in EDGES:
            for kind in KINDS:
                t = tables[edge][kind]
                found = [[paper.point(kind, edge, y / PS, x / PS) for y in t["victim_slew"]]
                         for x in t["aggressor_slew"]]
                t.setdefault("paper", {})[form] = {
                    "values": [[v * PS for v, _ in row] for row in found],
                    "offsets": [[o * PS for _, o in row] for row in found]}
        progress(f"paper column, {form} poles", sum(
            len(t["values"]) * len(t["values"][0]) for edge in EDGES for kind in KINDS
            for t in [tables[edge][kind]]))
    return tables


def second_axis(table: dict) -> str:
    """The name of a table's columns: victim slew for a delay table, Cc/Cg for noise."""
    found = [name for name in ("victim_slew", "ratio") if name in table]
    if len(found) != 1:
        raise CoupledError(f"table: columns {found or 'missing'}, not one of victim_slew and ratio")
    return found[0]


def lookup(table: dict, aggressor_slew: float, victim_slew: float) -> float:
    """The table's own bilinear interpolation, in the axes' units; outside the axes refused.
    The second coordinate is the victim slew of a delay table or the ratio of a noise one."""
    xs = np.asarray(table["aggressor_slew"], float)
    ys = np.asarray(table[second_axis(table)], float)
    v = np.asarray(table["values"], float)
    if v.shape != (len(xs), len(ys)) or not np.all(np.isfinite(v)):
        raise CoupledError(f"lookup: garbled table of shape {v.shape} on axes {len(xs)} x {len(ys)}")
    if not (xs[0] <= aggressor_slew <= xs[-1] and ys[0] <= victim_slew <= ys[-1]):
        raise CoupledError(f"lookup: ({aggressor_slew:g}, {victim_slew:g}) outside the table")
    i = int(np.clip(np.searchsorted(xs, aggressor_slew) - 1, 0, len(xs) - 2))
    j = int(np.clip(np.searchsorted(ys, victim_slew) - 1, 0, len(ys) - 2))
    fx = (aggressor_slew - xs[i]) / (xs[i + 1] - xs[i])
    fy = (victim_slew - ys[j]) / (ys[j + 1] - ys[j])
    return float(v[i, j] * (1 - fx) * (1 - fy) + v[i + 1, j] * fx * (1 - fy)
                 + v[i, j + 1] * (1 - fx) * fy + v[i + 1, j + 1] * fx * fy)


def listed(setup: Setup, pending=PENDING) -> set[tuple[str, str]]:
    """(edge, kind) of the delay tables and (state, noise_peak) of the noise tables that
    signoff/pending leaves out."""
    keys = pending_keys(path=pending)
    names = [(e, k) for e in EDGES for k in KINDS] + [(s, nz.KIND) for s in nz.STATES]
    return {(e, k) for e, k in names
            if f"{LIST_PREFIX}:" + table_key(setup.kit, setup.corner, setup.rc, setup.cell,
                                             setup.net.name, e, k) in keys}


def _rounded(rows, digits: int = 3):
    return [[round(x, digits) for x in row] for row in rows]


def drive_limit(record, wire: Wire) -> dict:
    """The net's load on the driver against the cell's max_capacitance: the wire's cg + cc
    and the receiver's measured pin capacitance (mean of both edges), as Liberty's
    total_output_net_capacitance counts it."""
    pin = record.report["pincap_F"][record.driver.input]
    load = wire.cg + wire.cc + (pin["rise"] + pin["fall"]) / 2
    limit = axis_end(record.report)
    return {"net_load_fF": round(load * 1e15, 4), "max_capacitance_fF": round(limit * 1e15, 4),
            "past_max_capacitance": bool(load > limit)}


def document(setup: Setup, tables: dict, study: str, command: str, noise: dict | None = None) -> dict:
    """The written record of a setup: its delay tables per victim edge and, when given, its
    noise tables per victim state, with their axes, paper values, network and run."""
    slews = sorted({x / PS for e, kinds in tables.items() for k, t in kinds.items()
                    if k != "refinement" for x in (*t["aggressor_slew"], *t["victim_slew"])}
                   | {*AGGRESSOR_SLEWS, *VICTIM_SLEWS})
    paper = setup.paper
    paper.prepare(slews)
    th = {e: {f"{s * PS:g}": {"t0_ps": round(t.t0 * PS, 3), "ramp_ps": round(t.ramp * PS, 3),
                             "rd_ohm": round(t.rd, 3), "ceff_fF": round(t.ceff * 1e15, 4),
                             "iterations": t.iterations,
                             "output_slew_ps": round(t.slew * PS, 3),
                             "zero_length_ramp": t.clamped,
                             "on_clamp_edge": t.on_clamp}
              for s in slews for t in [paper.thevenin(e, s)]}
          for e in EDGES}
    net, model = setup.net, setup.model
    fit = model.receiver if isinstance(model.receiver, cs.ReceiverFit) else None
    loads = (None if fit else model.receiver[1] if isinstance(model.receiver, tuple)
             else model.receiver)
    return {
        "kit": setup.kit, "corner": setup.corner, "rc": setup.rc, "cell": setup.cell,
        "net": {"name": net.name, "layer": net.layer, "width_um": net.width_um,
                "spacing_um": net.spacing_um, "length_um": net.length_um,
                "parallel_um": net.parallel_um},
        "study": study,
        "run": {"command": command, "drive_deck": setup.deck, "simulator": setup.record.report["simulator"],
                "form": "current-source: fitted driver surfaces on the coupled network",
                "offset_search": (f"{MODEL_SWEEP}-offset scan of the overlap, then up to {STEPS} "
                                  f"golden-section steps around each of up to {EXTREMES} "
                                  f"local extremes within max(5 % of the best, 2 ps)"),
                "grid": (f"a row or column at an interval's middle where the model differs "
                         f"from the bilinear value by more than {REFINE_SHARE:g} of the bound, "
                         f"per victim edge and group of tables ("
                         + ", ".join(f"{group}: {', '.join(kinds)}, at most "
                                     f"{REFINE_LIMIT[group]} each way"
                                     for group, kinds in GROUPS.items()) + ")"),
                "noise": ("the quiet victim's surface with its input held, the aggressor's "
                          "with its input ramp, on the same N sections with cc scaled to each "
                          "ratio; the paper's closed form with the victim behind hold(), in "
                          "its truncated, matched and exact-pole forms; no grid refinement")},
        "units": {"slew": "ps, input 20-80 %",
                  "values": "ps, victim input 50 % to victim receiver input 50 %",
                  "offsets": "ps, aggressor input start minus victim input start",
                  "noise": "share of VDD, the quiet victim's far end off its rest level",
                  "ratio": "Cc/Cg, cc scaled at the net's r and cg"},
        "base_axes": {"aggressor_slew": [s * PS for s in AGGRESSOR_SLEWS],
                      "victim_slew": [s * PS for s in VICTIM_SLEWS]},
        "refinement": {e: kinds["refinement"] for e, kinds in tables.items()},
        "network": {"r_ohm": round(setup.wire.r, 4), "cg_fF": round(setup.wire.cg * 1e15, 4),
                    "cc_fF": round(setup.wire.cc * 1e15, 4), "parallel": setup.wire.parallel,
                    "sections": model.sections, "step_ps": model.step * PS,
                    "receiver": RECEIVER,
                    **({"receiver_fF": {e: round(loads[e] * 1e15, 4) for e in EDGES}}
                       if loads else {}),
                    **({"receiver_fit": {
                        "miller_scale": round(fit.scale, 6),
                        "ground_below_half_fF": round(fit.below * 1e15, 4),
                        "ground_above_half_fF": round(fit.above * 1e15, 4),
                        "whole_swing_fF": {e: {"measured": round(m * 1e15, 4),
                                               "fitted": round(f * 1e15, 4)}
                                           for e, (m, f) in fit.whole.items()},
                        "slews_ps": [round(s * PS, 3) for s in fit.slews],
                        "measured_fF": {e: [round(q * 1e15, 4) for q in fit.measured[e]]
                                        for e in EDGES},
                        "fitted_fF": {e: [round(q * 1e15, 4) for q in fit.fitted[e]]
                                      for e in EDGES}}} if fit else {}),
                    "driver_fixed_fF": round(model.near * 1e15, 4),
                    "section_rule": [{"sections": n,
                                      "quiet_rise_ps": round(f[0] * PS, 4),
                                      "quiet_fall_ps": round(f[1] * PS, 4),
                                      "noise_low_vdd": round(f[2], 6),
                                      "noise_high_vdd": round(f[3], 6)}
                                     for n, f in setup.sections]},
        "driver": {"form": setup.driver.surface.form,
                   "hold_ohm": {s: round(setup.driver.hold(s), 3) for s in ("low", "high")}},
        "drive_limit": drive_limit(setup.record, setup.wire),
        "paper": {"forms": list(PAPER_FORMS),
                  "pi": {"r_ohm": round(paper.wire.r, 4), "cg_fF": round(paper.wire.cg * 1e15, 4),
                         "cc_fF": round(paper.wire.cc * 1e15, 4),
                         "cl_fF": {e: round(paper.receiver[e] * 1e15, 4) for e in EDGES}},
                  "thevenin": th,
                  "zero_length_ramps": [{k: (round(v, 3) if isinstance(v, float) else v)
                                         for k, v in z._asdict().items()}
                                        for z in paper.zero_ramps(slews)],
                  "held_line_ohm": {e: {f"{s * PS:g}": round(paper.held(e, s), 3) for s in slews}
                                    for e in EDGES}},
        "tables": {e: {k: {"alpha": KINDS[k].alpha, "crossing": KINDS[k].which,
                           "over_offset": KINDS[k].search,
                           "aggressor_slew": t["aggressor_slew"],
                           "victim_slew": t["victim_slew"],
                           "values": _rounded(t["values"]), "offsets": _rounded(t["offsets"]),
                           "paper": {f: {"values": _rounded(t["paper"][f]["values"]),
                                         "offsets": _rounded(t["paper"][f]["offsets"])}
                                     for f in PAPER_FORMS}}
                       for k, t in kinds.items() if k != "refinement"}
                   for e, kinds in tables.items()},
        "noise": {state: {"aggressor_edge": nz.STATES[state], "victim_held": state,
                          "drawn_ratio": round(setup.wire.cc / setup.wire.cg, 6),
                          "aggressor_slew": t["aggressor_slew"], "ratio": t["ratio"],
                          "values": _rounded(t["values"], 6),
                          "paper": {f: {"values": _rounded(t["paper"][f]["values"], 6)}
                                    for f in nz.PAPER_FORMS}}
                  for state, t in (noise or {}).items()},
    }


def table_path(root, kit, corner, rc, cell, net) -> Path:
    return Path(root) / "tables" / kit / corner / rc / cell / f"{net}.json"


def read_table(doc: dict, edge: str, kind: str) -> dict:
    """One table of a written document, with its axes, as lookup() takes it."""
    try:
        t = doc["tables"][edge][kind]
        return {"aggressor_slew": t["aggressor_slew"],
                "victim_slew": t["victim_slew"], "values": t["values"],
                "offsets": t["offsets"],
                "paper": {form: t["paper"][form]["values"] for form in PAPER_FORMS}}
    except (KeyError, TypeError):
        raise CoupledError(f"table {edge}/{kind}: not in the document") from None


def read_noise(doc: dict, state: str) -> dict:
    """One noise table of a written document, as lookup() takes it."""
    try:
        t = doc["noise"][state]
        return {"aggressor_slew": t["aggressor_slew"], "ratio": t["ratio"],
                "values": t["values"],
                "paper": {form: t["paper"][form]["values"] for form in nz.PAPER_FORMS}}
    except (KeyError, TypeError):
        raise CoupledError(f"table {state}/{nz.KIND}: not in the document") from None


def plot(doc: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = [e for e in doc["tables"] if doc["tables"][e]] or list(doc["tables"])
    fig, axes = plt.subplots(1, len(edges), figsize=(5.5 * len(edges), 4), squeeze=False)
    for ax, edge in zip(axes[0], edges):
        for kind, style in (("delay_opposite", "-"), ("delay_quiet", ":"), ("delay_same", "--")):
            if kind not in doc["tables"][edge]:
                continue
            table = doc["tables"][edge][kind]
            xs, ys = table["aggressor_slew"], table["victim_slew"]
            values = np.asarray(table["values"])
            for j in (0, len(ys) - 1):
                ax.plot(xs, values[:, j], style, marker=".",
                        label=f"{kind.replace('delay_', '')}, victim {ys[j]:g} ps")
        ax.set_xscale("log")
        ax.set_xlabel("aggressor input slew (ps)")
        ax.set_ylabel("victim delay (ps)")
        ax.set_title(f"{doc['kit']} {doc['cell']} {doc['net']['name']}: victim {edge}")
        ax.grid(True, which="both", alpha=0.3)
        if ax.get_lines():
            ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_noise(doc: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    states = list(doc.get("noise", {}))
    if not states:
        return
    fig, axes = plt.subplots(1, len(states), figsize=(5.5 * len(states), 4), squeeze=False)
    for ax, state in zip(axes[0], states):
        table = doc["noise"][state]
        xs, ratios = table["aggressor_slew"], table["ratio"]
        values = np.asarray(table["values"])
        paper = np.asarray(table["paper"][nz.PAPER_FORMS[0]]["values"])
        for i in (0, len(xs) // 2, len(xs) - 1):
            line, = ax.plot(ratios, values[i], "-", marker=".", label=f"aggressor {xs[i]:g} ps")
            ax.plot(ratios, paper[i], ":", color=line.get_color())
        ax.axvline(table["drawn_ratio"], color="grey", lw=0.8)
        ax.set_xlabel("Cc/Cg (dotted: the paper's truncated form; grey: drawn)")
        ax.set_ylabel("peak noise (share of VDD)")
        ax.set_title(f"{doc['kit']} {doc['cell']} {doc['net']['name']}: victim held {state}, "
                     f"aggressor {table['aggressor_edge']}")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def build_table(kit, corner, rc, cell, net, root, study_name, command,
                pending=PENDING) -> tuple[Path, str]:
    """Write one setup's tables and plot; returns the path and the tables left out."""
    progress = Progress(f"{kit} {cell} {corner} {rc} {net.name}", _print)
    setup = Setup.build(kit, corner, rc, cell, net, root)
    progress(f"network of N = {setup.model.sections} sections a line")
    out = listed(setup, pending)
    tables = compute(setup, progress=progress)
    noise = compute_noise(setup, progress)
    for edge, kind in out:
        if kind == nz.KIND:
            noise.pop(edge, None)
        else:
            tables.get(edge, {}).pop(kind, None)
    doc = document(setup, tables, study_name, command, noise)
    path = table_path(root, setup.kit, setup.corner, rc, setup.cell, net.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, indent=1) + "\n")
    plot(doc, path.with_suffix(".png"))
    plot_noise(doc, path.with_name(f"{net.name}.noise.png"))
    progress("written with its plots")
    return path, ", ".join(f"{e}/{k}" for e, k in sorted(out)) or "none"


def _print(line: str) -> None:
    print(line, flush=True)


def build_tables(study, root="build", command="acxpi run", log=print) -> list[Path]:
    """Write the delay and noise tables of every built cell of the study, one process per kit, corner,
    RC corner and net; a table that signoff/pending names is left out."""
    jobs = [(k, cn, rc, c, net) for k in study.kits for c in study.cells if c in BUILT
            for cn in study.corners for rc in study.rc for net in study.nets]
    if not jobs:
        return []
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        futures = [ex.submit(build_table, *job, root, study.path.name, command) for job in jobs]
        done = [f.result() for f in futures]
    for path, left in done:
        log(f"wrote {path} (left out by signoff/pending: {left})")
    return [path for path, _ in done]
