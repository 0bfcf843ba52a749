import pytest

from pllsim.pfd_pump_meas import MeasurementError, window_charges, zero_crossing

PS = 1e-12


def pulses(starts, width, level, stop, step=1 * PS):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    current = [level if any(start <= t < start + width for start in starts) else 0.0 for t in times]
    return times, current


def test_window_charges_of_known_pulses():
    times, current = pulses([100 * PS, 1100 * PS], 40 * PS, 10e-6, 2000 * PS)
    charges = window_charges(times, current, [(0, 1000 * PS), (1000 * PS, 2000 * PS)])
    assert charges == pytest.approx([0.4e-15, 0.4e-15], rel=0.03)


def test_window_charges_do_not_depend_on_window_edges_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]
    assert window_charges(times, current, [(0.5, 2.5)]) == pytest.approx([3.5], rel=1e-12)


def test_window_charges_keep_the_sign():
    times, current = pulses([100 * PS], 30 * PS, -20e-6, 500 * PS)
    assert window_charges(times, current, [(0, 500 * PS)]) == pytest.approx([-0.6e-15], rel=0.04)


def test_window_charges_refuse_garbled_records():
    times, current = pulses([100 * PS], 30 * PS, 1e-6, 500 * PS)
    with pytest.raises(MeasurementError):
        window_charges(times, current[:-1], [(0, 400 * PS)])
    with pytest.raises(MeasurementError):
        window_charges(times[::-1], current, [(0, 400 * PS)])
    with pytest.raises(MeasurementError):
        window_charges(times, current[:5] + [float("nan")] + current[6:], [(0, 400 * PS)])
    with pytest.raises(MeasurementError):
        window_charges(times, current, [(0, 600 * PS)])


def test_zero_crossing_of_a_known_line():
    offsets = [-20, -10, -5, 0, 5, 10, 20]
    response = [-2.0 * (x - 1.5) for x in offsets]
    assert zero_crossing(offsets, response) == pytest.approx(1.5, rel=1e-9)
    response = [-2.0 * (x + 3.25) for x in offsets]
    assert zero_crossing(offsets, response) == pytest.approx(-3.25, rel=1e-9)


def test_zero_crossing_between_uneven_points():
    assert zero_crossing([-20, -10, 0, 20], [30.0, 10.0, -10.0, -50.0]) == pytest.approx(-5.0, rel=1e-9)


def test_zero_crossing_catches_a_swapped_sign():
    offsets = [-20, -10, 0, 10, 20]
    with pytest.raises(MeasurementError):
        zero_crossing(offsets, [2.0 * x for x in offsets])


@pytest.mark.parametrize("response", [[5.0, 4.0, 3.0, 2.0, 1.0], [-1.0, -2.0, -3.0, -4.0, -5.0],
                                      [0.0, 0.0, 0.0, 0.0, 0.0]])
def test_zero_crossing_refuses_a_response_that_never_crosses(response):
    with pytest.raises(MeasurementError):
        zero_crossing([-20, -10, 0, 10, 20], response)


def test_zero_crossing_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        zero_crossing([-20, -10, 0], [1.0, float("nan"), -1.0])
    with pytest.raises(MeasurementError):
        zero_crossing([20, 0, -20], [1.0, 0.5, -1.0])
    with pytest.raises(MeasurementError):
        zero_crossing([-20, 0], [1.0])
    with pytest.raises(MeasurementError):
        zero_crossing([-20, -10, 0, 10, 20], [10.0, -1.0, 1.0, -1.0, -10.0])
