import re

import pytest

import acxpi.kit as kitmod
from acxpi.driver import measure
from acxpi.driver.measure import Point, arc_names, output_stage, run_drive
from acxpi.kit import (
    KitError, cell, cells, devices, kits, load_study, merge_parallel, shipped_subckt_text,
    subckt_text,
)
from acxpi.verify.pairdeck import Input, Run, pair_deck, run_pair

HD, HDLL, CORNER = "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "tt_025C_1v80"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
SHARE = 1e-3
PS = 1e-12


def subckt(*lines):
    return "\n".join([".subckt t A VGND VNB VPB VPWR Y", *lines, ".ends"]) + "\n"


def merged(*lines):
    return [(d["name"], d["nodes"], d["model"], d["params"])
            for d in devices(merge_parallel(subckt(*lines)))]


# RULES
def test_hd_inv_8_becomes_two_devices_of_eight():
    assert len(devices(shipped_subckt_text(HD, "inv_8"))) == 16
    found = [(d["name"], d["nodes"], d["model"], d["params"])
             for d in devices(subckt_text(HD, "inv_8"))]
    assert found == [
        ("X0", ["VGND", "A", "Y", "VNB"], NFET, {"w": "650000u", "l": "150000u", "m": "8"}),
        ("X1", ["VPWR", "A", "Y", "VPB"], PFET, {"w": "1e+06u", "l": "150000u", "m": "8"}),
    ]


def test_output_stage_counts_m():
    for name in cells():
        out = arc_names(cell(name))[1]
        shipped = output_stage(shipped_subckt_text(HD, name), out)
        assert output_stage(subckt_text(HD, name), out) == pytest.approx(shipped, rel=1e-12), name


def test_nothing_to_merge_is_returned_as_shipped():
    for name in cells():
        assert subckt_text(HDLL, name) == shipped_subckt_text(HDLL, name)
    assert subckt_text(HD, "mux2_1") == shipped_subckt_text(HD, "mux2_1")


def test_devices_differing_only_in_w_stay_apart():
    lines = (f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15", f"X1 Y A VGND VNB {NFET} w=0.64 l=0.15")
    assert merge_parallel(subckt(*lines)) == subckt(*lines)


@pytest.mark.parametrize("params", [
    "w=0.65 l=0.18", "w=0.65 l=0.15 sa=0.3", "w=0.65 l=0.15 sb=0.3", "w=0.65 l=0.15 sd=0.3",
    "w=0.65 l=0.15 nf=2", "w=0.65 l=0.15 ad=0.1", "w=0.65 l=0.15 as=0.1",
    "w=0.65 l=0.15 pd=1", "w=0.65 l=0.15 ps=1", "w=0.65 l=0.15 mult=2", "w=0.65",
])
def test_devices_differing_in_another_parameter_stay_apart(params):
    lines = (f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15", f"X1 Y A VGND VNB {NFET} {params}")
    assert merge_parallel(subckt(*lines)) == subckt(*lines)
    assert merge_parallel(subckt(*reversed(lines))) == subckt(*reversed(lines))


@pytest.mark.parametrize("second", [
    f"X1 Y B VGND VNB {NFET} w=0.65 l=0.15",          # gate
    f"X1 Y A VGND VPB {NFET} w=0.65 l=0.15",          # bulk
    f"X1 Y A VPWR VNB {NFET} w=0.65 l=0.15",          # source
    f"X1 VGND A VPWR VNB {NFET} w=0.65 l=0.15",       # both ends
    f"X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15",
])
def test_devices_on_other_nets_or_models_stay_apart(second):
    lines = (f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15", second)
    assert merge_parallel(subckt(*lines)) == subckt(*lines)


def test_drain_and_source_swapped_are_merged():
    assert merged(f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 sa=0.27 sb=0.27",
                  f"X1 VGND A Y VNB {NFET} w=0.65 l=0.15 sa=0.27 sb=0.27") == [
        ("X0", ["Y", "A", "VGND", "VNB"], NFET, {"w": "0.65", "l": "0.15", "sa": "0.27",
                                                 "sb": "0.27", "m": "2"})]


def test_swapped_device_with_sided_parameters_stays_apart():
    same = f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15 sa=0.27 sb=0.5"
    swapped = f"X1 VGND A Y VNB {NFET} w=0.65 l=0.15 sa=0.27 sb=0.5"
    assert merge_parallel(subckt(same, swapped)) == subckt(same, swapped)
    assert [d[0] for d in merged(same, swapped, same.replace("X0", "X2"))] == ["X0", "X1"]


def test_counts_add_up_in_first_place_and_name():
    found = merged(f"X5 VPWR A Y VPB {PFET} w=1 l=0.15",
                   f"X2 Y A VGND VNB {NFET} m=3 w=0.65 l=0.15",
                   f"X7 Y A VPWR VPB {PFET} w=1 l=0.15 m=4",
                   f"X3 Y A VGND VNB {NFET} w=0.65 l=0.15",
                   f"X1 VGND A Y VNB {NFET} m=2 w=0.65 l=0.15")
    assert [(name, params["m"]) for name, _, _, params in found] == [("X5", "5"), ("X2", "6")]


def test_other_devices_are_left_as_shipped():
    lines = ("X0 Y VGND sky130_fd_pr__res_generic_po w=0.33 l=1",
             "X1 Y VGND sky130_fd_pr__res_generic_po w=0.33 l=1",
             "C0 Y VGND 1f", "C1 Y VGND 1f")
    assert merge_parallel(subckt(*lines)) == subckt(*lines)


@pytest.mark.parametrize("line", [
    f"X1 Y A VGND VNB {NFET} w=0.65 0.15",             # value without key
    f"X1 Y A VGND {NFET} w=0.65 l=0.15",               # three nodes
    f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15 m=1.5",     # count not whole
    f"X1 Y A VGND VNB {NFET} w=0.65 l=0.15 m=0",
])
def test_garbled_device_line_raises(line):
    with pytest.raises(KitError, match=re.escape(repr(line))):
        merge_parallel(subckt(f"X0 Y A VGND VNB {NFET} w=0.65 l=0.15", line))


def test_every_kit_cell_keeps_its_device_count():
    def total(text):
        return sum(int(d["params"].get("m", 1)) for d in devices(text))

    for name in kits():
        for cell_name in cells():
            assert total(subckt_text(name, cell_name)) == total(shipped_subckt_text(name, cell_name))


# NGSPICE
# hd inv_8 merged against the shipped netlist in the same deck code, two decks per test
# of about 10 s model load each
def _close(merged_value, shipped_value, where=""):
    """Every number of the merged result within SHARE of the shipped one."""
    if isinstance(shipped_value, dict):
        assert set(merged_value) == set(shipped_value), where
        return [row for key in shipped_value
                for row in _close(merged_value[key], shipped_value[key], f"{where}/{key}")]
    if isinstance(shipped_value, (int, float)) and not isinstance(shipped_value, bool):
        off = abs(merged_value - shipped_value) > SHARE * abs(shipped_value)
        return [(where, merged_value, shipped_value)] if off else []
    assert merged_value == shipped_value, where
    return []


def test_drive_point_against_shipped(tmp_path, monkeypatch):
    points = [Point("mid", 50 * PS, 20e-15)]

    def run(root):
        deck = measure.drive_deck(HD, "inv_8", CORNER, points, waves=False)[0]
        value = run_drive(HD, "inv_8", CORNER, points, waves=False, root=tmp_path / root,
                          log=lambda *_: None)
        return deck, value

    merged_deck, merged_value = run("merged")
    monkeypatch.setattr(measure.kitmod, "subckt_text", kitmod.shipped_subckt_text)
    shipped_deck, shipped_value = run("shipped")
    assert subckt_text(HD, "inv_8").strip() in merged_deck
    assert shipped_subckt_text(HD, "inv_8").strip() in shipped_deck
    assert merged_value["pincap"] and merged_value["points"]["mid"]["edges"]
    assert not _close(merged_value, shipped_value)


def test_pair_point_against_shipped(tmp_path, monkeypatch):
    from acxpi.verify import pairdeck

    net = next(n for n in load_study("ci").nets if n.name == "local")
    items = [Run("opposed", Input("rise", 50 * PS, 20 * PS), Input("fall", 50 * PS, 20 * PS))]

    def run(root):
        deck = pair_deck(HD, "inv_8", CORNER, net, "nom", items)[0]
        value = run_pair(HD, "inv_8", CORNER, net, "nom", items, root=tmp_path / root,
                         log=lambda *_: None)
        return deck, value["opposed"]

    merged_deck, merged_value = run("merged")
    monkeypatch.setattr(pairdeck.kitmod, "subckt_text", kitmod.shipped_subckt_text)
    shipped_deck, shipped_value = run("shipped")
    assert subckt_text(HD, "inv_8").strip() in merged_deck
    assert shipped_subckt_text(HD, "inv_8").strip() in shipped_deck
    assert set(merged_value) == {"delay_first", "delay_last", "far90"}
    assert not _close(merged_value, shipped_value)
