import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.coupled.search import SPICE_SWEEP
from acxpi.samples import FLOORS, agrees
from acxpi.sta import StaError, arrivals, check_log, path_error, session, time_pair, time_sdf
from acxpi.sta.run import unannotated_arcs
from acxpi.sta.timed import CROSSING, RUN, Row, judge, judged_value, timed_path, typ_arrival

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
@pytest.fixture(scope="module")
def timed(tmp_path_factory, ci_build):
    return cached(tmp_path_factory, lambda folder, kit, net: timed_path(
        kit, CELL, CORNER, NETS[net], "nom", spef.DEFAULT_SLEW, ci_build, folder))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_timed_path_within_ten_percent(timed, kit, net):
    faults = judge(timed(kit, net)["rows"])
    assert not faults, "\n".join(faults)


def _triples(text: str) -> dict:
    """{(from, to): [triples]} of the SDF's INTERCONNECT and IOPATH entries, each triple a
    list of three floats or None, read here apart from the writer."""
    found = {}
    for a, b, rest in re.findall(r"\(INTERCONNECT (\S+) (\S+) ((?:\([^)]*\) ?)+)\)", text):
        found[(a, b)] = rest
    for cell in re.split(r"\(CELL\s*\n", text)[1:]:
        instance = re.search(r"\(INSTANCE ?([^)]*)\)", cell).group(1)
        for a, b, rest in re.findall(r"\(IOPATH (\S+) (\S+) ((?:\([^)]*\) ?)+)\)", cell):
            found[(f"{instance}/{a}", f"{instance}/{b}")] = rest
    return {key: [[float(x) if x else None for x in t.split(":")]
                  for t in re.findall(r"\(([^)]*)\)", rest)] for key, rest in found.items()}


# inv_8 inverts: a rising input makes the driver output and the line fall and the receiver
# output rise; each (from, to) takes its rise triple (0) or fall triple (1)
VICTIM_PATH = {"rise": [("victim_in", "victim_driver/A", 0), ("victim_driver/A", "victim_driver/Y", 1),
                        ("victim_driver/Y", "victim_receiver/A", 1),
                        ("victim_receiver/A", "victim_receiver/Y", 0),
                        ("victim_receiver/Y", "victim_out", 0)],
               "fall": [("victim_in", "victim_driver/A", 0), ("victim_driver/A", "victim_driver/Y", 0),
                        ("victim_driver/Y", "victim_receiver/A", 0),
                        ("victim_receiver/A", "victim_receiver/Y", 1),
                        ("victim_receiver/Y", "victim_out", 0)]}
PLACE = {"min": 0, "typ": 1, "max": 2}
# the SDF keeps 0.001 ps of each of five delays and the report 0.001 ps of the arrival
SUM_TOLERANCE = 0.01


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_openstas_arrival_is_the_sum_of_the_sdf_triples(timed, kit, net):
    result = timed(kit, net)
    triples = _triples(result["sdf"].read_text())
    checked, left = 0, 0
    for edge, path in VICTIM_PATH.items():
        sums = {}
        for sense, place in PLACE.items():
            values = [triples[(a, b)][min(k, len(triples[(a, b)]) - 1)][place] for a, b, k in path]
            if None in values:
                left += 1
                continue
            sums[sense] = sum(values)
            arrival = result["arrival"][sense][edge]
            assert abs(arrival - sums[sense]) <= SUM_TOLERANCE, (edge, sense, arrival, sums[sense])
            checked += 1
        if "min" in sums and "max" in sums:
            # a swapped min and max must move the sum by far more than the tolerance
            assert sums["max"] - sums["min"] > 100 * SUM_TOLERANCE
    # every place of both edges is summed unless the list leaves it or its table out
    assert checked >= 1 and checked + left == 2 * len(PLACE) and left == len(result["left"])


# the model's driver against the transistor netlist at the same offsets; the driver fit
# holds 5 % or 2 ps at lumped loads, and 10 % still catches a factor of 2 or a swapped edge
SPLIT_SHARE = 0.10


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_split_against_ngspice_driver_output(timed, kit, net):
    result = timed(kit, net)
    compared = 0
    for line_edge, senses in result["delays"].items():
        edge = "fall" if line_edge == "rise" else "rise"        # inv_8 inverts
        for sense, delay in senses.items():
            spice = result["spice"][f"{RUN[sense]}_{edge}"][f"near_{CROSSING[sense]}"]
            assert abs(delay.driver - spice) <= SPLIT_SHARE * spice, (line_edge, sense)
            compared += 1
    # every triple of both edges is compared unless its table stands on the list
    missing = [key for key in result["left"] if key[1] not in result["delays"].get(key[0], {})]
    assert compared >= 1 and compared + len(missing) == 6


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("net", NETS)
def test_max_is_judged_on_ngspices_greatest_over_the_offset(timed, kit, net):
    result = timed(kit, net)
    rows = [row for row in result["rows"] if row.check == "max"]
    assert len(rows) == 2
    for row in rows:
        worst = result["worst"][row.edge]
        assert row.spice == worst["path_last"]
        assert worst["lo"] < 0 < worst["hi"]
        assert worst["lo"] <= worst["offset"] <= worst["hi"]
        # the sweep and at least one golden-section step, and the greatest among them
        assert len(worst["seen"]) > SPICE_SWEEP
        assert all(math.isfinite(value) and value <= worst["path_last"]
                   for _, value in worst["seen"])
        assert [worst["offset"], worst["path_last"]] in worst["seen"]
    labels = [deck["deck"] for deck in result["worst"]["decks"]]
    assert labels[0].endswith("-path-sweep")
    assert labels[1:] == [f"{labels[0][:-len('sweep')]}step{k}" for k in range(len(labels) - 1)]


# COMMITTED SAMPLE
SAMPLES = Path(__file__).resolve().parents[1] / "samples" / "sdf"
_NUMBER = re.compile(r"-?\d+\.\d+")


def sdf_differences(committed: str, rebuilt: str) -> list[str]:
    """Lines that differ past the samples' tolerance: each number within max(1e-4 of
    itself, 0.01 ps) and the words between numbers exactly. The first line names the
    command that wrote the file and is not compared."""
    old, new = committed.splitlines()[1:], rebuilt.splitlines()[1:]
    if len(old) != len(new):
        return [f"{len(old)} lines committed, {len(new)} rebuilt"]
    found = []
    for a, b in zip(old, new):
        numbers = [(float(x), float(y)) for x, y in zip(_NUMBER.findall(a), _NUMBER.findall(b))]
        if _NUMBER.sub("#", a) != _NUMBER.sub("#", b) \
                or len(_NUMBER.findall(a)) != len(_NUMBER.findall(b)) \
                or not all(agrees(x, y, FLOORS["ps"]) for x, y in numbers):
            found.append(f"committed {a!r}, rebuilt {b!r}")
    return found


@pytest.mark.parametrize("net", NETS)
def test_sample_equals_the_rebuilt_sdf(timed, net):
    sample = SAMPLES / KITS[0] / f"{net}.sdf"
    committed = sample.read_text()
    first = committed.splitlines()[0]
    assert first.startswith("// Written by python -m acxpi.sta ") and "--sdf samples/sdf" in first
    differences = sdf_differences(committed, timed(KITS[0], net)["sdf"].read_text())
    assert not differences, "\n".join(differences[:5])


@pytest.mark.parametrize("change", [lambda t: t.replace("(IOPATH A Y (", "(IOPATH A Y (1", 1),
                                    lambda t: re.sub(r"\((\d+)\.(\d+):", r"(\1,\2:", t, count=1),
                                    lambda t: t + "extra\n",
                                    lambda t: t.replace("INTERCONNECT", "INTERCONECT", 1)])
def test_a_changed_sdf_differs(change):
    text = (SAMPLES / KITS[0] / "global.sdf").read_text()
    assert sdf_differences(text, change(text))


def test_sdf_numbers_within_the_floor_agree():
    line = "    (IOPATH A Y (69.627:232.268:199.477) (:93.825:160.169))"
    assert not sdf_differences("x\n" + line, "y\n" + line.replace("69.627", "69.636"))
    assert sdf_differences("x\n" + line, "y\n" + line.replace("69.627", "69.638"))


# JUDGE
def _row(sta, spice=100.0, listed=False, reason=""):
    return Row("nokit", "local", "rise", "typ", sta, spice,
               None if sta is None else path_error(sta, spice), listed, reason)


@pytest.mark.parametrize("arrival, passes", [(109.99, True), (110.01, False),
                                             (90.01, True), (89.99, False)])
def test_gate_at_ten_percent(arrival, passes):
    assert (judge([_row(arrival)]) == []) == passes


def test_a_listed_row_within_the_limit_fails_and_a_listed_miss_does_not():
    assert judge([_row(105.0, listed=True)])
    assert judge([_row(120.0, listed=True)]) == []


@pytest.mark.parametrize("spread, passes", [(0.0019, True), (0.0021, False), (-0.0021, False)])
def test_typ_copy_paths_must_agree(spread, passes):
    session = {"min": {"rise": 100.0, "fall": 90.0}, "max": {"rise": 100.0 + spread, "fall": 90.0}}
    if passes:
        assert typ_arrival(session, "case") == session["max"]
    else:
        with pytest.raises(StaError, match="differ where every triple is typ"):
            typ_arrival(session, "case")


def test_an_unlisted_row_without_a_value_fails():
    assert judge([_row(None, reason="table left out")])


def test_a_table_not_written_is_judged_on_openstas_own_arrival():
    # the min path of a line whose delay_same is not written: OpenSTA times the empty place
    # with its own delay, and that arrival is what the gate judges
    arrival, listed_sum = 339.44, SimpleNamespace(total=101.0)
    assert judged_value(arrival, None, left_out=True, listed=False) == arrival
    assert judge([_row(judged_value(arrival, None, True, False), spice=101.98)])
    # a triple the list leaves out is judged on its own sum; with no table, on nothing
    assert judged_value(arrival, listed_sum, left_out=True, listed=True) == 101.0
    assert judged_value(arrival, None, left_out=True, listed=True) is None
    assert judged_value(arrival, listed_sum, left_out=False, listed=False) == arrival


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
    head, tail = log.split("ACXPI path fall max\n")
    with pytest.raises(StaError, match="0 reports of the fall max path"):
        arrivals(head + tail.split("ACXPI end fall max\n")[1], "victim_in", "victim_out", "log")


def test_min_path_missing_from_a_max_session_fails(log):
    with pytest.raises(StaError, match="0 reports of the rise min path"):
        arrivals(log, "victim_in", "victim_out", "log", "min")


def test_crosstalk_session_without_its_sdf_fails(timed, liberty, tmp_path):
    folder = timed(KITS[0], "local")["sdf"].parent
    with pytest.raises(StaError, match="no .*missing.sdf"):
        time_sdf(folder, liberty(KITS[0]), tmp_path / "missing.sdf", "no SDF")


def test_garbled_crosstalk_sdf_fails(timed, liberty, tmp_path):
    folder = timed(KITS[0], "local")["sdf"].parent
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(timed(KITS[0], "local")["sdf"].read_text().replace("(IOPATH", "(IOPAT", 1))
    with pytest.raises(StaError, match="OpenSTA says"):
        time_sdf(folder, liberty(KITS[0]), garbled, "garbled SDF")


REPORT = """Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           3           1
----------------------------------------------------------------
                                     {total}           3           {left}

Unannotated Arcs
 delay              victim_driver/A -> victim_driver/Y 
{more} time 1ns
"""


@pytest.mark.parametrize("total, left, more, passes", [
    (4, 1, "", True),
    (5, 2, "", False),                                  # counted 2, listed 1
    (5, 2, " delay victim_receiver/A->victim_receiver/Y\n", False),   # a garbled second row
    (4, 1, " internal net       victim_driver/Y -> victim_receiver/A \n", False),
])
def test_unannotated_list_against_its_count(total, left, more, passes):
    text = REPORT.format(total=total, left=left, more=more)
    if passes:
        assert unannotated_arcs(text, "case") == {("victim_driver/A", "victim_driver/Y")}
    else:
        with pytest.raises(StaError, match="unannotated arcs listed"):
            unannotated_arcs(text, "case")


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
           "ACXPI_FROM": "victim_in", "ACXPI_TO": "victim_out", "ACXPI_DELAYS": "max"}
    with pytest.raises(StaError, match="net aggressor_wire not found"):
        session("pair.tcl", env, "unknown net")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(StaError, match="no merged Liberty"):
        time_pair(tmp_path, tmp_path / "none.lib", KITS[0], CELL, NETS["local"])


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        session("pair.tcl", {}, "no sta")
