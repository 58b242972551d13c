import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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

# Small-signal runs, where the output crosses each of these shares of the swing on the recorded edge
AC_FREQUENCY = 100e6
AC_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)

# Each edge is recorded into the lightest playback load, where the bounds are tightest, at most
# 4.4 ps, and the cell's own capacitance is a fifth to two fifths of the load. Both the internal control node, on
# which the output acts back through the cell, and the bias points of the small-signal runs come
# from that run.
RECORD_LOAD = 10e-15
# A recorded point is dropped where the straight line of its neighbours passes within this share of vdd
RECORD_SHARE = 1e-3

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
    """The node that switches the output stage, and whether it is an input pin of the cell."""

    node: str
    pin: bool


def control_node(transistors: list[Device], output: str, inputs) -> Control:
    """The one gate node of the transistors whose drain or source is the output."""
    gates = sorted({device.gate for device in transistors if output in (device.drain, device.source)})
    if not gates:
        raise DriverError(f"no transistor drives output {output}")
    if len(gates) > 1:
        raise DriverError(f"output {output} is driven from gates {', '.join(gates)}; the table takes one control "
                          f"node, so this stage needs a table per side state")
    return Control(gates[0], gates[0] in inputs)


def control_netlist(netlist: Path, cell: str, control: Control, folder: Path) -> tuple[Path, str]:
    """A copy of the cell's netlist with an internal control node brought out as a last port."""
    if control.pin:
        return netlist, cell
    name = f"{cell}__{control.node}"
    lines, inside, header = [], False, False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] == [cell]:
            inside = header = True
            lines.append(" ".join([".subckt", name] + ports(netlist, cell) + [control.node]))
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


def sweep(setting: Setting, control: Control) -> tuple[np.ndarray, np.ndarray]:
    """Output current of the cell (into the node it drives) over the fine grid, rows by control voltage."""
    corner, cell = setting.corner, setting.cell
    folder = setting.folder / "dc"
    netlist, subcircuit = control_netlist(setting.netlist, cell.name, control, folder)
    axis = fine_axis(corner.vdd)
    signals = {setting.arc.output: setting.arc.output, control.node: control.node}
    held = ""
    if not control.pin:
        signals[setting.arc.related] = setting.arc.related
        held = f"vheld {setting.arc.related} 0 0"
    text = deck.render(
        "driver_dc.sp", cell=cell.name, control=control.node, output=setting.arc.output, corner=corner.name,
        models=setting.model_lines(), netlist=netlist.resolve(), temp=corner.temp, vdd=deck.number(corner.vdd),
        held=held, pins=pin_nodes(netlist, subcircuit, signals), subcircuit=subcircuit,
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


def capacitances(setting: Setting, control: Control, trajectories: dict) -> dict:
    """Output and Miller capacitance of each output edge, the mean of small-signal runs along its trajectory."""
    corner, arc = setting.corner, setting.arc
    folder = setting.folder / "ac"
    netlist, subcircuit = control_netlist(setting.netlist, setting.cell.name, control, folder)
    biases = [(edge, level, output) for edge, pairs in trajectories.items() for level, output in pairs]
    copies = {}
    for copy in ("total", "miller"):
        signals = {arc.output: f"{arc.output}_{copy}", control.node: f"{control.node}_{copy}"}
        held = ""
        if not control.pin:
            signals[arc.related] = f"{arc.related}_{copy}"
            held = f"vheld_{copy} {arc.related}_{copy} 0 0"
        copies[copy] = (pin_nodes(netlist, subcircuit, signals), held)
    points = "\n".join(
        deck.render("driver_ac_point.sp", control=mna.text_number(level), output=mna.text_number(output),
                    frequency=mna.text_number(AC_FREQUENCY), index=index)
        for index, (_, level, output) in enumerate(biases))
    text = deck.render(
        "driver_ac.sp", cell=setting.cell.name, corner=corner.name, models=setting.model_lines(),
        netlist=netlist.resolve(), temp=corner.temp, vdd=deck.number(corner.vdd), control=control.node,
        output=arc.output, subcircuit=subcircuit, pins_total=copies["total"][0], held_total=copies["total"][1],
        pins_miller=copies["miller"][0], held_miller=copies["miller"][1], points=points)
    output = ngspice.run(text, folder, "capacitance.sp")
    found = ngspice.records(output, "cap", ("total", "miller"), str(folder))
    values = {"rise": [], "fall": []}
    for index, (edge, _, _) in enumerate(biases):
        record = found.get((str(index),))
        if record is None:
            raise ngspice.SimulationError(f"{folder}: no capacitance record {index}")
        values[edge].append((record["total"], record["miller"]))
    if len(found) != len(biases):
        raise ngspice.SimulationError(f"{folder}: {len(found)} capacitance records for {len(biases)} biases")
    result = {}
    for edge, pairs in values.items():
        for total, miller in pairs:
            if not 0.0 <= miller < total:
                raise DriverError(f"{setting.cell.name} output {edge}: Miller capacitance {miller:.4g} F against a "
                                  f"whole output capacitance of {total:.4g} F at one bias point; the first must "
                                  f"lie in [0, the second)")
        total = float(np.mean([pair[0] for pair in pairs]))
        miller = float(np.mean([pair[1] for pair in pairs]))
        result[edge] = (total - miller, miller)
    return result


def input_wave(vdd: float, input_edge: str) -> tuple[tuple, tuple]:
    low, high = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    return (0.0, START, START + RAMP), (low, low, high)


def input_half() -> float:
    return START + 0.5 * RAMP


def settle_time(cell: Cell, capacitance_total: float) -> float:
    """Stop time of a run: the ramp, then eight times the slowest expected RC and half a nanosecond."""
    return START + RAMP + 8.0 * cell.window_ohms * (capacitance_total + timing.OWN_CAPACITANCE) + 0.5e-9


def thin(times: np.ndarray, values: np.ndarray, tolerance: float) -> tuple[np.ndarray, np.ndarray]:
    """Keep the fewest points whose straight segments pass within the tolerance of every dropped point."""
    kept = [0]
    start = 0
    while start < len(times) - 1:
        end = start + 1
        while end + 1 < len(times):
            trial = end + 1
            between = slice(start + 1, trial)
            line = np.interp(times[between], (times[start], times[trial]), (values[start], values[trial]))
            if np.max(np.abs(line - values[between])) > tolerance:
                break
            end = trial
        kept.append(end)
        start = end
    return times[kept], values[kept]


@dataclass(frozen=True)
class Recorded:
    """A recorded waveform, its times from the input's 50% crossing, so some of them negative."""

    times: tuple
    values: tuple

    def __post_init__(self):
        times = np.array(self.times, dtype=float)
        values = np.array(self.values, dtype=float)
        if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
            raise DriverError("a recorded wave needs as many values as times, two or more")
        if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)) or not np.all(np.diff(times) > 0.0):
            raise DriverError("a recorded wave needs finite values at rising times")
        object.__setattr__(self, "times", tuple(times.tolist()))
        object.__setattr__(self, "values", tuple(values.tolist()))

    def at_half(self, half: float) -> mna.Pwl:
        """The wave as a sampled source of a run whose input crosses 50% at the given time."""
        times = np.array(self.times) + half
        if times[0] < -1e-18:
            raise DriverError(f"a recorded wave from {self.times[0]:.4g} s cannot start a run whose input crosses "
                              f"50% at {half:.4g} s")
        times[0] = max(times[0], 0.0)
        return mna.Pwl(tuple(times), self.values, sampled=True)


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


def trajectory(setting: Setting, control: Control, output_edge: str) -> tuple[Recorded, list]:
    """The control node on the input edge that gives this output edge, with its times from the input's 50%
    crossing, and the control and output voltages where the output crosses each of AC_LEVELS."""
    corner, cell, arc = setting.corner, setting.cell, setting.arc
    folder = setting.folder / f"record_{output_edge}"
    input_edge = setting.input_edge(output_edge)
    times, values = input_wave(corner.vdd, input_edge)
    stop = settle_time(cell, RECORD_LOAD)
    step = RAMP / (2 * STEPS_PER_EDGE)
    vector = f"v({arc.related})" if control.pin else f"v(xdut.{control.node})"
    text = deck.render(
        "driver_record.sp", cell=cell.name, control=control.node, corner=corner.name, edge=input_edge,
        slew=mna.text_number(INPUT_SLEW), load=mna.text_number(RECORD_LOAD), models=setting.model_lines(),
        netlist=setting.netlist.resolve(), temp=corner.temp, options=OPTIONS, vdd=deck.number(corner.vdd),
        related=arc.related, wave=mna.Pwl(times, values).text(),
        pins=pin_nodes(setting.netlist, cell.name, {arc.related: arc.related, arc.output: arc.output}),
        output=arc.output, step=mna.text_number(step), stop=mna.text_number(stop),
        settled=mna.text_number(SETTLED_AT * stop), data="trajectory.txt", vectors=f"{vector} v({arc.output})")
    output = ngspice.run(text, folder, "record.sp")
    settled = mna.measured_values(str(folder), output).get("settled")
    rail = corner.vdd if output_edge == "rise" else 0.0
    if settled is None or abs(settled - rail) > SETTLED * corner.vdd:
        raise ngspice.SimulationError(f"{folder}: output {output_edge} not settled at {stop:.4g} s ({settled!r} V)")
    path = folder / "trajectory.txt"
    times, (control_values, output_values) = read_waves(path, 2)

    biases = []
    for share in AC_LEVELS:
        when = mna.crossing(times, output_values, share * corner.vdd, output_edge, 0.0, str(path))
        biases.append((float(np.interp(when, times, control_values)), share * corner.vdd))
    thinned = thin(times, control_values, RECORD_SHARE * corner.vdd)
    return Recorded(tuple(thinned[0] - input_half()), tuple(thinned[1])), biases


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
class EdgeModel:
    edge: str
    output_capacitance: float
    miller_capacitance: float
    control_wave: Recorded | None
    sweep: thevenin.Sweep


@dataclass(frozen=True)
class Model:
    cell: str
    arc: Arc
    corner: str
    vdd: float
    control: Control
    table: Table
    density: Density
    edges: dict

    @property
    def short(self) -> str:
        return find_cell(self.cell).short

    @property
    def stem(self) -> str:
        return f"{self.short}_{self.arc.name}_{self.corner}"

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
    setting = Setting(cell, arc, corner, netlist, models, folder / f"{cell.short}_{corner.name}")

    control = control_node(devices(netlist, cell.name), arc.output, cell.inputs)
    if control.pin and control.node != arc.related:
        raise DriverError(f"{cell.name}: output stage driven by pin {control.node}, not by the arc's pin {arc.related}")
    axis, currents = sweep(setting, control)
    table, density = refine(axis, currents)
    recorded = {edge: trajectory(setting, control, edge) for edge in ("rise", "fall")}
    caps = capacitances(setting, control, {edge: biases for edge, (_, biases) in recorded.items()})
    sweeps = thevenin_sweep(setting)
    edges = {}
    for edge, (wave, _) in recorded.items():
        if not all(table.first[0] <= value <= table.first[-1] for value in wave.values):
            raise DriverError(f"{cell.name}: recorded control of the output {edge} leaves the table's control axis")
        edges[edge] = EdgeModel(edge, caps[edge][0], caps[edge][1], None if control.pin else wave, sweeps[edge])
    return Model(cell.name, arc, corner.name, corner.vdd, control, table, density, edges)


# Model files

def record(model: Model) -> dict:
    return {
        "generator": GENERATOR,
        "cell": model.cell,
        "arc": {"related": model.arc.related, "output": model.arc.output, "sense": model.arc.sense},
        "corner": model.corner,
        "vdd": model.vdd,
        "control": {"node": model.control.node, "pin": model.control.pin},
        "input_slew": INPUT_SLEW,
        "table": model.table.record(),
        "density": {"worst": model.density.worst, "control": model.density.control, "output": model.density.output,
                    "swept": model.density.swept, "interpolated": model.density.interpolated,
                    "checked": model.density.checked, "midpoint": model.density.midpoint},
        "edges": {
            edge: {
                "output_capacitance": item.output_capacitance,
                "miller_capacitance": item.miller_capacitance,
                "control_wave": None if item.control_wave is None else {
                    "times": list(item.control_wave.times), "values": list(item.control_wave.values)},
                "thevenin": item.sweep.record(),
            }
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
        control = Control(str(data["control"]["node"]), bool(data["control"]["pin"]))
        table = Table.from_record(data["table"], str(path))
        density = Density(**data["density"])
        edges = {}
        for edge in ("rise", "fall"):
            item = data["edges"][edge]
            wave = item["control_wave"]
            if (wave is None) != control.pin:
                raise DriverError(f"{path}: a control wave goes with an internal control node and only there")
            edges[edge] = EdgeModel(
                edge, float(item["output_capacitance"]), float(item["miller_capacitance"]),
                None if wave is None else Recorded(tuple(wave["times"]), tuple(wave["values"])),
                thevenin.Sweep.from_record(item["thevenin"], f"{path} {edge}"))
            if not edges[edge].output_capacitance > 0.0 or not edges[edge].miller_capacitance >= 0.0:
                raise DriverError(f"{path}: {edge} capacitances must be positive")
        return Model(str(data["cell"]), arc, str(data["corner"]), float(data["vdd"]), control, table, density, edges)
    except (KeyError, TypeError, ValueError) as error:
        raise DriverError(f"{path}: not a driver model: {error!r}") from None


def subcircuits(model: Model) -> str:
    """The table model of each output edge, and its Thevenin baseline with the ramp and resistance as parameters."""
    arc = model.arc
    lines = [f"* Driver models of {model.cell} {arc.related} to {arc.output} at {model.corner}, written by {GENERATOR}",
             f"* Table current source over v({model.control.node}) and v({arc.output}), and the Thevenin baseline"]
    for edge, item in model.edges.items():
        lines.append("")
        lines.append(f"* Output {edge}")
        output = arc.output
        if model.control.pin:
            lines.append(f".subckt {model.subcircuit(edge)} {arc.related} {output}")
            control = arc.related
        else:
            # The instance gives the input's 50% time as start. The default of -1 s puts the recorded points
            # before the first one at t = 0, which ngspice flags as falling times and our runs refuse.
            lines.append(f".subckt {model.subcircuit(edge)} {output} params: start=-1")
            control = model.control.node
            wave = item.control_wave
            pairs = " ".join([f"0 {mna.text_number(wave.values[0])}"] + [
                f"{{start+{mna.text_number(time)}}} {mna.text_number(value)}"
                for time, value in zip(wave.times[1:], wave.values[1:])])
            lines.append(mna.continued(f"vcontrol {control} 0 pwl({pairs})"))
        source = mna.TableCurrent("bdrive", control, output, model.table)
        lines.append(source.line())
        lines.append(f"coutput {output} 0 {mna.text_number(item.output_capacitance)}")
        lines.append(f"cmiller {control} {output} {mna.text_number(item.miller_capacitance)}")
        lines.append(f".ends {model.subcircuit(edge)}")
        low, high = (0.0, model.vdd) if edge == "rise" else (model.vdd, 0.0)
        # The instance gives the ramp's start after t = 0, its length and the resistance. The defaults
        # make falling PWL times and a resistor of zero, so an instance that leaves one out fails.
        lines.append(f".subckt {model.subcircuit(edge, 'thevenin')} {output} params: start=-1 ramp=-1 r=0")
        lines.append(f"vsource source 0 pwl(0 {mna.text_number(low)} {{start}} {mna.text_number(low)} "
                     f"{{start+ramp}} {mna.text_number(high)})")
        lines.append(f"rsource source {output} {{r}}")
        lines.append(f".ends {model.subcircuit(edge, 'thevenin')}")
    return "\n".join(lines) + "\n"


def write_model(model: Model, out: Path) -> tuple[Path, Path]:
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{model.stem}.json"
    path.write_text(json.dumps(record(model), indent=1) + "\n")
    spice = out / f"{model.stem}.sp"
    spice.write_text(subcircuits(model))
    return path, spice
