import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin.char import capacitance, timing
from jiskin.char.cells import cell as find_cell
from jiskin.char.netlist import NetlistError, pin_nodes
from jiskin.common import deck, ngspice
from jiskin.common.bounds import excess as share_of
from jiskin.common.corners import Corner
from jiskin.common.corners import corner as find_corner
from jiskin.common.measure import HIGH, LOW, Timing
from jiskin.common.pool import workers
from jiskin.common.table import TableError
from jiskin.driver import thevenin
from jiskin.driver.model import (CELLS, GENERATOR, INPUT_SLEW, OPTIONS, RAMP, RECEIVER, RECEIVER_PIN, RECORD_LOADS,
                                 SETTLED, SETTLED_AT, STEPS_PER_EDGE, DriverError, Model, build, input_edge, input_half,
                                 input_wave, read_model, read_waves, settle_time, write_model)
from jiskin.kit import KitError, open_kit
from jiskin.ladder import foster, segment
from jiskin.ladder.stage import capacitance as line_capacitance
from jiskin.ladder.stage import StageError, describe, timing_excess
from jiskin.sim import mna
from jiskin.wire import hand, rl, xsection
from jiskin.wire.stack import StackError, read_stack

# Lumped playback loads, and m5w4 DC R plus C lines ending in an inv_2 receiver
LUMPED = tuple(float(value) for value in np.geomspace(5e-15, 1.5e-12, 11))
LENGTHS = (1e-3, 2e-3, 3e-3, 4e-3, 5e-3)
LINE_CASE = "m5w4"
SECTIONS = 16

# Spec row driver_playback, a share of the transistor figure or a floor in s
SHARE = 0.05
FLOOR = 2e-12

# A deck whose fastest edge asks for a finer step runs once more at half of what it asks
STEP_PASSES = 2


@dataclass(frozen=True)
class Load:
    """A lumped capacitance, or a line of the given length ending in the receiver."""

    name: str
    lumped: float = 0.0
    length: float = 0.0

    @property
    def line(self) -> bool:
        return self.length > 0.0


LOADS = tuple([Load(f"{value * 1e15:.3g}fF", lumped=value) for value in LUMPED]
              + [Load(f"{value * 1e3:g}mm", length=value) for value in LENGTHS])


@dataclass(frozen=True)
class Wire:
    """m5w4 DC R and C per metre at the corner, and the receiver's input capacitance by edge."""

    resistance: float
    capacitance: float
    receiver: dict

    def total(self, load: Load, edge: str) -> float:
        if not load.line:
            return load.lumped
        return self.capacitance * load.length + self.receiver[edge]


def wire(corner_name: str, netlists: Path, folder: Path) -> Wire:
    corner = find_corner(corner_name)
    stack = read_stack()
    case = xsection.case(LINE_CASE)
    conditions = rl.corner_conditions(corner_name)
    resistance = hand.r_dc(case, stack, conditions.res, conditions.temp)
    per_metre = line_capacitance(case, stack, corner_name)
    receiver = find_cell(RECEIVER)
    models = open_kit().model_files(corner.process, corner.res, corner.cap)
    pin = capacitance.characterise(receiver, RECEIVER_PIN, corner, netlists / f"{receiver.name}.spice", models,
                                   folder / f"receiver_{corner_name}")
    return Wire(resistance, per_metre, {"rise": pin.rise, "fall": pin.fall})


def add_load(netlist: mna.Netlist, load: Load, wire: Wire, suffix: str, receiver_capacitance: float | None) -> None:
    """The load after node out: a capacitor, or the line to node far with the receiver as a capacitor if given."""
    output, far = f"out{suffix}", f"far{suffix}"
    if not load.line:
        netlist.capacitor(f"cload{suffix}", output, "0", load.lumped)
        return
    segment.add_line(netlist, foster.Ladder(wire.resistance, 0.0), wire.capacitance, load.length, SECTIONS,
                     f"line{suffix}", near=output, far=far)
    if receiver_capacitance is not None:
        netlist.capacitor(f"creceiver{suffix}", far, "0", receiver_capacitance)


def probes(load: Load, edge: str, vdd: float, suffix: str = "", prefix: str = "") -> list[mna.Probe]:
    sense = [mna.Edge(edge, 0.0, input_half())]
    found = [mna.Probe(f"{prefix}out", f"out{suffix}", 0.0, vdd, sense)]
    if load.line:
        found.append(mna.Probe(f"{prefix}far", f"far{suffix}", 0.0, vdd, sense))
    return found


@dataclass(frozen=True)
class Playback:
    """Delay and slew of one probe of one point: transistors, both models in ngspice, and both in the solver."""

    cell: str
    edge: str
    load: str
    probe: str
    transistor: Timing
    table: Timing
    thevenin: Timing | None
    table_solver: Timing | None = None
    thevenin_solver: Timing | None = None
    table_complete: bool = True
    thevenin_complete: bool = True
    table_delay_exact: bool = False
    thevenin_delay_exact: bool = False

    def complete(self, kind: str) -> bool:
        return getattr(self, f"{kind}_complete", True)

    def excess(self, kind: str) -> tuple[float, str]:
        """Worst of delay and slew over the bound. An unfinished edge gives a lower bound of it, which must
        already miss: one that does not is undecided and stops the run."""
        figure = getattr(self, kind)
        if self.complete(kind):
            return timing_excess(figure, self.transistor, SHARE, FLOOR)
        exact = getattr(self, f"{kind}_delay_exact", False)
        bounds = [(share_of(got - wanted, max(SHARE * abs(wanted), FLOOR)), f"{name} at least")
                  for name, got, wanted in (("delay", figure.delay, self.transistor.delay),
                                            ("slew", figure.slew, self.transistor.slew))
                  if got > wanted and not (name == "delay" and exact)]
        if exact:
            wanted = self.transistor.delay
            bounds.append((share_of(figure.delay - wanted, max(SHARE * abs(wanted), FLOOR)), "delay"))
        worst = max(bounds, default=(0.0, ""))
        if not worst[0] > 1.0:
            raise DriverError(f"{self.cell} output {self.edge} into {self.load} at {self.probe}: the {kind} model never "
                              f"finished its edge, yet its lower bounds do not miss, so the point is undecided")
        return worst


@dataclass(frozen=True)
class Edge:
    """Delay and slew of one probe's edge. An edge that a model never finished is not complete, and has
    lower bounds from the end of the run of its slew and, unless it crossed 50%, of its delay."""

    timing: Timing
    complete: bool = True
    delay_exact: bool = True


def wave_edge(times: np.ndarray, values: np.ndarray, probe: mna.Probe, title: str) -> Edge:
    """The probe's edge from a recorded wave, by linear interpolation between the points as ngspice measures."""
    edge = probe.edges[0]
    found = {}
    for label, share in (("t20", LOW), ("t50", mna.MIDDLE), ("t80", HIGH)):
        try:
            found[label] = mna.crossing(times, values, probe.level(share), edge.sense, edge.after, title)
        except mna.MnaError:
            found[label] = None
    if None not in found.values():
        return Edge(mna.timing(found, edge, title))
    end = float(times[-1])
    first, last = ("t20", "t80") if edge.sense == "rise" else ("t80", "t20")
    delay = (found["t50"] if found["t50"] is not None else end) - edge.reference
    slew = end - found[first] if found[first] is not None and found[last] is None else 0.0
    return Edge(Timing(delay, slew), complete=False, delay_exact=found["t50"] is not None)


def run_deck(title: str, includes: list[Path], circuit: list[str], probe_list: list, extra: list[str],
             stop: float, corner: Corner, models, folder: Path, waves: bool = False,
             initial: str = "") -> tuple[dict, dict]:
    """One playback deck at a largest step of a fiftieth of its fastest edge, run again once if it was coarser.

    The transistor decks are measured by ngspice, and an edge that does not finish stops the run. The
    model decks record their waves instead, so that a model whose output never finishes its edge is
    judged on the lower bounds of its figures rather than stopping the bench.
    """
    step = RAMP / STEPS_PER_EDGE
    for attempt in range(STEP_PASSES):
        measures = extra + (mna.measure_lines(probe_list) if not waves else
                            ["wrdata waves.txt " + " ".join(f"v({probe.node})" for probe in probe_list)])
        text = deck.render(
            "driver_playback.sp", title=title, models=deck.model_lines(models),
            includes="\n".join(f".include {path.resolve()}" for path in includes), temp=corner.temp,
            options=OPTIONS, vdd=deck.number(corner.vdd), circuit="\n".join(circuit), initial=initial,
            step=mna.text_number(step), stop=mna.text_number(stop), measures="\n".join(measures))
        run_folder = folder / f"pass{attempt}"
        output = ngspice.run(text, run_folder, "playback.sp")
        try:
            values = mna.measured_values(title, output)
            if waves:
                times, recorded = read_waves(run_folder / "waves.txt", len(probe_list))
                figures = {(probe.name, 1): wave_edge(times, wave, probe, title)
                           for probe, wave in zip(probe_list, recorded)}
            else:
                figures = {key: Edge(figure) for key, figure in mna.probe_figures(title, probe_list, output).items()}
        except mna.MnaError as error:
            raise ngspice.SimulationError(str(error)) from None
        slews = [figure.timing.slew for figure in figures.values() if figure.complete]
        if not slews:
            return figures, values
        limit = min(slews) / timing.SWING_SHARE / STEPS_PER_EDGE
        if step <= limit:
            return figures, values
        step = 0.5 * limit
    raise ngspice.SimulationError(f"{title}: the largest step still breaks the step rule after {STEP_PASSES} passes")


def settled_levels(title: str, probe_list: list, values: dict, edge: str, vdd: float) -> None:
    rail = vdd if edge == "rise" else 0.0
    for probe in probe_list:
        level = values.get(f"{probe.name}_level")
        if level is None or abs(level - rail) > SETTLED * vdd:
            raise ngspice.SimulationError(f"{title}: {probe.name} ends at {level!r} V, not settled at {rail:g} V")


def level_lines(probe_list: list, stop: float) -> list[str]:
    return [f"meas tran {probe.name}_level find v({probe.node}) at={mna.text_number(SETTLED_AT * stop)}"
            for probe in probe_list]


def source_for(model: Model, edge: str, load: Load, wire: Wire) -> thevenin.Source:
    """The Thevenin source of the edge for the load, at its effective capacitance."""
    sweep_of_edge = model.edges[edge].sweep
    if not load.line:
        return thevenin.fit(sweep_of_edge, load.lumped)
    total = wire.total(load, edge)

    def simulate(source):
        netlist, stop = thevenin_netlist(model, edge, load, wire, source, "ceff")
        result = mna.transient(netlist, stop, nodes=["source", "out"])
        return delivered_charge(result, source.resistance, 0.5 * model.vdd, edge)

    return thevenin.effective_capacitance(simulate, lambda value: thevenin.fit(sweep_of_edge, value), total,
                                          model.vdd).source


def delivered_charge(result: mna.Result, resistance: float, half: float, edge: str) -> tuple[float, float]:
    """Charge through the source resistance up to the output's 50% crossing, and that time."""
    times = result.times
    current = (result.wave("source") - result.wave("out")) / resistance
    crossing = mna.crossing(times, result.wave("out"), half, edge, 0.0, f"{result.title}, output")
    inside = times < crossing
    points = np.append(times[inside], crossing)
    flow = np.append(current[inside], np.interp(crossing, times, current))
    return abs(float(np.trapezoid(flow, points))), crossing


def absolute_start(source: thevenin.Source) -> float:
    start = input_half() + source.start
    if not start > 0.0:
        raise DriverError(f"the Thevenin ramp would start at {start:.4g} s, before the run does")
    return start


def thevenin_netlist(model: Model, edge: str, load: Load, wire: Wire, source: thevenin.Source,
                     title: str) -> tuple[mna.Netlist, float]:
    low, high = (0.0, model.vdd) if edge == "rise" else (model.vdd, 0.0)
    start = absolute_start(source)
    netlist = mna.Netlist(f"{model.stem} {edge} {load.name} Thevenin {title}")
    netlist.voltage("vsource", "source", "0", mna.Pwl((0.0, start, start + source.ramp), (low, low, high)))
    netlist.resistor("rsource", "source", "out", source.resistance)
    add_load(netlist, load, wire, "", wire.receiver[edge] if load.line else None)
    for probe in probes(load, edge, model.vdd):
        netlist.probes.append(probe)
    total = wire.total(load, edge)
    return netlist, start + source.ramp + 10.0 * source.resistance * total + 0.2e-9


def add_table_model(netlist: mna.Netlist, model: Model, edge: str, input_node: str, output_node: str,
                    suffix: str = "") -> None:
    """The chained table model of the edge from input_node to output_node, its own elements and internal
    nodes named with the suffix."""
    item = model.edges[edge]
    names = {model.arc.related: input_node, model.arc.output: output_node}
    for number, stage in enumerate(model.stages):
        control = names.get(stage.control.node, f"{stage.control.node}{suffix}")
        output = names.get(stage.output, f"{stage.output}{suffix}")
        netlist.add(mna.TableCurrent(f"bstage{number}{suffix}", control, output, stage.table))
        if item.ground[number]:
            netlist.capacitor(f"cground{number}{suffix}", output, "0", item.ground[number])
        if item.miller[number]:
            netlist.capacitor(f"cmiller{number}{suffix}", control, output, item.miller[number])
        if item.feed[number]:
            netlist.add(mna.Feedthrough(f"ffeed{number}{suffix}", control, output, item.feed[number]))


def table_netlist(model: Model, edge: str, load: Load, wire: Wire) -> mna.Netlist:
    """The chained table model behind its input ramp, with the load after node out."""
    netlist = mna.Netlist(f"{model.stem} {edge} {load.name} table model in the solver")
    netlist.voltage("vin", "in", "0", mna.Pwl(*input_wave(model.vdd, input_edge(model.arc, edge))))
    add_table_model(netlist, model, edge, "in", "out")
    add_load(netlist, load, wire, "", wire.receiver[edge] if load.line else None)
    for probe in probes(load, edge, model.vdd):
        netlist.probes.append(probe)
    return netlist


def check_spans(title: str, model: Model, nodes: list[str], values: dict) -> None:
    """Each stage's output node, as measured in ngspice, must stay inside its table's output axis."""
    for number, (node, stage) in enumerate(zip(nodes, model.stages)):
        axis = stage.table.second
        bottom, top = values.get(f"table_bottom{number}", math.nan), values.get(f"table_top{number}", math.nan)
        if not axis[0] <= bottom <= top <= axis[-1]:
            raise DriverError(f"{title}: node {node} spans {bottom!r} to {top!r} V, outside its table's "
                              f"{axis[0]:.4f} to {axis[-1]:.4f} V")


def play(model: Model, model_file: Path, load: Load, edge: str, wire: Wire, netlists: Path, folder: Path,
         full: bool) -> list[Playback]:
    """One load and output edge: the transistors, then the table model in ngspice. A full run adds the Thevenin
    baseline in ngspice, and both models in the own solver."""
    corner = find_corner(model.corner)
    cell = find_cell(model.cell)
    arc = model.arc
    models = open_kit().model_files(corner.process, corner.res, corner.cap)
    driver_netlist = netlists / f"{cell.name}.spice"
    receiver_netlist = netlists / f"{RECEIVER}.spice"
    stop = settle_time(cell, wire.total(load, edge))
    folder = folder / f"{model.stem}_{edge}_{load.name}"
    receiver = find_cell(RECEIVER)

    def receiver_line(suffix: str) -> list[str]:
        if not load.line:
            return []
        pins = pin_nodes(receiver_netlist, receiver.name, {RECEIVER_PIN: f"far{suffix}", "Y": f"receiver{suffix}"})
        return [f"xreceiver{suffix} {pins} {receiver.name}"]

    def load_lines(suffix: str) -> list[str]:
        netlist = mna.Netlist("load")
        add_load(netlist, load, wire, suffix, None)
        return netlist.element_lines() + receiver_line(suffix)

    # Transistors
    title = f"{cell.name} output {edge} into {load.name} at {corner.name}, transistors"
    wave = mna.Pwl(*input_wave(corner.vdd, input_edge(arc, edge)))
    pins = pin_nodes(driver_netlist, cell.name, {arc.related: "in", arc.output: "out"})
    circuit = [f"vin in 0 {wave.text()}", f"xdriver {pins} {cell.name}"] + load_lines("")
    transistor_probes = probes(load, edge, corner.vdd)
    includes = [driver_netlist] + ([receiver_netlist] if load.line and receiver_netlist != driver_netlist else [])
    reference, values = run_deck(title, includes, circuit, transistor_probes, level_lines(transistor_probes, stop),
                                 stop, corner, models, folder / "transistors")
    settled_levels(title, transistor_probes, values, edge, corner.vdd)

    # The models in one deck, each on its own copy of the load
    title = f"{cell.name} output {edge} into {load.name} at {corner.name}, table model" + (
        " and Thevenin baseline" if full else "")
    circuit = [f"vin_table in_table 0 {wave.text()}", f"xmodel_table in_table out_table {model.subcircuit(edge)}"]
    circuit += load_lines("_table")
    model_probes = probes(load, edge, corner.vdd, "_table", "table_")
    if full:
        source = source_for(model, edge, load, wire)
        circuit.append(f"xmodel_thevenin out_thevenin {model.subcircuit(edge, 'thevenin')} "
                       f"start={mna.text_number(absolute_start(source))} ramp={mna.text_number(source.ramp)} "
                       f"r={mna.text_number(source.resistance)}")
        circuit += load_lines("_thevenin")
        model_probes += probes(load, edge, corner.vdd, "_thevenin", "thevenin_")
    stage_nodes = [f"xmodel_table.{node}" for node in model.internal] + ["out_table"]
    extra = [line for number, node in enumerate(stage_nodes)
             for line in (f"meas tran table_top{number} max v({node})", f"meas tran table_bottom{number} min v({node})")]
    includes = [model_file] + ([receiver_netlist] if load.line else [])
    # Each stage's output starts from the level of the transistors' own run before its edge, so that
    # ngspice's operating point does not hunt over the tables for it
    start = " ".join(f"v({node})={mna.text_number(level)}" for node, level in zip(stage_nodes, model.edges[edge].levels))
    found, values = run_deck(title, includes, circuit, model_probes, extra, stop, corner, models, folder / "models",
                             waves=True, initial=f".ic {start}")
    check_spans(title, model, stage_nodes, values)

    # The own solver, with the receiver as its input capacitance
    solved = {}
    if full:
        for kind, netlist, end in (("table", table_netlist(model, edge, load, wire), stop),
                                   ("thevenin", *thevenin_netlist(model, edge, load, wire, source, "playback"))):
            result = mna.transient(netlist, max(end, stop))
            for (name, _), figure in mna.measure(netlist, result).items():
                solved[(kind, name)] = figure

    results = []
    for probe in transistor_probes:
        name = probe.name
        table, baseline = found[(f"table_{name}", 1)], found.get((f"thevenin_{name}", 1))
        results.append(Playback(
            model.short, edge, load.name, name, reference[(name, 1)].timing, table.timing,
            None if baseline is None else baseline.timing, solved.get(("table", name)),
            solved.get(("thevenin", name)), table.complete, baseline is None or baseline.complete,
            table.delay_exact, baseline is not None and baseline.delay_exact))
    return results


# Stage

def _build_job(args):
    return build(*args)


def _play_job(args):
    return play(*args)


def models_at(corner: str, cells, netlists: Path, run_folder: Path, pool) -> list[Model]:
    jobs = [pool.submit(_build_job, (name, corner, netlists, run_folder)) for name in cells]
    return [job.result() for job in jobs]


def play_all(models: list[Model], files: dict, wire: Wire, netlists: Path, run_folder: Path, pool,
             full: bool) -> list[Playback]:
    jobs = [pool.submit(_play_job, (model, files[model.stem], load, edge, wire, netlists, run_folder, full))
            for model in models for load in LOADS for edge in ("rise", "fall")]
    return [item for job in jobs for item in job.result()]


def worst(results: list[Playback], kind: str) -> tuple[float, Playback | None]:
    """Largest excess of one kind over the points that have it, with its point."""
    found = [(result.excess(kind)[0], result) for result in results if getattr(result, kind) is not None]
    if not found:
        return -math.inf, None
    return max(found, key=lambda pair: pair[0])


def worst_by_edge(results: list[Playback], kind: str) -> dict:
    """Largest excess of one kind for each cell and output edge, with its point, in the order first met."""
    groups = {}
    for result in results:
        groups.setdefault((result.cell, result.edge), []).append(result)
    return {key: worst(group, kind) for key, group in groups.items()}


def worst_lines(results: list[Playback], corner: str) -> list[str]:
    return [f"worst {cell} output {edge} at {corner}: {value:.3f} into {where.load} at {where.probe}"
            for (cell, edge), (value, where) in worst_by_edge(results, "table").items()]


def _excess_text(result: Playback, kind: str) -> str:
    figure = getattr(result, kind)
    if figure is None:
        return "not run"
    value, which = result.excess(kind)
    if not result.complete(kind):
        return f"edge not finished by the end of the run, {value:.3f} on {which}"
    return f"{describe(figure)}, {value:.3f} on {which}"


def report(corner: str, models: list[Model], wire: Wire, results: list[Playback]) -> str:
    lines = [f"Driver models at {corner}, from {GENERATOR}",
             f"Input ramp {INPUT_SLEW * 1e12:g} ps (20% to 80%). Gate driver_playback: the table model in ngspice",
             f"against the transistors, delay and slew within {SHARE:.0%} or {FLOOR * 1e12:g} ps, as the worst share of that bound.",
             f"Lines: {LINE_CASE} DC R {wire.resistance * 1e-3:.3f} ohm/mm and C {wire.capacitance * 1e12 * 1e-3:.4f} pF/mm "
             f"in {SECTIONS} pi sections, ending in {RECEIVER} (in the solver its pin A capacitance, "
             f"{wire.receiver['rise'] * 1e15:.3f} fF rise, {wire.receiver['fall'] * 1e15:.3f} fF fall).",
             ""]
    for model in models:
        lines.append(f"{model.cell} {model.arc.related} to {model.arc.output}: {len(model.stages)} chained "
                     f"{'stage' if len(model.stages) == 1 else 'stages'}, capacitances fitted to runs into "
                     + " and ".join(f"{load * 1e15:g} fF" for load in RECORD_LOADS))
        for number, stage in enumerate(model.stages):
            lines.append(f"  stage {number}, {stage.control.node} to {stage.output}: table {len(stage.table.first)} x "
                         f"{len(stage.table.second)}, {stage.density.describe()}")
        for edge, item in model.edges.items():
            lines.append(f"  output {edge}: " + "; ".join(
                f"{stage.output} to ground {ground * 1e15:.3f} fF, from {stage.control.node} {miller * 1e15:.3f} fF"
                + (f" and a feedthrough of {feed * 1e15:.3f} fF" if feed else "")
                + f", fit residual {residual:.2%} of the largest charging current"
                for stage, ground, miller, feed, residual
                in zip(model.stages, item.ground, item.miller, item.feed, item.residual)))
            for load in LUMPED:
                source = thevenin.fit(item.sweep, load)
                lines.append(f"    Thevenin into {load * 1e15:g} fF: R {source.resistance:.1f} ohm, ramp "
                             f"{source.ramp * 1e12:.2f} ps from {source.start * 1e12:+.2f} ps")
        lines.append("")
    lines.append("Delay and slew in ps at the driver output (out) and the far end (far):")
    lines.append("cell | edge | load | probe | transistors | table model (ngspice) | Thevenin (ngspice) | "
                 "table model (solver) | Thevenin (solver)")
    for result in results:
        lines.append(" | ".join([result.cell, result.edge, result.load, result.probe, describe(result.transistor)]
                                + [_excess_text(result, kind)
                                   for kind in ("table", "thevenin", "table_solver", "thevenin_solver")]))
    lines.append("")
    lines.extend(worst_lines(results, corner))
    for kind, label in (("table", "driver_playback (table model in ngspice)"),
                        ("thevenin", "Thevenin baseline in ngspice, reported"),
                        ("table_solver", "table model in the solver against the transistors, reported"),
                        ("thevenin_solver", "Thevenin baseline in the solver against the transistors, reported")):
        value, where = worst(results, kind)
        if where is None:
            lines.append(f"worst {label}: not run")
        else:
            lines.append(f"worst {label}: {value:.3f}, {where.cell} {where.edge} {where.load} {where.probe}")
    return "\n".join(lines) + "\n"


def stage(corner: str, cells, netlists: Path, out: Path, report_folder: Path, run_folder: Path, jobs: int | None,
          full: bool) -> list[Playback]:
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        built = models_at(corner, cells, netlists, run_folder / corner, pool)
        # Play back the models as read from their files, so that what is judged is what was written
        files, played = {}, []
        for model in built:
            path, spice = write_model(model, out)
            files[model.stem] = spice
            played.append(read_model(path))
        line = wire(corner, netlists, run_folder / corner)
        results = play_all(played, files, line, netlists, run_folder / corner, pool, full)
    report_folder.mkdir(parents=True, exist_ok=True)
    (report_folder / f"driver_{corner}.txt").write_text(report(corner, played, line, results))
    return results


ERRORS = (DriverError, TableError, thevenin.TheveninError, mna.MnaError, ngspice.SimulationError, NetlistError,
          KitError, StackError, StageError, rl.RunError, segment.SegmentError, ValueError)


def run(corners: list[str], cells, netlists: Path, out: Path, report_folder: Path, run_folder: Path,
        jobs: int | None) -> int:
    try:
        for corner in corners:
            stage(corner, cells, netlists, out, report_folder, run_folder, jobs, full=True)
            print(f"wrote {out}/*_{corner}.json, their subcircuits and {report_folder}/driver_{corner}.txt")
    except ERRORS as error:
        print(f"jiskin driver: {error}", file=sys.stderr)
        return 1
    return 0


def bench_text(results: list[Playback], corner: str) -> str:
    lines = []
    for result in results:
        value, which = result.excess("table")
        lines.append(f"# {result.cell} output {result.edge} into {result.load} at {result.probe}, {corner}: transistors "
                     f"{describe(result.transistor)}, table model {_excess_text(result, 'table')}")
        lines.append(f"playback_excess = {value:.4f}")
    lines.extend(f"# {line}" for line in worst_lines(results, corner))
    return "\n".join(lines) + "\n"


def bench(run_folder: Path, netlists: Path, jobs: int | None) -> int:
    """jiskin driver --bench: build both models at signoff's corner afresh and play back the table models in
    ngspice, the gated figure alone.

    The Thevenin baseline is left out, since its effective capacitance on a line takes up to 30 solver runs,
    three quarters of such a point's time, for a figure that no row gates. The models, the report and the
    ngspice runs go under the bench folder of the run folder, so that the stage's own files stay as make
    wrote them.
    """
    try:
        conditions = rl.signoff_conditions()
        corner = find_corner(conditions.corner)
        folder = run_folder / "bench"
        results = stage(corner.name, CELLS, netlists, folder / "models", folder, folder, jobs, full=False)
    except ERRORS as error:
        print(f"jiskin driver --bench: {error}", file=sys.stderr)
        return 1
    print(bench_text(results, corner.name), end="")
    return 0
