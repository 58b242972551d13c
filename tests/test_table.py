import json
import math
import re

import numpy as np
import pytest

from jiskin.common.table import Table, TableError, interval

FIRST = (0.0, 1.0, 3.0)
SECOND = (0.0, 2.0, 5.0)
VALUES = ((1.0, 2.0, 4.0),
          (3.0, 7.0, 5.0),
          (6.0, 8.0, 13.0))


def uneven() -> Table:
    return Table(FIRST, SECOND, VALUES)


def blend(corners, u: float, v: float) -> float:
    """Bilinear weights of a cell's corners, (low, low), (low, high), (high, low), (high, high)."""
    low_low, low_high, high_low, high_high = corners
    return ((1 - u) * (1 - v) * low_low + (1 - u) * v * low_high
            + u * (1 - v) * high_low + u * v * high_high)


# Lookup inside the axes

def test_lookup_off_the_grid_in_both_axes():
    # First cell, u = 0.4 of 0 to 1 and v = 0.6 of 0 to 2
    expected = 0.6 * 0.4 * 1.0 + 0.6 * 0.6 * 2.0 + 0.4 * 0.4 * 3.0 + 0.4 * 0.6 * 7.0
    assert expected == pytest.approx(blend((1.0, 2.0, 3.0, 7.0), 0.4, 0.6), rel=1e-15)
    assert uneven().at(0.4, 1.2) == pytest.approx(expected, rel=1e-14)


def test_lookup_in_the_last_interval_of_both_axes():
    # u = 0.75 of 1 to 3 and v = 0.7 of 2 to 5
    expected = 0.25 * 0.3 * 7.0 + 0.25 * 0.7 * 5.0 + 0.75 * 0.3 * 8.0 + 0.75 * 0.7 * 13.0
    assert uneven().cell(2.5, 4.1) == (1, 1)
    assert uneven().at(2.5, 4.1) == pytest.approx(expected, rel=1e-14)


def test_lookup_in_the_middle_cells():
    # Mean of the corners 3, 7, 6 and 8 at the centre of cell (1, 0)
    assert uneven().at(2.0, 1.0) == pytest.approx(6.0, rel=1e-15)

    # u = 0.5 of 0 to 1 and v = 1/3 of 2 to 5 in cell (0, 1)
    assert uneven().at(0.5, 3.0) == pytest.approx(blend((2.0, 4.0, 7.0, 5.0), 0.5, 1.0 / 3.0), rel=1e-14)
    assert uneven().at(0.5, 3.0) == pytest.approx(4.5, rel=1e-14)


def test_lookup_on_the_last_point():
    table = uneven()
    assert interval(FIRST, 3.0) == 1
    assert interval(SECOND, 5.0) == 1
    assert table.cell(3.0, 5.0) == (1, 1)
    assert table.at(3.0, 5.0) == 13.0

    # On the last first point the value runs along the last row, 8 to 13 over 2 to 5
    assert table.at(3.0, 3.5) == pytest.approx(8.0 + 0.5 * 5.0, rel=1e-15)
    assert table.at(0.5, 5.0) == pytest.approx(4.0 + 0.5 * 1.0, rel=1e-15)


def test_lookup_on_every_grid_point():
    table = uneven()
    for i, x in enumerate(FIRST):
        for j, y in enumerate(SECOND):
            assert table.at(x, y) == VALUES[i][j]


def test_slopes_at_one_point_by_hand():
    # In the last cell at u = 0.75 and v = 0.7, each slope blends the two edge differences of the cell
    by_first = (0.3 * (8.0 - 7.0) + 0.7 * (13.0 - 5.0)) / (3.0 - 1.0)
    by_second = (0.25 * (5.0 - 7.0) + 0.75 * (13.0 - 8.0)) / (5.0 - 2.0)
    value, slope_first, slope_second = uneven().slope(2.5, 4.1)
    assert value == pytest.approx(uneven().at(2.5, 4.1), rel=1e-15)
    assert slope_first == pytest.approx(2.95, rel=1e-14)
    assert slope_first == pytest.approx(by_first, rel=1e-14)
    assert slope_second == pytest.approx(3.25 / 3.0, rel=1e-14)
    assert slope_second == pytest.approx(by_second, rel=1e-14)


def test_slopes_against_a_difference_inside_the_cell():
    table = uneven()
    step = 1e-6
    value, slope_first, slope_second = table.slope(0.4, 1.2)
    assert (table.at(0.4 + step, 1.2) - table.at(0.4 - step, 1.2)) / (2 * step) == pytest.approx(slope_first, rel=1e-8)
    assert (table.at(0.4, 1.2 + step) - table.at(0.4, 1.2 - step)) / (2 * step) == pytest.approx(slope_second, rel=1e-8)


# Outside the axes

@pytest.mark.parametrize("x, y, cell, u, v", [
    (-1.0, 1.0, (0, 0), -1.0, 0.5),
    (4.0, 1.0, (1, 0), 1.5, 0.5),
    (0.5, -1.0, (0, 0), 0.5, -0.5),
    (2.0, 6.0, (1, 1), 0.5, 4.0 / 3.0),
    (-0.5, 7.0, (0, 1), -0.5, 5.0 / 3.0),
])
def test_extend_continues_the_edge_cell(x, y, cell, u, v):
    i, j = cell
    corners = (VALUES[i][j], VALUES[i][j + 1], VALUES[i + 1][j], VALUES[i + 1][j + 1])
    table = uneven()
    assert table.cell(x, y, extend=True) == cell
    assert table.slope(x, y, extend=True)[0] == pytest.approx(blend(corners, u, v), rel=1e-14)

    # The slopes follow the cell's own bilinear form
    low_low, low_high, high_low, high_high = corners
    width, height = FIRST[i + 1] - FIRST[i], SECOND[j + 1] - SECOND[j]
    by_first = ((1 - v) * (high_low - low_low) + v * (high_high - low_high)) / width
    by_second = ((1 - u) * (low_high - low_low) + u * (high_high - high_low)) / height
    assert table.slope(x, y, extend=True)[1:] == pytest.approx((by_first, by_second), rel=1e-14)


@pytest.mark.parametrize("x, y, expected", [
    # Low in the first axis, the first cell at v = 0.5 gives 1.5 along the bottom and 5 along the top
    (-1.0, 1.0, 1.5 - 1.0 * (5.0 - 1.5)),
    # High in the first axis, cell (1, 0) at u = 1.5, 5 on row one and 7 on row two
    (4.0, 1.0, 5.0 + 1.5 * (7.0 - 5.0)),
    # Low in the second axis, the first cell at u = 0.5 gives 2 at y = 0 and 4.5 at y = 2
    (0.5, -1.0, 2.0 - 0.5 * (4.5 - 2.0)),
    # High in the second axis, cell (1, 1) at u = 0.5 gives 7.5 at y = 2 and 9 at y = 5
    (2.0, 6.0, 7.5 + (4.0 / 3.0) * (9.0 - 7.5)),
])
def test_extend_by_hand(x, y, expected):
    assert uneven().slope(x, y, extend=True)[0] == pytest.approx(expected, rel=1e-14)


@pytest.mark.parametrize("x, y", [(-1.0, 1.0), (4.0, 1.0), (0.5, -1.0), (2.0, 6.0), (3.0 + 1e-12, 5.0),
                                  (math.nan, 1.0)])
def test_outside_without_extend_raises(x, y):
    table = uneven()
    assert not table.inside(x, y)
    with pytest.raises(TableError, match="lies outside the axis"):
        table.at(x, y)
    with pytest.raises(TableError, match="lies outside the axis"):
        table.slope(x, y)


@pytest.mark.parametrize("x", [math.nan, math.inf, -math.inf])
def test_extend_refuses_a_value_that_is_not_finite(x):
    with pytest.raises(TableError, match="lies outside the axis"):
        uneven().slope(x, 1.0, extend=True)


def test_inside_holds_the_edges():
    table = uneven()
    assert table.inside(0.0, 0.0)
    assert table.inside(3.0, 5.0)
    assert not table.inside(-1e-15, 2.0)
    assert not table.inside(1.0, 5.0 + 1e-12)


# Refused axes and values

@pytest.mark.parametrize("axis, message", [
    ((0.0, 2.0, 1.0), "first axis does not rise: 1.0 follows 2.0"),
    ((0.0, 1.0, 1.0), "first axis does not rise: 1.0 follows 1.0"),
    ((0.0,), "first axis needs two points or more, got 1"),
    ((), "first axis needs two points or more, got 0"),
    ((0.0, math.nan, 3.0), "first axis holds a value that is not finite"),
    ((0.0, 1.0, math.inf), "first axis holds a value that is not finite"),
    (("low", 1.0, 3.0), "first axis ('low', 1.0, 3.0) is not a list of numbers"),
    (None, "first axis None is not a list of numbers"),
])
def test_refused_first_axis(axis, message):
    values = np.zeros((len(axis), 3)) if isinstance(axis, tuple) else np.zeros((3, 3))
    with pytest.raises(TableError, match=f"^{re.escape(message)}$"):
        Table(axis, SECOND, values)


@pytest.mark.parametrize("axis, message", [
    ((5.0, 2.0, 0.0), "second axis does not rise: 2.0 follows 5.0"),
    ((0.0, 0.0, 5.0), "second axis does not rise: 0.0 follows 0.0"),
    ((2.0,), "second axis needs two points or more, got 1"),
    ((0.0, 2.0, math.nan), "second axis holds a value that is not finite"),
])
def test_refused_second_axis(axis, message):
    with pytest.raises(TableError, match=f"^{re.escape(message)}$"):
        Table(FIRST, axis, np.zeros((3, len(axis))))


@pytest.mark.parametrize("values, message", [
    (np.zeros((3, 2)), "table values have shape (3, 2), not (3, 3) of the axes"),
    (np.zeros((2, 3)), "table values have shape (2, 3), not (3, 3) of the axes"),
    (np.zeros(9), "table values have shape (9,), not (3, 3) of the axes"),
    (np.zeros((3, 3)).T[:, :, None], "table values have shape (3, 3, 1), not (3, 3) of the axes"),
    (((1.0, 2.0, 3.0), (4.0, 5.0), (6.0, 7.0, 8.0)), "table values are not a grid of numbers"),
    ((("a", "b", "c"),) * 3, "table values are not a grid of numbers"),
    (((1.0, 2.0, 3.0), (4.0, math.nan, 6.0), (7.0, 8.0, 9.0)), "table values hold a value that is not finite"),
    (((1.0, 2.0, 3.0), (4.0, 5.0, 6.0), (7.0, 8.0, -math.inf)), "table values hold a value that is not finite"),
])
def test_refused_values(values, message):
    with pytest.raises(TableError, match=f"^{re.escape(message)}$"):
        Table(FIRST, SECOND, values)


def test_table_keeps_plain_numbers():
    table = Table(np.array([0, 1, 3]), [0, 2, 5], np.array(VALUES))
    assert table.first == FIRST
    assert all(type(value) is float for value in table.first + table.second)
    assert table.values == VALUES
    assert table.grid.shape == (3, 3)
    assert table == uneven()


# Records

def test_record_round_trip():
    table = uneven()
    record = table.record()
    assert record == {"first": list(FIRST), "second": list(SECOND), "values": [list(row) for row in VALUES]}
    assert Table.from_record(record, "inv_2 rise") == table
    assert Table.from_record(json.loads(json.dumps(record)), "inv_2 rise") == table


def test_record_round_trip_keeps_every_bit():
    table = Table((0.0, 0.1, 1.0 / 3.0), (-0.2, math.pi / 10.0, 1.8), np.arange(9.0).reshape(3, 3) / 7.0)
    back = Table.from_record(json.loads(json.dumps(table.record())), "thirds")
    assert back == table
    assert back.at(0.2, 0.9) == table.at(0.2, 0.9)


def garbled(change):
    record = uneven().record()
    change(record)
    return record


@pytest.mark.parametrize("record, message", [
    (garbled(lambda record: record.pop("values")), "a table record holds first, second and values"),
    (garbled(lambda record: record.pop("first")), "a table record holds first, second and values"),
    (garbled(lambda record: record.update(unit="A")), "a table record holds first, second and values"),
    ([list(FIRST), list(SECOND)], "a table record holds first, second and values"),
    (None, "a table record holds first, second and values"),
    ("first second values", "a table record holds first, second and values"),
    (garbled(lambda record: record["values"].pop()), "table values have shape (2, 3), not (3, 3) of the axes"),
    (garbled(lambda record: record["values"][0].append(9.0)), "table values are not a grid of numbers"),
    (garbled(lambda record: record["first"].reverse()), "first axis does not rise: 1.0 follows 3.0"),
    (garbled(lambda record: record.update(second=[0.0, "two", 5.0])), "second axis"),
])
def test_garbled_record_names_what(record, message):
    with pytest.raises(TableError, match=f"^{re.escape('driver inv_2 fall: ' + message)}"):
        Table.from_record(record, "driver inv_2 fall")
