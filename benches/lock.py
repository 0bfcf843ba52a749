import argparse
import importlib.util
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import fit, lock_meas, logic, model_run, ngspice, step_fit, wrdata  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STANDINS = ROOT / "benches" / "standins"
CORE = ROOT / "spice" / "pll_core.sp"
DRIVER = ROOT / "benches" / "driver.sp"
BUFFER = "BUFx2_ASAP7_75t_R"

REFERENCE_PERIOD = 4e-9
NINT = 16
# 0.05 * 2^16 = 3276.8 is rounded to 3277, so the channel is 4.01250076 GHz
FRAC = 3277
TARGET = (NINT + FRAC / 2**16) / REFERENCE_PERIOD
STEP = 1e-12
# FB and REF_D within 0.5 ps and the ring period within 0.05 % of a 1 ps run: 2.5 ps held with trap at
# 0.22 ps, 0.09 ps and 0.036 %, while 3 ps gave 0.56 ps and 0.057 % and gear at 3 ps 0.23 %
LOOP_STEP = 2.5e-12
# a release run that stops with a time step too small is repeated once at this maximum step
REPEAT_STEP = 2.4e-12
# stop times sit this far off the step grid, since a stop time on it aborts with a time step too small
OFF_GRID = 0.35
EDGE = 25e-12
SOURCE_OHMS = 200

START_ERROR = 50e-12
# pll_logic leaves reset on the second FB edge, and its code follows the modulator from the third on, so the
# loop is released after that edge and the held run holds the FB edge that the release is placed against
HOLD_NS = 17.5
# steps of the default-solver run that finds the held run's operating point where KLU does not
START_STEPS = 8
HOLD_REFERENCE_DELAY = 1e-9
START_IGNORE = 0.5e-9
# the ring's frequency is read from here on in held runs, after the start from the operating point
FREQUENCY_START = 1.5e-9
RELEASE_CYCLE = 3
BIAS_TOLERANCE = 0.01
SETTLE_BAND = 5e-12
# the release frequency error that the step fit holds must agree with the held run's within this
RELEASE_AGREEMENT = 20e-6
RELEASE_WINDOW = 6e-9
# The carried run pauses after the FB edge before the release cycle, once the logic has set P and CODE for the
# next cycle, then gives VINT its correction as a charge on the charge source and places the release.
FIRST_PAUSE = 10e-9
# P and CODE of a cycle are read this long after the FB edge that opens it
CODE_SET = 1.5e-9
PAUSE_AFTER = 1.6e-9
PAUSE_LATEST = 1.75e-9
CHARGE_SOURCE = "Ivint"
CHARGE_DELAY = 10e-12
CHARGE_FLAT = 75e-12
# VINT after the charge is read this long after it
CHARGE_SETTLE = 0.1e-9
PLACEMENT_TOLERANCE = 5e-12
LAST_CYCLES = 20
# cycles after release, for the rms of the last 20 once settled and a step fit of 40 or more
SETTLE_CYCLES = 40
# the step fits span these many cycles after release, and model_agreement takes the worse
FIT_CYCLES = (30, 40)


K_TARGET = 0.157
# The model locks from its manual start for this long before its phase step. At slow its slow pole lies near
# 0.97 a cycle, and 1 us after the start its error still walked 17 ppm.
MODEL_STEP_TIME = 3e-6
# the lock check before the step: two halves of two modulator cycles each, and the drift allowed
MODEL_LOCK_CYCLES = 80
MODEL_LOCK_PPM = 1.0
RP_VOLTS = 0.02

# static DTC trim of the lock runs, LSB first
DTC_TRIM = (0, 0)
# outputs of the PFD's phase flops, each with its complement ending in b
PFD_FLOPS = ("qu", "qd")


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    # design levels until the bias block's own are known
    vmid: float = None
    vpm: float = None

    def __post_init__(self):
        self.vmid = 0.46 * self.vdd if self.vmid is None else self.vmid
        self.vpm = 0.5 * self.vdd if self.vpm is None else self.vpm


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
    trim: int = 8
    bal: int = 8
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


def off_grid(stop, step):
    return (np.floor(stop / step) + OFF_GRID) * step


def deck(corner, title, body, stop, saves, data, standins=(), solver="", step=STEP, start="uic", snapshot=None,
         control=True):
    """A transient deck around the corner's header and netlist; stand-ins are included first so they win.

    start is "uic" for a run from zero, or "" for a run from the operating point, whose .ic values then hold.
    snapshot names a binary raw file of every vector, written after the run. Without control the deck holds
    no control section, for a session that runs it command by command.
    """
    lines = [f"* {title}", f".include {corner.header}"]
    lines += [f".include {STANDINS / f'{block}_standin.sp'}" for block in standins]
    lines += [f".include {corner.netlist}", f".include {CORE}", f".include {DRIVER}", ""]
    lines += body
    # Loop runs use KLU, since the default solver crawls through long loop runs. Every node has a 1 Gohm shunt,
    # whose 0.35 nA moves VINT by less than 10 uV in a run. Breakpoints closer than minbreak are merged, because
    # the default of 10 delmin lets the time grid fall short of a source edge by 1e-21 s and abort there.
    lines += ["", f".options method=trap rshunt=1e9 minbreak=1e-16 {solver}".rstrip(),
              f".tran {seconds(step)} {seconds(off_grid(stop, step))} 0 {seconds(step)} {start}".rstrip()]
    if not control:
        return "\n".join(lines + [".end", ""])
    lines += ["", ".control", "set num_threads=1", "save all" if snapshot else f"save {' '.join(saves)}", "run",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(saves)}"]
    if snapshot:
        lines += ["set filetype=binary", f"write {snapshot}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, name, text, expected_standins=(), minutes=100):
    """Run a deck and check that exactly the expected blocks were replaced by stand-ins."""
    start = ngspice.cpu_seconds()
    log = ngspice.run(text, corner.folder, name, minutes=minutes)
    spent = ngspice.cpu_seconds() - start
    replaced = set(re.findall(r"redefinition of \.subckt (\w+), ignored", log, flags=re.I))
    if replaced != {block.lower() for block in expected_standins}:
        raise ngspice.SimulationError(f"{name}: stand-ins {sorted(replaced)} replaced blocks, expected {sorted(expected_standins)}")
    return wrdata.read_table(corner.folder / f"{name}.txt"), spent


def edges(vectors, node, corner):
    """Rising edges at half supply, leaving out the first half nanosecond, where every node leaves zero."""
    found = lock_meas.rising_edges(vectors["time"], vectors[f"v({node})"], 0.5 * corner.vdd)
    return found[found > START_IGNORE]


# proportional pump and bias operating point

def pump_point(corner, codes, name, resistance=True):
    """Proportional pump current at the given TRIM codes, its Rp, and IBN and IBP of the bias, from one .op.

    Each pump is cut off the PFD and drives its own UP or DN switch into VPROP held at VPM, so its whole
    current flows in the source on VPROP. Two idle pumps with VPROP RP_VOLTS above and below VPM give Rp.
    """
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0", "Xbias VDD VSS VDD IBN IBP VPM VPM_LO VPM_HI VMID bias",
            "Cw_ibn IBN VSS {cwire}", "Cw_ibp IBP VSS {cwire}"]
    cases = [(f"up{code}", code, "VDD", "VSS", 0.0) for code in codes]
    cases += [(f"down{code}", code, "VSS", "VDD", 0.0) for code in codes]
    if resistance:
        cases += [("rp_high", 8, "VSS", "VSS", RP_VOLTS), ("rp_low", 8, "VSS", "VSS", -RP_VOLTS)]
    for case, code, force_up, force_down, offset in cases:
        trims = " ".join(tie(bit) for bit in bits(code, 4))
        body += [f"Xpump_{case} VDD VSS VSS VSS VDD {trims} IBN IBP VSS vpm_{case} vprop_{case} VDD {force_up} "
                 f"{force_down} pump_prop",
                 f"Vvpm_{case} vpm_{case} VSS {seconds(corner.vpm)}",
                 f"Vvprop_{case} vprop_{case} VSS {seconds(corner.vpm + offset)}"]
    names = [case[0] for case in cases]
    # the op command in the control section, since batch mode would run a .op line a second time
    lines = ["* lock: proportional pump currents and bias lines", f".include {corner.header}",
             f".include {corner.netlist}", "", *body, "",
             ".options rshunt=1e9", "", ".control", "set num_threads=1", "op",
             "let bias_ibn = v(ibn)", "let bias_ibp = v(ibp)", "print bias_ibn bias_ibp"]
    lines += [f"let pump_{case} = i(vvprop_{case})" for case in names]
    lines += [f"print pump_{case}" for case in names]
    lines += [".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), corner.folder, name)
    found = ngspice.values(log, ["bias_ibn", "bias_ibp"] + [f"pump_{case}" for case in names])
    # the source current is positive where the pump drives current into VPROP
    result = {"up": {code: found[f"pump_up{code}"] for code in codes},
              "down": {code: found[f"pump_down{code}"] for code in codes},
              "bias": (found["bias_ibn"], found["bias_ibp"])}
    if resistance:
        difference = found["pump_rp_low"] - found["pump_rp_high"]
        if not difference > 0:
            raise MeasurementError(f"the idle pumps drew {difference:.4g} A more at the lower VPROP, "
                                         f"so Rp is not read")
        result["rp"] = 2 * RP_VOLTS / difference
    return result


def choose_trim(params, gain_prop):
    """TRIM whose K = Ip*Rp*kappa_p is nearest K_TARGET, from the fitted pump currents and this band's kappa_p."""
    pump = params["pump_prop"]
    down = [-current for current in pump["down_a"]]
    gains = lock_meas.proportional_gains(pump["up_a"], down, pump["rp_ohm"], gain_prop, TARGET)
    measured = dict(enumerate(gains))
    trim = lock_meas.nearest(measured, K_TARGET)
    return trim, measured[trim], 0.5 * (pump["up_a"][trim] + pump["down_a"][trim]), pump["rp_ohm"]


# divider run

def divider_delays(corner, vvp_folder):
    """CK to FB delay of the transistor divider and of the divider stand-in at P = 16."""
    vvp = logic.build_divider_standin(vvp_folder)
    period = 1 / TARGET
    ratio = " ".join(tie(bit) for bit in bits(NINT, 5))
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0",
            f"Vck ck_source VSS pulse(0 {{vdd}} 0.2n {seconds(EDGE)} {seconds(EDGE)} {seconds(period / 2 - EDGE)} {seconds(period)})",
            f"Rck ck_source ck_in {{{SOURCE_OHMS}*rscale}}", f"Xck VSS VDD ck_in CK {BUFFER}", "Cw_ck CK VSS {cwire}",
            f"Xmmd VDD VSS CK {ratio} VSS VSS FB mmd", "Cw_fb FB VSS {cwire}", f"Xfb_load VSS VDD FB fb_load {BUFFER}",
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
            raise MeasurementError(f"{node} has {feedback.size} rising edges after the first")
        counts, right = lock_meas.division_check(feedback, clock, np.full(feedback.size - 1, NINT))
        if right != counts.size:
            raise MeasurementError(f"{node} divided by {counts.tolist()}, not {NINT}")
        result.append(lock_meas.mean_delay_after(clock, feedback))
    return result


def cosim_lines(corner, loop, folder):
    """pll_logic in d_cosim, started in manual mode at the loop's presets, and with a stand-in divider the
    divider too. The logic's ratio and code drive P and CODE through kit-device drivers. BAND, TRIM and BAL
    are tied in the deck to the same codes that the logic puts out in manual mode.
    """
    divider = "mmd" in loop.standins
    vvp = logic.build_cosim(folder, NINT, FRAC, loop.gain, loop.band, loop.trim, loop.bal,
                            loop.divider_delay if divider else None)
    return logic.cosim_lines(vvp, "FB", "reset_n", "REF", "SIGN", "TRIP", [f"P{i}" for i in range(5)],
                             [f"CODE{i}" for i in range(7)], corner.vdd, ck="xcore.ph0" if divider else None)


# closed loop

def control_source(name, node, rise, fall):
    """A bench control through its source resistance and a driver: low, high at rise, low again at fall."""
    levels = f"pwl(0 0 {seconds(rise)} 0 {seconds(rise + EDGE)} {{vdd}}"
    if fall is not None:
        levels += f" {seconds(fall)} {{vdd}} {seconds(fall + EDGE)} 0"
    return [f"V{name} {name}_source VSS {levels})", f"R{name} {name}_source {name}_in {{{SOURCE_OHMS}*rscale}}",
            f"Cw_{name}_in {name}_in VSS {{cwire}}", f"X{name} VDD VSS {name}_in {node} driver"]


def loop_deck(corner, loop, name, stop, reference_delay, release, step=LOOP_STEP, nodeset=None, snapshot=None,
              solver="klu", carried=False):
    ports = ["VDD", "VSS", "REF", "FB", "SIGN", "CLKOUT", "VINT", "VPROP"]
    ports += [f"P{i}" for i in range(5)] + [f"CODE{i}" for i in range(7)]
    ports += [tie(bit) for bit in bits(loop.band, 4)] + [tie(bit) for bit in DTC_TRIM]
    ports += [tie(bit) for bit in bits(loop.trim, 4)] + [tie(bit) for bit in bits(loop.bal, 4)]
    ports += ["VDD", "ARM", "HOLD", "PEN", "VSS", "VSS", "VSS", "VSS", "VSS", "VDD", "TRIP"]
    body = [f"Vdd VDD VSS {{vdd}}", "Vss VSS 0 0",
            f"Xcore {' '.join(ports)} pll_core",
            "Cload CLKOUT VSS {20f*cscale}",
            "Cw_trip TRIP VSS {cwire}",
            "",
            "* reference",
            f"Vref ref_source VSS pulse(0 {{vdd}} {seconds(reference_delay)} {seconds(EDGE)} {seconds(EDGE)} "
            f"{seconds(REFERENCE_PERIOD / 2 - EDGE)} {seconds(REFERENCE_PERIOD)})",
            f"Rref ref_source ref_in {{{SOURCE_OHMS}*rscale}}",
            "Cw_ref_in ref_in VSS {cwire}",
            "Xref VDD VSS ref_in REF driver",
            "",
            "* sequencer: logic reset, then both pumps released and the watchdog armed at one instant",
            "Vreset reset_n VSS pwl(0 0 0.3n 0 0.325n {vdd})",
            f"Vhold hold_source VSS pwl(0 {{vdd}} {seconds(release)} {{vdd}} {seconds(release + EDGE)} 0)",
            f"Rhold hold_source hold_in {{{SOURCE_OHMS}*rscale}}",
            "Cw_hold_in hold_in VSS {cwire}",
            "Xhold VDD VSS hold_in HOLD driver",
            *control_source("pen", "PEN", release, None),
            *control_source("arm", "ARM", release, None),
            "",
            "* logic"]
    if carried:
        # idle until the session gives it the charge that moves VINT onto its release value
        body[-1:-1] = ["* VINT correction of the carried run", f"{CHARGE_SOURCE} 0 VINT pwl(0 0 1 0)", ""]
    body += loop.cosim
    if loop.ring is not None and "ring" in loop.standins:
        body += ["", *(f".param {key}={seconds(value)}" for key, value in loop.ring.parameters().items())]
    start = f".ic v(vint)={seconds(loop.vint)} v(vprop)={seconds(loop.vprop)}"
    if "ring" not in loop.standins:
        # the ring leaves its operating point from one stage held low, since from the balanced point its start
        # follows the solver's rounding and so differs between runs that differ in a source edge
        start += f" v(xcore.ph0)=0 v(xcore.ph4)={seconds(corner.vdd)}"
    if "pfd" not in loop.standins:
        # with ARM on its own node the operating point diverges in the watchdog during source stepping,
        # so the kill latch is given its cleared state, the one it takes while ARM is low
        start += f" v(xcore.xpfd.kill)=0 v(xcore.xpfd.killb)={seconds(corner.vdd)}"
        # the phase flops settle half-way between their states at the operating point, so both start cleared
        start += "".join(f" v(xcore.xpfd.{flop})=0 v(xcore.xpfd.{flop}b)={seconds(corner.vdd)}"
                         for flop in PFD_FLOPS)
    body += ["", start]
    # the held run's starting point as the guess, because the loop's own operating point converges only by luck
    # once its .ic values differ
    if nodeset:
        entries = [f"v({node})={seconds(value)}" for node, value in nodeset.items()]
        body += [f".nodeset {' '.join(entries[i:i + 8])}" for i in range(0, len(entries), 8)]
    return deck(corner, f"lock: closed loop, stand-ins {', '.join(loop.standins) or 'none'}", body, stop,
                loop_saves(loop), f"{name}.txt", standins=loop.standins, solver=solver, step=step, start="",
                snapshot=snapshot, control=not carried)


def loop_saves(loop):
    saves = ["v(ref)", "v(xcore.ref_d)", "v(fb)", "v(xcore.ph0)", "v(vint)", "v(vprop)", "v(hold)", "v(arm)",
             "v(xcore.ibn)", "v(xcore.ibp)"]
    if "pfd" not in loop.standins:
        saves.append("v(xcore.xpfd.kill)")
    return saves + [f"v(p{i})" for i in range(5)] + [f"v(code{i})" for i in range(7)]


def bus(vectors, prefix, width, times, corner):
    levels = [vectors[f"v({prefix}{i})"] for i in range(width)]
    return lock_meas.bus_values(vectors["time"], levels, times, 0.5 * corner.vdd)


def cycle_check(vectors, corner, start):
    """Division cycles from start on, and how many of them counted exactly the P that the logic set.

    P is read 1.5 ns after the FB edge that opens each cycle, once the logic has set it.
    """
    ring = edges(vectors, "xcore.ph0", corner)
    feedback = edges(vectors, "fb", corner)
    # an FB edge in the last ring cycle of the run closes no countable cycle
    feedback = feedback[(feedback >= start) & (feedback <= ring[-1])]
    return lock_meas.division_check(feedback, ring, bus(vectors, "p", 5, feedback[:-1] + 1.5e-9, corner))


def phase_errors(vectors, corner, start):
    """FB minus REF_D for each REF_D edge from start on."""
    reference = edges(vectors, "xcore.ref_d", corner)
    # a REF_D edge in the last half cycle may have its FB edge after the stop
    end = vectors["time"][-1] - 0.5 * REFERENCE_PERIOD
    reference = reference[(reference >= start) & (reference < end)]
    feedback = edges(vectors, "fb", corner)
    return reference, lock_meas.edge_differences(reference, feedback)


def run_loop(corner, loop, name, stop, reference_delay, release, minutes=100, step=LOOP_STEP, nodeset=None,
             snapshot=None, solver="klu"):
    text = loop_deck(corner, loop, name, stop, reference_delay, release, step, nodeset, snapshot, solver)
    return simulate(corner, name, text, expected_standins=loop.standins, minutes=minutes)


def placement(corner, loop, feedback, vectors, release_cycle, error):
    """Reference source delay and release time that put REF_D error ahead of FB at the release cycle.

    The ring, divider and logic do not see REF while both pumps are held, so FB repeats in the next run
    (moved only by the VINT correction, which feedback already holds). The DTC delay comes from the code
    that the logic set one cycle before, through the fit of the dtc run.
    """
    # a division cycle cut short by the start from the operating point is left out
    feedback = feedback[feedback > FREQUENCY_START]
    if feedback.size <= release_cycle:
        raise MeasurementError(f"the held run has {feedback.size} FB edges after its start, "
                                     f"need {release_cycle + 1}")
    reference = edges(vectors, "ref", corner)
    buffer = reference[0] - HOLD_REFERENCE_DELAY
    # the DTC's own delay in the held run at the code of the release cycle, where a REF edge saw that code
    dtc = lock_meas.delay_in_window(reference, edges(vectors, "xcore.ref_d", corner),
                                    feedback[release_cycle - 1] + 0.6e-9, feedback[release_cycle] + 0.2e-9)
    if dtc is None:
        code = int(bus(vectors, "code", 7, feedback[release_cycle - 1] + 1.5e-9, corner)[0])
        dtc = float(np.polyval(loop.dtc_fit, code))
    delay = lock_meas.reference_delay(feedback[release_cycle], error, dtc, buffer, REFERENCE_PERIOD, 0.3e-9)
    return delay, feedback[release_cycle - 1] + 0.5 * REFERENCE_PERIOD


def check_bias(corner, vectors, time, bias, prefix):
    """Bias lines of the loop at release against the bias block's own operating point."""
    figures = {}
    for line, wanted in zip(("ibn", "ibp"), bias):
        level = float(np.interp(time, vectors["time"], vectors[f"v(xcore.{line})"]))
        figures[f"release_{line}_v"] = level
        figures[f"bias_{line}_v"] = wanted
        if abs(level - wanted) > BIAS_TOLERANCE * abs(wanted):
            report(prefix, figures)
            raise MeasurementError(f"{line.upper()} is {level:.4g} V at release against {wanted:.4g} V "
                                         f"at the bias block's operating point")
    return figures


HELD_NODES = ("v(vint)", "v(vprop)", "v(xcore.ph0)", "v(xcore.ph4)", "v(xcore.xpfd.kill)", "v(xcore.xpfd.killb)",
              *(f"v(xcore.xpfd.{flop}{end})" for flop in PFD_FLOPS for end in ("", "b")))


def start_guess(path):
    """Node voltages at the start of a held run, less the devices' internal nodes and those that .ic sets."""
    guess = {}
    for name, value in wrdata.read_raw_start(path).items():
        if name.startswith("v(") and "#" not in name and name not in HELD_NODES:
            guess[name[2:-1]] = value
    if not guess:
        raise MeasurementError(f"{path} holds no node voltages")
    return guess


def ring_edges(vectors, corner, start, end):
    ring = edges(vectors, "xcore.ph0", corner)
    return ring[(ring > start) & (ring < end)]


def release_run(corner, loop, tag, stop, reference_delay, release, nodeset, prefix):
    """The released run, repeated once from the same held state at REPEAT_STEP where it stops with a time step
    too small. Returns the run and its CPU seconds with any repeat, and prints the count of repeats.

    A Newton solve that runs away leaves the kit's compiled devices at its last iterate, which ngspice does not
    reset on a retry, so a shorter step at that point never recovers and another maximum step is tried instead.
    """
    start = ngspice.cpu_seconds()
    try:
        vectors, _ = run_loop(corner, loop, tag, stop, reference_delay, release, nodeset=nodeset)
        report(prefix, {"release_repeats": 0})
        return vectors, ngspice.cpu_seconds() - start
    except ngspice.SimulationError:
        log = corner.folder / f"{tag}.log"
        stopped = lock_meas.transient_abort(log.read_text()) if log.is_file() else None
        if stopped is None:
            raise
        print(f"note: {prefix}the release run stopped {stopped * 1e9:.3f} ns in with a time step too small at "
              f"a {LOOP_STEP * 1e12:g} ps maximum step, so it is repeated from the same held state at "
              f"{REPEAT_STEP * 1e12:g} ps", flush=True)
    report(prefix, {"release_repeats": 1})
    vectors, _ = run_loop(corner, loop, f"{tag}_repeat", stop, reference_delay, release, step=REPEAT_STEP,
                          nodeset=nodeset)
    return vectors, ngspice.cpu_seconds() - start


def held_run(corner, loop, tag, prefix):
    """The held run, started once more from a guess where KLU finds no operating point.

    At slow with BAL at 8 every stepping method failed under KLU, while the default solver found the same
    loop's operating point at once, and KLU then started from it as a guess. The guess comes from a run of a
    few steps with the default solver, because that solver crawls through long loop runs.
    """
    name = f"{tag}_hold"
    try:
        held, _ = run_loop(corner, loop, name, HOLD_NS * 1e-9, HOLD_REFERENCE_DELAY, 1e-6, snapshot=f"{name}.raw")
        report(prefix, {"hold_start_repeats": 0})
        return held
    except ngspice.SimulationError:
        log = corner.folder / f"{name}.log"
        if not (log.is_file() and lock_meas.start_failed(log.read_text())):
            raise
    print(f"note: {prefix}the held run found no operating point under KLU, so it starts again from the default "
          f"solver's operating point", flush=True)
    report(prefix, {"hold_start_repeats": 1})
    run_loop(corner, loop, f"{tag}_start", START_STEPS * LOOP_STEP, HOLD_REFERENCE_DELAY, 1e-6,
             snapshot=f"{tag}_start.raw", solver="")
    guess = start_guess(corner.folder / f"{tag}_start.raw")
    held, _ = run_loop(corner, loop, name, HOLD_NS * 1e-9, HOLD_REFERENCE_DELAY, 1e-6, nodeset=guess,
                       snapshot=f"{name}.raw")
    return held


def release_window(release):
    return max(FREQUENCY_START, release - RELEASE_WINDOW), release


def release_vint(loop, ring, release):
    """VINT that puts the held ring on TARGET at release, and its frequency there, from the trend of its
    frequency across the window before release."""
    frequency, _ = lock_meas.frequency_trend(ring, *release_window(release), release)
    return lock_meas.corrected_vint(loop.vint, frequency, TARGET, loop.ring.gain_int), frequency


def released(corner, loop, tag, cycles, bias, prefix):
    """A held run that sets VINT and the placement, then the loop released with REF_D START_ERROR ahead of FB
    for the given number of reference cycles. Returns the run, the release time and the frequency error to
    hold (None where the two figures of it disagree), and the errors from release on.
    """
    start = ngspice.cpu_seconds()
    held = held_run(corner, loop, tag, prefix)
    held_cpu = ngspice.cpu_seconds() - start
    nodeset = start_guess(corner.folder / f"{tag}_hold.raw")
    held_ring = edges(held, "xcore.ph0", corner)
    held_feedback = edges(held, "fb", corner)
    held_frequency = lock_meas.frequency(ring_edges(held, corner, FREQUENCY_START, np.inf))

    # The ring still settles from its start through the held run, so VINT is corrected from the trend of its
    # frequency over the last RELEASE_WINDOW before release, the window whose error the release run is
    # checked on. The release lies half a cycle after an FB edge, so a correction of some hundred ppm leaves
    # its window unchanged.
    _, release = placement(corner, loop, held_feedback, held, RELEASE_CYCLE, START_ERROR)
    preset_vint = loop.vint
    loop.vint, window_frequency = release_vint(loop, held_ring, release)
    # FB edges move by the whole run's mean frequency over the new one
    shifted = held_frequency + TARGET - window_frequency
    feedback = lock_meas.shifted_edges(held_feedback, held_ring[0], held_frequency, shifted)
    report(prefix, {"hold_frequency_error_ppm": (held_frequency / TARGET - 1) * 1e6,
                    "hold_window_error_ppm": (window_frequency / TARGET - 1) * 1e6,
                    "release_vint": loop.vint, "release_vint_change_mv": (loop.vint - preset_vint) * 1e3,
                    "hold_cpu_s": held_cpu, "hold_cpu_s_per_ns": held_cpu / HOLD_NS})

    reference_delay, release = placement(corner, loop, feedback, held, RELEASE_CYCLE, START_ERROR)
    window = release_window(release)
    held_trend, held_slope = lock_meas.frequency_trend(held_ring, *window, release)
    predicted = lock_meas.corrected_error(held_trend / TARGET - 1, TARGET - window_frequency, TARGET)

    stop = release + (cycles + 1) * REFERENCE_PERIOD
    vectors, spent = release_run(corner, loop, tag, stop, reference_delay, release, nodeset, prefix)
    simulated = vectors["time"][-1]
    report(prefix, {"release_cpu_s": spent, "cpu_s_per_ns": spent / (simulated * 1e9),
                    "sim_cpu_s": held_cpu + spent, "release_ns": release * 1e9, "run_ns": simulated * 1e9})
    report(prefix, check_bias(corner, vectors, release, bias, prefix))
    frequency, slope = lock_meas.frequency_trend(edges(vectors, "xcore.ph0", corner), *window, release)
    measured = frequency / TARGET - 1
    reference, errors = phase_errors(vectors, corner, release)
    held_error = lock_meas.release_drift(measured, predicted, RELEASE_AGREEMENT)
    report(prefix, {"release_frequency_error_ppm": measured * 1e6, "release_frequency_predicted_ppm": predicted * 1e6,
                    "release_frequency_slope_ppm_per_ns": slope / TARGET * 1e-3,
                    "hold_frequency_slope_ppm_per_ns": held_slope / TARGET * 1e-3,
                    "release_frequency_held": int(held_error is not None), "start_error_ps": errors[0] * 1e12})
    if held_error is None:
        print(f"note: {prefix}the release run's frequency error ({measured * 1e6:.1f} ppm) and the held run's "
              f"after its VINT correction ({predicted * 1e6:.1f} ppm) differ by more than "
              f"{RELEASE_AGREEMENT * 1e6:g} ppm, so the transistor step fit frees it", flush=True)
    return vectors, release, held_error, reference, errors


# carried run

class CarryError(RuntimeError):
    """The held run cannot be carried on into the release, so the two runs are made apart."""


PAUSE = re.compile(r"(?im)^\s*\d+\s*:\s*condition met: stop\s+when time >[^\n]*\n(?:\s*\n)*doAnalyses:[^\n]*\n"
                   r"(?:\s*\n)*(?:run )?simulation interrupted[^\n]*$")


class Session:
    """ngspice reading commands from a pipe, so that a run can be paused, read, altered and resumed."""

    def __init__(self, folder, name, minutes):
        self.log = Path(folder) / f"{name}.log"
        self.deadline = time.monotonic() + minutes * 60
        self.lines, self.marks = [], 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.output = queue.Queue()
        threading.Thread(target=self.read, daemon=True).start()

    def read(self):
        for line in self.process.stdout:
            self.output.put(line)
        self.output.put(None)

    def send(self, *commands):
        """Run the commands and return what they printed; a time-out or an ngspice that ends raises."""
        self.marks += 1
        mark = f"@@lock_mark{self.marks}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SimulationError(f"ngspice has ended; see {self.log}") from None
        printed = []
        while True:
            try:
                line = self.output.get(timeout=max(1.0, self.deadline - time.monotonic()))
            except queue.Empty:
                self.close()
                raise ngspice.SimulationError(f"{self.log} had not finished in time") from None
            if line is None:
                self.close()
                raise ngspice.SimulationError(f"ngspice ended early; see {self.log}")
            self.lines.append(line)
            if line.strip() == mark:
                break
            printed.append(line)
        self.log.write_text("".join(self.lines))
        return "".join(printed)

    def check(self, printed):
        """Raise on an abort or error in what a run printed, its pauses left out."""
        ngspice.check(PAUSE.sub("", printed), self.log)

    def cpu(self):
        """CPU seconds that the running ngspice has used so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.write_text("".join(self.lines))


def source_values(values):
    return "[ " + " ".join(f"{value:.10g}" for value in values) + " ]"


def release_alters(corner, release, reference_delay, charge_start, current):
    """alter commands that release the pumps and arm the watchdog at release, move the reference source to its
    placement, and drive the charge pulse into VINT."""
    vdd, rise = corner.vdd, release + EDGE
    pulse = [0, vdd, reference_delay, EDGE, EDGE, REFERENCE_PERIOD / 2 - EDGE, REFERENCE_PERIOD]
    charge = [0, 0, charge_start, 0, charge_start + EDGE, current, charge_start + EDGE + CHARGE_FLAT, current,
              charge_start + 2 * EDGE + CHARGE_FLAT, 0]
    return [f"alter @vhold[pwl] = {source_values([0, vdd, release, vdd, rise, 0])}",
            f"alter @vpen[pwl] = {source_values([0, 0, release, 0, rise, vdd])}",
            f"alter @varm[pwl] = {source_values([0, 0, release, 0, rise, vdd])}",
            f"alter @vref[pulse] = {source_values(pulse)}",
            f"alter @{CHARGE_SOURCE.lower()}[pwl] = {source_values(charge)}"]


def clock_edge(ring, edge):
    """Index of the ring edge that clocked a divider output edge, the last one before it."""
    index = int(np.searchsorted(ring, edge)) - 1
    if index < 0:
        raise CarryError(f"no ring edge comes before the FB edge at {edge:.4e} s")
    return index


def carried_placement(corner, loop, held, table, pause):
    """Release time, reference source delay and the figures of the held part, from a held record that ends at
    pause, after the FB edge before the release cycle.

    The FB edge of the release cycle is predicted from the ring edge that clocked the FB edge before it, the P
    that the logic set for that cycle and the ring on TARGET once VINT is corrected. The DTC delay is the
    table's at the code for the release cycle, moved by the difference of the DTC's own delay in the held run
    from the table one cycle before.
    """
    ring = edges(held, "xcore.ph0", corner)
    feedback = edges(held, "fb", corner)
    feedback = feedback[feedback > FREQUENCY_START]
    if feedback.size != RELEASE_CYCLE:
        raise CarryError(f"the held part has {feedback.size} FB edges after its start, not {RELEASE_CYCLE}")
    last = feedback[-1]
    if not CODE_SET + 2 * LOOP_STEP <= pause - last <= PAUSE_LATEST:
        raise CarryError(f"the pause came {(pause - last) * 1e9:.3f} ns after the last FB edge")
    release = last + 0.5 * REFERENCE_PERIOD
    ratio = int(bus(held, "p", 5, last + CODE_SET, corner)[0])
    code = int(bus(held, "code", 7, last + CODE_SET, corner)[0])
    clock = clock_edge(ring, last)
    following = lock_meas.predicted_edge(ring, clock, ratio, TARGET) + (last - ring[clock])

    reference = edges(held, "ref", corner)
    buffer = reference[0] - HOLD_REFERENCE_DELAY
    measured = lock_meas.delay_in_window(reference, edges(held, "xcore.ref_d", corner), feedback[-2] + 0.6e-9,
                                         last + 0.2e-9)
    before = int(bus(held, "code", 7, feedback[-2] + CODE_SET, corner)[0])
    offset = 0.0 if measured is None else measured - table[before]
    delay = lock_meas.reference_delay(following, START_ERROR, table[code] + offset, buffer, REFERENCE_PERIOD,
                                      0.3e-9)
    # an alter that raises REF would give the DTC and the PFD an edge of its own before the release
    if lock_meas.pulse_high(pause, delay, REFERENCE_PERIOD, EDGE) and \
            not lock_meas.pulse_high(pause, HOLD_REFERENCE_DELAY, REFERENCE_PERIOD, EDGE):
        raise CarryError("moving the reference source at the pause would raise REF")
    return release, delay, following


def carried_start(corner, loop, tag, name, limit, saves, prefix):
    """The session run to FIRST_PAUSE. Returns the session and what the run printed.

    Where KLU finds no operating point the session is given up and the held and release runs are made apart.
    At slow the session started from the default solver's operating point released a loop that tripped the
    watchdog and never corrected (CI run of 61aeed9), while the runs made apart lock from that start.
    """
    (corner.folder / f"{name}.sp").write_text(loop_deck(corner, loop, name, limit, HOLD_REFERENCE_DELAY, 1e-6,
                                                        carried=True))
    session = Session(corner.folder, name, minutes=100)
    try:
        printed = session.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                               f"source {name}.sp", f"save {saves}", f"stop when time > {seconds(FIRST_PAUSE)}",
                               "run", f"wrdata {name}_first.txt {saves}")
    except BaseException:
        session.close()
        raise
    if lock_meas.start_failed(printed):
        session.close()
        raise CarryError("the held part found no operating point under KLU")
    report(prefix, {"hold_start_repeats": 0})
    return session, printed


def carried(corner, loop, params, tag, cycles, bias, prefix):
    """The held run carried on into the release in one ngspice session, as released() returns it.

    The session pauses twice: first to find the FB edge before the release cycle, then PAUSE_AFTER that edge.
    VINT is corrected from the ring over the window before the pause by a charge of Ci times the change, and
    the pumps, watchdog and reference source are altered in place for the release. Raises CarryError where a
    step cannot be taken, before the release.
    """
    name = f"{tag}_carried"
    start = ngspice.cpu_seconds()
    table = np.asarray(params["dtc"]["delay_s"], dtype=float)
    capacitance = params["pump_int"]["ci_f"]
    limit = HOLD_NS * 1e-9 + (cycles + 1) * REFERENCE_PERIOD
    saves = " ".join(loop_saves(loop))
    session, printed = carried_start(corner, loop, tag, name, limit, saves, prefix)
    try:
        session.check(printed)
        first = wrdata.read_table(corner.folder / f"{name}_first.txt")
        ring = edges(first, "xcore.ph0", corner)
        feedback = edges(first, "fb", corner)
        feedback = feedback[feedback > FREQUENCY_START]
        if feedback.size != RELEASE_CYCLE - 1 or feedback[-1] + CODE_SET > FIRST_PAUSE:
            raise CarryError(f"the first pause found {feedback.size} FB edges after the start")
        ratio = int(bus(first, "p", 5, feedback[-1] + CODE_SET, corner)[0])
        clock = clock_edge(ring, feedback[-1])
        frequency = lock_meas.frequency(ring[ring > FREQUENCY_START])
        expected = lock_meas.predicted_edge(ring, clock, ratio, frequency) + (feedback[-1] - ring[clock])
        pause = off_grid(expected + PAUSE_AFTER, LOOP_STEP)

        printed = session.send("delete all", f"stop when time > {seconds(pause)}", "resume",
                               f"wrdata {name}_held.txt {saves}")
        session.check(printed)
        held = wrdata.read_table(corner.folder / f"{name}_held.txt")
        held_cpu = ngspice.cpu_seconds() - start + session.cpu()
        pause = held["time"][-1]
        held_ring = edges(held, "xcore.ph0", corner)
        held_frequency = lock_meas.frequency(held_ring[held_ring > FREQUENCY_START])
        # the ring's frequency at release, from its trend across the held window that ends at the pause
        release, reference_delay, following = carried_placement(corner, loop, held, table, pause)
        window = max(FREQUENCY_START, pause - RELEASE_WINDOW), pause
        window_frequency, window_slope = lock_meas.frequency_trend(held_ring, *window, release)
        preset_vint = loop.vint
        loop.vint = lock_meas.corrected_vint(preset_vint, window_frequency, TARGET, loop.ring.gain_int)
        stop = release + (cycles + 1) * REFERENCE_PERIOD
        if stop > limit:
            raise CarryError(f"the release at {release * 1e9:.3f} ns leaves the run short of its stop")
        charge_start = pause + CHARGE_DELAY
        current = capacitance * (loop.vint - preset_vint) / (CHARGE_FLAT + EDGE)
        report(prefix, {"hold_frequency_error_ppm": (held_frequency / TARGET - 1) * 1e6,
                        "hold_window_error_ppm": (window_frequency / TARGET - 1) * 1e6,
                        "hold_frequency_slope_ppm_per_ns": window_slope / TARGET * 1e-3,
                        "release_vint": loop.vint, "release_vint_change_mv": (loop.vint - preset_vint) * 1e3,
                        "hold_cpu_s": held_cpu, "hold_cpu_s_per_ns": held_cpu / (pause * 1e9)})

        printed = session.send("delete all", *release_alters(corner, release, reference_delay, charge_start, current),
                               f"stop when time > {seconds(stop)}", "resume", f"wrdata {name}.txt {saves}")
        try:
            session.check(printed)
        except ngspice.SimulationError:
            stopped = lock_meas.transient_abort(printed)
            if stopped is None:
                raise
            raise CarryError(f"the carried run stopped {stopped * 1e9:.3f} ns in with a time step too small") \
                from None
        vectors = wrdata.read_table(corner.folder / f"{name}.txt")
    finally:
        session.close()
    spent = ngspice.cpu_seconds() - start - held_cpu
    simulated = vectors["time"][-1]
    report(prefix, {"release_repeats": 0, "release_cpu_s": spent, "cpu_s_per_ns": spent / ((simulated - pause) * 1e9),
                    "sim_cpu_s": held_cpu + spent, "release_ns": release * 1e9, "run_ns": simulated * 1e9})
    report(prefix, check_bias(corner, vectors, release, bias, prefix))
    charge_end = charge_start + 2 * EDGE + CHARGE_FLAT
    step = np.interp([pause, charge_end + CHARGE_SETTLE], vectors["time"], vectors["v(vint)"])

    # The held trend's error at release moved by the VINT step that the charge made is the figure to hold,
    # where that step agrees with the one asked within RELEASE_AGREEMENT of ring frequency. Less than a ring
    # period lies between the charge and the release, so the ring cannot check it on its own.
    reference, errors = phase_errors(vectors, corner, release)
    made, asked = (loop.ring.gain_int * change / TARGET for change in (step[1] - step[0], loop.vint - preset_vint))
    predicted = lock_meas.corrected_error(window_frequency / TARGET - 1, made * TARGET, TARGET)
    held_error = None if lock_meas.release_drift(made, asked, RELEASE_AGREEMENT) is None else predicted
    report(prefix, {"release_vint_step_mv": (step[1] - step[0]) * 1e3, "release_frequency_change_ppm": made * 1e6,
                    "release_frequency_asked_ppm": asked * 1e6, "release_frequency_error_ppm": predicted * 1e6,
                    "release_frequency_held": int(held_error is not None), "start_error_ps": errors[0] * 1e12,
                    "predicted_fb_error_ps": (edges(vectors, "fb", corner)[edges(vectors, "fb", corner) > release][0]
                                              - following) * 1e12})
    if abs(errors[0] - START_ERROR) > PLACEMENT_TOLERANCE:
        print(f"note: {prefix}the carried run starts {errors[0] * 1e12:.1f} ps from its aim of "
              f"{START_ERROR * 1e12:g} ps, since its placement predicts the release cycle", flush=True)
    if held_error is None:
        print(f"note: {prefix}the charge moved the ring by {made * 1e6:.1f} ppm against {asked * 1e6:.1f} ppm asked, "
              f"so the transistor step fit frees the release frequency error", flush=True)
    return vectors, release, held_error, reference, errors


def filter_time(params):
    """Rp*Cp of the proportional path, fitted at the corner."""
    pump = params["pump_prop"]
    return pump["rp_ohm"] * pump["cp_f"]


def step_fits(result, errors, release_error, filtered, prefix, disturbance=None):
    """The free step fit and the fit that holds the release frequency error where there is one to hold, each
    over the first FIT_CYCLES cycles after release.

    result["fits"][cycles] is the held fit, or the free one where nothing is held. A fit that fails is kept
    as a failure, raised after every print.
    """
    result["fits"] = {}
    for cycles in FIT_CYCLES:
        if len(errors) < cycles:
            result["failures"].append(f"{prefix}the run gave {len(errors)} errors after release, not {cycles}")
            continue
        shift = None if disturbance is None else disturbance[:cycles]
        fits = [(f"fit_{cycles}_", None)]
        if release_error is not None:
            fits.append((f"fit_held_{cycles}_", release_error))
        for name, held in fits:
            try:
                found = step_fit.fit(errors[:cycles], REFERENCE_PERIOD, held, filter_time=filtered,
                                     disturbance=shift)
            except MeasurementError as failure:
                result["failures"].append(f"{prefix}{name.rstrip('_')}: {failure}")
                continue
            report(prefix, fit_figures(name, found))
            if name == fits[-1][0]:
                result["fits"][cycles] = found


def settling_run(corner, loop, params, bias, filtered):
    """The whole settle from the phase step: the lock figures, the count, the first correction and the step fits.

    Figures are printed as they are found, whether or not the loop settled. A missing edge or an abort raises.
    The held run is carried on into the release where it can be, and run apart where it cannot.
    """
    found = None
    if not loop.standins:
        preset_vint = loop.vint
        try:
            found = carried(corner, loop, params, "settle", SETTLE_CYCLES, bias, "")
            report("", {"carried": 1})
        except CarryError as failure:
            print(f"note: {failure}, so the held and release runs are made apart", flush=True)
            loop.vint = preset_vint
    if found is None:
        report("", {"carried": 0})
        found = released(corner, loop, "settle", SETTLE_CYCLES, bias, "")
    vectors, release, release_error, reference, errors = found
    counts, right = cycle_check(vectors, corner, release)
    lock = lock_meas.lock_figures(reference, errors, release, SETTLE_BAND, LAST_CYCLES)
    kill = edges(vectors, "xcore.xpfd.kill", corner)
    # the first correction must shrink the step, whatever its sign
    shrink = (errors[0] - errors[1]) * np.sign(errors[0])
    report("", {"phase_error_ps": lock["phase_error"] * 1e12, "mean_error_ps": lock["mean_error"] * 1e12,
                "settled": lock["settled"], "settle_ns": lock["settle_time"] * 1e9,
                "count_ok_cycles": right, "count_cycles": int(counts.size), "first_correction_ps": shrink * 1e12,
                "watchdog_trips": int(np.count_nonzero(kill > release))})
    result = response_fits(corner, vectors, release, release_error, reference, errors, filtered)
    if right != counts.size:
        result["failures"].append(f"the loop counted {counts.size - right} of {counts.size} cycles wrong")
    if not shrink > 0:
        result["failures"].append(f"the first correction moved the error by {-shrink * 1e12:.3g} ps away from zero")
    return result


def response_fits(corner, vectors, release, release_error, reference, errors, filtered):
    """The transistor step fits of a release run, with the DTC's rounding in the run taken out."""
    result = {"failures": [], "response": errors[:SETTLE_CYCLES], "times": reference[:SETTLE_CYCLES] - release}

    # The DTC's rounding reaches the PFD as a 3 to 6 ps pattern over the modulator's cycle, which the model's
    # step response leaves out by taking the difference of two runs. Its delays in this run are known, so
    # the loop's answer to them is taken out of the transistor fit instead.
    residuals = None
    try:
        residuals = lock_meas.dtc_residuals(edges(vectors, "ref", corner), reference[:SETTLE_CYCLES], 1 / TARGET,
                                            FRAC / 2**16, REFERENCE_PERIOD)
        report("", {"dtc_residual_ps": float(np.sqrt(np.mean(residuals ** 2))) * 1e12})
    except MeasurementError as failure:
        result["failures"].append(f"dtc residuals: {failure}")
    step_fits(result, result["response"], release_error, filtered, "", residuals)
    return result


def model_step(corner, loop, params, cycles, start_error):
    """The real-number model's response to the phase step at the bench's codes, stepped from its own lock.

    The model starts at the lock VINT of its own ring table, not at the transistor run's VINT, and must be
    locked within MODEL_LOCK_PPM before the step. It runs again without the step, and the response is the
    difference of the two runs with the static error before the step added. The DTC's rounding pattern is
    the same in both runs and drops out, so the fit sees the loop's own response.
    A positive phase step delays the model's reference, so REF_D ahead of FB is a negative step.
    Returns the response and the static error that it settles to.
    """
    vint = fit.lock_vint(params, loop.band, TARGET)
    runs = []
    for step in (-start_error, 0.0):
        case = {"channel": {"nint": NINT, "frac": FRAC}, "g_init": loop.gain,
                "duration_s": MODEL_STEP_TIME + (cycles + 2) * REFERENCE_PERIOD,
                "trace_start_s": MODEL_STEP_TIME - (MODEL_LOCK_CYCLES + 2) * REFERENCE_PERIOD,
                "phase_step_s": step, "phase_step_time_s": MODEL_STEP_TIME,
                "manual": {"band": loop.band, "vint": vint, "vprop": corner.vpm, "trim": loop.trim,
                           "bal": loop.bal, "g": loop.gain, "arm_time_s": 0.5 * MODEL_STEP_TIME}}
        runs.append(model_run.run(corner.folder / "model", params, case))
    stepped, unstepped = runs

    static, drift = model_run.lock_state(stepped.time_s, stepped.error_s, MODEL_STEP_TIME, MODEL_LOCK_CYCLES)
    # FB walks early while the ring runs fast
    frequency_error = -drift / REFERENCE_PERIOD
    report("model_", {"start_vint": vint, "static_error_ps": static * 1e12,
                      "lock_frequency_ppm": frequency_error * 1e6})
    if abs(frequency_error) > MODEL_LOCK_PPM * 1e-6:
        raise MeasurementError(f"the model drifts {frequency_error * 1e6:.3g} ppm before its phase step, so it "
                               f"is not locked")
    return static + model_run.step_response(stepped, unstepped, MODEL_STEP_TIME, cycles), static


def model_fits(result, response, static, filtered):
    """The model's step fits over FIT_CYCLES and their differences from the transistor fits.

    The model is released from its own lock, so its fit holds a frequency error of zero and the static error
    that it had before the step. step_error_pct is the larger of the differences, printed only where every
    span has one.
    """
    differences = {}
    for cycles in FIT_CYCLES:
        if len(response) < cycles:
            result["failures"].append(f"the model gave {len(response)} errors after its step, not {cycles}")
            continue
        try:
            found = step_fit.fit(response[:cycles], REFERENCE_PERIOD, 0.0, filter_time=filtered, offset=static)
        except MeasurementError as failure:
            result["failures"].append(f"model fit_{cycles}: {failure}")
            continue
        report("model_", fit_figures(f"fit_{cycles}_", found))
        if cycles in result["fits"]:
            differences[cycles] = step_fit.step_error(result["fits"][cycles], found)
            report("", {f"step_error_{cycles}_pct": differences[cycles]})
    if len(differences) == len(FIT_CYCLES):
        report("", {"step_error_pct": max(differences.values())})
    return differences


def write_phase_errors(path, times, transistor, model=None):
    """phase_error.csv: the transistor loop's and the model's phase error at each reference cycle after
    release, the model's cells empty where it did not run. times are the transistor's REF_D edges from
    release."""
    times = np.asarray(times, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if times.ndim != 1 or times.shape != transistor.shape or times.size == 0:
        raise MeasurementError("the phase errors need one REF_D time an error")
    if model is not None:
        model = np.asarray(model, dtype=float)
        if model.ndim != 1 or model.size < times.size:
            raise MeasurementError(f"the model gave {model.size} errors for {times.size} cycles")
    if not np.all(np.isfinite(np.r_[times, transistor, [] if model is None else model[:times.size]])):
        raise MeasurementError("a phase error or its time is not finite")
    lines = ["cycle,time_ns,transistor_ps,model_ps"]
    for cycle in range(times.size):
        shown = "" if model is None else f"{model[cycle] * 1e12:.4f}"
        lines.append(f"{cycle + 1},{times[cycle] * 1e9:.4f},{transistor[cycle] * 1e12:.4f},{shown}")
    Path(path).write_text("\n".join(lines) + "\n")


def comparison(corner, loop, params, result):
    """phase_error.csv, and the model's step and fits against the transistor fits where there are any."""
    plot = corner.folder / "phase_error.csv"
    write_phase_errors(plot, result["times"], result["response"])
    if result["fits"]:
        model_start = ngspice.cpu_seconds()
        response, static = model_step(corner, loop, params, SETTLE_CYCLES, START_ERROR)
        write_phase_errors(plot, result["times"], result["response"], response)
        model_fits(result, response, static, filter_time(params))
        report("", {"model_cpu_s": ngspice.cpu_seconds() - model_start})


def fit_figures(prefix, found):
    return {f"{prefix}k": found["k"], f"{prefix}ki": found["ki"], f"{prefix}offset_ps": found["offset"] * 1e12,
            f"{prefix}frequency_ppm": found["frequency_error"] * 1e6,
            f"{prefix}residual_ps": found["residual_rms"] * 1e12, f"{prefix}cycles": found["cycles"]}


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def lock_parameters(told, folder):
    """The model bench's measurements and fits at this corner of what a manual start at the channel needs, in a
    folder of their own."""
    bench = load_model_bench()
    fits = bench.Corner({**told, "dir": folder})
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(bench.WORKERS) as pool, ThreadPoolExecutor(1) as coordinator:
        return bench.lock_parameters(fits, pool, coordinator, TARGET)


def ring_preset(params, band, vpm):
    """VINT and the ring's gains at the lock point of the band, from the model's own table, whose runs had
    the loop's divider and output gate on the ring."""
    vint = fit.lock_vint(params, band, TARGET)
    gain_int = -fit.kappa_i(params, band, vint) * TARGET
    gain_prop = params["ring"]["kappa_p_per_v"][band] * TARGET
    if gain_int == 0 or gain_prop == 0:
        raise MeasurementError(f"band {band} has no VINT or VPROP gain at {vint:.4f} V in the fitted table")
    return RingFit(band, vint, TARGET, gain_int, gain_prop, vpm)


def presets(corner, loop, params):
    """Band, VINT and the ring's gains from the fitted ring table, TRIM from the fitted pump currents and
    this kappa_p, BAL from the fitted integral pump, DTC gain from the fitted delays.
    Returns the figures and the bias lines' operating point.
    """
    figures = preset_codes(corner, loop, params)
    bias = pump_point(corner, [loop.trim], "bias_point", resistance=False)["bias"]
    return figures, bias


def preset_codes(corner, loop, params):
    """The presets of the loop from the fits alone, and their figures."""
    band = fit.choose_band(params, TARGET)
    ring = ring_preset(params, band, corner.vpm)
    centre = fit.frequency_at(params, band, corner.vmid)
    loop.band, loop.vint, loop.ring = band, ring.vint, ring
    loop.trim, preset_k, current, resistance = choose_trim(params, ring.gain_prop)
    loop.bal = fit.choose_bal(params)

    delays = np.asarray(params["dtc"]["delay_s"])
    codes = np.arange(delays.size)
    lsb = (delays[-1] - delays[0]) / (delays.size - 1)
    loop.dtc_fit = np.polyfit(codes, delays, 2)
    loop.gain = int(round(32 / TARGET / lsb))
    figures = {"band": band, "band_vmid_ghz": centre / 1e9, "preset_vint": ring.vint,
               "ring_gain_int_ghz_per_v": ring.gain_int / 1e9, "ring_gain_prop_ghz_per_v": ring.gain_prop / 1e9,
               "ring_kappa_p_per_v": ring.gain_prop / TARGET,
               "prop_rp_kohm": resistance / 1e3, "prop_ip_ua": current * 1e6,
               "preset_trim": loop.trim, "preset_k": preset_k, "preset_bal": loop.bal,
               "dtc_lsb_ps": lsb * 1e12, "dtc_t0_ps": delays[0] * 1e12, "gain_codes": loop.gain / 32}
    return figures


def report(prefix, figures):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.6g}", flush=True)


def standin_loop(corner, loop):
    """A copy of the loop with the ring and divider as stand-ins fitted at this corner."""
    fitted = Loop(standins=["ring", "mmd"], band=loop.band, vint=loop.ring.vint, vprop=corner.vpm, gain=loop.gain,
                  trim=loop.trim, bal=loop.bal, ring=loop.ring, dtc_fit=loop.dtc_fit)
    transistor, standin = divider_delays(corner, corner.folder)
    fitted.divider_delay = logic.LOGIC_DELAY + transistor - standin - STEP
    if fitted.divider_delay < 0:
        raise MeasurementError(f"the divider stand-in is {-fitted.divider_delay * 1e12:.1f} ps too slow")
    fitted.cosim = cosim_lines(corner, fitted, corner.folder)
    return fitted


# refit of a stored run

def printed_figures(text):
    """The figures that a run of this bench printed, by name."""
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+|nan|inf)\s*", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def stored(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise MeasurementError(f"the stored run has no {path}")
    return wrdata.read_table(path)


def stored_release_error(corner, loop, printed, folder, release):
    """The release frequency error to hold, as the bench now judges it, from a stored run's held part."""
    window = release_window(release)
    if printed.get("carried") == 1:
        held = stored(folder, "settle_carried_held.txt")
        pause = held["time"][-1]
        window = max(FREQUENCY_START, pause - RELEASE_WINDOW), pause
        made = printed["release_frequency_change_ppm"] * 1e-6
        asked = printed["release_frequency_asked_ppm"] * 1e-6
        trend, slope = lock_meas.frequency_trend(edges(held, "xcore.ph0", corner), *window, release)
        predicted = lock_meas.corrected_error(trend / TARGET - 1, made * TARGET, TARGET)
        held_error = None if lock_meas.release_drift(made, asked, RELEASE_AGREEMENT) is None else predicted
        report("", {"release_frequency_error_ppm": predicted * 1e6, "hold_frequency_slope_ppm_per_ns":
                    slope / TARGET * 1e-3, "release_frequency_held": int(held_error is not None)})
        return held_error
    held = stored(folder, "settle_hold.txt")
    released_run = stored(folder, "settle_repeat.txt" if printed.get("release_repeats") == 1 else "settle.txt")
    change = loop.ring.gain_int * printed["release_vint_change_mv"] * 1e-3
    trend, held_slope = lock_meas.frequency_trend(edges(held, "xcore.ph0", corner), *window, release)
    predicted = lock_meas.corrected_error(trend / TARGET - 1, change, TARGET)
    frequency, slope = lock_meas.frequency_trend(edges(released_run, "xcore.ph0", corner), *window, release)
    held_error = lock_meas.release_drift(frequency / TARGET - 1, predicted, RELEASE_AGREEMENT)
    report("", {"release_frequency_error_ppm": (frequency / TARGET - 1) * 1e6,
                "release_frequency_predicted_ppm": predicted * 1e6,
                "release_frequency_slope_ppm_per_ns": slope / TARGET * 1e-3,
                "hold_frequency_slope_ppm_per_ns": held_slope / TARGET * 1e-3,
                "release_frequency_held": int(held_error is not None)})
    return held_error


def refit(folder, out):
    """The step fits and the model's comparison of a stored run of this bench, made again in out.

    The run's folder must hold its printed figures (command.log), the fits of its corner (fits/params.json)
    and its waveforms. The presets are found again from the fits and must match the printed ones.
    """
    folder, out = Path(folder), Path(out)
    for needed in ("command.log", "fits/params.json"):
        if not (folder / needed).is_file():
            raise MeasurementError(f"the stored run has no {folder / needed}")
    printed = printed_figures((folder / "command.log").read_text())
    params = json.loads((folder / "fits" / "params.json").read_text())
    out.mkdir(parents=True, exist_ok=True)
    corner = Corner(params["corner"], params["vdd_v"], None, None, out, params["bias"]["vmid_v"],
                    params["bias"]["vpm_v"])
    loop = Loop(standins=[], band=0, vint=corner.vmid, vprop=corner.vpm, gain=0)
    figures = preset_codes(corner, loop, params)
    for key in ("band", "preset_trim", "preset_bal", "gain_codes"):
        if key not in printed or abs(printed[key] - figures[key]) > 1e-6 * max(1.0, abs(figures[key])):
            raise MeasurementError(f"the fits give {key} {figures[key]:.6g}, the run printed {printed.get(key)}")
    if "release_ns" not in printed or "carried" not in printed:
        raise MeasurementError("the stored run printed no release time")
    release = printed["release_ns"] * 1e-9
    if printed["carried"] == 1:
        vectors = stored(folder, "settle_carried.txt")
    else:
        vectors = stored(folder, "settle_repeat.txt" if printed.get("release_repeats") == 1 else "settle.txt")
    release_error = stored_release_error(corner, loop, printed, folder, release)
    reference, errors = phase_errors(vectors, corner, release)
    result = response_fits(corner, vectors, release, release_error, reference, errors, filter_time(params))
    comparison(corner, loop, params, result)
    if result["failures"]:
        raise MeasurementError("; ".join(result["failures"]))


def main():
    parser = argparse.ArgumentParser(description="closed loop lock at 4.0125 GHz against the model")
    parser.add_argument("--standins", action="store_true",
                        help="run the loop with the ring and divider as stand-ins fitted at this corner")
    parser.add_argument("--refit", type=Path, metavar="RUN",
                        help="fit a stored run of this bench again, from its folder, without simulating it")
    parser.add_argument("--out", type=Path, help="folder for a refit's model runs and phase_error.csv")
    arguments = parser.parse_args()
    if arguments.refit:
        if arguments.out is None:
            parser.error("--refit needs --out")
        refit(arguments.refit, arguments.out)
        return

    told = ngspice.corner()
    corner = Corner(told["name"], told["vdd"], told["header"], told["netlist"], told["dir"])
    corner.folder.mkdir(parents=True, exist_ok=True)
    start = ngspice.cpu_seconds()

    params = lock_parameters(told, corner.folder / "fits")
    report("", {"fit_cpu_s": ngspice.cpu_seconds() - start})
    # VPROP starts at the bias block's VPM, where the idle proportional path holds it: from half supply it
    # settled through Rp*Cp during the held run and moved the ring by 200 to 300 ppm at fast
    corner.vmid, corner.vpm = params["bias"]["vmid_v"], params["bias"]["vpm_v"]
    loop = Loop(standins=[], band=0, vint=corner.vmid, vprop=corner.vpm, gain=0)
    preset_start = ngspice.cpu_seconds()
    figures, bias = presets(corner, loop, params)
    report("", {**figures, "preset_cpu_s": ngspice.cpu_seconds() - preset_start})
    if arguments.standins:
        loop = standin_loop(corner, loop)
    else:
        loop.cosim = cosim_lines(corner, loop, corner.folder)
    result = settling_run(corner, loop, params, bias, filter_time(params))
    comparison(corner, loop, params, result)
    report("", {"cpu_s": ngspice.cpu_seconds() - start})
    if result["failures"]:
        raise MeasurementError("; ".join(result["failures"]))


if __name__ == "__main__":
    main()
