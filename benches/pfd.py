import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import ngspice, pfd_meas  # noqa: E402

PERIOD = 4e-9
START = 1e-9
EDGE = 25e-12
SWEEP = range(-7, 5)
GAIN_STEP = 20e-12
SIGNALS = ["ref_d", "fb", "arm", "up", "dn", "sign", "qn"]

DECK = """* pfd bench: {name}
.include {header}
.include {netlist}

* supplies and stimulus
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay} {edge} {edge} {width} {period} {ref_count})
vfb fb_source 0 pulse(0 {{vdd}} {fb_delay} {edge} {edge} {width} {fb_period})
varm arm_source 0 pwl({arm})
rref ref_source ref_in 300
rfb fb_source fb_in 300
rarm arm_source arm_in 300
xbref 0 vdd ref_in ref_d BUFx2_ASAP7_75t_R
xbfb 0 vdd fb_in fb BUFx2_ASAP7_75t_R
xbarm 0 vdd arm_in arm BUFx2_ASAP7_75t_R

xdut vdd 0 ref_d fb arm up upb dn dnb sign pfd

* The run starts from these levels without an operating point. ngspice finds none for the
* kit flip-flop with its data high, so the sampler output starts low.
.ic v(xdut.slq)=0 v(xdut.slqb)={{vdd}} v(xdut.lat)={{vdd}} v(xdut.latf)=0 v(sign)=0

* pump switch gates, stand-ins for the integral and proportional pump inputs
xgate_up_int 0 vdd up up_int INVx1_ASAP7_75t_R
xgate_up_prop 0 vdd up up_prop INVx1_ASAP7_75t_R
xgate_dn_int 0 vdd dn dn_int INVx1_ASAP7_75t_R
xgate_dn_prop 0 vdd dn dn_prop INVx1_ASAP7_75t_R
xgate_upb 0 vdd upb upb_gate INVx1_ASAP7_75t_R
xgate_dnb 0 vdd dnb dnb_gate INVx1_ASAP7_75t_R

* sign read by the logic, clocked by fb through its clock buffers
xclock1 0 vdd fb fb_clock1 BUFx2_ASAP7_75t_R
xclock2 0 vdd fb_clock1 fb_clock BUFx2_ASAP7_75t_R
xread 0 vdd fb_clock sign qn DFFHQNx1_ASAP7_75t_R

* wire load
cw_ref_d ref_d 0 {{cwire}}
cw_fb fb 0 {{cwire}}
cw_arm arm 0 {{cwire}}
cw_up up 0 {{cwire}}
cw_upb upb 0 {{cwire}}
cw_dn dn 0 {{cwire}}
cw_dnb dnb 0 {{cwire}}
cw_sign sign 0 {{cwire}}
cw_fb_clock fb_clock 0 {{cwire}}
cw_qn qn 0 {{cwire}}

* KLU: the sparse solver needs many more iterations a step on the extracted kit cells
.options method=trap klu
.tran 1p {stop} 0 1p uic
.control
set num_threads=1
run
wrdata {name}.txt {vectors}
.endc
.end
"""


def simulate(corner, name, fb_offset, fb_step, cycles, ref_count=0, arm="0 0 1n 0"):
    """One run of so many periods with fb sliding against ref_d by fb_step a cycle, from fb_offset."""
    deck = DECK.format(
        name=name, header=corner["header"], netlist=corner["netlist"], edge=EDGE, width=PERIOD / 2 - EDGE,
        period=PERIOD, ref_delay=START, ref_count=ref_count or "", fb_delay=START + fb_offset,
        fb_period=PERIOD + fb_step, arm=arm, stop=START + cycles * PERIOD,
        vectors=" ".join(f"v({signal})" for signal in SIGNALS))
    ngspice.run(deck, corner["dir"], name)
    return pfd_meas.read_columns(corner["dir"] / f"{name}.txt", SIGNALS)


def rising(times, values, threshold):
    # the run starts without an operating point, so the buffers settle through a glitch first
    return [t for t in pfd_meas.edges(times, values, threshold) if t > START / 2]


def phase_errors(times, waves, threshold, count):
    """Fb minus ref_d rising edge times at the pins, cycle by cycle."""
    ref = rising(times, waves["ref_d"], threshold)
    fb = rising(times, waves["fb"], threshold)
    if len(ref) < count or len(fb) < count:
        raise pfd_meas.MeasurementError(f"fewer than {count} edges of ref_d or fb")
    return ref[:count], [f - r for r, f in zip(ref, fb[:count])]


def sign_sweep(corner, threshold, low, high):
    # the logic clock buffers load fb, so it reaches its pin about 1 ps late and the sweep starts early
    times, waves = simulate(corner, "sweep", SWEEP[0] * 1e-12, 1e-12, len(SWEEP) + 0.3)
    ref, errors = phase_errors(times, waves, threshold, len(SWEEP))
    fb = rising(times, waves["fb"], threshold)
    if len(fb) < len(SWEEP) + 1:
        raise pfd_meas.MeasurementError("the last decision has no fb edge to read it")
    delays, signs, reads = [], [], []
    for k in range(len(SWEEP)):
        delays.append(errors[k] * 1e12)
        sign = pfd_meas.level_at(times, waves["sign"], ref[k] + 0.75 * PERIOD, low, high)
        if sign is None:
            raise pfd_meas.MeasurementError(f"sign has no valid level after the ref_d edge at {ref[k]:g} s")
        signs.append(sign)
        # the flop reads on the next fb edge, through two buffers and its clock-to-q delay
        read = pfd_meas.level_at(times, waves["qn"], fb[k + 1] + 0.25 * PERIOD, low, high)
        reads.append(None if read is None else 1 - read)
    offset = pfd_meas.sampler_offset(delays, signs)
    return offset, pfd_meas.sign_errors(delays, reads, offset, 1.0)


def gain(corner, threshold):
    times, waves = simulate(corner, "gain", -GAIN_STEP, GAIN_STEP, 2.3)
    ref, errors = phase_errors(times, waves, threshold, 3)
    up, dn = [], []
    for start in ref:
        window = (start - 0.1 * PERIOD, start + 0.25 * PERIOD)
        up.append(pfd_meas.pulse_width(times, waves["up"], threshold, *window))
        dn.append(pfd_meas.pulse_width(times, waves["dn"], threshold, *window))
    zero = min(range(3), key=lambda k: abs(errors[k]))
    return (up[zero] + dn[zero]) / 2, up[zero], dn[zero], pfd_meas.gain_error_pct(errors, up, dn)


def watchdog(corner, threshold):
    # arm rises before the first edge, ref_d stops after two cycles, and arm falls after two more fb edges
    arm_fall = START + 3.4 * PERIOD
    arm = f"0 0 {START / 2} 0 {START / 2 + EDGE} {{vdd}} {arm_fall} {{vdd}} {arm_fall + EDGE} 0"
    times, waves = simulate(corner, "watchdog", 0, 0, 3.6, ref_count=2, arm=arm)
    fall = [t for t in pfd_meas.edges(times, waves["arm"], threshold, False) if t > START]
    if len(fall) != 1:
        raise pfd_meas.MeasurementError("arm does not fall once")
    last_ref = rising(times, waves["ref_d"], threshold)[-1]
    return pfd_meas.watchdog(times, waves["up"], waves["dn"], threshold, last_ref + 0.5 * PERIOD, fall[0])


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    threshold, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd

    offset, errors = sign_sweep(corner, threshold, low, high)
    reset, up, dn, gain_error = gain(corner, threshold)
    timeout, held = watchdog(corner, threshold)

    print(f"sign_errors = {errors}")
    print(f"sampler_offset_ps = {offset:.2f}")
    print(f"reset_delay_ps = {reset * 1e12:.2f}")
    print(f"up_width_ps = {up * 1e12:.2f}")
    print(f"dn_width_ps = {dn * 1e12:.2f}")
    print(f"gain_error_pct = {gain_error:.2f}")
    print(f"watchdog_ns = {timeout * 1e9:.3f}")
    print(f"off_held = {held}")


if __name__ == "__main__":
    main()
