"""`acxpi verify`: play back every written table of a study and apply the list rules."""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from acxpi.coupled import tables as tab
from acxpi.kit import catalogue
from acxpi.pending import pending_keys
from acxpi.spice.runner import workers
from acxpi.verify.dense import dense_check
from acxpi.verify.judge import VerifyError, list_faults
from acxpi.verify.playback import LADDER_SHARE, Playback, judge_setup, table_axes, unseen_points

TABLE = f"{tab.LIST_PREFIX}:"
INVARIANT = "acxpi:invariant:"
LADDER = "acxpi:verify:ladder/"
DENSE = "acxpi:dense:"


def _print(line):
    print(line, flush=True)


def written_tables(setup: tab.Setup, root) -> tuple[dict, dict]:
    """The written document and {(edge, kind): table} with the listed tables recomputed
    (they are not written, but playback still judges them)."""
    path = tab.table_path(root, setup.kit, setup.corner, setup.rc, setup.cell, setup.net.name)
    try:
        doc = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise VerifyError(f"{path}: no readable table ({exc}); run `acxpi run` first") from None
    out = tab.listed(setup)
    tables = {}
    for edge in tab.EDGES:
        for kind in tab.KINDS:
            if (edge, kind) in out:
                continue
            tables[(edge, kind)] = tab.read_table(doc, edge, kind)
    if out:
        again = tab.compute(setup, sorted({k for _, k in out}), sorted({e for e, _ in out}))
        for edge, kind in out:
            t = again[edge][kind]
            tables[(edge, kind)] = {"aggressor_slew": t["aggressor_slew"],
                                    "victim_slew": t["victim_slew"],
                                    "values": t["values"], "offsets": t["offsets"],
                                    "paper": {form: t["paper"][form]["values"]
                                              for form in tab.PAPER_FORMS}}
    return doc, tables


def verify_setup(kit, corner, rc, cell, net, root="build", log=_print, dense=False) -> dict:
    setup = tab.Setup.build(kit, corner, rc, cell, net, root)
    doc, tables = written_tables(setup, root)
    axes = {edge: table_axes(tables, edge) for edge in tab.EDGES}
    playback = Playback(setup, root, log)
    spice = playback.run(points={edge: unseen_points(*axes[edge]) for edge in tab.EDGES})
    result = judge_setup(setup, tables, spice)
    result["ladder"] = playback.ladder()
    if dense:
        result["dense"] = dense_check(playback, axes, spice)
    result["decks"] = playback.decks
    result["listed"] = sorted(f"{e}/{k}" for e, k in tab.listed(setup))
    result["setup"] = {"kit": setup.kit, "corner": setup.corner, "rc": setup.rc,
                       "cell": setup.cell, "net": net.name}
    path = Path(root) / "verify" / setup.kit / setup.corner / rc / setup.cell / f"{net.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    log(f"wrote {path}")
    return result


def misses(result: dict) -> tuple[dict[str, str], set[str]]:
    """(miss key -> why, every key judged) of one setup's result."""
    s = result["setup"]
    base = "/".join([s["kit"], s["corner"], s["rc"], s["cell"], s["net"]])
    found, judged = {}, set()
    for name, t in result["tables"].items():
        key = f"{TABLE}{base}/{name}"
        judged.add(key)
        if t["worst"] > 1:
            row = next(r for r in t["points"] if r["point"] == t["at"])
            found[key] = (f"worst {t['worst']:.2f}x at {t['at']} (table {row['table_ps']:.2f} ps, "
                          f"ngspice {row['ngspice_ps']:.2f} ps)")
    for name, breaks in result["invariants"].items():
        key = f"{INVARIANT}{base}/{name}"
        judged.add(key)
        if breaks:
            found[key] = (f"{len(breaks)} break{'s' if len(breaks) > 1 else ''}, "
                          f"first {breaks[0]}")
    key = f"{LADDER}{base}"
    judged.add(key)
    ladder = result["ladder"]
    if not ladder["change"] < LADDER_SHARE:
        found[key] = (f"{2 * ladder['segments']} segments move the point by "
                      f"{100 * ladder['change']:.2f} %")
    for record in result.get("dense", []):
        key = f"{DENSE}{base}/{record['edge']}/{record['kind']}"
        if key in judged:
            raise VerifyError(f"{key}: judged twice")
        if not isinstance(record["miss"], bool):
            raise VerifyError(f"{key}: no verdict ({record['miss']!r})")
        judged.add(key)
        if record["miss"]:
            found[key] = (f"dense {record['dense_ps']:.2f} ps at offset "
                          f"{record['dense_offset_ps']:.1f} ps beats the search's "
                          f"{record['search_ps']:.2f} ps at {record['search_offset_ps']:.1f} ps "
                          f"by {record['gain_ps']:.2f} ps (margin {record['margin_ps']:.2f} ps) "
                          f"at {record['point']}")
    return found, judged


def dense_line(record: dict) -> str:
    return (f"{record['kit']} {record['net']} dense {record['edge']}/{record['kind']} at "
            f"{record['point']}: search {record['search_ps']:.2f} ps at "
            f"{record['search_offset_ps']:.1f} ps, dense {record['dense_ps']:.2f} ps at "
            f"{record['dense_offset_ps']:.1f} ps, gain {record['gain_ps']:.2f} ps against "
            f"{record['margin_ps']:.2f} ps: {'miss' if record['miss'] else 'ok'}")


def verify_study(study, root="build", log=_print, dense=False) -> int:
    if dense and Path(study.path).resolve() == catalogue.data_path("studies", "ci.toml").resolve():
        raise VerifyError("the dense check runs in the full study, outside CI, never with the "
                          "ci study")
    jobs = [(k, cn, rc, c, net) for k in study.kits for c in study.cells if c in tab.BUILT
            for cn in study.corners for rc in study.rc for net in study.nets]
    if not jobs:
        log("acxpi verify: no built table in this study")
        return 1
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        results = list(ex.map(verify_setup, *zip(*jobs), [root] * len(jobs), [_print] * len(jobs),
                              [dense] * len(jobs)))

    rows = pending_keys()
    found, judged = {}, set()
    for result in results:
        f, j = misses(result)
        found.update(f)
        judged |= j
        s = result["setup"]
        for name, t in result["tables"].items():
            log(f"{s['kit']} {s['net']} {name}: worst {t['worst']:.2f}x at {t['at']}")
        for record in result.get("dense", []):
            log(dense_line(record))
    faults = list_faults(found, rows, judged)
    for key, why in sorted(found.items()):
        log(f"miss {key}: {why}" + ("" if key in rows else " (no row)"))
    for fault in faults:
        log(f"FAIL {fault}")
    log(f"acxpi verify: {len(judged)} items judged, {len(found)} misses, "
        f"{len(faults)} list faults: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0
