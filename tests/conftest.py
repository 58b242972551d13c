from pathlib import Path

import pytest

from jiskin.common.corners import corner
from jiskin.kit import open_kit
from jiskin.ladder import segment
from jiskin.ladder.foster import Ladder, Section
from jiskin.model.fit import read_reference
from jiskin.sim import mna
from jiskin.wire import xsection
from jiskin.wire.filament import Solver, frequencies
from jiskin.wire.rl import CaseResult, corner_conditions, write_csv
from jiskin.wire.stack import read_stack

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"

# The m5w4 ladder at tt in round figures per metre, its corners near 0.77, 3.9 and 100 GHz
ROUND_M5W4 = Ladder(8.28e3, 0.246e-6, (Section(0.06e3, 0.0124e-6), Section(2.3e3, 0.094e-6), Section(28.0e3, 0.045e-6)))


@pytest.fixture(scope="session")
def kit():
    return open_kit()


@pytest.fixture(scope="session")
def tt():
    return corner("tt")


@pytest.fixture(scope="session")
def tt_models(kit, tt):
    return kit.model_files(tt.process, tt.res, tt.cap)


@pytest.fixture(scope="session")
def inv_netlist():
    return FIXTURES / "sky130_fd_sc_hd__inv_2.spice"


def line_text(ladder, capacitance, length, sections, name, near="near", far="far") -> str:
    """The element lines of a line from segment.add_line, for a deck of a test's own."""
    netlist = mna.Netlist(f"line {name}")
    segment.add_line(netlist, ladder, capacitance, length, sections, name, near, far)
    return "\n".join(netlist.element_lines())


def solved_reference(name, corner_name, stack, folder):
    """Sweep one case with the filament solver and read it back as the fit reads a reference."""
    line = xsection.case(name)
    conditions = corner_conditions(corner_name)
    parts = xsection.conductors(line, stack, conditions.res, conditions.temp)
    sweep = Solver(xsection.mesh(parts)).sweep(frequencies())
    return read_reference(write_csv(CaseResult(line, conditions, sweep), folder))


@pytest.fixture(scope="session")
def wire_stack():
    return read_stack()


@pytest.fixture(scope="session")
def m5w4_tt_reference(wire_stack, tmp_path_factory):
    return solved_reference("m5w4", "tt", wire_stack, tmp_path_factory.mktemp("reference"))


@pytest.fixture(scope="session")
def m5w4_ss_reference(wire_stack, tmp_path_factory):
    return solved_reference("m5w4", "ss", wire_stack, tmp_path_factory.mktemp("reference"))


def agrees(ours: float, reference: float) -> bool:
    """Within 1% or 0.5 ps, whichever is looser."""
    return abs(ours - reference) <= max(0.01 * abs(reference), 0.5e-12)


def assert_figures_agree(ours: dict, reference: dict):
    assert ours.keys() == reference.keys()
    for key in ours:
        for figure in ("delay", "slew"):
            mine, theirs = getattr(ours[key], figure), getattr(reference[key], figure)
            assert agrees(mine, theirs), f"{key} {figure}: {mine:.5g} s against ngspice {theirs:.5g} s"
