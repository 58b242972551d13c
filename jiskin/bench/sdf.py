import math
import re
from pathlib import Path

from jiskin.bench.verilog import DESIGN, BenchPath

PROGRAM = "jiskin bench (jiskin/bench/sdf.py)"
EDGES = ("rise", "fall")
TIMESCALE = 1e-12
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class SdfError(ValueError):
    pass


def value_text(seconds: float) -> str:
    if not (isinstance(seconds, (int, float)) and math.isfinite(seconds) and seconds >= 0.0):
        raise SdfError(f"wire delay {seconds!r} is not a number of 0 or more")
    value = f"{seconds / TIMESCALE:.4f}"
    return f"({value}:{value}:{value})"


def sdf_text(path: BenchPath, delays: dict, corner: str, vdd: float, temp: float) -> str:
    """The line's wire delay of each edge, from the driver's output pin to the receiver's input pin, as one
    INTERCONNECT entry. Its first value is the line rising and its second the line falling, as OVI 3.0 orders
    them. There are no cell delays."""
    missing = [edge for edge in EDGES if edge not in delays]
    if missing:
        raise SdfError(f"no wire delay for the line {' or '.join(missing)}")
    start, end = path.driver_pin(path.driver_output), path.receiver_pin(path.receiver_input)
    values = " ".join(value_text(delays[edge]) for edge in EDGES)
    return "\n".join([
        "(DELAYFILE",
        '  (SDFVERSION "3.0")',
        f'  (DESIGN "{DESIGN}")',
        '  (VENDOR "jiskin")',
        f'  (PROGRAM "{PROGRAM}")',
        f'  (PROCESS "{corner}")',
        f"  (VOLTAGE {vdd:g}:{vdd:g}:{vdd:g})",
        f"  (TEMPERATURE {temp:g}:{temp:g}:{temp:g})",
        "  (DIVIDER /)",
        "  (TIMESCALE 1ps)",
        "  (CELL",
        f'    (CELLTYPE "{DESIGN}")',
        "    (INSTANCE)",
        "    (DELAY",
        "      (ABSOLUTE",
        f"        (INTERCONNECT {start} {end} {values})",
        "      )",
        "    )",
        "  )",
        ")",
        "",
    ])


def write_sdf(path: BenchPath, delays: dict, corner: str, vdd: float, temp: float, file: Path) -> Path:
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text(sdf_text(path, delays, corner, vdd, temp))
    return file


# Reader

HEADER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER", "VOLTAGE", "PROCESS",
          "TEMPERATURE", "TIMESCALE")
TOKEN = re.compile(r'\s*(?:(\()|(\))|("[^"]*")|([^\s()"]+))')
SCALE = re.compile(r"^(1|10|100)(\.0*)?\s*([a-z]+)$")


def tokens(text: str, where: str) -> list:
    found, place = [], 0
    while place < len(text):
        match = TOKEN.match(text, place)
        if not match or match.end() == place:
            if text[place:].strip():
                raise SdfError(f"{where}: cannot read {text[place:place + 20]!r}")
            break
        found.append(next(group for group in match.groups() if group is not None))
        place = match.end()
    return found


def tree(words: list, where: str) -> list:
    stack = [[]]
    for word in words:
        if word == "(":
            stack.append([])
        elif word == ")":
            if len(stack) == 1:
                raise SdfError(f"{where}: a closing parenthesis has no opening one")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(word)
    if len(stack) != 1:
        raise SdfError(f"{where}: {len(stack) - 1} parenthesis left open")
    return stack[0]


def children(node: list, keyword: str) -> list:
    return [item for item in node if isinstance(item, list) and item and item[0] == keyword]


def one(node: list, keyword: str, where: str) -> list:
    found = children(node, keyword)
    if len(found) != 1:
        raise SdfError(f"{where}: {len(found)} {keyword} entries, not one")
    return found[0]


def rvalue(node, where: str) -> float:
    """One delay of an INTERCONNECT entry in s: a triple whose three parts are the same number."""
    if not isinstance(node, list) or len(node) != 1 or not isinstance(node[0], str):
        raise SdfError(f"{where}: delay {node!r} is not one value in parentheses")
    parts = node[0].split(":")
    if len(parts) not in (1, 3):
        raise SdfError(f"{where}: delay {node[0]!r} is neither a number nor a triple")
    values = []
    for part in parts:
        try:
            values.append(float(part))
        except ValueError:
            raise SdfError(f"{where}: delay {node[0]!r} has a part that is not a number") from None
    if not all(math.isfinite(value) for value in values) or len(set(values)) != 1:
        raise SdfError(f"{where}: delay {node[0]!r} is not one finite number in every part")
    return values[0]


def read_sdf(file: Path) -> dict:
    """Each INTERCONNECT entry by (from pin, to pin), with its wire delay of each edge in s. An entry without
    both edges, or any part that is not read, fails."""
    if not file.is_file():
        raise SdfError(f"SDF missing: {file}")
    where = str(file)
    top = tree(tokens(file.read_text(), where), where)
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise SdfError(f"{where}: not one DELAYFILE")
    delayfile = top[0]
    version = one(delayfile, "SDFVERSION", where)
    if version[1:] != ['"3.0"']:
        raise SdfError(f"{where}: SDFVERSION {' '.join(version[1:])} is not 3.0")
    scale = one(delayfile, "TIMESCALE", where)
    match = SCALE.match(" ".join(scale[1:]).lower())
    if not match or match.group(3) not in UNITS:
        raise SdfError(f"{where}: TIMESCALE {' '.join(scale[1:])} is not read")
    unit = float(match.group(1)) * UNITS[match.group(3)]

    for item in delayfile[1:]:
        if not isinstance(item, list) or not item or item[0] not in HEADER + ("CELL",):
            raise SdfError(f"{where}: DELAYFILE holds {item!r}, which the reader does not read")
    found = {}
    cells = children(delayfile, "CELL")
    if not cells:
        raise SdfError(f"{where}: no CELL")
    for cell in cells:
        # Pins are read as named from the top of the design, so a cell must be the top one
        instance = one(cell, "INSTANCE", where)
        if instance[1:] or len(children(cell, "CELLTYPE")) != 1:
            raise SdfError(f"{where}: a CELL of INSTANCE {' '.join(instance[1:])} or without one CELLTYPE is not read")
        for item in cell[1:]:
            if not isinstance(item, list) or not item or item[0] not in ("CELLTYPE", "INSTANCE", "DELAY"):
                raise SdfError(f"{where}: CELL holds {item!r}, which the reader does not read")
        for delay in children(cell, "DELAY"):
            for item in delay[1:]:
                if not isinstance(item, list) or not item or item[0] != "ABSOLUTE":
                    raise SdfError(f"{where}: DELAY holds {item!r}, not ABSOLUTE, which the reader does not read")
            for absolute in children(delay, "ABSOLUTE"):
                for entry in absolute[1:]:
                    if not isinstance(entry, list) or not entry or entry[0] != "INTERCONNECT":
                        raise SdfError(f"{where}: ABSOLUTE holds {entry!r}, not an INTERCONNECT entry")
                    if len(entry) != 5 or not all(isinstance(word, str) for word in entry[1:3]):
                        raise SdfError(f"{where}: INTERCONNECT {entry[1:3]!r} does not give two pins and a delay "
                                       f"of each edge")
                    key = (entry[1], entry[2])
                    if key in found:
                        raise SdfError(f"{where}: INTERCONNECT {key[0]} {key[1]} appears twice")
                    found[key] = {edge: rvalue(value, f"{where} {key[0]} {key[1]} {edge}") * unit
                                  for edge, value in zip(EDGES, entry[3:])}
    if not found:
        raise SdfError(f"{where}: no INTERCONNECT entry")
    return found


def wire_delays(path: BenchPath, file: Path) -> dict:
    """The bench line's wire delay of each edge as read back from its SDF."""
    entries = read_sdf(file)
    key = (path.driver_pin(path.driver_output), path.receiver_pin(path.receiver_input))
    if key not in entries:
        raise SdfError(f"{file}: no INTERCONNECT from {key[0]} to {key[1]}")
    return entries[key]
