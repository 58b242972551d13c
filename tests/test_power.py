import numpy as np
import pytest

from jiskin.char import power
from jiskin.char.cells import cell
from jiskin.char.timing import ArcTables
from jiskin.common.ngspice import SimulationError

INV = cell("inv_2")


def test_states_and_conditions():
    assert [power.condition(state) for state in power.states(INV)] == ["!A", "A"]


def leakage_output(op=(-2e-12, -3e-12), check=(-2e-12, -3e-12)):
    lines = [f"@op {index} current={value}" for index, value in enumerate(op)]
    lines += [f"@check {index} current={value}" for index, value in enumerate(check)]
    return "\n".join(lines)


def test_leakage_by_hand(tt):
    leakage = power.collect_leakage(leakage_output(), INV, tt, "test output")
    assert leakage.by_state == {"!A": pytest.approx(3.6e-12), "A": pytest.approx(5.4e-12)}
    assert leakage.mean == pytest.approx(4.5e-12)


def test_missing_state_fails(tt):
    with pytest.raises(SimulationError, match="state A"):
        power.collect_leakage("@op 0 current=-1e-12\n@check 0 current=-1e-12", INV, tt, "test output")


def test_leakage_of_wrong_sign_fails(tt):
    with pytest.raises(SimulationError, match="not positive"):
        power.collect_leakage(leakage_output(op=(2e-12, -3e-12)), INV, tt, "test output")


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0), (1.0, 1.051), (1.0, 0.949)])
def test_leakage_apart_fails(first, second):
    with pytest.raises(ValueError, match="apart"):
        power.check_leakage(power.Leakage({"A": first}, {"A": second}), "demo")


@pytest.mark.parametrize("second", [1.049, 0.951])
def test_leakage_within_bound_passes(second):
    power.check_leakage(power.Leakage({"A": 1.0}, {"A": second}), "demo")


def test_inv_2_leakage_in_ngspice(tt, tt_models, inv_netlist, tmp_path):
    leakage = power.characterise_leakage(INV, tt, inv_netlist, tt_models, tmp_path)
    # With A high the PMOS is off and leaks through the hvt device; both states stay well under 1 nW.
    assert 0.0 < leakage.by_state["!A"] < leakage.by_state["A"] < 1e-9


def arc_tables(loads, rise_charge):
    charge = np.array([rise_charge])
    return ArcTables(INV.name, INV.arcs[0], np.array([1e-11]), np.array(loads),
                     delay={}, slew={}, charge={"rise": charge, "fall": -charge * 0.01})


@pytest.mark.parametrize("loads", [[1e-15, 1.5e-12], [1.5e-12, 1e-15]])
def test_energy_check_takes_the_largest_load(tt, loads):
    # Rising output into 1.5 pF at 1.8 V draws C V from the supply; the small load draws far less.
    charge = [-np.float64(load) * 1.8 * 1.01 for load in loads]
    assert power.check_energy(arc_tables(loads, charge), tt) == pytest.approx(0.01)


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.051, 0.949])
def test_energy_apart_fails(tt, factor):
    with pytest.raises(ValueError, match="apart"):
        power.check_energy(arc_tables([1e-15, 1.5e-12], [-1e-15 * 1.8, -1.5e-12 * 1.8 * factor]), tt)


def test_internal_energy_subtracts_the_load_on_the_rising_edge_only(tt):
    tables = arc_tables([1e-15, 1e-12], [-2e-15 * 1.8, -1.1e-12 * 1.8])
    energy = power.internal_energy(tables, tt)
    assert energy["rise"][0, 1] == pytest.approx(0.1e-12 * 1.8**2)
    assert energy["rise"][0, 0] == pytest.approx(1e-15 * 1.8**2)
    assert energy["fall"][0, 1] == pytest.approx(-0.011e-12 * 1.8**2)


def test_leakage_check_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="apart"):
        power.check_leakage(power.Leakage({"A": 1.0}, {"A": float("nan")}), "demo")


def test_energy_that_is_not_a_number_fails(tt):
    with pytest.raises(ValueError, match="apart"):
        power.check_energy(arc_tables([1e-15, 1.5e-12], [-1e-15 * 1.8, float("nan")]), tt)
