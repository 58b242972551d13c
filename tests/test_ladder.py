import math
from types import SimpleNamespace

import numpy as np

import pytest

from jiskin.common.measure import Timing
from jiskin.ladder import foster, line, stage as ladder
from jiskin.pending import Row

PS = 1e-12
POINT = line.POINTS[1]


def timing(delay_ps, slew_ps):
    return Timing(delay_ps * PS, slew_ps * PS)


@pytest.mark.parametrize("got, excess", [
    # 1% of 100 ps is above the 0.5 ps floor
    (timing(101.01, 40.0), 1.01),
    (timing(100.99, 40.0), 0.99),
    # 1% of 20 ps is under the floor, so 0.5 ps rules
    (timing(100.0, 20.505), 1.01),
    (timing(100.0, 19.505), 0.99),
])
def test_writer_bound_on_each_side(got, excess):
    want = timing(100.0, 20.0) if got.slew < 30 * PS else timing(100.0, 40.0)
    value, _ = ladder.timing_excess(got, want, ladder.WRITER_SHARE, ladder.WRITER_FLOOR)
    assert value == pytest.approx(excess, rel=1e-6)


@pytest.mark.parametrize("got, excess", [
    (timing(105.1, 40.0), 1.02),
    (timing(104.9, 40.0), 0.98),
    (timing(30.0, 42.04), 1.02),
    (timing(30.0, 37.96), 1.02),
])
def test_model_bound_on_each_side(got, excess):
    value, _ = ladder.timing_excess(got, timing(100.0, 40.0) if got.delay > 50 * PS else timing(30.0, 40.0),
                                    ladder.MODEL_SHARE, ladder.MODEL_FLOOR)
    assert value == pytest.approx(excess, rel=1e-6)


@pytest.mark.parametrize("got, which", [(timing(103.0, 40.2), "delay"), (timing(100.2, 41.5), "slew")])
def test_worst_of_delay_and_slew_in_both_orders(got, which):
    value, name = ladder.timing_excess(got, timing(100.0, 40.0), ladder.WRITER_SHARE, ladder.WRITER_FLOOR)
    assert name == which
    assert value == pytest.approx(3.0, rel=1e-6)


def test_timing_that_is_not_a_number_fails():
    with pytest.raises(ladder.StageError, match="slew is not a number"):
        ladder.timing_excess(Timing(100 * PS, math.nan), timing(100.0, 40.0), 0.01, 0.5 * PS)


def point_result(writer_ps=0.1, model_ps=0.5):
    # 5% of the reference's 40 ps delay is the 2 ps floor, and 1% of the ladder's is under 0.5 ps
    reference = timing(40.0, 30.0)
    own = timing(40.0 + model_ps, 30.0)
    return ladder.PointResult(POINT, 128, 1e-4, 2e-4, ladder=own, spice=timing(40.0 + model_ps + writer_ps, 30.0),
                              reference=reference, continued=reference, reference_rc=reference, spice_rc=own)


def case_result(name="m5w4", r_excess=0.6, l_excess=0.5, points=None):
    result = ladder.CaseLadder(name, "tt", 6, None, foster.Ladder(8e3, 0.3e-6), None, 1.9e-10, "typ",
                               r_excess, 7.5e9, l_excess, 3e9)
    result.points = [point_result()] if points is None else points
    return result


@pytest.mark.parametrize("r_excess, l_excess, misses", [
    (1.001, 0.5, ["ladder_r 1.001 at 7.5 GHz"]),
    (0.999, 0.5, []),
    (0.5, 1.001, ["ladder_l 1.001 at 3 GHz"]),
    (0.5, 0.999, []),
])
def test_ladder_bounds_on_each_side(r_excess, l_excess, misses):
    assert case_result(r_excess=r_excess, l_excess=l_excess).misses() == misses


def test_model_gate_miss_is_the_ladders():
    result = case_result(points=[point_result(model_ps=3.0)])
    assert result.misses() == ["model 1.500 at r25_s20 delay"]


def figures(text):
    return [item for item in text.splitlines() if not item.startswith("#")]


def test_bench_prints_every_figure_of_a_ladder_that_meets():
    text, problems = ladder.bench_text([case_result()], [], "tt", {})
    assert figures(text) == ["r_excess = 0.6000", "l_excess = 0.5000", "writer_excess = 0.2000",
                             "model_excess = 0.2500"]
    assert problems == []


def test_listed_miss_keeps_only_the_writer_figure():
    result = case_result(r_excess=1.2, points=[point_result(model_ps=3.0)])
    row = Row("todo:ladder:m5w4/tt", "missed: ladder_r 1.200 at 7.5 GHz and model 1.500 at r25_s20 delay", 40)
    text, problems = ladder.bench_text([result], [], "tt", {"m5w4": row})
    assert figures(text) == ["writer_excess = 0.2000"]
    assert "left out of the written ladders" in text
    assert problems == []


def test_listed_miss_with_a_larger_figure_prints_it():
    result = case_result(r_excess=1.3)
    row = Row("todo:ladder:m5w4/tt", "missed: ladder_r 1.200 at 7.5 GHz", 40)
    text, _ = ladder.bench_text([result], [], "tt", {"m5w4": row})
    assert "r_excess = 1.3000" in figures(text)
    assert "does not give ladder_r 1.300 as a miss" in text


def test_unlisted_miss_prints_its_figures():
    text, _ = ladder.bench_text([case_result(l_excess=1.1)], [], "tt", {})
    assert "l_excess = 1.1000" in figures(text)


def test_row_for_a_ladder_that_meets_is_stale():
    row = Row("todo:ladder:m5w4/tt", "missed: ladder_r 1.200", 40)
    _, problems = ladder.bench_text([case_result()], [], "tt", {"m5w4": row})
    assert problems and "stands, but the ladder of m5w4 at tt meets its gates" in problems[0]


def test_case_without_a_model_prints_a_comment_only():
    text, problems = ladder.bench_text([], ["m5w4"], "ff", {})
    assert figures(text) == []
    assert "m5w4 at ff: no written model" in text


def test_line_points_go_to_m4w16_where_m5w4_has_no_model():
    assert ladder.line_case({"m5w4": None, "m5eddy": None, "m4w16": object()}) == "m4w16"
    assert ladder.line_case({"m5w4": object(), "m4w16": object()}) == "m5w4"
    assert ladder.line_case({"m5w4": None, "m4w16": None}) is None


def test_listed_rows_of_one_corner(tmp_path):
    path = tmp_path / "pending"
    path.write_text("todo:ladder:m5w4/tt   missed: ladder_r 1.2\ntodo:ladder:m4w16/ff   missed: model 1.1\n"
                    "todo:fit:m5w4/ff   missed: continuity 2.84%\n")
    assert list(ladder.listed(path, "tt")) == ["m5w4"]
    assert list(ladder.listed(path, "ff")) == ["m4w16"]


@pytest.mark.parametrize("text", ["", "{", '{"ladder": {"r0_ohm_per_m": 8e3}}', '{"case": "m5w4"}'])
def test_garbled_ladder_json_fails(tmp_path, text):
    path = tmp_path / "m5w4_tt.json"
    path.write_text(text)
    with pytest.raises(ladder.StageError, match="not a ladder record"):
        ladder.read_ladder(path)


def test_missing_ladder_json_fails(tmp_path):
    with pytest.raises(ladder.StageError, match="ladder missing"):
        ladder.read_ladder(tmp_path / "m5w4_tt.json")


def test_capacitance_follows_the_cap_corner(wire_stack):
    from jiskin.wire import xsection

    case = xsection.case("m5w4")
    values = [ladder.capacitance(case, wire_stack, corner) for corner in ("ff", "tt", "ss")]
    assert values[0] < values[1] < values[2]
    assert values[1] == wire_stack.capacitance("met5", "met3", 4e-6, "typ")



def reference_of(own: foster.Ladder, r_move=0.0, l_move=0.0, index=51):
    """The ladder's own R and L on the grid as a reference, with one unseen point moved by r_move and l_move."""
    from jiskin.model import fit
    from jiskin.wire.filament import frequencies

    grid = frequencies()
    resistance, inductance = own.impedance(grid)
    resistance[index] += r_move
    inductance[index] += l_move
    return fit.Reference(grid, resistance, inductance, np.arange(grid.size) % 2 == 0, "test")


def test_report_gives_r_and_l_against_the_model_each_in_its_place():
    from jiskin.model import piecewise

    # The ladder lies 2% above the model in R and 7% above it in L at every frequency
    model = piecewise.Model(("LF",), (0.0,), (piecewise.Low(8.0e3, 0.3e-6, 0.0, 0.0),))
    own = foster.Ladder(8.16e3, 0.321e-6)
    result = ladder.CaseLadder("m5w4", "tt", 6, model, own, reference_of(own), 1.9e-10, "typ", 0.6, 7.5e9, 0.5, 3e9)

    text = ladder.report([result], [], "tt")
    assert "grid points: R within 2.000%, L within 7.000%\n" in text


# Near 7.5 GHz R is about 8.8 ohm/mm and the moved L about 0.39 nH/mm, so 5% of each lies under its floor
@pytest.mark.parametrize("r_move, l_move, misses", [
    (1.01 * 0.5e3, 0.0, ["ladder_r 1.010"]),
    (0.99 * 0.5e3, 0.0, []),
    (0.0, -1.01 * 0.02e-6, ["ladder_l 1.010"]),
    (0.0, -0.99 * 0.02e-6, []),
])
def test_ladder_just_past_each_bound_misses(wire_stack, r_move, l_move, misses):
    from jiskin.model import piecewise
    from jiskin.wire import filament

    # A model whose LF pole sits on a corner comes back as that one section
    omega = foster.corners(foster.SECTIONS)
    model = piecewise.Model(("LF",), (0.0,), (piecewise.Low(8.3e3, 0.41e-6, 1.0 / omega[4], 0.1e-6 / omega[4]),))
    own = foster.synthesise(model, filament.frequencies())

    reference = reference_of(own, r_move, l_move)
    assert 0.05 * reference.resistance[51] < 0.5e3 if r_move else 0.05 * reference.inductance[51] < 0.02e-6
    result = ladder.judge("m5w4", "tt", model, reference, wire_stack, foster.SECTIONS, None)
    assert [figure for figure, _ in result.missed()] == misses


def test_shift_of_the_exact_line_and_of_ngspice_agree(tmp_path):
    # m5w4 at tt in round figures, 0.187 fF/um; the shift is some 10 ps at 25 ohm and 20 ps
    own = foster.Ladder(8.28e3, 0.25e-6, (foster.Section(66.0, 10.8e-9), foster.Section(1.75e3, 90e-9),
                                          foster.Section(2.8e3, 14.2e-9), foster.Section(26.7e3, 42.5e-9)))
    result = ladder.judge_point(own, reference_of(own), 1.87e-10, POINT, tmp_path)
    exact = (result.reference.delay - result.reference_rc.delay, result.reference.slew - result.reference_rc.slew)
    spice = (result.spice.delay - result.spice_rc.delay, result.spice.slew - result.spice_rc.slew)

    assert exact[0] > 5 * PS and exact[1] < -10 * PS
    assert spice == pytest.approx(exact, abs=0.3 * PS)


def test_missing_model_needs_its_fit_row():
    row = Row("todo:fit:m5w4/ff", "missed: continuity 2.84%", 16)
    assert ladder.unexplained(["m5w4"], {"m5w4": row}, "ff") == []
    problems = ladder.unexplained(["m5w4", "m5eddy"], {"m5w4": row}, "ff")
    assert problems == ["m5eddy at ff has no model under the models folder and no pending row todo:fit:m5eddy/ff"]


def test_stage_stops_when_the_fit_never_ran(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("todo:fit:m5w4/ff   missed: continuity 2.84%\n")
    code = ladder.run(["tt"], ["m5w4"], tmp_path / "fit", tmp_path / "rl", tmp_path / "out", tmp_path / "report",
                      foster.SECTIONS, tmp_path / "run", pending)
    assert code == 1
    assert "m5w4 at tt has no model" in capsys.readouterr().err
