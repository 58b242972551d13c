from dataclasses import replace

import numpy as np
import pytest

from jiskin.char import timing
from jiskin.char.cells import CellMiss, cell
from jiskin.char.timing import Measured, Movement, Point
from jiskin.common.ngspice import SimulationError

INV = cell("inv_2")
FIELDS = dict(delay_rise=3e-11, slew_rise=4e-11, level_rise=1.8, charge_rise=-1e-14,
              delay_fall=2e-11, slew_fall=3e-11, level_fall=0.0, charge_fall=-1e-15)


def line(index, **changes):
    values = dict(FIELDS, **changes)
    return f"@point {index} " + " ".join(f"{name}={values[name]}" for name in timing.FIELDS)


def runs(*points, step=1e-12):
    return [(Point(slew, load), step) for slew, load in points]


def collect(text, tt, points=((1e-10, 1e-14),)):
    return timing.collect(text, INV, INV.arcs[0], tt, runs(*points), "test output")


def measured(delay_rise=3e-11, slew_rise=4e-11, delay_fall=2e-11, slew_fall=3e-11, step=1e-12):
    return Measured({"rise": delay_rise, "fall": delay_fall}, {"rise": slew_rise, "fall": slew_fall},
                    {"rise": -1e-14, "fall": -1e-15}, step)


def test_window_by_hand():
    times = timing.window(60e-12, 1e-12, 1000.0)
    assert times["ramp"] == pytest.approx(100e-12)
    hold = 8 * 1000.0 * (1e-12 + timing.OWN_CAPACITANCE) + 0.5e-9
    assert times["t_fall"] == pytest.approx(timing.START + 100e-12 + hold)
    assert times["stop"] == pytest.approx(times["t_fall"] + 100e-12 + hold)


def test_output_edges_of_senses():
    assert INV.arcs[0].output_edge("rise") == "fall"
    assert cell("clkbuf_4").arcs[0].output_edge("rise") == "rise"


def test_collect_by_hand(tt):
    results = collect(line(0, delay_rise=-5e-12, slew_fall=6e-11), tt)
    point = Point(1e-10, 1e-14)
    assert results[point].delay == {"rise": -5e-12, "fall": 2e-11}
    assert results[point].slew == {"rise": 4e-11, "fall": 6e-11}
    assert results[point].step == 1e-12


def test_records_follow_the_order_of_the_runs(tt):
    text = line(1, delay_rise=7e-12) + "\n" + line(0, delay_rise=9e-12)
    results = collect(text, tt, points=((1e-10, 1e-14), (2e-10, 1e-14)))
    assert results[Point(1e-10, 1e-14)].delay["rise"] == 9e-12
    assert results[Point(2e-10, 1e-14)].delay["rise"] == 7e-12


def test_missing_point_fails(tt):
    with pytest.raises(SimulationError, match="no result"):
        collect(line(0), tt, points=((1e-10, 1e-14), (2e-10, 1e-14)))


def test_point_that_was_not_run_fails(tt):
    with pytest.raises(SimulationError, match="did not run"):
        collect(line(0) + "\n" + line(1), tt)


def test_garbled_record_fails(tt):
    with pytest.raises(SimulationError, match="not a number"):
        collect(line(0).replace("slew_fall=3e-11", "slew_fall=3e-1x"), tt)


def test_unsettled_output_fails(tt):
    with pytest.raises(SimulationError, match="not settled"):
        collect(line(0, level_rise=1.75), tt)


def test_settled_within_one_percent_passes(tt):
    collect(line(0, level_rise=1.8 - 0.0179, level_fall=0.0179), tt)


def test_just_past_settling_bound_fails(tt):
    with pytest.raises(SimulationError, match="not settled"):
        collect(line(0, level_fall=0.0181), tt)


def test_negative_slew_fails(tt):
    with pytest.raises(SimulationError, match="not positive"):
        collect(line(0, slew_fall=-1e-12), tt)


@pytest.mark.parametrize("rise, fall", [(60e-12, 30e-12), (30e-12, 60e-12)])
def test_step_limit_follows_the_shorter_output_edge(rise, fall):
    # 30 ps from 20% to 80% is a 50 ps edge, so the step may be 1 ps
    assert measured(slew_rise=rise, slew_fall=fall).step_limit == pytest.approx(1e-12)


@pytest.mark.parametrize("shortest", [Point(1e-9, 1e-14), Point(2e-9, 2e-14)])
def test_first_step_from_the_measured_neighbours(shortest):
    around = [Point(1e-9, 1e-14), Point(2e-9, 1e-14), Point(1e-9, 2e-14), Point(2e-9, 2e-14)]
    known = {point: measured(slew_rise=90e-12, slew_fall=120e-12) for point in around}
    known[shortest] = measured(slew_rise=30e-12, slew_fall=90e-12)
    # A point outside the cell with a shorter edge still has no say
    known[Point(4e-9, 4e-14)] = measured(slew_rise=6e-12, slew_fall=6e-12)
    assert timing.first_step(Point(1.5e-9, 1.5e-14), known, 1000.0) == pytest.approx(1e-12)


def test_first_step_without_neighbours_is_the_pilot():
    point = Point(1e-9, 1e-14)
    assert timing.first_step(point, {}, 1000.0) == pytest.approx(timing.pilot_step(point, 1000.0))
    assert timing.pilot_step(point, 1000.0) == pytest.approx(1e-9 / 0.6 / 50)


def test_point_over_its_step_limit_runs_again_at_half_the_limit(monkeypatch, tt, tmp_path):
    calls = []

    def simulate(cell, arc, corner, netlist, models, folder, runs, reltol):
        calls.append(runs)
        # The coarse run overstates the edge, as ngspice does
        found = {}
        for point, step in runs:
            slew = 300e-12 if step > 1e-11 else 100e-12
            found[point] = measured(slew_rise=slew, slew_fall=slew, step=step)
        return found

    monkeypatch.setattr(timing, "simulate", simulate)
    point = Point(20e-9, 5e-16)
    results = timing.measure(INV, INV.arcs[0], tt, None, [], tmp_path, [point])
    assert len(calls) == 3
    assert calls[1][0][1] == pytest.approx(0.5 * 300e-12 / 0.6 / 50)
    assert calls[2][0][1] == pytest.approx(0.5 * 100e-12 / 0.6 / 50)
    assert results[point].step <= results[point].step_limit


def test_point_that_never_meets_the_step_rule_fails(monkeypatch, tt, tmp_path):
    def simulate(cell, arc, corner, netlist, models, folder, runs, reltol):
        return {point: measured(slew_rise=step * 10, step=step) for point, step in runs}

    monkeypatch.setattr(timing, "simulate", simulate)
    with pytest.raises(SimulationError, match="step rule"):
        timing.measure(INV, INV.arcs[0], tt, None, [], tmp_path, [Point(1e-9, 1e-14)])


def test_tables_keep_rows_by_slew_and_columns_by_load():
    slews, loads = [1e-10, 2e-10], [1e-15, 2e-15, 3e-15]
    results = {Point(slew, load): measured(delay_rise=(row * 10 + column) * 1e-12)
               for row, slew in enumerate(slews) for column, load in enumerate(loads)}
    tables = timing.tables(INV.name, INV.arcs[0], results, slews, loads)
    assert tables.delay["rise"][1, 2] == pytest.approx(12e-12)
    assert tables.delay["rise"][0, 1] == pytest.approx(1e-12)


def test_tables_with_a_point_missing_fail():
    with pytest.raises(SimulationError, match="no result"):
        timing.tables(INV.name, INV.arcs[0], {Point(1e-10, 1e-15): measured()}, [1e-10, 2e-10], [1e-15])


def test_sample_is_the_corners_and_an_interior_point():
    slews, loads = [1.0, 2.0, 3.0, 4.0], [10.0, 20.0, 30.0]
    assert timing.sample_points(slews, loads) == [
        Point(1.0, 10.0), Point(1.0, 30.0), Point(4.0, 10.0), Point(4.0, 30.0), Point(3.0, 20.0),
    ]


def test_sample_on_axes_of_two_takes_the_cell_midpoint():
    assert timing.sample_points([1.0, 2.0], [10.0, 30.0])[-1] == Point(1.5, 20.0)


@pytest.mark.parametrize("value, finer", [(20.19e-12, 20e-12), (1000e-12, 1004.9e-12)])
def test_move_within_the_sample_bound_passes(value, finer):
    move = Movement(Point(1e-9, 1e-14), "cell_rise", value, finer)
    timing.check_converged(INV.name, INV.arcs[0], [move])


@pytest.mark.parametrize("value, finer", [(20.21e-12, 20e-12), (1000e-12, 1005.1e-12), (-1e-12, -1.21e-12)])
def test_move_just_past_the_sample_bound_fails(value, finer):
    move = Movement(Point(1e-9, 1e-14), "cell_rise", value, finer)
    with pytest.raises(CellMiss, match="not converged"):
        timing.check_converged(INV.name, INV.arcs[0], [move])


def test_move_that_is_not_a_number_fails():
    move = Movement(Point(1e-9, 1e-14), "cell_rise", float("nan"), 20e-12)
    with pytest.raises(CellMiss, match="not converged"):
        timing.check_converged(INV.name, INV.arcs[0], [move])


@pytest.mark.parametrize("delay_move, slew_move, table, ratio", [
    (0.75e-12, 0.1e-12, "cell_rise", 1.5),
    (0.25e-12, 0.3e-12, "fall_transition", 1.5),
])
def test_worst_figure_of_a_point_in_either_order(delay_move, slew_move, table, ratio):
    # cell_rise of 100 ps has a bound of 0.5 ps, fall_transition of 30 ps the floor of 0.2 ps
    coarse = {Point(1e-9, 1e-14): measured(delay_rise=100e-12, slew_fall=30e-12)}
    finer = {Point(1e-9, 1e-14): measured(delay_rise=100e-12 + delay_move, slew_fall=30e-12 - slew_move)}
    (worst,) = timing.movements(coarse, finer)
    assert worst.table == table
    assert worst.ratio == pytest.approx(ratio, rel=0.01)


def arc_tables(rise_delay):
    rise_delay = np.asarray(rise_delay)
    rising = np.cumsum(np.ones_like(rise_delay), axis=1) * 1e-10
    return timing.ArcTables(INV.name, INV.arcs[0], np.array([1e-10, 2e-10][:rise_delay.shape[0]]),
                            np.array([1e-15, 2e-15, 3e-15][:rise_delay.shape[1]]),
                            {"rise": rise_delay, "fall": rising}, {"rise": rising, "fall": rising},
                            {"rise": rising, "fall": rising})


@pytest.mark.parametrize("row", [
    [1000e-12, 999.01e-12, 1200e-12],      # 0.099% down at 1 ns
    [50e-12, 49.91e-12, 60e-12],           # 0.09 ps down where the floor holds
    [-500e-12, -500.49e-12, -400e-12],     # a negative delay may fall by 0.1% of its size
])
def test_row_falling_within_the_allowance_passes(row):
    timing.check_rows(arc_tables([row]))


@pytest.mark.parametrize("row", [
    [1000e-12, 998.99e-12, 1200e-12],
    [50e-12, 49.89e-12, 60e-12],
    [60e-12, 70e-12, 69.89e-12],
    [50e-12, 49.94e-12, 49.88e-12],        # two steps of 0.06 ps
    [50e-12, float("nan"), 60e-12],
])
def test_row_falling_just_past_the_allowance_fails(row):
    with pytest.raises(CellMiss, match="fall with load"):
        timing.check_rows(arc_tables([row]))


def test_falling_row_is_named_by_table_and_slew():
    tables = arc_tables([[10e-12, 20e-12, 30e-12], [10e-12, 20e-12, 30e-12]])
    tables.slew["fall"] = np.array([[10e-12, 20e-12, 30e-12], [30e-12, 20e-12, 40e-12]])
    (found,) = timing.falling_rows(tables)
    assert found.startswith("fall_transition at slew 0.2 ns")


def grid_tables(tt, inv_netlist, tt_models, folder, slews, loads):
    points = [Point(slew, load) for slew in slews for load in loads]
    results = timing.measure(INV, INV.arcs[0], tt, inv_netlist, tt_models, folder, points)
    return timing.tables(INV.name, INV.arcs[0], results, slews, loads)


def test_inv_2_point_in_ngspice(tt, tt_models, inv_netlist, tmp_path):
    tables = grid_tables(tt, inv_netlist, tt_models, tmp_path, [1e-10], [1e-14])
    # An output edge into 10 fF takes some tens of ps; the rising edge through the hvt PMOS is slower.
    assert 10e-12 < tables.delay["fall"][0, 0] < tables.delay["rise"][0, 0] < 200e-12
    assert 10e-12 < tables.slew["fall"][0, 0] < tables.slew["rise"][0, 0] < 200e-12


def test_slowest_slew_at_smallest_load_against_a_tenth_of_the_step(tt, tt_models, inv_netlist, tmp_path):
    point = Point(20.48e-9, 0.0005e-12)
    (ruled,) = timing.measure(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "rule", [point]).values()
    finer = timing.simulate(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path / "finer",
                            [(point, 0.1 * ruled.step)], 1e-4)
    for move in timing.movements({point: ruled}, finer):
        assert move.ratio <= 1.0, move
    # The old rule, a fiftieth of the ramp, took a 0.68 ns step here, longer than the output edge
    assert ruled.step < 0.1 * timing.pilot_step(point, INV.window_ohms)


def test_window_that_ends_before_the_edge_fails(tt, tt_models, inv_netlist, tmp_path):
    # A window sized for 1 kohm ends while inv_2 is still charging 1.5 pF through its PMOS, past 80%
    # of the swing but short of the rail.
    hurried = replace(INV, window_ohms=1000.0)
    with pytest.raises(SimulationError, match="not settled"):
        timing.measure(hurried, hurried.arcs[0], tt, inv_netlist, tt_models, tmp_path, [Point(1e-10, 1.5e-12)])
