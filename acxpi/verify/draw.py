"""`acxpi verify --draw SEED`: a seeded random draw of off-grid points from every written
table, played back in the pair deck as a score for review. It is printed and never gates."""
from __future__ import annotations

import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from acxpi.coupled import noise as nz
from acxpi.coupled import tables as tab
from acxpi.spice.runner import workers
from acxpi.verify.judge import VerifyError, multiple, noise_multiple
from acxpi.verify.playback import NoisePoint, Playback, Unseen, noise_axes

PS = tab.PS
COUNT = 2           # points drawn per victim edge and per noise state
APART = 1e-3        # a drawn coordinate this close (relative) to a grid line is drawn again
TAG = "draw-"


def _coordinate(rng, axis) -> float:
    """A log-uniform value inside the axis and off its grid lines."""
    lo, hi = math.log(axis[0]), math.log(axis[-1])
    for _ in range(1000):
        value = math.exp(rng.uniform(lo, hi))
        if all(abs(value - a) > APART * a for a in axis) and axis[0] < value < axis[-1]:
            return value
    raise VerifyError(f"draw: no off-grid value on an axis of {len(axis)} points")


def grid_lines(tables: dict, edge: str) -> tuple[list[float], list[float]]:
    """Every grid line, s, of the written tables of a victim edge on each axis; the groups
    of tables keep axes of their own over the same range."""
    lines = [sorted({v for (e, _), t in tables.items() if e == edge for v in t[axis]})
             for axis in ("aggressor_slew", "victim_slew")]
    return [x / PS for x in lines[0]], [y / PS for y in lines[1]]


def draw_points(delay_axes: dict, noise_ratios: dict, seed: int, count: int = COUNT):
    """({edge: [Unseen]}, {state: [NoisePoint]}) drawn from one generator seeded with
    `seed`, edges then states in a fixed order. `delay_axes` holds {edge: (xs, ys)} in s,
    `noise_ratios` {state: (xs in s, ratios)}."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise VerifyError(f"draw: the seed must be an integer >= 0, got {seed!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise VerifyError(f"draw: count must be an integer >= 1, got {count!r}")
    rng = np.random.default_rng(seed)
    delay = {}
    for edge in sorted(delay_axes):
        xs, ys = delay_axes[edge]
        delay[edge] = [Unseen(f"d{k}", _coordinate(rng, xs), _coordinate(rng, ys), None)
                       for k in range(count)]
    noise = {}
    for state in sorted(noise_ratios):
        xs, ratios = noise_ratios[state]
        noise[state] = [NoisePoint(f"d{k}", _coordinate(rng, xs), _coordinate(rng, ratios), None)
                        for k in range(count)]
    return delay, noise


def score(tables: dict, noise: dict, points: dict, npoints: dict, spice: dict,
          noise_spice: dict) -> list[dict]:
    """One row per drawn point and table: the table's value there, ngspice's and the
    error as a multiple of the bound."""
    rows = []
    for (edge, kind), table in sorted(tables.items()):
        for p in points[edge]:
            at = (p.aggressor_slew * PS, p.victim_slew * PS)
            value = tab.lookup(table, *at)
            ngspice = spice[(edge, kind, p.name)][0]
            rows.append({"table": f"{edge}/{kind}", "point": p.name, "x": at[0], "y": at[1],
                         "value": value, "ngspice": ngspice, "unit": "ps",
                         "multiple": multiple(f"{edge}/{kind}/{p.name}", value, ngspice)})
    for state, table in sorted(noise.items()):
        for p in npoints[state]:
            at = (p.aggressor_slew * PS, p.ratio)
            value = tab.lookup(table, *at)
            ngspice = noise_spice[(state, p.name)]
            rows.append({"table": f"{state}/{nz.KIND}", "point": p.name, "x": at[0], "y": at[1],
                         "value": value, "ngspice": ngspice, "unit": "VDD",
                         "multiple": noise_multiple(f"{state}/{p.name}", value, ngspice)})
    return rows


def draw_setup(kit, corner, rc, cell, net, seed, count, root="build") -> dict:
    from acxpi.verify.run import _print, written_tables
    setup = tab.Setup.build(kit, corner, rc, cell, net, root)
    doc, tables, noise = written_tables(setup, root)
    # only the written tables are drawn from
    listed = tab.listed(setup)
    tables = {key: t for key, t in tables.items() if key not in listed}
    noise = {s: t for s, t in noise.items() if (s, nz.KIND) not in listed}
    delay_axes = {edge: grid_lines(tables, edge) for edge in tab.EDGES
                  if any(e == edge for e, _ in tables)}
    points, npoints = draw_points(delay_axes, {s: noise_axes(t) for s, t in noise.items()},
                                  seed, count)
    playback = Playback(setup, root, _print)
    spice = {}
    for edge, unseen in points.items():
        kinds = tuple(k for e, k in tables if e == edge)
        spice.update(playback.run(edges=(edge,), kinds=kinds, points={edge: unseen},
                                  tag=f"{TAG}{seed}-{edge}-"))
    noise_spice = playback.noise(npoints, tag=f"{TAG}{seed}-") if npoints else {}
    return {"setup": {"kit": setup.kit, "corner": setup.corner, "rc": setup.rc,
                      "cell": setup.cell, "net": net.name},
            "rows": score(tables, noise, points, npoints, spice, noise_spice),
            "decks": playback.decks}


def verify_draw(study, seed: int, count: int = COUNT, root="build", log=print) -> int:
    """Play back a seeded draw from every written table of the study and print the score."""
    jobs = [(k, cn, rc, c, net) for k in study.kits for c in study.cells if c in tab.BUILT
            for cn in study.corners for rc in study.rc for net in study.nets]
    if not jobs:
        log("acxpi verify --draw: no built table in this study")
        return 1
    draw_points({}, {}, seed, count)        # refuses a bad seed or count before any run
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        results = list(ex.map(draw_setup, *zip(*jobs), [seed] * len(jobs), [count] * len(jobs),
                              [root] * len(jobs)))
    rows = [(r["setup"], row) for r in results for row in r["rows"]]
    for s, row in rows:
        log(f"draw {seed} {s['kit']} {s['net']} {row['table']} {row['point']} "
            f"({row['x']:.2f} ps, {row['y']:.4g}): table {row['value']:.4f}, ngspice "
            f"{row['ngspice']:.4f} {row['unit']}, {row['multiple']:.2f}x")
    multiples = sorted(row["multiple"] for _, row in rows)
    inside = sum(m <= 1 for m in multiples)
    path = Path(root) / "verify-draw" / f"{seed}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"seed": seed, "count": count, "results": results}, indent=1) + "\n")
    log(f"wrote {path}")
    log(f"acxpi verify --draw {seed}: score {inside} of {len(multiples)} drawn points within the "
        f"bound, median {multiples[len(multiples) // 2]:.2f}x, worst {multiples[-1]:.2f}x "
        f"(a score for review, not a gate)")
    return 0
