from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin.char import deck, grid, ngspice
from jiskin.char.cells import Arc, Cell
from jiskin.char.corners import Corner
from jiskin.char.netlist import pin_nodes

FIELDS = (
    "delay_rise", "slew_rise", "level_rise", "charge_rise",
    "delay_fall", "slew_fall", "level_fall", "charge_fall",
)
START = 0.2e-9
# The output's own capacitance, added to the load when the simulation window is sized.
OWN_CAPACITANCE = 5e-15
SETTLED = 0.01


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


def schedule(slew: float, load: float, window_ohms: float) -> dict:
    ramp = slew / 0.6
    tau = window_ohms * (load + OWN_CAPACITANCE)
    hold = ramp + 8.0 * tau + 0.5e-9
    t_rise = START
    t_fall = t_rise + ramp + hold
    stop = t_fall + ramp + hold
    return {
        "ramp": ramp,
        "t_rise": t_rise,
        "t_fall": t_fall,
        "width": hold,
        "stop": stop,
        "end": stop - max(ramp, tau) / 50.0,
        "max_step": max(ramp, tau) / 50.0,
    }


def point_block(cell: Cell, arc: Arc, corner: Corner, row: int, column: int, slew: float, load: float) -> str:
    times = schedule(slew, load, cell.window_ohms)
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
        load=deck.number(load),
        row=row,
        column=column,
        **{key: deck.number(value) for key, value in times.items()},
    )


def arc_deck(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, slews, loads, reltol: float) -> str:
    if arc.side:
        raise NotImplementedError(f"{cell.name} {arc.name}: side inputs are not characterised yet")
    signals = {arc.related: arc.related, arc.output: arc.output}
    points = "\n".join(
        point_block(cell, arc, corner, row, column, slew, load)
        for row, slew in enumerate(slews)
        for column, load in enumerate(loads)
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
        points=points,
    )


def collect(output: str, cell: Cell, arc: Arc, corner: Corner, slews, loads, source: str) -> ArcTables:
    found = ngspice.records(output, "point", FIELDS, source)
    shape = (len(slews), len(loads))
    delay = {edge: np.empty(shape) for edge in ("rise", "fall")}
    slew = {edge: np.empty(shape) for edge in ("rise", "fall")}
    charge = {edge: np.empty(shape) for edge in ("rise", "fall")}
    rails = {"rise": corner.vdd, "fall": 0.0}
    for row in range(shape[0]):
        for column in range(shape[1]):
            values = found.get((str(row), str(column)))
            if values is None:
                raise ngspice.SimulationError(
                    f"{source}: {cell.name} {arc.name} has no result at slew {slews[row]:.3e} s, load {loads[column]:.3e} F"
                )
            for edge in ("rise", "fall"):
                level = values[f"level_{edge}"]
                if abs(level - rails[edge]) > SETTLED * corner.vdd:
                    raise ngspice.SimulationError(
                        f"{source}: {cell.name} output {edge} ends at {level:.4f} V, not settled at "
                        f"slew {slews[row]:.3e} s, load {loads[column]:.3e} F; widen the window"
                    )
                if values[f"slew_{edge}"] <= 0.0:
                    raise ngspice.SimulationError(f"{source}: {cell.name} {edge} slew is not positive")
                delay[edge][row, column] = values[f"delay_{edge}"]
                slew[edge][row, column] = values[f"slew_{edge}"]
                charge[edge][row, column] = values[f"charge_{edge}"]
    extra = set(found) - {(str(r), str(c)) for r in range(shape[0]) for c in range(shape[1])}
    if extra:
        raise ngspice.SimulationError(f"{source}: results for points outside the grid: {sorted(extra)[:3]}")
    return ArcTables(cell.name, arc, np.asarray(slews), np.asarray(loads), delay, slew, charge)


def characterise(cell: Cell, arc: Arc, corner: Corner, netlist: Path, models, folder: Path,
                 slews, loads, reltol: float = 1e-4) -> ArcTables:
    slews = grid.check_index("input slew", slews)
    loads = grid.check_index("load", loads)
    text = arc_deck(cell, arc, corner, netlist, models, slews, loads, reltol)
    output = ngspice.run(text, folder, f"{cell.short}_{arc.name}.sp")
    return collect(output, cell, arc, corner, slews, loads, str(folder))
