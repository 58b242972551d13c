import bisect
import math
import re
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from jiskin.common import deck
from jiskin.common.measure import HIGH, LOW, Timing
from jiskin.common.table import Table

GROUND = "0"
NODE = re.compile(r"[a-z0-9_]+")
NAME = re.compile(r"[a-z][a-z0-9_]*")

# Delay level as a share of the swing
MIDDLE = 0.5

# Local truncation error bound of one step, per state variable
RELTOL = 1e-4
VOLT_TOLERANCE = 1e-6
AMP_TOLERANCE = 1e-9

# Largest step as a share of the shortest source edge, and the first step after a corner as a share of that
EDGE_STEPS = 50
RESTART_HALVINGS = 3

# Backward Euler steps after t = 0 and after every source corner
EULER_STEPS = 2

# Smallest step as a share of the largest, below which the run stops
LEAST_STEP = 2.0 ** -30

# Factorisations kept at once, keyed by the step coefficient
CACHE = 16

# Newton iterations of the table sources, per time point and at the DC point
NEWTON_LIMIT = 50
DC_NEWTON_LIMIT = 500
# Node conductances of the DC point's gmin stepping, in S, after which it solves with none
GMIN_STEPS = tuple(10.0 ** -power for power in range(3, 13))
# Halvings of one Newton step whose iterate leaves its table cell without lowering the residual
DAMPING_LIMIT = 30
# Newton converges when no node moves by more than this and the table currents agree within AMP_TOLERANCE
NEWTON_VOLTS = 1e-9

# Reference decks for ngspice, design review finding 9
REFERENCE_OPTIONS = "reltol=1e-5 trtol=1"
# Numbers per line of a written table source
LINE_NUMBERS = 8

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
# Refuse any trailing letter but a unit after a scale suffix, which ngspice ignores
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|mil|[tgkmunpfa])[a-z]*)?")


class MnaError(ValueError):
    pass


def _value(what: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MnaError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MnaError(f"{what} is {value!r}, not a finite number")
    return value


def _node(what: str, node) -> str:
    if not isinstance(node, str) or not NODE.fullmatch(node):
        raise MnaError(f"{what} {node!r} is not a node name of lower-case letters, digits and underscores")
    return node


def text_number(value: float) -> str:
    """A value as the deck writes it, the shortest text that Python reads back to the same double."""
    return repr(float(value))


@dataclass(frozen=True)
class Pwl:
    """A piecewise-linear waveform, held at its first value before its first time and at its last after."""

    times: tuple
    values: tuple

    def __post_init__(self):
        times = tuple(_value("PWL time", time) for time in self.times)
        values = tuple(_value("PWL value", value) for value in self.values)
        if not times or len(times) != len(values):
            raise MnaError(f"PWL needs as many values as times and at least one of each, got {len(times)} "
                           f"times and {len(values)} values")
        if times[0] < 0.0:
            raise MnaError(f"PWL starts at {times[0]!r} s, before 0")
        for earlier, later in zip(times, times[1:]):
            if not later > earlier:
                raise MnaError(f"PWL times do not rise: {later!r} s follows {earlier!r} s")
        object.__setattr__(self, "times", times)
        object.__setattr__(self, "values", values)

    def at(self, time: float) -> float:
        return float(np.interp(time, self.times, self.values))

    def edges(self) -> list[float]:
        """Durations of the segments along which the value changes."""
        return [later - earlier for earlier, later, before, after
                in zip(self.times, self.times[1:], self.values, self.values[1:]) if after != before]

    def corners(self) -> list[float]:
        return [time for time in self.times if time > 0.0]

    def text(self) -> str:
        pairs = " ".join(f"{text_number(time)} {text_number(value)}" for time, value in zip(self.times, self.values))
        return f"pwl({pairs})"


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    value: float
    letter = "r"


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    value: float
    letter = "c"


@dataclass(frozen=True)
class Inductor:
    name: str
    a: str
    b: str
    value: float
    letter = "l"


@dataclass(frozen=True)
class Coupling:
    """Mutual inductance k sqrt(L1 L2) between two inductors, each dotted at its first node as in SPICE."""

    name: str
    first: str
    second: str
    value: float
    letter = "k"


@dataclass(frozen=True)
class VoltageSource:
    name: str
    a: str
    b: str
    wave: Pwl
    letter = "v"


@dataclass(frozen=True)
class CurrentSource:
    """A current that flows from a through the source to b, so into node b of the circuit, as in SPICE."""

    name: str
    a: str
    b: str
    wave: Pwl
    letter = "i"


@dataclass(frozen=True)
class TableCurrent:
    """A current into output from ground, read from a table over the control and output voltages."""

    name: str
    control: str
    output: str
    table: Table
    letter = "b"

    def line(self) -> str:
        """The ngspice B-source, a sum over output points of a hat in v(output) times a row in v(control).

        That sum is the bilinear interpolation of the table. Each hat has two zero points beyond its
        neighbours where the axis has them, so that ngspice's pwl, which continues its end segments,
        continues the edge cells linearly outside the axes as the solver does.
        """
        table = self.table
        second = table.second
        terms = []
        for j in range(len(second)):
            around = range(max(0, j - 2), min(len(second), j + 3))
            hat = [number for k in around for number in (second[k], 1.0 if k == j else 0.0)]
            row = [number for i, point in enumerate(table.first) for number in (point, table.values[i][j])]
            terms.append(f"pwl(v({self.output}), {_numbers(hat)})*pwl(v({self.control}), {_numbers(row)})")
        return continued(f"{self.name} 0 {self.output} i = {' + '.join(terms)}")


@dataclass(frozen=True)
class Feedthrough:
    """A current of value times the rate of the control voltage into output, from ground.

    A transistor's capacitances are not reciprocal: a gate moves its drain by more charge than the drain
    moves the gate. A capacitor between the two carries the smaller part, and this element carries the
    rest into output alone. ngspice takes it as a capacitor on a copy of the control voltage whose current
    a current-controlled source puts into output, so that it integrates the term as it does a capacitor.
    """

    name: str
    control: str
    output: str
    value: float
    letter = "f"

    def cards(self) -> list[str]:
        """Names of the cards that the element writes besides its own."""
        return [f"e{self.name}", f"c{self.name}", f"v{self.name}"]

    def nodes(self) -> list[str]:
        """Nodes of its own that the element writes."""
        return [f"{self.name}_copy", f"{self.name}_sense"]

    def line(self) -> str:
        copy, sense = self.nodes()
        return "\n".join([f"e{self.name} {copy} 0 {self.control} 0 1",
                          f"c{self.name} {copy} {sense} {text_number(abs(self.value))}",
                          f"v{self.name} {sense} 0 0",
                          f"{self.name} 0 {self.output} v{self.name} {1 if self.value > 0.0 else -1}"])


def _cards_of(element) -> list[str]:
    return [element.name] + (element.cards() if isinstance(element, Feedthrough) else [])


def continued(card: str) -> str:
    """A long card split into continuation lines of at most 2 LINE_NUMBERS words each."""
    words = card.split(" ")
    step = 2 * LINE_NUMBERS
    return "\n+ ".join(" ".join(words[start:start + step]) for start in range(0, len(words), step))


def _numbers(values) -> str:
    return ", ".join(text_number(value) for value in values)


KINDS = (Resistor, Capacitor, Inductor, Coupling, VoltageSource, CurrentSource, TableCurrent, Feedthrough)
# Kinds that a flat deck is read back into
LETTERS = {kind.letter: kind for kind in KINDS if kind not in (TableCurrent, Feedthrough)}


@dataclass(frozen=True)
class Edge:
    """One edge of a probe: rise or fall, looked for from a time on, with the input's 50% time for the delay."""

    sense: str
    after: float
    reference: float

    def __post_init__(self):
        if self.sense not in ("rise", "fall"):
            raise MnaError(f"edge sense {self.sense!r} is neither rise nor fall")
        _value("edge start", self.after)
        _value("edge reference", self.reference)


@dataclass(frozen=True)
class Probe:
    """A node whose crossings of 20%, 50% and 80% between low and high are measured on each edge."""

    name: str
    node: str
    low: float
    high: float
    edges: tuple

    def __post_init__(self):
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise MnaError(f"probe name {self.name!r} is not a word of lower-case letters, digits and underscores")
        _node(f"probe {self.name} node", self.node)
        if _value(f"probe {self.name} high level", self.high) <= _value(f"probe {self.name} low level", self.low):
            raise MnaError(f"probe {self.name}: high level {self.high!r} is not above low level {self.low!r}")
        if not self.edges or not all(isinstance(edge, Edge) for edge in self.edges):
            raise MnaError(f"probe {self.name} needs one edge or more")

    def level(self, share: float) -> float:
        return self.low + share * (self.high - self.low)


@dataclass
class Netlist:
    """A flat linear circuit that the solver runs and that writes itself as an ngspice deck."""

    title: str
    elements: list = field(default_factory=list)
    probes: list = field(default_factory=list)

    def add(self, element):
        if not isinstance(element, KINDS):
            raise MnaError(f"{self.title}: unknown element {element!r}")
        name = element.name
        if not isinstance(name, str) or not NAME.fullmatch(name) or name[0] != element.letter:
            raise MnaError(f"{self.title}: {type(element).__name__.lower()} name {name!r} must be a lower-case "
                           f"word starting with {element.letter!r}")
        taken = {card for other in self.elements for card in _cards_of(other)}
        clash = next((card for card in _cards_of(element) if card in taken), None)
        if clash is not None:
            raise MnaError(f"{self.title}: element {clash} appears twice")
        if isinstance(element, Coupling):
            for inductor in (element.first, element.second):
                if not any(isinstance(other, Inductor) and other.name == inductor for other in self.elements):
                    raise MnaError(f"{self.title}: coupling {name} names {inductor!r}, which is no inductor before it")
            if element.first == element.second:
                raise MnaError(f"{self.title}: coupling {name} couples {element.first} to itself")
            k = _value(f"{self.title}: coupling {name}", element.value)
            if not 0.0 < abs(k) < 1.0:
                raise MnaError(f"{self.title}: coupling {name} is {k!r}; a coupling lies strictly between -1 "
                               f"and 1 and is not 0")
        elif isinstance(element, TableCurrent):
            _node(f"{self.title}: {name} control node", element.control)
            _node(f"{self.title}: {name} output node", element.output)
            if element.output == GROUND or element.control == element.output:
                raise MnaError(f"{self.title}: table source {name} drives {element.output} from control "
                               f"{element.control}; its output is neither ground nor its control")
            if not isinstance(element.table, Table):
                raise MnaError(f"{self.title}: table source {name} has no table")
        elif isinstance(element, Feedthrough):
            _node(f"{self.title}: {name} control node", element.control)
            _node(f"{self.title}: {name} output node", element.output)
            if GROUND in (element.control, element.output) or element.control == element.output:
                raise MnaError(f"{self.title}: feedthrough {name} from {element.control} into {element.output} "
                               f"needs two nodes other than ground")
            if _value(f"{self.title}: {name}", element.value) == 0.0:
                raise MnaError(f"{self.title}: feedthrough {name} is 0")
        else:
            _node(f"{self.title}: {name} node", element.a)
            _node(f"{self.title}: {name} node", element.b)
            if element.a == element.b:
                raise MnaError(f"{self.title}: {name} has both ends on node {element.a}")
            if not isinstance(element, (VoltageSource, CurrentSource)):
                value = _value(f"{self.title}: {name}", element.value)
                if value <= 0.0:
                    raise MnaError(f"{self.title}: {name} is {value!r}; an element value must be positive")
            elif not isinstance(element.wave, Pwl):
                raise MnaError(f"{self.title}: source {name} has no PWL waveform")
        self.elements.append(element)
        return element

    def resistor(self, name, a, b, value):
        return self.add(Resistor(name, a, b, value))

    def capacitor(self, name, a, b, value):
        return self.add(Capacitor(name, a, b, value))

    def inductor(self, name, a, b, value):
        return self.add(Inductor(name, a, b, value))

    def coupling(self, name, first, second, value):
        return self.add(Coupling(name, first, second, value))

    def voltage(self, name, a, b, wave):
        return self.add(VoltageSource(name, a, b, wave))

    def current(self, name, a, b, wave):
        return self.add(CurrentSource(name, a, b, wave))

    def probe(self, name, node, low, high, edges):
        probe = Probe(name, node, low, high, tuple(edges))
        if any(other.name == name for other in self.probes):
            raise MnaError(f"{self.title}: probe {name} appears twice")
        self.probes.append(probe)
        return probe

    def nodes(self) -> list[str]:
        """Every node but ground, in order of first use."""
        seen = {}
        for element in self.elements:
            if isinstance(element, (TableCurrent, Feedthrough)):
                ends = (element.control, element.output)
            elif isinstance(element, Coupling):
                ends = ()
            else:
                ends = (element.a, element.b)
            for node in ends:
                if node != GROUND:
                    seen.setdefault(node, None)
        return list(seen)

    def drivers(self) -> list[TableCurrent]:
        return [element for element in self.elements if isinstance(element, TableCurrent)]

    def sources(self) -> list:
        return [element for element in self.elements if isinstance(element, (VoltageSource, CurrentSource))]

    def check(self) -> None:
        """Every node needs a path to ground through resistors, inductors, voltage sources or table outputs."""
        nodes = self.nodes()
        if not nodes:
            raise MnaError(f"{self.title}: no elements")
        parent = {node: node for node in nodes + [GROUND]}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for element in self.elements:
            if isinstance(element, (Resistor, Inductor, VoltageSource)):
                parent[root(element.a)] = root(element.b)
            elif isinstance(element, TableCurrent):
                parent[root(element.output)] = root(GROUND)
        own = {node for element in self.elements if isinstance(element, Feedthrough) for node in element.nodes()}
        clash = next((node for node in nodes if node in own), None)
        if clash is not None:
            raise MnaError(f"{self.title}: node {clash} is one that a feedthrough writes for itself")
        floating = [node for node in nodes if root(node) != root(GROUND)]
        if floating:
            raise MnaError(f"{self.title}: node {floating[0]} has no DC path to ground"
                           + (f", nor have {len(floating) - 1} more" if len(floating) > 1 else ""))
        for probe in self.probes:
            if probe.node not in nodes:
                raise MnaError(f"{self.title}: probe {probe.name} is on node {probe.node}, which no element uses")
        if not self.sources():
            raise MnaError(f"{self.title}: no source")

    def largest_step(self) -> float:
        """A fiftieth of the shortest source edge."""
        edges = [edge for source in self.sources() for edge in source.wave.edges()]
        if not edges:
            raise MnaError(f"{self.title}: no source changes its value")
        return min(edges) / EDGE_STEPS

    def corners(self) -> list[float]:
        return sorted({time for source in self.sources() for time in source.wave.corners()})

    def element_lines(self) -> list[str]:
        lines = []
        for element in self.elements:
            if isinstance(element, (TableCurrent, Feedthrough)):
                lines.append(element.line())
            elif isinstance(element, Coupling):
                lines.append(f"{element.name} {element.first} {element.second} {text_number(element.value)}")
            elif isinstance(element, (VoltageSource, CurrentSource)):
                lines.append(f"{element.name} {element.a} {element.b} {element.wave.text()}")
            else:
                lines.append(f"{element.name} {element.a} {element.b} {text_number(element.value)}")
        return lines

    def deck(self, stop: float, max_step: float) -> str:
        """The ngspice deck of the circuit with a measure of the delay and slew of each probe's edges."""
        stop = _value("stop time", stop)
        max_step = _value("largest step", max_step)
        if not 0.0 < max_step < stop:
            raise MnaError(f"{self.title}: largest step {max_step!r} s must lie between 0 and the stop time {stop!r} s")
        self.check()
        if "\n" in self.title:
            raise MnaError("a title is one line")
        return deck.render("mna_tran.sp", title=self.title, options=REFERENCE_OPTIONS,
                           elements="\n".join(self.element_lines()), step=text_number(max_step),
                           stop=text_number(stop), measures="\n".join(measure_lines(self.probes)))


def measure_lines(probes) -> list[str]:
    """ngspice measures of the delay and slew of each probe's edges.

    Delay and slew are trig and targ differences, which ngspice keeps to seven digits of the
    difference, not of the absolute time.
    """
    measures = []
    for probe in probes:
        node = f"v({probe.node})"
        for number, edge in enumerate(probe.edges, start=1):
            first, last = (LOW, HIGH) if edge.sense == "rise" else (HIGH, LOW)
            crossing = f"{edge.sense}=1 td={text_number(edge.after)}"
            name = f"{probe.name}_{number}"
            measures.append(f"meas tran {name}_delay trig at={text_number(edge.reference)} "
                            f"targ {node} val={text_number(probe.level(MIDDLE))} {crossing}")
            measures.append(f"meas tran {name}_slew trig {node} val={text_number(probe.level(first))} {crossing} "
                            f"targ {node} val={text_number(probe.level(last))} {crossing}")
    return measures


def parse_number(word: str) -> float:
    match = SPICE_NUMBER.fullmatch(word.lower())
    if not match:
        raise MnaError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _pwl(words: list[str], where: str) -> Pwl:
    text = " ".join(words).lower()
    match = re.fullmatch(r"pwl\s*\(([^()]*)\)", text)
    if not match:
        raise MnaError(f"{where}: a source takes pwl(t0 v0 t1 v1 ...), not {text!r}")
    numbers = [parse_number(word) for word in match.group(1).split()]
    if len(numbers) % 2:
        raise MnaError(f"{where}: pwl has an odd count of numbers")
    return Pwl(tuple(numbers[0::2]), tuple(numbers[1::2]))


def _cards(lines: list[str]) -> list[tuple[int, list[str]]]:
    """Words of each card after the title, with its first line number, joining '+' continuation lines."""
    cards = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not cards:
                raise MnaError(f"line {number}: a continuation line follows no card")
            rest = [words[0][1:]] if words[0] != "+" else []
            cards[-1][1].extend(rest + words[1:])
            continue
        cards.append((number, words))
    return cards


def read(text: str) -> Netlist:
    """A netlist from a flat deck of R, C, L, K and PWL V and I sources, up to .control or .end."""
    lines = text.splitlines()
    if not lines:
        raise MnaError("empty deck")
    netlist = Netlist(lines[0].lstrip("*").strip() or "untitled")
    for number, words in _cards(lines):
        first = words[0].lower()
        if first in (".control", ".end"):
            break
        if first in (".option", ".options"):
            continue
        where = f"{netlist.title}, line {number}"
        if first.startswith("."):
            raise MnaError(f"{where}: {words[0]} is not a card of a flat linear deck")
        kind = LETTERS.get(first[0])
        if kind is None:
            raise MnaError(f"{where}: unknown element {words[0]}")
        if len(words) < 4:
            raise MnaError(f"{where}: {words[0]} needs two nodes and a value")
        a, b = words[1].lower(), words[2].lower()
        if kind not in (VoltageSource, CurrentSource) and len(words) != 4:
            raise MnaError(f"{where}: {words[0]} takes two nodes and one value, got {' '.join(words[1:])!r}")
        try:
            if kind in (VoltageSource, CurrentSource):
                netlist.add(kind(first, a, b, _pwl(words[3:], where)))
            else:
                netlist.add(kind(first, a, b, parse_number(words[3])))
        except MnaError as error:
            message = str(error)
            for prefix in (f"{where}: ", f"{netlist.title}: "):
                message = message.removeprefix(prefix)
            raise MnaError(f"{where}: {message}") from None
    return netlist


@dataclass
class Limits:
    """Counts, never seconds, after which a run stops with an error."""

    steps: int = 2_000_000
    rejected: int = 20_000


@dataclass
class System:
    """G x + C dx/dt = b(t) over node voltages and the branch currents of inductors and voltage sources."""

    size: int
    index: dict  # node name to row
    g: sparse.csc_matrix
    c: sparse.csc_matrix
    sources: list
    states: np.ndarray
    tolerance_floor: np.ndarray
    drivers: list = field(default_factory=list)

    def b(self, time: float) -> np.ndarray:
        vector = np.zeros(self.size)
        for rows, signs, wave in self.sources:
            vector[rows] += signs * wave.at(time)
        return vector


def assemble(netlist: Netlist) -> System:
    netlist.check()
    nodes = netlist.nodes()
    index = {node: number for number, node in enumerate(nodes)}
    branches = [element for element in netlist.elements if isinstance(element, (Inductor, VoltageSource))]
    branch_rows = {element.name: number for number, element in enumerate(branches, start=len(nodes))}
    size = len(nodes) + len(branches)
    g_rows, g_cols, g_values = [], [], []
    c_rows, c_cols, c_values = [], [], []

    def at(node):
        return None if node == GROUND else index[node]

    def two_port(rows, cols, values, a, b, value):
        for row, row_sign in ((at(a), 1.0), (at(b), -1.0)):
            for col, col_sign in ((at(a), 1.0), (at(b), -1.0)):
                if row is not None and col is not None:
                    rows.append(row)
                    cols.append(col)
                    values.append(row_sign * col_sign * value)

    def branch(row, a, b):
        for node, sign in ((at(a), 1.0), (at(b), -1.0)):
            if node is not None:
                g_rows.extend((node, row))
                g_cols.extend((row, node))
                g_values.extend((sign, sign))

    inductance = {}
    sources = []
    drivers = []
    for element in netlist.elements:
        if isinstance(element, Resistor):
            two_port(g_rows, g_cols, g_values, element.a, element.b, 1.0 / element.value)
        elif isinstance(element, Capacitor):
            two_port(c_rows, c_cols, c_values, element.a, element.b, element.value)
        elif isinstance(element, Inductor):
            row = branch_rows[element.name]
            branch(row, element.a, element.b)
            c_rows.append(row)
            c_cols.append(row)
            c_values.append(-element.value)
            inductance[element.name] = element.value
        elif isinstance(element, Coupling):
            first, second = branch_rows[element.first], branch_rows[element.second]
            mutual = element.value * math.sqrt(inductance[element.first] * inductance[element.second])
            c_rows.extend((first, second))
            c_cols.extend((second, first))
            c_values.extend((-mutual, -mutual))
        elif isinstance(element, VoltageSource):
            row = branch_rows[element.name]
            branch(row, element.a, element.b)
            sources.append((np.array([row]), np.array([1.0]), element.wave))
        elif isinstance(element, TableCurrent):
            drivers.append(Driver(element.name, index[element.output], at(element.control), element.table))
        elif isinstance(element, Feedthrough):
            c_rows.append(index[element.output])
            c_cols.append(index[element.control])
            c_values.append(-element.value)
        elif isinstance(element, CurrentSource):
            rows, signs = [], []
            for node, sign in ((at(element.a), -1.0), (at(element.b), 1.0)):
                if node is not None:
                    rows.append(node)
                    signs.append(sign)
            sources.append((np.array(rows, dtype=int), np.array(signs), element.wave))

    g = sparse.csc_matrix((g_values, (g_rows, g_cols)), shape=(size, size))
    c = sparse.csc_matrix((c_values, (c_rows, c_cols)), shape=(size, size))

    # Capacitor voltages and inductor currents carry the truncation error
    ends = [(element.a, element.b) if isinstance(element, Capacitor) else (element.control, element.output)
            for element in netlist.elements if isinstance(element, (Capacitor, Feedthrough))]
    charged = sorted({index[node] for pair in ends for node in pair if node != GROUND})
    currents = [branch_rows[name] for name in inductance]
    states = np.array(charged + currents, dtype=int)
    floor = np.array([VOLT_TOLERANCE] * len(charged) + [AMP_TOLERANCE] * len(currents))
    return System(size, index, g, c, sources, states, floor, drivers)


@dataclass(frozen=True)
class Driver:
    """A table source by its rows: output, control (None for ground) and its table."""

    name: str
    output: int
    control: int | None
    table: Table

    def point(self, x: np.ndarray) -> tuple[float, float]:
        return (0.0 if self.control is None else float(x[self.control])), float(x[self.output])

    def cell(self, x: np.ndarray) -> tuple[int, int]:
        return self.table.cell(*self.point(x), extend=True)


def _drive(drivers: list, x: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Table currents at a solution, with their slopes over the control and the output voltage."""
    values, by_control, by_output = (np.empty(len(drivers)) for _ in range(3))
    for number, driver in enumerate(drivers):
        values[number], by_control[number], by_output[number] = driver.table.slope(*driver.point(x), extend=True)
    return values, by_control, by_output


def _cells(drivers: list, x: np.ndarray) -> list:
    return [driver.cell(x) for driver in drivers]


def _damped(drivers: list, x: np.ndarray, residual: np.ndarray, trial):
    """The first of the halved Newton steps whose iterate stays in its table cells or lowers the largest
    residual, or None when DAMPING_LIMIT halvings find none. trial(scale) gives the iterate's solution and
    residual first, then whatever else its caller keeps."""
    cells = _cells(drivers, x)
    largest = np.max(np.abs(residual))
    scale = 1.0
    for _ in range(DAMPING_LIMIT):
        found = trial(scale)
        if _cells(drivers, found[0]) == cells or np.max(np.abs(found[1])) < largest:
            return found
        scale *= 0.5
    return None


def _settle(title: str, drivers: list, x_linear: np.ndarray, response: np.ndarray, currents: np.ndarray,
            time: float) -> tuple[np.ndarray, np.ndarray]:
    """Solution of one step with its table currents, by Newton on those currents.

    The linear part is solved once; the response holds the solution for a unit current into each
    driver's output, so the solution is x_linear + response @ currents. A step whose iterate leaves
    its table cell is halved until the residual falls, because the slope jumps at cell edges.
    """
    rows = {number: (driver.control, driver.output) for number, driver in enumerate(drivers)}
    nodes = [row for pair in rows.values() for row in pair if row is not None]
    x = x_linear + response @ currents
    values, by_control, by_output = _drive(drivers, x)
    residual = currents - values
    for _ in range(NEWTON_LIMIT):
        jacobian = np.eye(len(drivers))
        for number, (control, output) in rows.items():
            jacobian[number] -= by_output[number] * response[output]
            if control is not None:
                jacobian[number] -= by_control[number] * response[control]
        delta = np.linalg.solve(jacobian, -residual)

        def trial(scale):
            stepped = currents + scale * delta
            x_trial = x_linear + response @ stepped
            trial_values, trial_control, trial_output = _drive(drivers, x_trial)
            return x_trial, stepped - trial_values, stepped, trial_control, trial_output

        found = _damped(drivers, x, residual, trial)
        if found is None:
            raise MnaError(f"{title}: Newton step of the table sources found no lower residual after "
                           f"{DAMPING_LIMIT} halvings at {time:.6g} s")
        moved = np.max(np.abs((found[0] - x)[nodes]))
        x, residual, currents, by_control, by_output = found
        if moved <= NEWTON_VOLTS and np.max(np.abs(residual)) <= AMP_TOLERANCE:
            return x, currents
    raise MnaError(f"{title}: table sources not converged in {NEWTON_LIMIT} Newton steps at {time:.6g} s")


def _newton_point(system: System, start: np.ndarray, leak: float) -> np.ndarray:
    """DC solution by damped Newton from start, with a conductance of leak from every node to ground."""
    b = system.b(0.0)
    drivers = system.drivers
    outputs = [driver.output for driver in drivers]
    nodes = np.arange(len(system.index))
    g = system.g + sparse.csc_matrix((np.full(len(nodes), leak), (nodes, nodes)), shape=system.g.shape)

    def residual_at(x):
        values, by_control, by_output = _drive(drivers, x)
        residual = g @ x - b
        np.subtract.at(residual, outputs, values)
        return residual, by_control, by_output

    x = start
    residual, by_control, by_output = residual_at(x)
    for _ in range(DC_NEWTON_LIMIT):
        rows, cols, entries = [], [], []
        for number, driver in enumerate(drivers):
            rows.append(driver.output)
            cols.append(driver.output)
            entries.append(-by_output[number])
            if driver.control is not None:
                rows.append(driver.output)
                cols.append(driver.control)
                entries.append(-by_control[number])
        jacobian = g + sparse.csc_matrix((entries, (rows, cols)), shape=(system.size, system.size))
        try:
            delta = sparse_linalg.splu(jacobian.tocsc()).solve(-residual)
        except RuntimeError as error:
            raise MnaError(f"singular DC matrix with the table sources: {error}") from None
        found = _damped(drivers, x, residual, lambda scale: (x + scale * delta, *residual_at(x + scale * delta)))
        if found is None:
            raise MnaError(f"DC Newton step found no lower residual after {DAMPING_LIMIT} halvings")
        moved = np.max(np.abs(found[0] - x))
        x, residual, by_control, by_output = found
        if moved <= NEWTON_VOLTS and np.max(np.abs(residual)) <= AMP_TOLERANCE:
            return x
    raise MnaError(f"DC point not converged in {DC_NEWTON_LIMIT} Newton steps")


def _operating_point(title: str, system: System) -> np.ndarray:
    """DC solution at t = 0, by damped Newton on the whole system when it holds table sources.

    Newton from 0 V can fail, for instance from a table cell flat in the output voltage of a node that only
    capacitors hold otherwise, where the Jacobian is singular. Then, as SPICE does, it steps a conductance
    from every node to ground down from GMIN_STEPS[0] to none, each solution starting the next.
    """
    if not system.drivers:
        try:
            return sparse_linalg.splu(system.g.tocsc()).solve(system.b(0.0))
        except RuntimeError as error:
            raise MnaError(f"{title}: singular DC matrix: {error}") from None
    try:
        return _newton_point(system, np.zeros(system.size), 0.0)
    except MnaError as error:
        first = error
    x = np.zeros(system.size)
    for leak in GMIN_STEPS + (0.0,):
        try:
            x = _newton_point(system, x, leak)
        except MnaError as error:
            raise MnaError(f"{title}: {first}, and gmin stepping stopped at {leak:g} S: {error}") from None
    return x


def _inside(title: str, drivers: list, x: np.ndarray, time: float) -> None:
    for driver in drivers:
        control, output = driver.point(x)
        if not driver.table.inside(control, output):
            table = driver.table
            raise MnaError(f"{title}: table source {driver.name} leaves its table at {time:.6g} s, with control "
                           f"{control:.4f} V and output {output:.4f} V against axes {table.first[0]:.4f} to "
                           f"{table.first[-1]:.4f} V and {table.second[0]:.4f} to {table.second[-1]:.4f} V")


@dataclass
class Result:
    """Accepted time points and the waveform of each recorded node."""

    title: str
    times: np.ndarray
    waves: dict
    steps: int
    rejected: int
    factorisations: int

    def wave(self, node: str) -> np.ndarray:
        if node not in self.waves:
            raise MnaError(f"{self.title}: node {node} was not recorded")
        return self.waves[node]


def step_plan(title: str, plan, stop: float) -> list[tuple[float, float]]:
    """Checked (start, largest step) pieces, the first from t = 0, their starts rising and inside the run."""
    try:
        plan = list(plan)
    except TypeError:
        raise MnaError(f"{title}: step plan {plan!r} is not a list of pieces") from None
    pieces = []
    for number, piece in enumerate(plan):
        try:
            start, largest = piece
        except (TypeError, ValueError):
            raise MnaError(f"{title}: step plan piece {piece!r} is not a start and a largest step") from None
        start = _value(f"{title}: step plan start", start)
        largest = _value(f"{title}: step plan largest step", largest)
        if largest <= 0.0:
            raise MnaError(f"{title}: step plan piece from {start!r} s has a largest step of {largest!r} s")
        if number == 0 and start != 0.0:
            raise MnaError(f"{title}: a step plan starts at t = 0, not at {start!r} s")
        if pieces and not pieces[-1][0] < start < stop:
            raise MnaError(f"{title}: step plan start {start!r} s does not lie after {pieces[-1][0]!r} s "
                           f"and before the stop at {stop!r} s")
        pieces.append((start, largest))
    if not pieces:
        raise MnaError(f"{title}: an empty step plan")
    return pieces


def transient(netlist: Netlist, stop: float, nodes=None, limits: Limits | None = None, plan=None) -> Result:
    """Trapezoidal transient from the DC point at t = 0 to stop, recording the probes' nodes and any others given.

    The largest step is a fiftieth of the shortest source edge, or follows plan, a list of (start, largest
    step) pieces from t = 0 on. Each piece's start is a corner of the run, where the step starts afresh.
    """
    limits = limits or Limits()
    stop = _value("stop time", stop)
    if stop <= 0.0:
        raise MnaError(f"{netlist.title}: stop time {stop!r} s is not positive")
    pieces = [(0.0, netlist.largest_step())] if plan is None else step_plan(netlist.title, plan, stop)
    system = assemble(netlist)
    recorded = list(dict.fromkeys([probe.node for probe in netlist.probes] + list(nodes or [])))
    for node in recorded:
        if node not in system.index:
            raise MnaError(f"{netlist.title}: no node {node} to record")
    where = np.array([system.index[node] for node in recorded], dtype=int)

    starts = [start for start, _ in pieces]
    largest = pieces[0][1]
    restart = largest * 2.0 ** -RESTART_HALVINGS
    corners = sorted({time for time in netlist.corners() + starts[1:] if time < stop}) + [stop]
    cache = {}
    factorisations = 0

    drivers = system.drivers
    injection = np.zeros((system.size, len(drivers)))
    for number, driver in enumerate(drivers):
        injection[driver.output, number] = 1.0

    def factor(alpha):
        nonlocal factorisations
        if alpha not in cache:
            if len(cache) >= CACHE:
                cache.pop(next(iter(cache)))
            try:
                lu = sparse_linalg.splu((system.g + alpha * system.c).tocsc())
            except RuntimeError as error:
                raise MnaError(f"{netlist.title}: singular matrix at step coefficient {alpha:.4g}: {error}") from None
            cache[alpha] = (lu, lu.solve(injection) if drivers else None)
            factorisations += 1
        return cache[alpha]

    def solve(alpha, rhs, when):
        lu, response = factor(alpha)
        x_linear = lu.solve(rhs)
        if not drivers:
            return x_linear
        x_next, found = _settle(netlist.title, drivers, x_linear, response, currents, when)
        settled[:] = found
        return x_next

    x = _operating_point(netlist.title, system)
    _inside(netlist.title, drivers, x, 0.0)
    currents = _drive(drivers, x)[0] if drivers else np.zeros(0)
    settled = currents.copy()
    y = np.zeros(system.size)
    cx = system.c @ x

    times = [0.0]
    samples = [x[where].copy()]
    history = [(0.0, x[system.states].copy())]
    time = 0.0
    step = restart
    euler = EULER_STEPS
    steps = rejected = 0
    corner = 0

    while time < stop:
        if steps >= limits.steps:
            raise MnaError(f"{netlist.title}: {limits.steps} steps used by {time:.6g} s of {stop:.6g} s")
        target = corners[corner]
        clipped = min(step, target - time)
        if target - (time + clipped) < 1e-6 * clipped:
            clipped = target - time
        next_time = time + clipped
        if euler > 0:
            alpha = 1.0 / clipped
            x_next = solve(alpha, system.b(next_time) + alpha * cx, next_time)
            cx_next = system.c @ x_next
            y_next = alpha * (cx_next - cx)
        else:
            alpha = 2.0 / clipped
            x_next = solve(alpha, system.b(next_time) + alpha * cx + y, next_time)
            cx_next = system.c @ x_next
            y_next = alpha * (cx_next - cx) - y

        # Judge h^3/2 times the third derivative, six times the trapezoidal truncation error h^3/12 times
        # it, with the derivative from the third divided difference over four points. The margin is ours.
        grow = False
        if euler == 0 and len(history) >= 3:
            points = history[-3:] + [(next_time, x_next[system.states])]
            third = _third_difference(points)
            error = clipped ** 3 * np.abs(third) / 2.0
            scale = np.maximum(np.abs(x_next[system.states]), np.abs(x[system.states]))
            allowed = RELTOL * scale + system.tolerance_floor
            ratio = float(np.max(error / allowed)) if error.size else 0.0
            if ratio > 1.0:
                rejected += 1
                if rejected > limits.rejected:
                    raise MnaError(f"{netlist.title}: {limits.rejected} steps rejected by {time:.6g} s")
                shrink = max(0.25, 0.9 * ratio ** (-1.0 / 3.0))
                step = _snapped(clipped * shrink, largest)
                if step < largest * LEAST_STEP:
                    raise MnaError(f"{netlist.title}: step fell below {largest * LEAST_STEP:.3g} s at {time:.6g} s")
                continue
            grow = ratio < 0.125

        steps += 1
        time = next_time
        x, y, cx = x_next, y_next, cx_next
        if drivers:
            _inside(netlist.title, drivers, x, time)
            currents = settled.copy()
        times.append(time)
        samples.append(x[where].copy())
        history.append((time, x[system.states].copy()))
        if len(history) > 4:
            history.pop(0)

        if time >= target:
            corner = min(corner + 1, len(corners) - 1)
            if time < stop:
                largest = pieces[bisect.bisect_right(starts, time * (1.0 + 1e-12)) - 1][1]
                euler = EULER_STEPS
                step = largest * 2.0 ** -RESTART_HALVINGS
                history = [(time, x[system.states].copy())]
                continue
        if euler > 0:
            euler -= 1
        elif grow and clipped == step:
            step = min(2.0 * step, largest)

    values = np.array(samples)
    waves = {node: values[:, number] for number, node in enumerate(recorded)}
    return Result(netlist.title, np.array(times), waves, steps, rejected, factorisations)


def _snapped(step: float, largest: float) -> float:
    """The largest step of the form largest / 2^k that is not above the given one."""
    halvings = math.ceil(math.log2(largest / step) - 1e-12)
    return largest * 2.0 ** -max(halvings, 0)


def _third_difference(points) -> np.ndarray:
    times = [time for time, _ in points]
    values = [value for _, value in points]
    first = [(values[k + 1] - values[k]) / (times[k + 1] - times[k]) for k in range(3)]
    second = [(first[k + 1] - first[k]) / (times[k + 2] - times[k]) for k in range(2)]
    return (second[1] - second[0]) / (times[3] - times[0]) * 6.0


def crossing(times: np.ndarray, values: np.ndarray, level: float, sense: str, after: float, what: str) -> float:
    """First crossing of the level in the sense at or after a time, by linear interpolation between points."""
    if sense == "rise":
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level) & (times[1:] >= after))[0]
    elif sense == "fall":
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level) & (times[1:] >= after))[0]
    else:
        raise MnaError(f"{what}: edge sense {sense!r} is neither rise nor fall")
    for index in hits:
        start, end = values[index], values[index + 1]
        time = times[index] + (level - start) / (end - start) * (times[index + 1] - times[index])
        if time >= after:
            return float(time)
    raise MnaError(f"{what}: never crosses {level:.6g} on a {sense} after {after:.6g} s")


def crossings(result: Result, probe: Probe, edge: Edge) -> dict:
    """Times of the 20%, 50% and 80% crossings of one probe's edge."""
    times, values = result.times, result.wave(probe.node)
    found = {}
    for label, share in (("t20", LOW), ("t50", MIDDLE), ("t80", HIGH)):
        found[label] = crossing(times, values, probe.level(share), edge.sense, edge.after,
                                f"{result.title}, probe {probe.name} on {probe.node}")
    return found


def timing(found: dict, edge: Edge, what: str) -> Timing:
    """Delay from the input's 50% time and the 20% to 80% slew of one edge's crossings."""
    t20, t50, t80 = found["t20"], found["t50"], found["t80"]
    first, last = (t20, t80) if edge.sense == "rise" else (t80, t20)
    if not first <= t50 <= last:
        raise MnaError(f"{what}: crossings out of order on a {edge.sense}, 20% {t20:.6g} s, 50% {t50:.6g} s, "
                       f"80% {t80:.6g} s")
    return Timing(t50 - edge.reference, last - first)


def measure(netlist: Netlist, result: Result) -> dict:
    """Delay and slew of every probe's edges, keyed by (probe, edge number)."""
    figures = {}
    for probe in netlist.probes:
        for number, edge in enumerate(probe.edges, start=1):
            what = f"{netlist.title}, probe {probe.name} edge {number}"
            figures[(probe.name, number)] = timing(crossings(result, probe, edge), edge, what)
    return figures


MEASURE = re.compile(r"^([a-z0-9_]+)\s*=\s*(\S+)(?:\s+(?:targ|at)=|\s*$)")


def reference_figures(netlist: Netlist, output: str) -> dict:
    """Delay and slew of every probe's edges from the measure lines of ngspice on the netlist's deck."""
    return probe_figures(netlist.title, netlist.probes, output)


def measured_values(title: str, output: str) -> dict:
    """Every measure that ngspice printed, by name; a repeated name or a garbled value is an error."""
    values = {}
    for line in output.splitlines():
        match = MEASURE.match(line.strip().lower())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MnaError(f"{title}: ngspice measure {name} is {text!r}, not a number") from None
        if name in values:
            raise MnaError(f"{title}: ngspice printed measure {name} twice")
        values[name] = value
    return values


def probe_figures(title: str, probes, output: str) -> dict:
    """Delay and slew of the probes' edges from the measure lines that measure_lines wrote."""
    values = measured_values(title, output)
    figures = {}
    for probe in probes:
        for number in range(1, len(probe.edges) + 1):
            found = []
            for figure in ("delay", "slew"):
                name = f"{probe.name}_{number}_{figure}"
                if name not in values:
                    raise MnaError(f"{title}: ngspice gave no measure {name}")
                if not math.isfinite(values[name]):
                    raise MnaError(f"{title}: ngspice measure {name} is {values[name]}")
                found.append(values[name])
            if found[1] <= 0.0:
                raise MnaError(f"{title}: ngspice slew of probe {probe.name} edge {number} is {found[1]!r} s")
            figures[(probe.name, number)] = Timing(*found)
    return figures
