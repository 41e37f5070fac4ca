"""Liberty of kit cells from acxpi's own drive decks and fitted drivers.

Tables are predicted by the driver, not simulated point by point; signoff's arcs check
simulates them again. Nothing is read from the kit's Liberty.
"""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from acxpi import kit as kitmod
from acxpi.driver import FIT_POINTS, fit_driver, run_drive
from acxpi.driver.measure import deck_label
from acxpi.kit.lef import check_pins
from acxpi.spice.runner import ngspice_version, workers

from .model import Arc, Cell, Library, Pin, Table
from .writer import merge, write_library

# Cells that can be built now: every input has a measured capacitance (the drive deck
# measures the switching input only) and every arc starts at the switching input.
BUILT = {"inv_8"}

SLEWS = np.geomspace(10e-12, 1.5e-9, 7)      # s, index_1 (input_net_transition)
LOADS = np.geomspace(0.5e-15, 1e-12, 7)      # F, index_2 (total_output_net_capacitance)
NS, PF = 1e9, 1e12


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


INTERP_SHARE = 0.25   # share of the arc bound max(5 %, 2 ps) that interpolation may use
REFINE_ROUNDS = 3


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
    interval (geometric middle), misses the driver's prediction there by more than
    `share` of the arc bound; the middle point becomes an index point. One prediction per
    output edge and round covers the grid and both sets of middles. Returns the axes."""
    slews, loads = np.array(slews, float), np.array(loads, float)
    for _ in range(rounds):
        ms, ml = np.sqrt(slews[:-1] * slews[1:]), np.sqrt(loads[:-1] * loads[1:])
        sets = [np.meshgrid(slews, loads, indexing="ij"),      # the grid
                np.meshgrid(ms, loads, indexing="ij"),         # middles along the slew axis
                np.meshgrid(slews, ml, indexing="ij")]         # middles along the load axis
        flat_s = np.concatenate([a.ravel() for a, _ in sets])
        flat_c = np.concatenate([b.ravel() for _, b in sets])
        bad_s, bad_l = np.zeros(len(ms), bool), np.zeros(len(ml), bool)
        for edge in ("rise", "fall"):
            for v in driver.predict(edge, flat_s, flat_c):     # delay, then slew
                v = np.asarray(v, float)
                n0, n1 = sets[0][0].size, sets[1][0].size
                grid = v[:n0].reshape(sets[0][0].shape)
                for (xs, cs), part, bad, ax in ((sets[1], v[n0:n0 + n1], bad_s, 1),
                                                (sets[2], v[n0 + n1:], bad_l, 0)):
                    part = part.reshape(xs.shape)
                    miss = np.abs(_bilinear(xs, cs, slews, loads, grid) - part) > share * _bound(part)
                    bad |= miss.any(axis=ax)
        if not bad_s.any() and not bad_l.any():
            break
        slews = np.sort(np.r_[slews, ms[bad_s]])
        loads = np.sort(np.r_[loads, ml[bad_l]])
    return slews, loads


def _not_built(kit, cell) -> str:
    return f"{kitmod.kit(kit).name} {kitmod.cell(cell).name}: not built in this version (signoff/pending)"


def build_cell(kit, cell, corner, root="build", log=print) -> tuple[Cell, dict]:
    """The Liberty cell of one kit cell at one corner and its fit report; the report and
    the driver are written to <root>/drivers/<kit>/<corner>/<cell>.json."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    if c.name not in BUILT:
        raise kitmod.KitError(_not_built(k, c))
    check_pins(k, c)
    meas = run_drive(k, c, cn, FIT_POINTS, root=root, log=log)
    label = deck_label(k, c, cn)
    driver = fit_driver(meas, root=root)

    inputs = [p for p, d in c.pins.items() if d == "input"]
    missing = [p for p in inputs if p not in meas["pincap"]]
    if missing:
        raise kitmod.KitError(f"{_not_built(k, c)}: no measured capacitance of {missing}")
    arcs = [a for a in c.arcs if a["related"] == driver.input and a["pin"] == driver.output
            and "sense" in a]
    if len(arcs) != len(c.arcs):
        raise kitmod.KitError(f"{_not_built(k, c)}: arcs other than "
                              f"{driver.input}->{driver.output} have no measurement")

    slews, loads = refine_axes(driver, SLEWS, LOADS)
    tables = tables_from_driver(driver, slews, loads)
    pins = []
    for p in inputs:
        cap = meas["pincap"][p]
        pins.append(Pin(p, "input", capacitance=(cap["rise"] + cap["fall"]) / 2 * PF,
                        rise_capacitance=cap["rise"] * PF, fall_capacitance=cap["fall"] * PF))
    for p, d in c.pins.items():
        if d == "input":
            continue
        pins.append(Pin(p, d, function=c.function[p], three_state=c.three_state.get(p),
                        max_capacitance=float(loads[-1]) * PF,
                        arcs=[Arc(a["related"], a["sense"], "combinational", **tables)
                              for a in arcs if a["pin"] == p]))
    lib_cell = Cell(kitmod.full_name(k, c), kitmod.macro(k, c).area_um2, pins)

    report = {
        "kit": k.name, "cell": c.name, "corner": cn.name, "deck": label,
        "form": driver.surface.form, "rms": driver.rms,
        "rd_ohm": {e: driver.rd(e) for e in ("rise", "fall")},
        "intrinsic_s": {e: driver.intrinsic(e) for e in ("rise", "fall")},
        "hold_ohm": {s: driver.hold(s) for s in ("low", "high")},
        "pincap_F": meas["pincap"],
        "tables": {"units": {"index_1": "ns", "index_2": "pF", "values": "ns"},
                   **{name: vars(t) for name, t in tables.items()}},
    }
    path = Path(root) / "drivers" / k.name / cn.name / f"{c.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"report": report, "driver": driver.to_json()}, indent=1) + "\n")
    return lib_cell, report


def _comment(form: str, decks: list[str]) -> str:
    points = ", ".join(f"{p.name} ({p.slew * 1e12:g} ps, {p.load * 1e15:g} fF)" for p in FIT_POINTS)
    return "\n".join([
        "Written by `acxpi run` (module acxpi.liberty.build).",
        f"Tables: predicted by the fitted driver (form {form}) on the grid below, not simulated",
        "point by point. Pin capacitance: charge over swing in the drive deck. Area: kit LEF.",
        "Nothing is read from the kit's Liberty.",
        f"Fit points (input slew, load): {points}.",
        f"Simulator: {ngspice_version()}.",
        f"Drive decks: {', '.join(decks)}.",
    ])


def _print(line):
    print(line, flush=True)


def build_library(study, root="build", log=print) -> list[Path]:
    """Build every buildable cell of the study at every kit and corner; write one library
    per cell and one merged library per kit and corner. Returns the written paths."""
    jobs = []
    for k in study.kits:
        for c in study.cells:
            if c in BUILT:
                jobs += [(k, c, cn) for cn in study.corners]
            else:
                log(_not_built(k, c))
    if not jobs:
        raise kitmod.KitError(f"{study.path.name}: no cell of the study is built in this version")

    # one process per (kit, cell, corner): its deck runs in ngspice, its fit in Python
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        futures = [ex.submit(build_cell, k, c, cn, root, _print) for k, c, cn in jobs]
        built = [f.result() for f in futures]

    written = []
    for k in study.kits:
        for cn in study.corners:
            corner = kitmod.corner(cn)
            libs = []
            for (kj, c, cnj), (cell, report) in zip(jobs, built):
                if (kj, cnj) != (k, cn):
                    continue
                cap = " ".join(f"{p} {(v['rise'] + v['fall']) / 2 * 1e15:.2f} fF"
                               for p, v in report["pincap_F"].items())
                log(f"{k} {c} {cn}: form {report['form']}, "
                    f"Rd rise {report['rd_ohm']['rise']:.0f} fall {report['rd_ohm']['fall']:.0f} ohm, "
                    f"intrinsic rise {report['intrinsic_s']['rise'] * 1e12:.1f} "
                    f"fall {report['intrinsic_s']['fall'] * 1e12:.1f} ps, "
                    f"holding low {report['hold_ohm']['low']:.0f} high {report['hold_ohm']['high']:.0f} ohm, "
                    f"pin {cap}")
                lib = Library(f"{k}__{cn}__{c}", cn, corner.vdd, corner.temp, cells=[cell],
                              comment=_comment(report["form"], [report["deck"]]))
                written.append(write_library(Path(root) / "lib" / k / cn / f"{c}.lib", lib))
                libs.append((lib, report))
            merged = merge([lib for lib, _ in libs], f"{k}__{cn}")
            forms = sorted({r["form"] for _, r in libs})
            merged.comment = _comment(", ".join(forms), [r["deck"] for _, r in libs])
            written.append(write_library(Path(root) / "lib" / k / f"{cn}.lib", merged))
    for path in written:
        log(f"wrote {path}")
    return written
