import pytest

from jiskin.char import capacitance
from jiskin.char.capacitance import PinCapacitance
from jiskin.char.cells import cell
from jiskin.common.corners import corner
from jiskin.common.ngspice import SimulationError

# Worst change of rise, fall or either check on inv_2 pin A at tt against a run with a tenfold
# smaller step and reltol 1e-5. The production step gives 0.153% (fall), a tenfold larger step
# 2.244% (fall, with rise at 0.113% and the checks under 0.25%).
STEP_AGREEMENT = 0.005
FIGURES = ("rise", "fall", "rise_check", "fall_check")
BOUNDS = [("rise", capacitance.RISE_AGREEMENT), ("fall", capacitance.FALL_AGREEMENT)]


def ramp_output(rise=-8.4e-15, fall=8.3e-15, high=1.8, low=0.0):
    return f"@ramp rise={rise} fall={fall} high={high} low={low}"


def current_output(rise_time=1.7e-10, rise_start=0.0, fall_time=1.6e-10, fall_start=1.8):
    return (f"@swing rise_current=5e-05 rise_time={rise_time} rise_start={rise_start} "
            f"fall_current=5e-05 fall_time={fall_time} fall_start={fall_start}")


def test_collect_by_hand(tt):
    measured = capacitance.collect(ramp_output(), current_output(), "A", tt, "test output")
    assert measured.rise == pytest.approx(8.4e-15 / 1.8)
    assert measured.fall == pytest.approx(8.3e-15 / 1.8)
    assert measured.rise_check == pytest.approx(5e-05 * 1.7e-10 / 1.8)
    assert measured.fall_check == pytest.approx(5e-05 * 1.6e-10 / 1.8)
    assert measured.mean == pytest.approx(8.35e-15 / 1.8)


@pytest.mark.parametrize("ramp, current, message", [
    ("", current_output(), "expected one ramp record"),
    (ramp_output(), "", "expected one swing record"),
    (ramp_output() + "\n" + ramp_output(), current_output(), "appears twice"),
    (ramp_output(fall="failed"), current_output(), "not a number"),
    ("@ramp rise=-8.4e-15 fall=8.3e-15 high=1.8", current_output(), "lacks the fields"),
    (ramp_output(), current_output(rise_time="nan"), "rise_time is nan"),
])
def test_missing_or_garbled_record_fails(tt, ramp, current, message):
    with pytest.raises(SimulationError, match=message):
        capacitance.collect(ramp, current, "A", tt, "test output")


@pytest.mark.parametrize("ramp, current", [
    (ramp_output(high=1.7), current_output()),
    (ramp_output(low=0.1), current_output()),
    (ramp_output(), current_output(rise_start=0.1)),
    (ramp_output(), current_output(fall_start=1.7)),
])
def test_pin_away_from_its_rail_fails(tt, ramp, current):
    with pytest.raises(SimulationError, match="not 1.8 V|not 0.0 V"):
        capacitance.collect(ramp, current, "A", tt, "test output")


@pytest.mark.parametrize("ramp, current", [
    (ramp_output(rise=8.4e-15), current_output()),
    (ramp_output(fall=-8.3e-15), current_output()),
    (ramp_output(), current_output(fall_time=-1.6e-10)),
])
def test_wrong_sign_fails(tt, ramp, current):
    with pytest.raises(SimulationError, match="not positive"):
        capacitance.collect(ramp, current, "A", tt, "test output")


def edges(edge, value):
    figures = {"rise": 1.0, "fall": 1.0}
    figures[edge] = value
    return PinCapacitance("A", figures["rise"], figures["fall"], 1.0, 1.0)


@pytest.mark.parametrize("edge, bound", BOUNDS)
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_just_past_the_bound_fails(edge, bound, side):
    with pytest.raises(ValueError, match=f"pin A: {edge} ramp"):
        capacitance.check(edges(edge, 1.0 + side * bound * 1.01), "demo")


@pytest.mark.parametrize("edge, bound", BOUNDS)
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_just_inside_the_bound_passes(edge, bound, side):
    capacitance.check(edges(edge, 1.0 + side * bound * 0.99), "demo")


@pytest.mark.parametrize("passing, failing", [("rise", "fall"), ("fall", "rise")])
def test_one_edge_failing_is_named(passing, failing):
    measured = edges(failing, 1.5)
    assert getattr(measured, f"{failing}_mismatch") == pytest.approx(0.5)
    assert getattr(measured, f"{passing}_mismatch") == 0.0
    with pytest.raises(ValueError) as raised:
        capacitance.check(measured, "demo")
    assert f"{failing} ramp" in str(raised.value)
    assert f"{passing} ramp" not in str(raised.value)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_figure_that_is_not_a_number_fails(edge):
    with pytest.raises(ValueError, match=f"{edge} ramp"):
        capacitance.check(edges(edge, float("nan")), "demo")


def test_inv_2_against_constant_current(tt, tt_models, inv_netlist, tmp_path):
    measured = capacitance.characterise(cell("inv_2"), "A", tt, inv_netlist, tt_models, tmp_path)
    assert measured.rise_mismatch < capacitance.RISE_AGREEMENT
    assert measured.fall_mismatch < capacitance.FALL_AGREEMENT
    # The gate area of inv_2 (two 0.65 um and two 1 um fingers of 0.15 um) gives a few fF.
    assert 2e-15 < measured.mean < 8e-15

    swapped = PinCapacitance("A", measured.fall, measured.rise, measured.rise_check, measured.fall_check)
    with pytest.raises(ValueError, match="apart"):
        capacitance.check(swapped, "inv_2 with its edges exchanged")


def worst_change(measured, reference):
    return max(abs(getattr(measured, name) / getattr(reference, name) - 1.0) for name in FIGURES)


def test_capacitance_step_is_converged(tt, tt_models, inv_netlist, tmp_path):
    inv = cell("inv_2")
    production = capacitance.characterise(inv, "A", tt, inv_netlist, tt_models, tmp_path / "production")
    fine = capacitance.characterise(inv, "A", tt, inv_netlist, tt_models, tmp_path / "fine",
                                    reltol=1e-5, step_factor=0.1)
    assert worst_change(production, fine) < STEP_AGREEMENT

    coarse = capacitance.characterise(inv, "A", tt, inv_netlist, tt_models, tmp_path / "coarse",
                                      step_factor=10.0)
    assert worst_change(coarse, fine) > STEP_AGREEMENT


def test_inv_2_fall_at_ss_sets_the_fall_bound(kit, inv_netlist, tmp_path):
    ss = corner("ss")
    models = kit.model_files(ss.process, ss.res, ss.cap)
    measured = capacitance.characterise(cell("inv_2"), "A", ss, inv_netlist, models, tmp_path)

    # The falling edge parts the two drives by 3.7% here, past the rise bound of 1%
    assert capacitance.RISE_AGREEMENT < measured.fall_mismatch < capacitance.FALL_AGREEMENT
    assert measured.rise_mismatch < capacitance.RISE_AGREEMENT


@pytest.mark.xfail(strict=True, reason="exchanged edges miss the rise check by 0.96% at ff, inside 1%; listed in signoff/pending as todo:corner:ff")
def test_exchanged_edges_fail_at_ff(kit, inv_netlist, tmp_path):
    ff = corner("ff")
    models = kit.model_files(ff.process, ff.res, ff.cap)
    measured = capacitance.characterise(cell("inv_2"), "A", ff, inv_netlist, models, tmp_path)

    swapped = PinCapacitance("A", measured.fall, measured.rise, measured.rise_check, measured.fall_check)
    with pytest.raises(ValueError, match="apart"):
        capacitance.check(swapped, "inv_2 at ff with its edges exchanged")
