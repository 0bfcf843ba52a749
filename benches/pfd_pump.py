import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllsim import ngspice  # noqa: E402
from pllsim.pfd_pump_meas import cycle_changes, filter_charges, zero_crossing  # noqa: E402
from pllsim.wrdata import read_columns  # noqa: E402

DRIVER = ROOT / "benches" / "driver.sp"
# -20 ps brackets the proportional pump's null; +20 ps keeps a figure printed for an integral null past +5 ps
OFFSETS_PS = (-20, -5, 0, 5, 20)
PERIOD = 4e-9
FB_WIDTH = 250e-12
EDGE = 25e-12
SOURCE_OHMS = 200
FIRST_EDGE = 2e-9
RING_START = 0.1e-9
PRESET_END = 1e-9
WARM_CYCLES = 1
MIDDLE = 8
BAND = 8
# Against 1 ps runs (2026-12-21), a 1.5 ps step moved zero_crossing_ps by +0.08 ps at typical and -0.17 ps at
# fast, and 2.5 ps by +0.20 ps at typical, so the run stays at 1 ps.
STEP = 1e-12
LEAD = 1.75e-9
QUIET = 0.25e-9
OFF_GRID = 0.7e-12

# rp and cp of pump_prop
RP = 10e3
CP = 300e-15


def label(offset):
    return f"m{-offset}" if offset < 0 else f"p{offset}" if offset > 0 else "0"


def schedule():
    """Offset of every reference cycle: warm-up cycles at zero, then one cycle at each offset."""
    return [0] * WARM_CYCLES + list(OFFSETS_PS)


def edges(plan):
    """Reference edges of every cycle and of the one after the last, which closes it."""
    return [FIRST_EDGE + k * PERIOD for k in range(len(plan) + 1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def sources(plan):
    """REF_D at half duty and an FB pulse one ring period wide, its rising edge moved by each cycle's offset."""
    reference = [(0.0, 0)]
    feedback = [(0.0, 0)]
    for rise, offset in zip(edges(plan), plan):
        reference += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vdd}"), (rise + PERIOD / 2 - EDGE / 2, "{vdd}"),
                      (rise + PERIOD / 2 + EDGE / 2, 0)]
        start = rise + offset * 1e-12
        feedback += [(start - EDGE / 2, 0), (start + EDGE / 2, "{vdd}"), (start + FB_WIDTH - EDGE / 2, "{vdd}"),
                     (start + FB_WIDTH + EDGE / 2, 0)]
    return pwl(reference), pwl(feedback)


def deck(corner, plan, stop, wave):
    vdd = corner["vdd"]
    reference, feedback = sources(plan)
    lines = [
        "* pfd and pumps against reference offsets",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {DRIVER}",
        ".options method=trap minbreak=1e-16",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "",
        "* bias",
        "xbias vdd 0 vdd ibn ibp vpm vpm_lo vpm_hi vmid bias",
        "Ndtc_load vdd ibn 0 0 nmos_lvt l=40n nfin=48 $ stand-in for the dtc's bleed mirrors on ibn",
        "",
        "* reference, feedback and controls through the source resistance and a kit-device driver",
        f"vref_source ref_source 0 {reference}",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        "xref vdd 0 ref_in ref_d driver",
        f"vfb_source fb_source 0 {feedback}",
        f"rfb fb_source fb_in {SOURCE_OHMS}",
        "xfb vdd 0 fb_in fb driver",
        f"varm_source arm_source 0 pwl(0 0 {FIRST_EDGE / 2:.6e} 0 {FIRST_EDGE / 2 + EDGE:.6e} {{vdd}})",
        f"rarm arm_source arm_in {SOURCE_OHMS}",
        "xarm vdd 0 arm_in arm driver",
        f"vpreset_source preset_source 0 pwl(0 {{vdd}} {PRESET_END:.6e} {{vdd}} {PRESET_END + EDGE:.6e} 0)",
        f"rpreset preset_source preset_in {SOURCE_OHMS}",
        "xpreset vdd 0 preset_in preset_int driver",
        f"vring_source ring_source 0 pwl(0 0 {RING_START:.6e} 0 {RING_START + EDGE:.6e} {{vdd}})",
        f"rring ring_source ring_in {SOURCE_OHMS}",
        "xring_enable vdd 0 ring_in ring_enable driver",
        "",
        "* pfd, its dn drives the pumps' up, and the proportional pump takes the limited copies",
        "xpfd vdd 0 ref_d fb arm up upb dn dnb sign upp uppb dnp dnpb trip pfd",
        "xint vdd 0 dn up 0 bal0 bal1 bal2 bal3 ibn ibp preset_int vmid vint pump_int",
        "xprop vdd 0 dnp upp vdd trim0 trim1 trim2 trim3 ibn ibp 0 vpm vprop 0 0 0 pump_prop",
        "",
        "* the ring loads vint and vprop with its header gates, as in the loop",
        "* it starts after the operating point, so it leaves its stopped state as it does in the loop",
        "xring vdd 0 ring_enable vint vprop band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        "",
        "* codes",
    ]
    for name, code in (("bal", MIDDLE), ("trim", MIDDLE), ("band", BAND)):
        lines += [f"v{name}{i} {name}{i} 0 {((code >> i) & 1) * vdd}" for i in range(4)]
    lines += ["", "* wire load"]
    nets = ["ref_in", "ref_d", "fb_in", "fb", "arm_in", "arm", "preset_in", "preset_int",
            "ring_in", "ring_enable", "up", "upb", "dn", "dnb",
            "upp", "uppb", "dnp", "dnpb", "trip", "sign", "ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid", "vint", "vprop"]
    nets += [f"ph{k}" for k in range(8)]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
    # the run starts from the bias operating point with vint preset to vmid, because the bias needs up to
    # 100 ns to start from zero, and arm rises before the first edge, so the watchdog does not hold a
    # command left over from it
    lines += ["", ".control", "set num_threads=1", f"tran {STEP} {stop:.6e} 0 {STEP}",
              f"wrdata {wave} v(vint) v(vprop) v(vpm)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def scale(name):
    """A corner's passive scale, which the bench needs for the proportional filter's charge."""
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def main():
    corner = ngspice.corner()
    folder = corner["dir"]
    plan = schedule()
    closing = edges(plan)
    # the stop time sits off the 1 ps step grid, so the run does not abort on its last step
    stop = closing[-1] - QUIET + OFF_GRID
    wave = folder / "pfd_pump.txt"
    ngspice.run(deck(corner, plan, stop, wave), folder, "pfd_pump")
    times, (vint, vprop, vpm) = read_columns(wave, 3)

    # vint floats on ci, so its change across a cycle is the net charge of the integral pump and the ring's load
    changes = cycle_changes(times, vint, closing, LEAD, QUIET)
    windows = [(edge - PERIOD / 4, edge + 3 * PERIOD / 4) for edge in closing[:-1]]
    across = [high - low for high, low in zip(vprop, vpm)]
    charges = filter_charges(times, across, windows, RP * scale("rscale"), CP * scale("cscale"))

    chosen = plan[WARM_CYCLES:]
    dvint = [change * 1e6 for change in changes[WARM_CYCLES:]]
    qprop = [charge * 1e15 for charge in charges[WARM_CYCLES:]]
    for offset, value in zip(chosen, dvint):
        print(f"dvint_uv_{label(offset)} = {value:.6g}")
    for offset, value in zip(chosen, qprop):
        print(f"qprop_fc_{label(offset)} = {value:.6g}")
    print(f"zero_crossing_ps = {zero_crossing(chosen, dvint):.6g}")
    print(f"prop_zero_crossing_ps = {zero_crossing(chosen, qprop):.6g}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
