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


def render(rows: list[dict], profiles: dict, run: str) -> str:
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
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.reports.table_build")
    parser.add_argument("--before", required=True, help="the commit to compare with")
    parser.add_argument("--cores", default="0,1,2,3", help="an even count of cores")
    parser.add_argument("--root", default="build", help="the build whose driver records are used")
    parser.add_argument("--out", default="reports/table-build.md")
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
    run = (f"{date.today().isoformat()}, before at {_git('rev-parse', '--short', args.before)}, "
           f"after at {commit}{dirty}")
    Path(args.out).write_text(render(rows, profiles, run))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
