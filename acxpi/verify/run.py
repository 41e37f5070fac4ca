"""`acxpi verify`: play back the written tables of a study, or judge them against the
committed full-study report, and apply the list rules."""
from __future__ import annotations

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from acxpi.coupled import noise as nz
from acxpi.coupled import tables as tab
from acxpi.kit import catalogue
from acxpi.pending import pending_keys
from acxpi.spice.runner import workers
from acxpi.driver.stage import BUILT
from acxpi.verify import full, liberty_point, named as named_points
from acxpi.verify.dense import dense_check
from acxpi.verify.judge import VerifyError, list_faults
from acxpi.verify.playback import (LADDER_SHARE, Playback, judge_noise, judge_setup, noise_axes,
                                   noise_points, own_axes, unseen_points)

TABLE = f"{tab.LIST_PREFIX}:"
INVARIANT = "acxpi:invariant:"
LADDER = "acxpi:verify:ladder/"
DENSE = "acxpi:dense:"


def _print(line):
    print(line, flush=True)


def written_tables(setup: tab.Setup, root) -> tuple[dict, dict, dict]:
    """The written document, {(edge, kind): delay table} and {state: noise table}, with the
    listed tables recomputed (they are not written, but playback still judges them)."""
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
    delay_out = {(e, k) for e, k in out if k != nz.KIND}
    if delay_out:
        again = tab.compute(setup, sorted({k for _, k in delay_out}), sorted({e for e, _ in delay_out}))
        for edge, kind in delay_out:
            t = again[edge][kind]
            tables[(edge, kind)] = {"aggressor_slew": t["aggressor_slew"],
                                    "victim_slew": t["victim_slew"],
                                    "values": t["values"], "offsets": t["offsets"],
                                    "paper": {form: t["paper"][form]["values"]
                                              for form in tab.PAPER_FORMS}}
    noise = {}
    again = tab.compute_noise(setup) if any(k == nz.KIND for _, k in out) else {}
    for state in nz.STATES:
        if (state, nz.KIND) in out:
            t = again[state]
            noise[state] = {"aggressor_slew": t["aggressor_slew"], "ratio": t["ratio"],
                            "values": t["values"],
                            "paper": {f: t["paper"][f]["values"] for f in nz.PAPER_FORMS}}
        else:
            noise[state] = tab.read_noise(doc, state)
    return doc, tables, noise


def setup_base(setup: tab.Setup) -> str:
    return "/".join([setup.kit, setup.corner, setup.rc, setup.cell, setup.net.name])


def verify_setup(kit, corner, rc, cell, net, root="build", log=_print, dense=False,
                 replay=True, report=None) -> dict:
    """Judge one setup's tables at their fixed unseen points: against ngspice run afresh
    (`replay`), or against the ngspice values of the committed full-study report, whose
    entries must carry the hash of the deck the rebuilt tables make. The result holds the
    report entries of every table (full.entries)."""
    setup = tab.Setup.build(kit, corner, rc, cell, net, root)
    doc, tables, noise = written_tables(setup, root)
    axes = {key: own_axes(table) for key, table in tables.items()}
    points = {key: unseen_points(*xy) for key, xy in axes.items()}
    npoints = {state: noise_points(*noise_axes(noise[state])) for state in nz.STATES}
    playback = Playback(setup, root, log)
    base = setup_base(setup)
    named = named_points.table_points(base, axes)
    if replay:
        spice = playback.run(points=points, named=named)
        noise_spice = playback.noise(npoints)
        hashes = {what: next(d["hash"] for d in playback.decks if d["deck"].endswith(f"-{what}"))
                  for what in ("fixed", "noise")}
        stale = []
    else:
        items, _ = playback.delay_items(points=points, named=named)
        hashes = {"fixed": playback.planned_hash(items.values()),
                  "noise": playback.planned_hash(playback.noise_items(npoints))}
        spice, noise_spice, stale = full.from_report(report, base, points, npoints, hashes,
                                                     named)
    result = judge_setup(setup, tables, spice, named=named)
    for edge, kind in tables:
        result["tables"][f"{edge}/{kind}"]["grid_left"] = tab.left_over(doc.get("refinement"),
                                                                        edge, kind)
    noise_result = judge_noise(noise, noise_spice)
    result["tables"].update(noise_result["tables"])
    result["invariants"].update(noise_result["invariants"])
    result["ladder"] = playback.ladder()
    if dense:
        result["dense"] = dense_check(playback, axes, spice)
    result["decks"] = playback.decks
    result["played"] = replay
    result["stale"] = stale
    result["entries"] = full.entries(base, points, npoints, spice, noise_spice, hashes,
                                     playback.deck_label(), named)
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
        why = []
        if t["worst"] > 1:
            row = next(r for r in t["points"] if r["point"] == t["at"])
            if "table_vdd" in row:
                where = (f"table {row['table_vdd']:.4f} VDD, ngspice {row['ngspice_vdd']:.4f} VDD, "
                         f"Cc/Cg {row['ratio']:g}, aggressor {row['aggressor_slew_ps']:g} ps")
            else:
                where = f"table {row['table_ps']:.2f} ps, ngspice {row['ngspice_ps']:.2f} ps"
            why.append(f"worst {t['worst']:.2f}x at {t['at']} ({where})")
        if t.get("grid_left"):
            why.append(grid_line(t["grid_left"]))
        if why:
            found[key] = "; ".join(why)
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


def liberty_misses(study, root="build", log=_print) -> tuple[dict[str, str], set[str], list]:
    """(miss key -> why, every key judged, []) of the named Liberty points of the study's
    built cells, each played in the drive deck against the written Liberty."""
    cells = [c for c in study.cells if c in BUILT]
    points = named_points.liberty_points(study.kits, cells, study.corners)
    found, judged = {}, set()
    if not points:
        return found, judged, []
    for item in liberty_point.play(points, root=root, corners=0, log=log):
        s, key = item.named, item.point.key
        judged.add(key)
        log(f"liberty {item.point.name}: Liberty {s.liberty:.2f} ps, ngspice {s.spice:.2f} ps, "
            f"{s.total:.2f}x")
        if s.total > 1:
            found[key] = (f"{s.total:.2f}x (Liberty {s.liberty:.2f} ps, ngspice {s.spice:.2f} ps; "
                          f"grid part {s.grid:.2f}x, driver part {s.driver:.2f}x)")
    return found, judged, []


def grid_line(left: list[dict]) -> str:
    """Why a table misses whose grid count was spent with middles of its intervals still
    over the share."""
    top = max(left, key=lambda e: e["ratio"])
    x, y = (top["at_ps"], top["slew_ps"]) if top["way"] == "column" else (top["slew_ps"], top["at_ps"])
    return (f"grid: {len(left)} middle{'s' if len(left) > 1 else ''} over {tab.REFINE_SHARE:g} "
            f"of the bound once its count was spent, worst {top['ratio']:.2f} at aggressor "
            f"{x:g} ps, victim {y:g} ps (model {top['model_ps']:.2f} ps, bilinear "
            f"{top['bilinear_ps']:.2f} ps)")


def dense_line(record: dict) -> str:
    return (f"{record['kit']} {record['net']} dense {record['edge']}/{record['kind']} at "
            f"{record['point']}: search {record['search_ps']:.2f} ps at "
            f"{record['search_offset_ps']:.1f} ps, dense {record['dense_ps']:.2f} ps at "
            f"{record['dense_offset_ps']:.1f} ps, gain {record['gain_ps']:.2f} ps against "
            f"{record['margin_ps']:.2f} ps: {'miss' if record['miss'] else 'ok'}")


def _is_default(study) -> bool:
    return Path(study.path).resolve() == catalogue.data_path("studies", "default.toml").resolve()


def verify_study(study, root="build", log=_print, dense=False, every=False,
                 report_dir: Path | str = full.REPORTS) -> int:
    """Judge every built table of the study. With a [verify] sample in the study, the
    setups outside it are judged against the committed report; `every` (`acxpi verify
    --all`, the default study only) plays back every setup and writes the report."""
    if dense and Path(study.path).resolve() == catalogue.data_path("studies", "ci.toml").resolve():
        raise VerifyError("the dense check runs in the full study, outside CI, never with the "
                          "ci study")
    if every and not _is_default(study):
        raise VerifyError(f"--all plays back the default study, not {study.path}")
    jobs = [(k, cn, rc, c, net) for k in study.kits for c in study.cells if c in tab.BUILT
            for cn in study.corners for rc in study.rc for net in study.nets]
    if not jobs:
        log("acxpi verify: no built table in this study")
        return 1
    replay = [every or study.playback is None or f"{k}/{c}/{net.name}" in study.playback
              for k, cn, rc, c, net in jobs]
    report = None
    if not all(replay):
        report = full.read(study.report)
        log(f"acxpi verify: {sum(not r for r in replay)} setups judged against {study.report}")
    with ProcessPoolExecutor(max_workers=min(workers(), len(jobs))) as ex:
        results = list(ex.map(verify_setup, *zip(*jobs), [root] * len(jobs), [_print] * len(jobs),
                              [dense] * len(jobs), replay, [report] * len(jobs)))

    rows = pending_keys()
    found, judged, stale = liberty_misses(study, root, log)
    for result in results:
        f, j = misses(result)
        found.update(f)
        judged |= j
        stale += result["stale"]
        s = result["setup"]
        how = "played back" if result["played"] else "against the committed report"
        for name, t in result["tables"].items():
            log(f"{s['kit']} {s['net']} {name} ({how}): worst {t['worst']:.2f}x at {t['at']}")
        for record in result.get("dense", []):
            log(dense_line(record))
    faults = list_faults(found, rows, judged) + stale
    for key, why in sorted(found.items()):
        log(f"miss {key}: {why}" + ("" if key in rows else " (no row)"))
    for fault in faults:
        log(f"FAIL {fault}")
    if every:
        for path in full.write(results, study, report_dir):
            log(f"wrote {path}")
    log(f"acxpi verify: {len(judged)} items judged, {len(found)} misses, "
        f"{len(faults)} faults: {'FAIL' if faults else 'PASS'}")
    return 1 if faults else 0
