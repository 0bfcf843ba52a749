import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pllsim import ngspice  # noqa: E402
from pllsim.mismatch import binary_sum, code_needed, monotonic, reach_sigma, read_seeds, trim_steps  # noqa: E402
from pllsim.mismatch import with_threshold_mismatch, worst_code, worst_deviation_pct  # noqa: E402

SEEDS = ROOT / "tests" / "cases" / "mismatch_seeds.txt"
CELLS = ("bias", "pump_int", "pump_prop")
# VMID over VDD, the operating point's guess for the follower's output
VMID_GUESS = 0.46
SIGMA = 0.010
MIDDLE = 8
CODES = 16
MEASURED = (0, 1, 2, 4, 8, 15)
RP_PROBE = 0.02
OFFSET = 1e-4


def deck(corner, netlist, title, code):
    """Both pumps twice over at one BAL and TRIM code, one copy with its UP input high and one with DN.

    The two copies dump their idle currents into VMID and VPM in opposite directions, so the buffers
    carry about what one pump gives them.
    """
    vdd = corner["vdd"]
    lines = [
        f"* pump mismatch: {title}",
        f".include {corner['header']}",
        f".include {netlist}",
        "* KLU: the default solver takes about 500 Newton iterations through gmin stepping on these points, and",
        "* source stepping at code 15, where KLU takes about 130",
        ".options klu",
        f".nodeset v(xint_up.dump)={VMID_GUESS * vdd:.3f} v(xint_down.dump)={VMID_GUESS * vdd:.3f}",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "",
        "* bias",
        "xbias vdd 0 en ibn ibp vpm vpm_lo vpm_hi vmid bias",
        "Ndtc_load vdd ibn 0 0 nmos_lvt l=40n nfin=48 $ stand-in for the dtc's bleed mirrors on ibn",
        "",
        "* pumps, each output held at its rest level",
        "* the outputs sit 0.1 mV off their rest levels, because the open preset switch with equal drain and",
        "* source voltages makes the matrix singular",
    ]
    for direction, up, down in (("up", "en", "0"), ("down", "0", "en")):
        lines += [
            f"xint_{direction} vdd 0 {up} {down} 0 bal0 bal1 bal2 bal3 ibn ibp 0 vmid vint_{direction} pump_int",
            f"vint_{direction} vint_{direction} vmid {OFFSET}",
            f"xprop_{direction} vdd 0 {up} {down} en trim0 trim1 trim2 trim3 ibn ibp 0 vpm vprop_{direction} 0 0 0 "
            "pump_prop",
            f"vprop_{direction} vprop_{direction} vpm {OFFSET}",
        ]
    lines += ["", "* codes"]
    for i in range(4):
        level = ((code >> i) & 1) * vdd
        lines += [f"vbal{i} bal{i} 0 {level}", f"vtrim{i} trim{i} 0 {level}"]
    lines += ["", "* wire load"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("ibn", "ibp", "vpm", "vpm_lo", "vpm_hi", "vmid", "vint_up",
                                                         "vint_down", "vprop_up", "vprop_down")]
    lines += ["", ".control", "set num_threads=1", "op",
              "let int_up = i(vint_up)", "let int_down = -i(vint_down)",
              "let prop_up = i(vprop_up)", "let prop_down = -i(vprop_down)",
              "print int_up int_down prop_up prop_down", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rp_deck(corner):
    lines = [
        "* pump mismatch: rp",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        ".options klu",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "xbias vdd 0 en ibn ibp vpm vpm_lo vpm_hi vmid bias",
        "xprop vdd 0 0 0 0 0 0 0 0 ibn ibp 0 vpm vprop 0 0 0 pump_prop",
        "vprop vprop vpm 0",
        ".control", "set num_threads=1", f"dc vprop {-RP_PROBE} {RP_PROBE} {RP_PROBE}",
        "let below = i(vprop)[0]", "let above = i(vprop)[2]", "print below above", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(corner, netlist, name, rp):
    """Currents at code 0, at each single-bit code and at code 15, and every code rebuilt from the first five."""
    found = {}
    for code in MEASURED:
        text = deck(corner, netlist, f"{name} at code {code}", code)
        log = ngspice.run_first_start([text, text.replace(".options klu", ".options klu rshunt=1e12", 1)],
                                      corner["dir"], f"mismatch_{name}_{code}")
        values = ngspice.values(log, ["int_up", "int_down", "prop_up", "prop_down"])
        for key, value in values.items():
            if not value > 0:
                raise ngspice.SimulationError(f"{key} of {name} at code {code} is {value} A, not of the right sign")
        found[code] = values
    single = [0, 1, 2, 4, 8]
    up = binary_sum([found[code]["int_up"] for code in single])
    down = found[MIDDLE]["int_down"]
    ip = [(found[code]["prop_up"] + found[code]["prop_down"]) / 2 * rp for code in single]
    ip_rp = trim_steps(ip)
    last = CODES - 1
    rebuilt = max(abs(up[last] / found[last]["int_up"] - 1),
                  abs(ip_rp[last] / ((found[last]["prop_up"] + found[last]["prop_down"]) / 2 * rp) - 1))
    return {"ratio": [current / down for current in up], "ip_rp": ip_rp, "up": up[MIDDLE], "down": down,
            "rebuilt": rebuilt}


def main():
    corner = ngspice.corner()
    folder = corner["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    seeds = read_seeds(SEEDS)
    netlist = Path(corner["netlist"]).read_text()
    # signoff drops comments from the netlist it passes, so the unit counts come from the cell files
    annotated = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)

    log = ngspice.run(rp_deck(corner), folder, "mismatch_rp")
    probe = ngspice.values(log, ["below", "above"])
    rp = 2 * RP_PROBE / (probe["below"] - probe["above"])
    if not rp > 0:
        raise ngspice.SimulationError(f"rp reads {rp} ohm")
    nominal = measure(corner, corner["netlist"], "nominal", rp)
    target = nominal["ip_rp"][MIDDLE]

    results = {}
    for name, seed in seeds.items():
        text, drawn = with_threshold_mismatch(netlist, CELLS, seed, SIGMA, annotated)
        path = folder / f"mismatch_{name}.spice"
        path.write_text(text)
        results[name] = measure(corner, path, name, rp)

    rows = ["seed,devices,up_ua,down_ua,updn_ratio,bal_code,ip_rp_v,trim_code"]
    ratios, bal_codes, trim_codes = [], [], []
    bal_low, bal_high, trim_low, trim_high, ip_rp_middle = [], [], [], [], []
    uneven = 0
    for name, result in results.items():
        ratio, ip_rp = result["ratio"], result["ip_rp"]
        ratios.append(ratio[MIDDLE])
        bal_codes.append(code_needed(ratio, 1.0))
        trim_codes.append(code_needed(ip_rp, target))
        # the smallest ratio that any code gives corrects the highest middle ratio, and the reverse
        bal_low.append(ratio[MIDDLE] / max(ratio))
        bal_high.append(ratio[MIDDLE] / min(ratio))
        ip_rp_middle.append(ip_rp[MIDDLE] / target)
        trim_low.append(ip_rp[MIDDLE] / max(ip_rp))
        trim_high.append(ip_rp[MIDDLE] / min(ip_rp))
        uneven += (not monotonic(ratio)) + (not monotonic(ip_rp))
        rows.append(f"{name},{len(drawn)},{result['up'] * 1e6:.4f},{result['down'] * 1e6:.4f},{ratio[MIDDLE]:.5f},"
                    f"{bal_codes[-1]},{ip_rp[MIDDLE]:.5f},{trim_codes[-1]}")
    (folder / "pump_mismatch.csv").write_text("\n".join(rows) + "\n")

    bal_sigma, ratio_spread = reach_sigma(ratios, bal_low, bal_high)
    trim_sigma, ip_rp_spread = reach_sigma(ip_rp_middle, trim_low, trim_high)
    figures = {
        "updn_ratio_worst": worst_deviation_pct(ratios),
        "updn_ratio_mean_pct": (float(numpy.mean(ratios)) - 1) * 100,
        "updn_ratio_sigma_pct": ratio_spread * 100,
        "bal_needed_worst": worst_code(bal_codes, MIDDLE),
        "bal_reach_sigma": bal_sigma,
        "bal_min_ratio": nominal["ratio"][0] / nominal["ratio"][MIDDLE],
        "bal_max_ratio": nominal["ratio"][-1] / nominal["ratio"][MIDDLE],
        "ip_rp_nominal_v": target,
        "ip_rp_worst_pct": worst_deviation_pct(ip_rp_middle),
        "ip_rp_sigma_pct": ip_rp_spread * 100,
        "trim_needed_worst": worst_code(trim_codes, MIDDLE),
        "trim_reach_sigma": trim_sigma,
        "trim_min_ratio": nominal["ip_rp"][0] / target,
        "trim_max_ratio": nominal["ip_rp"][-1] / target,
        "nonmonotonic_trims": uneven,
        "rebuilt_code15_error_pct": max(result["rebuilt"] for result in results.values()) * 100,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print(f"cpu_s = {ngspice.cpu_seconds():.1f}")
