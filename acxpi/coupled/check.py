"""The closed form against pi.sp: the grid of the coupled-model report and its judges."""
from __future__ import annotations

from dataclasses import dataclass, replace

from acxpi.coupled import circuit
from acxpi.coupled.circuit import CoupledError, Pi, Ramp, Source
from acxpi.coupled.pair import Pair, delay, peak_noise
from acxpi.coupled.pispice import PiPoint

NOISE_BOUND = 0.01          # VDD
DELAY_SHARE = 0.025         # of the ngspice delay
DELAY_FLOOR = 1e-12         # s
# invariants on the closed form allow for rounding only: at Cc = 0 the three delays are
# one number computed three ways
ROUNDING = {"delay": 1e-15, "noise": 1e-9}

# assumed drivers of the check: hd inv_8 as the CI sample fitted it (acxpi run ci,
# tt_025C_1v80), rounded; any values would do for a linear circuit
DRIVER = {"rd": {"rise": 918.0, "fall": 396.0}, "rh": {"low": 189.0, "high": 591.0},
          "cl": 16.45e-15}
AGGRESSOR_SLEWS = (10e-12, 30e-12, 100e-12, 300e-12, 1000e-12)
VICTIM_SLEWS = (10e-12, 400e-12)
RATIO_STEPS = (0.0, 1.0, 2.0)       # Cc/Cg points below the drawn one
ABOVE_DRAWN = 1.5                   # the axis ends at this multiple of the drawn ratio
PARALLEL_SHARES = (0.1, 0.2, 0.3, 0.5, 0.7)     # partial parallel runs, of the length


@dataclass(frozen=True)
class Case:
    name: str
    net: str
    quantity: str       # delay or noise
    edge: str           # victim edge (rise, fall), or the held victim's state (low, high)
    alpha: int
    victim_slew: float
    aggressor_slew: float
    ratio: float
    pair: Pair
    parallel: float = 1.0   # share of the length the lines run side by side

    @property
    def which(self) -> str:
        """The crossing a delay takes: the worst (alpha -1) its last, else its first."""
        return "last" if self.alpha < 0 else "first"


def edge_source(edge: str, slew: float, start: float = 0.0, driver=DRIVER) -> Source:
    """A driver's output edge; a 20-80 % slew lasts slew/0.6 rail to rail."""
    rd, rh = driver["rd"], driver["rh"]
    if edge == "rise":
        return Source(Ramp(start, slew / 0.6, 1), rd["rise"], rh["low"], rh["high"])
    if edge == "fall":
        return Source(Ramp(start, slew / 0.6, -1), rd["fall"], rh["high"], rh["low"])
    raise CoupledError(f"edge must be rise or fall, got {edge!r}")


def aggressor_source(edge: str, alpha: int, slew: float, start: float = 0.0,
                     driver=DRIVER) -> Source:
    """The aggressor beside a victim moving on `edge`: held at the victim's starting rail for
    alpha 0, else its driver's output edge."""
    other = circuit.aggressor_edge(edge, alpha)
    if other is None:
        return Source.quiet(driver["rh"]["low" if edge == "rise" else "high"])
    return edge_source(other, slew, start, driver)


def ratios(drawn: float) -> list[float]:
    return sorted(set(RATIO_STEPS) | {drawn, ABOVE_DRAWN * drawn})


def grid(nets: dict[str, Pi], driver=DRIVER) -> list[Case]:
    """Per net: victim delay at zero offset for alpha 0, +1, -1, both victim edges and two
    victim slews, and peak noise for both held states, over aggressor slew and Cc/Cg."""
    cases = []
    for net, drawn in nets.items():
        for ratio in ratios(drawn.cc / drawn.cg):
            pi = drawn.scaled(ratio)
            tag = f"{net}_r{ratio:.3f}"
            for edge in ("rise", "fall"):
                for vslew in VICTIM_SLEWS:
                    victim = edge_source(edge, vslew, driver=driver)
                    quiet = aggressor_source(edge, 0, 0.0, driver=driver)
                    cases.append(Case(f"{tag}_d{edge}{vslew * 1e12:.0f}_a0", net, "delay",
                                      edge, 0, vslew, 0.0, ratio, Pair(pi, victim, quiet)))
                    for aslew in AGGRESSOR_SLEWS:
                        for alpha in (1, -1):
                            aggressor = aggressor_source(edge, alpha, aslew, driver=driver)
                            cases.append(Case(
                                f"{tag}_d{edge}{vslew * 1e12:.0f}_a{'p' if alpha > 0 else 'm'}"
                                f"{aslew * 1e12:.0f}", net, "delay", edge, alpha, vslew, aslew,
                                ratio, Pair(pi, victim, aggressor)))
            for state, aedge in (("low", "rise"), ("high", "fall")):
                victim = Source.quiet(driver["rh"][state])
                for aslew in AGGRESSOR_SLEWS:
                    aggressor = edge_source(aedge, aslew, driver=driver)
                    cases.append(Case(f"{tag}_n{state}{aslew * 1e12:.0f}", net, "noise", state,
                                      0, 0.0, aslew, ratio, Pair(pi, victim, aggressor)))
    return cases


def partial_runs(nets: dict[str, Pi], driver=DRIVER) -> list[Case]:
    """Victim delay at 10 ps slews and zero offset where the lines run side by side over only
    part of their length, so Cc shrinks at fixed R and Cg; the four-moment form turns
    unstable over part of this range."""
    cases = []
    slew = VICTIM_SLEWS[0]
    for net, drawn in nets.items():
        for share in PARALLEL_SHARES:
            pi = Pi(drawn.r, drawn.cg, share * drawn.cc, drawn.cl)
            tag = f"{net}_p{share:g}"
            for edge in ("rise", "fall"):
                victim = edge_source(edge, slew, driver=driver)
                cases.append(Case(f"{tag}_d{edge}{slew * 1e12:.0f}_a0", net, "delay", edge, 0,
                                  slew, 0.0, pi.cc / pi.cg,
                                  Pair(pi, victim, aggressor_source(edge, 0, 0.0, driver=driver)),
                                  share))
                for alpha in (1, -1):
                    cases.append(Case(
                        f"{tag}_d{edge}{slew * 1e12:.0f}_a{'p' if alpha > 0 else 'm'}"
                        f"{slew * 1e12:.0f}", net, "delay", edge, alpha, slew, slew,
                        pi.cc / pi.cg,
                        Pair(pi, victim, aggressor_source(edge, alpha, slew, driver=driver)),
                        share))
    return cases


def closed_form(case: Case, form: str = "matched") -> float:
    """Delay (s) or peak noise (VDD) of the case by the closed form."""
    pair = replace(case.pair, form=form)
    if case.quantity == "noise":
        return peak_noise(pair)
    return delay(pair, case.which)


def pi_point(case: Case) -> PiPoint:
    """The case as one fixed circuit for pi.sp."""
    pair = case.pair
    if pair.victim.ramp.swing and pair.aggressor.ramp.swing:
        if pair.victim_resistances != pair.coupling_resistances:
            raise CoupledError(f"{case.name}: the two ramps do not overlap, so the closed form "
                               "switches resistances and pi.sp cannot hold one circuit")
    rv, ra = pair.coupling_resistances if not pair.victim.ramp.swing else pair.victim_resistances
    return PiPoint(case.name, pair.pi, rv, ra, pair.victim.ramp, pair.aggressor.ramp,
                   pair.window()[1])


def measured(case: Case, spice: dict) -> float:
    """Delay (s) or peak noise (VDD) of the case from pi.sp's values."""
    pair = case.pair
    if case.quantity == "noise":
        return spice["max"] if pair.aggressor.ramp.swing > 0 else -spice["min"]
    v = pair.victim.ramp
    return spice[case.which] - (v.start + 0.5 * v.length)


# JUDGES
def error_multiple(quantity: str, model: float, spice: float) -> float:
    """|model - ngspice| as a multiple of its bound: 0.01 VDD for noise, for delay
    max(2.5 % of ngspice, 1 ps)."""
    if quantity == "noise":
        bound = NOISE_BOUND
    elif quantity == "delay":
        bound = max(DELAY_SHARE * abs(spice), DELAY_FLOOR)
    else:
        raise CoupledError(f"judge: unknown quantity {quantity!r}")
    if model != model or spice != spice:
        return float("inf")
    return abs(model - spice) / bound


def worst(results: list[tuple[str, float]]) -> tuple[str, float]:
    """The (name, multiple) with the largest multiple; an empty list raises."""
    if not results:
        raise CoupledError("judge: no results")
    return max(results, key=lambda item: item[1])


# INVARIANTS
def noise_dips(points: list[tuple[float, float]], tolerance: float = 0.0) -> list[str]:
    """Places where peak noise falls as Cc/Cg grows; points are (ratio, peak VDD)."""
    ordered = sorted(points)
    found = []
    for (r0, p0), (r1, p1) in zip(ordered, ordered[1:]):
        if r1 == r0:
            raise CoupledError(f"noise invariant: ratio {r0:g} given twice")
        if p1 < p0 - tolerance:
            found.append(f"peak {p0:.4f} at Cc/Cg {r0:g} falls to {p1:.4f} at {r1:g}")
    return found


def order_breaks(worst: float, quiet: float, best: float, tolerance: float = 0.0) -> list[str]:
    """Where worst (alpha -1) >= quiet >= best (alpha +1) fails, delays in s."""
    found = []
    if worst < quiet - tolerance:
        found.append(f"worst {worst * 1e12:.2f} ps < quiet {quiet * 1e12:.2f} ps")
    if quiet < best - tolerance:
        found.append(f"quiet {quiet * 1e12:.2f} ps < best {best * 1e12:.2f} ps")
    return found


def invariant_breaks(cases: list[Case], values: dict[str, float],
                     tolerance: dict[str, float] | None = None) -> dict[str, str]:
    """Both invariants over a grid of cases with their values (delay s, noise VDD), as
    {key: text} of every break. `tolerance` per quantity defaults to rounding only."""
    tolerance = tolerance or {"delay": ROUNDING["delay"], "noise": ROUNDING["noise"]}
    found = {}
    noise: dict[tuple, list] = {}
    delays: dict[tuple, dict] = {}
    for case in cases:
        if case.parallel != 1.0:
            continue
        if case.name not in values:
            raise CoupledError(f"invariants: no value for {case.name}")
        value = values[case.name]
        if case.quantity == "noise":
            noise.setdefault((case.net, case.edge, case.aggressor_slew), []).append(
                (case.ratio, value))
        else:
            delays.setdefault((case.net, case.ratio, case.edge, case.victim_slew), {})[
                (case.alpha, case.aggressor_slew)] = value
    for (net, state, aslew), points in sorted(noise.items()):
        texts = noise_dips(points, tolerance["noise"])
        if texts:
            found[f"{net}_n{state}{aslew * 1e12:.0f}"] = "; ".join(texts)
    for (net, ratio, edge, vslew), group in sorted(delays.items()):
        quiet = group.get((0, 0.0))
        if quiet is None:
            raise CoupledError(f"invariants: {net} Cc/Cg {ratio:g} {edge} has no quiet delay")
        for (alpha, aslew), value in sorted(group.items()):
            if alpha != -1:
                continue
            if (1, aslew) not in group:
                raise CoupledError(f"invariants: {net} {edge} aggressor {aslew:g}: no best")
            texts = order_breaks(value, quiet, group[(1, aslew)], tolerance["delay"])
            if texts:
                key = f"{net}_r{ratio:.3f}_d{edge}{vslew * 1e12:.0f}_a{aslew * 1e12:.0f}"
                found[key] = "; ".join(texts)
    return found
