import argparse
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import lock_meas, logic, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "benches" / "standins"
CORE = ROOT / "spice" / "pll_core.sp"
BLOCKS = ["bias", "dtc", "pfd", "pump_int", "pump_prop", "ring", "mmd", "clkout"]
DRIVER = ROOT / "benches" / "driver.sp"
BUFFER = "BUFx2_ASAP7_75t_R"

REFERENCE_PERIOD = 4e-9
NINT = 16
# 0.05 * 2^16 = 3276.8 is rounded to 3277, so the channel is 4.01250076 GHz
FRAC = 3277
TARGET = (NINT + FRAC / 2**16) / REFERENCE_PERIOD
STEP = 1e-12
LOOP_STEP = 2e-12
# stop times sit this far off the step grid, since a stop time on it aborts with a time step too small
OFF_GRID = 0.35
EDGE = 25e-12
SOURCE_OHMS = 200

START_ERROR = 50e-12
HOLD_NS = 14
HOLD_REFERENCE_DELAY = 1e-9
START_IGNORE = 0.5e-9
RELEASE_CYCLE = 2
SETTLE_NS = 190
BIAS_TOLERANCE = 0.01
SETTLE_BAND = 5e-12
LAST_CYCLES = 20

BAND_STEPS = 4
FIT_VOLTS = 0.04
RING_NS = 10
RING_START_NS = 2
RING_RISES = 10

# static controls of the lock runs, LSB first
DTC_TRIM = (0, 0)
PROP_TRIM = (0, 0, 0, 1)
BALANCE = (0, 0, 0, 1)


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @property
    def vmid(self):
        return 0.46 * self.vdd

    @property
    def vpm(self):
        return 0.5 * self.vdd


@dataclass
class RingFit:
    band: int
    vint: float
    frequency: float
    gain_int: float
    gain_prop: float
    vprop: float

    def parameters(self):
        return {"ring_f0": self.frequency, "ring_vint0": self.vint, "ring_gain_int": self.gain_int,
                "ring_vprop0": self.vprop, "ring_gain_prop": self.gain_prop}


@dataclass
class Loop:
    standins: list
    band: int
    vint: float
    vprop: float
    gain: int
    ring: RingFit = None
    dtc_fit: np.ndarray = None
    divider_delay: float = None
    cosim: list = field(default_factory=list)


def tie(bit):
    return "VDD" if bit else "VSS"


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def seconds(value):
    return f"{value:.10g}"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def off_grid(stop, step):
    return (np.floor(stop / step) + OFF_GRID) * step


def deck(corner, title, body, stop, saves, data, standins=(), solver="", step=STEP, start="uic"):
    """A transient deck around the corner's header and netlist; stand-ins are included first so they win.

    start is "uic" for a run from zero, or "" for a run from the operating point, whose .ic values then hold.
    """
    lines = [f"* {title}", f".include {corner.header}"]
    lines += [f".include {STANDINS / f'{block}_standin.sp'}" for block in standins]
    lines += [f".include {corner.netlist}", f".include {CORE}", f".include {DRIVER}", ""]
    lines += body
    # Loop runs use KLU, since the default solver crawls through long loop runs. Every node has a 1 Gohm shunt,
    # whose 0.35 nA moves VINT by less than 10 uV in a run. Breakpoints closer than minbreak are merged, because
    # the default of 10 delmin lets the time grid fall short of a source edge by 1e-21 s and abort there.
    lines += ["", f".options method=trap rshunt=1e9 minbreak=1e-16 {solver}".rstrip(),
              f".tran {seconds(step)} {seconds(off_grid(stop, step))} 0 {seconds(step)} {start}".rstrip(),
              "", ".control", "set num_threads=1", f"save {' '.join(saves)}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, name, text, expected_standins=(), minutes=100):
    """Run a deck and check that exactly the expected blocks were replaced by stand-ins."""
    start = cpu_seconds()
    log = ngspice.run(text, corner.folder, name, minutes=minutes)
    spent = cpu_seconds() - start
    replaced = set(re.findall(r"redefinition of \.subckt (\w+), ignored", log, flags=re.I))
    if replaced != {block.lower() for block in expected_standins}:
        raise ngspice.SimulationError(f"{name}: stand-ins {sorted(replaced)} replaced blocks, expected {sorted(expected_standins)}")
    return lock_meas.read_wrdata(corner.folder / f"{name}.txt"), spent


def edges(vectors, node, corner):
    """Rising edges at half supply, leaving out the first half nanosecond, where every node leaves zero."""
    found = lock_meas.rising_edges(vectors["time"], vectors[f"v({node})"], 0.5 * corner.vdd)
    return found[found > START_IGNORE]


# ring runs

def ring_deck(corner, name, points):
    """Ring instances, each at its own band, VINT and VPROP, loaded like the core."""
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0"]
    saves = []
    for k, (band, vint, vprop) in enumerate(points):
        band_nodes = " ".join(tie(bit) for bit in bits(band, 4))
        phases = " ".join(f"ph{k}_{i}" for i in range(8))
        body += [f"Vint{k} vint{k} VSS {seconds(vint)}", f"Vprop{k} vprop{k} VSS {seconds(vprop)}",
                 f"Xring{k} VDD VSS VDD vint{k} vprop{k} {band_nodes} {phases} ring"]
        body += [f"Cw{k}_{i} ph{k}_{i} VSS {{cwire}}" for i in range(8)]
        # kit buffers stand in for the divider and output buffer inputs
        body += [f"Xload{k}_0 VSS VDD ph{k}_0 load{k}_0 {BUFFER}", f"Xload{k}_4 VSS VDD ph{k}_4 load{k}_4 {BUFFER}"]
        saves.append(f"v(ph{k}_0)")
    return deck(corner, f"lock: ring frequencies, {len(points)} points", body, RING_NS * 1e-9, saves, f"{name}.txt")


def ring_frequencies(corner, name, points):
    """Frequency of each ring over the whole cycles after its start-up."""
    vectors, _ = simulate(corner, name, ring_deck(corner, name, points))
    result = []
    for k in range(len(points)):
        rises = edges(vectors, f"ph{k}_0", corner)
        rises = rises[rises > RING_START_NS * 1e-9]
        if rises.size < RING_RISES:
            raise lock_meas.MeasureError(f"{name}: ring {k} gave {rises.size} rising edges after its start-up")
        result.append(lock_meas.frequency(rises))
    return result


def choose_band(corner):
    """Binary search for the highest band at or below the target at VMID, then keep the nearer of it and the next."""
    low, high = 0, 15
    measured = {}
    for count in range(BAND_STEPS):
        band = (low + high + 1) // 2
        measured[band] = ring_frequencies(corner, f"band_{count}", [(band, corner.vmid, corner.vpm)])[0]
        if measured[band] <= TARGET:
            low = band
        else:
            high = band - 1
    for band in {low, min(low + 1, 15)} - set(measured):
        measured[band] = ring_frequencies(corner, f"band_{band}", [(band, corner.vmid, corner.vpm)])[0]
    return min({low, min(low + 1, 15)}, key=lambda band: abs(measured[band] - TARGET)), measured


def fit_ring(corner, band):
    """Frequency against VINT (quadratic) and VPROP (linear) about VMID and VPM in one band.

    The stand-in takes the VINT slope at the lock point, since the loop moves VINT by millivolts.
    """
    vints = [corner.vmid - FIT_VOLTS, corner.vmid, corner.vmid + FIT_VOLTS]
    points = [(band, v, corner.vpm) for v in vints] + [(band, corner.vmid, corner.vpm - FIT_VOLTS),
                                                       (band, corner.vmid, corner.vpm + FIT_VOLTS)]
    frequencies = ring_frequencies(corner, "ring_fit", points)
    curvature, slope, constant = np.polyfit(np.array(vints) - corner.vmid, frequencies[:3], 2)
    gain_prop = (frequencies[4] - frequencies[3]) / (2 * FIT_VOLTS)
    roots = [root.real for root in np.roots([curvature, slope, constant - TARGET])
             if abs(root.imag) < 1e-12 and abs(root.real) <= 3 * FIT_VOLTS]
    if not roots:
        raise lock_meas.MeasureError(f"band {band} does not reach {TARGET / 1e9:.4f} GHz within VMID +- {3 * FIT_VOLTS} V")
    offset = min(roots, key=abs)
    vint = corner.vmid + offset
    return RingFit(band, vint, TARGET, slope + 2 * curvature * offset, gain_prop, corner.vpm)


# dtc run

def dtc_delays(corner, codes):
    """Delay from REF to REF_D for static codes, one dtc each, sharing one bias block."""
    # a kit buffer on REF makes the default solver crawl here, so the source resistance drives REF directly
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0",
            "Xbias VDD VSS VDD IBN IBP VPM VPM_LO VPM_HI VMID bias",
            f"Vref ref_source VSS pulse(0 {{vdd}} 1n {seconds(EDGE)} {seconds(EDGE)} {seconds(REFERENCE_PERIOD / 2 - EDGE)} {seconds(REFERENCE_PERIOD)})",
            f"Rref ref_source REF {{{SOURCE_OHMS}*rscale}}", "Cw_ref REF VSS {cwire}"]
    saves = ["v(ref)"]
    for k, code in enumerate(codes):
        code_nodes = " ".join(tie(bit) for bit in bits(code, 7))
        trims = " ".join(tie(bit) for bit in DTC_TRIM)
        # 0.2 fF stands for the two-fin input inverter of the pfd
        body += [f"Xdtc{k} VDD VSS REF out{k} {code_nodes} {trims} IBN dtc", f"Cw_out{k} out{k} VSS {{cwire}}",
                 f"Cpfd{k} out{k} VSS {{0.2f*cscale}}"]
        saves.append(f"v(out{k})")
    vectors, _ = simulate(corner, "dtc_codes", deck(corner, "lock: dtc delay against code", body, 12e-9, saves, "dtc_codes.txt"))
    reference = edges(vectors, "ref", corner)
    delays = []
    for k in range(len(codes)):
        out = edges(vectors, f"out{k}", corner)
        differences = lock_meas.edge_differences(reference[1:], out[out > reference[1] - 1e-12])
        delays.append(float(np.mean(differences)))
    return delays


# divider run

def divider_delays(corner, vvp_folder):
    """CK to FB delay of the transistor divider and of the divider stand-in at P = 16."""
    vvp = logic.build_divider_standin(vvp_folder)
    period = 1 / TARGET
    ratio = " ".join(tie(bit) for bit in bits(NINT, 5))
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0",
            f"Vck ck_source VSS pulse(0 {{vdd}} 0.2n {seconds(EDGE)} {seconds(EDGE)} {seconds(period / 2 - EDGE)} {seconds(period)})",
            f"Rck ck_source ck_in {{{SOURCE_OHMS}*rscale}}", f"Xck VSS VDD ck_in CK {BUFFER}", "Cw_ck CK VSS {cwire}",
            f"Xmmd VDD VSS CK {ratio} FB mmd", "Cw_fb FB VSS {cwire}", f"Xfb_load VSS VDD FB fb_load {BUFFER}",
            f"Xstandin_load VSS VDD FB_STANDIN standin_load {BUFFER}"]
    body += logic.divider_standin_lines(vvp, "CK", [tie(bit) for bit in bits(NINT, 5)], "FB_STANDIN", corner.vdd)
    saves = ["v(ck)", "v(fb)", "v(fb_standin)"]
    vectors, _ = simulate(corner, "divider_delay", deck(corner, "lock: divider delay", body, 20e-9, saves, "divider_delay.txt",
                                                        solver="klu"))
    clock = edges(vectors, "ck", corner)
    result = []
    for node in ("fb", "fb_standin"):
        feedback = edges(vectors, node, corner)[1:]
        if feedback.size < 2:
            raise lock_meas.MeasureError(f"{node} has {feedback.size} rising edges after the first")
        counts = lock_meas.cycle_counts(feedback, clock)
        if np.any(counts != NINT):
            raise lock_meas.MeasureError(f"{node} divided by {counts.tolist()}, not {NINT}")
        before = np.searchsorted(clock, feedback) - 1
        result.append(float(np.mean(feedback - clock[before])))
    return result


COSIM_TOP = """`timescale 1ns/1ps

module lock_cosim #(
    parameter int NINT = 16,
    parameter int FRAC = 0,
    parameter int GAIN = 0,
    parameter real LOGIC_DELAY = 0.2,
    parameter real DIVIDER_DELAY = 0.2
) (
    input  logic [7:0]  din,
    output logic [12:0] dout
);

    logic [11:0] logic_out;
    logic [0:0]  divider_out;

    loop_logic #(.NINT(NINT), .FRAC(FRAC), .GAIN(GAIN)) control (.din(din[1:0]), .dout(logic_out));
    divider_standin divider (.din(din[7:2]), .dout(divider_out));

    assign #(LOGIC_DELAY) dout[11:0] = logic_out;
    assign #(DIVIDER_DELAY) dout[12] = divider_out[0];

endmodule
"""

def cosim_lines(corner, loop, folder):
    """The logic in d_cosim, and with a stand-in divider the divider too, in one Icarus simulation.

    ngspice crashes when a deck holds two Icarus instances, so the divider stand-in shares one top module
    with the logic. It then reads the ring phase inside the core by its flattened name.
    """
    p_nodes = [f"P{i}" for i in range(5)]
    code_nodes = [f"CODE{i}" for i in range(7)]
    if "mmd" not in loop.standins:
        vvp = logic.build(folder, NINT, FRAC, loop.gain)
        return logic.bridge_lines(vvp, "FB", "reset_n", p_nodes, code_nodes, corner.vdd)
    top = folder / "lock_cosim.sv"
    top.write_text(COSIM_TOP)
    vvp = logic.compile_vvp([*logic.SOURCES, logic.DIVIDER_STANDIN, top], "lock_cosim", folder / "lock_cosim.vvp",
                            {"NINT": NINT, "FRAC": FRAC, "GAIN": loop.gain, "LOGIC_DELAY": f"{logic.LOGIC_DELAY * 1e9:.4f}",
                             "DIVIDER_DELAY": f"{loop.divider_delay * 1e9:.4f}"})
    inputs = {"read_p4": "P4", "read_p3": "P3", "read_p2": "P2", "read_p1": "P1", "read_p0": "P0",
              "read_ck": "xcore.ph0", "read_reset": "reset_n", "read_fb": "FB"}
    lines = []
    for net, node in inputs.items():
        lines += logic.input_bridge(net, node, f"{net}_d", corner.vdd)
    outputs = ["cosim_fb_out"] + [f"cosim_code{i}" for i in range(6, -1, -1)] + [f"cosim_p{i}_out" for i in range(4, -1, -1)]
    lines += [f"Acosim [{' '.join(f'{net}_d' for net in inputs)}] [{' '.join(outputs)}] lock_cosim",
              f'.model lock_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={seconds(STEP)}']
    lines += logic.output_stage("cosim", outputs[::-1], [*p_nodes, *code_nodes, "FB"], corner.vdd, "VDD", "VSS")
    return lines


# closed loop

def loop_deck(corner, loop, name, stop, reference_delay, release):
    ports = ["VDD", "VSS", "REF", "FB", "SIGN", "CLKOUT", "VINT", "VPROP"]
    ports += [f"P{i}" for i in range(5)] + [f"CODE{i}" for i in range(7)]
    ports += [tie(bit) for bit in bits(loop.band, 4)] + [tie(bit) for bit in DTC_TRIM]
    ports += [tie(bit) for bit in PROP_TRIM] + [tie(bit) for bit in BALANCE]
    ports += ["VDD", "VSS", "HOLD", "PEN", "VSS", "VSS", "VDD"]
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0",
            f"Xcore {' '.join(ports)} pll_core",
            "Cload CLKOUT VSS {20f*cscale}",
            "",
            "* reference",
            f"Vref ref_source VSS pulse(0 {{vdd}} {seconds(reference_delay)} {seconds(EDGE)} {seconds(EDGE)} "
            f"{seconds(REFERENCE_PERIOD / 2 - EDGE)} {seconds(REFERENCE_PERIOD)})",
            f"Rref ref_source ref_in {{{SOURCE_OHMS}*rscale}}",
            "Cw_ref_in ref_in VSS {cwire}",
            "Xref VDD VSS ref_in REF driver",
            "",
            "* sequencer: logic reset, then both pumps released at one instant",
            "Vreset reset_n VSS pwl(0 0 0.3n 0 0.325n {vdd})",
            f"Vhold hold_source VSS pwl(0 {{vdd}} {seconds(release)} {{vdd}} {seconds(release + EDGE)} 0)",
            f"Rhold hold_source hold_in {{{SOURCE_OHMS}*rscale}}",
            "Cw_hold_in hold_in VSS {cwire}",
            "Xhold VDD VSS hold_in HOLD driver",
            f"Vpen pen_source VSS pwl(0 0 {seconds(release)} 0 {seconds(release + EDGE)} {{vdd}})",
            f"Rpen pen_source pen_in {{{SOURCE_OHMS}*rscale}}",
            "Cw_pen_in pen_in VSS {cwire}",
            "Xpen VDD VSS pen_in PEN driver",
            "",
            "* logic"]
    body += loop.cosim
    if loop.ring is not None and "ring" in loop.standins:
        body += ["", *(f".param {key}={seconds(value)}" for key, value in loop.ring.parameters().items())]
    body += ["", f".ic v(vint)={seconds(loop.vint)} v(vprop)={seconds(loop.vprop)}"]
    saves = ["v(ref)", "v(xcore.ref_d)", "v(fb)", "v(xcore.ph0)", "v(vint)", "v(vprop)", "v(hold)",
             "v(xcore.ibn)", "v(xcore.ibp)"]
    saves += [f"v(p{i})" for i in range(5)] + [f"v(code{i})" for i in range(7)]
    return deck(corner, f"lock: closed loop, stand-ins {', '.join(loop.standins) or 'none'}", body, stop, saves,
                f"{name}.txt", standins=loop.standins, solver="klu", step=LOOP_STEP, start="")


def ratios(vectors, feedback, corner):
    """The P value set just after each FB edge, read 1.5 ns later."""
    later = feedback + 1.5e-9
    value = np.zeros(later.size, dtype=int)
    for i in range(5):
        level = np.interp(later, vectors["time"], vectors[f"v(p{i})"])
        value += (level > 0.5 * corner.vdd).astype(int) << i
    return value


def cycle_check(vectors, corner, start):
    """Division cycles from start on, and how many of them counted exactly P ring cycles."""
    ring = edges(vectors, "xcore.ph0", corner)
    feedback = edges(vectors, "fb", corner)
    # an FB edge in the last ring cycle of the run closes no countable cycle
    feedback = feedback[(feedback >= start) & (feedback <= ring[-1])]
    counts = lock_meas.cycle_counts(feedback, ring)
    expected = ratios(vectors, feedback[:-1], corner)
    return counts, expected


def phase_errors(vectors, corner, start):
    """FB minus REF_D for each REF_D edge from start on."""
    reference = edges(vectors, "xcore.ref_d", corner)
    # a REF_D edge in the last half cycle may have its FB edge after the stop
    end = vectors["time"][-1] - 0.5 * REFERENCE_PERIOD
    reference = reference[(reference >= start) & (reference < end)]
    feedback = edges(vectors, "fb", corner)
    return reference, lock_meas.edge_differences(reference, feedback)


def run_loop(corner, loop, name, stop, reference_delay, release, minutes=100):
    text = loop_deck(corner, loop, name, stop, reference_delay, release)
    return simulate(corner, name, text, expected_standins=loop.standins, minutes=minutes)


def code_after(vectors, time, corner):
    value = 0
    for i in range(7):
        value += int(np.interp(time, vectors["time"], vectors[f"v(code{i})"]) > 0.5 * corner.vdd) << i
    return value


def placement(corner, loop, vectors, release_cycle, error):
    """Reference source delay and release time that put REF_D error ahead of FB at the release cycle.

    The ring, divider and logic do not see REF while both pumps are held, so FB repeats in the second run.
    The DTC delay comes from the code the logic set one cycle before, through the fit of the dtc run.
    """
    feedback = edges(vectors, "fb", corner)
    if feedback.size <= release_cycle:
        raise lock_meas.MeasureError(f"the held run has {feedback.size} FB edges, need {release_cycle + 1}")
    reference = edges(vectors, "ref", corner)
    buffer = reference[0] - HOLD_REFERENCE_DELAY
    code = code_after(vectors, feedback[release_cycle - 1] + 1.5e-9, corner)
    wanted = feedback[release_cycle] - error - np.polyval(loop.dtc_fit, code)
    source = wanted - buffer
    cycles = np.floor((source - 0.3e-9) / REFERENCE_PERIOD)
    return source - cycles * REFERENCE_PERIOD, feedback[release_cycle - 1] + 0.5 * REFERENCE_PERIOD


def bias_point(corner):
    """IBN and IBP of the bias block alone at its operating point."""
    lines = ["* lock: bias operating point", f".include {corner.header}", f".include {corner.netlist}", "",
             "Vdd VDD VSS {vdd}", "Vss VSS 0 0", "Xbias VDD VSS VDD IBN IBP VPM VPM_LO VPM_HI VMID bias",
             "Cw_ibn IBN VSS {cwire}", "Cw_ibp IBP VSS {cwire}", "",
             ".options rshunt=1e9", ".op", "", ".control", "set num_threads=1", "run",
             "let bias_ibn = v(ibn)", "let bias_ibp = v(ibp)", "print bias_ibn bias_ibp", ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), corner.folder, "bias_point")
    found = ngspice.values(log, ["bias_ibn", "bias_ibp"])
    return found["bias_ibn"], found["bias_ibp"]


def check_bias(corner, vectors, time, bias):
    """Bias lines of the loop at release against the bias block's own operating point."""
    figures = {}
    for line, wanted in zip(("ibn", "ibp"), bias):
        level = float(np.interp(time, vectors["time"], vectors[f"v(xcore.{line})"]))
        figures[f"release_{line}_v"] = level
        figures[f"bias_{line}_v"] = wanted
        if abs(level - wanted) > BIAS_TOLERANCE * abs(wanted):
            report("", figures)
            raise lock_meas.MeasureError(f"{line.upper()} is {level:.4g} V at release against {wanted:.4g} V "
                                         f"at the bias block's operating point")
    return figures


def hold_frequency(corner, vectors):
    """Ring frequency over the whole division cycles of a held run."""
    feedback = edges(vectors, "fb", corner)
    ring = edges(vectors, "xcore.ph0", corner)
    if feedback.size < 3:
        raise lock_meas.MeasureError(f"the held run has {feedback.size} FB edges")
    return lock_meas.frequency(ring[(ring > feedback[1]) & (ring < feedback[-1])])


def settle(corner, loop, stop_ns, bias=None):
    """The settling run: held run, then the loop released with a START_ERROR lead of REF_D.

    Figures are returned whether or not the loop settled; a missing edge or an abort raises.
    """
    held, held_cpu = run_loop(corner, loop, "settle_hold", HOLD_NS * 1e-9, HOLD_REFERENCE_DELAY, 1e-6)
    figures = {"hold_frequency_ghz": hold_frequency(corner, held) / 1e9,
               "hold_cpu_s_per_ns": held_cpu / HOLD_NS}
    report("", figures)
    reference_delay, release = placement(corner, loop, held, RELEASE_CYCLE, START_ERROR)
    vectors, spent = run_loop(corner, loop, "settle", release + stop_ns * 1e-9, reference_delay, release)
    simulated = vectors["time"][-1]
    if bias is not None:
        figures.update(check_bias(corner, vectors, release, bias))
    reference, errors = phase_errors(vectors, corner, release)
    counts, expected = cycle_check(vectors, corner, release)
    lock = lock_meas.lock_figures(reference, errors, release, SETTLE_BAND, LAST_CYCLES)
    figures.update({"phase_error_ps": lock["phase_error"] * 1e12,
                    "mean_error_ps": lock["mean_error"] * 1e12,
                    "start_error_ps": errors[0] * 1e12,
                    "settled": lock["settled"],
                    "settle_ns": lock["settle_time"] * 1e9,
                    "count_ok_cycles": int(np.count_nonzero(counts == expected)),
                    "count_cycles": int(counts.size),
                    "release_ns": release * 1e9,
                    "run_ns": simulated * 1e9,
                    "cpu_s_per_ns": spent / (simulated * 1e9),
                    "sim_cpu_s": held_cpu + spent})
    return figures


def presets(corner, loop):
    """Band, VINT and ring fit from ring runs, DTC gain from a dtc run, all at this corner."""
    band, measured = choose_band(corner)
    fit = fit_ring(corner, band)
    loop.band, loop.vint, loop.ring = band, fit.vint, fit
    codes = (0, 64, 127)
    delays = dtc_delays(corner, codes)
    lsb = (delays[2] - delays[0]) / 127
    loop.dtc_fit = np.polyfit(codes, delays, 2)
    loop.gain = int(round(32 / TARGET / lsb))
    return {"band": band, "band_vmid_ghz": measured[band] / 1e9, "preset_vint": fit.vint,
            "ring_gain_int_ghz_per_v": fit.gain_int / 1e9, "ring_gain_prop_ghz_per_v": fit.gain_prop / 1e9,
            "dtc_lsb_ps": lsb * 1e12, "dtc_t0_ps": delays[0] * 1e12, "gain_codes": loop.gain / 32}


def report(prefix, figures):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="closed loop lock at 4.0125 GHz")
    parser.add_argument("--standins", nargs="+", choices=BLOCKS,
                        help="run only the settling loop, with these blocks as stand-ins")
    arguments = parser.parse_args()

    told = ngspice.corner()
    corner = Corner(told["name"], told["vdd"], told["header"], told["netlist"], told["dir"])
    corner.folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()

    loop = Loop(standins=[], band=0, vint=corner.vmid, vprop=corner.vpm, gain=0)
    report("", presets(corner, loop))
    bias = bias_point(corner)

    if arguments.standins:
        settled = standin_loop(corner, loop, arguments.standins, bias)
        report("standin_run_", settled)
        return

    # whole transistor loop, one run from the operating point
    loop.cosim = cosim_lines(corner, loop, corner.folder)
    settled = settle(corner, loop, SETTLE_NS, bias)
    report("", {key: value for key, value in settled.items() if not key.startswith("hold_")})
    print(f"cpu_s = {cpu_seconds() - start:.6g}")


def standin_loop(corner, loop, standins, bias):
    """The settling loop with the given blocks replaced by stand-ins fitted at this corner."""
    fitted = Loop(standins=list(standins), band=loop.band, vint=loop.ring.vint, vprop=corner.vpm, gain=loop.gain,
                  ring=loop.ring, dtc_fit=loop.dtc_fit)
    if "mmd" in standins:
        transistor, standin = divider_delays(corner, corner.folder)
        fitted.divider_delay = logic.LOGIC_DELAY + transistor - standin - STEP
        if fitted.divider_delay < 0:
            raise lock_meas.MeasureError(f"the divider stand-in is {-fitted.divider_delay * 1e12:.1f} ps too slow")
    fitted.cosim = cosim_lines(corner, fitted, corner.folder)
    return settle(corner, fitted, SETTLE_NS, bias)


if __name__ == "__main__":
    main()
