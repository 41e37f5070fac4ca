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
from acxpi.sta.path import LIMIT, path_error, spice_path
from acxpi.sta.run import EDGES, time_pair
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


def path_rows(study, lib: Path, scratch: Path) -> list[dict]:
    rows = []
    for kit in study.kits:
        for net in study.nets:
            folder = scratch / kit / net.name
            timing = time_pair(folder / "sta", lib / kit / "tt_025C_1v80.lib", kit, "inv_8", net)
            reference = spice_path(kit, "inv_8", "tt_025C_1v80", net, "nom", spef.DEFAULT_SLEW,
                                   folder / "spice", log=lambda *_: None)
            for edge in EDGES:
                rows.append({"kit": kit, "net": net.name, "edge": edge,
                             "sta": timing["spef"][edge], "sdf": timing["sdf"][edge],
                             "ngspice": reference[edge],
                             "error": path_error(timing["spef"][edge], reference[edge])})
    return rows


def _short(item: str) -> str:
    base, table, point = items.parse(item)
    kit, _, _, _, net = base.split("/")
    return f"{kit.removeprefix('sky130_fd_sc_')} {net} {table} {point}"


def _value(v: float, unit: str) -> str:
    if not math.isfinite(v):
        raise SystemExit(f"a value is not a number: {v!r}")
    return f"{v:.4f}" if unit == "VDD" else f"{v:.2f}"


def render(paths: list[dict], faults: list[dict], run: str) -> str:
    out = ["# OpenSTA and the planted faults", "",
           f"Made by `python -m acxpi.reports.sta` on {run}. The Liberty is the kit's merged "
           "library from `acxpi run ci`, the parasitics the pair's SPEF (the playback ladder's "
           "own segments and values), the input transition "
           f"{spef.DEFAULT_SLEW * 1e12:g} ps, the aggressor quiet and held in ngspice.", "",
           "## Victim path", "",
           "OpenSTA's arrival at the victim receiver's output with the SPEF, and in a fresh "
           "session from the SDF it wrote, against ngspice of the same path in the pair deck. "
           f"The comparison is not a gate yet: the global net is more than {100 * LIMIT:g} % "
           "late because OpenSTA grounds the coupling to the quiet aggressor, whose line moves "
           "with the victim in ngspice.", "",
           "| kit | net | input edge | OpenSTA, SPEF (ps) | OpenSTA, SDF (ps) | ngspice (ps) | error |",
           "|---|---|---|---:|---:|---:|---:|"]
    for r in paths:
        out.append(f"| {r['kit']} | {r['net']} | {r['edge']} | {r['sta']:.1f} | {r['sdf']:.1f} | "
                   f"{r['ngspice']:.1f} | {100 * r['error']:+.1f} % |")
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
        paths = path_rows(study, build / "lib", Path(scratch))
    faults = fault_rows(build)
    Path(args.out).write_text(render(paths, faults, run))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
