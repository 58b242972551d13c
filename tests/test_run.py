import os

import pytest

from jiskin.char import index, run
from jiskin.char.cells import CellMiss, cell
from jiskin.char.timing import Measured, Movement, Point
from jiskin.common import pool
from jiskin.common.ngspice import SimulationError


def test_chunks_deal_points_in_turn():
    assert run.chunks(list(range(7)), 3) == [[0, 3, 6], [1, 4], [2, 5]]


def test_chunks_never_leave_an_empty_part():
    assert run.chunks([1, 2], 4) == [[1], [2]]


def test_workers_follow_the_cpu_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert pool.workers() == 2

SLEWS = [1e-10, 2e-10]
LOADS = [1e-13, 2e-13]


def work_of(name, falling=False):
    chosen = cell(name)
    work = run.ArcWork(chosen, chosen.arcs[0], None, None)
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            delay = (100 + 10 * row + (-1 if falling and column else 1) * 50 * column) * 1e-12
            # The supply charge of the rising output is C V at 1.8 V, so the energy check holds
            charge = -load * 1.8
            work.results[Point(slew, load)] = Measured({"rise": delay, "fall": delay}, {"rise": delay, "fall": delay},
                                                       {"rise": charge, "fall": charge}, 1e-12)
    return work


def test_judge_passes_a_clean_arc(tt):
    tables, missed, energy = run.judge([work_of("inv_2")], SLEWS, LOADS, 1, tt)
    assert missed == {}
    assert tables[("sky130_fd_sc_hd__inv_2", "A_Y")].delay["rise"][1, 1] == pytest.approx(160e-12)
    assert energy[("sky130_fd_sc_hd__inv_2", "A_Y")] == pytest.approx(0.0)


@pytest.mark.parametrize("names", [("inv_2", "clkbuf_4"), ("clkbuf_4", "inv_2")])
def test_judge_leaves_out_only_the_cell_whose_row_falls(tt, names):
    arcs = [work_of(names[0], falling=True), work_of(names[1])]
    _, missed, _ = run.judge(arcs, SLEWS, LOADS, 1, tt)
    assert list(missed) == [f"sky130_fd_sc_hd__{names[0]}"]
    assert "fall with load" in missed[f"sky130_fd_sc_hd__{names[0]}"][0]


def test_judge_leaves_out_a_cell_with_a_midpoint_miss(tt):
    work = work_of("inv_2")
    work.errors = [index.Error("cell_fall", 0, 0, Point(1.5e-10, 1.5e-13), 100e-12, 103e-12)]
    _, missed, _ = run.judge([work], SLEWS, LOADS, 3, tt)
    assert "1 midpoint errors over half the bound after 3 rounds" in missed["sky130_fd_sc_hd__inv_2"][0]


def test_judge_leaves_out_a_cell_that_moves_at_the_halved_step(tt):
    work = work_of("inv_2")
    work.moved = [Movement(Point(1e-10, 1e-13), "cell_rise", 100e-12, 101e-12)]
    _, missed, _ = run.judge([work], SLEWS, LOADS, 1, tt)
    assert "not converged" in missed["sky130_fd_sc_hd__inv_2"][0]


class Done:
    def __init__(self, outcome):
        self.outcome = outcome

    def result(self):
        if isinstance(self.outcome, Exception):
            raise self.outcome
        return self.outcome


def test_settle_keeps_a_miss_and_raises_a_failed_run():
    miss = CellMiss("demo pin A: rise 3% apart")
    assert run.settle(Done(miss)) is miss
    assert run.settle(Done(4.2)) == 4.2
    with pytest.raises(SimulationError):
        run.settle(Done(SimulationError("ngspice exited 1")))


@pytest.mark.parametrize("first, second", [(103e-12, 105e-12), (105e-12, 103e-12)])
def test_judge_names_the_worst_midpoint_in_either_order(tt, first, second):
    work = work_of("inv_2")
    work.errors = [
        index.Error("cell_fall", 0, 0, Point(1.5e-10, 1.5e-13), 100e-12, first),
        index.Error("cell_rise", 0, 0, Point(1.5e-10, 1.5e-13), 100e-12, second),
    ]
    _, missed, _ = run.judge([work], SLEWS, LOADS, 3, tt)
    worst = "cell_fall" if first > second else "cell_rise"
    assert f"worst {worst} at slew 0.15 ns" in missed["sky130_fd_sc_hd__inv_2"][0]


@pytest.mark.parametrize("order", [0, 1])
def test_whole_grid_report_names_the_worst_move_in_either_order(tt, tmp_path, order):
    work = work_of("inv_2")
    small = Movement(Point(1e-10, 1e-13), "cell_rise", 100.1e-12, 100e-12)
    large = Movement(Point(2e-10, 2e-13), "cell_fall", 100.4e-12, 100e-12)
    work.moved = [small, large] if order == 0 else [large, small]
    path = tmp_path / "char_tt.txt"
    run.write_report(path, tt, [], [work], {}, {}, SLEWS, LOADS, 1, True, 1.0)
    lines = [line for line in path.read_text().splitlines() if " points, worst " in line]
    # 0.4 ps off 100 ps is 0.8 of the 0.5 ps bound
    assert lines == ["sky130_fd_sc_hd__inv_2       A_Y    2 points, worst cell_fall at slew 0.2 ns, "
                     "load 0.2 pF: 100.400 against 100.000 ps (0.80 of bound)"]
