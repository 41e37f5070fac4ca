"""reports/crosstalk-delay.md from the results that `acxpi verify` wrote under build/verify/."""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from acxpi.spice.runner import ngspice_version

SEARCHED = ("delay_same", "delay_opposite")
PAPER = ("matched", "exact")


def results(root: Path) -> list[dict]:
    found = sorted((root / "verify").glob("*/*/*/*/*.json"))
    if not found:
        raise SystemExit(f"no verify results under {root / 'verify'}; run `acxpi verify` first")
    return [json.loads(p.read_text()) for p in found]


def _table_rows(result: dict) -> list[str]:
    s = result["setup"]
    lines = []
    for name, t in sorted(result["tables"].items()):
        edge, kind = name.split("/")
        row = next(r for r in t["points"] if r["point"] == t["at"])
        listed = " (listed)" if name in result.get("listed", []) else ""
        paper = row.get("paper_ps", {})
        beside = " | ".join(f"{paper[form]:.2f}" if form in paper else "-" for form in PAPER)
        lines.append(f"| {s['kit']} | {s['net']} | {edge} | {kind}{listed} | {t['worst']:.3f} | "
                     f"{t['at']} | {row['table_ps']:.2f} | {row['ngspice_ps']:.2f} | {beside} |")
    return lines


def _offset_rows(result: dict) -> list[str]:
    s = result["setup"]
    lines = []
    for name, t in sorted(result["tables"].items()):
        edge, kind = name.split("/")
        if kind not in SEARCHED:
            continue
        for r in t["points"]:
            lines.append(f"| {s['kit']} | {s['net']} | {edge} | {kind} | {r['point']} | "
                         f"{r['ngspice_offset_ps']:.1f} | {r['model_offset_ps']:.1f} | "
                         f"{r['ngspice_ps']:.2f} | {r['table_ps']:.2f} |")
    return lines


def render(all_results: list[dict], command: str, where: str = "") -> str:
    out = ["# Crosstalk delay tables against playback", ""]
    out += [
        "Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor",
        "drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on",
        "the global one) at six points that no table was built on: four grid points and two",
        "between grid points, one of them in the last interval of both axes. The judge is",
        "|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear",
        "interpolation between grid points. ngspice searches its own worst and best offsets:",
        "15 offsets over the whole overlap, then at most 8 golden-section steps.",
        "",
        f"Made by `{command}`{where} with {ngspice_version().split(' :')[0]}, then",
        "`python -m acxpi.reports.crosstalk_delay`.",
        "",
        "## Worst error per table",
        "",
        "The error is a multiple of the bound; a listed table is left out of what is written",
        "and stands on `signoff/pending`. The tables come from the fitted driver surfaces on",
        "the coupled network; beside each value at the worst point stands the paper's closed",
        "form (each driver a ramp behind its resistance on the stage-1 pi) with its matched",
        "two-pole form and with the pi's exact poles, at the same point and by the same",
        "interpolation.",
        "",
        "| kit | net | victim edge | table | worst | at | table (ps) | ngspice (ps) "
        "| paper, matched (ps) | paper, exact poles (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in all_results:
        out += _table_rows(result)
    out += ["", "## Invariants and ladder", "",
            "| kit | net | check | breaks |", "|---|---|---|---|"]
    for result in all_results:
        s = result["setup"]
        for name, breaks in sorted(result["invariants"].items()):
            text = "none" if not breaks else f"{len(breaks)}: {breaks[0]}"
            out.append(f"| {s['kit']} | {s['net']} | {name} | {text} |")
        ladder = result["ladder"]
        out.append(f"| {s['kit']} | {s['net']} | ladder {ladder['segments']} against "
                   f"{2 * ladder['segments']} segments | {100 * ladder['change']:.3f} % "
                   f"({ladder['delay_ps']:.2f} against {ladder['delay_2n_ps']:.2f} ps) |")
    out += ["", "## Offsets: ngspice's own against the model's", "",
            "Offsets are the aggressor input start less the victim input start. At a point",
            "between grid points the model's offset comes from its own search there.", "",
            "| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) "
            "| ngspice (ps) | table (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for result in all_results:
        out += _offset_rows(result)
    out += ["", "## Decks", "",
            "Wall time of each deck when ngspice ran it, on the machine and load of that run; a",
            "deck that the run named above read from the cache is marked. The hd netlist gives",
            "`inv_8` as 16 transistors and the hdll CDL as 2 with m=8, which is why an hd deck",
            "runs several times as long as its hdll twin.", "",
            "| kit | net | deck | points | wall (s) | from cache |", "|---|---|---|---|---|---|"]
    for result in all_results:
        s = result["setup"]
        for d in result["decks"]:
            out.append(f"| {s['kit']} | {s['net']} | {d['deck']} | {d['points']} | "
                       f"{d['wall_s']:.1f} | {'yes' if d['cached'] else 'no'} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.reports.crosstalk_delay")
    parser.add_argument("--root", default="build")
    parser.add_argument("--out", default="reports/crosstalk-delay.md")
    parser.add_argument("--command", default="acxpi verify ci",
                        help="the verify command whose results are reported")
    parser.add_argument("--where", default="", help="where and on what it ran, as a clause")
    args = parser.parse_args(argv)
    text = render(results(Path(args.root)), args.command, args.where and f" {args.where}")
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
