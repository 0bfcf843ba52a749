import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import dtc_meas, ngspice  # noqa: E402
from pllsim.wrdata import crossings, read_signals, transitions  # noqa: E402

DRIVER = Path(__file__).resolve().parent / "driver.sp"
PERIOD = 4e-9
START = 0.5e-9
EDGE = 25e-12
SOURCE_OHMS = 300
SWEEP = [0, 4, 16, 32, 63, 64, 71, 100, 127]
TRIM = 3
LOW_CODE = 4
HIGH_CODE = 71
STEPS = 3
STEP_AFTER = 100e-12
# Against a 1 ps run at typical (2026-12-21) a 2.5 ps step moved the range by 0.10 ps, the delay at code 0 by
# 0.03 ps and the LSB by 0.02 %, at 40 % of the CPU time. A run that stops with a time step too small is
# repeated once at the fine step.
STEP = 2.5e-12
FINE_STEP = 1e-12


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pwl(levels, times, vdd):
    """A piecewise-linear source that takes levels[k] at times[k] (edge centre), with real edges."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points.append((time - EDGE / 2, points[-1][1]))
            points.append((time + EDGE / 2, level))
    return "pwl(" + " ".join(f"{t:.5e} {v * vdd:.4f}" for t, v in points) + ")"


def driven(name, source):
    """A bench source into a pin through the source resistance and the kit-device driver."""
    return [
        f"v{name} {name}_source 0 {source}",
        f"r{name} {name}_source {name}_in {{{SOURCE_OHMS}*rscale}}",
        f"cw_{name}_in {name}_in 0 {{cwire}}",
        f"xdrive_{name} vdd 0 {name}_in {name} driver",
        f"cw_{name} {name} 0 {{cwire}}",
    ]


def deck(corner, title, codes, trims, times, stop, control, step):
    vdd = corner["vdd"]
    reference = f"pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD})"
    lines = [
        f"* dtc bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {DRIVER}",
        ".options method=trap minbreak=1e-16",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vdtc vdd_dtc 0 {vdd}",
        "",
        "* bias block, its IBN line feeds the trim bleed",
        "xbias vdd 0 vdd ibn ibp vpm vpm_lo vpm_hi vmid bias",
        *(f"cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid")),
        "",
        "* reference",
        *driven("ref", reference),
        "",
        "* device under test",
        "xdtc vdd_dtc 0 ref refd " + " ".join(f"code{i}" for i in range(7)) + " trim0 trim1 ibn dtc",
        "",
        "* pfd reference input",
        "Nload_p load refd vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: the pfd's REF_D input inverter",
        "Nload_n load refd 0 0 nmos_rvt l=20n nfin=3 $ 3 fins: the pfd's REF_D input inverter",
        "cw_refd refd 0 {cwire}",
        "cw_load load 0 {cwire}",
        "",
        "* code and trim drivers",
    ]
    for i in range(7):
        lines += driven(f"code{i}", pwl([bits(code, 7)[i] for code in codes], times, vdd))
    for i in range(2):
        lines += driven(f"trim{i}", pwl([bits(trim, 2)[i] for trim in trims], times, vdd))
    lines += ["", ".control", "set num_threads=1", f"tran {step:.4g} {stop:.5e} 0 {step:.4g}"] + control
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, name, *settings):
    try:
        return ngspice.run(deck(corner, *settings, STEP), corner["dir"], name)
    except ngspice.SimulationError as failure:
        if "too small" not in str(failure):
            raise
        print(f"note: {name} ran again at a {FINE_STEP * 1e12:g} ps step after {failure}", flush=True)
        return ngspice.run(deck(corner, *settings, FINE_STEP), corner["dir"], f"{name}_fine")


def cycle_start(k):
    return START + k * PERIOD


def edges(times, wave, half):
    return crossings(times, wave, half, True, 0.1 * half)


def sweep(corner):
    half = corner["vdd"] / 2
    codes = SWEEP + [0, 127]
    trims = [0] * len(SWEEP) + [TRIM, TRIM]
    # codes change half a nanosecond after the reference falls, during reset
    times = [0.0] + [cycle_start(k - 1) + PERIOD / 2 + 0.5e-9 for k in range(1, len(codes))]
    stop = cycle_start(len(codes) - 1) + PERIOD / 2 + 0.7e-12
    data = corner["dir"] / "dtc_sweep.dat"
    signals = ["v(ref)", "v(refd)", "v(code0_source)", "v(code0)"]
    control = [
        f"meas tran supply_current avg i(vdtc) from={cycle_start(0):.5e} to={cycle_start(len(SWEEP)):.5e}",
        f"wrdata {data} " + " ".join(signals),
    ]
    log = simulate(corner, "dtc_sweep", "code and trim sweep", codes, trims, times, stop, control)
    current = ngspice.values(log, ["supply_current"])["supply_current"]
    time, waves = read_signals(data, signals)
    reference = edges(time, waves["v(ref)"], half)
    delays = dtc_meas.cycle_delays(reference, edges(time, waves["v(refd)"], half), PERIOD)
    if len(delays) != len(codes):
        raise ngspice.SimulationError(f"the sweep holds {len(delays)} reference cycles, not {len(codes)}")
    code_delay = dtc_meas.follow_delays(transitions(time, waves["v(code0_source)"], half),
                                        transitions(time, waves["v(code0)"], half))
    return reference[0], sum(code_delay) / len(code_delay), current, delays[:len(SWEEP)], delays[len(SWEEP):]


def steps(corner, reference_edge, code_delay, delay_of):
    """Code steps 4 -> 71 -> 4 ... placed STEP_AFTER behind each REF_D edge, while the reference is high."""
    half = corner["vdd"] / 2
    # codes[k] is in force during cycle k
    codes = [(LOW_CODE, HIGH_CODE)[k % 2] for k in range(STEPS + 1)]
    times = [0.0] + dtc_meas.step_schedule(reference_edge, PERIOD, codes, delay_of, STEP_AFTER, code_delay)
    stop = cycle_start(len(codes) - 1) + PERIOD / 2 + 0.7e-12
    data = corner["dir"] / "dtc_steps.dat"
    signals = ["v(ref)", "v(refd)", "v(code6)"]
    control = [f"wrdata {data} " + " ".join(signals)]
    simulate(corner, "dtc_steps", "code steps after REF_D", codes, [0] * len(codes), times, stop, control)
    time, waves = read_signals(data, signals)
    reference = edges(time, waves["v(ref)"], half)
    output = edges(time, waves["v(refd)"], half)
    counts = dtc_meas.edges_per_cycle(reference, output, PERIOD)
    print(f"refd_edges_max = {max(counts)}")
    print(f"refd_edges_min = {min(counts)}")
    delays = dtc_meas.cycle_delays(reference, output, PERIOD)
    if len(delays) != len(codes):
        raise ngspice.SimulationError(f"the step run holds {len(delays)} reference cycles, not {len(codes)}")
    refd = [start + delay for start, delay in zip(reference, delays)]
    changes = transitions(time, waves["v(code6)"], half)
    spacing = dtc_meas.follow_delays(refd[:STEPS], changes)
    return dtc_meas.step_errors(delays, codes, delay_of), min(spacing)


def main():
    corner = ngspice.corner()
    reference_edge, code_delay, current, delays, trim_delays = sweep(corner)
    delay_of = dict(zip(SWEEP, delays))
    span = dtc_meas.delay_range(SWEEP, delays)
    print(f"range_ps = {span * 1e12:.2f}")
    print(f"lsb_ps = {dtc_meas.code_lsb(delay_of[0], delay_of[127]) * 1e12:.4f}")
    print(f"t0_ps = {delay_of[0] * 1e12:.2f}")
    print(f"inl_lsb = {dtc_meas.endpoint_inl(SWEEP, delays):.3f}")
    print(f"lsb_trim{TRIM}_ps = {dtc_meas.code_lsb(*trim_delays) * 1e12:.4f}")
    print(f"code_delay_ps = {code_delay * 1e12:.1f}")
    print(f"power_mw = {-current * corner['vdd'] * 1e3:.4f}")

    step_error, spacing = steps(corner, reference_edge, code_delay, delay_of)
    print(f"code_step_after_refd_ps = {spacing * 1e12:.1f}")
    print(f"step_delay_error_ps = {step_error * 1e12:.2f}")


if __name__ == "__main__":
    try:
        status = main()
    finally:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
    sys.exit(status)
