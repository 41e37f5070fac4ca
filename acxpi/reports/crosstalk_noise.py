from __future__ import annotations

import argparse
import json
import math
from pathlib import Path

from acxpi.coupled.noise import KIND, PAPER_FORMS, STATES
from acxpi.verify.judge import NOISE, worst
from acxpi.verify.playback import BETWEEN, NOISE_GRID

POINTS = len(NOISE_GRID) + len(BETWEEN)
SAME = 1e-9         # a stored error or multiple must agree with its recomputation to this
SETUP = ("kit", "corner", "rc", "cell", "net")
NUMBERS = ("aggressor_slew_ps", "ratio", "table_vdd", "ngspice_vdd", "error_vdd", "multiple")
RUN = ("command", "study", "date", "commit", "simulator")


def _number(where: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SystemExit(f"{where}: missing or garbled ({value!r})")
    return float(value)


def _base(setup: dict) -> str:
    return "/".join(setup[k] for k in SETUP)


# READING THE RESULTS

def rows(where: str, table) -> list[dict]:
    """The checked rows of one noise table, each with its error recomputed."""
    points = table.get("points") if isinstance(table, dict) else None
    if not isinstance(points, list) or len(points) != POINTS:
        count = len(points) if isinstance(points, list) else "no"
        raise SystemExit(f"{where}: {count} points, not {POINTS}")
    found = []
    for row in points:
        if not isinstance(row, dict) or not isinstance(row.get("point"), str):
            raise SystemExit(f"{where}: a point without a name ({row!r})")
        at = f"{where} at {row['point']}"
        if any(r["point"] == row["point"] for r in found):
            raise SystemExit(f"{at}: the point appears twice")
        values = {key: _number(f"{at}: {key}", row.get(key)) for key in NUMBERS}
        paper = row.get("paper_vdd")
        if not isinstance(paper, dict):
            raise SystemExit(f"{at}: paper_vdd missing or garbled ({paper!r})")
        values["paper"] = {form: _number(f"{at}: paper_vdd {form}", paper.get(form))
                           for form in PAPER_FORMS}
        error = values["table_vdd"] - values["ngspice_vdd"]
        if abs(error - values["error_vdd"]) > SAME \
                or abs(abs(error) / NOISE - values["multiple"]) > SAME:
            raise SystemExit(f"{at}: error_vdd {values['error_vdd']!r} or multiple "
                             f"{values['multiple']!r} disagrees with table - ngspice ({error!r})")
        found.append({"point": row["point"], "error": error, **values})
    return found


def summary(where: str, table) -> dict:
    """{"rows", "worst": row, "paper": {form: row}}: the table's worst point by
    |table - ngspice| and each paper form's own worst point by |paper - ngspice|."""
    found = rows(where, table)
    named = {r["point"]: r for r in found}
    at, top = worst([(r["point"], abs(r["error"]) / NOISE) for r in found])
    stored = table.get("worst")
    if table.get("at") != at or isinstance(stored, bool) or not isinstance(stored, (int, float)) \
            or not abs(stored - top) <= SAME:
        raise SystemExit(f"{where}: the result names its worst as {stored!r} at "
                         f"{table.get('at')!r}, its rows give {top!r} at {at}")
    paper = {}
    for form in PAPER_FORMS:
        point, _ = worst([(r["point"], abs(r["paper"][form] - r["ngspice_vdd"])) for r in found])
        paper[form] = named[point]
    return {"rows": found, "worst": named[at], "paper": paper}


def _deck(where: str, result: dict) -> dict:
    """{"deck", "hash"} of the setup's noise deck: the one played back, or the one the
    committed report's entries name."""
    if result["played"]:
        decks = result.get("decks")
        if not isinstance(decks, list):
            raise SystemExit(f"{where}: no deck list")
        noise = [d for d in decks if isinstance(d, dict) and str(d.get("deck")).endswith("-noise")]
        if len(noise) != 1 or not isinstance(noise[0].get("hash"), str):
            raise SystemExit(f"{where}: {len(noise)} noise decks with a hash, not one")
        return {"deck": noise[0]["deck"], "hash": noise[0]["hash"]}
    entries = result.get("entries")
    named = set()
    for state in STATES:
        entry = entries.get(f"{_base(result['setup'])}/{state}/{KIND}") \
            if isinstance(entries, dict) else None
        if not isinstance(entry, dict) or not isinstance(entry.get("deck"), str) \
                or not isinstance(entry.get("deck_hash"), str):
            raise SystemExit(f"{where}: no noise deck entry for {state}/{KIND}")
        named.add((entry["deck"], entry["deck_hash"]))
    if len(named) != 1:
        raise SystemExit(f"{where}: the noise entries name {len(named)} decks, not one")
    deck, digest = named.pop()
    return {"deck": deck, "hash": digest}


def _invariants(where: str, result: dict) -> dict:
    found = result.get("invariants")
    out = {}
    for state in STATES:
        for what in ("table", "playback"):
            breaks = found.get(f"{state}/{what}") if isinstance(found, dict) else None
            if not isinstance(breaks, list):
                raise SystemExit(f"{where}: no {state}/{what} invariant record")
            out[(state, what)] = breaks
    return out


def read(root: Path) -> list[dict]:
    paths = sorted((root / "verify").glob("*/*/*/*/*.json"))
    if not paths:
        raise SystemExit(f"no verify results under {root / 'verify'}; run `acxpi verify` first")
    setups = []
    for path in paths:
        try:
            result = json.loads(path.read_text())
        except (OSError, ValueError) as exc:
            raise SystemExit(f"{path}: no readable result ({exc})") from None
        setup = result.get("setup") if isinstance(result, dict) else None
        if not isinstance(setup, dict) or not all(isinstance(setup.get(k), str) for k in SETUP):
            raise SystemExit(f"{path}: no setup record")
        if not isinstance(result.get("played"), bool):
            raise SystemExit(f"{path}: played missing or garbled ({result.get('played')!r})")
        tables = result.get("tables")
        states = {}
        for state in STATES:
            name = f"{state}/{KIND}"
            if not isinstance(tables, dict) or name not in tables:
                raise SystemExit(f"{path}: no {name} table; the result predates the noise "
                                 f"playback, run `acxpi verify` again")
            states[state] = summary(f"{path}: {name}", tables[name])
        listed = result.get("listed", [])
        stale = [line for line in result.get("stale", []) if f"/{KIND}:" in str(line)]
        setups.append({"setup": setup, "played": result["played"], "states": states,
                       "deck": _deck(str(path), result),
                       "invariants": _invariants(str(path), result),
                       "listed": {s for s in STATES if f"{s}/{KIND}" in listed},
                       "stale": stale})
    return sorted(setups, key=lambda s: tuple(s["setup"][k] for k in ("kit", "net", "corner",
                                                                          "rc", "cell")))


def run_record(path, setups: list[dict]) -> str:
    """The sentence naming the full-study run, if its entries carry the same noise decks."""
    if path is None:
        return "No run record was given, so the date, commit and simulator are not named here."
    try:
        data = json.loads(Path(path).read_text())
        run = data["run"]
        if not all(isinstance(run.get(k), str) for k in RUN):
            raise ValueError("the run block lacks a field")
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        return (f"No run record could be read from {path} ({exc}), so the date, commit and "
                f"simulator are not named here.")
    tables = data.get("tables") if isinstance(data.get("tables"), dict) else {}
    keys = [(f"{_base(s['setup'])}/{state}/{KIND}", s["deck"]["hash"])
            for s in setups for state in STATES]
    differ = sum(1 for key, digest in keys
                 if not isinstance(tables.get(key), dict) or tables[key].get("deck_hash") != digest)
    if differ:
        return (f"{path} holds a run of `{run['command']}` on {run['date']}, but for {differ} of "
                f"the {len(keys)} noise tables below its entry is missing or names another deck, "
                f"so that run is not named as the source of these values.")
    return (f"The noise decks below carry the hashes of the entries in {path}, which "
            f"`{run['command']}` wrote on {run['date']} at commit {run['commit']} (study "
            f"{run['study']}) with {run['simulator']}.")


# WRITING THE NOTE

def _signed(value: float) -> str:
    return f"{value:+.4f}"


def render(setups: list[dict], record: str, root: str = "build") -> str:
    combos = sorted({(s["setup"]["cell"], s["setup"]["corner"], s["setup"]["rc"]) for s in setups})

    def net(s: dict) -> str:
        if len(combos) == 1:
            return s["setup"]["net"]
        setup = s["setup"]
        return f"{setup['net']} ({setup['cell']}, {setup['corner']}, {setup['rc']})"

    def name(s: dict) -> str:
        return f"{s['setup']['kit']} {net(s)}"

    if len(combos) == 1:
        cell, corner, rc = combos[0]
        scope = f"of `{cell}` at {corner} with the {rc} RC"
    else:
        scope = "of every cell, corner and RC named below"
    out = ["# Crosstalk noise tables against playback", ""]
    out += [
        f"Every peak-noise table {scope} is judged against ngspice in `pair.sp`",
        f"at {POINTS} points on which no table was built: four grid points (two corners, and two",
        "inside points that share an aggressor slew) and two points between grid points, one",
        "of them in the last interval of both axes. The victim is held low under a rising",
        "aggressor or held high under a falling one, and the peak is its far end's largest",
        "excursion off its rest level, as a share of VDD. The judge is |table - ngspice| <=",
        f"{NOISE:g} VDD, with the table's own bilinear interpolation between grid points.",
        "",
        f"{record} This note was made from the results under {root}/verify by",
        "`python -m acxpi.reports.crosstalk_noise`.",
        "",
    ]
    played = [name(s) for s in setups if s["played"]]
    judged = [name(s) for s in setups if not s["played"]]
    if played and judged:
        out += [f"Played back afresh: {', '.join(played)}. Judged against the ngspice values of",
                f"the committed full-study report: {', '.join(judged)}.", ""]
    elif played:
        out += ["Every setup was played back afresh.", ""]
    else:
        out += ["No setup was played back afresh; every one was judged against the ngspice",
                "values of the committed full-study report.", ""]
    stale = [line for s in setups for line in s["stale"]]
    if stale:
        out += ["The committed report's entries were stale for these tables:", ""]
        out += [f"- {line}" for line in stale] + [""]

    out += ["## Worst error per table", "",
            "The error is table - ngspice, in VDD, at the point where its magnitude is largest,",
            f"and the multiple is that magnitude over {NOISE:g} VDD. A listed table is left out of",
            "what is written and stands on `signoff/pending`. The last three columns give the",
            "paper's closed form's error (paper - ngspice) at the same point: with its truncation",
            "at the second moment as written, with the matched two-pole form and with the pi's",
            "exact poles. The paper's columns are there for comparison and never pass or fail a",
            "table.", "",
            "| kit | net | victim | worst error (VDD) | x bound | at | aggressor (ps) | Cc/Cg "
            "| table (VDD) | ngspice (VDD) | truncated (VDD) | matched (VDD) | exact (VDD) |",
            "|---|---|---|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|"]
    for s in setups:
        for state in STATES:
            row = s["states"][state]["worst"]
            paper = " | ".join(_signed(row["paper"][form] - row["ngspice_vdd"])
                               for form in PAPER_FORMS)
            listed = " (listed)" if state in s["listed"] else ""
            out.append(f"| {s['setup']['kit']} | {net(s)} | {state}{listed} | "
                       f"{_signed(row['error'])} | {abs(row['error']) / NOISE:.2f} | "
                       f"{row['point']} | {row['aggressor_slew_ps']:g} | {row['ratio']:g} | "
                       f"{row['table_vdd']:.4f} | {row['ngspice_vdd']:.4f} | {paper} |")

    out += ["", "## The paper's closed form over the points", "",
            f"Each form's largest |paper - ngspice| over the {POINTS} points, signed, in VDD, with",
            "its point (aggressor slew in ps, Cc/Cg).", "",
            "| kit | net | victim | truncated | matched | exact |",
            "|---|---|---|---|---|---|"]
    for s in setups:
        for state in STATES:
            cells = []
            for form in PAPER_FORMS:
                row = s["states"][state]["paper"][form]
                cells.append(f"{_signed(row['paper'][form] - row['ngspice_vdd'])} at "
                             f"{row['point']} ({row['aggressor_slew_ps']:g}, {row['ratio']:g})")
            out.append(f"| {s['setup']['kit']} | {net(s)} | {state} | {' | '.join(cells)} |")

    out += ["", "## Invariant", "",
            f"Peak noise must not fall by more than {NOISE:g} VDD from one Cc/Cg to the next, on",
            "the written table at every aggressor slew and on the played-back grid points that",
            "share an aggressor slew.", "",
            "| kit | net | victim | table breaks | playback breaks |", "|---|---|---|---|---|"]
    for s in setups:
        for state in STATES:
            text = []
            for what in ("table", "playback"):
                breaks = s["invariants"][(state, what)]
                text.append("none" if not breaks else f"{len(breaks)}, first {breaks[0]}")
            out.append(f"| {s['setup']['kit']} | {net(s)} | {state} | {' | '.join(text)} |")

    out += ["", "## Decks", "",
            "| kit | net | deck | hash | ngspice values |", "|---|---|---|---|---|"]
    for s in setups:
        source = "played back" if s["played"] else "committed report"
        out.append(f"| {s['setup']['kit']} | {net(s)} | {s['deck']['deck']} | "
                   f"`{s['deck']['hash']}` | {source} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.reports.crosstalk_noise")
    parser.add_argument("--root", default="build")
    parser.add_argument("--out", default="reports/crosstalk-noise.md")
    parser.add_argument("--run", default="reports/verify-full.json",
                        help="the full-study report whose run block is named")
    args = parser.parse_args(argv)
    setups = read(Path(args.root))
    text = render(setups, run_record(args.run, setups), args.root)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
