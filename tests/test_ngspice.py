import pytest

from jiskin.common import ngspice

FIELDS = ("delay", "slew")


def test_records_read_numbers():
    found = ngspice.records("junk\n@point 0 1 delay=1.5E-11 slew=2e-11\n", "point", FIELDS)
    assert found == {("0", "1"): {"delay": 1.5e-11, "slew": 2e-11}}


@pytest.mark.parametrize(
    "line, message",
    [
        ("@point 0 0 delay= slew=2e-11", "not a number"),
        ("@point 0 0 delay=1e-11", "lacks the fields"),
        ("@point 0 0 slew=2e-11 delay=1e-11", "lacks the fields"),
        ("@point 0 0 delay=abc slew=2e-11", "not a number"),
        ("@point 0 0 delay=nan slew=2e-11", "nan"),
        ("@point 0 0 delay=1e-11 slew=inf", "inf"),
    ],
)
def test_garbled_record_fails(line, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.records(line, "point", FIELDS)


def test_repeated_record_fails():
    text = "@point 0 0 delay=1 slew=2\n@point 0 0 delay=1 slew=2\n"
    with pytest.raises(ngspice.SimulationError, match="twice"):
        ngspice.records(text, "point", FIELDS)


DECK = """* resistor divider
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
{measure}
echo "@level volts=$&v(out)"
.endc
.end
"""


def test_run_returns_output(tmp_path):
    output = ngspice.run(DECK.format(measure=""), tmp_path)
    assert ngspice.records(output, "level", ("volts",)) == {(): {"volts": 0.5}}


def test_failed_measure_fails_the_run(tmp_path):
    deck = DECK.format(measure="tran 1n 10n\nmeas tran cross when v(out)=2 rise=1")
    with pytest.raises(ngspice.SimulationError, match="reported"):
        ngspice.run(deck, tmp_path)


def test_deck_error_fails_the_run(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(DECK.format(measure="").replace("r2 out 0 1k", "r2 out 0 1k\n.include absent.spice"), tmp_path)


@pytest.mark.parametrize("change, message", [
    (("v1 in 0 1", "v1 in 0 pwl(0 0 2n 1 1n 0)"), "non-increasing PWL"),
    (("r1 in out 1k", "r1 in out 0"), "too small"),
], ids=["falling pwl", "zero resistor"])
def test_deck_that_ngspice_mends_with_a_warning_fails(tmp_path, change, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.run(DECK.format(measure="tran 1n 10n").replace(*change), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(DECK.format(measure=""), tmp_path)
