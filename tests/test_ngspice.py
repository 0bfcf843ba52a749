import subprocess
from pathlib import Path
import sys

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


STEPPED = """Warning: singular matrix:  check node n.xcore.xpfd.nwc#di
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
{end}
"""


def test_check_passes_stepping_that_converged():
    ngspice.check(STEPPED.format(end="Note: Source stepping completed"))
    ngspice.check(STEPPED.format(end="") + "Initial Transient Solution\n")
    ngspice.check(STEPPED.format(end="Warning: source stepping failed\nNote: Transient op finished successfully"))


def test_check_fails_warning_after_operating_point():
    converged = STEPPED.format(end="Note: Source stepping completed") + "Initial Transient Solution\n"
    ngspice.check(converged)
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(converged + "Warning: singular matrix:  check node xcore.vint\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(converged + "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")


FLOATING = """floating node between two capacitors
v1 a 0 pulse(0 1 1n 10p 10p 1n 2n)
c1 a b 1p
c2 b 0 1p
r1 a c 1k
c3 c 0 1p
.options minbreak=1e-16
.tran 10p 5.0035n
.control
set num_threads=1
run
echo "done = 1"
.endc
.end
"""


def test_run_keeps_order_of_both_streams(tmp_path):
    log = ngspice.run(FLOATING, tmp_path, "floating")
    warning = log.lower().index("warning: singular matrix")
    assert warning < log.index("Initial Transient Solution") < log.index("done = 1")
    assert ngspice.values(log, ["done"])["done"] == 1.0


@pytest.mark.parametrize("text", [
    STEPPED.format(end=""),
    STEPPED.format(end="Warning: source stepping failed"),
    STEPPED.format(end="Note: Source stepping completed") + "Error: Timestep too small; time = 1.2e-08, timestep = 2.5e-24\n",
    "Note: Source stepping completed\ntran simulation(s) aborted\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "Error: no such vector v(fb)\n",
    "simulation interrupted\n",
    "Fatal error: out of memory\n",
    "Warning: singular matrix:  check node fb\n",
    "Instance: acosim   Message: Warning: mismatched XSPICE/co-simulator input counts: 11/5.\n",
    "/tmp/run/lock_cosim.vvp: Unable to open input file.\n",
])
def test_check_finds_aborts(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(text)


def test_exit_code_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("bad deck\nr1 a 0\n.end\n", tmp_path, "bad")


def test_cpu_seconds_count_a_waited_child():
    before = ngspice.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = ngspice.cpu_seconds() - before
    assert 0.25 < spent < 1.5


def fake_runs(monkeypatch, outcomes):
    calls = []

    def run(deck, folder, name, minutes=30):
        calls.append(name)
        outcome = outcomes[len(calls) - 1]
        if outcome == "ok":
            return f"log of {name}"
        (Path(folder) / f"{name}.log").write_text(outcome)
        raise ngspice.SimulationError(f"ngspice exited with 1; see {name}.log")

    monkeypatch.setattr(ngspice, "run", run)
    return calls


def test_first_start_moves_on_only_from_a_missing_operating_point(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["Error: The operating point could not be simulated successfully.", "ok"])
    assert ngspice.run_first_start(["a", "b"], tmp_path, "deck") == "log of deck_retry1"
    assert calls == ["deck", "deck_retry1"]


def test_first_start_stops_at_any_other_failure(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small", "ok"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_first_start(["a", "b"], tmp_path, "deck")
    assert calls == ["deck"]


def test_first_start_fails_when_no_start_converges(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["Error: The operating point could not be simulated successfully."] * 2)
    with pytest.raises(ngspice.SimulationError, match="none of 2 starts"):
        ngspice.run_first_start(["a", "b"], tmp_path, "deck")
    with pytest.raises(ngspice.SimulationError, match="no deck"):
        ngspice.run_first_start([], tmp_path, "deck")


def test_first_start_stops_when_a_run_leaves_no_log(monkeypatch, tmp_path):
    calls = []

    def run(deck, folder, name, minutes=30):
        calls.append(name)
        raise ngspice.SimulationError(f"{name} had not finished after {minutes} minutes")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="had not finished"):
        ngspice.run_first_start(["a", "b"], tmp_path, "deck")
    assert calls == ["deck"]
