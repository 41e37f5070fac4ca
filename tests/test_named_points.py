from types import SimpleNamespace

import pytest

from acxpi.verify import named, run
from acxpi.verify.judge import VerifyError
from acxpi.verify.liberty_point import LibertyPoint, Split

FALL = "nokit/tt_025C_1v80/inv_8/cell_fall"


def points_file(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


def one_liberty(points="[[350, 0.5]]", name=FALL):
    return f'[[liberty]]\nname = "{name}"\npoints = {points}\n'


# THE COMMITTED FILE

def test_the_committed_file_reads_and_names_each_point_once():
    liberty = [p.key for p in named.read()["liberty"]]
    assert liberty and len(liberty) == len(set(liberty))


# READING AND REFUSALS

def test_a_liberty_point_in_seconds_and_farads(tmp_path):
    (p,) = named.read(points_file(tmp_path, one_liberty()))["liberty"]
    assert (p.kit, p.corner, p.cell, p.table) == ("nokit", "tt_025C_1v80", "inv_8", "cell_fall")
    assert (p.slew, p.load) == pytest.approx((350e-12, 0.5e-15))
    assert LibertyPoint.parse(p.key) == p


@pytest.mark.parametrize("text, match", [
    ("[[liberty]\nname = 1", "no readable points file"),
    ("[[cells]]\nname = 'x'\npoints = [[1, 2]]\n", "unknown sections cells"),
    (one_liberty() + 'extra = 1\n', "exactly name and points"),
    (one_liberty("[[350]]"), "not a pair of positive numbers"),
    (one_liberty("[[350, -1]]"), "not a pair of positive numbers"),
    (one_liberty("[[350, true]]"), "not a pair of positive numbers"),
    (one_liberty("[[350, 'x']]"), "not a pair of positive numbers"),
    (one_liberty("[]"), "must be a list"),
    (one_liberty("[[350, 0.5], [350.0, 0.5]]"), "named twice"),
    (one_liberty() + one_liberty("[[20, 2]]"), "listed twice"),
    (one_liberty(name="nokit/inv_8/cell_fall"), "kit/corner/cell/table"),
    (one_liberty(name="nokit/tt/inv_8/cell_fell"), "kit/corner/cell/table"),
])
def test_a_garbled_file_is_refused(tmp_path, text, match):
    with pytest.raises(VerifyError, match=match):
        named.read(points_file(tmp_path, text))


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(VerifyError, match="no readable points file"):
        named.read(tmp_path / "none.toml")


def test_liberty_points_of_the_study_only(tmp_path):
    text = (one_liberty() + one_liberty(name="nokit/tt_025C_1v80/buf_2/cell_fall")
            + one_liberty(name="nokit/ss_n40C_1v44/inv_8/cell_fall"))
    path = points_file(tmp_path, text)
    found = named.liberty_points(["nokit"], ["inv_8"], ["tt_025C_1v80"], path)
    assert [p.cell for p in found] == ["inv_8"] and found[0].corner == "tt_025C_1v80"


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
