from __future__ import annotations

import argparse
import shutil
import sys
from pathlib import Path

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.spice import SpiceError
from acxpi.sta.run import StaError
from acxpi.sta.timed import judge, timed_path


def _number(value, digits=1) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.sta",
                                     description="time the victim path of the pair in OpenSTA, "
                                                 "from the SPEF and from the crosstalk SDF, "
                                                 "against ngspice, and judge it")
    parser.add_argument("--kit", action="append", help="kit (default: the study's kits)")
    parser.add_argument("--cell", default="inv_8")
    parser.add_argument("--net", action="append", help="net (default: the study's nets)")
    parser.add_argument("--study", default="ci")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--rc", default="nom")
    parser.add_argument("--slew", type=float, default=spef.DEFAULT_SLEW * 1e12,
                        help="input transition in ps, on the tables' grid (default: %(default)g)")
    parser.add_argument("--build", default="build", help="the build with the tables and Liberty")
    parser.add_argument("--root", required=True, help="output folder")
    parser.add_argument("--sdf", help="folder that receives each kit's crosstalk SDF as "
                                      "KIT/NET.sdf")
    args = parser.parse_args(argv)

    study = kitmod.load_study(args.study)
    nets = [net for net in study.nets if not args.net or net.name in args.net]
    root = Path(args.root)
    faults = []
    print("kit net edge check sta_ps spice_ps error_% listed")
    for kit in args.kit or study.kits:
        for net in nets:
            command = " ".join(["python -m acxpi.sta", *(argv if argv is not None else sys.argv[1:])])
            try:
                result = timed_path(kit, args.cell, args.corner, net, args.rc, args.slew * 1e-12,
                                    args.build, root / kit / net.name, command=command)
            except (StaError, SpiceError, kitmod.KitError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 2
            for row in result["rows"]:
                error = None if row.error is None else 100 * row.error
                print(f"{kit} {net.name} {row.edge} {row.check} {_number(row.sta)} "
                      f"{_number(row.spice)} {_number(error)} {'yes' if row.listed else 'no'}")
            faults += judge(result["rows"])
            if args.sdf:
                out = Path(args.sdf) / kit / f"{net.name}.sdf"
                out.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(result["sdf"], out)
    for fault in faults:
        print(f"fault: {fault}")
    print(f"{len(faults)} faults")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
