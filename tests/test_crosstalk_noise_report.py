import copy
import json

import pytest

from acxpi.reports.crosstalk_noise import main

NAMES = ("g0_0", "g2_5", "g2_2", "g2_4", "b1_1", "b1_4")
KIT, CORNER, RC, CELL = "sky130_fd_sc_hd", "tt_025C_1v80", "nom", "inv_8"
HASH = "ab" * 32


def row(point, table, ngspice, paper=(0.0, 0.0, 0.0), slew=50.0, ratio=3.0):
    return {"point": point, "aggressor_slew_ps": slew, "ratio": ratio, "table_vdd": table,
            "ngspice_vdd": ngspice, "error_vdd": table - ngspice,
            "multiple": abs(table - ngspice) / 0.03,
            "paper_vdd": dict(zip(("truncated", "matched", "exact"), paper))}


def table(errors, papers=None):
    """Six rows at ngspice 0.3 VDD with the given table errors and truncated paper values."""
    rows = [row(name, 0.3 + e, 0.3, (0.3 + (papers[k] if papers else 0.0), 0.31, 0.29))
            for k, (name, e) in enumerate(zip(NAMES, errors))]
    top = max(rows, key=lambda r: r["multiple"])
    return {"points": rows, "worst": top["multiple"], "at": top["point"]}


def result(low, high, net="global", played=True):
    label = f"hd-{CELL}-{CORNER}-{RC}-{net}-pair"
    return {"setup": {"kit": KIT, "corner": CORNER, "rc": RC, "cell": CELL, "net": net},
            "tables": {"low/noise_peak": low, "high/noise_peak": high},
            "invariants": {"low/table": [], "low/playback": [], "high/table": [],
                           "high/playback": []},
            "decks": [{"deck": f"{label}-noise", "points": 12, "hash": HASH, "wall_s": 12.0,
                       "cached": False}],
            "played": played, "listed": [], "stale": []}


def write(root, data):
    s = data["setup"]
    path = root / "verify" / s["kit"] / s["corner"] / s["rc"] / s["cell"] / f"{s['net']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def report(tmp_path, data, run=None):
    root, out = tmp_path / "build", tmp_path / "noise.md"
    write(root, data)
    args = ["--root", str(root), "--out", str(out), "--run", str(run or tmp_path / "none.json")]
    main(args)
    return out.read_text()


def line(text, victim):
    return next(x for x in text.splitlines() if x.startswith(f"| {KIT} | global | {victim} |"))


@pytest.mark.parametrize("errors", [(0.001, 0.002, -0.012, 0.009, 0.0, 0.0),
                                    (0.0, 0.009, 0.001, -0.012, 0.0, 0.002)])
def test_the_worst_is_the_largest_magnitude_with_its_sign(tmp_path, errors):
    text = report(tmp_path, result(table(errors), table((0.0,) * 6)))
    at = NAMES[errors.index(-0.012)]
    assert f"| -0.0120 | 0.40 | {at} |" in line(text, "low")


@pytest.mark.parametrize("papers", [(0.02, -0.05, 0.0, 0.0, 0.0, 0.0),
                                    (0.0, 0.0, 0.0, 0.0, -0.05, 0.02)])
def test_each_paper_form_has_its_own_worst_point(tmp_path, papers):
    text = report(tmp_path, result(table((0.0,) * 6), table((0.0,) * 6, papers)))
    first = text.split("## The paper's closed form")[1]
    assert f"| high | -0.0500 at {NAMES[papers.index(-0.05)]} (50, 3) |" in first
    # matched and exact are the same at every point, so the first point is theirs
    assert "+0.0100 at g0_0 (50, 3) | -0.0100 at g0_0 (50, 3) |" in first


def garbled(data, how):
    data = copy.deepcopy(data)
    rows = data["tables"]["low/noise_peak"]["points"]
    if how == "no high table":
        del data["tables"]["high/noise_peak"]
    elif how == "no ratio":
        del rows[3]["ratio"]
    elif how == "nan ngspice":
        rows[2]["ngspice_vdd"] = float("nan")
    elif how == "no exact paper":
        del rows[0]["paper_vdd"]["exact"]
    elif how == "five points":
        rows.pop()
    elif how == "error disagrees":
        rows[1]["error_vdd"] = 0.5
    return data


@pytest.mark.parametrize("how", ["no high table", "no ratio", "nan ngspice", "no exact paper",
                                 "five points", "error disagrees"])
def test_a_missing_table_or_garbled_row_is_refused_and_nothing_written(tmp_path, how):
    data = garbled(result(table((0.01,) * 6), table((0.01,) * 6)), how)
    with pytest.raises(SystemExit, match="global.json"):
        report(tmp_path, data)
    assert not (tmp_path / "noise.md").exists()


def test_no_result_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no verify results"):
        main(["--root", str(tmp_path), "--out", str(tmp_path / "noise.md")])
    assert not (tmp_path / "noise.md").exists()


def test_one_line_by_hand_and_the_run_named(tmp_path):
    low = table((0.0,) * 6)
    low["points"][3] = row("g2_4", 0.389, 0.381, (0.30, 0.35, 0.36), slew=50.0, ratio=3.0)
    low["worst"], low["at"] = low["points"][3]["multiple"], "g2_4"
    run = tmp_path / "verify-full.json"
    base = f"{KIT}/{CORNER}/{RC}/{CELL}/global"
    run.write_text(json.dumps({
        "run": {"command": "acxpi verify --all", "study": "default.toml", "date": "2026-01-02",
                "commit": "abc1234", "simulator": "ngspice-45"},
        "tables": {f"{base}/{s}/noise_peak": {"deck_hash": HASH} for s in ("low", "high")}}))
    text = report(tmp_path, result(low, table((0.0,) * 6)), run)
    # 0.389 - 0.381 = +0.008 VDD, 0.27 of 0.03 VDD; paper 0.30, 0.35, 0.36 less 0.381
    assert line(text, "low") == ("| sky130_fd_sc_hd | global | low | +0.0080 | 0.27 | g2_4 | 50 "
                                 "| 3 | 0.3890 | 0.3810 | -0.0810 | -0.0310 | -0.0210 |")
    assert "`acxpi verify --all` wrote on 2026-01-02 at commit abc1234" in text
    assert "Every setup was played back afresh." in text
