import pytest

from pllsim.errors import MeasurementError
from pllsim.pfd_pump_meas import cycle_changes, filter_charges, line_crossing, window_charges, window_means

PS = 1e-12


def pulses(starts, width, level, stop, step=1 * PS):
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    current = [level if any(start <= t < start + width for start in starts) else 0.0 for t in times]
    return times, current


def test_window_charges_of_known_pulses():
    times, current = pulses([100 * PS, 1100 * PS], 40 * PS, 10e-6, 2000 * PS)
    charges = window_charges(times, current, [(0, 1000 * PS), (1000 * PS, 2000 * PS)])
    assert charges == pytest.approx([0.4e-15, 0.4e-15], rel=0.03, abs=1e-17)


def test_window_charges_do_not_depend_on_window_edges_between_samples():
    times = [0.0, 1.0, 2.0, 3.0]
    current = [0.0, 2.0, 2.0, 0.0]
    assert window_charges(times, current, [(0.5, 2.5)]) == pytest.approx([3.5], rel=1e-12)


def test_window_charges_keep_the_sign():
    times, current = pulses([100 * PS], 30 * PS, -20e-6, 500 * PS)
    assert window_charges(times, current, [(0, 500 * PS)]) == pytest.approx([-0.6e-15], rel=0.04, abs=1e-17)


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


def staircase(steps, period, ripple=0.0, ripple_period=250 * PS, step=1 * PS):
    """A level that moves by each step 100 ps after an edge every period, with an optional ripple on top."""
    times = [k * step for k in range(int(round(len(steps) * period / step)) + 1)]
    values = []
    for t in times:
        level = sum(size for k, size in enumerate(steps) if t >= k * period + 100 * PS)
        phase = (t % ripple_period) / ripple_period
        values.append(0.3 + level + ripple * (1 - 4 * abs(phase - 0.5)))
    return times, values


def test_window_means_of_a_ramp():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert window_means(times, values, [(0.5, 1.5), (1.0, 4.0)]) == pytest.approx([1.0, 2.5], rel=1e-12)


def test_cycle_changes_recover_each_step_in_order():
    steps = [20e-6, -10e-6, 5e-6, -40e-6]
    times, values = staircase(steps, 4000 * PS)
    edges = [k * 4000 * PS for k in range(1, len(steps))] + [len(steps) * 4000 * PS - 10 * PS]
    assert cycle_changes(times, values, edges, 1750 * PS, 250 * PS) == pytest.approx(steps[1:], rel=1e-6)


def test_cycle_changes_average_out_a_ripple():
    steps = [0.0, 30e-6, -30e-6]
    times, values = staircase(steps, 4000 * PS, ripple=200e-6)
    edges = [4000 * PS, 8000 * PS, 11990 * PS]
    assert cycle_changes(times, values, edges, 1750 * PS, 250 * PS) == pytest.approx(steps[1:], rel=0.01)


def test_cycle_changes_refuse_bad_requests():
    times, values = staircase([0.0, 1e-6], 4000 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times, values, [4000 * PS], 1750 * PS, 250 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times, values, [7990 * PS, 4000 * PS], 1750 * PS, 250 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times, values, [4000 * PS, 7990 * PS], 250 * PS, 1750 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times, values, [4000 * PS, 5000 * PS], 1750 * PS, 250 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times[::-1], values, [4000 * PS, 7990 * PS], 1750 * PS, 250 * PS)
    with pytest.raises(MeasurementError):
        cycle_changes(times, values[:9] + [float("nan")] + values[10:], [4000 * PS, 7990 * PS], 1750 * PS, 250 * PS)


def test_filter_charges_add_the_resistor_and_the_capacitor():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    voltage = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert filter_charges(times, voltage, [(0.0, 4.0)], 2.0, 3.0) == pytest.approx([1.25 + 3.0], rel=1e-12)
    falling = [1.0 - value for value in voltage]
    assert filter_charges(times, falling, [(0.0, 4.0)], 2.0, 3.0) == pytest.approx([0.75 - 3.0], rel=1e-12)


def test_filter_charges_of_a_pump_pulse_into_rp_and_cp():
    resistance, capacitance, current, width = 10e3, 300e-15, 20e-6, 40 * PS
    tau = resistance * capacitance
    step = 1 * PS
    times = [k * step for k in range(12001)]
    voltage, level = [], 0.0
    for t in times:
        voltage.append(level)
        drive = current if 100 * PS <= t < 100 * PS + width else 0.0
        level += step * (drive - level / resistance) / capacitance
    charges = filter_charges(times, voltage, [(0.0, times[-1])], resistance, capacitance)
    assert tau < times[-1]
    assert charges == pytest.approx([current * width], rel=0.03, abs=1e-17)


def test_filter_charges_refuse_bad_input():
    with pytest.raises(MeasurementError):
        filter_charges([0.0, 1.0], [0.0, 0.0], [(0.0, 1.0)], 0.0, 1.0)
    with pytest.raises(MeasurementError):
        filter_charges([0.0, 1.0], [0.0, float("nan")], [(0.0, 1.0)], 1.0, 1.0)


def test_line_crossing_of_a_known_line():
    offsets = [-20, -10, -5, 0, 5, 10, 20]
    response = [-2.0 * (x - 1.5) for x in offsets]
    assert line_crossing(offsets, response) == pytest.approx(1.5, rel=1e-9)
    response = [-2.0 * (x + 3.25) for x in offsets]
    assert line_crossing(offsets, response) == pytest.approx(-3.25, rel=1e-9)


def test_line_crossing_of_two_points_inside_and_beyond_them():
    assert line_crossing([-5, 5], [3.0, -1.0]) == pytest.approx(2.5, rel=1e-9)
    assert line_crossing([-5, 5], [-1.0, -3.0]) == pytest.approx(-10.0, rel=1e-9)
    assert line_crossing([-5, 5], [9.0, 1.0]) == pytest.approx(6.25, rel=1e-9)


def test_line_crossing_averages_uneven_points():
    offsets = [-20, -5, 0, 5, 20]
    response = [-(x + 7.0) + bump for x, bump in zip(offsets, [0.2, -0.2, 0.0, -0.2, 0.2])]
    assert line_crossing(offsets, response) == pytest.approx(-7.0, abs=0.05)


def test_line_crossing_catches_a_swapped_sign():
    offsets = [-5, 5]
    with pytest.raises(MeasurementError):
        line_crossing(offsets, [-2.0, 2.0])
    with pytest.raises(MeasurementError):
        line_crossing(offsets, [1.0, 1.0])


def test_line_crossing_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        line_crossing([-20, -10, 0], [1.0, float("nan"), -1.0])
    with pytest.raises(MeasurementError):
        line_crossing([5, -5], [1.0, -1.0])
    with pytest.raises(MeasurementError):
        line_crossing([-20, 0], [1.0])
    with pytest.raises(MeasurementError):
        line_crossing([0], [1.0])
