import json
import shutil
from pathlib import Path

import pytest

from acxpi.coupled import tables as tab
from acxpi.kit import load_study

SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "tables"


def sample_paths():
    return sorted(SAMPLES.rglob("*.json"))


def test_there_is_a_sample_per_net():
    nets = {p.stem for p in sample_paths()}
    assert nets == {n.name for n in load_study("ci").nets}


def test_a_listed_table_is_left_out(ci_build, tmp_path, capsys):
    study = load_study("ci")
    net = next(n for n in study.nets if n.name == "local")
    kit = "sky130_fd_sc_hd"
    shutil.copytree(ci_build / "drivers" / kit, tmp_path / "drivers" / kit)
    # the computed table sets, so that the build reads them instead of integrating again
    (tmp_path / "cache").mkdir()
    for kept in (ci_build / "cache").glob("*-*.json"):
        if kept.name.startswith(("tables-", "sections-", "noise-")):
            shutil.copy(kept, tmp_path / "cache" / kept.name)
    key = tab.table_key(kit, "tt_025C_1v80", "nom", "inv_8", "local", "rise", "delay_same")
    noise = tab.table_key(kit, "tt_025C_1v80", "nom", "inv_8", "local", "high", "noise_peak")
    pending = tmp_path / "pending"
    pending.write_text(f"# listed misses\n{tab.LIST_PREFIX}:{key}  worst 1.20x\n"
                       f"{tab.LIST_PREFIX}:{noise}  worst 1.10x\n")
    path, left = tab.build_table(kit, "tt_025C_1v80", "nom", "inv_8", net, tmp_path, "ci.toml",
                                 "test", pending)
    doc = json.loads(path.read_text())
    # a line per stage, each with the time so far; the table sets came from the cache
    stages = [line.split(": ", 1)[1] for line in capsys.readouterr().out.splitlines()
              if line.startswith(f"{kit} inv_8 tt_025C_1v80 nom local: ")]
    assert [stage.rsplit(", ", 1)[0] for stage in stages] == [
        "network of N = 1 sections a line", "delay tables from the cache",
        "noise tables from the cache", "written with its plots"]
    assert all(stage.rsplit(", ", 1)[1].endswith(" s") for stage in stages)
    assert left == "high/noise_peak, rise/delay_same"
    assert "delay_same" not in doc["tables"]["rise"]
    assert set(doc["tables"]["fall"]) == set(tab.KINDS)
    assert set(doc["tables"]["rise"]) == set(tab.KINDS) - {"delay_same"}
    assert set(doc["noise"]) == {"low"}


@pytest.mark.parametrize("net", ["local", "global"])
def test_noise_tables_hold_the_drawn_ratio_and_the_paper_forms(ci_build, net):
    for kit in ("sky130_fd_sc_hdll", "sky130_fd_sc_hd"):
        doc = json.loads(tab.table_path(ci_build, kit, "tt_025C_1v80", "nom", "inv_8", net).read_text())
        drawn = doc["network"]["cc_fF"] / doc["network"]["cg_fF"]
        for state, edge in (("low", "rise"), ("high", "fall")):
            t = doc["noise"][state]
            assert t["aggressor_edge"] == edge and t["victim_held"] == state
            assert t["aggressor_slew"] == [round(x * 1e12, 4) for x in tab.AGGRESSOR_SLEWS]
            assert t["drawn_ratio"] in t["ratio"] and t["ratio"][-1] > t["drawn_ratio"]
            assert t["drawn_ratio"] == pytest.approx(drawn, rel=1e-4)
            assert len(t["values"]) == len(t["aggressor_slew"])
            assert all(len(row) == len(t["ratio"]) and all(0 < v < 1 for v in row)
                       for row in t["values"])
            assert set(t["paper"]) == {"truncated", "matched", "exact"}


def test_progress_line_names_the_stage_its_points_and_the_time():
    lines = []
    progress = tab.Progress("hd inv_8 local", lines.append)
    progress("delay tables, grid round 2", 696)
    progress("written with its plots")
    assert lines[0].startswith("hd inv_8 local: delay tables, grid round 2, 696 points, ")
    assert lines[1].startswith("hd inv_8 local: written with its plots, ")
    assert all(line.endswith(" s") for line in lines)
    tab.Progress("quiet")("a stage", 3)     # without a log it prints nothing


def test_a_missing_driver_record_is_refused(tmp_path):
    from acxpi.kit import KitError
    net = load_study("ci").nets[0]
    with pytest.raises(KitError, match="acxpi run"):
        tab.Setup.build("sky130_fd_sc_hd", "tt_025C_1v80", "nom", "inv_8", net, tmp_path)


RECEIVER = {"rise": 15.7e-15, "fall": 13.0e-15}


def committed_paper(kit="sky130_fd_sc_hd"):
    from acxpi.coupled.circuit import Pi
    from acxpi.coupled.paper import Paper
    from acxpi.driver import Driver
    cases = Path(__file__).resolve().parent / "cases" / "drivers"
    drv = Driver.from_json(json.loads((cases / f"{kit}__inv_8.json").read_text()))
    wire = Pi(313.3, 51.65e-15, 216.62e-15, 15.0e-15)
    return Paper(drv, wire, RECEIVER, "global")


def test_the_held_line_settles_above_its_small_signal_resistance():
    paper = committed_paper()
    # a falling victim pushes the line held high down; its chord exceeds the slope at the rail
    assert paper.held("fall", 10e-12) > 1.1 * paper.driver.hold("high")
    assert paper.held("rise", 10e-12) >= paper.driver.hold("low")


def test_a_held_line_that_does_not_settle_is_refused(monkeypatch):
    from acxpi.coupled.circuit import CoupledError
    from acxpi.coupled import paper
    monkeypatch.setattr(paper, "HOLD_ROUNDS", 1)
    with pytest.raises(CoupledError, match="global.*did not settle in 1 rounds"):
        committed_paper().held("fall", 10e-12)


def test_paper_model_refuses_garbled_inputs():
    from acxpi.coupled.circuit import CoupledError, Pi
    from acxpi.coupled.paper import Paper
    model = committed_paper()
    wire = Pi(313.3, 51.65e-15, 216.62e-15, 15.0e-15)
    with pytest.raises(CoupledError, match="unknown two-pole form 'pade'"):
        Paper(model.driver, wire, RECEIVER, "global", "pade")
    with pytest.raises(CoupledError, match="no receiver load for fall"):
        Paper(model.driver, wire, {"rise": 15.7e-15}, "global")
    with pytest.raises(CoupledError, match="table kind 'delay_worst'"):
        model.point("delay_worst", "rise", 10e-12, 10e-12)
    with pytest.raises(CoupledError, match="alpha 0 has no aggressor edge"):
        model.offset_range("rise", 10e-12, 0, 10e-12)


def test_another_paper_form_shares_the_sources_and_moves_the_delay():
    model = committed_paper()
    exact = model.with_form("exact")
    assert exact.thevenin("rise", 10e-12) is model.thevenin("rise", 10e-12)
    assert exact.delay("rise", 10e-12, 0) != model.delay("rise", 10e-12, 0)
