import itertools
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin.char.cells import Cell, CellMiss
from jiskin.char.netlist import pin_nodes
from jiskin.char.timing import ArcTables
from jiskin.common import deck, ngspice
from jiskin.common.bounds import excess
from jiskin.common.corners import Corner

# ngspice's default gmin of 1e-12 S shunts every junction and, at 1.8 V, adds pA to currents of a
# few pA. Solve at 1e-15 S, and again at a tenfold smaller gmin as the second measurement.
GMIN = 1e-15
GMIN_CHECK = 1e-16
# Own bounds against the second measurement of each figure.
LEAKAGE_AGREEMENT = 0.05
ENERGY_AGREEMENT = 0.05


@dataclass
class Leakage:
    """Static power in W per input state, keyed by the state's Liberty condition."""
    by_state: dict
    check: dict

    @property
    def mean(self) -> float:
        return float(np.mean(list(self.by_state.values())))


def states(cell: Cell) -> list[dict]:
    return [dict(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]


def condition(state: dict) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_deck(cell: Cell, corner: Corner, netlist: Path, models, reltol: float) -> str:
    sources = "\n".join(f"v{pin} {pin} 0 dc 0" for pin in cell.inputs)
    blocks = []
    for index, state in enumerate(states(cell)):
        levels = "\n".join(f"alter v{pin} dc = {deck.number(corner.vdd * level)}" for pin, level in state.items())
        blocks.append(deck.render(
            "leakage_state.sp", levels=levels, index=index,
            gmin=deck.number(GMIN), gmin_check=deck.number(GMIN_CHECK),
        ))
    return deck.render(
        "leakage.sp",
        cell=cell.name,
        corner=corner.name,
        models=deck.model_lines(models),
        netlist=netlist.resolve(),
        temp=corner.temp,
        reltol=reltol,
        gmin=deck.number(GMIN),
        vdd=deck.number(corner.vdd),
        sources=sources,
        pins=pin_nodes(netlist, cell.name, {pin: pin for pin in cell.inputs} | {cell.output: cell.output}),
        states="\n".join(blocks),
    )


def collect_leakage(output: str, cell: Cell, corner: Corner, source: str) -> Leakage:
    operating = ngspice.records(output, "op", ("current",), source)
    second = ngspice.records(output, "check", ("current",), source)
    by_state, checked = {}, {}
    for index, state in enumerate(states(cell)):
        key = (str(index),)
        if key not in operating or key not in second:
            raise ngspice.SimulationError(f"{source}: no supply current for state {condition(state)}")
        # The supply sources current, so i(vpwr) is negative when the cell draws power.
        by_state[condition(state)] = -operating[key]["current"] * corner.vdd
        checked[condition(state)] = -second[key]["current"] * corner.vdd
        if by_state[condition(state)] <= 0.0:
            raise ngspice.SimulationError(f"{source}: leakage in state {condition(state)} is not positive")
    if len(operating) != len(by_state) or len(second) != len(by_state):
        raise ngspice.SimulationError(f"{source}: supply currents for states that the cell lacks")
    return Leakage(by_state, checked)


def check_leakage(leakage: Leakage, cell: str) -> None:
    for state, power in leakage.by_state.items():
        apart = excess(leakage.check[state] - power, power)
        if apart > LEAKAGE_AGREEMENT:
            raise CellMiss(
                f"{cell} state {state}: leakage {power * 1e9:.4g} nW at gmin {GMIN:g} S, "
                f"{leakage.check[state] * 1e9:.4g} nW at {GMIN_CHECK:g} S ({apart:.1%} apart, bound {LEAKAGE_AGREEMENT:.0%})"
            )


def characterise_leakage(cell: Cell, corner: Corner, netlist: Path, models, folder: Path,
                         reltol: float = 1e-4) -> Leakage:
    text = leakage_deck(cell, corner, netlist, models, reltol)
    output = ngspice.run(text, folder, f"{cell.short}_leakage.sp")
    leakage = collect_leakage(output, cell, corner, str(folder))
    check_leakage(leakage, cell.name)
    return leakage


def internal_energy(tables: ArcTables, corner: Corner) -> dict:
    """Internal energy in J per output edge: supply energy less the load's C V^2 where the supply charges it.

    The leakage over the window is left in: at a few nW over a window of some 100 ns it is under 1e-18 J,
    below the printed precision.
    """
    supplied = {edge: -tables.charge[edge] * corner.vdd for edge in ("rise", "fall")}
    load_energy = np.outer(np.ones(len(tables.slews)), tables.loads) * corner.vdd**2
    return {"rise": supplied["rise"] - load_energy, "fall": supplied["fall"]}


def check_energy(tables: ArcTables, corner: Corner) -> float:
    """Supply energy of the fastest edge into the largest load against C V^2 by hand."""
    row, column = 0, int(np.argmax(tables.loads))
    supplied = -tables.charge["rise"][row, column] * corner.vdd
    expected = tables.loads[column] * corner.vdd**2
    apart = excess(supplied - expected, expected)
    if apart > ENERGY_AGREEMENT:
        raise CellMiss(
            f"{tables.cell} {tables.arc.name}: the rising output into {tables.loads[column] * 1e12:g} pF draws "
            f"{supplied * 1e12:.4g} pJ, C V^2 is {expected * 1e12:.4g} pJ ({apart:.1%} apart, bound {ENERGY_AGREEMENT:.0%})"
        )
    return apart
