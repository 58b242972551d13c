from pathlib import Path

import pytest

from conftest import line_text
from jiskin.common import deck, ngspice
from jiskin.ladder.foster import Ladder

CASE = Path(__file__).parent / "cases" / "segment_count.sp"

# xor2_1 on 5 mm of m5w4 at tt, in round figures from the case
WIRE_LENGTH = 5e-3
WIRE_OHMS = 40.0
WIRE_FARADS = 1e-12
DRIVER_OHMS = 20e3
RECEIVER_FARADS = 5e-15
VDD = 1.8


def pi_sections(count: int) -> str:
    ladder = Ladder(WIRE_OHMS / WIRE_LENGTH, 0.0)
    return line_text(ladder, WIRE_FARADS / WIRE_LENGTH, WIRE_LENGTH, count, "wire")


def capacitance_after(count: int) -> str:
    """The segments of second review case 1, each with all of its C at its far end."""
    lines = []
    for index in range(count):
        start = "near" if index == 0 else f"n{index}"
        end = "far" if index == count - 1 else f"n{index + 1}"
        lines.append(f"r{index} {start} {end} {deck.number(WIRE_OHMS / count)}")
        lines.append(f"c{index} {end} 0 {deck.number(WIRE_FARADS / count)}")
    return "\n".join(lines)


def simulate(tmp_path: Path, count: int, form: str) -> dict:
    segments = pi_sections(count) if form == "pi" else capacitance_after(count)
    text = deck.DeckTemplate(CASE.read_text()).substitute(
        count=count, form=form, segments=segments,
        vdd=VDD, half=VDD / 2, edge_end="1.02n", driver_ohms=DRIVER_OHMS,
        receiver=deck.number(RECEIVER_FARADS), step="2p", stop="60n",
    )
    output = ngspice.run(text, tmp_path / f"{form}_{count}")
    found = ngspice.records(output, "wire", ("t_in", "t_near", "t_far"))
    if (form, str(count)) not in found:
        raise ngspice.SimulationError(f"no @wire record for {form} at {count} segments")
    times = found[(form, str(count))]
    return {"wire": times["t_far"] - times["t_near"], "far": times["t_far"] - times["t_in"]}


def elmore_after(count: int) -> float:
    return WIRE_OHMS * (WIRE_FARADS * (count + 1) / (2 * count) + RECEIVER_FARADS)


def elmore_line() -> float:
    return WIRE_OHMS * (WIRE_FARADS / 2 + RECEIVER_FARADS)


@pytest.mark.parametrize("count", [1, 2])
def test_capacitance_after_each_segment_gives_long_wire(tmp_path, count):
    result = simulate(tmp_path, count, "after")
    assert result["wire"] == pytest.approx(elmore_after(count), rel=0.01)


def test_far_end_rule_stops_at_a_wire_half_again_too_long(tmp_path):
    one = simulate(tmp_path, 1, "after")
    two = simulate(tmp_path, 2, "after")

    # the plan's rule: stop once the far-end delay from the driver's input moves by under 0.1%
    assert abs(two["far"] - one["far"]) < 0.001 * two["far"]
    assert two["wire"] > 1.45 * elmore_line()


@pytest.mark.parametrize("count", [1, 2])
def test_written_pi_sections_give_the_line_delay(tmp_path, count):
    result = simulate(tmp_path, count, "pi")
    assert result["wire"] == pytest.approx(elmore_line(), rel=0.01)
