from __future__ import annotations

import argparse
import datetime
import os
import textwrap
from pathlib import Path

from acxpi.kit import catalogue, load_study, process_data
from acxpi.kit.magic import MAGIC_BOUND, compare, extract, magic_version
from acxpi.pending import PENDING, pending_keys

RC = "nom"
COMMAND = "python -m acxpi.reports.process_data"
PENDING_PREFIX = "acxpi:process-data:magic"
WIDTH = 90


def _pdk(path: Path) -> str:
    root = os.environ.get("PDK_ROOT", "")
    text = str(path)
    return "$PDK_ROOT" + text[len(root):] if root and text.startswith(root + "/") else text


def _groups(kits) -> list[tuple[list[str], catalogue.Kit]]:
    """Kits that read the same PDK files, with one of them standing for the group."""
    groups: dict[tuple, list] = {}
    for name in kits:
        k = catalogue.kit(name)
        files = (k.techlef_path(RC), k.rcx_rules_path(RC), k.magic_tech)
        groups.setdefault(files, [[], k])[0].append(name)
    return [tuple(entry) for entry in groups.values()]


def _ratio(a: float, b: float) -> str:
    return f"{b / a:.3f}"


def net_table(net, rcx, magic, pending: set[str]) -> tuple[list[str], list[str]]:
    """Markdown rows of one net and the misses found in it."""
    R, Cg, Cc = rcx.for_net(net)
    judged = {q: (ratio, ok) for q, _, _, ratio, ok in compare(rcx, magic)}
    misses = []

    def verdict(quantity):
        ratio, ok = judged[quantity]
        if ok:
            return "pass"
        key = f"{PENDING_PREFIX}/{net.name}/{quantity}"
        misses.append(key)
        return "**miss**" + (" (pending)" if key in pending else " (no pending row)")

    rows = [
        ("r (ohm/um)", rcx.r_per_um, magic.r_per_um, "3f", "not judged"),
        ("R (ohm)", R, magic.r, "1f", "not judged"),
        ("cc (aF/um)", rcx.cc_per_um * 1e18, magic.cc_per_um * 1e18, "2f", verdict("cc")),
        ("cg (aF/um)", rcx.cg_per_um * 1e18, magic.cg_per_um * 1e18, "2f", verdict("cg")),
        ("total C per line (aF/um)", rcx.total_per_um * 1e18, magic.total_per_um * 1e18, "2f",
         verdict("total")),
        ("Cc (fF)", Cc * 1e15, magic.cc * 1e15, "2f", "as cc"),
        ("Cg (fF)", Cg * 1e15, magic.cg * 1e15, "2f", "as cg"),
        ("total C per line (fF)", (Cg + Cc) * 1e15, magic.total * 1e15, "2f", "as total"),
        ("Cc/Cg", Cc / Cg, magic.cc / magic.cg, "2f", "not judged"),
    ]
    lines = ["| quantity | OpenRCX and LEF | Magic | Magic / OpenRCX | within the bound |",
             "|---|---|---|---|---|"]
    for name, a, b, form, judged_text in rows:
        lines.append(f"| {name} | {a:.{form}} | {b:.{form}} | {_ratio(a, b)} | {judged_text} |")
    return lines, misses


def _paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, WIDTH) + [""]


def report(root: str | Path = "build", pending_path: Path = PENDING) -> str:
    study = load_study(None)
    pending = pending_keys(path=pending_path)
    version = magic_version()
    today = datetime.date.today().isoformat()
    groups = _groups(study.kits)

    text = ["# Process data", ""]
    text += _paragraph(
        "Every study net is a pair of parallel lines on one layer. Its resistance per micron "
        "is `RPERSQ / width` from the technology LEF of the RC corner. Its capacitances per "
        "micron come from the kit's OpenRCX rule table of the same corner, the layer's "
        "`OVER 0` table (architecture, section 3.1; design review, rows R2 and R5). The "
        "coupling `cc` is the table's coupling column at the drawn spacing. The ground "
        "capacitance `cg` of a line with one neighbour is the mean of the ground column at "
        "the drawn spacing and at the table's widest spacing, where the coupling is zero. "
        "A spacing between two rows is interpolated linearly.")
    text += _paragraph(
        "As a second source we draw the two lines of each net in Magic with the kit's Magic "
        "tech file and extract them in its nominal `ngspice()` style. The extraction gives "
        "each line's capacitance to substrate (`cg`), the coupling between the lines (`cc`) "
        "and Magic's lumped resistance. Magic's style is nominal, so it is compared with "
        f"the `{RC}` RC corner only.")
    text += _paragraph(
        f"A quantity passes when Magic over OpenRCX lies within {MAGIC_BOUND:g} either way "
        f"(from {1 / MAGIC_BOUND:.3f} to {MAGIC_BOUND:g}). Only `cc`, `cg` and the total C "
        "per line are held to the bound. The absolute values follow from them, and `r`, "
        "`R` and `Cc/Cg` are shown for reading.")

    text += ["## Run", "",
             f"- `{COMMAND} --root {root}`, {today}, Magic {version},",
             f"  on the default study (`{study.path.name}`)."]
    for kits, k in groups:
        text += [
            f"- Files read for {', '.join(f'`{name}`' for name in kits)}:",
            f"  `{_pdk(k.techlef_path(RC))}`,",
            f"  `{_pdk(k.rcx_rules_path(RC))}` and",
            f"  `{_pdk(k.magic_tech)}`.",
        ]
    text += [f"- Magic runs in `{root}/magic/<net>`, which keeps its Tcl script, log and "
             "`.ext` file.", ""]

    all_misses = []
    for kits, k in groups:
        folder = Path(root) / "magic" if len(groups) == 1 else Path(root) / "magic" / k.name
        for net in study.nets:
            rcx = process_data(net, RC, k)
            magic = extract(net, k, folder)
            heading = f"## Net `{net.name}`"
            if len(groups) > 1:
                heading += f" ({', '.join(kits)})"
            text += [heading, ""]
            text += _paragraph(
                f"{net.layer}, width {net.width_um:g} um, spacing {net.spacing_um:g} um, "
                f"length {net.length_um:g} um, parallel run {net.parallel_um:g} um.")
            lines, misses = net_table(net, rcx, magic, pending)
            all_misses += misses
            text += lines + [""]
            text += _paragraph(
                f"The OpenRCX ground column reads {rcx.cg_drawn_per_um * 1e18:.2f} aF/um at "
                f"the drawn spacing and {rcx.cg_open_per_um * 1e18:.2f} aF/um at the widest "
                f"spacing. Magic gives {magic.cg_per_um * 1e18:.2f} aF/um for a line with one "
                "neighbour.")

    text += ["## Misses", ""]
    if all_misses:
        text += _paragraph(
            "Each miss stands as a row of `signoff/pending` with its measured values. The "
            "test of the second source expects such a quantity to miss and fails once it "
            "passes.")
        text += [f"- `{key}`" + ("" if key in pending else " (no row yet)")
                 for key in all_misses] + [""]
    else:
        text += _paragraph("None. Every judged quantity lies within the bound.")
    # the perimeter values were read against the LEF for these two layers only
    cg_layers = {net.layer for net in study.nets
                 if f"{PENDING_PREFIX}/{net.name}/cg" in all_misses}
    cc_missed = any(key.endswith("/cc") for key in all_misses)
    if cg_layers and cg_layers <= {"met1", "met4"} and not cc_missed:
        text += _paragraph(
            "Magic's tech file builds a line's capacitance to substrate from an area term "
            "and a perimeter term on every edge that faces open space. For "
            f"{' and '.join(sorted(cg_layers))} its "
            "perimeter value is the technology LEF's `EDGECAPACITANCE` of the layer, to the "
            "rounding of the tech file, which is the isolated-wire value that design review "
            "R2 set aside. The outer edge of each line faces open space, so Magic's `cg` "
            "stays near the OpenRCX value of an isolated line, while the coupling agrees.")

    text += ["## What this does not show", ""]
    text += [
        "- Magic is run at its nominal style only. The `min` and `max` RC corners are read",
        "  from their own tables but have no second source.",
        "- The OpenRCX tables hold one width per layer, the layer's minimum. A net of",
        "  another width is refused, so no other width is compared.",
        "- Magic's ground value includes the fringe at both ends of each line, which the",
        "  per-micron table values leave out.",
        "- Magic's lumped resistance comes in whole ohms in these runs, so its `r` is rounded.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND)
    ap.add_argument("--root", default="build")
    ap.add_argument("--out", default="reports/process-data.md")
    a = ap.parse_args(argv)
    text = report(a.root)
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
