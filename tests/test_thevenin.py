import json
import math

import numpy as np
import pytest

from jiskin.driver.thevenin import (Source, Sweep, TheveninError, crossing, effective_capacitance, fit,
                                    intrinsic_ramp, ramp_response)

PS = 1e-12
FF = 1e-15

# A driver of 3 kohm behind a 150 ps ramp, swept over eight loads from 5 fF to 2 pF
DRIVER = Source(-20 * PS, 150 * PS, 3e3)
LOADS = tuple(np.geomspace(5 * FF, 2000 * FF, 8).tolist())
SWEEP = Sweep(LOADS, tuple(DRIVER.delay(load) for load in LOADS), tuple(DRIVER.slew(load) for load in LOADS))


def linear(own, slope, loads=(50 * FF, 100 * FF, 200 * FF, 400 * FF)):
    """A sweep whose slew rises from own at no load by slope s/F, read exactly by pchip."""
    return Sweep(loads, tuple(10 * PS + 0.7 * slope * load for load in loads),
                 tuple(own + slope * load for load in loads))


# ramp_response

def test_ramp_response_at_the_end_of_the_ramp_with_tau_equal_to_it():
    # v(T) = (T - T (1 - 1/e)) / T = 1/e, and v(2T) = 1 - (e - 1) / e^2
    ramp = 100 * PS
    assert ramp_response(ramp, ramp, ramp) == pytest.approx(math.exp(-1.0), rel=1e-12)
    assert ramp_response(2 * ramp, ramp, ramp) == pytest.approx(1.0 - (math.e - 1.0) / math.e ** 2, rel=1e-12)


def test_ramp_response_without_tau_is_the_ramp():
    time = np.array([-10, 0, 25, 100, 300]) * PS
    assert ramp_response(time, 100 * PS, 0.0) == pytest.approx([0.0, 0.0, 0.25, 1.0, 1.0])
    assert ramp_response(time, 100 * PS, 1e-9 * PS) == pytest.approx([0.0, 0.0, 0.25, 1.0, 1.0], abs=1e-9)


def test_ramp_response_is_continuous_at_the_end_of_the_ramp():
    ramp, tau = 100 * PS, 40 * PS
    assert ramp_response(ramp * (1 - 1e-12), ramp, tau) == pytest.approx(ramp_response(ramp * (1 + 1e-12), ramp, tau),
                                                                         rel=1e-10)


def test_ramp_response_far_slower_than_tau_does_not_overflow():
    # exp(T / tau) alone would be exp(2000)
    ramp, tau = 2000 * PS, 1 * PS
    assert ramp_response(ramp + 5 * PS, ramp, tau) == pytest.approx(1.0 - 0.5e-3 * math.exp(-5.0), rel=1e-12)


# crossing

def test_bare_ramp_crosses_half_at_half_the_ramp():
    assert crossing(0.5, 150 * PS, 0.0) == pytest.approx(75 * PS, abs=1e-18)


def test_near_step_crosses_half_at_tau_ln_2():
    tau = 300 * PS
    assert crossing(0.5, 1e-3 * PS, tau) == pytest.approx(tau * math.log(2.0), rel=1e-3)


@pytest.mark.parametrize("share, ramp", [(0.0, 1 * PS), (1.0, 1 * PS), (math.nan, 1 * PS), (0.5, 0.0)])
def test_crossing_refuses_a_bad_share_or_ramp(share, ramp):
    with pytest.raises(TheveninError):
        crossing(share, ramp, 1 * PS)


# intrinsic_ramp

def test_intrinsic_ramp_runs_the_slew_straight_back_to_no_load():
    # 30 ps of slew at no load is 30 / 0.6 = 50 ps from 0% to 100%
    assert intrinsic_ramp(linear(30 * PS, 2e3)) == pytest.approx(50 * PS, rel=1e-12)


# fit

def test_fit_meets_delay_and_slew_between_the_swept_loads():
    load = 137 * FF
    assert load not in LOADS
    source = fit(SWEEP, load)
    assert source.delay(load) == pytest.approx(SWEEP.delay_at(load), rel=1e-9)
    assert source.slew(load) == pytest.approx(SWEEP.slew_at(load), rel=1e-9)


def test_fit_returns_the_driver_of_its_sweep_where_rc_passes_the_ramp():
    # At 5 fF RC is a tenth of the ramp, so the slew run straight back from there gives a ramp
    # 1.1% short. Once RC is twice the ramp the resistance still comes out within 0.3%.
    source = fit(SWEEP, 100 * FF)
    assert source.resistance == pytest.approx(DRIVER.resistance, rel=0.01)
    assert source.ramp == pytest.approx(DRIVER.ramp, rel=0.02)


def flat_then(share):
    """A sweep whose slew holds over its first two loads and ends at share of that slew."""
    own = 60 * PS
    return Sweep((50 * FF, 100 * FF, 200 * FF), (30 * PS, 40 * PS, 60 * PS), (own, own, own * share)), own


def test_fit_refuses_a_slew_just_below_that_of_the_own_ramp():
    sweep, own = flat_then(1 - 1e-3)
    assert 0.6 * intrinsic_ramp(sweep) == pytest.approx(own, rel=1e-12)
    with pytest.raises(TheveninError, match="not above that of the cell's own ramp"):
        fit(sweep, 200 * FF)


def test_fit_reaches_a_slew_just_above_that_of_the_own_ramp():
    sweep, own = flat_then(1 + 1e-3)
    assert 0.6 * intrinsic_ramp(sweep) == pytest.approx(own, rel=1e-12)
    source = fit(sweep, 200 * FF)
    assert source.slew(200 * FF) == pytest.approx(own * (1 + 1e-3), rel=1e-9)


def test_fit_far_above_the_ramp_gives_the_slew_over_load_ln_4():
    # A 10 ps ramp behind 3 kohm, whose RC at 1 pF is 300 times the ramp
    resistance = 3e3
    sweep = linear(6 * PS, resistance * math.log(4.0), loads=(0.1e-12, 0.5e-12, 1e-12, 2e-12))
    assert fit(sweep, 1e-12).resistance == pytest.approx(resistance, rel=0.01)


def test_fit_far_above_the_ramp_gives_the_delay_slope_over_ln_2():
    # With RC at twenty times the ramp the delay is close to start + T/2 + RC ln 2
    slope = (SWEEP.delay[-1] - SWEEP.delay[-2]) / (SWEEP.loads[-1] - SWEEP.loads[-2])
    assert fit(SWEEP, 1000 * FF).resistance == pytest.approx(slope / math.log(2.0), rel=0.02)


# Sweep

@pytest.mark.parametrize("loads, delay, slew, message", [
    ((1e-13, 2e-13), (1e-11, 2e-11), (1e-11, 1e-11), "three loads"),
    ((3e-13, 2e-13, 1e-13), (1e-11, 2e-11, 3e-11), (1e-11,) * 3, "do not rise"),
    ((1e-13, 2e-13, 2e-13), (1e-11, 2e-11, 3e-11), (1e-11,) * 3, "do not rise"),
    ((1e-13, 2e-13, 3e-13), (1e-11, 2e-11), (1e-11,) * 3, "2 delays"),
    ((1e-13, 2e-13, 3e-13), (1e-11, math.nan, 3e-11), (1e-11,) * 3, "delay holds"),
    ((1e-13, 2e-13, 3e-13), (1e-11, 2e-11, 3e-11), (1e-11, 0.0, 1e-11), "slew holds"),
    ((1e-13, 2e-13, 3e-13), (1e-11, 2e-11, 3e-11), (1e-11, -1e-11, 1e-11), "slew holds"),
])
def test_sweep_refuses_bad_tables(loads, delay, slew, message):
    with pytest.raises(TheveninError, match=message):
        Sweep(loads, delay, slew)


def test_sweep_reads_its_end_loads_and_nothing_past_them():
    assert SWEEP.delay_at(LOADS[-1]) == pytest.approx(SWEEP.delay[-1], rel=1e-12)
    assert SWEEP.slew_at(LOADS[0]) == pytest.approx(SWEEP.slew[0], rel=1e-12)
    for load in (LOADS[-1] * (1 + 1e-12), LOADS[0] * (1 - 1e-12)):
        with pytest.raises(TheveninError, match="outside the sweep"):
            SWEEP.slew_slope_at(load)


def test_sweep_record_round_trips_through_json():
    assert Sweep.from_record(json.loads(json.dumps(SWEEP.record())), "inv_2") == SWEEP


@pytest.mark.parametrize("record", [
    [1, 2, 3],
    {"loads": [1e-13, 2e-13, 3e-13], "delay": [1e-11, 2e-11, 3e-11]},
    {"loads": [1e-13, 2e-13, "x"], "delay": [1e-11, 2e-11, 3e-11], "slew": [1e-11] * 3},
    {"loads": [3e-13, 2e-13, 1e-13], "delay": [1e-11, 2e-11, 3e-11], "slew": [1e-11] * 3},
])
def test_garbled_record_names_its_source(record):
    with pytest.raises(TheveninError, match="^inv_2: "):
        Sweep.from_record(record, "inv_2")


# effective_capacitance

def test_lumped_load_is_its_own_effective_capacitance():
    vdd, load = 1.8, 100 * FF
    effective = effective_capacitance(lambda source: (load * 0.5 * vdd, 0.0), lambda c: fit(SWEEP, c),
                                      300 * FF, vdd)
    assert effective.capacitance == pytest.approx(load, rel=1e-12)
    assert effective.iterations == 2
    assert effective.source == fit(SWEEP, effective.capacitance)


def test_effective_capacitance_stops_after_the_limit():
    charges = []

    def alternate(source):
        charges.append((50 * FF if len(charges) % 2 else 150 * FF) * 0.9)
        return charges[-1], 0.0

    with pytest.raises(TheveninError, match="did not settle in 4 iterations"):
        effective_capacitance(alternate, lambda c: DRIVER, 100 * FF, 1.8, limit=4)
    assert len(charges) == 4


def test_effective_capacitance_refuses_a_charge_that_is_not_positive():
    with pytest.raises(TheveninError, match="not positive"):
        effective_capacitance(lambda source: (0.0, 0.0), lambda c: DRIVER, 100 * FF, 1.8)
