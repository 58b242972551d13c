import os
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from jiskin.char import capacitance, grid, liberty, timing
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


def characterise(corner_name: str, cell_names, netlists: Path, out: Path, run: Path, report: Path,
                 jobs: int | None = None, slews=None, loads=None) -> Path:
    corner = find_corner(corner_name)
    cells = [find_cell(name) for name in cell_names]
    kit = open_kit()
    models = kit.model_files(corner.process, corner.res, corner.cap)
    slews = [value * 1e-9 for value in grid.SLEWS_NS] if slews is None else list(slews)
    loads = [value * 1e-12 for value in grid.LOADS_PF] if loads is None else list(loads)
    started = time.monotonic()

    arc_jobs, pin_jobs = [], []
    for cell in cells:
        netlist = netlists / f"{cell.name}.spice"
        for arc in cell.arcs:
            folder = run / corner.name / f"{cell.short}_{arc.name}"
            arc_jobs.append((cell, arc, corner, netlist, models, folder, slews, loads))
        for pin in cell.inputs:
            folder = run / corner.name / f"{cell.short}_{pin}_capacitance"
            pin_jobs.append((cell, pin, corner, netlist, models, folder))

    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        arc_futures = [pool.submit(_arc_job, job) for job in arc_jobs]
        pin_futures = [pool.submit(_pin_job, job) for job in pin_jobs]
        arc_results = [future.result() for future in arc_futures]
        pin_results = [future.result() for future in pin_futures]

    results = []
    for cell in cells:
        arcs = [tables for tables in arc_results if tables.cell == cell.name]
        pins = {job[1]: measured for job, measured in zip(pin_jobs, pin_results) if job[0].name == cell.name}
        results.append(liberty.CellResult(cell, cell_area(kit.cell_lef, cell.name), pins, arcs))

    path = out / corner.name / f"jiskin_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(corner, results, slews, loads, GENERATOR))
    write_report(report / f"char_{corner.name}.txt", corner, results, slews, loads, time.monotonic() - started)
    return path


def write_report(path: Path, corner, results, slews, loads, seconds: float) -> None:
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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
