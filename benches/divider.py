import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import divider_meas, ngspice  # noqa: E402
from pllsim.wrdata import crossings, read_signals  # noqa: E402

EDGE = 20e-12
SOURCE_OHMS = 300
BUFFER = "BUFx2_ASAP7_75t_R"
LOAD = "INVx2_ASAP7_75t_R"
VINT = 0.15

# the ring starts from power-up, and its frequency has settled by then
SETTLED = 3e-9
LEAD = 2.5e-9
FIRST_RATIO = 11
SWEEP = [ratio for ratio in range(11, 21) for _ in range(2)]
ALTERNATE = [16, 17] * 2
SCHEDULE = SWEEP + ALTERNATE
MARGIN_CYCLES = 10

# P reaches the pins about 0.3 ns after FB rises, through the kit buffers
STEP_DELAY = 280e-12
P_WINDOW = (0.2e-9, 0.6e-9)
P_LEAD = 20e-12


def bits(ratio):
    return [(ratio >> i) & 1 for i in range(5)]


def p_source(i, times, ratios, vdd):
    level = bits(FIRST_RATIO)[i]
    points = [(0.0, level)]
    for time, ratio in zip(times, ratios):
        if bits(ratio)[i] != level:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, bits(ratio)[i])]
            level = bits(ratio)[i]
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in points) + ")"


def deck(corner, title, stop, times, ratios, control):
    vdd = corner["vdd"]
    lines = [
        f"* divider bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap klu minbreak=1e-16",
        "",
        "* ring at band 15 with the integral header fully on, its highest frequency",
        "vsupply vdd 0 {vdd}",
        f"vint vint 0 {VINT}",
        "vprop vprop 0 {0.5*vdd}",
        "xring vdd 0 vdd vint vprop vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        *(f"cw_ph{i} ph{i} 0 {{cwire}}" for i in range(8)),
        "",
        "* kit inverter standing in for the output buffer",
        f"xclkout_load 0 vdd ph4 ph4_load {LOAD}",
        "cw_ph4_load ph4_load 0 {cwire}",
        "",
        "* divider under test, clocked by the ring",
        "vmmd vdd_mmd 0 {vdd}",
        "xmmd vdd_mmd 0 ph0 p0 p1 p2 p3 p4 fb mmd",
        "",
        "* kit inverter standing in for the pfd input and the logic's clock pin",
        f"xfb_load 0 vdd fb fb_load {LOAD}",
        "cw_fb fb 0 {cwire}",
        "cw_fb_load fb_load 0 {cwire}",
        "",
        "* ratio through source resistors and kit buffers",
    ]
    for i in range(5):
        lines += [
            f"vp{i} p{i}_source 0 {p_source(i, times, ratios, vdd)}",
            f"rp{i} p{i}_source p{i}_gate {{{SOURCE_OHMS}*rscale}}",
            f"cw_p{i}_gate p{i}_gate 0 {{cwire}}",
            f"xp{i} 0 vdd p{i}_gate p{i} {BUFFER}",
            f"cw_p{i} p{i} 0 {{cwire}}",
        ]
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop + 0.7e-12:.6e} 0 1p uic", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(times, wave, vdd, after):
    return [edge for edge in crossings(times, wave, vdd / 2) if edge > after]


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]
    pins = [f"v(p{i})" for i in range(5)]
    names = ["v(ph0)", "v(fb)"] + pins

    # first run at the first ratio: ring frequency and the FB edge the steps are placed from
    lead_stop = SETTLED + LEAD
    ngspice.run(deck(corner, "first run at the first ratio", lead_stop, [], [], ["wrdata lead.txt v(ph0) v(fb)"]),
                folder, "lead")
    times, lead = read_signals(folder / "lead.txt", ["v(ph0)", "v(fb)"])
    period = divider_meas.clock_period(rising(times, lead["v(ph0)"], vdd, SETTLED))
    fb_edges = rising(times, lead["v(fb)"], vdd, SETTLED)
    if not fb_edges:
        raise ngspice.SimulationError("the first run has no FB edge after the ring settled")

    # main run: the same start, so its FB edges match the first run's until the first step
    fb_start = fb_edges[-1]
    # The steps are placed from an FB edge of the first run rather than triggered by FB, because a dac_bridge
    # into the kit buffers stopped the ring run with a time step too small. Each step is checked against the
    # FB edge before it.
    step_at, ratios = divider_meas.step_times(fb_start, period, SCHEDULE, FIRST_RATIO, STEP_DELAY)
    stop = fb_start + (sum(SCHEDULE) + MARGIN_CYCLES) * period
    control = [f"meas tran mmd_current avg i(vmmd) from={fb_start:.6e} to={stop:.6e}",
               "wrdata waves.txt " + " ".join(names)]
    log = ngspice.run(deck(corner, "ratio sweep and alternating ratio at the highest ring frequency", stop, step_at,
                           ratios, control), folder, "divider")
    current = ngspice.values(log, ["mmd_current"])["mmd_current"]

    times, waves = read_signals(folder / "waves.txt", names)
    ck_edges = rising(times, waves["v(ph0)"], vdd, SETTLED)
    fb_edges = divider_meas.aligned(rising(times, waves["v(fb)"], vdd, fb_start - period / 2), fb_start, period)
    counts = divider_meas.cycle_counts(ck_edges, fb_edges)
    reached = divider_meas.trusted_intervals(counts, SCHEDULE)
    levels = [waves[pin] for pin in pins]
    seen = divider_meas.pin_ratios(times, levels, fb_edges[:reached + 1], P_LEAD, 0.3 * vdd, 0.7 * vdd)
    divider_meas.check_schedule(seen, SCHEDULE)
    sweep = range(len(SWEEP))
    alternate = range(len(SWEEP), len(SCHEDULE))
    errors, wrong = divider_meas.ratio_errors(counts[:reached], SCHEDULE, sweep, alternate)
    print(f"ratio_errors = {errors}")
    print(f"f_clk_ghz = {1 / divider_meas.clock_period(ck_edges) / 1e9:.4f}")
    print(f"power_mw = {-current * vdd * 1e3:.4f}")
    for ratio in wrong:
        print(f"ratio {ratio} counted {[counts[k] for k in sweep if k < len(counts) and SCHEDULE[k] == ratio]}",
              file=sys.stderr)

    p_delays = divider_meas.settle_delays(fb_edges[:reached], divider_meas.pin_changes(times, levels, vdd / 2))
    print(f"fb_delay_ps = {divider_meas.edge_delays(ck_edges, fb_edges[:reached]).mean() * 1e12:.2f}")
    print(f"p_delay_ps = {p_delays.mean() * 1e12:.1f}")
    divider_meas.check_window(p_delays, *P_WINDOW)


if __name__ == "__main__":
    main()
