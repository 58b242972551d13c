import csv
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from jiskin.bench import files as timing_files
from jiskin.bench import point as points
from jiskin.bench import stage as wire_bench
from jiskin.bench.files import PointFiles
from jiskin.bench.opensta import EDGES, RUNS, StaError, liberties, liberty_of, run_path
from jiskin.bench.point import PS, PointResult
from jiskin.bench.verilog import BenchPath, PathError, bench_path
from jiskin.common.pool import workers
from jiskin.driver.model import RAMP
from jiskin.wire import rl

GENERATOR = "jiskin sta (jiskin/sta/stage.py)"

ERRORS = wire_bench.ERRORS + (StaError, PathError, KeyError, OSError)


@dataclass(frozen=True)
class StaPoint:
    """One bench point as STA sees it: its files and ngspice's delay from the input to the receiver's output
    on the full line, by the line's edge."""

    case: str
    cell: str
    length: float
    corner: str
    files: PointFiles
    spice: dict

    @property
    def name(self) -> str:
        return f"{self.case} {self.cell} {self.length * 1e3:g} mm at {self.corner}"

    @property
    def path(self) -> BenchPath:
        return bench_path(self.cell)


def point_from_result(result: PointResult, files: PointFiles) -> StaPoint:
    return StaPoint(result.case, result.cell, result.length, result.corner, files,
                    {edge: result.figure("ngspice", "full", edge).end.delay
                     for edge in result.edges if ("ngspice", "full", edge) in result.figures})


def point_from_record(item: dict) -> StaPoint:
    files = PointFiles(*(Path(item["files"][name]) for name in ("verilog", "spef", "sdf")))
    spice = {edge: item["edges"][edge]["ngspice_full"]["path_delay_s"] for edge in EDGES}
    return StaPoint(item["case"], item["cell"], item["length_m"], item["corner"], files, spice)


def path_errors(point: StaPoint, arrivals: dict) -> dict:
    """Signed error of each STA run against ngspice's full path delay in percent, by (run, line edge)."""
    errors = {}
    for edge in EDGES:
        want = point.spice[edge]
        if not (math.isfinite(want) and want > 0.0):
            raise StaError(f"{point.name}: ngspice's path delay of the line's {edge} is {want!r} s")
        for run in RUNS:
            errors[(run, edge)] = 100.0 * (arrivals[(run, point.path.end_edge(edge))]["arrival"] - want) / want
    return errors


def worst_error(errors: dict, run: str = "sdf") -> tuple[float, str]:
    """Largest error in size of one run, and the line's edge that has it."""
    found = [(abs(value), edge) for (which, edge), value in errors.items() if which == run]
    if not found:
        raise StaError(f"no {run} timing to judge")
    return max(found, key=lambda item: item[0])


def _path_job(args):
    point, liberty, timed, folder = args
    return run_path(point.path, point.files, liberty, RAMP, points.RECEIVER_LOAD, timed, folder)


def time_points(sta_points: list[StaPoint], liberty: Path, timed: bool, folder: Path, pool) -> list[dict]:
    jobs = [pool.submit(_path_job, (point, liberty, timed, folder / timing_files.stem(point)))
            for point in sta_points]
    return [job.result() for job in jobs]


# Report

def rows(sta_points: list[StaPoint], arrivals: list[dict]) -> list[dict]:
    found = []
    for point, arrived in zip(sta_points, arrivals):
        errors = path_errors(point, arrived)
        for edge in EDGES:
            end = point.path.end_edge(edge)
            found.append({"corner": point.corner, "case": point.case, "cell": point.cell,
                          "length_mm": f"{point.length * 1e3:g}", "line_edge": edge, "port_edge": end,
                          "ngspice_ps": f"{point.spice[edge] * PS:.3f}",
                          "rc_ps": f"{arrived[('rc', end)]['arrival'] * PS:.3f}",
                          "sdf_ps": f"{arrived[('sdf', end)]['arrival'] * PS:.3f}",
                          "rc_wire_ps": f"{arrived[('rc', end)]['wire'] * PS:.4f}",
                          "sdf_wire_ps": f"{arrived[('sdf', end)]['wire'] * PS:.4f}",
                          "rc_error_pct": f"{errors[('rc', edge)]:.4f}", "sdf_error_pct": f"{errors[('sdf', edge)]:.4f}"})
    return found


def write_csv(table: list[dict], file: Path) -> Path:
    file.parent.mkdir(parents=True, exist_ok=True)
    with file.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return file


def write_histogram(table: list[dict], corner: str, file: Path) -> Path:
    """The RC timing's error against ngspice's full run, one histogram per line length on one error axis."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lengths = sorted({row["length_mm"] for row in table}, key=float)
    errors = [float(row["rc_error_pct"]) for row in table]
    low, high = min(errors + [0.0]), max(errors + [0.0])
    edges = [low + (high - low) * step / 20 for step in range(21)] if high > low else 20
    figure, axes = plt.subplots(len(lengths), 1, sharex=True, figsize=(6.4, 1.4 + 1.2 * len(lengths)), squeeze=False)
    for axis, length in zip(axes[:, 0], lengths):
        axis.hist([float(row["rc_error_pct"]) for row in table if row["length_mm"] == length], bins=edges,
                  color="tab:blue")
        axis.set_ylabel(f"{length} mm")
        axis.grid(True, alpha=0.3)
    axes[0, 0].set_title(f"RC timing's path delay error at {corner}, edges per bin")
    axes[-1, 0].set_xlabel("error against ngspice's full run (%)")
    figure.tight_layout()
    figure.savefig(file, dpi=100)
    plt.close(figure)
    return file


def report(corner: str, liberty: Path, timed: bool, sta_points: list[StaPoint], table: list[dict]) -> str:
    lines = [f"STA of the bench path at {corner}, from {GENERATOR}",
             f"OpenSTA runs sta/path.tcl on each point, linked against {liberty}, with warnings fatal and every net "
             f"annotated."]
    if not timed:
        lines.append(f"{corner} has no Liberty of its own, so its files are read and annotated only, and no path is "
                     f"timed (design review finding 23).")
        lines += [f"read: {point.name}: {point.files.spef.name}, {point.files.sdf.name}" for point in sta_points]
        return "\n".join(lines) + "\n"
    lines += ["Delay from the input's 50% to the receiver output's 50% in ps: ngspice full, OpenSTA with Liberty and "
              "SPEF (RC), and with the SDF wire delay added, then the error of each in percent, and the line's wire "
              "delay in each OpenSTA run in ps.",
              "case | driver | length (mm) | line edge | ngspice | RC | SDF | RC error | SDF error | RC wire | SDF wire"]
    for row in table:
        lines.append(" | ".join(row[name] for name in ("case", "cell", "length_mm", "line_edge", "ngspice_ps", "rc_ps",
                                                        "sdf_ps", "rc_error_pct", "sdf_error_pct", "rc_wire_ps",
                                                        "sdf_wire_ps")))
    for run in RUNS:
        worst = max(table, key=lambda row: abs(float(row[f"{run}_error_pct"])))
        lines.append(f"worst {run} error: {float(worst[f'{run}_error_pct']):+.3f}% on {worst['case']} {worst['cell']} "
                     f"{worst['length_mm']} mm, line {worst['line_edge']}")
    return "\n".join(lines) + "\n"


def run(corners: list[str], bench_folder: Path, report_folder: Path, run_folder: Path, config: Path,
        jobs: int | None) -> int:
    """make sta: every point that make bench wrote, timed where the corner has its own Liberty."""
    try:
        libraries = liberties(config)
        report_folder.mkdir(parents=True, exist_ok=True)
        with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
            for corner in corners:
                source = bench_folder / f"bench_{corner}.json"
                if not source.is_file():
                    raise StaError(f"bench record missing: {source}")
                sta_points = [point_from_record(item) for item in json.loads(source.read_text())["points"]]
                if not sta_points:
                    raise StaError(f"{source}: no bench point")
                liberty, timed = liberty_of(corner, libraries)
                arrivals = time_points(sta_points, liberty, timed, run_folder / corner, pool)
                table = rows(sta_points, arrivals) if timed else []
                written = []
                if timed:
                    written.append(write_csv(table, report_folder / f"sta_rc_error_{corner}.csv"))
                    written.append(write_histogram(table, corner, report_folder / f"sta_rc_error_{corner}.png"))
                path = report_folder / f"sta_{corner}.txt"
                path.write_text(report(corner, liberty, timed, sta_points, table))
                for file in written + [path]:
                    print(f"wrote {file}")
    except ERRORS as error:
        print(f"jiskin sta: {error}", file=sys.stderr)
        return 1
    return 0


# Signoff bench

def _full_job(args):
    wire, driver, length, folder, spice, base = args
    return points.run_point(wire, driver, length, folder, base, ("full",), spice)


def bench_text(corner: str, absent: dict, timed: bool, sta_points: list[StaPoint], arrivals: list[dict],
               halving: dict) -> str:
    """The figures of the sta bench; halving holds each timed point's move under halved steps, by point name."""
    lines = [f"# {name} at {corner}: no written ladder, listed as {key}" for name, key in absent.items()]
    for point, arrived in zip(sta_points, arrivals):
        if not timed:
            lines.append(f"# {point.name}: {point.files.spef.name} and {point.files.sdf.name} read by OpenSTA with no "
                         f"warning, every net annotated; no Liberty of {corner}, so not timed")
            continue
        errors = path_errors(point, arrived)
        value, edge = worst_error(errors)
        lines.append(f"# {point.name}: ngspice {point.spice['rise'] * PS:.2f}/{point.spice['fall'] * PS:.2f} ps on the "
                     f"line's rise/fall, RC error {errors[('rc', 'rise')]:+.3f}/{errors[('rc', 'fall')]:+.3f}%, "
                     f"SDF error {errors[('sdf', 'rise')]:+.3f}/{errors[('sdf', 'fall')]:+.3f}%, worst on {edge}")
        lines.append(f"path_error_pct = {value:.4f}")
        move, which = halving[point.name]
        lines.append(f"# {point.name}, both largest steps halved: the path moves most on {which}")
        lines.append(f"path_halving_ps = {move * PS:.4f}")
    return "\n".join(lines) + "\n"


def bench(run_folder: Path, netlists: Path, pending: Path, config: Path, jobs: int | None) -> int:
    """jiskin sta --bench: the CI sample at signoff's corner, each full line through the solver for its SDF and,
    where the corner has its own Liberty, through ngspice for the path, then OpenSTA on each point's files."""
    try:
        conditions = rl.signoff_conditions()
        corner = conditions.corner
        liberty, timed = liberty_of(corner, liberties(config))
        folder = run_folder / "bench" / corner
        with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
            wires, absent, drivers = wire_bench.fresh_setting(conditions, netlists, pending, folder, pool, jobs)
            setting = [(wire, driver, length) for wire in wires.values() for driver in drivers
                       for length in wire_bench.SAMPLE_LENGTHS]
            places = [wire_bench.point_folder(folder / "points", wire, driver, length) for wire, driver, length in setting]
            jobs_of = [pool.submit(_full_job, (wire, driver, length, place, timed, None))
                       for (wire, driver, length), place in zip(setting, places)]
            results = [job.result() for job in jobs_of]

            # ngspice's path delay is the reference of sta_path, so each timed point runs again at half its steps
            halving = {}
            if timed:
                again = [pool.submit(_full_job, (wire, driver, length, place / "halved", True, result))
                         for (wire, driver, length), place, result in zip(setting, places, results)]
                halving = {result.name: points.path_halving_change(result, job.result())
                           for result, job in zip(results, again)}
            sta_points = [point_from_result(result, timing_files.write_point(result, wire, driver, folder / "files"))
                          for result, (wire, driver, _) in zip(results, setting)]
            arrivals = time_points(sta_points, liberty, timed, folder / "sta", pool)
        text = bench_text(corner, absent, timed, sta_points, arrivals, halving)
    except ERRORS as error:
        print(f"jiskin sta --bench: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0
