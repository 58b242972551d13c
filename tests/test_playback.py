import math

import numpy as np
import pytest

from conftest import FIXTURES
from jiskin.char.cells import Arc, cell
from jiskin.common import ngspice
from jiskin.common.measure import HIGH, LOW, Timing
from jiskin.common.table import Table
from jiskin.driver import model as driver, playback, thevenin
from jiskin.driver.model import Control, Density, DriverError, EdgeModel, Link, Model, Stage
from jiskin.driver.playback import FLOOR, SHARE, Load, Playback, Wire
from jiskin.sim import mna

PS = 1e-12
FF = 1e-15
VDD = 1.8
INV = cell("inv_2")
CLKBUF = cell("clkbuf_4")


# Measuring a recorded wave

REFERENCE = 50 * PS
START = 100 * PS
RAMP = 200 * PS
END = 1000 * PS


def probe(sense):
    return mna.Probe("out", "out", 0.0, VDD, (mna.Edge(sense, 0.0, REFERENCE),))


def ramp_wave(sense, top=VDD):
    """A straight edge from one rail, or from 0 V up to top where a rising wave stalls."""
    times = np.array([0.0, START, START + RAMP, END])
    values = np.array([0.0, 0.0, top, top]) if sense == "rise" else np.array([VDD, VDD, 0.0, 0.0])
    return times, values


def rising_stall(top):
    """A rise that reaches top at 300 ps and then holds, and the time it passes 20% of the rail."""
    times, values = ramp_wave("rise", top)
    return times, values, START + RAMP * LOW * VDD / top


@pytest.mark.parametrize("sense", ["rise", "fall"])
def test_complete_ramp_gives_delay_and_slew_by_hand(sense):
    times, values = ramp_wave(sense)
    edge = playback.wave_edge(times, values, probe(sense), "ramp")
    assert edge.complete
    assert edge.timing.delay == pytest.approx(START + 0.5 * RAMP - REFERENCE, rel=1e-12)
    assert edge.timing.slew == pytest.approx((HIGH - LOW) * RAMP, rel=1e-12)


def test_stall_below_20_percent_bounds_the_delay_by_the_end():
    times, values, _ = rising_stall(0.1 * VDD)
    edge = playback.wave_edge(times, values, probe("rise"), "stall")
    assert not edge.complete and not edge.delay_exact
    assert edge.timing == Timing(END - REFERENCE, 0.0)


def test_stall_between_20_and_50_percent_bounds_both_by_the_end():
    # Past 20% the slew has begun, so its lower bound runs from there to the end
    times, values, t20 = rising_stall(0.4 * VDD)
    edge = playback.wave_edge(times, values, probe("rise"), "stall")
    assert not edge.complete and not edge.delay_exact
    assert edge.timing.delay == pytest.approx(END - REFERENCE, rel=1e-12)
    assert edge.timing.slew == pytest.approx(END - t20, rel=1e-12)


def test_stall_between_50_and_80_percent_keeps_the_delay():
    times, values, t20 = rising_stall(0.7 * VDD)
    t50 = START + RAMP * 0.5 / 0.7
    edge = playback.wave_edge(times, values, probe("rise"), "stall")
    assert not edge.complete and edge.delay_exact
    assert edge.timing.delay == pytest.approx(t50 - REFERENCE, rel=1e-12)
    assert edge.timing.slew == pytest.approx(END - t20, rel=1e-12)


# Playback bound of an unfinished edge

TRANSISTOR = Timing(100 * PS, 20 * PS)
# 5% of the 100 ps delay is above the 2 ps floor, 5% of the 20 ps slew is under it
DELAY_BOUND = SHARE * TRANSISTOR.delay
SLEW_BOUND = FLOOR


def unfinished(table, delay_exact=False):
    return Playback("inv_2", "fall", "10fF", "out", TRANSISTOR, table, table, table_complete=False,
                    table_delay_exact=delay_exact)


@pytest.mark.parametrize("table, which", [
    (Timing(TRANSISTOR.delay + 1.001 * DELAY_BOUND, 0.0), "delay at least"),
    (Timing(TRANSISTOR.delay, TRANSISTOR.slew + 1.001 * SLEW_BOUND), "slew at least"),
])
def test_unfinished_edge_past_its_bound_is_a_lower_bound(table, which):
    value, name = unfinished(table).excess("table")
    assert value == pytest.approx(1.001, rel=1e-9)
    assert name == which


@pytest.mark.parametrize("table", [
    Timing(TRANSISTOR.delay + 0.999 * DELAY_BOUND, 0.0),
    Timing(TRANSISTOR.delay, TRANSISTOR.slew + 0.999 * SLEW_BOUND),
    Timing(TRANSISTOR.delay - 10 * PS, TRANSISTOR.slew - 10 * PS),
], ids=["delay inside", "slew inside", "both below the transistors"])
def test_unfinished_edge_inside_its_bound_is_undecided(table):
    with pytest.raises(DriverError, match="undecided"):
        unfinished(table).excess("table")


@pytest.mark.parametrize("delay_share, slew_share, which", [
    (1.2, 1.5, "slew at least"),
    (1.5, 1.2, "delay at least"),
])
def test_unfinished_edge_gives_the_larger_bound(delay_share, slew_share, which):
    table = Timing(TRANSISTOR.delay + delay_share * DELAY_BOUND, TRANSISTOR.slew + slew_share * SLEW_BOUND)
    value, name = unfinished(table).excess("table")
    assert value == pytest.approx(1.5, rel=1e-9)
    assert name == which


@pytest.mark.parametrize("share", [-1.5, 1.5], ids=["early", "late"])
def test_unfinished_edge_past_50_percent_judges_its_delay_in_full(share):
    # A delay measured at the 50% crossing counts early as well as late, with the plain label
    table = Timing(TRANSISTOR.delay + share * DELAY_BOUND, 0.0)
    value, name = unfinished(table, delay_exact=True).excess("table")
    assert value == pytest.approx(1.5, rel=1e-9)
    assert name == "delay"


def test_unfinished_edge_with_its_delay_inside_and_no_slew_past_is_undecided():
    with pytest.raises(DriverError, match="undecided"):
        unfinished(Timing(TRANSISTOR.delay - 0.999 * DELAY_BOUND, TRANSISTOR.slew), delay_exact=True).excess("table")


def test_finished_edge_keeps_the_plain_label():
    result = Playback("inv_2", "fall", "10fF", "out", TRANSISTOR, TRANSISTOR, TRANSISTOR)
    assert result.complete("table")
    assert result.excess("table") == (0.0, "delay")


# Reading the recorded waves

WAVE_TIMES = np.array([0.0, 1e-10, 1e-10, 2e-10, 3e-10])


def wave_lines():
    """wrdata rows of two vectors, each beside its own time, with the repeated point that ngspice writes."""
    return [f" {time:.9e}  {1e10 * time:.9e}  {time:.9e}  {VDD - 1e10 * time:.9e}" for time in WAVE_TIMES]


def write_waves(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_read_back_without_the_repeated_point(tmp_path):
    times, (first, second) = driver.read_waves(write_waves(tmp_path / "waves.txt", wave_lines()), 2)
    assert times.tolist() == pytest.approx([0.0, 1e-10, 2e-10, 3e-10], rel=1e-9)
    assert first.tolist() == pytest.approx([0.0, 1.0, 2.0, 3.0], rel=1e-9)
    assert second.tolist() == pytest.approx([1.8, 0.8, -0.2, -1.2], rel=1e-9)


def missing_column(lines):
    return [line.rsplit(maxsplit=1)[0] for line in lines]


def garbled(lines):
    return lines[:2] + [lines[2].replace("e-10", "e-1x", 1)] + lines[3:]


def not_a_number(lines):
    return lines[:2] + [" ".join(lines[2].split()[:3] + ["nan"])] + lines[3:]


def two_rows(lines):
    return lines[:2]


def empty(lines):
    return []


def shifted_time(lines):
    words = lines[3].split()
    words[2] = f"{2.001e-10:.9e}"
    return lines[:3] + [" ".join(words)] + lines[4:]


@pytest.mark.parametrize("change, message", [
    (missing_column, "not a finite record of 2 waves"),
    (garbled, "unreadable waves"),
    (not_a_number, "not a finite record"),
    (two_rows, "not a finite record"),
    (shifted_time, "do not share their time points"),
    pytest.param(empty, "not a finite record", marks=pytest.mark.filterwarnings("ignore:loadtxt:UserWarning")),
])
def test_bad_waves_file_fails(tmp_path, change, message):
    path = write_waves(tmp_path / "waves.txt", change(wave_lines()))
    with pytest.raises(ngspice.SimulationError, match=message):
        driver.read_waves(path, 2)


def test_missing_waves_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="unreadable waves"):
        driver.read_waves(tmp_path / "waves.txt", 2)


# Settled levels

SETTLED_BOUND = driver.SETTLED * VDD


@pytest.mark.parametrize("edge, level, settled", [
    ("rise", VDD - 0.999 * SETTLED_BOUND, True),
    ("rise", VDD - 1.001 * SETTLED_BOUND, False),
    ("fall", 0.999 * SETTLED_BOUND, True),
    ("fall", 1.001 * SETTLED_BOUND, False),
    ("fall", None, False),
], ids=["rise inside", "rise past", "fall inside", "fall past", "missing"])
def test_settled_level_against_one_percent_of_the_rail(edge, level, settled):
    values = {"out_level": VDD if edge == "rise" else 0.0}
    values["far_level"] = level
    if level is None:
        values.pop("far_level")
    probe_list = [mna.Probe(name, name, 0.0, VDD, (mna.Edge(edge, 0.0, 0.0),)) for name in ("out", "far")]
    if settled:
        playback.settled_levels("settle", probe_list, values, edge, VDD)
    else:
        with pytest.raises(ngspice.SimulationError, match="far ends at .* not settled"):
            playback.settled_levels("settle", probe_list, values, edge, VDD)


# Charge through the source resistance

RESISTANCE = 1000.0
CAPACITANCE = 100 * FF
TAU = RESISTANCE * CAPACITANCE


def step_result(edge):
    """A step source into RC, so the current through R is VDD / R exp(-t / tau) in magnitude."""
    times = np.linspace(0.0, 5 * TAU, 20001)
    decay = VDD * np.exp(-times / TAU)
    if edge == "rise":
        waves = {"source": np.full_like(times, VDD), "out": VDD - decay}
    else:
        waves = {"source": np.zeros_like(times), "out": decay}
    return mna.Result(f"step {edge}", times, waves, len(times) - 1, 0, 1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delivered_charge_to_the_half_crossing_by_hand(edge):
    # Up to tau ln 2 the capacitor takes half the swing, so the charge is C VDD / 2
    charge, crossing = playback.delivered_charge(step_result(edge), RESISTANCE, 0.5 * VDD, edge)
    assert crossing == pytest.approx(TAU * math.log(2.0), rel=1e-6)
    assert charge == pytest.approx(0.5 * VDD * CAPACITANCE, rel=1e-4)


# Thevenin source of a load

FAMILY = thevenin.Source(15 * PS, 40 * PS, 1500.0)
FAMILY_LOADS = driver.THEVENIN_LOADS
FAMILY_SWEEP = thevenin.Sweep(FAMILY_LOADS, tuple(FAMILY.delay(load) for load in FAMILY_LOADS),
                              tuple(FAMILY.slew(load) for load in FAMILY_LOADS))
# A thin line of 200 ohm/mm and 0.2 pF/mm, resistive enough over 3 mm to shield part of its capacitance
HAND_WIRE = Wire(200e3, 0.2e-9, {"rise": 2.5 * FF, "fall": 2.4 * FF})


def family_model() -> Model:
    table = Table((0.0, 0.9, 1.8), (0.0, 0.9, 1.8), np.zeros((3, 3)))
    density = Density(0.0, 0.0, 0.0, 0.0, 0.0, 1, 0.0)
    stages = (Stage(Control("A", pin=True), "Y", table, density),)
    edges = {edge: EdgeModel(edge, (2.1 * FF,), (0.6 * FF,), (0.0,), (level,), (0.0,), FAMILY_SWEEP)
             for edge, level in (("rise", 0.0), ("fall", VDD))}
    return Model(INV.name, Arc("A", "Y", "negative_unate"), "tt", VDD, stages, edges)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_source_for_a_lumped_load_is_the_fit_there(edge):
    load = Load("100fF", lumped=100 * FF)
    assert playback.source_for(family_model(), edge, load, HAND_WIRE) == thevenin.fit(FAMILY_SWEEP, 100 * FF)


def test_source_for_a_line_sees_part_of_its_capacitance(monkeypatch):
    found = []
    solve = thevenin.effective_capacitance

    def recorded(*args, **kwargs):
        found.append(solve(*args, **kwargs))
        return found[-1]

    monkeypatch.setattr(thevenin, "effective_capacitance", recorded)
    load = Load("3mm", length=3e-3)
    source = playback.source_for(family_model(), "fall", load, HAND_WIRE)
    (effective,) = found
    assert source == effective.source == thevenin.fit(FAMILY_SWEEP, effective.capacitance)
    assert HAND_WIRE.receiver["fall"] < effective.capacitance < HAND_WIRE.total(load, "fall")


# Made-up runs of the model's decks

@pytest.fixture
def setting(tt, tt_models, inv_netlist, tmp_path):
    links = (Link(Control("A", pin=True), "Y"),)
    return driver.Setting(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "driver", links)


@pytest.fixture
def chained(tt, tt_models, tmp_path):
    links = (Link(Control("A", pin=True), "a_27_47"), Link(Control("a_27_47", pin=False), "X"))
    return driver.Setting(CLKBUF, CLKBUF.arcs[0], tt, FIXTURES / f"{CLKBUF.name}.spice", tt_models,
                          tmp_path / "driver", links)


def made_up_run(monkeypatch, output, files=None, decks=None):
    """ngspice.run as the driver calls it, writing the deck and any given files into the deck's folder."""
    def run(text, folder, name="deck.sp"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        if decks is not None:
            decks.append(text)
        for file_name, content in (files or {}).items():
            (folder / file_name).write_text(content)
        return output

    monkeypatch.setattr(driver.ngspice, "run", run)


def flat_sweep(vdd):
    """wrdata rows of a nested sweep over the fine axis, output inner, at one current throughout."""
    axis = driver.fine_axis(vdd)
    return "\n".join(f" {output:.9e}  1.000000000e-04" for _ in axis for output in axis) + "\n"


@pytest.mark.parametrize("number, control, output, held", [
    (0, "A", "a_27_47", "X"),
    (1, "a_27_47", "X", "A"),
])
def test_sweep_forces_its_stage_and_holds_the_rest_of_the_chain(monkeypatch, chained, tt, number, control,
                                                              output, held):
    decks = []
    made_up_run(monkeypatch, "", {"sweep.txt": flat_sweep(tt.vdd)}, decks)
    axis, currents = driver.sweep(chained, number)
    assert currents.shape == (len(axis), len(axis))
    assert np.all(currents == 1e-4)

    (text,) = decks
    lines = text.splitlines()
    assert f"vcontrol {control} 0 0" in lines
    assert f"voutput {output} 0 0" in lines
    assert [line for line in lines if line.startswith("vheld")] == [f"vheld_{held} {held} 0 0"]

    # The internal node is the probed copy's last port, wired to the node of its own name
    name = f"{CLKBUF.name}__a_27_47"
    (instance,) = [line.split() for line in lines if line.startswith("xdut ")]
    assert instance[1] == "A" and instance[-3:] == ["X", "a_27_47", name]
    probed = chained.folder / f"dc_{number}" / f"{name}.spice"
    assert f".include {probed.resolve()}" in lines


def test_sweep_of_a_pin_only_chain_holds_nothing(monkeypatch, setting, tt, inv_netlist):
    decks = []
    made_up_run(monkeypatch, "", {"sweep.txt": flat_sweep(tt.vdd)}, decks)
    driver.sweep(setting, 0)
    lines = decks[0].splitlines()
    assert "vcontrol A 0 0" in lines and "voutput Y 0 0" in lines
    assert not [line for line in lines if line.startswith("vheld")]
    (instance,) = [line.split() for line in lines if line.startswith("xdut ")]
    assert instance[-1] == INV.name
    assert f".include {inv_netlist.resolve()}" in lines


def trajectory_lines(tt):
    """wrdata rows of v(A) falling on the input ramp and v(Y) rising straight over the next 100 ps."""
    times = np.linspace(0.0, 1e-9, 201)
    start = driver.START + driver.RAMP
    control = np.interp(times, (0.0, driver.START, start), (tt.vdd, tt.vdd, 0.0))
    output = np.interp(times, (start, start + 100 * PS), (0.0, tt.vdd))
    return [f" {time:.9e}  {a:.9e}  {time:.9e}  {y:.9e}" for time, a, y in zip(times, control, output)]


def settled_line(level):
    return f"settled             =  {level:.6e} at=  1.000000e-09\n"


def test_trajectory_read_from_a_made_up_record(monkeypatch, setting, tt):
    decks = []
    made_up_run(monkeypatch, settled_line(tt.vdd), {"trajectory.txt": "\n".join(trajectory_lines(tt)) + "\n"}, decks)
    record = driver.trajectory(setting, "rise", 10 * FF)
    assert record.times[0] == 0.0 and record.times[-1] == pytest.approx(1e-9, rel=1e-9)
    pin, output = record.waves
    assert (pin[0], pin[-1]) == pytest.approx((tt.vdd, 0.0), abs=1e-9)
    assert (output[0], output[-1]) == pytest.approx((0.0, tt.vdd), abs=1e-9)
    assert "wrdata trajectory.txt v(A) v(Y)" in decks[0].splitlines()
    assert record.load == 10 * FF
    assert f"cload Y 0 {mna.text_number(10 * FF)}" in decks[0].splitlines()


def test_trajectory_records_the_internal_node_inside_the_cell(monkeypatch, chained, tt):
    decks = []
    times = np.linspace(0.0, 1e-9, 11)
    rows = [f" {time:.9e}  0.0  {time:.9e}  1.8  {time:.9e}  {1.8e9 * time:.9e}" for time in times]
    made_up_run(monkeypatch, settled_line(tt.vdd), {"trajectory.txt": "\n".join(rows) + "\n"}, decks)
    record = driver.trajectory(chained, "rise", 10 * FF)
    assert len(record.waves) == 3
    assert "wrdata trajectory.txt v(A) v(xdut.a_27_47) v(X)" in decks[0].splitlines()


def test_trajectory_whose_output_moves_the_wrong_way_fails(monkeypatch, setting, tt):
    made_up_run(monkeypatch, settled_line(0.0), {"trajectory.txt": "\n".join(trajectory_lines(tt)) + "\n"})
    with pytest.raises(ngspice.SimulationError, match="output Y does not fall"):
        driver.trajectory(setting, "fall", 10 * FF)


@pytest.mark.parametrize("level", [0.98, None], ids=["off the rail", "missing"])
def test_unsettled_trajectory_fails(monkeypatch, setting, tt, level):
    output = "" if level is None else settled_line(level * tt.vdd)
    made_up_run(monkeypatch, output, {"trajectory.txt": "\n".join(trajectory_lines(tt)) + "\n"})
    with pytest.raises(ngspice.SimulationError, match="output rise not settled"):
        driver.trajectory(setting, "rise", 10 * FF)


def garbled_record(lines):
    return lines[:5] + [lines[5].replace("e-", "e-x", 1)] + lines[6:]


@pytest.mark.parametrize("change, message", [
    (garbled_record, "unreadable waves"),
    (two_rows, "not a finite record of 2 waves"),
    (missing_column, "not a finite record"),
])
def test_bad_trajectory_file_fails(monkeypatch, setting, tt, change, message):
    made_up_run(monkeypatch, settled_line(tt.vdd), {"trajectory.txt": "\n".join(change(trajectory_lines(tt))) + "\n"})
    with pytest.raises(ngspice.SimulationError, match=message):
        driver.trajectory(setting, "rise", 10 * FF)


def test_missing_trajectory_file_fails(monkeypatch, setting, tt):
    made_up_run(monkeypatch, settled_line(tt.vdd))
    with pytest.raises(ngspice.SimulationError, match="unreadable waves"):
        driver.trajectory(setting, "rise", 10 * FF)


# Playback loads

def test_lumped_loads_run_from_5_ff_to_1_5_pf_at_four_a_decade_or_more():
    loads = np.array(playback.LUMPED)
    assert (loads[0], loads[-1]) == pytest.approx((5 * FF, 1.5e-12), rel=1e-12)
    ratios = loads[1:] / loads[:-1]
    assert ratios == pytest.approx(np.full(len(ratios), ratios[0]), rel=1e-12)
    # Eleven loads over 2.48 decades give 4.04 a decade, just inside the rule, where ten would give 3.63
    assert 1.0 < ratios[0] <= 10.0 ** (1 / 4)


def test_playback_lines_run_from_1_to_5_mm():
    assert playback.LENGTHS == pytest.approx((1e-3, 2e-3, 3e-3, 4e-3, 5e-3), rel=1e-12)
    lines = [load for load in playback.LOADS if load.line]
    assert [load.name for load in lines] == ["1mm", "2mm", "3mm", "4mm", "5mm"]
    names = [load.name for load in playback.LOADS]
    assert len(set(names)) == len(names) == len(playback.LUMPED) + len(playback.LENGTHS)


# Table axes in playback

def chained_model() -> Model:
    """Two stages whose output axes differ, so that a check against the wrong stage's axis shows."""
    density = Density(0.0, 0.0, 0.0, 0.0, 0.0, 1, 0.0)
    stages = (Stage(Control("A", pin=True), "a_27_47", Table((0.0, 1.8), (0.0, 1.8), np.zeros((2, 2))), density),
              Stage(Control("a_27_47", pin=False), "X", Table((0.0, 1.8), (-0.45, 2.25), np.zeros((2, 2))), density))
    return Model("sky130_fd_sc_hd__clkbuf_4", Arc("A", "X", "positive_unate"), "tt", VDD, stages, {})


@pytest.mark.parametrize("bottom, top, fails", [
    (-0.45, 2.25, False), (-0.4501, 1.8, True), (0.0, 2.2501, True), (math.nan, 1.8, True)],
    ids=["on the ends", "below", "above", "not measured"])
def test_stage_node_against_its_table_axis(bottom, top, fails):
    model = chained_model()
    values = {"table_bottom0": 0.0, "table_top0": 1.8, "table_bottom1": bottom, "table_top1": top}
    if math.isnan(bottom):
        values.pop("table_bottom1")
    nodes = ["xmodel_table.a_27_47", "out_table"]
    if fails:
        with pytest.raises(DriverError, match="node out_table spans"):
            playback.check_spans("spans", model, nodes, values)
    else:
        playback.check_spans("spans", model, nodes, values)


# Bench without the baseline

def test_bench_and_report_take_points_without_the_thevenin_baseline():
    transistor, table = Timing(100 * PS, 40 * PS), Timing(101 * PS, 41 * PS)
    point = Playback("inv_2", "rise", "5fF", "out", transistor, table, None)
    text = playback.bench_text([point], "tt")
    assert "playback_excess = 0.5000" in text.splitlines()
    assert "Thevenin" not in text
    assert playback.worst([point], "thevenin") == (-math.inf, None)
    assert playback.worst([point], "table")[0] == pytest.approx(0.5, rel=1e-9)
