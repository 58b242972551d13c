import pytest

from conftest import FIXTURES, ROUND_M5W4
from jiskin.bench import files as timing_files
from jiskin.bench import point as points
from jiskin.bench import sdf, verilog
from jiskin.bench.point import Driver, Wire
from jiskin.driver.model import RECEIVER, build
from jiskin.ladder import line

PS = 1e-12
M5W4_C = 0.1868e-9
LENGTH = 5e-3

# inv_2's pin A at tt by the driver's output edge, in round figures of the bench's own measure
RECEIVER_PINS = {"rise": 4.69e-15, "fall": 4.61e-15}


@pytest.fixture(scope="module")
def fixed_point(tmp_path_factory):
    """inv_2 on 5 mm of the m5w4 ladder at tt: its table model built afresh from the fixture netlist, the full
    line in the solver and in ngspice, and the point's files written as the bench writes them."""
    folder = tmp_path_factory.mktemp("sdf_point")
    netlist = FIXTURES / f"{RECEIVER}.spice"
    driver = Driver(build(RECEIVER, "tt", FIXTURES, folder / "model"), netlist, netlist, dict(RECEIVER_PINS))
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    result = points.run_point(wire, driver, LENGTH, folder / "run", kinds=("full",))
    files = timing_files.write_point(result, wire, driver, folder / "files")
    return wire, driver, result, files


def test_sdf_of_inv_2_on_5_mm_of_m5w4_at_tt_meets_ngspice(fixed_point):
    # The fault entry sdf_doubled_test runs this test
    wire, driver, result, files = fixed_point
    value, edge, read = timing_files.sdf_excess(result, driver, files)
    assert value <= 1.0, f"SDF {read} against ngspice on the line's {edge}"

    # About 19.5 ps on either edge, so a doubled value lies some 10 ps past the 2 ps floor
    for item in result.edges:
        assert 15 * PS < read[item] < 25 * PS, item


def test_sdf_wire_delay_meets_the_exact_line_behind_the_thevenin_source(fixed_point):
    # Second simulation of the SDF figure: the distributed line of the same ladder in the frequency domain,
    # behind the driver's Thevenin source at the whole load. The driver's edges of 2 to 5 ns are far slower
    # than the line, so the wire delay sits near its Elmore value whatever the source, and the two edges lie
    # only 0.01 ps apart. A swapped edge is left to the writer's test, whose rise and fall differ. The solver's
    # table model and the Thevenin ramp put the falling edge 2.6% apart here (19.45 ps against 18.95 ps), so
    # the bound is 5%, a tenth of what a doubled value would move.
    wire, driver, result, files = fixed_point
    read = sdf.wire_delays(verilog.bench_path(driver.model.cell), files.sdf)
    for edge in result.edges:
        exact, _ = line.wire_delay(wire.ladder.z, wire.capacitance, points.thevenin_point(wire, driver, LENGTH, edge))
        assert read[edge] == pytest.approx(exact, rel=0.05, abs=0.0), edge
