"""liberty/build.py: tables from a driver, with a stand-in driver of made-up values.

build_cell itself runs the drive deck (about a minute); it is run by `acxpi run`, and its
libraries are judged by signoff. Here only the driver-to-table step is tested.
"""
import math

import numpy as np

from acxpi.liberty.build import tables_from_driver

SLEWS = [10e-12, 100e-12, 1e-9]          # s, three rows
LOADS = [1e-15, 100e-15]                 # F, two columns
OFFSET = {"rise": 1e-9, "fall": 5e-9}    # s, far apart so that a swapped edge shows


class StandIn:
    """predict(edge, slews, loads): delay = offset + slew + 1 kohm x load, output slew =
    offset + 2 slew + 3 kohm x load, all in s; records the calls."""

    def __init__(self):
        self.calls = []

    def predict(self, edge, slews, loads):
        s, c = np.asarray(slews), np.asarray(loads)
        self.calls.append((edge, s.shape, c.shape))
        return OFFSET[edge] + s + 1e3 * c, OFFSET[edge] + 2 * s + 3e3 * c


def test_tables_orientation_units_and_edges():
    driver = StandIn()
    tables = tables_from_driver(driver, SLEWS, LOADS)
    assert sorted(tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert sorted(e for e, _, _ in driver.calls) == ["fall", "rise"]    # one flat call per edge
    assert all(s == c == (6,) for _, s, c in driver.calls)
    for edge in ("rise", "fall"):
        for name, k_slew, k_load in ((f"cell_{edge}", 1, 1e3), (f"{edge}_transition", 2, 3e3)):
            t = tables[name]
            assert t.index_1 == [x * 1e9 for x in SLEWS]            # ns
            assert t.index_2 == [x * 1e12 for x in LOADS]           # pF
            assert len(t.values) == len(SLEWS)                      # rows: slew
            assert all(len(row) == len(LOADS) for row in t.values)  # columns: load
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    want = (OFFSET[edge] + k_slew * s + k_load * c) * 1e9
                    assert math.isclose(t.values[i][j], want, rel_tol=1e-12), (name, i, j)
