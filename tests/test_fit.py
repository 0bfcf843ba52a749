import copy
import json
import math

import pytest

from pllsim import fit

GRID = [0.15, 0.236, 0.322, 0.411, 0.5]


def band_row(band):
    # 5 % a band at VMID, falling 40 % over the grid
    centre = 2.3e9 * 1.05 ** band
    return [centre * (1 - 0.4 * (v - 0.322) / 0.35) for v in GRID]


def example():
    return {
        "corner": "typical", "vdd": 0.7, "reference_hz": 250e6,
        "bias": {"vmid_v": 0.322, "vpm_v": 0.35},
        "ring": {"vint_v": list(GRID), "frequency_hz": [band_row(b) for b in range(16)],
                 "kappa_p_per_v": [-0.8] * 16},
        "divider_delay": 60e-12,
        "dtc_delays": [60e-12 + 3.85e-12 * code for code in range(128)],
        "pfd": {"reset_delay_s": 40e-12, "sampler_offset_s": -0.5e-12, "watchdog_s": 0.5e-9,
                "prop_limit_s": 0.25e-9},
        "pump_int": {"up_a": [8.6e-6 + 0.3e-6 * code for code in range(16)], "down_a": [10e-6] * 16,
                     "ci_f": 10e-12, "leak_a": -0.2e-9},
        "pump_prop": {"up_a": [14e-6 * 1.05 ** code for code in range(16)],
                      "down_a": [14e-6 * 1.05 ** code for code in range(16)], "rp_ohm": 10e3, "cp_f": 300e-15},
    }


def build(values):
    return fit.parameters(**values)


def test_schema_of_the_parameter_file(tmp_path):
    params = build(example())
    path = tmp_path / "params.json"
    fit.write(path, params)
    read = json.loads(path.read_text())
    assert set(read) == {"corner", "vdd_v", "reference_hz", "bias", "ring", "divider", "dtc", "pfd", "pump_int",
                         "pump_prop"}
    assert len(read["ring"]["frequency_hz"]) == 16 and len(read["ring"]["frequency_hz"][3]) == len(GRID)
    assert len(read["dtc"]["delay_s"]) == 128
    assert read["pump_int"]["leak_a"] == pytest.approx(-0.2e-9, rel=1e-9, abs=1e-18)
    assert read["pfd"]["sampler_offset_s"] == pytest.approx(-0.5e-12, rel=1e-9, abs=1e-18)
    assert read["pfd"]["prop_limit_s"] == pytest.approx(0.25e-9, rel=1e-9, abs=1e-18)


@pytest.mark.parametrize("change", ["nan_ring", "short_dtc", "negative_current", "falling_grid", "missing_band",
                                    "falling_dtc", "zero_ci", "missing_limit", "negative_limit"])
def test_garbled_fit_raises(change):
    values = copy.deepcopy(example())
    if change == "nan_ring":
        values["ring"]["frequency_hz"][4][2] = math.nan
    elif change == "short_dtc":
        values["dtc_delays"] = values["dtc_delays"][:127]
    elif change == "negative_current":
        values["pump_prop"]["down_a"][3] = -14e-6
    elif change == "falling_grid":
        values["ring"]["vint_v"] = GRID[::-1]
    elif change == "missing_band":
        values["ring"]["frequency_hz"] = values["ring"]["frequency_hz"][:15]
    elif change == "falling_dtc":
        values["dtc_delays"][50] = 1e-12
    elif change == "missing_limit":
        del values["pfd"]["prop_limit_s"]
    elif change == "negative_limit":
        values["pfd"]["prop_limit_s"] = -0.25e-9
    else:
        values["pump_int"]["ci_f"] = 0.0
    with pytest.raises(fit.FitError):
        build(values)


def test_band_choice_keeps_the_nearer_band():
    params = build(example())
    below = 2.3e9 * 1.05 ** 7
    # just above band 7 at VMID: band 7 is nearer than band 8
    assert fit.choose_band(params, below * 1.01) == 7
    # just below band 8: the search returns 7, and band 8 is nearer
    assert fit.choose_band(params, below * 1.045) == 8


def test_lock_vint_and_kappa_i():
    params = build(example())
    band = 7
    target = 2.3e9 * 1.05 ** band * 1.02
    vint = fit.lock_vint(params, band, target)
    assert fit.frequency_at(params, band, vint) == pytest.approx(target, rel=1e-9)
    assert vint < 0.322
    slope = 0.4 / 0.35 * 2.3e9 * 1.05 ** band
    assert fit.kappa_i(params, band, vint) == pytest.approx(slope / target, rel=1e-9)


def test_lock_vint_out_of_reach_raises():
    params = build(example())
    with pytest.raises(fit.FitError):
        fit.lock_vint(params, 0, 10e9)


def test_trim_lands_k_nearest_the_target():
    params = build(example())
    gains = fit.loop_gains(params, 4.0125e9)
    ks = [fit.proportional_gain(params, gains["band"], trim) for trim in range(16)]
    assert gains["k"] == min(ks, key=lambda k: abs(k - 0.157))
    assert gains["k"] == pytest.approx(14e-6 * 1.05 ** gains["trim"] * 10e3 * 0.8, rel=1e-9)


def test_balance_code_evens_the_integral_pump():
    params = build(example())
    # 8.6 + 0.3 * 5 = 10.1 uA against 10 uA down
    assert fit.choose_bal(params) == 5


def test_kappa_i_follows_the_model_at_grid_points_and_ends():
    params = build(example())
    row = params["ring"]["frequency_hz"][7]
    below = -(row[2] - row[1]) / (GRID[2] - GRID[1]) / row[2]
    # on a grid point the segment below counts, as in the model
    assert fit.kappa_i(params, 7, GRID[2]) == pytest.approx(below, rel=1e-9)
    # the model holds the end values flat, so its slope there is zero
    assert fit.kappa_i(params, 7, GRID[0]) == 0.0
    assert fit.kappa_i(params, 7, GRID[-1]) == 0.0
    assert fit.kappa_i(params, 7, 0.1) == 0.0


def test_kappa_i_of_a_bent_curve_takes_its_own_segment():
    values = copy.deepcopy(example())
    values["ring"]["frequency_hz"][7] = [4.4e9, 4.2e9, 4.0e9, 3.6e9, 3.2e9]
    params = build(values)
    # 0.2 GHz over 86 mV above VMID's segment, 0.4 GHz over 89 mV below it
    assert fit.kappa_i(params, 7, 0.30) == pytest.approx(0.2e9 / 0.086 / fit.frequency_at(params, 7, 0.30), rel=1e-9)
    assert fit.kappa_i(params, 7, 0.33) == pytest.approx(0.4e9 / 0.089 / fit.frequency_at(params, 7, 0.33), rel=1e-9)


def test_supply_sensitivity_is_carried_and_checked():
    values = copy.deepcopy(example())
    assert "supply_per_v" not in build(values)["ring"]
    values["ring"]["supply_per_v"] = 1.8
    assert build(values)["ring"]["supply_per_v"] == pytest.approx(1.8, rel=1e-12)
    values["ring"]["supply_per_v"] = math.nan
    with pytest.raises(fit.FitError):
        build(values)


def test_initial_gain_is_one_design_value():
    # 32 / (4.0125 GHz * 3.87 ps) = 2060.7
    assert fit.initial_gain(4.0125e9) == 2061
    assert fit.initial_gain(3.003125e9) == round(32 / (3.003125e9 * 3.87e-12))
    with pytest.raises(fit.FitError):
        fit.initial_gain(0.0)


def charges(up, down, offset, reset):
    # pump UP runs for the reset delay with FB late, for offset plus reset delay with FB early
    return up * reset - down * (offset + reset), up * (offset + reset) - down * reset


def test_pulse_currents_recover_known_currents():
    late, early = charges(10.3e-6, 9.9e-6, 5e-12, 39e-12)
    up, down = fit.pulse_currents(late, early, 5e-12, 39e-12)
    assert up * 1e6 == pytest.approx(10.3, rel=1e-9)
    assert down * 1e6 == pytest.approx(9.9, rel=1e-9)


def test_pulse_currents_tell_up_from_down():
    late, early = charges(20e-6, 10e-6, 20e-12, 40e-12)
    assert fit.pulse_currents(late, early, 20e-12, 40e-12) == (pytest.approx(20e-6, rel=1e-9),
                                                              pytest.approx(10e-6, rel=1e-9))
    late, early = charges(10e-6, 20e-6, 20e-12, 40e-12)
    assert fit.pulse_currents(late, early, 20e-12, 40e-12) == (pytest.approx(10e-6, rel=1e-9),
                                                              pytest.approx(20e-6, rel=1e-9))


@pytest.mark.parametrize("arguments", [(50e-18, -50e-18, 5e-12, 39e-12), (math.nan, 50e-18, 5e-12, 39e-12),
                                       (-50e-18, 50e-18, 0.0, 39e-12), (-50e-18, 50e-18, 5e-12, "x")])
def test_pulse_currents_of_a_swapped_or_garbled_run_fail(arguments):
    with pytest.raises(fit.FitError):
        fit.pulse_currents(*arguments)


def test_scaled_pump_keeps_the_code_steps():
    pump = {"up_a": [1e-6 * (code + 1) for code in range(16)], "down_a": [2e-6] * 16, "ci_f": 10e-12}
    scaled = fit.scaled_pump(pump, 3, 8e-6, 1e-6)
    assert scaled["up_a"][3] == pytest.approx(8e-6, rel=1e-12)
    assert scaled["up_a"][7] == pytest.approx(16e-6, rel=1e-12)
    assert scaled["down_a"] == pytest.approx([1e-6] * 16, rel=1e-12)
    assert scaled["ci_f"] == 10e-12 and pump["up_a"][3] == pytest.approx(4e-6, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.scaled_pump(pump, 3, -8e-6, 1e-6)
