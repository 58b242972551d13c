import argparse
import os
import sys
import time
from pathlib import Path

# One BLAS thread, set before numpy loads, so that the solver runs on one core as ngspice does
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

from jiskin.common import ngspice  # noqa: E402
from jiskin.ladder import line, segment, solver  # noqa: E402
from jiskin.ladder.stage import capacitance, read_ladder, timing_excess  # noqa: E402
from jiskin.sim import mna  # noqa: E402
from jiskin.wire import xsection  # noqa: E402
from jiskin.wire.stack import read_stack  # noqa: E402

PS = 1e12


def points(count: int, least: float, most: float, slew: float) -> list[line.Point]:
    resistances = np.geomspace(least, most, count)
    return [line.Point(f"r{index:03d}", 5e-3, 5e-15, float(ohms), slew) for index, ohms in enumerate(resistances)]


def main() -> int:
    parser = argparse.ArgumentParser(description="time the 5 mm ladder deck in the own solver and in ngspice")
    parser.add_argument("--ladder", default="build/ladder/m5w4_tt.json")
    parser.add_argument("--count", type=int, default=100)
    parser.add_argument("--least", type=float, default=10.0, help="lowest source resistance in ohm")
    parser.add_argument("--most", type=float, default=10e3, help="highest source resistance in ohm")
    parser.add_argument("--slew", type=float, default=100e-12, help="input slew, 20%% to 80%%, in s")
    parser.add_argument("--sections", type=int, default=solver.LADDER_SECTIONS)
    parser.add_argument("--run", default="build/run/benchmark_solver")
    args = parser.parse_args()

    wire = read_ladder(Path(args.ladder))
    per_metre = capacitance(xsection.case(solver.CASE), read_stack(), solver.CORNER)
    sweep = points(args.count, args.least, args.most, args.slew)
    decks = [segment.point_netlist(wire, per_metre, point, args.sections) for point in sweep]

    # Own solver, every point in this process
    solved, steps, own_times = [], 0, []
    for netlist, stop in decks:
        started = time.perf_counter()
        result = mna.transient(netlist, stop)
        solved.append(mna.measure(netlist, result)[("far", 1)])
        own_times.append(time.perf_counter() - started)
        steps += result.steps
    own = sum(own_times)

    # ngspice, one batch process per deck as the bench runs it, at the reference step
    texts = [netlist.deck(stop, segment.STEP_SHARE * point.slew) for (netlist, stop), point in zip(decks, sweep)]
    folder = Path(args.run)
    spice, spice_times = [], []
    for (netlist, _), point, text in zip(decks, sweep, texts):
        started = time.perf_counter()
        output = ngspice.run(text, folder / point.name, name="line.sp")
        spice.append(mna.reference_figures(netlist, output)[("far", 1)])
        spice_times.append(time.perf_counter() - started)
    reference = sum(spice_times)

    worst = max(timing_excess(got, want, solver.SHARE, solver.FLOOR)[0] for got, want in zip(solved, spice))
    print(f"{args.count} points of {sweep[0].length * 1e3:g} mm m5w4 at tt in {args.sections} pi sections, "
          f"{args.slew * PS:g} ps input, source from {args.least:g} to {args.most:g} ohm")
    print(f"solver:  {own:.2f} s, {own / args.count:.4f} s per point, {steps} steps")
    print(f"ngspice: {reference:.2f} s, {reference / args.count:.4f} s per point")
    print(f"ratio ngspice / solver: {reference / own:.2f}")
    for index in (0, len(sweep) // 2, len(sweep) - 1):
        print(f"  at {sweep[index].source_ohms:.4g} ohm: solver {own_times[index]:.3f} s, "
              f"ngspice {spice_times[index]:.3f} s")
    print(f"worst solver excess against ngspice over the points: {worst:.3f} of 1% or 0.5 ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
