import math

import pytest

from pllsim import ring_meas
from pllsim.ring_meas import MeasurementError


# frequency and periods

def test_frequency_of_known_crossings():
    crossings = [1.0e-9 + k * 250e-12 for k in range(5)]
    assert ring_meas.frequency(crossings) == pytest.approx(4.0e9, rel=1e-9)


def test_frequency_over_two_crossings():
    assert ring_meas.frequency([2.0e-9, 2.5e-9]) == pytest.approx(2.0e9, rel=1e-9)


def test_frequency_inside_window():
    assert ring_meas.frequency([1e-9, 1.2e-9], end=1.3e-9) == pytest.approx(5e9)


def test_crossing_past_window_end_fails():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9, 1.2e-9, 1.4e-9], end=1.3e-9)


def test_single_crossing_fails():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9])


def test_missing_crossings_fail():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([])


def test_swapped_crossings_fail():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1.5e-9, 1.0e-9])


def test_garbled_crossing_fails():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9, "1.2e-9x"])
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9, math.nan])


def test_steady_accepts_equal_periods():
    assert ring_meas.steady([0, 1e-10, 2e-10, 3e-10], 0.001) == pytest.approx(0, abs=1e-9)


def test_steady_rejects_a_drifting_ring():
    crossings = [0, 100e-12, 210e-12]
    with pytest.raises(MeasurementError):
        ring_meas.steady(crossings, 0.01)
    with pytest.raises(MeasurementError):
        ring_meas.steady([0, 110e-12, 210e-12], 0.01)


# gain

def test_gain_of_known_slope():
    # f = 4 GHz * (1 - 1.5 * (v - 0.322)) has a gain of -1.5 /V at 0.322 V
    f = lambda v: 4e9 * (1 - 1.5 * (v - 0.322))
    assert ring_meas.gain(f(0.302), f(0.342), 0.302, 0.342, f(0.322)) == pytest.approx(-1.5, rel=1e-9)


def test_gain_sign_follows_the_slope():
    assert ring_meas.gain(3.0e9, 3.2e9, 0.3, 0.4, 3.1e9) > 0
    assert ring_meas.gain(3.2e9, 3.0e9, 0.3, 0.4, 3.1e9) < 0


def test_gain_with_swapped_voltages_fails():
    with pytest.raises(MeasurementError):
        ring_meas.gain(3.0e9, 3.2e9, 0.4, 0.3, 3.1e9)


def test_gain_of_garbled_input_fails():
    with pytest.raises(MeasurementError):
        ring_meas.gain(None, 3.2e9, 0.3, 0.4, 3.1e9)
    with pytest.raises(MeasurementError):
        ring_meas.gain(3.0e9, 3.2e9, 0.3, 0.4, 0)


# bands

F_MID = [3.0, 3.2, 3.5]
F_MIN = [2.5, 2.9, 3.0]
F_MAX = [3.4, 3.6, 4.1]


def test_overlap_of_known_bands():
    # (3.4 - 2.9) / 0.2 = 2.5 and (3.6 - 3.0) / 0.3 = 2.0
    assert ring_meas.overlap_steps(F_MIN, F_MAX, F_MID) == pytest.approx(2.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    low_first = ring_meas.overlap_steps([2.5, 3.1, 3.2], [3.2, 3.6, 4.1], [3.0, 3.2, 3.5])
    low_last = ring_meas.overlap_steps([2.5, 2.9, 3.4], [3.4, 3.6, 4.1], [3.0, 3.2, 3.5])
    assert low_first == pytest.approx(min(0.1 / 0.2, 0.4 / 0.3))
    assert low_last == pytest.approx(min(0.5 / 0.2, 0.2 / 0.3))


def test_overlap_is_negative_for_a_gap():
    assert ring_meas.overlap_steps([2.9, 3.3], [3.1, 3.6], [3.0, 3.4]) == pytest.approx(-0.5)


def test_span_of_known_bands():
    # spans 0.9, 0.7, 1.1 over the steps above 0.2, 0.3 and, for the top band, the step below 0.3
    assert ring_meas.span_steps(F_MIN, F_MAX, F_MID) == pytest.approx([4.5, 0.7 / 0.3, 1.1 / 0.3])


def test_bands_in_falling_order_fail():
    with pytest.raises(MeasurementError):
        ring_meas.overlap_steps(F_MIN[::-1], F_MAX[::-1], F_MID[::-1])


def test_band_lists_of_unequal_length_fail():
    with pytest.raises(MeasurementError):
        ring_meas.overlap_steps(F_MIN[:2], F_MAX, F_MID)
    with pytest.raises(MeasurementError):
        ring_meas.span_steps(F_MIN, F_MAX, F_MID[:2])


def test_one_band_fails():
    with pytest.raises(MeasurementError):
        ring_meas.overlap_steps([3.0], [3.2], [3.1])


def test_mid_outside_its_band_fails():
    with pytest.raises(MeasurementError):
        ring_meas.span_steps([2.5, 2.9, 3.0], [2.8, 3.6, 4.1], F_MID)


def test_garbled_band_value_fails():
    with pytest.raises(MeasurementError):
        ring_meas.overlap_steps([2.5, "x", 3.0], F_MAX, F_MID)
    with pytest.raises(MeasurementError):
        ring_meas.span_steps(F_MIN, [3.4, math.inf, 4.1], F_MID)
