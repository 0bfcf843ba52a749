import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllsim import ngspice  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402
from pllsim.pump_meas import mismatch_pct, pulses, step_ratios  # noqa: E402
from pllsim.wrdata import read_columns  # noqa: E402

NOMINAL_BAL = 8
NOMINAL_TRIM = 8
VINT_LOW = 0.15
VINT_HEADROOM = 0.2
RP_PROBE = 0.02
OFFSET = 1e-4
EDGE = 25e-12
SOURCE_OHMS = 200
OFF_GRID = 0.35e-12
LOAD = 20e-15
GLITCH_PERIOD = 1 / 4e9
POWER_PERIOD = 1 / 4.5e9
TOGGLES = 16
TOGGLE_SPACING = 1e-9
FIRST_TOGGLE = 1e-9
SEED = 7
RAMP = 50e-12
PH4_HIGH = 0.42
PH4_EDGE = 60e-12
# Against a 1 ps run at typical (2026-12-21), the output gate's runs at a 2 ps step counted the same pulses and
# runts and moved its power by 0.09 %, at 65 % of the CPU time. A run that stops with a time step too small is
# repeated once at the fine step.
STEP = 2e-12
FINE_STEP = 1e-12


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def dc_deck(corner, title, levels, vint, vprop_offset=OFFSET):
    vdd = corner["vdd"]
    # KLU: the default solver takes about 500 Newton iterations on these operating points, and its leakage
    # currents sit up to 20 pA off KLU's, which do not move when vntol and abstol are made 100 times tighter
    lines = [f"* pump bench: {title}", f".include {corner['header']}", f".include {corner['netlist']}"] + [
        # 1 Tohm from every node, under a pA at the supply, lets the operating point converge at the crossings
        ".options method=trap klu rshunt=1e12",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vbias vdd_bias 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        "* bias",
        "xbias vdd_bias 0 en ibn ibp vpm vpm_lo vpm_hi vmid bias",
        "Ndtc_load vdd ibn 0 0 nmos_lvt l=40n nfin=48 $ stand-in for the dtc's bleed mirrors on ibn",
        "",
        "* integral pump, vint held by a source and loaded by the ring's header",
        "xint vdd 0 up dn hold bal0 bal1 bal2 bal3 ibn ibp preset_int vmid vint pump_int",
        vint,
        "xring vdd 0 en vint vprop 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring",
        "",
        "* proportional pump, vprop held at vpm plus an offset",
        "xprop vdd 0 up dn pen trim0 trim1 trim2 trim3 ibn ibp preset_prop vpm vprop cut fup fdn pump_prop",
        f"vprop vprop vpm {vprop_offset}",
        "",
        "* proportional pump left free for the preset error",
        "xfree vdd 0 0 0 en trim0 trim1 trim2 trim3 ibn ibp free_preset vpm vfree 0 0 0 pump_prop",
        "",
        "* controls",
    ]
    controls = {"up": 0, "dn": 0, "hold": 0, "preset_int": 0, "preset_prop": 0, "pen": 1, "cut": 0, "fup": 0,
                "fdn": 0, "free_preset": 0, "bal": NOMINAL_BAL, "trim": NOMINAL_TRIM}
    controls.update(levels)
    for name, width in (("bal", 4), ("trim", 4)):
        controls.update({f"{name}{i}": bit for i, bit in enumerate(bits(controls.pop(name), width))})
    lines += [f"v{name} {name} 0 {level * vdd}" for name, level in controls.items()]
    lines += ["", "* wire load"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid", "vint",
                                                         "vprop", "vfree")]
    lines += [f"cw_ph{k} ph{k} 0 {{cwire}}" for k in range(8)]
    # one operating point a run, because a later one in the same run may pass through stepping warnings
    # that the runner reads as a failure
    lines += ["", ".control", "set num_threads=1", "op",
              "let int_current = i(vint)", "let prop_current = i(vprop)", "let rp_current = i(vprop)",
              "let vmid_v = v(vmid)", "let vpm_v = v(vpm)", "let preset_error = v(vfree) - v(vpm)",
              f"let bias_power_uw = -i(vbias) * {vdd} * 1e6",
              "print int_current prop_current vmid_v vpm_v preset_error bias_power_uw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(corner, name, levels, vint, vprop_offset=OFFSET):
    log = ngspice.run(dc_deck(corner, name, levels, vint, vprop_offset), corner["dir"], f"pump_{name}")
    return ngspice.values(log, ["int_current", "prop_current", "vmid_v", "vpm_v", "preset_error", "bias_power_uw"])


def pump_figures(corner):
    vdd = corner["vdd"]
    # the middle point sits 0.1 mV off vmid, because the open preset switch with equal drain and source
    # voltages makes the matrix singular
    points = {"low": f"vint vint 0 {VINT_LOW}", "mid": f"vint vint vmid {OFFSET}",
              "high": f"vint vint 0 {vdd - VINT_HEADROOM}"}
    rest = operating_point(corner, "rest", {}, points["mid"])
    found = {}
    for point, vint in points.items():
        found[f"iup_{point}"] = operating_point(corner, f"up_{point}", {"up": 1}, vint)["int_current"]
        found[f"idn_{point}"] = -operating_point(corner, f"down_{point}", {"dn": 1}, vint)["int_current"]
        found[f"leak_idle_{point}"] = operating_point(corner, f"idle_{point}", {"hold": 1}, vint)["int_current"]
        found[f"leak_held_{point}"] = operating_point(corner, f"held_{point}", {"hold": 1, "up": 1, "dn": 1},
                                                      vint)["int_current"]
    for code in (0, 15):
        found[f"iup_bal{code}"] = operating_point(corner, f"bal{code}", {"up": 1, "bal": code},
                                                  points["mid"])["int_current"]
    trim = []
    for code in range(16):
        trim.append(operating_point(corner, f"trim{code}", {"up": 1, "trim": code}, points["mid"])["prop_current"])
    found["iprop_dn"] = -operating_point(corner, "prop_down", {"dn": 1}, points["mid"])["prop_current"]
    above = operating_point(corner, "rp_above", {"pen": 0}, points["mid"], RP_PROBE)["prop_current"]
    below = operating_point(corner, "rp_below", {"pen": 0}, points["mid"], -RP_PROBE)["prop_current"]
    preset = operating_point(corner, "preset", {"free_preset": 1}, points["mid"])["preset_error"]

    figures = {}
    for point, suffix in (("mid", ""), ("low", "_low"), ("high", "_high")):
        up, down = found[f"iup_{point}"], found[f"idn_{point}"]
        figures[f"iup_int{suffix}_ua"] = up * 1e6
        figures[f"idn_int{suffix}_ua"] = down * 1e6
        figures[f"mismatch_int{suffix}_pct"] = mismatch_pct(up, down)
    figures["bal_min_ratio"] = found["iup_bal0"] / found["idn_mid"]
    figures["bal_max_ratio"] = found["iup_bal15"] / found["idn_mid"]
    leaks = [abs(found[f"leak_{state}_{point}"]) for state in ("idle", "held") for point in ("low", "mid", "high")]
    figures["leak_int_na"] = max(leaks) * 1e9

    ratios = step_ratios(trim)
    up, down = trim[NOMINAL_TRIM], found["iprop_dn"]
    figures["iup_prop_ua"] = up * 1e6
    figures["idn_prop_ua"] = down * 1e6
    figures["mismatch_prop_pct"] = mismatch_pct(up, down)
    figures["trim_min_ratio"] = trim[0] / up
    figures["trim_max_ratio"] = trim[15] / up
    figures["trim_step_min_pct"] = (min(ratios) - 1) * 100
    figures["trim_step_max_pct"] = (max(ratios) - 1) * 100
    rp = 2 * RP_PROBE / (below - above)
    if not rp > 0:
        raise MeasurementError(f"rp reads {rp} ohm")
    figures["ip_rp_v"] = (up + down) / 2 * rp
    figures["preset_error_mv"] = preset * 1e3
    for name in ("vpm_v", "vmid_v", "bias_power_uw"):
        figures[name] = rest[name]
    return figures


def edge_pwl(levels, times, vdd):
    points = [(0.0, levels[0] * vdd)]
    for level, time in zip(levels[1:], times[1:]):
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, level * vdd))
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def clkout_deck(corner, title, period, enable, stop, control, step):
    """The clock swings as the ring's ph4 does, the lowest of its 0.42 to 0.58 V, and enable comes through a kit buffer."""
    lines = [
        f"* pump bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap minbreak=1e-16 rshunt=1e12",
        "",
        "* supplies",
        f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vclk vdd_clk 0 pwl(0 0 {RAMP} {{vdd}})",
        "",
        "* clock at the ring's ph4 swing and edge",
        f"vck ck_source 0 pulse(0 {PH4_HIGH} 0.2n {PH4_EDGE} {PH4_EDGE} {period / 2 - PH4_EDGE:.5e} {period:.5e})",
        f"rck ck_source ck {SOURCE_OHMS}",
        "",
        "* enable",
        f"ven en_source 0 {enable}",
        f"ren en_source en_gate {SOURCE_OHMS}",
        "xen 0 vdd en_gate en BUFx2_ASAP7_75t_R",
        "",
        "* gate and its load",
        "xclkout vdd_clk 0 ck en out clkout",
        f"cload out 0 {LOAD}",
        "",
        "* wire load",
    ]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("ck", "en_gate", "en", "out")]
    # the kit buffers defeat the operating point at the fast corner, so the run starts from zero
    # with the supplies ramped, and the first nanosecond is a warm-up
    # the stop sits off the step grid, since a stop on it can abort with a time step too small
    lines += ["", ".control", "set num_threads=1", f"tran {step:.4g} {stop + OFF_GRID:.6e} 0 {step:.4g} uic"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clkout_run(corner, name, *settings):
    try:
        return ngspice.run(clkout_deck(corner, *settings, STEP), corner["dir"], name)
    except ngspice.SimulationError as failure:
        if "too small" not in str(failure):
            raise
        print(f"note: {name} ran again at a {FINE_STEP * 1e12:g} ps step after {failure}", flush=True)
        return ngspice.run(clkout_deck(corner, *settings, FINE_STEP), corner["dir"], f"{name}_fine")


def toggle_times():
    """Enable toggles spread over every phase of the clock cycle, each at a seeded random point of its slot."""
    draw = random.Random(SEED)
    return [FIRST_TOGGLE + k * TOGGLE_SPACING + (k + draw.random()) / TOGGLES * GLITCH_PERIOD for k in range(TOGGLES)]


def clkout_figures(corner):
    vdd = corner["vdd"]
    folder = corner["dir"]
    times = toggle_times()
    levels = [0] + [(k + 1) % 2 for k in range(TOGGLES)]
    enable = edge_pwl(levels, [0.0] + times, vdd)
    stop = times[-1] + TOGGLE_SPACING
    wave = folder / "clkout_glitch.txt"
    clkout_run(corner, "clkout_glitch", "clkout gate against enable toggles", GLITCH_PERIOD, enable, stop,
               [f"wrdata {wave} v(out)"])
    record, (out,) = read_columns(wave, 1)
    full, runts = pulses(record, out, vdd, 0.6 * GLITCH_PERIOD / 2)

    report({"clkout_glitches": runts, "clkout_pulses": full})
    enabled = sum(off - on for on, off in zip(times[0::2], times[1::2]))
    expected = enabled / GLITCH_PERIOD
    if abs(full - expected) > TOGGLES / 2:
        raise MeasurementError(f"the gate passed {full} full pulses where about {expected:.0f} were due")

    power_start, power_stop = 2e-9, 8e-9
    wave = folder / "clkout_power.txt"
    log = clkout_run(corner, "clkout_power", "clkout power", POWER_PERIOD, f"dc {vdd}", power_stop,
                     [f"meas tran supply avg i(vclk) from={power_start} to={power_stop}",
                      f"let clkout_power_mw = -supply * {vdd} * 1e3", "print clkout_power_mw",
                      f"wrdata {wave} v(out)"])
    power = ngspice.values(log, ["clkout_power_mw"])["clkout_power_mw"]
    record, (out,) = read_columns(wave, 1)
    start = next(i for i, t in enumerate(record) if t >= power_start)
    full_fast, runts_fast = pulses(record[start:], out[start:], vdd, 0.6 * POWER_PERIOD / 2)
    report({"clkout_power_mw": power, "clkout_fast_pulses": full_fast, "clkout_fast_runts": runts_fast})
    due = (power_stop - power_start) / POWER_PERIOD
    if runts_fast or full_fast < due - 2:
        raise MeasurementError(f"at 4.5 GHz the gate passed {full_fast} full pulses and {runts_fast} runts "
                               f"where {due:.0f} full pulses were due")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    corner = ngspice.corner()
    report(pump_figures(corner))
    clkout_figures(corner)


if __name__ == "__main__":
    main()
