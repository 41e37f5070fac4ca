"""The closed form against pi.sp, the same pi with ideal ramps in ngspice."""
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from acxpi.coupled import check, transfer
from acxpi.coupled.circuit import Pi, Ramp, Source
from acxpi.coupled.pair import Pair
from acxpi.coupled.pispice import PiPoint, run_pi
from acxpi.coupled.response import kind
from acxpi.reports.coupled_model import (
    CHECK_PREFIX, GROUPS, ORDER_PREFIX, default_nets, evaluate, group,
)
from acxpi.pending import pending_keys

GLOBAL = Pi(313.3, 51.65e-15, 216.62e-15, 16.45e-15)
LOCAL = Pi(44.6, 1.40e-15, 5.27e-15, 16.45e-15)


def _log(*_):
    pass


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("pi")


def fixed_cases():
    """A few points of each kind on the global net at the drawn ratio."""
    return [c for c in check.grid({"global": GLOBAL})
            if abs(c.ratio - GLOBAL.cc / GLOBAL.cg) < 1e-12
            and c.aggressor_slew in (0.0, 10e-12, 100e-12) and c.victim_slew in (0.0, 10e-12)
            and c.edge in ("rise", "low", "high")]


def test_fixed_points_catch_factor_two_swapped_edge_and_alpha(root):
    cases = fixed_cases()
    assert {c.quantity for c in cases} == {"delay", "noise"} and len(cases) >= 9
    spice = run_pi([check.pi_point(c) for c in cases], root=root, log=_log)
    for case in cases:
        truth = check.measured(case, spice[case.name])
        model = check.closed_form(case)
        assert check.error_multiple(case.quantity, model, truth) <= 1, case.name
        if case.quantity == "noise":
            assert check.error_multiple("noise", 2 * model, truth) > 1
            assert check.error_multiple("noise", 0.5 * model, truth) > 1
            continue
        # the same case with the victim's edge resistance swapped, or alpha inverted
        pair = case.pair
        swapped = Source(pair.victim.ramp, 396.0 if pair.victim.rd == 918.0 else 918.0,
                         pair.victim.rh_start, pair.victim.rh_end)
        other = check.closed_form(check.Case(case.name, case.net, "delay", case.edge,
                                             case.alpha, case.victim_slew,
                                             case.aggressor_slew, case.ratio,
                                             Pair(pair.pi, swapped, pair.aggressor)))
        assert check.error_multiple("delay", other, truth) > 1, case.name
        if case.alpha:
            a = pair.aggressor
            flipped = Source(Ramp(a.ramp.start, a.ramp.length, -a.ramp.swing), a.rd, a.rh_start,
                             a.rh_end)
            inverted = check.Case(case.name, case.net, "delay", case.edge, case.alpha,
                                  case.victim_slew, case.aggressor_slew, case.ratio,
                                  Pair(pair.pi, pair.victim, flipped))
            assert check.error_multiple("delay", check.closed_form(inverted), truth) > 1


def waveform_agrees(pair: Pair, rv, ra, root, name, share=0.02):
    begin, end = pair.window()
    times = tuple(np.linspace(0, end, 41)[1:])
    spice = run_pi([PiPoint(name, pair.pi, rv, ra, pair.victim.ramp, pair.aggressor.ramp, end,
                            times)], root=root, log=_log)[name]
    model = pair.far_end(np.array(times))
    reference = np.array([spice[f"v{k}"] for k in range(len(times))])
    scale = np.abs(reference).max()
    assert scale > 0
    assert np.abs(model - reference).max() <= share * scale, name


def coupling_pair(pi, rv, ra):
    return Pair(pi, Source.quiet(rv), Source(Ramp(0, 50e-12, 1), ra, ra, ra))


def test_real_pair_against_pi_sp(root):
    pair = coupling_pair(GLOBAL, 189, 918)
    assert kind(pair.coupling_transfer) == "real" and pair.coupling_transfer.origin == "matched"
    waveform_agrees(pair, 189, 918, root, "real")


def test_complex_pair_against_pi_sp(root):
    pi = Pi(GLOBAL.r, GLOBAL.cg, 0.1 * GLOBAL.cg, 1e-15)
    pair = coupling_pair(pi, 396, 396)
    assert kind(pair.coupling_transfer) == "complex"
    # the two-pole form misses this small peak (0.033 VDD) by about 2.4 % of it
    waveform_agrees(pair, 396, 396, root, "complex", share=0.05)


def test_repeated_pair_against_pi_sp(root):
    pi = Pi(GLOBAL.r, GLOBAL.cg, 0.1 * GLOBAL.cg, 1e-15)

    def discriminant(ra):
        form = transfer.coupling_form(pi, 396, ra)
        return (form.a1 * form.a1 - 4 * form.a2) / (form.a1 * form.a1)

    ra = brentq(discriminant, 200, 396, xtol=1e-12)
    pair = coupling_pair(pi, 396, ra)
    assert kind(pair.coupling_transfer) == "repeated"
    waveform_agrees(pair, 396, ra, root, "repeated", share=0.05)


@pytest.mark.parametrize("pi", [GLOBAL, LOCAL], ids=["global", "local"])
def test_partial_run_rule_against_pi_sp(pi, root):
    part = Pi(pi.r, pi.cg, 0.2 * pi.cc, pi.cl)
    pair = Pair(part, Source(Ramp(0, 100e-12 / 0.6, 1), 396, 189, 591), Source.quiet(189))
    assert pair.victim_transfer.origin == "exact-poles"
    case = check.Case("part", "part", "delay", "rise", 0, 100e-12, 0.0, 0.2, pair)
    spice = run_pi([check.pi_point(case)], root=root, log=_log)["part"]
    assert check.error_multiple("delay", check.closed_form(case),
                                check.measured(case, spice)) <= 1
    waveform_agrees(pair, 396, 189, root, "part_wave", share=0.01)


@pytest.fixture(scope="module")
def report_grid(root):
    nets = default_nets()
    return evaluate(nets, root=root, log=_log)


def test_report_grid_within_bounds_or_listed(report_grid):
    listed = pending_keys(CHECK_PREFIX)
    worst = report_grid.worst("matched")
    assert {g for _, g in worst} == set(GROUPS)
    for (net, name), (where, value, count) in worst.items():
        key = f"{net}/{name}"
        if key in listed:
            assert value > 1, f"{CHECK_PREFIX}/{key} is listed but passes (worst {value:.2f}x)"
        else:
            assert value <= 1, f"{key}: worst {value:.2f}x at {where}, {count} points over"
    known = {f"{net}/{g}" for net, g in worst}
    assert listed <= known, f"rows name no grid group: {sorted(listed - known)}"


def test_report_grid_invariants_or_listed(report_grid):
    breaks = check.invariant_breaks(report_grid.cases, report_grid.model["matched"])
    listed = pending_keys(ORDER_PREFIX)
    assert set(breaks) - listed == set(), {k: breaks[k] for k in set(breaks) - listed}
    assert listed - set(breaks) == set(), f"listed but holding: {sorted(listed - set(breaks))}"


# the worst points of the global rows of the list, where the matched form misses
NAMED_MISSES = {"global_r6.290_dfall10_am100", "global_r6.290_dfall10_a0",
                "global_r4.194_dfall400_ap100", "global_p0.3_dfall10_am10",
                "global_p0.1_dfall10_a0", "global_p0.1_dfall10_ap10"}


def test_exact_form_within_bounds_where_the_matched_form_misses(report_grid):
    listed = {key for key in pending_keys(CHECK_PREFIX) if key.startswith("global/")}
    matched = report_grid.errors("matched")
    misses = [c for c in report_grid.cases
              if f"{c.net}/{group(c)}" in listed and matched[c.name] > 1]
    assert NAMED_MISSES <= {c.name for c in misses}
    for case in misses:
        model = check.closed_form(case, "exact")
        assert check.error_multiple(case.quantity, model, report_grid.spice[case.name]) <= 1, \
            case.name


def test_exact_form_waveform_against_pi_sp(root):
    case = next(c for c in check.grid(default_nets()) if c.name == "global_r6.290_dfall10_am100")
    pair = replace(case.pair, form="exact")
    # within pi.sp's own step bound (1e-4 VDD), which the matched form misses here
    waveform_agrees(pair, *pair.victim_resistances, root, "exact_wave", share=1e-4)


def test_grid_groups():
    cases = check.grid({"local": LOCAL}) + check.partial_runs({"local": LOCAL})
    assert {group(c) for c in cases} == set(GROUPS)
    assert len({c.name for c in cases}) == len(cases)
