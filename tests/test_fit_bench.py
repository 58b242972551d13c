import json
import math
from types import SimpleNamespace

import pytest

from jiskin.model import fit
from jiskin.pending import PendingError, Row
from jiskin.wire import xsection


def result(name, corner="tt", r_excess=0.5, l_excess=0.4, jumps=None):
    if jumps is None:
        jumps = (fit.Jump("f_MF", 2.26e9, 0.1, 0.2, True),
                 fit.Jump("f_HF", 41e9, math.nan, math.nan, False, "HF band absent"))
    gates = fit.Gates(r_excess, 30e9, l_excess, 20e9, tuple(jumps))
    return SimpleNamespace(line=SimpleNamespace(name=name), corner=corner, gates=gates, met=not gates.misses())


def figures(text):
    return [line for line in text.splitlines() if not line.startswith("#")]


def test_bench_prints_each_figure_of_a_case_that_meets():
    text, problems = fit.bench_text([result("m5w4")], {})
    assert figures(text) == ["r_excess = 0.5000", "l_excess = 0.4000", "jump_pct = 0.2000"]
    assert "not applicable: HF band absent" in text
    assert problems == []


def test_bench_prints_no_jump_without_an_applicable_edge():
    only = (fit.Jump("f_HF", 41e9, math.nan, math.nan, False, "HF band absent"),)
    text, _ = fit.bench_text([result("m4w16", jumps=only)], {})
    assert figures(text) == ["r_excess = 0.5000", "l_excess = 0.4000"]


def test_listed_miss_leaves_the_figures_out():
    row = Row("todo:fit:m5w4/ff", "missed: fit_r 1.300 at 30 GHz", 15)
    text, problems = fit.bench_text([result("m5w4", "ff", r_excess=1.3)], {"m5w4": row})
    assert figures(text) == []
    assert "left out of the written models" in text
    assert problems == []


@pytest.mark.parametrize("reason", [
    "missed: fit_r 1.299 at 30 GHz",
    "missed: continuity 2.84% at f_HF",
])
def test_row_without_the_measured_figure_prints_the_figures(reason):
    row = Row("todo:fit:m5w4/ff", reason, 15)
    text, _ = fit.bench_text([result("m5w4", "ff", r_excess=1.3)], {"m5w4": row})
    assert "r_excess = 1.3000" in figures(text)
    assert "does not give fit_r 1.300 as a miss" in text


def test_row_must_give_every_miss():
    jumps = (fit.Jump("f_HF", 13.5e9, 2.84, 1.97, True),)
    row = Row("todo:fit:m5w4/ff", "missed: continuity 2.84% at f_HF 13.5 GHz", 15)
    listed, _ = fit.bench_text([result("m5w4", "ff", jumps=jumps)], {"m5w4": row})
    assert figures(listed) == []
    worse, _ = fit.bench_text([result("m5w4", "ff", l_excess=1.828, jumps=jumps)], {"m5w4": row})
    assert figures(worse) == ["r_excess = 0.5000", "l_excess = 1.8280", "jump_pct = 2.8400"]


@pytest.mark.parametrize("reason", ["not built yet", "continuity 2.84%"])
def test_miss_without_a_miss_row_prints_failing_figures(reason):
    row = Row("todo:fit:m5w4/ff", reason, 15)
    text, problems = fit.bench_text([result("m5w4", "ff", l_excess=1.01)], {"m5w4": row})
    assert "l_excess = 1.0100" in figures(text)
    assert problems == []


def test_miss_without_any_row_prints_failing_figures():
    text, _ = fit.bench_text([result("m5eddy", "ff", r_excess=1.2752)], {})
    assert "r_excess = 1.2752" in figures(text)
    assert "the pending row todo:fit:m5eddy/ff does not give fit_r 1.275" in text


def test_row_of_a_case_that_meets_is_a_problem():
    row = Row("todo:fit:m5w4/tt", "missed: old figure", 20)
    _, problems = fit.bench_text([result("m5w4")], {"m5w4": row})
    assert len(problems) == 1 and "todo:fit:m5w4/tt" in problems[0]


def test_listed_takes_the_rows_of_one_corner(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("todo:fit:m5w4/ff   missed: a\ntodo:fit:m5eddy/tt   missed: b\n"
                       "jiskin:spec:ladder_r   not built yet\n")
    assert list(fit.listed(pending, "ff")) == ["m5w4"]
    assert list(fit.listed(pending, "tt")) == ["m5eddy"]
    assert fit.listed(pending, "ss") == {}


def test_listed_fails_without_the_list(tmp_path):
    with pytest.raises(PendingError):
        fit.listed(tmp_path / "pending", "tt")


def test_bench_fails_outside_signoff(monkeypatch, tmp_path, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_RES", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert fit.bench(tmp_path / "fit", tmp_path / "report", tmp_path / "pending", 1) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_written_model_reads_back_whole(tmp_path, m5w4_ss_reference, wire_stack):
    result = fit.fit_case(xsection.case("m5w4"), "ss", "high", 100.0, m5w4_ss_reference, wire_stack)
    written = fit.write_all([result], tmp_path / "fit", tmp_path / "report")
    model = fit.read_model(tmp_path / "fit" / "m5w4_ss.json")
    assert model == result.model
    record = json.loads((tmp_path / "fit" / "m5w4_ss.json").read_text())
    assert record["gates"]["jumps"][1]["resistance_pct"] is None
    assert (tmp_path / "report" / "fit_ss.txt") in written


@pytest.mark.parametrize("text", ["", "{}", '{"bands": [{"band": "XF", "start_hz": 0}]}'])
def test_read_model_refuses_a_garbled_record(tmp_path, text):
    path = tmp_path / "m5w4_tt.json"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_model(path)


def test_read_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_model(tmp_path / "m5w4_tt.json")


def test_every_point_takes_the_fit_points_too(m5w4_ss_reference, wire_stack):
    result = fit.fit_case(xsection.case("m5w4"), "ss", "high", 100.0, m5w4_ss_reference, wire_stack)
    r_all, _, l_all, _ = fit.every_point(result)
    assert r_all >= result.gates.r_excess and l_all >= result.gates.l_excess
    assert "over all 145 grid points" in fit.report([result])
