from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin.char.cells import Arc, Cell, CellMiss
from jiskin.char.netlist import pin_nodes
from jiskin.common import deck, ngspice
from jiskin.common.bounds import excess
from jiskin.common.corners import Corner

FIELDS = (
    "delay_rise", "slew_rise", "level_rise", "charge_rise",
    "delay_fall", "slew_fall", "level_fall", "charge_fall",
)
EDGES = ("rise", "fall")
START = 0.2e-9
# The output's own capacitance, added to the load when the simulation window is sized.
OWN_CAPACITANCE = 5e-15
SETTLED = 0.01

# Step rule: the largest step is a fiftieth of the shorter output edge of the point, taken from
# 0% to 100% as the 20% to 80% slew over 0.6. A fast input ramp is left to ngspice's breakpoints at
# its corners, which bound every step inside it.
STEPS_PER_EDGE = 50
SWING_SHARE = 0.6
MAX_PASSES = 4
# A point that breaks the rule runs again at half its limit, because the coarse run overstates the
# edge (514 ps against 248 ps for clkbuf_4 at 20.48 ns), and a rerun at the limit itself would
# need a third pass.
RERUN_SHARE = 0.5

# Convergence sample bound
SAMPLE_SHARE = 0.005
SAMPLE_FLOOR = 0.2e-12

# Allowed fall of a row with load
FALL_SHARE = 0.001
FALL_FLOOR = 0.1e-12

TABLES = (
    ("cell_rise", "delay", "rise"),
    ("rise_transition", "slew", "rise"),
    ("cell_fall", "delay", "fall"),
    ("fall_transition", "slew", "fall"),
)


@dataclass(frozen=True)
class Point:
    slew: float
    load: float


@dataclass(frozen=True)
class Measured:
    """One point in seconds and coulombs, with the largest step that it ran at."""
    delay: dict
    slew: dict
    charge: dict
    step: float

    @property
    def edge(self) -> float:
        return min(self.slew.values()) / SWING_SHARE

    @property
    def step_limit(self) -> float:
        return self.edge / STEPS_PER_EDGE

    def value(self, kind: str, edge: str) -> float:
        return getattr(self, kind)[edge]


@dataclass
class ArcTables:
    """Tables in seconds and coulombs, rows by input slew, columns by load."""
    cell: str
    arc: Arc
    slews: np.ndarray
    loads: np.ndarray
    delay: dict
    slew: dict
    charge: dict


def window(slew: float, load: float, window_ohms: float) -> dict:
    ramp = slew / 0.6
    tau = window_ohms * (load + OWN_CAPACITANCE)
    # The output moves while the input ramps, so after the ramp only the RC tail needs time.
    hold = 8.0 * tau + 0.5e-9
    t_rise = START
    t_fall = t_rise + ramp + hold
    return {"ramp": ramp, "tau": tau, "t_rise": t_rise, "t_fall": t_fall, "width": hold,
            "stop": t_fall + ramp + hold}


def pilot_step(point: Point, window_ohms: float) -> float:
    """First step of a point, before its output edge is known: the longer of ramp and RC over 50."""
    times = window(point.slew, point.load, window_ohms)
    return max(times["ramp"], times["tau"]) / STEPS_PER_EDGE


def point_block(cell: Cell, arc: Arc, corner: Corner, index: int, point: Point, step: float) -> str:
    times = window(point.slew, point.load, cell.window_ohms)
    first = arc.output_edge("rise")
    second = arc.output_edge("fall")
    vdd = corner.vdd
    thresholds = {"rise": (0.2 * vdd, 0.8 * vdd), "fall": (0.8 * vdd, 0.2 * vdd)}
    return deck.render(
        "arc_point.sp",
        vdd=deck.number(vdd),
        mid=deck.number(0.5 * vdd),
        related=arc.related,
        output=arc.output,
        first=first,
        second=second,
        first_from=deck.number(thresholds[first][0]),
        first_to=deck.number(thresholds[first][1]),
        second_from=deck.number(thresholds[second][0]),
        second_to=deck.number(thresholds[second][1]),
        load=deck.number(point.load),
        index=index,
        ramp=deck.number(times["ramp"]),
        t_rise=deck.number(times["t_rise"]),
        t_fall=deck.number(times["t_fall"]),
        width=deck.number(times["width"]),
        stop=deck.number(times["stop"]),
        end=deck.number(times["stop"] - step),
        max_step=deck.number(step),
    )


def arc_deck(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, runs, reltol: float) -> str:
    """One deck for a list of (point, step) runs of one arc."""
    if arc.side:
        raise NotImplementedError(f"{cell.name} {arc.name}: side inputs are not characterised yet")
    signals = {arc.related: arc.related, arc.output: arc.output}
    blocks = "\n".join(
        point_block(cell, arc, corner, index, point, step) for index, (point, step) in enumerate(runs)
    )
    return deck.render(
        "arc.sp",
        cell=cell.name,
        arc=arc.name,
        corner=corner.name,
        models=deck.model_lines(models),
        netlist=netlist.resolve(),
        temp=corner.temp,
        reltol=reltol,
        vdd=corner.vdd,
        related=arc.related,
        side="",
        pins=pin_nodes(netlist, cell.name, signals),
        output=arc.output,
        points=blocks,
    )


def collect(output: str, cell: Cell, arc: Arc, corner: Corner, runs, source: str) -> dict:
    found = ngspice.records(output, "point", FIELDS, source)
    rails = {"rise": corner.vdd, "fall": 0.0}
    results = {}
    for index, (point, step) in enumerate(runs):
        where = f"slew {point.slew:.4e} s, load {point.load:.4e} F"
        values = found.get((str(index),))
        if values is None:
            raise ngspice.SimulationError(f"{source}: {cell.name} {arc.name} has no result at {where}")
        for edge in EDGES:
            level = values[f"level_{edge}"]
            if abs(level - rails[edge]) > SETTLED * corner.vdd:
                raise ngspice.SimulationError(
                    f"{source}: {cell.name} output {edge} ends at {level:.4f} V, not settled at {where}; widen the window"
                )
            if values[f"slew_{edge}"] <= 0.0:
                raise ngspice.SimulationError(f"{source}: {cell.name} {edge} slew is not positive at {where}")
        results[point] = Measured(
            delay={edge: values[f"delay_{edge}"] for edge in EDGES},
            slew={edge: values[f"slew_{edge}"] for edge in EDGES},
            charge={edge: values[f"charge_{edge}"] for edge in EDGES},
            step=step,
        )
    extra = set(found) - {(str(index),) for index in range(len(runs))}
    if extra:
        raise ngspice.SimulationError(f"{source}: results for points that the deck did not run: {sorted(extra)[:3]}")
    return results


def simulate(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, folder: Path, runs,
             reltol: float) -> dict:
    """Run each (point, step) once, as given."""
    text = arc_deck(cell, arc, corner, netlist, models, runs, reltol)
    output = ngspice.run(text, folder, f"{cell.short}_{arc.name}.sp")
    return collect(output, cell, arc, corner, runs, str(folder))


def first_step(point: Point, known: dict, window_ohms: float) -> float:
    """The least step limit of the measured points around this one, else the pilot step."""
    slews = sorted({other.slew for other in known})
    loads = sorted({other.load for other in known})
    near_slews = [value for value in (_below(slews, point.slew), _above(slews, point.slew)) if value is not None]
    near_loads = [value for value in (_below(loads, point.load), _above(loads, point.load)) if value is not None]
    limits = [known[Point(slew, load)].step_limit for slew in near_slews for load in near_loads if Point(slew, load) in known]
    return min(limits) if limits else pilot_step(point, window_ohms)


def _below(values, value):
    lower = [other for other in values if other <= value]
    return lower[-1] if lower else None


def _above(values, value):
    upper = [other for other in values if other >= value]
    return upper[0] if upper else None


def measure(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, folder: Path, points,
            reltol: float = 1e-4, known: dict | None = None) -> dict:
    """Measure each point with a largest step of at most a fiftieth of its own output edge.

    Points already measured (known) give the first step of their neighbours, which saves the
    coarse pass on most points of a refined grid.
    """
    known = known or {}
    steps = {point: first_step(point, known, cell.window_ohms) for point in points}
    results = {}
    waiting = list(dict.fromkeys(points))
    for attempt in range(MAX_PASSES):
        if not waiting:
            break
        found = simulate(cell, arc, corner, netlist, models, folder / f"pass{attempt}",
                         [(point, steps[point]) for point in waiting], reltol)
        again = []
        for point in waiting:
            measured = found[point]
            if measured.step <= measured.step_limit:
                results[point] = measured
            else:
                steps[point] = RERUN_SHARE * measured.step_limit
                again.append(point)
        waiting = again
    if waiting:
        point = waiting[0]
        raise ngspice.SimulationError(
            f"{cell.name} {arc.name}: {len(waiting)} points still break the step rule after {MAX_PASSES} passes, "
            f"first at slew {point.slew:.4e} s, load {point.load:.4e} F"
        )
    return results


def tables(cell: str, arc: Arc, results: dict, slews, loads) -> ArcTables:
    shape = (len(slews), len(loads))
    delay = {edge: np.empty(shape) for edge in EDGES}
    slew = {edge: np.empty(shape) for edge in EDGES}
    charge = {edge: np.empty(shape) for edge in EDGES}
    for row, input_slew in enumerate(slews):
        for column, load in enumerate(loads):
            measured = results.get(Point(input_slew, load))
            if measured is None:
                raise ngspice.SimulationError(
                    f"{cell} {arc.name} has no result at slew {input_slew:.4e} s, load {load:.4e} F"
                )
            for edge in EDGES:
                delay[edge][row, column] = measured.delay[edge]
                slew[edge][row, column] = measured.slew[edge]
                charge[edge][row, column] = measured.charge[edge]
    return ArcTables(cell, arc, np.asarray(slews), np.asarray(loads), delay, slew, charge)


@dataclass(frozen=True)
class Movement:
    """Largest move of a delay or slew of one point when the step is halved and reltol tightened."""
    point: Point
    table: str
    value: float
    finer: float

    @property
    def bound(self) -> float:
        return max(SAMPLE_SHARE * abs(self.finer), SAMPLE_FLOOR)

    @property
    def ratio(self) -> float:
        return excess(self.value - self.finer, self.bound)


def interior(values) -> float:
    """The middle grid value, or on an axis of two values the midpoint that refinement measures."""
    if len(values) > 2:
        return values[len(values) // 2]
    return 0.5 * (values[0] + values[-1])


def sample_points(slews, loads) -> list[Point]:
    """The four corners of the grid, of which one is the slowest slew at the smallest load, and one interior point."""
    rows, columns = (0, len(slews) - 1), (0, len(loads) - 1)
    corners = [Point(slews[row], loads[column]) for row in rows for column in columns]
    return list(dict.fromkeys(corners + [Point(interior(slews), interior(loads))]))


def movements(results: dict, finer: dict) -> list[Movement]:
    """For each point of the finer run, the worst of its four figures."""
    worst = []
    for point, fine in finer.items():
        coarse = results[point]
        moves = [Movement(point, name, coarse.value(kind, edge), fine.value(kind, edge)) for name, kind, edge in TABLES]
        worst.append(max(moves, key=lambda move: move.ratio))
    return worst


def converge(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, folder: Path, results: dict,
             points, reltol: float = 1e-4) -> list[Movement]:
    """Run the points again at half their step and a tenth of reltol, and return how far each moved."""
    runs = [(point, 0.5 * results[point].step) for point in points]
    finer = simulate(cell, arc, corner, netlist, models, folder, runs, 0.1 * reltol)
    return movements(results, finer)


def check_converged(cell: str, arc: Arc, moved: list[Movement]) -> None:
    failed = [move for move in moved if not move.ratio <= 1.0]
    if failed:
        lines = [
            f"{move.table} at slew {move.point.slew * 1e9:g} ns, load {move.point.load * 1e12:g} pF: "
            f"{move.value * 1e12:.3f} ps against {move.finer * 1e12:.3f} ps, bound {move.bound * 1e12:.3f} ps"
            for move in failed
        ]
        raise CellMiss(f"{cell} {arc.name}: not converged at the halved step: " + "; ".join(lines))


def falling_rows(tables: ArcTables) -> list[str]:
    """Each place where a delay or transition falls with load by more than the allowance."""
    found = []
    for name, kind, edge in TABLES:
        values = getattr(tables, kind)[edge]
        for row in range(values.shape[0]):
            # Compare with the highest value so far, so that a row falling in small steps shows too
            for column in range(1, values.shape[1]):
                highest = int(np.argmax(values[row, :column]))
                here, value = values[row, highest], values[row, column]
                allowance = max(FALL_SHARE * abs(here), FALL_FLOOR)
                if not here - value <= allowance:
                    found.append(
                        f"{name} at slew {tables.slews[row] * 1e9:g} ns falls from {here * 1e12:.3f} ps at "
                        f"{tables.loads[highest] * 1e12:g} pF to {value * 1e12:.3f} ps at "
                        f"{tables.loads[column] * 1e12:g} pF (allowance {allowance * 1e12:.3f} ps)"
                    )
    return found


def check_rows(tables: ArcTables) -> None:
    found = falling_rows(tables)
    if found:
        raise CellMiss(f"{tables.cell} {tables.arc.name}: rows fall with load: " + "; ".join(found))
