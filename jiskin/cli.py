import argparse
import sys
from pathlib import Path

from jiskin.char.cells import CELLS


def char(args) -> int:
    from jiskin.char.run import characterise

    path = characterise(
        args.corner,
        args.cells or list(CELLS),
        Path(args.netlists),
        Path(args.out),
        Path(args.run),
        Path(args.report),
        jobs=args.jobs,
        whole_grid=args.whole_grid,
    )
    print(f"wrote {path}")
    return 0


def pending(args) -> int:
    from jiskin.pending import PendingError, check

    try:
        rows = check(Path(args.pending), Path(args.config))
    except PendingError as error:
        print(f"jiskin pending: {error}", file=sys.stderr)
        return 1
    print(Path(args.pending).read_text(), end="")
    print(f"{len(rows)} rows pending")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="jiskin")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", help="characterise the drivers at one corner into Liberty")
    command.add_argument("--corner", default="tt")
    command.add_argument("--cells", nargs="*", help="full or short cell names (default: every built cell)")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--out", default="build/lib")
    command.add_argument("--run", default="build/run/char")
    command.add_argument("--report", default="build/report")
    command.add_argument("--jobs", type=int, help="worker processes (default: one per core this process may use)")
    command.add_argument("--whole-grid", action="store_true",
                         help="run the convergence check on every grid point, not only the sample")
    command.set_defaults(handler=char)

    command = commands.add_parser("pending", help="check the list of unmet figures against the gate rule and print it")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--config", default="signoff/jiskin.toml")
    command.set_defaults(handler=pending)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
