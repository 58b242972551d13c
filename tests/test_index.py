from dataclasses import dataclass, field

import pytest

from jiskin.char import grid, index
from jiskin.char.timing import Measured, Point

PS = 1e-12
NS = 1e-9


def uniform(value: float) -> Measured:
    """Every table of the point holds the same value."""
    return Measured({"rise": value, "fall": value}, {"rise": value, "fall": value}, {"rise": 0.0, "fall": 0.0}, 1e-12)


@dataclass(eq=False)
class Surface:
    """An arc whose tables follow a formula in slew and load (ns and pF), in ps."""
    formula: object
    results: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    def run(self, points):
        for point in points:
            self.results[point] = uniform(self.formula(point.slew / NS, point.load / PS) * PS)


def runner(calls: list):
    def run_points(wanted, label):
        calls.append(label)
        for arc, points in wanted.items():
            arc.run(points)
    return run_points


def test_centres_are_arithmetic_midpoints():
    assert index.centres([1.0, 2.0, 4.0], [10.0, 30.0]) == {(0, 0): Point(1.5, 20.0), (1, 0): Point(3.0, 20.0)}


@pytest.mark.parametrize("row, column, expected", [(0, 0, 2.75), (1, 1, 15.5)])
def test_bilinear_at_a_midpoint_off_the_grid_in_both_axes(row, column, expected):
    # Corners all differ, so a swapped axis or corner shows; (1, 1) is the last interval of both axes
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    values = {(0, 0): 1.0, (0, 1): 2.0, (0, 2): 7.0, (1, 0): 3.0, (1, 1): 5.0, (1, 2): 11.0,
              (2, 0): 13.0, (2, 1): 17.0, (2, 2): 29.0}
    results = {Point(slews[i], loads[j]): uniform(value * PS) for (i, j), value in values.items()}
    for point in index.centres(slews, loads).values():
        results[point] = uniform(0.0)
    errors = [error for error in index.centre_errors(results, slews, loads) if (error.row, error.column) == (row, column)]
    assert len(errors) == 4
    assert all(error.interpolated == pytest.approx(expected * PS) for error in errors)
    assert {error.point for error in errors} == {Point(0.5 * (slews[row] + slews[row + 1]), 0.5 * (loads[column] + loads[column + 1]))}


@pytest.mark.parametrize("value, interpolated, over", [
    (100 * PS, 102.49 * PS, False),
    (100 * PS, 102.51 * PS, True),
    (20 * PS, 20.99 * PS, False),
    (20 * PS, 21.01 * PS, True),
    (-20 * PS, -18.99 * PS, True),
])
def test_half_bound_at_each_limit(value, interpolated, over):
    error = index.Error("cell_rise", 0, 0, Point(1.0, 1.0), value, interpolated)
    assert (error.ratio > 1.0) is over


@pytest.mark.parametrize("first, second", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_by_table_in_either_order(first, second):
    errors = [
        index.Error("cell_rise", 0, 0, Point(1.0, 1.0), 100 * PS, (100 + 2.5 * first) * PS),
        index.Error("cell_rise", 0, 1, Point(1.0, 2.0), 100 * PS, (100 + 2.5 * second) * PS),
    ]
    worst = index.worst_by_table(errors)["cell_rise"]
    assert worst.ratio == pytest.approx(1.5)
    assert worst.column == (0 if first > second else 1)


@pytest.mark.parametrize("ratios, axes", [
    ({"slew": 1.2, "load": 0.4}, ["slew"]),
    ({"slew": 0.4, "load": 1.2}, ["load"]),
    ({"slew": 1.2, "load": 1.1}, ["slew", "load"]),
    ({"slew": 0.9, "load": 0.8}, ["slew", "load"]),
])
def test_axes_to_split(ratios, axes):
    assert index.axes_to_split(ratios) == axes


def test_split_adds_the_midpoint_of_each_interval():
    assert index.split([1.0, 2.0, 4.0, 8.0], {0, 2}) == [1.0, 1.5, 2.0, 4.0, 6.0, 8.0]


# Curvature in slew only: linear interpolation over 1 ns is off by k/4 ps at the midpoint, and the
# values stay under 40 ps, so the 1 ps floor is the bound.
@pytest.mark.parametrize("curvature, slews", [
    (3.96, [0.1, 1.1]),
    (4.04, [0.1, 0.6, 1.1]),
])
def test_midpoint_error_just_past_half_the_bound_adds_a_point(curvature, slews):
    arc = Surface(lambda slew, load: 10.0 + curvature * slew**2 + 2.0 * load)
    calls = []
    found, loads, rounds = index.refine([arc], [0.1 * NS, 1.1 * NS], [1 * PS, 3 * PS], runner(calls))
    assert found == pytest.approx([value * NS for value in slews])
    assert loads == [1 * PS, 3 * PS]
    assert rounds == len(slews) - 1
    assert max(error.ratio for error in arc.errors) <= 1.0


def test_curvature_in_load_splits_the_load_axis():
    arc = Surface(lambda slew, load: 10.0 + 3.0 * slew + 4.04 * load**2)
    found, loads, _ = index.refine([arc], [0.1 * NS, 1.1 * NS], [1 * PS, 2 * PS], runner([]))
    assert found == [0.1 * NS, 1.1 * NS]
    assert loads == pytest.approx([1 * PS, 1.5 * PS, 2 * PS])


def test_index_is_shared_by_every_arc():
    bent = Surface(lambda slew, load: 10.0 + 4.04 * slew**2 + load)
    straight = Surface(lambda slew, load: 10.0 + slew + load)
    found, _, _ = index.refine([straight, bent], [0.1 * NS, 1.1 * NS], [1 * PS, 3 * PS], runner([]))
    assert len(found) == 3
    assert Point(found[1], 1 * PS) in straight.results


def test_refinement_that_cannot_finish_leaves_the_misses(monkeypatch):
    monkeypatch.setattr(index, "MAX_ROUNDS", 2)
    arc = Surface(lambda slew, load: 1000.0 * slew**2)
    found, _, rounds = index.refine([arc], [0.1 * NS, 10.1 * NS], [1 * PS, 3 * PS], runner([]))
    assert rounds == 2
    assert len(found) == 3
    assert index.missed_cells(arc.errors)


def test_axis_ratios_by_hand_in_the_last_interval():
    # 3 by 3 grid whose corners all differ; cell (1, 1) is the last interval of both axes
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    values = {(1, 1): 5.0, (1, 2): 11.0, (2, 1): 17.0, (2, 2): 29.0}
    results = {Point(slews[i], loads[j]): uniform(value * PS) for (i, j), value in values.items()}
    # Along slew at 3.0: linear gives 11 and 20; along load at 35: linear gives 8 and 23
    edges = {Point(3.0, 20.0): 11.5, Point(3.0, 50.0): 20.0, Point(2.0, 35.0): 8.0, Point(4.0, 35.0): 26.0}
    for point, value in edges.items():
        results[point] = uniform(value * PS)
    assert index.edge_points(slews, loads, 1, 1) == {
        "slew": [Point(3.0, 20.0), Point(3.0, 50.0)], "load": [Point(2.0, 35.0), Point(4.0, 35.0)],
    }
    ratios = index.axis_ratios(results, slews, loads, 1, 1)
    # 0.5 ps off 11.5 ps is 0.5 of the 1 ps floor; 3 ps off 26 ps is 3 of it
    assert ratios["slew"] == pytest.approx(0.5)
    assert ratios["load"] == pytest.approx(3.0)


def test_midpoint_that_is_not_a_number_is_a_miss():
    error = index.Error("cell_rise", 0, 0, Point(1.0, 1.0), float("nan"), 20 * PS)
    assert index.missed_cells([error]) == [(0, 0)]


def test_refinement_stops_before_an_axis_passes_its_longest(monkeypatch):
    monkeypatch.setattr(index, "MAX_LENGTH", 3)
    arc = Surface(lambda slew, load: 1000.0 * slew**2)
    found, _, rounds = index.refine([arc], [0.1 * NS, 10.1 * NS], [1 * PS, 3 * PS], runner([]))
    # The second split would give five slews, past three
    assert len(found) == 3
    assert rounds == 2
    assert index.missed_cells(arc.errors)


@pytest.mark.parametrize("values", [[2e-10, 1e-10], [1e-10, 1e-10], [0.0, 1e-10], []])
def test_starting_index_must_increase(values):
    with pytest.raises(ValueError, match="index"):
        grid.check_index("input slew", values)


def test_edge_errors_by_hand_along_both_axes_and_in_the_last_interval():
    slews, loads = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    values = {(0, 0): 1.0, (0, 1): 2.0, (0, 2): 7.0, (1, 0): 3.0, (1, 1): 5.0, (1, 2): 11.0,
              (2, 0): 13.0, (2, 1): 17.0, (2, 2): 29.0}
    results = {Point(slews[i], loads[j]): uniform(value * PS) for (i, j), value in values.items()}
    points = index.edge_midpoints(slews, loads)
    assert len(points) == 12
    for point in points:
        results[point] = uniform(0.0)
    errors = {(error.point, error.table): error for error in index.edge_errors(results, slews, loads)}
    # Along slew in the last interval at the last load: 11 and 29 give 20
    assert errors[(Point(3.0, 50.0), "cell_rise")].interpolated == pytest.approx(20 * PS)
    # Along load in the last interval at the last slew: 17 and 29 give 23
    assert errors[(Point(4.0, 35.0), "fall_transition")].interpolated == pytest.approx(23 * PS)
    # Along load in the first interval at the first slew: 1 and 2 give 1.5
    assert errors[(Point(1.0, 15.0), "cell_fall")].interpolated == pytest.approx(1.5 * PS)
    assert errors[(Point(1.0, 15.0), "cell_fall")].ratio == pytest.approx(1.5)
