import json
import math
import types
from dataclasses import replace

import numpy as np
import pytest
import sympy as sp

from jiskin.model import piecewise
from jiskin.model.piecewise import High, Low, Medium, Model, from_record

# One point with w = 1e10 rad/s, w a = 0.5 and w^2 b = 1250 ohm/m
OMEGA = 1e10
F_ROUND = OMEGA / (2.0 * math.pi)
A_POINT = 5e-11
B_POINT = 1.25e-17

LOW = Low(r0=8278.0, l0=4.5e-7, a=A_POINT, b=B_POINT)
MEDIUM = Medium(rs0=7123.0, lextm=3.0e-7, k1=2e-4, k2=10.0, k3=1e6, a=2e-6, b=1e-12)
HIGH = High(kt=0.08, lext=2.2e-7, a=1e-6, b=1e-12)
F_MF = 2.26e9
F_HF = 24.2e9


@pytest.fixture
def symbolic(monkeypatch):
    # Run the module on sympy instead of numpy so that its own arithmetic builds the expressions.
    # np.asarray(..., dtype=float) would refuse a symbol.
    stand_in = types.SimpleNamespace(pi=sp.pi, sqrt=sp.sqrt, asarray=lambda value, dtype=None: value)
    monkeypatch.setattr(piecewise, "np", stand_in)


def exact(expression):
    # The code's 1.0 and 2.0 arrive as sympy Floats; make them rationals before simplifying
    return sp.nsimplify(expression, rational=True)


def derived(f, r_dc, skin, l_e, m2):
    """R and L added by m^2 w^2/(Reddy + j w Leddy), split by sympy."""
    omega = 2 * sp.pi * f
    resistance = r_dc + skin * sp.sqrt(f)
    inductance = l_e + skin / (2 * sp.pi * sp.sqrt(f))
    real, imaginary = (m2 * omega**2 / (resistance + sp.I * omega * inductance)).as_real_imag()
    return real, imaginary / omega


def test_eddy_term_matches_derivation(symbolic):
    f, r_dc, skin, l_e, m2 = sp.symbols("f R_DCe A L_e m2", positive=True)
    cases = {
        "general": (derived(f, r_dc, skin, l_e, m2),
                    piecewise.eddy(f, *piecewise.eddy_loop(f, r_dc, skin, l_e, m2))),
        "LF": (derived(f, r_dc, 0, l_e, m2),
               piecewise.eddy(f, l_e / r_dc, m2 / r_dc)),
        "MF and HF": (derived(f, 0, skin, l_e, m2),
                      piecewise.eddy(f, *piecewise.skin_loop(f, l_e / skin, m2 / skin))),
    }

    for name, ((r_expected, l_expected), (r_code, l_code)) in cases.items():
        assert sp.simplify(exact(r_code) - r_expected) == 0, name
        assert sp.simplify(exact(l_code) - l_expected) == 0, name
        assert (-l_expected).is_positive, name
        assert (-exact(l_code)).is_positive, name

    # LF ratio and gain from the general loop with A = 0
    ratio, gain = piecewise.eddy_loop(f, r_dc, 0, l_e, m2)
    assert sp.simplify(ratio - l_e / r_dc) == 0
    assert sp.simplify(gain - m2 / r_dc) == 0

    # Loop L/R with R_DCe dropped
    a = l_e / skin
    loop_ratio = (l_e + skin / (2 * sp.pi * sp.sqrt(f))) / (skin * sp.sqrt(f))
    assert sp.simplify(loop_ratio - (a / sp.sqrt(f) + 1 / (2 * sp.pi * f))) == 0
    assert sp.simplify(loop_ratio - (a / sp.sqrt(f) + 1 / f)) != 0
    code_ratio, code_gain = piecewise.skin_loop(f, a, m2 / skin)
    assert sp.simplify(exact(code_ratio) - loop_ratio) == 0
    assert sp.simplify(exact(code_gain) - m2 / (skin * sp.sqrt(f))) == 0


def test_eddy_term_pinned_values():
    # share = w^2 b / (1 + (w a)^2) = 1250 / 1.25 = 1000 ohm/m
    # R = share = 1000 ohm/m
    # L = -(w a) share / w = -500 / 1e10 = -5e-8 H/m
    resistance, inductance = piecewise.eddy(F_ROUND, A_POINT, B_POINT)
    assert resistance == pytest.approx(1000.0, rel=1e-9)
    assert inductance == pytest.approx(-5e-8, rel=1e-9)


def test_eddy_loop_and_skin_loop_by_hand():
    # Reddy = 2000 + 0.5 x 1e5 = 52000 ohm/m, Leddy = 1e-7 + 0.5 / (2 pi 1e5) = 8.957747e-7 H/m
    ratio, gain = piecewise.eddy_loop(1e10, 2000.0, 0.5, 1e-7, 4e-14)
    assert ratio == pytest.approx(8.957747154594767e-7 / 52000.0, rel=1e-9)
    assert gain == pytest.approx(4e-14 / 52000.0, rel=1e-9)

    # a / 1e5 + 1 / (2 pi 1e10) = 2e-11 + 1.5915494e-11 s
    ratio, gain = piecewise.skin_loop(1e10, 2e-6, 3e-12)
    assert ratio == pytest.approx(3.5915494309189535e-11, rel=1e-9)
    assert gain == pytest.approx(3e-17, rel=1e-9)


def test_high_band_inductance_by_hand():
    # sqrt(30 GHz) = 173205.08, 2 pi sqrt f = 1088279.6
    # kT / (2 pi sqrt f) = 0.08 / 1088279.6 = 7.351052e-8 H/m
    # Lh = 2.2e-7 + 7.351052e-8 = 2.935105e-7 H/m (a flipped sign gives 1.464895e-7)
    # Rh = 0.08 x 173205.08 = 13856.406 ohm/m
    resistance, inductance = piecewise.high(30e9, High(kt=0.08, lext=2.2e-7, a=0.0, b=0.0))
    assert inductance == pytest.approx(2.935105193895723e-7, rel=1e-9)
    assert resistance == pytest.approx(13856.40646055102, rel=1e-9)


def test_low_band_by_hand():
    # R0 + 1000 ohm/m and L0 - 5e-8 H/m from the pinned eddy term
    resistance, inductance = piecewise.low(F_ROUND, LOW)
    assert resistance == pytest.approx(9278.0, rel=1e-9)
    assert inductance == pytest.approx(4.0e-7, rel=1e-9)


def test_medium_band_by_hand():
    # k1 f + k2 sqrt f + k3 = 2e6 + 1e6 + 1e6 = 4e6 at 10 GHz
    # R = 7123 + 1e10 / 4e6 = 9623 ohm/m
    # L = 3e-7 + 1 / (2 pi 4e6) = 3e-7 + 3.978874e-8 H/m
    parameters = Medium(rs0=7123.0, lextm=3.0e-7, k1=2e-4, k2=10.0, k3=1e6, a=0.0, b=0.0)
    resistance, inductance = piecewise.medium(1e10, parameters)
    assert resistance == pytest.approx(9623.0, rel=1e-9)
    assert inductance == pytest.approx(3.3978873577297384e-7, rel=1e-9)


@pytest.mark.parametrize("form, parameters, f", [
    (piecewise.medium, MEDIUM, 10e9),
    (piecewise.high, HIGH, 30e9),
])
def test_medium_and_high_bands_add_the_skin_loop(form, parameters, f):
    resistance, inductance = form(f, parameters)
    bare_resistance, bare_inductance = form(f, replace(parameters, b=0.0))
    r_eddy, l_eddy = piecewise.eddy(f, *piecewise.skin_loop(f, parameters.a, parameters.b))

    assert resistance - bare_resistance == pytest.approx(r_eddy, rel=1e-6)
    assert inductance - bare_inductance == pytest.approx(l_eddy, rel=1e-6)
    assert r_eddy > 0.0
    assert l_eddy < 0.0


def three_bands():
    return Model(("LF", "MF", "HF"), (0.0, F_MF, F_HF), (LOW, MEDIUM, HIGH))


def test_impedance_picks_the_band_by_frequency():
    model = three_bands()
    points = [
        (10e6, "LF", LOW),
        (np.nextafter(F_MF, 0.0), "LF", LOW),
        (F_MF, "MF", MEDIUM),
        (np.nextafter(F_HF, 0.0), "MF", MEDIUM),
        (F_HF, "HF", HIGH),
        (40e9, "HF", HIGH),
    ]
    frequencies = np.array([f for f, _, _ in points])

    resistance, inductance = model.impedance(frequencies)

    for number, (f, name, parameters) in enumerate(points):
        expected = piecewise.band(name, f, parameters)
        assert resistance[number] == expected[0], (f, name)
        assert inductance[number] == expected[1], (f, name)
    assert list(model.which(np.concatenate([[0.0], frequencies]))) == [0, 0, 0, 1, 1, 2, 2]

    # Neighbouring bands differ at each edge, so a wrong pick would show
    assert resistance[2] != piecewise.band("LF", F_MF, LOW)[0]
    assert resistance[4] != piecewise.band("MF", F_HF, MEDIUM)[0]


def test_low_band_at_zero_frequency():
    # The eddy term vanishes at DC, so the LF band gives R0 and L0
    resistance, inductance = three_bands().impedance(0.0)
    assert resistance[0] == pytest.approx(LOW.r0, rel=1e-12)
    assert inductance[0] == pytest.approx(LOW.l0, rel=1e-12)


def test_from_record_round_trip():
    model = three_bands()
    record = json.loads(json.dumps(model.record()))

    assert from_record(record) == model
    assert [entry["band"] for entry in record] == ["LF", "MF", "HF"]
    assert [entry["start_hz"] for entry in record] == [0.0, F_MF, F_HF]


@pytest.mark.parametrize("names, starts, parameters, message", [
    (("MF", "HF"), (0.0, F_HF), (MEDIUM, HIGH), "starts with the LF band"),
    (("LF", "MF"), (1e6, F_MF), (LOW, MEDIUM), "starts with the LF band"),
    (("LF", "MF", "HF"), (0.0, F_HF, F_MF), (LOW, MEDIUM, HIGH), "not ascending"),
    (("LF", "MF"), (0.0, F_MF), (LOW, HIGH), "band MF has parameters of type High"),
    (("LF", "MF"), (0.0,), (LOW, MEDIUM), "one start and one parameter record"),
    ((), (), (), "one start and one parameter record"),
])
def test_model_refuses_garbled_input(names, starts, parameters, message):
    with pytest.raises(ValueError, match=message):
        Model(names, starts, parameters)


def test_from_record_refuses_an_unknown_band():
    record = three_bands().record()
    record[1]["band"] = "UHF"
    with pytest.raises(ValueError, match="unknown band 'UHF'"):
        from_record(record)
