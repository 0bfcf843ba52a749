import math

import pytest

from pllsim import dtc_meas
from pllsim.errors import MeasurementError
from pllsim.wrdata import crossings, read_signals

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
CODES = [0, 4, 16, 32, 63, 64, 71, 96, 112, 127]


def linear(codes, t0=500 * PS, lsb=4 * PS):
    return [t0 + code * lsb for code in codes]


def write_record(path, reference_rises, output_rises, stop, width=2 * NS, edge=20 * PS):
    """A wrdata record of v(ref) and v(refd), pulses of the given width, sampled at every corner of both."""
    def corners(rises):
        points = []
        for rise in rises:
            points += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        return points

    def level(rises, t):
        value = 0.0
        for rise in rises:
            up = min(max((t - rise) / edge + 0.5, 0.0), 1.0)
            down = min(max((t - rise - width) / edge + 0.5, 0.0), 1.0)
            value += 0.7 * (up - down)
        return value

    times = sorted({0.0, stop, *corners(reference_rises), *corners(output_rises)})
    path.write_text("".join(f"{t:.9e} {level(reference_rises, t):.6f} {t:.9e} {level(output_rises, t):.6f}\n"
                            for t in times))
    return path


def measure_record(path):
    times, waves = read_signals(path, ["v(ref)", "v(refd)"])
    reference = crossings(times, waves["v(ref)"], 0.35, True, 0.035)
    output = crossings(times, waves["v(refd)"], 0.35, True, 0.035)
    return dtc_meas.cycle_delays(reference, output, PERIOD)


# delays inside each reference cycle

def test_each_cycle_gives_its_own_delay(tmp_path):
    reference = [0.5 * NS + k * PERIOD for k in range(3)]
    delays = [600 * PS, 1100 * PS, 450 * PS]
    path = write_record(tmp_path / "run.dat", reference, [r + d for r, d in zip(reference, delays)], 12.4 * NS,
                        width=1.2 * NS)
    assert measure_record(path) == pytest.approx(delays, rel=1e-6, abs=1e-16)


def test_record_missing_one_refd_edge_raises(tmp_path):
    reference = [0.5 * NS + k * PERIOD for k in range(3)]
    output = [reference[0] + 600 * PS, reference[2] + 600 * PS]
    path = write_record(tmp_path / "run.dat", reference, output, 12.4 * NS, width=1.2 * NS)
    with pytest.raises(MeasurementError, match="cycle 1"):
        measure_record(path)


def test_record_with_an_extra_refd_edge_raises(tmp_path):
    reference = [0.5 * NS + k * PERIOD for k in range(3)]
    output = [r + 600 * PS for r in reference] + [reference[1] + 2.5 * NS]
    path = write_record(tmp_path / "run.dat", reference, sorted(output), 12.4 * NS, width=0.8 * NS)
    with pytest.raises(MeasurementError, match="cycle 1"):
        measure_record(path)


def test_late_edge_is_not_borrowed_from_the_next_cycle():
    reference = [0.0, 4 * NS, 8 * NS]
    with pytest.raises(MeasurementError):
        dtc_meas.cycle_delays(reference, [0.6 * NS, 8.6 * NS], PERIOD)


def test_last_cycle_ends_one_period_on():
    assert dtc_meas.cycle_delays([0.0, 4 * NS], [0.6 * NS, 4.7 * NS], PERIOD) == pytest.approx(
        [600 * PS, 700 * PS], rel=1e-9, abs=1e-18)
    with pytest.raises(MeasurementError):
        dtc_meas.cycle_delays([0.0, 4 * NS], [0.6 * NS, 8.2 * NS], PERIOD)


def test_edges_before_the_first_cycle_are_left_out():
    assert dtc_meas.cycle_delays([1 * NS], [0.2 * NS, 1.5 * NS], PERIOD) == pytest.approx(
        [500 * PS], rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("reference, period", [
    ([], PERIOD),
    ([0.0, 4 * NS], 0.0),
    ([4 * NS, 0.0], PERIOD),
    ([0.0, math.nan], PERIOD),
])
def test_garbled_reference_raises(reference, period):
    with pytest.raises(MeasurementError):
        dtc_meas.cycle_delays(reference, [0.5 * NS], period)


def test_cycle_counts():
    reference = [0.0, 4 * NS, 8 * NS]
    output = [0.6 * NS, 4.6 * NS, 4.9 * NS, 8.6 * NS, 12.5 * NS]
    assert dtc_meas.edges_per_cycle(reference, output, PERIOD) == [1, 2, 1]


def test_cycle_with_no_edge_counts_zero():
    assert dtc_meas.edges_per_cycle([0.0, 4 * NS], [5 * NS], PERIOD) == [0, 1]


# waveform reading

def test_dead_output_raises(tmp_path):
    reference = [0.5 * NS + k * PERIOD for k in range(2)]
    path = write_record(tmp_path / "run.dat", reference, [], 8.4 * NS)
    with pytest.raises(MeasurementError, match="never rises"):
        measure_record(path)


def test_nan_in_the_record_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 0 0 0\n1e-9 nan 1e-9 0\n2e-9 0.7 2e-9 0.7\n")
    with pytest.raises(MeasurementError):
        measure_record(path)


def test_reversed_time_raises(tmp_path):
    reference = [0.5 * NS + k * PERIOD for k in range(2)]
    path = write_record(tmp_path / "run.dat", reference, [r + 600 * PS for r in reference], 8.4 * NS)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(reversed(lines)) + "\n")
    with pytest.raises(MeasurementError, match="backwards"):
        measure_record(path)


# code placement

def test_follow_delays_pair_each_start_with_its_own_change():
    assert dtc_meas.follow_delays([1 * NS, 5 * NS], [5.3 * NS, 1.1 * NS]) == pytest.approx([100 * PS, 300 * PS],
                                                                                          rel=1e-9, abs=1e-18)


def test_follow_delays_raise_when_a_start_has_no_change():
    with pytest.raises(MeasurementError):
        dtc_meas.follow_delays([1 * NS, 5 * NS], [5.3 * NS])
    with pytest.raises(MeasurementError):
        dtc_meas.follow_delays([], [1 * NS])


def test_step_schedule_follows_each_cycle_refd_edge():
    delay_of = {4: 500 * PS, 71: 800 * PS}
    times = dtc_meas.step_schedule(1 * NS, PERIOD, [4, 71, 4, 71], delay_of, 100 * PS, 10 * PS)
    assert times == pytest.approx([1.59 * NS, 5.89 * NS, 9.59 * NS], rel=1e-9, abs=1e-18)


def test_step_schedule_refuses_an_unswept_code_and_a_bad_spacing():
    with pytest.raises(MeasurementError):
        dtc_meas.step_schedule(1 * NS, PERIOD, [5, 71], {4: 500 * PS, 71: 800 * PS}, 100 * PS, 10 * PS)
    with pytest.raises(MeasurementError):
        dtc_meas.step_schedule(1 * NS, PERIOD, [4, 71], {4: 500 * PS, 71: 800 * PS}, 0.0, 10 * PS)
    with pytest.raises(MeasurementError):
        dtc_meas.step_schedule(math.nan, PERIOD, [4, 71], {4: 500 * PS, 71: 800 * PS}, 100 * PS, 10 * PS)


@pytest.mark.parametrize("delays", [[510 * PS, 780 * PS, 500 * PS], [500 * PS, 800 * PS, 490 * PS]])
def test_step_error_is_the_worst_of_either_sign(delays):
    delay_of = {4: 500 * PS, 71: 790 * PS}
    assert dtc_meas.step_errors(delays, [4, 71, 4], delay_of) == pytest.approx(10 * PS, rel=1e-6, abs=1e-17)


def test_step_error_at_an_unswept_code_raises():
    with pytest.raises(MeasurementError):
        dtc_meas.step_errors([500 * PS], [5], {4: 500 * PS})


def test_code_lsb():
    assert dtc_meas.code_lsb(400 * PS, 654 * PS) == pytest.approx(2 * PS, rel=1e-9, abs=1e-18)
    with pytest.raises(MeasurementError):
        dtc_meas.code_lsb(654 * PS, 400 * PS)
    with pytest.raises(MeasurementError):
        dtc_meas.code_lsb(math.nan, 400 * PS)


# code sweep

def test_range_of_a_linear_dtc():
    assert dtc_meas.delay_range(CODES, linear(CODES)) == pytest.approx(127 * 4 * PS, rel=1e-9, abs=1e-18)


def test_range_in_any_order():
    delays = linear(CODES)
    assert dtc_meas.delay_range(CODES[::-1], delays[::-1]) == pytest.approx(127 * 4 * PS, rel=1e-9, abs=1e-18)


def test_linear_dtc_has_no_inl():
    assert dtc_meas.endpoint_inl(CODES, linear(CODES)) == pytest.approx(0.0, abs=1e-9)


def test_inl_is_in_lsb():
    delays = linear(CODES)
    delays[CODES.index(64)] += 2 * PS
    assert dtc_meas.endpoint_inl(CODES, delays) == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("first, second", [(32, 96), (96, 32)])
def test_inl_picks_the_worst_of_either_sign(first, second):
    delays = linear(CODES)
    delays[CODES.index(first)] += 1.2 * PS
    delays[CODES.index(second)] -= 2.8 * PS
    assert dtc_meas.endpoint_inl(CODES, delays) == pytest.approx(0.7, rel=1e-6)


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
        dtc_meas.endpoint_inl(codes, delays)


def test_falling_delay_raises():
    with pytest.raises(MeasurementError):
        dtc_meas.endpoint_inl(CODES, linear(CODES, lsb=-4 * PS))
