import pytest

from acxpi import kit as kitmod
from acxpi.driver import FIT_POINTS, measure

KITS = ("sky130_fd_sc_hdll", "sky130_fd_sc_hd")
CELL, CORNER = "inv_8", "tt_025C_1v80"
LIMIT = 0.1e-12          # s, on delay and slew against a run to 10x the crossing


def quiet(*_):
    pass


def slowest(kit):
    """The fit point with the latest predicted 80 % crossing."""
    k, c, cn = kitmod.kit(kit), kitmod.cell(CELL), kitmod.corner(CORNER)
    _, out, _, _ = measure.arc_names(c)
    squares, width = measure.output_stage(kitmod.subckt_text(k, c), out)
    return max(FIT_POINTS, key=lambda p: measure.predicted_t80(p, squares, width, cn.vdd))


@pytest.mark.parametrize("kit", KITS)
def test_three_times_the_crossing_measures_as_ten(kit, tmp_path, monkeypatch):
    point = slowest(kit)
    assert measure.WINDOW == 3.0
    short = measure.run_drive(kit, CELL, CORNER, [point], waves=False, pincap=False,
                              root=tmp_path / "short", log=quiet)
    monkeypatch.setattr(measure, "WINDOW", 10.0)
    long = measure.run_drive(kit, CELL, CORNER, [point], waves=False, pincap=False,
                             root=tmp_path / "long", log=quiet)
    a, b = short["points"][point.name], long["points"][point.name]
    assert b["stop"] > 2 * a["stop"]
    assert len(a["edges"]) == 2
    for arc, edge in a["edges"].items():
        for name in ("delay", "slew"):
            assert abs(edge[name] - b["edges"][arc][name]) <= LIMIT, (arc, name)
