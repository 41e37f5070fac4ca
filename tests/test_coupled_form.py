import math

import pytest

from acxpi.reports import coupled_form as cf
from acxpi.verify.judge import VerifyError
from acxpi.verify.playback import Unseen, unseen_points

POINTS = [Unseen("p1", 20e-12, 100e-12, (1, 3)), Unseen("p2", 100e-12, 25e-12, (3, 1))]


def _values(model_1, model_2, spice=100.0):
    model = {("rise", "delay_quiet", "p1"): model_1, ("rise", "delay_quiet", "p2"): model_2}
    playback = {("rise", "delay_quiet", p): (spice, 0.0) for p in ("p1", "p2")}
    return model, playback


# WORST POINT
@pytest.mark.parametrize("model_1, model_2, at, top", [
    (103.0, 110.0, "p2", 2.0),
    (110.0, 103.0, "p1", 2.0),
])
def test_worst_point_in_both_orders(model_1, model_2, at, top):
    model, spice = _values(model_1, model_2)
    assert cf.table_worst(model, spice, POINTS, "rise", "delay_quiet") == (at, pytest.approx(top))


def test_worst_just_past_the_bound():
    model, spice = _values(105.01, 100.0)
    assert cf.table_worst(model, spice, POINTS, "rise", "delay_quiet")[1] > 1


# PLAYBACK VALUES
def test_missing_playback_value_refused():
    model, spice = _values(100.0, 100.0)
    del spice[("rise", "delay_quiet", "p2")]
    with pytest.raises(VerifyError, match="no playback value"):
        cf.table_worst(model, spice, POINTS, "rise", "delay_quiet")


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "12.5", None, True])
def test_garbled_playback_value_refused(garbled):
    model, spice = _values(100.0, 100.0)
    spice[("rise", "delay_quiet", "p1")] = (garbled, 0.0)
    with pytest.raises(VerifyError):
        cf.table_worst(model, spice, POINTS, "rise", "delay_quiet")


def test_missing_model_value_refused():
    model, spice = _values(100.0, 100.0)
    del model[("rise", "delay_quiet", "p1")]
    with pytest.raises(VerifyError, match="no model value"):
        cf.table_worst(model, spice, POINTS, "rise", "delay_quiet")


# CHOICE OF FORM
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_choose_more_tables_within_wins(order):
    rows = {"a": (9, 10, 3.0, "x"), "b": (8, 10, 1.5, "y")}
    assert cf.choose({k: rows[k] for k in order}) == "a"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_choose_equal_count_takes_smaller_worst(order):
    rows = {"a": (8, 10, 2.5, "x"), "b": (8, 10, 1.5, "y")}
    assert cf.choose({k: rows[k] for k in order}) == "b"


def test_summary_counts_a_failed_table_as_a_miss():
    rows = cf.summary({"f": {("rise", "delay_quiet"): ("p1", 0.5),
                             ("fall", "delay_quiet"): ("failed", math.inf)}})
    assert rows["f"][0] == 1 and math.isinf(rows["f"][2])


# STUDY POINTS
def test_study_points_are_not_verify_unseen_points():
    study, unseen = cf.study_points(), unseen_points()
    assert len(study) == 6
    assert not {p.name for p in study} & {p.name for p in unseen}
    assert not {(p.aggressor_slew, p.victim_slew) for p in study} \
        & {(p.aggressor_slew, p.victim_slew) for p in unseen}


def test_a_clash_with_an_unseen_point_refused():
    taken = unseen_points()[0]
    with pytest.raises(VerifyError):
        cf.check_disjoint([Unseen("other", taken.aggressor_slew, taken.victim_slew, None)],
                          unseen_points())
    with pytest.raises(VerifyError):
        cf.check_disjoint([Unseen(taken.name, 1e-9, 1e-9, None)], unseen_points())
