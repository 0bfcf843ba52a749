import numpy as np
import pytest

from pllsim import divider_meas
from pllsim.errors import MeasurementError


# step placement

def test_step_times_follow_the_schedule():
    period = 100e-12
    times, ratios = divider_meas.step_times(1e-9, period, [11, 12, 12, 16], 11, 280e-12)
    assert ratios == [12, 16]
    assert times == pytest.approx([1e-9 + 11 * period + 280e-12, 1e-9 + 35 * period + 280e-12], rel=1e-9, abs=1e-18)


def test_step_times_with_no_change_are_empty():
    assert divider_meas.step_times(1e-9, 100e-12, [11, 11], 11, 280e-12) == ([], [])


def test_step_times_refuse_a_bad_period():
    with pytest.raises(MeasurementError):
        divider_meas.step_times(1e-9, 0.0, [11, 12], 11, 280e-12)
    with pytest.raises(MeasurementError):
        divider_meas.step_times(np.nan, 100e-12, [11, 12], 11, 280e-12)


# ring period and alignment

def test_clock_period_of_known_edges():
    assert divider_meas.clock_period([1e-9 + k * 125e-12 for k in range(9)]) == pytest.approx(
        125e-12, rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 0.9e-9], [1e-9, np.nan]])
def test_clock_period_bad(edges):
    with pytest.raises(MeasurementError):
        divider_meas.clock_period(edges)


def trapezoid(low, high, rise, fall, width, period, cycles, delay=20e-12, sample=0.1e-12):
    periods = np.broadcast_to(period, cycles)
    corners_t, corners_v = [0.0], [low]
    start = delay
    for length in periods:
        corners_t += [start, start + rise, start + rise + width, start + rise + width + fall]
        corners_v += [low, high, high, low]
        start += length
    corners_t.append(start)
    corners_v.append(low)
    time = np.arange(0, corners_t[-1], sample)
    return time, np.interp(time, corners_t, corners_v)


def test_clock_shape_of_a_trapezoid():
    time, wave = trapezoid(0.02, 0.6, 40e-12, 60e-12, 20e-12, 127e-12, 10)
    shape = divider_meas.clock_shape(time, wave, 0.0)
    assert shape["low"] == pytest.approx(0.02, rel=1e-6)
    assert shape["high"] == pytest.approx(0.6, rel=1e-6)
    assert shape["rise"] == pytest.approx(32e-12, rel=1e-3, abs=1e-14)
    assert shape["fall"] == pytest.approx(48e-12, rel=1e-3, abs=1e-14)
    assert shape["period"] == pytest.approx(127e-12, rel=1e-6, abs=1e-16)
    assert shape["duty"] == pytest.approx(70e-12 / 127e-12, rel=1e-3)
    assert abs(shape["drift"]) < 1e-6


def test_clock_shape_drift_has_its_sign():
    periods = [100e-12] * 5 + [101e-12] * 5
    shape = divider_meas.clock_shape(*trapezoid(0.0, 0.6, 20e-12, 20e-12, 40e-12, periods, 10), 0.0)
    assert shape["drift"] == pytest.approx(0.01, rel=0.05)
    shape = divider_meas.clock_shape(*trapezoid(0.0, 0.6, 20e-12, 20e-12, 40e-12, periods[::-1], 10), 0.0)
    assert shape["drift"] == pytest.approx(-0.01, rel=0.05)


def test_clock_shape_keeps_rise_and_fall_apart():
    time, wave = trapezoid(0.0, 0.5, 60e-12, 30e-12, 20e-12, 150e-12, 8)
    shape = divider_meas.clock_shape(list(time), list(wave), 0.0)
    assert shape["rise"] == pytest.approx(48e-12, rel=1e-3, abs=1e-14)
    assert shape["fall"] == pytest.approx(24e-12, rel=1e-3, abs=1e-14)


def test_clock_shape_ignores_cycles_before_start():
    early_time, early = trapezoid(0.0, 0.3, 100e-12, 100e-12, 100e-12, 400e-12, 3, delay=0.0)
    time, wave = trapezoid(0.0, 0.6, 20e-12, 20e-12, 40e-12, 100e-12, 10, delay=0.0)
    time = np.concatenate([early_time, early_time[-1] + 0.1e-12 + time])
    wave = np.concatenate([early, wave])
    shape = divider_meas.clock_shape(time, wave, early_time[-1])
    assert shape["high"] == pytest.approx(0.6, rel=1e-6)
    assert shape["period"] == pytest.approx(100e-12, rel=1e-6, abs=1e-16)
    assert shape["rise"] == pytest.approx(16e-12, rel=1e-3, abs=1e-14)


def test_clock_shape_bad():
    time, wave = trapezoid(0.0, 0.6, 20e-12, 20e-12, 40e-12, 100e-12, 10)
    with_nan = wave.copy()
    with_nan[500] = np.nan
    for args in ((time, with_nan, 0.0), (time[::-1], wave, 0.0), (time, np.zeros_like(time), 0.0),
                 (time, wave, time[-1] - 150e-12), (time, wave, 2 * time[-1])):
        with pytest.raises(MeasurementError):
            divider_meas.clock_shape(*args)


def test_pulse_timing_rebuilds_the_clock():
    time, wave = trapezoid(0.01, 0.58, 25e-12, 35e-12, 30e-12, 127e-12, 10)
    shape = divider_meas.clock_shape(time, wave, 0.0)
    rise, fall, width = divider_meas.pulse_timing(shape)
    assert (rise, fall, width) == pytest.approx((25e-12, 35e-12, 30e-12), rel=1e-3, abs=1e-14)
    again = divider_meas.clock_shape(*trapezoid(shape["low"], shape["high"], rise, fall, width, shape["period"], 10),
                                     0.0)
    for key in ("low", "high", "rise", "fall", "period", "duty"):
        assert again[key] == pytest.approx(shape[key], rel=1e-3)


def test_pulse_timing_refuses_edges_that_fill_the_period():
    shape = {"low": 0.0, "high": 0.6, "rise": 80e-12, "fall": 80e-12, "period": 127e-12, "duty": 0.5}
    with pytest.raises(MeasurementError):
        divider_meas.pulse_timing(shape)
    with pytest.raises(MeasurementError):
        divider_meas.pulse_timing({**shape, "rise": 20e-12, "fall": np.nan})


def test_aligned_starts_at_the_expected_edge():
    fb = np.array([1.0, 2.5, 4.0]) * 1e-9
    assert divider_meas.aligned(fb, 2.52e-9, 0.2e-9) == pytest.approx([2.5e-9, 4.0e-9], rel=1e-9, abs=1e-18)


def test_aligned_without_the_expected_edge_raises():
    with pytest.raises(MeasurementError):
        divider_meas.aligned([1.0e-9, 4.0e-9], 2.5e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        divider_meas.aligned([], 2.5e-9, 0.2e-9)


# ratio on the pins

def pins_for(ratios, edges, time, high=0.7):
    """P0 to P4 holding ratios[k] from 0.3 ns after edges[k] on."""
    waves = []
    for i in range(5):
        wave = np.zeros_like(time)
        for edge, ratio in zip(edges, ratios):
            wave[time >= edge + 0.3e-9] = high * ((ratio >> i) & 1)
        waves.append(list(wave))
    return waves


def test_pin_ratios_before_each_edge():
    time = np.arange(0, 8e-9, 5e-12)
    fb = [1e-9, 3e-9, 5e-9, 7e-9]
    waves = pins_for([11, 16, 17, 20], fb, time)
    assert divider_meas.pin_ratios(list(time), waves, fb, 20e-12, 0.21, 0.49) == [11, 16, 17]


def test_pin_ratios_see_swapped_pins():
    time = np.arange(0, 6e-9, 5e-12)
    fb = [1e-9, 3e-9, 5e-9]
    waves = pins_for([11, 16], fb, time)
    assert divider_meas.pin_ratios(list(time), waves[::-1], fb, 20e-12, 0.21, 0.49) == [26, 1]


def test_pin_ratios_refuse_a_pin_between_levels():
    time = np.arange(0, 6e-9, 5e-12)
    fb = [1e-9, 3e-9, 5e-9]
    waves = pins_for([11, 16], fb, time)
    waves[2] = [0.35] * len(time)
    with pytest.raises(MeasurementError, match="P2"):
        divider_meas.pin_ratios(list(time), waves, fb, 20e-12, 0.21, 0.49)


def test_pin_ratios_refuse_nan_and_reversed_time():
    time = np.arange(0, 6e-9, 5e-12)
    fb = [1e-9, 3e-9, 5e-9]
    waves = pins_for([11, 16], fb, time)
    waves[0][40] = np.nan
    with pytest.raises(MeasurementError):
        divider_meas.pin_ratios(list(time), waves, fb, 20e-12, 0.21, 0.49)
    waves = pins_for([11, 16], fb, time)
    with pytest.raises(MeasurementError, match="backwards"):
        divider_meas.pin_ratios(list(time[::-1]), waves, fb, 20e-12, 0.21, 0.49)


def test_pin_changes_in_both_directions():
    time = np.arange(0, 6e-9, 1e-12)
    fb = [1e-9, 3e-9]
    waves = pins_for([1, 2], fb, time)
    changes = divider_meas.pin_changes(list(time), waves[:2], 0.35)
    assert changes == pytest.approx([1.3e-9, 3.3e-9, 3.3e-9], rel=1e-3, abs=1e-12)


def test_pin_changes_of_a_dead_pin_raise():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(MeasurementError, match="never"):
        divider_meas.pin_changes(list(time), [[0.0] * len(time)], 0.35)


def test_window_check():
    divider_meas.check_window([0.25e-9, 0.5e-9], 0.2e-9, 0.6e-9)
    for delays in ([0.1e-9, 0.5e-9], [0.25e-9, 0.7e-9], [], [np.nan]):
        with pytest.raises(MeasurementError):
            divider_meas.check_window(delays, 0.2e-9, 0.6e-9)


# counts

def test_cycle_counts_divide_by_known_ratios():
    period = 1 / 7e9
    ck = np.arange(200) * period
    fb = ck[[3, 14, 30, 47]] + 25e-12
    assert divider_meas.cycle_counts(ck, fb) == [11, 16, 17]


def test_cycle_counts_catch_half_and_double():
    ck = np.arange(100) * 1e-10
    fb = ck[[2, 12, 32]] + 1e-12
    assert divider_meas.cycle_counts(ck, fb) == [10, 20]


@pytest.mark.parametrize("ck, fb", [
    (np.arange(10) * 1e-10, [0.15e-9]),
    (np.arange(10) * 1e-10, [-0.1e-9, 0.5e-9]),
    (np.arange(10) * 1e-10, [0.2e-9, 1.5e-9]),
    (np.arange(10) * 1e-10, [0.5e-9, 0.2e-9]),
    (np.arange(10) * 1e-10, [0.2e-9, np.nan]),
    (np.arange(10)[::-1] * 1e-10, [0.2e-9, 0.5e-9]),
    ([], [0.1e-9, 0.2e-9]),
])
def test_cycle_counts_bad(ck, fb):
    with pytest.raises(MeasurementError):
        divider_meas.cycle_counts(ck, fb)


def test_edge_delays_from_latest_clock_edge():
    ck = np.array([0, 100, 200, 300]) * 1e-12
    fb = np.array([125, 230]) * 1e-12
    assert divider_meas.edge_delays(ck, fb) == pytest.approx([25e-12, 30e-12], rel=1e-9, abs=1e-18)


def test_edge_delays_bad():
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([100e-12, 200e-12], [50e-12])
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([100e-12], [])
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([100e-12, np.nan], [150e-12])
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([200e-12, 100e-12], [250e-12])


def test_settle_delays_take_first_change_after_each_edge():
    fb = np.array([0, 2, 4]) * 1e-9
    changes = np.array([0.3, 0.35, 4.4, 1.9]) * 1e-9
    assert divider_meas.settle_delays(fb, changes) == pytest.approx([0.3e-9, 0.4e-9], rel=1e-9, abs=1e-18)


def test_settle_delays_bad():
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([1e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([], [0.5e-9])
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([1e-9], [])
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([1e-9], [np.nan])


# judging

def test_ratio_errors_either_order():
    schedule = [11, 11, 12, 12, 16, 17]
    sweep, alternate = range(0, 4), range(4, 6)
    assert divider_meas.ratio_errors([11, 11, 12, 12, 16, 17], schedule, sweep, alternate) == (0, [])
    assert divider_meas.ratio_errors([11, 11, 12, 13, 16, 17], schedule, sweep, alternate) == (1, [12])
    assert divider_meas.ratio_errors([11, 10, 12, 12, 17, 16], schedule, sweep, alternate) == (2, [11])
    assert divider_meas.ratio_errors([22, 11, 6, 12, 16, 17], schedule, sweep, alternate) == (2, [11, 12])


def test_ratio_errors_count_unreached_intervals():
    schedule = [11, 11, 12, 12, 16, 17]
    assert divider_meas.ratio_errors([11, 11, 12], schedule, range(0, 4), range(4, 6)) == (2, [12])


def test_ratio_errors_bad():
    with pytest.raises(MeasurementError):
        divider_meas.ratio_errors([11, 11, 11], [11, 11], range(0, 1), range(1, 2))
    with pytest.raises(MeasurementError):
        divider_meas.ratio_errors([11], [11, 11], range(0, 2), range(2, 2))


def test_check_schedule():
    schedule = [11, 11, 12, 13, 16, 17]
    divider_meas.check_schedule([11, 11, 12], schedule)
    divider_meas.check_schedule([11, 11, 12, 13, 16, 17, 17, 17], schedule)
    for seen in ([11, 12, 13], [11, 11, 13, 12], []):
        with pytest.raises(MeasurementError):
            divider_meas.check_schedule(seen, schedule)


def test_trusted_intervals_stop_after_first_wrong():
    schedule = [11, 12, 16, 17]
    assert divider_meas.trusted_intervals([11, 12, 16, 17], schedule) == 4
    assert divider_meas.trusted_intervals([11, 12, 16, 17, 17, 17], schedule) == 4
    assert divider_meas.trusted_intervals([11, 13, 16, 17], schedule) == 2
    assert divider_meas.trusted_intervals([10, 12, 16, 17], schedule) == 1
    assert divider_meas.trusted_intervals([11, 12], schedule) == 2


def test_restart_delay_of_a_held_divider():
    ns = 1e-9
    reference = [2 * ns, 3.4 * ns, 4.8 * ns, 6.2 * ns]
    # free-running edges at 0.7 ns past each reference edge, SYNC at 2.1 ns, stop at 2.7 ns,
    # restart at 3.4 ns and the next edge 30 ps after the reference edge at 4.8 ns
    divided = [1.3 * ns, 2.7 * ns, 4.83 * ns, 6.23 * ns]
    assert divider_meas.restart_delay(divided, reference, 2.1 * ns) == pytest.approx(30e-12, abs=1e-15)
    early = [1.3 * ns, 2.7 * ns, 4.75 * ns, 6.15 * ns]
    assert divider_meas.restart_delay(early, reference, 2.1 * ns) == pytest.approx(-50e-12, abs=1e-15)


def test_restart_delay_refuses_a_divider_that_ran_on():
    ns = 1e-9
    reference = [2 * ns, 3.4 * ns, 4.8 * ns, 6.2 * ns]
    with pytest.raises(MeasurementError):
        divider_meas.restart_delay([1.3 * ns, 2.7 * ns, 4.1 * ns, 5.5 * ns], reference, 2.1 * ns)


def test_restart_delay_bad():
    ns = 1e-9
    reference = [2 * ns, 3.4 * ns, 4.8 * ns]
    for divided, edges, sync in (([1.3 * ns, 2.7 * ns], reference, 2.1 * ns),
                                 ([1.3 * ns, 2.7 * ns, 4.83 * ns], reference, 5 * ns),
                                 ([1.3 * ns, 2.7 * ns, 4.83 * ns], [2 * ns, 3.4 * ns], 2.1 * ns),
                                 ([1.3 * ns, 2.7 * ns, 4.83 * ns], reference, float("nan")),
                                 ([], reference, 2.1 * ns),
                                 ([1.3 * ns, 2.7 * ns, 4.2 * ns], reference, 2.1 * ns)):
        with pytest.raises(MeasurementError):
            divider_meas.restart_delay(divided, edges, sync)


# values a deck wrote

def test_named_values_of_a_deck_file():
    text = "period = 1.2685572516e-10\nlow = -5.632820737e-03\nother = 3\n"
    assert divider_meas.named_values(text, ["low", "period"]) == {"period": 1.2685572516e-10, "low": -5.632820737e-03}


@pytest.mark.parametrize("text", ["period = 1e-10\n", "period = 1e-10\nlow = x\n", "period = 1e-10\nlow = nan\n",
                                  "period = 1e-10\nlow = 0\nlow = 1\n", ""])
def test_named_values_bad(text):
    with pytest.raises(MeasurementError):
        divider_meas.named_values(text, ["period", "low"])


def test_check_shape():
    measured = {"period": 127e-12, "low": -0.005, "high": 0.61, "rise": 20e-12, "fall": 16e-12, "duty": 0.48}
    divider_meas.check_shape(dict(measured, period=127e-12 * (1 + 1e-9)), measured, 1e-8)
    for name, value in (("period", 254e-12), ("rise", 16e-12), ("fall", 20e-12), ("low", 0.005), ("duty", np.nan)):
        with pytest.raises(MeasurementError):
            divider_meas.check_shape(dict(measured, **{name: value}), measured, 1e-8)
