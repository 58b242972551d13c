import itertools
import math
from dataclasses import dataclass

import numpy as np

from jiskin.model import piecewise

# Section corners, log-spaced over this span in Hz
CORNER_LOW = 30e6
CORNER_HIGH = 100e9
SECTIONS = 8

# The exact search tries every support of the ladder, so its cost doubles with each section
SECTIONS_MOST = 12

# Equalities at s = 0 hold to this share, or the ladder is refused
MOMENT_TOLERANCE = 1e-9


class LadderError(RuntimeError):
    pass


@dataclass(frozen=True)
class Section:
    """A parallel R_k and L_k per unit length, in ohm/m and H/m."""

    resistance: float
    inductance: float

    @property
    def corner(self) -> float:
        """w_k = R_k/L_k in rad/s."""
        return self.resistance / self.inductance


@dataclass(frozen=True)
class Ladder:
    """Z(s) = R0 + s L_inf + sum_k s L_k R_k/(R_k + s L_k) per unit length, every element positive.

    l_inf may be zero, in which case the segment has no series inductor. A ladder with no
    sections and no l_inf is the DC R of the line alone.
    """

    r0: float
    l_inf: float
    sections: tuple = ()

    def __post_init__(self):
        if not (math.isfinite(self.r0) and self.r0 > 0.0):
            raise LadderError(f"R0 is {self.r0!r} ohm/m, not a positive number")
        if not (math.isfinite(self.l_inf) and self.l_inf >= 0.0):
            raise LadderError(f"L_inf is {self.l_inf!r} H/m, not zero or a positive number")
        for number, section in enumerate(self.sections, start=1):
            for name, value in (("R", section.resistance), ("L", section.inductance)):
                if not (math.isfinite(value) and value > 0.0):
                    raise LadderError(f"section {number} has {name} {value!r}, not a positive number")

    def z(self, f) -> np.ndarray:
        """Complex Z per unit length at the frequencies f in Hz."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        total = self.r0 + s * self.l_inf
        for section in self.sections:
            total = total + s * section.inductance * section.resistance / (section.resistance + s * section.inductance)
        return total

    def impedance(self, f) -> tuple[np.ndarray, np.ndarray]:
        """R and L per unit length at the frequencies f, L taken at 0 Hz where f is 0."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        omega = 2.0 * np.pi * f
        resistance = np.full_like(f, self.r0)
        inductance = np.full_like(f, self.l_inf)
        for section in self.sections:
            corner = section.corner
            share = corner**2 / (corner**2 + omega**2)
            resistance = resistance + section.resistance * (1.0 - share)
            inductance = inductance + section.inductance * share
        return resistance, inductance

    @property
    def l_dc(self) -> float:
        return self.l_inf + sum(section.inductance for section in self.sections)

    @property
    def b(self) -> float:
        """sum L_k/w_k, minus the s^2 term of Z(s) at s = 0."""
        return sum(section.inductance / section.corner for section in self.sections)

    def scaled(self, factor: float, inductance_factor: float | None = None) -> "Ladder":
        """Every R times factor, and every L times inductance_factor (by default the same factor)."""
        lf = factor if inductance_factor is None else inductance_factor
        return Ladder(self.r0 * factor, self.l_inf * lf,
                      tuple(Section(section.resistance * factor, section.inductance * lf) for section in self.sections))

    def record(self) -> dict:
        return {
            "r0_ohm_per_m": self.r0,
            "l_inf_h_per_m": self.l_inf,
            "sections": [{"r_ohm_per_m": section.resistance, "l_h_per_m": section.inductance,
                          "corner_hz": section.corner / (2.0 * np.pi)} for section in self.sections],
        }


def from_record(record: dict) -> Ladder:
    try:
        sections = tuple(Section(float(entry["r_ohm_per_m"]), float(entry["l_h_per_m"]))
                         for entry in record["sections"])
        return Ladder(float(record["r0_ohm_per_m"]), float(record["l_inf_h_per_m"]), sections)
    except (KeyError, TypeError, ValueError) as error:
        raise LadderError(f"not a ladder record: {error!r}") from None


def corners(count: int) -> np.ndarray:
    """Section corners w_k in rad/s, log-spaced from 30 MHz to 100 GHz."""
    if not 1 <= count <= SECTIONS_MOST:
        raise LadderError(f"{count} sections; the synthesis takes 1 to {SECTIONS_MOST}")
    if count == 1:
        return np.array([2.0 * np.pi * CORNER_LOW])
    return 2.0 * np.pi * np.logspace(np.log10(CORNER_LOW), np.log10(CORNER_HIGH), count)


@dataclass(frozen=True)
class Moments:
    """The model's Z(s) at s = 0: R0, L at 0 Hz and b, the LF eddy loop's m^2/R_DCe."""

    r0: float
    l0: float
    b: float


def moments(model: piecewise.Model) -> Moments:
    if model.names[0] != "LF":
        raise LadderError("the model has no LF band to take the moments from")
    low = model.parameters[0]
    return Moments(low.r0, low.l0, low.b)


def feasible(target: Moments, omega: np.ndarray) -> str:
    """Why no positive ladder on these corners meets the moments, or an empty string.

    With L_inf + sum L_k = L0 and every element at least zero, sum L_k/w_k runs from 0 (all in
    L_inf) to L0/w_1 (all in the lowest section).
    """
    for name, value in (("R0", target.r0), ("L0", target.l0)):
        if not (math.isfinite(value) and value > 0.0):
            return f"{name} is {value!r}, not a positive number"
    if not (math.isfinite(target.b) and target.b >= 0.0):
        return f"b is {target.b!r} H s/m, not zero or a positive number"
    highest = target.l0 / omega[0]
    if target.b > highest * (1.0 + MOMENT_TOLERANCE):
        return (f"b {target.b:.4g} H s/m lies above L0/w_1 = {target.l0:.4g} H/m / "
                f"{omega[0]:.4g} rad/s = {highest:.4g} H s/m")
    return ""


def _exact(design: np.ndarray, target: np.ndarray, equality: np.ndarray, value: np.ndarray) -> np.ndarray | None:
    """Least squares over x >= 0 with equality x = value, by the best equality-constrained solve on each support.

    The problem is convex, so the optimum is the solve on its own support, and every other
    support whose solve is non-negative is a feasible point that costs no less.
    """
    count = design.shape[1]
    best_cost, best = math.inf, None
    for size in range(1, count + 1):
        for support in itertools.combinations(range(count), size):
            columns = list(support)
            part = design[:, columns]
            rows = equality[:, columns]
            system = np.block([[part.T @ part, rows.T], [rows, np.zeros((len(value), len(value)))]])
            right = np.concatenate([part.T @ target, value])
            solution = np.linalg.lstsq(system, right, rcond=None)[0][:size]
            if np.any(solution <= 0.0):
                continue
            if np.max(np.abs(rows @ solution - value)) > MOMENT_TOLERANCE:
                continue
            cost = float(np.sum((part @ solution - target) ** 2))
            if cost < best_cost:
                best_cost = cost
                best = np.zeros(count)
                best[columns] = solution
    return best


def synthesise(model: piecewise.Model, f: np.ndarray, count: int = SECTIONS, label: str = "") -> Ladder:
    """The positive ladder nearest the model in relative R and L on the frequencies f, meeting its moments.

    Unknowns are L_inf and the L_k, in units of L0. Each R_k is w_k L_k, so Z is linear in them.
    """
    where = f"{label}: " if label else ""
    target = moments(model)
    omega = corners(count)
    reason = feasible(target, omega)
    if reason:
        raise LadderError(f"{where}no positive ladder of {count} sections meets the moments: {reason}")

    f = np.asarray(f, dtype=float)
    resistance, inductance = model.impedance(f)
    if not (np.all(np.isfinite(resistance)) and np.all(np.isfinite(inductance))
            and np.all(resistance > 0.0) and np.all(inductance > 0.0)):
        raise LadderError(f"{where}the model's R and L are not positive numbers on the grid")
    w = 2.0 * np.pi * f[:, None]
    share = omega**2 / (omega**2 + w**2)
    r_columns = np.hstack([np.zeros((len(f), 1)), omega * (1.0 - share)]) * target.l0
    l_columns = np.hstack([np.ones((len(f), 1)), share]) * target.l0
    design = np.vstack([r_columns / resistance[:, None], l_columns / inductance[:, None]])
    wanted = np.concatenate([(resistance - target.r0) / resistance, np.ones(len(f))])

    # Moments in units of L0: the inductances sum to 1, and sum L_k/w_k is b/L0, taken here times w_1
    equality = np.vstack([np.ones(count + 1), np.concatenate([[0.0], omega[0] / omega])])
    value = np.array([1.0, target.b * omega[0] / target.l0])
    solution = _exact(design, wanted, equality, value)
    if solution is None:
        raise LadderError(f"{where}no positive ladder of {count} sections meets the moments "
                          f"R0 {target.r0:.4g} ohm/m, L0 {target.l0:.4g} H/m, b {target.b:.4g} H s/m")

    inductances = solution * target.l0
    sections = tuple(Section(float(corner * value), float(value))
                     for corner, value in zip(omega, inductances[1:]) if value > 0.0)
    ladder = Ladder(target.r0, float(inductances[0]), sections)
    for name, got, wanted_value in (("L at 0 Hz", ladder.l_dc, target.l0), ("b", ladder.b, target.b)):
        if abs(got - wanted_value) > MOMENT_TOLERANCE * max(abs(wanted_value), target.l0 / omega[0]):
            raise LadderError(f"{where}{name} of the ladder is {got:.6g}, not the model's {wanted_value:.6g}")
    return ladder
