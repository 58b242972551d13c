import json
import math

import numpy as np
import pytest

from jiskin.ladder import foster
from jiskin.model import fit, piecewise
from jiskin.wire.filament import frequencies

GRID = frequencies()


def low_model(r0=8.3e3, l0=0.41e-6, a=0.0, b=0.0):
    return piecewise.Model(("LF",), (0.0,), (piecewise.Low(r0, l0, a, b),))


def test_one_section_at_its_corner_by_hand():
    section = foster.Section(2.0e3, 0.1e-6)
    ladder = foster.Ladder(8.0e3, 0.3e-6, (section,))
    f = section.corner / (2.0 * np.pi)

    # At w = R1/L1 the section is half its R and half its L
    resistance, inductance = ladder.impedance(f)
    assert resistance[0] == pytest.approx(8.0e3 + 1.0e3, rel=1e-12)
    assert inductance[0] == pytest.approx(0.3e-6 + 0.05e-6, rel=1e-12)


def test_impedance_agrees_with_the_complex_form():
    ladder = foster.Ladder(8.0e3, 0.25e-6, (foster.Section(60.0, 13e-9), foster.Section(2.3e3, 92e-9),
                                            foster.Section(36e3, 57e-9)))
    z = ladder.z(GRID)
    resistance, inductance = ladder.impedance(GRID)
    assert np.allclose(resistance, z.real, rtol=1e-12)
    assert np.allclose(inductance, z.imag / (2.0 * np.pi * GRID), rtol=1e-12)
    assert ladder.z(0.0) == pytest.approx(8.0e3)


def test_a_pole_on_a_corner_comes_back_as_one_section():
    omega = foster.corners(6)
    tau = 1.0 / omega[3]
    step = 0.1e-6
    model = low_model(a=tau, b=step * tau)

    ladder = foster.synthesise(model, GRID, 6)

    # Every other corner comes out zero and is dropped
    assert len(ladder.sections) == 1
    assert ladder.sections[0].corner == pytest.approx(omega[3], rel=1e-9)
    assert ladder.sections[0].inductance == pytest.approx(step, rel=1e-6)
    assert ladder.l_inf == pytest.approx(0.41e-6 - step, rel=1e-6)
    assert ladder.r0 == 8.3e3


def test_moments_hold_on_the_written_ladder():
    omega = foster.corners(6)
    model = low_model(a=1.0 / (2.0 * np.pi * 2.4e9), b=6.5e-18)
    ladder = foster.synthesise(model, GRID, 6)
    assert ladder.r0 == pytest.approx(8.3e3, rel=1e-12)
    assert ladder.l_dc == pytest.approx(0.41e-6, rel=1e-9)
    assert ladder.b == pytest.approx(6.5e-18, rel=1e-6)
    assert all(np.min(np.abs(omega / section.corner - 1.0)) < 1e-9 for section in ladder.sections)


@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)])
def test_b_just_past_the_lowest_corner_is_infeasible(share, fails):
    omega = foster.corners(6)
    b = share * 0.41e-6 / omega[0]
    model = low_model(a=1.0 / omega[0], b=b)
    if fails:
        with pytest.raises(foster.LadderError, match=r"m5w4 at tt: no positive ladder.*b 2\.177e-15 H s/m lies above L0/w_1 = .* = 2\.175e-15"):
            foster.synthesise(model, GRID, 6, "m5w4 at tt")
    else:
        assert foster.synthesise(model, GRID, 6, "m5w4 at tt").b == pytest.approx(b, rel=1e-6)


def test_negative_b_is_refused():
    with pytest.raises(foster.LadderError, match="b is -1e-18"):
        foster.synthesise(low_model(a=1e-10, b=-1e-18), GRID, 6)


@pytest.mark.parametrize("b, reason", [(0.0, ""), (-math.ulp(0.0), "b is -5e-324 H s/m, not zero or a positive number")])
def test_model_without_an_eddy_loop_is_feasible_and_any_negative_b_is_not(b, reason):
    target = foster.Moments(8.3e3, 0.41e-6, b)
    assert foster.feasible(target, foster.corners(6)) == reason


@pytest.mark.parametrize("count", [0, 13])
def test_section_count_outside_the_exact_search_is_refused(count):
    with pytest.raises(foster.LadderError, match=f"{count} sections"):
        foster.corners(count)


def test_corners_span_30_mhz_to_100_ghz():
    omega = foster.corners(6)
    assert omega[0] / (2.0 * np.pi) == pytest.approx(30e6)
    assert omega[-1] / (2.0 * np.pi) == pytest.approx(100e9)
    assert np.allclose(np.diff(np.log(omega)), np.log(omega[1] / omega[0]))


@pytest.mark.parametrize("field, value", [("r0", -1.0), ("r0", math.nan), ("l_inf", -1e-9)])
def test_negative_or_missing_series_element_is_an_error(field, value):
    values = {"r0": 8e3, "l_inf": 0.2e-6}
    values[field] = value
    with pytest.raises(foster.LadderError, match="not"):
        foster.Ladder(values["r0"], values["l_inf"])


@pytest.mark.parametrize("resistance, inductance", [(-5.0, 1e-9), (5.0, -1e-9), (0.0, 1e-9), (5.0, math.inf)])
def test_negative_or_zero_section_element_is_an_error(resistance, inductance):
    with pytest.raises(foster.LadderError, match="section 1"):
        foster.Ladder(8e3, 0.2e-6, (foster.Section(resistance, inductance),))


def test_record_reads_back():
    ladder = foster.Ladder(8.0e3, 0.25e-6, (foster.Section(60.0, 13e-9), foster.Section(2.3e3, 92e-9)))
    assert foster.from_record(json.loads(json.dumps(ladder.record()))) == ladder


@pytest.mark.parametrize("record", [
    {"r0_ohm_per_m": 8e3, "sections": []},
    {"r0_ohm_per_m": "eight", "l_inf_h_per_m": 0.0, "sections": []},
    {"r0_ohm_per_m": 8e3, "l_inf_h_per_m": 0.0, "sections": [{"r_ohm_per_m": 5.0}]},
    {"r0_ohm_per_m": 8e3, "l_inf_h_per_m": 0.0, "sections": [{"r_ohm_per_m": -5.0, "l_h_per_m": 1e-9}]},
])
def test_garbled_ladder_record_fails(record):
    with pytest.raises(foster.LadderError):
        foster.from_record(record)


def test_scaled_ladder_keeps_its_corners():
    ladder = foster.Ladder(8.0e3, 0.25e-6, (foster.Section(2.3e3, 92e-9),))
    higher = ladder.scaled(1.05, 1.0)
    assert higher.r0 == pytest.approx(8.4e3)
    assert higher.l_inf == ladder.l_inf
    assert higher.sections[0].inductance == ladder.sections[0].inductance
    assert higher.sections[0].resistance == pytest.approx(1.05 * 2.3e3)


def test_synthesis_refuses_a_model_that_is_not_a_number_on_the_grid():
    model = low_model(a=1e-10, b=1e-18)
    with pytest.raises(foster.LadderError, match="not positive numbers"):
        foster.synthesise(model, np.append(GRID, math.nan), 6)


def test_exact_search_beats_every_single_support():
    design = np.array([[1.0, 0.0, 0.3], [0.0, 1.0, 0.2], [1.0, 1.0, 1.0], [0.5, 0.1, 0.9]])
    target = np.array([0.2, 0.9, 1.0, 0.3])
    equality = np.ones((1, 3))
    solution = foster._exact(design, target, equality, np.array([1.0]))
    cost = np.sum((design @ solution - target) ** 2)
    assert np.all(solution >= 0.0)
    assert solution.sum() == pytest.approx(1.0)

    # Each corner of the simplex is feasible and costs no less
    for column in range(3):
        assert cost <= np.sum((design[:, column] - target) ** 2) + 1e-15


def test_model_json_that_is_garbled_fails(tmp_path):
    from jiskin.ladder import stage as ladder

    (tmp_path / "m5w4_tt.json").write_text('{"bands": [{"band": "LF", "start_hz": 0.0, "r0": "x"}]}')
    with pytest.raises(fit.FitError, match="not a model record"):
        ladder.read_models(tmp_path, "tt", ["m5w4"])


def test_missing_model_json_means_no_ladder(tmp_path):
    from jiskin.ladder import stage as ladder

    assert ladder.read_models(tmp_path, "ff", ["m5w4"]) == {"m5w4": None}
