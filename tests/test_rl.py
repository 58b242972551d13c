import re

import numpy as np
import pytest

from jiskin.wire import rl, xsection
from jiskin.wire.filament import Sweep, frequencies
from jiskin.wire.hand import Figure

SIGNOFF = {"SIGNOFF_CORNER": "ss", "SIGNOFF_RES": "high", "SIGNOFF_TEMP": "100"}


def test_signoff_conditions_read_the_corner():
    assert rl.signoff_conditions(SIGNOFF) == rl.Conditions("ss", "high", 100.0)


@pytest.mark.parametrize("key", sorted(SIGNOFF))
def test_signoff_conditions_fail_without_a_key(key):
    environment = {k: v for k, v in SIGNOFF.items() if k != key}
    with pytest.raises(rl.RunError, match=key):
        rl.signoff_conditions(environment)


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_RES", "nom", "expected one of"),
    ("SIGNOFF_TEMP", "hot", "not a number"),
    ("SIGNOFF_TEMP", "nan", "not a number"),
])
def test_signoff_conditions_fail_on_garbled_values(key, value, message):
    with pytest.raises(rl.RunError, match=message):
        rl.signoff_conditions({**SIGNOFF, key: value})


def test_corner_conditions_map_the_kit_corners():
    assert rl.corner_conditions("tt") == rl.Conditions("tt", "typ", 25.0)
    assert rl.corner_conditions("ff") == rl.Conditions("ff", "low", -40.0)
    with pytest.raises(rl.RunError, match="unknown corner"):
        rl.corner_conditions("nokit")


@pytest.mark.parametrize("r_halved, l_halved, expected", [
    (1.004, 1.001, 0.4),
    (1.001, 0.996, 0.4),
])
def test_mesh_change_takes_the_larger_of_r_and_l(r_halved, l_halved, expected):
    point = rl.MeshPoint(1e9, 1.0, 1.0, r_halved, l_halved)
    assert point.change_pct == pytest.approx(expected, rel=1e-9)


def sweep(resistance, inductance):
    grid = np.array([1e7, 1e9, 1e10])
    return Sweep(grid, np.array(resistance, dtype=float), np.array(inductance, dtype=float), 10)


def result(mesh=None, bare=None):
    line = xsection.case("m5eddy")
    conditions = rl.Conditions("tt", "typ", 25.0)
    return rl.CaseResult(line, conditions, sweep([1.0, 2.0, 3.0], [4.0, 3.0, 2.0]), bare=bare, mesh=mesh)


@pytest.mark.parametrize("bare, expected", [
    (sweep([1.0, 2.1, 3.0], [4.0, 3.0, 2.0]), (100 * (2.0 / 2.1 - 1) * -1, 1e9)),
    (sweep([1.05, 2.0, 3.0], [4.0, 3.0, 2.0]), (100 * (1 - 1.0 / 1.05), 1e7)),
])
def test_eddy_share_picks_the_largest_move(bare, expected):
    moved_r, at_r, moved_l, _ = result(bare=bare).eddy_share_pct()
    assert (moved_r, at_r) == pytest.approx(expected, rel=1e-9)
    assert moved_l == 0.0


def test_eddy_share_needs_the_run_without_the_floating_layer():
    with pytest.raises(rl.RunError, match="floating"):
        result().eddy_share_pct()


@pytest.mark.parametrize("changes", [(0.1, 0.3), (0.3, 0.1)])
def test_bench_prints_the_worst_halving_change(changes, monkeypatch):
    points = [rl.MeshPoint(f, 1.0, 1.0, 1.0 + change / 100, 1.0) for f, change in zip((1e9, 2e10), changes)]
    monkeypatch.setattr(rl.hand, "figures", lambda *args: [])
    text = rl.bench_text([result(mesh=points)], stack=None)
    assert "mesh_change_pct = 0.3000" in text.splitlines()


def test_bench_prints_a_figure_without_hand_value_as_nan(monkeypatch):
    missing = Figure("r_hf_error_pct", float("nan"), 1.0, float("nan"), 39.8e9, "skin depth too large")
    monkeypatch.setattr(rl.hand, "figures", lambda *args: [missing])
    lines = rl.bench_text([result()], stack=None).splitlines()
    assert lines[-1] == "r_hf_error_pct = nan"
    assert "skin depth too large" in lines[-2]


def test_csv_marks_even_points_fit_and_odd_points_unseen(tmp_path):
    grid = frequencies()
    line = xsection.case("m5w4")
    case_result = rl.CaseResult(line, rl.Conditions("tt", "typ", 25.0),
                                Sweep(grid, np.full(len(grid), 8.0), np.full(len(grid), 4e-7), 10))
    rows = rl.write_csv(case_result, tmp_path).read_text().splitlines()
    assert rows[0] == "f_hz,r_ohm_per_m,l_h_per_m,role"
    assert len(rows) == 146
    assert rows[1].endswith(",fit") and rows[2].endswith(",unseen") and rows[-1].endswith(",fit")
    assert float(rows[-1].split(",")[0]) < 40e9


HALVING = re.compile(r"  halved mesh \((\S+) and (\S+) filaments\) at (\S+) points, "
                     r"largest change (\S+)% at (\S+) (\S+):$")
HALVING_POINT = re.compile(r"    +(\S+) (\S+)  R (\S+) and (\S+) ohm/mm, L (\S+) and (\S+) nH/mm, change (\S+)%$")


def test_report_halving_line_gives_the_worst_point(wire_stack, monkeypatch):
    points = [rl.MeshPoint(f, 8.3e3 * scale, 4.1e-7, 8.3e3 * scale * (1.0 + change / 100), 4.1e-7)
              for f, scale, change in ((1e7, 1.0, 0.02), (2.2647e9, 1.3, 0.217), (20e9, 2.6, 0.105),
                                       (frequencies()[-1], 3.4, 0.061))]
    case_result = result(mesh=points)
    case_result.mesh_filaments = 919
    monkeypatch.setattr(rl.hand, "figures", lambda *args: [])
    lines = rl.report([case_result], wire_stack).splitlines()

    # summary line
    found = [HALVING.match(line) for line in lines if "halved mesh" in line]
    assert len(found) == 1 and found[0], lines
    filaments, halved, count, change, at, unit = found[0].groups()
    assert (int(filaments), int(halved), int(count)) == (919, 4 * 919, 4)
    assert float(change) == pytest.approx(0.217, abs=5e-4)
    assert unit == "GHz"
    assert float(at) == pytest.approx(2.2647, abs=5e-4), f"worst change printed at {at} {unit}"

    # one line per point
    start = lines.index(found[0].string) + 1
    rows = [HALVING_POINT.match(line) for line in lines[start:start + len(points)]]
    assert all(rows), lines
    for row, point in zip(rows, points):
        at, unit, r, r_halved, l, l_halved, change = row.groups()
        assert unit == "GHz"
        assert float(at) == pytest.approx(point.frequency / 1e9, abs=5e-4)
        assert float(r) == pytest.approx(point.resistance / 1e3, abs=5e-5)
        assert float(r_halved) == pytest.approx(point.resistance_halved / 1e3, abs=5e-5)
        assert float(l) == pytest.approx(point.inductance * 1e6, abs=5e-6)
        assert float(l_halved) == pytest.approx(point.inductance_halved * 1e6, abs=5e-6)
        assert float(change) == pytest.approx(point.change_pct, abs=5e-4)
