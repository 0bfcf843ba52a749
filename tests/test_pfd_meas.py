import pytest

from pllsim import pfd_meas
from pllsim.pfd_meas import MeasurementError

PS = 1e-12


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


def test_edges_find_both_directions():
    times, values = ramp_pulse(200 * PS, 450 * PS)
    assert pfd_meas.edges(times, values, 0.35) == pytest.approx([200 * PS], abs=0.01 * PS)
    assert pfd_meas.edges(times, values, 0.35, rising=False) == pytest.approx([450 * PS], abs=0.01 * PS)


def test_edges_refuse_garbled_input():
    with pytest.raises(MeasurementError):
        pfd_meas.edges([0, 1e-12], [0.0], 0.35)
    with pytest.raises(MeasurementError):
        pfd_meas.edges([0, 1e-12], [0.0, float("nan")], 0.35)


def test_pulse_width_is_the_first_pulse_after_start():
    times, values = ramp_pulse(300 * PS, 340 * PS)
    assert pfd_meas.pulse_width(times, values, 0.35, 250 * PS, 400 * PS) == pytest.approx(40 * PS, abs=0.01 * PS)


def test_pulse_width_without_pulse_fails():
    times, values = ramp_pulse(300 * PS, 340 * PS)
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_width(times, values, 0.35, 500 * PS, 900 * PS)


def test_pulse_that_never_falls_fails():
    times, values = ramp_pulse(300 * PS, 5000 * PS)
    with pytest.raises(MeasurementError):
        pfd_meas.pulse_width(times, values, 0.35, 250 * PS, 400 * PS)


def test_level_at_reads_rails_and_refuses_the_middle():
    times, values = ramp_pulse(300 * PS, 600 * PS)
    assert pfd_meas.level_at(times, values, 100 * PS, 0.14, 0.56) == 0
    assert pfd_meas.level_at(times, values, 450 * PS, 0.14, 0.56) == 1
    assert pfd_meas.level_at(times, values, 300 * PS, 0.14, 0.56) is None
    with pytest.raises(MeasurementError):
        pfd_meas.level_at(times, values, 2000 * PS, 0.14, 0.56)


def test_sampler_offset_is_the_flip_point():
    delays = [-5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
    signs = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert pfd_meas.sampler_offset(delays, signs) == pytest.approx(1.5)


def test_sampler_offset_ignores_order_and_a_stray_point():
    delays = [3, -3, 0, -1, 2, 1, -2]
    signs = [0, 1, 1, 1, 0, 0, 0]
    assert pfd_meas.sampler_offset(delays, signs) == pytest.approx(0.5)
    assert pfd_meas.sampler_offset(delays[::-1], signs[::-1]) == pytest.approx(0.5)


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


def test_gain_error_of_an_ideal_and_a_low_detector():
    errors = [-20 * PS, 0, 20 * PS]
    assert pfd_meas.gain_error_pct(errors, [40 * PS, 40 * PS, 60 * PS], [60 * PS, 40 * PS, 40 * PS]) == pytest.approx(0)
    assert pfd_meas.gain_error_pct(errors, [40 * PS, 40 * PS, 50 * PS], [50 * PS, 40 * PS, 40 * PS]) == pytest.approx(-50)


def test_gain_error_takes_the_extremes_in_any_order():
    errors = [20 * PS, -20 * PS, 0]
    up = [64 * PS, 40 * PS, 40 * PS]
    dn = [40 * PS, 60 * PS, 40 * PS]
    assert pfd_meas.gain_error_pct(errors, up, dn) == pytest.approx(10)
    assert pfd_meas.gain_error_pct(errors[::-1], up[::-1], dn[::-1]) == pytest.approx(10)


def test_gain_error_without_span_fails():
    with pytest.raises(MeasurementError):
        pfd_meas.gain_error_pct([0, 0], [40 * PS, 40 * PS], [40 * PS, 40 * PS])


def test_watchdog_time_and_hold():
    times, dn = ramp_pulse(200 * PS, 700 * PS)
    _, up = ramp_pulse(2000 * PS, 2100 * PS)
    timeout, held = pfd_meas.watchdog(times, up, dn, 0.35, 100 * PS, 900 * PS)
    assert timeout == pytest.approx(500 * PS, abs=0.01 * PS)
    assert held == 1


def test_watchdog_sees_a_command_that_comes_back():
    times, dn = ramp_pulse(200 * PS, 700 * PS)
    _, up = ramp_pulse(800 * PS, 850 * PS)
    assert pfd_meas.watchdog(times, up, dn, 0.35, 100 * PS, 900 * PS) == (pytest.approx(500 * PS, abs=0.01 * PS), 0)
    assert pfd_meas.watchdog(times, dn, up, 0.35, 100 * PS, 900 * PS) == (pytest.approx(500 * PS, abs=0.01 * PS), 0)


def test_watchdog_that_never_fires_fails():
    times, dn = ramp_pulse(200 * PS, 5000 * PS)
    up = [0.0] * len(times)
    with pytest.raises(MeasurementError):
        pfd_meas.watchdog(times, up, dn, 0.35, 100 * PS, 900 * PS)


def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
    times, waves = pfd_meas.read_columns(path, ["a", "b"])
    assert times == [0, 1e-12]
    assert waves == {"a": [0.1, 0.3], "b": [0.2, 0.4]}


def test_read_columns_refuses_garbled_or_missing_files(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-12 0.3 1e-12\n")
    with pytest.raises(MeasurementError):
        pfd_meas.read_columns(path, ["a", "b"])
    path.write_text("0 0.1 0 x\n1e-12 0.3 1e-12 0.4\n")
    with pytest.raises(MeasurementError):
        pfd_meas.read_columns(path, ["a", "b"])
    with pytest.raises(MeasurementError):
        pfd_meas.read_columns(tmp_path / "none.txt", ["a"])
