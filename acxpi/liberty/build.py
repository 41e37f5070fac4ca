"""Liberty of kit cells from acxpi's own drive decks and fitted drivers.

Tables are predicted by the driver, not simulated point by point; signoff's arcs check
simulates them again. Nothing is read from the kit's Liberty.
"""
from __future__ import annotations

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.driver.measure import LOAD_AXIS_START, SLEW_AXIS_END, STUDY_HEADROOM
from acxpi.driver.stage import BUILT, axis_end, load, not_built, recorded_fit_points
from acxpi.spice.runner import workers

from .model import Arc, Cell, Library, Pin, Table
from .writer import merge, write_library

SLEWS = np.geomspace(10e-12, SLEW_AXIS_END, 7)     # s, index_1 (input_net_transition)
LOAD_POINTS = 7         # index_2 (total_output_net_capacitance) before refinement
NS, PF = 1e9, 1e12


def load_axis(end: float) -> np.ndarray:
    """A cell's load axis before refinement, in F, from LOAD_AXIS_START to its end."""
    return np.geomspace(LOAD_AXIS_START, end, LOAD_POINTS)


def tables_from_driver(driver, slews, loads) -> dict[str, Table]:
    """cell_rise, rise_transition, cell_fall, fall_transition of a driver-like object
    (predict(edge, slews_s, loads_F) -> (delay_s, slew_s), edge = the output edge):
    rows index_1 = slews, columns index_2 = loads, in ns and pF."""
    slews = np.asarray(slews, float)
    loads = np.asarray(loads, float)
    s, c = np.meshgrid(slews, loads, indexing="ij")
    index_1 = [float(x) * NS for x in slews]
    index_2 = [float(x) * PF for x in loads]
    tables = {}
    for edge in ("rise", "fall"):
        delay, slew = driver.predict(edge, s.ravel(), c.ravel())
        for name, v in ((f"cell_{edge}", delay), (f"{edge}_transition", slew)):
            v = np.asarray(v, float).reshape(s.shape) * NS
            tables[name] = Table(list(index_1), list(index_2), v.tolist())
    return tables


INTERP_SHARE = 0.15   # share of the arc bound max(5 %, 2 ps) that interpolation may use
REFINE_ROUNDS = 4


def _bilinear(x, y, xs, ys, v):
    """Liberty's table lookup inside the grid: bilinear in the index values."""
    i = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    j = np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2)
    fx = (x - xs[i]) / (xs[i + 1] - xs[i])
    fy = (y - ys[j]) / (ys[j + 1] - ys[j])
    return (v[i, j] * (1 - fx) * (1 - fy) + v[i + 1, j] * fx * (1 - fy)
            + v[i, j + 1] * (1 - fx) * fy + v[i + 1, j + 1] * fx * fy)


def _bound(v):
    return np.maximum(0.05 * np.abs(v), 2e-12)


def refine_axes(driver, slews, loads, share=INTERP_SHARE, rounds=REFINE_ROUNDS):
    """Add index points where the table's own bilinear interpolation, at the middle of an
    interval or of a cell (geometric middles), misses the driver's prediction there by
    more than `share` of the arc bound; the middle point becomes an index point. A cell
    middle that misses splits both its intervals, unless a middle of its edges already
    splits one of them. One prediction per output edge and round covers the grid and the
    three sets of middles. Returns the axes."""
    slews, loads = np.array(slews, float), np.array(loads, float)
    for _ in range(rounds):
        ms, ml = np.sqrt(slews[:-1] * slews[1:]), np.sqrt(loads[:-1] * loads[1:])
        sets = [np.meshgrid(slews, loads, indexing="ij"),      # the grid
                np.meshgrid(ms, loads, indexing="ij"),         # middles along the slew axis
                np.meshgrid(slews, ml, indexing="ij"),         # middles along the load axis
                np.meshgrid(ms, ml, indexing="ij")]            # cell middles
        sizes = np.cumsum([0] + [a.size for a, _ in sets])
        flat_s = np.concatenate([a.ravel() for a, _ in sets])
        flat_c = np.concatenate([b.ravel() for _, b in sets])
        bad_s, bad_l = np.zeros(len(ms), bool), np.zeros(len(ml), bool)
        cells = np.zeros((len(ms), len(ml)), bool)
        for edge in ("rise", "fall"):
            for v in driver.predict(edge, flat_s, flat_c):     # delay, then slew
                v = np.asarray(v, float)
                grid = v[:sizes[1]].reshape(sets[0][0].shape)
                for n, (xs, cs) in enumerate(sets[1:], 1):
                    part = v[sizes[n]:sizes[n + 1]].reshape(xs.shape)
                    miss = np.abs(_bilinear(xs, cs, slews, loads, grid) - part) > share * _bound(part)
                    if n == 1:
                        bad_s |= miss.any(axis=1)
                    elif n == 2:
                        bad_l |= miss.any(axis=0)
                    else:
                        cells |= miss
        cells &= ~bad_s[:, None] & ~bad_l[None, :]
        bad_s |= cells.any(axis=1)
        bad_l |= cells.any(axis=0)
        if not bad_s.any() and not bad_l.any():
            break
        slews = np.sort(np.r_[slews, ms[bad_s]])
        loads = np.sort(np.r_[loads, ml[bad_l]])
    return slews, loads


def build_cell(kit, cell, corner, root="build") -> tuple[Cell, dict]:
    """The Liberty cell of one kit cell at one corner from its driver record, and the
    record's report."""
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    record = load(k, c, corner, root)
    driver, report = record.driver, record.report

    inputs = [p for p, d in c.pins.items() if d == "input"]
    missing = [p for p in inputs if p not in report["pincap_F"]]
    if missing:
        raise kitmod.KitError(f"{not_built(k, c)}: no measured capacitance of {missing}")
    arcs = [a for a in c.arcs if a["related"] == driver.input and a["pin"] == driver.output
            and "sense" in a]
    if len(arcs) != len(c.arcs):
        raise kitmod.KitError(f"{not_built(k, c)}: arcs other than "
                              f"{driver.input}->{driver.output} have no measurement")

    end = axis_end(report)
    slews, loads = refine_axes(driver, SLEWS, load_axis(end))
    tables = tables_from_driver(driver, slews, loads)
    pins = []
    for p in inputs:
        cap = report["pincap_F"][p]
        pins.append(Pin(p, "input", capacitance=(cap["rise"] + cap["fall"]) / 2 * PF,
                        rise_capacitance=cap["rise"] * PF, fall_capacitance=cap["fall"] * PF))
    for p, d in c.pins.items():
        if d == "input":
            continue
        pins.append(Pin(p, d, function=c.function[p], three_state=c.three_state.get(p),
                        max_capacitance=end * PF, max_transition=float(slews[-1]) * NS,
                        arcs=[Arc(a["related"], a["sense"], "combinational", **tables)
                              for a in arcs if a["pin"] == p]))
    return Cell(kitmod.full_name(k, c), kitmod.macro(k, c).area_um2, pins), report


def _comment(reports: list[dict]) -> str:
    forms = ", ".join(sorted({r["form"] for r in reports}))
    lines = [
        "Written by `acxpi run` (module acxpi.liberty.build).",
        f"Tables: predicted by the fitted driver (form {forms}) on the grid below, not simulated",
        "point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.",
        "Nothing is read from the kit's Liberty.",
        "max_transition: the slew axis end. max_capacitance: the load axis end, a rule and not",
        f"a measurement: the smaller of {STUDY_HEADROOM:g}x the study's heaviest net with a predicted",
        "receiver and the load at which the drive deck's stage rule puts the output transition",
        "at the slew axis end.",
    ]
    for r in reports:
        points = ", ".join(f"{p.name} ({p.slew * 1e12:g} ps, {p.load * 1e15:g} fF)"
                           for p in recorded_fit_points(r))
        lines.append(f"Fit points of {r['cell']} (input slew, load): {points}.")
    lines += [f"Simulator: {', '.join(sorted({r['simulator'] for r in reports}))}.",
              f"Drive decks: {', '.join(r['deck'] for r in reports)}."]
    return "\n".join(lines)


def build_library(study, root="build", log=print) -> list[Path]:
    """Write one library per buildable cell of the study and one merged library per kit
    and corner, from the driver records of characterise_study. Returns the written paths."""
    jobs = [(k, c, cn) for k in study.kits for c in study.cells if c in BUILT
            for cn in study.corners]
    if not jobs:
        raise kitmod.KitError(f"{study.path.name}: no cell of the study is built in this version")

    # one process per (kit, cell, corner) for the driver's table predictions
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        futures = [ex.submit(build_cell, k, c, cn, root) for k, c, cn in jobs]
        built = [f.result() for f in futures]

    written = []
    for k in study.kits:
        for cn in study.corners:
            corner = kitmod.corner(cn)
            libs = []
            for (kj, c, cnj), (cell, report) in zip(jobs, built):
                if (kj, cnj) != (k, cn):
                    continue
                lib = Library(f"{k}__{cn}__{c}", cn, corner.vdd, corner.temp, cells=[cell],
                              comment=_comment([report]))
                written.append(write_library(Path(root) / "lib" / k / cn / f"{c}.lib", lib))
                libs.append((lib, report))
            merged = merge([lib for lib, _ in libs], f"{k}__{cn}")
            merged.comment = _comment([r for _, r in libs])
            written.append(write_library(Path(root) / "lib" / k / f"{cn}.lib", merged))
    for path in written:
        log(f"wrote {path}")
    return written
