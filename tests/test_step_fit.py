import math

import numpy as np
import pytest

from pllsim import step_fit
from pllsim.errors import MeasurementError

PERIOD = 4e-9
FILTER_TIME = 3e-9


def simulated(gain, integral, count, start=30e-12, offset=0.0, frequency_error=0.0, filter_time=FILTER_TIME,
              step=1e-12, disturbance=None):
    """FB minus REF_D of a charge-pump loop stepped in time from before its first edge.

    Between the paired REF_D and FB edges the PFD drives the proportional pump into Rp parallel Cp and the
    integral pump into Ci. prop and held are kappa_p * VPROP and kappa_i * VINT, and the divided ring phase,
    in reference cycles, runs at (1 + prop + held) / T. The PFD takes REF_D offset late, which the loop
    settles to, and disturbance moves each REF_D edge on its own. A step is cut at each edge, and FB's edge
    is placed by interpolation within its step. The errors are FB less REF_D's edge without disturbance.
    """
    disturbance = np.zeros(count + 1) if disturbance is None else np.r_[disturbance, 0.0]
    drive_prop = gain / filter_time
    drive_held = integral / PERIOD
    time = -PERIOD / 2
    phase = (time - start) * (1 + frequency_error) / PERIOD
    prop, held = 0.0, frequency_error
    references = feedbacks = 0
    errors = []

    def advance(length, sign):
        settle = sign * drive_prop * filter_time
        decay = math.exp(-length / filter_time)
        slope = sign * drive_held
        area = settle * length + (prop - settle) * filter_time * (1 - decay) + held * length + slope * length ** 2 / 2
        return settle + (prop - settle) * decay, held + slope * length, (length + area) / PERIOD

    while len(errors) < count:
        # UP while REF_D leads, DN while FB leads
        sign = (references > feedbacks) - (references < feedbacks)
        length, edge = step, None
        reference = references * PERIOD + offset + disturbance[min(references, count)]
        if reference <= time + length:
            length, edge = reference - time, "reference"
        new_prop, new_held, moved = advance(length, sign)
        if phase + moved >= feedbacks:
            length *= (feedbacks - phase) / moved
            new_prop, new_held, moved = advance(length, sign)
            edge = "feedback"
        prop, held, time = new_prop, new_held, time + length
        phase += moved
        if edge == "reference":
            references += 1
        elif edge == "feedback":
            phase = float(feedbacks)
            errors.append(time - feedbacks * PERIOD - disturbance[feedbacks])
            feedbacks += 1
    return np.array(errors)


def synthetic(gain, integral, count, offset=0.0, frequency_error=0.0, start=50e-12):
    return step_fit.response(gain, integral, start, offset, frequency_error * PERIOD, count)


def rounding_pattern(count, phase, gain=45.28, lsb=3.3e-12):
    """REF_D error of a DTC whose code is the rounded gain * (1 - acc), over the modulator's cycle at frac 0.05."""
    acc = (phase + np.arange(count) * 3277 / 2**16) % 1.0
    ideal = gain * (1 - acc)
    return (np.round(ideal) - ideal) * lsb


@pytest.mark.parametrize("count, integral_tolerance", [(10, 0.08), (40, 0.02)])
@pytest.mark.parametrize("start", [30e-12, -30e-12])
@pytest.mark.parametrize("gain, integral", [(0.157, 0.0045), (0.12, 0.003), (0.2, 0.009)])
def test_recovers_gain_and_integral_of_filtered_loop(count, integral_tolerance, start, gain, integral):
    errors = simulated(gain, integral, count, start=start)
    found = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)
    assert found["k"] == pytest.approx(gain, rel=0.01)
    assert found["ki"] == pytest.approx(integral, rel=integral_tolerance)
    assert found["offset"] * 1e12 == pytest.approx(0, abs=0.5)
    assert found["cycles"] == count


@pytest.mark.parametrize("count", [10, 40])
def test_free_frequency_error_of_filtered_loop(count):
    errors = simulated(0.157, 0.0045, count, frequency_error=2e-4)
    found = step_fit.fit(errors, PERIOD, filter_time=FILTER_TIME)
    assert found["k"] == pytest.approx(0.157, rel=0.01)
    assert found["ki"] == pytest.approx(0.0045, rel=0.05)
    assert found["frequency_error"] == pytest.approx(2e-4, rel=0.1)


@pytest.mark.parametrize("count", [10, 40])
def test_offset_of_filtered_loop(count):
    errors = simulated(0.157, 0.0045, count, start=40e-12, offset=10e-12)
    found = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)
    assert found["k"] == pytest.approx(0.157, rel=0.01)
    assert found["offset"] * 1e12 == pytest.approx(10, abs=0.3)


@pytest.mark.parametrize("count", [30, 40])
def test_held_offset_is_used(count):
    errors = simulated(0.157, 0.0045, count, start=40e-12, offset=10e-12)
    held = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME, offset=10e-12)
    assert held["k"] == pytest.approx(0.157, rel=0.01)
    assert held["ki"] == pytest.approx(0.0045, rel=0.03)
    assert held["offset"] == pytest.approx(10e-12, rel=1e-12)
    assert held["frequency_error"] == 0.0
    # held 2 ps off, the fit follows the loop far worse, and held with its sign swapped it finds no loop
    near = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME, offset=12e-12)
    assert near["residual_rms"] > 100 * held["residual_rms"]
    with pytest.raises(MeasurementError, match="bound"):
        step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME, offset=-10e-12)


def test_held_offset_with_free_frequency_error():
    errors = simulated(0.157, 0.0045, 40, start=40e-12, offset=-6e-12, frequency_error=1e-4)
    found = step_fit.fit(errors, PERIOD, filter_time=FILTER_TIME, offset=-6e-12)
    assert found["k"] == pytest.approx(0.157, rel=0.02)
    assert found["frequency_error"] == pytest.approx(1e-4, rel=0.1)


@pytest.mark.parametrize("offset", [float("nan"), float("inf"), "3p"])
def test_garbled_held_offset_raises(offset):
    with pytest.raises(MeasurementError, match="offset"):
        step_fit.fit(synthetic(0.157, 0.0062, 40), PERIOD, 0.0, offset=offset)


def test_spill_left_out_overstates_integral():
    errors = simulated(0.157, 0.0045, 40, start=50e-12)
    assert step_fit.fit(errors, PERIOD, 0.0)["ki"] > 1.1 * 0.0045
    assert step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)["ki"] == pytest.approx(0.0045, rel=0.02)


@pytest.mark.parametrize("phase", [0.0, 0.9])
def test_rounding_pattern_leaves_integral_strength_positive(phase):
    # at these phases an integral strength free to go negative fitted -0.0023 a cycle and an offset of -14 to -15 ps
    errors = simulated(0.165, 0.004, 40, start=50e-12) + rounding_pattern(40, phase)
    found = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)
    assert found["k"] == pytest.approx(0.165, rel=0.03)
    assert found["ki"] == pytest.approx(0.004, rel=0.15)
    assert found["offset"] * 1e12 == pytest.approx(0, abs=1)


@pytest.mark.parametrize("phase", [0.0, 0.9])
def test_rounding_through_the_loop_is_taken_out(phase):
    pattern = rounding_pattern(40, phase)
    errors = simulated(0.157, 0.0062, 40, start=50e-12, disturbance=pattern)
    found = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME, disturbance=pattern)
    assert found["k"] == pytest.approx(0.157, rel=0.01)
    assert found["ki"] == pytest.approx(0.0062, rel=0.02)
    assert found["residual_rms"] * 1e12 < 0.05
    ignored = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)
    assert ignored["residual_rms"] > 10 * found["residual_rms"]
    inverted = step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME, disturbance=-pattern)
    assert inverted["residual_rms"] > 10 * found["residual_rms"]


@pytest.mark.parametrize("disturbance", [np.zeros(39), np.r_[np.zeros(39), np.nan]])
def test_garbled_disturbance_raises(disturbance):
    with pytest.raises(MeasurementError, match="disturbance"):
        step_fit.fit(synthetic(0.157, 0.0062, 40), PERIOD, 0.0, disturbance=disturbance)


def test_integral_strength_at_its_bound_raises():
    # FB walking early by 0.3 ps a cycle with the frequency error held at zero fits only a negative integral
    cycles = np.arange(40)
    errors = 30e-12 * 0.85 ** cycles - 0.3e-12 * cycles
    with pytest.raises(MeasurementError, match="integral strength"):
        step_fit.fit(errors, PERIOD, 0.0, filter_time=FILTER_TIME)


@pytest.mark.parametrize("count", [10, 40])
def test_offset_and_frequency_error_leave_gains(count):
    plain = step_fit.fit(synthetic(0.157, 0.0062, count), PERIOD)
    offset = step_fit.fit(synthetic(0.157, 0.0062, count, offset=10e-12), PERIOD)
    drift = step_fit.fit(synthetic(0.157, 0.0062, count, frequency_error=5e-4), PERIOD)
    for found in (offset, drift):
        assert found["k"] == pytest.approx(plain["k"], rel=0.03)
        assert found["ki"] == pytest.approx(plain["ki"], rel=0.03)
    assert offset["offset"] * 1e12 == pytest.approx(10, rel=0.03)
    assert drift["frequency_error"] == pytest.approx(5e-4, rel=0.03)
    assert drift["offset"] * 1e12 == pytest.approx(0, abs=0.1)


def test_fast_ring_drifts_feedback_early():
    errors = step_fit.response(0.0, 0.0, 0.0, 0.0, 5e-4 * PERIOD, 5)
    assert np.all(np.diff(errors) < 0)
    assert errors[1] * 1e12 == pytest.approx(-5e-4 * PERIOD * 1e12, rel=1e-9)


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
    found = step_fit.fit(simulated(0.314, 0.0045, 40), PERIOD, 0.0, filter_time=FILTER_TIME)
    assert found["k"] == pytest.approx(0.314, rel=0.01)


@pytest.mark.parametrize("errors", [
    np.full(40, 3e-12),
    np.r_[synthetic(0.157, 0.0062, 39), np.nan],
    synthetic(0.157, 0.0062, 5),
    np.zeros((2, 20)),
])
def test_garbled_input_raises(errors):
    with pytest.raises(MeasurementError):
        step_fit.fit(errors, PERIOD)


@pytest.mark.parametrize("filter_time", [-3e-9, float("nan"), float("inf"), "3n", None])
def test_garbled_filter_time_raises(filter_time):
    with pytest.raises(MeasurementError):
        step_fit.fit(synthetic(0.157, 0.0062, 20), PERIOD, filter_time=filter_time)


def test_step_error_takes_larger_difference_in_both_orders():
    transistor = {"k": 0.16, "ki": 0.006}
    model = {"k": 0.168, "ki": 0.0063}
    assert step_fit.step_error(transistor, model) == pytest.approx(5.0, rel=1e-6)
    assert step_fit.step_error(transistor, {"k": 0.1616, "ki": 0.0048}) == pytest.approx(20.0, rel=1e-6)
    with pytest.raises(MeasurementError):
        step_fit.step_error({"k": 0.0, "ki": 0.006}, model)
    with pytest.raises(MeasurementError):
        step_fit.step_error(transistor, {"k": float("nan"), "ki": 0.006})
