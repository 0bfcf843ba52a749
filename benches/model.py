import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import (budget, fit, lock_meas, model_meas, model_run, ngspice, pfd_meas, pfd_pump_meas,  # noqa: E402
                    ring_meas, rtl_run, wrdata)

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "benches" / "driver.sp"
WORKERS = 2

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 25e-12
SOURCE_OHMS = 200
# stop times sit this far off the step grid, since a stop time on it aborts with a time step too small
OFF_GRID = 0.35

BANDS = 16
VINT_LOW = 0.15
VINT_HEADROOM = 0.2
PROP_OFFSET = 0.03
# A 2.5 ps step moved the frequencies by 0.04 % and kappa_i and kappa_p by 0.01 % against a 1 ps run, at about
# half the cost. At 3 ps a run of four rings at the fast corner stopped with a time step too small as the rings
# started, so a run that stops is repeated once at RING_RETRY_STEP.
RING_STEP = 2.5e-12
RING_RETRY_STEP = 1e-12
RING_SETTLE = 0.1e-9
RING_LEAD_PERIODS = 1.5
RING_PERIODS = 2
RING_MARGIN = 1.2
RING_STEADY = 0.01
RING_GROUP = 4
# first guess of the band 0 period at VMID and of the step between bands, generous for the slow corner;
# the other points are guessed from the VMID results, and a point that needs longer runs once more
RING_GUESS_PERIOD = 0.75e-9
RING_BAND_RATIO = 1.09
RING_SLOWING = 1.0
# A run needs its guessed period 1.11 times the ring's own at least, or the point runs once more at twice the length.
RING_GUESS_MARGIN = 1.15
RING_OFFSET_SLOWING = 1.05
LOCK_SPAN = 0.01
POINT_GAP = 0.002
VINT_STEP = 0.01
LOCK_HALF_WIDTH = 0.005
CHECK_VINT = 0.01
SUPPLY_STEP = 0.02

DTC_CODES = 128
DTC_TRIM = 0
DTC_GROUPS = 8
# A 5 ps step moved every delay by 0.8 ps against a 1 ps run and the steps between codes by 0.01 ps,
# at a fifth of the cost; at 10 ps the steps moved by 0.16 ps.
DTC_STEP = 5e-12
DTC_FIRST = 0.1e-9
DTC_MARGIN = 1.1
DTC_SPARE = 50e-12
DTC_REPEAT = 0.05
# longest delay to wait for, from the slow corner's t0 and LSB with margin
DTC_BASE = 1.2e-9
DTC_SLOPE = 5.5e-12
# every bit alone, its complement, and code 63 either side of the middle carry
DTC_LOCK_CODES = (0, 1, 2, 4, 8, 16, 32, 63, 64, 95, 111, 119, 123, 125, 126, 127)
DTC_LOCK_RESIDUAL = 0.3e-12

PUMP_CODES = 16
PUMP_NOMINAL = 8
PUMP_HOLD = 2e-9
PUMP_SLOT = 2e-9
PUMP_AVERAGE = 1e-9
PUMP_STEP = 50e-12
PUMP_MINUTES = 5
AC_LOW = 1e5
AC_HIGH = 1e8
AC_POINTS = 1

PFD_STEP = 2e-12
PULSE_START = 0.5e-9
PULSE_PERIOD = 1e-9
PULSE_SPAN = 5e-12
# The proportional pump's charge is taken over the errors that the lock bench's phase step covers, in
# alternating signs so that VPROP stays near VPM. The first cycle is a warm-up.
PROP_SPANS = (5e-12, 10e-12, 20e-12, 35e-12, 50e-12)
PULSE_OFFSETS = (0.0, 0.0, *(offset for span in PROP_SPANS for offset in (-span, span)))
PFD_START = 1e-9
# FB against REF_D, alternating early and late so that a cycle that carries state into the next shows
SIGN_OFFSETS = (-8e-12, 6e-12, -5e-12, 3e-12, -3e-12, 1.5e-12, -1.5e-12, 0.0)
FINE_OFFSETS = (-1.25e-12, 1.25e-12, -0.75e-12, 0.75e-12, -0.25e-12, 0.25e-12)
WATCHDOG_LIMIT = 2e-9
PFD_LOCK_PERIOD = 1e-9

DIVIDER_RATIO = 16
DIVIDER_HZ = 4.0125e9
DIVIDER_STEP = 2e-12
DIVIDER_CYCLES = 2
DIVIDER_START = 0.2e-9

CHANNELS_HZ = (3.003125e9, 3.0125e9, 4.000625e9, 4.0125e9, 4.4875e9)
RECORD_HZ = 4.0125e9
GAIN_ONE = 32
MODEL_MINUTES = 20
RESET_RELEASE = 20e-9
START_DURATION = 50e-6
GAIN_CYCLES = 256
SPUR_CYCLES_MIN = 1024
SPUR_LOWEST = 0.3e6
MODULATION_HZ = (1e6, 1.6e6, 2.5e6, 4e6, 6.3e6, 8e6, 10e6, 12.5e6, 16e6, 20e6, 30e6)
MODULATION_AMPLITUDE = 20e-12
MODULATION_PERIODS = 4
MODULATION_RECORD = 2e-6
MODULATION_SETTLE = 3e-6
LOSS_PHASES = 8
LOSS_AFTER_LOCK = 2e-6
LOSS_LENGTH = 10e-6
LOSS_RELOCK_WINDOW = 42e-6
LOSS_SHORT_WINDOW = 6e-6
LOSS_TRACE_LEAD = 1e-6
DRIFT_CYCLES = 64
BANDWIDTH_AGREEMENT = 0.10


class Corner:
    def __init__(self, told):
        self.name = told["name"]
        self.vdd = told["vdd"]
        self.header = told["header"]
        self.netlist = told["netlist"]
        self.folder = told["dir"]
        self.ports = subcircuit_ports(self.netlist)
        # the bias block's own levels replace these once the pump run has measured them
        self.vmid = 0.46 * self.vdd
        self.vpm = 0.5 * self.vdd


def subcircuit_ports(netlist):
    """Port names of every subcircuit in the netlist, in order, upper case."""
    text = Path(netlist).read_text()
    ports = {}
    for line in re.findall(r"(?im)^\s*\.subckt\s+(.*)$", text):
        words = line.split()
        ports[words[0].lower()] = [word.upper() for word in words[1:] if "=" not in word]
    return ports


def instance(corner, label, cell, nets):
    """One instance whose ports are connected by name; a port left out gets a local net with its wire load."""
    ports = corner.ports.get(cell)
    if ports is None:
        raise ngspice.SimulationError(f"{cell} is not in {corner.netlist}")
    unknown = {name.upper() for name in nets} - set(ports)
    if unknown:
        raise ngspice.SimulationError(f"{cell} has no port {', '.join(sorted(unknown))}")
    given = {name.upper(): net for name, net in nets.items()}
    nodes, lines = [], []
    for port in ports:
        if port in given:
            nodes.append(given[port])
        else:
            nodes.append(f"{label}_{port.lower()}")
            lines.append(f"Cw_{label}_{port.lower()} {label}_{port.lower()} 0 {{cwire}}")
    return [f"X{label} {' '.join(nodes)} {cell}"] + lines


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def tie(bit):
    return "vdd" if bit else "0"


def seconds(value):
    return f"{value:.10g}"


def off_grid(stop, step):
    return (np.floor(stop / step) + OFF_GRID) * step


def transient(corner, title, body, stop, step, saves, name, options="", start="uic"):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", f".include {DRIVER}", ""]
    lines += body
    # breakpoints closer than minbreak are merged, because the default lets the time grid fall
    # short of a source edge by 1e-21 s and abort there
    head = list(lines)

    def deck(chosen):
        return "\n".join(head + ["", f".options method=trap minbreak=1e-16 {chosen}".rstrip(),
                                 f".tran {seconds(step)} {seconds(off_grid(stop, step))} 0 {seconds(step)} {start}".rstrip(),
                                 "", ".control", "set num_threads=1", f"save {' '.join(saves)}", "run",
                                 "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(saves)}",
                                 ".endc", ".end", ""])

    try:
        ngspice.run(deck(options), corner.folder, name)
    except ngspice.SimulationError:
        # The blocks' operating point converges only through gmin stepping, and which solver finds it
        # depends on the bias levels, so a run that starts from it is repeated once with the other solver.
        log = corner.folder / f"{name}.log"
        if start or not (log.is_file() and lock_meas.start_failed(log.read_text())):
            raise
        words = options.split()
        other = " ".join(word for word in words if word != "klu") if "klu" in words else f"{options} klu".strip()
        solver = "KLU" if "klu" in other.split() else "the default solver"
        print(f"note: {name} found no operating point, so it runs once more with {solver}", flush=True)
        ngspice.run(deck(other), corner.folder, name)
    return wrdata.read_table(corner.folder / f"{name}.txt")


def half_duty(edges, period):
    """Levels and times of pulses that rise at each edge and fall half a period later."""
    times, levels = [0.0], [0]
    for edge in edges:
        times += [edge, edge + period / 2]
        levels += [1, 0]
    return levels, times


def driven(label, node, levels, times, vdd):
    """A bench source through its source resistance and a kit-device driver into node."""
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]
    wave = " ".join(f"{seconds(t)} {v * vdd:.6g}" for t, v in points)
    return [f"V{label} {label}_source 0 pwl({wave})",
            f"R{label} {label}_source {label}_gate {{{SOURCE_OHMS}*rscale}}",
            f"Cw_{label}_gate {label}_gate 0 {{cwire}}",
            f"X{label} vdd 0 {label}_gate {node} driver",
            f"Cw_{label} {node} 0 {{cwire}}"]


# ring

def vint_grid(corner):
    low, high, mid = VINT_LOW, corner.vdd - VINT_HEADROOM, corner.vmid
    return [low, (low + mid) / 2, mid, (mid + high) / 2, high]


def ring_lines(corner, k, band, vint, vprop, supply):
    """One ring on a supply of its own, supply volts off VDD, with its enable and band codes tied to it."""
    phases = {f"PH{i}": f"ph{k}_{i}" for i in range(8)}
    rail = f"vdd{k}"
    level = "{vdd}" if supply == 0 else f"{{vdd{supply:+.6g}}}"
    lines = [f"Vdd{k} {rail} 0 {level}", f"Vint{k} vint{k} 0 {vint:.6g}", f"Vprop{k} vprop{k} 0 {vprop:.6g}"]
    lines += instance(corner, f"ring{k}", "ring", {
        "VDD": rail, "VSS": "0", "EN": rail, "VINT": f"vint{k}", "VPROP": f"vprop{k}",
        **{f"BAND{i}": rail if bit else "0" for i, bit in enumerate(bits(band, 4))}, **phases})
    lines += [f"Cw_ph{k}_{i} ph{k}_{i} 0 {{cwire}}" for i in range(8)]
    if getattr(corner, "loop_loads", False):
        return lines + loop_loads(corner, k, rail)
    # drivers of kit devices stand in for the divider and output gate inputs
    lines += [f"Xdivider_load{k} vdd 0 ph{k}_0 divider_load{k} driver", f"Cw_divider_load{k} divider_load{k} 0 {{cwire}}",
              f"Xgate_load{k} vdd 0 ph{k}_4 gate_load{k} driver", f"Cw_gate_load{k} gate_load{k} 0 {{cwire}}"]
    return lines


def loop_loads(corner, k, rail):
    """The divider at DIVIDER_RATIO and the output gate with its load on a ring's phases, as pll_core has them."""
    lines = instance(corner, f"mmd{k}", "mmd", {
        "VDD": rail, "VSS": "0", "CK": f"ph{k}_0", "REF_D": "0", "SYNC": "0", "FB": f"fb{k}",
        **{f"P{i}": rail if bit else "0" for i, bit in enumerate(bits(DIVIDER_RATIO, 5))}})
    lines += instance(corner, f"clkout{k}", "clkout", {"VDD": rail, "VSS": "0", "CK": f"ph{k}_4", "EN": rail,
                                                       "OUT": f"out{k}"})
    return lines + [f"Cw_fb{k} fb{k} 0 {{cwire}}", f"Cw_out{k} out{k} 0 {{cwire}}", f"Cload{k} out{k} 0 {{20f*cscale}}"]


def ring_run(corner, name, points, longest_period):
    """Frequency of rings at (band, VINT, VPROP, supply offset) points, in one run.

    Returns None for a ring that gave too few rises or had not settled, so that its point can be run again longer.
    """
    lead = RING_SETTLE + RING_LEAD_PERIODS * longest_period
    stop = RING_SETTLE + RING_MARGIN * (RING_LEAD_PERIODS + RING_PERIODS) * longest_period
    body = ["Vdd vdd 0 {vdd}"]
    saves = []
    for k, point in enumerate(points):
        body += ring_lines(corner, k, *point)
        saves += [f"v(ph{k}_0)", f"v(ph{k}_4)"]
    # Started from their operating point, runs of several rings stopped with a time step too small
    # off any breakpoint, so the rings start from zero.
    title = f"model: ring frequencies, {len(points)} points"
    try:
        vectors = transient(corner, title, body, stop, RING_STEP, saves, name)
    except ngspice.SimulationError as failure:
        sys.stdout.write(f"note: {name} ran again at a {RING_RETRY_STEP * 1e12:g} ps step after {failure}\n")
        vectors = transient(corner, title, body, stop, RING_RETRY_STEP, saves, f"{name}_retry")
    result = []
    for k in range(len(points)):
        difference = vectors[f"v(ph{k}_0)"] - vectors[f"v(ph{k}_4)"]
        rises = lock_meas.rising_edges(vectors["time"], difference, 0.0)
        rises = rises[rises > lead]
        if rises.size < RING_PERIODS + 1:
            result.append(None)
            continue
        rises = rises[:RING_PERIODS + 1].tolist()
        try:
            ring_meas.steady(rises, RING_STEADY)
        except ring_meas.MeasurementError:
            result.append(None)
            continue
        result.append(ring_meas.frequency(rises))
    return result


def ring_frequencies(corner, pool, name, points, periods):
    """Frequencies of many points, packed into runs of similar period; a point short of rises runs once more."""
    order = sorted(range(len(points)), key=lambda k: periods[k])
    groups = [order[i:i + RING_GROUP] for i in range(0, len(order), RING_GROUP)]
    found = [None] * len(points)
    for attempt in (1, 2):
        jobs = []
        for index, group in enumerate(groups):
            longest = attempt * max(periods[k] for k in group)
            jobs.append((group, pool.submit(ring_run, corner, f"{name}_{index}_{attempt}", [points[k] for k in group],
                                            longest)))
        for group, job in jobs:
            for k, frequency in zip(group, job.result()):
                found[k] = frequency
        missing = [k for k in range(len(points)) if found[k] is None]
        if not missing:
            return found
        groups = [missing[i:i + RING_GROUP] for i in range(0, len(missing), RING_GROUP)]
    raise ngspice.SimulationError(f"{name}: rings at {[points[k] for k in missing]} did not oscillate steadily")


def measure(corner, pool, name, points, estimate, measured, margin=RING_GUESS_MARGIN):
    """Runs the points not yet in measured and adds them; run lengths come from estimate(band, vint) and margin.

    A point with VPROP above VPM or the supply lowered runs a little slower than its estimate.
    """
    points = [point for point in dict.fromkeys(points) if point not in measured]
    periods = []
    for band, vint, vprop, supply in points:
        slower = margin * (RING_OFFSET_SLOWING if vprop > corner.vpm or supply < 0 else 1.0)
        periods.append(slower / estimate(band, vint))
    measured.update(zip(points, ring_frequencies(corner, pool, name, points, periods)))


def vmid_estimate(corner, at_vmid):
    """Each band's VMID frequency, slowed by up to RING_SLOWING towards the top of the VINT grid."""
    high = corner.vdd - VINT_HEADROOM

    def estimate(band, vint):
        return at_vmid[band] / (1 + RING_SLOWING * max(0.0, (vint - corner.vmid) / (high - corner.vmid)))
    return estimate


def band_curves(corner, measured, bands):
    """Each band's curve through its points at VPROP = VPM and nominal supply, the fine points given last."""
    coarse = vint_grid(corner)
    curves = {}
    for band in bands:
        points = [(vint, value) for (b, vint, vprop, supply), value in measured.items()
                  if b == band and vprop == corner.vpm and supply == 0]
        points.sort(key=lambda point: min(abs(point[0] - v) for v in coarse) > 1e-9)
        curves[band] = ring_meas.band_curve(points, POINT_GAP)
    return curves


def lock_bands(corner, at_vmid, channels):
    """The band the sequencer chooses for each channel, from every band at VMID."""
    table = {"bias": {"vmid_v": corner.vmid},
             "ring": {"vint_v": [corner.vmid], "frequency_hz": [[value] for value in at_vmid]}}
    return {frequency: fit.choose_band(table, frequency) for frequency in channels}


def lock_windows(curves, bands):
    """(band, VINT) about which to measure: each channel's lock point on its band's curve, or one at their mean
    for channels of a band whose lock points lie within LOCK_SPAN of each other."""
    windows = []
    for band in dict.fromkeys(bands.values()):
        locks = sorted(ring_meas.crossing(curves[band], frequency) for frequency, chosen in bands.items()
                       if chosen == band)
        if locks[-1] - locks[0] < LOCK_SPAN:
            windows.append((band, float(np.mean(locks))))
        else:
            windows += [(band, vint) for vint in locks]
    return windows


def prop_gain(corner, measured, band, vint):
    offset = PROP_OFFSET
    return ring_meas.gain(measured[(band, vint, corner.vpm - offset, 0.0)], measured[(band, vint, corner.vpm + offset, 0.0)],
                          corner.vpm - offset, corner.vpm + offset, measured[(band, vint, corner.vpm, 0.0)])


def ring_fits(corner, pool, channels, every_band=True):
    """Ring table, kappa_p and supply sensitivity from runs of every band on its own.

    Every band runs at VMID and chooses the band of each channel. The bands (every band, or with every_band
    false only the channels' bands) then run on the coarse VINT grid, and each channel's band once more
    about the lock point that curve predicts, with VPROP either side of VPM at each of those VINT points.
    kappa_p of a band with no channel is taken either side of VPM at VMID. The table holds each band's monotone cubic on a grid
    with a segment centred on every lock point. With every_band false the other bands hold their VMID
    frequency at every point and no kappa_p.
    """
    vpm, vmid = corner.vpm, corner.vmid
    mid_points = [(band, vmid, vpm, 0.0) for band in range(BANDS)]
    guess = [RING_GUESS_PERIOD * RING_BAND_RATIO ** -band for band in range(BANDS)]
    at_vmid = ring_frequencies(corner, pool, "ring_vmid", mid_points, guess)
    measured = dict(zip(mid_points, at_vmid))
    bands = lock_bands(corner, at_vmid, channels)
    used = sorted(set(bands.values()))
    curved = list(range(BANDS)) if every_band else used

    points = [(band, vint, vpm, 0.0) for band in curved for vint in vint_grid(corner) if vint != vmid]
    measure(corner, pool, "ring_grid", points, vmid_estimate(corner, at_vmid), measured, margin=1.0)
    curves = band_curves(corner, measured, curved)

    windows = lock_windows(curves, bands)
    points = []
    for band, vint in windows:
        for offset in (-LOCK_SPAN, 0.0, LOCK_SPAN):
            points += [(band, vint + offset, vpm + sign * PROP_OFFSET, 0.0) for sign in (-1, 0, 1)]
    if every_band:
        points += [(band, vmid, vpm + sign * PROP_OFFSET, 0.0) for band in range(BANDS) if band not in used
                   for sign in (-1, 1)]
        supplied = bands[RECORD_HZ] if RECORD_HZ in bands else used[0]
        points += [(supplied, vmid, vpm, sign * SUPPLY_STEP) for sign in (-1, 1)]
    measure(corner, pool, "ring_lock", points, lambda band, vint: float(curves[band](vint)), measured)
    curves = band_curves(corner, measured, curved)

    centres = {frequency: ring_meas.crossing(curves[band], frequency) for frequency, band in bands.items()}
    grid = ring_meas.model_grid(VINT_LOW, corner.vdd - VINT_HEADROOM, VINT_STEP, keep=[vmid],
                                centres=list(centres.values()), half_width=LOCK_HALF_WIDTH)
    rows = ring_meas.band_rows([curves[band] for band in curved], grid)
    table = dict(zip(curved, rows))
    # kappa_p moves by about 1 % a millivolt of VINT, so each window's value is taken at the lock points
    # themselves, and a band with two channels takes the mean of the two
    kappa_p = []
    for band in range(BANDS):
        locks = [centres[frequency] for frequency, chosen in bands.items() if chosen == band]
        if locks:
            gains = [(vint + offset, prop_gain(corner, measured, band, vint + offset))
                     for chosen, vint in windows if chosen == band for offset in (-LOCK_SPAN, 0.0, LOCK_SPAN)]
            kappa_p.append(float(np.mean([ring_meas.value_at(gains, vint) for vint in locks])))
        elif every_band:
            kappa_p.append(prop_gain(corner, measured, band, vmid))
        else:
            kappa_p.append(0.0)
    ring = {"vint_v": grid, "frequency_hz": [table.get(band, [at_vmid[band]] * len(grid)) for band in range(BANDS)],
            "kappa_p_per_v": kappa_p}
    if every_band:
        ring["supply_per_v"] = ring_meas.gain(measured[(supplied, vmid, vpm, -SUPPLY_STEP)],
                                              measured[(supplied, vmid, vpm, SUPPLY_STEP)],
                                              corner.vdd - SUPPLY_STEP, corner.vdd + SUPPLY_STEP,
                                              measured[(supplied, vmid, vpm, 0.0)])
    return ring


def lock_ring_fits(corner, pool, channels):
    """Ring table and kappa_p of the channels' bands with the loop's divider and output gate on the ring.

    Every band runs at VMID with the driver loads to choose the bands. The chosen bands then run with the
    loop's loads at VMID, on the coarse VINT grid and about each lock point, so that the presets and the
    model take the ring that the loop has. The other bands hold their VMID frequency and a kappa_p of zero.
    """
    vpm, vmid = corner.vpm, corner.vmid
    mid_points = [(band, vmid, vpm, 0.0) for band in range(BANDS)]
    guess = [RING_GUESS_PERIOD * RING_BAND_RATIO ** -band for band in range(BANDS)]
    at_vmid = ring_frequencies(corner, pool, "ring_vmid", mid_points, guess)
    bands = lock_bands(corner, at_vmid, channels)
    used = sorted(set(bands.values()))

    corner.loop_loads = True
    measured = {}
    points = [(band, vint, vpm, 0.0) for band in used for vint in vint_grid(corner)]
    measure(corner, pool, "ring_grid", points, vmid_estimate(corner, at_vmid), measured, margin=1.0)
    curves = band_curves(corner, measured, used)
    windows = lock_windows(curves, bands)
    points = [(band, vint + offset, vpm + sign * PROP_OFFSET, 0.0) for band, vint in windows
              for offset in (-LOCK_SPAN, 0.0, LOCK_SPAN) for sign in (-1, 0, 1)]
    measure(corner, pool, "ring_lock", points, lambda band, vint: float(curves[band](vint)), measured)
    curves = band_curves(corner, measured, used)

    centres = {frequency: ring_meas.crossing(curves[band], frequency) for frequency, band in bands.items()}
    grid = ring_meas.model_grid(VINT_LOW, corner.vdd - VINT_HEADROOM, VINT_STEP, keep=[vmid],
                                centres=list(centres.values()), half_width=LOCK_HALF_WIDTH)
    table = dict(zip(used, ring_meas.band_rows([curves[band] for band in used], grid)))
    kappa_p = []
    for band in range(BANDS):
        locks = [centres[frequency] for frequency, chosen in bands.items() if chosen == band]
        gains = [(vint + offset, prop_gain(corner, measured, band, vint + offset))
                 for chosen, vint in windows if chosen == band for offset in (-LOCK_SPAN, 0.0, LOCK_SPAN)]
        kappa_p.append(float(np.mean([ring_meas.value_at(gains, vint) for vint in locks])) if locks else 0.0)
    return {"vint_v": grid, "frequency_hz": [table.get(band, [at_vmid[band]] * len(grid)) for band in range(BANDS)],
            "kappa_p_per_v": kappa_p}


def ring_check(corner, pool, params, channels):
    """kappa_i and kappa_p of the model against two-sided ngspice runs where the model locks at each channel.

    Returns the figures to print and the worst difference in %.
    """
    vpm = params["bias"]["vpm_v"]
    locks, points = {}, []
    for frequency in channels:
        band = fit.choose_band(params, frequency)
        vint = fit.lock_vint(params, band, frequency)
        locks[frequency] = (band, vint)
        points += [(band, vint + sign * CHECK_VINT, vpm, 0.0) for sign in (-1, 1)]
        points += [(band, vint, vpm + sign * PROP_OFFSET, 0.0) for sign in (-1, 1)]
    measured = {}
    measure(corner, pool, "ring_check", points, lambda band, vint: fit.frequency_at(params, band, vint), measured)

    figures, pairs = [], {}
    for frequency, (band, vint) in locks.items():
        low, high = measured[(band, vint - CHECK_VINT, vpm, 0.0)], measured[(band, vint + CHECK_VINT, vpm, 0.0)]
        spice_i = ring_meas.speedup_gain(low, high, vint - CHECK_VINT, vint + CHECK_VINT, (low + high) / 2)
        low, high = measured[(band, vint, vpm - PROP_OFFSET, 0.0)], measured[(band, vint, vpm + PROP_OFFSET, 0.0)]
        spice_p = ring_meas.gain(low, high, vpm - PROP_OFFSET, vpm + PROP_OFFSET, (low + high) / 2)
        model_i = fit.kappa_i(params, band, vint)
        model_p = params["ring"]["kappa_p_per_v"][band]
        label = f"{frequency / 1e3:.0f}khz"
        figures += [(f"kappa_i_{label}_model_per_v", model_i), (f"kappa_i_{label}_spice_per_v", spice_i),
                    (f"kappa_p_{label}_model_per_v", model_p), (f"kappa_p_{label}_spice_per_v", spice_p)]
        pairs[(frequency, "kappa_i")] = (model_i, spice_i)
        pairs[(frequency, "kappa_p")] = (model_p, spice_p)
    worst, (frequency, name) = ring_meas.worst_error_pct(pairs)
    figures += [("ring_fit_error_pct", worst), ("ring_fit_channel_mhz", frequency / 1e6)]
    return figures, name


# dtc

klu_stopped = threading.Event()


def dtc_run(corner, name, codes, step, longest=None, solver=""):
    """REF to REF_D delay of one dtc a code, all fed by one reference source and one bias block.

    The run starts from the operating point with REF low, that is with every ramp reset and every latch
    open, so the first REF edge already sees the settled bank. With KLU a run of 16 dtcs took half the
    time of the default solver, and a run of 32 a third. Runs at the fast corner with a 1 Tohm shunt on
    every node stopped more often with a time step too small, so there is none.
    """
    longest = longest or DTC_BASE + max(codes) * DTC_SLOPE
    first = DTC_FIRST
    body = ["Vdd vdd 0 {vdd}"]
    body += instance(corner, "bias", "bias", {"VDD": "vdd", "VSS": "0", "EN": "vdd", "IBN": "ibn", "IBP": "ibp",
                                              "VPM": "vpm", "VMID": "vmid"})
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vmid")]
    body += [f"Vref ref_source 0 pwl(0 0 {seconds(first - EDGE / 2)} 0 {seconds(first + EDGE / 2)} {{vdd}})",
             f"Rref ref_source ref_gate {{{SOURCE_OHMS}*rscale}}", "Cw_ref_gate ref_gate 0 {cwire}"]
    saves = []
    for k, code in enumerate(codes):
        body += [f"Xref{k} vdd 0 ref_gate ref{k} driver", f"Cw_ref{k} ref{k} 0 {{cwire}}"]
        body += instance(corner, f"dtc{k}", "dtc", {
            "VDD": "vdd", "VSS": "0", "IN": f"ref{k}", "OUT": f"refd{k}", "IB": "ibn",
            **{f"CODE{i}": tie(bit) for i, bit in enumerate(bits(code, 7))},
            **{f"TRIM{i}": tie(bit) for i, bit in enumerate(bits(DTC_TRIM, 2))}})
        # a driver's input stands in for the pfd's input inverter
        body += [f"Cw_refd{k} refd{k} 0 {{cwire}}", f"Xpfd{k} vdd 0 refd{k} pfd{k} driver", f"Cw_pfd{k} pfd{k} 0 {{cwire}}"]
        saves += [f"v(ref{k})", f"v(refd{k})"]
    vectors = transient(corner, f"model: dtc delay, codes {codes[0]} to {codes[-1]}", body, first + longest, step, saves,
                        name, options=solver, start="")
    delays = []
    for k, code in enumerate(codes):
        reference = lock_meas.rising_edges(vectors["time"], vectors[f"v(ref{k})"], 0.5 * corner.vdd)
        delayed = lock_meas.rising_edges(vectors["time"], vectors[f"v(refd{k})"], 0.5 * corner.vdd)
        if reference.size != 1 or delayed.size != 1:
            raise ngspice.SimulationError(f"{name}: code {code} gave {reference.size} REF and {delayed.size} REF_D edges")
        delays.append(float(delayed[0] - reference[0]))
    return delays


def dtc_group(corner, name, codes, longest=None):
    """A dtc run with KLU at DTC_STEP, or with the default solver at half the step once KLU has stopped a run.

    Returns the delays and whether KLU ran them. At the fast corner runs stopped with a time step too small
    on the bias block's enable node while the dtc outputs switched: under KLU at 5 ps whatever the
    integration method, and under the default solver at 5 ps for four runs of eight. The default solver at
    2.5 ps and at 1 ps ran them through.
    """
    if not klu_stopped.is_set():
        try:
            return dtc_run(corner, name, codes, DTC_STEP, longest, "klu"), True
        except ngspice.SimulationError:
            klu_stopped.set()
    return dtc_run(corner, f"{name}_sparse", codes, DTC_STEP / 2, longest), False


def dtc_fit(corner, pool):
    """Every code, in runs sized from a first run of the end codes at this corner.

    The step moves every delay by a fraction of a picosecond, so when one run needs the default solver
    every run is repeated with it, and the table holds no step between runs of different settings.
    """
    (low, high), _ = dtc_group(corner, "dtc_ends", [0, DTC_CODES - 1])
    lsb = (high - low) / (DTC_CODES - 1)
    size = DTC_CODES // DTC_GROUPS
    groups = [list(range(start, start + size)) for start in range(0, DTC_CODES, size)]
    longest = [DTC_MARGIN * (low + max(codes) * lsb) + DTC_SPARE for codes in groups]
    jobs = [pool.submit(dtc_group, corner, f"dtc_codes{index}", codes, longest[index])
            for index, codes in enumerate(groups)]
    results = [job.result() for job in jobs]
    if klu_stopped.is_set():
        print(f"note: a dtc run stopped under KLU, so every dtc run was made with the default solver "
              f"at a {DTC_STEP / 2 * 1e12:g} ps step")
        jobs = {index: pool.submit(dtc_group, corner, f"dtc_codes{index}", groups[index], longest[index])
                for index, (_, klu) in enumerate(results) if klu}
        for index, job in jobs.items():
            results[index] = job.result()
    delays = [delay for group, _ in results for delay in group]
    # the end codes of both runs must agree in span, or the runs do not measure the same thing
    if abs((delays[-1] - delays[0]) - (high - low)) > DTC_REPEAT * lsb:
        raise ngspice.SimulationError(f"the code range spans {(high - low) * 1e12:.2f} ps in the first run and "
                                      f"{(delays[-1] - delays[0]) * 1e12:.2f} ps in the code runs")
    return delays


def dtc_lock_fit(corner, pool):
    """The table from DTC_LOCK_CODES, the lower and upper half in runs side by side, through a bit-weight fit.

    Against the 128 codes of the model bench's run at typical, the fit's table lies within 0.066 ps of every
    code (0.023 ps rms), well inside the 0.8 ps that the 5 ps step moves each delay.
    """
    codes = sorted(DTC_LOCK_CODES)
    halves = [codes[:len(codes) // 2], codes[len(codes) // 2:]]
    jobs = [pool.submit(dtc_group, corner, f"dtc_lock{index}", half) for index, half in enumerate(halves)]
    results = [job.result() for job in jobs]
    if klu_stopped.is_set():
        # the step moves every delay, so both halves are made with the same solver
        results = [dtc_group(corner, f"dtc_lock{index}", half) if klu else (delays, klu)
                   for index, (half, (delays, klu)) in enumerate(zip(halves, results))]
        print(f"note: a dtc run stopped under KLU, so both dtc runs were made with the default solver "
              f"at a {DTC_STEP / 2 * 1e12:g} ps step")
    delays = results[0][0] + results[1][0]
    table, residual = lock_meas.binary_delays(codes, delays, DTC_CODES)
    if residual > DTC_LOCK_RESIDUAL:
        raise ngspice.SimulationError(f"the dtc's bit-weight fit leaves {residual * 1e12:.3f} ps at a measured code")
    return table.tolist()


# pumps and bias

def pump_slots():
    """Start time, BAL and TRIM code and direction of every slot of the pump run; the run holds the pumps first."""
    slots = []
    time = PUMP_HOLD
    for code in range(PUMP_CODES):
        for direction in ("up", "dn"):
            slots.append((time, code, direction))
            time += PUMP_SLOT
    return slots, time


def bias_fit(corner):
    """VMID and VPM of the bias block at its operating point."""
    lines = ["* model: bias levels", f".include {corner.header}", f".include {corner.netlist}", "", "Vdd vdd 0 {vdd}"]
    lines += instance(corner, "bias", "bias", {"VDD": "vdd", "VSS": "0", "EN": "vdd", "IBN": "ibn", "IBP": "ibp",
                                               "VPM": "vpm", "VMID": "vmid"})
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vmid")]
    # the op command in the control section, since batch mode would run a .op line a second time
    lines += ["", ".control", "set num_threads=1", "op", "let bias_vmid = v(vmid)", "let bias_vpm = v(vpm)",
              "print bias_vmid bias_vpm", ".endc", ".end", ""]
    found = ngspice.values(ngspice.run("\n".join(lines), corner.folder, "bias", minutes=PUMP_MINUTES),
                           ["bias_vmid", "bias_vpm"])
    return {"vmid_v": found["bias_vmid"], "vpm_v": found["bias_vpm"]}


def pump_deck(corner, levels, ac=False):
    """The filter parts from an ac run at the operating point (ac set), or else one transient that holds
    the pumps for the leakage and then steps through the codes for the currents. One integral pump runs
    at each VINT level, the proportional pump with VPROP at VPM.

    Operating points at each code, as the pump bench finds them, fell back at some codes to a transient
    operating point that ran for minutes.
    """
    vdd = corner.vdd
    slots, stop = pump_slots()
    lines = ["* model: pump currents and filter parts", f".include {corner.header}",
             f".include {corner.netlist}", "", ".options method=trap rshunt=1e12 minbreak=1e-16", "",
             "Vdd vdd 0 {vdd}"]
    lines += instance(corner, "bias", "bias", {"VDD": "vdd", "VSS": "0", "EN": "vdd", "IBN": "ibn", "IBP": "ibp",
                                               "VPM": "vpm", "VMID": "vmid"})
    lines += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vmid", "vprop")]
    for k, level in enumerate(levels):
        lines += ["", f"* integral pump, vint held at {level:.4f} V by a source"]
        lines += instance(corner, f"int{k}", "pump_int", {
            "VDD": "vdd", "VSS": "0", "UP": "int_up", "DN": "int_dn", "HOLD": "int_hold", "IBN": "ibn", "IBP": "ibp",
            "PRESET": "0", "VMID": "vmid", "VINT": f"vint{k}", **{f"BAL{i}": f"bal{i}" for i in range(4)}})
        lines += [f"Cw_vint{k} vint{k} 0 {{cwire}}", f"Vint{k} vint{k} 0 {level:.6g}"]
    lines += ["", "* proportional pump, vprop held at vpm by a source"]
    lines += instance(corner, "prop", "pump_prop", {
        "VDD": "vdd", "VSS": "0", "UP": "prop_up", "DN": "prop_dn", "EN": "vdd", "IBN": "ibn", "IBP": "ibp",
        "PRESET": "0", "VPM": "vpm", "VPROP": "vprop", "CUT": "0", "FUP": "0", "FDN": "0",
        **{f"TRIM{i}": f"trim{i}" for i in range(4)}})
    lines += ["Vprop vprop vpm 0", "", "* controls, held first with the codes at 8"]

    waves = {name: [(0.0, 0)] for name in ("int_up", "int_dn", "prop_up", "prop_dn")}
    waves["int_hold"] = [(0.0, 1), (PUMP_HOLD, 0)]
    for prefix in ("bal", "trim"):
        for i in range(4):
            waves[f"{prefix}{i}"] = [(0.0, bits(PUMP_NOMINAL, 4)[i])]
    for start, code, direction in slots:
        for prefix in ("bal", "trim"):
            for i in range(4):
                waves[f"{prefix}{i}"].append((start, bits(code, 4)[i]))
        for pump in ("int", "prop"):
            for other in ("up", "dn"):
                waves[f"{pump}_{other}"].append((start, int(other == direction)))
    for name, steps in waves.items():
        points = [(0.0, steps[0][1])]
        for time, level in steps[1:]:
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        lines.append(f"V{name} {name} 0 pwl(" + " ".join(f"{seconds(t)} {v * vdd:.6g}" for t, v in points) + ")")

    # One analysis a deck: the ngspice runner accepts stepping warnings only ahead of the first operating
    # point found, and every analysis looks for its own.
    if ac:
        control = [".control", "set num_threads=1", "alter Vint0 ac = 1", "alter Vprop ac = 1",
                   f"ac dec {AC_POINTS} {AC_LOW} {AC_HIGH}", "let last = length(frequency) - 1",
                   "let omega = 2 * pi * real(frequency[last])",
                   "let prop_rp = -1 / real(i(Vprop)[0])", "let int_cap = imag(-i(Vint0)[last]) / omega",
                   "let prop_cap = imag(-i(Vprop)[last]) / omega", "print prop_rp int_cap prop_cap"]
    else:
        control = [".control", "set num_threads=1",
                   f"tran {seconds(PUMP_STEP)} {seconds(off_grid(stop, PUMP_STEP))} 0 {seconds(PUMP_STEP)}"]
        window = f"from={seconds(PUMP_HOLD - PUMP_AVERAGE)} to={seconds(PUMP_HOLD)}"
        control += [f"meas tran int_leak{k} avg i(Vint{k}) {window}" for k in range(len(levels))]
        for start, code, direction in slots:
            window = f"from={seconds(start + PUMP_SLOT - PUMP_AVERAGE)} to={seconds(start + PUMP_SLOT)}"
            control += [f"meas tran int_{direction}{code}_{k} avg i(Vint{k}) {window}" for k in range(len(levels))]
            control += [f"meas tran prop_{direction}{code} avg i(Vprop) {window}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def pump_fit(corner, levels):
    """Integral pump currents at each VINT level, the proportional pump's with VPROP at VPM, and the filter
    parts at the first level. Returns the integral pump's fit at each level and the proportional pump's."""
    log = ngspice.run(pump_deck(corner, levels), corner.folder, "pump", minutes=PUMP_MINUTES)
    log += ngspice.run(pump_deck(corner, levels[:1], ac=True), corner.folder, "pump_ac", minutes=PUMP_MINUTES)
    names = ["int_cap", "prop_rp", "prop_cap"] + [f"int_leak{k}" for k in range(len(levels))]
    for value in range(PUMP_CODES):
        names += [f"prop_up{value}", f"prop_dn{value}"]
        names += [f"int_{direction}{value}_{k}" for direction in ("up", "dn") for k in range(len(levels))]
    found = ngspice.values(log, names)
    integral = [{"up_a": [found[f"int_up{v}_{k}"] for v in range(PUMP_CODES)],
                 "down_a": [-found[f"int_dn{v}_{k}"] for v in range(PUMP_CODES)],
                 "ci_f": found["int_cap"], "leak_a": found[f"int_leak{k}"]} for k in range(len(levels))]
    return integral, {"up_a": [found[f"prop_up{v}"] for v in range(PUMP_CODES)],
                      "down_a": [-found[f"prop_dn{v}"] for v in range(PUMP_CODES)],
                      "rp_ohm": found["prop_rp"], "cp_f": found["prop_cap"]}


def pulse_run(corner, name, vint, bal, trim, rp, cp):
    """Both pumps driven by the PFD from REF_D and FB edges PULSE_PERIOD apart at the FB offsets PULSE_OFFSETS,
    the first a warm-up, with VINT held at vint by a source and VPROP on the proportional pump's own Rp and
    Cp, as in the loop. The cycle is shorter than the reference's, because the pumps are idle between pulses.

    Returns the integral pump's charge into VINT and the proportional pump's into its filter in each cycle
    after the first.
    """
    vdd = corner.vdd
    reference = [PULSE_START + k * PULSE_PERIOD for k in range(len(PULSE_OFFSETS))]
    feedback = [edge + offset for edge, offset in zip(reference, PULSE_OFFSETS)]

    body = ["Vdd vdd 0 {vdd}"]
    body += instance(corner, "bias", "bias", {"VDD": "vdd", "VSS": "0", "EN": "vdd", "IBN": "ibn", "IBP": "ibp",
                                              "VPM": "vpm", "VMID": "vmid"})
    body += driven("refd", "refd", *half_duty(reference, PULSE_PERIOD), vdd)
    body += driven("fb", "fb", *half_duty(feedback, PULSE_PERIOD), vdd)
    body += driven("arm", "arm", [0, 1], [0.0, PULSE_START / 2], vdd)
    body += instance(corner, "pfd", "pfd", {"VDD": "vdd", "VSS": "0", "REF_D": "refd", "FB": "fb", "ARM": "arm",
                                            "UP": "up", "DN": "dn", "UPP": "upp", "DNP": "dnp"})
    # the PFD's DN drives the pumps' UP and its UP their DN, as in pll_core
    body += instance(corner, "int", "pump_int", {
        "VDD": "vdd", "VSS": "0", "UP": "dn", "DN": "up", "HOLD": "0", "IBN": "ibn", "IBP": "ibp", "PRESET": "0",
        "VMID": "vmid", "VINT": "vint", **{f"BAL{i}": tie(bit) for i, bit in enumerate(bits(bal, 4))}})
    body += instance(corner, "prop", "pump_prop", {
        "VDD": "vdd", "VSS": "0", "UP": "dnp", "DN": "upp", "EN": "vdd", "IBN": "ibn", "IBP": "ibp", "PRESET": "0",
        "VPM": "vpm", "VPROP": "vprop", "CUT": "0", "FUP": "0", "FDN": "0",
        **{f"TRIM{i}": tie(bit) for i, bit in enumerate(bits(trim, 4))}})
    body += [f"Vint vint 0 {vint:.6g}"]
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vmid", "vint", "vprop", "up", "dn",
                                                       "upp", "dnp")]
    stop = reference[-1] + PULSE_PERIOD
    saves = ["i(Vint)", "v(vprop)", "v(vpm)"]
    vectors = transient(corner, f"model: pumps from the pfd, {len(PULSE_OFFSETS)} cycles", body, stop, PFD_STEP,
                        saves, name, start="")
    time = vectors["time"].tolist()
    windows = [(edge - PULSE_PERIOD / 4, edge + 3 * PULSE_PERIOD / 4) for edge in reference[1:]]
    across = (vectors["v(vprop)"] - vectors["v(vpm)"]).tolist()
    return (pfd_pump_meas.window_charges(time, vectors["i(vint)"].tolist(), windows),
            pfd_pump_meas.filter_charges(time, across, windows, rp, cp))


def pulse_pumps(corner, band, vint, bal, trim, pump_int, pump_prop, reset_delay):
    """Both pumps at the lock point from PFD-driven runs: the tables scaled to the currents that give the
    charges with FB PULSE_SPAN late and early, and the proportional pump's charge against pulse width over
    PULSE_OFFSETS. The integral pump's own leakage over a cycle is taken off its charges first, because the
    model adds it on its own."""
    integral, prop = pulse_run(corner, f"pulse_band{band}", vint, bal, trim, pump_prop["rp_ohm"], pump_prop["cp_f"])
    leak = pump_int["leak_a"] * PULSE_PERIOD
    charge = dict(zip(PULSE_OFFSETS[1:], zip(integral, prop)))
    late, early = charge[PULSE_SPAN], charge[-PULSE_SPAN]
    up, down = fit.pulse_currents(late[0] - leak, early[0] - leak, PULSE_SPAN, reset_delay)
    prop_up, prop_down = fit.pulse_currents(late[1], early[1], PULSE_SPAN, reset_delay)
    # the charge table is measured and printed, but the model's pump keeps one current a code: with the table
    # the model's bandwidth fell 15 % below the linear budget's, which takes K from the same currents
    model_meas.pulse_charge_table(list(charge), [pair[1] for pair in charge.values()])
    prop_pump = fit.scaled_pump(pump_prop, trim, prop_up, prop_down)
    figures = {"late_int_ac": (late[0] - leak) * 1e18, "early_int_ac": (early[0] - leak) * 1e18,
               "late_prop_ac": late[1] * 1e18, "early_prop_ac": early[1] * 1e18}
    for offset, (_, value) in charge.items():
        side = "zero" if offset == 0 else f"{'late' if offset > 0 else 'early'}{abs(offset) * 1e12:.0f}ps"
        figures[f"prop_{side}_ac"] = value * 1e18
    return fit.scaled_pump(pump_int, bal, up, down), prop_pump, figures


# pfd

def pfd_run(corner, name, offsets, watchdog, period=REFERENCE_PERIOD):
    """One pfd run: REF_D and FB edges a period apart with the given FB offsets, the first cycle a
    warm-up. With watchdog set, ARM rises and one more FB edge comes without its REF_D edge.

    Returns the times, the waves and the REF_D and FB edges at the pins.
    """
    vdd = corner.vdd
    reference = [PFD_START + k * period for k in range(len(offsets))]
    feedback = [edge + offset for edge, offset in zip(reference, offsets)]
    if watchdog:
        feedback.append(PFD_START + len(offsets) * period)
        stop = feedback[-1] + WATCHDOG_LIMIT
    else:
        stop = reference[-1] + period
    arm = ([0, 1], [0.0, feedback[-1] - period / 2]) if watchdog else ([0], [0.0])

    body = ["Vdd vdd 0 {vdd}"]
    body += driven("refd", "refd", *half_duty(reference, period), vdd)
    body += driven("fb", "fb", *half_duty(feedback, period), vdd)
    body += driven("arm", "arm", *arm, vdd)
    body += instance(corner, "pfd", "pfd", {"VDD": "vdd", "VSS": "0", "REF_D": "refd", "FB": "fb", "ARM": "arm",
                                            "UP": "up", "UPB": "upb", "DN": "dn", "DNB": "dnb", "SIGN": "sign",
                                            "UPP": "upp", "DNP": "dnp", "TRIP": "trip"})
    # drivers of kit devices stand in for the integral pump on UP and DN, the proportional pump on UPP and
    # DNP, and the logic on SIGN and TRIP
    for net in ("up", "dn"):
        body += [f"X{net}_int vdd 0 {net} {net}_int driver", f"X{net}_prop vdd 0 {net}p {net}_prop driver"]
        body += [f"Cw_{net}_{pump} {net}_{pump} 0 {{cwire}}" for pump in ("int", "prop")]
    for net in ("sign", "trip"):
        body += [f"X{net}_logic vdd 0 {net} {net}_logic driver", f"Cw_{net}_logic {net}_logic 0 {{cwire}}"]
    body += [f"Cw_{net} {net} 0 {{cwire}}" for net in ("up", "dn", "upb", "dnb", "upp", "dnp", "sign", "trip")]
    saves = ["v(refd)", "v(fb)", "v(up)", "v(dn)", "v(upp)", "v(dnp)", "v(sign)"]
    vectors = transient(corner, f"model: pfd, {len(offsets)} cycles", body, stop, PFD_STEP, saves, name)
    half = 0.5 * vdd
    pins_ref = lock_meas.rising_edges(vectors["time"], vectors["v(refd)"], half)
    pins_fb = lock_meas.rising_edges(vectors["time"], vectors["v(fb)"], half)
    if pins_ref.size != len(reference) or pins_fb.size != len(feedback):
        raise ngspice.SimulationError(f"{name} shows {pins_ref.size} REF_D and {pins_fb.size} FB edges, "
                                      f"not {len(reference)} and {len(feedback)}")
    return vectors, pins_ref, pins_fb, stop


def sign_points(corner, vectors, pins_ref, pins_fb, cycles, period=REFERENCE_PERIOD):
    """FB - REF_D at the pins and the SIGN read three quarters of a period after REF_D, for the given cycles."""
    time = vectors["time"].tolist()
    delays, signs = [], []
    for k in cycles:
        sign = pfd_meas.level_at(time, vectors["v(sign)"].tolist(), pins_ref[k] + 0.75 * period,
                                 0.2 * corner.vdd, 0.8 * corner.vdd)
        if sign is None:
            raise ngspice.SimulationError(f"SIGN has no valid level after the REF_D edge at {pins_ref[k]:.4g} s")
        delays.append(pins_fb[k] - pins_ref[k])
        signs.append(sign)
    return delays, signs


def pfd_fit(corner, period=REFERENCE_PERIOD):
    """Reset delay, watchdog time, proportional pulse limit and a coarse sampler offset from one run, the offset
    refined in a second. The limit is the DNP pulse of the FB edge that comes without its REF_D edge."""
    offsets = [0.0, 0.0, *SIGN_OFFSETS]
    vectors, pins_ref, pins_fb, stop = pfd_run(corner, "pfd_coarse", offsets, watchdog=True, period=period)
    time, half = vectors["time"].tolist(), 0.5 * corner.vdd
    up, dn = vectors["v(up)"].tolist(), vectors["v(dn)"].tolist()
    window = (pins_ref[1] - 0.1 * period, pins_ref[1] + 0.25 * period)
    reset_delay = (pfd_meas.pulse_width(time, up, half, *window) + pfd_meas.pulse_width(time, dn, half, *window)) / 2
    watchdog, held = pfd_meas.watchdog(time, up, dn, half, pins_fb[-1] - 0.1e-9, stop)
    if not held:
        raise ngspice.SimulationError("the pump commands came back on after the watchdog turned them off")
    _, limit = pfd_meas.pulse_pair(time, dn, vectors["v(dnp)"].tolist(), half, pins_fb[-1] - 0.1e-9,
                                   pins_fb[-1] + 0.1e-9, skew=20e-12)
    delays, signs = sign_points(corner, vectors, pins_ref, pins_fb, range(2, len(offsets)), period)
    coarse = pfd_meas.sampler_offset(delays, signs)

    fine = [0.0] + [coarse + step for step in FINE_OFFSETS]
    vectors, pins_ref, pins_fb, _ = pfd_run(corner, "pfd_fine", fine, watchdog=False, period=period)
    more_delays, more_signs = sign_points(corner, vectors, pins_ref, pins_fb, range(1, len(fine)), period)
    offset = pfd_meas.sampler_offset(delays + more_delays, signs + more_signs)
    return {"reset_delay_s": reset_delay, "sampler_offset_s": offset, "watchdog_s": watchdog, "prop_limit_s": limit}


def pfd_lock_fit(corner):
    """The pfd fit at PFD_LOCK_PERIOD, since the pfd is idle for most of a reference period.

    At typical every figure came within 0.2 ps of the fit at the reference period, at half its CPU time.
    """
    return pfd_fit(corner, PFD_LOCK_PERIOD)


# divider

def divider_fit(corner):
    """CK to FB delay of the divider at P = DIVIDER_RATIO, clocked at the channel of record."""
    period = 1 / DIVIDER_HZ
    body = ["Vdd vdd 0 {vdd}",
            f"Vck ck_source 0 pulse(0 {{vdd}} {seconds(DIVIDER_START)} {seconds(EDGE)} {seconds(EDGE)} "
            f"{seconds(period / 2 - EDGE)} {seconds(period)})",
            f"Rck ck_source ck_gate {{{SOURCE_OHMS}*rscale}}", "Cw_ck_gate ck_gate 0 {cwire}",
            "Xck vdd 0 ck_gate ck driver", "Cw_ck ck 0 {cwire}"]
    body += instance(corner, "mmd", "mmd", {"VDD": "vdd", "VSS": "0", "CK": "ck", "REF_D": "0", "SYNC": "0", "FB": "fb",
                                            **{f"P{i}": tie(bit) for i, bit in enumerate(bits(DIVIDER_RATIO, 5))}})
    # drivers of kit devices stand in for the pfd and the logic clock on FB
    body += ["Cw_fb fb 0 {cwire}", "Xfb_pfd vdd 0 fb fb_pfd driver", "Xfb_logic vdd 0 fb fb_logic driver",
             "Cw_fb_pfd fb_pfd 0 {cwire}", "Cw_fb_logic fb_logic 0 {cwire}"]
    stop = DIVIDER_START + (DIVIDER_CYCLES + 1.5) * DIVIDER_RATIO * period
    vectors = transient(corner, "model: divider delay", body, stop, DIVIDER_STEP, ["v(ck)", "v(fb)"], "divider")
    half = 0.5 * corner.vdd
    clock_edges = lock_meas.rising_edges(vectors["time"], vectors["v(ck)"], half)
    feedback = lock_meas.rising_edges(vectors["time"], vectors["v(fb)"], half)
    # the first FB edge comes out of the start from zero and is left out
    feedback = feedback[feedback > DIVIDER_START + DIVIDER_RATIO * period]
    if feedback.size < DIVIDER_CYCLES:
        raise ngspice.SimulationError(f"the divider gave {feedback.size} FB edges, not {DIVIDER_CYCLES}")
    counts = lock_meas.cycle_counts(feedback, clock_edges)
    if np.any(counts != DIVIDER_RATIO):
        raise ngspice.SimulationError(f"the divider counted {counts.tolist()}, not {DIVIDER_RATIO}")
    before = np.searchsorted(clock_edges, feedback) - 1
    return float(np.mean(feedback - clock_edges[before]))


# model runs

def channel_registers(frequency):
    ratio = frequency / REFERENCE_HZ
    nint = int(np.floor(ratio))
    return {"nint": nint, "frac": int(round((ratio - nint) * 2 ** 16))}


def channel_hz(registers):
    return (registers["nint"] + registers["frac"] / 2 ** 16) * REFERENCE_HZ


def model_case(frequency, duration, **extra):
    return {"duration_s": duration, "channel": channel_registers(frequency),
            "g_init": fit.initial_gain(frequency), **extra}


def run_case(corner, vvp, params, name, case):
    folder = corner.folder / "model" / name
    return name, model_run.run(folder, params, case, vvp=vvp, minutes=MODEL_MINUTES)


def after_ready(result, ready):
    keep = result.time_s > ready
    if np.count_nonzero(keep) < SPUR_CYCLES_MIN:
        raise model_meas.MeasurementError(f"{np.count_nonzero(keep)} reference cycles after lock, "
                                          f"{SPUR_CYCLES_MIN} needed for the spur")
    return keep


def cold_start_figures(params, results):
    """Lock time, residual DTC gain error and fractional spur of each channel's cold start."""
    lock, gain_error, spur = {}, {}, {}
    for frequency in CHANNELS_HZ:
        result = results[f"start_{frequency / 1e6:.4f}"]
        ready = model_meas.ready_time(result.events)
        if not np.isfinite(ready):
            # not locked inside the run: the run length stands as a bound, and the line below says so
            print(f"not_locked_{frequency / 1e3:.0f}khz = 1")
            lock[frequency] = START_DURATION
            continue
        lock[frequency] = ready - RESET_RELEASE
        keep = after_ready(result, ready)
        output = 1 / channel_hz(channel_registers(frequency))
        gain = float(np.mean(result.gain[keep][-GAIN_CYCLES:])) / GAIN_ONE
        gain_error[frequency] = model_meas.dtc_gain_error_pct(params["dtc"]["delay_s"], gain, output)
        nominal = np.round((result.time_s[keep] - REFERENCE_PERIOD / 4) / REFERENCE_PERIOD) * REFERENCE_PERIOD
        deviations = model_meas.edge_deviations(result.time_s[keep] + result.error_s[keep], output)
        spur[frequency] = model_meas.spur_dbc(nominal, deviations, output, SPUR_LOWEST)
    return lock, gain_error, spur


def settled_state(result, ready):
    keep = result.time_s > ready
    last = np.nonzero(keep)[0][-1]
    return {"band": int(result.band[last]), "trim": int(result.trim[last]), "bal": int(result.bal[last]),
            "g": int(round(float(np.mean(result.gain[keep][-GAIN_CYCLES:])))),
            "vint": float(result.vint_v[last]), "vprop": float(result.vprop_v[last])}


def transfer_figures(corner, vvp, params, pool, state):
    """|H| of the reference-to-output phase transfer at each modulation frequency, codes held as calibrated."""
    jobs = []
    for frequency in MODULATION_HZ:
        record = max(MODULATION_PERIODS / frequency, MODULATION_RECORD)
        case = model_case(RECORD_HZ, MODULATION_SETTLE + record, manual=state,
                          trace_start_s=MODULATION_SETTLE,
                          modulation={"amplitude_s": MODULATION_AMPLITUDE, "frequency_hz": frequency})
        jobs.append((frequency, pool.submit(run_case, corner, vvp, params, f"modulation_{frequency / 1e6:.2f}", case)))
    magnitudes = []
    for frequency, job in jobs:
        result = job.result()[1]
        response = model_meas.transfer(result.time_s, result.error_s, MODULATION_AMPLITUDE, frequency,
                                       REFERENCE_PERIOD)
        print(f"transfer_{frequency / 1e3:.0f}khz_db = {20 * np.log10(abs(response)):.3f}")
        magnitudes.append(abs(response))
    return model_meas.bandwidth_hz(MODULATION_HZ, magnitudes)


def loss_figures(result):
    """Flag delay in reference periods, largest single-period drift in % (sign kept) and relock time in s of one
    loss-of-reference run."""
    events = result.events
    stopped = model_meas.first_event(events, "reference_stopped", 1)
    returned = model_meas.first_event(events, "reference_stopped", 0, after=stopped)
    if not (np.isfinite(stopped) and np.isfinite(returned)):
        raise model_meas.MeasurementError("the run does not show the reference stopping and returning")
    flagged = model_meas.first_event(events, "ref_lost", 1, after=stopped)
    flag = model_meas.periods_between(stopped, flagged if np.isfinite(flagged) else returned, REFERENCE_PERIOD)

    before = result.time_s < stopped
    if np.count_nonzero(before) < DRIFT_CYCLES:
        raise model_meas.MeasurementError("too few reference cycles ahead of the stop")
    f_before = float(np.mean(result.frequency_hz[before][-DRIFT_CYCLES:]))
    drift = model_meas.hold_drift_pct(*result.output_periods, 1 / f_before, stopped, returned, REFERENCE_PERIOD)

    relocked = model_meas.relock_time(events, returned)
    relock = (relocked if np.isfinite(relocked) else result.end_s) - returned
    return flag, drift, relock, np.isfinite(flagged), np.isfinite(relocked)


def model_figures(corner, channel_params, pool):
    """Runs the model and prints each group of figures as soon as its runs are in; returns bw_mhz.

    Each channel runs with its own parameters, which differ in the integral pump's lock point.
    """
    vvp = model_run.build(corner.folder / "model")
    params = channel_params[RECORD_HZ]
    starts = {}
    for frequency in CHANNELS_HZ:
        case = model_case(frequency, START_DURATION, reset_release_s=RESET_RELEASE)
        starts[frequency] = pool.submit(run_case, corner, vvp, channel_params[frequency],
                                        f"start_{frequency / 1e6:.4f}", case)
    results = dict(job.result() for job in starts.values())
    lock, gain_error, spur = cold_start_figures(params, results)
    lock_time, lock_channel = model_meas.worst({f / 1e6: value for f, value in lock.items()})
    print(f"lock_time_us = {lock_time * 1e6:.3f}")
    print(f"lock_time_channel_mhz = {lock_channel:.4f}")
    for frequency, value in lock.items():
        print(f"lock_time_{frequency / 1e3:.0f}khz_us = {value * 1e6:.3f}")
    if gain_error:
        error, channel = model_meas.worst_signed({f / 1e6: value for f, value in gain_error.items()})
        print(f"dtc_gain_error_pct = {error:.3f}")
        print(f"dtc_gain_error_channel_mhz = {channel:.4f}")
        level, channel = model_meas.worst({f / 1e6: value[0] for f, value in spur.items()})
        print(f"frac_spur_dbc = {level:.2f}")
        print(f"frac_spur_channel_mhz = {channel:.4f}")
        print(f"frac_spur_offset_mhz = {spur[channel * 1e6][1] / 1e6:.4f}")

    record = results[f"start_{RECORD_HZ / 1e6:.4f}"]
    ready = model_meas.ready_time(record.events)
    if not np.isfinite(ready):
        raise model_meas.MeasurementError(f"the loop did not lock at {RECORD_HZ / 1e9:.4f} GHz, so the "
                                          "modulation and loss-of-reference runs have no start")
    state = settled_state(record, ready)
    bandwidth = transfer_figures(corner, vvp, params, pool, state)
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")

    # Every phase runs first with a short window after the return; a phase that has not relocked in it
    # runs again with the whole window, so that a slow relock is still measured. These runs carry the logic
    # bench's output period monitor, because the trace has no row while the reference is away.
    loss_vvp = rtl_run.build_model(corner.folder / "model" / "period_monitor")
    flags, drifts, relocks = {}, {}, {}
    pending = list(range(LOSS_PHASES))
    for window in (LOSS_SHORT_WINDOW, LOSS_RELOCK_WINDOW):
        jobs = {}
        for phase in pending:
            stop = ready + LOSS_AFTER_LOCK + phase / LOSS_PHASES * REFERENCE_PERIOD
            case = model_case(RECORD_HZ, stop + LOSS_LENGTH + window, reset_release_s=RESET_RELEASE,
                              trace_start_s=stop - LOSS_TRACE_LEAD,
                              reference_stop={"start_s": stop, "length_s": LOSS_LENGTH})
            jobs[phase] = pool.submit(run_case, corner, loss_vvp, params, f"loss_{phase}_{window * 1e6:.0f}us", case)
        pending = []
        for phase, job in jobs.items():
            flags[phase], drifts[phase], relocks[phase], flagged, relocked = loss_figures(job.result()[1])
            if not flagged:
                print(f"lor_not_flagged_phase{phase} = 1")
            if not relocked:
                pending.append(phase)
    for phase in pending:
        print(f"lor_not_relocked_phase{phase} = 1")
    for phase, drift in sorted(drifts.items()):
        print(f"lor_drift_phase{phase}_pct = {drift:.4f}")
    print(f"lor_flag_periods = {model_meas.worst(flags)[0]:.2f}")
    print(f"lor_drift_pct = {model_meas.worst({phase: abs(drift) for phase, drift in drifts.items()})[0]:.4f}")
    print(f"lor_relock_us = {model_meas.worst(relocks)[0] * 1e6:.3f}")

    if not gain_error:
        raise model_meas.MeasurementError("no channel locked, so dtc_gain_error_pct and frac_spur_dbc have no value")
    return bandwidth / 1e6


def budget_figures(channel_params):
    """Linear budget at each channel with the gains after calibration; the worst margin counts."""
    margins = {}
    record = None
    for frequency in CHANNELS_HZ:
        gains = fit.loop_gains(channel_params[frequency], frequency)
        result = budget.figures(gains)
        margins[frequency / 1e6] = result["pm_deg"]
        if frequency == RECORD_HZ:
            record = (gains, result)
    gains, result = record
    print(f"band = {gains['band']}")
    print(f"vint_lock_v = {gains['vint_v']:.4f}")
    print(f"trim = {gains['trim']}")
    print(f"bal = {gains['bal']}")
    print(f"k = {gains['k']:.4f}")
    print(f"kappa_i_per_v = {gains['kappa_i_per_v']:.4f}")
    print(f"kappa_p_per_v = {gains['kappa_p_per_v']:.4f}")
    print(f"ip_ua = {gains['ip_a'] * 1e6:.4f}")
    print(f"ii_ua = {gains['ii_a'] * 1e6:.4f}")
    print(f"fz_mhz = {result['fz_hz'] / 1e6:.4f}")
    print(f"fp_mhz = {result['fp_hz'] / 1e6:.3f}")
    print(f"crossover_mhz = {result['crossover_hz'] / 1e6:.4f}")
    worst_margin, channel = min((value, key) for key, value in margins.items())
    print(f"pm_deg = {worst_margin:.2f}")
    print(f"pm_channel_mhz = {channel:.4f}")
    print(f"pm_record_deg = {result['pm_deg']:.2f}")
    return result["bw_hz"] / 1e6


def report_fits(params, started):
    ring, dtc, pump_int, pump_prop, pfd = (params[key] for key in ("ring", "dtc", "pump_int", "pump_prop", "pfd"))
    vmid = params["bias"]["vmid_v"]
    delays = dtc["delay_s"]
    print(f"vmid_v = {vmid:.4f}")
    print(f"vpm_v = {params['bias']['vpm_v']:.4f}")
    for band in (0, BANDS - 1):
        print(f"ring_band{band:02d}_vmid_ghz = {fit.frequency_at(params, band, vmid) / 1e9:.4f}")
        print(f"ring_band{band:02d}_kappa_p_per_v = {ring['kappa_p_per_v'][band]:.4f}")
    print(f"dtc_t0_ps = {delays[0] * 1e12:.2f}")
    print(f"dtc_lsb_ps = {(delays[-1] - delays[0]) / 127 * 1e12:.4f}")
    print(f"divider_delay_ps = {params['divider']['delay_s'] * 1e12:.2f}")
    print(f"pfd_reset_delay_ps = {pfd['reset_delay_s'] * 1e12:.2f}")
    print(f"pfd_sampler_offset_ps = {pfd['sampler_offset_s'] * 1e12:.2f}")
    print(f"pfd_watchdog_ns = {pfd['watchdog_s'] * 1e9:.4f}")
    print(f"pfd_prop_limit_ns = {pfd['prop_limit_s'] * 1e9:.4f}")
    print(f"ci_pf = {pump_int['ci_f'] * 1e12:.4f}")
    print(f"leak_int_na = {pump_int['leak_a'] * 1e9:.4f}")
    print(f"rp_kohm = {pump_prop['rp_ohm'] / 1e3:.4f}")
    print(f"cp_ff = {pump_prop['cp_f'] * 1e15:.2f}")
    print(f"ring_supply_per_v = {ring['supply_per_v']:.4f}")
    print(f"ring_grid_points = {len(ring['vint_v'])}")
    print(f"g_init = {fit.initial_gain(RECORD_HZ)}")
    print(f"fit_cpu_s = {ngspice.cpu_seconds() - started:.1f}")


def report_pulses(pumps):
    for band, (pump_int, pump_prop, charges) in pumps.items():
        for key, value in charges.items():
            print(f"pulse_band{band:02d}_{key} = {value:.3f}")
        span = PULSE_SPAN * 1e12
        ratio = (charges["early_int_ac"] - charges["late_int_ac"]) / (2 * span) * 1e-18 / pump_int["ci_f"] * 1e6
        print(f"pulse_band{band:02d}_int_uv_per_ps = {ratio:.4f}")
        print(f"pulse_band{band:02d}_prop_ua = "
              f"{(charges['early_prop_ac'] - charges['late_prop_ac']) / (2 * span) :.4f}")
        # the proportional pump's charge against the error, as the incremental current over each span
        for width in PROP_SPANS:
            label = f"{width * 1e12:.0f}ps"
            current = (charges[f"prop_early{label}_ac"] - charges[f"prop_late{label}_ac"]) / (2 * width * 1e12)
            print(f"pulse_band{band:02d}_prop_{label}_ua = {current:.4f}")


def report_check(found):
    figures, name = found
    for key, value in figures:
        print(f"{key} = {value:.4f}")
    print(f"note: the worst ring fit difference is in {name}")


def lock_points(params, channels):
    """Band and VINT where the model locks at each channel."""
    points = {}
    for frequency in channels:
        band = fit.choose_band(params, frequency)
        points[frequency] = (band, fit.lock_vint(params, band, frequency))
    return points


def fitted(corner, pool, coordinator, channels, every_band, dtc_table=dtc_fit, ring_table=None, pfd_table=pfd_fit):
    """Blocks measured at the corner, with both pumps taken from PFD-driven runs at each lock band's lock point.

    Returns the parameters with the pumps at the lock point of the first channel, the pumps by band, and the
    figures of the PFD-driven runs by band.
    """
    bias = bias_fit(corner)
    corner.vmid, corner.vpm = bias["vmid_v"], bias["vpm_v"]
    dtc = coordinator.submit(dtc_table, corner, pool)
    pfd = pool.submit(pfd_table, corner)
    divider = pool.submit(divider_fit, corner)
    ring = ring_fits(corner, pool, channels, every_band) if ring_table is None else ring_table(corner, pool, channels)
    locks = lock_points({"bias": bias, "ring": ring}, channels)
    integral, prop = pool.submit(pump_fit, corner, [locks[channels[0]][1]]).result()
    steady = fit.parameters(corner.name, corner.vdd, REFERENCE_HZ, bias, ring, divider.result(), dtc.result(),
                            pfd.result(), integral[0], prop)

    bal = fit.choose_bal(steady)
    jobs = {}
    for band in dict.fromkeys(band for band, _ in locks.values()):
        vint = float(np.mean([vint for chosen, vint in locks.values() if chosen == band]))
        jobs[band] = pool.submit(pulse_pumps, corner, band, vint, bal, fit.choose_trim(steady, band),
                                 steady["pump_int"], steady["pump_prop"], steady["pfd"]["reset_delay_s"])
    pumps = {band: job.result() for band, job in jobs.items()}
    first = pumps[locks[channels[0]][0]]
    params = {**steady, "pump_int": first[0], "pump_prop": first[1]}
    return params, pumps


def with_pumps(params, pumps):
    return {**params, "pump_int": pumps[0], "pump_prop": pumps[1]}


def block_parameters(corner, pool, coordinator):
    """Every block measured at the corner and fitted, written to params.json in the corner's folder, with the
    integral pump at the lock point of the channel of record."""
    channels = [RECORD_HZ] + [frequency for frequency in CHANNELS_HZ if frequency != RECORD_HZ]
    params, _ = fitted(corner, pool, coordinator, channels, every_band=True)
    fit.write(corner.folder / "params.json", params)
    return params


def lock_parameters(corner, pool, coordinator, frequency_hz):
    """What a manual start at one channel needs, measured at the corner and written to params.json.

    Every band runs at VMID to choose the band, and only that band is run on the VINT grid and about its
    lock point. The other bands hold their VMID frequency at every grid point and a kappa_p of zero, and
    there is no supply sensitivity. That band runs with the divider and output gate of the loop on the ring,
    so the presets and the model take the same ring as the loop. The pumps are taken at the lock point, the
    DTC table from DTC_LOCK_CODES, and the PFD at PFD_LOCK_PERIOD.
    """
    params, _ = fitted(corner, pool, coordinator, [frequency_hz], every_band=False, dtc_table=dtc_lock_fit,
                       ring_table=lock_ring_fits, pfd_table=pfd_lock_fit)
    fit.write(corner.folder / "params.json", params)
    return params


def main():
    corner = Corner(ngspice.corner())
    corner.folder.mkdir(parents=True, exist_ok=True)
    started = ngspice.cpu_seconds()
    print("note: ring measured in every band on its own, on the coarse VINT grid and about each channel's lock point")
    print("note: DTC delay measured at all 128 codes, pump currents at all 16 BAL and TRIM codes, scaled to "
          "PFD-driven runs at the lock point of each channel's band")
    print("note: the proportional pump's charge a cycle measured against pulse width from PFD-driven runs over "
          "5 to 50 ps of error at the same lock points, printed and not used by the model")
    print(f"note: G_INIT is the design value from a {fit.G_INIT_LSB * 1e12:.2f} ps LSB at every corner")

    # the pool runs every simulation, two at a time; the fits that wait on several of them run beside it
    with ThreadPoolExecutor(WORKERS) as pool, ThreadPoolExecutor(1) as coordinator:
        channels = [RECORD_HZ] + [frequency for frequency in CHANNELS_HZ if frequency != RECORD_HZ]
        params, pumps = fitted(corner, pool, coordinator, channels, every_band=True)
        fit.write(corner.folder / "params.json", params)
        check = coordinator.submit(ring_check, corner, pool, params, CHANNELS_HZ)
        channel_params = {frequency: with_pumps(params, pumps[band])
                          for frequency, (band, _) in lock_points(params, CHANNELS_HZ).items()}
        report_pulses(pumps)
        report_fits(params, started)
        budget_mhz = budget_figures(channel_params)
        print(f"bw_budget_mhz = {budget_mhz:.3f}")

        try:
            bandwidth = model_figures(corner, channel_params, pool)
        except model_run.ModelError as failure:
            print(f"cpu_s = {ngspice.cpu_seconds() - started:.1f}")
            print(f"the model did not run: {failure}", file=sys.stderr)
            return 1
        finally:
            report_check(check.result())
    print(f"cpu_s = {ngspice.cpu_seconds() - started:.1f}")
    if abs(bandwidth - budget_mhz) > BANDWIDTH_AGREEMENT * budget_mhz:
        print(f"the model's bandwidth {bandwidth:.3f} MHz differs from the budget's {budget_mhz:.3f} MHz by more "
              f"than {BANDWIDTH_AGREEMENT:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
