from pathlib import Path

import pytest

from jiskin.char.corners import corner
from jiskin.kit import open_kit

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"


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
