import math
from pathlib import Path

import pytest

from pllsim import wrdata
from pllsim.errors import MeasurementError

PS = 1e-12
CASES = Path(__file__).parent / "cases"


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def clock(period, count, edge=10 * PS, step=1 * PS, high=0.7, delay=0.0):
    """Trapezoid clock sampled every step, rising through half height at delay + k * period."""
    times, values = [], []
    for k in range(int(round(count * period / step)) + 1):
        t = k * step
        phase = (t - delay + period / 4) % period - period / 4
        rise = min(max(phase / edge + 0.5, 0.0), 1.0)
        fall = min(max((phase - period / 2) / edge + 0.5, 0.0), 1.0)
        times.append(t)
        values.append(high * (rise - fall) if t >= delay - period / 4 else 0.0)
    return times, values


# reading

def test_columns_are_read_in_order(tmp_path):
    path = write(tmp_path / "run.dat", [(0.0, 0.1, 0.0, 0.2), (1 * PS, 0.3, 1 * PS, 0.4)])
    times, (first, second) = wrdata.read_columns(path, 2)
    assert times == pytest.approx([0.0, 1 * PS], rel=1e-9, abs=1e-18)
    assert first == pytest.approx([0.1, 0.3], rel=1e-9)
    assert second == pytest.approx([0.2, 0.4], rel=1e-9)


def test_signals_are_read_by_name(tmp_path):
    path = write(tmp_path / "run.dat", [(0.0, 0.1, 0.0, 0.2), (1 * PS, 0.3, 1 * PS, 0.4)])
    times, waves = wrdata.read_signals(path, ["v(ref)", "v(fb)"])
    assert waves["v(ref)"] == pytest.approx([0.1, 0.3], rel=1e-9)
    assert waves["v(fb)"] == pytest.approx([0.2, 0.4], rel=1e-9)


def test_table_is_read_by_name():
    vectors = wrdata.read_table(CASES / "lock_wrdata_two_clocks.txt")
    assert list(vectors) == ["time", "v(ref_d)", "v(fb)"]
    assert vectors["time"].size == 9
    assert vectors["time"][-1] * 1e12 == pytest.approx(2030, abs=1e-6)


def test_table_with_a_nan_row_raises():
    with pytest.raises(MeasurementError, match="not finite"):
        wrdata.read_table(CASES / "wrdata_table_nan.txt")


@pytest.mark.parametrize("row, value", [(1, "nan"), (4, "inf"), (9, "-inf"), (9, "nan")])
def test_table_with_a_value_not_finite_raises(tmp_path, row, value):
    lines = (CASES / "lock_wrdata_two_clocks.txt").read_text().splitlines()
    fields = lines[row].split()
    fields[-1] = value
    lines[row] = "  ".join(fields)
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not finite"):
        wrdata.read_table(path)


@pytest.mark.parametrize("text", [
    "",
    "0 1 0 2\n",
    "0 1 0 2\n1e-12 3 1e-12\n",
    "0 1 0 2\n1e-12 x 1e-12 4\n",
    "0 1 0 2\n1e-12 nan 1e-12 4\n",
    "0 1 0 2\n1e-12 3 1e-12 inf\n",
    "0 1 0 2\n1e-12 3 2e-12 4\n",
    "2e-12 1 2e-12 2\n1e-12 3 1e-12 4\n",
])
def test_garbled_record_raises(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        wrdata.read_columns(path, 2)


def test_reversed_time_in_a_record_raises(tmp_path):
    times, values = clock(100 * PS, 3)
    rows = [(t, v) for t, v in zip(times, values)][::-1]
    with pytest.raises(MeasurementError, match="backwards"):
        wrdata.read_columns(write(tmp_path / "run.dat", rows), 1)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        wrdata.read_columns(tmp_path / "absent.dat", 1)


# crossings

def test_rising_and_falling_crossings_of_a_clock():
    times, values = clock(200 * PS, 3, delay=50 * PS)
    rises = wrdata.crossings(times, values, 0.35)
    falls = wrdata.crossings(times, values, 0.35, rising=False)
    assert rises == pytest.approx([50 * PS, 250 * PS, 450 * PS], rel=1e-6, abs=1e-17)
    assert falls == pytest.approx([150 * PS, 350 * PS, 550 * PS], rel=1e-6, abs=1e-16)


def test_crossing_is_interpolated():
    assert wrdata.crossings([0.0, 1 * PS, 2 * PS], [0.0, 0.0, 0.7], 0.35) == pytest.approx(
        [1.5 * PS], rel=1e-9, abs=1e-18)
    assert wrdata.crossings([0.0, 1 * PS, 2 * PS], [0.0, 0.7, 0.7], 0.175) == pytest.approx(
        [0.25 * PS], rel=1e-9, abs=1e-18)


def test_hysteresis_makes_a_noisy_crossing_one_edge():
    times = [k * PS for k in range(6)]
    values = [0.0, 0.36, 0.34, 0.36, 0.5, 0.7]
    assert len(wrdata.crossings(times, values, 0.35, True, 0.035)) == 1
    assert len(wrdata.crossings(times, values, 0.35)) == 2


def test_signal_starting_high_has_no_rise_at_the_start():
    times = [k * PS for k in range(4)]
    assert wrdata.crossings(times, [0.7, 0.0, 0.7, 0.7], 0.35, True, 0.035) == pytest.approx(
        [1.5 * PS], rel=1e-9, abs=1e-18)


def test_dead_signal_raises():
    times = [k * PS for k in range(10)]
    with pytest.raises(MeasurementError, match="never rises"):
        wrdata.crossings(times, [0.0] * 10, 0.35)
    with pytest.raises(MeasurementError, match="never falls"):
        wrdata.crossings(times, [0.0, 0.7] + [0.7] * 8, 0.35, rising=False)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1 * PS, 2 * PS], [0.0, 0.7]),
    ([0.0], [0.0]),
    ([0.0, 2 * PS, 1 * PS], [0.0, 0.7, 0.0]),
    ([0.0, 1 * PS, 2 * PS], [0.0, math.nan, 0.7]),
    ([0.0, math.nan, 2 * PS], [0.0, 0.7, 0.0]),
])
def test_garbled_signal_raises(times, values):
    with pytest.raises(MeasurementError):
        wrdata.crossings(times, values, 0.35)


# levels

def test_level_at_reads_rails_and_refuses_the_middle():
    times, values = clock(200 * PS, 2, delay=50 * PS)
    assert wrdata.level_at(times, values, 20 * PS, 0.14, 0.56) == 0
    assert wrdata.level_at(times, values, 100 * PS, 0.14, 0.56) == 1
    assert wrdata.level_at(times, values, 50 * PS, 0.14, 0.56) is None
    with pytest.raises(MeasurementError):
        wrdata.level_at(times, values, 1000 * PS, 0.14, 0.56)


def test_level_at_refuses_nan_and_reversed_time():
    times, values = clock(200 * PS, 2, delay=50 * PS)
    garbled = list(values)
    garbled[10] = math.nan
    with pytest.raises(MeasurementError):
        wrdata.level_at(times, garbled, 100 * PS, 0.14, 0.56)
    with pytest.raises(MeasurementError, match="backwards"):
        wrdata.level_at(times[::-1], values, 100 * PS, 0.14, 0.56)


def test_transitions_take_both_directions():
    times = [k * PS for k in range(6)]
    assert wrdata.transitions(times, [0.0, 0.7, 0.7, 0.0, 0.0, 0.7], 0.35) == pytest.approx(
        [0.5 * PS, 2.5 * PS, 4.5 * PS], rel=1e-9, abs=1e-18)
    assert wrdata.transitions(times, [0.7, 0.7, 0.7, 0.0, 0.0, 0.0], 0.35) == pytest.approx(
        [2.5 * PS], rel=1e-9, abs=1e-18)


def test_transitions_of_a_dead_signal_raise():
    with pytest.raises(MeasurementError, match="never crosses"):
        wrdata.transitions([k * PS for k in range(4)], [0.7] * 4, 0.35)
