import argparse
import signal
import sys
from pathlib import Path

from .char import characterise, corners_with_fragments, group_names, jobs_default, merge_corner, promote, write_cell
from .corners import NOMINAL, CornerError
from .grid import CharError
from .kit import KitError, pdk_notice
from .liberty import LibertyError
from .merge import MergeError
from .sim import Interrupted, RunFailed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="spcorner")
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="simulate a cell's arc groups at a corner")
    char.add_argument("--cell", required=True)
    char.add_argument("--corner", required=True)
    char.add_argument("--group")
    char.add_argument("-j", "--jobs", type=int, default=0)
    char.add_argument("--build", type=Path, default=Path("build"))
    char.add_argument("--without-committed", action="store_true",
                      help="withhold the project's fragments from the check searches' first brackets, as at a new corner")
    write = commands.add_parser("write", help="write a cell's Liberty fragment from its measurements")
    write.add_argument("--cell", required=True)
    write.add_argument("--corner", required=True)
    write.add_argument("--build", type=Path, default=Path("build"))
    write.add_argument("--committed", action="store_true",
                       help="read what no measurement in the build gives back from the committed fragment")
    merge = commands.add_parser("merge", help="merge each corner's fragments into one library")
    merge.add_argument("--corner", action="append")
    merge.add_argument("--build", type=Path, default=Path("build"))
    for name, text in (("mep", "sweep the inverter chain and choose V_near and V_mid"),
                       ("mep-check", "re-simulate the MEP neighbourhood and the hand check")):
        study = commands.add_parser(name, help=text)
        study.add_argument("-j", "--jobs", type=int, default=2)
        study.add_argument("--build", type=Path, default=Path("build"))
    groups = commands.add_parser("groups", help="list a cell's arc groups")
    groups.add_argument("--cell", required=True)
    groups.add_argument("--corner", default=NOMINAL.name)
    promoted = commands.add_parser("promote", help="copy a fresh fragment to lib/<corner>/ after checking it")
    promoted.add_argument("--cell", required=True)
    promoted.add_argument("--corner", required=True)
    promoted.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    if args.command in ("mep", "mep-check"):
        from .mep import command
        return command(args.command == "mep-check", args.build, args.jobs)

    try:
        if args.command == "char":
            # A shell starts background jobs with SIGINT ignored, and Python then keeps it so; take it
            # back, so that an interrupt always stops the runs and files nothing.
            signal.signal(signal.SIGINT, signal.default_int_handler)
            notice = pdk_notice()
            if notice:
                print(f"spcorner: {notice}", file=sys.stderr)
            characterise(args.cell, args.corner, args.build, args.jobs or jobs_default(), args.group,
                         without_committed=args.without_committed)
        elif args.command == "groups":
            print("\n".join(group_names(args.cell, args.corner)))
        elif args.command == "promote":
            print(promote(args.cell, args.corner, args.build))
        elif args.command == "write":
            print(write_cell(args.cell, args.corner, args.build, committed=args.committed))
        elif args.command == "merge":
            for corner in args.corner or corners_with_fragments(args.build):
                print(merge_corner(corner, args.build))
    except (CharError, CornerError, KitError, LibertyError, MergeError, RunFailed) as error:
        print(f"spcorner: {error}", file=sys.stderr)
        return 1
    except Interrupted as error:
        print(f"spcorner: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("spcorner: interrupted", file=sys.stderr)
        return 130
    return 0
