import math

import pytest

from pllsim import ring_meas
from pllsim.errors import MeasurementError


# frequency and periods

def test_frequency_of_known_crossings():
    crossings = [1.0e-9 + k * 250e-12 for k in range(5)]
    assert ring_meas.frequency(crossings) == pytest.approx(4.0e9, rel=1e-9)


def test_frequency_over_two_crossings():
    assert ring_meas.frequency([2.0e-9, 2.5e-9]) == pytest.approx(2.0e9, rel=1e-9)


def test_frequency_inside_window():
    assert ring_meas.frequency([1e-9, 1.2e-9], end=1.3e-9) == pytest.approx(5e9, rel=1e-9)


def test_crossing_past_window_end_fails():
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9, 1.2e-9, 1.4e-9], end=1.3e-9)


def test_crossing_before_window_start_fails():
    assert ring_meas.frequency([1e-9, 1.2e-9], end=1.3e-9, start=0.9e-9) == pytest.approx(5e9, rel=1e-9)
    with pytest.raises(MeasurementError):
        ring_meas.frequency([1e-9, 1.2e-9], end=1.3e-9, start=1.1e-9)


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


def test_speedup_gain_is_positive_when_a_lower_voltage_runs_faster():
    f = lambda v: 4e9 * (1 - 1.5 * (v - 0.322))
    assert ring_meas.speedup_gain(f(0.302), f(0.342), 0.302, 0.342, f(0.322)) == pytest.approx(1.5, rel=1e-9)
    assert ring_meas.speedup_gain(f(0.342), f(0.302), 0.302, 0.342, f(0.322)) == pytest.approx(-1.5, rel=1e-9)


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
    assert ring_meas.overlap_steps(F_MIN, F_MAX, F_MID) == pytest.approx(2.0, rel=1e-9)


def test_overlap_picks_the_worst_pair_in_either_order():
    low_first = ring_meas.overlap_steps([2.5, 3.1, 3.2], [3.2, 3.6, 4.1], [3.0, 3.2, 3.5])
    low_last = ring_meas.overlap_steps([2.5, 2.9, 3.4], [3.4, 3.6, 4.1], [3.0, 3.2, 3.5])
    assert low_first == pytest.approx(min(0.1 / 0.2, 0.4 / 0.3), rel=1e-9)
    assert low_last == pytest.approx(min(0.5 / 0.2, 0.2 / 0.3), rel=1e-9)


def test_overlap_is_negative_for_a_gap():
    assert ring_meas.overlap_steps([2.9, 3.3], [3.1, 3.6], [3.0, 3.4]) == pytest.approx(-0.5, rel=1e-9)


def test_span_of_known_bands():
    # spans 0.9, 0.7, 1.1 over the steps above 0.2, 0.3 and, for the top band, the step below 0.3
    assert ring_meas.span_steps(F_MIN, F_MAX, F_MID) == pytest.approx([4.5, 0.7 / 0.3, 1.1 / 0.3], rel=1e-9)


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


# band table from the control points of each band

SWEEP = ["fast", "int_down", "mid", "int_up", "slow"]


def band(fast, mid, slow, step=0.05e9):
    return {"fast": fast, "int_down": mid + step, "mid": mid, "int_up": mid - step, "slow": slow,
            "prop_up": mid - 2 * step}


BANDS = [band(3.4e9, 3.0e9, 2.5e9), band(3.6e9, 3.2e9, 2.9e9), band(4.1e9, 3.5e9, 3.0e9)]


def test_tuning_figures_take_band_0_low_and_the_top_band_high():
    figures = ring_meas.tuning_figures(BANDS, SWEEP)
    assert figures["f_low"] == pytest.approx(2.5e9, rel=1e-9)
    assert figures["f_high"] == pytest.approx(4.1e9, rel=1e-9)
    assert figures["overlap"] == pytest.approx(2.0, rel=1e-9)
    assert figures["spans"] == pytest.approx([4.5, 0.7 / 0.3, 1.1 / 0.3], rel=1e-9)


def test_band_table_ignores_points_outside_the_sweep():
    f_min, f_max, f_mid = ring_meas.band_table(BANDS, SWEEP)
    assert f_min == pytest.approx([2.5e9, 2.9e9, 3.0e9], rel=1e-9)
    assert f_max == pytest.approx([3.4e9, 3.6e9, 4.1e9], rel=1e-9)
    assert f_mid == pytest.approx([3.0e9, 3.2e9, 3.5e9], rel=1e-9)


def test_band_table_takes_extremes_from_any_point():
    bands = [band(3.4e9, 3.0e9, 2.5e9), dict(band(3.6e9, 3.2e9, 2.9e9), int_up=3.7e9)]
    f_min, f_max, _ = ring_meas.band_table(bands, SWEEP)
    assert f_max[1] == pytest.approx(3.7e9, rel=1e-9)
    bands = [dict(band(3.4e9, 3.0e9, 2.5e9), int_down=2.4e9), band(3.6e9, 3.2e9, 2.9e9)]
    f_min, _, _ = ring_meas.band_table(bands, SWEEP)
    assert f_min[0] == pytest.approx(2.4e9, rel=1e-9)


def test_tuning_figures_of_bands_in_reversed_order_fail():
    with pytest.raises(MeasurementError):
        ring_meas.tuning_figures(BANDS[::-1], SWEEP)


def test_band_without_a_point_fails():
    bands = [dict(BANDS[0]), BANDS[1]]
    del bands[0]["slow"]
    with pytest.raises(MeasurementError):
        ring_meas.band_table(bands, SWEEP)
    with pytest.raises(MeasurementError):
        ring_meas.band_table(BANDS, ["fast", "slow"])


def test_band_with_a_nan_point_fails():
    bands = [dict(BANDS[0], fast=math.nan), BANDS[1], BANDS[2]]
    with pytest.raises(MeasurementError):
        ring_meas.tuning_figures(bands, SWEEP)
