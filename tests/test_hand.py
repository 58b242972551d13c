from dataclasses import dataclass

import numpy as np
import pytest

from jiskin.wire import hand
from jiskin.wire.filament import frequencies
from jiskin.wire.xsection import UM, Case


@dataclass(frozen=True)
class Layer:
    z: float
    t: float
    rsheet: dict
    tc1: float

    def sheet(self, res, temp):
        return self.rsheet[res] * (1.0 + self.tc1 * (temp - 30.0))

    def sigma(self, res, temp):
        return 1.0 / (self.sheet(res, temp) * self.t)


class Stack:
    """Stand-in with the kit's met3 and met5 numbers and two square test layers."""

    layers = {
        "met3": Layer(2.7861 * UM, 0.845 * UM, {"typ": 0.047, "high": 0.056}, 3.424e-3),
        "met5": Layer(5.3711 * UM, 1.26 * UM, {"typ": 0.029, "high": 0.036}, 3.5e-3),
        "upper": Layer(10.0 * UM, 1.0 * UM, {"typ": 0.02}, 0.0),
        "lower": Layer(0.0, 1.0 * UM, {"typ": 0.02}, 0.0),
    }
    per_area = {"typ": 40e-6, "high": 48e-6}
    per_edge = {"typ": 14e-12, "high": 17e-12}

    def metal(self, name):
        return self.layers[name]

    def height(self, signal, plane):
        return self.layers[signal].z - self.layers[plane].z - self.layers[plane].t

    def capacitance(self, signal, plane, width_m, cap):
        return self.per_area[cap] * width_m + 2.0 * self.per_edge[cap]


M5W4 = Case("m5w4", "met5", 4.0 * UM, "met3", 40.0 * UM)


def test_r_dc():
    # 0.029 (1 - 5 x 3.5e-3) / 4 um + 0.047 (1 - 5 x 3.424e-3) / 40 um
    assert hand.r_dc(M5W4, Stack(), "typ", 25.0) == pytest.approx(8278.009, rel=1e-7)


def test_l_uniform_of_two_far_squares():
    # 1 um squares 10 um apart: (mu0 / 2 pi) 2 ln(10 / 0.44705)
    squares = Case("squares", "upper", 1.0 * UM, "lower", 1.0 * UM)
    assert hand.l_uniform(squares, Stack()) == pytest.approx(1.243068e-6, rel=1e-5)


@pytest.mark.parametrize("w, t, h, expected", [
    (4.0, 1.26, 1.74, 2.456809e-7),  # wide: corrected w 4.808526, Z0 73.65328 ohm
    (1.0, 0.5, 2.0, 4.781876e-7),  # narrow: corrected w 1.490108, Z0 143.3570 ohm
    (0.2, 0.4, 2.0, 6.704988e-7),  # below w/h = 1/2pi: corrected w 0.5613297, Z0 201.0105 ohm
])
def test_microstrip_inductance(w, t, h, expected):
    assert hand.microstrip_inductance(w * UM, t * UM, h * UM) == pytest.approx(expected, rel=1e-6)


def test_wheeler_resistance():
    # skin depths 0.4755664 and 0.4935185 um at 40 GHz; L 2.456809, 2.887626 (strip receded)
    # and 2.647615 (plane receded) x 1e-7 H/m
    value = hand.wheeler_resistance(4.0 * UM, 1.26 * UM, 1.74 * UM, 2.8e7, 2.6e7, 40e9)
    assert value == pytest.approx(15623.09, rel=1e-6)


def test_wheeler_resistance_fails_when_the_skin_depth_fills_the_strip():
    with pytest.raises(ValueError, match="skin depth"):
        hand.wheeler_resistance(4.0 * UM, 0.3 * UM, 1.74 * UM, 2.8e7, 2.6e7, 40e9)


def test_skin_inductance_adds_wheeler_resistance_over_omega():
    # 2.456809e-7 + 15623.09 / (2 pi 40e9) = 2.456809e-7 + 6.216229e-8
    value = hand.skin_inductance(4.0 * UM, 1.26 * UM, 1.74 * UM, 2.8e7, 2.6e7, 40e9)
    assert value == pytest.approx(3.078432e-7, rel=1e-6, abs=0.0)


def test_permittivity():
    # 2.5e-7 x 1.9e-10 x c0^2
    assert hand.permittivity(2.5e-7, 1.9e-10) == pytest.approx(4.269087, rel=1e-6)


@dataclass
class Sweep:
    frequency: np.ndarray
    resistance: np.ndarray
    inductance: np.ndarray


def sweep_off_by(share, res="typ"):
    """A two-point sweep whose R and L sit share above each hand value."""
    stack = Stack()
    grid = frequencies()
    low, high = grid[0], grid[-1]
    signal, plane = stack.metal("met5"), stack.metal("met3")
    height = stack.height("met5", "met3")
    resistance = [hand.r_dc(M5W4, stack, res, 25.0),
                  hand.wheeler_resistance(4.0 * UM, signal.t, height, signal.sigma(res, 25.0),
                                          plane.sigma(res, 25.0), high)]
    inductance = [hand.l_uniform(M5W4, stack),
                  hand.skin_inductance(4.0 * UM, signal.t, height, signal.sigma(res, 25.0), plane.sigma(res, 25.0),
                                       high)]
    return Sweep(np.array([low, high]), (1.0 + share) * np.array(resistance), (1.0 + share) * np.array(inductance))


def test_figures_names_values_and_nominal_cap():
    records = {record.name: record for record in hand.figures(M5W4, Stack(), "high", 25.0, sweep_off_by(0.03, "high"))}

    assert list(records) == ["r_dc_error_pct", "l_dc_error_pct", "l_hf_error_pct", "r_hf_error_pct", "permittivity"]
    for name in ("r_dc_error_pct", "l_dc_error_pct", "l_hf_error_pct", "r_hf_error_pct"):
        assert records[name].value == pytest.approx(3.0, rel=1e-9)
    assert records["r_dc_error_pct"].frequency == 10e6
    assert records["r_hf_error_pct"].frequency == pytest.approx(39.81e9, rel=1e-4)

    # the nominal C is 40e-6 x 4 um + 2 x 14e-12, whatever the corner
    permittivity = records["permittivity"]
    assert permittivity.hand == pytest.approx(1.88e-10, rel=1e-12)
    assert permittivity.value == pytest.approx(permittivity.solver * 1.88e-10 * 299792458.0**2, rel=1e-12)


def test_figures_fail_on_nan():
    sweep = sweep_off_by(0.0)
    sweep.inductance[-1] = np.nan
    with pytest.raises(ValueError, match="not a finite number"):
        hand.figures(M5W4, Stack(), "typ", 25.0, sweep)


def test_figures_fail_when_the_sweep_does_not_start_at_10_mhz():
    sweep = sweep_off_by(0.0)
    sweep.frequency[0] = frequencies()[1]
    with pytest.raises(ValueError, match="starts at"):
        hand.figures(M5W4, Stack(), "typ", 25.0, sweep)


def test_figure_out_of_its_closed_form_is_nan_with_the_reason():
    stack = Stack()
    thin = Case("thin", "met5", 0.3 * UM, "met3", 40.0 * UM)
    sweep = sweep_off_by(0.0)
    records = {record.name: record for record in hand.figures(thin, stack, "typ", 25.0, sweep)}
    assert np.isnan(records["r_hf_error_pct"].value)
    assert "skin depth" in records["r_hf_error_pct"].reason
    assert np.isnan(records["l_hf_error_pct"].value)
    assert np.isfinite(records["permittivity"].value)
