from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.driver.measure import arc_names

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"
EDGES = ("rise", "fall")
DELAYS = ("min", "max")
SYMBOL = {"rise": "^", "fall": "v"}
UNITS = {"1ps": 1.0, "1ns": 1e3, "1us": 1e6}       # report time unit in ps
_TROUBLE = re.compile(r"warning|error", re.I)
_NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class StaError(RuntimeError):
    pass


def check_log(text: str, returncode: int, label: str) -> None:
    for line in text.splitlines():
        if _TROUBLE.search(line):
            raise StaError(f"{label}: OpenSTA says {line.strip()!r}")
    if returncode != 0:
        raise StaError(f"{label}: sta exit {returncode}")


def time_unit(text: str, label: str) -> float:
    found = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if len(found) != 1 or found[0] not in UNITS:
        raise StaError(f"{label}: no single known time unit in the report: {found}")
    return UNITS[found[0]]


def arrivals(text: str, start: str, end: str, label: str, delay: str = "max") -> dict[str, float]:
    """The victim path's data arrival time in ps per input edge, from the reports that the
    session prints between its `ACXPI path EDGE DELAY` and `ACXPI end EDGE DELAY` lines."""
    if delay not in DELAYS:
        raise StaError(f"{label}: path delay {delay!r} is neither min nor max")
    unit = time_unit(text, label)
    out = {}
    for edge in EDGES:
        block = re.findall(rf"^ACXPI path {edge} {delay}\n(.*?)^ACXPI end {edge} {delay}$",
                           text, re.M | re.S)
        if len(block) != 1:
            raise StaError(f"{label}: {len(block)} reports of the {edge} {delay} path")
        report = block[0]
        where = f"{label}: {edge} {delay} path"
        if not re.search(rf"^Path Type: {delay}$", report, re.M):
            raise StaError(f"{where}: not a {delay} path")
        if not re.search(rf"^Startpoint: {re.escape(start)} \(input port\b", report, re.M):
            raise StaError(f"{where}: does not start at input port {start}")
        if not re.search(rf"^Endpoint: {re.escape(end)} \(output port\b", report, re.M):
            raise StaError(f"{where}: does not end at output port {end}")
        symbol = re.escape(SYMBOL[edge])
        if not re.search(rf"\s{symbol} {re.escape(start)} \(in\)$", report, re.M):
            raise StaError(f"{where}: input {start} does not {edge}")
        arrival = re.findall(rf"^\s*{_NUMBER}\s+data arrival time$", report, re.M)
        if len(arrival) != 2 or arrival[0] != arrival[1].lstrip("-"):
            raise StaError(f"{where}: data arrival time not found once with its slack line")
        out[edge] = float(arrival[0]) * unit
    return out


def unannotated(text: str, label: str) -> set[str]:
    """Drivers that report_parasitic_annotation lists without parasitics."""
    found = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)"
                      r"Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not found:
        raise StaError(f"{label}: no parasitic annotation report")
    names = set(found.group(2).split())
    if len(names) != int(found.group(1)):
        raise StaError(f"{label}: annotation report lists {len(names)} of "
                       f"{found.group(1)} unannotated drivers")
    if int(found.group(3)):
        raise StaError(f"{label}: {found.group(3)} drivers partly annotated")
    return names


def not_annotated(text: str, label: str) -> int:
    """Delay arcs that the SDF left unannotated, from report_annotated_delay's total row."""
    rows = re.findall(r"^-+\n\s+(\d+)\s+(\d+)\s+(\d+)\s*$", text, re.M)
    if len(rows) != 1 or int(rows[0][0]) == 0 \
            or int(rows[0][0]) != int(rows[0][1]) + int(rows[0][2]):
        raise StaError(f"{label}: no total row in the annotated delay report")
    return int(rows[0][2])


def unannotated_arcs(text: str, label: str) -> set[tuple[str, str]]:
    """(from, to) pins of the arcs that report_annotated_delay -report_unannotated lists;
    their count must be the total row's."""
    count = not_annotated(text, label)
    found = re.search(r"^Unannotated Arcs\n((?: \S.*\n?)*)", text, re.M)
    rows = found.group(1).splitlines() if found else []
    arcs = set()
    for row in rows:
        arc = re.fullmatch(r" \S.*?\s{2,}(\S+) -> (\S+)\s*", row)
        if not arc:
            break           # report_units follows the list
        arcs.add(arc.groups())
    rows = rows[:len(arcs)]
    if len(arcs) != count or len(rows) != count:
        raise StaError(f"{label}: {len(rows)} unannotated arcs listed, {count} counted")
    return arcs


def session(script: str, env: dict[str, str], label: str) -> tuple[str, float]:
    """Run one sta session on sta/<script>; (its output, wall time in s)."""
    exe = shutil.which("sta")
    if exe is None:
        raise StaError(f"{label}: sta is not on PATH")
    begin = time.perf_counter()
    done = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(SCRIPTS / script)],
                          env={**os.environ, **env}, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    wall = time.perf_counter() - begin
    text = done.stdout + done.stderr
    check_log(text, done.returncode, label)
    return text, wall


def time_pair(folder: Path | str, liberty: Path | str, kit, cell, net: kitmod.Net,
              rc: str = "nom", slew: float = spef.DEFAULT_SLEW) -> dict:
    """Write the pair's SPEF, wrapper and SDC, run the SPEF session and then the SDF
    session; per session the victim path's arrival in ps per input edge and its wall time."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StaError(f"{k.name}: no merged Liberty at {liberty}")
    folder = Path(folder)
    files = spef.pair_files(folder, k, c, net, rc, slew)
    start, end = spef.port("victim", "in"), spef.port("victim", "out")
    env = {"ACXPI_LIBERTY": str(liberty.resolve()), "ACXPI_VERILOG": str(files["verilog"]),
           "ACXPI_SPEF": str(files["spef"]), "ACXPI_SDC": str(files["sdc"]),
           "ACXPI_SDF": str(folder / f"{spef.DESIGN}.sdf"), "ACXPI_DESIGN": spef.DESIGN,
           "ACXPI_FROM": start, "ACXPI_TO": end, "ACXPI_DELAYS": "max"}
    label = f"{k.name} {c.name} {net.name}"
    output = arc_names(c)[1]

    text, wall = session("pair.tcl", env, f"{label} spef")
    (folder / "pair.log").write_text(text)
    expected = {spef.port(line, "in") for line in spef.LINES} | {
        f"{spef.instance(line, 'receiver')}/{output}" for line in spef.LINES}
    left = unannotated(text, f"{label} spef")
    if left != expected:
        raise StaError(f"{label} spef: drivers without parasitics {sorted(left)}, "
                       f"expected {sorted(expected)}")
    result = {"spef": arrivals(text, start, end, f"{label} spef"), "spef_wall_s": wall}
    if not Path(env["ACXPI_SDF"]).is_file():
        raise StaError(f"{label} spef: no SDF written")

    text, wall = session("sdf.tcl", env, f"{label} sdf")
    (folder / "sdf.log").write_text(text)
    missing = not_annotated(text, f"{label} sdf")
    if missing:
        raise StaError(f"{label} sdf: {missing} delay arcs not annotated by the SDF")
    result.update(sdf=arrivals(text, start, end, f"{label} sdf"), sdf_wall_s=wall)
    return result


def time_sdf(folder: Path | str, liberty: Path | str, sdf: Path | str, label: str,
             expected: set[tuple[str, str]] = frozenset()) -> dict:
    """A fresh session on the pair's Liberty, wrapper and SDC (written by time_pair into
    folder) with the SDF at `sdf`: the victim path's min and max arrivals in ps per input
    edge. The arcs that the SDF leaves unannotated must be exactly `expected`."""
    folder, sdf = Path(folder), Path(sdf)
    for path in (Path(liberty), sdf, folder / f"{spef.DESIGN}.v", folder / f"{spef.DESIGN}.sdc"):
        if not path.is_file():
            raise StaError(f"{label}: no {path}")
    start, end = spef.port("victim", "in"), spef.port("victim", "out")
    env = {"ACXPI_LIBERTY": str(Path(liberty).resolve()),
           "ACXPI_VERILOG": str(folder / f"{spef.DESIGN}.v"),
           "ACXPI_SDC": str(folder / f"{spef.DESIGN}.sdc"), "ACXPI_SDF": str(sdf.resolve()),
           "ACXPI_DESIGN": spef.DESIGN, "ACXPI_FROM": start, "ACXPI_TO": end,
           "ACXPI_DELAYS": " ".join(DELAYS)}
    text, wall = session("sdf.tcl", env, label)
    sdf.with_suffix(".log").write_text(text)
    left = unannotated_arcs(text, label)
    if left != set(expected):
        raise StaError(f"{label}: arcs without SDF delays {sorted(left)}, expected "
                       f"{sorted(expected)}")
    return {**{delay: arrivals(text, start, end, label, delay) for delay in DELAYS},
            "wall_s": wall}
