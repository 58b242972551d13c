import argparse
import json
import os
import subprocess
import sys
import time

SINGLE_THREAD = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
MESHES = ("converged", "halved")


def measure(case_name: str, mesh_name: str, corner: str, repeats: int) -> dict:
    # Import numpy only here, in a child whose environment already holds one BLAS thread
    import resource

    from jiskin.wire import xsection
    from jiskin.wire.filament import Solver, frequencies
    from jiskin.wire.rl import corner_conditions
    from jiskin.wire.stack import read_stack

    conditions = corner_conditions(corner)
    stack = read_stack()
    parts = xsection.conductors(xsection.case(case_name), stack, conditions.res, conditions.temp)
    grid = xsection.mesh(parts)
    if mesh_name == "halved":
        grid = xsection.halved(grid)
    points = [10e6, 1e9, 10e9, float(frequencies()[-1])]
    start_kb = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss

    started = time.perf_counter()
    solver = Solver(grid)
    build = time.perf_counter() - started

    started = time.perf_counter()
    for _ in range(repeats):
        for frequency in points:
            solver.impedance(frequency)
    per_frequency = (time.perf_counter() - started) / (repeats * len(points))

    # Count the threads after the solves, so that a BLAS pool that ignored the limit shows up
    with open("/proc/self/status") as status:
        threads = next(int(line.split()[1]) for line in status if line.startswith("Threads:"))

    return {
        "case": case_name,
        "mesh": mesh_name,
        "filaments": grid.size,
        "build_s": build,
        "per_frequency_s": per_frequency,
        "start_mb": start_kb * 1024 / 1e6,
        "peak_mb": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024 / 1e6,
        "threads": threads,
        "frequencies": points,
    }


def run_child(case_name: str, mesh_name: str, corner: str, repeats: int) -> dict:
    command = [sys.executable, os.path.abspath(__file__), "--cases", case_name, "--corner", corner,
               "--repeats", str(repeats), "--child", mesh_name]
    done = subprocess.run(command, env={**os.environ, **SINGLE_THREAD}, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise SystemExit(f"benchmark of {case_name} {mesh_name} failed with exit code {done.returncode}")
    return json.loads(done.stdout)


def table(records: list[dict]) -> str:
    heading = ["case", "mesh", "filaments", "build s", "s per frequency", "start MB", "peak MB"]
    rows = [[r["case"], r["mesh"], str(r["filaments"]), f"{r['build_s']:.2f}", f"{r['per_frequency_s']:.3f}",
             f"{r['start_mb']:.0f}", f"{r['peak_mb']:.0f}"] for r in records]
    widths = [max(len(row[i]) for row in [heading, *rows]) for i in range(len(heading))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [heading, *rows]]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main() -> int:
    parser = argparse.ArgumentParser(description="Time and memory of the filament solver, one BLAS thread.")
    parser.add_argument("--cases", nargs="+", default=["m5w4", "m5eddy", "m4w16"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--repeats", type=int, default=3,
                        help="passes over the frequency set in each measurement (default 3)")
    parser.add_argument("--child", choices=MESHES, help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    if args.child:
        print(json.dumps(measure(args.cases[0], args.child, args.corner, args.repeats)))
        return 0

    # One measurement at a time, each in a fresh process so that its peak memory is its own
    records = []
    for case_name in args.cases:
        for mesh_name in MESHES:
            record = run_child(case_name, mesh_name, args.corner, args.repeats)
            records.append(record)
            print(f"{case_name} {mesh_name}: {record['filaments']} filaments done", file=sys.stderr)

    points = ", ".join(f"{f / 1e9:g} GHz" for f in records[0]["frequencies"])
    print(f"corner {args.corner}, one BLAS thread, frequencies {points}, repeats {args.repeats}")
    print(table(records))
    for record in records:
        if record["threads"] != 1:
            print(f"warning: {record['case']} {record['mesh']} ran with {record['threads']} threads")
    return 0


if __name__ == "__main__":
    sys.exit(main())
