from __future__ import annotations

from importlib import metadata
from pathlib import Path

from acxpi import kit as kitmod
from acxpi.driver.measure import arc_names
from acxpi.verify.pairdeck import Ladder, ladder, segments_for

DESIGN = "pair"
LINES = ("victim", "aggressor")
DEFAULT_SLEW = 100e-12       # s, 20-80 % input transition of the SDC
CLOCK_PERIOD_NS = 10.0
FEMTO = 1e15


class SpefError(ValueError):
    pass


# NAMES
def port(line: str, side: str) -> str:
    return f"{line}_{side}"           # side: in, out


def instance(line: str, role: str) -> str:
    return f"{line}_{role}"           # role: driver, receiver


def line_net(line: str) -> str:
    return f"{line}_line"


def _node(line: str, k: int, rungs: Ladder, output: str, switching: str) -> str:
    """SPEF name of ladder node k: the driver's output pin, the receiver's input pin or an
    internal node of the line net."""
    if k == 0:
        return f"{instance(line, 'driver')}:{output}"
    if k == rungs.segments:
        return f"{instance(line, 'receiver')}:{switching}"
    return f"{line_net(line)}:{k}"


def _number(value: float) -> str:
    return f"{value:.10g}"


def pair_ladder(kit, net: kitmod.Net, rc: str = "nom") -> Ladder:
    return ladder(kitmod.process_data(net, rc, kit), net, segments_for(net))


# SPEF
def spef_text(kit, cell, net: kitmod.Net, rc: str = "nom", comments: tuple[str, ...] = ()) -> str:
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    name = kitmod.full_name(k, c)
    switching, output, _, _ = arc_names(c)
    rungs = pair_ladder(k, net, rc)

    # The date is fixed, so that a rewritten sample compares equal to the committed one.
    lines = [f"// {text}" for text in comments] + [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{DESIGN}"',
        '*DATE "not recorded"',
        '*VENDOR "acxpi"',
        '*PROGRAM "acxpi.spef"',
        f'*VERSION "{metadata.version("acxpi")}"',
        '*DESIGN_FLOW "PIN_CAP NONE"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 PS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        f"// {name} ({k.name}), net {net.name}: {net.layer}, width {net.width_um:g} um, "
        f"spacing {net.spacing_um:g} um, length {net.length_um:g} um, parallel "
        f"{net.parallel_um:g} um, RC {rc}, {rungs.segments} pi segments",
        "",
    ]
    total = (sum(rungs.ground) + sum(rungs.coupling)) * FEMTO
    for line, other in (LINES, LINES[::-1]):
        def node(index, which=line):
            return _node(which, index, rungs, output, switching)

        lines += [f"*D_NET {line_net(line)} {_number(total)}", "", "*CONN",
                  f"*I {node(0)} O *D {name}",
                  f"*I {node(rungs.segments)} I *D {name}", "", "*CAP"]
        count = 0

        # OpenSTA loads a net only with the coupling capacitors of its own section, so
        # each one is listed under both nets
        for index, cap in enumerate(rungs.ground):
            count += 1
            lines.append(f"{count} {node(index)} {_number(cap * FEMTO)}")
        for index, cap in enumerate(rungs.coupling):
            if cap > 0:
                count += 1
                lines.append(f"{count} {node(index)} {node(index, other)} "
                             f"{_number(cap * FEMTO)}")
        lines += ["", "*RES"]
        lines += [f"{index} {node(index - 1)} {node(index)} {_number(rungs.r)}"
                  for index in range(1, rungs.segments + 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


# VERILOG WRAPPER
def _pins(cell: kitmod.Cell, inp: str, out: str) -> str:
    switching, output, _, _ = arc_names(cell)
    pins = []
    for pin, direction in cell.pins.items():
        if pin == switching:
            pins.append(f".{pin}({inp})")
        elif pin == output:
            pins.append(f".{pin}({out})")
        elif pin in cell.side:
            pins.append(f".{pin}(1'b{int(cell.side[pin])})")
        elif direction == "output":
            continue
        else:
            raise SpefError(f"{cell.name}: pin {pin} has no side state")
    return ", ".join(pins)


def verilog_text(kit, cell) -> str:
    k, c = kitmod.kit(kit), kitmod.cell(cell)
    name = kitmod.full_name(k, c)
    ports = [port(line, "in") for line in LINES] + [port(line, "out") for line in LINES]
    lines = [f"module {DESIGN} ({', '.join(ports)});"]
    lines += [f"  input {port(line, 'in')};" for line in LINES]
    lines += [f"  output {port(line, 'out')};" for line in LINES]
    lines += [f"  wire {line_net(line)};" for line in LINES]
    for line in LINES:
        lines.append(f"  {name} {instance(line, 'driver')} "
                     f"({_pins(c, port(line, 'in'), line_net(line))});")
        lines.append(f"  {name} {instance(line, 'receiver')} "
                     f"({_pins(c, line_net(line), port(line, 'out'))});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# SDC
def sdc_text(slew: float = DEFAULT_SLEW) -> str:
    if not slew > 0:
        raise SpefError(f"input transition must be > 0, got {slew!r}")
    inputs = " ".join(port(line, "in") for line in LINES)
    outputs = " ".join(port(line, "out") for line in LINES)
    return "\n".join([
        "set_units -time ns -capacitance pF",
        f"create_clock -name virtual -period {CLOCK_PERIOD_NS:g}",
        f"set_input_delay 0 -clock virtual [get_ports {{{inputs}}}]",
        f"set_input_transition {slew * 1e9:.6g} [get_ports {{{inputs}}}]",
        f"set_output_delay 0 -clock virtual [get_ports {{{outputs}}}]",
        "# the pair deck leaves both receiver outputs open",
        f"set_load 0 [get_ports {{{outputs}}}]",
        "",
    ])


def pair_files(folder: Path | str, kit, cell, net: kitmod.Net, rc: str = "nom",
               slew: float = DEFAULT_SLEW) -> dict[str, Path]:
    """Write pair.spef, pair.v and pair.sdc into folder; {"spef", "verilog", "sdc"}: path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = {"spef": folder / f"{DESIGN}.spef", "verilog": folder / f"{DESIGN}.v",
             "sdc": folder / f"{DESIGN}.sdc"}
    files["spef"].write_text(spef_text(kit, cell, net, rc))
    files["verilog"].write_text(verilog_text(kit, cell))
    files["sdc"].write_text(sdc_text(slew))
    return files
