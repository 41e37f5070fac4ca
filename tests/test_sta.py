import math

import pytest

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.sta import StaError, arrivals, check_log, judge_path, path_error, session, time_pair

KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")
NETS = {net.name: net for net in kitmod.load_study("ci").nets}
CELL, CORNER = "inv_8", "tt_025C_1v80"
# every arrival is rounded to 0.1 ps in two reports and in the three SDF delays on the path
SDF_ROUNDING = 0.25


@pytest.fixture(scope="module")
def liberty(ci_build):
    def path(kit):
        found = ci_build / "lib" / kit / f"{CORNER}.lib"
        assert found.is_file(), f"no merged Liberty at {found}; `acxpi run ci` writes it"
        return found
    return path


def cached(factory, make):
    values = {}

    def get(*key):
        if key not in values:
            values[key] = make(factory.mktemp("-".join(key)), *key)
        return values[key]
    return get


@pytest.fixture(scope="module")
def sta(tmp_path_factory, liberty):
    return cached(tmp_path_factory,
                  lambda folder, kit, net: time_pair(folder, liberty(kit), kit, CELL, NETS[net]))


# SESSIONS
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_sessions_read_clean(sta, kit, net):
    result = sta(kit, net)
    for edge in ("rise", "fall"):
        assert result["spef"][edge] > 0
        assert abs(result["spef"][edge] - result["sdf"][edge]) <= SDF_ROUNDING


# TIMED PATH
# The gate of OpenSTA's arrival against ngspice (within 10 %) is not built: on the 2 mm
# line OpenSTA grounds the coupling to the quiet aggressor, whose line moves with the
# victim in ngspice (signoff/pending, acxpi:sta:timed-path). Its judge is tested here.
# JUDGE
@pytest.mark.parametrize("arrival, passes", [(109.99, True), (110.01, False),
                                             (90.01, True), (89.99, False)])
def test_judge_at_ten_percent(arrival, passes):
    if passes:
        assert abs(judge_path("case", arrival, 100.0)) < 0.1
    else:
        with pytest.raises(StaError, match="past 10 %"):
            judge_path("case", arrival, 100.0)


def test_error_sign():
    assert path_error(110.0, 100.0) == pytest.approx(0.1)
    assert path_error(90.0, 100.0) == pytest.approx(-0.1)


@pytest.mark.parametrize("arrival, reference", [(None, 100.0), (math.nan, 100.0),
                                                (100.0, 0.0), (100.0, -5.0), (True, 100.0)])
def test_judge_refuses_garbled_values(arrival, reference):
    with pytest.raises(StaError):
        path_error(arrival, reference)


# FAILURES
@pytest.fixture(scope="module")
def log(tmp_path_factory, liberty):
    folder = tmp_path_factory.mktemp("log")
    time_pair(folder, liberty(KITS[0]), KITS[0], CELL, NETS["local"])
    return (folder / "pair.log").read_text()


def test_real_log_parses(log):
    assert set(arrivals(log, "victim_in", "victim_out", "log")) == {"rise", "fall"}


def test_missing_report_fails(log):
    head, tail = log.split("ACXPI path fall\n")
    with pytest.raises(StaError, match="0 reports of the fall path"):
        arrivals(head + tail.split("ACXPI end fall\n")[1], "victim_in", "victim_out", "log")


def test_unparsed_report_fails(log):
    garbled = log.replace("data arrival time", "arrival")
    with pytest.raises(StaError, match="data arrival time not found"):
        arrivals(garbled, "victim_in", "victim_out", "log")


def test_report_of_another_path_fails(log):
    with pytest.raises(StaError, match="does not end at output port aggressor_out"):
        arrivals(log, "victim_in", "aggressor_out", "log")


@pytest.mark.parametrize("line", ["Warning 1650: pair.spef line 91, net x not found.",
                                  "Error 511: pair.tcl line 1, report_checks command failed."])
def test_warning_or_error_line_fails(log, line):
    with pytest.raises(StaError, match=line.split(":")[0]):
        check_log(log + line + "\n", 0, "log")


def test_exit_code_fails(log):
    with pytest.raises(StaError, match="sta exit 1"):
        check_log(log, 1, "log")


def test_unknown_spef_net_fails(tmp_path, liberty):
    files = spef.pair_files(tmp_path, KITS[0], CELL, NETS["local"])
    text = files["spef"].read_text().replace("*D_NET aggressor_line", "*D_NET aggressor_wire")
    files["spef"].write_text(text)
    env = {"ACXPI_LIBERTY": str(liberty(KITS[0])), "ACXPI_VERILOG": str(files["verilog"]),
           "ACXPI_SPEF": str(files["spef"]), "ACXPI_SDC": str(files["sdc"]),
           "ACXPI_SDF": str(tmp_path / "pair.sdf"), "ACXPI_DESIGN": spef.DESIGN,
           "ACXPI_FROM": "victim_in", "ACXPI_TO": "victim_out"}
    with pytest.raises(StaError, match="net aggressor_wire not found"):
        session("pair.tcl", env, "unknown net")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="no merged Liberty"):
        time_pair(tmp_path, tmp_path / "none.lib", KITS[0], CELL, NETS["local"])


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        session("pair.tcl", {}, "no sta")
