"""The coupled pi's closed form on its own: moments, forms, responses, crossings, judges."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from acxpi.coupled import check, transfer
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.pair import Pair, crossing, crossings, delay, peak_noise, settled
from acxpi.coupled.response import kind, ramp, ramp_integral, step
from acxpi.coupled.transfer import Modal, TwoPole

# the default nets at nominal RC, rounded as reports/process-data.md prints them, with an
# assumed 16.45 fF receiver
GLOBAL = Pi(313.3, 51.65e-15, 216.62e-15, 16.45e-15)
LOCAL = Pi(44.6, 1.40e-15, 5.27e-15, 16.45e-15)
RISE = 10e-12 / 0.6


def linear_moments(pi, rv, ra, source, count=5):
    G, C = transfer.matrices(pi, rv, ra)
    drive = np.zeros(4)
    drive[0 if source == "victim" else 2] = 1 / (rv if source == "victim" else ra)
    x = np.linalg.solve(G, drive)
    found = [x[1]]
    for _ in range(count - 1):
        x = -np.linalg.solve(G, C @ x)
        found.append(x[1])
    return found


def series(form: TwoPole, count=4):
    """Taylor coefficients of (n0 + n1 s)/(1 + a1 s + a2 s^2)."""
    numerator = [form.n0, form.n1] + [0.0] * count
    out = []
    for j in range(count):
        value = numerator[j]
        if j >= 1:
            value -= form.a1 * out[j - 1]
        if j >= 2:
            value -= form.a2 * out[j - 2]
        out.append(value)
    return out


# MOMENTS AND FORMS
@pytest.mark.parametrize("pi", [GLOBAL, LOCAL, Pi(313.3, 51.65e-15, 0.0, 16.45e-15)])
@pytest.mark.parametrize("rv,ra", [(189, 918), (918, 396)])
def test_moments_against_linear_solve(pi, rv, ra):
    assert transfer.victim_moments(pi, rv, ra) == pytest.approx(
        linear_moments(pi, rv, ra, "victim")[:4], rel=1e-12)
    exact = linear_moments(pi, rv, ra, "aggressor")
    assert exact[0] == 0
    assert [pi.cc * g for g in transfer.coupling_moments(pi, rv, ra)] == pytest.approx(
        exact[1:5], rel=1e-12, abs=1e-60)


def test_elmore_by_hand():
    rv, ra = 918, 189
    m1 = transfer.victim_moments(GLOBAL, rv, ra)[1]
    hand = -(rv * (GLOBAL.cg + GLOBAL.cc + GLOBAL.cl)
             + GLOBAL.r * (GLOBAL.cg / 2 + GLOBAL.cc / 2 + GLOBAL.cl))
    assert m1 == pytest.approx(hand, rel=1e-12)
    assert transfer.coupling_moments(GLOBAL, rv, ra)[0] == pytest.approx(rv + GLOBAL.r / 2)


@pytest.mark.parametrize("pi", [GLOBAL, LOCAL])
def test_matched_forms_hold_four_moments(pi):
    rv, ra = 918, 189
    vic = transfer.victim_form(pi, rv, ra)
    assert vic.origin == "matched"
    assert series(vic) == pytest.approx(transfer.victim_moments(pi, rv, ra), rel=1e-9)
    agg = transfer.coupling_form(pi, rv, ra)
    assert agg.origin == "matched" and agg.n0 == 0
    wanted = [0.0] + [pi.cc * g for g in transfer.coupling_moments(pi, rv, ra)[:3]]
    assert series(agg) == pytest.approx(wanted, rel=1e-9, abs=1e-40)


def test_truncated_form_keeps_the_exact_denominator():
    rv, ra = 918, 189
    form = transfer.victim_form(GLOBAL, rv, ra, "truncated")
    poles = [p for p, _ in transfer.exact_poles(GLOBAL, rv, ra, "victim")]
    # 1 + d1 s + d2 s^2 + ... = prod(1 - s/p): d1 = -sum 1/p, d2 = sum over pairs 1/(p p')
    inverse = [1 / p for p in poles]
    d1 = -sum(inverse).real
    d2 = sum(inverse[i] * inverse[j] for i in range(4) for j in range(i + 1, 4)).real
    assert (form.a1, form.a2) == pytest.approx((d1, d2), rel=1e-9)
    assert form.n0 == 1 and form.m1 == pytest.approx(transfer.victim_moments(GLOBAL, rv, ra)[1])
    with pytest.raises(CoupledError, match="unknown two-pole form"):
        transfer.victim_form(GLOBAL, rv, ra, "pade")


@pytest.mark.parametrize("pi", [GLOBAL, LOCAL], ids=["global", "local"])
def test_partial_run_takes_exact_poles(pi):
    """A parallel run of 0.2 of the length makes the matched H_vv unstable."""
    part = Pi(pi.r, pi.cg, 0.2 * pi.cc, pi.cl)
    rv, ra = 396, 189
    m0, m1, m2, m3 = transfer.victim_moments(part, rv, ra)
    det = m1 * m1 - m0 * m2
    raw = ((m0 * m3 - m1 * m2) / det, (m2 * m2 - m1 * m3) / det)
    assert raw[0] <= 0 or raw[1] <= 0
    form = transfer.victim_form(part, rv, ra)
    assert form.origin == "exact-poles" and form.a1 > 0 and form.a2 > 0
    assert series(form, 2) == pytest.approx([m0, m1], rel=1e-9)
    assert all(p.real < 0 for p in form.poles())


def test_zero_coupling_is_finite():
    zero = Pi(GLOBAL.r, GLOBAL.cg, 0.0, GLOBAL.cl)
    agg = transfer.coupling_form(zero, 189, 918)
    assert agg.n1 == 0 and agg.a1 > 0 and agg.a2 > 0
    noise = Pair(zero, Source.quiet(189), Source(Ramp(0, RISE, 1), 918, 189, 591))
    assert peak_noise(noise) == 0
    victim = Source(Ramp(0, RISE, 1), 918, 189, 591)
    values = [delay(Pair(zero, victim, aggressor), "last") for aggressor in
              (Source.quiet(189), Source(Ramp(0, RISE, 1), 918, 189, 591),
               Source(Ramp(0, RISE, -1), 396, 591, 189))]
    assert all(math.isfinite(v) for v in values)
    assert max(values) - min(values) < 1e-15


@pytest.mark.parametrize("ratio", [1e-6, 0.5, 20.0])
def test_ratio_axis_ends_are_finite(ratio):
    pi = GLOBAL.scaled(ratio)
    noise = peak_noise(Pair(pi, Source.quiet(591), Source(Ramp(0, RISE, -1), 396, 591, 189)))
    assert 0 < noise < 1
    slow = delay(Pair(pi, Source(Ramp(0, RISE, 1), 918, 189, 591),
                      Source(Ramp(0, RISE, -1), 396, 591, 189)), "last")
    assert math.isfinite(slow) and slow > 0


# EXACT POLES
@pytest.mark.parametrize("pi", [GLOBAL, LOCAL, Pi(313.3, 51.65e-15, 0.0, 16.45e-15)],
                         ids=["global", "local", "uncoupled"])
@pytest.mark.parametrize("rv,ra", [(189, 918), (396, 396)])
def test_modal_form_is_the_exact_circuit(pi, rv, ra):
    for source in ("victim", "aggressor"):
        form = transfer.modal_form(pi, rv, ra, source)
        for s in (1e8, 2e10, 3e10j, 1e11 + 1e11j, 1e13):
            wanted = transfer.exact_response(pi, rv, ra, source, s)
            assert abs(form(s) - wanted) <= 1e-9 * max(abs(wanted), 1e-6), (source, s)
        gain = -sum(r / p for p, r in zip(form.poles, form.residues))
        assert gain == pytest.approx(1.0 if source == "victim" else 0.0, abs=1e-12)
    # without coupling the two lines' poles coincide when rv = ra, and are taken once
    if pi.cc == 0 and rv == ra:
        assert len(transfer.modal_form(pi, rv, ra, "victim").poles) == 2


def two_pole_as_modal(form: TwoPole) -> Modal:
    p1, p2 = (p.real for p in form.poles())
    return Modal((p1, p2), ((form.n0 + form.n1 * p1) / (form.a2 * (p1 - p2)),
                            (form.n0 + form.n1 * p2) / (form.a2 * (p2 - p1))))


def test_modal_responses_are_the_real_pairs():
    form = TwoPole(1.0, 2e-11, 1e-10, 1e-21)
    modal = two_pole_as_modal(form)
    t = np.linspace(-1e-10, 1e-9, 301)
    assert step(modal, t) == pytest.approx(step(form, t), abs=1e-12)
    assert ramp_integral(modal, t) == pytest.approx(ramp_integral(form, t), abs=1e-22)
    assert ramp(modal, t, 20e-12, 80e-12) == pytest.approx(ramp(form, t, 20e-12, 80e-12), abs=1e-12)
    assert modal.m1 == pytest.approx(form.m1, rel=1e-12)


def test_modal_ramp_continuous_and_step_its_limit():
    modal = transfer.modal_form(GLOBAL, 918, 396, "aggressor")
    length = 50e-12
    near = ramp(modal, [length - 1e-18, length, length + 1e-18], 0.0, length)
    assert np.ptp(near) < 1e-6
    t = np.linspace(0, 1e-9, 11)[1:]
    assert ramp(modal, t, 0.0, 1e-16) == pytest.approx(step(modal, t), abs=1e-5)


@pytest.mark.parametrize("poles, residues, message", [
    ((-1e10, -1e10), (1.0, 2.0), "repeated"),
    ((-1e10, -1e10 * (1 + 1e-12)), (1.0, 2.0), "repeated"),
    ((-1e10 + 1e9j, -1e10 - 1e9j), (1.0, 1.0), "complex pole"),
    ((-1e10, 1e10), (1.0, 1.0), "< 0"),
    ((-1e10, 0.0), (1.0, 1.0), "< 0"),
    ((-1e10, float("nan")), (1.0, 1.0), "< 0"),
    ((-1e10,), (1.0, 1.0), "residues"),
    ((), (), "residues"),
])
def test_modal_form_refuses(poles, residues, message):
    with pytest.raises(CoupledError, match=message):
        Modal(poles, residues)


def test_modal_form_takes_two_close_poles():
    modal = Modal((-1e10, -1e10 * (1 + 1e-6)), (1.0, 2.0))
    assert modal.poles == (-1e10, -1e10 * (1 + 1e-6))


def test_exact_form_against_the_matched_one_on_the_local_net():
    """The matched form is within its bound of pi.sp over the local grid, so the exact form
    must come within that bound of it at every point."""
    cases = check.grid({"local": LOCAL}) + check.partial_runs({"local": LOCAL})
    worst = check.worst([(c.name, check.error_multiple(c.quantity, check.closed_form(c, "exact"),
                                                       check.closed_form(c, "matched")))
                         for c in cases])
    assert worst[1] <= 1, worst


def test_exact_form_throughout_a_pair():
    pair = Pair(GLOBAL, Source(Ramp(0, RISE, 1), 918, 189, 591),
                Source(Ramp(200e-12, RISE, -1), 396, 591, 189), "exact")
    assert isinstance(pair.victim_transfer, Modal) and isinstance(pair.coupling_transfer, Modal)
    assert len(crossings(pair, 0.5)) == 3
    assert settled(pair) > crossing(pair, "first")
    noise = Pair(GLOBAL, Source.quiet(591), Source(Ramp(0, RISE, -1), 396, 591, 189), "exact")
    assert 0.3 < peak_noise(noise) < 1
    begin, end = noise.window()
    assert begin == 0 and end < 5e-9


def test_exact_form_without_coupling():
    zero = Pi(GLOBAL.r, GLOBAL.cg, 0.0, GLOBAL.cl)
    victim = Source(Ramp(0, RISE, 1), 918, 189, 591)
    noise = Pair(zero, Source.quiet(189), Source(Ramp(0, RISE, 1), 918, 189, 591), "exact")
    assert peak_noise(noise) == pytest.approx(0.0, abs=1e-12)
    values = [delay(Pair(zero, victim, aggressor, "exact"), "last") for aggressor in
              (Source.quiet(189), Source(Ramp(0, RISE, 1), 918, 189, 591),
               Source(Ramp(0, RISE, -1), 396, 591, 189))]
    assert max(values) - min(values) < 1e-15


# RESPONSES
FORMS = {
    "real": TwoPole(1.0, 2e-11, 1e-10, 1e-21),
    "repeated": TwoPole(1.0, 2e-11, 1e-10, 2.5e-21),
    "complex": TwoPole(0.0, 1e-11, 1e-10, 5e-21),
}


@pytest.mark.parametrize("name", FORMS)
def test_pole_kinds(name):
    assert kind(FORMS[name]) == name
    with pytest.raises(CoupledError):
        kind(TwoPole(1.0, 0.0, -1e-10, 1e-21))
    with pytest.raises(CoupledError):
        kind(TwoPole(1.0, 0.0, 1e-10, -1e-21))


@pytest.mark.parametrize("name", FORMS)
def test_ramp_response_continuous_at_the_ramp_end(name):
    form = FORMS[name]
    length = 50e-12
    assert float(ramp_integral(form, 1e-30)) == pytest.approx(0, abs=1e-25)
    near = ramp(form, [length - 1e-18, length, length + 1e-18], 0.0, length)
    assert np.ptp(near) < 1e-6
    # the step is the limit of a short ramp
    t = np.linspace(0, 1e-9, 11)[1:]
    assert ramp(form, t, 0.0, 1e-16) == pytest.approx(step(form, t), abs=1e-5)


@pytest.mark.parametrize("name", FORMS)
def test_responses_against_state_space(name):
    """Closed forms against an ODE integration of the same transfer function."""
    from scipy.integrate import solve_ivp
    form = FORMS[name]
    length = 80e-12
    a = np.array([[0, 1], [-1 / form.a2, -form.a1 / form.a2]])
    b = np.array([0, 1 / form.a2])
    t = np.linspace(0, 1e-9, 201)
    sol = solve_ivp(lambda x, y: a @ y + b * min(x / length, 1.0), (0, t[-1]), [0, 0],
                    t_eval=t, rtol=1e-10, atol=1e-14, max_step=length / 8)
    reference = form.n0 * sol.y[0] + form.n1 * sol.y[1]
    assert ramp(form, t, 0.0, length) == pytest.approx(reference, abs=1e-6)


# CROSSINGS AND DELAY
def three_crossings():
    """Victim rising on the global net, pushed back through 50 % by a late opposite edge."""
    return Pair(GLOBAL, Source(Ramp(0, RISE, 1), 918, 189, 591),
                Source(Ramp(200e-12, RISE, -1), 396, 591, 189))


def test_worst_takes_the_last_crossing_and_best_the_first():
    pair = three_crossings()
    found = crossings(pair, 0.5)
    assert len(found) == 3
    assert crossing(pair, "first") == found[0]
    assert crossing(pair, "last") == found[2]
    assert found[2] - found[0] > 200e-12
    with pytest.raises(CoupledError, match="first' or 'last"):
        crossing(pair, "middle")


def test_delay_less_the_ramp_time():
    victim = Source(Ramp(30e-12, 400e-12 / 0.6, 1), 918, 189, 591)
    pair = Pair(GLOBAL, victim, Source.quiet(189))
    ramp_time = 30e-12 + 0.5 * 400e-12 / 0.6
    for which in ("first", "last"):
        assert crossing(pair, which) - delay(pair, which) == pytest.approx(ramp_time, abs=1e-24)


def test_falling_victim_mirrors_rising():
    up = Pair(GLOBAL, Source(Ramp(0, RISE, 1), 500, 189, 591), Source.quiet(300))
    down = Pair(GLOBAL, Source(Ramp(0, RISE, -1), 500, 591, 189), Source.quiet(300))
    assert delay(up, "first") == pytest.approx(delay(down, "first"), rel=1e-9)


def test_settled_after_the_crossing():
    pair = three_crossings()
    assert settled(pair) > crossing(Pair(GLOBAL, pair.victim, Source.quiet(591)), "first")


def test_quiet_pairs_refused():
    with pytest.raises(CoupledError, match="quiet"):
        crossing(Pair(GLOBAL, Source.quiet(189), Source(Ramp(0, RISE, 1), 918, 189, 591)),
                 "first")
    with pytest.raises(CoupledError, match="victim must be quiet"):
        peak_noise(three_crossings())
    with pytest.raises(CoupledError, match="neither source moves"):
        Pair(GLOBAL, Source.quiet(189), Source.quiet(189)).window()


# RESISTANCE SCHEDULE
def test_resistances_follow_the_edges():
    victim = Source(Ramp(0, RISE, 1), 918, 189, 591)
    after = Pair(GLOBAL, victim, Source(Ramp(100e-12, RISE, -1), 396, 591, 189))
    assert after.coupling_resistances == (591, 396)       # victim holds its new rail
    assert after.victim_resistances == (918, 591)         # aggressor not yet moving
    before = Pair(GLOBAL, victim, Source(Ramp(-100e-12, RISE, -1), 396, 591, 189))
    assert before.coupling_resistances == (189, 396)
    assert before.victim_resistances == (918, 189)
    overlap = Pair(GLOBAL, victim, Source(Ramp(5e-12, RISE, -1), 396, 591, 189))
    assert overlap.coupling_resistances == overlap.victim_resistances == (918, 396)
    quiet = Pair(GLOBAL, victim, Source.quiet(222))
    assert quiet.victim_resistances == (918, 222)


def test_refused_values():
    with pytest.raises(CoupledError, match="r must be > 0"):
        Pi(0.0, 1e-15, 1e-15, 1e-15)
    with pytest.raises(CoupledError, match="cc must be >= 0"):
        Pi(1.0, 1e-15, -1e-15, 1e-15)
    with pytest.raises(CoupledError, match="cg must be > 0"):
        Pi(1.0, float("nan"), 1e-15, 1e-15)
    with pytest.raises(CoupledError, match="swing"):
        Ramp(0, 1e-12, 2)
    with pytest.raises(CoupledError, match="rd must be > 0"):
        Source(Ramp(0, 1e-12, 1), 0.0, 1.0, 1.0)


# JUDGES AND INVARIANTS
def test_judge_just_past_each_limit():
    assert check.error_multiple("noise", 0.1101, 0.1) > 1
    assert check.error_multiple("noise", 0.1099, 0.1) < 1
    assert check.error_multiple("noise", 0.0899, 0.1) > 1
    assert check.error_multiple("delay", 102.6e-12, 100e-12) > 1      # 2.5 % of 100 ps
    assert check.error_multiple("delay", 102.4e-12, 100e-12) < 1
    assert check.error_multiple("delay", 97.4e-12, 100e-12) > 1
    assert check.error_multiple("delay", 11.01e-12, 10e-12) > 1       # the 1 ps floor
    assert check.error_multiple("delay", 10.99e-12, 10e-12) < 1
    assert check.error_multiple("delay", float("nan"), 1e-12) == math.inf
    with pytest.raises(CoupledError, match="unknown quantity"):
        check.error_multiple("slew", 1.0, 1.0)


def test_worst_in_both_orders():
    assert check.worst([("a", 0.4), ("b", 1.3)]) == ("b", 1.3)
    assert check.worst([("b", 1.3), ("a", 0.4)]) == ("b", 1.3)
    with pytest.raises(CoupledError):
        check.worst([])


def test_noise_dip_is_listed():
    points = [(0.0, 0.0), (1.0, 0.10), (2.0, 0.09), (4.0, 0.20)]
    found = check.noise_dips(points)
    assert found == ["peak 0.1000 at Cc/Cg 1 falls to 0.0900 at 2"]
    assert check.noise_dips(list(reversed(points))) == found
    assert check.noise_dips(points, tolerance=0.011) == []
    with pytest.raises(CoupledError, match="given twice"):
        check.noise_dips([(1.0, 0.1), (1.0, 0.2)])


def test_delay_order_breaks():
    assert check.order_breaks(3e-12, 2e-12, 1e-12) == []
    assert check.order_breaks(1e-12, 2e-12, 0.5e-12) == ["worst 1.00 ps < quiet 2.00 ps"]
    assert check.order_breaks(3e-12, 1e-12, 2e-12) == ["quiet 1.00 ps < best 2.00 ps"]
    assert check.order_breaks(1.99e-12, 2e-12, 1e-12, tolerance=0.02e-12) == []


def test_invariants_need_every_value():
    nets = {"global": GLOBAL}
    cases = check.grid(nets)
    values = {c.name: check.closed_form(c) for c in cases[:5]}
    with pytest.raises(CoupledError, match="no value"):
        check.invariant_breaks(cases, values)


def test_pi_point_refuses_switching_resistances():
    case = check.grid({"local": LOCAL})[1]
    late = check.Case(case.name, case.net, "delay", "rise", -1, 10e-12, 10e-12, 1.0,
                      Pair(LOCAL, Source(Ramp(0, RISE, 1), 918, 189, 591),
                           Source(Ramp(1e-9, RISE, -1), 396, 591, 189)))
    with pytest.raises(CoupledError, match="do not overlap"):
        check.pi_point(late)


def test_window_ignores_a_cancelled_pole():
    """Just past the end of the exact-pole range on the global net the four-moment form has
    a slow pole that its zero all but cancels; the window must not follow that pole."""
    pi = Pi(GLOBAL.r, GLOBAL.cg, 0.2433 * GLOBAL.cc, GLOBAL.cl)
    pair = Pair(pi, Source(Ramp(0, RISE, 1), 396, 189, 591), Source.quiet(189))
    assert pair.victim_transfer.origin == "matched"
    slow = max(1 / abs(p.real) for p in pair.victim_transfer.poles())
    assert slow > 10e-9
    assert pair.window()[1] < 5e-9
