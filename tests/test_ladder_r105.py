import tomllib
from pathlib import Path

import pytest

from jiskin.ladder import foster, line, stage as ladder
from jiskin.model import fit
from jiskin.wire import xsection
from jiskin.wire.rl import corner_conditions

CASE = Path(__file__).resolve().parent / "cases" / "ladder_r105.toml"


@pytest.fixture(scope="module")
def raised(wire_stack, request):
    setup = tomllib.loads(CASE.read_text())
    conditions = corner_conditions(setup["corner"])
    reference = request.getfixturevalue(f"{setup['case']}_{setup['corner']}_reference")
    model = fit.fit_case(xsection.case(setup["case"]), setup["corner"], conditions.res, conditions.temp, reference,
                         wire_stack).model
    own = foster.synthesise(model, reference.frequency, setup["sections"])
    higher = own.scaled(setup["resistance_factor"], 1.0)
    per_metre = ladder.capacitance(xsection.case(setup["case"]), wire_stack, setup["corner"])
    return higher, reference, per_metre


# Listed as todo:case:ladder_r105: the ladder's own R error adds to the 5%
@pytest.mark.xfail(strict=True, reason="ladder_r 1.144 at 6.68 GHz on m5w4 at tt")
def test_ladder_with_r_105_meets_ladder_r(raised):
    higher, reference, _ = raised
    resistance, _ = higher.impedance(reference.frequency)
    excess, at = fit.excess(resistance, reference.resistance, reference.frequency, ~reference.fit, fit.R_FLOOR)
    assert excess <= 1.0, f"ladder_r {excess:.3f} at {at / 1e9:.3g} GHz"


def model_figures(higher, reference, per_metre):
    held = line.reference_impedance(reference.frequency, reference.resistance, reference.inductance, "held")
    return {point.name: ladder.timing_excess(line.timing(higher.z, per_metre, point),
                                             line.timing(held, per_metre, point),
                                             ladder.MODEL_SHARE, ladder.MODEL_FLOOR)
            for point in line.POINTS}


def test_ladder_with_r_105_meets_the_model_gate(raised):
    figures = model_figures(*raised)
    assert max(excess for excess, _ in figures.values()) <= 1.0, figures
