import json
import math
import re

import numpy as np
import pytest

from conftest import CASES, FIXTURES, ROOT
from jiskin.char.cells import Arc, cell
from jiskin.char.netlist import NetlistError
from jiskin.common import deck, ngspice
from jiskin.common.measure import Timing
from jiskin.common.table import Table, TableError
from jiskin.driver import model as driver, thevenin
from jiskin.driver.model import Control, Density, DriverError, EdgeModel, Model, Recorded
from jiskin.driver.playback import FLOOR, SHARE, Playback, worst

PS = 1e-12
FF = 1e-15
INV = cell("inv_2")
CLKBUF = cell("clkbuf_4")
LIBERTY = ROOT / "lib" / "jiskin_tt.lib"

# Fine grid of the tt supply, and the rows and columns of the table before any refinement
AXIS = driver.fine_axis(1.8)
COARSE = list(range(0, len(AXIS), driver.START_STRIDE))


# Control node

def test_inv_2_output_is_switched_by_pin_a(inv_netlist):
    transistors = driver.devices(inv_netlist, INV.name)
    assert driver.control_node(transistors, INV.output, INV.inputs) == Control("A", pin=True)


def test_clkbuf_4_output_is_switched_by_its_internal_node():
    transistors = driver.devices(FIXTURES / f"{CLKBUF.name}.spice", CLKBUF.name)
    assert driver.control_node(transistors, CLKBUF.output, CLKBUF.inputs) == Control("a_27_47", pin=False)


def test_output_driven_from_two_gates_fails():
    transistors = driver.devices(CASES / "nand2_stage.spice", "nand2_stage")
    with pytest.raises(DriverError, match="driven from gates A, B"):
        driver.control_node(transistors, "Y", ("A", "B"))


@pytest.mark.parametrize("card", ["X0 Y A VPWR", "X0 Y A VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"],
                         ids=["three nodes", "three nodes and parameters"])
def test_transistor_card_without_all_its_nodes_fails(tmp_path, card):
    netlist = tmp_path / "short.spice"
    netlist.write_text(f".subckt short A VGND VNB VPB VPWR Y\n{card}\n.ends short\n")
    with pytest.raises(NetlistError, match="lacks drain, gate, source, body or model"):
        driver.devices(netlist, "short")


def test_subcircuit_without_its_ends_fails(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text("\n".join(FIXTURES.joinpath(f"{INV.name}.spice").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(NetlistError, match="no whole .subckt"):
        driver.devices(netlist, INV.name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        driver.devices(tmp_path / "absent.spice", INV.name)


# Reading the DC sweep

SMALL_AXIS = np.array([0.0, 0.9, 1.8])


def small_current(control, output):
    return 1e-4 * (2.0 * control - output)


def sweep_lines():
    """wrdata rows of a 3 by 3 sweep, output inner, with a current that tells the two axes apart."""
    return [f" {output:.9e}  {small_current(control, output):.9e}" for control in SMALL_AXIS for output in SMALL_AXIS]


def write_sweep(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_reads_rows_by_control_and_columns_by_output(tmp_path):
    currents = driver.read_sweep(write_sweep(tmp_path / "sweep.txt", sweep_lines()), SMALL_AXIS)
    expected = [[small_current(control, output) for output in SMALL_AXIS] for control in SMALL_AXIS]
    assert currents.shape == (3, 3)
    assert currents == pytest.approx(np.array(expected), rel=1e-9)
    assert currents[2, 0] == pytest.approx(3.6e-4, rel=1e-9)


def shortened(lines):
    return lines[:-1]


def garbled(lines):
    return lines[:4] + [" 9.000000000e-01  1.2e-4x"] + lines[5:]


def not_a_number(lines):
    return lines[:4] + [" 9.000000000e-01  nan"] + lines[5:]


def shifted(lines):
    return lines[:4] + [f" {0.9 + 1e-3:.9e}  {small_current(0.9, 0.9):.9e}"] + lines[5:]


@pytest.mark.parametrize("change, message", [
    (shortened, "8 rows of 2 columns, not 9 rows"),
    (garbled, "unreadable DC sweep data"),
    (not_a_number, "not finite"),
    (shifted, "does not repeat the sweep axis"),
])
def test_bad_sweep_file_fails(tmp_path, change, message):
    path = write_sweep(tmp_path / "sweep.txt", change(sweep_lines()))
    with pytest.raises(ngspice.SimulationError, match=message):
        driver.read_sweep(path, SMALL_AXIS)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no data"):
        driver.read_sweep(tmp_path / "sweep.txt", SMALL_AXIS)


# Refinement on the fine grid

def grid():
    return np.meshgrid(AXIS, AXIS, indexing="ij")


def fine_indices(values):
    return np.flatnonzero(np.isin(AXIS, values)).tolist()


def kinked(kink, slope):
    control, output = grid()
    return 1e-4 * (1.0 + 0.1 * output) + slope * np.maximum(control - kink, 0.0)


def test_bilinear_surface_keeps_the_starting_stride():
    control, output = grid()
    table, density = driver.refine(AXIS, 1e-4 * (1.0 + 0.3 * control - 0.2 * output + 0.5 * control * output))
    assert fine_indices(table.first) == COARSE
    assert fine_indices(table.second) == COARSE
    assert density.worst < 1e-9


def test_kink_splits_the_control_interval_that_holds_it():
    # Fine point 100 is the midpoint of the starting interval from 96 to 104
    table, density = driver.refine(AXIS, kinked(AXIS[100], 1e-3))
    assert fine_indices(table.first) == sorted(COARSE + [100])
    assert density.worst < 1e-9


def test_kink_along_the_control_leaves_the_output_axis_alone():
    table, _ = driver.refine(AXIS, kinked(AXIS[100], 1e-3))
    assert fine_indices(table.second) == COARSE


def test_kink_between_two_fine_points_fails():
    with pytest.raises(DriverError, match="interval of two sweep steps"):
        driver.refine(AXIS, kinked(0.5 * (AXIS[100] + AXIS[101]), 1e-2))


@pytest.mark.parametrize("swept", [1e-3, 1e-8], ids=["share", "floor"])
@pytest.mark.parametrize("factor, refined", [(1 + 1e-3, True), (1 - 1e-3, False)], ids=["past", "inside"])
def test_midpoint_against_its_bound(swept, factor, refined):
    # A flat surface but for fine point (4, 0), the midpoint of the first control interval on the first column
    currents = np.full((len(AXIS), len(AXIS)), swept + factor * driver.density_bound(swept))
    currents[4, 0] = swept
    table, density = driver.refine(AXIS, currents)
    assert fine_indices(table.first) == (sorted(COARSE + [4]) if refined else COARSE)
    assert fine_indices(table.second) == COARSE
    if not refined:
        assert density.worst == pytest.approx(factor, rel=1e-6)
        assert (density.control, density.output) == (AXIS[4], AXIS[0])


@pytest.mark.parametrize("factor, refined", [(1 + 1e-3, True), (1 - 1e-3, False)], ids=["past", "inside"])
def test_swept_point_off_the_midpoints_against_its_bound(factor, refined):
    # Fine point (2, 0) is a quarter of the first control interval, which no midpoint sees
    swept = 1e-3
    currents = np.full((len(AXIS), len(AXIS)), swept + factor * driver.density_bound(swept))
    currents[2, 0] = swept
    table, density = driver.refine(AXIS, currents)
    assert fine_indices(table.first) == (sorted(COARSE + [4, 2]) if refined else COARSE)
    if not refined:
        assert density.worst == pytest.approx(factor, rel=1e-6)
        assert (density.control, density.output) == (AXIS[2], AXIS[0])
        assert density.midpoint == pytest.approx(0.0, abs=1e-9)


def test_interpolated_grid_is_the_bilinear_table_at_every_point():
    control, output = grid()
    currents = 1e-4 * np.sin(3 * control) * np.cos(2 * output)
    table, _ = driver.refine(AXIS, currents)
    read = driver.interpolated(table, AXIS)
    for row, column in ((0, 0), (7, 191), (101, 55), (192, 192), (150, 3)):
        assert read[row, column] == pytest.approx(table.at(AXIS[row], AXIS[column]), rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("first, second", [(0.5, 0.8), (0.8, 0.5)])
def test_density_names_the_larger_miss_in_either_order(first, second):
    level = 1e-3
    currents = np.full((len(AXIS), len(AXIS)), level)
    # A swept current below the level by ratio times its own 1% bound
    for (row, column), ratio in (((4, 0), first), ((0, 4), second)):
        currents[row, column] = level / (1.0 + driver.DENSITY_SHARE * ratio)
    _, density = driver.refine(AXIS, currents)
    assert density.worst == pytest.approx(0.8, rel=1e-6)
    assert (density.control, density.output) == ((AXIS[4], AXIS[0]) if first > second else (AXIS[0], AXIS[4]))


def test_table_with_a_falling_axis_fails():
    with pytest.raises(TableError, match="first axis does not rise"):
        Table((1.8, 0.9, 0.0), (0.0, 0.9, 1.8), np.zeros((3, 3)))


# Thinning the recorded wave

TIMES = np.linspace(0.0, 1e-9, 11)
TOLERANCE = 1e-3


def test_thin_keeps_the_ends_of_a_straight_wave():
    kept_times, kept_values = driver.thin(TIMES, 0.2 + 1.5e9 * TIMES, TOLERANCE)
    assert kept_times.tolist() == [TIMES[0], TIMES[-1]]
    assert kept_values == pytest.approx([0.2, 1.7])


@pytest.mark.parametrize("offset, kept", [(2 * TOLERANCE, True), (0.5 * TOLERANCE, False)])
def test_thin_keeps_a_point_only_past_the_tolerance(offset, kept):
    values = 0.2 + 1.5e9 * TIMES
    values[5] += offset
    kept_times, kept_values = driver.thin(TIMES, values, TOLERANCE)
    assert (TIMES[5] in kept_times) == kept
    assert kept_times[0] == TIMES[0] and kept_times[-1] == TIMES[-1]
    assert np.max(np.abs(np.interp(TIMES, kept_times, kept_values) - values)) <= TOLERANCE


# Playback bound

def playback(table, load="10fF", transistor=Timing(100 * PS, 20 * PS)):
    return Playback("inv_2", "fall", load, "out", transistor, table, table)


@pytest.mark.parametrize("table, excess, which", [
    # 5% of the 100 ps delay is above the 2 ps floor
    (Timing(100 * PS * (1 + SHARE * 1.001), 20 * PS), 1.001, "delay"),
    (Timing(100 * PS * (1 - SHARE * 0.999), 20 * PS), 0.999, "delay"),
    # 5% of the 20 ps slew is 1 ps, under the floor
    (Timing(100 * PS, 20 * PS + FLOOR * 1.001), 1.001, "slew"),
    (Timing(100 * PS, 20 * PS - FLOOR * 0.999), 0.999, "slew"),
])
def test_playback_excess_on_each_side_of_its_bound(table, excess, which):
    value, name = playback(table).excess("table")
    assert value == pytest.approx(excess, rel=1e-6)
    assert name == which


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_larger_excess_in_either_order(order):
    results = [playback(Timing(103 * PS, 20 * PS), "10fF"), playback(Timing(100 * PS, 21.5 * PS), "1mm")]
    value, where = worst([results[index] for index in order], "table")
    # 3 ps over 5 ps of delay against 1.5 ps over the 2 ps floor of slew
    assert value == pytest.approx(0.75, rel=1e-6)
    assert where.load == "1mm"


def test_worst_of_a_kind_that_was_not_run():
    assert worst([playback(Timing(103 * PS, 20 * PS))], "table_solver") == (-math.inf, None)


# Model files

def hand_model(internal: bool) -> Model:
    """A model of round figures, with a pin control as inv_2's or an internal one with its wave as clkbuf_4's."""
    table = Table((0.0, 0.9, 1.8), (0.0, 0.9, 1.8),
                  ((4.1e-4, 2.2e-4, 0.0), (1.5e-4, -0.4e-4, -2.6e-4), (0.0, -5.3e-4, -6.4e-4)))
    density = Density(0.42, 0.9, 0.45, -1.1e-4, -1.1046e-4, 120, 0.42)
    sweep = thevenin.Sweep((1e-14, 1e-13, 1e-12), (2.5e-11, 6e-11, 4e-10), (3e-11, 1.3e-10, 1.1e-9))
    if internal:
        name, arc, control = CLKBUF.name, Arc("A", "X", "positive_unate"), Control("a_27_47", pin=False)
        wave = Recorded((-40e-12, 0.0, 60e-12), (1.8, 0.9, 0.0))
    else:
        name, arc, control, wave = INV.name, Arc("A", "Y", "negative_unate"), Control("A", pin=True), None
    edges = {edge: EdgeModel(edge, 2.1e-15, 0.6e-15, wave, sweep) for edge in ("rise", "fall")}
    return Model(name, arc, "tt", 1.8, control, table, density, edges)


@pytest.mark.parametrize("internal", [False, True], ids=["pin", "internal"])
def test_written_model_reads_back_equal(tmp_path, internal):
    model = hand_model(internal)
    path, _ = driver.write_model(model, tmp_path)
    assert driver.read_model(path) == model


def pop_density(record):
    record.pop("density")


def wave_on_pin(record):
    record["edges"]["rise"]["control_wave"] = {"times": [0.0, 1e-10], "values": [0.0, 1.8]}


def negative_output(record):
    record["edges"]["fall"]["output_capacitance"] = -2.1e-15


def negative_miller(record):
    record["edges"]["fall"]["miller_capacitance"] = -0.6e-15


def falling_axis(record):
    record["table"]["first"] = [1.8, 0.9, 0.0]


@pytest.mark.parametrize("change, message", [
    (pop_density, "not a driver model.*density"),
    (wave_on_pin, "control wave goes with an internal control node"),
    (negative_output, "fall capacitances must be positive"),
    (negative_miller, "fall capacitances must be positive"),
    (falling_axis, "first axis does not rise"),
])
def test_bad_model_record_fails(tmp_path, change, message):
    record = driver.record(hand_model(internal=False))
    change(record)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DriverError, match=message):
        driver.read_model(path)


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(driver.record(hand_model(internal=False)))[:-40])
    with pytest.raises(DriverError, match="not JSON"):
        driver.read_model(path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DriverError, match="driver model missing"):
        driver.read_model(tmp_path / "model.json")


@pytest.mark.parametrize("internal", [False, True], ids=["pin", "internal"])
def test_subcircuits_of_each_edge_and_kind(internal):
    model = hand_model(internal)
    text = driver.subcircuits(model)
    lines = text.splitlines()
    opened = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    wanted = [model.subcircuit(edge, kind) for edge in ("rise", "fall") for kind in ("table", "thevenin")]
    assert sorted(opened) == sorted(wanted)
    assert sorted(line.split()[1] for line in lines if line.startswith(".ends ")) == sorted(wanted)
    assert "m=" not in text
    for edge in ("rise", "fall"):
        (line,) = [line for line in lines if line.startswith(f".subckt {model.subcircuit(edge, 'thevenin')} ")]
        parameters = [word.split("=")[0] for word in line.split("params:")[1].split()]
        assert parameters == ["start", "ramp", "r"]


@pytest.mark.parametrize("kind, parameters", [
    ("table", "start=0.3e-9"), ("table", ""),
    ("thevenin", "start=0.3e-9 ramp=50e-12 r=2e3"), ("thevenin", "start=0.3e-9 ramp=50e-12"),
    ("thevenin", "start=0.3e-9 r=2e3"), ("thevenin", "ramp=50e-12 r=2e3"), ("thevenin", "")])
def test_subcircuit_instance_without_its_parameters_fails(tmp_path, kind, parameters):
    model = hand_model(internal=True)
    (tmp_path / "model.sp").write_text(driver.subcircuits(model))
    deck = (f"* {kind} instance with {parameters or 'no parameters'}\n.include {tmp_path / 'model.sp'}\n"
            f"x1 out {model.subcircuit('rise', kind)} {parameters}\ncload out 0 10f\n"
            ".control\ntran 1p 2n\n.endc\n.end\n")
    whole = parameters.count("=") == (1 if kind == "table" else 3)
    if whole:
        ngspice.run(deck, tmp_path / "run")
    else:
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(deck, tmp_path / "run")


# Saturated current against a separate operating point

def operating_point(tt, models, netlist, folder) -> dict:
    """Output current of two copies of inv_2 with Y held at half the supply, A at vdd in one and at 0 in the other."""
    half = deck.number(0.5 * tt.vdd)
    lines = [
        f"* {INV.name} at {tt.name}, output held at half the supply",
        deck.model_lines(models),
        f".include {netlist.resolve()}",
        f".temp {tt.temp}",
        f"vpwr vpwr 0 {deck.number(tt.vdd)}",
        "vgnd vgnd 0 0",
        f"vhigh high 0 {deck.number(tt.vdd)}",
        "vlow low 0 0",
        f"vpull pull 0 {half}",
        f"vpush push 0 {half}",
        f"xpull high vgnd vgnd vpwr vpwr pull {INV.name}",
        f"xpush low vgnd vgnd vpwr vpwr push {INV.name}",
        ".control",
        "op",
        "let pull = i(vpull)",
        "let push = i(vpush)",
        'echo "@op pull=$&pull push=$&push"',
        ".endc",
        ".end",
    ]
    output = ngspice.run("\n".join(lines) + "\n", folder, "op.sp")
    return ngspice.records(output, "op", ("pull", "push"), str(folder))[()]


def test_table_holds_the_saturated_current_of_a_separate_run(tt, tt_models, inv_netlist, tmp_path):
    setting = driver.Setting(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "driver")
    control = driver.control_node(driver.devices(inv_netlist, INV.name), INV.output, INV.inputs)
    axis, currents = driver.sweep(setting, control)
    table, _ = driver.refine(axis, currents)
    found = operating_point(tt, tt_models, inv_netlist, tmp_path / "op")

    # Both the table and i(vpull) count current into Y, so the pull-down's is negative
    assert found["pull"] < 0.0 < found["push"]
    assert table.at(tt.vdd, 0.5 * tt.vdd) == pytest.approx(found["pull"], rel=0.01)
    assert table.at(0.0, 0.5 * tt.vdd) == pytest.approx(found["push"], rel=0.01)


# Thevenin resistance against the committed Liberty

def liberty_row(text, cell_name, kind, slew):
    """Loads in F and one table of the cell in s across them, at a slew in ns read straight between rows."""
    start = text.index(f'cell ("{cell_name}")')
    end = text.find('cell ("', start + 1)
    body = text[start:end if end > 0 else len(text)]
    block = re.search(rf'\b{kind} \("\w+"\) \{{(.*?)\}}', body, re.S).group(1)

    def numbers(name):
        listed = re.search(rf'\b{name} \((.*?)\);', block, re.S).group(1)
        return np.array([[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', listed)])

    slews, loads, values = numbers("index_1")[0], numbers("index_2")[0], numbers("values")
    assert values.shape == (len(slews), len(loads))
    row = np.array([np.interp(slew, slews, column) for column in values.T])
    return loads * 1e-12, row * 1e-9


def test_thevenin_resistance_of_the_model_sweep_against_the_liberty_slopes(tt, tt_models, inv_netlist, tmp_path,
                                                                            monkeypatch):
    load = 1e-12
    monkeypatch.setattr(driver, "THEVENIN_LOADS", (0.5e-12, load, 2e-12))
    setting = driver.Setting(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "driver")
    resistance = thevenin.fit(driver.thevenin_sweep(setting)["fall"], load).resistance

    text = LIBERTY.read_text()
    loads, delay = liberty_row(text, INV.name, "cell_fall", 0.1)
    _, slew = liberty_row(text, INV.name, "fall_transition", 0.1)
    index = int(np.argmin(np.abs(loads - load)))
    assert loads[index] == pytest.approx(load, rel=1e-9)
    span = loads[index + 1] - loads[index - 1]
    slew_slope = (slew[index + 1] - slew[index - 1]) / span
    delay_slope = (delay[index + 1] - delay[index - 1]) / span

    assert resistance * math.log(4.0) == pytest.approx(slew_slope, rel=0.10)
    # The cell's output is not an exponential, so its delay slope at 1 pF is about 1.5 times R ln 2,
    # close to R itself, where an RC would give R ln 2
    assert 1 / 1.6 < delay_slope / resistance < 1.6

    # A doubled resistance misses both
    assert 2.0 * resistance * math.log(4.0) != pytest.approx(slew_slope, rel=0.10)
    assert not 1 / 1.6 < delay_slope / (2.0 * resistance) < 1.6
