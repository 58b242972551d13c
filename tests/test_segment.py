import math

import numpy as np
import pytest

from conftest import ROUND_M5W4, line_text
from jiskin.common import ngspice
from jiskin.common.measure import Timing
from jiskin.ladder import segment
from jiskin.ladder.foster import Ladder
from jiskin.ladder.line import Point

MM = 1e-3
PS = 1e-12

M5W4 = ROUND_M5W4

# A short resistive line: 500 ohm and 0.2 pF on 1 mm
RC_OHMS = 500.0
RC_FARADS = 0.2e-12
RC_LINE = Ladder(RC_OHMS / MM, 0.0)


def elements(text: str) -> list[list[str]]:
    """The instance lines between .subckt and .ends, split into words."""
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [words.split() for words in body if words.strip() and not words.startswith("*")]


def test_segment_ac_gives_the_ladder_impedance(tmp_path):
    # One millimetre, so an element scaled by the length twice comes out a thousand times small
    length = 1 * MM
    frequencies = np.geomspace(10e6, 40e9, 5)
    resistance, inductance = segment.segment_ac(M5W4, length, frequencies, tmp_path)

    wanted_resistance, wanted_inductance = M5W4.impedance(frequencies)
    assert resistance == pytest.approx(wanted_resistance * length, rel=1e-3)
    assert inductance == pytest.approx(wanted_inductance * length, rel=1e-3)


def test_segment_of_the_whole_ladder_chains_every_element():
    rows = elements(segment.subcircuit(M5W4, 2 * MM, "seg"))

    assert [row[0] for row in rows] == ["r0", "linf", "r1", "l1", "r2", "l2", "r3", "l3"]
    assert [row[1:3] for row in rows] == [["a", "n1"], ["n1", "n2"], ["n2", "n3"], ["n2", "n3"],
                                          ["n3", "n4"], ["n3", "n4"], ["n4", "b"], ["n4", "b"]]
    assert float(rows[0][3]) == pytest.approx(16.56, rel=1e-6)
    assert float(rows[1][3]) == pytest.approx(0.492e-9, rel=1e-6)
    assert float(rows[7][3]) == pytest.approx(0.09e-9, rel=1e-6)


def test_ladder_with_neither_sections_nor_l_inf_writes_resistors_only():
    rows = elements(segment.subcircuit(Ladder(8.28 / MM, 0.0), 1 * MM, "seg"))

    assert rows == [["r0", "a", "b", "8.280000e+00"]]


def test_ladder_without_l_inf_writes_no_series_inductor():
    ladder = Ladder(M5W4.r0, 0.0, M5W4.sections)
    rows = elements(segment.subcircuit(ladder, 1 * MM, "seg"))

    inductors = [row for row in rows if row[0].startswith("l")]
    assert [row[0] for row in inductors] == ["l1", "l2", "l3"]
    for row in inductors:
        partner = next(other for other in rows if other[0] == "r" + row[0][1:])
        assert partner[1:3] == row[1:3]


def test_line_puts_half_of_each_section_capacitance_at_either_end():
    capacitance = 0.19e-15 / 1e-6
    text = line_text(M5W4, capacitance, 5 * MM, 4, "wire", near="drive", far="load")
    rows = [line.split() for line in text.splitlines()]

    assert "m=" not in text
    assert not [row for row in rows if row[0].startswith("x")]
    series = [row for row in rows if row[0].endswith("_0")]
    assert [row[0] for row in series] == ["rwire_1_0", "rwire_2_0", "rwire_3_0", "rwire_4_0"]
    assert [row[1] for row in series] == ["drive", "wire_1", "wire_2", "wire_3"]
    last = [row for row in rows if row[0] in ("rwire_4_3", "lwire_4_3")]
    assert [row[2] for row in last] == ["load", "load"]

    capacitors = [row for row in rows if row[0].startswith("c")]
    assert len(capacitors) == 8
    for capacitor in capacitors:
        assert capacitor[2] == "0"
        assert float(capacitor[3]) == pytest.approx(capacitance * 5 * MM / 8, rel=1e-12)
    assert [capacitor[1] for capacitor in capacitors[:2]] == ["drive", "wire_1"]
    assert [capacitor[1] for capacitor in capacitors[-2:]] == ["wire_3", "load"]


def test_line_of_each_section_chains_the_segment_elements():
    text = line_text(M5W4, 0.19e-9, 2 * MM, 1, "wire")
    rows = [line.split() for line in text.splitlines() if not line.startswith("c")]

    assert [row[0] for row in rows] == ["rwire_1_0", "lwire_1_inf", "rwire_1_1", "lwire_1_1", "rwire_1_2",
                                        "lwire_1_2", "rwire_1_3", "lwire_1_3"]
    assert [row[1:3] for row in rows] == [["near", "wire_1_n1"], ["wire_1_n1", "wire_1_n2"],
                                          ["wire_1_n2", "wire_1_n3"], ["wire_1_n2", "wire_1_n3"],
                                          ["wire_1_n3", "wire_1_n4"], ["wire_1_n3", "wire_1_n4"],
                                          ["wire_1_n4", "far"], ["wire_1_n4", "far"]]
    assert float(rows[0][3]) == pytest.approx(16.56, rel=1e-12)
    assert float(rows[1][3]) == pytest.approx(0.492e-9, rel=1e-12)
    assert float(rows[7][3]) == pytest.approx(0.09e-9, rel=1e-12)


@pytest.mark.parametrize("length", [0.0, -1 * MM, math.nan, math.inf])
def test_segment_refuses_a_bad_length(length):
    with pytest.raises(segment.SegmentError, match="segment length"):
        segment.subcircuit(M5W4, length, "seg")


@pytest.mark.parametrize("sections", [0, -2, 1.5, True])
def test_line_refuses_a_bad_section_count(sections):
    with pytest.raises(segment.SegmentError, match="sections"):
        line_text(M5W4, 0.19e-9, 5 * MM, sections, "wire")


@pytest.mark.parametrize("capacitance", [0.0, -0.19e-9, math.nan])
def test_line_refuses_a_bad_capacitance(capacitance):
    with pytest.raises(segment.SegmentError, match="capacitance"):
        line_text(M5W4, capacitance, 5 * MM, 4, "wire")


def test_run_line_on_an_rc_line_gives_the_hand_delay(tmp_path):
    # A near-ideal driver into a near-open end, so the line's own RC sets the delay
    point = Point("rc", 1 * MM, 0.1e-15, 1.0, 5e-12)
    timing = segment.run_line(RC_LINE, RC_FARADS / MM, point, 16, tmp_path)

    rc = RC_OHMS * RC_FARADS
    delay = 0.377 * rc + 0.693 * (point.source_ohms * (RC_FARADS + point.load) + RC_OHMS * point.load)
    assert timing.delay == pytest.approx(delay, rel=0.02)

    # 20% to 80% of the far end of a distributed RC line under a step, from its series solution
    assert timing.slew == pytest.approx(0.565 * rc, rel=0.02)


def test_run_line_fails_when_the_far_end_stops_short_of_80_percent(tmp_path, monkeypatch):
    # Stop between the far end's 50% and 80% crossings
    monkeypatch.setattr(segment, "SETTLE", 1.2)
    point = Point("rc", 1 * MM, 0.1e-15, 1.0, 5e-12)
    with pytest.raises(ngspice.SimulationError, match="far_1_slew") as failure:
        segment.run_line(RC_LINE, RC_FARADS / MM, point, 8, tmp_path)
    assert "far_1_delay" not in str(failure.value)


def test_run_line_fails_when_the_far_end_settles_late(tmp_path, monkeypatch):
    # Stop past the 80% crossing but before twice the time that the late rule allows
    monkeypatch.setattr(segment, "SETTLE", 3.0)
    point = Point("rc", 1 * MM, 0.1e-15, 1.0, 5e-12)
    with pytest.raises(segment.SegmentError, match="after half the settle span"):
        segment.run_line(RC_LINE, RC_FARADS / MM, point, 8, tmp_path)


@pytest.mark.parametrize("margin, fails", [(-0.1 * PS, False), (0.1 * PS, True)])
def test_run_line_takes_the_late_limit_from_the_ramp_end(tmp_path, monkeypatch, margin, fails):
    # A 60 ps slew is a 100 ps ramp from 20 ps, so the ramp ends at 120 ps and crosses 50% at 70 ps.
    # Elmore delay is 100 ohm x 0.205 pF + 500 ohm x 0.105 pF = 73 ps, and half of ten times that is
    # 365 ps, so the far end may reach its 50% time plus its slew up to 485 ps.
    point = Point("late", 1 * MM, 5e-15, 100.0, 60e-12)
    slew = 50 * PS
    delay = 485 * PS + margin - 70 * PS - slew

    # Made-up far-end figures in place of an ngspice run
    monkeypatch.setattr(segment.ngspice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(segment.mna, "reference_figures", lambda netlist, output: {("far", 1): Timing(delay, slew)})

    if fails:
        with pytest.raises(segment.SegmentError, match=r"after half the settle span \(4\.85e-10 s\)"):
            segment.run_line(RC_LINE, RC_FARADS / MM, point, 8, tmp_path)
    else:
        assert segment.run_line(RC_LINE, RC_FARADS / MM, point, 8, tmp_path) == Timing(delay, slew)
