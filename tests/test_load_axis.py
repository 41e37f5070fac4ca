import json
import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from acxpi import kit as kitmod
from acxpi.coupled.network import Wire
from acxpi.coupled.tables import drive_limit
from acxpi.driver import FIT_POINTS
from acxpi.driver.measure import load_axis, predicted_pincap
from acxpi.driver.stage import REPORT_KEYS, fit_points, record_path
from acxpi.kit import KitError
from acxpi.liberty import Cell, Library, Pin, library_text
from acxpi.liberty.build import _comment, build_cell
from acxpi.reports.crosstalk_delay import _limit_lines

KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
TT = "tt_025C_1v80"
CASES = Path(__file__).resolve().parent / "cases" / "drivers"
GLOBAL = Wire(313.0, 51.65e-15, 216.6e-15)      # the global net at nom in both kits
# inv_8 from its netlist: 8 x (0.65 um n + 1.0 um p), L 0.15 um (p 0.18 um in hdll); the weaker
# network is the n one, 8 x 0.65 / 0.15 squares
GATE_UM2 = {"sky130_fd_sc_hd": 8 * (0.65 * 0.15 + 1.0 * 0.15),
            "sky130_fd_sc_hdll": 8 * (0.65 * 0.15 + 1.0 * 0.18)}
TRANSITION_F = 1.5e-9 * 20e-6 * (8 * 0.65 / 0.15) / (0.6 * 1.8) - 1e-15 * 8 * (0.65 + 1.0)


@pytest.fixture(scope="module")
def study():
    return kitmod.load_study()


def with_global(study, length_um):
    net = next(n for n in study.nets if n.name == "global")
    return SimpleNamespace(nets=(replace(net, length_um=length_um, parallel_um=length_um),),
                           rc=study.rc)


# AXIS END

@pytest.mark.parametrize("kit", KITS)
def test_inv_8_ends_at_the_smaller_bound(kit, study):
    axis = load_axis(kit, "inv_8", TT, study)
    heaviest = 1.5 * (GLOBAL.cg + GLOBAL.cc + 10e-15 * GATE_UM2[kit])
    assert axis.study == pytest.approx(heaviest, rel=1e-3)
    assert axis.transition == pytest.approx(TRANSITION_F, rel=1e-6)
    assert axis.decided_by == "study"
    assert axis.study <= axis.end <= axis.study * 1.005
    assert axis.end < axis.transition


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("stretch, decides", [(1.01, "transition"), (0.99, "study")])
def test_a_net_just_past_either_bound(kit, study, stretch, decides):
    # the global net's length at which both bounds meet, a little longer and shorter
    per_um = (GLOBAL.cg + GLOBAL.cc) / 2000
    meet = (TRANSITION_F / 1.5 - predicted_pincap(kit, "inv_8")) / per_um
    axis = load_axis(kit, "inv_8", TT, with_global(study, stretch * meet))
    assert axis.decided_by == decides
    assert axis.end <= axis.transition
    assert axis.end == pytest.approx(min(axis.study, axis.transition), rel=5e-3)
    if decides == "study":
        assert axis.end >= axis.study


@pytest.mark.parametrize("kit", KITS)
def test_a_weak_cell_ends_where_its_transition_does(kit, study):
    axis = load_axis(kit, "mux2_1", TT, study)
    assert axis.decided_by == "transition"
    assert axis.transition < axis.study
    assert axis.transition * 0.99 <= axis.end <= axis.transition
    assert axis.end < load_axis(kit, "inv_8", TT, study).end


def test_an_unknown_kit_is_refused(study):
    with pytest.raises(KitError, match="nokit"):
        load_axis("nokit", "inv_8", TT, study)


# FIT POINTS

def test_fit_loads_end_at_the_axis_end_in_order(study):
    end = load_axis("sky130_fd_sc_hd", "inv_8", TT, study).end
    points = fit_points(end)
    assert [(p.name, p.slew) for p in points] == [(p.name, p.slew) for p in FIT_POINTS]
    assert max(p.load for p in points) == end
    # the lightest fit load is the axis start
    assert min(p.load for p in points) == 0.5e-15
    order = sorted(range(len(points)), key=lambda i: points[i].load)
    assert order == sorted(range(len(FIT_POINTS)), key=lambda i: FIT_POINTS[i].load)
    # 25 fF sits at log(50)/log(2000) of the way up from 0.5 fF, in the logarithm of the load
    f6 = next(p for p in points if p.name == "f6")
    assert f6.load == pytest.approx(0.5e-15 * (end / 0.5e-15) ** (math.log(50) / math.log(2000)),
                                    rel=1e-5)


@pytest.mark.parametrize("end", [0.5e-15, 0.0, float("nan")])
def test_fit_points_refuse_an_end_at_or_below_the_lightest_fit_load(end):
    with pytest.raises(ValueError, match="load axis end"):
        fit_points(end)


def test_fit_points_take_an_end_just_above_the_lightest_fit_load():
    points = fit_points(0.5e-15 * (1 + 1e-6))
    assert max(p.load for p in points) == pytest.approx(0.5e-15, rel=1e-5)


# TABLE RECORD AND REPORT

def record(end=None, cell="inv_8"):
    report = {"kit": "sky130_fd_sc_hd", "cell": cell, "corner": TT,
              "pincap_F": {"A": {"rise": 16e-15, "fall": 17e-15}}}
    if end is not None:
        report["load_axis_end_F"] = end
    return SimpleNamespace(report=report, driver=SimpleNamespace(input="A"))


NET_LOAD = GLOBAL.cg + GLOBAL.cc + 16.5e-15


@pytest.mark.parametrize("end, past", [(NET_LOAD * 1.0001, False), (NET_LOAD * 0.9999, True)])
def test_a_net_just_either_side_of_max_capacitance(end, past):
    limit = drive_limit(record(end), GLOBAL)
    assert limit["past_max_capacitance"] is past
    assert limit["net_load_fF"] == pytest.approx(NET_LOAD * 1e15, abs=1e-4)
    assert limit["max_capacitance_fF"] == pytest.approx(end * 1e15, abs=1e-4)


@pytest.mark.parametrize("end", [None, 0.0, "433e-15"])
def test_a_record_without_max_capacitance_is_refused(end):
    with pytest.raises(KitError, match="mux2_1.*load_axis_end_F"):
        drive_limit(record(end, "mux2_1"), GLOBAL)


def document(net, past):
    return {"kit": "sky130_fd_sc_hd", "cell": "inv_8", "net": {"name": net},
            "drive_limit": {"net_load_fF": 284.75, "max_capacitance_fF": 433.0,
                            "past_max_capacitance": past}}


def test_the_report_names_a_marked_pair_and_says_none_otherwise():
    lines = _limit_lines([document("local", False), document("global", True)])
    assert lines[-1] == ("Pairs whose net passes the driver's max_capacitance: "
                         "sky130_fd_sc_hd inv_8 global.")
    assert "| within |" in lines[0] and "| past |" in lines[1]
    assert _limit_lines([document("local", False)])[-1].endswith(": none.")
    garbled = document("global", True)
    del garbled["drive_limit"]["past_max_capacitance"]
    with pytest.raises(SystemExit, match="inv_8 global: .* no drive limit"):
        _limit_lines([garbled])


# LIBERTY

def one_pin_cell(**limits):
    return Cell("acxpi_test_buf", 1.0, [Pin("A", "input", capacitance=0.002),
                                        Pin("Y", "output", function="A", **limits)])


def test_max_transition_is_written_and_parsed_back():
    lib = Library("acxpi_test", TT, 1.8, 25.0, cells=[one_pin_cell(max_transition=1.5)],
                  comment="made-up numbers")
    pin = parse_liberty(library_text(lib)).get_group("cell").get_group("pin", "Y")
    assert float(pin["max_transition"]) == 1.5


@pytest.mark.parametrize("attr", ["max_transition", "max_capacitance"])
@pytest.mark.parametrize("value", [0.0, -1.5, float("nan")])
def test_a_limit_that_is_not_positive_is_refused(attr, value):
    lib = Library("acxpi_test", TT, 1.8, 25.0, cells=[one_pin_cell(**{attr: value})],
                  comment="made-up numbers")
    with pytest.raises(ValueError, match=f"pin Y: {attr} .*is not positive"):
        library_text(lib)


def write_record(root, end):
    kit = "sky130_fd_sc_hd"
    driver = json.loads((CASES / f"{kit}__inv_8.json").read_text())
    report = {key: None for key in REPORT_KEYS} | {
        "kit": kit, "cell": "inv_8", "corner": TT, "deck": "hd-inv_8-tt_025C_1v80",
        "simulator": "ngspice-45", "form": driver["surface"]["form"],
        "pincap_F": {"A": {"rise": 16.45e-15, "fall": 16.45e-15}}}
    if end is not None:
        report |= {"load_axis_end_F": end,
                   "fit_points": [{"name": p.name, "slew_s": p.slew, "load_F": p.load}
                                  for p in fit_points(end)]}
    path = record_path(kit, "inv_8", TT, root)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"report": report, "driver": driver}))


def test_the_cell_carries_its_own_axis_end(tmp_path):
    write_record(tmp_path, 433e-15)
    cell, report = build_cell("sky130_fd_sc_hd", "inv_8", TT, root=tmp_path)
    (y,) = [p for p in cell.pins if p.direction == "output"]
    assert y.max_capacitance == pytest.approx(0.433, rel=1e-12)
    assert y.max_transition == pytest.approx(1.5, rel=1e-12)
    table = y.arcs[0].cell_rise
    assert table.index_2[0] == pytest.approx(0.0005) and table.index_2[-1] == pytest.approx(0.433)
    assert table.index_1[-1] == pytest.approx(1.5)
    assert "Fit points of inv_8 (input slew, load): f0 (10 ps, 0.5 fF), f1 (10 ps, 433 fF)," \
        in _comment([report]).replace("\n", " ")


def test_a_cell_from_a_record_without_its_axis_end_is_refused(tmp_path):
    write_record(tmp_path, None)
    with pytest.raises(KitError, match="inv_8 .*load_axis_end_F"):
        build_cell("sky130_fd_sc_hd", "inv_8", TT, root=tmp_path)
