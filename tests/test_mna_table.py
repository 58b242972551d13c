import math
import re

import numpy as np
import pytest

from conftest import assert_figures_agree
from jiskin.common import ngspice
from jiskin.common.table import Table
from jiskin.sim import mna
from jiskin.sim.mna import Edge, MnaError, Netlist, Pwl, TableCurrent

PS = 1e-12
NS = 1e-9
VDD = 1.8


# Table that is linear in the output

CONDUCTANCE = 1e-3
LOAD = 1e-12
TAU = LOAD / CONDUCTANCE
RAMP_START, RAMP = 0.1 * NS, 100 * PS
SETTLE_OUTPUT = (-0.2, 0.3, 0.9, 1.4, 2.0)


def settle_table(output_axis=SETTLE_OUTPUT) -> Table:
    """I = g (target - v(out)), with a target of 0 at control 0 and of VDD at control VDD.

    A table that ignored its control everywhere would hold the DC point at its target, so the
    low control row pulls to 0 instead. Between the rows the target follows the control exactly.
    """
    rows = [[CONDUCTANCE * (target - volts) for volts in output_axis] for target in (0.0, VDD)]
    return Table((0.0, VDD), output_axis, rows)


def settle(output_axis=SETTLE_OUTPUT) -> Netlist:
    netlist = Netlist("table settle")
    netlist.voltage("vin", "in", "0", Pwl((0.0, RAMP_START, RAMP_START + RAMP), (0.0, 0.0, VDD)))
    netlist.add(TableCurrent("bdrive", "in", "out", settle_table(output_axis)))
    netlist.capacitor("cload", "out", "0", LOAD)
    netlist.probe("out", "out", 0.0, VDD, [Edge("rise", 0.0, RAMP_START + RAMP / 2.0)])
    return netlist


def test_settle_table_is_one_pole_into_the_load():
    table = settle_table()
    for control, output in ((VDD, 0.1), (VDD, 1.7), (VDD / 4.0, 0.6), (0.0, 0.0)):
        value, by_control, by_output = table.slope(control, output)
        assert value == pytest.approx(CONDUCTANCE * (control - output), rel=1e-12, abs=1e-18)
        assert by_output == pytest.approx(-CONDUCTANCE, rel=1e-12)
        assert by_control == pytest.approx(CONDUCTANCE, rel=1e-12)


def test_settle_time_constant_by_hand():
    netlist = settle()
    result = mna.transient(netlist, 2.5 * NS)
    figures = mna.measure(netlist, result)

    # The 100 ps ramp adds tau (ramp / tau)^2 / 24 to the delay from its middle, 0.06%
    assert figures[("out", 1)].delay == pytest.approx(TAU * math.log(2.0), rel=2e-3)
    assert figures[("out", 1)].slew == pytest.approx(TAU * math.log(4.0), rel=2e-3)

    # After the ramp v = VDD (1 - (tau / ramp) (e^(ramp / tau) - 1) e^(-t / tau)), t from its start
    lag = TAU / RAMP * math.expm1(RAMP / TAU)
    assert figures[("out", 1)].delay == pytest.approx(TAU * math.log(2.0 * lag) - RAMP / 2.0, rel=1e-4)
    assert result.wave("out")[0] == 0.0
    assert result.wave("out")[-1] == pytest.approx(VDD * (1.0 - lag * math.exp(-(2.5 * NS - RAMP_START) / TAU)),
                                                   rel=1e-4)

    # The same 50% time straight from the waveform
    middle = mna.crossing(result.times, result.wave("out"), VDD / 2.0, "rise", 0.0, "settle")
    assert middle - RAMP_START - RAMP / 2.0 == pytest.approx(figures[("out", 1)].delay, rel=1e-12)


def test_settle_against_ngspice(tmp_path):
    netlist = settle()
    ours = mna.measure(netlist, mna.transient(netlist, 2.5 * NS))
    output = ngspice.run(netlist.deck(2.5 * NS, netlist.largest_step()), tmp_path, "settle.sp")
    assert_figures_agree(ours, mna.reference_figures(netlist, output))


# Table over both voltages, an inverter-like pull-up and pull-down

CONTROL_AXIS = (-0.1, 0.0, 0.3, 0.5, 0.65, 0.8, 0.9, 1.0, 1.15, 1.3, 1.55, 1.8)
OUTPUT_AXIS = (-0.15, 0.0, 0.05, 0.12, 0.25, 0.45, 0.7, 1.0, 1.3, 1.55, 1.7, 1.76, 1.8, 1.95)
THRESHOLD = 0.45
GAIN = 0.6e-3
KNEE = 0.25
INVERTER_LOAD = 20e-15


def inverter_current(control: float, output: float) -> float:
    """Square-law overdrive times a tanh that saturates past the knee, into the output."""
    pull_down = GAIN * max(control - THRESHOLD, 0.0) ** 2 * math.tanh(output / KNEE)
    pull_up = GAIN * max(VDD - control - THRESHOLD, 0.0) ** 2 * math.tanh((VDD - output) / KNEE)
    return pull_up - pull_down


def inverter_table() -> Table:
    return Table(CONTROL_AXIS, OUTPUT_AXIS, [[inverter_current(x, y) for y in OUTPUT_AXIS] for x in CONTROL_AXIS])


def inverter(control_sense: str) -> Netlist:
    """A 60 ps control ramp into the table source and 20 fF, the output moving against the control."""
    start, end = (0.0, VDD) if control_sense == "rise" else (VDD, 0.0)
    output_sense = "fall" if control_sense == "rise" else "rise"
    netlist = Netlist(f"table inverter control {control_sense}")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 0.1 * NS, 0.16 * NS), (start, start, end)))
    netlist.add(TableCurrent("bdrive", "in", "out", inverter_table()))
    netlist.capacitor("cload", "out", "0", INVERTER_LOAD)
    netlist.probe("out", "out", 0.0, VDD, [Edge(output_sense, 0.0, 0.13 * NS)])
    return netlist


def test_inverter_grid_is_uneven():
    assert (len(CONTROL_AXIS), len(OUTPUT_AXIS)) == (12, 14)
    assert len(set(np.round(np.diff(CONTROL_AXIS), 12))) > 3
    assert len(set(np.round(np.diff(OUTPUT_AXIS), 12))) > 3
    assert inverter_table().grid.shape == (12, 14)


@pytest.mark.parametrize("control_sense, settled", [("rise", 0.0), ("fall", VDD)])
def test_inverter_against_ngspice(control_sense, settled, tmp_path):
    netlist = inverter(control_sense)
    result = mna.transient(netlist, 0.6 * NS)
    assert result.wave("out")[0] == pytest.approx(VDD - settled, abs=1e-9)
    assert result.wave("out")[-1] == pytest.approx(settled, abs=1e-6)
    ours = mna.measure(netlist, result)

    output = ngspice.run(netlist.deck(0.6 * NS, netlist.largest_step()), tmp_path, f"inverter_{control_sense}.sp")
    reference = mna.reference_figures(netlist, output)
    assert len(reference) == 1
    assert_figures_agree(ours, reference)


# Written B-source against the table

PROBE_POINTS = [
    # Inside, off the grid
    (0.2, 0.6), (0.72, 1.1), (0.95, 0.9), (1.42, 0.09), (1.7, 1.62), (0.83, 1.78),
    # Outside on each side and past two corners
    (-0.4, 0.5), (2.1, 1.2), (0.6, -0.4), (1.2, 2.3), (-0.3, 2.2), (2.05, -0.25),
]


def probe_deck(source: TableCurrent, points) -> str:
    """Both ends of the table source held by voltage sources, one operating point a probe point."""
    steps = []
    for number, (control, output) in enumerate(points):
        steps.append(f"alter vcontrol dc = {mna.text_number(control)}\n"
                     f"alter voutput dc = {mna.text_number(output)}\n"
                     f"op\n"
                     f"let current_{number} = i(voutput)\n"
                     f"print current_{number}")
    body = "\n".join(steps)
    return (f"* table source probe\n"
            f"vcontrol {source.control} 0 dc 0\n"
            f"voutput {source.output} 0 dc 0\n"
            f"{source.line()}\n"
            f".control\n"
            f"set numdgt=15\n"
            f"{body}\n"
            f".endc\n"
            f".end\n")


def test_written_source_equals_the_table(tmp_path):
    table = inverter_table()
    inside = [point for point in PROBE_POINTS if table.inside(*point)]
    assert 0 < len(inside) < len(PROBE_POINTS)

    # The current of the source into its output leaves through the output source's positive end
    source = TableCurrent("bdrive", "in", "out", table)
    output = ngspice.run(probe_deck(source, PROBE_POINTS), tmp_path, "probe.sp")
    printed = mna.measured_values("table source probe", output)
    assert len(printed) == len(PROBE_POINTS)
    for number, (control, volts) in enumerate(PROBE_POINTS):
        expected = table.slope(control, volts, extend=True)[0]
        assert printed[f"current_{number}"] == pytest.approx(expected, rel=1e-9), (control, volts)


def test_written_source_of_a_small_table(tmp_path):
    # Two output points, so that every hat reaches both ends of the axis
    table = Table((0.0, 0.7, 1.8), (0.2, 1.5), [[1e-3, -2e-3], [3e-3, 0.5e-3], [-1e-3, 4e-3]])
    points = [(0.3, 0.4), (1.1, 1.45), (-0.5, 0.0), (2.4, 2.0), (0.7, 1.5)]
    output = ngspice.run(probe_deck(TableCurrent("bsmall", "c", "o", table), points), tmp_path, "small.sp")
    printed = mna.measured_values("small table probe", output)
    for number, (control, volts) in enumerate(points):
        expected = table.slope(control, volts, extend=True)[0]
        assert printed[f"current_{number}"] == pytest.approx(expected, rel=1e-9), (control, volts)


def test_written_source_splits_into_continuation_lines():
    line = TableCurrent("bdrive", "in", "out", inverter_table()).line()
    cards = line.split("\n")
    assert cards[0].startswith("bdrive 0 out i = pwl(v(out), ")
    assert all(card.startswith("+ ") for card in cards[1:])
    assert all(len(card.split(" ")) <= 2 * mna.LINE_NUMBERS + 1 for card in cards)
    assert " ".join(card.removeprefix("+ ") for card in cards).count("pwl(v(in), ") == len(OUTPUT_AXIS)


# Error paths

def test_newton_limit_names_newton(monkeypatch):
    monkeypatch.setattr(mna, "NEWTON_LIMIT", 1)
    with pytest.raises(MnaError, match=r"^table inverter control fall: table sources not converged in 1 Newton "
                                       r"steps at [0-9.e-]+ s$"):
        mna.transient(inverter("fall"), 0.6 * NS)


def test_dc_newton_limit_names_newton(monkeypatch):
    # With no gmin steps the fallback runs Newton once more with no conductance, and fails the same way
    monkeypatch.setattr(mna, "DC_NEWTON_LIMIT", 1)
    monkeypatch.setattr(mna, "GMIN_STEPS", ())
    with pytest.raises(MnaError, match="^table inverter control rise: DC point not converged in 1 Newton steps, and "
                                       "gmin stepping stopped at 0 S: DC point not converged in 1 Newton steps$"):
        mna.transient(inverter("rise"), 0.6 * NS)


def test_output_leaves_its_table():
    # The output axis stops at 1.2 V, which the one-pole settle passes near tau ln 3 after the ramp's middle
    netlist = settle((-0.2, 0.3, 0.9, 1.2))
    with pytest.raises(MnaError, match="table settle: table source bdrive leaves its table at") as caught:
        mna.transient(netlist, 2.5 * NS)
    message = str(caught.value)
    assert "against axes 0.0000 to 1.8000 V and -0.2000 to 1.2000 V" in message
    leaving = float(re.search(r"leaves its table at (\S+) s", message).group(1))
    assert leaving == pytest.approx(RAMP_START + RAMP / 2.0 + TAU * math.log(3.0), abs=5 * PS)
    output = float(re.search(r"output (\S+) V", message).group(1))
    assert 1.2 < output < 1.21


def test_dc_point_outside_its_table():
    netlist = settle((0.3, 0.9, 2.0))
    with pytest.raises(MnaError, match=r"table settle: table source bdrive leaves its table at 0 s, with control "
                                       r"0.0000 V and output 0.0000 V"):
        mna.transient(netlist, 2.5 * NS)


def table_netlist() -> Netlist:
    netlist = Netlist("bad table")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 100 * PS), (0.0, VDD)))
    netlist.capacitor("cload", "out", "0", 1e-15)
    return netlist


@pytest.mark.parametrize("control, output", [("in", "0"), ("out", "out"), ("0", "0")])
def test_add_refuses_an_output_on_ground_or_on_the_control(control, output):
    netlist = table_netlist()
    with pytest.raises(MnaError, match=f"bad table: table source bdrive drives {output} from control {control}"):
        netlist.add(TableCurrent("bdrive", control, output, settle_table()))
    assert len(netlist.elements) == 2


@pytest.mark.parametrize("table", [settle_table().record(), None, np.zeros((2, 5))])
def test_add_refuses_a_source_without_a_table(table):
    netlist = table_netlist()
    with pytest.raises(MnaError, match="bad table: table source bdrive has no table"):
        netlist.add(TableCurrent("bdrive", "in", "out", table))


@pytest.mark.parametrize("name", ["rdrive", "drive", "Bdrive"])
def test_add_refuses_a_table_source_name(name):
    with pytest.raises(MnaError, match=f"name '{name}' must be a lower-case word starting with 'b'"):
        table_netlist().add(TableCurrent(name, "in", "out", settle_table()))


def test_add_refuses_a_bad_node_name():
    with pytest.raises(MnaError, match="bad table: bdrive output node 'out-' is not a node name"):
        table_netlist().add(TableCurrent("bdrive", "in", "out-", settle_table()))


def test_table_output_counts_as_a_path_to_ground():
    netlist = table_netlist()
    netlist.add(TableCurrent("bdrive", "in", "out", settle_table()))
    netlist.check()
    assert netlist.nodes() == ["in", "out"]
    assert netlist.drivers() == [netlist.elements[-1]]


def test_read_refuses_a_table_card():
    with pytest.raises(MnaError, match="^table card, line 3: unknown element bdrive$"):
        mna.read("* table card\nvin in 0 pwl(0 0 1n 1.8)\nbdrive 0 out i = pwl(v(out), 0, 1, 1, 0)\n"
                 "cload out 0 1f\n")


def test_read_refuses_a_written_table_deck():
    netlist = settle()
    text = netlist.deck(2.5 * NS, netlist.largest_step())
    with pytest.raises(MnaError, match=r"^table settle, line \d+: unknown element bdrive$"):
        mna.read(text)


# Damping of the Newton steps

KNEE_OUTPUT = (-0.5, 0.9, 1.1, 2.5)
STEEP, SHALLOW = 10e-3, 0.1e-3


def knee_current(volts: float) -> float:
    """10 mA/V through zero at 1 V, 0.1 mA/V beyond 0.1 V either side of it."""
    offset = volts - 1.0
    if abs(offset) <= 0.1:
        return -STEEP * offset
    return -math.copysign(STEEP * 0.1, offset) - SHALLOW * (offset - math.copysign(0.1, offset))


def knee_netlist() -> Netlist:
    row = [knee_current(volts) for volts in KNEE_OUTPUT]
    netlist = Netlist("table knee")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 1 * NS), (0.0, VDD)))
    netlist.add(TableCurrent("bdrive", "in", "out", Table((0.0, VDD), KNEE_OUTPUT, [row, row])))
    netlist.capacitor("cload", "out", "0", LOAD)
    return netlist


def test_undamped_newton_on_the_knee_cycles():
    # From 0 V the shallow slope throws Newton to 10.9 V and back to -8.9 V for ever
    table = knee_netlist().drivers()[0].table
    volts, visited = 0.0, []
    for _ in range(6):
        value, _, slope = table.slope(0.0, volts, extend=True)
        volts -= value / slope
        visited.append(volts)
    assert visited == pytest.approx([10.9, -8.9] * 3, rel=1e-12)


def test_dc_point_on_the_knee_converges_from_afar(monkeypatch):
    monkeypatch.setattr(mna, "GMIN_STEPS", ())
    result = mna.transient(knee_netlist(), 2 * NS, nodes=["out"])
    assert result.wave("out")[0] == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(result.wave("out") - 1.0)) < 1e-9


def test_dc_point_on_the_knee_needs_damping(monkeypatch):
    # One halving allowed means none taken, so the first step across cells must lower the residual
    monkeypatch.setattr(mna, "DAMPING_LIMIT", 1)
    monkeypatch.setattr(mna, "GMIN_STEPS", ())
    with pytest.raises(MnaError, match="^table knee: DC Newton step found no lower residual after 1 halvings, and "
                                       "gmin stepping stopped at 0 S: DC Newton step found no lower residual after "
                                       "1 halvings$"):
        mna.transient(knee_netlist(), 2 * NS)


def test_gmin_stepping_reaches_the_knee_without_damping(monkeypatch):
    monkeypatch.setattr(mna, "DAMPING_LIMIT", 1)
    result = mna.transient(knee_netlist(), 2 * NS, nodes=["out"])
    assert result.wave("out")[0] == pytest.approx(1.0, abs=1e-9)


def test_dc_point_of_the_inverter_converges_from_afar(monkeypatch):
    # From 0 V the pull-up cell is nearly flat, so the first Newton step lands tens of kV away
    monkeypatch.setattr(mna, "GMIN_STEPS", ())
    table = inverter_table()
    value, _, slope = table.slope(0.0, 0.0)
    assert abs(value / slope) > 1e3
    result = mna.transient(inverter("rise"), 0.6 * NS)
    assert result.wave("out")[0] == pytest.approx(VDD, abs=1e-9)


def flat_start() -> Netlist:
    """1 mA into the load up to 1.7 V, falling through zero at 1.8 V, so flat in the output from 0 V."""
    row = [1e-3, 1e-3, 1e-3, -1e-3]
    netlist = Netlist("table flat start")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 1 * NS), (0.0, VDD)))
    netlist.add(TableCurrent("bdrive", "in", "out", Table((0.0, VDD), (-0.2, 0.5, 1.7, 1.9), [row, row])))
    netlist.capacitor("cload", "out", "0", LOAD)
    return netlist


def test_ngspice_puts_the_flat_start_at_its_zero(tmp_path):
    netlist = flat_start()
    text = (f"* {netlist.title}\n" + "\n".join(netlist.element_lines())
            + "\n.control\nset numdgt=15\nop\nlet settled = v(out)\nprint settled\n.endc\n.end\n")
    printed = mna.measured_values(netlist.title, ngspice.run(text, tmp_path, "flat_start.sp"))
    assert printed["settled"] == pytest.approx(VDD, abs=1e-6)


def test_dc_point_from_a_cell_flat_in_the_output():
    result = mna.transient(flat_start(), 2 * NS, nodes=["out"])
    assert result.wave("out")[0] == pytest.approx(VDD, abs=1e-9)


def test_newton_alone_fails_in_a_cell_flat_in_the_output(monkeypatch):
    monkeypatch.setattr(mna, "GMIN_STEPS", ())
    with pytest.raises(MnaError, match="^table flat start: singular DC matrix with the table sources: .*, and gmin "
                                       "stepping stopped at 0 S: singular DC matrix"):
        mna.transient(flat_start(), 2 * NS)


@pytest.mark.parametrize("limit", [3, 4], ids=["past", "inside"])
def test_gmin_stepping_against_the_newton_limit_names_both_failures(monkeypatch, limit):
    # From the flat start, the step at 0.1 mS needs four Newton steps
    monkeypatch.setattr(mna, "DC_NEWTON_LIMIT", limit)
    if limit == 4:
        assert mna.transient(flat_start(), 2 * NS, nodes=["out"]).wave("out")[0] == pytest.approx(VDD, abs=1e-9)
        return
    with pytest.raises(MnaError, match="^table flat start: singular DC matrix with the table sources: .*, and gmin "
                                       "stepping stopped at 0.0001 S: DC point not converged in 3 Newton steps$"):
        mna.transient(flat_start(), 2 * NS)


FOLLOWER_HALF = 5e-3
FOLLOWER_LIMIT = 1e-3
FOLLOWER_LEAK = 1e-5


def follower_current(target: float, volts: float) -> float:
    """1 mA towards the target, falling to zero over the last 5 mV, which is under one step's travel."""
    offset = target - volts
    if abs(offset) <= FOLLOWER_HALF:
        return FOLLOWER_LIMIT * offset / FOLLOWER_HALF
    return math.copysign(FOLLOWER_LIMIT, offset) + FOLLOWER_LEAK * (offset - math.copysign(FOLLOWER_HALF, offset))


def follower() -> Netlist:
    output_axis = (-0.3, -FOLLOWER_HALF, FOLLOWER_HALF, 0.9, VDD - FOLLOWER_HALF, VDD + FOLLOWER_HALF, 2.1)
    rows = [[follower_current(target, volts) for volts in output_axis] for target in (0.0, VDD)]
    netlist = Netlist("table follower")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 0.2 * NS, 1.2 * NS), (0.0, 0.0, VDD)))
    netlist.add(TableCurrent("bdrive", "in", "out", Table((0.0, VDD), output_axis, rows)))
    netlist.capacitor("cload", "out", "0", LOAD)
    netlist.probe("out", "out", 0.0, VDD, [Edge("rise", 0.0, 0.7 * NS)])
    return netlist


def test_follower_overshoots_the_knee_without_damping(monkeypatch):
    monkeypatch.setattr(mna, "DAMPING_LIMIT", 1)
    with pytest.raises(MnaError, match=r"^table follower: Newton step of the table sources found no lower residual "
                                       r"after 1 halvings at [0-9.e-]+ s$"):
        mna.transient(follower(), 4 * NS)


def test_follower_with_damping_against_ngspice(tmp_path):
    netlist = follower()
    result = mna.transient(netlist, 4 * NS)
    wave = result.wave("out")
    assert wave[-1] == pytest.approx(VDD, abs=1e-6)
    assert wave.max() < VDD + FOLLOWER_HALF
    ours = mna.measure(netlist, result)

    output = ngspice.run(netlist.deck(4 * NS, netlist.largest_step()), tmp_path, "follower.sp")
    assert_figures_agree(ours, mna.reference_figures(netlist, output))
