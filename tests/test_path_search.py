import re

import pytest

from acxpi import kit as kitmod
from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.search import SPICE_SWEEP, Search, refine
from acxpi.spice import SpiceError
from acxpi.sta.path import (MEASURES, measure_points, measured_deck, path_measures,
                            path_results, sweep_items)
from acxpi.sta.run import EDGES
from acxpi.verify import pairdeck

PS = 1e-12
HD, CELL, CORNER, RC = "sky130_fd_sc_hd", "inv_8", "tt_025C_1v80", "nom"
LOCAL = next(net for net in kitmod.load_study("ci").nets if net.name == "local")
SLEW = 100 * PS


def blocks(deck: str) -> dict:
    """{point: its text from its begin echo to its end echo}."""
    found = re.findall(r'^echo "ACXPI begin (\S+)"\n(.*?)^echo "ACXPI end \1"$', deck,
                       re.M | re.S)
    return dict(found)


# SWEEP DECK
def test_sweep_deck_measures_the_path_once_per_offset_block():
    items = sweep_items(CELL, SLEW)
    deck, _ = measured_deck(HD, CELL, CORNER, LOCAL, RC, items)
    found = blocks(deck)
    assert deck.count("meas tran tpath_last ") == len(EDGES) * SPICE_SWEEP
    for item in items:
        assert item.count == SPICE_SWEEP
        assert "tpath_last" not in found[item.name]
        for index in range(item.count):
            text = found[f"{item.name}.{index}"]
            assert text.count("meas tran tpath_last when v(vry)=0.9 cross=last from=$vstart\n") == 1
            # offset and stop, then the far end's and the path's
            assert text.count(f"ACXPI meas {item.name}.{index} ") == 2 + len(MEASURES)
            # the measures follow the offset block's own transient
            assert re.search(r"^tran ", text, re.M).start() < text.index("tpath_last")


@pytest.mark.parametrize("change", ["dropped", "doubled"])
def test_a_block_that_does_not_close_once_is_refused(change):
    items = sweep_items(CELL, SLEW)
    deck, _ = pairdeck.pair_deck(HD, CELL, CORNER, LOCAL, RC, items)
    close = 'echo "ACXPI end worst_fall.7"\n'
    garbled = deck.replace(close, "" if change == "dropped" else close + close)
    with pytest.raises(SpiceError, match=r"worst_fall\.7 does not close once"):
        path_measures(garbled, CELL, CORNER, LOCAL, measure_points(items))


# RESULTS
def values_of(items) -> dict:
    values = {}
    for item in items:
        values[item.name] = {"a90": 150 * PS, "v90": 140 * PS, "lo": -150 * PS, "hi": 140 * PS}
        for index in range(item.count):
            values[f"{item.name}.{index}"] = {name: 80 * PS for name in MEASURES + ("offset", "stop")}
    return values


@pytest.mark.parametrize("value", [None, float("nan"), "80e-12"])
def test_a_missing_or_garbled_path_last_fails(value):
    items = sweep_items(CELL, SLEW)
    values = values_of(items)
    assert path_results(items, values, "fake")["worst_rise.4"]["path_last"] == 80 * PS
    if value is None:
        del values["worst_rise.4"]["path_last"]
    else:
        values["worst_rise.4"]["path_last"] = value
    with pytest.raises(SpiceError, match=r"point worst_rise\.4: measurement path_last"):
        path_results(items, values, "fake")


# SEARCH
def tents(*peaks):
    """A fake path_last over the offset: tents of slope 1/2 at (offset, height) in s."""
    return lambda x: max([250 * PS] + [height - abs(x - at) / 2 for at, height in peaks])


def test_search_takes_the_greater_peak_in_either_order():
    # the lesser peak lies on a sweep offset, the greater 15 ps off the nearest one, so
    # that the sweep alone ranks them the wrong way
    lo, hi = -400 * PS, 500 * PS
    shape = {"rise": tents((-100 * PS, 300 * PS), (155 * PS, 304 * PS)),
             "fall": tents((-115 * PS, 304 * PS), (170 * PS, 300 * PS))}
    top = {"rise": 155 * PS, "fall": -115 * PS}
    searches = {}
    for edge, f in shape.items():
        searches[edge] = Search(lo, hi, "max", count=SPICE_SWEEP)
        sweep = [f(x) for x in searches[edge].sweep()]
        assert max(sweep) == pytest.approx(300 * PS)
        searches[edge].tell_sweep(sweep)
    steps = []

    def run(step, asked):
        steps.append(step)
        return {edge: [shape[edge](x) for x in offsets] for edge, offsets in asked.items()}

    refine(searches, run)
    assert steps == list(range(len(steps))) and steps
    for edge, search in searches.items():
        offset, value = search.extreme
        assert value == max(v for _, v in search.seen)
        assert value == pytest.approx(304 * PS, abs=1 * PS)
        assert offset == pytest.approx(top[edge], abs=2 * PS)


def test_a_step_without_values_fails():
    search = Search(-100 * PS, 100 * PS, "max", count=SPICE_SWEEP)
    search.tell_sweep([200 * PS - abs(x) for x in search.sweep()])
    with pytest.raises(CoupledError, match="no values for rise"):
        refine({"rise": search}, lambda step, asked: {})
