import json
from pathlib import Path

import numpy as np
import pytest

import typical
from pllsim import lock_meas, step_fit, wrdata
from pllsim.errors import MeasurementError

CASES = Path(__file__).parent / "cases"


def square(time, period, delay, rise=20e-12, high=0.7):
    """Trapezoid clock with its first rising edge starting at delay."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return high * (up - down) * (time >= delay)


# wrdata reading

def test_read_wrdata_case():
    vectors = wrdata.read_table(CASES / "lock_wrdata_two_clocks.txt")
    assert list(vectors) == ["time", "v(ref_d)", "v(fb)"]
    assert vectors["time"].size == 9
    assert vectors["v(fb)"][4] == pytest.approx(0.7)


@pytest.mark.parametrize("name", ["lock_wrdata_garbled.txt", "lock_wrdata_short_row.txt",
                                  "lock_wrdata_no_header.txt", "lock_wrdata_missing.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(MeasurementError):
        wrdata.read_table(CASES / name)


def test_read_wrdata_time_must_rise(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" time v(a)\n 0 0\n 2e-12 1\n 1e-12 0\n")
    with pytest.raises(MeasurementError):
        wrdata.read_table(path)


# edges and frequency

def test_rising_edges_interpolate():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    values = np.array([0, 0.2, 0.6, 0.1, 0.0, 0.5])
    edges = lock_meas.rising_edges(time, values, 0.35)
    assert edges == pytest.approx([1 + 0.15 / 0.4, 4 + 0.35 / 0.5])


def test_rising_edges_ignore_falling():
    time = np.linspace(0, 10e-9, 10001)
    clock = square(time, 1e-9, 0.3e-9)
    edges = lock_meas.rising_edges(time, clock, 0.35)
    assert edges.size == 10
    assert edges[0] == pytest.approx(0.31e-9, abs=1e-14)
    falling = lock_meas.rising_edges(time, 0.7 - clock, 0.35)
    assert falling[0] == pytest.approx(0.81e-9, abs=1e-14)


def test_rising_edges_unequal_vectors():
    with pytest.raises(MeasurementError):
        lock_meas.rising_edges([0, 1, 2], [0, 1], 0.5)


def test_period_and_frequency():
    edges = np.arange(11) * 0.249221e-9 + 1e-9
    assert lock_meas.frequency(edges) == pytest.approx(4.0125e9, rel=1e-5)
    assert lock_meas.periods(edges) == pytest.approx(np.full(10, 0.249221e-9), rel=1e-6, abs=1e-16)
    with pytest.raises(MeasurementError):
        lock_meas.frequency([1e-9])


# REF_D against FB

def test_edge_differences_sign():
    reference = np.arange(10) * 4e-9 + 1e-9
    feedback = reference + 7e-12
    assert lock_meas.edge_differences(reference, feedback) == pytest.approx(np.full(10, 7e-12), rel=1e-6, abs=1e-18)
    assert lock_meas.edge_differences(feedback, reference) == pytest.approx(np.full(10, -7e-12), rel=1e-6, abs=1e-18)


def test_edge_differences_pair_nearest():
    reference = np.arange(6) * 4e-9
    feedback = np.array([-3.1e-9, 0.02e-9, 3.95e-9, 8.01e-9, 12.0e-9, 16.03e-9, 20.0e-9, 23.5e-9])
    differences = lock_meas.edge_differences(reference, feedback)
    assert differences == pytest.approx([0.02e-9, -0.05e-9, 0.01e-9, 0, 0.03e-9, 0], abs=1e-15)


def test_edge_differences_missing_feedback():
    reference = np.arange(6) * 4e-9
    feedback = np.delete(reference + 5e-12, 3)
    with pytest.raises(MeasurementError):
        lock_meas.edge_differences(reference, feedback)


def test_edge_differences_extra_feedback():
    reference = np.arange(6) * 4e-9
    feedback = np.sort(np.append(reference + 5e-12, 10e-9))
    with pytest.raises(MeasurementError):
        lock_meas.edge_differences(reference, feedback)


def test_edge_differences_missing_reference():
    reference = np.delete(np.arange(8) * 4e-9, 4)
    feedback = np.arange(8) * 4e-9 + 3e-12
    with pytest.raises(MeasurementError):
        lock_meas.edge_differences(reference, feedback)


def test_rms_about_zero_keeps_offset():
    values = np.concatenate([np.full(30, -200e-12), np.full(20, 40e-12)])
    assert lock_meas.rms(values, 20) == pytest.approx(40e-12, rel=1e-9, abs=1e-18)
    alternating = 40e-12 * np.tile([1, -1], 10)
    assert lock_meas.rms(alternating, 20) == pytest.approx(40e-12, rel=1e-9, abs=1e-18)
    assert lock_meas.rms(np.append(values, 100e-12), 20) > 40e-12
    with pytest.raises(MeasurementError):
        lock_meas.rms(values[:10], 20)
    with pytest.raises(MeasurementError):
        lock_meas.rms(np.append(values, np.nan), 20)


# settling

def test_settling_index():
    values = np.concatenate([[50, -30, 12, 4, -6], np.full(25, 1.0)])
    assert lock_meas.settling_index(values, 5, 20) == 5
    assert lock_meas.settling_index(values, 10, 20) == 3
    assert lock_meas.settling_index([40.0, 3.0] + [1.0] * 20, 5, 20) == 1
    assert lock_meas.settling_index([3.0, 40.0] + [1.0] * 20, 5, 20) == 2


def test_settling_index_never_settled():
    values = 50 * np.exp(-np.arange(30) / 4) * np.cos(np.arange(30))
    assert lock_meas.settling_index(values, 0.1, 20) is None
    ringing = np.concatenate([np.full(25, 1.0), [9.0]])
    assert lock_meas.settling_index(ringing, 5, 20) is None
    with pytest.raises(MeasurementError):
        lock_meas.settling_index(values[:8], 1, 20)


def test_lock_figures_constant_offset():
    times = 10e-9 + 4e-9 * np.arange(40)
    errors = np.concatenate([np.linspace(50e-12, 40e-12, 10), np.full(30, 40e-12)])
    figures = lock_meas.lock_figures(times, errors, 8e-9, 5e-12, 20)
    assert figures["phase_error"] == pytest.approx(40e-12, rel=1e-9, abs=1e-18)
    assert figures["mean_error"] == pytest.approx(40e-12, rel=1e-9, abs=1e-18)
    assert figures["settled"] == 1
    assert figures["settle_time"] == pytest.approx(2e-9 + 4e-9 * 5, rel=1e-9, abs=1e-17)


def test_lock_figures_never_settled():
    times = 10e-9 + 4e-9 * np.arange(40)
    errors = 60e-12 * np.cos(1.3 * np.arange(40)) * np.exp(np.arange(40) / 40)
    figures = lock_meas.lock_figures(times, errors, 8e-9, 5e-12, 20)
    assert figures["settled"] == 0
    assert figures["phase_error"] > 50e-12
    assert figures["settle_time"] == pytest.approx(times[-1] - 8e-9, rel=1e-9, abs=1e-16)


def test_lock_figures_sign_of_mean():
    times = 4e-9 * np.arange(30)
    early = lock_meas.lock_figures(times, np.full(30, -3e-12), 0.0, 5e-12, 20)
    late = lock_meas.lock_figures(times, np.full(30, 3e-12), 0.0, 5e-12, 20)
    assert early["mean_error"] == pytest.approx(-3e-12, rel=1e-9, abs=1e-18)
    assert late["mean_error"] == pytest.approx(3e-12, rel=1e-9, abs=1e-18)
    with pytest.raises(MeasurementError):
        lock_meas.lock_figures(times[:-1], np.zeros(30), 0.0, 5e-12, 20)


# ring cycles a division cycle

def test_cycle_counts():
    ring = np.arange(200) * 0.25e-9 + 0.1e-9
    feedback = ring[[2, 18, 35, 51, 68]] + 0.03e-9
    assert lock_meas.cycle_counts(feedback, ring).tolist() == [16, 17, 16, 17]


def test_cycle_counts_needs_ring_span():
    ring = np.arange(20) * 0.25e-9
    with pytest.raises(MeasurementError):
        lock_meas.cycle_counts([1e-9, 6e-9], ring)


def test_division_check_counts_right_cycles():
    ring = np.arange(200) * 0.25e-9 + 0.1e-9
    feedback = ring[[2, 18, 35, 51, 68]] + 0.03e-9
    counts, right = lock_meas.division_check(feedback, ring, [16, 17, 17, 17])
    assert counts.tolist() == [16, 17, 16, 17]
    assert right == 3
    with pytest.raises(MeasurementError):
        lock_meas.division_check(feedback, ring, [16, 17, 16])


# bus reading

def test_bus_values_lsb_first():
    time = np.linspace(0, 10e-9, 101)
    levels = [np.where(time > 5e-9, 0.7, 0.0), np.full(101, 0.7), np.zeros(101)]
    assert lock_meas.bus_values(time, levels, [2e-9, 8e-9], 0.35).tolist() == [2, 3]
    with pytest.raises(MeasurementError):
        lock_meas.bus_values(time, levels, [11e-9], 0.35)
    with pytest.raises(MeasurementError):
        lock_meas.bus_values(time, [np.full(101, np.nan)], [2e-9], 0.35)
    with pytest.raises(MeasurementError):
        lock_meas.bus_values(time, [np.zeros(50)], [2e-9], 0.35)


# presets

def test_nearest_in_both_orders():
    assert lock_meas.nearest({11: 3.96e9, 12: 4.08e9}, 4.0125e9) == 11
    assert lock_meas.nearest({12: 4.08e9, 11: 3.96e9}, 4.0125e9) == 11
    assert lock_meas.nearest({12: 4.02e9, 11: 3.96e9}, 4.0125e9) == 12
    assert lock_meas.nearest({3: 0.16, 2: 0.154}, 0.157) == 2
    with pytest.raises(MeasurementError):
        lock_meas.nearest({}, 1.0)
    with pytest.raises(MeasurementError):
        lock_meas.nearest({1: float("nan")}, 1.0)


def test_ring_fit_known_curve():
    def curve(v):
        return 4.0e9 - 6.0e9 * v + 5.0e9 * v ** 2

    offsets = [-0.04, 0.0, 0.04]
    offset, gain_int, gain_prop = lock_meas.ring_fit(offsets, [curve(v) for v in offsets], 0.04,
                                                     [4.0e9 + 0.144e9, 4.0e9 - 0.144e9], 4.0125e9, 0.12)
    assert curve(offset) == pytest.approx(4.0125e9, rel=1e-9)
    assert offset < 0
    assert gain_int == pytest.approx(-6.0e9 + 10.0e9 * offset, rel=1e-6)
    assert gain_prop == pytest.approx(-3.6e9, rel=1e-9)
    with pytest.raises(MeasurementError):
        lock_meas.ring_fit(offsets, [curve(v) for v in offsets], 0.04, [4.1e9, 3.9e9], 5.0e9, 0.12)
    with pytest.raises(MeasurementError):
        lock_meas.ring_fit(offsets[::-1], [curve(v) for v in offsets], 0.04, [4.1e9, 3.9e9], 4.0e9, 0.12)


def test_proportional_gains():
    up = np.array([15e-6, 20e-6])
    down = np.array([-17e-6, -20e-6])
    gains = lock_meas.proportional_gains(up, down, 10e3, -3.6e9, 4.0e9)
    assert gains.tolist() == pytest.approx([16e-6 * 1e4 * 0.9, 20e-6 * 1e4 * 0.9], rel=1e-9)
    with pytest.raises(MeasurementError):
        lock_meas.proportional_gains(down, up, 10e3, -3.6e9, 4.0e9)
    with pytest.raises(MeasurementError):
        lock_meas.proportional_gains(up, down[:1], 10e3, -3.6e9, 4.0e9)
    with pytest.raises(MeasurementError):
        lock_meas.proportional_gains(up, down, float("nan"), -3.6e9, 4.0e9)


def test_corrected_vint_and_shifted_edges():
    # the ring slows as VINT rises, so a fast ring needs a higher VINT
    assert lock_meas.corrected_vint(0.314, 4.0155e9, 4.0125e9, -6.0e9) == pytest.approx(0.3145, rel=1e-9)
    with pytest.raises(MeasurementError):
        lock_meas.corrected_vint(0.314, 4.0e9, 4.0125e9, 0.0)
    moved = lock_meas.shifted_edges([4.0e-9, 8.0e-9], 0.0, 4.0125e9 * 1.001, 4.0125e9)
    assert moved.tolist() == pytest.approx([4.004e-9, 8.008e-9], rel=1e-9, abs=1e-18)
    with pytest.raises(MeasurementError):
        lock_meas.shifted_edges([0.1e-9], 0.5e-9, 4e9, 4e9)


def test_frequency_error_sign():
    edges = np.arange(21) / (4.0125e9 * 1.0002)
    assert lock_meas.frequency_error(edges, 4.0125e9) == pytest.approx(2e-4, rel=1e-6)
    assert lock_meas.frequency_error(edges, 4.0125e9 * 1.0004) < 0


def test_reference_delay_places_edge():
    delay = lock_meas.reference_delay(8.1e-9, 50e-12, 0.6e-9, 25e-12, 4e-9, 0.3e-9)
    assert 0.3e-9 <= delay < 4.3e-9
    arrival = delay + 4e-9 * np.arange(4) + 25e-12 + 0.6e-9
    assert np.min(np.abs(arrival - (8.1e-9 - 50e-12))) == pytest.approx(0, abs=1e-18)
    with pytest.raises(MeasurementError):
        lock_meas.reference_delay(float("nan"), 50e-12, 0.6e-9, 25e-12, 4e-9, 0.3e-9)


def test_mean_delays():
    clock = np.arange(100) * 0.25e-9
    assert lock_meas.mean_delay_after(clock, clock[[16, 32]] + 0.07e-9) == pytest.approx(0.07e-9, rel=1e-9, abs=1e-18)
    with pytest.raises(MeasurementError):
        lock_meas.mean_delay_after(clock, [-1e-9])
    with pytest.raises(MeasurementError):
        lock_meas.mean_delay_after(clock[::-1], [5e-9])


def dtc_edges(count, accumulator, fraction=3277 / 2**16, output=1 / 4.0125e9, lsb=3.87e-12):
    """REF and REF_D edges of a DTC whose code is the rounded output / lsb times the accumulator."""
    reference = 2e-9 + 4e-9 * np.arange(count)
    phase = (accumulator + fraction * np.arange(count)) % 1.0
    ideal = 0.8e-9 - output * phase
    delayed = 0.8e-9 - np.round(output * phase / lsb) * lsb
    return reference, reference + delayed, delayed - ideal


@pytest.mark.parametrize("accumulator", [0.0, 0.37, 0.96])
def test_dtc_residuals_recover_rounding(accumulator):
    reference, delayed, rounding = dtc_edges(45, accumulator)
    found = lock_meas.dtc_residuals(reference, delayed, 1 / 4.0125e9, 3277 / 2**16, 4e-9)
    assert 3.0 < np.ptp(rounding) * 1e12 < 3.9
    assert found * 1e12 == pytest.approx((rounding - rounding.mean()) * 1e12, abs=1e-6)


def test_dtc_residuals_need_the_modulator_sign():
    # delays that rise with the accumulator would add the modulator's error instead of cancelling it
    reference, delayed, _ = dtc_edges(45, 0.2)
    rising = reference + (2 * 0.8e-9 - (delayed - reference))
    with pytest.raises(MeasurementError, match="accumulator"):
        lock_meas.dtc_residuals(reference, rising, 1 / 4.0125e9, 3277 / 2**16, 4e-9)


def test_dtc_residuals_of_an_integer_channel():
    reference = 4e-9 * np.arange(10)
    delayed = reference + 0.6e-9 + np.r_[0.0, 1e-12].repeat(5)
    found = lock_meas.dtc_residuals(reference, delayed, 1 / 4e9, 0.0, 4e-9)
    assert found * 1e12 == pytest.approx(np.r_[-0.5, 0.5].repeat(5), abs=1e-9)


@pytest.mark.parametrize("change", ["missing reference", "late", "nan", "fraction"])
def test_dtc_residuals_garbled(change):
    reference, delayed, _ = dtc_edges(20, 0.3)
    fraction = 3277 / 2**16
    if change == "missing reference":
        reference = reference[1:]
    elif change == "late":
        delayed = delayed + 3.5e-9
    elif change == "nan":
        delayed[4] = np.nan
    else:
        fraction = 1.05
    with pytest.raises(MeasurementError):
        lock_meas.dtc_residuals(reference, delayed, 1 / 4.0125e9, fraction, 4e-9)


def test_edge_agreement_and_period_change():
    edges = np.array([1e-9, 5e-9, 9e-9])
    assert lock_meas.edge_agreement(edges, edges + [0.1e-12, -0.3e-12, 0.2e-12]) == pytest.approx(
        0.3e-12, rel=1e-6, abs=1e-18)
    assert lock_meas.edge_agreement(edges + [0.1e-12, -0.3e-12, 0.2e-12], edges) == pytest.approx(
        0.3e-12, rel=1e-6, abs=1e-18)
    with pytest.raises(MeasurementError):
        lock_meas.edge_agreement(edges, edges[:2])
    ring = np.arange(40) * 250e-12
    assert lock_meas.period_change(ring, ring * 1.0003) == pytest.approx(3e-4, rel=1e-6)


# raw file start

def raw_file(path, names, rows, flags="real", count=None):
    header = ["Title: held loop", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_read_raw_start_takes_first_point(tmp_path):
    path = raw_file(tmp_path / "held.raw", ["time", "v(vint)", "v(xcore.ibn)"], [[0.0, 0.314, 0.29], [2e-12, 0.315, 0.3]])
    assert wrdata.read_raw_start(path) == {"time": 0.0, "v(vint)": 0.314, "v(xcore.ibn)": 0.29}


@pytest.mark.parametrize("change", ["complex", "short", "nan", "count", "missing"])
def test_read_raw_start_garbled(tmp_path, change):
    names, rows = ["time", "v(vint)"], [[0.0, 0.314], [2e-12, 0.315]]
    path = tmp_path / "held.raw"
    if change == "complex":
        raw_file(path, names, rows, flags="complex")
    elif change == "short":
        raw_file(path, names, rows)
        path.write_bytes(path.read_bytes()[:-9])
    elif change == "nan":
        raw_file(path, names, [[0.0, np.nan], [2e-12, 0.315]])
    elif change == "count":
        raw_file(path, names, rows, count=3)
    with pytest.raises(MeasurementError):
        wrdata.read_raw_start(path)


def test_delay_in_window():
    starts = np.array([1.02e-9, 5.02e-9, 9.02e-9])
    ends = starts + 0.645e-9
    assert lock_meas.delay_in_window(starts, ends, 4.8e-9, 8.4e-9) == pytest.approx(0.645e-9, rel=1e-9, abs=1e-18)
    assert lock_meas.delay_in_window(starts, ends, 5.5e-9, 8.4e-9) is None
    with pytest.raises(MeasurementError):
        lock_meas.delay_in_window(starts, ends[:2], 8.5e-9, 9.5e-9)
    with pytest.raises(MeasurementError):
        lock_meas.delay_in_window(starts, ends, 8.4e-9, 4.8e-9)


# release run abort

def test_transient_abort_time():
    log = (CASES / "lock_release_abort.log").read_text()
    assert lock_meas.transient_abort(log) * 1e9 == pytest.approx(31.9, abs=0.05)


def test_transient_abort_absent():
    log = (CASES / "lock_release_abort.log").read_text()
    clean = "\n".join(line for line in log.splitlines() if "too small" not in line.lower())
    assert lock_meas.transient_abort(clean) is None
    assert lock_meas.transient_abort("") is None


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = garbled, timestep = 1e-24",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "doAnalyses: TRAN:  Timestep too small; time = -3e-08, timestep = 1e-24"])
def test_transient_abort_garbled(line):
    with pytest.raises(MeasurementError):
        lock_meas.transient_abort(f"Initial Transient Solution\n{line}\nrun simulation(s) aborted\n")


# held run start

def test_start_failed_on_the_initial_timepoint():
    log = ("Warning: source stepping failed\n\nNo. of Data Rows : 0\n"
           "doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.\n\n"
           "run simulation(s) aborted\n")
    assert lock_meas.start_failed(log)


def test_start_failed_not_on_a_later_abort():
    assert not lock_meas.start_failed((CASES / "lock_release_abort.log").read_text())
    assert not lock_meas.start_failed("Initial Transient Solution\n")


def test_start_failed_needs_text():
    with pytest.raises(MeasurementError):
        lock_meas.start_failed(None)


# release frequency error

def test_release_drift_held_where_figures_agree():
    held = lock_meas.release_drift(12e-6, 3e-6, 20e-6)
    assert held * 1e6 == pytest.approx(12, abs=1e-9)
    assert lock_meas.release_drift(-4e-6, 9e-6, 20e-6) * 1e6 == pytest.approx(-4, abs=1e-9)


@pytest.mark.parametrize("measured, predicted", [(-85.6e-6, 0.0), (0.0, -85.6e-6), (15e-6, -15e-6), (-15e-6, 15e-6),
                                                 (41e-6, 20e-6)])
def test_release_drift_freed_where_figures_differ(measured, predicted):
    assert lock_meas.release_drift(measured, predicted, 20e-6) is None


@pytest.mark.parametrize("values", [(float("nan"), 0.0, 20e-6), (0.0, float("inf"), 20e-6), (0.0, 0.0, 0.0),
                                    (0.0, 0.0, -20e-6)])
def test_release_drift_garbled(values):
    with pytest.raises(MeasurementError):
        lock_meas.release_drift(*values)


def test_corrected_error():
    target = 4.0125e9
    # a correction that moves the whole held run onto target leaves a window's own difference
    assert lock_meas.corrected_error(55.9e-6, -55.9e-6 * target, target) * 1e6 == pytest.approx(0, abs=1e-6)
    assert lock_meas.corrected_error(100e-6, -50e-6 * target, target) * 1e6 == pytest.approx(50, abs=1e-6)
    assert lock_meas.corrected_error(-20e-6, 30e-6 * target, target) * 1e6 == pytest.approx(10, abs=1e-6)
    with pytest.raises(MeasurementError):
        lock_meas.corrected_error(float("nan"), 0.0, target)
    with pytest.raises(MeasurementError):
        lock_meas.corrected_error(0.0, 0.0, 0.0)


def settling_ring(vint, lock_vint, gain, start_error, settle_time, stop):
    """Rising edges of a ring that runs start_error fast at its start and settles with settle_time onto the
    frequency that VINT sets through gain (Hz/V)."""
    target = 4.0125e9 * 1.0000002
    settled = target + gain * (vint - lock_vint)
    time = np.arange(0.0, stop, 0.1e-12)
    phase = settled * (time + start_error * settle_time * (1 - np.exp(-time / settle_time)))
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


def test_window_frequency():
    edges = np.arange(41) / 4e9
    assert lock_meas.window_frequency(edges, 1e-9, 9e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(MeasurementError):
        lock_meas.window_frequency(edges, 2.01e-9, 2.2e-9)
    with pytest.raises(MeasurementError):
        lock_meas.window_frequency(edges, 5e-9, 1e-9)


def ramping_ring(frequency, slope, start, stop):
    """Rising edges of a ring whose frequency is frequency at start and moves by slope (Hz/s) from there."""
    count = np.arange(1, int(frequency * (stop - start)))
    # the time at which the phase f t + s t^2 / 2 reaches each count
    return start + 2 * count / (frequency + np.sqrt(frequency ** 2 + 2 * slope * count))


@pytest.mark.parametrize("change", [50e-6, -80e-6])
def test_frequency_trend_known_slope(change):
    target, low, high = 4.0125e9, 8e-9, 14e-9
    slope = change * target / (high - low)
    edges = ramping_ring(target, slope, 1e-9, 16e-9)
    frequency, found = lock_meas.frequency_trend(edges, low, high, high)
    assert found == pytest.approx(slope, rel=0.01)
    assert frequency / (target + slope * (high - 1e-9)) - 1 == pytest.approx(0, abs=0.2e-6)
    # read later, the trend follows the ramp on, and the window's mean misses its end by half the change
    later, _ = lock_meas.frequency_trend(edges, low, high, high + 0.4e-9)
    assert later / (target + slope * (high + 0.4e-9 - 1e-9)) - 1 == pytest.approx(0, abs=0.2e-6)
    mean = lock_meas.window_frequency(edges, low, high)
    assert (frequency - mean) / target == pytest.approx(change / 2, rel=0.05)


def test_frequency_trend_of_a_steady_ring():
    edges = 1e-9 + np.arange(80) / 4.0125e9
    frequency, slope = lock_meas.frequency_trend(edges, 5e-9, 15e-9, 15e-9)
    assert frequency == pytest.approx(4.0125e9, rel=1e-9)
    assert abs(slope) < 1e6


@pytest.mark.parametrize("edges, window", [
    (1e-9 + np.arange(80) / 4e9, (5e-9, 6.5e-9, 6.5e-9)),
    (np.r_[1e-9 + np.arange(40) / 4e9, np.nan], (5e-9, 9e-9, 9e-9)),
    (np.r_[1e-9 + np.arange(40) / 4e9, 2e-9], (5e-9, 9e-9, 9e-9)),
    (1e-9 + np.arange(80) / 4e9, (9e-9, 5e-9, 9e-9)),
    (1e-9 + np.arange(80) / 4e9, (5e-9, 9e-9, 4e-9)),
    (1e-9 + np.arange(80) / 4e9, (5e-9, 9e-9, 14e-9)),
    (1e-9 + np.arange(80) / 4e9, (5e-9, 9e-9, float("nan"))),
])
def test_frequency_trend_missing_or_garbled_data_raises(edges, window):
    with pytest.raises(MeasurementError):
        lock_meas.frequency_trend(edges, *window)


def test_release_vint_from_the_window_of_a_settling_ring():
    bench = typical.load_bench("lock")
    target, gain, lock_vint, release = bench.TARGET, -6.0e9, 0.3142, 13.8e-9
    preset = lock_vint + 0.5e-3
    ring = bench.RingFit(11, preset, target, gain, -3.4e9, 0.35)
    loop = bench.Loop(standins=[], band=11, vint=preset, vprop=0.35, gain=2061, ring=ring)
    held = settling_ring(preset, lock_vint, gain, 2e-3, 2.5e-9, 20e-9)
    window = bench.release_window(release)
    assert window[0] == pytest.approx(release - bench.RELEASE_WINDOW, abs=1e-15)

    vint, frequency = bench.release_vint(loop, held, release)
    assert frequency == pytest.approx(lock_meas.frequency_trend(held, *window, release)[0], rel=1e-12)
    released = settling_ring(vint, lock_vint, gain, 2e-3, 2.5e-9, 20e-9)
    assert lock_meas.frequency_trend(released, *window, release)[0] / target - 1 == pytest.approx(0, abs=2e-6)

    # the window's mean still holds the ring's settling, and leaves it 36 ppm slow at release
    averaged = settling_ring(lock_meas.corrected_vint(preset, lock_meas.window_frequency(held, *window), target,
                                                      gain), lock_vint, gain, 2e-3, 2.5e-9, 20e-9)
    assert lock_meas.frequency_trend(averaged, *window, release)[0] / target - 1 < -20e-6

    # the whole held run's mean still holds part of the start, and misses the window by far more
    whole = lock_meas.frequency(held[held > bench.FREQUENCY_START])
    missed = settling_ring(lock_meas.corrected_vint(preset, whole, target, gain), lock_vint, gain, 2e-3, 2.5e-9,
                           20e-9)
    assert lock_meas.frequency_trend(missed, *window, release)[0] / target - 1 < -100e-6


def test_binary_delays_known_table():
    weights = np.array([3.77, 7.63, 15.45, 31.1, 62.3, 124.4, 249.2]) * 1e-12
    codes = np.arange(128)
    exact = 577e-12 + sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    exact += 2.0e-12 * (codes / 127) ** 2 - 1.5e-12 * (codes / 127) ** 3
    chosen = [0, 1, 2, 4, 8, 16, 32, 63, 64, 95, 111, 119, 123, 125, 126, 127]
    table, residual = lock_meas.binary_delays(chosen, exact[chosen], 128)
    assert np.max(np.abs(table - exact)) * 1e12 == pytest.approx(0, abs=1e-6)
    assert residual * 1e12 == pytest.approx(0, abs=1e-6)
    # the order of the codes given does not matter
    table, _ = lock_meas.binary_delays(chosen[::-1], exact[chosen[::-1]], 128)
    assert (table[64] - table[63]) * 1e12 == pytest.approx((exact[64] - exact[63]) * 1e12, abs=1e-6)


def test_binary_delays_refuses_what_it_cannot_fit():
    codes = np.arange(0, 128, 8)
    with pytest.raises(MeasurementError):
        lock_meas.binary_delays(codes, 577e-12 + 3.87e-12 * codes, 128)
    chosen = [0, 1, 2, 4, 8, 16, 32, 63, 64, 95, 111, 119, 123, 125, 126, 127]
    delays = 577e-12 + 3.87e-12 * np.array(chosen, dtype=float)
    with pytest.raises(MeasurementError):
        lock_meas.binary_delays(chosen[:10], delays[:10], 128)
    with pytest.raises(MeasurementError):
        lock_meas.binary_delays(chosen, np.r_[delays[:-1], np.nan], 128)
    with pytest.raises(MeasurementError):
        lock_meas.binary_delays(chosen[:-1] + [126], delays, 128)
    with pytest.raises(MeasurementError):
        lock_meas.binary_delays(chosen[:-1] + [128], delays, 128)



# carried run

def test_predicted_edge():
    ring = 1e-9 + np.arange(10) * 250e-12
    assert lock_meas.predicted_edge(ring, 2, 5, 4e9) * 1e12 == pytest.approx(ring[7] * 1e12, abs=1e-9)
    # past the record the ring runs at the given frequency from its last edge
    assert lock_meas.predicted_edge(ring, 8, 16, 4.0125e9) * 1e12 == pytest.approx(
        (ring[-1] + 15 / 4.0125e9) * 1e12, abs=1e-6)
    for clock, cycles, frequency in [(10, 1, 4e9), (-1, 1, 4e9), (2, -1, 4e9), (2, 16, 0.0)]:
        with pytest.raises(MeasurementError):
            lock_meas.predicted_edge(ring, clock, cycles, frequency)


def test_pulse_high():
    # pulse(0 vdd 1n 25p 25p 1.975n 4n) crosses half its swing at 1.0125 ns and 3.0125 ns
    assert not lock_meas.pulse_high(1.01e-9, 1e-9, 4e-9, 25e-12)
    assert lock_meas.pulse_high(1.02e-9, 1e-9, 4e-9, 25e-12)
    assert lock_meas.pulse_high(3.01e-9, 1e-9, 4e-9, 25e-12)
    assert not lock_meas.pulse_high(3.02e-9, 1e-9, 4e-9, 25e-12)
    assert lock_meas.pulse_high(13.5e-9, 1e-9, 4e-9, 25e-12)
    assert not lock_meas.pulse_high(0.5e-9, 1e-9, 4e-9, 25e-12)
    with pytest.raises(MeasurementError):
        lock_meas.pulse_high(1e-9, 0.0, 4e-9, 2.5e-9)


PAUSED = """16: condition met: stop  when time > 2e-09
doAnalyses: Too many iterations without convergence

run simulation interrupted
"""


def test_pause_is_not_an_abort(tmp_path):
    bench = typical.load_bench("lock")
    session = bench.Session.__new__(bench.Session)
    session.log = tmp_path / "carried.log"
    session.check("Initial Transient Solution\n" + PAUSED + "No. of Data Rows : 12\n")
    with pytest.raises(bench.ngspice.SimulationError):
        session.check(PAUSED + "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08, timestep = 1.25e-22\n")
    with pytest.raises(bench.ngspice.SimulationError):
        session.check("doAnalyses: Too many iterations without convergence\n\nrun simulation interrupted\n")


def test_session_pauses_alters_and_resumes(tmp_path):
    bench = typical.load_bench("lock")
    (tmp_path / "rc.sp").write_text("* rc\nV1 a 0 pwl(0 0 1n 0 1.01n 1)\nR1 a b 1k\nC1 b 0 1p\nI1 0 b pwl(0 0 1 0)\n"
                                    ".options minbreak=1e-16\n.tran 10p 10.0035n 0 10p\n.end\n")
    session = bench.Session(tmp_path, "rc", minutes=2)
    try:
        printed = session.send("set wr_singlescale", "set wr_vecnames", "source rc.sp", "stop when time > 2n", "run",
                               "wrdata first.txt v(a) v(b)")
        session.check(printed)
        assert session.cpu() >= 0
        # V1 falls at 4 ns, and 1 mA for 100 ps puts 0.1 pC into C1 at 3 ns
        printed = session.send("delete all", "alter @v1[pwl] = [ 0 0 1n 0 1.01n 1 4n 1 4.01n 0 ]",
                               "alter @i1[pwl] = [ 0 0 3n 0 3.001n 1e-3 3.1n 1e-3 3.101n 0 ]",
                               "stop when time > 6n", "resume", "wrdata whole.txt v(a) v(b)")
        session.check(printed)
    finally:
        session.close()
    first = wrdata.read_table(tmp_path / "first.txt")
    whole = wrdata.read_table(tmp_path / "whole.txt")
    assert first["time"][-1] == pytest.approx(2e-9, abs=20e-12)
    assert whole["time"][-1] == pytest.approx(6e-9, abs=20e-12)
    assert np.interp(3.5e-9, whole["time"], whole["v(a)"]) == pytest.approx(1.0, abs=1e-6)
    assert np.interp(5e-9, whole["time"], whole["v(a)"]) == pytest.approx(0.0, abs=1e-6)
    # the charge steps b by 0.1 V on top of the RC charging
    before, after = np.interp([2.99e-9, 3.11e-9], whole["time"], whole["v(b)"])
    charging = (1 - np.exp(-2.1)) - (1 - np.exp(-1.98))
    assert after - before == pytest.approx(0.1 * np.exp(-0.05) + charging, abs=0.01)
    assert "condition met" in (tmp_path / "rc.log").read_text()


# release run repeated after an abort

def repeat_bench(tmp_path, outcomes):
    """The lock bench with run_loop replaced: each call takes the next outcome, an abort log or a result."""
    bench = typical.load_bench("lock")
    corner = bench.Corner("typical", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    calls = []

    def run_loop(corner, loop, name, stop, reference_delay, release, step=bench.LOOP_STEP, nodeset=None):
        calls.append((name, step))
        outcome = outcomes[len(calls) - 1]
        if isinstance(outcome, str):
            (tmp_path / f"{name}.log").write_text(outcome)
            raise bench.ngspice.SimulationError(f"ngspice reported an abort; see {name}.log")
        return outcome, 1.0

    bench.run_loop = run_loop
    return bench, corner, calls


def test_release_repeated_once_after_abort(tmp_path, capsys):
    abort = (CASES / "lock_release_abort.log").read_text()
    bench, corner, calls = repeat_bench(tmp_path, [abort, {"time": np.array([0.0, 1e-9])}])
    vectors, _ = bench.release_run(corner, None, "settle", 40e-9, 1e-9, 14e-9, {}, "")
    assert vectors["time"][-1] == pytest.approx(1e-9, abs=1e-18)
    assert calls == [("settle", bench.LOOP_STEP), ("settle_repeat", bench.REPEAT_STEP)]
    assert bench.REPEAT_STEP != bench.LOOP_STEP
    printed = capsys.readouterr().out
    assert "release_repeats = 1" in printed
    assert any(line.startswith("note:") and "31.914 ns" in line for line in printed.splitlines())


def test_release_not_repeated_when_clean(tmp_path, capsys):
    bench, corner, calls = repeat_bench(tmp_path, [{"time": np.array([0.0, 1e-9])}])
    bench.release_run(corner, None, "settle", 40e-9, 1e-9, 14e-9, {}, "")
    assert calls == [("settle", bench.LOOP_STEP)]
    assert "release_repeats = 0" in capsys.readouterr().out


def test_release_second_abort_fails(tmp_path):
    abort = (CASES / "lock_release_abort.log").read_text()
    bench, corner, calls = repeat_bench(tmp_path, [abort, abort])
    with pytest.raises(bench.ngspice.SimulationError):
        bench.release_run(corner, None, "settle", 40e-9, 1e-9, 14e-9, {}, "")
    assert len(calls) == 2


def test_release_other_failure_not_repeated(tmp_path):
    bench, corner, calls = repeat_bench(tmp_path, ["Error: no such vector v(fb)\n"])
    with pytest.raises(bench.ngspice.SimulationError):
        bench.release_run(corner, None, "settle", 40e-9, 1e-9, 14e-9, {}, "")
    assert len(calls) == 1


# step fits over 30 and 40 cycles

def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_step_fits_over_both_spans(capsys):
    bench = typical.load_bench("lock")
    errors = step_fit.response(0.15, 0.006, 50e-12, -2e-12, 1e-4 * bench.REFERENCE_PERIOD, 40)
    result = {"failures": []}
    bench.step_fits(result, errors, 1e-4, 0.0, "")
    figures = printed_figures(capsys.readouterr().out)
    assert result["failures"] == []
    assert sorted(result["fits"]) == [30, 40]
    for cycles in (30, 40):
        assert result["fits"][cycles]["cycles"] == cycles
        assert result["fits"][cycles]["frequency_error"] == pytest.approx(1e-4, rel=1e-9)
        assert figures[f"fit_held_{cycles}_k"] == pytest.approx(0.15, rel=1e-3)
        assert figures[f"fit_{cycles}_ki"] == pytest.approx(0.006, rel=1e-3)


def test_step_fits_short_of_a_span_fail(capsys):
    bench = typical.load_bench("lock")
    result = {"failures": []}
    bench.step_fits(result, step_fit.response(0.15, 0.006, 50e-12, 0.0, 0.0, 35), None, 0.0, "")
    assert sorted(result["fits"]) == [30]
    assert any("not 40" in failure for failure in result["failures"])


@pytest.mark.parametrize("off", [30, 40])
def test_model_agreement_takes_the_worse_span(capsys, off):
    bench = typical.load_bench("lock")
    static = 1.5e-12
    response = step_fit.response(0.16, 0.0066, -50e-12, static, 0.0, 40)
    right = {"k": 0.16, "ki": 0.0066}
    result = {"failures": [], "fits": {30: dict(right), 40: dict(right)}}
    result["fits"][off] = {"k": 0.15, "ki": 0.006}
    differences = bench.model_fits(result, response, static, 0.0)
    figures = printed_figures(capsys.readouterr().out)
    assert result["failures"] == []
    assert differences[off] == pytest.approx(10.0, rel=1e-3)
    assert differences[70 - off] == pytest.approx(0.0, abs=0.01)
    assert figures["step_error_pct"] == pytest.approx(10.0, rel=1e-3)
    assert figures[f"model_fit_{off}_offset_ps"] == pytest.approx(1.5, rel=1e-9)


def test_model_agreement_needs_every_span(capsys):
    bench = typical.load_bench("lock")
    response = step_fit.response(0.16, 0.0066, -50e-12, 0.0, 0.0, 40)
    result = {"failures": [], "fits": {40: {"k": 0.16, "ki": 0.0066}}}
    bench.model_fits(result, response, 0.0, 0.0)
    figures = printed_figures(capsys.readouterr().out)
    assert "step_error_40_pct" in figures and "step_error_pct" not in figures

    result = {"failures": [], "fits": {30: {"k": 0.16, "ki": 0.0066}, 40: {"k": 0.16, "ki": 0.0066}}}
    bench.model_fits(result, response[:35], 0.0, 0.0)
    assert "step_error_pct" not in printed_figures(capsys.readouterr().out)
    assert any("not 40" in failure for failure in result["failures"])


def test_phase_error_file(tmp_path):
    bench = typical.load_bench("lock")
    times = 4e-9 * np.arange(1, 4) - 1.5e-9
    path = tmp_path / "phase_error.csv"
    bench.write_phase_errors(path, times, [50e-12, -20e-12, 3.25e-12], [48e-12, -19e-12, 3e-12, 0.5e-12])
    assert path.read_text().splitlines() == ["cycle,time_ns,transistor_ps,model_ps", "1,2.5000,50.0000,48.0000",
                                             "2,6.5000,-20.0000,-19.0000", "3,10.5000,3.2500,3.0000"]
    bench.write_phase_errors(path, times[:1], [50e-12])
    assert path.read_text().splitlines()[1] == "1,2.5000,50.0000,"


@pytest.mark.parametrize("times, transistor, model", [
    ([1e-9, 5e-9], [50e-12], None),
    ([1e-9, 5e-9], [50e-12, 20e-12], [50e-12]),
    ([1e-9, 5e-9], [50e-12, np.nan], None),
    ([], [], None),
])
def test_phase_error_file_garbled(tmp_path, times, transistor, model):
    bench = typical.load_bench("lock")
    with pytest.raises(MeasurementError):
        bench.write_phase_errors(tmp_path / "phase_error.csv", times, transistor, model)


def test_printed_figures_of_a_stored_run():
    bench = typical.load_bench("lock")
    text = "note: a note = 3\nrelease_ns = 14.7937\ncarried = 1\nfit_40_k = -1.5e-01\nstep_error_pct = nan\n"
    assert bench.printed_figures(text) == pytest.approx({"release_ns": 14.7937, "carried": 1.0, "fit_40_k": -0.15,
                                                        "step_error_pct": float("nan")}, nan_ok=True)


def test_refit_of_a_run_without_its_files_fails(tmp_path):
    bench = typical.load_bench("lock")
    with pytest.raises(MeasurementError, match="command.log"):
        bench.refit(tmp_path / "run", tmp_path / "out")
    (tmp_path / "run" / "fits").mkdir(parents=True)
    (tmp_path / "run" / "command.log").write_text("release_ns = 14.79\ncarried = 1\n")
    (tmp_path / "run" / "fits" / "params.json").write_text((typical.ROOT / "tests" / "cases" / "model_typical.json")
                                                           .read_text())
    with pytest.raises(MeasurementError, match="band"):
        bench.refit(tmp_path / "run", tmp_path / "out")


def stored_waves(path, signals, stop, vdd=0.7):
    """A wrdata table of rising edges as 10 ps ramps, 100 ps high, on one time grid."""
    kept = {name: edges[edges < stop - 0.2e-9] for name, edges in signals.items()}
    shape = np.array([-5e-12, 5e-12, 100e-12, 105e-12])
    times = np.unique(np.r_[0.0, stop, *[(edges[:, None] + shape).ravel() for edges in kept.values()]])
    columns = [np.interp(times, (edges[:, None] + shape).ravel(), np.tile([0.0, vdd, vdd, 0.0], edges.size),
                         left=0.0, right=0.0) for edges in kept.values()]
    rows = [" time " + " ".join(kept)] + [" ".join(f"{value:.12e}" for value in row)
                                          for row in np.column_stack([times, *columns])]
    path.write_text("\n".join(rows) + "\n")


def test_refit_of_a_stored_carried_run(tmp_path, capsys):
    bench = typical.load_bench("lock")
    run = tmp_path / "run"
    (run / "fits").mkdir(parents=True)
    params = json.loads((typical.ROOT / "model" / "params_typical.json").read_text())
    (run / "fits" / "params.json").write_text(json.dumps(params))
    corner = bench.Corner("typical", 0.7, None, None, run, params["bias"]["vmid_v"], params["bias"]["vpm_v"])
    loop = bench.Loop(standins=[], band=0, vint=corner.vmid, vprop=corner.vpm, gain=0)
    presets = bench.preset_codes(corner, loop, params)
    period, target, release = bench.REFERENCE_PERIOD, bench.TARGET, 14.2e-9

    # the ring speeds up by 20 ppm in 10 ns through the held part, so at release it runs 37.4 ppm fast, and the
    # charge adds 10 ppm
    ring = ramping_ring(target * (1 + 10e-6), 20e-6 * target / 10e-9, 0.5e-9, release + 45 * period)
    accumulator = (0.3 + np.arange(47) * bench.FRAC / 2**16) % 1.0
    ideal = 0.6e-9 + (1 - accumulator) / target
    delays = 0.6e-9 + 3.87e-12 * np.round((ideal - 0.6e-9) / 3.87e-12)
    reference = release - 0.3e-9 + period * np.arange(-3, 44)
    delayed = reference + delays
    rounding = (delays - ideal)[3:]
    spill = np.exp(-period / bench.filter_time(params))
    errors = step_fit.response(0.15, 0.007, 50e-12, -3e-12, 47.4e-6 * period, 44, spill,
                               rounding - rounding[:40].mean())
    feedback = np.r_[delayed[:3] + 40e-12, delayed[3:] + errors]
    stored_waves(run / "settle_carried_held.txt", {"v(xcore.ph0)": ring}, release - 0.4e-9)
    stored_waves(run / "settle_carried.txt", {"v(ref)": reference, "v(xcore.ref_d)": delayed, "v(fb)": feedback,
                                              "v(xcore.ph0)": ring}, release + 44 * period)
    printed = "".join(f"{key} = {value:.6g}\n" for key, value in presets.items())
    (run / "command.log").write_text(printed + f"carried = 1\nrelease_ns = {release * 1e9:.6g}\n"
                                     "release_frequency_change_ppm = 10\nrelease_frequency_asked_ppm = 12\n")

    bench.refit(run, tmp_path / "out")
    figures = printed_figures(capsys.readouterr().out)
    assert figures["release_frequency_error_ppm"] == pytest.approx(47.4, abs=0.1)
    for cycles in (30, 40):
        assert figures[f"fit_held_{cycles}_k"] == pytest.approx(0.15, rel=1e-3)
        assert figures[f"fit_held_{cycles}_ki"] == pytest.approx(0.007, rel=1e-3)
        assert figures[f"fit_held_{cycles}_offset_ps"] == pytest.approx(-3, abs=0.01)
    assert figures["step_error_pct"] == max(figures["step_error_30_pct"], figures["step_error_40_pct"])
    lines = (tmp_path / "out" / "phase_error.csv").read_text().splitlines()
    assert len(lines) == 41 and float(lines[1].split(",")[2]) == pytest.approx(errors[0] * 1e12, abs=1e-3)
