import json
import math
import re

import numpy as np
import pytest
from scipy import integrate

from conftest import CASES, FIXTURES, ROOT
from jiskin.char.cells import Arc, cell
from jiskin.char.netlist import NetlistError, ports
from jiskin.common import deck, ngspice
from jiskin.common.measure import Timing
from jiskin.common.table import Table, TableError
from jiskin.driver import model as driver, thevenin
from jiskin.driver.model import Control, Density, DriverError, EdgeModel, Link, Model, Stage, Trajectory
from jiskin.driver.playback import FLOOR, SHARE, Playback, bench_text, worst, worst_by_edge, worst_lines
from jiskin.sim import mna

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


# Chain of stages

PIN_CHAIN = (Link(Control("A", pin=True), "Y"),)
INTERNAL_CHAIN = (Link(Control("A", pin=True), "a_27_47"), Link(Control("a_27_47", pin=False), "X"))


def test_inv_2_is_one_stage_from_pin_a(inv_netlist):
    links = driver.chain(driver.devices(inv_netlist, INV.name), INV.output, INV.inputs)
    assert tuple(links) == PIN_CHAIN
    assert driver.nodes_of(links) == ["A", "Y"]


def test_clkbuf_4_is_two_stages_through_its_internal_node():
    transistors = driver.devices(FIXTURES / f"{CLKBUF.name}.spice", CLKBUF.name)
    links = driver.chain(transistors, CLKBUF.output, CLKBUF.inputs)
    assert tuple(links) == INTERNAL_CHAIN
    assert driver.nodes_of(links) == ["A", "a_27_47", "X"]


def test_chain_round_a_loop_of_internal_nodes_fails():
    transistors = driver.devices(CASES / "ring_stage.spice", "ring_stage")
    with pytest.raises(DriverError, match="node loop_one drives itself through 3 stages"):
        driver.chain(transistors, "Y", ("A",))


def test_chain_through_a_node_driven_from_two_gates_fails():
    transistors = driver.devices(CASES / "nand2_buffer.spice", "nand2_buffer")
    with pytest.raises(DriverError, match="node nand is driven from gates A, B"):
        driver.chain(transistors, "Y", ("A", "B"))


def test_probed_netlist_brings_out_the_internal_node_as_a_last_port(tmp_path):
    original = FIXTURES / f"{CLKBUF.name}.spice"
    path, name = driver.probed_netlist(original, CLKBUF.name, ["a_27_47"], tmp_path)
    assert (path, name) == (tmp_path / f"{CLKBUF.name}__a_27_47.spice", f"{CLKBUF.name}__a_27_47")
    assert ports(path, name) == ports(original, CLKBUF.name) + ["a_27_47"]

    # Every card between the .subckt and .ends lines is kept as it was
    lines, kept = original.read_text().splitlines(), path.read_text().splitlines()
    assert kept[1:-1] == lines[2:-1]
    assert kept[-1] == f".ends {name}"


def test_probed_netlist_folds_a_continued_port_list(tmp_path):
    original = FIXTURES / f"{CLKBUF.name}.spice"
    continued = tmp_path / "continued.spice"
    continued.write_text(original.read_text().replace(" VPWR X\n", "\n+ VPWR X\n", 1))
    assert ports(continued, CLKBUF.name) == ports(original, CLKBUF.name)
    path, name = driver.probed_netlist(continued, CLKBUF.name, ["a_27_47"], tmp_path / "probed")
    assert ports(path, name) == ports(original, CLKBUF.name) + ["a_27_47"]
    assert not any(line.startswith("+") for line in path.read_text().splitlines())


def test_probed_netlist_leaves_a_pin_only_chain_alone(tmp_path, inv_netlist):
    assert driver.probed_netlist(inv_netlist, INV.name, [], tmp_path / "probed") == (inv_netlist, INV.name)
    assert not (tmp_path / "probed").exists()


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


# Capacitances fitted to a run

FIT_AXIS = (-0.45, 0.9, 2.25)
FIT_CONDUCTANCES = (1e-4, 2e-4)
FIT_LOADS = (10 * FF, 100 * FF)
# Node a_27_47: 5 fF to ground and 1 fF from A; node X: 2 fF to ground, 1.5 fF from a_27_47 and 0.8 fF fed through
FIT_GROUND = (5 * FF, 2 * FF)
FIT_MILLER = (1 * FF, 1.5 * FF)
FIT_FEED = (0.0, 0.8 * FF)


def linear_table(conductance: float) -> Table:
    """An inverter of one conductance, g (vdd - v(control) - v(output)), which bilinear reading holds exactly."""
    return Table(FIT_AXIS, FIT_AXIS,
                 [[conductance * (1.8 - control - output) for output in FIT_AXIS] for control in FIT_AXIS])


def fit_stages(first: float = FIT_CONDUCTANCES[0]) -> list[Stage]:
    density = Density(0.0, 0.0, 0.0, 0.0, 0.0, 1, 0.0)
    return [Stage(Control("A", pin=True), "a_27_47", linear_table(first), density),
            Stage(Control("a_27_47", pin=False), "X", linear_table(FIT_CONDUCTANCES[1]), density)]


def made_up_record(feed: float = FIT_FEED[1], load: float = FIT_LOADS[0]) -> Trajectory:
    """The chain behind a tanh edge on A, its two nodes solved from the linear tables and known capacitances."""
    middle, width = 200 * PS, 40 * PS

    def pin(time):
        return 0.9 * (1.0 + np.tanh((time - middle) / width))

    def pin_rate(time):
        return 0.9 / width / np.cosh((time - middle) / width) ** 2

    # Charge of each node: the capacitor of stage 1 loads both, and the feedthrough reaches X alone
    charge = np.array([[FIT_GROUND[0] + FIT_MILLER[0] + FIT_MILLER[1], -FIT_MILLER[1]],
                       [-FIT_MILLER[1] - feed, FIT_GROUND[1] + FIT_MILLER[1] + load]])

    def rates(time, nodes):
        first, second = nodes
        currents = (FIT_CONDUCTANCES[0] * (1.8 - pin(time) - first) + FIT_MILLER[0] * pin_rate(time),
                    FIT_CONDUCTANCES[1] * (1.8 - first - second))
        return np.linalg.solve(charge, currents)

    times = np.linspace(0.0, 1e-9, 2001)
    low = pin(0.0)
    solved = integrate.solve_ivp(rates, (0.0, times[-1]), [1.8 - low, low], t_eval=times, method="DOP853",
                                 rtol=1e-11, atol=1e-14)
    return Trajectory(times, [pin(times), solved.y[0], solved.y[1]], load)


def made_up_records(feed: float = FIT_FEED[1]) -> list[Trajectory]:
    return [made_up_record(feed, load) for load in FIT_LOADS]


@pytest.mark.parametrize("loads", [FIT_LOADS[:1], FIT_LOADS], ids=["one run", "two runs"])
def test_fit_recovers_the_capacitances_of_made_up_runs(loads):
    records = [made_up_record(load=load) for load in loads]
    fits = driver.fit_capacitances(fit_stages(), records, CLKBUF.name, "rise")
    assert len(fits) == 2
    for number, fit in enumerate(fits):
        assert fit.ground == pytest.approx(FIT_GROUND[number], abs=1e-3 * FF)
        assert fit.miller == pytest.approx(FIT_MILLER[number], abs=1e-3 * FF)
        assert fit.feed == pytest.approx(FIT_FEED[number], abs=1e-3 * FF)
        assert fit.residual < 1e-4


@pytest.mark.parametrize("feed", [-0.05 * FF, 0.05 * FF], ids=["negative", "positive"])
def test_fit_holds_a_capacitance_that_wants_to_be_negative_at_zero(feed):
    fits = driver.fit_capacitances(fit_stages(), made_up_records(feed), CLKBUF.name, "rise")
    if feed < 0.0:
        assert fits[1].feed == 0.0
    else:
        assert fits[1].feed == pytest.approx(feed, abs=1e-3 * FF)
    assert all(value >= 0.0 for fit in fits for value in (fit.ground, fit.miller, fit.feed))


def test_fit_of_a_stage_with_no_current_fails():
    with pytest.raises(DriverError, match="clkbuf_4 output rise: stage 0 carries no current in the run into 10 fF"):
        driver.fit_capacitances(fit_stages(first=0.0), made_up_records(), CLKBUF.name, "rise")


def test_fit_that_leaves_too_much_current_fails():
    # Each run told as the other's load puts X's 90 fF of difference into its capacitance to ground
    swapped = [Trajectory(record.times, record.waves, load)
               for record, load in zip(made_up_records(), reversed(FIT_LOADS))]
    with pytest.raises(DriverError, match=r"node X on output rise: the fitted capacitances leave 4\d\.\d\d% of its "
                                          r"current, over 10%"):
        driver.fit_capacitances(fit_stages(), swapped, CLKBUF.name, "rise")


@pytest.mark.parametrize("factor, fails", [(0.99, True), (1.01, False)], ids=["just past", "inside"])
def test_fit_residual_against_its_limit(monkeypatch, factor, fails):
    records = made_up_records()
    worst = max(fit.residual for fit in driver.fit_capacitances(fit_stages(), records, CLKBUF.name, "rise"))
    monkeypatch.setattr(driver, "FIT_RESIDUAL_LIMIT", factor * worst)
    if fails:
        with pytest.raises(DriverError, match="the fitted capacitances leave"):
            driver.fit_capacitances(fit_stages(), records, CLKBUF.name, "rise")
    else:
        driver.fit_capacitances(fit_stages(), records, CLKBUF.name, "rise")


def test_fit_of_a_run_that_never_moves_fails():
    times = np.linspace(0.0, 1e-9, 11)
    still = Trajectory(times, [np.full_like(times, level) for level in (0.0, 0.9, 0.9)], FIT_LOADS[0])
    with pytest.raises(DriverError, match="node a_27_47 on output rise: the fit leaves it no capacitance"):
        driver.fit_capacitances(fit_stages(), [still], CLKBUF.name, "rise")


def test_chain_of_an_arc_from_another_pin_fails(inv_netlist):
    transistors = driver.devices(inv_netlist, INV.name)
    assert driver.arc_chain(transistors, INV, INV.arcs[0])[0].control == Control("A", pin=True)
    with pytest.raises(DriverError, match="first stage driven by pin A, not by the arc's pin B"):
        driver.arc_chain(transistors, INV, Arc("B", "Y", "negative_unate"))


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


def edge_point(cell_name: str, edge: str, load: str, share: float) -> Playback:
    """A point whose table delay misses the transistors' 100 ps by the given share of its 5% bound."""
    transistor = Timing(100 * PS, 20 * PS)
    table = Timing(100 * PS * (1 + SHARE * share), 20 * PS)
    return Playback(cell_name, edge, load, "out", transistor, table, transistor)


# Just past and just inside the bound on the fall of inv_2, the others well inside
EDGE_POINTS = [edge_point("inv_2", "fall", "5fF", 0.999), edge_point("inv_2", "fall", "1mm", 1.001),
               edge_point("inv_2", "rise", "5fF", 0.4), edge_point("clkbuf_4", "fall", "15.6fF", 0.7),
               edge_point("clkbuf_4", "fall", "2mm", 0.3), edge_point("inv_2", "rise", "3mm", 0.6)]


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_by_edge_is_the_larger_excess_of_each_cell_and_edge(order):
    points = EDGE_POINTS if order == "forward" else EDGE_POINTS[::-1]
    found = worst_by_edge(points, "table")
    assert list(found) == list(dict.fromkeys((point.cell, point.edge) for point in points))
    for key, (value, load) in {("inv_2", "fall"): (1.001, "1mm"), ("inv_2", "rise"): (0.6, "3mm"),
                               ("clkbuf_4", "fall"): (0.7, "15.6fF")}.items():
        assert found[key][0] == pytest.approx(value, rel=1e-6)
        assert found[key][1].load == load


def test_worst_lines_of_the_report_and_the_bench():
    lines = worst_lines(EDGE_POINTS, "tt")
    assert lines == ["worst inv_2 output fall at tt: 1.001 into 1mm at out",
                     "worst inv_2 output rise at tt: 0.600 into 3mm at out",
                     "worst clkbuf_4 output fall at tt: 0.700 into 15.6fF at out"]
    comments = [line for line in bench_text(EDGE_POINTS, "tt").splitlines() if line.startswith("# worst ")]
    assert comments == [f"# {line}" for line in lines]


# Model files

# Small inverter tables on uneven axes whose four corners differ in every cell, one for each stage
STAGE_TABLES = (
    Table((0.0, 0.7, 1.8), (0.0, 1.1, 1.8),
          ((4.1e-4, 2.2e-4, 0.0), (1.5e-4, -0.4e-4, -2.6e-4), (0.0, -5.3e-4, -6.4e-4))),
    Table((0.0, 1.0, 1.8), (0.0, 0.6, 1.8),
          ((8.3e-4, 4.6e-4, 0.0), (2.9e-4, -0.7e-4, -5.4e-4), (0.0, -10.8e-4, -12.9e-4))),
)
HAND_DENSITY = Density(0.42, 0.9, 0.45, -1.1e-4, -1.1046e-4, 120, 0.42)
HAND_SWEEP = thevenin.Sweep((1e-14, 1e-13, 1e-12), (2.5e-11, 6e-11, 4e-10), (3e-11, 1.3e-10, 1.1e-9))


def hand_model(internal: bool) -> Model:
    """A model of round figures: one stage from pin A as inv_2's, or two through a_27_47 as clkbuf_4's, whose
    fall has no capacitance from X to ground."""
    if not internal:
        stages = (Stage(Control("A", pin=True), "Y", STAGE_TABLES[0], HAND_DENSITY),)
        edges = {"rise": EdgeModel("rise", (0.7e-15,), (1.3e-15,), (0.0,), (0.0,), (0.031,), HAND_SWEEP),
                 "fall": EdgeModel("fall", (0.2e-15,), (1.7e-15,), (0.0,), (1.8,), (0.024,), HAND_SWEEP)}
        return Model(INV.name, Arc("A", "Y", "negative_unate"), "tt", 1.8, stages, edges)
    stages = (Stage(Control("A", pin=True), "a_27_47", STAGE_TABLES[0], HAND_DENSITY),
              Stage(Control("a_27_47", pin=False), "X", STAGE_TABLES[1], HAND_DENSITY))
    edges = {"rise": EdgeModel("rise", (5.9e-15, 2.2e-15), (0.6e-15, 1.4e-15), (0.0, 1.0e-15), (1.8, 0.0),
                               (0.024, 0.041), HAND_SWEEP),
             "fall": EdgeModel("fall", (5.4e-15, 0.0), (0.7e-15, 1.6e-15), (0.0, 0.9e-15), (0.0, 1.8),
                               (0.019, 0.035), HAND_SWEEP)}
    return Model(CLKBUF.name, Arc("A", "X", "positive_unate"), "tt", 1.8, stages, edges)


def write_record(tmp_path, record):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("internal", [False, True], ids=["pin", "internal"])
def test_written_model_reads_back_equal(tmp_path, internal):
    model = hand_model(internal)
    path, _ = driver.write_model(model, tmp_path)
    assert driver.read_model(path) == model


def pop_density(record):
    record["stages"][0].pop("density")


def pop_feed(record):
    record["edges"]["rise"].pop("feed")


def no_stage(record):
    record["stages"] = []


def first_from_another_pin(record):
    record["stages"][0]["control"] = "B"


def second_from_the_pin(record):
    record["stages"][1]["control"] = "A"


def second_marked_a_pin(record):
    record["stages"][1]["pin"] = True


def first_marked_internal(record):
    record["stages"][0]["pin"] = False


def last_off_the_output(record):
    record["stages"][1]["output"] = "Y"


def one_ground(record):
    record["edges"]["rise"]["ground"] = [5.9e-15]


def one_level(record):
    record["edges"]["fall"]["levels"] = [0.0]


def one_feed(record):
    record["edges"]["rise"]["feed"] = [0.0]


def one_residual(record):
    record["edges"]["fall"]["residual"] = [0.02]


def falling_axis(record):
    record["stages"][1]["table"]["first"] = [1.8, 1.0, 0.0]


@pytest.mark.parametrize("change, message", [
    (pop_density, "not a driver model.*density"),
    (pop_feed, "not a driver model.*feed"),
    (no_stage, "a driver model needs a stage"),
    (first_from_another_pin, "stage 0 is switched by B, not by A"),
    (second_from_the_pin, "stage 1 is switched by A, not by a_27_47"),
    (second_marked_a_pin, "stage 1 marks its control a_27_47 as a pin; only the first stage"),
    (first_marked_internal, "stage 0 marks its control A as an internal node"),
    (last_off_the_output, "the last stage drives Y, not the output X"),
    (one_ground, "rise needs a capacitance to ground, a capacitor, a feedthrough, a level and a residual for each "
                 "of 2 stages"),
    (one_level, "fall needs a capacitance to ground"),
    (one_feed, "rise needs a capacitance to ground"),
    (one_residual, "fall needs a capacitance to ground"),
    (falling_axis, "first axis does not rise"),
])
def test_bad_model_record_fails(tmp_path, change, message):
    record = driver.record(hand_model(internal=True))
    change(record)
    with pytest.raises(DriverError, match=message):
        driver.read_model(write_record(tmp_path, record))


@pytest.mark.parametrize("name", ["ground", "miller", "feed"])
@pytest.mark.parametrize("value", [-1e-21, 0.0], ids=["negative", "zero"])
def test_negative_capacitance_fails_and_zero_reads_back(tmp_path, name, value):
    record = driver.record(hand_model(internal=True))
    record["edges"]["fall"][name][1] = value
    path = write_record(tmp_path, record)
    if value < 0.0:
        with pytest.raises(DriverError, match="fall capacitances must not be negative"):
            driver.read_model(path)
    else:
        assert getattr(driver.read_model(path).edges["fall"], name)[1] == 0.0


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(driver.record(hand_model(internal=True)))[:-40])
    with pytest.raises(DriverError, match="not JSON"):
        driver.read_model(path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DriverError, match="driver model missing"):
        driver.read_model(tmp_path / "model.json")


def subcircuit_cards(lines: list[str], name: str) -> tuple[str, dict]:
    """The .subckt line of one subcircuit and its cards by element name, continuation lines left out."""
    (start,) = [number for number, line in enumerate(lines) if line.startswith(f".subckt {name} ")]
    end = lines.index(f".ends {name}")
    return lines[start], {line.split()[0]: line.split() for line in lines[start + 1:end] if not line.startswith("+")}


ONE_STAGE = ["bstage0", "cground0", "cmiller0"]
FEEDTHROUGH = ["effeed1", "cffeed1", "vffeed1", "ffeed1"]


@pytest.mark.parametrize("internal, elements", [
    (False, {"rise": ONE_STAGE, "fall": ONE_STAGE}),
    (True, {"rise": ONE_STAGE + ["bstage1", "cground1", "cmiller1"] + FEEDTHROUGH,
            "fall": ONE_STAGE + ["bstage1", "cmiller1"] + FEEDTHROUGH}),
], ids=["pin", "internal"])
def test_subcircuits_of_each_edge_and_kind(internal, elements):
    model = hand_model(internal)
    text = driver.subcircuits(model)
    lines = text.splitlines()
    opened = [line.split()[1] for line in lines if line.startswith(".subckt ")]
    wanted = [model.subcircuit(edge, kind) for edge in ("rise", "fall") for kind in ("table", "thevenin")]
    assert sorted(opened) == sorted(wanted)
    assert sorted(line.split()[1] for line in lines if line.startswith(".ends ")) == sorted(wanted)
    assert "m=" not in text
    output = model.arc.output
    for edge in ("rise", "fall"):
        header, cards = subcircuit_cards(lines, model.subcircuit(edge))
        assert header == f".subckt {model.subcircuit(edge)} A {output}"
        assert list(cards) == elements[edge]
        assert cards[f"bstage{len(model.stages) - 1}"][1:3] == ["0", output]
        if internal:
            assert cards["bstage0"][1:3] == ["0", "a_27_47"]
            assert cards["cmiller1"][1:3] == ["a_27_47", "X"]
            assert cards["effeed1"][3] == "a_27_47"
            assert cards["ffeed1"][1:4] == ["0", "X", "vffeed1"]
            assert mna.parse_number(cards["cffeed1"][3]) == model.edges[edge].feed[1]

        header, _ = subcircuit_cards(lines, model.subcircuit(edge, "thevenin"))
        parameters = [word.split("=")[0] for word in header.split("params:")[1].split()]
        assert parameters == ["start", "ramp", "r"]


@pytest.mark.parametrize("kind, parameters", [
    ("table", ""), ("table", "start=0.3e-9"),
    ("thevenin", "start=0.3e-9 ramp=50e-12 r=2e3"), ("thevenin", "start=0.3e-9 ramp=50e-12"),
    ("thevenin", "start=0.3e-9 r=2e3"), ("thevenin", "ramp=50e-12 r=2e3"), ("thevenin", "")])
def test_subcircuit_instance_without_its_parameters_fails(tmp_path, kind, parameters):
    # The table model takes none, so an instance of the former form, with its start, fails as well
    model = hand_model(internal=True)
    (tmp_path / "model.sp").write_text(driver.subcircuits(model))
    pins = "in out" if kind == "table" else "out"
    deck = (f"* {kind} instance with {parameters or 'no parameters'}\n.include {tmp_path / 'model.sp'}\n"
            f"vin in 0 pwl(0 0 0.2n 0 0.367n 1.8)\nx1 {pins} {model.subcircuit('rise', kind)} {parameters}\n"
            "cload out 0 10f\n.control\ntran 1p 2n\n.endc\n.end\n")
    whole = parameters.count("=") == (0 if kind == "table" else 3)
    if whole:
        ngspice.run(deck, tmp_path / "run")
    else:
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(deck, tmp_path / "run")


# Pin, internal node and output of each point, so that both stages are read off the grid on both axes, and
# each in the last interval of each axis
CHAIN_POINTS = [(0.3, 0.4, 1.5), (1.2, 1.5, 0.2), (0.9, 0.8, 1.1)]


def test_chained_subcircuit_reads_each_stage_off_the_grid(tmp_path):
    model = hand_model(internal=True)
    readings = [(STAGE_TABLES[0], (pin, middle)) for pin, middle, _ in CHAIN_POINTS] + [
        (STAGE_TABLES[1], (middle, output)) for _, middle, output in CHAIN_POINTS]
    for table, point in readings:
        assert not set(point) & set(table.first + table.second)
    for table in STAGE_TABLES:
        cells = [table.cell(*point) for reading, point in readings if reading is table]
        assert {first for first, _ in cells} == {second for _, second in cells} == {0, 1}

    (tmp_path / "model.sp").write_text(driver.subcircuits(model))
    steps = []
    for number, (pin, middle, output) in enumerate(CHAIN_POINTS):
        steps += [f"alter vpin dc = {pin}", f"alter vmiddle dc = {middle}", f"alter voutput dc = {output}", "op",
                  f"let first_{number} = i(vmiddle)", f"print first_{number}",
                  f"let second_{number} = i(voutput)", f"print second_{number}"]
    # ngspice names a node inside an instance by the instance, a dot and the node, so a source reaches a_27_47
    deck = "\n".join(["* chained stages off the grid", f".include {tmp_path / 'model.sp'}", "vpin pin 0 dc 0",
                      "vmiddle x1.a_27_47 0 dc 0", "voutput out 0 dc 0", f"x1 pin out {model.subcircuit('rise')}",
                      ".control", "set numdgt=15"] + steps + [".endc", ".end"]) + "\n"
    printed = mna.measured_values("chained stages", ngspice.run(deck, tmp_path / "run", "chain.sp"))

    # At DC no capacitor or feedthrough carries current, so each source takes its stage's table current
    assert len(printed) == 2 * len(CHAIN_POINTS)
    for number, (pin, middle, output) in enumerate(CHAIN_POINTS):
        assert printed[f"first_{number}"] == pytest.approx(STAGE_TABLES[0].at(pin, middle), rel=1e-9)
        assert printed[f"second_{number}"] == pytest.approx(STAGE_TABLES[1].at(middle, output), rel=1e-9)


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
    setting = driver.Setting(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "driver", PIN_CHAIN)
    axis, currents = driver.sweep(setting, 0)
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
