import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from jiskin.common.measure import HIGH, LOW
from jiskin.sim.mna import MIDDLE

# Absolute tolerance of a threshold crossing, in s
CROSSING_TOLERANCE = 1e-18


class TheveninError(ValueError):
    pass


def _level(time: float, ramp: float, tau: float) -> float:
    if time <= 0.0:
        return 0.0
    if tau == 0.0:
        return min(time / ramp, 1.0)
    if time <= ramp:
        return (time + tau * math.expm1(-time / tau)) / ramp
    return 1.0 - tau / ramp * math.exp(-(time - ramp) / tau) * -math.expm1(-ramp / tau)


def ramp_response(time, ramp: float, tau: float):
    """Output, from 0 to 1, of a 0 to 1 ramp over ramp s from t = 0 through an RC of time constant tau."""
    if np.ndim(time) == 0:
        return _level(float(time), ramp, tau)
    return np.array([_level(float(value), ramp, tau) for value in np.ravel(time)]).reshape(np.shape(time))


def crossing(share: float, ramp: float, tau: float) -> float:
    """Time in s at which the ramp response reaches share of the swing."""
    if not 0.0 < share < 1.0:
        raise TheveninError(f"share {share!r} is not between 0 and 1")
    if not (math.isfinite(ramp) and ramp > 0.0):
        raise TheveninError(f"ramp {ramp!r} s is not positive")
    if not (math.isfinite(tau) and tau >= 0.0):
        raise TheveninError(f"time constant {tau!r} s is negative or not finite")

    # Past the ramp the response lags 1 by less than exp(-(t - ramp) / tau), so this end is beyond the crossing
    end = ramp + tau * (1.0 - math.log1p(-share))
    return brentq(lambda time: ramp_response(time, ramp, tau) - share, 0.0, end, xtol=CROSSING_TOLERANCE)


@dataclass(frozen=True)
class Source:
    """A ramp over ramp s (0% to 100%) behind resistance ohm, starting start s after the input's 50% time."""

    start: float
    ramp: float
    resistance: float

    def __post_init__(self):
        if not math.isfinite(self.start):
            raise TheveninError(f"source start {self.start!r} s is not finite")
        if not (math.isfinite(self.ramp) and self.ramp > 0.0):
            raise TheveninError(f"source ramp {self.ramp!r} s is not positive")
        if not (math.isfinite(self.resistance) and self.resistance >= 0.0):
            raise TheveninError(f"source resistance {self.resistance!r} ohm is negative or not finite")

    def delay(self, load: float) -> float:
        return self.start + crossing(MIDDLE, self.ramp, self.resistance * load)

    def slew(self, load: float) -> float:
        return slew_of(self.ramp, self.resistance * load)


def slew_of(ramp: float, tau: float) -> float:
    """20% to 80% time of the ramp response."""
    return crossing(HIGH, ramp, tau) - crossing(LOW, ramp, tau)


def _numbers(name: str, values) -> tuple:
    try:
        return tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise TheveninError(f"sweep {name} {values!r:.80} is not a list of numbers") from None


@dataclass(frozen=True)
class Sweep:
    """Delay and slew in s of the cell into lumped loads in F, read by pchip over the load."""

    loads: tuple
    delay: tuple
    slew: tuple

    def __post_init__(self):
        loads, delay, slew = (_numbers(name, getattr(self, name)) for name in ("loads", "delay", "slew"))
        if len(loads) < 3:
            raise TheveninError(f"sweep needs three loads or more, got {len(loads)}")
        if len(delay) != len(loads) or len(slew) != len(loads):
            raise TheveninError(f"sweep has {len(loads)} loads, {len(delay)} delays and {len(slew)} slews")
        if not all(math.isfinite(load) and load > 0.0 for load in loads):
            raise TheveninError("sweep loads must be finite and positive")
        for earlier, later in zip(loads, loads[1:]):
            if not later > earlier:
                raise TheveninError(f"sweep loads do not rise, {later!r} F follows {earlier!r} F")
        if not all(math.isfinite(value) for value in delay):
            raise TheveninError("sweep delay holds a value that is not finite")
        if not all(math.isfinite(value) and value > 0.0 for value in slew):
            raise TheveninError("sweep slew holds a value that is not finite and positive")

        for name, values in (("loads", loads), ("delay", delay), ("slew", slew)):
            object.__setattr__(self, name, values)
        # Pchip runs over the load itself rather than its log, since once RC passes the ramp the
        # delay and slew grow almost linearly with the load and pchip then reads the slope closely
        object.__setattr__(self, "_delay", PchipInterpolator(loads, delay))
        object.__setattr__(self, "_slew", PchipInterpolator(loads, slew))

    def _inside(self, load: float) -> float:
        if not self.loads[0] <= load <= self.loads[-1]:
            raise TheveninError(f"load {load!r} F lies outside the sweep from {self.loads[0]!r} F "
                                f"to {self.loads[-1]!r} F")
        return float(load)

    def delay_at(self, load: float) -> float:
        return float(self._delay(self._inside(load)))

    def slew_at(self, load: float) -> float:
        return float(self._slew(self._inside(load)))

    def slew_slope_at(self, load: float) -> float:
        """Slew over load in s/F."""
        return float(self._slew(self._inside(load), 1))

    def record(self) -> dict:
        return {"loads": list(self.loads), "delay": list(self.delay), "slew": list(self.slew)}

    @classmethod
    def from_record(cls, record, what: str) -> "Sweep":
        if not isinstance(record, dict) or set(record) != {"loads", "delay", "slew"}:
            raise TheveninError(f"{what}: a sweep record holds loads, delay and slew, got {record!r:.80}")
        try:
            return cls(record["loads"], record["delay"], record["slew"])
        except TheveninError as error:
            raise TheveninError(f"{what}: {error}") from None


def intrinsic_ramp(sweep: Sweep) -> float:
    """The cell's own edge, 0% to 100%, from its slew straight back to no load from the smallest one."""
    first = sweep.loads[0]
    slew = sweep.slew_at(first) - first * sweep.slew_slope_at(first)
    if not slew > 0.0:
        raise TheveninError(f"the slew runs back to {slew!r} s at no load, so the cell has no edge of its own")
    return slew / (HIGH - LOW)


def fit(sweep: Sweep, load: float) -> Source:
    """The cell's own ramp, behind the resistance and from the start that give the sweep's slew and delay at the load.

    Delay and slew are met exactly at the load and the delay slope is left free. A resistance that
    also met the slope would need a slew of at least twice the slope times the load, and from about
    12 fF up the slews of inv_2 and clkbuf_4 are only 0.66 to 0.98 of that in their Thevenin sweeps.
    """
    load = float(load)
    delay, slew = sweep.delay_at(load), sweep.slew_at(load)
    ramp = intrinsic_ramp(sweep)

    def miss(tau):
        return slew_of(ramp, tau) - slew

    if not miss(0.0) < 0.0:
        raise TheveninError(f"slew {slew!r} s at load {load!r} F is not above that of the cell's own ramp, "
                            f"{(HIGH - LOW) * ramp!r} s")
    tau = brentq(miss, 0.0, slew, xtol=CROSSING_TOLERANCE)
    return Source(delay - crossing(MIDDLE, ramp, tau), ramp, tau / load)


@dataclass(frozen=True)
class Effective:
    capacitance: float
    source: Source
    iterations: int


def effective_capacitance(simulate, source_at, total: float, vdd: float, limit: int = 30,
                          tolerance: float = 1e-4) -> Effective:
    """Lumped load in F whose own fitted source delivers to the distributed load the charge of that lumped load.

    simulate(source) returns the charge in C that the source delivers through its resistance up to
    the driver output's 50% crossing, and that time in s. The result holds the last load and the
    source fitted at it, once the charge names a load within tolerance of it.
    """
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise TheveninError(f"supply {vdd!r} V is not positive")
    if not (math.isfinite(total) and total > 0.0):
        raise TheveninError(f"total load {total!r} F is not positive")

    capacitance = total
    for iteration in range(1, limit + 1):
        source = source_at(capacitance)
        charge, _ = simulate(source)
        matched = charge / (MIDDLE * vdd)
        if not (math.isfinite(matched) and matched > 0.0):
            raise TheveninError(f"charge {charge!r} C at iteration {iteration} gives a load that is not positive")
        if abs(matched - capacitance) <= tolerance * capacitance:
            return Effective(capacitance, source, iteration)
        capacitance = matched
    raise TheveninError(f"effective capacitance did not settle in {limit} iterations, last at {capacitance!r} F")
