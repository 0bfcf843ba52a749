import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import ngspice, ring_meas  # noqa: E402

BANDS = 16
SETTLE = 200
START = 400
EDGE = 20
MARGIN = 1.3
KAPPA_STEP = 0.02
PROP_STEP = 0.04
# Against a 1 ps run at typical (2026-12-21), a 2.5 ps step in every band moved f_high by -0.21 % (51 steps a
# cycle) and f_low by +0.08 %. Each band therefore takes the largest step, in half picoseconds up to 2.5 ps,
# that gives 100 steps a cycle at the fastest point the band above measured, and the top band takes 1 ps.
# That gave f_high and the overlap of the 1 ps run, f_low 0.08 % higher and kappa_i and kappa_p within 0.4 %,
# at 53 % of the CPU time. A run that stops with a time step too small is repeated once at 1 ps.
STEP = 2.5
FINE_STEP = 1.0
STEPS_PER_CYCLE = 100

corner = ngspice.corner()
vdd = corner["vdd"]
vmid = 0.46 * vdd
vpm = 0.5 * vdd

# control points of one band, in this order in time
POINTS = [
    ("mid", vmid, vpm),
    ("int_up", vmid + KAPPA_STEP, vpm),
    ("int_down", vmid - KAPPA_STEP, vpm),
    ("prop_up", vmid, vpm + PROP_STEP),
    ("prop_down", vmid, vpm - PROP_STEP),
    ("fast", 0.15, vpm),
    ("slow", vdd - 0.2, vpm),
]
SWEEP = ["fast", "int_down", "mid", "int_up", "slow"]
CYCLES = {"mid": 2}


# Breakpoints fall on whole picoseconds: a step that landed a fraction of a picosecond away
# from one made ngspice stop with a time step too small.
def schedule(guess):
    """Segment start, window start and end in picoseconds, sized from a guess of each point's period."""
    segments = {}
    time = 0
    for name, _, _ in POINTS:
        period = guess[name] * 1e12
        lead = START + 4 * period if name == "mid" else SETTLE
        length = round(lead + MARGIN * (CYCLES.get(name, 1) + 0.5) * period)
        segments[name] = (time, time + round(lead), time + length)
        time += length
    return segments


def waveform(segments, column):
    values = [point[column] for point in POINTS]
    pairs = [(0.0, values[0])]
    for i, (name, _, _) in enumerate(POINTS[1:], start=1):
        start = segments[name][0]
        pairs += [(start, values[i - 1]), (start + EDGE, values[i])]
    return " ".join(f"{t}p {v:.6g}" for t, v in pairs)


def step_for(guess):
    """Maximum step in ps for a band whose fastest point has the shortest period in guess (s)."""
    if guess is None:
        return FINE_STEP
    size = math.floor(min(guess.values()) * 1e12 / STEPS_PER_CYCLE * 2) / 2
    return min(STEP, max(FINE_STEP, size))


def deck(band, segments, step):
    stop = max(end for _, _, end in segments.values())
    levels = "\n".join(f"vband{b} band{b}_src 0 {vdd if band >> b & 1 else 0}\n"
                       f"rband{b} band{b}_src band{b} {{1k*rscale}}" for b in range(4))
    phases = " ".join(f"ph{i}" for i in range(8))
    wires = "\n".join(f"cw_ph{i} ph{i} 0 {{cwire}}" for i in range(8))
    measures = []
    for name, (_, begin, end) in segments.items():
        for k in range(CYCLES.get(name, 1) + 1):
            measures.append(f"meas tran {name}_t{k} when d=0 cross={2 * k + 1} td={begin}p")
    last = CYCLES["mid"]
    measures.append(f"meas tran mid_supply avg i(vdd) from=mid_t0 to=mid_t{last}")
    body = "\n".join(measures)
    return f"""* ring band {band}
.include {corner['header']}
.include {corner['netlist']}
* The ring's start from its operating point stopped with a time step too small until every
* node had a 1 Tohm shunt to ground.
.options method=trap rshunt=1e12 minbreak=1e-16

* supplies and controls
* Ci and Cp hold VINT and VPROP still at the ring frequency, so plain sources stand in for the pumps.
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ven en 0 {vdd}
vint vint 0 pwl({waveform(segments, 1)})
vprop vprop 0 pwl({waveform(segments, 2)})
{levels}

xring vdd 0 en vint vprop band0 band1 band2 band3 {phases} ring

* divider and output gate clock inputs
Ndivider_p divider_in ph0 vload vload pmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Ndivider_n divider_in ph0 0 0 nmos_rvt l=20n nfin=3 $ 3 fins: the divider's clock input inverter
Nbuffer_p buffer_in ph4 vload vload pmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter
Nbuffer_n buffer_in ph4 0 0 nmos_lvt l=20n nfin=2 $ 2 fins: the output gate's clock input inverter

* wire load
{wires}
cw_divider divider_in 0 {{cwire}}
cw_buffer buffer_in 0 {{cwire}}

.control
set num_threads=1
tran {step}p {stop + 0.7}p 0 {step}p
let d = v(ph0) - v(ph4)
{body}
.endc
.end
"""


def measure(band, guess, measured):
    segments = schedule(guess)
    run = f"ring_band{band:02d}"
    step = step_for(measured)
    try:
        log = ngspice.run(deck(band, segments, step), corner["dir"], run)
    except ngspice.SimulationError as failure:
        if "too small" not in str(failure) or step == FINE_STEP:
            raise
        print(f"note: {run} ran again at a {FINE_STEP:g} ps step after {failure}", flush=True)
        log = ngspice.run(deck(band, segments, FINE_STEP), corner["dir"], f"{run}_fine")
    names = [f"{name}_t{k}" for name in segments for k in range(CYCLES.get(name, 1) + 1)]
    found = ngspice.values(log, names + ["mid_supply"])
    result = {}
    for name, (_, begin, end) in segments.items():
        crossings = [found[f"{name}_t{k}"] for k in range(CYCLES.get(name, 1) + 1)]
        if name == "mid":
            ring_meas.steady(crossings, 0.005)
        result[name] = ring_meas.frequency(crossings, end * 1e-12, begin * 1e-12)
    result["power_mw"] = -found["mid_supply"] * vdd * 1e3
    return result


# the top band first, then each band's windows sized from the band above
guess = {name: 0.5e-9 for name, _, _ in POINTS}
guess["slow"] = 1.0e-9
measured = None
bands = [None] * BANDS
for band in reversed(range(BANDS)):
    bands[band] = measure(band, guess, measured)
    guess = measured = {name: 1 / bands[band][name] for name, _, _ in POINTS}

tuning = ring_meas.tuning_figures(bands, SWEEP)
print(f"f_low_ghz = {tuning['f_low'] / 1e9:.4f}")
print(f"f_high_ghz = {tuning['f_high'] / 1e9:.4f}")
print(f"overlap_steps = {tuning['overlap']:.3f}")
for b, result in enumerate(bands):
    kappa_i = ring_meas.speedup_gain(result["int_down"], result["int_up"], vmid - KAPPA_STEP, vmid + KAPPA_STEP,
                                     result["mid"])
    kappa_p = ring_meas.speedup_gain(result["prop_down"], result["prop_up"], vpm - PROP_STEP, vpm + PROP_STEP,
                                     result["mid"])
    print(f"f_mid_band{b:02d}_ghz = {result['mid'] / 1e9:.4f}")
    print(f"kappa_i_band{b:02d} = {kappa_i:.3f}")
    print(f"kappa_p_band{b:02d} = {kappa_p:.3f}")
    print(f"span_steps_band{b:02d} = {tuning['spans'][b]:.2f}")
print(f"power_mw = {bands[BANDS - 1]['power_mw']:.3f}")
print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
