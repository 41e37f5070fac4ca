"""reports/coupled-model.md: the closed form against pi.sp over the check grid."""
from __future__ import annotations

import argparse
import datetime
import hashlib
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from acxpi.coupled.check import (
    DRIVER, NOISE_BOUND, PARALLEL_SHARES, Case, closed_form, error_multiple, grid,
    invariant_breaks, measured, partial_runs, pi_point,
)
from acxpi.coupled.circuit import Pi
from acxpi.coupled.pispice import pi_deck, run_pi
from acxpi.kit import load_study, process_data
from acxpi.spice import ngspice_version

COMMAND = "python -m acxpi.reports.coupled_model"
CHECK_PREFIX = "acxpi:coupled:pi-check"
ORDER_PREFIX = "acxpi:coupled:invariant"
RC = "nom"
WIDTH = 90
GROUPS = ("delay_quiet", "delay_same", "delay_opposite", "noise_low", "noise_high",
          "partial_delay_quiet", "partial_delay_same", "partial_delay_opposite")


def group(case: Case) -> str:
    if case.quantity == "noise":
        return f"noise_{case.edge}"
    name = {0: "delay_quiet", 1: "delay_same", -1: "delay_opposite"}[case.alpha]
    return name if case.parallel == 1.0 else f"partial_{name}"


def default_nets(study=None) -> dict[str, Pi]:
    """The study's nets at nominal RC with the assumed receiver pin."""
    study = study or load_study()
    nets = {}
    for net in study.nets:
        r, cg, cc = process_data(net, RC).for_net(net)
        nets[net.name] = Pi(r, cg, cc, DRIVER["cl"])
    return nets


@dataclass
class Evaluation:
    cases: list
    spice: dict = field(default_factory=dict)       # name -> delay s or noise VDD
    model: dict = field(default_factory=dict)       # form -> name -> value
    deck_hash: str = ""

    def errors(self, form: str) -> dict[str, float]:
        return {c.name: error_multiple(c.quantity, self.model[form][c.name], self.spice[c.name])
                for c in self.cases}

    def worst(self, form: str) -> dict[tuple[str, str], tuple[str, float, int]]:
        """(net, group) -> (case name, worst multiple, points over the bound)."""
        errors = self.errors(form)
        out = {}
        for case in self.cases:
            key = (case.net, group(case))
            name, value, count = out.get(key, ("", -1.0, 0))
            e = errors[case.name]
            count += e > 1
            if e > value:
                name, value = case.name, e
            out[key] = (name, value, count)
        return out


def evaluate(nets: dict[str, Pi], root: Path | str = "build", log=print) -> Evaluation:
    cases = grid(nets) + partial_runs(nets)
    points = [pi_point(c) for c in cases]
    raw = run_pi(points, root=root, log=log)
    result = Evaluation(cases, deck_hash=hashlib.sha256(pi_deck(points).encode()).hexdigest())
    result.spice = {c.name: measured(c, raw[c.name]) for c in cases}
    for form in ("matched", "truncated"):
        result.model[form] = {c.name: closed_form(c, form) for c in cases}
    return result


# REPORT
def _value(case: Case, value: float) -> str:
    return f"{value:.4f}" if case.quantity == "noise" else f"{value * 1e12:.2f}"


def _error(case: Case, model: float, spice: float) -> str:
    if case.quantity == "noise":
        return f"{model - spice:+.4f} VDD"
    return f"{(model - spice) * 1e12:+.2f} ps"


def write(result: Evaluation, nets: dict[str, Pi], path: Path, when: str) -> None:
    by_name = {c.name: c for c in result.cases}
    matched, truncated = result.worst("matched"), result.worst("truncated")
    breaks = invariant_breaks(result.cases, result.model["matched"])
    spice_breaks = invariant_breaks(result.cases, result.spice)
    lines = [
        "# Coupled model against the exact pi",
        "",
        "The closed form of the coupled pi (derived in the method note) is run beside the same",
        "4-node pi with ideal ramp sources in ngspice (`pi.sp`). Both see one fixed circuit per",
        "point, so the difference is the two-pole reduction alone. The matched form is held to",
        f"{NOISE_BOUND} VDD for peak noise and to 2.5 % of the ngspice delay or 1 ps, whichever",
        "is larger. The paper's own truncation is shown beside it, measured and judged by",
        "nothing.",
        "",
        "Delays are victim far-end 50 % crossings less the victim ramp's own time to 50 %, at",
        "zero offset (the paper's setup). The best delay (alpha +1) takes the first crossing",
        "and the worst (alpha -1) the last. Noise is the quiet victim's peak as a share of VDD.",
        "",
        "## Run",
        "",
        f"- `{COMMAND}`, {when}, {ngspice_version()}, pi deck sha256 `{result.deck_hash[:16]}`.",
        "- Nets of the default study at nominal RC, read from the kit's files:",
    ]
    for name, pi in nets.items():
        lines.append(f"  {name} R {pi.r:.1f} ohm, Cg {pi.cg * 1e15:.2f} fF, "
                     f"Cc {pi.cc * 1e15:.2f} fF (Cc/Cg {pi.cc / pi.cg:.3f}).")
    rd, rh = DRIVER["rd"], DRIVER["rh"]
    lines += [
        f"- Assumed drivers, hd `inv_8` as `acxpi run ci` fitted it at tt_025C_1v80, rounded:",
        f"  Rd {rd['rise']:g} ohm (rise) and {rd['fall']:g} ohm (fall), hold {rh['low']:g} ohm "
        f"(low) and {rh['high']:g} ohm (high), CL {DRIVER['cl'] * 1e15:g} fF at each far end.",
        "- Grid: aggressor slew 10, 30, 100, 300 and 1000 ps; victim slew 10 and 400 ps, both",
        "  victim edges; Cc/Cg 0, 1, 2, the drawn ratio and 1.5 times it (cc scaled at fixed r",
        "  and cg). A 20-80 % slew s is a ramp of s/0.6.",
        "- Partial parallel runs: the lines side by side over "
        + ", ".join(f"{s:g}" for s in PARALLEL_SHARES) + " of their length (Cc scaled",
        "  by that share at the drawn r and cg), victim delay with a 10 ps victim and, where it",
        f"  moves, a 10 ps aggressor. {len(result.cases)} points in all.",
        "",
        "## Worst error per net and quantity",
        "",
        "Errors are multiples of the bound; a point is over when the multiple exceeds 1.",
        "",
        "| net | quantity | points | matched worst | where | model - ngspice | over | "
        "truncated worst |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for net in nets:
        for g in GROUPS:
            if (net, g) not in matched:
                continue
            name, value, count = matched[(net, g)]
            tname, tvalue, _ = truncated[(net, g)]
            case = by_name[name]
            n = sum(1 for c in result.cases if c.net == net and group(c) == g)
            lines.append(f"| {net} | {g} | {n} | {value:.2f} | `{name}` | "
                         f"{_error(case, result.model['matched'][name], result.spice[name])} | "
                         f"{count} | {tvalue:.2f} |")
    lines += ["", "Point names read `<net>_r<Cc/Cg>_d<victim edge><victim slew ps>_a<0, p or m>"
              "<aggressor slew ps>` for delay and `<net>_r<Cc/Cg>_n<held state><aggressor slew "
              "ps>` for noise; a partial run has `_p<share>` for `_r<Cc/Cg>`.", ""]

    for net, pi in nets.items():
        drawn = pi.cc / pi.cg
        lines += [f"## {net}: the drawn ratio", "",
                  "Peak noise (VDD) against aggressor slew: ngspice, matched, truncated.", "",
                  "| aggressor slew (ps) | held low | | | held high | | |",
                  "|---|---|---|---|---|---|---|"]
        picked = [c for c in result.cases if c.net == net and abs(c.ratio - drawn) < 1e-12
                  and c.parallel == 1.0]
        for aslew in sorted({c.aggressor_slew for c in picked if c.quantity == "noise"}):
            row = [f"{aslew * 1e12:g}"]
            for state in ("low", "high"):
                c = next(c for c in picked if c.quantity == "noise" and c.edge == state
                         and c.aggressor_slew == aslew)
                row += [_value(c, result.spice[c.name]),
                        _value(c, result.model["matched"][c.name]),
                        _value(c, result.model["truncated"][c.name])]
            lines.append("| " + " | ".join(row) + " |")
        lines += ["", "Victim rising, 10 ps slew: delay (ps) against aggressor slew, ngspice and "
                  "matched.", "",
                  "| aggressor slew (ps) | quiet | | same | | opposite | |",
                  "|---|---|---|---|---|---|---|"]
        quiet = next(c for c in picked if c.quantity == "delay" and c.alpha == 0
                     and c.edge == "rise" and c.victim_slew == 10e-12)
        for aslew in sorted({c.aggressor_slew for c in picked if c.alpha}):
            row = [f"{aslew * 1e12:g}", _value(quiet, result.spice[quiet.name]),
                   _value(quiet, result.model["matched"][quiet.name])]
            for alpha in (1, -1):
                c = next(c for c in picked if c.quantity == "delay" and c.alpha == alpha
                         and c.edge == "rise" and c.victim_slew == 10e-12
                         and c.aggressor_slew == aslew)
                row += [_value(c, result.spice[c.name]), _value(c, result.model["matched"][c.name])]
            lines.append("| " + " | ".join(row) + " |")
        lines.append("")

    lines += ["## Invariants on the grid", "", textwrap.fill(
        "Peak noise must grow with Cc/Cg, and at zero offset the delays must keep the order "
        "worst (alpha -1) >= quiet >= best (alpha +1). On the matched form they are checked to "
        "rounding only. The quiet aggressor sits behind its holding resistance and a switching "
        "one behind its edge resistance, so at zero offset the three delays see different "
        "circuits and the order can break where the aggressor is much slower than the victim.",
        WIDTH), ""]
    if breaks:
        lines += [f"{len(breaks)} breaks on the matched form, each a row of `signoff/pending`:", ""]
        lines += [f"- `{key}`: {text}" for key, text in sorted(breaks.items())]
    else:
        lines.append("No break on the matched form.")
    lines += ["", f"On the ngspice values, checked the same way, {len(spice_breaks)} points "
              "break.", ""]

    misses = [(k, v) for k, v in sorted(matched.items()) if v[1] > 1]
    lines += ["## Misses", ""]
    if misses:
        lines += ["Each stands as a row of `signoff/pending` with its numbers:", ""]
        for (net, g), (name, value, count) in misses:
            lines.append(f"- `{CHECK_PREFIX}/{net}/{g}`: {count} points over, worst "
                         f"{value:.2f}x at `{name}`.")
    else:
        lines.append("None: every point of the grid is within its bound on the matched form.")
    notes = [
        "Nonzero offsets, where the closed form switches each driver between its edge and "
        "holding resistances, are not in this check, because no single fixed circuit stands "
        "for them. The transistor playback judges them.",
        "The drivers here are ideal ramps behind fixed resistances, not the fitted drivers' "
        "Thevenin views.",
        "The four-moment form is taken wherever it is stable. Its accuracy is known only at "
        "the points of this grid.",
    ]
    lines += ["", "## What this does not show", ""]
    lines += [textwrap.fill(note, WIDTH, initial_indent="- ", subsequent_indent="  ")
              for note in notes]
    lines.append("")
    path.write_text("\n".join(lines))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--root", default="build", help="build folder for the pi.sp cache")
    parser.add_argument("--out", default="reports/coupled-model.md")
    args = parser.parse_args(argv)
    nets = default_nets()
    result = evaluate(nets, root=args.root)
    write(result, nets, Path(args.out), datetime.date.today().isoformat())
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
