import importlib.util

import pytest

from typical import ROOT

spec = importlib.util.spec_from_file_location("lock_transient", ROOT / "doc" / "plots" / "lock_transient.py")
lock_transient = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_transient)

CASE = ROOT / "tests" / "cases" / "phase_error.csv"
HEADER = "cycle,time_ns,transistor_ps,model_ps\n"


def test_columns_of_the_case():
    columns = lock_transient.read_phase_error(CASE)
    assert columns["cycle"] == [0, 1, 2, 3, 4, 5, 6, 7]
    assert columns["transistor_ps"][1] == 31.5
    assert columns["model_ps"][2] == 17.8
    assert columns["time_ns"][-1] == 48.0


def test_lines_follow_their_columns():
    columns = lock_transient.read_phase_error(CASE)
    plot = lock_transient.figure(columns)
    lines = {line.get_label(): list(line.get_ydata()) for line in plot.axes[0].get_lines()}
    assert lines["transistors"] == columns["transistor_ps"]
    assert lines["model"] == columns["model_ps"]
    assert list(plot.axes[0].get_lines()[0].get_xdata()) == columns["cycle"]


def test_png_is_written_small(tmp_path):
    output = tmp_path / "lock.png"
    assert lock_transient.main([str(CASE), str(output)]) == 0
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 100_000


@pytest.mark.parametrize("body", ["0,20,1,2\n1,24,,3\n", "0,20,1,2\n1,24,nan,3\n", "0,20,1,2\n1,24,1\n",
                                  "1,20,1,2\n1,24,1,3\n", "0,20,1,2\n"])
def test_missing_or_garbled_values_fail(tmp_path, body):
    path = tmp_path / "phase_error.csv"
    path.write_text(HEADER + body)
    with pytest.raises(lock_transient.PlotError):
        lock_transient.read_phase_error(path)


def test_swapped_header_fails(tmp_path):
    path = tmp_path / "phase_error.csv"
    path.write_text("cycle,time_ns,model_ps,transistor_ps\n0,20,1,2\n1,24,1,3\n")
    with pytest.raises(lock_transient.PlotError, match="header"):
        lock_transient.read_phase_error(path)


def test_missing_file_fails(tmp_path, capsys):
    assert lock_transient.main([str(tmp_path / "none.csv"), str(tmp_path / "none.png")]) == 1
    assert "does not exist" in capsys.readouterr().err
