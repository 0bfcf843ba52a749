import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import divider_meas, logic, ngspice  # noqa: E402
from pllsim.wrdata import crossings, read_signals  # noqa: E402

CELLS = ["mmd", "ring", "pfd", "clkout"]
# The ring's period moves with the time step (0.12 % from 1 to 2 ps at typical), so the ring is run at the
# fine step only, and the ratio runs take a source of its measured swing, edges and period at the coarse one.
RING_STEP = 1e-12
STEP = 3e-12
# stop times sit this far off the step grid, since a stop time on it aborts with a time step too small
OFF_GRID = 0.35
VINT = 0.15

# The ring starts from power-up, and its frequency has settled by SETTLED. At typical (2026-12-21) the clock's
# period, swing and edges over 1 ns agreed with those over 2 ns to every printed digit.
SETTLED = 1.5e-9
RING_TIME = 1e-9
SETTLED_DRIFT = 5e-4
CLOCK_DELAY = 0.1e-9
PLACING_CYCLES = 26
FIRST_RATIO = 11
# each ratio is counted once, in the interval after the step to it, where P changes inside the count
SWEEP = list(range(11, 21))
ALTERNATE = [16, 17] * 2
MARGIN_CYCLES = 10

# P reaches the pins about 0.3 ns after FB rises, through the drivers
STEP_DELAY = 280e-12
P_WINDOW = (0.2e-9, 0.6e-9)
P_SETUP = 20e-12

# sync run: REF_D half a division cycle off the free-running FB, SYNC raised just after a REF_D edge
SYNC_REFERENCE_OFFSET = 0.5
SYNC_RISE = 0.1
SYNC_HIGH = 1.5
SYNC_STOP = 0.4

FORMATS = {"ratio_errors": "d", "sync_restart_ps": ".2f", "f_clk_ghz": ".4f", "power_mw": ".4f", "fb_delay_ps": ".2f",
           "p_delay_ps": ".1f",
           "clk_low_v": ".4f", "clk_high_v": ".4f", "clk_rise_ps": ".2f", "clk_fall_ps": ".2f", "cpu_s": ".1f",
           "cpu_s_per_ns": ".2f"}


def seconds(value):
    return f"{value:.10g}"


def off_grid(stop, step):
    return (int(stop / step) + 1 + OFF_GRID) * step


def cell_ports(netlist):
    """Port names of every block the deck instantiates, from the corner's netlist; a missing block raises."""
    text = Path(netlist).read_text()
    defined = {fields[0].lower(): [port.upper() for port in fields[1:]]
               for fields in (line.split() for line in re.findall(r"(?im)^\s*\.subckt\s+(.*)$", text))}
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise ngspice.SimulationError(f"{netlist} does not define {', '.join(missing)}; the divider bench's cell "
                                      f"list must name {', '.join(CELLS)}")
    return {cell: defined[cell] for cell in CELLS}


def instance(name, cell, ports, nets):
    """An instance connected by port name. Ports not in nets are outputs and get nets of their own."""
    own = [port for port in ports if port not in nets]
    lines = [f"{name} {' '.join(nets.get(port, f'{name}_{port.lower()}') for port in ports)} {cell}"]
    return lines + [f"cw_{name}_{port.lower()} {name}_{port.lower()} 0 {{cwire}}" for port in own]


def bits(ratio):
    return [(ratio >> i) & 1 for i in range(5)]


def p_source(i, times, ratios, vdd):
    level = bits(FIRST_RATIO)[i]
    points = [(0.0, level)]
    for time, ratio in zip(times, ratios):
        if bits(ratio)[i] != level:
            points += [(time - logic.EDGE / 2, level), (time + logic.EDGE / 2, bits(ratio)[i])]
            level = bits(ratio)[i]
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:.4f}" for t, v in points) + ")"


def ring_lines(ports):
    return [
        "* ring at band 15 with the integral header fully on, its highest frequency",
        f"vint vint 0 {VINT}",
        "vprop vprop 0 {0.5*vdd}",
        "xring vdd 0 vdd vint vprop vdd vdd vdd vdd ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        *(f"cw_ph{i} ph{i} 0 {{cwire}}" for i in range(8)),
        "",
        "* output gate on ph4, enabled and loaded as in the loop deck",
        *instance("xclkout", "clkout", ports["clkout"], {"VDD": "vdd", "VSS": "0", "CK": "ph4", "EN": "vdd",
                                                          "OUT": "out"}),
        "cload out 0 {20f*cscale}",
        "cw_out out 0 {cwire}",
    ]


def source_lines(shape):
    rise, fall, width = divider_meas.pulse_timing(shape)
    timing = " ".join(seconds(value) for value in (CLOCK_DELAY, rise, fall, width, shape["period"]))
    return [
        "* ph0 from a source of the ring's measured swing, edges and period",
        f"vclk ph0_source 0 pulse({shape['low']:.6f} {shape['high']:.6f} {timing})",
        f"rclk ph0_source ph0 {{{logic.SOURCE_RESISTANCE}*rscale}}",
        "cw_ph0 ph0 0 {cwire}",
    ]


def sync_lines(reference_start, reference_period, sync_rise, sync_fall):
    """REF_D pulses from reference_start on and one SYNC pulse, from the logic through the bench drivers."""
    half = logic.EDGE / 2
    timing = " ".join(seconds(value) for value in (reference_start - half, logic.EDGE, logic.EDGE,
                                                    reference_period / 2 - logic.EDGE, reference_period))
    sync = " ".join(f"{seconds(time)} {level}" for time, level in (
        (0, 0), (sync_rise - half, 0), (sync_rise + half, "{vdd}"), (sync_fall - half, "{vdd}"), (sync_fall + half, 0)))
    lines = ["* REF_D and SYNC through the source resistance and drivers",
             f"vref ref_source 0 pulse(0 {{vdd}} {timing})", f"vsync sync_source 0 pwl({sync})"]
    for net in ("ref", "sync"):
        lines += [f"r{net} {net}_source {net}_in {{{logic.SOURCE_RESISTANCE}*rscale}}",
                  f"cw_{net}_in {net}_in 0 {{cwire}}",
                  f"x{net} vdd 0 {net}_in {net}_pin driver", f"cw_{net}_pin {net}_pin 0 {{cwire}}"]
    return lines


def deck(corner, title, stop, step, clock, times, ratios, control, sync=None):
    """The divider with its loads and P drivers, clocked by the ring when clock is None, else by a source.

    sync holds the arguments of sync_lines; without it REF_D and SYNC are tied low.
    """
    vdd = corner["vdd"]
    ports = cell_ports(corner["netlist"])
    lines = [
        f"* divider bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {logic.DRIVER}",
        ".options method=trap klu minbreak=1e-16",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        *(ring_lines(ports) if clock is None else source_lines(clock)),
        "",
        "* divider under test on ph0, on its own supply for its current",
        *(sync_lines(*sync) if sync else []),
        "vmmd vdd_mmd 0 {vdd}",
        f"xmmd vdd_mmd 0 ph0 p0 p1 p2 p3 p4 {'ref_pin sync_pin' if sync else '0 0'} fb mmd",
        "cw_fb fb 0 {cwire}",
        "",
        "* fb loads: the pfd and the logic's clock input",
        # REF_D and ARM are held low, so the PFD keeps DN set after the first FB edge. Its FB input stage
        # switches on every edge all the same, and that stage is the load the divider sees.
        *instance("xpfd", "pfd", ports["pfd"], {"VDD": "vdd", "VSS": "0", "REF_D": "0", "ARM": "0", "FB": "fb"}),
        "xfb_logic vdd 0 fb fb_logic driver",
        "cw_fb_logic fb_logic 0 {cwire}",
        "",
        "* ratio from the logic's outputs, through their source resistance and drivers",
    ]
    for i in range(5):
        lines += [
            f"vp{i} p{i}_source 0 {p_source(i, times, ratios, vdd)}",
            f"rp{i} p{i}_source p{i}_in {{{logic.SOURCE_RESISTANCE}*rscale}}",
            f"cw_p{i}_in p{i}_in 0 {{cwire}}",
            f"xp{i} vdd 0 p{i}_in p{i} driver",
            f"cw_p{i} p{i} 0 {{cwire}}",
        ]
    lines += ["", ".control", "set num_threads=1", f"tran {seconds(step)} {seconds(off_grid(stop, step))} 0 "
              f"{seconds(step)} uic", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rising(times, wave, vdd, after):
    return [edge for edge in crossings(times, wave, vdd / 2) if edge > after]


class Timer:
    """CPU time of the ngspice runs."""

    def __init__(self):
        self.cpu = 0.0

    def run(self, text, folder, name):
        started = ngspice.cpu_seconds()
        log = ngspice.run(text, folder, name)
        self.cpu += ngspice.cpu_seconds() - started
        return log


def ring_clock(corner, show, ring_step=RING_STEP, timer=None):
    """Ring run with the divider and its loads; returns the clock's shape for the ratio runs."""
    folder = Path(corner["dir"])
    cell_ports(corner["netlist"])
    timer = timer or Timer()

    # ring run: the ring clocks the divider at the first ratio, with every load of the loop
    ring_stop = SETTLED + RING_TIME
    timer.run(deck(corner, "ring clocking the divider at the first ratio", ring_stop, ring_step, None, [], [],
                   ["wrdata ring.txt v(ph0)"]), folder, "ring")
    times, ring = read_signals(folder / "ring.txt", ["v(ph0)"])
    clock = divider_meas.clock_shape(times, ring["v(ph0)"], SETTLED)
    if abs(clock["drift"]) > SETTLED_DRIFT:
        raise ngspice.SimulationError(f"the ring's period moved by {clock['drift']:.2e} of itself in the ring run, "
                                      f"so it had not settled {SETTLED:.3g} s after power-up")
    show("f_clk_ghz", 1 / clock["period"] / 1e9)
    show("clk_low_v", clock["low"])
    show("clk_high_v", clock["high"])
    show("clk_rise_ps", clock["rise"] * 1e12)
    show("clk_fall_ps", clock["fall"] * 1e12)
    return clock


def measure(corner, show, step=STEP, ring_step=RING_STEP, sweep=SWEEP, alternate=ALTERNATE):
    """Run the ring, placing and ratio runs and pass each figure to show(name, value) as soon as it is known.

    Returns the P settling delays for the window check.
    """
    timer = Timer()
    clock = ring_clock(corner, show, ring_step, timer)
    return divide(corner, show, clock, step, sweep, alternate, timer)


def divide(corner, show, clock, step=STEP, sweep=SWEEP, alternate=ALTERNATE, timer=None, sync=True):
    """Placing, ratio and (with sync) SYNC runs clocked by a source of the ring's shape; returns the P settling
    delays."""
    vdd = corner["vdd"]
    folder = Path(corner["dir"])
    schedule = [*sweep, *alternate]
    pins = [f"v(p{i})" for i in range(5)]
    names = ["v(ph0)", "v(fb)"] + pins
    period = clock["period"]
    timer = timer or Timer()

    # placing run: the FB edge the steps are placed from
    placing_stop = CLOCK_DELAY + PLACING_CYCLES * period
    timer.run(deck(corner, "placing run at the first ratio", placing_stop, step, clock, [], [],
                   ["wrdata placing.txt v(fb)"]), folder, "placing")
    times, placing = read_signals(folder / "placing.txt", ["v(fb)"])
    fb_edges = rising(times, placing["v(fb)"], vdd, 0.0)
    placing_edges = fb_edges
    if len(fb_edges) < 2:
        raise ngspice.SimulationError(f"the placing run has {len(fb_edges)} FB edges, not two at least")

    # ratio run from the same start, so its FB edges match the placing run's until the first step
    fb_start = fb_edges[-1]
    # The steps are placed from an FB edge of the placing run rather than triggered by FB, because a dac_bridge
    # into the kit buffers of an earlier form of this deck stopped the ring run with a time step too small.
    # Each step is checked against the FB edge before it.
    step_at, ratios = divider_meas.step_times(fb_start, period, schedule, FIRST_RATIO, STEP_DELAY)
    stop = fb_start + (sum(schedule) + MARGIN_CYCLES) * period
    control = [f"meas tran mmd_current avg i(vmmd) from={fb_start:.6e} to={stop:.6e}",
               "wrdata waves.txt " + " ".join(names)]
    started = timer.cpu
    log = timer.run(deck(corner, "ratio sweep and alternating ratio at the highest ring frequency", stop, step,
                         clock, step_at, ratios, control), folder, "divider")
    ratio_cpu = timer.cpu - started
    current = ngspice.values(log, ["mmd_current"])["mmd_current"]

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
    show("ratio_errors", errors)
    show("power_mw", -current * vdd * 1e3)
    for ratio in wrong:
        print(f"ratio {ratio} counted {[counts[k] for k in swept if k < len(counts) and schedule[k] == ratio]}",
              file=sys.stderr)

    p_delays = divider_meas.settle_delays(fb_edges[:reached], divider_meas.pin_changes(times, levels, vdd / 2))
    show("fb_delay_ps", divider_meas.edge_delays(ck_edges, fb_edges[:reached]).mean() * 1e12)
    show("p_delay_ps", p_delays.mean() * 1e12)

    if sync:
        sync_restart(corner, show, clock, placing_edges, step, timer)
    show("cpu_s", timer.cpu)
    show("cpu_s_per_ns", ratio_cpu / (stop * 1e9))
    return p_delays


def sync_restart(corner, show, clock, placing_edges, step=STEP, timer=None):
    """SYNC raised mid-run; shows the first FB edge after the restart against the REF_D edge after the restart.

    The run matches the placing run up to SYNC, so REF_D is placed from the placing run's second FB edge.
    """
    vdd = corner["vdd"]
    folder = Path(corner["dir"])
    timer = timer or Timer()
    reference_period = FIRST_RATIO * clock["period"]
    reference_start = placing_edges[1] + SYNC_REFERENCE_OFFSET * reference_period
    sync_rise = reference_start + SYNC_RISE * reference_period
    sync_fall = sync_rise + SYNC_HIGH * reference_period
    stop = reference_start + (2 + SYNC_STOP) * reference_period
    names = ["v(fb)", "v(ref_pin)"]
    control = ["wrdata sync.txt " + " ".join(names)]
    timer.run(deck(corner, "SYNC restart at the first ratio", stop, step, clock, [], [], control,
                   (reference_start, reference_period, sync_rise, sync_fall)), folder, "sync")
    times, waves = read_signals(folder / "sync.txt", names)
    delay = divider_meas.restart_delay(rising(times, waves["v(fb)"], vdd, 0.0),
                                       rising(times, waves["v(ref_pin)"], vdd, 0.0), sync_rise)
    show("sync_restart_ps", delay * 1e12)


def show(name, value):
    print(f"{name} = {value:{FORMATS[name]}}", flush=True)


def main():
    p_delays = measure(ngspice.corner(), show)
    divider_meas.check_window(p_delays, *P_WINDOW)


if __name__ == "__main__":
    main()
