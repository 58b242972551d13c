import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jiskin.common.corners import CORNERS
from jiskin.kit import KIT, LIBRARY, Kit, KitError, open_kit

METALS = ("met1", "met2", "met3", "met4", "met5")
CORNER_NAMES = ("typ", "high", "low")

# Magic extract variants behind each signoff corner
RES_VARIANTS = {
    "typ": frozenset({"", "orig", "si"}),
    "high": frozenset({"hrhc", "hrlc"}),
    "low": frozenset({"lrhc", "lrlc"}),
}
CAP_VARIANTS = {
    "typ": frozenset({"", "orig", "si"}),
    "high": frozenset({"hrhc", "lrhc"}),
    "low": frozenset({"hrlc", "lrlc"}),
}

LEF_FILES = {"typ": "nom", "high": "max", "low": "min"}

# The characterisation corners name the nominal resistance corner "nom"
RES_OF_KIT_CORNER = {"nom": "typ", "high": "high", "low": "low"}

# Printed units per SI unit
UM = 1e6
MOHM = 1e3
MS = 1e-6
AF_PER_UM2 = 1e6
AF_PER_UM = 1e12


class StackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Source:
    path: Path
    line: int

    def __str__(self) -> str:
        return f"{self.path}:{self.line}"

    @property
    def short(self) -> str:
        return f"{self.path.name}:{self.line}"


@dataclass(frozen=True)
class Metal:
    name: str
    z: float  # bottom in m
    t: float  # thickness in m
    rsheet: dict[str, float]  # ohm/sq at tref per res corner
    tc1: float  # 1/K
    tref: float  # C
    sources: dict[str, Source]

    @property
    def top(self) -> float:
        return self.z + self.t

    def sheet(self, res: str, temp: float) -> float:
        """Sheet resistance in ohm/sq at res corner and temperature in C."""
        if res not in self.rsheet:
            raise StackError(f"{self.name} has no sheet resistance for res corner {res!r}")
        return self.rsheet[res] * (1.0 + self.tc1 * (temp - self.tref))

    def sigma(self, res: str, temp: float) -> float:
        """Conductivity in S/m."""
        return 1.0 / (self.sheet(res, temp) * self.t)


@dataclass(frozen=True)
class Overlap:
    signal: str
    plane: str
    cap: str
    area: float  # F/m2
    side: float  # F/m per edge
    sources: dict[str, Source]

    def per_length(self, width: float) -> float:
        return self.area * width + 2.0 * self.side


@dataclass(frozen=True)
class Stack:
    kit: Kit
    metals: dict[str, Metal]
    overlaps: dict[tuple[str, str, str], Overlap]

    def metal(self, name: str) -> Metal:
        if name not in self.metals:
            raise StackError(f"no metal {name!r} in the {self.kit.name} stack; known: {', '.join(self.metals)}")
        return self.metals[name]

    def overlap(self, signal: str, plane: str, cap: str) -> Overlap:
        key = (signal, plane, cap)
        if key not in self.overlaps:
            raise StackError(f"no capacitance of {signal} over {plane} at cap corner {cap!r}")
        return self.overlaps[key]

    def capacitance(self, signal: str, plane: str, width_m: float, cap: str) -> float:
        """C per unit length in F/m of a signal line of width_m over a plane."""
        if not width_m > 0.0:
            raise StackError(f"line width must be positive, not {width_m}")
        return self.overlap(signal, plane, cap).per_length(width_m)

    def height(self, signal: str, plane: str) -> float:
        """Dielectric height in m from the top of the plane to the bottom of the signal."""
        h = self.metal(signal).z - self.metal(plane).top
        if not h > 0.0:
            raise StackError(f"{signal} does not lie above {plane}")
        return h


# Magic tech file

MAGIC_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ALL_METAL = re.compile(r"allm([1-5])")
VARIANT = re.compile(r"\((\w*)\)")


def magic_path(kit: Kit) -> Path:
    return kit.top / "libs.tech" / "magic" / f"{kit.name}.tech"


def resistor_path(kit: Kit) -> Path:
    return kit.combined / "continuous" / "models_resistors.spice"


def _number(word: str, where: Source, what: str) -> float:
    if not MAGIC_NUMBER.fullmatch(word):
        raise StackError(f"{where}: {what} {word!r} is not a number")
    return float(word)


def _positive(word: str, where: Source, what: str) -> float:
    value = _number(word, where, what)
    if not value > 0.0:
        raise StackError(f"{where}: {what} {word} is not positive")
    return value


def _metal_of(types: str) -> str | None:
    for name in types.replace("(", "").replace(")", "").split(","):
        match = ALL_METAL.fullmatch(name)
        if match:
            return f"met{match.group(1)}"
    return None


def _plane_of(metal: str) -> str:
    return f"metal{metal[-1]}"


def _variant_names(text: str, where: Source) -> frozenset[str]:
    names = set()
    for item in text.split(","):
        match = VARIANT.fullmatch(item)
        if not match:
            raise StackError(f"{where}: cannot read variant {item!r}")
        names.add(match.group(1))
    return frozenset(names)


def _assign(table: dict, key: tuple, corners: dict, active: frozenset[str], value, where: Source, what: str):
    for corner, variants in corners.items():
        if not variants <= active:
            continue
        if key + (corner,) in table:
            first = table[key + (corner,)][1]
            raise StackError(f"{where}: {what} for corner {corner} is already given at line {first.line}")
        table[key + (corner,)] = (value, where)


def read_magic(path: Path) -> tuple[dict, dict, dict]:
    """Heights, sheet resistances and overlap capacitances of met1..met5 from extract style ngspice.

    Returns heights {metal: (z, t, source)}, sheets {(metal, res): (ohm/sq, source)} and
    overlaps {(signal, plane, cap): Overlap}, all in SI units.
    """
    if not path.is_file():
        raise StackError(f"Magic tech file missing: {path}")
    heights, sheets, areas, sides = {}, {}, {}, {}
    inside = found = False
    style, every, active = None, frozenset(), frozenset()

    for number, text in enumerate(path.read_text().splitlines(), start=1):
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        where = Source(path, number)
        keyword = words[0]

        # style and variant blocks
        if keyword == "style":
            style = words[1] if len(words) > 1 else None
            declared = words[2:3] == ["variants"]
            every = _variant_names("".join(words[3:]), where) if declared else frozenset({""})
            active = every
            found = found or style == "ngspice"
            continue
        if style != "ngspice":
            continue
        if keyword == "variants":
            listed = "".join(words[1:])
            active = every if listed == "*" else _variant_names(listed, where)
            if not active <= every:
                raise StackError(f"{where}: variants {sorted(active - every)} are not declared by style {style}")

        # heights
        elif keyword == "height" and len(words) > 1 and _metal_of(words[1]):
            metal = _metal_of(words[1])
            if len(words) != 4:
                raise StackError(f"{where}: height line of {metal} needs type, z and t: {text.strip()!r}")
            z = _number(words[2], where, f"{metal} height")
            t = _positive(words[3], where, f"{metal} thickness")
            if metal in heights:
                raise StackError(f"{where}: height of {metal} is already given at line {heights[metal][2].line}")
            heights[metal] = (z / UM, t / UM, where)

        # sheet resistance
        elif keyword == "resist" and len(words) > 1 and _metal_of(words[1].partition("/")[0]):
            types, _, plane = words[1].partition("/")
            metal = _metal_of(types)
            if len(words) != 3 or plane != _plane_of(metal):
                raise StackError(f"{where}: resist line of {metal} needs {types}/{_plane_of(metal)} and one value: "
                                 f"{text.strip()!r}")
            value = _positive(words[2], where, f"{metal} sheet resistance")
            _assign(sheets, (metal,), RES_VARIANTS, active, value / MOHM, where, f"resist of {metal}")

        # overlap capacitance, signal above plane only
        elif keyword in ("defaultoverlap", "defaultsideoverlap") and len(words) > 1 and _metal_of(words[1]):
            signal = _metal_of(words[1])
            if len(words) != 6:
                raise StackError(f"{where}: {keyword} line of {signal} needs two type and plane pairs and one value: "
                                 f"{text.strip()!r}")
            plane = _metal_of(words[3])
            if plane is None or METALS.index(plane) >= METALS.index(signal):
                continue
            if words[2] != _plane_of(signal) or words[4] != _plane_of(plane):
                raise StackError(f"{where}: {keyword} line names planes {words[2]} and {words[4]} "
                                 f"for {signal} over {plane}")
            value = _positive(words[5], where, f"{keyword} of {signal} over {plane}")
            table, value = (areas, value / AF_PER_UM2) if keyword == "defaultoverlap" else (sides, value / AF_PER_UM)
            _assign(table, (signal, plane), CAP_VARIANTS, active, value, where, f"{keyword} of {signal} over {plane}")

    # completeness
    if not found:
        raise StackError(f"{path}: no extract style ngspice")
    for metal in METALS:
        if metal not in heights:
            raise StackError(f"{path}: no height line for {metal} in extract style ngspice")
        for res in CORNER_NAMES:
            if (metal, res) not in sheets:
                raise StackError(f"{path}: no resist line for {metal} at res corner {res}")
    overlaps = {}
    for signal in METALS:
        for plane in METALS[: METALS.index(signal)]:
            for cap in CORNER_NAMES:
                key = (signal, plane, cap)
                for table, keyword in ((areas, "defaultoverlap"), (sides, "defaultsideoverlap")):
                    if key not in table:
                        raise StackError(f"{path}: no {keyword} line for {signal} over {plane} at cap corner {cap}")
                (area, area_source), (side, side_source) = areas[key], sides[key]
                overlaps[key] = Overlap(signal, plane, cap, area, side, {"area": area_source, "side": side_source})
    return heights, sheets, overlaps


# Generic metal resistor models

TC1 = re.compile(r"\.param\s+tc1sky130_fd_pr__res_generic_m([1-5])\s*=\s*(\S*)\s*", re.IGNORECASE)
MODEL = re.compile(r"\.model\s+sky130_fd_pr__res_generic_m([1-5])\s+r\s", re.IGNORECASE)
TREF = re.compile(r"\btref\s*=\s*(\S*)", re.IGNORECASE)


def read_temperature_coefficients(path: Path) -> dict[str, tuple[float, Source, float, Source]]:
    """tc1 in 1/K and tref in C of each metal's generic resistor model."""
    if not path.is_file():
        raise StackError(f"resistor models missing: {path}")
    tc1s, trefs = {}, {}
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        stripped = text.strip()
        where = Source(path, number)
        if stripped.lower().startswith(".param") and "tc1sky130_fd_pr__res_generic_m" in stripped.lower():
            match = TC1.fullmatch(stripped)
            if not match:
                raise StackError(f"{where}: cannot read the tc1 parameter line {stripped!r}")
            metal = f"met{match.group(1)}"
            tc1s[metal] = (_number(match.group(2), where, f"tc1 of {metal}"), where)
        elif MODEL.match(stripped):
            metal = f"met{MODEL.match(stripped).group(1)}"
            match = TREF.search(stripped)
            if not match:
                raise StackError(f"{where}: model line of {metal} has no tref")
            trefs[metal] = (_number(match.group(1), where, f"tref of {metal}"), where)
    for metal in METALS:
        if metal not in tc1s:
            raise StackError(f"{path}: no tc1 parameter for the generic resistor of {metal}")
        if metal not in trefs:
            raise StackError(f"{path}: no model line for the generic resistor of {metal}")
    return {metal: tc1s[metal] + trefs[metal] for metal in METALS}


def read_stack(kit_name: str = KIT, pdk_root: str | None = None) -> Stack:
    kit = open_kit(kit_name, pdk_root)
    heights, sheets, overlaps = read_magic(magic_path(kit))
    coefficients = read_temperature_coefficients(resistor_path(kit))

    metals = {}
    for name in METALS:
        z, t, height_source = heights[name]
        tc1, tc1_source, tref, tref_source = coefficients[name]
        sources = {"z": height_source, "t": height_source, "tc1": tc1_source, "tref": tref_source}
        sources.update({f"rsheet.{res}": sheets[(name, res)][1] for res in CORNER_NAMES})
        # The tech file states no temperature for its resist values, so we take them at the tref of the
        # kit's generic metal resistor models.
        rsheet = {res: sheets[(name, res)][0] for res in CORNER_NAMES}
        metals[name] = Metal(name, z, t, rsheet, tc1, tref, sources)
    return Stack(kit, metals, overlaps)


# Tech LEF
# This reader shares no parsing code with the Magic one, so that a fault in either shows up in
# the cross-check instead of hiding in both.

LEF_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass(frozen=True)
class LefLayer:
    name: str
    thickness: float  # m
    rpersq: float  # ohm/sq
    sources: dict[str, Source]


@dataclass(frozen=True)
class Lef:
    path: Path
    res: str
    layers: dict[str, LefLayer]

    def layer(self, name: str) -> LefLayer:
        if name not in self.layers:
            raise StackError(f"no layer {name!r} read from {self.path}")
        return self.layers[name]


def lef_path(kit: Kit, res: str) -> Path:
    if res not in LEF_FILES:
        raise StackError(f"unknown res corner {res!r}; known: {', '.join(LEF_FILES)}")
    return kit.top / "libs.ref" / LIBRARY / "techlef" / f"{LIBRARY}__{LEF_FILES[res]}.tlef"


def _lef_value(tokens: list[str], keywords: int, where: Source, text: str) -> float:
    if len(tokens) != keywords + 2 or tokens[-1] != ";" or not LEF_NUMBER.fullmatch(tokens[keywords]):
        raise StackError(f"{where}: cannot read {' '.join(tokens[:keywords])} line {text.strip()!r}")
    value = float(tokens[keywords])
    if not value > 0.0:
        raise StackError(f"{where}: {' '.join(tokens[:keywords])} {tokens[keywords]} is not positive")
    return value


def read_lef(kit: Kit, res: str) -> Lef:
    """THICKNESS and RESISTANCE RPERSQ of met1..met5 from the tech LEF of one res corner."""
    path = lef_path(kit, res)
    if not path.is_file():
        raise StackError(f"tech LEF missing: {path}")
    layers, values, layer = {}, {}, None

    for number, text in enumerate(path.read_text().splitlines(), start=1):
        tokens = text.split("#", 1)[0].split()
        where = Source(path, number)

        # LAYER blocks of the routing metals, not the LAYER references inside VIA blocks
        if len(tokens) == 2 and tokens[0] == "LAYER":
            layer = tokens[1] if tokens[1] in METALS else None
            values = {}
        elif layer is None:
            continue
        elif tokens == ["END", layer]:
            for keyword in ("THICKNESS", "RESISTANCE RPERSQ"):
                if keyword not in values:
                    raise StackError(f"{where}: LAYER {layer} ends without {keyword}")
            if layer in layers:
                raise StackError(f"{where}: LAYER {layer} is defined twice")
            (thickness, thickness_source), (rpersq, rpersq_source) = values["THICKNESS"], values["RESISTANCE RPERSQ"]
            layers[layer] = LefLayer(layer, thickness / UM, rpersq,
                                     {"thickness": thickness_source, "rpersq": rpersq_source})
            layer = None

        # values of the open layer
        elif tokens[:1] == ["THICKNESS"] or tokens[:2] == ["RESISTANCE", "RPERSQ"]:
            keyword = " ".join(tokens[:1] if tokens[0] == "THICKNESS" else tokens[:2])
            if keyword in values:
                raise StackError(f"{where}: {keyword} of {layer} is already given at line {values[keyword][1].line}")
            values[keyword] = (_lef_value(tokens, len(keyword.split()), where, text), where)

    missing = [metal for metal in METALS if metal not in layers]
    if missing:
        raise StackError(f"{path}: no LAYER block for {', '.join(missing)}")
    return Lef(path, res, layers)


# Cross-check

@dataclass(frozen=True)
class Row:
    metal: str
    quantity: str
    magic: float
    magic_source: Source
    lef: float
    lef_source: Source

    @property
    def disagreement_pct(self) -> float:
        return 100.0 * abs(self.magic - self.lef) / min(self.magic, self.lef)


PRINTED = {"thickness": ("um", UM, ".3f"), "rsheet": ("ohm/sq", 1.0, ".4f")}


def cross_check(stack: Stack, lef: Lef, res: str) -> list[Row]:
    """Thickness and sheet resistance of each metal, Magic against the tech LEF of the same res corner."""
    if lef.res != res:
        raise StackError(f"the tech LEF of res corner {lef.res} cannot check res corner {res}")
    rows = []
    for name in METALS:
        metal, layer = stack.metal(name), lef.layer(name)
        rows.append(Row(name, "thickness", metal.t, metal.sources["t"], layer.thickness, layer.sources["thickness"]))
        rows.append(Row(name, "rsheet", metal.rsheet[res], metal.sources[f"rsheet.{res}"],
                        layer.rpersq, layer.sources["rpersq"]))
    return rows


def worst(rows: list[Row]) -> Row:
    if not rows:
        raise StackError("no cross-check rows to judge")
    return max(rows, key=lambda row: row.disagreement_pct)


def _label(row: Row) -> str:
    unit, scale, form = PRINTED[row.quantity]
    return (f"{row.metal} {row.quantity}: magic {row.magic * scale:{form}} {unit} ({row.magic_source.short}), "
            f"lef {row.lef * scale:{form}} {unit} ({row.lef_source.short})")


def bench_lines(stack: Stack, lef_by_res: dict[str, Lef], res: str) -> str:
    """What the signoff bench prints, one judged figure for every metal and quantity."""
    if res not in lef_by_res:
        raise StackError(f"no tech LEF read for res corner {res!r}")
    lef = lef_by_res[res]
    rows = cross_check(stack, lef, res)
    lines = [f"# res corner {res}: {magic_path(stack.kit).name} against {lef.path.name}"]
    for row in rows:
        lines.append(f"# {_label(row)}")
        lines.append(f"disagreement_pct = {row.disagreement_pct:.3f}")
    top = worst(rows)
    lines.append(f"# worst {top.metal} {top.quantity} at {top.disagreement_pct:.3f} %")
    return "\n".join(lines) + "\n"


# Report

def pvt_corners() -> list[tuple[str, str, float]]:
    """Name, res corner and temperature in C of each characterisation corner."""
    return [(corner.name, RES_OF_KIT_CORNER[corner.res], corner.temp) for corner in CORNERS.values()]


def _sourced(value: float, source: Source) -> dict:
    return {"value": value, "file": str(source.path), "line": source.line}


def _metal_record(metal: Metal) -> dict:
    derived = [metal.sources[key] for key in ("t", "tc1", "tref")]
    sigma = {}
    for name, res, temp in pvt_corners():
        sources = [metal.sources[f"rsheet.{res}"]] + derived
        sigma[name] = {
            "res": res,
            "temp_c": temp,
            "value": metal.sigma(res, temp),
            "from": [{"file": str(source.path), "line": source.line} for source in sources],
        }
    return {
        "z_m": _sourced(metal.z, metal.sources["z"]),
        "t_m": _sourced(metal.t, metal.sources["t"]),
        "rsheet_ohm_per_sq_at_tref": {res: _sourced(metal.rsheet[res], metal.sources[f"rsheet.{res}"])
                                      for res in CORNER_NAMES},
        "tc1_per_k": _sourced(metal.tc1, metal.sources["tc1"]),
        "tref_c": _sourced(metal.tref, metal.sources["tref"]),
        "sigma_s_per_m": sigma,
    }


def _overlap_record(stack: Stack, overlap: Overlap) -> dict:
    return {
        "signal": overlap.signal,
        "plane": overlap.plane,
        "cap": overlap.cap,
        "height_m": stack.height(overlap.signal, overlap.plane),
        "area_f_per_m2": _sourced(overlap.area, overlap.sources["area"]),
        "side_f_per_m": _sourced(overlap.side, overlap.sources["side"]),
    }


def _table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def _text_report(stack: Stack) -> str:
    corners = pvt_corners()
    lines = [
        f"# Metal stack of {stack.kit.name}",
        "",
        f"Heights, thicknesses, sheet resistances and overlap capacitances come from extract style ngspice of",
        f"{magic_path(stack.kit)}. tc1 and tref come from the generic metal resistor models in",
        f"{resistor_path(stack.kit)}. We take each sheet resistance at tref and scale it by tc1.",
        "",
    ]

    # values per metal
    header = ["metal", "z um", "t um"] + [f"R {res} ohm/sq" for res in CORNER_NAMES]
    header += ["tc1 1/K", "tref C"] + [f"sigma {name} MS/m" for name, _, _ in corners]
    rows = [header]
    for metal in stack.metals.values():
        row = [metal.name, f"{metal.z * UM:.4f}", f"{metal.t * UM:.3f}"]
        row += [f"{metal.rsheet[res]:.4f}" for res in CORNER_NAMES]
        row += [f"{metal.tc1:.3e}", f"{metal.tref:g}"]
        row += [f"{metal.sigma(res, temp) * MS:.2f}" for _, res, temp in corners]
        rows.append(row)
    lines += _table(rows)
    lines.append("")
    lines += [f"sigma {name} is taken at res corner {res} and {temp:g} C." for name, res, temp in corners]
    lines.append("")

    # sources per metal
    lines.append("## Sources")
    lines.append("")
    keys = ["z"] + [f"rsheet.{res}" for res in CORNER_NAMES] + ["tc1", "tref"]
    rows = [["metal", "z and t"] + [f"R {res}" for res in CORNER_NAMES] + ["tc1", "tref"]]
    for metal in stack.metals.values():
        rows.append([metal.name] + [metal.sources[key].short for key in keys])
    lines += _table(rows)
    lines.append("")

    # overlap capacitance
    lines.append("## Signal over plane")
    lines.append("")
    lines.append("C per unit length is the area term times the width plus two edge terms.")
    lines.append("")
    rows = [["signal", "plane", "cap", "h um", "area aF/um2", "edge aF/um", "area source", "edge source"]]
    for overlap in stack.overlaps.values():
        rows.append([
            overlap.signal, overlap.plane, overlap.cap,
            f"{stack.height(overlap.signal, overlap.plane) * UM:.4f}",
            f"{overlap.area * AF_PER_UM2:.2f}", f"{overlap.side * AF_PER_UM:.2f}",
            overlap.sources["area"].short, overlap.sources["side"].short,
        ])
    lines += _table(rows)
    return "\n".join(lines) + "\n"


def write_report(stack: Stack, folder: Path) -> list[Path]:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = {
        "kit": stack.kit.name,
        "units": "SI: m, ohm/sq, 1/K, C, S/m, F/m2 and F/m",
        "metals": {name: _metal_record(metal) for name, metal in stack.metals.items()},
        "overlaps": [_overlap_record(stack, overlap) for overlap in stack.overlaps.values()],
    }
    json_path = folder / f"{stack.kit.name}.json"
    json_path.write_text(json.dumps(record, indent=2) + "\n")
    text_path = folder / f"{stack.kit.name}.txt"
    text_path.write_text(_text_report(stack))
    return [json_path, text_path]


# Commands

def run(out_folder) -> int:
    """jiskin stack: write the stack report and print the worst cross-check row per res corner."""
    try:
        stack = read_stack()
        paths = write_report(stack, Path(out_folder))
        checks = {res: worst(cross_check(stack, read_lef(stack.kit, res), res)) for res in CORNER_NAMES}
    except (KitError, StackError) as error:
        print(f"jiskin stack: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    for res, row in checks.items():
        print(f"res {res}: worst {_label(row)}, {row.disagreement_pct:.3f} %")
    return 0


def bench() -> int:
    """jiskin stack --bench: the signoff bench of spec row stack, at the res corner in SIGNOFF_RES."""
    res = os.environ.get("SIGNOFF_RES")
    if res not in CORNER_NAMES:
        told = "not set" if res is None else f"{res!r}"
        print(f"jiskin stack --bench: SIGNOFF_RES is {told}; expected one of {', '.join(CORNER_NAMES)}",
              file=sys.stderr)
        return 1
    try:
        stack = read_stack()
        text = bench_lines(stack, {res: read_lef(stack.kit, res)}, res)
    except (KitError, StackError) as error:
        print(f"jiskin stack --bench: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0
