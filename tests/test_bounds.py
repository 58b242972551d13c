import math

import pytest

from jiskin.common.bounds import excess


@pytest.mark.parametrize("error, bound, share", [(0.5, 2.0, 0.25), (-0.5, 2.0, 0.25), (3.0, 2.0, 1.5)])
def test_excess_by_hand(error, bound, share):
    assert excess(error, bound) == pytest.approx(share)


@pytest.mark.parametrize("error, bound", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, 0.0)])
def test_error_that_is_not_a_number_is_a_miss(error, bound):
    assert excess(error, bound) == math.inf
