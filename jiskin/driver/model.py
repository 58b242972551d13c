import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from jiskin.char import timing
from jiskin.char.cells import Arc, Cell
from jiskin.char.cells import cell as find_cell
from jiskin.char.netlist import NetlistError, pin_nodes, ports
from jiskin.common import deck, ngspice
from jiskin.common.corners import Corner
from jiskin.common.corners import corner as find_corner
from jiskin.common.table import Table
from jiskin.driver import thevenin
from jiskin.kit import open_kit
from jiskin.sim import mna

GENERATOR = "jiskin driver (jiskin/driver/model.py)"
CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_4")
RECEIVER = "sky130_fd_sc_hd__inv_2"
RECEIVER_PIN = "A"

# Input edge of every run, as the bench's, a straight ramp of 100 ps from 20% to 80%
INPUT_SLEW = 100e-12
RAMP = INPUT_SLEW / 0.6
START = 0.2e-9

# The DC sweep takes both voltages from a quarter of the supply below ground to a quarter above the
# supply, on a fine grid of which the table takes every eighth point at first
MARGIN = 0.25
FINE_STEPS = 192
START_STRIDE = 8
REFINE_LIMIT = 8

# Each swept point of the table must hold the swept current within this share or floor
DENSITY_SHARE = 0.01
DENSITY_FLOOR = 1e-6


# The capacitances are fitted to transistor runs of each edge into these loads, which no playback load repeats.
# Two loads set the output's rate apart from the control's, so that the fit can tell their capacitances apart.
RECORD_LOADS = (10e-15, 100e-15)
# Root mean square of a node's misses after the fit, as a share of its largest current. The built models
# leave 1.4% to 3.5%, and the made-up runs of tests/test_driver.py, each given the other's load, leave 48%.
FIT_RESIDUAL_LIMIT = 0.1

# Lumped loads of the Thevenin sweep, over every effective capacitance of the playback loads
THEVENIN_LOADS = tuple(float(value) for value in np.geomspace(3e-15, 3e-12, 16))

# Largest step of the playback decks, a fiftieth of the fastest edge as in the characterisation
STEPS_PER_EDGE = 50
# Settled levels are read a little before the stop time, since ngspice refuses a find at the stop itself
SETTLED = 0.01
SETTLED_AT = 0.999
OPTIONS = mna.REFERENCE_OPTIONS


class DriverError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str


def devices(netlist: Path, cell: str) -> list[Device]:
    """Transistors of the cell's .subckt, as d g s b model on each X or M card."""
    if not netlist.is_file():
        raise NetlistError(f"netlist of {cell} missing: {netlist} (run 'signoff extract' first)")
    found, inside = [], False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [cell]:
            inside = True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            return found
        elif inside and words and words[0][0].lower() in "xm":
            if len(words) < 6 or "=" in "".join(words[1:6]):
                raise NetlistError(f"{netlist}: transistor card {line.strip()!r} lacks drain, gate, source, body or model")
            found.append(Device(words[0], *words[1:6]))
    raise NetlistError(f"no whole .subckt {cell} in {netlist}")


@dataclass(frozen=True)
class Control:
    """The node that switches a stage, and whether it is an input pin of the cell."""

    node: str
    pin: bool


def control_node(transistors: list[Device], output: str, inputs) -> Control:
    """The one gate node of the transistors whose drain or source is the given node."""
    gates = sorted({device.gate for device in transistors if output in (device.drain, device.source)})
    if not gates:
        raise DriverError(f"no transistor drives node {output}")
    if len(gates) > 1:
        raise DriverError(f"node {output} is driven from gates {', '.join(gates)}; the table takes one control "
                          f"node, so this stage needs a table per side state")
    return Control(gates[0], gates[0] in inputs)


@dataclass(frozen=True)
class Link:
    """One stage of a cell: the node that switches it and the node that it drives."""

    control: Control
    output: str


def chain(transistors: list[Device], output: str, inputs) -> list[Link]:
    """The stages from an input pin to the output, found by following each stage's control node back."""
    links, node = [], output
    while True:
        control = control_node(transistors, node, inputs)
        links.insert(0, Link(control, node))
        if control.pin:
            return links
        if any(link.output == control.node for link in links):
            raise DriverError(f"node {control.node} drives itself through {len(links)} stages; a loop has no table model")
        node = control.node


def arc_chain(transistors: list[Device], cell: Cell, arc: Arc) -> list[Link]:
    """The chain of the arc's output, which must start at the arc's own pin."""
    links = chain(transistors, arc.output, cell.inputs)
    if links[0].control.node != arc.related:
        raise DriverError(f"{cell.name}: first stage driven by pin {links[0].control.node}, not by the arc's pin "
                          f"{arc.related}")
    return links


def nodes_of(links: list[Link]) -> list[str]:
    """Every node of the chain, from the input pin to the output."""
    return [links[0].control.node] + [link.output for link in links]


def probed_netlist(netlist: Path, cell: str, internal: list[str], folder: Path) -> tuple[Path, str]:
    """A copy of the cell's netlist with its internal chain nodes brought out as last ports."""
    if not internal:
        return netlist, cell
    name = "__".join([cell] + internal)
    lines, inside, header = [], False, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [cell]:
            inside = header = True
            lines.append(" ".join([".subckt", name] + ports(netlist, cell) + internal))
            continue
        # The new .subckt line already holds every port that a continuation line gave
        if header and words[:1] and words[0].startswith("+"):
            continue
        header = False
        if inside and words[:1] and words[0].lower().startswith(".ends"):
            lines.append(f".ends {name}")
            inside = False
            continue
        if inside:
            lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, name


def fine_axis(vdd: float) -> np.ndarray:
    low, high = -MARGIN * vdd, (1.0 + MARGIN) * vdd
    return low + (high - low) * np.arange(FINE_STEPS + 1) / FINE_STEPS


@dataclass
class Setting:
    """One cell's arc at one corner, with the files that its decks read."""

    cell: Cell
    arc: Arc
    corner: Corner
    netlist: Path
    models: list
    folder: Path
    links: tuple = ()

    @property
    def internal(self) -> list[str]:
        return [link.output for link in self.links[:-1]]

    def probed(self, folder: Path) -> tuple[Path, str]:
        return probed_netlist(self.netlist, self.cell.name, self.internal, folder)

    def model_lines(self) -> str:
        return deck.model_lines(self.models)

    def input_edge(self, output_edge: str) -> str:
        return input_edge(self.arc, output_edge)


def input_edge(arc: Arc, output_edge: str) -> str:
    """The input edge that gives the output edge."""
    if arc.sense == "positive_unate":
        return output_edge
    if arc.sense == "negative_unate":
        return "fall" if output_edge == "rise" else "rise"
    raise DriverError(f"arc {arc.name}: sense {arc.sense} has no single output edge")


def sweep(setting: Setting, number: int) -> tuple[np.ndarray, np.ndarray]:
    """Current of one stage into the node it drives over the fine grid, rows by control voltage, with every
    other node of the chain held at 0 V."""
    corner, cell = setting.corner, setting.cell
    link = setting.links[number]
    folder = setting.folder / f"dc_{number}"
    netlist, subcircuit = setting.probed(folder)
    axis = fine_axis(corner.vdd)
    held = [node for node in nodes_of(list(setting.links)) if node not in (link.control.node, link.output)]
    signals = {node: node for node in nodes_of(list(setting.links))}
    text = deck.render(
        "driver_dc.sp", cell=cell.name, control=link.control.node, output=link.output, corner=corner.name,
        models=setting.model_lines(), netlist=netlist.resolve(), temp=corner.temp, vdd=deck.number(corner.vdd),
        held="\n".join(f"vheld_{node} {node} 0 0" for node in held),
        pins=pin_nodes(netlist, subcircuit, signals), subcircuit=subcircuit,
        low=mna.text_number(axis[0]), high=mna.text_number(axis[-1]), step=mna.text_number(axis[1] - axis[0]),
        data="sweep.txt")
    ngspice.run(text, folder, "sweep.sp")
    return axis, read_sweep(folder / "sweep.txt", axis)


def read_sweep(path: Path, axis: np.ndarray) -> np.ndarray:
    """The wrdata file of a nested DC sweep: every block must repeat the inner axis, with a finite current."""
    if not path.is_file():
        raise ngspice.SimulationError(f"DC sweep wrote no data: {path} missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ngspice.SimulationError(f"{path}: unreadable DC sweep data: {error}") from None
    count = len(axis)
    if data.shape != (count * count, 2):
        raise ngspice.SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {count * count} "
                                      f"rows of sweep value and current")
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: a swept value or current is not finite")
    inner = data[:, 0].reshape(count, count)
    # wrdata prints nine digits, so the check allows a microvolt
    if not np.allclose(inner, np.broadcast_to(axis, (count, count)), rtol=0.0, atol=1e-6):
        raise ngspice.SimulationError(f"{path}: the output voltage column does not repeat the sweep axis")
    return data[:, 1].reshape(count, count)


@dataclass(frozen=True)
class Density:
    """Worst swept point of the table, as a share of its bound, and the worst of its midpoints."""

    worst: float
    control: float
    output: float
    swept: float
    interpolated: float
    checked: int
    midpoint: float

    def describe(self) -> str:
        return (f"worst midpoint {self.midpoint:.4f} of the bound, worst swept point {self.worst:.4f} at control "
                f"{self.control:.4f} V, output {self.output:.4f} V: {self.swept * 1e6:.3f} uA swept against "
                f"{self.interpolated * 1e6:.3f} uA interpolated, over {self.checked} swept points")


def density_bound(current: float) -> float:
    return max(DENSITY_SHARE * abs(current), DENSITY_FLOOR)


def midpoints(rows: list[int], columns: list[int]) -> list[tuple[int, int]]:
    """Fine-grid midpoints of the table, halfway along each row and each column between table points and
    at each cell's centre."""
    middles = [(low + high) // 2 for low, high in zip(rows, rows[1:])]
    centres = [(left + right) // 2 for left, right in zip(columns, columns[1:])]
    return ([(row, column) for row in middles for column in columns + centres]
            + [(row, column) for row in rows for column in centres])


def interpolated(table: Table, axis: np.ndarray) -> np.ndarray:
    """The table read bilinearly at every point of the fine grid, rows by control voltage."""
    along = np.array([np.interp(axis, table.second, row) for row in table.grid])
    return np.array([np.interp(axis, table.first, column) for column in along.T]).T


def refine(axis: np.ndarray, currents: np.ndarray) -> tuple[Table, Density]:
    """A table on the fine grid whose every swept point, midpoints among them, holds the swept current.

    Intervals start at START_STRIDE fine steps. A point on a table row or column that misses halves
    its interval along that row or column. A point inside a cell that misses halves the intervals of
    its cell that a point on its edges already halves, or else both of them that are longer than two
    fine steps. An interval of two fine steps cannot be halved and checked again, so a miss that needs
    one stops the build.
    """
    count = len(axis)
    if (count - 1) % START_STRIDE:
        raise DriverError(f"a fine axis of {count} points does not split into intervals of {START_STRIDE}")
    rows = list(range(0, count, START_STRIDE))
    columns = list(rows)
    bounds = np.maximum(DENSITY_SHARE * np.abs(currents), DENSITY_FLOOR)
    for _ in range(REFINE_LIMIT):
        table = Table(axis[rows], axis[columns], currents[np.ix_(rows, columns)])
        read = interpolated(table, axis)
        ratios = np.abs(read - currents) / bounds
        row, column = np.unravel_index(int(np.argmax(ratios)), ratios.shape)
        middle = max(ratios[point] for point in midpoints(rows, columns))
        worst = Density(float(ratios[row, column]), float(axis[row]), float(axis[column]), float(currents[row, column]),
                        float(read[row, column]), int(ratios.size), float(middle))

        split_rows, split_columns, centres = set(), set(), []
        on_rows, on_columns = set(rows), set(columns)
        for row, column in zip(*np.nonzero(ratios > 1.0)):
            place = (f"the table misses the swept current at control {axis[row]:.4f} V, output {axis[column]:.4f} V "
                     f"by {ratios[row, column]:.3f} of the bound")
            row_interval = int(np.searchsorted(rows, row, side="right")) - 1
            column_interval = int(np.searchsorted(columns, column, side="right")) - 1
            if row in on_rows or column in on_columns:
                interval, points, chosen = ((column_interval, columns, split_columns) if row in on_rows
                                            else (row_interval, rows, split_rows))
                if points[interval + 1] - points[interval] <= 2:
                    raise DriverError(f"{place} on an interval of two sweep steps; sweep finer")
                chosen.add(interval)
            else:
                centres.append((row_interval, column_interval, place))

        # A point inside a cell that misses halves the intervals of its cell that a point on an edge
        # halves, or else both, leaving out an interval that is down to two sweep steps
        for row_interval, column_interval, place in centres:
            wanted = [(interval, points, chosen) for interval, points, chosen
                      in ((row_interval, rows, split_rows), (column_interval, columns, split_columns))
                      if interval in chosen]
            if not wanted:
                wanted = [(interval, points, chosen) for interval, points, chosen
                          in ((row_interval, rows, split_rows), (column_interval, columns, split_columns))
                          if points[interval + 1] - points[interval] > 2]
            if not wanted:
                raise DriverError(f"{place} in a cell of two sweep steps each way; sweep finer")
            for interval, _, chosen in wanted:
                chosen.add(interval)
        if not split_rows and not split_columns:
            return table, worst
        for interval in sorted(split_rows, reverse=True):
            rows.insert(interval + 1, (rows[interval] + rows[interval + 1]) // 2)
        for interval in sorted(split_columns, reverse=True):
            columns.insert(interval + 1, (columns[interval] + columns[interval + 1]) // 2)
    raise DriverError(f"the table still misses swept points after {REFINE_LIMIT} rounds of refinement")


def input_wave(vdd: float, input_edge: str) -> tuple[tuple, tuple]:
    low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    return (0.0, START, START + RAMP), (low, low, high)


def input_half() -> float:
    return START + 0.5 * RAMP


def settle_time(cell: Cell, capacitance_total: float) -> float:
    """Stop time of a run: the ramp, then eight times the slowest expected RC and half a nanosecond."""
    return START + RAMP + 8.0 * cell.window_ohms * (capacitance_total + timing.OWN_CAPACITANCE) + 0.5e-9


def read_waves(path: Path, count: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """A wrdata file of count vectors, each written beside its own copy of the time."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: unreadable waves: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"{path}: not a finite record of {count} waves")
    times = data[:, 0]
    if any(not np.array_equal(times, data[:, 2 * number]) for number in range(count)):
        raise ngspice.SimulationError(f"{path}: the waves do not share their time points")
    keep = np.concatenate(([True], np.diff(times) > 0.0))
    return times[keep], [data[keep, 2 * number + 1] for number in range(count)]


def sense_of(values: np.ndarray) -> str:
    return "rise" if values[-1] > values[0] else "fall"


@dataclass(frozen=True)
class Trajectory:
    """Every node of the chain, from the input pin to the output, in one transistor run into a load."""

    times: np.ndarray
    waves: list
    load: float


def trajectory(setting: Setting, output_edge: str, load: float) -> Trajectory:
    """Every node of the chain on the input edge that gives this output edge, into the load."""
    corner, cell, arc = setting.corner, setting.cell, setting.arc
    folder = setting.folder / f"record_{output_edge}_{load * 1e15:g}fF"
    input_edge = setting.input_edge(output_edge)
    times, values = input_wave(corner.vdd, input_edge)
    stop = settle_time(cell, load)
    step = RAMP / (2 * STEPS_PER_EDGE)
    nodes = nodes_of(list(setting.links))
    internal = set(setting.internal)
    vectors = " ".join(f"v(xdut.{node})" if node in internal else f"v({node})" for node in nodes)
    text = deck.render(
        "driver_record.sp", cell=cell.name, corner=corner.name, edge=input_edge,
        slew=mna.text_number(INPUT_SLEW), load=mna.text_number(load), models=setting.model_lines(),
        netlist=setting.netlist.resolve(), temp=corner.temp, options=OPTIONS, vdd=deck.number(corner.vdd),
        related=arc.related, wave=mna.Pwl(times, values).text(),
        pins=pin_nodes(setting.netlist, cell.name, {arc.related: arc.related, arc.output: arc.output}),
        output=arc.output, step=mna.text_number(step), stop=mna.text_number(stop),
        settled=mna.text_number(SETTLED_AT * stop), data="trajectory.txt", vectors=vectors)
    output = ngspice.run(text, folder, "record.sp")
    settled = mna.measured_values(str(folder), output).get("settled")
    rail = corner.vdd if output_edge == "rise" else 0.0
    if settled is None or abs(settled - rail) > SETTLED * corner.vdd:
        raise ngspice.SimulationError(f"{folder}: output {output_edge} not settled at {stop:.4g} s ({settled!r} V)")
    path = folder / "trajectory.txt"
    times, waves = read_waves(path, len(nodes))
    if sense_of(waves[-1]) != output_edge:
        raise ngspice.SimulationError(f"{path}: output {arc.output} does not {output_edge}")
    return Trajectory(times, waves, load)


@dataclass(frozen=True)
class Fit:
    """Capacitances of one stage fitted to the recorded runs, and the root mean square of what they leave of
    its node's current, as a share of the largest current that its capacitances carry."""

    ground: float
    miller: float
    feed: float
    residual: float


def fit_capacitances(stages: list, records: list[Trajectory], cell: str, edge: str) -> list[Fit]:
    """Capacitances of every stage, none negative, such that each table current balances its node's charging
    current at every recorded point of every run, by least squares over all nodes at once.

    Stage k drives node k + 1 of the chain, node 0 being the input pin. Its output has a capacitance to
    ground, a capacitor from its control and, behind an internal node, a feedthrough from its control, the
    part of the transistors' forward coupling that the back coupling lacks. The capacitor of stage k + 1
    also loads node k + 1. Each node's rows of a run are scaled by the largest current that its own
    capacitances carry in that run, the table current less what the load draws, so that every node and every
    run counts. A node's residual is the root mean square of its scaled misses, and one over
    FIT_RESIDUAL_LIMIT stops the build.
    """
    count = len(stages)
    names = [(kind, number) for number in range(count)
             for kind in (("ground", "miller") if number == 0 else ("ground", "miller", "feed"))]
    designs, targets = [], []
    for record in records:
        times, waves = record.times, record.waves
        rates = [np.gradient(wave, times) for wave in waves]
        for number, stage in enumerate(stages):
            current = np.array([stage.table.at(first, second)
                                for first, second in zip(waves[number], waves[number + 1])])
            if number + 1 == count:
                current = current - record.load * rates[number + 1]
            scale = float(np.max(np.abs(current)))
            if not scale > 0.0:
                raise DriverError(f"{cell} output {edge}: stage {number} carries no current in the run into "
                                  f"{record.load * 1e15:g} fF")
            columns = {("ground", number): rates[number + 1], ("miller", number): rates[number + 1] - rates[number]}
            if number > 0:
                columns[("feed", number)] = -rates[number]
            if number + 1 < count:
                columns[("miller", number + 1)] = rates[number + 1] - rates[number + 2]
            zero = np.zeros_like(times)
            designs.append(np.column_stack([columns.get(name, zero) / scale for name in names]))
            targets.append(current / scale)

    # Rates run near 1e10 V/s and capacitances near 1e-15 F, so the solver works in fF
    design, target = np.vstack(designs), np.concatenate(targets)
    solution, _ = optimize.nnls(design * 1e-15, target)
    values = dict(zip(names, solution * 1e-15))
    misses = [rows @ solution * 1e-15 - wanted for rows, wanted in zip(designs, targets)]

    fits = []
    for number, stage in enumerate(stages):
        ground, miller, feed = values[("ground", number)], values[("miller", number)], values.get(("feed", number), 0.0)
        if not ground + miller > 0.0:
            raise DriverError(f"{cell} node {stage.output} on output {edge}: the fit leaves it no capacitance")
        residual = float(np.sqrt(np.mean(np.concatenate(misses[number::count]) ** 2)))
        if not residual <= FIT_RESIDUAL_LIMIT:
            raise DriverError(f"{cell} node {stage.output} on output {edge}: the fitted capacitances leave "
                              f"{residual:.2%} of its current, over {FIT_RESIDUAL_LIMIT:.0%}")
        fits.append(Fit(float(ground), float(miller), float(feed), residual))
    return fits


def thevenin_sweep(setting: Setting) -> dict:
    """Delay and slew of the transistor cell into the lumped loads of the Thevenin fit, by output edge."""
    points = [timing.Point(INPUT_SLEW, load) for load in THEVENIN_LOADS]
    measured = timing.measure(setting.cell, setting.arc, setting.corner, setting.netlist, setting.models,
                              setting.folder / "thevenin", points, reltol=1e-5)
    return {
        edge: thevenin.Sweep(THEVENIN_LOADS, tuple(measured[point].delay[edge] for point in points),
                             tuple(measured[point].slew[edge] for point in points))
        for edge in ("rise", "fall")
    }


@dataclass(frozen=True)
class Stage:
    """One stage of the model: a table of the current into its output over its control and output voltages."""

    control: Control
    output: str
    table: Table
    density: Density


@dataclass(frozen=True)
class EdgeModel:
    """One output edge, by stage: the capacitance to ground, the capacitor from the control, the feedthrough,
    the level the output starts from and the residual of the fit."""

    edge: str
    ground: tuple
    miller: tuple
    feed: tuple
    levels: tuple
    residual: tuple
    sweep: thevenin.Sweep


@dataclass(frozen=True)
class Model:
    cell: str
    arc: Arc
    corner: str
    vdd: float
    stages: tuple
    edges: dict

    @property
    def short(self) -> str:
        return find_cell(self.cell).short

    @property
    def stem(self) -> str:
        return f"{self.short}_{self.arc.name}_{self.corner}"

    @property
    def internal(self) -> list[str]:
        return [stage.output for stage in self.stages[:-1]]

    def subcircuit(self, edge: str, kind: str = "table") -> str:
        name = f"jiskin_{self.short}_{self.arc.name}_{edge}_{self.corner}"
        return name if kind == "table" else f"{name}_thevenin"


def build(cell_name: str, corner_name: str, netlists: Path, folder: Path) -> Model:
    cell = find_cell(cell_name)
    corner = find_corner(corner_name)
    kit = open_kit()
    models = kit.model_files(corner.process, corner.res, corner.cap)
    if len(cell.arcs) != 1:
        raise DriverError(f"{cell.name}: driver models take one arc, not {len(cell.arcs)}")
    arc = cell.arcs[0]
    netlist = netlists / f"{cell.name}.spice"
    links = arc_chain(devices(netlist, cell.name), cell, arc)
    setting = Setting(cell, arc, corner, netlist, models, folder / f"{cell.short}_{corner.name}", tuple(links))

    stages = []
    for number, link in enumerate(links):
        axis, currents = sweep(setting, number)
        table, density = refine(axis, currents)
        stages.append(Stage(link.control, link.output, table, density))
    sweeps = thevenin_sweep(setting)
    edges = {}
    for edge in ("rise", "fall"):
        records = [trajectory(setting, edge, load) for load in RECORD_LOADS]
        fits = fit_capacitances(stages, records, cell.name, edge)
        edges[edge] = EdgeModel(edge, tuple(fit.ground for fit in fits), tuple(fit.miller for fit in fits),
                                tuple(fit.feed for fit in fits), tuple(float(wave[0]) for wave in records[0].waves[1:]),
                                tuple(fit.residual for fit in fits), sweeps[edge])
    return Model(cell.name, arc, corner.name, corner.vdd, tuple(stages), edges)


# Model files

def density_record(density: Density) -> dict:
    return {"worst": density.worst, "control": density.control, "output": density.output, "swept": density.swept,
            "interpolated": density.interpolated, "checked": density.checked, "midpoint": density.midpoint}


def record(model: Model) -> dict:
    return {
        "generator": GENERATOR,
        "cell": model.cell,
        "arc": {"related": model.arc.related, "output": model.arc.output, "sense": model.arc.sense},
        "corner": model.corner,
        "vdd": model.vdd,
        "input_slew": INPUT_SLEW,
        "stages": [{"control": stage.control.node, "pin": stage.control.pin, "output": stage.output,
                    "table": stage.table.record(), "density": density_record(stage.density)}
                   for stage in model.stages],
        "edges": {
            edge: {"ground": list(item.ground), "miller": list(item.miller), "feed": list(item.feed),
                   "levels": list(item.levels), "residual": list(item.residual),
                   "thevenin": item.sweep.record()}
            for edge, item in model.edges.items()
        },
    }


def read_model(path: Path) -> Model:
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DriverError(f"driver model missing: {path} ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DriverError(f"{path}: not JSON: {error}") from None
    try:
        arc = Arc(data["arc"]["related"], data["arc"]["output"], data["arc"]["sense"])
        stages = tuple(Stage(Control(str(item["control"]), bool(item["pin"])), str(item["output"]),
                             Table.from_record(item["table"], f"{path} stage {number}"), Density(**item["density"]))
                       for number, item in enumerate(data["stages"]))
        if not stages:
            raise DriverError(f"{path}: a driver model needs a stage")
        for number, stage in enumerate(stages):
            wanted = arc.related if number == 0 else stages[number - 1].output
            if stage.control.node != wanted:
                raise DriverError(f"{path}: stage {number} is switched by {stage.control.node}, not by {wanted}")
            if stage.control.pin != (number == 0):
                raise DriverError(f"{path}: stage {number} marks its control {wanted} as "
                                  f"{'a pin' if stage.control.pin else 'an internal node'}; only the first stage's "
                                  f"control is a pin")
        if stages[-1].output != arc.output:
            raise DriverError(f"{path}: the last stage drives {stages[-1].output}, not the output {arc.output}")
        edges = {}
        for edge in ("rise", "fall"):
            item = data["edges"][edge]
            ground, miller, feed, levels, residual = (tuple(float(value) for value in item[name])
                                                      for name in ("ground", "miller", "feed", "levels", "residual"))
            if not len(ground) == len(miller) == len(feed) == len(levels) == len(residual) == len(stages):
                raise DriverError(f"{path}: {edge} needs a capacitance to ground, a capacitor, a feedthrough, a level "
                                  f"and a residual for each of {len(stages)} stages")
            if not all(value >= 0.0 for value in ground + miller + feed):
                raise DriverError(f"{path}: {edge} capacitances must not be negative")
            edges[edge] = EdgeModel(edge, ground, miller, feed, levels, residual,
                                    thevenin.Sweep.from_record(item["thevenin"], f"{path} {edge}"))
        return Model(str(data["cell"]), arc, str(data["corner"]), float(data["vdd"]), stages, edges)
    except (KeyError, TypeError, ValueError) as error:
        raise DriverError(f"{path}: not a driver model: {error!r}") from None


def subcircuits(model: Model) -> str:
    """The table model of each output edge, its stages chained through their nodes, and its Thevenin baseline
    with the ramp and resistance as parameters."""
    arc = model.arc
    lines = [f"* Driver models of {model.cell} {arc.related} to {arc.output} at {model.corner}, written by {GENERATOR}",
             f"* Table current sources of {len(model.stages)} stages over "
             + ", ".join(f"v({stage.control.node}) and v({stage.output})" for stage in model.stages)
             + ", and the Thevenin baseline"]
    for edge, item in model.edges.items():
        lines.append("")
        lines.append(f"* Output {edge}")
        lines.append(f".subckt {model.subcircuit(edge)} {arc.related} {arc.output}")
        for number, stage in enumerate(model.stages):
            lines.append(mna.TableCurrent(f"bstage{number}", stage.control.node, stage.output, stage.table).line())
            if item.ground[number]:
                lines.append(f"cground{number} {stage.output} 0 {mna.text_number(item.ground[number])}")
            if item.miller[number]:
                lines.append(f"cmiller{number} {stage.control.node} {stage.output} "
                             f"{mna.text_number(item.miller[number])}")
            if item.feed[number]:
                lines.append(mna.Feedthrough(f"ffeed{number}", stage.control.node, stage.output, item.feed[number]).line())
        lines.append(f".ends {model.subcircuit(edge)}")
        low, high = (0.0, model.vdd) if edge == "rise" else (model.vdd, 0.0)
        # The instance gives the ramp's start after t = 0, its length and the resistance. The defaults
        # make falling PWL times and a resistor of zero, so an instance that leaves one out fails.
        lines.append(f".subckt {model.subcircuit(edge, 'thevenin')} {arc.output} params: start=-1 ramp=-1 r=0")
        lines.append(f"vsource source 0 pwl(0 {mna.text_number(low)} {{start}} {mna.text_number(low)} "
                     f"{{start+ramp}} {mna.text_number(high)})")
        lines.append(f"rsource source {arc.output} {{r}}")
        lines.append(f".ends {model.subcircuit(edge, 'thevenin')}")
    return "\n".join(lines) + "\n"


def write_model(model: Model, out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{model.stem}.json"
    path.write_text(json.dumps(record(model), indent=1) + "\n")
    spice = out / f"{model.stem}.sp"
    spice.write_text(subcircuits(model))
    return path, spice
