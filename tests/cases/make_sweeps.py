"""Writes the form study's sweeps: 7 input slews x 7 loads of inv_8 A->Y, both edges,
in each sky130 kit at tt_025C_1v80, one drive deck per kit (acxpi's drive.sp through its
cache), measurements only. Output: tests/cases/sweeps/<kit>__inv_8.json.

    python tests/cases/make_sweeps.py [--root build]
"""
import argparse
import json
from pathlib import Path

from acxpi.driver.measure import Point, run_drive
from acxpi.spice.runner import ngspice_version

SLEWS_PS = [10, 30, 80, 200, 500, 1000, 1500]
LOADS_FF = [1, 4, 15, 50, 150, 400, 1000]
KITS = ["sky130_fd_sc_hdll", "sky130_fd_sc_hd"]
CELL, CORNER = "inv_8", "tt_025C_1v80"
HERE = Path(__file__).resolve().parent / "sweeps"


def points():
    return [Point(f"s{s}_c{c}", s * 1e-12, c * 1e-15) for s in SLEWS_PS for c in LOADS_FF]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default="build")
    a = ap.parse_args()
    jobs = [dict(kit=k, cell=CELL, corner=CORNER, points=points(), waves=False,
                 pincap=False, root=a.root) for k in KITS]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(len(jobs)) as ex:
        results = list(ex.map(lambda j: run_drive(**j), jobs))
    HERE.mkdir(parents=True, exist_ok=True)
    for k, m in zip(KITS, results):
        rows = []
        for p in points():
            e = m["points"][p.name]["edges"]
            rows.append({"slew_ps": round(p.slew * 1e12, 6), "load_ff": round(p.load * 1e15, 6),
                         **{f"{arc.split()[-1]}_{q}_ps": round(v[q] * 1e12, 4)
                            for arc, v in e.items() for q in ("delay", "slew")}})
        out = {"generator": "tests/cases/make_sweeps.py (acxpi drive deck, measurements only)",
               "kit": k, "cell": CELL, "corner": CORNER, "arc": f"{m['input']}->{m['output']}",
               "ngspice": ngspice_version(),
               "definitions": "delay: input 50 % to output 50 %; slew: output 20-80 %; "
                              "input: straight rail-to-rail ramp lasting slew/0.6",
               "points": rows}
        (HERE / f"{k}__{CELL}.json").write_text(json.dumps(out, indent=1) + "\n")
        print(f"wrote {HERE / f'{k}__{CELL}.json'}: {len(rows)} points")


if __name__ == "__main__":
    main()
