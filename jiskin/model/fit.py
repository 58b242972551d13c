import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import lmfit
import numpy as np

from jiskin import plots
from jiskin.common.pool import workers
from jiskin.kit import KitError
from jiskin.model import piecewise
from jiskin.pending import PendingError, case_rows, unlisted
from jiskin.wire import edges, hand, rl, xsection
from jiskin.wire.filament import frequencies
from jiskin.wire.stack import StackError, read_stack
from jiskin.wire.xsection import skin_depth

HEADER = "f_hz,r_ohm_per_m,l_h_per_m,role"
ROLES = ("fit", "unseen")

# Bounds of spec rows fit_r, fit_l and continuity, in SI units
SHARE = 0.05
R_FLOOR = 0.5e3
L_FLOOR = 0.02e-6
JUMP_PCT = 2.0

# Band rule of the architecture
UNSEEN_LEAST = 3

# Pending rows of a case and corner that miss, as todo:fit:CASE/CORNER
PENDING_PREFIX = "todo:fit:"


class FitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reference:
    frequency: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray
    fit: np.ndarray
    source: str


def read_reference(path: Path) -> Reference:
    """The filament solver's CSV of one case and corner, refused whole on any line it can't take."""
    if not path.is_file():
        raise FitError(f"reference missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise FitError(f"{path}:1: header is not {HEADER!r}")
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        parts = text.strip().split(",")
        if len(parts) != 4:
            raise FitError(f"{path}:{number}: expected 4 fields, found {len(parts)}: {text!r}")
        try:
            values = [float(part) for part in parts[:3]]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {text!r}") from None
        if not all(math.isfinite(value) and value > 0.0 for value in values):
            raise FitError(f"{path}:{number}: f, R and L must be positive numbers: {text!r}")
        if parts[3] not in ROLES:
            raise FitError(f"{path}:{number}: role {parts[3]!r} is not fit or unseen")
        rows.append((*values, parts[3] == "fit"))
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two frequencies")
    frequency = np.array([row[0] for row in rows])
    if not np.all(np.diff(frequency) > 0.0):
        raise FitError(f"{path}: frequencies do not rise")
    return Reference(frequency, np.array([row[1] for row in rows]), np.array([row[2] for row in rows]),
                     np.array([row[3] for row in rows]), str(path))


@dataclass(frozen=True)
class Span:
    """One band of the model: present from start to stop, or absent with the reason."""

    name: str
    edge: float
    start: float
    stop: float
    fit_values: int
    unseen: int
    present: bool
    reason: str = ""


def plan(f_mf: float, f_hf: float, frequency: np.ndarray, fit: np.ndarray) -> list[Span]:
    """Bands from the computed edges, each checked against the band rule from the top down.

    A band needs twice as many fit values (R and L at each fit point) as parameters and three
    unseen points between its edge and the next present edge. Else it is absent, and the band
    below runs on over its range.
    """
    top = float(frequency[-1])
    spans = {}
    stop = math.inf
    for name, edge in (("HF", f_hf), ("MF", f_mf)):
        inside = (frequency >= edge) & (frequency < stop)
        values = 2 * int(np.sum(fit & inside))
        unseen = int(np.sum(~fit & inside))
        needed = 2 * piecewise.parameter_count(name)
        if edge >= stop:
            reason = f"its edge {edge / 1e9:.2f} GHz lies above the next band's edge {stop / 1e9:.2f} GHz"
        elif edge > top:
            reason = f"its edge {edge / 1e9:.2f} GHz lies above the grid's top point {top / 1e9:.1f} GHz"
        elif values < needed or unseen < UNSEEN_LEAST:
            reason = (f"{values} fit values and {unseen} unseen points from {edge / 1e9:.2f} GHz, "
                      f"against {needed} and {UNSEEN_LEAST}")
        else:
            reason = ""
        spans[name] = Span(name, edge, edge, stop, values, unseen, not reason, reason)
        if not reason:
            stop = edge
    inside = frequency < stop
    values, unseen = 2 * int(np.sum(fit & inside)), int(np.sum(~fit & inside))
    if values < 2 * piecewise.parameter_count("LF") or unseen < UNSEEN_LEAST:
        raise FitError(f"the LF band has {values} fit values and {unseen} unseen points below "
                       f"{stop / 1e9:.3g} GHz, too few for its parameters")
    low = Span("LF", 0.0, 0.0, stop, values, unseen, True)
    return [low, spans["MF"], spans["HF"]]


@dataclass(frozen=True)
class Seeds:
    low: piecewise.Low
    medium: piecewise.Medium
    high: piecewise.High


def seeds(line: xsection.Case, stack, res: str, temp: float, f_mf: float, f_hf: float) -> Seeds:
    """Start values from closed forms of the stack and the case, never from a fit's defaults."""
    signal = stack.metal(line.signal)
    plane = stack.metal(line.plane)
    height = stack.height(line.signal, line.plane)
    top = float(frequencies()[-1])
    outer = hand.microstrip_inductance(line.width, signal.t, height)
    uniform = hand.l_uniform(line, stack)
    if not uniform > outer:
        raise FitError(f"{line.name}: uniform-current L {uniform:.4g} is not above the microstrip L {outer:.4g}")

    # LF pole at f_MF, falling from the uniform-current L to the microstrip L
    tau = 1.0 / (2.0 * np.pi * f_mf)
    low = piecewise.Low(hand.r_dc(line, stack, res, temp), uniform, tau, tau * (uniform - outer))

    # Ground term with its skin coefficient from the plane's part of Wheeler's rule at the top point
    depth = skin_depth(plane.sigma(res, temp), top)
    ground = 2.0 * np.pi * top * (hand.microstrip_inductance(line.width, signal.t, height + depth / 2.0) - outer)
    k2 = np.sqrt(top) / ground
    k3 = 1.0 / (2.0 * np.pi * (uniform - outer))
    k1 = k2 / np.sqrt(f_hf)
    medium = piecewise.Medium(signal.sheet(res, temp) / line.width, outer, k1, k2, k3,
                              *_loop_seed(f_mf, outer))

    # HF skin coefficient from Wheeler's rule at the top point
    try:
        skin = hand.wheeler_resistance(line.width, signal.t, height, signal.sigma(res, temp),
                                       plane.sigma(res, temp), top)
    except ValueError as error:
        raise FitError(f"{line.name}: no HF seed: {error}") from None
    high = piecewise.High(skin / np.sqrt(top), outer, *_loop_seed(f_hf, outer))
    return Seeds(low, medium, high)


def _loop_seed(edge: float, inductance: float) -> tuple[float, float]:
    """a and b of a skin loop whose reactance meets its resistance at the band's edge.

    Above that corner the loop lowers L by b/a, which starts at a hundredth of the microstrip L.
    """
    a = 1.0 / (2.0 * np.pi * np.sqrt(edge))
    return a, a * inductance / 100.0


@dataclass(frozen=True)
class BandFit:
    span: Span
    seed: object
    parameters: object
    evaluations: int


def _fit_band(span: Span, seed, reference: Reference, anchor) -> BandFit:
    """lmfit on the band's fit points, each parameter scaled by its seed and bounded at zero.

    Every parameter of the paper's bands is a resistance, an inductance, a time constant or a
    squared coupling, so none may go negative. anchor is the band below at this band's edge; its
    R and L enter as one soft continuity pair weighted as much as the band's fit points together.
    """
    inside = reference.fit & (reference.frequency >= span.start) & (reference.frequency < span.stop)
    f = reference.frequency[inside]
    r = reference.resistance[inside]
    l = reference.inductance[inside]
    kind = type(seed)
    names = [field.name for field in fields(kind)]
    start = asdict(seed)
    for name in names:
        if not (math.isfinite(start[name]) and start[name] > 0.0):
            raise FitError(f"band {span.name}: seed {name} is {start[name]!r}, not a positive number")
    parameters = lmfit.Parameters()
    for name in names:
        parameters.add(name, value=1.0, min=0.0)
    weight = np.sqrt(len(f))

    def build(values):
        return kind(**{name: float(values[name].value) * start[name] for name in names})

    def residual(values):
        model = build(values)
        resistance, inductance = piecewise.band(span.name, f, model)
        parts = [(resistance - r) / r, (inductance - l) / l]
        if anchor is not None:
            r_edge, l_edge = piecewise.band(span.name, np.array([span.start]), model)
            parts.append(weight * np.array([r_edge[0] / anchor[0] - 1.0, l_edge[0] / anchor[1] - 1.0]))
        return np.concatenate(parts)

    result = lmfit.minimize(residual, parameters, method="least_squares")
    if not result.success:
        raise FitError(f"band {span.name} did not converge: {result.message}")
    return BandFit(span, seed, build(result.params), int(result.nfev))


@dataclass(frozen=True)
class Jump:
    edge: str
    frequency: float
    resistance_pct: float
    inductance_pct: float
    applicable: bool
    reason: str = ""

    @property
    def pct(self) -> float:
        """The larger jump of R and L, not a number when either is not."""
        return float(np.max([self.resistance_pct, self.inductance_pct]))


def excess_misses(row: str, r_excess: float, r_at: float, l_excess: float, l_at: float) -> list[tuple[str, str]]:
    """The rows ROW_r and ROW_l whose excess is not within 1, as their figure and the frequency of the worst point."""
    found = []
    for name, excess, at in (("r", r_excess, r_at), ("l", l_excess, l_at)):
        if not excess <= 1.0:
            found.append((f"{row}_{name} {excess:.3f}", f"at {at / 1e9:.3g} GHz"))
    return found


@dataclass(frozen=True)
class Gates:
    r_excess: float
    r_at: float
    l_excess: float
    l_at: float
    jumps: tuple

    @property
    def jump_pct(self):
        """Largest jump over the applicable edges, or None where no edge applies."""
        applicable = [jump.pct for jump in self.jumps if jump.applicable]
        return float(np.max(applicable)) if applicable else None

    def missed(self) -> list[tuple[str, str]]:
        """Each miss as its figure (row name and value) and where it lies."""
        found = excess_misses("fit", self.r_excess, self.r_at, self.l_excess, self.l_at)
        for jump in self.jumps:
            if jump.applicable and not jump.pct <= JUMP_PCT:
                found.append((f"continuity {jump.pct:.2f}%", f"at {jump.edge} {jump.frequency / 1e9:.3g} GHz"))
        return found

    def misses(self) -> list[str]:
        return [f"{figure} {where}" for figure, where in self.missed()]


def excess(values: np.ndarray, target: np.ndarray, frequency: np.ndarray, unseen: np.ndarray,
           floor: float) -> tuple[float, float]:
    """Worst error at the unseen points over 5% of the reference or the floor, and where it lies."""
    if not np.any(unseen):
        raise FitError("no unseen points to judge the fit on")
    bound = np.maximum(SHARE * np.abs(target[unseen]), floor)
    ratio = np.abs(values[unseen] - target[unseen]) / bound
    if not np.all(np.isfinite(ratio)):
        raise FitError("the model is not a number at some unseen point")
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), float(frequency[unseen][worst])


def jump(below: str, parameters_below, above: str, parameters_above, frequency: float) -> tuple[float, float]:
    """Jump of R and of L across an edge in %, taken on the value from below."""
    at = np.array([frequency])
    r_low, l_low = piecewise.band(below, at, parameters_below)
    r_high, l_high = piecewise.band(above, at, parameters_above)
    return 100.0 * abs(r_high[0] / r_low[0] - 1.0), 100.0 * abs(l_high[0] / l_low[0] - 1.0)


@dataclass
class CaseFit:
    line: xsection.Case
    corner: str
    res: str
    temp: float
    f_mf: float
    f_hf: float
    spans: list
    bands: list
    model: piecewise.Model
    gates: Gates
    reference: Reference

    @property
    def label(self) -> str:
        return f"{self.line.name}_{self.corner}"

    @property
    def met(self) -> bool:
        return not self.gates.misses()

    def record(self) -> dict:
        return {
            "generator": "jiskin fit",
            "case": self.line.name,
            "corner": self.corner,
            "res": self.res,
            "temp_c": self.temp,
            "reference": self.reference.source,
            "f_mf_hz": self.f_mf,
            "f_hf_hz": self.f_hf,
            "bands": self.model.record(),
            "fits": [{"band": band.span.name, "stop_hz": _number(band.span.stop), "fit_values": band.span.fit_values,
                      "unseen": band.span.unseen, "evaluations": band.evaluations, "seed": asdict(band.seed)}
                     for band in self.bands],
            "absent": [{"band": span.name, "edge_hz": span.edge, "reason": span.reason}
                       for span in self.spans if not span.present],
            "gates": {
                "r_excess": self.gates.r_excess, "r_worst_hz": self.gates.r_at,
                "l_excess": self.gates.l_excess, "l_worst_hz": self.gates.l_at,
                "jumps": [{key: _number(value) for key, value in asdict(item).items()} for item in self.gates.jumps],
            },
        }


def _number(value):
    """A float for JSON, which has no infinity or NaN, as null."""
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def read_model(path: Path) -> piecewise.Model:
    """The model of a JSON record that jiskin fit wrote."""
    if not path.is_file():
        raise FitError(f"model missing: {path}")
    try:
        return piecewise.from_record(json.loads(path.read_text())["bands"])
    except (ValueError, KeyError, TypeError) as error:
        raise FitError(f"{path}: not a model record: {error}") from None


def fit_case(line: xsection.Case, corner: str, res: str, temp: float, reference: Reference, stack) -> CaseFit:
    shape = edges.geometry(line, stack, res, temp)
    f_mf, f_hf = float(edges.f_mf(shape)), float(edges.f_hf(shape))
    spans = plan(f_mf, f_hf, reference.frequency, reference.fit)
    start = seeds(line, stack, res, temp, f_mf, f_hf)
    seed_of = {"LF": start.low, "MF": start.medium, "HF": start.high}

    bands, jumps = [], []
    for span in spans:
        if not span.present:
            below = bands[-1].span.name
            jumps.append(Jump(f"f_{span.name}", span.edge, math.nan, math.nan, False,
                              f"{span.name} band absent, {span.reason}; {below} runs on"))
            continue
        anchor = None
        if bands:
            anchor = piecewise.band(bands[-1].span.name, np.array([span.start]), bands[-1].parameters)
            anchor = (anchor[0][0], anchor[1][0])
        bands.append(_fit_band(span, seed_of[span.name], reference, anchor))
        if len(bands) > 1:
            lower = bands[-2]
            r_pct, l_pct = jump(lower.span.name, lower.parameters, span.name, bands[-1].parameters, span.start)
            jumps.append(Jump(f"f_{span.name}", span.start, r_pct, l_pct, True))

    model = piecewise.Model(tuple(band.span.name for band in bands), tuple(band.span.start for band in bands),
                            tuple(band.parameters for band in bands))
    resistance, inductance = model.impedance(reference.frequency)
    unseen = ~reference.fit
    r_excess, r_at = excess(resistance, reference.resistance, reference.frequency, unseen, R_FLOOR)
    l_excess, l_at = excess(inductance, reference.inductance, reference.frequency, unseen, L_FLOOR)
    gates = Gates(r_excess, r_at, l_excess, l_at, tuple(jumps))
    return CaseFit(line, corner, res, temp, f_mf, f_hf, spans, bands, model, gates, reference)


UNITS = {
    "r0": "ohm/m", "l0": "H/m", "rs0": "ohm/m", "lextm": "H/m", "lext": "H/m", "kt": "ohm/(m Hz^0.5)",
    "k1": "m/ohm", "k2": "m Hz^0.5/ohm", "k3": "m Hz/ohm",
}
LOOP_UNITS = {"LF": {"a": "s", "b": "H s/m"}, "MF": {"a": "s Hz^0.5", "b": "H s Hz^0.5/m"}}
LOOP_UNITS["HF"] = LOOP_UNITS["MF"]


def unit(band: str, name: str) -> str:
    return LOOP_UNITS[band].get(name) or UNITS[name]


def describe_jump(item: Jump) -> str:
    if not item.applicable:
        return f"continuity at {item.edge} {item.frequency / 1e9:.2f} GHz not applicable: {item.reason}"
    return (f"continuity at {item.edge} {item.frequency / 1e9:.2f} GHz: R jumps {item.resistance_pct:.3f}%, "
            f"L {item.inductance_pct:.3f}%")


def every_point(result: CaseFit) -> tuple[float, float, float, float]:
    """The fit gates' excess taken over the fit points as well as the unseen ones."""
    return every_point_of(*result.model.impedance(result.reference.frequency), result.reference)


def every_point_of(resistance: np.ndarray, inductance: np.ndarray,
                   reference: Reference) -> tuple[float, float, float, float]:
    """Worst R and L excess over every grid point of the reference, each with where it lies."""
    everywhere = np.ones_like(reference.fit)
    return (*excess(resistance, reference.resistance, reference.frequency, everywhere, R_FLOOR),
            *excess(inductance, reference.inductance, reference.frequency, everywhere, L_FLOOR))


def report(results: list[CaseFit]) -> str:
    lines = []
    for result in results:
        gates = result.gates
        verdict = "meets its gates" if result.met else "misses " + ", ".join(gates.misses())
        lines.append(f"{result.line.name} at {result.corner} (res {result.res}, {result.temp:g} C): "
                     f"f_MF {result.f_mf / 1e9:.2f} GHz, f_HF {result.f_hf / 1e9:.2f} GHz, {verdict}")
        for span in result.spans:
            if span.present:
                start = f"from {span.start / 1e9:.2f} GHz" if span.start > 0.0 else "from the first point"
                stop = f"{span.stop / 1e9:.2f} GHz" if math.isfinite(span.stop) else "the top point"
                lines.append(f"  {span.name} {start} to {stop}: {span.fit_values} fit values, "
                             f"{span.unseen} unseen points")
            else:
                lines.append(f"  {span.name} absent, computed edge {span.edge / 1e9:.2f} GHz: {span.reason}")
        for band in result.bands:
            values = asdict(band.parameters)
            seeds = asdict(band.seed)
            lines.append(f"  {band.span.name} parameters after {band.evaluations} evaluations (seed in brackets):")
            for name, value in values.items():
                lines.append(f"    {name:6s} {value:12.5g} ({seeds[name]:.4g}) {unit(band.span.name, name)}")
        lines.append(f"  fit_r excess {gates.r_excess:.3f} at {gates.r_at / 1e9:.3g} GHz, "
                     f"fit_l excess {gates.l_excess:.3f} at {gates.l_at / 1e9:.3g} GHz")
        r_all, r_all_at, l_all, l_all_at = every_point(result)
        lines.append(f"  over all {len(result.reference.frequency)} grid points, R excess {r_all:.3f} at "
                     f"{r_all_at / 1e9:.3g} GHz and L excess {l_all:.3f} at {l_all_at / 1e9:.3g} GHz")
        for item in gates.jumps:
            lines.append(f"  {describe_jump(item)}")
    return "\n".join(lines) + "\n"


def write_plot(result: CaseFit, folder: Path) -> Path:
    reference = result.reference
    dense = np.logspace(np.log10(reference.frequency[0]), np.log10(reference.frequency[-1]), 600)
    resistance, inductance = result.model.impedance(dense)
    figure, upper, lower = plots.resistance_and_inductance()
    for axis, values, model, scale in ((upper, reference.resistance, resistance, 1e-3),
                                       (lower, reference.inductance, inductance, 1e6)):
        axis.semilogx(reference.frequency[reference.fit] / 1e9, values[reference.fit] * scale, "o", ms=3,
                      label="fit points")
        axis.semilogx(reference.frequency[~reference.fit] / 1e9, values[~reference.fit] * scale, "x", ms=4,
                      label="unseen points")
        axis.semilogx(dense / 1e9, model * scale, "-", label="piecewise model")
        for span in result.spans[1:]:
            if span.edge <= reference.frequency[-1]:
                axis.axvline(span.edge / 1e9, color="grey", ls="-" if span.present else ":", lw=0.8)
    verdict = "meets its gates" if result.met else "misses"
    return plots.save(figure, upper, lower,
                      f"{result.line.name} at {result.corner}: bands {', '.join(result.model.names)}, {verdict}",
                      folder / f"{result.label}.png")


def write_all(results: list[CaseFit], folder: Path, report_folder: Path) -> list[Path]:
    """A JSON model for each case that meets its gates, a plot of each, and the corner's report."""
    folder.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for result in results:
        model = folder / f"{result.label}.json"
        if result.met:
            model.write_text(json.dumps(result.record(), indent=1, allow_nan=False) + "\n")
            written.append(model)
        else:
            model.unlink(missing_ok=True)
            print(f"jiskin fit: {result.line.name} at {result.corner} left out: {', '.join(result.gates.misses())}",
                  file=sys.stderr)
        written.append(write_plot(result, folder))
    path = report_folder / f"fit_{results[0].corner}.txt"
    path.write_text(report(results))
    written.append(path)
    return written


def fit_all(cases: list[str], corner: str, res: str, temp: float, reference_folder: Path, stack) -> list[CaseFit]:
    results = []
    for name in cases:
        line = xsection.case(name)
        reference = read_reference(reference_folder / f"{name}_{corner}.csv")
        try:
            results.append(fit_case(line, corner, res, temp, reference, stack))
        except FitError as error:
            raise FitError(f"{name} at {corner}: {error}") from None
    return results


def run(corners: list[str], cases: list[str], reference_folder: Path, out: Path, report_folder: Path) -> int:
    try:
        stack = read_stack()
        for corner in corners:
            conditions = rl.corner_conditions(corner)
            results = fit_all(cases, corner, conditions.res, conditions.temp, reference_folder, stack)
            for path in write_all(results, out, report_folder):
                print(f"wrote {path}")
    except (KitError, StackError, rl.RunError, FitError, ValueError) as error:
        print(f"jiskin fit: {error}", file=sys.stderr)
        return 1
    return 0


def listed(pending: Path, corner: str) -> dict:
    """Pending rows todo:fit:CASE/CORNER of one corner, by case."""
    return case_rows(pending, PENDING_PREFIX, corner)


def bench_text(results: list[CaseFit], rows: dict) -> tuple[str, list[str]]:
    """Figures of spec rows fit_r, fit_l and continuity for the models written, one per case.

    A case that misses and stands on the pending list as a miss prints comments only, since it
    leaves the written models. Its row must give every missed figure as the report prints it,
    so that a listed case can't hide a new or larger miss. One that misses without such a row
    prints its figures, which fail. A row for a case that meets is stale and comes back as a
    problem.
    """
    lines, problems = [], []
    for result in results:
        name, corner = result.line.name, result.corner
        row = rows.get(name)
        if result.met and row is not None:
            problems.append(f"pending row {row.key} (line {row.line}) stands, but {name} at {corner} meets its gates")
        if not result.met:
            missing = unlisted([figure for figure, _ in result.gates.missed()], row)
            if not missing:
                lines.append(f"# {name} at {corner}: left out of the written models, listed as {row.key}: "
                             f"{', '.join(result.gates.misses())}")
                continue
            lines.append(f"# {name} at {corner}: the pending row {PENDING_PREFIX}{name}/{corner} does not give "
                         f"{', '.join(missing)} as a miss")
        gates = result.gates
        lines.append(f"# {name} at {corner}: worst R error at {gates.r_at / 1e9:.3g} GHz")
        lines.append(f"r_excess = {gates.r_excess:.4f}")
        lines.append(f"# {name} at {corner}: worst L error at {gates.l_at / 1e9:.3g} GHz")
        lines.append(f"l_excess = {gates.l_excess:.4f}")
        for item in gates.jumps:
            lines.append(f"# {name} at {corner}: {describe_jump(item)}")
        if gates.jump_pct is not None:
            lines.append(f"jump_pct = {gates.jump_pct:.4f}")
    return "\n".join(lines) + "\n", problems


def solve_and_fit(conditions: rl.Conditions, stack, out: Path, report_folder: Path,
                  jobs: int | None) -> list[CaseFit]:
    """Every case solved at one corner, written as CSV under out/reference, fitted and written under out."""
    cases = list(xsection.CASES)
    solved = rl.solve(cases, conditions, [], jobs or workers())
    reference_folder = out / "reference"
    reference_folder.mkdir(parents=True, exist_ok=True)
    for result in solved:
        rl.write_csv(result, reference_folder)
    results = fit_all(cases, conditions.corner, conditions.res, conditions.temp, reference_folder, stack)
    write_all(results, out, report_folder)
    return results


def bench(out: Path, report_folder: Path, pending: Path, jobs: int | None) -> int:
    """jiskin fit --bench: solve every case at the corner signoff names, fit it and print the gates."""
    try:
        conditions = rl.signoff_conditions()
        stack = read_stack()
        rows = listed(pending, conditions.corner)
        results = solve_and_fit(conditions, stack, out, report_folder, jobs)
        text, problems = bench_text(results, rows)
    except (KitError, StackError, rl.RunError, FitError, PendingError, ValueError) as error:
        print(f"jiskin fit --bench: {error}", file=sys.stderr)
        return 1
    if problems:
        print("jiskin fit --bench: " + "; ".join(problems), file=sys.stderr)
        return 1
    print(text, end="")
    return 0
