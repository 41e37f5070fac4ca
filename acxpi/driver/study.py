"""The driver-form study (architecture, section 3.3; review R1): each candidate form is
fitted on the same 8 points of a 7 x 7 sweep of inv_8 A->Y and judged on the 41 other
points, delay and slew separately, as a multiple of max(5 %, 2 ps).

    python -m acxpi.driver.study [--root build] [--report reports/driver-fit.md]
"""
from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

import numpy as np

BOUND_PCT, BOUND_PS = 5.0, 2.0
SWEEPS = Path(__file__).resolve().parents[2] / "tests" / "cases" / "sweeps"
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
    worst multiple on the fit points themselves."""
    pts = sweep["points"]
    s = np.array([p["slew_ps"] for p in pts]) * 1e-12
    c = np.array([p["load_ff"] for p in pts]) * 1e-15
    fit = {(round(p.slew * 1e12, 6), round(p.load * 1e15, 6)) for p in fit_points}
    seen = np.array([(p["slew_ps"], p["load_ff"]) in fit for p in pts])
    if seen.sum() != len(fit):
        raise ValueError("the fit points are not all points of the sweep")
    out = {}
    for edge in ("rise", "fall"):
        d, sl = driver.predict(edge, s, c)
        md = multiples(d * 1e12, [p[f"{edge}_delay_ps"] for p in pts])
        ms = multiples(sl * 1e12, [p[f"{edge}_slew_ps"] for p in pts])
        u = ~seen
        out[edge] = {"delay": float(md[u].max()), "slew": float(ms[u].max()),
                     "failing": int(((md > 1) | (ms > 1))[u].sum()), "unseen": int(u.sum()),
                     "fit_delay": float(md[seen].max()), "fit_slew": float(ms[seen].max()),
                     "worst": [_worst(pts, md, ms, u)]}
    return out


def _worst(pts, md, ms, u):
    m = np.where(u, np.maximum(md, ms), -1)
    i = int(np.argmax(m))
    return {"slew_ps": pts[i]["slew_ps"], "load_ff": pts[i]["load_ff"], "multiple": float(m[i])}


def one(kit: str, form: str, root="build") -> dict:
    """Fit one form on one kit's fit points and judge it on that kit's sweep."""
    from acxpi.driver import FIT_POINTS, fit_driver, run_drive
    from acxpi.spice.runner import ngspice_version
    sweep = load_sweep(SWEEPS / f"{kit}__inv_8.json")
    meas = run_drive(kit, "inv_8", sweep["corner"], FIT_POINTS, root=root, log=lambda *_: None)
    drv = fit_driver(meas, form)
    surf = drv.surface
    res = evaluate(drv, sweep, FIT_POINTS)
    return {"kit": kit, "form": form, "rms": drv.rms, "result": res,
            "rd": {e: drv.rd(e) for e in ("rise", "fall")},
            "intrinsic": {e: drv.intrinsic(e) for e in ("rise", "fall")},
            "hold": {s: drv.hold(s) for s in ("low", "high")},
            "params": surf.params if form != "spline" else None,
            "ngspice": ngspice_version(), "sweep_ngspice": sweep.get("ngspice")}


def run(kits, forms, root="build", log=print, workers=None) -> list[dict]:
    """Every (kit, form), one process each (the fit points' deck comes from the cache or
    runs first, once per kit)."""
    from concurrent.futures import ProcessPoolExecutor
    from acxpi.driver import FIT_POINTS, run_drive
    from acxpi.spice.runner import workers as nworkers
    for k in kits:
        run_drive(k, "inv_8", load_sweep(SWEEPS / f"{k}__inv_8.json")["corner"], FIT_POINTS,
                  root=root, log=log)
    jobs = [(k, f) for k in kits for f in forms]
    with ProcessPoolExecutor(max_workers=min(workers or nworkers(), len(jobs))) as ex:
        rows = list(ex.map(one, *zip(*jobs), [root] * len(jobs)))
    for r in rows:
        res = r["result"]
        log(f"{r['kit']} {r['form']}: " + "  ".join(
            f"{e} delay {res[e]['delay']:.2f} slew {res[e]['slew']:.2f} "
            f"failing {res[e]['failing']}/{res[e]['unseen']}" for e in ("rise", "fall")))
    return rows


def main(argv=None):
    from acxpi.driver.form import FORMS
    ap = argparse.ArgumentParser(prog="python -m acxpi.driver.study")
    ap.add_argument("--root", default="build")
    ap.add_argument("--json", default="build/reports/driver-fit.json")
    a = ap.parse_args(argv)
    rows = run(["sky130_fd_sc_hdll", "sky130_fd_sc_hd"], FORMS, a.root)
    Path(a.json).parent.mkdir(parents=True, exist_ok=True)
    Path(a.json).write_text(json.dumps(rows, indent=1))
    print(f"wrote {a.json}")


if __name__ == "__main__":
    main()
