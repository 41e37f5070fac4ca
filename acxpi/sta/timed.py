from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.coupled import tables as tab
from acxpi.driver.measure import arc_names
from acxpi.pending import PENDING, pending_keys
from acxpi.verify.liberty_point import written_tables
from acxpi.verify.judge import VerifyError

from . import crosstalk as xt
from .path import LIMIT, path_error, run_name, spice_path, worst_paths
from .run import EDGES, StaError, time_pair, time_sdf

PREFIX = "acxpi:sta:timed-path"
CHECKS = ("min", "typ", "max", "spef")
# the ngspice run each check is judged on, and the crossing that both its table and the
# path take; max is judged on ngspice's own worst over the offset, and its run at the
# model's worst offset checks the split
RUN = {"min": "best", "typ": "quiet", "max": "worst", "spef": "grounded"}
CROSSING = {**{sense: tab.KINDS[kind].which for sense, kind in xt.KIND.items()}, "spef": "last"}
TYP_SPREAD = 0.002       # ps, the report's digits; the typ copy's min and max path must agree


@dataclass
class Row:
    kit: str
    net: str
    edge: str                    # victim input edge
    check: str                   # min, typ, max or spef
    sta: float | None            # ps, OpenSTA's arrival, or the sum of a triple the list leaves out
    spice: float | None          # ps, ngspice of the same path
    error: float | None          # (OpenSTA - ngspice) / ngspice
    listed: bool                 # signoff/pending leaves it out
    reason: str = ""             # why it has no OpenSTA value

    @property
    def key(self) -> str:
        return item_key(self.kit, self.net, self.edge, self.check)

    @property
    def miss(self) -> bool:
        return self.error is not None and abs(self.error) > LIMIT


def item_key(kit: str, net: str, edge: str, check: str) -> str:
    return f"{PREFIX}/{kit}/{net}/{edge}/{check}"


def input_edge(cell, line_edge: str) -> str:
    """The victim input edge that gives the line this edge."""
    _, _, up, _ = arc_names(kitmod.cell(cell))
    return "rise" if line_edge == up else "fall"


def expected_unannotated(cell, left: dict) -> set[tuple[str, str]]:
    """Arcs of the crosstalk SDF that OpenSTA counts unannotated: every arc of a line
    whose triples have an empty place."""
    if not left:
        return set()
    inp, out, _, _ = arc_names(kitmod.cell(cell))
    arcs = set()
    for line in spef.LINES:
        driver, receiver = spef.instance(line, "driver"), spef.instance(line, "receiver")
        arcs |= {(f"{driver}/{inp}", f"{driver}/{out}"), (f"{driver}/{out}", f"{receiver}/{inp}"),
                 (f"{receiver}/{inp}", f"{receiver}/{out}")}
    return arcs


def typ_arrival(session: dict, label: str) -> dict:
    """The typ copy's arrival per input edge; its min and max paths must agree."""
    for edge in EDGES:
        low, high = session["min"][edge], session["max"][edge]
        if abs(low - high) > TYP_SPREAD:
            raise StaError(f"{label}: min {low:.3f} ps and max {high:.3f} ps differ where "
                           f"every triple is typ")
    return session["max"]


def crosstalk_sdf(kit, cell, corner, net: kitmod.Net, rc: str, slew: float, root,
                  folder: Path, pending=PENDING,
                  command: str = "acxpi.sta.timed") -> tuple[Path, Path, dict, dict]:
    """Write the crosstalk SDF and its typ copy into folder; (SDF, typ copy, delays per
    line edge and sense, senses left out with their reasons). A timed-path item on
    signoff/pending leaves its triple out as a table on it does."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    doc = xt.read_document(root, k.name, cn.name, rc, c.name, net.name)
    setup = tab.Setup.build(k.name, cn.name, rc, c.name, net, root)
    try:
        liberty = written_tables(k, c, cn, root)
    except VerifyError as error:
        raise StaError(str(error)) from None
    found, left = xt.delays(setup, doc, liberty, slew)
    keys = pending_keys(path=pending)
    for line_edge in list(found):
        for sense in list(found[line_edge]):
            key = item_key(k.name, net.name, input_edge(c, line_edge), sense)
            if key in keys:
                left[(line_edge, sense)] = f"{key} stands on signoff/pending"
    written = {edge: {s: d for s, d in senses.items() if (edge, s) not in left}
               for edge, senses in found.items()}
    folder.mkdir(parents=True, exist_ok=True)
    sdf = folder / "crosstalk.sdf"
    sdf.write_text(xt.sdf_text(k, c, net, written, left, slew, (f"Written by {command}",)))
    typ = folder / "crosstalk_typ.sdf"
    typ.write_text(xt.typ_copy(sdf.read_text()))
    return sdf, typ, found, left


def timed_path(kit, cell, corner, net: kitmod.Net, rc: str, slew: float, root,
               folder: Path | str, pending=PENDING, log: Callable = lambda *_: None,
               command: str = "acxpi.sta.timed") -> dict:
    """Every check of the victim path of one kit and net: the rows, the delays behind the
    crosstalk SDF and the ngspice runs."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    folder = Path(folder)
    label = f"{k.name} {c.name} {net.name}"
    lib = Path(root) / "lib" / k.name / f"{cn.name}.lib"
    timing = time_pair(folder / "sta", lib, k, c, net, rc, slew)
    sdf, typ, found, left = crosstalk_sdf(k, c, cn, net, rc, slew, root, folder / "sta", pending,
                                          command)
    expected = expected_unannotated(c, left)
    arrival = {"spef": timing["spef"]}
    crosstalk = time_sdf(folder / "sta", lib, sdf, f"{label} crosstalk SDF", expected)
    arrival["min"], arrival["max"] = crosstalk["min"], crosstalk["max"]
    typ_left = {key: reason for key, reason in left.items() if key[1] == "typ"}
    quiet = time_sdf(folder / "sta", lib, typ, f"{label} crosstalk SDF, typ",
                     expected_unannotated(c, typ_left))
    arrival["typ"] = typ_arrival(quiet, f"{label} crosstalk SDF, typ")

    offsets = {(input_edge(c, line_edge), RUN[sense]): d.offset / xt.PS
               for line_edge, senses in found.items() for sense, d in senses.items()
               if sense != "typ"}
    spice = spice_path(k, c, cn, net, rc, slew, offsets, folder / "spice", log=log)
    worst = worst_paths(k, c, cn, net, rc, slew, folder / "spice", log=log)
    keys = pending_keys(path=pending)
    rows = []
    for edge in EDGES:
        line_edge = next(e for e in xt.LINE_EDGES if input_edge(c, e) == edge)
        for check in CHECKS:
            if check == xt.PATH_SENSE:
                reference = worst[edge]["path_last"]
            else:
                reference = spice.get(run_name(RUN[check], edge), {}).get(f"path_{CROSSING[check]}")
            reason = left.get((line_edge, check), "") if check != "spef" else ""
            listed = item_key(k.name, net.name, edge, check) in keys
            value = judged_value(arrival[check][edge], found.get(line_edge, {}).get(check),
                                 bool(reason), listed)
            error = None if value is None or reference is None else path_error(value, reference)
            rows.append(Row(k.name, net.name, edge, check, value, reference, error, listed,
                            reason))
    return {"rows": rows, "delays": found, "left": left, "spice": spice, "worst": worst,
            "sdf": sdf, "typ": typ, "arrival": arrival}


def judged_value(arrival: float, delay, left_out: bool, listed: bool) -> float | None:
    """The value a check is judged on: OpenSTA's arrival on the SDF as written, which takes
    OpenSTA's own delay for the empty place of a triple whose table is not written; for a
    triple that the list leaves out, its own sum, which OpenSTA would report once it is
    written (None when its table is not written either)."""
    if left_out and listed:
        return None if delay is None else delay.total
    return arrival


def judge(rows: list[Row]) -> list[str]:
    """What fails the gate: an unlisted check past the limit or without a value, and a
    listed one that is within it."""
    faults = []
    for row in rows:
        if row.listed:
            if row.error is not None and not row.miss:
                faults.append(f"{row.key}: stands on signoff/pending but is within "
                              f"{100 * LIMIT:g} % ({100 * row.error:+.1f} %)")
            continue
        if row.error is None:
            faults.append(f"{row.key}: not judged ({row.reason or 'no value'})")
        elif row.miss:
            faults.append(f"{row.key}: OpenSTA {row.sta:.1f} ps against ngspice "
                          f"{row.spice:.1f} ps, {100 * row.error:+.1f} % is past "
                          f"{100 * LIMIT:g} %")
    return faults
