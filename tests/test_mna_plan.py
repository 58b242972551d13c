import bisect
import math

import numpy as np
import pytest

from jiskin.sim import mna
from jiskin.sim.mna import Edge, MnaError, Netlist, Pwl

PS = 1e-12
NS = 1e-9
STOP = 3 * NS

# 1 ps through the 50 ps ramp, 200 ps from 80 ps, which is no corner of the source, and 20 ps from 1.5 ns
PLAN = [(0.0, 1 * PS), (80 * PS, 200 * PS), (1.5 * NS, 20 * PS)]


def rc_step() -> Netlist:
    netlist = Netlist("rc step")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 50 * PS), (0.0, 1.0)))
    netlist.resistor("rdriver", "in", "out", 1e3)
    netlist.capacitor("cload", "out", "0", 1e-12)
    netlist.probe("out", "out", 0.0, 1.0, [Edge("rise", 0.0, 25 * PS)])
    return netlist


def piece_limits(times: np.ndarray, plan) -> np.ndarray:
    """The largest step of the piece in which each accepted step starts."""
    starts = [start for start, _ in plan]
    return np.array([plan[bisect.bisect_right(starts, time * (1.0 + 1e-12)) - 1][1] for time in times[:-1]])


# Checking a plan

@pytest.mark.parametrize("plan, message", [
    ([(1 * PS, 1 * PS)], "starts at t = 0"),
    ([(-1 * PS, 1 * PS)], "starts at t = 0"),
    ([(0.0, 1 * PS), (80 * PS, 10 * PS), (80 * PS, 20 * PS)], "does not lie after"),
    ([(0.0, 1 * PS), (80 * PS, 10 * PS), (79 * PS, 20 * PS)], "does not lie after"),
    ([(0.0, 1 * PS), (STOP, 10 * PS)], "before the stop"),
    ([(0.0, 1 * PS), (STOP * (1.0 + 1e-9), 10 * PS)], "before the stop"),
    ([(0.0, 0.0)], "largest step of 0.0"),
    ([(0.0, 1 * PS), (80 * PS, -10 * PS)], "largest step of -1e-11"),
    ([], "an empty step plan"),
])
def test_a_bad_plan_fails(plan, message):
    with pytest.raises(MnaError, match=message):
        mna.transient(rc_step(), STOP, plan=plan)


@pytest.mark.parametrize("piece", [
    (0.0,),
    (0.0, 1 * PS, 2 * PS),
    None,
    "0 1p",
    (0.0, "1p"),
    (0.0, math.nan),
    (math.inf, 1 * PS),
    (0.0, True),
])
def test_a_garbled_piece_fails(piece):
    with pytest.raises(MnaError, match="step plan"):
        mna.step_plan("rc step", [piece], STOP)


def test_a_plan_just_inside_its_limits_is_kept():
    plan = [(0, 1e-30), (STOP * (1.0 - 1e-9), 10 * PS)]
    assert mna.step_plan("rc step", plan, STOP) == [(0.0, 1e-30), (STOP * (1.0 - 1e-9), 10 * PS)]


# Running a plan

@pytest.fixture(scope="module")
def planned():
    netlist = rc_step()
    return netlist, mna.transient(netlist, STOP, plan=PLAN)


def test_planned_rc_step_meets_its_closed_form(planned):
    # Delay ln 2 RC from the ramp's middle and slew ln 4 RC, as in test_mna; the 50% crossing
    # lies in the 200 ps piece and the 80% crossing in the 20 ps piece
    netlist, result = planned
    figures = mna.measure(netlist, result)[("out", 1)]

    # pytest.approx adds 1e-12 to any tolerance unless abs is given, a whole picosecond here
    assert figures.delay == pytest.approx(math.log(2.0) * NS, rel=0.01, abs=0.0)
    assert figures.slew == pytest.approx(math.log(4.0) * NS, rel=0.01, abs=0.0)


def test_planned_steps_keep_to_each_piece(planned):
    _, result = planned
    steps = np.diff(result.times)
    limits = piece_limits(result.times, PLAN)
    assert np.all(steps <= limits * (1.0 + 1e-9))

    # The long piece takes steps well past the first piece's, and the last one is held to its own
    middle = (result.times[:-1] >= 80 * PS) & (result.times[:-1] < 1.5 * NS)
    last = result.times[:-1] >= 1.5 * NS
    assert steps[middle].max() >= 50 * PS
    assert steps[last].max() == pytest.approx(20 * PS, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("start", [80 * PS, 1.5 * NS])
def test_each_piece_starts_on_an_accepted_time(planned, start):
    _, result = planned
    assert np.min(np.abs(result.times - start)) <= 1e-9 * start


def test_a_plan_of_one_piece_holds_the_step_everywhere():
    netlist = rc_step()
    result = mna.transient(netlist, STOP, plan=[(0.0, 5 * PS)])
    assert np.diff(result.times).max() <= 5 * PS * (1.0 + 1e-9)
    assert mna.measure(netlist, result)[("out", 1)].delay == pytest.approx(math.log(2.0) * NS, rel=0.01, abs=0.0)


def test_a_plan_that_is_no_list_fails():
    with pytest.raises(mna.MnaError, match="not a list of pieces"):
        mna.step_plan("plan", 5, 1e-9)
