"""acxpi command line: `acxpi run [STUDY]` and `acxpi verify [STUDY]`."""
from __future__ import annotations

import argparse
import os
import sys

from acxpi.coupled.circuit import CoupledError
from acxpi.coupled.tables import build_tables
from acxpi.coupled.thevenin import TheveninError
from acxpi.driver.stage import characterise_study
from acxpi.kit import KitError, load_study
from acxpi.liberty.build import build_library
from acxpi.spice import SpiceError

STUDY_HELP = "a study file, or a packaged study name such as 'ci' (default: the default study)"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="acxpi")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run", help="fit the drivers of a study's cells, write their Liberty "
                                     "and their crosstalk delay tables")
    verify = sub.add_parser("verify", help="play back the written tables of a study in ngspice")
    for command in (run, verify):
        command.add_argument("study", nargs="?", default=None, help=STUDY_HELP)
        command.add_argument("--root", default="build", help="output folder (default: build)")
        command.add_argument("--workers", type=int,
                             help="ngspice decks run at once (sets ACXPI_WORKERS)")
        command.add_argument("--items", nargs="+", metavar="ITEM",
                             help="only these table points, kit/corner/rc/cell/net/table@gI_J "
                                  "(a planted fault's build and command): run computes them, "
                                  "verify judges them against the committed report")
    run.add_argument("--paper", action="store_true",
                     help="with --items, also the paper's closed form at each point")
    verify.add_argument("--dense", action="store_true",
                        help="also check the offset search against a dense sweep at one point "
                             "per searched table (full study only, never the ci study)")
    verify.add_argument("--all", action="store_true", dest="every",
                        help="play back every table of the default study and write "
                             "reports/verify-full.md and .json, which CI judges the tables "
                             "outside its sample against")
    verify.add_argument("--draw", type=int, metavar="SEED",
                        help="play back a seeded random draw of off-grid points from every "
                             "written table and print the score (never a gate)")
    verify.add_argument("--count", type=int, default=None,
                        help="points drawn per victim edge and noise state with --draw "
                             "(default 2)")
    args = parser.parse_args(argv)

    if args.workers is not None:
        if args.workers < 1:
            parser.error(f"--workers must be 1 or more, got {args.workers}")
        os.environ["ACXPI_WORKERS"] = str(args.workers)
    try:
        study = load_study(args.study)
        print(f"study {study.path}: kits {', '.join(study.kits)}; cells {', '.join(study.cells)}; "
              f"corners {', '.join(study.corners)}", flush=True)
        if getattr(args, "paper", False) and not args.items:
            parser.error("--paper goes with --items")
        if args.items:
            from acxpi.verify.items import compute_items, judge_items
            from acxpi.verify.judge import VerifyError
            try:
                if args.command == "run":
                    compute_items(study, args.items, root=args.root, paper=args.paper)
                    return 0
                return judge_items(study, args.items, root=args.root)
            except VerifyError as exc:
                print(f"acxpi: {exc}", file=sys.stderr)
                return 1
        if args.command == "run":
            characterise_study(study, root=args.root)
            build_library(study, root=args.root)
            build_tables(study, root=args.root, command=_command(args))
            return 0
        from acxpi.verify.run import verify_study
        from acxpi.verify.judge import VerifyError
        try:
            if args.draw is not None:
                if args.every or args.dense:
                    parser.error("--draw is a score of its own; it takes neither --all nor --dense")
                from acxpi.verify.draw import COUNT, verify_draw
                return verify_draw(study, args.draw, args.count or COUNT, root=args.root)
            if args.count is not None:
                parser.error("--count goes with --draw")
            return verify_study(study, root=args.root, dense=args.dense, every=args.every)
        except VerifyError as exc:
            print(f"acxpi: {exc}", file=sys.stderr)
            return 1
    except (KitError, SpiceError, CoupledError, TheveninError) as exc:
        print(f"acxpi: {exc}", file=sys.stderr)
        return 1


def _command(args) -> str:
    words = ["acxpi", args.command]
    if args.study:
        words.append(str(args.study))
    return " ".join(words)


if __name__ == "__main__":
    sys.exit(main())
