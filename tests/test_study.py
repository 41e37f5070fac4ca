"""Study files: the shipped studies load; each bad entry is refused, naming key and value."""
import json

import pytest

from acxpi.kit import KitError, kit, load_study, techlef_layers

MET1_WIDTH, MET1_SPACING = techlef_layers(kit("sky130_fd_sc_hd").techlef_path("nom"))["met1"]


def base():
    return {
        "study": {"kits": ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"], "cells": ["inv_8"],
                  "corners": ["tt_025C_1v80"], "rc": ["nom"]},
        "net": [{"name": "local", "layer": "met1", "width_um": 0.14, "spacing_um": 0.14,
                 "length_um": 50, "parallel_um": 50}],
    }


def write(tmp_path, data):
    """The study as TOML text (values written as JSON, which TOML reads alike here)."""
    lines = ["[study]"] + [f"{k} = {json.dumps(v)}" for k, v in data["study"].items()]
    for net in data["net"]:
        lines += ["", "[[net]]"] + [f"{k} = {json.dumps(v)}" for k, v in net.items()]
    path = tmp_path / "study.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("name", [None, "default", "ci"])
def test_shipped_studies_load(name):
    study = load_study(name)
    assert study.kits and study.cells and study.corners and study.rc and study.nets


def test_base_and_minimum_accepted(tmp_path):
    data = base()
    data["net"][0].update(width_um=MET1_WIDTH, spacing_um=MET1_SPACING)
    study = load_study(write(tmp_path, data))
    assert study.nets[0].width_um == MET1_WIDTH and study.nets[0].spacing_um == MET1_SPACING


def study_set(key, value):
    def change(data):
        data["study"][key] = value
    return change


def net_set(key, value):
    def change(data):
        data["net"][0][key] = value
    return change


def net_drop(key):
    def change(data):
        del data["net"][0][key]
    return change


@pytest.mark.parametrize("change, words", [
    (study_set("kits", ["nokit"]), ["study.kits", "'nokit'"]),
    (study_set("cells", ["foo"]), ["study.cells", "'foo'"]),
    (study_set("corners", ["tt_100C_1v80"]), ["study.corners", "'tt_100C_1v80'"]),
    (study_set("rc", ["typ"]), ["study.rc", "'typ'"]),
    (net_set("layer", "met9"), ["layer", "'met9'"]),
    (net_set("layer", "mcon"), ["layer", "'mcon'"]),
    (net_set("width_um", MET1_WIDTH - 0.001), ["width_um", f"{MET1_WIDTH - 0.001:g}"]),
    (net_set("spacing_um", MET1_SPACING - 0.001), ["spacing_um", f"{MET1_SPACING - 0.001:g}"]),
    (net_set("length_um", 0), ["length_um", "0"]),
    (net_set("length_um", -50), ["length_um", "-50"]),
    (net_set("parallel_um", 60), ["parallel_um 60 > length_um 50"]),
    (net_set("parallel_um", 0), ["parallel_um", "0"]),
    (net_set("width_um", "0.14"), ["width_um", "'0.14'"]),
    (net_set("colour", "red"), ["unknown key", "'colour'"]),
    (study_set("cell", ["inv_8"]), ["unknown key", "'cell'"]),
    (net_drop("spacing_um"), ["missing key", "'spacing_um'"]),
])
def test_refused(tmp_path, change, words):
    data = base()
    change(data)
    with pytest.raises(KitError) as refused:
        load_study(write(tmp_path, data))
    message = str(refused.value)
    assert "\n" not in message
    for word in words:
        assert word in message


def test_unknown_study_name_refused():
    with pytest.raises(KitError, match="'nostudy'"):
        load_study("nostudy")


def test_the_ci_study_rebuilds_every_table_of_the_default_study():
    ci, default = load_study("ci"), load_study(None)
    for part in ("kits", "cells", "corners", "rc", "nets"):
        assert getattr(ci, part) == getattr(default, part), part


def test_the_ci_sample_and_its_report():
    study = load_study("ci")
    assert study.playback == ("sky130_fd_sc_hdll/inv_8/local", "sky130_fd_sc_hdll/inv_8/global",
                              "sky130_fd_sc_hd/inv_8/global")
    assert str(study.report) == "reports/verify-full.json"
    assert load_study(None).playback is None


@pytest.mark.parametrize("verify, message", [
    ('playback = ["nokit/inv_8/local"]\nreport = "r.json"', "nokit/inv_8/local"),
    ('playback = ["sky130_fd_sc_hd/inv_8/remote"]\nreport = "r.json"', "remote"),
    ('playback = ["sky130_fd_sc_hd/local"]\nreport = "r.json"', "sky130_fd_sc_hd/local"),
    ('playback = ["sky130_fd_sc_hd/inv_8/local"]', "missing key 'report'"),
    ('playback = ["sky130_fd_sc_hd/inv_8/local"]\nreport = ""', "verify.report"),
    ('playback = ["sky130_fd_sc_hd/inv_8/local"]\nreport = "r.json"\nsample = 1', "unknown key"),
])
def test_a_bad_verify_section_is_refused(tmp_path, verify, message):
    path = write(tmp_path, base())
    path.write_text(path.read_text() + f"\n[verify]\n{verify}\n")
    with pytest.raises(KitError, match=message):
        load_study(path)
