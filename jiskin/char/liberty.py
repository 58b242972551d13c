from dataclasses import dataclass

import numpy as np

from jiskin.char.capacitance import PinCapacitance
from jiskin.char.cells import Cell
from jiskin.char.timing import ArcTables
from jiskin.common.corners import Corner

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


@dataclass
class CellResult:
    cell: Cell
    area: float
    pins: dict
    arcs: list
    leakage: object
    energy: list


def number(value: float) -> str:
    return f"{value:.7g}"


def index(values, scale: float) -> str:
    return ", ".join(number(value * scale) for value in values)


def template_name(slews, loads) -> str:
    return f"del_1_{len(slews)}_{len(loads)}"


def power_template_name(slews, loads) -> str:
    return f"power_outputs_{len(slews)}_{len(loads)}"


def table(kind: str, template: str, slews, loads, values: np.ndarray, pad: str, scale: float = NS) -> list[str]:
    rows = [", ".join(number(value * scale) for value in row) for row in values]
    lines = [f'{pad}{kind} ("{template}") {{']
    lines.append(f'{pad}    index_1 ("{index(slews, NS)}");')
    lines.append(f'{pad}    index_2 ("{index(loads, PF)}");')
    body = ", \\\n".join(f'{pad}        "{row}"' for row in rows)
    lines.append(f"{pad}    values ( \\\n{body});")
    lines.append(f"{pad}}}")
    return lines


def timing_group(tables: ArcTables, template: str, pad: str) -> list[str]:
    lines = [f"{pad}timing () {{"]
    inner = pad + "    "
    lines.append(f'{inner}related_pin : "{tables.arc.related}";')
    lines.append(f"{inner}timing_sense : {tables.arc.sense};")
    lines.append(f"{inner}timing_type : combinational;")
    for kind, values in (
        ("cell_rise", tables.delay["rise"]),
        ("rise_transition", tables.slew["rise"]),
        ("cell_fall", tables.delay["fall"]),
        ("fall_transition", tables.slew["fall"]),
    ):
        lines += table(kind, template, tables.slews, tables.loads, values, inner)
    lines.append(f"{pad}}}")
    return lines


def power_group(tables: ArcTables, energy: dict, template: str, pad: str) -> list[str]:
    lines = [f"{pad}internal_power () {{", f'{pad}    related_pin : "{tables.arc.related}";']
    for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
        lines += table(kind, template, tables.slews, tables.loads, energy[edge], pad + "    ", scale=PJ)
    lines.append(f"{pad}}}")
    return lines


def pg_pins(pad: str) -> list[str]:
    lines = []
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        lines.append(f'{pad}pg_pin ("{name}") {{')
        lines.append(f"{pad}    pg_type : {kind};")
        lines.append(f'{pad}    voltage_name : "{name}";')
        if kind in ("nwell", "pwell"):
            lines.append(f"{pad}    physical_connection : device_layer;")
        lines.append(f"{pad}}}")
    return lines


def cell_group(result: CellResult, slews, loads) -> list[str]:
    cell = result.cell
    template = template_name(slews, loads)
    pad = "    "
    lines = [f'{pad}cell ("{cell.name}") {{', f"{pad}    area : {number(result.area)};"]
    lines.append(f"{pad}    cell_leakage_power : {number(result.leakage.mean * NW)};")
    for state, value in result.leakage.by_state.items():
        lines += [
            f"{pad}    leakage_power () {{",
            f'{pad}        when : "{state}";',
            f"{pad}        value : {number(value * NW)};",
            f"{pad}    }}",
        ]
    lines += pg_pins(pad + "    ")
    for name in cell.inputs:
        measured: PinCapacitance = result.pins[name]
        lines += [
            f'{pad}    pin ("{name}") {{',
            f"{pad}        direction : input;",
            f"{pad}        capacitance : {number(measured.mean * PF)};",
            f"{pad}        rise_capacitance : {number(measured.rise * PF)};",
            f"{pad}        fall_capacitance : {number(measured.fall * PF)};",
            f"{pad}        max_transition : {number(slews[-1] * NS)};",
            f'{pad}        related_power_pin : "VPWR";',
            f'{pad}        related_ground_pin : "VGND";',
            f"{pad}    }}",
        ]
    lines += [
        f'{pad}    pin ("{cell.output}") {{',
        f"{pad}        direction : output;",
        f'{pad}        function : "{cell.function}";',
        f"{pad}        max_capacitance : {number(loads[-1] * PF)};",
        f"{pad}        max_transition : {number(slews[-1] * NS)};",
        f'{pad}        related_power_pin : "VPWR";',
        f'{pad}        related_ground_pin : "VGND";',
    ]
    for tables, energy in zip(result.arcs, result.energy):
        lines += power_group(tables, energy, power_template_name(slews, loads), pad + "        ")
    for tables in result.arcs:
        lines += timing_group(tables, template, pad + "        ")
    lines += [f"{pad}    }}", f"{pad}}}"]
    return lines


def library(corner: Corner, results: list[CellResult], slews, loads, generator: str) -> str:
    template = template_name(slews, loads)
    pct = number
    lines = [
        f"/* Generated by {generator} from ngspice runs of the kit's extracted cell netlists.",
        "   Regenerate it; do not edit it by hand. */",
        f'library ("jiskin_{corner.name}") {{',
        '    technology ("cmos");',
        "    delay_model : table_lookup;",
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        "    capacitive_load_unit (1, pf);",
        f"    nom_process : 1;",
        f"    nom_temperature : {number(corner.temp)};",
        f"    nom_voltage : {number(corner.vdd)};",
        f'    operating_conditions ("{corner.kit_table}") {{',
        "        process : 1;",
        f"        temperature : {number(corner.temp)};",
        f"        voltage : {number(corner.vdd)};",
        "    }",
        f'    default_operating_conditions : "{corner.kit_table}";',
        f'    voltage_map ("VPWR", {number(corner.vdd)});',
        f'    voltage_map ("VPB", {number(corner.vdd)});',
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        f"    input_threshold_pct_rise : {pct(50)};",
        f"    input_threshold_pct_fall : {pct(50)};",
        f"    output_threshold_pct_rise : {pct(50)};",
        f"    output_threshold_pct_fall : {pct(50)};",
        f"    slew_lower_threshold_pct_rise : {pct(20)};",
        f"    slew_lower_threshold_pct_fall : {pct(20)};",
        f"    slew_upper_threshold_pct_rise : {pct(80)};",
        f"    slew_upper_threshold_pct_fall : {pct(80)};",
        "    slew_derate_from_library : 1;",
        f'    lu_table_template ("{template}") {{',
        "        variable_1 : input_net_transition;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{index(slews, NS)}");',
        f'        index_2 ("{index(loads, PF)}");',
        "    }",
        f'    power_lut_template ("{power_template_name(slews, loads)}") {{',
        "        variable_1 : input_transition_time;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{index(slews, NS)}");',
        f'        index_2 ("{index(loads, PF)}");',
        "    }",
    ]
    for result in results:
        lines += cell_group(result, slews, loads)
    lines.append("}")
    return "\n".join(lines) + "\n"
