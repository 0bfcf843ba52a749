import numpy as np
import pytest

from pllsim import divider_meas
from pllsim.divider_meas import MeasurementError


def clock(time, period, delay, edge=20e-12, high=0.7):
    """Trapezoid clock whose first rising edge starts at delay."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (up - down) * (time >= delay)


# wrdata reading

def test_read_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(ck) v(fb)\n 0 0 0.7\n 1e-12 0.35 0.7\n 2e-12 0.7 0\n")
    waves = divider_meas.read_columns(path, ["v(fb)"])
    assert list(waves) == ["time", "v(fb)"]
    assert waves["v(fb)"][2] == 0
    assert waves["time"][1] == pytest.approx(1e-12)


@pytest.mark.parametrize("text", [
    "",
    " time v(ck)\n 0 0\n",
    " time v(ck)\n 0 0\n 1e-12 abc\n",
    " time v(ck)\n 0 0\n 1e-12 0.1 0.2\n",
    " time v(ck)\n 0 0\n 1e-12 nan\n",
    " time v(ck)\n 0 0\n 2e-12 0.1\n 1e-12 0.2\n",
    " 0 0\n 1e-12 0.1\n",
])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        divider_meas.read_columns(path, ["v(ck)"])


def test_read_columns_missing(tmp_path):
    with pytest.raises(MeasurementError):
        divider_meas.read_columns(tmp_path / "none.txt", ["v(ck)"])
    path = tmp_path / "waves.txt"
    path.write_text(" time v(ck)\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(MeasurementError):
        divider_meas.read_columns(path, ["v(fb)"])


# edges

def test_rising_edges_known_times():
    time = np.arange(0, 1e-9, 1e-12)
    edges = divider_meas.rising_edges(time, clock(time, 200e-12, 100e-12), 0.35)
    assert edges == pytest.approx([110e-12, 310e-12, 510e-12, 710e-12, 910e-12], abs=0.1e-12)


def test_rising_edges_ignores_falling():
    time = np.array([0, 1, 2, 3, 4]) * 1e-12
    edges = divider_meas.rising_edges(time, [0.7, 0.0, 0.0, 0.7, 0.0], 0.35)
    assert edges == pytest.approx([2.5e-12])


@pytest.mark.parametrize("time, values", [
    ([0, 1e-12], [0.0]),
    ([0], [0.0]),
    ([0, 1e-12, 1e-12], [0, 0.7, 0]),
    ([0, 1e-12, 2e-12], [0, np.nan, 0.7]),
])
def test_rising_edges_garbled(time, values):
    with pytest.raises(MeasurementError):
        divider_meas.rising_edges(time, values, 0.35)


# counts

def test_cycle_counts_divide_by_known_ratios():
    period = 1 / 7e9
    ck = np.arange(200) * period
    fb = ck[[3, 14, 30, 47]] + 25e-12
    assert divider_meas.cycle_counts(ck, fb) == [11, 16, 17]


def test_cycle_counts_catch_half_and_double():
    ck = np.arange(100) * 1e-10
    fb = ck[[2, 12, 32]] + 1e-12
    assert divider_meas.cycle_counts(ck, fb) == [10, 20]


@pytest.mark.parametrize("ck, fb", [
    (np.arange(10) * 1e-10, [0.15e-9]),
    (np.arange(10) * 1e-10, [-0.1e-9, 0.5e-9]),
    (np.arange(10) * 1e-10, [0.2e-9, 1.5e-9]),
    (np.arange(10) * 1e-10, [0.5e-9, 0.2e-9]),
    ([], [0.1e-9, 0.2e-9]),
])
def test_cycle_counts_bad(ck, fb):
    with pytest.raises(MeasurementError):
        divider_meas.cycle_counts(ck, fb)


def test_edge_delays_from_latest_clock_edge():
    ck = np.array([0, 100, 200, 300]) * 1e-12
    fb = np.array([125, 230]) * 1e-12
    assert divider_meas.edge_delays(ck, fb) == pytest.approx([25e-12, 30e-12])


def test_edge_delays_bad():
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([100e-12, 200e-12], [50e-12])
    with pytest.raises(MeasurementError):
        divider_meas.edge_delays([100e-12], [])


def test_settle_delays_take_first_change_after_each_edge():
    fb = np.array([0, 2, 4]) * 1e-9
    changes = np.array([0.3, 0.35, 4.4, 1.9]) * 1e-9
    assert divider_meas.settle_delays(fb, changes) == pytest.approx([0.3e-9, 0.4e-9])


def test_settle_delays_bad():
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([1e-9], [0.5e-9])
    with pytest.raises(MeasurementError):
        divider_meas.settle_delays([], [0.5e-9])


# judging

def test_ratio_errors_either_order():
    schedule = [11, 11, 12, 12, 16, 17]
    sweep, alternate = range(0, 4), range(4, 6)
    assert divider_meas.ratio_errors([11, 11, 12, 12, 16, 17], schedule, sweep, alternate) == (0, [])
    assert divider_meas.ratio_errors([11, 11, 12, 13, 16, 17], schedule, sweep, alternate) == (1, [12])
    assert divider_meas.ratio_errors([11, 10, 12, 12, 17, 16], schedule, sweep, alternate) == (2, [11])
    assert divider_meas.ratio_errors([22, 11, 6, 12, 16, 17], schedule, sweep, alternate) == (2, [11, 12])


def test_ratio_errors_count_unreached_intervals():
    schedule = [11, 11, 12, 12, 16, 17]
    assert divider_meas.ratio_errors([11, 11, 12], schedule, range(0, 4), range(4, 6)) == (2, [12])


def test_ratio_errors_bad():
    with pytest.raises(MeasurementError):
        divider_meas.ratio_errors([11, 11, 11], [11, 11], range(0, 1), range(1, 2))
    with pytest.raises(MeasurementError):
        divider_meas.ratio_errors([11], [11, 11], range(0, 2), range(2, 2))


def test_check_schedule():
    schedule = [11, 11, 12, 13, 16, 17]
    divider_meas.check_schedule([11, 11, 12], schedule)
    divider_meas.check_schedule([11, 11, 12, 13, 16, 17, 17, 17], schedule)
    for seen in ([11, 12, 13], [11, 11, 13, 12], []):
        with pytest.raises(MeasurementError):
            divider_meas.check_schedule(seen, schedule)


def test_trusted_intervals_stop_after_first_wrong():
    schedule = [11, 12, 16, 17]
    assert divider_meas.trusted_intervals([11, 12, 16, 17], schedule) == 4
    assert divider_meas.trusted_intervals([11, 12, 16, 17, 17, 17], schedule) == 4
    assert divider_meas.trusted_intervals([11, 13, 16, 17], schedule) == 2
    assert divider_meas.trusted_intervals([10, 12, 16, 17], schedule) == 1
    assert divider_meas.trusted_intervals([11, 12], schedule) == 2
