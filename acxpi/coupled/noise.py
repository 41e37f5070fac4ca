"""Peak-noise tables of a cell pair on a study net: the quiet victim's fitted surface with
its input held, the aggressor's surface with its input ramp, on the net's N sections,
against aggressor slew and Cc/Cg, with the paper's closed form beside every value."""
from __future__ import annotations

import numpy as np

from acxpi.coupled.circuit import CoupledError, Source
from acxpi.coupled.model import SETTLE, START, Lane, Model
from acxpi.coupled.pair import Pair, peak_noise
from acxpi.coupled.paper import Paper

PS = 1e12
KIND = "noise_peak"
# victim state: the aggressor's output edge that pushes it off its rail
STATES = {"low": "rise", "high": "fall"}
# Cc/Cg columns: a small ratio to above the drawn one, which joins them (the paper's
# Table 6 study scales cc at fixed r and cg)
RATIOS = (0.1, 0.3, 1.0, 2.0, 3.0, 6.0)
ABOVE = 1.5             # the last column when the drawn ratio is not below RATIOS[-1]
PAPER_FORMS = ("truncated", "matched", "exact")     # the paper's truncation first (C6)


def ratio_axis(drawn: float, base=RATIOS) -> list[float]:
    """The ratio columns of a net whose drawn Cc/Cg is `drawn`: the base ratios with the
    drawn one among them, ending above it. Kept to 6 decimals, as the tables keep them."""
    if not (isinstance(drawn, (int, float)) and np.isfinite(drawn) and drawn > 0):
        raise CoupledError(f"noise: drawn Cc/Cg must be > 0, got {drawn!r}")
    drawn = round(float(drawn), 6)
    axis = sorted({round(float(r), 6) for r in base} | {drawn})
    if axis[-1] == drawn:
        axis.append(round(ABOVE * drawn, 6))
    return axis


def peak(state: str, rest: float, high: float, low: float, vdd: float) -> float:
    """The far end's largest excursion off its rest level, toward the aggressor's edge, as
    a share of VDD: up for a victim held low, down for one held high."""
    if state == "low":
        return (high - rest) / vdd
    if state == "high":
        return (rest - low) / vdd
    raise CoupledError(f"noise: victim state must be low or high, got {state!r}")


def model_peaks(model: Model, items) -> list[float]:
    """Peak noise, share of VDD, of (state, aggressor slew s, ratio) items by the tables'
    form, all in one batch. Each run lasts the aggressor's ramp and SETTLE times its far
    end's 90 % time beside the held victim, on the same network."""
    items = list(items)
    for state, slew, ratio in items:
        if state not in STATES or not slew > 0 or not ratio >= 0:
            raise CoupledError(f"noise: point ({state!r}, {slew!r}, {ratio!r}) refused")
    settle = model.settle_times({(STATES[s], slew, s, r) for s, slew, r in items})
    lanes = [Lane(None, aggressor=STATES[s], aggressor_slew=slew, victim_held=s, ratio=r,
                  stop=slew / 0.6 + SETTLE * settle[(STATES[s], slew, s, r)], settle=False)
             for s, slew, r in items]
    found = model.run(lanes)
    values = [peak(s, o.rest, o.high, o.low, model.vdd) for (s, _, _), o in zip(items, found)]
    for (s, slew, r), v in zip(items, values):
        if not np.isfinite(v):
            raise CoupledError(f"{model.where}: noise held {s} at aggressor {slew * PS:g} ps, "
                               f"Cc/Cg {r:g}: no peak ({v!r})")
    return values


def on_ratio(paper: Paper, ratio: float) -> Paper:
    """The closed form on the pi with cc scaled to `ratio`; its Thevenin sources are its
    own (the effective capacitance moves with cc), shared by its other forms."""
    return Paper(paper.driver, paper.wire.scaled(ratio), paper.receiver, paper.net, paper.form,
                 holds=paper._holds)


def paper_peak(paper: Paper, state: str, slew: float) -> float:
    """The closed form's peak, share of VDD, on the paper's own pi (see on_ratio): the
    victim behind hold() of its state (C5), the aggressor its Thevenin source, in the form
    `paper.form`."""
    if state not in STATES:
        raise CoupledError(f"noise: victim state must be low or high, got {state!r}")
    edge = STATES[state]
    pair = Pair(paper.pi(edge), Source.quiet(paper.hold(state)),
                paper.source(edge, slew, START), paper.form)
    return peak_noise(pair)


def compute(setup, slews, ratios) -> dict:
    """{state: {"aggressor_slew": ps, "ratio", "values" (share of VDD), "paper": {form:
    {"values"}}}} on the given axes (slews in s)."""
    items = [(state, x, r) for state in STATES for x in slews for r in ratios]
    found = dict(zip(items, model_peaks(setup.model, items)))
    setup.paper.prepare(set(slews))
    papers = {r: on_ratio(setup.paper, r) for r in ratios}
    out = {}
    for state in STATES:
        table = {"aggressor_slew": [round(x * PS, 4) for x in slews],
                 "ratio": list(ratios),
                 "values": [[found[(state, x, r)] for r in ratios] for x in slews],
                 "paper": {}}
        for form in PAPER_FORMS:
            table["paper"][form] = {"values": [
                [paper_peak(papers[r].with_form(form), state, x) for r in ratios] for x in slews]}
        out[state] = table
    return out

