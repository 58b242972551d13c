import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin import plots
from jiskin.common.pool import workers
from jiskin.kit import KitError
from jiskin.wire import edges, hand, xsection
from jiskin.wire.filament import Solver, Sweep, frequencies
from jiskin.wire.stack import CORNER_NAMES, StackError, pvt_corners, read_stack

# Cases of the CI sample's mesh check
SAMPLE_MESH = ("m5w4",)
# Grid points per worker in the whole-grid mesh check
MESH_CHUNK = 16


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conditions:
    corner: str
    res: str
    temp: float


def corner_conditions(name: str) -> Conditions:
    for corner, res, temp in pvt_corners():
        if corner == name:
            return Conditions(corner, res, temp)
    known = ", ".join(corner for corner, _, _ in pvt_corners())
    raise RunError(f"unknown corner {name!r}; known: {known}")


def signoff_conditions(environment=None) -> Conditions:
    """Corner of a signoff bench run, from SIGNOFF_CORNER, SIGNOFF_RES and SIGNOFF_TEMP."""
    environment = os.environ if environment is None else environment
    missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_RES", "SIGNOFF_TEMP") if not environment.get(key)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; run this as a signoff bench")
    res = environment["SIGNOFF_RES"]
    if res not in CORNER_NAMES:
        raise RunError(f"SIGNOFF_RES is {res!r}; expected one of {', '.join(CORNER_NAMES)}")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise RunError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}") from None
    if not math.isfinite(temp):
        raise RunError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']!r}")
    return Conditions(environment["SIGNOFF_CORNER"], res, temp)


@dataclass(frozen=True)
class MeshPoint:
    frequency: float
    resistance: float
    inductance: float
    resistance_halved: float
    inductance_halved: float

    @property
    def change_pct(self) -> float:
        return 100.0 * max(abs(self.resistance_halved / self.resistance - 1.0),
                           abs(self.inductance_halved / self.inductance - 1.0))


def mesh_frequencies(line, stack, conditions: Conditions) -> list[float]:
    """10 MHz, f_MF, 20 GHz and the grid's top point, 39.8 GHz."""
    shape = edges.geometry(line, stack, conditions.res, conditions.temp)
    grid = frequencies()
    return [float(grid[0]), float(edges.f_mf(shape)), 20e9, float(grid[-1])]


def _sweep_job(args):
    line, conditions, floating = args
    stack = read_stack()
    parts = xsection.conductors(line, stack, conditions.res, conditions.temp, floating=floating)
    return Solver(xsection.mesh(parts)).sweep(frequencies())


def _mesh_job(args):
    line, conditions, points = args
    stack = read_stack()
    parts = xsection.conductors(line, stack, conditions.res, conditions.temp)
    coarse = xsection.mesh(parts)
    first = Solver(coarse).sweep(points)
    second = Solver(xsection.halved(coarse)).sweep(points)
    return [MeshPoint(f, r, l, rh, lh) for f, r, l, rh, lh in zip(
        points, first.resistance, first.inductance, second.resistance, second.inductance)], coarse.size


def _pool(jobs: int):
    # Spawn the workers with one BLAS thread each, as a forked child keeps its parent's thread pool
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["OMP_NUM_THREADS"] = "1"
    return ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("spawn"))


@dataclass
class CaseResult:
    line: xsection.Case
    conditions: Conditions
    sweep: Sweep
    bare: Sweep | None = None
    mesh: list | None = None
    mesh_filaments: int | None = None

    @property
    def label(self) -> str:
        return f"{self.line.name}_{self.conditions.corner}"

    def eddy_share_pct(self) -> tuple[float, float, float, float]:
        """Largest move of R and of L that the floating layer causes, with the frequency of each."""
        if self.bare is None:
            raise RunError(f"{self.label} has no run without its floating layer")
        moved_r = np.abs(self.sweep.resistance / self.bare.resistance - 1.0) * 100.0
        moved_l = np.abs(self.sweep.inductance / self.bare.inductance - 1.0) * 100.0
        i, j = int(np.argmax(moved_r)), int(np.argmax(moved_l))
        return moved_r[i], self.sweep.frequency[i], moved_l[j], self.sweep.frequency[j]


def solve(cases: list[str], conditions: Conditions, mesh_cases, jobs: int,
          whole_grid: bool = False) -> list[CaseResult]:
    """Sweep every case, and halve the mesh of mesh_cases at the four points or, with whole_grid, at all 145."""
    lines = [xsection.case(name) for name in cases]
    stack = read_stack()
    with _pool(jobs) as pool:
        sweeps = {line.name: pool.submit(_sweep_job, (line, conditions, True)) for line in lines}
        bares = {line.name: pool.submit(_sweep_job, (line, conditions, False)) for line in lines if line.floating}
        meshes = {}
        for line in lines:
            if line.name not in mesh_cases:
                continue
            points = [float(f) for f in frequencies()] if whole_grid else mesh_frequencies(line, stack, conditions)
            meshes[line.name] = [pool.submit(_mesh_job, (line, conditions, points[start:start + MESH_CHUNK]))
                                 for start in range(0, len(points), MESH_CHUNK)]
        results = []
        for line in lines:
            result = CaseResult(line, conditions, sweeps[line.name].result())
            if line.name in bares:
                result.bare = bares[line.name].result()
            if line.name in meshes:
                result.mesh = []
                for future in meshes[line.name]:
                    points, result.mesh_filaments = future.result()
                    result.mesh.extend(points)
            results.append(result)
    for result in results:
        for name, values in (("R", result.sweep.resistance), ("L", result.sweep.inductance)):
            if not np.all(np.isfinite(values)) or not np.all(values > 0.0):
                raise RunError(f"{result.label}: {name} is not a positive number at every frequency")
    return results


def write_csv(result: CaseResult, folder: Path) -> Path:
    path = folder / f"{result.label}.csv"
    sweep = result.sweep
    lines = ["f_hz,r_ohm_per_m,l_h_per_m,role"]
    for index, (f, r, l) in enumerate(zip(sweep.frequency, sweep.resistance, sweep.inductance)):
        role = "fit" if index % 2 == 0 else "unseen"
        lines.append(f"{f:.6e},{r:.9e},{l:.9e},{role}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_plot(result: CaseResult, folder: Path) -> Path:
    figure, upper, lower = plots.resistance_and_inductance()
    f = result.sweep.frequency / 1e9
    upper.semilogx(f, result.sweep.resistance / 1e3, label="with every layer")
    lower.semilogx(f, result.sweep.inductance * 1e6, label="with every layer")
    if result.bare is not None:
        upper.semilogx(f, result.bare.resistance / 1e3, "--", label="without the floating layer")
        lower.semilogx(f, result.bare.inductance * 1e6, "--", label="without the floating layer")
    return plots.save(figure, upper, lower,
                      f"{result.line.name} at {result.conditions.corner}, {result.sweep.filaments} filaments",
                      folder / f"{result.label}.png", legend=result.bare is not None)


def describe(figure) -> str:
    at = f"{figure.frequency / 1e9:.3g} GHz"
    if figure.reason:
        return f"{figure.name} has no hand value at {at}: {figure.reason}"
    if figure.name == "permittivity":
        return (f"permittivity {figure.value:.3f} from L {figure.solver * 1e6:.4f} nH/mm at {at} "
                f"and nominal C {figure.hand * 1e12:.2f} fF/mm")
    unit, scale, digits = ("ohm/mm", 1e-3, 3) if figure.name.startswith("r_") else ("nH/mm", 1e6, 4)
    return (f"{figure.name} {figure.value:.3f} at {at}: solver {figure.solver * scale:.{digits}f}, "
            f"hand {figure.hand * scale:.{digits}f} {unit}")


def report(results: list[CaseResult], stack) -> str:
    lines = []
    for result in results:
        c = result.conditions
        shape = edges.geometry(result.line, stack, c.res, c.temp)
        sweep = result.sweep
        lines.append(f"{result.line.name} at {c.corner} (res {c.res}, {c.temp:g} C): {sweep.filaments} filaments, "
                     f"f_MF {edges.f_mf(shape) / 1e9:.2f} GHz, f_HF {edges.f_hf(shape) / 1e9:.1f} GHz")
        lines.append(f"  R {sweep.resistance[0] / 1e3:.3f} to {sweep.resistance[-1] / 1e3:.3f} ohm/mm, "
                     f"L {sweep.inductance[0] * 1e6:.4f} to {sweep.inductance[-1] * 1e6:.4f} nH/mm "
                     f"from {sweep.frequency[0] / 1e6:.0f} MHz to {sweep.frequency[-1] / 1e9:.1f} GHz")
        if result.bare is not None:
            moved_r, at_r, moved_l, at_l = result.eddy_share_pct()
            lines.append(f"  floating {result.line.floating}: moves R by up to {moved_r:.2f}% "
                         f"(at {at_r / 1e9:.2f} GHz) and L by up to {moved_l:.2f}% (at {at_l / 1e9:.2f} GHz)")
        if result.mesh is not None:
            halved = 4 * result.mesh_filaments
            worst = max(result.mesh, key=lambda point: point.change_pct)
            lines.append(f"  halved mesh ({result.mesh_filaments} and {halved} filaments) at {len(result.mesh)} points, "
                         f"largest change {worst.change_pct:.3f}% at {worst.frequency / 1e9:.3f} GHz:")
            for point in result.mesh:
                lines.append(f"    {point.frequency / 1e9:8.3f} GHz  R {point.resistance / 1e3:.4f} and "
                             f"{point.resistance_halved / 1e3:.4f} ohm/mm, L {point.inductance * 1e6:.5f} and "
                             f"{point.inductance_halved * 1e6:.5f} nH/mm, change {point.change_pct:.3f}%")
        for record in hand.figures(result.line, stack, c.res, c.temp, result.sweep):
            lines.append(f"  {describe(record)}")
        bare = hand.microstrip_inductance(result.line.width, stack.metal(result.line.signal).t,
                                          stack.height(result.line.signal, result.line.plane))
        lines.append(f"  microstrip inductance without the skin layers {bare * 1e6:.4f} nH/mm, "
                     f"{100.0 * abs(sweep.inductance[-1] / bare - 1.0):.1f}% from L at the top point")
    return "\n".join(lines) + "\n"


def bench_text(results: list[CaseResult], stack) -> str:
    """The figures of spec rows mesh, hand_* and permittivity, one per case, each under a label."""
    lines = []
    for result in results:
        c = result.conditions
        if result.mesh is not None:
            worst = max(result.mesh, key=lambda point: point.change_pct)
            lines.append(f"# {result.line.name} at {c.corner}: worst halving change at {worst.frequency / 1e9:.3f} GHz")
            lines.append(f"mesh_change_pct = {worst.change_pct:.4f}")
        for record in hand.figures(result.line, stack, c.res, c.temp, result.sweep):
            lines.append(f"# {result.line.name} at {c.corner}: {describe(record)}")
            lines.append(f"{record.name} = {record.value:.4f}")
    return "\n".join(lines) + "\n"


def write_all(results: list[CaseResult], stack, folder: Path, report_folder: Path) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for result in results:
        written.append(write_csv(result, folder))
        written.append(write_plot(result, folder))
    corner = results[0].conditions.corner
    path = report_folder / f"rl_{corner}.txt"
    path.write_text(report(results, stack))
    written.append(path)
    return written


def run(corners: list[str], cases: list[str], mesh: str, out: Path, report_folder: Path, jobs: int | None,
        whole_grid: bool = False) -> int:
    try:
        stack = read_stack()
        for name in corners:
            conditions = corner_conditions(name)
            mesh_cases = cases if mesh == "all" else [c for c in SAMPLE_MESH if c in cases]
            results = solve(cases, conditions, mesh_cases, jobs or workers(), whole_grid)
            for path in write_all(results, stack, out, report_folder):
                print(f"wrote {path}")
    except (KitError, StackError, RunError, ValueError) as error:
        print(f"jiskin rl: {error}", file=sys.stderr)
        return 1
    return 0


def bench(out: Path, report_folder: Path, jobs: int | None) -> int:
    """jiskin rl --bench: every case at the corner signoff names, and the mesh check of the CI sample."""
    try:
        conditions = signoff_conditions()
        stack = read_stack()
        cases = list(xsection.CASES)
        results = solve(cases, conditions, list(SAMPLE_MESH), jobs or workers())
        write_all(results, stack, out, report_folder)
        text = bench_text(results, stack)
    except (KitError, StackError, RunError, ValueError) as error:
        print(f"jiskin rl --bench: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0
