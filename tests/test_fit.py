import math
import re
from dataclasses import asdict

import numpy as np
import pytest

from jiskin.model import fit, piecewise
from jiskin.model.fit import FitError
from jiskin.wire import edges, xsection
from jiskin.wire.filament import POINTS, Sweep, frequencies
from jiskin.wire.rl import CaseResult, Conditions, corner_conditions, write_csv

GRID = frequencies()
FIT = np.arange(POINTS) % 2 == 0

# Edges of m5w4 at tt
F_MF = 2.26e9
F_HF = 24.2e9

HEADER = "f_hz,r_ohm_per_m,l_h_per_m,role"
GOOD = [
    HEADER,
    "1.000000e+07,8.279000000e+03,4.080000000e-07,fit",
    "1.059254e+07,8.279100000e+03,4.079900000e-07,unseen",
    "1.122018e+07,8.279200000e+03,4.079800000e-07,fit",
]


def written(folder, lines):
    path = folder / "m5w4_tt.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def replaced(index, text):
    lines = list(GOOD)
    lines[index] = text
    return lines


# read_reference

def test_read_reference_takes_the_solver_csv(tmp_path):
    frequency = GRID[:5]
    resistance = np.linspace(8279.0, 8280.0, 5)
    inductance = np.linspace(4.08e-7, 4.07e-7, 5)
    result = CaseResult(xsection.case("m5w4"), Conditions("tt", "typ", 25.0),
                        Sweep(frequency, resistance, inductance, 1))

    reference = fit.read_reference(write_csv(result, tmp_path))

    assert reference.frequency == pytest.approx(frequency, rel=1e-6)
    assert reference.resistance == pytest.approx(resistance, rel=1e-9)
    assert reference.inductance == pytest.approx(inductance, rel=1e-9)
    assert reference.fit.tolist() == [True, False, True, False, True]
    assert reference.source == str(tmp_path / "m5w4_tt.csv")


def test_read_reference_takes_a_hand_written_csv(tmp_path):
    reference = fit.read_reference(written(tmp_path, GOOD))
    assert reference.resistance.tolist() == [8279.0, 8279.1, 8279.2]
    assert reference.fit.tolist() == [True, False, True]


def test_read_reference_refuses_a_missing_file(tmp_path):
    with pytest.raises(FitError, match="reference missing"):
        fit.read_reference(tmp_path / "m5w4_tt.csv")


@pytest.mark.parametrize("lines, message", [
    (replaced(0, "f,r,l,role"), "header"),
    (replaced(2, "1.059254e+07,8.279100000e+03,4.079900000e-07"), "expected 4 fields, found 3"),
    (replaced(2, "1.059254e+07,8.279100000e+03,ohm,unseen"), "not a number"),
    (replaced(2, "1.059254e+07,-8.279100000e+03,4.079900000e-07,unseen"), "positive"),
    (replaced(2, "1.059254e+07,8.279100000e+03,0,unseen"), "positive"),
    (replaced(2, "1.059254e+07,nan,4.079900000e-07,unseen"), "positive"),
    (replaced(2, "1.059254e+07,8.279100000e+03,4.079900000e-07,probe"), "role 'probe'"),
    (replaced(3, "1.059254e+07,8.279200000e+03,4.079800000e-07,fit"), "do not rise"),
    ([], "header"),
])
def test_read_reference_refuses_a_garbled_csv(tmp_path, lines, message):
    path = tmp_path / "m5w4_tt.csv"
    path.write_text("\n".join(lines))
    with pytest.raises(FitError, match=message):
        fit.read_reference(path)


# plan on the real grid

def bands(f_mf, f_hf, fit_mask=FIT):
    return {span.name: span for span in fit.plan(f_mf, f_hf, GRID, fit_mask)}


@pytest.mark.parametrize("f_hf, reason", [
    (39.5e9, "2 fit values and 0 unseen points from 39.50 GHz, against 8 and 3"),
    (41e9, "above the grid's top point 39.8 GHz"),
    (58.8e9, "above the grid's top point 39.8 GHz"),
])
def test_hf_edge_at_the_grid_top_leaves_the_hf_band_absent(f_hf, reason):
    plan = bands(F_MF, f_hf)

    assert not plan["HF"].present
    assert reason in plan["HF"].reason
    assert plan["MF"].present
    assert plan["MF"].start == F_MF and plan["MF"].stop == math.inf
    assert plan["LF"].stop == F_MF


def test_hf_band_of_m5w4_at_tt_is_present():
    plan = bands(F_MF, F_HF)

    assert [plan[name].present for name in ("LF", "MF", "HF")] == [True, True, True]
    assert plan["HF"].start == F_HF and plan["HF"].stop == math.inf
    assert plan["MF"].stop == F_HF


def test_hf_band_limit_on_the_grid():
    # From grid[138] up lie the last four fit points and the three unseen points between them
    limit = GRID[138]
    assert limit == pytest.approx(28.18e9, rel=1e-3)
    present = [bands(F_MF, f_hf)["HF"].present for f_hf in GRID[120:]]
    assert present == [True] * 19 + [False] * 6

    # at the limit
    span = bands(F_MF, limit)["HF"]
    assert span.present
    assert (span.fit_values, span.unseen) == (8, 3)

    # one fit point fewer
    span = bands(F_MF, limit * (1.0 + 1e-9))["HF"]
    assert not span.present
    assert "6 fit values and 3 unseen points" in span.reason
    assert bands(F_MF, limit * (1.0 + 1e-9))["MF"].stop == math.inf

    # one unseen point fewer, with grid[141] taken as a fit point
    mask = FIT.copy()
    mask[141] = True
    span = bands(F_MF, limit, mask)["HF"]
    assert not span.present
    assert "10 fit values and 2 unseen points" in span.reason


def test_mf_band_limit_below_the_hf_edge():
    # The HF band starts at grid[136], so the last seven fit points below it are 122 to 134
    limit = GRID[122]
    assert GRID[135] < F_HF < GRID[136]

    # at the limit
    span = bands(limit, F_HF)["MF"]
    assert span.present
    assert (span.fit_values, span.unseen) == (14, 7)

    # one fit point fewer
    plan = bands(limit * (1.0 + 1e-9), F_HF)
    assert not plan["MF"].present
    assert "12 fit values and 7 unseen points" in plan["MF"].reason
    assert plan["HF"].present
    assert plan["LF"].stop == F_HF

    # just below the HF edge
    plan = bands(24.0e9, F_HF)
    assert not plan["MF"].present
    assert "0 fit values and 0 unseen points" in plan["MF"].reason


def test_mf_edge_above_the_hf_edge_leaves_the_mf_band_absent():
    plan = bands(30e9, F_HF)

    assert not plan["MF"].present
    assert "above the next band's edge 24.20 GHz" in plan["MF"].reason
    assert plan["HF"].present
    assert plan["LF"].stop == F_HF


def test_lf_band_with_too_few_points_is_refused():
    # Below grid[6] lie three fit points, one short of the LF band's four parameters
    with pytest.raises(FitError, match="LF band has 6 fit values and 3 unseen points"):
        bands(GRID[6], F_HF)

    plan = bands(GRID[6] * (1.0 + 1e-9), F_HF)
    assert (plan["LF"].fit_values, plan["LF"].unseen) == (8, 3)


# excess

def judged(values, target, floor):
    """Excess at one unseen point next to a fit point whose error is far out and must not count."""
    frequency = np.array([1e9, 2e9])
    unseen = np.array([False, True])
    values = np.array([10.0 * target, values])
    return fit.excess(values, np.array([target, target]), frequency, unseen, floor)


STEPS = [(1.0 + 1e-6, True), (1.0 - 1e-6, False)]


@pytest.mark.parametrize("floor, target, bound", [
    (fit.R_FLOOR, 20e3, 1000.0),
    (fit.R_FLOOR, 10.1e3, 505.0),
    (fit.R_FLOOR, 9.9e3, 500.0),
    (fit.R_FLOOR, 5e3, 500.0),
    (fit.L_FLOOR, 8e-7, 4e-8),
    (fit.L_FLOOR, 4.04e-7, 2.02e-8),
    (fit.L_FLOOR, 3.96e-7, 2e-8),
    (fit.L_FLOOR, 2e-7, 2e-8),
], ids=["r_share", "r_share_above_crossing", "r_floor_below_crossing", "r_floor",
        "l_share", "l_share_above_crossing", "l_floor_below_crossing", "l_floor"])
@pytest.mark.parametrize("step, over", STEPS, ids=["past", "within"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["above", "below"])
def test_excess_at_its_bound(floor, target, bound, step, over, sign):
    ratio, at = judged(target + sign * step * bound, target, floor)
    assert ratio == pytest.approx(step, rel=1e-9)
    assert (ratio > 1.0) == over
    assert at == 2e9


@pytest.mark.parametrize("errors, worst_at", [
    ([-2000.0, 500.0, 1000.0], 1e9),
    ([1000.0, 500.0, -2000.0], 3e9),
])
def test_excess_picks_the_worst(errors, worst_at):
    frequency = np.array([1e9, 2e9, 3e9])
    target = np.full(3, 20e3)
    ratio, at = fit.excess(target + np.array(errors), target, frequency, np.ones(3, bool), fit.R_FLOOR)
    assert ratio == pytest.approx(2.0, rel=1e-12)
    assert at == worst_at


def test_excess_refuses_no_unseen_points():
    target = np.full(3, 20e3)
    with pytest.raises(FitError, match="no unseen points"):
        fit.excess(target, target, np.array([1e9, 2e9, 3e9]), np.zeros(3, bool), fit.R_FLOOR)


def test_excess_refuses_a_model_that_is_not_a_number():
    target = np.full(3, 20e3)
    values = np.array([20e3, math.nan, 20e3])
    with pytest.raises(FitError, match="not a number"):
        fit.excess(values, target, np.array([1e9, 2e9, 3e9]), np.ones(3, bool), fit.R_FLOOR)


# continuity

def test_jump_against_hand_values():
    # At w = 1e9 rad/s with w a = 1 the loop adds w^2 b / 2 = 100 ohm/m and takes a w^2 b / 2 = 1e-7 H/m
    frequency = 1e9 / (2.0 * np.pi)
    below = piecewise.Low(1000.0, 5e-7, 1e-9, 2e-16)
    above = piecewise.Low(1111.0, 3.94e-7, 0.0, 0.0)
    r_below, l_below = piecewise.low(np.array([frequency]), below)
    assert r_below[0] == pytest.approx(1100.0, rel=1e-12)
    assert l_below[0] == pytest.approx(4e-7, rel=1e-12)

    # 11 of 1100 ohm/m and 6 of 400 nH/m, on the value from below
    r_pct, l_pct = fit.jump("LF", below, "LF", above, frequency)
    assert r_pct == pytest.approx(1.0, rel=1e-9)
    assert l_pct == pytest.approx(1.5, rel=1e-9)


def gates(*jumps, r_excess=0.5, l_excess=0.5):
    return fit.Gates(r_excess, 1e9, l_excess, 2e9, tuple(jumps))


def edge(name, r_pct, l_pct, applicable=True):
    return fit.Jump(name, 2.26e9 if name == "f_MF" else 24.2e9, r_pct, l_pct, applicable,
                    "" if applicable else "HF band absent")


@pytest.mark.parametrize("r_pct, l_pct", [(2.0 + 1e-9, 0.5), (0.5, 2.0 + 1e-9)])
def test_jump_just_past_two_percent_misses(r_pct, l_pct):
    found = gates(edge("f_MF", r_pct, l_pct)).misses()
    assert len(found) == 1
    assert found[0].startswith("continuity 2.00% at f_MF")


@pytest.mark.parametrize("r_pct, l_pct", [(2.0, 0.5), (0.5, 2.0)])
def test_jump_of_two_percent_meets(r_pct, l_pct):
    checked = gates(edge("f_MF", r_pct, l_pct))
    assert checked.misses() == []
    assert checked.jump_pct == 2.0


def test_jump_pct_is_none_without_an_applicable_edge():
    assert gates().jump_pct is None
    absent = gates(edge("f_HF", math.nan, math.nan, applicable=False))
    assert absent.jump_pct is None
    assert absent.misses() == []


@pytest.mark.parametrize("order", [1, -1])
def test_jump_pct_is_the_largest_over_both_edges(order):
    jumps = [edge("f_MF", 1.2, 0.3), edge("f_HF", 0.4, 1.7)][::order]
    assert gates(*jumps).jump_pct == 1.7


@pytest.mark.parametrize("r_pct, l_pct", [(math.nan, 0.5), (0.5, math.nan)])
def test_jump_that_is_not_a_number_misses(r_pct, l_pct):
    assert len(gates(edge("f_MF", r_pct, l_pct)).misses()) == 1


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("r_pct, l_pct", [(math.nan, 0.4), (0.4, math.nan)])
def test_jump_pct_is_not_a_number_when_an_edge_is_not(r_pct, l_pct, order):
    jumps = [edge("f_MF", 1.2, 0.3), edge("f_HF", r_pct, l_pct)][::order]
    assert math.isnan(gates(*jumps).jump_pct)


@pytest.mark.parametrize("r_excess, l_excess, label", [
    (1.0 + 1e-9, 0.5, "fit_r"),
    (0.5, 1.0 + 1e-9, "fit_l"),
    (math.nan, 0.5, "fit_r"),
    (0.5, math.nan, "fit_l"),
])
def test_excess_past_one_misses(r_excess, l_excess, label):
    found = gates(r_excess=r_excess, l_excess=l_excess).misses()
    assert len(found) == 1
    assert found[0].startswith(label)


def test_excess_of_one_meets():
    assert gates(r_excess=1.0, l_excess=1.0).misses() == []


# fit_case on the solver's reference

def fitted(reference, stack, corner):
    conditions = corner_conditions(corner)
    return fit.fit_case(xsection.case("m5w4"), corner, conditions.res, conditions.temp, reference, stack)


def test_m5w4_at_tt_fits_three_bands_and_meets_its_gates(m5w4_tt_reference, wire_stack):
    case_fit = fitted(m5w4_tt_reference, wire_stack, "tt")

    assert case_fit.model.names == ("LF", "MF", "HF")
    assert all(span.present for span in case_fit.spans)
    assert [jump.applicable for jump in case_fit.gates.jumps] == [True, True]
    assert case_fit.gates.misses() == []


def test_m5w4_at_ss_runs_mf_to_the_grid_top(m5w4_ss_reference, wire_stack):
    case_fit = fitted(m5w4_ss_reference, wire_stack, "ss")

    assert case_fit.model.names == ("LF", "MF")
    assert case_fit.bands[-1].span.stop == math.inf
    high = {span.name: span for span in case_fit.spans}["HF"]
    assert not high.present
    item = {jump.edge: jump for jump in case_fit.gates.jumps}["f_HF"]
    assert not item.applicable
    assert item.reason.startswith("HF band absent")
    assert item.reason.endswith("MF runs on")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fitted_parameters_are_not_negative(corner, wire_stack, request):
    case_fit = fitted(request.getfixturevalue(f"m5w4_{corner}_reference"), wire_stack, corner)
    for band in case_fit.bands:
        values = asdict(band.parameters)
        assert all(value >= 0.0 for value in values.values()), f"{band.span.name}: {values}"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_mf_band_starts_at_the_computed_edge(corner, wire_stack, request):
    case_fit = fitted(request.getfixturevalue(f"m5w4_{corner}_reference"), wire_stack, corner)
    conditions = corner_conditions(corner)
    shape = edges.geometry(xsection.case("m5w4"), wire_stack, conditions.res, conditions.temp)

    assert case_fit.model.names[1] == "MF"
    assert case_fit.model.starts[1] == edges.f_mf(shape)
    assert case_fit.bands[1].span.start == edges.f_mf(shape)


def figures(case_fit):
    gates = case_fit.gates
    jumps = [value for jump in gates.jumps for value in (jump.resistance_pct, jump.inductance_pct)]
    return np.array([gates.r_excess, gates.l_excess, *jumps])


@pytest.mark.parametrize("scale", [0.1, 10.0])
def test_m5w4_at_tt_does_not_depend_on_the_eddy_seeds(scale, m5w4_tt_reference, wire_stack, monkeypatch):
    nominal = figures(fitted(m5w4_tt_reference, wire_stack, "tt"))
    loop_seed = fit._loop_seed

    def scaled(edge, inductance):
        a, b = loop_seed(edge, inductance)
        return a, scale * b

    monkeypatch.setattr(fit, "_loop_seed", scaled)
    moved = fitted(m5w4_tt_reference, wire_stack, "tt")

    assert moved.bands[1].seed.b == pytest.approx(scale * loop_seed(moved.f_mf, moved.bands[1].seed.lextm)[1])
    assert figures(moved) == pytest.approx(nominal, rel=1e-3)


# report

CONTINUITY = re.compile(r"  continuity at (f_\w+) (\S+) (\S+): R jumps (\S+)%, L (\S+)%$")
NOT_APPLICABLE = re.compile(r"  continuity at (f_\w+) (\S+) (\S+) not applicable: (.+)$")


def reported(jumps):
    """The report of a case fit that holds only the given jumps, with an LF model that matches its reference."""
    frequency = GRID[:7]
    low = piecewise.Low(8279.0, 4.08e-7, 0.0, 0.0)
    reference = fit.Reference(frequency, np.full(7, 8279.0), np.full(7, 4.08e-7), FIT[:7], "m5w4_tt.csv")
    gates = fit.Gates(0.5, 1e9, 0.5, 2e9, tuple(jumps))
    case_fit = fit.CaseFit(xsection.case("m5w4"), "tt", "typ", 25.0, F_MF, F_HF, [], [],
                           piecewise.Model(("LF",), (0.0,), (low,)), gates, reference)
    return [line for line in fit.report([case_fit]).splitlines() if line.startswith("  continuity")]


def test_report_continuity_line_gives_the_jump_at_its_edge():
    jumps = [fit.Jump("f_MF", F_MF, 0.4321, 1.2345, True), fit.Jump("f_HF", F_HF, 1.9876, 0.0123, True)]
    lines = reported(jumps)

    assert len(lines) == 2
    for line, item in zip(lines, jumps):
        found = CONTINUITY.match(line)
        assert found, line
        name, at, unit, r_pct, l_pct = found.groups()
        assert (name, unit) == (item.edge, "GHz")
        assert float(at) == pytest.approx(item.frequency / 1e9, abs=5e-3), f"{name} printed as {at} {unit}"
        assert float(r_pct) == pytest.approx(item.resistance_pct, abs=5e-4)
        assert float(l_pct) == pytest.approx(item.inductance_pct, abs=5e-4)


def test_report_continuity_line_of_an_absent_band_gives_its_edge():
    reason = "HF band absent, its edge 41.00 GHz lies above the grid's top point 39.8 GHz; MF runs on"
    absent = fit.Jump("f_HF", 41e9, math.nan, math.nan, False, reason)
    lines = reported([fit.Jump("f_MF", F_MF, 0.4321, 1.2345, True), absent])

    found = NOT_APPLICABLE.match(lines[-1])
    assert found, lines[-1]
    assert found.groups() == ("f_HF", "41.00", "GHz", reason)
