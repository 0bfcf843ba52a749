import math
from pathlib import Path

import numpy as np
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


# band curves and the model's grid

def line(v):
    return 4e9 * (1 - 1.5 * (v - 0.3))


def test_band_curve_through_a_line_is_the_line():
    curve = ring_meas.band_curve([(v, line(v)) for v in (0.15, 0.25, 0.3, 0.35, 0.5)], 0.002)
    assert float(curve(0.31)) == pytest.approx(line(0.31), rel=1e-9)
    slope = float(curve.derivative()(0.31))
    assert slope == pytest.approx(-1.5 * 4e9, rel=1e-9)


def test_band_curve_takes_points_in_any_order():
    points = [(v, line(v)) for v in (0.5, 0.15, 0.35, 0.3, 0.25)]
    assert float(ring_meas.band_curve(points, 0.002)(0.4)) == pytest.approx(line(0.4), rel=1e-9)


def test_band_curve_follows_a_bend_between_fine_points():
    # the slope triples at 0.3 V; the fine points about 0.311 V pin the curve there
    bend = lambda v: 4e9 - (3e9 if v < 0.3 else 9e9) * (v - 0.3)
    coarse = [(v, bend(v)) for v in (0.15, 0.236, 0.322, 0.411, 0.5)]
    fine = [(v, bend(v)) for v in (0.301, 0.311, 0.321)]
    curve = ring_meas.band_curve(coarse + fine, 0.002)
    chord = (bend(0.321) - bend(0.301)) / 0.02
    assert float(curve.derivative()(0.311)) == pytest.approx(chord, rel=0.03)
    # without the fine points the curve misses the local slope by far more
    assert abs(float(ring_meas.band_curve(coarse, 0.002).derivative()(0.311)) / chord - 1) > 0.1


def test_later_point_replaces_a_near_earlier_one():
    points = [(v, line(v)) for v in (0.15, 0.3, 0.5)] + [(0.301, 2 * line(0.301))]
    curve = ring_meas.band_curve(points, 0.002)
    assert float(curve(0.301)) == pytest.approx(2 * line(0.301), rel=1e-9)
    assert list(curve.x) == pytest.approx([0.15, 0.301, 0.5], abs=1e-12)


@pytest.mark.parametrize("points", [
    [(0.15, 4e9), (0.3, 3.8e9)],
    [(0.15, 4e9), (0.3, 3.8e9), (0.3005, 3.79e9)],
    [(0.15, 4e9), (0.3, math.nan), (0.5, 3e9)],
    [(0.15, 4e9), (0.3, -3.8e9), (0.5, 3e9)],
    [(0.15, 4e9), ("x", 3.8e9), (0.5, 3e9)],
])
def test_short_or_garbled_band_points_fail(points):
    with pytest.raises(MeasurementError):
        ring_meas.band_curve(points, 0.002)


def test_crossing_of_a_known_line():
    curve = ring_meas.band_curve([(v, line(v)) for v in (0.15, 0.3, 0.5)], 0.002)
    assert ring_meas.crossing(curve, line(0.311)) == pytest.approx(0.311, abs=1e-9)
    assert ring_meas.crossing(curve, line(0.2)) == pytest.approx(0.2, abs=1e-9)


def test_crossing_out_of_reach_fails():
    curve = ring_meas.band_curve([(v, line(v)) for v in (0.15, 0.3, 0.5)], 0.002)
    with pytest.raises(MeasurementError):
        ring_meas.crossing(curve, 2 * line(0.15))
    with pytest.raises(MeasurementError):
        ring_meas.crossing(curve, math.nan)


def test_model_grid_centres_each_lock_point_in_its_segment():
    grid = ring_meas.model_grid(0.15, 0.5, 0.01, keep=[0.3224], centres=[0.3112, 0.4003], half_width=0.005)
    assert grid[0] == pytest.approx(0.15, abs=1e-12) and grid[-1] == pytest.approx(0.5, abs=1e-12)
    assert 0.3224 in grid
    for centre in (0.3112, 0.4003):
        i = int(np.searchsorted(grid, centre))
        assert grid[i - 1] == pytest.approx(centre - 0.005, abs=1e-12)
        assert grid[i] == pytest.approx(centre + 0.005, abs=1e-12)
    assert all(later > earlier for earlier, later in zip(grid, grid[1:]))
    # 36 uniform points, two of them inside the pairs, the keep point and two pairs
    assert len(grid) == 36 - 2 + 1 + 4


def test_model_grid_centres_two_near_lock_points_each_in_its_own_segment():
    grid = ring_meas.model_grid(0.15, 0.5, 0.01, centres=[0.3162, 0.3143], half_width=0.005)
    for centre in (0.3143, 0.3162):
        i = int(np.searchsorted(grid, centre))
        assert grid[i] - centre == pytest.approx(centre - grid[i - 1], abs=1e-9)
        assert grid[i] - grid[i - 1] == pytest.approx(0.0019, abs=1e-9)
    assert all(later > earlier for earlier, later in zip(grid, grid[1:]))


def test_model_grid_drops_a_keep_point_inside_a_pair():
    grid = ring_meas.model_grid(0.15, 0.5, 0.01, keep=[0.3224], centres=[0.3214], half_width=0.005)
    assert 0.3224 not in grid
    i = int(np.searchsorted(grid, 0.3214))
    assert grid[i - 1] == pytest.approx(0.3164, abs=1e-12) and grid[i] == pytest.approx(0.3264, abs=1e-12)


def test_model_grid_over_its_limit_fails():
    with pytest.raises(MeasurementError):
        ring_meas.model_grid(0.15, 0.5, 0.005, limit=64)
    assert len(ring_meas.model_grid(0.15, 0.5, 0.01, limit=64)) == 36


@pytest.mark.parametrize("arguments", [
    dict(low=0.5, high=0.15, step=0.01),
    dict(low=0.15, high=0.5, step=0.0),
    dict(low=0.15, high=0.5, step=0.01, centres=[0.152], half_width=0.005),
    dict(low=0.15, high=0.5, step=0.01, keep=[0.6]),
    dict(low=0.15, high=0.5, step=0.01, centres=[math.nan], half_width=0.005),
    dict(low=0.15, high=0.5, step=0.01, centres=[0.3, 0.3], half_width=0.005),
])
def test_model_grid_garbled_input_fails(arguments):
    with pytest.raises(MeasurementError):
        ring_meas.model_grid(**arguments)


def test_band_rows_sample_each_curve():
    curves = [ring_meas.band_curve([(v, scale * line(v)) for v in (0.15, 0.3, 0.5)], 0.002) for scale in (1, 2)]
    rows = ring_meas.band_rows(curves, [0.15, 0.2, 0.5])
    assert rows[0] == pytest.approx([line(0.15), line(0.2), line(0.5)], rel=1e-9)
    assert rows[1] == pytest.approx([2 * line(0.15), 2 * line(0.2), 2 * line(0.5)], rel=1e-9)


def test_band_rows_off_the_curve_fail():
    curve = ring_meas.band_curve([(v, line(v)) for v in (0.2, 0.3, 0.5)], 0.002)
    with pytest.raises(MeasurementError):
        ring_meas.band_rows([curve], [0.15, 0.3])


def test_worst_error_of_known_pairs():
    pairs = {"a": (1.03, 1.0), "b": (0.9, 1.0)}
    assert ring_meas.worst_error_pct(pairs) == (pytest.approx(10.0, rel=1e-9), "b")


def test_worst_error_picks_the_worst_in_either_order():
    assert ring_meas.worst_error_pct({"a": (1.2, 1.0), "b": (1.05, 1.0)})[1] == "a"
    assert ring_meas.worst_error_pct({"a": (1.05, 1.0), "b": (1.2, 1.0)})[1] == "b"


def test_worst_error_is_relative_to_the_measured_value():
    # model 2 against ngspice 1 is 100 %, not 50 %
    assert ring_meas.worst_error_pct({"a": (2.0, 1.0)})[0] == pytest.approx(100.0, rel=1e-9)
    assert ring_meas.worst_error_pct({"a": (-0.9, -0.8)})[0] == pytest.approx(12.5, rel=1e-9)


@pytest.mark.parametrize("pairs", [{}, {"a": (1.0, 0.0)}, {"a": (math.nan, 1.0)}, {"a": (1.0, "x")}])
def test_worst_error_garbled_input_fails(pairs):
    with pytest.raises(MeasurementError):
        ring_meas.worst_error_pct(pairs)


def test_value_at_of_a_known_quadratic():
    bend = lambda v: -0.8 - 11 * (v - 0.31) - 40 * (v - 0.31) ** 2
    points = [(v, bend(v)) for v in (0.30, 0.31, 0.32)]
    assert ring_meas.value_at(points, 0.3135) == pytest.approx(bend(0.3135), rel=1e-9)
    assert ring_meas.value_at(points[::-1], 0.3011) == pytest.approx(bend(0.3011), rel=1e-9)


def test_value_at_between_two_points_is_the_line():
    assert ring_meas.value_at([(0.30, -0.8), (0.32, -1.0)], 0.305) == pytest.approx(-0.85, rel=1e-9)


def test_value_at_outside_the_points_fails():
    with pytest.raises(MeasurementError):
        ring_meas.value_at([(0.30, -0.8), (0.32, -1.0)], 0.33)


@pytest.mark.parametrize("points", [[(0.30, -0.8)], [(0.30, -0.8), (0.30, -0.9)], [(0.30, math.nan), (0.32, -1.0)],
                                    [(0.30, -0.8), ("x", -1.0)]])
def test_value_at_garbled_points_fail(points):
    with pytest.raises(MeasurementError):
        ring_meas.value_at(points, 0.30)


# listing of the ring deck

def _listing():
    return (Path(__file__).parent / "cases" / "ring_points_good.txt").read_text()


def test_read_points_of_known_listing():
    points = ring_meas.read_points(_listing(), ["mid", "slow"], {"mid": 2})
    assert sorted(points) == [0, 1]
    assert points[1]["mid"]["crossings"] == pytest.approx([1.10e-9, 1.35e-9, 1.60e-9])
    assert points[1]["slow"]["vint"] == pytest.approx(0.5)
    assert points[0]["slow"]["crossings"] == pytest.approx([2.3e-9, 2.7e-9])
    assert "vint" not in points[0]["mid"]
    mid = points[1]["mid"]
    assert ring_meas.frequency(mid["crossings"], mid["end"], mid["begin"]) == pytest.approx(4e9, rel=1e-9)
    assert ring_meas.frequency(points[0]["mid"]["crossings"]) == pytest.approx(5e9, rel=1e-9)


def test_read_points_missing_crossing_fails():
    text = _listing().replace("mid_t2 = 1.5e-09\n", "")
    with pytest.raises(MeasurementError, match="mid_t2"):
        ring_meas.read_points(text, ["mid", "slow"], {"mid": 2})


def test_read_points_garbled_value_fails():
    with pytest.raises(MeasurementError):
        ring_meas.read_points(_listing().replace("1.35e-09", "1.35e-0x"), ["mid", "slow"], {"mid": 2})
    with pytest.raises(MeasurementError):
        ring_meas.read_points(_listing().replace("slow_t0 = 2.3e-09", "slow_t0 2.3e-09"), ["mid", "slow"], {"mid": 2})


def test_read_points_band_twice_or_none_fails():
    with pytest.raises(MeasurementError, match="twice"):
        ring_meas.read_points(_listing().replace("band = 0", "band = 1"), ["mid", "slow"], {"mid": 2})
    with pytest.raises(MeasurementError):
        ring_meas.read_points("* nothing\n", ["mid"], {"mid": 2})
