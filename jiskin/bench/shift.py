import math
from dataclasses import dataclass
from pathlib import Path

from jiskin.bench.point import RESOLUTION, WIRES, BenchError, shift_text
from jiskin.common import ngspice
from jiskin.common.bounds import excess as share_of
from jiskin.common.measure import Timing
from jiskin.ladder import foster, line, segment
from jiskin.ladder.line import RAMP_START
from jiskin.sim import mna

# Spec row shift, a share of the ngspice shift or a floor in s
SHARE = 0.1
FLOOR = RESOLUTION

PS = 1e12


@dataclass(frozen=True)
class ShiftPoint:
    """One study point in both simulators and on the exact line, full and RC."""

    case: str
    corner: str
    point: line.Point
    sections: int
    spice: dict
    solver: dict
    exact: dict
    halving: tuple

    def shift(self, source: str) -> Timing:
        found = getattr(self, source)
        return Timing(found["full"].delay - found["rc"].delay, found["full"].slew - found["rc"].slew)

    def excess(self) -> tuple[float, str]:
        """Worst of delay and slew shift, solver against ngspice, over 10% of the ngspice shift or the floor."""
        return shift_excess(self.shift("solver"), self.shift("spice"))


def shift_excess(got: Timing, want: Timing) -> tuple[float, str]:
    return max((share_of(getattr(got, name) - getattr(want, name), max(SHARE * abs(getattr(want, name)), FLOOR)),
                name) for name in ("delay", "slew"))


def netlist_of(ladder: foster.Ladder, capacitance: float, point: line.Point, sections: int) -> tuple[mna.Netlist, float]:
    """Full and RC lines of the point behind one ideal ramp, each through its own source resistance, so that
    both run on the same time points."""
    netlist = mna.Netlist(f"shift {point.name}: {sections} pi sections, full and RC behind one ideal ramp")
    ramp_end = RAMP_START + point.rise
    netlist.voltage("vin", "in", "0", mna.Pwl((0.0, RAMP_START, ramp_end), (0.0, 0.0, 1.0)))
    stop = 0.0
    for kind, wire in (("full", ladder), ("rc", foster.Ladder(ladder.r0, 0.0))):
        netlist.resistor(f"rsource_{kind}", "in", f"near_{kind}", point.source_ohms)
        segment.add_line(netlist, wire, capacitance, point.length, sections, f"line_{kind}", near=f"near_{kind}",
                         far=f"far_{kind}")
        netlist.capacitor(f"cload_{kind}", f"far_{kind}", "0", point.load)
        netlist.probe(f"far_{kind}", f"far_{kind}", 0.0, 1.0, [mna.Edge("rise", 0.0, point.source_half)])
        stop = max(stop, ramp_end + segment.SETTLE * segment.settle_span(wire, capacitance, point))
    return netlist, stop


def simulate(netlist: mna.Netlist, stop: float, point: line.Point, scale: float, folder: Path) -> dict:
    """Far-end figures of both wires in ngspice at scale times the reference step and in the solver at scale
    times its own largest step, by simulator and wire."""
    output = ngspice.run(netlist.deck(stop, scale * segment.STEP_SHARE * point.slew), folder, "shift.sp")
    try:
        spice = mna.reference_figures(netlist, output)
    except mna.MnaError as error:
        raise ngspice.SimulationError(f"{netlist.title}: {error}") from None
    solved = mna.measure(netlist, mna.transient(netlist, stop, plan=[(0.0, scale * netlist.largest_step())]))
    return {name: {kind: found[(f"far_{kind}", 1)] for kind in WIRES} for name, found in (("spice", spice),
                                                                                          ("solver", solved))}


def halving_move(base: dict, halved: dict) -> tuple[float, str]:
    """Largest move of a far-end figure or of a shift at half the steps, in s; one not a number is infinite."""
    worst = (-math.inf, "")
    for source in base:
        for name in ("delay", "slew"):
            pairs = [(getattr(base[source][kind], name), getattr(halved[source][kind], name), f"{kind} {name}")
                     for kind in WIRES]
            pairs.append((pairs[0][0] - pairs[1][0], pairs[0][1] - pairs[1][1], f"{name} shift"))
            for first, second, what in pairs:
                size = abs(first - second)
                worst = max(worst, (size if math.isfinite(size) else math.inf, f"{source} {what}"))
    return worst


def run(case: str, corner: str, ladder: foster.Ladder, capacitance: float, point: line.Point,
        folder: Path) -> ShiftPoint:
    """One study point at the reference steps, and again at half of them."""
    sections, _, _ = line.section_count(ladder.z, capacitance, point)
    netlist, stop = netlist_of(ladder, capacitance, point, sections)
    figures = simulate(netlist, stop, point, 1.0, folder / point.name)
    halved = simulate(netlist, stop, point, 0.5, folder / point.name / "halved")
    exact = {"full": line.timing(ladder.z, capacitance, point),
             "rc": line.timing(foster.Ladder(ladder.r0, 0.0).z, capacitance, point)}
    return ShiftPoint(case, corner, point, sections, figures["spice"], figures["solver"], exact,
                      halving_move(figures, halved))


def run_all(case: str, corner: str, ladder: foster.Ladder, capacitance: float, folder: Path) -> list[ShiftPoint]:
    if not ladder.sections and not ladder.l_inf:
        raise BenchError(f"{case} at {corner}: the ladder has no inductance, so it has no shift")
    return [run(case, corner, ladder, capacitance, point, folder) for point in line.POINTS]


def text_of(result: ShiftPoint) -> str:
    parts = []
    for name, label in (("spice", "ngspice"), ("solver", "solver"), ("exact", "exact line")):
        shift = result.shift(name)
        parts.append(f"{label} delay {shift_text(shift.delay)}, slew {shift_text(shift.slew)}")
    return "; ".join(parts)


def report(results: list[ShiftPoint], corner: str, absent: dict) -> str:
    lines = [f"Shift study points at {corner}: 5 mm into 5 fF behind an ideal ramp, full minus RC far-end figures.",
             f"Gate shift: the solver's shift against ngspice's within {SHARE:.0%} of it or {FLOOR * PS:g} ps.", ""]
    lines += [f"{name}: no written ladder at {corner}, so no study points on it; listed as {key}"
              for name, key in absent.items()]
    lines.append("case | point | sections | ngspice full | ngspice RC | solver full | solver RC | shifts | excess | "
                 "move at half the steps")
    for result in results:
        value, which = result.excess()
        lines.append(" | ".join([
            result.case, result.point.name, str(result.sections),
            *(f"{getattr(result, source)[kind].delay * PS:.3f}/{getattr(result, source)[kind].slew * PS:.3f} ps"
              for source in ("spice", "solver") for kind in WIRES),
            text_of(result), f"{value:.3f} on {which}", f"{result.halving[0] * PS:.4f} ps on {result.halving[1]}"]))
    return "\n".join(lines) + "\n"


def record(results: list[ShiftPoint]) -> list[dict]:
    found = []
    for result in results:
        item = {"case": result.case, "corner": result.corner, "point": result.point.name,
                "sections": result.sections, "excess": result.excess()[0], "halving_move_s": result.halving[0]}
        for source in ("spice", "solver", "exact"):
            shift = result.shift(source)
            item[source] = {"delay_shift_s": shift.delay, "slew_shift_s": shift.slew}
        found.append(item)
    return found


def bench_text(results: list[ShiftPoint], corner: str) -> str:
    lines = []
    for result in results:
        value, which = result.excess()
        lines.append(f"# {result.case} at {corner}, {result.point.name}, {result.sections} sections: {text_of(result)}; "
                     f"worst {which}")
        lines.append(f"excess = {value:.4f}")
        move, which = result.halving
        lines.append(f"# {result.case} at {corner}, {result.point.name}: both largest steps halved, largest move on "
                     f"{which}")
        lines.append(f"halving_ps = {move * PS:.4f}")
    return "\n".join(lines) + "\n"
