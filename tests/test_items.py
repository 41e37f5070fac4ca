import json
from types import SimpleNamespace

import pytest

from acxpi.verify import full, items
from acxpi.verify.judge import VerifyError

BASE = "nokit/tt_025C_1v80/nom/inv_8/global"
DELAY = f"{BASE}/rise/delay_opposite@g0_0"
NOISE = f"{BASE}/high/noise_peak@g6_6"


def report(tmp_path, delay=900.0, noise=0.30):
    data = {"format": full.FORMAT, "tables": {
        f"{BASE}/rise/delay_opposite": {"deck_hash": "a" * 64, "unit": "ps", "points": [
            {"point": "g0_0", "x": 10.0, "y": 10.0, "ngspice": delay, "offset_ps": 5.0}]},
        f"{BASE}/high/noise_peak": {"deck_hash": "b" * 64, "unit": "VDD", "points": [
            {"point": "g6_6", "x": 1000.0, "y": 6.0, "ngspice": noise}]}}}
    path = tmp_path / "verify-full.json"
    path.write_text(json.dumps(data))
    return SimpleNamespace(report=path, path=tmp_path / "ci.toml")


def computed(tmp_path, delay, noise, code=None):
    (tmp_path / items.ITEMS).write_text(json.dumps({
        "code": code or items.code_key(),
        "items": {DELAY: {"unit": "ps", "model": delay}, NOISE: {"unit": "VDD", "model": noise}}}))


def test_items_name_a_table_and_a_grid_point():
    assert items.parse(DELAY) == (BASE, "rise/delay_opposite", "g0_0")
    assert items.parse(NOISE) == (BASE, "high/noise_peak", "g6_6")


@pytest.mark.parametrize("text", [f"{BASE}/rise/delay_opposite@b1_1", f"{BASE}/rise/delay_worst@g0_0",
                                  f"{BASE}/low/delay_same@g0_0", f"{BASE}/rise/delay_same",
                                  "rise/delay_same@g0_0", None])
def test_a_bad_item_is_refused(text):
    with pytest.raises(VerifyError):
        items.parse(text)


@pytest.mark.parametrize("delay, noise, misses", [
    (900.0 + 45.01, 0.30, 1), (900.0 + 44.99, 0.30, 0),       # 5 % of 900 ps
    (900.0, 0.30 - 0.0301, 1), (900.0, 0.30 - 0.0299, 0),     # 0.03 VDD
])
def test_the_judge_just_past_and_just_inside_each_bound(tmp_path, delay, noise, misses):
    study = report(tmp_path)
    computed(tmp_path, delay, noise)
    lines = []
    assert items.judge_items(study, [DELAY, NOISE], tmp_path, lines.append) == (1 if misses else 0)
    assert lines[-1].endswith(f"{misses} misses: {'FAIL' if misses else 'PASS'}")


def test_values_of_other_code_are_computed_again(tmp_path, monkeypatch):
    study = report(tmp_path)
    computed(tmp_path, 100.0, 0.0, code="0" * 64)        # a patched build's values
    calls = []

    def compute(study_, names, root, log):
        calls.append(list(names))
        computed(tmp_path, 900.0, 0.30)

    monkeypatch.setattr(items, "compute_items", compute)
    assert items.judge_items(study, [DELAY, NOISE], tmp_path, lambda line: None) == 0
    assert calls == [[DELAY, NOISE]]


def test_a_point_missing_from_the_report_is_refused(tmp_path):
    study = report(tmp_path)
    computed(tmp_path, 900.0, 0.30)
    with pytest.raises(VerifyError, match="no point g1_1"):
        items.judge_items(study, [f"{BASE}/rise/delay_opposite@g1_1"], tmp_path, lambda line: None)
    with pytest.raises(VerifyError, match="no entry"):
        items.judge_items(study, [f"{BASE}/fall/delay_quiet@g0_0"], tmp_path, lambda line: None)


def test_a_garbled_computed_value_is_refused(tmp_path):
    study = report(tmp_path)
    computed(tmp_path, float("nan"), 0.30)
    with pytest.raises(VerifyError, match="delay_opposite@g0_0"):
        items.judge_items(study, [DELAY], tmp_path, lambda line: None)
