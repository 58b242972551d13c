import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import assert_figures_agree
from jiskin.common import ngspice
from jiskin.common.measure import Timing
from jiskin.sim import mna
from jiskin.sim.mna import Edge, Limits, MnaError, Netlist, Pwl, Result

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9


def rising_crossings(result: Result, node: str, level: float, count: int) -> list:
    found = []
    after = 0.0
    for _ in range(count):
        found.append(mna.crossing(result.times, result.wave(node), level, "rise", after, node))
        after = found[-1] + PS
    return found


# RC step

def rc_step(edge: float, driven_node: str = "in") -> Netlist:
    netlist = Netlist("rc step")
    netlist.voltage("vin", driven_node, "0", Pwl((0.0, edge), (0.0, 1.0)))
    netlist.resistor("rdriver", driven_node, "out", 1e3)
    netlist.capacitor("cload", "out", "0", 1e-12)
    netlist.probe("out", "out", 0.0, 1.0, [Edge("rise", 0.0, edge / 2.0)])
    return netlist


def test_rc_step_delay_and_slew():
    # A 50 ps ramp on a 1 ns RC adds RC (edge / RC)^2 / 24 to the delay from the ramp's middle, 0.015%
    rc = 1e3 * 1e-12
    netlist = rc_step(50 * PS)
    result = mna.transient(netlist, 3 * NS)
    figures = mna.measure(netlist, result)
    assert figures.keys() == {("out", 1)}
    assert figures[("out", 1)].delay == pytest.approx(math.log(2.0) * rc, rel=1e-3)
    assert figures[("out", 1)].slew == pytest.approx(math.log(4.0) * rc, rel=1e-3)


def test_node_named_as_its_source():
    netlist = rc_step(50 * PS, driven_node="vin")
    result = mna.transient(netlist, 3 * NS, nodes=["vin"])
    assert result.wave("vin")[-1] == pytest.approx(1.0, rel=1e-12)
    assert mna.measure(netlist, result)[("out", 1)].delay == pytest.approx(math.log(2.0) * 1 * NS, rel=1e-3)


# LC resonance

def test_lc_period():
    # The 1 ohm in series gives a Q of 32 and lengthens the period by 1 / (8 Q^2), about 1e-4
    inductance, capacitance = 1e-9, 1e-12
    netlist = Netlist("lc ring")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 20 * PS), (0.0, 1.0)))
    netlist.resistor("rseries", "in", "a", 1.0)
    netlist.inductor("lseries", "a", "out", inductance)
    netlist.capacitor("ctank", "out", "0", capacitance)
    result = mna.transient(netlist, 1 * NS, nodes=["out"])

    # Rising passes through the final value, one a period
    times = rising_crossings(result, "out", 1.0, 5)
    periods = np.diff(times)
    period = 2.0 * math.pi * math.sqrt(inductance * capacitance)
    assert periods == pytest.approx([period] * 4, rel=1e-3)
    assert result.wave("out").max() > 1.9


# Mutual inductance

PRIMARY, SECONDARY = 1e-9, 4e-9
RAMP_START, RAMP_END, RAMP_AMPS = 0.2 * NS, 1.2 * NS, 10e-3
LOAD = 100.0


def coupled(k: float, flipped: bool = False) -> Netlist:
    """A current ramp into the primary and a secondary loaded by 100 ohm, so a 40 ps time constant."""
    netlist = Netlist(f"coupled pair k {k}" + (" flipped" if flipped else ""))
    netlist.current("iramp", "0", "p", Pwl((0.0, RAMP_START, RAMP_END), (0.0, 0.0, RAMP_AMPS)))
    netlist.inductor("lprimary", "p", "0", PRIMARY)
    netlist.inductor("lsecondary", *(("0", "s") if flipped else ("s", "0")), SECONDARY)
    netlist.coupling("kpair", "lprimary", "lsecondary", k)
    netlist.resistor("rload", "s", "0", LOAD)

    # Crossings of the hand figure M di1/dt on the ramp's start and end
    induced = (-1.0 if flipped else 1.0) * k * math.sqrt(PRIMARY * SECONDARY) * RAMP_AMPS / (RAMP_END - RAMP_START)
    first, second = ("rise", "fall") if induced > 0.0 else ("fall", "rise")
    netlist.probe("secondary", "s", min(0.0, induced), max(0.0, induced),
                  [Edge(first, 0.0, RAMP_START), Edge(second, RAMP_END, RAMP_END)])
    return netlist


@pytest.mark.parametrize("k, flipped, induced", [(0.5, False, 10e-3), (-0.5, False, -10e-3), (0.25, False, 5e-3),
                                                 (0.5, True, -10e-3)])
def test_mutual_voltage_and_dot_sign(k, flipped, induced):
    # M = k sqrt(1 nH x 4 nH) = 2k nH on a ramp of 10 mA per ns
    netlist = coupled(k, flipped)
    result = mna.transient(netlist, 2 * NS, nodes=["s", "p"])
    middle = (RAMP_START + RAMP_END) / 2.0
    assert np.interp(middle, result.times, result.wave("s")) == pytest.approx(induced, rel=1e-3)
    assert np.interp(middle, result.times, result.wave("p")) == pytest.approx(10e-3, rel=1e-3)
    assert np.interp(RAMP_START / 2.0, result.times, result.wave("s")) == 0.0
    assert abs(result.wave("s")[-1]) < 1e-6 * abs(induced)


@pytest.mark.parametrize("k, flipped", [(0.5, False), (-0.5, False), (0.5, True)])
def test_mutual_against_ngspice(k, flipped, tmp_path):
    netlist = coupled(k, flipped)
    ours = mna.measure(netlist, mna.transient(netlist, 2 * NS))
    output = ngspice.run(netlist.deck(2 * NS, netlist.largest_step()), tmp_path, "coupled.sp")
    assert_figures_agree(ours, mna.reference_figures(netlist, output))

    # The two backward Euler steps after each corner lag the edge by 0.15 ps, half a percent of its delay
    time_constant = SECONDARY / LOAD
    for number in (1, 2):
        assert ours[("secondary", number)].delay == pytest.approx(math.log(2.0) * time_constant, rel=1e-2)
        assert ours[("secondary", number)].slew == pytest.approx(math.log(4.0) * time_constant, rel=1e-3)


# Current source

@pytest.mark.parametrize("a, b, sign", [("0", "n", 1.0), ("n", "0", -1.0)])
def test_current_source_flows_into_second_node(a, b, sign):
    netlist = Netlist("current into resistor")
    netlist.current("isink", a, b, Pwl((0.0, 1 * NS, 2 * NS), (0.0, 3e-3, 1e-3)))
    netlist.resistor("rsense", "n", "0", 500.0)
    result = mna.transient(netlist, 3 * NS, nodes=["n"])
    wave = result.wave("n")
    for time, volts in ((0.5 * NS, 0.75), (1 * NS, 1.5), (1.75 * NS, 0.75), (3 * NS, 0.5)):
        assert np.interp(time, result.times, wave) == pytest.approx(sign * volts, rel=1e-9)


# Crossings and timing on hand-made waveforms

STEEP_FIRST = (np.array([0.0, 1.0, 3.0, 7.0]), np.array([0.0, 1.0, 0.0, 1.0]))
SHALLOW_FIRST = (np.array([0.0, 4.0, 6.0, 7.0]), np.array([0.0, 1.0, 0.0, 1.0]))


@pytest.mark.parametrize("wave, sense, after, expected", [
    (STEEP_FIRST, "rise", 0.0, 0.3),
    (STEEP_FIRST, "fall", 0.0, 2.4),
    (STEEP_FIRST, "rise", 1.0, 4.2),
    (STEEP_FIRST, "rise", 0.3, 0.3),
    (STEEP_FIRST, "rise", 0.31, 4.2),
    (SHALLOW_FIRST, "rise", 0.0, 1.2),
    (SHALLOW_FIRST, "fall", 0.0, 5.4),
    (SHALLOW_FIRST, "rise", 4.0, 6.3),
])
def test_crossing_interpolates_first_after(wave, sense, after, expected):
    times, values = wave
    assert mna.crossing(times, values, 0.3, sense, after, "hand") == pytest.approx(expected, rel=1e-12)


def test_crossing_after_the_last_edge():
    times, values = SHALLOW_FIRST
    with pytest.raises(MnaError, match=re.escape("hand: never crosses 0.3 on a fall after 5.5 s")):
        mna.crossing(times, values, 0.3, "fall", 5.5, "hand")


def test_crossing_of_a_level_never_reached():
    times, values = STEEP_FIRST
    with pytest.raises(MnaError, match=re.escape("probe far: never crosses 1.2 on a rise after 0 s")):
        mna.crossing(times, values, 1.2, "rise", 0.0, "probe far")


def test_crossing_in_the_wrong_sense():
    times, values = np.array([0.0, 1.0, 2.0]), np.array([1.0, 1.0, 0.0])
    with pytest.raises(MnaError, match=re.escape("ramp: never crosses 0.5 on a rise after 0 s")):
        mna.crossing(times, values, 0.5, "rise", 0.0, "ramp")
    with pytest.raises(MnaError, match="edge sense 'up' is neither rise nor fall"):
        mna.crossing(times, values, 0.5, "up", 0.0, "ramp")


def test_measure_both_edges_of_a_hand_wave():
    # Rise 0 to 2 V over 1 to 3 ns, fall over 6 to 10 ns
    netlist = Netlist("hand pulse")
    netlist.probe("pulse", "x", 0.0, 2.0, [Edge("rise", 0.0, 1.5e-9), Edge("fall", 4e-9, 6.5e-9)])
    times = np.array([0.0, 1.0, 3.0, 6.0, 10.0, 12.0]) * NS
    result = Result("hand pulse", times, {"x": np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.0])}, 0, 0, 0)
    figures = mna.measure(netlist, result)
    assert figures[("pulse", 1)].delay == pytest.approx(0.5e-9, rel=1e-12)
    assert figures[("pulse", 1)].slew == pytest.approx(1.2e-9, rel=1e-12)
    assert figures[("pulse", 2)].delay == pytest.approx(1.5e-9, rel=1e-12)
    assert figures[("pulse", 2)].slew == pytest.approx(2.4e-9, rel=1e-12)


def test_timing_of_rise_and_fall():
    rise = mna.timing({"t20": 1.0, "t50": 1.5, "t80": 2.5}, Edge("rise", 0.0, 0.2), "rise")
    fall = mna.timing({"t20": 2.5, "t50": 1.5, "t80": 1.0}, Edge("fall", 0.0, 0.2), "fall")
    assert (rise.delay, rise.slew) == pytest.approx((1.3, 1.5))
    assert (fall.delay, fall.slew) == pytest.approx((1.3, 1.5))
    assert fall.slew > 0.0


@pytest.mark.parametrize("sense, found", [
    ("rise", {"t20": 2.5, "t50": 1.5, "t80": 1.0}),
    ("fall", {"t20": 1.0, "t50": 1.5, "t80": 2.5}),
])
def test_timing_of_crossings_out_of_order(sense, found):
    with pytest.raises(MnaError, match=f"edge: crossings out of order on a {sense}"):
        mna.timing(found, Edge(sense, 0.0, 0.0), "edge")


# Netlist errors

def driven(title: str = "bad deck") -> Netlist:
    netlist = Netlist(title)
    netlist.voltage("vin", "in", "0", Pwl((0.0, 100 * PS), (0.0, 1.0)))
    netlist.resistor("rdriver", "in", "out", 1e3)
    return netlist


def test_node_behind_a_capacitor_floats():
    netlist = driven()
    netlist.capacitor("cseries", "out", "island", 1e-15)
    with pytest.raises(MnaError, match="bad deck: node island has no DC path to ground"):
        netlist.check()
    with pytest.raises(MnaError, match="bad deck: node island has no DC path to ground"):
        mna.transient(netlist, 1 * NS)


def test_node_only_on_a_current_source_floats():
    netlist = driven()
    netlist.current("iinject", "0", "dangling", Pwl((0.0, 100 * PS), (0.0, 1e-3)))
    with pytest.raises(MnaError, match="bad deck: node dangling has no DC path to ground"):
        netlist.check()


@pytest.mark.parametrize("kind, name", [("resistor", "rbad"), ("capacitor", "cbad"), ("inductor", "lbad")])
@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_element_value_not_positive(kind, name, value):
    netlist = driven()
    with pytest.raises(MnaError, match=re.escape(f"bad deck: {name} is {value!r}; an element value must be positive")):
        getattr(netlist, kind)(name, "out", "0", value)
    assert len(netlist.elements) == 2


@pytest.mark.parametrize("k", [0.0, 1.0, -1.0, 1.5])
def test_coupling_out_of_range(k):
    netlist = driven()
    netlist.inductor("lone", "out", "0", 1e-9)
    netlist.inductor("ltwo", "in", "0", 2e-9)
    message = f"bad deck: coupling kpair is {k!r}; a coupling lies strictly between -1 and 1 and is not 0"
    with pytest.raises(MnaError, match=re.escape(message)):
        netlist.coupling("kpair", "lone", "ltwo", k)


@pytest.mark.parametrize("first, second, missing", [("lone", "lthree", "lthree"), ("lthree", "lone", "lthree"),
                                                    ("lone", "rdriver", "rdriver")])
def test_coupling_of_an_unknown_inductor(first, second, missing):
    netlist = driven()
    netlist.inductor("lone", "out", "0", 1e-9)
    with pytest.raises(MnaError, match=f"coupling kpair names '{missing}', which is no inductor before it"):
        netlist.coupling("kpair", first, second, 0.5)


@pytest.mark.parametrize("deck, message", [
    ("mna_bipolar.sp", "pull-down of a bipolar driver on a wire, line 4: unknown element q1"),
    ("mna_subcircuit.sp", "wire behind a buffer cell, line 3: unknown element x1"),
])
def test_read_unknown_card(deck, message):
    with pytest.raises(MnaError, match=f"^{re.escape(message)}$"):
        mna.read((CASES / deck).read_text())


@pytest.mark.parametrize("other", ["rdriver in out 1k", Edge("rise", 0.0, 0.0), None])
def test_add_of_another_type(other):
    with pytest.raises(MnaError, match="bad deck: unknown element"):
        driven().add(other)


@pytest.mark.parametrize("times", [(0.0, 1e-9, 1e-9), (0.0, 2e-9, 1e-9)])
def test_pwl_times_do_not_rise(times):
    with pytest.raises(MnaError, match=re.escape(f"PWL times do not rise: {times[2]!r} s follows {times[1]!r} s")):
        Pwl(times, (0.0, 1.0, 0.0))


def test_pwl_times_do_not_rise_in_a_deck():
    message = "falling time, line 2: PWL times do not rise: 5e-10 s follows 1e-09 s"
    with pytest.raises(MnaError, match=re.escape(message)):
        mna.read("* falling time\nvin in 0 pwl(0 0 1n 1 0.5n 0)\nrload in 0 1k\n")


def test_read_joins_continuation_lines():
    netlist = mna.read("* continued\nvin in 0 pwl(0 0\n+ 1n 1)\n+\nrload in 0\n+1k\n")

    assert netlist.elements[0].wave == Pwl((0.0, 1e-9), (0.0, 1.0))
    assert netlist.elements[1].value == 1e3


def test_read_continuation_before_any_card():
    with pytest.raises(MnaError, match="line 2: a continuation line follows no card"):
        mna.read("* orphan\n+ 1k\nrload in 0 1k\n")


@pytest.mark.parametrize("times, values", [((0.0, 1e-9), (0.0,)), ((0.0,), (0.0, 1.0)), ((), ())])
def test_pwl_counts_differ(times, values):
    with pytest.raises(MnaError, match=f"PWL needs as many values as times and at least one of each, "
                                       f"got {len(times)} times and {len(values)} values"):
        Pwl(times, values)


def test_pwl_odd_count_in_a_deck():
    with pytest.raises(MnaError, match="odd line, line 2: pwl has an odd count of numbers"):
        mna.read("* odd line\nvin in 0 pwl(0 0 1n)\nrload in 0 1k\n")


def test_duplicate_element_name():
    netlist = driven()
    with pytest.raises(MnaError, match="bad deck: element rdriver appears twice"):
        netlist.resistor("rdriver", "out", "0", 2e3)


@pytest.mark.parametrize("kind, name, letter", [
    ("resistor", "cload", "r"), ("capacitor", "rload", "c"), ("inductor", "kwire", "l"),
    ("voltage", "isupply", "v"), ("current", "vsupply", "i"), ("resistor", "Rload", "r"),
])
def test_element_name_with_wrong_letter(kind, name, letter):
    netlist = driven()
    value = Pwl((0.0, 1e-9), (0.0, 1.0)) if kind in ("voltage", "current") else 1e-12
    with pytest.raises(MnaError, match=f"name '{name}' must be a lower-case word starting with '{letter}'"):
        getattr(netlist, kind)(name, "out", "0", value)


def test_coupling_name_with_wrong_letter():
    netlist = driven()
    netlist.inductor("lone", "out", "0", 1e-9)
    netlist.inductor("ltwo", "in", "0", 2e-9)
    with pytest.raises(MnaError, match="coupling name 'lpair' must be a lower-case word starting with 'k'"):
        netlist.coupling("lpair", "lone", "ltwo", 0.5)


# Feedthrough

FEED, FEED_LOAD, FEED_RESISTANCE = 100e-15, 50e-15, 1e3
FEED_START, FEED_RAMP = 0.2 * NS, 1 * NS
# The load and the resistor give 50 ps, so the output has settled to 5e-5 halfway along the 1 ns ramp
FEED_TAU = FEED_RESISTANCE * FEED_LOAD


def feedthrough(value: float, sense: str = "rise") -> Netlist:
    """A ramp on the control through a feedthrough into a resistor to ground, with a little load beside it."""
    low, high = (0.0, 1.8) if sense == "rise" else (1.8, 0.0)
    netlist = Netlist(f"feedthrough {value!r} on a {sense}")
    netlist.voltage("vin", "in", "0", Pwl((0.0, FEED_START, FEED_START + FEED_RAMP), (low, low, high)))
    netlist.add(mna.Feedthrough("ffeed", "in", "out", value))
    netlist.resistor("rload", "out", "0", FEED_RESISTANCE)
    netlist.capacitor("cload", "out", "0", FEED_LOAD)
    return netlist


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("value", [FEED, -FEED], ids=["positive", "negative"])
def test_feedthrough_by_hand(value, sense):
    # The feedthrough puts C dV/dt into out, so v = R C dV/dt once the load has settled
    slope = (1.8 if sense == "rise" else -1.8) / FEED_RAMP
    result = mna.transient(feedthrough(value, sense), 2 * NS, nodes=["out"])
    wave = result.wave("out")
    assert np.interp(FEED_START + FEED_RAMP / 2.0, result.times, wave) == pytest.approx(
        FEED_RESISTANCE * value * slope, rel=2e-4)
    assert wave[0] == 0.0
    assert abs(wave[-1]) < 1e-6


def test_feedthrough_against_ngspice(tmp_path):
    # Both signs in one deck, each into a resistor and load of its own
    netlist = feedthrough(FEED)
    netlist.title = "feedthrough of both signs"
    netlist.add(mna.Feedthrough("fback", "in", "back", -FEED))
    netlist.resistor("rback", "back", "0", FEED_RESISTANCE)
    netlist.capacitor("cback", "back", "0", FEED_LOAD)
    level = FEED_RESISTANCE * FEED * 1.8 / FEED_RAMP
    end = FEED_START + FEED_RAMP
    netlist.probe("out", "out", 0.0, level, [Edge("rise", 0.0, FEED_START), Edge("fall", end, end)])
    netlist.probe("back", "back", -level, 0.0, [Edge("fall", 0.0, FEED_START), Edge("rise", end, end)])

    ours = mna.measure(netlist, mna.transient(netlist, 2 * NS))
    output = ngspice.run(netlist.deck(2 * NS, netlist.largest_step()), tmp_path, "feedthrough.sp")
    reference = mna.reference_figures(netlist, output)
    assert len(reference) == 4
    assert_figures_agree(ours, reference)
    for figure in reference.values():
        assert figure.delay == pytest.approx(math.log(2.0) * FEED_TAU, rel=1e-2)
        assert figure.slew == pytest.approx(math.log(4.0) * FEED_TAU, rel=1e-2)


@pytest.mark.parametrize("control, output, value, message", [
    ("0", "out", FEED, "feedthrough ffeed from 0 into out needs two nodes other than ground"),
    ("in", "0", FEED, "feedthrough ffeed from in into 0 needs two nodes other than ground"),
    ("out", "out", FEED, "feedthrough ffeed from out into out needs two nodes other than ground"),
    ("in", "out", 0.0, "feedthrough ffeed is 0"),
], ids=["control on ground", "output on ground", "one node", "zero"])
def test_feedthrough_refuses_its_nodes_or_value(control, output, value, message):
    netlist = driven()
    with pytest.raises(MnaError, match=f"^bad deck: {message}$"):
        netlist.add(mna.Feedthrough("ffeed", control, output, value))
    assert len(netlist.elements) == 2


def test_feedthrough_name_with_wrong_letter():
    with pytest.raises(MnaError, match="feedthrough name 'cfeed' must be a lower-case word starting with 'f'"):
        driven().add(mna.Feedthrough("cfeed", "in", "out", FEED))


def test_feedthrough_is_no_path_to_ground():
    netlist = driven()
    netlist.add(mna.Feedthrough("ffeed", "out", "island", FEED))
    netlist.capacitor("cisland", "island", "0", FEED_LOAD)
    with pytest.raises(MnaError, match="bad deck: node island has no DC path to ground"):
        netlist.check()


@pytest.mark.parametrize("card", ["cffeed", "vffeed"])
def test_element_named_as_a_card_of_a_feedthrough_fails(card):
    netlist = feedthrough(FEED)
    with pytest.raises(MnaError, match=f"element {card} appears twice"):
        if card[0] == "c":
            netlist.capacitor(card, "out", "0", FEED_LOAD)
        else:
            netlist.voltage(card, "out", "0", Pwl((0.0,), (0.0,)))


def test_feedthrough_written_after_an_element_of_its_card_name_fails():
    netlist = driven()
    netlist.capacitor("cffeed", "out", "0", FEED_LOAD)
    with pytest.raises(MnaError, match="element cffeed appears twice"):
        netlist.add(mna.Feedthrough("ffeed", "in", "out", FEED))


def test_node_of_a_feedthrough_used_elsewhere_fails():
    netlist = feedthrough(FEED)
    netlist.resistor("rclash", "ffeed_copy", "0", 1e3)
    with pytest.raises(MnaError, match="node ffeed_copy is one that a feedthrough writes for itself"):
        netlist.check()


def test_read_refuses_a_written_feedthrough_deck():
    netlist = feedthrough(FEED)
    with pytest.raises(MnaError, match=r"^feedthrough 1e-13 on a rise, line \d+: unknown element effeed$"):
        mna.read(netlist.deck(2 * NS, netlist.largest_step()))


# Step limits

def test_step_limit_names_the_deck():
    netlist = rc_step(50 * PS)
    steps = mna.transient(netlist, 3 * NS).steps
    assert mna.transient(netlist, 3 * NS, limits=Limits(steps=steps)).steps == steps
    with pytest.raises(MnaError, match=f"^rc step: {steps - 1} steps used by "):
        mna.transient(netlist, 3 * NS, limits=Limits(steps=steps - 1))


def test_rejected_limit_names_the_deck():
    # The ramp's corners force the coupled pair to reject steps
    netlist = coupled(0.5)
    rejected = mna.transient(netlist, 2 * NS).rejected
    assert rejected > 1
    assert mna.transient(netlist, 2 * NS, limits=Limits(rejected=rejected)).rejected == rejected
    with pytest.raises(MnaError, match=re.escape(f"coupled pair k 0.5: {rejected - 1} steps rejected by ")):
        mna.transient(netlist, 2 * NS, limits=Limits(rejected=rejected - 1))


# Round trip through the deck

def test_deck_reads_back_exactly():
    netlist = Netlist("round trip of every kind")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 1e-10 / 3.0, 0.7e-9), (-0.125, 1.8 / 7.0, 1.8)))
    netlist.resistor("rdriver", "in", "a", 1e3 / 3.0)
    netlist.inductor("lwire", "a", "b", math.pi * 1e-10)
    netlist.capacitor("cwire", "b", "0", math.e * 1e-15)
    netlist.inductor("lvictim", "v", "0", 2.2e-9)
    netlist.coupling("kwire", "lwire", "lvictim", -1.0 / 3.0)
    netlist.resistor("rvictim", "v", "0", 47.5)
    netlist.current("ileak", "b", "0", Pwl((0.0, 0.25e-9, 1e-9), (0.0, -3.3e-5, 1e-4 / 7.0)))
    netlist.probe("far", "b", 0.0, 1.8, [Edge("rise", 0.0, 0.35e-9)])

    back = mna.read(netlist.deck(2 * NS, 1 * PS))
    assert back.title == netlist.title
    assert back.elements == netlist.elements
    assert back.element_lines() == netlist.element_lines()


# Every kind against ngspice

def every_kind() -> Netlist:
    """A driven RLC wire with a coupled victim and a leakage current into its far end."""
    netlist = Netlist("every kind")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 0.1e-9, 0.15e-9, 1.1e-9, 1.18e-9), (0.0, 0.0, 1.0, 1.0, 0.0)))
    netlist.resistor("rdriver", "in", "a", 60.0)
    netlist.inductor("lwire", "a", "b", 1e-9)
    netlist.capacitor("cwire", "b", "0", 0.2e-12)
    netlist.resistor("rwire", "b", "out", 100.0)
    netlist.capacitor("cload", "out", "0", 0.1e-12)
    netlist.inductor("lvictim", "v", "0", 2e-9)
    netlist.coupling("kwire", "lwire", "lvictim", 0.3)
    netlist.resistor("rvictim", "v", "0", 50.0)
    netlist.current("ileak", "0", "out", Pwl((0.0, 0.5e-9, 1.5e-9), (0.0, 0.0, 0.3e-3)))

    # The victim swings near +36 mV on the rise and -25 mV on the fall
    rise, fall = Edge("rise", 0.0, 0.125e-9), Edge("fall", 1.0e-9, 1.14e-9)
    netlist.probe("near", "b", 0.0, 1.0, [rise, fall])
    netlist.probe("far", "out", 0.0, 1.0, [rise, fall])
    netlist.probe("victim_high", "v", 0.0, 0.03, [rise])
    netlist.probe("victim_low", "v", -0.02, 0.0, [fall])
    return netlist


def test_every_kind_against_ngspice(tmp_path):
    netlist = every_kind()
    ours = mna.measure(netlist, mna.transient(netlist, 2.5 * NS))
    output = ngspice.run(netlist.deck(2.5 * NS, netlist.largest_step()), tmp_path, "every_kind.sp")
    reference = mna.reference_figures(netlist, output)
    assert len(reference) == 6
    assert_figures_agree(ours, reference)


# ngspice measures

def two_edge_probe() -> Netlist:
    netlist = Netlist("two edges")
    netlist.voltage("vin", "in", "0", Pwl((0.0, 0.1 * NS, 0.11 * NS, 2 * NS, 2.01 * NS), (0.5, 0.5, 2.0, 2.0, 0.5)))
    netlist.resistor("rdriver", "in", "out", 1e3)
    netlist.capacitor("cload", "out", "0", 0.1e-12)
    netlist.probe("out", "out", 0.5, 2.0, [Edge("rise", 0.0, 0.105 * NS), Edge("fall", 2 * NS, 2.005 * NS)])
    return netlist


def test_deck_measures_delay_from_the_reference_and_slew_in_the_edge_sense():
    text = two_edge_probe().deck(4 * NS, 1 * PS)
    measures = [line for line in text.splitlines() if line.startswith("meas")]

    assert measures == [
        "meas tran out_1_delay trig at=1.05e-10 targ v(out) val=1.25 rise=1 td=0.0",
        "meas tran out_1_slew trig v(out) val=0.8 rise=1 td=0.0 targ v(out) val=1.7000000000000002 rise=1 td=0.0",
        "meas tran out_2_delay trig at=2.005e-09 targ v(out) val=1.25 fall=1 td=2e-09",
        "meas tran out_2_slew trig v(out) val=1.7000000000000002 fall=1 td=2e-09 targ v(out) val=0.8 fall=1 td=2e-09",
    ]


def test_reference_figures_of_both_edges_against_ngspice(tmp_path):
    netlist = two_edge_probe()
    output = ngspice.run(netlist.deck(4 * NS, 1 * PS), tmp_path, "two_edges.sp")
    spice = mna.reference_figures(netlist, output)

    # 20% to 80% of 0.5 V to 2 V on one pole, so the slew is ln 4 RC whichever way the edge runs, and
    # both crossings come after the 10 ps edge, which delays them alike
    rc = 1e3 * 0.1e-12
    assert spice[("out", 1)].slew == pytest.approx(math.log(4.0) * rc, rel=1e-3)
    assert spice[("out", 2)].slew == pytest.approx(math.log(4.0) * rc, rel=1e-3)
    assert spice[("out", 1)].delay == pytest.approx(spice[("out", 2)].delay, rel=1e-3)
    assert_figures_agree(mna.measure(netlist, mna.transient(netlist, 4 * NS)), spice)


MEASURES = """out_1_delay         =  1.000000e-10 targ=  2.500000e-10 trig=  1.500000e-10
out_1_slew          =  1.386294e-10 targ=  4.000000e-10 trig=  2.613706e-10
out_2_delay         =  2.000000e-10 targ=  2.250000e-09 trig=  2.050000e-09
out_2_slew          =  1.386300e-10 targ=  2.400000e-09 trig=  2.261370e-09
"""


def test_reference_figures_read_each_measure():
    figures = mna.reference_figures(two_edge_probe(), MEASURES)

    assert figures == {("out", 1): Timing(1e-10, 1.386294e-10), ("out", 2): Timing(2e-10, 1.3863e-10)}


@pytest.mark.parametrize("output, message", [
    (MEASURES.replace("out_2_slew", "out_3_slew"), "ngspice gave no measure out_2_slew"),
    (MEASURES + "out_1_delay = 1.1e-10\n", "ngspice printed measure out_1_delay twice"),
    (MEASURES.replace("1.386294e-10 targ", "-1.386294e-10 targ"), "slew of probe out edge 1 is -1.386294e-10 s"),
    (MEASURES.replace("2.000000e-10 targ", "nan targ"), "ngspice measure out_2_delay is nan"),
    (MEASURES.replace("2.000000e-10 targ", "2.0e-1x0 targ"), "out_2_delay is '2.0e-1x0', not a number"),
    ("", "ngspice gave no measure out_1_delay"),
])
def test_reference_figures_refuse_a_missing_or_garbled_measure(output, message):
    with pytest.raises(MnaError, match=re.escape(message)):
        mna.reference_figures(two_edge_probe(), output)


# SPICE numbers

@pytest.mark.parametrize("word, value", [
    ("1k", 1e3), ("2.5meg", 2.5e6), ("10pf", 10e-12), ("3f", 3e-15), ("1a", 1e-18), ("1mil", 25.4e-6),
    ("1m", 1e-3), ("-4.7e-3", -4.7e-3), (".5n", 0.5e-9), ("1e3", 1e3), ("7ms", 7e-3),
])
def test_parse_number_reads_the_scale_suffixes(word, value):
    assert mna.parse_number(word) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("word", ["1e", "1x", "1ohm", "k1", "", "1.2.3", "1e-"])
def test_parse_number_refuses_an_unknown_suffix_or_garbled_number(word):
    with pytest.raises(MnaError, match="is not a SPICE number"):
        mna.parse_number(word)


# Further errors, each with its message

def test_probe_on_an_unused_node():
    netlist = driven()
    netlist.capacitor("cload", "out", "0", 1e-15)
    netlist.probe("far", "far", 0.0, 1.0, [Edge("rise", 0.0, 50 * PS)])
    with pytest.raises(MnaError, match="bad deck: probe far is on node far, which no element uses"):
        netlist.check()


def test_netlist_without_a_source():
    netlist = Netlist("sourceless")
    netlist.resistor("rload", "out", "0", 1e3)
    with pytest.raises(MnaError, match="sourceless: no source"):
        netlist.check()


def test_netlist_whose_sources_never_change():
    netlist = Netlist("steady")
    netlist.voltage("vdd", "in", "0", Pwl((0.0, 1 * NS), (1.8, 1.8)))
    netlist.resistor("rload", "in", "0", 1e3)
    with pytest.raises(MnaError, match="steady: no source changes its value"):
        mna.transient(netlist, 2 * NS)


def test_empty_netlist():
    with pytest.raises(MnaError, match="empty: no elements"):
        Netlist("empty").check()


@pytest.mark.parametrize("stop, step", [(1 * NS, 0.0), (1 * NS, 1 * NS), (1 * NS, 2 * NS), (1 * NS, -1 * PS)])
def test_deck_refuses_a_largest_step_outside_the_run(stop, step):
    with pytest.raises(MnaError, match="must lie between 0 and the stop time"):
        rc_step(10 * PS).deck(stop, step)


def test_deck_refuses_a_title_of_two_lines():
    netlist = rc_step(10 * PS)
    netlist.title = "two\nlines"
    with pytest.raises(MnaError, match="a title is one line"):
        netlist.deck(1 * NS, 1 * PS)


def test_transient_refuses_a_stop_at_zero():
    with pytest.raises(MnaError, match="rc step: stop time 0.0 s is not positive"):
        mna.transient(rc_step(10 * PS), 0.0)


def test_transient_refuses_an_unknown_node_to_record():
    with pytest.raises(MnaError, match="rc step: no node nowhere to record"):
        mna.transient(rc_step(10 * PS), 1 * NS, nodes=["nowhere"])


def test_singular_dc_matrix_names_the_deck():
    # Two ideal sources in parallel pass the path check but leave G singular
    netlist = Netlist("parallel sources")
    netlist.voltage("vfirst", "in", "0", Pwl((0.0, 100 * PS), (0.0, 1.0)))
    netlist.voltage("vsecond", "in", "0", Pwl((0.0, 100 * PS), (0.0, 1.0)))
    netlist.resistor("rload", "in", "0", 1e3)
    with pytest.raises(MnaError, match="parallel sources: singular DC matrix"):
        mna.transient(netlist, 1 * NS)


def test_step_floor_names_the_deck(monkeypatch):
    # With no room below the largest step, the first rejection ends the run
    monkeypatch.setattr(mna, "LEAST_STEP", 1.0)
    netlist = coupled(0.5)
    with pytest.raises(MnaError, match=r"coupled pair k 0.5: step fell below .* s at"):
        mna.transient(netlist, 2 * NS)


@pytest.mark.parametrize("deck, message", [
    ("* dot card\nvin in 0 pwl(0 0 1n 1)\n.tran 1p 1n\n", "dot card, line 3: .tran is not a card of a flat linear deck"),
    ("* short\nvin in 0 pwl(0 0 1n 1)\nrload in\n", "short, line 3: rload needs two nodes and a value"),
    ("* long\nvin in 0 pwl(0 0 1n 1)\nrload in 0 1k 2k\n", "long, line 3: rload takes two nodes and one value"),
    ("* constant source\nvin in 0 1.8\nrload in 0 1k\n", "constant source, line 2: a source takes pwl"),
    ("* garbled\nvin in 0 pwl(0 0 1n 1)\nrload in 0 1x\n", "garbled, line 3: '1x' is not a SPICE number"),
    ("* bad node\nvin in 0 pwl(0 0 1n 1)\nrload in- 0 1k\n", "bad node, line 3: .*node 'in-' is not a node name"),
])
def test_read_refuses_a_malformed_card(deck, message):
    with pytest.raises(MnaError, match=message):
        mna.read(deck)


def test_probe_high_not_above_low():
    with pytest.raises(MnaError, match="probe out: high level 0.5 is not above low level 0.5"):
        Netlist("levels").probe("out", "out", 0.5, 0.5, [Edge("rise", 0.0, 0.0)])


def test_pwl_before_zero():
    with pytest.raises(MnaError, match=re.escape("PWL starts at -1e-12 s, before 0")):
        Pwl((-1e-12, 1e-9), (0.0, 1.0))


@pytest.mark.parametrize("value", [math.nan, math.inf, "1k", None])
def test_element_value_not_a_finite_number(value):
    with pytest.raises(MnaError, match="rload is .*not a (finite )?number"):
        driven().resistor("rload", "out", "0", value)
