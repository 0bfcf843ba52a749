import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import ngspice, pfd_meas  # noqa: E402
from pllsim.wrdata import crossings, read_signals  # noqa: E402

DRIVER = Path(__file__).resolve().parent / "driver.sp"
PERIOD = 4e-9
START = 1e-9
EDGE = 25e-12
SOURCE_OHMS = 300
FB_WIDTH = 250e-12
# The sweep centres on the sampler's offset, about -4.3 ps at the pins at typical. The logic clock
# buffers load fb, so it reaches its pin about 1.2 ps later than the source places it.
SWEEP_CENTRE = -5.5e-12
SWEEP_STEPS = [sign * size * 1e-12 for size in range(1, 7) for sign in (1, -1)]
GAIN_OFFSETS = [-20e-12, 0.0, 20e-12]
# long pulses of each sign with ARM low, the same with ARM high, then two that trip the watchdog
LIMIT_OFFSETS = [0.0, 1e-9, -1e-9, 0.4e-9, -0.4e-9, 0.4e-9, -0.4e-9, 1e-9, -1e-9]
LIMIT_ARMED = 5
TRIPPING = 0.5e-9
LIMIT_SKEW = 20e-12
SIGNALS = ["ref_d", "fb", "arm", "up", "dn", "upp", "dnp", "trip", "sign", "qn"]
# Against a 1 ps run at typical (2026-12-21), a 2 ps step moved the sampler offset by 0.03 ps, the reset delay
# and pulse widths by at most 0.05 ps and the proportional limit spread by 0.06 ps, left the watchdog, trip
# and limit times as they were, and took half the CPU time. A run that stops with a time step too small is
# repeated once at the fine step.
STEP = 2e-12
FINE_STEP = 1e-12

DECK = """* pfd bench: {name}
.include {header}
.include {netlist}
.include {driver}

* supplies and stimulus through the source resistance and the kit-device driver
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay} {edge} {edge} {ref_width} {period} {ref_count})
vfb fb_source 0 pwl({fb})
varm arm_source 0 pwl({arm})
rref ref_source ref_in {{{ohms}*rscale}}
rfb fb_source fb_in {{{ohms}*rscale}}
rarm arm_source arm_in {{{ohms}*rscale}}
xdrive_ref vdd 0 ref_in ref_d driver
xdrive_fb vdd 0 fb_in fb driver
xdrive_arm vdd 0 arm_in arm driver

xdut vdd 0 ref_d fb arm up upb dn dnb sign upp uppb dnp dnpb trip pfd

* The run starts from these levels without an operating point. ngspice finds none for the
* kit flip-flop with its data high, so the sampler output starts low.
.ic v(xdut.slq)=0 v(xdut.slqb)={{vdd}} v(xdut.lat)={{vdd}} v(xdut.latf)=0 v(sign)=0

* pump switch gates, the integral pump on up and dn, the proportional pump on upp and dnp
Nup_int_p up_int up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: integral pump switch inverter
Nup_int_n up_int up 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: integral pump switch stack
Nup_prop_p up_prop upp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: proportional pump switch stack
Nup_prop_n up_prop upp 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: proportional pump switch stack
Ndn_int_p dn_int dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: integral pump switch inverter
Ndn_int_n dn_int dn 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: integral pump switch stack
Ndn_prop_p dn_prop dnp vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: proportional pump switch stack
Ndn_prop_n dn_prop dnp 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: proportional pump switch stack

* watchdog state read by the logic
Ntrip_p trip_logic trip vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the logic bridge's input driver
Ntrip_n trip_logic trip 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: the logic bridge's input driver

* sign read by the logic, clocked by fb through its clock buffers
xclock1 0 vdd fb fb_clock1 BUFx2_ASAP7_75t_R
xclock2 0 vdd fb_clock1 fb_clock BUFx2_ASAP7_75t_R
xread 0 vdd fb_clock sign qn DFFHQNx1_ASAP7_75t_R

* wire load
cw_ref_in ref_in 0 {{cwire}}
cw_fb_in fb_in 0 {{cwire}}
cw_arm_in arm_in 0 {{cwire}}
cw_ref_d ref_d 0 {{cwire}}
cw_fb fb 0 {{cwire}}
cw_arm arm 0 {{cwire}}
cw_up up 0 {{cwire}}
cw_upb upb 0 {{cwire}}
cw_dn dn 0 {{cwire}}
cw_dnb dnb 0 {{cwire}}
cw_upp upp 0 {{cwire}}
cw_uppb uppb 0 {{cwire}}
cw_dnp dnp 0 {{cwire}}
cw_dnpb dnpb 0 {{cwire}}
cw_trip trip 0 {{cwire}}
cw_trip_logic trip_logic 0 {{cwire}}
cw_up_int up_int 0 {{cwire}}
cw_up_prop up_prop 0 {{cwire}}
cw_dn_int dn_int 0 {{cwire}}
cw_dn_prop dn_prop 0 {{cwire}}
cw_sign sign 0 {{cwire}}
cw_fb_clock1 fb_clock1 0 {{cwire}}
cw_fb_clock fb_clock 0 {{cwire}}
cw_qn qn 0 {{cwire}}

* KLU: the sparse solver needs many more iterations a step on the extracted kit cells
.options method=trap klu minbreak=1e-16
.tran {step} {stop} 0 {step} uic
.control
set num_threads=1
run
wrdata {name}.txt {vectors}
.endc
.end
"""


def feedback_source(offsets):
    """FB pulses one VCO period wide, cycle k's rising edge at offsets[k] from the reference edge."""
    points = [(0.0, 0)]
    for k, offset in enumerate(offsets):
        rise = START + k * PERIOD + offset
        for time, level in ((rise, 1), (rise + FB_WIDTH, 0)):
            points += [(time - EDGE / 2, 1 - level), (time + EDGE / 2, level)]
    return " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)


def simulate(corner, name, offsets, stop, ref_count=0, arm="0 0 1n 0"):
    def deck(run, step):
        return DECK.format(
            name=run, header=corner["header"], netlist=corner["netlist"], driver=DRIVER, edge=EDGE, period=PERIOD,
            ref_delay=f"{START - EDGE / 2:.6e}", ref_width=f"{PERIOD / 2 - EDGE:.6e}", ref_count=ref_count or "",
            fb=feedback_source(offsets), arm=arm, ohms=SOURCE_OHMS, stop=f"{stop + 0.7e-12:.6e}", step=f"{step:.4g}",
            vectors=" ".join(f"v({signal})" for signal in SIGNALS))

    run = name
    try:
        ngspice.run(deck(run, STEP), corner["dir"], run)
    except ngspice.SimulationError as failure:
        if "too small" not in str(failure):
            raise
        print(f"note: {name} ran again at a {FINE_STEP * 1e12:g} ps step after {failure}", flush=True)
        run = f"{name}_fine"
        ngspice.run(deck(run, FINE_STEP), corner["dir"], run)
    return read_signals(corner["dir"] / f"{run}.txt", SIGNALS)


def settled_edges(times, values, threshold, rising=True):
    # the run starts without an operating point, so the drivers settle through a glitch first
    return [t for t in crossings(times, values, threshold, rising) if t > START / 2]


def sign_sweep(corner, threshold, low, high):
    """SIGN against FB steps that alternate early and late, so a read that slips by one cycle fails."""
    offsets = [SWEEP_CENTRE + step for step in SWEEP_STEPS] + [0.0]
    times, waves = simulate(corner, "sweep", offsets, START + len(offsets) * PERIOD - 0.5 * PERIOD)
    reference = settled_edges(times, waves["ref_d"], threshold)[:len(SWEEP_STEPS)]
    feedback = settled_edges(times, waves["fb"], threshold)
    delays = [error * 1e12 for error in pfd_meas.pair_edges(reference, feedback, PERIOD)]
    signs, reads = pfd_meas.decisions(times, waves["sign"], waves["qn"], reference, feedback, PERIOD, low, high)
    offset = pfd_meas.sampler_offset(delays, signs)
    return offset, pfd_meas.sign_errors(delays, reads, offset, 1.0)


def gain(corner, threshold):
    times, waves = simulate(corner, "gain", GAIN_OFFSETS, START + (len(GAIN_OFFSETS) - 0.7) * PERIOD)
    reference = settled_edges(times, waves["ref_d"], threshold)[:len(GAIN_OFFSETS)]
    errors = pfd_meas.pair_edges(reference, settled_edges(times, waves["fb"], threshold), PERIOD)
    up, dn = [], []
    for start in reference:
        window = (start - 0.1 * PERIOD, start + 0.25 * PERIOD)
        up.append(pfd_meas.pulse_width(times, waves["up"], threshold, *window))
        dn.append(pfd_meas.pulse_width(times, waves["dn"], threshold, *window))
    return (*pfd_meas.reset_widths(errors, up, dn), pfd_meas.gain_error_pct(errors, up, dn))


def watchdog(corner, threshold):
    # arm rises before the first edge, ref_d stops after two cycles, and arm falls after two more fb edges
    arm_fall = START + 3.4 * PERIOD
    arm = f"0 0 {START / 2} 0 {START / 2 + EDGE} {{vdd}} {arm_fall} {{vdd}} {arm_fall + EDGE} 0"
    times, waves = simulate(corner, "watchdog", [0.0] * 4, START + 3.6 * PERIOD, ref_count=2, arm=arm)
    fall = [t for t in settled_edges(times, waves["arm"], threshold, False) if t > START]
    if len(fall) != 1:
        raise pfd_meas.MeasurementError("arm does not fall once")
    last_ref = settled_edges(times, waves["ref_d"], threshold)[-1]
    start = last_ref + 0.5 * PERIOD
    timeout, held = pfd_meas.watchdog(times, waves["up"], waves["dn"], threshold, start, fall[0])
    tripped, cleared = pfd_meas.trip(times, waves["up"], waves["dn"], waves["trip"], threshold, start, fall[0])
    _, lone = pfd_meas.pulse_pair(times, waves["dn"], waves["dnp"], threshold, start, fall[0], LIMIT_SKEW)
    return timeout, held, tripped, cleared, lone


def arm_wave(changes):
    """ARM as a pwl source stepping to each (time, level) in changes, from low."""
    points = ["0 0"]
    for time, level in changes:
        before, after = ("0", "{vdd}") if level else ("{vdd}", "0")
        points += [f"{time - EDGE / 2:.6e} {before}", f"{time + EDGE / 2:.6e} {after}"]
    return " ".join(points)


def limit(corner, threshold):
    """Proportional pulses against the full commands, with ARM low and with ARM high.

    ARM rises midway through the cycle before the first armed one. After a cycle that trips the watchdog it
    falls and rises again midway, which clears the kill latch for the next.
    """
    cycle = [START + k * PERIOD for k in range(len(LIMIT_OFFSETS))]
    armed = [k >= LIMIT_ARMED for k in range(len(LIMIT_OFFSETS))]
    changes = [(cycle[LIMIT_ARMED] - PERIOD / 2, 1)]
    for k in range(LIMIT_ARMED, len(cycle) - 1):
        if abs(LIMIT_OFFSETS[k]) > TRIPPING:
            changes += [(cycle[k] + 0.45 * PERIOD, 0), (cycle[k] + 0.55 * PERIOD, 1)]
    changes.append((cycle[-1] + 0.45 * PERIOD, 0))
    times, waves = simulate(corner, "limit", LIMIT_OFFSETS, cycle[-1] + 0.7 * PERIOD, arm=arm_wave(changes))
    reference = settled_edges(times, waves["ref_d"], threshold)
    if len(reference) != len(LIMIT_OFFSETS):
        raise pfd_meas.MeasurementError(f"{len(reference)} REF_D edges, not {len(LIMIT_OFFSETS)}")

    widths = {}
    for k in range(1, len(reference)):
        offset = LIMIT_OFFSETS[k]
        command = "up" if offset > 0 else "dn"
        start = reference[k] + min(offset, 0.0)
        widths[k] = pfd_meas.pulse_pair(times, waves[command], waves[command + "p"], threshold,
                                        start - 0.1 * PERIOD, start + 0.1 * PERIOD, LIMIT_SKEW)
    low = [k for k in widths if not armed[k]]
    high = [k for k in widths if armed[k]]
    limited = [widths[k][1] for k in high]
    follow = pfd_meas.largest_difference([widths[k][0] for k in low], [widths[k][1] for k in low])

    # the integral command with ARM high against ARM low at the same offset, short of the watchdog
    pairs = [(j, k) for j in low for k in high
             if LIMIT_OFFSETS[j] == LIMIT_OFFSETS[k] and abs(LIMIT_OFFSETS[k]) < TRIPPING]
    kept = pfd_meas.largest_difference([widths[j][0] for j, _ in pairs], [widths[k][0] for _, k in pairs])
    return limited, follow, kept


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    threshold, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    offset, errors = sign_sweep(corner, threshold, low, high)
    print(f"sign_errors = {errors}")
    print(f"sampler_offset_ps = {offset:.2f}")

    reset, up, dn, gain_error = gain(corner, threshold)
    print(f"reset_delay_ps = {reset * 1e12:.2f}")
    print(f"up_width_ps = {up * 1e12:.2f}")
    print(f"dn_width_ps = {dn * 1e12:.2f}")
    print(f"gain_error_pct = {gain_error:.2f}")

    timeout, held, tripped, cleared, lone = watchdog(corner, threshold)
    print(f"watchdog_ns = {timeout * 1e9:.3f}")
    print(f"off_held = {held}")
    print(f"trip_ns = {tripped * 1e9:.3f}")
    print(f"trip_cleared = {cleared}")

    # the lone FB edge of the watchdog run is the first missing reference edge, with ARM high
    limited, follow, kept = limit(corner, threshold)
    longest, spread = pfd_meas.limit_widths(limited + [lone])
    print(f"prop_limit_ns = {longest * 1e9:.3f}")
    print(f"prop_limit_spread_ps = {spread * 1e12:.2f}")
    print(f"prop_follow_ps = {follow * 1e12:.2f}")
    print(f"int_kept_ps = {kept * 1e12:.2f}")


if __name__ == "__main__":
    main()
