import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jiskin import plots
from jiskin.common.corners import corner as kit_corner
from jiskin.common.measure import Timing
from jiskin.common.ngspice import SimulationError
from jiskin.kit import KitError
from jiskin.ladder import foster, line, segment
from jiskin.model import fit, piecewise
from jiskin.pending import PendingError, case_rows, unlisted
from jiskin.wire import rl, xsection
from jiskin.wire.stack import RES_OF_KIT_CORNER, StackError, read_stack

# Line gates: a share of the figure or an absolute floor in s, whichever is larger
WRITER_SHARE = 0.01
WRITER_FLOOR = 0.5e-12
MODEL_SHARE = 0.05
MODEL_FLOOR = 2e-12

# The line points run on the first of these cases that has a written model at the corner
LINE_CASES = ("m5w4", "m4w16")

# Length of the sample segment written beside each ladder
SEGMENT_LENGTH = 1e-3

# Pending rows of a ladder that misses, as todo:ladder:CASE/CORNER
PENDING_PREFIX = "todo:ladder:"

PS = 1e12


class StageError(RuntimeError):
    pass


def cap_corner(corner: str) -> str:
    """The stack's cap corner (typ, high or low) of a corner."""
    return RES_OF_KIT_CORNER[kit_corner(corner).cap]


def capacitance(line_case: xsection.Case, stack, corner: str) -> float:
    """C per unit length in F/m at the corner's cap corner."""
    return stack.capacitance(line_case.signal, line_case.plane, line_case.width, cap_corner(corner))


def timing_excess(got: Timing, want: Timing, share: float, floor: float) -> tuple[float, str]:
    """Worst of delay and slew over share of the wanted figure or the floor, and which it is."""
    worst, which = -math.inf, ""
    for name in ("delay", "slew"):
        a, b = getattr(got, name), getattr(want, name)
        ratio = abs(a - b) / max(share * abs(b), floor)
        if not math.isfinite(ratio):
            raise StageError(f"{name} is not a number: {a!r} against {b!r}")
        if ratio > worst:
            worst, which = ratio, name
    return worst, which


@dataclass
class PointResult:
    point: line.Point
    sections: int
    delay_change: float
    slew_change: float
    ladder: Timing
    spice: Timing
    reference: Timing
    continued: Timing
    reference_rc: Timing
    spice_rc: Timing

    @property
    def writer(self) -> tuple[float, str]:
        return timing_excess(self.spice, self.ladder, WRITER_SHARE, WRITER_FLOOR)

    @property
    def model(self) -> tuple[float, str]:
        return timing_excess(self.ladder, self.reference, MODEL_SHARE, MODEL_FLOOR)


def judge_point(ladder: foster.Ladder, reference: fit.Reference, per_metre: float, point: line.Point,
                folder: Path) -> PointResult:
    """The exact lines of the ladder and the reference, and ngspice on the written ladder line."""
    own = ladder.z
    held = line.reference_impedance(reference.frequency, reference.resistance, reference.inductance, "held")
    continued = line.reference_impedance(reference.frequency, reference.resistance, reference.inductance,
                                         "continued")
    sections, delay_change, slew_change = line.section_count(own, per_metre, point)
    dc_ladder = foster.Ladder(ladder.r0, 0.0)
    dc_reference = foster.Ladder(float(reference.resistance[0]), 0.0)
    return PointResult(
        point, sections, delay_change, slew_change,
        ladder=line.timing(own, per_metre, point),
        spice=segment.run_line(ladder, per_metre, point, sections, folder / point.name / "full"),
        reference=line.timing(held, per_metre, point),
        continued=line.timing(continued, per_metre, point),
        reference_rc=line.timing(dc_reference.z, per_metre, point),
        spice_rc=segment.run_line(dc_ladder, per_metre, point, sections, folder / point.name / "rc"),
    )


@dataclass
class CaseLadder:
    case: str
    corner: str
    sections: int
    model: piecewise.Model
    ladder: foster.Ladder
    reference: fit.Reference
    per_metre: float
    cap: str
    r_excess: float
    r_at: float
    l_excess: float
    l_at: float
    points: list = field(default_factory=list)

    @property
    def label(self) -> str:
        return f"{self.case}_{self.corner}"

    def missed(self) -> list[tuple[str, str]]:
        """Each miss of the ladder itself as its figure and where it lies; the writer gate is not the ladder's."""
        found = fit.excess_misses("ladder", self.r_excess, self.r_at, self.l_excess, self.l_at)
        for result in self.points:
            excess, which = result.model
            if not excess <= 1.0:
                found.append((f"model {excess:.3f}", f"at {result.point.name} {which}"))
        return found

    def misses(self) -> list[str]:
        return [f"{figure} {where}" for figure, where in self.missed()]

    @property
    def met(self) -> bool:
        return not self.missed()


def judge(case: str, corner: str, model: piecewise.Model, reference: fit.Reference, stack, sections: int,
          folder: Path | None) -> CaseLadder:
    """The ladder of one written model against the reference, with the line points where folder is given."""
    label = f"{case} at {corner}"
    ladder = foster.synthesise(model, reference.frequency, sections, label)
    resistance, inductance = ladder.impedance(reference.frequency)
    unseen = ~reference.fit
    r_excess, r_at = fit.excess(resistance, reference.resistance, reference.frequency, unseen, fit.R_FLOOR)
    l_excess, l_at = fit.excess(inductance, reference.inductance, reference.frequency, unseen, fit.L_FLOOR)
    per_metre = capacitance(xsection.case(case), stack, corner)
    result = CaseLadder(case, corner, sections, model, ladder, reference, per_metre, cap_corner(corner),
                        r_excess, r_at, l_excess, l_at)
    if folder is not None:
        result.points = [judge_point(ladder, reference, per_metre, point, folder / result.label)
                         for point in line.POINTS]
    return result


def line_case(models: dict) -> str | None:
    for name in LINE_CASES:
        if models.get(name) is not None:
            return name
    return None


def read_models(folder: Path, corner: str, cases: list[str]) -> dict:
    """The written model of each case at the corner, or None where jiskin fit left it out."""
    models = {}
    for name in cases:
        path = folder / f"{name}_{corner}.json"
        models[name] = fit.read_model(path) if path.exists() else None
    return models


def judge_corner(corner: str, cases: list[str], models: dict, reference_folder: Path, stack, sections: int,
                 run_folder: Path) -> list[CaseLadder]:
    chosen = line_case(models)
    results = []
    for name in cases:
        if models.get(name) is None:
            continue
        reference = fit.read_reference(reference_folder / f"{name}_{corner}.csv")
        results.append(judge(name, corner, models[name], reference, stack, sections,
                             run_folder if name == chosen else None))
    return results


def _timing_record(timing: Timing) -> dict:
    return {"delay_s": timing.delay, "slew_s": timing.slew}


def record(result: CaseLadder, model_path: str) -> dict:
    points = []
    for item in result.points:
        writer, writer_which = item.writer
        model, model_which = item.model
        points.append({
            "point": item.point.name, "length_m": item.point.length, "load_f": item.point.load,
            "source_ohms": item.point.source_ohms, "slew_s": item.point.slew, "sections": item.sections,
            "section_delay_change": item.delay_change, "section_slew_change": item.slew_change,
            "exact_ladder": _timing_record(item.ladder), "ngspice_ladder": _timing_record(item.spice),
            "exact_reference": _timing_record(item.reference),
            "exact_reference_continued": _timing_record(item.continued),
            "exact_reference_rc": _timing_record(item.reference_rc), "ngspice_rc": _timing_record(item.spice_rc),
            "writer_excess": writer, "writer_worst": writer_which,
            "model_excess": model, "model_worst": model_which,
        })
    return {
        "generator": "jiskin ladder",
        "case": result.case,
        "corner": result.corner,
        "model": model_path,
        "reference": result.reference.source,
        "sections_tried": result.sections,
        "ladder": result.ladder.record(),
        "capacitance_f_per_m": result.per_metre,
        "cap": result.cap,
        "gates": {"r_excess": result.r_excess, "r_worst_hz": result.r_at,
                  "l_excess": result.l_excess, "l_worst_hz": result.l_at},
        "points": points,
    }


def read_ladder(path: Path) -> foster.Ladder:
    """The ladder of a JSON record that jiskin ladder wrote."""
    if not path.is_file():
        raise StageError(f"ladder missing: {path}")
    try:
        data = json.loads(path.read_text())
        return foster.from_record(data["ladder"])
    except (ValueError, KeyError, TypeError, foster.LadderError) as error:
        raise StageError(f"{path}: not a ladder record: {error}") from None


def describe(timing: Timing) -> str:
    return f"delay {timing.delay * PS:.3f} ps, slew {timing.slew * PS:.3f} ps"


def shift(full: Timing, rc: Timing) -> str:
    return f"delay {(full.delay - rc.delay) * PS:+.3f} ps, slew {(full.slew - rc.slew) * PS:+.3f} ps"


def model_error(result: CaseLadder) -> tuple[float, float]:
    """Largest share by which the ladder's R and L leave the model over the grid."""
    frequency = result.reference.frequency
    r_ladder, l_ladder = result.ladder.impedance(frequency)
    r_model, l_model = result.model.impedance(frequency)
    return float(np.max(np.abs(r_ladder / r_model - 1.0))), float(np.max(np.abs(l_ladder / l_model - 1.0)))


def report(results: list[CaseLadder], absent: list[str], corner: str) -> str:
    lines = []
    for result in results:
        ladder = result.ladder
        verdict = "meets its gates" if result.met else "misses " + ", ".join(result.misses())
        lines.append(f"{result.case} at {result.corner}: {result.sections} corners from "
                     f"{foster.CORNER_LOW / 1e6:g} MHz to {foster.CORNER_HIGH / 1e9:g} GHz, "
                     f"{len(ladder.sections)} sections kept, {verdict}")
        lines.append(f"  R0 {ladder.r0 * 1e-3:.4f} ohm/mm, L_inf {ladder.l_inf * 1e6:.4f} nH/mm, "
                     f"L at 0 Hz {ladder.l_dc * 1e6:.4f} nH/mm, b {ladder.b:.4g} H s/m")
        for number, section in enumerate(ladder.sections, start=1):
            lines.append(f"  section {number}: R {section.resistance * 1e-3:.5g} ohm/mm, "
                         f"L {section.inductance * 1e6:.5g} nH/mm, corner {section.corner / (2 * np.pi) / 1e9:.4g} GHz")
        r_share, l_share = model_error(result)
        lines.append(f"  ladder_r excess {result.r_excess:.3f} at {result.r_at / 1e9:.3g} GHz, "
                     f"ladder_l excess {result.l_excess:.3f} at {result.l_at / 1e9:.3g} GHz")
        r_all, r_all_at, l_all, l_all_at = fit.every_point_of(*ladder.impedance(result.reference.frequency),
                                                              result.reference)
        lines.append(f"  over all {len(result.reference.frequency)} grid points, R excess {r_all:.3f} at "
                     f"{r_all_at / 1e9:.3g} GHz and L excess {l_all:.3f} at {l_all_at / 1e9:.3g} GHz")
        lines.append(f"  against the model over all {len(result.reference.frequency)} grid points: "
                     f"R within {100 * r_share:.3f}%, L within {100 * l_share:.3f}%")
        if result.points:
            lines.append(f"  C {result.per_metre * 1e9:.4f} fF/um at cap corner {result.cap}")
        for item in result.points:
            point = item.point
            writer, writer_which = item.writer
            model, model_which = item.model
            lines.append(f"  point {point.name}: {point.length * 1e3:g} mm into {point.load * 1e15:g} fF behind "
                         f"{point.source_ohms:g} ohm, {point.slew * PS:g} ps ramp")
            lines.append(f"    {item.sections} pi sections, within {100 * abs(item.delay_change):.4f}% in delay "
                         f"and {100 * abs(item.slew_change):.4f}% in slew of the distributed line")
            lines.append(f"    exact line of the ladder: {describe(item.ladder)}")
            lines.append(f"    ngspice ladder line: {describe(item.spice)}; writer excess {writer:.3f} ({writer_which})")
            lines.append(f"    exact line of the reference, held above the grid: {describe(item.reference)}; "
                         f"model excess {model:.3f} ({model_which})")
            lines.append(f"    reference with the HF form continued: {describe(item.continued)}; spread against "
                         f"held delay {(item.continued.delay - item.reference.delay) * PS:+.3f} ps, "
                         f"slew {(item.continued.slew - item.reference.slew) * PS:+.3f} ps")
            lines.append(f"    full minus RC, exact reference: {shift(item.reference, item.reference_rc)}; "
                         f"ngspice ladder: {shift(item.spice, item.spice_rc)}")
    for name in absent:
        lines.append(f"{name} at {corner}: no written model, so no ladder (pending row {fit.PENDING_PREFIX}{name}/{corner})")
    return "\n".join(lines) + "\n"


def write_plot(result: CaseLadder, folder: Path) -> Path:
    reference = result.reference
    dense = np.logspace(np.log10(reference.frequency[0]), 11.0, 600)
    inside = dense <= reference.frequency[-1]
    r_ladder, l_ladder = result.ladder.impedance(dense)
    r_model, l_model = result.model.impedance(dense[inside])
    figure, upper, lower = plots.resistance_and_inductance()
    for axis, values, model, ladder, scale in ((upper, reference.resistance, r_model, r_ladder, 1e-3),
                                               (lower, reference.inductance, l_model, l_ladder, 1e6)):
        axis.semilogx(reference.frequency[~reference.fit] / 1e9, values[~reference.fit] * scale, "x", ms=4,
                      label="reference, unseen points")
        axis.semilogx(dense[inside] / 1e9, model * scale, "-", label="piecewise model")
        axis.semilogx(dense / 1e9, ladder * scale, "--", label="Foster ladder")
        axis.axvline(reference.frequency[-1] / 1e9, color="grey", ls=":", lw=0.8)
    verdict = "meets its gates" if result.met else "misses"
    return plots.save(figure, upper, lower,
                      f"{result.case} at {result.corner}: {len(result.ladder.sections)} sections, {verdict}",
                      folder / f"{result.label}.png")


def write_all(results: list[CaseLadder], absent: list[str], corner: str, model_folder: Path, out: Path,
              report_folder: Path) -> list[Path]:
    """JSON and a segment subcircuit for each ladder that meets its gates, a plot of each, and the report."""
    out.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for result in results:
        json_path = out / f"{result.label}.json"
        spice_path = out / f"{result.label}.sp"
        if result.met:
            data = record(result, str(model_folder / f"{result.label}.json"))
            json_path.write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")
            name = f"jiskin_{result.label}_1mm"
            spice_path.write_text(f"* generated by jiskin ladder from {data['model']}: one segment of "
                                  f"{SEGMENT_LENGTH * 1e3:g} mm\n"
                                  + segment.subcircuit(result.ladder, SEGMENT_LENGTH, name))
            written.extend([json_path, spice_path])
        else:
            json_path.unlink(missing_ok=True)
            spice_path.unlink(missing_ok=True)
            print(f"jiskin ladder: {result.case} at {result.corner} left out: {', '.join(result.misses())}",
                  file=sys.stderr)
        written.append(write_plot(result, out))
    for name in absent:
        for suffix in (".json", ".sp"):
            (out / f"{name}_{corner}{suffix}").unlink(missing_ok=True)
    path = report_folder / f"ladder_{corner}.txt"
    path.write_text(report(results, absent, corner))
    written.append(path)
    return written


def unexplained(absent: list[str], rows: dict, corner: str) -> list[str]:
    """Cases without a model file and without a todo:fit row, which a fit that never ran leaves."""
    return [f"{name} at {corner} has no model under the models folder and no pending row "
            f"{fit.PENDING_PREFIX}{name}/{corner}" for name in absent if name not in rows]


def run(corners: list[str], cases: list[str], model_folder: Path, reference_folder: Path, out: Path,
        report_folder: Path, sections: int, run_folder: Path, pending: Path) -> int:
    try:
        stack = read_stack()
        for corner in corners:
            rl.corner_conditions(corner)
            models = read_models(model_folder, corner, cases)
            absent = [name for name in cases if models[name] is None]
            problems = unexplained(absent, fit.listed(pending, corner), corner)
            if problems:
                raise StageError("; ".join(problems))
            results = judge_corner(corner, cases, models, reference_folder, stack, sections, run_folder)
            for path in write_all(results, absent, corner, model_folder, out, report_folder):
                print(f"wrote {path}")
    except (KitError, StackError, rl.RunError, fit.FitError, foster.LadderError, line.LineError,
            SimulationError, StageError, PendingError, ValueError) as error:
        print(f"jiskin ladder: {error}", file=sys.stderr)
        return 1
    return 0


def listed(pending: Path, corner: str) -> dict:
    """Pending rows todo:ladder:CASE/CORNER of one corner, by case."""
    return case_rows(pending, PENDING_PREFIX, corner)


def bench_text(results: list[CaseLadder], absent: list[str], corner: str, rows: dict) -> tuple[str, list[str]]:
    """Figures of ladder_r and ladder_l for each written model, and of the two line gates at each point.

    A ladder that misses and stands on the list as a miss giving every missed figure prints
    comments only, as it leaves the written ladders. The writer gate judges the writer, not the
    ladder, so it prints for every point. A row for a ladder that meets is stale.
    """
    lines, problems = [], []
    for name in absent:
        lines.append(f"# {name} at {corner}: no written model, so no ladder")
    for result in results:
        name = result.case
        row = rows.get(name)
        if result.met and row is not None:
            problems.append(f"pending row {row.key} (line {row.line}) stands, but the ladder of {name} at "
                            f"{corner} meets its gates")
        quiet = False
        if not result.met:
            missing = unlisted([figure for figure, _ in result.missed()], row)
            if missing:
                lines.append(f"# {name} at {corner}: the pending row {PENDING_PREFIX}{name}/{corner} does not give "
                             f"{', '.join(missing)} as a miss")
            else:
                quiet = True
                lines.append(f"# {name} at {corner}: left out of the written ladders, listed as {row.key}: "
                             f"{', '.join(result.misses())}")
        if not quiet:
            lines.append(f"# {name} at {corner}: worst R error at {result.r_at / 1e9:.3g} GHz")
            lines.append(f"r_excess = {result.r_excess:.4f}")
            lines.append(f"# {name} at {corner}: worst L error at {result.l_at / 1e9:.3g} GHz")
            lines.append(f"l_excess = {result.l_excess:.4f}")
        for item in result.points:
            writer, writer_which = item.writer
            model, model_which = item.model
            lines.append(f"# {name} at {corner}, {item.point.name}, {item.sections} sections: ngspice "
                         f"{describe(item.spice)} against the exact line {describe(item.ladder)}, worst {writer_which}")
            lines.append(f"writer_excess = {writer:.4f}")
            lines.append(f"# {name} at {corner}, {item.point.name}: exact ladder line against the reference "
                         f"{describe(item.reference)}, worst {model_which}")
            if not quiet:
                lines.append(f"model_excess = {model:.4f}")
    return "\n".join(lines) + "\n", problems


def bench(out: Path, report_folder: Path, pending: Path, sections: int, run_folder: Path,
          jobs: int | None) -> int:
    """jiskin ladder --bench: solve and fit every case at signoff's corner, then judge the ladder of each model."""
    try:
        conditions = rl.signoff_conditions()
        stack = read_stack()
        rows = listed(pending, conditions.corner)
        fits = fit.solve_and_fit(conditions, stack, out / "fit", out / "fit", jobs)
        cases = [result.line.name for result in fits]
        models = {result.line.name: result.model if result.met else None for result in fits}
        absent = [name for name in cases if models[name] is None]
        results = judge_corner(conditions.corner, cases, models, out / "fit" / "reference", stack, sections,
                               run_folder)
        write_all(results, absent, conditions.corner, out / "fit", out, report_folder)
        text, problems = bench_text(results, absent, conditions.corner, rows)
    except (KitError, StackError, rl.RunError, fit.FitError, foster.LadderError, line.LineError,
            SimulationError, StageError, PendingError, ValueError) as error:
        print(f"jiskin ladder --bench: {error}", file=sys.stderr)
        return 1
    if problems:
        print("jiskin ladder --bench: " + "; ".join(problems), file=sys.stderr)
        return 1
    print(text, end="")
    return 0
