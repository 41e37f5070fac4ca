from types import SimpleNamespace

import pytest

from acxpi.cli import main
from acxpi.coupled import tables as tab
from acxpi.coupled.search import DENSE_SWEEP
from acxpi.kit import catalogue
from acxpi.verify.dense import dense_check, dense_point, judge
from acxpi.verify.judge import VerifyError, list_faults
from acxpi.verify.pairdeck import Sweep
from acxpi.verify.run import dense_line, misses, verify_study

KIT = "sky130_fd_sc_hd"
BASE = f"{KIT}/tt_025C_1v80/nom/inv_8/global"


# JUDGE
@pytest.mark.parametrize("sense, past, inside", [("max", 51.001, 50.999), ("min", 48.999, 49.001)])
def test_the_1_ps_floor_just_past_and_just_inside(sense, past, inside):
    assert judge("p", sense, 50.0, past)["miss"]
    assert not judge("p", sense, 50.0, inside)["miss"]
    assert judge("p", sense, 50.0, past)["margin_ps"] == 1.0


@pytest.mark.parametrize("sense, past, inside", [("max", 404.01, 403.99), ("min", 395.99, 396.01)])
def test_the_1_percent_share_just_past_and_just_inside(sense, past, inside):
    assert judge("p", sense, 400.0, past)["miss"]
    assert not judge("p", sense, 400.0, inside)["miss"]
    assert judge("p", sense, -400.0, -400.0)["margin_ps"] == pytest.approx(4.0)


@pytest.mark.parametrize("sense, dense", [("max", -600.0), ("min", 1400.0)])
def test_a_dense_extreme_worse_than_the_search_is_never_a_miss(sense, dense):
    verdict = judge("p", sense, 400.0, dense)
    assert not verdict["miss"]
    assert verdict["gain_ps"] == pytest.approx(-1000.0)


@pytest.mark.parametrize("sense, beaten", [("max", (100.0, 110.0)), ("min", (110.0, 100.0))])
def test_unequal_values_in_both_orders(sense, beaten):
    search, dense = beaten
    assert judge("p", sense, search, dense) == {
        "gain_ps": 10.0, "margin_ps": pytest.approx(search / 100), "miss": True}
    assert judge("p", sense, dense, search)["gain_ps"] == -10.0
    assert not judge("p", sense, dense, search)["miss"]


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "12", True])
def test_a_missing_or_garbled_value_raises_naming_the_point(value):
    with pytest.raises(VerifyError, match="rise/delay_opposite/b5_4: search"):
        judge("rise/delay_opposite/b5_4", "max", value, 10.0)
    with pytest.raises(VerifyError, match="fall/delay_same/b5_4: dense"):
        judge("fall/delay_same/b5_4", "min", 10.0, value)


def test_an_unknown_sense_raises():
    with pytest.raises(VerifyError, match="b5_4: sense"):
        judge("rise/delay_quiet/b5_4", None, 10.0, 10.0)


# POINT AND DECKS
def test_the_dense_point_is_between_in_the_last_interval_of_both_axes():
    p = dense_point(tab.AGGRESSOR_SLEWS, tab.VICTIM_SLEWS)
    assert p.name == "b5_4" and p.grid is None
    assert p.aggressor_slew == pytest.approx(750e-12) and p.victim_slew == pytest.approx(300e-12)


class FakePlayback:
    """Playback's deck calls, answered from fixed extremes without ngspice."""

    def __init__(self, extremes):
        self.setup = SimpleNamespace(kit=KIT, net=SimpleNamespace(name="global"))
        self.extremes, self.calls = extremes, []

    def deck(self, tag, items):
        self.calls.append((tag, items))
        return {"values of": tag}

    def search(self, values, searches, tag):
        self.calls.append((tag, searches))
        return {name: SimpleNamespace(extreme=self.extremes[name]) for name in searches}


AXES = {edge: (tab.AGGRESSOR_SLEWS, tab.VICTIM_SLEWS) for edge in tab.EDGES}
EXTREMES = {"rise.delay_same.b5_4": (-40e-12, 300e-12),         # (offset, value), s
            "rise.delay_opposite.b5_4": (90e-12, 905e-12),
            "fall.delay_same.b5_4": (-35e-12, 280e-12),
            "fall.delay_opposite.b5_4": (70e-12, 700e-12)}
SPICE = {("rise", "delay_same", "b5_4"): (300.5, -41.0),            # (value, offset), ps
         ("rise", "delay_opposite", "b5_4"): (890.0, 95.0),
         ("fall", "delay_same", "b5_4"): (290.0, -30.0),
         ("fall", "delay_opposite", "b5_4"): (700.0, 70.0)}


def test_every_dense_sweep_of_a_setup_runs_in_one_deck_then_the_regular_refinement():
    playback = FakePlayback(EXTREMES)
    records = dense_check(playback, AXES, SPICE)

    (tag, items), (step_tag, searches) = playback.calls
    assert tag == "dense-sweep" and step_tag == "dense-"
    assert all(isinstance(item, Sweep) and item.count == DENSE_SWEEP for item in items)
    assert {item.name: (item.victim.edge, item.aggressor.edge) for item in items} == {
        "rise.delay_same.b5_4": ("rise", "rise"), "rise.delay_opposite.b5_4": ("rise", "fall"),
        "fall.delay_same.b5_4": ("fall", "fall"), "fall.delay_opposite.b5_4": ("fall", "rise")}
    assert set(searches) == set(EXTREMES)

    by_name = {(r["edge"], r["kind"]): r for r in records}
    assert len(records) == 4
    assert by_name[("rise", "delay_opposite")] == {
        "kit": KIT, "net": "global", "edge": "rise", "kind": "delay_opposite", "point": "b5_4",
        "sense": "max", "search_ps": 890.0, "search_offset_ps": 95.0,
        "dense_ps": pytest.approx(905.0), "dense_offset_ps": pytest.approx(90.0),
        "gain_ps": pytest.approx(15.0), "margin_ps": pytest.approx(8.9), "miss": True}
    assert by_name[("rise", "delay_same")]["miss"] is False
    assert by_name[("fall", "delay_same")]["miss"] is True
    assert by_name[("fall", "delay_opposite")]["miss"] is False


@pytest.mark.parametrize("regular", [None, (float("nan"), 0.0), (700.0, None), 700.0])
def test_a_missing_or_garbled_search_value_raises_naming_the_point(regular):
    spice = dict(SPICE)
    if regular is None:
        del spice[("fall", "delay_opposite", "b5_4")]
    else:
        spice[("fall", "delay_opposite", "b5_4")] = regular
    with pytest.raises(VerifyError, match="fall/delay_opposite/b5_4"):
        dense_check(FakePlayback(EXTREMES), AXES, spice)


# KEYS AND THE LIST RULES
def record(edge, kind, miss):
    return {"kit": KIT, "net": "global", "edge": edge, "kind": kind, "point": "b5_4",
            "sense": tab.KINDS[kind].search, "search_ps": 890.0, "search_offset_ps": 95.0,
            "dense_ps": 905.0, "dense_offset_ps": 90.0, "gain_ps": 15.0, "margin_ps": 8.9,
            "miss": miss}


def result(dense=None):
    out = {"setup": {"kit": KIT, "corner": "tt_025C_1v80", "rc": "nom", "cell": "inv_8",
                     "net": "global"},
           "tables": {}, "invariants": {},
           "ladder": {"segments": 50, "change": 0.001, "delay_ps": 1.0, "delay_2n_ps": 1.0}}
    if dense is not None:
        out["dense"] = dense
    return out


def test_every_dense_point_is_judged_and_a_miss_carries_its_numbers():
    found, judged = misses(result([record("rise", "delay_opposite", True),
                                   record("fall", "delay_same", False)]))
    miss = f"acxpi:dense:{BASE}/rise/delay_opposite"
    passed = f"acxpi:dense:{BASE}/fall/delay_same"
    assert {miss, passed} <= judged
    assert set(found) == {miss}
    assert found[miss] == ("dense 905.00 ps at offset 90.0 ps beats the search's 890.00 ps at "
                           "95.0 ps by 15.00 ps (margin 8.90 ps) at b5_4")

    # a miss with no row fails, a row on a passing point fails, a miss with its row does not
    assert list_faults(found, set(), judged) == [
        f"{miss}: {found[miss]}; no signoff/pending row names it"]
    assert list_faults(found, {miss, passed}, judged) == [
        f"{passed}: passes, but its signoff/pending row still stands"]
    assert list_faults(found, {miss}, judged) == []


def test_without_the_dense_check_no_dense_row_is_faulted():
    found, judged = misses(result())
    assert not any(key.startswith("acxpi:dense:") for key in judged)
    assert list_faults(found, {f"acxpi:dense:{BASE}/rise/delay_opposite"}, judged) == []


@pytest.mark.parametrize("verdict", [None, "yes", 1])
def test_a_record_without_a_verdict_raises(verdict):
    with pytest.raises(VerifyError, match=f"acxpi:dense:{BASE}/rise/delay_same"):
        misses(result([record("rise", "delay_same", verdict)]))


def test_one_log_line_per_dense_point():
    assert dense_line(record("rise", "delay_opposite", True)) == (
        f"{KIT} global dense rise/delay_opposite at b5_4: search 890.00 ps at 95.0 ps, dense "
        "905.00 ps at 90.0 ps, gain 15.00 ps against 8.90 ps: miss")


# OUTSIDE CI
def test_the_dense_check_refuses_the_ci_study(tmp_path, capsys):
    with pytest.raises(VerifyError, match="ci study"):
        verify_study(SimpleNamespace(path=catalogue.data_path("studies", "ci.toml")),
                     root=tmp_path, dense=True)
    assert main(["verify", "ci", "--dense", "--root", str(tmp_path)]) == 1
    assert "never with the ci study" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
