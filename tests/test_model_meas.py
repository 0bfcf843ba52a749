import math

import numpy as np
import pytest

from pllsim import model_meas

PERIOD = 4e-9
OUTPUT = 1 / 4.0125e9


def lowpass(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies) / corner) ** 2)


def test_bandwidth_of_a_known_lowpass():
    frequencies = np.geomspace(1e6, 30e6, 9)
    assert model_meas.bandwidth_hz(frequencies, lowpass(frequencies, 10e6)) == pytest.approx(10e6, rel=0.02)


def test_bandwidth_takes_the_last_fall_after_peaking():
    frequencies = np.array([1e6, 3e6, 6e6, 9e6, 12e6, 16e6, 22e6, 30e6])
    magnitudes = np.array([1.02, 1.15, 1.12, 0.8, 0.6, 0.45, 0.3, 0.2])
    bandwidth = model_meas.bandwidth_hz(frequencies, magnitudes)
    assert 9e6 < bandwidth < 12e6


def test_bandwidth_outside_the_sweep_raises():
    frequencies = np.geomspace(1e6, 30e6, 9)
    with pytest.raises(model_meas.MeasurementError):
        model_meas.bandwidth_hz(frequencies, lowpass(frequencies, 100e6))


@pytest.mark.parametrize("bad", ["nan", "reversed", "empty"])
def test_bandwidth_garbled_input_raises(bad):
    frequencies = np.geomspace(1e6, 30e6, 9)
    magnitudes = lowpass(frequencies, 10e6)
    if bad == "nan":
        magnitudes[3] = np.nan
    elif bad == "reversed":
        frequencies = frequencies[::-1]
    else:
        frequencies, magnitudes = [], []
    with pytest.raises(model_meas.MeasurementError):
        model_meas.bandwidth_hz(frequencies, magnitudes)


def test_transfer_recovers_a_known_response():
    # a first-order loop of 10 MHz seen through FB - REF_D errors, with a DTC delay on the REF_D times
    frequency, amplitude = 7e6, 20e-12
    nominal = np.arange(4000) * PERIOD
    response = 1 / (1 + 1j * frequency / 10e6)
    shift = amplitude * np.sin(2 * np.pi * frequency * nominal)
    output = np.real((response * -1j * amplitude) * np.exp(2j * np.pi * frequency * nominal))
    times = nominal + 150e-12 + shift
    errors = output - shift + 3e-12
    measured = model_meas.transfer(times, errors, amplitude, frequency, PERIOD)
    assert abs(measured) == pytest.approx(abs(response), rel=0.01)
    assert np.angle(measured) == pytest.approx(np.angle(response), abs=0.02)


def test_lock_time_picks_the_worst_channel_in_both_orders():
    assert model_meas.worst({"a": 12e-6, "b": 31e-6}) == (31e-6, "b")
    assert model_meas.worst({"b": 31e-6, "a": 12e-6}) == (31e-6, "b")


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert model_meas.worst_signed({"a": 1.5, "b": -3.2}) == (-3.2, "b")
    assert model_meas.worst_signed({"b": -3.2, "a": 1.5}) == (-3.2, "b")


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": None}])
def test_worst_garbled_raises(values):
    with pytest.raises(model_meas.MeasurementError):
        model_meas.worst(values)


def test_ready_time_needs_both_flags():
    events = [("locked", 1, 5e-6), ("locked", 0, 8e-6), ("cal_done", 1, 20e-6), ("locked", 1, 23e-6)]
    assert model_meas.ready_time(events) == pytest.approx(23e-6, rel=1e-9, abs=1e-14)
    assert math.isnan(model_meas.ready_time([("locked", 1, 5e-6)]))


def test_ready_time_takes_the_last_lock():
    events = [("locked", 1, 5e-6), ("cal_done", 1, 20e-6), ("locked", 0, 26e-6), ("locked", 1, 31e-6)]
    assert model_meas.ready_time(events) == pytest.approx(31e-6, rel=1e-9, abs=1e-14)


def test_relock_after_return():
    events = [("locked", 1, 10e-6), ("ref_lost", 1, 40e-6), ("locked", 0, 40e-6), ("ref_lost", 0, 50.1e-6),
              ("locked", 1, 57e-6)]
    assert model_meas.relock_time(events, 50e-6) == pytest.approx(57e-6, rel=1e-9, abs=1e-14)
    assert math.isnan(model_meas.relock_time(events[:-1], 50e-6))


def test_relock_past_a_stale_lock_flag():
    # locked stays up through the loss, drops once the loss clears, and rises again
    events = [("locked", 1, 10e-6), ("ref_lost", 1, 40e-6), ("ref_lost", 0, 50.1e-6), ("locked", 0, 50.11e-6),
              ("locked", 1, 50.7e-6)]
    assert model_meas.relock_time(events, 50e-6) == pytest.approx(50.7e-6, rel=1e-9, abs=1e-14)


def test_periods_between():
    assert model_meas.periods_between(1e-6, 1e-6 + 20e-9, PERIOD) == pytest.approx(5, rel=1e-9)
    with pytest.raises(model_meas.MeasurementError):
        model_meas.periods_between(1e-6, 0.5e-6, PERIOD)
    with pytest.raises(model_meas.MeasurementError):
        model_meas.periods_between(1e-6, float("nan"), PERIOD)


def test_dtc_gain_error_of_a_linear_table():
    lsb = 3.85e-12
    delays = 60e-12 + lsb * np.arange(128)
    exact = OUTPUT / lsb
    assert model_meas.dtc_gain_error_pct(delays, exact, OUTPUT) == pytest.approx(0, abs=0.1)
    assert model_meas.dtc_gain_error_pct(delays, 1.04 * exact, OUTPUT) == pytest.approx(4, abs=0.1)
    assert model_meas.dtc_gain_error_pct(delays, 0.97 * exact, OUTPUT) == pytest.approx(-3, abs=0.1)
    with pytest.raises(model_meas.MeasurementError):
        model_meas.dtc_gain_error_pct(delays, 200, OUTPUT)


def stop_periods(moved=(), slots=2500, start=10e-6):
    """Output periods of 250 ps over a 10 us stop in slots of one reference period, with (slot, shortest,
    longest) entries replaced."""
    starts = start + PERIOD * np.arange(slots)
    shortest = np.full(slots, 250e-12)
    longest = np.full(slots, 250e-12)
    for slot, short, long in moved:
        shortest[slot], longest[slot] = short, long
    return starts, shortest, longest


# the stop begins 1.1 ns into the first slot, and REF returns 1.3 ns after the last one
FIRST_MISSING = 10e-6 + 1.1e-9
RETURNED = 20e-6 + 1.3e-9


def hold_drift(periods, before=250e-12, first=FIRST_MISSING, returned=RETURNED):
    return model_meas.hold_drift_pct(*periods, before, first, returned, PERIOD)


def test_hold_drift_of_a_known_period():
    # 255 ps against 250 ps is 1.9608 % slow and 245 ps is 2.0408 % fast
    assert hold_drift(stop_periods([(7, 249e-12, 255e-12)])) == pytest.approx(-1.9608, abs=1e-4)
    assert hold_drift(stop_periods([(1800, 245e-12, 250.5e-12)])) == pytest.approx(2.0408, abs=1e-4)
    assert hold_drift(stop_periods()) == pytest.approx(0.0, abs=1e-9)
    assert hold_drift(stop_periods(), before=251e-12) == pytest.approx(0.4, abs=1e-4)


@pytest.mark.parametrize("early, late, expected", [
    ((3, 248e-12, 250e-12), (900, 250e-12, 254e-12), -1.5748),
    ((3, 246e-12, 250e-12), (900, 250e-12, 252e-12), 1.6260),
    ((3, 250e-12, 254e-12), (900, 248e-12, 250e-12), -1.5748),
    ((3, 250e-12, 252e-12), (900, 246e-12, 250e-12), 1.6260),
])
def test_hold_drift_takes_the_worst_sign_in_both_orders(early, late, expected):
    assert hold_drift(stop_periods([early, late])) == pytest.approx(expected, abs=1e-4)


def test_hold_drift_judges_the_slots_that_overlap_the_stop():
    # a slot that ends before the first missing edge, or starts after the return, is not judged
    periods = stop_periods([(0, 240e-12, 260e-12), (2502, 240e-12, 260e-12)], slots=2503, start=10e-6 - PERIOD)
    assert hold_drift(periods) == pytest.approx(0.0, abs=1e-9)
    periods = stop_periods([(1, 249e-12, 252e-12)], slots=2503, start=10e-6 - PERIOD)
    assert hold_drift(periods) == pytest.approx(-0.7937, abs=1e-4)


@pytest.mark.parametrize("bad", ["empty", "nan", "short", "order", "gap", "late_start", "early_end", "period",
                                 "returned", "unequal"])
def test_hold_drift_garbled_input_raises(bad):
    starts, shortest, longest = stop_periods()
    before, first, returned = 250e-12, FIRST_MISSING, RETURNED
    if bad == "empty":
        starts, shortest, longest = [], [], []
    elif bad == "nan":
        longest[40] = math.nan
    elif bad == "short":
        shortest[40] = 0.0
    elif bad == "order":
        shortest[40], longest[40] = 251e-12, 249e-12
    elif bad == "gap":
        starts, shortest, longest = np.delete(starts, 40), np.delete(shortest, 40), np.delete(longest, 40)
    elif bad == "late_start":
        first = 10e-6 - 1e-9
    elif bad == "early_end":
        returned = 20e-6 + PERIOD + 1e-9
    elif bad == "period":
        before = math.nan
    elif bad == "returned":
        returned = first
    elif bad == "unequal":
        longest = longest[:-1]
    with pytest.raises(model_meas.MeasurementError):
        model_meas.hold_drift_pct(starts, shortest, longest, before, first, returned, PERIOD)


def spur_record(amplitude, offset, count=8192):
    times = np.arange(count) * PERIOD
    return times, amplitude * np.sin(2 * np.pi * offset * times + 0.3)


@pytest.mark.parametrize("offset", [3.125e6, 0.625e6, 12.5e6 + 17e3])
def test_spur_of_known_amplitude(offset):
    amplitude = 0.2e-12
    times, deviations = spur_record(amplitude, offset)
    expected = 20 * math.log10(math.pi * amplitude / OUTPUT)
    level, found = model_meas.spur_dbc(times, deviations, OUTPUT, 0.2e6)
    assert level == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(offset, abs=2 / (8192 * PERIOD))


def test_spur_picks_the_larger_tone():
    times, small = spur_record(0.05e-12, 3e6)
    _, large = spur_record(0.2e-12, 9e6)
    assert model_meas.spur_dbc(times, small + large, OUTPUT, 0.2e6)[1] == pytest.approx(9e6, rel=0.01)
    assert model_meas.spur_dbc(times, large + small, OUTPUT, 0.2e6)[1] == pytest.approx(9e6, rel=0.01)


def test_spur_excluded_offset():
    times, deviations = spur_record(0.2e-12, 9e6)
    _, small = spur_record(0.05e-12, 3e6)
    level, found = model_meas.spur_dbc(times, deviations + small, OUTPUT, 0.2e6, exclude_hz=[9e6],
                                       exclude_width_hz=1e6)
    assert found == pytest.approx(3e6, rel=0.01)


@pytest.mark.parametrize("bad", ["nan", "reversed", "empty", "uneven"])
def test_spur_garbled_input_raises(bad):
    times, deviations = spur_record(0.2e-12, 3e6)
    if bad == "nan":
        deviations[10] = np.nan
    elif bad == "reversed":
        times = times[::-1]
    elif bad == "empty":
        times, deviations = [], []
    else:
        times = times.copy()
        times[100:] += 1e-9
    with pytest.raises(model_meas.MeasurementError):
        model_meas.spur_dbc(times, deviations, OUTPUT, 0.2e6)


def test_edge_deviations_remove_the_divider_sawtooth():
    # FB edges of a fractional divider (16.05) with a 0.3 ps tone on the output
    ratios = 16 + (np.floor((np.arange(1, 4001) * 0.05)) - np.floor(np.arange(4000) * 0.05))
    ideal = np.concatenate([[0.0], np.cumsum(ratios)]) * OUTPUT
    tone = 0.3e-12 * np.sin(2 * np.pi * 1e6 * ideal)
    deviations = model_meas.edge_deviations(ideal + tone, OUTPUT)
    assert np.max(np.abs(deviations - (tone - tone.mean()))) < 0.05e-12


def test_edge_deviations_garbled_raise():
    with pytest.raises(model_meas.MeasurementError):
        model_meas.edge_deviations(np.arange(100)[::-1] * PERIOD, OUTPUT)
    with pytest.raises(model_meas.MeasurementError):
        model_meas.edge_deviations([], OUTPUT)


def test_pulse_charge_table_known_pump():
    # 20 uA UP against 18 uA DN with a 40 ps reset delay, FB late making the PFD's UP and so the pump's DN long
    offsets = [0.0, -5e-12, 5e-12, -50e-12, 50e-12]
    charges = [20e-6 * (40e-12 + max(-offset, 0)) - 18e-6 * (40e-12 + max(offset, 0)) for offset in offsets]
    widths, table = model_meas.pulse_charge_table(offsets, charges)
    assert widths == pytest.approx([-50e-12, -5e-12, 0.0, 5e-12, 50e-12], abs=1e-24)
    assert table[2] == pytest.approx(80e-18, rel=1e-9)
    assert (table[-1] - table[2]) / 50e-12 == pytest.approx(20e-6, rel=1e-9)
    assert (table[2] - table[0]) / 50e-12 == pytest.approx(18e-6, rel=1e-9)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, -5e-12, 5e-12], [0.0, -1e-16, 1e-16]),
    ([0.0, 5e-12, 10e-12], [0.0, -1e-16, -2e-16]),
    ([0.0, -5e-12, -5e-12, 5e-12], [0.0, 1e-16, 1e-16, -1e-16]),
    ([0.0, -5e-12, 5e-12], [0.0, float("nan"), -1e-16]),
    ([-5e-12, 5e-12], [1e-16, -1e-16]),
    ([0.0, -5e-12, 5e-12], [0.0, 1e-16]),
])
def test_pulse_charge_table_garbled(offsets, charges):
    with pytest.raises(model_meas.MeasurementError):
        model_meas.pulse_charge_table(offsets, charges)
