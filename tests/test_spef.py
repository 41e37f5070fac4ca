import re
from pathlib import Path

import pytest

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.spef.__main__ import main
from acxpi.verify import pairdeck

KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")
NETS = {net.name: net for net in kitmod.load_study("ci").nets}
SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "spef"
FEMTO = 1e15


def sections(text):
    """Per *D_NET: its total, ground caps, coupling caps (node pair, value) and resistors."""
    nets = {}
    for block in re.findall(r"^\*D_NET (.*?)^\*END$", text, re.M | re.S):
        head, body = block.split("\n", 1)
        name, total = head.split()
        caps = body.split("*CAP\n")[1].split("*RES\n")[0].split("\n")
        res = body.split("*RES\n")[1].split("\n")
        ground, coupling, resistors = [], [], []
        for line in filter(None, caps):
            words = line.split()
            if len(words) == 3:
                ground.append(float(words[2]))
            else:
                assert len(words) == 4, line
                coupling.append(((words[1], words[2]), float(words[3])))
        for line in filter(None, res):
            words = line.split()
            assert len(words) == 4, line
            resistors.append(float(words[3]))
        nets[name] = {"total": float(total), "ground": ground, "coupling": coupling,
                      "res": resistors}
    return nets


# TOTALS
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_totals_equal_the_ladder(kit, net):
    rungs = pairdeck.ladder(kitmod.process_data(NETS[net], "nom", kit), NETS[net],
                            pairdeck.segments_for(NETS[net]))
    nets = sections(spef.spef_text(kit, "inv_8", NETS[net]))
    assert set(nets) == {"victim_line", "aggressor_line"}
    for found in nets.values():
        assert len(found["res"]) == rungs.segments
        assert len(found["ground"]) == rungs.segments + 1
        assert sum(found["res"]) == pytest.approx(rungs.r * rungs.segments, rel=1e-9)
        assert sum(found["ground"]) == pytest.approx(sum(rungs.ground) * FEMTO, rel=1e-9)
        assert sum(c for _, c in found["coupling"]) == pytest.approx(
            sum(rungs.coupling) * FEMTO, rel=1e-9)
        assert found["total"] == pytest.approx(
            (sum(rungs.ground) + sum(rungs.coupling)) * FEMTO, rel=1e-9)


def test_coupling_stands_in_both_nets():
    nets = sections(spef.spef_text(KITS[0], "inv_8", NETS["local"]))
    victim = {frozenset(pair): value for pair, value in nets["victim_line"]["coupling"]}
    aggressor = {frozenset(pair): value for pair, value in nets["aggressor_line"]["coupling"]}
    assert victim == aggressor
    assert frozenset(("victim_line:7", "aggressor_line:7")) in victim


# WRAPPER AND CONSTRAINTS
def test_wrapper_names_the_spef_pins():
    text = spef.spef_text(KITS[0], "inv_8", NETS["local"])
    verilog = spef.verilog_text(KITS[0], "inv_8")
    for instance, pin in re.findall(r"^\*I (\w+):(\w+) [IO] \*D sky130_fd_sc_hdll__inv_8$",
                                    text, re.M):
        assert re.search(rf"^  sky130_fd_sc_hdll__inv_8 {instance} \(.*\.{pin}\(", verilog,
                         re.M), instance
    assert "wire victim_line;" in verilog and "wire aggressor_line;" in verilog


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_sdc_refuses_no_transition(slew):
    with pytest.raises(spef.SpefError, match="input transition"):
        spef.sdc_text(slew)


def test_unknown_kit_is_refused(tmp_path):
    assert main(["--kit", "nokit", "--net", "local", "--out", str(tmp_path / "x.spef")]) == 2
    assert not (tmp_path / "x.spef").exists()


# COMMITTED SAMPLES
@pytest.mark.parametrize("net", NETS)
def test_sample_is_rebuilt(net):
    sample = SAMPLES / KITS[0] / f"{net}.spef"
    committed = sample.read_text()
    first = committed.splitlines()[0]
    assert first.startswith("// Written by .venv/bin/python -m acxpi.spef ")
    assert f"--net {net} " in first and first.endswith(f"--out samples/spef/{KITS[0]}/{net}.spef")
    assert committed == spef.spef_text(KITS[0], "inv_8", NETS[net], "nom",
                                       comments=(first[3:],))
