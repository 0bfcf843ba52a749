import os
import re
import subprocess
from pathlib import Path

import pytest

from pllsim import logic, ngspice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
MODELS = KIT / "ngspice" / "7nm_TT.pm"
OSDI = KIT / "osdi" / "bsimcmg.osdi"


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
    drivers = [line.split() for line in lines if line.startswith("X")]
    nodes = [f"P{i}" for i in range(5)] + [f"CODE{i}" for i in range(7)]
    assert [words[4] for words in drivers] == nodes
    assert all(words == [f"Xlogic_{node}", "VDD", "VSS", f"logic_{node}_b", node, "driver"]
               for words, node in zip(drivers, nodes))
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


CYCLES = 6
NINT, FRAC, GAIN = 13, 13107, 4000
P_NODES = [f"P{i}" for i in range(5)]
CODE_NODES = [f"CODE{i}" for i in range(7)]


def cosim_deck(tmp_path, models):
    vvp = logic.build(tmp_path, NINT, FRAC, GAIN)
    (tmp_path / ".spiceinit").write_text(f"osdi {OSDI}\nset num_threads=1\n")
    lines = logic.bridge_lines(vvp, "FB", "RESET_N", P_NODES, CODE_NODES, 0.7)

    # FB rises at 1 + 4k ns, reset is released after the third rise and the first carry follows the ninth
    samples = []
    for k in range(CYCLES + 1):
        time = 12.5e-9 + 4e-9 * k
        for node in P_NODES + CODE_NODES:
            samples.append(f"meas tran {node.lower()}_{k} find v({node}) at={time:.4g}")
    # breakpoints closer than minbreak are merged, and the default minbreak leaves the time grid about
    # 1e-21 s short of a source edge, where the run aborts with a time step too small
    stop = 12.6e-9 + 4e-9 * CYCLES + 0.7e-12  # off the step grid
    return "\n".join([
        "* logic through d_cosim",
        f".include {models}",
        f".include {logic.DRIVER}",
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
        *[f"Cw_{node.lower()} {node} VSS {{cwire}}" for node in P_NODES + CODE_NODES],
        *lines,
        ".options method=trap klu minbreak=1e-16",
        f".tran 1p {stop:.7g} 0 2p",
        ".control",
        "set num_threads=1",
        "run",
        *samples,
        "meas tran update_delay trig v(FB) val=0.35 rise=9 targ v(P1) val=0.35 rise=1 td=12n",
        ".endc",
        ".end",
        "",
    ])


def test_cosim_deck(tmp_path):
    deck = cosim_deck(tmp_path, MODELS)
    log = ngspice.run(deck, tmp_path, "cosim")

    names = [f"{node.lower()}_{k}" for k in range(CYCLES + 1) for node in P_NODES + CODE_NODES]
    found = ngspice.values(log, names + ["update_delay"])

    def word(nodes, k):
        return sum((found[f"{node.lower()}_{k}"] > 0.35) << bit for bit, node in enumerate(nodes))

    ratios, codes = reference(NINT, FRAC, GAIN, CYCLES)
    assert [word(P_NODES, k) for k in range(CYCLES + 1)] == [NINT] + ratios
    assert [word(CODE_NODES, k) for k in range(CYCLES + 1)] == [min(127, round(GAIN / 32))] + codes
    assert 0.2e-9 < found["update_delay"] < 0.6e-9


def test_cosim_deck_needs_models(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(cosim_deck(tmp_path, tmp_path / "nokit.pm"), tmp_path, "cosim")


def test_cosim_model_needs_vvp(tmp_path):
    with pytest.raises(logic.BuildError):
        logic.cosim_model("logic_cosim", tmp_path / "loop_logic.vvp", logic.LOGIC_DELAY)
