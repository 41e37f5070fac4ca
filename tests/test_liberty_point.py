import shutil
from pathlib import Path

import pytest

from acxpi.driver.stage import characterise, record_path
from acxpi.liberty import Table, read_tables
from acxpi.verify.judge import VerifyError
from acxpi.verify.liberty_point import (LibertyPoint, interpolate, liberty_path, measured,
                                        nearest_corners, play, split)

KIT, CELL, CORNER = "sky130_fd_sc_hdll", "inv_8", "tt_025C_1v80"
REPO = Path(__file__).resolve().parents[1]
SAMPLE = REPO / "samples" / "liberty" / KIT / f"{CELL}.lib"
DRAWN = "sky130_fd_sc_hdll/tt_025C_1v80/inv_8/cell_fall/s0.4838_l2.34"     # seed 20261221 draw
ROW = f"acxpi:liberty:point/{DRAWN}"

# made-up 2 x 2 table, ns and pF
SMALL = Table([0.01, 0.1], [0.001, 0.01], [[0.010, 0.030], [0.020, 0.060]])


# SPLIT, LOOKUP, CORNERS

@pytest.mark.parametrize("liberty, model, spice, grid, driver, total", [
    (20.0, 21.5, 22.3, 0.75, 0.40, 1.15),      # floor 2 ps, model between
    (97.0, 90.0, 100.0, 1.40, 2.00, 0.60),     # 5 % of 100 ps, model below both
    (30.0, 40.0, 36.0, 5.00, 2.00, 3.00),      # floor, model above both
])
def test_split_against_hand_calculation(liberty, model, spice, grid, driver, total):
    s = split(liberty, model, spice)
    assert (s.grid, s.driver, s.total) == pytest.approx((grid, driver, total), rel=1e-9)
    assert (s.liberty, s.model, s.spice) == (liberty, model, spice)


@pytest.mark.parametrize("values", [(20.0, float("nan"), 22.0), (None, 20.0, 22.0),
                                    (20.0, 21.0, float("inf"))])
def test_split_refuses_missing_value(values):
    with pytest.raises(VerifyError, match="no usable value"):
        split(*values)


def test_interpolate_by_hand_and_at_the_grid_edge():
    # middle of the interval: the mean of the four corners, in ps
    assert interpolate(SMALL, 0.055e-9, 0.0055e-12, "t") == pytest.approx(30.0, rel=1e-9)
    # a quarter along the slew, three quarters along the load
    want = 10 * 0.75 * 0.25 + 20 * 0.25 * 0.25 + 30 * 0.75 * 0.75 + 60 * 0.25 * 0.75
    assert interpolate(SMALL, 0.0325e-9, 0.00775e-12, "t") == pytest.approx(want, rel=1e-9)
    assert interpolate(SMALL, 0.1e-9, 0.01e-12, "t") == pytest.approx(60.0, rel=1e-12)


def test_corners_of_the_last_interval_give_the_table_values():
    (table,) = [t for key, t in read_tables(SAMPLE).items() if key[3] == "cell_fall"]
    corners = nearest_corners(table, 1.4e-9, 0.4e-12, 4)
    assert {(round(s * 1e9, 6), round(l * 1e12, 6)) for s, l in corners} == \
        {(1.351313, 0.328825), (1.351313, 0.436), (1.5, 0.328825), (1.5, 0.436)}
    for slew, load in corners:
        i = min(range(len(table.index_1)), key=lambda n: abs(table.index_1[n] - slew * 1e9))
        j = min(range(len(table.index_2)), key=lambda n: abs(table.index_2[n] - load * 1e12))
        assert interpolate(table, slew, load, "t") == pytest.approx(table.values[i][j] * 1e3, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.1000001e-9, 0.005e-12), (0.05e-9, 0.0100001e-12),
                                        (0.0099999e-9, 0.005e-12), (0.05e-9, 0.0009999e-12)])
def test_interpolate_refuses_a_point_just_outside(slew, load):
    with pytest.raises(VerifyError, match="outside the table's grid"):
        interpolate(SMALL, slew, load, "t")


def test_nearest_corners_in_both_orders():
    low, high = 0.01e-9, 0.1e-9
    light, heavy = 0.001e-12, 0.01e-12
    near_low = [(low, light), (low, heavy), (high, light)]
    near_high = [(high, heavy), (high, light), (low, heavy)]
    assert nearest_corners(SMALL, 0.02e-9, 0.003e-12) == [pytest.approx(c) for c in near_low]
    assert nearest_corners(SMALL, 0.05e-9, 0.00333e-12) == [pytest.approx(c) for c in near_high]
    assert len(nearest_corners(SMALL, 0.05e-9, 0.00333e-12, 4)) == 4


def test_point_name_and_row_key():
    p = LibertyPoint.parse(DRAWN)
    assert (p.kit, p.cell, p.table, p.corner) == (KIT, CELL, "cell_fall", CORNER)
    assert p.slew == pytest.approx(0.4838e-9) and p.load == pytest.approx(2.34e-15)
    assert p.key == ROW and LibertyPoint.parse(ROW) == p


@pytest.mark.parametrize("name", ["sky130_fd_sc_hdll/tt_025C_1v80/inv_8/cell_fall",
                                  "a/t/b/c/0.48_2.34", "a/t/b/c/s0.48_lx",
                                  "sky130_fd_sc_hdll/inv_8/cell_fall/s0.4838_l2.34"])
def test_garbled_point_name_refused(name):
    with pytest.raises(VerifyError, match="not KIT/CORNER/CELL/TABLE"):
        LibertyPoint.parse(name)


# REFUSALS

RESULT = {"points": {"p0": {"edges": {"A->Y fall": {"delay": 22e-12, "slew": float("nan")}}}}}


@pytest.mark.parametrize("point, arc, quantity", [("p1", "A->Y fall", "delay"),
                                                   ("p0", "A->Y rise", "delay"),
                                                   ("p0", "A->Y fall", "slew")])
def test_missing_measurement_refused(point, arc, quantity):
    assert measured(RESULT, "p0", "A->Y fall", "delay") == pytest.approx(22.0)
    with pytest.raises(VerifyError, match=f"{quantity} of {arc} at point {point}"):
        measured(RESULT, point, arc, quantity)


def _with_liberty(root: Path, text: str) -> Path:
    path = liberty_path(KIT, CELL, CORNER, root)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return root


def _without_table(text: str, name: str) -> str:
    start = text.index(f"        {name} (")
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


def test_missing_liberty_refused(tmp_path):
    with pytest.raises(VerifyError, match="no written Liberty"):
        play([LibertyPoint.parse(DRAWN)], root=tmp_path)


def test_missing_table_refused(tmp_path):
    root = _with_liberty(tmp_path, _without_table(SAMPLE.read_text(), "fall_transition"))
    with pytest.raises(VerifyError, match="no fall_transition"):
        play([LibertyPoint.parse(DRAWN)], root=root)


def test_garbled_table_refused(tmp_path):
    # the first number of the first values of the sample, with a letter in it
    text = SAMPLE.read_text()
    start = text.index('values ("') + len('values ("')
    text = text[:start + 4] + "x" + text[start + 5:]
    assert "x" in text[start:text.index(",", start)]
    with pytest.raises(VerifyError, match="garbled numbers"):
        play([LibertyPoint.parse(DRAWN)], root=_with_liberty(tmp_path, text))


def test_unknown_table_refused(tmp_path):
    with pytest.raises(VerifyError, match="'cell_fell' is not one of"):
        play([LibertyPoint.parse("sky130_fd_sc_hdll/tt_025C_1v80/inv_8/cell_fell/s0.4838_l2.34")],
             root=tmp_path)


# THE DRAWN POINT IN THE DRIVE DECK

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    # The drive deck and the fit come from the project's cache when a build left them
    # there, and run here otherwise (about 3 minutes). The committed sample is the Liberty
    # signoff holds equal to the rebuilt one, and play() refuses it unless this driver
    # gives back its grid values.
    root = tmp_path_factory.mktemp("liberty-point")
    cache = REPO / "build" / "cache"
    if cache.is_dir():
        shutil.copytree(cache, root / "cache")
    characterise(KIT, CELL, CORNER, root=root, log=lambda *_: None)
    path = liberty_path(KIT, CELL, CORNER, root)
    path.parent.mkdir(parents=True)
    shutil.copyfile(SAMPLE, path)
    return root


@pytest.fixture(scope="module")
def played(written):
    (item,) = play([LibertyPoint.parse(DRAWN)], root=written, log=lambda *_: None)
    return item


def test_drawn_point_within_bound(played):
    s = played.named
    assert s.total <= 1, (ROW, s)


def test_drawn_point_parts_and_corners(played):
    assert played.at.on_grid is False
    assert (played.at.slew, played.at.load) == pytest.approx((0.4838e-9, 2.34e-15))
    for s in played.at.splits.values():
        assert s.total <= s.grid + s.driver + 1e-12
    assert len(played.corners) == 3
    assert {(round(c.slew * 1e9, 5), round(c.load * 1e15, 3)) for c in played.corners} == \
        {(0.52813, 1.545), (0.52813, 2.717), (0.42862, 2.717)}
    for corner in played.corners:
        assert corner.on_grid
        assert all(s.grid < 1e-3 for s in corner.splits.values())


def test_liberty_from_another_driver_refused(written, tmp_path):
    # one grid value of the corner nearest the point moved by 2 fs, twice the limit
    shutil.copytree(record_path(KIT, CELL, CORNER, written).parent,
                    record_path(KIT, CELL, CORNER, tmp_path).parent)
    table = read_tables(SAMPLE)[(f"sky130_fd_sc_hdll__{CELL}", "Y", "A", "cell_fall")]
    ((slew, load),) = nearest_corners(table, 0.4838e-9, 2.34e-15, 1)
    row = min(range(len(table.index_1)), key=lambda k: abs(table.index_1[k] - slew * 1e9))
    column = min(range(len(table.index_2)), key=lambda k: abs(table.index_2[k] - load * 1e12))
    value = table.values[row][column]
    text = SAMPLE.read_text()
    assert text.count(f"{value:.7g}") == 1
    text = text.replace(f"{value:.7g}", f"{value + 2e-6:.7g}")
    with pytest.raises(VerifyError, match="not written from this driver"):
        play([LibertyPoint.parse(DRAWN)], root=_with_liberty(tmp_path, text))
