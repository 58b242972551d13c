import math
import re
from pathlib import Path

import numpy as np

from jiskin.char import deck, ngspice
from jiskin.foster import Ladder
from jiskin.line import RAMP_START, Point, Timing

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


def subcircuit(ladder: Ladder, length: float, name: str) -> str:
    """One segment of length m from a to b, every R and L of the ladder times the length."""
    length = _positive("segment length", length, "m")
    _word("subcircuit", name)

    parts = [[("r0", ladder.r0 * length)]]
    if ladder.l_inf > 0.0:
        parts.append([("linf", ladder.l_inf * length)])
    for index, section in enumerate(ladder.sections, start=1):
        parts.append([(f"r{index}", section.resistance * length), (f"l{index}", section.inductance * length)])

    nodes = ["a"] + [f"n{index}" for index in range(1, len(parts))] + ["b"]
    lines = [f"* Foster ladder segment of {deck.number(length)} m",
             f".subckt {name} a b",
             "* the return is node 0 of the circuit that uses the segment, where its pi capacitors go"]
    for start, end, part in zip(nodes, nodes[1:], parts):
        lines.extend(f"{element} {start} {end} {deck.number(value)}" for element, value in part)
    lines.append(f".ends {name}")
    return "\n".join(lines)


def line(ladder: Ladder, capacitance: float, length: float, sections: int, name: str,
         near: str = "near", far: str = "far") -> str:
    """N pi sections of length/N from near to far, each with half of its C to ground at either end."""
    if isinstance(sections, bool) or not isinstance(sections, (int, np.integer)) or sections < 1:
        raise SegmentError(f"{sections!r} sections; a line takes a whole number of 1 or more")
    capacitance = _positive("line capacitance", capacitance, "F/m")
    length = _positive("line length", length, "m")
    _word("near node", near)
    _word("far node", far)

    piece = length / sections
    half = deck.number(capacitance * piece / 2.0)
    lines = [subcircuit(ladder, piece, name)]
    for index in range(1, sections + 1):
        start = near if index == 1 else f"{name}_{index - 1}"
        end = far if index == sections else f"{name}_{index}"
        lines.append(f"x{name}_{index} {start} {end} {name}")
        lines.append(f"c{name}_{index}a {start} 0 {half}")
        lines.append(f"c{name}_{index}b {end} 0 {half}")
    return "\n".join(lines)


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


def run_line(ladder: Ladder, capacitance: float, point: Point, sections: int, folder: Path) -> Timing:
    """Far-end delay and slew of the line in ngspice, behind the point's ideal ramp and into its load."""
    _checked_point(point)
    text = line(ladder, capacitance, point.length, sections, "segment")
    ramp_end = RAMP_START + point.rise
    span = settle_span(ladder, capacitance, point)
    stop = ramp_end + SETTLE * span
    source = deck.render(
        "ladder_line.sp",
        point=point.name,
        sections=sections,
        start=deck.number(RAMP_START),
        end=deck.number(ramp_end),
        source_ohms=deck.number(point.source_ohms),
        line=text,
        load=deck.number(point.load),
        max_step=deck.number(STEP_SHARE * point.slew),
        stop=deck.number(stop),
    )
    output = ngspice.run(source, Path(folder), name=f"line_{point.name}_{sections}.sp")
    found = ngspice.records(output, "line", ("t50", "t20", "t80"), source=f"line {point.name} at {sections} sections")
    if (point.name,) not in found:
        raise ngspice.SimulationError(f"line {point.name} at {sections} sections: no @line record in the output")
    times = found[(point.name,)]

    # A late 80% crossing means the settle rule is too short for this line
    latest = ramp_end + SETTLE * span / 2.0
    if times["t80"] > latest:
        raise SegmentError(f"line {point.name} at {sections} sections: far end crosses 80% at "
                           f"{times['t80']:.4g} s, after half the settle span ({latest:.4g} s)")
    if not times["t20"] < times["t50"] < times["t80"]:
        raise SegmentError(f"line {point.name} at {sections} sections: crossings out of order, "
                           f"20% {times['t20']:.4g} s, 50% {times['t50']:.4g} s, 80% {times['t80']:.4g} s")
    return Timing(times["t50"] - point.source_half, times["t80"] - times["t20"])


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
