from dataclasses import asdict, dataclass, fields

import numpy as np


def _omega(f):
    return 2.0 * np.pi * np.asarray(f, dtype=float)


def eddy(f, ratio, gain):
    """R and L added by an eddy loop, from its time constant Leddy/Reddy and its gain m^2/Reddy.

    The term is m^2 w^2 / (Reddy + j w Leddy) of the reference paper's equation 1. Its imaginary
    part is negative, so the loop lowers L. The paper's equation 2 prints it with a plus sign.
    """
    omega = _omega(f)
    real = omega**2 * gain / (1.0 + (omega * ratio) ** 2)

    # Imaginary part over omega, taken without the division so that it holds at 0 Hz
    return real, -ratio * real


def eddy_loop(f, r_dc, skin, l_e, m2):
    """Time constant and gain of a loop with Reddy = R_DCe + A sqrt f and Leddy = Le + A/(2 pi sqrt f)."""
    root = np.sqrt(np.asarray(f, dtype=float))
    resistance = r_dc + skin * root
    inductance = l_e + skin / (2.0 * np.pi * root)
    return inductance / resistance, m2 / resistance


def skin_loop(f, a, b):
    """Time constant and gain of a loop with R_DCe dropped: a/sqrt f + 1/(2 pi f) and b/sqrt f.

    The paper's equation 11 prints 1/f where the derivation gives 1/(2 pi f).
    """
    f = np.asarray(f, dtype=float)
    root = np.sqrt(f)
    return a / root + 1.0 / (2.0 * np.pi * f), b / root


@dataclass(frozen=True)
class Low:
    """Region I: R0 and L0 with an eddy loop of constant R_DCe and Le (a = Le/R_DCe, b = m^2/R_DCe)."""

    r0: float
    l0: float
    a: float
    b: float


@dataclass(frozen=True)
class Medium:
    """Regions II to IV: equations 9 and 10 with the eddy loop of equations 11 to 13."""

    rs0: float
    lextm: float
    k1: float
    k2: float
    k3: float
    a: float
    b: float


@dataclass(frozen=True)
class High:
    """Region V: equations 16 and 17 with the eddy loop of equation 18."""

    kt: float
    lext: float
    a: float
    b: float


BANDS = {"LF": Low, "MF": Medium, "HF": High}


def parameter_count(band: str) -> int:
    return len(fields(BANDS[band]))


def low(f, p: Low):
    f = np.asarray(f, dtype=float)
    r_eddy, l_eddy = eddy(f, p.a, p.b)
    return p.r0 + r_eddy, p.l0 + l_eddy


def medium(f, p: Medium):
    f = np.asarray(f, dtype=float)
    denominator = p.k1 * f + p.k2 * np.sqrt(f) + p.k3
    r_eddy, l_eddy = eddy(f, *skin_loop(f, p.a, p.b))
    return (p.rs0 + f / denominator + r_eddy,
            p.lextm + 1.0 / (2.0 * np.pi * denominator) + l_eddy)


def high(f, p: High):
    f = np.asarray(f, dtype=float)
    root = np.sqrt(f)
    r_eddy, l_eddy = eddy(f, *skin_loop(f, p.a, p.b))
    return p.kt * root + r_eddy, p.kt / (2.0 * np.pi * root) + p.lext + l_eddy


FORMS = {"LF": low, "MF": medium, "HF": high}


def band(name: str, f, parameters):
    """R and L in ohm/m and H/m of one band's form at the frequencies f."""
    return FORMS[name](f, parameters)


@dataclass(frozen=True)
class Model:
    """A fitted model: each present band with its parameters, from its lower edge to the next present edge.

    starts holds the lower edge of each present band in Hz, the first one 0.
    """

    names: tuple
    starts: tuple
    parameters: tuple

    def __post_init__(self):
        if not (len(self.names) == len(self.starts) == len(self.parameters)) or not self.names:
            raise ValueError("a model needs one start and one parameter record for each of its bands")
        if self.names[0] != "LF" or self.starts[0] != 0.0:
            raise ValueError("a model starts with the LF band at 0 Hz")
        if list(self.starts) != sorted(self.starts):
            raise ValueError(f"band starts {self.starts} are not ascending")
        for name, parameters in zip(self.names, self.parameters):
            if not isinstance(parameters, BANDS[name]):
                raise ValueError(f"band {name} has parameters of type {type(parameters).__name__}")

    def which(self, f) -> np.ndarray:
        """Index of the band that holds each frequency."""
        return np.searchsorted(np.asarray(self.starts), np.asarray(f, dtype=float), side="right") - 1

    def impedance(self, f):
        """R and L in ohm/m and H/m at the frequencies f, each from the band that holds it."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        resistance = np.empty_like(f)
        inductance = np.empty_like(f)
        index = self.which(f)
        for number, (name, parameters) in enumerate(zip(self.names, self.parameters)):
            inside = index == number
            if np.any(inside):
                resistance[inside], inductance[inside] = band(name, f[inside], parameters)
        return resistance, inductance

    def record(self) -> list[dict]:
        return [{"band": name, "start_hz": start, **asdict(parameters)}
                for name, start, parameters in zip(self.names, self.starts, self.parameters)]


def from_record(bands: list[dict]) -> Model:
    names, starts, parameters = [], [], []
    for entry in bands:
        entry = dict(entry)
        name = entry.pop("band")
        starts.append(float(entry.pop("start_hz")))
        if name not in BANDS:
            raise ValueError(f"unknown band {name!r}")
        names.append(name)
        parameters.append(BANDS[name](**{key: float(value) for key, value in entry.items()}))
    return Model(tuple(names), tuple(starts), tuple(parameters))
