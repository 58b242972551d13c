import argparse
import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from jiskin.wire import hand, xsection
from jiskin.wire.filament import Solver, frequencies
from jiskin.wire.rl import corner_conditions
from jiskin.wire.stack import read_stack
from jiskin.wire.xsection import UM

# Plane layer, plane width in um and floating layer under it, for a 1.6 um met5 signal
CANDIDATES = [
    ("met3", 40.0, "met1"),
    ("met3", 40.0, "met2"),
    ("met3", 8.0, "met2"),
    ("met3", 6.0, "met2"),
    ("met3", 4.0, "met2"),
    ("met4", 40.0, "met2"),
    ("met4", 40.0, "met3"),
]
FLOATING_WIDTH = 40.0


def measure(args):
    plane, plane_width, floating, corner = args
    stack = read_stack()
    conditions = corner_conditions(corner)
    line = xsection.Case("candidate", "met5", 1.6 * UM, plane, plane_width * UM, floating, FLOATING_WIDTH * UM)
    grid = frequencies()

    sweeps = []
    for with_floating in (True, False):
        parts = xsection.conductors(line, stack, conditions.res, conditions.temp, floating=with_floating)
        sweeps.append(Solver(xsection.mesh(parts)).sweep(grid))
    moved_r = np.max(np.abs(sweeps[0].resistance / sweeps[1].resistance - 1.0)) * 100.0
    moved_l = np.max(np.abs(sweeps[0].inductance / sweeps[1].inductance - 1.0)) * 100.0
    figures = {f.name: f.value for f in hand.figures(line, stack, conditions.res, conditions.temp, sweeps[0])}
    return args, moved_r, moved_l, figures["permittivity"], figures["r_hf_error_pct"], figures["l_hf_error_pct"]


def main():
    parser = argparse.ArgumentParser(description="floating-layer share and hand checks of eddy-case candidates")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    # One BLAS thread per worker, set before the spawned workers import numpy
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    jobs = [(plane, width, floating, args.corner) for plane, width, floating in CANDIDATES]
    context = multiprocessing.get_context("spawn")
    print(f"met5 1.6 um over each plane, {FLOATING_WIDTH:g} um floating layer, corner {args.corner}")
    print("plane  wg um  floating  R moved %  L moved %  permittivity  r_hf_error %  l_hf_error %")
    with ProcessPoolExecutor(max_workers=args.jobs, mp_context=context) as pool:
        for (plane, width, floating, _), moved_r, moved_l, permittivity, r_hf, l_hf in pool.map(measure, jobs):
            print(f"{plane:5}  {width:5g}  {floating:8}  {moved_r:9.2f}  {moved_l:9.2f}  {permittivity:12.2f}  "
                  f"{r_hf:12.1f}  {l_hf:12.1f}")


if __name__ == "__main__":
    main()
