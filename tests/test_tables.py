import json
import shutil
from pathlib import Path

import pytest

from acxpi.coupled import tables as tab
from acxpi.kit import load_study

SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "tables"


def sample_paths():
    return sorted(SAMPLES.rglob("*.json"))


def test_there_is_a_sample_per_net():
    nets = {p.stem for p in sample_paths()}
    assert nets == {n.name for n in load_study("ci").nets}


@pytest.mark.parametrize("sample", sample_paths(), ids=lambda p: str(p.relative_to(SAMPLES)))
def test_sample_equals_the_rebuilt_table(ci_build, sample):
    rebuilt = ci_build / "tables" / sample.relative_to(SAMPLES)
    assert json.loads(rebuilt.read_text()) == json.loads(sample.read_text())


def test_a_listed_table_is_left_out(ci_build, tmp_path):
    study = load_study("ci")
    net = next(n for n in study.nets if n.name == "local")
    kit = "sky130_fd_sc_hd"
    shutil.copytree(ci_build / "drivers" / kit, tmp_path / "drivers" / kit)
    key = tab.table_key(kit, "tt_025C_1v80", "nom", "inv_8", "local", "rise", "delay_same")
    pending = tmp_path / "pending"
    pending.write_text(f"# a listed miss\n{tab.LIST_PREFIX}:{key}  worst 1.20x\n")
    path, left = tab.build_table(kit, "tt_025C_1v80", "nom", "inv_8", net, tmp_path, "ci.toml",
                                 "test", pending)
    doc = json.loads(path.read_text())
    assert left == "rise/delay_same"
    assert "delay_same" not in doc["tables"]["rise"]
    assert set(doc["tables"]["fall"]) == set(tab.KINDS)
    assert set(doc["tables"]["rise"]) == set(tab.KINDS) - {"delay_same"}


def test_a_missing_driver_record_is_refused(tmp_path):
    from acxpi.kit import KitError
    net = load_study("ci").nets[0]
    with pytest.raises(KitError, match="acxpi run"):
        tab.Setup.build("sky130_fd_sc_hd", "tt_025C_1v80", "nom", "inv_8", net, tmp_path)
