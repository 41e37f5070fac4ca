import pytest

import acxpi.driver as driver
from acxpi.driver import fit_driver, fit_edges
from acxpi.driver.form import Surface
from acxpi.driver.measure import Point, run_drive
from acxpi.spice.cache import Cache

WAVE = {"t": list(range(12)), "vi": [0.0] * 12, "vo": [0.0] * 12, "io": [0.0] * 12}


def measurement(sense, output):
    # edge 1 of a point is the input rising: the output rises on a buffer, falls on an inverter
    first, second = ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")
    edges = {f"A->{output} {first}": {"input_edge": "rise", "wave": WAVE, "cross": {}},
             f"A->{output} {second}": {"input_edge": "fall", "wave": WAVE, "cross": {}}}
    return {"kit": "sky130_fd_sc_hd", "cell": "cell", "corner": "tt_025C_1v80", "vdd": 1.8,
            "input": "A", "output": output, "sense": sense,
            "points": {"f0": {"slew": 1e-11, "load": 1e-15, "edges": edges}}}


def through_cache(tmp_path, value):
    cache = Cache(tmp_path)
    cache.put("k", value)
    return cache.get("k")


@pytest.fixture
def no_fit(monkeypatch):
    monkeypatch.setattr(driver, "fit", lambda edges, vdd, form, c_ref: (Surface(form, vdd), 0.0, {}))


@pytest.mark.parametrize("sense, output, rising_input", [
    ("positive_unate", "X", {"rise": True, "fall": False}),
    ("negative_unate", "Y", {"rise": False, "fall": True}),
])
def test_sense_survives_the_cache(tmp_path, no_fit, sense, output, rising_input):
    meas = through_cache(tmp_path, measurement(sense, output))
    assert list(meas["points"]["f0"]["edges"]) == sorted(meas["points"]["f0"]["edges"])
    assert fit_driver(meas).rising_input == rising_input


@pytest.mark.parametrize("broken", ["sense", "input_edge"])
def test_measurement_without_sense_refused(no_fit, broken):
    meas = measurement("positive_unate", "X")
    if broken == "sense":
        del meas["sense"]
    else:
        del meas["points"]["f0"]["edges"]["A->X rise"]["input_edge"]
    with pytest.raises(ValueError, match="sense|input edge"):
        fit_driver(meas)


def test_buffer_edges_from_ngspice_and_cache(tmp_path):
    # a real buf_2 point, fresh and again from the cache: each fit edge's input and output
    # move the way its flags say
    point = [Point("f0", 50e-12, 20e-15)]
    args = dict(kit="sky130_fd_sc_hd", cell="buf_2", corner="tt_025C_1v80", points=point,
                pincap=False, root=tmp_path, log=lambda *_: None)
    fresh = run_drive(**args)
    cached = run_drive(**args)
    assert fresh["sense"] == cached["sense"] == "positive_unate"
    for meas in (fresh, cached):
        edges = fit_edges(meas)
        assert sorted(e["rising"] for e in edges) == [False, True]
        for e in edges:
            vi, vo = e["wave"]["vi"], e["wave"]["vo"]
            assert (vi[-1] > vi[0]) == e["rising"]
            assert (vo[-1] > vo[0]) == e["rising"]
