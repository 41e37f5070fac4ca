from __future__ import annotations

import argparse
import sys
from pathlib import Path

from acxpi import kit as kitmod
from acxpi.spef.writer import spef_text


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m acxpi.spef",
                                     description="write one net of the pair as SPEF")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", default="inv_8")
    parser.add_argument("--net", required=True, help="a net of the study, e.g. local")
    parser.add_argument("--study", default="ci", help="study name or file (default: ci)")
    parser.add_argument("--rc", default="nom")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        study = kitmod.load_study(args.study)
        nets = {net.name: net for net in study.nets}
        if args.net not in nets:
            raise kitmod.KitError(f"net: {args.net!r} is not in study {study.path.name} "
                                  f"({', '.join(nets)})")
        command = (f".venv/bin/python -m acxpi.spef --kit {args.kit} --cell {args.cell} "
                   f"--net {args.net} --study {args.study} --rc {args.rc} --out {args.out}")
        text = spef_text(args.kit, args.cell, nets[args.net], args.rc,
                         comments=(f"Written by {command}",))
    except kitmod.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
