import re
from pathlib import Path

import pytest

from jiskin.common import deck, ngspice

CASES = Path(__file__).parent / "cases"
POINT = CASES / "inv_2_point.sp"
PULL = CASES / "inv_2_pull.sp"
DEMO = CASES / "demo_tables.lib"

CELL = "sky130_fd_sc_hd__inv_2"
FIELDS = ("cell_rise", "cell_fall", "low", "high")

# grid point of the kit's tt table, in its ns and pF
KIT_SLEW = 0.01
KIT_LOAD = 0.3314310

SLEW = KIT_SLEW * 1e-9
LOAD = KIT_LOAD * 1e-12
RELTOL = 1e-5
T_RISE = 0.2e-9
T_FALL = 4e-9
STOP = 14e-9
# Halving this step to 1 ps moved cell_rise by 0.002% and cell_fall by 0.005%.
MAX_STEP = 2e-12


class LibertyError(RuntimeError):
    pass


HEADER = re.compile(r'(\w+)\s*\(\s*"?([^"()]*?)"?\s*\)\s*\{')


def closing(text: str, start: int) -> int:
    depth = 0
    quoted = False
    for index in range(start, len(text)):
        char = text[index]
        if char == '"':
            quoted = not quoted
        elif quoted:
            continue
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
    raise LibertyError(f"no closing brace for the group opened at offset {start}")


def named(text: str, kind: str, name: str) -> str | None:
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if match is None:
        return None
    return text[match.end():closing(text, match.end() - 1)]


def split(body: str) -> tuple[str, list]:
    """The group's own statements, and (kind, name, body) of each group directly inside it."""
    own = []
    inner = []
    index = 0
    while match := HEADER.search(body, index):
        end = closing(body, match.end() - 1)
        own.append(body[index:match.start()])
        inner.append((match.group(1), match.group(2), body[match.end():end]))
        index = end + 1
    own.append(body[index:])
    return "".join(own), inner


def attribute(body: str, name: str) -> str | None:
    match = re.search(rf'\b{name}\s*:\s*"?([^";]*?)"?\s*;', split(body)[0])
    return match.group(1) if match else None


def numbers(table: str, name: str) -> list:
    match = re.search(rf'\b{name}\s*\((.*?)\)\s*;', table, re.S)
    if match is None:
        raise LibertyError(f"table has no {name}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    return [[float(word) for word in row.split(",")] for row in rows]


def table_value(text: str, cell: str, pin: str, related: str, table: str, slew: float, load: float) -> float:
    """One entry of a timing table, at a slew and load that must be on its index."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    body = named(text, "cell", cell)
    if body is None:
        raise LibertyError(f"no cell {cell}")

    pins = [inner for kind, name, inner in split(body)[1] if kind == "pin" and name == pin]
    if not pins:
        raise LibertyError(f"{cell} has no pin {pin}")
    arcs = [
        inner for kind, _, inner in split(pins[0])[1]
        if kind == "timing" and attribute(inner, "related_pin") == related
    ]
    if len(arcs) != 1:
        raise LibertyError(f"{cell} pin {pin} has {len(arcs)} timing groups with related_pin {related}, not one")
    tables = [(name, inner) for kind, name, inner in split(arcs[0])[1] if kind == table]
    if not tables:
        raise LibertyError(f"{cell} {related} to {pin} has no {table}")
    template, entries = tables[0]

    axes = named(text, "lu_table_template", template) or ""
    if (attribute(axes, "variable_1"), attribute(axes, "variable_2")) != (
        "input_net_transition", "total_output_net_capacitance"
    ):
        raise LibertyError(f"{cell} {table} template {template} does not give input slew by row and load by column")

    slews = numbers(entries, "index_1")[0]
    loads = numbers(entries, "index_2")[0]
    values = numbers(entries, "values")
    if [len(row) for row in values] != [len(loads)] * len(slews):
        raise LibertyError(f"{cell} {table} values do not fill {len(slews)} by {len(loads)}")
    if slew not in slews:
        raise LibertyError(f"{cell} {table}: slew {slew} is not on index_1 {slews}")
    if load not in loads:
        raise LibertyError(f"{cell} {table}: load {load} is not on index_2 {loads}")
    return values[slews.index(slew)][loads.index(load)]


def test_reader_takes_rows_by_slew_and_columns_by_load():
    text = DEMO.read_text()
    assert table_value(text, "demo_inv", "Y", "A", "cell_rise", 0.2, 0.001) == 2.1
    assert table_value(text, "demo_inv", "Y", "A", "cell_rise", 0.01, 0.004) == 1.3


@pytest.mark.parametrize("cell, pin, related, table, slew, load, message", [
    ("demo_nor", "Y", "A", "cell_rise", 0.01, 0.001, "no cell demo_nor"),
    ("demo_inv", "Z", "A", "cell_rise", 0.01, 0.001, "has no pin Z"),
    ("demo_nand", "Y", "A", "cell_rise", 0.01, 0.001, "0 timing groups with related_pin A"),
    ("demo_inv", "Y", "A", "cell_fall", 0.01, 0.001, "has no cell_fall"),
    ("demo_inv", "Y", "A", "cell_rise", 0.02, 0.001, "slew 0.02 is not on index_1"),
    ("demo_inv", "Y", "A", "cell_rise", 0.01, 0.003, "load 0.003 is not on index_2"),
    ("demo_buf", "X", "A", "cell_rise", 0.01, 0.001, "does not give input slew by row"),
])
def test_reader_fails_on_what_is_not_there(cell, pin, related, table, slew, load, message):
    with pytest.raises(LibertyError, match=message):
        table_value(DEMO.read_text(), cell, pin, related, table, slew, load)


@pytest.fixture(scope="module")
def kit_delays(kit, tt):
    text = kit.cell_liberty(tt.kit_table).read_text()
    return {
        edge: table_value(text, CELL, "Y", "A", f"cell_{edge}", KIT_SLEW, KIT_LOAD) * 1e-9
        for edge in ("rise", "fall")
    }


@pytest.fixture
def netlists(kit, inv_netlist):
    # The kit netlist's w=650000u reads as 0.65, the microns that the combined models take, as the
    # extracted w=0.65 does.
    return {"schematic": kit.cell_spice, "extracted": inv_netlist}


def simulate(folder: Path, tt, models, source: str, netlist: Path, max_step: float = MAX_STEP) -> dict:
    ramp = SLEW / 0.6
    text = deck.DeckTemplate(POINT.read_text()).substitute(
        corner=tt.name, source=source, models=deck.model_lines(models), netlist=netlist.resolve(),
        temp=tt.temp, reltol=RELTOL, vdd=deck.number(tt.vdd), mid=deck.number(0.5 * tt.vdd),
        t_rise=deck.number(T_RISE), rise_end=deck.number(T_RISE + ramp),
        t_fall=deck.number(T_FALL), fall_end=deck.number(T_FALL + ramp),
        load=deck.number(LOAD), max_step=deck.number(max_step), stop=deck.number(STOP),
    )
    run = folder / f"{source}_{max_step:.0e}"
    values = ngspice.records(ngspice.run(text, run), "point", FIELDS, str(run)).get((source,))
    if values is None:
        raise ngspice.SimulationError(f"{run}: no @point record for {source}")
    if values["low"] > 0.01 * tt.vdd or values["high"] < 0.99 * tt.vdd:
        raise ngspice.SimulationError(f"{run}: output not settled, low {values['low']:.4f} V, high {values['high']:.4f} V")
    return {"rise": values["cell_rise"], "fall": values["cell_fall"]}


def test_halving_the_step_moves_no_delay(tmp_path, tt, tt_models, netlists):
    coarse = simulate(tmp_path, tt, tt_models, "schematic", netlists["schematic"])
    fine = simulate(tmp_path, tt, tt_models, "schematic", netlists["schematic"], MAX_STEP / 2)
    for edge in ("rise", "fall"):
        assert fine[edge] == pytest.approx(coarse[edge], rel=1e-3)


# Measured against the kit's 1.0436 ns rise and 0.5455 ns fall:
#   schematic  rise 1.2364 ns (+18.5%)  fall 0.5419 ns (-0.67%)
#   extracted  rise 1.2403 ns (+18.8%)  fall 0.5435 ns (-0.36%)
@pytest.mark.parametrize("source", ["schematic", "extracted"])
def test_rise_slower_than_the_kit_while_fall_agrees(tmp_path, tt, tt_models, netlists, kit_delays, source):
    delays = simulate(tmp_path, tt, tt_models, source, netlists[source])

    assert delays["rise"] > delays["fall"]
    assert delays["rise"] > 1.10 * kit_delays["rise"]
    assert delays["fall"] == pytest.approx(kit_delays["fall"], rel=0.03)


def test_extraction_leaves_the_rise_delay_alone(tmp_path, tt, tt_models, netlists):
    schematic = simulate(tmp_path, tt, tt_models, "schematic", netlists["schematic"])
    extracted = simulate(tmp_path, tt, tt_models, "extracted", netlists["extracted"])

    # measured 0.31% apart
    assert extracted["rise"] == pytest.approx(schematic["rise"], rel=0.01)


def test_fall_delay_by_hand(tmp_path, tt, tt_models, netlists):
    text = deck.DeckTemplate(PULL.read_text()).substitute(
        corner=tt.name, source="schematic", models=deck.model_lines(tt_models),
        netlist=netlists["schematic"].resolve(), temp=tt.temp, reltol=RELTOL,
        vdd=deck.number(tt.vdd), mid=deck.number(0.5 * tt.vdd), spacing=deck.number(0.25 * tt.vdd),
    )
    run = tmp_path / "pull"
    current = ngspice.records(ngspice.run(text, run), "pull", ("middle", "between", "top"), str(run))[("schematic",)]
    delays = simulate(tmp_path, tt, tt_models, "schematic", netlists["schematic"])

    # Discharge the load from VDD to VDD/2 through the pull-down current measured with Y held, by
    # Simpson's rule on 1/I. It leaves out the cell's own output capacitance and the input ramp,
    # which put it 1.8% under the transient.
    estimate = LOAD * (0.5 * tt.vdd) / 6 * (
        1 / current["middle"] + 4 / current["between"] + 1 / current["top"]
    )
    assert delays["fall"] == pytest.approx(estimate, rel=0.05)
