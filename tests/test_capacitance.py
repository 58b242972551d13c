import pytest

from jiskin.char import capacitance
from jiskin.char.capacitance import PinCapacitance
from jiskin.char.cells import cell
from jiskin.char.ngspice import SimulationError


def output(rise=-8.4e-15, fall=8.4e-15, high=1.8, levels=None, capacitances=None):
    count = capacitance.BIAS_STEPS + 1
    levels = levels if levels is not None else [1.8 * index / (count - 1) for index in range(count)]
    capacitances = capacitances if capacitances is not None else [4.7e-15] * count
    lines = [f"@charge rise={rise} fall={fall} high={high}"]
    for index, (level, value) in enumerate(zip(levels, capacitances)):
        lines.append(f"@level {index} volts={level}")
        lines.append(f"@bias {index} capacitance={value}")
    return "\n".join(lines)


def test_collect_by_hand(tt):
    measured = capacitance.collect(output(), "A", tt, "test output")
    assert measured.rise == pytest.approx(8.4e-15 / 1.8)
    assert measured.fall == pytest.approx(8.4e-15 / 1.8)
    assert measured.ac == pytest.approx(4.7e-15)


def test_missing_bias_point_fails(tt):
    text = "\n".join(line for line in output().splitlines() if not line.startswith("@bias 5 "))
    with pytest.raises(SimulationError, match="bias points missing"):
        capacitance.collect(text, "A", tt, "test output")


def test_pin_short_of_the_rail_fails(tt):
    with pytest.raises(SimulationError, match="reached"):
        capacitance.collect(output(high=1.7), "A", tt, "test output")


def test_wrong_sign_of_charge_fails(tt):
    with pytest.raises(SimulationError, match="not positive"):
        capacitance.collect(output(rise=8.4e-15), "A", tt, "test output")


def test_levels_out_of_order_fail(tt):
    levels = [1.8 * index / capacitance.BIAS_STEPS for index in range(capacitance.BIAS_STEPS + 1)]
    levels[3], levels[4] = levels[4], levels[3]
    with pytest.raises(SimulationError, match="do not rise"):
        capacitance.collect(output(levels=levels), "A", tt, "test output")


@pytest.mark.parametrize("mean, ac", [(2.0, 1.0), (1.0, 2.0), (1.051, 1.0), (0.949, 1.0)])
def test_measurements_apart_fail(mean, ac):
    with pytest.raises(ValueError, match="apart"):
        capacitance.check(PinCapacitance("A", mean, mean, ac), "demo")


@pytest.mark.parametrize("mean, ac", [(1.049, 1.0), (0.951, 1.0)])
def test_measurements_within_bound_pass(mean, ac):
    capacitance.check(PinCapacitance("A", mean, mean, ac), "demo")


def test_inv_2_charge_against_ac(tt, tt_models, inv_netlist, tmp_path):
    measured = capacitance.characterise(cell("inv_2"), "A", tt, inv_netlist, tt_models, tmp_path)
    assert measured.mismatch < capacitance.AGREEMENT
    # The gate area of inv_2 (two 0.65 um and two 1 um fingers of 0.15 um) gives a few fF.
    assert 2e-15 < measured.mean < 8e-15
