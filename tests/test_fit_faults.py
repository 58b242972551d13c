import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, solved_reference

FIT_SCRIPT = """
import json, sys
from pathlib import Path
from jiskin.model import fit
from jiskin.wire import xsection
from jiskin.wire.rl import corner_conditions
from jiskin.wire.stack import read_stack
reference = fit.read_reference(Path(sys.argv[1]))
name, corner = sys.argv[2], sys.argv[3]
conditions = corner_conditions(corner)
try:
    result = fit.fit_case(xsection.case(name), corner, conditions.res, conditions.temp, reference, read_stack())
except fit.FitError as error:
    print(json.dumps({"error": str(error)}))
else:
    print(json.dumps({"r_excess": result.gates.r_excess, "l_excess": result.gates.l_excess}))
"""


@pytest.fixture(scope="module")
def m5eddy_reference(wire_stack, tmp_path_factory):
    return solved_reference("m5eddy", "tt", wire_stack, tmp_path_factory.mktemp("m5eddy_tt")).source


def fit_in_copy(tmp_path, reference, patch=None, name="m5eddy", corner="tt") -> dict:
    """Fit one case with the package copied to tmp_path, after applying a fault patch to the copy."""
    shutil.copytree(ROOT / "jiskin", tmp_path / "jiskin", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                       check=True)
    run = subprocess.run([sys.executable, "-c", FIT_SCRIPT, str(reference), name, corner], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    return json.loads(run.stdout.splitlines()[-1])


def test_clean_copy_fits_m5eddy(tmp_path, m5eddy_reference):
    figures = fit_in_copy(tmp_path, m5eddy_reference)
    assert figures["r_excess"] <= 1.0 and figures["l_excess"] <= 1.0, figures


# The architecture expects the fit rows on m5eddy to catch the eddy swap, and they do not. The MF
# band's k terms absorb the swapped loop, so the case stands on the pending list.
@pytest.mark.xfail(strict=True, reason="listed as todo:fault:eddy_swap_m5eddy; fit_r 0.92 and fit_l 0.86")
def test_eddy_swap_fails_the_fit_of_m5eddy(tmp_path, m5eddy_reference):
    figures = fit_in_copy(tmp_path, m5eddy_reference, "eddy_swap.patch")
    assert figures["r_excess"] > 1.0 or figures["l_excess"] > 1.0, figures


def test_skin_sign_stops_the_hf_fit_of_m5w4(tmp_path, m5w4_tt_reference):
    figures = fit_in_copy(tmp_path, m5w4_tt_reference.source, "skin_sign.patch", "m5w4", "tt")
    assert "band HF did not converge" in figures.get("error", ""), figures
