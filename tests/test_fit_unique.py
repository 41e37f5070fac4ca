import json
import os
import subprocess
import sys

import numpy as np
import pytest

from acxpi.driver import fit_edges, form, run_drive, study
from acxpi.driver.stage import axis_end, fit_points, load

KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
CORNER = "tt_025C_1v80"
THREADS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
SHARE = 1e-6        # of each prediction
NUDGE = 1e-9        # of one measured current

# Refit one kit's measurements in a fresh process and print its predictions: delay and
# slew at three Liberty points per edge, Rd per edge, and the surface's current and
# capacitances at five (vin, vout) points, one past each rail.
REFIT = """
import json, sys
import numpy as np
from acxpi.driver import fit_driver
meas = json.load(open(sys.argv[1]))
drv = fit_driver(meas)
out = {}
for edge in ("rise", "fall"):
    delay, slew = drv.predict(edge, [10e-12, 200e-12, 1.5e-9], [0.5e-15, 50e-15, 500e-15])
    out[edge] = [*delay, *slew]
    out["rd_" + edge] = [drv.rd(edge)]
vin = np.array([0.2, 0.9, 1.6, 0.0, 1.8])
vout = np.array([1.7, 0.9, 0.2, 1.9, -0.1])
out["surface"] = [float(x) for part in drv.surface.terms(vin, vout) for x in part]
out["stopped"] = drv.fit["timing"]["stopped"]
print(json.dumps(out))
"""


def _measurements(root, kit):
    # the shipped fit points, on the cell's own load axis as its driver record keeps it
    points = fit_points(axis_end(load(kit, "inv_8", CORNER, root).report))
    return run_drive(kit, "inv_8", CORNER, points, root=root, log=lambda *_: None)


def _nudged(meas):
    # the middle sample of one edge of the slowest, heaviest fit point
    point = meas["points"]["f3"]
    wave = point["edges"][sorted(point["edges"])[0]]["wave"]
    middle = len(wave["io"]) // 2
    wave["io"][middle] *= 1 + NUDGE
    return meas


@pytest.fixture(scope="module")
def refits(ci_build, tmp_path_factory):
    """Per kit, the predictions of three fresh refits, run side by side: 1 and 4 BLAS
    threads on the measurements, and 1 thread with one current nudged."""
    folder = tmp_path_factory.mktemp("refits")
    jobs = {}
    for kit in KITS:
        meas = _measurements(ci_build, kit)
        plain = folder / f"{kit}.json"
        plain.write_text(json.dumps(meas))
        nudged = folder / f"{kit}.nudged.json"
        nudged.write_text(json.dumps(_nudged(meas)))
        for label, path, threads in (("1", plain, 1), ("4", plain, 4), ("nudged", nudged, 1)):
            env = {**os.environ, **{name: str(threads) for name in THREADS}}
            jobs[(kit, label)] = subprocess.Popen([sys.executable, "-c", REFIT, str(path)],
                                                  stdout=subprocess.PIPE, text=True, env=env)
    found = {}
    for key, job in jobs.items():
        out, _ = job.communicate(timeout=900)
        assert job.returncode == 0, f"refit {key} failed"
        found[key] = json.loads(out)
    return found


def _worst_share(a: dict, b: dict) -> float:
    worst = 0.0
    for name in a:
        if name == "stopped":
            continue
        x, y = np.asarray(a[name], float), np.asarray(b[name], float)
        assert np.isfinite(x).all() and np.isfinite(y).all(), name
        worst = max(worst, float(np.max(np.abs(y - x) / np.abs(x))))
    return worst


@pytest.mark.parametrize("kit", KITS)
def test_same_predictions_with_1_and_4_blas_threads(refits, kit):
    share = _worst_share(refits[(kit, "1")], refits[(kit, "4")])
    assert share <= SHARE, f"{kit}: 1 and 4 threads differ by {share:.3g} of a prediction"


@pytest.mark.parametrize("kit", KITS)
def test_a_nudged_current_moves_no_prediction(refits, kit):
    share = _worst_share(refits[(kit, "1")], refits[(kit, "nudged")])
    assert share <= SHARE, f"{kit}: a {NUDGE:g} nudge moves a prediction by {share:.3g}"


@pytest.mark.parametrize("kit", KITS)
def test_refit_stops_on_its_tolerance(ci_build, kit):
    record = load(kit, "inv_8", CORNER, ci_build)
    assert record.driver.fit["timing"]["stopped"] == "tolerance", record.driver.fit


def test_refit_stopped_by_its_count_says_so(ci_build, monkeypatch):
    kit = "sky130_fd_sc_hd"
    start = load(kit, "inv_8", CORNER, ci_build).driver.surface
    moved = form.Surface(start.form, start.vdd, {**start.params, "n_vt": start.params["n_vt"] + 0.05})
    monkeypatch.setattr(form, "REFIT_COUNT", 2)
    _, stop = form._refit_timing(moved, fit_edges(_measurements(ci_build, kit)), "phys-caps-timed")
    assert stop["stopped"] == "count"


# THE REFIT'S JACOBIAN
def test_jacobian_of_a_linear_map_inside_and_at_a_bound():
    slopes = np.array([[2.0, -1.0, 0.5], [0.0, 3.0, -4.0]])

    def residuals(sets):
        return np.atleast_2d(sets) @ slopes.T

    x = np.array([0.3, 1.7, -2.0])
    inside = form.timing_jacobian(residuals, x, np.full(3, -np.inf), np.full(3, np.inf))
    assert np.allclose(inside, slopes, rtol=1e-9, atol=1e-12)
    # the second parameter on its upper bound: a one-sided step
    edge = form.timing_jacobian(residuals, x, np.full(3, -np.inf), np.array([np.inf, 1.7, np.inf]))
    assert np.allclose(edge, slopes, rtol=1e-9, atol=1e-12)


def test_a_set_that_cannot_finish_counts_on_its_own_edges_only(ci_build):
    kit = "sky130_fd_sc_hd"
    surface = load(kit, "inv_8", CORNER, ci_build).driver.surface
    edges = fit_edges(_measurements(ci_build, kit))
    residuals = form.timing_residuals(surface, edges, ("p_vt", "p_k"))
    found = residuals([[surface.params["p_vt"], surface.params["p_k"]], [-1.0, 0.1]])
    count = sum(e["rising"] for e in edges)
    assert np.all(np.abs(found[0]) < 50)
    # a pull-up that never turns off holds a falling output short of 90 %, so a rising
    # input's edges never finish; a falling input's still do
    assert edges[0]["rising"]       # the rising input's residuals come first
    starved = found[1]
    assert np.all(starved[:2 * count] == 50.0)
    assert np.isfinite(starved[2 * count:]).all() and np.all(starved[2 * count:] != 50.0)


def test_smallest_directions_in_either_order():
    names = ("a", "b", "c")
    for diagonal in ([3.0, 1.0, 2.0], [1.0, 3.0, 2.0]):
        found = study.smallest_directions(np.diag(diagonal), names, shown=2)
        assert found["largest"] == 3.0
        assert [d["value"] for d in found["smallest"]] == [1.0, 2.0]
        assert list(found["smallest"][0]["carried_by"]) == [names[diagonal.index(1.0)]]


@pytest.mark.parametrize("jac", [np.ones((4, 2)), np.full((4, 3), np.nan), np.ones(3)])
def test_smallest_directions_refuses_a_garbled_jacobian(jac):
    with pytest.raises(ValueError, match="Jacobian"):
        study.smallest_directions(jac, ("a", "b", "c"))
