import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from jiskin import plots
from jiskin.bench import files as timing_files
from jiskin.bench import opensta, sdf, spef
from jiskin.bench import point as points
from jiskin.bench import shift as study
from jiskin.bench.point import PS, SIMULATORS, WIRES, BenchError, Driver, PointResult, Wire, shift_text
from jiskin.bench.verilog import bench_path
from jiskin.char.cells import cell as find_cell
from jiskin.char.netlist import NetlistError
from jiskin.common import ngspice
from jiskin.common.pool import workers
from jiskin.common.table import TableError
from jiskin.driver import playback, thevenin
from jiskin.driver.model import CELLS, RAMP, RECEIVER, DriverError, build, read_model, write_model
from jiskin.kit import KitError
from jiskin.ladder import foster, line, segment
from jiskin.ladder import stage as ladders
from jiskin.model import fit
from jiskin.pending import PendingError
from jiskin.sim import mna
from jiskin.wire import rl, xsection
from jiskin.wire.stack import StackError, read_stack

CASES = tuple(xsection.CASES)
LENGTHS = (1e-3, 2e-3, 3e-3, 4e-3, 5e-3)

# The CI sample runs these lengths
SAMPLE_LENGTHS = (1e-3, 3e-3, 5e-3)

GENERATOR = "jiskin bench (jiskin/bench/stage.py)"

ERRORS = (BenchError, DriverError, TableError, thevenin.TheveninError, mna.MnaError, ngspice.SimulationError,
          NetlistError, KitError, StackError, ladders.StageError, rl.RunError, fit.FitError, foster.LadderError,
          line.LineError, segment.SegmentError, PendingError, sdf.SdfError, spef.SpefError, opensta.StaError,
          ValueError)


def model_stem(cell_name: str, corner: str) -> str:
    cell = find_cell(cell_name)
    return f"{cell.short}_{cell.arcs[0].name}_{corner}"


def left_out(corner: str, wires: dict, pending: Path, cases=CASES) -> dict:
    """The pending row of each of the cases without a ladder at the corner; a case with neither stops the run."""
    rows = {**ladders.listed(pending, corner), **fit.listed(pending, corner)}
    absent = {}
    for name in cases:
        if name in wires:
            continue
        if name not in rows:
            raise BenchError(f"{name} has no ladder at {corner} and no pending row {fit.PENDING_PREFIX}{name}/{corner} "
                             f"or {ladders.PENDING_PREFIX}{name}/{corner}")
        absent[name] = rows[name].key
    return absent


def read_wires(folder: Path, corner: str) -> dict:
    """The written ladder of each case at the corner that has one, with its C per metre."""
    stack = read_stack()
    wires = {}
    for name in CASES:
        path = folder / f"{name}_{corner}.json"
        if not path.exists():
            continue
        ladder = ladders.read_ladder(path)
        wires[name] = Wire(name, corner, ladder, ladders.capacitance(xsection.case(name), stack, corner))
    return wires


def drivers_of(models: list, netlists: Path, receiver: dict) -> list[Driver]:
    return [Driver(model, netlists / f"{model.cell}.spice", netlists / f"{RECEIVER}.spice", receiver)
            for model in models]


def read_drivers(folder: Path, corner: str, netlists: Path, receiver: dict) -> list[Driver]:
    return drivers_of([read_model(folder / f"{model_stem(name, corner)}.json") for name in CELLS], netlists, receiver)


# Runs

def _build_job(args):
    return build(*args)


def _point_job(args):
    return points.run_point(*args)


def _doubled_job(args):
    return points.doubled_change(*args)


def point_folder(folder: Path, wire: Wire, driver: Driver, length: float) -> Path:
    return folder / f"{wire.case}_{driver.model.short}_{length * 1e3:g}mm"


def run_corner(wires: dict, drivers: list[Driver], lengths, folder: Path, pool) -> tuple[list, dict, dict]:
    """Every point, then each point again at half its largest steps, and ngspice at 2N on each point whose N
    the time rule chose. The frequency rule chooses N where 1% of the wire delay lies under ngspice's own
    step error, so ngspice at 2N could not judge it there."""
    points_of = [(wire, driver, length) for wire in wires.values() for driver in drivers for length in lengths]
    jobs = [pool.submit(_point_job, (wire, driver, length, point_folder(folder, wire, driver, length)))
            for wire, driver, length in points_of]
    results = [job.result() for job in jobs]
    halving, doubling = {}, {}
    for (wire, driver, length), base in zip(points_of, results):
        place = point_folder(folder, wire, driver, length)
        halving[base.name] = (base, pool.submit(_point_job, (wire, driver, length, place / "halved", base)))
        if base.sections.rule == "time":
            doubling[base.name] = (base, pool.submit(_doubled_job, (wire, driver, length, base, place / "doubled")))
    halved = {name: (base, job.result()) for name, (base, job) in halving.items()}
    halving = {name: (base, points.halving_change(base, again), points.path_halving_change(base, again))
               for name, (base, again) in halved.items()}
    doubling = {name: (base, job.result()) for name, (base, job) in doubling.items()}
    return results, halving, doubling


def annotate(results: list[PointResult], wires: dict, drivers: list[Driver], folder: Path,
             liberty: Path | None = None) -> dict:
    """The Verilog, SPEF and SDF of every point, and its SDF read back against ngspice, by point name. Given a
    Liberty, OpenSTA also reads and annotates each point's files against it, with warnings fatal."""
    by_cell = {driver.model.short: driver for driver in drivers}
    found = {}
    for result in results:
        driver = by_cell[result.cell]
        files = timing_files.write_point(result, wires[result.case], driver, folder)
        if liberty is not None:
            opensta.run_path(bench_path(driver.model.cell), files, liberty, RAMP, points.RECEIVER_LOAD, False,
                             folder / "sta" / timing_files.stem(result))
        found[result.name] = (files, timing_files.sdf_excess(result, driver, files))
    return found


def worst(results: list[PointResult]) -> tuple[float, PointResult | None, str, str]:
    """Largest bench_full excess over the points, with its point, edge and figure."""
    found = [(*result.full_excess(), result) for result in results]
    if not found:
        return -math.inf, None, "", ""
    value, which, edge, result = max(found, key=lambda item: item[0])
    return value, result, edge, which


# Report

def edge_row(result: PointResult, edge: str) -> str:
    cells = [result.case, result.cell, f"{result.length * 1e3:g}", f"{result.sections.count} ({result.sections.rule})",
             edge]
    for simulator in SIMULATORS:
        for kind in WIRES:
            figures = result.figure(simulator, kind, edge)
            cells.append(f"{figures.far.delay * PS:.2f}/{figures.far.slew * PS:.2f}/{figures.wire_delay * PS:.3f}")
    for simulator in SIMULATORS:
        shift = result.shift(simulator, edge)
        cells.append(f"{shift_text(shift.delay)}/{shift_text(shift.slew)}")
    value, which = result.error(edge)
    cells.append(f"{value:.3f} on {which}")
    return " | ".join(cells)


def report(corner: str, wires: dict, drivers: list[Driver], absent: dict, results: list[PointResult],
           halving: dict, doubling: dict, annotations: dict) -> str:
    receiver = drivers[0].receiver if drivers else {}
    lines = [f"Wire bench at {corner}, from {GENERATOR}",
             f"Each driver behind a {100:g} ps input ramp (20% to 80%), rising and then falling in one ngspice run, into "
             f"a line ending in {RECEIVER}, which drives {points.RECEIVER_LOAD * 1e15:g} fF in ngspice. In the solver the "
             f"receiver is its pin A capacitance, " + ", ".join(f"{value * 1e15:.3f} fF {edge}"
                                                               for edge, value in receiver.items()) + ".",
             f"Gate bench_full: solver full against ngspice full at the far end, delay and slew within "
             f"{points.SHARE:.0%} or {points.FLOOR * PS:g} ps, as the worst share of that bound.",
             f"A shift under {points.RESOLUTION * PS:g} ps is below resolution.",
             ""]
    for name, wire in wires.items():
        ladder = wire.ladder
        lines.append(f"{name}: ladder R0 {ladder.r0 * 1e-3:.4f} ohm/mm, L(0) {ladder.l_dc * 1e6:.4f} nH/mm, "
                     f"{len(ladder.sections)} sections, C {wire.capacitance * 1e9:.4f} pF/mm")
    for name, key in absent.items():
        lines.append(f"{name}: no written ladder at {corner}, left out of the bench; listed as {key}")
    lines.append("")
    lines.append("Per point and output edge: far-end delay/slew/wire delay in ps of ngspice full, ngspice RC, solver full "
                 "and solver RC, then the shift of delay/slew in ngspice and in the solver, and the solver's error.")
    lines.append("case | driver | length (mm) | sections | edge | ngspice full | ngspice RC | solver full | solver RC | "
                 "ngspice shift | solver shift | bench_full")
    for result in results:
        lines.extend(edge_row(result, edge) for edge in result.edges)
    lines.append("")
    lines.append("Cost per point, seconds of one worker: case | driver | length (mm) | choice of N | ngspice | solver | "
                 "ngspice step (ps)")
    for result in results:
        lines.append(f"{result.case} | {result.cell} | {result.length * 1e3:g} | {result.section_seconds:.2f} | "
                     f"{result.spice_seconds:.2f} | {result.solver_seconds:.2f} | {result.spice_step * PS:.3f}")
    lines.append("")
    for name, (base, (change, which), (path_move, path_which)) in halving.items():
        lines.append(f"halving: {name}, both largest steps halved, largest move {change * PS:.4f} ps on {which}; "
                     f"the path to the receiver's output moves by {path_move * PS:.4f} ps on {path_which}")
    for name, (base, (change, which)) in doubling.items():
        lines.append(f"2N: {name}, ngspice at {2 * base.sections.count} sections moves the wire delay by "
                     f"{change:.3%} on {which}")
    lines.append("2N: the frequency rule's points run no ngspice check at 2N, since 1% of their wire delay lies "
                 "under ngspice's own step error")
    lines.append("")
    lines.append(f"Gate sdf_wire: each wire delay read back from the written SDF against ngspice's full wire delay, within "
                 f"{timing_files.SDF_SHARE:.0%} or {timing_files.SDF_FLOOR * PS:g} ps, as the worst share of that bound. "
                 f"Per point: SDF rise/fall, ngspice rise/fall in ps, then the figure.")
    for result in results:
        files, (value, edge, read) = annotations[result.name]
        spice = [result.figure("ngspice", "full", item).wire_delay * PS for item in ("rise", "fall")]
        lines.append(f"sdf_wire: {result.name}: {read['rise'] * PS:.3f}/{read['fall'] * PS:.3f} against "
                     f"{spice[0]:.3f}/{spice[1]:.3f}, {value:.3f} on the line's {edge}, {files.sdf.name}")
    value, result, edge, which = worst(results)
    if result is not None:
        lines.append(f"worst bench_full: {value:.3f}, {result.name} output {edge} {which}")
    return "\n".join(lines) + "\n"


def record(results: list[PointResult], halving: dict, doubling: dict, annotations: dict) -> list[dict]:
    found = []
    for result in results:
        doubled = doubling.get(result.name)
        files, (sdf_value, _, read) = annotations[result.name]
        item = {"case": result.case, "cell": result.cell, "length_m": result.length, "corner": result.corner,
                "sections": result.sections.count, "section_rule": result.sections.rule,
                "halving_move_s": halving[result.name][1][0], "path_halving_move_s": halving[result.name][2][0],
                "doubled_change": None if doubled is None else doubled[1][0],
                "section_seconds": result.section_seconds, "spice_seconds": result.spice_seconds,
                "solver_seconds": result.solver_seconds, "files": files.record(), "sdf_wire_excess": sdf_value,
                "edges": {}}
        for edge in result.edges:
            figures = {f"{simulator}_{kind}": {"delay_s": result.figure(simulator, kind, edge).far.delay,
                                                 "slew_s": result.figure(simulator, kind, edge).far.slew,
                                                 "wire_delay_s": result.figure(simulator, kind, edge).wire_delay}
                       for simulator in SIMULATORS for kind in WIRES}
            for kind in WIRES:
                end = result.figure("ngspice", kind, edge).end
                figures[f"ngspice_{kind}"]["path_delay_s"] = end.delay
                figures[f"ngspice_{kind}"]["path_slew_s"] = end.slew
            figures["full_excess"] = result.error(edge)[0]
            figures["sdf_s"] = read[edge]
            item["edges"][edge] = figures
        found.append(item)
    return found


def write_plots(results: list[PointResult], corner: str, folder: Path) -> list[Path]:
    """Shift of delay and of slew against length, one figure per case and driver."""
    import matplotlib.pyplot as plt

    written = []
    groups = {}
    for result in results:
        groups.setdefault((result.case, result.cell), []).append(result)
    for (case, cell), group in groups.items():
        group.sort(key=lambda result: result.length)
        figure, upper, lower = plots.stacked()
        lengths = [result.length * 1e3 for result in group]
        for simulator, style in (("ngspice", "o-"), ("solver", "x--")):
            for edge in group[0].edges:
                for axis, name in ((upper, "delay"), (lower, "slew")):
                    axis.plot(lengths, [getattr(result.shift(simulator, edge), name) * PS for result in group], style,
                              label=f"{simulator}, output {edge}")
        for axis in (upper, lower):
            axis.axhspan(-points.RESOLUTION * PS, points.RESOLUTION * PS, color="grey", alpha=0.15)
            axis.grid(True, alpha=0.3)
        upper.set_ylabel("delay shift (ps)")
        lower.set_ylabel("slew shift (ps)")
        lower.set_xlabel("line length (mm)")
        upper.set_title(f"{cell} on {case} at {corner}: full minus RC; grey is below resolution")
        upper.legend(fontsize=7)
        figure.tight_layout()
        path = folder / f"bench_{corner}_{case}_{cell}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def write_all(corner: str, wires: dict, drivers: list[Driver], absent: dict, results: list[PointResult],
              halving: dict, doubling: dict, annotations: dict, out: Path, report_folder: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    path = report_folder / f"bench_{corner}.txt"
    path.write_text(report(corner, wires, drivers, absent, results, halving, doubling, annotations))
    data = out / f"bench_{corner}.json"
    data.write_text(json.dumps({"generator": GENERATOR, "corner": corner, "absent": absent,
                                "points": record(results, halving, doubling, annotations)}, indent=1,
                               allow_nan=False) + "\n")
    return [path, data] + write_plots(results, corner, report_folder)


def run(corners: list[str], ladder_folder: Path, driver_folder: Path, netlists: Path, out: Path, report_folder: Path,
        run_folder: Path, pending: Path, jobs: int | None) -> int:
    """make bench: every case with a written ladder, both written drivers and every length at each corner."""
    try:
        with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
            for corner in corners:
                rl.corner_conditions(corner)
                wires = read_wires(ladder_folder, corner)
                absent = left_out(corner, wires, pending)
                receiver = playback.wire(corner, netlists, run_folder / corner).receiver
                drivers = read_drivers(driver_folder, corner, netlists, receiver)
                results, halving, doubling = run_corner(wires, drivers, LENGTHS, run_folder / corner, pool)
                annotations = annotate(results, wires, drivers, out / corner)
                for path in write_all(corner, wires, drivers, absent, results, halving, doubling, annotations, out,
                                      report_folder):
                    print(f"wrote {path}")
    except ERRORS as error:
        print(f"jiskin bench: {error}", file=sys.stderr)
        return 1
    return 0


# Signoff benches

def fresh_wires(conditions: rl.Conditions, out: Path, jobs: int | None) -> dict:
    """Every case solved, fitted and synthesised afresh at the corner; those that meet their gates."""
    stack = read_stack()
    fits = fit.solve_and_fit(conditions, stack, out / "fit", out / "fit", jobs)
    wires = {result.line.name: fresh_wire(result, conditions.corner, out / "fit" / "reference", stack) for result in fits}
    return {name: wires[name] for name in CASES if wires.get(name) is not None}


def fresh_wire(result: fit.CaseFit, corner: str, reference_folder: Path, stack) -> Wire | None:
    """The ladder of a fitted case and its C per metre, or None where the fit or the ladder misses its gates."""
    if not result.met:
        return None
    name = result.line.name
    reference = fit.read_reference(reference_folder / f"{name}_{corner}.csv")
    judged = ladders.judge(name, corner, result.model, reference, stack, foster.SECTIONS, None)
    return Wire(name, corner, judged.ladder, judged.per_metre) if judged.met else None


def fresh_setting(conditions: rl.Conditions, netlists: Path, pending: Path, folder: Path, pool,
                  jobs: int | None) -> tuple[dict, dict, list[Driver]]:
    """The ladders, the cases left out with their rows, and both drivers with the receiver, all built afresh at
    the corner for a signoff bench."""
    corner = conditions.corner
    wires = fresh_wires(conditions, folder / "wire", jobs)
    absent = left_out(corner, wires, pending)
    jobs_of = [pool.submit(_build_job, (name, corner, netlists, folder / "driver")) for name in CELLS]
    models = []
    for job in jobs_of:
        path, _ = write_model(job.result(), folder / "models")
        models.append(read_model(path))
    receiver = playback.wire(corner, netlists, folder / "driver").receiver
    return wires, absent, drivers_of(models, netlists, receiver)


def bench_text(corner: str, absent: dict, results: list[PointResult], halving: dict, doubling: dict,
               annotations: dict) -> str:
    lines = [f"# {name} at {corner}: no written ladder, listed as {key}" for name, key in absent.items()]
    for result in results:
        value, which, edge = result.full_excess()
        for item in result.edges:
            ngspice_full, solver_full = result.figure("ngspice", "full", item).far, result.figure("solver", "full", item).far
            count = result.sections.count
            lines.append(f"# {result.name}, {count} section{'' if count == 1 else 's'} ({result.sections.rule}), "
                         f"output {item}: "
                         f"ngspice {ngspice_full.delay * PS:.3f}/{ngspice_full.slew * PS:.3f} ps, solver "
                         f"{solver_full.delay * PS:.3f}/{solver_full.slew * PS:.3f} ps, shift ngspice "
                         f"{shift_text(result.shift('ngspice', item).delay)}, solver "
                         f"{shift_text(result.shift('solver', item).delay)}")
        lines.append(f"# {result.name}: worst output {edge} {which}")
        lines.append(f"full_excess = {value:.4f}")
    for result in results:
        files, (value, edge, read) = annotations[result.name]
        lines.append(f"# {result.name}: SDF {read['rise'] * PS:.3f}/{read['fall'] * PS:.3f} ps rise/fall against "
                     f"ngspice {result.figure('ngspice', 'full', 'rise').wire_delay * PS:.3f}/"
                     f"{result.figure('ngspice', 'full', 'fall').wire_delay * PS:.3f} ps, worst on the line's {edge}")
        lines.append(f"sdf_wire_excess = {value:.4f}")
    for name, (base, (change, which), (path_move, path_which)) in halving.items():
        lines.append(f"# {name}, both largest steps halved: largest move on {which}")
        lines.append(f"halving_ps = {change * PS:.4f}")
        lines.append(f"# {name}, both largest steps halved: the path to the receiver's output moves most on {path_which}")
        lines.append(f"path_halving_ps = {path_move * PS:.4f}")
    for name, (base, (change, which)) in doubling.items():
        lines.append(f"# {name}, ngspice at {2 * base.sections.count} sections: wire delay move on {which}")
        lines.append(f"sections_change_pct = {change * 100:.4f}")
    return "\n".join(lines) + "\n"


def bench(run_folder: Path, netlists: Path, pending: Path, config: Path, jobs: int | None) -> int:
    """jiskin bench --bench: the CI sample at signoff's corner, with its ladders and driver models built afresh.

    Everything it writes goes under the corner's folder in the bench folder of the run folder, so that the
    stage's own files stay as make wrote them. signoff runs two corners side by side, which must not share
    an ngspice folder.
    """
    try:
        conditions = rl.signoff_conditions()
        corner = conditions.corner
        folder = run_folder / "bench" / corner
        liberty, _ = opensta.liberty_of(corner, opensta.liberties(config))
        with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
            wires, absent, drivers = fresh_setting(conditions, netlists, pending, folder, pool, jobs)
            results, halving, doubling = run_corner(wires, drivers, SAMPLE_LENGTHS, folder / "points", pool)
        annotations = annotate(results, wires, drivers, folder / "files", liberty)
        write_all(corner, wires, drivers, absent, results, halving, doubling, annotations, folder, folder)
        text = bench_text(corner, absent, results, halving, doubling, annotations)
    except ERRORS as error:
        print(f"jiskin bench --bench: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


# Shift study points

def shift_wire(wires: dict) -> Wire | None:
    for name in ladders.LINE_CASES:
        if name in wires:
            return wires[name]
    return None


def shift_corner(wires: dict, corner: str, run_folder: Path, pending: Path) -> tuple[list, dict]:
    """The study points on the first line case with a ladder; each case passed over needs its pending row."""
    wire = shift_wire(wires)
    if wire is None:
        raise BenchError(f"none of {', '.join(ladders.LINE_CASES)} has a written ladder at {corner}, so the shift "
                         f"study points have no line")
    skipped = left_out(corner, wires, pending, ladders.LINE_CASES[:ladders.LINE_CASES.index(wire.case)])
    return study.run_all(wire.case, corner, wire.ladder, wire.capacitance, run_folder / corner / "shift"), skipped


def shift_run(corners: list[str], ladder_folder: Path, out: Path, report_folder: Path, run_folder: Path,
              pending: Path) -> int:
    try:
        report_folder.mkdir(parents=True, exist_ok=True)
        out.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            rl.corner_conditions(corner)
            results, skipped = shift_corner(read_wires(ladder_folder, corner), corner, run_folder, pending)
            data = out / f"shift_{corner}.json"
            data.write_text(json.dumps({"generator": GENERATOR, "corner": corner, "skipped": skipped,
                                        "points": study.record(results)}, indent=1, allow_nan=False) + "\n")
            path = report_folder / f"shift_{corner}.txt"
            path.write_text(study.report(results, corner, skipped))
            print(f"wrote {data}")
            print(f"wrote {path}")
    except ERRORS as error:
        print(f"jiskin shift: {error}", file=sys.stderr)
        return 1
    return 0


def shift_bench(run_folder: Path, pending: Path, jobs: int | None) -> int:
    """jiskin shift --bench: the three study points at signoff's corner on a ladder synthesised afresh."""
    try:
        conditions = rl.signoff_conditions()
        folder = run_folder / "bench"
        stack = read_stack()
        reference_folder = folder / "reference"
        reference_folder.mkdir(parents=True, exist_ok=True)
        wires = {}
        for name in ladders.LINE_CASES:
            rl.write_csv(rl.solve([name], conditions, [], jobs or workers())[0], reference_folder)
            result = fit.fit_all([name], conditions.corner, conditions.res, conditions.temp, reference_folder, stack)[0]
            wires[name] = fresh_wire(result, conditions.corner, reference_folder, stack)
            if wires[name] is not None:
                break
        results, skipped = shift_corner({name: wire for name, wire in wires.items() if wire is not None},
                                        conditions.corner, folder, pending)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"shift_{conditions.corner}.txt").write_text(study.report(results, conditions.corner, skipped))
    except ERRORS as error:
        print(f"jiskin shift --bench: {error}", file=sys.stderr)
        return 1
    print(study.bench_text(results, conditions.corner), end="")
    return 0
