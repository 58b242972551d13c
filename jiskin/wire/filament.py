from dataclasses import dataclass

import numpy as np
import scipy.linalg

from jiskin.wire.gmd import log_gmd_matrix
from jiskin.wire.xsection import MU0, UM, Mesh

LOWEST = 10e6
PER_DECADE = 40
POINTS = 145


def frequencies() -> np.ndarray:
    """The 145-point grid, 40 per decade from 10 MHz; its top point is 39.8 GHz."""
    return LOWEST * 10.0 ** (np.arange(POINTS) / PER_DECADE)


def fit_points(grid: np.ndarray) -> np.ndarray:
    return grid[0::2]


def unseen_points(grid: np.ndarray) -> np.ndarray:
    return grid[1::2]


@dataclass(frozen=True)
class Sweep:
    frequency: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray
    filaments: int


class Solver:
    """Loop impedance per unit length of signal (+I), plane (-I) and floating layers (no net current)."""

    def __init__(self, grid: Mesh):
        roles = [part.role for part in grid.conductors]
        if roles.count("signal") != 1 or roles.count("plane") != 1:
            raise ValueError(f"a case needs one signal and one plane, not {roles}")
        self.grid = grid

        # Work in um for the logarithms, since the constant that a unit adds cancels in the loop
        self.partial = -MU0 / (2.0 * np.pi) * log_gmd_matrix(grid.boxes / UM)
        x0, x1, y0, y1 = grid.boxes.T
        self.resistance = 1.0 / (grid.sigma * (x1 - x0) * (y1 - y0))

        count = len(grid.conductors)
        self.incidence = np.zeros((grid.size, count))
        self.incidence[np.arange(grid.size), grid.owner] = 1.0
        self.loop = np.array([{"signal": 1.0, "plane": -1.0}.get(role, 0.0) for role in roles])

    def impedance(self, frequency: float) -> complex:
        omega = 2.0 * np.pi * frequency
        matrix = self.partial * (1j * omega)
        matrix[np.diag_indices_from(matrix)] += self.resistance
        filaments = scipy.linalg.solve(matrix, self.incidence.astype(complex), assume_a="sym",
                                       overwrite_a=True, check_finite=False)
        admittance = self.incidence.T @ filaments
        conductors = np.linalg.inv(admittance)
        return complex(self.loop @ conductors @ self.loop)

    def sweep(self, grid_frequencies) -> Sweep:
        grid_frequencies = np.asarray(grid_frequencies, dtype=float)
        values = np.array([self.impedance(f) for f in grid_frequencies])
        omega = 2.0 * np.pi * grid_frequencies
        return Sweep(grid_frequencies, values.real, values.imag / omega, self.grid.size)
