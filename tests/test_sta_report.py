import pytest

from acxpi.reports import sta as report
from acxpi.verify import full, items

ROOT = report.ROOT


def test_every_fault_names_points_of_the_committed_report():
    committed = full.read(ROOT / "reports" / "verify-full.json")
    for config in report.CONFIGS:
        entries = report.fault_entries(ROOT / config)
        assert [e["name"] for e in entries] == ["alpha-sign", "coupling-lumped", "ramp-not-subtracted"]
        for entry in entries:
            assert (ROOT / entry["patch"]).read_text().startswith("deliberate test bug")
            for item in entry["items"]:
                assert items._point(committed, *items.parse(item))["ngspice"] is not None


@pytest.mark.parametrize("text", ['[[fault]]\nname = "x"\npatch = "p"\ncommand = "acxpi verify ci"\n',
                                  'name = "no faults"\n'])
def test_a_fault_without_points_is_refused(tmp_path, text):
    path = tmp_path / "kit.toml"
    path.write_text(text)
    with pytest.raises(SystemExit):
        report.fault_entries(path)


def test_a_rendered_fault_row():
    row = {"fault": "alpha-sign", "item": "sky130_fd_sc_hdll/tt_025C_1v80/nom/inv_8/global/"
           "rise/delay_same@g0_0", "unit": "ps", "ngspice": 66.11, "clean": 64.38,
           "faulted": 189.2, "clean_x": 0.52, "faulted_x": 37.24,
           "paper_clean": {"matched": 92.64}, "paper_faulted": {"matched": 220.77}}
    text = report.render([], [], {}, [row], "a run")
    assert ("| alpha-sign | hdll global rise/delay_same g0_0 | 66.11 | 64.38 | 189.20 | 0.52 | "
            "37.24 | 92.64 | 220.77 |") in text
    assert "`alpha-sign` fails 1 of its 1 named points." in text
    with pytest.raises(SystemExit):
        report.render([], [], {}, [{**row, "faulted": float("nan")}], "a run")
