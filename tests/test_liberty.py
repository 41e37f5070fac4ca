"""Liberty writer: round trip, OpenSTA and Yosys reading, refusals, merge.

All numbers here are made up for the tests; none comes from a shipped Liberty file.
"""

import math
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from acxpi.liberty import Arc, Cell, Library, Pin, Table, library_text, merge, read_tables, write_library

SLEWS = [0.0123456789, 0.0876543210, 0.412345678]  # ns, made up
LOADS = [0.00123456789, 0.00567891234, 0.0234567891, 0.0987654321]  # pF, made up


def made_up_table(offset: float) -> Table:
    """3 x 4 table of made-up values, all different, with more digits than are written."""
    values = [[offset + 0.0311111117 * i + 0.00912345678 * (j + 1) ** 1.5 + 0.000731 * i * j
               for j in range(len(LOADS))] for i in range(len(SLEWS))]
    return Table(list(SLEWS), list(LOADS), values)


def inverter(name: str = "sky130_fd_sc_hd__inv_1") -> Cell:
    arc = Arc("A", "negative_unate", "combinational", None,
              cell_rise=made_up_table(0.0211), cell_fall=made_up_table(0.0172),
              rise_transition=made_up_table(0.0305), fall_transition=made_up_table(0.0248))
    return Cell(name, 4.5, [
        Pin("A", "input", capacitance=0.00234567891, rise_capacitance=0.00229876543, fall_capacitance=0.00241234567),
        Pin("Y", "output", function="!A", max_capacitance=0.123456789,
            max_transition=1.23456789, arcs=[arc]),
    ], comment="made-up numbers for tests")


def library(*cells: Cell, corner: str = "tt_025C_1v80") -> Library:
    return Library("acxpi_test_" + corner, corner, 1.8, 25.0,
                   cells=list(cells), comment="test library, made-up numbers")


def close(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-6, abs_tol=0.0)


def test_round_trip(tmp_path):
    cell = inverter()
    path = write_library(tmp_path / "sub" / "inv.lib", library(cell))
    tables = read_tables(path)
    arc = cell.pins[1].arcs[0]
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    assert set(tables) == {(cell.name, "Y", "A", n) for n in names}
    for n in names:
        want, got = getattr(arc, n), tables[(cell.name, "Y", "A", n)]
        assert len({v for row in want.values for v in row}) == 12
        assert all(map(close, got.index_1, want.index_1))
        assert all(map(close, got.index_2, want.index_2))
        assert [len(row) for row in got.values] == [4, 4, 4]
        assert all(close(g, w) for gr, wr in zip(got.values, want.values) for g, w in zip(gr, wr))
    pin_a = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "A")
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
        assert close(float(pin_a[attr]), getattr(cell.pins[0], attr))
    pin_y = parse_liberty(path.read_text()).get_group("cell").get_group("pin", "Y")
    for attr in ("max_capacitance", "max_transition"):
        assert close(float(pin_y[attr]), getattr(cell.pins[1], attr))


def test_opensta_reads_without_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = write_library(tmp_path / "inv.lib", library(inverter()))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs [get_full_name [get_lib_cells */sky130_fd_sc_hd__inv_1]]\n")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert "acxpi_test_tt_025C_1v80/sky130_fd_sc_hd__inv_1" in out, out


def test_yosys_reads_without_warning(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    path = write_library(tmp_path / "inv.lib", library(inverter()))
    run = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}; "
                          "select -assert-mod-count 1 =sky130_fd_sc_hd__inv_1"],
                         capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "Warning" not in out and "ERROR" not in out, out


def shape(cell):
    cell.pins[1].arcs[0].cell_rise.values[1].pop()


def index_order(cell):
    cell.pins[1].arcs[0].cell_rise.index_1[1] = 0.5


def index_repeat(cell):
    cell.pins[1].arcs[0].cell_rise.index_2[2] = LOADS[1]


def nan_value(cell):
    cell.pins[1].arcs[0].cell_rise.values[0][0] = float("nan")


def inf_value(cell):
    cell.pins[1].arcs[0].cell_fall.values[2][3] = float("inf")


def negative_transition(cell):
    cell.pins[1].arcs[0].fall_transition.values[0][1] = -0.001


@pytest.mark.parametrize("spoil, table", [
    (shape, "cell_rise"), (index_order, "cell_rise"), (index_repeat, "cell_rise"),
    (nan_value, "cell_rise"), (inf_value, "cell_fall"), (negative_transition, "fall_transition"),
])
def test_bad_table_refused(spoil, table):
    cell = inverter()
    spoil(cell)
    with pytest.raises(ValueError, match=f"sky130_fd_sc_hd__inv_1, pin Y, related_pin A, {table}"):
        library_text(library(cell))


def test_input_without_capacitance_refused():
    cell = inverter()
    cell.pins[0].capacitance = None
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_1, pin A: input pin without capacitance"):
        library_text(library(cell))


def test_three_state_arc_needs_three_state():
    cell = inverter()
    cell.pins[1].arcs[0].timing_type = "three_state_enable"
    with pytest.raises(ValueError, match="without three_state"):
        library_text(library(cell))


def test_refused_library_writes_no_file(tmp_path):
    cell = inverter()
    nan_value(cell)
    with pytest.raises(ValueError):
        write_library(tmp_path / "bad.lib", library(cell))
    assert not (tmp_path / "bad.lib").exists()


def test_unparsable_file_raises(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("x") { cell ("c") { area : 1; \n')
    with pytest.raises(ValueError, match="does not parse"):
        read_tables(path)


def test_merge():
    a = library(inverter("sky130_fd_sc_hd__inv_1"))
    b = library(inverter("sky130_fd_sc_hd__inv_2"))
    merged = merge([a, b], "acxpi_test_merged")
    assert [c.name for c in merged.cells] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"]
    assert library_text(merged).count("cell (") == 2
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__inv_1"):
        merge([a, library(inverter("sky130_fd_sc_hd__inv_1"))], "acxpi_test_merged")
    with pytest.raises(ValueError, match="ss_100C_1v60"):
        merge([a, library(inverter("sky130_fd_sc_hd__inv_2"), corner="ss_100C_1v60")], "acxpi_test_merged")
