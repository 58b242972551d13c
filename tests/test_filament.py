import numpy as np
import pytest

from jiskin.wire.filament import Solver, fit_points, frequencies, unseen_points
from jiskin.wire.xsection import UM, Conductor, mesh, skin_depth


def test_frequency_grid():
    grid = frequencies()

    assert len(grid) == 145
    assert grid[0] == pytest.approx(10e6, rel=1e-12)
    assert grid[40] / grid[0] == pytest.approx(10.0, rel=1e-12)
    assert np.diff(np.log10(grid)) == pytest.approx(np.full(144, 1.0 / 40.0), rel=1e-9)
    assert grid[-1] == pytest.approx(39.81e9, rel=1e-4)
    assert grid.max() <= 40e9

    fit, unseen = fit_points(grid), unseen_points(grid)
    assert np.array_equal(fit, grid[0::2]) and np.array_equal(unseen, grid[1::2])
    assert len(fit) == 73 and len(unseen) == 72
    assert fit[0] == grid[0] and fit[-1] == grid[-1]


def test_facing_plates_follow_the_slab_surface_impedance():
    # The plates are 200 skin depths wide and half of one apart, so the field between them is uniform
    # but at the edges, and at one skin depth thick little current wraps round the edges onto the
    # outer faces (R is 0.5% under the slab formula here, 1.9% at 1.5 skin depths).
    sigma = 2.5e7
    frequency = 10e9
    depth = skin_depth(sigma, frequency)
    width, thickness, gap = 200.0 * depth, depth, 0.5 * depth
    parts = [
        Conductor("signal", "signal", "upper", -width / 2.0, width / 2.0, thickness + gap, 2.0 * thickness + gap, sigma),
        Conductor("plane", "plane", "lower", -width / 2.0, width / 2.0, 0.0, thickness, sigma),
    ]
    solver = Solver(mesh(parts, frequency=frequency, largest=10.0 * depth))

    # each facing surface has (1 + j) / (sigma delta) coth((1 + j) t / delta)
    surface = (1.0 + 1.0j) / (sigma * depth) / np.tanh((1.0 + 1.0j) * thickness / depth)
    expected = 2.0 * surface.real / width
    assert solver.impedance(frequency).real == pytest.approx(expected, rel=0.02)


def eddy_parts(floating=True):
    parts = [
        Conductor("signal", "signal", "met5", -0.8 * UM, 0.8 * UM, 5.3711 * UM, 6.6311 * UM, 2.785e7),
        Conductor("plane", "plane", "met4", -20.0 * UM, 20.0 * UM, 4.0211 * UM, 4.8661 * UM, 2.562e7),
    ]
    if floating:
        parts.append(Conductor("floating", "floating", "met3", -20.0 * UM, 20.0 * UM, 2.7861 * UM, 3.6311 * UM,
                               2.562e7))
    return parts


def test_low_frequency_resistance_is_the_dc_value():
    parts = eddy_parts(floating=False)
    solver = Solver(mesh(parts, frequency=1e9, largest=4.0 * UM))
    dc = sum(1.0 / (part.sigma * part.width * part.thickness) for part in parts)
    assert solver.impedance(1e3).real == pytest.approx(dc, rel=1e-9)


def test_floating_layer_carries_no_net_current():
    # Sharing the return with the plane would lower R at 10 MHz by 3%, and eddy currents move it by 1e-6.
    with_floating = Solver(mesh(eddy_parts(), frequency=1e9, largest=4.0 * UM)).impedance(10e6)
    without = Solver(mesh(eddy_parts(floating=False), frequency=1e9, largest=4.0 * UM)).impedance(10e6)
    assert with_floating.real == pytest.approx(without.real, rel=1e-5)
    assert with_floating.imag == pytest.approx(without.imag, rel=1e-4)
