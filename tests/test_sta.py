import csv
import json
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT
from jiskin.bench import sdf, spef, verilog
from jiskin.bench.files import PointFiles
from jiskin.bench.opensta import (EDGES, RUNS, LibertyUnits, StaError, liberties, liberty_of, liberty_units,
                                  read_records, run_path)
from jiskin.common.corners import corner as find_corner
from jiskin.driver.model import RAMP
from jiskin.pending import PendingError, read_config
from jiskin.sta import stage
from jiskin.sta.stage import (StaPoint, bench_text, path_errors, point_from_record, rows, worst_error,
                              write_histogram)

PS = 1e-12
FF = 1e-15
LIBERTY = ROOT / "lib" / "jiskin_tt.lib"
CONFIG = ROOT / "signoff" / "jiskin.toml"
INV = "sky130_fd_sc_hd__inv_2"
PATH = verilog.bench_path(INV)

# 5 mm of m5w4 at tt in round figures, as the bench writes it
LINE_OHMS = 41.4
LINE_FARADS = 0.934e-12
SECTIONS = 4
LOAD = 5 * FF

# Rise and fall differ by 2 ps, so a swapped SDF slot shows
SDF_DELAYS = {"rise": 21 * PS, "fall": 23 * PS}

# Both OpenSTA runs on both edges of the output port
RECORD_KEYS = {(run, edge) for run in RUNS for edge in EDGES}


def write_files(folder: Path, corner: str = "tt") -> PointFiles:
    conditions = find_corner(corner)
    resistances, capacitances = spef.pi_line(LINE_OHMS, LINE_FARADS, SECTIONS)
    return PointFiles(verilog.write_verilog(PATH, folder / "point.v"),
                      spef.write_spef(PATH, resistances, capacitances, corner, folder / "point.spef"),
                      sdf.write_sdf(PATH, SDF_DELAYS, corner, conditions.vdd, conditions.temp, folder / "point.sdf"))


def sta(files: PointFiles, folder: Path, ramp=RAMP, load=LOAD, timed=True, liberty=LIBERTY) -> dict:
    return run_path(PATH, files, liberty, ramp, load, timed, folder)


def ramp_of(transition: float) -> float:
    """The bench ramp whose 20-80% time is the given transition in ns of the committed Liberty."""
    return transition * 1e-9 / 0.6


def liberty_copy(folder: Path, drop: str | None = None, **values) -> Path:
    """The committed Liberty with named attributes set anew, and any one attribute line left out."""
    text = LIBERTY.read_text()
    for name, value in values.items():
        # A group attribute such as capacitive_load_unit takes its value in parentheses, without a colon
        setting = str(value) if str(value).startswith("(") else f": {value}"
        text, count = re.subn(rf"^(\s*{name})\s*(:.*|\(.*\));$", rf"\g<1> {setting};", text, count=1, flags=re.M)
        assert count == 1, name
    if drop:
        text, count = re.subn(rf"^\s*{drop}\s*:.*\n", "", text, count=1, flags=re.M)
        assert count == 1, drop
    file = folder / "copy.lib"
    file.write_text(text)
    return file


def pin_capacitance(edge: str) -> float:
    """The receiver's pin A capacitance of the line's edge in F, from the committed Liberty."""
    text = LIBERTY.read_text()
    cell = text.split(f'cell ("{INV}")', 1)[1]
    pin = cell.split('pin ("A")', 1)[1]
    return float(re.search(rf"{edge}_capacitance\s*:\s*(\S+?)\s*;", pin).group(1)) * 1e-12


def elmore_delay(net: spef.Net, far: str, load: float) -> float:
    """Sum over the resistors from the driving pin to the far node of R times all C beyond it, with the
    load added at the far node."""
    capacitances = dict(net.capacitances)
    capacitances[far] = capacitances.get(far, 0.0) + load
    links = {}
    for first, second, ohms in net.resistors:
        links.setdefault(first, []).append((second, ohms))
        links.setdefault(second, []).append((first, ohms))

    def walk(node, parent):
        total = capacitances.get(node, 0.0)
        delay = 0.0 if node == far else None
        for other, ohms in links.get(node, []):
            if other == parent:
                continue
            beyond, rest = walk(other, node)
            total += beyond
            if rest is not None:
                delay = rest + ohms * beyond
        return total, delay

    root = next(pin for pin, direction in net.pins.items() if direction == "O")
    return walk(root, None)[1]


# Liberty units

def test_units_of_the_committed_liberty():
    units = liberty_units(LIBERTY)
    assert units == LibertyUnits(1e-9, 1e-12, 20.0, 80.0, 1.0)

    # 100 ps from 20% to 80% is 0.1 ns; the full swing time would read 0.1667, a doubled one 0.2
    assert units.transition(RAMP) == pytest.approx(0.1, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("values, transition", [
    ({"slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
      "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90}, 0.4 / 3),
    ({"slew_lower_threshold_pct_rise": 0, "slew_lower_threshold_pct_fall": 0,
      "slew_upper_threshold_pct_rise": 100, "slew_upper_threshold_pct_fall": 100}, 1 / 6),
    ({"slew_derate_from_library": 0.5}, 0.05),
    ({"time_unit": '"1ps"'}, 100.0),
])
def test_transition_of_a_copy(tmp_path, values, transition):
    units = liberty_units(liberty_copy(tmp_path, **values))
    assert units.transition(RAMP) == pytest.approx(transition, rel=1e-9, abs=0.0)


def test_load_unit_of_a_copy_in_ff(tmp_path):
    assert liberty_units(liberty_copy(tmp_path, capacitive_load_unit="(1, ff)")).capacitance == 1e-15


@pytest.mark.parametrize("drop, values, message", [
    ("slew_upper_threshold_pct_fall", {}, "no slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library", {}, "no slew_derate_from_library"),
    (None, {"slew_upper_threshold_pct_fall": 70}, "upper slew thresholds of rise and fall differ"),
    (None, {"slew_lower_threshold_pct_rise": 30}, "lower slew thresholds of rise and fall differ"),
    (None, {"time_unit": '"1fs"'}, "no time_unit"),
    (None, {"capacitive_load_unit": "(1, nf)"}, "capacitive_load_unit"),
    (None, {"slew_lower_threshold_pct_rise": 80, "slew_lower_threshold_pct_fall": 80}, "do not give a transition"),
    (None, {"slew_upper_threshold_pct_rise": 100.5, "slew_upper_threshold_pct_fall": 100.5},
     "do not give a transition"),
    (None, {"slew_derate_from_library": 0}, "do not give a transition"),
    (None, {"slew_derate_from_library": "one"}, "not a number"),
])
def test_a_liberty_the_reader_cannot_use(tmp_path, drop, values, message):
    with pytest.raises(StaError, match=message):
        liberty_units(liberty_copy(tmp_path, drop, **values))


def test_a_missing_liberty(tmp_path):
    with pytest.raises(StaError, match="Liberty missing"):
        liberty_units(tmp_path / "none.lib")


# Records of sta/path.tcl

RECORD_LINES = [
    "@sta rc rise arrival=1.997456 wire=0.019502",
    "@sta rc fall arrival=3.313365 wire=0.019521",
    "@sta sdf rise arrival=2.000954 wire=0.023",
    "@sta sdf fall arrival=3.314845 wire=0.021",
]


def output(*lines) -> str:
    return "\n".join(lines) + "\n"


def test_records_of_a_timed_run():
    found = read_records(output("Startpoint: in", *RECORD_LINES, "path.tcl: done"), True)
    assert set(found) == RECORD_KEYS
    assert found[("rc", "rise")] == {"arrival": 1.997456, "wire": 0.019502}
    assert found[("rc", "fall")] == {"arrival": 3.313365, "wire": 0.019521}
    assert found[("sdf", "rise")] == {"arrival": 2.000954, "wire": 0.023}
    assert found[("sdf", "fall")] == {"arrival": 3.314845, "wire": 0.021}


def test_records_of_an_untimed_run():
    assert read_records(output("path.tcl: done"), False) == {}


def test_an_untimed_run_with_a_record():
    with pytest.raises(StaError, match="gave the records"):
        read_records(output(RECORD_LINES[0], "path.tcl: done"), False)


@pytest.mark.parametrize("lines, message", [
    ([*RECORD_LINES, "Warning 1650: point.spef line 62, net spare not found.", "path.tcl: done"], "OpenSTA said"),
    (["Error: point.sdf, line 3 syntax error", *RECORD_LINES, "path.tcl: done"], "OpenSTA said"),
    (RECORD_LINES, "did not end"),
    ([*RECORD_LINES, "path.tcl: done", "Startpoint: in"], "did not end"),
    ([*RECORD_LINES[:3], "@sta sdf fall arrival=3.314845", "path.tcl: done"], "is not read"),
    ([*RECORD_LINES[:3], "@sta spef fall arrival=3.314845 wire=0.021", "path.tcl: done"], "is not read"),
    ([*RECORD_LINES[:3], "@sta sdf fall arrival=late wire=0.021", "path.tcl: done"], "gives no number"),
    ([*RECORD_LINES[:3], "@sta sdf fall arrival=3.314845 wire=nan", "path.tcl: done"], "not a number"),
    ([*RECORD_LINES, RECORD_LINES[1], "path.tcl: done"], "comes twice"),
    ([*RECORD_LINES[:3], "path.tcl: done"], "gave the records"),
])
def test_a_bad_timed_output(lines, message):
    with pytest.raises(StaError, match=message):
        read_records(output(*lines), True)


# OpenSTA on the inv_2 path

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timed")
    files = write_files(folder)
    return files, sta(files, folder / "sta")


def test_timed_run_gives_every_record(timed):
    _, records = timed
    assert set(records) == RECORD_KEYS
    for values in records.values():
        assert 1e-9 < values["arrival"] < 5e-9
        assert 15 * PS < values["wire"] < 25 * PS


def test_sdf_run_takes_each_line_edge_from_its_slot(timed):
    # OpenSTA prints the wire delay to the femtosecond; a swapped slot misses by 2 ps
    _, records = timed
    for line_edge, delay in SDF_DELAYS.items():
        port_edge = PATH.end_edge(line_edge)
        assert records[("sdf", port_edge)]["wire"] == pytest.approx(delay, rel=0.0, abs=0.001 * PS), line_edge


def test_sdf_moves_the_arrival_by_its_wire_delay_alone(timed):
    _, records = timed
    for edge in EDGES:
        moved = records[("sdf", edge)]["arrival"] - records[("rc", edge)]["arrival"]
        wire = records[("sdf", edge)]["wire"] - records[("rc", edge)]["wire"]
        assert moved == pytest.approx(wire, rel=0.0, abs=0.01 * PS), edge


def test_rc_wire_delay_meets_the_elmore_delay_of_the_spef(timed):
    # Second simulation of the RC run: the Elmore delay of the SPEF's own resistors and node capacitances with
    # the receiver's pin from the Liberty at the far node, about 19.53 ps on either edge. OpenSTA's wire delay
    # lies 0.12% under it on the line's fall and 0.04% under it on its rise, so the bound is 0.5%, some 0.1 ps,
    # where a doubled R or C misses by 100%. The receiver's rise and fall capacitance make the two edges' Elmore
    # values only 0.0035 ps apart, so a swapped edge passes here and is left to the SDF slot check.
    files, records = timed
    net = spef.read_spef(files.spef)["line"]
    far = f"{verilog.RECEIVER_INSTANCE}:{PATH.receiver_input}"
    for line_edge in EDGES:
        elmore = elmore_delay(net, far, pin_capacitance(line_edge))
        assert elmore == pytest.approx(LINE_OHMS * (LINE_FARADS / 2 + pin_capacitance(line_edge)), rel=1e-6, abs=0.0)
        wire = records[("rc", PATH.end_edge(line_edge))]["wire"]
        assert wire == pytest.approx(elmore, rel=0.005, abs=0.0), line_edge


def test_untimed_run_gives_nothing(tmp_path):
    assert sta(write_files(tmp_path), tmp_path / "sta", timed=False) == {}


def test_a_spef_without_the_output_net(tmp_path):
    files = write_files(tmp_path)
    cut = tmp_path / "cut.spef"
    cut.write_text(files.spef.read_text().split("*D_NET *3", 1)[0])
    with pytest.raises(StaError, match="exited 1"):
        sta(replace(files, spef=cut), tmp_path / "sta")
    assert "path.tcl: 1 unannotated drivers after read_spef" in (tmp_path / "sta" / "path.out").read_text()


def test_a_spef_with_a_net_not_in_the_design(tmp_path):
    files = write_files(tmp_path)
    extra = tmp_path / "extra.spef"
    text = files.spef.read_text().replace(f"*5 {verilog.RECEIVER_INSTANCE}\n",
                                          f"*5 {verilog.RECEIVER_INSTANCE}\n*6 spare\n")
    extra.write_text(text + "*D_NET *6 1\n*CAP\n1 *6 1\n*END\n")
    with pytest.raises(StaError, match="net spare not found"):
        sta(replace(files, spef=extra), tmp_path / "sta")


def test_a_garbled_sdf_fails_before_opensta(tmp_path):
    files = write_files(tmp_path)
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(files.sdf.read_text().rstrip()[:-1])
    with pytest.raises(StaError):
        sta(replace(files, sdf=garbled), tmp_path / "sta")
    assert not (tmp_path / "sta" / "path.out").exists()


def test_an_sdf_naming_a_pin_that_does_not_exist(tmp_path):
    # The line's own entry stays, so our reader passes the file on and OpenSTA is the one to refuse it
    files = write_files(tmp_path)
    text = files.sdf.read_text()
    entry = next(line for line in text.splitlines() if "INTERCONNECT" in line)
    stray = entry.replace(f"{verilog.RECEIVER_INSTANCE}/{PATH.receiver_input}", f"{verilog.RECEIVER_INSTANCE}/Z")
    wrong = tmp_path / "wrong.sdf"
    wrong.write_text(text.replace(entry, f"{entry}\n{stray}"))
    with pytest.raises(StaError, match="pin receiver/Z not found"):
        sta(replace(files, sdf=wrong), tmp_path / "sta")


@pytest.mark.parametrize("load", [0.1 * FF, 0.49 * FF])
def test_a_load_below_the_table(tmp_path, load):
    # The table starts at 0.0005 pF
    with pytest.raises(StaError, match="total_output_net_capacitance .* lies outside its table"):
        sta(write_files(tmp_path), tmp_path / "sta", load=load)


def test_a_load_just_inside_the_table(tmp_path):
    assert set(sta(write_files(tmp_path), tmp_path / "sta", load=0.51 * FF)) == RECORD_KEYS


def test_an_input_slew_past_the_table(tmp_path):
    # The table ends at 20.48 ns
    with pytest.raises(StaError, match="input_net_transition 20.5.* lies outside its table"):
        sta(write_files(tmp_path), tmp_path / "sta", ramp=ramp_of(20.5))


def test_an_input_slew_just_inside_the_table(tmp_path):
    assert set(sta(write_files(tmp_path), tmp_path / "sta", ramp=ramp_of(20.45))) == RECORD_KEYS


def test_an_input_slew_on_the_last_index_point(tmp_path):
    # OpenSTA prints 20.480001 against the index point 20.480000, one unit of its last printed digit
    assert set(sta(write_files(tmp_path), tmp_path / "sta", ramp=ramp_of(20.48))) == RECORD_KEYS


def test_a_run_without_its_liberty(tmp_path):
    with pytest.raises(StaError, match="Liberty missing"):
        sta(write_files(tmp_path), tmp_path / "sta", liberty=tmp_path / "none.lib")


# Path error against ngspice

def hand_point(spice: dict, length: float = 5e-3) -> StaPoint:
    files = PointFiles(Path("point.v"), Path("point.spef"), Path("point.sdf"))
    return StaPoint("m5w4", "inv_2", length, "tt", files, spice)


def records_of(rc_arrivals: dict, sdf_arrivals: dict) -> dict:
    """Hand records by (run, port edge) from arrivals in ps, each with a 20 ps wire."""
    return {(run, edge): {"arrival": value * PS, "wire": 20 * PS}
            for run, arrivals in (("rc", rc_arrivals), ("sdf", sdf_arrivals)) for edge, value in arrivals.items()}


def sta_path_bound() -> float:
    return next(row["max"] for row in read_config(CONFIG)["spec"] if row["name"] == "sta_path")


def test_path_errors_by_hand():
    # inv_2 turns the line's rise into a fall at the port, so the line's rise is judged on the port's fall
    point = hand_point({"rise": 400 * PS, "fall": 250 * PS})
    errors = path_errors(point, records_of({"fall": 420, "rise": 230}, {"fall": 388, "rise": 265}))
    assert set(errors) == {(run, edge) for run in RUNS for edge in EDGES}
    assert errors[("rc", "rise")] == pytest.approx(5.0, rel=1e-9)
    assert errors[("sdf", "rise")] == pytest.approx(-3.0, rel=1e-9)
    assert errors[("rc", "fall")] == pytest.approx(-8.0, rel=1e-9)
    assert errors[("sdf", "fall")] == pytest.approx(6.0, rel=1e-9)


@pytest.mark.parametrize("errors, wanted", [
    ({("sdf", "rise"): -7.0, ("sdf", "fall"): 3.0, ("rc", "fall"): 12.0}, (7.0, "rise")),
    ({("rc", "fall"): 12.0, ("sdf", "fall"): 3.0, ("sdf", "rise"): -7.0}, (7.0, "rise")),
    ({("sdf", "rise"): 3.0, ("sdf", "fall"): -7.0, ("rc", "rise"): 12.0}, (7.0, "fall")),
    ({("rc", "rise"): 12.0, ("sdf", "fall"): -7.0, ("sdf", "rise"): 3.0}, (7.0, "fall")),
])
def test_worst_error_of_the_sdf_run_in_either_order(errors, wanted):
    assert worst_error(errors) == wanted


def test_worst_error_of_the_rc_run():
    assert worst_error({("sdf", "rise"): 9.0, ("rc", "rise"): -1.0, ("rc", "fall"): 2.0}, "rc") == (2.0, "fall")


def test_worst_error_with_only_the_other_run():
    with pytest.raises(StaError, match="no sdf timing"):
        worst_error({("rc", "rise"): 1.0, ("rc", "fall"): 2.0})


@pytest.mark.parametrize("arrival, error", [(110.01, 10.01), (89.99, -10.01), (109.99, 9.99), (90.01, -9.99)])
def test_path_error_either_side_of_the_sta_path_bound(arrival, error):
    bound = sta_path_bound()
    assert bound == 10
    point = hand_point({"rise": 100 * PS, "fall": 200 * PS})
    records = records_of({"fall": arrival, "rise": 200}, {"fall": arrival, "rise": 200})
    errors = path_errors(point, records)
    assert errors[("sdf", "rise")] == pytest.approx(error, rel=1e-9, abs=0.0)
    value, edge = worst_error(errors)
    assert edge == "rise"
    assert (value > bound) == (abs(error) > bound)
    halving = {point.name: (0.01 * PS, "ngspice full output rise path delay")}
    assert f"path_error_pct = {abs(error):.4f}\n" in bench_text("tt", {}, True, [point], [records], halving)


@pytest.mark.parametrize("delay", [0.0, -100 * PS, float("nan")])
def test_a_non_positive_ngspice_delay(delay):
    point = hand_point({"rise": 100 * PS, "fall": delay})
    with pytest.raises(StaError, match="ngspice's path delay of the line's fall"):
        path_errors(point, records_of({"fall": 100, "rise": 200}, {"fall": 100, "rise": 200}))


# Liberty of each corner

def test_liberties_of_the_project():
    # The paths are the project root's, wherever the command runs
    assert liberties(CONFIG) == {"tt": CONFIG.parent.parent / "build/lib/tt/jiskin_tt.lib"}


def test_liberties_of_a_config_with_no_lib(tmp_path):
    config = tmp_path / "signoff" / "jiskin.toml"
    config.parent.mkdir()
    config.write_text('[[corner]]\nname = "tt"\n\n[[corner]]\nname = "ss"\nlib = []\n')
    with pytest.raises(PendingError, match="no corner has a written Liberty"):
        liberties(config)


def test_liberty_of_each_corner():
    libraries = liberties(CONFIG)
    built = CONFIG.parent.parent / "build/lib/tt/jiskin_tt.lib"
    assert liberty_of("tt", libraries) == (built, True)
    assert liberty_of("ss", libraries) == (built, False)


def test_liberty_of_a_corner_without_one_is_the_first_written():
    libraries = {"ss": Path("ss.lib"), "tt": Path("tt.lib")}
    assert liberty_of("tt", libraries) == (Path("tt.lib"), True)
    assert liberty_of("ff", libraries) == (Path("ss.lib"), False)


# Bench records

def bench_item(files: PointFiles, corner: str, spice: dict) -> dict:
    return {"case": "m5w4", "cell": "inv_2", "length_m": 5e-3, "corner": corner, "files": files.record(),
            "edges": {edge: {"ngspice_full": {"delay_s": 1.0, "path_delay_s": spice[edge]}} for edge in EDGES}}


def test_point_from_a_record(tmp_path):
    files = PointFiles(tmp_path / "point.v", tmp_path / "point.spef", tmp_path / "point.sdf")
    point = point_from_record(bench_item(files, "tt", {"rise": 3.3e-9, "fall": 2.0e-9}))
    assert point == StaPoint("m5w4", "inv_2", 5e-3, "tt", files, {"rise": 3.3e-9, "fall": 2.0e-9})
    assert point.path == PATH


def test_point_from_a_record_missing_a_figure(tmp_path):
    files = PointFiles(tmp_path / "point.v", tmp_path / "point.spef", tmp_path / "point.sdf")
    item = bench_item(files, "tt", {"rise": 3.3e-9, "fall": 2.0e-9})
    del item["edges"]["fall"]["ngspice_full"]["path_delay_s"]
    with pytest.raises(KeyError):
        point_from_record(item)


# Signoff bench text

def test_bench_text_at_a_timed_corner():
    points = [hand_point({"rise": 400 * PS, "fall": 250 * PS}, 1e-3), hand_point({"rise": 100 * PS, "fall": 200 * PS})]
    records = [records_of({"fall": 420, "rise": 230}, {"fall": 388, "rise": 265}),
               records_of({"fall": 104, "rise": 191}, {"fall": 102, "rise": 203})]
    halving = {points[0].name: (0.012 * PS, "ngspice full output fall path delay"),
               points[1].name: (0.034 * PS, "ngspice full output rise path delay")}
    text = bench_text("tt", {"m4w16": "todo:fit:m4w16/tt"}, True, points, records, halving)
    assert re.findall(r"^path_error_pct = (\S+)$", text, re.M) == ["6.0000", "2.0000"]
    assert re.findall(r"^path_halving_ps = (\S+)$", text, re.M) == ["0.0120", "0.0340"]
    assert "# m4w16 at tt: no written ladder, listed as todo:fit:m4w16/tt" in text


def test_bench_text_at_a_timed_corner_without_a_halved_point_fails():
    point = hand_point({"rise": 400 * PS, "fall": 250 * PS})
    with pytest.raises(KeyError):
        bench_text("tt", {}, True, [point], [records_of({"fall": 420, "rise": 230}, {"fall": 388, "rise": 265})], {})


def test_bench_text_at_an_untimed_corner():
    points = [hand_point({"rise": 400 * PS, "fall": 250 * PS}, 1e-3), hand_point({"rise": 100 * PS, "fall": 200 * PS})]
    text = bench_text("ss", {}, False, points, [{}, {}], {})
    assert "path_error_pct" not in text and "path_halving_ps" not in text
    assert text.count("not timed") == 2


# Report of make sta

def test_histogram_of_two_lengths(tmp_path):
    points = [hand_point({"rise": 400 * PS, "fall": 250 * PS}, 1e-3), hand_point({"rise": 100 * PS, "fall": 200 * PS})]
    records = [records_of({"fall": 420, "rise": 230}, {"fall": 388, "rise": 265}),
               records_of({"fall": 104, "rise": 191}, {"fall": 102, "rise": 203})]
    table = rows(points, records)
    assert [(row["length_mm"], row["line_edge"], row["port_edge"], row["rc_error_pct"]) for row in table] == [
        ("1", "rise", "fall", "5.0000"), ("1", "fall", "rise", "-8.0000"),
        ("5", "rise", "fall", "4.0000"), ("5", "fall", "rise", "-4.5000")]
    file = write_histogram(table, "tt", tmp_path / "histogram.png")
    assert file.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.fixture
def sta_config(tmp_path) -> Path:
    config = tmp_path / "signoff" / "jiskin.toml"
    config.parent.mkdir()
    config.write_text(f'[[corner]]\nname = "tt"\nlib = ["{LIBERTY}"]\n')
    return config


def test_make_sta_at_a_timed_and_an_untimed_corner(tmp_path, sta_config, timed, capsys):
    benches, reports = tmp_path / "bench", tmp_path / "report"
    spice = {"rise": 3.3e-9, "fall": 2.0e-9}
    for corner in ("tt", "ss"):
        files = write_files(benches / "files" / corner, corner)
        benches.joinpath(f"bench_{corner}.json").write_text(json.dumps({"points": [bench_item(files, corner, spice)]}))

    assert stage.run(["tt", "ss"], benches, reports, tmp_path / "run", sta_config, 1) == 0
    assert sorted(file.name for file in reports.iterdir()) == [
        "sta_rc_error_tt.csv", "sta_rc_error_tt.png", "sta_ss.txt", "sta_tt.txt"]
    assert capsys.readouterr().out.count("wrote ") == 4

    # The same files as the module's own run, so the same arrivals on each port edge
    _, records = timed
    with (reports / "sta_rc_error_tt.csv").open() as handle:
        table = list(csv.DictReader(handle))
    assert [(row["line_edge"], row["port_edge"]) for row in table] == [("rise", "fall"), ("fall", "rise")]
    for row in table:
        for run in RUNS:
            assert row[f"{run}_ps"] == f"{records[(run, row['port_edge'])]['arrival'] / PS:.3f}"
    assert "worst sdf error" in (reports / "sta_tt.txt").read_text()
    untimed = (reports / "sta_ss.txt").read_text()
    assert "read: m5w4 inv_2 5 mm at ss: point.spef, point.sdf" in untimed
    assert "worst" not in untimed


def test_make_sta_without_a_bench_record(tmp_path, sta_config, capsys):
    assert stage.run(["tt"], tmp_path / "bench", tmp_path / "report", tmp_path / "run", sta_config, 1) == 1
    assert "bench record missing" in capsys.readouterr().err


def test_make_sta_on_a_record_with_no_point(tmp_path, sta_config, capsys):
    benches = tmp_path / "bench"
    benches.mkdir()
    benches.joinpath("bench_tt.json").write_text(json.dumps({"points": []}))
    assert stage.run(["tt"], benches, tmp_path / "report", tmp_path / "run", sta_config, 1) == 1
    assert "no bench point" in capsys.readouterr().err
