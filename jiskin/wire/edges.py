from dataclasses import dataclass

import numpy as np

from jiskin.wire.xsection import MU0, Case


@dataclass(frozen=True)
class Geometry:
    """What the region edges of a case need, in SI units at one corner."""

    width: float
    thickness: float
    height: float
    plane_width: float
    signal_sigma: float
    signal_resistance: float
    plane_resistance: float


def geometry(line: Case, stack, res: str, temp: float) -> Geometry:
    signal = stack.metal(line.signal)
    plane = stack.metal(line.plane)
    return Geometry(
        width=line.width,
        thickness=signal.t,
        height=stack.height(line.signal, line.plane),
        plane_width=line.plane_width,
        signal_sigma=signal.sigma(res, temp),
        signal_resistance=signal.sheet(res, temp) / line.width,
        plane_resistance=plane.sheet(res, temp) / line.plane_width,
    )


# Bulk aluminium at 20 C, 2.65e-8 ohm m
BULK_ALUMINIUM = 3.77e7


def paper_metal1_line(sigma: float) -> Geometry:
    """Metal-4 line over the Metal-1 plane of the reference paper, section 3, with both metals at sigma in S/m.

    The paper gives no conductivity, so the caller chooses it.
    """
    width = 4e-6
    thickness = 925e-9
    plane_width = 300e-6
    plane_thickness = 665e-9
    return Geometry(
        width=width,
        thickness=thickness,
        height=3e-6,
        plane_width=plane_width,
        signal_sigma=sigma,
        signal_resistance=1.0 / (sigma * width * thickness),
        plane_resistance=1.0 / (sigma * plane_width * plane_thickness),
    )


PAPER_METAL1_LINE = paper_metal1_line(BULK_ALUMINIUM)


def implied_conductivity(shape: Geometry, frequency: float) -> float:
    """Signal conductivity in S/m that puts f_HF of equations 14 and 15 at frequency, a/(pi mu0 t^2 f_HF)."""
    # f_HF goes as 1/sigma, and a of equation 15 depends on the shape alone
    return shape.signal_sigma * f_hf(shape) / frequency


def f_mf(shape: Geometry) -> float:
    """Edge from the low- to the medium-frequency range (reference paper, section 2.2, equation 8)."""
    parallel = shape.signal_resistance * shape.plane_resistance / (
        shape.signal_resistance + shape.plane_resistance)
    return parallel / MU0 * (
        2.4
        + 0.12 * np.log(1.0 + shape.width / shape.height)
        + 0.1 * np.log(1.0 + shape.plane_width / shape.height)
    )


def f_hf(shape: Geometry) -> float:
    """Edge of the high-frequency range (reference paper, section 2.3, equations 14 and 15)."""
    w, t, h, wg = shape.width, shape.thickness, shape.height, shape.plane_width
    a = (
        0.8
        + 0.48 * np.log(1.0 + 100.0 * t / h) * np.log(1.0 + 8.0 * h / w)
        + 0.6 * (t / w) ** 2 * (1.0 + h / w)
        - 0.24 * np.log2(t / h) / (1.0 + w / (8.0 * h))
        - 0.24 * (np.log2(wg / h) - 5.0)
        + 0.002 * wg / h
    )
    return a / (np.pi * MU0 * shape.signal_sigma * t**2)
