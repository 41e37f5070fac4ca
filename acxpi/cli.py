"""acxpi command line: `acxpi run [STUDY]` builds the Liberty of a study's cells."""
from __future__ import annotations

import argparse
import os
import sys

from acxpi.kit import KitError, load_study
from acxpi.liberty.build import build_library
from acxpi.spice import SpiceError


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="acxpi")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="fit the drivers of a study's cells and write their Liberty")
    run.add_argument("study", nargs="?", default=None,
                     help="a study file, or a packaged study name such as 'ci' (default: the default study)")
    run.add_argument("--root", default="build", help="output folder (default: build)")
    run.add_argument("--workers", type=int, help="ngspice decks run at once (sets ACXPI_WORKERS)")
    args = parser.parse_args(argv)

    if args.workers is not None:
        if args.workers < 1:
            parser.error(f"--workers must be 1 or more, got {args.workers}")
        os.environ["ACXPI_WORKERS"] = str(args.workers)
    try:
        study = load_study(args.study)
        print(f"study {study.path}: kits {', '.join(study.kits)}; cells {', '.join(study.cells)}; "
              f"corners {', '.join(study.corners)}", flush=True)
        build_library(study, root=args.root)
    except (KitError, SpiceError) as exc:
        print(f"acxpi: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
