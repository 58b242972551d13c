import math

import pytest

from jiskin.wire import edges
from jiskin.wire.rl import corner_conditions
from jiskin.wire.stack import read_stack
from jiskin.wire.xsection import CASES

MU0 = 4e-7 * math.pi


def equation_15(w, t, h, wg):
    """a of the reference paper, section 2.3, equation 15, one term a line."""
    return (
        0.8
        + 0.48 * math.log(1 + 100 * t / h) * math.log(1 + 8 * h / w)
        + 0.6 * (t / w) ** 2 * (1 + h / w)
        - 0.24 * math.log2(t / h) / (1 + w / (8 * h))
        - 0.24 * (math.log2(wg / h) - 5)
        + 0.002 * wg / h
    )


def equation_8(rs0, rg0, w, h, wg):
    """f_MF of the reference paper, section 2.2, equation 8."""
    parallel = rs0 * rg0 / (rs0 + rg0)
    return parallel / MU0 * (2.4 + 0.12 * math.log(1 + w / h) + 0.1 * math.log(1 + wg / h))


@pytest.fixture(scope="module")
def stack():
    return read_stack()


@pytest.fixture(scope="module")
def m5w4(stack):
    """m5w4 at tt from the stack's own numbers, in SI units."""
    conditions = corner_conditions("tt")
    line = CASES["m5w4"]
    signal = stack.metal("met5")
    plane = stack.metal("met3")

    # Sheet resistances moved from tref to 25 C
    signal_sheet = signal.rsheet[conditions.res] * (1 + signal.tc1 * (conditions.temp - signal.tref))
    plane_sheet = plane.rsheet[conditions.res] * (1 + plane.tc1 * (conditions.temp - plane.tref))

    return {
        "w": line.width,
        "t": signal.t,
        "h": signal.z - (plane.z + plane.t),
        "wg": line.plane_width,
        "sigma": 1 / (signal_sheet * signal.t),
        "rs0": signal_sheet / line.width,
        "rg0": plane_sheet / line.plane_width,
        "geometry": edges.geometry(line, stack, conditions.res, conditions.temp),
    }


def test_f_hf_of_m5w4_at_tt_by_hand(m5w4):
    # w 4 um, t 1.26 um, h 1.74 um, wg 40 um, met5 0.0284925 ohm/sq at 25 C, sigma 2.78547e7 S/m
    # a = 0.8 + 3.09242 + 0.0854327 + 0.086813 + 0.114518 + 0.045977 = 4.225164
    # f_HF = a / (pi mu0 sigma t^2) = 24.2016 GHz (t replaced by w gives 2.40 GHz)
    w, t, h, wg, sigma = (m5w4[key] for key in ("w", "t", "h", "wg", "sigma"))
    a = equation_15(w, t, h, wg)
    by_hand = a / (math.pi * MU0 * sigma * t**2)

    f_hf = edges.f_hf(m5w4["geometry"])

    assert a == pytest.approx(4.225164, rel=1e-6)
    assert by_hand == pytest.approx(24.2016e9, rel=1e-5)
    assert f_hf == pytest.approx(by_hand, rel=1e-9)
    assert 23e9 < f_hf < 25.5e9


def test_f_mf_of_m5w4_at_tt_by_hand(m5w4):
    # Rs0 = 0.0284925 / 4 um = 7123.125 ohm/m, Rg0 = 0.04619536 / 40 um = 1154.884 ohm/m
    # parallel 993.7635 ohm/m, bracket 2.4 + 0.12 ln(3.2989) + 0.1 ln(23.989) = 2.860986
    # f_MF = 993.7635 x 2.860986 / mu0 = 2.2625 GHz
    w, h, wg = m5w4["w"], m5w4["h"], m5w4["wg"]
    by_hand = equation_8(m5w4["rs0"], m5w4["rg0"], w, h, wg)

    f_mf = edges.f_mf(m5w4["geometry"])

    assert by_hand == pytest.approx(2.26250e9, rel=1e-5)
    assert f_mf == pytest.approx(by_hand, rel=1e-9)


def test_paper_transition_frequencies():
    # Metal-4 line over Metal-1, reference paper section 3
    w, t, h, tg, wg = 4e-6, 925e-9, 3e-6, 665e-9, 300e-6
    bulk = edges.BULK_ALUMINIUM

    # f_MF with both metals at bulk aluminium
    # Rs0 = 1 / (sigma w t) = 7168.97 ohm/m, Rg0 = 1 / (sigma wg tg) = 132.958 ohm/m
    # parallel 130.537 ohm/m, bracket 2.963188, f_MF = 0.3078 GHz
    f_mf = equation_8(1 / (bulk * w * t), 1 / (bulk * wg * tg), w, h, wg)
    assert f_mf == pytest.approx(0.30781e9, rel=1e-4)
    assert edges.f_mf(edges.PAPER_METAL1_LINE) == pytest.approx(f_mf, rel=1e-9)

    # f_MF goes as 1/sigma, so 0.25 to 0.35 GHz holds from 3.32e7 to 4.64e7 S/m
    lowest = bulk * f_mf / 0.35e9
    highest = bulk * f_mf / 0.25e9
    assert lowest == pytest.approx(3.3156e7, rel=1e-4)
    assert highest == pytest.approx(4.6418e7, rel=1e-4)
    assert edges.f_mf(edges.paper_metal1_line(lowest)) == pytest.approx(0.35e9, rel=1e-9)
    assert edges.f_mf(edges.paper_metal1_line(highest)) == pytest.approx(0.25e9, rel=1e-9)

    # sigma that puts f_HF at the paper's 29 GHz
    # a = 0.8 + 3.23225 + 0.0561504 + 0.349187 - 0.394525 + 0.2 = 4.243060
    a = equation_15(w, t, h, wg)
    implied = a / (math.pi * MU0 * t**2 * 29e9)
    assert a == pytest.approx(4.243060, rel=1e-6)
    assert implied == pytest.approx(4.3315e7, rel=1e-4)
    assert edges.implied_conductivity(edges.PAPER_METAL1_LINE, 29e9) == pytest.approx(implied, rel=1e-9)
    assert edges.f_hf(edges.paper_metal1_line(implied)) == pytest.approx(29e9, rel=1e-9)

    # Against bulk aluminium the implied sigma is 15% higher, and bulk gives f_HF = 33.3 GHz
    assert implied / bulk == pytest.approx(1.1489, rel=1e-4)
    assert edges.f_hf(edges.PAPER_METAL1_LINE) == pytest.approx(33.319e9, rel=1e-4)
    assert lowest < implied < highest
