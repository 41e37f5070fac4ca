"""reports/sta.md: OpenSTA against ngspice on the victim path, and what each planted fault
does to the points it names, in the tables' form and in the paper's closed form."""
from __future__ import annotations

import argparse
import json
import math
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from datetime import date
from pathlib import Path

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.spice.runner import ngspice_version
from acxpi.sta.path import LIMIT
from acxpi.sta.run import EDGES
from acxpi.sta.timed import CROSSING, RUN, input_edge, judge, timed_path
from acxpi.verify import full, items
from acxpi.verify.judge import multiple, noise_multiple

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ("signoff/hdll.toml", "signoff/hd.toml")


def fault_entries(path: Path) -> list[dict]:
    """[[fault]] entries of a signoff configuration, each with the points its command
    names; an entry whose command names none is refused."""
    data = tomllib.loads(path.read_text())
    found = []
    for entry in data.get("fault", []):
        words = shlex.split(entry.get("command", ""))
        if "--items" not in words:
            raise SystemExit(f"{path}: fault {entry.get('name')!r} names no --items")
        named = words[words.index("--items") + 1:]
        for item in named:
            items.parse(item)
        found.append({"name": entry["name"], "patch": entry["patch"], "items": named})
    if not found:
        raise SystemExit(f"{path}: no [[fault]] entry")
    return found


def _git(*args) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def _values(tree: Path, build: Path, named: list[str]) -> dict:
    """Tables' form and paper values at the named points, computed by the code in `tree`
    from the driver records in `build`."""
    done = subprocess.run([sys.executable, "-m", "acxpi.cli", "run", "ci", "--items", *named,
                           "--paper", "--root", str(build)], cwd=tree, capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise SystemExit(f"{tree}: the items' build failed: {done.stderr.strip()[-400:]}")
    return json.loads((build / items.ITEMS).read_text())["items"]


def fault_rows(build: Path) -> list[dict]:
    """Per fault, kit and named point: ngspice, the clean and the faulted value of the
    tables' form and of each paper form."""
    report = full.read(ROOT / "reports" / "verify-full.json")
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        clean = Path(scratch) / "clean"
        clean.mkdir()
        subprocess.run(f"git ls-files -z | xargs -0 tar -cf - | tar -xf - -C {clean}",
                       shell=True, cwd=ROOT, check=True)
        runs = Path(scratch) / "runs"
        shutil.copytree(build / "drivers", runs / "drivers")
        faults = [fault for config in CONFIGS for fault in fault_entries(ROOT / config)]
        before = _values(clean, runs, sorted({item for f in faults for item in f["items"]}))
        for fault in faults:
            tree = Path(scratch) / fault["name"]
            if tree.exists():
                shutil.rmtree(tree)
            shutil.copytree(clean, tree)
            patched = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / fault["patch"])],
                                     cwd=tree, capture_output=True, text=True)
            if patched.returncode != 0:
                raise SystemExit(f"{fault['patch']}: does not apply: {patched.stdout}")
            after = _values(tree, runs, fault["items"])
            for item in fault["items"]:
                base, table, point = items.parse(item)
                want = items._point(report, base, table, point)
                judge = noise_multiple if want["unit"] == "VDD" else multiple
                rows.append({"fault": fault["name"], "item": item, "unit": want["unit"],
                             "ngspice": want["ngspice"], "clean": before[item]["model"],
                             "faulted": after[item]["model"],
                             "clean_x": judge(item, before[item]["model"], want["ngspice"]),
                             "faulted_x": judge(item, after[item]["model"], want["ngspice"]),
                             "paper_clean": before[item]["paper"],
                             "paper_faulted": after[item]["paper"]})
    return rows


def path_rows(study, build: Path, scratch: Path) -> tuple[list, list, dict]:
    """The timed path's rows of every kit and net, the split behind each triple, and
    ngspice's quiet path with the aggressor held at the victim's end level."""
    rows, splits, quiet_end = [], [], {}
    for kit in study.kits:
        for net in study.nets:
            result = timed_path(kit, "inv_8", "tt_025C_1v80", net, "nom", spef.DEFAULT_SLEW,
                                build, scratch / kit / net.name)
            rows += result["rows"]
            for edge in EDGES:
                quiet_end[(kit, net.name, edge)] = result["spice"][f"quiet_end_{edge}"]["path_last"]
            for line_edge, senses in sorted(result["delays"].items()):
                edge = input_edge("inv_8", line_edge)
                for sense in ("min", "typ", "max"):
                    if sense not in senses:
                        continue
                    spice = result["spice"][f"{RUN[sense]}_{edge}"]
                    splits.append({"kit": kit, "net": net.name, "edge": edge, "sense": sense,
                                   "delay": senses[sense],
                                   "near": spice[f"near_{CROSSING[sense]}"],
                                   "far": spice[f"delay_{CROSSING[sense]}"]})
    return rows, splits, quiet_end


def _ps(value) -> str:
    if value is None:
        return "-"
    if not math.isfinite(value):
        raise SystemExit(f"a value is not a number: {value!r}")
    return f"{value:.1f}"


def _kit(kit: str) -> str:
    return kit.removeprefix("sky130_fd_sc_")


def path_section(rows, splits, quiet_end) -> list[str]:
    checks = {"min": "crosstalk SDF, min", "typ": "crosstalk SDF, typ",
              "max": "crosstalk SDF, max", "spef": "SPEF"}
    references = {"min": "aggressor at the best offset", "typ": "aggressor quiet",
                  "max": "greatest over the offsets", "spef": "coupling grounded"}
    out = ["## Timed path", "",
           "OpenSTA's arrival at the victim receiver's output against ngspice of the same "
           "path in the pair deck. The crosstalk SDF's min and typ are the written "
           "delay_same and delay_quiet tables at the path's slews, each split at the driver "
           "output's 50 % crossing, with the receiver's delay from its Liberty at the far "
           "end's slew. Its max is the model's greatest delay to the receiver's output over "
           "the offset, with the aggressor switching against the victim, and ngspice's "
           "reference is its own greatest over the same range. OpenSTA 3.1.0 reads no typ "
           "value, so typ is timed from a copy of the SDF with typ in all three places. The "
           "SPEF row is OpenSTA's own delay calculation. The limit is "
           f"{100 * LIMIT:g} %. A row on signoff/pending is not judged, and its triple is "
           "left out of the SDF. Its OpenSTA column holds the sum of the triple, or nothing "
           "where the triple's table is not written either. OpenSTA fills an empty place of "
           "the SDF with its own delay with the coupling grounded, so such a path is timed "
           "without crosstalk and may be optimistic.", "",
           "| kit | net | input edge | OpenSTA from | OpenSTA (ps) | ngspice | ngspice (ps) "
           "| error | judged |", "|---|---|---|---|---:|---|---:|---:|---|"]
    for r in rows:
        error = "-" if r.error is None else f"{100 * r.error:+.1f} %"
        judged = "listed" if r.listed else ("miss" if r.miss else "yes")
        out.append(f"| {_kit(r.kit)} | {r.net} | {r.edge} | {checks[r.check]} | {_ps(r.sta)} | "
                   f"{references[r.check]} | {_ps(r.spice)} | {error} | {judged} |")
    faults = judge(rows)
    listed = [r for r in rows if r.listed]
    out += ["", f"The gate finds {len(faults)} faults. {len(listed)} checks stand on "
            "signoff/pending, each row with its reason: "
            + ", ".join(f"`{r.key}`" + ("" if r.error is None else f" ({100 * r.error:+.1f} %)")
                        for r in listed) + "."]
    out += ["", "## Quiet against grounded", "",
            "ngspice with the aggressor held quiet and with every coupling capacitor grounded. "
            "The difference is the part of the quiet delay that STA without crosstalk analysis "
            "cannot see, because it grounds the coupling. The quiet table, and with it the "
            "SDF's typ, holds the aggressor at the victim's start level. The last column holds "
            "it at the victim's end level instead. A quiet line held high follows the victim "
            "further than one held low, because its driver holds it through the weaker "
            "pull-up (the table record's `driver.hold_ohm`), so the quiet delay depends on "
            "the neighbour's level. This run is not judged, and the typ value does not "
            "cover it.", "",
            "| kit | net | input edge | quiet (ps) | grounded (ps) | grounded - quiet (ps) "
            "| share of quiet | quiet, held at the end level (ps) |",
            "|---|---|---|---:|---:|---:|---:|---:|"]
    by = {(r.kit, r.net, r.edge, r.check): r for r in rows}
    for (kit, net, edge, check), r in by.items():
        if check != "typ":
            continue
        grounded = by[(kit, net, edge, "spef")].spice
        end = quiet_end[(kit, net, edge)]
        out.append(f"| {_kit(kit)} | {net} | {edge} | {_ps(r.spice)} | {_ps(grounded)} | "
                   f"{grounded - r.spice:+.1f} | {100 * (grounded - r.spice) / r.spice:+.1f} % | "
                   f"{_ps(end)} |")
    out += ["", "## The split", "",
            "Each triple's parts in ps. The far-end value runs from the victim input's 50 % "
            "to the far end's 50 % crossing that the path takes, which is the table value for "
            "min and typ, and the driver part to the driver output's 50 % in the model's own "
            "waveform. ngspice gives the driver output's and the far end's crossing in the "
            "same runs (first crossing for min, last for typ and max).", "",
            "| kit | net | input edge | sense | offset | far end | ngspice far end | driver "
            "| ngspice driver | wire | far-end slew | receiver |",
            "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for sp in splits:
        d = sp["delay"]
        out.append(f"| {_kit(sp['kit'])} | {sp['net']} | {sp['edge']} | {sp['sense']} | "
                   f"{d.offset:.1f} | {d.at_far:.1f} | {sp['far']:.1f} | {d.driver:.1f} | "
                   f"{sp['near']:.1f} | {d.wire:.1f} | {d.far_slew:.1f} | {d.receiver:.1f} |")
    return out


def _short(item: str) -> str:
    base, table, point = items.parse(item)
    kit, _, _, _, net = base.split("/")
    return f"{kit.removeprefix('sky130_fd_sc_')} {net} {table} {point}"


def _value(v: float, unit: str) -> str:
    if not math.isfinite(v):
        raise SystemExit(f"a value is not a number: {v!r}")
    return f"{v:.4f}" if unit == "VDD" else f"{v:.2f}"


def render(paths: list, splits: list, quiet_end: dict, faults: list[dict], run: str) -> str:
    out = ["# OpenSTA and the planted faults", "",
           f"Made by `python -m acxpi.reports.sta` on {run}. The Liberty and the tables are "
           "the build of `acxpi run ci`, the parasitics the pair's SPEF (the playback "
           "ladder's own segments and values), both inputs at "
           f"{spef.DEFAULT_SLEW * 1e12:g} ps.", ""]
    out += path_section(paths, splits, quiet_end)
    out += ["", "## Planted faults", "",
            "Each fault's named points, computed by the clean code and by the patched copy from "
            "the same driver records, against ngspice of the committed full-study report. The "
            "multiple is of the bound (max(5 %, 2 ps) for delay, 0.03 VDD for noise). The paper "
            "columns give the closed form's matched-pole value (`matched`) clean and faulted at "
            "the same point; they are there to show that the fault moves both forms, and never "
            "pass or fail an item.", "",
            "| fault | point | ngspice | clean | faulted | clean x | faulted x | paper clean "
            "| paper faulted |",
            "|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for r in faults:
        unit = r["unit"]
        out.append(f"| {r['fault']} | {_short(r['item'])} | {_value(r['ngspice'], unit)} | "
                   f"{_value(r['clean'], unit)} | {_value(r['faulted'], unit)} | "
                   f"{r['clean_x']:.2f} | {r['faulted_x']:.2f} | "
                   f"{_value(r['paper_clean']['matched'], unit)} | "
                   f"{_value(r['paper_faulted']['matched'], unit)} |")
    caught = {}
    for r in faults:
        caught.setdefault(r["fault"], []).append(r["faulted_x"] > 1)
    out += ["", "Values are in ps for delay and in VDD for noise. " + " ".join(
        f"`{name}` fails {sum(hits)} of its {len(hits)} named points." for name, hits in caught.items())]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.reports.sta")
    parser.add_argument("--root", default="build", help="the build with the drivers and Liberty")
    parser.add_argument("--out", default="reports/sta.md")
    args = parser.parse_args(argv)
    build = Path(args.root).resolve()
    study = kitmod.load_study("ci")
    commit = _git("rev-parse", "--short", "HEAD").strip()
    dirty = " with uncommitted changes" if _git("status", "--porcelain", "--untracked-files=no").strip() else ""
    sta = subprocess.run(["sta", "-version"], capture_output=True, text=True).stdout.strip()
    run = (f"{date.today().isoformat()} at commit {commit}{dirty}, OpenSTA {sta}, "
           f"{ngspice_version().split(' :')[0]}")
    with tempfile.TemporaryDirectory() as scratch:
        paths, splits, quiet_end = path_rows(study, build, Path(scratch))
    faults = fault_rows(build)
    Path(args.out).write_text(render(paths, splits, quiet_end, faults, run))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
