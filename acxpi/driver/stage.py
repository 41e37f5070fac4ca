"""The driver stage: drive deck, fit and driver record of every kit cell of a study."""
from __future__ import annotations

import json
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from acxpi import kit as kitmod
from acxpi.kit.lef import check_pins
from acxpi.spice.runner import ngspice_version, workers

from . import EDGES, FIT_POINTS, Driver, fit_driver
from .measure import Point, deck_label, load_axis, run_drive

# Cells that can be built now: every input has a measured capacitance (the drive deck
# measures the switching input only) and every arc starts at the switching input.
BUILT = {"inv_8"}
REPORT_KEYS = ("kit", "cell", "corner", "deck", "simulator", "form", "rms", "rd_ohm",
               "intrinsic_s", "hold_ohm", "pincap_F", "pincap_half_F", "pin_charge_F")
FIT_LOADS = (min(p.load for p in FIT_POINTS), max(p.load for p in FIT_POINTS))    # F


@dataclass
class DriverRecord:
    driver: Driver
    report: dict


def not_built(kit, cell) -> str:
    return f"{kitmod.kit(kit).name} {kitmod.cell(cell).name}: not built in this version (signoff/pending)"


def record_path(kit, cell, corner, root="build") -> Path:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    return Path(root) / "drivers" / k.name / cn.name / f"{c.name}.json"


def fit_points(end: float) -> list[Point]:
    """FIT_POINTS with their loads moved geometrically from FIT_LOADS onto the lightest of
    them to `end`, the cell's load axis end, so that the heaviest fit loads equal it."""
    low, high = FIT_LOADS
    if not (math.isfinite(end) and end > low):
        raise ValueError(f"fit points: load axis end {end!r} F is not above {low:g} F")
    points = []
    for p in FIT_POINTS:
        share = math.log(p.load / low) / math.log(high / low)
        points.append(Point(p.name, p.slew, float(f"{low * (end / low) ** share:.6g}")))
    return points


def characterise(kit, cell, corner, root="build", log=print, study=None) -> Path:
    """Run (or take from the cache) the drive deck of one kit cell at one corner, fit its
    driver and write the driver record; returns the record's path. The study's nets and RC
    corners bound the load axis; None takes the default study."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    if c.name not in BUILT:
        raise kitmod.KitError(not_built(k, c))
    check_pins(k, c)
    axis = load_axis(k, c, cn, study if study is not None else kitmod.load_study())
    points = fit_points(axis.end)
    meas = run_drive(k, c, cn, points, root=root, log=log)
    driver = fit_driver(meas, root=root)

    report = {
        "kit": k.name, "cell": c.name, "corner": cn.name, "deck": deck_label(k, c, cn),
        "simulator": ngspice_version(),
        "form": driver.surface.form, "rms": driver.rms,
        "rd_ohm": {e: driver.rd(e) for e in EDGES},
        "intrinsic_s": {e: driver.intrinsic(e) for e in EDGES},
        "hold_ohm": {s: driver.hold(s) for s in ("low", "high")},
        "pincap_F": meas["pincap"],
        "pincap_half_F": meas["pincap_half"],
        "pin_charge_F": meas["pin_charge"],
        "load_axis_end_F": axis.end,
        "load_axis_bounds_F": {"study": axis.study, "transition": axis.transition},
        "fit_points": [{"name": p.name, "slew_s": p.slew, "load_F": p.load} for p in points],
    }
    path = record_path(k, c, cn, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"report": report, "driver": driver.to_json()}, indent=1) + "\n")
    return path


def load(kit, cell, corner, root="build") -> DriverRecord:
    k, c, cn = kitmod.kit(kit), kitmod.cell(cell), kitmod.corner(corner)
    path = record_path(k, c, cn, root)
    hint = "run `acxpi run` first"
    if not path.is_file():
        raise kitmod.KitError(f"{path}: no driver record; {hint}")
    try:
        data = json.loads(path.read_text())
        record = DriverRecord(Driver.from_json(data["driver"]), dict(data["report"]))
    except (ValueError, KeyError, TypeError) as exc:
        raise kitmod.KitError(f"{path}: garbled driver record ({type(exc).__name__}: {exc}); "
                              f"{hint}") from None
    missing = [key for key in REPORT_KEYS if key not in record.report]
    if missing:
        raise kitmod.KitError(f"{path}: driver record without {', '.join(missing)}; {hint}")
    found = (record.report["kit"], record.report["cell"], record.report["corner"])
    if found != (k.name, c.name, cn.name):
        raise kitmod.KitError(f"{path}: driver record of {' '.join(map(str, found))}; {hint}")
    return record


def _record_error(report: dict, key: str) -> kitmod.KitError:
    where = " ".join(str(report.get(name, "?")) for name in ("kit", "cell", "corner"))
    return kitmod.KitError(f"{where}: driver record without a usable {key}; run `acxpi run` again")


def axis_end(report: dict) -> float:
    """The load axis end of a driver record's report, in F; a record written before the
    axis was the cell's own has none and is refused."""
    end = report.get("load_axis_end_F")
    if isinstance(end, bool) or not isinstance(end, (int, float)) or not (math.isfinite(end) and end > 0):
        raise _record_error(report, "load_axis_end_F (its max_capacitance)")
    return float(end)


def recorded_fit_points(report: dict) -> list[Point]:
    """The fit points a driver record's drive deck ran."""
    try:
        points = [Point(str(p["name"]), float(p["slew_s"]), float(p["load_F"]))
                  for p in report["fit_points"]]
    except (KeyError, TypeError, ValueError):
        raise _record_error(report, "fit_points") from None
    if not points:
        raise _record_error(report, "fit_points")
    return points


def _print(line):
    print(line, flush=True)


def _summary(record: DriverRecord) -> str:
    r = record.report
    cap = " ".join(f"{p} {(v['rise'] + v['fall']) / 2 * 1e15:.2f} fF" for p, v in r["pincap_F"].items())
    timing = record.driver.fit.get("timing")
    refit = (f"refit stopped on its {timing['stopped']} after {timing['evaluations']} "
             f"evaluations, " if timing else "")
    return (f"form {r['form']}, {refit}"
            f"Rd rise {r['rd_ohm']['rise']:.0f} fall {r['rd_ohm']['fall']:.0f} ohm, "
            f"intrinsic rise {r['intrinsic_s']['rise'] * 1e12:.1f} "
            f"fall {r['intrinsic_s']['fall'] * 1e12:.1f} ps, "
            f"holding low {r['hold_ohm']['low']:.0f} high {r['hold_ohm']['high']:.0f} ohm, "
            f"pin {cap}, load axis end {axis_end(r) * 1e15:g} fF")


def characterise_study(study, root="build", log=print) -> list[Path]:
    """Characterise every buildable cell of the study at every kit and corner; a cell
    outside BUILT is named in the log and left out. Returns the record paths."""
    jobs = []
    for k in study.kits:
        for c in study.cells:
            if c in BUILT:
                jobs += [(k, c, cn) for cn in study.corners]
            else:
                log(not_built(k, c))
    if not jobs:
        raise kitmod.KitError(f"{study.path.name}: no cell of the study is built in this version")

    # one process per (kit, cell, corner): its deck runs in ngspice, its fit in Python
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        futures = [ex.submit(characterise, k, c, cn, root, _print, study) for k, c, cn in jobs]
        paths = [f.result() for f in futures]

    for k in study.kits:
        for cn in study.corners:
            for kj, c, cnj in jobs:
                if (kj, cnj) == (k, cn):
                    log(f"{k} {c} {cn}: {_summary(load(k, c, cn, root))}")
    return paths
