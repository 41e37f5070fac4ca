"""The full study's verify report: per table its unseen points, the ngspice values there
and the hash of the pair deck that made them (reports/verify-full.json), with a short
summary beside it (reports/verify-full.md). CI judges every table outside its sample
against these values (architecture, section 4)."""
from __future__ import annotations

import json
import math
import subprocess
from datetime import date
from pathlib import Path

from acxpi.coupled import noise as nz
from acxpi.coupled import tables as tab
from acxpi.spice.runner import ngspice_version
from acxpi.verify.judge import VerifyError
from acxpi.verify.playback import point_tables, table_points

PS = tab.PS
REPORTS = Path("reports")
NAME = "verify-full"
FORMAT = "acxpi-verify-full-1"
SAME = 1e-6         # coordinates of a point agree to this (ps or ratio), as the judge rounds them


def _key(base: str, table: str) -> str:
    return f"{base}/{table}"


def entries(base: str, points: dict, npoints: dict, spice: dict, noise_spice: dict,
            hashes: dict, label: str, named=None) -> dict:
    """{table key: entry} of one setup: each table's unseen and named points with the
    ngspice value (ps, or share of VDD) and offset there, and the hash of the deck that
    made them."""
    out = {}
    for edge, kind in point_tables(points):
        unseen = table_points(points, named, edge, kind)
        out[_key(base, f"{edge}/{kind}")] = {
            "deck": f"{label}-fixed", "deck_hash": hashes["fixed"], "unit": "ps",
            "points": [{"point": p.name, "x": round(p.aggressor_slew * PS, 6),
                        "y": round(p.victim_slew * PS, 6),
                        "ngspice": spice[(edge, kind, p.name)][0],
                        "offset_ps": spice[(edge, kind, p.name)][1]} for p in unseen]}
    for state, unseen in npoints.items():
        out[_key(base, f"{state}/{nz.KIND}")] = {
            "deck": f"{label}-noise", "deck_hash": hashes["noise"], "unit": "VDD",
            "points": [{"point": p.name, "x": round(p.aggressor_slew * PS, 6),
                        "y": round(p.ratio, 6), "ngspice": noise_spice[(state, p.name)]}
                       for p in unseen]}
    return out


def read(path) -> dict:
    """The committed report's machine-readable part; a missing or garbled file is refused."""
    if path is None:
        raise VerifyError("the study names no committed verify report ([verify] report)")
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise VerifyError(f"{path}: no readable verify report ({exc})") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT \
            or not isinstance(data.get("tables"), dict):
        raise VerifyError(f"{path}: not a verify report of format {FORMAT}")
    return data


def _number(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"{where}: missing or garbled ({value!r})")
    return float(value)


def _entry(report: dict, key: str, unit: str) -> dict:
    entry = report["tables"].get(key)
    if entry is None:
        raise VerifyError(f"{key}: no entry in the committed verify report")
    if not isinstance(entry, dict) or not isinstance(entry.get("deck_hash"), str) \
            or entry.get("unit") != unit or not isinstance(entry.get("points"), list):
        raise VerifyError(f"{key}: garbled entry in the committed verify report")
    return entry


def _values(key: str, entry: dict, unseen: list, second) -> dict:
    """{point name: entry row} once every rebuilt point has its row at the same place."""
    rows = {}
    for row in entry["points"]:
        if not isinstance(row, dict) or not isinstance(row.get("point"), str):
            raise VerifyError(f"{key}: garbled point in the committed verify report: {row!r}")
        rows[row["point"]] = row
    if sorted(rows) != sorted(p.name for p in unseen):
        raise VerifyError(f"{key}: the committed report holds points {sorted(rows)}, the rebuilt "
                          f"table {sorted(p.name for p in unseen)}")
    for p in unseen:
        row = rows[p.name]
        where = f"{key} at {p.name}"
        x, y = _number(f"{where}: x", row.get("x")), _number(f"{where}: y", row.get("y"))
        _number(f"{where}: ngspice", row.get("ngspice"))
        if abs(x - p.aggressor_slew * PS) > SAME or abs(y - second(p)) > SAME:
            raise VerifyError(f"{where}: the committed report's point ({x:g}, {y:g}) is not the "
                              f"rebuilt table's ({p.aggressor_slew * PS:g}, {second(p):g})")
    return rows


def from_report(report: dict, base: str, points: dict, npoints: dict, hashes: dict,
                named=None):
    """(spice, noise spice, stale) of one setup from the committed report: the ngspice
    values at the rebuilt tables' unseen and named points, and a line for every table whose
    entry was made by another deck than the rebuilt one. A missing or garbled entry, or one
    whose points are not the rebuilt table's, is refused."""
    spice, noise_spice, stale = {}, {}, []

    def check(key, entry, deck):
        if entry["deck_hash"] != hashes[deck]:
            stale.append(f"{key}: stale entry in the committed verify report (deck hash "
                         f"{entry['deck_hash'][:12]}, the rebuilt deck's {hashes[deck][:12]}); "
                         f"run `acxpi verify --all`")

    for edge, kind in point_tables(points):
        unseen = table_points(points, named, edge, kind)
        key = _key(base, f"{edge}/{kind}")
        entry = _entry(report, key, "ps")
        rows = _values(key, entry, unseen, lambda p: p.victim_slew * PS)
        check(key, entry, "fixed")
        for p in unseen:
            offset = rows[p.name].get("offset_ps", 0.0)
            spice[(edge, kind, p.name)] = (float(rows[p.name]["ngspice"]),
                                           _number(f"{key} at {p.name}: offset", offset))
    for state, unseen in npoints.items():
        key = _key(base, f"{state}/{nz.KIND}")
        entry = _entry(report, key, "VDD")
        rows = _values(key, entry, unseen, lambda p: p.ratio)
        check(key, entry, "noise")
        for p in unseen:
            noise_spice[(state, p.name)] = float(rows[p.name]["ngspice"])
    return spice, noise_spice, stale


def _commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return out + (" with uncommitted changes" if dirty else "")


def write(results: list[dict], study, folder=REPORTS) -> list[Path]:
    """reports/verify-full.json and .md from the results of every setup."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run = {"command": "acxpi verify --all", "study": Path(study.path).name,
           "date": date.today().isoformat(), "commit": _commit(),
           "simulator": ngspice_version()}
    tables = {}
    for result in results:
        if not result["played"]:
            raise VerifyError("the full report takes played-back values only")
        tables.update(result["entries"])
    data = {"format": FORMAT,
            "generator": "acxpi verify --all (acxpi/verify/full.py); do not edit",
            "run": run,
            "bounds": {"ps": "max(5 % of ngspice, 2 ps)", "VDD": "0.03 VDD"},
            "tables": dict(sorted(tables.items()))}
    json_path = folder / f"{NAME}.json"
    json_path.write_text(json.dumps(data, indent=1) + "\n")
    md_path = folder / f"{NAME}.md"
    md_path.write_text(summary(results, run))
    return [json_path, md_path]


def summary(results: list[dict], run: dict) -> str:
    lines = ["# The full study's playback",
             "",
             f"Generated by `{run['command']}` (acxpi/verify/full.py) on {run['date']} at "
             f"commit {run['commit']}, study {run['study']}, {run['simulator']}. Every table "
             f"the study writes, and every table signoff/pending leaves out, was played back "
             f"in the pair deck at its fixed unseen points. The values and deck hashes that CI "
             f"judges the tables outside its sample against are in verify-full.json beside "
             f"this file; an entry whose deck hash differs from the rebuilt deck's is stale "
             f"and fails CI.",
             "",
             "Bounds: delay max(5 % of ngspice, 2 ps), noise 0.03 VDD; the worst error is a "
             "multiple of the bound at the point named.",
             "",
             "| kit | net | table | worst | at | listed | deck hash |",
             "|---|---|---|---:|---|---|---|"]
    for result in sorted(results, key=lambda r: (r["setup"]["kit"], r["setup"]["net"])):
        s = result["setup"]
        base = "/".join([s["kit"], s["corner"], s["rc"], s["cell"], s["net"]])
        for name, t in result["tables"].items():
            entry = result["entries"][_key(base, name)]
            listed = "yes" if name in result["listed"] else "no"
            lines.append(f"| {s['kit']} | {s['net']} | {name} | {t['worst']:.2f}x | {t['at']} | "
                         f"{listed} | {entry['deck_hash'][:12]} |")
    lines += ["", "Invariant breaks (on the written tables and on the playback values):", ""]
    breaks = [(r["setup"], name, b) for r in results for name, b in r["invariants"].items() if b]
    for s, name, b in sorted(breaks, key=lambda item: (item[0]["kit"], item[0]["net"], item[1])):
        lines.append(f"- {s['kit']} {s['net']} {name}: {len(b)}, first {b[0]}")
    if not breaks:
        lines.append("- none")
    lines += ["", "Ladder (N against 2N segments, one zero-offset opposite point):", ""]
    for r in sorted(results, key=lambda r: (r["setup"]["kit"], r["setup"]["net"])):
        lad = r["ladder"]
        lines.append(f"- {r['setup']['kit']} {r['setup']['net']}: {lad['segments']} segments "
                     f"{lad['delay_ps']:.2f} ps, {2 * lad['segments']} segments "
                     f"{lad['delay_2n_ps']:.2f} ps ({100 * lad['change']:.3f} %)")
    return "\n".join(lines) + "\n"
