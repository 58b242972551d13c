import math
import re
from pathlib import Path

import numpy as np

from jiskin.common import deck, ngspice
from jiskin.common.measure import Timing
from jiskin.ladder.foster import Ladder
from jiskin.ladder.line import RAMP_START, Point
from jiskin.sim import mna

# Largest transient step as a share of the slew, the project's rule for reference decks
STEP_SHARE = 0.01

# Stop at the ramp's end plus ten times the line's Elmore delay behind the source and its time of
# flight at L(0 Hz). The far end must cross 80% within the first half of that span.
SETTLE = 10.0

# ngspice echoes a vector with six digits, so a frequency read back agrees to this share
ECHO_SHARE = 1e-5

WORD = re.compile(r"[a-z_][a-z0-9_]*", re.I)


class SegmentError(ValueError):
    pass


def _positive(what: str, value: float, unit: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise SegmentError(f"{what} is {value!r}, not a number of {unit}")
    if not (math.isfinite(value) and value > 0.0):
        raise SegmentError(f"{what} is {value!r} {unit}, not a positive number")
    return float(value)


def _word(what: str, text: str) -> None:
    if not isinstance(text, str) or not WORD.fullmatch(text):
        raise SegmentError(f"{what} {text!r} is not a SPICE name of letters, digits and underscores")


def parts(ladder: Ladder, length: float) -> list[list[tuple[str, str, float]]]:
    """The elements of one segment of length m as (letter, suffix, value), in series groups from a to b.

    The elements of a group lie in parallel, so a Foster section is one group of its R and its L.
    """
    length = _positive("segment length", length, "m")
    groups = [[("r", "0", ladder.r0 * length)]]
    if ladder.l_inf > 0.0:
        groups.append([("l", "inf", ladder.l_inf * length)])
    for index, section in enumerate(ladder.sections, start=1):
        groups.append([("r", str(index), section.resistance * length), ("l", str(index), section.inductance * length)])
    return groups


def subcircuit(ladder: Ladder, length: float, name: str) -> str:
    """One segment of length m from a to b, every R and L of the ladder times the length."""
    groups = parts(ladder, length)
    _word("subcircuit", name)

    nodes = ["a"] + [f"n{index}" for index in range(1, len(groups))] + ["b"]
    lines = [f"* Foster ladder segment of {deck.number(length)} m",
             f".subckt {name} a b",
             "* the return is node 0 of the circuit that uses the segment, where its pi capacitors go"]
    for start, end, group in zip(nodes, nodes[1:], groups):
        lines.extend(f"{letter}{suffix} {start} {end} {deck.number(value)}" for letter, suffix, value in group)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def add_line(netlist: mna.Netlist, ladder: Ladder, capacitance: float, length: float, sections: int, name: str,
             near: str = "near", far: str = "far") -> None:
    """N pi sections of length/N from near to far, flat, each with half of its C to ground at either end."""
    if isinstance(sections, bool) or not isinstance(sections, (int, np.integer)) or sections < 1:
        raise SegmentError(f"{sections!r} sections; a line takes a whole number of 1 or more")
    capacitance = _positive("line capacitance", capacitance, "F/m")
    length = _positive("line length", length, "m")
    _word("line", name)
    _word("near node", near)
    _word("far node", far)

    piece = length / sections
    half = capacitance * piece / 2.0
    groups = parts(ladder, piece)
    for index in range(1, sections + 1):
        start = near if index == 1 else f"{name}_{index - 1}"
        end = far if index == sections else f"{name}_{index}"
        nodes = [start] + [f"{name}_{index}_n{inner}" for inner in range(1, len(groups))] + [end]
        for first, last, group in zip(nodes, nodes[1:], groups):
            for letter, suffix, value in group:
                netlist.add(mna.LETTERS[letter](f"{letter}{name}_{index}_{suffix}", first, last, value))
        netlist.capacitor(f"c{name}_{index}_a", start, "0", half)
        netlist.capacitor(f"c{name}_{index}_b", end, "0", half)


def _checked_point(point: Point) -> None:
    _word("point", point.name)
    _positive(f"point {point.name} length", point.length, "m")
    _positive(f"point {point.name} load", point.load, "F")
    _positive(f"point {point.name} source resistance", point.source_ohms, "ohm")
    _positive(f"point {point.name} slew", point.slew, "s")


def settle_span(ladder: Ladder, capacitance: float, point: Point) -> float:
    """The line's Elmore delay behind the source plus its time of flight at L(0 Hz), in s."""
    wire_ohms = ladder.r0 * point.length
    wire_farads = capacitance * point.length
    elmore = point.source_ohms * (wire_farads + point.load) + wire_ohms * (wire_farads / 2.0 + point.load)
    flight = point.length * math.sqrt(ladder.l_dc * capacitance)
    return elmore + flight


def point_netlist(ladder: Ladder, capacitance: float, point: Point, sections: int) -> tuple[mna.Netlist, float]:
    """The line of a point behind its ideal ramp and into its load, probed at the far end, and its stop time."""
    _checked_point(point)
    netlist = mna.Netlist(f"line {point.name}: {sections} pi sections of a Foster ladder behind an ideal ramp")
    ramp_end = RAMP_START + point.rise
    netlist.voltage("vin", "in", "0", mna.Pwl((0.0, RAMP_START, ramp_end), (0.0, 0.0, 1.0)))
    netlist.resistor("rsource", "in", "near", point.source_ohms)
    add_line(netlist, ladder, capacitance, point.length, sections, "segment")
    netlist.capacitor("cload", "far", "0", point.load)
    netlist.probe("far", "far", 0.0, 1.0, [mna.Edge("rise", 0.0, point.source_half)])
    return netlist, ramp_end + SETTLE * settle_span(ladder, capacitance, point)


def run_line(ladder: Ladder, capacitance: float, point: Point, sections: int, folder: Path) -> Timing:
    """Far-end delay and slew of the line in ngspice, behind the point's ideal ramp and into its load."""
    netlist, stop = point_netlist(ladder, capacitance, point, sections)
    source = netlist.deck(stop, STEP_SHARE * point.slew)
    output = ngspice.run(source, Path(folder), name=f"line_{point.name}_{sections}.sp")
    try:
        timing = mna.reference_figures(netlist, output)[("far", 1)]
    except mna.MnaError as error:
        raise ngspice.SimulationError(f"line {point.name} at {sections} sections: {error}") from None

    # A late 80% crossing means the settle rule is too short for this line. The 80% time lies
    # before the 50% time plus the slew, so we judge that.
    ramp_end = RAMP_START + point.rise
    latest = ramp_end + (stop - ramp_end) / 2.0
    late = point.source_half + timing.delay + timing.slew
    if late > latest:
        raise SegmentError(f"line {point.name} at {sections} sections: far end's 50% time plus its slew is "
                           f"{late:.4g} s, after half the settle span ({latest:.4g} s)")
    return timing


def segment_ac(ladder: Ladder, length: float, frequencies, folder: Path) -> tuple[np.ndarray, np.ndarray]:
    """R in ohm and L in H of one written segment, its far end shorted, from ngspice .ac at each frequency."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise SegmentError("segment_ac needs a list of one frequency or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0.0)):
        raise SegmentError(f"frequencies {frequencies.tolist()} are not all positive numbers")
    words = [deck.number(frequency) for frequency in frequencies]
    if len(set(words)) != len(words):
        raise SegmentError(f"frequencies {words} repeat")

    segment = subcircuit(ladder, length, "segment")
    source = deck.render("segment_ac.sp", segment=segment, frequencies=" ".join(words))
    output = ngspice.run(source, Path(folder), name="segment_ac.sp")
    found = ngspice.records(output, "ac", ("f", "r", "x"), source="segment .ac")

    resistance = np.empty_like(frequencies)
    reactance = np.empty_like(frequencies)
    for index, (frequency, word) in enumerate(zip(frequencies, words)):
        if (word,) not in found:
            raise ngspice.SimulationError(f"segment .ac: no record at {word} Hz")
        values = found[(word,)]
        if abs(values["f"] - frequency) > ECHO_SHARE * frequency:
            raise ngspice.SimulationError(f"segment .ac: the point for {word} Hz ran at {values['f']:.6g} Hz")
        resistance[index] = values["r"]
        reactance[index] = values["x"]
    return resistance, reactance / (2.0 * np.pi * frequencies)
