from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiskin.char import deck, ngspice
from jiskin.char.cells import Cell
from jiskin.char.corners import Corner
from jiskin.char.netlist import pin_nodes

# Condition of the Liberty value: a mid-grid input edge into the smallest load.
SLEW = 0.1e-9
LOAD = 0.0005e-12
WINDOW = 3e-9
FREQUENCY = 1e6
BIAS_STEPS = 36
# Own bound between the charge and the AC measurement. Both integrate the same charge along the
# swing, so they differ by step and integration error only.
AGREEMENT = 0.05


@dataclass
class PinCapacitance:
    pin: str
    rise: float
    fall: float
    ac: float

    @property
    def mean(self) -> float:
        return 0.5 * (self.rise + self.fall)

    @property
    def mismatch(self) -> float:
        return abs(self.mean - self.ac) / self.ac


def pincap_deck(cell: Cell, pin: str, corner: Corner, netlist: Path, models, reltol: float) -> str:
    ramp = SLEW / 0.6
    t_rise = 0.2e-9
    t_fall = t_rise + ramp + WINDOW
    stop = t_fall + ramp + WINDOW
    max_step = ramp / 50.0
    biases = np.linspace(0.0, corner.vdd, BIAS_STEPS + 1)
    bias_points = "\n".join(
        deck.render("pincap_bias.sp", bias=deck.number(bias), frequency=deck.number(FREQUENCY), pin=pin, index=index)
        for index, bias in enumerate(biases)
    )
    others = [name for name in cell.inputs if name != pin]
    if others:
        raise NotImplementedError(f"{cell.name}: side inputs of pin {pin} are not set yet")
    return deck.render(
        "pincap.sp",
        cell=cell.name,
        pin=pin,
        corner=corner.name,
        models=deck.model_lines(models),
        netlist=netlist.resolve(),
        temp=corner.temp,
        reltol=reltol,
        vdd=deck.number(corner.vdd),
        t_rise=deck.number(t_rise),
        ramp=deck.number(ramp),
        width=deck.number(WINDOW),
        t_fall=deck.number(t_fall),
        stop=deck.number(stop),
        end=deck.number(stop - max_step),
        max_step=deck.number(max_step),
        side="",
        pins=pin_nodes(netlist, cell.name, {pin: pin, cell.output: cell.output}),
        output=cell.output,
        load=deck.number(LOAD),
        bias_points=bias_points,
    )


def collect(output: str, pin: str, corner: Corner, source: str) -> PinCapacitance:
    charge = ngspice.records(output, "charge", ("rise", "fall", "high"), source)
    if list(charge) != [()]:
        raise ngspice.SimulationError(f"{source}: expected one charge record, found {len(charge)}")
    values = charge[()]
    if abs(values["high"] - corner.vdd) > 0.01 * corner.vdd:
        raise ngspice.SimulationError(f"{source}: pin {pin} reached {values['high']:.4f} V, not {corner.vdd} V")
    # i(vin) runs from the source's + node through it, so charge into the pin is minus its integral.
    rise = -values["rise"] / corner.vdd
    fall = values["fall"] / corner.vdd
    level = ngspice.records(output, "level", ("volts",), source)
    bias = ngspice.records(output, "bias", ("capacitance",), source)
    expected = [(str(index),) for index in range(BIAS_STEPS + 1)]
    for found in (level, bias):
        if sorted(found, key=lambda key: int(key[0])) != expected:
            raise ngspice.SimulationError(f"{source}: AC bias points missing, found {len(found)} of {len(expected)}")
    levels = np.array([level[key]["volts"] for key in expected])
    capacitance = np.array([bias[key]["capacitance"] for key in expected])
    if not np.all(np.diff(levels) > 0):
        raise ngspice.SimulationError(f"{source}: AC bias levels do not rise across the swing")
    ac = np.trapezoid(capacitance, levels) / (levels[-1] - levels[0])
    for name, value in (("rise", rise), ("fall", fall), ("ac", ac)):
        if value <= 0.0:
            raise ngspice.SimulationError(f"{source}: pin {pin} {name} capacitance {value:.3e} F is not positive")
    return PinCapacitance(pin, rise, fall, ac)


def check(measured: PinCapacitance, cell: str) -> None:
    if measured.mismatch > AGREEMENT:
        raise ValueError(
            f"{cell} pin {measured.pin}: charge gives {measured.mean * 1e15:.3f} fF, AC gives "
            f"{measured.ac * 1e15:.3f} fF ({measured.mismatch:.1%} apart, bound {AGREEMENT:.0%})"
        )


def characterise(cell: Cell, pin: str, corner: Corner, netlist: Path, models, folder: Path,
                 reltol: float = 1e-4) -> PinCapacitance:
    text = pincap_deck(cell, pin, corner, netlist, models, reltol)
    output = ngspice.run(text, folder, f"{cell.short}_{pin}_capacitance.sp")
    measured = collect(output, pin, corner, str(folder))
    check(measured, cell.name)
    return measured
