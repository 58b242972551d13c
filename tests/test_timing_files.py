import math

import pytest

from conftest import FIXTURES, ROUND_M5W4
from jiskin.bench import files, sdf, spef, verilog
from jiskin.bench.files import PointFiles
from jiskin.bench.point import Driver, Figures, PointResult, Sections, Wire
from jiskin.char import cells
from jiskin.char.cells import Arc, Cell, cell
from jiskin.common.measure import Timing
from jiskin.driver.model import Model
from jiskin.ladder import foster, segment
from jiskin.sim import mna

PS = 1e-12
FF = 1e-15
INV = cell("sky130_fd_sc_hd__inv_2")
CLKBUF = cell("sky130_fd_sc_hd__clkbuf_4")
M5W4_C = 0.1868e-9

# A line of three sections whose every R and C differ, so that a value on the wrong node shows
OHMS = [11.0, 13.0, 17.0]
FARADS = [2 * FF, 3 * FF, 5 * FF, 7 * FF]

# Wire delay of each edge, unequal so that a swapped pair shows
DELAYS = {"rise": 20 * PS, "fall": 25.5 * PS}
ENTRY = "(INTERCONNECT driver/X receiver/A (20.0000:20.0000:20.0000) (25.5000:25.5000:25.5000))"

# Driver output under the far end of every made-up figure
OUT = Timing(70 * PS, 50 * PS)


def driver_of(base: Cell) -> Driver:
    """A driver with no tables, which the written files do not need."""
    model = Model(base.name, base.arcs[0], "tt", 1.8, (), {})
    return Driver(model, FIXTURES / f"{base.name}.spice", FIXTURES / f"{INV.name}.spice", {})


def made_up_result(base: Cell, spice: dict, solver: dict) -> PointResult:
    """A point on 5 mm of m5w4 at tt whose full wires have the given wire delays by edge in each simulator."""
    driver = driver_of(base)
    result = PointResult("m5w4", "tt", base.short, 5e-3, Sections(4, "time", 0.004), driver.output_edges())
    for simulator, delays in (("ngspice", spice), ("solver", solver)):
        for edge in result.edges:
            far = Timing(OUT.delay + delays[edge], 60 * PS)
            result.figures[(simulator, "full", edge)] = Figures(far, OUT)
    return result


def edited(text: str, old: str, *new: str) -> str:
    """The text with its one line old replaced by the lines new, or dropped without them."""
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.strip() == old]
    assert len(found) == 1, old
    start = found[0]
    indent = lines[start][:len(lines[start]) - len(lines[start].lstrip())]
    return "\n".join(lines[:start] + [indent + line for line in new] + lines[start + 1:]) + "\n"


# SPEF of a hand-made line

@pytest.fixture
def clkbuf_spef(tmp_path):
    path = verilog.bench_path(CLKBUF.name)
    return spef.write_spef(path, OHMS, FARADS, "tt", tmp_path / "line.spef")


def test_spef_line_reads_back_on_the_right_nodes(clkbuf_spef):
    nets = spef.read_spef(clkbuf_spef)
    assert set(nets) == {"in", "line", "out"}
    line = nets["line"]

    nodes = ["driver:X", "line:1", "line:2", "receiver:A"]
    assert [(first, second) for first, second, _ in line.resistors] == list(zip(nodes, nodes[1:]))
    for (_, _, value), wanted in zip(line.resistors, OHMS):
        assert value == pytest.approx(wanted, rel=1e-12, abs=0.0)
    assert list(line.capacitances) == nodes
    for node, wanted in zip(nodes, FARADS):
        assert line.capacitances[node] == pytest.approx(wanted, rel=1e-12, abs=0.0), node
    assert line.total == pytest.approx(17 * FF, rel=1e-12, abs=0.0)
    assert line.resistance() == pytest.approx(41.0, rel=1e-12, abs=0.0)
    assert line.pins == {"driver:X": "O", "receiver:A": "I"}


def test_spef_ports_join_their_cell_pins_by_zero_ohms(clkbuf_spef):
    nets = spef.read_spef(clkbuf_spef)
    assert nets["in"].pins == {"in": "I", "driver:A": "I"}
    assert nets["in"].resistors == [("in", "driver:A", 0.0)]
    assert nets["out"].pins == {"receiver:Y": "O", "out": "O"}
    assert nets["out"].resistors == [("receiver:Y", "out", 0.0)]
    for name in ("in", "out"):
        assert (nets[name].total, nets[name].capacitances) == (0.0, {}), name


@pytest.mark.parametrize("old, new, ohms, farads", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 PF", 1.0, 1e3),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM", 1e3, 1.0),
])
def test_spef_reader_scales_by_its_units(clkbuf_spef, old, new, ohms, farads):
    clkbuf_spef.write_text(edited(clkbuf_spef.read_text(), old, new))
    line = spef.read_spef(clkbuf_spef)["line"]
    assert line.resistance() == pytest.approx(41.0 * ohms, rel=1e-12, abs=0.0)
    assert line.capacitance() == pytest.approx(17 * FF * farads, rel=1e-12, abs=0.0)
    assert line.total == pytest.approx(17 * FF * farads, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("sections", [1, 4])
def test_pi_line_matches_the_dc_ladder_of_the_solver(sections):
    length = 5e-3
    netlist = mna.Netlist("dc line")
    segment.add_line(netlist, foster.Ladder(ROUND_M5W4.r0, 0.0), M5W4_C, length, sections, "line")
    resistances, capacitances = spef.pi_line(ROUND_M5W4.r0 * length, M5W4_C * length, sections)

    built = [element.value for element in netlist.elements if isinstance(element, mna.Resistor)]
    assert len(built) == len(resistances) == sections
    for value, wanted in zip(resistances, built):
        assert value == pytest.approx(wanted, rel=1e-12, abs=0.0)

    nodes = ["near"] + [f"line_{index}" for index in range(1, sections)] + ["far"]
    per_node = dict.fromkeys(nodes, 0.0)
    for element in netlist.elements:
        if isinstance(element, mna.Capacitor):
            assert element.b == "0"
            per_node[element.a] += element.value
    assert list(per_node) == nodes
    assert len(capacitances) == sections + 1
    for value, node in zip(capacitances, nodes):
        assert value == pytest.approx(per_node[node], rel=1e-12, abs=0.0), node


@pytest.mark.parametrize("resistances, capacitances, message", [
    ([11.0, 13.0], [2 * FF, 3 * FF, 5 * FF, 7 * FF], "a line of 2 resistors takes 3 node capacitances, not 4"),
    ([], [2 * FF], "a line of 0 resistors"),
    ([11.0, -13.0, 17.0], FARADS, "line resistance -13.0 is not a number of 0 or more"),
    (OHMS, [2 * FF, math.nan, 5 * FF, 7 * FF], "line capacitance nan is not a number"),
    (OHMS, [2 * FF, "3", 5 * FF, 7 * FF], "line capacitance '3' is not a number"),
])
def test_spef_writer_refuses_a_garbled_line(resistances, capacitances, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.spef_text(verilog.bench_path(CLKBUF.name), resistances, capacitances, "tt")


def test_pi_line_of_no_sections_fails():
    with pytest.raises(spef.SpefError, match="0 sections"):
        spef.pi_line(41.0, 17 * FF, 0)


def test_spef_missing_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="SPEF missing"):
        spef.read_spef(tmp_path / "line.spef")


@pytest.mark.parametrize("old, new, message", [
    # A line the reader does not know, in the header and in a net
    ("*BUS_DELIMITER [ ]", ["*BUS_DELIMITER [ ]", "*GROUND_NETS VGND"], "line '\\*GROUND_NETS VGND' is not read"),
    ("4 *5:A 7", ["4 *5:A 7", "5 *4:X *3 1"], "line '5 \\*4:X \\*3 1' is not read"),
    ("*C_UNIT 1 FF", ["*C_UNIT 1 AF"], "unit AF of \\*C_UNIT is not known"),
    ("*R_UNIT 1 OHM", ["*R_UNIT 1 MOHM"], "unit MOHM of \\*R_UNIT is not known"),
    ("2 *2:1 3", ["2 *2:1 3x"], "'3x' is not a number"),
    ("2 *2:1 *2:2 13", ["2 *2:1 *2:2 -13"], "'-13' is not a number of 0 or more"),
    ("*D_NET *2 17", ["*D_NET *2 seventeen"], "'seventeen' is not a number"),
    ("*D_NET *2 17", ["*D_NET *2 18"], "net line gives a total of"),
    ("*D_NET *3 0", ["*D_NET *9 0"], "\\*9 is not in the name map"),
])
def test_garbled_spef_fails(clkbuf_spef, old, new, message):
    clkbuf_spef.write_text(edited(clkbuf_spef.read_text(), old, *new))
    with pytest.raises(spef.SpefError, match=message):
        spef.read_spef(clkbuf_spef)


def test_spef_net_without_its_end_fails(clkbuf_spef):
    text = clkbuf_spef.read_text()
    last = text.rstrip().rsplit("*END", 1)
    clkbuf_spef.write_text(last[0] + last[1] + "\n")
    with pytest.raises(spef.SpefError, match="net out has no \\*END"):
        spef.read_spef(clkbuf_spef)

    # Without the line's *END the next net opens inside it
    clkbuf_spef.write_text(text.replace("3 *2:2 *5:A 17\n*END\n", "3 *2:2 *5:A 17\n"))
    with pytest.raises(spef.SpefError, match="is not a \\*D_NET line after an \\*END"):
        spef.read_spef(clkbuf_spef)


@pytest.mark.parametrize("net, total, met", [
    # 1e-6 of the line's 17 fF, and 1e-21 F on a port net with no node capacitance
    ("*D_NET *2 17", "*D_NET *2 17.0000153", True),
    ("*D_NET *2 17", "*D_NET *2 17.0000187", False),
    ("*D_NET *2 17", "*D_NET *2 16.9999847", True),
    ("*D_NET *2 17", "*D_NET *2 16.9999813", False),
    ("*D_NET *1 0", "*D_NET *1 0.0000009", True),
    ("*D_NET *1 0", "*D_NET *1 0.0000011", False),
])
def test_spef_total_either_side_of_its_tolerance(clkbuf_spef, net, total, met):
    clkbuf_spef.write_text(edited(clkbuf_spef.read_text(), net, total))
    if met:
        spef.read_spef(clkbuf_spef)
    else:
        with pytest.raises(spef.SpefError, match="gives a total of"):
            spef.read_spef(clkbuf_spef)


# SDF of the line's wire delay

@pytest.fixture
def clkbuf_sdf(tmp_path):
    path = verilog.bench_path(CLKBUF.name)
    return sdf.write_sdf(path, DELAYS, "tt", 1.8, 25.0, tmp_path / "line.sdf")


def test_sdf_reads_back_each_edge_in_its_own_slot(clkbuf_sdf):
    read = sdf.wire_delays(verilog.bench_path(CLKBUF.name), clkbuf_sdf)
    assert set(read) == {"rise", "fall"}
    assert read["rise"] == pytest.approx(20 * PS, rel=1e-12, abs=0.0)
    assert read["fall"] == pytest.approx(25.5 * PS, rel=1e-12, abs=0.0)


def test_sdf_puts_the_line_rising_first(clkbuf_sdf):
    # OVI 3.0 orders an INTERCONNECT's values rise, then fall
    lines = [line.strip() for line in clkbuf_sdf.read_text().splitlines()]
    assert [line for line in lines if line.startswith("(INTERCONNECT")] == [ENTRY]
    assert "(TIMESCALE 1ps)" in lines


HAND_SDF = """(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "bench_path")
  (TIMESCALE {scale})
  (CELL
    (CELLTYPE "bench_path")
    (INSTANCE)
    (DELAY (ABSOLUTE
      (INTERCONNECT driver/X receiver/A ({rise}:{rise}:{rise}) ({fall}:{fall}:{fall}))))
  )
)
"""


@pytest.mark.parametrize("scale, rise, fall", [
    ("1ns", "0.020", "0.0255"),
    ("100ps", "0.2", "0.255"),
    ("10 ps", "2", "2.55"),
    ("1.0ps", "20", "25.5"),
])
def test_sdf_reader_scales_by_the_timescale(tmp_path, scale, rise, fall):
    file = tmp_path / "hand.sdf"
    file.write_text(HAND_SDF.format(scale=scale, rise=rise, fall=fall))
    read = sdf.wire_delays(verilog.bench_path(CLKBUF.name), file)
    assert read["rise"] == pytest.approx(20 * PS, rel=1e-12, abs=0.0)
    assert read["fall"] == pytest.approx(25.5 * PS, rel=1e-12, abs=0.0)


@pytest.mark.parametrize("scale", ["2ns", "1 minute", "ns"])
def test_sdf_timescale_that_is_not_read_fails(tmp_path, scale):
    file = tmp_path / "hand.sdf"
    file.write_text(HAND_SDF.format(scale=scale, rise="20", fall="25.5"))
    with pytest.raises(sdf.SdfError, match="TIMESCALE .* is not read"):
        sdf.read_sdf(file)


def test_sdf_missing_fails(tmp_path):
    with pytest.raises(sdf.SdfError, match="SDF missing"):
        sdf.read_sdf(tmp_path / "line.sdf")


@pytest.mark.parametrize("old, new, message", [
    (")", [], "1 parenthesis left open"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (20.0000:20.0000:20.0000))"],
     "does not give two pins and a delay of each edge"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (20.0000:20.0000:20.0000) ())"], "is not one value in parentheses"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (20.0000:20.0000:20.0000) (2x.5:2x.5:2x.5))"],
     "has a part that is not a number"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (nan:nan:nan) (25.5000:25.5000:25.5000))"],
     "is not one finite number in every part"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (20.0000:20.0000:20.0000) (25.5000:25.6000:25.5000))"],
     "is not one finite number in every part"),
    (ENTRY, ["(INTERCONNECT driver/X receiver/A (20.0000:20.0000) (25.5000:25.5000:25.5000))"],
     "is neither a number nor a triple"),
    ("(TIMESCALE 1ps)", [], "0 TIMESCALE entries, not one"),
    (ENTRY, [ENTRY, ENTRY], "INTERCONNECT driver/X receiver/A appears twice"),
])
def test_garbled_sdf_fails(clkbuf_sdf, old, new, message):
    text = clkbuf_sdf.read_text()
    if old == ")":
        clkbuf_sdf.write_text(text.rstrip().removesuffix(")") + "\n")
    else:
        clkbuf_sdf.write_text(edited(text, old, *new))
    with pytest.raises(sdf.SdfError, match=message):
        sdf.read_sdf(clkbuf_sdf)


@pytest.mark.parametrize("old, new", [
    # OpenSTA adds an INCREMENT entry on top of the ABSOLUTE one
    ("(ABSOLUTE", ["(INCREMENT", "(INTERCONNECT driver/X receiver/A (5:5:5) (5:5:5))", ")", "(ABSOLUTE"]),
    # Pins of a cell instance are named from that instance, not from the top of the path
    ("(INSTANCE)", ["(INSTANCE receiver)"]),
], ids=["increment", "instance"])
def test_sdf_part_that_the_reader_does_not_read_fails(clkbuf_sdf, old, new):
    clkbuf_sdf.write_text(edited(clkbuf_sdf.read_text(), old, *new))
    with pytest.raises(sdf.SdfError):
        sdf.read_sdf(clkbuf_sdf)


def test_wire_delays_of_other_pins_fail(clkbuf_sdf):
    # inv_2 drives the line from its pin Y, which the clkbuf_4 file does not name
    with pytest.raises(sdf.SdfError, match="no INTERCONNECT from driver/Y to receiver/A"):
        sdf.wire_delays(verilog.bench_path(INV.name), clkbuf_sdf)


@pytest.mark.parametrize("delays, message", [
    ({"rise": 20 * PS}, "no wire delay for the line fall"),
    ({"fall": 25.5 * PS}, "no wire delay for the line rise"),
    ({}, "no wire delay for the line rise or fall"),
    ({"rise": 20 * PS, "fall": math.nan}, "wire delay nan is not a number"),
    ({"rise": math.inf, "fall": 25.5 * PS}, "wire delay inf is not a number"),
    ({"rise": "20 ps", "fall": 25.5 * PS}, "wire delay '20 ps' is not a number"),
    ({"rise": None, "fall": 25.5 * PS}, "wire delay None is not a number"),
])
def test_sdf_writer_refuses_a_missing_or_garbled_delay(delays, message):
    with pytest.raises(sdf.SdfError, match=message):
        sdf.sdf_text(verilog.bench_path(CLKBUF.name), delays, "tt", 1.8, 25.0)


# Verilog of the bench path

@pytest.mark.parametrize("base, output", [(INV, "Y"), (CLKBUF, "X")])
def test_verilog_names_the_pins_ports_and_line(base, output):
    text = verilog.verilog_text(verilog.bench_path(base.name))
    lines = [line.strip() for line in text.splitlines()]
    assert lines == [
        "module bench_path (in, out);",
        "input in;",
        "output out;",
        "wire line;",
        f"{base.name} driver (.A(in), .{output}(line));",
        f"{INV.name} receiver (.A(line), .Y(out));",
        "endmodule",
    ]


@pytest.mark.parametrize("base", [INV, CLKBUF])
def test_end_edge_turns_each_edge_through_the_inv_2_receiver(base):
    path = verilog.bench_path(base.name)
    assert (path.end_edge("rise"), path.end_edge("fall")) == ("fall", "rise")


def test_bench_path_of_a_cell_not_characterised_fails():
    with pytest.raises(ValueError, match="not characterised"):
        verilog.bench_path("sky130_fd_sc_hd__xor2_1")


def test_bench_path_of_a_driver_of_two_arcs_fails(monkeypatch):
    name = "sky130_fd_sc_hd__nand2_4"
    two = Cell(name, ("A", "B"), "Y", "(!(A&B))", (Arc("A", "Y", "negative_unate"), Arc("B", "Y", "negative_unate")),
               3000.0)
    monkeypatch.setitem(cells.CELLS, name, two)
    with pytest.raises(verilog.PathError, match="a driver of one arc, not 2"):
        verilog.bench_path(name)


# Gate sdf_wire: 5% of ngspice's wire delay or 2 ps

def written_sdf(folder, base: Cell, delays: dict) -> PointFiles:
    path = verilog.bench_path(base.name)
    file = sdf.write_sdf(path, delays, "tt", 1.8, 25.0, folder / "point.sdf")
    return PointFiles(folder / "point.v", folder / "point.spef", file)


@pytest.mark.parametrize("spice, written, value", [
    # 5% of 100 ps
    (100 * PS, 105.1 * PS, 1.02),
    (100 * PS, 104.9 * PS, 0.98),
    (100 * PS, 94.9 * PS, 1.02),
    (100 * PS, 95.1 * PS, 0.98),
    # 2 ps floor over 5% of 10 ps
    (10 * PS, 12.1 * PS, 1.05),
    (10 * PS, 11.9 * PS, 0.95),
    (10 * PS, 7.9 * PS, 1.05),
    (10 * PS, 8.1 * PS, 0.95),
])
def test_sdf_wire_bound_on_each_side(tmp_path, spice, written, value):
    both = {"rise": spice, "fall": spice}
    result = made_up_result(CLKBUF, both, both)
    found, edge, read = files.sdf_excess(result, driver_of(CLKBUF),
                                         written_sdf(tmp_path, CLKBUF, {"rise": written, "fall": spice}))
    assert found == pytest.approx(value, rel=1e-6)
    assert edge == "rise"
    assert read["rise"] == pytest.approx(written, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("written, edge", [
    ({"rise": 105.1 * PS, "fall": 103.0 * PS}, "rise"),
    ({"rise": 103.0 * PS, "fall": 105.1 * PS}, "fall"),
    ({"rise": 97.0 * PS, "fall": 94.9 * PS}, "fall"),
    ({"rise": 94.9 * PS, "fall": 97.0 * PS}, "rise"),
])
def test_sdf_wire_takes_the_worse_edge(tmp_path, written, edge):
    spice = {"rise": 100 * PS, "fall": 100 * PS}
    result = made_up_result(INV, spice, spice)
    found, worst, _ = files.sdf_excess(result, driver_of(INV), written_sdf(tmp_path, INV, written))
    assert (round(found, 6), worst) == (1.02, edge)


def test_sdf_wire_judges_against_ngspice_and_not_the_solver(tmp_path):
    # Against the solver the fall would read 5.75
    result = made_up_result(CLKBUF, {"rise": 100 * PS, "fall": 100 * PS}, {"rise": 104.9 * PS, "fall": 80 * PS})
    found, edge, _ = files.sdf_excess(result, driver_of(CLKBUF),
                                      written_sdf(tmp_path, CLKBUF, {"rise": 100 * PS, "fall": 103 * PS}))
    assert found == pytest.approx(0.6, rel=1e-6)
    assert edge == "fall"


def test_sdf_wire_of_a_file_without_an_edge_fails(tmp_path):
    spice = {"rise": 100 * PS, "fall": 100 * PS}
    point = written_sdf(tmp_path, CLKBUF, spice)
    point.sdf.write_text(edited(point.sdf.read_text(),
                                "(INTERCONNECT driver/X receiver/A (100.0000:100.0000:100.0000) "
                                "(100.0000:100.0000:100.0000))",
                                "(INTERCONNECT driver/X receiver/A (100.0000:100.0000:100.0000))"))
    with pytest.raises(sdf.SdfError, match="a delay of each edge"):
        files.sdf_excess(made_up_result(CLKBUF, spice, spice), driver_of(CLKBUF), point)


def test_sdf_wire_without_its_file_fails(tmp_path):
    spice = {"rise": 100 * PS, "fall": 100 * PS}
    point = PointFiles(tmp_path / "point.v", tmp_path / "point.spef", tmp_path / "point.sdf")
    with pytest.raises(sdf.SdfError, match="SDF missing"):
        files.sdf_excess(made_up_result(CLKBUF, spice, spice), driver_of(CLKBUF), point)


# Files of one point

@pytest.mark.parametrize("base", [INV, CLKBUF])
def test_write_point_gives_the_wire_and_the_solver_wire_delay(tmp_path, base):
    wire = Wire("m5w4", "tt", ROUND_M5W4, M5W4_C)
    driver = driver_of(base)
    solver = {"rise": 19.5 * PS, "fall": 23.25 * PS}
    result = made_up_result(base, {"rise": 18 * PS, "fall": 22 * PS}, solver)
    written = files.write_point(result, wire, driver, tmp_path)

    stem = f"m5w4_{base.short}_5mm"
    assert written == PointFiles(tmp_path / f"{stem}.v", tmp_path / f"{stem}.spef", tmp_path / f"{stem}.sdf")
    path = verilog.bench_path(base.name)
    assert written.verilog.read_text() == verilog.verilog_text(path)

    # Each of the 4 sections rounded to nine digits
    line = spef.read_spef(written.spef)["line"]
    assert len(line.resistors) == result.sections.count
    assert line.resistance() == pytest.approx(ROUND_M5W4.r0 * 5e-3, rel=1e-8, abs=0.0)
    assert line.capacitance() == pytest.approx(M5W4_C * 5e-3, rel=1e-8, abs=0.0)
    assert line.total == pytest.approx(M5W4_C * 5e-3, rel=1e-8, abs=0.0)

    read = sdf.wire_delays(path, written.sdf)
    for edge, value in solver.items():
        assert read[edge] == pytest.approx(value, rel=1e-9, abs=0.0), edge


def test_write_point_of_a_wire_delay_that_is_not_a_number_fails(tmp_path):
    result = made_up_result(CLKBUF, {"rise": 18 * PS, "fall": 22 * PS}, {"rise": math.nan, "fall": 23.25 * PS})
    with pytest.raises(sdf.SdfError, match="wire delay nan is not a number"):
        files.write_point(result, Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), driver_of(CLKBUF), tmp_path)


def test_write_point_of_no_sections_fails(tmp_path):
    result = made_up_result(CLKBUF, {"rise": 18 * PS, "fall": 22 * PS}, {"rise": 19.5 * PS, "fall": 23.25 * PS})
    result.sections = Sections(0, "time", 0.004)
    with pytest.raises(spef.SpefError, match="0 sections"):
        files.write_point(result, Wire("m5w4", "tt", ROUND_M5W4, M5W4_C), driver_of(CLKBUF), tmp_path)
