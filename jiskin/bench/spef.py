import math
import re
from importlib.metadata import version
from dataclasses import dataclass, field
from pathlib import Path

from jiskin.bench.verilog import (DESIGN, DRIVER, INPUT_PORT, LINE_NET, OUTPUT_PORT, RECEIVER_INSTANCE, BenchPath)

PROGRAM = "jiskin bench (jiskin/bench/spef.py)"

# Units of the written file, and the SI value of each unit that the reader knows
UNITS = {"T": "1 PS", "C": "1 FF", "R": "1 OHM", "L": "1 HENRY"}
SCALES = {"T": {"S": 1.0, "NS": 1e-9, "PS": 1e-12},
          "C": {"F": 1.0, "PF": 1e-12, "FF": 1e-15},
          "R": {"OHM": 1.0, "KOHM": 1e3},
          "L": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}}

# A port net is ideal in the bench. OpenSTA counts a pin that no resistor reaches as unannotated,
# so we join each port to its cell pin by a resistor of zero.
PORT_OHMS = 0.0


class SpefError(ValueError):
    pass


@dataclass
class Net:
    """One *D_NET as read: total C, its pins with their directions, C per node and resistors, in SI units."""

    name: str
    total: float
    pins: dict = field(default_factory=dict)
    capacitances: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)

    def resistance(self) -> float:
        return sum(value for _, _, value in self.resistors)

    def capacitance(self) -> float:
        return sum(self.capacitances.values())


def line_parts(resistances, capacitances) -> None:
    if len(resistances) < 1 or len(capacitances) != len(resistances) + 1:
        raise SpefError(f"a line of {len(resistances)} resistors takes {len(resistances) + 1} node capacitances, "
                        f"not {len(capacitances)}")
    for kind, values in (("resistance", resistances), ("capacitance", capacitances)):
        for value in values:
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0.0):
                raise SpefError(f"line {kind} {value!r} is not a number of 0 or more")


def pi_line(resistance: float, capacitance: float, sections: int) -> tuple[list, list]:
    """N pi sections of a line: R/N in each, C/2N at either end of each, so C/N on the inner nodes."""
    if sections < 1:
        raise SpefError(f"{sections} sections; a line takes 1 or more")
    piece = resistance / sections
    half = capacitance / (2 * sections)
    return [piece] * sections, [half] + [2.0 * half] * (sections - 1) + [half]


def number(value: float) -> str:
    return f"{value:.9g}"


def spef_text(path: BenchPath, resistances, capacitances, corner: str) -> str:
    """The bench path as SPEF at a corner: the line with its resistors and node capacitances, and each port net."""
    line_parts(resistances, capacitances)
    names = {INPUT_PORT: 1, LINE_NET: 2, OUTPUT_PORT: 3, DRIVER: 4, RECEIVER_INSTANCE: 5}
    driver_in, driver_out = f"*4:{path.driver_input}", f"*4:{path.driver_output}"
    receiver_in, receiver_out = f"*5:{path.receiver_input}", f"*5:{path.receiver_output}"
    nodes = [driver_out] + [f"*2:{index}" for index in range(1, len(resistances))] + [receiver_in]
    femto = [value / 1e-15 for value in capacitances]

    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{DESIGN}"', '*DATE ""', '*VENDOR "jiskin"',
             f'*PROGRAM "{PROGRAM}"', f'*VERSION "{version("jiskin")}"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", f"// corner {corner}"]
    lines += [f"*{kind}_UNIT {unit}" for kind, unit in UNITS.items()]
    lines += ["", "*NAME_MAP"] + [f"*{index} {name}" for name, index in names.items()]
    lines += ["", "*PORTS", "*1 I", "*3 O", ""]

    lines += ["*D_NET *1 0", "*CONN", "*P *1 I", f"*I {driver_in} I *D {path.driver}",
              "*RES", f"1 *1 {driver_in} {number(PORT_OHMS)}", "*END", ""]

    lines += [f"*D_NET *2 {number(sum(femto))}", "*CONN", f"*I {driver_out} O *D {path.driver}",
              f"*I {receiver_in} I *D {path.receiver}", "*CAP"]
    lines += [f"{index} {node} {number(value)}" for index, (node, value) in enumerate(zip(nodes, femto), start=1)]
    lines += ["*RES"]
    lines += [f"{index} {first} {second} {number(value)}"
              for index, (first, second, value) in enumerate(zip(nodes, nodes[1:], resistances), start=1)]
    lines += ["*END", ""]

    lines += ["*D_NET *3 0", "*CONN", f"*I {receiver_out} O *D {path.receiver}", "*P *3 O",
              "*RES", f"1 {receiver_out} *3 {number(PORT_OHMS)}", "*END", ""]
    return "\n".join(lines)


def write_spef(path: BenchPath, resistances, capacitances, corner: str, file: Path) -> Path:
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(spef_text(path, resistances, capacitances, corner))
    return file


# Reader

UNIT_LINE = re.compile(r"^\*([TCRL])_UNIT\s+(\S+)\s+(\S+)$")


def _value(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0.0:
        raise SpefError(f"{where}: {text!r} is not a number of 0 or more")
    return value


def read_spef(file: Path) -> dict:
    """Every *D_NET of a file that spef_text writes, by net name. A line the reader does not know fails."""
    if not file.is_file():
        raise SpefError(f"SPEF missing: {file}")
    scales, names, nets = {}, {}, {}
    section, net = None, None

    def name_of(word: str, where: str) -> str:
        base, colon, pin = word.partition(":")
        if base.startswith("*"):
            if base not in names:
                raise SpefError(f"{where}: {base} is not in the name map")
            base = names[base]
        return f"{base}:{pin}" if colon else base

    for number_, raw in enumerate(file.read_text().splitlines(), start=1):
        where = f"{file}:{number_}"
        text = raw.strip()
        if not text or text.startswith("//"):
            continue
        words = text.split()
        unit = UNIT_LINE.match(text)
        if unit:
            kind, size, name = unit.groups()
            if name.upper() not in SCALES[kind]:
                raise SpefError(f"{where}: unit {name} of *{kind}_UNIT is not known")
            scales[kind] = _value(size, where) * SCALES[kind][name.upper()]
        elif words[0] == "*NAME_MAP":
            section = "names"
        elif words[0] == "*PORTS":
            section = "ports"
        elif words[0] == "*D_NET":
            if net is not None or len(words) != 3:
                raise SpefError(f"{where}: {text!r} is not a *D_NET line after an *END")
            if "C" not in scales or "R" not in scales:
                raise SpefError(f"{where}: *D_NET before *C_UNIT and *R_UNIT")
            net = Net(name_of(words[1], where), _value(words[2], where) * scales["C"])
            if net.name in nets:
                raise SpefError(f"{where}: net {net.name} appears twice")
            section = "net"
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{where}: {words[0]} outside a *D_NET")
            section = words[0]
        elif words[0] == "*END":
            if net is None:
                raise SpefError(f"{where}: *END outside a *D_NET")
            nets[net.name] = net
            net, section = None, None
        elif section == "names" and len(words) == 2 and words[0].startswith("*"):
            names[words[0]] = words[1]
        elif section == "ports" and len(words) == 2:
            continue
        elif section == "*CONN" and words[0] in ("*P", "*I") and len(words) >= 3 and words[2] in ("I", "O", "B"):
            net.pins[name_of(words[1], where)] = words[2]
        elif section == "*CAP" and len(words) == 3:
            node = name_of(words[1], where)
            net.capacitances[node] = net.capacitances.get(node, 0.0) + _value(words[2], where) * scales["C"]
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((name_of(words[1], where), name_of(words[2], where),
                                  _value(words[3], where) * scales["R"]))
        elif section is None and words[0].startswith("*") and words[0] in (
                "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
                "*DELIMITER", "*BUS_DELIMITER"):
            continue
        else:
            raise SpefError(f"{where}: line {text!r} is not read")
    if net is not None:
        raise SpefError(f"{file}: net {net.name} has no *END")
    for name, found in nets.items():
        if not math.isclose(found.total, found.capacitance(), rel_tol=1e-6, abs_tol=1e-21):
            raise SpefError(f"{file}: net {name} gives a total of {found.total!r} F against {found.capacitance()!r} F "
                            f"in its nodes")
    return nets
