import math
import numbers
from dataclasses import dataclass

import numpy as np

from jiskin.common.measure import HIGH, LOW, SLEW_SHARE, Timing

# The ideal ramp runs from 0 to 1 V and starts here
RAMP_START = 20e-12

# Time step of every response, which samples the spectrum to 2 THz
STEP = 0.25e-12

# First window in samples (4.096 ns), and how often it may double
WINDOW = 16384
DOUBLINGS = 5

# Settled when |v - x| stays under this share of the swing over the window's seventh eighth
SETTLED = 1e-5
EIGHTH = 8

# The far end must come to the source's 1 V at 0 Hz within this share
DC_TOLERANCE = 1e-9

# The first moment is read at these shares of the first bin, where Im H is still linear in f
PROBE = 1e-3


class LineError(RuntimeError):
    pass


def _real(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Point:
    """A line of length in m into a load in F, behind an ideal ramp of slew (20% to 80%) in s through source_ohms."""

    name: str
    length: float
    load: float
    source_ohms: float
    slew: float

    def __post_init__(self):
        for label, value, unit, least in (("length", self.length, "m", None), ("load", self.load, "F", 0.0),
                                          ("source resistance", self.source_ohms, "ohm", 0.0),
                                          ("slew", self.slew, "s", None)):
            if not _real(value):
                raise LineError(f"point {self.name}: {label} {value!r} {unit} is not a number")
            if least is None and value <= 0.0:
                raise LineError(f"point {self.name}: {label} {value!r} {unit} is not positive")
            if least is not None and value < least:
                raise LineError(f"point {self.name}: {label} {value!r} {unit} is below zero")

    @property
    def rise(self) -> float:
        """0% to 100% time of the ramp."""
        return self.slew / SLEW_SHARE

    @property
    def source_half(self) -> float:
        """Time at which the ramp crosses 50%."""
        return RAMP_START + self.rise / 2.0


POINTS = (
    Point("r25_s100", 5e-3, 5e-15, 25.0, 100e-12),
    Point("r25_s20", 5e-3, 5e-15, 25.0, 20e-12),
    Point("r50_s100", 5e-3, 5e-15, 50.0, 100e-12),
)


def _frequencies(f) -> np.ndarray:
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0.0):
        raise LineError(f"frequencies run from {np.min(f)!r} to {np.max(f)!r} Hz; "
                        "each must be finite and not below 0 Hz")
    return f


def _capacitance(capacitance) -> float:
    if not (_real(capacitance) and capacitance > 0.0):
        raise LineError(f"capacitance {capacitance!r} F/m is not a positive number")
    return float(capacitance)


def _count(value, name: str) -> int:
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < 1:
        raise LineError(f"{name} is {value!r}, not a whole number of at least 1")
    return int(value)


def _series(impedance, f: np.ndarray) -> np.ndarray:
    """impedance(f) as complex ohm/m, checked to be finite and passive."""
    z = np.asarray(impedance(f), dtype=complex)
    if z.shape != f.shape:
        raise LineError(f"the impedance gives shape {z.shape} for frequencies of shape {f.shape}")
    if not np.all(np.isfinite(z)) or np.any(z.real < 0.0):
        raise LineError("the impedance is not a finite series impedance with R of at least zero")
    return z


def _propagation(zy: np.ndarray) -> np.ndarray:
    """sqrt(Z Y) on the branch with a positive real part, or on the positive imaginary axis when lossless."""
    gamma = np.sqrt(zy)
    flip = (gamma.real < 0.0) | ((gamma.real == 0.0) & (gamma.imag < 0.0))
    return np.where(flip, -gamma, gamma)


def _end(end: str) -> str:
    if end not in ("far", "near"):
        raise LineError(f"end is {end!r}, not 'far' or 'near'")
    return end


def distributed(impedance, capacitance, point: Point, f, end: str = "far") -> np.ndarray:
    """V_far / V_source of the uniform line between point.source_ohms and point.load at the frequencies f in Hz,
    or V_near / V_source with end="near".

    The ABCD terms are written in u = exp(-2 gamma len), with Re gamma at least zero, so no
    cosh or sinh is formed and nothing overflows at high f.
    """
    end = _end(end)
    f = _frequencies(f)
    capacitance = _capacitance(capacitance)
    z = _series(impedance, f)
    s = 2j * np.pi * f
    y = s * capacitance
    load = s * point.load
    length = point.length

    gamma = _propagation(z * y)
    one_minus_u = -np.expm1(-2.0 * gamma * length)

    # (1 - u)/gamma tends to 2 len as gamma goes to 0, which it does at 0 Hz
    small = gamma == 0.0
    ratio = np.where(small, 2.0 * length, one_minus_u / np.where(small, 1.0, gamma))

    # Twice A + B Y_L + R_s (C + D Y_L), times exp(-gamma len)
    twice = ((2.0 - one_minus_u) * (1.0 + point.source_ohms * load)
             + one_minus_u * gamma * point.load / capacitance
             + point.source_ohms * y * ratio)
    if end == "near":
        # Twice A + B Y_L, times exp(-gamma len), over the same denominator
        return ((2.0 - one_minus_u) + one_minus_u * gamma * point.load / capacitance) / twice
    return 2.0 * np.exp(-gamma * length) / twice


def _normalised(matrix: np.ndarray, scale: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    peak = np.max(np.abs(matrix), axis=(1, 2))
    return matrix / peak[:, None, None], scale + np.log(peak)


def _power(matrix: np.ndarray, count: int) -> tuple[np.ndarray, np.ndarray]:
    """matrix**count per frequency by repeated squaring, as a normalised matrix and its log scale.

    Above the ladder's cut-off the entries grow geometrically with the count, so each product
    is divided by its largest entry and the log of the divisor is carried aside.
    """
    result = np.broadcast_to(np.eye(2, dtype=complex), matrix.shape).copy()
    result_scale = np.zeros(matrix.shape[0])
    base, base_scale = _normalised(matrix, np.zeros(matrix.shape[0]))
    while count:
        if count & 1:
            result, result_scale = _normalised(result @ base, result_scale + base_scale)
        count >>= 1
        if count:
            base, base_scale = _normalised(base @ base, 2.0 * base_scale)
    return result, result_scale


def sectioned(impedance, capacitance, point: Point, sections: int, f, end: str = "far") -> np.ndarray:
    """V_far / V_source of sections equal pi sections (C len/2N, Z len/N, C len/2N) at the frequencies f in Hz,
    or V_near / V_source with end="near"."""
    end = _end(end)
    f = _frequencies(f)
    capacitance = _capacitance(capacitance)
    sections = _count(sections, "sections")
    z = _series(impedance, f)
    s = 2j * np.pi * f
    load = s * point.load

    # One pi section
    series = z * point.length / sections
    shunt = s * capacitance * point.length / sections
    a = 1.0 + series * shunt / 2.0
    section = np.empty(f.shape + (2, 2), dtype=complex)
    section[..., 0, 0] = a
    section[..., 0, 1] = series
    section[..., 1, 0] = shunt * (1.0 + series * shunt / 4.0)
    section[..., 1, 1] = a

    # Cascade, then close with source and load
    whole, scale = _power(section.reshape(-1, 2, 2), sections)
    whole = whole.reshape(f.shape + (2, 2))
    scale = scale.reshape(f.shape)
    denominator = (whole[..., 0, 0] + whole[..., 0, 1] * load
                   + point.source_ohms * (whole[..., 1, 0] + whole[..., 1, 1] * load))

    # At 0 Hz the cascade is the series R alone, and the scaling leaves a rounding error on 1
    if end == "near":
        return np.where(f == 0.0, 1.0, (whole[..., 0, 0] + whole[..., 0, 1] * load) / denominator)
    return np.where(f == 0.0, 1.0, np.exp(-scale) / denominator)


def _ramp(t: np.ndarray, point: Point) -> np.ndarray:
    return np.clip((t - RAMP_START) / point.rise, 0.0, 1.0)


def _ramp_spectrum(f: np.ndarray, point: Point) -> np.ndarray:
    """Fourier transform of the ramp for f above 0: exp(-s t0) (1 - exp(-s rise)) / (rise s^2)."""
    s = 2j * np.pi * f
    return np.exp(-s * RAMP_START) * -np.expm1(-s * point.rise) / (point.rise * s**2)


def _window(transfer, point: Point, samples: int) -> tuple[np.ndarray, np.ndarray, float]:
    """Time, the error e = v - x and its largest size over the window's seventh eighth, for one window."""
    f = np.fft.rfftfreq(samples, STEP)
    probes = f[1] * np.array([PROBE, 2.0 * PROBE])
    h = np.asarray(transfer(np.concatenate([f, probes])), dtype=complex)
    if h.shape != (f.size + 2,) or not np.all(np.isfinite(h)):
        raise LineError(f"point {point.name}: the transfer is not finite on the {samples}-sample grid")
    h, probed = h[:-2], h[-2:]
    if abs(h[0] - 1.0) > DC_TOLERANCE:
        raise LineError(f"point {point.name}: the transfer at 0 Hz is {h[0]:.6g}, not 1")

    # DC bin from the first moment: E(0) = -m1, with m1 = -dH/ds at 0 taken from Im H at the
    # probes and extrapolated to 0 Hz. Causality would give the bin too, as the constant that
    # zeroes the record before RAMP_START, but the ramp's kink rings there when the ramp is
    # short, and that ripple would shift the whole record.
    slope = probed.imag / (2.0 * np.pi * probes)
    first_moment = -(4.0 * slope[0] - slope[1]) / 3.0

    spectrum = np.empty_like(h)
    spectrum[0] = -first_moment
    spectrum[1:] = (h[1:] - 1.0) * _ramp_spectrum(f[1:], point)
    t = np.arange(samples) * STEP
    error = np.fft.irfft(spectrum, samples) / STEP

    # Judge settling clear of the last eighth, where the record before the ramp wraps round. A
    # tabulated Z, whose R and L are interpolated apart and so are not a causal pair, leaves a
    # precursor there that fades only slowly and that no longer window removes.
    eighth = samples // EIGHTH
    tail = np.max(np.abs(error[-2 * eighth:-eighth]))
    return t, error, tail


def _response(transfer, point: Point, samples: int) -> tuple[np.ndarray, np.ndarray]:
    for _ in range(DOUBLINGS + 1):
        t, error, tail = _window(transfer, point, samples)
        if tail < SETTLED:
            return t, error + _ramp(t, point)
        samples *= 2
    raise LineError(f"point {point.name}: the far end has not settled within {SETTLED:g} of the swing "
                    f"after {samples // 2 * STEP * 1e9:.4g} ns; |v - x| is {tail:.3g} over the window's seventh eighth")


def response(transfer, point: Point) -> tuple[np.ndarray, np.ndarray]:
    """Time in s and far-end voltage of transfer(f) driven by the ideal ramp of the point."""
    return _response(transfer, point, WINDOW)


def _rising(t: np.ndarray, v: np.ndarray, level: float, name: str) -> float:
    crossings = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    if crossings.size == 0:
        raise LineError(f"point {name}: the far end never rises through {level:.0%}")
    i = crossings[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def measure(t, v, point: Point) -> Timing:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise LineError(f"point {point.name}: time and voltage must be two 1-D records of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise LineError(f"point {point.name}: the waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0.0):
        raise LineError(f"point {point.name}: the time record does not rise")

    low = _rising(t, v, LOW, point.name)
    half = _rising(t, v, 0.5, point.name)
    high = _rising(t, v, HIGH, point.name)
    return Timing(half - point.source_half, high - low)


def timing(impedance, capacitance, point: Point, sections=None) -> Timing:
    """Delay and slew of the distributed line, or of sections pi sections."""
    capacitance = _capacitance(capacitance)
    if sections is None:
        def transfer(f):
            return distributed(impedance, capacitance, point, f)
    else:
        sections = _count(sections, "sections")

        def transfer(f):
            return sectioned(impedance, capacitance, point, sections, f)
    return measure(*response(transfer, point), point)


def reference_impedance(frequency, resistance, inductance, above="held"):
    """Z(f) per metre from a sampled R(f) and L(f), interpolated linearly in log f.

    Below the first point the first R and L hold. Above the top point they hold too, or with
    above="continued" follow R = kT sqrt(f), L = Lext + kT/(2 pi sqrt(f)) through the top point.
    """
    if above not in ("held", "continued"):
        raise LineError(f"above is {above!r}, not 'held' or 'continued'")
    try:
        table = [np.asarray(values, dtype=float) for values in (frequency, resistance, inductance)]
    except (TypeError, ValueError) as error:
        raise LineError(f"the R and L table is not numbers: {error}") from None
    for name, values in zip(("frequency", "resistance", "inductance"), table):
        if values.ndim != 1 or values.size < 2:
            raise LineError(f"{name} holds {values.size} values, not a 1-D list of at least 2")
        if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
            raise LineError(f"{name} holds a value that is not a positive number")
    frequency, resistance, inductance = table
    if not frequency.size == resistance.size == inductance.size:
        raise LineError(f"the table has {frequency.size} frequencies, {resistance.size} resistances "
                        f"and {inductance.size} inductances")
    if np.any(np.diff(frequency) <= 0.0):
        raise LineError("the table's frequencies do not rise")

    # High-frequency form pinned to the top point
    top = frequency[-1]
    skin = resistance[-1] / math.sqrt(top)
    external = inductance[-1] - resistance[-1] / (2.0 * math.pi * top)
    if above == "continued" and external < 0.0:
        raise LineError(f"the continued form needs Lext of at least zero, and the top point gives "
                        f"{external:.4g} H/m")
    grid = np.log(frequency)

    def impedance(f):
        f = _frequencies(f)
        flat = np.atleast_1d(f).ravel()
        place = np.log(np.clip(flat, frequency[0], top))
        r = np.interp(place, grid, resistance)
        l = np.interp(place, grid, inductance)
        if above == "continued":
            high = flat > top
            root = np.sqrt(flat[high])
            r[high] = skin * root
            l[high] = external + skin / (2.0 * math.pi * root)
        return (r + 2j * np.pi * flat * l).reshape(f.shape)

    return impedance


def section_count(impedance, capacitance, point: Point, share=5e-4, most=1024) -> tuple[int, float, float]:
    """The least power of two from which every power of two up to most lies within share of the distributed line.

    The sectioned slew swings about the distributed one as N grows, so the first count that
    lands inside the share may be a lucky one. Each doubling up to most is therefore taken, and
    the count returned is the first after the last one outside. Counts between powers of two
    are not taken. Returns the count and the relative change of delay and slew from the
    distributed line at that count.
    """
    capacitance = _capacitance(capacitance)
    if not (_real(share) and 0.0 < share < 1.0):
        raise LineError(f"share {share!r} is not a number between 0 and 1")
    most = _count(most, "most")

    # Every window of one length has one grid, so Z is taken once a grid
    held = {}

    def series(f):
        if f.size not in held:
            held[f.size] = _series(impedance, f)
        return held[f.size]

    t, v = response(lambda f: distributed(series, capacitance, point, f), point)
    exact = measure(t, v, point)
    samples = t.size

    changes = []
    sections = 1
    while sections <= most:
        t, v = _response(lambda f: sectioned(series, capacitance, point, sections, f), point, samples)
        found = measure(t, v, point)
        changes.append((sections, (found.delay - exact.delay) / exact.delay, (found.slew - exact.slew) / exact.slew))
        sections *= 2

    return settled(changes, share, point.name)


def wire_delay(impedance, capacitance, point: Point, sections=None, samples: int = WINDOW) -> tuple[float, int]:
    """Far-end 50% time less near-end 50% time of the line behind the point's source, and the window used."""
    capacitance = _capacitance(capacitance)
    if sections is not None:
        sections = _count(sections, "sections")

    def transfer(end):
        if sections is None:
            return lambda f: distributed(impedance, capacitance, point, f, end)
        return lambda f: sectioned(impedance, capacitance, point, sections, f, end)

    t, far = _response(transfer("far"), point, samples)
    t_near, near = _response(transfer("near"), point, t.size)
    if t_near.size != t.size:
        raise LineError(f"point {point.name}: the near end needs a longer window than the far end")
    return measure(t, far, point).delay - measure(t, near, point).delay, t.size


def wire_section_count(impedance, capacitance, point: Point, share: float, most: int) -> tuple[int, float]:
    """The least power of two from which every power of two up to most puts the wire delay within share of
    the distributed line's, and the relative change of the wire delay there."""
    if not (_real(share) and 0.0 < share < 1.0):
        raise LineError(f"share {share!r} is not a number between 0 and 1")
    most = _count(most, "most")
    exact, samples = wire_delay(impedance, capacitance, point)
    if not exact > 0.0:
        raise LineError(f"point {point.name}: the distributed line's wire delay is {exact!r} s, not positive")
    changes = []
    sections = 1
    while sections <= most:
        found, _ = wire_delay(impedance, capacitance, point, sections, samples)
        change = (found - exact) / exact
        changes.append((sections, change, change))
        sections *= 2
    count, change, _ = settled(changes, share, point.name)
    return count, change


def settled(changes: list, share: float, name: str) -> tuple[int, float, float]:
    """The first (count, delay change, slew change) after the last one outside the share."""
    chosen = None
    for sections, delay_change, slew_change in reversed(changes):
        if not (abs(delay_change) <= share and abs(slew_change) <= share):
            break
        chosen = (sections, delay_change, slew_change)
    if chosen is None:
        if not changes:
            raise LineError(f"point {name}: no section count was tried")
        sections, delay_change, slew_change = changes[-1]
        raise LineError(f"point {name}: {sections} sections still miss the distributed line by "
                        f"{delay_change:.3g} in delay and {slew_change:.3g} in slew, against a share of {share:g}")
    return chosen
