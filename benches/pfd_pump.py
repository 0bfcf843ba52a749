import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from pllsim import fit, ngspice, ring_meas  # noqa: E402
from pllsim.pfd_pump_meas import cycle_changes, filter_charges, line_crossing  # noqa: E402
from pllsim.wrdata import read_columns  # noqa: E402

DRIVER = ROOT / "benches" / "driver.sp"
# Both responses run close to straight lines through their nulls: over five offsets from -20 to +20 ps at
# typical (2026-12-22), the line through the -5 and +5 ps points alone moved the integral null by 0.01 ps and
# the proportional null by 0.06 ps. Two offsets therefore give each null, and a null outside them is still
# printed from the same line.
OFFSETS_PS = (-5, 5)
# guesses for vint and the follower's output over VDD, tried in turn: Newton's start at fast is so
# sensitive that 0.46 fails where 0.463 and 0.49 converge to the same point
VMID_GUESSES = (0.46, 0.463, 0.49, 0.43)
PERIOD = 4e-9
FB_WIDTH = 250e-12
EDGE = 25e-12
SOURCE_OHMS = 200
FIRST_EDGE = 2e-9
RING_START = 0.1e-9
PRESET_END = 1e-9
# VINT still drifts by about 2 nA on ci in the first cycle after the preset (typical, 2026-12-22), and by a
# quarter of that a cycle later
WARM_CYCLES = 2
MIDDLE = 8
BAND = 8
# Against 1 ps runs (2026-12-21), a 1.5 ps step moved zero_crossing_ps by +0.08 ps at typical and -0.17 ps at
# fast, and 2.5 ps by +0.20 ps at typical, so the run stays at 1 ps.
STEP = 1e-12
LEAD = 1.75e-9
QUIET = 0.25e-9
OFF_GRID = 0.7e-12

# the channel ends, whose band and VINT a switch sets in the first cycle of their segment
CHANNELS_HZ = (3.0e9, 4.5e9)
SET_START = 0.5e-9
SET_END = 1.5e-9
SET_OHMS = 10

# ring runs that find each channel's band and lock VINT; a segment holds two periods of band 0 at slow
BANDS = 16
VMID_SHARE = 0.46
VPM_SHARE = 0.5
RING_STEP_PS = 2
RING_START_PS = 400
RING_SEGMENT_PS = 2800
RING_SETTLE_PS = 300
RING_PERIODS = 2
RING_EDGE_PS = 20
VINT_LOW = 0.15
VINT_HEADROOM = 0.2
VINT_STEP = 0.05
POINT_GAP = 0.002

# rp and cp of pump_prop
RP = 10e3
CP = 300e-15


def label(offset):
    return f"m{-offset}" if offset < 0 else f"p{offset}" if offset > 0 else "0"


def schedule(segments):
    """(segment, offset) of every reference cycle: cycles at zero, then one at each offset, for each segment.

    Segment 0's cycles at zero warm the PFD up and let VINT settle after the preset, and every later
    segment's cycle at zero sets its band and VINT.
    """
    return [(segment, offset) for segment in range(segments)
            for offset in (0,) * (WARM_CYCLES if segment == 0 else 1) + OFFSETS_PS]


def edges(plan):
    """Reference edges of every cycle and of the one after the last, which closes it."""
    return [FIRST_EDGE + k * PERIOD for k in range(len(plan) + 1)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def sources(plan):
    """REF_D at half duty and an FB pulse one ring period wide, its rising edge moved by each cycle's offset."""
    reference = [(0.0, 0)]
    feedback = [(0.0, 0)]
    for rise, (_, offset) in zip(edges(plan), plan):
        reference += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "{vdd}"), (rise + PERIOD / 2 - EDGE / 2, "{vdd}"),
                      (rise + PERIOD / 2 + EDGE / 2, 0)]
        start = rise + offset * 1e-12
        feedback += [(start - EDGE / 2, 0), (start + EDGE / 2, "{vdd}"), (start + FB_WIDTH - EDGE / 2, "{vdd}"),
                     (start + FB_WIDTH + EDGE / 2, 0)]
    return pwl(reference), pwl(feedback)


def settings(plan, levels):
    """Levels that change in the set window of each segment's first cycle, from one level a segment."""
    points = [(0.0, levels[0])]
    for rise, (segment, offset) in zip(edges(plan), plan):
        if segment and offset == 0 and levels[segment] != levels[segment - 1]:
            points += [(rise + SET_START, levels[segment - 1]), (rise + SET_START + EDGE, levels[segment])]
    return pwl(points)


def set_window(plan):
    """A control that is high over the set window of every segment's first cycle but the first."""
    points = [(0.0, 0)]
    for rise, (segment, offset) in zip(edges(plan), plan):
        if segment and offset == 0:
            points += [(rise + SET_START, 0), (rise + SET_START + EDGE, 1), (rise + SET_END, 1),
                       (rise + SET_END + EDGE, 0)]
    return pwl(points)


def ring_deck(corner, points):
    """The ring alone over (band, VINT) segments at VPM, with the divider's and output gate's clock inputs on
    it as in the ring bench, timing every other phase crossing once each segment has settled."""
    vdd = corner["vdd"]
    starts = [0] + [RING_START_PS + k * RING_SEGMENT_PS for k in range(1, len(points))]
    stop = RING_START_PS + len(points) * RING_SEGMENT_PS
    controls = {"vint": [vint for _, vint in points]}
    controls.update({f"band{b}": [(band >> b & 1) * vdd for band, _ in points] for b in range(4)})
    lines = []
    for name, values in controls.items():
        pairs = [(0, values[0])]
        for start, before, after in zip(starts[1:], values, values[1:]):
            pairs += [(start, before), (start + RING_EDGE_PS, after)]
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{t}p {v:.6g}" for t, v in pairs) + ")")
    measures = []
    for k, start in enumerate(starts):
        begin = RING_START_PS if k == 0 else start + RING_SETTLE_PS
        measures += [f"meas tran s{k}_t{n} when d=0 cross={2 * n + 1} td={begin}p" for n in range(RING_PERIODS + 1)]
    phases = " ".join(f"ph{i}" for i in range(8))
    wires = "\n".join(f"cw_ph{i} ph{i} 0 {{cwire}}" for i in range(8))
    controls_text = "\n".join(lines)
    measures_text = "\n".join(measures)
    return f"""* ring bands and VINT points for the channel ends
.include {corner['header']}
.include {corner['netlist']}
* every node has a 1 Tohm shunt, as in the ring bench, where the ring's start stopped without it
.options method=trap rshunt=1e12 minbreak=1e-16

* supplies and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vprop vprop 0 {VPM_SHARE * vdd:.6g}
{controls_text}

xring vdd 0 en vint vprop band0 band1 band2 band3 {phases} ring

* divider and output gate clock inputs
Ndivider_p divider_in ph0 vdd vdd pmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Ndivider_n divider_in ph0 0 0 nmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Nbuffer_p buffer_in ph4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter
Nbuffer_n buffer_in ph4 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter

* wire load
{wires}
cw_divider divider_in 0 {{cwire}}
cw_buffer buffer_in 0 {{cwire}}

.control
set num_threads=1
tran {RING_STEP_PS}p {stop + 0.7}p 0 {RING_STEP_PS}p
let d = v(ph0) - v(ph4)
{measures_text}
.endc
.end
"""


def ring_frequencies(corner, name, points):
    log = ngspice.run(ring_deck(corner, points), corner["dir"], name)
    names = [f"s{k}_t{n}" for k in range(len(points)) for n in range(RING_PERIODS + 1)]
    found = ngspice.values(log, names)
    frequencies = []
    for k in range(len(points)):
        end = (RING_START_PS + (k + 1) * RING_SEGMENT_PS) * 1e-12
        frequencies.append(ring_meas.frequency([found[f"s{k}_t{n}"] for n in range(RING_PERIODS + 1)], end))
    return frequencies


def lock_points(corner):
    """Band and lock VINT of each channel end: the band that the sequencer's search picks from every band at
    VMID, then the VINT at which that band's curve over the VINT grid crosses the channel."""
    vdd = corner["vdd"]
    vmid = VMID_SHARE * vdd
    at_vmid = ring_frequencies(corner, "pfd_pump_ring_vmid", [(band, vmid) for band in range(BANDS)])
    table = {"bias": {"vmid_v": vmid}, "ring": {"vint_v": [vmid], "frequency_hz": [[value] for value in at_vmid]}}
    bands = {frequency: fit.choose_band(table, frequency) for frequency in CHANNELS_HZ}
    grid = [float(vint) for vint in np.arange(VINT_LOW, vdd - VINT_HEADROOM + 1e-9, VINT_STEP)]
    points = [(band, vint) for band in sorted(set(bands.values())) for vint in grid]
    measured = dict(zip(points, ring_frequencies(corner, "pfd_pump_ring_grid", points)))
    locks = {}
    for frequency, band in bands.items():
        curve = ring_meas.band_curve([(vint, measured[(band, vint)]) for vint in grid], POINT_GAP)
        locks[frequency] = (band, ring_meas.crossing(curve, frequency))
    return locks


def deck(corner, plan, stop, wave, targets, guess=VMID_GUESSES[0]):
    """targets holds (band, VINT) of every segment after the first, which runs at BAND about VMID."""
    vdd = corner["vdd"]
    reference, feedback = sources(plan)
    bands = [BAND] + [band for band, _ in targets]
    # the switch is open in segment 0, so vset starts at the first target's VINT
    vints = [targets[0][1]] + [vint for _, vint in targets]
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
        "* vint of a channel end, through an ideal switch that is open outside the set windows",
        f"vset vset 0 {settings(plan, vints)}",
        f"vset_control set_control 0 {set_window(plan)}",
        "sset vint vset set_control 0 set_switch",
        f".model set_switch sw vt=0.5 vh=0 ron={SET_OHMS} roff=1e15",
        "",
        "* codes",
    ]
    for name, code in (("bal", MIDDLE), ("trim", MIDDLE)):
        lines += [f"v{name}{i} {name}{i} 0 {((code >> i) & 1) * vdd}" for i in range(4)]
    lines += [f"vband{i} band{i} 0 {settings(plan, [(band >> i & 1) * vdd for band in bands])}" for i in range(4)]
    lines += ["", "* wire load"]
    nets = ["ref_in", "ref_d", "fb_in", "fb", "arm_in", "arm", "preset_in", "preset_int",
            "ring_in", "ring_enable", "up", "upb", "dn", "dnb",
            "upp", "uppb", "dnp", "dnpb", "trip", "sign", "ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid", "vint", "vprop"]
    nets += [f"ph{k}" for k in range(8)]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in nets]
    # the run starts from the bias operating point with vint preset to vmid, because the bias needs up to
    # 100 ns to start from zero, and arm rises before the first edge, so the watchdog does not hold a
    # command left over from it
    # the operating point needs a guess for vint and the follower's output since they came in
    lines += ["", f".nodeset v(vint)={guess * vdd:.3f} v(xint.dump)={guess * vdd:.3f}"]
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
    locks = lock_points(corner)
    for frequency, (band, vint) in locks.items():
        print(f"lock_band_{frequency / 1e6:.0f}mhz = {band}")
        print(f"lock_vint_{frequency / 1e6:.0f}mhz_v = {vint:.6g}")

    targets = [locks[frequency] for frequency in CHANNELS_HZ]
    plan = schedule(1 + len(targets))
    closing = edges(plan)
    # the stop time sits off the 1 ps step grid, so the run does not abort on its last step
    stop = closing[-1] - QUIET + OFF_GRID
    wave = folder / "pfd_pump.txt"
    starts = [deck(corner, plan, stop, wave, targets, guess) for guess in VMID_GUESSES]
    ngspice.run_first_start(starts, folder, "pfd_pump")
    times, (vint, vprop, vpm) = read_columns(wave, 3)

    # vint floats on ci, so its change across a cycle is the net charge of the integral pump and the ring's load
    changes = cycle_changes(times, vint, closing, LEAD, QUIET)
    windows = [(edge - PERIOD / 4, edge + 3 * PERIOD / 4) for edge in closing[:-1]]
    across = [high - low for high, low in zip(vprop, vpm)]
    charges = filter_charges(times, across, windows, RP * scale("rscale"), CP * scale("cscale"))

    names = [""] + [f"_{frequency / 1e6:.0f}mhz" for frequency in CHANNELS_HZ]
    for segment, name in enumerate(names):
        cycles = [k for k, (chosen, offset) in enumerate(plan) if chosen == segment and offset != 0]
        offsets = [plan[k][1] for k in cycles]
        dvint = [changes[k] * 1e6 for k in cycles]
        qprop = [charges[k] * 1e15 for k in cycles]
        for offset, value in zip(offsets, dvint):
            print(f"dvint_uv{name}_{label(offset)} = {value:.6g}")
        for offset, value in zip(offsets, qprop):
            print(f"qprop_fc{name}_{label(offset)} = {value:.6g}")
        integral, proportional = line_crossing(offsets, dvint), line_crossing(offsets, qprop)
        print(f"zero_crossing{name}_ps = {integral:.6g}")
        print(f"prop_zero_crossing{name}_ps = {proportional:.6g}")

        # the rows judge every value under their names, so the channels' lock points are printed there too
        if name:
            print(f"zero_crossing_ps = {integral:.6g}")
            print(f"prop_zero_crossing_ps = {proportional:.6g}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
