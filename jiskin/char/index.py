from dataclasses import dataclass

from jiskin.char.timing import TABLES, Point
from jiskin.common.bounds import excess

# Half the specification's bound of 5% or 2 ps between grid points, so that the step error and the
# sign-off's own run have the other half.
HALF_SHARE = 0.025
HALF_FLOOR = 1e-12
MAX_ROUNDS = 8
MAX_LENGTH = 64


def bound(value: float) -> float:
    return max(HALF_SHARE * abs(value), HALF_FLOOR)




def middle(low: float, high: float) -> float:
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Error:
    """Bilinear interpolation of the grid against a simulated point between grid points."""
    table: str
    row: int
    column: int
    point: Point
    value: float
    interpolated: float

    @property
    def ratio(self) -> float:
        return excess(self.value - self.interpolated, bound(self.value))


def centres(slews, loads) -> dict:
    """The midpoint of each grid cell, keyed by the cell's lower row and column."""
    return {
        (row, column): Point(middle(slews[row], slews[row + 1]), middle(loads[column], loads[column + 1]))
        for row in range(len(slews) - 1)
        for column in range(len(loads) - 1)
    }


def grid_points(slews, loads) -> list[Point]:
    return [Point(slew, load) for slew in slews for load in loads]


def centre_errors(results: dict, slews, loads) -> list[Error]:
    """Every table's error at every cell midpoint; bilinear at the midpoint is the mean of the four corners."""
    errors = []
    for (row, column), point in centres(slews, loads).items():
        corners = [results[Point(slews[row + i], loads[column + j])] for i in (0, 1) for j in (0, 1)]
        measured = results[point]
        for name, kind, edge in TABLES:
            interpolated = sum(corner.value(kind, edge) for corner in corners) / 4.0
            errors.append(Error(name, row, column, point, measured.value(kind, edge), interpolated))
    return errors


def edge_midpoints(slews, loads) -> list[Point]:
    """The midpoint of every interval along every grid line, in slew and in load."""
    along_slew = [Point(middle(slews[row], slews[row + 1]), load) for row in range(len(slews) - 1) for load in loads]
    along_load = [Point(slew, middle(loads[column], loads[column + 1])) for slew in slews for column in range(len(loads) - 1)]
    return along_slew + along_load


def edge_errors(results: dict, slews, loads) -> list[Error]:
    """Every table's error at every edge midpoint, where the tables interpolate along one axis only."""
    pairs = []
    for row in range(len(slews) - 1):
        for column, load in enumerate(loads):
            pairs.append((row, column, Point(slews[row], load), Point(slews[row + 1], load)))
    for row, slew in enumerate(slews):
        for column in range(len(loads) - 1):
            pairs.append((row, column, Point(slew, loads[column]), Point(slew, loads[column + 1])))
    errors = []
    for row, column, low, high in pairs:
        point = Point(middle(low.slew, high.slew), middle(low.load, high.load))
        for name, kind, edge in TABLES:
            linear = 0.5 * (results[low].value(kind, edge) + results[high].value(kind, edge))
            errors.append(Error(name, row, column, point, results[point].value(kind, edge), linear))
    return errors


def worst_by_table(errors: list[Error]) -> dict:
    worst = {}
    for error in errors:
        if error.table not in worst or error.ratio > worst[error.table].ratio:
            worst[error.table] = error
    return worst


def missed_cells(errors: list[Error]) -> list[tuple]:
    return sorted({(error.row, error.column) for error in errors if error.ratio > 1.0})


def edge_points(slews, loads, row: int, column: int) -> dict:
    """Midpoints of the cell's edges: along slew at both loads, along load at both slews."""
    slew = middle(slews[row], slews[row + 1])
    load = middle(loads[column], loads[column + 1])
    return {
        "slew": [Point(slew, loads[column]), Point(slew, loads[column + 1])],
        "load": [Point(slews[row], load), Point(slews[row + 1], load)],
    }


def axis_ratios(results: dict, slews, loads, row: int, column: int) -> dict:
    """Worst error of linear interpolation along each axis of a cell, over its two edges and four tables."""
    ends = {
        "slew": [
            (Point(slews[row], loads[column]), Point(slews[row + 1], loads[column])),
            (Point(slews[row], loads[column + 1]), Point(slews[row + 1], loads[column + 1])),
        ],
        "load": [
            (Point(slews[row], loads[column]), Point(slews[row], loads[column + 1])),
            (Point(slews[row + 1], loads[column]), Point(slews[row + 1], loads[column + 1])),
        ],
    }
    ratios = {}
    for axis, points in edge_points(slews, loads, row, column).items():
        worst = 0.0
        for point, (low, high) in zip(points, ends[axis]):
            for _, kind, edge in TABLES:
                value = results[point].value(kind, edge)
                linear = 0.5 * (results[low].value(kind, edge) + results[high].value(kind, edge))
                worst = max(worst, excess(value - linear, bound(value)))
        ratios[axis] = worst
    return ratios


def axes_to_split(ratios: dict) -> list[str]:
    """Split each axis whose edge misses; where neither does, the centre's miss is a twist, so split both."""
    over = [axis for axis in ("slew", "load") if ratios[axis] > 1.0]
    return over or ["slew", "load"]


def split(values, rows: set) -> list[float]:
    """The index with the midpoint of each listed interval added."""
    added = {middle(values[row], values[row + 1]) for row in rows}
    return sorted(set(values) | added)


def refine(arcs: list, slews: list, loads: list, run_points) -> tuple:
    """Add index points until bilinear interpolation at every cell midpoint is within half the bound.

    Each arc holds its measured points in .results, and gets its midpoint errors in .errors.
    run_points(wanted, label) measures the points wanted for each arc and adds them to its results.
    Returns the index and the number of rounds; the caller judges the errors that remain.
    """
    for round_number in range(MAX_ROUNDS):
        wanted = {arc: grid_points(slews, loads) + list(centres(slews, loads).values()) for arc in arcs}
        run_points(wanted, f"round{round_number}")
        for arc in arcs:
            arc.errors = centre_errors(arc.results, slews, loads)
        missed = {arc: missed_cells(arc.errors) for arc in arcs}
        if not any(missed.values()) or round_number == MAX_ROUNDS - 1:
            return slews, loads, round_number + 1

        # Measure the edges of each missed cell, then split the axes that miss
        edges = {
            arc: [point for row, column in cells for side in edge_points(slews, loads, row, column).values() for point in side]
            for arc, cells in missed.items()
        }
        run_points(edges, f"round{round_number}_edges")
        rows, columns = set(), set()
        for arc, cells in missed.items():
            for row, column in cells:
                axes = axes_to_split(axis_ratios(arc.results, slews, loads, row, column))
                if "slew" in axes:
                    rows.add(row)
                if "load" in axes:
                    columns.add(column)
        longer_slews, longer_loads = split(slews, rows), split(loads, columns)
        if max(len(longer_slews), len(longer_loads)) > MAX_LENGTH:
            return slews, loads, round_number + 1
        slews, loads = longer_slews, longer_loads
    raise AssertionError("refinement ended without a result")
