from types import SimpleNamespace

import pytest

from acxpi.coupled import tables as tab
from acxpi.verify import full, named, run
from acxpi.verify.judge import VerifyError
from acxpi.verify.liberty_point import LibertyPoint, Split
from acxpi.verify.playback import Unseen, table_points, unseen_points

BASE = "nokit/tt_025C_1v80/nom/inv_8/global"
TABLE = f"{BASE}/rise/delay_same_zero_offset"
XS = [10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1000e-12]
YS = [10e-12, 25e-12, 50e-12, 100e-12, 200e-12, 400e-12]
AXES = {(edge, kind): (XS, YS) for edge in tab.EDGES for kind in tab.KINDS}


def points_file(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def one_table(points="[[350, 350]]", name=TABLE):
    return f'[[table]]\nname = "{name}"\npoints = {points}\n'


# THE COMMITTED FILE

def test_the_committed_file_reads_and_names_each_point_once():
    found = named.read()
    keys = [(base, edge, kind, p.name) for base, edge, kind, points in found["table"] for p in points]
    assert keys and len(keys) == len(set(keys))
    liberty = [p.key for p in found["liberty"]]
    assert liberty and len(liberty) == len(set(liberty))
    assert all(p.name.startswith("a") and p.grid is None for *_, points in found["table"] for p in points)


# READING AND REFUSALS

def test_a_table_point_in_seconds_and_its_name(tmp_path):
    (entry,) = named.read(points_file(tmp_path, one_table("[[42.5, 17.5]]")))["table"]
    base, edge, kind, (p,) = entry
    assert (base, edge, kind) == (BASE, "rise", "delay_same_zero_offset")
    assert p == Unseen("a42.5_v17.5", 42.5e-12, 17.5e-12, None)


def test_a_liberty_point_in_seconds_and_farads(tmp_path):
    text = '[[liberty]]\nname = "nokit/tt_025C_1v80/inv_8/cell_fall"\npoints = [[350, 0.5]]\n'
    (p,) = named.read(points_file(tmp_path, text))["liberty"]
    assert (p.kit, p.corner, p.cell, p.table) == ("nokit", "tt_025C_1v80", "inv_8", "cell_fall")
    assert (p.slew, p.load) == pytest.approx((350e-12, 0.5e-15))
    assert LibertyPoint.parse(p.key) == p


@pytest.mark.parametrize("text, match", [
    ("[[table]\nname = 1", "no readable points file"),
    ("[[cells]]\nname = 'x'\npoints = [[1, 2]]\n", "unknown sections cells"),
    (one_table() + 'extra = 1\n', "exactly name and points"),
    (one_table(name=f"{BASE}/rise"), "not kit/corner/rc/cell/net/edge/kind"),
    (one_table(name=f"{BASE}/rise/delay_worst"), "not kit/corner/rc/cell/net/edge/kind"),
    (one_table(name=f"{BASE}/low/noise_peak"), "not kit/corner/rc/cell/net/edge/kind"),
    (one_table("[[350]]"), "not a pair of positive numbers"),
    (one_table("[[350, -1]]"), "not a pair of positive numbers"),
    (one_table("[[350, true]]"), "not a pair of positive numbers"),
    (one_table("[[350, 'x']]"), "not a pair of positive numbers"),
    (one_table("[]"), "must be a list"),
    (one_table("[[350, 350], [350.0, 350]]"), "named twice"),
    (one_table() + one_table("[[20, 20]]"), "listed twice"),
    ('[[liberty]]\nname = "nokit/inv_8/cell_fall"\npoints = [[350, 0.5]]\n', "kit/corner/cell/table"),
    ('[[liberty]]\nname = "nokit/tt/inv_8/cell_fell"\npoints = [[350, 0.5]]\n', "kit/corner/cell/table"),
])
def test_a_garbled_file_is_refused(tmp_path, text, match):
    with pytest.raises(VerifyError, match=match):
        named.read(points_file(tmp_path, text))


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(VerifyError, match="no readable points file"):
        named.read(tmp_path / "none.toml")


# A SETUP'S POINTS

@pytest.mark.parametrize("point", ["[[10, 10]]", "[[1000, 400]]", "[[10, 400]]"])
def test_a_point_on_the_axis_ends_is_inside(tmp_path, point):
    path = points_file(tmp_path, one_table(point))
    found = named.table_points(BASE, AXES, path)
    assert list(found) == [("rise", "delay_same_zero_offset")]


@pytest.mark.parametrize("point", ["[[9.99, 100]]", "[[1000.01, 100]]", "[[100, 9.99]]",
                                   "[[100, 400.01]]"])
def test_a_point_just_outside_either_axis_is_refused(tmp_path, point):
    path = points_file(tmp_path, one_table(point))
    with pytest.raises(VerifyError, match="not inside the table's axes"):
        named.table_points(BASE, AXES, path)


def test_points_of_another_setup_are_not_this_ones(tmp_path):
    path = points_file(tmp_path, one_table(name=f"nokit/tt_025C_1v80/nom/inv_8/local/rise/delay_quiet"))
    assert named.table_points(BASE, AXES, path) == {}


def test_liberty_points_of_the_study_only(tmp_path):
    text = ('[[liberty]]\nname = "nokit/tt_025C_1v80/inv_8/cell_fall"\npoints = [[350, 0.5]]\n'
            '[[liberty]]\nname = "nokit/tt_025C_1v80/buf_2/cell_fall"\npoints = [[350, 0.5]]\n'
            '[[liberty]]\nname = "nokit/ss_n40C_1v44/inv_8/cell_fall"\npoints = [[350, 0.5]]\n')
    path = points_file(tmp_path, text)
    found = named.liberty_points(["nokit"], ["inv_8"], ["tt_025C_1v80"], path)
    assert [p.cell for p in found] == ["inv_8"] and found[0].corner == "tt_025C_1v80"


def test_a_tables_points_are_its_edges_unseen_points_then_its_own():
    unseen = {"rise": unseen_points(XS, YS), "fall": unseen_points(XS, YS)}
    extra = Unseen("a350_v350", 350e-12, 350e-12, None)
    mine = {("rise", "delay_same"): [extra]}
    assert table_points(unseen, mine, "rise", "delay_same") == unseen["rise"] + [extra]
    assert table_points(unseen, mine, "rise", "delay_opposite") == unseen["rise"]
    assert table_points(unseen, None, "fall", "delay_same") == unseen["fall"]


# THE COMMITTED REPORT HOLDS THE NAMED POINTS

def _spice(points, mine):
    return {(edge, kind, p.name): (100.0 + n, 5.0 * n) for edge in points for kind in tab.KINDS
            for n, p in enumerate(table_points(points, mine, edge, kind))}


def test_named_points_round_trip_through_the_report():
    points = {"rise": unseen_points(XS, YS), "fall": unseen_points(XS, YS)}
    mine = {("rise", "delay_same"): [Unseen("a350_v350", 350e-12, 350e-12, None)]}
    spice = _spice(points, mine)
    hashes = {"fixed": "a" * 64, "noise": "b" * 64}
    report = {"tables": full.entries(BASE, points, {}, spice, {}, hashes, "deck", mine)}
    back, _, stale = full.from_report(report, BASE, points, {}, hashes, mine)
    assert back == spice and stale == []
    assert back[("rise", "delay_same", "a350_v350")] == (106.0, 30.0)


def test_a_report_without_a_named_point_is_refused():
    points = {"rise": unseen_points(XS, YS), "fall": unseen_points(XS, YS)}
    mine = {("rise", "delay_same"): [Unseen("a350_v350", 350e-12, 350e-12, None)]}
    hashes = {"fixed": "a" * 64, "noise": "b" * 64}
    report = {"tables": full.entries(BASE, points, {}, _spice(points, {}), {}, hashes, "deck")}
    with pytest.raises(VerifyError, match="a350_v350"):
        full.from_report(report, BASE, points, {}, hashes, mine)


# LIBERTY POINTS IN VERIFY

def _played(point, total):
    split = Split(20.0, 20.5, 20.0 + 2.0 * total, 0.25, 0.0, total)
    return SimpleNamespace(point=point, named=split)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_liberty_point_past_the_bound_is_a_miss_in_either_order(monkeypatch, order):
    inside = LibertyPoint("nokit", "inv_8", "cell_fall", 350e-12, 0.5e-15)
    past = LibertyPoint("nokit", "inv_8", "cell_fall", 350e-12, 1e-15)
    played = [_played(inside, 0.99), _played(past, 1.01)]
    monkeypatch.setattr(run.named_points, "liberty_points", lambda *a: [inside, past])
    monkeypatch.setattr(run.liberty_point, "play", lambda *a, **k: [played[n] for n in order])
    study = SimpleNamespace(kits=["nokit"], cells=["inv_8"], corners=["tt_025C_1v80"])
    found, judged, _ = run.liberty_misses(study, log=lambda *_: None)
    assert judged == {inside.key, past.key}
    assert list(found) == [past.key] and found[past.key].startswith("1.01x")
