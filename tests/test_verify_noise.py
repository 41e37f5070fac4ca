import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from acxpi.coupled import tables as tab
from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.tables import lookup
from acxpi.kit import load_study
from acxpi.verify import full
from acxpi.verify.draw import draw_points
from acxpi.verify.judge import NOISE, VerifyError, list_faults, noise_breaks, noise_multiple
from acxpi.verify.playback import NoisePoint, Unseen, judge_noise, noise_axes, noise_points
from acxpi.verify.run import misses, verify_setup

PS = 1e12
XS = [10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0]         # ps
RATIOS = [0.1, 0.3, 1.0, 2.0, 3.0, 4.19, 6.0]


def table(values=None):
    """A noise table whose corners all differ: 0.05 r - 1e-5 x + 1e-6 x r, bilinear."""
    if values is None:
        values = [[0.05 * r - 1e-5 * x + 1e-6 * x * r for r in RATIOS] for x in XS]
    return {"aggressor_slew": list(XS), "ratio": list(RATIOS), "values": values,
            "paper": {"truncated": [[0.9 * v for v in row] for row in values]}}


def exact(x, r):
    return 0.05 * r - 1e-5 * x + 1e-6 * x * r


def spice_of(t, state="low", shift=None):
    """ngspice values equal to the table's own at every unseen point, one moved by `shift`."""
    found = {}
    for p in noise_points(*noise_axes(t)):
        value = lookup(t, round(p.aggressor_slew * PS, 6), round(p.ratio, 6))
        found[(state, p.name)] = value + (shift[1] if shift and shift[0] == p.name else 0.0)
    return found


# JUDGE
def test_noise_bound_just_past_and_just_inside():
    assert noise_multiple("p", 0.3301, 0.30) > 1 > noise_multiple("p", 0.3299, 0.30)
    assert noise_multiple("p", 0.2699, 0.30) > 1 > noise_multiple("p", 0.2701, 0.30)
    assert noise_multiple("p", 0.06, 0.03) == pytest.approx(1.0)


@pytest.mark.parametrize("value", [None, float("nan"), "0.1", True])
def test_noise_value_missing_or_garbled_raises(value):
    with pytest.raises(VerifyError, match="low/noise_peak/g0_0"):
        noise_multiple("low/noise_peak/g0_0", 0.1, value)


@pytest.mark.parametrize("first,second", [(0.010, 0.040), (0.040, 0.010)])
def test_judge_noise_takes_the_larger_error_in_either_order(first, second):
    t = table()
    spice = spice_of(t)
    spice[("low", "g0_0")] += first
    spice[("low", "b1_1")] += second
    result = judge_noise({"low": t}, spice)["tables"]["low/noise_peak"]
    at = "g0_0" if first > second else "b1_1"
    assert result["at"] == at
    assert result["worst"] == pytest.approx(max(first, second) / NOISE)
    row = next(r for r in result["points"] if r["point"] == at)
    assert row["error_vdd"] == pytest.approx(-max(first, second))      # table - ngspice


def test_judge_noise_between_point_by_the_tables_own_interpolation():
    t = table()
    rows = judge_noise({"high": t}, spice_of(t, "high"))["tables"]["high/noise_peak"]["points"]
    last = next(r for r in rows if r["point"] == "b5_5")
    assert last["aggressor_slew_ps"] == 750.0 and last["ratio"] == pytest.approx((4.19 + 6.0) / 2)
    assert last["table_vdd"] == pytest.approx(exact(750.0, (4.19 + 6.0) / 2), rel=1e-12)
    assert last["paper_vdd"]["truncated"] == pytest.approx(0.9 * last["table_vdd"], rel=1e-12)


def test_noise_points_share_an_aggressor_slew_inside():
    points = noise_points([x / PS for x in XS], RATIOS)
    names = [p.name for p in points]
    assert names == ["g0_0", "g6_6", "g2_2", "g2_4", "b1_1", "b5_5"]
    inside = [p for p in points if p.name in ("g2_2", "g2_4")]
    assert inside[0].aggressor_slew == inside[1].aggressor_slew
    with pytest.raises(VerifyError, match="too short"):
        noise_points([x / PS for x in XS], RATIOS[:5])


# INTERPOLATION
def test_lookup_on_the_ratio_axis_off_grid_both_axes_and_last_interval():
    t = table()
    for x, r in ((15.0, 0.2), (300.0, 2.5), (900.0, 5.9), (10.0, 0.1), (1000.0, 6.0)):
        assert lookup(t, x, r) == pytest.approx(exact(x, r), rel=1e-12), (x, r)
    with pytest.raises(CoupledError, match="outside"):
        lookup(t, 1000.0, 6.1)
    with pytest.raises(CoupledError, match="not one of"):
        lookup({**t, "victim_slew": [1.0] * len(RATIOS)}, 15.0, 0.2)


# INVARIANT
def test_a_peak_that_dips_once_along_the_ratio_axis_is_listed_with_its_numbers():
    values = table()["values"]
    values[3][4] = values[3][3] - 0.0301        # at 100 ps, Cc/Cg 3 falls 0.0301 below Cc/Cg 2
    t = table(values)
    found = judge_noise({"low": t}, spice_of(t))["invariants"]
    assert found["low/table"] == [f"a100: peak {values[3][4]:.4f} VDD at Cc/Cg 3 < "
                                  f"{values[3][3]:.4f} VDD at 2"]
    assert found["low/playback"] == []


def test_a_dip_just_inside_the_tolerance_is_no_break():
    values = table()["values"]
    values[3][4] = values[3][3] - 0.0299
    assert judge_noise({"low": table(values)}, spice_of(table(values)))["invariants"]["low/table"] == []


@pytest.mark.parametrize("row", [[(1.0, 0.20), (3.0, 0.1699)], [(3.0, 0.1699), (1.0, 0.20)]])
def test_noise_breaks_in_either_order(row):
    assert noise_breaks(row) == ["peak 0.1699 VDD at Cc/Cg 3 < 0.2000 VDD at 1"]
    assert noise_breaks([(1.0, 0.20), (3.0, 0.1701)]) == []


def test_the_invariant_on_playback_values():
    t = table()
    spice = spice_of(t)
    spice[("low", "g2_4")] = spice[("low", "g2_2")] - 0.031
    assert judge_noise({"low": t}, spice)["invariants"]["low/playback"][0].startswith("a50: peak")


# CI RULE: TABLES OUTSIDE THE SAMPLE AGAINST THE COMMITTED REPORT
BASE = "nokit/tt_025C_1v80/nom/inv_8/local"
HASHES = {"fixed": "a" * 64, "noise": "b" * 64}


def setup_points():
    delay = {edge: [Unseen("g0_0", 10e-12, 10e-12, (0, 0)), Unseen("b1_1", 15e-12, 17.5e-12, None)]
             for edge in ("rise", "fall")}
    noise = {state: noise_points([x / PS for x in XS], RATIOS) for state in ("low", "high")}
    return delay, noise


def report_of(values=0.1):
    delay, noise = setup_points()
    spice = {(e, k, p.name): (20.0 + i, 5.0) for e in delay for k in full.tab.KINDS
             for i, p in enumerate(delay[e])}
    noise_spice = {(s, p.name): values for s in noise for p in noise[s]}
    entries = full.entries(BASE, delay, noise, spice, noise_spice, HASHES, "label")
    return {"format": full.FORMAT, "tables": entries}


def test_the_report_round_trip():
    delay, noise = setup_points()
    spice, noise_spice, stale = full.from_report(report_of(), BASE, delay, noise, HASHES)
    assert stale == []
    assert spice[("fall", "delay_same", "b1_1")] == (21.0, 5.0)
    assert noise_spice[("high", "g2_4")] == 0.1


def test_a_stale_entry_fails_naming_the_table():
    report = report_of()
    key = f"{BASE}/low/noise_peak"
    report["tables"][key]["deck_hash"] = "c" * 64
    delay, noise = setup_points()
    _, _, stale = full.from_report(report, BASE, delay, noise, HASHES)
    assert len(stale) == 1 and stale[0].startswith(f"{key}: stale entry")
    # the rebuilt deck changed instead: every delay table of the setup is stale
    _, _, stale = full.from_report(report_of(), BASE, delay, noise, {**HASHES, "fixed": "d" * 64})
    assert len(stale) == 10 and all("stale" in line for line in stale)


def test_a_rebuilt_table_moved_past_the_bound_fails_while_the_report_is_unchanged():
    t = table()
    delay, noise = setup_points()
    report = {"format": full.FORMAT, "tables": full.entries(
        BASE, {}, {"low": noise["low"]}, {}, spice_of(t), HASHES, "label")}
    _, committed, stale = full.from_report(report, BASE, {}, {"low": noise["low"]}, HASHES)
    assert stale == []
    moved = copy.deepcopy(t)
    moved["values"][2][4] += 0.0301             # g2_4, just past 0.03 VDD
    result = {"setup": dict(zip(("kit", "corner", "rc", "cell", "net"), BASE.split("/"))),
              "ladder": {"change": 0.0, "segments": 20}, **judge_noise({"low": moved}, committed)}
    found, judged = misses(result)
    key = f"acxpi:table:{BASE}/low/noise_peak"
    assert key in found and "g2_4" in found[key]
    assert list_faults(found, set(), judged)[0].startswith(key)
    inside = copy.deepcopy(t)
    inside["values"][2][4] += 0.0299
    result.update(judge_noise({"low": inside}, committed))
    assert key not in misses(result)[0]


@pytest.mark.parametrize("garble", ["missing", "no hash", "unit", "point name", "value", "x"])
def test_a_missing_or_garbled_entry_is_refused(garble):
    report = report_of()
    key = f"{BASE}/rise/delay_quiet"
    entry = report["tables"][key]
    if garble == "missing":
        del report["tables"][key]
    elif garble == "no hash":
        del entry["deck_hash"]
    elif garble == "unit":
        entry["unit"] = "VDD"
    elif garble == "point name":
        entry["points"][0]["point"] = "g9_9"
    elif garble == "value":
        entry["points"][1]["ngspice"] = float("nan")
    elif garble == "x":
        entry["points"][1]["x"] = 16.0
    delay, noise = setup_points()
    with pytest.raises(VerifyError, match=key):
        full.from_report(report, BASE, delay, noise, HASHES)


@pytest.mark.parametrize("text", ["", "{", '{"format": "other", "tables": {}}', "[]"])
def test_an_unreadable_report_is_refused(tmp_path, text):
    path = tmp_path / "verify-full.json"
    path.write_text(text)
    with pytest.raises(VerifyError):
        full.read(path)
    with pytest.raises(VerifyError):
        full.read(tmp_path / "absent.json")
    with pytest.raises(VerifyError):
        full.read(None)


# DRAW
AXES = {"rise": ([x / PS for x in XS], [v / PS for v in (10, 25, 50, 100, 200, 400)]),
        "fall": ([x / PS for x in XS], [v / PS for v in (10, 25, 50, 100, 200, 300, 400)])}
NOISE_AXES = {"low": ([x / PS for x in XS], RATIOS), "high": ([x / PS for x in XS], RATIOS)}


def test_the_draw_is_reproducible_for_a_fixed_seed():
    first = draw_points(AXES, NOISE_AXES, 7, 3)
    assert first == draw_points(AXES, NOISE_AXES, 7, 3)
    assert first != draw_points(AXES, NOISE_AXES, 8, 3)
    delay, noise = first
    for edge, points in delay.items():
        xs, ys = AXES[edge]
        for p in points:
            assert xs[0] < p.aggressor_slew < xs[-1] and ys[0] < p.victim_slew < ys[-1]
            assert all(not math.isclose(p.victim_slew, y, rel_tol=1e-3) for y in ys)
    for state, points in noise.items():
        assert all(isinstance(p, NoisePoint) and 0.1 < p.ratio < 6.0 for p in points)


@pytest.mark.parametrize("seed,count", [(-1, 2), (1.5, 2), (True, 2), (3, 0)])
def test_the_draw_refuses_a_bad_seed_or_count(seed, count):
    with pytest.raises(VerifyError):
        draw_points(AXES, NOISE_AXES, seed, count)


def test_draw_values_spread_over_the_axis():
    xs = np.array([p.aggressor_slew for p in draw_points(AXES, {}, 1, 200)[0]["rise"]]) * PS
    assert xs.min() < 20.0 and xs.max() > 500.0


# CI RULE ON THE REBUILT TABLES
REPORT = Path(__file__).resolve().parents[1] / "reports" / "verify-full.json"
HD_LOCAL = "sky130_fd_sc_hd/tt_025C_1v80/nom/inv_8/local"


def test_ci_rule_on_the_rebuilt_hd_local_tables(ci_build, tmp_path):
    root = tmp_path / "build"
    for part in ("drivers", "tables", "cache"):
        shutil.copytree(ci_build / part, root / part)
    net = next(n for n in load_study("ci").nets if n.name == "local")
    report = full.read(REPORT)

    def judge(committed):
        return verify_setup("sky130_fd_sc_hd", "tt_025C_1v80", "nom", "inv_8", net, root,
                            log=lambda line: None, replay=False, report=committed)

    key = f"{HD_LOCAL}/high/noise_peak"
    base = judge(report)
    assert base["stale"] == [] and not base["played"]
    row = next(r for r in base["tables"]["high/noise_peak"]["points"] if r["point"] == "g2_4")
    assert row["ngspice_vdd"] == next(p["ngspice"] for p in report["tables"][key]["points"]
                                      if p["point"] == "g2_4")

    # the rebuilt table moves just past the bound at g2_4; the committed report stays
    table = tab.table_path(root, "sky130_fd_sc_hd", "tt_025C_1v80", "nom", "inv_8", "local")
    doc = json.loads(table.read_text())
    doc["noise"]["high"]["values"][2][4] += NOISE - row["error_vdd"] + 0.001
    table.write_text(json.dumps(doc))
    moved = judge(report)
    assert moved["stale"] == []
    found, judged = misses(moved)
    assert f"acxpi:table:{key}" in found and "at g2_4" in found[f"acxpi:table:{key}"]
    assert any(f.startswith(f"acxpi:table:{key}") for f in list_faults(found, set(), judged))

    # a committed entry made by another deck is stale, and names its table
    stale = copy.deepcopy(report)
    stale["tables"][key]["deck_hash"] = "0" * 64
    lines = judge(stale)["stale"]
    assert len(lines) == 1 and lines[0].startswith(f"{key}: stale entry")


def test_the_full_report_is_written_from_the_default_study_only():
    from acxpi.verify.run import verify_study
    with pytest.raises(VerifyError, match="--all plays back the default study"):
        verify_study(load_study("ci"), every=True)
