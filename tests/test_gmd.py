import numpy as np
import pytest
from scipy import integrate

from jiskin.wire import gmd
from jiskin.wire.gmd import FAR, log_gmd


def test_unequal_pair_matches_integration():
    first = (0.0, 2.0, 0.0, 1.0)
    second = (3.0, 4.0, 0.5, 3.0)

    def log_distance(x1, y1, x2, y2):
        return 0.5 * np.log((x2 - x1) ** 2 + (y2 - y1) ** 2)

    total, _ = integrate.nquad(log_distance, [first[:2], first[2:], second[:2], second[2:]],
                               opts={"epsabs": 1e-10, "epsrel": 1e-10})
    mean = total / (2.0 * 1.0 * 1.0 * 2.5)
    assert log_gmd(first, second) == pytest.approx(mean, abs=1e-9)


@pytest.mark.parametrize("side", [1e-3, 1.0, 40.0])
def test_square_self_distance(side):
    square = (5.0, 5.0 + side, -side, 0.0)
    assert np.exp(log_gmd(square, square)) == pytest.approx(0.44705 * side, rel=2e-5)


@pytest.mark.parametrize("share", [0.98, 1.02])
@pytest.mark.parametrize("direction", [(1.0, 0.0), (0.6, 0.8), (0.0, 1.0)])
def test_series_meets_closed_form_at_switch(share, direction):
    first = np.array([-1.5, 1.5, -0.4, 0.4])
    size = 3.0
    centre = share * FAR * size * np.array(direction)
    second = np.array([centre[0] - 0.3, centre[0] + 0.3, centre[1] - 1.0, centre[1] + 1.0])

    closed = gmd._log_gmd_closed(first, second)
    series = gmd._log_gmd_far(first, second)
    assert series == pytest.approx(closed, abs=1e-9)
    assert log_gmd(first, second) == (series if share > 1.0 else closed)


def _closed_form_exact(first, second):
    import mpmath

    mpmath.mp.dps = 60

    def term(u, v):
        u, v = abs(u), abs(v)
        squares = u * u + v * v
        logarithm = mpmath.log(squares) if squares else 0
        across = mpmath.atan(v / u) if u else 0
        along = mpmath.atan(u / v) if v else 0
        return ((u * u * v * v / 4 - u**4 / 24 - v**4 / 24) * logarithm
                + u**3 * v * across / 3 + u * v**3 * along / 3) / 2 - mpmath.mpf(25) / 48 * u * u * v * v

    a = [mpmath.mpf(x) for x in first]
    b = [mpmath.mpf(x) for x in second]
    total = 0
    for u, su in ((a[1] - b[0], 1), (a[0] - b[1], 1), (a[0] - b[0], -1), (a[1] - b[1], -1)):
        for v, sv in ((a[3] - b[2], 1), (a[2] - b[3], 1), (a[2] - b[2], -1), (a[3] - b[3], -1)):
            total += su * sv * term(u, v)
    return float(total / ((a[1] - a[0]) * (a[3] - a[2]) * (b[1] - b[0]) * (b[3] - b[2])))


def test_far_pair_needs_the_series():
    # 0.04 um filaments 40 um apart, a thousand sides: the closed form in double precision loses
    # about 1e-4 in ln to cancellation, the series keeps 1e-9
    first = np.array([0.0, 0.04, 0.0, 0.04])
    second = np.array([40.0, 40.04, 0.5, 0.54])
    exact = _closed_form_exact(first, second)
    assert abs(float(log_gmd(first, second)) - exact) < 1e-9
    assert abs(float(gmd._log_gmd_closed(first, second)) - exact) > 1e-5
