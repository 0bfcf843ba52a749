import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ngspice  # noqa: E402
from pllsim.divider_meas import (check_schedule, cycle_counts, edge_delays, ratio_errors,  # noqa: E402
                                 read_columns, rising_edges, settle_delays, trusted_intervals)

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


def bits(ratio):
    return [(ratio >> i) & 1 for i in range(5)]


# The steps are placed from an FB edge of the first run rather than triggered by FB, because a dac_bridge
# into the kit buffers stopped the ring run with a time step too small. Each step is checked against the
# FB edge before it.
def step_times(fb_start, period):
    """Times at which the P sources step, for an FB edge at fb_start and a divider that divides right."""
    times, ratios, edge = [], [], fb_start
    for k, ratio in enumerate(SCHEDULE):
        if ratio != (SCHEDULE[k - 1] if k else FIRST_RATIO):
            times.append(edge + STEP_DELAY)
            ratios.append(ratio)
        edge += ratio * period
    return times, ratios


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
        ".options method=trap klu",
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
            f"rp{i} p{i}_source p{i}_gate {SOURCE_OHMS}",
            f"cw_p{i}_gate p{i}_gate 0 {{cwire}}",
            f"xp{i} 0 vdd p{i}_gate p{i} {BUFFER}",
            f"cw_p{i} p{i} 0 {{cwire}}",
        ]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:.6e} 0 1p uic", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def set_ratios(waves, fb_edges, vdd):
    """The ratio on the P pins just before each FB edge after the first, that is the one set for the interval it ends."""
    time = waves["time"]
    ratios = []
    for edge in fb_edges[1:]:
        k = int(np.clip(time.searchsorted(edge - 20e-12), 0, len(time) - 1))
        ratios.append(sum(1 << i for i in range(5) if waves[f"v(p{i})"][k] > vdd / 2))
    return ratios


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"]
    names = ["v(ph0)", "v(fb)"] + [f"v(p{i})" for i in range(5)]

    # first run at the first ratio: ring frequency and the FB edge the steps are placed from
    lead_stop = SETTLED + LEAD
    ngspice.run(deck(corner, "first run at the first ratio", lead_stop, [], [], ["wrdata lead.txt v(ph0) v(fb)"]),
                folder, "lead")
    lead = read_columns(folder / "lead.txt", ["v(ph0)", "v(fb)"])
    ck_edges = rising_edges(lead["time"], lead["v(ph0)"], vdd / 2)
    ck_edges = ck_edges[ck_edges > SETTLED]
    fb_edges = rising_edges(lead["time"], lead["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > SETTLED]
    if len(ck_edges) < 10 or not len(fb_edges):
        raise ngspice.SimulationError(f"the first run has {len(ck_edges)} ring edges and {len(fb_edges)} FB edges")
    period = (ck_edges[-1] - ck_edges[0]) / (len(ck_edges) - 1)

    # main run: the same start, so its FB edges match the first run's until the first step
    fb_start = fb_edges[-1]
    times, ratios = step_times(fb_start, period)
    stop = fb_start + (sum(SCHEDULE) + MARGIN_CYCLES) * period
    control = [f"meas tran mmd_current avg i(vmmd) from={fb_start:.6e} to={stop:.6e}",
               "wrdata waves.txt " + " ".join(names)]
    log = ngspice.run(deck(corner, "ratio sweep and alternating ratio at the highest ring frequency", stop, times,
                           ratios, control), folder, "divider")
    current = ngspice.values(log, ["mmd_current"])["mmd_current"]

    waves = read_columns(folder / "waves.txt", names)
    ck_edges = rising_edges(waves["time"], waves["v(ph0)"], vdd / 2)
    ck_edges = ck_edges[ck_edges > SETTLED]
    fb_edges = rising_edges(waves["time"], waves["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > fb_start - period / 2]
    if not len(fb_edges) or abs(fb_edges[0] - fb_start) > period / 4:
        raise ngspice.SimulationError(f"the main run has no FB edge at {fb_start:.4e} s, where the first run had one")
    counts = cycle_counts(ck_edges, fb_edges)
    reached = trusted_intervals(counts, SCHEDULE)
    check_schedule(set_ratios(waves, fb_edges[:reached + 1], vdd), SCHEDULE)
    sweep = range(len(SWEEP))
    alternate = range(len(SWEEP), len(SCHEDULE))
    errors, wrong = ratio_errors(counts[:reached], SCHEDULE, sweep, alternate)

    p_changes = []
    for i in range(5):
        wave = waves[f"v(p{i})"]
        p_changes += list(rising_edges(waves["time"], wave, vdd / 2))
        p_changes += list(rising_edges(waves["time"], -wave, -vdd / 2))
    p_delays = settle_delays(fb_edges[:reached], p_changes)
    if p_delays.min() < P_WINDOW[0] or p_delays.max() > P_WINDOW[1]:
        raise ngspice.SimulationError(f"P changed {p_delays.min() * 1e12:.0f} to {p_delays.max() * 1e12:.0f} ps after "
                                      "FB, outside the logic's window")
    delays = edge_delays(ck_edges, fb_edges[:reached])

    print(f"ratio_errors = {errors}")
    print(f"f_clk_ghz = {(len(ck_edges) - 1) / (ck_edges[-1] - ck_edges[0]) / 1e9:.4f}")
    print(f"fb_delay_ps = {delays.mean() * 1e12:.2f}")
    print(f"p_delay_ps = {p_delays.mean() * 1e12:.1f}")
    print(f"power_mw = {-current * vdd * 1e3:.4f}")
    for ratio in wrong:
        print(f"ratio {ratio} counted {[counts[k] for k in sweep if k < len(counts) and SCHEDULE[k] == ratio]}",
              file=sys.stderr)


if __name__ == "__main__":
    main()
