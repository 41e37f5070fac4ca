from __future__ import annotations

import argparse
import sys
from pathlib import Path

from acxpi import kit as kitmod
from acxpi import spef
from acxpi.spice import SpiceError
from acxpi.sta.path import LIMIT, path_error, spice_path
from acxpi.sta.run import EDGES, StaError, time_pair


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.sta",
                                     description="time the victim path of the pair in OpenSTA "
                                                 "and in ngspice, and print the errors")
    parser.add_argument("--kit", action="append", help="kit (default: the study's kits)")
    parser.add_argument("--cell", default="inv_8")
    parser.add_argument("--net", action="append", help="net (default: the study's nets)")
    parser.add_argument("--study", default="ci")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--rc", default="nom")
    parser.add_argument("--slew", type=float, default=spef.DEFAULT_SLEW * 1e12,
                        help="input transition in ps (default: %(default)g)")
    parser.add_argument("--lib", default="build/lib", help="folder of the merged Liberty")
    parser.add_argument("--root", required=True, help="output folder")
    args = parser.parse_args(argv)

    study = kitmod.load_study(args.study)
    nets = [net for net in study.nets if not args.net or net.name in args.net]
    root, misses = Path(args.root), 0
    print("kit net edge session sta_ps spice_ps error_% sta_wall_s spice_wall_s")
    for kit in args.kit or study.kits:
        for net in nets:
            folder = root / kit / net.name
            try:
                timing = time_pair(folder / "sta", Path(args.lib) / kit / f"{args.corner}.lib",
                                   kit, args.cell, net, args.rc, args.slew * 1e-12)
                reference = spice_path(kit, args.cell, args.corner, net, args.rc,
                                       args.slew * 1e-12, folder / "spice", log=lambda *_: None)
            except (StaError, SpiceError, kitmod.KitError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 2
            for edge in EDGES:
                for where in ("spef", "sdf"):
                    error = path_error(timing[where][edge], reference[edge])
                    misses += abs(error) > LIMIT
                    print(f"{kit} {net.name} {edge} {where} {timing[where][edge]:.1f} "
                          f"{reference[edge]:.1f} {100 * error:+.1f} "
                          f"{timing[f'{where}_wall_s']:.2f} {reference['wall_s']:.2f}")
    print(f"{misses} past {100 * LIMIT:g} %")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
