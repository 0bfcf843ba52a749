import pytest

from pllsim import ngspice

DIVIDER = """resistor divider
v1 a 0 1
r1 a b 3k
r2 b 0 1k
.op
.control
set num_threads=1
run
print v(b)
{extra}
.endc
.end
"""


def test_values_read_printed_figures(tmp_path):
    log = ngspice.run(DIVIDER.format(extra="echo \"ratio = 4\""), tmp_path, "divider")
    found = ngspice.values(log, ["ratio"])
    assert found["ratio"] == 4.0


def test_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace(".op", ".tran 1n 10n").replace("print v(b)", "meas tran late when v(b)=2 rise=1")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck.format(extra=""), tmp_path, "late")


def test_missing_value_raises():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("first = 1\n", ["first", "second"])


def test_garbled_value_is_not_read():
    with pytest.raises(ngspice.SimulationError):
        ngspice.values("ratio = four\n", ["ratio"])


def test_last_value_wins():
    assert ngspice.values("gain = 1\ngain = 2.5e-3\n", ["gain"])["gain"] == 2.5e-3


def test_outside_signoff_corner_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()
