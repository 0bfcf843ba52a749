import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("mash1.sv", "dtc_code.sv", "loop_logic.sv")]
DIVIDER_STANDIN = ROOT / "benches" / "standins" / "divider_standin.sv"
DRIVER = ROOT / "benches" / "driver.sp"

# the d_cosim delay stands for the logic's clock-to-output time
LOGIC_DELAY = 200e-12
DIVIDER_DELAY = 50e-12
BRIDGE_DELAY = 1e-12
EDGE = 20e-12
SOURCE_RESISTANCE = 200


class BuildError(RuntimeError):
    pass


def compile_vvp(sources, top, output, parameters):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    for name, value in parameters.items():
        command += ["-P", f"{top}.{name}={value}"]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not Path(output).is_file():
        raise BuildError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    # an iverilog warning on this logic means a port or width slip, so it stops the build
    if done.stderr.strip():
        raise BuildError(f"iverilog warned on {top}:\n{done.stderr}")
    return Path(output).resolve()


def build(folder, nint, frac, gain):
    """Compile loop_logic for one static setting and return the .vvp path."""
    nint, frac, gain = int(nint), int(frac), int(gain)
    if not 12 <= nint <= 18:
        raise BuildError(f"NINT {nint} is outside 12..18")
    if not 0 <= frac < 1 << 16:
        raise BuildError(f"FRAC {frac} is outside 0..65535")
    if not 0 <= gain < 1 << 12:
        raise BuildError(f"GAIN {gain} is outside 0..4095")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"loop_logic_{nint}_{frac}_{gain}.vvp"
    return compile_vvp(SOURCES, "loop_logic", output, {"NINT": nint, "FRAC": frac, "GAIN": gain})


def build_divider_standin(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return compile_vvp([DIVIDER_STANDIN], "divider_standin", folder / "divider_standin.vvp", {})


def seconds(value):
    return f"{value:.4g}"


def cosim_model(name, vvp, delay):
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise BuildError(f"{vvp} does not exist; build it first")
    return [f'.model {name} d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={seconds(delay)}']


def input_bridge(name, node, digital, vdd):
    threshold = f"{vdd / 2:.6g}"
    return [f"A{name} [{node}] [{digital}] {name}",
            f".model {name} adc_bridge in_low={threshold} in_high={threshold} "
            f"rise_delay={seconds(BRIDGE_DELAY)} fall_delay={seconds(BRIDGE_DELAY)}"]


def output_stage(prefix, digital, nodes, vdd, supply, ground):
    """dac_bridges and kit-device drivers (DRIVER, which the deck includes) from digital nets to analog nodes."""
    model = f"{prefix}_dac"
    lines = [f".model {model} dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
             f"input_load=1e-15 t_rise={seconds(EDGE)} t_fall={seconds(EDGE)}"]
    for net, node in zip(digital, nodes):
        lines.append(f"A{prefix}_{node} [{net}] [{prefix}_{node}_a] {model}")
        lines.append(f"R{prefix}_{node} {prefix}_{node}_a {prefix}_{node}_b {SOURCE_RESISTANCE}")
        lines.append(f"Cw_{prefix}_{node} {prefix}_{node}_b {ground} {{cwire}}")
        lines.append(f"X{prefix}_{node} {supply} {ground} {prefix}_{node}_b {node} driver")
    return lines


def bridge_lines(vvp, fb_node, reset_node, p_nodes, code_nodes, vdd, supply="VDD", ground="VSS"):
    """Deck lines that run loop_logic in d_cosim between analog FB and RESET_N and the P and CODE nodes.

    p_nodes and code_nodes are given LSB first. The adc_bridge on FB adds up to one time step of jitter.
    """
    p_nodes, code_nodes = list(p_nodes), list(code_nodes)
    if len(p_nodes) != 5 or len(code_nodes) != 7:
        raise ValueError(f"need 5 P nodes and 7 CODE nodes, got {len(p_nodes)} and {len(code_nodes)}")
    vdd = float(vdd)

    # d_cosim maps the first node of a vector to the MSB of the Verilog port
    inputs = ["logic_reset_d", "logic_fb_d"]
    code_nets = [f"logic_code{i}_d" for i in range(7)]
    p_nets = [f"logic_p{i}_d" for i in range(5)]
    outputs = code_nets[::-1] + p_nets[::-1]

    lines = []
    lines += input_bridge("logic_fb", fb_node, "logic_fb_d", vdd)
    lines += input_bridge("logic_reset", reset_node, "logic_reset_d", vdd)
    lines += [f"Alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic_cosim"]
    lines += cosim_model("logic_cosim", vvp, LOGIC_DELAY)
    lines += output_stage("logic", p_nets + code_nets, p_nodes + code_nodes, vdd, supply, ground)
    return lines


def divider_standin_lines(vvp, ck_node, p_nodes, fb_node, vdd, supply="VDD", ground="VSS"):
    """Deck lines for the behavioural divider stand-in: P (LSB first) and CK in, FB out through a driver."""
    p_nodes = list(p_nodes)
    if len(p_nodes) != 5:
        raise ValueError(f"need 5 P nodes, got {len(p_nodes)}")
    vdd = float(vdd)

    p_nets = [f"divider_p{i}_d" for i in range(5)]
    inputs = p_nets[::-1] + ["divider_ck_d"]

    lines = []
    lines += input_bridge("divider_ck", ck_node, "divider_ck_d", vdd)
    for i, node in enumerate(p_nodes):
        lines += input_bridge(f"divider_p{i}", node, p_nets[i], vdd)
    lines += [f"Adivider [{' '.join(inputs)}] [divider_fb_d] divider_cosim"]
    lines += cosim_model("divider_cosim", vvp, DIVIDER_DELAY)
    lines += output_stage("divider", ["divider_fb_d"], [fb_node], vdd, supply, ground)
    return lines
