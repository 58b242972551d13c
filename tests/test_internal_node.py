import dataclasses

import numpy as np
import pytest

from conftest import FIXTURES
from jiskin.char.cells import cell
from jiskin.common.measure import HIGH, LOW, Timing
from jiskin.common.table import Table
from jiskin.driver import model as driver
from jiskin.driver.playback import Load, Wire, table_netlist
from jiskin.sim import mna

PS = 1e-12
CLKBUF = cell("clkbuf_4")
INTERNAL = "a_27_47"
EDGES = ("rise", "fall")

# a_27_47 is the input inverted, so it moves against X
INTERNAL_SENSE = {"rise": "fall", "fall": "rise"}

# Between the two record loads, a point that the capacitance fit never saw
LOAD = Load("30fF", lumped=30e-15)

# The good model against the transistors at tt into 30 fF, on a_27_47: output rise 1.0 ps late with a
# slew 1.5% short, output fall 2.2 ps early with a slew 3.4% long. A doubled first stage is 26 to 38 ps
# early with a slew 32% to 43% short. Exchanged edges miss on delay alone, by 6.1 and 9.3 ps, so the
# delay bound sits between 2.2 and 6.1 ps.
DELAY_BOUND = 3.5 * PS
SLEW_SHARE = 0.08

# A lumped load reads nothing of the wire
NO_WIRE = Wire(0.0, 0.0, {})


def misses(model: Timing, transistor: Timing) -> list[str]:
    """Each figure of the model that lies outside its bound of the transistors' figure."""
    found = []
    if abs(model.delay - transistor.delay) > DELAY_BOUND:
        found.append(f"delay {model.delay / PS:.2f} ps against {transistor.delay / PS:.2f} ps")
    if abs(model.slew - transistor.slew) > SLEW_SHARE * transistor.slew:
        found.append(f"slew {model.slew / PS:.2f} ps against {transistor.slew / PS:.2f} ps")
    return found


def internal_timing(times: np.ndarray, wave: np.ndarray, vdd: float, edge: str, what: str) -> Timing:
    """Delay from the input's 50% time and 20% to 80% slew of a_27_47 on the given output edge."""
    sense = INTERNAL_SENSE[edge]
    found = {label: mna.crossing(times, wave, share * vdd, sense, 0.0, what)
             for label, share in (("t20", LOW), ("t50", mna.MIDDLE), ("t80", HIGH))}
    return mna.timing(found, mna.Edge(sense, 0.0, driver.input_half()), what)


# Comparison

def test_comparison_takes_figures_inside_both_bounds():
    assert misses(Timing(103.4 * PS, 86.3 * PS), Timing(100 * PS, 80 * PS)) == []
    assert misses(Timing(96.6 * PS, 73.7 * PS), Timing(100 * PS, 80 * PS)) == []


@pytest.mark.parametrize("model, word", [
    (Timing(103.6 * PS, 80 * PS), "delay"),
    (Timing(96.4 * PS, 80 * PS), "delay"),
    (Timing(100 * PS, 86.5 * PS), "slew"),
    (Timing(100 * PS, 73.5 * PS), "slew"),
])
def test_comparison_misses_figures_just_past_a_bound(model, word):
    found = misses(model, Timing(100 * PS, 80 * PS))
    assert len(found) == 1 and found[0].startswith(word)


# clkbuf_4 model and transistors

@pytest.fixture(scope="module")
def setting(tt, tt_models, tmp_path_factory):
    netlist = FIXTURES / f"{CLKBUF.name}.spice"
    arc = CLKBUF.arcs[0]
    links = driver.chain(driver.devices(netlist, CLKBUF.name), arc.output, CLKBUF.inputs)
    return driver.Setting(CLKBUF, arc, tt, netlist, tt_models, tmp_path_factory.mktemp("clkbuf"), tuple(links))


@pytest.fixture(scope="module")
def model(setting):
    stages = []
    for number, link in enumerate(setting.links):
        table, density = driver.refine(*driver.sweep(setting, number))
        stages.append(driver.Stage(link.control, link.output, table, density))

    edges = {}
    for edge in EDGES:
        records = [driver.trajectory(setting, edge, load) for load in driver.RECORD_LOADS]
        fits = driver.fit_capacitances(stages, records, CLKBUF.name, edge)
        # The solver playback reads no Thevenin sweep, so none is run
        edges[edge] = driver.EdgeModel(edge, tuple(fit.ground for fit in fits), tuple(fit.miller for fit in fits),
                                       tuple(fit.feed for fit in fits),
                                       tuple(float(wave[0]) for wave in records[0].waves[1:]),
                                       tuple(fit.residual for fit in fits), sweep=None)
    return driver.Model(CLKBUF.name, setting.arc, setting.corner.name, setting.corner.vdd, tuple(stages), edges)


@pytest.fixture(scope="module")
def transistors(setting):
    """a_27_47 of the transistor cell into LOAD on each output edge, from the run that the fit records."""
    figures = {}
    for edge in EDGES:
        record = driver.trajectory(setting, edge, LOAD.lumped)
        figures[edge] = internal_timing(record.times, record.waves[1], setting.corner.vdd, edge,
                                        f"transistors, {INTERNAL} on output {edge}")
    return figures


def solved(model: driver.Model, edge: str) -> Timing:
    netlist = table_netlist(model, edge, LOAD, NO_WIRE)
    result = mna.transient(netlist, driver.settle_time(CLKBUF, LOAD.lumped), nodes=[INTERNAL])
    return internal_timing(result.times, result.wave(INTERNAL), model.vdd, edge,
                           f"{netlist.title}, {INTERNAL}")


def test_model_chain_keeps_the_internal_node(model):
    assert [stage.output for stage in model.stages] == [INTERNAL, CLKBUF.output]
    assert model.internal == [INTERNAL]


@pytest.mark.parametrize("edge", EDGES)
def test_internal_node_follows_the_transistors(model, transistors, edge):
    assert misses(solved(model, edge), transistors[edge]) == []


# Faulty models

@pytest.mark.parametrize("edge", EDGES)
def test_first_stage_of_doubled_current_misses(model, transistors, edge):
    first = model.stages[0]
    doubled = dataclasses.replace(first, table=Table(first.table.first, first.table.second,
                                                     2.0 * np.array(first.table.values)))
    faulty = dataclasses.replace(model, stages=(doubled,) + model.stages[1:])
    assert misses(solved(faulty, edge), transistors[edge])


@pytest.mark.parametrize("edge", EDGES)
def test_exchanged_edges_miss(model, transistors, edge):
    faulty = dataclasses.replace(model, edges={"rise": model.edges["fall"], "fall": model.edges["rise"]})
    assert misses(solved(faulty, edge), transistors[edge])
