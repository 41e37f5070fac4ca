"""The drive deck's step rule (architecture, section 3.2; review R9), checked once against
a step 10 times finer: hdll inv_8 at two points, one fast and light, one mid-range, both
edges. Delays and slews agree within 0.5 % or 0.2 ps (a tenth of the arc bound's floor)."""
import pytest

import acxpi.driver.measure as measure
from acxpi.driver.measure import Point, run_drive

POINTS = [Point("fast", 10e-12, 1e-15), Point("mid", 200e-12, 50e-15)]


def _run(root):
    return run_drive("sky130_fd_sc_hdll", "inv_8", "tt_025C_1v80", POINTS, waves=False,
                     pincap=False, root=root, log=lambda *_: None)


def test_step_against_ten_times_finer(tmp_path, monkeypatch):
    ref = _run(tmp_path / "a")
    monkeypatch.setattr(measure, "STEP_MIN", measure.STEP_MIN / 10)
    monkeypatch.setattr(measure, "STEP_MAX", measure.STEP_MAX / 10)
    monkeypatch.setattr(measure, "STEP_SHARE", measure.STEP_SHARE * 10)
    fine = _run(tmp_path / "b")
    steps = [(ref["points"][p.name]["step"], fine["points"][p.name]["step"]) for p in POINTS]
    assert all(a == pytest.approx(10 * b) for a, b in steps), steps
    for p in POINTS:
        for arc, e in ref["points"][p.name]["edges"].items():
            f = fine["points"][p.name]["edges"][arc]
            for q in ("delay", "slew"):
                tol = max(0.005 * abs(f[q]), 0.2e-12)
                assert abs(e[q] - f[q]) <= tol, (p.name, arc, q, e[q], f[q])
