import contextlib
import dataclasses
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import FIXTURES, ROOT, ROUND_M5W4
from jiskin.bench import point as points
from jiskin.bench import stage
from jiskin.bench.point import (SIMULATORS, WIRES, BenchError, Driver, Figures, PointResult, Sections, Wire,
                                timing_excess)
from jiskin.char.cells import cell
from jiskin.common import ngspice
from jiskin.common.measure import Timing
from jiskin.driver.model import CELLS, DriverError, Model
from jiskin.ladder import foster, line
from jiskin.ladder.stage import StageError
from jiskin.sim import mna
from jiskin.wire import rl

PS = 1e-12
FF = 1e-15
INV = cell("sky130_fd_sc_hd__inv_2")
CLKBUF = cell("sky130_fd_sc_hd__clkbuf_4")
M5W4_C = 0.1868e-9
CONFIG = ROOT / "signoff" / "jiskin.toml"

# inv_2's pin A at tt, by the driver's output edge
RECEIVER = {"rise": 4.69 * FF, "fall": 4.61 * FF}

# Far end of each wire at the point, and the driver output under it
FULL = Timing(100 * PS, 60 * PS)
RC = Timing(90 * PS, 70 * PS)
OUT = Timing(70 * PS, 50 * PS)

# Receiver output of each wire in ngspice
END = Timing(130 * PS, 20 * PS)


def inv_driver(receiver=RECEIVER) -> Driver:
    """inv_2 with no tables, which an ngspice deck of the transistors does not need."""
    model = Model(INV.name, INV.arcs[0], "tt", 1.8, (), {})
    netlist = FIXTURES / f"{INV.name}.spice"
    return Driver(model, netlist, netlist, dict(receiver))


def clkbuf_driver(receiver=RECEIVER) -> Driver:
    """clkbuf_4 with no tables, into the inv_2 receiver."""
    model = Model(CLKBUF.name, CLKBUF.arcs[0], "tt", 1.8, (), {})
    return Driver(model, FIXTURES / f"{CLKBUF.name}.spice", FIXTURES / f"{INV.name}.spice", dict(receiver))


def point_result(errors=None, case="m5w4", moves=None) -> PointResult:
    """Hand figures of one point: the solver's full far end off ngspice's by (delay, slew) per edge, and any
    figure moved by a (simulator, wire, edge, part, name) key. ngspice alone has the receiver's output, part end."""
    errors = errors or {}
    moves = moves or {}
    result = PointResult(case, "tt", "inv_2", 5e-3, Sections(4, "time", 0.004), ("fall", "rise"))
    for simulator in SIMULATORS:
        for kind in WIRES:
            for edge in result.edges:
                far = FULL if kind == "full" else RC
                if simulator == "solver" and kind == "full":
                    delay, slew = errors.get(edge, (0.0, 0.0))
                    far = Timing(far.delay + delay, far.slew + slew)
                parts = {"far": far, "out": OUT} | ({"end": END} if simulator == "ngspice" else {})
                for part in parts:
                    delay = moves.get((simulator, kind, edge, part, "delay"), 0.0)
                    slew = moves.get((simulator, kind, edge, part, "slew"), 0.0)
                    parts[part] = Timing(parts[part].delay + delay, parts[part].slew + slew)
                result.figures[(simulator, kind, edge)] = Figures(**parts)
    return result


# Figures of a point

def test_figures_by_hand():
    result = point_result({"fall": (1 * PS, -2 * PS)})

    # pytest.approx adds 1e-12 to any tolerance unless abs is given, a whole picosecond here
    assert result.figure("ngspice", "full", "fall").wire_delay == pytest.approx(30 * PS, rel=1e-12, abs=0.0)
    assert result.shift("ngspice", "fall").delay == pytest.approx(10 * PS, rel=1e-12, abs=0.0)
    assert result.shift("ngspice", "fall").slew == pytest.approx(-10 * PS, rel=1e-12, abs=0.0)
    assert result.shift("solver", "fall").delay == pytest.approx(11 * PS, rel=1e-12, abs=0.0)
    assert result.shift("solver", "fall").slew == pytest.approx(-12 * PS, rel=1e-12, abs=0.0)


def test_rc_wire_drops_every_inductance():
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    assert wire.ladder_of("full") is ROUND_M5W4
    assert wire.ladder_of("rc") == foster.Ladder(ROUND_M5W4.r0, 0.0)


def test_inverter_output_edges_follow_the_input():
    assert inv_driver().output_edges() == ("fall", "rise")


# Bound of bench_full: 5% of ngspice's figure or 2 ps

@pytest.mark.parametrize("got, want, value, which", [
    # 5% of 100 ps in delay; with got and want swapped the past case reads 0.97
    (Timing(105.1 * PS, 60 * PS), FULL, 1.02, "delay"),
    (Timing(104.9 * PS, 60 * PS), FULL, 0.98, "delay"),
    (Timing(94.9 * PS, 60 * PS), FULL, 1.02, "delay"),
    # 5% of 60 ps in slew
    (Timing(100 * PS, 63.06 * PS), FULL, 1.02, "slew"),
    (Timing(100 * PS, 62.94 * PS), FULL, 0.98, "slew"),
    (Timing(100 * PS, 56.94 * PS), FULL, 1.02, "slew"),
    # 2 ps floor over 5% of 20 ps and of 10 ps
    (Timing(22.1 * PS, 10 * PS), Timing(20 * PS, 10 * PS), 1.05, "delay"),
    (Timing(21.9 * PS, 10 * PS), Timing(20 * PS, 10 * PS), 0.95, "delay"),
    (Timing(20 * PS, 12.1 * PS), Timing(20 * PS, 10 * PS), 1.05, "slew"),
    (Timing(20 * PS, 7.9 * PS), Timing(20 * PS, 10 * PS), 1.05, "slew"),
    (Timing(20 * PS, 11.9 * PS), Timing(20 * PS, 10 * PS), 0.95, "slew"),
])
def test_bench_full_bound_on_each_side(got, want, value, which):
    found, name = timing_excess(got, want, points.SHARE, points.FLOOR)
    assert found == pytest.approx(value, rel=1e-9)
    assert name == which


@pytest.mark.parametrize("got", [Timing(math.nan, 60 * PS), Timing(100 * PS, math.inf)])
def test_a_figure_that_is_not_a_number_stops_the_bench(got):
    with pytest.raises(StageError, match="not a number"):
        timing_excess(got, FULL, points.SHARE, points.FLOOR)


@pytest.mark.parametrize("errors, wanted", [
    ({"fall": (5.1 * PS, 0.0), "rise": (0.0, 2.7 * PS)}, (1.02, "delay", "fall")),
    ({"fall": (0.0, 2.7 * PS), "rise": (5.1 * PS, 0.0)}, (1.02, "delay", "rise")),
    ({"fall": (4.0 * PS, 0.0), "rise": (0.0, -3.3 * PS)}, (1.1, "slew", "rise")),
    ({"fall": (0.0, -3.3 * PS), "rise": (4.0 * PS, 0.0)}, (1.1, "slew", "fall")),
])
def test_full_excess_takes_the_worse_edge(errors, wanted):
    value, which, edge = point_result(errors).full_excess()
    assert (round(value, 9), which, edge) == wanted


def test_worst_takes_the_worst_point_in_either_order():
    small = point_result({"fall": (1 * PS, 0.0)}, case="m5w4")
    large = point_result({"rise": (0.0, 3.3 * PS)}, case="m4w16")
    for results in ([small, large], [large, small]):
        value, result, edge, which = stage.worst(results)
        assert result is large
        assert (edge, which) == ("rise", "slew")
        assert value == pytest.approx(1.1, rel=1e-9)


def test_worst_of_no_points():
    assert stage.worst([]) == (-math.inf, None, "", "")


# Halving both largest steps

@pytest.mark.parametrize("first, second", [(0.05 * PS, 0.09 * PS), (0.09 * PS, 0.05 * PS)])
def test_halving_change_takes_the_largest_move(first, second):
    # A driver output's delay enters the wire delay alone, so each move names one figure
    base = point_result()
    halved = point_result(moves={("ngspice", "rc", "rise", "out", "delay"): first,
                                 ("solver", "full", "fall", "out", "delay"): -second})
    change, which = points.halving_change(base, halved)
    assert change == pytest.approx(max(first, second), rel=1e-6, abs=0.0)
    assert which == ("ngspice rc output rise wire delay" if first > second else "solver full output fall wire delay")


def test_halving_change_sees_a_moved_shift():
    # The full and RC far ends move apart, so the far-end figures and the shift move together
    base = point_result()
    halved = point_result(moves={("solver", "rc", "fall", "far", "slew"): 0.07 * PS})
    change, which = points.halving_change(base, halved)
    assert change == pytest.approx(0.07 * PS, rel=1e-6, abs=0.0)
    assert which in ("solver rc output fall far slew", "solver output fall slew shift")


def test_halving_change_counts_a_figure_that_is_not_a_number_as_an_infinite_move():
    halved = point_result(moves={("ngspice", "full", "rise", "far", "slew"): math.nan})
    assert points.halving_change(point_result(), halved)[0] == math.inf


def test_halving_change_of_unmoved_figures_is_zero():
    assert points.halving_change(point_result(), point_result())[0] == 0.0


def test_halving_change_does_not_look_at_the_receiver_output():
    # The receiver's output feeds STA's path gate alone, through path_halving_change
    halved = point_result(moves={("ngspice", "full", "rise", "end", "delay"): 0.3 * PS,
                                 ("ngspice", "rc", "fall", "end", "slew"): math.nan})
    assert points.halving_change(point_result(), halved)[0] == 0.0


@pytest.mark.parametrize("first, second", [(0.05 * PS, 0.09 * PS), (0.09 * PS, 0.05 * PS)])
def test_path_halving_change_takes_the_largest_move(first, second):
    base = point_result()
    halved = point_result(moves={("ngspice", "full", "rise", "end", "delay"): first,
                                 ("ngspice", "rc", "fall", "end", "delay"): -second,
                                 ("ngspice", "full", "fall", "far", "delay"): 0.2 * PS,
                                 ("solver", "rc", "rise", "out", "delay"): 0.2 * PS})
    change, which = points.path_halving_change(base, halved)
    assert change == pytest.approx(max(first, second), rel=1e-6, abs=0.0)
    assert which == ("ngspice full output rise path delay" if first > second else "ngspice rc output fall path delay")


def test_path_halving_change_looks_at_the_delay_alone():
    halved = point_result(moves={("ngspice", "full", "rise", "end", "slew"): 0.3 * PS})
    assert points.path_halving_change(point_result(), halved)[0] == 0.0


def test_path_halving_change_counts_a_delay_that_is_not_a_number_as_an_infinite_move():
    halved = point_result(moves={("ngspice", "rc", "rise", "end", "delay"): math.nan})
    assert points.path_halving_change(point_result(), halved) == (math.inf, "ngspice rc output rise path delay")


def without_end(result: PointResult, kind: str, edge: str) -> PointResult:
    key = ("ngspice", kind, edge)
    result.figures[key] = dataclasses.replace(result.figures[key], end=None)
    return result


@pytest.mark.parametrize("lacking", ["base", "halved"])
def test_path_halving_change_fails_when_one_run_lacks_the_receiver_output(lacking):
    runs = {"base": point_result(), "halved": point_result()}
    without_end(runs[lacking], "rc", "fall")
    with pytest.raises(BenchError, match="ngspice rc output fall has no receiver output in both runs"):
        points.path_halving_change(runs["base"], runs["halved"])


def only_full(result: PointResult) -> PointResult:
    """The point as the sta bench runs it: the full wire alone."""
    result.figures = {key: value for key, value in result.figures.items() if key[1] == "full"}
    return result


@pytest.mark.parametrize("first, second", [(0.05 * PS, 0.09 * PS), (0.09 * PS, 0.05 * PS)])
def test_path_halving_change_of_the_full_wire_alone(first, second):
    halved = only_full(point_result(moves={("ngspice", "full", "rise", "end", "delay"): first,
                                           ("ngspice", "full", "fall", "end", "delay"): -second}))
    change, which = points.path_halving_change(only_full(point_result()), halved)
    assert change == pytest.approx(max(first, second), rel=1e-6, abs=0.0)
    assert which == f"ngspice full output {'rise' if first > second else 'fall'} path delay"


def test_path_halving_change_without_ngspice_fails():
    solver_only = point_result()
    solver_only.figures = {key: value for key, value in solver_only.figures.items() if key[0] == "solver"}
    with pytest.raises(BenchError, match="no ngspice run"):
        points.path_halving_change(solver_only, point_result())


def test_point_without_ngspice_runs_the_solver_alone(monkeypatch, tmp_path):
    kinds_seen = []

    def solver(wire, driver, length, sections, edge, kinds, scale=1.0, guess=None):
        kinds_seen.append(kinds)
        return {kind: Figures(FULL, OUT) for kind in kinds}, 1 * PS

    def spice(*args, **kwargs):
        raise AssertionError("ngspice ran")

    monkeypatch.setattr(points, "run_solver", solver)
    monkeypatch.setattr(points, "run_spice", spice)
    monkeypatch.setattr(points, "choose_sections", lambda wire, driver, length: Sections(1, "frequency", 0.001))
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    result = points.run_point(wire, inv_driver(), 5e-3, tmp_path, kinds=("full",), spice=False)
    assert set(result.figures) == {("solver", "full", edge) for edge in result.edges}
    assert kinds_seen == [("full",), ("full",)]


# Resolution of a shift

@pytest.mark.parametrize("value, text", [
    (0.79 * PS, "below resolution (+0.790 ps)"),
    (-0.79 * PS, "below resolution (-0.790 ps)"),
    (0.81 * PS, "+0.810 ps"),
    (-0.81 * PS, "-0.810 ps"),
])
def test_shift_text_either_side_of_the_resolution(value, text):
    assert points.below_resolution(value) == (abs(value) < 0.8 * PS)
    assert points.shift_text(value) == text


# Sections

@pytest.mark.parametrize("receiver", [RECEIVER, {"rise": 4.61 * FF, "fall": 4.69 * FF}])
def test_elmore_takes_the_larger_receiver(receiver):
    # 41.4 ohm times 467 fF and 4.69 fF
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    delay = points.elmore_wire_delay(wire, inv_driver(receiver), 5e-3)
    assert delay == pytest.approx(19.528e-12, rel=1e-4, abs=0.0)


def settling_solver(wire, driver, length, count, edge, kinds):
    """A solver whose wire delay moves 7.5%, 1.9% and 0.47% of itself from 1 to 2, 2 to 4 and 4 to 8 sections."""
    far = Timing(OUT.delay + 20 * PS * (1.0 + 0.1 / count**2), OUT.slew)
    return {"full": Figures(far, OUT)}, 1 * PS


@pytest.mark.parametrize("half_line, rule", [(1.0e-12, "time"), (0.98e-12, "frequency")])
def test_section_rule_either_side_of_the_step_error(monkeypatch, half_line, rule):
    # 10 ohm into the half line and 10 fF gives an Elmore delay of 10.1 ps or 9.9 ps, whose 1% lies
    # either side of ngspice's 0.1 ps step error
    wire = Wire("flat", "tt", foster.Ladder(1e4, 0.0), 2.0 * half_line / 1e-3)
    driver = inv_driver({"rise": 10 * FF, "fall": 10 * FF})
    monkeypatch.setattr(points, "run_solver", settling_solver)
    monkeypatch.setattr(points, "frequency_sections", lambda wire, driver, length: Sections(2, "frequency", 0.001))
    assert points.choose_sections(wire, driver, 1e-3).rule == rule


def test_time_rule_keeps_the_count_whose_doubling_moves_under_one_percent(monkeypatch):
    monkeypatch.setattr(points, "run_solver", settling_solver)
    sections = points.choose_sections(Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), inv_driver(), 5e-3)
    assert (sections.count, sections.rule) == (4, "time")
    assert sections.change == pytest.approx(0.1 * (1 / 16 - 1 / 64) / (1 + 0.1 / 64), rel=1e-9)


def test_time_rule_fails_when_the_count_never_settles(monkeypatch):
    def solver(wire, driver, length, count, edge, kinds):
        return {"full": Figures(Timing(OUT.delay + count * PS, OUT.slew), OUT)}, 1 * PS

    monkeypatch.setattr(points, "run_solver", solver)
    with pytest.raises(BenchError, match="at 64 sections"):
        points.choose_sections(Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), inv_driver(), 5e-3)


@pytest.mark.parametrize("counts, wanted", [
    ({"fall": (8, 0.004), "rise": (16, -0.002)}, (16, -0.002)),
    ({"fall": (16, -0.002), "rise": (8, 0.004)}, (16, -0.002)),
])
def test_frequency_rule_takes_the_larger_count(monkeypatch, counts, wanted):
    monkeypatch.setattr(points, "thevenin_point", lambda wire, driver, length, edge: edge)
    monkeypatch.setattr(line, "wire_section_count", lambda z, c, point, share, most: counts[point])
    sections = points.frequency_sections(Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), inv_driver(), 5e-3)
    assert (sections.count, sections.change, sections.rule) == (*wanted, "frequency")


# Settling at the end of a solver run

@pytest.mark.parametrize("edge, level, settled", [
    ("rise", 1.8 - 0.0179, True),
    ("rise", 1.8 - 0.0181, False),
    ("fall", 0.0179, True),
    ("fall", 0.0181, False),
])
def test_settled_at_end_either_side_of_one_percent(edge, level, settled):
    netlist = mna.Netlist("settling")
    netlist.probes.append(mna.Probe("far_full", "far_full", 0.0, 1.8, (mna.Edge(edge, 0.0, 0.0),)))
    result = mna.Result("settling", np.array([0.0, 1e-9]), {"far_full": np.array([0.9, level])}, 1, 0, 1)
    if settled:
        points.settled_at_end("settling", result, netlist, edge, 1.8)
    else:
        with pytest.raises(BenchError, match="far_full ends at"):
            points.settled_at_end("settling", result, netlist, edge, 1.8)


# Missing or garbled input

def test_a_folder_without_ladders_reads_as_no_wires(tmp_path):
    assert stage.read_wires(tmp_path, "tt") == {}


@pytest.mark.parametrize("text", ["{\"ladder\": ", "{\"generator\": \"jiskin ladder\"}", "{\"ladder\": {\"r0\": -1}}"])
def test_a_garbled_ladder_fails(tmp_path, text):
    (tmp_path / "m5w4_tt.json").write_text(text)
    with pytest.raises(StageError, match="not a ladder record"):
        stage.read_wires(tmp_path, "tt")


def test_a_missing_driver_model_fails(tmp_path):
    with pytest.raises(DriverError, match="driver model missing"):
        stage.read_drivers(tmp_path, "tt", FIXTURES, RECEIVER)


def test_a_garbled_driver_model_fails(tmp_path):
    for name in CELLS:
        (tmp_path / f"{stage.model_stem(name, 'tt')}.json").write_text(json.dumps({"cell": name}))
    with pytest.raises(DriverError):
        stage.read_drivers(tmp_path, "tt", FIXTURES, RECEIVER)


def pending_list(folder, *rows):
    path = folder / "pending"
    path.write_text("".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


def test_left_out_names_the_row_of_each_case_without_a_ladder(tmp_path):
    pending = pending_list(tmp_path, ("todo:fit:m5eddy/tt", "missed: fit_r 1.2"),
                           ("todo:ladder:m4w16/tt", "missed: ladder_r 1.1"), ("todo:fit:m5w4/ff", "missed: continuity"))
    absent = stage.left_out("tt", {"m5w4": None}, pending)
    assert absent == {"m5eddy": "todo:fit:m5eddy/tt", "m4w16": "todo:ladder:m4w16/tt"}


def test_left_out_of_every_case_with_a_ladder_is_empty(tmp_path):
    pending = pending_list(tmp_path, ("todo:fit:m5w4/tt", "missed: continuity"))
    assert stage.left_out("tt", {"m5w4": None, "m5eddy": None, "m4w16": None}, pending) == {}


@pytest.mark.parametrize("rows", [
    [],
    [("todo:fit:m5eddy/ss", "missed: fit_r 1.2")],
    [("todo:driver:m5eddy", "not built yet")],
    [("todo:fit:m5eddy", "missed: fit_r 1.2")],
])
def test_left_out_fails_without_a_row(tmp_path, rows):
    pending = pending_list(tmp_path, ("todo:ladder:m4w16/tt", "missed: ladder_r 1.1"), *rows)
    with pytest.raises(BenchError, match="m5eddy has no ladder at tt and no pending row todo:fit:m5eddy/tt"):
        stage.left_out("tt", {"m5w4": None}, pending)


# A signoff bench that stops

def signoff_at_tt(monkeypatch):
    monkeypatch.setattr(rl, "signoff_conditions", lambda: rl.corner_conditions("tt"))


def stopped(*args, **kwargs):
    raise ngspice.SimulationError("ngspice stopped: timestep too small")


def test_bench_fails_when_a_ladder_run_stops(monkeypatch, tmp_path, capsys):
    signoff_at_tt(monkeypatch)
    folders = []

    def fresh_wires(conditions, out, jobs):
        folders.append(out)
        stopped()

    monkeypatch.setattr(stage, "fresh_wires", fresh_wires)
    assert stage.bench(tmp_path, FIXTURES, tmp_path / "pending", CONFIG, 1) == 1
    out, err = capsys.readouterr()
    assert "full_excess =" not in out
    assert "timestep too small" in err

    # Each corner has a folder of its own, since signoff runs two side by side
    assert folders == [tmp_path / "bench" / "tt" / "wire"]


@pytest.mark.parametrize("text, message", [
    (None, "configuration missing"),
    ('[[corner]]\nname = "tt"\n', "no corner has a written Liberty"),
])
def test_bench_fails_without_a_liberty_in_its_configuration(monkeypatch, tmp_path, capsys, text, message):
    signoff_at_tt(monkeypatch)
    config = tmp_path / "signoff" / "jiskin.toml"
    if text is not None:
        config.parent.mkdir()
        config.write_text(text)
    monkeypatch.setattr(stage, "fresh_setting", stopped)
    assert stage.bench(tmp_path, FIXTURES, tmp_path / "pending", config, 1) == 1
    out, err = capsys.readouterr()
    assert "excess =" not in out
    assert message in err


def test_bench_fails_when_a_point_stops(monkeypatch, tmp_path, capsys):
    # Threads in place of processes, so that the stand-ins reach the workers
    signoff_at_tt(monkeypatch)
    wires = {name: Wire(name, "tt", ROUND_M5W4, M5W4_C) for name in stage.CASES}
    monkeypatch.setattr(stage, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(stage, "fresh_wires", lambda conditions, out, jobs: wires)
    monkeypatch.setattr(stage, "_build_job", lambda args: None)
    monkeypatch.setattr(stage.playback, "wire", lambda corner, netlists, folder: SimpleNamespace(receiver=RECEIVER))
    monkeypatch.setattr(stage, "write_model", lambda model, out: (out / "model.json", out / "model.sp"))
    monkeypatch.setattr(stage, "read_model", lambda path: inv_driver().model)
    monkeypatch.setattr(stage, "run_corner", stopped)
    assert stage.bench(tmp_path, FIXTURES, pending_list(tmp_path), CONFIG, 1) == 1
    out, err = capsys.readouterr()
    assert "full_excess =" not in out
    assert "timestep too small" in err


def test_shift_bench_fails_when_the_filament_run_stops(monkeypatch, tmp_path, capsys):
    signoff_at_tt(monkeypatch)
    monkeypatch.setattr(rl, "solve", stopped)
    assert stage.shift_bench(tmp_path, tmp_path / "pending", 1) == 1
    out, err = capsys.readouterr()
    assert "excess =" not in out
    assert "timestep too small" in err


def test_shift_bench_fails_when_a_study_point_stops(monkeypatch, tmp_path, capsys):
    signoff_at_tt(monkeypatch)
    monkeypatch.setattr(rl, "solve", lambda names, conditions, meshes, jobs: [None])
    monkeypatch.setattr(rl, "write_csv", lambda result, folder: None)
    monkeypatch.setattr(stage.fit, "fit_all", lambda *args: [SimpleNamespace(met=True, model=None,
                                                                             line=SimpleNamespace(name="m5w4"))])
    monkeypatch.setattr(stage.fit, "read_reference", lambda path: None)
    monkeypatch.setattr(stage.ladders, "judge", lambda *args: SimpleNamespace(met=True, ladder=ROUND_M5W4,
                                                                            per_metre=M5W4_C))
    monkeypatch.setattr(stage.study, "run_all", stopped)
    assert stage.shift_bench(tmp_path, pending_list(tmp_path), 1) == 1
    out, err = capsys.readouterr()
    assert "excess =" not in out
    assert "timestep too small" in err


@pytest.mark.parametrize("bench", ["bench", "shift_bench"])
def test_signoff_bench_fails_without_its_corner(monkeypatch, tmp_path, capsys, bench):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_RES", "typ")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    runs = {"bench": lambda: stage.bench(tmp_path, FIXTURES, tmp_path / "pending", CONFIG, 1),
            "shift_bench": lambda: stage.shift_bench(tmp_path, tmp_path / "pending", 1)}
    assert runs[bench]() == 1
    out, err = capsys.readouterr()
    assert "excess =" not in out
    assert "SIGNOFF_CORNER" in err


# Wire delay in ngspice against its Elmore value

def test_rc_wire_delay_in_ngspice_meets_elmore(tmp_path):
    # One pi section has the Elmore value of the line, R (C len / 2 + receiver): 19.53 ps for a rising
    # output and 19.52 ps for a falling one
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    found, _ = points.run_spice(wire, inv_driver(), 5e-3, 1, 10 * PS, tmp_path, kinds=("rc",))
    assert set(found) == {("rc", "fall"), ("rc", "rise")}
    for (_, edge), figures in found.items():
        elmore = ROUND_M5W4.r0 * 5e-3 * (M5W4_C * 5e-3 / 2.0 + RECEIVER[edge])
        assert figures.wire_delay == pytest.approx(elmore, rel=0.03, abs=0.0), edge
        assert figures.wire_delay != pytest.approx(2.0 * elmore, rel=0.03, abs=0.0)
        assert figures.far.delay > figures.out.delay > 0.0

    # inv_2's PMOS is the weaker, so the rising output is the later by over twice
    assert found[("rc", "rise")].out.delay > 2.0 * found[("rc", "fall")].out.delay


def test_receiver_drives_its_fixed_load_in_the_deck():
    # STA sets the same 5 fF on the output port, a load on the Liberty's index (design review finding 22)
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    text, probes, span = points.spice_deck(wire, inv_driver(), 5e-3, 2, 10 * PS, points.WIRES)
    loads = [line.split() for line in text.splitlines() if line.startswith("cload_")]
    assert sorted(words[0] for words in loads) == ["cload_full", "cload_rc"]
    for words in loads:
        assert words[1] == f"receiver_{words[0].removeprefix('cload_')}" and words[2] == "0"
        assert float(words[3]) == pytest.approx(5e-15, rel=1e-6, abs=0.0)
    assert sum(line.startswith("xreceiver_") for line in text.splitlines()) == 2


@pytest.mark.parametrize("driver, line_edges", [(inv_driver(), ("fall", "rise")), (clkbuf_driver(), ("rise", "fall"))])
def test_deck_probes_the_receiver_output_with_the_line_edges_turned(driver, line_edges):
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    text, probes, span = points.spice_deck(wire, driver, 5e-3, 2, 10 * PS, points.WIRES)
    by_name = {probe.name: probe for probe in probes}
    assert set(by_name) == {f"{end}_{kind}" for end in ("out", "far", "end") for kind in points.WIRES}

    # inv_2 turns the line's edges, and the second edge is looked for from the span on
    turned = {"rise": "fall", "fall": "rise"}
    half = points.input_half()
    for kind in points.WIRES:
        line_probe, end_probe = by_name[f"far_{kind}"], by_name[f"end_{kind}"]
        assert end_probe.node == f"receiver_{kind}"
        assert tuple(edge.sense for edge in line_probe.edges) == line_edges
        assert end_probe.edges == (mna.Edge(turned[line_edges[0]], 0.0, half),
                                   mna.Edge(turned[line_edges[1]], span, span + half))
        assert (end_probe.low, end_probe.high) == (0.0, 1.8)
        for number in (1, 2):
            assert f"meas tran end_{kind}_level{number} find v(receiver_{kind}) " in text
        assert f"meas tran end_{kind}_2_delay trig at={mna.text_number(span + half)} targ v(receiver_{kind})" in text


# Step rule of a run

def stepped_solver(monkeypatch, slews):
    """run_solver on made-up runs whose edges have the given slews in turn, recording each plan."""
    plans = []
    netlist = SimpleNamespace(title="made-up point")
    monkeypatch.setattr(points, "solver_netlist", lambda *args: netlist)
    monkeypatch.setattr(points, "edge_span", lambda *args: 10e-9)
    monkeypatch.setattr(points, "settled_at_end", lambda *args: None)
    monkeypatch.setattr(points.mna, "transient", lambda netlist, stop, plan: plans.append(plan) or len(plans))
    monkeypatch.setattr(points.mna, "measure", lambda netlist, run: {
        (f"{end}_full", 1): Timing(1e-9, slews[run - 1]) for end in ("out", "far")})
    return plans


@pytest.mark.parametrize("share, runs", [(1.0, 1), (1.0 + 1e-6, 2)])
def test_solver_runs_once_more_only_when_its_edges_ask_for_a_finer_step(monkeypatch, share, runs):
    plans = stepped_solver(monkeypatch, [400 * PS, 400 * PS])
    found, largest = points.run_solver(None, inv_driver(), 5e-3, 1, "fall", ("full",), guess=share * 400 * PS)
    assert len(plans) == runs
    wanted = share * 400 * PS / points.SOLVER_STEPS if runs == 1 else 0.5 * 400 * PS / points.SOLVER_STEPS
    assert largest == pytest.approx(wanted, rel=1e-12, abs=0.0)
    assert plans[-1][1] == (points.START + points.RAMP, largest)
    assert plans[-1][0] == (0.0, points.RAMP / points.SOLVER_STEPS)


def test_halved_solver_plan_halves_both_pieces(monkeypatch):
    plans = stepped_solver(monkeypatch, [400 * PS])
    points.run_solver(None, inv_driver(), 5e-3, 1, "fall", ("full",), scale=0.5, guess=400 * PS)
    assert plans == [[(0.0, 0.5 * points.RAMP / points.SOLVER_STEPS),
                      (points.START + points.RAMP, 0.5 * 400 * PS / points.SOLVER_STEPS)]]


def test_solver_whose_edges_keep_asking_for_a_finer_step_fails(monkeypatch):
    stepped_solver(monkeypatch, [300 * PS, 100 * PS])
    with pytest.raises(BenchError, match="still breaks the step rule"):
        points.run_solver(None, inv_driver(), 5e-3, 1, "fall", ("full",), guess=400 * PS)


def stepped_spice(monkeypatch, slews, tmp_path, ends=None):
    """run_spice on made-up ngspice output whose line edges have the given slews in turn, recording each step;
    ends sets levels of the receiver's output."""
    steps = []
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)

    def run(text, folder, name):
        steps.append(float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[1]))
        return str(len(steps))

    def figures(title, probes, output):
        # The receiver's output edge is far faster than the line's, and the step rule passes over it
        slew = slews[int(output) - 1]
        return {(probe.name, number): Timing(1e-9, END.slew if probe.name.startswith("end_") else slew)
                for probe in probes for number in (1, 2)}

    def levels(title, output):
        # Output falls first on inv_2, then rises, and the receiver turns each edge
        found = {f"{end}_rc_level{number}": level for end in ("out", "far") for number, level in ((1, 0.0), (2, 1.8))}
        found.update({f"end_rc_level{number}": level for number, level in ((1, 1.8), (2, 0.0))})
        return found | (ends or {})

    monkeypatch.setattr(points.ngspice, "run", run)
    monkeypatch.setattr(points.mna, "probe_figures", figures)
    monkeypatch.setattr(points.mna, "measured_values", levels)
    return wire, steps


@pytest.mark.parametrize("share, runs", [(1.0, 1), (1.0 + 1e-6, 2)])
def test_ngspice_runs_once_more_only_when_its_edges_ask_for_a_finer_step(monkeypatch, tmp_path, share, runs):
    wire, steps = stepped_spice(monkeypatch, [500 * PS, 500 * PS], tmp_path)
    found, step = points.run_spice(wire, inv_driver(), 5e-3, 1, share * points.SPICE_SHARE * 500 * PS, tmp_path,
                                   kinds=("rc",))
    assert len(steps) == runs
    wanted = share * points.SPICE_SHARE * 500 * PS if runs == 1 else 0.5 * points.SPICE_SHARE * 500 * PS
    assert step == pytest.approx(wanted, rel=1e-6, abs=0.0)
    assert steps[-1] == pytest.approx(wanted, rel=1e-6, abs=0.0)
    assert found[("rc", "fall")].end == Timing(1e-9, END.slew)
    assert found[("rc", "rise")].end == Timing(1e-9, END.slew)


@pytest.mark.parametrize("number, level, settled", [
    # The line falls first, so the receiver's output settles high, then low
    (1, 1.8 - 0.0179, True),
    (1, 1.8 - 0.0181, False),
    (1, 0.0, False),
    (2, 0.0179, True),
    (2, 0.0181, False),
    (2, 1.8, False),
])
def test_ngspice_receiver_output_settles_at_the_rail_of_its_own_edge(monkeypatch, tmp_path, number, level, settled):
    wire, _ = stepped_spice(monkeypatch, [500 * PS], tmp_path, ends={f"end_rc_level{number}": level})
    rail = 1.8 if number == 1 else 0.0
    message = f"receiver_rc is at {re.escape(repr(level))} V after edge {number}, not settled at {rail:g} V"
    with contextlib.nullcontext() if settled else pytest.raises(ngspice.SimulationError, match=message):
        points.run_spice(wire, inv_driver(), 5e-3, 1, points.SPICE_SHARE * 500 * PS, tmp_path, kinds=("rc",))


def test_ngspice_without_the_receiver_output_level_fails(monkeypatch, tmp_path):
    wire, _ = stepped_spice(monkeypatch, [500 * PS], tmp_path, ends={"end_rc_level2": None})
    with pytest.raises(ngspice.SimulationError, match="receiver_rc is at None V after edge 2"):
        points.run_spice(wire, inv_driver(), 5e-3, 1, points.SPICE_SHARE * 500 * PS, tmp_path, kinds=("rc",))


def test_ngspice_whose_edges_keep_asking_for_a_finer_step_fails(monkeypatch, tmp_path):
    wire, _ = stepped_spice(monkeypatch, [300 * PS, 100 * PS], tmp_path)
    with pytest.raises(ngspice.SimulationError, match="still breaks the step rule"):
        points.run_spice(wire, inv_driver(), 5e-3, 1, points.SPICE_SHARE * 500 * PS, tmp_path, kinds=("rc",))


def test_halved_point_halves_the_steps_that_its_base_took(monkeypatch, tmp_path):
    calls = {"solver": [], "spice": []}
    figures = Figures(FULL, OUT)

    def solver(wire, driver, length, sections, edge, kinds, scale=1.0, guess=None):
        calls["solver"].append((edge, scale, guess))
        return {kind: figures for kind in kinds}, 20 * PS

    def spice(wire, driver, length, sections, step, folder, kinds=WIRES):
        calls["spice"].append((sections, step))
        return {(kind, edge): figures for kind in kinds for edge in ("fall", "rise")}, step

    monkeypatch.setattr(points, "run_solver", solver)
    monkeypatch.setattr(points, "run_spice", spice)
    base = point_result()
    base.solver_steps = {"fall": 8 * PS, "rise": 24 * PS}
    base.spice_step = 6 * PS
    halved = points.run_point(Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), inv_driver(), 5e-3, tmp_path, base)
    assert calls["solver"] == [("fall", 0.5, 8 * PS * points.SOLVER_STEPS), ("rise", 0.5, 24 * PS * points.SOLVER_STEPS)]
    assert calls["spice"] == [(base.sections.count, 3 * PS)]
    assert halved.sections == base.sections


def test_study_points_pass_over_a_case_only_with_its_pending_row(monkeypatch, tmp_path):
    monkeypatch.setattr(stage.study, "run_all", lambda *args: [])
    wires = {"m4w16": Wire("m4w16", "ff", ROUND_M5W4, M5W4_C)}
    listed = tmp_path / "pending"
    listed.write_text("todo:fit:m5w4/ff   missed: continuity 2.84%\n")
    assert stage.shift_corner(wires, "ff", tmp_path, listed) == ([], {"m5w4": "todo:fit:m5w4/ff"})
    listed.write_text("todo:fit:m5w4/tt   missed: continuity 2.84%\n")
    with pytest.raises(BenchError, match="m5w4 has no ladder at ff"):
        stage.shift_corner(wires, "ff", tmp_path, listed)


def test_study_points_take_the_first_line_case_and_pass_over_no_other(monkeypatch, tmp_path):
    monkeypatch.setattr(stage.study, "run_all", lambda case, *args: [case])
    wires = {name: Wire(name, "tt", ROUND_M5W4, M5W4_C) for name in ("m5w4", "m4w16")}
    listed = tmp_path / "pending"
    listed.write_text("")
    assert stage.shift_corner(wires, "tt", tmp_path, listed) == (["m5w4"], {})
