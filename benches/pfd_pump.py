import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllsim import ngspice  # noqa: E402
from pllsim.pfd_pump_meas import window_charges, zero_crossing  # noqa: E402
from pllsim.wrdata import read_columns  # noqa: E402

DRIVER = ROOT / "benches" / "driver.sp"
OFFSETS_PS = (-20, -10, -5, 0, 5, 10, 20)
PERIOD = 4e-9
FB_WIDTH = 250e-12
EDGE = 25e-12
SOURCE_OHMS = 200
FIRST_EDGE = 2e-9
WARM_CYCLES = 1
CYCLES_EACH = 1
MIDDLE = 8
OFFSET = 1e-4
STEP = 1e-12


def label(offset):
    return f"m{-offset}" if offset < 0 else f"p{offset}" if offset > 0 else "0"


def schedule():
    """Offset of every reference cycle: warm-up cycles at zero, then each offset for a few cycles."""
    plan = [0] * WARM_CYCLES
    for offset in OFFSETS_PS:
        plan += [offset] * CYCLES_EACH
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def sources(plan):
    """REF_D at half duty and an FB pulse one ring period wide, its rising edge moved by each cycle's offset."""
    reference = [(0.0, 0)]
    feedback = [(0.0, 0)]
    for k, offset in enumerate(plan):
        rise = FIRST_EDGE + k * PERIOD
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
        "* reference and feedback through the source resistance and a kit-device driver",
        f"vref_source ref_source 0 {reference}",
        f"rref ref_source ref_in {SOURCE_OHMS}",
        "xref vdd 0 ref_in ref_d driver",
        f"vfb_source fb_source 0 {feedback}",
        f"rfb fb_source fb_in {SOURCE_OHMS}",
        "xfb vdd 0 fb_in fb driver",
        f"varm_source arm_source 0 pwl(0 0 {FIRST_EDGE / 2:.6e} 0 {FIRST_EDGE / 2 + EDGE:.6e} {{vdd}})",
        f"rarm arm_source arm_in {SOURCE_OHMS}",
        "xarm vdd 0 arm_in arm driver",
        "",
        "* pfd, its dn drives the pumps' up",
        "xpfd vdd 0 ref_d fb arm up upb dn dnb sign pfd",
        "xint vdd 0 dn up 0 bal0 bal1 bal2 bal3 ibn ibp 0 vmid vint pump_int",
        "xprop vdd 0 dn up vdd trim0 trim1 trim2 trim3 ibn ibp 0 vpm vprop 0 0 0 pump_prop",
        "",
        "* filter nodes held at their rest levels, so each cycle's charge is the source current's integral",
        "* and the ring's header, which only loads these nodes, is left out",
        "* they sit 0.1 mV off, because an open preset switch with equal drain and source makes the matrix singular",
        f"vint vint vmid {OFFSET}",
        f"vprop vprop vpm {OFFSET}",
        "",
        "* codes",
    ]
    for name, code in (("bal", MIDDLE), ("trim", MIDDLE)):
        lines += [f"v{name}{i} {name}{i} 0 {((code >> i) & 1) * vdd}" for i in range(4)]
    lines += ["", "* wire load"]
    nets = ["ref_in", "ref_d", "fb_in", "fb", "arm_in", "arm", "up", "upb", "dn", "dnb", "sign", "ibn", "ibp",
            "vpm", "vpm_lo", "vpm_hi", "vmid", "vint", "vprop"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
    # the run starts from the bias operating point, because the bias needs up to 100 ns to start from zero,
    # and arm rises before the first edge, so the watchdog does not hold a command left over from it
    lines += ["", ".control", "set num_threads=1", f"tran {STEP} {stop:.6e} 0 {STEP}",
              f"wrdata {wave} i(vint) i(vprop)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cscale():
    """The corner's capacitor scale, which turns the integral pump's charge into a step of VINT on ci."""
    try:
        return float(os.environ["SIGNOFF_CSCALE"])
    except (KeyError, ValueError):
        raise ngspice.SimulationError("SIGNOFF_CSCALE is not set to a number") from None


def main():
    corner = ngspice.corner()
    folder = corner["dir"]
    plan = schedule()
    # the stop time sits off the 1 ps step grid, so the run does not abort on its last step
    stop = FIRST_EDGE + len(plan) * PERIOD - PERIOD / 4 + 20e-12 + 0.7e-15
    wave = folder / "pfd_pump.txt"
    ngspice.run(deck(corner, plan, stop, wave), folder, "pfd_pump")
    times, (int_current, prop_current) = read_columns(wave, 2)

    # each offset is read in its last cycle, from a quarter period before its reference edge
    windows, chosen = [], []
    for k, offset in enumerate(plan):
        last = k + 1 == len(plan) or plan[k + 1] != offset
        if k >= WARM_CYCLES and last:
            start = FIRST_EDGE + k * PERIOD - PERIOD / 4
            windows.append((start, start + PERIOD))
            chosen.append(offset)
    capacitance = 10e-12 * cscale()
    int_charges = window_charges(times, int_current, windows)
    prop_charges = window_charges(times, prop_current, windows)

    dvint = [charge / capacitance * 1e6 for charge in int_charges]
    qprop = [charge * 1e15 for charge in prop_charges]
    for offset, value in zip(chosen, dvint):
        print(f"dvint_uv_{label(offset)} = {value:.6g}")
    for offset, value in zip(chosen, qprop):
        print(f"qprop_fc_{label(offset)} = {value:.6g}")
    print(f"zero_crossing_ps = {zero_crossing(chosen, dvint):.6g}")
    print(f"prop_zero_crossing_ps = {zero_crossing(chosen, qprop):.6g}")


if __name__ == "__main__":
    main()
