import math

import numpy as np
import pytest

from jiskin.ladder import line
from jiskin.ladder.foster import Ladder, Section
from jiskin.ladder.line import LineError, Point
from jiskin.wire.filament import frequencies

PS = 1e-12

# m5w4-like: R 8.3 ohm/mm at DC to 15.8 at 40 GHz, L 0.41 nH/mm at DC to 0.30, C 0.18 fF/um
M5W4 = Ladder(8300.0, 2.9e-7, (Section(8000.0, 1.2e-7),))
M5W4_C = 1.8e-10

# Four points whose R and L steps all differ
TABLE_F = [1e7, 1e8, 1e9, 1e10]
TABLE_R = [8000.0, 8200.0, 9000.0, 12000.0]
TABLE_L = [4.1e-7, 4.0e-7, 3.5e-7, 3.0e-7]


def uniform(resistance, inductance):
    def impedance(f):
        return resistance + 2j * np.pi * f * inductance
    return impedance


def split(z, f):
    """R and L of a complex Z at f."""
    return z.real, z.imag / (2.0 * np.pi * f)


# Hand values

def test_rc_line_crosses_half_at_0p38_rc():
    # A 1 ps ramp is the step averaged over 1 ps, so from the ramp's 50% point the far end
    # crosses 50% where the step's does, to second order in 1 ps against 76 ps. The series
    # solution gives 0.37875 RC. 100 ohm and 2 pF; with twice the C it reads 0.757 RC.
    point = Point("rc", 10e-3, 0.0, 0.0, 0.6 * PS)
    delay = line.timing(uniform(1e4, 0.0), 2e-10, point).delay
    assert delay / (100.0 * 2e-12) == pytest.approx(0.38, rel=0.01)


def test_lossless_line_behind_its_z0_delays_by_the_flight_time():
    # R = 0 is allowed, nothing divides by it. Z0 44.72 ohm and 44.72 ps of flight; twice the C
    # reads 66.7 ps, twice the L 60.8 ps, and a delay taken from the ramp's start 61.4 ps.
    point = Point("lc", 5e-3, 0.0, math.sqrt(4e-7 / 2e-10), 20 * PS)
    delay = line.timing(uniform(0.0, 4e-7), 2e-10, point).delay
    assert delay == pytest.approx(5e-3 * math.sqrt(4e-7 * 2e-10), rel=0.01, abs=0.0)


# measure

def test_measure_takes_the_first_crossings():
    point = Point("hand", 5e-3, 0.0, 25.0, 30 * PS)
    t = point.source_half + np.arange(7) * PS
    v = [0.0, 0.1, 0.4, 0.7, 0.9, 0.6, 1.0]

    # 20% at 1.333 ps, 50% at 2.333 ps and 80% at 3.5 ps after the source's 50%
    result = line.measure(t, v, point)
    assert result.delay == pytest.approx(7.0 / 3.0 * PS, rel=1e-9)
    assert result.slew == pytest.approx((3.5 - 4.0 / 3.0) * PS, rel=1e-9)


@pytest.mark.parametrize("t, v, message", [
    ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.3, 0.6, 0.79, 0.7], "never rises through 80%"),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 0.3, 0.6, 1.0], "does not rise"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, math.nan, 0.6, 1.0], "not a number"),
])
def test_measure_refuses_a_bad_waveform(t, v, message):
    point = Point("hand", 5e-3, 0.0, 25.0, 30 * PS)
    with pytest.raises(LineError, match=message):
        line.measure(np.array(t) * PS, v, point)


# reference_impedance

@pytest.mark.parametrize("f, resistance, inductance", [
    (10**8.5, 8600.0, 3.75e-7),  # halfway in log f between 100 MHz and 1 GHz
    (10**9.25, 9750.0, 3.375e-7),  # a quarter into the last interval
    (1e6, 8000.0, 4.1e-7),  # below the first point
    (4e10, 12000.0, 3.0e-7),  # above the top point, held
])
def test_reference_impedance_between_and_beyond_the_points(f, resistance, inductance):
    z = line.reference_impedance(TABLE_F, TABLE_R, TABLE_L)(np.array([f]))
    assert split(z, f) == (pytest.approx([resistance], rel=1e-12), pytest.approx([inductance], rel=1e-12))


def test_reference_impedance_holds_r_at_0_hz():
    assert line.reference_impedance(TABLE_F, TABLE_R, TABLE_L)(np.array([0.0]))[0] == 8000.0


def test_reference_impedance_continued_above_the_top_point():
    # At 4 times the top: R = 12000 x 2, L = 3e-7 - 12000 / (2 pi 1e10) x (1 - 1/2)
    z = line.reference_impedance(TABLE_F, TABLE_R, TABLE_L, above="continued")(np.array([4e10]))
    assert split(z, 4e10) == (pytest.approx([24000.0], rel=1e-12), pytest.approx([2.0450703e-7], rel=1e-7))


def test_a_table_of_the_ladder_times_like_the_ladder():
    # The interpolated R and L are not a causal pair, and the precursor that wraps onto the
    # window's end must not count as unsettled
    grid = frequencies()
    impedance = line.reference_impedance(grid, *M5W4.impedance(grid))
    table = line.timing(impedance, M5W4_C, line.POINTS[1])
    ladder = line.timing(M5W4.z, M5W4_C, line.POINTS[1])
    assert table.delay == pytest.approx(ladder.delay, rel=1e-3)
    assert table.slew == pytest.approx(ladder.slew, rel=1e-3)


@pytest.mark.parametrize("table, above, message", [
    ((TABLE_F[::-1], TABLE_R, TABLE_L), "held", "do not rise"),
    ((TABLE_F, [8000.0, 0.0, 9000.0, 12000.0], TABLE_L), "held", "resistance"),
    ((TABLE_F, TABLE_R, [4.1e-7, math.inf, 3.5e-7, 3e-7]), "held", "inductance"),
    ((TABLE_F, TABLE_R[:3], TABLE_L), "held", "3 resistances"),
    ((TABLE_F, TABLE_R, TABLE_L), "beyond", "'beyond'"),
    ((TABLE_F, TABLE_R, [4.1e-7, 4e-7, 3.5e-7, 1e-7]), "continued", "Lext"),
])
def test_reference_impedance_refuses_a_bad_table(table, above, message):
    with pytest.raises(LineError, match=message):
        line.reference_impedance(*table, above=above)


# distributed and sectioned

F = np.array([0.0, 1e8, 1e9, 1e10, 4e10])


def test_many_sections_meet_the_distributed_line():
    # 2048 sections stay 3.4e-6 off at 40 GHz
    point = line.POINTS[1]
    exact = line.distributed(M5W4.z, M5W4_C, point, F)
    assert np.max(np.abs(line.sectioned(M5W4.z, M5W4_C, point, 2048, F) - exact)) < 1e-5


def test_one_section_misses_the_distributed_line():
    # 0.36 off at 10 GHz
    point = line.POINTS[1]
    exact = line.distributed(M5W4.z, M5W4_C, point, F)
    assert np.abs(line.sectioned(M5W4.z, M5W4_C, point, 1, F) - exact)[3] > 0.1


def test_both_forms_pass_0_hz_unchanged():
    point = line.POINTS[0]
    assert line.distributed(M5W4.z, M5W4_C, point, F)[0] == 1.0
    assert line.sectioned(M5W4.z, M5W4_C, point, 7, F)[0] == 1.0


# section_count

def test_section_count_meets_its_share():
    point = line.POINTS[1]
    sections, delay_change, slew_change = line.section_count(M5W4.z, M5W4_C, point)
    exact = line.timing(M5W4.z, M5W4_C, point)
    found = line.timing(M5W4.z, M5W4_C, point, sections)

    assert sections & (sections - 1) == 0
    assert found.delay / exact.delay - 1.0 == pytest.approx(delay_change, abs=1e-12)
    assert found.slew / exact.slew - 1.0 == pytest.approx(slew_change, abs=1e-12)
    assert max(abs(delay_change), abs(slew_change)) <= 5e-4


def test_section_count_stops_at_most():
    with pytest.raises(LineError, match="r25_s20: 8 sections still miss"):
        line.section_count(M5W4.z, M5W4_C, line.POINTS[1], most=8)


@pytest.mark.parametrize("changes, chosen", [
    # A lucky landing at 4 is followed by a miss at 8, so the count is 16
    ([(4, 1e-4, 2e-4), (8, 1e-4, 6e-4), (16, 1e-4, 1e-4), (32, 1e-5, 1e-5)], 16),
    ([(4, 6e-4, 2e-4), (8, 1e-4, 1e-4), (16, 1e-4, 1e-4), (32, 1e-5, 1e-5)], 8),
    ([(4, 1e-4, -6e-4), (8, -6e-4, 1e-4), (16, -5e-4, 5e-4)], 16),
])
def test_settled_count_follows_the_last_miss(changes, chosen):
    assert line.settled(changes, 5e-4, "r25_s20")[0] == chosen


@pytest.mark.parametrize("changes", [[(4, 1e-4, 1e-4), (8, 1e-4, 5.01e-4)], [(8, math.nan, 1e-4)], []])
def test_settled_count_fails_when_the_last_count_misses(changes):
    with pytest.raises(LineError, match="r25_s20"):
        line.settled(changes, 5e-4, "r25_s20")


# Bad inputs

@pytest.mark.parametrize("fields, message", [
    ((0.0, 5e-15, 25.0, 20e-12), "length 0.0 m is not positive"),
    ((5e-3, -1e-15, 25.0, 20e-12), "load -1e-15 F is below zero"),
    ((5e-3, 5e-15, -25.0, 20e-12), "source resistance -25.0 ohm is below zero"),
    ((5e-3, 5e-15, 25.0, 0.0), "slew 0.0 s is not positive"),
    ((5e-3, 5e-15, 25.0, math.nan), "slew nan s is not a number"),
])
def test_point_refuses_a_bad_value(fields, message):
    with pytest.raises(LineError, match=f"point bad: {message}"):
        Point("bad", *fields)


@pytest.mark.parametrize("capacitance, sections, message", [
    (0.0, None, "capacitance 0.0 F/m"),
    (-1.8e-10, None, "capacitance -1.8e-10 F/m"),
    (M5W4_C, 0, "sections is 0"),
    (M5W4_C, 2.5, "sections is 2.5"),
])
def test_timing_refuses_a_bad_line(capacitance, sections, message):
    with pytest.raises(LineError, match=message):
        line.timing(M5W4.z, capacitance, line.POINTS[0], sections)


def test_an_unsettled_response_fails():
    # RC of 200 ns outlasts the longest window, 131 ns
    point = Point("slow", 10e-3, 0.0, 0.0, 20 * PS)
    with pytest.raises(LineError, match="slow: the far end has not settled"):
        line.timing(uniform(1e7, 0.0), 2e-10, point)


# Near end and wire delay

def pi_section(impedance, capacitance, point, f):
    """V_near / V_source and V_far / V_source of one pi section by hand, for f above 0 Hz."""
    s = 2j * np.pi * f
    series = impedance(f) * point.length
    half = s * capacitance * point.length / 2.0
    far_admittance = half + s * point.load
    near_admittance = half + 1.0 / (series + 1.0 / far_admittance)
    near = 1.0 / (1.0 + point.source_ohms * near_admittance)
    return near, near / (1.0 + series * far_admittance)


@pytest.mark.parametrize("end, which", [("near", 0), ("far", 1)])
def test_one_pi_section_by_hand(end, which):
    point = line.POINTS[1]
    f = np.array([1e8, 1e9, 1e10, 4e10])
    found = line.sectioned(M5W4.z, M5W4_C, point, 1, f, end=end)
    assert found == pytest.approx(pi_section(M5W4.z, M5W4_C, point, f)[which], rel=1e-12, abs=0.0)
    assert line.sectioned(M5W4.z, M5W4_C, point, 1, [0.0], end=end)[0] == 1.0


def test_many_sections_meet_the_distributed_near_end():
    point = line.POINTS[1]
    exact = line.distributed(M5W4.z, M5W4_C, point, F, end="near")
    assert exact[0] == 1.0
    assert np.max(np.abs(line.sectioned(M5W4.z, M5W4_C, point, 2048, F, end="near") - exact)) < 1e-5


@pytest.mark.parametrize("form", ["distributed", "sectioned"])
@pytest.mark.parametrize("end", ["middle", "Far", None])
def test_a_bad_end_fails(form, end):
    point = line.POINTS[1]
    with pytest.raises(LineError, match="not 'far' or 'near'"):
        if form == "distributed":
            line.distributed(M5W4.z, M5W4_C, point, F, end=end)
        else:
            line.sectioned(M5W4.z, M5W4_C, point, 4, F, end=end)


# 41.4 ohm and 0.934 pF of m5w4 into 5 fF, behind 2 kohm and a 1 ns ramp, which are slow beside the line
SLOW = Point("slow", 5e-3, 5e-15, 2000.0, 1000 * PS)
RC_R0, RC_C = 8.28e3, 0.1868e-9


def test_rc_wire_delay_behind_a_slow_source_is_elmore():
    elmore = RC_R0 * SLOW.length * (RC_C * SLOW.length / 2.0 + SLOW.load)
    delay, _ = line.wire_delay(Ladder(RC_R0, 0.0).z, RC_C, SLOW)

    # pytest.approx adds 1e-12 to any tolerance unless abs is given, five times the 1% here
    assert delay == pytest.approx(elmore, rel=0.01, abs=0.0)

    doubled, _ = line.wire_delay(Ladder(RC_R0, 0.0).z, 2.0 * RC_C, SLOW)
    assert doubled != pytest.approx(elmore, rel=0.01, abs=0.0)


def test_wire_section_count_meets_its_share():
    point = line.POINTS[1]
    count, change = line.wire_section_count(M5W4.z, M5W4_C, point, 0.01, 64)
    exact, samples = line.wire_delay(M5W4.z, M5W4_C, point)
    found, _ = line.wire_delay(M5W4.z, M5W4_C, point, count, samples)

    assert count & (count - 1) == 0
    assert found / exact - 1.0 == pytest.approx(change, abs=1e-12)
    assert abs(change) <= 0.01

    # 4 sections, 0.53% off; 2 miss
    missed, _ = line.wire_delay(M5W4.z, M5W4_C, point, count // 2, samples)
    assert abs(missed / exact - 1.0) > 0.01


@pytest.mark.parametrize("share, most, message", [
    (0.0, 64, "share 0.0"),
    (1.0, 64, "share 1.0"),
    (0.01, 0, "most is 0"),
])
def test_wire_section_count_refuses_a_bad_limit(share, most, message):
    with pytest.raises(LineError, match=message):
        line.wire_section_count(M5W4.z, M5W4_C, line.POINTS[1], share, most)
