import copy
import json
from pathlib import Path

import pytest

from acxpi import samples

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "samples" / "tables"
LIBERTY = ROOT / "samples" / "liberty"
CORNER = "tt_025C_1v80"


def table_samples():
    return sorted(TABLES.rglob("*.json"))


def liberty_samples():
    return sorted(LIBERTY.glob("*/*.lib"))


@pytest.mark.parametrize("sample", table_samples(), ids=lambda p: str(p.relative_to(TABLES)))
def test_table_sample_agrees_with_the_rebuild(ci_build, sample):
    rebuilt = ci_build / "tables" / sample.relative_to(TABLES)
    assert samples.compare_table_files(sample, rebuilt) == []


@pytest.mark.parametrize("sample", liberty_samples(), ids=lambda p: p.parent.name)
def test_liberty_sample_agrees_with_the_rebuild(ci_build, sample):
    rebuilt = ci_build / "lib" / sample.parent.name / CORNER / sample.name
    assert samples.compare_liberty(sample, rebuilt) == []


# TOLERANCE
def table():
    return json.loads(table_samples()[0].read_text())


def moved(doc, path, by):
    doc = copy.deepcopy(doc)
    place = doc
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] += by
    return doc


DELAY = ("tables", "fall", "delay_quiet", "values", 2, 3)
NOISE = ("noise", "low", "values", 1, 2)
OHM = ("paper", "held_line_ohm", "rise", "10")


def _at(doc, path):
    for key in path:
        doc = doc[key]
    return doc


@pytest.mark.parametrize("path, floor", [(DELAY, 0.01), (NOISE, 1e-4), (OHM, 0.01)])
@pytest.mark.parametrize("sign", [1, -1])
def test_table_number_just_past_the_tolerance_fails(path, floor, sign):
    doc = table()
    value = _at(doc, path)
    limit = max(samples.REL * abs(value), floor)
    assert samples.compare(doc, moved(doc, path, sign * 0.99 * limit)) == []
    found = samples.compare(doc, moved(doc, path, sign * 1.01 * limit))
    assert len(found) == 1 and "/".join(map(str, path)) in found[0]


def test_table_shape_and_text_must_agree():
    doc = table()
    shorter = copy.deepcopy(doc)
    shorter["tables"]["rise"]["delay_quiet"]["values"].pop()
    assert samples.compare(doc, shorter)
    renamed = copy.deepcopy(doc)
    renamed["run"]["form"] += " "
    assert samples.compare(doc, renamed)
    counted = copy.deepcopy(doc)
    counted["network"]["sections"] += 1
    assert samples.compare(doc, counted)
    extra = copy.deepcopy(doc)
    extra["noise"]["low"]["more"] = 1.0
    assert samples.compare(doc, extra)


def test_table_nan_never_agrees():
    doc = table()
    spoiled = copy.deepcopy(doc)
    spoiled["tables"]["rise"]["delay_quiet"]["values"][0][0] = float("nan")
    assert samples.compare(doc, spoiled)


def test_missing_or_garbled_table_file_raises(tmp_path):
    with pytest.raises(samples.SampleError, match="missing"):
        samples.compare_table_files(table_samples()[0], tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"tables": ')
    with pytest.raises(samples.SampleError, match="not JSON"):
        samples.compare_table_files(table_samples()[0], garbled)


def _liberty_moved(tmp_path, text, old, new):
    assert text.count(old) >= 1
    path = tmp_path / "moved.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_liberty_value_just_past_the_tolerance_fails(tmp_path):
    sample = liberty_samples()[0]
    text = sample.read_text()
    # the first cell_rise value of the sample, moved by 0.99 and 1.01 of its tolerance
    start = text.index("values (", text.index("cell_rise")) + len('values ("')
    word = text[start:text.index(",", start)]
    value = float(word)
    limit = max(samples.REL * abs(value), samples.LIBERTY_FLOOR)
    near = _liberty_moved(tmp_path, text, f'values ("{word},', f'values ("{value + 0.99 * limit:.9g},')
    assert samples.compare_liberty(sample, near) == []
    far = _liberty_moved(tmp_path, text, f'values ("{word},', f'values ("{value + 1.01 * limit:.9g},')
    found = samples.compare_liberty(sample, far)
    assert len(found) == 1 and "cell_rise" in found[0]


def test_liberty_missing_attribute_fails(tmp_path):
    sample = liberty_samples()[0]
    text = sample.read_text()
    line = next(l for l in text.splitlines() if l.strip().startswith("max_capacitance :"))
    path = _liberty_moved(tmp_path, text, line + "\n", "")
    assert any("max_capacitance" in d for d in samples.compare_liberty(sample, path))


def test_missing_or_garbled_liberty_raises(tmp_path):
    sample = liberty_samples()[0]
    with pytest.raises(samples.SampleError, match="missing"):
        samples.compare_liberty(sample, tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) {")
    with pytest.raises(samples.SampleError, match="parse"):
        samples.compare_liberty(sample, garbled)
