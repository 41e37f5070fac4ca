"""Victim delay tables of a cell pair on a study net, from the fitted driver and the closed form."""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.pair import Pair, delay, settled
from acxpi.coupled.search import extreme
from acxpi.driver.stage import load
from acxpi.driver.thevenin import neighbour_peak, prepare
from acxpi.kit.process import process_data
from acxpi.pending import PENDING, pending_keys
from acxpi.spice.runner import workers

PS = 1e12
AGGRESSOR_SLEWS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12)    # rows
VICTIM_SLEWS = (10e-12, 25e-12, 50e-12, 100e-12, 200e-12, 400e-12)                 # columns
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
START_LEVEL = {"rise": "low", "fall": "high"}
END_LEVEL = {"rise": "high", "fall": "low"}
SETTLED = 0.9           # the worst offset range ends as the victim's quiet far end passes this
BUILT = {"inv_8"}       # cells whose pair tables are built in this version
LIST_PREFIX = "acxpi:table"
HOLD_ROUNDS = 10        # count limit of the held line's chord iteration
HOLD_TOLERANCE = 1e-3   # share of the resistance it may still move in the last round


@dataclass(frozen=True)
class Kind:
    alpha: int
    search: str | None      # "max" or "min" over the offset, None at zero offset
    which: str              # the 50 % crossing a delay takes: "first" or "last"


KINDS = {
    "delay_quiet": Kind(0, None, "last"),
    "delay_same": Kind(1, "min", "first"),
    "delay_opposite": Kind(-1, "max", "last"),
    "delay_same_zero_offset": Kind(1, None, "first"),
    "delay_opposite_zero_offset": Kind(-1, None, "last"),
}


def aggressor_edge(edge: str, alpha: int) -> str | None:
    return None if alpha == 0 else (edge if alpha > 0 else OTHER[edge])


def table_key(kit, corner, rc, cell, net, edge, kind) -> str:
    """A table's name on signoff/pending, under acxpi:table."""
    return f"{kit}/{corner}/{rc}/{cell}/{net}/{edge}/{kind}"


@dataclass
class Setup:
    """One cell pair on one net at one kit, corner and RC corner."""
    kit: str
    corner: str
    rc: str
    cell: str
    net: object                 # kit.study.Net
    driver: object              # driver.Driver
    wire: Pi                    # the net's pi; each edge's receiver load in `receiver`
    receiver: dict              # edge at the receiver input -> F
    deck: str = ""
    _thevenin: dict = field(default_factory=dict)

    @classmethod
    def build(cls, kit, corner, rc, cell, net, root="build") -> "Setup":
        record = load(kit, cell, corner, root)
        r, cg, cc = process_data(net, rc, kit).for_net(net)
        # The receiver's input draws its Miller charge only once its output moves, so up
        # to the 50 % point it loads the line with less than its pin capacitance.
        pin = record.report["pincap_half_F"][record.driver.input]
        # one driver simulation per edge over every slew of both axes
        for edge in EDGES:
            prepare(record.driver, edge, sorted({*AGGRESSOR_SLEWS, *VICTIM_SLEWS}))
        return cls(kitmod.kit(kit).name, kitmod.corner(corner).name, rc,
                   kitmod.cell(cell).name, net, record.driver,
                   Pi(r, cg, cc, (pin["rise"] + pin["fall"]) / 2), dict(pin),
                   record.report["deck"])

    def pi(self, edge: str) -> Pi:
        """The net's pi with the receivers' load for a line moving on `edge`."""
        return Pi(self.wire.r, self.wire.cg, self.wire.cc, self.receiver[edge])

    def thevenin(self, edge: str, slew: float):
        key = (edge, slew)
        if key not in self._thevenin:
            self._thevenin[key] = self._settle_hold(edge, slew)
        return self._thevenin[key][0]

    def held(self, edge: str, slew: float) -> float:
        """Resistance of the quiet line beside a driver moving on `edge`: held at the level
        this edge leaves, at the chord of its own bounce."""
        self.thevenin(edge, slew)
        return self._thevenin[(edge, slew)][1]

    def _settle_hold(self, edge: str, slew: float):
        # The held line is pushed a good share of the swing off its rail on a long net,
        # where its small-signal resistance is too stiff, so the chord of the fitted
        # current at the bounce's peak is found together with the source.
        level, pi, v = START_LEVEL[edge], self.pi(edge), self.driver.vdd
        hold = self.driver.hold(level)
        for _ in range(HOLD_ROUNDS):
            th = self.driver.thevenin(edge, slew, pi, net=self.net.name, neighbour=hold)
            peak = neighbour_peak(th.ramp, th.rd, pi, hold) * v
            moved = self.driver.chord(level, peak)
            if abs(moved - hold) <= HOLD_TOLERANCE * hold:
                return self.driver.thevenin(edge, slew, pi, net=self.net.name, neighbour=moved), moved
            hold = moved
        raise CoupledError(f"{self.kit} {self.cell} {edge} slew {slew * PS:g} ps net "
                           f"{self.net.name}: the held line's resistance did not settle in "
                           f"{HOLD_ROUNDS} rounds (last {hold:.1f} ohm)")

    def source(self, edge: str, slew: float, start: float) -> Source:
        """The driver's output edge for an input ramp starting at `start`."""
        th = self.thevenin(edge, slew)
        swing = 1 if edge == "rise" else -1
        begin = start + 0.5 * slew / 0.6 + th.t0
        return Source(Ramp(begin, th.ramp, swing), th.rd,
                      self.driver.hold(START_LEVEL[edge]), self.driver.hold(END_LEVEL[edge]))

    def quiet(self, level: str) -> Source:
        return Source.quiet(self.driver.hold(level))

    def pair(self, edge, victim_slew, alpha, aggressor_slew=0.0, offset=0.0) -> Pair:
        victim = self.source(edge, victim_slew, 0.0)
        other = aggressor_edge(edge, alpha)
        if other is None:
            aggressor = Source.quiet(self.held(edge, victim_slew))
        else:
            aggressor = self.source(other, aggressor_slew, offset)
        return Pair(self.pi(edge), victim, aggressor)

    def delay(self, edge, victim_slew, alpha, aggressor_slew=0.0, offset=0.0, which="last") -> float:
        """Victim input 50 % to the victim's far end at 50 %: the closed form's delay past
        the Thevenin ramp's own 50 % point, plus the driver's intrinsic delay."""
        th = self.thevenin(edge, victim_slew)
        intrinsic = th.t0 + 0.5 * th.ramp
        return delay(self.pair(edge, victim_slew, alpha, aggressor_slew, offset), which) + intrinsic

    def offset_range(self, edge, victim_slew, alpha, aggressor_slew) -> tuple[float, float]:
        """From the aggressor's far-end edge over (90 %) as the victim input starts, to the
        aggressor starting as the victim's quiet far end passes 90 %."""
        other = aggressor_edge(edge, alpha)
        alone = Pair(self.pi(other), self.source(other, aggressor_slew, 0.0),
                     self.quiet(START_LEVEL[edge]))
        lo = -settled(alone, SETTLED)
        hi = settled(self.pair(edge, victim_slew, alpha, aggressor_slew, 0.0), SETTLED)
        return lo, hi

    def point(self, kind: str, edge: str, victim_slew: float, aggressor_slew: float) -> tuple[float, float]:
        """(delay, offset) of one table point."""
        k = KINDS[kind]
        if k.search is None:
            return self.delay(edge, victim_slew, k.alpha, aggressor_slew, 0.0, k.which), 0.0
        lo, hi = self.offset_range(edge, victim_slew, k.alpha, aggressor_slew)
        found = extreme(lambda x: self.delay(edge, victim_slew, k.alpha, aggressor_slew, x, k.which),
                        lo, hi, k.search)
        offset, value = found.extreme
        return value, offset


def compute(setup: Setup, kinds=None, edges=EDGES) -> dict:
    """{edge: {kind: {"values": ps rows, "offsets": ps rows}}} over the two slew axes."""
    out = {}
    for edge in edges:
        out[edge] = {}
        for kind in kinds or KINDS:
            values, offsets = [], []
            for aslew in AGGRESSOR_SLEWS:
                row_v, row_o = [], []
                for vslew in VICTIM_SLEWS:
                    if kind == "delay_quiet" and values:
                        v, o = values[0][len(row_v)] / PS, 0.0     # the quiet delay has no aggressor
                    else:
                        v, o = setup.point(kind, edge, vslew, aslew)
                    row_v.append(v * PS)
                    row_o.append(o * PS)
                values.append(row_v)
                offsets.append(row_o)
            out[edge][kind] = {"values": values, "offsets": offsets}
    return out


def lookup(table: dict, aggressor_slew: float, victim_slew: float) -> float:
    """The table's own bilinear interpolation, in the axes' units; outside the axes refused."""
    xs = np.asarray(table["aggressor_slew"], float)
    ys = np.asarray(table["victim_slew"], float)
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
    """(edge, kind) of the tables that signoff/pending leaves out."""
    keys = pending_keys(path=pending)
    return {(e, k) for e in EDGES for k in KINDS
            if f"{LIST_PREFIX}:" + table_key(setup.kit, setup.corner, setup.rc, setup.cell,
                                             setup.net.name, e, k) in keys}


def _rounded(rows):
    return [[round(x, 3) for x in row] for row in rows]


def document(setup: Setup, tables: dict, study: str, command: str) -> dict:
    th = {e: {f"{s * PS:g}": {"t0_ps": round(t.t0 * PS, 3), "ramp_ps": round(t.ramp * PS, 3),
                             "rd_ohm": round(t.rd, 3), "ceff_fF": round(t.ceff * 1e15, 4),
                             "iterations": t.iterations}
              for s in sorted({*AGGRESSOR_SLEWS, *VICTIM_SLEWS}) for t in [setup.thevenin(e, s)]}
          for e in EDGES}
    net = setup.net
    return {
        "kit": setup.kit, "corner": setup.corner, "rc": setup.rc, "cell": setup.cell,
        "net": {"name": net.name, "layer": net.layer, "width_um": net.width_um,
                "spacing_um": net.spacing_um, "length_um": net.length_um,
                "parallel_um": net.parallel_um},
        "study": study,
        "run": {"command": command, "drive_deck": setup.deck, "form": "matched",
                "offset_search": "15-offset sweep, then 8 golden-section steps"},
        "units": {"slew": "ps, input 20-80 %", "values": "ps, victim input 50 % to victim receiver input 50 %",
                  "offsets": "ps, aggressor input start minus victim input start"},
        "axes": {"aggressor_slew": [s * PS for s in AGGRESSOR_SLEWS],
                 "victim_slew": [s * PS for s in VICTIM_SLEWS]},
        "pi": {"r_ohm": round(setup.wire.r, 4), "cg_fF": round(setup.wire.cg * 1e15, 4),
               "cc_fF": round(setup.wire.cc * 1e15, 4),
               "cl_fF": {e: round(setup.receiver[e] * 1e15, 4) for e in EDGES}},
        "driver": {"hold_ohm": {s: round(setup.driver.hold(s), 3) for s in ("low", "high")},
                   "thevenin": th,
                   "held_line_ohm": {e: {f"{s * PS:g}": round(setup.held(e, s), 3)
                                         for s in sorted({*AGGRESSOR_SLEWS, *VICTIM_SLEWS})}
                                     for e in EDGES}},
        "tables": {e: {k: {"alpha": KINDS[k].alpha, "crossing": KINDS[k].which,
                           "over_offset": KINDS[k].search,
                           "values": _rounded(t["values"]), "offsets": _rounded(t["offsets"])}
                       for k, t in kinds.items()}
                   for e, kinds in tables.items()},
    }


def table_path(root, kit, corner, rc, cell, net) -> Path:
    return Path(root) / "tables" / kit / corner / rc / cell / f"{net}.json"


def read_table(doc: dict, edge: str, kind: str) -> dict:
    """One table of a written document, with its axes, as lookup() takes it."""
    try:
        t = doc["tables"][edge][kind]
        return {"aggressor_slew": doc["axes"]["aggressor_slew"],
                "victim_slew": doc["axes"]["victim_slew"], "values": t["values"],
                "offsets": t["offsets"]}
    except (KeyError, TypeError):
        raise CoupledError(f"table {edge}/{kind}: not in the document") from None


def plot(doc: dict, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    xs = doc["axes"]["aggressor_slew"]
    ys = doc["axes"]["victim_slew"]
    edges = [e for e in doc["tables"] if doc["tables"][e]] or list(doc["tables"])
    fig, axes = plt.subplots(1, len(edges), figsize=(5.5 * len(edges), 4), squeeze=False)
    for ax, edge in zip(axes[0], edges):
        for kind, style in (("delay_opposite", "-"), ("delay_quiet", ":"), ("delay_same", "--")):
            if kind not in doc["tables"][edge]:
                continue
            values = np.asarray(doc["tables"][edge][kind]["values"])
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


def build_table(kit, corner, rc, cell, net, root, study_name, command,
                pending=PENDING) -> tuple[Path, str]:
    """Write one setup's tables and plot; returns the path and the tables left out."""
    setup = Setup.build(kit, corner, rc, cell, net, root)
    out = listed(setup, pending)
    kinds = [k for k in KINDS if any((e, k) not in out for e in EDGES)]
    tables = compute(setup, kinds)
    for edge, kind in out:
        tables.get(edge, {}).pop(kind, None)
    doc = document(setup, tables, study_name, command)
    path = table_path(root, setup.kit, setup.corner, rc, setup.cell, net.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, indent=1) + "\n")
    plot(doc, path.with_suffix(".png"))
    return path, ", ".join(f"{e}/{k}" for e, k in sorted(out)) or "none"


def build_tables(study, root="build", command="acxpi run", log=print) -> list[Path]:
    """Write the delay tables of every built cell of the study, one process per kit, corner,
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
