"""Writes the form study's sweeps of inv_8 A->Y, both edges, in each sky130 kit at
tt_025C_1v80, through acxpi's drive deck and its cache, measurements only.

    python tests/cases/make_sweeps.py [--sweep 7x7|grid] [--root build]

7x7: 7 input slews x 7 loads, one deck per kit, tests/cases/sweeps/<kit>__inv_8.json.
grid: 15 input slews geometric from 10 ps to 1.5 ns x 18 loads geometric from 0.5 fF to
433 fF, and the 14 x 17 geometric middles of its cells, over DECKS decks per kit,
tests/cases/sweeps/<kit>__inv_8_grid.json.
"""
import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from acxpi.driver.measure import Point, run_drive
from acxpi.spice.runner import ngspice_version

SLEWS_PS = [10, 30, 80, 200, 500, 1000, 1500]
LOADS_FF = [1, 4, 15, 50, 150, 400, 1000]
# hd inv_8's load axis ends at 433 fF and hdll's at 436 fF, so the grid is inside both
GRID_SLEWS_PS = (10, 1500, 15)
GRID_LOADS_FF = (0.5, 433, 18)
DECKS = 4           # grid decks per kit
PARALLEL = 3        # ngspice runs at once
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
CELL, CORNER = "inv_8", "tt_025C_1v80"
HERE = Path(__file__).resolve().parent / "sweeps"
FILES = {"7x7": f"{CELL}.json", "grid": f"{CELL}_grid.json"}


def geometric(start, end, count):
    return [float(f"{start * (end / start) ** (i / (count - 1)):.6g}") for i in range(count)]


def middles(values):
    return [float(f"{math.sqrt(a * b):.6g}") for a, b in zip(values, values[1:])]


def square_points():
    return [Point(f"s{s}_c{c}", s * 1e-12, c * 1e-15) for s in SLEWS_PS for c in LOADS_FF]


def grid_points():
    """The grid's nodes, then its cells' middles, in ps and fF."""
    slews, loads = geometric(*GRID_SLEWS_PS), geometric(*GRID_LOADS_FF)
    pairs = [(s, c) for s in slews for c in loads]
    pairs += [(s, c) for s in middles(slews) for c in middles(loads)]
    return [Point(f"g{i:03d}", s * 1e-12, c * 1e-15) for i, (s, c) in enumerate(pairs)]


def measure(kit, points, root):
    return run_drive(kit, CELL, CORNER, points, waves=False, pincap=False, root=root)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--sweep", choices=sorted(FILES), default="7x7")
    ap.add_argument("--root", default="build")
    a = ap.parse_args()
    points = square_points() if a.sweep == "7x7" else grid_points()
    decks = 1 if a.sweep == "7x7" else DECKS
    parts = [points[i::decks] for i in range(decks)]
    jobs = [(k, part) for k in KITS for part in parts]
    with ThreadPoolExecutor(min(PARALLEL, len(jobs))) as ex:
        results = list(ex.map(lambda job: measure(*job, a.root), jobs))
    HERE.mkdir(parents=True, exist_ok=True)
    for k in KITS:
        found = {}
        for (kit, _), m in zip(jobs, results):
            if kit == k:
                found.update(m["points"])
                arc = f"{m['input']}->{m['output']}"
        rows = []
        for p in points:
            e = found[p.name]["edges"]
            rows.append({"slew_ps": round(p.slew * 1e12, 6), "load_ff": round(p.load * 1e15, 6),
                         **{f"{name.split()[-1]}_{q}_ps": round(v[q] * 1e12, 4)
                            for name, v in e.items() for q in ("delay", "slew")}})
        out = {"generator": "tests/cases/make_sweeps.py (acxpi drive deck, measurements only)",
               "kit": k, "cell": CELL, "corner": CORNER, "arc": arc,
               "ngspice": ngspice_version(),
               "definitions": "delay: input 50 % to output 50 %; slew: output 20-80 %; "
                              "input: straight rail-to-rail ramp lasting slew/0.6",
               "points": rows}
        if a.sweep == "grid":
            out["grid"] = {"slews_ps": geometric(*GRID_SLEWS_PS),
                           "loads_ff": geometric(*GRID_LOADS_FF),
                           "points": "every slew with every load, then every middle slew "
                                     "with every middle load (geometric middles)"}
        path = HERE / f"{k}__{FILES[a.sweep]}"
        path.write_text(json.dumps(out, indent=1) + "\n")
        print(f"wrote {path}: {len(rows)} points")


if __name__ == "__main__":
    main()
