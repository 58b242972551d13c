import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from jiskin.common import ngspice
from jiskin.common.measure import SLEW_SHARE, Timing
from jiskin.common.pool import workers
from jiskin.kit import KitError
from jiskin.ladder import foster, line, segment
from jiskin.ladder.stage import PS, StageError, capacitance, describe, read_ladder, timing_excess
from jiskin.model import fit
from jiskin.sim import mna
from jiskin.wire import rl, xsection
from jiskin.wire.stack import StackError, read_stack

# Gate of spec row solver_linear, a share of the ngspice figure or a floor in s
SHARE = 0.01
FLOOR = 0.5e-12

# Halving the reference step may move no reference figure by more than this, design review finding 9
HALVING_LIMIT = 0.05e-12

# The decks take their wire from this case and corner, whatever corner signoff runs
CASE = "m5w4"
CORNER = "tt"

RC_POINT = line.Point("rc_1mm", 1e-3, 5e-15, 1e3, 100e-12)
RC_SECTIONS = 16
LADDER_POINTS = ("r25_s20", "r25_s100")
LADDER_SECTIONS = 32

COUPLED_LENGTH = 5e-3
COUPLED_SECTIONS = 32
COUPLING = 0.3
COUPLED_OHMS = 50.0
COUPLED_SLEW = 20e-12
# Unequal loads keep the two far ends apart, so that a swapped probe or a one-sided stamp shows
COUPLED_LOADS = (5e-15, 10e-15)

# A 1 mA pulse into 1 kohm and 0.2 pF in ten sections, with 1 kohm to ground at the far end
CURRENT_AMPS = 1e-3
CURRENT_EDGE = 50e-12
CURRENT_START = 50e-12
CURRENT_FALL = 4e-9
CURRENT_STOP = 8e-9
CURRENT_LINE_OHMS = 1e3
CURRENT_LINE_FARADS = 0.2e-12
CURRENT_LOAD_OHMS = 1e3
CURRENT_SECTIONS = 10


@dataclass(frozen=True)
class Deck:
    """A fixed netlist of the list, its stop time and its input slew (20% to 80%), which sets the reference step."""

    name: str
    netlist: mna.Netlist
    stop: float
    slew: float

    @property
    def reference_step(self) -> float:
        return segment.STEP_SHARE * self.slew


def _rising(reference: float) -> mna.Edge:
    return mna.Edge("rise", 0.0, reference)


def point_deck(name: str, wire: foster.Ladder, per_metre: float, point: line.Point, sections: int) -> Deck:
    netlist, stop = segment.point_netlist(wire, per_metre, point, sections)
    netlist.title = f"solver deck {name}, {netlist.title}"
    netlist.probe("near", "near", 0.0, 1.0, [_rising(point.source_half)])
    return Deck(name, netlist, stop, point.slew)


def coupled_deck(wire: foster.Ladder, per_metre: float) -> Deck:
    """Two RL lines with DC R and L at 0 Hz, coupled section by section and driven in phase."""
    rl_line = foster.Ladder(wire.r0, wire.l_dc)
    point = line.Point("coupled", COUPLED_LENGTH, max(COUPLED_LOADS), COUPLED_OHMS, COUPLED_SLEW)
    ramp_end = line.RAMP_START + point.rise
    netlist = mna.Netlist(f"solver deck coupled: two {COUPLED_SECTIONS}-section RL lines with K = {COUPLING} "
                          f"per section, both driven in phase")
    netlist.voltage("vin", "in", "0", mna.Pwl((0.0, line.RAMP_START, ramp_end), (0.0, 0.0, 1.0)))
    for number, load in enumerate(COUPLED_LOADS, start=1):
        netlist.resistor(f"rsource{number}", "in", f"near{number}", COUPLED_OHMS)
        segment.add_line(netlist, rl_line, per_metre, COUPLED_LENGTH, COUPLED_SECTIONS, f"line{number}",
                         near=f"near{number}", far=f"far{number}")
        netlist.capacitor(f"cload{number}", f"far{number}", "0", load)
    for index in range(1, COUPLED_SECTIONS + 1):
        netlist.coupling(f"k{index}", f"lline1_{index}_inf", f"lline2_{index}_inf", COUPLING)
    for number in (1, 2):
        netlist.probe(f"far{number}", f"far{number}", 0.0, 1.0, [_rising(point.source_half)])
    stop = ramp_end + segment.SETTLE * segment.settle_span(rl_line, per_metre, point) * math.sqrt(1.0 + COUPLING)
    return Deck("coupled", netlist, stop, COUPLED_SLEW)


def current_deck() -> Deck:
    """A current pulse into an RC ladder, with both edges measured at its input and far end."""
    netlist = mna.Netlist("solver deck current: a PWL current pulse into an RC ladder loaded by a resistor")
    rise_end = CURRENT_START + CURRENT_EDGE
    fall_end = CURRENT_FALL + CURRENT_EDGE
    netlist.current("isource", "0", "in", mna.Pwl((0.0, CURRENT_START, rise_end, CURRENT_FALL, fall_end),
                                                  (0.0, 0.0, CURRENT_AMPS, CURRENT_AMPS, 0.0)))
    wire = foster.Ladder(CURRENT_LINE_OHMS / 1e-3, 0.0)
    segment.add_line(netlist, wire, CURRENT_LINE_FARADS / 1e-3, 1e-3, CURRENT_SECTIONS, "ladder", near="in", far="far")
    netlist.resistor("rload", "far", "0", CURRENT_LOAD_OHMS)

    # Settled levels by hand, the whole current through the ladder and the load
    edges = [mna.Edge("rise", 0.0, CURRENT_START + CURRENT_EDGE / 2.0),
             mna.Edge("fall", CURRENT_FALL, CURRENT_FALL + CURRENT_EDGE / 2.0)]
    netlist.probe("in", "in", 0.0, CURRENT_AMPS * (CURRENT_LINE_OHMS + CURRENT_LOAD_OHMS), edges)
    netlist.probe("far", "far", 0.0, CURRENT_AMPS * CURRENT_LOAD_OHMS, edges)
    return Deck("current", netlist, CURRENT_STOP, SLEW_SHARE * CURRENT_EDGE)


def deck_list(wire: foster.Ladder, per_metre: float) -> list[Deck]:
    points = {point.name: point for point in line.POINTS}
    decks = [point_deck("rc_1mm", foster.Ladder(wire.r0, 0.0), per_metre, RC_POINT, RC_SECTIONS)]
    for name in LADDER_POINTS:
        decks.append(point_deck(f"ladder_{name}", wire, per_metre, points[name], LADDER_SECTIONS))
    decks.append(coupled_deck(wire, per_metre))
    decks.append(current_deck())
    return decks


@dataclass
class Figure:
    probe: str
    edge: int
    sense: str
    spice: Timing
    halved: Timing
    solver: Timing
    excess: float
    which: str

    @property
    def halving(self) -> tuple[float, str]:
        """Largest move of the reference figures when the step is halved, in s, and which figure."""
        delay = abs(self.halved.delay - self.spice.delay)
        slew = abs(self.halved.slew - self.spice.slew)
        return (delay, "delay") if delay >= slew else (slew, "slew")


@dataclass
class DeckResult:
    deck: Deck
    figures: list = field(default_factory=list)
    steps: int = 0
    rejected: int = 0
    factorisations: int = 0

    def halving(self) -> tuple[float, Figure, str]:
        change, figure, which = -1.0, None, ""
        for item in self.figures:
            moved, name = item.halving
            if moved > change:
                change, figure, which = moved, item, name
        return change, figure, which


def reference(deck: Deck, step: float, folder: Path) -> dict:
    """Delay and slew of every probe edge from ngspice on the deck at the given largest step."""
    output = ngspice.run(deck.netlist.deck(deck.stop, step), folder, name=f"{deck.name}.sp")
    return mna.reference_figures(deck.netlist, output)


def judge(deck: Deck, spice: dict, halved: dict, solved: dict) -> list[Figure]:
    if not deck.netlist.probes:
        raise StageError(f"{deck.name}: no probe, so no figure to judge")
    figures = []
    for probe in deck.netlist.probes:
        for number, edge in enumerate(probe.edges, start=1):
            key = (probe.name, number)
            for name, found in (("ngspice", spice), ("ngspice at half step", halved), ("the solver", solved)):
                if key not in found:
                    raise StageError(f"{deck.name}: {name} gave no figure for probe {probe.name} edge {number}")
            excess, which = timing_excess(solved[key], spice[key], SHARE, FLOOR)
            figures.append(Figure(probe.name, number, edge.sense, spice[key], halved[key], solved[key],
                                  excess, which))
    return figures


def run_deck(deck: Deck, folder: Path) -> DeckResult:
    spice = reference(deck, deck.reference_step, folder / deck.name / "step")
    halved = reference(deck, deck.reference_step / 2.0, folder / deck.name / "half")
    result = mna.transient(deck.netlist, deck.stop)
    solved = mna.measure(deck.netlist, result)
    return DeckResult(deck, judge(deck, spice, halved, solved), result.steps, result.rejected, result.factorisations)


def m5w4_ladder(stack, folder: Path, jobs: int | None) -> foster.Ladder:
    """The Foster ladder of m5w4 at tt, solved, fitted and synthesised afresh."""
    conditions = rl.corner_conditions(CORNER)
    solved = rl.solve([CASE], conditions, [], jobs or workers())
    folder.mkdir(parents=True, exist_ok=True)
    rl.write_csv(solved[0], folder)
    result = fit.fit_all([CASE], CORNER, conditions.res, conditions.temp, folder, stack)[0]
    if not result.met:
        raise StageError(f"{CASE} at {CORNER} has no written model ({', '.join(result.gates.misses())}), "
                         f"so the solver decks have no ladder")
    reference = fit.read_reference(folder / f"{CASE}_{CORNER}.csv")
    return foster.synthesise(result.model, reference.frequency, foster.SECTIONS, f"{CASE} at {CORNER}")


def report(results: list[DeckResult], wire: foster.Ladder, per_metre: float) -> str:
    lines = [f"Solver decks, wire of {CASE} at {CORNER}: R0 {wire.r0 * 1e-3:.4f} ohm/mm, "
             f"L at 0 Hz {wire.l_dc * 1e6:.4f} nH/mm, C {per_metre * 1e9:.4f} fF/um",
             f"gate: solver within {100 * SHARE:g}% or {FLOOR * PS:g} ps of ngspice; halving the reference "
             f"step moves it by under {HALVING_LIMIT * PS:g} ps"]
    for result in results:
        deck = result.deck
        lines.append(f"{deck.name}: {deck.netlist.title}")
        lines.append(f"  stop {deck.stop * 1e9:.4g} ns, ngspice largest step {deck.reference_step * PS:.4g} ps and "
                     f"{deck.reference_step * PS / 2.0:.4g} ps, solver {result.steps} steps, {result.rejected} "
                     f"rejected, {result.factorisations} factorisations")
        for figure in result.figures:
            moved, which = figure.halving
            lines.append(f"  {figure.probe} {figure.sense}: ngspice {describe(figure.spice)}; solver "
                         f"{describe(figure.solver)}; excess {figure.excess:.3f} ({figure.which}); "
                         f"half step moves {which} by {moved * PS:.4f} ps")
    return "\n".join(lines) + "\n"


def bench_text(results: list[DeckResult]) -> str:
    lines = []
    for result in results:
        name = result.deck.name
        for figure in result.figures:
            lines.append(f"# {name}, {figure.probe} {figure.sense}: ngspice {describe(figure.spice)}, solver "
                         f"{describe(figure.solver)}, worst {figure.which}")
            lines.append(f"linear_excess = {figure.excess:.4f}")
        change, figure, which = result.halving()
        lines.append(f"# {name}: halving the ngspice step moves {figure.probe} {figure.sense} {which} the most")
        lines.append(f"halving_ps = {change * PS:.4f}")
    return "\n".join(lines) + "\n"


def record(results: list[DeckResult]) -> dict:
    return {result.deck.name: {
        "stop_s": result.deck.stop, "reference_step_s": result.deck.reference_step, "steps": result.steps,
        "rejected": result.rejected,
        "figures": [{"probe": figure.probe, "edge": figure.edge, "sense": figure.sense,
                     "ngspice": [figure.spice.delay, figure.spice.slew],
                     "ngspice_half_step": [figure.halved.delay, figure.halved.slew],
                     "solver": [figure.solver.delay, figure.solver.slew], "excess": figure.excess}
                    for figure in result.figures]} for result in results}


def write_all(results: list[DeckResult], wire: foster.Ladder, per_metre: float, out: Path,
              report_folder: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    report_folder.mkdir(parents=True, exist_ok=True)
    figures = out / "solver.json"
    figures.write_text(json.dumps(record(results), indent=1) + "\n")
    text = report_folder / "solver.txt"
    text.write_text(report(results, wire, per_metre))
    return [figures, text]


ERRORS = (KitError, StackError, rl.RunError, fit.FitError, foster.LadderError, line.LineError,
          segment.SegmentError, mna.MnaError, ngspice.SimulationError, StageError, ValueError)


def run(ladder_folder: Path, out: Path, report_folder: Path, run_folder: Path) -> int:
    """jiskin solver: the deck list on the written m5w4 tt ladder, in ngspice and in the solver."""
    try:
        stack = read_stack()
        wire = read_ladder(ladder_folder / f"{CASE}_{CORNER}.json")
        per_metre = capacitance(xsection.case(CASE), stack, CORNER)
        results = [run_deck(deck, run_folder) for deck in deck_list(wire, per_metre)]
        for path in write_all(results, wire, per_metre, out, report_folder):
            print(f"wrote {path}")
    except ERRORS as error:
        print(f"jiskin solver: {error}", file=sys.stderr)
        return 1
    return 0


def bench(out: Path, report_folder: Path, run_folder: Path, jobs: int | None) -> int:
    """jiskin solver --bench: the deck list on a fresh m5w4 tt ladder, printed as figures for signoff."""
    try:
        stack = read_stack()
        wire = m5w4_ladder(stack, out / "reference", jobs)
        per_metre = capacitance(xsection.case(CASE), stack, CORNER)
        results = [run_deck(deck, run_folder) for deck in deck_list(wire, per_metre)]
        write_all(results, wire, per_metre, out, report_folder)
    except ERRORS as error:
        print(f"jiskin solver --bench: {error}", file=sys.stderr)
        return 1
    print(bench_text(results), end="")
    return 0
