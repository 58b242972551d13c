import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from jiskin.char import capacitance, grid, liberty, power, timing
from jiskin.char.cells import cell as find_cell
from jiskin.char.corners import corner as find_corner
from jiskin.kit import cell_area, open_kit

GENERATOR = "jiskin char (jiskin/char/liberty.py)"


def _arc_job(args):
    cell, arc, corner, netlist, models, folder, slews, loads = args
    return timing.characterise(cell, arc, corner, netlist, models, folder, slews, loads)


def _pin_job(args):
    cell, pin, corner, netlist, models, folder = args
    return capacitance.characterise(cell, pin, corner, netlist, models, folder)


def _leakage_job(args):
    cell, corner, netlist, models, folder = args
    return power.characterise_leakage(cell, corner, netlist, models, folder)


def characterise(corner_name: str, cell_names, netlists: Path, out: Path, run: Path, report: Path,
                 jobs: int | None = None, slews=None, loads=None) -> Path:
    corner = find_corner(corner_name)
    cells = [find_cell(name) for name in cell_names]
    kit = open_kit()
    models = kit.model_files(corner.process, corner.res, corner.cap)
    slews = grid.check_index("input slew", [value * 1e-9 for value in grid.SLEWS_NS] if slews is None else slews)
    loads = grid.check_index("load", [value * 1e-12 for value in grid.LOADS_PF] if loads is None else loads)
    started = time.monotonic()

    arc_jobs, pin_jobs, leakage_jobs = [], [], []
    for cell in cells:
        netlist = netlists / f"{cell.name}.spice"
        for arc in cell.arcs:
            folder = run / corner.name / f"{cell.short}_{arc.name}"
            arc_jobs.append((cell, arc, corner, netlist, models, folder, slews, loads))
        for pin in cell.inputs:
            folder = run / corner.name / f"{cell.short}_{pin}_capacitance"
            pin_jobs.append((cell, pin, corner, netlist, models, folder))
        leakage_jobs.append((cell, corner, netlist, models, run / corner.name / f"{cell.short}_leakage"))

    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        arc_futures = [pool.submit(_arc_job, job) for job in arc_jobs]
        pin_futures = [pool.submit(_pin_job, job) for job in pin_jobs]
        leakage_futures = [pool.submit(_leakage_job, job) for job in leakage_jobs]
        arc_results = [future.result() for future in arc_futures]
        pin_results = [future.result() for future in pin_futures]
        leakage_results = [future.result() for future in leakage_futures]

    energy_checks = {}
    for tables in arc_results:
        energy_checks[(tables.cell, tables.arc.name)] = power.check_energy(tables, corner)

    results = []
    for cell, leakage in zip(cells, leakage_results):
        arcs = [tables for tables in arc_results if tables.cell == cell.name]
        pins = {job[1]: measured for job, measured in zip(pin_jobs, pin_results) if job[0].name == cell.name}
        energy = [power.internal_energy(tables, corner) for tables in arcs]
        results.append(liberty.CellResult(cell, cell_area(kit.cell_lef, cell.name), pins, arcs, leakage, energy))

    path = out / corner.name / f"jiskin_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(corner, results, slews, loads, GENERATOR))
    write_report(report / f"char_{corner.name}.txt", corner, results, energy_checks, slews, loads,
                 time.monotonic() - started)
    return path


def write_report(path: Path, corner, results, energy_checks, slews, loads, seconds: float) -> None:
    lines = [
        f"Characterisation at {corner.name} ({corner.vdd} V, {corner.temp} C, models {corner.process}, "
        f"res {corner.res}, cap {corner.cap})",
        f"grid: {len(slews)} input slews from {slews[0] * 1e9:g} to {slews[-1] * 1e9:g} ns, "
        f"{len(loads)} loads from {loads[0] * 1e12:g} to {loads[-1] * 1e12:g} pF",
        f"wall time: {seconds:.1f} s",
        "",
        f"{'cell':28} {'pin':4} {'rise fF':>9} {'fall fF':>9} {'AC fF':>9} {'apart':>7}",
    ]
    for result in results:
        for pin, measured in result.pins.items():
            lines.append(
                f"{result.cell.name:28} {pin:4} {measured.rise * 1e15:9.4f} {measured.fall * 1e15:9.4f} "
                f"{measured.ac * 1e15:9.4f} {measured.mismatch:7.2%}"
            )
    lines += ["", f"leakage at gmin {power.GMIN:g} S and {power.GMIN_CHECK:g} S:",
              f"{'cell':28} {'state':6} {'nW':>10} {'check nW':>10}"]
    for result in results:
        for state, value in result.leakage.by_state.items():
            lines.append(f"{result.cell.name:28} {state:6} {value * 1e9:10.5f} {result.leakage.check[state] * 1e9:10.5f}")
    lines += ["", "supply energy of the fastest rising output into the largest load against C V^2:"]
    for (cell, arc), apart in energy_checks.items():
        lines.append(f"{cell:28} {arc:6} {apart:7.2%} apart")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
