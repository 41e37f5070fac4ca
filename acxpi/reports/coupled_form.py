"""reports/coupled-form.md: the form the crosstalk delay tables take, against pair.sp."""
from __future__ import annotations

import argparse
import datetime
import json
import math
import multiprocessing
import os
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

from acxpi.coupled import model as current
from acxpi.coupled import tables as tab
from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.network import Wire
from acxpi.coupled.paper import KINDS
from acxpi.coupled.search import EXTREMES, MODEL_SWEEP, SPICE_SWEEP, STEPS
from acxpi.driver.stage import load
from acxpi.kit import load_study
from acxpi.spice.runner import ngspice_version
from acxpi.verify.judge import VerifyError, multiple, worst
from acxpi.verify.playback import Playback, Unseen, unseen_points

COMMAND = "python -m acxpi.reports.coupled_form"
KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")
CELL, CORNER, RC = "inv_8", "tt_025C_1v80", "nom"
STUDY = "ci"
TAG = "study-"
PS = tab.PS
STUDY_SLEWS = ((20, 100), (100, 25), (500, 100), (100, 200), (1000, 10), (10, 400))  # aggressor, victim ps
PAPER_FORMS = ("truncated", "matched", "exact")
RECEIVERS = current.RECEIVERS
FORMS = tuple(f"paper {f}" for f in PAPER_FORMS) + tuple(
    f"{n} {r}" for n in ("1", "N") for r in RECEIVERS)
GOAL_S = 120.0
WIDTH = 90
THREADS = ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")


# POINTS
def _slews(p: Unseen) -> tuple[float, float]:
    return round(p.aggressor_slew * PS, 6), round(p.victim_slew * PS, 6)


def check_disjoint(points, unseen) -> None:
    names = {p.name for p in unseen}
    slews = {_slews(p) for p in unseen}
    clash = [p.name for p in points if p.name in names or _slews(p) in slews]
    if clash:
        raise VerifyError(f"study points {clash} are verify's own unseen points")


def study_points() -> list[Unseen]:
    rows = [round(x * PS, 6) for x in tab.AGGRESSOR_SLEWS]
    columns = [round(y * PS, 6) for y in tab.VICTIM_SLEWS]
    points = []
    for a, v in STUDY_SLEWS:
        i, j = rows.index(a), columns.index(v)
        points.append(Unseen(f"a{a}v{v}", tab.AGGRESSOR_SLEWS[i], tab.VICTIM_SLEWS[j], (i, j)))
    check_disjoint(points, unseen_points())
    return points


def table_keys():
    return [(edge, kind) for edge in tab.EDGES for kind in tab.KINDS]


# ERRORS
def table_worst(model: dict, spice: dict, points, edge: str, kind: str) -> tuple[str, float]:
    """(point, multiple) of the worst study point of one table; model values in ps, spice
    values (ps, offset ps)."""
    errors = []
    for p in points:
        key = (edge, kind, p.name)
        if key not in spice or not isinstance(spice[key], (tuple, list)) or len(spice[key]) != 2:
            raise VerifyError(f"{edge}/{kind}/{p.name}: no playback value")
        if key not in model:
            raise VerifyError(f"{edge}/{kind}/{p.name}: no model value")
        errors.append((p.name, multiple(f"{edge}/{kind}/{p.name}", model[key], spice[key][0])))
    return worst(errors)


def summary(worsts: dict) -> dict:
    """{form: (tables within the bound, tables, worst multiple, where)} from
    {form: {table: (point, multiple)}}; a failed table counts as inf."""
    out = {}
    for form, tables in worsts.items():
        within = sum(1 for _, m in tables.values() if m <= 1)
        where, top = worst([(f"{'/'.join(t)} {p}", m) for t, (p, m) in tables.items()])
        out[form] = (within, len(tables), top, where)
    return out


def by_form(results: list[dict]) -> dict:
    """{form: {(kit, net, edge, kind): (point, multiple)}} over every kit and net."""
    return {form: {(r["kit"].replace("sky130_fd_sc_", ""), r["net"], *t): v for r in results
                   for t, v in r["worsts"][form].items()} for form in FORMS}


def choose(rows: dict) -> str:
    """The form with the most tables within the bound, then the least worst multiple."""
    if not rows:
        raise VerifyError("choose: no forms")
    best = None
    for form, (within, _, top, _) in rows.items():
        if best is None or within > rows[best][0] or (within == rows[best][0] and top < rows[best][2]):
            best = form
    return best


# ONE KIT AND NET
def _net(name: str):
    found = [n for n in load_study(STUDY).nets if n.name == name]
    if not found:
        raise VerifyError(f"no net {name!r} in the {STUDY} study")
    return found[0]


def _paper(setup, form: str, points) -> tuple[dict, dict]:
    paper = setup.paper.with_form(form)
    values, failed = {}, {}
    for edge, kind in table_keys():
        try:
            for p in points:
                values[(edge, kind, p.name)] = paper.point(kind, edge, p.victim_slew,
                                                           p.aggressor_slew)[0] * PS
        except CoupledError as exc:
            failed[(edge, kind)] = str(exc)
    return values, failed


def _current(model, points) -> tuple[dict, dict]:
    def batch(keys):
        asked = [current.point(e, k, p.victim_slew, p.aggressor_slew) for e, k in keys for p in points]
        found = current.evaluate(model, asked)
        names = [(e, k, p.name) for e, k in keys for p in points]
        return {name: delay * PS for name, (delay, _) in zip(names, found)}

    # one batch; a refused lane sinks it, so then each table alone names its own refusal
    try:
        return batch(table_keys()), {}
    except CoupledError:
        pass
    values, failed = {}, {}
    for key in table_keys():
        try:
            values.update(batch([key]))
        except CoupledError as exc:
            failed[key] = str(exc)
    return values, failed


def study_setup(kit: str, net_name: str, root: str) -> dict:
    net = _net(net_name)
    where = f"{kit} {net_name}"

    def log(line):
        print(f"[{where}] {line}", flush=True)

    points = study_points()
    setup = tab.Setup.build(kit, CORNER, RC, CELL, net, root)
    setup.paper.prepare({*tab.AGGRESSOR_SLEWS, *tab.VICTIM_SLEWS})
    playback = Playback(setup, root, log)
    spice = playback.run(points=points, tag=TAG)

    models, failures, sections = {}, {}, {}
    for form in PAPER_FORMS:
        models[f"paper {form}"], failures[f"paper {form}"] = _paper(setup, form, points)
        log(f"paper {form} done")
    record, wire = setup.record, setup.wire
    for receiver in RECEIVERS:
        one, _ = current.build_model(record, wire, net, receiver, sections=1, where=where)
        many, tried = current.build_model(record, wire, net, receiver, where=where)
        sections[receiver] = {"n": many.sections, "tried": [[n, list(map(float, f))] for n, f in tried]}
        models[f"1 {receiver}"], failures[f"1 {receiver}"] = _current(one, points)
        if many.sections == 1:
            models[f"N {receiver}"], failures[f"N {receiver}"] = models[f"1 {receiver}"], failures[f"1 {receiver}"]
        else:
            models[f"N {receiver}"], failures[f"N {receiver}"] = _current(many, points)
        log(f"current-source form, {receiver} receiver, N = {many.sections}, done")

    schedule = schedule_study(setup.paper)
    log("closed form's schedule steps done")

    worsts, values = {}, {}
    for form in FORMS:
        worsts[form] = {}
        for edge, kind in table_keys():
            if (edge, kind) in failures[form]:
                worsts[form][(edge, kind)] = ("failed", math.inf)
            else:
                worsts[form][(edge, kind)] = table_worst(models[form], spice, points, edge, kind)
        values[form] = {"/".join(k): v for k, v in models[form].items()}
    return {"kit": kit, "net": net_name, "worsts": worsts, "sections": sections,
            "failures": {f: {"/".join(k): v for k, v in x.items()} for f, x in failures.items()},
            "spice": {"/".join(k): v for k, v in spice.items()}, "model": values,
            "decks": playback.decks, "schedule": schedule}


# SWITCHES OF THE CLOSED FORM'S RESISTANCE SCHEDULE
ZERO_KINDS = ("delay_same_zero_offset", "delay_opposite_zero_offset")
SCAN = 201          # offsets over the search range at the shown point
SHOWN = 3           # scan offsets shown on each side of the switch
HALVINGS = 60       # of the interval that holds a switch


def _at(paper, edge, kind, victim_slew, aggressor_slew, offset) -> dict:
    """The closed form at one offset: delay, both ramps and the resistance the other line
    sits behind in each term."""
    k = KINDS[kind]
    pair = paper.pair(edge, victim_slew, k.alpha, aggressor_slew, offset)
    return {"offset_ps": offset * PS,
            "delay_ps": paper.delay(edge, victim_slew, k.alpha, aggressor_slew, offset, k.which) * PS,
            "overlap": pair.overlap,
            "aggressor_ohm": pair.victim_resistances[1],    # while the victim ramps
            "victim_ohm": pair.coupling_resistances[0],     # while the aggressor ramps
            "victim_ramp_ps": [pair.victim.ramp.start * PS, pair.victim.end * PS],
            "aggressor_ramp_ps": [pair.aggressor.ramp.start * PS, pair.aggressor.end * PS]}


def _overlap(paper, edge, kind, victim_slew, aggressor_slew, offset) -> bool:
    return paper.pair(edge, victim_slew, KINDS[kind].alpha, aggressor_slew, offset).overlap


def flips(flags) -> list[int]:
    """Indices i where flags[i] and flags[i + 1] differ."""
    return [i for i in range(len(flags) - 1) if bool(flags[i]) != bool(flags[i + 1])]


def halve(paper, edge, kind, victim_slew, aggressor_slew, inner: float, outer: float) -> dict:
    """The offset between `inner` and `outer` (s) where the ramps' overlap changes, with the
    delay on the inner side and on the outer side, ps."""
    first = _overlap(paper, edge, kind, victim_slew, aggressor_slew, inner)
    if _overlap(paper, edge, kind, victim_slew, aggressor_slew, outer) == first:
        raise VerifyError(f"{edge} {kind} victim {victim_slew * PS:g} ps aggressor "
                          f"{aggressor_slew * PS:g} ps: no switch between offsets "
                          f"{inner * PS:g} and {outer * PS:g} ps")
    for _ in range(HALVINGS):
        middle = (inner + outer) / 2
        if _overlap(paper, edge, kind, victim_slew, aggressor_slew, middle) == first:
            inner = middle
        else:
            outer = middle
    near = _at(paper, edge, kind, victim_slew, aggressor_slew, inner)["delay_ps"]
    far = _at(paper, edge, kind, victim_slew, aggressor_slew, outer)["delay_ps"]
    return {"offset_ps": (inner + outer) / 2 * PS, "delays_ps": [near, far], "jump_ps": far - near}


def zero_offset_steps(paper, edges=tab.EDGES, kinds=ZERO_KINDS) -> list[dict]:
    """Neighbouring grid points of the zero-offset tables whose ramps overlap at one and not
    at the other, along either slew axis, each with the switch that zero offset crosses
    between them: at the overlapping point, the offset where the aggressor's ramp comes to
    lie wholly before or after the victim's as at the other point (None where the search
    range ends first)."""
    steps = []
    for edge in edges:
        for kind in kinds:
            grid = [[_at(paper, edge, kind, v, a, 0.0) for v in tab.VICTIM_SLEWS]
                    for a in tab.AGGRESSOR_SLEWS]
            lines = [("victim", a, tab.VICTIM_SLEWS, row) for a, row in zip(tab.AGGRESSOR_SLEWS, grid)]
            lines += [("aggressor", v, tab.AGGRESSOR_SLEWS, [row[j] for row in grid])
                      for j, v in enumerate(tab.VICTIM_SLEWS)]
            for axis, fixed, slews, line in lines:
                for i in flips([p["overlap"] for p in line]):
                    inside, outside = (i, i + 1) if line[i]["overlap"] else (i + 1, i)
                    victim, aggressor = ((slews[inside], fixed) if axis == "victim"
                                         else (fixed, slews[inside]))
                    after = outside_after(line[outside])
                    lo, hi = paper.offset_range(edge, victim, KINDS[kind].alpha, aggressor)
                    end = hi if after else lo
                    switch = (halve(paper, edge, kind, victim, aggressor, 0.0, end)
                              if not _overlap(paper, edge, kind, victim, aggressor, end) else None)
                    steps.append({"edge": edge, "kind": kind, "axis": axis, "fixed_ps": fixed * PS,
                                  "slews_ps": [slews[i] * PS, slews[i + 1] * PS],
                                  "delays_ps": [line[i]["delay_ps"], line[i + 1]["delay_ps"]],
                                  "step_ps": line[outside]["delay_ps"] - line[inside]["delay_ps"],
                                  "inside": [victim * PS, aggressor * PS], "switch": switch,
                                  "line": [{"slew_ps": s * PS, **p} for s, p in zip(slews, line)]})
    return steps


def outside_after(point: dict) -> bool:
    """Whether the aggressor's ramp lies after the victim's at a point where they do not
    overlap (before it otherwise)."""
    return point["aggressor_ramp_ps"][0] > point["victim_ramp_ps"][1]


def offset_scan(paper, edge, kind, victim_slew, aggressor_slew, count=SCAN) -> list[dict]:
    """The closed form at `count` offsets over the search range."""
    if count < 2:
        raise VerifyError(f"offset scan: {count} offsets")
    lo, hi = paper.offset_range(edge, victim_slew, KINDS[kind].alpha, aggressor_slew)
    return [_at(paper, edge, kind, victim_slew, aggressor_slew, lo + (hi - lo) * i / (count - 1))
            for i in range(count)]


def switches(paper, edge, kind, victim_slew, aggressor_slew, scan) -> list[dict]:
    """Every switch between neighbouring offsets of a scan, with the scan index before it."""
    return [{"index": i, **halve(paper, edge, kind, victim_slew, aggressor_slew,
                                 scan[i]["offset_ps"] / PS, scan[i + 1]["offset_ps"] / PS)}
            for i in flips([p["overlap"] for p in scan])]


def largest(steps) -> dict | None:
    """The step with the largest jump at its switch, None where no step has a switch."""
    found = [s for s in steps if s["switch"]]
    return max(found, key=lambda s: abs(s["switch"]["jump_ps"])) if found else None


def schedule_study(paper, edges=tab.EDGES, kinds=ZERO_KINDS) -> dict:
    """The zero-length ramps of the closed form's sources at the table slews, the switches
    that zero offset crosses between neighbouring points of its zero-offset tables, and a
    scan over the offset at the point of the largest jump."""
    slews = {*tab.AGGRESSOR_SLEWS, *tab.VICTIM_SLEWS}
    paper.prepare(slews)
    steps = zero_offset_steps(paper, edges, kinds)
    out = {"form": paper.form, "zero_ramps": [z._asdict() for z in paper.zero_ramps(slews)],
           "steps": steps, "shown": None}
    step = largest(steps)
    if step is None:
        return out
    victim, aggressor = (x / PS for x in step["inside"])
    scan = offset_scan(paper, step["edge"], step["kind"], victim, aggressor)
    crossed = [s for s in switches(paper, step["edge"], step["kind"], victim, aggressor, scan)
               if abs(s["offset_ps"] - step["switch"]["offset_ps"]) < 1e-6]
    if len(crossed) != 1:
        raise VerifyError(f"{step['edge']} {step['kind']} victim {victim * PS:g} ps aggressor "
                          f"{aggressor * PS:g} ps: the scan holds {len(crossed)} switches at "
                          f"{step['switch']['offset_ps']:.3f} ps")
    i = crossed[0]["index"]
    out["shown"] = {"step": step, "scan_count": len(scan), "switch": crossed[0],
                    "rows": scan[max(i - SHOWN + 1, 0):i + SHOWN + 1]}
    return out


def _span(values) -> str:
    lo, hi = min(values), max(values)
    return f"{lo:.2f}" if abs(hi - lo) < 0.005 else f"{lo:.2f} to {hi:.2f}"


def _where(step: dict) -> str:
    """The pair of points, overlapping one first."""
    other = "aggressor" if step["axis"] == "victim" else "victim"
    inside = step["inside"][0 if step["axis"] == "victim" else 1]
    outside = next(x for x in step["slews_ps"] if x != inside)
    return (f"{step['edge']} {step['kind'].replace('delay_', '')}, {other} {step['fixed_ps']:g} ps, "
            f"{step['axis']} {inside:g} to {outside:g} ps")


def schedule_lines(results: list[dict]) -> list[str]:
    """The report's section on the steps of the closed form's schedule and its zero-length
    ramps, from each result's schedule_study()."""
    studies = [(r, r["schedule"]) for r in results]
    if not studies:
        raise VerifyError("schedule section: no setups")
    lines = ["", "## Steps in the closed form's zero-offset tables", ""]
    lines += _para(
        "The closed form puts the other line behind its driver's R_d while the two ramps "
        "overlap and behind its holding resistance otherwise, so its delay jumps at the two "
        "offsets where the ramps start and stop overlapping. At zero offset each ramp starts "
        "at a time that moves with its own input slew, so a step along a slew axis can carry "
        "zero offset across one of these switches. The table counts the neighbouring grid "
        f"points of the zero-offset tables (the `{studies[0][1]['form']}` form of the tables' "
        "`paper` column) whose ramps overlap at one point and not at the other. For each such "
        "pair, the jump is the delay's change at the switch that zero offset crosses, taken "
        "at the overlapping point, and the step is the table's own change between the two "
        "points, which the slew also moves. Both are signed from the overlapping point to "
        "the other.") + [
        "", "| kit | net | pairs | largest jump (ps) | step there (ps) | where |",
        "|---|---|---|---|---|---|"]
    for r, s in studies:
        top = largest(s["steps"])
        if top is None:
            lines.append(f"| {_kit(r['kit'])} | {r['net']} | {len(s['steps'])} | | | |")
            continue
        lines.append(f"| {_kit(r['kit'])} | {r['net']} | {len(s['steps'])} | "
                     f"{top['switch']['jump_ps']:+.2f} | "
                     f"{top['step_ps']:+.2f} | {_where(top)} |")

    shown = [(r, s["shown"]) for r, s in studies if s["shown"]]
    if shown:
        top = largest([sh["step"] for _, sh in shown])
        r, sh = next((r, sh) for r, sh in shown if sh["step"] is top)
        step, switch = sh["step"], sh["switch"]
        victim, aggressor = step["inside"]
        lines += [""] + _para(
            f"The largest jump is on {_kit(r['kit'])} {r['net']}, {step['edge']} "
            f"`{step['kind']}`. At victim {victim:g} ps and aggressor {aggressor:g} ps, "
            f"{sh['scan_count']} offsets over the search range hold the switch at "
            f"{switch['offset_ps']:.2f} ps, where halving the scan interval finds the delay "
            f"moving from {switch['delays_ps'][0]:.2f} to {switch['delays_ps'][1]:.2f} ps:") + [
            "", "| offset (ps) | delay (ps) | ramps overlap | aggressor in the victim's term "
            "(ohm) | victim in the aggressor's term (ohm) |", "|---|---|---|---|---|"]
        for p in sh["rows"]:
            lines.append(f"| {p['offset_ps']:.2f} | {p['delay_ps']:.2f} | "
                         f"{'yes' if p['overlap'] else 'no'} | {p['aggressor_ohm']:.1f} | "
                         f"{p['victim_ohm']:.1f} |")
        other = "aggressor" if step["axis"] == "victim" else "victim"
        lines += [""] + _para(
            f"The same table at zero offset along the {step['axis']} slew axis, {other} "
            f"{step['fixed_ps']:g} ps, with each source's ramp from the victim input's start:") + [
            "", f"| {step['axis']} slew (ps) | delay (ps) | victim ramp (ps) | aggressor ramp (ps) "
            "| ramps overlap |", "|---|---|---|---|---|"]
        for p in step["line"]:
            v, a = p["victim_ramp_ps"], p["aggressor_ramp_ps"]
            lines.append(f"| {p['slew_ps']:g} | {p['delay_ps']:.2f} | {v[0]:.1f} to {v[1]:.1f} | "
                         f"{a[0]:.1f} to {a[1]:.1f} | {'yes' if p['overlap'] else 'no'} |")

    zero = [(r, s["zero_ramps"]) for r, s in studies if s["zero_ramps"]]
    lines += [""]
    if not zero:
        return lines + _para("No source of the closed form took a zero-length ramp at the "
                             "table slews.")
    lines += _para(
        "A source takes a zero-length ramp where even a step behind R_d Ceff is slower than "
        "the driver's own output 20-80 %, and `Paper.zero_ramps` lists each one. At the "
        "table slews these are:") + [""]
    for r, found in zero:
        for edge in tab.EDGES:
            mine = [z for z in found if z["edge"] == edge]
            if mine:
                slews = ", ".join(f"{z['slew_ps']:g}" for z in mine)
                lines += _para(
                    f"{_kit(r['kit'])} {r['net']}, {edge}: input {slews} ps, the driver's own "
                    f"20-80 % {_span([z['asked_ps'] for z in mine])} ps against the step's "
                    f"{_span([z['step_ps'] for z in mine])} ps.", bullet=True)
    return lines


# BENCHMARK
def bench(kit: str, net_name: str, root: str, receiver: str, sections: str) -> dict:
    net = _net(net_name)
    record = load(kit, CELL, CORNER, root)
    begin = time.perf_counter()
    model, _ = current.build_model(record, Wire.of(net, RC, kit), net, receiver,
                                   sections=1 if sections == "1" else None, where=f"{kit} {net_name}")
    built = time.perf_counter()
    points = [current.point(e, k, v, a) for e, k in table_keys()
              for a in tab.AGGRESSOR_SLEWS for v in tab.VICTIM_SLEWS]
    current.evaluate(model, points)
    done = time.perf_counter()
    return {"n": model.sections, "points": len(points), "build_s": built - begin, "set_s": done - built}


def _bench_process(job) -> dict:
    kit, net_name, root, form, core = job
    sections, receiver = form.split()
    env = dict(os.environ, **{name: "1" for name in THREADS})
    load_average = os.getloadavg()[0]
    out = subprocess.run(
        [sys.executable, "-m", "acxpi.reports.coupled_form", "--root", root, "--bench",
         kit, net_name, receiver, sections],
        env=env, capture_output=True, text=True, preexec_fn=lambda: os.sched_setaffinity(0, {core}))
    if out.returncode != 0:
        raise VerifyError(f"benchmark {kit} {net_name} {form}: exit {out.returncode}: "
                          f"{out.stderr.strip().splitlines()[-1:]}")
    return {**json.loads(out.stdout.strip().splitlines()[-1]), "kit": kit, "net": net_name,
            "form": form, "core": core, "load": load_average}


# REPORT
def _git() -> tuple[str, str]:
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True).stdout.strip()

    dirty = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") or "unknown", " with uncommitted changes" if dirty else ""


def _para(text: str, bullet: bool = False) -> list[str]:
    if bullet:
        return textwrap.wrap(text, WIDTH, initial_indent="- ", subsequent_indent="  ")
    return textwrap.wrap(text, WIDTH)


def _multiple(m: float) -> str:
    return "failed" if math.isinf(m) else f"{m:.2f}"


def _cell(point: str, m: float) -> str:
    return "failed" if math.isinf(m) else f"{m:.2f} {point}"


def _kit(name: str) -> str:
    return name.replace("sky130_fd_sc_", "")


def write(results: list[dict], benches: list[dict], path: Path, when: str, root: str,
          workers: int) -> str:
    points = study_points()
    worsts = by_form(results)
    rows = summary(worsts)
    chosen = choose(rows)
    short = {form: form.replace("paper ", "") for form in FORMS}
    nets = list(dict.fromkeys(r["net"] for r in results))
    decks = [d for r in results for d in r["decks"]]
    by_setup = {(_kit(r["kit"]), r["net"]): r for r in results}

    lines = ["# The form of the crosstalk delay tables", ""]
    lines += _para(
        "We compare nine forms of the `inv_8` pair model against `pair.sp`, the playback deck "
        "with the kit's transistors on an RC ladder (20 segments local, 50 global). The "
        "paper's closed form drives the net's pi with Thevenin sources and is solved by one "
        "of three two-pole forms: the paper's truncation (`truncated`), four matched moments "
        "(`matched`, the `paper` column of the tables) and the pi's exact poles (`exact`). "
        "The current-source form integrates the fitted driver surfaces on coupled pi "
        "sections, on one section (`1`) or on `N` from the section rule, with the receiver "
        "taken as its charge to half swing (`half`), its full pin capacitance (`full`) or "
        "the receiver cell's own surface (`surface`).") + [""]
    lines += _para(
        "Every table kind of both victim edges is judged at six grid points that are not "
        "verify's unseen points, each named `a<aggressor slew>v<victim slew>` in ps: "
        + ", ".join(f"`{p.name}`" for p in points) + ". The error is |model - ngspice| as a "
        "multiple of max(5 % of ngspice, 2 ps). ngspice searches its own offsets "
        f"({SPICE_SWEEP} offsets over the overlap, then up to {STEPS} golden-section steps "
        f"around each of up to {EXTREMES} local extremes within max(5 % of the best, 2 ps)), "
        f"and each current-source model runs the same search on {MODEL_SWEEP} offsets of its "
        "own waveforms.")

    commit, dirty = _git()
    wall = ", ".join(f"{sum(d['wall_s'] for d in r['decks']) / 60:.1f} min for {_kit(r['kit'])} "
                     f"{r['net']}" for r in results)
    lines += ["", "## Run", ""]
    lines += _para(f"`{COMMAND} --root {root} --workers {workers}` at commit {commit}{dirty}, "
                   f"{ngspice_version().split(' :')[0]}, {when}. `{CELL}`, {CORNER}, RC `{RC}`, "
                   f"nets of the `{STUDY}` study, driver records of the root.", bullet=True)
    lines += _para(f"{len(decks)} pair decks, {sum(d['cached'] for d in decks)} of them from "
                   f"the cache. Their first run took {wall}, one ngspice thread each.", bullet=True)

    lines += ["", "## Summary", "",
              "| form | " + " | ".join(f"within, {net}" for net in nets)
              + " | within, all | worst multiple | where |",
              "|---|" + "---|" * (len(nets) + 3)]
    for form in FORMS:
        within, count, top, where = rows[form]
        per_net = [sum(1 for t, (_, m) in worsts[form].items() if t[1] == net and m <= 1)
                   for net in nets]
        lines.append(f"| {form} | " + " | ".join(map(str, per_net))
                     + f" | {within} of {count} | {_multiple(top)} | {where} |")

    lines += ["", "## Worst error per table", "",
              "Each cell holds the worst multiple over the six points and its point.", "",
              "| kit | net | edge | table | " + " | ".join(short[f] for f in FORMS) + " |",
              "|---|---|---|---|" + "---|" * len(FORMS)]
    for r in results:
        for edge, kind in table_keys():
            cells = [_cell(*r["worsts"][form][(edge, kind)]) for form in FORMS]
            lines.append(f"| {_kit(r['kit'])} | {r['net']} | {edge} | "
                         f"{kind.replace('delay_', '')} | " + " | ".join(cells) + " |")
    failed = [(_kit(r["kit"]), r["net"], f, t, why) for r in results
              for f, x in r["failures"].items() for t, why in x.items()]
    if failed:
        lines += ["", "Refused by the model (no value, counted as a miss):", ""]
        for k, n, f, t, why in failed:
            lines += _para(f"{k} {n} {t}, {f}: {why}", bullet=True)

    for net in nets:
        lines += ["", f"## Sections on the {net} net", ""] + _para(
            "N is the smallest power of two for which doubling it moves the quiet delay of each "
            "edge (10 ps victim) and the noise peak held low and held high (10 ps aggressor) by "
            "under 0.5 %. Figures of each N tried:") + [
            "", "| kit | receiver | N tried | quiet rise (ps) | quiet fall (ps) | noise low (VDD) "
            "| noise high (VDD) |", "|---|---|---|---|---|---|---|"]
        for r in (r for r in results if r["net"] == net):
            for receiver in RECEIVERS:
                for n, (rise, fall, low, high) in r["sections"][receiver]["tried"]:
                    mark = " (N)" if n == r["sections"][receiver]["n"] else ""
                    lines.append(f"| {_kit(r['kit'])} | {receiver} | {n}{mark} | {rise * PS:.2f} | "
                                 f"{fall * PS:.2f} | {low:.4f} | {high:.4f} |")

    within, count, top, where = rows[chosen]
    ranked = sorted(FORMS, key=lambda f: (-rows[f][0], rows[f][2]))
    runner = ranked[1]
    lines += ["", "## The form the tables take", ""] + _para(
        f"The tables take `{chosen}`, which brings {within} of {count} tables within the bound "
        f"with a worst multiple of {_multiple(top)} ({where}). The forms are ranked by tables "
        f"within the bound, then by the worst multiple. The next is `{runner}`, with "
        f"{rows[runner][0]} tables within and a worst multiple of {_multiple(rows[runner][2])}.")
    per_net = {net: choose(summary({f: {t: v for t, v in worsts[f].items() if t[1] == net}
                                    for f in ranked})) for net in nets}
    if any(form != chosen for form in per_net.values()):
        counts = {net: sum(1 for t, (_, m) in worsts[f].items() if t[1] == net and m <= 1)
                  for net, f in per_net.items()}
        lines += [""] + _para(
            "Taken net by net with the same ranking, the best are "
            + ", ".join(f"{counts[net]} on the {net} net with `{f}`" for net, f in per_net.items())
            + f", {sum(counts.values())} of {count} in all.")

    missed = [(t, p, m) for t, (p, m) in sorted(worsts[chosen].items()) if m > 1]
    if missed:
        lines += ["", f"`{chosen}` misses these tables, each at its worst point:", ""]
        for t, p, m in missed:
            r = by_setup[(t[0], t[1])]
            key = f"{t[2]}/{t[3]}/{p}"
            spice = r["spice"][key][0]
            model = r["model"][chosen].get(key)
            others = [short[f] for f in FORMS if worsts[f][t][1] <= 1]
            values = "" if model is None else f" (model {model:.2f} ps, ngspice {spice:.2f} ps)"
            passes = (f"within the bound on {', '.join(others)}" if others
                      else "within the bound on no form, so it is left out")
            lines += _para(f"{' '.join(t)}: {_multiple(m)} at {p}{values}; {passes}.", bullet=True)
    nowhere = [t for t in worsts[chosen] if all(worsts[f][t][1] > 1 for f in FORMS)]
    if nowhere:
        lines += [""] + _para("No form brings these tables within the bound, so they are left "
                              "out and listed with each form's error:") + [""]
        for t in nowhere:
            lines += _para(f"{' '.join(t)}: " + ", ".join(
                f"{short[f]} {_multiple(worsts[f][t][1])}" for f in FORMS), bullet=True)
    else:
        lines += ["", "Every table is within the bound on at least one form."]

    lines += schedule_lines(results)

    bench_form = benches[0]["form"] if benches else "none"
    lines += ["", "## Benchmark", ""] + _para(
        f"One whole table set of `{bench_form}`, the best current-source form: both edges, all "
        "five kinds and all 42 grid points (420 points with the model's own offset search) in "
        "one `evaluate` call, in a process held on one core with one BLAS thread. The build "
        f"includes the section rule. The goal is {GOAL_S:.0f} s a set. The sets ran "
        f"{min(workers, len(benches))} at a time, each on its own core, and the load average "
        "at the start is the machine's, which other jobs shared.") + [
        "", "| kit | net | N | build (s) | table set (s) | total (s) | within the goal "
        "| load average |", "|---|---|---|---|---|---|---|---|"]
    for b in benches:
        total = b["build_s"] + b["set_s"]
        lines.append(f"| {_kit(b['kit'])} | {b['net']} | {b['n']} | {b['build_s']:.1f} | "
                     f"{b['set_s']:.1f} | {total:.1f} | {'yes' if total <= GOAL_S else 'no'} | "
                     f"{b['load']:.1f} |")

    notes = [
        "Six grid points a table, so a miss between them, at verify's unseen points or in a "
        "refined row or column is not seen here.",
        "The noise tables, other cells, corners and RC corners.",
        "The grid refinement: the benchmark takes the 42 base grid points without the "
        "refinement's rounds or the paper column, which the tables also compute.",
        "Whether a fit-point set with a coupled point would move the forms' errors.",
        "The benchmark leaves out the noise tables and the writing of the table file.",
    ]
    lines += ["", "## What the study does not show", ""]
    for note in notes:
        lines += _para(note, bullet=True)
    lines.append("")
    path.write_text("\n".join(lines))
    return chosen


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--root", default="build", help="build folder with drivers/ and cache/")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", default="reports/coupled-form.md")
    parser.add_argument("--bench", nargs=4, metavar=("KIT", "NET", "RECEIVER", "SECTIONS"),
                        help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.bench:
        print(json.dumps(bench(args.bench[0], args.bench[1], args.root, args.bench[2], args.bench[3])))
        return 0

    for name in THREADS:
        os.environ[name] = "1"
    nets = [n.name for n in load_study(STUDY).nets]
    jobs = [(kit, net) for kit in KITS for net in nets]
    spawn = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs)), mp_context=spawn) as ex:
        results = list(ex.map(study_setup, *zip(*jobs), [args.root] * len(jobs)))
    raw = Path(args.root) / "coupled-form.json"
    raw.write_text(json.dumps([{**r, "worsts": {f: {"/".join(t): v for t, v in w.items()}
                                                for f, w in r["worsts"].items()}}
                               for r in results], indent=1, default=str) + "\n")

    rows = summary(by_form(results))
    best = choose({f: rows[f] for f in FORMS if not f.startswith("paper")})
    cores = sorted(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=min(args.workers, len(jobs))) as ex:
        benches = list(ex.map(_bench_process, [(kit, net, args.root, best, cores[i % len(cores)])
                                               for i, (kit, net) in enumerate(jobs)]))
    chosen = write(results, benches, Path(args.out), datetime.date.today().isoformat(), args.root,
                   args.workers)
    print(f"wrote {args.out}: the tables take {chosen}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
