import copy
import json
import os
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from pllsim import model_run, rtl_run, step_fit
from pllsim.model_run import ModelError

CASES = Path(__file__).parent / "cases"
PARAMS = json.loads((CASES / "model_typical.json").read_text())

# band 11 runs at 3.96 GHz at VMID with VPROP at VPM in the test values
BAND_11_HZ = 3.96e9
MANUAL_STATE = 9
# the bias model's VPM and VMID rise for 150 ns after enable, which these cases write at 66 ns
SETTLED_S = 0.25e-6
LOCKED_START = {"band": 11, "vint": 0.30724, "vprop": 0.35004, "trim": 8, "bal": 8, "g": 2048}


def case(duration_s, **extra):
    values = {"channel": {"nint": 16, "frac": 0}, "g_init": 2048, "duration_s": duration_s}
    values.update(extra)
    return values


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def open_loop():
    params = copy.deepcopy(PARAMS)
    for pump in ("pump_int", "pump_prop"):
        params[pump]["up_a"] = [0.0] * 16
        params[pump]["down_a"] = [0.0] * 16
    params["pump_int"]["leak_a"] = 0.0
    return params


def manual_rows(result):
    """Rows of the manual state in band 11, from the time on which the bias model has settled."""
    return np.nonzero((result.state == MANUAL_STATE) & (result.band == 11) & (result.time_s > SETTLED_S))[0]


def test_free_running_period(tmp_path, model):
    start = {"band": 11, "vint": 0.314, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    result = model_run.run(tmp_path, open_loop(), case(0.45e-6, manual=start), vvp=model)

    # FB slips one FB period less one reference period every cycle
    manual = manual_rows(result)
    assert manual.size > 30
    # model times are kept to 1 fs
    slip = np.diff(result.error_s[manual[5:25]])
    assert slip == pytest.approx(np.full(slip.size, 16 / BAND_11_HZ - 4e-9), rel=1e-6, abs=2e-15)
    assert result.frequency_hz[manual[5:]] == pytest.approx(BAND_11_HZ, rel=1e-6)
    assert result.vint_v[-1] == pytest.approx(0.314, rel=1e-9)


def test_free_running_between_grid_points(tmp_path, model):
    params = open_loop()
    params["ring"]["frequency_hz"][11] = [4e9 - 1e9 * v for v in params["ring"]["vint_v"]]
    start = {"band": 11, "vint": 0.32, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    result = model_run.run(tmp_path, params, case(0.45e-6, manual=start), vvp=model)
    manual = manual_rows(result)
    assert manual.size > 30
    assert result.frequency_hz[manual[5:]] == pytest.approx(3.68e9, rel=1e-6)


def test_supply_step_moves_frequency(tmp_path, model):
    start = {"band": 11, "vint": 0.314, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    supply = {"time_s": 0.35e-6, "step_v": 0.02, "sensitivity_per_v": -0.5}
    result = model_run.run(tmp_path, open_loop(), case(0.45e-6, manual=start, supply_step=supply), vvp=model)
    manual = manual_rows(result)
    before = manual[result.time_s[manual] < 0.35e-6][5:]
    after = manual[result.time_s[manual] > 0.355e-6]
    assert result.frequency_hz[before] == pytest.approx(BAND_11_HZ, rel=1e-6)
    assert result.frequency_hz[after] == pytest.approx(BAND_11_HZ * 0.99, rel=1e-6)


def test_reference_modulation(tmp_path, model):
    start = {"band": 11, "vint": 0.314, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    modulation = {"amplitude_s": 30e-12, "frequency_hz": 20e6}
    result = model_run.run(tmp_path, open_loop(), case(0.45e-6, manual=start, modulation=modulation), vvp=model)
    rows = manual_rows(result)[5:30]
    time = result.time_s[rows]
    # REF_D moves with the reference, so FB minus REF_D loses the modulation on top of the steady slip
    nominal = np.round((time - 60e-12) / 4e-9) * 4e-9
    expected = -30e-12 * np.sin(2 * np.pi * 20e6 * nominal)
    slip = result.error_s[rows] - expected
    assert np.diff(slip) == pytest.approx(np.full(rows.size - 1, 16 / BAND_11_HZ - 4e-9), rel=1e-5, abs=2e-15)


def test_phase_step_settles(tmp_path, model):
    # the manual start releases the loop at an arbitrary phase, so the step comes after it has settled
    result = model_run.run(tmp_path, PARAMS, case(2.6e-6, manual=LOCKED_START, phase_step_s=50e-12,
                                                   phase_step_time_s=1.6e-6), vvp=model)
    before = result.error_s[(result.time_s > 1.5e-6) & (result.time_s < 1.6e-6)]
    after = result.error_s[result.time_s > 1.6e-6]
    # leakage of -2 nA against 10 uA pulses leaves FB 0.8 ps early
    assert before == pytest.approx(np.full(before.size, -0.8e-12), rel=0.05, abs=1e-14)
    assert after[0] == pytest.approx(-50.8e-12, rel=0.02, abs=1e-12)
    assert np.min(after) > -52e-12
    assert after[-20:] == pytest.approx(np.full(20, -0.8e-12), rel=0.1, abs=1e-14)


@pytest.mark.parametrize("arm", [True, False])
def test_reference_stop_and_watchdog(tmp_path, model, arm):
    # ARM rises once the manual start has settled, because the first large phase error would trip the watchdog
    start = dict(LOCKED_START, arm_time_s=1.4e-6) if arm else LOCKED_START
    stop = {"start_s": 1.6011e-6, "length_s": 0.2e-6}
    result = model_run.run(tmp_path, PARAMS, case(1.9e-6, manual=start, reference_stop=stop), vvp=model)
    assert result.event_times("reference_stopped", 1) == [pytest.approx(1.602e-6, rel=1e-9, abs=1e-15)]
    assert result.event_times("reference_stopped", 0) == [pytest.approx(1.802e-6, rel=1e-9, abs=1e-15)]
    before = np.nonzero(result.time_s < 1.6e-6)[0][-1]
    after = np.nonzero(result.time_s > 1.8e-6)[0][0]
    # REF stops high at its fall of 1.602 us and resumes with the fall at 1.802 us
    assert result.time_s[after] - result.time_s[before] == pytest.approx(208e-9, rel=1e-3, abs=1e-10)
    step = result.vint_v[after] - result.vint_v[before]
    if arm:
        # DN from the first lone FB edge lasts the 0.5 ns watchdog time: 10 uA for 0.5 ns on 10 pF,
        # less 2 nA of leakage over the gap
        assert step == pytest.approx(0.5e-3 - 2e-9 * 208e-9 / 10e-12, rel=0.03)
    else:
        # without ARM the pump runs VINT up at 1 mV/ns until REF_D returns, 200 ns after the first lone FB edge
        assert step == pytest.approx(0.2, rel=0.03)


def test_output_periods_over_a_stop(tmp_path):
    model = rtl_run.build_model(tmp_path / "build")
    start = {"band": 11, "vint": 0.314, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    stop = {"start_s": 0.2011e-6, "length_s": 0.1e-6}
    result = model_run.run(tmp_path / "run", open_loop(), case(0.4e-6, manual=start, reference_stop=stop), vvp=model)
    starts, shortest, longest = result.output_periods
    # one slot a reference period from the stop, each holding periods of the free-running 3.96 GHz, until the
    # run ends unlocked
    starts, shortest, longest = starts[:25], shortest[:25], longest[:25]
    assert result.output_periods[0].size == 49
    assert starts * 1e9 == pytest.approx(201.1 + 4 * np.arange(25), abs=1e-6)
    assert shortest * 1e12 == pytest.approx(np.full(25, 1e12 / BAND_11_HZ), abs=0.01)
    assert longest * 1e12 == pytest.approx(np.full(25, 1e12 / BAND_11_HZ), abs=0.01)


def test_no_output_periods_without_a_stop(tmp_path, model):
    start = {"band": 11, "vint": 0.314, "vprop": 0.35, "trim": 8, "bal": 8, "g": 2048}
    result = model_run.run(tmp_path, open_loop(), case(0.1e-6, manual=start), vvp=model)
    assert all(column.size == 0 for column in result.output_periods)


def test_output_period_lines_read():
    text = ("event locked 1 1.0e-06\noutput_periods 2.0e-06 2.49e-10 2.51e-10\n"
            "output_periods 2.004e-06 2.5e-10 2.5e-10\n")
    starts, shortest, longest = model_run.read_periods(text)
    assert starts * 1e6 == pytest.approx([2.0, 2.004], abs=1e-9)
    assert shortest * 1e12 == pytest.approx([249, 250], abs=1e-6)
    assert longest * 1e12 == pytest.approx([251, 250], abs=1e-6)


@pytest.mark.parametrize("line", ["output_periods 2.0e-06 2.49e-10", "output_periods 2.0e-06 2.49e-10 nan",
                                  "output_periods 2.0e-06 2.49e-10 2.5e-10 1", "output_periods 2.0e-06 x 2.5e-10"])
def test_garbled_output_period_line_raises(line):
    with pytest.raises(ModelError, match="output period"):
        model_run.read_periods(f"event locked 1 1.0e-06\n{line}\n")


@pytest.mark.parametrize("given", [True, False])
def test_relative_folder(tmp_path, model, monkeypatch, given):
    monkeypatch.chdir(tmp_path)
    folder = Path("runs") / "step"
    if given:
        vvp = Path(os.path.relpath(model, tmp_path))
    else:
        folder.mkdir(parents=True)
        shutil.copy(model, folder / "pll_model.vvp")
        vvp = None
    result = model_run.run(folder, PARAMS, case(0.2e-6, manual=LOCKED_START), vvp=vvp)
    assert result.time_s.size > 20
    assert (tmp_path / "runs" / "step" / "model_trace.txt").is_file()
    assert result.end_s * 1e6 == pytest.approx(0.2, abs=1e-6)


def test_runt_flagged(tmp_path, model):
    params = copy.deepcopy(PARAMS)
    # code 64 rises 1.98 ns after REF and the edge falls 5 ps after REF falls, which leaves 25 ps high
    params["dtc"]["delay_s"][0] = 5e-12
    params["dtc"]["delay_s"][64] = 1.98e-9
    result = model_run.run(tmp_path, params, case(0.2e-6, manual=LOCKED_START, expect_assertions=True),
                           vvp=model)
    assert result.assertions > 10
    assert all("REF_D high pulse 2.5000e-11" in line for line in result.assertion_lines)
    with pytest.raises(ModelError, match="assertion"):
        model_run.run(tmp_path, params, case(0.1e-6, manual=LOCKED_START), vvp=model)


def test_ratio_out_of_range_flagged(tmp_path):
    vvp = model_run.build_standin(tmp_path, nint=16, frac=0, gain=2048, band=11, ratio_shift=5)
    result = model_run.run(tmp_path, PARAMS, case(0.1e-6, manual=LOCKED_START, expect_assertions=True), vvp=vvp)
    assert result.assertions > 5
    assert all("divider ratio 21 out of range" in line for line in result.assertion_lines)


def test_ring_stopping_raises(tmp_path, model):
    params = copy.deepcopy(PARAMS)
    # at -100 /V the first proportional pulse of a few tens of mV takes the ring frequency below zero
    params["ring"]["kappa_p_per_v"] = [-100.0] * 16
    with pytest.raises(ModelError, match="ring frequency"):
        model_run.run(tmp_path, params, case(0.3e-6, manual=LOCKED_START), vvp=model)


def test_missing_parameter_raises(tmp_path, model):
    params = copy.deepcopy(PARAMS)
    del params["pfd"]["watchdog_s"]
    with pytest.raises(ModelError, match="pfd.watchdog_s"):
        model_run.run(tmp_path, params, case(0.1e-6, manual=LOCKED_START), vvp=model)
    params = copy.deepcopy(PARAMS)
    del params["pfd"]["prop_limit_s"]
    with pytest.raises(ModelError, match="pfd.prop_limit_s"):
        model_run.run(tmp_path, params, case(0.1e-6, manual=LOCKED_START), vvp=model)
    params = copy.deepcopy(PARAMS)
    params["pfd"]["prop_limit_s"] = 0.0
    with pytest.raises(ModelError, match="pfd.prop_limit_s"):
        model_run.run(tmp_path, params, case(0.1e-6, manual=LOCKED_START), vvp=model)
    params = copy.deepcopy(PARAMS)
    params["dtc"]["delay_s"] = params["dtc"]["delay_s"][:127]
    with pytest.raises(ModelError, match="dtc.delay_s"):
        model_run.run(tmp_path, params, case(0.1e-6, manual=LOCKED_START), vvp=model)


def test_parameter_file_short_of_a_key_fails_the_run(tmp_path, model, monkeypatch):
    original = model_run.flatten

    def without_offset(params):
        flat = original(params)
        del flat["pfd.sampler_offset_s"]
        return flat

    monkeypatch.setattr(model_run, "flatten", without_offset)
    with pytest.raises(ModelError):
        model_run.run(tmp_path, PARAMS, case(0.1e-6, manual=LOCKED_START), vvp=model)


@pytest.mark.parametrize("name", ["model_trace_garbled.txt", "model_trace_nan.txt", "model_trace_short_row.txt",
                                  "model_trace_no_header.txt", "model_trace_time_back.txt", "model_trace_missing.txt"])
def test_bad_trace_raises(name):
    with pytest.raises(ModelError):
        model_run.read_trace(CASES / name)


def test_good_trace_reads():
    trace = model_run.read_trace(CASES / "model_trace_good.txt")
    assert trace["error_s"] == pytest.approx([-1.2e-12, 3.4e-12], rel=1e-9, abs=1e-18)
    assert list(trace["flags"]["locked"]) == [0, 1]
    assert list(trace["band"]) == [11, 11]


def test_log_ending_early_raises():
    text = "event locked 1 1.0e-06\ndone 1.5e-06 assertions 0\n"
    with pytest.raises(ModelError, match="before"):
        model_run.read_log(text, 2e-6)
    with pytest.raises(ModelError, match="done"):
        model_run.read_log("event locked 1 1.0e-06\n", 2e-6)
    with pytest.raises(ModelError, match="counted"):
        model_run.read_log("assertion FB high pulse\ndone 2e-06 assertions 0\n", 2e-6)
    events, lines, end = model_run.read_log(text.replace("1.5e-06", "2e-06"), 2e-6)
    assert events == [("locked", 1, 1e-6)] and lines == [] and end == pytest.approx(2e-6, rel=1e-12, abs=1e-18)


def test_timed_write_refused_once(tmp_path, model):
    result = model_run.run(tmp_path, PARAMS, case(0.6e-6, manual=LOCKED_START, expect_refused=True,
                                                  writes=[[1, 19, 0.4e-6]]), vvp=model)
    writes = [time for name, level, time in result.events if name == "write" and level == 65536 + 19]
    assert len(writes) == 1 and writes[0] >= 0.4e-6
    assert result.event_times("reg_refused", 1)[0] > writes[0]


@pytest.mark.parametrize("write", [[1, 19], [16, 0, 1e-6], [1, 1 << 16, 1e-6]])
def test_bad_write_raises(tmp_path, write):
    with pytest.raises(ModelError):
        model_run.register_writes(case(1e-6, writes=[write]))


def traced(errors, period=4e-9):
    return types.SimpleNamespace(time_s=period * np.arange(len(errors)), error_s=np.asarray(errors, dtype=float))


def test_lock_state_takes_static_error_and_drift():
    cycles = np.arange(200)
    # sawtooth of the modulator's 20-cycle pattern on 2 ps, walking 5 fs a cycle, and a jump after 160 rows
    errors = 2e-12 + 1.5e-12 * ((cycles % 20) / 10 - 1) + 5e-15 * (cycles - 120)
    errors[160:] += 30e-12
    static, drift = model_run.lock_state(4e-9 * cycles, errors, 160 * 4e-9, 80)
    assert drift * 1e15 == pytest.approx(5, abs=1e-6)
    assert static * 1e12 == pytest.approx(2 - 0.075 - 0.0025, abs=1e-6)
    _, falling = model_run.lock_state(4e-9 * cycles, -errors, 160 * 4e-9, 80)
    assert falling * 1e15 == pytest.approx(-5, abs=1e-6)


@pytest.mark.parametrize("cycles, before, value", [(79, 160, 0.0), (80, 60, 0.0), (80, 160, np.nan)])
def test_lock_state_refuses_bad_input(cycles, before, value):
    errors = np.zeros(200)
    errors[150] = value
    with pytest.raises(ModelError):
        model_run.lock_state(4e-9 * np.arange(200), errors, before * 4e-9, cycles)


def test_step_response_is_the_difference_of_the_runs():
    pattern = 1e-12 * np.sin(np.arange(60))
    response = 50e-12 * 0.8 ** np.arange(40)
    stepped = traced(np.r_[pattern[:20], pattern[20:] + response])
    found = model_run.step_response(stepped, traced(pattern), 20 * 4e-9, 40)
    assert found * 1e12 == pytest.approx(response * 1e12, abs=1e-9)


@pytest.mark.parametrize("unstepped", [np.r_[np.zeros(19), 1e-14, np.zeros(40)], np.zeros(59), np.zeros(50)])
def test_step_response_refuses_runs_that_differ(unstepped):
    stepped = traced(np.r_[np.zeros(20), np.ones(40) * 1e-12])
    with pytest.raises(ModelError):
        model_run.step_response(stepped, traced(unstepped), 20 * 4e-9, 40)


def test_step_response_drops_the_rounding_pattern(tmp_path, model):
    runs = [model_run.run(tmp_path, PARAMS, case(1.8e-6, channel={"nint": 16, "frac": 3277}, manual=LOCKED_START,
                                                 phase_step_s=step, phase_step_time_s=1.6e-6, trace_start_s=1.2e-6),
                          vvp=model) for step in (-50e-12, 0.0)]
    static, drift = model_run.lock_state(runs[0].time_s, runs[0].error_s, 1.6e-6, 80)
    # leakage of -2 nA against 10 uA pulses leaves FB 0.8 ps early
    assert static * 1e12 == pytest.approx(-0.8, abs=0.1)
    assert abs(drift) < 1e-15
    response = model_run.step_response(runs[0], runs[1], 1.6e-6, 40)
    assert response[0] * 1e12 == pytest.approx(50, abs=0.01)
    filter_time = PARAMS["pump_prop"]["rp_ohm"] * PARAMS["pump_prop"]["cp_f"]
    clean = step_fit.fit(static + response, 4e-9, 0.0, filter_time=filter_time)
    raw = step_fit.fit(runs[0].error_s[runs[0].time_s >= 1.6e-6][:40], 4e-9, 0.0, filter_time=filter_time)
    assert clean["residual_rms"] * 1e12 < 0.1 < 0.5 < raw["residual_rms"] * 1e12
    assert clean["offset"] * 1e12 == pytest.approx(-0.8, abs=0.1)


# proportional pump's charge against pulse width

def pulse_table(scale, code=8, widths=(-50e-12, -20e-12, -5e-12, 0.0, 5e-12, 20e-12, 50e-12)):
    """A charge table that is scale times what the code's currents deliver with the PFD's reset delay."""
    pump, reset = PARAMS["pump_prop"], PARAMS["pfd"]["reset_delay_s"]
    charges = [scale * (pump["up_a"][code] * (reset + max(width, 0.0)) - pump["down_a"][code] * (reset + max(-width, 0.0)))
               for width in widths]
    return {"pulse_width_s": list(widths), "pulse_charge_c": charges, "pulse_trim": code}


def stepped_fit(tmp_path, model, params):
    runs = [model_run.run(tmp_path, params, case(1.8e-6, channel={"nint": 16, "frac": 3277}, manual=LOCKED_START,
                                                 phase_step_s=step, phase_step_time_s=1.6e-6, trace_start_s=1.2e-6),
                          vvp=model) for step in (-30e-12, 0.0)]
    static, _ = model_run.lock_state(runs[0].time_s, runs[0].error_s, 1.6e-6, 80)
    response = model_run.step_response(runs[0], runs[1], 1.6e-6, 40)
    filter_time = params["pump_prop"]["rp_ohm"] * params["pump_prop"]["cp_f"]
    return step_fit.fit(static + response, 4e-9, 0.0, filter_time=filter_time, offset=static)


def test_pulse_table_sets_the_proportional_charge(tmp_path, model):
    plain = stepped_fit(tmp_path, model, PARAMS)
    same = copy.deepcopy(PARAMS)
    same["pump_prop"].update(pulse_table(1.0))
    assert stepped_fit(tmp_path, model, same)["k"] == pytest.approx(plain["k"], rel=1e-4)
    # at another code the table scales with the code's currents
    other = copy.deepcopy(PARAMS)
    other["pump_prop"].update(pulse_table(1.0, code=4))
    assert stepped_fit(tmp_path, model, other)["k"] == pytest.approx(plain["k"], rel=1e-4)
    lower = copy.deepcopy(PARAMS)
    lower["pump_prop"].update(pulse_table(0.8))
    assert stepped_fit(tmp_path, model, lower)["k"] == pytest.approx(0.8 * plain["k"], rel=0.01)


@pytest.mark.parametrize("change", [
    {"pulse_trim": None},
    {"pulse_width_s": [5e-12, 0.0, -5e-12]},
    {"pulse_charge_c": [0.0]},
    {"pulse_trim": 16},
    {"pulse_charge_c": [0.0, float("nan"), 0.0, 0.0, 0.0, 0.0, 0.0]},
])
def test_garbled_pulse_table_refused(tmp_path, change):
    params = copy.deepcopy(PARAMS)
    params["pump_prop"].update(pulse_table(1.0))
    params["pump_prop"].update(change)
    if change.get("pulse_trim", 0) is None:
        del params["pump_prop"]["pulse_trim"]
    if "pulse_width_s" in change:
        params["pump_prop"]["pulse_charge_c"] = [0.0] * 3
    with pytest.raises(ModelError):
        model_run.flatten(params)
