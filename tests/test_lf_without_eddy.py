import tomllib
from pathlib import Path

import lmfit
import numpy as np

from jiskin.model import fit, piecewise
from jiskin.wire import edges, hand, xsection
from jiskin.wire.rl import corner_conditions

CASE = Path(__file__).resolve().parent / "cases" / "lf_without_eddy.toml"


def read_case():
    return tomllib.loads(CASE.read_text())


def judged_excess(resistance, inductance, reference, judged):
    r_excess, r_at = fit.excess(resistance, reference.resistance, reference.frequency, judged, fit.R_FLOOR)
    l_excess, l_at = fit.excess(inductance, reference.inductance, reference.frequency, judged, fit.L_FLOOR)
    return (r_excess, r_at, l_excess, l_at)


def described(figures):
    r_excess, r_at, l_excess, l_at = figures
    return (f"fit_r {r_excess:.3f} at {r_at / 1e9:.3f} GHz, "
            f"fit_l {l_excess:.3f} at {l_at / 1e9:.3f} GHz")


def test_lf_band_without_its_eddy_term_misses_below_f_mf(wire_stack, request):
    setup = read_case()
    line = xsection.case(setup["case"])
    conditions = corner_conditions(setup["corner"])
    reference = request.getfixturevalue(f"{setup['case']}_{setup['corner']}_reference")
    f_mf = edges.f_mf(edges.geometry(line, wire_stack, conditions.res, conditions.temp))
    low, high = setup["judged_low_hz"], setup["judged_high_hz"]
    assert high < f_mf

    # R0 and L0 on the fit points below f_MF
    below = reference.fit & (reference.frequency < f_mf)
    resistance, inductance = reference.resistance[below], reference.inductance[below]
    r_seed = hand.r_dc(line, wire_stack, conditions.res, conditions.temp)
    l_seed = hand.l_uniform(line, wire_stack)
    parameters = lmfit.Parameters()
    parameters.add("r0", value=1.0, min=0.0)
    parameters.add("l0", value=1.0, min=0.0)

    def residual(values):
        r0, l0 = values["r0"].value * r_seed, values["l0"].value * l_seed
        return np.concatenate([(r0 - resistance) / resistance, (l0 - inductance) / inductance])

    result = lmfit.minimize(residual, parameters, method="least_squares")
    assert result.success, result.message
    bare = piecewise.Low(result.params["r0"].value * r_seed, result.params["l0"].value * l_seed,
                         setup["lf"]["a"], setup["lf"]["b"])

    # judged at the unseen points of the range
    judged = ~reference.fit & (reference.frequency >= low) & (reference.frequency <= high)
    assert np.count_nonzero(judged) == 4
    without = judged_excess(*piecewise.band("LF", reference.frequency, bare), reference, judged)
    assert max(without[0], without[2]) > 1.0, f"without the eddy term: {described(without)}"

    # the full LF band over the same range
    case_fit = fit.fit_case(line, setup["corner"], conditions.res, conditions.temp, reference, wire_stack)
    full = case_fit.bands[0]
    assert full.span.name == "LF" and full.span.stop == f_mf
    with_eddy = judged_excess(*piecewise.band("LF", reference.frequency, full.parameters), reference, judged)
    assert max(with_eddy[0], with_eddy[2]) <= 1.0, f"with the eddy term: {described(with_eddy)}"
