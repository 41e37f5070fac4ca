from __future__ import annotations

import math
import shlex
import subprocess
from dataclasses import dataclass
from pathlib import Path

from acxpi.kit import KitError, catalogue
from acxpi.kit.process import RCX_LAYERS, TOLERANCE_UM, numbers

MAGIC_BOUND = 1.5        # Magic over OpenRCX, either way
LINES = ("a", "b")
CELL = "pair"
TIMEOUT_S = 300
ATTO = 1e-18
MILLI = 1e-3
EXT_SKIPPED = ("timestamp", "version", "tech", "style", "resistclasses", "substrate")

# Magic settings. The ngspice() style carries the tech's nominal capacitances (its other
# variants are R and C corners), so a Magic extraction is compared with rc nom only.
# Sidewall coupling and the neighbour's shielding of the fringe to substrate reach as far
# as the tech's sidehalo and fringeshieldhalo. In sky130A both lie well past the widest
# coupled spacing of the OpenRCX tables, so they are kept as the tech sets them. The run
# prints the halo, and a halo under the drawn spacing is refused.
SCRIPT = """\
units microns
extract style ngspice()
extract do capacitance
extract do coupling
extract no resistance
puts "acxpi halo [extract halo]"
load {cell}
{lines}extract all
puts "acxpi done"
quit -noprompt
"""
LINE = """\
box {x0} {y0} {x1} {y1}
paint {layer}
label {name} c {layer}
puts "acxpi box {name} [box values]"
"""


@dataclass(frozen=True)
class Extraction:
    net: str
    r: float             # ohm, Magic's lumped resistance of one line
    cg: float            # F, one line to substrate
    cc: float            # F, between the lines
    total: float         # F, one line
    r_per_um: float
    cg_per_um: float
    cc_per_um: float     # over the parallel run
    total_per_um: float
    ext: Path


def _um(value: float) -> str:
    return f"{value:.6f}".rstrip("0").rstrip(".")


def layout(net) -> dict[str, tuple[float, float, float, float]]:
    """Both lines as (x0, y0, x1, y1) in um, overlapping over the parallel run."""
    shift = net.length_um - net.parallel_um
    upper = net.width_um + net.spacing_um
    return {
        LINES[0]: (0.0, 0.0, net.length_um, net.width_um),
        LINES[1]: (shift, upper, shift + net.length_um, upper + net.width_um),
    }


def script(net) -> str:
    lines = "".join(
        LINE.format(x0=_um(x0), y0=_um(y0), x1=_um(x1), y1=_um(y1), layer=net.layer, name=name)
        for name, (x0, y0, x1, y1) in layout(net).items())
    return SCRIPT.format(cell=CELL, lines=lines)


def magic_version() -> str:
    try:
        done = subprocess.run(["magic", "--version"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise KitError(f"magic --version: {exc}") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 1:
        raise KitError(f"magic --version: exit {done.returncode}, output {done.stdout.strip()!r}")
    return words[0]


def _check_log(net, log: str) -> None:
    where = f"net {net.name}"
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["acxpi"]:
            found[tuple(words[1:3]) if words[1:2] == ["box"] else tuple(words[1:2])] = words
    if ("done",) not in found:
        last = log.strip().splitlines()[-1:] or ["no output"]
        raise KitError(f"{where}: Magic stopped before the end of its script: {last[0]!r}")

    halo = found.get(("halo",), [])
    try:
        halo_um = float(halo[2])
    except (IndexError, ValueError):
        raise KitError(f"{where}: Magic printed no extract halo: {' '.join(halo)!r}") from None
    if halo_um < net.spacing_um:
        raise KitError(f"{where}: Magic's extract halo {halo_um:g} um is under spacing_um "
                       f"{net.spacing_um:g}")

    for name, box in layout(net).items():
        words = found.get(("box", name), [])
        try:
            drawn = [float(w) for w in words[3:]]
        except ValueError:
            drawn = []
        if len(drawn) != 4 or any(abs(a - b) > TOLERANCE_UM for a, b in zip(drawn, box)):
            raise KitError(f"{where}: Magic drew line {name} at {' '.join(words[3:])!r}, "
                           f"not {' '.join(_um(v) for v in box)} (off its grid?)")


def extract(net, kit: str | catalogue.Kit = "sky130_fd_sc_hd",
            root: str | Path = "build/magic") -> Extraction:
    """Magic extraction of the net's two lines, run in root/<net name>."""
    k = catalogue.kit(kit)
    where = f"net {net.name}"
    if net.layer not in RCX_LAYERS:
        raise KitError(f"{where}: layer {net.layer!r} is not a layer of RCX_LAYERS")
    if not k.magic_tech.is_file():
        raise KitError(f"kit.{k.name}.magic_tech: file not found: '{k.magic_tech}'")

    folder = Path(root) / net.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(f"{CELL}.*"):
        stale.unlink()
    (folder / f"{CELL}.tcl").write_text(script(net))

    # no user or project .magicrc: the tech file alone sets the extraction
    command = ["magic", "-dnull", "-noconsole", "-rcfile", "/dev/null",
               "-T", str(k.magic_tech), f"{CELL}.tcl"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise KitError(f"{where}: Magic failed: {exc}") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(f"$ {shlex.join(command)}\n{log}")
    if done.returncode != 0:
        raise KitError(f"{where}: Magic exit {done.returncode} (see '{folder / 'magic.log'}')")
    _check_log(net, log)
    return read_ext(folder / f"{CELL}.ext", net)


def read_ext(path: str | Path, net) -> Extraction:
    """Lumped R, substrate and coupling capacitance of both lines from a Magic .ext file."""
    path = Path(path)
    where = f"net {net.name}: {path.name}"
    if not path.is_file():
        raise KitError(f"net {net.name}: no Magic .ext file '{path}'")

    scale = None
    nodes: dict[str, tuple[float, float]] = {}
    coupling = 0.0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        here = f"{where}:{number}"
        try:
            words = shlex.split(line)
        except ValueError:
            raise KitError(f"{here}: unparsed line {line.strip()!r}") from None
        if not words or words[0] in EXT_SKIPPED:
            continue
        if words[0] == "scale" and len(words) == 4:
            scale = numbers(words[1:], here)     # rscale cscale lscale
        elif words[0] == "node" and len(words) >= 7:
            numbers(words[2:6] + words[7:], here)
            if words[1] not in LINES:
                raise KitError(f"{here}: node {words[1]!r} is neither line {LINES}")
            if words[1] in nodes:
                raise KitError(f"{here}: node {words[1]!r} twice")
            nodes[words[1]] = (float(words[2]), float(words[3]))
        elif words[0] == "cap" and len(words) == 4:
            value = numbers(words[3:], here)[0]
            if sorted(words[1:3]) != sorted(LINES):
                raise KitError(f"{here}: coupling {words[1]!r} to {words[2]!r} is not between "
                               f"the lines")
            coupling += value
        else:
            raise KitError(f"{here}: unparsed line {line.strip()!r}")

    if scale is None:
        raise KitError(f"{where}: no scale line")
    for name in LINES:
        if name not in nodes:
            raise KitError(f"{where}: no node {name!r}")
    if coupling <= 0:
        raise KitError(f"{where}: no coupling between the lines")

    rscale, cscale, _ = scale
    r = sum(nodes[n][0] for n in LINES) / len(LINES) * rscale * MILLI
    cg = sum(nodes[n][1] for n in LINES) / len(LINES) * cscale * ATTO
    cc = coupling * cscale * ATTO
    if cg <= 0:
        raise KitError(f"{where}: no capacitance to substrate")
    return Extraction(
        net=net.name, r=r, cg=cg, cc=cc, total=cg + cc,
        r_per_um=r / net.length_um, cg_per_um=cg / net.length_um,
        cc_per_um=cc / net.parallel_um,
        total_per_um=cg / net.length_um + cc / net.parallel_um, ext=path,
    )


# COMPARISON
def judge(rcx: float, magic: float) -> tuple[float, bool]:
    """Ratio magic / rcx and whether it lies within MAGIC_BOUND either way."""
    for value in (rcx, magic):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitError(f"compare: {value!r} is not a positive capacitance")
    ratio = magic / rcx
    return ratio, 1 / MAGIC_BOUND <= ratio <= MAGIC_BOUND


def compare(rcx, magic: Extraction) -> list[tuple[str, float, float, float, bool]]:
    """(quantity, OpenRCX, Magic, ratio, ok) per um for cc, cg and total C of one line."""
    if rcx.rc != "nom":
        raise KitError(f"compare: Magic's nominal extraction against rc {rcx.rc!r}, not 'nom'")
    rows = []
    for quantity in ("cc", "cg", "total"):
        a, b = getattr(rcx, f"{quantity}_per_um"), getattr(magic, f"{quantity}_per_um")
        rows.append((quantity, a, b, *judge(a, b)))
    return rows
