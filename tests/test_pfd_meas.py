import math

import pytest

from pllsim import pfd_meas
from pllsim.errors import MeasurementError

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS


def ramp_pulse(rise, fall, edge=10 * PS, stop=1000 * PS, step=1 * PS, high=0.7):
    """A trapezoid pulse sampled every step, crossing half height at rise and fall."""
    times, values = [], []
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        up = min(max((t - rise) / edge + 0.5, 0), 1)
        down = min(max((t - fall) / edge + 0.5, 0), 1)
        times.append(t)
        values.append(high * (up - down))
    return times, values


def levels(times, changes, start=0.0, high=0.7):
    """A logic waveform sampled at times, stepping to each (time, level) in changes."""
    values = []
    for t in times:
        level = start
        for when, new in changes:
            if t >= when:
                level = new
        values.append(level * high)
    return values


# pulses

def test_pulse_width_is_the_first_pulse_after_start():
    times, values = ramp_pulse(300 * PS, 340 * PS)
    assert pfd_meas.pulse_width(times, values, 0.35, 250 * PS, 400 * PS) == pytest.approx(40 * PS, rel=1e-3, abs=1e-14)


def test_pulse_width_of_a_train_ends_at_its_own_fall():
    times, first = ramp_pulse(300 * PS, 340 * PS)
    _, second = ramp_pulse(600 * PS, 700 * PS)
    train = [a + b for a, b in zip(first, second)]
    assert pfd_meas.pulse_width(times, train, 0.35, 250 * PS, 400 * PS) == pytest.approx(40 * PS, rel=1e-3, abs=1e-14)
    assert pfd_meas.pulse_width(times, train, 0.35, 500 * PS, 800 * PS) == pytest.approx(100 * PS, rel=1e-3, abs=1e-13)


def test_pulse_width_without_pulse_fails():
    times, values = ramp_pulse(300 * PS, 340 * PS)
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_width(times, values, 0.35, 500 * PS, 900 * PS)


def test_pulse_that_never_falls_fails():
    times, values = ramp_pulse(300 * PS, 5000 * PS)
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_width(times, values, 0.35, 250 * PS, 400 * PS)


def test_pulse_width_of_a_dead_output_fails():
    times, _ = ramp_pulse(300 * PS, 340 * PS)
    with pytest.raises(MeasurementError, match="never rises"):
        pfd_meas.pulse_width(times, [0.0] * len(times), 0.35, 250 * PS, 400 * PS)


def test_pulse_width_refuses_nan_and_reversed_time():
    times, values = ramp_pulse(300 * PS, 340 * PS)
    garbled = list(values)
    garbled[100] = math.nan
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_width(times, garbled, 0.35, 250 * PS, 400 * PS)
    with pytest.raises(MeasurementError, match="backwards"):
        pfd_meas.pulse_width(times[::-1], values, 0.35, 250 * PS, 400 * PS)


# phase pairing

def test_pair_edges_signs_fb_minus_ref():
    reference = [1 * NS, 5 * NS, 9 * NS]
    feedback = [1 * NS - 3 * PS, 5 * NS + 4 * PS, 9 * NS - 5 * PS]
    assert pfd_meas.pair_edges(reference, feedback, PERIOD) == pytest.approx(
        [-3 * PS, 4 * PS, -5 * PS], rel=1e-6, abs=1e-18)


def test_pair_edges_do_not_shift_past_a_missing_fb_edge():
    reference = [1 * NS, 5 * NS, 9 * NS]
    with pytest.raises(MeasurementError, match="0 FB edges"):
        pfd_meas.pair_edges(reference, [1 * NS + 2 * PS, 9 * NS + 2 * PS], PERIOD)


def test_pair_edges_need_a_reference_edge():
    with pytest.raises(MeasurementError):
        pfd_meas.pair_edges([], [1 * NS], PERIOD)


# sign decisions

def decision_record(signs, flop_reads):
    """SIGN set 0.2 ns after each REF_D edge, and a flop output that follows SIGN one FB edge later, inverted."""
    reference = [1 * NS + k * PERIOD for k in range(len(signs))]
    feedback = [edge + 2 * PS for edge in reference] + [reference[-1] + PERIOD]
    times = [k * 10 * PS for k in range(int((reference[-1] + 2 * PERIOD) / (10 * PS)))]
    sign = levels(times, [(edge + 0.2 * NS, level) for edge, level in zip(reference, signs)])
    qn = levels(times, [(edge + 50 * PS, 1 - level) for edge, level in zip(feedback[1:], flop_reads)], start=1)
    return times, sign, qn, reference, feedback


def test_decisions_read_the_flop_on_the_next_fb_edge():
    signs = [1, 0, 1, 0, 0, 1]
    times, sign, qn, reference, feedback = decision_record(signs, signs)
    assert pfd_meas.decisions(times, sign, qn, reference, feedback, PERIOD, 0.14, 0.56) == (signs, signs)


def test_decisions_show_a_one_cycle_slip():
    signs = [1, 0, 1, 0, 1, 0]
    times, sign, qn, reference, feedback = decision_record(signs, [0] + signs[:-1])
    found, reads = pfd_meas.decisions(times, sign, qn, reference, feedback, PERIOD, 0.14, 0.56)
    delays = [-1, 1, -2, 2, -3, 3]
    assert found == signs
    assert pfd_meas.sign_errors(delays, reads, 0.0, 0.5) == 6


def test_decisions_without_a_later_fb_edge_fail():
    times, sign, qn, reference, feedback = decision_record([1, 0], [1, 0])
    with pytest.raises(MeasurementError):
        pfd_meas.decisions(times, sign, qn, reference, feedback[:-1], PERIOD, 0.14, 0.56)


def test_decisions_refuse_a_sign_between_levels():
    times, sign, qn, reference, feedback = decision_record([1, 0], [1, 0])
    sign = [0.35] * len(times)
    with pytest.raises(MeasurementError, match="no valid level"):
        pfd_meas.decisions(times, sign, qn, reference, feedback, PERIOD, 0.14, 0.56)


def test_decisions_refuse_nan_and_reversed_time():
    times, sign, qn, reference, feedback = decision_record([1, 0], [1, 0])
    garbled = list(sign)
    garbled[5] = math.nan
    with pytest.raises(MeasurementError):
        pfd_meas.decisions(times, garbled, qn, reference, feedback, PERIOD, 0.14, 0.56)
    with pytest.raises(MeasurementError, match="backwards"):
        pfd_meas.decisions(times[::-1], sign, qn, reference, feedback, PERIOD, 0.14, 0.56)


# sampler offset and sign errors

def test_sampler_offset_is_the_flip_point():
    delays = [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
    signs = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert pfd_meas.sampler_offset(delays, signs) == pytest.approx(1.5, rel=1e-9)


def test_sampler_offset_of_an_alternating_sweep():
    delays = [0, -2, 1, -3, 2, -4, 3, -5]
    signs = [1, 1, 0, 1, 0, 1, 0, 1]
    assert pfd_meas.sampler_offset(delays, signs) == pytest.approx(0.5, rel=1e-9)
    assert pfd_meas.sampler_offset(delays[::-1], signs[::-1]) == pytest.approx(0.5, rel=1e-9)


def test_sampler_offset_ignores_order_and_a_stray_point():
    delays = [3, -3, 0, -1, 2, 1, -2]
    signs = [0, 1, 1, 1, 0, 0, 0]
    assert pfd_meas.sampler_offset(delays, signs) == pytest.approx(0.5, rel=1e-9)
    assert pfd_meas.sampler_offset(delays[::-1], signs[::-1]) == pytest.approx(0.5, rel=1e-9)


def test_sampler_offset_without_flip_fails():
    with pytest.raises(MeasurementError):
        pfd_meas.sampler_offset([-1, 0, 1], [1, 1, 1])
    with pytest.raises(MeasurementError):
        pfd_meas.sampler_offset([-1, 0, 1], [1, None, 0])


def test_sign_errors_count_outside_the_dead_band():
    delays = [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
    reads = [1, 1, 0, 1, 1, 0, 1, 0, 0, 1, None]
    # offset 0.5: points -1 .. 1 lie in the band; -3 reads 0, 4 reads 1 and 5 has no level
    assert pfd_meas.sign_errors(delays, reads, 0.5, 1.0) == 3


def test_sign_errors_see_a_swapped_sign():
    delays = [-5, -4, 4, 5]
    assert pfd_meas.sign_errors(delays, [0, 0, 1, 1], 0, 1.0) == 4
    assert pfd_meas.sign_errors(delays, [1, 1, 0, 0], 0, 1.0) == 0


def test_sign_errors_with_nothing_to_count_fail():
    with pytest.raises(MeasurementError):
        pfd_meas.sign_errors([0, 1], [1, 0], 0.5, 1.0)


# gain and reset

def test_gain_error_of_an_ideal_and_a_low_detector():
    errors = [-20 * PS, 0, 20 * PS]
    assert pfd_meas.gain_error_pct(errors, [40 * PS, 40 * PS, 60 * PS], [60 * PS, 40 * PS, 40 * PS]) == \
        pytest.approx(0, abs=1e-9)
    assert pfd_meas.gain_error_pct(errors, [40 * PS, 40 * PS, 50 * PS], [50 * PS, 40 * PS, 40 * PS]) == \
        pytest.approx(-50, rel=1e-9)


def test_gain_error_sees_swapped_up_and_dn():
    errors = [-20 * PS, 0, 20 * PS]
    assert pfd_meas.gain_error_pct(errors, [60 * PS, 40 * PS, 40 * PS], [40 * PS, 40 * PS, 60 * PS]) == \
        pytest.approx(-200, rel=1e-9)


def test_gain_error_takes_the_extremes_in_any_order():
    errors = [20 * PS, -20 * PS, 0]
    up = [64 * PS, 40 * PS, 40 * PS]
    dn = [40 * PS, 60 * PS, 40 * PS]
    assert pfd_meas.gain_error_pct(errors, up, dn) == pytest.approx(10, rel=1e-9)
    assert pfd_meas.gain_error_pct(errors[::-1], up[::-1], dn[::-1]) == pytest.approx(10, rel=1e-9)


def test_gain_error_without_span_fails():
    with pytest.raises(MeasurementError):
        pfd_meas.gain_error_pct([0, 0], [40 * PS, 40 * PS], [40 * PS, 40 * PS])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_reset_widths_at_the_smallest_error(order):
    errors = [-20 * PS, 1 * PS, 20 * PS]
    up = [40 * PS, 42 * PS, 60 * PS]
    dn = [60 * PS, 46 * PS, 40 * PS]
    picked = [[values[k] for k in order] for values in (errors, up, dn)]
    assert pfd_meas.reset_widths(*picked) == pytest.approx((44 * PS, 42 * PS, 46 * PS), rel=1e-9, abs=1e-18)


def test_reset_widths_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        pfd_meas.reset_widths([], [], [])
    with pytest.raises(MeasurementError):
        pfd_meas.reset_widths([0.0], [math.nan], [40 * PS])


# watchdog

def test_watchdog_time_and_hold():
    times, dn = ramp_pulse(200 * PS, 700 * PS, stop=3000 * PS)
    _, up = ramp_pulse(2000 * PS, 2100 * PS, stop=3000 * PS)
    timeout, held = pfd_meas.watchdog(times, up, dn, 0.35, 100 * PS, 900 * PS)
    assert timeout == pytest.approx(500 * PS, rel=1e-3, abs=1e-13)
    assert held == 1


def test_watchdog_sees_a_command_that_comes_back():
    times, dn = ramp_pulse(200 * PS, 700 * PS)
    _, up = ramp_pulse(800 * PS, 850 * PS)
    assert pfd_meas.watchdog(times, up, dn, 0.35, 100 * PS, 900 * PS) == (
        pytest.approx(500 * PS, rel=1e-3, abs=1e-13), 0)
    assert pfd_meas.watchdog(times, dn, up, 0.35, 100 * PS, 900 * PS) == (
        pytest.approx(500 * PS, rel=1e-3, abs=1e-13), 0)


def test_watchdog_that_never_fires_fails():
    times, dn = ramp_pulse(200 * PS, 5000 * PS)
    _, up = ramp_pulse(100 * PS, 150 * PS)
    with pytest.raises(MeasurementError):
        pfd_meas.watchdog(times, up, dn, 0.35, 180 * PS, 900 * PS)


def test_watchdog_with_a_dead_command_fails():
    times, dn = ramp_pulse(200 * PS, 700 * PS)
    with pytest.raises(MeasurementError, match="never rises"):
        pfd_meas.watchdog(times, [0.0] * len(times), dn, 0.35, 100 * PS, 900 * PS)


def test_watchdog_refuses_nan_and_reversed_time():
    times, dn = ramp_pulse(200 * PS, 700 * PS)
    _, up = ramp_pulse(800 * PS, 850 * PS)
    garbled = list(dn)
    garbled[300] = math.nan
    with pytest.raises(MeasurementError):
        pfd_meas.watchdog(times, up, garbled, 0.35, 100 * PS, 900 * PS)
    with pytest.raises(MeasurementError, match="backwards"):
        pfd_meas.watchdog(times[::-1], up, dn, 0.35, 100 * PS, 900 * PS)


# proportional pulse limit

def pair_record(full_rise, full_fall, limited_rise, limited_fall):
    times, full = ramp_pulse(full_rise, full_fall, stop=2000 * PS)
    _, limited = ramp_pulse(limited_rise, limited_fall, stop=2000 * PS)
    return times, full, limited


def test_pulse_pair_gives_both_widths():
    times, full, limited = pair_record(300 * PS, 1300 * PS, 305 * PS, 555 * PS)
    assert pfd_meas.pulse_pair(times, full, limited, 0.35, 200 * PS, 400 * PS, 20 * PS) == \
        (pytest.approx(1000 * PS, rel=1e-3, abs=1e-13), pytest.approx(250 * PS, rel=1e-3, abs=1e-13))


def test_pulse_pair_refuses_a_copy_from_elsewhere():
    times, full, limited = pair_record(300 * PS, 1300 * PS, 360 * PS, 610 * PS)
    with pytest.raises(MeasurementError, match="from its command"):
        pfd_meas.pulse_pair(times, full, limited, 0.35, 200 * PS, 400 * PS, 20 * PS)


def test_pulse_pair_with_a_dead_copy_fails():
    times, full, _ = pair_record(300 * PS, 1300 * PS, 305 * PS, 555 * PS)
    with pytest.raises(MeasurementError, match="never rises"):
        pfd_meas.pulse_pair(times, full, [0.0] * len(times), 0.35, 200 * PS, 400 * PS, 20 * PS)


def test_pulse_pair_refuses_nan_and_reversed_time():
    times, full, limited = pair_record(300 * PS, 1300 * PS, 305 * PS, 555 * PS)
    garbled = list(limited)
    garbled[400] = math.nan
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_pair(times, full, garbled, 0.35, 200 * PS, 400 * PS, 20 * PS)
    with pytest.raises(MeasurementError, match="backwards"):
        pfd_meas.pulse_pair(times[::-1], full, limited, 0.35, 200 * PS, 400 * PS, 20 * PS)


def test_limit_widths_take_the_longest_in_any_order():
    widths = [250 * PS, 262 * PS, 248 * PS]
    assert pfd_meas.limit_widths(widths) == (
        pytest.approx(262 * PS, rel=1e-9, abs=1e-18), pytest.approx(14 * PS, rel=1e-9, abs=1e-18))
    assert pfd_meas.limit_widths(widths[::-1]) == (pytest.approx(262 * PS, rel=1e-9, abs=1e-18),
                                                   pytest.approx(14 * PS, rel=1e-9, abs=1e-18))


def test_limit_widths_refuse_garbled_input():
    for widths in ([], [250 * PS, math.nan], [250 * PS, -1 * PS]):
        with pytest.raises(MeasurementError):
            pfd_meas.limit_widths(widths)


def test_largest_difference_keeps_its_sign_in_any_order():
    full = [1000 * PS, 1000 * PS, 400 * PS]
    limited = [1004 * PS, 991 * PS, 402 * PS]
    assert pfd_meas.largest_difference(full, limited) == pytest.approx(-9 * PS, rel=1e-9, abs=1e-18)
    assert pfd_meas.largest_difference(limited[::-1], full[::-1]) == pytest.approx(9 * PS, rel=1e-9, abs=1e-18)


def test_largest_difference_sees_a_limit_with_arm_low():
    assert pfd_meas.largest_difference([1000 * PS, 400 * PS], [250 * PS, 250 * PS]) == \
        pytest.approx(-750 * PS, rel=1e-9, abs=1e-18)


def test_largest_difference_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        pfd_meas.largest_difference([1000 * PS], [1000 * PS, 400 * PS])
    with pytest.raises(MeasurementError):
        pfd_meas.largest_difference([math.nan], [1000 * PS])
    with pytest.raises(MeasurementError):
        pfd_meas.largest_difference([], [])


# watchdog state

def trip_record(rise, fall, stop=3000 * PS):
    times, dn = ramp_pulse(200 * PS, 700 * PS, stop=stop)
    _, tripped = ramp_pulse(rise, fall, stop=stop)
    return times, [0.0] * len(times), dn, tripped


def test_trip_time_and_clear():
    times, up, dn, tripped = trip_record(730 * PS, 2100 * PS)
    assert pfd_meas.trip(times, up, dn, tripped, 0.35, 100 * PS, 2000 * PS) == (
        pytest.approx(530 * PS, rel=1e-3, abs=1e-13), 1)
    assert pfd_meas.trip(times, dn, up, tripped, 0.35, 100 * PS, 2000 * PS) == (
        pytest.approx(530 * PS, rel=1e-3, abs=1e-13), 1)


def test_trip_that_stays_high_is_not_cleared():
    times, up, dn, tripped = trip_record(730 * PS, 5000 * PS)
    assert pfd_meas.trip(times, up, dn, tripped, 0.35, 100 * PS, 2000 * PS) == (
        pytest.approx(530 * PS, rel=1e-3, abs=1e-13), 0)


def test_trip_that_falls_before_arm_is_not_cleared():
    times, up, dn, tripped = trip_record(730 * PS, 1500 * PS)
    assert pfd_meas.trip(times, up, dn, tripped, 0.35, 100 * PS, 2000 * PS)[1] == 0


def test_trip_that_never_rises_fails():
    times, up, dn, _ = trip_record(730 * PS, 2100 * PS)
    with pytest.raises(MeasurementError, match="TRIP does not rise"):
        pfd_meas.trip(times, up, dn, [0.0] * len(times), 0.35, 100 * PS, 2000 * PS)


def test_trip_refuses_nan_and_reversed_time():
    times, up, dn, tripped = trip_record(730 * PS, 2100 * PS)
    garbled = list(tripped)
    garbled[900] = math.nan
    with pytest.raises(MeasurementError):
        pfd_meas.trip(times, up, dn, garbled, 0.35, 100 * PS, 2000 * PS)
    with pytest.raises(MeasurementError, match="backwards"):
        pfd_meas.trip(times[::-1], up, dn, tripped, 0.35, 100 * PS, 2000 * PS)
