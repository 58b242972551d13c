import pytest

from conftest import ROUND_M5W4
from jiskin.bench import shift
from jiskin.bench.point import BenchError
from jiskin.bench.shift import ShiftPoint, shift_excess
from jiskin.common.measure import Timing
from jiskin.ladder import foster, line

PS = 1e-12
M5W4_C = 0.1868e-9

# Far-end figures of the RC line, the same in every source
RC = Timing(40 * PS, 100 * PS)


def study_point(spice_shift: Timing, solver_shift: Timing) -> ShiftPoint:
    """A study point whose full line lies the given shifts off the RC line."""
    def found(moved):
        return {"full": Timing(RC.delay + moved.delay, RC.slew + moved.slew), "rc": RC}

    return ShiftPoint("m5w4", "tt", line.POINTS[1], 64, found(spice_shift), found(solver_shift), found(spice_shift),
                      (0.01e-12, "spice full delay"))


# Bound of shift: 10% of ngspice's shift or 0.8 ps

@pytest.mark.parametrize("got, want, value, which", [
    # 0.8 ps floor over 10% of 2 ps and of 3 ps
    (Timing(2.81 * PS, -3 * PS), Timing(2 * PS, -3 * PS), 1.0125, "delay"),
    (Timing(2.79 * PS, -3 * PS), Timing(2 * PS, -3 * PS), 0.9875, "delay"),
    (Timing(1.19 * PS, -3 * PS), Timing(2 * PS, -3 * PS), 1.0125, "delay"),
    (Timing(2 * PS, -3.81 * PS), Timing(2 * PS, -3 * PS), 1.0125, "slew"),
    (Timing(2 * PS, -3.79 * PS), Timing(2 * PS, -3 * PS), 0.9875, "slew"),
    (Timing(2 * PS, -2.19 * PS), Timing(2 * PS, -3 * PS), 1.0125, "slew"),
    # 10% of 10 ps and of 20 ps; with got and want swapped the past cases read 0.92
    (Timing(11.01 * PS, -20 * PS), Timing(10 * PS, -20 * PS), 1.01, "delay"),
    (Timing(10.99 * PS, -20 * PS), Timing(10 * PS, -20 * PS), 0.99, "delay"),
    (Timing(10 * PS, -22.02 * PS), Timing(10 * PS, -20 * PS), 1.01, "slew"),
    (Timing(10 * PS, -21.98 * PS), Timing(10 * PS, -20 * PS), 0.99, "slew"),
    (Timing(10 * PS, -17.98 * PS), Timing(10 * PS, -20 * PS), 1.01, "slew"),
])
def test_shift_bound_on_each_side(got, want, value, which):
    found, name = shift_excess(got, want)
    assert found == pytest.approx(value, rel=1e-9)
    assert name == which


def test_study_point_shift_is_full_minus_rc():
    result = study_point(Timing(10 * PS, -25 * PS), Timing(10.5 * PS, -24 * PS))
    for source, wanted in (("spice", (10 * PS, -25 * PS)), ("solver", (10.5 * PS, -24 * PS))):
        shift_of = result.shift(source)

        # pytest.approx adds 1e-12 to any tolerance unless abs is given, a whole picosecond here
        assert (shift_of.delay, shift_of.slew) == pytest.approx(wanted, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("solver_shift, wanted", [
    # Bounds of 1 ps in delay and 2.5 ps in slew; 1.5 against 0.4 of them, then the other way round
    (Timing(11.5 * PS, -24 * PS), (1.5, "delay")),
    (Timing(10.4 * PS, -28.75 * PS), (1.5, "slew")),
    (Timing(10.4 * PS, -22 * PS), (1.2, "slew")),
    (Timing(8.8 * PS, -25.8 * PS), (1.2, "delay")),
])
def test_study_point_excess_takes_the_worse_figure(solver_shift, wanted):
    value, which = study_point(Timing(10 * PS, -25 * PS), solver_shift).excess()
    assert (round(value, 9), which) == wanted


def test_a_line_without_inductance_has_no_shift(tmp_path):
    with pytest.raises(BenchError, match="no inductance"):
        shift.run_all("m5w4", "tt", foster.Ladder(ROUND_M5W4.r0, 0.0), M5W4_C, tmp_path)


# ngspice against the exact line

@pytest.mark.parametrize("point", line.POINTS, ids=[point.name for point in line.POINTS])
def test_ngspice_shift_meets_the_exact_line(tmp_path, point):
    # The full line is later and sharper than its RC line at every study point, by 3.6 to 10.5 ps in
    # delay and 8.7 to 25.3 ps in slew on this ladder
    result = shift.run("m5w4", "tt", ROUND_M5W4, M5W4_C, point, tmp_path)
    spice, exact = result.shift("spice"), result.shift("exact")
    for name in ("delay", "slew"):
        got, want = getattr(spice, name), getattr(exact, name)
        assert abs(got - want) <= max(0.02 * abs(want), 0.1 * PS), f"{point.name} {name}: {got} against {want}"
        assert abs(got) >= 2 * PS
    assert spice.delay > 0.0 > spice.slew


def test_solver_shift_meets_the_gate_at_the_first_study_point(tmp_path):
    # The fault entry shorted_inductors_test runs this test
    result = shift.run("m5w4", "tt", ROUND_M5W4, M5W4_C, line.POINTS[0], tmp_path)
    value, which = result.excess()
    assert value <= 1.0, f"{which}: solver shift {result.shift('solver')} against ngspice {result.shift('spice')}"
    assert abs(result.shift("solver").delay) >= 2 * PS


def figures_of(full_delay: float) -> dict:
    rc = Timing(90 * PS, 70 * PS)
    return {source: {"full": Timing(full_delay, 60 * PS), "rc": rc} for source in ("spice", "solver")}


@pytest.mark.parametrize("first, second, which", [
    (100.02 * PS, 100.05 * PS, "delay"),
    (100.05 * PS, 100.02 * PS, "delay"),
])
def test_halving_move_takes_the_largest_in_either_order(first, second, which):
    base = figures_of(100 * PS)
    halved = figures_of(100 * PS)
    halved["spice"]["full"] = Timing(first, 60 * PS)
    halved["solver"]["rc"] = Timing(90 * PS + second - 100 * PS, 70 * PS)
    move, where = shift.halving_move(base, halved)
    assert move == pytest.approx(max(first, second) - 100 * PS, rel=1e-6, abs=0.0)
    assert where.startswith("spice" if first > second else "solver")


def test_halving_move_of_a_figure_that_is_not_a_number_is_infinite():
    halved = figures_of(100 * PS)
    halved["solver"]["full"] = Timing(float("nan"), 60 * PS)
    assert shift.halving_move(figures_of(100 * PS), halved)[0] == float("inf")
