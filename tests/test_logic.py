import os
import re
import subprocess
from pathlib import Path

import pytest

from pllsim import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
MODELS = Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")
OSDI = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")


def run_bench(tmp_path, top, sources, parameters):
    output = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(RTL / source) for source in sources]
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert f"{top.removesuffix('_tb')} passed" in text, text
    assert "mismatch" not in text and "unknown" not in text, text


@pytest.mark.parametrize("frac, period", [(4096, 16), (16384, 4), (0, 0), (65535, 0), (3277, 0)])
def test_mash1(tmp_path, frac, period):
    run_bench(tmp_path, "mash1_tb", ["mash1.sv", "tb/mash1_tb.sv"], {"FRAC": frac, "PERIOD_CYCLES": period})


@pytest.mark.parametrize("gain", [2048, 2071, 0, 1, 32, 48, 4064, 4095])
def test_dtc_code(tmp_path, gain):
    run_bench(tmp_path, "dtc_code_tb", ["dtc_code.sv", "tb/dtc_code_tb.sv"], {"GAIN": gain})


@pytest.mark.parametrize("nint, frac, gain", [(16, 16384, 2048), (16, 3277, 2071), (12, 4096, 4095),
                                              (18, 65535, 1000), (13, 9999, 3333), (16, 0, 2071)])
def test_loop_logic(tmp_path, nint, frac, gain):
    sources = ["mash1.sv", "dtc_code.sv", "loop_logic.sv", "tb/loop_logic_tb.sv"]
    run_bench(tmp_path, "loop_logic_tb", sources, {"NINT": nint, "FRAC": frac, "GAIN": gain})


def test_build_refuses_out_of_range(tmp_path):
    with pytest.raises(logic.BuildError):
        logic.build(tmp_path, 19, 0, 2071)
    with pytest.raises(logic.BuildError):
        logic.build(tmp_path, 16, 1 << 16, 2071)
    with pytest.raises(logic.BuildError):
        logic.build(tmp_path, 16, 0, 1 << 12)


def test_bridge_lines_order(tmp_path):
    vvp = logic.build(tmp_path, 16, 3277, 2071)
    lines = logic.bridge_lines(vvp, "FB", "RESET_N", [f"P{i}" for i in range(5)],
                               [f"CODE{i}" for i in range(7)], 0.7)
    cosim = next(line for line in lines if line.startswith("Alogic "))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", cosim)
    assert inputs.split() == ["logic_reset_d", "logic_fb_d"]
    assert outputs.split() == [f"logic_code{i}_d" for i in range(6, -1, -1)] + [f"logic_p{i}_d" for i in range(4, -1, -1)]
    buffers = [line.split() for line in lines if line.startswith("X")]
    assert [words[4] for words in buffers] == [f"P{i}" for i in range(5)] + [f"CODE{i}" for i in range(7)]
    assert all(words[1:3] == ["VSS", "VDD"] and words[5] == logic.BUFFER for words in buffers)
    with pytest.raises(ValueError):
        logic.bridge_lines(vvp, "FB", "RESET_N", ["P0"], [f"CODE{i}" for i in range(7)], 0.7)


def reference(nint, frac, gain, cycles):
    """P and CODE set after each FB edge that follows reset, from the real-valued formula."""
    accumulator = 0
    ratios, codes = [], []
    for _ in range(cycles):
        accumulator += frac
        ratios.append(nint + accumulator // 65536)
        accumulator %= 65536
        codes.append(min(127, int(gain / 32 * (1 - accumulator / 65536) + 0.5)))
    return ratios, codes


def kit_cells(names, path):
    """Copy the named kit cells with their extraction subcircuits, instanced the OSDI way (N prefix, no W)."""
    joined = []
    for line in KIT.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    wanted = set(names)
    kept, keep = [], False
    for line in joined:
        if line.lower().startswith(".subckt"):
            name = line.split()[1]
            keep = name in wanted or name.split("%")[0].removeprefix("PM_") in wanted
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            kept.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    if not kept:
        raise FileNotFoundError(f"no cell of {names} in {KIT}")
    Path(path).write_text("\n".join(kept) + "\n")


CYCLES = 6
NINT, FRAC, GAIN = 13, 13107, 4000


# A listed miss: the deck stops with a time step too small inside the first kit buffer after the dac_bridge,
# whatever the solver, shunt or edge settings tried so far.
@pytest.mark.xfail(strict=True, raises=ngspice.SimulationError, reason="listed miss: bridge deck aborts in a kit buffer")
def test_cosim_deck(tmp_path):
    vvp = logic.build(tmp_path, NINT, FRAC, GAIN)
    kit_cells([logic.BUFFER], tmp_path / "kit.sp")
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")

    p_nodes = [f"P{i}" for i in range(5)]
    code_nodes = [f"CODE{i}" for i in range(7)]
    lines = logic.bridge_lines(vvp, "FB", "RESET_N", p_nodes, code_nodes, 0.7)

    # FB rises at 1 + 4k ns, reset is released after the third rise and the first carry follows the ninth
    samples = []
    for k in range(CYCLES + 1):
        time = 12.5e-9 + 4e-9 * k
        for node in p_nodes + code_nodes:
            samples.append(f"meas tran {node.lower()}_{k} find v({node}) at={time:.4g}")
    deck = "\n".join([
        "* logic through d_cosim",
        f".include {MODELS}",
        ".include kit.sp",
        ".temp 25",
        ".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16",
        "Vsupply VDD 0 {vdd}",
        "Vground VSS 0 0",
        "Vfb fb_source VSS pulse(0 {vdd} 1n 25p 25p 1.975n 4n)",
        "Rfb fb_source FB 300",
        "Cw_fb FB VSS {cwire}",
        "Vreset reset_source VSS pulse(0 {vdd} 10.2n 25p 25p 1 2)",
        "Rreset reset_source RESET_N 300",
        "Cw_reset RESET_N VSS {cwire}",
        *[f"Cw_{node.lower()} {node} VSS {{cwire}}" for node in p_nodes + code_nodes],
        *lines,
        ".options method=trap klu",
        f".tran 1p {12.6e-9 + 4e-9 * CYCLES:.4g} 0 2p",
        ".control",
        "set num_threads=1",
        "run",
        *samples,
        "meas tran update_delay trig v(FB) val=0.35 rise=9 targ v(P1) val=0.35 rise=1 td=12n",
        ".endc",
        ".end",
        "",
    ])
    log = ngspice.run(deck, tmp_path, "cosim")

    names = [f"{node.lower()}_{k}" for k in range(CYCLES + 1) for node in p_nodes + code_nodes]
    found = ngspice.values(log, names + ["update_delay"])

    def word(nodes, k):
        return sum((found[f"{node.lower()}_{k}"] > 0.35) << bit for bit, node in enumerate(nodes))

    ratios, codes = reference(NINT, FRAC, GAIN, CYCLES)
    assert [word(p_nodes, k) for k in range(CYCLES + 1)] == [NINT] + ratios
    assert [word(code_nodes, k) for k in range(CYCLES + 1)] == [min(127, round(GAIN / 32))] + codes
    assert 0.2e-9 < found["update_delay"] < 0.6e-9
