import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import divider_meas  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402
from pllsim.wrdata import crossings, read_signals  # noqa: E402

# the schedule of benches/divider.sp
FIRST_RATIO = 11
SWEEP = list(range(11, 21))
ALTERNATE = [16, 17] * 2
SETTLED = 1.5e-9
SETTLED_DRIFT = 5e-4

# the deck's clock shape against this script's, from the same ring run
SHAPE_TOLERANCE = 1e-8

P_WINDOW = (0.2e-9, 0.6e-9)
P_SETUP = 20e-12
TIMES = ["period", "low", "high", "rise", "fall", "duty", "fb_start", "fb_second", "extent", "sync_rise"]


def named_values(path, names):
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    return divider_meas.named_values(path.read_text(), names)


def rising(times, wave, vdd, after):
    return [edge for edge in crossings(times, wave, vdd / 2) if edge > after]


def check_clock(folder, deck):
    """The ring's clock measured again from its waves, which must agree with the shape the deck set."""
    times, ring = read_signals(folder / "ring.txt", ["v(ph0)"])
    clock = divider_meas.clock_shape(times, ring["v(ph0)"], SETTLED)
    if abs(clock["drift"]) > SETTLED_DRIFT:
        raise MeasurementError(f"the ring's period moved by {clock['drift']:.2e} of itself in the ring run, "
                               f"so it had not settled {SETTLED:.3g} s after power-up")
    divider_meas.check_shape(deck, clock, SHAPE_TOLERANCE)
    divider_meas.pulse_timing(clock)
    return clock


def ratios(folder, vdd, deck, sweep=SWEEP, alternate=ALTERNATE):
    """Ratio errors, the mean FB delay and the P settling delays of the ratio run."""
    schedule = [*sweep, *alternate]
    pins = [f"v(p{i})" for i in range(5)]
    names = ["v(ph0)", "v(fb)"] + pins
    period, fb_start = deck["period"], deck["fb_start"]

    times, waves = read_signals(folder / "waves.txt", names)
    ck_edges = rising(times, waves["v(ph0)"], vdd, 0.0)
    fb_edges = divider_meas.aligned(rising(times, waves["v(fb)"], vdd, fb_start - period / 2), fb_start, period)
    counts = divider_meas.cycle_counts(ck_edges, fb_edges)
    reached = divider_meas.trusted_intervals(counts, schedule)
    levels = [waves[pin] for pin in pins]
    seen = divider_meas.pin_ratios(times, levels, fb_edges[:reached + 1], P_SETUP, 0.3 * vdd, 0.7 * vdd)
    divider_meas.check_schedule(seen, schedule)
    swept = range(len(sweep))
    alternated = range(len(sweep), len(schedule))
    errors, wrong = divider_meas.ratio_errors(counts[:reached], schedule, swept, alternated)
    for ratio in wrong:
        print(f"ratio {ratio} counted {[counts[k] for k in swept if k < len(counts) and schedule[k] == ratio]}",
              file=sys.stderr)
    fb_delay = divider_meas.edge_delays(ck_edges, fb_edges[:reached]).mean()
    p_delays = divider_meas.settle_delays(fb_edges[:reached], divider_meas.pin_changes(times, levels, vdd / 2))
    return errors, fb_delay, p_delays


def sync_restart(folder, vdd, deck):
    times, waves = read_signals(folder / "sync.txt", ["v(fb)", "v(ref_pin)"])
    return divider_meas.restart_delay(rising(times, waves["v(fb)"], vdd, 0.0),
                                      rising(times, waves["v(ref_pin)"], vdd, 0.0), deck["sync_rise"])


def cpu_seconds(path):
    return named_values(path, ["cpu_s"])["cpu_s"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = named_values(folder / "divider_times.txt", TIMES)
    check_clock(folder, deck)

    errors, fb_delay, p_delays = ratios(folder, vdd, deck)
    print(f"ratio_errors = {errors:d}")
    print(f"fb_delay_ps = {fb_delay * 1e12:.2f}")
    print(f"p_delay_ps = {p_delays.mean() * 1e12:.1f}")
    print(f"sync_restart_ps = {sync_restart(folder, vdd, deck) * 1e12:.2f}")

    # CPU of the ratio run alone, per simulated ns up to the end of its margin
    ratio_cpu = cpu_seconds(folder / "ratio_cpu_end.txt") - cpu_seconds(folder / "ratio_cpu_start.txt")
    print(f"cpu_s_per_ns = {ratio_cpu / (deck['extent'] * 1e9):.2f}")

    divider_meas.check_window(p_delays, *P_WINDOW)


if __name__ == "__main__":
    main()
