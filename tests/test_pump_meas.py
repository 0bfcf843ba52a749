import pytest

from pllsim.errors import MeasurementError
from pllsim.pump_meas import mismatch_pct, pulses, step_ratios

VDD = 0.7
STEP = 1e-12


def clock(high_times, length, edge=10e-12):
    """A trapezoid clock with one high pulse (start, width) per entry, sampled every picosecond."""
    times = [i * STEP for i in range(int(length / STEP))]
    values = []
    for t in times:
        level = 0.0
        for start, width in high_times:
            if start <= t < start + edge:
                level = max(level, (t - start) / edge)
            elif start + edge <= t < start + width:
                level = 1.0
            elif start + width <= t < start + width + edge:
                level = max(level, 1 - (t - start - width) / edge)
        values.append(level * VDD)
    return times, values


def test_mismatch_sign_and_size():
    assert mismatch_pct(11.0, 9.0) == pytest.approx(20.0)
    assert mismatch_pct(9.0, 11.0) == pytest.approx(-20.0)
    assert mismatch_pct(10.0, 10.0) == 0.0


@pytest.mark.parametrize("up, down", [(0.0, 10.0), (10.0, -1.0), (float("nan"), 10.0)])
def test_mismatch_refuses_bad_currents(up, down):
    with pytest.raises(MeasurementError):
        mismatch_pct(up, down)


def test_step_ratios_of_a_geometric_trim():
    currents = [14.0 * 2 ** (code / 15) for code in range(16)]
    ratios = step_ratios(currents)
    assert len(ratios) == 15
    assert all(ratio == pytest.approx(2 ** (1 / 15)) for ratio in ratios)


def test_step_ratios_keep_order():
    assert step_ratios([10.0, 12.0, 12.6]) == pytest.approx([1.2, 1.05])
    assert step_ratios([12.6, 12.0, 10.0]) == pytest.approx([12.0 / 12.6, 10.0 / 12.0])


@pytest.mark.parametrize("currents", [[10.0], [10.0, 0.0], [10.0, float("inf")]])
def test_step_ratios_refuse_bad_input(currents):
    with pytest.raises(MeasurementError):
        step_ratios(currents)


def test_clean_clock_has_no_runts():
    highs = [(50e-12 + k * 250e-12, 125e-12) for k in range(8)]
    times, values = clock(highs, 2.1e-9)
    assert pulses(times, values, VDD, 75e-12) == (8, 0)


def test_short_pulse_is_a_runt_whichever_comes_first():
    normal, short = (100e-12, 125e-12), (400e-12, 40e-12)
    times, values = clock([normal, short], 0.7e-9)
    assert pulses(times, values, VDD, 75e-12) == (1, 1)
    times, values = clock([(100e-12, 40e-12), (400e-12, 125e-12)], 0.7e-9)
    assert pulses(times, values, VDD, 75e-12) == (1, 1)


def test_low_excursion_is_a_runt():
    times, values = clock([(100e-12, 125e-12)], 0.5e-9)
    values = [value * 0.6 for value in values]
    assert pulses(times, values, VDD, 75e-12) == (0, 1)


def test_dip_in_a_high_output_is_a_runt():
    times, values = clock([(100e-12, 300e-12)], 0.6e-9)
    values = [0.55 * VDD if 200e-12 <= t < 230e-12 else value for t, value in zip(times, values)]
    assert pulses(times, values, VDD, 75e-12) == (1, 1)


def test_pulses_cut_by_the_record_are_left_out():
    times, values = clock([(-50e-12, 125e-12), (250e-12, 125e-12), (480e-12, 125e-12)], 0.5e-9)
    assert pulses(times, values, VDD, 75e-12) == (1, 0)


def test_pulses_refuse_garbled_records():
    times, values = clock([(100e-12, 125e-12)], 0.3e-9)
    with pytest.raises(MeasurementError):
        pulses(times, values[:-1], VDD, 75e-12)
    with pytest.raises(MeasurementError):
        pulses(times[::-1], values, VDD, 75e-12)
    with pytest.raises(MeasurementError):
        pulses(times, values[:10] + [float("nan")] + values[11:], VDD, 75e-12)
    with pytest.raises(MeasurementError):
        pulses([], [], VDD, 75e-12)


@pytest.mark.parametrize("level", [0.0, 0.3 * VDD, VDD])
def test_pulses_of_a_dead_output_raise(level):
    times = [k * STEP for k in range(500)]
    with pytest.raises(MeasurementError):
        pulses(times, [level] * len(times), VDD, 75e-12)
