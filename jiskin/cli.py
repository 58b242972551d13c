import argparse
import sys
from pathlib import Path

from jiskin.char.cells import CELLS
from jiskin.ladder.foster import SECTIONS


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


def stack(args) -> int:
    from jiskin.wire import stack as layers

    return layers.bench() if args.bench else layers.run(Path(args.out))


def rl(args) -> int:
    from jiskin.wire import rl as sweep
    from jiskin.wire.xsection import CASES

    if args.bench:
        return sweep.bench(Path(args.out), Path(args.report), args.jobs)
    return sweep.run(args.corner or ["tt"], args.cases or list(CASES), args.mesh, Path(args.out),
                     Path(args.report), args.jobs, args.whole_grid)


def fit(args) -> int:
    from jiskin.model import fit as model
    from jiskin.wire.xsection import CASES

    if args.bench:
        return model.bench(Path(args.out), Path(args.report), Path(args.pending), args.jobs)
    return model.run(args.corner or ["tt"], args.cases or list(CASES), Path(args.reference), Path(args.out),
                     Path(args.report))


def ladder(args) -> int:
    from jiskin.ladder import stage
    from jiskin.wire.xsection import CASES

    if args.bench:
        return stage.bench(Path(args.out), Path(args.report), Path(args.pending), args.sections, Path(args.run),
                           args.jobs)
    return stage.run(args.corner or ["tt"], args.cases or list(CASES), Path(args.models), Path(args.reference),
                     Path(args.out), Path(args.report), args.sections, Path(args.run), Path(args.pending))


def solver(args) -> int:
    from jiskin.ladder import solver as stage

    if args.bench:
        return stage.bench(Path(args.out), Path(args.report), Path(args.run), args.jobs)
    return stage.run(Path(args.ladders), Path(args.out), Path(args.report), Path(args.run))


def driver(args) -> int:
    from jiskin.driver import playback

    if args.bench:
        return playback.bench(Path(args.run), Path(args.netlists), args.jobs)
    return playback.run(args.corner or ["tt"], args.cells or list(playback.CELLS), Path(args.netlists),
                        Path(args.out), Path(args.report), Path(args.run), args.jobs)


def bench(args) -> int:
    from jiskin.bench import stage

    if args.bench:
        return stage.bench(Path(args.run), Path(args.netlists), Path(args.pending), Path(args.config), args.jobs)
    return stage.run(args.corner or ["tt"], Path(args.ladders), Path(args.drivers), Path(args.netlists),
                     Path(args.out), Path(args.report), Path(args.run), Path(args.pending), args.jobs)


def shift(args) -> int:
    from jiskin.bench import stage

    if args.bench:
        return stage.shift_bench(Path(args.run), Path(args.pending), args.jobs)
    return stage.shift_run(args.corner or ["tt"], Path(args.ladders), Path(args.out), Path(args.report),
                           Path(args.run), Path(args.pending))


def sta(args) -> int:
    from jiskin.sta import stage

    if args.bench:
        return stage.bench(Path(args.run), Path(args.netlists), Path(args.pending), Path(args.config), args.jobs)
    return stage.run(args.corner or ["tt"], Path(args.benches), Path(args.report), Path(args.run), Path(args.config),
                     args.jobs)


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


def output_options(command, out: str) -> None:
    """Options that every wire stage takes."""
    command.add_argument("--out", default=out)
    command.add_argument("--report", default="build/report")
    command.add_argument("--jobs", type=int, help="filament solver processes (default: one per core this process may use)")


def wire_options(command, out: str) -> None:
    """Options of the wire stages that run over corners and cases."""
    command.add_argument("--corner", nargs="*", help="corners (default: tt)")
    command.add_argument("--cases", nargs="*", help="cases (default: every case)")
    output_options(command, out)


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

    command = commands.add_parser("stack", help="read the kit's layer data and cross-check it against the tech LEF")
    command.add_argument("--out", default="build/stack")
    command.add_argument("--bench", action="store_true",
                         help="print the figures of spec row stack at the res corner in SIGNOFF_RES")
    command.set_defaults(handler=stack)

    command = commands.add_parser("rl", help="solve R(f) and L(f) of the cases with the filament solver")
    wire_options(command, "build/rl")
    command.add_argument("--mesh", choices=("sample", "all"), default="sample",
                         help="halving check on the CI sample (m5w4) or on every case")
    command.add_argument("--whole-grid", action="store_true",
                         help="halving check at every grid point, not only at the four of the CI sample")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: every case at the corner in SIGNOFF_CORNER, SIGNOFF_RES and SIGNOFF_TEMP")
    command.set_defaults(handler=rl)

    command = commands.add_parser("fit", help="fit the piecewise model to the solver's R(f) and L(f)")
    wire_options(command, "build/fit")
    command.add_argument("--reference", default="build/rl", help="folder of the solver's CASE_CORNER.csv files")
    command.add_argument("--pending", default="signoff/pending", help="list that names the cases left out")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: solve and fit every case at the corner in SIGNOFF_CORNER")
    command.set_defaults(handler=fit)

    command = commands.add_parser("ladder", help="synthesise the Foster ladder of each written model and judge its line")
    wire_options(command, "build/ladder")
    command.add_argument("--models", default="build/fit", help="folder of the written CASE_CORNER.json models")
    command.add_argument("--reference", default="build/rl", help="folder of the solver's CASE_CORNER.csv files")
    command.add_argument("--sections", type=int, default=SECTIONS, help=f"section corners (default: {SECTIONS})")
    command.add_argument("--run", default="build/run/ladder", help="folder of the ngspice runs")
    command.add_argument("--pending", default="signoff/pending", help="list that names the models and ladders left out")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: solve, fit and synthesise every case at the corner in SIGNOFF_CORNER")
    command.set_defaults(handler=ladder)

    command = commands.add_parser("solver", help="run the fixed linear decks in ngspice and in the own MNA solver")
    command.add_argument("--ladders", default="build/ladder", help="folder of the written CASE_CORNER.json ladders")
    output_options(command, "build/solver")
    command.add_argument("--run", default="build/run/solver", help="folder of the ngspice runs")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: solve, fit and synthesise m5w4 at tt afresh, then print the figures")
    command.set_defaults(handler=solver)

    command = commands.add_parser("driver", help="build the table and Thevenin driver models and play them back")
    command.add_argument("--corner", nargs="*", help="corners (default: tt)")
    command.add_argument("--cells", nargs="*", help="full or short cell names (default: inv_2 and clkbuf_4)")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--out", default="build/driver")
    command.add_argument("--report", default="build/report")
    command.add_argument("--run", default="build/run/driver", help="folder of the ngspice runs")
    command.add_argument("--jobs", type=int, help="worker processes (default: one per core this process may use)")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: build both models at the corner in SIGNOFF_CORNER and print the "
                              "playback figures; the models and the report go under --run")
    command.set_defaults(handler=driver)

    command = commands.add_parser("bench", help="run each driver into each written ladder, full and RC, in ngspice "
                                                "and in the own solver")
    command.add_argument("--corner", nargs="*", help="corners (default: tt)")
    command.add_argument("--ladders", default="build/ladder", help="folder of the written CASE_CORNER.json ladders")
    command.add_argument("--drivers", default="build/driver", help="folder of the written driver models")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--out", default="build/bench")
    command.add_argument("--report", default="build/report")
    command.add_argument("--run", default="build/run/bench", help="folder of the ngspice runs")
    command.add_argument("--pending", default="signoff/pending", help="list that names the cases left out")
    command.add_argument("--config", default="signoff/jiskin.toml",
                         help="configuration that names each written Liberty, against which OpenSTA reads the files")
    command.add_argument("--jobs", type=int, help="worker processes (default: one per core this process may use)")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: build the ladders and driver models at the corner in SIGNOFF_CORNER "
                              "afresh and print the figures of the CI sample; the files go under --run")
    command.set_defaults(handler=bench)

    command = commands.add_parser("shift", help="run the three shift study points, full and RC, in ngspice and in "
                                                "the own solver")
    command.add_argument("--corner", nargs="*", help="corners (default: tt)")
    command.add_argument("--ladders", default="build/ladder", help="folder of the written CASE_CORNER.json ladders")
    command.add_argument("--out", default="build/bench")
    command.add_argument("--report", default="build/report")
    command.add_argument("--run", default="build/run/shift", help="folder of the ngspice runs")
    command.add_argument("--pending", default="signoff/pending", help="list that names the cases passed over")
    command.add_argument("--jobs", type=int, help="filament solver processes (default: one per core this process may use)")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: synthesise the ladder at the corner in SIGNOFF_CORNER afresh and print "
                              "the shift figures; the files go under --run")
    command.set_defaults(handler=shift)

    command = commands.add_parser("sta", help="time each bench path in OpenSTA with Liberty and SPEF, and with the "
                                              "SDF wire delay added, against ngspice")
    command.add_argument("--corner", nargs="*", help="corners (default: tt)")
    command.add_argument("--benches", default="build/bench", help="folder of the bench records and their files")
    command.add_argument("--report", default="build/report")
    command.add_argument("--run", default="build/run/sta", help="folder of the OpenSTA and ngspice runs")
    command.add_argument("--config", default="signoff/jiskin.toml", help="configuration that names each written Liberty")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--pending", default="signoff/pending", help="list that names the cases left out")
    command.add_argument("--jobs", type=int, help="worker processes (default: one per core this process may use)")
    command.add_argument("--bench", action="store_true",
                         help="signoff bench: build the ladders and driver models at the corner in SIGNOFF_CORNER "
                              "afresh, write the CI sample's files and time them in OpenSTA; the files go under --run")
    command.set_defaults(handler=sta)

    command = commands.add_parser("pending", help="check the list of unmet figures against the gate rule and print it")
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--config", default="signoff/jiskin.toml")
    command.set_defaults(handler=pending)

    args = parser.parse_args(argv)
    return args.handler(args)


if __name__ == "__main__":
    sys.exit(main())
