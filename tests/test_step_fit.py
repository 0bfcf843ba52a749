import numpy as np
import pytest

from pllsim import step_fit
from pllsim.errors import MeasurementError

PERIOD = 4e-9


def synthetic(gain, integral, count, offset=0.0, frequency_error=0.0, start=50e-12):
    return step_fit.response(gain, integral, start, offset, frequency_error * PERIOD, count)


@pytest.mark.parametrize("count", [10, 40])
@pytest.mark.parametrize("gain, integral", [(0.157, 0.0062), (0.12, 0.0035), (0.2, 0.009)])
def test_recovers_gain_and_integral(count, gain, integral):
    found = step_fit.fit(synthetic(gain, integral, count), PERIOD)
    assert found["k"] == pytest.approx(gain, rel=0.02)
    assert found["ki"] == pytest.approx(integral, rel=0.03)
    assert found["offset"] == pytest.approx(0, abs=0.01e-12)
    assert found["cycles"] == count


@pytest.mark.parametrize("count", [10, 40])
def test_offset_and_frequency_error_leave_gains(count):
    plain = step_fit.fit(synthetic(0.157, 0.0062, count), PERIOD)
    offset = step_fit.fit(synthetic(0.157, 0.0062, count, offset=10e-12), PERIOD)
    drift = step_fit.fit(synthetic(0.157, 0.0062, count, frequency_error=5e-4), PERIOD)
    for found in (offset, drift):
        assert found["k"] == pytest.approx(plain["k"], rel=0.03)
        assert found["ki"] == pytest.approx(plain["ki"], rel=0.03)
    assert offset["offset"] == pytest.approx(10e-12, rel=0.03)
    assert drift["frequency_error"] == pytest.approx(5e-4, rel=0.03)
    assert drift["offset"] == pytest.approx(0, abs=0.1e-12)


def test_fast_ring_drifts_feedback_early():
    errors = step_fit.response(0.0, 0.0, 0.0, 0.0, 5e-4 * PERIOD, 5)
    assert np.all(np.diff(errors) < 0)
    assert errors[1] == pytest.approx(-5e-4 * PERIOD, rel=1e-9)


@pytest.mark.parametrize("phase", [0.0, 1.3])
def test_held_frequency_error_rides_out_residual_pattern(phase):
    pattern = 0.5e-12 * np.sin(2 * np.pi * np.arange(40) / 20 + phase)
    errors = synthetic(0.157, 0.0062, 40, frequency_error=2e-4) + pattern
    found = step_fit.fit(errors, PERIOD, frequency_error=2e-4)
    assert found["k"] == pytest.approx(0.157, rel=0.05)
    assert found["ki"] == pytest.approx(0.0062, rel=0.1)
    assert found["frequency_error"] == pytest.approx(2e-4, rel=1e-9)


def test_held_frequency_error_is_used():
    errors = synthetic(0.157, 0.0062, 10, frequency_error=5e-4)
    held = step_fit.fit(errors, PERIOD, frequency_error=5e-4)
    assert held["k"] == pytest.approx(0.157, rel=0.02)
    wrong = step_fit.fit(errors, PERIOD, frequency_error=0.0)
    assert wrong["residual_rms"] > 10 * held["residual_rms"]
    with pytest.raises(MeasurementError):
        step_fit.fit(errors, PERIOD, frequency_error=float("nan"))


def test_gain_doubled_is_told_apart():
    found = step_fit.fit(synthetic(0.314, 0.0062, 40), PERIOD)
    assert found["k"] == pytest.approx(0.314, rel=0.02)


@pytest.mark.parametrize("errors", [
    np.full(40, 3e-12),
    np.r_[synthetic(0.157, 0.0062, 39), np.nan],
    synthetic(0.157, 0.0062, 5),
    np.zeros((2, 20)),
])
def test_garbled_input_raises(errors):
    with pytest.raises(MeasurementError):
        step_fit.fit(errors, PERIOD)


def test_step_error_takes_larger_difference_in_both_orders():
    transistor = {"k": 0.16, "ki": 0.006}
    model = {"k": 0.168, "ki": 0.0063}
    assert step_fit.step_error(transistor, model) == pytest.approx(5.0, rel=1e-6)
    assert step_fit.step_error(transistor, {"k": 0.1616, "ki": 0.0048}) == pytest.approx(20.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        step_fit.step_error({"k": 0.0, "ki": 0.006}, model)
    with pytest.raises(MeasurementError):
        step_fit.step_error(transistor, {"k": float("nan"), "ki": 0.006})
