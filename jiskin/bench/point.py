import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from jiskin.char.cells import cell as find_cell
from jiskin.char.netlist import pin_nodes
from jiskin.common import deck, ngspice
from jiskin.common.corners import corner as find_corner
from jiskin.common.measure import SLEW_SHARE, Timing
from jiskin.driver import thevenin
from jiskin.driver.playback import add_table_model
from jiskin.driver.model import (OPTIONS, RAMP, RECEIVER, RECEIVER_PIN, SETTLED, SETTLED_AT, START, Model,
                                 input_edge, input_half, settle_time)
from jiskin.kit import open_kit
from jiskin.ladder import foster, line, segment
from jiskin.ladder.stage import timing_excess
from jiskin.sim import mna

# The receiver drives this fixed load in ngspice, a load on the Liberty's index (design review finding 22)
RECEIVER_LOAD = 5e-15

# Spec row bench_full, a share of the ngspice figure or a floor in s
SHARE = 0.05
FLOOR = 2e-12

# A shift under the summed budgets of the reference and the solver over two runs is below resolution
RESOLUTION = 0.8e-12

# Sections: N doubles until the wire delay moves by under this share
SECTION_SHARE = 0.01

# ngspice's own step error on a bench figure, the reference budget of the architecture. Where the
# section share of the wire delay lies under it, N is chosen in the frequency domain.
STEP_ERROR = 0.1e-12

# Most sections that either rule tries
MOST_SECTIONS = 64

# Largest steps. The solver takes a fiftieth of the fastest edge still to come and ngspice a
# hundredth, the reference rule. A run whose measured edges ask for a finer step runs once more.
SOLVER_STEPS = mna.EDGE_STEPS
SPICE_SHARE = segment.STEP_SHARE
STEP_PASSES = 2

# The first guess of an output edge is this share of the cell's slew into the whole capacitance
GUESS_SHARE = 0.5

# ngspice starts from this share of the step that the solver's edges ask for, so that an edge a few
# percent faster in ngspice does not cost it a second run
SPICE_MARGIN = 0.9

SIMULATORS = ("ngspice", "solver")
WIRES = ("full", "rc")
PS = 1e12


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wire:
    """The Foster ladder of one case at one corner and its C per metre."""

    case: str
    corner: str
    ladder: foster.Ladder
    capacitance: float

    def ladder_of(self, kind: str) -> foster.Ladder:
        return self.ladder if kind == "full" else foster.Ladder(self.ladder.r0, 0.0)


@dataclass(frozen=True)
class Driver:
    """A driver's table model as read from its written file, its transistor netlist, and the receiver."""

    model: Model
    netlist: Path
    receiver_netlist: Path
    receiver: dict

    @property
    def cell(self):
        return find_cell(self.model.cell)

    def output_edges(self) -> tuple[str, str]:
        """Output edges for the input's rise and then its fall."""
        return self.model.arc.output_edge("rise"), self.model.arc.output_edge("fall")


@dataclass(frozen=True)
class Figures:
    """Far end from the input's 50%, and the driver output, of one simulator, wire and output edge. ngspice
    also gives the receiver's output, the end of the path that STA times."""

    far: Timing
    out: Timing
    end: Timing | None = None

    @property
    def wire_delay(self) -> float:
        return self.far.delay - self.out.delay


@dataclass(frozen=True)
class Sections:
    count: int
    rule: str
    change: float


@dataclass
class PointResult:
    case: str
    corner: str
    cell: str
    length: float
    sections: Sections
    edges: tuple
    figures: dict = field(default_factory=dict)
    spice_step: float = 0.0
    solver_steps: dict = field(default_factory=dict)
    spice_seconds: float = 0.0
    solver_seconds: float = 0.0
    section_seconds: float = 0.0

    @property
    def name(self) -> str:
        return f"{self.case} {self.cell} {self.length * 1e3:g} mm at {self.corner}"

    def figure(self, simulator: str, wire: str, edge: str) -> Figures:
        return self.figures[(simulator, wire, edge)]

    def shift(self, simulator: str, edge: str) -> Timing:
        full, rc = self.figure(simulator, "full", edge).far, self.figure(simulator, "rc", edge).far
        return Timing(full.delay - rc.delay, full.slew - rc.slew)

    def error(self, edge: str) -> tuple[float, str]:
        """Solver full against ngspice full at the far end, as the worst share of the bench_full bound."""
        return timing_excess(self.figure("solver", "full", edge).far, self.figure("ngspice", "full", edge).far,
                             SHARE, FLOOR)

    def full_excess(self) -> tuple[float, str, str]:
        return max((*self.error(edge), edge) for edge in self.edges)


def below_resolution(value: float) -> bool:
    return abs(value) < RESOLUTION


def shift_text(value: float) -> str:
    text = f"{value * PS:+.3f} ps"
    return f"below resolution ({text})" if below_resolution(value) else text


# Netlists

def total_capacitance(wire: Wire, driver: Driver, length: float, edge: str) -> float:
    return wire.capacitance * length + driver.receiver[edge]


def add_wire(netlist: mna.Netlist, wire: Wire, kind: str, length: float, sections: int) -> None:
    segment.add_line(netlist, wire.ladder_of(kind), wire.capacitance, length, sections, f"line_{kind}",
                     near=f"out_{kind}", far=f"far_{kind}")


def probes(kinds, edges: list[mna.Edge], vdd: float) -> list[mna.Probe]:
    return [mna.Probe(f"{end}_{kind}", f"{end}_{kind}", 0.0, vdd, tuple(edges)) for kind in kinds
            for end in ("out", "far")]


def receiver_probes(kinds, edges: list[mna.Edge], vdd: float) -> list[mna.Probe]:
    """The receiver's output of each wire kind, on the edges that the line's edges give through inv_2."""
    arc = find_cell(RECEIVER).arcs[0]
    turned = tuple(mna.Edge(arc.output_edge(edge.sense), edge.after, edge.reference) for edge in edges)
    return [mna.Probe(f"end_{kind}", f"receiver_{kind}", 0.0, vdd, turned) for kind in kinds]


def solver_netlist(wire: Wire, driver: Driver, length: float, sections: int, edge: str, kinds) -> mna.Netlist:
    """One output edge in the solver: the table model and line of each wire kind behind one input ramp."""
    model = driver.model
    netlist = mna.Netlist(f"{wire.case} {model.short} {length * 1e3:g} mm at {wire.corner}, output {edge}, solver")
    low, high = (0.0, model.vdd) if input_edge(model.arc, edge) == "rise" else (model.vdd, 0.0)
    netlist.voltage("vin", "in", "0", mna.Pwl((0.0, START, START + RAMP), (low, low, high)))
    for kind in kinds:
        add_table_model(netlist, model, edge, "in", f"out_{kind}", f"_{kind}")
        add_wire(netlist, wire, kind, length, sections)
        netlist.capacitor(f"creceiver_{kind}", f"far_{kind}", "0", driver.receiver[edge])
    netlist.probes.extend(probes(kinds, [mna.Edge(edge, 0.0, input_half())], model.vdd))
    return netlist


# Runs

def guess_slew(driver: Driver, wire: Wire, length: float, edge: str) -> float:
    sweep = driver.model.edges[edge].sweep
    return GUESS_SHARE * sweep.slew_at(total_capacitance(wire, driver, length, edge))


def edge_span(driver: Driver, wire: Wire, length: float) -> float:
    """Time from t = 0 that one edge takes to settle behind the input ramp at START."""
    return settle_time(driver.cell, max(total_capacitance(wire, driver, length, edge) for edge in ("rise", "fall")))


def settled_at_end(title: str, result: mna.Result, netlist: mna.Netlist, edge: str, vdd: float) -> None:
    rail = vdd if edge == "rise" else 0.0
    for probe in netlist.probes:
        level = float(result.wave(probe.node)[-1])
        if abs(level - rail) > SETTLED * vdd:
            raise BenchError(f"{title}: {probe.node} ends at {level:.4g} V, not settled at {rail:g} V")


def run_solver(wire: Wire, driver: Driver, length: float, sections: int, edge: str, kinds, scale: float = 1.0,
               guess: float | None = None) -> tuple[dict, float]:
    """Figures of one output edge by wire kind, and the largest step after the input ramp."""
    netlist = solver_netlist(wire, driver, length, sections, edge, kinds)
    stop = edge_span(driver, wire, length)
    response = guess if guess is not None else guess_slew(driver, wire, length, edge)
    largest = response / SOLVER_STEPS
    for _ in range(STEP_PASSES):
        plan = [(0.0, scale * RAMP / SOLVER_STEPS), (START + RAMP, scale * largest)]
        result = mna.transient(netlist, stop, plan=plan)
        settled_at_end(netlist.title, result, netlist, edge, driver.model.vdd)
        found = mna.measure(netlist, result)
        slews = [figure.slew for figure in found.values()]
        if largest <= min(slews) / SOLVER_STEPS:
            return {kind: Figures(found[(f"far_{kind}", 1)], found[(f"out_{kind}", 1)]) for kind in kinds}, largest
        largest = 0.5 * min(slews) / SOLVER_STEPS
    raise BenchError(f"{netlist.title}: the largest step still breaks the step rule after {STEP_PASSES} passes")


def spice_deck(wire: Wire, driver: Driver, length: float, sections: int, step: float, kinds) -> tuple[str, list, float]:
    """Both edges of every wire kind in one ngspice deck on the same time points, its probes and its span. The
    receiver's output is probed too, and its level checked at the end of each edge."""
    model, cell = driver.model, driver.cell
    corner = find_corner(model.corner)
    span = edge_span(driver, wire, length)
    first, second = driver.output_edges()
    low, high = 0.0, corner.vdd
    wave = mna.Pwl((0.0, START, START + RAMP, span + START, span + START + RAMP), (low, low, high, high, low))
    lines = [f"vin in 0 {wave.text()}"]
    receiver = find_cell(RECEIVER)
    for kind in kinds:
        netlist = mna.Netlist(kind)
        add_wire(netlist, wire, kind, length, sections)
        pins = pin_nodes(driver.netlist, cell.name, {model.arc.related: "in", model.arc.output: f"out_{kind}"})
        lines.append(f"xdriver_{kind} {pins} {cell.name}")
        lines.extend(netlist.element_lines())
        pins = pin_nodes(driver.receiver_netlist, receiver.name, {RECEIVER_PIN: f"far_{kind}", "Y": f"receiver_{kind}"})
        lines.append(f"xreceiver_{kind} {pins} {receiver.name}")
        lines.append(f"cload_{kind} receiver_{kind} 0 {mna.text_number(RECEIVER_LOAD)}")
    edges = [mna.Edge(first, 0.0, input_half()), mna.Edge(second, span, span + input_half())]
    probe_list = probes(kinds, edges, corner.vdd) + receiver_probes(kinds, edges, corner.vdd)
    levels = []
    for number, at in enumerate((span, SETTLED_AT * 2.0 * span), start=1):
        levels += [f"meas tran {probe.name}_level{number} find v({probe.node}) at={mna.text_number(at)}"
                   for probe in probe_list]
    includes = [driver.netlist] + ([driver.receiver_netlist] if driver.receiver_netlist != driver.netlist else [])
    models = open_kit().model_files(corner.process, corner.res, corner.cap)
    text = deck.render(
        "bench.sp", title=f"{wire.case} {model.short} {length * 1e3:g} mm at {corner.name}, {sections} sections, "
                          f"transistors", models=deck.model_lines(models),
        includes="\n".join(f".include {path.resolve()}" for path in includes), temp=corner.temp, options=OPTIONS,
        vdd=deck.number(corner.vdd), circuit="\n".join(lines), step=mna.text_number(step),
        stop=mna.text_number(2.0 * span), measures="\n".join(mna.measure_lines(probe_list) + levels))
    return text, probe_list, span


def run_spice(wire: Wire, driver: Driver, length: float, sections: int, step: float, folder: Path,
              kinds=WIRES) -> tuple[dict, float]:
    """Figures of both output edges by wire kind from one ngspice deck, and the largest step it took."""
    corner = find_corner(driver.model.corner)
    edges = driver.output_edges()
    for attempt in range(STEP_PASSES):
        text, probe_list, span = spice_deck(wire, driver, length, sections, step, kinds)
        title = text.splitlines()[0][2:]
        output = ngspice.run(text, folder / f"pass{attempt}", "bench.sp")
        try:
            found = mna.probe_figures(title, probe_list, output)
            values = mna.measured_values(title, output)
        except mna.MnaError as error:
            raise ngspice.SimulationError(str(error)) from None
        for number in range(1, len(edges) + 1):
            for probe in probe_list:
                rail = corner.vdd if probe.edges[number - 1].sense == "rise" else 0.0
                level = values.get(f"{probe.name}_level{number}")
                if level is None or abs(level - rail) > SETTLED * corner.vdd:
                    raise ngspice.SimulationError(f"{title}: {probe.node} is at {level!r} V after edge {number}, "
                                                  f"not settled at {rail:g} V")
        # The step follows the line. The receiver's output edge into its 5 fF is far faster, and a step set
        # by it would cost ngspice several times over on every point, so its move under halving has a bound
        # of its own (own spec row bench_path_step).
        slews = [figure.slew for (name, _), figure in found.items() if not name.startswith("end_")]
        if step <= SPICE_SHARE * min(slews) * (1.0 + 1e-9):
            return {(kind, edge): Figures(found[(f"far_{kind}", number)], found[(f"out_{kind}", number)],
                                          found[(f"end_{kind}", number)])
                    for kind in kinds for number, edge in enumerate(edges, start=1)}, step
        step = 0.5 * SPICE_SHARE * min(slews)
    raise ngspice.SimulationError(f"{wire.case} {driver.model.short} {length * 1e3:g} mm: the largest step still "
                                  f"breaks the step rule after {STEP_PASSES} passes")


# Sections

def elmore_wire_delay(wire: Wire, driver: Driver, length: float) -> float:
    """R C/2 of the line plus R times the receiver's larger capacitance."""
    resistance = wire.ladder.r0 * length
    return resistance * (wire.capacitance * length / 2.0 + max(driver.receiver.values()))


def choose_sections(wire: Wire, driver: Driver, length: float) -> Sections:
    """N by doubling in the solver until the wire delay of both edges moves by under SECTION_SHARE, or in the
    frequency domain behind the driver's Thevenin source where that share is under ngspice's step error."""
    if SECTION_SHARE * elmore_wire_delay(wire, driver, length) < STEP_ERROR:
        return frequency_sections(wire, driver, length)
    previous, count = None, 1
    while count <= MOST_SECTIONS:
        delays = {edge: run_solver(wire, driver, length, count, edge, ("full",))[0]["full"].wire_delay
                  for edge in driver.output_edges()}
        if previous is not None:
            change = max(abs(delays[edge] - previous[edge]) / abs(delays[edge]) for edge in delays)
            if change < SECTION_SHARE:
                return Sections(count // 2, "time", change)
        previous, count = delays, 2 * count
    raise BenchError(f"{wire.case} {driver.model.short} {length * 1e3:g} mm at {wire.corner}: the wire delay still "
                     f"moves by {SECTION_SHARE:.0%} or more at {MOST_SECTIONS} sections")


def thevenin_point(wire: Wire, driver: Driver, length: float, edge: str) -> line.Point:
    source = thevenin.fit(driver.model.edges[edge].sweep, total_capacitance(wire, driver, length, edge))
    return line.Point(f"{wire.case}_{driver.model.short}_{edge}", length, driver.receiver[edge], source.resistance,
                      SLEW_SHARE * source.ramp)


def frequency_sections(wire: Wire, driver: Driver, length: float) -> Sections:
    """The larger count of the two edges, each the least from which the sectioned line's wire delay stays within
    SECTION_SHARE of the distributed line's."""
    found = [line.wire_section_count(wire.ladder.z, wire.capacitance, thevenin_point(wire, driver, length, edge),
                                     SECTION_SHARE, MOST_SECTIONS) for edge in driver.output_edges()]
    count, change = max(found, key=lambda pair: (pair[0], abs(pair[1])))
    return Sections(count, "frequency", change)


# A point

def run_point(wire: Wire, driver: Driver, length: float, folder: Path, base: PointResult | None = None,
              kinds=WIRES, spice: bool = True) -> PointResult:
    """Both simulators on the wire kinds and both edges of one point, ngspice only where asked. Given a base run
    of the point, it runs again at the base's N with every largest step that the base took halved."""
    chosen = time.perf_counter()
    sections = base.sections if base is not None else choose_sections(wire, driver, length)
    started = time.perf_counter()
    result = PointResult(wire.case, wire.corner, driver.model.short, length, sections, driver.output_edges())
    result.section_seconds = started - chosen
    scale = 1.0 if base is None else 0.5
    for edge in result.edges:
        guess = None if base is None else base.solver_steps[edge] * SOLVER_STEPS
        found, largest = run_solver(wire, driver, length, sections.count, edge, kinds, scale, guess)
        result.solver_steps[edge] = largest * scale
        for kind in kinds:
            result.figures[("solver", kind, edge)] = found[kind]
    solved = time.perf_counter()
    result.solver_seconds = solved - started
    if not spice:
        return result

    if base is None:
        fastest = min(min(figures.out.slew, figures.far.slew) for figures in result.figures.values())
        step = SPICE_MARGIN * SPICE_SHARE * fastest
    else:
        step = 0.5 * base.spice_step
    found, step = run_spice(wire, driver, length, sections.count, step, folder, kinds)
    result.spice_step = step
    for (kind, edge), figures in found.items():
        result.figures[("ngspice", kind, edge)] = figures
    result.spice_seconds = time.perf_counter() - solved
    return result


def moved(first: float, second: float) -> float:
    """Size of a move between two figures; one that is not a number counts as an infinite move."""
    size = abs(first - second)
    return size if math.isfinite(size) else math.inf


def halving_change(base: PointResult, halved: PointResult) -> tuple[float, str]:
    """Largest move of any figure between a point and the same point at half the largest steps, in s."""
    worst = (-math.inf, "")
    for simulator in SIMULATORS:
        for edge in base.edges:
            for kind in WIRES:
                one, two = base.figure(simulator, kind, edge), halved.figure(simulator, kind, edge)
                for name, a, b in (("far delay", one.far.delay, two.far.delay), ("far slew", one.far.slew, two.far.slew),
                                   ("wire delay", one.wire_delay, two.wire_delay)):
                    worst = max(worst, (moved(a, b), f"{simulator} {kind} output {edge} {name}"))
            for name in ("delay", "slew"):
                a, b = getattr(base.shift(simulator, edge), name), getattr(halved.shift(simulator, edge), name)
                worst = max(worst, (moved(a, b), f"{simulator} output {edge} {name} shift"))
    return worst


def path_halving_change(base: PointResult, halved: PointResult) -> tuple[float, str]:
    """Largest move of ngspice's delay to the receiver's output between a point and the same point at half the
    largest steps, over the wire kinds that ngspice ran, in s. That delay is the reference of STA's 10% path
    gate alone, so its move is held to a bound of its own, apart from the bench's line figures."""
    worst = (-math.inf, "")
    kinds = [kind for kind in WIRES if ("ngspice", kind, base.edges[0]) in base.figures]
    if not kinds:
        raise BenchError(f"{base.name}: no ngspice run to judge")
    for kind in kinds:
        for edge in base.edges:
            one, two = base.figure("ngspice", kind, edge).end, halved.figure("ngspice", kind, edge).end
            if one is None or two is None:
                raise BenchError(f"{base.name}: ngspice {kind} output {edge} has no receiver output in both runs")
            worst = max(worst, (moved(one.delay, two.delay), f"ngspice {kind} output {edge} path delay"))
    return worst


def doubled_change(wire: Wire, driver: Driver, length: float, base: PointResult, folder: Path) -> tuple[float, str]:
    """ngspice on the full line at twice the point's N: the largest relative move of the wire delay."""
    found, _ = run_spice(wire, driver, length, 2 * base.sections.count, base.spice_step, folder, ("full",))
    return max((abs(found[("full", edge)].wire_delay - base.figure("ngspice", "full", edge).wire_delay)
                / abs(base.figure("ngspice", "full", edge).wire_delay), f"output {edge}") for edge in base.edges)
