import json
from pathlib import Path

import numpy as np
import pytest

from pllsim import fit
from pllsim import logic_cases as cases
from pllsim.logic_cases import CaseError
from pllsim.model_run import FLAGS, Result

PARAMS = json.loads((Path(__file__).parent / "cases" / "model_typical.json").read_text())
PERIOD = cases.REFERENCE_PERIOD
CHANNEL_HZ = 4.0125e9
# REF_D trails the reference grid by the DTC delay
DTC_DELAY = 0.3e-9


def synthetic(segments, frequency_hz=CHANNEL_HZ, gain=2061, band=11, events=(), gap=None):
    """A result built from (state, cycles, locked) segments, optionally with the reference stopped for gap =
    (after cycle, length in s), and the output frequency given as a number or one value a cycle."""
    states, locked = [], []
    for state, count, lock in segments:
        states += [state] * count
        locked += [lock] * count
    size = len(states)
    times = np.arange(size) * PERIOD + DTC_DELAY + 1e-6
    if gap:
        times[gap[0]:] += gap[1]
    flags = {name: np.zeros(size, dtype=int) for name in FLAGS}
    flags["locked"] = np.array(locked, dtype=int)
    flags["cal_done"] = (np.array(states) == cases.LOCKED).astype(int)
    return Result(time_s=times, error_s=np.full(size, 1e-12), frequency_hz=np.broadcast_to(frequency_hz, size).copy(),
                  vint_v=np.full(size, 0.31), vprop_v=np.full(size, 0.35), gain=np.full(size, gain),
                  bal=np.full(size, 8), trim=np.full(size, 8), band=np.full(size, band), state=np.array(states),
                  flags=flags, events=list(events), assertions=0, assertion_lines=[],
                  end_s=times[-1] + PERIOD if size else 0.0)


def cold_start(locked=True, **extra):
    last = cases.LOCKED if locked else cases.LOCKING
    return synthetic([(cases.IDLE, 10, 0), (cases.BAND_COUNT, 50, 0), (cases.LOCKING, 20, 0),
                      (cases.CALIBRATE, 100, 1), (last, 200, int(locked))], **extra)


# channel and gain arithmetic

def test_channel_registers():
    assert cases.channel_registers(4.0125e9) == {"nint": 16, "frac": 3277}
    assert cases.channel_registers(3.003125e9) == {"nint": 12, "frac": 819}
    assert cases.channel_hz({"nint": 16, "frac": 3277}) == pytest.approx(4.0125e9, rel=2e-6)


def test_reset_channel_from_rtl(tmp_path):
    assert cases.reset_channel() == {"nint": 16, "frac": 3277}
    bare = tmp_path / "pll_logic.sv"
    bare.write_text("module pll_logic #(parameter int RESET_NINT = 16) ();\nendmodule\n")
    with pytest.raises(CaseError):
        cases.reset_channel(bare)


def test_ideal_gain_of_a_linear_table():
    params = {"dtc": {"delay_s": [60e-12 + 4e-12 * code for code in range(128)]}}
    # 250 ps at 4 ps a code is 62.5 codes, 2000 in 1/32 code
    assert cases.ideal_gain(params, 4e9) == pytest.approx(2000, rel=1e-9)


def test_start_takes_the_design_g_init():
    # 32 / (4.0125 GHz * 3.87 ps) = 2060.8, whatever the table's own LSB
    assert cases._start(PARAMS, 4.0125e9)["g_init"] == 2061
    longer = {"dtc": {"delay_s": [60e-12 + 5.5e-12 * code for code in range(128)]}}
    assert cases._start(longer, 4.0125e9)["g_init"] == 2061
    assert cases._start(PARAMS, 3.003125e9)["g_init"] == fit.initial_gain(3.003125e9) == 2753


def test_ideal_gain_follows_the_slope_in_use():
    # a table that steepens past code 70 must not move the gain at 4 GHz, which uses codes 0 to 63
    delays = [60e-12 + 4e-12 * code + (8e-12 * (code - 70) if code > 70 else 0) for code in range(128)]
    assert cases.ideal_gain({"dtc": {"delay_s": delays}}, 4e9) == pytest.approx(2000, rel=1e-9)


def test_ideal_gain_garbled_table_raises():
    with pytest.raises(CaseError):
        cases.ideal_gain({"dtc": {"delay_s": [60e-12, float("nan"), 70e-12]}}, 4e9)
    with pytest.raises(CaseError):
        cases.ideal_gain({"dtc": {"delay_s": [70e-12, 60e-12]}}, 4e9)


def test_average_frequency_over_uneven_cycles():
    result = cold_start()
    columns = cases._columns(result)
    columns["time_s"] = columns["time_s"] + np.tile([0.0, 0.2e-9], columns["time_s"].size // 2)
    steps = np.diff(columns["time_s"], prepend=columns["time_s"][0] - PERIOD)
    columns["frequency_hz"] = CHANNEL_HZ * (1 + 0.01 * np.sign(np.sin(np.arange(steps.size))))
    rows = np.arange(10, 300)
    expected = np.sum(columns["frequency_hz"][rows] * steps[rows]) / np.sum(steps[rows])
    assert cases.average_frequency(columns, rows) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(CaseError):
        cases.average_frequency(columns, np.arange(0, 10))


# cold start

def test_locked_start_passes():
    assert cases.check_cold_start(cold_start(), CHANNEL_HZ, ideal=2061) == []


def test_start_that_never_locks_fails():
    misses = cases.check_cold_start(cold_start(locked=False), CHANNEL_HZ, ideal=2061)
    assert any("not locked" in miss for miss in misses)
    assert any("calibration not done" in miss for miss in misses)


def test_start_off_channel_fails():
    misses = cases.check_cold_start(cold_start(frequency_hz=CHANNEL_HZ * (1 + 3e-5)), CHANNEL_HZ, ideal=2061)
    assert any("channel" in miss for miss in misses)


@pytest.mark.parametrize("gain, passes", [(2061, True), (2100, True), (2200, False), (1030, False), (4122, False)])
def test_start_gain_against_ideal(gain, passes):
    misses = cases.check_cold_start(cold_start(gain=gain), CHANNEL_HZ, ideal=2061)
    assert (misses == []) == passes, misses


def test_start_without_calibration_fails():
    result = synthetic([(cases.IDLE, 10, 0), (cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)])
    assert any("never calibrated" in miss for miss in cases.check_cold_start(result, CHANNEL_HZ, ideal=2061))


def test_start_with_a_saturated_gain_fails():
    result = cold_start()
    result.flags["gain_saturated"][-5:] = 1
    assert any("gain_saturated" in miss for miss in cases.check_cold_start(result, CHANNEL_HZ, ideal=2061))


# integer channel

def test_integer_lock_with_constant_sign_passes():
    result = synthetic([(cases.IDLE, 10, 0), (cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)],
                       frequency_hz=4e9, gain=2067)
    # g leaves reset at RESET_GAIN and takes G_INIT in idle
    result.gain[:10] = 2071
    assert cases.check_integer(result, 4e9, g_init=2067, sampler_offset_s=2e-12) == []


def test_integer_relock_tail_is_not_judged():
    result = synthetic([(cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)], frequency_hz=4e9, gain=2067)
    result.error_s[20:40] = np.linspace(5e-12, 2.5e-12, 20)
    assert cases.check_integer(result, 4e9, g_init=2067, sampler_offset_s=2e-12) == []


def test_integer_toggling_sign_fails():
    result = synthetic([(cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)], frequency_hz=4e9, gain=2067)
    result.error_s[-100::2] = 3e-12
    misses = cases.check_integer(result, 4e9, g_init=2067, sampler_offset_s=2e-12)
    assert any("SIGN toggled" in miss for miss in misses)


def test_integer_gain_moved_fails():
    result = synthetic([(cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)], frequency_hz=4e9, gain=2067)
    result.gain[-50:] = 2071
    assert any("g moved" in miss for miss in cases.check_integer(result, 4e9, g_init=2067, sampler_offset_s=2e-12))


# calibration out of reach

def failed_calibration(locked=True, failed=1, done=False, name="cal_failed"):
    result = cold_start(locked=locked, gain=4095, events=[(name, 0, 0.0), (name, failed, 20e-6)])
    result.flags["cal_done"][:] = int(done)
    return result


def test_failed_calibration_flagged_and_locked_passes():
    assert cases.check_calibration_fails(failed_calibration(), CHANNEL_HZ) == []
    assert cases.check_calibration_fails(failed_calibration(name="trim_rail"), CHANNEL_HZ, failure="trim_rail") == []


def test_failed_calibration_without_the_bit_fails():
    misses = cases.check_calibration_fails(failed_calibration(failed=0), CHANNEL_HZ)
    assert any("cal_failed not set" in miss for miss in misses)
    with pytest.raises(CaseError):
        cases.check_calibration_fails(failed_calibration(name="trim_rail"), CHANNEL_HZ)


def test_failed_calibration_that_reads_as_done_fails():
    misses = cases.check_calibration_fails(failed_calibration(done=True), CHANNEL_HZ)
    assert any("cal_done set" in miss for miss in misses)


def test_failed_calibration_that_loses_lock_fails():
    result = failed_calibration(locked=False)
    assert any("not locked" in miss for miss in cases.check_calibration_fails(result, CHANNEL_HZ))


# reference stop

STOP_AFTER = 200
STOP_LENGTH = 10e-6


def period_lines(start, length, frequency_hz=CHANNEL_HZ, moved=(), gate=1):
    """One output_periods line and one output_gate line a reference period of the gap, with (slot, relative
    move) pairs applied."""
    slots = int(round(length / PERIOD))
    shortest = np.full(slots, 1 / frequency_hz)
    longest = shortest.copy()
    for slot, move in moved:
        if move > 0:
            shortest[slot] = 1 / (frequency_hz * (1 + move))
        else:
            longest[slot] = 1 / (frequency_hz * (1 + move))
    return "\n".join(f"output_periods {start + k * PERIOD:.9e} {shortest[k]:.6e} {longest[k]:.6e}\n"
                     f"output_gate {start + k * PERIOD:.9e} {gate}" for k in range(slots))


ARMED = [("out_enable", 1, 0.0), ("arm", 1, 0.0), ("hold", 0, 0.0), ("prop_enable", 1, 0.0)]


def stopped(lost_periods, held_frequency_hz=CHANNEL_HZ, band_search=False, after_band=11, state=cases.LOCKED,
            moved=()):
    before = [(cases.IDLE, 10, 0), (cases.LOCKING, 20, 0), (state, STOP_AFTER - 30, int(state in cases.CLOSED_LOOP))]
    after = [(cases.HOLD, 40, 0), (cases.LOCKING, 20, 0), (cases.LOCKED, 200, 1)]
    if band_search:
        after.insert(1, (cases.BAND_COUNT, 30, 0))
    result = synthetic(before + after, gap=(STOP_AFTER, STOP_LENGTH))
    start = result.time_s[STOP_AFTER - 1] - DTC_DELAY + PERIOD / 2
    result.frequency_hz[STOP_AFTER] = held_frequency_hz
    result.band[STOP_AFTER + 60:] = after_band
    lost = start + lost_periods * PERIOD
    returned = result.time_s[STOP_AFTER + 35]
    result.events += [("ref_lost", 1, lost), ("locked", 0, lost), ("ref_lost", 0, returned),
                      ("locked", 1, result.time_s[STOP_AFTER + 60])] + ARMED
    result.flags["ref_lost"][STOP_AFTER:STOP_AFTER + 35] = 1
    gate = int(state == cases.LOCKED)
    result.log = ("event ref_lost 1 0\n" + period_lines(start, STOP_LENGTH, held_frequency_hz, moved, gate)
                  + "\ndone\n")
    return result, start


def check_stop(result, start, state=cases.LOCKED, **extra):
    return cases.check_reference_stop(result, state, start, STOP_LENGTH, CHANNEL_HZ, band=11, **extra)


def test_stop_flagged_in_time_passes():
    result, start = stopped(lost_periods=6.5)
    assert check_stop(result, start) == []


def test_stop_flagged_late_fails():
    result, start = stopped(lost_periods=9)
    assert any("reference periods after the stop" in miss for miss in check_stop(result, start))


def test_stop_never_flagged_fails():
    result, start = stopped(lost_periods=6.5)
    result.events = [event for event in result.events if event[0] != "ref_lost"]
    assert any("not flagged" in miss for miss in check_stop(result, start))


@pytest.mark.parametrize("drift", [-0.03, 0.03])
def test_stop_output_drifting_fails(drift):
    result, start = stopped(lost_periods=6.5, held_frequency_hz=CHANNEL_HZ * (1 + drift))
    assert any("while held" in miss for miss in check_stop(result, start))


@pytest.mark.parametrize("move, passes", [(-0.025, False), (0.025, False), (-0.015, True), (0.015, True)])
def test_stop_hold_judged_on_the_worst_single_period(move, passes):
    # one reference period of the gap holds a period off, while the mean over the gap stays on the channel
    result, start = stopped(lost_periods=6.5, moved=[(1200, move)])
    misses = check_stop(result, start)
    assert (misses == []) == passes, misses
    if not passes:
        assert any(f"{100 * move:+.2f} %" in miss for miss in misses), misses


def test_worst_hold_picks_the_larger_move_in_either_order():
    start = np.array([0.0, 4e-9])
    slow_first = (start, np.array([1 / 4.04e9, 1 / 4.0e9]), np.array([1 / 3.9e9, 1 / 4.0e9]))
    fast_first = (start, np.array([1 / 4.0e9, 1 / 4.12e9]), np.array([1 / 4.0e9, 1 / 3.98e9]))
    assert cases.worst_hold(slow_first, 4e9) == pytest.approx(-0.025, rel=1e-9)
    assert cases.worst_hold(fast_first, 4e9) == pytest.approx(0.03, rel=1e-9)
    assert cases.worst_hold(slow_first, 4e9, after_s=2e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("lines", ["", "output_periods 1e-6 2.5e-10", "output_periods 1e-6 2.5e-10 nan",
                                   "output_periods 1e-6 2.6e-10 2.5e-10",
                                   "output_periods 2e-6 2.5e-10 2.5e-10\noutput_periods 1e-6 2.5e-10 2.5e-10"])
def test_garbled_period_lines_raise(lines):
    result, start = stopped(lost_periods=6.5)
    result.log = lines
    with pytest.raises(CaseError):
        check_stop(result, start)


@pytest.mark.parametrize("state", [cases.BAND_COUNT, cases.GAIN_COUNT, cases.GAIN_TRIM, cases.LOCKING])
def test_stop_flagged_late_fails_in_every_state(state):
    result, start = stopped(lost_periods=9, state=state)
    assert any("9.0 reference periods after the stop" in miss for miss in check_stop(result, start, state=state))
    result, start = stopped(lost_periods=7.5, state=state)
    assert check_stop(result, start, state=state) == []


def test_stop_in_a_band_count_holds_the_trial_band():
    result, start = stopped(lost_periods=6.5, state=cases.BAND_COUNT)
    result.frequency_hz[:STOP_AFTER] = CHANNEL_HZ * 0.9
    # the last cycle's frequency is the one held, not the channel
    result.log = period_lines(start, STOP_LENGTH, CHANNEL_HZ * 0.9, gate=0)
    assert check_stop(result, start, state=cases.BAND_COUNT) == []
    result.log = period_lines(start, STOP_LENGTH, CHANNEL_HZ, gate=0)
    assert any("while held" in miss for miss in check_stop(result, start, state=cases.BAND_COUNT))


@pytest.mark.parametrize("state", [cases.GAIN_COUNT, cases.GAIN_TRIM])
def test_stop_in_a_gain_count_is_held_once_released(state):
    # the forced proportional pump may move the output until 6 periods after the flag at 6.5, not later
    result, start = stopped(lost_periods=6.5, state=state, moved=[(2, -0.19), (11, 0.078)])
    assert check_stop(result, start, state=state) == []
    result, start = stopped(lost_periods=6.5, state=state, moved=[(14, 0.078)])
    assert any("+7.80 %" in miss for miss in check_stop(result, start, state=state))
    result, start = stopped(lost_periods=6.5, state=state, moved=[(2400, -0.021)])
    assert any("-2.10 %" in miss for miss in check_stop(result, start, state=state))


def test_stop_with_a_new_band_search_fails():
    result, start = stopped(lost_periods=6.5, band_search=True, after_band=12)
    misses = check_stop(result, start)
    assert any("new band search" in miss for miss in misses)
    assert any("settled in band 12" in miss for miss in misses)


def test_stop_in_the_wrong_state_fails():
    result, start = stopped(lost_periods=6.5)
    assert any("stopped in state locked" in miss for miss in check_stop(result, start, state=cases.CALIBRATE))


@pytest.mark.parametrize("step, passes", [(cases.GAIN_DRIFT_LIMIT, True), (cases.GAIN_DRIFT_LIMIT + 1, False)])
def test_stop_gain_frozen(step, passes):
    result, start = stopped(lost_periods=6.5)
    result.gain[STOP_AFTER:] += step
    assert (check_stop(result, start) == []) == passes


def test_stop_in_scale_expects_the_scaled_gain():
    result, start = stopped(lost_periods=6.5)
    result.gain[STOP_AFTER:] = 2100
    assert check_stop(result, start, gain=2100) == []
    assert any("g moved" in miss for miss in check_stop(result, start, gain=2061))


def test_stop_result_that_misses_the_stop_raises():
    result = cold_start()
    with pytest.raises(CaseError):
        check_stop(result, result.time_s[-1] + 1e-6)


def test_stop_start_lands_inside_the_state():
    result = cold_start()
    start = cases.stop_start(result, cases.CALIBRATE)
    calibrating = result.time_s[result.state == cases.CALIBRATE]
    assert calibrating[0] < start < calibrating[-1]
    # a REF fall on the grid, after the REF_D rise of its own cycle
    assert (start - PERIOD / 2) / PERIOD == pytest.approx(round((start - PERIOD / 2) / PERIOD), abs=1e-6)
    assert cases.stop_start(result, cases.SCALE) is None


def test_stop_cases_cover_every_state():
    result = cold_start()
    listed = cases.stop_cases(PARAMS, result)
    assert [case.name for case in listed] == [f"stop_in_{cases.STATE_NAMES[s]}" for s in cases.STOPPED_STATES]
    unreached = [case for case in listed if case.settings is None]
    assert [case.name for case in unreached] == ["stop_in_gain_count", "stop_in_gain_trim", "stop_in_scale"]


# supply step

# calibration from an offset G_INIT

def calibrated_at(done_s):
    result = cold_start()
    result.events.append(("cal_done", 1, done_s))
    return result


@pytest.mark.parametrize("done_s, passes", [(39.9e-6, True), (40.1e-6, False)])
def test_calibration_time_against_the_limit(done_s, passes):
    misses = cases.check_calibrated_in_time(calibrated_at(done_s), CHANNEL_HZ, ideal=2061)
    assert (misses == []) == passes, misses


def test_calibration_never_done_fails():
    misses = cases.check_calibrated_in_time(cold_start(), CHANNEL_HZ, ideal=2061)
    assert any("calibration never done" in miss for miss in misses)


@pytest.mark.parametrize("gain", [2061 * 1.06, 2061 * 0.94])
def test_calibration_in_time_to_the_wrong_gain_fails(gain):
    result = calibrated_at(30e-6)
    result.gain[:] = round(gain)
    assert any("g settled" in miss for miss in cases.check_calibrated_in_time(result, CHANNEL_HZ, ideal=2061))


def test_offset_starts():
    listed = {case.name: case for case in cases.cases(PARAMS)}
    nominal = fit.initial_gain(cases.channel_hz({"nint": 16, "frac": 26214}))
    assert nominal == 2017
    for name, gain in (("g_init_plus_15_percent", 2320), ("g_init_minus_15_percent", 1714)):
        settings = listed[name].settings
        assert settings["channel"] == {"nint": 16, "frac": 26214}
        assert settings["g_init"] == gain
        assert settings["duration_s"] > cases.LOCK_LIMIT


# supply step

def with_supply(value):
    params = json.loads(json.dumps(PARAMS))
    if value is not None:
        params["ring"]["supply_per_v"] = value
    return {case.name: case for case in cases.cases(params)}["supply_step"]


def test_supply_step_takes_the_ring_fit():
    for value in (1.7, 3.1):
        case = with_supply(value)
        assert case.settings["supply_step"]["sensitivity_per_v"] == value
        assert case.settings["supply_step"]["step_v"] == cases.SUPPLY_STEP_V


@pytest.mark.parametrize("value", [None, float("nan"), "2.3", -1.5, 0.0, True])
def test_supply_step_without_a_usable_fit_is_a_listed_failure(value):
    case = with_supply(value)
    assert case.settings is None and case.check is None
    assert "supply_per_v" in case.notes[0]


def test_supply_step_relocked_passes():
    result = cold_start()
    step = result.time_s[300]
    result.flags["locked"][302:306] = 0
    assert cases.check_supply_step(result, CHANNEL_HZ, step) == []


def test_supply_step_unlocked_at_the_end_fails():
    result = cold_start(locked=False)
    assert any("not locked" in miss for miss in cases.check_supply_step(result, CHANNEL_HZ, result.time_s[300]))


# register writes

def idle_after(refused_s, address=0, cleared=False, state=cases.IDLE):
    result = synthetic([(cases.IDLE, 10, 0), (state, 300, 0)])
    result.events += [("reg_refused", 1, refused_s), ("refused_address", address, refused_s)]
    if cleared:
        result.events.append(("reg_refused", 0, refused_s + 1e-7))
    else:
        result.flags["reg_refused"][:] = 1
    return result


def test_refused_start_that_stays_idle_passes():
    assert cases.check_refused_start(idle_after(1.01e-6)) == []


@pytest.mark.parametrize("address, cleared, state, expected", [(1, False, cases.IDLE, "refused address 1"),
                                                                (0, True, cases.IDLE, "cleared by itself"),
                                                                (0, False, cases.BAND_COUNT, "left idle")])
def test_refused_start_misses(address, cleared, state, expected):
    misses = cases.check_refused_start(idle_after(1.01e-6, address, cleared, state))
    assert any(expected in miss for miss in misses), misses


def test_start_never_refused_fails():
    assert cases.check_refused_start(cold_start()) == ["the start was not refused"]


def test_channel_pair_locked_without_refusal_passes():
    assert cases.check_channel_pair(cold_start(), CHANNEL_HZ) == []
    refused = cold_start(events=[("reg_refused", 1, 1.1e-6)])
    assert any("refused" in miss for miss in cases.check_channel_pair(refused, CHANNEL_HZ))
    assert any("channel" in miss for miss in cases.check_channel_pair(cold_start(frequency_hz=4e9), CHANNEL_HZ))


def kept(addresses, cleared_s):
    result = cold_start()
    write = result.time_s[300]
    result.events += [("reg_refused", 1, write + PERIOD), ("reg_refused", 0, cleared_s)]
    result.events += [("refused_address", address, write + PERIOD * (1 + k)) for k, address in enumerate(addresses)]
    return result, write


def test_refused_flag_and_address_kept_until_cleared_passes():
    result, write = kept([6], 0)
    clear = write + 3e-7
    result.events[-2] = ("reg_refused", 0, clear + PERIOD)
    assert cases.check_refused_kept(result, CHANNEL_HZ, write, 6, clear) == []


def test_refused_address_overwritten_or_flag_cleared_early_fails():
    result, write = kept([6, 4], 0)
    clear = write + 3e-7
    result.events[-3] = ("reg_refused", 0, clear + PERIOD)
    assert any("refused addresses [6, 4]" in miss for miss in cases.check_refused_kept(result, CHANNEL_HZ, write, 6, clear))
    result, write = kept([6], write_early := 0)
    result.events[-2] = ("reg_refused", 0, write + 2 * PERIOD)
    assert any("before STATUS" in miss for miss in cases.check_refused_kept(result, CHANNEL_HZ, write, 6, write + 3e-7))


def test_field_refused_while_running_keeps_the_calibration():
    result = cold_start(events=[("reg_refused", 1, 15e-6), ("refused_address", 4, 15e-6)])
    assert cases.check_refused_while_running(result, CHANNEL_HZ, 2061, 15e-6 - PERIOD, 4) == []
    result = cold_start(events=[("reg_refused", 1, 15e-6), ("refused_address", 6, 15e-6)])
    assert any("not 4" in miss for miss in cases.check_refused_while_running(result, CHANNEL_HZ, 2061, 15e-6, 4))


# relock judgement

def test_worst_outside_known_answer_in_either_order():
    start = np.array([0.0, 4e-9, 8e-9])
    periods = (start, np.array([1 / 4.0e9, 1 / 4.2e9, 1 / 4.0e9]), np.array([1 / 3.5e9, 1 / 4.0e9, 1 / 4.0e9]))
    # 4.2 GHz is 5 % over 4.0 and 3.5 GHz 12.5 % under 4.0, in either slot order
    assert cases.worst_outside(periods, 4e9, 4e9, start) == pytest.approx(-0.125, rel=1e-9)
    assert cases.worst_outside(periods, 4e9, 4e9, start[1:]) == pytest.approx(0.05, rel=1e-9)
    assert cases.worst_outside(periods, 3.5e9, 4.2e9, start) == 0.0
    with pytest.raises(CaseError):
        cases.worst_outside(periods, 4.2e9, 4e9, start)


def test_gate_lines_garbled_or_missing_raise():
    class Log:
        log = "output_gate 1e-6 1\noutput_gate 1.004e-6 0"
    assert cases.gate_open_slots(Log).tolist() == [1e-6]
    for text in ("", "output_gate 1e-6 2", "output_gate 1e-6", "output_gate x 1"):
        Log.log = text
        with pytest.raises(CaseError):
            cases.gate_slots(Log)


def test_unarmed_running_only_with_the_loop_enabled():
    class Run:
        events = ARMED + [("hold", 1, 1.0), ("prop_enable", 0, 1.0), ("arm", 0, 2.0), ("arm", 1, 3.0),
                          ("hold", 0, 4.0), ("prop_enable", 1, 4.0), ("arm", 0, 5.0)]
    assert cases.unarmed_running(Run) == [5.0]
    Run.events = [("locked", 1, 0.0)]
    with pytest.raises(CaseError):
        cases.unarmed_running(Run)


def disturbed(move=0.0, band_search=False, unarmed=False):
    result = synthetic([(cases.IDLE, 10, 0), (cases.LOCKED, 200, 1), (cases.REALIGN, 3, 0), (cases.LOCKING, 40, 0),
                        (cases.LOCKED, 200, 1)] if not band_search else
                       [(cases.IDLE, 10, 0), (cases.LOCKED, 200, 1), (cases.BAND_COUNT, 43, 0),
                        (cases.LOCKED, 200, 1)])
    result.flags["cal_done"][:] = 1
    step = result.time_s[210] - 1e-10
    result.events += ARMED + [("locked", 0, step + 1e-8), ("locked", 1, result.time_s[253])]
    if unarmed:
        result.events.append(("arm", 0, step + 2e-8))
    result.log = period_lines(step, 50 * PERIOD, moved=[(5, move)] if move else ())
    return result, step


def test_disturbance_relocked_armed_passes():
    result, step = disturbed()
    assert cases.check_disturbed(result, CHANNEL_HZ, step, step, (CHANNEL_HZ,)) == []


@pytest.mark.parametrize("kind, expected", [("move", "-17.76 % past 4.012500"), ("band", "band search"), ("unarmed", "unarmed")])
def test_disturbance_misses(kind, expected):
    result, step = disturbed(move=-0.194 if kind == "move" else 0.0, band_search=kind == "band",
                             unarmed=kind == "unarmed")
    misses = cases.check_disturbed(result, CHANNEL_HZ, step, step, (CHANNEL_HZ,))
    assert any(expected in miss for miss in misses), misses


def test_disturbance_band_widens_to_the_stepped_frequency():
    result, step = disturbed(move=-0.06)
    assert cases.check_disturbed(result, CHANNEL_HZ, step, step, (CHANNEL_HZ, CHANNEL_HZ * 0.94)) == []


# garbled results

def garbled(kind):
    result = cold_start()
    if kind == "missing":
        result.gain = None
    elif kind == "nan":
        result.frequency_hz[100] = np.nan
    elif kind == "reversed":
        result.time_s = result.time_s[::-1].copy()
    elif kind == "short":
        result.band = result.band[:-1]
    elif kind == "empty":
        result = synthetic([])
    elif kind == "flag":
        del result.flags["ref_lost"]
    elif kind == "flag value":
        result.flags["locked"] = result.flags["locked"] * 2
    elif kind == "event":
        result.events = [("locked", 1)]
    elif kind == "no events":
        result.events = None
    return result


@pytest.mark.parametrize("kind", ["missing", "nan", "reversed", "short", "empty", "flag", "flag value", "event",
                                  "no events"])
def test_garbled_result_raises(kind):
    result = garbled(kind)
    for check in (lambda: cases.check_cold_start(result, CHANNEL_HZ, ideal=2061),
                  lambda: cases.check_channel_pair(result, CHANNEL_HZ),
                  lambda: cases.check_calibration_fails(result, CHANNEL_HZ)):
        with pytest.raises(CaseError):
            check()


def test_case_list():
    listed = cases.cases(PARAMS)
    names = [case.name for case in listed]
    assert "g_init_plus_15_percent" in names and "g_init_minus_15_percent" in names and "supply_step" in names
    assert names[:5] == ["start_3003.1250_mhz", "start_3012.5000_mhz", "start_4000.6250_mhz", "start_4012.5000_mhz",
                         "start_4487.5000_mhz"]
    assert len(set(names)) == len(names)
    refused = listed[names.index("refused_channel_19")]
    assert refused.settings["channel"] == {"nint": 19, "frac": 3277} and refused.settings["expect_refused"]
    short = listed[names.index("calibration_out_of_reach")]
    adjusted = short.parameters(PARAMS)
    # the shortened table needs a g past the 12-bit register at the channel of record
    assert cases.ideal_gain(adjusted, cases.RECORD_HZ) > cases.GAIN_LIMIT
    assert PARAMS["dtc"] == json.loads((Path(__file__).parent / "cases" / "model_typical.json").read_text())["dtc"]


def test_refused_write_after_lock_passes():
    result = cold_start()
    write = result.time_s[300]
    result.events.append(("reg_refused", 1, write + PERIOD))
    assert cases.check_refused_after_lock(result, CHANNEL_HZ, write) == []


def test_write_after_lock_that_moved_the_band_fails():
    result = cold_start()
    write = result.time_s[300]
    result.events.append(("reg_refused", 1, write + PERIOD))
    result.band[301:] = 12
    assert any("band" in miss for miss in cases.check_refused_after_lock(result, CHANNEL_HZ, write))


def test_write_after_lock_refused_before_it_fails():
    result = cold_start()
    write = result.time_s[300]
    result.events.append(("reg_refused", 1, write - PERIOD))
    assert any("not refused" in miss for miss in cases.check_refused_after_lock(result, CHANNEL_HZ, write))


def test_write_after_the_run_raises():
    result = cold_start()
    with pytest.raises(CaseError):
        cases.check_refused_after_lock(result, CHANNEL_HZ, result.time_s[-1] + PERIOD)
