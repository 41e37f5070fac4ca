"""Driver-form study on inv_8: python -m acxpi.driver.study [--root build]"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

from .measure import Point

BOUND_PCT, BOUND_PS = 5.0, 2.0
SWEEPS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sweeps"
SWEEP_KINDS = {"7x7": ("inv_8.json", 49), "grid": ("inv_8_grid.json", 508)}   # file, points
CELL, CORNER = "inv_8", "tt_025C_1v80"
KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")
WEIGHTS_FF = (2, 5, 10, 20)      # edge weights (form.C_REF) tried on phys-caps
KEYS = ("slew_ps", "load_ff", "rise_delay_ps", "rise_slew_ps", "fall_delay_ps", "fall_slew_ps")
EDGES = ("rise", "fall")
TABLES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "slew"),
          "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "slew")}
SHORT = {"sky130_fd_sc_hdll": "hdll", "sky130_fd_sc_hd": "hd"}

# The fit points shipped before the present set, on an axis of 1 fF to 1 pF; they were
# mapped onto 1 fF to each cell's load axis end as the present set is.
EARLIER_POINTS = [Point(f"f{i}", s * 1e-12, c * 1e-15) for i, (s, c) in enumerate(
    [(10, 1), (10, 1000), (1500, 1), (1500, 1000), (80, 50), (500, 400), (1000, 15), (200, 4)])]
POINT_SETS = ("shipped", "earlier")


def multiples(pred, meas) -> np.ndarray:
    """|pred - meas| / max(5 % of |meas|, 2 ps) per point; a missing prediction (nan) is
    an infinite error, never a pass."""
    pred = np.asarray(pred, float); meas = np.asarray(meas, float)
    if pred.shape != meas.shape:
        raise ValueError(f"prediction shape {pred.shape} != measurement shape {meas.shape}")
    if not np.isfinite(meas).all():
        raise ValueError("measurement holds a non-finite value")
    bound = np.maximum(BOUND_PCT / 100 * np.abs(meas), BOUND_PS)
    err = np.abs(pred - meas) / bound
    return np.where(np.isfinite(err), err, math.inf)


def judge(pred, meas) -> tuple[float, int]:
    """(worst multiple, number of points over 1.0)."""
    m = multiples(pred, meas)
    if m.size == 0:
        raise ValueError("nothing to judge")
    return float(m.max()), int((m > 1.0).sum())


def sweep_path(kit: str, kind: str) -> Path:
    if kind not in SWEEP_KINDS:
        raise ValueError(f"no sweep kind {kind!r}; the kinds are {', '.join(SWEEP_KINDS)}")
    return SWEEPS / f"{kit}__{SWEEP_KINDS[kind][0]}"


def load_sweep(path, kind: str = "7x7") -> dict:
    """A committed sweep file of the given kind; a missing, unparsable or incomplete file,
    or one with another kind's point count, raises."""
    if kind not in SWEEP_KINDS:
        raise ValueError(f"no sweep kind {kind!r}; the kinds are {', '.join(SWEEP_KINDS)}")
    count = SWEEP_KINDS[kind][1]
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"sweep file missing: {path}")
    try:
        d = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not JSON ({e})") from None
    for k in ("kit", "cell", "corner", "points"):
        if k not in d:
            raise ValueError(f"{path}: no {k!r}")
    pts = d["points"]
    if not isinstance(pts, list) or len(pts) != count:
        raise ValueError(f"{path}: expected {count} points, found "
                         f"{len(pts) if isinstance(pts, list) else pts!r}")
    for i, p in enumerate(pts):
        if not isinstance(p, dict):
            raise ValueError(f"{path}: point {i} is {p!r}")
        for k in KEYS:
            v = p.get(k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"{path}: point {i}: {k} is {v!r}")
    return d


def mapped(points, end: float) -> list[Point]:
    """A set of fit points with its loads moved geometrically from its lightest and
    heaviest onto its lightest to `end`, as driver.stage.fit_points moves FIT_POINTS."""
    low, high = min(p.load for p in points), max(p.load for p in points)
    if not (math.isfinite(end) and end > low and high > low):
        raise ValueError(f"fit points: load axis end {end!r} F is not above {low:g} F")
    return [Point(p.name, p.slew,
                  float(f"{low * (end / low) ** (math.log(p.load / low) / math.log(high / low)):.6g}"))
            for p in points]


def fit_points(kit: str, which: str = "shipped") -> tuple[list[Point], float]:
    """The fit points of one set on the kit's inv_8 load axis, and the axis end in F. The
    shipped set comes from the driver stage itself, on the default study's axis."""
    from acxpi import kit as kitmod
    from .measure import load_axis
    from .stage import fit_points as stage_points
    if which not in POINT_SETS:
        raise ValueError(f"no fit-point set {which!r}; the sets are {', '.join(POINT_SETS)}")
    end = load_axis(kit, CELL, CORNER, kitmod.load_study()).end
    return (stage_points(end) if which == "shipped" else mapped(EARLIER_POINTS, end)), end


def _where(pts, index) -> dict:
    return {"slew_ps": pts[index]["slew_ps"], "load_ff": pts[index]["load_ff"]}


def evaluate(driver, sweep: dict, measured: dict, end: float) -> dict:
    """Per output edge: the worst multiple of delay and slew over the sweep's unseen
    points, with where it lies and how many points are over 1.0; the points with either
    over; and the worst multiples at the fit points themselves against the drive deck's
    measurement `measured` (a run_drive result). A sweep point is unseen when its load is
    within the axis end `end` (F) and it is no fit point. A point whose predicted edge
    never finishes counts as an infinite error."""
    pts = sweep["points"]
    slew_ps = np.array([p["slew_ps"] for p in pts], float)
    load_ff = np.array([p["load_ff"] for p in pts], float)
    fit = measured.get("points") or {}
    if not fit:
        raise ValueError("the fit-point measurement holds no point")
    fit_ps = np.array([p["slew"] * 1e12 for p in fit.values()])
    fit_ff = np.array([p["load"] * 1e15 for p in fit.values()])
    seen = (np.isclose(slew_ps[:, None], fit_ps, rtol=1e-6, atol=0)
            & np.isclose(load_ff[:, None], fit_ff, rtol=1e-6, atol=0)).any(axis=1)
    inside = load_ff <= end * 1e15 * (1 + 1e-9)
    unseen = np.nonzero(inside & ~seen)[0]
    if not len(unseen):
        raise ValueError(f"no unseen sweep point within the load axis end {end * 1e15:g} fF")
    out = {}
    for edge in EDGES:
        predicted = driver.predict(edge, slew_ps[unseen] * 1e-12, load_ff[unseen] * 1e-15,
                                   strict=False)
        row = {"unseen": len(unseen), "seen": int((inside & seen).sum())}
        each = {}
        for q, values in zip(("delay", "slew"), predicted):
            m = multiples(np.asarray(values) * 1e12, [pts[i][f"{edge}_{q}_ps"] for i in unseen])
            each[q] = m
            row[q] = float(m.max())
            row[f"{q}_at"] = _where(pts, unseen[int(np.argmax(m))])
            row[f"{q}_over"] = int((m > 1.0).sum())
        either = np.maximum(each["delay"], each["slew"])
        row["failing"] = int((either > 1.0).sum())
        row["worst"] = {**_where(pts, unseen[int(np.argmax(either))]), "multiple": float(either.max())}
        row["fit_delay"], row["fit_slew"] = fit_multiples(driver, measured, edge)
        out[edge] = row
    return out


def fit_multiples(driver, measured: dict, edge: str) -> tuple[float, float]:
    """The worst delay and slew multiples of one output edge at the fit points, against
    the drive deck's own measurement there."""
    arc = f"{measured['input']}->{measured['output']} {edge}"
    points = list(measured["points"].values())
    try:
        md = [p["edges"][arc]["delay"] * 1e12 for p in points]
        ms = [p["edges"][arc]["slew"] * 1e12 for p in points]
    except (KeyError, TypeError):
        raise ValueError(f"the fit-point measurement has no {arc!r} delay and slew "
                         f"at every point") from None
    d, sl = driver.predict(edge, [p["slew"] for p in points], [p["load"] for p in points],
                           strict=False)
    return (judge(np.asarray(d) * 1e12, md)[0], judge(np.asarray(sl) * 1e12, ms)[0])


def one(kit: str, form: str, root: str, c_ref: float, which: str = "shipped") -> dict:
    """Fit one form on one set of the kit's fit points and judge it on both sweeps."""
    from acxpi.driver import fit_driver, run_drive
    from acxpi.spice.runner import ngspice_version
    points, end = fit_points(kit, which)
    sweeps = {kind: load_sweep(sweep_path(kit, kind), kind) for kind in SWEEP_KINDS}
    for kind, sweep in sweeps.items():
        if (sweep["kit"], sweep["cell"], sweep["corner"]) != (kit, CELL, CORNER):
            raise ValueError(f"{sweep_path(kit, kind)}: a sweep of {sweep['kit']} "
                             f"{sweep['cell']} {sweep['corner']}")
    meas = run_drive(kit, CELL, CORNER, points, root=root, log=lambda *_: None)
    drv = fit_driver(meas, form, c_ref=c_ref)
    return {"kit": kit, "form": form, "c_ref_ff": round(c_ref * 1e15, 6), "points": which,
            "axis_end_ff": round(end * 1e15, 6),
            "fit_points": [{"name": p.name, "slew_ps": round(p.slew * 1e12, 6),
                            "load_ff": round(p.load * 1e15, 6)} for p in points],
            "rms": drv.rms, "fit": drv.fit,
            "result": {kind: evaluate(drv, sweep, meas, end) for kind, sweep in sweeps.items()},
            "rd": {e: _finished(drv.rd, e) for e in EDGES},
            "intrinsic": {e: _finished(drv.intrinsic, e) for e in EDGES},
            "hold": {s: drv.hold(s) for s in ("low", "high")},
            "params": drv.surface.params,
            "ngspice": ngspice_version(),
            "sweep_ngspice": {kind: s.get("ngspice") for kind, s in sweeps.items()}}


def _finished(figure, edge):
    # a form whose simulated edge never finishes has no such figure; say so in the record
    try:
        return figure(edge)
    except RuntimeError as exc:
        return f"unfinished: {exc}"


def run(kits, forms, root="build", log=print, workers=None, weights_ff=WEIGHTS_FF) -> list[dict]:
    """Every (kit, form) at the default edge weight, phys-caps at each edge weight, all on
    the shipped fit points, and the chosen form on the earlier fit points; one process
    each. The fit points' decks come from the cache or run first, once per kit and set."""
    from concurrent.futures import ProcessPoolExecutor
    from acxpi.driver import C_REF, FORM, run_drive
    from acxpi.spice.runner import workers as nworkers
    for k in kits:
        for which in POINT_SETS:
            run_drive(k, CELL, CORNER, fit_points(k, which)[0], root=root, log=log)
    jobs = [(k, f, root, C_REF, "shipped") for k in kits for f in forms]
    jobs += [(k, "phys-caps", root, w * 1e-15, "shipped") for k in kits for w in weights_ff
             if not math.isclose(w * 1e-15, C_REF)]
    jobs += [(k, FORM, root, C_REF, "earlier") for k in kits]
    with ProcessPoolExecutor(max_workers=min(workers or nworkers(), len(jobs))) as ex:
        rows = list(ex.map(one, *zip(*jobs)))
    for r in rows:
        for kind, res in r["result"].items():
            log(f"{r['kit']} {r['form']} ({r['c_ref_ff']:g} fF, {r['points']} points) {kind}: "
                + "  ".join(f"{e} delay {res[e]['delay']:.2f} slew {res[e]['slew']:.2f} "
                            f"failing {res[e]['failing']}/{res[e]['unseen']}" for e in EDGES))
    return rows


def first_within(rows, forms, kinds=tuple(SWEEP_KINDS), limit: float = 1.0):
    """The stop rule: the first of `forms` whose worst unseen delay and slew multiples are
    at or under `limit` on every kit, edge and named sweep, among the rows fitted on the
    shipped points at the default edge weight; None when no form is."""
    from acxpi.driver import C_REF
    chosen = [r for r in rows if r["points"] == "shipped"
              and math.isclose(r["c_ref_ff"] * 1e-15, C_REF)]
    kits = {r["kit"] for r in chosen}
    for form in forms:
        mine = [r for r in chosen if r["form"] == form]
        if not mine or {r["kit"] for r in mine} != kits:
            continue
        worst = max(r["result"][kind][e][q] for r in mine for kind in kinds
                    for e in EDGES for q in ("delay", "slew"))
        if worst <= limit:
            return form
    return None


# the timed refit's parameters before the self capacitances were held at the sample fit's
# values; the flat-direction figures compare both sets at the fitted driver
EARLIER_TIMED = ("cm", "cmn", "cmp", "cs", "csn", "csp", "n_vt", "p_vt",
                 "n_eta", "p_eta", "n_n", "p_n")


def flat_directions(row: dict, root: str, shown: int = 3) -> dict:
    """The refit's Jacobian at the driver that one row of run() fitted, on that row's fit
    points, for the refit's parameters and for the earlier set: its smallest singular
    values (residual multiples per unit of parameter: V, fF or none) and the parameters
    that carry each direction."""
    from acxpi.driver import fit_edges, run_drive
    from acxpi.driver.form import TIMED, Surface, timing_jacobian, timing_residuals
    from threadpoolctl import threadpool_limits
    kit, form = row["kit"], row["form"]
    points = [Point(p["name"], p["slew_ps"] * 1e-12, p["load_ff"] * 1e-15) for p in row["fit_points"]]
    meas = run_drive(kit, CELL, CORNER, points, root=root, log=lambda *_: None)
    surf = Surface(form, meas["vdd"], dict(row["params"]))
    out = {"kit": kit, "form": form, "points": row["points"], "sets": {}}
    with threadpool_limits(limits=1):
        for label, names in (("refit", TIMED[form]), ("earlier", EARLIER_TIMED)):
            x = [surf.params[n] for n in names]
            residuals = timing_residuals(surf, fit_edges(meas), names)
            jac = timing_jacobian(residuals, x, np.full(len(x), -np.inf), np.full(len(x), np.inf))
            out["sets"][label] = {"parameters": list(names), **smallest_directions(jac, names, shown)}
    return out


def smallest_directions(jac, names, shown: int = 3, share: float = 0.3) -> dict:
    """The largest singular value of a Jacobian and its `shown` smallest, smallest first,
    each with the parameters that carry at least `share` of its direction."""
    jac = np.asarray(jac, float)
    if jac.ndim != 2 or jac.shape[1] != len(names) or not np.isfinite(jac).all():
        raise ValueError(f"Jacobian of shape {jac.shape} for {len(names)} parameters, or not finite")
    _, values, vectors = np.linalg.svd(jac, full_matrices=False)
    order = np.argsort(values, kind="stable")
    return {"largest": float(values.max()),
            "smallest": [{"value": float(values[k]),
                          "carried_by": {n: round(float(v), 3) for n, v in zip(names, vectors[k])
                                         if abs(v) >= share}}
                         for k in order[:shown]]}


# REPORT ROWS

def _line(cells) -> str:
    return "| " + " | ".join(cells) + " |"


def _at(where: dict) -> str:
    slew, load = (float(f"{where[k]:.3g}") for k in ("slew_ps", "load_ff"))
    return f"{slew:g} ps / {load:g} fF"


def flat_markdown(found: list[dict]) -> str:
    lines = []
    for item in found:
        for label, d in item["sets"].items():
            cells = [SHORT.get(item["kit"], item["kit"]), f"{label} ({len(d['parameters'])})",
                     f"{d['largest']:.3g}"]
            cells += [f"{x['value']:.3g} ({', '.join(x['carried_by'])})" for x in d["smallest"]]
            lines.append(_line(cells))
    return "\n".join(lines)


def markdown(rows, kind: str, fit: bool = True) -> str:
    """The forms table's rows on one sweep: kit, form, edge weight, then per edge the
    worst unseen delay and slew multiples, the failing count and, with fit, the fit
    points' worst."""
    lines = []
    for r in rows:
        cells = [SHORT.get(r["kit"], r["kit"]), r["form"], f"{r['c_ref_ff']:g}"]
        for e in EDGES:
            x = r["result"][kind][e]
            cells += [f"{x['delay']:.2f}", f"{x['slew']:.2f}", str(x["failing"])]
            if fit:
                cells.append(f"{x['fit_delay']:.2f}/{x['fit_slew']:.2f}")
        lines.append(_line(cells))
    return "\n".join(lines)


def weight_markdown(rows) -> str:
    """The edge-weight table's rows: kit, edge weight, sweep, then per edge the worst
    unseen delay and slew multiples and the failing count."""
    lines = []
    for r in rows:
        for kind in SWEEP_KINDS:
            cells = [SHORT.get(r["kit"], r["kit"]), f"{r['c_ref_ff']:g} fF", kind]
            for e in EDGES:
                x = r["result"][kind][e]
                cells += [f"{x['delay']:.2f}", f"{x['slew']:.2f}", str(x["failing"])]
            lines.append(_line(cells))
    return "\n".join(lines)


def points_markdown(earlier: dict, shipped: dict, kind: str = "grid") -> str:
    """The fit-point sets table's rows for one kit: per table, the worst unseen multiple,
    where it lies and the points over 1.0, fitted on the earlier set and on the shipped."""
    lines = []
    for table, (edge, q) in TABLES.items():
        cells = [SHORT.get(shipped["kit"], shipped["kit"]), table]
        for r in (earlier, shipped):
            x = r["result"][kind][edge]
            cells += [f"{x[q]:.2f}", _at(x[f"{q}_at"]), f"{x[f'{q}_over']}/{x['unseen']}"]
        lines.append(_line(cells))
    return "\n".join(lines)


def main(argv=None):
    from acxpi.driver import C_REF, FORM
    from acxpi.driver.form import FORMS
    ap = argparse.ArgumentParser(prog="python -m acxpi.driver.study")
    ap.add_argument("--root", default="build")
    ap.add_argument("--json", help="the full output (default: ROOT/reports/driver-fit.json)")
    a = ap.parse_args(argv)
    json_path = Path(a.json or Path(a.root) / "reports" / "driver-fit.json")
    rows = run(KITS, FORMS, a.root)
    default = [r for r in rows if r["points"] == "shipped"
               and math.isclose(r["c_ref_ff"] * 1e-15, C_REF)]
    weights = sorted((r for r in rows if r["points"] == "shipped" and r["form"] == "phys-caps"),
                     key=lambda r: (KITS.index(r["kit"]), r["c_ref_ff"]))
    chosen = {r["kit"]: r for r in default if r["form"] == FORM}
    earlier = {r["kit"]: r for r in rows if r["points"] == "earlier"}
    flat = [flat_directions(chosen[k], a.root) for k in KITS]
    stop = {"+".join(kinds): first_within(rows, FORMS, kinds)
            for kinds in (("7x7",), ("grid",), tuple(SWEEP_KINDS))}
    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps({"forms": rows, "flat_directions": flat, "stop_rule": stop},
                                    indent=1))
    for kind in SWEEP_KINDS:
        print(f"forms on the {kind} sweep")
        print(markdown(default, kind, fit=kind == "7x7"))
        print()
    print("edge weight")
    print(weight_markdown(weights))
    print()
    print("fit-point sets, earlier then shipped, on the grid sweep")
    print("\n".join(points_markdown(earlier[k], chosen[k]) for k in KITS))
    print()
    print(flat_markdown(flat))
    print()
    for kinds, form in stop.items():
        print(f"stop rule on {kinds}: {form or 'no form'}")
    print(f"wrote {json_path}")


if __name__ == "__main__":
    main()
