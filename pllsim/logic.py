import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
DIVIDER_STANDIN = ROOT / "benches" / "standins" / "divider_standin.sv"
DRIVER = ROOT / "benches" / "driver.sp"

# clock-to-output times of the logic and the divider stand-in
LOGIC_DELAY = 200e-12
DIVIDER_DELAY = 50e-12
BRIDGE_DELAY = 1e-12
# the lock_cosim top holds its own delays, so d_cosim adds only one 1 ps step
COSIM_DELAY = 1e-12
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


def output_stage(prefix, digital, nodes, vdd, supply, ground, cells=None):
    """dac_bridges and kit-device drivers (from DRIVER, which the deck includes) from digital nets to analog nodes.

    cells names the driver subcircuit of each node, "driver" where not given.
    """
    cells = cells or {}
    model = f"{prefix}_dac"
    lines = [f".model {model} dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
             f"input_load=1e-15 t_rise={seconds(EDGE)} t_fall={seconds(EDGE)}"]
    for net, node in zip(digital, nodes):
        lines.append(f"A{prefix}_{node} [{net}] [{prefix}_{node}_a] {model}")
        lines.append(f"R{prefix}_{node} {prefix}_{node}_a {prefix}_{node}_b {SOURCE_RESISTANCE}")
        lines.append(f"Cw_{prefix}_{node} {prefix}_{node}_b {ground} {{cwire}}")
        lines.append(f"X{prefix}_{node} {supply} {ground} {prefix}_{node}_b {node} {cells.get(node, 'driver')}")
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


def cosim_top(divider):
    """Icarus top around pll_logic_cosim in manual mode, with the divider stand-in beside it if asked.

    ngspice crashes when a deck holds two Icarus instances, so the divider stand-in shares the top with the
    logic. d_cosim's own delay is one step, and the logic's clock-to-output time is set inside.
    """
    width = 11 if divider else 5
    lines = ["`timescale 1ns/1ps", "", "module lock_cosim #(",
             "    parameter int NINT = 16,", "    parameter int FRAC = 0,", "    parameter int GAIN = 0,",
             "    parameter int BAND = 8,", "    parameter int TRIM = 8,", "    parameter int BAL = 8,",
             "    parameter real LOGIC_DELAY = 0.2,", "    parameter real DIVIDER_DELAY = 0.2", ") (",
             f"    input  logic [{width - 1}:0] din,", f"    output logic [{12 if divider else 11}:0] dout", ");", "",
             "    logic [42:0] logic_out;", "",
             "    pll_logic_cosim #(.RESET_NINT(NINT), .RESET_FRAC(FRAC), .RESET_GAIN(GAIN), .RESET_BAND(BAND),",
             "                      .RESET_TRIM(TRIM), .RESET_BAL(BAL), .RESET_MANUAL(1))",
             "        control (.din(din[4:0]), .dout(logic_out));", "",
             "    assign #(LOGIC_DELAY) dout[11:0] = logic_out[11:0];"]
    if divider:
        lines += ["", "    logic [0:0] divider_out;", "",
                  "    divider_standin divider (.din(din[10:5]), .dout(divider_out));", "",
                  "    assign #(DIVIDER_DELAY) dout[12] = divider_out[0];"]
    return "\n".join(lines + ["", "endmodule", ""])


def build_cosim(folder, nint, frac, gain, band, trim, bal, divider_delay=None):
    """Compile the lock_cosim top at these presets and return the .vvp path.

    Every rtl source goes in. A divider delay (s) adds the divider stand-in to the top.
    """
    divider = divider_delay is not None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the stand-in variant has its own files, so one folder can hold both builds
    name = "lock_cosim_standin" if divider else "lock_cosim"
    top = folder / f"{name}.sv"
    top.write_text(cosim_top(divider))

    parameters = {"NINT": nint, "FRAC": frac, "GAIN": gain, "BAND": band, "TRIM": trim, "BAL": bal,
                  "LOGIC_DELAY": f"{LOGIC_DELAY * 1e9:.4f}"}
    sources = [*sorted(RTL.glob("*.sv")), top]
    if divider:
        parameters["DIVIDER_DELAY"] = f"{divider_delay * 1e9:.4f}"
        sources.insert(-1, DIVIDER_STANDIN)
    return compile_vvp(sources, "lock_cosim", folder / f"{name}.vvp", parameters)


def cosim_lines(vvp, fb, reset, ref, sign, trip, p_nodes, code_nodes, vdd, ck=None, supply="VDD", ground="VSS"):
    """Deck lines that run a lock_cosim top in d_cosim.

    The logic reads FB, RESET_N, REF, SIGN and TRIP and drives P and CODE (nodes LSB first) through kit-device
    drivers. With ck given, the top must hold the divider stand-in, which reads CK and P and drives FB.
    """
    p_nodes, code_nodes = list(p_nodes), list(code_nodes)
    if len(p_nodes) != 5 or len(code_nodes) != 7:
        raise ValueError(f"need 5 P nodes and 7 CODE nodes, got {len(p_nodes)} and {len(code_nodes)}")
    vdd = float(vdd)
    divider = ck is not None
    model = cosim_model("lock_cosim", vvp, COSIM_DELAY)

    # d_cosim puts the first node of a vector on the MSB of the port
    inputs = {}
    if divider:
        inputs.update({f"read_p{i}": p_nodes[i] for i in range(4, -1, -1)})
        inputs["read_ck"] = ck
    inputs.update({"read_trip": trip, "read_sign": sign, "read_ref": ref, "read_reset": reset, "read_fb": fb})
    outputs = [f"cosim_code{i}" for i in range(6, -1, -1)] + [f"cosim_p{i}_out" for i in range(4, -1, -1)]
    nodes = p_nodes + code_nodes
    if divider:
        outputs.insert(0, "cosim_fb_out")
        nodes.append(fb)

    lines = []
    for net, node in inputs.items():
        lines += input_bridge(net, node, f"{net}_d", vdd)
    lines += [f"Acosim [{' '.join(f'{net}_d' for net in inputs)}] [{' '.join(outputs)}] lock_cosim", *model]
    # P and CODE leave through the logic's own output cells and routes
    cells = {node: "logic_output" for node in p_nodes + code_nodes}
    lines += output_stage("cosim", outputs[::-1], nodes, vdd, supply, ground, cells)
    return lines
