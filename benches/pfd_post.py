import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import pfd_meas  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402
from pllsim.wrdata import crossings, read_signals  # noqa: E402

# the stimulus of benches/pfd.sp
PERIOD = 4e-9
START = 1e-9
SWEEP_STEPS = [sign * size * 1e-12 for size in range(1, 7) for sign in (1, -1)]
GAIN_OFFSETS = [-20e-12, 0.0, 20e-12]
LIMIT_OFFSETS = [0.0, 1e-9, -1e-9, 0.4e-9, -0.4e-9, 0.4e-9, -0.4e-9, 1e-9, -1e-9]
LIMIT_ARMED = 5
TRIPPING = 0.5e-9

LIMIT_SKEW = 20e-12
SIGNALS = ["ref_d", "fb", "arm", "up", "dn", "upp", "dnp", "trip", "sign", "qn"]


def signals(folder, run):
    times, found = read_signals(folder / f"{run}.txt", [f"v({signal})" for signal in SIGNALS])
    return times, {signal: found[f"v({signal})"] for signal in SIGNALS}


def settled_edges(times, values, threshold, rising=True):
    # the run starts without an operating point, so the drivers settle through a glitch first
    return [t for t in crossings(times, values, threshold, rising) if t > START / 2]


def sign_sweep(folder, threshold, low, high):
    """SIGN against FB steps that alternate early and late, so a read that slips by one cycle fails."""
    times, wave = signals(folder, "sweep")
    reference = settled_edges(times, wave["ref_d"], threshold)[:len(SWEEP_STEPS)]
    feedback = settled_edges(times, wave["fb"], threshold)
    delays = [error * 1e12 for error in pfd_meas.pair_edges(reference, feedback, PERIOD)]
    signs, reads = pfd_meas.decisions(times, wave["sign"], wave["qn"], reference, feedback, PERIOD, low, high)
    offset = pfd_meas.sampler_offset(delays, signs)
    return offset, pfd_meas.sign_errors(delays, reads, offset, 1.0)


def gain(folder, threshold):
    times, wave = signals(folder, "gain")
    reference = settled_edges(times, wave["ref_d"], threshold)[:len(GAIN_OFFSETS)]
    errors = pfd_meas.pair_edges(reference, settled_edges(times, wave["fb"], threshold), PERIOD)
    up, dn = [], []
    for start in reference:
        window = (start - 0.1 * PERIOD, start + 0.25 * PERIOD)
        up.append(pfd_meas.pulse_width(times, wave["up"], threshold, *window))
        dn.append(pfd_meas.pulse_width(times, wave["dn"], threshold, *window))
    return (*pfd_meas.reset_widths(errors, up, dn), pfd_meas.gain_error_pct(errors, up, dn))


def watchdog(folder, threshold):
    times, wave = signals(folder, "watchdog")
    fall = [t for t in settled_edges(times, wave["arm"], threshold, False) if t > START]
    if len(fall) != 1:
        raise MeasurementError("arm does not fall once")
    last_ref = settled_edges(times, wave["ref_d"], threshold)[-1]
    start = last_ref + 0.5 * PERIOD
    timeout, held = pfd_meas.watchdog(times, wave["up"], wave["dn"], threshold, start, fall[0])
    tripped, cleared = pfd_meas.trip(times, wave["up"], wave["dn"], wave["trip"], threshold, start, fall[0])
    _, lone = pfd_meas.pulse_pair(times, wave["dn"], wave["dnp"], threshold, start, fall[0], LIMIT_SKEW)
    return timeout, held, tripped, cleared, lone


def limit(folder, threshold):
    """Proportional pulses against the full commands, with ARM low and with ARM high."""
    times, wave = signals(folder, "limit")
    armed = [k >= LIMIT_ARMED for k in range(len(LIMIT_OFFSETS))]
    reference = settled_edges(times, wave["ref_d"], threshold)
    if len(reference) != len(LIMIT_OFFSETS):
        raise MeasurementError(f"{len(reference)} REF_D edges, not {len(LIMIT_OFFSETS)}")

    widths = {}
    for k in range(1, len(reference)):
        offset = LIMIT_OFFSETS[k]
        command = "up" if offset > 0 else "dn"
        start = reference[k] + min(offset, 0.0)
        widths[k] = pfd_meas.pulse_pair(times, wave[command], wave[command + "p"], threshold,
                                        start - 0.1 * PERIOD, start + 0.1 * PERIOD, LIMIT_SKEW)
    low = [k for k in widths if not armed[k]]
    high = [k for k in widths if armed[k]]
    limited = [widths[k][1] for k in high]
    follow = pfd_meas.largest_difference([widths[k][0] for k in low], [widths[k][1] for k in low])

    # the integral command with ARM high against ARM low at the same offset, short of the watchdog
    pairs = [(j, k) for j in low for k in high
             if LIMIT_OFFSETS[j] == LIMIT_OFFSETS[k] and abs(LIMIT_OFFSETS[k]) < TRIPPING]
    kept = pfd_meas.largest_difference([widths[j][0] for j, _ in pairs], [widths[k][0] for _, k in pairs])
    return limited, follow, kept


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    offset, errors = sign_sweep(folder, threshold, low, high)
    print(f"sign_errors = {errors}")
    print(f"sampler_offset_ps = {offset:.2f}")

    reset, up, dn, gain_error = gain(folder, threshold)
    print(f"reset_delay_ps = {reset * 1e12:.2f}")
    print(f"up_width_ps = {up * 1e12:.2f}")
    print(f"dn_width_ps = {dn * 1e12:.2f}")
    print(f"gain_error_pct = {gain_error:.2f}")

    timeout, held, tripped, cleared, lone = watchdog(folder, threshold)
    print(f"watchdog_ns = {timeout * 1e9:.3f}")
    print(f"off_held = {held}")
    print(f"trip_ns = {tripped * 1e9:.3f}")
    print(f"trip_cleared = {cleared}")

    # the lone FB edge of the watchdog run is the first missing reference edge, with ARM high
    limited, follow, kept = limit(folder, threshold)
    longest, spread = pfd_meas.limit_widths(limited + [lone])
    print(f"prop_limit_ns = {longest * 1e9:.3f}")
    print(f"prop_limit_spread_ps = {spread * 1e12:.2f}")
    print(f"prop_follow_ps = {follow * 1e12:.2f}")
    print(f"int_kept_ps = {kept * 1e12:.2f}")


if __name__ == "__main__":
    main()
