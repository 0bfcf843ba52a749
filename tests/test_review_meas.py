import math

import pytest

from pllsim import review_meas
from pllsim.errors import MeasurementError

PERIOD = 4e-9


def ring_params(step=0.05):
    """Bands 5 % apart at VMID, flat in VINT, proportional pump 20 uA on 10 kOhm and kappa_p 0.8 /V."""
    return {"bias": {"vmid_v": 0.32, "vpm_v": 0.35},
            "ring": {"vint_v": [0.15, 0.5],
                     "frequency_hz": [[3e9 * (1 + step) ** band] * 2 for band in range(16)],
                     "kappa_p_per_v": [-0.8] * 16},
            "pump_prop": {"up_a": [20e-6] * 16, "down_a": [20e-6] * 16, "rp_ohm": 1e4, "cp_f": 3e-13},
            "pump_int": {"up_a": [10e-6] * 16, "down_a": [10e-6] * 16, "ci_f": 1e-11, "leak_a": 0.0}}


def test_spread_channels_sit_in_the_middle_of_equal_slices():
    assert review_meas.spread_channels(3e9, 3.2e9, 4) == pytest.approx([3.025e9, 3.075e9, 3.125e9, 3.175e9])


@pytest.mark.parametrize("low, high, count", [(3e9, 3e9, 4), (3.2e9, 3e9, 4), (math.nan, 3e9, 4), (3e9, 3.2e9, 0)])
def test_spread_channels_refuse_a_bad_span(low, high, count):
    with pytest.raises(MeasurementError):
        review_meas.spread_channels(low, high, count)


def test_band_below_the_target():
    params = ring_params()
    assert review_meas.band_below(params, 3e9 * 1.05 ** 8 * 1.01) == 8
    assert review_meas.band_below(params, 3e9 * 1.05 ** 8 * 0.99) == 7
    with pytest.raises(MeasurementError):
        review_meas.band_below(params, 2.9e9)
    with pytest.raises(MeasurementError):
        review_meas.band_below(params, 7e9)


def test_band_offset_in_steps_on_either_side():
    params = ring_params()
    here = 3e9 * 1.05 ** 8
    assert review_meas.band_offset_steps(params, 8, here + 0.3 * here * 0.05) == pytest.approx(0.3)
    # below, the step is the one to band 7, which is smaller
    below = here - 0.4 * (here - here / 1.05)
    assert review_meas.band_offset_steps(params, 8, below) == pytest.approx(-0.4)


def test_band_offset_refuses_bands_that_fall_and_missing_neighbours():
    params = ring_params(step=-0.05)
    with pytest.raises(MeasurementError):
        review_meas.band_offset_steps(params, 8, 3.0e9 * 0.95 ** 8 * 1.01)
    with pytest.raises(MeasurementError):
        review_meas.band_offset_steps(ring_params(), 15, 7e9)
    with pytest.raises(MeasurementError):
        review_meas.band_offset_steps(ring_params(), 16, 3e9)


def test_landed_gain_and_its_error():
    gain, error = review_meas.landed_gain(ring_params(), 4, 8, target=0.2)
    assert gain == pytest.approx(20e-6 * 1e4 * 0.8)
    assert error == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        review_meas.landed_gain(ring_params(), 4, 16)


def test_scaled_moves_each_factor_and_leaves_the_original():
    params = ring_params()
    moved = review_meas.scaled(params, kappa_p=1.2, ip=0.5, rp=2.0)
    assert moved["ring"]["kappa_p_per_v"][3] == pytest.approx(-0.96)
    assert moved["pump_prop"]["up_a"][3] == pytest.approx(10e-6)
    assert moved["pump_prop"]["down_a"][3] == pytest.approx(10e-6)
    assert moved["pump_prop"]["rp_ohm"] == pytest.approx(2e4)
    assert params["pump_prop"]["rp_ohm"] == 1e4 and params["ring"]["kappa_p_per_v"][3] == -0.8
    with pytest.raises(MeasurementError):
        review_meas.scaled(params, ip=-1.0)


def test_with_seed_scales_integral_up_and_both_proportional_currents():
    moved = review_meas.with_seed(ring_params(), 1.1, 0.9)
    assert moved["pump_int"]["up_a"][0] == pytest.approx(11e-6)
    assert moved["pump_int"]["down_a"][0] == pytest.approx(10e-6)
    assert moved["pump_prop"]["up_a"][0] == pytest.approx(18e-6)
    assert moved["pump_prop"]["down_a"][0] == pytest.approx(18e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_seeds_in_both_orders(order):
    seeds = dict(list({"alder": (1.1, 0.95), "birch": (0.9, 1.07), "cedar": (1.0, 1.0)}.items())[::order])
    assert review_meas.extreme_seeds(seeds) == ("alder", "birch")
    with pytest.raises(MeasurementError):
        review_meas.extreme_seeds({})


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_limit_in_both_orders(order):
    values = dict(list({"a": 8.6, "b": 11.2, "c": 10.0}.items())[::order])
    assert review_meas.nearest_limit(values, 8.0, 12.0) == (8.6, "a")
    values = dict(list({"a": 8.9, "b": 11.2}.items())[::order])
    assert review_meas.nearest_limit(values, 8.0, 12.0) == (11.2, "b")
    with pytest.raises(MeasurementError):
        review_meas.nearest_limit({"a": math.nan}, 8.0, 12.0)
    with pytest.raises(MeasurementError):
        review_meas.nearest_limit({"a": 9.0}, 12.0, 8.0)


def write_run(folder, rows, nominal="ip_rp_nominal_v = 0.2\n"):
    (folder / "pump_mismatch.csv").write_text("seed,devices,up_ua,down_ua,updn_ratio,bal_code,ip_rp_v,trim_code\n"
                                              + "".join(rows))
    (folder / "command.log").write_text("updn_ratio_worst = 10\n" + nominal)


def test_read_seeds_gives_ratio_and_ip_rp_over_nominal(tmp_path):
    write_run(tmp_path, ["alder,412,9.8,8.9,1.1,6,0.22,8\n", "birch,412,10,10,0.95,8,0.19,8\n"])
    seeds = review_meas.read_seeds(tmp_path)
    assert seeds["alder"] == pytest.approx((1.1, 1.1))
    assert seeds["birch"] == pytest.approx((0.95, 0.95))


@pytest.mark.parametrize("bad", ["no log", "no nominal", "garbled", "repeated", "empty"])
def test_read_seeds_refuses_bad_input(tmp_path, bad):
    rows = ["alder,412,9.8,8.9,1.1,6,0.22,8\n"]
    if bad == "garbled":
        rows = ["alder,412,9.8,8.9,one,6,0.22,8\n"]
    elif bad == "repeated":
        rows = rows * 2
    elif bad == "empty":
        rows = []
    write_run(tmp_path, rows, nominal="" if bad == "no nominal" else "ip_rp_nominal_v = 0.2\n")
    if bad == "no log":
        (tmp_path / "command.log").unlink()
    with pytest.raises(MeasurementError):
        review_meas.read_seeds(tmp_path)


def outage_events(relost=False, relock=True):
    events = [("locked", 1, 10e-6), ("reference_stopped", 1, 50e-6), ("ref_lost", 1, 50.02e-6),
              ("locked", 0, 50.03e-6), ("reference_stopped", 0, 1050e-6), ("ref_lost", 0, 1050.13e-6)]
    if relost:
        events += [("ref_lost", 1, 1050.3e-6)]
    if relock:
        events += [("locked", 1, 1053e-6)]
    return events


def test_outage_figures_of_a_clean_return():
    times = review_meas.outage_figures(outage_events(), PERIOD)
    assert times["flag_periods"] == pytest.approx(5.0)
    assert times["clear_periods"] == pytest.approx(32.5)
    assert times["relocked"] == pytest.approx(1053e-6)
    assert math.isnan(times["relost"])


def test_outage_figures_of_a_loss_after_the_return():
    times = review_meas.outage_figures(outage_events(relost=True), PERIOD)
    assert times["relost"] == pytest.approx(1050.3e-6)
    assert math.isnan(times["relocked"])


def test_outage_figures_refuse_a_run_without_a_return():
    events = [event for event in outage_events() if event[:2] != ("reference_stopped", 0)]
    with pytest.raises(MeasurementError):
        review_meas.outage_figures(events, PERIOD)
    with pytest.raises(MeasurementError):
        review_meas.outage_figures(outage_events() + [("locked", 1, math.nan)], PERIOD)


def test_held_move_sign():
    params = ring_params()
    here = 3e9 * 1.05 ** 8
    assert review_meas.held_move_pct(params, 8, 0.3, here / 1.02) == pytest.approx(2.0)
    assert review_meas.held_move_pct(params, 8, 0.3, here * 1.02) == pytest.approx(-100 * 0.02 / 1.02)


def test_rows_about_a_time():
    times = [1.0, 2.0, 3.0]
    assert review_meas.last_row_before(times, 2.5) == 1
    assert review_meas.first_row_after(times, 2.0) == 2
    with pytest.raises(MeasurementError):
        review_meas.last_row_before(times, 1.0)
    with pytest.raises(MeasurementError):
        review_meas.first_row_after(times, 3.0)
