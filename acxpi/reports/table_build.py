"""reports/table-build.md: the time of one table set on one core, before and after a change,
each pair of runs side by side on two cores of the same machine."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from acxpi import kit as kitmod
from acxpi.samples import compare_table_files

ROOT = Path(__file__).resolve().parents[2]
GOAL = 120.0            # s, one table set on one core
STAGES = (("grid", r"delay tables, grid round \d+"), ("thevenin", r"paper column, \d+ Thevenin"),
          ("matched", r"paper column, matched poles"), ("exact", r"paper column, exact poles"),
          ("noise", r"noise tables and their paper column"), ("written", r"written with its plots"))

# One table set in a fresh process whose acxpi is the tree given, pinned to one core. The
# venv's editable install would import this checkout whatever the path says, so its finder
# is dropped first.
CHILD = r'''
import cProfile, os, pstats, sys, time
os.sched_setaffinity(0, {int(sys.argv[5])})
sys.meta_path[:] = [f for f in sys.meta_path if "editable" not in repr(f).lower()]
sys.path.insert(0, sys.argv[1])
os.environ["ACXPI_WORKERS"] = "1"
from threadpoolctl import threadpool_limits
from acxpi import kit
from acxpi.coupled import tables as tab
net = next(n for n in kit.load_study("ci").nets if n.name == sys.argv[3])
profile = cProfile.Profile() if len(sys.argv) > 6 else None
begin = time.perf_counter()
with threadpool_limits(1):
    if profile:
        profile.enable()
    tab.build_table(sys.argv[2], "tt_025C_1v80", "nom", "inv_8", net, sys.argv[4], "ci", "bench")
    if profile:
        profile.disable()
print(f"ACXPI total {time.perf_counter() - begin:.1f}", flush=True)
if profile:
    stats = pstats.Stats(profile).stats
    for (path, line, name), (_, _, own, cumulative, _) in stats.items():
        where = f"{os.path.basename(path)}:{name}"
        if where in sys.argv[6].split(","):
            print(f"ACXPI profile {where} {cumulative:.1f} {own:.1f}", flush=True)
'''
# functions whose cumulative time the profile reports, and what each covers
PROFILED = {"integrate.py:run": "the tables' form: every integration of the coupled network",
            "integrate.py:_newton_drivers": "its Newton iterations on the near ends",
            "form.py:terms": "the driver surface, current and capacitances",
            "model.py:evaluate": "the delay points with their offset searches",
            "paper.py:point": "the paper column's points with their offset searches",
            "pair.py:crossings": "the closed form's far-end crossings",
            "paper.py:thevenin": "the paper column's Thevenin sources",
            "noise.py:compute": "both noise tables and their paper column",
            "tables.py:plot": "the delay plot",
            "tables.py:plot_noise": "the noise plot"}


# One kit's cells built from an empty root as CI builds them, on the cores given, each
# stage timed: drive decks and fits, Liberty, the table sets.
CI_CHILD = r'''
import os, sys, time
os.sched_setaffinity(0, {int(c) for c in sys.argv[2].split(",")})
os.environ["ACXPI_WORKERS"] = str(len(sys.argv[2].split(",")))
from threadpoolctl import threadpool_limits
from acxpi import kit
from acxpi.coupled.tables import build_tables
from acxpi.driver.stage import characterise_study
from acxpi.liberty.build import build_library
study = kit.load_study(sys.argv[3])
with threadpool_limits(1):
    for name, stage in (("drive", characterise_study), ("liberty", build_library),
                        ("tables", build_tables)):
        begin = time.perf_counter()
        stage(study, root=sys.argv[1], log=lambda *_: None)
        print(f"ACXPI stage {name} {time.perf_counter() - begin:.1f}", flush=True)
'''
CI_STAGES = ("drive", "liberty", "tables", "arcs")
# Timing groups per cell: its related pins, and each side state and sense a `when` names
# (architecture, section 2). Drive decks and signoff's arcs scale with them; a cell's table
# sets are two per kit whatever its arcs.
GROUPS = {"inv_8": 1, "buf_2": 1, "nor2_4": 2, "a21oi_2": 5, "mux2_1": 4, "einvp_2": 3}


def _git(*args, cwd=ROOT) -> str:
    return subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True,
                          check=True).stdout.strip()


def stage_times(text: str) -> dict:
    """Seconds spent in each stage, from the Progress lines of one set's build."""
    marks = {}
    for name, pattern in STAGES:
        found = re.findall(rf"{pattern}.*, (\d+) s$", text, re.M)
        if not found:
            raise SystemExit(f"no '{name}' stage in the build's output")
        marks[name] = int(found[-1])
    total = re.findall(r"^ACXPI total (\S+)$", text, re.M)
    if len(total) != 1:
        raise SystemExit("no total in the build's output")
    out, last = {}, 0
    for name, _ in STAGES:
        out[name] = marks[name] - last
        last = marks[name]
    out["total"] = float(total[0])
    return out


def profile(name: str, tree: Path, kit: str, net: str, core: int, scratch: Path,
            drivers: Path) -> dict:
    """Cumulative and own seconds of the PROFILED functions in one set's build."""
    root = scratch / f"profile-{name}-{kit}-{net}"
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    shutil.copytree(drivers, root / "drivers")
    done = subprocess.run([sys.executable, "-c", CHILD, str(tree), kit, net, str(root), str(core),
                           ",".join(PROFILED)], capture_output=True, text=True,
                          env={**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise SystemExit(f"profile {kit} {net}: exit {done.returncode}: {done.stdout[-600:]}")
    found = {m.group(1): (float(m.group(2)), float(m.group(3))) for m in
             re.finditer(r"^ACXPI profile (\S+) (\S+) (\S+)$", done.stdout, re.M)}
    missing = [name for name in PROFILED if name not in found]
    if missing:
        raise SystemExit(f"profile {kit} {net}: no figures of {', '.join(missing)}")
    return {"functions": found, "total": stage_times(done.stdout)["total"]}


def run_pair(trees: dict, kit: str, net: str, cores: tuple[int, int], scratch: Path,
             drivers: Path) -> dict:
    """Both trees on one set at once, each on its own core."""
    procs = {}
    for (name, tree), core in zip(trees.items(), cores):
        root = scratch / f"{name}-{kit}-{net}"
        shutil.rmtree(root, ignore_errors=True)
        root.mkdir(parents=True)
        shutil.copytree(drivers, root / "drivers")
        procs[name] = (root, subprocess.Popen(
            [sys.executable, "-c", CHILD, str(tree), kit, net, str(root), str(core)],
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            env={**os.environ, "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}))
    result = {}
    for name, (root, proc) in procs.items():
        text, _ = proc.communicate()
        if proc.returncode != 0:
            raise SystemExit(f"{name} {kit} {net}: exit {proc.returncode}: {text[-600:]}")
        result[name] = {"times": stage_times(text),
                        "table": root / "tables" / kit / "tt_025C_1v80" / "nom" / "inv_8" / f"{net}.json"}
    return result


def _one_kit_study(kit: str, scratch: Path) -> Path:
    """The CI study with one kit and inv_8 alone, without its playback section."""
    text = (ROOT / "acxpi" / "data" / "studies" / "ci.toml").read_text()
    text, kits = re.subn(r"^kits\s*=.*$", f'kits = ["{kit}"]', text, flags=re.M)
    text, cells = re.subn(r"^cells\s*=.*$", 'cells = ["inv_8"]', text, flags=re.M)
    if kits != 1 or cells != 1:
        raise SystemExit("ci.toml: no single kits and cells line to narrow")
    # its playback names setups of both kits, and nothing is played back here
    text = re.sub(r"^\[verify\]$.*?(?=^\[|\Z)", "", text, flags=re.M | re.S)
    path = scratch / f"ci-{kit}.toml"
    path.write_text(text)
    return path


def ci_cost(cores: list[int], scratch: Path) -> dict:
    """Seconds of each CI stage per kit for inv_8, from an empty root on `cores`; signoff's
    arcs run on the project's build, which must hold this tree's Liberty."""
    found = {}
    for kit in kitmod.load_study("ci").kits:
        root = scratch / f"ci-{kit}"
        shutil.rmtree(root, ignore_errors=True)
        done = subprocess.run([sys.executable, "-c", CI_CHILD, str(root),
                               ",".join(map(str, cores)), str(_one_kit_study(kit, scratch))],
                              capture_output=True, text=True, cwd=ROOT,
                              env={**os.environ, "OPENBLAS_NUM_THREADS": "1",
                                   "OMP_NUM_THREADS": "1"})
        if done.returncode != 0:
            raise SystemExit(f"CI cost {kit}: exit {done.returncode}: {done.stderr[-600:]}")
        times = {m.group(1): float(m.group(2)) for m in
                 re.finditer(r"^ACXPI stage (\S+) (\S+)$", done.stdout, re.M)}
        name = kitmod.kit(kit).signoff_name
        begin = time.perf_counter()
        arcs = subprocess.run(["taskset", "-c", ",".join(map(str, cores)), "signoff", "run",
                               f"signoff/{name}.toml", "--only", "arcs"],
                              capture_output=True, text=True, cwd=ROOT)
        times["arcs"] = time.perf_counter() - begin
        verdict = (arcs.stdout.strip().splitlines() or [""])[-1]
        if arcs.returncode != 0 or not verdict.startswith("SIGNOFF"):
            raise SystemExit(f"CI cost {kit}: signoff arcs: exit {arcs.returncode}, {verdict!r}")
        missing = [stage for stage in CI_STAGES if stage not in times]
        if missing:
            raise SystemExit(f"CI cost {kit}: no time of {', '.join(missing)}")
        found[kit] = {**times, "verdict": verdict}
    return found


def render_ci_cost(found: dict, cores: list[int]) -> list[str]:
    out = ["", "## CI cost per cell", "",
           f"`inv_8` alone per kit, built from an empty root as CI builds it, pinned to "
           f"{len(cores)} cores, each stage timed once; signoff's arcs ran on the project's "
           "build with `signoff run signoff/NAME.toml --only arcs`. Wall seconds.", "",
           "| kit | drive decks and fit | Liberty | table sets | signoff arcs | total | arcs verdict |",
           "|---|---:|---:|---:|---:|---:|---|"]
    for kit, t in found.items():
        total = sum(t[stage] for stage in CI_STAGES)
        out.append(f"| {kit.removeprefix('sky130_fd_sc_')} | {t['drive']:.0f} | "
                   f"{t['liberty']:.0f} | {t['tables']:.0f} | {t['arcs']:.0f} | {total:.0f} | "
                   f"{t['verdict']} |")
    per_group = sum(t["drive"] + t["arcs"] for t in found.values())
    fixed = sum(t["liberty"] + t["tables"] for t in found.values())
    cells = {cell: fixed + groups * per_group for cell, groups in GROUPS.items()}
    out += ["", "The projection takes each cell's table sets and Liberty as `inv_8`'s and scales "
            "its drive decks and signoff's arcs by its timing groups (one per related pin, side "
            "state and sense). Both kits, seconds on these cores:", "",
            "| cell | timing groups | projected |", "|---|---:|---:|"]
    out += [f"| {cell} | {GROUPS[cell]} | {value:.0f} |" for cell, value in cells.items()]
    added = sum(value for cell, value in cells.items() if cell != "inv_8")
    out += ["", f"The five cells and `buf_2` beside `inv_8` add about {added:.0f} s "
            f"({added / 60:.0f} minutes) to a CI run on {len(cores)} cores."]
    return out


_MOVE = re.compile(r"^tables/\w+/\w+/(?:paper/(\w+)/)?(values|offsets)/\d+/\d+: "
                   r"rebuilt (\S+), committed (\S+) \(")


def moves(differences: list[str]) -> tuple[dict, list[str]]:
    """{column and kind: (count, largest move in ps)} of the table numbers among a
    comparison's differences, and the differences that are not table numbers."""
    groups, rest = {}, []
    for line in differences:
        found = _MOVE.match(line)
        if not found:
            rest.append(line)
            continue
        form, kind, rebuilt, committed = found.groups()
        column = f"paper, {form}" if form else "tables' form"
        group = f"{column}, {kind} (ps)"
        count, largest = groups.get(group, (0, 0.0))
        groups[group] = (count + 1, max(largest, abs(float(rebuilt) - float(committed))))
    return groups, rest


def render(rows: list[dict], profiles: dict, run: str, cost: dict | None = None,
           ci_cores=()) -> str:
    out = ["# Table build time", "",
           f"Made by `python -m acxpi.reports.table_build` on {run}. Each table set of "
           "`inv_8` (both victim edges, the five delay kinds with their grid refinement, the "
           "paper column, both noise tables and the plots) is built in a fresh process on "
           "one core with one BLAS thread, from the same driver record, by the code before "
           "and after the change, the two at once on two cores of this 8-core machine, "
           "which other work shared. Times are wall seconds.", "",
           "| set | code | grid | Thevenin | matched | exact | noise | written | total | values |",
           "|---|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    for r in rows:
        for name in ("before", "after"):
            t = r[name]
            same = "-" if name == "before" else ("equal within the sample tolerance"
                                                 if not r["differences"] else
                                                 f"{len(r['differences'])} differ")
            out.append(f"| {r['kit'].removeprefix('sky130_fd_sc_')} {r['net']} | {name} | "
                       f"{t['grid']} | {t['thevenin']} | {t['matched']} | {t['exact']} | "
                       f"{t['noise']} | {t['written']} | {t['total']:.0f} | {same} |")
    if any(r["differences"] for r in rows):
        out += ["", "Numbers of each set past the sample tolerance, after against before, by "
                "column and kind, with the largest move:", "",
                "| set | numbers | count | largest move |", "|---|---|---:|---:|"]
        others = []
        for r in rows:
            name = f"{r['kit'].removeprefix('sky130_fd_sc_')} {r['net']}"
            groups, rest = moves(r["differences"])
            out += [f"| {name} | {group} | {count} | {largest:.3f} |"
                    for group, (count, largest) in sorted(groups.items())]
            others += [f"- {name}: {line}" for line in rest]
        if others:
            out += ["", "Other differences:", ""] + others
    fastest = min(r["after"]["total"] for r in rows)
    met = sum(r["after"]["total"] < GOAL for r in rows)
    out += ["", f"The goal is under {GOAL:g} s a set on one core (architecture, section 6). "
            f"{met} of {len(rows)} sets meet it after the change; the fastest takes "
            f"{fastest:.0f} s."]
    for name, found in profiles.items():
        out += ["", f"## Profile, {name}", "",
                f"The hdll global set built again under cProfile, on one core beside the "
                f"other profile, {found['total']:.0f} s in all. Cumulative seconds include the "
                "functions called, own seconds do not.", "",
                "| function | covers | cumulative (s) | own (s) |", "|---|---|---:|---:|"]
        for function, covers in PROFILED.items():
            cumulative, own = found["functions"][function]
            out.append(f"| `{function}` | {covers} | {cumulative:.1f} | {own:.1f} |")
    if cost is not None:
        out += render_ci_cost(cost, list(ci_cores))
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.reports.table_build")
    parser.add_argument("--before", required=True, help="the commit to compare with")
    parser.add_argument("--cores", default="0,1,2,3", help="an even count of cores")
    parser.add_argument("--root", default="build", help="the build whose driver records are used")
    parser.add_argument("--out", default="reports/table-build.md")
    parser.add_argument("--ci-cores", default="0,1",
                        help="the cores of the CI cost section, after the benchmark")
    args = parser.parse_args(argv)
    cores = [int(c) for c in args.cores.split(",")]
    if len(cores) < 2 or len(cores) % 2:
        raise SystemExit("--cores must name an even count of cores")
    drivers = Path(args.root).resolve() / "drivers"
    if not drivers.is_dir():
        raise SystemExit(f"{drivers}: no driver records; run `acxpi run ci` first")
    study = kitmod.load_study("ci")
    sets = [(k, n.name) for k in study.kits for n in study.nets]
    commit = _git("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if _git("status", "--porcelain", "--untracked-files=no") else ""
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        before = scratch / "before"
        _git("worktree", "add", "--detach", str(before), args.before)
        try:
            trees = {"before": before, "after": ROOT}
            rows, pairs = [], [tuple(cores[i:i + 2]) for i in range(0, len(cores), 2)]
            for index in range(0, len(sets), len(pairs)):
                batch = sets[index:index + len(pairs)]
                begin = time.perf_counter()
                with ThreadPoolExecutor(len(batch)) as ex:
                    done = list(ex.map(lambda job: run_pair(trees, *job[0], job[1], scratch, drivers),
                                       zip(batch, pairs)))
                for (kit, net), result in zip(batch, done):
                    rows.append({"kit": kit, "net": net,
                                 "before": result["before"]["times"],
                                 "after": result["after"]["times"],
                                 "differences": compare_table_files(result["before"]["table"],
                                                                    result["after"]["table"])})
                print(f"{len(rows)} of {len(sets)} sets in {time.perf_counter() - begin:.0f} s",
                      flush=True)
            with ThreadPoolExecutor(2) as ex:
                found = list(ex.map(lambda job: profile(*job[1], "sky130_fd_sc_hdll", "global",
                                                        job[0], scratch, drivers),
                                    zip(pairs[0], trees.items())))
            profiles = dict(zip(("before", "after"), found))
        finally:
            _git("worktree", "remove", "--force", str(before))
        ci_cores = [int(c) for c in args.ci_cores.split(",")]
        cost = ci_cost(ci_cores, scratch)
    run = (f"{date.today().isoformat()}, before at {_git('rev-parse', '--short', args.before)}, "
           f"after at {commit}{dirty}")
    Path(args.out).write_text(render(rows, profiles, run, cost, ci_cores))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
