import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ngspice  # noqa: E402
from pllsim.dtc_meas import delay_range, edges_per_cycle, endpoint_inl, read_columns, rising_edges  # noqa: E402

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


def deck(corner, title, codes, trims, times, control):
    vdd = corner["vdd"]
    lines = [
        f"* dtc bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vdtc vdd_dtc 0 {vdd}",
        "",
        "* bias fixture, 5 uA at typical, scaled like the bias cell's V/R current",
        "ibias vdd ibn {5u/rscale}",
        "Nfixture ibn ibn 0 0 nmos_lvt l=40n nfin=4",
        "cw_ibn ibn 0 {cwire}",
        "",
        "* reference through a source resistor and a kit buffer",
        f"vref ref_source 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.5e} {PERIOD})",
        f"rref ref_source ref_gate {SOURCE_OHMS}",
        "xref 0 vdd ref_gate in BUFx4_ASAP7_75t_R",
        "cw_ref_gate ref_gate 0 {cwire}",
        "cw_in in 0 {cwire}",
        "",
        "* device under test",
        "xdtc vdd_dtc 0 in out " + " ".join(f"code{i}" for i in range(7)) + " trim0 trim1 ibn dtc",
        "",
        "* pfd input stand-in",
        "xload 0 vdd out load INVx2_ASAP7_75t_R",
        "cw_out out 0 {cwire}",
        "cw_load load 0 {cwire}",
        "",
        "* code drivers, kit inverters from inverted sources",
    ]
    for i in range(7):
        levels = [1 - bits(code, 7)[i] for code in codes]
        lines += [
            f"vcode{i} code{i}_source 0 {pwl(levels, times, vdd)}",
            f"rcode{i} code{i}_source code{i}_gate {SOURCE_OHMS}",
            f"xcode{i} 0 vdd code{i}_gate code{i} INVx2_ASAP7_75t_R",
            f"cw_code{i}_gate code{i}_gate 0 {{cwire}}",
            f"cw_code{i} code{i} 0 {{cwire}}",
        ]
    lines += ["", "* trim, static configuration through the source resistance"]
    for i in range(2):
        levels = [bits(trim, 2)[i] for trim in trims]
        lines += [
            f"vtrim{i} trim{i}_source 0 {pwl(levels, times, vdd)}",
            f"rtrim{i} trim{i}_source trim{i} {SOURCE_OHMS}",
            f"cw_trim{i} trim{i} 0 {{cwire}}",
        ]
    # The operating point of the whole bench fails in gmin and source stepping, so the runs start
    # from zero (uic). The first cycle is already settled.
    lines += ["", ".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def cycle_start(k):
    return START + k * PERIOD


def delay_measures(cycles, half):
    lines = []
    for k in cycles:
        window = cycle_start(k) - 0.2e-9
        lines.append(f"meas tran delay{k} trig v(in) val={half} td={window:.5e} rise=1 "
                     f"targ v(out) val={half} td={window:.5e} rise=1")
    return lines


def sweep(corner):
    half = corner["vdd"] / 2
    codes = SWEEP + [0, 127]
    trims = [0] * len(SWEEP) + [TRIM, TRIM]
    # codes change half a nanosecond after the reference falls, during reset
    times = [0.0] + [cycle_start(k - 1) + PERIOD / 2 + 0.5e-9 for k in range(1, len(codes))]
    first = next(times[k] for k in range(1, len(codes)) if codes[k] & 1 and not codes[k - 1] & 1) - 0.1e-9
    stop = cycle_start(len(codes) - 1) + PERIOD / 2
    control = [
        f"tran 1p {stop:.5e} 0 1p uic",
        f"meas tran in_edge when v(in)={half} rise=1 td={START / 2:.5e}",
        f"meas tran code_delay trig v(code0_source) val={half} td={first:.5e} cross=1 "
        f"targ v(code0) val={half} td={first:.5e} cross=1",
        f"meas tran supply_current avg i(vdtc) from={cycle_start(0):.5e} to={cycle_start(len(SWEEP)):.5e}",
    ] + delay_measures(range(len(codes)), half)
    log = ngspice.run(deck(corner, "code and trim sweep", codes, trims, times, control), corner["dir"],
                      "dtc_sweep")
    names = ["in_edge", "code_delay", "supply_current"] + [f"delay{k}" for k in range(len(codes))]
    found = ngspice.values(log, names)
    delays = [found[f"delay{k}"] for k in range(len(codes))]
    return found, delays[:len(SWEEP)], delays[len(SWEEP):]


def steps(corner, in_edge, code_delay, delay_of):
    """Code steps 4 -> 71 -> 4 ... placed STEP_AFTER behind each REF_D edge, while the reference is high."""
    half = corner["vdd"] / 2
    codes = [LOW_CODE]
    times = [0.0]
    for k in range(STEPS):
        refd = in_edge + k * PERIOD + delay_of[codes[-1]]
        times.append(refd + STEP_AFTER - code_delay)
        codes.append(HIGH_CODE if codes[-1] == LOW_CODE else LOW_CODE)
    # codes[k] is in force during cycle k
    cycles = range(len(codes))
    stop = cycle_start(len(codes)) + 0.1e-9
    data = corner["dir"] / "dtc_steps.dat"
    control = [
        f"tran 1p {stop:.5e} 0 1p uic",
        f"wrdata {data} v(in) v(out)",
    ] + delay_measures(cycles, half)
    for k in range(STEPS):
        window = cycle_start(k) - 0.2e-9
        control += [
            f"meas tran refd{k} when v(out)={half} rise=1 td={window:.5e}",
            f"meas tran step{k} when v(code6)={half} cross=1 td={window:.5e}",
        ]
    log = ngspice.run(deck(corner, "code steps after REF_D", codes, [0] * len(codes), times, control),
                      corner["dir"], "dtc_steps")
    names = [f"delay{k}" for k in cycles] + [f"refd{k}" for k in range(STEPS)] + [f"step{k}" for k in range(STEPS)]
    found = ngspice.values(log, names)
    errors = [abs(found[f"delay{k}"] - delay_of[codes[k]]) for k in cycles]
    spacing = [found[f"step{k}"] - found[f"refd{k}"] for k in range(STEPS)]
    times, (reference, output) = read_columns(data, 2)
    reference_edges = [edge for edge in rising_edges(times, reference, half, 0.1 * half) if edge > START / 2]
    output_edges = rising_edges(times, output, half, 0.1 * half)
    counts = edges_per_cycle(reference_edges, output_edges)
    if len(counts) != len(codes):
        raise ngspice.SimulationError(f"the step run holds {len(counts)} whole reference cycles, not {len(codes)}")
    return max(counts), min(counts), max(errors), min(spacing)


def main():
    corner = ngspice.corner()
    found, delays, trim_delays = sweep(corner)
    delay_of = dict(zip(SWEEP, delays))
    span = delay_range(SWEEP, delays)
    inl = endpoint_inl(SWEEP, delays)
    edges_max, edges_min, step_error, spacing = steps(corner, found["in_edge"], found["code_delay"], delay_of)
    if edges_min < 1:
        raise ngspice.SimulationError("a reference cycle of the step run has no REF_D edge")

    print(f"range_ps = {span * 1e12:.2f}")
    print(f"lsb_ps = {span / 127 * 1e12:.4f}")
    print(f"t0_ps = {delay_of[0] * 1e12:.2f}")
    print(f"inl_lsb = {inl:.3f}")
    print(f"lsb_trim{TRIM}_ps = {(trim_delays[1] - trim_delays[0]) / 127 * 1e12:.4f}")
    print(f"refd_edges_max = {edges_max}")
    print(f"code_step_after_refd_ps = {spacing * 1e12:.1f}")
    print(f"step_delay_error_ps = {step_error * 1e12:.2f}")
    print(f"power_mw = {-found['supply_current'] * corner['vdd'] * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
