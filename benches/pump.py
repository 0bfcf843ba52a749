import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import ngspice  # noqa: E402
from pllsim.pump_meas import MeasurementError, mismatch_pct, pulses, read_columns, step_ratios  # noqa: E402

NOMINAL_BAL = 8
NOMINAL_TRIM = 8
VINT_LOW = 0.15
VINT_HEADROOM = 0.2
RP_PROBE = 0.02
EDGE = 25e-12
SOURCE_OHMS = 200
LOAD = 20e-15
GLITCH_PERIOD = 1 / 4e9
POWER_PERIOD = 1 / 4.5e9
TOGGLES = 16
TOGGLE_SPACING = 1e-9
FIRST_TOGGLE = 1e-9
SEED = 7
RAMP = 50e-12


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pump_deck(corner):
    vdd = corner["vdd"]
    high = vdd - VINT_HEADROOM
    # gmin stepping fails on the open trim legs at the fast, hot, low-supply crossing, while source
    # stepping converges everywhere, so every operating point goes straight to source stepping
    lines = [
        "* pump bench: bias and pump currents",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap gminsteps=0",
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
        "* integral pump, vint held by a source",
        "xint vdd 0 up dn hold bal0 bal1 bal2 bal3 ibn ibp preset vmid vint pump_int",
        f"vint vint 0 {VINT_LOW}",
        "",
        "* proportional pump, vprop held at vpm plus an offset",
        "xprop vdd 0 up dn pen trim0 trim1 trim2 trim3 ibn ibp preset psel vpm vpm_lo vpm_hi vprop pump_prop",
        "vprop vprop vpm 0",
        "",
        "* proportional pump left free for the preset levels",
        "xfree vdd 0 0 0 en trim0 trim1 trim2 trim3 ibn ibp free_preset free_psel vpm vpm_lo vpm_hi vfree pump_prop",
        "",
        "* controls",
    ]
    controls = {"up": 0, "dn": 0, "hold": 0, "preset": 0, "psel": 0, "pen": 1, "free_preset": 0, "free_psel": 0}
    controls.update({f"bal{i}": bit for i, bit in enumerate(bits(NOMINAL_BAL, 4))})
    controls.update({f"trim{i}": bit for i, bit in enumerate(bits(NOMINAL_TRIM, 4))})
    for name, level in controls.items():
        lines.append(f"v{name} {name} 0 {level * vdd}")
    lines += ["", "* wire load"]
    for net in ("ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid", "vint", "vprop", "vfree"):
        lines.append(f"cw_{net} {net} 0 {{cwire}}")

    def setting(**levels):
        return [f"alter v{name} dc = {level * vdd}" for name, level in levels.items()]

    control = [".control", "set num_threads=1", "op",
               "let vpm_v = v(vpm)", "let vpm_lo_v = v(vpm_lo)", "let vpm_hi_v = v(vpm_hi)", "let vmid_v = v(vmid)",
               f"let bias_power_uw = -i(vbias) * {vdd} * 1e6",
               "print vpm_v vpm_lo_v vpm_hi_v vmid_v bias_power_uw", "set vmid_level = $&vmid_v"]

    for point, level in (("low", f"{VINT_LOW}"), ("mid", "$vmid_level"), ("high", f"{high}")):
        control += [f"alter vint dc = {level}"]
        control += setting(up=1) + ["op", f"let iup_{point} = i(vint)", f"print iup_{point}"]
        control += setting(up=0, dn=1) + ["op", f"let idn_{point} = -i(vint)", f"print idn_{point}"]
        control += setting(dn=0, hold=1) + ["op", f"let leak_idle_{point} = i(vint)", f"print leak_idle_{point}"]
        control += setting(up=1, dn=1) + ["op", f"let leak_held_{point} = i(vint)", f"print leak_held_{point}"]
        control += setting(up=0, dn=0, hold=0)

    control += ["alter vint dc = $vmid_level"]
    for code in (0, 15):
        control += setting(**{f"bal{i}": bit for i, bit in enumerate(bits(code, 4))})
        control += setting(up=1) + ["op", f"let iup_bal{code} = i(vint)", f"print iup_bal{code}"] + setting(up=0)
    control += setting(**{f"bal{i}": bit for i, bit in enumerate(bits(NOMINAL_BAL, 4))})

    for code in range(16):
        control += setting(**{f"trim{i}": bit for i, bit in enumerate(bits(code, 4))})
        control += setting(up=1) + ["op", f"let iprop_up{code} = i(vprop)", f"print iprop_up{code}"] + setting(up=0)
    control += setting(**{f"trim{i}": bit for i, bit in enumerate(bits(NOMINAL_TRIM, 4))})
    control += setting(dn=1) + ["op", "let iprop_dn = -i(vprop)", "print iprop_dn"] + setting(dn=0)

    control += setting(pen=0)
    control += [f"alter vprop dc = {RP_PROBE}", "op", "let rp_above = i(vprop)", "print rp_above",
                f"alter vprop dc = {-RP_PROBE}", "op", "let rp_below = i(vprop)", "print rp_below",
                "alter vprop dc = 0"]
    control += setting(pen=1)

    control += setting(free_preset=1) + ["op", "let vfree_lo = v(vfree)", "print vfree_lo"]
    control += setting(free_psel=1) + ["op", "let vfree_hi = v(vfree)", "print vfree_hi"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def pump_figures(corner):
    log = ngspice.run(pump_deck(corner), corner["dir"], "pump_dc")
    names = ["vpm_v", "vpm_lo_v", "vpm_hi_v", "vmid_v", "bias_power_uw", "iup_bal0", "iup_bal15", "iprop_dn",
             "rp_above", "rp_below", "vfree_lo", "vfree_hi"]
    for point in ("low", "mid", "high"):
        names += [f"iup_{point}", f"idn_{point}", f"leak_idle_{point}", f"leak_held_{point}"]
    names += [f"iprop_up{code}" for code in range(16)]
    found = ngspice.values(log, names)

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

    trim = [found[f"iprop_up{code}"] for code in range(16)]
    ratios = step_ratios(trim)
    up, down = trim[NOMINAL_TRIM], found["iprop_dn"]
    figures["iup_prop_ua"] = up * 1e6
    figures["idn_prop_ua"] = down * 1e6
    figures["mismatch_prop_pct"] = mismatch_pct(up, down)
    figures["trim_min_ratio"] = trim[0] / up
    figures["trim_max_ratio"] = trim[15] / up
    figures["trim_step_min_pct"] = (min(ratios) - 1) * 100
    figures["trim_step_max_pct"] = (max(ratios) - 1) * 100
    rp = 2 * RP_PROBE / (found["rp_below"] - found["rp_above"])
    figures["ip_rp_v"] = (up + down) / 2 * rp
    span = found["vfree_hi"] - found["vfree_lo"]
    if span <= 0:
        raise MeasurementError(f"the preset levels are {found['vfree_lo']} and {found['vfree_hi']} V, not in order")
    figures["preset_span_mv"] = span * 1e3
    figures["ip_rp_per_span"] = figures["ip_rp_v"] / span

    for name in ("vpm_v", "vpm_lo_v", "vpm_hi_v", "vmid_v", "bias_power_uw"):
        figures[name] = found[name]
    return figures


def edge_pwl(levels, times, vdd):
    points = [(0.0, levels[0] * vdd)]
    for level, time in zip(levels[1:], times[1:]):
        points.append((time - EDGE / 2, points[-1][1]))
        points.append((time + EDGE / 2, level * vdd))
    return "pwl(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in points) + ")"


def clkout_deck(corner, title, period, enable, stop, control):
    """Clock and enable reach the gate through a source resistor and a kit buffer each."""
    lines = [
        f"* pump bench: {title}",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options method=trap",
        "",
        "* supplies",
        f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vclk vdd_clk 0 pwl(0 0 {RAMP} {{vdd}})",
        "",
        "* clock, the buffer stands in for the ring's ph4 drive",
        f"vck ck_source 0 pulse(0 {{vdd}} 0.2n {EDGE} {EDGE} {period / 2 - EDGE:.5e} {period:.5e})",
        f"rck ck_source ck_gate {SOURCE_OHMS}",
        "xck 0 vdd ck_gate ck BUFx2_ASAP7_75t_R",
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
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("ck_gate", "ck", "en_gate", "en", "out")]
    # the kit buffers defeat the operating point at the fast corner, so the run starts from zero
    # with the supplies ramped, and the first nanosecond is a warm-up
    lines += ["", ".control", "set num_threads=1", f"tran 1p {stop:.5e} 0 1p uic"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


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
    deck = clkout_deck(corner, "clkout gate against enable toggles", GLITCH_PERIOD, enable, stop,
                       [f"wrdata {wave} v(out)"])
    ngspice.run(deck, folder, "clkout_glitch")
    record, (out,) = read_columns(wave, 1)
    full, runts = pulses(record, out, vdd, 0.6 * GLITCH_PERIOD / 2)

    enabled = sum(off - on for on, off in zip(times[0::2], times[1::2]))
    expected = enabled / GLITCH_PERIOD
    if abs(full - expected) > TOGGLES / 2:
        raise MeasurementError(f"the gate passed {full} full pulses where about {expected:.0f} were due")

    power_start, power_stop = 2e-9, 8e-9
    wave = folder / "clkout_power.txt"
    deck = clkout_deck(corner, "clkout power", POWER_PERIOD, f"dc {vdd}", power_stop,
                       [f"meas tran supply avg i(vclk) from={power_start} to={power_stop}",
                        f"let clkout_power_mw = -supply * {vdd} * 1e3", "print clkout_power_mw",
                        f"wrdata {wave} v(out)"])
    log = ngspice.run(deck, folder, "clkout_power")
    power = ngspice.values(log, ["clkout_power_mw"])["clkout_power_mw"]
    record, (out,) = read_columns(wave, 1)
    start = next(i for i, t in enumerate(record) if t >= power_start)
    full_fast, runts_fast = pulses(record[start:], out[start:], vdd, 0.6 * POWER_PERIOD / 2)
    due = (power_stop - power_start) / POWER_PERIOD
    if runts_fast or full_fast < due - 2:
        raise MeasurementError(f"at 4.5 GHz the gate passed {full_fast} full pulses and {runts_fast} runts "
                               f"where {due:.0f} full pulses were due")
    return {"clkout_glitches": runts, "clkout_pulses": full, "clkout_power_mw": power}


def main():
    corner = ngspice.corner()
    figures = pump_figures(corner)
    figures.update(clkout_figures(corner))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
