"""reports/crosstalk-delay.md from the results that `acxpi verify` wrote under build/verify/."""
from __future__ import annotations

import argparse
import json
from pathlib import Path

from acxpi.coupled import tables as tab
from acxpi.coupled.noise import KIND as NOISE_KIND
from acxpi.coupled.search import EXTREMES, MODEL_SWEEP, SPICE_SWEEP, STEPS
from acxpi.spice.runner import ngspice_version

SEARCHED = ("delay_same", "delay_opposite")
PAPER = ("matched", "exact")


def results(root: Path) -> list[dict]:
    found = sorted((root / "verify").glob("*/*/*/*/*.json"))
    if not found:
        raise SystemExit(f"no verify results under {root / 'verify'}; run `acxpi verify` first")
    return [json.loads(p.read_text()) for p in found]


def table_documents(root: Path, all_results: list[dict]) -> list[dict]:
    docs = []
    for result in all_results:
        s = result["setup"]
        path = root / "tables" / s["kit"] / s["corner"] / s["rc"] / s["cell"] / f"{s['net']}.json"
        try:
            docs.append(json.loads(path.read_text()))
        except (OSError, ValueError) as exc:
            raise SystemExit(f"{path}: no readable table document ({exc})") from None
    return docs


def _grid_rows(doc: dict) -> list[str]:
    lines = []
    for edge, groups in doc["refinement"].items():
        for group, record in groups.items():
            rows = ", ".join(f"{r['slew_ps']:g} ({r['ratio']:.1f}, {r['table']})"
                             for r in record["rows_added"]) or "none"
            columns = ", ".join(f"{r['slew_ps']:g} ({r['ratio']:.1f}, {r['table']})"
                                for r in record["columns_added"]) or "none"
            left = record["left_over_share"]
            tables = ", ".join(sorted({e["table"] for e in left})) or "none"
            spent = ", ".join(record["count_spent"]) or "neither"
            lines.append(f"| {doc['kit']} | {doc['net']['name']} | {edge} | {group} | {rows} | "
                         f"{columns} | {spent} | {len(left)} ({tables}) |")
    return lines


def _zero_ramp_lines(docs: list[dict]) -> list[str]:
    lines = []
    for doc in docs:
        ramps = doc["paper"].get("zero_length_ramps")
        if ramps is None:
            raise SystemExit(f"{doc['kit']} {doc['net']['name']}: the table document has no "
                             f"zero-length ramp record")
        for edge in sorted({z["edge"] for z in ramps}):
            chosen = [z for z in ramps if z["edge"] == edge]
            slews = ", ".join(f"{z['slew_ps']:g}" for z in chosen)
            lines.append(f"- {doc['kit']} {doc['net']['name']}, {edge}: input {slews} ps, the "
                         f"driver's own 20-80 % {min(z['asked_ps'] for z in chosen):.2f} to "
                         f"{max(z['asked_ps'] for z in chosen):.2f} ps against a step's "
                         f"{min(z['step_ps'] for z in chosen):.2f} to "
                         f"{max(z['step_ps'] for z in chosen):.2f} ps.")
    return lines or ["- none at the table slews."]


def _limit_lines(docs: list[dict]) -> list[str]:
    rows, past = [], []
    for doc in docs:
        where = f"{doc['kit']} {doc['cell']} {doc['net']['name']}"
        limit = doc.get("drive_limit")
        if (not isinstance(limit, dict)
                or not {"net_load_fF", "max_capacitance_fF", "past_max_capacitance"} <= set(limit)
                or not isinstance(limit["past_max_capacitance"], bool)):
            raise SystemExit(f"{where}: the table document has no drive limit record")
        mark = "past" if limit["past_max_capacitance"] else "within"
        rows.append(f"| {doc['kit']} | {doc['cell']} | {doc['net']['name']} | "
                    f"{limit['net_load_fF']:.2f} | {limit['max_capacitance_fF']:.2f} | {mark} |")
        if limit["past_max_capacitance"]:
            past.append(where)
    return rows + ["", f"Pairs whose net passes the driver's max_capacitance: "
                       f"{', '.join(past) or 'none'}."]


def _dense_rows(all_results: list[dict]) -> list[str]:
    lines = []
    for result in all_results:
        for d in result.get("dense", []):
            lines.append(f"| {d['kit']} | {d['net']} | {d['edge']} | {d['kind']} | {d['point']} | "
                         f"{d['search_ps']:.2f} at {d['search_offset_ps']:.1f} | "
                         f"{d['dense_ps']:.2f} at {d['dense_offset_ps']:.1f} | "
                         f"{d['gain_ps']:.2f} | {d['margin_ps']:.2f} | "
                         f"{'miss' if d['miss'] else 'ok'} |")
    return lines


def _table_rows(result: dict) -> list[str]:
    s = result["setup"]
    lines = []
    for name, t in sorted(result["tables"].items()):
        edge, kind = name.split("/")
        if kind == NOISE_KIND:      # reports/crosstalk-noise.md
            continue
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


def render(all_results: list[dict], command: str, where: str = "", docs=()) -> str:
    out = ["# Crosstalk delay tables against playback", ""]
    out += [
        "Every written victim delay table of `inv_8` is played back in `pair.sp` (transistor",
        "drivers and receivers of the kit, RC ladders of 20 segments on the local net and 50 on",
        "the global one) at six points that no table was built on: four grid points and two",
        "between grid points, one of them in the last interval of both axes; and at the",
        "table's named points of `acxpi/data/points.toml`, if any. The judge is",
        "|table - ngspice| <= max(5 % of ngspice, 2 ps), with the table's own bilinear",
        "interpolation between grid points. ngspice searches its own worst and best offsets:",
        f"{SPICE_SWEEP} offsets over the whole overlap, then at most {STEPS} golden-section steps",
        f"around each of up to {EXTREMES} local extremes within max(5 % of the best, 2 ps) of the",
        f"best. The tables' form runs the same search on {MODEL_SWEEP} offsets.",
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
    out += ["", "## Grid", "",
            "Each victim edge's tables take axes per group: the quiet, best and worst delays",
            "share theirs (over_offset), and the two zero-offset tables theirs (zero_offset). A",
            "group's axes gain a row or column at an interval's middle where the model there",
            "differs from the tables' bilinear value by more than 0.2 of the bound, the worst",
            f"first, at most {tab.REFINE_LIMIT['over_offset']} each way for over_offset and "
            f"{tab.REFINE_LIMIT['zero_offset']} for zero_offset; the unseen",
            "points follow each table's axes. Each entry gives the added slew in ps, the ratio",
            "of the difference to the bound, and the table that called for it. Once a count is",
            "spent, every interval of the final axes is checked again; the last column counts",
            "the intervals still over the share and names their tables, each of which misses.",
            "",
            "| kit | net | victim edge | group | rows added | columns added | count spent | "
            "left over |",
            "|---|---|---|---|---|---|---|---|"]
    for doc in docs:
        out += _grid_rows(doc)
    out += ["", "## Net load against max_capacitance", "",
            "Each pair's net load on its driver is the wire's cg + cc and the receiver's",
            "measured pin capacitance, as Liberty's total_output_net_capacitance counts it. The",
            "cell's max_capacitance is its load axis end, set by a rule before the drive deck",
            "runs, not measured. A pair past it is marked in its table document under",
            "`drive_limit`.", "",
            "| kit | cell | net | net load (fF) | max_capacitance (fF) | load |",
            "|---|---|---|---|---|---|"]
    out += _limit_lines(docs)
    out += ["", "## The closed form's zero-length ramps", "",
            "Where even a step behind R_d Ceff is slower than the driver's own output 20-80 %,",
            "the paper's Thevenin source takes a step; each table document lists these under",
            "`paper.zero_length_ramps`.", ""]
    out += _zero_ramp_lines(docs)
    dense = _dense_rows(all_results)
    out += ["", "## Dense check of the search", ""]
    if dense:
        out += ["At one point per victim edge and searched table (the between point in the last",
                "interval of both axes), 121 offsets in ngspice, refined the same way, against",
                "the search's extreme there. A miss is a dense extreme better than the search's",
                "by more than max(1 % of it, 1 ps); a worse one never is.", "",
                "| kit | net | victim edge | table | point | search (ps at ps) | dense (ps at ps) "
                "| gain (ps) | margin (ps) | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
        out += dense
    else:
        out += ["The run named above did not include the dense check (`acxpi verify --dense`)."]
    out += ["", "## Offsets: ngspice's own against the model's", "",
            "Offsets are the aggressor input start less the victim input start. At a point",
            "between grid points the model's offset comes from its own search there.", "",
            "| kit | net | victim edge | table | point | ngspice offset (ps) | model offset (ps) "
            "| ngspice (ps) | table (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for result in all_results:
        out += _offset_rows(result)
    out += ["", "## Decks", "",
            "Wall time of each deck when ngspice ran it, on the machine and load of that run; a",
            "deck that the run named above read from the cache is marked. Parallel devices of",
            "a cell are merged into one with `m`, so the hd `inv_8` runs as 2 devices like its",
            "hdll twin.", "",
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
    found = results(Path(args.root))
    text = render(found, args.command, args.where and f" {args.where}",
                  table_documents(Path(args.root), found))
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
