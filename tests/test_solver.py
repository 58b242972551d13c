import numpy as np
import pytest

from conftest import ROUND_M5W4
from jiskin.common.measure import SLEW_SHARE, Timing
from jiskin.ladder import solver
from jiskin.ladder.line import RAMP_START
from jiskin.ladder.stage import StageError
from jiskin.sim import mna

PS = 1e-12

M5W4 = ROUND_M5W4
FARADS = 0.187e-15 / 1e-6


def one_probe_deck() -> solver.Deck:
    netlist = mna.Netlist("one probe")
    netlist.voltage("vin", "in", "0", mna.Pwl((0.0, 10 * PS, 60 * PS), (0.0, 0.0, 1.0)))
    netlist.resistor("rsource", "in", "far", 1e3)
    netlist.capacitor("cload", "far", "0", 0.1e-12)
    netlist.probe("far", "far", 0.0, 1.0, [mna.Edge("rise", 0.0, 35 * PS)])
    return solver.Deck("one", netlist, 2e-9, 30 * PS)


def judged(spice: Timing, solved: Timing, halved: Timing | None = None) -> solver.Figure:
    key = ("far", 1)
    figures = solver.judge(one_probe_deck(), {key: spice}, {key: halved or spice}, {key: solved})
    assert len(figures) == 1
    return figures[0]


@pytest.mark.parametrize("delay, passes", [(101.1, False), (100.9, True), (98.9, False), (99.1, True)])
def test_solver_delay_against_one_percent(delay, passes):
    figure = judged(Timing(100 * PS, 200 * PS), Timing(delay * PS, 200 * PS))

    assert (figure.excess <= 1.0) is passes
    assert figure.which == "delay"
    assert figure.excess == pytest.approx(abs(delay - 100.0), rel=1e-9)


@pytest.mark.parametrize("slew, passes", [(20.55, False), (20.45, True), (19.45, False)])
def test_solver_slew_against_the_half_picosecond_floor(slew, passes):
    figure = judged(Timing(100 * PS, 20 * PS), Timing(100 * PS, slew * PS))

    assert (figure.excess <= 1.0) is passes
    assert figure.which == "slew"
    assert figure.excess == pytest.approx(abs(slew - 20.0) / 0.5, rel=1e-9)


@pytest.mark.parametrize("got, which", [((100.8, 400.8), "delay"), ((100.4, 403.2), "slew")])
def test_solver_figure_is_the_worse_of_delay_and_slew(got, which):
    figure = judged(Timing(100 * PS, 400 * PS), Timing(got[0] * PS, got[1] * PS))

    assert figure.which == which
    assert figure.excess == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("delay, slew, which", [(0.03, 0.01, "delay"), (0.01, 0.03, "slew")])
def test_halving_takes_the_larger_move(delay, slew, which):
    spice = Timing(100 * PS, 200 * PS)
    figure = judged(spice, spice, Timing((100 - delay) * PS, (200 + slew) * PS))

    moved, name = figure.halving
    assert name == which
    assert moved == pytest.approx(0.03 * PS, rel=1e-6)


@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_deck_halving_takes_the_probe_that_moves_most(order):
    spice = Timing(100 * PS, 200 * PS)
    figures = [solver.Figure(f"p{index}", 1, "rise", spice, Timing((100 + move) * PS, 200 * PS), spice, 0.0,
                             "delay") for index, move in enumerate(order)]
    change, figure, which = solver.DeckResult(one_probe_deck(), figures).halving()

    assert change == pytest.approx(0.04 * PS, rel=1e-6)
    assert figure.probe == f"p{order.index(0.04)}"
    assert which == "delay"


@pytest.mark.parametrize("missing", ["spice", "halved", "solved"])
def test_judge_refuses_a_missing_figure(missing):
    key = ("far", 1)
    sets = {"spice": {key: Timing(1e-10, 2e-10)}, "halved": {key: Timing(1e-10, 2e-10)},
            "solved": {key: Timing(1e-10, 2e-10)}}
    sets[missing] = {}
    with pytest.raises(StageError, match="no figure for probe far edge 1"):
        solver.judge(one_probe_deck(), sets["spice"], sets["halved"], sets["solved"])


def test_bench_prints_every_figure_and_one_halving_per_deck():
    spice = Timing(100 * PS, 200 * PS)
    figures = [judged(spice, Timing(100.5 * PS, 200 * PS), Timing(100.01 * PS, 200 * PS)),
               judged(spice, Timing(100 * PS, 201 * PS), Timing(100 * PS, 200.02 * PS))]
    text = solver.bench_text([solver.DeckResult(one_probe_deck(), figures)])

    values = [line.split(" = ") for line in text.splitlines() if not line.startswith("#")]
    assert values == [["linear_excess", "0.5000"], ["linear_excess", "0.5000"], ["halving_ps", "0.0200"]]


def test_deck_list_holds_the_fixed_decks_with_their_reference_steps():
    decks = solver.deck_list(M5W4, FARADS)

    assert [deck.name for deck in decks] == ["rc_1mm", "ladder_r25_s20", "ladder_r25_s100", "coupled", "current"]
    assert [deck.reference_step / PS for deck in decks] == pytest.approx([1.0, 0.2, 1.0, 0.2, 0.3], rel=1e-12)
    for deck in decks:
        deck.netlist.check()
        assert deck.stop > 0.0
    inductors = [element for element in decks[0].netlist.elements if isinstance(element, mna.Inductor)]
    assert inductors == []


def test_ladder_decks_hold_the_32_sections_of_the_deck_list():
    decks = [deck for deck in solver.deck_list(M5W4, FARADS) if deck.name.startswith("ladder_")]
    assert [deck.name for deck in decks] == ["ladder_r25_s20", "ladder_r25_s100"]

    # Each pi section opens with its share of R0, written as rsegment_N_0
    for deck in decks:
        names = [text.split()[0] for text in deck.netlist.element_lines()]
        series = [name for name in names if name.startswith("rsegment_") and name.endswith("_0")]
        assert series == [f"rsegment_{index}_0" for index in range(1, 33)]


def test_rc_deck_delay_matches_the_single_pole_ramp_response():
    # 1 kohm against about 8 ohm of wire, so one pole at the Elmore time constant is within a few tenths of a percent
    deck = solver.deck_list(M5W4, FARADS)[0]
    result = mna.transient(deck.netlist, deck.stop)
    figure = mna.measure(deck.netlist, result)[("far", 1)]

    point = solver.RC_POINT
    wire_ohms, wire_farads = M5W4.r0 * point.length, FARADS * point.length
    tau = point.source_ohms * (wire_farads + point.load) + wire_ohms * (wire_farads / 2 + point.load)
    rise = point.slew / SLEW_SHARE
    times = np.linspace(RAMP_START, RAMP_START + 20 * tau, 400001)
    since = times - RAMP_START
    response = np.where(since < rise, since - tau * (1 - np.exp(-since / tau)),
                        rise - tau * (np.exp(-(since - rise) / tau) - np.exp(-since / tau))) / rise
    t50 = np.interp(0.5, response, times)
    slew = np.interp(0.8, response, times) - np.interp(0.2, response, times)

    assert figure.delay == pytest.approx(t50 - point.source_half, rel=5e-3)
    assert figure.slew == pytest.approx(slew, rel=5e-3)


def test_current_deck_settles_at_the_hand_levels_before_its_fall():
    deck = solver.current_deck()
    result = mna.transient(deck.netlist, deck.stop)

    before_fall = np.searchsorted(result.times, solver.CURRENT_FALL) - 1
    wanted = {"in": solver.CURRENT_AMPS * (solver.CURRENT_LINE_OHMS + solver.CURRENT_LOAD_OHMS),
              "far": solver.CURRENT_AMPS * solver.CURRENT_LOAD_OHMS}
    assert wanted == {"in": pytest.approx(2.0), "far": pytest.approx(1.0)}
    for probe in deck.netlist.probes:
        assert probe.high == pytest.approx(wanted[probe.name], rel=1e-12)
        assert result.wave(probe.node)[before_fall] == pytest.approx(wanted[probe.name], rel=1e-5)
        assert abs(result.wave(probe.node)[-1]) < 1e-5 * wanted[probe.name]
        assert [edge.sense for edge in probe.edges] == ["rise", "fall"]


def test_coupled_deck_moves_by_the_sign_of_k(monkeypatch):
    figures, coupling_in_phase = {}, solver.COUPLING
    for coupling in (coupling_in_phase, -coupling_in_phase):
        monkeypatch.setattr(solver, "COUPLING", coupling)
        deck = solver.coupled_deck(M5W4, FARADS)
        figures[coupling] = mna.measure(deck.netlist, mna.transient(deck.netlist, deck.stop))

    plus, minus = figures[coupling_in_phase], figures[-coupling_in_phase]
    for probe in ("far1", "far2"):
        assert plus[(probe, 1)].delay - minus[(probe, 1)].delay > 5 * PS
    assert plus[("far1", 1)].delay != plus[("far2", 1)].delay


def test_coupled_deck_couples_every_section_pair():
    deck = solver.coupled_deck(M5W4, FARADS)
    couplings = [element for element in deck.netlist.elements if isinstance(element, mna.Coupling)]

    assert len(couplings) == solver.COUPLED_SECTIONS
    for index, coupling in enumerate(couplings, start=1):
        assert (coupling.first, coupling.second) == (f"lline1_{index}_inf", f"lline2_{index}_inf")
        assert coupling.value == solver.COUPLING
    inductors = {element.name: element.value for element in deck.netlist.elements if isinstance(element, mna.Inductor)}
    assert inductors["lline1_1_inf"] == pytest.approx(M5W4.l_dc * solver.COUPLED_LENGTH / solver.COUPLED_SECTIONS,
                                                      rel=1e-12)


def test_run_without_the_ladder_fails_with_its_path(tmp_path, capsys):
    status = solver.run(tmp_path / "nowhere", tmp_path / "out", tmp_path / "report", tmp_path / "run")

    assert status == 1
    assert "nowhere" in capsys.readouterr().err
    assert not (tmp_path / "report" / "solver.txt").exists()


def test_run_with_a_garbled_ladder_fails(tmp_path, capsys):
    (tmp_path / f"{solver.CASE}_{solver.CORNER}.json").write_text('{"ladder": {"r0_ohm_per_m": "eight"')
    status = solver.run(tmp_path, tmp_path / "out", tmp_path / "report", tmp_path / "run")

    assert status == 1
    assert "not a ladder record" in capsys.readouterr().err


def test_judge_refuses_a_deck_without_a_probe():
    deck = one_probe_deck()
    deck.netlist.probes.clear()
    with pytest.raises(StageError, match="one: no probe, so no figure to judge"):
        solver.judge(deck, {}, {}, {})
