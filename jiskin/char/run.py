import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from jiskin.char import capacitance, grid, index, liberty, power, timing
from jiskin.char.cells import CellMiss
from jiskin.char.cells import cell as find_cell
from jiskin.common.corners import corner as find_corner
from jiskin.common.pool import workers
from jiskin.kit import cell_area, open_kit

GENERATOR = "jiskin char (jiskin/char/liberty.py)"
# Points per ngspice process at least, so that the 0.4 s of model loading stays small beside the runs
LEAST_CHUNK = 12


@dataclass(eq=False)
class ArcWork:
    cell: object
    arc: object
    netlist: Path
    folder: Path
    results: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    moved: list = field(default_factory=list)

    @property
    def key(self) -> tuple:
        return (self.cell.name, self.arc.name)


def _measure_job(args):
    cell, arc, corner, netlist, models, folder, points, known = args
    return timing.measure(cell, arc, corner, netlist, models, folder, points, known=known)


def _converge_job(args):
    cell, arc, corner, netlist, models, folder, results, points = args
    return timing.converge(cell, arc, corner, netlist, models, folder, results, points)


def _pin_job(args):
    cell, pin, corner, netlist, models, folder = args
    return capacitance.characterise(cell, pin, corner, netlist, models, folder)


def _leakage_job(args):
    cell, corner, netlist, models, folder = args
    return power.characterise_leakage(cell, corner, netlist, models, folder)


def chunks(points: list, count: int) -> list[list]:
    """Deal the points out in turn, so that slow and fast rows spread over the processes."""
    return [part for part in (points[start::count] for start in range(count)) if part]


def measure_all(pool, corner, models, wanted: dict, label: str, count: int) -> None:
    """Run each arc's wanted points, spread over the pool, and add them to its results."""
    futures = []
    for work, points in wanted.items():
        points = [point for point in dict.fromkeys(points) if point not in work.results]
        if not points:
            continue
        known = {point: measured for point, measured in work.results.items()}
        parts = max(1, min(math.ceil(len(points) / LEAST_CHUNK), math.ceil(2 * count / max(1, len(wanted)))))
        for number, part in enumerate(chunks(points, parts)):
            folder = work.folder / label / f"chunk{number}"
            job = (work.cell, work.arc, corner, work.netlist, models, folder, part, known)
            futures.append((work, pool.submit(_measure_job, job)))
    for work, future in futures:
        work.results.update(future.result())


def settle(future):
    """The job's result, or the miss of an own bound that it raised; a failed simulation still raises."""
    try:
        return future.result()
    except CellMiss as miss:
        return miss


def judge(arcs: list, slews, loads, rounds: int, corner) -> tuple:
    """Tables of each arc, with the reasons of each cell that misses an own bound and so leaves the library."""
    arc_tables, missed, energy_checks = {}, {}, {}
    for work in arcs:
        tables = timing.tables(work.cell.name, work.arc, work.results, slews, loads)
        arc_tables[work.key] = tables
        try:
            misses = [error for error in work.errors if error.ratio > 1.0]
            if misses:
                worst = max(misses, key=lambda error: error.ratio)
                raise CellMiss(
                    f"{work.cell.name} {work.arc.name}: {len(misses)} midpoint errors over half the bound after "
                    f"{rounds} rounds, worst {worst.table} at slew {worst.point.slew * 1e9:g} ns, load "
                    f"{worst.point.load * 1e12:g} pF: {worst.value * 1e12:.3f} ps against "
                    f"{worst.interpolated * 1e12:.3f} ps interpolated"
                )
            timing.check_converged(work.cell.name, work.arc, work.moved)
            timing.check_rows(tables)
            energy_checks[work.key] = power.check_energy(tables, corner)
        except CellMiss as miss:
            missed.setdefault(work.cell.name, []).append(str(miss))
    return arc_tables, missed, energy_checks


def characterise(corner_name: str, cell_names, netlists: Path, out: Path, run: Path, report: Path,
                 jobs: int | None = None, slews=None, loads=None, whole_grid: bool = False) -> Path:
    corner = find_corner(corner_name)
    cells = [find_cell(name) for name in cell_names]
    kit = open_kit()
    models = kit.model_files(corner.process, corner.res, corner.cap)
    slews = grid.check_index("input slew", [value * 1e-9 for value in grid.SLEWS_NS] if slews is None else slews)
    loads = grid.check_index("load", [value * 1e-12 for value in grid.LOADS_PF] if loads is None else loads)
    count = jobs or workers()
    started = time.monotonic()

    arcs, pin_jobs, leakage_jobs = [], [], []
    for cell in cells:
        netlist = netlists / f"{cell.name}.spice"
        for arc in cell.arcs:
            arcs.append(ArcWork(cell, arc, netlist, run / corner.name / f"{cell.short}_{arc.name}"))
        for pin in cell.inputs:
            folder = run / corner.name / f"{cell.short}_{pin}_capacitance"
            pin_jobs.append((cell, pin, corner, netlist, models, folder))
        leakage_jobs.append((cell, corner, netlist, models, run / corner.name / f"{cell.short}_leakage"))

    with ProcessPoolExecutor(max_workers=count) as pool:
        pin_futures = [pool.submit(_pin_job, job) for job in pin_jobs]
        leakage_futures = [pool.submit(_leakage_job, job) for job in leakage_jobs]

        def run_points(wanted, label):
            measure_all(pool, corner, models, wanted, label, count)

        slews, loads, rounds = index.refine(arcs, slews, loads, run_points)

        # Edge midpoints of every interval, when asked
        if whole_grid:
            run_points({work: index.edge_midpoints(slews, loads) for work in arcs}, "edges")
            for work in arcs:
                work.errors += index.edge_errors(work.results, slews, loads)

        # Convergence sample, or every grid point when asked
        futures = []
        for work in arcs:
            points = index.grid_points(slews, loads) if whole_grid else timing.sample_points(slews, loads)
            results = {point: work.results[point] for point in points}
            for number, part in enumerate(chunks(points, max(1, math.ceil(len(points) / LEAST_CHUNK)))):
                folder = work.folder / "converge" / f"chunk{number}"
                futures.append((work, pool.submit(
                    _converge_job, (work.cell, work.arc, corner, work.netlist, models, folder, results, part))))
        for work, future in futures:
            work.moved += future.result()
        pin_results = [settle(future) for future in pin_futures]
        leakage_results = [settle(future) for future in leakage_futures]

    arc_tables, missed, energy_checks = judge(arcs, slews, loads, rounds, corner)
    for job, measured in [*zip(pin_jobs, pin_results), *zip(leakage_jobs, leakage_results)]:
        if isinstance(measured, CellMiss):
            missed.setdefault(job[0].name, []).append(str(measured))

    results = []
    for cell, leakage in zip(cells, leakage_results):
        if cell.name in missed:
            continue
        tables = [arc_tables[(cell.name, arc.name)] for arc in cell.arcs]
        pins = {job[1]: measured for job, measured in zip(pin_jobs, pin_results) if job[0].name == cell.name}
        energy = [power.internal_energy(table, corner) for table in tables]
        results.append(liberty.CellResult(cell, cell_area(kit.cell_lef, cell.name), pins, tables, leakage, energy))

    path = out / corner.name / f"jiskin_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(corner, results, slews, loads, GENERATOR))
    for name, reasons in missed.items():
        print(f"jiskin char: {name} left out of {path}: " + " | ".join(reasons), file=sys.stderr)
    write_report(report / f"char_{corner.name}.txt", corner, results, arcs, missed, energy_checks, slews, loads,
                 rounds, whole_grid, time.monotonic() - started)
    return path


def write_report(path: Path, corner, results, arcs, missed, energy_checks, slews, loads, rounds: int,
                 whole_grid: bool, seconds: float) -> None:
    lines = [
        f"Characterisation at {corner.name} ({corner.vdd} V, {corner.temp} C, models {corner.process}, "
        f"res {corner.res}, cap {corner.cap})",
        f"wall time: {seconds:.1f} s",
        "",
        f"index after {rounds} rounds of midpoint refinement:",
        f"  {len(slews)} input slews (ns): {', '.join(f'{value * 1e9:g}' for value in slews)}",
        f"  {len(loads)} loads (pF): {', '.join(f'{value * 1e12:g}' for value in loads)}",
        "",
        f"worst {'cell and edge' if whole_grid else 'cell'} midpoint error per table, bound "
        f"{index.HALF_SHARE:.1%} or {index.HALF_FLOOR * 1e12:g} ps:",
        f"{'cell':28} {'arc':6} {'table':16} {'slew ns':>9} {'load pF':>9} {'ps':>10} {'interp ps':>10} {'of bound':>9}",
    ]
    for work in arcs:
        for name, error in index.worst_by_table(work.errors).items():
            lines.append(
                f"{work.cell.name:28} {work.arc.name:6} {name:16} {error.point.slew * 1e9:9.4g} {error.point.load * 1e12:9.4g} "
                f"{error.value * 1e12:10.3f} {error.interpolated * 1e12:10.3f} {error.ratio:9.2f}"
            )
    scope = "every grid point" if whole_grid else "convergence sample"
    lines += [
        "",
        f"{scope}, step halved and reltol ten times tighter, bound {timing.SAMPLE_SHARE:.1%} or "
        f"{timing.SAMPLE_FLOOR * 1e12:g} ps; worst figure of each point:",
    ]
    if whole_grid:
        for work in arcs:
            worst = max(work.moved, key=lambda move: move.ratio)
            lines.append(f"{work.cell.name:28} {work.arc.name:6} {len(work.moved)} points, worst {describe(worst)}")
    else:
        for work in arcs:
            for move in work.moved:
                lines.append(f"{work.cell.name:28} {work.arc.name:6} {describe(move)}")
    lines += ["", f"largest step used at the grid points, each at most a {timing.STEPS_PER_EDGE}th of its output edge:"]
    for work in arcs:
        points = index.grid_points(slews, loads)
        steps = [work.results[point].step for point in points]
        lines.append(f"{work.cell.name:28} {work.arc.name:6} steps {min(steps) * 1e12:.3g} to {max(steps) * 1e12:.3g} ps")

    lines += ["", "pin capacitance, charge over each input ramp against a constant-current swing "
              f"(bounds {capacitance.RISE_AGREEMENT:.0%} rise, {capacitance.FALL_AGREEMENT:.0%} fall):",
              f"{'cell':28} {'pin':4} {'rise fF':>9} {'check fF':>9} {'apart':>7} {'fall fF':>9} {'check fF':>9} {'apart':>7}"]
    for result in results:
        for pin, measured in result.pins.items():
            lines.append(
                f"{result.cell.name:28} {pin:4} {measured.rise * 1e15:9.4f} {measured.rise_check * 1e15:9.4f} "
                f"{measured.rise_mismatch:7.2%} {measured.fall * 1e15:9.4f} {measured.fall_check * 1e15:9.4f} "
                f"{measured.fall_mismatch:7.2%}"
            )
    lines += ["", f"leakage at gmin {power.GMIN:g} S and {power.GMIN_CHECK:g} S:",
              f"{'cell':28} {'state':6} {'nW':>10} {'check nW':>10}"]
    for result in results:
        for state, value in result.leakage.by_state.items():
            lines.append(f"{result.cell.name:28} {state:6} {value * 1e9:10.5f} {result.leakage.check[state] * 1e9:10.5f}")
    lines += ["", "supply energy of the fastest rising output into the largest load against C V^2:"]
    for (cell, arc), apart in energy_checks.items():
        lines.append(f"{cell:28} {arc:6} {apart:7.2%} apart")
    lines += ["", "cells left out of the library:"]
    lines += [f"{cell}: {reason}" for cell, reasons in missed.items() for reason in reasons] or ["none"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def describe(move) -> str:
    return (
        f"{move.table} at slew {move.point.slew * 1e9:g} ns, load {move.point.load * 1e12:g} pF: "
        f"{move.value * 1e12:.3f} against {move.finer * 1e12:.3f} ps ({move.ratio:.2f} of bound)"
    )
