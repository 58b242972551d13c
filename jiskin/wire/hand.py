from dataclasses import dataclass

import numpy as np

from jiskin.wire.filament import LOWEST, frequencies
from jiskin.wire.gmd import log_gmd
from jiskin.wire.xsection import MU0, UM, Case, skin_depth

C0 = 299792458.0
EPS0 = 1.0 / (MU0 * C0**2)
ETA0 = MU0 * C0

# The permittivity figure always takes C at the nominal cap corner. The high-C corner raises C by
# 20% while L stays, so a bound on corner C would judge the kit's spread and not our L.
NOMINAL_CAP = "typ"


def _finite(value: float, what: str) -> float:
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{what} is {value}, not a finite number")
    return value


def r_dc(line: Case, stack, res: str, temp: float) -> float:
    """DC loop resistance in ohm/m of the signal and the whole plane; a floating layer carries none."""
    signal = stack.metal(line.signal).sheet(res, temp) / line.width
    plane = stack.metal(line.plane).sheet(res, temp) / line.plane_width
    return _finite(signal + plane, f"DC resistance of {line.name}")


def _box(stack, metal: str, width: float) -> np.ndarray:
    """Rectangle of a layer centred on x = 0, in um like the solver's."""
    layer = stack.metal(metal)
    return np.array([-width / 2.0, width / 2.0, layer.z, layer.z + layer.t]) / UM


def l_uniform(line: Case, stack) -> float:
    """Loop inductance in H/m for uniform current in the whole signal (+I) and the whole plane (-I).

    The floating layer is left out, since at 10 MHz it carries no eddy current worth counting.
    """
    signal = _box(stack, line.signal, line.width)
    plane = _box(stack, line.plane, line.plane_width)
    logs = 2.0 * log_gmd(signal, plane) - log_gmd(signal, signal) - log_gmd(plane, plane)
    return _finite(MU0 / (2.0 * np.pi) * logs, f"uniform-current inductance of {line.name}")


def microstrip_inductance(w: float, t: float, h: float) -> float:
    """Inductance in H/m of a strip of width w and thickness t at height h over a wide plane, in air.

    The air impedance Z0 and the thickness-corrected width follow E. O. Hammerstad, "Equations for
    Microstrip Circuit Design", which takes the thickness correction from H. A. Wheeler. L = Z0/c0.
    """
    if not (w > 0.0 and t > 0.0 and h > 0.0):
        raise ValueError(f"microstrip needs positive w, t and h, not {w}, {t}, {h}")

    # thickness-corrected width
    if w / h > 1.0 / (2.0 * np.pi):
        wide = w + t / np.pi * (1.0 + np.log(2.0 * h / t))
    else:
        wide = w + t / np.pi * (1.0 + np.log(4.0 * np.pi * w / t))

    # air impedance
    ratio = wide / h
    if ratio <= 1.0:
        impedance = ETA0 / (2.0 * np.pi) * np.log(8.0 / ratio + ratio / 4.0)
    else:
        impedance = ETA0 / (ratio + 1.393 + 0.667 * np.log(ratio + 1.444))
    return _finite(impedance / C0, "microstrip inductance")


def wheeler_resistance(w: float, t: float, h: float, sigma_signal: float, sigma_plane: float,
                       frequency: float) -> float:
    """Loop resistance in ohm/m from Wheeler's incremental-inductance rule on the microstrip L.

    Every surface that carries current recedes by half the skin depth of its own conductor, and
    R = omega times the sum of the inductance gained (H. A. Wheeler, "Formulas for the Skin Effect").
    The strip loses a skin depth in width and thickness and its bottom rises by half of one; the
    plane's top sinks by half of its own.
    """
    signal_depth = skin_depth(sigma_signal, frequency)
    plane_depth = skin_depth(sigma_plane, frequency)
    if not (signal_depth < w and signal_depth < t):
        raise ValueError(f"skin depth {signal_depth / UM:.3g} um at {frequency:.4g} Hz does not fit a strip "
                         f"of {w / UM:.3g} x {t / UM:.3g} um")

    base = microstrip_inductance(w, t, h)
    strip = microstrip_inductance(w - signal_depth, t - signal_depth, h + signal_depth / 2.0) - base
    plane = microstrip_inductance(w, t, h + plane_depth / 2.0) - base
    return _finite(2.0 * np.pi * frequency * (strip + plane), "Wheeler resistance")


def skin_inductance(w: float, t: float, h: float, sigma_signal: float, sigma_plane: float,
                    frequency: float) -> float:
    """External microstrip inductance plus the internal inductance of the skin layers, in H/m.

    A conductor whose skin depth is small has the surface impedance (1 + j) Rs, so its internal
    inductance is its surface resistance over omega. We take that resistance from Wheeler's rule.
    """
    omega = 2.0 * np.pi * frequency
    internal = wheeler_resistance(w, t, h, sigma_signal, sigma_plane, frequency) / omega
    return _finite(microstrip_inductance(w, t, h) + internal, "microstrip inductance with skin layers")


def permittivity(inductance: float, capacitance: float) -> float:
    """Effective relative permittivity L C / (mu0 eps0) of a line."""
    return _finite(inductance * capacitance / (MU0 * EPS0), "effective permittivity")


@dataclass(frozen=True)
class Figure:
    """One hand check: the solver value, the hand value and the frequency they meet at.

    For the error figures value is 100 |solver - hand| / |hand| in %. For the permittivity figure
    solver is L in H/m, hand is the nominal C in F/m and value is L C / (mu0 eps0).
    """

    name: str
    value: float
    solver: float
    hand: float
    frequency: float
    reason: str = ""


def _error(name: str, solver: float, hand: float, frequency: float) -> Figure:
    solver = _finite(solver, f"{name}: solver value")
    hand = _finite(hand, f"{name}: hand value")
    if hand == 0.0:
        raise ValueError(f"{name}: hand value is zero")
    return Figure(name, 100.0 * abs(solver - hand) / abs(hand), solver, hand, frequency)


def figures(line: Case, stack, res: str, temp: float, sweep) -> list[Figure]:
    """The five hand checks of a solved case, in the names of the specification rows.

    sweep holds arrays frequency, resistance and inductance that start at 10 MHz and end at the top
    point of the grid; the points between them are not read.
    """
    frequency = np.asarray(sweep.frequency, dtype=float)
    resistance = np.asarray(sweep.resistance, dtype=float)
    inductance = np.asarray(sweep.inductance, dtype=float)
    if not (frequency.ndim == 1 and len(frequency) >= 2 and resistance.shape == inductance.shape == frequency.shape):
        raise ValueError(f"{line.name}: sweep needs equal arrays of two points or more")
    top = frequencies()[-1]
    if not np.isclose(frequency[0], LOWEST, rtol=1e-9, atol=0.0):
        raise ValueError(f"{line.name}: sweep starts at {frequency[0]:.6g} Hz, not at {LOWEST:.6g} Hz")
    if not np.isclose(frequency[-1], top, rtol=1e-9, atol=0.0):
        raise ValueError(f"{line.name}: sweep ends at {frequency[-1]:.6g} Hz, not at {top:.6g} Hz")

    signal = stack.metal(line.signal)
    plane = stack.metal(line.plane)
    height = stack.height(line.signal, line.plane)
    low, high = frequency[0], frequency[-1]
    sigmas = (signal.sigma(res, temp), plane.sigma(res, temp))
    capacitance = _finite(stack.capacitance(line.signal, line.plane, line.width, NOMINAL_CAP),
                          f"{line.name}: nominal capacitance")
    l_top = _finite(inductance[-1], "permittivity: solver value")

    return [
        _error("r_dc_error_pct", resistance[0], r_dc(line, stack, res, temp), low),
        _error("l_dc_error_pct", inductance[0], l_uniform(line, stack), low),
        _closed("l_hf_error_pct", inductance[-1], high,
                lambda: skin_inductance(line.width, signal.t, height, *sigmas, high)),
        _closed("r_hf_error_pct", resistance[-1], high,
                lambda: wheeler_resistance(line.width, signal.t, height, *sigmas, high)),
        Figure("permittivity", permittivity(l_top, capacitance), l_top, capacitance, high),
    ]


def _closed(name: str, solver: float, frequency: float, form) -> Figure:
    """A 40 GHz check whose closed form may not apply to the geometry.

    Such a figure comes back as NaN with the reason, which signoff takes as no value and fails.
    A solver value that is not a number still raises.
    """
    solver = _finite(solver, f"{name}: solver value")
    try:
        hand = form()
    except ValueError as error:
        return Figure(name, float("nan"), solver, float("nan"), frequency, str(error))
    return _error(name, solver, hand, frequency)
