import math

import pytest

from pllsim.dtc_meas import (MeasurementError, delay_range, edges_per_cycle, endpoint_inl, read_columns,
                             rising_edges)

CODES = [0, 4, 16, 32, 63, 64, 71, 96, 112, 127]


def linear(codes, t0=500e-12, lsb=4e-12):
    return [t0 + code * lsb for code in codes]


# edges

def test_rising_edge_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 0.7, 0.7, 0.0]
    assert rising_edges(times, values, 0.35, 0.035) == pytest.approx([1.5])


def test_falling_edge_is_not_a_rising_edge():
    times = [0.0, 1.0, 2.0]
    values = [0.7, 0.7, 0.0]
    assert rising_edges(times, values, 0.35, 0.035) == []


def test_slow_noisy_crossing_is_one_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.36, 0.34, 0.36, 0.5, 0.7]
    assert len(rising_edges(times, values, 0.35, 0.035)) == 1


def test_second_pulse_after_a_real_dip_counts():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.7, 0.1, 0.4, 0.1, 0.0]
    assert rising_edges(times, values, 0.35, 0.035) == pytest.approx([0.5, 2.0 + 0.25 / 0.3])


def test_signal_starting_high_has_no_edge_at_the_start():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.7, 0.0, 0.7, 0.7]
    assert rising_edges(times, values, 0.35, 0.035) == pytest.approx([1.5])


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 0.7]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.7, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.7]),
])
def test_garbled_signal_raises(times, values):
    with pytest.raises(MeasurementError):
        rising_edges(times, values, 0.35, 0.035)


def test_cycle_counts():
    reference = [0.0, 4.0, 8.0, 12.0]
    output = [0.6, 4.6, 4.9, 8.6, 12.5]
    assert edges_per_cycle(reference, output) == [1, 2, 1]


def test_cycle_with_no_edge_counts_zero():
    assert edges_per_cycle([0.0, 4.0, 8.0], [5.0]) == [0, 1]


def test_one_reference_edge_raises():
    with pytest.raises(MeasurementError):
        edges_per_cycle([0.0], [0.5])


# code sweep

def test_range_of_a_linear_dtc():
    assert delay_range(CODES, linear(CODES)) == pytest.approx(127 * 4e-12)


def test_range_in_any_order():
    delays = linear(CODES)
    assert delay_range(CODES[::-1], delays[::-1]) == pytest.approx(127 * 4e-12)


def test_linear_dtc_has_no_inl():
    assert endpoint_inl(CODES, linear(CODES)) == pytest.approx(0.0, abs=1e-9)


def test_inl_is_in_lsb():
    delays = linear(CODES)
    delays[CODES.index(64)] += 2e-12
    assert endpoint_inl(CODES, delays) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(32, 96), (96, 32)])
def test_inl_picks_the_worst_of_either_sign(first, second):
    delays = linear(CODES)
    delays[CODES.index(first)] += 1.2e-12
    delays[CODES.index(second)] -= 2.8e-12
    assert endpoint_inl(CODES, delays) == pytest.approx(0.7)


@pytest.mark.parametrize("codes, delays", [
    (CODES[1:], linear(CODES[1:])),
    (CODES[:-1], linear(CODES[:-1])),
    ([0, 4, 16, 32, 64, 96, 127], linear([0, 4, 16, 32, 64, 96, 127])),
    (CODES, linear(CODES)[:-1]),
    (CODES[:-1] + [128], linear(CODES)),
    (CODES[:-2] + [4, 127], linear(CODES)),
    (CODES, linear(CODES)[:3] + [math.nan] + linear(CODES)[4:]),
])
def test_incomplete_sweep_raises(codes, delays):
    with pytest.raises(MeasurementError):
        endpoint_inl(codes, delays)


def test_falling_delay_raises():
    with pytest.raises(MeasurementError):
        endpoint_inl(CODES, linear(CODES, lsb=-4e-12))


# wrdata files

def test_columns_are_read(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0e+00  1.0e-01  0.0e+00  2.0e-01\n 1.0e-12  3.0e-01  1.0e-12  4.0e-01\n")
    times, (first, second) = read_columns(path, 2)
    assert times == [0.0, 1e-12]
    assert first == [0.1, 0.3]
    assert second == [0.2, 0.4]


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1 3 1\n",
    "0 1 0 2\n1 x 1 4\n",
    "0 1 0 2\n",
    "",
])
def test_garbled_file_raises(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_columns(path, 2)


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.dat", 2)


