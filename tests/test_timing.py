from dataclasses import replace

import pytest

from jiskin.char import timing
from jiskin.char.cells import cell
from jiskin.char.ngspice import SimulationError

INV = cell("inv_2")
FIELDS = dict(delay_rise=3e-11, slew_rise=4e-11, level_rise=1.8, charge_rise=-1e-14,
              delay_fall=2e-11, slew_fall=3e-11, level_fall=0.0, charge_fall=-1e-15)


def line(row, column, **changes):
    values = dict(FIELDS, **changes)
    return f"@point {row} {column} " + " ".join(f"{name}={values[name]}" for name in timing.FIELDS)


def collect(text, tt, slews=(1e-10,), loads=(1e-14,)):
    return timing.collect(text, INV, INV.arcs[0], tt, list(slews), list(loads), "test output")


def test_schedule_by_hand():
    times = timing.schedule(60e-12, 1e-12, 1000.0)
    assert times["ramp"] == pytest.approx(100e-12)
    hold = 100e-12 + 8 * 1000.0 * (1e-12 + timing.OWN_CAPACITANCE) + 0.5e-9
    assert times["t_fall"] == pytest.approx(timing.START + 100e-12 + hold)
    assert times["stop"] == pytest.approx(times["t_fall"] + 100e-12 + hold)
    assert times["end"] < times["stop"]


def test_output_edges_of_senses():
    assert INV.arcs[0].output_edge("rise") == "fall"
    assert cell("clkbuf_4").arcs[0].output_edge("rise") == "rise"


def test_tables_keep_rows_by_slew_and_columns_by_load(tt):
    text = "\n".join(line(row, column, delay_rise=(row * 10 + column) * 1e-12)
                     for row in range(2) for column in range(3))
    tables = collect(text, tt, slews=(1e-10, 2e-10), loads=(1e-15, 2e-15, 3e-15))
    assert tables.delay["rise"][1, 2] == pytest.approx(12e-12)
    assert tables.delay["rise"][0, 1] == pytest.approx(1e-12)


def test_missing_point_fails(tt):
    with pytest.raises(SimulationError, match="no result"):
        collect(line(0, 0), tt, slews=(1e-10, 2e-10))


def test_point_outside_grid_fails(tt):
    with pytest.raises(SimulationError, match="outside the grid"):
        collect(line(0, 0) + "\n" + line(0, 1), tt)


def test_unsettled_output_fails(tt):
    with pytest.raises(SimulationError, match="not settled"):
        collect(line(0, 0, level_rise=1.75), tt)


def test_settled_within_one_percent_passes(tt):
    collect(line(0, 0, level_rise=1.8 - 0.0179, level_fall=0.0179), tt)


def test_just_past_settling_bound_fails(tt):
    with pytest.raises(SimulationError, match="not settled"):
        collect(line(0, 0, level_fall=0.0181), tt)


def test_negative_slew_fails(tt):
    with pytest.raises(SimulationError, match="not positive"):
        collect(line(0, 0, slew_fall=-1e-12), tt)


@pytest.mark.parametrize("values", [[2e-10, 1e-10], [1e-10, 1e-10], [0.0, 1e-10], []])
def test_index_must_increase(values, tt, tt_models, inv_netlist, tmp_path):
    with pytest.raises(ValueError, match="index"):
        timing.characterise(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path, values, [1e-14])


def test_inv_2_point_in_ngspice(tt, tt_models, inv_netlist, tmp_path):
    tables = timing.characterise(INV, INV.arcs[0], tt, inv_netlist, tt_models, tmp_path, [1e-10], [1e-14])
    # An output edge into 10 fF takes some tens of ps; the rising edge through the hvt PMOS is slower.
    assert 10e-12 < tables.delay["fall"][0, 0] < tables.delay["rise"][0, 0] < 200e-12
    assert 10e-12 < tables.slew["fall"][0, 0] < tables.slew["rise"][0, 0] < 200e-12


def test_window_that_ends_before_the_edge_fails(tt, tt_models, inv_netlist, tmp_path):
    # A window sized for 1 ohm ends long before inv_2 has charged 1.5 pF through its PMOS.
    hurried = replace(INV, window_ohms=1.0)
    with pytest.raises(SimulationError):
        timing.characterise(hurried, hurried.arcs[0], tt, inv_netlist, tt_models, tmp_path, [1e-10], [1.5e-12])
