# Liberty tables from a stand-in driver of made-up values. build_cell reads the driver
# record that `acxpi run` writes, and its libraries are judged by signoff.
import math

import numpy as np
import pytest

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


# ---- interpolation and index refinement -------------------------------------------

from acxpi.liberty.build import INTERP_SHARE, _bilinear, refine_axes  # noqa: E402

XS = np.array([1.0, 2.0, 4.0])
YS = np.array([10.0, 20.0, 40.0, 80.0])
# a table whose corners all differ: v = 3 x + 0.1 y + 0.01 x y (bilinear, so exact)
V = np.array([[3 * x + 0.1 * y + 0.01 * x * y for y in YS] for x in XS])


def _exact(x, y):
    return 3 * x + 0.1 * y + 0.01 * x * y


def test_bilinear_off_grid_both_axes_and_last_interval():
    for x, y in ((1.5, 15.0), (3.0, 60.0), (3.9, 79.0), (1.0, 10.0), (4.0, 80.0)):
        got = _bilinear(np.array([x]), np.array([y]), XS, YS, V)[0]
        assert math.isclose(got, _exact(x, y), rel_tol=1e-12), (x, y)
    # a value that is not bilinear shows the interpolation error in the last interval
    W = XS[:, None] ** 2 + 0 * YS[None, :]
    got = _bilinear(np.array([3.0]), np.array([50.0]), XS, YS, W)[0]
    assert math.isclose(got, 10.0)          # chord between 4 and 16, not 9


class Bend:
    """Delay in s: a straight line in slew except a bend of height h ps in the middle of
    the last slew interval; slew = delay. Both edges alike."""

    def __init__(self, h_ps, slews):
        self.h = h_ps * 1e-12
        self.mid = math.sqrt(slews[-2] * slews[-1])
        self.lo, self.hi = slews[-2], slews[-1]

    def predict(self, edge, slews, loads):
        s = np.asarray(slews, float)
        tent = np.clip(1 - np.abs(np.log(s / self.mid)) / math.log(self.hi / self.mid), 0, None)
        d = 100e-12 + 0.1 * s + self.h * tent
        return d, d


def test_refine_adds_a_point_just_past_the_share_and_none_just_under():
    slews, loads = np.array([10e-12, 100e-12, 1e-9]), np.array([1e-15, 10e-15])
    # the line is straight in slew, so the table's chord lies on it and the only miss at
    # the middle of the last interval is the bend h; it is added when h exceeds 0.15 of
    # 5 % of the value there, base + h, base = 100 ps + 0.1 x 316.2 ps = 131.6 ps:
    # h* = 0.0075 base / (1 - 0.0075) = 0.994 ps
    assert INTERP_SHARE == 0.15
    s_mid = math.sqrt(100e-12 * 1e-9)
    base = 100e-12 + 0.1 * s_mid
    h_star = 0.0075 * base / (1 - 0.0075)
    s1, l1 = refine_axes(Bend(1.01 * h_star / 1e-12, slews), slews, loads, rounds=1)
    s2, l2 = refine_axes(Bend(0.99 * h_star / 1e-12, slews), slews, loads, rounds=1)
    assert len(s1) == 4 and math.isclose(s1[2], s_mid)
    assert len(s2) == 3
    assert len(l1) == len(l2) == 2


class Dome:
    """Delay in s: a plane plus a dome of height h ps over one cell of the grid, zero on
    every grid line, so only the cell's middle sees it; slew = delay."""

    def __init__(self, h_ps, slews, loads):
        self.h = h_ps * 1e-12
        self.slews, self.loads = (slews[-2], slews[-1]), (loads[-2], loads[-1])

    @staticmethod
    def tent(x, ends):
        mid = math.sqrt(ends[0] * ends[1])
        return np.clip(1 - np.abs(np.log(x / mid)) / math.log(ends[1] / mid), 0, None)

    def predict(self, edge, slews, loads):
        s, c = np.asarray(slews, float), np.asarray(loads, float)
        d = 100e-12 + 0.1 * s + 1e3 * c + self.h * self.tent(s, self.slews) * self.tent(c, self.loads)
        return d, d


@pytest.mark.parametrize("height, added", [(1.03, True), (1.0, False)])
def test_a_cell_middle_that_misses_splits_both_its_intervals(height, added):
    # 0.15 of 5 % of the value at the cell middle, 134.8 ps + h, is passed at h = 1.019 ps
    slews, loads = np.array([10e-12, 100e-12, 1e-9]), np.array([1e-15, 10e-15])
    s, c = refine_axes(Dome(height, slews, loads), slews, loads, rounds=1)
    assert (len(s), len(c)) == ((4, 3) if added else (3, 2))
    if added:
        assert math.isclose(s[2], math.sqrt(1e-10 * 1e-9)) and math.isclose(c[1], math.sqrt(1e-29))
