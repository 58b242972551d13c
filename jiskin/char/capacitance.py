from dataclasses import dataclass
from pathlib import Path

from jiskin.char.cells import Cell, CellMiss
from jiskin.char.netlist import pin_nodes
from jiskin.common import deck, ngspice
from jiskin.common.bounds import excess
from jiskin.common.corners import Corner

# Condition of the Liberty value: a mid-grid input edge into the smallest load.
SLEW = 0.1e-9
LOAD = 0.0005e-12
RAMP = SLEW / 0.6
START = 0.2e-9
SETTLE = 3e-9
STEPS_PER_RAMP = 50
# Hold each current-driven pin at its starting rail through 1 GOhm. Over the swing this passes
# under 2 nA against a drive of tens of uA, yet it gives the operating point a path to the rail.
HOLD = 1e9
EDGE = RAMP / 100.0
# Own bounds of each edge against its constant-current swing. On a rising input the pull-down has
# all but settled the stage when the pin reaches the rail under either drive, and at tt the two
# agree within 0.3%. On a falling input the output still lags, by an amount that depends on the
# path the pin takes, and inv_2 at ss puts the two 3.7% apart (tests/test_capacitance.py). Rise and
# fall of both cells differ by more than 1% at tt, so exchanged edges fail the rise bound there.
RISE_AGREEMENT = 0.01
FALL_AGREEMENT = 0.05


@dataclass
class PinCapacitance:
    pin: str
    rise: float
    fall: float
    rise_check: float
    fall_check: float

    @property
    def mean(self) -> float:
        return 0.5 * (self.rise + self.fall)

    @property
    def rise_mismatch(self) -> float:
        return excess(self.rise - self.rise_check, self.rise_check)

    @property
    def fall_mismatch(self) -> float:
        return excess(self.fall - self.fall_check, self.fall_check)


def max_step(step_factor: float) -> float:
    return step_factor * RAMP / STEPS_PER_RAMP


def shared_values(cell: Cell, pin: str, corner: Corner, netlist: Path, models, reltol: float, step_factor: float) -> dict:
    if any(name != pin for name in cell.inputs):
        raise NotImplementedError(f"{cell.name}: side inputs of pin {pin} are not set yet")
    return dict(
        cell=cell.name,
        pin=pin,
        corner=corner.name,
        models=deck.model_lines(models),
        netlist=netlist.resolve(),
        temp=corner.temp,
        reltol=reltol,
        vdd=deck.number(corner.vdd),
        load=deck.number(LOAD),
        max_step=deck.number(max_step(step_factor)),
    )


def ramp_deck(cell: Cell, pin: str, corner: Corner, netlist: Path, models, reltol: float,
              step_factor: float = 1.0) -> str:
    t_fall = START + RAMP + SETTLE
    return deck.render(
        "pincap.sp",
        **shared_values(cell, pin, corner, netlist, models, reltol, step_factor),
        t_rise=deck.number(START),
        ramp=deck.number(RAMP),
        width=deck.number(SETTLE),
        rise_end=deck.number(START + RAMP),
        t_fall=deck.number(t_fall),
        fall_end=deck.number(t_fall + RAMP),
        stop=deck.number(t_fall + 2.0 * RAMP),
        pins=pin_nodes(netlist, cell.name, {pin: pin, cell.output: cell.output}),
        output=cell.output,
    )


def current_deck(cell: Cell, pin: str, corner: Corner, netlist: Path, models, reltol: float,
                 rise_current: float, fall_current: float, step_factor: float = 1.0) -> str:
    return deck.render(
        "pincap_current.sp",
        **shared_values(cell, pin, corner, netlist, models, reltol, step_factor),
        t_start=deck.number(START),
        t_before=deck.number(0.5 * START),
        edge=deck.number(EDGE),
        # Run for four ramps so that a pin even four times slower than its ramp reaches the far rail.
        stop=deck.number(START + 4.0 * RAMP),
        hold=deck.number(HOLD),
        rise_current=deck.number(rise_current),
        fall_current=deck.number(fall_current),
        rise_pins=pin_nodes(netlist, cell.name, {pin: "rise_in", cell.output: "rise_out"}),
        fall_pins=pin_nodes(netlist, cell.name, {pin: "fall_in", cell.output: "fall_out"}),
    )


def one_record(output: str, tag: str, fields: tuple, source: str) -> dict:
    found = ngspice.records(output, tag, fields, source)
    if list(found) != [()]:
        raise ngspice.SimulationError(f"{source}: expected one {tag} record, found {len(found)}")
    return found[()]


def collect(ramp_output: str, current_output: str, pin: str, corner: Corner, source: str) -> PinCapacitance:
    ramp = one_record(ramp_output, "ramp", ("rise", "fall", "high", "low"), source)
    swing = one_record(current_output, "swing", ("rise_current", "rise_time", "rise_start",
                                                 "fall_current", "fall_time", "fall_start"), source)

    levels = (("ramp high", ramp["high"], corner.vdd), ("ramp low", ramp["low"], 0.0),
              ("rise start", swing["rise_start"], 0.0), ("fall start", swing["fall_start"], corner.vdd))
    for name, level, rail in levels:
        if abs(level - rail) > 0.01 * corner.vdd:
            raise ngspice.SimulationError(f"{source}: pin {pin} {name} at {level:.4f} V, not {rail} V")

    # i(vin) runs from the source's + node through it, so charge into the pin is minus its integral.
    measured = PinCapacitance(
        pin,
        rise=-ramp["rise"] / corner.vdd,
        fall=ramp["fall"] / corner.vdd,
        rise_check=swing["rise_current"] * swing["rise_time"] / corner.vdd,
        fall_check=swing["fall_current"] * swing["fall_time"] / corner.vdd,
    )
    for name in ("rise", "fall", "rise_check", "fall_check"):
        value = getattr(measured, name)
        if value <= 0.0:
            raise ngspice.SimulationError(f"{source}: pin {pin} {name} capacitance {value:.3e} F is not positive")
    return measured


def check(measured: PinCapacitance, cell: str) -> None:
    failures = []
    for edge, bound in (("rise", RISE_AGREEMENT), ("fall", FALL_AGREEMENT)):
        apart = getattr(measured, f"{edge}_mismatch")
        if apart > bound:
            failures.append(
                f"{edge} ramp gives {getattr(measured, edge) * 1e15:.3f} fF, constant current "
                f"{getattr(measured, f'{edge}_check') * 1e15:.3f} fF ({apart:.2%} apart, bound {bound:.0%})"
            )
    if failures:
        raise CellMiss(f"{cell} pin {measured.pin}: " + "; ".join(failures))


def characterise(cell: Cell, pin: str, corner: Corner, netlist: Path, models, folder: Path,
                 reltol: float = 1e-4, step_factor: float = 1.0) -> PinCapacitance:
    text = ramp_deck(cell, pin, corner, netlist, models, reltol, step_factor)
    ramp_output = ngspice.run(text, folder, f"{cell.short}_{pin}_capacitance.sp")

    # Size each current from its ramp's charge so that the pin crosses in about one ramp.
    ramp = one_record(ramp_output, "ramp", ("rise", "fall", "high", "low"), str(folder))
    rise_current = abs(ramp["rise"]) / RAMP
    fall_current = abs(ramp["fall"]) / RAMP
    text = current_deck(cell, pin, corner, netlist, models, reltol, rise_current, fall_current, step_factor)
    current_output = ngspice.run(text, folder, f"{cell.short}_{pin}_capacitance_current.sp")

    measured = collect(ramp_output, current_output, pin, corner, str(folder))
    check(measured, cell.name)
    return measured
