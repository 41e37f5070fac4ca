"""Named table points, computed alone and judged against the committed full-study report:
what a planted fault's build and command run (`acxpi run ci --items`, `acxpi verify ci
--items`), so that a fault costs only the points it names."""
from __future__ import annotations

import hashlib
import json
import re
from pathlib import Path

from acxpi.coupled import noise as nz
from acxpi.coupled import tables as tab
from acxpi.verify import full
from acxpi.verify.judge import VerifyError, multiple, noise_multiple

PS = tab.PS
ITEMS = "items.json"
# kit/corner/rc/cell/net/edge-or-state/kind@point
_ITEM = re.compile(r"([^/@\s]+/[^/@\s]+/[^/@\s]+/[^/@\s]+/[^/@\s]+)/([^/@\s]+/[^/@\s]+)@(g\d+_\d+)")


def parse(text: str) -> tuple[str, str, str]:
    """(setup base, table, grid point) of an item; a between point is refused, because
    the table's value there is an interpolation, not a point of the model."""
    found = _ITEM.fullmatch(text) if isinstance(text, str) else None
    if not found:
        raise VerifyError(f"item {text!r} is not kit/corner/rc/cell/net/table@grid point")
    base, table, point = found.groups()
    first, kind = table.split("/")
    if not ((first in tab.EDGES and kind in tab.KINDS) or (first in nz.STATES and kind == nz.KIND)):
        raise VerifyError(f"item {text!r}: no table {table}")
    return base, table, point


def code_key() -> str:
    """The hash of the code that computes a point. Values computed by other code are
    computed again before they are judged."""
    h = hashlib.sha256()
    base = Path(tab.__file__).resolve().parents[1]
    for name in (*tab.MODEL_CODE, "coupled/noise.py", "verify/items.py"):
        h.update(name.encode() + b"\0" + (base / name).read_bytes() + b"\0")
    return h.hexdigest()


def _point(report: dict, base: str, table: str, point: str) -> dict:
    key = f"{base}/{table}"
    entry = report["tables"].get(key)
    if not isinstance(entry, dict) or not isinstance(entry.get("points"), list):
        raise VerifyError(f"{key}: no entry in the committed verify report")
    rows = [r for r in entry["points"] if isinstance(r, dict) and r.get("point") == point]
    if len(rows) != 1:
        raise VerifyError(f"{key}: the committed verify report has no point {point}")
    row = rows[0]
    for name in ("x", "y", "ngspice"):
        full._number(f"{key} at {point}: {name}", row.get(name))
    return {"x": float(row["x"]), "y": float(row["y"]), "ngspice": float(row["ngspice"]),
            "unit": entry.get("unit")}


def _setup(study, base: str, root):
    kit, corner, rc, cell, net = base.split("/")
    nets = [n for n in study.nets if n.name == net]
    if kit not in study.kits or corner not in study.corners or rc not in study.rc \
            or cell not in study.cells or len(nets) != 1:
        raise VerifyError(f"item setup {base} is not in study {Path(study.path).name}")
    return tab.Setup.build(kit, corner, rc, cell, nets[0], root)


def compute_items(study, items, root="build", log=print, paper=False) -> Path:
    """The model's value at every named point, and with `paper` the closed form's values
    beside it, written to <root>/items.json with the key of the code that made them. Only
    the named points are integrated."""
    # a build that fails must leave no values behind for the judge to read
    path = Path(root) / ITEMS
    path.unlink(missing_ok=True)
    report = full.read(study.report)
    parsed = [(item, *parse(item)) for item in items]
    if not parsed:
        raise VerifyError("no item named")
    at = {item: _point(report, base, table, point) for item, base, table, point in parsed}
    out = {}
    for base in sorted({p[1] for p in parsed}):
        setup = _setup(study, base, root)
        mine = [(item, table, point) for item, b, table, point in parsed if b == base]
        delay = [(item, table) for item, table, _ in mine if not table.endswith(nz.KIND)]
        noise = [(item, table) for item, table, _ in mine if table.endswith(nz.KIND)]
        if paper:
            setup.paper.prepare({at[item][axis] / PS for item, _ in delay for axis in ("x", "y")}
                                | {at[item]["x"] / PS for item, _ in noise})
        if delay:
            asked = [(table.split("/")[1], table.split("/")[0], at[item]["y"] / PS,
                      at[item]["x"] / PS) for item, table in delay]
            for (item, table), (value, offset), (kind, edge, y, x) in zip(
                    delay, setup.points(asked), asked):
                out[item] = {"unit": "ps", "model": value * PS, "offset_ps": offset * PS}
                if paper:
                    out[item]["paper"] = {form: setup.paper.with_form(form).point(
                        kind, edge, y, x)[0] * PS for form in tab.PAPER_FORMS}
        if noise:
            asked = [(table.split("/")[0], at[item]["x"] / PS, at[item]["y"]) for item, table in noise]
            for (item, table), value, (state, slew, ratio) in zip(
                    noise, nz.model_peaks(setup.model, asked), asked):
                out[item] = {"unit": "VDD", "model": value}
                if paper:
                    scaled = nz.on_ratio(setup.paper, ratio)
                    out[item]["paper"] = {form: nz.paper_peak(scaled.with_form(form), state, slew)
                                          for form in nz.PAPER_FORMS}
        for item, _, _ in mine:
            out[item].update(at[item])
            log(f"item {item}: model {out[item]['model']:.4f} {out[item]['unit']}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"code": code_key(), "items": out}, indent=1, sort_keys=True) + "\n")
    log(f"wrote {path}")
    return path


def _computed(path: Path, items) -> dict | None:
    """The values of <root>/items.json when this code made them for every item, else None."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(data, dict) or data.get("code") != code_key() \
            or not isinstance(data.get("items"), dict) or not set(items) <= set(data["items"]):
        return None
    return data["items"]


def judge_items(study, items, root="build", log=print) -> int:
    """Each named point's computed value against the committed report's ngspice value,
    with the standard bound; 1 when any misses. Values that this code did not compute for
    every item (a clean copy without a build) are computed first."""
    if not items:
        raise VerifyError("no item named")
    report = full.read(study.report)
    wants = {item: _point(report, *parse(item)) for item in items}
    path = Path(root) / ITEMS
    found = _computed(path, items)
    if found is None:
        compute_items(study, items, root, log)
        found = _computed(path, items)
        if found is None:
            raise VerifyError(f"{path}: the items were not computed")
    misses = 0
    for item in items:
        want = wants[item]
        got = found.get(item)
        if not isinstance(got, dict) or got.get("unit") != want["unit"]:
            raise VerifyError(f"item {item}: not computed in {path}")
        judge = noise_multiple if want["unit"] == "VDD" else multiple
        error = judge(item, got.get("model"), want["ngspice"])
        verdict = "miss" if error > 1 else "ok"
        misses += error > 1
        log(f"item {item}: model {got['model']:.4f}, ngspice {want['ngspice']:.4f} {want['unit']}, "
            f"{error:.2f}x: {verdict}")
    log(f"acxpi verify --items: {len(items)} items judged, {misses} misses: "
        f"{'FAIL' if misses else 'PASS'}")
    return 1 if misses else 0
