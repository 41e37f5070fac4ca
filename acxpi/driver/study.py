"""Driver-form study on the inv_8 sweeps: python -m acxpi.driver.study [--root build]"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

BOUND_PCT, BOUND_PS = 5.0, 2.0
SWEEPS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sweeps"
WEIGHTS_FF = (2, 5, 10, 20)      # edge weights (form.C_REF) tried on phys-caps
KEYS = ("slew_ps", "load_ff", "rise_delay_ps", "rise_slew_ps", "fall_delay_ps", "fall_slew_ps")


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


def load_sweep(path) -> dict:
    """A committed sweep file; a missing, unparsable or incomplete file raises."""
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
    if not isinstance(pts, list) or len(pts) != 49:
        raise ValueError(f"{path}: expected 49 points, found {len(pts) if isinstance(pts, list) else pts!r}")
    for i, p in enumerate(pts):
        for k in KEYS:
            v = p.get(k)
            if not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ValueError(f"{path}: point {i}: {k} is {v!r}")
    return d


def evaluate(driver, sweep: dict, fit_points) -> dict:
    """Per output edge: worst unseen multiple for delay and slew, failing count, and the
    worst multiple on the fit points themselves. A point whose predicted edge never
    finishes counts as an infinite error."""
    pts = sweep["points"]
    s = np.array([p["slew_ps"] for p in pts]) * 1e-12
    c = np.array([p["load_ff"] for p in pts]) * 1e-15
    fit = {(round(p.slew * 1e12, 6), round(p.load * 1e15, 6)) for p in fit_points}
    seen = np.array([(p["slew_ps"], p["load_ff"]) in fit for p in pts])
    if seen.sum() != len(fit):
        raise ValueError("the fit points are not all points of the sweep")
    unseen = ~seen
    out = {}
    for edge in ("rise", "fall"):
        d, sl = driver.predict(edge, s, c, strict=False)
        d, sl = np.asarray(d) * 1e12, np.asarray(sl) * 1e12
        md = np.array([p[f"{edge}_delay_ps"] for p in pts])
        ms = np.array([p[f"{edge}_slew_ps"] for p in pts])
        delay, _ = judge(d[unseen], md[unseen])
        slew, _ = judge(sl[unseen], ms[unseen])
        fit_delay, _ = judge(d[seen], md[seen])
        fit_slew, _ = judge(sl[seen], ms[seen])
        worst = np.maximum(multiples(d, md), multiples(sl, ms))
        out[edge] = {"delay": delay, "slew": slew,
                     "failing": int((worst[unseen] > 1.0).sum()), "unseen": int(unseen.sum()),
                     "fit_delay": fit_delay, "fit_slew": fit_slew,
                     "worst": [_worst(pts, worst, unseen)]}
    return out


def _worst(pts, worst, unseen):
    i = int(np.argmax(np.where(unseen, worst, -1.0)))
    return {"slew_ps": pts[i]["slew_ps"], "load_ff": pts[i]["load_ff"], "multiple": float(worst[i])}


def one(kit: str, form: str, root: str, c_ref: float) -> dict:
    """Fit one form on one kit's fit points and judge it on that kit's sweep."""
    from acxpi.driver import FIT_POINTS, fit_driver, run_drive
    from acxpi.spice.runner import ngspice_version
    sweep = load_sweep(SWEEPS / f"{kit}__inv_8.json")
    meas = run_drive(kit, "inv_8", sweep["corner"], FIT_POINTS, root=root, log=lambda *_: None)
    drv = fit_driver(meas, form, c_ref=c_ref)
    res = evaluate(drv, sweep, FIT_POINTS)
    return {"kit": kit, "form": form, "c_ref_ff": round(c_ref * 1e15, 6), "rms": drv.rms,
            "result": res,
            "rd": {e: _finished(drv.rd, e) for e in ("rise", "fall")},
            "intrinsic": {e: _finished(drv.intrinsic, e) for e in ("rise", "fall")},
            "hold": {s: drv.hold(s) for s in ("low", "high")},
            "params": drv.surface.params,
            "ngspice": ngspice_version(), "sweep_ngspice": sweep.get("ngspice")}


def _finished(figure, edge):
    # a form whose simulated edge never finishes has no such figure; say so in the record
    try:
        return figure(edge)
    except RuntimeError as exc:
        return f"unfinished: {exc}"


def run(kits, forms, root="build", log=print, workers=None, weights_ff=WEIGHTS_FF) -> list[dict]:
    """Every (kit, form) at the default edge weight, and phys-caps at each edge weight,
    one process each (the fit points' deck comes from the cache or runs first, once per
    kit)."""
    from concurrent.futures import ProcessPoolExecutor
    from acxpi.driver import C_REF, FIT_POINTS, run_drive
    from acxpi.spice.runner import workers as nworkers
    for k in kits:
        run_drive(k, "inv_8", load_sweep(SWEEPS / f"{k}__inv_8.json")["corner"], FIT_POINTS,
                  root=root, log=log)
    jobs = [(k, f, root, C_REF) for k in kits for f in forms]
    jobs += [(k, "phys-caps", root, w * 1e-15) for k in kits for w in weights_ff
             if not math.isclose(w * 1e-15, C_REF)]
    with ProcessPoolExecutor(max_workers=min(workers or nworkers(), len(jobs))) as ex:
        rows = list(ex.map(one, *zip(*jobs)))
    for r in rows:
        res = r["result"]
        log(f"{r['kit']} {r['form']} ({r['c_ref_ff']:g} fF): " + "  ".join(
            f"{e} delay {res[e]['delay']:.2f} slew {res[e]['slew']:.2f} "
            f"failing {res[e]['failing']}/{res[e]['unseen']}" for e in ("rise", "fall")))
    return rows


# the timed refit's parameters before the self capacitances were held at the sample fit's
# values; the flat-direction figures compare both sets at the fitted driver
EARLIER_TIMED = ("cm", "cmn", "cmp", "cs", "csn", "csp", "n_vt", "p_vt",
                 "n_eta", "p_eta", "n_n", "p_n")


def flat_directions(row: dict, root: str, shown: int = 3) -> dict:
    """The refit's Jacobian at the driver that one row of run() fitted, for the refit's
    parameters and for the earlier set: its smallest singular values (residual multiples
    per unit of parameter: V, fF or none) and the parameters that carry each direction."""
    from acxpi.driver import FIT_POINTS, fit_edges, run_drive
    from acxpi.driver.form import TIMED, Surface, timing_jacobian, timing_residuals
    from threadpoolctl import threadpool_limits
    kit, form = row["kit"], row["form"]
    sweep = load_sweep(SWEEPS / f"{kit}__inv_8.json")
    meas = run_drive(kit, "inv_8", sweep["corner"], FIT_POINTS, root=root, log=lambda *_: None)
    surf = Surface(form, meas["vdd"], dict(row["params"]))
    out = {"kit": kit, "form": form, "sets": {}}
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


def flat_markdown(found: list[dict]) -> str:
    short = {"sky130_fd_sc_hdll": "hdll", "sky130_fd_sc_hd": "hd"}
    lines = []
    for item in found:
        for label, d in item["sets"].items():
            cells = [short.get(item["kit"], item["kit"]), f"{label} ({len(d['parameters'])})",
                     f"{d['largest']:.3g}"]
            cells += [f"{x['value']:.3g} ({', '.join(x['carried_by'])})" for x in d["smallest"]]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def markdown(rows) -> str:
    """The report's table rows: kit, form, edge weight, then per edge the worst unseen
    delay and slew multiples, the failing count and the fit points' worst."""
    short = {"sky130_fd_sc_hdll": "hdll", "sky130_fd_sc_hd": "hd"}
    lines = []
    for r in rows:
        cells = [short.get(r["kit"], r["kit"]), r["form"], f"{r['c_ref_ff']:g}"]
        for e in ("rise", "fall"):
            x = r["result"][e]
            cells += [f"{x['delay']:.2f}", f"{x['slew']:.2f}", str(x["failing"]),
                      f"{x['fit_delay']:.2f}/{x['fit_slew']:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    from acxpi.driver.form import FORMS
    ap = argparse.ArgumentParser(prog="python -m acxpi.driver.study")
    ap.add_argument("--root", default="build")
    ap.add_argument("--json", default="build/reports/driver-fit.json")
    a = ap.parse_args(argv)
    kits = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
    rows = run(kits, FORMS, a.root)
    from acxpi.driver import C_REF, FORM
    flat = [flat_directions(r, a.root) for r in rows
            if r["form"] == FORM and math.isclose(r["c_ref_ff"] * 1e-15, C_REF)]
    Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    Path(a.json).write_text(json.dumps({"forms": rows, "flat_directions": flat}, indent=1))
    print(markdown(rows))
    print()
    print(flat_markdown(flat))
    print(f"wrote {a.json}")


if __name__ == "__main__":
    main()
