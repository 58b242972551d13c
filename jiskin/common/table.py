import math
from dataclasses import dataclass

import numpy as np


class TableError(ValueError):
    pass


def _axis(name: str, values) -> tuple:
    try:
        axis = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise TableError(f"{name} axis {values!r} is not a list of numbers") from None
    if len(axis) < 2:
        raise TableError(f"{name} axis needs two points or more, got {len(axis)}")
    if not all(math.isfinite(value) for value in axis):
        raise TableError(f"{name} axis holds a value that is not finite")
    for earlier, later in zip(axis, axis[1:]):
        if not later > earlier:
            raise TableError(f"{name} axis does not rise: {later!r} follows {earlier!r}")
    return axis


def interval(axis: tuple, value: float, extend: bool = False) -> int:
    """Index of the interval that holds the value, the last one for a value on the last point.

    With extend, a value beyond either end takes the end interval, which then extrapolates.
    """
    if not axis[0] <= value <= axis[-1] and not (extend and math.isfinite(value)):
        raise TableError(f"{value!r} lies outside the axis from {axis[0]!r} to {axis[-1]!r}")
    return min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)


@dataclass(frozen=True)
class Table:
    """A value over two rising axes, read by bilinear interpolation inside them and nowhere else."""

    first: tuple
    second: tuple
    values: tuple

    def __post_init__(self):
        first = _axis("first", self.first)
        second = _axis("second", self.second)
        try:
            values = np.array(self.values, dtype=float)
        except (TypeError, ValueError):
            raise TableError("table values are not a grid of numbers") from None
        if values.shape != (len(first), len(second)):
            raise TableError(f"table values have shape {values.shape}, not {(len(first), len(second))} of the axes")
        if not np.all(np.isfinite(values)):
            raise TableError("table values hold a value that is not finite")
        object.__setattr__(self, "first", first)
        object.__setattr__(self, "second", second)
        object.__setattr__(self, "values", tuple(tuple(row) for row in values.tolist()))
        object.__setattr__(self, "_grid", values)

    @property
    def grid(self) -> np.ndarray:
        return self._grid

    def cell(self, x: float, y: float, extend: bool = False) -> tuple[int, int]:
        return interval(self.first, x, extend), interval(self.second, y, extend)

    def inside(self, x: float, y: float) -> bool:
        return self.first[0] <= x <= self.first[-1] and self.second[0] <= y <= self.second[-1]

    def slope(self, x: float, y: float, extend: bool = False) -> tuple[float, float, float]:
        """Value and its derivatives along the first and second axes at one point.

        With extend, a point outside the axes continues the edge cells linearly, as the written
        B-source does, so that a Newton iterate that strays there still sees a slope.
        """
        i, j = self.cell(x, y, extend)
        x0, x1 = self.first[i], self.first[i + 1]
        y0, y1 = self.second[j], self.second[j + 1]
        u = (x - x0) / (x1 - x0)
        v = (y - y0) / (y1 - y0)
        grid = self._grid
        low = grid[i, j] + v * (grid[i, j + 1] - grid[i, j])
        high = grid[i + 1, j] + v * (grid[i + 1, j + 1] - grid[i + 1, j])
        near = grid[i, j] + u * (grid[i + 1, j] - grid[i, j])
        far = grid[i, j + 1] + u * (grid[i + 1, j + 1] - grid[i, j + 1])
        value = low + u * (high - low)
        return float(value), float((high - low) / (x1 - x0)), float((far - near) / (y1 - y0))

    def at(self, x: float, y: float) -> float:
        return self.slope(x, y)[0]

    def record(self) -> dict:
        return {"first": list(self.first), "second": list(self.second), "values": [list(row) for row in self.values]}

    @classmethod
    def from_record(cls, record, what: str) -> "Table":
        if not isinstance(record, dict) or set(record) != {"first", "second", "values"}:
            raise TableError(f"{what}: a table record holds first, second and values, got {record!r:.80}")
        try:
            return cls(record["first"], record["second"], record["values"])
        except TableError as error:
            raise TableError(f"{what}: {error}") from None
