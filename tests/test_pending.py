from pathlib import Path

import pytest

from jiskin.pending import PendingError, Row, check, gate_problems, read_config, read_rows

ROOT = Path(__file__).resolve().parents[1]
CONFIG = {
    "bench": [{"name": "fit"}, {"name": "filament"}],
    "spec": [
        {"name": "fit_r", "figure": "fit.r_excess"},
        {"name": "shift", "figure": "bench.shift_excess"},
        {"name": "hand_r_hf", "figure": "filament.r_hf_error_pct"},
    ],
}


def rows(*pairs):
    return [Row(key, reason, number) for number, (key, reason) in enumerate(pairs, start=1)]


def test_project_list_keeps_the_gate_rule():
    keys = {row.key for row in check(ROOT / "signoff" / "pending", ROOT / "signoff" / "jiskin.toml")}
    assert not keys & {"jiskin:spec:bench_full", "jiskin:spec:shift", "jiskin:spec:sta_path", "jiskin:spec:sdf_wire"}

    # The wire bench writes its SPEF and SDF and the STA bench times them, so neither stage stands as unbuilt
    assert not keys & {"todo:bench", "todo:sta", "todo:review:7", "todo:review:23"}


def test_unbuilt_gate_may_stand():
    assert gate_problems(rows(("jiskin:spec:shift", "not built yet; no bench")), CONFIG, "jiskin") == []


def test_built_gate_may_not_stand():
    problems = gate_problems(rows(("jiskin:spec:fit_r", "not built yet; 6% over")), CONFIG, "jiskin")
    assert "must be met" in problems[0]


@pytest.mark.parametrize("row", ["ladder_writer", "ladder_model"])
def test_own_line_gates_of_the_project_may_not_stand(row):
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    problems = gate_problems(rows((f"jiskin:spec:{row}", "missed: 1.2 at r25_s20")), config, "jiskin")
    assert "is a gate whose bench ladder is built" in problems[0]


def test_built_hand_check_may_stand_as_a_measured_miss():
    listed = rows(("jiskin:spec:hand_r_hf", "missed: m4w16 at ss 37.3% against 25%"))
    assert gate_problems(listed, CONFIG, "jiskin") == []


def test_built_hand_check_needs_a_miss_as_reason():
    problems = gate_problems(rows(("jiskin:spec:hand_r_hf", "not built yet")), CONFIG, "jiskin")
    assert "only as a miss" in problems[0]


def test_unbuilt_gate_needs_plain_reason():
    problems = gate_problems(rows(("jiskin:spec:shift", "waived for now")), CONFIG, "jiskin")
    assert "not built yet" in problems[0]


@pytest.mark.parametrize("key", ["jiskin:reference:tt/extracted", "jiskin:arcs:sky130_fd_sc_hd__inv_2/tt/delay/A-Y/rise"])
def test_liberty_gates_may_not_stand(key):
    assert gate_problems(rows((key, "not built yet")), CONFIG, "jiskin")


def test_unknown_spec_row_fails():
    assert "names no" in gate_problems(rows(("jiskin:spec:nosuchrow", "not built yet")), CONFIG, "jiskin")[0]


def test_other_names_are_the_projects_own():
    assert gate_problems(rows(("todo:spec:fit_r", "not built yet")), CONFIG, "jiskin") == []


@pytest.mark.parametrize(
    "text, message",
    [
        ("jiskin:spec:shift\n", "no reason"),
        ("jiskin not a key\n", "not a key"),
        ("jiskin::shift reason\n", "not a key"),
        ("todo:bench a\ntodo:bench b\n", "twice"),
    ],
)
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError, match=message):
        read_rows(path)


def test_comments_and_blank_lines_are_passed_over(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\ntodo:bench   not built yet\n")
    assert read_rows(path) == [Row("todo:bench", "not built yet", 3)]


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "pending")


def test_missing_config_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_config(tmp_path / "signoff" / "jiskin.toml")


def test_included_limits_are_folded_in():
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    assert {spec["name"] for spec in config["spec"]} >= {"solver_linear", "sdf_wire", "stack"}
    assert [corner["name"] for corner in config["corner"]][:3] == ["tt", "ss", "ff"]


@pytest.mark.parametrize("reason, missing", [
    ("missed: fit_r 1.275 at 37.6 GHz and continuity 3.63%", []),
    ("missed: fit_r 1.275 at 37.6 GHz", ["continuity 3.63%"]),
    ("missed: fit_r 1.274 and continuity 3.63%", ["fit_r 1.275"]),
    ("not built yet; fit_r 1.275 and continuity 3.63%", ["fit_r 1.275", "continuity 3.63%"]),
])
def test_unlisted_figures(reason, missing):
    from jiskin.pending import unlisted

    row = Row("todo:fit:m5eddy/ff", reason, 17)
    assert unlisted(["fit_r 1.275", "continuity 3.63%"], row) == missing


def test_every_figure_is_unlisted_without_a_row():
    from jiskin.pending import unlisted

    assert unlisted(["fit_r 1.275"], None) == ["fit_r 1.275"]


@pytest.mark.parametrize("row, bench", [("bench_full", "bench"), ("shift", "shift"), ("driver_playback", "driver")])
def test_rows_of_built_benches_must_be_met(row, bench):
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    problems = gate_problems(rows((f"jiskin:spec:{row}", "not built yet")), config, "jiskin")
    assert f"is a gate whose bench {bench} is built" in problems[0]


@pytest.mark.parametrize("row, reason, bench", [
    ("sta_path", "not built yet; no OpenSTA run", "sta"),
    ("sdf_wire", "not built yet; no SDF", "bench"),
    ("sta_path", "missed: 12.5% on m5w4 inv_2 5 mm", "sta"),
    ("sdf_wire", "missed: 1.3 on m5w4 clkbuf_4 5 mm", "bench"),
])
def test_rows_of_the_sta_and_sdf_benches_must_be_met(row, reason, bench):
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    problems = gate_problems(rows((f"jiskin:spec:{row}", reason)), config, "jiskin")
    assert len(problems) == 1
    assert f"jiskin:spec:{row} is a gate whose bench {bench} is built" in problems[0]


def test_sdf_wire_stands_only_while_the_wire_bench_leaves_it_unprinted(monkeypatch):
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    listed = rows(("jiskin:spec:sdf_wire", "not built yet; no SDF"))
    assert "is a gate whose bench bench is built" in gate_problems(listed, config, "jiskin")[0]
    monkeypatch.setattr("jiskin.pending.UNPRINTED", {"bench": frozenset({"sdf_wire_excess"})})
    assert gate_problems(listed, config, "jiskin") == []


def test_an_unprinted_figure_keeps_its_row_unbuilt(monkeypatch):
    config = {"bench": [{"name": "bench"}], "spec": [{"name": "shift", "figure": "bench.shift_excess"}]}
    listed = rows(("jiskin:spec:shift", "not built yet; no study points"))
    assert "is a gate whose bench bench is built" in gate_problems(listed, config, "jiskin")[0]
    monkeypatch.setattr("jiskin.pending.UNPRINTED", {"bench": frozenset({"shift_excess"})})
    assert gate_problems(listed, config, "jiskin") == []


def test_driver_bench_prints_every_figure_but_the_unprinted_ones():
    from jiskin.common.measure import Timing
    from jiskin.driver.playback import Playback, bench_text
    from jiskin.ladder.stage import describe
    from jiskin.pending import UNPRINTED

    figure = Timing(100e-12, 50e-12)
    text = bench_text([Playback("inv_2", "rise", "10fF", "out", figure, figure, figure)], "tt")
    printed = {line.split(" = ")[0] for line in text.splitlines() if not line.startswith("#")}
    config = read_config(ROOT / "signoff" / "jiskin.toml")
    wanted = {spec["figure"].split(".", 1)[1] for spec in config["spec"] if spec["figure"].startswith("driver.")}
    assert printed == wanted - UNPRINTED.get("driver", frozenset())
    assert describe(figure) in text


def test_wire_shift_and_sta_benches_print_every_figure_but_the_unprinted_ones():
    from jiskin.bench import shift, stage
    from jiskin.bench.files import PointFiles
    from jiskin.bench.point import SIMULATORS, WIRES, Figures, PointResult, Sections
    from jiskin.common.measure import Timing
    from jiskin.ladder import line
    from jiskin.pending import UNPRINTED
    from jiskin.sta import stage as sta

    figure = Timing(100e-12, 50e-12)
    result = PointResult("m5w4", "tt", "inv_2", 5e-3, Sections(4, "time", 0.004), ("fall", "rise"))
    result.figures = {(simulator, kind, edge): Figures(figure, figure, figure if simulator == "ngspice" else None)
                      for simulator in SIMULATORS for kind in WIRES for edge in result.edges}
    halving = {"m5w4": (result, (0.01e-12, "solver full output fall far delay"),
                        (0.02e-12, "ngspice full output rise path delay"))}
    doubling = {"m5w4": (result, (0.002, "output rise"))}
    files = PointFiles(Path("m5w4_inv_2_5mm.v"), Path("m5w4_inv_2_5mm.spef"), Path("m5w4_inv_2_5mm.sdf"))
    annotations = {result.name: (files, (0.4, "rise", {"rise": 30.1e-12, "fall": 29.4e-12}))}
    found = {"full": figure, "rc": figure}
    sta_point = sta.StaPoint("m5w4", "inv_2", 5e-3, "tt", files, {"rise": 150e-12, "fall": 140e-12})
    arrivals = {(run, edge): {"arrival": 145e-12, "wire": 30e-12} for run in ("rc", "sdf") for edge in ("rise", "fall")}
    texts = {
        "bench": stage.bench_text("tt", {"m5eddy": "todo:fit:m5eddy/tt"}, [result], halving, doubling, annotations),
        "shift": shift.bench_text([shift.ShiftPoint("m5w4", "tt", line.POINTS[1], 64, found, found, found,
                                           (0.01e-12, "spice full delay"))], "tt"),
        "sta": sta.bench_text("tt", {"m5eddy": "todo:fit:m5eddy/tt"}, True, [sta_point], [arrivals],
                              {sta_point.name: (0.02e-12, "ngspice full output rise path delay")}),
    }

    config = read_config(ROOT / "signoff" / "jiskin.toml")
    assert {"bench", "shift", "sta"} <= {bench["name"] for bench in config["bench"]}
    for bench, text in texts.items():
        printed = {row.split(" = ")[0] for row in text.splitlines() if not row.startswith("#")}
        wanted = {spec["figure"].split(".", 1)[1] for spec in config["spec"]
                  if spec["figure"].startswith(f"{bench}.")}
        assert wanted, bench
        assert printed == wanted - UNPRINTED.get(bench, frozenset()), bench
