import math
from types import SimpleNamespace

import numpy as np
import pytest

from acxpi import kit as kitmod
from acxpi.sta import crosstalk as xt
from acxpi.sta.run import StaError

VDD = 1.8
NET = next(net for net in kitmod.load_study("ci").nets if net.name == "local")


# WAVEFORMS
def ramp(t0, slew, rising=True, count=2001, span=1e-9):
    """A rail-to-rail ramp whose 20-80 % time is `slew`, starting at t0."""
    times = np.linspace(0, span, count)
    length = slew / 0.6
    share = np.clip((times - t0) / length, 0, 1)
    return times, VDD * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_ramp(rising):
    times, wave = ramp(100e-12, 60e-12, rising)
    t50 = xt.crossing(times, wave, VDD / 2, "first", 0.0)
    assert t50 == pytest.approx(150e-12, abs=1e-15)
    assert xt.edge_slew(times, wave, t50, "rise" if rising else "fall", VDD) == pytest.approx(60e-12, rel=1e-9)


def test_first_and_last_crossing_of_a_bounce():
    # falls through 50 %, comes back to 60 %, falls again
    times = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    wave = np.array([1.8, 1.8, 0.6, 1.08, 1.08, 0.0, 0.0])
    first = xt.crossing(times, wave, 0.9, "first", 0.0)
    last = xt.crossing(times, wave, 0.9, "last", 0.0)
    assert first == pytest.approx(1.75e-10)
    assert last == pytest.approx((4 + 0.18 / 1.08) * 1e-10)
    # the last edge starts at its last pass of 80 % before the crossing, on the first fall
    assert xt.edge_slew(times, wave, last, "fall", VDD) == pytest.approx(
        (4 + 0.72 / 1.08) * 1e-10 - (1 + 0.36 / 1.2) * 1e-10)


# a rising far end pulled back through 50 % and rising again: passes at 0.5 (up),
# 2.5 (down) and 4.5 (up), in units of 100 ps
DIP = (np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10, np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8]))


@pytest.mark.parametrize("output50, want", [(0.7e-10, 0.5e-10), (4.2e-10, 4.5e-10),
                                            (2.4e-10, 0.5e-10), (2.6e-10, 4.5e-10)])
def test_the_followed_crossing_is_the_nearest_in_the_edge_direction(output50, want):
    # the pull back at 2.5 is the other direction and is never taken, whichever side
    assert xt.followed(*DIP, output50, "rise", VDD) == pytest.approx(want)


def test_no_followed_crossing_fails():
    times, wave = ramp(100e-12, 60e-12, rising=False)
    with pytest.raises(StaError, match="no rise pass"):
        xt.followed(times, wave, 150e-12, "rise", VDD)
    with pytest.raises(StaError):
        xt.followed(*DIP, math.nan, "rise", VDD)
    with pytest.raises(StaError, match="neither"):
        xt.followed(*DIP, 1e-10, "up", VDD)


def test_a_path_delay_takes_its_own_far_crossing():
    table = xt.Delay(100.0, 0.0, 80.0, 50.0, 12.0)
    path = xt.Delay(100.0, 30.0, 80.0, 50.0, -20.0, far=140.0)
    assert (table.wire, table.total) == (20.0, 112.0)
    assert (path.wire, path.total) == (60.0, 120.0)


def test_crossing_before_the_start_is_not_taken():
    times, wave = ramp(100e-12, 60e-12)
    with pytest.raises(StaError, match="no pass"):
        xt.crossing(times, wave, VDD / 2, "last", 200e-12)


def test_waveform_that_ends_before_80_percent_fails():
    times, wave = ramp(100e-12, 600e-12, span=0.8e-9)
    wave[times > 0.7e-9] = np.nan
    t50 = xt.crossing(times, wave, VDD / 2, "first", 0.0)
    with pytest.raises(StaError, match="does not pass"):
        xt.edge_slew(times, wave, t50, "rise", VDD)


@pytest.mark.parametrize("times, wave", [([0.0, 1.0], [0.0]), ([0.0], [0.0]),
                                         ([0.0, 1.0, 2.0], [np.nan, 1.0, 2.0])])
def test_garbled_waveform_fails(times, wave):
    with pytest.raises(StaError):
        xt.crossings(times, wave, 0.5)


def test_unknown_crossing_or_edge_fails():
    times, wave = ramp(100e-12, 60e-12)
    with pytest.raises(StaError):
        xt.crossing(times, wave, VDD / 2, "middle", 0.0)
    with pytest.raises(StaError):
        xt.edge_slew(times, wave, 150e-12, "up", VDD)


# LIBERTY
# corners all differ: value = 10 + 100 x slew(ns) + 1000 x load(pF) + 2000 x slew x load
TABLE = SimpleNamespace(index_1=[0.01, 0.1, 1.0], index_2=[0.001, 0.01, 0.1],
                        values=[[10 + 100 * s + 1000 * c + 2000 * s * c for c in (0.001, 0.01, 0.1)]
                                for s in (0.01, 0.1, 1.0)])


def exact(slew_ns, load_pf):
    return (10 + 100 * slew_ns + 1000 * load_pf + 2000 * slew_ns * load_pf) * 1e3


@pytest.mark.parametrize("slew_ns, load_pf", [(0.05, 0.005), (0.5, 0.05), (0.03, 0.07),
                                              (0.7, 0.004)])
def test_receiver_lookup_off_the_grid(slew_ns, load_pf):
    # bilinear in both indices, so a value bilinear in slew and load comes back exactly
    assert xt.receiver_delay(TABLE, slew_ns * 1e-9, load_pf * 1e-12) == pytest.approx(
        exact(slew_ns, load_pf), rel=1e-12)


def test_receiver_lookup_below_the_first_load_extrapolates():
    assert xt.receiver_delay(TABLE, 0.5e-9, 0.0) == pytest.approx(exact(0.5, 0.0), rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.009e-9, 0.005e-12), (1.01e-9, 0.005e-12),
                                        (0.5e-9, 0.11e-12), (0.5e-9, -1e-15)])
def test_receiver_lookup_outside_fails(slew, load):
    with pytest.raises(StaError, match="outside"):
        xt.receiver_delay(TABLE, slew, load)


def test_receiver_table_of_each_line_edge():
    tables = {"cell_rise": "rise table", "cell_fall": "fall table"}
    cell = kitmod.cell("inv_8")
    # an inverting receiver's output falls as its input line rises
    assert xt.receiver_table(tables, cell, "rise") == "fall table"
    assert xt.receiver_table(tables, cell, "fall") == "rise table"
    with pytest.raises(StaError, match="no cell_rise"):
        xt.receiver_table({"cell_fall": 1}, cell, "fall")


# TABLE POINTS
DOC = {"tables": {"rise": {"delay_quiet": {
    "aggressor_slew": [10.0, 100.0, 1000.0], "victim_slew": [10.0, 100.0, 400.0],
    "values": [[1, 2, 3], [4, 5, 6], [7, 8, 9]], "offsets": [[0, 0, 0], [0, 0.5, 0], [0, 0, 0]]}}}}


def test_written_point_on_the_grid():
    assert xt.written_point(DOC, "rise", "delay_quiet", 100.0, "case") == (5, 0.5)


@pytest.mark.parametrize("slew", [50.0, 400.0])
def test_written_point_off_either_axis_fails(slew):
    with pytest.raises(StaError, match="not on the"):
        xt.written_point(DOC, "rise", "delay_quiet", slew, "case")


@pytest.mark.parametrize("value", [None, math.nan, "5"])
def test_written_point_garbled_fails(value):
    doc = {"tables": {"rise": {"delay_quiet": dict(DOC["tables"]["rise"]["delay_quiet"])}}}
    doc["tables"]["rise"]["delay_quiet"]["values"] = [[1, 2, 3], [4, value, 6], [7, 8, 9]]
    with pytest.raises(StaError):
        xt.written_point(doc, "rise", "delay_quiet", 100.0, "case")


def test_missing_document_fails(tmp_path):
    with pytest.raises(StaError, match="no written tables"):
        xt.read_document(tmp_path, "sky130_fd_sc_hdll", "tt_025C_1v80", "nom", "inv_8", "local")


# SDF
def delay(table, driver, receiver):
    return xt.Delay(table, 0.0, driver, 50.0, receiver)


FOUND = {"rise": {"min": delay(80, 70, 10), "typ": delay(90, 75, 11), "max": delay(100, 80, 12)},
         "fall": {"typ": delay(60, 50, 20), "max": delay(70, 55, 21)}}
LEFT = {("fall", "min"): "table fall/delay_same left out"}


def test_triple_leaves_a_missing_place_empty():
    assert xt.triple({"min": 1.0, "max": 3.25}) == "(1.000::3.250)"
    assert xt.triple({}) == "(::)"


def test_sdf_places_each_part_on_its_edge():
    text = xt.sdf_text("sky130_fd_sc_hdll", "inv_8", NET, FOUND, LEFT, 100e-12)
    # driver output rise is the line's rise; an inverting receiver rises as the line falls
    assert "(INTERCONNECT victim_driver/Y victim_receiver/A (10.000:15.000:20.000) (:10.000:15.000))" in text
    driver = text.split("(INSTANCE victim_driver)")[1].split("(IOPATH")[1].split("\n")[0]
    assert driver.strip() == "A Y (70.000:75.000:80.000) (:50.000:55.000))"
    receiver = text.split("(INSTANCE victim_receiver)")[1].split("(IOPATH")[1].split("\n")[0]
    assert receiver.strip() == "A Y (:20.000:21.000) (10.000:11.000:12.000))"
    assert "// min of the line's fall edge left out: table fall/delay_same left out" in text


def test_typ_copy_repeats_typ():
    text = xt.sdf_text("sky130_fd_sc_hdll", "inv_8", NET, FOUND, LEFT, 100e-12)
    typ = xt.typ_copy(text)
    assert "(INTERCONNECT victim_driver/Y victim_receiver/A (15.000:15.000:15.000) (10.000:10.000:10.000))" in typ
    with pytest.raises(StaError, match="no triple"):
        xt.typ_copy("(DELAYFILE)")
